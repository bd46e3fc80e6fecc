mod common;

use std::path::PathBuf;
use std::sync::OnceLock;

use kalvt::liberty::header::{Header, read_header};
use kalvt::measure::bench::{Kind, Roles, Wave, prepare};
use kalvt::measure::delay::{self, EdgePlan};
use kalvt::measure::{Levels, Point, input, leakage, pulse, search, sqrt_spaced};
use kalvt::spice::session::{Record, parse_line};

// BUILDERS

fn kit_header() -> &'static Header {
    static HEADER: OnceLock<Header> = OnceLock::new();
    HEADER.get_or_init(|| {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the folder holding ihp-sg13g2");
        let path = PathBuf::from(root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
        read_header(&path).unwrap_or_else(|error| panic!("{error:#}"))
    })
}

fn roles(cell: &str, ports: &[&str]) -> Roles {
    let info = kit_header().cell(cell).unwrap_or_else(|error| panic!("{error:#}"));
    let ports: Vec<String> = ports.iter().map(|port| port.to_string()).collect();
    Roles::from_cell(info, &ports).unwrap_or_else(|error| panic!("{error:#}"))
}

fn flip_flop() -> Roles {
    roles("sg13g2_dfrbp_1", &["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"])
}

fn latch() -> Roles {
    roles("sg13g2_dlhq_1", &["Q", "D", "GATE", "VDD", "VSS"])
}

fn levels(pairs: &[(&str, bool)]) -> Levels {
    pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
}

fn record(tag: &str, fields: &[(&str, f64)]) -> Record {
    Record { tag: tag.to_string(), fields: fields.iter().map(|(key, value)| (key.to_string(), *value)).collect() }
}

fn error<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    format!("{:#}", result.expect_err("must fail"))
}

fn close(actual: f64, expected: f64, tolerance: f64) {
    assert!((actual - expected).abs() <= tolerance, "{actual} is not {expected} within {tolerance}");
}

const VDD: f64 = 1.2;

fn point(slews: &[f64], loads: &[f64]) -> Point {
    common::plain_point(slews, loads)
}

// SQUARE-ROOT SPACING

#[test]
fn sqrt_spaced_hand_case() {
    assert_eq!(sqrt_spaced(1.0, 16.0, 4), vec![1.0, 4.0, 9.0, 16.0]);
    assert_eq!(sqrt_spaced(0.25, 2.25, 3), vec![0.25, 1.0, 2.25]);
}

#[test]
fn sqrt_spaced_kit_ends() {
    let (first, last) = (0.0186, 2.5074);
    for count in [2, 4, 7, 12] {
        let points = sqrt_spaced(first, last, count);
        assert_eq!(points.len(), count);
        assert_eq!(points[0], first);
        assert_eq!(points[count - 1], last);
        let step = (last.sqrt() - first.sqrt()) / (count - 1) as f64;
        for (k, value) in points.iter().enumerate() {
            let root = first.sqrt() + step * k as f64;
            close(*value, root * root, 5.0e-7 + 1e-15);
        }
        assert!(points.windows(2).all(|pair| pair[1] > pair[0]));
    }
}

// PULSE KNEE

#[test]
fn knee_hand_case() {
    // floor 0.2 ns at 0.1 ns, line of slope 0.2 through (0.5, 0.24) and (0.9, 0.32): they meet at 0.3 ns
    let slews = [0.1, 0.5, 0.9, 1.6];
    let widths = [0.2, 0.24, 0.32, 0.46];
    close(pulse::knee(&slews, &widths).unwrap(), 0.3, 1e-12);

    // three points are enough
    close(pulse::knee(&slews[..3], &widths[..3]).unwrap(), 0.3, 1e-12);
}

#[test]
fn knee_without_floor_takes_middle_of_first_interval() {
    // the measured sg13g2_dfrbp_1 CLK high widths: the line meets the floor below the first slew
    let slews = [0.0186, 0.185, 0.519];
    let widths = [0.109, 0.178, 0.297];
    let middle = ((0.0186f64.sqrt() + 0.185f64.sqrt()) / 2.0).powi(2);
    close(pulse::knee(&slews, &widths).unwrap(), (middle * 1e6).round() / 1e6, 1e-12);
}

#[test]
fn knee_at_the_interval_ends() {
    // line of slope 0.25 through (0.5, 0.2) and (1.0, 0.325)
    let slews = [0.125, 0.5, 1.0];
    let middle = (((0.125f64.sqrt() + 0.5f64.sqrt()) / 2.0).powi(2) * 1e6).round() / 1e6;

    // floor meeting the line exactly at the first slew, just below it and just above it
    close(pulse::knee(&slews, &[0.10625, 0.2, 0.325]).unwrap(), middle, 1e-12);
    close(pulse::knee(&slews, &[0.1, 0.2, 0.325]).unwrap(), middle, 1e-12);
    close(pulse::knee(&slews, &[0.11, 0.2, 0.325]).unwrap(), 0.14, 1e-9);

    // floor at the second width and just under it
    close(pulse::knee(&slews, &[0.2, 0.2, 0.325]).unwrap(), middle, 1e-12);
    close(pulse::knee(&slews, &[0.19, 0.2, 0.325]).unwrap(), 0.46, 1e-9);
}

#[test]
fn knee_flat_or_falling_line_fails() {
    let slews = [0.1, 0.4, 0.9, 1.6];
    for widths in [[0.2, 0.3, 0.3, 0.4], [0.2, 0.4, 0.3, 0.5]] {
        assert!(error(pulse::knee(&slews, &widths)).contains("does not grow"));
    }
}

#[test]
fn knee_needs_three_points_and_matching_lists() {
    assert!(error(pulse::knee(&[0.9, 1.6], &[0.32, 0.46])).contains("three or more"));
    assert!(error(pulse::knee(&[0.1, 0.9, 1.6], &[0.2, 0.32])).contains("widths"));
    assert!(error(pulse::knee(&[0.1, 0.9, 0.9], &[0.2, 0.32, 0.4])).contains("do not rise"));
}

// CONSTRAINT AND PULSE RESULTS

fn bisection(tag: &str, run: f64, value: f64, width: f64, steps: f64) -> Record {
    let mut fields = vec![("setting", 0.0), ("point", 0.0), ("run", run), ("value", value), ("hi", value), ("lo", value - width), ("span", width)];
    fields.extend([("interpolated", 0.0), ("relaxed", 0.15e-9), ("steps", steps), ("runs", steps + 1.0)]);
    fields.extend([("widenings", 0.0), ("bounded", 1.0)]);
    record(tag, &fields)
}

