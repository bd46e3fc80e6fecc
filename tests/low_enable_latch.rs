use std::path::PathBuf;
use std::sync::OnceLock;

use kalvt::liberty::header::{Header, read_header};
use kalvt::measure::bench::{Kind, Roles, prepare};
use kalvt::measure::constraint::{self, Check};
use kalvt::measure::delay::ArcKind;
use kalvt::measure::run::jobs;
use kalvt::measure::{Levels, input, leakage, pulse};

// sg13g2_dllrq_1: transparent while GATE_N is low, cleared while RESET_B is low

const CELL: &str = "sg13g2_dllrq_1";

fn kit_header() -> &'static Header {
    static HEADER: OnceLock<Header> = OnceLock::new();
    HEADER.get_or_init(|| {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation");
        let path = PathBuf::from(root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
        read_header(&path).unwrap_or_else(|error| panic!("{error:#}"))
    })
}

fn roles() -> Roles {
    let ports: Vec<String> = ["Q", "D", "GATE_N", "RESET_B", "VDD", "VSS"].iter().map(|port| port.to_string()).collect();
    Roles::from_cell(kit_header().cell(CELL).unwrap(), &ports).unwrap_or_else(|error| panic!("{error:#}"))
}

fn levels(pairs: &[(&str, bool)]) -> Levels {
    pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
}

fn sorted(mut states: Vec<(Levels, bool)>) -> Vec<(Levels, bool)> {
    states.sort();
    states
}

fn check(pin: &str, timing_type: &str, rises: bool) -> Check {
    Check { pin: pin.to_string(), related: "GATE_N".to_string(), timing_type: timing_type.to_string(), rises }
}

// ROLES AND SESSIONS

#[test]
fn the_enable_opens_on_its_falling_edge() {
    let roles = roles();
    assert_eq!(roles.kind, Kind::Latch);
    assert_eq!((roles.clock.as_str(), roles.active), ("GATE_N", false));
    assert_eq!(roles.clear.as_deref(), Some("RESET_B"));
    assert_eq!((roles.opening_edge(), roles.closing_edge()), ("falling", "rising"));
}

#[test]
fn sessions_of_every_arc_type() {
    let roles = roles();
    let mut names: Vec<String> = jobs(kit_header().cell(CELL).unwrap(), &roles).unwrap().iter().map(|job| job.name()).collect();
    names.sort();
    let mut expected = vec![
        "delay-clear-RESET_B",
        "delay-edge-GATE_N",
        "delay-release-RESET_B",
        "delay-transparent-D",
        "hold_rising-D-fall",
        "hold_rising-D-rise",
        "input-D",
        "input-GATE_N",
        "input-RESET_B",
        "leakage",
        "pulse-GATE_N-low",
        "pulse-RESET_B-low",
        "recovery_rising-RESET_B-rise",
        "removal_rising-RESET_B-rise",
        "setup_rising-D-fall",
        "setup_rising-D-rise",
    ];
    expected.sort();
    assert_eq!(names, expected);
}

#[test]
fn arc_kinds_of_timing_groups() {
    let kind = |timing_type: Option<&str>, sense: Option<&str>| ArcKind::of_timing(timing_type, sense).unwrap();
    assert_eq!(kind(Some("preset"), Some("positive_unate")), ArcKind::Release);
    assert_eq!(kind(Some("preset"), Some("negative_unate")), ArcKind::Clear);
    assert_eq!(kind(Some("clear"), Some("positive_unate")), ArcKind::Clear);
    assert_eq!(kind(Some("falling_edge"), Some("non_unate")), ArcKind::Edge);
    assert_eq!(kind(Some("rising_edge"), None), ArcKind::Edge);
    assert_eq!(kind(None, Some("positive_unate")), ArcKind::Combinational);
    assert!(ArcKind::of_timing(Some("three_state_enable"), None).is_err());
}

// BENCHES

#[test]
fn checks_against_the_closing_edge_only() {
    let roles = roles();
    for (pin, timing_type, rises) in
        [("D", "setup_rising", true), ("D", "hold_rising", false), ("RESET_B", "recovery_rising", true), ("RESET_B", "removal_rising", true)]
    {
        constraint::check_bench(&roles, &check(pin, timing_type, rises)).unwrap_or_else(|error| panic!("{timing_type}: {error:#}"));
    }
    for (pin, timing_type, rises) in [
        ("D", "setup_falling", true),
        ("D", "hold_falling", true),
        ("RESET_B", "recovery_falling", true),
        ("RESET_B", "recovery_rising", false),
        ("D", "removal_rising", true),
    ] {
        assert!(constraint::check_bench(&roles, &check(pin, timing_type, rises)).is_err(), "{timing_type} of {pin}");
    }
}

