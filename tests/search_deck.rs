use std::path::PathBuf;

use kalvt::measure::bench::{LoadContext, WaveContext};
use kalvt::measure::search::{self, Deck, Found, Prediction, SearchContext, Start};
use kalvt::spice::deck::{Bench, Place, Setting, blocks, render_with};
use kalvt::spice::session::{Runner, Session};
use serde::Serialize;

// The search deck with a trial that passes where the offset reaches a known threshold, in plain
// numbers with a resolution of 1, so that every step below can be followed on paper.

const BENCH: &str = "* search with a threshold trial\nv1 a 0 1\nr1 a 0 1\n";
const TRIAL: &str = r#"    op
    let ok = 0
    if mid >= {{ run.threshold }}
      let ok = 1
    end
    let delay = 1
    let moved = 0
    set vs = "1.2"
    set th = "0.98"
    let late = 0
"#;
const GARBLED_TRIAL: &str = r#"    op
    let ok = 1
    let delay = 1
    let moved = 0
    set vs = "1.2"
    set th = "0.98"
    let late = 0
    echo KALVT constraint setting 0 point 0 run 0 vdd 1.2 th 0.98 value
"#;

// A delay of `line` minus the offset, which moves the output only from `moved_from` on. The relaxed
// run at 1024 reads line - 1024, and the push-out rule passes where line - offset is at most 1.1
// times that.
const LINE_TRIAL: &str = r#"    op
    let delay = {{ run.line }} - mid
    let moved = 1
    if mid < {{ run.moved_from }}
      let moved = 0
    end
    let ok = 0
    if kind = 3
      let ok = 1
    else
      if moved = 1
        if delay <= limit_delay
          let ok = 1
        end
      end
    end
    set vs = "1.2"
    set th = "0.98"
    let late = 0
"#;

#[derive(Serialize)]
struct LineRun {
    index: usize,
    label: String,
    waves: Vec<WaveContext>,
    loads: Vec<LoadContext>,
    search: SearchContext,
    line: f64,
    moved_from: f64,
}

#[derive(Serialize)]
struct Run {
    index: usize,
    label: String,
    waves: Vec<WaveContext>,
    loads: Vec<LoadContext>,
    search: SearchContext,
    threshold: f64,
}

fn context(limits: [f64; 2], floor: bool, centre: Option<&str>, width: f64, first: bool) -> SearchContext {
    let width = if centre.is_some() { width } else { limits[1] - limits[0] };
    SearchContext {
        limits,
        floor,
        centre: centre.map(str::to_string),
        width,
        half_width: width / 2.0,
        relaxed: "relaxed_0".to_string(),
        relaxed_first: first,
        interpolate: false,
        stop_width: 1.0,
        pushout: search::PUSHOUT,
        resolution: 1.0,
        max_steps: search::MAX_STEPS,
        max_widenings: search::MAX_WIDENINGS,
        guess: None,
        late: false,
        keep_nominal: false,
    }
}

// The product's context for a prediction, with its widths in ps as plain numbers.
fn plain(prediction: &Prediction, first: bool) -> SearchContext {
    let mut search = SearchContext::new(LIMITS, false, false, prediction, 0, first, None);
    if *prediction != Prediction::Full {
        search.width = prediction.width(LIMITS) * 1e12;
        search.half_width = search.width / 2.0;
    }
    search.resolution = 1.0;
    search.stop_width = 1.0;
    search
}

fn run(index: usize, threshold: f64, search: SearchContext) -> Run {
    Run { index, label: format!("threshold {threshold}"), waves: vec![], loads: vec![], search, threshold }
}

fn simulate<R: Serialize>(runs: Vec<R>, trial: &str) -> anyhow::Result<Vec<Found>> {
    Ok(simulate_blocks(vec![runs], trial)?.remove(0))
}

