use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

use super::ArcSensitivity;

// Gauss-Hermite weights of the nodes 0 and ±√3 for a standard normal, exact to degree 5.
const WEIGHT_OUTER: f64 = 1.0 / 6.0;
const WEIGHT_CENTRE: f64 = 2.0 / 3.0;

// Second differences and quadrature agree within this share of the quadrature's shift, or within
// the absolute floor, whichever is larger. A doubled shift lies outside, and so does one with D_LL
// of the wrong sign wherever |D_LL σ²| exceeds that allowance, as it does on the measured arcs.
pub const SHIFT_SHARE: f64 = 0.25;
pub const SHIFT_FLOOR: f64 = 0.02; // ps

// Each axis alone: ½D_LL σ²_L against the quadrature's ΔL nodes, and the same for ΔVt. The ΔL
// part is a fifth of the ΔVt part on the measured arcs, so a D_LL doubled or dropped moves the
// whole shift by less than its 25 % and is caught here.
pub const AXIS_SHARE: f64 = 0.1;

pub const MODEL_LENGTH: f64 = 130e-9; // m, the smallest length the kit states its model for
pub const CELL_LENGTH: f64 = 130e-9;  // m, every device of the built cells

// FIGURES

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Quadrature {
    pub mean: f64,  // ps, the expected delay under the rule
    pub shift: f64, // ps, mean less the nominal delay
    pub share: f64, // bound on |second-difference shift - shift| / |shift|
    pub floor: f64, // ps
    pub agrees: bool,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct AxisShifts {
    pub length: f64,    // ps, (D(+√3σ_L, 0) + D(-√3σ_L, 0) - 2D(0)) / 6
    pub threshold: f64, // ps, likewise along ΔVt
    pub length_agrees: bool,
    pub threshold_agrees: bool,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct ArcNonlinearity {
    pub arc: String,
    pub nominal: f64,          // ps
    pub second_length: f64,    // ps, D_LL σ_L²
    pub second_threshold: f64, // ps, D_VV σ_V²
    pub mean_shift: f64,       // ps, ½(D_LL σ_L² + D_VV σ_V²)
    pub one_sided_alpha: f64,  // ps/nm, (D(+h_L) - D(0)) / h_L
    pub one_sided_beta: f64,   // ps/mV
    pub plus: f64,             // ps, ΔL and ΔVt at +k σ together
    pub minus: f64,            // ps, at -k σ
    pub asymmetry: f64,        // (D(+k) - D(0)) / (D(0) - D(-k))
    pub linear: f64,           // ps, D(0) + k (α σ_L + β σ_V)
    pub linear_error: f64,     // ps, linear less D(+k)
    pub quadrature: Option<Quadrature>,
    #[serde(default)]
    pub axes: Option<AxisShifts>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct PointNonlinearity {
    pub point: String,
    pub k: f64,
    pub sigma_length: f64,    // nm
    pub sigma_threshold: f64, // mV
    pub below_range: Vec<String>, // settings whose length lies below the model's stated range
    pub cells: Vec<String>,       // whose arcs ran at ±kσ: the cells of the library
    pub arcs: Vec<ArcNonlinearity>,
}

// MEAN SHIFT

// ½(D_LL σ_L² + D_VV σ_V²) from second differences with steps of one σ.
pub fn second_differences(arc: &ArcSensitivity) -> (f64, f64, f64) {
    let d = &arc.delays;
    let length = d.length_up - 2.0 * d.nominal + d.length_down;
    let threshold = d.threshold_up - 2.0 * d.nominal + d.threshold_down;
    (length, threshold, 0.5 * (length + threshold))
}

// Expected delay over independent normal ΔL and ΔVt by the 3 x 3 rule.
pub fn quadrature_mean(grid: &[Vec<f64>]) -> Result<f64> {
    if grid.len() != 3 || grid.iter().any(|row| row.len() != 3) {
        bail!("the quadrature grid is not 3 x 3");
    }
    let weights = [WEIGHT_OUTER, WEIGHT_CENTRE, WEIGHT_OUTER];
    let mut mean = 0.0;
    for (i, row) in grid.iter().enumerate() {
        for (j, value) in row.iter().enumerate() {
            if !value.is_finite() {
                bail!("quadrature node ({i}, {j}) holds {value}");
            }
            mean += weights[i] * weights[j] * value;
        }
    }
    Ok(mean)
}

// The quadrature's shift and whether the second-difference shift agrees with it.
pub fn judge_shift(mean_shift: f64, nominal: f64, grid: &[Vec<f64>]) -> Result<Quadrature> {
    let mean = quadrature_mean(grid)?;
    let shift = mean - nominal;
    if !mean_shift.is_finite() || !nominal.is_finite() {
        bail!("the second-difference shift {mean_shift} or the nominal delay {nominal} is not a number");
    }
    let allowed = (SHIFT_SHARE * shift.abs()).max(SHIFT_FLOOR);
    Ok(Quadrature {
        mean,
        shift,
        share: SHIFT_SHARE,
        floor: SHIFT_FLOOR,
        agrees: (mean_shift - shift).abs() <= allowed,
    })
}

// Each axis's half second difference against the quadrature nodes on that axis, which equal
// ½D σ² exactly for a quadratic.
pub fn judge_axes(second_length: f64, second_threshold: f64, grid: &[Vec<f64>]) -> Result<AxisShifts> {
    quadrature_mean(grid)?;
    if !(second_length.is_finite() && second_threshold.is_finite()) {
        bail!("a second difference is not a number");
    }
    let length = (grid[2][1] + grid[0][1] - 2.0 * grid[1][1]) / 6.0;
    let threshold = (grid[1][2] + grid[1][0] - 2.0 * grid[1][1]) / 6.0;
    let agrees = |half: f64, axis: f64| (half - axis).abs() <= (AXIS_SHARE * axis.abs()).max(SHIFT_FLOOR);
    Ok(AxisShifts {
        length,
        threshold,
        length_agrees: agrees(0.5 * second_length, length),
        threshold_agrees: agrees(0.5 * second_threshold, threshold),
    })
}

// ±kσ

pub fn arc_nonlinearity(
    arc: &ArcSensitivity,
    k: f64,
    sigma_length: f64,
    sigma_threshold: f64,
    plus: f64,
    minus: f64,
) -> Result<ArcNonlinearity> {
    let (second_length, second_threshold, mean_shift) = second_differences(arc);
    let d = &arc.delays;
    let inputs = [k, sigma_length, sigma_threshold, plus, minus, mean_shift, arc.alpha, arc.beta];
    if inputs.iter().any(|value| !value.is_finite()) || !(sigma_length > 0.0 && sigma_threshold > 0.0) {
        bail!("{}: a delay, σ or k is not a finite number, or a σ is not positive", arc.label());
    }
    let below = d.nominal - minus;
    if below == 0.0 {
        bail!("{}: D(0) equals D(-k), the asymmetry is undefined", arc.label());
    }
    let linear = d.nominal + k * (arc.alpha * sigma_length + arc.beta * sigma_threshold);
    let (quadrature, axes) = match &arc.quadrature {
        Some(grid) => (
            Some(judge_shift(mean_shift, d.nominal, grid)?),
            Some(judge_axes(second_length, second_threshold, grid)?),
        ),
        None => (None, None),
    };
    Ok(ArcNonlinearity {
        arc: arc.label(),
        nominal: d.nominal,
        second_length,
        second_threshold,
        mean_shift,
        one_sided_alpha: (d.length_up - d.nominal) / sigma_length,
        one_sided_beta: (d.threshold_up - d.nominal) / sigma_threshold,
        plus,
        minus,
        asymmetry: (plus - d.nominal) / below,
        linear,
        linear_error: linear - plus,
        quadrature,
        axes,
    })
}

// Settings of the sessions whose device length lies below the model's stated range.
pub fn below_range(settings: &[(String, f64)]) -> Vec<String> {
    settings
        .iter()
        .filter(|(_, dl)| !(CELL_LENGTH + dl >= MODEL_LENGTH - 1e-15))
        .map(|(name, dl)| format!("{name} (L = {:.2} nm)", (CELL_LENGTH + dl) * 1e9))
        .collect()
}