#[test]
fn pulses_of_the_open_enable_and_the_clear() {
    let roles = roles();
    assert_eq!(pulse::levels(&roles, "GATE_N"), vec![false]);
    assert_eq!(pulse::levels(&roles, "RESET_B"), vec![false]);
    for pin in ["GATE_N", "RESET_B"] {
        pulse::check_bench(&roles, &pulse::Check { pin: pin.to_string(), high: false }).unwrap();
    }
    assert!(pulse::check_bench(&roles, &pulse::Check { pin: "GATE_N".to_string(), high: true }).is_err());
}

#[test]
fn a_cleared_latch_stores_no_one() {
    let roles = roles();
    let state = levels(&[("D", true), ("GATE_N", false), ("RESET_B", false)]);
    let error = prepare(&roles, 1.2, true, &state).unwrap_err().to_string();
    assert!(error.contains("stores a zero"), "{error}");

    // open, cleared, data high: the clear holds the output low
    let (waves, _) = prepare(&roles, 1.2, false, &state).unwrap();
    let level = |pin: &str| waves.iter().find(|wave| wave.pin == pin).unwrap().level();
    assert_eq!((level("GATE_N"), level("D"), level("RESET_B")), (0.0, 1.2, 0.0));

    // open, released: the data level is the stored one
    let state = levels(&[("D", true), ("GATE_N", false), ("RESET_B", true)]);
    assert!(prepare(&roles, 1.2, false, &state).is_err());
    assert!(prepare(&roles, 1.2, true, &state).is_ok());
}

// QUIET STATES

#[test]
fn quiet_states_of_the_enable() {
    let expected = vec![
        (levels(&[("D", false), ("RESET_B", false), ("GATE_N", false)]), false),
        (levels(&[("D", true), ("RESET_B", false), ("GATE_N", false)]), false),
        (levels(&[("D", false), ("RESET_B", true), ("GATE_N", false)]), false),
        (levels(&[("D", true), ("RESET_B", true), ("GATE_N", false)]), true),
    ];
    assert_eq!(sorted(input::quiet_states(&roles(), "GATE_N")), sorted(expected));
}

#[test]
fn quiet_states_of_the_data() {
    let expected = vec![
        (levels(&[("GATE_N", false), ("RESET_B", false), ("D", false)]), false),
        (levels(&[("GATE_N", true), ("RESET_B", false), ("D", false)]), false),
        (levels(&[("GATE_N", true), ("RESET_B", true), ("D", false)]), false),
        (levels(&[("GATE_N", true), ("RESET_B", true), ("D", false)]), true),
    ];
    assert_eq!(sorted(input::quiet_states(&roles(), "D")), sorted(expected));
}

#[test]
fn quiet_states_of_the_clear() {
    // a release into the open latch with the data high moves the output
    let expected = vec![
        (levels(&[("D", false), ("GATE_N", false), ("RESET_B", false)]), false),
        (levels(&[("D", false), ("GATE_N", true), ("RESET_B", false)]), false),
        (levels(&[("D", true), ("GATE_N", true), ("RESET_B", false)]), false),
    ];
    assert_eq!(sorted(input::quiet_states(&roles(), "RESET_B")), sorted(expected));
}

#[test]
fn every_quiet_state_is_read_back_by_leakage_state() {
    let roles = roles();
    for pin in roles.inputs.clone() {
        for (state, stored) in input::quiet_states(&roles, &pin) {
            let text = input::when(&roles, &pin, &state, stored);
            let full = format!("{text}&!{pin}");
            let (read, read_stored) = leakage::state(&roles, &full).unwrap();
            assert_eq!((read, read_stored), (state, stored), "{full}");
        }
    }
}

#[test]
fn every_leakage_state_of_the_kit_list_has_a_bench() {
    let roles = roles();
    for when in &kit_header().cell(CELL).unwrap().leakage_when {
        let (state, stored) = leakage::state(&roles, when).unwrap_or_else(|error| panic!("{when}: {error:#}"));
        prepare(&roles, 1.2, stored, &state).unwrap_or_else(|error| panic!("{when}: {error:#}"));
    }
}
