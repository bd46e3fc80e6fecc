use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::config::Config;
use crate::yield_model::input::{Stage, Variation};
use crate::yield_model::timing;

use super::{ArcSetting, PointSensitivity, PointSetting, YieldInput, read_json, read_yield_input, sensitivity_path};

// LIBRARY SETTING
// k of every delay arc from |α| and |β|, and the largest of them for the library. The signs are
// judged by the sign check alone.

pub fn arc_setting(variation: &Variation, label: &str, alpha: f64, beta: f64) -> Result<ArcSetting> {
    if !(alpha.is_finite() && beta.is_finite()) {
        bail!("{label}: α {alpha} or β {beta} is not a number");
    }
    let sigma_length = variation.length.total();
    let sigma_threshold = variation.threshold.total();
    if alpha.abs() * sigma_length + beta.abs() * sigma_threshold == 0.0 {
        bail!("{label}: the delay moves with neither ΔL nor ΔVt, so no setting meets the target");
    }
    let found = timing::setting(variation, Stage { alpha, beta }).with_context(|| format!("setting of {label}"))?;
    Ok(ArcSetting {
        arc: label.to_string(),
        alpha,
        beta,
        bound: found.bound,
        stage: found.stage,
        path: found.path,
        tau: found.tau,
        k: found.k,
    })
}

pub fn point_setting(variation: &Variation, variation_name: &str, sensitivity: &PointSensitivity) -> Result<PointSetting> {
    let sigma_length = variation.length.total();
    let sigma_threshold = variation.threshold.total();
    let steps_agree = |used: f64, total: f64| (used / total - 1.0).abs() < 1e-9;
    if !steps_agree(sensitivity.sigma_length, sigma_length) || !steps_agree(sensitivity.sigma_threshold, sigma_threshold) {
        bail!(
            "point {}: sensitivities were taken with steps {} nm and {} mV, but the variation input gives σ_L {sigma_length} nm and σ_V {sigma_threshold} mV",
            sensitivity.point,
            sensitivity.sigma_length,
            sensitivity.sigma_threshold
        );
    }
    if sensitivity.arcs.is_empty() {
        bail!("point {}: no delay arc to set k by", sensitivity.point);
    }

    let arcs = sensitivity
        .arcs
        .iter()
        .map(|arc| arc_setting(variation, &arc.label(), arc.alpha, arc.beta))
        .collect::<Result<Vec<_>>>()
        .with_context(|| format!("point {}", sensitivity.point))?;
    let largest = largest(&arcs)?;
    let (k, arc) = (largest.k, largest.arc.clone());
    Ok(PointSetting {
        point: sensitivity.point.clone(),
        variation: variation_name.to_string(),
        sigma_length,
        sigma_threshold,
        arcs,
        k,
        arc,
        dl: k * sigma_length * 1e-9,
        dvt: k * sigma_threshold * 1e-3,
    })
}

// The setting of a point from the delay arcs of the yield input's cells, each of them and no
// other, so that it does not depend on the cells that a configuration characterises.
pub fn setting_of(input: &YieldInput, variation_name: &str, sensitivity: &PointSensitivity) -> Result<PointSetting> {
    for cell in &input.cells {
        if !sensitivity.arcs.iter().any(|arc| arc.cell == *cell) {
            bail!("point {}: no delay arc of {cell}, which is one of the cells that set k", sensitivity.point);
        }
    }
    if let Some(arc) = sensitivity.arcs.iter().find(|arc| !input.cells.contains(&arc.cell)) {
        bail!("point {}: {} is not an arc of the cells that set k ({})", sensitivity.point, arc.label(), input.cells.join(", "));
    }
    point_setting(&input.variation, variation_name, sensitivity)
}

// The setting of a point from the sensitivities stored under build/, with the configuration's
// variation input.
pub fn stored_setting(config: &Config, build: &Path, point: &str) -> Result<PointSetting> {
    let yield_config = config.yield_setting.as_ref().context("a yield point needs [yield]")?;
    let input = read_yield_input(Path::new(&yield_config.variation))?;
    let sensitivity: PointSensitivity = read_json(&sensitivity_path(build, point))?;
    if sensitivity.point != point {
        bail!("{} holds the sensitivities of point {}, not {point}", sensitivity_path(build, point).display(), sensitivity.point);
    }
    setting_of(&input, &yield_config.variation, &sensitivity)
}

// The arc with the largest k; the first of equal ones.
pub fn largest(arcs: &[ArcSetting]) -> Result<&ArcSetting> {
    let mut best = arcs.first().context("no arc to take the largest k of")?;
    for arc in &arcs[1..] {
        if arc.k > best.k {
            best = arc;
        }
    }
    Ok(best)
}
