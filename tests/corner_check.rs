use anyhow::Result;
use kalvt::check::corner::{Report, check, check_point, run};
use kalvt::config::{Config, Setting, point_name};
use kalvt::flow::{Reference, ReferencePoint, reference_of, reference_points};
use std::path::{Path, PathBuf};
use std::process::Command;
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

// SAME-POINT NOMINAL
// At 1.32 V and -40 C the yield tables are slower than the nominal devices at that point but
// faster than the nominal library of 1.20 V and 25 C.

const COLD_CLOCK_FALL_ROW: &str = "\"0.137703, 0.181739, 0.342356\"";
const COLD_CLOCK_RISE_ROW: &str = "\"0.156048, 0.206819, 0.409666\"";
const COLD_RESET_ROW: &str = "\"0.269907, 0.314569, 0.482428\"";

fn cold_nominal() -> PathBuf {
    case("nominal_1p32V_m40C.lib")
}

fn cold_yield() -> PathBuf {
    case("yield_1p32V_m40C.lib")
}

#[test]
fn yield_table_slower_than_its_same_point_nominal_passes() {
    let report = check(&cold_nominal(), &cold_yield(), &[]).unwrap();
    assert!(report.passed(), "{}", report.render());
    assert_eq!((report.tables, report.entries), (3, 18));
    assert_eq!(report.least.name, format!("{CLOCK_FALL}[0,0] (non_unate)"));
    assert!((report.least.margin_ps() - 14.629).abs() < 1e-9, "{}", report.render());
    run(&cold_nominal(), &cold_yield(), &[]).unwrap();

    // the same tables against the values of the 1.20 V nominal library fail on every entry
    let dir = TempDir::new().unwrap();
    let warm = variant(
        &dir,
        &nominal(),
        "nominal.lib",
        &[("nom_temperature : 25;", "nom_temperature : -40;"), ("nom_voltage : 1.2;", "nom_voltage : 1.32;")],
    );
    let report = check(&warm, &cold_yield(), &cells(&["sg13g2_dfrbp_1"])).unwrap();
    assert!(report.render().ends_with("check-corner: FAIL (18 of 18 entries not slower than nominal)\n"), "{}", report.render());
}

#[test]
fn entry_faster_than_its_same_point_nominal_fails() {
    let dir = TempDir::new().unwrap();
    let corner = variant(&dir, &cold_yield(), "yield.lib", &[(COLD_CLOCK_FALL_ROW, "\"0.137703, 0.162431, 0.342356\"")]);
    let report = check(&cold_nominal(), &corner, &[]).unwrap();
    assert_eq!(report.failures.len(), 1, "{}", report.render());
    assert_eq!(
        report.failures[0].row(),
        format!(
            "{CLOCK_FALL}[0,1] (non_unate) at index_1 0.0186, index_2 0.0234: corner 162.4310 ps, nominal 162.4320 ps, faster than nominal by 0.0010 ps"
        )
    );
    assert!(run(&cold_nominal(), &corner, &[]).is_err());
}

#[test]
fn reference_at_another_supply_or_temperature_fails() {
    let message = error_of(check(&nominal(), &cold_yield(), &[]));
    assert!(message.contains("nom_voltage 1.32 of"), "{message}");
    assert!(message.contains("differs from 1.2 of"), "{message}");

    let dir = TempDir::new().unwrap();
    let hot = variant(&dir, &cold_nominal(), "nominal.lib", &[("nom_temperature : -40;", "nom_temperature : 125;")]);
    let message = error_of(check(&hot, &cold_yield(), &[]));
    assert!(message.contains("nom_temperature -40 of"), "{message}");
}

// POINT FORM
// The libraries of a run under build/lib, as characterise writes them for the points of
// tests/cases/corner/points.toml.

const NOMINAL_FILE: &str = "corner_check_nominal_1p20V_25C.lib";
const YIELD_FILE: &str = "corner_check_yield_1p20V_25C.lib";
const COLD_YIELD_FILE: &str = "corner_check_yield_1p32V_m40C.lib";
const COLD_NOMINAL_FILE: &str = "delay/corner_check_nominal_1p32V_m40C.lib";

