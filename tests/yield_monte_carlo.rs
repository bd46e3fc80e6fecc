use std::path::{Path, PathBuf};

use kalvt::yield_model::bounds::{Parameter, Spread, Triplet};
use kalvt::yield_model::input::{self, Loadings, Model, MonteCarlo};
use kalvt::yield_model::monte_carlo::{
    Site, binomial_tail, die_value, die_values, judge, sites, spatial_directions, sphere_directions, three_sigma_tail,
};
use kalvt::yield_model::run::monte_carlo_report;
use kalvt::yield_model::special::RandomPart;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/yield").join(name)
}

// Every curve of a case must pass the three-σ rule.
fn judge_case(name: &str) {
    let input = input::read(&case(name)).unwrap();
    let Model::Parametric(parametric) = &input.model else { panic!("{name} is not a parametric case") };
    let monte_carlo = input.monte_carlo.as_ref().expect("the case needs [monte_carlo]");
    assert!(!input.curves.is_empty(), "{name} judges no curve");
    let report = monte_carlo_report(&parametric.parameter, monte_carlo, &input.curves).unwrap();
    for curve in &report.curves {
        assert_eq!(curve.judgements.len(), 3, "{name}: a curve is judged at three thresholds");
        for judgement in &curve.judgements {
            assert!(
                judgement.pass,
                "{name}: {} exceeds the sampled yield by more than three binomial σ at x = {}: bound {:.6}, sampled {:.6}, {:.2} σ",
                curve.bound.key(),
                judgement.x,
                judgement.bound,
                judgement.sampled,
                judgement.excess_in_sigma
            );
        }
    }
}

// CASES

#[test]
fn equal_n1e3() {
    judge_case("equal_n1e3.toml");
}

#[test]
fn equal_n1e6() {
    judge_case("equal_n1e6.toml");
}

#[test]
fn equal_n1e3_kt3() {
    judge_case("equal_n1e3_kt3.toml");
}

#[test]
fn equal_n1e6_kt3() {
    judge_case("equal_n1e6_kt3.toml");
}

#[test]
fn p4_n1e6() {
    judge_case("p4_n1e6.toml");
}

#[test]
fn p1_unequal() {
    judge_case("p1_unequal.toml");
}

#[test]
fn p4_unequal() {
    judge_case("p4_unequal.toml");
}

// PASS RULE

#[test]
fn rule_just_past_three_sigma() {
    // bound 0.5 over 10 000 dies: σ = 0.005, three σ = 0.015, i.e. 150 dies
    let inside = judge(1.0, 0.5, 4851, 10_000).unwrap();
    assert!(inside.pass, "one die inside three σ passes");
    let past = judge(1.0, 0.5, 4849, 10_000).unwrap();
    assert!(!past.pass, "one die past three σ fails");
    assert!(judge(1.0, 0.5, 6000, 10_000).unwrap().pass, "a bound below the sample passes");
}

#[test]
fn rule_uses_the_exact_tail_below_ten_expected_failures() {
    // bound 0.9995 over 10 000 dies expects 5 failures
    let judgement = judge(1.0, 0.9995, 9990, 10_000).unwrap();
    assert!(judgement.tail.is_some());
    // P{X ≥ 13} for Binomial(10 000, 5e-4) is 2.0e-3 and P{X ≥ 14} is 7.3e-4, across Φ(-3) = 1.35e-3
    assert!(judge(1.0, 0.9995, 10_000 - 13, 10_000).unwrap().pass);
    assert!(!judge(1.0, 0.9995, 10_000 - 14, 10_000).unwrap().pass);
    // a bound of exactly 1 allows no failure
    assert!(judge(1.0, 1.0, 10_000, 10_000).unwrap().pass);
    assert!(!judge(1.0, 1.0, 9_999, 10_000).unwrap().pass);
}

#[test]
fn binomial_tail_by_hand() {
    // Binomial(4, 0.5): P{X ≥ 3} = 5/16
    assert!((binomial_tail(4, 0.5, 3) - 5.0 / 16.0).abs() < 1e-15);
    assert_eq!(binomial_tail(4, 0.5, 0), 1.0);
    assert!(binomial_tail(10_000, 5e-4, 13) > three_sigma_tail());
    assert!(binomial_tail(10_000, 5e-4, 14) < three_sigma_tail());
}

#[test]
fn rule_refuses_garbled_figures() {
    assert!(judge(1.0, 0.5, 1, 0).is_err());
    assert!(judge(1.0, 0.5, 11, 10).is_err());
    assert!(judge(1.0, 1.2, 5, 10).is_err());
    assert!(judge(1.0, f64::NAN, 5, 10).is_err());
}

// DIES AND SITES

fn site(loading: f64, wdr: f64) -> Site {
    Site { loading: vec![loading], wdr, devices: 1.0 }
}

