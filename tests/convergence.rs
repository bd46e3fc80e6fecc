use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use kalvt::check::convergence::{
    Bracket, Figure, Figures, Kind, PulsePlace, compare, judge, kind_rows, last_knee, picked_entries, picks, prepare, pulse_place, read_figures,
    render, run_figures, same_printed, searched,
};
use kalvt::config::Config;
use kalvt::liberty::header::read_header;
use kalvt::liberty::writer::format_number;
use kalvt::measure::{constraint, pulse, root_midpoint};
use kalvt::spice::deck::Place;
use kalvt::spice::session::{parse_output, thermometer};
use tempfile::TempDir;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/convergence").join(name)
}

fn figure(kind: Kind, value: f64, bracket: Option<(f64, f64)>) -> Figure {
    Figure {
        cell: "sg13g2_dfrbp_1".to_string(),
        kind,
        arc: "D/CLK/setup_rising".to_string(),
        table: "rise_constraint".to_string(),
        index_1: 0.0186,
        index_2: Some(0.0186),
        value,
        bracket: bracket.map(|(lo, hi)| Bracket { lo, hi, width: hi - lo }),
    }
}

fn delay(value: f64) -> Figure {
    figure(Kind::Delay, value, None)
}

fn energy(value: f64) -> Figure {
    figure(Kind::Energy, value, None)
}

fn setup(lo: f64, hi: f64) -> Figure {
    figure(Kind::Setup, hi, Some((lo, hi)))
}

fn passes(reference: &Figure, base: &Figure, new: &Figure) -> bool {
    judge(reference, Some(base), Some(new)).passed()
}

// DELAY AND TRANSITION

#[test]
fn a_delay_just_past_its_bound_fails_and_just_inside_passes() {
    // base 1 ps from the reference; the new figure may be 1.2 ps away
    let reference = delay(0.5);
    let base = delay(0.501);
    assert!(!passes(&reference, &base, &delay(0.50121)));
    assert!(passes(&reference, &base, &delay(0.50119)));
    let judged = judge(&reference, Some(&base), Some(&delay(0.50121)));
    assert!((judged.excess.unwrap() - 0.01).abs() < 1e-6, "{judged:?}");
    assert!(judged.failure.unwrap().contains("beyond the 0.2 ps allowance"));
}

#[test]
fn a_new_delay_is_judged_by_its_distance_on_either_side() {
    let reference = delay(0.5);
    let base = delay(0.501);
    // below the reference as far as the base lies above it, and 0.21 ps farther
    assert!(passes(&reference, &base, &delay(0.499)));
    assert!(passes(&reference, &base, &delay(0.49881)));
    assert!(!passes(&reference, &base, &delay(0.49879)));
    // a base below the reference and a new figure above it
    assert!(passes(&reference, &delay(0.499), &delay(0.50119)));
    assert!(!passes(&reference, &delay(0.499), &delay(0.50121)));
}

#[test]
fn a_transition_follows_the_delay_rule() {
    let transition = |value| figure(Kind::Transition, value, None);
    assert!(passes(&transition(0.1), &transition(0.1), &transition(0.10019)));
    assert!(!passes(&transition(0.1), &transition(0.1), &transition(0.09979)));
}

// ENERGY

#[test]
fn an_energy_just_past_one_percent_fails_and_just_inside_passes() {
    let reference = energy(0.02);
    let base = energy(0.0201);
    // 0.5 % for the base, so the new figure may lie 1.5 % away on either side
    assert!(passes(&reference, &base, &energy(0.020299)));
    assert!(!passes(&reference, &base, &energy(0.020301)));
    assert!(passes(&reference, &base, &energy(0.019701)));
    assert!(!passes(&reference, &base, &energy(0.019699)));
    let judged = judge(&reference, Some(&base), Some(&energy(0.020301)));
    assert!((judged.excess.unwrap() - 0.005).abs() < 1e-6, "{judged:?}");
}

#[test]
fn a_negative_reference_energy_takes_its_magnitude() {
    assert!(passes(&energy(-0.01), &energy(-0.01), &energy(-0.010099)));
    assert!(!passes(&energy(-0.01), &energy(-0.01), &energy(-0.010101)));
}

// SEARCHED FIGURES

#[test]
fn a_reference_just_outside_the_widened_bracket_fails() {
    let reference = setup(0.0999, 0.1);
    let base = setup(0.098, 0.102);
    // 0.19 ps and 0.21 ps beyond each end of a 1 ps bracket
    assert!(passes(&reference, &base, &setup(0.10019, 0.10119)));
    assert!(!passes(&reference, &base, &setup(0.10021, 0.10121)));
    assert!(passes(&reference, &base, &setup(0.09881, 0.09981)));
    assert!(!passes(&reference, &base, &setup(0.09879, 0.09979)));
    let judged = judge(&reference, Some(&base), Some(&setup(0.09879, 0.09979)));
    assert!(judged.failure.unwrap().contains("outside the new bracket"));
}

