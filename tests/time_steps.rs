use std::fs;
use std::process::Command;

use kalvt::measure::bench::{COARSE_STEP, PACERS, Steps, step_of};
use kalvt::spice::deck::render_with;
use serde::Serialize;

// STEPS OF A TRANSIENT

#[test]
fn a_window_finer_than_the_coarse_step_is_paced_at_1_8_steps() {
    let steps = Steps::new(1.0, None, &[2e-12]).unwrap();
    assert_eq!(steps.coarse, COARSE_STEP);
    assert!((steps.spacings[0] - 3.6e-12).abs() < 1e-24);
    assert_eq!(steps.spacings.len(), PACERS);
    assert!(steps.spacings[1..].iter().all(|&spacing| spacing == 0.0));
}

#[test]
fn a_window_just_finer_than_the_pacing_limit_is_paced() {
    let step = COARSE_STEP / 2.5 * 0.999;
    let steps = Steps::new(1.0, None, &[step]).unwrap();
    assert_eq!(steps.coarse, COARSE_STEP);
    assert!((steps.spacings[0] - 1.8 * step).abs() < 1e-24);
}

#[test]
fn a_window_just_past_the_pacing_limit_sets_the_whole_step() {
    let step = COARSE_STEP / 2.5 * 1.001;
    let steps = Steps::new(1.0, None, &[step]).unwrap();
    assert_eq!(steps.coarse, step);
    assert!(steps.spacings.iter().all(|&spacing| spacing == 0.0));
}

#[test]
fn a_window_near_the_coarse_step_lowers_it_and_a_finer_one_is_still_paced() {
    for fine in [[2e-12, 10e-12], [10e-12, 2e-12]] {
        let steps = Steps::new(1.0, None, &fine).unwrap();
        assert_eq!(steps.coarse, 10e-12);
        let paced: Vec<f64> = steps.spacings.iter().copied().filter(|&spacing| spacing > 0.0).collect();
        assert_eq!(paced.len(), 1);
        assert!((paced[0] - 3.6e-12).abs() < 1e-24);
    }
}

#[test]
fn a_window_at_or_past_the_coarse_step_is_parked() {
    let steps = Steps::new(1.0, None, &[COARSE_STEP, COARSE_STEP * 1.001]).unwrap();
    assert!(steps.spacings.iter().all(|&spacing| spacing == 0.0));
    assert_eq!(steps.coarse, COARSE_STEP);
    assert_eq!(steps.first, COARSE_STEP);
}

#[test]
fn the_first_step_is_the_finest_window_in_either_order() {
    let one = Steps::new(1.0, None, &[3e-12, 5e-12]).unwrap();
    let other = Steps::new(1.0, None, &[5e-12, 3e-12]).unwrap();
    assert_eq!(one.first, 3e-12);
    assert_eq!(other.first, 3e-12);
}

#[test]
fn the_step_scale_scales_the_coarse_step() {
    // 10 ps of an 80 ps ramp at scale 0.2 is 2 ps, less than the scaled coarse step of 4 ps but
    // not 2.5 times less, so the whole transient takes it
    let steps = Steps::new(0.2, None, &[step_of(0.08e-9, 0.2)]).unwrap();
    assert!((steps.coarse - 2e-12).abs() < 1e-24);
    let steps = Steps::new(0.2, None, &[step_of(0.016e-9, 0.2)]).unwrap();
    assert!((steps.coarse - 0.2 * COARSE_STEP).abs() < 1e-24);
    assert!((steps.spacings[0] - 1.8 * 0.4e-12).abs() < 1e-24);
}

#[test]
fn a_fixed_step_parks_every_window() {
    let steps = Steps::new(1.0, Some(0.5e-12), &[1e-12, 2e-12]).unwrap();
    assert_eq!(steps.coarse, 0.5e-12);
    assert_eq!(steps.first, 0.5e-12);
    assert!(steps.spacings.iter().all(|&spacing| spacing == 0.0));
}

#[test]
fn more_windows_than_pacing_sources_fail() {
    let error = Steps::new(1.0, None, &vec![1e-12; PACERS + 1]).unwrap_err();
    assert!(error.to_string().contains("pacing sources"), "{error}");
}

// PACING IN NGSPICE

#[derive(Serialize)]
struct Run {
    steps: Steps,
}

#[derive(Serialize)]
struct Context {
    run: Run,
    end: f64, // s, of the paced window, which starts at 1 ns
}

