mod common;

use kalvt::measure::constraint::{self, Check};

const TOLERANCE: f64 = 0.2; // ps, a fifth of the search's resolution

// One relaxed run serves the points of a related slew whose data edge has ended by the clock's
// midpoint. Hold is where a small change of the relaxed delay moves the result most, so the
// relaxed delay of the slowest such D edge is searched on its own and compared with the fastest.
#[test]
fn relaxed_delay_does_not_depend_on_the_constrained_slew() {
    let (cell, runner, build) = common::ci_cell("sg13g2_dfrbp_1");
    let check = Check { pin: "D".to_string(), related: "CLK".to_string(), timing_type: "hold_rising".to_string(), rises: false };

    let (first, last) = (0.0186, 0.739479);
    let related = [first];
    let relaxed: Vec<f64> = std::thread::scope(|scope| {
        let searches: Vec<_> = [first, last]
            .into_iter()
            .map(|slew| {
                let (runner, cell, check, folder) = (&runner, &cell, &check, build.path().join(format!("setup-{slew}")));
                scope.spawn(move || constraint::search_grid(runner, cell, check, &[slew], &related, folder))
            })
            .collect();
        searches
            .into_iter()
            .map(|search| search.join().unwrap().unwrap_or_else(|error| panic!("{error:#}"))[0].relaxed * 1e12)
            .collect()
    });
    println!("relaxed CLK to Q at D slew {first} ns: {:.3} ps, at {last} ns: {:.3} ps", relaxed[0], relaxed[1]);
    assert!(relaxed[0] > 100.0, "a relaxed delay of {} ps is no clock-to-Q delay", relaxed[0]);
    assert!(
        (relaxed[1] - relaxed[0]).abs() <= TOLERANCE,
        "the relaxed delay moves by {:.3} ps with the D slew",
        relaxed[1] - relaxed[0]
    );
}
