use std::collections::BTreeMap;
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

use crate::check::unseen::{find_knee, open_at_point};
use crate::config::{self, Config};
use crate::flow::resolved_point;
use crate::liberty::header::{Header, read_header};
use crate::liberty::parse::Group;
use crate::liberty::tables::{check_time_unit, read_table};
use crate::liberty::writer::format_number;
use crate::measure::delay::{self, Arc, ArcKind, ArcTables};
use crate::measure::run::{CellRun, Job, jobs, prepare_cell, progress, runs_folder, worker_pool};
use crate::measure::search::Prediction;
use crate::measure::{constraint, input, leakage, pulse};
use crate::spice::deck::Place;
use crate::spice::session::{Record, Runner, parse_output};

// RULES

// At fixed steps of 0.5, 0.4 and 0.3 ps ngspice stopped sessions of both cells with "timestep too
// small", each at the branch of a ΔVt source or of the supply (21 of the 73 at 0.4 ps, 14 at
// 0.3 ps, other ones at each step), and a setup deck that failed at 0.4 ps ran through at 0.25, 0.3 and 0.6 ps to the
// same value, so no fixed step yet makes the whole reference.
pub const FIXED_STEP: f64 = 0.3e-12; // s, every transient of the reference
pub const SEARCH_RESOLUTION: f64 = 0.1e-12; // s, final bracket of the reference's searches
pub const TIME_ALLOWANCE_PS: f64 = 0.2; // new distance over the base distance, delay and transition
pub const ENERGY_ALLOWANCE: f64 = 0.01; // of the reference value
pub const BRACKET_ALLOWANCE_PS: f64 = 0.2; // each side of the new bracket

// Figures carry six significant digits, so a difference of exactly an allowance can land a few
// ulps above it. We allow that much, in ps or in percent, before calling it a failure.
const ROUNDING: f64 = 1e-6;

const INDEX_MATCH: f64 = 1e-6; // relative, an index value read from two libraries

// The library prints six significant digits and the configured grid is rounded to 1e-6 ns, so a
// grid point and its printed index value can differ by a few parts in a million.
const GRID_MATCH: f64 = 1e-5; // relative

// A search value printed by echo and again by the library writer, six significant digits each.
const PRINTED: f64 = 2e-5; // relative
const PRINTED_FLOOR: f64 = 1e-9; // ns, for values at zero

// KINDS AND FIGURES

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Kind {
    Delay,
    Transition,
    Energy,
    Setup,
    Hold,
    Recovery,
    Removal,
    PulseWidth,
}

impl Kind {
    pub fn searched(self) -> bool {
        !matches!(self, Kind::Delay | Kind::Transition | Kind::Energy)
    }

    pub fn label(self) -> &'static str {
        match self {
            Kind::Delay => "delay",
            Kind::Transition => "transition",
            Kind::Energy => "energy",
            Kind::Setup => "setup",
            Kind::Hold => "hold",
            Kind::Recovery => "recovery",
            Kind::Removal => "removal",
            Kind::PulseWidth => "pulse width",
        }
    }

    // Unit of the excess over the allowance.
    pub fn unit(self) -> &'static str {
        if self == Kind::Energy { "%" } else { "ps" }
    }
}

// Kind of a constraint or pulse-width table from its timing type.
fn searched_kind(timing_type: &str) -> Option<Kind> {
    let kinds = [
        ("setup_", Kind::Setup),
        ("hold_", Kind::Hold),
        ("recovery_", Kind::Recovery),
        ("removal_", Kind::Removal),
    ];
    if timing_type == "min_pulse_width" {
        return Some(Kind::PulseWidth);
    }
    kinds.iter().find(|(start, _)| timing_type.starts_with(start)).map(|(_, kind)| *kind)
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Bracket {
    pub lo: f64,    // ns, failing end
    pub hi: f64,    // ns, passing end
    pub width: f64, // ns, as the search printed it
}

// One table entry. Times are in ns, energies in pJ; index_2 is in pF for delay and power tables
// and in ns for constraint tables.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Figure {
    pub cell: String,
    pub kind: Kind,
    pub arc: String, // PIN/RELATED/TIMING_TYPE, PIN/RELATED/internal_power or PIN/internal_power/WHEN
    pub table: String,
    pub index_1: f64,
    pub index_2: Option<f64>,
    pub value: f64,
    pub bracket: Option<Bracket>,
}

impl Figure {
    pub fn name(&self) -> String {
        let at = match self.index_2 {
            Some(second) => format!("({}, {})", format_number(self.index_1), format_number(second)),
            None => format!("({})", format_number(self.index_1)),
        };
        format!("{}/{}/{} at {at}", self.cell, self.arc, self.table)
    }

    pub fn same_entry(&self, other: &Figure) -> bool {
        self.cell == other.cell
            && self.kind == other.kind
            && self.arc == other.arc
            && self.table == other.table
            && close(self.index_1, other.index_1)
            && match (self.index_2, other.index_2) {
                (None, None) => true,
                (Some(a), Some(b)) => close(a, b),
                _ => false,
            }
    }
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= INDEX_MATCH * a.abs().max(b.abs())
}

fn on_grid(a: f64, b: f64) -> bool {
    (a - b).abs() <= GRID_MATCH * a.abs().max(b.abs())
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Figures {
    pub point: String,
    pub source: String,
    pub fixed_step: Option<f64>,        // s, of a reference
    pub search_resolution: Option<f64>, // s, of a reference
    pub only: Option<String>,           // session text of a reference limited to some sessions
    pub figures: Vec<Figure>,
}

impl Figures {
    // Every figure a finite number, every searched figure with its bracket and no other, and no
    // entry twice.
    pub fn check(&self) -> Result<()> {
        if self.point.is_empty() {
            bail!("no point");
        }
        if self.figures.is_empty() {
            bail!("no figure");
        }
        let lookup = Lookup::new(self);
        for figure in &self.figures {
            let name = figure.name();
            let numbers = [Some(figure.value), Some(figure.index_1), figure.index_2];
            if numbers.iter().flatten().any(|value| !value.is_finite()) {
                bail!("{name}: a figure or index that is not a finite number");
            }
            match (figure.kind.searched(), &figure.bracket) {
                (true, None) => bail!("{name}: a searched figure without its bracket"),
                (false, Some(_)) => bail!("{name}: a bracket on a {} figure, which is not searched", figure.kind.label()),
                (true, Some(bracket)) => {
                    if ![bracket.lo, bracket.hi, bracket.width].iter().all(|value| value.is_finite()) {
                        bail!("{name}: a bracket end or width that is not a finite number");
                    }
                    if bracket.hi < bracket.lo || bracket.width < 0.0 {
                        bail!("{name}: bracket [{}, {}] ns of width {} ns", bracket.lo, bracket.hi, bracket.width);
                    }
                }
                (false, None) => {}
            }
            if lookup.all(figure).len() > 1 {
                bail!("{name} appears more than once");
            }
        }
        Ok(())
    }
}

type EntryGroup<'a> = (&'a str, Kind, &'a str, &'a str);