fn with(mut record: Record, key: &str, value: f64) -> Record {
    record.fields.retain(|(name, _)| name != key);
    record.fields.push((key.to_string(), value));
    record
}

fn bracket(run: f64, passing: bool, limit: bool) -> Record {
    let fields = [("setting", 0.0), ("point", 0.0), ("run", run), ("end", if passing { 1.0 } else { 0.0 }), ("offset", -1e-9)];
    let limit = if limit { 1.0 } else { 0.0 };
    record("bracket", &[&fields[..], &[("widenings", 3.0), ("limit", limit)]].concat())
}

type Collect = fn(&[Record], usize) -> anyhow::Result<Vec<search::Found>>;

fn collect_constraint(records: &[Record], count: usize) -> anyhow::Result<Vec<search::Found>> {
    search::collect(records, count, "constraint", search::RESOLUTION, search::STOP_WIDTH)
}

fn collect_pulse(records: &[Record], count: usize) -> anyhow::Result<Vec<search::Found>> {
    search::collect(records, count, "pulse", search::RESOLUTION, search::STOP_WIDTH)
}

const COLLECTORS: [(&str, Collect); 2] = [("constraint", collect_constraint), ("pulse", collect_pulse)];

#[test]
fn bisection_collect_good_set() {
    for (tag, collect) in COLLECTORS {
        let records = [bisection(tag, 1.0, -0.045e-9, 0.8e-12, 11.0), bisection(tag, 0.0, 0.125e-9, 1e-12, 10.0)];
        let found = collect(&records, 2).unwrap();
        assert_eq!(found.len(), 2);
        close(found[0].value, 0.125e-9, 1e-21);
        close(found[1].value, -0.045e-9, 1e-21);
        close(found[1].low, -0.0458e-9, 1e-21);
        assert_eq!((found[0].steps, found[0].runs, found[0].widenings), (10, 11, 0));
    }
}

#[test]
fn bisection_collect_bracket_fails() {
    for (tag, collect) in COLLECTORS {
        for passing in [true, false] {
            let records = [bisection(tag, 0.0, 0.1e-9, 1e-12, 10.0), bracket(1.0, passing, true)];
            let message = error(collect(&records, 2));
            assert!(message.contains("limit of the bracket"), "{tag}: {message}");
            assert!(message.contains(if passing { "passing" } else { "failing" }), "{tag}: {message}");
        }
        let message = error(collect(&[bracket(0.0, true, false)], 1));
        assert!(message.contains("no bracket after 3 widenings"), "{tag}: {message}");
    }
}

#[test]
fn bisection_collect_twice_fails() {
    for (tag, collect) in COLLECTORS {
        let records = [bisection(tag, 0.0, 0.1e-9, 1e-12, 10.0), bisection(tag, 0.0, 0.1e-9, 1e-12, 10.0)];
        assert!(error(collect(&records, 2)).contains("twice"), "{tag}");
    }
}

#[test]
fn bisection_collect_missing_run_fails() {
    for (tag, collect) in COLLECTORS {
        let records = [bisection(tag, 0.0, 0.1e-9, 1e-12, 10.0), bisection(tag, 2.0, 0.1e-9, 1e-12, 10.0)];
        assert!(error(collect(&records, 3)).contains("run 1 has no result line"), "{tag}");
        assert!(error(collect(&[], 1)).contains("run 0 has no result line"), "{tag}");
    }
}

#[test]
fn bisection_collect_out_of_range_fails() {
    for (tag, collect) in COLLECTORS {
        let records = [bisection(tag, 0.0, 0.1e-9, 1e-12, 10.0), bisection(tag, 1.0, 0.1e-9, 1e-12, 10.0)];
        assert!(error(collect(&records, 1)).contains("out of range"), "{tag}");
    }
}

#[test]
fn bisection_collect_width_limit() {
    let steps = search::MAX_STEPS as f64;
    let resolution = search::RESOLUTION;
    for (tag, collect) in COLLECTORS {
        let at = [bisection(tag, 0.0, 0.3e-9, resolution, steps)];
        close(collect(&at, 1).unwrap()[0].value, 0.3e-9, 1e-21);
        let past = [bisection(tag, 0.0, 0.3e-9, resolution * 1.00001, steps)];
        assert!(error(collect(&past, 1)).contains("stopped after 24 steps"), "{tag}");
        let wide = [bisection(tag, 0.0, 0.3e-9, 20.0 * resolution, steps)];
        assert!(error(collect(&wide, 1)).contains("stopped"), "{tag}");
        let early = [bisection(tag, 0.0, 0.3e-9, resolution * 1.00001, 5.0)];
        assert!(error(collect(&early, 1)).contains("ended"), "{tag}");
    }
}

#[test]
fn bisection_collect_unbounded_fails() {
    for (tag, collect) in COLLECTORS {
        let open = with(bisection(tag, 0.0, 0.3e-9, 1e-12, 4.0), "bounded", 0.0);
        assert!(error(collect(&[open], 1)).contains("not both simulated"), "{tag}");
        let inverted = with(with(bisection(tag, 0.0, 0.3e-9, 1e-12, 4.0), "lo", 0.301e-9), "span", 0.0);
        assert!(error(collect(&[inverted], 1)).contains("lies below"), "{tag}");
        let negative = with(bisection(tag, 0.0, 0.3e-9, 1e-12, 4.0), "span", -1e-13);
        assert!(error(collect(&[negative], 1)).contains("negative bracket width"), "{tag}");
        let idle = with(bisection(tag, 0.0, 0.3e-9, 1e-12, 4.0), "runs", 3.0);
        assert!(error(collect(&[idle], 1)).contains("3 transients for 4 steps"), "{tag}");
        let wide = with(bisection(tag, 0.0, 0.3e-9, 1e-12, 4.0), "widenings", 9.0);
        assert!(error(collect(&[wide], 1)).contains("9 widenings"), "{tag}");
    }
}

