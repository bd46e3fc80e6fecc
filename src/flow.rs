use std::path::{Path, PathBuf};
use std::sync::Mutex;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use crate::config::{self, Config};
use crate::files;
use crate::liberty::header::{Header, read_header};
use crate::liberty::writer::{write_file, write_library};
use crate::measure::run::{CellRun, Job, Outcome, jobs, prepare_cell, progress, roles_of, run_job, session_folder, worker_pool};
use crate::measure::{Point, assemble, constraint, input, leakage, pulse};
use crate::spice::rewrite;
use crate::spice::session::Runner;
use crate::variation;

// A point with its device setting: a yield point takes the setting that its characterisation
// found and wrote under build/setting.
pub fn resolved_point(config: &Config, name: &str, build: &Path) -> Result<config::Point> {
    let point = config.point(name)?;
    if !point.is_yield() {
        return Ok(point.clone());
    }
    let path = variation::setting_path(build, name);
    let setting: variation::PointSetting = variation::read_json(&path)
        .with_context(|| format!("point {name} has no yield setting yet; characterise it first"))?;
    if setting.point != name {
        bail!("{} holds the setting of point {}, not {name}", path.display(), setting.point);
    }
    Ok(point.with_found(config::Found { dl: setting.dl, dvt: setting.dvt, k: setting.k, arc: setting.arc }))
}

// COMMAND

// What a characterisation run makes.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Scope<'a> {
    Library,          // every session, and one Liberty file a point
    Sessions(&'a str), // only sessions whose name holds the text; no library
    Delay,            // only the delay sessions, written as a delay view under build/lib/delay
    Setting,          // only the yield points' sensitivity stage
}

impl Scope<'_> {
    fn wants(&self, job: &Job) -> bool {
        match self {
            Scope::Sessions(text) => job.name().contains(text),
            Scope::Delay => matches!(job, Job::Delay(_)),
            Scope::Library | Scope::Setting => true,
        }
    }
}

pub fn characterise(config_path: &Path, only: &[String], only_points: &[String], scope: Scope) -> Result<()> {
    characterise_with(config_path, only, only_points, scope, false)
}

// With `stored`, the yield points take the settings that an earlier run wrote under build/setting
// and the sensitivity stage does not run.
pub fn characterise_with(config_path: &Path, only: &[String], only_points: &[String], scope: Scope, stored: bool) -> Result<()> {
    if stored && scope == Scope::Setting {
        bail!("the sensitivity stage finds the settings, so it cannot take stored ones");
    }
    let pdk_root = config::pdk_root()?;
    let config = Config::read(config_path)?;
    let header = read_header(&config.header_path(&pdk_root))?;
    let pool = worker_pool()?;

    let cells: Vec<&String> = config
        .library
        .cells
        .iter()
        .filter(|cell| only.is_empty() || only.contains(cell))
        .collect();
    if cells.is_empty() {
        bail!("no configured cell matches {only:?}");
    }
    // the nominal point runs first in every session, so that the searches of the other points
    // start from its values
    let order = config.run_order(only_points)?;
    let references = preflight(&pdk_root, config_path, &config, &header, &cells, &order, scope)?;
    let build = PathBuf::from("build");
    let yield_points: Vec<&config::Point> = order.iter().copied().filter(|point| point.is_yield()).collect();
    let stage = variation::stage::plan(&pdk_root, &build, &header, &config, &yield_points)?;
    let stored_points: Option<Vec<config::Point>> = match stored {
        true => Some(order.iter().map(|point| resolved_point(&config, &point.name, &build)).collect::<Result<_>>()?),
        false => None,
    };
    let runner = Runner::new(&pdk_root, Some(build.join("cache")))?;

    // SETTINGS
    // the nonlinearity figures only where the run writes the library they describe
    let corners = matches!(scope, Scope::Library);
    let mut points: Vec<config::Point> = if let Some(points) = stored_points {
        points
    } else {
        let mut found = variation::stage::find_settings(&pool, &runner, &build, stage.as_ref(), corners)?.into_iter();
        order
            .iter()
            .map(|point| if point.is_yield() { found.next().context("a yield point without its setting") } else { Ok((*point).clone()) })
            .collect::<Result<_>>()?
    };
    if scope == Scope::Setting {
        return Ok(());
    }
    let own = points.len();
    points.extend(references.iter().map(|reference| reference.point.clone()));
    let nominal_name = config.nominal_point().map(|point| point.name.clone());

    // SESSIONS
    let plan = plan_sessions(&pdk_root, &build, &header, &config, &cells, &points, own, scope)?;
    print_plan(&plan, &references, nominal_name.as_deref(), scope);
    let outcomes = run_sessions(&pool, &runner, &build, &plan, &config, &header, nominal_name.as_deref())?;
    print_sessions(&runner, &plan.lists);
    for (index, _, point_outcomes) in &outcomes {
        for (run, outcome) in plan.lists[*index].runs.iter().zip(point_outcomes) {
            if let Outcome::Delay(arc, _, Some(choice)) = outcome {
                println!("{} {} at {}: {}", run.cell.name, arc.related, run.point.name, choice.summary());
            }
        }
    }
    if let Scope::Sessions(text) = scope {
        for (index, _, point_outcomes) in &outcomes {
            for (run, outcome) in plan.lists[*index].runs.iter().zip(point_outcomes) {
                println!("{} {text} at {}: {}", run.cell.name, run.point.name, summary(outcome));
            }
        }
        return Ok(());
    }

    // LIBRARIES
    write_libraries(&config, config_path, &header, &build, &points, &references, &plan.lists, &outcomes, scope)
}

