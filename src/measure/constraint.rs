use std::path::PathBuf;

use anyhow::{Context, Result as AnyResult, bail};
use serde::Serialize;

use crate::config::GridConfig;
use crate::liberty::header::Header;
use crate::measure::bench::{self, Kind, Roles, Wave, node, prepare};
use crate::measure::run::CellRun;
use crate::measure::search::{self, Found, PassRule, SearchContext, SearchRun, SearchedTable, Start};
use crate::measure::{CONSTRAINT_TEMPLATE, Levels, Point, sqrt_spaced};
use crate::spice::session::Runner;

const SHARED: f64 = 1.0e-9; // s, half the longest data ramp whose relaxed run is shared
// The earlier trial edge waits 1 ns after the last state-setting edge. A flip-flop whose D fell
// 0.2 ns before CLK still held part of the old level in its master latch and read a hold time
// 10 ps short at 1.20 V and 25 C; slower settings need more than the 0.4 ns that sufficed there.
const MARGIN: f64 = 0.8e-9; // s, after the state is set, which ends 0.2 ns after the last edge
const TAIL: f64 = 1.0e-9; // s, from the later edge's end to the stop, where the output has settled

#[derive(Clone, Debug)]
pub struct Check {
    pub pin: String,
    pub related: String,
    pub timing_type: String,
    pub rises: bool, // the constrained pin's edge
}

#[derive(Clone, Debug)]
pub struct Result {
    pub index_1: Vec<f64>, // ns, constrained pin slew
    pub index_2: Vec<f64>, // ns, related pin slew
    pub values: Vec<Vec<f64>>,
    pub searched: SearchedTable, // in s, by run number, for the points that start from it
}

// Edges of the constrained pin that a check measures.
pub fn edges(roles: &Roles, pin: &str, timing_type: &str) -> Vec<bool> {
    match timing_type {
        // the release of an active-low clear
        "recovery_rising" | "removal_rising" | "recovery_falling" | "removal_falling" if Some(pin) == roles.clear.as_deref() => vec![true],
        _ => vec![true, false],
    }
}

pub fn grid(header: &Header, grid: &GridConfig) -> AnyResult<(Vec<f64>, Vec<f64>)> {
    let template = header.template(CONSTRAINT_TEMPLATE)?;
    if template.indices.len() != 2 {
        bail!("template {CONSTRAINT_TEMPLATE} has {} axes, not 2", template.indices.len());
    }
    let ends = |index: &Vec<f64>| -> AnyResult<(f64, f64)> {
        match (index.first(), index.last()) {
            (Some(&first), Some(&last)) if first > 0.0 && last > first => Ok((first, last)),
            _ => bail!("template {CONSTRAINT_TEMPLATE} has an index without two rising positive ends"),
        }
    };
    let (a1, b1) = ends(&template.indices[0])?;
    let (a2, b2) = ends(&template.indices[1])?;
    Ok((
        with_added(sqrt_spaced(a1, b1, grid.constrained_points), &grid.added_constrained, "grid.added_constrained")?,
        with_added(sqrt_spaced(a2, b2, grid.related_points), &grid.added_related, "grid.added_related")?,
    ))
}

// An index with the configured points between its ends, in order.
fn with_added(mut index: Vec<f64>, added: &[f64], key: &str) -> AnyResult<Vec<f64>> {
    let (first, last) = (index[0], index[index.len() - 1]);
    for &slew in added {
        if !(slew > first && slew < last) {
            bail!("{key}: {slew} ns is outside the constraint index {first} to {last} ns");
        }
        if index.iter().any(|other| (other - slew).abs() < 1e-9) {
            bail!("{key}: {slew} ns is already on the constraint index");
        }
        index.push(slew);
    }
    index.sort_by(f64::total_cmp);
    Ok(index)
}

// BENCH OF ONE CHECK

// Whether the bench has this check on this pin.
pub fn check_bench(roles: &Roles, check: &Check) -> AnyResult<()> {
    plan(roles, check).map(|_| ())
}

struct Plan {
    stored: bool,
    levels: Levels,
    moving: String,
    moving_to: bool,
    before: bool,      // the constrained edge comes before the related one
    related_rises: bool,
    output: String,
    output_rises: bool,
    keep: bool,        // the output must hold its level, not switch
    from_data: bool,   // delay taken from the constrained edge (open latch)
}

