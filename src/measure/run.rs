use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use indicatif::{ProgressBar, ProgressStyle};

use crate::config;
use crate::liberty::header::{CellInfo, Header};
use crate::measure::bench::Roles;
use crate::measure::delay::{self, Arc, ArcKind};
use crate::measure::{Point, constraint, input, leakage, pulse};
use crate::spice::deck::Bench;
use crate::spice::rewrite;
use crate::spice::session::Runner;

// JOBS
// One ngspice session each; a cell's stage is split by measurement kind and arc.

#[derive(Clone, Debug)]
pub enum Job {
    Delay(Arc),
    Constraint(constraint::Check),
    Pulse(pulse::Check),
    Input(String),
    Leakage,
}

impl Job {
    pub fn name(&self) -> String {
        match self {
            Job::Delay(arc) => format!("delay-{}-{}", arc.kind.name(), arc.related),
            Job::Constraint(check) => format!("{}-{}-{}", check.timing_type, check.pin, if check.rises { "rise" } else { "fall" }),
            Job::Pulse(check) => format!("pulse-{}-{}", check.pin, if check.high { "high" } else { "low" }),
            Job::Input(pin) => format!("input-{pin}"),
            Job::Leakage => "leakage".to_string(),
        }
    }
}

impl Job {
    // Order of start, longest first: the clear arc with its side states, then the constraint
    // bisections; leakage and input sessions take least. A session runs every point, so one left
    // to start late runs alone at the end.
    pub fn rank(&self) -> u8 {
        match self {
            Job::Delay(arc) if arc.kind == ArcKind::Clear => 0,
            Job::Constraint(_) => 1,
            Job::Delay(_) => 2,
            Job::Pulse(_) => 3,
            Job::Input(_) => 4,
            Job::Leakage => 5,
        }
    }
}

pub enum Outcome {
    Delay(Arc, delay::ArcTables, Option<delay::SideChoice>), // with the side-state choice of an arc that has one
    Constraint(constraint::Check, constraint::Result),
    Pulse(pulse::Check, pulse::Result),
    Input(String, input::Result),
    Leakage(leakage::Result),
}

pub fn jobs(cell: &CellInfo, roles: &Roles) -> Result<Vec<Job>> {
    let mut jobs = Vec::new();
    let mut arcs: Vec<(ArcKind, String)> = Vec::new();
    for pin in cell.pins.iter().filter(|pin| pin.direction == "output") {
        for (related, timing_type, sense) in &pin.timings {
            let kind = ArcKind::of_timing(timing_type.as_deref(), sense.as_deref())
                .with_context(|| format!("{}: output {}", cell.name, pin.name))?;
            if kind == ArcKind::Edge && timing_type.as_deref() != Some(format!("{}_edge", roles.opening_edge()).as_str()) {
                bail!("{}: output {} has a {} arc, the clock opens on its {} edge", cell.name, pin.name, timing_type.as_deref().unwrap_or(""), roles.opening_edge());
            }
            if !arcs.contains(&(kind, related.clone())) {
                arcs.push((kind, related.clone()));
            }
        }
    }
    for (kind, related) in arcs {
        jobs.push(Job::Delay(Arc { kind, related }));
    }
    for pin in cell.pins.iter().filter(|pin| pin.direction == "input") {
        for (related, timing_type, _) in &pin.timings {
            let timing_type = timing_type.as_deref().unwrap_or("");
            match timing_type {
                "setup_rising" | "hold_rising" | "setup_falling" | "hold_falling" | "recovery_rising"
                | "removal_rising" | "recovery_falling" | "removal_falling" => {
                    for rises in constraint::edges(roles, &pin.name, timing_type) {
                        jobs.push(Job::Constraint(constraint::Check {
                            pin: pin.name.clone(),
                            related: related.clone(),
                            timing_type: timing_type.to_string(),
                            rises,
                        }));
                    }
                }
                "min_pulse_width" => {
                    for high in pulse::levels(roles, &pin.name) {
                        jobs.push(Job::Pulse(pulse::Check { pin: pin.name.clone(), high }));
                    }
                }
                other => bail!("{}: input {} has timing_type {other}", cell.name, pin.name),
            }
        }
        jobs.push(Job::Input(pin.name.clone()));
    }
    jobs.push(Job::Leakage);
    Ok(jobs)
}

// CELL CONTEXT

pub struct CellRun {
    pub cell: CellInfo,
    pub roles: Roles,
    pub bench: Bench,
    pub netlist: String,
    pub point: Point,
    pub folder: PathBuf, // build/runs/CELL
}

