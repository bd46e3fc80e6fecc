use std::path::Path;

use kalvt::check::nonlinearity::failures;
use kalvt::variation::nonlinearity::{
    PointNonlinearity, arc_nonlinearity, below_range, judge_axes, judge_shift, quadrature_mean, second_differences,
};
use kalvt::variation::sensitivity::{differences, quadrature_grid, quadrature_nodes, settings};
use kalvt::variation::setting::{arc_setting, largest, point_setting};
use kalvt::variation::{ArcSensitivity, ArcSetting, Delays, PointSensitivity};
use kalvt::yield_model::bounds::{Bound, Triplet};
use kalvt::variation::read_yield_input;
use kalvt::yield_model::input::Variation;

const SQRT_3: f64 = 1.732_050_807_568_877_2;

fn close(a: f64, b: f64, tolerance: f64) -> bool {
    (a - b).abs() <= tolerance
}

fn paper_split() -> Variation {
    read_yield_input(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/variation/sg13g2_paper_split.toml")).unwrap().variation
}

fn arc(related: &str, rises: bool, delays: [f64; 5], alpha: f64, beta: f64) -> ArcSensitivity {
    ArcSensitivity {
        cell: "sg13g2_dfrbp_1".to_string(),
        related: related.to_string(),
        output: "Q".to_string(),
        rises,
        timing_type: "rising_edge".to_string(),
        slew: 0.0755,
        load: 0.0144,
        delays: Delays {
            nominal: delays[0],
            length_up: delays[1],
            length_down: delays[2],
            threshold_up: delays[3],
            threshold_down: delays[4],
        },
        alpha,
        beta,
        quadrature: None,
    }
}

// Delay at the 3 x 3 nodes of D = D(0) + a l + b v + c l² + e v², with l and v in σ.
fn quadratic_grid(nominal: f64, a: f64, b: f64, c: f64, e: f64) -> Vec<Vec<f64>> {
    let mut grid = vec![vec![0.0; 3]; 3];
    for (i, j) in quadrature_nodes() {
        let (l, v) = (f64::from(i) * SQRT_3, f64::from(j) * SQRT_3);
        grid[(i + 1) as usize][(j + 1) as usize] = nominal + a * l + b * v + c * l * l + e * v * v;
    }
    grid
}

// Steps of σ_L = 2 nm and σ_V = 20 mV. D = 100 + 4.1 l + 10.25 v + 0.1 l² + 0.25 v² gives
// D(±σ_L) = 104.2, 96.0 and D(±σ_V) = 110.5, 90.0, so α = 8.2 / 4 = 2.05 ps/nm,
// β = 20.5 / 40 = 0.5125 ps/mV, D_LL σ² = 0.2 ps, D_VV σ² = 0.5 ps and a mean shift of 0.35 ps.
fn clock_arc() -> ArcSensitivity {
    let mut clock = arc("CLK", true, [100.0, 104.2, 96.0, 110.5, 90.0], 2.05, 0.5125);
    clock.quadrature = Some(quadratic_grid(100.0, 4.1, 10.25, 0.1, 0.25));
    clock
}

// α = 7.6 / 4 = 1.9 ps/nm against the one-sided 4 / 2 = 2.0, β = 11.6 / 40 = 0.29 ps/mV against
// 6 / 20 = 0.3.
fn reset_arc() -> ArcSensitivity {
    arc("RESET_B", false, [80.0, 84.0, 76.4, 86.0, 74.4], 1.9, 0.29)
}

fn point() -> PointSensitivity {
    PointSensitivity {
        point: "typ_1p20V_25C".to_string(),
        vdd: 1.2,
        temperature: 25.0,
        sigma_length: 2.0,
        sigma_threshold: 20.0,
        arcs: vec![clock_arc(), reset_arc()],
    }
}

fn figures(sensitivity: &PointSensitivity) -> PointNonlinearity {
    let arcs = sensitivity
        .arcs
        .iter()
        .map(|arc| {
            let nominal = arc.delays.nominal;
            arc_nonlinearity(
                arc,
                2.0,
                sensitivity.sigma_length,
                sensitivity.sigma_threshold,
                nominal + 30.0,
                nominal - 25.0,
            )
            .unwrap()
        })
        .collect();
    PointNonlinearity {
        point: sensitivity.point.clone(),
        k: 2.0,
        sigma_length: sensitivity.sigma_length,
        sigma_threshold: sensitivity.sigma_threshold,
        below_range: Vec::new(),
        cells: sensitivity.arcs.iter().map(|arc| arc.cell.clone()).fold(Vec::new(), |mut cells, cell| {
            if !cells.contains(&cell) {
                cells.push(cell);
            }
            cells
        }),
        arcs,
    }
}

// CENTRAL DIFFERENCES

#[test]
fn differences_by_hand() {
    // α = (104 - 97) / (2 x 2 nm) = 1.75 ps/nm, β = (110 - 94) / (2 x 16 mV) = 0.5 ps/mV
    let (named, alpha, beta) = differences(&[100.0, 104.0, 97.0, 110.0, 94.0], 2.0, 16.0).unwrap();
    assert_eq!(
        named,
        Delays { nominal: 100.0, length_up: 104.0, length_down: 97.0, threshold_up: 110.0, threshold_down: 94.0 }
    );
    assert!(close(alpha, 1.75, 1e-12), "{alpha}");
    assert!(close(beta, 0.5, 1e-12), "{beta}");
}

#[test]
fn negative_differences_by_hand() {
    // α = (98 - 101) / 4 = -0.75 ps/nm, β = (99.5 - 100.5) / 20 = -0.05 ps/mV
    let (_, alpha, beta) = differences(&[100.0, 98.0, 101.0, 99.5, 100.5], 2.0, 10.0).unwrap();
    assert!(close(alpha, -0.75, 1e-12), "{alpha}");
    assert!(close(beta, -0.05, 1e-12), "{beta}");
}

#[test]
fn four_delays_fail() {
    assert!(differences(&[100.0, 104.0, 97.0, 110.0], 2.0, 16.0).is_err());
    assert!(differences(&[], 2.0, 16.0).is_err());
}

#[test]
fn zero_or_negative_steps_fail() {
    let delays = [100.0, 104.0, 97.0, 110.0, 94.0];
    assert!(differences(&delays, 0.0, 16.0).is_err());
    assert!(differences(&delays, 2.0, 0.0).is_err());
    assert!(differences(&delays, -2.0, 16.0).is_err());
    assert!(differences(&delays, 2.0, -16.0).is_err());
    assert!(differences(&delays, f64::NAN, 16.0).is_err());
}

// SETTINGS

#[test]
fn five_settings_in_order() {
    let found = settings(2e-9, 0.016, false);
    let pairs: Vec<(f64, f64)> = found.iter().map(|setting| (setting.dl, setting.dvt)).collect();
    assert_eq!(pairs, vec![(0.0, 0.0), (2e-9, 0.0), (-2e-9, 0.0), (0.0, 0.016), (0.0, -0.016)]);
}

#[test]
fn quadrature_nodes_run_length_outer() {
    assert_eq!(quadrature_nodes(), vec![(-1, -1), (-1, 0), (-1, 1), (0, -1), (0, 0), (0, 1), (1, -1), (1, 0), (1, 1)]);
}

#[test]
fn quadrature_adds_eight_nodes() {
    let found = settings(2e-9, 0.016, true);
    assert_eq!(found.len(), 13);
    let pairs: Vec<(f64, f64)> = found[..5].iter().map(|setting| (setting.dl, setting.dvt)).collect();
    assert_eq!(pairs, vec![(0.0, 0.0), (2e-9, 0.0), (-2e-9, 0.0), (0.0, 0.016), (0.0, -0.016)]);

    // settings 5 to 12 are the nodes without the centre, so 7 is (-1, 1) and 11 is (1, 0):
    // √3 x 2 nm = 3.4641016 nm and √3 x 16 mV = 27.712813 mV
    assert!(close(found[7].dl, -3.464_101_615e-9, 1e-17), "{}", found[7].dl);
    assert!(close(found[7].dvt, 0.027_712_812_92, 1e-11), "{}", found[7].dvt);
    assert!(close(found[11].dl, 3.464_101_615e-9, 1e-17), "{}", found[11].dl);
    assert_eq!(found[11].dvt, 0.0);

    // every extra setting in units of √3 h is its node
    let units: Vec<(i8, i8)> = found[5..]
        .iter()
        .map(|setting| ((setting.dl / 3.464_101_615e-9).round() as i8, (setting.dvt / 0.027_712_812_92).round() as i8))
        .collect();
    let nodes: Vec<(i8, i8)> = quadrature_nodes().into_iter().filter(|node| *node != (0, 0)).collect();
    assert_eq!(units, nodes);
}

#[test]
fn quadrature_grid_follows_the_settings() {
    // delays 0 to 12 in session order; the centre is the nominal delay, the rest fill the nodes in
    // order, so row ΔL = -√3σ holds settings 5, 6, 7 and the middle row 8, 0, 9
    let delays: Vec<f64> = (0..13).map(f64::from).collect();
    let grid = quadrature_grid(&delays).unwrap();
    assert_eq!(grid, vec![vec![5.0, 6.0, 7.0], vec![8.0, 0.0, 9.0], vec![10.0, 11.0, 12.0]]);
    assert!(quadrature_grid(&delays[..12]).is_err());
}

// LARGEST k

fn setting_of(label: &str, k: f64) -> ArcSetting {
    ArcSetting {
        arc: label.to_string(),
        alpha: 2.0,
        beta: 0.5,
        bound: Bound::FreeGeneral,
        stage: Triplet::equal(1.0),
        path: Triplet::equal(9.0),
        tau: 40.0,
        k,
    }
}

#[test]
fn largest_k_in_either_order() {
    let arcs = [setting_of("low", 2.10), setting_of("high", 2.11)];
    assert_eq!(largest(&arcs).unwrap().arc, "high");
    let arcs = [setting_of("high", 2.11), setting_of("low", 2.10)];
    assert_eq!(largest(&arcs).unwrap().arc, "high");
}

#[test]
fn equal_k_takes_the_first() {
    let arcs = [setting_of("first", 2.1), setting_of("second", 2.1), setting_of("low", 1.0)];
    assert_eq!(largest(&arcs).unwrap().arc, "first");
    assert!(largest(&[]).is_err());
}

// ARC SETTING
// The paper split gives every part σ = 2 nm for ΔL and 16.690459 mV for ΔVt, so the totals are
// σ_L = 2√3 = 3.4641016 nm and σ_V = 16.690459√3 = 28.908723 mV.

#[test]
fn stage_and_path_triplets_by_hand() {
    let variation = paper_split();
    let found = arc_setting(&variation, "CLK->Q rise", 2.0, 0.5).unwrap();

    // σ_D = √(2² x 2² + 0.5² x 16.690459²) = √(16 + 69.642855) = 9.2543425 ps for each part
    for sigma in [
        found.stage.dd,
        found.stage.wds.least,
        found.stage.wds.greatest,
        found.stage.wdr.least,
        found.stage.wdr.greatest,
    ] {
        assert!(close(sigma, 9.254_342_5, 1e-6), "{sigma}");
    }

    // m = 9: σ_dd and σ_wds 9 x 9.2543425 = 83.289083 ps, σ_wdr 3 x 9.2543425 = 27.763028 ps
    assert!(close(found.path.dd, 83.289_083, 1e-5), "{}", found.path.dd);
    assert!(close(found.path.wds.greatest, 83.289_083, 1e-5), "{}", found.path.wds.greatest);
    assert!(close(found.path.wdr.greatest, 27.763_028, 1e-5), "{}", found.path.wdr.greatest);

    // k = τ / (9 x (2 x 3.4641016 + 0.5 x 28.908723)) = τ / 192.44308
    assert!(found.tau > 0.0, "{}", found.tau);
    let k = found.tau / 192.443_082_5;
    assert!(close(found.k, k, 1e-8 * k), "{} against {k}", found.k);
    assert_eq!(found.bound, Bound::FreeGeneral);
    assert_eq!(found.arc, "CLK->Q rise");
}

#[test]
fn signs_do_not_change_k() {
    let variation = paper_split();
    let reference = arc_setting(&variation, "a", 2.0, 0.5).unwrap();
    let length_negative = arc_setting(&variation, "b", -2.0, 0.5).unwrap();
    let threshold_negative = arc_setting(&variation, "c", 2.0, -0.5).unwrap();
    assert_eq!(length_negative.k, reference.k);
    assert_eq!(threshold_negative.k, reference.k);
    assert_eq!(length_negative.tau, reference.tau);
    assert_eq!(threshold_negative.stage, reference.stage);
}

#[test]
fn paper_example_at_equal_shares() {
    // r = α σ_L / (β σ_V) = 1 with α = 2 ps/nm: β = 2 x 2 / 16.690459 = 0.2396579 ps/mV. Every
    // part of the stage is then σ_D = √2 x 4 ps, the path's σ_dd is 9 σ_D, and the paper's
    // τ = 4.92 σ_dd gives k = 4.92 x 9√2 x 4 / (9 x 2 x 4√3) = 4.92 / √6 = 2.0086.
    let variation = paper_split();
    let beta = 2.0 * 2.0 / 16.690_459;
    let found = arc_setting(&variation, "equal shares", 2.0, beta).unwrap();
    let tau_over_sigma = found.tau / found.path.dd;
    assert!(close(tau_over_sigma, 4.92, 0.005), "τ = {tau_over_sigma} σ");
    assert!(close(found.k, 2.01, 0.01), "{}", found.k);
}

#[test]
fn no_sensitivity_fails() {
    let variation = paper_split();
    assert!(arc_setting(&variation, "flat", 0.0, 0.0).is_err());
    assert!(arc_setting(&variation, "flat", -0.0, 0.0).is_err());
}

#[test]
fn not_a_number_fails() {
    let variation = paper_split();
    assert!(arc_setting(&variation, "garbled", f64::NAN, 0.5).is_err());
    assert!(arc_setting(&variation, "garbled", 2.0, f64::NAN).is_err());
    assert!(arc_setting(&variation, "garbled", f64::INFINITY, 0.5).is_err());
}

// POINT SETTING

fn paper_point(variation: &Variation, arcs: Vec<ArcSensitivity>) -> PointSensitivity {
    PointSensitivity {
        point: "typ_1p20V_25C".to_string(),
        vdd: 1.2,
        temperature: 25.0,
        sigma_length: variation.length.total(),
        sigma_threshold: variation.threshold.total(),
        arcs,
    }
}

#[test]
fn steps_other_than_the_total_sigma_fail() {
    let variation = paper_split();
    let arcs = vec![clock_arc()];

    let mut sensitivity = paper_point(&variation, arcs.clone());
    sensitivity.sigma_length = 2.0; // one part's σ, not the total
    assert!(point_setting(&variation, "paper", &sensitivity).is_err());

    let mut sensitivity = paper_point(&variation, arcs.clone());
    sensitivity.sigma_threshold *= 1.0 + 1e-6;
    assert!(point_setting(&variation, "paper", &sensitivity).is_err());

    let mut sensitivity = paper_point(&variation, arcs);
    sensitivity.sigma_length = f64::NAN;
    assert!(point_setting(&variation, "paper", &sensitivity).is_err());
}

#[test]
fn no_arc_fails() {
    let variation = paper_split();
    assert!(point_setting(&variation, "paper", &paper_point(&variation, Vec::new())).is_err());
}

#[test]
fn point_takes_the_largest_k() {
    // With every part split equally, τ / σ_dd of the path is one figure t for any α and β, and
    // k = (t / √3) √(a² + b²) / (a + b) with a = |α| σ_L and b = |β| σ_V of one part. At t = 4.92
    // the arc with β = 0 has k = t / √3 = 2.84, and the one with α = 2, β = 0.5 has a = 4,
    // b = 8.345 and k = (t / √3) x 9.2543 / 12.345 = 2.13, so the first sets the point in either
    // order.
    let variation = paper_split();
    let length_only = arc("D", true, [60.0, 64.0, 56.0, 60.0, 60.0], 2.0, 0.0);
    let both = arc("CLK", true, [100.0, 104.0, 96.0, 104.0, 96.0], 2.0, 0.5);

    for arcs in [vec![length_only.clone(), both.clone()], vec![both.clone(), length_only.clone()]] {
        let found = point_setting(&variation, "paper", &paper_point(&variation, arcs)).unwrap();
        assert_eq!(found.arc, "sg13g2_dfrbp_1 D->Q rise");
        assert_eq!(found.arcs.len(), 2);
        let largest_k = found.arcs.iter().map(|arc| arc.k).fold(f64::MIN, f64::max);
        assert_eq!(found.k, largest_k);
        assert!(close(found.k, 4.92 / SQRT_3, 0.005), "{}", found.k);

        // dl = k x 3.4641016 nm, dvt = k x 28.908723 mV
        assert!(close(found.dl, found.k * 3.464_101_615e-9, 1e-9 * found.dl), "{}", found.dl);
        assert!(close(found.dvt, found.k * 0.028_908_722_99, 1e-9 * found.dvt), "{}", found.dvt);
        assert_eq!(found.variation, "paper");
        assert_eq!(found.point, "typ_1p20V_25C");
    }
}

// MEAN SHIFT

#[test]
fn second_differences_by_hand() {
    // 104.2 - 200 + 96 = 0.2 ps, 110.5 - 200 + 90 = 0.5 ps, half their sum 0.35 ps
    let (length, threshold, shift) = second_differences(&clock_arc());
    assert!(close(length, 0.2, 1e-12), "{length}");
    assert!(close(threshold, 0.5, 1e-12), "{threshold}");
    assert!(close(shift, 0.35, 1e-12), "{shift}");
}

#[test]
fn quadrature_is_exact_to_degree_five() {
    // D = a + b L + c V + d L² + e V² + f L²V² + g L⁴ with E[L²] = 1 and E[L⁴] = 3, so the mean is
    // a + d + e + f + 3g = 100 + 0.4 + 1.1 + 0.05 - 0.06 = 101.49
    let (a, b, c, d, e, f, g) = (100.0, 3.0, -7.0, 0.4, 1.1, 0.05, -0.02);
    let mut grid = vec![vec![0.0; 3]; 3];
    for (i, j) in quadrature_nodes() {
        let (l, v) = (f64::from(i) * SQRT_3, f64::from(j) * SQRT_3);
        grid[(i + 1) as usize][(j + 1) as usize] =
            a + b * l + c * v + d * l.powi(2) + e * v.powi(2) + f * l.powi(2) * v.powi(2) + g * l.powi(4);
    }
    let mean = quadrature_mean(&grid).unwrap();
    assert!(close(mean, 101.49, 1e-12), "{mean}");
}

#[test]
fn misshapen_grid_fails() {
    assert!(quadrature_mean(&[vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]]).is_err());
    assert!(quadrature_mean(&[vec![1.0, 2.0, 3.0], vec![4.0, 5.0, 6.0]]).is_err());
}