fn plan(roles: &Roles, check: &Check) -> AnyResult<Plan> {
    let (output, _) = roles.outputs.first().context("a cell without an output")?.clone();
    let data = &roles.data;
    let mut levels = Levels::new();
    let rises = check.rises;
    let plan = match (roles.kind, check.timing_type.as_str()) {
        (Kind::FlipFlop, "setup_rising") | (Kind::FlipFlop, "hold_rising") => {
            let setup = check.timing_type == "setup_rising";
            if &check.pin != data {
                bail!("{} on pin {} is not on the data pin", check.timing_type, check.pin);
            }
            // setup: the new level is captured; hold: the level before the edge is captured
            let captured = if setup { rises } else { !rises };
            levels.insert(roles.clock.clone(), false);
            levels.insert(data.clone(), !rises);
            if let Some(clear) = &roles.clear {
                levels.insert(clear.clone(), true);
            }
            Plan {
                stored: !captured,
                levels,
                moving: data.clone(),
                moving_to: rises,
                before: setup,
                related_rises: true,
                output_rises: roles.level(&output, captured),
                output,
                keep: false,
                from_data: false,
            }
        }
        (Kind::FlipFlop, "recovery_rising") | (Kind::FlipFlop, "removal_rising") => {
            let recovery = check.timing_type == "recovery_rising";
            if Some(&check.pin) != roles.clear.as_ref() || !rises {
                bail!("{} is measured on the release of the clear pin only", check.timing_type);
            }
            levels.insert(roles.clock.clone(), false);
            levels.insert(data.clone(), true);
            levels.insert(check.pin.clone(), false);
            Plan {
                stored: false,
                levels,
                moving: check.pin.clone(),
                moving_to: true,
                before: recovery,
                related_rises: true,
                output_rises: roles.level(&output, recovery),
                output,
                keep: !recovery,
                from_data: false,
            }
        }
        // against the closing edge of the enable
        (Kind::Latch, "setup_rising" | "hold_rising" | "setup_falling" | "hold_falling") => {
            let setup = check.timing_type.starts_with("setup");
            closing(roles, check)?;
            if &check.pin != data {
                bail!("{} on pin {} is not on the data pin", check.timing_type, check.pin);
            }
            levels.insert(roles.clock.clone(), roles.active);
            levels.insert(data.clone(), !rises);
            if let Some(clear) = &roles.clear {
                levels.insert(clear.clone(), true);
            }
            Plan {
                stored: !rises,
                levels,
                moving: data.clone(),
                moving_to: rises,
                before: setup,
                related_rises: !roles.active,
                output_rises: roles.level(&output, if setup { rises } else { !rises }),
                output,
                keep: !setup,
                from_data: setup,
            }
        }
        // the clear's release into the open latch holding a one: recovery passes when the output
        // takes the one and keeps it, removal when the closed latch stays cleared
        (Kind::Latch, "recovery_rising" | "removal_rising" | "recovery_falling" | "removal_falling") => {
            let recovery = check.timing_type.starts_with("recovery");
            closing(roles, check)?;
            if Some(&check.pin) != roles.clear.as_ref() || !rises {
                bail!("{} is measured on the release of the clear pin only", check.timing_type);
            }
            levels.insert(roles.clock.clone(), roles.active);
            levels.insert(data.clone(), true);
            levels.insert(check.pin.clone(), false);
            Plan {
                stored: false,
                levels,
                moving: check.pin.clone(),
                moving_to: true,
                before: recovery,
                related_rises: !roles.active,
                output_rises: roles.level(&output, recovery),
                output,
                keep: !recovery,
                from_data: recovery,
            }
        }
        (kind, other) => bail!("no bench for {other} on a {kind:?}"),
    };
    if check.related != roles.clock {
        bail!("{} of {} is related to {}, not to {}", check.timing_type, check.pin, check.related, roles.clock);
    }
    Ok(plan)
}

// A latch's checks are taken against the edge that closes it.
fn closing(roles: &Roles, check: &Check) -> AnyResult<()> {
    if !check.timing_type.ends_with(roles.closing_edge()) {
        bail!("{} of {}: the latch closes on the {} edge of {}", check.timing_type, check.pin, roles.closing_edge(), roles.clock);
    }
    Ok(())
}

