use std::fmt::Write;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::config::Config;
use crate::flow::{Reference, reference_of};
use crate::liberty::tables::{Table, check_time_unit, library_number, read_table};
use crate::liberty::parse::{Group, parse_file};
use crate::liberty::writer::format_number;

// CORNER CHECK

const DELAY_KINDS: [&str; 2] = ["cell_rise", "cell_fall"];

const UNREAD_GROUPS: [&str; 2] = ["bus", "bundle"];

// TABLES

#[derive(Clone, Debug, PartialEq)]
pub struct DelayTable {
    pub name: String,       // CELL/PIN/RELATED_PIN/TIMING_TYPE/TABLE
    pub qualifiers: String, // timing_sense and when, if given
    pub table: Table,       // named by the whole key
}

impl DelayTable {
    pub fn key(&self) -> &str {
        &self.table.name
    }
}

// A library at one supply and temperature, kept whole so that only the checked cells are read.
struct Library {
    source: String,
    group: Group,
    voltage: f64,
    temperature: f64,
}

fn open(path: &Path) -> Result<Library> {
    let source = path.display().to_string();
    let group = parse_file(path)?;
    check_time_unit(&group, &source)?;
    for cell in group.groups_of("cell") {
        single_name(cell, &source)?;
    }
    let voltage = library_number(&group, "nom_voltage", &source)?;
    let temperature = library_number(&group, "nom_temperature", &source)?;
    Ok(Library {
        source,
        group,
        voltage,
        temperature,
    })
}

impl Library {
    // Every cell has a single name, checked on opening.
    fn cell_names(&self) -> Vec<&str> {
        self.group
            .groups_of("cell")
            .filter_map(Group::name)
            .collect()
    }

    fn cell(&self, name: &str) -> Result<Option<&Group>> {
        let found: Vec<&Group> = self
            .group
            .groups_of("cell")
            .filter(|cell| cell.name() == Some(name))
            .collect();
        match found.as_slice() {
            [] => Ok(None),
            [cell] => Ok(Some(cell)),
            _ => bail!("{}: cell {name} appears {} times", self.source, found.len()),
        }
    }
}

/// The cell_rise and cell_fall tables of every timing group of the cell's pins.
pub fn delay_tables(cell: &Group, source: &str) -> Result<Vec<DelayTable>> {
    let cell_name = single_name(cell, source)?;
    if let Some(group) = cell
        .groups
        .iter()
        .find(|group| UNREAD_GROUPS.contains(&group.kind.as_str()))
    {
        bail!(
            "{source}:{}: cell {cell_name} has a {} group, which the check does not read",
            group.line,
            group.kind
        );
    }

    let mut tables: Vec<DelayTable> = Vec::new();
    for pin in cell.groups_of("pin") {
        let pin_name = single_name(pin, source)?;
        for timing in pin.groups_of("timing") {
            let kinds: Vec<&Group> = timing
                .groups
                .iter()
                .filter(|group| DELAY_KINDS.contains(&group.kind.as_str()))
                .collect();
            if kinds.is_empty() {
                continue;
            }
            let at = format!("{source}:{}: {cell_name}/{pin_name} timing", timing.line);
            let related = timing
                .simple("related_pin")
                .with_context(|| format!("{at}: delay table without related_pin"))?;
            let timing_type = timing.simple("timing_type").unwrap_or("combinational");
            let mut qualifiers = Vec::new();
            if let Some(sense) = timing.simple("timing_sense") {
                qualifiers.push(sense.to_string());
            }
            if let Some(when) = timing.simple("when") {
                qualifiers.push(format!("when \"{when}\""));
            }
            let qualifiers = if qualifiers.is_empty() {
                String::new()
            } else {
                format!(" ({})", qualifiers.join(", "))
            };

            for group in kinds {
                let name = format!(
                    "{cell_name}/{pin_name}/{related}/{timing_type}/{}",
                    group.kind
                );
                let key = format!("{name}{qualifiers}");
                if tables.iter().any(|table| table.key() == key) {
                    bail!("{source}:{}: table {key} appears twice", group.line);
                }
                if group.attr("index_2").is_none() {
                    bail!(
                        "{source}:{}: {key}: no index_2, a delay table has two axes",
                        group.line
                    );
                }
                tables.push(DelayTable {
                    name,
                    qualifiers: qualifiers.clone(),
                    table: read_table(group, &key, source, true)?,
                });
            }
        }
    }
    Ok(tables)
}