#[test]
fn bisection_collect_unknown_tag_fails() {
    for (tag, collect) in COLLECTORS {
        let other = if tag == "constraint" { "pulse" } else { "constraint" };
        let records = [bisection(tag, 0.0, 0.1e-9, 1e-12, 10.0), bisection(other, 1.0, 0.1e-9, 1e-12, 10.0)];
        assert!(error(collect(&records, 2)).contains("unexpected result line"), "{tag}");
    }
}

#[test]
fn bisection_collect_missing_field_fails() {
    for (tag, collect) in COLLECTORS {
        for key in ["value", "hi", "lo", "span", "interpolated", "relaxed", "steps", "runs", "widenings", "bounded"] {
            let mut partial = bisection(tag, 0.0, 0.1e-9, 1e-12, 10.0);
            partial.fields.retain(|(name, _)| name != key);
            let message = error(collect(&[partial], 1));
            assert!(message.contains(&format!("no field {key}")), "{tag} {key}: {message}");
        }
    }
}

#[test]
fn constraint_collect_negative_relaxed_fails() {
    let negative = with(bisection("constraint", 0.0, 0.1e-9, 1e-12, 10.0), "relaxed", -1e-12);
    assert!(error(collect_constraint(&[negative], 1)).contains("negative relaxed"));
}

#[test]
fn bisection_collect_run_not_whole_fails() {
    let mut taken = Vec::new();
    for (tag, collect) in COLLECTORS {
        for run in [-1.0, 0.5] {
            if collect(&[bisection(tag, run, 0.1e-9, 1e-12, 10.0)], 1).is_ok() {
                taken.push(format!("{tag} run {run}"));
            }
        }
    }
    assert!(taken.is_empty(), "taken as run 0: {taken:?}");
}

#[test]
fn bisection_collect_interpolated() {
    let stop = search::STOP_WIDTH;
    for (tag, collect) in COLLECTORS {
        let line = |value: f64, width: f64| {
            let record = with(bisection(tag, 0.0, 0.3e-9, width, 3.0), "interpolated", 1.0);
            with(record, "value", value)
        };
        let found = collect(&[line(0.2985e-9, stop)], 1).unwrap();
        assert!(found[0].interpolated, "{tag}");
        close(found[0].value, 0.2985e-9, 1e-21);
        close(found[0].high, 0.3e-9, 1e-21);
        close(collect(&[line(0.3e-9, stop)], 1).unwrap()[0].value, 0.3e-9, 1e-21);
        assert!(error(collect(&[line(0.2985e-9, stop * 1.00001)], 1)).contains("ended"), "{tag}");
        close(collect(&[line(0.3e-9 - stop, stop)], 1).unwrap()[0].value, 0.3e-9 - stop, 1e-21);
        assert!(error(collect(&[line(0.2959e-9, stop)], 1)).contains("outside"), "{tag}");
        assert!(error(collect(&[line(0.3001e-9, stop)], 1)).contains("outside"), "{tag}");
        // one unit of echo's sixth digit either side of the bracket reads as inside, and no more
        let unit = 1e-5 * 0.3e-9;
        for (value, inside) in [
            (0.3e-9 - stop - 0.99 * unit, true),
            (0.3e-9 - stop - 1.01 * unit, false),
            (0.3e-9 + 0.99 * unit, true),
            (0.3e-9 + 1.01 * unit, false),
        ] {
            assert_eq!(collect(&[line(value, stop)], 1).is_ok(), inside, "{tag} {value:e}");
        }
        let kept = with(bisection(tag, 0.0, 0.3e-9, 1e-12, 3.0), "value", 0.2995e-9);
        assert!(error(collect(&[kept], 1)).contains("not the passing end"), "{tag}");
        let garbled = with(bisection(tag, 0.0, 0.3e-9, 1e-12, 3.0), "interpolated", 0.5);
        assert!(error(collect(&[garbled], 1)).contains("not 0 or 1"), "{tag}");
    }
}

// SEARCH ORDER

#[test]
fn grid_order_predicts_from_earlier_points() {
    use search::Prediction::*;
    let order = search::grid_order(3, 3);
    search::check_order(&order, 9).unwrap();
    let runs: Vec<usize> = order.iter().map(|(run, _)| *run).collect();
    assert_eq!(runs, vec![0, 3, 6, 1, 4, 7, 2, 5, 8]);
    assert_eq!(order[0].1, Full);
    assert_eq!(order[1].1, Neighbour(0));
    assert_eq!(order[2].1, Line(3, 0));
    assert_eq!(order[3].1, Neighbour(0));
    assert_eq!(order[6].1, Line(1, 0));
    // (1, 1): the parallelogram alone
    assert_eq!(order[4].1, Surface(vec![(1.0, 1), (1.0, 3), (-1.0, 0)]));
    // (2, 1): corrected by the miss at (1, 1), v4 - (v1 + v3 - v0)
    assert_eq!(order[5].1, Surface(vec![(2.0, 4), (1.0, 6), (-2.0, 3), (-1.0, 1), (1.0, 0)]));
    // (2, 2): corrected by half the misses at (1, 2) and (2, 1)
    let Surface(terms) = &order[8].1 else { panic!("(2, 2) is not a surface prediction") };
    let weight = |run: usize| terms.iter().find(|(_, k)| *k == run).map(|(w, _)| *w).unwrap_or(0.0);
    let expected = [(0, 0.0), (1, 0.5), (2, -0.5), (3, 0.5), (4, -2.0), (5, 1.5), (6, -0.5), (7, 1.5)];
    for (run, value) in expected {
        assert_eq!(weight(run), value, "weight of run {run}");
    }
    assert_eq!(terms.iter().map(|(w, _)| w).sum::<f64>(), 1.0, "a prediction of a constant is that constant");
    assert_eq!(Line(3, 0).expression().unwrap(), "2 * value_3 - value_0");
    assert_eq!(order[4].1.expression().unwrap(), "1 * value_1 + 1 * value_3 - 1 * value_0");
    assert_eq!(Full.expression(), None);
}

#[test]
fn search_order_errors() {
    use search::Prediction::*;
    let message = error(search::check_order(&[(0, Full), (1, Line(0, 2)), (2, Neighbour(0))], 3));
    assert!(message.contains("run 1 is predicted from run 2"), "{message}");
    let message = error(search::check_order(&[(0, Full), (0, Neighbour(0))], 2));
    assert!(message.contains("twice"), "{message}");
    let message = error(search::check_order(&[(0, Full)], 2));
    assert!(message.contains("leaves out run 1"), "{message}");
    assert_eq!(search::relaxed_firsts(&[2, 0, 2, 1, 0]), vec![true, true, false, true, false]);
}

