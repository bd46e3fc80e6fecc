use std::path::PathBuf;

use anyhow::{Context, Result as AnyResult, bail};
use serde::Serialize;

use crate::config::GridConfig;
use crate::liberty::header::Header;
use crate::measure::bench::{self, Kind, Roles, node, prepare};
use crate::measure::run::CellRun;
use crate::measure::search::{self, PassRule, Prediction, SearchContext, SearchRun, SearchedTable, Start};
use crate::measure::{Levels, PULSE_TEMPLATE, Point, root_midpoint, sqrt_spaced};
use crate::spice::session::Runner;

const MARGIN: f64 = 0.2e-9; // s
const TAIL: f64 = 1.0e-9; // s, from the pulse's end to the stop, where the output has settled
const KNEE_STEPS: usize = 4; // measurements that may move the knee onto the floor
const KNEE_CLOSE: f64 = 0.5e-3; // ns of slew

#[derive(Clone, Debug)]
pub struct Check {
    pub pin: String,
    pub high: bool, // a high pulse (rise_constraint) or a low one (fall_constraint)
}

#[derive(Clone, Debug)]
pub struct Result {
    pub index_1: Vec<f64>, // ns, the pulsed pin's slew, with the knee
    pub values: Vec<f64>,  // ns
    pub knee: f64,         // ns, the added slew
    pub below_knee: f64,   // ns, the added slew on the curve below the knee
    pub searched: SearchedTable, // the grid's points without the two added ones, in s
}

// Pulse levels a pin is measured at: the clock both ways, an enable and a clear in their active sense.
pub fn levels(roles: &Roles, pin: &str) -> Vec<bool> {
    if Some(pin) == roles.clear.as_deref() {
        vec![false]
    } else if pin == roles.clock && roles.kind == Kind::FlipFlop {
        vec![true, false]
    } else {
        vec![roles.active]
    }
}

struct Plan {
    stored: bool,
    levels: Levels,
    output: String,
    output_rises: bool,
    from_end: bool, // the output answers the pulse's second edge
}

fn plan(roles: &Roles, check: &Check) -> AnyResult<Plan> {
    let (output, _) = roles.outputs.first().context("a cell without an output")?.clone();
    let mut levels = Levels::new();
    let pin = check.pin.as_str();
    let plan = match (roles.kind, check.high) {
        // clock high: the rising edge stores a one
        (Kind::FlipFlop, true) if pin == roles.clock => {
            levels.insert(roles.clock.clone(), false);
            levels.insert(roles.data.clone(), true);
            if let Some(clear) = &roles.clear {
                levels.insert(clear.clone(), true);
            }
            Plan { stored: false, levels, output_rises: roles.level(&output, true), output, from_end: false }
        }
        // clock low: the rising edge that ends it stores a one
        (Kind::FlipFlop, false) if pin == roles.clock => {
            levels.insert(roles.clock.clone(), true);
            levels.insert(roles.data.clone(), true);
            if let Some(clear) = &roles.clear {
                levels.insert(clear.clone(), true);
            }
            Plan { stored: false, levels, output_rises: roles.level(&output, true), output, from_end: true }
        }
        // clear low: a stored one is cleared and stays cleared. With the clock high the master
        // holds the one and the open slave follows it once the clear ends, so the master must be
        // cleared as well, which takes the wider pulse.
        (Kind::FlipFlop, false) if Some(pin) == roles.clear.as_deref() => {
            levels.insert(roles.clock.clone(), true);
            levels.insert(roles.data.clone(), true);
            levels.insert(pin.to_string(), true);
            Plan { stored: true, levels, output_rises: roles.level(&output, false), output, from_end: false }
        }
        // enable at its open level: the open latch takes a one and keeps it
        (Kind::Latch, open) if pin == roles.clock && open == roles.active => {
            levels.insert(roles.clock.clone(), !roles.active);
            levels.insert(roles.data.clone(), true);
            if let Some(clear) = &roles.clear {
                levels.insert(clear.clone(), true);
            }
            Plan { stored: false, levels, output_rises: roles.level(&output, true), output, from_end: false }
        }
        // clear low: the closed latch's one is cleared and stays cleared
        (Kind::Latch, false) if Some(pin) == roles.clear.as_deref() => {
            levels.insert(roles.clock.clone(), !roles.active);
            levels.insert(roles.data.clone(), true);
            levels.insert(pin.to_string(), true);
            Plan { stored: true, levels, output_rises: roles.level(&output, false), output, from_end: false }
        }
        _ => bail!("no bench for a {} pulse on {pin}", if check.high { "high" } else { "low" }),
    };
    Ok(plan)
}

