use std::path::Path;
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use crate::config::{self, Config};
use crate::liberty::header::Header;
use crate::measure::delay::{Arc, ArcKind, ArcTables};
use crate::measure::Point;
use crate::measure::run::{CellRun, Job, jobs, prepare_cell};
use crate::spice::deck::Setting;
use crate::spice::session::Runner;

use super::nonlinearity::{self, PointNonlinearity};
use super::sensitivity;
use super::setting::setting_of;
use super::{PointSensitivity, PointSetting, YieldInput, nonlinearity_path, read_yield_input, sensitivity_path, setting_path, write_json};

// YIELD STAGE
// Sensitivities at nominal devices, the setting from the engine, then the delays at ±kσ. Each
// writes its figures under build/ for the reports and checks. The stage runs the cells that the
// variation input names, whatever cells the configuration characterises.

struct ArcJob {
    cell: usize,
    arc: Arc,
    reference: (f64, f64),
    quadrature: bool,
    settings: Vec<Setting>, // of the sensitivity session
}

// The stage's sessions as planned from the configuration, its variation input and the header,
// before any of them runs.
pub struct Plan<'a> {
    yield_points: Vec<&'a config::Point>,
    variation_name: String,
    input: YieldInput,
    runs: Vec<CellRun>,
    points: Vec<Point>,
    arc_jobs: Vec<ArcJob>,
    built: Vec<String>, // cells that the configuration characterises
}

// Every check of the stage that needs no simulation: the variation input, the cells that set k,
// the reference point of each delay arc and the quadrature arc. None where the run holds no yield
// point.
pub fn plan<'a>(
    pdk_root: &Path,
    build: &Path,
    header: &Header,
    config: &Config,
    yield_points: &[&'a config::Point],
) -> Result<Option<Plan<'a>>> {
    if yield_points.is_empty() {
        return Ok(None);
    }
    let yield_config = config.yield_setting.as_ref().context("a yield point needs [yield]")?;
    let input = read_yield_input(Path::new(&yield_config.variation))?;
    let sigma_length = input.variation.length.total(); // nm
    let sigma_threshold = input.variation.threshold.total(); // mV

    // nominal devices, in a netlist folder of their own; every block sets its own devices
    let nominal = |point: &config::Point, name: String| config::Point {
        name,
        setting: config::Setting::Fixed { dl: 0.0, dvt: 0.0 },
        ..point.clone()
    };
    let runs: Vec<CellRun> = input
        .cells
        .iter()
        .map(|name| prepare_cell(pdk_root, build, header, &nominal(yield_points[0], "sensitivity".to_string()), &config.grid, name))
        .collect::<Result<_>>()?;
    let points: Vec<Point> = yield_points
        .iter()
        .map(|point| Point::new(header, &nominal(point, point.name.clone()), &config.grid))
        .collect::<Result<_>>()?;

    let mut arc_jobs = Vec::new();
    for (index, run) in runs.iter().enumerate() {
        for job in jobs(&run.cell, &run.roles)? {
            if let Job::Delay(arc) = job {
                let reference = sensitivity::reference(config, header, &run.cell.name, &arc.related)?;
                let quadrature = yield_config.quadrature == [run.cell.name.clone(), arc.related.clone()];
                let settings = sensitivity::settings(sigma_length * 1e-9, sigma_threshold * 1e-3, quadrature);
                arc_jobs.push(ArcJob { cell: index, arc, reference, quadrature, settings });
            }
        }
    }
    if !arc_jobs.iter().any(|job| job.quadrature) {
        bail!(
            "yield.quadrature names {} from {}, which is no delay arc of the cells that set k",
            yield_config.quadrature[0],
            yield_config.quadrature[1]
        );
    }
    Ok(Some(Plan {
        yield_points: yield_points.to_vec(),
        variation_name: yield_config.variation.clone(),
        input,
        runs,
        points,
        arc_jobs,
        built: config.library.cells.clone(),
    }))
}