#[test]
fn a_bracket_wider_than_the_base_fails() {
    let reference = setup(0.0999, 0.1);
    assert!(passes(&reference, &setup(0.098, 0.102), &setup(0.098, 0.102)));
    let judged = judge(&reference, Some(&setup(0.099, 0.101)), Some(&setup(0.098, 0.102)));
    assert!(!judged.passed());
    assert!(judged.failure.unwrap().contains("wider than the base"));
    assert!((judged.excess.unwrap() - 2.0).abs() < 1e-6);
}

#[test]
fn a_searched_figure_without_a_bracket_fails() {
    let reference = setup(0.0999, 0.1);
    let bare = figure(Kind::Hold, 0.1, None);
    let mut hold = setup(0.099, 0.101);
    hold.kind = Kind::Hold;
    let mut reference_hold = reference.clone();
    reference_hold.kind = Kind::Hold;
    assert!(!passes(&reference_hold, &hold, &bare));
}

// MISSING ENTRIES AND FILES

fn files(reference: Vec<Figure>, base: Vec<Figure>, new: Vec<Figure>) -> (Figures, Figures, Figures) {
    let file = |figures, fixed: bool| Figures {
        point: "yield_1p20V_25C".to_string(),
        source: "test".to_string(),
        fixed_step: fixed.then_some(0.5e-12),
        search_resolution: fixed.then_some(0.1e-12),
        only: None,
        figures,
    };
    (file(reference, true), file(base, false), file(new, false))
}

#[test]
fn a_reference_entry_missing_from_either_side_fails() {
    let (reference, base, new) = files(vec![delay(0.5)], vec![delay(0.5)], vec![energy(0.5)]);
    let judged = compare(&reference, &base, &new).unwrap();
    assert_eq!(judged.len(), 1);
    assert_eq!(judged[0].failure.as_deref(), Some("missing from the new figures"));

    let (reference, base, new) = files(vec![delay(0.5)], vec![], vec![delay(0.5)]);
    assert_eq!(compare(&reference, &base, &new).unwrap()[0].failure.as_deref(), Some("missing from the base figures"));

    // another index value is another entry
    let mut moved = delay(0.5);
    moved.index_1 = 0.0187;
    let (reference, base, new) = files(vec![delay(0.5)], vec![delay(0.5)], vec![moved]);
    assert!(!compare(&reference, &base, &new).unwrap()[0].passed());
}

#[test]
fn files_of_another_point_or_a_reference_at_free_steps_fail() {
    let (reference, base, mut new) = files(vec![delay(0.5)], vec![delay(0.5)], vec![delay(0.5)]);
    assert!(compare(&reference, &base, &new).unwrap()[0].passed());
    new.point = "nominal_1p20V_25C".to_string();
    assert!(compare(&reference, &base, &new).is_err());
    let (mut reference, base, new) = files(vec![delay(0.5)], vec![delay(0.5)], vec![delay(0.5)]);
    reference.fixed_step = None;
    assert!(compare(&reference, &base, &new).is_err());
}

#[test]
fn a_garbled_figure_file_fails() {
    let error = format!("{:#}", read_figures(&case("garbled.json")).unwrap_err());
    assert!(error.contains("garbled.json is not a figure file"), "{error}");
    assert!(read_figures(&case("missing.json")).is_err());

    let folder = TempDir::new().unwrap();
    let path = folder.path().join("figures.json");
    let good = fs::read_to_string(case("new_pass.json")).unwrap();
    let broken = [
        ("cut", good[..good.len() / 2].to_string()),
        ("unknown kind", good.replacen("\"delay\"", "\"latency\"", 1)),
        ("unknown field", good.replacen("\"point\"", "\"corner\": 1, \"point\"", 1)),
        ("number as text", good.replacen("\"index_1\": 0.0186", "\"index_1\": \"0.0186\"", 1)),
    ];
    for (what, text) in broken {
        assert_ne!(text, good, "{what}");
        fs::write(&path, text).unwrap();
        assert!(read_figures(&path).is_err(), "{what} was read");
    }

    let parsed: Figures = serde_json::from_str(&good).unwrap();
    parsed.check().unwrap();
    type Change = fn(&mut Figures);
    let changes: [(&str, Change); 5] = [
        ("no figures", |figures| figures.figures.clear()),
        ("a setup without its bracket", |figures| figures.figures[2].bracket = None),
        ("a bracket on a delay", |figures| figures.figures[0].bracket = figures.figures[2].bracket.clone()),
        ("an inverted bracket", |figures| figures.figures[2].bracket.as_mut().unwrap().lo = 0.06),
        ("a negative width", |figures| figures.figures[2].bracket.as_mut().unwrap().width = -0.001),
    ];
    for (what, change) in changes {
        let mut changed = parsed.clone();
        change(&mut changed);
        fs::write(&path, serde_json::to_string(&changed).unwrap()).unwrap();
        assert!(read_figures(&path).is_err(), "{what} was read");
    }

    // an entry twice
    let (mut reference, _, _) = files(vec![delay(0.5), delay(0.6)], vec![], vec![]);
    assert!(reference.check().is_err());
    reference.figures[1].table = "cell_fall".to_string();
    reference.check().unwrap();
}

