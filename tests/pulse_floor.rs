use std::path::{Path, PathBuf};

use kalvt::config::Config;
use kalvt::liberty::header::read_header;
use kalvt::measure::bench::ramp_of;
use kalvt::measure::pulse::{self, Check};
use kalvt::measure::search::Prediction;
use kalvt::measure::run::prepare_cell;
use kalvt::spice::session::Runner;

const HEADER: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

// A pulse that passes at its floor, the full ramp, reports the floor; a fast one is bisected above it.
#[test]
fn pulse_width_is_never_below_the_full_ramp() {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"));
    let config = Config::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml")).unwrap();
    let header = read_header(&root.join(HEADER)).unwrap();
    let build = tempfile::tempdir().unwrap();
    let cell = prepare_cell(&root, build.path(), &header, &config.points[0], &config.grid, "sg13g2_dfrbp_1").unwrap();
    let runner = Runner::new(&root, None).unwrap();

    let slews = [0.0186, 2.5074];
    let check = Check { pin: "CLK".to_string(), high: true };
    let widths = pulse::widths(&runner, &cell, &check, &slews, Prediction::Full, build.path().join("pulse"))
        .unwrap_or_else(|error| panic!("{error:#}"));
    let floors: Vec<f64> = slews.iter().map(|&slew| ramp_of(slew, cell.point.slew_share) * 1e9).collect();
    for ((slew, width), floor) in slews.iter().zip(&widths).zip(&floors) {
        println!("CLK high at {slew} ns: width {width:.6} ns, full ramp {floor:.6} ns");
    }
    assert!((widths[1] - floors[1]).abs() < 1e-9, "a slow pulse that passes at its floor reports the floor");
    assert!(widths[0] > floors[0] + 0.05, "a fast pulse is bisected above its floor");
}