// An RC stage driven by a ramp, with one pacing source from 1 ns and nothing else in that window,
// so that only the pacing corners set the step there.
const DECK: &str = r#"* pacing of an RC stage
vin a 0 pwl(0 0 0.2e-9 0 0.25e-9 1)
r1 a b 1e3
c1 b 0 1e-12
{% for pacer in range(1, run.steps.spacings | length + 1) -%}
vpace{{ pacer }} pace{{ pacer }} 0 pulse(0 0 1 1e-12 1e-12 1e-12 4e-12 1)
rpace{{ pacer }} pace{{ pacer }} 0 1e3
{% endfor -%}
.control
let wa_1 = 1e-9
let wb_1 = {{ end }}
let span = 3e-9
{% include "pace.sp" %}
tran {{ run.steps.first }} 3e-9 0 $&tmax
set width = 80
print time > times.txt
.endc
.end
"#;

fn times(steps: Steps, end: f64) -> Vec<f64> {
    let folder = tempfile::tempdir().unwrap();
    let deck = render_with("test.sp", &[("test.sp", DECK)], &Context { run: Run { steps }, end }).unwrap();
    fs::write(folder.path().join("deck.sp"), deck).unwrap();
    let status = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder.path())
        .output()
        .expect("ngspice must be on PATH");
    assert!(status.status.success(), "{}", String::from_utf8_lossy(&status.stdout));
    let text = fs::read_to_string(folder.path().join("times.txt")).unwrap();
    let times: Vec<f64> = text
        .lines()
        .filter_map(|line| {
            let mut fields = line.split_whitespace();
            let index = fields.next()?;
            index.parse::<usize>().ok()?;
            fields.next()?.parse::<f64>().ok()
        })
        .collect();
    assert!(times.len() > 10, "no time points read:\n{text}");
    times
}

#[test]
fn the_pacing_source_holds_every_step_of_its_window() {
    let fine = 4e-12;
    let steps = Steps::new(1.0, None, &[fine]).unwrap();
    let spacing = steps.spacings[0];
    // 0.2 ns paced: about 5 * 0.2 / 7.2 + 2.8 / 20 points a ps, against 3 / 4 at the fine step
    let times = times(steps, 1.2e-9);
    let inside: Vec<f64> = times
        .windows(2)
        .filter(|pair| pair[0] >= 1e-9 && pair[1] <= 1.2e-9 + spacing)
        .map(|pair| pair[1] - pair[0])
        .collect();
    let largest = inside.iter().cloned().fold(0.0, f64::max);
    assert!(largest <= fine * (1.0 + 1e-6), "largest step {largest:e} in the window");
    // from a tenth of the cut step, doubling: four or five points a spacing
    let corners = (0.2e-9 / spacing).floor();
    assert!(inside.len() as f64 >= 4.0 * corners && inside.len() as f64 <= 5.0 * corners + 5.0, "{} steps for {corners} corners", inside.len());
    // after the window the coarse step rules again
    let outside = times.windows(2).filter(|pair| pair[0] >= 1.4e-9).map(|pair| pair[1] - pair[0]).fold(0.0, f64::max);
    assert!(outside > 2.0 * fine, "largest step after the window {outside:e}");
}

#[test]
fn a_window_over_most_of_the_span_takes_the_fine_step_throughout() {
    let fine = 4e-12;
    let steps = Steps::new(1.0, None, &[fine]).unwrap();
    // 1.8 ns paced: 5 * 1.8 / 7.2 + 1.2 / 20 points a ps, more than 3 / 4 at the fine step
    let times = times(steps, 2.8e-9);
    let largest = times.windows(2).map(|pair| pair[1] - pair[0]).fold(0.0, f64::max);
    assert!(largest <= fine * (1.0 + 1e-6), "largest step {largest:e}");
    assert!(times.len() >= 750, "{} points", times.len());
}

#[test]
fn a_parked_pacing_source_leaves_the_coarse_step() {
    let steps = Steps::new(1.0, None, &[COARSE_STEP]).unwrap();
    let times = times(steps, 2e-9);
    let inside = times.iter().filter(|&&time| time > 1e-9 && time < 2e-9).count();
    // the RC stage has settled long before, so no more than a coarse step a point
    assert!(inside <= (1e-9 / COARSE_STEP) as usize + 2, "{inside} points in 1 ns");
}
