use kalvt::check::unseen::{bilinear, linear};

const EXACT: f64 = 1e-12;

// 3 x 4, every corner different
const INDEX_1: [f64; 3] = [0.1, 0.4, 1.0];
const INDEX_2: [f64; 4] = [0.02, 0.1, 0.3, 0.9];

fn values() -> Vec<Vec<f64>> {
    vec![vec![1.0, 2.0, 4.0, 8.0], vec![1.5, 3.0, 5.5, 10.0], vec![3.0, 4.5, 7.0, 13.0]]
}

fn at(x1: f64, x2: f64) -> f64 {
    bilinear(&INDEX_1, &INDEX_2, &values(), x1, x2).unwrap_or_else(|error| panic!("{error:#}"))
}

fn assert_exact(found: f64, expected: f64) {
    assert!((found - expected).abs() < EXACT, "{found} against {expected}");
}

// BILINEAR

#[test]
fn off_the_grid_in_both_axes() {
    // x1 = 0.2 in [0.1, 0.4]: t1 = 1/3; x2 = 0.2 in [0.1, 0.3]: t2 = 1/2
    // corners 2.0 (0.1, 0.1), 3.0 (0.4, 0.1), 4.0 (0.1, 0.3), 5.5 (0.4, 0.3)
    // 2/3 * 1/2 * 2.0 + 1/3 * 1/2 * 3.0 + 2/3 * 1/2 * 4.0 + 1/3 * 1/2 * 5.5
    //   = (8 + 6 + 16 + 11) / 12 = 41/12
    assert_exact(at(0.2, 0.2), 41.0 / 12.0);
}

#[test]
fn in_the_last_interval_of_both_axes() {
    // x1 = 0.8 in [0.4, 1.0]: t1 = 2/3; x2 = 0.75 in [0.3, 0.9]: t2 = 3/4
    // corners 5.5 (0.4, 0.3), 7.0 (1.0, 0.3), 10.0 (0.4, 0.9), 13.0 (1.0, 0.9)
    // 1/3 * 1/4 * 5.5 + 2/3 * 1/4 * 7.0 + 1/3 * 3/4 * 10.0 + 2/3 * 3/4 * 13.0
    //   = (5.5 + 14 + 30 + 78) / 12 = 10.625
    assert_exact(at(0.8, 0.75), 10.625);
}

#[test]
fn on_a_grid_point_and_on_every_corner() {
    for (i, &x1) in INDEX_1.iter().enumerate() {
        for (j, &x2) in INDEX_2.iter().enumerate() {
            assert_eq!(at(x1, x2), values()[i][j], "at ({x1}, {x2})");
        }
    }
}

#[test]
fn on_a_grid_line_between_points() {
    // x1 = 0.4 on the index; x2 = 0.06 halfway from 0.02 to 0.1: (1.5 + 3.0) / 2
    assert_exact(at(0.4, 0.06), 2.25);
    // x1 = 0.25 halfway from 0.1 to 0.4; x2 = 0.9 on the index: (8.0 + 10.0) / 2
    assert_exact(at(0.25, 0.9), 9.0);
}

#[test]
fn a_point_outside_the_index_fails() {
    for (x1, x2) in [(0.09, 0.2), (1.01, 0.2), (0.2, 0.01), (0.2, 0.91), (f64::NAN, 0.2)] {
        let error = bilinear(&INDEX_1, &INDEX_2, &values(), x1, x2).expect_err("no extrapolation");
        println!("({x1}, {x2}): {error:#}");
    }
}

#[test]
fn a_table_that_does_not_fit_its_index_fails() {
    let mut short = values();
    short[1].pop();
    assert!(bilinear(&INDEX_1, &INDEX_2, &short, 0.2, 0.2).is_err());
    assert!(bilinear(&[0.1, 0.4, 0.4], &INDEX_2, &values(), 0.2, 0.2).is_err());
    assert!(bilinear(&[0.1], &INDEX_2, &[vec![1.0, 2.0, 4.0, 8.0]], 0.1, 0.2).is_err());
}

// LINEAR

const INDEX: [f64; 4] = [0.1, 0.3, 0.6, 1.0];
const LINE: [f64; 4] = [0.2, 0.25, 0.4, 0.9];

#[test]
fn linear_off_the_grid_in_the_last_interval_and_on_points() {
    // 0.2 halfway from 0.1 to 0.3: (0.2 + 0.25) / 2
    assert_exact(linear(&INDEX, &LINE, 0.2).unwrap(), 0.225);
    // 0.8 halfway from 0.6 to 1.0: (0.4 + 0.9) / 2
    assert_exact(linear(&INDEX, &LINE, 0.8).unwrap(), 0.65);
    for (x, y) in INDEX.iter().zip(LINE) {
        assert_eq!(linear(&INDEX, &LINE, *x).unwrap(), y);
    }
}

#[test]
fn linear_outside_the_index_fails() {
    assert!(linear(&INDEX, &LINE, 0.09).is_err());
    assert!(linear(&INDEX, &LINE, 1.0001).is_err());
    assert!(linear(&INDEX, &LINE[..3], 0.2).is_err());
}
