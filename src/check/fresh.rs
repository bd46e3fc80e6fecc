use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde::Serialize;

use crate::config::{self, Config};
use crate::check::unseen::open_at_point;
use crate::flow::resolved_point;
use crate::liberty::header::read_header;
use crate::liberty::parse::Group;
use crate::liberty::tables::{Table, check_time_unit, read_table};
use crate::measure::Levels;
use crate::measure::delay::{self, Arc, ArcKind, EdgePlan};
use crate::measure::run::{CellRun, Job, jobs, prepare_cell};
use crate::spice::deck::{self, Block, Place, Setting};
use crate::spice::session::{Runner, Session};

// TABLE POINT

pub const CELL: &str = "sg13g2_dfrbp_1";
pub const PIN: &str = "Q";
pub const RELATED: &str = "CLK";
pub const TIMING_TYPE: &str = "rising_edge";
pub const DELAY_TABLE: &str = "cell_rise";
pub const TRANSITION_TABLE: &str = "rise_transition";
pub const SLEW_INDEX: usize = 3;
pub const LOAD_INDEX: usize = 4;

pub const BOUND: f64 = 1e-3; // ns, as the step check's time tolerance

// Control lines that set a point in a characterisation session, none of which the fresh deck holds.
pub const SETTING_LINES: [&str; 4] = ["alterparam", "reset", "alter vvdd", "option temp"];

// COMPARISON

#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub name: &'static str,
    pub library: f64, // ns
    pub fresh: f64,   // ns
}

impl Figure {
    pub fn difference(&self) -> f64 {
        self.library - self.fresh
    }

    pub fn passed(&self) -> bool {
        self.difference().abs() <= BOUND
    }

    pub fn line(&self) -> String {
        format!(
            "{}: library {:.6} ns, fresh {:.6} ns, difference {:+.4} ps: {}",
            self.name,
            self.library,
            self.fresh,
            self.difference() * 1e3,
            if self.passed() { "PASS" } else { "FAIL" }
        )
    }
}

pub fn figures(table_delay: f64, table_slew: f64, fresh_delay: f64, fresh_slew: f64) -> [Figure; 2] {
    [
        Figure { name: "delay", library: table_delay, fresh: fresh_delay },
        Figure { name: "transition", library: table_slew, fresh: fresh_slew },
    ]
}

/// Both figures when each is within the bound; a miss or a value that is not a number fails.
pub fn compare(table_delay: f64, table_slew: f64, fresh_delay: f64, fresh_slew: f64) -> Result<[Figure; 2]> {
    let figures = figures(table_delay, table_slew, fresh_delay, fresh_slew);
    for figure in &figures {
        if !figure.library.is_finite() || !figure.fresh.is_finite() {
            bail!("{}: library {} ns, fresh {} ns, not both numbers", figure.name, figure.library, figure.fresh);
        }
    }
    let misses: Vec<String> = figures.iter().filter(|figure| !figure.passed()).map(Figure::line).collect();
    if !misses.is_empty() {
        bail!("beyond {BOUND} ns:\n  {}", misses.join("\n  "));
    }
    Ok(figures)
}

// LIBRARY

#[derive(Clone, Debug, PartialEq)]
pub struct TablePoint {
    pub slews: Vec<f64>, // ns, the tables' index_1
    pub loads: Vec<f64>, // pF, the tables' index_2
    pub delay: f64,      // ns
    pub transition: f64, // ns
}

impl TablePoint {
    pub fn slew(&self) -> f64 {
        self.slews[SLEW_INDEX]
    }

    pub fn load(&self) -> f64 {
        self.loads[LOAD_INDEX]
    }
}

pub fn table_name(table: &str) -> String {
    format!("{CELL}/{PIN}/{RELATED}/{TIMING_TYPE}/{table}")
}

