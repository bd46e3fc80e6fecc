use std::path::PathBuf;

use anyhow::{Context, Result, bail};
use serde::Serialize;

use crate::measure::{Point, point_settings};
use crate::measure::bench::{LoadContext, WaveContext, node};
use crate::measure::run::CellRun;
use crate::spice::deck::{self, Bench, Block};
use crate::spice::session::{Record, Runner, Session};

// RULES

pub const RESOLUTION: f64 = 1e-12; // s, width of the final bracket
pub const STOP_WIDTH: f64 = 4e-12; // s, a bracket this narrow ends on the push-out line
pub const MAX_STEPS: usize = 24; // bisection steps of one point
pub const MAX_WIDENINGS: usize = 8; // doublings of one point's bracket
pub const PUSHOUT: f64 = 1.1; // delay may grow by 10 % over the relaxed one
pub const DISTURBANCE: f64 = 0.1; // share of the swing a kept output may move
pub const SETTLED: f64 = 0.1; // share of the swing an output may miss at the end
const PRINTED: f64 = 1e-5; // one unit of the sixth significant digit that echo prints, relative
// A setup search of sg13g2_dfrbp_1 at 1.08 V, -40 C stopped with "timestep too small" in the relaxed
// run of a 1.8 ns clock slew under ngspice's own charge tolerance, 1e-14 C. With 1e-16 C the same
// session, cut to its nominal and that point's blocks, ran through, and its other values moved by
// at most 0.17 ps.
pub const CHGTOL: f64 = 1e-16; // C

// Starting widths, by how much of the neighbourhood the prediction has seen. Each is a power of
// two times the resolution, so that the bisection ends on exactly one resolution.
pub const NEIGHBOUR_WIDTH: f64 = 128e-12; // s
pub const LINE_WIDTH: f64 = 16e-12;
pub const SURFACE_WIDTH: f64 = 8e-12;

// PREDICTIONS
// Run numbers refer to points searched earlier in the same session.

#[derive(Clone, Debug, PartialEq)]
pub enum Prediction {
    Full,                        // the whole bracket, for a first point
    Value(f64),                  // s, known from an earlier session
    Neighbour(usize),            // the value of one run
    Line(usize, usize),          // 2 a - b, a line through b and a
    Surface(Vec<(f64, usize)>),  // a sum of weighted runs around a grid cell
    // Off the nominal point, where each run has its guess: the nominal point's value of the same
    // entry scaled by the ratio of the relaxed delays (guess_RUN in the deck).
    Scaled(usize),                         // the run's own guess
    Corrected(usize, Vec<(f64, usize)>, f64), // the guess plus a weighted sum of the misses of earlier runs' guesses, and the width
}

impl Prediction {
    // Centre of the first bracket in the control language, or none for the whole bracket.
    pub fn expression(&self) -> Option<String> {
        match self {
            Prediction::Full => None,
            Prediction::Scaled(run) => Some(format!("guess_{run}")),
            Prediction::Corrected(run, terms, _) => {
                let mut text = format!("guess_{run}");
                for (weight, earlier) in terms {
                    let sign = if *weight < 0.0 { "-" } else { "+" };
                    text.push_str(&format!(" {sign} {} * (value_{earlier} - guess_{earlier})", weight.abs()));
                }
                Some(text)
            }
            Prediction::Value(value) => Some(format!("{value:e}")),
            Prediction::Neighbour(a) => Some(format!("value_{a}")),
            Prediction::Line(a, b) => Some(format!("2 * value_{a} - value_{b}")),
            Prediction::Surface(terms) => {
                let mut text = String::new();
                for (weight, run) in terms {
                    let sign = if *weight < 0.0 { "-" } else { "+" };
                    if text.is_empty() {
                        text = format!("{}{} * value_{run}", if *weight < 0.0 { "-" } else { "" }, weight.abs());
                    } else {
                        text.push_str(&format!(" {sign} {} * value_{run}", weight.abs()));
                    }
                }
                Some(text)
            }
        }
    }

    pub fn width(&self, limits: [f64; 2]) -> f64 {
        match self {
            Prediction::Full => limits[1] - limits[0],
            Prediction::Value(_) | Prediction::Neighbour(_) => NEIGHBOUR_WIDTH,
            Prediction::Line(..) => LINE_WIDTH,
            Prediction::Surface(_) => SURFACE_WIDTH,
            Prediction::Scaled(_) => LINE_WIDTH,
            Prediction::Corrected(_, _, width) => *width,
        }
    }

