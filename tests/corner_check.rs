use anyhow::Result;
use kalvt::check::corner::{Report, check, run};
use std::path::{Path, PathBuf};
use tempfile::TempDir;

const RESET_FALL: &str = "sg13g2_dfrbp_1/Q/RESET_B/clear/cell_fall";
const CLOCK_RISE: &str = "sg13g2_dfrbp_1/Q/CLK/rising_edge/cell_rise";
const CLOCK_FALL: &str = "sg13g2_dfrbp_1/Q/CLK/rising_edge/cell_fall";
const GATE_RISE: &str = "sg13g2_dlhq_1/Q/GATE/rising_edge/cell_rise";

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/corner")
        .join(name)
}

fn nominal() -> PathBuf {
    case("nominal.lib")
}

fn corner() -> PathBuf {
    case("corner.lib")
}

// Each edit must hit exactly one place of the text.
fn variant(dir: &TempDir, base: &Path, name: &str, edits: &[(&str, &str)]) -> PathBuf {
    let mut text = std::fs::read_to_string(base).unwrap();
    for (from, to) in edits {
        assert_eq!(text.matches(from).count(), 1, "edit {from:?}");
        text = text.replacen(from, to, 1);
    }
    let path = dir.path().join(name);
    std::fs::write(&path, text).unwrap();
    path
}

// Drops the delay table that holds the given values row.
fn without_tables(dir: &TempDir, base: &Path, name: &str, rows: &[&str]) -> PathBuf {
    let mut text = std::fs::read_to_string(base).unwrap();
    for row in rows {
        assert_eq!(text.matches(row).count(), 1, "row {row:?}");
        let at = text.find(row).unwrap();
        let start = text[..at].rfind("\n        cell_").unwrap();
        let end = at + text[at..].find("\n        }").unwrap() + "\n        }".len();
        text.replace_range(start..end, "");
    }
    let path = dir.path().join(name);
    std::fs::write(&path, text).unwrap();
    path
}

fn corner_with(dir: &TempDir, edits: &[(&str, &str)]) -> PathBuf {
    variant(dir, &corner(), "corner.lib", edits)
}

fn check_all(corner: &Path) -> Result<Report> {
    check(&nominal(), corner, &[])
}

fn error_of(result: Result<Report>) -> String {
    match result {
        Ok(report) => panic!("expected a failure, got\n{}", report.render()),
        Err(error) => format!("{error:#}"),
    }
}

fn cells(names: &[&str]) -> Vec<String> {
    names.iter().map(|name| name.to_string()).collect()
}

// PASS

#[test]
fn corner_slower_everywhere_passes() {
    let report = check_all(&corner()).unwrap();
    assert!(report.passed(), "{}", report.render());
    assert_eq!((report.tables, report.entries), (7, 42));
    assert_eq!(
        report.least.name,
        "sg13g2_dlhq_1/Q/D/combinational/cell_fall[0,0] (positive_unate)"
    );
    assert!(
        (report.least.margin_ps() - 6.564).abs() < 1e-9,
        "{}",
        report.render()
    );
    assert!(report.render().ends_with("check-corner: PASS\n"));
    run(&nominal(), &corner(), &[]).unwrap();
}

#[test]
fn transition_and_constraint_tables_are_not_judged() {
    let nominal_text = std::fs::read_to_string(nominal()).unwrap();
    let corner_text = std::fs::read_to_string(corner()).unwrap();
    assert!(nominal_text.contains("\"0.0193567, 0.102448, 0.439816\""));
    assert!(corner_text.contains("\"0.0183889, 0.0973256, 0.417825\""));
    assert!(nominal_text.contains("\"0.0645634, 0.040047\""));
    assert!(corner_text.contains("\"0.0613352, 0.0380446\""));
    assert!(check_all(&corner()).unwrap().passed());
}

// LIMITS

#[test]
fn one_faster_entry_fails_and_is_named() {
    let dir = TempDir::new().unwrap();
    let corner = corner_with(
        &dir,
        &[(
            "\"0.313152, 0.36497, 0.559724\"",
            "\"0.313152, 0.34758, 0.559724\"",
        )],
    );
    let report = check_all(&corner).unwrap();
    assert_eq!(report.failures.len(), 1, "{}", report.render());
    let failure = &report.failures[0];
    assert_eq!(failure.name, format!("{RESET_FALL}[1,1] (positive_unate)"));
    assert_eq!(
        failure.row(),
        format!(
            "{RESET_FALL}[1,1] (positive_unate) at index_1 0.174, index_2 0.0234: corner 347.5800 ps, nominal 347.5900 ps, faster than nominal by 0.0100 ps"
        )
    );
    assert!(
        report
            .render()
            .ends_with("check-corner: FAIL (1 of 42 entries not slower than nominal)\n")
    );

    let message = format!("{:#}", run(&nominal(), &corner, &[]).unwrap_err());
    assert!(message.contains("1 of 42 delay table entries"), "{message}");
}