// TABLE

#[test]
fn the_table_gives_each_kind_its_largest_excess_in_either_order() {
    let reference = delay(0.5);
    let small = judge(&reference, Some(&delay(0.5)), Some(&delay(0.5001)));
    let large = judge(&reference, Some(&delay(0.5)), Some(&delay(0.5003)));
    let missing = judge(&reference, None, Some(&delay(0.5)));
    for judged in [vec![small.clone(), large.clone(), missing.clone()], vec![missing.clone(), large.clone(), small.clone()]] {
        let rows = kind_rows(&judged);
        assert_eq!(rows.len(), 1);
        assert_eq!(rows[0].entries, 3);
        assert_eq!(rows[0].failed, 2);
        assert!((rows[0].largest.unwrap() - 0.1).abs() < 1e-6, "{rows:?}");
    }
    let text = render(&[small, large]);
    assert!(text.contains("delay"), "{text}");
    assert!(text.contains("+0.100 ps"), "{text}");
    assert!(text.contains("FAIL"), "{text}");
    assert!(text.contains("fail: sg13g2_dfrbp_1/D/CLK/setup_rising/rise_constraint at (0.0186, 0.0186)"), "{text}");
}

// PICKED ENTRIES

#[test]
fn the_reference_takes_the_corners_and_the_centre() {
    assert_eq!(picked_entries(7, Some(7)), vec![(0, Some(0)), (0, Some(6)), (6, Some(0)), (6, Some(6)), (3, Some(3))]);
    assert_eq!(picked_entries(7, Some(9))[4], (3, Some(4)));
    assert_eq!(picked_entries(10, None), vec![(0, None), (5, None), (9, None)]);
    assert_eq!(picks(7), vec![0, 3, 6]);
    assert_eq!(picks(2), vec![0, 1]);
    assert_eq!(picks(1), vec![0]);
    assert_eq!(picked_entries(1, Some(1)), vec![(0, Some(0))]);
}

// SEARCH LOGS

const TH: f64 = 0.98; // thermometer at 25 C

fn line(tag: &str, point: usize, run: usize, value: f64, lo: f64) -> String {
    format!(
        "KALVT {tag} setting {point} point {point} run {run} vdd 1.2 th {TH} value {value:e} hi {value:e} lo {lo:e} span {:e} interpolated 0 relaxed 2e-10 steps 10 runs 12 widenings 0 bounded 1",
        value - lo
    )
}

fn places(count: usize) -> Vec<Place> {
    vec![Place { vdd: 1.2, temperature: 25.0 }; count]
}

#[test]
fn a_search_line_gives_the_value_and_bracket_in_ns() {
    assert_eq!(thermometer(25.0), TH);
    let text = [line("pulse", 0, 0, 2e-10, 1.99e-10), line("pulse", 1, 0, 3e-10, 2.96e-10), "KALVT end".to_string()].join("\n");
    let records = parse_output(&text, &places(2)).unwrap();
    let found = searched(&records, "pulse", 1, 0).unwrap();
    assert!((found.value - 0.3).abs() < 1e-12);
    assert!((found.bracket.lo - 0.296).abs() < 1e-12);
    assert!((found.bracket.width - 0.004).abs() < 1e-12);

    assert!(searched(&records, "pulse", 0, 1).is_err());
    assert!(searched(&records, "constraint", 0, 0).is_err());
    let twice = [line("pulse", 0, 0, 2e-10, 1.99e-10), line("pulse", 0, 0, 2e-10, 1.99e-10), "KALVT end".to_string()].join("\n");
    assert!(searched(&parse_output(&twice, &places(1)).unwrap(), "pulse", 0, 0).is_err());
    let fractional = [line("pulse", 0, 0, 2e-10, 1.99e-10).replace("run 0", "run 0.5"), "KALVT end".to_string()].join("\n");
    assert!(searched(&parse_output(&fractional, &places(1)).unwrap(), "pulse", 0, 0).is_err());
    let inverted = [line("pulse", 0, 0, 2e-10, 2.01e-10), "KALVT end".to_string()].join("\n");
    assert!(searched(&parse_output(&inverted, &places(1)).unwrap(), "pulse", 0, 0).is_err());
}