#[derive(Serialize)]
struct Trial {
    ramp: f64,
    start: f64, // s, where the earlier edge may begin
    before: bool,
    moving: String,
    prefix: String,
    from: f64,
    to: f64,
    related: String,
    related_prefix: String,
    related_from: f64,
    related_to: f64,
    related_half: f64, // s, half the related edge's ramp
    tail: f64,         // s, from the later edge's end to the end of the transient
    from_data: bool,
    steps: bench::Steps, // fine windows: the output's edge, the moving edge, the related edge
    lead_in: f64,        // s, before the reference edge's midpoint where the cell may answer
    out_guard: f64,      // s, of the output's window after its latest passing crossing
    edge_guard: f64,     // s, of an input edge's window after the edge
}

#[allow(clippy::too_many_arguments)]
fn run_context(
    roles: &Roles,
    point: &crate::measure::Point,
    plan: &Plan,
    check: &Check,
    constrained_slew: f64,
    related_slew: f64,
    load: f64,
    index: usize,
    search: SearchContext,
) -> AnyResult<SearchRun<Trial>> {
    let vdd = point.vdd;
    let (mut waves, ready) = prepare(roles, vdd, plan.stored, &plan.levels)?;
    let moving_ramp = bench::ramp_of(constrained_slew, point.slew_share);
    let related_ramp = bench::ramp_of(related_slew, point.slew_share);

    let mut take = |pin: &str| -> AnyResult<Wave> {
        let position = waves.iter().position(|wave| wave.pin == pin).with_context(|| format!("no wave for {pin}"))?;
        Ok(waves.remove(position))
    };
    let moving = take(&plan.moving)?;
    let related = take(&roles.clock)?;
    let from = moving.level();
    let to = if plan.moving_to { vdd } else { 0.0 };
    if (from - to).abs() < 0.5 * vdd {
        bail!("{} starts at the level it moves to", plan.moving);
    }
    let related_from = related.level();
    let related_to = if plan.related_rises { vdd } else { 0.0 };
    if (related_from - related_to).abs() < 0.5 * vdd {
        bail!("{} starts at the level it moves to", roles.clock);
    }

    // a kept output stays at the level of the stored value
    let kept = plan.keep.then(|| roles.level(&plan.output, plan.stored));
    Ok(SearchRun {
        index,
        label: format!(
            "{} {} {}, constrained slew {constrained_slew} ns, related slew {related_slew} ns",
            check.timing_type,
            check.pin,
            if check.rises { "rise" } else { "fall" }
        ),
        waves: bench::wave_contexts(&waves),
        loads: bench::load_contexts(roles, load),
        search,
        pass: PassRule::new(point, &plan.output, plan.output_rises, kept),
        trial: Trial {
            ramp: moving_ramp,
            start: ready + MARGIN,
            before: plan.before,
            moving: node(&plan.moving),
            prefix: moving.pwl(),
            from,
            to,
            related: node(&roles.clock),
            related_prefix: related.pwl(),
            related_from,
            related_to,
            related_half: related_ramp / 2.0,
            tail: TAIL + 10e3 * load * 1e-12,
            from_data: plan.from_data,
            steps: steps(point, constrained_slew, related_slew, load)?,
            lead_in: bench::lead_in(if plan.from_data { moving_ramp } else { related_ramp }),
            out_guard: bench::out_guard(load),
            edge_guard: bench::EDGE_GUARD,
        },
    })
}

// Steps of a trial: the output's edge, the moving edge and the related edge, each at its own.
fn steps(point: &crate::measure::Point, constrained_slew: f64, related_slew: f64, load: f64) -> AnyResult<bench::Steps> {
    let step = |ramp: f64| bench::ramp_step_of(ramp, point.step_scale);
    bench::Steps::new(
        point.step_scale,
        point.fixed_step,
        &[
            bench::trial_output_step(load, point.step_scale),
            step(bench::ramp_of(constrained_slew, point.slew_share)),
            step(bench::ramp_of(related_slew, point.slew_share)),
        ],
    )
}

// Key of the relaxed runs that a point may share: the steps of its trial.
fn step_key(point: &crate::measure::Point, constrained_slew: f64, related_slew: f64, load: f64) -> AnyResult<u64> {
    let steps = steps(point, constrained_slew, related_slew, load)?;
    Ok(steps.spacings.iter().fold(steps.coarse.to_bits(), |key, spacing| key.rotate_left(13) ^ spacing.to_bits()))
}

// SESSION