// The figures of a file by cell, kind, arc and table, for finding an entry by its index values.
pub struct Lookup<'a> {
    groups: BTreeMap<EntryGroup<'a>, Vec<&'a Figure>>,
}

impl<'a> Lookup<'a> {
    pub fn new(figures: &'a Figures) -> Lookup<'a> {
        let mut groups: BTreeMap<EntryGroup<'a>, Vec<&'a Figure>> = BTreeMap::new();
        for figure in &figures.figures {
            groups
                .entry((figure.cell.as_str(), figure.kind, figure.arc.as_str(), figure.table.as_str()))
                .or_default()
                .push(figure);
        }
        Lookup { groups }
    }

    fn all(&self, wanted: &Figure) -> Vec<&'a Figure> {
        let key = (wanted.cell.as_str(), wanted.kind, wanted.arc.as_str(), wanted.table.as_str());
        match self.groups.get(&key) {
            Some(group) => group.iter().copied().filter(|figure| figure.same_entry(wanted)).collect(),
            None => Vec::new(),
        }
    }

    pub fn find(&self, wanted: &Figure) -> Option<&'a Figure> {
        self.all(wanted).first().copied()
    }
}

pub fn read_figures(path: &Path) -> Result<Figures> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let figures: Figures =
        serde_json::from_str(&text).with_context(|| format!("{} is not a figure file", path.display()))?;
    figures.check().with_context(|| format!("{}", path.display()))?;
    Ok(figures)
}

fn write_figures(path: &Path, figures: &Figures) -> Result<()> {
    figures.check().with_context(|| format!("figures for {}", path.display()))?;
    crate::files::write_whole(path, serde_json::to_string_pretty(figures)? + "\n")
}

// LIBRARY TABLES

#[derive(Clone, Debug, PartialEq)]
pub struct LibraryTable {
    pub cell: String,
    pub pin: String,
    pub kind: Kind,
    pub arc: String,
    pub table: String,
    pub related: Option<String>,
    pub timing_type: Option<String>, // of a timing group
    pub when: Option<String>,        // of a power group
    pub index_1: Vec<f64>,
    pub index_2: Option<Vec<f64>>,
    pub values: Vec<Vec<f64>>, // one row for a line
}

impl LibraryTable {
    pub fn name(&self) -> String {
        format!("{}/{}/{}", self.cell, self.arc, self.table)
    }

    pub fn value(&self, i: usize, j: Option<usize>) -> f64 {
        match j {
            Some(j) => self.values[i][j],
            None => self.values[0][i],
        }
    }

    pub fn rises(&self) -> bool {
        self.table.starts_with("rise_") || self.table == "cell_rise"
    }

    pub fn every_entry(&self) -> Vec<(usize, Option<usize>)> {
        match &self.index_2 {
            Some(index_2) => (0..self.index_1.len()).flat_map(|i| (0..index_2.len()).map(move |j| (i, Some(j)))).collect(),
            None => (0..self.index_1.len()).map(|i| (i, None)).collect(),
        }
    }

    pub fn figure(&self, i: usize, j: Option<usize>, value: f64, bracket: Option<Bracket>) -> Figure {
        Figure {
            cell: self.cell.clone(),
            kind: self.kind,
            arc: self.arc.clone(),
            table: self.table.clone(),
            index_1: self.index_1[i],
            index_2: j.and_then(|j| self.index_2.as_ref().map(|index| index[j])),
            value,
            bracket,
        }
    }
}

const TIMING_TABLES: [&str; 6] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"];
const POWER_TABLES: [&str; 2] = ["rise_power", "fall_power"];
const SCALAR: &str = "scalar";

/// Every table of a library with an index: delay, transition, internal power, constraint and
/// pulse width. A scalar table is a constant, not a measurement, and is left out.
pub fn library_tables(library: &Group, source: &str) -> Result<Vec<LibraryTable>> {
    check_time_unit(library, source)?;
    let mut tables: Vec<LibraryTable> = Vec::new();
    for cell in library.groups_of("cell") {
        let cell_name = cell.name().with_context(|| format!("{source}:{}: a cell without a name", cell.line))?;
        for pin in cell.groups_of("pin") {
            let pin_name = pin.name().with_context(|| format!("{source}:{}: a pin of {cell_name} without a name", pin.line))?;
            let at = |group: &Group| format!("{source}:{}: {cell_name}/{pin_name} {}", group.line, group.kind);
            for group in &pin.groups {
                let related = group.simple("related_pin").map(str::to_string);
                let (arc, timing_type, when, names): (String, Option<String>, Option<String>, &[&str]) = match group.kind.as_str() {
                    "timing" => {
                        let related = related.clone().with_context(|| format!("{} without related_pin", at(group)))?;
                        let timing_type = group.simple("timing_type").unwrap_or("combinational").to_string();
                        (format!("{pin_name}/{related}/{timing_type}"), Some(timing_type), None, &TIMING_TABLES)
                    }
                    "internal_power" => {
                        let when = group.simple("when").map(str::to_string);
                        let arc = match (&related, &when) {
                            (Some(related), None) => format!("{pin_name}/{related}/internal_power"),
                            (None, Some(when)) => format!("{pin_name}/internal_power/{when}"),
                            (None, None) => format!("{pin_name}/internal_power"),
                            (Some(_), Some(_)) => bail!("{} with both related_pin and when", at(group)),
                        };
                        (arc, None, when, &POWER_TABLES)
                    }
                    _ => bail!("{}: the figures read no such group", at(group)),
                };
                for table in &group.groups {
                    if !names.contains(&table.kind.as_str()) {
                        bail!("{}: a {} table inside it", at(group), table.kind);
                    }
                    if table.args.first().map(String::as_str) == Some(SCALAR) {
                        continue;
                    }
                    let kind = match (group.kind.as_str(), table.kind.as_str()) {
                        ("internal_power", _) => Kind::Energy,
                        (_, "cell_rise" | "cell_fall") => Kind::Delay,
                        (_, "rise_transition" | "fall_transition") => Kind::Transition,
                        _ => {
                            let timing_type = timing_type.as_deref().unwrap_or_default();
                            searched_kind(timing_type).with_context(|| format!("{}: a {} table of timing type {timing_type}", at(group), table.kind))?
                        }
                    };
                    let two_axes = match kind {
                        Kind::PulseWidth => false,
                        Kind::Energy => related.is_some(),
                        _ => true,
                    };
                    let name = format!("{cell_name}/{arc}/{}", table.kind);
                    let read = read_table(table, &name, source, two_axes)?;
                    if tables.iter().any(|other| other.name() == name) {
                        bail!("{source}:{}: table {name} appears twice", table.line);
                    }
                    tables.push(LibraryTable {
                        cell: cell_name.to_string(),
                        pin: pin_name.to_string(),
                        kind,
                        arc: arc.clone(),
                        table: table.kind.clone(),
                        related: related.clone(),
                        timing_type: timing_type.clone(),
                        when: when.clone(),
                        index_1: read.index_1,
                        index_2: read.index_2,
                        values: read.values,
                    });
                }
            }
        }
    }
    if tables.is_empty() {
        bail!("{source}: no table with an index");
    }
    Ok(tables)
}

