mod common;

use std::path::{Path, PathBuf};

use kalvt::check::unseen::{
    self, ADDED, ADDED_BOUND_PS, BELOW_KNEE, BOUND_PS, FIRST, INSIDE, KNEE, LAST, Row, bilinear, constraint_points, covering_intervals, find_knee, judge,
    pulse_points, render, targets,
};
use kalvt::config::Config;
use kalvt::liberty::header::read_header;
use kalvt::liberty::tables::read_tables;
use kalvt::measure::constraint;
use kalvt::measure::pulse;
use kalvt::measure::run::{Job, jobs};
use kalvt::measure::{PULSE_TEMPLATE, root_midpoint, sqrt_spaced};
use tempfile::TempDir;

const POINT: &str = "nominal_1p20V_25C";

fn repository(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn case(name: &str) -> PathBuf {
    repository("tests/cases/unseen").join(name)
}

// A constraint index of 7 points evenly in √slew, and the CI pulse-width index with its knee.
const CONSTRAINT_INDEX: [f64; 7] = [0.0186, 0.142555, 0.382848, 0.739479, 1.21245, 1.80175, 2.5074];
const PULSE_INDEX: [f64; 10] = [0.0186, 0.041498, 0.073463, 0.117724, 0.302321, 0.572391, 0.927934, 1.36895, 1.89544, 2.5074];
const HEADER_INDEX: [f64; 4] = [0.0186, 0.51636, 1.263, 2.5074];

// POINT PICKING

fn owned(points: &[(&str, f64, f64)]) -> Vec<(String, f64, f64)> {
    points.iter().map(|(place, x1, x2)| (place.to_string(), *x1, *x2)).collect()
}

#[test]
fn constraint_points_take_0p18_ns_inside_the_last_interval_and_every_interval() {
    // midpoints in square root of slew of the six intervals: 0.066035, 0.248159, 0.546621,
    // 0.961422, 1.492558, 2.140033; the middle constrained interval meets the first related one
    let points = constraint_points(&CONSTRAINT_INDEX, &CONSTRAINT_INDEX).unwrap();
    assert_eq!(
        points,
        owned(&[
            (INSIDE, 0.18, 0.546621),
            (LAST, 2.140033, 2.140033),
            ("interval-0-4", 0.066035, 1.492558),
            ("interval-1-5", 0.248159, 2.140033),
            ("interval-2-0", 0.546621, 0.066035),
            ("interval-3-1", 0.961422, 0.248159),
            ("interval-4-2", 1.492558, 0.546621),
            ("interval-5-3", 2.140033, 0.961422),
        ])
    );

    let points = constraint_points(&HEADER_INDEX, &HEADER_INDEX).unwrap();
    assert_eq!(
        points,
        owned(&[
            (INSIDE, 0.18, 0.848623),
            (LAST, 1.832382, 1.832382),
            ("interval-0-2", 0.182741, 1.832382),
            ("interval-1-0", 0.848623, 0.182741),
            ("interval-2-1", 1.832382, 0.848623),
        ])
    );
}

#[test]
fn covering_intervals_hold_every_interval_of_both_axes() {
    assert_eq!(covering_intervals(6, 6), vec![(0, 4), (1, 5), (2, 0), (3, 1), (4, 2), (5, 3)]);
    // unequal axes, either the longer: every interval of each axis appears
    for (intervals_1, intervals_2) in [(7, 4), (4, 7), (1, 3), (3, 1), (8, 8)] {
        let pairs = covering_intervals(intervals_1, intervals_2);
        assert_eq!(pairs.len(), intervals_1.max(intervals_2));
        for i in 0..intervals_1 {
            assert!(pairs.iter().any(|pair| pair.0 == i), "{intervals_1} x {intervals_2}: {pairs:?}");
        }
        for j in 0..intervals_2 {
            assert!(pairs.iter().any(|pair| pair.1 == j), "{intervals_1} x {intervals_2}: {pairs:?}");
        }
        // the middle constrained interval against the first related one
        assert!(pairs.contains(&((intervals_1 - 1) / 2, 0)), "{intervals_1} x {intervals_2}: {pairs:?}");
    }
}

#[test]
fn a_covering_point_on_the_last_interval_point_is_not_repeated() {
    // two intervals a side: the wrapped diagonal holds (1, 1), which is the last-interval point
    let index = [0.0186, 0.4, 2.5074];
    let points = constraint_points(&index, &index).unwrap();
    let places: Vec<&str> = points.iter().map(|(place, _, _)| place.as_str()).collect();
    assert_eq!(places, vec![INSIDE, LAST, "interval-0-0"]);
}

#[test]
fn constraint_points_leave_0p18_ns_where_the_index_holds_it() {
    // on a point, within 1 % of one, and outside the index: the middle interval instead
    let on = [0.0186, 0.18, 0.6, 2.5074];
    let near = [0.0186, 0.1805, 0.6, 2.5074];
    let above = [0.2, 0.6, 1.2, 2.5074];
    assert_eq!(constraint_points(&on, &HEADER_INDEX).unwrap()[0], (INSIDE.to_string(), root_midpoint(0.18, 0.6), 0.848623));
    assert_eq!(root_midpoint(0.18, 0.6), 0.359317);
    assert_eq!(constraint_points(&near, &HEADER_INDEX).unwrap()[0].1, root_midpoint(0.1805, 0.6));
    assert_eq!(constraint_points(&above, &HEADER_INDEX).unwrap()[0].1, root_midpoint(0.6, 1.2));

    // just outside 1 %: 0.18 stays
    let apart = [0.0186, 0.1782, 0.6, 2.5074];
    assert_eq!(constraint_points(&apart, &HEADER_INDEX).unwrap()[0].1, 0.18);
}

#[test]
fn constraint_points_need_an_index_with_room() {
    // one interval and no 0.18 ns: the inside and last-interval points coincide
    assert!(constraint_points(&[0.2, 2.5074], &[0.0186, 2.5074]).is_err());
    assert!(constraint_points(&[0.0186, 2.5074], &HEADER_INDEX).is_ok());
    assert!(constraint_points(&[], &HEADER_INDEX).is_err());
    assert!(constraint_points(&HEADER_INDEX, &[0.5]).is_err());
}

#[test]
fn pulse_points_lie_just_past_the_knee_and_in_the_last_interval() {
    let grid = sqrt_spaced(0.0186, 2.5074, 8);
    let knee = find_knee(&PULSE_INDEX, &grid).unwrap();
    assert_eq!(knee, 0.073463);
    let points = pulse_points(&PULSE_INDEX, knee).unwrap();
    // between 0.0186 and the point below the knee, between it and the knee, between the knee and
    // 0.117724, and between 1.89544 and 2.5074
    // and the added point below the knee itself, against a fresh full-bracket search
    assert_eq!(
        points,
        vec![(FIRST, 0.028916), (BELOW_KNEE, 0.056347), (KNEE, 0.094295), (LAST, 2.190736), (ADDED, 0.041498)]
    );
}

#[test]
fn a_pulse_index_without_exactly_two_added_points_fails() {
    let grid = sqrt_spaced(0.0186, 2.5074, 8);
    let mut plain: Vec<f64> = PULSE_INDEX.to_vec();
    plain.remove(1);
    assert!(find_knee(&plain, &grid).is_err());
    let mut three = PULSE_INDEX.to_vec();
    three.insert(4, 0.2);
    assert!(find_knee(&three, &grid).is_err());
    // two added points, but the second outside the first interval
    let mut outside = PULSE_INDEX.to_vec();
    outside.remove(2);
    outside.insert(3, 0.2);
    assert!(find_knee(&outside, &grid).is_err());
    let mut moved = PULSE_INDEX.to_vec();
    moved[4] = 0.58;
    assert!(find_knee(&moved, &grid).is_err());
    // a knee in the second-last interval leaves no separate point past it
    assert!(pulse_points(&PULSE_INDEX, 1.89544).is_err());
    assert!(pulse_points(&PULSE_INDEX, 0.0731).is_err());
    // a knee on the first or second point leaves no interval of the curve below it
    assert!(pulse_points(&PULSE_INDEX, 0.0186).is_err());
    assert!(pulse_points(&PULSE_INDEX, 0.041498).is_err());
}

// TABLES TO CHECKS

fn setup(rises: bool) -> Job {
    Job::Constraint(constraint::Check {
        pin: "D".to_string(),
        related: "CLK".to_string(),
        timing_type: "setup_rising".to_string(),
        rises,
    })
}

fn clock_high() -> Job {
    Job::Pulse(pulse::Check { pin: "CLK".to_string(), high: true })
}

#[test]
fn every_table_maps_to_its_check() {
    let tables = read_tables(&case("small.lib")).unwrap();
    let grid = sqrt_spaced(0.0186, 2.5074, 8);
    let found = targets(&tables, "sg13g2_dfrbp_1", &[setup(true), clock_high(), Job::Leakage], &grid).unwrap();
    let picked: Vec<(String, &str, f64, Option<f64>)> = found
        .iter()
        .map(|target| {
            (
                format!("{}/{}", target.job.name(), target.table),
                target.place.as_str(),
                target.constrained_slew,
                target.related_slew,
            )
        })
        .collect();
    assert_eq!(
        picked,
        vec![
            ("setup_rising-D-rise/rise_constraint".to_string(), INSIDE, 0.18, Some(0.848623)),
            ("setup_rising-D-rise/rise_constraint".to_string(), LAST, 1.832382, Some(1.832382)),
            ("setup_rising-D-rise/rise_constraint".to_string(), "interval-0-2", 0.182741, Some(1.832382)),
            ("setup_rising-D-rise/rise_constraint".to_string(), "interval-1-0", 0.848623, Some(0.182741)),
            ("setup_rising-D-rise/rise_constraint".to_string(), "interval-2-1", 1.832382, Some(0.848623)),
            ("pulse-CLK-high/rise_constraint".to_string(), FIRST, 0.028916, None),
            ("pulse-CLK-high/rise_constraint".to_string(), BELOW_KNEE, 0.056347, None),
            ("pulse-CLK-high/rise_constraint".to_string(), KNEE, 0.094295, None),
            ("pulse-CLK-high/rise_constraint".to_string(), LAST, 2.190736, None),
            ("pulse-CLK-high/rise_constraint".to_string(), ADDED, 0.041498, None),
        ]
    );
    let setup_table = &tables.tables.iter().find(|table| table.index_2.is_some()).unwrap();
    let expected =
        bilinear(&setup_table.index_1, setup_table.index_2.as_ref().unwrap(), &setup_table.values, 0.18, 0.848623)
            .unwrap();
    assert_eq!(found[0].table_value, expected);
    assert_eq!(found[0].session(), "setup_rising-D-rise-inside");
}

#[test]
fn a_check_without_its_table_fails() {
    let tables = read_tables(&case("small.lib")).unwrap();
    let grid = sqrt_spaced(0.0186, 2.5074, 8);
    let error = targets(&tables, "sg13g2_dfrbp_1", &[setup(true), setup(false), clock_high()], &grid).unwrap_err();
    let text = format!("{error:#}");
    assert!(text.contains("setup_rising-D-fall: no table"), "{text}");
}

#[test]
fn a_table_without_its_check_fails() {
    let tables = read_tables(&case("small.lib")).unwrap();
    let grid = sqrt_spaced(0.0186, 2.5074, 8);
    let error = targets(&tables, "sg13g2_dfrbp_1", &[setup(true)], &grid).unwrap_err();
    let text = format!("{error:#}");
    assert!(text.contains("sg13g2_dfrbp_1/CLK/CLK/min_pulse_width/rise_constraint: no check"), "{text}");
    // a cell the library does not hold has no tables for its checks
    assert!(targets(&tables, "sg13g2_dlhq_1", &[setup(true)], &grid).is_err());
}

// PASS RULE

fn row(pin: &str, table_value: f64, fresh_value: f64) -> Row {
    Row {
        cell: "sg13g2_dfrbp_1".to_string(),
        pin: pin.to_string(),
        related: "CLK".to_string(),
        timing_type: "setup_rising".to_string(),
        table: "fall_constraint".to_string(),
        place: INSIDE.to_string(),
        constrained_slew: 0.18,
        related_slew: Some(0.546621),
        table_value,
        fresh_value,
        session: "folder".to_string(),
        seconds: 1.0,
    }
}

#[test]
fn exactly_the_bound_passes_both_ways() {
    assert_eq!(BOUND_PS, 5.0);
    for fresh in [0.105, 0.095] {
        let rows = vec![row("D", 0.1, fresh)];
        let verdict = judge(&rows).unwrap();
        assert!(verdict.passed(), "{}", render(&rows, &verdict));
    }
}

#[test]
fn just_past_the_bound_fails_and_is_named() {
    for fresh in [0.105001, 0.094999] {
        let rows = vec![row("A", 0.1, 0.1001), row("D", 0.1, fresh)];
        let verdict = judge(&rows).unwrap();
        assert_eq!(verdict.misses, vec![1]);
        let text = render(&rows, &verdict);
        assert!(text.contains("check-unseen: FAIL (1 of 2 points beyond 5 ps, or 2 ps at added pulse points)"), "{text}");
        assert!(text.contains("miss: sg13g2_dfrbp_1/D/CLK/setup_rising/fall_constraint inside"), "{text}");
    }
}

#[test]
fn the_largest_difference_is_named_in_either_order() {
    let small = row("A", 0.1, 0.102); // 2 ps
    let large = row("B", 0.1, 0.0965); // -3.5 ps
    for rows in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
        let verdict = judge(&rows).unwrap();
        assert!(verdict.passed());
        assert_eq!(rows[verdict.largest].pin, "B");
        let text = render(&rows, &verdict);
        assert!(text.contains("largest |difference|: 3.500 ps at sg13g2_dfrbp_1/B/"), "{text}");
    }
    assert!(judge(&[]).is_err());
    assert!(judge(&[row("A", 0.1, f64::NAN)]).is_err());
}

