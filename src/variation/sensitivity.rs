use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::config::{Config, Reference};
use crate::liberty::header::Header;
use crate::measure::delay::{self, Arc, ArcKind, ArcTables};
use crate::measure::run::CellRun;
use crate::measure::{DELAY_TEMPLATE, Point};
use crate::spice::deck::Setting;
use crate::spice::session::Runner;

use super::{ArcSensitivity, Delays};

pub const STEP_SCALE: f64 = 0.2; // time step over the tables' own, for differences of a few ps
pub const RELTOL: f64 = 1e-4;
const SQRT_3: f64 = 1.732_050_807_568_877_2;

// SETTINGS
// Device settings of a sensitivity session, in this order: nominal, ΔL up and down by h_L,
// ΔVt up and down by h_V, then, for the quadrature arc, the other eight nodes of the 3 x 3
// Gauss-Hermite rule at 0 and ±√3 σ.

pub fn settings(step_length: f64, step_threshold: f64, quadrature: bool) -> Vec<Setting> {
    let mut settings = vec![
        Setting { dl: 0.0, dvt: 0.0 },
        Setting { dl: step_length, dvt: 0.0 },
        Setting { dl: -step_length, dvt: 0.0 },
        Setting { dl: 0.0, dvt: step_threshold },
        Setting { dl: 0.0, dvt: -step_threshold },
    ];
    if quadrature {
        for (i, j) in quadrature_nodes() {
            if (i, j) != (0, 0) {
                settings.push(Setting {
                    dl: f64::from(i) * SQRT_3 * step_length,
                    dvt: f64::from(j) * SQRT_3 * step_threshold,
                });
            }
        }
    }
    settings
}

// The steps h_L (nm) and h_V (mV) as the session's settings apply them, so that the differences
// divide by what the deck ran and never by a figure kept beside it.
pub fn steps_of(settings: &[Setting]) -> Result<(f64, f64)> {
    if settings.len() < 5 {
        bail!("{} settings, the differences need five", settings.len());
    }
    let [nominal, length_up, length_down, threshold_up, threshold_down] =
        [&settings[0], &settings[1], &settings[2], &settings[3], &settings[4]];
    let zero = [nominal.dl, nominal.dvt, length_up.dvt, length_down.dvt, threshold_up.dl, threshold_down.dl];
    if zero.iter().any(|value| *value != 0.0) || length_up.dl != -length_down.dl || threshold_up.dvt != -threshold_down.dvt {
        bail!("the first five settings are not nominal, ±h_L and ±h_V");
    }
    Ok((0.5 * (length_up.dl - length_down.dl) * 1e9, 0.5 * (threshold_up.dvt - threshold_down.dvt) * 1e3))
}

// Node pairs (ΔL, ΔVt) in units of √3 σ, ΔL outer.
pub fn quadrature_nodes() -> Vec<(i8, i8)> {
    let mut nodes = Vec::new();
    for i in -1..=1 {
        for j in -1..=1 {
            nodes.push((i, j));
        }
    }
    nodes
}

// Delay at each quadrature node in ps, rows ΔL = -√3σ, 0, +√3σ and columns ΔVt likewise.
pub fn quadrature_grid(delays: &[f64]) -> Result<Vec<Vec<f64>>> {
    if delays.len() != 13 {
        bail!("a quadrature session has {} settings, not 13", delays.len());
    }
    let mut grid = vec![vec![0.0; 3]; 3];
    let mut extra = delays[5..].iter();
    for (i, j) in quadrature_nodes() {
        let value = if (i, j) == (0, 0) { delays[0] } else { *extra.next().expect("eight nodes") };
        grid[(i + 1) as usize][(j + 1) as usize] = value;
    }
    Ok(grid)
}

// REFERENCE POINT

// The arc's reference point: the configuration's, else the middle of each index of the header's
// delay template.
pub fn reference(config: &Config, header: &Header, cell: &str, related: &str) -> Result<(f64, f64)> {
    if let Some(Reference { slew, load, .. }) =
        config.references.iter().find(|reference| reference.cell == cell && reference.related == related)
    {
        return Ok((*slew, *load));
    }
    let template = header.template(DELAY_TEMPLATE)?;
    if template.indices.len() != 2 {
        bail!("template {DELAY_TEMPLATE} has {} axes, not 2", template.indices.len());
    }
    let middle = |index: &[f64]| index[index.len() / 2];
    Ok((middle(&template.indices[0]), middle(&template.indices[1])))
}

// SESSION

