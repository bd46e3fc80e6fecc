use kalvt::liberty::header::{Header, read_header};
use kalvt::liberty::parse::{Value, parse_str};
use std::path::PathBuf;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(name)
}

fn kit_header() -> Header {
    let root =
        std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the folder holding ihp-sg13g2");
    let path = PathBuf::from(root)
        .join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    read_header(&path).unwrap_or_else(|error| panic!("{error:#}"))
}

fn parse_error(text: &str) -> String {
    format!("{:#}", parse_str(text, "inline.lib").unwrap_err())
}

// KIT HEADER

#[test]
fn kit_units_and_thresholds() {
    let header = kit_header();
    assert_eq!(header.name, "sg13g2_stdcell_typ_1p20V_25C");
    assert_eq!(header.time_unit, (1.0, "ns".to_string()));
    assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
    assert_eq!(
        header.units()[0],
        ("time_unit".to_string(), "1ns".to_string())
    );
    assert_eq!(header.input_threshold_pct_rise, 50.0);
    assert_eq!(header.output_threshold_pct_fall, 50.0);
    assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
    assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);
    assert_eq!(header.slew_derate_from_library, 1.0);
    assert_eq!(header.nom_voltage, 1.2);
}

#[test]
fn kit_templates() {
    let header = kit_header();
    let delay = header.template("TIMING_DELAY_7x7ds1").unwrap();
    assert_eq!(delay.kind, "lu_table_template");
    assert_eq!(
        delay.variables,
        ["input_net_transition", "total_output_net_capacitance"]
    );
    assert_eq!(delay.indices[0].len(), 7);
    assert_eq!(delay.indices[0][0], 0.0186);
    assert_eq!(*delay.indices[0].last().unwrap(), 2.5074);

    let constraint = header.template("CONSTRAINT_4x4").unwrap();
    assert_eq!(constraint.indices.len(), 2);
    assert_eq!(constraint.indices[1].len(), 4);

    let pulse = header.template("mpw_CONSTRAINT_4x4").unwrap();
    assert_eq!(pulse.variables, ["constrained_pin_transition"]);

    let error = format!("{:#}", header.template("CONSTRAINT_5x5").unwrap_err());
    assert!(
        error.contains("CONSTRAINT_5x5") && error.contains("sg13g2_stdcell_typ_1p20V_25C.lib"),
        "{error}"
    );
}

#[test]
fn kit_flip_flop() {
    let header = kit_header();
    let cell = header.cell("sg13g2_dfrbp_1").unwrap();
    let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(names, ["Q", "Q_N", "CLK", "D", "RESET_B"]);
    assert_eq!(cell.footprint.as_deref(), Some("dfrbp"));

    let state = cell.state.as_ref().unwrap();
    assert_eq!(state.kind, "ff");
    assert_eq!(state.variables, ("IQ".to_string(), "IQN".to_string()));
    assert!(
        state
            .attributes
            .contains(&("clear".to_string(), "!RESET_B".to_string()))
    );

    let clock = cell.pins.iter().find(|pin| pin.name == "CLK").unwrap();
    assert!(clock.clock);
    assert_eq!(clock.direction, "input");
    let q = &cell.pins[0];
    assert_eq!(q.function.as_deref(), Some("IQ"));
    assert!(q.timings.contains(&(
        "CLK".to_string(),
        Some("rising_edge".to_string()),
        Some("non_unate".to_string())
    )));
    assert!(
        cell.leakage_when
            .iter()
            .any(|when| when == "!CLK&!D&RESET_B&!Q*Q_N")
    );
    assert_eq!(cell.leakage_when.len(), 12);
}

#[test]
fn kit_latch() {
    let header = kit_header();
    let state = header.cell("sg13g2_dlhq_1").unwrap().state.clone().unwrap();
    assert_eq!(state.kind, "latch");
    assert!(
        state
            .attributes
            .contains(&("enable".to_string(), "GATE".to_string()))
    );
}

#[test]
fn unknown_cell_is_named() {
    let header = kit_header();
    let error = format!("{:#}", header.cell("sg13g2_dfxx_9").unwrap_err());
    assert!(
        error.contains("sg13g2_dfxx_9") && error.contains("sg13g2_stdcell_typ_1p20V_25C.lib"),
        "{error}"
    );
}