#[test]
fn equal_entry_fails() {
    let dir = TempDir::new().unwrap();
    let corner = corner_with(
        &dir,
        &[(
            "\"0.250961, 0.31331, 0.557403\"",
            "\"0.250961, 0.29839, 0.557403\"",
        )],
    );
    let report = check_all(&corner).unwrap();
    assert_eq!(report.failures.len(), 1, "{}", report.render());
    assert_eq!(
        report.failures[0].name,
        format!("{CLOCK_RISE}[1,1] (non_unate)")
    );
    assert!(
        report.failures[0]
            .row()
            .ends_with("corner 298.3900 ps, nominal 298.3900 ps, not slower than nominal")
    );
    assert!(run(&nominal(), &corner, &[]).is_err());
}

#[test]
fn entry_just_above_nominal_passes() {
    let dir = TempDir::new().unwrap();
    let corner = corner_with(
        &dir,
        &[(
            "\"0.187902, 0.249037, 0.49329\"",
            "\"0.1789541, 0.249037, 0.49329\"",
        )],
    );
    let report = check_all(&corner).unwrap();
    assert!(report.passed(), "{}", report.render());
    assert_eq!(report.least.name, format!("{CLOCK_RISE}[0,0] (non_unate)"));
    assert!(
        (report.least.margin_ps() - 0.0001).abs() < 1e-9,
        "{}",
        report.least.margin_ps()
    );
    run(&nominal(), &corner, &[]).unwrap();
}

#[test]
fn entry_just_below_nominal_fails() {
    let dir = TempDir::new().unwrap();
    let corner = corner_with(
        &dir,
        &[(
            "\"0.187902, 0.249037, 0.49329\"",
            "\"0.1789539, 0.249037, 0.49329\"",
        )],
    );
    let report = check_all(&corner).unwrap();
    assert_eq!(report.failures.len(), 1, "{}", report.render());
    assert!(
        report.failures[0]
            .row()
            .contains("faster than nominal by 0.0001 ps")
    );
}

// SMALLEST MARGIN

const FALL_ROW: &str = "\"0.166961, 0.220353, 0.415097\"";
const GATE_ROW: &str = "\"0.224801, 0.285115, 0.529008\"";

#[test]
fn smallest_margin_first_in_library_order() {
    let dir = TempDir::new().unwrap();
    let corner = corner_with(
        &dir,
        &[
            (FALL_ROW, "\"0.166961, 0.21036, 0.415097\""),
            (GATE_ROW, "\"0.224801, 0.285115, 0.504517\""),
        ],
    );
    let report = check_all(&corner).unwrap();
    assert!(report.passed(), "{}", report.render());
    assert_eq!(report.least.name, format!("{CLOCK_FALL}[0,1] (non_unate)"));
    assert!((report.least.margin_ps() - 0.5).abs() < 1e-9);
    assert!(report.render().contains(&format!(
        "smallest margin: 0.5000 ps (0.2383 %) at {CLOCK_FALL}[0,1] (non_unate) (index_1 0.0186, index_2 0.0234)"
    )));
}

#[test]
fn smallest_margin_last_in_library_order() {
    let dir = TempDir::new().unwrap();
    let corner = corner_with(
        &dir,
        &[
            (FALL_ROW, "\"0.166961, 0.21056, 0.415097\""),
            (GATE_ROW, "\"0.224801, 0.285115, 0.504317\""),
        ],
    );
    let report = check_all(&corner).unwrap();
    assert!(report.passed(), "{}", report.render());
    assert_eq!(report.least.name, format!("{GATE_RISE}[1,2] (non_unate)"));
    assert!((report.least.margin_ps() - 0.5).abs() < 1e-9);
}

// PAIRING

#[test]
fn table_missing_from_corner_fails() {
    let dir = TempDir::new().unwrap();
    let corner = without_tables(
        &dir,
        &corner(),
        "corner.lib",
        &["\"0.156056, 0.206154, 0.403099\""],
    );
    let message = error_of(check_all(&corner));
    assert!(
        message.contains("sg13g2_dlhq_1/Q/GATE/rising_edge/cell_fall (non_unate) is in"),
        "{message}"
    );
}

#[test]
fn table_missing_from_nominal_fails() {
    let dir = TempDir::new().unwrap();
    let nominal = without_tables(
        &dir,
        &nominal(),
        "nominal.lib",
        &["\"0.23634, 0.28485, 0.47048\""],
    );
    let message = error_of(check(&nominal, &corner(), &[]));
    assert!(
        message.contains(&format!("{RESET_FALL} (positive_unate) of")),
        "{message}"
    );
    assert!(message.contains("has no nominal counterpart"), "{message}");
}

#[test]
fn changed_index_fails() {
    let dir = TempDir::new().unwrap();
    let corner = corner_with(
        &dir,
        &[(
            "index_2 (\"0.001, 0.0234, 0.108\");\n          values ( \\\n            \"0.13784,",
            "index_2 (\"0.001, 0.0234, 0.12\");\n          values ( \\\n            \"0.13784,",
        )],
    );
    let message = error_of(check_all(&corner));
    assert!(
        message.contains(
            "sg13g2_dlhq_1/Q/D/combinational/cell_fall (positive_unate): index_1 (0.0186, 0.174) index_2 (0.001, 0.0234, 0.12) of"
        ),
        "{message}"
    );
    assert!(
        message.contains("index_2 (0.001, 0.0234, 0.108) of"),
        "{message}"
    );
}