fn single_name<'g>(group: &'g Group, source: &str) -> Result<&'g str> {
    match group.args.as_slice() {
        [name] if !name.is_empty() => Ok(name),
        _ => bail!(
            "{source}:{}: {} ({}) does not have a single name",
            group.line,
            group.kind,
            group.args.join(", ")
        ),
    }
}

// ENTRIES

#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub name: String, // table name, position and qualifiers
    pub at: String,   // index values of the position
    pub nominal: f64, // ns
    pub corner: f64,  // ns
}

impl Entry {
    pub fn margin_ps(&self) -> f64 {
        (self.corner - self.nominal) * 1000.0
    }

    pub fn percent(&self) -> Option<f64> {
        (self.nominal > 0.0).then(|| (self.corner - self.nominal) / self.nominal * 100.0)
    }

    fn margin_text(&self) -> String {
        match self.percent() {
            Some(percent) => format!("{:.4} ps ({percent:.4} %)", self.margin_ps()),
            None => format!(
                "{:.4} ps (no percentage, the nominal entry is not positive)",
                self.margin_ps()
            ),
        }
    }

    pub fn row(&self) -> String {
        let verdict = if self.corner < self.nominal {
            format!("faster than nominal by {:.4} ps", -self.margin_ps())
        } else {
            "not slower than nominal".to_string()
        };
        format!(
            "{} at {}: corner {:.4} ps, nominal {:.4} ps, {verdict}",
            self.name,
            self.at,
            self.corner * 1000.0,
            self.nominal * 1000.0
        )
    }
}

fn entries(nominal: &DelayTable, corner: &DelayTable) -> Vec<Entry> {
    let index_2 = corner.table.index_2.as_deref().unwrap_or_default();
    let mut entries = Vec::new();
    for (i, (corner_row, nominal_row)) in corner
        .table
        .values
        .iter()
        .zip(&nominal.table.values)
        .enumerate()
    {
        for (j, (&corner_value, &nominal_value)) in corner_row.iter().zip(nominal_row).enumerate() {
            entries.push(Entry {
                name: format!("{}[{i},{j}]{}", corner.name, corner.qualifiers),
                at: format!(
                    "index_1 {}, index_2 {}",
                    format_number(corner.table.index_1[i]),
                    format_number(index_2[j])
                ),
                nominal: nominal_value,
                corner: corner_value,
            });
        }
    }
    entries
}

fn same_index(nominal: &Table, corner: &Table) -> bool {
    nominal.index_1 == corner.index_1 && nominal.index_2 == corner.index_2
}

fn index_text(table: &Table) -> String {
    let list = |index: &[f64]| {
        index
            .iter()
            .map(|&value| format_number(value))
            .collect::<Vec<_>>()
            .join(", ")
    };
    match &table.index_2 {
        Some(index_2) => format!(
            "index_1 ({}) index_2 ({})",
            list(&table.index_1),
            list(index_2)
        ),
        None => format!("index_1 ({})", list(&table.index_1)),
    }
}

// COMPARISON

#[derive(Clone, Debug, PartialEq)]
pub struct Report {
    pub nominal: String,
    pub corner: String,
    pub tables: usize,
    pub entries: usize,
    pub failures: Vec<Entry>, // entries not above nominal, in library order
    pub least: Entry,         // the smallest margin, the first of equal ones
}