// REFERENCE POINTS

// The same-point nominal that the corner check compares a yield point with.
#[derive(Clone, Debug)]
pub enum Reference {
    Nominal(String),          // the nominal point, at the yield point's process, supply and temperature
    Point(config::Point),     // a reference point at nominal devices, run by the delay sessions
}

// A reference point and the yield points of the run that it serves.
#[derive(Clone, Debug)]
pub struct ReferencePoint {
    pub point: config::Point,
    pub of: Vec<String>,
}

pub fn reference_of(config: &Config, point: &config::Point) -> Result<Reference> {
    if !point.is_yield() {
        bail!("point {} is not a yield point, so it has no same-point nominal", point.name);
    }
    let place = |other: &config::Point| (other.process.clone(), other.vdd, other.temperature);
    if let Some(nominal) = config.nominal_point()
        && place(nominal) == place(point)
    {
        return Ok(Reference::Nominal(nominal.name.clone()));
    }
    let name = config::point_name("nominal", point.vdd, point.temperature);
    if config.points.iter().any(|other| other.name == name) {
        bail!(
            "point {name} of the configuration has the name of the same-point nominal of {}, which the delay sessions run at nominal devices; rename the configured point",
            point.name
        );
    }
    Ok(Reference::Point(config::Point { name, setting: config::Setting::Fixed { dl: 0.0, dvt: 0.0 }, ..point.clone() }))
}

// One reference point for each process, supply and temperature of the run's yield points off the
// nominal point's. It builds every cell that one of its yield points builds.
pub fn reference_points(config: &Config, order: &[&config::Point]) -> Result<Vec<ReferencePoint>> {
    let mut references: Vec<ReferencePoint> = Vec::new();
    for point in order.iter().filter(|point| point.is_yield()) {
        let Reference::Point(reference) = reference_of(config, point)? else {
            continue;
        };
        let Some(known) = references.iter_mut().find(|known| known.point.name == reference.name) else {
            references.push(ReferencePoint { point: reference, of: vec![point.name.clone()] });
            continue;
        };
        known.of.push(point.name.clone());
        known.point.cells = match (&known.point.cells, &reference.cells) {
            (Some(mine), Some(theirs)) => {
                let mut cells = mine.clone();
                cells.extend(theirs.iter().filter(|cell| !mine.contains(cell)).cloned());
                Some(cells)
            }
            _ => None,
        };
    }
    Ok(references)
}