// LIBRARY

fn check_library(library: &Path) -> (String, TempDir) {
    let build = tempfile::tempdir().unwrap();
    let error = unseen::check(&repository("configs/ci.toml"), POINT, library, &[], build.path())
        .expect_err("the check must fail");
    (format!("{error:#}"), build)
}

fn no_report(build: &TempDir) {
    assert!(!build.path().join("checks").exists(), "a failed library read writes no report");
}

#[test]
fn a_missing_library_fails() {
    let (text, build) = check_library(&case("absent.lib"));
    assert!(text.contains("cannot read") && text.contains("absent.lib"), "{text}");
    no_report(&build);
}

#[test]
fn a_garbled_library_fails() {
    let (text, build) = check_library(&case("garbled.lib"));
    assert!(text.contains("garbled.lib"), "{text}");
    no_report(&build);
}

#[test]
fn a_library_without_constraint_tables_fails() {
    let (text, build) = check_library(&case("pulse_only.lib"));
    assert!(text.contains("no constraint table"), "{text}");
    no_report(&build);
}

#[test]
fn a_library_of_another_setting_fails() {
    let dir = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(case("small.lib")).unwrap();
    for (from, to, name) in
        [("dl 0 m", "dl 1e-9 m", "shifted.lib"), ("nom_voltage : 1.2", "nom_voltage : 1.08", "low.lib")]
    {
        let path = dir.path().join(name);
        std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
        let (error, build) = check_library(&path);
        println!("{error}");
        assert!(error.contains(name), "{error}");
        no_report(&build);
    }
}