#[test]
fn not_a_number_node_fails() {
    let mut grid = quadratic_grid(100.0, 4.1, 10.25, 0.1, 0.25);
    grid[2][0] = f64::NAN;
    assert!(quadrature_mean(&grid).is_err());
    assert!(judge_shift(0.35, 100.0, &grid).is_err());
}

// The CLK to Q case: D_LL σ² = -0.5 ps and D_VV σ² = 3 ps, so D = 50 + 4 l + 12 v - 0.25 l² + 1.5 v²
// and the true shift is ½(-0.5 + 3) = 1.25 ps, with 25 % of it 0.3125 ps.
fn clock_to_q_grid() -> Vec<Vec<f64>> {
    quadratic_grid(50.0, 4.0, 12.0, -0.25, 1.5)
}

#[test]
fn true_shift_agrees() {
    let judged = judge_shift(1.25, 50.0, &clock_to_q_grid()).unwrap();
    assert!(close(judged.mean, 51.25, 1e-12), "{}", judged.mean);
    assert!(close(judged.shift, 1.25, 1e-12), "{}", judged.shift);
    assert!(judged.agrees);
}

#[test]
fn doubled_shift_disagrees() {
    assert!(!judge_shift(2.5, 50.0, &clock_to_q_grid()).unwrap().agrees);
}

