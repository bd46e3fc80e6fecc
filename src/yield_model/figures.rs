use std::fmt::Write;
use std::path::Path;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use super::bounds::{
    Bound, Parameter, Triplet, equal_free_general, equal_free_p1, equal_general, equal_p1, parametric_yield,
    timing_free_general, timing_free_p1,
};
use super::input::{self, Loadings, Model, MonteCarlo};
use super::monte_carlo::{die_values, judge, passing, three_sigma_tail};
use super::run::monte_carlo_report;
use super::special::{RandomPart, phi_inverse};
use super::timing::invert;

const ORDERS: [u32; 4] = [1, 2, 4, 6];
const COUNTS: [f64; 3] = [1e3, 1e6, 1e9];
const TRUNCATION: f64 = 3.0;
const STAGES: u32 = 9;
const RULE_SEEDS: u64 = 200;
const RULE_CASE: &str = "equal_n1e6.toml";

fn count_label(n: f64) -> String {
    format!("n = 1e{}", n.log10().round())
}

fn header(text: &mut String, first: &str, columns: &[String]) {
    let _ = writeln!(text, "| {first} | {} |", columns.join(" | "));
    let _ = writeln!(text, "|---|{}", "---|".repeat(columns.len()));
}

fn row(text: &mut String, first: String, values: &[f64]) {
    let cells: Vec<String> = values.iter().map(|value| format!("{value:.6}")).collect();
    let _ = writeln!(text, "| {first} | {} |", cells.join(" | "));
}

// THE PAPER'S FIGURES

fn figure_1(text: &mut String) -> Result<()> {
    let _ = writeln!(text, "## Figure 1: parametric yield, equal variances\n");
    let _ = writeln!(
        text,
        "Y(x) with σ_dd = σ_wds = σ_wdr = σ, from (21) and (22) at p = 1, which is exact, and from the bound (36) at p > 1. x is in units of σ.\n"
    );
    for p in ORDERS {
        let _ = writeln!(text, "p = {p}, {}:\n", if p == 1 { "(22)" } else { "(36)" });
        header(text, "x/σ", &COUNTS.map(count_label));
        for step in 0..=10 {
            let x = f64::from(step);
            let values = COUNTS
                .iter()
                .map(|&n| {
                    if p == 1 { equal_p1(x, n, RandomPart::Normal) } else { equal_general(x, n, p, RandomPart::Normal) }
                })
                .collect::<Result<Vec<_>>>()?;
            row(text, format!("{x:.0}"), &values);
        }
        let _ = writeln!(text);
    }
    Ok(())
}

fn figure_2(text: &mut String) -> Result<()> {
    let random = RandomPart::Truncated(TRUNCATION);
    let _ = writeln!(text, "## Figure 2: parametric yield with the random part truncated at k_t = 3\n");
    let _ = writeln!(
        text,
        "The same forms with Φ_t in place of Φ (Section 4.3), beside the bound that does not depend on n, (37) at p = 1 and (38) at p > 1.\n"
    );
    for p in ORDERS {
        let mut columns: Vec<String> = COUNTS.iter().map(|&n| count_label(n)).collect();
        columns.push(if p == 1 { "(37)".into() } else { "(38)".into() });
        let _ = writeln!(text, "p = {p}:\n");
        header(text, "x/σ", &columns);
        for step in 0..=16 {
            let x = 0.5 * f64::from(step);
            let mut values = COUNTS
                .iter()
                .map(|&n| if p == 1 { equal_p1(x, n, random) } else { equal_general(x, n, p, random) })
                .collect::<Result<Vec<_>>>()?;
            values.push(if p == 1 { equal_free_p1(x, TRUNCATION)? } else { equal_free_general(x, TRUNCATION, p)? });
            row(text, format!("{x:.1}"), &values);
        }
        let _ = writeln!(text);
    }
    Ok(())
}