/// The checked entry of a library at `point`'s supply, temperature and device setting.
pub fn read_point(path: &Path, point: &config::Point) -> Result<TablePoint> {
    let source = path.display().to_string();
    let library = open_at_point(path, point)?;
    check_time_unit(&library, &source)?;

    let cell = only_one(library.groups_of("cell").filter(|cell| cell.name() == Some(CELL)), &source, || format!("cell {CELL}"))?;
    let pin = only_one(cell.groups_of("pin").filter(|pin| pin.name() == Some(PIN)), &source, || format!("pin {CELL}/{PIN}"))?;
    let timing = only_one(
        pin.groups_of("timing")
            .filter(|timing| timing.simple("related_pin") == Some(RELATED) && timing.simple("timing_type") == Some(TIMING_TYPE)),
        &source,
        || format!("{TIMING_TYPE} timing of {CELL}/{PIN} from {RELATED}"),
    )?;
    let table = |kind: &str| -> Result<Table> {
        let name = table_name(kind);
        let group = only_one(timing.groups_of(kind), &source, || format!("table {name}"))?;
        read_table(group, &name, &source, true)
    };
    let delay = table(DELAY_TABLE)?;
    let transition = table(TRANSITION_TABLE)?;
    if delay.index_1 != transition.index_1 || delay.index_2 != transition.index_2 {
        bail!("{source}: {} and {} have different indices", delay.name, transition.name);
    }
    let loads = delay.index_2.clone().context("a delay table without index_2")?;
    if delay.index_1.len() <= SLEW_INDEX || loads.len() <= LOAD_INDEX {
        bail!(
            "{source}: {} is {} by {}, it has no entry ({SLEW_INDEX}, {LOAD_INDEX})",
            delay.name,
            delay.index_1.len(),
            loads.len()
        );
    }
    Ok(TablePoint {
        delay: delay.values[SLEW_INDEX][LOAD_INDEX],
        transition: transition.values[SLEW_INDEX][LOAD_INDEX],
        slews: delay.index_1,
        loads,
    })
}

fn only_one<'g>(mut found: impl Iterator<Item = &'g Group>, source: &str, what: impl Fn() -> String) -> Result<&'g Group> {
    match (found.next(), found.next()) {
        (Some(group), None) => Ok(group),
        (None, _) => bail!("{source}: no {}", what()),
        (Some(_), Some(_)) => bail!("{source}: {} appears more than once", what()),
    }
}

// FRESH DECK

#[derive(Serialize)]
struct PointContext<'a> {
    cell: &'a str,
    block: &'a Block<()>,
}

/// The delay deck of the one checked entry, Q measured, with the point set by the netlist alone:
/// the setting as the subcircuit's defaults, the supply as the source's own value and the
/// temperature on a `.temp` line. It is the characterisation session's deck of that entry with
/// the block's point lines taken out. Also what to read from the run's result lines.
pub fn fresh_deck(cell: &CellRun, arc: &Arc, point: &crate::measure::Point) -> Result<(String, Vec<Vec<EdgePlan>>)> {
    if arc.kind != ArcKind::Edge {
        bail!("the check reads an edge arc, not {:?}", arc.kind);
    }
    let bench = &cell.bench;
    if bench.vdd != point.vdd || bench.temperature != point.temperature {
        bail!("the bench is at {} V and {} C, the point at {} V and {} C", bench.vdd, bench.temperature, point.vdd, point.temperature);
    }
    // an edge arc has no side state
    let states = vec![Levels::new()];
    let setting = Setting { dl: point.dl, dvt: point.dvt };
    let place = Place { vdd: point.vdd, temperature: point.temperature };
    let entries = vec![vec![(SLEW_INDEX, LOAD_INDEX, vec![(0, PIN.to_string())])]];
    let (session, mut plans) = delay::render_entries(
        bench,
        &cell.roles,
        std::slice::from_ref(point),
        &[setting],
        &[place],
        &[(0, 0)],
        arc,
        &states,
        &entries,
    )?;
    let plans = plans.remove(0);

    // the block's point lines
    let blocks = deck::blocks(&[setting], &[place], vec![(0, 0, Vec::<()>::new())])?;
    let point_lines = deck::render("point.sp", &PointContext { cell: &bench.cell, block: &blocks[0] })?;
    if point_lines.trim().is_empty() || session.matches(&point_lines).count() != 1 {
        bail!("the delay deck does not hold its block's point lines once");
    }
    let deck = session.replacen(&point_lines, "", 1);

    // the temperature after the bench
    let bench_lines = deck::render("bench.sp", bench)?;
    let rest = deck.strip_prefix(&bench_lines).context("the delay deck does not start with its bench")?;
    let deck = format!("{bench_lines}\n{}{rest}", temperature_line(point.temperature));

    let left = point_setting_lines(&deck);
    if !left.is_empty() {
        bail!("the fresh deck still sets the point: {}", left.join("; "));
    }
    Ok((deck, plans))
}

pub fn temperature_line(temperature: f64) -> String {
    format!(".temp {temperature}")
}

// Lines of a deck that set the point as a session's blocks do.
pub fn point_setting_lines(deck: &str) -> Vec<String> {
    deck.lines()
        .map(|line| line.trim().to_lowercase())
        .filter(|line| {
            SETTING_LINES
                .iter()
                .any(|start| line.strip_prefix(start).is_some_and(|rest| !rest.starts_with(|c: char| c.is_alphanumeric() || c == '_')))
        })
        .collect()
}

