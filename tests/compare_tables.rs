use anyhow::Result;
use kalvt::check::compare::{Report, compare, read_pending};
use kalvt::liberty::tables::read_tables;
use kalvt::liberty::interpolate::linear;
use std::path::{Path, PathBuf};
use std::process::Command;
use tempfile::TempDir;

const SETUP: &str = "sg13g2_dfrbp_1/D/CLK/setup_rising/rise_constraint";
const PULSE: &str = "sg13g2_dfrbp_1/CLK/CLK/min_pulse_width/rise_constraint";

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/searches")
        .join(name)
}

fn reference() -> PathBuf {
    case("reference_small.lib")
}

// Each edit must hit exactly one place of the reference text.
fn variant(dir: &TempDir, name: &str, edits: &[(&str, &str)]) -> PathBuf {
    let mut text = std::fs::read_to_string(reference()).unwrap();
    for (from, to) in edits {
        assert_eq!(text.matches(from).count(), 1, "edit {from:?}");
        text = text.replacen(from, to, 1);
    }
    let path = dir.path().join(name);
    std::fs::write(&path, text).unwrap();
    path
}

fn pending(dir: &TempDir, text: &str) -> PathBuf {
    let path = dir.path().join("pending");
    std::fs::write(&path, text).unwrap();
    path
}

fn check(reference: &Path, library: &Path, pending: &Path) -> Result<Report> {
    let reference = read_tables(reference)?;
    let library = read_tables(library)?;
    let keys = read_pending(pending)?;
    compare(&reference, &library, 2.0, &keys, "pending")
}

fn check_against_reference(library: &Path, dir: &TempDir) -> Result<Report> {
    check(&reference(), library, &pending(dir, "# SEARCHES\n"))
}

fn error_of(result: Result<Report>) -> String {
    match result {
        Ok(report) => panic!("expected a failure, got\n{}", report.render()),
        Err(error) => format!("{error:#}"),
    }
}

fn last_line(report: &Report) -> String {
    report.render().lines().last().unwrap().to_string()
}

fn setup_value(dir: &TempDir, from: &str, to: &str) -> Result<Report> {
    let library = variant(dir, "library.lib", &[(from, to)]);
    check_against_reference(&library, dir)
}

// INTERPOLATION

fn interpolate(index: &[f64], values: &[f64], at: f64) -> Option<f64> {
    linear(index, values, at).ok()
}

const INDEX: [f64; 4] = [0.02, 0.06, 0.12, 0.3];
const VALUES: [f64; 4] = [0.1, 0.13, 0.2, 0.5];

#[test]
fn interpolation_on_grid_points() {
    for (at, value) in INDEX.iter().zip(VALUES) {
        assert_eq!(interpolate(&INDEX, &VALUES, *at), Some(value));
    }
}

#[test]
fn interpolation_in_first_and_last_interval() {
    let first = interpolate(&INDEX, &VALUES, 0.05).unwrap();
    assert!((first - 0.1225).abs() < 1e-12, "{first}");

    let middle = interpolate(&INDEX, &VALUES, 0.08).unwrap();
    assert!((middle - (0.13 + 0.07 / 3.0)).abs() < 1e-12, "{middle}");

    let last = interpolate(&INDEX, &VALUES, 0.21).unwrap();
    assert!((last - 0.35).abs() < 1e-12, "{last}");
}

#[test]
fn interpolation_off_the_grid_is_refused() {
    assert_eq!(interpolate(&INDEX, &VALUES, 0.0199999), None);
    assert_eq!(interpolate(&INDEX, &VALUES, 0.3000001), None);
    assert_eq!(interpolate(&INDEX, &VALUES, f64::NAN), None);
    assert_eq!(interpolate(&INDEX, &VALUES[..3], 0.08), None);
    assert_eq!(interpolate(&[], &[], 0.08), None);
    assert_eq!(
        interpolate(&[0.02, 0.12, 0.06], &[0.1, 0.2, 0.13], 0.08),
        None
    );
}

// EQUAL AND NEAR LIBRARIES

#[test]
fn identical_libraries_pass() {
    let dir = TempDir::new().unwrap();
    let report = check_against_reference(&reference(), &dir).unwrap();

    let names: Vec<&str> = report
        .tables
        .iter()
        .map(|table| table.name.as_str())
        .collect();
    assert_eq!(names, [PULSE, SETUP]);
    assert_eq!(report.tables[0].count, 4);
    assert_eq!(report.tables[1].count, 6);
    assert_eq!(report.worst.difference_ps(), 0.0);
    assert!(report.misses.is_empty() && report.stale.is_empty());
    assert_eq!(last_line(&report), "compare-tables: PASS");
}

