use std::path::PathBuf;

use anyhow::{Context, Result as AnyResult, bail};
use serde::Serialize;

use crate::measure::{Levels, Point, point_settings};
use crate::measure::bench::{self, Roles, WaveContext, prepare};
use crate::measure::run::CellRun;
use crate::spice::deck::{self, Bench};
use crate::spice::session::{Runner, Session};

// The state is held only long enough to settle the stored nodes: the supply current comes from an
// operating point preset from the transient's end, because stack nodes that only leak settle over
// far more than 100 us at -40 C.
const HOLD: f64 = 20e-9; // s, after the state is set
const STEP: f64 = 0.2e-9;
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
}

// A node of the cell whose operating point starts from the transient's end, and its parameter.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Preset {
    pub node: String,
    pub param: String,
}

#[derive(Serialize)]
struct LeakageDeck<'a> {
    #[serde(flatten)]
    bench: &'a Bench,
    blocks: Vec<deck::Block<RunContext>>,
    presets: Vec<Preset>,
}

// The outputs and every inner net of the cell's subcircuit in the rewritten netlist, but for the
// gate nodes that the rewrite puts behind each ΔVt source, which that source sets.
pub fn presets(netlist: &str, cell: &str, outputs: &[String]) -> AnyResult<Vec<Preset>> {
    let mut ports = None;
    let mut inner: Vec<String> = Vec::new();
    let mut gates: Vec<String> = Vec::new();
    let mut inside = false;
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let lower = first.to_lowercase();
        if lower == ".subckt" && words.get(1) == Some(&cell) {
            ports = Some(words[2..].iter().filter(|word| !word.contains('=')).map(|word| word.to_lowercase()).collect::<Vec<_>>());
            inside = true;
            continue;
        }
        if !inside {
            continue;
        }
        if lower == ".ends" {
            inside = false;
            continue;
        }
        if lower.starts_with('x') {
            gates.push(format!("{lower}_g"));
            if words.len() < 5 {
                bail!("{cell}: device line {line:?} has fewer than four nodes");
            }
            for node in &words[1..5] {
                let node = node.to_lowercase();
                if !inner.contains(&node) {
                    inner.push(node);
                }
            }
        }
    }
    let ports = ports.with_context(|| format!("netlist of {cell} has no .subckt line"))?;
    if inside {
        bail!("the subcircuit {cell} has no .ends line");
    }
    let mut presets: Vec<Preset> = outputs.iter().map(|output| Preset { node: output.clone(), param: format!("preset_{output}") }).collect();
    for node in inner.iter().filter(|node| !ports.contains(node) && !gates.contains(node)) {
        presets.push(Preset { node: format!("x1.{node}"), param: format!("preset_x1_{node}") });
    }
    if presets.len() == outputs.len() {
        bail!("{cell}: no inner net to preset");
    }
    Ok(presets)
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
                save: Vec::new(),
                outputs: roles.output_nodes(),
                step: STEP * point.step_scale,
                stop,
            });
        }
        point_runs.push(runs);
    }
    let presets = presets(&cell.netlist, &cell.cell.name, &roles.output_nodes())?;
    let mut save: Vec<String> = presets.iter().map(|preset| format!("v({})", preset.node)).collect();
    save.extend(roles.input_nodes().iter().map(|node| format!("v({node})")));
    for runs in &mut point_runs {
        for run in runs.iter_mut() {
            run.save = save.clone();
        }
    }
    let mut bench = cell.bench.clone();
    bench.abstol = Some(ABSTOL);
    let (settings, places) = point_settings(points);
    let blocks = deck::point_blocks(&settings, &places, point_runs)?;
    let text = deck::render("leakage.sp", &LeakageDeck { bench: &bench, blocks, presets })?;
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