// PREFLIGHT

// Every check of the configuration and its header that needs no simulation, so that a bad input
// fails before ngspice first starts: the reference points of the delay sessions, the grids of
// every point, the pins, sessions and benches of every cell, its leakage states, and the library
// header that each point's library will carry. Gives the reference points.
fn preflight(
    pdk_root: &Path,
    config_path: &Path,
    config: &Config,
    header: &Header,
    cells: &[&String],
    order: &[&config::Point],
    scope: Scope,
) -> Result<Vec<ReferencePoint>> {
    if scope == Scope::Setting && !order.iter().any(|point| point.is_yield()) {
        bail!("the run holds no yield point, so kalvt sensitivity has no setting to find; it runs the yield points only");
    }
    let references = if scope == Scope::Setting { Vec::new() } else { reference_points(config, order)? };
    constraint::grid(header, &config.grid)?;
    pulse::slews(header, &config.grid)?;
    input::slews(header, &config.grid)?;
    for point in order.iter().copied().chain(references.iter().map(|reference| &reference.point)) {
        // a yield point's grids and header as at nominal devices, because its setting is not found yet
        let devices = config::Point { setting: config::Setting::Fixed { dl: 0.0, dvt: 0.0 }, ..point.clone() };
        let measured = Point::new(header, &devices, &config.grid).with_context(|| format!("point {}", point.name))?;
        let library = assemble::library(config, config_path, header, &devices, &measured, Vec::new())?;
        write_library(&library).with_context(|| format!("library header of point {}", point.name))?;
    }

    let mut names = Vec::new();
    for name in cells {
        let cell = header.cell(name)?;
        let netlist = rewrite::netlist(pdk_root, name, 0.0, 0.0)?;
        let roles = roles_of(cell, &netlist)?;
        for job in jobs(cell, &roles)? {
            match &job {
                Job::Constraint(check) => constraint::check_bench(&roles, check),
                Job::Pulse(check) => pulse::check_bench(&roles, check),
                _ => Ok(()),
            }
            .with_context(|| format!("{name}: session {}", job.name()))?;
            if scope.wants(&job) {
                names.push(job.name());
            }
        }
        for when in &cell.leakage_when {
            leakage::state(&roles, when).with_context(|| format!("{name}: leakage state"))?;
        }
        leakage::presets(&netlist, name, &roles.output_nodes())?;
    }
    if let Scope::Sessions(text) = scope
        && names.is_empty()
    {
        bail!("--session {text:?} matches no session of {}", cells.iter().map(|cell| cell.as_str()).collect::<Vec<_>>().join(", "));
    }
    Ok(references)
}

// SESSION LISTS

// Which sessions of a cell a list of runs serves. A cell with reference points takes two lists,
// so that only its delay sessions run them.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Share {
    Every,
    Delay,
    Rest,
}

impl Share {
    fn takes(self, job: &Job) -> bool {
        match self {
            Share::Every => true,
            Share::Delay => matches!(job, Job::Delay(_)),
            Share::Rest => !matches!(job, Job::Delay(_)),
        }
    }
}

struct SessionList {
    group: usize,       // cell and process, shared by the two lists of a cell
    share: Share,
    runs: Vec<CellRun>, // in session order
    points: Vec<usize>, // into the run's own points, which the reference points follow
}

struct Plan {
    lists: Vec<SessionList>,
    work: Vec<(usize, Job)>, // list and job of each session
}