// One delay session of an arc at its reference point at every point of `points`, with the
// blocks (setting, point) of `parts`, the settings outermost; a set of delay tables a block, in
// the order of `parts`. The cell's netlist must be at nominal devices, because every block sets
// its own.
pub fn measure_arc(
    runner: &Runner,
    cell: &CellRun,
    arc: &Arc,
    reference: (f64, f64),
    points: &[Point],
    settings: &[Setting],
    parts: &[(usize, usize)],
    folder: &Path,
    one_state: bool, // every setting in each output's slowest side state at the first
) -> Result<Vec<ArcTables>> {
    let (dl, dvt) = (cell.point.dl, cell.point.dvt);
    if (dl, dvt) != (0.0, 0.0) {
        bail!("{}: sensitivities need the netlist at nominal devices, not dl {dl} dvt {dvt}", cell.cell.name);
    }
    let points: Vec<Point> = points
        .iter()
        .map(|point| Point { slews: vec![reference.0], loads: vec![reference.1], step_scale: STEP_SCALE, ..point.clone() })
        .collect();
    let mut bench = cell.bench.clone();
    bench.reltol = Some(RELTOL);
    if one_state {
        delay::measure_settings_in_slowest(runner, &bench, &cell.roles, &points, settings, parts, arc, folder.to_path_buf(), &cell.netlist)
    } else {
        delay::measure_settings(runner, &bench, &cell.roles, &points, settings, parts, arc, folder.to_path_buf(), &cell.netlist)
    }
}

// Blocks of every setting at every point, the settings outermost.
pub fn every_block(settings: usize, points: usize) -> Vec<(usize, usize)> {
    (0..settings).flat_map(|setting| (0..points).map(move |point| (setting, point))).collect()
}

// The delay in ps of every output edge of an arc, one list per setting.
pub fn delays_by_edge(tables: &[ArcTables]) -> Result<Vec<((String, bool), Vec<f64>)>> {
    let first = tables.first().context("a session with no setting")?;
    let mut edges = Vec::new();
    for key in first.keys() {
        let mut delays = Vec::new();
        for (setting, table) in tables.iter().enumerate() {
            let entry = table
                .get(key)
                .and_then(|rows| rows.first())
                .and_then(|row| row.first())
                .with_context(|| format!("setting {setting} has no {} {} delay", key.0, edge_name(key.1)))?;
            if !entry.delay.is_finite() {
                bail!("setting {setting}: {} {} delay is {}", key.0, edge_name(key.1), entry.delay);
            }
            delays.push(entry.delay * 1e3);
        }
        edges.push((key.clone(), delays));
    }
    Ok(edges)
}

pub fn edge_name(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

// The timing type that the header gives an output's arc from a related pin.
pub fn timing_type(cell: &CellRun, output: &str, arc: &Arc) -> Result<String> {
    let pin = cell
        .cell
        .pins
        .iter()
        .find(|pin| pin.name == output)
        .with_context(|| format!("{} has no pin {output}", cell.cell.name))?;
    let found = pin.timings.iter().find(|(related, timing_type, sense)| {
        *related == arc.related && ArcKind::of_timing(timing_type.as_deref(), sense.as_deref()).ok() == Some(arc.kind)
    });
    match found {
        Some((_, Some(timing_type), _)) => Ok(timing_type.clone()),
        Some((_, None, _)) => Ok("combinational".to_string()),
        None => bail!("{}: {output} has no {} timing from {}", cell.cell.name, arc.kind.name(), arc.related),
    }
}

// CENTRAL DIFFERENCES

// α (ps/nm) and β (ps/mV) from the five delays of a session, steps in nm and mV.
pub fn differences(delays: &[f64], step_length: f64, step_threshold: f64) -> Result<(Delays, f64, f64)> {
    if delays.len() < 5 {
        bail!("{} delays, the differences need five", delays.len());
    }
    if !(step_length > 0.0 && step_threshold > 0.0 && step_length.is_finite() && step_threshold.is_finite()) {
        bail!("steps {step_length} nm and {step_threshold} mV must be positive");
    }
    if let Some(value) = delays.iter().find(|value| !value.is_finite()) {
        bail!("a delay of {value} ps");
    }
    let named = Delays {
        nominal: delays[0],
        length_up: delays[1],
        length_down: delays[2],
        threshold_up: delays[3],
        threshold_down: delays[4],
    };
    let alpha = (named.length_up - named.length_down) / (2.0 * step_length);
    let beta = (named.threshold_up - named.threshold_down) / (2.0 * step_threshold);
    Ok((named, alpha, beta))
}

#[allow(clippy::too_many_arguments)]
pub fn arc_sensitivities(
    cell: &CellRun,
    arc: &Arc,
    reference: (f64, f64),
    tables: &[ArcTables],
    step_length: f64,
    step_threshold: f64,
    quadrature: bool,
) -> Result<Vec<ArcSensitivity>> {
    let mut arcs = Vec::new();
    for ((output, rises), delays) in delays_by_edge(tables)? {
        let (named, alpha, beta) = differences(&delays, step_length, step_threshold)?;
        arcs.push(ArcSensitivity {
            cell: cell.cell.name.clone(),
            related: arc.related.clone(),
            timing_type: timing_type(cell, &output, arc)?,
            output,
            rises,
            slew: reference.0,
            load: reference.1,
            delays: named,
            alpha,
            beta,
            quadrature: if quadrature { Some(quadrature_grid(&delays)?) } else { None },
        });
    }
    Ok(arcs)
}
