use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::Command;

use kalvt::config::Config;
use kalvt::liberty::header::read_header;
use kalvt::measure::constraint::{self, Check};
use kalvt::measure::search;
use kalvt::measure::run::prepare_cell;
use kalvt::spice::deck::Place;
use kalvt::spice::session::{Record, Runner, Session};

const HEADER: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

// HELPERS

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"))
}

fn case_path(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(name)
}

fn ci_text() -> String {
    fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml")).unwrap()
}

// The CI configuration with each line that starts with `key` replaced.
fn replaced(key: &str, line: &str) -> String {
    let text = ci_text();
    assert!(
        text.lines().any(|old| old.starts_with(key)),
        "configs/ci.toml has no {key}"
    );
    text.lines()
        .map(|old| if old.starts_with(key) { line } else { old })
        .collect::<Vec<_>>()
        .join("\n")
}

// A stand-in for ngspice, first on PATH, that records every call in `calls` and fails; a run
// that fails before its first session calls it never, not even for `ngspice -v`.
fn stand_in(folder: &Path) -> PathBuf {
    let bin = folder.join("bin");
    fs::create_dir(&bin).unwrap();
    let script = bin.join("ngspice");
    fs::write(&script, "#!/bin/sh\necho \"$PWD $*\" >> \"$(dirname \"$0\")/calls\"\nexit 1\n").unwrap();
    fs::set_permissions(&script, fs::Permissions::from_mode(0o755)).unwrap();
    bin
}

// Runs kalvt with `arguments` in a fresh folder that holds the configuration as run.toml, and
// returns what it printed on failure.
fn kalvt_fails(arguments: &[&str], config: &str, pdk_root: Option<&Path>, jobs: Option<&str>) -> String {
    let folder = tempfile::tempdir().unwrap();
    fs::write(folder.path().join("run.toml"), config).unwrap();
    let bin = stand_in(folder.path());
    let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap());
    let mut command = Command::new(env!("CARGO_BIN_EXE_kalvt"));
    command
        .args(arguments)
        .current_dir(folder.path())
        .env("PATH", path)
        .env_remove("PDK_ROOT")
        .env_remove("KALVT_JOBS");
    if let Some(root) = pdk_root {
        command.env("PDK_ROOT", root);
    }
    if let Some(jobs) = jobs {
        command.env("KALVT_JOBS", jobs);
    }
    let output = command.output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "kalvt passed\n{stdout}\n{stderr}");
    assert!(!bin.join("calls").exists(), "kalvt called ngspice before it failed\n{stderr}");
    assert!(
        !folder.path().join("build/runs").exists(),
        "kalvt started sessions before it failed\n{stderr}"
    );
    println!("{}", stderr.trim());
    stderr.into_owned()
}

fn characterise(config: &str, pdk_root: Option<&Path>, jobs: Option<&str>) -> String {
    kalvt_fails(&["characterise", "--config", "run.toml"], config, pdk_root, jobs)
}

// COMMAND LINE

#[test]
fn pdk_root_unset() {
    let message = characterise(&ci_text(), None, None);
    assert!(message.contains("PDK_ROOT is not set"), "{message}");
}

#[test]
fn pdk_root_without_the_kit() {
    let root = tempfile::tempdir().unwrap();
    fs::create_dir(root.path().join("nokit")).unwrap();
    let message = characterise(&ci_text(), Some(root.path()), None);
    assert!(message.contains("holds no ihp-sg13g2 kit"), "{message}");
    assert!(
        message.contains(&root.path().display().to_string()),
        "{message}"
    );
}

