use std::path::{Path, PathBuf};

use kalvt::config::Config;
use kalvt::liberty::header::{Header, read_header};
use kalvt::measure::delay::{self, Arc, ArcKind};
use kalvt::measure::run::{CellRun, prepare_cell};
use kalvt::measure::search::Prediction;
use kalvt::measure::{PASSIVE_TEMPLATE, constraint, input, pulse};
use kalvt::spice::session::Runner;

const HEADER: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
const CELL: &str = "sg13g2_dfrbp_1";
const FINE: f64 = 0.2; // step scale of the check run
const TIME_TOLERANCE: f64 = 1e-3; // ns
const CAPACITANCE_TOLERANCE: f64 = 0.01; // relative
const LEAKAGE_TOLERANCE: f64 = 0.01; // relative

// HELPERS

struct Bench {
    root: PathBuf,
    config: Config,
    header: Header,
    build: tempfile::TempDir,
    runner: Runner,
}

impl Bench {
    fn new() -> Bench {
        let root = PathBuf::from(
            std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"),
        );
        let config =
            Config::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml")).unwrap();
        let point = &config.points[0];
        assert_eq!(
            (point.vdd, point.temperature),
            (1.2, 25.0),
            "the CI point is no longer nominal"
        );
        let header = read_header(&root.join(HEADER)).unwrap();
        let runner = Runner::new(&root, None).unwrap();
        Bench {
            root,
            config,
            header,
            build: tempfile::tempdir().unwrap(),
            runner,
        }
    }

    fn cell(&self, step_scale: f64) -> CellRun {
        let mut cell = prepare_cell(
            &self.root,
            self.build.path(),
            &self.header,
            &self.config.points[0],
            &self.config.grid,
            CELL,
        )
        .unwrap();
        cell.point.step_scale = step_scale;
        cell
    }

    fn folder(&self, name: &str, step_scale: f64) -> PathBuf {
        self.build.path().join(format!("{name}-{step_scale}"))
    }
}

// Difference of the fine run from the normal one, printed and checked.
fn compare(what: &str, normal: f64, fine: f64, tolerance: f64, unit: &str) -> bool {
    let difference = fine - normal;
    let within = difference.abs() <= tolerance;
    println!(
        "{what}: {normal} {unit} at step scale 1, {fine} {unit} at {FINE}, difference {difference:+.6} {unit}"
    );
    within
}

fn compare_relative(what: &str, normal: f64, fine: f64) -> bool {
    let difference = (fine - normal) / normal;
    println!(
        "{what}: {normal} pF at step scale 1, {fine} pF at {FINE}, difference {:+.4} %",
        difference * 100.0
    );
    difference.abs() <= CAPACITANCE_TOLERANCE
}

// MEASUREMENT KINDS

#[test]
fn delay_step() {
    let bench = Bench::new();
    let arc = Arc {
        kind: ArcKind::Edge,
        related: "CLK".to_string(),
    };
    let tables: Vec<delay::ArcTables> = [1.0, FINE]
        .iter()
        .map(|&scale| {
            let mut cell = bench.cell(scale);
            cell.point.slews = vec![0.0966];
            cell.point.loads = vec![0.0234];
            let folder = bench.folder("delay", scale);
            delay::measure(
                &bench.runner,
                &cell.bench,
                &cell.roles,
                &cell.point,
                &arc,
                folder,
                &cell.netlist,
            )
            .unwrap_or_else(|error| panic!("{error:#}"))
            .0
        })
        .collect();

    assert_eq!(tables[0].len(), 4);
    let mut within = true;
    for ((pin, rises), normal) in &tables[0] {
        let fine = &tables[1][&(pin.clone(), *rises)][0][0];
        let normal = &normal[0][0];
        let edge = if *rises { "rise" } else { "fall" };
        within &= compare(
            &format!("delay CLK to {pin} {edge}"),
            normal.delay,
            fine.delay,
            TIME_TOLERANCE,
            "ns",
        );
        within &= compare(
            &format!("slew {pin} {edge}"),
            normal.slew,
            fine.slew,
            TIME_TOLERANCE,
            "ns",
        );
    }
    assert!(within, "a delay or slew moved by more than 1 ps");
}