    fn runs(&self) -> Vec<usize> {
        match self {
            Prediction::Full | Prediction::Value(_) | Prediction::Scaled(_) => vec![],
            Prediction::Corrected(_, terms, _) => terms.iter().map(|(_, run)| *run).collect(),
            Prediction::Neighbour(a) => vec![*a],
            Prediction::Line(a, b) => vec![*a, *b],
            Prediction::Surface(terms) => terms.iter().map(|(_, run)| *run).collect(),
        }
    }
}

// Search order of a table with `rows` constrained slews and `columns` related slews, run
// number row * columns + column: column by column, each point predicted from the points before it.
// Inside the table the prediction is the parallelogram through the three neighbours before it,
// corrected by the mean miss of that same rule at the neighbours where it could be taken.
pub fn grid_order(rows: usize, columns: usize) -> Vec<(usize, Prediction)> {
    let run = |row: usize, column: usize| row * columns + column;
    let parallelogram = |row: usize, column: usize| -> Vec<(f64, usize)> {
        vec![(1.0, run(row - 1, column)), (1.0, run(row, column - 1)), (-1.0, run(row - 1, column - 1))]
    };
    let mut order = Vec::new();
    for column in 0..columns {
        for row in 0..rows {
            let prediction = match (row, column) {
                (0, 0) => Prediction::Full,
                (0, 1) => Prediction::Neighbour(run(0, 0)),
                (0, _) => Prediction::Line(run(0, column - 1), run(0, column - 2)),
                (1, 0) => Prediction::Neighbour(run(0, 0)),
                (_, 0) => Prediction::Line(run(row - 1, 0), run(row - 2, 0)),
                _ => {
                    let mut misses = Vec::new();
                    if row >= 2 {
                        misses.push((row - 1, column));
                    }
                    if column >= 2 {
                        misses.push((row, column - 1));
                    }
                    let mut terms = parallelogram(row, column);
                    let share = 1.0 / misses.len().max(1) as f64;
                    for (r, c) in misses {
                        terms.push((share, run(r, c)));
                        terms.extend(parallelogram(r, c).into_iter().map(|(weight, k)| (-share * weight, k)));
                    }
                    Prediction::Surface(merge(terms))
                }
            };
            order.push((run(row, column), prediction));
        }
    }
    order
}

// Weights of one run added together; runs with no weight left dropped.
fn merge(terms: Vec<(f64, usize)>) -> Vec<(f64, usize)> {
    let mut merged: Vec<(f64, usize)> = Vec::new();
    for (weight, run) in terms {
        match merged.iter_mut().find(|(_, other)| *other == run) {
            Some(entry) => entry.0 += weight,
            None => merged.push((weight, run)),
        }
    }
    merged.retain(|(weight, _)| weight.abs() > 1e-12);
    merged
}

// NOMINAL POINT
// At every point other than the nominal one, each entry's first bracket is centred on its guess,
// the nominal point's value of the same entry scaled by the ratio of the two points' relaxed
// delays, which the search measures first anyway. The nominal point is the session's first block,
// and its values stay in the deck as nominal_value_RUN and nominal_relaxed_RUN. Alone, that guess
// misses by several times the bracket (the measurement notes give the figures), because the shift
// between the points is not proportional to the value. So each entry after the first also takes
// the misses of its neighbours' guesses, by the rule that predicts a value from its neighbours at
// the nominal point: the miss changes slowly over the table. The widths stay powers of two times
// the resolution; a wrong centre costs widenings, never accuracy.

// Where a point's searches start.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Start {
    Alone,   // no nominal point in the session
    Nominal, // the nominal point, whose values the later blocks start from
    Guess,   // a later block, each entry from its guess
}

// The starts of a session's points in order: the first is the nominal point where `nominal_first`.
pub fn starts(points: usize, nominal_first: bool) -> Vec<Start> {
    (0..points)
        .map(|point| match (nominal_first, point) {
            (false, _) => Start::Alone,
            (true, 0) => Start::Nominal,
            (true, _) => Start::Guess,
        })
        .collect()
}

// Search results of one table at one point, by run number.
#[derive(Clone, Debug, PartialEq)]
pub struct SearchedTable {
    pub index_1: Vec<f64>, // ns
    pub index_2: Vec<f64>, // ns, empty for a line of points
    pub values: Vec<f64>,  // s
    pub relaxed: Vec<f64>, // s, the relaxed delay of each run's key; zero where the output is kept
}

impl SearchedTable {
    pub fn from_found(index_1: &[f64], index_2: &[f64], found: &[Found]) -> SearchedTable {
        SearchedTable {
            index_1: index_1.to_vec(),
            index_2: index_2.to_vec(),
            values: found.iter().map(|found| found.value).collect(),
            relaxed: found.iter().map(|found| found.relaxed).collect(),
        }
    }
}