fn points() -> Config {
    Config::read(&case("points.toml")).unwrap()
}

// A working folder whose build/lib holds each file at its place.
fn run_folder(files: &[(&Path, &str)]) -> TempDir {
    let dir = TempDir::new().unwrap();
    for (from, place) in files {
        let path = dir.path().join("build/lib").join(place);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::copy(from, path).unwrap();
    }
    dir
}

fn whole_run(cold_yield: &Path) -> TempDir {
    run_folder(&[
        (&nominal(), NOMINAL_FILE),
        (&corner(), YIELD_FILE),
        (cold_yield, COLD_YIELD_FILE),
        (&cold_nominal(), COLD_NOMINAL_FILE),
    ])
}

fn check_point_in(dir: &TempDir, point: &str) -> Result<Report> {
    check_point(&points(), point, &[], &dir.path().join("build"))
}

#[test]
fn point_form_takes_the_same_point_nominal() {
    let dir = whole_run(&cold_yield());
    let report = check_point_in(&dir, "yield_1p32V_m40C").unwrap();
    assert!(report.passed(), "{}", report.render());
    assert!(report.nominal.ends_with("build/lib/delay/corner_check_nominal_1p32V_m40C.lib"), "{}", report.nominal);
    assert!(report.corner.ends_with("build/lib/corner_check_yield_1p32V_m40C.lib"), "{}", report.corner);
    assert_eq!(report.entries, 18);

    // at the nominal point's supply and temperature, the nominal point's own library
    let report = check_point_in(&dir, "yield_1p20V_25C").unwrap();
    assert!(report.passed(), "{}", report.render());
    assert!(report.nominal.ends_with("build/lib/corner_check_nominal_1p20V_25C.lib"), "{}", report.nominal);
    assert_eq!(report.entries, 42);
}

#[test]
fn point_form_fails_on_an_entry_faster_than_its_same_point_nominal() {
    let scratch = TempDir::new().unwrap();
    let corner = variant(&scratch, &cold_yield(), "yield.lib", &[(COLD_CLOCK_FALL_ROW, "\"0.137703, 0.162431, 0.342356\"")]);
    let dir = whole_run(&corner);
    let report = check_point_in(&dir, "yield_1p32V_m40C").unwrap();
    assert_eq!(report.failures.len(), 1, "{}", report.render());
    assert_eq!(report.failures[0].name, format!("{CLOCK_FALL}[0,1] (non_unate)"));
}

#[test]
fn point_form_fails_without_the_same_point_nominal() {
    let dir = run_folder(&[(&nominal(), NOMINAL_FILE), (&cold_yield(), COLD_YIELD_FILE)]);
    let message = error_of(check_point_in(&dir, "yield_1p32V_m40C"));
    assert!(message.contains("build/lib/delay/corner_check_nominal_1p32V_m40C.lib is missing"), "{message}");
    assert!(message.contains("point yield_1p32V_m40C has no same-point nominal"), "{message}");

    let dir = run_folder(&[(&corner(), YIELD_FILE)]);
    let message = error_of(check_point_in(&dir, "yield_1p20V_25C"));
    assert!(message.contains("build/lib/corner_check_nominal_1p20V_25C.lib is missing"), "{message}");

    let dir = run_folder(&[(&cold_nominal(), COLD_NOMINAL_FILE)]);
    let message = error_of(check_point_in(&dir, "yield_1p32V_m40C"));
    assert!(message.contains("build/lib/corner_check_yield_1p32V_m40C.lib is missing"), "{message}");
    assert!(message.contains("has no library to check"), "{message}");
}

