use anyhow::{Context, Result, bail};

use crate::config::{self, Config};
use crate::liberty::header::Header;
use crate::measure::delay::{ArcKind, ArcTables};
use crate::measure::run::{CellRun, Outcome};
use crate::measure::{DELAY_TEMPLATE, PASSIVE_TEMPLATE, POWER_TEMPLATE, Point};
use crate::model::{Cell, InternalPower, Leakage, Library, Pin, Table, Template, Timing};

const SCALAR: &str = "scalar";
pub const CONSTRAINT_PREFIX: &str = "kalvt_constraint";
pub const PULSE_PREFIX: &str = "kalvt_mpw";
pub const DELAY_PREFIX: &str = "kalvt_delay";
pub const POWER_PREFIX: &str = "kalvt_power";

// Our own templates carry the header's variables over the point's grid.
fn grid_name(prefix: &str, point: &Point) -> String {
    format!("{prefix}_{}x{}", point.slews.len(), point.loads.len())
}

fn scalar(value: f64) -> Table {
    Table { template: SCALAR.to_string(), index_1: vec![], index_2: vec![], values: vec![vec![value]] }
}

// CELL

pub fn cell(run: &CellRun, outcomes: &[&Outcome]) -> Result<Cell> {
    build_cell(run, outcomes, true)
}

// A cell of the delay view: the delay and transition tables of its outputs and nothing else, for
// a check that reads only those (the corner check of the planted ΔVt fault). It is not a timing view.
pub fn delay_cell(run: &CellRun, outcomes: &[&Outcome]) -> Result<Cell> {
    build_cell(run, outcomes, false)
}

// A whole timing view's cell, or with `whole` false the delay view's.
fn build_cell(run: &CellRun, outcomes: &[&Outcome], whole: bool) -> Result<Cell> {
    let info = &run.cell;
    let point = &run.point;

    let leakage = if whole {
        Some(
            outcomes
                .iter()
                .find_map(|outcome| match outcome {
                    Outcome::Leakage(result) => Some(result),
                    _ => None,
                })
                .context("no leakage result")?,
        )
    } else {
        None
    };
    let cell_leakage =
        leakage.map(|leakage| leakage.states.iter().map(|(_, power)| power).sum::<f64>() / leakage.states.len() as f64);
    let leakage_pj_per_ns = cell_leakage.map(|power| power * 1e-9); // pW times ns gives 1e-9 pJ

    let mut pins = Vec::new();
    for pin_info in &info.pins {
        let mut pin = Pin {
            name: pin_info.name.clone(),
            direction: pin_info.direction.clone(),
            function: pin_info.function.clone(),
            clock: pin_info.clock,
            ..Pin::default()
        };
        if whole {
            pin.max_transition = pin_info.max_transition;
            pin.min_capacitance = pin_info.min_capacitance;
            pin.max_capacitance = pin_info.max_capacitance;
        }
        match (pin_info.direction.as_str(), leakage_pj_per_ns) {
            ("output", power) => output_pin(&mut pin, pin_info, point, outcomes, power)?,
            ("input", Some(power)) => input_pin(&mut pin, pin_info, outcomes, power)?,
            ("input", None) => {}
            (other, _) => bail!("{}: pin {} has direction {other}", info.name, pin_info.name),
        }
        pins.push(pin);
    }
    Ok(Cell {
        name: info.name.clone(),
        area: info.area,
        cell_footprint: info.footprint.clone(),
        cell_leakage_power: cell_leakage,
        leakage: leakage
            .map(|leakage| leakage.states.iter().map(|(when, value)| Leakage { when: when.clone(), value: *value }).collect())
            .unwrap_or_default(),
        pins,
        state: info.state.clone(),
    })
}

fn delay_tables<'a>(outcomes: &'a [&Outcome], related: &str, kind: ArcKind) -> Option<&'a ArcTables> {
    outcomes.iter().find_map(|outcome| match outcome {
        Outcome::Delay(arc, tables, _) if arc.related == related && arc.kind == kind => Some(tables),
        _ => None,
    })
}

fn grid_table(template: &str, point: &Point, pick: impl Fn(usize, usize) -> f64) -> Table {
    Table {
        template: template.to_string(),
        index_1: point.slews.clone(),
        index_2: point.loads.clone(),
        values: (0..point.slews.len())
            .map(|i| (0..point.loads.len()).map(|j| pick(i, j)).collect())
            .collect(),
    }
}