// DELAY RESULTS

// The load is the point's; collect takes the C V^2 of each rising output from it.
fn edge(switching: &[(&str, bool)], _load: f64) -> EdgePlan {
    shared_edge(switching, switching.len())
}

// An edge at which `sharing` outputs switch, of which those in `switching` are measured.
fn shared_edge(switching: &[(&str, bool)], sharing: usize) -> EdgePlan {
    EdgePlan {
        slew: 0,
        load: 0,
        switching: switching.iter().map(|(pin, rises)| (pin.to_string(), *rises)).collect(),
        sharing,
        window: 2.5e-9,
        state: 0,
    }
}

// One result line; outputs settle on their rails unless `finals` says otherwise.
fn delay_record(run: usize, edge: usize, delay: f64, slew: f64, charge: f64, finals: &[f64]) -> Record {
    let mut fields = vec![
        ("setting".to_string(), 0.0),
        ("run".to_string(), run as f64),
        ("edge".to_string(), edge as f64),
        ("tin".to_string(), 1.0e-9),
        ("qe".to_string(), -charge),
    ];
    for (k, level) in finals.iter().enumerate() {
        fields.push((format!("final{}", k + 1), *level));
        fields.push((format!("delay{}", k + 1), 1.0e-9 + delay));
        fields.push((format!("slew{}", k + 1), slew));
    }
    Record { tag: "delay".to_string(), fields }
}

#[test]
fn delay_collect_energy_hand_case() {
    // 0.1 pC from the supply at 1.2 V is 0.12 pJ; Q charges 0.05 pF, 0.072 pJ; 0.048 pJ shared by two outputs
    let point = point(&[0.1], &[0.05]);
    let plans = vec![vec![edge(&[("Q", true), ("Q_N", false)], 0.05)]];
    let records = [delay_record(0, 1, 0.2e-9, 0.05e-9, 1.0e-13, &[VDD, 0.0])];
    let tables = delay::collect(&records, &plans, &point).unwrap();
    let q = &tables[&("Q".to_string(), true)][0][0];
    let qn = &tables[&("Q_N".to_string(), false)][0][0];
    close(q.energy, 0.024, 1e-12);
    close(qn.energy, 0.024, 1e-12);
    close(q.delay, 0.2, 1e-9);
    close(q.slew, 0.05, 1e-9);
    close(q.window, 2.5, 1e-9);
}

#[test]
fn delay_collect_loaded_output_shares_with_the_open_one() {
    // Q measured alone with Q_N open: 0.12 pJ less Q's 0.072 pJ, shared by the two outputs that
    // switch, 0.024 pJ. Q_N measured alone, falling, with Q open: 0.12 pJ shared, 0.06 pJ.
    let point = point(&[0.1], &[0.05]);
    let records = [delay_record(0, 1, 0.2e-9, 0.05e-9, 1.0e-13, &[VDD])];
    let tables = delay::collect(&records, &[vec![shared_edge(&[("Q", true)], 2)]], &point).unwrap();
    close(tables[&("Q".to_string(), true)][0][0].energy, 0.024, 1e-12);
    assert!(!tables.contains_key(&("Q_N".to_string(), false)));
    let records = [delay_record(0, 1, 0.2e-9, 0.05e-9, 1.0e-13, &[0.0])];
    let tables = delay::collect(&records, &[vec![shared_edge(&[("Q_N", false)], 2)]], &point).unwrap();
    close(tables[&("Q_N".to_string(), false)][0][0].energy, 0.06, 1e-12);
}

#[test]
fn delay_collect_fewer_sharing_than_measured_fails() {
    let point = point(&[0.1], &[0.05]);
    let records = [delay_record(0, 1, 0.2e-9, 0.05e-9, 1.0e-13, &[VDD, 0.0])];
    let plans = vec![vec![shared_edge(&[("Q", true), ("Q_N", false)], 1)]];
    assert!(delay::collect(&records, &plans, &point).is_err());
}

#[test]
fn delay_collect_falling_edge_keeps_supply_energy() {
    let point = point(&[0.1], &[0.05]);
    let plans = vec![vec![edge(&[("Q", false)], 0.05)]];
    let records = [delay_record(0, 1, 0.2e-9, 0.05e-9, 1.0e-13, &[0.0])];
    let tables = delay::collect(&records, &plans, &point).unwrap();
    close(tables[&("Q".to_string(), false)][0][0].energy, 0.12, 1e-12);
}

#[test]
fn delay_collect_keeps_slowest_side_state() {
    let point = point(&[0.1], &[0.01]);
    let plans = vec![vec![edge(&[("Q", true)], 0.01)], vec![edge(&[("Q", true)], 0.01)]];
    let key = ("Q".to_string(), true);
    let slow = (0.30e-9, 0.09e-9, 2.0e-13);
    let fast = (0.25e-9, 0.07e-9, 1.5e-13);
    for (first, second) in [(slow, fast), (fast, slow)] {
        let a = delay_record(0, 1, first.0, first.1, first.2, &[VDD]);
        let b = delay_record(1, 1, second.0, second.1, second.2, &[VDD]);
        for records in [[a.clone(), b.clone()], [b, a]] {
            let entry = &delay::collect(&records, &plans, &point).unwrap()[&key][0][0];
            close(entry.delay, 0.30, 1e-9);
            close(entry.slew, 0.09, 1e-9);
            close(entry.energy, 0.2e-12 * VDD * 1e12 - 0.01 * VDD * VDD, 1e-12);
        }
    }
}

#[test]
fn delay_collect_figures_taken_each_on_its_own() {
    // the largest delay, slew and energy may come from different side states
    let point = point(&[0.1], &[0.01]);
    let plans = vec![vec![edge(&[("Q", false)], 0.01)], vec![edge(&[("Q", false)], 0.01)]];
    let records = [
        delay_record(0, 1, 0.30e-9, 0.07e-9, 1.5e-13, &[0.0]),
        delay_record(1, 1, 0.25e-9, 0.09e-9, 2.0e-13, &[0.0]),
    ];
    let entry = &delay::collect(&records, &plans, &point).unwrap()[&("Q".to_string(), false)][0][0];
    close(entry.delay, 0.30, 1e-9);
    close(entry.slew, 0.09, 1e-9);
    close(entry.energy, 0.24, 1e-12);
}