// One session a cell, process and job, which runs every point that builds the cell, and the
// reference points too where it is a delay session. The run's own points are `points[..own]`.
#[allow(clippy::too_many_arguments)]
fn plan_sessions(
    pdk_root: &Path,
    build: &Path,
    header: &Header,
    config: &Config,
    cells: &[&String],
    points: &[config::Point],
    own: usize,
    scope: Scope,
) -> Result<Plan> {
    let mut lists = Vec::new();
    let mut work = Vec::new();
    let mut group = 0;
    for name in cells {
        // a deck loads one model corner, so the points of each process take their own sessions
        for mine in by_process(&points[..own], name) {
            let delay = with_references(&mine, points, own, name);
            let shares = if delay == mine { vec![(Share::Every, mine)] } else { vec![(Share::Rest, mine), (Share::Delay, delay)] };
            for (share, indices) in shares {
                let runs = indices
                    .iter()
                    .map(|&p| prepare_cell(pdk_root, build, header, &points[p], &config.grid, name))
                    .collect::<Result<Vec<_>>>()?;
                let wanted: Vec<Job> =
                    jobs(&runs[0].cell, &runs[0].roles)?.into_iter().filter(|job| share.takes(job) && scope.wants(job)).collect();
                if wanted.is_empty() {
                    continue;
                }
                work.extend(wanted.into_iter().map(|job| (lists.len(), job)));
                lists.push(SessionList { group, share, runs, points: indices });
            }
            group += 1;
        }
    }
    Ok(Plan { lists, work })
}

// The points of a run that build a cell, split by process in the order of their first point.
fn by_process(points: &[config::Point], cell: &str) -> Vec<Vec<usize>> {
    let mut groups: Vec<Vec<usize>> = Vec::new();
    for (p, point) in points.iter().enumerate().filter(|(_, point)| point.builds(cell)) {
        match groups.iter_mut().find(|group| points[group[0]].process == point.process) {
            Some(group) => group.push(p),
            None => groups.push(vec![p]),
        }
    }
    groups
}

// The points of a delay session: the reference points that build the cell on the group's process
// go before the first yield point, so that every block at nominal devices runs first.
fn with_references(group: &[usize], points: &[config::Point], own: usize, cell: &str) -> Vec<usize> {
    let process = &points[group[0]].process;
    let references = (own..points.len()).filter(|&r| points[r].builds(cell) && points[r].process == *process);
    let at = group.iter().position(|&p| points[p].is_yield()).unwrap_or(group.len());
    group[..at].iter().copied().chain(references).chain(group[at..].iter().copied()).collect()
}

// A cell's name as the run prints it, with the process where it is not the typical one.
fn label(run: &CellRun) -> String {
    match run.bench.process.as_str() {
        config::TYPICAL => run.cell.name.clone(),
        process => format!("{} ({process})", run.cell.name),
    }
}

// Each list's sessions with their folders and points, and where the searches of each point start.
fn print_plan(plan: &Plan, references: &[ReferencePoint], nominal_name: Option<&str>, scope: Scope) {
    for reference in references {
        println!(
            "{}: same-point nominal of {}, run by the delay sessions and written as a delay view only",
            reference.point.name,
            reference.of.join(", ")
        );
    }
    for (index, list) in plan.lists.iter().enumerate() {
        let runs = &list.runs;
        let folders: Vec<String> = plan
            .work
            .iter()
            .filter(|(i, _)| *i == index)
            .map(|(_, job)| session_folder(&runs[0], job).display().to_string())
            .collect();
        let names: Vec<&str> = runs.iter().map(|run| run.point.name.as_str()).collect();
        println!("{}: {} sessions, each at the {} points {}", label(&runs[0]), folders.len(), names.len(), names.join(", "));
        for folder in &folders {
            println!("  {folder}");
        }
        if scope == Scope::Delay || list.share == Share::Delay {
            continue;
        }
        let is_nominal = nominal_name == Some(runs[0].point.name.as_str());
        for run in runs {
            let own = nominal_name == Some(run.point.name.as_str());
            let start = match run.bench.process.as_str() {
                config::TYPICAL => search_start(own, is_nominal, nominal_name),
                process => format!(
                    "no nominal table at hand (the nominal point runs on the typical models, this session on {process}); the first entry of every search table searches the whole bracket"
                ),
            };
            println!("  {}: {start}", run.point.name);
        }
    }
}

