use kalvt::yield_model::bounds::{
    Bound, Parameter, Spread, Triplet, equal_free_general, probability, equal_free_p1, equal_general, equal_p1, parametric_yield,
    timing_free_general, timing_free_p1,
};
use kalvt::yield_model::input::{self, Model, Stage};
use kalvt::yield_model::quadrature::{integrate, integrate_above, integrate_below, integrate_line};
use kalvt::yield_model::special::{ChiSquare, RandomPart, density, ln_phi, phi, phi_inverse};
use kalvt::yield_model::timing::{invert, path_triplet, setting, setting_multiple, stage_triplet};

fn close(a: f64, b: f64, tolerance: f64) -> bool {
    (a - b).abs() <= tolerance
}

fn equal(n: f64, p: u32, random: RandomPart) -> Parameter {
    Parameter { triplet: Triplet::equal(1.0), p, n: Some(n), random }
}

fn unequal(p: u32, random: RandomPart) -> Parameter {
    Parameter {
        triplet: Triplet { dd: 0.8, wds: Spread::new(0.6, 1.1), wdr: Spread::new(0.7, 1.3) },
        p,
        n: Some(1e4),
        random,
    }
}

// QUADRATURE

#[test]
fn kronrod_rule_is_exact_for_polynomials_to_degree_22() {
    for degree in 0..=22 {
        let value = integrate(|x| x.powi(degree), -1.0, 2.0, 1e-13).unwrap();
        let exact = (2f64.powi(degree + 1) - (-1f64).powi(degree + 1)) / f64::from(degree + 1);
        assert!(close(value, exact, 1e-9 * exact.abs().max(1.0)), "degree {degree}: {value} against {exact}");
    }
}

#[test]
fn infinite_ranges_integrate_the_normal_density() {
    assert!(close(integrate_line(density, 1e-13).unwrap(), 1.0, 1e-12));
    assert!(close(integrate_above(density, 1.5, 1e-13).unwrap(), phi(-1.5), 1e-12));
    assert!(close(integrate_below(density, -0.5, 1e-13).unwrap(), phi(-0.5), 1e-12));
    assert!(close(integrate_line(|z| z * z * density(z), 1e-13).unwrap(), 1.0, 1e-11));
}

#[test]
fn quadrature_that_cannot_converge_fails() {
    assert!(integrate(|x| 1.0 / x, 0.0, 1.0, 1e-12).is_err());
    assert!(integrate(|_| f64::NAN, 0.0, 1.0, 1e-12).is_err());
    assert!(integrate(|x| x, 0.0, f64::INFINITY, 1e-12).is_err());
}

// SPECIAL FUNCTIONS

#[test]
fn normal_distribution_and_its_inverse() {
    assert_eq!(phi(0.0), 0.5);
    for x in [-8.0, -3.0, -0.3, 0.7, 4.0, 9.0] {
        assert!(close(phi(x) + phi(-x), 1.0, 1e-15));
        let tail = phi(-x.abs());
        assert!(close(phi_inverse(tail), -x.abs(), 1e-9 * x.abs().max(1.0)), "Φ⁻¹ at {x}");
    }
    assert!(close(phi(-3.0), 1.349_898_031_630_094_6e-3, 1e-17));
    for p in [1e-300, 1e-12, 0.02] {
        assert!(close(phi(phi_inverse(p)) / p, 1.0, 1e-12), "Φ(Φ⁻¹({p}))");
    }
}

#[test]
fn ln_phi_keeps_the_upper_tail() {
    // ln Φ(8) = log1p(-6.22e-16); 1 - Φ(8) in double precision would read 0 or 1.1e-16
    let tail = phi(-8.0);
    assert!(close(ln_phi(8.0), -tail - tail * tail / 2.0, 1e-30));
    assert!(ln_phi(8.0) < 0.0);
    assert!(close(ln_phi(-2.0), phi(-2.0).ln(), 1e-15));
}