// PICKED ENTRIES

/// The two ends and the centre of an index of `count` points, the centre at count / 2.
pub fn picks(count: usize) -> Vec<usize> {
    let mut picked = vec![0, count / 2, count.saturating_sub(1)];
    picked.dedup();
    picked
}

/// The four corners and the centre of a table of `rows` by `columns`, or the ends and the centre
/// of a line, as (row, column) positions.
pub fn picked_entries(rows: usize, columns: Option<usize>) -> Vec<(usize, Option<usize>)> {
    let Some(columns) = columns else {
        return picks(rows).into_iter().map(|i| (i, None)).collect();
    };
    let (last_row, last_column) = (rows.saturating_sub(1), columns.saturating_sub(1));
    let mut picked: Vec<(usize, Option<usize>)> = Vec::new();
    for (i, j) in [(0, 0), (0, last_column), (last_row, 0), (last_row, last_column), (rows / 2, columns / 2)] {
        if !picked.contains(&(i, Some(j))) {
            picked.push((i, Some(j)));
        }
    }
    picked
}

// SEARCH LOGS

#[derive(Clone, Debug, PartialEq)]
pub struct Searched {
    pub value: f64, // ns
    pub bracket: Bracket,
}

/// The result lines of a finished session's log, each checked against the supply and temperature
/// of its own point, as the session itself read them.
pub fn read_log(folder: &Path, places: &[Place]) -> Result<Vec<Record>> {
    let path = folder.join("ngspice.log");
    let text = fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_output(&text, places).with_context(|| format!("{}", path.display()))
}

/// The one result line of a search session at `point` and `run`, in ns. A line of another tag
/// fails, and so does a line that does not name a whole point or run.
pub fn searched(records: &[Record], tag: &str, point: usize, run: usize) -> Result<Searched> {
    let mut found = Vec::new();
    for record in records {
        if record.tag != tag {
            bail!("a {} line in a {tag} session", record.tag);
        }
        if record.own_setting()? == point && record.index("run")? == run {
            found.push(record);
        }
    }
    let record = match found.as_slice() {
        [record] => *record,
        [] => bail!("no {tag} line of point {point}, run {run}"),
        more => bail!("{} {tag} lines of point {point}, run {run}", more.len()),
    };
    let bracket = Bracket { lo: record.get("lo")? * 1e9, hi: record.get("hi")? * 1e9, width: record.get("span")? * 1e9 };
    if bracket.hi < bracket.lo || bracket.width < 0.0 {
        bail!("{tag} line of point {point}, run {run}: bracket [{}, {}] ns of width {} ns", bracket.lo, bracket.hi, bracket.width);
    }
    Ok(Searched { value: record.get("value")? * 1e9, bracket })
}

/// Whether a value read from a log is the library's, both printed to six significant digits.
pub fn same_printed(log: f64, library: f64) -> bool {
    (log - library).abs() <= PRINTED * log.abs().max(library.abs()) + PRINTED_FLOOR
}

// REFERENCE

// One session of the reference.
#[derive(Clone, Debug)]
enum Work {
    Delay { cell: usize, arc: Arc, slews: Vec<f64>, loads: Vec<f64> },
    Input { cell: usize, pin: String },
    Leakage { cell: usize },
    Search { cell: usize, job: Job, index_1: f64, index_2: Option<f64>, place: String },
}

impl Work {
    fn cell(&self) -> usize {
        match self {
            Work::Delay { cell, .. } | Work::Input { cell, .. } | Work::Leakage { cell } | Work::Search { cell, .. } => *cell,
        }
    }

    fn session(&self) -> String {
        match self {
            Work::Delay { arc, .. } => Job::Delay(arc.clone()).name(),
            Work::Input { pin, .. } => Job::Input(pin.clone()).name(),
            Work::Leakage { .. } => Job::Leakage.name(),
            Work::Search { job, place, .. } => format!("{}-{place}", job.name()),
        }
    }
}

enum Measured {
    Delay(ArcTables),
    Input(input::Result),
    Leakage(f64), // pW, over the cell's states
    Search(Searched),
}

// One figure of the reference: the table entry and the session that measures it.
struct Wanted {
    table: usize,
    entry: (usize, Option<usize>),
    work: usize,
    leakage: Option<usize>, // the cell's leakage session, for an energy
}

// The library's tables carry no timing sense, so a latch's release (a positive-unate preset)
// would map to the clear arc; the reference covers sg13g2_dfrbp_1 and sg13g2_dlhq_1, which have none.
fn arc_kind(timing_type: &str) -> Result<ArcKind> {
    ArcKind::of_timing(Some(timing_type), None)
}