#[test]
fn delay_collect_settling_limit() {
    let point = point(&[0.1], &[0.01]);
    let limit = 0.1 * VDD;
    for rises in [true, false] {
        let plans = vec![vec![edge(&[("Q", rises)], 0.01)]];
        let rail = if rises { VDD } else { 0.0 };
        let toward = if rises { -1.0 } else { 1.0 };
        let under = delay_record(0, 1, 0.2e-9, 0.05e-9, 1e-13, &[rail + toward * limit * 0.999]);
        assert!(delay::collect(&[under], &plans, &point).is_ok(), "rises {rises}");
        let over = delay_record(0, 1, 0.2e-9, 0.05e-9, 1e-13, &[rail + toward * limit * 1.001]);
        assert!(error(delay::collect(&[over], &plans, &point)).contains("ends at"), "rises {rises}");
    }
}

#[test]
fn delay_collect_missing_edge_fails() {
    let point = point(&[0.1], &[0.01]);
    let plans = vec![vec![edge(&[("Q", true)], 0.01), edge(&[("Q", false)], 0.01)]];
    let first = delay_record(0, 1, 0.2e-9, 0.05e-9, 1e-13, &[VDD]);
    let second = delay_record(0, 2, 0.2e-9, 0.05e-9, 1e-13, &[0.0]);
    assert!(delay::collect(&[second.clone(), first.clone()], &plans, &point).is_ok());
    assert!(error(delay::collect(&[first], &plans, &point)).contains("edge 2 has no result line"));
    assert!(error(delay::collect(&[second], &plans, &point)).contains("edge 1 has no result line"));
}

#[test]
fn delay_collect_bad_lines_fail() {
    let point = point(&[0.1], &[0.01]);
    let plans = vec![vec![edge(&[("Q", true)], 0.01)]];
    let good = delay_record(0, 1, 0.2e-9, 0.05e-9, 1e-13, &[VDD]);

    assert!(error(delay::collect(&[good.clone(), good.clone()], &plans, &point)).contains("twice"));
    for (run, edge) in [(1, 1), (0, 2), (0, 0)] {
        let stray = delay_record(run, edge, 0.2e-9, 0.05e-9, 1e-13, &[VDD]);
        assert!(error(delay::collect(&[stray], &plans, &point)).contains("unknown run"), "run {run} edge {edge}");
    }

    let mut tagged = good.clone();
    tagged.tag = "constraint".to_string();
    assert!(error(delay::collect(&[tagged], &plans, &point)).contains("unexpected result line"));

    let mut short = good.clone();
    short.fields.retain(|(key, _)| key != "qe");
    assert!(error(delay::collect(&[short], &plans, &point)).contains("no field qe"));

    let flat = delay_record(0, 1, 0.2e-9, 0.0, 1e-13, &[VDD]);
    assert!(error(delay::collect(&[flat], &plans, &point)).contains("slew"));
}

#[test]
fn delay_collect_run_not_whole_fails() {
    let point = point(&[0.1], &[0.01]);
    let plans = vec![vec![edge(&[("Q", true)], 0.01)]];
    let mut taken = Vec::new();
    for (field, value) in [(0, -1.0), (0, 0.5), (1, 1.5)] {
        let mut stray = delay_record(0, 1, 0.2e-9, 0.05e-9, 1e-13, &[VDD]);
        stray.fields[field].1 = value;
        if delay::collect(&[stray], &plans, &point).is_ok() {
            taken.push(format!("{} {value}", if field == 0 { "run" } else { "edge" }));
        }
    }
    assert!(taken.is_empty(), "taken as a whole number: {taken:?}");
}

// QUIET INPUT STATES

type State = (Levels, bool);

fn sorted(mut states: Vec<State>) -> Vec<State> {
    states.sort();
    states
}

#[test]
fn quiet_states_flip_flop_clock() {
    let roles = flip_flop();
    let expected = vec![
        (levels(&[("CLK", false), ("D", false), ("RESET_B", false)]), false),
        (levels(&[("CLK", false), ("D", true), ("RESET_B", false)]), false),
        (levels(&[("CLK", false), ("D", false), ("RESET_B", true)]), false),
        (levels(&[("CLK", false), ("D", true), ("RESET_B", true)]), true),
    ];
    assert_eq!(sorted(input::quiet_states(&roles, "CLK")), sorted(expected));
}

#[test]
fn quiet_states_flip_flop_data() {
    let roles = flip_flop();
    let expected = vec![
        (levels(&[("CLK", false), ("D", false), ("RESET_B", false)]), false),
        (levels(&[("CLK", true), ("D", false), ("RESET_B", false)]), false),
        (levels(&[("CLK", false), ("D", false), ("RESET_B", true)]), false),
        (levels(&[("CLK", false), ("D", false), ("RESET_B", true)]), true),
        (levels(&[("CLK", true), ("D", false), ("RESET_B", true)]), false),
        (levels(&[("CLK", true), ("D", false), ("RESET_B", true)]), true),
    ];
    assert_eq!(sorted(input::quiet_states(&roles, "D")), sorted(expected));
}

#[test]
fn quiet_states_flip_flop_clear() {
    let roles = flip_flop();
    let expected = vec![
        (levels(&[("CLK", false), ("D", false), ("RESET_B", false)]), false),
        (levels(&[("CLK", true), ("D", false), ("RESET_B", false)]), false),
        (levels(&[("CLK", false), ("D", true), ("RESET_B", false)]), false),
        (levels(&[("CLK", true), ("D", true), ("RESET_B", false)]), false),
    ];
    assert_eq!(sorted(input::quiet_states(&roles, "RESET_B")), sorted(expected));
}

#[test]
fn quiet_states_latch() {
    let roles = latch();
    let gate = vec![
        (levels(&[("D", false), ("GATE", false)]), false),
        (levels(&[("D", true), ("GATE", false)]), true),
    ];
    assert_eq!(sorted(input::quiet_states(&roles, "GATE")), sorted(gate));
    let data = vec![
        (levels(&[("D", false), ("GATE", false)]), false),
        (levels(&[("D", false), ("GATE", false)]), true),
    ];
    assert_eq!(sorted(input::quiet_states(&roles, "D")), sorted(data));
}