pub fn prepare_cell(
    pdk_root: &Path,
    build: &Path,
    header: &Header,
    config_point: &config::Point,
    grid: &config::GridConfig,
    name: &str,
) -> Result<CellRun> {
    let cell = header.cell(name)?.clone();
    let (dl, dvt) = config_point.devices()?;
    let netlist_path = build.join("netlists").join(&config_point.name).join(format!("{name}.sp"));
    rewrite::write_netlist(pdk_root, name, dl, dvt, &netlist_path)?;
    let netlist = fs::read_to_string(&netlist_path)?;
    let roles = roles_of(&cell, &netlist)?;
    let point = Point::new(header, config_point, grid)?;
    let absolute = fs::canonicalize(&netlist_path)?;
    let bench = Bench {
        title: format!("kalvt bench for {name} at {}", config_point.name),
        netlist: absolute.display().to_string(),
        cell: name.to_string(),
        ports: roles.nodes(),
        sources: roles.input_nodes(),
        outputs: roles.output_nodes(),
        process: config_point.process.clone(),
        vdd: point.vdd,
        temperature: point.temperature,
        abstol: None,
        reltol: None,
        chgtol: None,
        pacers: crate::measure::bench::PACERS,
    };
    Ok(CellRun {
        cell,
        roles,
        bench,
        netlist,
        point,
        folder: runs_folder(build, name, &config_point.process),
    })
}

// The sessions of a cell on the typical models run in build/runs/CELL, those of another model
// corner in build/runs/CELL-PROCESS beside it.
pub fn runs_folder(build: &Path, cell: &str, process: &str) -> PathBuf {
    let name = if process == config::TYPICAL { cell.to_string() } else { format!("{cell}-{process}") };
    build.join("runs").join(name)
}

// The roles of the cell's pins in the bench, from the header and the netlist's ports.
pub fn roles_of(cell: &CellInfo, netlist: &str) -> Result<Roles> {
    Roles::from_cell(cell, &ports(netlist, &cell.name)?)
}

fn ports(netlist: &str, cell: &str) -> Result<Vec<String>> {
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() > 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            return Ok(words[2..]
                .iter()
                .filter(|word| !word.contains('='))
                .map(|word| word.to_string())
                .collect());
        }
    }
    bail!("netlist of {cell} has no .subckt line")
}

// The session folder of a job, one for all the points it runs.
pub fn session_folder(cell: &CellRun, job: &Job) -> PathBuf {
    cell.folder.join(job.name())
}

// One session of a job at every point of `cells`, which holds the cell once a point, in the
// session's order. Where `nominal_first`, the searches of the later points start from the first.
pub fn run_job(
    runner: &Runner,
    cells: &[CellRun],
    job: &Job,
    grid: &config::GridConfig,
    header: &Header,
    nominal_first: bool,
) -> Result<Vec<Outcome>> {
    let cell = cells.first().context("a session without a point")?;
    if cells.iter().any(|other| other.cell.name != cell.cell.name) {
        bail!("a session holds one cell");
    }
    if cells.iter().any(|other| other.bench.process != cell.bench.process) {
        bail!("a session loads one model corner, so its points share one process");
    }
    let points: Vec<Point> = cells.iter().map(|cell| cell.point.clone()).collect();
    let folder = session_folder(cell, job);
    let outcomes = match job {
        Job::Delay(arc) => delay::measure_points(runner, &cell.bench, &cell.roles, &points, arc, folder, &cell.netlist)?
            .into_iter()
            .map(|(tables, choice)| Outcome::Delay(arc.clone(), tables, choice))
            .collect(),
        Job::Constraint(check) => constraint::measure(runner, cell, &points, check, grid, header, nominal_first, folder)?
            .into_iter()
            .map(|result| Outcome::Constraint(check.clone(), result))
            .collect(),
        Job::Pulse(check) => pulse::measure(runner, cell, &points, check, grid, header, nominal_first, folder)?
            .into_iter()
            .map(|result| Outcome::Pulse(check.clone(), result))
            .collect(),
        Job::Input(pin) => input::measure_points(runner, cell, &points, pin, grid, header, folder)?
            .into_iter()
            .map(|result| Outcome::Input(pin.clone(), result))
            .collect(),
        Job::Leakage => leakage::measure_points(runner, cell, &points, folder)?.into_iter().map(Outcome::Leakage).collect(),
    };
    Ok(outcomes)
}

// One ngspice session a worker, as many workers as KALVT_JOBS allows.
pub fn worker_pool() -> Result<rayon::ThreadPool> {
    rayon::ThreadPoolBuilder::new()
        .num_threads(jobs_limit()?)
        .build()
        .context("cannot start the worker pool")
}

pub fn progress(count: usize, prefix: &str, what: &str) -> ProgressBar {
    let bar = ProgressBar::new(count as u64);
    bar.set_style(
        ProgressStyle::with_template(&format!("{{prefix}} [{{bar:30}}] {{pos}}/{{len}} {what}, {{elapsed}} {{msg}}"))
            .expect("progress template")
            .progress_chars("=> "),
    );
    bar.set_prefix(prefix.to_string());
    bar
}

fn jobs_limit() -> Result<usize> {
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    match std::env::var("KALVT_JOBS") {
        Err(_) => Ok(cores),
        Ok(text) => {
            let jobs: usize = text
                .trim()
                .parse()
                .with_context(|| format!("KALVT_JOBS={text:?} is not a count"))?;
            if jobs == 0 {
                bail!("KALVT_JOBS must be at least 1");
            }
            Ok(jobs.min(cores))
        }
    }
}
