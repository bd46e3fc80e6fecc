use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::Deserialize;

use super::bounds::{Bound, Parameter, Spread, Triplet};
use super::special::RandomPart;

// FILE LAYOUT

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawInput {
    parameter: Option<RawParameter>,
    length: Option<RawTriplet>,
    threshold: Option<RawTriplet>,
    path: Option<RawPath>,
    stage: Option<RawStage>,
    monte_carlo: Option<RawMonteCarlo>,
    #[serde(default)]
    curve: Vec<RawCurve>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTriplet {
    sigma_dd: f64,
    sigma_wds: RawSpread,
    sigma_wdr: RawSpread,
}

#[derive(Deserialize)]
#[serde(untagged)]
enum RawSpread {
    One(f64),
    Two([f64; 2]),
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawParameter {
    sigma_dd: f64,
    sigma_wds: RawSpread,
    sigma_wdr: RawSpread,
    p: u32,
    n: f64,
    k_t: Option<f64>,
    #[serde(default)]
    points: Vec<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawPath {
    p: u32,
    m: u32,
    n: Option<f64>,
    k_t: Option<f64>,
    target: f64,
    #[serde(default)]
    points: Vec<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawStage {
    alpha: f64,
    beta: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawMonteCarlo {
    dies: usize,
    sites: usize,
    seed: u64,
    loadings: Option<String>,
    grid: Option<usize>,
    correlation_length: Option<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCurve {
    bound: String,
    at: Vec<f64>,
}

// CHECKED INPUT

/// The variation of ΔL (nm) and ΔVt (mV) and the path model: no kit figure is built in.
#[derive(Clone, Debug, PartialEq)]
pub struct Variation {
    pub length: Triplet,
    pub threshold: Triplet,
    pub path: PathModel,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PathModel {
    pub p: u32,
    pub m: u32,
    pub n: Option<f64>, // critical paths on the die
    pub k_t: Option<f64>,
    pub target: f64,
    pub points: Vec<f64>, // τ in ps where the timing yield is printed
}

/// Stage sensitivities in ps/nm and ps/mV.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Stage {
    pub alpha: f64,
    pub beta: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ParametricCase {
    pub parameter: Parameter,
    pub points: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Loadings {
    Sphere,
    Spatial { grid: usize, correlation_length: f64 },
}

#[derive(Clone, Debug, PartialEq)]
pub struct MonteCarlo {
    pub dies: usize,
    pub sites: usize,
    pub seed: u64,
    pub loadings: Loadings,
}

/// Thresholds chosen before the run, where the named bound is about 0.1, 0.5 and 0.9.
#[derive(Clone, Debug, PartialEq)]
pub struct Curve {
    pub bound: Bound,
    pub at: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Model {
    Parametric(ParametricCase),
    Timing { variation: Variation, stage: Stage },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Input {
    pub model: Model,
    pub monte_carlo: Option<MonteCarlo>,
    pub curves: Vec<Curve>,
}

/// A variation input for the characterisation: [length], [threshold] and [path], with no stage,
/// whose sensitivities are measured.
pub fn read_variation(path: &Path) -> Result<Variation> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_variation(&text).with_context(|| format!("in variation input {}", path.display()))
}

pub fn parse_variation(text: &str) -> Result<Variation> {
    let raw: RawInput = toml::from_str(text)?;
    if raw.parameter.is_some() || raw.stage.is_some() || raw.monte_carlo.is_some() || !raw.curve.is_empty() {
        bail!("a variation input holds only [length], [threshold] and [path]; the stage is measured");
    }
    variation(raw.length, raw.threshold, raw.path)
}

pub fn read(path: &Path) -> Result<Input> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse(&text).with_context(|| format!("in {}", path.display()))
}

pub fn parse(text: &str) -> Result<Input> {
    if let Ok(table) = text.parse::<toml::Table>()
        && table.contains_key("setting")
        && !table.contains_key("stage")
    {
        bail!(
            "this is a variation input of a run configuration, which kalvt characterise and kalvt sensitivity read; \
             kalvt yield reads an engine input with [stage] or [parameter]"
        );
    }
    let raw: RawInput = toml::from_str(text)?;

    let model = match (raw.parameter, raw.stage) {
        (Some(parameter), None) => {
            if raw.length.is_some() || raw.threshold.is_some() || raw.path.is_some() {
                bail!("[parameter] cannot stand with [length], [threshold] or [path]");
            }
            Model::Parametric(parametric(parameter)?)
        }
        (None, Some(stage)) => Model::Timing {
            variation: variation(raw.length, raw.threshold, raw.path)?,
            stage: Stage { alpha: positive("stage.alpha", stage.alpha)?, beta: positive("stage.beta", stage.beta)? },
        },
        (Some(_), Some(_)) => bail!("[parameter] and [stage] cannot stand in one input"),
        (None, None) => bail!("the input needs [parameter], or [length], [threshold], [path] and [stage]"),
    };

    let monte_carlo = raw.monte_carlo.map(monte_carlo).transpose()?;
    if monte_carlo.is_some() && !matches!(model, Model::Parametric(_)) {
        bail!("[monte_carlo] needs [parameter]");
    }
    let curves = raw
        .curve
        .iter()
        .enumerate()
        .map(|(index, curve)| {
            let key = format!("curve[{index}]");
            let bound = Bound::parse(&curve.bound)
                .with_context(|| format!("{key}.bound: unknown form '{}'", curve.bound))?;
            if curve.at.is_empty() {
                bail!("{key}.at: no threshold given");
            }
            for &x in &curve.at {
                finite(&format!("{key}.at"), x)?;
            }
            Ok(Curve { bound, at: curve.at.clone() })
        })
        .collect::<Result<Vec<_>>>()?;
    if !curves.is_empty() && monte_carlo.is_none() {
        bail!("[[curve]] needs [monte_carlo]");
    }
    if monte_carlo.is_some() && curves.is_empty() {
        bail!("[monte_carlo] judges no [[curve]]");
    }
    if let Model::Parametric(case) = &model {
        for (index, curve) in curves.iter().enumerate() {
            if !Bound::applicable(&case.parameter).contains(&curve.bound) {
                bail!("curve[{index}].bound: {} does not hold for this parameter", curve.bound.key());
            }
        }
    }
    Ok(Input { model, monte_carlo, curves })
}

fn parametric(raw: RawParameter) -> Result<ParametricCase> {
    let triplet = triplet("parameter", raw.sigma_dd, &raw.sigma_wds, &raw.sigma_wdr)?;
    let p = at_least_one("parameter.p", raw.p)?;
    let n = count("parameter.n", raw.n)?;
    let k_t = raw.k_t.map(|k_t| positive("parameter.k_t", k_t)).transpose()?;
    for &x in &raw.points {
        finite("parameter.points", x)?;
    }
    Ok(ParametricCase {
        parameter: Parameter { triplet, p, n: Some(n), random: RandomPart::from_truncation(k_t) },
        points: raw.points,
    })
}

fn variation(length: Option<RawTriplet>, threshold: Option<RawTriplet>, path: Option<RawPath>) -> Result<Variation> {
    let length = length.context("missing [length]")?;
    let threshold = threshold.context("missing [threshold]")?;
    let path = path.context("missing [path]")?;

    let k_t = path.k_t.map(|k_t| positive("path.k_t", k_t)).transpose()?;
    let n = path.n.map(|n| count("path.n", n)).transpose()?;
    if n.is_none() && k_t.is_none() {
        bail!("path.n: missing; only a truncated random part (path.k_t) gives a bound free of n");
    }
    if !(path.target > 0.0 && path.target < 1.0) {
        bail!("path.target: {} is not a yield between 0 and 1", path.target);
    }
    for &tau in &path.points {
        finite("path.points", tau)?;
    }
    Ok(Variation {
        length: triplet("length", length.sigma_dd, &length.sigma_wds, &length.sigma_wdr)?,
        threshold: triplet("threshold", threshold.sigma_dd, &threshold.sigma_wds, &threshold.sigma_wdr)?,
        path: PathModel {
            p: at_least_one("path.p", path.p)?,
            m: at_least_one("path.m", path.m)?,
            n,
            k_t,
            target: path.target,
            points: path.points,
        },
    })
}

fn monte_carlo(raw: RawMonteCarlo) -> Result<MonteCarlo> {
    if raw.dies == 0 {
        bail!("monte_carlo.dies: must be at least 1");
    }
    if raw.sites == 0 {
        bail!("monte_carlo.sites: must be at least 1");
    }
    let loadings = match raw.loadings.as_deref().unwrap_or("sphere") {
        "sphere" => {
            if raw.grid.is_some() || raw.correlation_length.is_some() {
                bail!("monte_carlo.grid and monte_carlo.correlation_length belong to spatial loadings");
            }
            Loadings::Sphere
        }
        "spatial" => {
            let grid = raw.grid.context("monte_carlo.grid: missing for spatial loadings")?;
            let correlation_length = positive(
                "monte_carlo.correlation_length",
                raw.correlation_length.context("monte_carlo.correlation_length: missing for spatial loadings")?,
            )?;
            if grid * grid != raw.sites {
                bail!("monte_carlo.sites: {} is not grid² = {}", raw.sites, grid * grid);
            }
            Loadings::Spatial { grid, correlation_length }
        }
        other => bail!("monte_carlo.loadings: unknown kind '{other}' (sphere or spatial)"),
    };
    Ok(MonteCarlo { dies: raw.dies, sites: raw.sites, seed: raw.seed, loadings })
}

// VALUE CHECKS

fn triplet(table: &str, dd: f64, wds: &RawSpread, wdr: &RawSpread) -> Result<Triplet> {
    Ok(Triplet {
        dd: positive(&format!("{table}.sigma_dd"), dd)?,
        wds: spread(&format!("{table}.sigma_wds"), wds)?,
        wdr: spread(&format!("{table}.sigma_wdr"), wdr)?,
    })
}

fn spread(key: &str, raw: &RawSpread) -> Result<Spread> {
    Ok(match *raw {
        RawSpread::One(sigma) => Spread::single(positive(key, sigma)?),
        RawSpread::Two([a, b]) => Spread::new(positive(key, a)?, positive(key, b)?),
    })
}

fn finite(key: &str, value: f64) -> Result<f64> {
    if !value.is_finite() {
        bail!("{key}: {value} is not a finite number");
    }
    Ok(value)
}

fn positive(key: &str, value: f64) -> Result<f64> {
    if !(finite(key, value)? > 0.0) {
        bail!("{key}: {value} must be positive");
    }
    Ok(value)
}

fn at_least_one(key: &str, value: u32) -> Result<u32> {
    if value == 0 {
        bail!("{key}: must be at least 1");
    }
    Ok(value)
}

fn count(key: &str, value: f64) -> Result<f64> {
    if !(finite(key, value)? >= 1.0) {
        bail!("{key}: {value} must be at least 1");
    }
    Ok(value)
}