fn figure_3(text: &mut String) -> Result<()> {
    let _ = writeln!(text, "## Figure 3: timing yield, k_t = 3 and m = 9\n");
    let _ = writeln!(
        text,
        "Y_T(τ) from (52) at p = 1 and (53) at p > 1, with σ² = m²σ²_D/3 as in the paper's Section 6.\n"
    );
    header(text, "τ/σ", &ORDERS.map(|p| format!("p = {p}")));
    for step in 0..=16 {
        let tau = 0.5 * f64::from(step);
        let values = ORDERS
            .iter()
            .map(|&p| {
                if p == 1 {
                    timing_free_p1(tau, TRUNCATION, STAGES)
                } else {
                    timing_free_general(tau, TRUNCATION, STAGES, p)
                }
            })
            .collect::<Result<Vec<_>>>()?;
        row(text, format!("{tau:.1}"), &values);
    }
    let _ = writeln!(text);
    Ok(())
}

fn section_6(text: &mut String) -> Result<()> {
    // (53) in units of σ is the n-free bound of a path whose triplet is (1, 1, 1/√m)
    let path = Parameter {
        triplet: Triplet {
            dd: 1.0,
            wds: super::bounds::Spread::single(1.0),
            wdr: super::bounds::Spread::single(1.0 / f64::from(STAGES).sqrt()),
        },
        p: 6,
        n: None,
        random: RandomPart::Truncated(TRUNCATION),
    };
    let tau = invert(&path, Bound::FreeGeneral, 0.90)?;
    let check = timing_free_general(tau, TRUNCATION, STAGES, 6)?;
    if (check - 0.90).abs() > 1e-8 {
        bail!("(53) at the inverted τ gives {check}, not 0.90");
    }
    let delta = |tau: f64, r: f64| tau / 3f64.sqrt() * (1.0 + r * r).sqrt() / (1.0 + r);
    let _ = writeln!(text, "## Section 6 example\n");
    let _ = writeln!(
        text,
        "p = 6, m = 9, Y = 0.90, k_t = 3 applied to the path's random part as k_t/√m. The setting follows (55), k = (τ/σ) √(1 + r²) / (√3 (1 + r)).\n"
    );
    header(text, "figure", &["recomputed".into(), "paper".into()]);
    let _ = writeln!(text, "| τ/σ from (53) | {tau:.4} | about 5 |");
    let _ = writeln!(text, "| k (the paper's δ) at r = 1 | {:.4} | about 2 |", delta(tau, 1.0));
    let _ = writeln!(text, "| k at r = 1 from the paper's τ = 5σ | {:.4} | |", delta(5.0, 1.0));
    let _ = writeln!(text, "| k at r = 0.5, and at r = 2 by symmetry | {:.4} | |\n", delta(tau, 0.5));
    Ok(())
}

// THE SLIDES' FIGURES

fn slides(text: &mut String) {
    let _ = writeln!(text, "## Parallel paths (STA with Variation, slide 25)\n");
    let _ = writeln!(
        text,
        "For a yield of 0.5 over n equal independent paths, each path must meet the timing wall with probability (0.5)^(1/n). The σ multiple is that of a normal path delay.\n"
    );
    header(text, "n", &["(0.5)^(1/n)".into(), "σ multiple".into(), "slides".into()]);
    for (n, slide) in [(1e8, "0.999999993; 6 to 7σ"), (1e10, "0.99999999993; T50 = T_mean + 7σ")] {
        let miss = -(0.5f64.ln() / n).exp_m1();
        let _ = writeln!(text, "| 1e{:.0} | {:.12} | {:.3} | {slide} |", n.log10(), 1.0 - miss, -phi_inverse(miss));
    }
    let _ = writeln!(text);

    let _ = writeln!(text, "## Sequential paths (STA with Variation, slide 23)\n");
    let _ = writeln!(
        text,
        "A path of n stages of independent delays (µ, σ) has the statistical 3σ delay nµ + 3σ√n against the worst case n(µ + 3σ). Both share nµ, so the table gives the margins above it in units of the stage σ. The figures for our own arcs need their σ, which comes with the parameter model.\n"
    );
    header(text, "n", &["3√n".into(), "3n".into(), "worst case over statistical".into()]);
    for n in 1..=20 {
        let n = f64::from(n);
        let _ = writeln!(text, "| {n:.0} | {:.3} | {:.0} | {:.3} |", 3.0 * n.sqrt(), 3.0 * n, n.sqrt());
    }
    let _ = writeln!(text);
}