/// Pairs the delay tables of the checked cells and judges every entry. A cell, table or index
/// that cannot be paired is an error naming all of them.
pub fn check(nominal: &Path, corner: &Path, cells: &[String]) -> Result<Report> {
    compare(&open(nominal)?, &open(corner)?, cells)
}

/// The check of a yield point's library under `build`/lib against its same-point nominal, which
/// must both be at the point's supply and temperature.
pub fn check_point(config: &Config, point: &str, cells: &[String], build: &Path) -> Result<Report> {
    let (nominal_path, corner_path) = point_libraries(config, point, build)?;
    let point = config.point(point)?;
    let nominal = open(&nominal_path)?;
    let corner = open(&corner_path)?;
    for library in [&corner, &nominal] {
        for (label, value, wanted) in [("nom_voltage", library.voltage, point.vdd), ("nom_temperature", library.temperature, point.temperature)] {
            if value != wanted {
                bail!(
                    "{label} {} of {} is not the {} of point {}",
                    format_number(value),
                    library.source,
                    format_number(wanted),
                    point.name
                );
            }
        }
    }
    compare(&nominal, &corner, cells)
}

// SAME-POINT NOMINAL

/// The library of a yield point under `build`/lib and its same-point nominal: the nominal point's
/// library where the two share their supply and temperature, otherwise the delay view of the
/// reference point that the delay sessions ran. A missing file is an error naming it.
pub fn point_libraries(config: &Config, point: &str, build: &Path) -> Result<(PathBuf, PathBuf)> {
    let point = config.point(point)?;
    let folder = build.join("lib");
    let corner = folder.join(format!("{}.lib", config.library_name(point)));
    let nominal = match reference_of(config, point)? {
        Reference::Nominal(name) => folder.join(format!("{}.lib", config.library_name(config.point(&name)?))),
        Reference::Point(reference) => folder.join("delay").join(format!("{}.lib", config.library_name(&reference))),
    };
    if !corner.is_file() {
        bail!("{} is missing, so point {} has no library to check", corner.display(), point.name);
    }
    if !nominal.is_file() {
        bail!(
            "{} is missing, so point {} has no same-point nominal; the delay sessions of kalvt characterise write it",
            nominal.display(),
            point.name
        );
    }
    Ok((nominal, corner))
}

// COMPARISON OF TWO LIBRARIES