#[test]
fn power_keeps_its_precision_at_n_1e12() {
    // At y = 7 the yield of 1e12 draws is exp(-1e12 Φ(-7)) ≈ 0.278; Φ(7)^n in plain powers is
    // off in the fourth digit because 1 - Φ(-7) rounds.
    let n = 1e12;
    let tail = phi(-7.0);
    let expected = (-n * (tail + tail * tail / 2.0)).exp();
    let value = RandomPart::Normal.cdf_power(7.0, n);
    assert!(close(value, expected, 1e-13), "{value} against {expected}");
    assert!((phi(7.0).powf(n) - expected).abs() > 1e-6, "plain powers should lose precision here");
    let largest = RandomPart::Normal.largest_of(n, 0.5);
    assert!(close(RandomPart::Normal.cdf_power(largest, n), 0.5, 1e-9));
}

#[test]
fn truncated_part_at_its_ends() {
    let part = RandomPart::Truncated(3.0);
    assert_eq!(part.cdf(3.000_001), 1.0);
    assert_eq!(part.cdf(-3.000_001), 0.0);
    assert!(part.cdf(2.999_999) < 1.0);
    assert!(part.cdf(-2.999_999) > 0.0);
    assert!(close(part.cdf(0.0), 0.5, 1e-15));
    let mass = 1.0 - 2.0 * phi(-3.0);
    assert!(close(part.cdf(1.0), (phi(1.0) - phi(-3.0)) / mass, 1e-15));
    assert!(part.largest_of(1e12, 0.999_999) <= 3.0);
    assert!(part.largest_of(1e12, 1e-9) > 2.99);
}

#[test]
fn chi_square_of_four_degrees() {
    // F_χ²4(q) = 1 - e^(-q/2)(1 + q/2)
    let chi = ChiSquare::new(4).unwrap();
    for q in [0.5, 3.0, 12.0] {
        assert!(close(chi.distribution(q), 1.0 - (-q / 2.0).exp() * (1.0 + q / 2.0), 1e-14));
    }
    assert!(close(integrate_above(|root| chi.root_density(root), 0.0, 1e-13).unwrap(), 1.0, 1e-12));
    assert!(ChiSquare::new(0).is_err());
}

// BOUNDS AGAINST THE PAPER'S EQUAL-VARIANCE FORMS

#[test]
fn general_forms_reduce_to_the_equal_variance_forms() {
    for random in [RandomPart::Normal, RandomPart::Truncated(3.0)] {
        for n in [1e3, 1e9] {
            for x in [-1.0, 2.5, 6.0] {
                let p1 = parametric_yield(&equal(n, 1, random), Bound::P1, x).unwrap();
                assert!(close(p1, equal_p1(x, n, random).unwrap(), 1e-9), "(18) against (21) at {x}, n {n}");
                let p4 = parametric_yield(&equal(n, 4, random), Bound::General, x).unwrap();
                assert!(close(p4, equal_general(x, n, 4, random).unwrap(), 1e-9), "(33) against (36) at {x}");
            }
        }
    }
    for x in [1.0, 4.0, 7.0] {
        let free = equal(1e6, 1, RandomPart::Truncated(3.0));
        let p1 = parametric_yield(&free, Bound::FreeP1, x).unwrap();
        assert!(close(p1, equal_free_p1(x, 3.0).unwrap(), 1e-10));
        assert!(close(p1, phi((x - 3.0) / 2f64.sqrt()), 1e-10), "(37) in closed form");
        let free6 = Parameter { p: 6, ..free };
        let general = parametric_yield(&free6, Bound::FreeGeneral, x).unwrap();
        assert!(close(general, equal_free_general(x, 3.0, 6).unwrap(), 1e-10));
    }
}

#[test]
fn equal_p1_against_a_hand_value() {
    // n = 1: Φ(x - Z₁ - Z₂) averages to Φ(x / √3)
    assert!(close(equal_p1(1.2, 1.0, RandomPart::Normal).unwrap(), phi(1.2 / 3f64.sqrt()), 1e-11));
}

