use std::collections::BTreeMap;
use std::path::Path;

use anyhow::Result;
use serde::Serialize;

use super::bounds::{
    Bound, Parameter, Triplet, equal_free_general, equal_free_p1, equal_general, equal_p1, parametric_yield,
    timing_free_general, timing_free_p1,
};
use super::input::{self, Curve, Model, MonteCarlo, ParametricCase, Stage, Variation};
use super::monte_carlo::{Judgement, die_values, judge, passing};
use super::special::RandomPart;
use super::timing::{Setting, path_parameter, setting};

// REPORT

#[derive(Serialize)]
pub struct Name {
    pub ours: &'static str,
    pub paper: &'static str,
    pub meaning: &'static str,
}

pub const NAMES: [Name; 2] = [
    Name { ours: "k", paper: "δ", meaning: "device setting, ΔL = k σ_L and ΔVt = k σ_V" },
    Name { ours: "k_t", paper: "k", meaning: "truncation of the random part at ±k_t σ_wdr, of the path in a timing input" },
];

/// Each expression's value at one point, by the paper's equation numbers.
pub type Values = BTreeMap<&'static str, f64>;

#[derive(Serialize)]
pub struct Point {
    pub at: f64,
    pub values: Values,
}

#[derive(Serialize)]
pub struct ParametricReport {
    pub triplet: Triplet,
    pub p: u32,
    pub n: Option<f64>,
    pub k_t: Option<f64>,
    pub points: Vec<Point>,
}

#[derive(Serialize)]
pub struct TimingReport {
    pub alpha: f64,
    pub beta: f64,
    pub p: u32,
    pub m: u32,
    pub n: Option<f64>,
    pub k_t: Option<f64>,
    pub target: f64,
    pub setting: Setting,
    pub points: Vec<Point>,
}

#[derive(Serialize)]
pub struct CurveReport {
    pub bound: Bound,
    pub judgements: Vec<Judgement>,
    pub pass: bool,
}

#[derive(Serialize)]
pub struct MonteCarloReport {
    pub dies: usize,
    pub sites: usize,
    pub seed: u64,
    pub curves: Vec<CurveReport>,
    pub pass: bool,
}

#[derive(Serialize)]
pub struct Report {
    pub input: String,
    pub names: &'static [Name],
    pub parametric: Option<ParametricReport>,
    pub timing: Option<TimingReport>,
    pub monte_carlo: Option<MonteCarloReport>,
}

// EVALUATION

fn truncation(random: RandomPart) -> Option<f64> {
    match random {
        RandomPart::Truncated(k_t) => Some(k_t),
        RandomPart::Normal => None,
    }
}

/// Every form that holds for the parameter at x, and the paper's equal-variance forms in x/σ
/// where the three parts share one σ.
pub fn parametric_values(parameter: &Parameter, x: f64) -> Result<Values> {
    let mut values = Values::new();
    for bound in Bound::applicable(parameter) {
        values.insert(bound.key(), parametric_yield(parameter, bound, x)?);
    }
    if let Some(sigma) = parameter.triplet.common() {
        let scaled = x / sigma;
        if let Some(n) = parameter.n {
            if parameter.p == 1 {
                values.insert("eq21_22", equal_p1(scaled, n, parameter.random)?);
            }
            values.insert("eq36", equal_general(scaled, n, parameter.p, parameter.random)?);
        }
        if let Some(k_t) = truncation(parameter.random) {
            if parameter.p == 1 {
                values.insert("eq37", equal_free_p1(scaled, k_t)?);
            }
            values.insert("eq38", equal_free_general(scaled, k_t, parameter.p)?);
        }
    }
    Ok(values)
}

/// Whether every part of ΔL and of ΔVt is one σ, the three-way split of the paper's Section 6.
fn equal_split(variation: &Variation) -> bool {
    let split = |triplet: &Triplet| triplet.common().is_some();
    split(&variation.length) && split(&variation.threshold)
}