// MONTE CARLO

fn cases(text: &mut String, folder: &Path) -> Result<()> {
    let mut paths: Vec<_> = std::fs::read_dir(folder)
        .with_context(|| format!("reading {}", folder.display()))?
        .map(|entry| entry.map(|entry| entry.path()))
        .collect::<std::io::Result<_>>()?;
    paths.sort();
    let _ = writeln!(text, "## Bounds against Monte Carlo\n");
    let _ = writeln!(
        text,
        "Each case in `tests/cases/yield/` with a `[monte_carlo]` table, run by `cargo test --release --test yield_monte_carlo`. The excess is (bound - sampled)/σ with σ from the bound; a curve passes when no excess is above 3.\n"
    );
    header(
        text,
        "case",
        &["bound", "x", "bound Y", "sampled Y", "excess (σ)", "pass"].map(String::from),
    );
    let mut judged = 0;
    for path in paths.iter().filter(|path| path.extension().is_some_and(|extension| extension == "toml")) {
        let input = input::read(path)?;
        let (Model::Parametric(case), Some(monte_carlo)) = (&input.model, &input.monte_carlo) else { continue };
        let report = monte_carlo_report(&case.parameter, monte_carlo, &input.curves)?;
        let name = path.file_stem().unwrap().to_string_lossy();
        for curve in &report.curves {
            for judgement in &curve.judgements {
                judged += 1;
                let _ = writeln!(
                    text,
                    "| {name} | {} | {:.2} | {:.4} | {:.4} | {:.2} | {} |",
                    curve.bound.key(),
                    judgement.x,
                    judgement.bound,
                    judgement.sampled,
                    judgement.excess_in_sigma,
                    if judgement.pass { "yes" } else { "no" }
                );
            }
        }
    }
    if judged == 0 {
        bail!("no Monte Carlo case in {}", folder.display());
    }
    let _ = writeln!(text);
    Ok(())
}

fn pass_rule_score(text: &mut String, folder: &Path) -> Result<()> {
    let input = input::read(&folder.join(RULE_CASE))?;
    let (Model::Parametric(case), Some(monte_carlo)) = (&input.model, &input.monte_carlo) else {
        bail!("{RULE_CASE} needs [parameter] and [monte_carlo]");
    };
    let curve = input.curves.first().context("the score case needs a curve")?;
    let bounds = curve
        .at
        .iter()
        .map(|&x| parametric_yield(&case.parameter, curve.bound, x))
        .collect::<Result<Vec<_>>>()?;

    // The same seeds are also judged along the whole curve, every 0.1σ from 1σ to 9σ
    let along: Vec<f64> = (10..=90).map(|step| 0.1 * f64::from(step)).collect();
    let along_bounds = along
        .iter()
        .map(|&x| parametric_yield(&case.parameter, curve.bound, x))
        .collect::<Result<Vec<_>>>()?;
    let fails = |values: &[f64], points: &[f64], bounds: &[f64]| -> Result<Vec<bool>> {
        points
            .iter()
            .zip(bounds)
            .map(|(&x, &bound)| Ok(!judge(x, bound, passing(values, x), values.len())?.pass))
            .collect()
    };

    let outcomes: Vec<(Vec<bool>, bool)> = (1..=RULE_SEEDS)
        .into_par_iter()
        .map(|seed| {
            let run = MonteCarlo { seed, ..monte_carlo.clone() };
            let values = die_values(&case.parameter, &run)?;
            let at_points = fails(&values, &curve.at, &bounds)?;
            let anywhere = fails(&values, &along, &along_bounds)?.into_iter().any(|failed| failed);
            Ok((at_points, anywhere))
        })
        .collect::<Result<Vec<_>>>()?;
    let failures: Vec<Vec<bool>> = outcomes.iter().map(|(at_points, _)| at_points.clone()).collect();
    let failed_seeds = failures.iter().filter(|seed| seed.iter().any(|&failed| failed)).count();
    let failed_along = outcomes.iter().filter(|(_, anywhere)| *anywhere).count();
    let by_point: Vec<usize> =
        (0..curve.at.len()).map(|j| failures.iter().filter(|seed| seed[j]).count()).collect();

    let _ = writeln!(text, "## The pass rule on an exact bound\n");
    let _ = writeln!(
        text,
        "The rule was run on `{RULE_CASE}`, whose bound is exact, with seeds 1 to {RULE_SEEDS} and {} dies each. A correct engine fails a point with probability Φ(-3) = {:.5}, so about {:.2} % of seeds would fail at one of three points if the points were independent. This is a score, not a gate.\n",
        monte_carlo.dies,
        three_sigma_tail(),
        100.0 * (1.0 - (1.0 - three_sigma_tail()).powi(curve.at.len() as i32))
    );
    header(text, "figure", &["value".into()]);
    let _ = writeln!(text, "| seeds failing at any point | {failed_seeds} of {RULE_SEEDS} ({:.1} %) |", 100.0 * failed_seeds as f64 / RULE_SEEDS as f64);
    for (x, count) in curve.at.iter().zip(&by_point) {
        let _ = writeln!(text, "| seeds failing at x = {x:.2} | {count} |");
    }
    let _ = writeln!(
        text,
        "| seeds failing somewhere along the curve, every 0.1σ from 1σ to 9σ | {failed_along} of {RULE_SEEDS} ({:.1} %) |",
        100.0 * failed_along as f64 / RULE_SEEDS as f64
    );
    let _ = writeln!(text);
    Ok(())
}