#[test]
fn bounds_order_as_the_model_says() {
    let x = 5.0;
    let y = |n: f64, p: u32| parametric_yield(&equal(n, p, RandomPart::Normal), Bound::General, x).unwrap();
    assert!(y(1e3, 2) > y(1e6, 2), "more instances, less yield");
    assert!(y(1e6, 2) > y(1e6, 6), "higher p, less yield");
    // (33) at p = 1 bounds Z₁ by |Z₁|, so it stays below (18)
    let p1 = equal(1e6, 1, RandomPart::Normal);
    assert!(parametric_yield(&p1, Bound::General, x).unwrap() < parametric_yield(&p1, Bound::P1, x).unwrap());
    // the n-free bound stays below the form in Φ_t at every n
    let truncated = equal(1e3, 1, RandomPart::Truncated(3.0));
    for x in [2.0, 4.0] {
        let free = parametric_yield(&truncated, Bound::FreeP1, x).unwrap();
        assert!(free <= parametric_yield(&truncated, Bound::P1, x).unwrap() + 1e-12);
    }
    // the worst ends of the spreads give the least yield
    let wide = unequal(1, RandomPart::Normal);
    let narrow = Parameter { triplet: Triplet { wds: Spread::single(0.6), wdr: Spread::single(0.7), ..wide.triplet }, ..wide };
    assert!(parametric_yield(&wide, Bound::P1, 4.0).unwrap() < parametric_yield(&narrow, Bound::P1, 4.0).unwrap());
}

#[test]
fn spread_in_either_order_gives_the_same_bound() {
    let forward = unequal(1, RandomPart::Normal);
    let backward = Parameter {
        triplet: Triplet { dd: 0.8, wds: Spread::new(1.1, 0.6), wdr: Spread::new(1.3, 0.7) },
        ..forward
    };
    assert_eq!(forward, backward);
    for x in [-1.5, 3.0] {
        for bound in [Bound::P1, Bound::General] {
            assert_eq!(
                parametric_yield(&forward, bound, x).unwrap(),
                parametric_yield(&backward, bound, x).unwrap()
            );
        }
    }
}

#[test]
fn forms_in_phi_to_the_n_need_n() {
    let free = Parameter { n: None, ..equal(1.0, 1, RandomPart::Truncated(3.0)) };
    assert!(parametric_yield(&free, Bound::P1, 3.0).is_err());
    assert!(parametric_yield(&free, Bound::FreeP1, 3.0).is_ok());
    assert_eq!(Bound::applicable(&free), vec![Bound::FreeP1, Bound::FreeGeneral]);
}

// TIMING YIELD, INVERSION AND SETTING

const SECTION_6: &str = "
[length]
sigma_dd = 0.5773502691896258
sigma_wds = 0.5773502691896258
sigma_wdr = 0.5773502691896258
[threshold]
sigma_dd = 0.5773502691896258
sigma_wds = 0.5773502691896258
sigma_wdr = 0.5773502691896258
[stage]
alpha = 1.0
beta = 1.0
[path]
p = 6
m = 9
k_t = 3.0
target = 0.90
";

fn timing(text: &str) -> (input::Variation, Stage) {
    match input::parse(text).unwrap().model {
        Model::Timing { variation, stage } => (variation, stage),
        Model::Parametric(_) => panic!("not a timing input"),
    }
}

#[test]
fn section_6_example_recomputed() {
    let (variation, stage) = timing(SECTION_6);
    let result = setting(&variation, stage).unwrap();
    assert!(close(result.tau_over_sigma_dd, 4.9156, 1e-3), "τ/σ = {}", result.tau_over_sigma_dd);
    // (55) at r = 1: δ = (τ/σ) / √3 · √2 / 2
    let hand = result.tau_over_sigma_dd / 3f64.sqrt() * 2f64.sqrt() / 2.0;
    assert!(close(result.k, hand, 1e-12), "k {} against {hand}", result.k);
    assert!(close(result.k, 2.0068, 1e-3));
    let at_tau = timing_free_general(result.tau_over_sigma_dd, 3.0, 9, 6).unwrap();
    assert!(close(at_tau, 0.90, 1e-8));
}

