use statrs::distribution::{ChiSquared, Continuous, ContinuousCDF};
use libm::erfc;
use statrs::function::erf::erfc_inv;

use std::f64::consts::{FRAC_1_SQRT_2, SQRT_2};

// STANDARD NORMAL

pub fn density(x: f64) -> f64 {
    (-0.5 * x * x).exp() / (2.0 * std::f64::consts::PI).sqrt()
}

pub fn phi(x: f64) -> f64 {
    0.5 * erfc(-x * FRAC_1_SQRT_2)
}

/// ln Φ(x). Above zero it is log1p(-Φ(-x)), which keeps n·ln Φ exact for n up to 1e12.
pub fn ln_phi(x: f64) -> f64 {
    if x > 0.0 { (-phi(-x)).ln_1p() } else { phi(x).ln() }
}

pub fn phi_inverse(p: f64) -> f64 {
    -SQRT_2 * erfc_inv(2.0 * p)
}

// RANDOM PART, PLAIN OR TRUNCATED AT ±k_t

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum RandomPart {
    Normal,
    Truncated(f64), // k_t
}

impl RandomPart {
    pub fn from_truncation(k_t: Option<f64>) -> Self {
        k_t.map_or(RandomPart::Normal, RandomPart::Truncated)
    }

    /// 1 - F(x) for the standard random part, without cancellation near 1.
    pub fn upper(self, x: f64) -> f64 {
        match self {
            RandomPart::Normal => phi(-x),
            RandomPart::Truncated(k) => {
                if x >= k {
                    0.0
                } else if x <= -k {
                    1.0
                } else {
                    let tail = phi(-k);
                    ((phi(-x) - tail) / (1.0 - 2.0 * tail)).clamp(0.0, 1.0)
                }
            }
        }
    }

    pub fn cdf(self, x: f64) -> f64 {
        match self {
            RandomPart::Normal => phi(x),
            RandomPart::Truncated(_) => 1.0 - self.upper(x),
        }
    }

    pub fn ln_cdf(self, x: f64) -> f64 {
        match self {
            RandomPart::Normal => ln_phi(x),
            RandomPart::Truncated(k) => {
                if x >= k {
                    0.0
                } else if x <= -k {
                    f64::NEG_INFINITY
                } else if x > 0.0 {
                    (-self.upper(x)).ln_1p()
                } else {
                    self.cdf(x).ln()
                }
            }
        }
    }

    /// Points where F^n of a truncated part turns steep: it reaches 1 at k_t with a slope of about
    /// n φ(k_t), so the points close in on k_t geometrically, down to 1e-13 below it. Integrals
    /// break there to resolve a layer that may be thinner than a rule's node spacing.
    pub fn kinks(self) -> Vec<f64> {
        match self {
            RandomPart::Normal => Vec::new(),
            RandomPart::Truncated(k) => {
                let mut points: Vec<f64> = (0..=13).map(|j| k - 10f64.powi(-j)).collect();
                points.push(k);
                points
            }
        }
    }

    /// F^n(x) as exp(n ln F(x)).
    pub fn cdf_power(self, x: f64, n: f64) -> f64 {
        (n * self.ln_cdf(x)).exp()
    }

    /// The x with 1 - F(x) = q, from the lower tail by symmetry so that q down to 1e-300 keeps
    /// its precision.
    pub fn upper_inverse(self, q: f64) -> f64 {
        match self {
            RandomPart::Normal => -phi_inverse(q),
            RandomPart::Truncated(k) => {
                let tail = phi(-k);
                -phi_inverse(tail + q * (1.0 - 2.0 * tail))
            }
        }
    }

    /// The largest of `count` independent draws, from one uniform u in (0, 1).
    pub fn largest_of(self, count: f64, u: f64) -> f64 {
        let q = -(u.ln() / count).exp_m1();
        self.upper_inverse(q)
    }
}

// CHI-SQUARE

/// χ²_p density and distribution. Q = √(χ²_p) is integrated in Q, whose density 2Q f(Q²) stays
/// finite at zero for every p.
#[derive(Clone, Debug)]
pub struct ChiSquare {
    distribution: ChiSquared,
}

impl ChiSquare {
    pub fn new(p: u32) -> anyhow::Result<Self> {
        let distribution = ChiSquared::new(f64::from(p))
            .map_err(|error| anyhow::anyhow!("chi-square with {p} degrees of freedom: {error}"))?;
        Ok(Self { distribution })
    }

    pub fn density(&self, q: f64) -> f64 {
        self.distribution.pdf(q)
    }

    pub fn distribution(&self, q: f64) -> f64 {
        if q <= 0.0 { 0.0 } else { self.distribution.cdf(q) }
    }

    pub fn root_density(&self, root: f64) -> f64 {
        if root <= 0.0 { 0.0 } else { 2.0 * root * self.density(root * root) }
    }
}