#[test]
fn tolerance_limit() {
    let dir = TempDir::new().unwrap();

    for to in ["0.1254", "0.1214"] {
        let report = setup_value(&dir, "0.1234", to).unwrap();
        assert!(report.misses.is_empty(), "{to}");
        assert!((report.worst.difference_ps() - 2.0).abs() < 1e-9);
        assert_eq!(last_line(&report), "compare-tables: PASS");
    }

    for (to, row) in [
        (
            "0.12541",
            "Searched value 0.12541 ns against the full-bracket reference 0.1234 ns, 2.010 ps apart.",
        ),
        (
            "0.12139",
            "Searched value 0.12139 ns against the full-bracket reference 0.1234 ns, 2.010 ps apart.",
        ),
    ] {
        let report = setup_value(&dir, "0.1234", to).unwrap();
        assert_eq!(report.misses.len(), 1, "{to}");
        assert!(!report.misses[0].listed);
        assert_eq!(
            report.misses[0].point.row(),
            format!("searches:{SETUP}[0,0]  {row}")
        );
        assert!(report.render().contains(&report.misses[0].point.row()));
        assert_eq!(
            last_line(&report),
            "compare-tables: FAIL (1 unlisted misses)"
        );
    }
}

#[test]
fn worst_miss_in_both_orders() {
    let dir = TempDir::new().unwrap();
    let cases = [
        (["0.0921", "0.1386"], "[1,2]", 9.0),
        (["0.0961", "0.1346"], "[0,1]", 9.0),
    ];
    for ([first, second], position, largest) in cases {
        let library = variant(
            &dir,
            "library.lib",
            &[("0.0871", first), ("0.1296", second)],
        );
        let report = check_against_reference(&library, &dir).unwrap();

        let setup = &report.tables[1];
        assert_eq!(setup.worst.position, position);
        assert!((setup.worst.difference_ps() - largest).abs() < 1e-9);
        assert_eq!(report.worst.key, format!("{SETUP}{position}"));

        let keys: Vec<&str> = report
            .misses
            .iter()
            .map(|miss| miss.point.key.as_str())
            .collect();
        assert_eq!(keys, [format!("{SETUP}[0,1]"), format!("{SETUP}[1,2]")]);
        assert_eq!(
            last_line(&report),
            "compare-tables: FAIL (2 unlisted misses)"
        );
    }
}

// PENDING LIST

#[test]
fn listed_miss_passes() {
    let dir = TempDir::new().unwrap();
    let library = variant(&dir, "library.lib", &[("0.1296", "0.1386")]);
    let list = pending(
        &dir,
        &format!(
            "# SEARCHES\n\nsearches:{SETUP}[1,2]  Searched value 0.1386 ns against the full-bracket reference 0.1296 ns, 9.000 ps apart.\nunbuilt:cell:sg13g2_dfrbp_2  Not characterised yet.\n"
        ),
    );
    let report = check(&reference(), &library, &list).unwrap();

    assert_eq!(report.misses.len(), 1);
    assert!(report.misses[0].listed);
    assert!(report.stale.is_empty());
    let text = report.render();
    assert!(
        text.contains("1 (1 listed on pending, 0 unlisted)"),
        "{text}"
    );
    assert!(
        text.contains(&format!("listed:\nsearches:{SETUP}[1,2]  ")),
        "{text}"
    );
    assert_eq!(last_line(&report), "compare-tables: PASS");
}

#[test]
fn stale_rows_are_noted() {
    let dir = TempDir::new().unwrap();
    let list = pending(
        &dir,
        &format!(
            "searches:{SETUP}[0,0]  Searched value 0.1264 ns against the full-bracket reference 0.1234 ns, 3.000 ps apart.\nsearches:{SETUP}[2,0]  Row that the table does not have.\n"
        ),
    );
    let report = check(&reference(), &reference(), &list).unwrap();

    assert_eq!(report.stale.len(), 2);
    assert_eq!(report.stale[0].now_ps, Some(0.0));
    assert_eq!(report.stale[1].now_ps, None);
    let text = report.render();
    assert!(
        text.contains(&format!(
            "stale pending row: searches:{SETUP}[0,0] (now 0.000 ps apart)"
        )),
        "{text}"
    );
    assert!(text.contains("no such value in the library"), "{text}");
    assert_eq!(last_line(&report), "compare-tables: PASS");
}

