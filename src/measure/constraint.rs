use std::path::PathBuf;

use anyhow::{Context, Result as AnyResult, bail};
use serde::Serialize;

use crate::config::GridConfig;
use crate::liberty::header::Header;
use crate::measure::bench::{self, Kind, Roles, Wave, WaveContext, node, prepare};
use crate::measure::run::CellRun;
use crate::measure::{CONSTRAINT_TEMPLATE, Levels};
use crate::spice::deck;
use crate::spice::session::{Record, Runner, Session};

pub const BRACKET: f64 = 1.0e-9; // s, each side of the related edge
pub const RESOLUTION: f64 = 1e-12; // s
pub const MAX_STEPS: usize = 24;
pub const PUSHOUT: f64 = 1.1; // delay may grow by 10 % over the relaxed one
pub const DISTURBANCE: f64 = 0.1; // share of the swing a kept output may move
pub const SETTLED: f64 = 0.1; // share of the swing an output may miss at the end
const MARGIN: f64 = 0.2e-9; // s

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
}

// Edges of the constrained pin that a check measures.
pub fn edges(roles: &Roles, pin: &str, timing_type: &str) -> Vec<bool> {
    match timing_type {
        // the release of an active-low clear
        "recovery_rising" | "removal_rising" if Some(pin) == roles.clear.as_deref() => vec![true],
        _ => vec![true, false],
    }
}

// Points between the header's end points, evenly spaced in the square root of the slew.
pub fn sqrt_spaced(first: f64, last: f64, count: usize) -> Vec<f64> {
    let (a, b) = (first.sqrt(), last.sqrt());
    (0..count)
        .map(|k| {
            if k == 0 {
                first
            } else if k == count - 1 {
                last
            } else {
                let root = a + (b - a) * k as f64 / (count - 1) as f64;
                (root * root * 1e6).round() / 1e6
            }
        })
        .collect()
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
    Ok((sqrt_spaced(a1, b1, grid.constrained_points), sqrt_spaced(a2, b2, grid.related_points)))
}

// BENCH OF ONE CHECK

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
        (Kind::Latch, "setup_falling") | (Kind::Latch, "hold_falling") => {
            let setup = check.timing_type == "setup_falling";
            if &check.pin != data {
                bail!("{} on pin {} is not on the data pin", check.timing_type, check.pin);
            }
            levels.insert(roles.clock.clone(), true);
            levels.insert(data.clone(), !rises);
            Plan {
                stored: !rises,
                levels,
                moving: data.clone(),
                moving_to: rises,
                before: setup,
                related_rises: false,
                output_rises: roles.level(&output, if setup { rises } else { !rises }),
                output,
                keep: !setup,
                from_data: setup,
            }
        }
        (kind, other) => bail!("no bench for {other} on a {kind:?}"),
    };
    if check.related != roles.clock {
        bail!("{} of {} is related to {}, not to {}", check.timing_type, check.pin, check.related, roles.clock);
    }
    Ok(plan)
}

#[derive(Serialize)]
struct RunContext {
    index: usize,
    label: String,
    waves: Vec<WaveContext>,
    loads: Vec<bench::LoadContext>,
    ramp: f64,
    anchor: f64,
    bracket: [f64; 2],
    sense: &'static str,
    moving: String,
    prefix: String,
    from: f64,
    to: f64,
    output: String,
    keep: bool,
    reference: f64,
    disturbance: f64,
    target: f64,
    settled: f64,
    from_data: bool,
    output_mid: f64,
    output_edge: &'static str,
    pushout: f64,
    resolution: f64,
    max_steps: usize,
    step: f64,
    stop: f64,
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
) -> AnyResult<RunContext> {
    let vdd = point.vdd;
    let (mut waves, ready) = prepare(roles, vdd, plan.stored, &plan.levels)?;
    let moving_ramp = bench::ramp_of(constrained_slew, point.slew_share);
    let related_ramp = bench::ramp_of(related_slew, point.slew_share);
    let anchor = ready + MARGIN + BRACKET + moving_ramp / 2.0 + related_ramp / 2.0;

    let related = bench::wave(&mut waves, &roles.clock);
    related.ramp(anchor - related_ramp / 2.0, related_ramp, if plan.related_rises { vdd } else { 0.0 })?;
    let position = waves.iter().position(|wave| wave.pin == plan.moving).context("moving pin")?;
    let moving: Wave = waves.remove(position);
    let from = moving.level();
    let to = if plan.moving_to { vdd } else { 0.0 };
    if (from - to).abs() < 0.5 * vdd {
        bail!("{} starts at the level it moves to", plan.moving);
    }

    let stop = anchor + BRACKET + moving_ramp / 2.0 + 1.5e-9 + related_ramp + 10e3 * load * 1e-12;
    let output_mid = if plan.output_rises { point.output_rise } else { point.output_fall } * vdd;
    let target = if plan.output_rises { vdd } else { 0.0 };
    let keep_target = if plan.keep {
        // a kept output stays where it is, at the level of the stored value
        if roles.level(&plan.output, plan.stored) { vdd } else { 0.0 }
    } else {
        target
    };
    Ok(RunContext {
        index,
        label: format!(
            "{} {} {}, constrained slew {constrained_slew} ns, related slew {related_slew} ns",
            check.timing_type,
            check.pin,
            if check.rises { "rise" } else { "fall" }
        ),
        waves: bench::wave_contexts(&waves),
        loads: bench::load_contexts(roles, load),
        ramp: moving_ramp,
        anchor,
        bracket: [-BRACKET, BRACKET],
        sense: if plan.before { "-" } else { "+" },
        moving: node(&plan.moving),
        prefix: moving.pwl(),
        from,
        to,
        output: node(&plan.output),
        keep: plan.keep,
        reference: anchor,
        disturbance: DISTURBANCE,
        target: keep_target,
        settled: SETTLED,
        from_data: plan.from_data,
        output_mid,
        output_edge: if plan.output_rises { "rise" } else { "fall" },
        pushout: PUSHOUT,
        resolution: RESOLUTION,
        max_steps: MAX_STEPS,
        step: bench::step_of(moving_ramp.min(related_ramp), point.step_scale),
        stop,
    })
}