#[test]
fn constraint_step() {
    let bench = Bench::new();
    let check = constraint::Check {
        pin: "D".to_string(),
        related: "CLK".to_string(),
        timing_type: "setup_rising".to_string(),
        rises: true,
    };
    let values: Vec<f64> = [1.0, FINE]
        .iter()
        .map(|&scale| {
            let cell = bench.cell(scale);
            let folder = bench.folder("setup", scale);
            constraint::search_grid(&bench.runner, &cell, &check, &[0.174], &[0.174], folder)
                .unwrap_or_else(|error| panic!("{error:#}"))[0]
                .value
                * 1e9
        })
        .collect();
    assert!(
        compare(
            "setup_rising D rise",
            values[0],
            values[1],
            TIME_TOLERANCE,
            "ns"
        ),
        "the setup time moved by more than 1 ps"
    );
}

#[test]
fn pulse_step() {
    let bench = Bench::new();
    let check = pulse::Check {
        pin: "CLK".to_string(),
        high: true,
    };
    let values: Vec<f64> = [1.0, FINE]
        .iter()
        .map(|&scale| {
            let cell = bench.cell(scale);
            let folder = bench.folder("pulse", scale);
            pulse::widths(&bench.runner, &cell, &check, &[0.174], Prediction::Full, folder)
                .unwrap_or_else(|error| panic!("{error:#}"))[0]
        })
        .collect();
    assert!(
        compare(
            "min_pulse_width CLK high",
            values[0],
            values[1],
            TIME_TOLERANCE,
            "ns"
        ),
        "the pulse width moved by more than 1 ps"
    );
}

// The capacitance comes from the runs at grid.input_slew alone, so the passive index is cut to that slew.
#[test]
fn input_capacitance_step() {
    let mut bench = Bench::new();
    let slew = bench.config.grid.input_slew;
    let template = bench
        .header
        .templates
        .iter_mut()
        .find(|template| template.name == PASSIVE_TEMPLATE)
        .unwrap();
    template.indices[0].retain(|index| (index - slew).abs() < 1e-9);
    assert_eq!(template.indices[0].len(), 1);
    let results: Vec<input::Result> = [1.0, FINE]
        .iter()
        .map(|&scale| {
            let cell = bench.cell(scale);
            let folder = bench.folder("input", scale);
            input::measure(
                &bench.runner,
                &cell,
                "D",
                &bench.config.grid,
                &bench.header,
                folder,
            )
            .unwrap_or_else(|error| panic!("{error:#}"))
        })
        .collect();
    let rise = compare_relative(
        "D rise_capacitance",
        results[0].rise_capacitance,
        results[1].rise_capacitance,
    );
    let fall = compare_relative(
        "D fall_capacitance",
        results[0].fall_capacitance,
        results[1].fall_capacitance,
    );
    assert!(rise && fall, "a capacitance moved by more than 1 %");
}

#[test]
fn leakage_step() {
    let bench = Bench::new();
    let results: Vec<kalvt::measure::leakage::Result> = [1.0, FINE]
        .iter()
        .map(|&scale| {
            let cell = bench.cell(scale);
            kalvt::measure::leakage::measure(&bench.runner, &cell, bench.folder("leakage", scale))
                .unwrap_or_else(|error| panic!("{error:#}"))
        })
        .collect();
    let mut within = true;
    for ((when, normal), (_, fine)) in results[0].states.iter().zip(&results[1].states) {
        let difference = (fine - normal) / normal;
        println!("leakage {when}: {normal} pW at step scale 1, {fine} pW at {FINE}, difference {:+.4} %", difference * 100.0);
        within &= difference.abs() <= LEAKAGE_TOLERANCE;
    }
    assert!(within, "a leakage state moved by more than 1 %");
}
