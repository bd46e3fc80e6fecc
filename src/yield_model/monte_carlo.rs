use anyhow::{Result, bail};
use nalgebra::{DMatrix, SymmetricEigen};
use rand_chacha::ChaCha8Rng;
use rand_chacha::rand_core::{Rng, SeedableRng};
use rayon::prelude::*;
use serde::Serialize;

use super::bounds::Parameter;
use super::input::{Loadings, MonteCarlo};
use super::special::{RandomPart, phi, phi_inverse};

// SITES

/// One site of the die: its loading vector on Z₁..Z_p, the σ_wdr of its devices and their count.
#[derive(Clone, Debug, PartialEq)]
pub struct Site {
    pub loading: Vec<f64>,
    pub wdr: f64,
    pub devices: f64,
}

/// G sites with Σ_j a²_gj = σ²_wds(g). Where a spread is unequal, σ_wds and σ_wdr rise together
/// evenly from the first site to the last, so each end of each spread is met and the last site
/// holds both largest parts, the die that comes nearest the bound.
pub fn sites(parameter: &Parameter, monte_carlo: &MonteCarlo) -> Result<Vec<Site>> {
    let count = monte_carlo.sites;
    let n = match parameter.n {
        Some(n) => n,
        None => bail!("the Monte Carlo needs the instance count n"),
    };
    let devices = n / count as f64;
    if devices < 1.0 {
        bail!("n = {n} gives fewer than one device for each of {count} sites");
    }
    if devices.fract() != 0.0 {
        bail!("n = {n} does not share into whole devices over {count} sites");
    }
    let triplet = parameter.triplet;
    let unequal = triplet.wds.least != triplet.wds.greatest || triplet.wdr.least != triplet.wdr.greatest;
    if unequal && count < 2 {
        bail!("an unequal σ_wds or σ_wdr spread needs at least 2 sites");
    }

    let directions = match &monte_carlo.loadings {
        Loadings::Sphere => sphere_directions(count, parameter.p as usize),
        Loadings::Spatial { grid, correlation_length } => {
            spatial_directions(*grid, *correlation_length, parameter.p as usize)?
        }
    };

    let share = |g: usize| if count > 1 { g as f64 / (count - 1) as f64 } else { 0.0 };
    Ok(directions
        .into_iter()
        .enumerate()
        .map(|(g, direction)| {
            let wds = triplet.wds.least + (triplet.wds.greatest - triplet.wds.least) * share(g);
            let wdr = triplet.wdr.least + (triplet.wdr.greatest - triplet.wdr.least) * share(g);
            Site { loading: direction.iter().map(|a| a * wds).collect(), wdr, devices }
        })
        .collect())
}

/// Unit vectors spread over the sphere in p dimensions: a Kronecker sequence in the unit cube,
/// taken through Φ⁻¹ and normalised. At p = 1 every site loads +1, the paper's special case.
pub fn sphere_directions(count: usize, p: usize) -> Vec<Vec<f64>> {
    if p == 1 {
        return vec![vec![1.0]; count];
    }

    // Steps 1/g^j, with g the positive root of g^(p+1) = g + 1
    let mut g = 2.0_f64;
    for _ in 0..100 {
        g = (1.0 + g).powf(1.0 / (p as f64 + 1.0));
    }
    let steps: Vec<f64> = (1..=p).map(|j| g.powi(-(j as i32))).collect();

    (1..=count)
        .map(|i| {
            let point: Vec<f64> =
                steps.iter().map(|step| phi_inverse((0.5 + i as f64 * step).fract())).collect();
            let norm = point.iter().map(|a| a * a).sum::<f64>().sqrt();
            point.iter().map(|a| a / norm).collect()
        })
        .collect()
}

/// Unit rows of the p leading principal components of exp(-d/λ) over a grid × grid die of unit
/// side, each row scaled by √eigenvalue before it is normalised.
pub fn spatial_directions(grid: usize, correlation_length: f64, p: usize) -> Result<Vec<Vec<f64>>> {
    let count = grid * grid;
    if p > count {
        bail!("p = {p} is more than the {count} sites of the grid");
    }
    let position = |g: usize| ((g % grid) as f64 + 0.5, (g / grid) as f64 + 0.5);
    let correlation = DMatrix::from_fn(count, count, |a, b| {
        let ((xa, ya), (xb, yb)) = (position(a), position(b));
        let distance = ((xa - xb).powi(2) + (ya - yb).powi(2)).sqrt() / grid as f64;
        (-distance / correlation_length).exp()
    });
    let eigen = SymmetricEigen::new(correlation);
    let mut order: Vec<usize> = (0..count).collect();
    order.sort_by(|&a, &b| eigen.eigenvalues[b].total_cmp(&eigen.eigenvalues[a]));

    let mut rows = Vec::with_capacity(count);
    for g in 0..count {
        let row: Vec<f64> = order[..p]
            .iter()
            .map(|&j| eigen.eigenvalues[j].max(0.0).sqrt() * eigen.eigenvectors[(g, j)])
            .collect();
        let norm = row.iter().map(|a| a * a).sum::<f64>().sqrt();
        if !(norm > 0.0) {
            bail!("site {g} has no loading on the {p} leading components");
        }
        rows.push(row.iter().map(|a| a / norm).collect());
    }
    Ok(rows)
}