#[test]
fn flipped_length_curvature_disagrees() {
    // ½(0.5 + 3) = 1.75 ps, 0.5 ps from the true shift
    assert!(!judge_shift(1.75, 50.0, &clock_to_q_grid()).unwrap().agrees);
}

#[test]
fn share_limit_either_side() {
    let grid = clock_to_q_grid();
    assert!(judge_shift(1.25 + 0.31, 50.0, &grid).unwrap().agrees);
    assert!(!judge_shift(1.25 + 0.315, 50.0, &grid).unwrap().agrees);
    assert!(judge_shift(1.25 - 0.31, 50.0, &grid).unwrap().agrees);
    assert!(!judge_shift(1.25 - 0.315, 50.0, &grid).unwrap().agrees);
}

#[test]
fn floor_rules_near_zero() {
    // a flat grid has no shift, so 25 % of it is nothing and the 0.02 ps floor decides
    let grid = vec![vec![50.0; 3]; 3];
    assert!(judge_shift(0.019, 50.0, &grid).unwrap().agrees);
    assert!(!judge_shift(0.021, 50.0, &grid).unwrap().agrees);
    assert!(judge_shift(-0.019, 50.0, &grid).unwrap().agrees);
    assert!(!judge_shift(-0.021, 50.0, &grid).unwrap().agrees);
}