#[test]
fn changed_timing_sense_fails() {
    let dir = TempDir::new().unwrap();
    let corner = corner_with(
        &dir,
        &[(
            "related_pin : \"RESET_B\";\n        timing_sense : positive_unate;",
            "related_pin : \"RESET_B\";\n        timing_sense : negative_unate;",
        )],
    );
    let message = error_of(check_all(&corner));
    assert!(
        message.contains(&format!("{RESET_FALL} (negative_unate) of")),
        "{message}"
    );
    assert!(
        message.contains(&format!("{RESET_FALL} (positive_unate) is in")),
        "{message}"
    );
}

#[test]
fn cell_without_delay_table_fails() {
    let dir = TempDir::new().unwrap();
    let corner = without_tables(
        &dir,
        &corner(),
        "corner.lib",
        &[
            "\"0.149427, 0.206327, 0.450258\"",
            "\"0.13784, 0.18629, 0.384355\"",
            "\"0.171656, 0.230752, 0.47499\"",
            "\"0.156056, 0.206154, 0.403099\"",
        ],
    );
    let message = error_of(check_all(&corner));
    assert!(message.contains("cell sg13g2_dlhq_1 of"), "{message}");
    assert!(
        message.contains("has no cell_rise or cell_fall table"),
        "{message}"
    );
}

// CELLS

#[test]
fn cell_filter_checks_only_the_named_cells() {
    let dir = TempDir::new().unwrap();
    let corner = corner_with(
        &dir,
        &[(
            "\"0.224801, 0.285115, 0.529008\"",
            "\"0.224801, 0.285115, 0.5\"",
        )],
    );
    assert!(!check_all(&corner).unwrap().passed());
    let report = check(&nominal(), &corner, &cells(&["sg13g2_dfrbp_1"])).unwrap();
    assert!(report.passed(), "{}", report.render());
    assert_eq!((report.tables, report.entries), (3, 18));
}

#[test]
fn cell_filter_naming_an_absent_cell_fails() {
    let message = error_of(check(
        &nominal(),
        &corner(),
        &cells(&["sg13g2_dfrbp_1", "sg13g2_dllrq_1"]),
    ));
    assert!(
        message.contains("cell sg13g2_dllrq_1 is not in"),
        "{message}"
    );
    assert!(message.contains("corner.lib"), "{message}");
}

#[test]
fn cell_of_one_library_only_fails() {
    let dir = TempDir::new().unwrap();
    let corner = corner_with(&dir, &[("cell (sg13g2_dlhq_1)", "cell (sg13g2_dlhq_2)")]);
    let message = error_of(check_all(&corner));
    assert!(message.contains("cell sg13g2_dlhq_1 is in"), "{message}");
    assert!(
        message.contains("cell sg13g2_dlhq_2 is not in"),
        "{message}"
    );

    let message = error_of(check(&nominal(), &corner, &cells(&["sg13g2_dlhq_1"])));
    assert!(
        message.contains("cell sg13g2_dlhq_1 is not in"),
        "{message}"
    );
}

// OPERATING POINT

#[test]
fn other_supply_fails() {
    let dir = TempDir::new().unwrap();
    let corner = corner_with(&dir, &[("nom_voltage : 1.2;", "nom_voltage : 1.08;")]);
    let message = error_of(check_all(&corner));
    assert!(message.contains("nom_voltage 1.08 of"), "{message}");
}

#[test]
fn other_temperature_fails() {
    let dir = TempDir::new().unwrap();
    let corner = corner_with(&dir, &[("nom_temperature : 25;", "nom_temperature : 125;")]);
    let message = error_of(check_all(&corner));
    assert!(message.contains("nom_temperature 125 of"), "{message}");
}

#[test]
fn other_time_unit_fails() {
    let dir = TempDir::new().unwrap();
    let corner = corner_with(&dir, &[("time_unit : \"1ns\";", "time_unit : \"1ps\";")]);
    let message = error_of(check_all(&corner));
    assert!(message.contains("time_unit is \"1ps\""), "{message}");
}

// INPUTS

#[test]
fn garbled_library_fails() {
    let message = error_of(check_all(&case("garbled.lib")));
    assert!(message.contains("is not closed"), "{message}");
    let message = error_of(check(&case("garbled.lib"), &corner(), &[]));
    assert!(message.contains("is not closed"), "{message}");
}

#[test]
fn missing_file_fails() {
    let message = error_of(check_all(&case("absent.lib")));
    assert!(message.contains("cannot read"), "{message}");
    let message = error_of(check(&case("absent.lib"), &corner(), &[]));
    assert!(message.contains("cannot read"), "{message}");
}