pub fn timing_values(variation: &Variation, stage: Stage, tau: f64) -> Result<Values> {
    let parameter = path_parameter(variation, stage);
    let mut values = parametric_values(&parameter, tau)?;
    // The parametric illustrations are left out even where a path of one stage shares one σ.
    for key in ["eq21_22", "eq36", "eq37", "eq38"] {
        values.remove(key);
    }
    if let (true, Some(k_t)) = (equal_split(variation), variation.path.k_t) {
        let scaled = tau / parameter.triplet.dd;
        let m = variation.path.m;
        if variation.path.p == 1 {
            values.insert("eq52", timing_free_p1(scaled, k_t, m)?);
        }
        values.insert("eq53", timing_free_general(scaled, k_t, m, variation.path.p)?);
    }
    Ok(values)
}

pub fn monte_carlo_report(parameter: &Parameter, monte_carlo: &MonteCarlo, curves: &[Curve]) -> Result<MonteCarloReport> {
    let values = die_values(parameter, monte_carlo)?;
    let curves = curves
        .iter()
        .map(|curve| {
            let judgements = curve
                .at
                .iter()
                .map(|&x| judge(x, parametric_yield(parameter, curve.bound, x)?, passing(&values, x), values.len()))
                .collect::<Result<Vec<_>>>()?;
            let pass = judgements.iter().all(|judgement| judgement.pass);
            Ok(CurveReport { bound: curve.bound, judgements, pass })
        })
        .collect::<Result<Vec<_>>>()?;
    let pass = curves.iter().all(|curve| curve.pass);
    Ok(MonteCarloReport { dies: monte_carlo.dies, sites: monte_carlo.sites, seed: monte_carlo.seed, curves, pass })
}

pub fn evaluate(path: &Path) -> Result<Report> {
    let input = input::read(path)?;
    let mut report =
        Report { input: path.display().to_string(), names: &NAMES, parametric: None, timing: None, monte_carlo: None };

    match &input.model {
        Model::Parametric(ParametricCase { parameter, points }) => {
            let points = points
                .iter()
                .map(|&x| Ok(Point { at: x, values: parametric_values(parameter, x)? }))
                .collect::<Result<Vec<_>>>()?;
            report.parametric = Some(ParametricReport {
                triplet: parameter.triplet,
                p: parameter.p,
                n: parameter.n,
                k_t: truncation(parameter.random),
                points,
            });
            if let Some(monte_carlo) = &input.monte_carlo {
                report.monte_carlo = Some(monte_carlo_report(parameter, monte_carlo, &input.curves)?);
            }
        }
        Model::Timing { variation, stage } => {
            let setting = setting(variation, *stage)?;
            let points = variation
                .path
                .points
                .iter()
                .map(|&tau| Ok(Point { at: tau, values: timing_values(variation, *stage, tau)? }))
                .collect::<Result<Vec<_>>>()?;
            report.timing = Some(TimingReport {
                alpha: stage.alpha,
                beta: stage.beta,
                p: variation.path.p,
                m: variation.path.m,
                n: variation.path.n,
                k_t: variation.path.k_t,
                target: variation.path.target,
                setting,
                points,
            });
        }
    }
    Ok(report)
}

// TABLE

fn spread(spread: super::bounds::Spread) -> String {
    if spread.least == spread.greatest {
        format!("{:.6}", spread.least)
    } else {
        format!("{:.6} to {:.6}", spread.least, spread.greatest)
    }
}

fn triplet_line(label: &str, triplet: &Triplet) -> String {
    format!("{label:<22} σ_dd {:.6}  σ_wds {}  σ_wdr {}\n", triplet.dd, spread(triplet.wds), spread(triplet.wdr))
}