// The guess of one run in the control language: the nominal block's value scaled by the relaxed
// delay that this point measured for the run's key over the nominal one. A check that keeps the
// output has no relaxed delay, so its guess is the nominal value itself.
pub fn guess(run: usize, relaxed_variable: &str, kept: bool) -> String {
    if kept {
        format!("nominal_value_{run}")
    } else {
        format!("nominal_value_{run} * {relaxed_variable} / nominal_relaxed_{run}")
    }
}

// The order of `order` with each prediction turned into one from the guesses: the first searched
// run's centre is its guess, every other run's its guess plus the misses that the rule of `order`
// weighs. A neighbour's miss gets the line's width, a line's or a surface's the surface's width.
pub fn nominal_order(order: &[(usize, Prediction)]) -> Result<Vec<(usize, Prediction)>> {
    order
        .iter()
        .map(|(run, prediction)| {
            let prediction = match prediction {
                Prediction::Full => Prediction::Scaled(*run),
                Prediction::Neighbour(a) => Prediction::Corrected(*run, vec![(1.0, *a)], LINE_WIDTH),
                Prediction::Line(a, b) => Prediction::Corrected(*run, vec![(2.0, *a), (-1.0, *b)], SURFACE_WIDTH),
                Prediction::Surface(terms) => Prediction::Corrected(*run, terms.clone(), SURFACE_WIDTH),
                other => bail!("run {run}: a {other:?} prediction has no rule over guesses"),
            };
            Ok((*run, prediction))
        })
        .collect()
}

// Search order of a line of points: each from the one or two before it, the first from `first`.
pub fn line_order(count: usize, first: Prediction) -> Vec<(usize, Prediction)> {
    (0..count)
        .map(|run| {
            let prediction = match run {
                0 => first.clone(),
                1 => Prediction::Neighbour(0),
                _ => Prediction::Line(run - 1, run - 2),
            };
            (run, prediction)
        })
        .collect()
}

// PASS RULE

#[derive(Clone, Debug, Serialize)]
pub struct PassRule {
    pub output: String,
    pub output_mid: f64, // V, where the delay is taken
    pub output_edge: &'static str,
    pub target: f64, // V, where the output must end
    pub keep: bool,  // the output must hold its level, not switch
    pub settled: f64,
    pub disturbance: f64,
}

impl PassRule {
    // An output that switches, rising or falling, or with `kept` one that holds that level.
    pub fn new(point: &Point, output: &str, rises: bool, kept: Option<bool>) -> PassRule {
        let vdd = point.vdd;
        let level = kept.unwrap_or(rises);
        PassRule {
            output: node(output),
            output_mid: if rises { point.output_rise } else { point.output_fall } * vdd,
            output_edge: if rises { "rise" } else { "fall" },
            target: if level { vdd } else { 0.0 },
            keep: kept.is_some(),
            settled: SETTLED,
            disturbance: DISTURBANCE,
        }
    }
}

// DECK CONTEXT

// One point of a search deck; `trial` holds what its trial template needs.
#[derive(Serialize)]
pub struct SearchRun<T: Serialize> {
    pub index: usize,
    pub label: String,
    pub waves: Vec<WaveContext>,
    pub loads: Vec<LoadContext>,
    pub search: SearchContext,
    pub pass: PassRule,
    #[serde(flatten)]
    pub trial: T,
}

#[derive(Clone, Debug, Serialize)]
pub struct SearchContext {
    pub limits: [f64; 2],     // failing and passing limit of the offset
    pub floor: bool,          // a passing lower limit is the value, not an error
    pub centre: Option<String>,
    pub width: f64,
    pub half_width: f64,
    pub relaxed: String,      // variable that holds the relaxed delay
    pub relaxed_first: bool,  // this point runs the relaxed trial for its key
    pub interpolate: bool,    // end on the push-out line where both ends moved the output
    pub stop_width: f64,
    pub pushout: f64,
    pub resolution: f64,
    pub max_steps: usize,
    pub max_widenings: usize,
    pub guess: Option<String>, // this run's guess from the nominal block
    pub late: bool,            // the bracket is set after the relaxed run, whose delay the guess needs
    pub keep_nominal: bool,    // the nominal block: its value and relaxed delay stay for the later blocks
}

