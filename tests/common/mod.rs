use std::path::{Path, PathBuf};

use kalvt::config::Config;
use kalvt::liberty::header::read_header;
use kalvt::measure::Point;
use kalvt::measure::run::{CellRun, prepare_cell};
use kalvt::spice::session::Runner;
use tempfile::TempDir;

#[allow(dead_code)]
const HEADER: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

// One cell at the CI point, its runner without a cache, and the folder its sessions run in.
#[allow(dead_code)]
pub fn ci_cell(name: &str) -> (CellRun, Runner, TempDir) {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"));
    let config = Config::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml")).unwrap();
    let header = read_header(&root.join(HEADER)).unwrap();
    let build = tempfile::tempdir().unwrap();
    let cell = prepare_cell(&root, build.path(), &header, &config.points[0], &config.grid, name).unwrap();
    let runner = Runner::new(&root, None).unwrap();
    (cell, runner, build)
}

// A point of made-up indices at 1.20 V and 25 C with the kit's thresholds, for tests that read
// result lines without ngspice.
#[allow(dead_code)]
pub fn plain_point(slews: &[f64], loads: &[f64]) -> Point {
    Point {
        name: "typ".to_string(),
        vdd: 1.2,
        temperature: 25.0,
        dl: 0.0,
        dvt: 0.0,
        slews: slews.to_vec(),
        loads: loads.to_vec(),
        input_rise: 0.5,
        input_fall: 0.5,
        output_rise: 0.5,
        output_fall: 0.5,
        slew_lower_rise: 0.2,
        slew_upper_rise: 0.8,
        slew_lower_fall: 0.2,
        slew_upper_fall: 0.8,
        slew_share: 0.6,
        slew_derate: 1.0,
        step_scale: 1.0,
        fixed_step: None,
        search_resolution: None,
        bracket: 1e-9,
    }
}
