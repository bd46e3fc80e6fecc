use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::yield_model::bounds::{Bound, Triplet};
use crate::yield_model::input::{Variation, parse_variation};

pub mod nonlinearity;
pub mod sensitivity;
pub mod setting;
pub mod stage;

// YIELD INPUT
// The variation input as the yield stage reads it: the engine's variation and path model, and the
// cells whose delay arcs set k at every point, whatever cells a run configuration characterises.

#[derive(Clone, Debug, PartialEq)]
pub struct YieldInput {
    pub variation: Variation,
    pub cells: Vec<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSetting {
    cells: Vec<String>,
}

pub fn read_yield_input(path: &Path) -> Result<YieldInput> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read variation input {}", path.display()))?;
    parse_yield_input(&text).with_context(|| format!("in variation input {}", path.display()))
}

// The engine reads the file without [setting], which is ours alone.
pub fn parse_yield_input(text: &str) -> Result<YieldInput> {
    let mut table: toml::Table = toml::from_str(text)?;
    let setting = table
        .remove("setting")
        .context("[setting] is missing; its cells list names the cells whose delay arcs set k")?;
    let setting: RawSetting = setting.try_into().context("[setting]")?;
    if setting.cells.is_empty() {
        bail!("setting.cells: no cell is listed");
    }
    for (index, cell) in setting.cells.iter().enumerate() {
        if setting.cells[..index].contains(cell) {
            bail!("setting.cells: {cell} is listed twice");
        }
    }
    let variation = parse_variation(&toml::to_string(&table)?)?;
    Ok(YieldInput { variation, cells: setting.cells })
}

// SENSITIVITIES

// Delays in ps at the reference point: nominal devices and one σ either way on each parameter.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Delays {
    pub nominal: f64,
    pub length_up: f64,
    pub length_down: f64,
    pub threshold_up: f64,
    pub threshold_down: f64,
}

// One delay arc: related pin to output pin, output edge, at its reference point.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct ArcSensitivity {
    pub cell: String,
    pub related: String,
    pub output: String,
    pub rises: bool, // output edge
    pub timing_type: String,
    pub slew: f64, // ns
    pub load: f64, // pF
    pub delays: Delays,
    pub alpha: f64, // ps/nm, central difference
    pub beta: f64,  // ps/mV
    #[serde(default)]
    pub quadrature: Option<Vec<Vec<f64>>>, // ps at ΔL, ΔVt = -√3σ, 0, +√3σ, ΔL outer
}

impl ArcSensitivity {
    pub fn label(&self) -> String {
        format!("{} {}->{} {}", self.cell, self.related, self.output, if self.rises { "rise" } else { "fall" })
    }
}

// Every delay arc of the configured cells at one supply and temperature point.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct PointSensitivity {
    pub point: String,
    pub vdd: f64,
    pub temperature: f64,
    pub sigma_length: f64,    // nm, the step h_L
    pub sigma_threshold: f64, // mV, the step h_V
    pub arcs: Vec<ArcSensitivity>,
}

// SETTING

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct ArcSetting {
    pub arc: String,
    pub alpha: f64, // ps/nm
    pub beta: f64,  // ps/mV
    pub bound: Bound,
    pub stage: Triplet, // ps
    pub path: Triplet,  // ps
    pub tau: f64,       // ps
    pub k: f64,
}

// The library setting at a point: the largest k over the delay arcs.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct PointSetting {
    pub point: String,
    pub variation: String, // the variation input it was found with
    pub sigma_length: f64,    // nm
    pub sigma_threshold: f64, // mV
    pub arcs: Vec<ArcSetting>,
    pub k: f64,
    pub arc: String,
    pub dl: f64,  // m
    pub dvt: f64, // V
}

// FILES
// Each stage writes its figures under build/, one JSON file a point.

pub fn sensitivity_path(build: &Path, point: &str) -> PathBuf {
    build.join("sensitivity").join(format!("{point}.json"))
}

pub fn setting_path(build: &Path, point: &str) -> PathBuf {
    build.join("setting").join(format!("{point}.json"))
}

pub fn nonlinearity_path(build: &Path, point: &str) -> PathBuf {
    build.join("nonlinearity").join(format!("{point}.json"))
}

pub fn write_json<T: Serialize>(path: &Path, value: &T) -> Result<()> {
    let text = serde_json::to_string_pretty(value)?;
    crate::files::write_whole(path, text + "\n")
}

pub fn read_json<T: for<'de> Deserialize<'de>>(path: &Path) -> Result<T> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("{} is not a readable figure file", path.display()))
}