// FRESH SEARCH
// One ngspice session: setup of a falling D on the latch at 0.18 ns, against the CI sample.

#[test]
fn latch_setup_at_0p18_ns_matches_the_sample_library() {
    let (cell, runner, build) = common::ci_cell("sg13g2_dlhq_1");
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"));
    let config = Config::read(&repository("configs/ci.toml")).unwrap();
    let header = read_header(&config.header_path(&root)).unwrap();
    let index = &header.template(PULSE_TEMPLATE).unwrap().indices[0];
    let grid = sqrt_spaced(index[0], index[index.len() - 1], config.grid.pulse_points);

    let tables = read_tables(&repository("lib/kalvt_sg13g2_seq_nominal_1p20V_25C.lib")).unwrap();
    let found = targets(&tables, "sg13g2_dlhq_1", &jobs(&cell.cell, &cell.roles).unwrap(), &grid).unwrap();
    let target = found
        .iter()
        .find(|target| target.session() == "setup_falling-D-fall-inside")
        .expect("the latch's setup of a falling D");
    assert_eq!((target.constrained_slew, target.related_slew), (0.18, Some(0.421065)));

    let fresh = unseen::search_fresh(&runner, &cell, target, build.path().join("unseen"))
        .unwrap_or_else(|error| panic!("{error:#}"));
    let difference = (fresh - target.table_value) * 1000.0;
    println!("table {:.6} ns, fresh {fresh:.6} ns, {difference:+.3} ps", target.table_value);
    assert!(difference.abs() <= BOUND_PS, "{difference:+.3} ps");
}

#[test]
fn added_pulse_point_is_held_to_the_search_bound() {
    assert_eq!(ADDED_BOUND_PS, 2.0);
    let added = |fresh: f64| Row { place: ADDED.to_string(), timing_type: "min_pulse_width".to_string(), related_slew: None, ..row("CLK", 0.1, fresh) };
    assert!(judge(&[added(0.102)]).unwrap().passed());
    assert!(judge(&[added(0.098)]).unwrap().passed());
    assert!(!judge(&[added(0.102001)]).unwrap().passed());
    // the same difference at an unseen point is within its 5 ps
    assert!(judge(&[row("D", 0.1, 0.102001)]).unwrap().passed());
}
