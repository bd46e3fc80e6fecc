use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, anyhow, bail};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use serde_json::json;

use crate::config::{self, Config};
use crate::liberty::tables::{Table, TableSet, library_number, tables_of};
use crate::liberty::header::{Header, read_header};
use crate::liberty::parse::{Group, parse_file};
use crate::liberty::writer::format_number;
use crate::flow::resolved_point;
use crate::measure::constraint;
use crate::measure::run::{CellRun, Job, jobs, prepare_cell, progress, worker_pool};
use crate::measure::search::Prediction;
use crate::measure::{PULSE_TEMPLATE, pulse, root_midpoint, sqrt_spaced};
use crate::spice::session::Runner;

// RULES

pub const BOUND_PS: f64 = 5.0;
pub const ADDED_BOUND_PS: f64 = 2.0; // a searched table value against a full-bracket search, as compare-tables

// Bound of a place: the added point below a pulse-width knee is a table point, whose searched
// value has no full-bracket reference elsewhere, so it is held to the searches' own bound.
pub fn bound_of(place: &str) -> f64 {
    if place == ADDED { ADDED_BOUND_PS } else { BOUND_PS }
}
pub const SLOW_SETUP_SLEW: f64 = 0.18; // ns, a falling D's setup here was 30 ps off a 4 x 4 grid
const NEAR_SHARE: f64 = 0.01; // of an index point, too close for the 0.18 ns case

// Table values carry six significant digits, so a difference of exactly the bound can land a
// few ulps above it. We allow that much before calling it a miss.
const ROUNDING_PS: f64 = 1e-6;

// The library prints six significant digits and the configured grid is rounded to 1e-6 ns.
const GRID_MATCH_SHARE: f64 = 1e-5;

pub const INSIDE: &str = "inside";
pub const LAST: &str = "last";
pub const KNEE: &str = "knee";
pub const BELOW_KNEE: &str = "below-knee";
pub const FIRST: &str = "first";
pub const ADDED: &str = "added";
pub const INTERVAL: &str = "interval"; // with the constrained and related interval, from 0

pub use crate::liberty::interpolate::{bilinear, linear};

// POINT PICKING

fn middle_interval(index: &[f64], label: &str) -> Result<f64> {
    if index.len() < 2 {
        bail!("{label} has {} points, an interval needs two", index.len());
    }
    let lower = (index.len() - 2) / 2;
    Ok(root_midpoint(index[lower], index[lower + 1]))
}

fn last_interval(index: &[f64], label: &str) -> Result<f64> {
    if index.len() < 2 {
        bail!("{label} has {} points, an interval needs two", index.len());
    }
    Ok(root_midpoint(index[index.len() - 2], index[index.len() - 1]))
}

// A picked slew must fall strictly between two index points, or the table has seen it.
fn off_grid(index: &[f64], at: f64, label: &str) -> Result<()> {
    let inside = at > index[0] && at < index[index.len() - 1];
    if !inside || index.contains(&at) {
        bail!("{label}: the picked slew {} ns is not strictly between two index points", format_number(at));
    }
    Ok(())
}

/// The unseen points of a constraint table, as (place, constrained slew, related slew) in ns:
/// one off the grid in both axes at 0.18 ns of constrained slew where the index allows, one in
/// the last interval of both axes, and one in every interval of each axis.
pub fn constraint_points(index_1: &[f64], index_2: &[f64]) -> Result<Vec<(String, f64, f64)>> {
    if index_1.len() < 2 || index_2.len() < 2 {
        bail!("a constraint table needs two or more points on each index");
    }
    let slow_setup = SLOW_SETUP_SLEW > index_1[0]
        && SLOW_SETUP_SLEW < index_1[index_1.len() - 1]
        && index_1.iter().all(|point| (SLOW_SETUP_SLEW - point).abs() > NEAR_SHARE * point);
    let inside_1 = if slow_setup { SLOW_SETUP_SLEW } else { middle_interval(index_1, "index_1")? };
    let mut points = vec![
        (INSIDE.to_string(), inside_1, middle_interval(index_2, "index_2")?),
        (LAST.to_string(), last_interval(index_1, "index_1")?, last_interval(index_2, "index_2")?),
    ];
    for (i, j) in covering_intervals(index_1.len() - 1, index_2.len() - 1) {
        let at = (root_midpoint(index_1[i], index_1[i + 1]), root_midpoint(index_2[j], index_2[j + 1]));
        if !points.iter().any(|(_, x1, x2)| (*x1, *x2) == at) {
            points.push((format!("{INTERVAL}-{i}-{j}"), at.0, at.1));
        }
    }
    for (_, x1, x2) in &points {
        off_grid(index_1, *x1, "index_1")?;
        off_grid(index_2, *x2, "index_2")?;
    }
    if points[0].1 == points[1].1 && points[0].2 == points[1].2 {
        bail!("the inside and last-interval points coincide, the index is too short");
    }
    Ok(points)
}

