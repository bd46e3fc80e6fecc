use anyhow::{Context, Result};
use minijinja::Environment;
use serde::Serialize;

// DECK TEMPLATES

const TEMPLATES: [(&str, &str); 13] = [
    ("bench.sp", include_str!("../../decks/bench.sp")),
    ("point.sp", include_str!("../../decks/point.sp")),
    ("delay.sp", include_str!("../../decks/delay.sp")),
    ("search.sp", include_str!("../../decks/search.sp")),
    ("bracket.sp", include_str!("../../decks/bracket.sp")),
    ("pass.sp", include_str!("../../decks/pass.sp")),
    ("pace.sp", include_str!("../../decks/pace.sp")),
    ("output_window.sp", include_str!("../../decks/output_window.sp")),
    ("clip_windows.sp", include_str!("../../decks/clip_windows.sp")),
    ("constraint_trial.sp", include_str!("../../decks/constraint_trial.sp")),
    ("pulse_trial.sp", include_str!("../../decks/pulse_trial.sp")),
    ("input.sp", include_str!("../../decks/input.sp")),
    ("leakage.sp", include_str!("../../decks/leakage.sp")),
];

pub fn render<S: Serialize>(template: &str, context: &S) -> Result<String> {
    render_with(template, &[], context)
}

// As render, with more templates that replace or add to the deck templates.
pub fn render_with<S: Serialize>(template: &str, extra: &[(&str, &str)], context: &S) -> Result<String> {
    let mut environment = Environment::new();
    environment.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
    for &(name, text) in TEMPLATES.iter().chain(extra) {
        environment
            .add_template(name, text)
            .with_context(|| format!("deck template {name}"))?;
    }
    let deck = environment
        .get_template(template)
        .with_context(|| format!("no deck template {template}"))?
        .render(minijinja::value::Serde(context))
        .with_context(|| format!("cannot fill deck template {template}"))?;
    Ok(deck)
}

// Shared part of every deck's context.
#[derive(Clone, Debug, Serialize)]
pub struct Bench {
    pub title: String,
    pub netlist: String,
    pub cell: String,
    pub ports: Vec<String>,
    pub sources: Vec<String>,
    pub outputs: Vec<String>,
    pub process: String,  // model corner of cornerMOSlv.lib, one a session
    pub vdd: f64,         // V, before the first block
    pub temperature: f64, // C, before the first block
    pub abstol: Option<f64>,
    pub reltol: Option<f64>, // 1e-3 unless set
    pub chgtol: Option<f64>, // C, ngspice's own unless set
    pub pacers: usize,       // pacing sources, which every run sets
}

// A deck's whole context: the bench and its blocks.
#[derive(Serialize)]
pub struct Runs<'a, R: Serialize> {
    #[serde(flatten)]
    pub bench: &'a Bench,
    pub blocks: Vec<Block<R>>,
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct Setting {
    pub dl: f64,
    pub dvt: f64,
}

// A supply and temperature point of a session.
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct Place {
    pub vdd: f64,
    pub temperature: f64,
}

// The runs of one device setting at one point. Result lines carry both indices.
#[derive(Clone, Debug, Serialize)]
pub struct Block<R: Serialize> {
    pub setting: usize,
    pub dl: f64,
    pub dvt: f64,
    pub reset: bool, // the setting changes here, so the circuit is rebuilt
    pub point: usize,
    pub vdd: f64,
    pub temperature: f64,
    pub runs: Vec<R>,
}

// Blocks of (setting, point, runs), in session order. The setting is the outermost loop, so the
// blocks of one setting must follow each other.
pub fn blocks<R: Serialize>(settings: &[Setting], places: &[Place], parts: Vec<(usize, usize, Vec<R>)>) -> Result<Vec<Block<R>>> {
    let mut blocks: Vec<Block<R>> = Vec::new();
    let mut done: Vec<usize> = Vec::new();
    for (setting, point, runs) in parts {
        let devices = settings.get(setting).with_context(|| format!("no device setting {setting}"))?;
        let place = places.get(point).with_context(|| format!("no point {point}"))?;
        let reset = blocks.last().is_none_or(|last| last.setting != setting);
        if reset {
            if done.contains(&setting) {
                anyhow::bail!("setting {setting} comes back after another one; the setting is the outermost loop");
            }
            done.push(setting);
        }
        blocks.push(Block { setting, dl: devices.dl, dvt: devices.dvt, reset, point, vdd: place.vdd, temperature: place.temperature, runs });
    }
    Ok(blocks)
}

// One block a point, point p at setting p, for table sessions whose points each have their own setting.
pub fn point_blocks<R: Serialize>(settings: &[Setting], places: &[Place], runs: Vec<Vec<R>>) -> Result<Vec<Block<R>>> {
    if runs.len() != places.len() || settings.len() != places.len() {
        anyhow::bail!("{} run lists and {} settings for {} points", runs.len(), settings.len(), places.len());
    }
    blocks(settings, places, runs.into_iter().enumerate().map(|(p, runs)| (p, p, runs)).collect())
}