#[test]
fn when_names_other_inputs_and_first_output() {
    let roles = flip_flop();
    let state = levels(&[("CLK", false), ("D", true), ("RESET_B", true)]);
    assert_eq!(input::when(&roles, "CLK", &state, true), "D&RESET_B&Q");
    let state = levels(&[("CLK", false), ("D", false), ("RESET_B", false)]);
    assert_eq!(input::when(&roles, "CLK", &state, false), "!D&!RESET_B&!Q");
    let state = levels(&[("CLK", true), ("D", false), ("RESET_B", true)]);
    assert_eq!(input::when(&roles, "D", &state, true), "CLK&RESET_B&Q");

    let roles = latch();
    let state = levels(&[("D", false), ("GATE", false)]);
    assert_eq!(input::when(&roles, "GATE", &state, false), "!D&!Q");
    assert_eq!(input::when(&roles, "D", &state, true), "!GATE&Q");
}

#[test]
fn every_quiet_state_is_read_back_by_leakage_state() {
    for roles in [flip_flop(), latch()] {
        for pin in roles.inputs.clone() {
            for (state, stored) in input::quiet_states(&roles, &pin) {
                let text = input::when(&roles, &pin, &state, stored);
                let full = format!("{text}&!{pin}");
                let (read, read_stored) = leakage::state(&roles, &full).unwrap();
                assert_eq!((read, read_stored), (state, stored), "{full}");
            }
        }
    }
}

// LEAKAGE STATES

fn literals(pairs: &[(&str, bool)]) -> Vec<(String, bool)> {
    pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
}

#[test]
fn parse_when_kit_forms() {
    assert_eq!(
        leakage::parse_when("!CLK&!D&RESET_B&!Q*Q_N").unwrap(),
        literals(&[("CLK", false), ("D", false), ("RESET_B", true), ("Q", false), ("Q_N", true)])
    );
    assert_eq!(
        leakage::parse_when("(D * RESET_B * Q * !Q_N)").unwrap(),
        literals(&[("D", true), ("RESET_B", true), ("Q", true), ("Q_N", false)])
    );
    assert_eq!(leakage::parse_when(" ( !CLK * RESET_B ) ").unwrap(), literals(&[("CLK", false), ("RESET_B", true)]));
    assert_eq!(leakage::parse_when("CLK").unwrap(), literals(&[("CLK", true)]));
}

#[test]
fn parse_when_garbled_term_fails() {
    for text in ["&&", "!", "", "CLK&&D", "CLK&", "!!CLK", "CLK|D", "CLK&D+Q", "!CLK&-D"] {
        assert!(error(leakage::parse_when(text)).contains("is not a pin"), "{text:?}");
    }
}

#[test]
fn parse_when_space_inside_name_fails() {
    let read: Vec<&str> = ["C LK", "!C LK&D", "RESET _B&D", "C(LK)&D"]
        .into_iter()
        .filter(|text| leakage::parse_when(text).is_ok())
        .collect();
    assert!(read.is_empty(), "read as pin names: {read:?}");
}

#[test]
fn parse_when_repeated_pin_fails() {
    assert!(error(leakage::parse_when("CLK&D&CLK")).contains("twice"));
    assert!(error(leakage::parse_when("CLK&D&!CLK")).contains("twice"));
}

#[test]
fn state_kit_forms() {
    let roles = flip_flop();
    assert_eq!(
        leakage::state(&roles, "!CLK&!D&RESET_B&!Q*Q_N").unwrap(),
        (levels(&[("CLK", false), ("D", false), ("RESET_B", true)]), false)
    );
    assert_eq!(
        leakage::state(&roles, "CLK&!D&RESET_B&Q*!Q_N").unwrap(),
        (levels(&[("CLK", true), ("D", false), ("RESET_B", true)]), true)
    );
    assert_eq!(
        leakage::state(&roles, "(CLK * D * !RESET_B * !Q)").unwrap(),
        (levels(&[("CLK", true), ("D", true), ("RESET_B", false)]), false)
    );
    assert_eq!(
        leakage::state(&roles, "!CLK&D&RESET_B&!Q_N").unwrap(),
        (levels(&[("CLK", false), ("D", true), ("RESET_B", true)]), true)
    );
    assert_eq!(
        leakage::state(&latch(), "D&GATE&Q").unwrap(),
        (levels(&[("D", true), ("GATE", true)]), true)
    );
}

#[test]
fn state_outputs_disagree_fails() {
    let roles = flip_flop();
    for text in ["!CLK&!D&RESET_B&Q&Q_N", "!CLK&!D&RESET_B&!Q&!Q_N", "!CLK&!D&RESET_B&!Q_N&!Q"] {
        assert!(error(leakage::state(&roles, text)).contains("disagree"), "{text}");
    }
}

#[test]
fn state_foreign_pin_fails() {
    assert!(error(leakage::state(&flip_flop(), "!CLK&!D&RESET_B&!Q&Q_N&SET_B")).contains("no pin of the cell"));
    assert!(error(leakage::state(&latch(), "D&GATE&Q&Q_N")).contains("no pin of the cell"));
    assert!(error(leakage::state(&latch(), "D&GATE&Q&VDD")).contains("no pin of the cell"));
}

#[test]
fn state_missing_input_or_output_fails() {
    assert!(error(leakage::state(&flip_flop(), "!CLK&RESET_B&!Q&Q_N")).contains("input D has no level"));
    assert!(error(leakage::state(&latch(), "D&Q")).contains("input GATE has no level"));
    assert!(error(leakage::state(&latch(), "D&GATE")).contains("stored value"));
}

#[test]
fn kit_leakage_states_read_and_prepare() {
    for (roles, cell, count) in [(flip_flop(), "sg13g2_dfrbp_1", 12), (latch(), "sg13g2_dlhq_1", 6)] {
        let whens = &kit_header().cell(cell).unwrap().leakage_when;
        assert_eq!(whens.len(), count, "{cell}");
        for when in whens {
            let (state, stored) = leakage::state(&roles, when).unwrap_or_else(|error| panic!("{error:#}"));
            let (waves, ready) = prepare(&roles, VDD, stored, &state).unwrap_or_else(|error| panic!("{when}: {error:#}"));
            check_waves(&roles, &waves, ready, &state, stored);
        }
    }
}

// STATE SETTING

