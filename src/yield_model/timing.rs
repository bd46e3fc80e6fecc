use anyhow::{Result, bail};
use serde::Serialize;

use super::bounds::{Bound, Parameter, Spread, Triplet, parametric_yield};
use super::input::{Stage, Variation};
use super::special::RandomPart;

const BRACKET_LOW: f64 = -10.0; // in units of the path's total σ
const BRACKET_HIGH: f64 = 60.0;
const BISECTION_TOLERANCE: f64 = 1e-9;
const BISECTION_STEPS: usize = 100;
const TARGET_FLOOR: f64 = 1e-10; // smallest 1 - Y that the bounds resolve

// STAGE AND PATH TRIPLETS

/// Stage delay triplet of Section 5.1: σ²_D = α²σ²_L + β²σ²_V for each part, each end of a
/// spread taken from the same ends of ΔL and ΔVt.
pub fn stage_triplet(variation: &Variation, stage: Stage) -> Triplet {
    let (alpha, beta) = (stage.alpha.abs(), stage.beta.abs());
    let combine = |l: f64, v: f64| (alpha * alpha * l * l + beta * beta * v * v).sqrt();
    let (length, threshold) = (variation.length, variation.threshold);
    Triplet {
        dd: combine(length.dd, threshold.dd),
        wds: Spread::new(
            combine(length.wds.least, threshold.wds.least),
            combine(length.wds.greatest, threshold.wds.greatest),
        ),
        wdr: Spread::new(
            combine(length.wdr.least, threshold.wdr.least),
            combine(length.wdr.greatest, threshold.wdr.greatest),
        ),
    }
}

/// Path of m stages, Section 5.2: σ_dd and σ_wds grow as m, σ_wdr as √m.
pub fn path_triplet(stage: &Triplet, m: u32) -> Triplet {
    let m = f64::from(m);
    Triplet { dd: stage.dd * m, wds: stage.wds.scaled(m), wdr: stage.wdr.scaled(m.sqrt()) }
}

/// The path delay as a parameter of the parametric yield model, with n critical paths and the
/// truncation applied to the path's random part.
pub fn path_parameter(variation: &Variation, stage: Stage) -> Parameter {
    Parameter {
        triplet: path_triplet(&stage_triplet(variation, stage), variation.path.m),
        p: variation.path.p,
        n: variation.path.n,
        random: RandomPart::from_truncation(variation.path.k_t),
    }
}

/// The bound that sets τ: with a truncation the n-free form, which is the limit of the form in
/// Φ_tⁿ as n grows, so that an undercounted n cannot lower the setting; without one the form in
/// Φⁿ. The p = 1 forms at p = 1.
pub fn setting_bound(parameter: &Parameter) -> Bound {
    match (matches!(parameter.random, RandomPart::Truncated(_)), parameter.p == 1) {
        (false, true) => Bound::P1,
        (false, false) => Bound::General,
        (true, true) => Bound::FreeP1,
        (true, false) => Bound::FreeGeneral,
    }
}

// INVERSION

/// τ with Y_T(τ) = target, (48), by bisection on [-10σ, 60σ] of the path's total σ. A target
/// outside the bound's values on the bracket is an error, never a clamp.
pub fn invert(parameter: &Parameter, bound: Bound, target: f64) -> Result<f64> {
    if !(target > 0.0 && target < 1.0) {
        bail!("target yield {target} is not between 0 and 1");
    }
    let sigma = parameter.triplet.total();
    let (mut low, mut high) = (BRACKET_LOW * sigma, BRACKET_HIGH * sigma);

    if 1.0 - target < TARGET_FLOOR {
        bail!("target yield {target:e} leaves less than {TARGET_FLOOR:e} to fail, below the quadrature's resolution");
    }
    let top = parametric_yield(parameter, bound, high)?;
    if top < target {
        bail!(
            "target yield {target} is above the reach of {}: 1 - Y = {:.3e} at the bracket's top, {BRACKET_HIGH}σ",
            bound.key(),
            1.0 - top
        );
    }
    let bottom = parametric_yield(parameter, bound, low)?;
    if bottom > target {
        bail!("target yield {target:e} is below {}: Y = {bottom:.3e} at the bracket's bottom, {BRACKET_LOW}σ", bound.key());
    }

    for _ in 0..BISECTION_STEPS {
        if high - low <= BISECTION_TOLERANCE * sigma {
            return Ok(0.5 * (low + high));
        }
        let middle = 0.5 * (low + high);
        if parametric_yield(parameter, bound, middle)? < target {
            low = middle;
        } else {
            high = middle;
        }
    }
    bail!("bisection for τ did not close to {BISECTION_TOLERANCE:e}σ in {BISECTION_STEPS} steps")
}

// SETTING

#[derive(Clone, Debug, Serialize)]
pub struct Setting {
    pub bound: Bound,
    pub stage: Triplet,
    pub path: Triplet,
    pub tau: f64,
    pub tau_over_sigma_dd: f64, // the paper's σ of Section 6 is the path's σ_dd
    pub sigma_length: f64,
    pub sigma_threshold: f64,
    pub k: f64,
    pub delta_length: f64,
    pub delta_threshold: f64,
}

/// (51): k = τ / (m (|α| σ_L + |β| σ_V)), the same multiple of σ for ΔL and ΔVt.
pub fn setting_multiple(tau: f64, m: u32, stage: Stage, sigma_length: f64, sigma_threshold: f64) -> f64 {
    tau / (f64::from(m) * (stage.alpha.abs() * sigma_length + stage.beta.abs() * sigma_threshold))
}

pub fn setting(variation: &Variation, stage: Stage) -> Result<Setting> {
    let stage_triplet = stage_triplet(variation, stage);
    let parameter = path_parameter(variation, stage);
    let bound = setting_bound(&parameter);
    let tau = invert(&parameter, bound, variation.path.target)?;
    let sigma_length = variation.length.total();
    let sigma_threshold = variation.threshold.total();
    let k = setting_multiple(tau, variation.path.m, stage, sigma_length, sigma_threshold);
    Ok(Setting {
        bound,
        stage: stage_triplet,
        path: parameter.triplet,
        tau,
        tau_over_sigma_dd: tau / parameter.triplet.dd,
        sigma_length,
        sigma_threshold,
        k,
        delta_length: k * sigma_length,
        delta_threshold: k * sigma_threshold,
    })
}