#[test]
fn a_log_value_matches_the_library_to_six_digits() {
    assert!(same_printed(0.123457, 0.123456));
    assert!(!same_printed(0.12346, 0.123456));
    assert!(same_printed(0.0, 1e-10));
    assert!(!same_printed(-0.0012, 0.0012));
}

#[test]
fn a_pulse_entry_lies_on_the_grid_at_the_knee_or_below_it() {
    let grid = [0.0186, 0.3, 1.0, 2.5074];
    let below = root_midpoint(0.0186, 0.1);
    let index = [0.0186, below, 0.1, 0.3, 1.0, 2.5074];
    assert_eq!(pulse_place(&index, &grid, 0).unwrap(), PulsePlace::Grid(0));
    assert_eq!(pulse_place(&index, &grid, 1).unwrap(), PulsePlace::BelowKnee);
    assert_eq!(pulse_place(&index, &grid, 2).unwrap(), PulsePlace::Knee);
    assert_eq!(pulse_place(&index, &grid, 5).unwrap(), PulsePlace::Grid(3));
    assert!(pulse_place(&index, &grid, 6).is_err());
    // an added point outside the first interval
    let off = [0.0186, 0.1, 0.3, 0.5, 1.0, 2.5074];
    assert!(pulse_place(&off, &grid, 3).is_err());
}

// RUN FOLDER

const POINT: &str = "yield_1p20V_25C";
const CELL: &str = "sg13g2_dlhq_1";
const DL: f64 = 8.761871569706166e-9;
const DVT: f64 = 0.07311982909872322;

// Point 0 of a session is the nominal point, 1 the yield point; each value is distinct.
fn constraint_value(point: usize, run: usize) -> f64 {
    (100.0 + 10.0 * run as f64 + 1000.0 * point as f64) * 1e-12
}

fn pulse_value(point: usize, run: usize) -> f64 {
    (200.0 + 20.0 * run as f64 + 1000.0 * point as f64) * 1e-12
}

const KNEE_0: [f64; 2] = [150e-12, 1155e-12]; // by point
const KNEE_1: f64 = 1160e-12; // point 1 only
const BELOW: [f64; 2] = [130e-12, 1130e-12];

fn row(values: &[f64]) -> String {
    values.iter().map(|value| format_number(*value)).collect::<Vec<_>>().join(", ")
}

struct RunFolder {
    folder: TempDir,
    constrained: Vec<f64>,
    related: Vec<f64>,
    pulse_index: Vec<f64>,
}

impl RunFolder {
    fn root(&self) -> &Path {
        self.folder.path()
    }

    fn sessions(&self) -> PathBuf {
        self.root().join("build/runs").join(CELL)
    }

    fn figures(&self) -> anyhow::Result<Figures> {
        run_figures(self.root(), &self.root().join("configs/ci.toml"), POINT)
    }

    fn log(&self, session: &str) -> PathBuf {
        self.sessions().join(session).join("ngspice.log")
    }
}

fn write(path: &Path, text: &str) {
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    fs::write(path, text).unwrap();
}

fn log_of(lines: Vec<String>) -> String {
    format!("Circuit: kalvt bench\n{}\nKALVT end\n", lines.join("\n"))
}