// The check's table at every point of the session, in the order of `points`.
pub fn measure(
    runner: &Runner,
    cell: &CellRun,
    points: &[Point],
    check: &Check,
    grid_config: &GridConfig,
    header: &Header,
    nominal_first: bool,
    folder: PathBuf,
) -> AnyResult<Vec<Result>> {
    let (index_1, index_2) = grid(header, grid_config)?;
    let starts = search::starts(points.len(), nominal_first);
    let found = search_points(runner, cell, points, &starts, check, &index_1, &index_2, folder)?;
    Ok(found
        .iter()
        .map(|found| {
            let values = found.chunks(index_2.len()).map(|row| row.iter().map(|found| found.value * 1e9).collect()).collect();
            let searched = SearchedTable::from_found(&index_1, &index_2, found);
            Result { index_1: index_1.clone(), index_2: index_2.clone(), values, searched }
        })
        .collect())
}

// Search results at every (constrained slew, related slew) of a grid at the cell's own point,
// row by row, in s, each entry from the whole bracket or its neighbours.
pub fn search_grid(
    runner: &Runner,
    cell: &CellRun,
    check: &Check,
    index_1: &[f64],
    index_2: &[f64],
    folder: PathBuf,
) -> AnyResult<Vec<Found>> {
    let mut found = search_points(runner, cell, std::slice::from_ref(&cell.point), &[Start::Alone], check, index_1, index_2, folder)?;
    Ok(found.remove(0))
}

#[allow(clippy::too_many_arguments)]
fn search_points(
    runner: &Runner,
    cell: &CellRun,
    points: &[Point],
    starts: &[Start],
    check: &Check,
    index_1: &[f64],
    index_2: &[f64],
    folder: PathBuf,
) -> AnyResult<Vec<Vec<Found>>> {
    let plan = plan(&cell.roles, check)?;
    let mut parts = Vec::new();
    for (index, (point, start)) in points.iter().zip(starts).enumerate() {
        parts.push((index, point_runs(cell, point, *start, &plan, check, index_1, index_2)?));
    }
    search::run_points(runner, cell, points, "constraint_trial.sp", "constraint", parts, folder)
}

// The runs of one point in search order.
fn point_runs(
    cell: &CellRun,
    point: &Point,
    start: Start,
    plan: &Plan,
    check: &Check,
    index_1: &[f64],
    index_2: &[f64],
) -> AnyResult<Vec<SearchRun<Trial>>> {
    let load = point.loads[0];
    let columns = index_2.len();
    let mut order = search::grid_order(index_1.len(), columns);
    if start == Start::Guess {
        order = search::nominal_order(&order)?;
    }
    search::check_order(&order, index_1.len() * columns)?;

    // The relaxed clock-to-output delay comes from a data edge a whole bracket early. Where that
    // edge, centred 1 ns early, would have ended by the related edge's midpoint, one run serves
    // every point of the related slew whose trial has the same steps; before the steps followed each
    // edge, a finer whole-transient step alone moved the relaxed delay by up to 0.8 ps. A slower
    // data edge, or a delay from the data edge through an open latch, depends on the constrained
    // slew, so such a point has its own run. A check that keeps the output has no relaxed delay,
    // and its one run only tries the passing limit.
    let mut groups: Vec<(bool, usize, u64)> = Vec::new();
    let mut keys = Vec::new();
    for (run, _) in &order {
        let (row, column) = (run / columns, run % columns);
        let settled = bench::ramp_of(index_1[row], point.slew_share) / 2.0 < SHARED;
        let group = if plan.keep {
            (true, 0, 0)
        } else if plan.from_data || !settled {
            (false, *run, 0)
        } else {
            (true, column, step_key(point, index_1[row], index_2[column], load)?)
        };
        let key = match groups.iter().position(|known| *known == group) {
            Some(key) => key,
            None => {
                groups.push(group);
                groups.len() - 1
            }
        };
        keys.push(key);
    }
    let firsts = search::relaxed_firsts(&keys);
    let mut runs = Vec::new();
    for (((run, prediction), key), first) in order.iter().zip(&keys).zip(firsts) {
        let relaxed = SearchContext::relaxed_variable(*key);
        let search = SearchContext::new([-point.bracket, point.bracket], false, !plan.keep, prediction, *key, first, None)
            .started(start, || search::guess(*run, &relaxed, plan.keep))
            .resolved(point);
        let (constrained, related) = (index_1[run / columns], index_2[run % columns]);
        runs.push(run_context(&cell.roles, point, plan, check, constrained, related, load, *run, search)?);
    }
    Ok(runs)
}