// Every table session that ran, by cell, with the follow-up sessions of the side-state probes and
// the pulse-width knees, and the points each ran.
fn print_sessions(runner: &Runner, lists: &[SessionList]) {
    let sessions = runner.sessions.lock().expect("session list");
    for (index, list) in lists.iter().enumerate() {
        // one line a folder, for both lists of a cell
        if lists[..index].iter().any(|other| other.group == list.group) {
            continue;
        }
        let folder = &list.runs[0].folder;
        let mut mine: Vec<(String, usize)> = sessions
            .iter()
            .filter_map(|(path, points)| path.strip_prefix(folder).ok().map(|name| (name.display().to_string(), *points)))
            .filter(|(name, _)| !name.starts_with("sensitivity-") && !name.starts_with("corners-"))
            .collect();
        mine.sort();
        let mut counts: Vec<usize> = mine.iter().map(|(_, points)| *points).collect();
        counts.sort();
        counts.dedup();
        let parts: Vec<String> = counts
            .iter()
            .map(|count| {
                let names: Vec<&str> = mine.iter().filter(|(_, points)| points == count).map(|(name, _)| name.as_str()).collect();
                format!("at {count} points each: {}", names.join(", "))
            })
            .collect();
        println!("{}: {} table sessions ran in {}, {}", label(&list.runs[0]), mine.len(), folder.display(), parts.join("; "));
    }
}

// RUNS

// Every session of the plan on the worker pool, with its core-seconds in build/runs/seconds.tsv:
// each session's outcome at each point of its list. Any failed session fails the run.
fn run_sessions(
    pool: &rayon::ThreadPool,
    runner: &Runner,
    build: &Path,
    plan: &Plan,
    config: &Config,
    header: &Header,
    nominal_name: Option<&str>,
) -> Result<Vec<(usize, Job, Vec<Outcome>)>> {
    // longest kinds first, so that no long session is left to run alone at the end
    let mut work: Vec<&(usize, Job)> = plan.work.iter().collect();
    work.sort_by_key(|(index, job)| (job.rank(), *index));

    let bar = progress(work.len(), "sessions", "sessions");
    let failures = Mutex::new(Vec::new());
    let times = Mutex::new(Vec::new());
    let outcomes: Vec<(usize, Job, Vec<Outcome>)> = pool.install(|| {
        // one session a task: rayon would otherwise run a whole slice of the list on one thread
        work.par_iter()
            .with_max_len(1)
            .filter_map(|(index, job)| {
                let runs = &plan.lists[*index].runs;
                let cell = &runs[0].cell.name;
                let nominal_first = nominal_name == Some(runs[0].point.name.as_str());
                bar.set_message(format!("{cell} {}", job.name()));
                let result = run_job(runner, runs, job, &config.grid, header, nominal_first);
                // core-seconds: a split session's parts may run at the same time
                let seconds = runner.job_seconds(&runs[0].folder.join(job.name()));
                times.lock().expect("time list").push(format!("{cell}\t{}\t{}\t{seconds:.1}", job.name(), runs.len()));
                bar.inc(1);
                match result {
                    Ok(outcome) => Some((*index, job.clone(), outcome)),
                    Err(error) => {
                        failures.lock().expect("failure list").push(format!("{cell} {}: {error:#}", job.name()));
                        None
                    }
                }
            })
            .collect()
    });
    bar.finish();
    let mut times = times.into_inner().expect("time list");
    times.sort();
    let table = build.join("runs").join("seconds.tsv");
    files::write_whole(&table, format!("cell\tsession\tpoints\tseconds\n{}\n", times.join("\n")))?;
    let failures = failures.into_inner().expect("failure list");
    if !failures.is_empty() {
        for failure in &failures {
            eprintln!("failed: {failure}");
        }
        bail!("{} of {} sessions failed", failures.len(), work.len());
    }
    Ok(outcomes)
}

// LIBRARIES