fn output_pin(
    pin: &mut Pin,
    info: &crate::liberty::header::PinInfo,
    point: &Point,
    outcomes: &[&Outcome],
    leakage_pj_per_ns: Option<f64>, // none for the delay view, which has no power
) -> Result<()> {
    let mut powered: Vec<String> = Vec::new();
    for (related, timing_type, sense) in &info.timings {
        let kind = ArcKind::of_timing(timing_type.as_deref(), sense.as_deref()).with_context(|| format!("output {}", info.name))?;
        let tables = delay_tables(outcomes, related, kind)
            .with_context(|| format!("no delay result for {} from {related}", info.name))?;
        let mut timing = Timing {
            related_pin: related.clone(),
            timing_type: timing_type.clone().unwrap_or_else(|| "combinational".to_string()),
            timing_sense: sense.clone(),
            when: None,
            tables: Vec::new(),
        };
        for (rises, delay_name, slew_name) in [(true, "cell_rise", "rise_transition"), (false, "cell_fall", "fall_transition")] {
            if let Some(entries) = tables.get(&(info.name.clone(), rises)) {
                timing.tables.push((delay_name.to_string(), grid_table(&grid_name(DELAY_PREFIX, point), point, |i, j| entries[i][j].delay)));
                timing.tables.push((slew_name.to_string(), grid_table(&grid_name(DELAY_PREFIX, point), point, |i, j| entries[i][j].slew)));
            }
        }
        if timing.tables.is_empty() {
            bail!("the arc from {related} never moves {}", info.name);
        }
        pin.timings.push(timing);

        let Some(leakage_pj_per_ns) = leakage_pj_per_ns else {
            continue;
        };
        if !powered.contains(related) {
            powered.push(related.clone());
            // a clear and a release from one pin share the group: the fall from one, the rise
            // from the other
            let kinds: Vec<ArcKind> = info
                .timings
                .iter()
                .filter(|(other, _, _)| other == related)
                .filter_map(|(_, timing_type, sense)| ArcKind::of_timing(timing_type.as_deref(), sense.as_deref()).ok())
                .collect();
            let energy = |rises: bool| match kinds
                .iter()
                .filter_map(|&kind| delay_tables(outcomes, related, kind))
                .find_map(|tables| tables.get(&(info.name.clone(), rises)))
            {
                Some(entries) => grid_table(&grid_name(POWER_PREFIX, point), point, |i, j| {
                    entries[i][j].energy - leakage_pj_per_ns * entries[i][j].window
                }),
                None => scalar(0.0),
            };
            pin.internal_power.push(InternalPower {
                related_pin: Some(related.clone()),
                when: None,
                rise_power: energy(true),
                fall_power: energy(false),
            });
        }
    }
    Ok(())
}

fn input_pin(
    pin: &mut Pin,
    info: &crate::liberty::header::PinInfo,
    outcomes: &[&Outcome],
    leakage_pj_per_ns: f64,
) -> Result<()> {
    let input = outcomes
        .iter()
        .find_map(|outcome| match outcome {
            Outcome::Input(name, result) if *name == info.name => Some(result),
            _ => None,
        })
        .with_context(|| format!("no capacitance result for {}", info.name))?;
    pin.rise_capacitance = Some(input.rise_capacitance);
    pin.fall_capacitance = Some(input.fall_capacitance);
    pin.capacitance = Some(0.5 * (input.rise_capacitance + input.fall_capacitance));

    for (related, timing_type, _) in &info.timings {
        let timing_type = timing_type.clone().context("an input timing without timing_type")?;
        let mut timing = Timing {
            related_pin: related.clone(),
            timing_type: timing_type.clone(),
            timing_sense: None,
            when: None,
            tables: Vec::new(),
        };
        if timing_type == "min_pulse_width" {
            for outcome in outcomes {
                if let Outcome::Pulse(check, result) = outcome {
                    if check.pin == info.name {
                        let table = Table {
                            template: format!("{PULSE_PREFIX}_{}", result.index_1.len()),
                            index_1: result.index_1.clone(),
                            index_2: vec![],
                            values: vec![result.values.clone()],
                        };
                        let name = if check.high { "rise_constraint" } else { "fall_constraint" };
                        timing.tables.push((name.to_string(), table));
                    }
                }
            }
        } else {
            for outcome in outcomes {
                if let Outcome::Constraint(check, result) = outcome {
                    if check.pin == info.name && check.related == *related && check.timing_type == timing_type {
                        let table = Table {
                            template: format!("{CONSTRAINT_PREFIX}_{}x{}", result.index_1.len(), result.index_2.len()),
                            index_1: result.index_1.clone(),
                            index_2: result.index_2.clone(),
                            values: result.values.clone(),
                        };
                        let name = if check.rises { "rise_constraint" } else { "fall_constraint" };
                        timing.tables.push((name.to_string(), table));
                    }
                }
            }
        }
        if timing.tables.is_empty() {
            bail!("no {timing_type} result for {}", info.name);
        }
        timing.tables.sort_by(|a, b| b.0.cmp(&a.0)); // rise before fall
        pin.timings.push(timing);
    }

    let passive = |energies: &[f64], windows: &[f64]| Table {
        template: PASSIVE_TEMPLATE.to_string(),
        index_1: input.slews.clone(),
        index_2: vec![],
        values: vec![energies.iter().zip(windows).map(|(e, w)| e - leakage_pj_per_ns * w).collect()],
    };
    // Only the quiet states: OpenSTA adds an unconditional group on top of the matching ones, and
    // the edges that move an output are counted on the output pin.
    for state in &input.states {
        pin.internal_power.push(InternalPower {
            related_pin: None,
            when: Some(state.when.clone()),
            rise_power: passive(&state.rise_energy, &state.windows),
            fall_power: passive(&state.fall_energy, &state.windows),
        });
    }
    Ok(())
}

