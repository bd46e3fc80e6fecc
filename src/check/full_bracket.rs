use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use crate::check::unseen::{find_knee, open_at_point};
use crate::config::{self, Config};
use crate::flow::resolved_point;
use crate::liberty::header::read_header;
use crate::liberty::parse::{Group, Value, parse_str};
use crate::liberty::tables::{Table, TableSet, tables_of};
use crate::liberty::writer::format_number;
use crate::measure::constraint;
use crate::measure::pulse;
use crate::measure::run::{CellRun, Job, jobs, prepare_cell, progress, worker_pool};
use crate::measure::search::Prediction;
use crate::spice::session::Runner;

// RULES

pub const FOLDER: &str = "full_bracket"; // under build/, one folder a point
const TABLE_KINDS: [&str; 2] = ["rise_constraint", "fall_constraint"];

// LAYOUT

/// A pulse-width index without the point added below its knee, which the reference leaves out
/// so that compare-tables lists that point as not compared.
pub fn pulse_index(index: &[f64], grid: &[f64]) -> Result<Vec<f64>> {
    let knee = find_knee(index, grid)?;
    let k = index.iter().position(|&at| at == knee).context("the knee is not on the index")?;
    let mut kept = index.to_vec();
    kept.remove(k - 1);
    Ok(kept)
}

/// The tables the reference holds, without values: every constraint table on its own grid and
/// every pulse-width table on its index without the point below the knee.
pub fn layout(tables: &TableSet, pulse_grid: &[f64]) -> Result<Vec<Table>> {
    if !tables.tables.iter().any(|table| table.index_2.is_some()) {
        bail!("{}: no constraint table", tables.source);
    }
    let mut laid = Vec::new();
    for table in &tables.tables {
        let index_1 = match &table.index_2 {
            Some(_) => table.index_1.clone(),
            None => pulse_index(&table.index_1, pulse_grid)
                .with_context(|| format!("{} of {}", table.name, tables.source))?,
        };
        laid.push(Table { name: table.name.clone(), index_1, index_2: table.index_2.clone(), values: Vec::new() });
    }
    Ok(laid)
}

fn shape(table: &Table) -> (usize, usize) {
    match &table.index_2 {
        Some(index_2) => (table.index_1.len(), index_2.len()),
        None => (1, table.index_1.len()),
    }
}

// ENTRIES

// One value of a reference table, searched in a session of its own.
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub table: String, // CELL/PIN/RELATED_PIN/TIMING_TYPE/TABLE
    pub row: usize,    // along index_1; 0 for a pulse width
    pub column: usize, // along index_2; along index_1 for a pulse width
    pub constrained_slew: f64,     // ns
    pub related_slew: Option<f64>, // ns, none for a pulse width
}

impl Entry {
    // As compare-tables names the value.
    pub fn key(&self) -> String {
        match self.related_slew {
            Some(_) => format!("{}[{},{}]", self.table, self.row, self.column),
            None => format!("{}[{}]", self.table, self.column),
        }
    }

    pub fn cell(&self) -> &str {
        self.table.split('/').next().unwrap_or_default()
    }

    fn session(&self, job: &Job) -> String {
        match self.related_slew {
            Some(_) => format!("{}-{}-{}", job.name(), self.row, self.column),
            None => format!("{}-{}", job.name(), self.column),
        }
    }
}

/// Every entry of the laid-out tables, table by table and row by row.
pub fn entries(layout: &[Table]) -> Vec<Entry> {
    let mut all = Vec::new();
    for table in layout {
        let (rows, columns) = shape(table);
        for row in 0..rows {
            for column in 0..columns {
                let (constrained_slew, related_slew) = match &table.index_2 {
                    Some(index_2) => (table.index_1[row], Some(index_2[column])),
                    None => (table.index_1[column], None),
                };
                all.push(Entry { table: table.name.clone(), row, column, constrained_slew, related_slew });
            }
        }
    }
    all
}