#[test]
fn stage_and_path_triplets_by_hand() {
    let (mut variation, _) = timing(SECTION_6);
    variation.length = Triplet { dd: 2.0, wds: Spread::new(1.0, 1.5), wdr: Spread::new(0.5, 3.0) };
    variation.threshold = Triplet { dd: 10.0, wds: Spread::new(4.0, 6.0), wdr: Spread::new(2.0, 8.0) };
    let stage = Stage { alpha: -3.0, beta: 0.5 };
    let triplet = stage_triplet(&variation, stage);
    assert!(close(triplet.dd, (9.0f64 * 4.0 + 0.25 * 100.0).sqrt(), 1e-12));
    assert!(close(triplet.wds.least, (9.0f64 + 0.25 * 16.0).sqrt(), 1e-12));
    assert!(close(triplet.wdr.greatest, (9.0f64 * 9.0 + 0.25 * 64.0).sqrt(), 1e-12));
    let path = path_triplet(&triplet, 4);
    assert!(close(path.dd, 4.0 * triplet.dd, 1e-12));
    assert!(close(path.wds.greatest, 4.0 * triplet.wds.greatest, 1e-12));
    assert!(close(path.wdr.least, 2.0 * triplet.wdr.least, 1e-12));
    // (51) with |α|
    assert!(close(setting_multiple(120.0, 4, stage, 2.0, 10.0), 120.0 / (4.0 * (6.0 + 5.0)), 1e-12));
}

#[test]
fn section_6_forms_match_the_triplet_forms() {
    let (variation, stage) = timing(SECTION_6);
    let parameter = kalvt::yield_model::timing::path_parameter(&variation, stage);
    let sigma = parameter.triplet.dd;
    for scaled in [2.0, 4.9, 7.0] {
        let p6 = parametric_yield(&parameter, Bound::FreeGeneral, scaled * sigma).unwrap();
        assert!(close(p6, timing_free_general(scaled, 3.0, 9, 6).unwrap(), 1e-10));
        let p1 = Parameter { p: 1, ..parameter };
        let single = parametric_yield(&p1, Bound::FreeP1, scaled * sigma).unwrap();
        assert!(close(single, timing_free_p1(scaled, 3.0, 9).unwrap(), 1e-10));
    }
}

#[test]
fn inversion_round_trip_and_its_limits() {
    let parameter = equal(1e6, 4, RandomPart::Normal);
    let tau = invert(&parameter, Bound::General, 0.9).unwrap();
    assert!(close(parametric_yield(&parameter, Bound::General, tau).unwrap(), 0.9, 1e-8));
    for target in [0.0, 1.0, 1.5, -0.2, f64::NAN] {
        assert!(invert(&parameter, Bound::General, target).is_err(), "target {target}");
    }
    // 1 - Y down to 1e-10 is resolved; just past it the target is refused
    assert!(invert(&parameter, Bound::General, 1.0 - 1e-9).is_ok());
    let error = invert(&parameter, Bound::General, 1.0 - 1e-11).unwrap_err().to_string();
    assert!(error.contains("resolution"), "{error}");
    // A bound that tops out below the target: the n-free bound with k_t past the bracket's top
    let far = Parameter { random: RandomPart::Truncated(200.0), n: Some(1e6), ..parameter };
    let error = invert(&far, Bound::FreeGeneral, 0.5).unwrap_err().to_string();
    assert!(error.contains("above the reach"), "{error}");
    // A target below the bound at the bracket's bottom
    let error = invert(&equal(1.0, 1, RandomPart::Normal), Bound::P1, 1e-30).unwrap_err().to_string();
    assert!(error.contains("below"), "{error}");
}

#[test]
fn setting_needs_n_or_a_truncation() {
    let text = SECTION_6.replace("k_t = 3.0\n", "");
    let error = format!("{:#}", input::parse(&text).unwrap_err());
    assert!(error.contains("path.n"), "{error}");
    let with_n = text.replace("target = 0.90", "target = 0.90\nn = 1e6");
    let (variation, stage) = timing(&with_n);
    let result = setting(&variation, stage).unwrap();
    assert_eq!(result.bound, Bound::General);
    assert!(result.k > 0.0);
    // With a truncation the n-free bound sets τ, whether or not n is given
    let (variation, stage) = timing(&SECTION_6.replace("target = 0.90", "target = 0.90\nn = 1e3"));
    let truncated = setting(&variation, stage).unwrap();
    assert_eq!(truncated.bound, Bound::FreeGeneral);
    assert!(close(truncated.k, 2.0068, 1e-3));
}

#[test]
fn quadrature_results_must_be_probabilities() {
    assert_eq!(probability(1.0 + 1e-10).unwrap(), 1.0);
    assert_eq!(probability(-1e-10).unwrap(), 0.0);
    assert!(probability(1.0 + 2e-9).is_err());
    assert!(probability(-2e-9).is_err());
    assert!(probability(f64::NAN).is_err());
}