fn compare(nominal: &Library, corner: &Library, cells: &[String]) -> Result<Report> {
    // same supply and temperature
    for (label, ours, theirs) in [
        ("nom_voltage", corner.voltage, nominal.voltage),
        ("nom_temperature", corner.temperature, nominal.temperature),
    ] {
        if ours != theirs {
            bail!(
                "{label} {} of {} differs from {} of {}, the check compares libraries of one supply and temperature",
                format_number(ours),
                corner.source,
                format_number(theirs),
                nominal.source
            );
        }
    }

    // cells to check
    let mut problems = Vec::new();
    let names: Vec<String> = if cells.is_empty() {
        let names = corner.cell_names();
        if names.is_empty() {
            bail!("{}: no cell", corner.source);
        }
        for name in nominal.cell_names() {
            if !names.contains(&name) {
                problems.push(format!(
                    "cell {name} is in {} but not in {}",
                    nominal.source, corner.source
                ));
            }
        }
        names.into_iter().map(str::to_string).collect()
    } else {
        let mut names: Vec<String> = Vec::new();
        for name in cells {
            if !names.contains(name) {
                names.push(name.clone());
            }
        }
        names
    };

    // pairing
    let mut pairs: Vec<(DelayTable, DelayTable)> = Vec::new();
    for name in &names {
        let mut read = |library: &Library| -> Option<Vec<DelayTable>> {
            let cell = match library.cell(name) {
                Ok(Some(cell)) => cell,
                Ok(None) => {
                    problems.push(format!("cell {name} is not in {}", library.source));
                    return None;
                }
                Err(error) => {
                    problems.push(format!("{error:#}"));
                    return None;
                }
            };
            match delay_tables(cell, &library.source) {
                Ok(tables) if tables.is_empty() => {
                    problems.push(format!(
                        "cell {name} of {} has no cell_rise or cell_fall table",
                        library.source
                    ));
                    None
                }
                Ok(tables) => Some(tables),
                Err(error) => {
                    problems.push(format!("{error:#}"));
                    None
                }
            }
        };
        let (Some(corner_tables), Some(nominal_tables)) = (read(corner), read(nominal)) else {
            continue;
        };

        for table in &nominal_tables {
            if !corner_tables.iter().any(|other| other.key() == table.key()) {
                problems.push(format!(
                    "{} is in {} but not in {}",
                    table.key(),
                    nominal.source,
                    corner.source
                ));
            }
        }
        for table in corner_tables {
            let Some(counterpart) = nominal_tables
                .iter()
                .find(|other| other.key() == table.key())
            else {
                problems.push(format!(
                    "{} of {} has no nominal counterpart in {}",
                    table.key(),
                    corner.source,
                    nominal.source
                ));
                continue;
            };
            if !same_index(&counterpart.table, &table.table) {
                problems.push(format!(
                    "{}: {} of {} differs from {} of {}",
                    table.key(),
                    index_text(&table.table),
                    corner.source,
                    index_text(&counterpart.table),
                    nominal.source
                ));
                continue;
            }
            pairs.push((counterpart.clone(), table));
        }
    }
    if !problems.is_empty() {
        bail!(
            "{} cannot be checked against {}:\n  {}",
            corner.source,
            nominal.source,
            problems.join("\n  ")
        );
    }

    // judgement
    let all: Vec<Entry> = pairs
        .iter()
        .flat_map(|(nominal_table, corner_table)| entries(nominal_table, corner_table))
        .collect();
    let mut least = &all[0];
    for entry in &all[1..] {
        if entry.margin_ps() < least.margin_ps() {
            least = entry;
        }
    }
    Ok(Report {
        nominal: nominal.source.clone(),
        corner: corner.source.clone(),
        tables: pairs.len(),
        entries: all.len(),
        failures: all
            .iter()
            .filter(|entry| entry.corner <= entry.nominal)
            .cloned()
            .collect(),
        least: least.clone(),
    })
}

// REPORT

impl Report {
    pub fn passed(&self) -> bool {
        self.failures.is_empty()
    }

    pub fn render(&self) -> String {
        let mut out = String::new();
        for entry in &self.failures {
            writeln!(out, "{}", entry.row()).unwrap();
        }
        writeln!(
            out,
            "compared {} delay tables, {} entries of {} against {}",
            self.tables, self.entries, self.corner, self.nominal
        )
        .unwrap();
        if self.passed() {
            writeln!(
                out,
                "smallest margin: {} at {} ({})",
                self.least.margin_text(),
                self.least.name,
                self.least.at
            )
            .unwrap();
            writeln!(out, "check-corner: PASS").unwrap();
        } else {
            writeln!(
                out,
                "check-corner: FAIL ({} of {} entries not slower than nominal)",
                self.failures.len(),
                self.entries
            )
            .unwrap();
        }
        out
    }
}

// COMMAND

pub fn run(nominal: &Path, corner: &Path, cells: &[String]) -> Result<()> {
    finish(check(nominal, corner, cells)?)
}

pub fn run_point(config_path: &Path, point: &str, cells: &[String], build: &Path) -> Result<()> {
    let config = Config::read(config_path)?;
    finish(check_point(&config, point, cells, build)?)
}

fn finish(report: Report) -> Result<()> {
    print!("{}", report.render());
    if !report.passed() {
        bail!(
            "{} of {} delay table entries of {} are not slower than nominal",
            report.failures.len(),
            report.entries,
            report.corner
        );
    }
    Ok(())
}
