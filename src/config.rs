use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde::Deserialize;

// RUN CONFIGURATION

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub library: LibraryConfig,
    pub grid: GridConfig,
    #[serde(rename = "point")]
    pub points: Vec<Point>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LibraryConfig {
    pub header: String, // path, may start with $PDK_ROOT
    pub cells: Vec<String>,
    pub prefix: String, // library name before the point name
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridConfig {
    pub constrained_points: usize, // constraint index_1, evenly in sqrt(slew)
    pub related_points: usize,     // constraint index_2
    pub pulse_points: usize,       // min_pulse_width index_1 before the knee
    pub input_slew: f64,           // ns, slew for pin capacitance
    pub added_loads: Vec<f64>,     // pF, delay and power index_2 points between the header's
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Point {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temperature: f64,
    pub dl: f64,  // m
    pub dvt: f64, // V
}

impl Config {
    pub fn read(path: &Path) -> Result<Config> {
        let text = fs::read_to_string(path)
            .with_context(|| format!("cannot read run configuration {}", path.display()))?;
        let config: Config = toml::from_str(&text)
            .with_context(|| format!("run configuration {}", path.display()))?;
        config
            .check()
            .with_context(|| format!("run configuration {}", path.display()))?;
        Ok(config)
    }

    fn check(&self) -> Result<()> {
        if self.library.cells.is_empty() {
            bail!("library.cells: no cell is listed");
        }
        for (index, cell) in self.library.cells.iter().enumerate() {
            if self.library.cells[..index].contains(cell) {
                bail!("library.cells: {cell} is listed twice");
            }
        }
        if self.points.is_empty() {
            bail!("point: no point is listed");
        }
        for (index, point) in self.points.iter().enumerate() {
            if self.points[..index].iter().any(|other| other.name == point.name) {
                bail!("point {}: name is listed twice", point.name);
            }
            if !(point.vdd > 0.0 && point.vdd < 2.0) {
                bail!("point {}: vdd {} V is outside 0 to 2 V", point.name, point.vdd);
            }
            if !(-55.0..=150.0).contains(&point.temperature) {
                bail!("point {}: temperature {} C is outside -55 to 150 C", point.name, point.temperature);
            }
            if !point.dl.is_finite() || !point.dvt.is_finite() {
                bail!("point {}: dl and dvt must be finite", point.name);
            }
        }
        let grid = &self.grid;
        if grid.constrained_points < 4 || grid.related_points < 4 || grid.pulse_points < 4 {
            bail!("grid: constraint and pulse indices need at least the header's 4 points");
        }
        if grid.constrained_points > 12 || grid.related_points > 12 || grid.pulse_points > 12 {
            bail!("grid: more than 12 points on a constraint or pulse index");
        }
        for load in &grid.added_loads {
            if !(*load > 0.0) {
                bail!("grid.added_loads: {load} pF is not a positive load");
            }
        }
        if !(grid.input_slew > 0.0) {
            bail!("grid.input_slew must be positive");
        }
        Ok(())
    }

    pub fn header_path(&self, pdk_root: &Path) -> PathBuf {
        expand(&self.library.header, pdk_root)
    }

    pub fn library_name(&self, point: &Point) -> String {
        format!("{}_{}", self.library.prefix, point.name)
    }
}

pub fn expand(path: &str, pdk_root: &Path) -> PathBuf {
    match path.strip_prefix("$PDK_ROOT") {
        Some(rest) => PathBuf::from(format!("{}{}", pdk_root.display(), rest)),
        None => PathBuf::from(path),
    }
}

// ENVIRONMENT

pub fn pdk_root() -> Result<PathBuf> {
    let root = std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set")?;
    let root = PathBuf::from(root);
    let kit = root.join("ihp-sg13g2");
    if !kit.is_dir() {
        bail!("PDK_ROOT {} holds no ihp-sg13g2 kit", root.display());
    }
    Ok(root)
}