#[test]
fn garbled_pending_list_fails() {
    let dir = TempDir::new().unwrap();
    let error = error_of(check(
        &reference(),
        &reference(),
        &dir.path().join("absent"),
    ));
    assert!(error.contains("absent"), "{error}");

    let list = pending(&dir, &format!("searches:{SETUP}[0,0]\n"));
    let error = error_of(check(&reference(), &reference(), &list));
    assert!(error.contains("has no reason"), "{error}");

    let row = format!("searches:{SETUP}[0,0]  Reason.\n");
    let list = pending(&dir, &format!("{row}{row}"));
    let error = error_of(check(&reference(), &reference(), &list));
    assert!(error.contains("listed twice"), "{error}");
}

// TABLE PAIRING

#[test]
fn missing_table_fails_either_way() {
    let dir = TempDir::new().unwrap();
    let pulse_timing = concat!(
        "      timing () {\n",
        "        related_pin : \"CLK\";\n",
        "        timing_type : min_pulse_width;\n",
        "        rise_constraint (mpw_4) {\n",
        "          index_1 (\"0.02, 0.06, 0.12, 0.3\");\n",
        "          values ( \\\n",
        "            \"0.1, 0.13, 0.2, 0.5\" \\\n",
        "          );\n",
        "        }\n",
        "      }\n",
    );
    let library = variant(&dir, "library.lib", &[(pulse_timing, "")]);

    let error = error_of(check_against_reference(&library, &dir));
    assert!(error.contains(&format!("{PULSE} is in")), "{error}");
    assert!(
        error.contains("but not in") && error.contains("library.lib"),
        "{error}"
    );

    let error = error_of(check(&library, &reference(), &pending(&dir, "")));
    assert!(error.contains(&format!("{PULSE} is in")), "{error}");
    assert!(error.contains("reference_small.lib but not in"), "{error}");
}

#[test]
fn index_mismatch_fails() {
    let dir = TempDir::new().unwrap();
    let table_index_2 = "          index_2 (\"0.02, 0.3, 1.2\");";

    let library = variant(
        &dir,
        "library.lib",
        &[(
            table_index_2,
            "          index_2 (\"0.02, 0.3000000005, 1.2\");",
        )],
    );
    assert!(check_against_reference(&library, &dir).unwrap().passed());

    let library = variant(
        &dir,
        "library.lib",
        &[(
            table_index_2,
            "          index_2 (\"0.02, 0.300000002, 1.2\");",
        )],
    );
    let error = error_of(check_against_reference(&library, &dir));
    assert!(error.contains(&format!("{SETUP}: index_2")), "{error}");

    let library = variant(
        &dir,
        "library.lib",
        &[(
            "          index_1 (\"0.02, 0.5\");",
            "          index_1 (\"0.02, 0.6\");",
        )],
    );
    let error = error_of(check_against_reference(&library, &dir));
    assert!(error.contains(&format!("{SETUP}: index_1")), "{error}");
}

// PULSE TABLES

#[test]
fn moved_corner_point_uses_the_interpolated_reference() {
    let dir = TempDir::new().unwrap();
    let report = check_against_reference(&case("moved_corner_small.lib"), &dir).unwrap();
    let pulse = &report.tables[0];
    assert_eq!(pulse.interpolated, 1);
    assert_eq!(pulse.worst.position, "[1]");
    assert!((pulse.worst.reference - (0.13 + 0.07 / 3.0)).abs() < 1e-12);
    assert!(report.misses.is_empty());

    // the old value at the moved point is 23 ps below the interpolated reference
    let library = variant(
        &dir,
        "library.lib",
        &[(
            "\"0.02, 0.06, 0.12, 0.3\");\n          values",
            "\"0.02, 0.08, 0.12, 0.3\");\n          values",
        )],
    );
    let report = check_against_reference(&library, &dir).unwrap();
    assert_eq!(report.misses.len(), 1);
    let miss = &report.misses[0].point;
    assert_eq!(miss.key, format!("{PULSE}[1]"));
    assert!(miss.interpolated);
    assert_eq!(
        miss.row(),
        format!(
            "searches:{PULSE}[1]  Searched value 0.13 ns against the full-bracket reference 0.153333 ns, 23.333 ps apart."
        )
    );
}