/// The laid-out tables filled with the searched values (ns). Every entry must be given exactly
/// once, at the slews of its table, as a number.
pub fn fill(layout: &[Table], found: &[(Entry, f64)]) -> Result<Vec<Table>> {
    let mut grids: Vec<Vec<Vec<Option<f64>>>> = layout
        .iter()
        .map(|table| {
            let (rows, columns) = shape(table);
            vec![vec![None; columns]; rows]
        })
        .collect();
    let mut problems = Vec::new();
    for (entry, value) in found {
        let Some(t) = layout.iter().position(|table| table.name == entry.table) else {
            problems.push(format!("{}: no such table", entry.key()));
            continue;
        };
        let expected = entries(std::slice::from_ref(&layout[t]))
            .into_iter()
            .find(|other| other.row == entry.row && other.column == entry.column);
        if expected.as_ref() != Some(entry) {
            problems.push(format!("{}: not an entry of the table at its slews", entry.key()));
            continue;
        }
        if !value.is_finite() {
            problems.push(format!("{}: the searched value is {value}", entry.key()));
            continue;
        }
        let place = &mut grids[t][entry.row][entry.column];
        if place.is_some() {
            problems.push(format!("{}: searched twice", entry.key()));
        }
        *place = Some(*value);
    }
    for entry in entries(layout) {
        let t = layout.iter().position(|table| table.name == entry.table).unwrap();
        let named = format!("{}:", entry.key());
        if grids[t][entry.row][entry.column].is_none() && !problems.iter().any(|problem| problem.starts_with(&named)) {
            problems.push(format!("{}: no searched value", entry.key()));
        }
    }
    if !problems.is_empty() {
        bail!("{} cannot be filled:\n  {}", plural(problems.len(), "entry", "entries"), problems.join("\n  "));
    }

    Ok(layout
        .iter()
        .zip(grids)
        .map(|(table, grid)| Table {
            values: grid.into_iter().map(|row| row.into_iter().map(Option::unwrap).collect()).collect(),
            ..table.clone()
        })
        .collect())
}

fn plural(count: usize, one: &str, many: &str) -> String {
    if count == 1 { format!("1 {one}") } else { format!("{count} {many}") }
}

// PAIRING

fn kind(rises: bool) -> &'static str {
    if rises { "rise_constraint" } else { "fall_constraint" }
}

fn measures(job: &Job, parts: &[&str]) -> bool {
    match job {
        Job::Constraint(check) => {
            parts[1] == check.pin && parts[2] == check.related && parts[3] == check.timing_type && parts[4] == kind(check.rises)
        }
        Job::Pulse(check) => {
            parts[1] == check.pin && parts[2] == check.pin && parts[3] == "min_pulse_width" && parts[4] == kind(check.high)
        }
        _ => false,
    }
}

/// The check that measures each table of `cell`, in the order of `tables`. A table without its
/// check, and a constraint or pulse check without its table, fail.
pub fn pair(tables: &[Table], cell: &str, cell_jobs: &[Job], source: &str) -> Result<Vec<(usize, Job)>> {
    let mine: Vec<(usize, Vec<&str>)> = tables
        .iter()
        .enumerate()
        .map(|(t, table)| (t, table.name.split('/').collect::<Vec<&str>>()))
        .filter(|(_, parts)| parts.len() == 5 && parts[0] == cell)
        .collect();
    let mut problems = Vec::new();
    let mut paired = Vec::new();
    for (t, parts) in &mine {
        let checks: Vec<&Job> = cell_jobs.iter().filter(|job| measures(job, parts)).collect();
        match checks.as_slice() {
            [job] => paired.push((*t, (*job).clone())),
            [] => problems.push(format!("{}: no check of the cell measures this table", tables[*t].name)),
            more => problems.push(format!("{}: {} checks measure this table", tables[*t].name, more.len())),
        }
    }
    for job in cell_jobs.iter().filter(|job| matches!(job, Job::Constraint(_) | Job::Pulse(_))) {
        if !mine.iter().any(|(_, parts)| measures(job, parts)) {
            problems.push(format!("{cell} {}: no table in {source}", job.name()));
        }
    }
    if !problems.is_empty() {
        bail!("{cell} cannot be searched:\n  {}", problems.join("\n  "));
    }
    Ok(paired)
}

