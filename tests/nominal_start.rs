use std::fs;
use std::path::Path;
use std::process::Command;

use kalvt::config::Config;
use kalvt::measure::search::{self, LINE_WIDTH, Prediction, SURFACE_WIDTH, SearchContext, Start};

// Searches off the nominal point start from the nominal block of the same session: each entry's
// first bracket is centred on its guess, corrected by the misses of its neighbours' guesses.

fn error<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    format!("{:#}", result.expect_err("must fail"))
}

// ORDER

// The 3 by 3 order of the nominal point, turned into guesses: the first run its own guess, the
// others their guess plus the rule's misses, with the widths of the rule they come from.
#[test]
fn guesses_follow_the_grid_order() {
    let order = search::grid_order(3, 3);
    let guessed = search::nominal_order(&order).unwrap();
    search::check_order(&guessed, 9).unwrap();
    let find = |run: usize| guessed.iter().find(|(r, _)| *r == run).unwrap().1.clone();
    assert_eq!(find(0), Prediction::Scaled(0));
    assert_eq!(find(0).expression().unwrap(), "guess_0");
    assert_eq!(find(0).width([-1e-9, 1e-9]), LINE_WIDTH);
    // row 1 of column 0 follows run 0's miss
    assert_eq!(find(3), Prediction::Corrected(3, vec![(1.0, 0)], LINE_WIDTH));
    assert_eq!(find(3).expression().unwrap(), "guess_3 + 1 * (value_0 - guess_0)");
    // row 2 of column 0: the line through rows 1 and 0
    assert_eq!(find(6), Prediction::Corrected(6, vec![(2.0, 3), (-1.0, 0)], SURFACE_WIDTH));
    assert_eq!(find(6).expression().unwrap(), "guess_6 + 2 * (value_3 - guess_3) - 1 * (value_0 - guess_0)");
    // inside: the parallelogram of runs 1, 3 and 0
    assert_eq!(find(4), Prediction::Corrected(4, vec![(1.0, 1), (1.0, 3), (-1.0, 0)], SURFACE_WIDTH));
    assert_eq!(find(4).width([-1e-9, 1e-9]), SURFACE_WIDTH);
}

#[test]
fn a_guess_of_another_run_is_refused() {
    let order = vec![(0, Prediction::Scaled(1)), (1, Prediction::Full)];
    assert!(error(search::check_order(&order, 2)).contains("guess of another run"));
    let order = vec![(0, Prediction::Full), (1, Prediction::Corrected(0, vec![(1.0, 0)], LINE_WIDTH))];
    assert!(error(search::check_order(&order, 2)).contains("guess of another run"));
    // a miss of a run searched later
    let order = vec![(0, Prediction::Corrected(0, vec![(1.0, 1)], LINE_WIDTH)), (1, Prediction::Full)];
    assert!(error(search::check_order(&order, 2)).contains("not searched before it"));
}

#[test]
fn a_value_prediction_has_no_guess_rule() {
    assert!(error(search::nominal_order(&[(0, Prediction::Value(1e-10))])).contains("no rule over guesses"));
}

// GUESSES

// the nominal block's value times this point's relaxed delay over the nominal one
#[test]
fn guess_scales_by_the_relaxed_delays() {
    assert_eq!(search::guess(0, "relaxed_0", false), "nominal_value_0 * relaxed_0 / nominal_relaxed_0");
    assert_eq!(search::guess(3, "relaxed_1", false), "nominal_value_3 * relaxed_1 / nominal_relaxed_3");
}

// a check that keeps the output has no relaxed delay: its guess is the nominal value
#[test]
fn guess_of_a_kept_output_is_the_nominal_value() {
    assert_eq!(search::guess(2, "relaxed_0", true), "nominal_value_2");
}

// NOMINAL BLOCK