#[test]
fn not_a_number_shift_fails() {
    assert!(judge_shift(f64::NAN, 50.0, &clock_to_q_grid()).is_err());
}

#[test]
fn not_a_number_nominal_never_agrees() {
    let judged = judge_shift(1.25, f64::NAN, &clock_to_q_grid());
    assert!(judged.map_or(true, |judged| !judged.agrees));
}

// CHECK

#[test]
fn consistent_figures_pass() {
    let sensitivity = point();
    assert_eq!(failures(&sensitivity, &figures(&sensitivity)).unwrap(), Vec::<String>::new());
}

fn single_failure(sensitivity: &PointSensitivity, figures: &PointNonlinearity) -> String {
    let found = failures(sensitivity, figures).unwrap();
    assert_eq!(found.len(), 1, "{found:?}");
    found[0].clone()
}

#[test]
fn one_sided_alpha_twice_the_central_fails() {
    // one-sided 2.0 ps/nm against a central 1.0
    let mut sensitivity = point();
    sensitivity.arcs[1].alpha = 1.0;
    let failure = single_failure(&sensitivity, &figures(&sensitivity));
    assert!(failure.contains("RESET_B->Q fall: α"), "{failure}");
}

#[test]
fn one_sided_beta_of_the_wrong_sign_fails() {
    // (77 - 80) / 20 = -0.15 ps/mV against a central 0.29
    let mut sensitivity = point();
    sensitivity.arcs[1].delays.threshold_up = 77.0;
    let failure = single_failure(&sensitivity, &figures(&sensitivity));
    assert!(failure.contains("RESET_B->Q fall: β"), "{failure}");
}

