# Yield engine

The engine turns a variation input and a stage's sensitivities into the device setting k at which a library is characterised. It follows Statistical Timing Analysis Based on a Timing Yield Model (Najm and Menezes, DAC 2004), Sections 3 to 6, and the code cites the paper's equation numbers. It knows no kit figure: every σ comes from the input.

The paper calls the setting δ and the truncation of the random part k. We call the setting k and the truncation k_t, and `kalvt yield` prints both names.

## Parameter model

A parameter X of each of n instances on a die is the sum of a die-to-die part σ_dd Z_dd, a within-die systematic part Σ_j a_ij Z_j of PCA order p with Σ_j a²_ij = σ²_wds(i), and an independent random part of σ_wdr(i). The input gives σ_dd, and σ_wds and σ_wdr either as one value or as the smallest and largest over the die, in either order. The parametric yield is Y(x) = P{X(i) ≤ x for every i}, and (12) gives Y(x) = E[Y_wd(x - σ_dd Z)], where Y_wd(a) is the distribution of the largest within-die part.

The random part is normal, or truncated at ±k_t σ_wdr, in which case Φ_t takes the place of Φ. Φⁿ is evaluated as exp(n ln Φ), with ln Φ(x) = log1p(-Φ(-x)) for x > 0, so that n = 10¹² keeps its precision.

## Bounds

Each form below is a lower bound on Y(x). σ̄ is the largest and σ̲ the smallest value of a spread.

| key | paper | Y_wd(a) is at least |
|---|---|---|
| `eq18_19` | (18), (19), p = 1 | ∫ Φⁿ((a - s(z) z) / σ_wdr) φ(z) dz, with s(z) = σ̄_wds for z ≥ 0 and σ̲_wds for z < 0, and σ_wdr = σ̄_wdr where a - s(z) z ≥ 0, σ̲_wdr elsewhere |
| `eq33_34` | (33), (34), any p | ∫₀^∞ Φⁿ((a - σ̄_wds √q) / σ_wdr) f_χ²p(q) dq, σ_wdr picked as above |
| `eq37_triplet` | (37) for a general triplet, p = 1 | Φ(c / σ̄_wds) for c ≥ 0 and Φ(c / σ̲_wds) for c < 0, with c = a - k_t σ̄_wdr |
| `eq38_triplet` | (38) for a general triplet, any p | U(c) F_χ²p(c² / σ̄²_wds) |

The last two need a truncated random part and do not depend on n. The paper gives (37) and (38) for equal variances only. For a general triplet we bound the largest random part by k_t σ̄_wdr and the systematic part as in (18) and (33), which reduces to the paper's forms when the three parts share one σ.

Where the three parts share one σ, the paper's own forms are evaluated as well, in x/σ:

| key | paper | Y(x) |
|---|---|---|
| `eq21_22` | (21), (22), p = 1, exact | E[Φⁿ(x/σ - Z₁ - Z₂)] |
| `eq36` | (36) | at least E[Φⁿ(x/σ - Z - Q)], Q² ~ χ²_p |
| `eq37` | (37), p = 1 | at least E[Φ(x/σ - k_t - Z)] |
| `eq38` | (38) | at least E[U(x/σ - k_t - Z) F_χ²p((x/σ - k_t - Z)²)] |

With equal variances `eq18_19` equals `eq21_22`, `eq33_34` equals `eq36` and the `_triplet` forms equal (37) and (38), and the tests hold them to that.

## Timing yield

A stage's delay deviation is D = αΔL + βΔVt (42). Each part of the stage triplet is σ²_D = α²σ²_L + β²σ²_V (Section 5.1), taken at the same end of each spread. A path of m stages (Section 5.2) has σ_dd and σ_wds m times the stage's and σ_wdr √m times. The timing yield (47) is the parametric yield of the path delay with n critical paths, and k_t truncates the path's random part at ±k_t σ_wdr of the path, as in the paper's Section 6.

τ comes from the n-free bound (`eq37_triplet` at p = 1, `eq38_triplet` otherwise) when the input gives k_t, and from the bound in Φⁿ (`eq18_19` at p = 1, `eq33_34` otherwise) when it does not, in which case n is required. With a truncation, the form in Φ_tⁿ falls towards the n-free bound as n grows, so the n-free bound gives the largest τ of any n and an undercounted n cannot lower the setting. The form in Φ_tⁿ is still printed at the input's points where n is given. τ is found by bisection on [-10σ, 60σ] of the path's total σ, to 10⁻⁹σ (48). A target that the bound does not reach at the top of the bracket, or that it exceeds at the bottom, is an error, and so is a target with 1 - Y below 10⁻¹⁰, which is finer than the quadrature resolves.