// One block a list of runs, each at its own setting and point, all at 1.2 V and 25 C.
fn simulate_blocks<R: Serialize>(parts: Vec<Vec<R>>, trial: &str) -> anyhow::Result<Vec<Vec<Found>>> {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"));
    let bench = Bench {
        title: "search".to_string(),
        netlist: String::new(),
        cell: String::new(),
        ports: vec![],
        sources: vec![],
        outputs: vec![],
        process: "tt".to_string(),
        vdd: 1.2,
        temperature: 25.0,
        abstol: None,
        reltol: None,
        chgtol: None,
        pacers: kalvt::measure::bench::PACERS,
    };
    let counts: Vec<usize> = parts.iter().map(Vec::len).collect();
    let places = vec![Place { vdd: 1.2, temperature: 25.0 }; parts.len()];
    let settings = vec![Setting { dl: 0.0, dvt: 0.0 }; parts.len()];
    let blocks = blocks(&settings, &places, parts.into_iter().enumerate().map(|(p, runs)| (p, p, runs)).collect())?;
    let deck = Deck { bench: &bench, trial: "threshold.sp", tag: "constraint", blocks };
    let text = render_with("search.sp", &[("bench.sp", BENCH), ("point.sp", ""), ("threshold.sp", trial)], &deck)?;
    let folder = tempfile::tempdir()?;
    let records = Runner::new(&root, None)?.run(&Session { folder: folder.path().join("search"), deck: text, netlist: String::new(), points: places })?;
    counts
        .iter()
        .enumerate()
        .map(|(p, &count)| {
            let mine: Vec<_> = records.iter().filter(|record| record.point().ok() == Some(p)).cloned().collect();
            search::collect(&mine, count, "constraint", 1.0, 4.0)
        })
        .collect()
}

fn one(threshold: f64, search: SearchContext) -> anyhow::Result<Found> {
    Ok(simulate(vec![run(0, threshold, search)], TRIAL)?[0])
}

fn error<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    format!("{:#}", result.expect_err("the search must fail"))
}

fn expect(found: Found, value: f64, low: f64, runs: usize, steps: usize, widenings: usize) {
    assert_eq!(
        (found.value, found.low, found.runs, found.steps, found.widenings),
        (value, low, runs, steps, widenings),
        "value, low end, transients, steps, widenings"
    );
}

const LIMITS: [f64; 2] = [-1024.0, 1024.0];

// BRACKET AROUND A PREDICTION

// relaxed at 1024; [92, 108]: 100 fails, 104 passes, 102 fails, 103 fails
#[test]
fn prediction_holds_the_value() {
    expect(one(103.3, context(LIMITS, false, Some("100"), 16.0, true)).unwrap(), 104.0, 103.0, 5, 4, 0);
}

// [92, 108]: 100, 104, 106, 107 fail; the end 108 fails, so [108, 140]; 140 passes;
// 124 fails, 132 passes, 128 fails, 130 passes, 129 fails
#[test]
fn prediction_below_the_value_widens_upwards() {
    expect(one(130.0, context(LIMITS, false, Some("100"), 16.0, true)).unwrap(), 130.0, 129.0, 12, 9, 1);
}

// [92, 108]: 100, 96, 94, 93 pass; the end 92 passes, so [60, 92]; 60 fails;
// 76 passes, 68 fails, 72 passes, 70 passes, 69 fails
#[test]
fn prediction_above_the_value_widens_downwards() {
    expect(one(70.0, context(LIMITS, false, Some("100"), 16.0, true)).unwrap(), 70.0, 69.0, 12, 9, 1);
}

// [92, 108]: every midpoint fails, the end 108 passes
#[test]
fn value_at_the_upper_end() {
    expect(one(108.0, context(LIMITS, false, Some("100"), 16.0, true)).unwrap(), 108.0, 107.0, 6, 4, 0);
}

// [92, 108]: every midpoint passes, the end 92 passes, so [60, 92]; 60 fails; 76, 84, 88, 90, 91 fail
#[test]
fn value_at_the_lower_end() {
    expect(one(92.0, context(LIMITS, false, Some("100"), 16.0, true)).unwrap(), 92.0, 91.0, 12, 9, 1);
}

// ends 108, 140 and 204 fail; the third doubling is one past the count
#[test]
fn widening_stops_at_its_count() {
    let mut search = context(LIMITS, false, Some("100"), 16.0, true);
    search.max_widenings = 2;
    let message = error(one(500.0, search));
    assert!(message.contains("no bracket after 2 widenings"), "{message}");
    assert!(message.contains("2.04e2"), "{message}");
}