#[test]
fn pulse_index_outside_the_reference_fails() {
    let dir = TempDir::new().unwrap();
    let table_index = "\"0.02, 0.06, 0.12, 0.3\");\n          values";

    let library = variant(
        &dir,
        "library.lib",
        &[(
            table_index,
            "\"0.019, 0.06, 0.12, 0.3\");\n          values",
        )],
    );
    let error = error_of(check_against_reference(&library, &dir));
    assert!(
        error.contains(&format!("{PULSE}: index point [0] 0.019 ns")),
        "{error}"
    );
    assert!(error.contains("lies outside 0.02 to 0.3 ns"), "{error}");

    let library = variant(
        &dir,
        "library.lib",
        &[(
            table_index,
            "\"0.02, 0.06, 0.12, 0.31\");\n          values",
        )],
    );
    let error = error_of(check_against_reference(&library, &dir));
    assert!(error.contains("index point [3] 0.31 ns"), "{error}");

    let library = variant(
        &dir,
        "library.lib",
        &[(table_index, "\"0.02, 0.07, 0.13, 0.3\");\n          values")],
    );
    let error = error_of(check_against_reference(&library, &dir));
    assert!(error.contains("2 index points"), "{error}");
}

// BROKEN INPUT

#[test]
fn missing_and_garbled_files_fail() {
    let dir = TempDir::new().unwrap();

    let error = error_of(check_against_reference(
        &dir.path().join("absent.lib"),
        &dir,
    ));
    assert!(error.contains("absent.lib"), "{error}");

    let library = variant(
        &dir,
        "library.lib",
        &[("    pin (D) {\n", "    pin (D) \n")],
    );
    let error = error_of(check_against_reference(&library, &dir));
    assert!(error.contains("library.lib"), "{error}");

    let library = variant(
        &dir,
        "library.lib",
        &[("time_unit : \"1ns\";", "time_unit : \"1ps\";")],
    );
    let error = error_of(check_against_reference(&library, &dir));
    assert!(error.contains("library.lib: time_unit"), "{error}");
}

#[test]
fn broken_tables_fail() {
    let dir = TempDir::new().unwrap();
    let cases = [
        (
            "values ( \\\n            \"0.1, 0.13, 0.2, 0.5\" \\\n          );",
            "",
            PULSE,
            "no values",
        ),
        (
            "\"0.1234, 0.0871, 0.0412\", \\\n",
            "",
            SETUP,
            "1 values rows, the index asks for 2",
        ),
        ("0.0871, 0.0412", "0.0871", SETUP, "row 1 has 2 entries"),
        ("0.1733", "0.17x3", SETUP, "\"0.17x3\" is not a number"),
        ("0.1733", "nan", SETUP, "\"nan\" is not a number"),
        (
            "\"0.1, 0.13, 0.2, 0.5\"",
            "\"0.1, 0.13, , 0.5\"",
            PULSE,
            "\"\" is not a number",
        ),
        (
            "timing_type : setup_rising;",
            "timing_type : non_seq_setup_rising;",
            "sg13g2_dfrbp_1/D",
            "non_seq_setup_rising, which is not compared",
        ),
    ];
    for (from, to, table, message) in cases {
        let library = variant(&dir, "library.lib", &[(from, to)]);
        let error = error_of(check_against_reference(&library, &dir));
        assert!(
            error.contains("library.lib") && error.contains(table) && error.contains(message),
            "{error}"
        );
    }
}

// COMMAND

#[test]
fn command_exit_status() {
    let dir = TempDir::new().unwrap();
    let list = pending(&dir, "# SEARCHES\n");
    let run = |library: &Path| {
        Command::new(env!("CARGO_BIN_EXE_kalvt"))
            .arg("compare-tables")
            .arg("--reference")
            .arg(reference())
            .arg("--library")
            .arg(library)
            .args(["--tolerance-ps", "2"])
            .arg("--pending")
            .arg(&list)
            .output()
            .unwrap()
    };

    let output = run(&reference());
    let stdout = String::from_utf8(output.stdout).unwrap();
    assert!(output.status.success(), "{stdout}");
    assert_eq!(stdout.lines().last(), Some("compare-tables: PASS"));

    let library = variant(&dir, "library.lib", &[("0.1234", "0.12541")]);
    let output = run(&library);
    let stdout = String::from_utf8(output.stdout).unwrap();
    assert!(!output.status.success(), "{stdout}");
    assert_eq!(
        stdout.lines().last(),
        Some("compare-tables: FAIL (1 unlisted misses)")
    );

    let output = run(&dir.path().join("absent.lib"));
    assert!(!output.status.success());
    assert!(
        String::from_utf8(output.stderr)
            .unwrap()
            .contains("absent.lib")
    );
}