// One library and one delay view a point, from the outcomes of every list that holds it; a run
// of the delay sessions only writes the delay view, and so does a reference point.
#[allow(clippy::too_many_arguments)]
fn write_libraries(
    config: &Config,
    config_path: &Path,
    header: &Header,
    build: &Path,
    points: &[config::Point],
    references: &[ReferencePoint],
    lists: &[SessionList],
    outcomes: &[(usize, Job, Vec<Outcome>)],
    scope: Scope,
) -> Result<()> {
    let own = points.len() - references.len();
    for (p, config_point) in points.iter().enumerate() {
        let mut runs: Vec<&CellRun> = Vec::new();
        let mut mine: Vec<Vec<&Outcome>> = Vec::new();
        let mut groups: Vec<usize> = Vec::new();
        for (index, list) in lists.iter().enumerate() {
            let Some(slot) = list.points.iter().position(|&q| q == p) else { continue };
            let found = outcomes.iter().filter(|(i, _, _)| *i == index).map(|(_, _, point_outcomes)| &point_outcomes[slot]);
            match groups.iter().position(|&group| group == list.group) {
                Some(at) => mine[at].extend(found),
                None => {
                    groups.push(list.group);
                    runs.push(&list.runs[slot]);
                    mine.push(found.collect());
                }
            }
        }
        if runs.is_empty() {
            continue;
        }
        let reference = p.checked_sub(own).map(|r| &references[r]);
        let views: &[bool] = if scope == Scope::Delay || reference.is_some() { &[false] } else { &[true, false] };
        for &whole in views {
            let mut cells_out = Vec::new();
            for (run, outcomes) in runs.iter().zip(&mine) {
                cells_out.push(if whole { assemble::cell(run, outcomes)? } else { assemble::delay_cell(run, outcomes)? });
            }
            let mut library = assemble::library(config, config_path, header, config_point, &runs[0].point, cells_out)?;
            let folder = if whole {
                build.join("lib")
            } else {
                library.comment = match reference {
                    Some(reference) => format!(
                        "delay view at nominal devices, the same-point nominal of {} for the corner check, the delay and transition tables only, not a timing view; {}",
                        reference.of.join(", "),
                        library.comment
                    ),
                    None => format!("delay view, the delay and transition tables only, not a timing view; {}", library.comment),
                };
                build.join("lib").join("delay")
            };
            let path = folder.join(format!("{}.lib", library.name));
            write_file(&path, &library)?;
            println!("wrote {}", path.display());
        }
    }
    Ok(())
}

// Where the searches of a point start, as the run prints it.
pub fn search_start(is_nominal: bool, tables_at_hand: bool, nominal: Option<&str>) -> String {
    match (is_nominal, tables_at_hand, nominal) {
        (true, _, _) => "the nominal point; the first entry of every search table searches the whole bracket".to_string(),
        (false, true, Some(name)) => format!("searches start from the values of {name}, the session's first block, each entry from its guess"),
        (false, _, Some(name)) => format!(
            "no nominal table at hand ({name} is not in this run); the first entry of every search table searches the whole bracket"
        ),
        (false, _, None) => {
            "no nominal table at hand (the configuration has no nominal point); the first entry of every search table searches the whole bracket".to_string()
        }
    }
}

// One line a session, for a run limited to some sessions.
fn summary(outcome: &Outcome) -> String {
    match outcome {
        Outcome::Delay(arc, tables, _) => {
            let mut text = format!("delay from {}:", arc.related);
            for ((pin, rises), table) in tables {
                let first = &table[0][0];
                let last = &table[table.len() - 1][table[0].len() - 1];
                text.push_str(&format!(
                    " {pin} {} {:.4}/{:.4} ns slew {:.4}/{:.4} energy {:.5}/{:.5} pJ;",
                    if *rises { "rise" } else { "fall" },
                    first.delay, last.delay, first.slew, last.slew, first.energy, last.energy
                ));
            }
            text
        }
        Outcome::Constraint(check, result) => format!("{} {} {:?}", check.timing_type, check.pin, result.values),
        Outcome::Pulse(check, result) => format!("pulse {} {:?} {:?}", check.pin, result.index_1, result.values),
        Outcome::Input(pin, result) => format!("input {pin} {:?}", result),
        Outcome::Leakage(result) => format!("leakage {:?}", result.states),
    }
}
