use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};
use serde::Serialize;

use crate::measure::bench::{self, Roles, WaveContext, node, prepare, wave};
use crate::measure::{Levels, Point};
use crate::spice::deck::{self, Bench};
use crate::spice::session::{Record, Runner, Session};

const LEAD: f64 = 0.3e-9; // s, from a state change to the measured edge
const SETTLED: f64 = 0.1; // share of the swing an output may miss at the window's end

// ARCS

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum ArcKind {
    Edge,          // clock or enable edge to the outputs
    Combinational, // open latch, data to output
    Clear,         // asynchronous clear to the outputs
}

#[derive(Clone, Debug)]
pub struct Arc {
    pub kind: ArcKind,
    pub related: String,
}

// Per related pin, output pin and output direction: table entries over slew and load.
#[derive(Clone, Debug, Default)]
pub struct Entry {
    pub delay: f64,  // ns
    pub slew: f64,   // ns
    pub energy: f64, // pJ, this output's share of the event's internal energy, leakage included
    pub window: f64, // ns, over which the energy was taken
}

pub type ArcTables = BTreeMap<(String, bool), Vec<Vec<Entry>>>; // (output pin, rises)

#[derive(Serialize)]
struct RunContext {
    index: usize,
    label: String,
    waves: Vec<WaveContext>,
    loads: Vec<bench::LoadContext>,
    save: Vec<String>,
    step: f64,
    stop: f64,
    edges: Vec<EdgeContext>,
}

#[derive(Serialize)]
struct EdgeContext {
    window: [f64; 2],
    related: String,
    input_mid: f64,
    related_edge: &'static str,
    switching: Vec<SwitchContext>,
}

#[derive(Serialize)]
struct SwitchContext {
    node: String,
    mid: f64,
    edge: &'static str,
    start: f64,
    end: f64,
}

// What the Rust side keeps of each edge to read its result line.
#[derive(Clone, Debug)]
pub struct EdgePlan {
    pub slew: usize,
    pub load: usize,
    pub switching: Vec<(String, bool)>, // (output pin, rises), the measured ones
    pub sharing: usize,                 // outputs that switch at the edge, measured or not
    pub window: f64,                    // s
}

// SESSION

pub fn measure(
    runner: &Runner,
    bench: &Bench,
    roles: &Roles,
    point: &Point,
    arc: &Arc,
    folder: std::path::PathBuf,
    netlist: &str,
) -> Result<ArcTables> {
    if bench.settings.len() != 1 {
        bail!("a delay table session holds one device setting, not {}", bench.settings.len());
    }
    let mut tables = measure_settings(runner, bench, roles, point, arc, folder, netlist)?;
    Ok(tables.remove(0))
}

// One set of tables for each device setting of the bench, in the bench's order.
pub fn measure_settings(
    runner: &Runner,
    bench: &Bench,
    roles: &Roles,
    point: &Point,
    arc: &Arc,
    folder: std::path::PathBuf,
    netlist: &str,
) -> Result<Vec<ArcTables>> {
    let (text, plans) = render(bench, roles, point, arc)?;
    let session = Session {
        folder: folder.clone(),
        deck: text,
        netlist: netlist.to_string(),
        vdd: point.vdd,
        temperature: point.temperature,
    };
    let records = runner.run(&session)?;
    let mut groups: Vec<Vec<Record>> = vec![Vec::new(); bench.settings.len()];
    for record in records {
        let setting = record.index("setting")?;
        groups
            .get_mut(setting)
            .with_context(|| format!("delay session {}: result line of setting {setting}, but the bench holds {}", folder.display(), bench.settings.len()))?
            .push(record);
    }
    groups
        .iter()
        .enumerate()
        .map(|(setting, records)| {
            collect(records, &plans, point)
                .with_context(|| format!("delay session {}, setting {setting}", folder.display()))
        })
        .collect()
}

// The session's deck and, for each run, what to read from its result lines. Each output is
// measured in a run of its own, in which it carries the table load and every other output none.
pub fn render(bench: &Bench, roles: &Roles, point: &Point, arc: &Arc) -> Result<(String, Vec<Vec<EdgePlan>>)> {
    let side_states = side_states(roles, arc);
    let mut runs = Vec::new();
    let mut plans: Vec<Vec<EdgePlan>> = Vec::new();
    for (i, &slew) in point.slews.iter().enumerate() {
        for (j, &load) in point.loads.iter().enumerate() {
            for state in &side_states {
                for (measured, _) in &roles.outputs {
                    let (run, plan) = build_run(roles, point, arc, state, measured, (i, j), slew, load, runs.len())?;
                    runs.push(run);
                    plans.push(plan);
                }
            }
        }
    }
    let context = deck::Runs { bench, runs };
    Ok((deck::render("delay.sp", &context)?, plans))
}