// SUBSTITUTION

fn list(index: &[f64]) -> String {
    index.iter().map(|&value| format_number(value)).collect::<Vec<_>>().join(", ")
}

fn without_lines(group: &Group) -> Group {
    Group { line: 0, groups: group.groups.iter().map(without_lines).collect(), ..group.clone() }
}

// The table groups of a library as (name, group), named as tables_of names them.
fn table_groups(library: &mut Group) -> Vec<(String, &mut Group)> {
    let mut found = Vec::new();
    for cell in library.groups.iter_mut().filter(|group| group.kind == "cell") {
        let cell_name = cell.name().unwrap_or_default().to_string();
        for pin in cell.groups.iter_mut().filter(|group| group.kind == "pin") {
            let pin_name = pin.name().unwrap_or_default().to_string();
            for timing in pin.groups.iter_mut().filter(|group| group.kind == "timing") {
                let (Some(timing_type), Some(related)) = (timing.simple("timing_type"), timing.simple("related_pin")) else {
                    continue;
                };
                let stem = format!("{cell_name}/{pin_name}/{related}/{timing_type}");
                for table in timing.groups.iter_mut().filter(|group| TABLE_KINDS.contains(&group.kind.as_str())) {
                    found.push((format!("{stem}/{}", table.kind), table));
                }
            }
        }
    }
    found
}

// The lines of one table group starting at its head, with its index and values lines rewritten.
fn rewrite_group(lines: &mut Vec<String>, head: usize, table: &Table, at: &str) -> Result<()> {
    let opening = lines.get(head).map(|line| line.trim()).unwrap_or_default();
    if !opening.ends_with('{') {
        bail!("{at}: the table does not open on its own line");
    }
    let (mut first_index, mut second_index, mut values) = (false, false, false);
    let mut k = head + 1;
    loop {
        let Some(line) = lines.get(k).cloned() else { bail!("{at}: the table is not closed") };
        let indent: String = line.chars().take_while(|c| c.is_whitespace()).collect();
        let word = line.trim();
        if word == "}" {
            break;
        }
        if word.contains('{') {
            bail!("{at}: a group inside the table");
        }
        let name = word.split(|c: char| c == '(' || c.is_whitespace()).next().unwrap_or_default();
        match name {
            "index_1" | "index_2" => {
                if !word.ends_with(");") {
                    bail!("{at}: {name} does not end on its own line");
                }
                let index = match name {
                    "index_1" => Some(&table.index_1),
                    _ => table.index_2.as_ref(),
                };
                let Some(index) = index else { bail!("{at}: index_2 in a table of one axis") };
                lines[k] = format!("{indent}{name} (\"{}\");", list(index));
                if name == "index_1" { first_index = true } else { second_index = true }
            }
            "values" => {
                let end = (k..lines.len())
                    .find(|&n| lines[n].trim().ends_with(");"))
                    .with_context(|| format!("{at}: values does not end"))?;
                let mut block = vec![format!("{indent}values ( \\")];
                for (r, row) in table.values.iter().enumerate() {
                    let separator = if r + 1 == table.values.len() { "" } else { "," };
                    block.push(format!("{indent}  \"{}\"{separator} \\", list(row)));
                }
                block.push(format!("{indent});"));
                let count = block.len();
                lines.splice(k..=end, block);
                k += count - 1;
                values = true;
            }
            _ => {}
        }
        k += 1;
    }
    if !(first_index && values && second_index == table.index_2.is_some()) {
        bail!("{at}: the table lacks an index or its values");
    }
    Ok(())
}