#[test]
fn point_below_the_knee_is_reported_and_not_compared() {
    let dir = TempDir::new().unwrap();
    let table_index = "\"0.02, 0.06, 0.12, 0.3\");\n          values ( \\\n            \"0.1, 0.13, 0.2, 0.5\"";
    let library = variant(
        &dir,
        "library.lib",
        &[(table_index, "\"0.02, 0.04, 0.06, 0.12, 0.3\");\n          values ( \\\n            \"0.1, 0.111, 0.13, 0.2, 0.5\"")],
    );
    let report = check_against_reference(&library, &dir).unwrap();
    let pulse = report.tables.iter().find(|table| table.name == PULSE).unwrap();
    assert_eq!((pulse.count, pulse.interpolated), (4, 0));
    assert_eq!(report.uncompared, vec![format!("{PULSE}[1] at 0.04 ns")]);
    assert!(report.render().contains(&format!(
        "not compared, the reference has no point there: {PULSE}[1] at 0.04 ns (check-unseen holds it"
    )));
    assert!(report.passed());

    // with the knee moved as well, the knee is compared against the interpolated reference
    let library = variant(
        &dir,
        "library.lib",
        &[(table_index, "\"0.02, 0.04, 0.08, 0.12, 0.3\");\n          values ( \\\n            \"0.1, 0.111, 0.1533, 0.2, 0.5\"")],
    );
    let report = check_against_reference(&library, &dir).unwrap();
    let pulse = report.tables.iter().find(|table| table.name == PULSE).unwrap();
    assert_eq!((pulse.count, pulse.interpolated), (4, 1));
    assert_eq!(report.uncompared.len(), 1);

    // two points more than the reference cannot be paired
    let library = variant(
        &dir,
        "library.lib",
        &[(table_index, "\"0.02, 0.03, 0.04, 0.06, 0.12, 0.3\");\n          values ( \\\n            \"0.1, 0.105, 0.111, 0.13, 0.2, 0.5\"")],
    );
    let error = error_of(check_against_reference(&library, &dir));
    assert!(error.contains("6 index points"), "{error}");
}

// TIMING TYPES

// Two moved pulse-width index points cannot be compared; the setup table alone can.
#[test]
fn a_timing_type_filter_leaves_other_tables_out() {
    let dir = TempDir::new().unwrap();
    let moved = variant(&dir, "moved.lib", &[("rise_constraint (mpw_4) {\n          index_1 (\"0.02, 0.06, 0.12, 0.3\");", "rise_constraint (mpw_4) {\n          index_1 (\"0.02, 0.07, 0.13, 0.3\");")]);
    let list = pending(&dir, "");
    let whole = kalvt::check::compare::run(&reference(), &moved, 2.0, &list, &[]);
    assert!(format!("{:#}", whole.unwrap_err()).contains("only one may move"));
    kalvt::check::compare::run(&reference(), &moved, 2.0, &list, &["setup_rising".to_string()]).unwrap();
    // a filter that leaves no table fails
    let none = kalvt::check::compare::run(&reference(), &moved, 2.0, &list, &["hold_rising".to_string()]);
    assert!(format!("{:#}", none.unwrap_err()).contains("no constraint or pulse-width table"));
}

#[test]
fn a_filter_keeps_only_the_named_types() {
    let set = read_tables(&reference()).unwrap();
    let count = set.tables.len();
    let kept = kalvt::check::compare::of_timing_types(set, &["min_pulse_width".to_string()]).unwrap();
    assert!(kept.tables.iter().all(|table| table.name.contains("/min_pulse_width/")));
    assert!(!kept.tables.is_empty() && kept.tables.len() < count);
    let mut garbled = read_tables(&reference()).unwrap();
    garbled.tables[0].name = "sg13g2_dfrbp_1/CLK".to_string();
    let message = format!("{:#}", kalvt::check::compare::of_timing_types(garbled, &["setup_rising".to_string()]).unwrap_err());
    assert!(message.contains("has no timing type"), "{message}");
}
