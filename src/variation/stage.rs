use std::path::Path;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use crate::config::{self, Config};
use crate::liberty::header::Header;
use crate::measure::delay::{Arc, ArcTables};
use crate::measure::run::{CellRun, Job, jobs, prepare_cell};
use crate::spice::deck::Setting;
use crate::spice::session::Runner;

use super::nonlinearity::{self, PointNonlinearity};
use super::sensitivity;
use super::setting::setting_of;
use super::{PointSensitivity, PointSetting, nonlinearity_path, read_yield_input, sensitivity_path, setting_path, write_json};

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

#[allow(clippy::too_many_arguments)]
pub fn find_setting(
    pool: &rayon::ThreadPool,
    runner: &Runner,
    pdk_root: &Path,
    build: &Path,
    header: &Header,
    config: &Config,
    point: &config::Point,
) -> Result<config::Point> {
    let yield_config = config.yield_setting.as_ref().context("a yield point needs [yield]")?;
    let input = read_yield_input(Path::new(&yield_config.variation))?;
    let sigma_length = input.variation.length.total(); // nm
    let sigma_threshold = input.variation.threshold.total(); // mV

    // nominal devices, in a netlist folder of their own
    let nominal = config::Point {
        name: format!("{}-sensitivity", point.name),
        setting: config::Setting::Fixed { dl: 0.0, dvt: 0.0 },
        ..point.clone()
    };
    let runs: Vec<CellRun> = input
        .cells
        .iter()
        .map(|name| prepare_cell(pdk_root, build, header, &nominal, &config.grid, name))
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

    // SENSITIVITIES
    let tables = run_all(pool, &arc_jobs, |job| {
        let run = &runs[job.cell];
        let folder = run.folder.join(format!("{}-sensitivity-{}", point.name, job.arc.related));
        sensitivity::measure_arc(runner, run, &job.arc, job.reference, job.settings.clone(), &folder)
    })?;
    let mut arcs = Vec::new();
    for (job, tables) in arc_jobs.iter().zip(&tables) {
        let (step_length, step_threshold) = sensitivity::steps_of(&job.settings)?;
        let same = |a: f64, b: f64| (a / b - 1.0).abs() < 1e-9;
        if !same(step_length, sigma_length) || !same(step_threshold, sigma_threshold) {
            bail!("steps of {step_length} nm and {step_threshold} mV ran, not σ_L {sigma_length} nm and σ_V {sigma_threshold} mV");
        }
        arcs.extend(sensitivity::arc_sensitivities(
            &runs[job.cell],
            &job.arc,
            job.reference,
            tables,
            step_length,
            step_threshold,
            job.quadrature,
        )?);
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
    let setting = setting_of(&input, &yield_config.variation, &sensitivity)?;
    write_json(&setting_path(build, &point.name), &setting)?;
    println!(
        "{}: k {:.4} set by {}, dl {:.3} nm, dvt {:.3} mV",
        point.name,
        setting.k,
        setting.arc,
        setting.dl * 1e9,
        setting.dvt * 1e3
    );

    // ±kσ
    let corners = vec![
        Setting { dl: setting.dl, dvt: setting.dvt },
        Setting { dl: -setting.dl, dvt: -setting.dvt },
    ];
    let corner_tables = run_all(pool, &arc_jobs, |job| {
        let run = &runs[job.cell];
        let folder = run.folder.join(format!("{}-corners-{}", point.name, job.arc.related));
        sensitivity::measure_arc(runner, run, &job.arc, job.reference, corners.clone(), &folder)
    })?;
    let mut corners = Vec::new();
    for (job, tables) in arc_jobs.iter().zip(&corner_tables) {
        for ((output, rises), delays) in sensitivity::delays_by_edge(tables)? {
            corners.push(((runs[job.cell].cell.name.clone(), job.arc.related.clone(), output, rises), delays));
        }
    }
    let nonlinearity = nonlinearity_figures(&sensitivity, &setting, &corners)?;
    write_json(&nonlinearity_path(build, &point.name), &nonlinearity)?;

    Ok(point.with_found(config::Found { dl: setting.dl, dvt: setting.dvt, k: setting.k, arc: setting.arc.clone() }))
}

fn run_all<F>(pool: &rayon::ThreadPool, arc_jobs: &[ArcJob], work: F) -> Result<Vec<Vec<ArcTables>>>
where
    F: Fn(&ArcJob) -> Result<Vec<ArcTables>> + Sync,
{
    let results: Vec<Result<Vec<ArcTables>>> =
        pool.install(|| arc_jobs.par_iter().with_max_len(1).map(&work).collect());
    let mut tables = Vec::new();
    let mut failures = Vec::new();
    for (job, result) in arc_jobs.iter().zip(results) {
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
) -> Result<PointNonlinearity> {
    let mut arcs = Vec::new();
    for arc in &sensitivity.arcs {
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
        arcs,
    })
}