/// The library text with the values, and the indices, of its constraint and pulse-width tables
/// replaced by `tables`, and its opening comment replaced by one naming `command`. Every such
/// table of the library must be given, and the rest of the text is kept as it is.
pub fn substitute(text: &str, source: &str, command: &str, tables: &[Table]) -> Result<String> {
    if command.contains("*/") || command.contains('\n') {
        bail!("the command \"{command}\" cannot stand in a comment");
    }
    let mut library = parse_str(text, source)?;
    let present = tables_of(&library, source)?;

    // pairing
    let mut problems = Vec::new();
    for table in &present.tables {
        if !tables.iter().any(|other| other.name == table.name) {
            problems.push(format!("{}: no searched table", table.name));
        }
    }
    for (t, table) in tables.iter().enumerate() {
        if !present.tables.iter().any(|other| other.name == table.name) {
            problems.push(format!("{}: not a table of {source}", table.name));
        }
        if tables[..t].iter().any(|other| other.name == table.name) {
            problems.push(format!("{}: given twice", table.name));
        }
        if table.values.len() != shape(table).0 || table.values.iter().any(|row| row.len() != shape(table).1) {
            problems.push(format!("{}: the values do not fill the index", table.name));
        }
    }
    if !problems.is_empty() {
        bail!("{source} cannot take the searched tables:\n  {}", problems.join("\n  "));
    }

    // expected tree and the heads to rewrite
    let mut heads = Vec::new();
    for (name, group) in table_groups(&mut library) {
        let table = tables
            .iter()
            .find(|table| table.name == name)
            .with_context(|| format!("{source}:{}: {name} is not a table that tables_of reads", group.line))?;
        for (key, value) in group.attrs.iter_mut() {
            match key.as_str() {
                "index_1" => *value = Value::Complex(vec![list(&table.index_1)]),
                "index_2" => *value = Value::Complex(vec![list(table.index_2.as_deref().unwrap_or_default())]),
                "values" => *value = Value::Complex(table.values.iter().map(|row| list(row)).collect()),
                _ => {}
            }
        }
        heads.push((group.line, table));
    }

    if heads.len() != tables.len() {
        bail!("{source}: {} table groups for {} tables", heads.len(), tables.len());
    }

    // text, from the last table up so that the earlier heads keep their lines
    let mut lines: Vec<String> = text.split('\n').map(str::to_string).collect();
    heads.sort_by_key(|(line, _)| std::cmp::Reverse(*line));
    for (line, table) in &heads {
        rewrite_group(&mut lines, line - 1, table, &format!("{source}:{line}: {}", table.name))?;
    }
    let body = lines.join("\n");
    let body = match body.strip_prefix("/*") {
        Some(rest) => {
            let end = rest.find("*/").with_context(|| format!("{source}: the opening comment is not closed"))?;
            rest[end + 2..].strip_prefix('\n').unwrap_or(&rest[end + 2..]).to_string()
        }
        None => body,
    };
    let written = format!("/* Generated by {command} */\n{body}");

    // what compare-tables reads back
    let again = parse_str(&written, source).context("the written library does not parse")?;
    if without_lines(&again) != without_lines(&library) {
        bail!("{source}: the written library does not read back as the searched tables");
    }
    tables_of(&again, source).context("the written library's tables do not read back")?;
    Ok(written)
}

// SEARCH

fn search(runner: &Runner, cell: &CellRun, job: &Job, entry: &Entry, folder: PathBuf) -> Result<f64> {
    match (job, entry.related_slew) {
        (Job::Constraint(check), Some(related)) => {
            let found = constraint::search_grid(runner, cell, check, &[entry.constrained_slew], &[related], folder)?;
            match found.as_slice() {
                [one] => Ok(one.value * 1e9),
                _ => bail!("{} results for one entry", found.len()),
            }
        }
        (Job::Pulse(check), None) => {
            let widths = pulse::widths(runner, cell, check, &[entry.constrained_slew], Prediction::Full, folder)?;
            match widths.as_slice() {
                [one] => Ok(*one),
                _ => bail!("{} results for one entry", widths.len()),
            }
        }
        _ => bail!("{}: the check does not search this table", entry.key()),
    }
}