// The settings of the yield points, found together: each session of an arc runs every point,
// and each point's setting comes from its own runs only. A point whose setting is not found fails
// the stage with its name. With `corners`, the delays at ±kσ for the nonlinearity figures follow.
pub fn find_settings(pool: &rayon::ThreadPool, runner: &Runner, build: &Path, plan: Option<&Plan>, corners: bool) -> Result<Vec<config::Point>> {
    let Some(plan) = plan else {
        return Ok(Vec::new());
    };
    let Plan { yield_points, variation_name, input, runs, points, arc_jobs, built } = plan;
    let sigma_length = input.variation.length.total(); // nm
    let sigma_threshold = input.variation.threshold.total(); // mV
    let count = points.len();

    // SENSITIVITIES
    let times = Mutex::new(Vec::new());
    let timed = |folder: &Path, start: Instant| {
        let line = format!("{}\t{count}\t{:.1}", folder.display(), start.elapsed().as_secs_f64());
        times.lock().expect("time list").push(line);
    };
    let tables = run_all(pool, &arc_jobs, |job| {
        let run = &runs[job.cell];
        let folder = run.folder.join(stage_folder("sensitivity", &job.arc));
        let parts = sensitivity::every_block(job.settings.len(), count);
        let start = Instant::now();
        let tables = sensitivity::measure_arc(runner, run, &job.arc, job.reference, &points, &job.settings, &parts, &folder, true);
        timed(&folder, start);
        tables
    })?;
    let mut sensitivities = Vec::new();
    let mut settings = Vec::new();
    let mut failures = Vec::new();
    for (p, point) in yield_points.iter().enumerate() {
        let mut arcs = Vec::new();
        for (job, tables) in arc_jobs.iter().zip(&tables) {
            let (step_length, step_threshold) = sensitivity::steps_of(&job.settings)?;
            let same = |a: f64, b: f64| (a / b - 1.0).abs() < 1e-9;
            if !same(step_length, sigma_length) || !same(step_threshold, sigma_threshold) {
                bail!("steps of {step_length} nm and {step_threshold} mV ran, not σ_L {sigma_length} nm and σ_V {sigma_threshold} mV");
            }
            // the blocks of this point, one a setting in the settings' order
            let mine: Vec<ArcTables> = (0..job.settings.len()).map(|setting| tables[setting * count + p].clone()).collect();
            arcs.extend(
                sensitivity::arc_sensitivities(&runs[job.cell], &job.arc, job.reference, &mine, step_length, step_threshold, job.quadrature)
                    .with_context(|| format!("point {}", point.name))?,
            );
        }
        let sensitivity = PointSensitivity {
            point: point.name.clone(),
            vdd: point.vdd,
            temperature: point.temperature,
            sigma_length,
            sigma_threshold,
            arcs,
        };
        write_json(&sensitivity_path(build, &point.name), &sensitivity)?;

        // SETTING
        match setting_of(input, variation_name, &sensitivity) {
            Ok(setting) => {
                write_json(&setting_path(build, &point.name), &setting)?;
                println!(
                    "{}: k {:.4} set by {}, dl {:.3} nm, dvt {:.3} mV",
                    point.name,
                    setting.k,
                    setting.arc,
                    setting.dl * 1e9,
                    setting.dvt * 1e3
                );
                settings.push(setting);
            }
            Err(error) => failures.push(format!("point {}: the yield setting was not found: {error:#}", point.name)),
        }
        sensitivities.push(sensitivity);
    }
    if !failures.is_empty() {
        bail!("{}", failures.join("\n"));
    }
    let found: Vec<config::Point> = yield_points
        .iter()
        .zip(&settings)
        .map(|(point, setting)| point.with_found(config::Found { dl: setting.dl, dvt: setting.dvt, k: setting.k, arc: setting.arc.clone() }))
        .collect();
    if !corners {
        // no figures of an earlier setting may stay beside this one
        for point in yield_points {
            let path = nonlinearity_path(build, &point.name);
            if path.exists() {
                std::fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
            }
        }
        return Ok(found);
    }

    // ±kσ, for the cells whose library the run writes
    let corner_jobs: Vec<&ArcJob> = arc_jobs.iter().filter(|job| built.contains(&runs[job.cell].cell.name)).collect();
    let corners: Vec<Setting> = settings
        .iter()
        .flat_map(|setting| [Setting { dl: setting.dl, dvt: setting.dvt }, Setting { dl: -setting.dl, dvt: -setting.dvt }])
        .collect();
    let corner_parts: Vec<(usize, usize)> = (0..count).flat_map(|p| [(2 * p, p), (2 * p + 1, p)]).collect();
    let corner_tables = run_all(pool, &corner_jobs, |job| {
        let run = &runs[job.cell];
        let folder = run.folder.join(stage_folder("corners", &job.arc));
        let start = Instant::now();
        let tables = sensitivity::measure_arc(runner, run, &job.arc, job.reference, &points, &corners, &corner_parts, &folder, false);
        timed(&folder, start);
        tables
    })?;
    let mut times = times.into_inner().expect("time list");
    times.sort();
    crate::files::write_whole(&build.join("runs").join("sensitivity-seconds.tsv"), format!("folder\tpoints\tseconds\n{}\n", times.join("\n")))?;
    for (p, point) in yield_points.iter().enumerate() {
        let mut point_corners = Vec::new();
        for (job, tables) in corner_jobs.iter().zip(&corner_tables) {
            let mine = [tables[2 * p].clone(), tables[2 * p + 1].clone()];
            for ((output, rises), delays) in sensitivity::delays_by_edge(&mine)? {
                point_corners.push(((runs[job.cell].cell.name.clone(), job.arc.related.clone(), output, rises), delays));
            }
        }
        let setting = &settings[p];
        let nonlinearity = nonlinearity_figures(&sensitivities[p], setting, &point_corners, built)
            .with_context(|| format!("point {}", point.name))?;
        write_json(&nonlinearity_path(build, &point.name), &nonlinearity)?;
    }
    Ok(found)
}