// a prediction near the limit is moved inside it: [1008, 1024], the end 1024 runs first as the relaxed one
#[test]
fn bracket_is_kept_inside_the_limits() {
    expect(one(1010.5, context(LIMITS, false, Some("1020"), 16.0, true)).unwrap(), 1011.0, 1010.0, 5, 4, 0);
}

// LIMITS

#[test]
fn passing_limit_that_fails() {
    let message = error(one(2000.0, context(LIMITS, false, None, 0.0, true)));
    assert!(message.contains("passing limit of the bracket at 1.024e3 does not pass"), "{message}");
}

// eleven midpoints pass down to -1023, then -1024 passes too
#[test]
fn failing_limit_that_passes() {
    let message = error(one(-2000.0, context(LIMITS, false, None, 0.0, true)));
    assert!(message.contains("failing limit of the bracket at -1.024e3 does not fail"), "{message}");
}

// the whole bracket: relaxed at 1024 is its passing end; 11 steps to a width of 1
#[test]
fn first_point_searches_the_whole_bracket() {
    expect(one(300.5, context(LIMITS, false, None, 0.0, true)).unwrap(), 301.0, 300.0, 12, 11, 0);
}

// FLOOR

// [10, 26] after the move onto the floor; the floor runs first and passes
#[test]
fn passing_floor_is_the_value() {
    expect(one(5.0, context([10.0, 1000.0], true, Some("12"), 16.0, true)).unwrap(), 10.0, 10.0, 2, 0, 0);
}

// the floor fails; 18 passes, 14 fails, 16 passes, 15 passes
#[test]
fn failing_floor_is_bisected_above() {
    expect(one(15.0, context([10.0, 1000.0], true, Some("12"), 16.0, true)).unwrap(), 15.0, 14.0, 6, 4, 0);
}

// PREDICTIONS FROM EARLIER RUNS

// run 0 the whole bracket (101); run 1 around 101, 128 wide (111, seven steps); run 2 on the line,
// 2 * 111 - 101 = 121, 16 wide: 121 passes, 117, 119 and 120 fail; one relaxed run for all
#[test]
fn line_prediction() {
    let runs = search::line_order(3, Prediction::Full)
        .into_iter()
        .map(|(index, prediction)| {
            run(index, 100.5 + 10.0 * index as f64, plain(&prediction, index == 0))
        })
        .collect();
    let found = simulate(runs, TRIAL).unwrap();
    expect(found[0], 101.0, 100.0, 12, 11, 0);
    expect(found[1], 111.0, 110.0, 7, 7, 0);
    expect(found[2], 121.0, 120.0, 4, 4, 0);
}

// a 2 by 2 grid, threshold 100.5 + 10 row + 20 column; the last point is predicted from
// 121 + 111 - 101 = 131, 8 wide: 131 passes, 129 and 130 fail
#[test]
fn parallelogram_prediction() {
    let order = search::grid_order(2, 2);
    assert_eq!(order[3], (3, Prediction::Surface(vec![(1.0, 1), (1.0, 2), (-1.0, 0)])));
    let runs = order
        .iter()
        .enumerate()
        .map(|(position, (index, prediction))| {
            run(*index, 100.5 + 10.0 * (index / 2) as f64 + 20.0 * (index % 2) as f64, plain(prediction, position == 0))
        })
        .collect();
    let found = simulate(runs, TRIAL).unwrap();
    let values: Vec<f64> = found.iter().map(|found| found.value).collect();
    assert_eq!(values, vec![101.0, 121.0, 111.0, 131.0]);
    assert_eq!(found[3].runs, 3);
}