// SESSION

pub fn measure(
    runner: &Runner,
    cell: &CellRun,
    check: &Check,
    grid_config: &GridConfig,
    header: &Header,
    folder: PathBuf,
) -> AnyResult<Result> {
    let (index_1, index_2) = grid(header, grid_config)?;
    let mut points = Vec::new();
    for &constrained in &index_1 {
        for &related in &index_2 {
            points.push((constrained, related));
        }
    }
    let values = measure_points(runner, cell, check, &points, folder)?;
    let values = values.chunks(index_2.len()).map(|row| row.to_vec()).collect();
    Ok(Result { index_1, index_2, values })
}

// Constraint values in ns at (constrained slew, related slew) points, in ns.
pub fn measure_points(
    runner: &Runner,
    cell: &CellRun,
    check: &Check,
    points: &[(f64, f64)],
    folder: PathBuf,
) -> AnyResult<Vec<f64>> {
    let plan = plan(&cell.roles, check)?;
    let load = cell.point.loads[0];
    let mut runs = Vec::new();
    for &(constrained, related) in points {
        runs.push(run_context(&cell.roles, &cell.point, &plan, check, constrained, related, load, runs.len())?);
    }
    let count = runs.len();
    let text = deck::render("constraint.sp", &deck::Runs { bench: &cell.bench, runs })?;
    let session = Session {
        folder: folder.clone(),
        deck: text,
        netlist: cell.netlist.clone(),
        vdd: cell.point.vdd,
        temperature: cell.point.temperature,
    };
    let records = runner.run(&session)?;
    collect(&records, count).with_context(|| format!("constraint session {}", folder.display()))
}

// Constraint values in ns, in run order.
pub fn collect(records: &[Record], count: usize) -> AnyResult<Vec<f64>> {
    collect_bisections(records, count, "constraint")
}

// Results of the bisection decks (constraint.sp, pulse.sp), whose lines carry `tag`, in ns.
pub fn collect_bisections(records: &[Record], count: usize, tag: &str) -> AnyResult<Vec<f64>> {
    let mut values = vec![f64::NAN; count];
    for record in records {
        record.first_setting()?;
        let run = record.index("run")?;
        if record.tag == "bracket" {
            let passing = record.get("end")? == 1.0;
            bail!(
                "run {run}: the {} end of the bracket at {} ps does not {}",
                if passing { "passing" } else { "failing" },
                record.get("offset")? * 1e12,
                if passing { "pass" } else { "fail" }
            );
        }
        if record.tag != tag {
            bail!("unexpected result line {}", record.tag);
        }
        if run >= count || !values[run].is_nan() {
            bail!("run {run} reported twice or out of range");
        }
        let steps = record.get("steps")?;
        let width = record.get("value")? - record.get("lo")?;
        if steps >= MAX_STEPS as f64 && width > RESOLUTION * 1.000001 {
            bail!("run {run}: the bisection stopped after {steps} steps, {} ps wide", width * 1e12);
        }
        if record.get("relaxed")? < 0.0 {
            bail!("run {run}: negative relaxed delay");
        }
        values[run] = record.get("value")? * 1e9;
    }
    if let Some(run) = values.iter().position(|value| value.is_nan()) {
        bail!("run {run} has no result line");
    }
    Ok(values)
}
