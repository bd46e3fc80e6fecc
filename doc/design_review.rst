Design review findings
======================

Each finding below came with a case that failed on the first form of the plan, and the plan now carries its fix. The last column names the test or run that covers the finding, or the issue in which that coverage is still to be built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After ``alter``, ``option temp``, ``alterparam`` and ``reset``, the next analysis ran at the deck's 1.2 V and 27 C. At 1.08 V and 125 C, α came out 25 % low and β 19 % low.
     - high
     - The device setting is the outermost loop, and supply and temperature are set again after every ``reset``. Every result line carries the measured supply and a thermometer reading, which the parser compares with the intended point.
     - ``session_point_after_reset`` in ``tests/session.rs``, which sets 1.08 V and 125 C, changes the setting and must report its own point. The 125 C table point against a fresh deck comes with the first library at 125 C.
   * - R2
     - With the ΔVt sign flipped in the rewrite, β turns negative and k takes the sign (k = -3.55 for sg13g2_dfrbp_1 at 1.20 V, 25 C). The flipped corner stays slower than nominal (493 ps against 451 ps), so the planted fault goes uncaught.
     - high
     - k is computed from \|α\| and \|β\|. A separate check fails every delay arc with α ≤ 0 or β ≤ 0, and a DC operating point checks the sign of the rewrite.
     - The rewrite's DC test in ``tests/rewrite_dc.rs``. The sign check and the planted ΔVt fault come with issue 4.
   * - R3
     - signoff judges every cell at every corner of a configuration. One CI configuration with six cells and the sg13g2_dfrbp_1 corners at 1.32 V gives ten failing ``present`` items.
     - high
     - Two CI configurations, each including the locked limits file of its own name.
     - ``signoff/kalvt.toml``, run whole by ``.ci/run``. ``signoff/kalvt-vt.toml`` comes with a later issue.
   * - R4
     - Six cells at one point with the ΔVt fault's rebuild came to about 63 minutes on 2 cores before the cargo build and tools, and to about 125 minutes with the denser constraint grids of R5.
     - high
     - CI builds sg13g2_dfrbp_1 at four points and sg13g2_dlhq_1 at two. Each fault's build remakes one cell at one point, and the budget counts faults, signoff and tool builds.
     - The 2-core time of ``.ci/run`` (``taskset -c 0,1``), measured in ``reports/budget.md`` and held to 50 minutes.
   * - R5
     - On the 4 × 4 constraint grid, bilinear interpolation of the sg13g2_dfrbp_1 D setup fall constraint at 0.18 ns gives 173 ps where the curve gives about 204 ps. The pulse-width knee near 0.068 ns is 73 ps off.
     - high
     - Constraint indices get 7 to 8 points on the constrained axis and 5 to 7 on the related axis, evenly spaced in √slew, and each pulse-width index gets a point at its knee.
     - The added grid points in the constraint tables. The unseen-point constraint check, with a case at 0.18 ns and one at each knee, comes with issue 4.
   * - R6
     - Judged at every 0.1σ of a curve, the three-sigma Monte Carlo rule fails 24 to 30 % of seeds on an exact bound, and a sampled yield of 0 or 1 gives σ = 0.
     - medium
     - Each curve is judged at three yields chosen before the run, with σ from the bound and the exact binomial tail where fewer than 10 dies are expected to fail. The p = 4 case sits near yield 0.5 with 20 000 dies.
     - Issue 3, by the pass rule run on an exact bound over 200 seeds and by the χ² planted fault.
   * - R7
     - The mean shift of sg13g2_dfrbp_1 CLK to Q is 0.11 ps (rise) and 0.20 ps (fall), while a 200-sample mean has a standard error of 1.5 to 2 ps. A doubled or sign-flipped shift passes.
     - medium
     - The shift is compared with a 3 × 3 Gauss-Hermite quadrature of simulated delays, which is exact for a quadratic. A control-variate Monte Carlo is kept for the shape of the distribution.
     - Issue 4, where the check fed a doubled shift and a sign-flipped D_LL must fail.
   * - R8
     - Forty transients without ``destroy all`` took a session from 17 to 59 MB, about 1 MB per transient.
     - medium
     - Every measurement ends with ``destroy all`` and saves only the nodes it measures.
     - ``memory_flat_over_100_transients`` in ``tests/session.rs``, a 100-transient session whose peak memory must stay flat.
   * - R9
     - A temperature swap in the Liberty writer leaves the setting and the sweeps unchanged, so the inversion check cannot see it. At 1.32 V the swapped delays differ by only 2 to 4 %.
     - medium
     - The inversion check also reads the written libraries. It compares the sign of D(125 C) - D(-40 C) at each supply with the study, and each library's temperature with its point.
     - A later issue, with the temperature inversion study and the temperature-swap planted fault.
   * - R10
     - At the reference point V_inv is about 1.25 V, so 125 C is named worst at 1.32 V. At 2.5074 ns and 1 fF the delay falls with temperature at every swept supply, and -40 C is 17 to 20 % slower.
     - medium
     - The sweep covers the four table corners as well as the reference point. V_inv is given per arc as a range, and entries without a crossing are marked as extrapolations.
     - A later issue, with the temperature inversion study, where that entry must come out as "-40 C worst at 1.32 V".
   * - R11
     - On an 18 ns two-edge transient, a 50 ps maximum step moved clock-to-Q by 3.8 ps, a 20 ps step by 0.9 ps and a 10 ps step by 0.26 ps.
     - medium
     - The time step is tied to the input slew, and each measurement kind is checked once against a run at one fifth of its step.
     - The one-point step check per measurement kind and the measured cost per transient, both reported in ``reports/budget.md``.