// A finished run at the yield point, whose configuration lists the nominal point second, so that
// the yield point is point 1 of every session.
fn run_folder() -> RunFolder {
    let folder = TempDir::new().unwrap();
    let root = folder.path();
    let config_text = format!(
        r#"[library]
header = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
cells = ["sg13g2_dfrbp_1", "{CELL}"]
prefix = "kalvt_sg13g2_seq"

[grid]
constrained_points = 4
related_points = 4
pulse_points = 4
input_slew = 0.0966
added_loads = []
added_constrained = []
added_related = []

[yield]
variation = "configs/variation/sg13g2_paper_split.toml"
quadrature = ["sg13g2_dfrbp_1", "CLK"]

[[point]]
name = "{POINT}"
process = "tt"
vdd = 1.2
temperature = 25
setting = "yield"

[[point]]
name = "nominal_1p20V_25C"
process = "tt"
vdd = 1.2
temperature = 25
dl = 0.0
dvt = 0.0
"#
    );
    write(&root.join("configs/ci.toml"), &config_text);
    write(
        &root.join("build/setting").join(format!("{POINT}.json")),
        &format!(
            r#"{{"point": "{POINT}", "variation": "configs/variation/sg13g2_paper_split.toml", "sigma_length": 1.0, "sigma_threshold": 1.0, "arcs": [], "k": 2.5, "arc": "{CELL} GATE->Q fall", "dl": {DL:?}, "dvt": {DVT:?}}}"#
        ),
    );

    let config = Config::read(&root.join("configs/ci.toml")).unwrap();
    let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"));
    let header = read_header(&config.header_path(&pdk_root)).unwrap();
    let (constrained, related) = constraint::grid(&header, &config.grid).unwrap();
    let grid = pulse::slews(&header, &config.grid).unwrap();
    let knee = root_midpoint(grid[0], grid[1]);
    let below = root_midpoint(grid[0], knee);
    let pulse_index = vec![grid[0], below, knee, grid[1], grid[2], grid[3]];

    // sessions
    let columns = related.len();
    let runs = constrained.len() * columns;
    let constraint_lines = (0..2).flat_map(|p| (0..runs).map(move |r| line("constraint", p, r, constraint_value(p, r), constraint_value(p, r) - 1e-12))).collect();
    let sessions = root.join("build/runs").join(CELL);
    write(&sessions.join("setup_falling-D-rise/ngspice.log"), &log_of(constraint_lines));
    let pulse_lines = (0..2).flat_map(|p| (0..grid.len()).map(move |r| line("pulse", p, r, pulse_value(p, r), pulse_value(p, r) - 4e-12))).collect();
    write(&sessions.join("pulse-GATE-high/ngspice.log"), &log_of(pulse_lines));
    let one = |p: usize, value: f64| line("pulse", p, 0, value, value - 1e-12);
    write(&sessions.join("pulse-GATE-high-knee0/ngspice.log"), &log_of(vec![one(0, KNEE_0[0]), one(1, KNEE_0[1])]));
    write(&sessions.join("pulse-GATE-high-knee1/ngspice.log"), &log_of(vec![one(1, KNEE_1)]));
    write(&sessions.join("pulse-GATE-high-below/ngspice.log"), &log_of(vec![one(0, BELOW[0]), one(1, BELOW[1])]));

    // the yield point's library
    let constraint_rows: Vec<String> = (0..constrained.len())
        .map(|i| format!("\"{}\"", row(&(0..columns).map(|j| constraint_value(1, i * columns + j) * 1e9).collect::<Vec<_>>())))
        .collect();
    let mut widths: Vec<f64> = (0..grid.len()).map(|r| pulse_value(1, r) * 1e9).collect();
    widths.insert(1, BELOW[1] * 1e9);
    widths.insert(2, KNEE_1 * 1e9);
    let library = format!(
        r#"library (kalvt_sg13g2_seq_{POINT}) {{
  comment : "kalvt characterise --config configs/ci.toml, point {POINT}, process tt, 1.2 V, 25 C, dl {DL:?} m, dvt {DVT:?} V";
  time_unit : "1ns";
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell ({CELL}) {{
    pin (Q) {{
      direction : "output";
      timing () {{
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (kalvt_delay_2x2) {{
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.2, 1.2", "0.6, 1.6");
        }}
      }}
      internal_power () {{
        related_pin : "GATE";
        rise_power (kalvt_power_2x2) {{
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.01, 0.011", "0.012, 0.013");
        }}
        fall_power (scalar) {{
          values ("0");
        }}
      }}
    }}
    pin (D) {{
      direction : "input";
      timing () {{
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (kalvt_constraint_4x4) {{
          index_1 ("{}");
          index_2 ("{}");
          values ({});
        }}
      }}
      internal_power () {{
        when : "!GATE&!Q";
        rise_power (passive_POWER_2x1) {{
          index_1 ("0.0186, 2.5074");
          values ("0.005, 0.007");
        }}
      }}
    }}
    pin (GATE) {{
      direction : "input";
      timing () {{
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (kalvt_mpw_6) {{
          index_1 ("{}");
          values ("{}");
        }}
      }}
    }}
  }}
}}
"#,
        row(&constrained),
        row(&related),
        constraint_rows.join(", "),
        row(&pulse_index),
        row(&widths)
    );
    write(&root.join("build/lib").join(format!("kalvt_sg13g2_seq_{POINT}.lib")), &library);
    let printed = |index: &[f64]| index.iter().map(|value| format_number(*value).parse().unwrap()).collect();
    RunFolder { folder, constrained: printed(&constrained), related: printed(&related), pulse_index: printed(&pulse_index) }
}

fn find<'a>(figures: &'a Figures, table: &str, arc: &str, index_1: f64, index_2: Option<f64>) -> &'a Figure {
    figures
        .figures
        .iter()
        .find(|figure| figure.table == table && figure.arc == arc && figure.index_1 == index_1 && figure.index_2 == index_2)
        .unwrap_or_else(|| panic!("no {arc} {table} at {index_1}"))
}