#[test]
fn only_a_session_that_starts_at_the_nominal_point_guesses() {
    assert_eq!(search::starts(3, true), [Start::Nominal, Start::Guess, Start::Guess]);
    assert_eq!(search::starts(2, false), [Start::Alone, Start::Alone]);
    assert_eq!(search::starts(1, true), [Start::Nominal]);
}

fn context(relaxed_first: bool) -> SearchContext {
    SearchContext::new([-1e-9, 1e-9], false, true, &Prediction::Scaled(4), 1, relaxed_first, None)
}

#[test]
fn the_nominal_block_keeps_its_values_and_a_later_block_guesses() {
    let alone = context(true).started(Start::Alone, || panic!("a point alone takes no guess"));
    assert!(!alone.keep_nominal && alone.guess.is_none() && !alone.late);
    let nominal = context(true).started(Start::Nominal, || panic!("the nominal point takes no guess"));
    assert!(nominal.keep_nominal && nominal.guess.is_none() && !nominal.late);
    // the guess needs this point's relaxed delay, so a run that measures it sets its bracket late
    let later = context(true).started(Start::Guess, || search::guess(4, "relaxed_1", false));
    assert!(!later.keep_nominal && later.late);
    assert_eq!(later.guess.as_deref(), Some("nominal_value_4 * relaxed_1 / nominal_relaxed_4"));
    let shared = context(false).started(Start::Guess, || search::guess(4, "relaxed_1", false));
    assert!(!shared.late);
}

// RUN ORDER

const POINTS: &str = r#"
[[point]]
name = "yield_1p20V_25C"
process = "tt"
vdd = 1.2
temperature = 25
setting = "yield"

[[point]]
name = "slow_1p20V_25C"
process = "tt"
vdd = 1.2
temperature = 25
dl = 0.0
dvt = 0.02

[[point]]
name = "nominal_1p20V_25C"
process = "tt"
vdd = 1.2
temperature = 25
dl = 0.0
dvt = 0.0
"#;

fn config_with(points: &str) -> Config {
    let ci = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml")).unwrap();
    let head = &ci[..ci.find("[[point]]").unwrap()];
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("run.toml");
    fs::write(&path, format!("{head}{points}")).unwrap();
    Config::read(&path).unwrap()
}

#[test]
fn nominal_point_runs_first_whatever_its_place() {
    let config = config_with(POINTS);
    assert_eq!(config.nominal_point().unwrap().name, "nominal_1p20V_25C");
    let names = |only: &[String]| -> Vec<String> {
        config.run_order(only).unwrap().iter().map(|point| point.name.clone()).collect()
    };
    assert_eq!(names(&[]), ["nominal_1p20V_25C", "yield_1p20V_25C", "slow_1p20V_25C"]);
    assert_eq!(names(&["slow_1p20V_25C".to_string(), "nominal_1p20V_25C".to_string()]), ["nominal_1p20V_25C", "slow_1p20V_25C"]);
    assert_eq!(names(&["slow_1p20V_25C".to_string()]), ["slow_1p20V_25C"]);
    assert!(error(config.run_order(&["nokit_point".to_string()])).contains("no point nokit_point"));
}

#[test]
fn a_configuration_without_a_nominal_point_has_none() {
    let config = config_with(&POINTS.replace("dvt = 0.0\n", "dvt = 0.001\n"));
    assert!(config.nominal_point().is_none());
    assert_eq!(config.run_order(&[]).unwrap().len(), 3);
}

#[test]
fn printed_start_names_the_case() {
    assert!(kalvt::flow::search_start(true, false, Some("n")).contains("the nominal point"));
    assert!(kalvt::flow::search_start(false, true, Some("n")).contains("start from the values of n"));
    assert!(kalvt::flow::search_start(false, false, Some("n")).contains("no nominal table at hand (n is not in this run)"));
    assert!(kalvt::flow::search_start(false, false, None).contains("has no nominal point"));
}

// WITH NGSPICE: one pulse session of sg13g2_dlhq_1 at a point off nominal, alone and after the
// nominal point in the same session. Alone, it has no nominal table at hand, says so and searches
// its first width over the whole bracket; after the nominal block its first bracket is centred on
// its guess.

