use anyhow::{Context, Result, anyhow, bail};
use std::fmt::Write;
use std::path::Path;

use crate::liberty::interpolate::linear;
use crate::liberty::tables::{Table, TableSet, read_tables};
use crate::liberty::writer::format_number;

// RULES

const INDEX_MATCH_NS: f64 = 1e-9;

pub const KEY_PREFIX: &str = "searches:";

// Values carry six significant digits, so a step of exactly the tolerance between two of them
// can land a few ulps above it. We allow that much before calling a difference a miss.
const ROUNDING_PS: f64 = 1e-6;

// PENDING LIST

/// Keys of the pending rows that start with `searches:`.
pub fn read_pending(path: &Path) -> Result<Vec<String>> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut keys: Vec<String> = Vec::new();
    for (n, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let mut words = line.split_whitespace();
        let key = words.next().unwrap_or_default();
        if !key.starts_with(KEY_PREFIX) {
            continue;
        }
        if words.next().is_none() {
            bail!("{}:{}: {key} has no reason", path.display(), n + 1);
        }
        if keys.iter().any(|known| known == key) {
            bail!("{}:{}: {key} is listed twice", path.display(), n + 1);
        }
        keys.push(key.to_string());
    }
    Ok(keys)
}

// COMPARISON

#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub key: String, // NAME[i,j] or NAME[i], without the prefix
    pub position: String,
    pub library: f64,
    pub reference: f64,
    pub interpolated: bool,
}

impl Point {
    pub fn difference_ps(&self) -> f64 {
        (self.library - self.reference).abs() * 1000.0
    }

