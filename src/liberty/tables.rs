use anyhow::{Context, Result, anyhow, bail};
use std::path::Path;

use crate::liberty::parse::{Group, Value, parse_file};

// TABLE KINDS

const CONSTRAINT_TYPES: [&str; 6] = [
    "setup_rising",
    "hold_rising",
    "recovery_rising",
    "removal_rising",
    "setup_falling",
    "hold_falling",
];

const PULSE_TYPE: &str = "min_pulse_width";

const TABLE_KINDS: [&str; 2] = ["rise_constraint", "fall_constraint"];

// TABLES

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub name: String, // CELL/PIN/RELATED_PIN/TIMING_TYPE/TABLE
    pub index_1: Vec<f64>,
    pub index_2: Option<Vec<f64>>,
    pub values: Vec<Vec<f64>>, // one row for a 1-D table
}

#[derive(Clone, Debug, PartialEq)]
pub struct TableSet {
    pub source: String,
    pub tables: Vec<Table>,
}

impl TableSet {
    pub fn find(&self, name: &str) -> Option<&Table> {
        self.tables.iter().find(|table| table.name == name)
    }
}

pub fn read_tables(path: &Path) -> Result<TableSet> {
    let library = parse_file(path)?;
    tables_of(&library, &path.display().to_string())
}

// The checks read table values as ns.
pub fn check_time_unit(library: &Group, source: &str) -> Result<()> {
    match library.attr("time_unit") {
        Some(Value::Simple(unit)) if unit == "1ns" => Ok(()),
        Some(Value::Simple(unit)) => {
            bail!("{source}: time_unit is \"{unit}\", but the check reads the tables in ns")
        }
        _ => bail!("{source}: no time_unit"),
    }
}

// A library-level number such as nom_voltage.
pub fn library_number(library: &Group, key: &str, source: &str) -> Result<f64> {
    let text = library.simple(key).with_context(|| format!("{source}: no {key}"))?;
    text.parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .with_context(|| format!("{source}: {key} \"{text}\" is not a number"))
}

/// Collects the constraint and pulse-width tables of a parsed library; `source` names the file.
pub fn tables_of(library: &Group, source: &str) -> Result<TableSet> {
    check_time_unit(library, source)?;

    let mut tables: Vec<Table> = Vec::new();
    for cell in library.groups_of("cell") {
        let cell_name = identifier(cell, source)?;
        for pin in cell.groups_of("pin") {
            let pin_name = identifier(pin, source)?;
            for timing in pin.groups_of("timing") {
                let at = format!("{source}:{}: {cell_name}/{pin_name} timing", timing.line);
                let kinds: Vec<&Group> = timing
                    .groups
                    .iter()
                    .filter(|group| TABLE_KINDS.contains(&group.kind.as_str()))
                    .collect();
                let Some(timing_type) = timing.simple("timing_type") else {
                    if kinds.is_empty() {
                        continue;
                    }
                    bail!("{at}: constraint table without timing_type");
                };
                let two_axes = if CONSTRAINT_TYPES.contains(&timing_type) {
                    true
                } else if timing_type == PULSE_TYPE {
                    false
                } else if kinds.is_empty() {
                    continue;
                } else {
                    bail!(
                        "{at}: constraint table of timing_type {timing_type}, which is not compared"
                    );
                };
                if kinds.is_empty() {
                    bail!("{at}: {timing_type} without rise_constraint or fall_constraint");
                }
                let related = match timing.attr("related_pin") {
                    Some(Value::Simple(related)) if is_identifier(related) => related,
                    Some(Value::Simple(related)) => {
                        bail!("{at}: related_pin \"{related}\" is not a single pin name")
                    }
                    _ => bail!("{at}: {timing_type} without related_pin"),
                };

                for group in kinds {
                    let name = format!(
                        "{cell_name}/{pin_name}/{related}/{timing_type}/{}",
                        group.kind
                    );
                    if tables.iter().any(|table| table.name == name) {
                        bail!("{source}:{}: table {name} appears twice", group.line);
                    }
                    tables.push(read_table(group, &name, source, two_axes)?);
                }
            }
        }
    }
    Ok(TableSet {
        source: source.to_string(),
        tables,
    })
}

pub fn read_table(group: &Group, name: &str, source: &str, two_axes: bool) -> Result<Table> {
    let at = format!("{source}:{}: {name}", group.line);

    let index_1 = match lists(group, "index_1", &at)? {
        Some(lists) => lists.concat(),
        None => bail!("{at}: no index_1"),
    };
    let index_2 = lists(group, "index_2", &at)?.map(|lists| lists.concat());
    match (&index_2, two_axes) {
        (None, true) => bail!("{at}: no index_2, a constraint table has two axes"),
        (Some(_), false) => bail!("{at}: index_2 in a pulse-width table, which has one axis"),
        _ => {}
    }
    for (label, index) in [("index_1", Some(&index_1)), ("index_2", index_2.as_ref())] {
        let Some(index) = index else { continue };
        if index.is_empty() {
            bail!("{at}: {label} is empty");
        }
        if index.windows(2).any(|pair| pair[0] >= pair[1]) {
            bail!("{at}: {label} is not strictly increasing");
        }
    }

    let values = match lists(group, "values", &at)? {
        Some(rows) if !rows.is_empty() => rows,
        _ => bail!("{at}: no values"),
    };
    let (rows, columns) = match &index_2 {
        Some(index_2) => (index_1.len(), index_2.len()),
        None => (1, index_1.len()),
    };
    if values.len() != rows {
        bail!(
            "{at}: {} values rows, the index asks for {rows}",
            values.len()
        );
    }
    for (r, row) in values.iter().enumerate() {
        if row.len() != columns {
            bail!(
                "{at}: values row {} has {} entries, the index asks for {columns}",
                r + 1,
                row.len()
            );
        }
    }

    Ok(Table {
        name: name.to_string(),
        index_1,
        index_2,
        values,
    })
}

// Each quoted string of a list attribute is one row of comma-separated numbers.
fn lists(group: &Group, key: &str, at: &str) -> Result<Option<Vec<Vec<f64>>>> {
    let found: Vec<&Value> = group
        .attrs
        .iter()
        .filter(|(name, _)| name == key)
        .map(|(_, value)| value)
        .collect();
    let items = match found.as_slice() {
        [] => return Ok(None),
        [Value::Complex(items)] => items,
        [Value::Simple(_)] => bail!("{at}: {key} is not a list"),
        _ => bail!("{at}: {key} is given {} times", found.len()),
    };
    items
        .iter()
        .enumerate()
        .map(|(r, item)| {
            item.split(',')
                .enumerate()
                .map(|(c, entry)| {
                    let entry = entry.trim();
                    entry
                        .parse::<f64>()
                        .ok()
                        .filter(|value| value.is_finite())
                        .ok_or_else(|| {
                            anyhow!(
                                "{at}: {key} string {} entry {} \"{entry}\" is not a number",
                                r + 1,
                                c + 1
                            )
                        })
                })
                .collect()
        })
        .collect::<Result<Vec<_>>>()
        .map(Some)
}

fn identifier<'g>(group: &'g Group, source: &str) -> Result<&'g str> {
    match group.args.as_slice() {
        [name] if is_identifier(name) => Ok(name),
        _ => bail!(
            "{source}:{}: {} ({}) does not have a single plain name",
            group.line,
            group.kind,
            group.args.join(", ")
        ),
    }
}

fn is_identifier(name: &str) -> bool {
    !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

