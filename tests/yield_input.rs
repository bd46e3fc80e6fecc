use std::path::Path;
use std::process::Command;

use kalvt::yield_model::input::{self, Model};

const TIMING: &str = "
[length]
sigma_dd = 1.0
sigma_wds = [0.8, 1.0]
sigma_wdr = 1.0
[threshold]
sigma_dd = 10.0
sigma_wds = 10.0
sigma_wdr = [12.0, 9.0]
[stage]
alpha = 2.0
beta = 0.3
[path]
p = 4
m = 8
n = 1e6
k_t = 3.0
target = 0.95
points = [100.0, 200.0]
";

fn error_of(text: &str) -> String {
    format!("{:#}", input::parse(text).unwrap_err())
}

fn replaced(old: &str, new: &str) -> String {
    assert!(TIMING.contains(old), "the input has no '{old}'");
    TIMING.replacen(old, new, 1)
}

#[test]
fn timing_input_reads() {
    let parsed = input::parse(TIMING).unwrap();
    let Model::Timing { variation, stage } = parsed.model else { panic!("not a timing input") };
    assert_eq!(variation.length.wds.least, 0.8);
    assert_eq!(variation.threshold.wdr.greatest, 12.0);
    assert_eq!(variation.path.n, Some(1e6));
    assert_eq!(stage.beta, 0.3);
}

#[test]
fn spread_order_does_not_matter() {
    let backward = replaced("sigma_wds = [0.8, 1.0]", "sigma_wds = [1.0, 0.8]");
    assert_eq!(input::parse(TIMING).unwrap(), input::parse(&backward).unwrap());
}

#[test]
fn negative_zero_or_missing_values_name_their_key() {
    for (old, new, key) in [
        ("sigma_dd = 1.0", "sigma_dd = -1.0", "length.sigma_dd"),
        ("sigma_wds = [0.8, 1.0]", "sigma_wds = [0.8, -1.0]", "length.sigma_wds"),
        ("sigma_wdr = [12.0, 9.0]", "sigma_wdr = 0.0", "threshold.sigma_wdr"),
        ("alpha = 2.0", "alpha = -2.0", "stage.alpha"),
        ("k_t = 3.0", "k_t = -3.0", "path.k_t"),
        ("n = 1e6", "n = 0.5", "path.n"),
        ("p = 4", "p = 0", "path.p"),
        ("m = 8", "m = 0", "path.m"),
        ("target = 0.95", "target = 1.0", "path.target"),
        ("target = 0.95", "target = 0.0", "path.target"),
        ("points = [100.0, 200.0]", "points = [100.0, nan]", "path.points"),
        ("sigma_dd = 1.0", "sigma_dd = inf", "length.sigma_dd"),
    ] {
        let error = error_of(&replaced(old, new));
        assert!(error.contains(key), "'{new}' gave: {error}");
    }
    for (old, key) in [("beta = 0.3\n", "beta"), ("target = 0.95\n", "target"), ("sigma_wdr = 1.0\n", "sigma_wdr")] {
        let error = error_of(&replaced(old, ""));
        assert!(error.contains(key), "without '{old}': {error}");
    }
}

#[test]
fn garbled_or_unknown_input_fails() {
    for (old, new, key) in [
        ("alpha = 2.0", "alpha = \"two\"", "alpha"),
        ("p = 4", "p = 4.5", "p"),
        ("m = 8", "stages = 8", "stages"),
        ("sigma_wds = [0.8, 1.0]", "sigma_wds = [0.8, 1.0, 1.2]", "sigma_wds"),
    ] {
        let error = error_of(&replaced(old, new));
        assert!(error.contains(key), "'{new}' gave: {error}");
    }
    assert!(input::parse("[length\nsigma_dd = 1").is_err());
    assert!(input::parse("").is_err());
    assert!(error_of(&TIMING.replace("[stage]", "[parameter]")).contains("alpha"));
    assert!(error_of(&(TIMING.to_string() + "[monte_carlo]\ndies = 10\nsites = 1\nseed = 1\n")).contains("monte_carlo"));
}

#[test]
fn parametric_input_and_its_curves() {
    let text = "
[parameter]
sigma_dd = 1.0
sigma_wds = 1.0
sigma_wdr = 1.0
p = 1
n = 1e3
[monte_carlo]
dies = 100
sites = 1
seed = 3
[[curve]]
bound = \"eq18_19\"
at = [1.0, 2.0, 3.0]
";
    assert!(input::parse(text).is_ok());
    assert!(error_of(&text.replace("eq18_19", "eq99")).contains("curve[0].bound"));
    assert!(error_of(&text.replace("eq18_19", "eq37_triplet")).contains("does not hold"));
    assert!(error_of(&text.replace("dies = 100", "dies = 0")).contains("monte_carlo.dies"));
    assert!(error_of(&text.replace("seed = 3", "seed = 3\nloadings = \"spatial\"")).contains("monte_carlo.grid"));
    assert!(error_of(&text.replace("seed = 3", "seed = 3\nloadings = \"ring\"")).contains("monte_carlo.loadings"));
    assert!(error_of(&text.replace("at = [1.0, 2.0, 3.0]", "at = []")).contains("curve[0].at"));
    let without_curve = &text[..text.find("[[curve]]").unwrap()];
    assert!(error_of(without_curve).contains("judges no [[curve]]"));
}

// COMMAND

fn kalvt() -> Command {
    Command::new(env!("CARGO_BIN_EXE_kalvt"))
}

#[test]
fn command_prints_the_table_and_writes_json() {
    let folder = tempfile::tempdir().unwrap();
    let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/yield/section6.toml");
    let json = folder.path().join("section6.json");
    let output = kalvt().args(["yield", "--input"]).arg(&case).arg("--json").arg(&json).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let table = String::from_utf8(output.stdout).unwrap();
    assert!(table.contains("our k is the paper's δ") && table.contains("our k_t is the paper's k"));
    let report: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&json).unwrap()).unwrap();
    let k = report["timing"]["setting"]["k"].as_f64().unwrap();
    assert!((k - 2.0068).abs() < 1e-3, "k = {k}");
    assert_eq!(report["timing"]["setting"]["bound"], "eq38_triplet");
}

#[test]
fn command_fails_on_a_bad_input() {
    let folder = tempfile::tempdir().unwrap();
    let bad = folder.path().join("bad.toml");
    std::fs::write(&bad, replaced("beta = 0.3", "beta = -0.3")).unwrap();
    let output = kalvt().args(["yield", "--input"]).arg(&bad).output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("stage.beta"));

    let missing = kalvt().args(["yield", "--input", "no/such/file.toml"]).output().unwrap();
    assert!(!missing.status.success());

    // A target the bound cannot reach is an error, never a clamp
    let unreachable = folder.path().join("unreachable.toml");
    std::fs::write(&unreachable, replaced("n = 1e6\nk_t = 3.0", "k_t = 500.0")).unwrap();
    let output = kalvt().args(["yield", "--input"]).arg(&unreachable).output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("above the reach"));
}