    pub fn row(&self) -> String {
        format!(
            "{KEY_PREFIX}{}  Searched value {} ns against the full-bracket reference {} ns, {:.3} ps apart.",
            self.key,
            format_number(self.library),
            format_number(self.reference),
            self.difference_ps()
        )
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct TableResult {
    pub name: String,
    pub count: usize,
    pub interpolated: usize,
    pub worst: Point,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub point: Point,
    pub listed: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Stale {
    pub key: String,
    pub now_ps: Option<f64>, // None when the library has no such value
}

#[derive(Clone, Debug, PartialEq)]
pub struct Report {
    pub tolerance_ps: f64,
    pub pending: String,
    pub tables: Vec<TableResult>,
    pub worst: Point,
    pub misses: Vec<Miss>,
    pub stale: Vec<Stale>,
    pub uncompared: Vec<String>, // added points the reference has no value for
}

/// Pairs every table of the two sets and judges each value; a table that cannot be paired or
/// compared is an error naming it.
pub fn compare(
    reference: &TableSet,
    library: &TableSet,
    tolerance_ps: f64,
    pending: &[String],
    pending_source: &str,
) -> Result<Report> {
    if !(tolerance_ps.is_finite() && tolerance_ps >= 0.0) {
        bail!("tolerance {tolerance_ps} ps is not a number of zero or more");
    }
    if reference.tables.is_empty() {
        bail!("{}: no constraint or pulse-width table", reference.source);
    }

    // pairing
    let mut problems = Vec::new();
    for table in &reference.tables {
        if library.find(&table.name).is_none() {
            problems.push(format!(
                "{} is in {} but not in {}",
                table.name, reference.source, library.source
            ));
        }
    }
    for table in &library.tables {
        if reference.find(&table.name).is_none() {
            problems.push(format!(
                "{} is in {} but not in {}",
                table.name, library.source, reference.source
            ));
        }
    }

    let mut points_of = Vec::new();
    let mut uncompared = Vec::new();
    for table in &reference.tables {
        let Some(other) = library.find(&table.name) else {
            continue;
        };
        match table_points(table, other, &reference.source, &library.source) {
            Ok((points, added)) => {
                points_of.push((table.name.clone(), points));
                uncompared.extend(added);
            }
            Err(error) => problems.push(format!("{error:#}")),
        }
    }
    if !problems.is_empty() {
        bail!(
            "{} of {} cannot be compared with {}:\n  {}",
            plural(problems.len(), "table"),
            library.source,
            reference.source,
            problems.join("\n  ")
        );
    }

    // judgement
    let mut tables = Vec::new();
    let mut misses: Vec<Miss> = Vec::new();
    let mut all = Vec::new();
    for (name, points) in points_of {
        let worst = worst_of(&points).clone();
        tables.push(TableResult {
            name,
            count: points.len(),
            interpolated: points.iter().filter(|point| point.interpolated).count(),
            worst,
        });
        for point in points {
            if point.difference_ps() > tolerance_ps + ROUNDING_PS {
                let key = format!("{KEY_PREFIX}{}", point.key);
                misses.push(Miss {
                    listed: pending.contains(&key),
                    point: point.clone(),
                });
            }
            all.push(point);
        }
    }
    let worst = worst_of(&all).clone();

    let stale = pending
        .iter()
        .filter(|key| key.starts_with(KEY_PREFIX))
        .filter(|key| {
            !misses
                .iter()
                .any(|miss| format!("{KEY_PREFIX}{}", miss.point.key) == **key)
        })
        .map(|key| Stale {
            key: key.clone(),
            now_ps: all
                .iter()
                .find(|point| format!("{KEY_PREFIX}{}", point.key) == **key)
                .map(Point::difference_ps),
        })
        .collect();

    Ok(Report {
        tolerance_ps,
        pending: pending_source.to_string(),
        tables,
        worst,
        misses,
        stale,
        uncompared,
    })
}

// The first of equal differences is kept, so the report does not depend on float ties.
fn worst_of(points: &[Point]) -> &Point {
    let mut worst = &points[0];
    for point in &points[1..] {
        if point.difference_ps() > worst.difference_ps() {
            worst = point;
        }
    }
    worst
}

// The points of a pair of tables, and the keys of library points that have no reference value. A
// pulse-width index may hold one point more than the reference, its lowest point off the
// reference's index, which is the point on the curve below the knee.
fn table_points(
    reference: &Table,
    library: &Table,
    reference_source: &str,
    library_source: &str,
) -> Result<(Vec<Point>, Vec<String>)> {
    let name = &library.name;
    let mut points = Vec::new();
    let mut added = Vec::new();

    match (&reference.index_2, &library.index_2) {
        (Some(reference_index_2), Some(library_index_2)) => {
            for (label, ours, theirs) in [
                ("index_1", &library.index_1, &reference.index_1),
                ("index_2", library_index_2, reference_index_2),
            ] {
                let same = ours.len() == theirs.len()
                    && ours
                        .iter()
                        .zip(theirs.iter())
                        .all(|(a, b)| (a - b).abs() <= INDEX_MATCH_NS);
                if !same {
                    bail!(
                        "{name}: {label} ({}) of {library_source} differs from ({}) of {reference_source}",
                        index_text(ours),
                        index_text(theirs)
                    );
                }
            }
            for (i, (ours, theirs)) in library.values.iter().zip(&reference.values).enumerate() {
                for (j, (value, expected)) in ours.iter().zip(theirs).enumerate() {
                    points.push(Point {
                        key: format!("{name}[{i},{j}]"),
                        position: format!("[{i},{j}]"),
                        library: *value,
                        reference: *expected,
                        interpolated: false,
                    });
                }
            }
        }
        (None, None) => {
            let extra = library.index_1.len() == reference.index_1.len() + 1;
            if library.index_1.len() != reference.index_1.len() && !extra {
                bail!(
                    "{name}: {library_source} has {} index points and {reference_source} has {}",
                    library.index_1.len(),
                    reference.index_1.len()
                );
            }
            let reference_values = &reference.values[0];
            let mut moved = 0;
            for (i, (&at, &value)) in library.index_1.iter().zip(&library.values[0]).enumerate() {
                let on_grid = reference
                    .index_1
                    .iter()
                    .position(|&point| (point - at).abs() <= INDEX_MATCH_NS);
                let (expected, interpolated) = match on_grid {
                    Some(k) => (reference_values[k], false),
                    None if extra && added.is_empty() => {
                        added.push(format!("{name}[{i}] at {} ns", format_number(at)));
                        continue;
                    }
                    None => {
                        moved += 1;
                        let expected = linear(&reference.index_1, reference_values, at)
                            .map_err(|_| {
                                anyhow!(
                                    "{name}: index point [{i}] {} ns of {library_source} lies outside {} to {} ns of {reference_source}",
                                    format_number(at),
                                    format_number(reference.index_1[0]),
                                    format_number(reference.index_1[reference.index_1.len() - 1])
                                )
                            })?;
                        (expected, true)
                    }
                };
                points.push(Point {
                    key: format!("{name}[{i}]"),
                    position: format!("[{i}]"),
                    library: value,
                    reference: expected,
                    interpolated,
                });
            }
            if moved > 1 {
                bail!(
                    "{name}: {moved} index points of {library_source} are not on the index of {reference_source}, only one may move",
                );
            }
        }
        _ => bail!(
            "{name}: one of {library_source} and {reference_source} holds it as a 1-D table and the other as 2-D"
        ),
    }
    Ok((points, added))
}

fn index_text(index: &[f64]) -> String {
    index
        .iter()
        .map(|&value| format_number(value))
        .collect::<Vec<_>>()
        .join(", ")
}

fn plural(count: usize, noun: &str) -> String {
    if count == 1 {
        format!("1 {noun}")
    } else {
        format!("{count} {noun}s")
    }
}

// REPORT

impl Report {
    pub fn unlisted(&self) -> usize {
        self.misses.iter().filter(|miss| !miss.listed).count()
    }

    pub fn passed(&self) -> bool {
        self.unlisted() == 0
    }

    pub fn render(&self) -> String {
        let mut out = String::new();
        let width = self
            .tables
            .iter()
            .map(|table| table.name.len())
            .max()
            .unwrap_or(0);

        for table in &self.tables {
            let interpolated = if table.interpolated > 0 {
                format!(
                    " ({} against the interpolated reference)",
                    table.interpolated
                )
            } else {
                String::new()
            };
            let worst = &table.worst;
            writeln!(
                out,
                "{:width$}  {}{interpolated}, largest {:.3} ps at {} (library {} ns, reference {} ns{})",
                table.name,
                plural(table.count, "value"),
                worst.difference_ps(),
                worst.position,
                format_number(worst.library),
                format_number(worst.reference),
                if worst.interpolated { " interpolated" } else { "" }
            )
            .unwrap();
        }
        writeln!(
            out,
            "largest difference: {:.3} ps at {}",
            self.worst.difference_ps(),
            self.worst.key
        )
        .unwrap();

        let listed = self.misses.len() - self.unlisted();
        writeln!(
            out,
            "misses beyond {} ps: {} ({listed} listed on {}, {} unlisted)",
            format_number(self.tolerance_ps),
            self.misses.len(),
            self.pending,
            self.unlisted()
        )
        .unwrap();
        for (heading, listed) in [("listed:", true), ("unlisted, rows to add:", false)] {
            let rows: Vec<String> = self
                .misses
                .iter()
                .filter(|miss| miss.listed == listed)
                .map(|miss| miss.point.row())
                .collect();
            if !rows.is_empty() {
                writeln!(out, "{heading}").unwrap();
                for row in rows {
                    writeln!(out, "{row}").unwrap();
                }
            }
        }

        for key in &self.uncompared {
            writeln!(out, "not compared, the reference has no point there: {key} (check-unseen holds it to a fresh full-bracket search within 2 ps)").unwrap();
        }
        for stale in &self.stale {
            let now = match stale.now_ps {
                Some(difference) => format!("now {difference:.3} ps apart"),
                None => "no such value in the library".to_string(),
            };
            writeln!(out, "stale pending row: {} ({now})", stale.key).unwrap();
        }

        if self.passed() {
            writeln!(out, "compare-tables: PASS").unwrap();
        } else {
            writeln!(
                out,
                "compare-tables: FAIL ({} unlisted misses)",
                self.unlisted()
            )
            .unwrap();
        }
        out
    }
}

// COMMAND

// The tables of a set whose timing type is one of `types`; every table where `types` is empty.
pub fn of_timing_types(set: TableSet, types: &[String]) -> Result<TableSet> {
    if types.is_empty() {
        return Ok(set);
    }
    let mut tables = Vec::new();
    for table in set.tables {
        let timing_type = table
            .name
            .split('/')
            .nth(3)
            .with_context(|| format!("{}: table name {} has no timing type", set.source, table.name))?;
        if types.iter().any(|wanted| wanted == timing_type) {
            tables.push(table);
        }
    }
    Ok(TableSet { source: set.source, tables })
}

pub fn run(reference: &Path, library: &Path, tolerance_ps: f64, pending: &Path, timing_types: &[String]) -> Result<()> {
    let reference = of_timing_types(read_tables(reference)?, timing_types)?;
    let library = of_timing_types(read_tables(library)?, timing_types)?;
    let keys = read_pending(pending)?;
    let pending = pending.display().to_string();
    let report = compare(&reference, &library, tolerance_ps, &keys, &pending)?;
    print!("{}", report.render());
    if !report.passed() {
        bail!(
            "{} of {} beyond {} ps {} not on {pending}",
            plural(report.unlisted(), "value"),
            library.source,
            format_number(tolerance_ps),
            if report.unlisted() == 1 { "is" } else { "are" }
        );
    }
    Ok(())
}