// Side states: every level of the inputs that the arc does not fix. For the open latch, the
// data level before the edge: each edge starts from its own operating point.
fn side_states(roles: &Roles, arc: &Arc) -> Vec<Levels> {
    match arc.kind {
        ArcKind::Combinational => [false, true]
            .into_iter()
            .map(|data| Levels::from([(roles.data.clone(), data)]))
            .collect(),
        ArcKind::Clear => {
            let mut states = Vec::new();
            for clock in [false, true] {
                for data in [false, true] {
                    let mut levels = Levels::new();
                    levels.insert(roles.clock.clone(), clock);
                    levels.insert(roles.data.clone(), data);
                    states.push(levels);
                }
            }
            states
        }
        _ => vec![Levels::new()],
    }
}

#[allow(clippy::too_many_arguments)]
fn build_run(
    roles: &Roles,
    point: &Point,
    arc: &Arc,
    state: &Levels,
    measured: &str,
    (i, j): (usize, usize),
    slew: f64,
    load: f64,
    index: usize,
) -> Result<(RunContext, Vec<EdgePlan>)> {
    let vdd = point.vdd;
    let ramp = bench::ramp_of(slew, point.slew_share);
    let window = bench::window_of(ramp, load);
    let related = arc.related.clone();
    let mut edges = Vec::new(); // (start, related input rises, value stored after the edge)

    let (mut waves, mut time) = match arc.kind {
        ArcKind::Edge => {
            let mut levels = Levels::new();
            levels.insert(roles.clock.clone(), false);
            levels.insert(roles.data.clone(), false);
            if let Some(clear) = &roles.clear {
                levels.insert(clear.clone(), true);
            }
            prepare(roles, vdd, false, &levels)?
        }
        ArcKind::Combinational => {
            // The inner nodes of the input and keeper stacks (net4, net7, net8 and net9 in
            // sg13g2_dlhq_1) keep only leakage paths once the data edge has passed, and settle
            // over microseconds. An edge that follows another by a few ns reads up to 2 ps fast,
            // so each edge starts from the operating point of its own data level.
            let mut levels = state.clone();
            levels.insert(roles.clock.clone(), true);
            let data = levels.get(&roles.data).copied().context("an open-latch run needs its data level")?;
            prepare(roles, vdd, data, &levels)?
        }
        ArcKind::Clear => {
            let mut levels = state.clone();
            if let Some(clear) = &roles.clear {
                levels.insert(clear.clone(), true);
            }
            let (waves, ready) = prepare(roles, vdd, true, &levels)?;
            // a heavily loaded output takes a while to reach the stored one
            (waves, ready + window_of_load(load))
        }
    };

    match arc.kind {
        ArcKind::Edge => {
            // data up, clock edge (stored one), clock down, data down, clock edge (stored zero)
            wave(&mut waves, &roles.data).ramp(time, bench::FAST_EDGE, vdd)?;
            time += LEAD;
            let clock = wave(&mut waves, &roles.clock);
            clock.ramp(time, ramp, vdd)?;
            edges.push((time, true, true));
            time += ramp + window;
            clock.ramp(time, ramp, 0.0)?;
            time += ramp + LEAD;
            wave(&mut waves, &roles.data).ramp(time, bench::FAST_EDGE, 0.0)?;
            time += LEAD;
            wave(&mut waves, &roles.clock).ramp(time, ramp, vdd)?;
            edges.push((time, true, false));
            time += ramp + window;
        }
        ArcKind::Combinational => {
            let rises = !state.get(&roles.data).copied().context("an open-latch run needs its data level")?;
            time += LEAD;
            wave(&mut waves, &roles.data).ramp(time, ramp, if rises { vdd } else { 0.0 })?;
            edges.push((time, rises, rises));
            time += ramp + window;
        }
        ArcKind::Clear => {
            time += LEAD;
            let clear = roles.clear.as_ref().context("a clear arc needs a clear pin")?;
            wave(&mut waves, clear).ramp(time, ramp, 0.0)?;
            edges.push((time, false, false));
            time += ramp + window;
        }
    }
    let stop = time + LEAD;

    let mid = |fraction: f64| fraction * vdd;
    let mut edge_contexts = Vec::new();
    let mut plan = Vec::new();
    for &(start, input_rises, stored) in &edges {
        let mut switching = Vec::new();
        let mut outputs = Vec::new();
        for (pin, _) in roles.outputs.iter().filter(|(pin, _)| pin == measured) {
            let rises = roles.level(pin, stored);
            let (start_level, end_level) = if rises {
                (point.slew_lower_rise, point.slew_upper_rise)
            } else {
                (point.slew_upper_fall, point.slew_lower_fall)
            };
            switching.push(SwitchContext {
                node: node(pin),
                mid: mid(if rises { point.output_rise } else { point.output_fall }),
                edge: if rises { "rise" } else { "fall" },
                start: mid(start_level),
                end: mid(end_level),
            });
            outputs.push((pin.clone(), rises));
        }
        edge_contexts.push(EdgeContext {
            window: [start, start + ramp + window],
            related: node(&related),
            input_mid: mid(if input_rises { point.input_rise } else { point.input_fall }),
            related_edge: if input_rises { "rise" } else { "fall" },
            switching,
        });
        plan.push(EdgePlan { slew: i, load: j, switching: outputs, sharing: roles.outputs.len(), window: ramp + window });
    }

    let label = format!(
        "{} from {related}, slew {slew} ns, load {load} pF{}",
        match arc.kind {
            ArcKind::Edge => "edge",
            ArcKind::Combinational => "transparent",
            ArcKind::Clear => "clear",
        },
        state.iter().map(|(pin, level)| format!(", {pin}={}", *level as u8)).collect::<String>()
    ) + &if roles.outputs.len() > 1 { format!(", {measured} loaded") } else { String::new() };
    let loads = bench::load_on(roles, measured, load);
    let mut save = vec![format!("v({})", node(measured))];
    save.push(format!("v({})", node(&related)));
    let run = RunContext {
        index,
        label,
        waves: bench::wave_contexts(&waves),
        loads,
        save,
        step: bench::step_of(ramp.min(bench::output_edge_of(load)), point.step_scale),
        stop,
        edges: edge_contexts,
    };
    Ok((run, plan))
}