impl SearchContext {
    // `interpolate` is for searches whose pass rule is the push-out of a delay.
    pub fn new(
        limits: [f64; 2],
        floor: bool,
        interpolate: bool,
        prediction: &Prediction,
        relaxed_key: usize,
        relaxed_first: bool,
        guess: Option<String>,
    ) -> SearchContext {
        let width = prediction.width(limits);
        let late = guess.is_some() && relaxed_first;
        SearchContext {
            limits,
            floor,
            centre: prediction.expression(),
            width,
            half_width: width / 2.0,
            relaxed: SearchContext::relaxed_variable(relaxed_key),
            relaxed_first,
            interpolate,
            stop_width: if interpolate { STOP_WIDTH } else { RESOLUTION },
            pushout: PUSHOUT,
            resolution: RESOLUTION,
            max_steps: MAX_STEPS,
            max_widenings: MAX_WIDENINGS,
            guess,
            late,
            keep_nominal: false,
        }
    }

    // A point with its own resolution bisects to it without the push-out line, as the
    // convergence reference does.
    pub fn resolved(mut self, point: &Point) -> SearchContext {
        if let Some(resolution) = point.search_resolution {
            self.interpolate = false;
            self.resolution = resolution;
            self.stop_width = resolution;
            self.max_steps = MAX_STEPS + 8;
        }
        self
    }

    // The context of a run at a point that starts as `start`: a run of the nominal block keeps its
    // value, and a later block's run takes its guess.
    pub fn started(mut self, start: Start, guess: impl FnOnce() -> String) -> SearchContext {
        match start {
            Start::Alone => {}
            Start::Nominal => self.keep_nominal = true,
            Start::Guess => {
                self.guess = Some(guess());
                self.late = self.relaxed_first;
            }
        }
        self
    }

    // The name of the deck variable that holds the relaxed delay of this run's key.
    pub fn relaxed_variable(relaxed_key: usize) -> String {
        format!("relaxed_{relaxed_key}")
    }
}

// The search deck's context: the bench, the trial template and the runs in search order.
#[derive(Serialize)]
pub struct Deck<'a, R: Serialize> {
    #[serde(flatten)]
    pub bench: &'a Bench,
    pub trial: &'static str,
    pub tag: &'static str,
    pub blocks: Vec<Block<R>>,
}

// Relaxed-run flags for runs in search order: the first run of each key runs it.
pub fn relaxed_firsts(keys: &[usize]) -> Vec<bool> {
    let mut seen = Vec::new();
    keys.iter()
        .map(|key| {
            let first = !seen.contains(key);
            seen.push(*key);
            first
        })
        .collect()
}

// Checks that every prediction refers to runs searched before it.
pub fn check_order(order: &[(usize, Prediction)], count: usize) -> Result<()> {
    let mut done = vec![false; count];
    for (run, prediction) in order {
        if *run >= count || done[*run] {
            bail!("search order holds run {run} twice or out of range");
        }
        let own = match prediction {
            Prediction::Scaled(own) | Prediction::Corrected(own, ..) => Some(*own),
            _ => None,
        };
        if own.is_some_and(|own| own != *run) {
            bail!("run {run} is centred on the guess of another run");
        }
        if let Some(missing) = prediction.runs().into_iter().find(|earlier| *earlier >= count || !done[*earlier]) {
            bail!("run {run} is predicted from run {missing}, which is not searched before it");
        }
        done[*run] = true;
    }
    if let Some(run) = done.iter().position(|done| !done) {
        bail!("search order leaves out run {run}");
    }
    Ok(())
}

// SESSION

// Fills the search deck with `runs` in search order, runs it and reads one result a run.
pub fn run<T: Serialize>(
    runner: &Runner,
    cell: &CellRun,
    trial: &'static str,
    tag: &'static str,
    runs: Vec<SearchRun<T>>,
    folder: PathBuf,
) -> Result<Vec<Found>> {
    let mut found = run_points(runner, cell, std::slice::from_ref(&cell.point), trial, tag, vec![(0, runs)], folder)?;
    Ok(found.remove(0))
}