#[test]
fn a_run_folder_gives_every_entry_and_the_brackets_of_the_yield_point() {
    let run = run_folder();
    let figures = run.figures().unwrap();
    assert_eq!(figures.point, POINT);
    // 4 delay, 4 energy and 2 passive energy entries, the scalar left out; 16 setup and 6 pulse
    assert_eq!(figures.figures.len(), 4 + 4 + 2 + 16 + 6);

    let rising = find(&figures, "cell_rise", "Q/GATE/rising_edge", 2.5074, Some(0.001));
    assert_eq!((rising.kind, rising.value, rising.bracket.clone()), (Kind::Delay, 0.6, None));
    assert_eq!(find(&figures, "rise_power", "D/internal_power/!GATE&!Q", 2.5074, None).value, 0.007);
    assert_eq!(find(&figures, "rise_power", "Q/GATE/internal_power", 0.0186, Some(0.3)).kind, Kind::Energy);

    // run 2 * 4 + 3 of point 1
    let entry = find(&figures, "rise_constraint", "D/GATE/setup_falling", run.constrained[2], Some(run.related[3]));
    assert_eq!(entry.kind, Kind::Setup);
    let bracket = entry.bracket.clone().unwrap();
    assert!((bracket.hi - 1.21).abs() < 1e-9 && (bracket.lo - 1.209).abs() < 1e-9 && (bracket.width - 0.001).abs() < 1e-9, "{bracket:?}");

    // the knee from the last knee session that holds point 1, the grid slews by run
    let width = |at: usize| find(&figures, "rise_constraint", "GATE/GATE/min_pulse_width", run.pulse_index[at], None).clone();
    assert!((width(2).bracket.unwrap().hi - 1.16).abs() < 1e-9);
    assert!((width(1).bracket.unwrap().hi - 1.13).abs() < 1e-9);
    assert!((width(5).bracket.unwrap().lo - 1.256).abs() < 1e-9);
    assert_eq!(width(0).kind, Kind::PulseWidth);
}

#[test]
fn the_last_knee_session_with_the_point_is_taken_in_either_order() {
    let run = run_folder();
    let main = run.sessions().join("pulse-GATE-high");
    let places = places(2);
    assert!(last_knee(&main, 1, &places).unwrap().ends_with("pulse-GATE-high-knee1"));
    assert!(last_knee(&main, 0, &places).unwrap().ends_with("pulse-GATE-high-knee0"));

    // point 1 settled in the first step and point 0 in the second
    let one = |p: usize, value: f64| line("pulse", p, 0, value, value - 1e-12);
    write(&run.log("pulse-GATE-high-knee0"), &log_of(vec![one(0, 150e-12), one(1, KNEE_1)]));
    write(&run.log("pulse-GATE-high-knee1"), &log_of(vec![one(0, 151e-12)]));
    assert!(last_knee(&main, 1, &places).unwrap().ends_with("pulse-GATE-high-knee0"));
    assert!(last_knee(&main, 0, &places).unwrap().ends_with("pulse-GATE-high-knee1"));
    run.figures().unwrap();

    fs::remove_dir_all(run.sessions().join("pulse-GATE-high-knee0")).unwrap();
    assert!(last_knee(&main, 1, &places).is_err());
}

#[test]
fn a_log_of_the_wrong_point_or_another_run_fails() {
    // the nominal point's value in the yield point's place
    let run = run_folder();
    let path = run.log("setup_falling-D-rise");
    let text = fs::read_to_string(&path).unwrap();
    let stale = text.replace(&format!("value {:e}", constraint_value(1, 5)), &format!("value {:e}", constraint_value(1, 5) + 0.5e-12));
    assert_ne!(stale, text);
    write(&path, &stale);
    let error = format!("{:#}", run.figures().unwrap_err());
    assert!(error.contains("the log is not of this library"), "{error}");
    assert!(error.contains("run 5 of point 1"), "{error}");
}

#[test]
fn a_missing_or_garbled_session_log_fails() {
    type Change = fn(&str) -> Option<String>;
    let cases: [(&str, Change); 5] = [
        ("missing", |_| None),
        ("no end line", |text| Some(text.replace("KALVT end\n", ""))),
        ("garbled number", |text| Some(text.replacen("value 1e-10", "value 1e-1O", 1))),
        ("ngspice error", |text| Some(format!("Error: measure failed\n{text}"))),
        ("a run left out", |text| Some(text.lines().filter(|line| !line.contains("point 1 run 3 ")).collect::<Vec<_>>().join("\n") + "\n")),
    ];
    for (what, change) in cases {
        let run = run_folder();
        let path = run.log("setup_falling-D-rise");
        let text = fs::read_to_string(&path).unwrap();
        match change(&text) {
            Some(changed) => {
                assert_ne!(changed, text, "{what}");
                write(&path, &changed);
            }
            None => fs::remove_file(&path).unwrap(),
        }
        assert!(run.figures().is_err(), "{what} passed");
    }
}