/// Interval pairs (constrained, related), from 0, that hold every interval of each axis: a
/// diagonal that wraps round, placed so that the middle constrained interval meets the first
/// related one, where the hold of a slow data edge against a fast clock bends most.
pub fn covering_intervals(intervals_1: usize, intervals_2: usize) -> Vec<(usize, usize)> {
    let shift = intervals_2 - (intervals_1 - 1) / 2 % intervals_2;
    (0..intervals_1.max(intervals_2)).map(|k| (k % intervals_1, (k + shift) % intervals_2)).collect()
}

/// The knee of a pulse-width index: the larger of the two points added to the configured grid in
/// its first interval, the other being the point on the curve below the knee.
pub fn find_knee(index: &[f64], grid: &[f64]) -> Result<f64> {
    let on_grid = |at: f64| grid.iter().any(|point| (point - at).abs() <= GRID_MATCH_SHARE * point.abs());
    let added: Vec<f64> = index.iter().copied().filter(|at| !on_grid(*at)).collect();
    let missing = grid
        .iter()
        .filter(|point| !index.iter().any(|at| (*point - at).abs() <= GRID_MATCH_SHARE * point.abs()))
        .count();
    match (added.as_slice(), missing) {
        ([below, knee], 0) if index.len() == grid.len() + 2 && grid.len() >= 2 && grid[0] < *below && knee < &grid[1] => {
            Ok(*knee)
        }
        _ => bail!(
            "index ({}) is not the configured grid ({}) and two added points in its first interval",
            text(index),
            text(grid)
        ),
    }
}

/// The unseen points of a pulse-width table, as (place, slew) in ns: in the first interval and
/// between the point below the knee and the knee, where the width bends, just past the knee, and
/// in the last interval.
pub fn pulse_points(index: &[f64], knee: f64) -> Result<Vec<(&'static str, f64)>> {
    let k = index
        .iter()
        .position(|&at| at == knee)
        .with_context(|| format!("the knee {} ns is not on the index", format_number(knee)))?;
    if k < 2 || k + 2 >= index.len() {
        bail!("the knee {} ns leaves no interval between it and the last one", format_number(knee));
    }
    let mut points = vec![
        (FIRST, root_midpoint(index[0], index[1])),
        (BELOW_KNEE, root_midpoint(index[k - 1], index[k])),
        (KNEE, root_midpoint(index[k], index[k + 1])),
        (LAST, last_interval(index, "index_1")?),
    ];
    for (_, at) in &points {
        off_grid(index, *at, "index_1")?;
    }
    points.push((ADDED, index[k - 1]));
    Ok(points)
}

fn text(index: &[f64]) -> String {
    index.iter().map(|&value| format_number(value)).collect::<Vec<_>>().join(", ")
}

// TARGETS

// One unseen point of one table and the product check that searches it.
#[derive(Clone, Debug)]
pub struct Target {
    pub cell: String,
    pub job: Job, // a constraint or pulse job
    pub related: String,
    pub timing_type: String,
    pub table: String, // rise_constraint or fall_constraint
    pub place: String,
    pub constrained_slew: f64,     // ns
    pub related_slew: Option<f64>, // ns, none for a pulse width
    pub table_value: f64,          // ns, interpolated
}

impl Target {
    pub fn pin(&self) -> &str {
        match &self.job {
            Job::Constraint(check) => &check.pin,
            Job::Pulse(check) => &check.pin,
            _ => unreachable!("targets hold constraint and pulse jobs only"),
        }
    }

    pub fn session(&self) -> String {
        format!("{}-{}", self.job.name(), self.place)
    }
}

fn table_kind(rises: bool) -> &'static str {
    if rises { "rise_constraint" } else { "fall_constraint" }
}