#[test]
fn point_form_fails_on_a_library_off_the_point() {
    // the 1.20 V nominal in the reference's place
    let dir = run_folder(&[(&nominal(), COLD_NOMINAL_FILE), (&cold_yield(), COLD_YIELD_FILE)]);
    let message = error_of(check_point_in(&dir, "yield_1p32V_m40C"));
    assert!(message.contains("nom_voltage 1.2 of"), "{message}");
    assert!(message.contains("corner_check_nominal_1p32V_m40C.lib is not the 1.32 of point yield_1p32V_m40C"), "{message}");

    // a reference at the point's supply but another temperature
    let scratch = TempDir::new().unwrap();
    let hot = variant(&scratch, &cold_nominal(), "nominal.lib", &[("nom_temperature : -40;", "nom_temperature : 125;")]);
    let dir = run_folder(&[(&hot, COLD_NOMINAL_FILE), (&cold_yield(), COLD_YIELD_FILE)]);
    let message = error_of(check_point_in(&dir, "yield_1p32V_m40C"));
    assert!(message.contains("nom_temperature 125 of"), "{message}");

    // a library of 1.20 V in the yield point's place, with its own nominal beside it
    let dir = run_folder(&[(&corner(), COLD_YIELD_FILE), (&nominal(), COLD_NOMINAL_FILE)]);
    let message = error_of(check_point_in(&dir, "yield_1p32V_m40C"));
    assert!(message.contains("corner_check_yield_1p32V_m40C.lib is not the 1.32 of point yield_1p32V_m40C"), "{message}");
}

#[test]
fn point_form_refuses_a_point_that_is_not_a_yield_point() {
    let dir = whole_run(&cold_yield());
    let message = error_of(check_point_in(&dir, "nominal_1p20V_25C"));
    assert!(message.contains("point nominal_1p20V_25C is not a yield point"), "{message}");
    let message = error_of(check_point_in(&dir, "yield_nokit"));
    assert!(message.contains("no point yield_nokit"), "{message}");
}

#[test]
fn point_form_smallest_margin_first_in_library_order() {
    let scratch = TempDir::new().unwrap();
    let corner = variant(
        &scratch,
        &cold_yield(),
        "yield.lib",
        &[
            (COLD_CLOCK_RISE_ROW, "\"0.156048, 0.185736, 0.409666\""),
            (COLD_RESET_ROW, "\"0.269907, 0.314569, 0.433553\""),
        ],
    );
    let report = check_point_in(&whole_run(&corner), "yield_1p32V_m40C").unwrap();
    assert!(report.passed(), "{}", report.render());
    assert_eq!(report.least.name, format!("{CLOCK_RISE}[0,1] (non_unate)"));
    assert!((report.least.margin_ps() - 0.5).abs() < 1e-9, "{}", report.render());
}

#[test]
fn point_form_smallest_margin_last_in_library_order() {
    let scratch = TempDir::new().unwrap();
    let corner = variant(
        &scratch,
        &cold_yield(),
        "yield.lib",
        &[
            (COLD_CLOCK_RISE_ROW, "\"0.156048, 0.185936, 0.409666\""),
            (COLD_RESET_ROW, "\"0.269907, 0.314569, 0.433353\""),
        ],
    );
    let report = check_point_in(&whole_run(&corner), "yield_1p32V_m40C").unwrap();
    assert!(report.passed(), "{}", report.render());
    assert_eq!(report.least.name, format!("{RESET_FALL}[1,2] (positive_unate)"));
    assert!((report.least.margin_ps() - 0.5).abs() < 1e-9, "{}", report.render());
}

