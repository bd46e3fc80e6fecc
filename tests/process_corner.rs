use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::Command;

use kalvt::config::{Config, PROCESSES};
use kalvt::liberty::header::{Header, read_header};
use kalvt::measure::delay::{self, Arc, ArcKind};
use kalvt::measure::run::{CellRun, Job, prepare_cell, run_job};
use kalvt::spice::session::Runner;

const CI: &str = include_str!("../configs/ci.toml");
const CORNERS: &str = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib";

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"))
}

fn read(text: &str) -> anyhow::Result<Config> {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("config.toml");
    fs::write(&path, text).unwrap();
    Config::read(&path)
}

fn fixed_point(name: &str, process: &str) -> String {
    format!("\n[[point]]\nname = \"{name}\"\nprocess = \"{process}\"\nvdd = 1.2\ntemperature = 25\ndl = 0.0\ndvt = 0.0\n")
}

// The CI configuration with a point on the slow models, and `cell` prepared at each named point.
fn slow_cells(build: &Path, cell: &str, names: &[&str]) -> (Config, Header, Vec<CellRun>) {
    let root = pdk_root();
    let config = read(&format!("{CI}{}", fixed_point("slow", "ss"))).unwrap();
    let header = read_header(&config.header_path(&root)).unwrap();
    let cells = names
        .iter()
        .map(|name| prepare_cell(&root, build, &header, config.point(name).unwrap(), &config.grid, cell).unwrap())
        .collect();
    (config, header, cells)
}

// The model libraries that a deck loads.
fn libraries(deck: &str) -> Vec<&str> {
    deck.lines().filter(|line| line.starts_with(".lib")).collect()
}

// CORNERS OF THE KIT

// Every plain corner section of the kit's file, without the mismatch and statistical ones.
#[test]
fn processes_are_the_corners_of_the_kit() {
    let text = fs::read_to_string(pdk_root().join(CORNERS)).unwrap();
    let mut corners: Vec<String> = text
        .lines()
        .filter_map(|line| line.trim().strip_prefix(".LIB mos_"))
        .filter(|name| !name.contains('_'))
        .map(|name| name.trim().to_string())
        .collect();
    corners.sort();
    let mut expected: Vec<String> = PROCESSES.iter().map(|name| name.to_string()).collect();
    expected.sort();
    assert_eq!(corners, expected);
}

// CONFIGURATION

#[test]
fn nominal_point_is_on_the_typical_models() {
    let text = CI.replacen("[[point]]", &format!("{}\n[[point]]", fixed_point("nominal_ss", "ss")), 1);
    let config = read(&text).unwrap();
    assert_eq!(config.points[0].name, "nominal_ss");
    assert_eq!(config.nominal_point().unwrap().name, "nominal_1p20V_25C");
    let order: Vec<&str> = config.run_order(&[]).unwrap().iter().map(|point| point.name.as_str()).collect();
    assert_eq!(order[0], "nominal_1p20V_25C");
}

#[test]
fn every_corner_of_the_kit_is_taken() {
    for process in PROCESSES {
        let config = read(&format!("{CI}{}", fixed_point("corner", process))).unwrap();
        assert_eq!(config.point("corner").unwrap().process, process);
    }
}

#[test]
fn a_corner_is_named_in_lower_case() {
    let message = format!("{:#}", read(&format!("{CI}{}", fixed_point("corner", "SS"))).unwrap_err());
    assert!(message.contains("point corner: process \"SS\" is no model corner"), "{message}");
}

// DECKS

#[test]
fn deck_of_a_slow_point_loads_the_slow_models() {
    let build = tempfile::tempdir().unwrap();
    let (_, _, cells) = slow_cells(build.path(), "sg13g2_dfrbp_1", &["slow", "nominal_1p20V_25C"]);
    let arc = Arc { kind: ArcKind::Edge, related: "CLK".to_string() };
    for (cell, corner) in cells.iter().zip(["mos_ss", "mos_tt"]) {
        let (deck, _) = delay::render(&cell.bench, &cell.roles, &cell.point, &arc).unwrap();
        assert_eq!(libraries(&deck), vec![format!(".lib cornerMOSlv.lib {corner}")], "{}", cell.point.name);
    }
}

#[test]
fn one_session_refuses_two_corners() {
    let build = tempfile::tempdir().unwrap();
    let (config, header, cells) = slow_cells(build.path(), "sg13g2_dlhq_1", &["nominal_1p20V_25C", "slow"]);
    let runner = Runner::new(&pdk_root(), None).unwrap();
    let error = run_job(&runner, &cells, &Job::Leakage, &config.grid, &header, true).err().expect("two corners ran in one session");
    let message = format!("{error:#}");
    assert!(message.contains("a session loads one model corner"), "{message}");
    assert!(!build.path().join("runs").exists(), "a session ran for {message}");
}

// Two points of one cell on two corners take two sessions, each deck loading its own corner.
// ngspice is a stand-in that answers `-v` and fails every run, so nothing is simulated.
#[test]
fn points_on_two_corners_run_in_two_sessions() {
    let folder = tempfile::tempdir().unwrap();
    let real = String::from_utf8(Command::new("sh").args(["-c", "command -v ngspice"]).output().unwrap().stdout).unwrap();
    let bin = folder.path().join("bin");
    fs::create_dir(&bin).unwrap();
    let script = bin.join("ngspice");
    fs::write(&script, format!("#!/bin/sh\n[ \"$1\" = -v ] && exec {} -v\nexit 1\n", real.trim())).unwrap();
    fs::set_permissions(&script, fs::Permissions::from_mode(0o755)).unwrap();

    let config = CI
        .replace("cells = [\"sg13g2_dfrbp_1\", \"sg13g2_dlhq_1\"]", "cells = [\"sg13g2_dlhq_1\"]")
        .split("\n[[point]]")
        .take(2)
        .collect::<Vec<_>>()
        .join("\n[[point]]")
        + &fixed_point("slow", "ss");
    fs::write(folder.path().join("run.toml"), config).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_kalvt"))
        .args(["characterise", "--config", "run.toml", "--session", "leakage"])
        .current_dir(folder.path())
        .env("PATH", format!("{}:{}", bin.display(), std::env::var("PATH").unwrap()))
        .env("KALVT_JOBS", "1")
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{stdout}\n{stderr}");
    assert!(stderr.contains("2 of 2 sessions failed"), "{stderr}");

    let runs = folder.path().join("build/runs");
    for (cell_folder, corner) in [("sg13g2_dlhq_1", "mos_tt"), ("sg13g2_dlhq_1-ss", "mos_ss")] {
        let deck = fs::read_to_string(runs.join(cell_folder).join("leakage/deck.sp")).unwrap();
        assert_eq!(libraries(&deck), vec![format!(".lib cornerMOSlv.lib {corner}")], "{cell_folder}");
    }
    assert!(stdout.contains("sg13g2_dlhq_1 (ss): 1 sessions, each at the 1 points slow"), "{stdout}");
    assert!(Path::new(&runs).join("sg13g2_dlhq_1-ss").is_dir());
}
