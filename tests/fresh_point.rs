use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use kalvt::check::fresh::{self, BOUND, compare};
use kalvt::config::Config;
use kalvt::liberty::header::{Header, read_header};
use kalvt::liberty::writer::write_library;
use kalvt::measure::assemble;
use kalvt::measure::delay::{self, Arc, ArcKind, ArcTables, Entry};
use kalvt::measure::run::{CellRun, Job, Outcome, jobs, prepare_cell};
use kalvt::measure::Point;
use kalvt::spice::session::Runner;

// One delay table entry against a fresh deck that sets its point in the netlist. The comparison and
// the library reading run without ngspice; one case measures the checked entry of sg13g2_dfrbp_1 at
// 1.32 V, 125 C with the delay session and checks a delay view that holds it.

const POINT: &str = "fresh_1p32V_125C";
const SLEWS: &str = "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074";
const LOADS: &str = "0.001, 0.006, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3";

fn error<T>(result: anyhow::Result<T>) -> String {
    match result {
        Ok(_) => panic!("must fail"),
        Err(error) => format!("{error:#}"),
    }
}

// A run configuration of the CI head and one point at nominal devices, 1.32 V and 125 C.
fn configuration(folder: &Path, extra: &str) -> PathBuf {
    let ci = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml")).unwrap();
    let head = &ci[..ci.find("[[point]]").unwrap()];
    let text = format!(
        "{head}[[point]]\nname = \"{POINT}\"\nprocess = \"tt\"\nvdd = 1.32\ntemperature = 125\ndl = 0.0\ndvt = 0.0\n{extra}"
    );
    let path = folder.join("run.toml");
    fs::write(&path, text).unwrap();
    path
}

// A 7 by 9 table whose entry (i, j) is base + i / 10 + j / 100.
fn table(kind: &str, base: f64) -> String {
    let rows: Vec<String> = (0..7)
        .map(|i| {
            let row: Vec<String> = (0..9).map(|j| format!("{}", base + i as f64 / 10.0 + j as f64 / 100.0)).collect();
            format!("\"{}\"", row.join(", "))
        })
        .collect();
    format!(
        "        {kind} (kalvt_delay_7x9) {{\n          index_1 (\"{SLEWS}\");\n          index_2 (\"{LOADS}\");\n          values ( \\\n            {} );\n        }}\n",
        rows.join(", \\\n            ")
    )
}

fn library_text(voltage: f64, temperature: f64, tables: &str) -> String {
    format!(
        "library (fixture) {{
  comment : \"kalvt characterise --config run.toml, point {POINT}, process tt, {voltage} V, {temperature} C, dl 0 m, dvt 0 V\";
  time_unit : \"1ns\";
  nom_temperature : {temperature};
  nom_voltage : {voltage};
  cell (sg13g2_dfrbp_1) {{
    pin (Q) {{
      direction : \"output\";
      timing () {{
        related_pin : \"CLK\";
        timing_type : rising_edge;
{tables}      }}
    }}
  }}
}}
"
    )
}

fn whole_tables() -> String {
    table("cell_rise", 0.2) + &table("rise_transition", 0.05)
}

fn write(folder: &Path, name: &str, text: &str) -> PathBuf {
    let path = folder.join(name);
    fs::write(&path, text).unwrap();
    path
}

// COMPARISON

#[test]
fn each_figure_fails_just_past_the_bound_and_passes_just_inside() {
    let fresh = 0.4;
    for off in [1.001e-3, -1.001e-3] {
        let library = fresh + off;
        let message = error(compare(library, 0.1, fresh, 0.1));
        assert!(message.contains("delay:") && !message.contains("transition:"), "{message}");
        let message = error(compare(0.3, fresh + off, 0.3, fresh));
        assert!(message.contains("transition:") && !message.contains("delay:"), "{message}");
    }
    for off in [0.999e-3, -0.999e-3] {
        let figures = compare(fresh + off, 0.1, fresh, 0.1).unwrap();
        assert!(figures.iter().all(|figure| figure.passed()));
        assert!((figures[0].difference() - off).abs() < 1e-12);
        compare(0.3, fresh + off, 0.3, fresh).unwrap();
    }
    assert_eq!(BOUND, 1e-3);
}

