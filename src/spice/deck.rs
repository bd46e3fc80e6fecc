use anyhow::{Context, Result};
use minijinja::Environment;
use serde::Serialize;

// DECK TEMPLATES

const TEMPLATES: [(&str, &str); 10] = [
    ("bench.sp", include_str!("../../decks/bench.sp")),
    ("point.sp", include_str!("../../decks/point.sp")),
    ("delay.sp", include_str!("../../decks/delay.sp")),
    ("search.sp", include_str!("../../decks/search.sp")),
    ("bracket.sp", include_str!("../../decks/bracket.sp")),
    ("pass.sp", include_str!("../../decks/pass.sp")),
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
    pub vdd: f64,
    pub temperature: f64,
    pub settings: Vec<Setting>,
    pub abstol: Option<f64>,
    pub reltol: Option<f64>, // 1e-3 unless set
}

// A deck's whole context: the bench and the runs of its kind.
#[derive(Serialize)]
pub struct Runs<'a, R: Serialize> {
    #[serde(flatten)]
    pub bench: &'a Bench,
    pub runs: Vec<R>,
}

#[derive(Clone, Debug, Serialize)]
pub struct Setting {
    pub dl: f64,
    pub dvt: f64,
}