#[test]
fn one_sided_limit_either_side() {
    // central α = 2.0 ps/nm allows one-sided values from 1.6 to 2.4: D(+σ_L) = 80 + 2 x 2.398 =
    // 84.796 passes and 84.804 (2.402) fails, 83.204 (1.602) passes and 83.196 (1.598) fails
    let figures = figures(&point());
    for (length_up, passes) in [(84.796, true), (84.804, false), (83.204, true), (83.196, false)] {
        let mut sensitivity = point();
        sensitivity.arcs[1].alpha = 2.0;
        sensitivity.arcs[1].delays.length_up = length_up;
        let found = failures(&sensitivity, &figures).unwrap();
        assert_eq!(found.is_empty(), passes, "D(+σ_L) = {length_up}: {found:?}");
    }
}

#[test]
fn no_quadrature_arc_fails() {
    let mut sensitivity = point();
    sensitivity.arcs[0].quadrature = None;
    let failure = single_failure(&sensitivity, &figures(&sensitivity));
    assert!(failure.contains("no arc was checked by quadrature"), "{failure}");
}

#[test]
fn disagreeing_quadrature_fails() {
    // the grid's curvature doubled: shift 0.1 + 0.25 + 0.35 = 0.7 ps against 0.35
    let mut sensitivity = point();
    sensitivity.arcs[0].quadrature = Some(quadratic_grid(100.0, 4.1, 10.25, 0.2, 0.5));
    // the whole shift and both axes disagree
    let found = failures(&sensitivity, &figures(&point())).unwrap();
    assert_eq!(found.len(), 3, "{found:?}");
    assert!(found[0].contains("CLK->Q rise: mean shift"), "{found:?}");
    assert!(found[1].contains("ΔL part") && found[2].contains("ΔVt part"), "{found:?}");
}