// Session folder of an arc's stage; the release shares its related pin with the clear.
fn stage_folder(stage: &str, arc: &Arc) -> String {
    match arc.kind {
        ArcKind::Release => format!("{stage}-release-{}", arc.related),
        _ => format!("{stage}-{}", arc.related),
    }
}

fn run_all<J, F>(pool: &rayon::ThreadPool, arc_jobs: &[J], work: F) -> Result<Vec<Vec<ArcTables>>>
where
    J: std::borrow::Borrow<ArcJob> + Sync,
    F: Fn(&ArcJob) -> Result<Vec<ArcTables>> + Sync,
{
    let results: Vec<Result<Vec<ArcTables>>> =
        pool.install(|| arc_jobs.par_iter().with_max_len(1).map(|job| work(job.borrow())).collect());
    let mut tables = Vec::new();
    let mut failures = Vec::new();
    for (job, result) in arc_jobs.iter().map(|job| job.borrow()).zip(results) {
        match result {
            Ok(value) => tables.push(value),
            Err(error) => failures.push(format!("arc from {}: {error:#}", job.arc.related)),
        }
    }
    if !failures.is_empty() {
        bail!("{} of {} sessions failed:\n{}", failures.len(), arc_jobs.len(), failures.join("\n"));
    }
    Ok(tables)
}

type CornerDelays = ((String, String, String, bool), Vec<f64>); // (cell, related, output, rises), ps

fn nonlinearity_figures(
    sensitivity: &PointSensitivity,
    setting: &PointSetting,
    corners: &[CornerDelays],
    built: &[String],
) -> Result<PointNonlinearity> {
    let mut arcs = Vec::new();
    for arc in sensitivity.arcs.iter().filter(|arc| built.contains(&arc.cell)) {
        let key = (arc.cell.clone(), arc.related.clone(), arc.output.clone(), arc.rises);
        let Some((_, delays)) = corners.iter().find(|(found, delays)| *found == key && delays.len() == 2) else {
            bail!("{}: no delay at ±kσ", arc.label());
        };
        arcs.push(nonlinearity::arc_nonlinearity(
            arc,
            setting.k,
            sensitivity.sigma_length,
            sensitivity.sigma_threshold,
            delays[0],
            delays[1],
        )?);
    }
    let sqrt_3 = 3f64.sqrt();
    let named = [
        ("-σ_L".to_string(), -sensitivity.sigma_length * 1e-9),
        ("-√3σ_L".to_string(), -sqrt_3 * sensitivity.sigma_length * 1e-9),
        ("-kσ".to_string(), -setting.dl),
    ];
    Ok(PointNonlinearity {
        point: sensitivity.point.clone(),
        k: setting.k,
        sigma_length: sensitivity.sigma_length,
        sigma_threshold: sensitivity.sigma_threshold,
        below_range: nonlinearity::below_range(&named),
        cells: built.to_vec(),
        arcs,
    })
}