#[test]
fn a_run_folder_without_its_library_or_setting_fails() {
    let run = run_folder();
    fs::remove_file(run.root().join("build/setting").join(format!("{POINT}.json"))).unwrap();
    assert!(run.figures().is_err());

    let run = run_folder();
    fs::remove_file(run.root().join("build/lib").join(format!("kalvt_sg13g2_seq_{POINT}.lib"))).unwrap();
    assert!(run.figures().is_err());

    // a library of another device setting
    let run = run_folder();
    let path = run.root().join("build/lib").join(format!("kalvt_sg13g2_seq_{POINT}.lib"));
    let text = fs::read_to_string(&path).unwrap().replace(&format!("dvt {DVT:?} V"), "dvt 0.07 V");
    write(&path, &text);
    assert!(run.figures().is_err());
}

#[test]
fn a_constraint_table_off_the_configured_grid_fails() {
    let run = run_folder();
    let path = run.root().join("build/lib").join(format!("kalvt_sg13g2_seq_{POINT}.lib"));
    let text = fs::read_to_string(&path).unwrap();
    let index = format!("index_1 (\"{}\")", row(&run.constrained));
    let mut moved = run.constrained.clone();
    moved[2] *= 1.00002;
    let changed = text.replacen(&index, &format!("index_1 (\"{}\")", row(&moved)), 1);
    assert_ne!(changed, text);
    write(&path, &changed);
    let error = format!("{:#}", run.figures().unwrap_err());
    assert!(error.contains("not the configured constraint grid"), "{error}");
}

// COMMANDS

fn kalvt(args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_kalvt")).args(args).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    (output.status.success(), text)
}

fn compare_with(new: &str) -> (bool, String) {
    let (reference, base, new) = (case("reference.json"), case("base.json"), case(new));
    kalvt(&["compare-convergence", "--reference", reference.to_str().unwrap(), "--base", base.to_str().unwrap(), "--new", new.to_str().unwrap()])
}

#[test]
fn the_command_passes_a_new_run_within_every_rule() {
    let (passed, text) = compare_with("new_pass.json");
    assert!(passed, "{text}");
    assert!(text.contains("compare-convergence: PASS (3 entries of point yield_1p20V_25C"), "{text}");
    for kind in ["delay", "energy", "setup"] {
        assert!(text.lines().any(|line| line.starts_with(kind) && line.ends_with("PASS")), "{text}");
    }
}

#[test]
fn the_command_names_every_failing_entry_and_exits_non_zero() {
    let (passed, text) = compare_with("new_fail.json");
    assert!(!passed, "{text}");
    assert!(text.contains("compare-convergence: FAIL (2 of 3 entries)"), "{text}");
    assert!(text.contains("new_fail.json: 2 of 3 entries of point yield_1p20V_25C fail"), "{text}");
    assert!(text.contains("sg13g2_dfrbp_1/Q/CLK/rising_edge/cell_rise at (0.0186, 0.001)"), "{text}");
    assert!(text.contains("sg13g2_dfrbp_1/D/CLK/setup_rising/rise_constraint at (0.0186, 0.0186)"), "{text}");
    assert!(!text.contains("fail: sg13g2_dfrbp_1/Q/CLK/internal_power"), "{text}");
}

#[test]
fn the_command_fails_on_a_garbled_or_missing_file() {
    let (passed, text) = compare_with("garbled.json");
    assert!(!passed, "{text}");
    assert!(text.contains("garbled.json is not a figure file"), "{text}");
    let (passed, _) = compare_with("missing.json");
    assert!(!passed);
}

// REFERENCE PLAN

const SAMPLE: &str = "lib/kalvt_sg13g2_seq_yield_1p20V_25C.lib";

// A build folder with the sample library's yield setting, and the sample itself.
fn sample_build() -> (TempDir, PathBuf) {
    let build = TempDir::new().unwrap();
    write(
        &build.path().join("setting").join(format!("{POINT}.json")),
        &format!(
            r#"{{"point": "{POINT}", "variation": "configs/variation/sg13g2_paper_split.toml", "sigma_length": 1.0, "sigma_threshold": 1.0, "arcs": [], "k": 2.530407569163793, "arc": "sg13g2_dfrbpq_1 CLK->Q fall", "dl": 0.000000008765588947297094, "dvt": 0.07315085146785766}}"#
        ),
    );
    (build, Path::new(env!("CARGO_MANIFEST_DIR")).join(SAMPLE))
}