// Level changes at mid-swing, in time order.
fn crossings(waves: &[Wave]) -> Vec<(f64, String, bool)> {
    let mid = VDD / 2.0;
    let mut events = Vec::new();
    for wave in waves {
        for pair in wave.points.windows(2) {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            if (v0 > mid) != (v1 > mid) {
                events.push((t0 + (t1 - t0) * (mid - v0) / (v1 - v0), wave.pin.clone(), v1 > mid));
            }
        }
    }
    events.sort_by(|a, b| a.0.total_cmp(&b.0));
    events
}

// Stored value of an ideal element driven by the waves.
fn ideal_store(roles: &Roles, waves: &[Wave]) -> Option<bool> {
    let mut level: Levels = waves.iter().map(|wave| (wave.pin.clone(), wave.points[0].1 > VDD / 2.0)).collect();
    let cleared = |level: &Levels| roles.clear.as_ref().is_some_and(|clear| !level[clear]);
    let mut stored = match roles.kind {
        Kind::FlipFlop if cleared(&level) => Some(false),
        Kind::FlipFlop => None,
        Kind::Latch if level[&roles.clock] => Some(level[&roles.data]),
        Kind::Latch => None,
    };
    let events = crossings(waves);
    for pair in events.windows(2) {
        assert!(pair[1].0 - pair[0].0 > 50e-12, "{} and {} change within 50 ps", pair[0].1, pair[1].1);
    }
    for (_, pin, high) in events {
        level.insert(pin.clone(), high);
        match roles.kind {
            Kind::FlipFlop if cleared(&level) => stored = Some(false),
            Kind::FlipFlop if pin == roles.clock && high => stored = Some(level[&roles.data]),
            Kind::Latch if level[&roles.clock] => stored = Some(level[&roles.data]),
            _ => {}
        }
    }
    stored
}

fn check_waves(roles: &Roles, waves: &[Wave], ready: f64, state: &Levels, stored: bool) {
    let label = format!("{state:?} stored {stored}");
    let mut pins: Vec<&String> = waves.iter().map(|wave| &wave.pin).collect();
    pins.sort();
    let mut inputs: Vec<&String> = roles.inputs.iter().collect();
    inputs.sort();
    assert_eq!(pins, inputs, "{label}");
    for wave in waves {
        assert_eq!(wave.points[0].0, 0.0, "{label}: {}", wave.pin);
        assert!(wave.points.windows(2).all(|pair| pair[1].0 > pair[0].0), "{label}: {} goes back in time", wave.pin);
        assert!(wave.end() < ready, "{label}: {} still moves at {}", wave.pin, ready);
        let wanted = state.get(&wave.pin).copied().unwrap_or(Some(&wave.pin) == roles.clear.as_ref());
        assert_eq!(wave.level(), if wanted { VDD } else { 0.0 }, "{label}: {} ends at the wrong level", wave.pin);
    }
    assert_eq!(ideal_store(roles, waves), Some(stored), "{label}");
}

fn every_state(inputs: &[String]) -> Vec<Levels> {
    (0..1usize << inputs.len())
        .map(|code| inputs.iter().enumerate().map(|(bit, pin)| (pin.clone(), code >> bit & 1 == 1)).collect())
        .collect()
}

#[test]
fn prepare_flip_flop_every_state() {
    let roles = flip_flop();
    let mut accepted = 0;
    for state in every_state(&roles.inputs) {
        for stored in [false, true] {
            let result = prepare(&roles, VDD, stored, &state);
            if stored && !state["RESET_B"] {
                assert!(error(result).contains("RESET_B low"), "{state:?}");
                continue;
            }
            let (waves, ready) = result.unwrap_or_else(|error| panic!("{state:?} stored {stored}: {error:#}"));
            check_waves(&roles, &waves, ready, &state, stored);
            accepted += 1;
        }
    }
    assert_eq!(accepted, 12);
}

#[test]
fn prepare_flip_flop_clear_defaults_released() {
    let roles = flip_flop();
    for stored in [false, true] {
        let state = levels(&[("CLK", false), ("D", stored)]);
        let (waves, ready) = prepare(&roles, VDD, stored, &state).unwrap();
        check_waves(&roles, &waves, ready, &state, stored);
    }
}

#[test]
fn prepare_flip_flop_stored_one_needs_release() {
    let roles = flip_flop();
    let held = levels(&[("CLK", false), ("D", true), ("RESET_B", false)]);
    assert!(error(prepare(&roles, VDD, true, &held)).contains("RESET_B low"));
    assert!(prepare(&roles, VDD, false, &held).is_ok());
    let released = levels(&[("CLK", false), ("D", true), ("RESET_B", true)]);
    assert!(prepare(&roles, VDD, true, &released).is_ok());
}

#[test]
fn prepare_latch_every_state() {
    let roles = latch();
    let mut accepted = 0;
    for state in every_state(&roles.inputs) {
        for stored in [false, true] {
            let result = prepare(&roles, VDD, stored, &state);
            if state["GATE"] && state["D"] != stored {
                assert!(error(result).contains("open latch"), "{state:?} stored {stored}");
                continue;
            }
            let (waves, ready) = result.unwrap_or_else(|error| panic!("{state:?} stored {stored}: {error:#}"));
            check_waves(&roles, &waves, ready, &state, stored);
            accepted += 1;
        }
    }
    assert_eq!(accepted, 6);
}

#[test]
fn prepare_missing_level_fails() {
    assert!(error(prepare(&flip_flop(), VDD, false, &levels(&[("CLK", false), ("RESET_B", true)]))).contains("input D"));
    assert!(error(prepare(&flip_flop(), VDD, false, &levels(&[("D", false)]))).contains("input CLK"));
    assert!(error(prepare(&latch(), VDD, false, &levels(&[("D", false)]))).contains("input GATE"));
}

#[test]
fn wave_ramp_must_follow_last_edge() {
    let mut wave = Wave::new("D", 0.0);
    assert!(error(wave.ramp(0.0, 20e-12, VDD)).contains("does not follow"));
    wave.ramp(1e-9, 20e-12, VDD).unwrap();
    assert_eq!(wave.points.len(), 3);
    assert_eq!(wave.points[1], (1e-9, 0.0));
    close(wave.end(), 1.02e-9, 1e-21);
    assert_eq!(wave.level(), VDD);
    let end = wave.end();
    assert!(error(wave.ramp(end, 20e-12, 0.0)).contains("does not follow"));
    assert!(error(wave.ramp(0.5e-9, 20e-12, 0.0)).contains("does not follow"));
    assert_eq!(wave.points.len(), 3);
    wave.ramp(end + 1e-15, 20e-12, 0.0).unwrap();
    assert_eq!(wave.level(), 0.0);
}

