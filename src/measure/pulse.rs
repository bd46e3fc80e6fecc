use std::path::PathBuf;

use anyhow::{Context, Result as AnyResult, bail};
use serde::Serialize;

use crate::config::GridConfig;
use crate::liberty::header::Header;
use crate::measure::bench::{self, Kind, Roles, node, prepare};
use crate::measure::run::CellRun;
use crate::measure::search::{self, PassRule, Prediction, SearchContext, SearchRun, SearchedTable};
use crate::measure::{Levels, PULSE_TEMPLATE, root_midpoint, sqrt_spaced};
use crate::spice::session::Runner;

const MARGIN: f64 = 0.2e-9; // s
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
        vec![true]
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
        // clear low: a stored one is cleared and stays cleared
        (Kind::FlipFlop, false) if Some(pin) == roles.clear.as_deref() => {
            levels.insert(roles.clock.clone(), false);
            levels.insert(roles.data.clone(), true);
            levels.insert(pin.to_string(), true);
            Plan { stored: true, levels, output_rises: roles.level(&output, false), output, from_end: false }
        }
        // enable high: the open latch takes a one and keeps it
        (Kind::Latch, true) if pin == roles.clock => {
            levels.insert(roles.clock.clone(), false);
            levels.insert(roles.data.clone(), true);
            Plan { stored: false, levels, output_rises: roles.level(&output, true), output, from_end: false }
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
    step: f64,
}

fn run_context(
    cell: &CellRun,
    plan: &Plan,
    check: &Check,
    slew: f64,
    index: usize,
    prediction: &Prediction,
    guess: Option<String>,
) -> AnyResult<SearchRun<Trial>> {
    let point = &cell.point;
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
        search: SearchContext::new([ramp, widest], true, true, prediction, index, true, guess),
        pass: PassRule::new(point, &plan.output, plan.output_rises, None),
        trial: Trial {
            ramp,
            anchor,
            moving: node(&check.pin),
            prefix: moving.pwl(),
            from,
            to,
            tail: ramp / 2.0 + 1.5e-9 + 10e3 * load * 1e-12,
            from_end: plan.from_end,
            step: bench::step_of(ramp, point.step_scale),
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
    if !(share > 0.0) || !(interval.0 < interval.1) {
        bail!("a knee needs a positive share and a rising interval");
    }
    let inside = |slew: f64| slew > interval.0 && slew < interval.1;
    let mut slew = guess;
    let mut width = width_at(slew)?;
    if !inside(slew) {
        return Ok((slew, width));
    }
    for _ in 1..KNEE_STEPS {
        let next = ((share * width) * 1e6).round() / 1e6;
        if (next - slew).abs() < KNEE_CLOSE || !inside(next) {
            break;
        }
        slew = next;
        width = width_at(slew)?;
    }
    Ok((slew, width))
}

// SESSION

// Pulse widths in ns at the given slews, the first searched from `first`, the others from the
// widths before them.
pub fn widths(
    runner: &Runner,
    cell: &CellRun,
    check: &Check,
    slews: &[f64],
    first: Prediction,
    folder: PathBuf,
) -> AnyResult<Vec<f64>> {
    Ok(search_line(runner, cell, check, slews, first, None, folder)?.values.iter().map(|value| value * 1e9).collect())
}

// The search of a line of slews. With a nominal table, the first point's bracket is centred on its
// guess; the points after it follow the widths before them as at the nominal point, because above
// the knee they sit on the floor, which a guess scaled by the relaxed delay would miss.
fn search_line(
    runner: &Runner,
    cell: &CellRun,
    check: &Check,
    slews: &[f64],
    first: Prediction,
    nominal: Option<&SearchedTable>,
    folder: PathBuf,
) -> AnyResult<SearchedTable> {
    let plan = &plan(&cell.roles, check)?;
    if let Some(nominal) = nominal {
        nominal.check_grid(slews, &[], false).with_context(|| format!("pulse on {}", check.pin))?;
    }
    let first = if nominal.is_some() { Prediction::Scaled(0) } else { first };
    let order = search::line_order(slews.len(), first);
    search::check_order(&order, slews.len())?;
    let mut runs = Vec::new();
    for (run, prediction) in &order {
        // every width has its own relaxed run, so the relaxed key is the run number
        let guess = match prediction {
            Prediction::Scaled(_) => nominal.map(|nominal| nominal.guess(*run, &SearchContext::relaxed_variable(*run))),
            _ => None,
        };
        runs.push(run_context(cell, plan, check, slews[*run], *run, prediction, guess)?);
    }
    let found = search::run(runner, cell, "pulse_trial.sp", "pulse", runs, folder)?;
    Ok(SearchedTable::from_found(slews, &[], &found))
}

pub fn measure(
    runner: &Runner,
    cell: &CellRun,
    check: &Check,
    grid: &GridConfig,
    header: &Header,
    nominal: Option<&SearchedTable>,
    folder: PathBuf,
) -> AnyResult<Result> {
    let template = header.template(PULSE_TEMPLATE)?;
    let index = template.indices.first().context("pulse template without an index")?;
    let (first, last) = match (index.first(), index.last()) {
        (Some(&first), Some(&last)) if first > 0.0 && last > first => (first, last),
        _ => bail!("template {PULSE_TEMPLATE} has no rising positive index"),
    };
    let slews = sqrt_spaced(first, last, grid.pulse_points);
    let searched = search_line(runner, cell, check, &slews, Prediction::Full, nominal, folder.clone())?;
    let widths: Vec<f64> = searched.values.iter().map(|value| value * 1e9).collect();

    // each knee measurement starts from the width measured last
    let guess = knee(&slews, &widths)?;
    let mut step = 0;
    let mut last_width = widths[0];
    let (knee, knee_width) = settle_knee(guess, cell.point.slew_share, (slews[0], slews[1]), |slew| {
        let mut knee_folder = folder.clone().into_os_string();
        knee_folder.push(format!("-knee{step}"));
        step += 1;
        let width = self::widths(runner, cell, check, &[slew], Prediction::Value(last_width * 1e-9), PathBuf::from(knee_folder))?[0];
        last_width = width;
        Ok(width)
    })?;

    // The width bends between the first point and the knee, where a straight line read up to 8 ps
    // high at the yield point, so that interval gets a point of its own.
    let below_knee = root_midpoint(slews[0], knee);
    let mut below_folder = folder.clone().into_os_string();
    below_folder.push("-below");
    let below_guess = Prediction::Value(0.5 * (widths[0] + knee_width) * 1e-9);
    let below_width = self::widths(runner, cell, check, &[below_knee], below_guess, PathBuf::from(below_folder))?[0];

    let mut points: Vec<(f64, f64)> = slews.into_iter().zip(widths).collect();
    points.push((knee, knee_width));
    points.push((below_knee, below_width));
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    if points.windows(2).any(|pair| pair[0].0 == pair[1].0) {
        bail!("the knee at {knee} ns or the point below it at {below_knee} ns falls on a grid point");
    }
    Ok(Result {
        index_1: points.iter().map(|(slew, _)| *slew).collect(),
        values: points.iter().map(|(_, width)| *width).collect(),
        knee,
        below_knee,
        searched,
    })
}
