use anyhow::{Result, bail};

// GAUSS-KRONROD 7-15 NODES AND WEIGHTS (QUADPACK qk15)

const KRONROD_NODES: [f64; 8] = [
    0.991_455_371_120_812_639_206_854_697_526_329,
    0.949_107_912_342_758_524_526_189_684_047_851,
    0.864_864_423_359_769_072_789_712_788_640_926,
    0.741_531_185_599_394_439_863_864_773_280_788,
    0.586_087_235_467_691_130_294_144_845_693_013,
    0.405_845_151_377_397_166_906_606_412_076_961,
    0.207_784_955_007_898_467_600_689_403_773_245,
    0.0,
];

const KRONROD_WEIGHTS: [f64; 8] = [
    0.022_935_322_010_529_224_963_732_008_058_970,
    0.063_092_092_629_978_553_290_700_663_189_204,
    0.104_790_010_322_250_183_839_876_322_541_518,
    0.140_653_259_715_525_918_745_189_590_510_238,
    0.169_004_726_639_267_902_826_583_426_598_550,
    0.190_350_578_064_785_409_913_256_402_421_014,
    0.204_432_940_075_298_892_414_161_999_234_649,
    0.209_482_141_084_727_828_012_999_174_891_714,
];

// Gauss weights of the odd Kronrod nodes 1, 3, 5 and the centre.
const GAUSS_WEIGHTS: [f64; 4] = [
    0.129_484_966_168_869_693_270_611_432_679_082,
    0.279_705_391_489_276_667_901_467_771_423_780,
    0.381_830_050_505_118_944_950_369_775_488_975,
    0.417_959_183_673_469_387_755_102_040_816_327,
];

const INFINITE_FIRST_PIECES: usize = 4;
const FINITE_FIRST_PIECES: usize = 2;
const MAX_INTERVALS: usize = 4000;

struct Piece {
    low: f64,
    high: f64,
    value: f64,
    error: f64,
}

fn rule(f: &mut impl FnMut(f64) -> f64, low: f64, high: f64) -> Piece {
    let centre = 0.5 * (low + high);
    let half = 0.5 * (high - low);
    let middle = f(centre);
    let mut kronrod = middle * KRONROD_WEIGHTS[7];
    let mut gauss = middle * GAUSS_WEIGHTS[3];
    for (j, (&node, &weight)) in KRONROD_NODES[..7].iter().zip(&KRONROD_WEIGHTS[..7]).enumerate() {
        let pair = f(centre - half * node) + f(centre + half * node);
        kronrod += weight * pair;
        if j % 2 == 1 {
            gauss += GAUSS_WEIGHTS[j / 2] * pair;
        }
    }
    Piece { low, high, value: kronrod * half, error: ((kronrod - gauss) * half).abs() }
}

/// Adaptive Gauss-Kronrod on a finite interval: the piece with the largest error estimate is
/// halved until the sum of estimates is below `tolerance` (absolute). More than MAX_INTERVALS
/// pieces, or a value that is not finite, is an error.
pub fn integrate(f: impl FnMut(f64) -> f64, low: f64, high: f64, tolerance: f64) -> Result<f64> {
    adaptive(f, low, high, tolerance, FINITE_FIRST_PIECES)
}