// One search session over points: a block of runs for each (point, runs) part, in the order
// given, each point at its own setting. The results come back in the same order.
pub fn run_points<T: Serialize>(
    runner: &Runner,
    cell: &CellRun,
    points: &[Point],
    trial: &'static str,
    tag: &'static str,
    parts: Vec<(usize, Vec<SearchRun<T>>)>,
    folder: PathBuf,
) -> Result<Vec<Vec<Found>>> {
    let (settings, places) = point_settings(points);
    let counts: Vec<(usize, usize)> = parts.iter().map(|(point, runs)| (*point, runs.len())).collect();
    let blocks = deck::blocks(&settings, &places, parts.into_iter().map(|(point, runs)| (point, point, runs)).collect())?;
    let mut bench = cell.bench.clone();
    bench.chgtol = Some(CHGTOL);
    let text = deck::render("search.sp", &Deck { bench: &bench, trial, tag, blocks })?;
    let records = runner.run(&Session { folder: folder.clone(), deck: text, netlist: cell.netlist.clone(), points: places })?;
    counts
        .iter()
        .map(|&(point, count)| {
            let mine: Vec<Record> = records.iter().filter(|record| record.point().ok() == Some(point)).cloned().collect();
            let resolution = points[point].search_resolution.unwrap_or(RESOLUTION);
            collect(&mine, count, tag, resolution, STOP_WIDTH.max(resolution))
                .with_context(|| format!("{tag} session {}, point {}", folder.display(), points[point].name))
        })
        .collect()
}

// RESULTS

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Found {
    pub value: f64, // in the deck's unit (s): the passing end, or the push-out line's crossing
    pub high: f64,  // the final bracket's passing end
    pub low: f64,   // and its failing end
    pub interpolated: bool,
    pub relaxed: f64,
    pub runs: usize, // transients, the relaxed one included where this point ran it
    pub steps: usize,
    pub widenings: usize,
}

// Results of a search deck whose lines carry `tag`, by run number, with the deck's resolution and
// the width at which it may end on the push-out line.
pub fn collect(records: &[Record], count: usize, tag: &str, resolution: f64, stop_width: f64) -> Result<Vec<Found>> {
    let mut found: Vec<Option<Found>> = vec![None; count];
    for record in records {
        record.own_setting()?;
        let run = record.index("run")?;
        if record.tag == "bracket" {
            let passing = record.get("end")? == 1.0;
            let offset = record.get("offset")?;
            let widenings = record.index("widenings")?;
            if record.get("limit")? != 1.0 {
                bail!("run {run}: no bracket after {widenings} widenings, the last end at {offset:e}");
            }
            bail!(
                "run {run}: the {} limit of the bracket at {offset:e} does not {}",
                if passing { "passing" } else { "failing" },
                if passing { "pass" } else { "fail" }
            );
        }
        if record.tag != tag {
            bail!("unexpected result line {}", record.tag);
        }
        if run >= count || found[run].is_some() {
            bail!("run {run} reported twice or out of range");
        }
        let value = record.get("value")?;
        let high = record.get("hi")?;
        let low = record.get("lo")?;
        let interpolated = match record.get("interpolated")? {
            0.0 => false,
            1.0 => true,
            other => bail!("run {run}: interpolated is {other}, not 0 or 1"),
        };
        let steps = record.index("steps")?;
        let runs = record.index("runs")?;
        let widenings = record.index("widenings")?;
        if record.get("bounded")? != 1.0 {
            bail!("run {run}: the bracket's ends were not both simulated");
        }
        if high < low {
            bail!("run {run}: the passing end {high:e} lies below the failing end {low:e}");
        }
        // echo rounds each figure to six significant digits, so a crossing next to an end can read
        // as one unit of the last digit beyond it
        let printed = PRINTED * low.abs().max(high.abs());
        if interpolated && !(value >= low - printed && value <= high + printed) {
            bail!("run {run}: the push-out line crosses at {value:e}, outside [{low:e}, {high:e}]");
        }
        if !interpolated && value != high {
            bail!("run {run}: the value {value:e} is not the passing end {high:e}");
        }
        let width = record.get("span")?;
        if width < 0.0 {
            bail!("run {run}: negative bracket width {width:e}");
        }
        let allowed = if interpolated { stop_width } else { resolution };
        if width > allowed * 1.000001 {
            if steps >= MAX_STEPS {
                bail!("run {run}: the bisection stopped after {steps} steps, {width:e} wide");
            }
            bail!("run {run}: the search ended {width:e} wide");
        }
        if runs == 0 || runs < steps {
            bail!("run {run}: {runs} transients for {steps} steps");
        }
        if widenings > MAX_WIDENINGS {
            bail!("run {run}: {widenings} widenings, more than {MAX_WIDENINGS}");
        }
        let relaxed = record.get("relaxed")?;
        if relaxed < 0.0 {
            bail!("run {run}: negative relaxed delay");
        }
        found[run] = Some(Found { value, high, low, interpolated, relaxed, runs, steps, widenings });
    }
    found
        .into_iter()
        .enumerate()
        .map(|(run, found)| found.ok_or_else(|| anyhow::anyhow!("run {run} has no result line")))
        .collect()
}