/// The unseen points of every constraint and pulse-width table of one cell, from the cell's
/// constraint and pulse jobs. A job without its table, or a table that no job measures, fails.
pub fn targets(tables: &TableSet, cell: &str, cell_jobs: &[Job], pulse_grid: &[f64]) -> Result<Vec<Target>> {
    let mine: Vec<(&Table, Vec<&str>)> = tables
        .tables
        .iter()
        .map(|table| (table, table.name.split('/').collect::<Vec<&str>>()))
        .filter(|(_, parts)| parts.len() == 5 && parts[0] == cell)
        .collect();
    let mut claimed = vec![false; mine.len()];
    let mut problems = Vec::new();
    let mut found: Vec<(Job, usize)> = Vec::new();
    for job in cell_jobs {
        if !matches!(job, Job::Constraint(_) | Job::Pulse(_)) {
            continue;
        }
        let wanted = |parts: &Vec<&str>| match job {
            Job::Constraint(check) => {
                parts[1] == check.pin
                    && parts[2] == check.related
                    && parts[3] == check.timing_type
                    && parts[4] == table_kind(check.rises)
            }
            Job::Pulse(check) => {
                parts[1] == check.pin
                    && parts[2] == check.pin
                    && parts[3] == "min_pulse_width"
                    && parts[4] == table_kind(check.high)
            }
            _ => false,
        };
        let matching: Vec<usize> = (0..mine.len()).filter(|&k| wanted(&mine[k].1)).collect();
        match matching.as_slice() {
            [k] => {
                claimed[*k] = true;
                found.push((job.clone(), *k));
            }
            [] => problems.push(format!("{cell} {}: no table in {}", job.name(), tables.source)),
            more => problems.push(format!("{cell} {}: {} tables in {}", job.name(), more.len(), tables.source)),
        }
    }
    for (k, (table, _)) in mine.iter().enumerate() {
        if !claimed[k] {
            problems.push(format!("{}: no check of the cell measures this table", table.name));
        }
    }
    if !problems.is_empty() {
        bail!("{} cannot be checked:\n  {}", cell, problems.join("\n  "));
    }

    let mut targets = Vec::new();
    for (job, k) in found {
        let (table, parts) = &mine[k];
        let target = |place: String, constrained_slew, related_slew, table_value| Target {
            cell: cell.to_string(),
            job: job.clone(),
            related: parts[2].to_string(),
            timing_type: parts[3].to_string(),
            table: parts[4].to_string(),
            place,
            constrained_slew,
            related_slew,
            table_value,
        };
        let at = |error: anyhow::Error| error.context(format!("{} of {}", table.name, tables.source));
        match (&job, &table.index_2) {
            (Job::Constraint(_), Some(index_2)) => {
                for (place, x1, x2) in constraint_points(&table.index_1, index_2).map_err(at)? {
                    let value = bilinear(&table.index_1, index_2, &table.values, x1, x2).map_err(at)?;
                    targets.push(target(place, x1, Some(x2), value));
                }
            }
            (Job::Pulse(_), None) => {
                let knee = find_knee(&table.index_1, pulse_grid).map_err(at)?;
                for (place, slew) in pulse_points(&table.index_1, knee).map_err(at)? {
                    let value = linear(&table.index_1, &table.values[0], slew).map_err(at)?;
                    targets.push(target(place.to_string(), slew, None, value));
                }
            }
            _ => bail!("{} of {}: the table has the wrong number of axes", table.name, tables.source),
        }
    }
    Ok(targets)
}

// FRESH SEARCH

/// One unseen point searched afresh from the full bracket, in ns, in its own session folder.
pub fn search_fresh(runner: &Runner, cell: &CellRun, target: &Target, folder: PathBuf) -> Result<f64> {
    match (&target.job, target.related_slew) {
        (Job::Constraint(check), Some(related)) => {
            let found = constraint::search_grid(runner, cell, check, &[target.constrained_slew], &[related], folder)?;
            match found.as_slice() {
                [one] => Ok(one.value * 1e9),
                _ => bail!("{} results for one point", found.len()),
            }
        }
        (Job::Pulse(check), None) => {
            let widths = pulse::widths(runner, cell, check, &[target.constrained_slew], Prediction::Full, folder)?;
            match widths.as_slice() {
                [one] => Ok(*one),
                _ => bail!("{} results for one point", widths.len()),
            }
        }
        _ => bail!("{} {}: no search for this target", target.cell, target.session()),
    }
}

// JUDGEMENT

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Row {
    pub cell: String,
    pub pin: String,
    pub related: String,
    pub timing_type: String,
    pub table: String,
    pub place: String,
    pub constrained_slew: f64,     // ns
    pub related_slew: Option<f64>, // ns
    pub table_value: f64,          // ns
    pub fresh_value: f64,          // ns
    pub session: String,
    pub seconds: f64,
}