fn run_pulse(points: &[&str]) -> (String, String, String) {
    let ci = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml")).unwrap();
    let head = &ci[..ci.find("[[point]]").unwrap()];
    let folder = tempfile::tempdir().unwrap();
    fs::write(folder.path().join("run.toml"), format!("{head}{}", POINTS.replace("[[point]]\nname = \"yield_1p20V_25C\"\nprocess = \"tt\"\nvdd = 1.2\ntemperature = 25\nsetting = \"yield\"\n", ""))).unwrap();
    let mut command = Command::new(env!("CARGO_BIN_EXE_kalvt"));
    command.args(["characterise", "--config", "run.toml", "--cell", "sg13g2_dlhq_1", "--session", "pulse-GATE-high"]);
    for point in points {
        command.args(["--point", point]);
    }
    let output = command.current_dir(folder.path()).env("KALVT_JOBS", "1").output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(output.status.success(), "{stdout}\n{}", String::from_utf8_lossy(&output.stderr));
    let deck = fs::read_to_string(folder.path().join("build/runs/sg13g2_dlhq_1/pulse-GATE-high/deck.sp")).unwrap();
    let log = fs::read_to_string(folder.path().join("build/runs/sg13g2_dlhq_1/pulse-GATE-high/ngspice.log")).unwrap();
    (stdout, deck, log)
}

// Transients of the first width at a point of the session.
fn first_runs(log: &str, point: usize) -> usize {
    let line = log
        .lines()
        .find(|line| line.starts_with("KALVT pulse") && line.contains(&format!(" point {point} run 0 ")))
        .expect("run 0 result");
    let words: Vec<&str> = line.split_whitespace().collect();
    let at = words.iter().position(|word| *word == "runs").unwrap();
    words[at + 1].parse().unwrap()
}

#[test]
fn alone_a_point_searches_as_at_the_nominal_point() {
    let (stdout, deck, log) = run_pulse(&["slow_1p20V_25C"]);
    assert!(stdout.contains("slow_1p20V_25C: no nominal table at hand (nominal_1p20V_25C is not in this run)"), "{stdout}");
    assert!(!deck.contains("guess_") && !deck.contains("nominal_value_"), "the deck holds a guess");
    assert!(first_runs(&log, 0) >= 10, "the first width took {} transients", first_runs(&log, 0));
}

#[test]
fn after_the_nominal_point_a_point_starts_from_its_guess() {
    let (stdout, deck, log) = run_pulse(&["slow_1p20V_25C", "nominal_1p20V_25C"]);
    let nominal = stdout.find("nominal_1p20V_25C: the nominal point").expect(&stdout);
    let slow = stdout.find("slow_1p20V_25C: searches start from the values of nominal_1p20V_25C").expect(&stdout);
    assert!(nominal < slow, "{stdout}");
    // one session for both points, its follow-ups too
    let list = stdout.lines().find(|line| line.starts_with("sg13g2_dlhq_1: ") && line.contains("table sessions ran")).expect(&stdout);
    assert!(list.contains("at 2 points each: pulse-GATE-high, pulse-GATE-high-below"), "{list}");
    assert!(deck.contains(" chgtol=0.0000000000000001"), "the search deck has no charge tolerance of 1e-16 C");
    // the nominal block keeps its first value before the slow block's guess reads it
    let kept = deck.find("let nominal_value_0 = value_0").expect("the nominal block keeps no value");
    let guess = deck.find("let guess_0 = nominal_value_0 * relaxed_0 / nominal_relaxed_0").expect("the deck has no guess");
    assert!(kept < guess);
    assert!(first_runs(&log, 0) >= 10, "the nominal point's first width took {} transients", first_runs(&log, 0));
    assert!(first_runs(&log, 1) <= 6, "the first width took {} transients", first_runs(&log, 1));
}
