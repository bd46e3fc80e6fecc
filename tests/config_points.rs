use std::path::Path;

use kalvt::config::{Config, Setting};
use kalvt::flow::resolved_point;
use kalvt::variation::{PointSetting, setting_path, write_json};
use kalvt::yield_model::bounds::{Bound, Spread, Triplet};

const CI: &str = include_str!("../configs/ci.toml");

fn read(text: &str) -> anyhow::Result<Config> {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("config.toml");
    std::fs::write(&path, text).unwrap();
    Config::read(&path)
}

fn error(text: &str) -> String {
    format!("{:#}", read(text).expect_err("the configuration must be refused"))
}

fn yield_point(extra: &str) -> String {
    format!("{CI}\n[[point]]\nname = \"yield_1p08V_125C\"\nprocess = \"tt\"\nvdd = 1.08\ntemperature = 125\n{extra}")
}

// POINT SETTINGS

#[test]
fn ci_has_a_fixed_and_a_yield_point() {
    let config = read(CI).unwrap();
    assert_eq!(config.points[0].setting, Setting::Fixed { dl: 0.0, dvt: 0.0 });
    assert_eq!(config.point("yield_1p20V_25C").unwrap().setting, Setting::Yield);
    assert!(config.point("nokit_point").is_err());
}

#[test]
fn yield_point_takes_no_device_values() {
    let message = error(&yield_point("setting = \"yield\"\ndl = 0.0\n"));
    assert!(message.contains("takes no dl or dvt"), "{message}");
}

#[test]
fn point_needs_a_setting() {
    let message = error(&yield_point("dl = 0.0\n"));
    assert!(message.contains("needs dl and dvt"), "{message}");
    let message = error(&yield_point("setting = \"slow\"\n"));
    assert!(message.contains("is not \"yield\""), "{message}");
}

#[test]
fn yield_point_needs_a_variation_input() {
    let text = CI.replace("[yield]\n", "[unused]\n");
    assert!(read(&text).is_err());
    let without = text
        .lines()
        .filter(|line| !line.starts_with("[unused]") && !line.starts_with("variation") && !line.starts_with("quadrature"))
        .collect::<Vec<_>>()
        .join("\n");
    let message = error(&without);
    assert!(message.contains("needs [yield]"), "{message}");
}

#[test]
fn unresolved_yield_point_has_no_devices() {
    let config = read(CI).unwrap();
    let message = format!("{:#}", config.point("yield_1p20V_25C").unwrap().devices().unwrap_err());
    assert!(message.contains("not found yet"), "{message}");
}

#[test]
fn reference_must_name_a_configured_cell() {
    let good = format!("{CI}\n[[reference]]\ncell = \"sg13g2_dlhq_1\"\nrelated = \"D\"\nslew = 0.1\nload = 0.01\n");
    assert_eq!(read(&good).unwrap().references.len(), 1);
    let message = error(&good.replace("cell = \"sg13g2_dlhq_1\"", "cell = \"sg13g2_inv_1\""));
    assert!(message.contains("not in library.cells"), "{message}");
    let twice = format!("{good}\n[[reference]]\ncell = \"sg13g2_dlhq_1\"\nrelated = \"D\"\nslew = 0.2\nload = 0.02\n");
    assert!(error(&twice).contains("listed twice"));
    assert!(error(&good.replace("slew = 0.1", "slew = 0.0")).contains("positive"));
}

// RESOLVED POINT

fn setting(point: &str) -> PointSetting {
    let triplet = Triplet { dd: 1.0, wds: Spread::single(1.0), wdr: Spread::single(1.0) };
    PointSetting {
        point: point.to_string(),
        variation: "configs/variation/sg13g2_paper_split.toml".to_string(),
        sigma_length: 3.0,
        sigma_threshold: 30.0,
        arcs: vec![kalvt::variation::ArcSetting {
            arc: "sg13g2_dlhq_1 GATE->Q fall".to_string(),
            alpha: 1.0,
            beta: 1.0,
            bound: Bound::FreeGeneral,
            stage: triplet,
            path: triplet,
            tau: 10.0,
            k: 2.5,
        }],
        k: 2.5,
        arc: "sg13g2_dlhq_1 GATE->Q fall".to_string(),
        dl: 7.5e-9,
        dvt: 0.075,
    }
}