// The job of a cell that measures a table.
fn job_of(table: &LibraryTable, tables: &[LibraryTable], cell_jobs: &[Job]) -> Result<Job> {
    let found = match (table.kind, &table.related) {
        (Kind::Delay | Kind::Transition | Kind::Energy, Some(related)) => {
            // an output's power group takes the arc of the pin's timing from the same related pin
            let timing_type = match &table.timing_type {
                Some(timing_type) => timing_type.clone(),
                None => tables
                    .iter()
                    .find(|other| other.cell == table.cell && other.pin == table.pin && other.related.as_ref() == Some(related) && other.timing_type.is_some())
                    .and_then(|other| other.timing_type.clone())
                    .with_context(|| format!("{}: the pin has no timing from {related}", table.name()))?,
            };
            let kind = arc_kind(&timing_type).with_context(|| table.name())?;
            cell_jobs.iter().find(|job| matches!(job, Job::Delay(arc) if arc.kind == kind && arc.related == *related))
        }
        (Kind::Energy, None) => cell_jobs.iter().find(|job| matches!(job, Job::Input(pin) if *pin == table.pin)),
        (Kind::PulseWidth, _) => cell_jobs
            .iter()
            .find(|job| matches!(job, Job::Pulse(check) if check.pin == table.pin && check.high == table.rises())),
        (_, Some(related)) => cell_jobs.iter().find(|job| {
            matches!(job, Job::Constraint(check) if check.pin == table.pin && check.related == *related
                && Some(&check.timing_type) == table.timing_type.as_ref() && check.rises == table.rises())
        }),
        _ => None,
    };
    found.cloned().with_context(|| format!("{}: no session of the cell measures this table", table.name()))
}

fn position(index: &[f64], value: f64, what: &str) -> Result<usize> {
    index
        .iter()
        .position(|&at| on_grid(at, value))
        .with_context(|| format!("{what} {} is not among the measured {}", format_number(value), text(index)))
}

fn text(index: &[f64]) -> String {
    index.iter().map(|&value| format_number(value)).collect::<Vec<_>>().join(", ")
}

// The sessions that measure the picked entries of every table of `tables` whose session name
// holds `only`, and the figures they give.
fn plan(tables: &[LibraryTable], runs: &[CellRun], only: Option<&str>) -> Result<(Vec<Work>, Vec<Wanted>)> {
    let mut work: Vec<Work> = Vec::new();
    let mut wanted = Vec::new();
    let mut problems = Vec::new();
    for (c, run) in runs.iter().enumerate() {
        let cell_jobs = jobs(&run.cell, &run.roles)?;
        let mut leakage = None;
        for (t, table) in tables.iter().enumerate().filter(|(_, table)| table.cell == run.cell.name) {
            let job = match job_of(table, tables, &cell_jobs) {
                Ok(job) => job,
                Err(error) => {
                    problems.push(format!("{error:#}"));
                    continue;
                }
            };
            if only.is_some_and(|text| !job.name().contains(text)) {
                continue;
            }
            let energy_leakage = if table.kind == Kind::Energy {
                Some(*leakage.get_or_insert_with(|| {
                    work.push(Work::Leakage { cell: c });
                    work.len() - 1
                }))
            } else {
                None
            };
            let entries = picked_entries(table.index_1.len(), table.index_2.as_ref().map(Vec::len));
            let shared = |work: &mut Vec<Work>, session: Work| -> Result<usize> {
                let same = work.iter().position(|other| other.cell() == c && other.session() == session.session());
                match (same, &session, same.map(|k| &work[k])) {
                    (Some(k), Work::Delay { slews, loads, .. }, Some(Work::Delay { slews: other_slews, loads: other_loads, .. })) => {
                        if slews != other_slews || loads != other_loads {
                            bail!("{}: another table of the same arc has another index", table.name());
                        }
                        Ok(k)
                    }
                    (Some(k), _, _) => Ok(k),
                    (None, _, _) => {
                        work.push(session);
                        Ok(work.len() - 1)
                    }
                }
            };
            match &job {
                Job::Delay(arc) => {
                    let index_2 = table.index_2.as_ref().with_context(|| format!("{}: a delay or power table with one index", table.name()))?;
                    let session = Work::Delay {
                        cell: c,
                        arc: arc.clone(),
                        slews: picks(table.index_1.len()).into_iter().map(|i| table.index_1[i]).collect(),
                        loads: picks(index_2.len()).into_iter().map(|j| index_2[j]).collect(),
                    };
                    let k = shared(&mut work, session)?;
                    wanted.extend(entries.into_iter().map(|entry| Wanted { table: t, entry, work: k, leakage: energy_leakage }));
                }
                Job::Input(pin) => {
                    let k = shared(&mut work, Work::Input { cell: c, pin: pin.clone() })?;
                    wanted.extend(entries.into_iter().map(|entry| Wanted { table: t, entry, work: k, leakage: energy_leakage }));
                }
                Job::Constraint(_) | Job::Pulse(_) => {
                    for (i, j) in entries {
                        let place = match j {
                            Some(j) => format!("{i}-{j}"),
                            None => format!("{i}"),
                        };
                        let index_2 = j.and_then(|j| table.index_2.as_ref().map(|index| index[j]));
                        work.push(Work::Search { cell: c, job: job.clone(), index_1: table.index_1[i], index_2, place });
                        wanted.push(Wanted { table: t, entry: (i, j), work: work.len() - 1, leakage: None });
                    }
                }
                Job::Leakage => bail!("{}: a leakage session measures no table", table.name()),
            }
        }
    }
    if !problems.is_empty() {
        bail!("the library has tables the reference cannot measure:\n  {}", problems.join("\n  "));
    }
    if wanted.is_empty() {
        bail!("no table of the library is measured{}", only.map(|text| format!(" by a session whose name holds {text:?}")).unwrap_or_default());
    }
    Ok((work, wanted))
}

