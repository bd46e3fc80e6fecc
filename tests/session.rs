use std::fs;
use std::path::{Path, PathBuf};

use kalvt::config::{self, Config};
use kalvt::liberty::header::{Header, read_header};
use kalvt::measure::delay::{self, Arc, ArcKind};
use kalvt::measure::run::{CellRun, prepare_cell};
use kalvt::measure::Point;
use kalvt::spice::deck::{Place, Setting};
use kalvt::spice::rewrite::write_netlist;
use kalvt::spice::session::{Record, Runner, Session, parse_output, thermometer};
use minijinja::{Environment, context};

const HEADER: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
const CELL: &str = "sg13g2_dfrbp_1";

// HELPERS

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"))
}

fn header() -> Header {
    read_header(&pdk_root().join(HEADER)).unwrap()
}

fn case(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/session")
        .join(name);
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

fn ci() -> Config {
    Config::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml")).unwrap()
}

// The CI point moved to another supply and temperature.
fn config_point(config: &Config, name: &str, vdd: f64, temperature: f64) -> config::Point {
    let mut point = config.points[0].clone();
    point.name = name.to_string();
    point.vdd = vdd;
    point.temperature = temperature;
    assert_eq!(point.devices().unwrap(), (0.0, 0.0));
    point
}

fn session(folder: PathBuf, deck: String, cell: &CellRun, points: &[Place]) -> Session {
    Session { folder, deck, netlist: cell.netlist.clone(), points: points.to_vec() }
}

fn place(vdd: f64, temperature: f64) -> Vec<Place> {
    vec![Place { vdd, temperature }]
}

// OUTPUT PARSING

fn result_line(vdd: f64, reading: f64) -> String {
    format!("KALVT delay setting 0 point 0 run 0 edge 1 vdd {vdd} th {reading} tin 1.5e-09 delay1 1.8e-09\n")
}

fn output(lines: &[&str]) -> String {
    let mut text = String::from("Circuit: * kalvt bench\n");
    for line in lines {
        text.push_str(line);
        text.push('\n');
    }
    text
}

fn refused(text: &str, vdd: f64, temperature: f64) -> String {
    match parse_output(text, &place(vdd, temperature)) {
        Ok(records) => panic!("accepted {records:?} from\n{text}"),
        Err(error) => format!("{error:#}"),
    }
}

#[test]
fn parse_output_accepts_a_good_run() {
    let reading = thermometer(25.0);
    assert!(
        (reading - 0.98).abs() < 1e-12,
        "thermometer at 25 C reads {reading} V"
    );
    let line = result_line(1.2, reading);
    let text = output(&[
        "Note: No compatibility mode selected!",
        line.trim_end(),
        "KALVT end",
    ]);
    let records = parse_output(&text, &place(1.2, 25.0)).unwrap();
    assert_eq!(records.len(), 1);
    let record: &Record = &records[0];
    assert_eq!(record.tag, "delay");
    assert_eq!(record.get("edge").unwrap(), 1.0);
    assert_eq!(record.get("delay1").unwrap(), 1.8e-9);
    assert!(record.get("slew1").is_err());
}

#[test]
fn parse_output_refuses_unparsed_result_lines() {
    let reading = thermometer(25.0);
    let text = output(&[
        &format!("KALVT delay setting 0 point 0 run 0 vdd 1.2 th {reading} delay1 fail"),
        "KALVT end",
    ]);
    let message = refused(&text, 1.2, 25.0);
    assert!(message.contains("delay1 is not a number"), "{message}");

    let text = output(&[
        &format!("KALVT delay setting 0 point 0 run 0 vdd 1.2 th {reading} delay1"),
        "KALVT end",
    ]);
    let message = refused(&text, 1.2, 25.0);
    assert!(message.contains("unpaired field"), "{message}");
}

#[test]
fn parse_output_refuses_a_run_without_its_end() {
    let line = result_line(1.2, thermometer(25.0));
    let message = refused(&output(&[line.trim_end()]), 1.2, 25.0);
    assert!(message.contains("end line"), "{message}");

    let message = refused(&output(&["KALVT end", line.trim_end()]), 1.2, 25.0);
    assert!(message.contains("after the end line"), "{message}");
}

#[test]
fn parse_output_refuses_ngspice_failures() {
    let line = result_line(1.2, thermometer(25.0));
    for mark in [
        "Error: unknown subckt: x1 q q_n clk d reset_b vdd 0 sg13g2_nokit_1",
        "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-22: trouble with node \"q\"",
        "tran simulation(s) failed",
    ] {
        let text = output(&[mark, line.trim_end(), "KALVT end"]);
        let message = refused(&text, 1.2, 25.0);
        assert!(message.contains("ngspice printed"), "{message}");
    }
}

#[test]
fn parse_output_checks_the_supply() {
    let reading = thermometer(125.0);
    for (factor, passes) in [
        (1.0011, false),
        (0.9989, false),
        (1.0009, true),
        (0.9991, true),
    ] {
        let vdd = 1.08 * factor;
        let line = result_line(vdd, reading);
        let text = output(&[line.trim_end(), "KALVT end"]);
        if passes {
            parse_output(&text, &place(1.08, 125.0)).unwrap_or_else(|error| panic!("{vdd} V: {error:#}"));
        } else {
            let message = refused(&text, 1.08, 125.0);
            assert!(message.contains("not at 1.08 V"), "{message}");
        }
    }
}

#[test]
fn parse_output_checks_the_thermometer() {
    let expected = thermometer(125.0);
    for (factor, passes) in [
        (1.0011, false),
        (0.9989, false),
        (1.0009, true),
        (0.9991, true),
    ] {
        let line = result_line(1.08, expected * factor);
        let text = output(&[line.trim_end(), "KALVT end"]);
        if passes {
            parse_output(&text, &place(1.08, 125.0)).unwrap_or_else(|error| panic!("{factor}: {error:#}"));
        } else {
            let message = refused(&text, 1.08, 125.0);
            assert!(message.contains("thermometer"), "{message}");
        }
    }
}

#[test]
fn parse_output_checks_each_line_at_its_own_point() {
    let points = [Place { vdd: 1.08, temperature: 125.0 }, Place { vdd: 1.32, temperature: -40.0 }];
    let line = |point: usize, vdd: f64, temperature: f64| {
        format!("KALVT delay setting {point} point {point} run 0 edge 1 vdd {vdd} th {} tin 1.5e-09 delay1 1.8e-09", thermometer(temperature))
    };
    let good = output(&[&line(0, 1.08, 125.0), &line(1, 1.32, -40.0), "KALVT end"]);
    let records = parse_output(&good, &points).unwrap();
    assert_eq!(records.iter().map(|record| record.point().unwrap()).collect::<Vec<_>>(), vec![0, 1]);

    // each point's figures on the other point's line, in both orders
    for (first, second) in [((1.32, -40.0), (1.08, 125.0)), ((1.08, 125.0), (1.08, 125.0)), ((1.32, -40.0), (1.32, -40.0))] {
        let swapped = output(&[&line(0, first.0, first.1), &line(1, second.0, second.1), "KALVT end"]);
        assert!(parse_output(&swapped, &points).is_err(), "{swapped}");
    }
    let stray = output(&[&line(2, 1.08, 125.0), "KALVT end"]);
    let message = format!("{:#}", parse_output(&stray, &points).unwrap_err());
    assert!(message.contains("the session holds 2"), "{message}");
    let bare = output(&["KALVT delay run 0 edge 1 vdd 1.08 th 2.0 tin 1.5e-09", "KALVT end"]);
    let message = format!("{:#}", parse_output(&bare, &points).unwrap_err());
    assert!(message.contains("no field point"), "{message}");
}

// POINT AFTER RESET

// Delay from the rising clock to the measured output, per setting, run and edge.
fn delays(records: &[Record]) -> Vec<f64> {
    records
        .iter()
        .map(|record| (record.get("delay1").unwrap() - record.get("tin").unwrap()) * 1e9)
        .collect()
}

// Two settings at two points, the settings outermost: each point's supply and temperature are set
// again after every reset and after every change of point.
#[test]
fn session_point_after_reset() {
    let root = pdk_root();
    let build = tempfile::tempdir().unwrap();
    let header = header();
    let config = ci();
    let hot = config_point(&config, "slow_1p08V_125C", 1.08, 125.0);
    let cold = config_point(&config, "fast_1p32V_m40C", 1.32, -40.0);
    let cell = prepare_cell(&root, build.path(), &header, &hot, &config.grid, CELL).unwrap();
    let points: Vec<Point> = [&hot, &cold]
        .iter()
        .map(|point| Point { slews: vec![0.0966], loads: vec![0.0234], ..Point::new(&header, point, &config.grid).unwrap() })
        .collect();
    let places: Vec<Place> = points.iter().map(|point| Place { vdd: point.vdd, temperature: point.temperature }).collect();
    let settings = [Setting { dl: 0.0, dvt: 0.0 }, Setting { dl: 0.0, dvt: 0.05 }];
    let parts = [(0, 0), (0, 1), (1, 0), (1, 1)];
    let runner = Runner::new(&root, None).unwrap();

    // The deck that delay::measure_settings leaves in its folder is run again below, so that
    // every record's point can be read.
    let arc = Arc {
        kind: ArcKind::Edge,
        related: "CLK".to_string(),
    };
    let folder = build.path().join("delay");
    let tables = delay::measure_settings(&runner, &cell.bench, &cell.roles, &points, &settings, &parts, &arc, folder.clone(), &cell.netlist)
        .unwrap_or_else(|error| panic!("{error:#}"));
    assert_eq!(tables.len(), 4);
    let deck = fs::read_to_string(folder.join("deck.sp")).unwrap();
    assert_eq!(deck.matches("\nreset\n").count(), 2);
    assert_eq!(deck.matches("\noption temp").count(), 4);

    let records = runner
        .run(&session(build.path().join("two_settings"), deck.clone(), &cell, &places))
        .unwrap_or_else(|error| panic!("{error:#}"));
    assert_eq!(records.len(), 16, "{records:?}"); // two settings at two points, a run for each output, two edges a run
    for (block, &(setting, point)) in parts.iter().enumerate() {
        let mine: Vec<&Record> = records[block * 4..(block + 1) * 4].iter().collect();
        assert!(mine.iter().all(|record| record.index("setting").unwrap() == setting && record.point().unwrap() == point));
    }
    let all = delays(&records);
    let (nominal, shifted) = all.split_at(all.len() / 2);
    println!("delays at dvt 0: {nominal:?} ns, at dvt 0.05 V: {shifted:?} ns");
    for (slow, fast) in shifted.iter().zip(nominal) {
        assert!(*fast > 0.0 && slow > fast, "dvt 0.05 V gives {slow} ns against {fast} ns");
    }
    // the same setting is faster at 1.32 V, -40 C than at 1.08 V, 125 C
    for (hot_delay, cold_delay) in nominal[..4].iter().zip(&nominal[4..]) {
        assert!(cold_delay < hot_delay, "{cold_delay} ns at 1.32 V against {hot_delay} ns at 1.08 V");
    }

    // the bench's own supply at 1.2 V and no alter after reset
    let unset: String = deck
        .lines()
        .filter(|line| !line.starts_with("alter vvdd dc"))
        .map(|line| if line.starts_with("vvdd vdd 0") { "vvdd vdd 0 1.2" } else { line })
        .collect::<Vec<_>>()
        .join("\n");
    assert_ne!(unset, deck);
    let error = runner
        .run(&session(build.path().join("no_supply"), unset, &cell, &places))
        .expect_err("a session at 1.2 V passed as 1.08 V");
    let message = format!("{error:#}");
    assert!(message.contains("ran at 1.2 V, not at 1.08 V"), "{message}");

    // one temperature left out: after the second reset the circuit is back at 27 C, and after the
    // change of point it stays at the earlier point's temperature
    for (left_out, reading) in [(3, "thermometer at 1 V"), (2, "thermometer at 1.98 V")] {
        let mut count = 0;
        let wrong: String = deck
            .lines()
            .filter(|line| {
                count += line.starts_with("option temp") as usize;
                !(line.starts_with("option temp") && count == left_out)
            })
            .collect::<Vec<_>>()
            .join("\n");
        assert_eq!(count, 4);
        let error = runner
            .run(&session(build.path().join(format!("no_temperature_{left_out}")), wrong, &cell, &places))
            .expect_err("a session at the wrong temperature passed");
        let message = format!("{error:#}");
        assert!(message.contains(reading), "{message}");
    }
}

// MEMORY

// Current and peak program size in MB, after the 10th and after the 100th transient.
struct Memory {
    current: (f64, f64),
    peak: (f64, f64),
}

fn sizes(log: &str, label: &str) -> (f64, f64) {
    let sizes: Vec<f64> = log
        .lines()
        .filter_map(|line| line.trim().strip_prefix(label))
        .map(|value| {
            let value = value
                .trim_start_matches([' ', '='])
                .trim_end_matches(['.', ' ']);
            value.trim_end_matches("MB").trim().parse().unwrap()
        })
        .collect();
    assert_eq!(sizes.len(), 2, "{label}\n{log}");
    (sizes[0], sizes[1])
}

// Without save every node vector is kept, so a transient whose plot is not destroyed shows up.
fn memory(destroy: bool, save: bool) -> Memory {
    let root = pdk_root();
    let folder = tempfile::tempdir().unwrap();
    write_netlist(&root, CELL, 0.0, 0.0, &folder.path().join("cell.sp")).unwrap();
    let netlist = fs::canonicalize(folder.path().join("cell.sp")).unwrap();
    let deck = Environment::new()
        .render_str(
            &case("memory_dfrbp_1.sp"),
            context! { netlist => netlist.display().to_string(), destroy => destroy, save => save },
        )
        .unwrap();
    let runner = Runner::new(&root, None).unwrap();
    let run_folder = folder.path().join("run");
    let records = runner
        .run(&Session {
            folder: run_folder.clone(),
            deck,
            netlist: String::new(),
            points: place(1.2, 25.0),
        })
        .unwrap_or_else(|error| panic!("{error:#}"));
    assert_eq!(records.len(), 100);

    let log = fs::read_to_string(run_folder.join("ngspice.log")).unwrap();
    Memory {
        current: sizes(&log, "Current ngspice program size"),
        peak: sizes(&log, "Maximum ngspice program size"),
    }
}

fn report(label: &str, memory: &Memory) {
    println!(
        "{label}: {} MB after 10 transients, {} MB after 100, peak {} MB and {} MB",
        memory.current.0, memory.current.1, memory.peak.0, memory.peak.1
    );
}

#[test]
fn memory_flat_over_100_transients() {
    let memory = memory(true, false);
    report("with destroy all", &memory);
    let (tenth, last) = memory.current;
    assert!(last - tenth < 10.0, "grew from {tenth} MB to {last} MB");
    let (tenth, last) = memory.peak;
    assert!(
        last - tenth < 10.0,
        "peak grew from {tenth} MB to {last} MB"
    );
}

// The same bench without destroy all must grow past the bound, so the bound can see the fault.
#[test]
fn memory_grows_without_destroy() {
    let memory = memory(false, false);
    report("without destroy all", &memory);
    let (tenth, last) = memory.current;
    assert!(last - tenth >= 10.0, "grew only from {tenth} MB to {last} MB");
}

// BLOCKS

#[test]
fn blocks_reset_only_where_the_setting_changes() {
    use kalvt::spice::deck::blocks;
    let settings = [Setting { dl: 0.0, dvt: 0.0 }, Setting { dl: 1e-9, dvt: 0.01 }];
    let places = [Place { vdd: 1.08, temperature: 125.0 }, Place { vdd: 1.32, temperature: -40.0 }];
    let parts = vec![(0, 0, vec![0]), (0, 1, vec![1]), (1, 0, vec![2]), (1, 1, vec![3])];
    let made = blocks(&settings, &places, parts).unwrap();
    assert_eq!(made.iter().map(|block| block.reset).collect::<Vec<_>>(), [true, false, true, false]);
    assert_eq!((made[3].dl, made[3].dvt, made[3].vdd, made[3].temperature), (1e-9, 0.01, 1.32, -40.0));

    // a setting that comes back after another would need a second reset to it
    let back = vec![(0, 0, vec![0]), (1, 0, vec![1]), (0, 1, vec![2])];
    let message = format!("{:#}", blocks(&settings, &places, back).unwrap_err());
    assert!(message.contains("outermost"), "{message}");
    for stray in [vec![(2, 0, vec![0])], vec![(0, 2, vec![0])]] {
        assert!(blocks(&settings, &places, stray).is_err());
    }
}

// SECONDS OF A JOB

#[test]
fn a_job_counts_its_own_session_folders_and_their_suffixed_parts_only() {
    let runner = Runner::new(&pdk_root_for_seconds(), None).unwrap();
    let cell = PathBuf::from("build/runs/sg13g2_dfrbp_1");
    let other = PathBuf::from("build/runs/sg13g2_dlhq_1");
    {
        let mut seconds = runner.seconds.lock().unwrap();
        seconds.push((cell.join("delay-clear-RESET_B"), 10.0));
        seconds.push((cell.join("delay-clear-RESET_B-sides"), 2.0));
        seconds.push((cell.join("delay-clear-RESET_B-rows"), 7.0));
        seconds.push((cell.join("delay-clear-RESET_BX"), 100.0));
        seconds.push((cell.join("delay-edge-CLK"), 1000.0));
        seconds.push((other.join("delay-clear-RESET_B"), 10000.0));
    }
    assert_eq!(runner.job_seconds(&cell.join("delay-clear-RESET_B")), 19.0);
    assert_eq!(runner.job_seconds(&cell.join("delay-edge-CLK")), 1000.0);
    assert_eq!(runner.job_seconds(&cell.join("leakage")), 0.0);
}

fn pdk_root_for_seconds() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"))
}