fn window_of_load(load_pf: f64) -> f64 {
    20e3 * load_pf * 1e-12
}

// RESULTS

pub fn collect(records: &[Record], plans: &[Vec<EdgePlan>], point: &Point) -> Result<ArcTables> {
    let vdd = point.vdd;
    let mut tables: ArcTables = BTreeMap::new();
    let mut seen = vec![vec![false; 0]; plans.len()];
    for (run, plan) in plans.iter().enumerate() {
        seen[run] = vec![false; plan.len()];
    }

    for record in records {
        if record.tag != "delay" {
            bail!("unexpected result line {}", record.tag);
        }
        record.index("setting")?; // grouped by setting before, but it must still be a whole number
        let run = record.index("run")?;
        let edge = record.index("edge")?;
        let plan = plans
            .get(run)
            .and_then(|plan| plan.get(edge.wrapping_sub(1)))
            .with_context(|| format!("result line for unknown run {run} edge {edge}"))?;
        if seen[run][edge - 1] {
            bail!("run {run} edge {edge} reported twice");
        }
        seen[run][edge - 1] = true;

        let tin = record.get("tin")?;
        let supply_charge = -record.get("qe")?;
        // The load's C V^2 only where the loaded output rises: a falling one discharges to
        // ground. The event's energy is shared by every output that switches, loaded or not.
        let load = point.loads.get(plan.load).context("load index out of range")? * 1e-12;
        let rising = plan.switching.iter().filter(|(_, rises)| *rises).count() as f64;
        let internal = supply_charge * vdd - rising * load * vdd * vdd;
        if plan.sharing < plan.switching.len() {
            bail!("run {run} edge {edge}: {} measured outputs, but {} share the energy", plan.switching.len(), plan.sharing);
        }
        let share = internal / plan.sharing as f64;

        for (k, (pin, rises)) in plan.switching.iter().enumerate() {
            let final_level = record.get(&format!("final{}", k + 1))?;
            let target = if *rises { vdd } else { 0.0 };
            if (final_level - target).abs() > SETTLED * vdd {
                bail!("run {run} edge {edge}: {pin} ends at {final_level} V, not at {target} V");
            }
            let delay = (record.get(&format!("delay{}", k + 1))? - tin) * 1e9;
            let slew = record.get(&format!("slew{}", k + 1))? * 1e9 / point.slew_derate;
            if slew <= 0.0 {
                bail!("run {run} edge {edge}: {pin} has slew {slew} ns");
            }
            let entry = Entry { delay, slew, energy: share * 1e12, window: plan.window * 1e9 };
            let table = tables.entry((pin.clone(), *rises)).or_insert_with(|| {
                vec![vec![Entry { delay: f64::NAN, slew: f64::NAN, energy: f64::NAN, window: plan.window * 1e9 }; point.loads.len()]; point.slews.len()]
            });
            let slot = &mut table[plan.slew][plan.load];
            // slowest side state: each figure is the largest over the states
            if slot.delay.is_nan() || entry.delay > slot.delay {
                slot.delay = entry.delay;
            }
            if slot.slew.is_nan() || entry.slew > slot.slew {
                slot.slew = entry.slew;
            }
            if slot.energy.is_nan() || entry.energy > slot.energy {
                slot.energy = entry.energy;
                slot.window = entry.window;
            }
        }
    }

    for (run, edges) in seen.iter().enumerate() {
        if let Some(edge) = edges.iter().position(|seen| !seen) {
            bail!("run {run} edge {} has no result line", edge + 1);
        }
    }
    Ok(tables)
}