// Each axis alone. On the grid of clock_to_q_grid (c = -0.25, e = 1.5 per σ²) the quadrature's
// axis shifts are -0.25 and 1.5 ps, so ½D_LL σ² = -0.25 ps and ½D_VV σ² = 1.5 ps agree.

#[test]
fn axes_agree_on_the_true_curvature() {
    let axes = judge_axes(-0.5, 3.0, &clock_to_q_grid()).unwrap();
    assert!(close(axes.length, -0.25, 1e-12) && close(axes.threshold, 1.5, 1e-12), "{axes:?}");
    assert!(axes.length_agrees && axes.threshold_agrees);
}

#[test]
fn doubled_or_dropped_length_curvature_fails_its_axis() {
    // D_LL σ² doubled to -1.0 ps: the whole shift 1.0 ps is 20 % off 1.25 and passes its 25 %,
    // but the ΔL part -0.5 ps against -0.25 ps fails
    assert!(judge_shift(0.5 * (-1.0 + 3.0), 50.0, &clock_to_q_grid()).unwrap().agrees);
    let axes = judge_axes(-1.0, 3.0, &clock_to_q_grid()).unwrap();
    assert!(!axes.length_agrees && axes.threshold_agrees);
    // D_LL dropped: whole shift 1.5 ps, 20 % off, passes; the ΔL part 0 against -0.25 fails
    assert!(judge_shift(1.5, 50.0, &clock_to_q_grid()).unwrap().agrees);
    assert!(!judge_axes(0.0, 3.0, &clock_to_q_grid()).unwrap().length_agrees);
}

