use std::path::PathBuf;

use anyhow::{Context, Result as AnyResult, bail};
use serde::Serialize;

use crate::config::GridConfig;
use crate::liberty::header::Header;
use crate::measure::bench::{self, Kind, Roles, WaveContext, node, prepare, wave};
use crate::measure::run::CellRun;
use crate::measure::{Levels, PASSIVE_TEMPLATE, Point, point_settings};
use crate::spice::deck;
use crate::spice::session::{Runner, Session};

const LEAD: f64 = 0.2e-9; // s
const SETTLE: f64 = 1.0e-9; // s, after each edge's ramp
const KEPT: f64 = 0.1; // share of the swing an output may move

#[derive(Clone, Debug)]
pub struct State {
    pub when: String,
    pub rise_energy: Vec<f64>, // pJ over the passive index, leakage included
    pub fall_energy: Vec<f64>,
    pub windows: Vec<f64>,     // ns, of each edge's energy over the index
}

#[derive(Clone, Debug)]
pub struct Result {
    pub rise_capacitance: f64, // pF
    pub fall_capacitance: f64,
    pub slews: Vec<f64>, // ns, passive index
    pub states: Vec<State>,
}

// States in which the pin toggles without moving an output: other inputs and the stored value.
pub fn quiet_states(roles: &Roles, pin: &str) -> Vec<(Levels, bool)> {
    let others: Vec<&String> = roles.inputs.iter().filter(|other| *other != pin).collect();
    let mut states = Vec::new();
    for code in 0..(1usize << others.len()) {
        for stored in [false, true] {
            let mut levels = Levels::new();
            for (bit, other) in others.iter().enumerate() {
                levels.insert((*other).clone(), code >> bit & 1 == 1);
            }
            levels.insert(pin.to_string(), false);
            if quiet(roles, pin, &levels, stored) {
                states.push((levels, stored));
            }
        }
    }
    states
}

fn quiet(roles: &Roles, pin: &str, levels: &Levels, stored: bool) -> bool {
    let level = |name: &str| levels.get(name).copied().unwrap_or(false);
    match roles.kind {
        Kind::FlipFlop => {
            let cleared = roles.clear.as_deref().is_some_and(|clear| !level(clear));
            if cleared && stored {
                return false; // not reachable
            }
            if pin == roles.clock {
                cleared || level(&roles.data) == stored
            } else if Some(pin) == roles.clear.as_deref() {
                !stored
            } else {
                true
            }
        }
        Kind::Latch => {
            let open = level(&roles.clock) == roles.active;
            let cleared = roles.clear.as_deref().is_some_and(|clear| !level(clear));
            if cleared && stored || open && !cleared && level(&roles.data) != stored {
                return false; // not reachable
            }
            if pin == roles.clock {
                cleared || level(&roles.data) == stored
            } else if Some(pin) == roles.clear.as_deref() {
                // the release lets an open latch take its data
                !stored && !(open && level(&roles.data))
            } else {
                !open || cleared
            }
        }
    }
}

pub fn when(roles: &Roles, pin: &str, levels: &Levels, stored: bool) -> String {
    let mut terms: Vec<String> = roles
        .inputs
        .iter()
        .filter(|other| *other != pin)
        .map(|other| format!("{}{other}", if levels[other] { "" } else { "!" }))
        .collect();
    if let Some((output, follows)) = roles.outputs.first() {
        terms.push(format!("{}{output}", if stored == *follows { "" } else { "!" }));
    }
    terms.join("&")
}

#[derive(Serialize)]
struct RunContext {
    index: usize,
    label: String,
    pin: String,
    waves: Vec<WaveContext>,
    loads: Vec<bench::LoadContext>,
    save: Vec<String>,
    outputs: Vec<String>,
    steps: bench::Steps, // fine windows: the rise and the fall
    fine: f64,           // s, of each fine window from its edge's start
    stop: f64,
    rise: [f64; 2],
    fall: [f64; 2],
}

pub fn measure(
    runner: &Runner,
    cell: &CellRun,
    pin: &str,
    grid: &GridConfig,
    header: &Header,
    folder: PathBuf,
) -> AnyResult<Result> {
    let mut results = measure_points(runner, cell, std::slice::from_ref(&cell.point), pin, grid, header, folder)?;
    Ok(results.remove(0))
}

// The passive power index and the position of grid.input_slew on it, where the pin capacitance
// is measured.
pub fn slews(header: &Header, grid: &GridConfig) -> AnyResult<(Vec<f64>, usize)> {
    let template = header.template(PASSIVE_TEMPLATE)?;
    let slews = template.indices.first().context("passive template without an index")?.clone();
    let reference = slews
        .iter()
        .position(|slew| (slew - grid.input_slew).abs() < 1e-9)
        .with_context(|| format!("grid.input_slew {} ns is not on the {PASSIVE_TEMPLATE} index {slews:?}", grid.input_slew))?;
    Ok((slews, reference))
}