// a 3 by 3 grid, threshold 100.5 + 10 row + 20 column + 6 row column, so every value is
// 101 + 10 row + 20 column + 6 row column. The parallelogram misses each cell by the cross term, 6:
// at (1, 1) the bracket [125, 133] fails throughout, its end 133 fails, [133, 149] holds 137
// (3 + 1 + 1 + 4 runs). Every later cell is corrected by that miss and hit: 3 runs.
#[test]
fn surface_prediction_corrects_the_cross_term() {
    let order = search::grid_order(3, 3);
    let runs = order
        .iter()
        .enumerate()
        .map(|(position, (index, prediction))| {
            let (row, column) = ((index / 3) as f64, (index % 3) as f64);
            run(*index, 100.5 + 10.0 * row + 20.0 * column + 6.0 * row * column, plain(prediction, position == 0))
        })
        .collect();
    let found = simulate(runs, TRIAL).unwrap();
    let values: Vec<f64> = found.iter().map(|found| found.value).collect();
    assert_eq!(values, vec![101.0, 121.0, 141.0, 111.0, 137.0, 163.0, 121.0, 153.0, 185.0]);
    let transients: Vec<usize> = found.iter().map(|found| found.runs).collect();
    assert_eq!(transients, vec![12, 7, 4, 7, 9, 3, 4, 3, 3]);
}

// LAST STEP ON THE PUSH-OUT LINE

fn on_line(line: f64, moved_from: f64) -> anyhow::Result<Found> {
    let mut search = context(LIMITS, false, None, 0.0, true);
    search.interpolate = true;
    search.stop_width = 4.0;
    let run = LineRun { index: 0, label: "line".to_string(), waves: vec![], loads: vec![], search, line, moved_from };
    Ok(simulate(vec![run], LINE_TRIAL)?[0])
}

// relaxed 8976, limit 9873.6, so the rule passes from 126.4; midpoints 0 f, 512, 256, 128 p,
// 64, 96, 112, 120, 124 f; [124, 128] is 4 wide with delays 9876 and 9872: 124 + 4 * 2.4 / 4
#[test]
fn last_step_lands_between_the_ends() {
    let found = on_line(10000.0, -2000.0).unwrap();
    assert!(found.interpolated);
    assert!((found.value - 126.4).abs() < 1e-9, "crossing at {}", found.value);
    assert_eq!((found.low, found.high, found.runs, found.steps), (124.0, 128.0, 10, 9));
}

// relaxed 8960, limit 9856, so the rule passes from 128 exactly, the passing end of [124, 128]
#[test]
fn last_step_at_the_passing_end() {
    let found = on_line(9984.0, -2000.0).unwrap();
    assert!(found.interpolated);
    assert!((found.value - 128.0).abs() < 1e-9, "crossing at {}", found.value);
}

// the failing end 124 did not move the output, so the bisection goes on: 126 fails, 127 passes
#[test]
fn last_step_needs_both_ends_moved() {
    let found = on_line(10000.0, 125.0).unwrap();
    assert!(!found.interpolated);
    assert_eq!((found.value, found.low, found.runs, found.steps), (127.0, 126.0, 12, 11));
}

// A RELAXED RUN PAST ITS WINDOW
// The line trial, whose relaxed run reads an edge past the output's window whenever the deck
// already knows a relaxed delay: that run goes again with the window to the stop, and the search
// then ends as it would have.

fn late_trial() -> String {
    LINE_TRIAL.replace(
        "    let late = 0\n",
        "    let late = 0\n    if kind = 3\n      if expected > 0\n        let late = 1\n      end\n    end\n",
    )
}

#[test]
fn a_relaxed_run_past_its_window_goes_again() {
    let runs: Vec<LineRun> = (0..2)
        .map(|index| {
            let mut search = context(LIMITS, false, None, 0.0, true);
            search.interpolate = true;
            search.stop_width = 4.0;
            search.relaxed = format!("relaxed_{index}");
            LineRun { index, label: "line".to_string(), waves: vec![], loads: vec![], search, line: 10000.0, moved_from: -2000.0 }
        })
        .collect();
    let found = simulate(runs, &late_trial()).unwrap();
    // the first relaxed run finds no delay known yet; the second finds the first's and goes again
    assert_eq!((found[0].runs, found[1].runs), (10, 11));
    assert_eq!(found[0].value, found[1].value);
    assert!((found[1].value - 126.4).abs() < 1e-9, "crossing at {}", found[1].value);
}

// RESULT LINES