// COMMAND

pub fn run(config: &Path, point: &str, library: &Path, output: &Path) -> Result<()> {
    let command = format!(
        "kalvt full-bracket --config {} --point {point} --library {} --output {}",
        config.display(),
        library.display(),
        output.display()
    );
    generate(config, point, library, output, Path::new("build"), &command)
}

/// The reference written to `output`, with its sessions and cache under `build`.
pub fn generate(config_path: &Path, point_name: &str, library_path: &Path, output: &Path, build: &Path, command: &str) -> Result<()> {
    let start = Instant::now();
    let config = Config::read(config_path)?;
    let point = resolved_point(&config, point_name, build)?;
    let source = library_path.display().to_string();
    let library = open_at_point(library_path, &point)?;
    let text = fs::read_to_string(library_path).with_context(|| format!("cannot read {source}"))?;
    let tables = tables_of(&library, &source)?;

    let mut cells: Vec<&str> = Vec::new();
    for cell in tables.tables.iter().filter_map(|table| table.name.split('/').next()) {
        if !cells.contains(&cell) {
            cells.push(cell);
        }
    }
    let foreign: Vec<&str> = cells.iter().copied().filter(|cell| !config.library.cells.iter().any(|name| name == cell)).collect();
    if !foreign.is_empty() {
        bail!("{source} holds tables of {}, which the run configuration does not name", foreign.join(", "));
    }

    let pdk_root = config::pdk_root()?;
    let header = read_header(&config.header_path(&pdk_root))?;
    let layout = layout(&tables, &pulse::slews(&header, &config.grid)?)?;
    let all = entries(&layout);
    let mut runs = Vec::new();
    let mut work: Vec<(usize, Job, Entry)> = Vec::new();
    for name in &cells {
        let run = prepare_cell(&pdk_root, build, &header, &point, &config.grid, name)?;
        for (t, job) in pair(&layout, name, &jobs(&run.cell, &run.roles)?, &source)? {
            for entry in all.iter().filter(|entry| entry.table == layout[t].name) {
                work.push((runs.len(), job.clone(), entry.clone()));
            }
        }
        runs.push(run);
    }
    // constraint searches take longest, so they start first
    work.sort_by_key(|(index, job, _)| (!matches!(job, Job::Constraint(_)), *index));

    let runner = Runner::new(&pdk_root, Some(build.join("cache")))?;
    let pool = worker_pool()?;
    let bar = progress(work.len(), &point.name, "full-bracket entries");
    let results: Vec<Result<(Entry, f64)>> = pool.install(|| {
        work.par_iter()
            .with_max_len(1)
            .map(|(index, job, entry)| {
                let folder = build.join(FOLDER).join(&point.name).join(entry.cell()).join(entry.session(job));
                bar.set_message(entry.key());
                let value = search(&runner, &runs[*index], job, entry, folder);
                bar.inc(1);
                Ok((entry.clone(), value.with_context(|| entry.key())?))
            })
            .collect()
    });
    bar.finish_and_clear();

    let mut found = Vec::new();
    let mut failures = String::new();
    for result in results {
        match result {
            Ok(pair) => found.push(pair),
            Err(error) => writeln!(failures, "\n  {error:#}").unwrap(),
        }
    }
    if !failures.is_empty() {
        bail!("{} of {} full-bracket searches failed, {} is not written:{failures}", work.len() - found.len(), work.len(), output.display());
    }
    let written = substitute(&text, &source, command, &fill(&layout, &found)?)?;
    crate::files::write_whole(output, written)?;
    println!("{} entries of {} tables in {:.0} s", found.len(), layout.len(), start.elapsed().as_secs_f64());
    println!("wrote {}", output.display());
    Ok(())
}
