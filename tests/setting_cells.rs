use std::path::Path;

use kalvt::config::Config;
use kalvt::variation::setting::{setting_of, stored_setting};
use kalvt::variation::{ArcSensitivity, Delays, PointSensitivity, YieldInput, parse_yield_input, read_yield_input, sensitivity_path, write_json};

const CI: &str = include_str!("../configs/ci.toml");
const VARIATION: &str = include_str!("../configs/variation/sg13g2_paper_split.toml");
const POINT: &str = "yield_1p20V_25C";
const BOTH: &str = "cells = [\"sg13g2_dfrbp_1\", \"sg13g2_dlhq_1\"]";

fn config(cells: &str) -> Config {
    assert!(CI.contains(BOTH), "configs/ci.toml no longer lists both cells as this test expects");
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("config.toml");
    // the 1.32 V points build sg13g2_dfrbp_1 alone, which a configuration of the latch lacks
    let shared = &CI[..CI.find("[[point]]\nname = \"yield_1p32V_m40C\"").unwrap_or(CI.len())];
    std::fs::write(&path, shared.replace(BOTH, cells)).unwrap();
    Config::read(&path).unwrap()
}

fn input() -> YieldInput {
    read_yield_input(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/variation/sg13g2_paper_split.toml")).unwrap()
}

fn arc(cell: &str, related: &str, output: &str, rises: bool, alpha: f64, beta: f64) -> ArcSensitivity {
    ArcSensitivity {
        cell: cell.to_string(),
        related: related.to_string(),
        output: output.to_string(),
        rises,
        timing_type: "rising_edge".to_string(),
        slew: 0.3294,
        load: 0.0648,
        delays: Delays {
            nominal: 400.0,
            length_up: 400.0 + 2.0 * alpha,
            length_down: 400.0 - 2.0 * alpha,
            threshold_up: 400.0 + 16.69 * beta,
            threshold_down: 400.0 - 16.69 * beta,
        },
        alpha,
        beta,
        quadrature: None,
    }
}

// The latch arc leans on ΔL alone and has the largest k, k = τ / (m |α| σ_L) at β = 0, so a
// configuration without the latch would take a smaller k if it set k from its own cells.
fn sensitivity() -> PointSensitivity {
    let input = input();
    PointSensitivity {
        point: POINT.to_string(),
        vdd: 1.2,
        temperature: 25.0,
        sigma_length: input.variation.length.total(),
        sigma_threshold: input.variation.threshold.total(),
        arcs: vec![
            arc("sg13g2_dfrbp_1", "CLK", "Q", true, 3.0, 1.0),
            arc("sg13g2_dfrbp_1", "CLK", "Q_N", false, 2.0, 1.1),
            arc("sg13g2_dlhq_1", "GATE", "Q", false, 2.0, 0.0),
            arc("sg13g2_dfrbp_2", "CLK", "Q", true, 3.2, 1.0),
            arc("sg13g2_dfrbpq_1", "CLK", "Q", false, 2.9, 1.2),
            arc("sg13g2_dllrq_1", "GATE_N", "Q", true, 2.5, 0.8),
        ],
    }
}

// ONE SETTING A POINT

#[test]
fn configurations_of_other_cells_share_the_setting() {
    let build = tempfile::tempdir().unwrap();
    write_json(&sensitivity_path(build.path(), POINT), &sensitivity()).unwrap();

    let flip_flop = stored_setting(&config("cells = [\"sg13g2_dfrbp_1\"]"), build.path(), POINT).unwrap();
    let both = stored_setting(&config(BOTH), build.path(), POINT).unwrap();
    let latch = stored_setting(&config("cells = [\"sg13g2_dlhq_1\"]"), build.path(), POINT).unwrap();
    assert_eq!(flip_flop, both);
    assert_eq!(latch, both);
    assert_eq!(both.arc, "sg13g2_dlhq_1 GATE->Q fall");
    assert_eq!(both.arcs.len(), 6);

    // the flip-flop's own arcs alone would give a smaller k
    let own = PointSensitivity { arcs: sensitivity().arcs[..2].to_vec(), ..sensitivity() };
    let own = kalvt::variation::setting::point_setting(&input().variation, "own", &own).unwrap();
    assert!(own.k < both.k, "{} against {}", own.k, both.k);
}

#[test]
fn listed_cell_without_sensitivities_fails() {
    let without_latch = PointSensitivity { arcs: sensitivity().arcs[..2].to_vec(), ..sensitivity() };
    let message = format!("{:#}", setting_of(&input(), "paper", &without_latch).unwrap_err());
    assert!(message.contains("no delay arc of sg13g2_dlhq_1"), "{message}");
}

#[test]
fn arc_of_an_unlisted_cell_fails() {
    let mut extra = sensitivity();
    extra.arcs.push(arc("sg13g2_sdfbbp_1", "CLK", "Q", true, 3.0, 1.0));
    let message = format!("{:#}", setting_of(&input(), "paper", &extra).unwrap_err());
    assert!(message.contains("sg13g2_sdfbbp_1 CLK->Q rise is not an arc of the cells that set k"), "{message}");
}

#[test]
fn stored_sensitivities_of_another_point_fail() {
    let build = tempfile::tempdir().unwrap();
    let other = PointSensitivity { point: "yield_1p32V_m40C".to_string(), ..sensitivity() };
    write_json(&sensitivity_path(build.path(), POINT), &other).unwrap();
    assert!(stored_setting(&config(BOTH), build.path(), POINT).is_err());
    assert!(stored_setting(&config(BOTH), build.path(), "yield_1p08V_125C").is_err());
}

// TABLES BEYOND A FAILED SIGN CHECK

#[test]
fn flipped_signs_keep_the_setting() {
    let positive = setting_of(&input(), "paper", &sensitivity()).unwrap();
    let mut flipped = sensitivity();
    for arc in &mut flipped.arcs {
        arc.alpha = -arc.alpha;
        arc.beta = -arc.beta;
    }
    let found = setting_of(&input(), "paper", &flipped).unwrap();
    assert_eq!(found.k, positive.k);
    assert_eq!(found.arc, positive.arc);
    assert_eq!((found.dl, found.dvt), (positive.dl, positive.dvt));
}

#[test]
fn unreachable_target_names_the_point() {
    let text = VARIATION.replace("target = 0.90", "target = 0.99999999999");
    assert_ne!(text, VARIATION);
    let input = parse_yield_input(&text).unwrap();
    let message = format!("{:#}", setting_of(&input, "paper", &sensitivity()).unwrap_err());
    assert!(message.contains(&format!("point {POINT}")), "{message}");
}

// VARIATION INPUT

#[test]
fn shipped_input_names_the_built_cells() {
    assert_eq!(input().cells, ["sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dllrq_1"]);
}

#[test]
fn setting_table_is_required_and_whole() {
    let start = VARIATION.find("[setting]").expect("the shipped input has [setting]");
    let without = &VARIATION[..start];
    assert!(format!("{:#}", parse_yield_input(without).unwrap_err()).contains("[setting] is missing"));
    let empty = format!("{without}[setting]\ncells = []\n");
    assert!(format!("{:#}", parse_yield_input(&empty).unwrap_err()).contains("no cell is listed"));
    let twice = format!("{without}[setting]\ncells = [\"sg13g2_dfrbp_1\", \"sg13g2_dfrbp_1\"]\n");
    assert!(format!("{:#}", parse_yield_input(&twice).unwrap_err()).contains("listed twice"));
    let unknown = format!("{without}[setting]\ncells = [\"sg13g2_dfrbp_1\"]\norder = 1\n");
    assert!(parse_yield_input(&unknown).is_err());
    let garbled = format!("{without}[setting]\ncells = \"sg13g2_dfrbp_1\"\n");
    assert!(parse_yield_input(&garbled).is_err());
}

#[test]
fn engine_part_is_read_as_before() {
    let start = VARIATION.find("[setting]").unwrap();
    let engine = kalvt::yield_model::input::parse_variation(&VARIATION[..start]).unwrap();
    assert_eq!(input().variation, engine);
    assert!(kalvt::yield_model::input::parse_variation(VARIATION).is_err());
}