The setting (51) is k = τ / (m (|α| σ_L + |β| σ_V)), where σ_L and σ_V are the largest total σ of ΔL and ΔVt, √(σ²_dd + σ̄²_wds + σ̄²_wdr). Every device is then simulated at ΔL = k σ_L and ΔVt = k σ_V, and |α| ΔL + |β| ΔVt = τ/m whichever σ is used to form k. The characterisation therefore reads the absolute ΔL and ΔVt, never k alone.

Two inputs need care:

- `path.p` is the order of the delay's systematic part. When the systematic parts of ΔL and ΔVt come from independent factors, it is the sum of their orders, because the delay combines both.
- `path.k_t` truncates the path's random part at ±k_t σ_wdr of the path, as the paper's Section 6 does. Truncating each stage's random part at k_t bounds the path's at √m k_t of the path's σ_wdr, so such an input gives √m k_t.

The p = 1 forms take the systematic part as σ_wds(i) Z₁ with σ_wds(i) ≥ 0 for every instance, the paper's special case. Loadings of both signs need the general forms, which hold at p = 1 too.

Where the input splits σ_L and σ_V equally over the three parts, the paper's Section 6 forms are printed beside `eq38_triplet`, with σ = m σ_D / √3, the path's σ_dd:

| key | paper | Y_T(τ) is at least |
|---|---|---|
| `eq52` | (52), p = 1 | ∫₀¹ Φ(τ/σ - k_t/√m - Φ⁻¹(u)) du |
| `eq53` | (53) | ∫₀¹ U(c(u)) F_χ²p(c(u)²) du, c(u) = τ/σ - k_t/√m - Φ⁻¹(u) |

## Sensitivities and the library setting

