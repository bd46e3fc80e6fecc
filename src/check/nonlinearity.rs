use anyhow::{Context, Result, bail};

use crate::variation::nonlinearity::{AXIS_SHARE, PointNonlinearity, SHIFT_FLOOR, SHIFT_SHARE, judge_axes, judge_shift, second_differences};
use crate::variation::{PointSensitivity, nonlinearity_path, read_json, sensitivity_path};

// CHECK
// The mean shift of the quadrature arcs against the 3 x 3 rule, and every arc's α and β against
// one-sided differences, which differ from the central ones by the curvature only.

pub const ONE_SIDED_SHARE: f64 = 0.2;

pub fn failures(sensitivity: &PointSensitivity, figures: &PointNonlinearity) -> Result<Vec<String>> {
    if sensitivity.point != figures.point {
        bail!("sensitivities of {} and nonlinearity of {}", sensitivity.point, figures.point);
    }
    if sensitivity.arcs.is_empty() {
        bail!("point {}: no delay arc", sensitivity.point);
    }
    let mut failures = Vec::new();
    let same = |a: f64, b: f64| (a - b).abs() <= 1e-9 * a.abs().max(b.abs());
    if !same(sensitivity.sigma_length, figures.sigma_length) || !same(sensitivity.sigma_threshold, figures.sigma_threshold) {
        failures.push(format!("point {}: the nonlinearity figures were taken with other σ than the sensitivities", figures.point));
    }
    // the ±kσ runs cover the cells of the library, the sensitivities every cell that sets k
    if figures.cells.is_empty() {
        bail!("point {}: the nonlinearity figures name no cell", figures.point);
    }
    for cell in &figures.cells {
        if !sensitivity.arcs.iter().any(|arc| arc.cell == *cell) {
            failures.push(format!("point {}: cell {cell} of the nonlinearity figures has no sensitivity", figures.point));
        }
    }
    let covered = sensitivity.arcs.iter().filter(|arc| figures.cells.contains(&arc.cell)).count();
    if figures.arcs.len() != covered {
        failures.push(format!("point {}: {} nonlinearity arcs against {covered} sensitivities of its cells", figures.point, figures.arcs.len()));
    }
    let mut quadratures = 0;
    for arc in &sensitivity.arcs {
        let label = arc.label();
        let (second_length, second_threshold, mean_shift) = second_differences(arc);
        let one_sided_alpha = (arc.delays.length_up - arc.delays.nominal) / sensitivity.sigma_length;
        let one_sided_beta = (arc.delays.threshold_up - arc.delays.nominal) / sensitivity.sigma_threshold;
        for (name, central, one_sided) in [("α", arc.alpha, one_sided_alpha), ("β", arc.beta, one_sided_beta)] {
            if !((one_sided - central).abs() <= ONE_SIDED_SHARE * central.abs()) {
                failures.push(format!(
                    "{label}: {name} {central:.4} against the one-sided {one_sided:.4}, more than {:.0} % apart",
                    ONE_SIDED_SHARE * 100.0
                ));
            }
        }
        if !figures.cells.contains(&arc.cell) {
            if arc.quadrature.is_some() {
                failures.push(format!("{label}: the quadrature arc's cell has no nonlinearity figures"));
            }
            continue;
        }
        let figure = figures
            .arcs
            .iter()
            .find(|figure| figure.arc == label)
            .with_context(|| format!("{label} has no nonlinearity figures"))?;
        if let Some(grid) = &arc.quadrature {
            quadratures += 1;
            let judged = judge_shift(mean_shift, arc.delays.nominal, grid)?;
            if !judged.agrees {
                failures.push(format!(
                    "{label}: mean shift {mean_shift:.4} ps from second differences against {:.4} ps by quadrature, beyond {:.0} % or {SHIFT_FLOOR} ps",
                    judged.shift,
                    SHIFT_SHARE * 100.0
                ));
            }
            let axes = judge_axes(second_length, second_threshold, grid)?;
            for (name, half, axis, agrees) in [
                ("ΔL", 0.5 * second_length, axes.length, axes.length_agrees),
                ("ΔVt", 0.5 * second_threshold, axes.threshold, axes.threshold_agrees),
            ] {
                if !agrees {
                    failures.push(format!(
                        "{label}: {name} part of the shift {half:.4} ps from second differences against {axis:.4} ps by quadrature, beyond {:.0} % or {SHIFT_FLOOR} ps",
                        AXIS_SHARE * 100.0
                    ));
                }
            }
            if (figure.mean_shift - mean_shift).abs() > 1e-9 {
                failures.push(format!("{label}: the written mean shift {} is not that of the delays, {mean_shift}", figure.mean_shift));
            }
        }
    }
    if quadratures == 0 {
        failures.push(format!("point {}: no arc was checked by quadrature", sensitivity.point));
    }
    Ok(failures)
}

pub fn run(build: &std::path::Path, point: &str) -> Result<()> {
    let sensitivity: PointSensitivity = read_json(&sensitivity_path(build, point))?;
    let figures: PointNonlinearity = read_json(&nonlinearity_path(build, point))?;
    for arc in &figures.arcs {
        println!(
            "{:36} shift {:7.3} ps{}  asymmetry {:.3}  linear {:8.2} ps against {:8.2} ps",
            arc.arc,
            arc.mean_shift,
            match &arc.quadrature {
                Some(quadrature) => format!(" (quadrature {:7.3} ps)", quadrature.shift),
                None => String::new(),
            },
            arc.asymmetry,
            arc.linear,
            arc.plus
        );
    }
    for setting in &figures.below_range {
        println!("outside the model's stated range: {setting}");
    }
    let failures = failures(&sensitivity, &figures)?;
    if !failures.is_empty() {
        for failure in &failures {
            println!("FAIL {failure}");
        }
        bail!("{} of the nonlinearity checks failed at {point}", failures.len());
    }
    println!("nonlinearity checks at {point}: pass");
    Ok(())
}
