use std::path::{Path, PathBuf};

use kalvt::config::Config;
use kalvt::liberty::header::read_header;
use kalvt::measure::constraint::{self, Check};
use kalvt::measure::run::{CellRun, prepare_cell};
use kalvt::spice::session::Runner;

// The hold of sg13g2_dfrbp_1 (rise_constraint of hold_rising, D rising) at the yield point of
// 1.08 V, -40 C. Near this boundary the clock-to-Q grows by only about 0.13 ps a ps of offset, so
// a delay read 1 ps long moves the hold by some 8 ps; a trial's step must resolve Q's edge at
// 1 fF, and a coarse step made the table optimistic by 11 ps at the slowest entry.

const CELL: &str = "sg13g2_dfrbp_1";
const BOUND_PS: f64 = 2.0;

// Full-bracket bisections at a fixed 1 ps step to 0.1 ps, with the tables' pass rule, from
// `cargo test --release --test hold_boundary -- --ignored` (ps; D slew, CLK slew in ns).
const REFERENCES: [(f64, f64, f64); 3] = [(1.80175, 0.382848, -517.33), (2.5074, 0.382848, -638.25), (1.80175, 0.142555, -504.70)];

fn case() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/hold_boundary/point.toml")
}

fn cell(build: &Path) -> (Runner, CellRun) {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"));
    let config = Config::read(&case()).unwrap();
    let header = read_header(&config.header_path(&root)).unwrap();
    let cell = prepare_cell(&root, build, &header, &config.points[0], &config.grid, CELL).unwrap();
    (Runner::new(&root, None).unwrap(), cell)
}

fn hold() -> Check {
    Check { pin: "D".to_string(), related: "CLK".to_string(), timing_type: "hold_rising".to_string(), rises: true }
}

// Hold at one entry searched over the whole bracket, in ps.
fn search(runner: &Runner, cell: &CellRun, data: f64, clock: f64, folder: PathBuf) -> f64 {
    let found = constraint::search_grid(runner, cell, &hold(), &[data], &[clock], folder).unwrap_or_else(|error| panic!("{error:#}"));
    found[0].value * 1e12
}

#[test]
fn the_slowest_hold_entry_lies_within_2_ps_of_its_converged_bisection() {
    let build = tempfile::tempdir().unwrap();
    let (runner, cell) = cell(build.path());
    let (data, clock, reference) = REFERENCES[1];
    assert!(reference.is_finite(), "no reference for ({data}, {clock}) ns");
    let value = search(&runner, &cell, data, clock, build.path().join("hold"));
    println!("hold at ({data}, {clock}) ns: {value:.2} ps, converged bisection {reference:.2} ps");
    assert!((value - reference).abs() <= BOUND_PS, "{value:.2} ps against {reference:.2} ps");
}

#[test]
#[ignore = "a developer's run of about 15 core-minutes that makes the references above"]
fn converged_bisections_of_three_hold_entries() {
    let build = tempfile::tempdir().unwrap();
    let (runner, mut cell) = cell(build.path());
    cell.point.fixed_step = Some(1e-12);
    cell.point.search_resolution = Some(0.1e-12);
    for (index, (data, clock, _)) in REFERENCES.iter().enumerate() {
        let value = search(&runner, &cell, *data, *clock, build.path().join(format!("reference-{index}")));
        println!("({data}, {clock}, {value:.2}),");
    }
}