impl Row {
    pub fn difference_ps(&self) -> f64 {
        (self.fresh_value - self.table_value) * 1000.0
    }

    pub fn key(&self) -> String {
        let related = match self.related_slew {
            Some(slew) => format!(", related slew {} ns", format_number(slew)),
            None => String::new(),
        };
        format!(
            "{}/{}/{}/{}/{} {} (constrained slew {} ns{related})",
            self.cell,
            self.pin,
            self.related,
            self.timing_type,
            self.table,
            self.place,
            format_number(self.constrained_slew)
        )
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub largest: usize,
    pub misses: Vec<usize>,
}

impl Verdict {
    pub fn passed(&self) -> bool {
        self.misses.is_empty()
    }
}

/// The row of the largest |difference| (the first of equal ones) and every row beyond the bound.
pub fn judge(rows: &[Row]) -> Result<Verdict> {
    if rows.is_empty() {
        bail!("no unseen point was searched");
    }
    let mut largest = 0;
    for (k, row) in rows.iter().enumerate() {
        if !row.difference_ps().is_finite() {
            bail!("{}: the difference is not a number", row.key());
        }
        if row.difference_ps().abs() > rows[largest].difference_ps().abs() {
            largest = k;
        }
    }
    let misses =
        (0..rows.len()).filter(|&k| rows[k].difference_ps().abs() > bound_of(&rows[k].place) + ROUNDING_PS).collect();
    Ok(Verdict { largest, misses })
}

pub fn render(rows: &[Row], verdict: &Verdict) -> String {
    let mut out = String::new();
    let header = [
        "cell",
        "pin",
        "related",
        "type",
        "table",
        "point",
        "constrained ns",
        "related ns",
        "table ns",
        "fresh ns",
        "difference ps",
    ];
    let mut lines: Vec<Vec<String>> = vec![header.iter().map(|word| word.to_string()).collect()];
    for row in rows {
        lines.push(vec![
            row.cell.clone(),
            row.pin.clone(),
            row.related.clone(),
            row.timing_type.clone(),
            row.table.clone(),
            row.place.clone(),
            format_number(row.constrained_slew),
            row.related_slew.map(format_number).unwrap_or_else(|| "-".to_string()),
            format_number(row.table_value),
            format!("{:.6}", row.fresh_value),
            format!("{:+.3}", row.difference_ps()),
        ]);
    }
    let widths: Vec<usize> =
        (0..header.len()).map(|c| lines.iter().map(|line| line[c].chars().count()).max().unwrap_or(0)).collect();
    for line in &lines {
        let cells: Vec<String> = line.iter().zip(&widths).map(|(cell, width)| format!("{cell:width$}")).collect();
        writeln!(out, "{}", cells.join("  ").trim_end()).unwrap();
    }

    let largest = &rows[verdict.largest];
    writeln!(out, "largest |difference|: {:.3} ps at {}", largest.difference_ps().abs(), largest.key()).unwrap();
    if verdict.passed() {
        writeln!(out, "check-unseen: PASS ({} points within {BOUND_PS} ps, added pulse points within {ADDED_BOUND_PS} ps)", rows.len()).unwrap();
    } else {
        writeln!(out, "check-unseen: FAIL ({} of {} points beyond {BOUND_PS} ps, or {ADDED_BOUND_PS} ps at added pulse points)", verdict.misses.len(), rows.len())
            .unwrap();
        for &k in &verdict.misses {
            writeln!(out, "miss: {} is {:+.3} ps off", rows[k].key(), rows[k].difference_ps()).unwrap();
        }
    }
    out
}

// LIBRARY

// The point and device setting that the library names in its comment, which characterise writes
// as "..., point NAME, ..., dl X m, dvt Y V".
pub fn library_setting(library: &Group, source: &str) -> Result<(String, f64, f64)> {
    let comment = library.simple("comment").with_context(|| format!("{source}: no comment naming the point"))?;
    let mut point = None;
    let mut dl = None;
    let mut dvt = None;
    for part in comment.split(", ") {
        if let Some(name) = part.strip_prefix("point ") {
            point = Some(name.to_string());
        } else if let Some(value) = part.strip_prefix("dl ").and_then(|rest| rest.strip_suffix(" m")) {
            dl = value.parse::<f64>().ok();
        } else if let Some(value) = part.strip_prefix("dvt ").and_then(|rest| rest.strip_suffix(" V")) {
            dvt = value.parse::<f64>().ok();
        }
    }
    match (point, dl, dvt) {
        (Some(point), Some(dl), Some(dvt)) => Ok((point, dl, dvt)),
        _ => bail!("{source}: the comment does not name the point, dl and dvt (\"{comment}\")"),
    }
}

/// A library that characterise wrote at `point`: its comment names the point and its device
/// setting, and its nominal supply and temperature are the point's.
pub fn open_at_point(path: &Path, point: &config::Point) -> Result<Group> {
    let source = path.display().to_string();
    let library = parse_file(path)?;
    let (name, dl, dvt) = library_setting(&library, &source)?;
    let (point_dl, point_dvt) = point.devices()?;
    if name != point.name || dl != point_dl || dvt != point_dvt {
        bail!(
            "{source} is point {name} at dl {dl} m, dvt {dvt} V, not point {} at dl {point_dl} m, dvt {point_dvt} V",
            point.name
        );
    }
    let voltage = library_number(&library, "nom_voltage", &source)?;
    let temperature = library_number(&library, "nom_temperature", &source)?;
    if (voltage - point.vdd).abs() > 1e-9 || (temperature - point.temperature).abs() > 1e-9 {
        bail!(
            "{source} is at {voltage} V and {temperature} C, point {} at {} V and {} C",
            point.name,
            point.vdd,
            point.temperature
        );
    }
    Ok(library)
}

/// The library's constraint and pulse-width tables, once its point, supply, temperature and
/// device setting are those of `point`.
pub fn read_library(path: &Path, point: &config::Point) -> Result<TableSet> {
    let source = path.display().to_string();
    let library = open_at_point(path, point)?;
    let tables = tables_of(&library, &source)?;
    if !tables.tables.iter().any(|table| table.index_2.is_some()) {
        bail!("{source}: no constraint table");
    }
    Ok(tables)
}

fn pulse_grid(header: &Header, grid: &config::GridConfig) -> Result<Vec<f64>> {
    let template = header.template(PULSE_TEMPLATE)?;
    let index = template.indices.first().context("pulse template without an index")?;
    match (index.first(), index.last()) {
        (Some(&first), Some(&last)) if first > 0.0 && last > first => Ok(sqrt_spaced(first, last, grid.pulse_points)),
        _ => bail!("template {PULSE_TEMPLATE} has no rising positive index"),
    }
}

// COMMAND

pub fn run(config: &Path, point: &str, library: &Path, cells: &[String]) -> Result<()> {
    check(config, point, library, cells, Path::new("build"))
}

/// The check with its sessions, cache and report under `build`.
pub fn check(config_path: &Path, point_name: &str, library_path: &Path, only: &[String], build: &Path) -> Result<()> {
    let start = Instant::now();
    let config = Config::read(config_path)?;
    config.point(point_name)?;

    // a report of an earlier run must not outlive a failed one
    let report = report_path(build, point_name);
    if report.exists() {
        fs::remove_file(&report).with_context(|| format!("cannot remove {}", report.display()))?;
    }

    let point = resolved_point(&config, point_name, build)?;
    for name in only {
        if !config.library.cells.contains(name) {
            bail!("cell {name} is not in the run configuration");
        }
    }
    let cells: Vec<&String> =
        config.library.cells.iter().filter(|cell| only.is_empty() || only.contains(cell)).collect();
    let tables = read_library(library_path, &point)?;

    let mut others: Vec<&str> = tables
        .tables
        .iter()
        .filter_map(|table| table.name.split('/').next())
        .filter(|cell| !cells.iter().any(|name| name.as_str() == *cell))
        .collect();
    others.sort();
    others.dedup();
    if !others.is_empty() {
        if only.is_empty() {
            bail!("{} holds tables of {}, which the run configuration does not name", tables.source, others.join(", "));
        }
        println!("not checked, not asked for: {}", others.join(", "));
    }

    let pdk_root = config::pdk_root()?;
    let header = read_header(&config.header_path(&pdk_root))?;
    let grid = pulse_grid(&header, &config.grid)?;
    let mut runs = Vec::new();
    let mut work: Vec<(usize, Target)> = Vec::new();
    for name in &cells {
        let run = prepare_cell(&pdk_root, build, &header, &point, &config.grid, name)?;
        for target in targets(&tables, name, &jobs(&run.cell, &run.roles)?, &grid)? {
            work.push((runs.len(), target));
        }
        runs.push(run);
    }
    if !work.iter().any(|(_, target)| matches!(target.job, Job::Constraint(_))) {
        bail!("the cells checked have no constraint table");
    }
    // constraint searches take longest, so they start first
    work.sort_by_key(|(index, target)| (!matches!(target.job, Job::Constraint(_)), *index));

    let runner = Runner::new(&pdk_root, Some(build.join("cache")))?;
    let pool = worker_pool()?;
    let bar = progress(work.len(), &point.name, "unseen points");
    let results: Vec<Result<Row>> = pool.install(|| {
        work.par_iter()
            .with_max_len(1)
            .map(|(index, target)| {
                let run = &runs[*index];
                let folder = run.folder.join(format!("{}-unseen-{}", point.name, target.session()));
                bar.set_message(format!("{} {}", target.cell, target.session()));
                let begun = Instant::now();
                let fresh = search_fresh(&runner, run, target, folder.clone());
                bar.inc(1);
                let fresh = fresh.with_context(|| format!("{} {}", target.cell, target.session()))?;
                Ok(Row {
                    cell: target.cell.clone(),
                    pin: target.pin().to_string(),
                    related: target.related.clone(),
                    timing_type: target.timing_type.clone(),
                    table: target.table.clone(),
                    place: target.place.clone(),
                    constrained_slew: target.constrained_slew,
                    related_slew: target.related_slew,
                    table_value: target.table_value,
                    fresh_value: fresh,
                    session: folder.display().to_string(),
                    seconds: begun.elapsed().as_secs_f64(),
                })
            })
            .collect()
    });
    bar.finish_and_clear();

    let mut rows = Vec::new();
    let mut failures = Vec::new();
    for result in results {
        match result {
            Ok(row) => rows.push(row),
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    let verdict = if rows.is_empty() { None } else { Some(judge(&rows)?) };
    if let Some(verdict) = &verdict {
        print!("{}", render(&rows, verdict));
    }
    for failure in &failures {
        println!("search failed: {failure}");
    }
    println!("{} sessions in {:.0} s", work.len(), start.elapsed().as_secs_f64());

    let passed = failures.is_empty() && verdict.as_ref().is_some_and(Verdict::passed);
    write_report(&report, &point, library_path, &cells, &rows, verdict.as_ref(), &failures, passed)?;
    println!("wrote {}", report.display());
    if !failures.is_empty() {
        bail!("{} of {} unseen-point searches failed", failures.len(), work.len());
    }
    let verdict = verdict.ok_or_else(|| anyhow!("no unseen point was searched"))?;
    if !verdict.passed() {
        let named: Vec<String> = verdict
            .misses
            .iter()
            .map(|&k| format!("{} is {:+.3} ps off", rows[k].key(), rows[k].difference_ps()))
            .collect();
        bail!(
            "{} of {} unseen points beyond {BOUND_PS} ps, or {ADDED_BOUND_PS} ps at added pulse points:\n  {}",
            verdict.misses.len(),
            rows.len(),
            named.join("\n  ")
        );
    }
    Ok(())
}

// What the report generator reads back of the check's JSON file.
#[derive(Debug, Deserialize)]
pub struct Written {
    pub point: String,
    pub rows: Vec<Row>,
    pub passed: bool,
}

pub fn report_path(build: &Path, point: &str) -> PathBuf {
    build.join("checks").join(format!("unseen_{point}.json"))
}

#[allow(clippy::too_many_arguments)]
fn write_report(
    path: &Path,
    point: &config::Point,
    library: &Path,
    cells: &[&String],
    rows: &[Row],
    verdict: Option<&Verdict>,
    failures: &[String],
    passed: bool,
) -> Result<()> {
    let (dl, dvt) = point.devices()?;
    let mut listed = Vec::new();
    for row in rows {
        let mut value = serde_json::to_value(row)?;
        value["difference_ps"] = json!(row.difference_ps());
        listed.push(value);
    }
    let largest = verdict.map(|verdict| {
        let row = &rows[verdict.largest];
        json!({ "point": row.key(), "difference_ps": row.difference_ps() })
    });
    let report = json!({
        "point": point.name,
        "library": library.display().to_string(),
        "dl": dl,
        "dvt": dvt,
        "cells": cells,
        "bound_ps": BOUND_PS,
        "rows": listed,
        "largest": largest,
        "misses": verdict.map(|verdict| verdict.misses.iter().map(|&k| rows[k].key()).collect::<Vec<_>>()),
        "failures": failures,
        "passed": passed,
    });
    crate::files::write_whole(path, serde_json::to_string_pretty(&report)? + "\n")
}