#[test]
fn die_takes_its_largest_site_in_either_order() {
    // u = 0.5 of one device is a zero random part
    let (low, high) = (site(0.5, 1.0), site(2.0, 1.0));
    let forward = die_value(1.0, 0.1, &[1.0], &[low.clone(), high.clone()], RandomPart::Normal, &[0.5, 0.5]);
    let backward = die_value(1.0, 0.1, &[1.0], &[high, low], RandomPart::Normal, &[0.5, 0.5]);
    assert!((forward - 2.1).abs() < 1e-12);
    assert_eq!(forward, backward);
}

#[test]
fn same_seed_same_dies_on_any_thread_count() {
    let parameter = Parameter { triplet: Triplet::equal(1.0), p: 2, n: Some(1e6), random: RandomPart::Normal };
    let monte_carlo = MonteCarlo { dies: 500, sites: 20, seed: 7, loadings: Loadings::Sphere };
    let one = rayon::ThreadPoolBuilder::new().num_threads(1).build().unwrap();
    let two = rayon::ThreadPoolBuilder::new().num_threads(2).build().unwrap();
    let a = one.install(|| die_values(&parameter, &monte_carlo).unwrap());
    let b = two.install(|| die_values(&parameter, &monte_carlo).unwrap());
    assert_eq!(a, b);
    let other = MonteCarlo { seed: 8, ..monte_carlo };
    assert_ne!(a, die_values(&parameter, &other).unwrap());
}

#[test]
fn sites_meet_both_ends_of_each_spread() {
    let parameter = Parameter {
        triplet: Triplet { dd: 1.0, wds: Spread::new(1.0, 0.6), wdr: Spread::new(0.7, 1.2) },
        p: 3,
        n: Some(1e4),
        random: RandomPart::Normal,
    };
    let monte_carlo = MonteCarlo { dies: 10, sites: 5, seed: 1, loadings: Loadings::Sphere };
    let sites = sites(&parameter, &monte_carlo).unwrap();
    let norm = |site: &Site| site.loading.iter().map(|a| a * a).sum::<f64>().sqrt();
    assert!((norm(&sites[0]) - 0.6).abs() < 1e-12 && (norm(&sites[4]) - 1.0).abs() < 1e-12);
    assert!((sites[0].wdr - 0.7).abs() < 1e-12 && (sites[4].wdr - 1.2).abs() < 1e-12);
    assert!(sites.iter().all(|site| site.devices == 2000.0));

    let single = MonteCarlo { sites: 1, ..monte_carlo.clone() };
    assert!(super_sites_error(&parameter, &single).contains("at least 2 sites"));
    let crowded = MonteCarlo { sites: 20_000, ..monte_carlo.clone() };
    assert!(super_sites_error(&parameter, &crowded).contains("fewer than one device"));
    let uneven = MonteCarlo { sites: 3, ..monte_carlo };
    assert!(super_sites_error(&parameter, &uneven).contains("whole devices"));
}

fn super_sites_error(parameter: &Parameter, monte_carlo: &MonteCarlo) -> String {
    sites(parameter, monte_carlo).unwrap_err().to_string()
}

#[test]
fn sphere_directions_are_unit_and_spread() {
    let directions = sphere_directions(1000, 4);
    assert!(directions.iter().all(|d| (d.iter().map(|a| a * a).sum::<f64>() - 1.0).abs() < 1e-12));
    // The best of 1000 spread directions nearly meets any unit vector, which a bunched set would not
    for probe in [[1.0, 0.0, 0.0, 0.0], [0.5, -0.5, 0.5, -0.5], [0.0, 0.0, -0.6, 0.8]] {
        let best = directions
            .iter()
            .map(|d| d.iter().zip(&probe).map(|(a, b)| a * b).sum::<f64>())
            .fold(f64::NEG_INFINITY, f64::max);
        assert!(best > 0.9, "probe {probe:?}: best {best}");
    }
    assert_eq!(sphere_directions(3, 1), vec![vec![1.0]; 3]);
}

#[test]
fn spatial_components_rebuild_the_correlation() {
    // With p = G the loadings give back exp(-d/λ) exactly, whose diagonal is 1
    let grid = 3;
    let rows = spatial_directions(grid, 0.4, grid * grid).unwrap();
    let position = |g: usize| (((g % grid) as f64 + 0.5) / 3.0, ((g / grid) as f64 + 0.5) / 3.0);
    for a in 0..9 {
        for b in 0..9 {
            let ((xa, ya), (xb, yb)) = (position(a), position(b));
            let expected = (-((xa - xb).powi(2) + (ya - yb).powi(2)).sqrt() / 0.4).exp();
            let product: f64 = rows[a].iter().zip(&rows[b]).map(|(u, v)| u * v).sum();
            assert!((product - expected).abs() < 1e-9, "sites {a}, {b}: {product} against {expected}");
        }
    }
    assert!(spatial_directions(2, 0.4, 5).is_err());
}