#[test]
fn yield_point_reads_its_setting() {
    let config = read(CI).unwrap();
    let build = tempfile::tempdir().unwrap();
    assert!(resolved_point(&config, "yield_1p20V_25C", build.path()).is_err());

    write_json(&setting_path(build.path(), "yield_1p20V_25C"), &setting("yield_1p20V_25C")).unwrap();
    let point = resolved_point(&config, "yield_1p20V_25C", build.path()).unwrap();
    assert_eq!(point.devices().unwrap(), (7.5e-9, 0.075));
    assert!(point.is_yield());

    let nominal = resolved_point(&config, "nominal_1p20V_25C", Path::new("nokit")).unwrap();
    assert_eq!(nominal.devices().unwrap(), (0.0, 0.0));
}

#[test]
fn setting_of_another_point_is_refused() {
    let config = read(CI).unwrap();
    let build = tempfile::tempdir().unwrap();
    write_json(&setting_path(build.path(), "yield_1p20V_25C"), &setting("yield_1p32V_125C")).unwrap();
    let message = format!("{:#}", resolved_point(&config, "yield_1p20V_25C", build.path()).unwrap_err());
    assert!(message.contains("not yield_1p20V_25C"), "{message}");

    std::fs::write(setting_path(build.path(), "yield_1p20V_25C"), "{ garbled").unwrap();
    assert!(resolved_point(&config, "yield_1p20V_25C", build.path()).is_err());
}

// CELLS OF A POINT

#[test]
fn a_point_builds_the_cells_it_lists() {
    let config = read(CI).unwrap();
    let cold = config.point("yield_1p32V_m40C").unwrap();
    assert!(cold.builds("sg13g2_dfrbp_1"));
    assert!(!cold.builds("sg13g2_dlhq_1"));
    let nominal = config.point("nominal_1p20V_25C").unwrap();
    assert!(nominal.builds("sg13g2_dfrbp_1") && nominal.builds("sg13g2_dlhq_1"));
}

#[test]
fn a_point_lists_only_cells_of_the_library() {
    let message = error(&yield_point("setting = \"yield\"\ncells = [\"sg13g2_nokit_1\"]\n"));
    assert!(message.contains("cell sg13g2_nokit_1 is not in library.cells"), "{message}");
    let message = error(&yield_point("setting = \"yield\"\ncells = []\n"));
    assert!(message.contains("lists no cell"), "{message}");
}

#[test]
fn main_job_holds_the_nominal_and_nine_yield_points() {
    let config = read(include_str!("../configs/main.toml")).unwrap();
    let names: Vec<&str> = config.points.iter().map(|point| point.name.as_str()).collect();
    assert_eq!(names.len(), 10);
    assert_eq!(names[0], "nominal_1p20V_25C");
    for (vdd, supply) in [(1.08, "1p08V"), (1.2, "1p20V"), (1.32, "1p32V")] {
        for (temperature, name) in [(-40.0, "m40C"), (25.0, "25C"), (125.0, "125C")] {
            let point = config.point(&format!("yield_{supply}_{name}")).unwrap();
            assert_eq!((point.vdd, point.temperature, &point.setting), (vdd, temperature, &Setting::Yield));
            assert!(point.cells.is_none());
            assert_eq!(point.bracket, if vdd == 1.08 { 2.0 } else { 1.0 }, "{}", point.name);
        }
    }
}

#[test]
fn a_point_bracket_lies_between_1_and_5_ns() {
    let config = read(&yield_point("setting = \"yield\"\nbracket = 2.0\n")).unwrap();
    assert_eq!(config.point("yield_1p08V_125C").unwrap().bracket, 2.0);
    assert_eq!(config.point("yield_1p20V_25C").unwrap().bracket, 1.0);
    for (bracket, passes) in [(0.999, false), (1.0, true), (5.0, true), (5.001, false)] {
        let text = yield_point(&format!("setting = \"yield\"\nbracket = {bracket}\n"));
        assert_eq!(read(&text).is_ok(), passes, "{bracket} ns");
    }
    assert!(error(&yield_point("setting = \"yield\"\nbracket = \"wide\"\n")).contains("bracket"));
}

// the search of a point runs within its own bracket
#[test]
fn a_point_bracket_reaches_the_searches() {
    let root = std::path::PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"));
    let header = kalvt::liberty::header::read_header(&root.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")).unwrap();
    let config = read(&CI.replace("dvt = 0.0\n", "dvt = 0.0\nbracket = 2.0\n")).unwrap();
    let wide = kalvt::measure::Point::new(&header, &config.points[0], &config.grid).unwrap();
    assert_eq!(wide.bracket, 2e-9);
}