#[test]
fn garbled_result_line_fails() {
    let message = error(simulate(vec![run(0, 0.0, context(LIMITS, false, None, 0.0, true))], GARBLED_TRIAL));
    assert!(message.contains("unpaired field"), "{message}");
}

// GUESSES FROM THE NOMINAL TABLE
// The bracket of a run that runs the relaxed trial is set after it, because the guess scales the
// nominal value by the relaxed delay; the threshold trial's relaxed delay is 1.

fn guessed(limits: [f64; 2], floor: bool, centre: &str, guess: &str, first: bool) -> SearchContext {
    let mut search = context(limits, floor, Some(centre), 16.0, first);
    search.guess = Some(guess.to_string());
    search.late = first;
    search
}

// the guess 50 * 1 / 0.5 = 100 centres [92, 108] as in prediction_holds_the_value
#[test]
fn guess_centres_the_first_bracket() {
    let found = one(103.3, guessed(LIMITS, false, "guess_0", "50 * relaxed_0 / 0.5", true)).unwrap();
    expect(found, 104.0, 103.0, 5, 4, 0);
}

// the same nominal value over a nominal relaxed delay twice as long: 50 * 1 / 1 = 50, [42, 58];
// 50, 54, 56, 57 fail; 58 fails, so [58, 90]; 90 passes; 74 fails, 82 passes, 78 fails, 80 passes, 79 fails
#[test]
fn guess_follows_the_ratio_of_the_relaxed_delays() {
    let found = one(80.0, guessed(LIMITS, false, "guess_0", "50 * relaxed_0 / 1", true)).unwrap();
    expect(found, 80.0, 79.0, 12, 9, 1);
}

// with a floor, the floor is tried first once the bracket is set after the relaxed run
#[test]
fn guess_on_the_floor_runs_the_floor_first() {
    expect(one(5.0, guessed([10.0, 1000.0], true, "guess_0", "12", true)).unwrap(), 10.0, 10.0, 2, 0, 0);
}

// run 1 is centred on its guess 200 plus the miss of run 0 (104 - 100): [196, 212];
// 204 passes, 200, 202 and 203 fail; it shares run 0's relaxed trial
#[test]
fn guess_takes_the_miss_of_an_earlier_run() {
    let runs = vec![
        run(0, 103.3, guessed(LIMITS, false, "guess_0", "100 * relaxed_0 / 1", true)),
        run(1, 203.3, guessed(LIMITS, false, "guess_1 + 1 * (value_0 - guess_0)", "200 * relaxed_0 / 1", false)),
    ];
    let found = simulate(runs, TRIAL).unwrap();
    expect(found[0], 104.0, 103.0, 5, 4, 0);
    expect(found[1], 204.0, 203.0, 4, 4, 0);
}

// NOMINAL BLOCK
// The nominal point's block keeps its values in the deck, and a later block of the same session
// centres its first bracket on the guess made from them.

// block 0 searches the whole bracket and keeps 104 with a relaxed delay of 1; block 1's guess
// 104 * 1 / 1 centres its first bracket [96, 112], which holds its value 108
#[test]
fn a_later_block_starts_from_the_nominal_block() {
    let nominal = context(LIMITS, false, None, 0.0, true).started(Start::Nominal, || unreachable!());
    let later = plain(&Prediction::Scaled(0), true).started(Start::Guess, || search::guess(0, "relaxed_0", false));
    let found = simulate_blocks(vec![vec![run(0, 103.3, nominal)], vec![run(0, 107.3, later)]], TRIAL).unwrap();
    assert_eq!(found[0][0].value, 104.0);
    assert_eq!(found[1][0].value, 108.0);
    assert!(found[1][0].runs <= 6, "the later block took {} transients", found[1][0].runs);
    assert!(found[0][0].runs >= 10, "the nominal block took {} transients", found[0][0].runs);

    // without the nominal block the guess has nothing to read, and the session fails
    let alone = plain(&Prediction::Scaled(0), true).started(Start::Guess, || search::guess(0, "relaxed_0", false));
    assert!(simulate_blocks(vec![vec![run(0, 107.3, alone)]], TRIAL).is_err());
}