#[derive(Serialize)]
struct Trial {
    ramp: f64,
    anchor: f64,
    moving: String,
    prefix: String,
    from: f64,
    to: f64,
    tail: f64, // s, from the end of the pulse to the end of the transient
    from_end: bool,
    steps: bench::Steps, // fine windows: the output's edge, the pulse's two edges
    lead_in: f64,        // s, before the reference edge's midpoint where the cell may answer
    out_guard: f64,      // s, of the output's window after its latest passing crossing
    edge_guard: f64,     // s, of an input edge's window after the edge
}

#[allow(clippy::too_many_arguments)]
fn run_context(
    cell: &CellRun,
    point: &Point,
    plan: &Plan,
    check: &Check,
    slew: f64,
    index: usize,
    prediction: &Prediction,
    start: Start,
) -> AnyResult<SearchRun<Trial>> {
    let roles = &cell.roles;
    let vdd = point.vdd;
    let load = point.loads[0];
    let (mut waves, ready) = prepare(roles, vdd, plan.stored, &plan.levels)?;
    let ramp = bench::ramp_of(slew, point.slew_share);
    let widest = 1.5e-9 + 1.5 * ramp;
    let anchor = ready + MARGIN + ramp / 2.0;
    let position = waves.iter().position(|wave| wave.pin == check.pin).context("pulsed pin")?;
    let moving = waves.remove(position);
    let from = moving.level();
    let to = if check.high { vdd } else { 0.0 };
    if (from - to).abs() < 0.5 * vdd {
        bail!("{} rests at its pulse level", check.pin);
    }
    Ok(SearchRun {
        index,
        label: format!("{} {} pulse, slew {slew} ns", check.pin, if check.high { "high" } else { "low" }),
        waves: bench::wave_contexts(&waves),
        loads: bench::load_contexts(roles, load),
        // every width has its own relaxed run, because the output answers the pulsed pin
        search: SearchContext::new([ramp, widest], true, true, prediction, index, true, None)
            .started(start, || search::guess(index, &SearchContext::relaxed_variable(index), false))
            .resolved(point),
        pass: PassRule::new(point, &plan.output, plan.output_rises, None),
        trial: Trial {
            ramp,
            anchor,
            moving: node(&check.pin),
            prefix: moving.pwl(),
            from,
            to,
            tail: ramp / 2.0 + TAIL + 10e3 * load * 1e-12,
            from_end: plan.from_end,
            steps: bench::Steps::new(
                point.step_scale,
                point.fixed_step,
                &[bench::trial_output_step(load, point.step_scale), bench::ramp_step_of(ramp, point.step_scale)],
            )?,
            lead_in: bench::lead_in(ramp),
            out_guard: bench::out_guard(load),
            edge_guard: bench::EDGE_GUARD,
        },
    })
}

// The knee: where the floor of the first point meets the line through the second and third.
// Where that falls outside the first interval the curve has no floor there, and the point
// added is the middle of the first interval in square root of the slew.
pub fn knee(slews: &[f64], widths: &[f64]) -> AnyResult<f64> {
    let n = slews.len();
    if widths.len() != n {
        bail!("{} slews but {} widths", n, widths.len());
    }
    if n < 3 {
        bail!("a knee needs three or more points");
    }
    if slews.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("slews do not rise");
    }
    let slope = (widths[2] - widths[1]) / (slews[2] - slews[1]);
    if slope <= 0.0 {
        bail!("pulse width does not grow with slew after the first point");
    }
    let crossing = slews[1] - (widths[1] - widths[0]) / slope;
    let slew = if crossing > slews[0] && crossing < slews[1] {
        crossing
    } else {
        let root = 0.5 * (slews[0].sqrt() + slews[1].sqrt());
        root * root
    };
    Ok((slew * 1e6).round() / 1e6)
}

/// Moves the added point onto the curve's corner, where the measured width meets the floor of
/// full-ramp pulses, width = slew / share. From a first guess inside the first interval, each step
/// measures the width and moves to the slew whose floor equals it; the fixed point is the corner
/// because the functional width changes slowly with slew. It stops when the slew moves by less
/// than KNEE_CLOSE or after KNEE_STEPS measurements, and returns the last measured point. A guess
/// outside the open interval is kept as it is, measured once.
pub fn settle_knee(
    guess: f64,
    share: f64,
    interval: (f64, f64),
    mut width_at: impl FnMut(f64) -> AnyResult<f64>,
) -> AnyResult<(f64, f64)> {
    let mut knees = settle_knees(&[guess], share, interval, |slews| Ok(vec![width_at(slews[0].1)?]))?;
    Ok(knees.remove(0))
}