// COMMAND

pub fn run(config: &Path, point: &str, library: &Path) -> Result<()> {
    check(config, point, library, Path::new("build"))
}

// What the check runs: the cell at the point, the arc, the library's entry and the fresh deck.
pub struct Plan {
    pub cell: CellRun,
    pub arc: Arc,
    pub session: String, // the characterisation session of the arc
    pub table: TablePoint,
    pub point: crate::measure::Point,
    pub deck: String,
    pub plans: Vec<Vec<EdgePlan>>, // a run's edges
}

/// Everything short of running ngspice, with the netlist written under `build`.
pub fn plan(config_path: &Path, point_name: &str, library_path: &Path, build: &Path) -> Result<Plan> {
    let config = Config::read(config_path)?;
    config.point(point_name)?;
    if !config.library.cells.iter().any(|cell| cell == CELL) {
        bail!("cell {CELL} is not in the run configuration");
    }
    let config_point = resolved_point(&config, point_name, build)?;
    if !config_point.builds(CELL) {
        bail!("point {point_name} does not build {CELL}");
    }
    let table = read_point(library_path, &config_point)?;

    let pdk_root = config::pdk_root()?;
    let header = read_header(&config.header_path(&pdk_root))?;
    let cell = prepare_cell(&pdk_root, build, &header, &config_point, &config.grid, CELL)?;
    let (arc, session) = jobs(&cell.cell, &cell.roles)?
        .into_iter()
        .find_map(|job| match &job {
            Job::Delay(arc) if arc.kind == ArcKind::Edge && arc.related == RELATED => Some((arc.clone(), job.name())),
            _ => None,
        })
        .with_context(|| format!("{CELL} has no edge arc from {RELATED}"))?;
    // the library's own grid, so that the entry runs at the library's slew and load
    let mut point = cell.point.clone();
    point.slews = table.slews.clone();
    point.loads = table.loads.clone();
    let (deck, plans) = fresh_deck(&cell, &arc, &point)?;
    Ok(Plan { cell, arc, session, table, point, deck, plans })
}

/// The check with its netlist and run folder under `build`; ngspice runs without the cache.
pub fn check(config_path: &Path, point_name: &str, library_path: &Path, build: &Path) -> Result<()> {
    let plan = plan(config_path, point_name, library_path, build)?;
    let point = &plan.point;
    let folder: PathBuf = plan.cell.folder.join(format!("{}-fresh-{}", point.name, plan.session));
    println!(
        "{}: slew index {SLEW_INDEX} ({} ns), load index {LOAD_INDEX} ({} pF), at {} V, {} C, dl {} m, dvt {} V",
        table_name("*"),
        plan.table.slew(),
        plan.table.load(),
        point.vdd,
        point.temperature,
        point.dl,
        point.dvt
    );

    let pdk_root = config::pdk_root()?;
    let runner = Runner::new(&pdk_root, None)?;
    let session = Session {
        folder: folder.clone(),
        deck: plan.deck.clone(),
        netlist: plan.cell.netlist.clone(),
        points: vec![Place { vdd: point.vdd, temperature: point.temperature }],
    };
    let records = runner.run(&session).with_context(|| format!("fresh deck in {}", folder.display()))?;
    let measured = delay::collect_entries(&records, &plan.plans, point).with_context(|| format!("fresh deck in {}", folder.display()))?;
    let fresh = only_measured(&measured)?;
    println!("fresh deck {}", folder.join("deck.sp").display());

    let shown = figures(plan.table.delay, plan.table.transition, fresh.delay, fresh.slew);
    for figure in &shown {
        println!("{}", figure.line());
    }
    match compare(plan.table.delay, plan.table.transition, fresh.delay, fresh.slew) {
        Ok(_) => {
            println!("check-fresh: PASS (both within {BOUND} ns)");
            Ok(())
        }
        Err(error) => {
            println!("check-fresh: FAIL");
            Err(error.context(format!("{} against a fresh deck at {}", library_path.display(), point.name)))
        }
    }
}

fn only_measured(measured: &[delay::Measured]) -> Result<delay::Entry> {
    let mut found = measured
        .iter()
        .filter(|m| m.pin == PIN && m.rises && (m.slew, m.load) == (SLEW_INDEX, LOAD_INDEX));
    match (found.next(), found.next()) {
        (Some(one), None) => Ok(one.entry.clone()),
        (None, _) => bail!("the fresh deck measured no rising {PIN}"),
        (Some(_), Some(_)) => bail!("the fresh deck measured rising {PIN} more than once"),
    }
}
