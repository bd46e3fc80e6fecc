use std::time::{Duration, Instant};

use kalvt::yield_model::bounds::{Bound, Parameter, Triplet, parametric_yield};
use kalvt::yield_model::input::{Loadings, MonteCarlo};
use kalvt::yield_model::monte_carlo::die_values;
use kalvt::yield_model::special::RandomPart;

const REPEATS: usize = 5;

fn median(mut run: impl FnMut()) -> Duration {
    let mut times: Vec<Duration> = (0..REPEATS)
        .map(|_| {
            let start = Instant::now();
            run();
            start.elapsed()
        })
        .collect();
    times.sort();
    times[REPEATS / 2]
}

fn main() {
    let threads = rayon::current_num_threads();
    println!("median of {REPEATS} runs, {threads} threads");

    for (label, p, bound, random) in [
        ("eq18_19, p = 1", 1, Bound::P1, RandomPart::Normal),
        ("eq33_34, p = 4", 4, Bound::General, RandomPart::Normal),
        ("eq33_34, p = 4, k_t = 3", 4, Bound::General, RandomPart::Truncated(3.0)),
    ] {
        let parameter = Parameter { triplet: Triplet::equal(1.0), p, n: Some(1e9), random };
        let time = median(|| {
            parametric_yield(&parameter, bound, 7.0).unwrap();
        });
        println!("one bound at n = 1e9, {label}: {:.1} ms", time.as_secs_f64() * 1e3);
    }

    let parameter = Parameter { triplet: Triplet::equal(1.0), p: 4, n: Some(1e6), random: RandomPart::Normal };
    let monte_carlo = MonteCarlo { dies: 20_000, sites: 1000, seed: 1, loadings: Loadings::Sphere };
    let time = median(|| {
        die_values(&parameter, &monte_carlo).unwrap();
    });
    println!("20000 Monte Carlo dies, p = 4, G = 1000: {:.0} ms", time.as_secs_f64() * 1e3);
}