fn adaptive(mut f: impl FnMut(f64) -> f64, low: f64, high: f64, tolerance: f64, first: usize) -> Result<f64> {
    if !(low.is_finite() && high.is_finite()) {
        bail!("integral over [{low}, {high}] needs finite ends");
    }
    if low == high {
        return Ok(0.0);
    }
    let width = (high - low) / first as f64;
    let mut pieces: Vec<Piece> = (0..first)
        .map(|j| {
            let end = if j + 1 == first { high } else { low + width * (j + 1) as f64 };
            rule(&mut f, low + width * j as f64, end)
        })
        .collect();
    loop {
        let value: f64 = pieces.iter().map(|piece| piece.value).sum();
        let error: f64 = pieces.iter().map(|piece| piece.error).sum();
        if !value.is_finite() || !error.is_finite() {
            bail!("integrand is not finite on [{low}, {high}]");
        }
        if error <= tolerance {
            return Ok(value);
        }
        if pieces.len() >= MAX_INTERVALS {
            bail!("integral over [{low}, {high}] did not reach {tolerance:e} in {MAX_INTERVALS} pieces (error {error:e})");
        }
        let worst = (0..pieces.len())
            .max_by(|&a, &b| pieces[a].error.total_cmp(&pieces[b].error))
            .unwrap();
        let piece = pieces.swap_remove(worst);
        let centre = 0.5 * (piece.low + piece.high);
        if centre <= piece.low || centre >= piece.high {
            bail!("integral over [{low}, {high}] cannot split [{}, {}] further", piece.low, piece.high);
        }
        pieces.push(rule(&mut f, piece.low, centre));
        pieces.push(rule(&mut f, centre, piece.high));
    }
}

/// ∫ f from `low` to `high`, either of which may be infinite, split at every break inside.
/// Infinite ends are mapped to finite ones: the whole line by z = t / (1 - t²), a half line by
/// z = a ± t / (1 - t). Each infinite range starts as 16 pieces, because a single first rule can
/// see zero at all of its nodes and stop on a step between them, such as the far tail of Φⁿ
/// under a normal weight. The tolerance is shared equally among the ranges.
pub fn integrate_over(mut f: impl FnMut(f64) -> f64, low: f64, high: f64, breaks: &[f64], tolerance: f64) -> Result<f64> {
    if low.is_nan() || high.is_nan() || low > high {
        bail!("integral over [{low}, {high}] has no order");
    }
    let mut ends = vec![low];
    let mut inside: Vec<f64> = breaks.iter().copied().filter(|&point| point > low && point < high).collect();
    if inside.iter().any(|point| !point.is_finite()) {
        bail!("a break inside [{low}, {high}] is not finite");
    }
    inside.sort_by(f64::total_cmp);
    inside.dedup();
    ends.extend(inside);
    ends.push(high);

    let share = tolerance / (ends.len() - 1) as f64;
    let mut total = 0.0;
    for pair in ends.windows(2) {
        let (a, b) = (pair[0], pair[1]);
        total += match (a.is_finite(), b.is_finite()) {
            (true, true) => integrate(&mut f, a, b, share)?,
            (true, false) => adaptive(
                |t| {
                    let s = 1.0 - t;
                    f(a + t / s) / (s * s)
                },
                0.0,
                1.0,
                share,
                INFINITE_FIRST_PIECES,
            )?,
            (false, true) => adaptive(
                |t| {
                    let s = 1.0 - t;
                    f(b - t / s) / (s * s)
                },
                0.0,
                1.0,
                share,
                INFINITE_FIRST_PIECES,
            )?,
            (false, false) => adaptive(
                |t| {
                    let s = 1.0 - t * t;
                    f(t / s) * (1.0 + t * t) / (s * s)
                },
                -1.0,
                1.0,
                share,
                INFINITE_FIRST_PIECES,
            )?,
        };
    }
    Ok(total)
}

/// ∫ f over the real line.
pub fn integrate_line(f: impl FnMut(f64) -> f64, tolerance: f64) -> Result<f64> {
    integrate_over(f, f64::NEG_INFINITY, f64::INFINITY, &[], tolerance)
}

/// ∫ f over [low, ∞).
pub fn integrate_above(f: impl FnMut(f64) -> f64, low: f64, tolerance: f64) -> Result<f64> {
    integrate_over(f, low, f64::INFINITY, &[], tolerance)
}

/// ∫ f over (-∞, high].
pub fn integrate_below(f: impl FnMut(f64) -> f64, high: f64, tolerance: f64) -> Result<f64> {
    integrate_over(f, f64::NEG_INFINITY, high, &[], tolerance)
}