/// settle_knee for several points at once, whose steps share sessions: `widths_at` measures the
/// width at each (point, slew) it is given and returns them in that order.
pub fn settle_knees(
    guesses: &[f64],
    share: f64,
    interval: (f64, f64),
    mut widths_at: impl FnMut(&[(usize, f64)]) -> AnyResult<Vec<f64>>,
) -> AnyResult<Vec<(f64, f64)>> {
    if !(share > 0.0) || !(interval.0 < interval.1) {
        bail!("a knee needs a positive share and a rising interval");
    }
    let inside = |slew: f64| slew > interval.0 && slew < interval.1;
    let mut measure = |wanted: &[(usize, f64)]| -> AnyResult<Vec<f64>> {
        let widths = widths_at(wanted)?;
        if widths.len() != wanted.len() {
            bail!("{} widths for {} knee points", widths.len(), wanted.len());
        }
        Ok(widths)
    };
    let first: Vec<(usize, f64)> = guesses.iter().copied().enumerate().collect();
    let mut knees: Vec<(f64, f64)> = guesses.iter().copied().zip(measure(&first)?).collect();
    let mut active: Vec<usize> = (0..guesses.len()).filter(|&point| inside(guesses[point])).collect();
    for _ in 1..KNEE_STEPS {
        let mut wanted = Vec::new();
        for &point in &active {
            let (slew, width) = knees[point];
            let next = ((share * width) * 1e6).round() / 1e6;
            if (next - slew).abs() >= KNEE_CLOSE && inside(next) {
                wanted.push((point, next));
            }
        }
        if wanted.is_empty() {
            break;
        }
        for (&(point, slew), width) in wanted.iter().zip(measure(&wanted)?) {
            knees[point] = (slew, width);
        }
        active = wanted.iter().map(|(point, _)| *point).collect();
    }
    Ok(knees)
}

// SESSION

// Pulse widths in ns at the given slews of the cell's own point, the first searched from `first`,
// the others from the widths before them.
pub fn widths(
    runner: &Runner,
    cell: &CellRun,
    check: &Check,
    slews: &[f64],
    first: Prediction,
    folder: PathBuf,
) -> AnyResult<Vec<f64>> {
    let mut widths = widths_points(runner, cell, std::slice::from_ref(&cell.point), check, vec![(0, slews.to_vec(), first)], folder)?;
    Ok(widths.remove(0))
}

// Widths in ns in one session, for each (point, slews, first prediction) in turn.
fn widths_points(
    runner: &Runner,
    cell: &CellRun,
    points: &[Point],
    check: &Check,
    wanted: Vec<(usize, Vec<f64>, Prediction)>,
    folder: PathBuf,
) -> AnyResult<Vec<Vec<f64>>> {
    let plan = &plan(&cell.roles, check)?;
    let mut parts = Vec::new();
    for (point, slews, first) in wanted {
        let order = search::line_order(slews.len(), first);
        search::check_order(&order, slews.len())?;
        let runs = order
            .iter()
            .map(|(run, prediction)| run_context(cell, &points[point], plan, check, slews[*run], *run, prediction, Start::Alone))
            .collect::<AnyResult<Vec<_>>>()?;
        parts.push((point, runs));
    }
    let found = search::run_points(runner, cell, points, "pulse_trial.sp", "pulse", parts, folder)?;
    Ok(found.iter().map(|line| line.iter().map(|found| found.value * 1e9).collect()).collect())
}

// The search of a line of slews at every point. After the nominal block, each point's first
// slew is centred on its guess; the slews after it follow the widths before them as at the
// nominal point, because above the knee they sit on the floor, which a guess scaled by the
// relaxed delay would miss.
fn search_lines(
    runner: &Runner,
    cell: &CellRun,
    points: &[Point],
    starts: &[Start],
    check: &Check,
    slews: &[f64],
    folder: PathBuf,
) -> AnyResult<Vec<SearchedTable>> {
    let plan = &plan(&cell.roles, check)?;
    let mut parts = Vec::new();
    for (index, (point, start)) in points.iter().zip(starts).enumerate() {
        let first = if *start == Start::Guess { Prediction::Scaled(0) } else { Prediction::Full };
        let order = search::line_order(slews.len(), first);
        search::check_order(&order, slews.len())?;
        let mut runs = Vec::new();
        for (run, prediction) in &order {
            // only the first slew takes its guess; every run keeps its value at the nominal point
            let run_start = match (start, prediction) {
                (Start::Guess, Prediction::Scaled(_)) => Start::Guess,
                (Start::Guess, _) => Start::Alone,
                (other, _) => *other,
            };
            runs.push(run_context(cell, point, plan, check, slews[*run], *run, prediction, run_start)?);
        }
        parts.push((index, runs));
    }
    let found = search::run_points(runner, cell, points, "pulse_trial.sp", "pulse", parts, folder)?;
    Ok(found.iter().map(|line| SearchedTable::from_found(slews, &[], line)).collect())
}

