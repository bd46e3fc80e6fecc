use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use crate::config::{self, Config};
use crate::liberty::header::read_header;
use crate::liberty::writer::write_library;
use crate::measure::assemble;
use crate::measure::run::{Outcome, jobs, prepare_cell, progress, run_job, worker_pool};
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

pub fn characterise(
    config_path: &Path,
    only: &[String],
    only_points: &[String],
    session: Option<&str>,
    setting_only: bool,
) -> Result<()> {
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

    for name in only_points {
        config.point(name)?;
    }
    for config_point in config.points.iter().filter(|point| only_points.is_empty() || only_points.contains(&point.name)) {
        let found;
        let config_point = if config_point.is_yield() {
            found = variation::stage::find_setting(&pool, &runner, &pdk_root, &build, &header, &config, config_point)
                .with_context(|| format!("point {}: the yield setting was not found", config_point.name))?;
            &found
        } else {
            config_point
        };
        if setting_only {
            continue;
        }
        let mut runs = Vec::new();
        let mut work = Vec::new();
        for name in &cells {
            let run = prepare_cell(&pdk_root, &build, &header, config_point, &config.grid, name)?;
            for job in jobs(&run.cell, &run.roles)? {
                if session.is_some_and(|text| !job.name().contains(text)) {
                    continue;
                }
                work.push((runs.len(), job));
            }
            runs.push(run);
        }

        // longest kinds first, so that no long session is left to run alone at the end
        work.sort_by_key(|(index, job)| (job.rank(), *index));

        let bar = progress(work.len(), &config_point.name, "sessions");
        let failures = Mutex::new(Vec::new());
        let times = Mutex::new(Vec::new());
        let outcomes: Vec<(usize, Outcome)> = pool.install(|| {
            // one session a task: rayon would otherwise run a whole slice of the list on one thread
            work.par_iter()
                .with_max_len(1)
                .filter_map(|(index, job)| {
                    let run = &runs[*index];
                    bar.set_message(format!("{} {}", run.cell.name, job.name()));
                    let start = std::time::Instant::now();
                    let result = run_job(&runner, run, job, &config.grid, &header);
                    times.lock().expect("time list").push(format!(
                        "{}\t{}\t{:.1}",
                        run.cell.name,
                        job.name(),
                        start.elapsed().as_secs_f64()
                    ));
                    bar.inc(1);
                    match result {
                        Ok(outcome) => Some((*index, outcome)),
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

        if let Some(text) = session {
            for (index, outcome) in &outcomes {
                println!("{} {text}: {}", runs[*index].cell.name, summary(outcome));
            }
            continue;
        }

        let mut cells_out = Vec::new();
        for (index, run) in runs.iter().enumerate() {
            let mine: Vec<&Outcome> = outcomes.iter().filter(|(i, _)| *i == index).map(|(_, o)| o).collect();
            cells_out.push(assemble::cell(run, &mine)?);
        }
        let library = assemble::library(&config, config_path, &header, config_point, &runs[0].point, cells_out)?;
        let text = write_library(&library)?;
        let path = build.join("lib").join(format!("{}.lib", library.name));
        fs::create_dir_all(path.parent().unwrap())?;
        fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

// One line a session, for a run limited to some sessions.
fn summary(outcome: &Outcome) -> String {
    match outcome {
        Outcome::Delay(arc, tables) => {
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
