use kalvt::check::signs::{failures, run};
use kalvt::variation::{PointSensitivity, read_json};
use std::path::PathBuf;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/signs")
        .join(name)
}

fn error_of(name: &str) -> String {
    match run(&case(name)) {
        Ok(()) => panic!("{name} passed the sign check"),
        Err(error) => format!("{error:#}"),
    }
}

fn all_positive() -> PointSensitivity {
    read_json(&case("all_positive.json")).unwrap()
}

// LIMITS

#[test]
fn all_positive_passes() {
    run(&case("all_positive.json")).unwrap();
    assert!(failures(&all_positive()).is_empty());
}

#[test]
fn alpha_of_zero_fails() {
    let message = error_of("alpha_zero.json");
    assert!(message.contains("not positive"), "{message}");
    assert!(
        message.contains("sg13g2_dfrbp_1 CLK->Q fall: α 0 ps/nm is not positive"),
        "{message}"
    );
    assert!(message.contains("1 of 5 delay arcs"), "{message}");
}

#[test]
fn beta_just_below_zero_fails() {
    let message = error_of("beta_below_zero.json");
    assert!(
        message.contains("sg13g2_dlhq_1 GATE->Q rise: β -1e-09 ps/mV is not positive"),
        "{message}"
    );
}

#[test]
fn alpha_just_above_zero_passes() {
    run(&case("alpha_above_zero.json")).unwrap();
}

#[test]
fn both_failing_arcs_are_named() {
    let message = error_of("two_failing.json");
    assert!(message.contains("2 of 5 delay arcs"), "{message}");
    assert!(
        message.contains("sg13g2_dfrbp_1 CLK->Q rise: α -1.5 ps/nm is not positive"),
        "{message}"
    );
    assert!(
        message.contains("sg13g2_dlhq_1 D->Q fall: β -0.2 ps/mV is not positive"),
        "{message}"
    );
    assert!(!message.contains("RESET_B"), "{message}");
}

#[test]
fn both_signs_of_one_arc_are_named() {
    let mut sensitivity = all_positive();
    sensitivity.arcs[2].alpha = -0.5;
    sensitivity.arcs[2].beta = 0.0;
    assert_eq!(
        failures(&sensitivity),
        vec![
            "sg13g2_dfrbp_1 RESET_B->Q fall: α -0.5 ps/nm is not positive, β 0 ps/mV is not positive"
        ]
    );
}

// NUMBERS JSON CANNOT HOLD

#[test]
fn nan_fails() {
    let mut sensitivity = all_positive();
    sensitivity.arcs[0].alpha = f64::NAN;
    sensitivity.arcs[4].beta = f64::NAN;
    assert_eq!(
        failures(&sensitivity),
        vec![
            "sg13g2_dfrbp_1 CLK->Q rise: α NaN ps/nm is not a finite number",
            "sg13g2_dlhq_1 D->Q fall: β NaN ps/mV is not a finite number",
        ]
    );
}

#[test]
fn infinity_fails() {
    let mut sensitivity = all_positive();
    sensitivity.arcs[1].beta = f64::INFINITY;
    sensitivity.arcs[3].alpha = f64::NEG_INFINITY;
    assert_eq!(
        failures(&sensitivity),
        vec![
            "sg13g2_dfrbp_1 CLK->Q fall: β inf ps/mV is not a finite number",
            "sg13g2_dlhq_1 GATE->Q rise: α -inf ps/nm is not a finite number",
        ]
    );
}

// INPUTS

#[test]
fn empty_arc_list_fails() {
    let message = error_of("no_arcs.json");
    assert!(
        message.contains("point nominal_1p20V_25C has no delay arc"),
        "{message}"
    );
}

#[test]
fn garbled_json_fails() {
    let message = error_of("garbled.json");
    assert!(
        message.contains("is not a readable figure file"),
        "{message}"
    );
}

#[test]
fn missing_file_fails() {
    let message = error_of("absent.json");
    assert!(message.contains("cannot read"), "{message}");
}