At a yield point the characterisation measures each delay arc's sensitivities before any table. One delay session per delay arc runs at the arc's reference point (the middle of each index of the kit's delay template, 0.3294 ns and 0.0648 pF, unless the configuration gives another) on the netlist with nominal devices, and loops over the device settings outermost with `alterparam` and `reset`. The settings are nominal, ΔL = ±h_L and ΔVt = ±h_V, with h_L = σ_L and h_V = σ_V, the total σ of the variation input. These sessions run at reltol 1e-4 and one fifth of the tables' time step. An arc with side states, a clear arc, first runs all of them at nominal devices in a session of its own, and each output then takes every setting in the state that was slowest there, so that each difference is taken within one state. Each arc of the session (an output and its edge, in that state) gets

- α = (D(+h_L) - D(-h_L)) / 2h_L in ps/nm and β = (D(+h_V) - D(-h_V)) / 2h_V in ps/mV,
- its stage and path triplets, τ and k from the engine as above, with |α| and |β|.

The setting of a point is the largest k over the delay arcs of one fixed list of cells, which the variation input names in its `[setting]` table. The sensitivity stage runs those cells whatever cells a run configuration characterises, so a configuration that builds sg13g2_dfrbp_1 alone carries the same ΔL and ΔVt at a point as the main job. Today the list holds the five built cells, and sg13g2_sdfbbp_1 joins it when it is built, when every setting can move again. The report and the library's header comment name the arc that sets k.

The signs are judged apart from k by `kalvt check-signs`, which fails any delay arc with α ≤ 0 or β ≤ 0. A failed sign check never stops a point: k comes from |α| and |β|, the tables are built, and the sign check fails the run afterwards. A ΔVt sign flipped in the rewrite then shows twice. The sign check fails, and the corner itself comes out faster than nominal, which `kalvt check-corner` finds. A point whose bound cannot reach the target yield fails with the point named, and no other point's setting is used.

Note that ngspice's `alterparam` drops the parameter name of a value that starts with a minus sign, so the decks write a negative setting as a difference from zero.

## Nonlinearity

The paper takes the delay as linear in ΔL and ΔVt. We measure how far it is not:

| figure | definition |
|---|---|
| mean shift | ½(D_LL σ²_L + D_VV σ²_V), from the second differences of the sensitivity session |
| quadrature shift | E[D] - D(0) by the 3 × 3 Gauss-Hermite rule at 0 and ±√3σ (weights 2/3 and 1/6), exact for a polynomial of degree 5 in each variable, simulated for the arc that `yield.quadrature` names |
| asymmetry | (D(+k) - D(0)) / (D(0) - D(-k)), with ΔL and ΔVt moved together |
| linear prediction | D(0) + k (α σ_L + β σ_V) against the simulated D(+k) |

`kalvt check-nonlinearity` fails when the two shifts differ by more than 25 % of the quadrature's shift or 0.02 ps, whichever is larger, when either axis's part differs by more than 10 % or 0.02 ps, and when a one-sided difference (D(+h) - D(0)) / h is more than 20 % off the central α or β. The quadrature's part along ΔL is (D(+√3σ_L, 0) + D(-√3σ_L, 0) - 2D(0)) / 6, which equals ½D_LL σ²_L for a quadratic, and likewise along ΔVt. A doubled shift fails the whole comparison. On sg13g2_dfrbp_1 CLK to Q the ΔL part (-0.24 ps) is a fifth of the ΔVt part (1.50 ps), so a D_LL doubled or dropped moves the whole shift by less than 25 % and is caught only by the axis comparison. The steps that the differences divide by are read from the settings that the session ran, and must equal σ_L and σ_V. The delays are echoed with six significant digits, 0.01 ps for edges before 10 ns, which the 0.02 ps floor covers. Runs below L = 130 nm, the smallest length for which the kit states its model, are flagged in the report and kept.

## Numerics

Expectations over a standard normal use adaptive Gauss-Kronrod (7 and 15 points) on the real line after z = t / (1 - t²). Integrals above or below a finite end use z = a + t / (1 - t). Each splits at the points where σ_wdr changes. The χ² integrals run in Q = √q with density 2Q f_χ²p(Q²), which stays finite at zero for p = 1. χ² density and distribution, and Φ and Φ⁻¹ through erfc and its inverse, come from statrs. An integral that does not reach its tolerance (10⁻¹² inside, 10⁻¹¹ outside) within 4000 pieces is an error.

## Monte Carlo

The Monte Carlo draws the same parameter model, die by die, in parallel. Die i uses stream i of a ChaCha8 generator seeded from the input, so the result does not depend on the thread count. Each die draws Z_dd and Z₁ to Z_p from uniforms through Φ⁻¹. The die has G sites with loading vectors a_g, Σ_j a²_gj = σ²_wds(g), and n/G devices each. The largest random part of a site is drawn at once by inverse transform, σ_wdr F⁻¹(U^(G/n)), with F the normal or truncated distribution and the upper tail formed with expm1 so that n = 10¹² costs nothing extra. A die passes at x when every site's sum is at most x.

| loadings | use |
|---|---|
| `sphere` | at p = 1 every site loads +σ_wds. For p ≥ 2 the G directions are a Kronecker sequence in the unit cube taken through Φ⁻¹ and normalised, which spreads them over the sphere, so the Cauchy step of (26) is nearly tight |
| `spatial` | a grid × grid die of unit side with correlation exp(-d/λ); the p leading principal components from nalgebra, each site's row scaled to σ_wds(g). For studies, not gates |

Where a spread is unequal, σ_wds and σ_wdr rise together evenly from the first site to the last. n must share into whole devices over the sites.

The pass rule judges each curve at three thresholds written in the case file before the run, where the bound is about 0.1, 0.5 and 0.9. The bound may exceed the sampled yield by at most three binomial σ, with σ = √(Y(1 - Y)/N) from the bound. Where fewer than 10 dies are expected to fail, the exact binomial tail P{failures ≥ seen} must be at least Φ(-3).

## Input

`kalvt yield --input FILE [--json OUT]` reads one TOML file. A timing input has `[length]` (nm) and `[threshold]` (mV), each with `sigma_dd`, `sigma_wds` and `sigma_wdr`, `[path]` with `p`, `m`, `n` (critical paths, optional with `k_t`), `k_t`, `target` and `points` (τ in ps to print), and `[stage]` with `alpha` (ps/nm) and `beta` (ps/mV). A parametric input, used by the test cases, has `[parameter]` with the three σ, `p`, `n`, `k_t` and `points`, and may add `[monte_carlo]` (`dies`, `sites`, `seed`, `loadings`, and `grid` and `correlation_length` for spatial loadings) with at least one `[[curve]]` entry (`bound`, `at`). An unknown, missing, negative or garbled value is an error that names its key.

## Cost

`cargo bench --bench yield` times one bound at n = 10⁹ and 20 000 Monte Carlo dies at p = 4 with G = 1000, each as the median of five runs. At commit bef6aec, pinned to two cores (`taskset -c 2,3`), it gave:

| work | time |
|---|---|
| one bound, `eq18_19`, p = 1 | 19.1 ms |
| one bound, `eq33_34`, p = 4 | 26.0 ms |
| one bound, `eq33_34`, p = 4, k_t = 3 | 42.8 ms |
| 20 000 dies, p = 4, G = 1000 | 1.05 s |

An inversion for τ takes about 40 bounds.
