use std::path::{Path, PathBuf};

use kalvt::config::Config;
use kalvt::liberty::header::read_header;
use kalvt::measure::delay::{self, Arc, ArcKind};
use kalvt::measure::input;
use kalvt::measure::run::prepare_cell;
use kalvt::spice::deck::Place;
use kalvt::spice::session::{Runner, Session};
use minijinja::{Environment, context};

const HEADER: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
const CELL: &str = "sg13g2_dfrbp_1";
const SLEW: f64 = 0.0966; // ns, on the passive power index
const LOAD: f64 = 0.0234; // pF
const TOLERANCE: f64 = 0.05; // relative, of the whole cycle
const VDD: f64 = 1.2;

fn ramp() -> f64 {
    SLEW * 1e-9 / 0.6
}

// Energy of an input edge in one quiet state, at SLEW, in pJ.
fn input_energy(result: &input::Result, when: &str, rising: bool) -> f64 {
    let slew = result.slews.iter().position(|slew| (slew - SLEW).abs() < 1e-9).unwrap();
    let state = result
        .states
        .iter()
        .find(|state| state.when == when)
        .unwrap_or_else(|| panic!("no quiet state {when}"));
    if rising { state.rise_energy[slew] } else { state.fall_energy[slew] }
}

// The library's pieces of one cycle against a single transient over the whole cycle. Each output
// edge adds its internal energy and the C V^2 of the output it charges; the clock falls and the data
// edges add their quiet-state energies. Leakage between the windows is left out (under 0.01 fJ).
#[test]
fn cycle_energy_matches_one_transient() {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit"));
    let manifest = Path::new(env!("CARGO_MANIFEST_DIR"));
    let config = Config::read(&manifest.join("configs/ci.toml")).unwrap();
    let header = read_header(&root.join(HEADER)).unwrap();
    let build = tempfile::tempdir().unwrap();
    let runner = Runner::new(&root, None).unwrap();
    let mut cell = prepare_cell(&root, build.path(), &header, &config.points[0], &config.grid, CELL).unwrap();
    assert_eq!((cell.point.vdd, cell.point.temperature), (VDD, 25.0));
    cell.point.slews = vec![SLEW];
    cell.point.loads = vec![LOAD];

    // pieces, each from its own session
    let arc = Arc { kind: ArcKind::Edge, related: "CLK".to_string() };
    let tables = delay::measure(&runner, &cell.bench, &cell.roles, &cell.point, &arc, build.path().join("delay"), &cell.netlist)
        .unwrap_or_else(|error| panic!("{error:#}"))
        .0;
    let share = |pin: &str, rises: bool| tables[&(pin.to_string(), rises)][0][0].energy;
    let clock = input::measure(&runner, &cell, "CLK", &config.grid, &header, build.path().join("clock"))
        .unwrap_or_else(|error| panic!("{error:#}"));
    let data = input::measure(&runner, &cell, "D", &config.grid, &header, build.path().join("data"))
        .unwrap_or_else(|error| panic!("{error:#}"));
    let charge = LOAD * VDD * VDD; // pJ
    let parts = [
        ("CLK rises, Q rises", share("Q", true) + share("Q_N", false) + charge),
        ("CLK falls, Q high", input_energy(&clock, "D&RESET_B&Q", false)),
        ("D falls, CLK low", input_energy(&data, "!CLK&RESET_B&Q", false)),
        ("CLK rises, Q falls", share("Q", false) + share("Q_N", true) + charge),
        ("CLK falls, Q low", input_energy(&clock, "!D&RESET_B&!Q", false)),
        ("D rises, CLK low", input_energy(&data, "!CLK&RESET_B&!Q", true)),
    ];
    let predicted: f64 = parts.iter().map(|(_, energy)| energy).sum();

    // the whole cycle in one transient, from a deck of its own
    let r = ramp();
    let gap = 4e-9; // s, for the outputs to settle at 23.4 fF
    let c1 = 1.0e-9;
    let c2 = c1 + r + gap;
    let d_fall = c2 + r + gap;
    let c3 = d_fall + r + gap;
    let c4 = c3 + r + gap;
    let d_rise = c4 + r + gap;
    let stop = d_rise + r + gap;
    let netlist = build.path().join("netlists/nominal_1p20V_25C").join(format!("{CELL}.sp"));
    let deck = Environment::new()
        .render_str(
            &std::fs::read_to_string(manifest.join("tests/cases/energy/cycle_dfrbp_1.sp")).unwrap(),
            context! {
                netlist => std::fs::canonicalize(&netlist).unwrap().display().to_string(),
                load => LOAD * 1e-12,
                c1 => c1, c1e => c1 + r, c2 => c2, c2e => c2 + r,
                c3 => c3, c3e => c3 + r, c4 => c4, c4e => c4 + r,
                d_fall => d_fall, d_fall_end => d_fall + r, d_rise => d_rise, d_rise_end => d_rise + r,
                start => c1, stop => stop,
            },
        )
        .unwrap();
    let records = runner
        .run(&Session { folder: build.path().join("cycle"), deck, netlist: String::new(), points: vec![Place { vdd: VDD, temperature: 25.0 }] })
        .unwrap_or_else(|error| panic!("{error:#}"));
    let record = &records[0];
    assert!(record.get("q1").unwrap() > 0.9 * VDD, "Q did not rise in the cycle");
    assert!(record.get("q2").unwrap() < 0.1 * VDD, "Q did not fall in the cycle");
    let simulated = -record.get("qe").unwrap() * VDD * 1e12;

    for (what, energy) in &parts {
        println!("{what}: {:.3} fJ", energy * 1e3);
    }
    println!("sum {:.3} fJ, one transient {:.3} fJ", predicted * 1e3, simulated * 1e3);
    let error = (predicted - simulated) / simulated;
    assert!(error.abs() <= TOLERANCE, "the pieces give {predicted} pJ, the cycle {simulated} pJ ({:+.1} %)", error * 100.0);
}
