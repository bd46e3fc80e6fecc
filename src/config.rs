use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde::Deserialize;

// RUN CONFIGURATION

const BRACKET: f64 = 1.0; // ns, the constraint search's bracket where a point names none

// Model corners of the kit's cornerMOSlv.lib. A point's process selects one in every deck of the
// point; a yield point's setting comes from sensitivities on the typical models.
pub const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
pub const TYPICAL: &str = "tt";

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub library: LibraryConfig,
    pub grid: GridConfig,
    #[serde(rename = "yield")]
    pub yield_setting: Option<YieldConfig>,
    #[serde(rename = "reference", default)]
    pub references: Vec<Reference>,
    #[serde(rename = "point")]
    pub points: Vec<Point>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct YieldConfig {
    pub variation: String,       // variation input, relative to the working folder
    pub quadrature: [String; 2], // cell and related pin of the arc checked by quadrature
}

// Reference point of a delay arc other than the middle of each index.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Reference {
    pub cell: String,
    pub related: String,
    pub slew: f64, // ns
    pub load: f64, // pF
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
    pub added_constrained: Vec<f64>, // ns, constraint index_1 points between the ends
    pub added_related: Vec<f64>,     // ns, constraint index_2 points between the ends
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawPoint {
    name: String,
    process: String,
    vdd: f64,
    temperature: f64,
    dl: Option<f64>,  // m
    dvt: Option<f64>, // V
    setting: Option<String>,
    cells: Option<Vec<String>>,
    bracket: Option<f64>, // ns
}

#[derive(Clone, Debug, Deserialize)]
#[serde(try_from = "RawPoint")]
pub struct Point {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temperature: f64,
    pub setting: Setting,
    pub cells: Option<Vec<String>>, // the library's cells that this point builds; all where none
    pub bracket: f64,               // ns, each side of the related edge in a constraint search
}

#[derive(Clone, Debug, PartialEq)]
pub enum Setting {
    Fixed { dl: f64, dvt: f64 }, // m, V
    Yield,                       // from the sensitivities at the point, not found yet
    Found(Found),
}

// The yield setting of a point once the sensitivities and the engine have set it.
#[derive(Clone, Debug, PartialEq)]
pub struct Found {
    pub dl: f64,  // m
    pub dvt: f64, // V
    pub k: f64,
    pub arc: String, // the delay arc with the largest k
}

impl TryFrom<RawPoint> for Point {
    type Error = anyhow::Error;

    fn try_from(raw: RawPoint) -> Result<Point> {
        let setting = match (raw.setting.as_deref(), raw.dl, raw.dvt) {
            (None, Some(dl), Some(dvt)) => Setting::Fixed { dl, dvt },
            (Some("yield"), None, None) => Setting::Yield,
            (Some("yield"), _, _) => bail!("point {}: a yield point takes no dl or dvt", raw.name),
            (Some(other), _, _) => bail!("point {}: setting {other:?} is not \"yield\"", raw.name),
            (None, _, _) => bail!("point {}: needs dl and dvt, or setting = \"yield\"", raw.name),
        };
        Ok(Point { name: raw.name, process: raw.process, vdd: raw.vdd, temperature: raw.temperature, setting, cells: raw.cells, bracket: raw.bracket.unwrap_or(BRACKET) })
    }
}

impl Point {
    // ΔL (m) and ΔVt (V) of the devices; a yield point has none until its setting is found.
    pub fn devices(&self) -> Result<(f64, f64)> {
        match &self.setting {
            Setting::Fixed { dl, dvt } => Ok((*dl, *dvt)),
            Setting::Found(found) => Ok((found.dl, found.dvt)),
            Setting::Yield => bail!("point {}: the yield setting is not found yet", self.name),
        }
    }

    pub fn is_yield(&self) -> bool {
        !matches!(self.setting, Setting::Fixed { .. })
    }

    pub fn builds(&self, cell: &str) -> bool {
        self.cells.as_ref().is_none_or(|cells| cells.iter().any(|name| name == cell))
    }

