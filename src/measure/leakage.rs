use std::path::PathBuf;

use anyhow::{Context, Result as AnyResult, bail};
use serde::Serialize;

use crate::measure::{Levels, Point, point_settings};
use crate::measure::bench::{self, Roles, WaveContext, prepare};
use crate::measure::run::CellRun;
use crate::spice::deck;
use crate::spice::session::{Runner, Session};

const HOLD: f64 = 10e-6; // s, after the state is set; floating nodes settle over microseconds
const AVERAGE: f64 = 2e-6; // s, at the end of the hold
const STEP: f64 = 5e-9;
const ABSTOL: f64 = 1e-15; // A, well below the cell's leakage
const SETTLED: f64 = 0.1;

#[derive(Clone, Debug)]
pub struct Result {
    pub states: Vec<(String, f64)>, // (when, pW)
}

// A product of literals: "!CLK&D*Q" gives CLK=0, D=1, Q=1.
pub fn parse_when(text: &str) -> AnyResult<Vec<(String, bool)>> {
    let outer = text.trim();
    let outer = match outer.strip_prefix('(').and_then(|inner| inner.strip_suffix(')')) {
        Some(inner) => inner,
        None => outer,
    };
    let mut literals = Vec::new();
    for term in outer.split(['&', '*']) {
        let term = term.trim();
        let (name, level) = match term.strip_prefix('!') {
            Some(name) => (name, false),
            None => (term, true),
        };
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("when {text:?}: term {term:?} is not a pin or its negation");
        }
        if literals.iter().any(|(other, _)| other == name) {
            bail!("when {text:?}: pin {name} appears twice");
        }
        literals.push((name.to_string(), level));
    }
    Ok(literals)
}

// Input levels and stored value of a state, checked against the outputs it names.
pub fn state(roles: &Roles, when: &str) -> AnyResult<(Levels, bool)> {
    let literals = parse_when(when)?;
    let mut levels = Levels::new();
    let mut stored = None;
    for (pin, level) in &literals {
        if roles.inputs.contains(pin) {
            levels.insert(pin.clone(), *level);
        } else if let Some((_, follows)) = roles.outputs.iter().find(|(name, _)| name == pin) {
            let value = *level == *follows;
            if stored.is_some_and(|stored| stored != value) {
                bail!("when {when:?}: the outputs disagree on the stored value");
            }
            stored = Some(value);
        } else {
            bail!("when {when:?}: {pin} is no pin of the cell");
        }
    }
    for pin in &roles.inputs {
        if !levels.contains_key(pin) {
            bail!("when {when:?}: input {pin} has no level");
        }
    }
    let stored = stored.with_context(|| format!("when {when:?}: no output names the stored value"))?;
    Ok((levels, stored))
}

#[derive(Serialize)]
struct RunContext {
    index: usize,
    label: String,
    waves: Vec<WaveContext>,
    save: Vec<String>,
    outputs: Vec<String>,
    step: f64,
    stop: f64,
    window: [f64; 2],
}

pub fn measure(runner: &Runner, cell: &CellRun, folder: PathBuf) -> AnyResult<Result> {
    let mut results = measure_points(runner, cell, std::slice::from_ref(&cell.point), folder)?;
    Ok(results.remove(0))
}

// The leakage of every state at every point of the session, in the order of `points`.
pub fn measure_points(runner: &Runner, cell: &CellRun, points: &[Point], folder: PathBuf) -> AnyResult<Vec<Result>> {
    let roles = &cell.roles;
    let whens = &cell.cell.leakage_when;
    if whens.is_empty() {
        bail!("{}: the header lists no leakage state", cell.cell.name);
    }
    let mut point_runs = Vec::new();
    let mut expected = Vec::new();
    for point in points {
        let vdd = point.vdd;
        let mut runs = Vec::new();
        expected.clear();
        for when in whens {
            let (levels, stored) = state(roles, when)?;
            let (waves, ready) = prepare(roles, vdd, stored, &levels).with_context(|| format!("state {when}"))?;
            let stop = ready + HOLD;
            expected.push(roles.outputs.iter().map(|(pin, _)| roles.level(pin, stored)).collect::<Vec<_>>());
            runs.push(RunContext {
                index: runs.len(),
                label: format!("state {when}"),
                waves: bench::wave_contexts(&waves),
                save: roles.output_nodes().iter().map(|n| format!("v({n})")).collect(),
                outputs: roles.output_nodes(),
                step: STEP * point.step_scale,
                stop,
                window: [stop - AVERAGE, stop],
            });
        }
        point_runs.push(runs);
    }
    let mut bench = cell.bench.clone();
    bench.abstol = Some(ABSTOL);
    let (settings, places) = point_settings(points);
    let blocks = deck::point_blocks(&settings, &places, point_runs)?;
    let text = deck::render("leakage.sp", &deck::Runs { bench: &bench, blocks })?;
    let records = runner.run(&Session { folder: folder.clone(), deck: text, netlist: cell.netlist.clone(), points: places })?;

    let mut states = vec![vec![None; whens.len()]; points.len()];
    for record in &records {
        if record.tag != "leakage" {
            bail!("{}: unexpected result line {}", folder.display(), record.tag);
        }
        let p = record.own_setting()?;
        let vdd = points[p].vdd;
        let run = record.index("run")?;
        if run >= whens.len() || states[p][run].is_some() {
            bail!("{}: run {run} of point {p} reported twice or out of range", folder.display());
        }
        for (k, high) in expected[run].iter().enumerate() {
            let level = record.get(&format!("out{}", k + 1))?;
            let target = if *high { vdd } else { 0.0 };
            if (level - target).abs() > SETTLED * vdd {
                bail!("{}: state {}: output {} sits at {level} V", points[p].name, whens[run], roles.outputs[k].0);
            }
        }
        let power = -record.get("iq")? * vdd * 1e12;
        if power <= 0.0 {
            bail!("{}: state {}: the supply delivers no power ({power} pW)", points[p].name, whens[run]);
        }
        states[p][run] = Some((whens[run].clone(), power));
    }
    states
        .into_iter()
        .zip(points)
        .map(|(states, point)| {
            let states: Option<Vec<_>> = states.into_iter().collect();
            let states = states.with_context(|| format!("{}: a state of {} has no result line", folder.display(), point.name))?;
            Ok(Result { states })
        })
        .collect()
}
