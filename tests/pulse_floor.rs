mod common;

use kalvt::measure::bench::ramp_of;
use kalvt::measure::pulse::{self, Check};
use kalvt::measure::search::Prediction;

// A pulse that passes at its floor, the full ramp, reports the floor; a fast one is bisected above it.
#[test]
fn pulse_width_is_never_below_the_full_ramp() {
    let (cell, runner, build) = common::ci_cell("sg13g2_dfrbp_1");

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