// SMALL HEADERS

#[test]
fn small_header_with_latch() {
    let header = read_header(&case("small.lib")).unwrap();
    let template = header.template("delay_3x2").unwrap();
    assert_eq!(template.indices, [vec![0.01, 0.1, 1.0], vec![0.001, 0.1]]);
    let cell = header.cell("latch_a").unwrap();
    assert_eq!(cell.area, 10.0);
    assert_eq!(cell.footprint, None);
    assert_eq!(cell.state.as_ref().unwrap().kind, "latch");
}

#[test]
fn garbled_header_names_file_and_line() {
    let error = format!(
        "{:#}",
        read_header(&case("garbled_header.lib")).unwrap_err()
    );
    assert!(error.contains("garbled_header.lib:4:"), "{error}");
}

#[test]
fn missing_time_unit_is_named() {
    let error = format!("{:#}", read_header(&case("no_time_unit.lib")).unwrap_err());
    assert!(
        error.contains("time_unit") && error.contains("no_time_unit.lib"),
        "{error}"
    );
}

#[test]
fn missing_file_is_named() {
    let error = format!("{:#}", read_header(&case("absent.lib")).unwrap_err());
    assert!(error.contains("absent.lib"), "{error}");
}

#[test]
fn bad_unit_is_refused() {
    let text = std::fs::read_to_string(case("small.lib"))
        .unwrap()
        .replace("\"1ns\"", "\"1nsec\"");
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("bad_unit.lib");
    std::fs::write(&path, text).unwrap();
    let error = format!("{:#}", read_header(&path).unwrap_err());
    assert!(error.contains("time_unit '1nsec'"), "{error}");
}

// PARSER

#[test]
fn parses_attributes_and_comments() {
    let text = "library (x) { // note\n  a : \"1, 2\" ;\n  b (1, \"two\") ; /* block\n comment */\n  g () { }\n}\n";
    let library = parse_str(text, "inline.lib").unwrap();
    assert_eq!(library.args, ["x"]);
    assert_eq!(library.attr("a"), Some(&Value::Simple("1, 2".to_string())));
    assert_eq!(library.complex("b").unwrap(), ["1", "two"]);
    assert_eq!(library.groups[0].kind, "g");
    assert!(library.groups[0].args.is_empty());
    assert_eq!(library.groups[0].line, 5);
}

#[test]
fn continuation_inside_string_joins_lines() {
    let library = parse_str(
        "library (x) {\n  t : \"a ,\\\n b\";\n  u : 1;\n}",
        "inline.lib",
    )
    .unwrap();
    assert_eq!(library.simple("t"), Some("a , b"));
    let error = parse_error("library (x) {\n  t : \"a ,\\\n b\";\n  u : ;\n}");
    assert!(error.starts_with("inline.lib:4:"), "{error}");
}

#[test]
fn parser_errors_name_the_line() {
    assert!(parse_error("library (x) {\n  a : 1\n}").starts_with("inline.lib:3: expected ';'"));
    assert!(
        parse_error("library (x) {\n  g () {\n    a : 1;\n").starts_with("inline.lib:2: group g")
    );
    assert!(parse_error("library (x) {\n}\n}").starts_with("inline.lib:3: stray '}'"));
    assert!(parse_error("library (x) {\n  ; \n}").starts_with("inline.lib:2: stray ';'"));
    assert!(
        parse_error("library (x) {\n  a : \"open;\n}")
            .starts_with("inline.lib:2: string is not closed")
    );
    assert!(
        parse_error("library (x) {\n/* open\n}").starts_with("inline.lib:2: comment is not closed")
    );
    assert!(
        parse_error("library (x) {\n  b (1 2);\n}")
            .starts_with("inline.lib:2: expected ',' or ')'")
    );
    assert!(parse_error("cell (x) {\n}").starts_with("inline.lib:1: expected a library group"));
    assert!(parse_error("/* only a comment */\n").contains("no library group"));
    assert!(
        parse_error("library (x) {\n}\nlibrary (y) {\n}")
            .starts_with("inline.lib:3: stray 'library'")
    );
}