#[test]
fn point_form_on_the_command_line() {
    let dir = whole_run(&cold_yield());
    let config = case("points.toml");
    let kalvt = |arguments: &[&str]| {
        Command::new(env!("CARGO_BIN_EXE_kalvt")).args(arguments).current_dir(dir.path()).output().unwrap()
    };
    let output = kalvt(&["check-corner", "--config", config.to_str().unwrap(), "--point", "yield_1p32V_m40C"]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{stdout}\n{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("against build/lib/delay/corner_check_nominal_1p32V_m40C.lib"), "{stdout}");
    assert!(stdout.ends_with("check-corner: PASS\n"), "{stdout}");

    std::fs::remove_file(dir.path().join("build/lib").join(COLD_NOMINAL_FILE)).unwrap();
    let output = kalvt(&["check-corner", "--config", config.to_str().unwrap(), "--point", "yield_1p32V_m40C"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("corner_check_nominal_1p32V_m40C.lib is missing"), "{stderr}");

    // one form or the other, whole
    for arguments in [
        vec!["check-corner", "--nominal", "a.lib", "--point", "yield_1p32V_m40C"],
        vec!["check-corner", "--point", "yield_1p32V_m40C"],
        vec!["check-corner", "--nominal", "a.lib"],
        vec!["check-corner"],
    ] {
        let output = kalvt(&arguments);
        assert!(!output.status.success(), "{arguments:?} passed");
    }
}

// REFERENCE POINTS

fn points_with(extra: &str) -> Result<Config> {
    let text = std::fs::read_to_string(case("points.toml")).unwrap();
    let dir = TempDir::new().unwrap();
    let path = dir.path().join("points.toml");
    std::fs::write(&path, format!("{text}{extra}")).unwrap();
    Config::read(&path)
}

fn fixed_point(name: &str, vdd: f64, temperature: f64) -> String {
    format!("\n[[point]]\nname = \"{name}\"\nprocess = \"tt\"\nvdd = {vdd}\ntemperature = {temperature}\ndl = 0.0\ndvt = 0.0\n")
}

fn yield_point(name: &str, vdd: f64, temperature: f64, cells: &str) -> String {
    format!("\n[[point]]\nname = \"{name}\"\nprocess = \"tt\"\nvdd = {vdd}\ntemperature = {temperature}\nsetting = \"yield\"\n{cells}")
}

fn planned(config: &Config, only: &[&str]) -> Result<Vec<ReferencePoint>> {
    let only: Vec<String> = only.iter().map(|name| name.to_string()).collect();
    reference_points(config, &config.run_order(&only).unwrap())
}

#[test]
fn reference_point_for_each_yield_point_off_the_nominal_point() {
    let config = points();
    let references = planned(&config, &[]).unwrap();
    let names: Vec<&str> = references.iter().map(|reference| reference.point.name.as_str()).collect();
    assert_eq!(names, ["nominal_1p32V_m40C", "nominal_1p32V_125C"]);
    let cold = &references[0];
    assert_eq!(cold.of, ["yield_1p32V_m40C"]);
    assert_eq!(cold.point.setting, Setting::Fixed { dl: 0.0, dvt: 0.0 });
    assert_eq!((cold.point.process.as_str(), cold.point.vdd, cold.point.temperature), ("tt", 1.32, -40.0));
    assert_eq!(cold.point.cells, Some(cells(&["sg13g2_dfrbp_1"])));
    assert_eq!(references[1].of, ["yield_1p32V_125C"]);
    assert_eq!(references[1].point.temperature, 125.0);
}

#[test]
fn no_reference_point_at_the_nominal_supply_and_temperature() {
    let config = points();
    match reference_of(&config, config.point("yield_1p20V_25C").unwrap()).unwrap() {
        Reference::Nominal(name) => assert_eq!(name, "nominal_1p20V_25C"),
        Reference::Point(point) => panic!("a reference point {}", point.name),
    }
    // the delay view of the planted fault's build
    assert!(planned(&config, &["yield_1p20V_25C"]).unwrap().is_empty());
    let names: Vec<String> =
        planned(&config, &["yield_1p32V_125C"]).unwrap().into_iter().map(|reference| reference.point.name).collect();
    assert_eq!(names, ["nominal_1p32V_125C"]);
    let message = format!("{:#}", reference_of(&config, config.point("nominal_1p20V_25C").unwrap()).unwrap_err());
    assert!(message.contains("is not a yield point"), "{message}");
}

#[test]
fn reference_name_of_a_configured_point_fails() {
    let config = points_with(&fixed_point("nominal_1p32V_m40C", 1.32, -40.0)).unwrap();
    let message = format!("{:#}", planned(&config, &[]).unwrap_err());
    assert!(
        message.contains("point nominal_1p32V_m40C of the configuration has the name of the same-point nominal of yield_1p32V_m40C"),
        "{message}"
    );
    // the clash holds for a run without the configured point too
    assert!(planned(&config, &["yield_1p32V_m40C"]).is_err());
    assert!(planned(&config, &["yield_1p20V_25C"]).unwrap().is_empty());
}

#[test]
fn yield_points_of_one_supply_and_temperature_share_a_reference_point() {
    let config = points_with(&yield_point("late_1p32V_m40C", 1.32, -40.0, "cells = [\"sg13g2_dlhq_1\"]\n")).unwrap();
    let references = planned(&config, &[]).unwrap();
    assert_eq!(references.len(), 2);
    assert_eq!(references[0].of, ["yield_1p32V_m40C", "late_1p32V_m40C"]);
    assert_eq!(references[0].point.cells, Some(cells(&["sg13g2_dfrbp_1", "sg13g2_dlhq_1"])));

    let config = points_with(&yield_point("late_1p32V_m40C", 1.32, -40.0, "")).unwrap();
    assert_eq!(planned(&config, &[]).unwrap()[0].point.cells, None);
}

#[test]
fn without_a_nominal_point_every_yield_point_has_a_reference_point() {
    let text = std::fs::read_to_string(case("points.toml")).unwrap();
    let dir = TempDir::new().unwrap();
    let path = dir.path().join("points.toml");
    std::fs::write(&path, text.replace("dl = 0.0\ndvt = 0.0\n", "dl = 0.0\ndvt = 0.001\n").replace("\"nominal_1p20V_25C\"", "\"shifted_1p20V_25C\"")).unwrap();
    let config = Config::read(&path).unwrap();
    assert!(config.nominal_point().is_none());
    let names: Vec<String> = planned(&config, &[]).unwrap().into_iter().map(|reference| reference.point.name).collect();
    assert_eq!(names, ["nominal_1p20V_25C", "nominal_1p32V_m40C", "nominal_1p32V_125C"]);
}

#[test]
fn reference_names_spell_the_supply_and_temperature() {
    assert_eq!(point_name("nominal", 1.2, 25.0), "nominal_1p20V_25C");
    assert_eq!(point_name("nominal", 1.32, -40.0), "nominal_1p32V_m40C");
    assert_eq!(point_name("nominal", 1.08, 125.0), "nominal_1p08V_125C");
    assert_eq!(point_name("nominal", 1.325, -12.5), "nominal_1p325V_m12p5C");
}

// Before ngspice first starts, with a stand-in for it that records every call.
#[test]
fn reference_name_clash_fails_before_any_session() {
    let dir = TempDir::new().unwrap();
    let ci = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml")).unwrap();
    std::fs::write(dir.path().join("run.toml"), format!("{ci}{}", fixed_point("nominal_1p32V_125C", 1.32, 125.0))).unwrap();
    let bin = dir.path().join("bin");
    std::fs::create_dir(&bin).unwrap();
    let script = bin.join("ngspice");
    std::fs::write(&script, "#!/bin/sh\necho \"$*\" >> \"$(dirname \"$0\")/calls\"\nexit 1\n").unwrap();
    std::fs::set_permissions(&script, std::os::unix::fs::PermissionsExt::from_mode(0o755)).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_kalvt"))
        .args(["characterise", "--config", "run.toml", "--cell", "sg13g2_dfrbp_1", "--delay-only"])
        .current_dir(dir.path())
        .env("PATH", format!("{}:{}", bin.display(), std::env::var("PATH").unwrap()))
        .env("KALVT_JOBS", "1")
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{stderr}");
    assert!(stderr.contains("point nominal_1p32V_125C of the configuration has the name of the same-point nominal of yield_1p32V_125C"), "{stderr}");
    assert!(!bin.join("calls").exists(), "kalvt called ngspice before it failed");
}