#[test]
fn a_figure_that_is_not_a_number_fails() {
    assert!(error(compare(f64::NAN, 0.1, 0.2, 0.1)).contains("not both numbers"));
    assert!(error(compare(0.2, 0.1, 0.2, f64::INFINITY)).contains("not both numbers"));
}

#[test]
fn lines_show_both_values_the_difference_and_the_verdict() {
    let figures = fresh::figures(0.5, 0.1, 0.498, 0.1);
    assert_eq!(figures[0].line(), "delay: library 0.500000 ns, fresh 0.498000 ns, difference +2.0000 ps: FAIL");
    assert_eq!(figures[1].line(), "transition: library 0.100000 ns, fresh 0.100000 ns, difference +0.0000 ps: PASS");
}

// LIBRARY

#[test]
fn the_checked_entry_is_read_from_the_library() {
    let folder = tempfile::tempdir().unwrap();
    let config = Config::read(&configuration(folder.path(), "")).unwrap();
    let point = config.point(POINT).unwrap();
    let library = write(folder.path(), "fixture.lib", &library_text(1.32, 125.0, &whole_tables()));
    let entry = fresh::read_point(&library, point).unwrap();
    assert_eq!((entry.slew(), entry.load()), (0.3294, 0.039));
    assert!((entry.delay - 0.54).abs() < 1e-12, "{}", entry.delay);
    assert!((entry.transition - 0.39).abs() < 1e-12, "{}", entry.transition);
}

fn check_error(library: &Path, point: &str, extra: &str) -> String {
    let folder = tempfile::tempdir().unwrap();
    let config = configuration(folder.path(), extra);
    error(fresh::check(&config, point, library, &folder.path().join("build")))
}

#[test]
fn a_missing_library_fails() {
    let folder = tempfile::tempdir().unwrap();
    let message = check_error(&folder.path().join("absent.lib"), POINT, "");
    assert!(message.contains("cannot read") && message.contains("absent.lib"), "{message}");
}

#[test]
fn a_library_without_the_table_fails() {
    let folder = tempfile::tempdir().unwrap();
    let library = write(folder.path(), "fall.lib", &library_text(1.32, 125.0, &table("cell_fall", 0.2)));
    let message = check_error(&library, POINT, "");
    assert!(message.contains("no table sg13g2_dfrbp_1/Q/CLK/rising_edge/cell_rise"), "{message}");
    let library = write(folder.path(), "delay.lib", &library_text(1.32, 125.0, &table("cell_rise", 0.2)));
    let message = check_error(&library, POINT, "");
    assert!(message.contains("no table sg13g2_dfrbp_1/Q/CLK/rising_edge/rise_transition"), "{message}");
    let other = library_text(1.32, 125.0, &whole_tables()).replace("pin (Q)", "pin (Q_N)");
    let message = check_error(&write(folder.path(), "other.lib", &other), POINT, "");
    assert!(message.contains("no pin sg13g2_dfrbp_1/Q"), "{message}");
    let other = library_text(1.32, 125.0, &whole_tables()).replace("cell (sg13g2_dfrbp_1)", "cell (sg13g2_dlhq_1)");
    let message = check_error(&write(folder.path(), "cell.lib", &other), POINT, "");
    assert!(message.contains("no cell sg13g2_dfrbp_1"), "{message}");
    let other = library_text(1.32, 125.0, &whole_tables()).replace("rising_edge", "falling_edge");
    let message = check_error(&write(folder.path(), "type.lib", &other), POINT, "");
    assert!(message.contains("no rising_edge timing of sg13g2_dfrbp_1/Q from CLK"), "{message}");
}

#[test]
fn a_garbled_number_fails() {
    let folder = tempfile::tempdir().unwrap();
    let text = library_text(1.32, 125.0, &whole_tables()).replacen("0.54,", "0.5x4,", 1);
    let message = check_error(&write(folder.path(), "garbled.lib", &text), POINT, "");
    assert!(message.contains("cell_rise") && message.contains("\"0.5x4\" is not a number"), "{message}");
    // a row short of the index
    let text = library_text(1.32, 125.0, &whole_tables()).replacen("0.54, ", "", 1);
    let message = check_error(&write(folder.path(), "short.lib", &text), POINT, "");
    assert!(message.contains("values row 4 has 8 entries, the index asks for 9"), "{message}");
}