// LIBRARY

// The generating command, the point and its device setting; a yield point also gives k and the arc
// that sets it.
pub fn library_comment(config_path: &std::path::Path, point: &config::Point) -> Result<String> {
    let (dl, dvt) = point.devices()?;
    let mut text = format!(
        "kalvt characterise --config {}, point {}, process {}, {} V, {} C, dl {} m, dvt {} V",
        config_path.display(),
        point.name,
        point.process,
        point.vdd,
        point.temperature,
        dl,
        dvt
    );
    if let config::Setting::Found(found) = &point.setting {
        text.push_str(&format!(", yield setting k {:.4} set by {}", found.k, found.arc));
    }
    Ok(text)
}

pub fn library(
    config: &Config,
    config_path: &std::path::Path,
    header: &Header,
    point: &config::Point,
    measured: &Point,
    cells: Vec<crate::model::Cell>,
) -> Result<Library> {
    let mut templates: Vec<Template> = vec![header.template(PASSIVE_TEMPLATE)?.clone()];
    for (prefix, base) in [(DELAY_PREFIX, DELAY_TEMPLATE), (POWER_PREFIX, POWER_TEMPLATE)] {
        let base = header.template(base)?;
        if base.variables.len() != 2 {
            bail!("template {} has {} axes, not 2", base.name, base.variables.len());
        }
        templates.push(Template {
            kind: base.kind.clone(),
            name: grid_name(prefix, measured),
            variables: base.variables.clone(),
            indices: vec![measured.slews.clone(), measured.loads.clone()],
        });
    }
    let constraint = header.template(crate::measure::CONSTRAINT_TEMPLATE)?;
    let pulse = header.template(crate::measure::PULSE_TEMPLATE)?;
    for cell in &cells {
        for pin in &cell.pins {
            for timing in &pin.timings {
                for (_, table) in &timing.tables {
                    if templates.iter().any(|template| template.name == table.template) {
                        continue;
                    }
                    let base = if table.template.starts_with(CONSTRAINT_PREFIX) {
                        constraint
                    } else if table.template.starts_with(PULSE_PREFIX) {
                        pulse
                    } else {
                        continue;
                    };
                    let mut indices = vec![table.index_1.clone()];
                    if !table.index_2.is_empty() {
                        indices.push(table.index_2.clone());
                    }
                    templates.push(Template {
                        kind: base.kind.clone(),
                        name: table.template.clone(),
                        variables: base.variables.clone(),
                        indices,
                    });
                }
            }
        }
    }
    Ok(Library {
        name: config.library_name(point),
        comment: library_comment(config_path, point)?,
        process: header.nom_process,
        voltage: point.vdd,
        temperature: point.temperature,
        units: header.units(),
        capacitive_load_unit: header.capacitive_load_unit.clone(),
        thresholds: header.thresholds(),
        templates,
        cells,
    })
}