#[test]
fn axis_limit_either_side() {
    // ΔVt part 1.5 ps: 10 % is 0.15 ps, so halves of 1.64 and 1.36 pass, 1.66 and 1.34 fail
    let grid = clock_to_q_grid();
    assert!(judge_axes(-0.5, 3.28, &grid).unwrap().threshold_agrees);
    assert!(judge_axes(-0.5, 2.72, &grid).unwrap().threshold_agrees);
    assert!(!judge_axes(-0.5, 3.32, &grid).unwrap().threshold_agrees);
    assert!(!judge_axes(-0.5, 2.68, &grid).unwrap().threshold_agrees);
    // a flat grid leaves the 0.02 ps floor
    let flat = vec![vec![50.0; 3]; 3];
    assert!(judge_axes(0.038, 0.0, &flat).unwrap().length_agrees);
    assert!(!judge_axes(0.042, 0.0, &flat).unwrap().length_agrees);
}

#[test]
fn axes_refuse_garbled_input() {
    assert!(judge_axes(f64::NAN, 3.0, &clock_to_q_grid()).is_err());
    assert!(judge_axes(-0.5, 3.0, &[vec![50.0; 3], vec![50.0; 3]]).is_err());
}

#[test]
fn arc_missing_from_the_figures_fails() {
    let sensitivity = point();
    let mut figures = figures(&sensitivity);
    figures.arcs.remove(1);
    assert!(failures(&sensitivity, &figures).is_err());
}

#[test]
fn other_point_fails() {
    let sensitivity = point();
    let mut figures = figures(&sensitivity);
    figures.point = "slow_1p08V_125C".to_string();
    assert!(failures(&sensitivity, &figures).is_err());
}

#[test]
fn no_sensitivity_arc_fails() {
    let mut sensitivity = point();
    let figures = figures(&sensitivity);
    sensitivity.arcs.clear();
    assert!(failures(&sensitivity, &figures).is_err());
}

#[test]
fn written_mean_shift_of_other_delays_fails() {
    let sensitivity = point();
    let mut figures = figures(&sensitivity);
    figures.arcs[0].mean_shift = 0.36;
    let failure = single_failure(&sensitivity, &figures);
    assert!(failure.contains("written mean shift"), "{failure}");
}

// MODEL RANGE

#[test]
fn length_below_the_model_is_flagged() {
    let named = [("-kσ".to_string(), -1e-12), ("nominal".to_string(), 0.0), ("+σ_L".to_string(), 1e-9)];
    let flagged = below_range(&named);
    assert_eq!(flagged.len(), 1, "{flagged:?}");
    assert!(flagged[0].starts_with("-kσ"), "{flagged:?}");
    // a garbled setting is flagged, never taken as inside the range
    assert_eq!(below_range(&[("garbled".to_string(), f64::NAN)]).len(), 1);
}

// ±kσ

#[test]
fn asymmetry_and_linear_prediction_by_hand() {
    // k = 2, σ_L = 2 nm, σ_V = 20 mV, D(+k) = 130 ps, D(-k) = 75 ps:
    // asymmetry (130 - 100) / (100 - 75) = 1.2
    // linear 100 + 2 x (2.05 x 2 + 0.5125 x 20) = 100 + 2 x 14.35 = 128.7 ps, 1.3 ps short of D(+k)
    // one-sided α (104.2 - 100) / 2 = 2.1 ps/nm, β (110.5 - 100) / 20 = 0.525 ps/mV
    let found = arc_nonlinearity(&clock_arc(), 2.0, 2.0, 20.0, 130.0, 75.0).unwrap();
    assert_eq!(found.arc, "sg13g2_dfrbp_1 CLK->Q rise");
    assert!(close(found.asymmetry, 1.2, 1e-12), "{}", found.asymmetry);
    assert!(close(found.linear, 128.7, 1e-12), "{}", found.linear);
    assert!(close(found.linear_error, -1.3, 1e-12), "{}", found.linear_error);
    assert!(close(found.one_sided_alpha, 2.1, 1e-12), "{}", found.one_sided_alpha);
    assert!(close(found.one_sided_beta, 0.525, 1e-12), "{}", found.one_sided_beta);
    assert!(close(found.mean_shift, 0.35, 1e-12), "{}", found.mean_shift);

    // quadrature mean 100 + 0.1 + 0.25
    let quadrature = found.quadrature.unwrap();
    assert!(close(quadrature.shift, 0.35, 1e-12), "{}", quadrature.shift);
    assert!(quadrature.agrees);
}