#[test]
fn a_point_not_in_the_configuration_fails() {
    let folder = tempfile::tempdir().unwrap();
    let library = write(folder.path(), "fixture.lib", &library_text(1.32, 125.0, &whole_tables()));
    let message = check_error(&library, "fresh_1p32V_150C", "");
    assert!(message.contains("no point fresh_1p32V_150C in the run configuration"), "{message}");
}

#[test]
fn a_yield_point_without_its_setting_fails() {
    let folder = tempfile::tempdir().unwrap();
    let library = write(folder.path(), "fixture.lib", &library_text(1.32, 125.0, &whole_tables()));
    let extra = "\n[[point]]\nname = \"yield_1p32V_125C\"\nprocess = \"tt\"\nvdd = 1.32\ntemperature = 125\nsetting = \"yield\"\n";
    let message = check_error(&library, "yield_1p32V_125C", extra);
    assert!(message.contains("point yield_1p32V_125C has no yield setting yet"), "{message}");
}

#[test]
fn a_library_at_another_supply_or_temperature_fails() {
    let folder = tempfile::tempdir().unwrap();
    let hot = write(folder.path(), "hot.lib", &library_text(1.32, 150.0, &whole_tables()));
    let message = check_error(&hot, POINT, "");
    assert!(message.contains("is at 1.32 V and 150 C, point fresh_1p32V_125C at 1.32 V and 125 C"), "{message}");
    let low = write(folder.path(), "low.lib", &library_text(1.2, 125.0, &whole_tables()));
    let message = check_error(&low, POINT, "");
    assert!(message.contains("is at 1.2 V and 125 C"), "{message}");
}

#[test]
fn a_library_of_another_setting_fails() {
    let folder = tempfile::tempdir().unwrap();
    let text = library_text(1.32, 125.0, &whole_tables()).replace("dvt 0 V", "dvt 0.01 V");
    let message = check_error(&write(folder.path(), "shifted.lib", &text), POINT, "");
    assert!(message.contains("at dl 0 m, dvt 0.01 V, not point fresh_1p32V_125C at dl 0 m, dvt 0 V"), "{message}");
}

// FRESH DECK

#[test]
fn the_fresh_deck_sets_the_point_in_its_netlist_only() {
    let folder = tempfile::tempdir().unwrap();
    let config = configuration(folder.path(), "");
    let library = write(folder.path(), "fixture.lib", &library_text(1.32, 125.0, &whole_tables()));
    let plan = fresh::plan(&config, POINT, &library, &folder.path().join("build")).unwrap();
    let deck = &plan.deck;
    for line in deck.lines().map(str::trim) {
        for setting in ["alterparam", "reset", "alter vvdd", "option temp"] {
            assert!(!line.starts_with(setting), "the deck sets the point: {line}");
        }
    }
    let lines: Vec<&str> = deck.lines().map(str::trim).collect();
    let control = lines.iter().position(|line| *line == ".control").unwrap();
    let temperature = lines.iter().position(|line| *line == ".temp 125").expect("no temperature line");
    assert!(temperature < control);
    assert!(lines.contains(&"vvdd vdd 0 1.32"), "{deck}");
    // one run, Q loaded with the library's load at the library's slew
    assert_eq!(deck.lines().filter(|line| line.trim_start().starts_with("tran ")).count(), 1, "{deck}");
    assert!(deck.contains("slew 0.3294 ns, load 0.039 pF"), "{deck}");
    assert!(deck.contains("alter cq = 3.9e-14") || deck.contains("alter cq = 0.000000000000039"), "{deck}");
    assert_eq!(plan.session, "delay-edge-CLK");
    // the netlist holds the point's setting as its defaults
    assert!(plan.cell.netlist.contains("dl=0e0 dvt=0e0"), "{}", plan.cell.netlist.lines().next().unwrap());
}

// WITH NGSPICE: the checked entry of sg13g2_dfrbp_1 at 1.32 V, 125 C, measured by the product's
// delay session, which sets the point with alterparam, reset, alter and option temp. Its figures go
// into the delay view that the check reads (every other entry and the clear arc, which the check
// does not read, take made-up tables), then into a copy with the checked cell_rise entry 2 ps later.