#[test]
fn cell_not_in_the_header() {
    let config = replaced("cells", r#"cells = ["sg13g2_nokit_1"]"#);
    let message = characterise(&config, Some(&pdk_root()), None);
    assert!(
        message.contains("cell sg13g2_nokit_1 is not in"),
        "{message}"
    );
}

#[test]
fn unknown_key() {
    let config = replaced("process", "process = \"tt\"\ncorner = \"tt\"");
    let message = characterise(&config, Some(&pdk_root()), None);
    assert!(message.contains("unknown field `corner`"), "{message}");
    assert!(message.contains("run.toml"), "{message}");
}

#[test]
fn missing_vdd() {
    let config = replaced("vdd", "");
    let message = characterise(&config, Some(&pdk_root()), None);
    assert!(message.contains("missing field `vdd`"), "{message}");
}

#[test]
fn garbled_header() {
    let path = case_path("garbled_header.lib");
    let config = replaced("header", &format!("header = \"{}\"", path.display()));
    let message = characterise(&config, Some(&pdk_root()), None);
    assert!(message.contains("garbled_header.lib"), "{message}");
}

#[test]
fn jobs_zero() {
    let message = characterise(&ci_text(), Some(&pdk_root()), Some("0"));
    assert!(
        message.contains("KALVT_JOBS must be at least 1"),
        "{message}"
    );
}

#[test]
fn jobs_not_a_count() {
    let message = characterise(&ci_text(), Some(&pdk_root()), Some("abc"));
    assert!(
        message.contains("KALVT_JOBS=\"abc\" is not a count"),
        "{message}"
    );
}

#[test]
fn input_slew_off_the_passive_index() {
    let config = replaced("input_slew", "input_slew = 0.05");
    let message = characterise(&config, Some(&pdk_root()), None);
    assert!(
        message.contains("grid.input_slew 0.05 ns is not on the passive_POWER_7x1ds1 index"),
        "{message}"
    );
}

#[test]
fn garbled_input_slew() {
    let config = replaced("input_slew", "input_slew = \"0.0966 ns\"");
    let message = characterise(&config, Some(&pdk_root()), None);
    assert!(message.contains("input_slew") && message.contains("run.toml"), "{message}");
}

#[test]
fn added_load_off_the_delay_index() {
    let config = replaced("added_loads", "added_loads = [0.006, 0.9]");
    let message = characterise(&config, Some(&pdk_root()), None);
    assert!(message.contains("added load 0.9 pF is outside the header's index"), "{message}");
}

#[test]
fn added_constraint_slews_off_the_index_or_on_it() {
    // just past the last point, and the first point itself
    let config = replaced("added_constrained", "added_constrained = [0.066035, 2.507401]");
    let message = characterise(&config, Some(&pdk_root()), None);
    assert!(message.contains("grid.added_constrained: 2.507401 ns is outside the constraint index 0.0186 to 2.5074 ns"), "{message}");
    let config = replaced("added_related", "added_related = [0.0186]");
    let message = characterise(&config, Some(&pdk_root()), None);
    assert!(message.contains("grid.added_related: 0.0186 ns is outside the constraint index"), "{message}");
    let config = replaced("added_related", "added_related = [0.382848]");
    let message = characterise(&config, Some(&pdk_root()), None);
    assert!(message.contains("grid.added_related: 0.382848 ns is already on the constraint index"), "{message}");
    let config = replaced("added_constrained", "added_constrained = [-0.1]");
    let message = characterise(&config, Some(&pdk_root()), None);
    assert!(message.contains("grid.added_constrained: -0.1 ns is not a positive slew"), "{message}");
    let config = replaced("added_related", "added_related = \"0.066 ns\"");
    let message = characterise(&config, Some(&pdk_root()), None);
    assert!(message.contains("added_related") && message.contains("run.toml"), "{message}");
}

#[test]
fn process_that_is_no_model_corner() {
    let config = replaced("process", "process = \"nokit\"");
    let message = characterise(&config, Some(&pdk_root()), None);
    assert!(message.contains("process \"nokit\" is no model corner"), "{message}");
    assert!(message.contains("tt, ss, ff, sf, fs"), "{message}");
}

#[test]
fn yield_point_on_another_corner() {
    let config = replaced("process", "process = \"ss\"");
    let message = characterise(&config, Some(&pdk_root()), None);
    assert!(
        message.contains("point yield_1p20V_25C: a yield point takes process \"tt\", not \"ss\""),
        "{message}"
    );
}

// The run folder holds no configs/, so the variation input that the CI configuration names is missing.
#[test]
fn missing_variation_input() {
    let message = characterise(&ci_text(), Some(&pdk_root()), None);
    assert!(
        message.contains("cannot read variation input configs/variation/sg13g2_paper_split.toml"),
        "{message}"
    );
}

#[test]
fn session_that_matches_nothing() {
    let message = kalvt_fails(
        &["characterise", "--config", "run.toml", "--session", "zzz"],
        &ci_text(),
        Some(&pdk_root()),
        None,
    );
    assert!(message.contains("--session \"zzz\" matches no session"), "{message}");
}

#[test]
fn sensitivity_without_a_yield_point() {
    let message = kalvt_fails(
        &["sensitivity", "--config", "run.toml", "--point", "nominal_1p20V_25C"],
        &ci_text(),
        Some(&pdk_root()),
        None,
    );
    assert!(message.contains("the run holds no yield point"), "{message}");
}

// FAILURES INSIDE A SESSION

fn run_case(name: &str) -> String {
    let folder = tempfile::tempdir().unwrap();
    let deck = fs::read_to_string(case_path("session").join(name)).unwrap();
    let runner = Runner::new(&pdk_root(), None).unwrap();
    let result = runner.run(&Session {
        folder: folder.path().join("run"),
        deck,
        netlist: String::new(),
        points: vec![Place { vdd: 1.2, temperature: 25.0 }],
    });
    match result {
        Ok(records) => panic!("{name} passed with {records:?}"),
        Err(error) => {
            println!("{name}: {error:#}");
            format!("{error:#}")
        }
    }
}

#[test]
fn failed_measurement() {
    let message = run_case("meas_never_crosses.sp");
    assert!(message.contains("ngspice printed"), "{message}");
    assert!(message.contains("tb when v(b)=1.5"), "{message}");
}

#[test]
fn ngspice_exit_status() {
    let message = run_case("quit_3.sp");
    assert!(message.contains("ngspice exited with"), "{message}");
    assert!(message.contains('3'), "{message}");
}

#[test]
fn no_end_line() {
    let message = run_case("no_end.sp");
    assert!(message.contains("stopped before its end line"), "{message}");
}

#[test]
fn bracket_that_does_not_bracket() {
    let record = |end: f64, offset: f64| Record {
        tag: "bracket".to_string(),
        fields: vec![
            ("setting".to_string(), 0.0),
            ("point".to_string(), 0.0),
            ("run".to_string(), 0.0),
            ("vdd".to_string(), 1.2),
            ("th".to_string(), 0.98),
            ("end".to_string(), end),
            ("offset".to_string(), offset),
            ("widenings".to_string(), 0.0),
            ("limit".to_string(), 1.0),
        ],
    };
    let error = search::collect(&[record(1.0, 1e-9)], 1, "constraint", search::RESOLUTION, search::STOP_WIDTH).expect_err("a bracket line passed");
    let message = format!("{error:#}");
    assert!(message.contains("passing limit of the bracket"), "{message}");
    let error = search::collect(&[record(0.0, -1e-9)], 1, "constraint", search::RESOLUTION, search::STOP_WIDTH).expect_err("a bracket line passed");
    let message = format!("{error:#}");
    assert!(message.contains("failing limit of the bracket"), "{message}");
}

#[test]
fn constraint_on_a_pin_without_a_bench() {
    let root = pdk_root();
    let build = tempfile::tempdir().unwrap();
    let header = read_header(&root.join(HEADER)).unwrap();
    let config =
        Config::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml")).unwrap();
    let cell = prepare_cell(
        &root,
        build.path(),
        &header,
        &config.points[0],
        &config.grid,
        "sg13g2_dfrbp_1",
    )
    .unwrap();
    let runner = Runner::new(&root, None).unwrap();
    let check = Check {
        pin: "RESET_B".to_string(),
        related: "CLK".to_string(),
        timing_type: "setup_rising".to_string(),
        rises: true,
    };
    let folder = build.path().join("setup");
    let error =
        constraint::search_grid(&runner, &cell, &check, &[0.174], &[0.174], folder.clone())
            .expect_err("setup_rising on RESET_B passed");
    let message = format!("{error:#}");
    assert!(message.contains("RESET_B"), "{message}");
    assert!(!folder.exists(), "a session ran for {message}");
}

#[test]
fn stored_setting_without_a_stored_one_fails() {
    let arguments = ["characterise", "--config", "run.toml", "--delay-only", "--stored-setting", "--point", "yield_1p20V_25C"];
    let variation = Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/variation/sg13g2_paper_split.toml");
    let config = ci_text().replace("\"configs/variation/sg13g2_paper_split.toml\"", &format!("{:?}", variation.display().to_string()));
    assert_ne!(config, ci_text());
    let message = kalvt_fails(&arguments, &config, Some(&pdk_root()), None);
    assert!(message.contains("point yield_1p20V_25C has no yield setting yet"), "{message}");
}