// The pin's capacitance and energies at every point of the session, in the order of `points`.
pub fn measure_points(
    runner: &Runner,
    cell: &CellRun,
    points: &[Point],
    pin: &str,
    grid: &GridConfig,
    header: &Header,
    folder: PathBuf,
) -> AnyResult<Vec<Result>> {
    let roles = &cell.roles;
    let (slews, reference) = slews(header, grid)?;
    let states = quiet_states(roles, pin);
    if states.is_empty() {
        bail!("{pin} has no state in which it toggles quietly");
    }

    let mut point_runs = Vec::new();
    let mut windows = Vec::new();
    for point in points {
        let vdd = point.vdd;
        let mut runs = Vec::new();
        windows.clear();
        for (levels, stored) in &states {
            let label = when(roles, pin, levels, *stored);
            for &slew in &slews {
                let ramp = bench::ramp_of(slew, point.slew_share);
                let (mut waves, ready) = prepare(roles, vdd, *stored, levels)?;
                let start = ready + LEAD;
                let toggled = wave(&mut waves, pin);
                toggled.ramp(start, ramp, vdd)?;
                let fall_start = start + ramp + SETTLE;
                toggled.ramp(fall_start, ramp, 0.0)?;
                let stop = fall_start + ramp + SETTLE;
                windows.push((ramp + SETTLE) * 1e9);
                runs.push(RunContext {
                    index: runs.len(),
                    label: format!("{pin} toggles, {label}, slew {slew} ns"),
                    pin: node(pin),
                    waves: bench::wave_contexts(&waves),
                    loads: bench::load_contexts(roles, point.loads[0]),
                    save: roles.output_nodes().iter().map(|n| format!("v({n})")).collect(),
                    outputs: roles.output_nodes(),
                    steps: bench::Steps::new(point.step_scale, point.fixed_step, &[bench::step_of(ramp, point.step_scale); 2])?,
                    fine: ramp + bench::EDGE_GUARD + bench::out_guard(point.loads[0]),
                    stop,
                    rise: [start, fall_start],
                    fall: [fall_start, stop],
                });
            }
        }
        point_runs.push(runs);
    }
    let count = point_runs[0].len();
    let (settings, places) = point_settings(points);
    let blocks = deck::point_blocks(&settings, &places, point_runs)?;
    let text = deck::render("input.sp", &deck::Runs { bench: &cell.bench, blocks })?;
    let records = runner.run(&Session { folder: folder.clone(), deck: text, netlist: cell.netlist.clone(), points: places })?;

    let mut results = vec![vec![None; count]; points.len()];
    for record in &records {
        if record.tag != "input" {
            bail!("{}: unexpected result line {}", folder.display(), record.tag);
        }
        let p = record.own_setting()?;
        let vdd = points[p].vdd;
        let run = record.index("run")?;
        if run >= count || results[p][run].is_some() {
            bail!("{}: run {run} of point {p} reported twice or out of range", folder.display());
        }
        for k in 0..roles.outputs.len() {
            let swing = record.get(&format!("hi{}", k + 1))? - record.get(&format!("lo{}", k + 1))?;
            if swing > KEPT * vdd {
                bail!("{}: run {run} moves output {} by {swing} V", folder.display(), roles.outputs[k].0);
            }
        }
        // the source delivers the rising charge and takes back the falling one
        let rise_charge = -record.get("qr")?;
        let fall_charge = record.get("qf")?;
        let rise_energy = -record.get("er")? * vdd * 1e12;
        let fall_energy = -record.get("ef")? * vdd * 1e12;
        results[p][run] = Some((rise_charge / vdd * 1e12, fall_charge / vdd * 1e12, rise_energy, fall_energy));
    }
    results
        .into_iter()
        .zip(points)
        .map(|(results, point)| {
            let results: Vec<(f64, f64, f64, f64)> = results
                .into_iter()
                .collect::<Option<_>>()
                .with_context(|| format!("{}: a run of {} has no result line", folder.display(), point.name))?;
            summarise(&results, roles, pin, &states, &slews, &windows, reference)
        })
        .collect()
}

fn summarise(
    results: &[(f64, f64, f64, f64)],
    roles: &Roles,
    pin: &str,
    states: &[(Levels, bool)],
    slews: &[f64],
    windows: &[f64],
    reference: usize,
) -> AnyResult<Result> {
    let n = slews.len();
    let mut state_results = Vec::new();
    let (mut rise_capacitance, mut fall_capacitance) = (0.0, 0.0);
    for (s, (levels, stored)) in states.iter().enumerate() {
        let rows = &results[s * n..(s + 1) * n];
        rise_capacitance += rows[reference].0;
        fall_capacitance += rows[reference].1;
        state_results.push(State {
            when: when(roles, pin, levels, *stored),
            rise_energy: rows.iter().map(|row| row.2).collect(),
            fall_energy: rows.iter().map(|row| row.3).collect(),
            windows: windows[s * n..(s + 1) * n].to_vec(),
        });
    }
    rise_capacitance /= states.len() as f64;
    fall_capacitance /= states.len() as f64;
    if rise_capacitance <= 0.0 || fall_capacitance <= 0.0 {
        bail!("{pin}: capacitance {rise_capacitance} pF rising, {fall_capacitance} pF falling");
    }
    Ok(Result { rise_capacitance, fall_capacitance, slews: slews.to_vec(), states: state_results })
}
