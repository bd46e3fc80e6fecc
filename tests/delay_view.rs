use std::fs;
use std::path::{Path, PathBuf};

use kalvt::check::corner::check;
use kalvt::config::Config;
use kalvt::liberty::header::read_header;
use kalvt::liberty::writer::write_library;
use kalvt::measure::assemble;
use kalvt::measure::delay::{ArcKind, ArcTables, Entry};
use kalvt::measure::run::{Job, Outcome, jobs, prepare_cell};

// The delay view that the planted ΔVt fault builds for the corner check: the delay and transition
// tables of every output and nothing else. Here its tables are made up, one value for every entry,
// so that the corner check's verdict on two views can be told in advance.

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"))
}

// A delay view of sg13g2_dfrbp_1 at the CI configuration's nominal point with every delay at `delay` ns.
fn view(folder: &Path, name: &str, delay: f64) -> PathBuf {
    let config_path = Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml");
    let config = Config::read(&config_path).unwrap();
    let root = pdk_root();
    let header = read_header(&config.header_path(&root)).unwrap();
    let point = config.point("nominal_1p20V_25C").unwrap();
    let run = prepare_cell(&root, &folder.join("build"), &header, point, &config.grid, "sg13g2_dfrbp_1").unwrap();
    let mut outcomes = Vec::new();
    for job in jobs(&run.cell, &run.roles).unwrap() {
        if let Job::Delay(arc) = job {
            let mut tables = ArcTables::new();
            let entry = Entry { delay, slew: 0.1, energy: 0.01, window: 1.0 };
            let grid = vec![vec![entry; run.point.loads.len()]; run.point.slews.len()];
            let outputs: &[(&str, bool)] = match arc.kind {
                ArcKind::Clear => &[("Q", false), ("Q_N", true)],
                _ => &[("Q", true), ("Q", false), ("Q_N", true), ("Q_N", false)],
            };
            for (pin, rises) in outputs {
                tables.insert((pin.to_string(), *rises), grid.clone());
            }
            outcomes.push(Outcome::Delay(arc, tables, None));
        }
    }
    let refs: Vec<&Outcome> = outcomes.iter().collect();
    let cell = assemble::delay_cell(&run, &refs).unwrap();
    let library = assemble::library(&config, &config_path, &header, point, &run.point, vec![cell]).unwrap();
    let path = folder.join(name);
    fs::write(&path, write_library(&library).unwrap()).unwrap();
    path
}

#[test]
fn delay_view_holds_only_delay_and_transition_tables() {
    let folder = tempfile::tempdir().unwrap();
    let text = fs::read_to_string(view(folder.path(), "view.lib", 0.2)).unwrap();
    for kept in ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "pin (D)", "pin (RESET_B)"] {
        assert!(text.contains(kept), "no {kept}");
    }
    for left in ["internal_power", "leakage_power (", "cell_leakage_power", " capacitance :", "rise_constraint", "fall_constraint", "min_pulse_width"] {
        assert!(!text.contains(left), "the delay view holds {left}: {:?}", text.lines().find(|line| line.contains(left)));
    }
}

// the corner check reads two delay views: a slower corner passes, a faster one fails on every entry
#[test]
fn corner_check_reads_the_delay_view() {
    let folder = tempfile::tempdir().unwrap();
    let nominal = view(folder.path(), "nominal.lib", 0.2);
    let slower = view(folder.path(), "slower.lib", 0.25);
    let faster = view(folder.path(), "faster.lib", 0.15);
    let report = check(&nominal, &slower, &[]).unwrap();
    assert!(report.render().ends_with("check-corner: PASS\n"), "{}", report.render());
    let report = check(&nominal, &faster, &[]).unwrap();
    let text = report.render();
    // two clear tables and four clock tables of 7 by 9 entries
    assert!(text.ends_with("check-corner: FAIL (378 of 378 entries not slower than nominal)\n"), "{text}");
}
