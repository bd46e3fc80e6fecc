use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use crate::config::{self, Config};
use crate::liberty::header::read_header;
use crate::liberty::writer::write_library;
use crate::measure::assemble;
use crate::measure::run::{Job, NominalTables, Outcome, jobs, nominal_tables, prepare_cell, progress, run_job, worker_pool};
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

pub fn characterise(config_path: &Path, only: &[String], only_points: &[String], scope: Scope) -> Result<()> {
    let pdk_root = config::pdk_root()?;
    let config = Config::read(config_path)?;
    let header = read_header(&config.header_path(&pdk_root))?;
    let build = PathBuf::from("build");
    let runner = Runner::new(&pdk_root, Some(build.join("cache")))?;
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

    // the nominal point runs first, so that no point's searches depend on which session ended first
    let nominal_name = config.nominal_point().map(|point| point.name.clone());
    let mut nominal: Option<NominalTables> = None;
    for config_point in config.run_order(only_points)? {
        let found;
        let config_point = if config_point.is_yield() {
            found = variation::stage::find_setting(&pool, &runner, &pdk_root, &build, &header, &config, config_point)
                .with_context(|| format!("point {}: the yield setting was not found", config_point.name))?;
            &found
        } else {
            config_point
        };
        if scope == Scope::Setting {
            continue;
        }
        let is_nominal = nominal_name.as_deref() == Some(config_point.name.as_str());
        let start = if is_nominal { None } else { nominal.as_ref() };
        if scope != Scope::Delay {
            println!("{}: {}", config_point.name, search_start(is_nominal, start.is_some(), nominal_name.as_deref()));
        }
        let mut runs = Vec::new();
        let mut work = Vec::new();
        for name in &cells {
            let run = prepare_cell(&pdk_root, &build, &header, config_point, &config.grid, name)?;
            for job in jobs(&run.cell, &run.roles)? {
                let wanted = match scope {
                    Scope::Sessions(text) => job.name().contains(text),
                    Scope::Delay => matches!(job, Job::Delay(_)),
                    _ => true,
                };
                if wanted {
                    work.push((runs.len(), job));
                }
            }
            runs.push(run);
        }

        // longest kinds first, so that no long session is left to run alone at the end
        work.sort_by_key(|(index, job)| (job.rank(), *index));

        let bar = progress(work.len(), &config_point.name, "sessions");
        let failures = Mutex::new(Vec::new());
        let times = Mutex::new(Vec::new());
        let outcomes: Vec<(usize, Job, Outcome)> = pool.install(|| {
            // one session a task: rayon would otherwise run a whole slice of the list on one thread
            work.par_iter()
                .with_max_len(1)
                .filter_map(|(index, job)| {
                    let run = &runs[*index];
                    bar.set_message(format!("{} {}", run.cell.name, job.name()));
                    let start_time = std::time::Instant::now();
                    let result = run_job(&runner, run, job, &config.grid, &header, start);
                    times.lock().expect("time list").push(format!(
                        "{}\t{}\t{:.1}",
                        run.cell.name,
                        job.name(),
                        start_time.elapsed().as_secs_f64()
                    ));
                    bar.inc(1);
                    match result {
                        Ok(outcome) => Some((*index, job.clone(), outcome)),
                        Err(error) => {
                            failures
                                .lock()
                                .expect("failure list")
                                .push(format!("{} {}: {error:#}", run.cell.name, job.name()));
                            None
                        }
                    }
                })
                .collect()
        });
        bar.finish();
        let mut times = times.into_inner().expect("time list");
        times.sort();
        let table = build.join("runs").join(format!("{}-seconds.tsv", config_point.name));
        fs::create_dir_all(build.join("runs"))?;
        fs::write(&table, format!("cell\tsession\tseconds\n{}\n", times.join("\n")))?;
        let failures = failures.into_inner().expect("failure list");
        if !failures.is_empty() {
            for failure in &failures {
                eprintln!("failed: {failure}");
            }
            bail!("{} of {} sessions failed at {}", failures.len(), work.len(), config_point.name);
        }
        for (index, _, outcome) in &outcomes {
            if let Outcome::Delay(arc, _, Some(choice)) = outcome {
                println!("{} {}: {}", runs[*index].cell.name, arc.related, choice.summary());
            }
        }
        if is_nominal {
            let searched: Vec<(String, Job, &Outcome)> =
                outcomes.iter().map(|(index, job, outcome)| (runs[*index].cell.name.clone(), job.clone(), outcome)).collect();
            nominal = Some(nominal_tables(&searched));
        }

        if let Scope::Sessions(text) = scope {
            for (index, _, outcome) in &outcomes {
                println!("{} {text}: {}", runs[*index].cell.name, summary(outcome));
            }
            continue;
        }

        // every run writes the delay view; a whole run also writes the library
        let views: &[bool] = if scope == Scope::Delay { &[false] } else { &[true, false] };
        for &whole in views {
            let mut cells_out = Vec::new();
            for (index, run) in runs.iter().enumerate() {
                let mine: Vec<&Outcome> = outcomes.iter().filter(|(i, _, _)| *i == index).map(|(_, _, o)| o).collect();
                cells_out.push(if whole { assemble::cell(run, &mine)? } else { assemble::delay_cell(run, &mine)? });
            }
            let mut library = assemble::library(&config, config_path, &header, config_point, &runs[0].point, cells_out)?;
            let folder = if whole {
                build.join("lib")
            } else {
                library.comment = format!("delay view, the delay and transition tables only, not a timing view; {}", library.comment);
                build.join("lib").join("delay")
            };
            let text = write_library(&library)?;
            let path = folder.join(format!("{}.lib", library.name));
            fs::create_dir_all(&folder)?;
            fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
            println!("wrote {}", path.display());
        }
    }
    Ok(())
}

// Where the searches of a point start, as the run prints it.
pub fn search_start(is_nominal: bool, tables_at_hand: bool, nominal: Option<&str>) -> String {
    match (is_nominal, tables_at_hand, nominal) {
        (true, _, _) => "the nominal point; the first entry of every search table searches the whole bracket".to_string(),
        (false, true, Some(name)) => format!("searches start from the tables of {name}, each entry from its guess"),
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