fn points_table(heading: &str, points: &[Point]) -> String {
    let mut keys: Vec<&str> = points.iter().flat_map(|point| point.values.keys().copied()).collect();
    keys.sort();
    keys.dedup();
    let mut text = format!("{heading:>12}");
    for key in &keys {
        text += &format!(" {key:>14}");
    }
    text += "\n";
    for point in points {
        text += &format!("{:>12.6}", point.at);
        for key in &keys {
            match point.values.get(key) {
                Some(value) => text += &format!(" {value:>14.10}"),
                None => text += &format!(" {:>14}", "-"),
            }
        }
        text += "\n";
    }
    text
}

pub fn table(report: &Report) -> String {
    let mut text = format!("input {}\n", report.input);
    for name in report.names {
        text += &format!("our {} is the paper's {}: {}\n", name.ours, name.paper, name.meaning);
    }
    if let Some(parametric) = &report.parametric {
        text += &triplet_line("parameter", &parametric.triplet);
        text += &format!("p {}  n {}  k_t {}\n", parametric.p, optional(parametric.n), optional(parametric.k_t));
        if !parametric.points.is_empty() {
            text += &points_table("x", &parametric.points);
        }
    }
    if let Some(timing) = &report.timing {
        let setting = &timing.setting;
        text += &format!("alpha {} ps/nm  beta {} ps/mV\n", timing.alpha, timing.beta);
        text += &triplet_line("stage delay (ps)", &setting.stage);
        text += &triplet_line("path delay (ps)", &setting.path);
        text += &format!(
            "p {}  m {}  n {}  k_t {}  target Y {}\n",
            timing.p,
            timing.m,
            optional(timing.n),
            optional(timing.k_t),
            timing.target
        );
        text += &format!("bound           {}\n", setting.bound.key());
        text += &format!("tau             {:.6} ps ({:.6} σ_dd of the path)\n", setting.tau, setting.tau_over_sigma_dd);
        text += &format!("k               {:.6}\n", setting.k);
        text += &format!(
            "setting         ΔL {:.6} nm (σ_L {:.6})  ΔVt {:.6} mV (σ_V {:.6})\n",
            setting.delta_length, setting.sigma_length, setting.delta_threshold, setting.sigma_threshold
        );
        if !timing.points.is_empty() {
            text += &points_table("tau (ps)", &timing.points);
        }
    }
    if let Some(monte_carlo) = &report.monte_carlo {
        text += &format!("Monte Carlo: {} dies, {} sites, seed {}\n", monte_carlo.dies, monte_carlo.sites, monte_carlo.seed);
        text += &format!(
            "{:>10} {:>10} {:>12} {:>12} {:>10} {:>10} {:>12} {:>5}\n",
            "bound", "x", "bound Y", "sampled Y", "failures", "expected", "excess (σ)", "pass"
        );
        for curve in &monte_carlo.curves {
            for judgement in &curve.judgements {
                text += &format!(
                    "{:>10} {:>10.4} {:>12.8} {:>12.8} {:>10} {:>10.2} {:>12.3} {:>5}\n",
                    curve.bound.key(),
                    judgement.x,
                    judgement.bound,
                    judgement.sampled,
                    judgement.failures,
                    judgement.expected_failures,
                    judgement.excess_in_sigma,
                    if judgement.pass { "yes" } else { "NO" }
                );
            }
        }
        text += &format!("Monte Carlo {}\n", if monte_carlo.pass { "PASS" } else { "FAIL" });
    }
    text
}

fn optional(value: Option<f64>) -> String {
    value.map_or_else(|| "-".to_string(), |value| format!("{value}"))
}

/// `kalvt yield`: prints the table, writes JSON where asked, and fails when a Monte Carlo curve
/// does not pass.
pub fn run(path: &Path, json: Option<&Path>) -> Result<()> {
    let report = evaluate(path)?;
    print!("{}", table(&report));
    if let Some(json) = json {
        let text = serde_json::to_string_pretty(&report)?;
        crate::files::write_whole(json, text + "\n")?;
    }
    if let Some(monte_carlo) = &report.monte_carlo {
        if !monte_carlo.pass {
            anyhow::bail!("a bound exceeds the sampled yield by more than three binomial σ");
        }
    }
    Ok(())
}