fn kalvt(folder: &Path, args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_kalvt")).args(args).current_dir(folder).env("KALVT_JOBS", "1").output().unwrap();
    let text = format!("{}\n{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

fn cell_at_point(folder: &Path) -> (Config, Header, CellRun) {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"));
    let config = Config::read(&folder.join("run.toml")).unwrap();
    let header = read_header(&config.header_path(&root)).unwrap();
    let run = prepare_cell(&root, &folder.join("build"), &header, config.point(POINT).unwrap(), &config.grid, fresh::CELL).unwrap();
    (config, header, run)
}

// The delay view with the session's figures at the checked entry, its cell_rise moved by `moved` ns.
fn view(folder: &Path, measured: &Entry, moved: f64) -> String {
    let (config, header, run) = cell_at_point(folder);
    let point = config.point(POINT).unwrap();
    let made_up = Entry { delay: 0.2, slew: 0.1, energy: 0.01, window: 1.0 };
    let grid = vec![vec![made_up; run.point.loads.len()]; run.point.slews.len()];
    let mut outcomes = Vec::new();
    for job in jobs(&run.cell, &run.roles).unwrap() {
        let Job::Delay(arc) = job else { continue };
        let tables = if arc.kind == ArcKind::Edge {
            let mut rising = grid.clone();
            rising[fresh::SLEW_INDEX][fresh::LOAD_INDEX] = Entry { delay: measured.delay + moved, ..measured.clone() };
            ArcTables::from([((fresh::PIN.to_string(), true), rising), (("Q_N".to_string(), false), grid.clone())])
        } else {
            ArcTables::from([(("Q".to_string(), false), grid.clone()), (("Q_N".to_string(), true), grid.clone())])
        };
        outcomes.push(Outcome::Delay(arc, tables, None));
    }
    let refs: Vec<&Outcome> = outcomes.iter().collect();
    let cell = assemble::delay_cell(&run, &refs).unwrap();
    let library = assemble::library(&config, Path::new("run.toml"), &header, point, &run.point, vec![cell]).unwrap();
    write_library(&library).unwrap()
}

// The checked entry as the delay session measures it, at that entry alone.
fn session_entry(folder: &Path) -> Entry {
    let (_, _, run) = cell_at_point(folder);
    let arc = Arc { kind: ArcKind::Edge, related: fresh::RELATED.to_string() };
    let point = Point {
        slews: vec![run.point.slews[fresh::SLEW_INDEX]],
        loads: vec![run.point.loads[fresh::LOAD_INDEX]],
        ..run.point.clone()
    };
    let runner = Runner::new(&PathBuf::from(std::env::var("PDK_ROOT").unwrap()), None).unwrap();
    let (tables, _) = delay::measure(&runner, &run.bench, &run.roles, &point, &arc, folder.join("session"), &run.netlist).unwrap();
    let deck = fs::read_to_string(folder.join("session/deck.sp")).unwrap();
    assert!(deck.contains("\nreset\n") && deck.contains("option temp = 125"), "the session does not set its point");
    tables[&(fresh::PIN.to_string(), true)][0][0].clone()
}

#[test]
fn the_session_at_125_c_agrees_with_the_fresh_deck() {
    let folder = tempfile::tempdir().unwrap();
    configuration(folder.path(), "");
    let measured = session_entry(folder.path());

    let kept = view(folder.path(), &measured, 0.0);
    let moved = view(folder.path(), &measured, 2e-3);
    fs::write(folder.path().join("view.lib"), &kept).unwrap();
    fs::write(folder.path().join("moved.lib"), &moved).unwrap();
    let changed: Vec<(&str, &str)> = kept.lines().zip(moved.lines()).filter(|(a, b)| a != b).collect();
    assert_eq!(changed.len(), 1, "{changed:?}");

    let check = ["check-fresh", "--config", "run.toml", "--point", POINT, "--library"];
    let (passed, text) = kalvt(folder.path(), &[&check[..], &["view.lib"]].concat());
    println!("{text}");
    assert!(passed, "{text}");
    assert!(text.contains("check-fresh: PASS"), "{text}");
    assert!(text.contains("delay: library") && text.contains("transition: library"), "{text}");

    let (passed, text) = kalvt(folder.path(), &[&check[..], &["moved.lib"]].concat());
    println!("{text}");
    assert!(!passed, "{text}");
    assert!(text.contains("check-fresh: FAIL"), "{text}");
    let verdict = |figure: &str| text.lines().find(|line| line.starts_with(figure)).map(|line| line.ends_with("PASS"));
    assert_eq!((verdict("delay:"), verdict("transition:")), (Some(false), Some(true)), "{text}");
}