fn run_work(runner: &Runner, runs: &[CellRun], work: &Work, folder: PathBuf, grid: &config::GridConfig, header: &Header) -> Result<Measured> {
    let run = &runs[work.cell()];
    match work {
        Work::Delay { arc, slews, loads, .. } => {
            let mut point = run.point.clone();
            point.slews = slews.clone();
            point.loads = loads.clone();
            let (tables, _) = delay::measure(runner, &run.bench, &run.roles, &point, arc, folder, &run.netlist)?;
            Ok(Measured::Delay(tables))
        }
        Work::Input { pin, .. } => Ok(Measured::Input(input::measure(runner, run, pin, grid, header, folder)?)),
        Work::Leakage { .. } => {
            let mut results = leakage::measure_points(runner, run, std::slice::from_ref(&run.point), folder)?;
            let states = results.pop().context("no leakage result")?.states;
            if states.is_empty() {
                bail!("no leakage state");
            }
            Ok(Measured::Leakage(states.iter().map(|(_, power)| power).sum::<f64>() / states.len() as f64))
        }
        Work::Search { job, index_1, index_2, .. } => {
            let tag = match (job, index_2) {
                (Job::Constraint(check), Some(related)) => {
                    constraint::search_grid(runner, run, check, &[*index_1], &[*related], folder.clone())?;
                    "constraint"
                }
                (Job::Pulse(check), None) => {
                    pulse::widths(runner, run, check, &[*index_1], Prediction::Full, folder.clone())?;
                    "pulse"
                }
                _ => bail!("{}: no search for this entry", job.name()),
            };
            // the bracket is only in the session's result line
            let place = Place { vdd: run.point.vdd, temperature: run.point.temperature };
            let records = read_log(&folder, &[place])?;
            Ok(Measured::Search(searched(&records, tag, 0, 0)?))
        }
    }
}

// The library's figure of one entry from what its session measured: an energy less the cell's
// leakage over the window, as the library writes it.
fn reference_figure(table: &LibraryTable, wanted: &Wanted, work: &Work, measured: &Measured, leakage: Option<f64>) -> Result<Figure> {
    let (i, j) = wanted.entry;
    let leakage_pj_per_ns = || -> Result<f64> { Ok(leakage.context("no leakage for an energy")? * 1e-9) };
    let value = match (work, measured) {
        (Work::Delay { slews, loads, .. }, Measured::Delay(tables)) => {
            let j = j.context("a delay entry without a load")?;
            let a = position(slews, table.index_1[i], "slew")?;
            let b = position(loads, table.index_2.as_ref().context("no index_2")?[j], "load")?;
            let entries = tables
                .get(&(table.pin.clone(), table.rises()))
                .with_context(|| format!("the session measured no {} edge of {}", if table.rises() { "rising" } else { "falling" }, table.pin))?;
            let entry = &entries[a][b];
            match table.kind {
                Kind::Delay => entry.delay,
                Kind::Transition => entry.slew,
                Kind::Energy => entry.energy - leakage_pj_per_ns()? * entry.window,
                other => bail!("a {} figure from a delay session", other.label()),
            }
        }
        (Work::Input { .. }, Measured::Input(result)) => {
            let when = table.when.as_deref().context("a passive power table without when")?;
            let state = result
                .states
                .iter()
                .find(|state| state.when == when)
                .with_context(|| format!("the session measured no state {when}"))?;
            let k = position(&result.slews, table.index_1[i], "slew")?;
            let energy = if table.rises() { state.rise_energy[k] } else { state.fall_energy[k] };
            energy - leakage_pj_per_ns()? * state.windows[k]
        }
        (Work::Search { .. }, Measured::Search(found)) => return Ok(table.figure(i, j, found.value, Some(found.bracket.clone()))),
        _ => bail!("{}: the session measured something else", table.name()),
    };
    Ok(table.figure(i, j, value, None))
}

pub fn reference(config: &Path, point: &str, library: Option<&Path>, output: &Path, cells: &[String], only: Option<&str>) -> Result<()> {
    reference_in(config, point, library, output, cells, only, Path::new("build"))
}

/// What the reference measures, short of running ngspice: the point's cells prepared at the
/// fixed step, the library's tables and the sessions of their picked entries.
pub struct Prepared {
    pub point: config::Point,
    pub config: Config,
    pub header: Header,
    pub source: String, // the library
    pub runs: Vec<CellRun>,
    pub tables: Vec<LibraryTable>,
    work: Vec<Work>,
    wanted: Vec<Wanted>,
}

impl Prepared {
    // Every session as CELL SESSION, in the order of the plan.
    pub fn sessions(&self) -> Vec<String> {
        self.work.iter().map(|work| format!("{} {}", self.runs[work.cell()].cell.name, work.session())).collect()
    }

    // Every figure as its table's name and the entry's positions.
    pub fn entries(&self) -> Vec<(String, (usize, Option<usize>))> {
        self.wanted.iter().map(|one| (self.tables[one.table].name(), one.entry)).collect()
    }
}

/// Everything short of ngspice, with the netlists written under `build`.
pub fn prepare(
    config_path: &Path,
    point_name: &str,
    library: Option<&Path>,
    only_cells: &[String],
    only: Option<&str>,
    build: &Path,
) -> Result<Prepared> {
    let config = Config::read(config_path)?;
    let point = resolved_point(&config, point_name, build)?;
    let library_path = match library {
        Some(path) => path.to_path_buf(),
        None => build.join("lib").join(format!("{}.lib", config.library_name(&point))),
    };
    for name in only_cells {
        if !config.library.cells.contains(name) {
            bail!("cell {name} is not in the run configuration");
        }
        if !point.builds(name) {
            bail!("point {point_name} does not build {name}");
        }
    }
    let cells: Vec<String> = config
        .library
        .cells
        .iter()
        .filter(|cell| point.builds(cell) && (only_cells.is_empty() || only_cells.contains(cell)))
        .cloned()
        .collect();
    let source = library_path.display().to_string();
    let opened = open_at_point(&library_path, &point)?;
    let all_tables = library_tables(&opened, &source)?;
    if let Some(stranger) = all_tables.iter().find(|table| !config.library.cells.contains(&table.cell) || !point.builds(&table.cell)) {
        bail!("{source} holds cell {}, which point {point_name} does not build", stranger.cell);
    }
    let tables: Vec<LibraryTable> = all_tables.into_iter().filter(|table| cells.contains(&table.cell)).collect();
    for cell in &cells {
        if !tables.iter().any(|table| table.cell == *cell) {
            bail!("{source} has no table of {cell}");
        }
    }

    let pdk_root = config::pdk_root()?;
    let header = read_header(&config.header_path(&pdk_root))?;
    let mut runs = Vec::new();
    for name in &cells {
        let mut run = prepare_cell(&pdk_root, build, &header, &point, &config.grid, name)?;
        run.point.fixed_step = Some(FIXED_STEP);
        run.point.search_resolution = Some(SEARCH_RESOLUTION);
        run.folder = build.join("convergence").join("runs").join(name);
        runs.push(run);
    }
    let (work, wanted) = plan(&tables, &runs, only)?;
    Ok(Prepared { point, config, header, source, runs, tables, work, wanted })
}

