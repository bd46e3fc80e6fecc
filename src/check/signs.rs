use std::fmt::Write;
use std::path::Path;

use anyhow::{Result, bail};

use crate::liberty::writer::format_number;
use crate::variation::{PointSensitivity, read_json};

// SIGN CHECK
// Kept apart from the setting, which takes |α| and |β|.

/// One line for each arc whose α or β is not a positive finite number, or one line for a point
/// without arcs.
pub fn failures(sensitivity: &PointSensitivity) -> Vec<String> {
    if sensitivity.arcs.is_empty() {
        return vec![format!("point {} has no delay arc", sensitivity.point)];
    }
    let mut failures = Vec::new();
    for arc in &sensitivity.arcs {
        let mut problems = Vec::new();
        for (symbol, value, unit) in [("α", arc.alpha, "ps/nm"), ("β", arc.beta, "ps/mV")] {
            if !value.is_finite() {
                problems.push(format!(
                    "{symbol} {} {unit} is not a finite number",
                    number(value)
                ));
            } else if value <= 0.0 {
                problems.push(format!("{symbol} {} {unit} is not positive", number(value)));
            }
        }
        if !problems.is_empty() {
            failures.push(format!("{}: {}", arc.label(), problems.join(", ")));
        }
    }
    failures
}

pub fn render(sensitivity: &PointSensitivity) -> String {
    let width = sensitivity
        .arcs
        .iter()
        .map(|arc| arc.label().len())
        .max()
        .unwrap_or(0);
    let mut out = String::new();
    for arc in &sensitivity.arcs {
        writeln!(
            out,
            "{:width$}  α {} ps/nm  β {} ps/mV",
            arc.label(),
            number(arc.alpha),
            number(arc.beta)
        )
        .unwrap();
    }
    out
}

// The Liberty number format panics on NaN and infinity, which this check must report.
fn number(value: f64) -> String {
    if value.is_finite() {
        format_number(value)
    } else {
        value.to_string()
    }
}

// COMMAND

pub fn run(path: &Path) -> Result<()> {
    let sensitivity: PointSensitivity = read_json(path)?;
    print!("{}", render(&sensitivity));

    let failures = failures(&sensitivity);
    if sensitivity.arcs.is_empty() {
        bail!("{}: {}", path.display(), failures.join(", "));
    }
    if !failures.is_empty() {
        bail!(
            "{}: {} of {} delay arcs of point {} have an α or β that is not positive:\n  {}",
            path.display(),
            failures.len(),
            sensitivity.arcs.len(),
            sensitivity.point,
            failures.join("\n  ")
        );
    }
    println!(
        "check-signs: PASS ({} delay arcs of point {}, every α and β positive)",
        sensitivity.arcs.len(),
        sensitivity.point
    );
    Ok(())
}
