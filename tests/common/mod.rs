use std::path::{Path, PathBuf};

use kalvt::config::Config;
use kalvt::liberty::header::read_header;
use kalvt::measure::run::{CellRun, prepare_cell};
use kalvt::spice::session::Runner;
use tempfile::TempDir;

const HEADER: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

// One cell at the CI point, its runner without a cache, and the folder its sessions run in.
pub fn ci_cell(name: &str) -> (CellRun, Runner, TempDir) {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"));
    let config = Config::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml")).unwrap();
    let header = read_header(&root.join(HEADER)).unwrap();
    let build = tempfile::tempdir().unwrap();
    let cell = prepare_cell(&root, build.path(), &header, &config.points[0], &config.grid, name).unwrap();
    let runner = Runner::new(&root, None).unwrap();
    (cell, runner, build)
}