    pub fn with_found(&self, found: Found) -> Point {
        Point { setting: Setting::Found(found), ..self.clone() }
    }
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
            if !PROCESSES.contains(&point.process.as_str()) {
                bail!(
                    "point {}: process {:?} is no model corner of the kit's cornerMOSlv.lib, which offers {}",
                    point.name,
                    point.process,
                    PROCESSES.join(", ")
                );
            }
            if point.is_yield() && point.process != TYPICAL {
                bail!(
                    "point {}: a yield point takes process \"{TYPICAL}\", not {:?}, because its setting comes from sensitivities on the typical models",
                    point.name,
                    point.process
                );
            }
            if !(point.vdd > 0.0 && point.vdd < 2.0) {
                bail!("point {}: vdd {} V is outside 0 to 2 V", point.name, point.vdd);
            }
            if !(-55.0..=150.0).contains(&point.temperature) {
                bail!("point {}: temperature {} C is outside -55 to 150 C", point.name, point.temperature);
            }
            if !(point.bracket >= BRACKET && point.bracket <= 5.0) {
                bail!("point {}: bracket {} ns is outside {BRACKET} to 5 ns", point.name, point.bracket);
            }
            if let Some(cells) = &point.cells {
                if cells.is_empty() {
                    bail!("point {}: cells lists no cell", point.name);
                }
                if let Some(cell) = cells.iter().find(|cell| !self.library.cells.contains(cell)) {
                    bail!("point {}: cell {cell} is not in library.cells", point.name);
                }
            }
            if let Setting::Fixed { dl, dvt } = point.setting {
                if !dl.is_finite() || !dvt.is_finite() {
                    bail!("point {}: dl and dvt must be finite", point.name);
                }
            }
        }
        if self.points.iter().any(Point::is_yield) && self.yield_setting.is_none() {
            bail!("yield: a yield point needs [yield] with its variation input");
        }
        for (index, reference) in self.references.iter().enumerate() {
            if !self.library.cells.contains(&reference.cell) {
                bail!("reference {}: cell {} is not in library.cells", index + 1, reference.cell);
            }
            if !(reference.slew > 0.0 && reference.load > 0.0) {
                bail!("reference {}: slew and load must be positive", index + 1);
            }
            if self.references[..index].iter().any(|other| other.cell == reference.cell && other.related == reference.related) {
                bail!("reference {}: {} from {} is listed twice", index + 1, reference.cell, reference.related);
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
        for (key, slews) in [("added_constrained", &grid.added_constrained), ("added_related", &grid.added_related)] {
            if let Some(slew) = slews.iter().find(|slew| !(**slew > 0.0)) {
                bail!("grid.{key}: {slew} ns is not a positive slew");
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

    pub fn point(&self, name: &str) -> Result<&Point> {
        self.points
            .iter()
            .find(|point| point.name == name)
            .with_context(|| format!("no point {name} in the run configuration"))
    }

    // The nominal point: the first one at nominal devices on the typical models. The searches of
    // every other point of its sessions start from its tables.
    pub fn nominal_point(&self) -> Option<&Point> {
        self.points
            .iter()
            .find(|point| point.process == TYPICAL && point.setting == Setting::Fixed { dl: 0.0, dvt: 0.0 })
    }

    // The points of a run, limited to `only` where it names any, in a fixed order: the nominal point
    // first, then the others in the configuration's order.
    pub fn run_order(&self, only: &[String]) -> Result<Vec<&Point>> {
        for name in only {
            self.point(name)?;
        }
        let nominal = self.nominal_point().map(|point| point.name.as_str());
        let mut points: Vec<&Point> =
            self.points.iter().filter(|point| only.is_empty() || only.contains(&point.name)).collect();
        points.sort_by_key(|point| Some(point.name.as_str()) != nominal);
        Ok(points)
    }
}

// A point's name as the configurations spell it, with the supply in V to at least two decimals
// and the temperature in C, p for the decimal point and m for a minus (nominal_1p32V_m40C).
pub fn point_name(kind: &str, vdd: f64, temperature: f64) -> String {
    format!("{kind}_{}V_{}C", spelled(vdd, 2), spelled(temperature, 0))
}

fn spelled(value: f64, decimals: usize) -> String {
    let mut text = format!("{value:.6}");
    let point = text.find('.').unwrap_or(text.len());
    while text.len() > point + 1 + decimals && text.ends_with('0') {
        text.pop();
    }
    if text.ends_with('.') {
        text.pop();
    }
    text.replace('-', "m").replace('.', "p")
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