fn ci_config() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml")
}

#[test]
fn the_reference_plans_a_session_for_every_table_of_the_sample() {
    let (build, library) = sample_build();
    let prepared = prepare(&ci_config(), POINT, Some(&library), &[], None, build.path()).unwrap();
    let sessions = prepared.sessions();
    for name in [
        "sg13g2_dfrbp_1 delay-edge-CLK",
        "sg13g2_dfrbp_1 delay-clear-RESET_B",
        "sg13g2_dfrbp_1 leakage",
        "sg13g2_dfrbp_1 input-RESET_B",
        "sg13g2_dfrbp_1 setup_rising-D-rise-5-7",
        "sg13g2_dfrbp_1 recovery_rising-RESET_B-rise-10-0",
        "sg13g2_dfrbp_1 pulse-CLK-low-5",
        "sg13g2_dlhq_1 delay-transparent-D",
        "sg13g2_dlhq_1 hold_falling-D-fall-0-13",
        "sg13g2_dlhq_1 pulse-GATE-high-9",
    ] {
        assert_eq!(sessions.iter().filter(|session| *session == name).count(), 1, "{name} in {sessions:?}");
    }
    // per cell: the delay arcs, leakage, the inputs, 5 entries a constraint table and 3 a pulse table
    assert_eq!(sessions.len(), (2 + 1 + 3 + 6 * 5 + 3 * 3) + (2 + 1 + 2 + 4 * 5 + 3));

    let entries = prepared.entries();
    for table in &prepared.tables {
        let mine: Vec<(usize, Option<usize>)> = entries.iter().filter(|(name, _)| *name == table.name()).map(|(_, entry)| *entry).collect();
        let expected = picked_entries(table.index_1.len(), table.index_2.as_ref().map(Vec::len));
        assert_eq!(mine, expected, "{}", table.name());
    }
    assert!(entries.contains(&("sg13g2_dfrbp_1/Q/CLK/rising_edge/cell_rise".to_string(), (3, Some(4)))));
    assert!(entries.contains(&("sg13g2_dlhq_1/GATE/GATE/min_pulse_width/rise_constraint".to_string(), (5, None))));
    assert!(entries.contains(&("sg13g2_dlhq_1/D/internal_power/!GATE&Q/fall_power".to_string(), (6, None))));
    assert!(!entries.iter().any(|(name, _)| name == "sg13g2_dfrbp_1/Q/RESET_B/internal_power/rise_power"), "a scalar table is no figure");
}

#[test]
fn the_reference_can_be_limited_to_some_sessions() {
    let (build, library) = sample_build();
    let cells = ["sg13g2_dlhq_1".to_string()];
    let prepared = prepare(&ci_config(), POINT, Some(&library), &cells, Some("pulse-GATE"), build.path()).unwrap();
    assert_eq!(prepared.sessions(), ["pulse-GATE-high-0", "pulse-GATE-high-5", "pulse-GATE-high-9"].map(|name| format!("sg13g2_dlhq_1 {name}")));

    // energies bring the cell's leakage session with them
    let prepared = prepare(&ci_config(), POINT, Some(&library), &cells, Some("input-D"), build.path()).unwrap();
    assert_eq!(prepared.sessions(), ["sg13g2_dlhq_1 leakage", "sg13g2_dlhq_1 input-D"]);

    assert!(prepare(&ci_config(), POINT, Some(&library), &cells, Some("zzz"), build.path()).is_err());
    assert!(prepare(&ci_config(), POINT, Some(&library), &["nokit".to_string()], None, build.path()).is_err());
}

#[test]
fn a_table_that_no_session_measures_fails_the_reference() {
    let (build, library) = sample_build();
    let text = fs::read_to_string(&library).unwrap();
    let changed = text.replacen("timing_type : removal_rising;", "timing_type : removal_falling;", 1);
    assert_ne!(changed, text);
    let path = build.path().join("changed.lib");
    fs::write(&path, changed).unwrap();
    let error = match prepare(&ci_config(), POINT, Some(&path), &[], None, build.path()) {
        Ok(_) => panic!("a removal_falling table was planned"),
        Err(error) => format!("{error:#}"),
    };
    assert!(error.contains("sg13g2_dfrbp_1/RESET_B/CLK/removal_falling/rise_constraint: no session of the cell measures this table"), "{error}");

    // a library of another point
    let nominal = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/kalvt_sg13g2_seq_nominal_1p20V_25C.lib");
    assert!(prepare(&ci_config(), POINT, Some(&nominal), &[], None, build.path()).is_err());
    // no library
    assert!(prepare(&ci_config(), POINT, None, &[], None, build.path()).is_err());
}