#[test]
fn arc_without_a_grid_has_no_quadrature() {
    let found = arc_nonlinearity(&reset_arc(), 2.0, 2.0, 20.0, 110.0, 55.0).unwrap();
    assert!(found.quadrature.is_none());
    // (110 - 80) / (80 - 55) = 1.2
    assert!(close(found.asymmetry, 1.2, 1e-12), "{}", found.asymmetry);
}

#[test]
fn flat_lower_side_fails() {
    assert!(arc_nonlinearity(&clock_arc(), 2.0, 2.0, 20.0, 130.0, 100.0).is_err());
}

// STEPS AS RUN

#[test]
fn steps_come_from_the_settings_that_ran() {
    use kalvt::spice::deck::Setting;
    use kalvt::variation::sensitivity::steps_of;
    // 2 nm and 20 mV as m and V give 2 nm and 20 mV back
    let (length, threshold) = steps_of(&settings(2e-9, 0.02, true)).unwrap();
    assert!(close(length, 2.0, 1e-12) && close(threshold, 20.0, 1e-12), "{length} {threshold}");
    // ΔL applied at 2 h up but h down is no central difference
    let mut uneven = settings(2e-9, 0.02, false);
    uneven[1] = Setting { dl: 4e-9, dvt: 0.0 };
    assert!(steps_of(&uneven).is_err());
    let mut mixed = settings(2e-9, 0.02, false);
    mixed[3] = Setting { dl: 1e-9, dvt: 0.02 };
    assert!(steps_of(&mixed).is_err());
    assert!(steps_of(&settings(2e-9, 0.02, false)[..4]).is_err());
}

// CELLS OF THE ±kσ RUNS

// A cell that sets k but is not in the library: its arcs have sensitivities and no ±kσ runs.
fn with_other_cell() -> PointSensitivity {
    let mut sensitivity = point();
    let mut other = reset_arc();
    other.cell = "sg13g2_dllrq_1".to_string();
    sensitivity.arcs.push(other);
    sensitivity
}

#[test]
fn figures_of_the_library_cells_only_pass() {
    let sensitivity = with_other_cell();
    assert_eq!(failures(&sensitivity, &figures(&point())).unwrap(), Vec::<String>::new());
}

#[test]
fn a_cell_of_the_figures_without_its_arcs_fails() {
    let sensitivity = with_other_cell();
    let mut figures = figures(&point());
    figures.cells.push("sg13g2_dllrq_1".to_string());
    assert!(failures(&sensitivity, &figures).is_err());
}

#[test]
fn a_cell_of_the_figures_without_sensitivities_fails() {
    let sensitivity = point();
    let mut figures = figures(&sensitivity);
    figures.cells.push("sg13g2_dfrbpq_1".to_string());
    let failure = single_failure(&sensitivity, &figures);
    assert!(failure.contains("sg13g2_dfrbpq_1 of the nonlinearity figures has no sensitivity"), "{failure}");
}

#[test]
fn figures_naming_no_cell_fail() {
    let sensitivity = point();
    let mut figures = figures(&sensitivity);
    figures.cells.clear();
    assert!(failures(&sensitivity, &figures).is_err());
}

#[test]
fn a_quadrature_arc_outside_the_figures_fails() {
    let mut sensitivity = with_other_cell();
    sensitivity.arcs[0].cell = "sg13g2_dllrq_1".to_string();
    let mut figures = figures(&point());
    figures.arcs.remove(0);
    let found = failures(&sensitivity, &figures).unwrap();
    assert!(found.iter().any(|failure| failure.contains("the quadrature arc's cell has no nonlinearity figures")), "{found:?}");
}