fn spatial_study(text: &mut String) -> Result<()> {
    let parameter = Parameter { triplet: Triplet::equal(1.0), p: 4, n: Some(1e6), random: RandomPart::Normal };
    let _ = writeln!(text, "## Spatial loadings (study)\n");
    let _ = writeln!(
        text,
        "p = 4, n = 1e6 and equal σ as in `p4_n1e6`, with the loadings taken from the four leading principal components of exp(-d/λ) over a 10 × 10 grid of sites instead of spread over the sphere. 20 000 dies, seed 1. This is a study and gates nothing.\n"
    );
    header(text, "λ (die widths)", &["x", "bound (33)", "sampled Y"].map(String::from));
    for correlation_length in [0.2, 1.0] {
        let monte_carlo = MonteCarlo {
            dies: 20_000,
            sites: 100,
            seed: 1,
            loadings: Loadings::Spatial { grid: 10, correlation_length },
        };
        let values = die_values(&parameter, &monte_carlo)?;
        for x in [5.17, 6.73, 8.34] {
            let bound = parametric_yield(&parameter, Bound::General, x)?;
            let sampled = passing(&values, x) as f64 / values.len() as f64;
            let _ = writeln!(text, "| {correlation_length} | {x:.2} | {bound:.4} | {sampled:.4} |");
        }
    }
    let _ = writeln!(text);
    Ok(())
}

/// `kalvt yield-figures`: the paper's and the slides' figures recomputed, the Monte Carlo cases,
/// the pass rule's score and the spatial study, as one Markdown report.
pub fn write(cases_folder: &Path, output: &Path) -> Result<()> {
    let mut text = String::new();
    let _ = writeln!(text, "# Yield engine figures\n");
    let _ = writeln!(
        text,
        "Generated by `kalvt yield-figures --cases {} --output {}`. Do not edit by hand.\n",
        cases_folder.display(),
        output.display()
    );
    let _ = writeln!(
        text,
        "Our k is the paper's δ (the device setting) and our k_t is the paper's k (the truncation of the random part). Figures are given as tables of points.\n"
    );
    figure_1(&mut text)?;
    figure_2(&mut text)?;
    figure_3(&mut text)?;
    section_6(&mut text)?;
    slides(&mut text);
    cases(&mut text, cases_folder)?;
    pass_rule_score(&mut text, cases_folder)?;
    spatial_study(&mut text)?;
    crate::files::write_whole(output, text)
}