// The pulse-width index before its knee points are added.
pub fn slews(header: &Header, grid: &GridConfig) -> AnyResult<Vec<f64>> {
    let template = header.template(PULSE_TEMPLATE)?;
    let index = template.indices.first().context("pulse template without an index")?;
    match (index.first(), index.last()) {
        (Some(&first), Some(&last)) if first > 0.0 && last > first => Ok(sqrt_spaced(first, last, grid.pulse_points)),
        _ => bail!("template {PULSE_TEMPLATE} has no rising positive index"),
    }
}

// Whether the bench has a pulse of this level on this pin.
pub fn check_bench(roles: &Roles, check: &Check) -> AnyResult<()> {
    plan(roles, check).map(|_| ())
}

// The pulse-width line of the check at every point of the session, in the order of `points`.
#[allow(clippy::too_many_arguments)]
pub fn measure(
    runner: &Runner,
    cell: &CellRun,
    points: &[Point],
    check: &Check,
    grid: &GridConfig,
    header: &Header,
    nominal_first: bool,
    folder: PathBuf,
) -> AnyResult<Vec<Result>> {
    let slews = slews(header, grid)?;
    let starts = search::starts(points.len(), nominal_first);
    let searched = search_lines(runner, cell, points, &starts, check, &slews, folder.clone())?;
    let widths: Vec<Vec<f64>> = searched.iter().map(|table| table.values.iter().map(|value| value * 1e9).collect()).collect();

    // each knee measurement starts from the width measured last at its point
    let guesses = widths.iter().map(|line| knee(&slews, line)).collect::<AnyResult<Vec<f64>>>()?;
    let share = cell.point.slew_share;
    if points.iter().any(|point| point.slew_share != share) {
        bail!("the points of a session have different slew thresholds");
    }
    let mut step = 0;
    let mut last_widths: Vec<f64> = widths.iter().map(|line| line[0]).collect();
    let knees = settle_knees(&guesses, share, (slews[0], slews[1]), |wanted| {
        let mut knee_folder = folder.clone().into_os_string();
        knee_folder.push(format!("-knee{step}"));
        step += 1;
        let lines = wanted.iter().map(|&(point, slew)| (point, vec![slew], Prediction::Value(last_widths[point] * 1e-9))).collect();
        let measured = widths_points(runner, cell, points, check, lines, PathBuf::from(knee_folder))?;
        let measured: Vec<f64> = measured.iter().map(|line| line[0]).collect();
        for (&(point, _), width) in wanted.iter().zip(&measured) {
            last_widths[point] = *width;
        }
        Ok(measured)
    })?;

    // The width bends between the first point and the knee, where a straight line read up to 8 ps
    // high at the yield point, so that interval gets a point of its own.
    let mut below_folder = folder.clone().into_os_string();
    below_folder.push("-below");
    let below: Vec<(usize, Vec<f64>, Prediction)> = knees
        .iter()
        .zip(&widths)
        .enumerate()
        .map(|(point, (&(knee, knee_width), line))| {
            (point, vec![root_midpoint(slews[0], knee)], Prediction::Value(0.5 * (line[0] + knee_width) * 1e-9))
        })
        .collect();
    let below_slews: Vec<f64> = below.iter().map(|(_, slews, _)| slews[0]).collect();
    let below_widths = widths_points(runner, cell, points, check, below, PathBuf::from(below_folder))?;

    let mut results = Vec::new();
    for (point, searched) in searched.into_iter().enumerate() {
        let (knee, knee_width) = knees[point];
        let below_knee = below_slews[point];
        let mut line: Vec<(f64, f64)> = slews.iter().copied().zip(widths[point].iter().copied()).collect();
        line.push((knee, knee_width));
        line.push((below_knee, below_widths[point][0]));
        line.sort_by(|a, b| a.0.total_cmp(&b.0));
        if line.windows(2).any(|pair| pair[0].0 == pair[1].0) {
            bail!("{}: the knee at {knee} ns or the point below it at {below_knee} ns falls on a grid point", points[point].name);
        }
        results.push(Result {
            index_1: line.iter().map(|(slew, _)| *slew).collect(),
            values: line.iter().map(|(_, width)| *width).collect(),
            knee,
            below_knee,
            searched,
        });
    }
    Ok(results)
}