/// The reference with its netlists and sessions under `build`, its sessions in
/// build/convergence/runs/CELL/, without the cache.
pub fn reference_in(
    config_path: &Path,
    point_name: &str,
    library: Option<&Path>,
    output: &Path,
    only_cells: &[String],
    only: Option<&str>,
    build: &Path,
) -> Result<()> {
    let start = Instant::now();
    let prepared = prepare(config_path, point_name, library, only_cells, only, build)?;
    let Prepared { point, config, header, source, runs, tables, work, wanted } = &prepared;

    // longest first: the clear arc with its side states, then the searches
    let rank = |work: &Work| match work {
        Work::Delay { arc, .. } if arc.kind == ArcKind::Clear => 0,
        Work::Search { .. } => 1,
        _ => 2,
    };
    let mut order: Vec<usize> = (0..work.len()).collect();
    order.sort_by_key(|&k| (rank(&work[k]), k));

    let pdk_root = config::pdk_root()?;
    let runner = Runner::new(&pdk_root, None)?;
    let pool = worker_pool()?;
    let bar = progress(work.len(), &point.name, "reference sessions");
    let results: Vec<(usize, Result<Measured>)> = pool.install(|| {
        order
            .par_iter()
            .with_max_len(1)
            .map(|&k| {
                let run = &runs[work[k].cell()];
                let folder = run.folder.join(format!("{}-{}", point.name, work[k].session()));
                bar.set_message(format!("{} {}", run.cell.name, work[k].session()));
                let result = run_work(&runner, runs, &work[k], folder.clone(), &config.grid, header)
                    .with_context(|| format!("{} {} in {}", run.cell.name, work[k].session(), folder.display()));
                bar.inc(1);
                (k, result)
            })
            .collect()
    });
    bar.finish_and_clear();

    let mut measured: Vec<Option<Measured>> = (0..work.len()).map(|_| None).collect();
    let mut failures = Vec::new();
    for (k, result) in results {
        match result {
            Ok(found) => measured[k] = Some(found),
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    if !failures.is_empty() {
        bail!("{} of {} reference sessions failed, so no reference was written:\n  {}", failures.len(), work.len(), failures.join("\n  "));
    }
    let mut figures = Vec::new();
    for one in wanted {
        let table = &tables[one.table];
        let leakage = match one.leakage.and_then(|k| measured[k].as_ref()) {
            Some(Measured::Leakage(power)) => Some(*power),
            _ => None,
        };
        let found = measured[one.work].as_ref().context("a session without its result")?;
        figures.push(reference_figure(table, one, &work[one.work], found, leakage).with_context(|| table.name())?);
    }
    let written = Figures {
        point: point.name.clone(),
        source: source.clone(),
        fixed_step: Some(FIXED_STEP),
        search_resolution: Some(SEARCH_RESOLUTION),
        only: only.map(str::to_string),
        figures,
    };
    write_figures(output, &written)?;
    println!("{} figures of {} tables from {} sessions in {:.0} s", written.figures.len(), tables_counted(wanted), work.len(), start.elapsed().as_secs_f64());
    println!("wrote {}", output.display());
    Ok(())
}

fn tables_counted(wanted: &[Wanted]) -> usize {
    let mut seen: Vec<usize> = wanted.iter().map(|one| one.table).collect();
    seen.sort();
    seen.dedup();
    seen.len()
}

// FIGURES OF A RUN

/// Where a pulse-width entry was searched: a grid slew by its run in the table session, the knee
/// in the last knee session that holds the point, the point below it in the below-knee session.
#[derive(Clone, Debug, PartialEq)]
pub enum PulsePlace {
    Grid(usize),
    Knee,
    BelowKnee,
}

pub fn pulse_place(index: &[f64], grid: &[f64], at: usize) -> Result<PulsePlace> {
    let slew = *index.get(at).with_context(|| format!("entry {at} of a pulse-width index of {}", index.len()))?;
    if let Some(run) = grid.iter().position(|&point| on_grid(point, slew)) {
        return Ok(PulsePlace::Grid(run));
    }
    let knee = find_knee(index, grid)?;
    Ok(if slew == knee { PulsePlace::Knee } else { PulsePlace::BelowKnee })
}

// The session order of a cell's table sessions: the nominal point first, then the others in the
// order of the configuration, those that build the cell on the point's process.
pub fn session_places(config: &Config, point: &config::Point, cell: &str) -> Result<(usize, Vec<Place>)> {
    let order: Vec<&config::Point> = config
        .run_order(&[])?
        .into_iter()
        .filter(|other| other.builds(cell) && other.process == point.process)
        .collect();
    let at = order
        .iter()
        .position(|other| other.name == point.name)
        .with_context(|| format!("point {} does not build {cell}", point.name))?;
    Ok((at, order.iter().map(|other| Place { vdd: other.vdd, temperature: other.temperature }).collect()))
}

// Result lines of session folders, each log read once.
struct Logs {
    places: Vec<Place>,
    read: BTreeMap<PathBuf, Vec<Record>>,
}

impl Logs {
    fn records(&mut self, folder: &Path) -> Result<&[Record]> {
        if !self.read.contains_key(folder) {
            let records = read_log(folder, &self.places)?;
            self.read.insert(folder.to_path_buf(), records);
        }
        Ok(&self.read[folder])
    }
}

fn with_suffix(folder: &Path, suffix: &str) -> PathBuf {
    let mut name = folder.as_os_str().to_os_string();
    name.push(suffix);
    PathBuf::from(name)
}

/// The last of the knee sessions SESSION-knee0, -knee1, ... with a pulse line of `point`: the
/// knee settles over as many steps as its widths need, and its last measurement is the table's.
pub fn last_knee(folder: &Path, point: usize, places: &[Place]) -> Result<PathBuf> {
    let mut last = None;
    for step in 0.. {
        let knee = with_suffix(folder, &format!("-knee{step}"));
        if !knee.is_dir() {
            break;
        }
        let records = read_log(&knee, places)?;
        for record in &records {
            if record.tag != "pulse" {
                bail!("{}: a {} line in a pulse session", knee.display(), record.tag);
            }
        }
        if records.iter().any(|record| record.point().ok() == Some(point)) {
            last = Some(knee);
        }
    }
    last.with_context(|| format!("no knee session beside {} holds point {point}", folder.display()))
}

/// Every table entry of a point's library in a run folder that holds build/ and its configuration,
/// each constraint and pulse-width entry with the bracket of its search from the session logs.
pub fn run_figures(run_folder: &Path, config_path: &Path, point_name: &str) -> Result<Figures> {
    let config = Config::read(config_path)?;
    let build = run_folder.join("build");
    let point = resolved_point(&config, point_name, &build)?;
    let library_path = build.join("lib").join(format!("{}.lib", config.library_name(&point)));
    let source = library_path.display().to_string();
    let library = open_at_point(&library_path, &point)?;
    let tables = library_tables(&library, &source)?;

    let pdk_root = config::pdk_root()?;
    let header = read_header(&config.header_path(&pdk_root))?;
    let (constrained, related) = constraint::grid(&header, &config.grid)?;
    let pulse_grid = pulse::slews(&header, &config.grid)?;

    let mut figures = Vec::new();
    let mut logs: BTreeMap<String, Logs> = BTreeMap::new();
    for table in &tables {
        if !table.kind.searched() {
            for (i, j) in table.every_entry() {
                figures.push(table.figure(i, j, table.value(i, j), None));
            }
            continue;
        }
        let name = table.name();
        if !config.library.cells.contains(&table.cell) {
            bail!("{source}: cell {} is not in {}", table.cell, config_path.display());
        }
        let (at, places) = session_places(&config, &point, &table.cell)?;
        let cell_logs = logs.entry(table.cell.clone()).or_insert_with(|| Logs { places: places.clone(), read: BTreeMap::new() });
        let cell_folder = runs_folder(&build, &table.cell, &point.process);
        let related_pin = table.related.clone().with_context(|| format!("{name}: no related pin"))?;
        for (i, j) in table.every_entry() {
            let (folder, tag, run) = match (table.kind, j) {
                (Kind::PulseWidth, None) => {
                    let main = cell_folder.join(Job::Pulse(pulse::Check { pin: table.pin.clone(), high: table.rises() }).name());
                    match pulse_place(&table.index_1, &pulse_grid, i).with_context(|| name.clone())? {
                        PulsePlace::Grid(run) => (main, "pulse", run),
                        PulsePlace::Knee => (last_knee(&main, at, &places)?, "pulse", 0),
                        PulsePlace::BelowKnee => (with_suffix(&main, "-below"), "pulse", 0),
                    }
                }
                (_, Some(j)) => {
                    let index_2 = table.index_2.as_ref().context("no index_2")?;
                    if index_2.len() != related.len()
                        || table.index_1.len() != constrained.len()
                        || !table.index_1.iter().zip(&constrained).all(|(a, b)| on_grid(*a, *b))
                        || !index_2.iter().zip(&related).all(|(a, b)| on_grid(*a, *b))
                    {
                        bail!("{name}: the index is not the configured constraint grid, so its runs are not known");
                    }
                    let check = constraint::Check {
                        pin: table.pin.clone(),
                        related: related_pin.clone(),
                        timing_type: table.timing_type.clone().context("no timing type")?,
                        rises: table.rises(),
                    };
                    (cell_folder.join(Job::Constraint(check).name()), "constraint", i * index_2.len() + j)
                }
                _ => bail!("{name}: a searched table with the wrong number of axes"),
            };
            let records = cell_logs.records(&folder)?;
            let found = searched(records, tag, at, run).with_context(|| format!("{} for {name}", folder.join("ngspice.log").display()))?;
            let library_value = table.value(i, j);
            if !same_printed(found.value, library_value) {
                bail!(
                    "{}: run {run} of point {at} found {} ns, but {name} holds {} ns at entry {i}{}; the log is not of this library",
                    folder.join("ngspice.log").display(),
                    found.value,
                    library_value,
                    j.map(|j| format!(", {j}")).unwrap_or_default()
                );
            }
            figures.push(table.figure(i, j, library_value, Some(found.bracket)));
        }
    }
    Ok(Figures {
        point: point.name.clone(),
        source: run_folder.display().to_string(),
        fixed_step: None,
        search_resolution: None,
        only: None,
        figures,
    })
}

pub fn figures_command(run_folder: &Path, config: Option<&Path>, point: &str, output: &Path) -> Result<()> {
    let config = config.map(Path::to_path_buf).unwrap_or_else(|| run_folder.join("configs").join("ci.toml"));
    let figures = run_figures(run_folder, &config, point)?;
    let searched = figures.figures.iter().filter(|figure| figure.bracket.is_some()).count();
    write_figures(output, &figures)?;
    println!("{} figures of point {point} from {}, {searched} with the bracket of their search", figures.figures.len(), run_folder.display());
    println!("wrote {}", output.display());
    Ok(())
}

// COMPARISON

#[derive(Clone, Debug, PartialEq)]
pub struct Judged {
    pub name: String,
    pub kind: Kind,
    pub excess: Option<f64>, // over the allowance, in the kind's unit; none where a figure is missing
    pub failure: Option<String>,
}

impl Judged {
    pub fn passed(&self) -> bool {
        self.failure.is_none()
    }
}

/// One reference entry against the base and the new figure of the same entry.
pub fn judge(reference: &Figure, base: Option<&Figure>, new: Option<&Figure>) -> Judged {
    let name = reference.name();
    let judged = |excess: Option<f64>, failure: Option<String>| Judged { name: name.clone(), kind: reference.kind, excess, failure };
    let (base, new) = match (base, new) {
        (Some(base), Some(new)) => (base, new),
        (None, Some(_)) => return judged(None, Some("missing from the base figures".to_string())),
        (Some(_), None) => return judged(None, Some("missing from the new figures".to_string())),
        (None, None) => return judged(None, Some("missing from the base and the new figures".to_string())),
    };
    let target = reference.value;
    let base_distance = (base.value - target).abs();
    let new_distance = (new.value - target).abs();
    match reference.kind {
        Kind::Delay | Kind::Transition => {
            let excess = (new_distance - base_distance) * 1e3 - TIME_ALLOWANCE_PS;
            let failure = (excess > ROUNDING).then(|| {
                format!(
                    "new {} ns is {:.3} ps from the reference {} ns, base {} ns {:.3} ps, {:.3} ps beyond the {TIME_ALLOWANCE_PS} ps allowance",
                    new.value,
                    new_distance * 1e3,
                    target,
                    base.value,
                    base_distance * 1e3,
                    excess
                )
            });
            judged(Some(excess), failure)
        }
        Kind::Energy => {
            let over = new_distance - base_distance - ENERGY_ALLOWANCE * target.abs();
            let excess = if target != 0.0 {
                over / target.abs() * 100.0
            } else if over > 0.0 {
                f64::INFINITY
            } else {
                0.0
            };
            let failure = (excess > ROUNDING).then(|| {
                format!(
                    "new {} is {} from the reference {}, base {} {}, {:.4} % of the reference beyond the {} % allowance",
                    new.value,
                    format_number(new_distance),
                    target,
                    base.value,
                    format_number(base_distance),
                    excess,
                    ENERGY_ALLOWANCE * 100.0
                )
            });
            judged(Some(excess), failure)
        }
        _ => {
            let (Some(base_bracket), Some(new_bracket)) = (&base.bracket, &new.bracket) else {
                return judged(None, Some("a searched figure without its bracket".to_string()));
            };
            let outside = (new_bracket.lo - target).max(target - new_bracket.hi) * 1e3 - BRACKET_ALLOWANCE_PS;
            let wider = (new_bracket.width - base_bracket.width) * 1e3;
            let mut reasons = Vec::new();
            if outside > ROUNDING {
                reasons.push(format!(
                    "the reference {target} ns lies {:.3} ps outside the new bracket [{}, {}] ns widened by {BRACKET_ALLOWANCE_PS} ps",
                    outside, new_bracket.lo, new_bracket.hi
                ));
            }
            if wider > ROUNDING {
                reasons.push(format!(
                    "the new bracket is {:.3} ps wide, {:.3} ps wider than the base's {:.3} ps",
                    new_bracket.width * 1e3,
                    wider,
                    base_bracket.width * 1e3
                ));
            }
            let failure = (!reasons.is_empty()).then(|| reasons.join(", and "));
            judged(Some(outside.max(wider)), failure)
        }
    }
}

/// Every reference entry judged, in the reference's order. Files of different points, or a
/// reference that was not measured at a fixed step, fail.
pub fn compare(reference: &Figures, base: &Figures, new: &Figures) -> Result<Vec<Judged>> {
    if reference.fixed_step.is_none() || reference.search_resolution.is_none() {
        bail!("the reference of {} names no fixed step and search resolution, so it is not a reference", reference.source);
    }
    for (side, figures) in [("base", base), ("new", new)] {
        if figures.point != reference.point {
            bail!("the {side} figures are of point {}, the reference of point {}", figures.point, reference.point);
        }
    }
    let (base_lookup, new_lookup) = (Lookup::new(base), Lookup::new(new));
    Ok(reference.figures.iter().map(|figure| judge(figure, base_lookup.find(figure), new_lookup.find(figure))).collect())
}

#[derive(Clone, Debug, PartialEq)]
pub struct KindRow {
    pub kind: Kind,
    pub entries: usize,
    pub largest: Option<f64>, // the largest excess over the allowance
    pub failed: usize,
}

pub fn kind_rows(judged: &[Judged]) -> Vec<KindRow> {
    let mut rows: BTreeMap<Kind, KindRow> = BTreeMap::new();
    for one in judged {
        let row = rows.entry(one.kind).or_insert(KindRow { kind: one.kind, entries: 0, largest: None, failed: 0 });
        row.entries += 1;
        if !one.passed() {
            row.failed += 1;
        }
        if let Some(excess) = one.excess {
            row.largest = Some(row.largest.map_or(excess, |largest: f64| largest.max(excess)));
        }
    }
    rows.into_values().collect()
}

pub fn render(judged: &[Judged]) -> String {
    let mut out = String::new();
    let header = ["kind", "entries", "largest excess", "failed", "verdict"];
    let mut lines: Vec<Vec<String>> = vec![header.iter().map(|word| word.to_string()).collect()];
    for row in kind_rows(judged) {
        lines.push(vec![
            row.kind.label().to_string(),
            row.entries.to_string(),
            row.largest.map(|excess| format!("{excess:+.3} {}", row.kind.unit())).unwrap_or_else(|| "-".to_string()),
            row.failed.to_string(),
            if row.failed == 0 { "PASS" } else { "FAIL" }.to_string(),
        ]);
    }
    let widths: Vec<usize> = (0..header.len()).map(|c| lines.iter().map(|line| line[c].chars().count()).max().unwrap_or(0)).collect();
    for line in &lines {
        let cells: Vec<String> = line
            .iter()
            .zip(&widths)
            .enumerate()
            .map(|(c, (cell, width))| if c == 0 { format!("{cell:width$}") } else { format!("{cell:>width$}") })
            .collect();
        writeln!(out, "{}", cells.join("  ").trim_end()).unwrap();
    }
    for one in judged.iter().filter(|one| !one.passed()) {
        writeln!(out, "fail: {}: {}", one.name, one.failure.as_deref().unwrap_or_default()).unwrap();
    }
    out
}

pub fn compare_command(reference: &Path, base: &Path, new: &Path) -> Result<()> {
    let reference_figures = read_figures(reference)?;
    let base_figures = read_figures(base)?;
    let new_figures = read_figures(new)?;
    let judged = compare(&reference_figures, &base_figures, &new_figures)?;
    if let Some(text) = &reference_figures.only {
        println!("the reference holds only the sessions whose name contains {text:?}");
    }
    print!("{}", render(&judged));
    let failed: Vec<&Judged> = judged.iter().filter(|one| !one.passed()).collect();
    if failed.is_empty() {
        println!(
            "compare-convergence: PASS ({} entries of point {} against {})",
            judged.len(),
            reference_figures.point,
            reference.display()
        );
        return Ok(());
    }
    println!("compare-convergence: FAIL ({} of {} entries)", failed.len(), judged.len());
    bail!(
        "{}: {} of {} entries of point {} fail against {}:\n  {}",
        new.display(),
        failed.len(),
        judged.len(),
        reference_figures.point,
        reference.display(),
        failed.iter().map(|one| format!("{}: {}", one.name, one.failure.as_deref().unwrap_or_default())).collect::<Vec<_>>().join("\n  ")
    );
}