// RESULT LINES

#[test]
fn parse_line_ngspice_numbers() {
    let line = "KALVT delay run 3 edge 1 vdd 1.2 tin 2.7895E-09 qe -3.89445E-13 th 1.0e+00";
    let parsed = parse_line(line).unwrap();
    assert_eq!(
        parsed,
        record("delay", &[("run", 3.0), ("edge", 1.0), ("vdd", 1.2), ("tin", 2.7895e-9), ("qe", -3.89445e-13), ("th", 1.0)])
    );
    assert_eq!(parsed.get("qe").unwrap(), -3.89445e-13);
    assert!(error(parsed.get("slew1")).contains("no field slew1"));
    assert_eq!(parse_line("  KALVT end  ").unwrap(), record("end", &[]));
}

#[test]
fn parse_line_not_finite_fails() {
    for value in ["nan", "NaN", "-nan", "inf", "-inf", "Infinity"] {
        let line = format!("KALVT delay run 0 tin {value}");
        assert!(parse_line(&line).is_err(), "{line}");
    }
}

#[test]
fn parse_line_not_number_fails() {
    for value in ["abc", "1.2.3", "1,2", "2.7895E-", "1.2V", "--1"] {
        let line = format!("KALVT delay run 0 tin {value}");
        assert!(error(parse_line(&line)).contains("not a number"), "{line}");
    }
}

#[test]
fn parse_line_repeated_field_fails() {
    assert!(parse_line("KALVT delay run 0 tin 1e-9 run 1").is_err());
}

#[test]
fn parse_line_bad_shape_fails() {
    assert!(error(parse_line("KALVT delay run 0 tin")).contains("unpaired"));
    assert!(error(parse_line("KALVT")).contains("without a tag"));
    assert!(error(parse_line("kalvt delay run 0")).contains("not a result line"));
    assert!(error(parse_line("KALVTX delay run 0")).contains("not a result line"));
}

// PULSE KNEE ON THE FLOOR

// A functional width 0.1 + 0.3 s that meets the floor s / 0.6 at s = 0.1 / (1/0.6 - 0.3)
fn cornered(slew: f64) -> f64 {
    (0.1 + 0.3 * slew).max(slew / 0.6)
}

#[test]
fn settle_knee_finds_the_corner() {
    let corner = 0.1 / (1.0 / 0.6 - 0.3);
    let mut calls = 0;
    let (slew, width) = pulse::settle_knee(0.06, 0.6, (0.0186, 0.1177), |s| {
        calls += 1;
        Ok(cornered(s))
    })
    .unwrap();
    assert!((slew - corner).abs() < 1e-3, "knee {slew} against the corner {corner}");
    assert_eq!(width, cornered(slew));
    assert!(calls <= 4);
}

#[test]
fn settle_knee_keeps_a_guess_outside_the_interval() {
    let mut calls = 0;
    let (slew, _) = pulse::settle_knee(0.2, 0.6, (0.0186, 0.1177), |s| {
        calls += 1;
        Ok(cornered(s))
    })
    .unwrap();
    assert_eq!((slew, calls), (0.2, 1));
    // a step that would leave the interval stops at the last point inside
    let (slew, width) = pulse::settle_knee(0.05, 0.6, (0.0186, 0.06), |s| Ok(cornered(s))).unwrap();
    assert_eq!((slew, width), (0.05, cornered(0.05)));
}

#[test]
fn settle_knee_stops_after_four_measurements() {
    // next slew = 0.6 (1 + 1.6 s) creeps towards 7.5 and never closes within four steps
    let mut calls = 0;
    pulse::settle_knee(1.0, 0.6, (0.0, 100.0), |s| {
        calls += 1;
        Ok(1.0 + 1.6 * s)
    })
    .unwrap();
    assert_eq!(calls, 4);
}

#[test]
fn settle_knee_refuses_bad_input_and_passes_errors_on() {
    assert!(pulse::settle_knee(0.05, 0.0, (0.0186, 0.1177), |s| Ok(cornered(s))).is_err());
    assert!(pulse::settle_knee(0.05, 0.6, (0.1177, 0.0186), |s| Ok(cornered(s))).is_err());
    let error = pulse::settle_knee(0.05, 0.6, (0.0186, 0.1177), |_| anyhow::bail!("no run")).unwrap_err();
    assert!(error.to_string().contains("no run"));
}

// SLOWEST SIDE STATE OF A SENSITIVITY SESSION

fn state_run(pin: &str, state: usize, delay: f64) -> delay::Measured {
    delay::Measured { slew: 0, load: 0, state, pin: pin.to_string(), rises: pin == "Q_N", entry: delay::Entry { delay, ..Default::default() } }
}

#[test]
fn slowest_state_of_each_output_in_either_order() {
    let roles = flip_flop();
    let runs = [state_run("Q", 0, 0.431), state_run("Q", 1, 0.447), state_run("Q_N", 0, 0.452), state_run("Q_N", 1, 0.440)];
    assert_eq!(delay::slowest_states(&runs, &roles, 2).unwrap(), vec![1, 0]);
    let mut reversed = runs.to_vec();
    reversed.reverse();
    assert_eq!(delay::slowest_states(&reversed, &roles, 2).unwrap(), vec![1, 0]);
    // a tie keeps the first state
    let tied = [state_run("Q", 0, 0.447), state_run("Q", 1, 0.447), state_run("Q_N", 0, 0.452), state_run("Q_N", 1, 0.453)];
    assert_eq!(delay::slowest_states(&tied, &roles, 2).unwrap(), vec![0, 1]);
}

#[test]
fn slowest_state_refuses_a_missing_or_garbled_delay() {
    let roles = flip_flop();
    let missing = [state_run("Q", 0, 0.431), state_run("Q_N", 0, 0.452), state_run("Q_N", 1, 0.440)];
    assert!(delay::slowest_states(&missing, &roles, 2).is_err());
    let garbled = [state_run("Q", 0, 0.431), state_run("Q", 1, f64::NAN), state_run("Q_N", 0, 0.452), state_run("Q_N", 1, 0.440)];
    assert!(delay::slowest_states(&garbled, &roles, 2).is_err());
}