// DIES

/// Uniform in the open interval (0, 1) from 53 random bits.
fn uniform(rng: &mut ChaCha8Rng) -> f64 {
    ((rng.next_u64() >> 11) as f64 + 0.5) / (1u64 << 53) as f64
}

/// The die's largest value over its sites: σ_dd Z_dd + a_g·Z + the largest random part of the
/// site's devices, drawn at once by inverse transform.
pub fn die_value(dd: f64, z_dd: f64, z: &[f64], sites: &[Site], random: RandomPart, uniforms: &[f64]) -> f64 {
    sites
        .iter()
        .zip(uniforms)
        .map(|(site, &u)| {
            let systematic: f64 = site.loading.iter().zip(z).map(|(a, z)| a * z).sum();
            dd * z_dd + systematic + site.wdr * random.largest_of(site.devices, u)
        })
        .fold(f64::NEG_INFINITY, f64::max)
}

/// One value a die. Die i draws from stream i of a ChaCha8 generator seeded with `seed`, so the
/// result does not depend on the thread count.
pub fn die_values(parameter: &Parameter, monte_carlo: &MonteCarlo) -> Result<Vec<f64>> {
    let sites = sites(parameter, monte_carlo)?;
    let p = parameter.p as usize;
    let values: Vec<f64> = (0..monte_carlo.dies)
        .into_par_iter()
        .with_min_len(64)
        .map(|die| {
            let mut rng = ChaCha8Rng::seed_from_u64(monte_carlo.seed);
            rng.set_stream(die as u64);
            let z_dd = phi_inverse(uniform(&mut rng));
            let z: Vec<f64> = (0..p).map(|_| phi_inverse(uniform(&mut rng))).collect();
            let uniforms: Vec<f64> = (0..sites.len()).map(|_| uniform(&mut rng)).collect();
            die_value(parameter.triplet.dd, z_dd, &z, &sites, parameter.random, &uniforms)
        })
        .collect();
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        bail!("a die's value is not finite ({bad})");
    }
    Ok(values)
}

/// Dies whose value is at most x.
pub fn passing(values: &[f64], x: f64) -> usize {
    values.iter().filter(|&&value| value <= x).count()
}

// PASS RULE

/// Three binomial σ, one-sided, as a tail probability.
pub fn three_sigma_tail() -> f64 {
    phi(-3.0)
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Judgement {
    pub x: f64,
    pub bound: f64,
    pub sampled: f64,
    pub dies: usize,
    pub failures: usize,
    pub expected_failures: f64,
    pub sigma: f64,            // √(Y(1-Y)/N) from the bound
    pub excess_in_sigma: f64,  // (bound - sampled)/σ
    pub tail: Option<f64>,     // exact binomial P{failures ≥ seen}, where fewer than 10 are expected
    pub pass: bool,
}

/// The bound may exceed the sampled yield by at most three binomial σ, with σ from the bound.
/// Where fewer than 10 dies are expected to fail, the exact binomial tail of the failures seen
/// must be at least that of three σ.
pub fn judge(x: f64, bound: f64, passed: usize, dies: usize) -> Result<Judgement> {
    if dies == 0 {
        bail!("no dies to judge");
    }
    if passed > dies {
        bail!("{passed} passing dies out of {dies}");
    }
    if !(0.0..=1.0).contains(&bound) {
        bail!("bound {bound} at x = {x} is not a probability");
    }
    let total = dies as f64;
    let failures = dies - passed;
    let sampled = passed as f64 / total;
    let expected_failures = total * (1.0 - bound);
    let sigma = (bound * (1.0 - bound) / total).sqrt();
    let excess_in_sigma = if sigma > 0.0 { (bound - sampled) / sigma } else { f64::NAN };

    let (tail, pass) = if expected_failures < 10.0 {
        let tail = binomial_tail(dies, 1.0 - bound, failures);
        (Some(tail), tail >= three_sigma_tail())
    } else {
        (None, bound - sampled <= 3.0 * sigma)
    };
    Ok(Judgement { x, bound, sampled, dies, failures, expected_failures, sigma, excess_in_sigma, tail, pass })
}

/// P{X ≥ k} for X ~ Binomial(n, q), as 1 - Σ_{j<k} P{X = j}.
pub fn binomial_tail(n: usize, q: f64, k: usize) -> f64 {
    if k == 0 {
        return 1.0;
    }
    if q <= 0.0 {
        return 0.0;
    }
    if q >= 1.0 {
        return 1.0;
    }
    let mut term = (n as f64 * (-q).ln_1p()).exp();
    let mut below = 0.0;
    for j in 0..k.min(n + 1) {
        below += term;
        term *= (n - j) as f64 / (j + 1) as f64 * q / (1.0 - q);
    }
    (1.0 - below).max(0.0)
}
