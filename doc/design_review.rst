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
     - ``session_point_after_reset`` in ``tests/session.rs``, which sets 1.08 V and 125 C, changes the setting with ``alterparam`` and ``reset`` and must report its own point; the same deck without the supply or temperature set again after ``reset`` is refused. The 125 C table point against a fresh deck comes with the first library at 125 C.
   * - R2
     - With the ΔVt sign flipped in the rewrite, β turns negative and k takes the sign (k = -3.55 for sg13g2_dfrbp_1 at 1.20 V, 25 C). The flipped corner stays slower than nominal (493 ps against 451 ps), so the planted fault goes uncaught.
     - high
     - k is computed from \|α\| and \|β\|. A separate check fails every delay arc with α ≤ 0 or β ≤ 0, and a DC operating point checks the sign of the rewrite.
     - k from \|α\| and \|β\|: ``signs_do_not_change_k`` and the other setting tests in ``tests/variation_figures.rs``. The sign check ``kalvt check-signs`` (``tests/sign_check.rs``) and the corner check ``kalvt check-corner`` (``tests/corner_check.rs``) run in CI on the yield point. The planted fault ``tests/faults/dvt_sign.patch`` stands in ``signoff/kalvt.toml`` three times, and each entry was caught in a local ``signoff run signoff/kalvt.toml`` of the working tree that became this change: ``dvt_sign`` rebuilds sg13g2_dfrbp_1 at the yield point, and the corner check found all 336 delay entries faster than nominal (CLK to Q rise at the reference point 403.2 ps against 451.5 ps); ``dvt_sign_signs`` reruns the sensitivities, and the sign check refused all six arcs with β near -1.1 ps/mV; ``dvt_sign_dc`` fails the rewrite's DC test in ``tests/rewrite_dc.rs``.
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
     - The constraint tables carry ``grid.constrained_points`` by ``grid.related_points`` points with the slews of ``grid.added_constrained`` and ``grid.added_related`` between them (``configs/ci.toml``). A pulse width can be no less than the full ramp of its slew, so the curve is the functional minimum at fast slews and that floor above the knee. The added point is the corner where the functional width meets that floor, found by a few measurements from the crossing of the first point's width with the line through the second and third (sg13g2_dfrbp_1 CLK high: 0.0734 ns, run of ``make ci-library``), or the middle of the first interval in square root of slew where that crossing falls outside it. The unseen-point constraint check ``kalvt check-unseen`` (``tests/unseen_points.rs``, ``tests/interpolation.rs``) searches every constraint table afresh at 0.18 ns on the constrained axis, in the last interval and in every interval of each axis, and every pulse-width table in its first interval, below and just past the knee and in the last interval. At the yield point it found the pulse width between the first point and the knee up to 8.1 ps off, so the pulse index got a second added point there; with it every point lies within 3.2 ps (``make check-yield`` on the CI build at 1.20 V, 25 C).
   * - R6
     - Judged at every 0.1σ of a curve, the three-sigma Monte Carlo rule fails 24 to 30 % of seeds on an exact bound, and a sampled yield of 0 or 1 gives σ = 0.
     - medium
     - Each curve is judged at three yields chosen before the run, with σ from the bound and the exact binomial tail where fewer than 10 dies are expected to fail. The p = 4 case sits near yield 0.5 with 20 000 dies.
     - The cases of ``tests/yield_monte_carlo.rs``, each judged at three thresholds written in its file in ``tests/cases/yield/``, among them ``p4_n1e6`` at p = 4 with 20 000 dies. The χ² planted fault ``chi2_dof_one`` in ``signoff/kalvt.toml`` runs that case, which fails on the patched copy (bound 0.347 against a sampled 0.241 at x = 5.17σ, 31 σ over). The pass rule on the exact bound of ``equal_n1e6`` over seeds 1 to 200, in ``reports/yield_figures.md`` (``make yield-figures``), failed no seed at the three thresholds and 7 of 200 seeds when judged every 0.1σ from 1σ to 9σ. The review's 24 to 30 % came from a run whose die count and range are not recorded here, so the two figures are not compared.
   * - R7
     - The mean shift of sg13g2_dfrbp_1 CLK to Q is 0.11 ps (rise) and 0.20 ps (fall), while a 200-sample mean has a standard error of 1.5 to 2 ps. A doubled or sign-flipped shift passes.
     - medium
     - The shift is compared with a 3 × 3 Gauss-Hermite quadrature of simulated delays, which is exact for a quadratic. A control-variate Monte Carlo is kept for the shape of the distribution.
     - ``kalvt check-nonlinearity`` in CI, which compares the second-difference shift of sg13g2_dfrbp_1 CLK to Q and Q_N with a 3 × 3 Gauss-Hermite quadrature of simulated delays (1.255 against 1.246 ps for Q fall at the yield point's 1.20 V, 25 C, with σ_V = 28.9 mV). ``doubled_shift_disagrees`` and ``flipped_length_curvature_disagrees`` in ``tests/variation_figures.rs`` feed it a doubled shift and one with D_LL of the wrong sign (-0.5 and 3 ps parts), and both fail. The control-variate Monte Carlo for the shape is not run yet and stands on ``signoff/pending``.
   * - R8
     - Forty transients without ``destroy all`` took a session from 17 to 59 MB, about 1 MB per transient.
     - medium
     - Every measurement ends with ``destroy all`` and saves only the nodes it measures.
     - ``memory_flat_over_100_transients`` in ``tests/session.rs``, a 100-transient session of the sg13g2_dfrbp_1 bench whose memory may grow by less than 10 MB from the 10th to the 100th transient (16.8 MB at both in ``make test``). ``memory_grows_without_destroy`` runs the same bench without ``destroy all`` and must exceed the bound (20.5 MB to 66.9 MB).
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
     - ``tests/step_check.rs`` runs one point of every measurement kind at one fifth of its step. The step is the smaller of the input ramp and an estimate of the output's 20 to 80 % time, over 8, within 1 to 10 ps, because signoff found a 15 ps output slew 2.2 ps off with a step tied to the input ramp alone. The cost per session is in ``reports/budget.md``.

Cases from the second review
----------------------------

These cases came from a second reading of the plan. Each was checked by the shortest run that could show it, and the decks of those runs are in ``decks/probes/``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - Case
     - What held
     - Run
     - Outcome
   * - 1
     - In the band between all-negative and all-positive temperature slope, an interior zero-slope temperature is not always the worst. For sg13g2_dfrbp_1 CLK to Q fall at 20 fF it is a minimum (1.12 V: 273.5 ps at -40 C, 270.1 ps at 40 C, 271.6 ps at 125 C), so an end point is worst. For the rise at 1.20 V it is a maximum (261.5 ps near 50 C, 260.3 ps at -40 C, 260.8 ps at 125 C), so the interior is worst.
     - ``temperature_band.sp`` and ``temperature_band_fine.sp``, 1.00 to 1.20 V, -40 to 125 C
     - Not built yet. The worst temperature is the one with the greatest simulated delay, end points included, and a zero-slope temperature is reported as a minimum or a maximum by its curvature. The rule stands in the pending row of the inversion study.
   * - 2
     - SDF values taken at the table middle are about twice the delay of a lightly loaded shift-register stage. sg13g2_dfrbp_1 CLK to Q is 451.3 ps (rise) and 399.4 ps (fall) at 0.3294 ns and 64.8 fF, and 216.7 ps and 197.6 ps at 0.0966 ns and 3 fF.
     - ``sdf_reference_point.sp``, 1.20 V, 25 C
     - Not built yet. SDF is written per instance, from the tables at that instance's slew and load, and one lightly loaded instance is compared with ngspice. The rule stands in the pending row of the SDF writer.
   * - 3
     - For a latch, clock-to-Q push-out from the closing edge does not exist, and a hold rule of "value kept" alone accepts a data edge that pulls Q halfway.
     - None. The case was taken from reading, and the latch benches were built with its rule from the start.
     - Fixed. Latch setup passes when Q follows D with a D-to-Q delay at most 10 % above the transparent one and keeps the value after GATE closes. Latch hold passes when Q keeps its value with at most 10 % of the swing disturbance after GATE closes.
   * - 4
     - An idle register draws energy on every clock edge, and a falling output takes no load energy from the supply. sg13g2_dfrbp_1 CLK draws 7.0 fJ rising and 12.0 fJ falling with no output change (0.0966 ns, D low, Q low, RESET_B high).
     - The ``input-CLK`` session of ``make ci-library``
     - Fixed. Input pins carry internal power for every state in which they toggle without moving an output, and C·V² is subtracted only for outputs that rise. ``cycle_energy_matches_one_transient`` in ``tests/cycle_energy.rs`` adds the measured pieces of one sg13g2_dfrbp_1 clock cycle at 0.0966 ns and 23.4 fF (two output edges with their C·V², two quiet clock falls, two data edges) and compares them with a single transient over the cycle within 5 % (161.2 fJ against 162.8 fJ in ``make test``).

Review of the first build's changes
-----------------------------------

A helper checked the eight changes below, which the first build made to the plan. It read the texts of issues 2 and 6, the plan and the plan's review, and not the code, and ran short ngspice probes on benches of its own.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Change
     - Finding
     - Outcome
   * - One session per cell, point, measurement kind and arc
     - No failing case. Loading the models costs 0.21 s a session.
     - Kept.
   * - Constraint grid of 7 by 5 points
     - Setup varies with the square root of the related slew, and 5 related points leave the table 8.8 ps off at 0.1007 ns and 5.9 ps off at 0.4784 ns, against the 5 ps bound at unseen points. With 7 points the misses were 3.6 and 3.4 ps. The ±1 ns bracket held in every case tried, the largest value being 626 ps.
     - The related axis has 7 points.
   * - Pulse-width index of 6 points plus one in the first interval
     - Between points the table was 7.5 ps off at 0.3309 ns and 5.6 ps off at 0.7498 ns. For a curve that bends down, the added point is always the middle of the first interval.
     - The index has 8 points plus the added one. The unseen-point check of issue 4 will judge it.
   * - Time step tied to the output edge as well as the input ramp
     - With 1 fF loads a 1.75 ps step would make the constraints cost about 80 minutes on 2 cores.
     - Does not apply: the constraint and pulse decks tie the step to the input ramps only, and the output term is used by the delay deck alone. The measured session times are in ``reports/budget.md``.
   * - Added load of 0.0122 pF
     - No failing case. The latch's D to Q rise slew is at most 0.8 ps off with it, 1.5 ps without.
     - Kept.
   * - Leakage averaged after a transient hold
     - A 2 µs hold read 3.3 % high at 25 C and 12.6 % high at -40 C against an operating point with the storage nodes preset; at 10 µs the -40 C reading was still 2.5 % high.
     - The hold is now 10 µs with a 2 µs average. An operating point after the transient is on the pending list.
   * - Internal energy window and input-pin groups
     - A window from the 50 % point misses up to 15 % at slow slews. OpenSTA 3.1.0 adds an unconditional input ``internal_power`` group to the matching ``when`` group (3.0 µW against 1.0 µW on a small library).
     - The window already starts at the start of the input ramp and ends two ramps and 1 ns after its end. The unconditional input group is no longer written.
   * - Latch and flip-flop pass rules
     - No failing case over the four slew corners of both latch D edges. Setup plus hold was positive in every case.
     - Kept.

Review of the yield engine's choices
------------------------------------

A helper checked the choices below, which the yield engine made where the plan is silent. It read the engine's specification, the plan, the plan's review, the paper and ``doc/yield_model.md``, and not the code, and ran ``kalvt yield`` on inputs of its own with numpy scripts of its own beside it.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Choice
     - Finding
     - Outcome
   * - (37) and (38) for a general triplet
     - Holds. A die with σ̄_wds and σ̄_wdr on one device fits the spreads, so the form is the large-n worst case. On σ_wds 0.6 to 1.0, σ_wdr 0.7 to 1.2, k_t = 3 and n = 1e4 it stayed below both the form in Φ_tⁿ and the sample at x = 2, 4.5 and 6.
     - Kept. The p = 1 forms assume loadings of one sign, which the note now says.
   * - τ from the form in Φ_tⁿ when n is given with k_t
     - Sound but of little use, and an undercounted n lowers the setting. On the Section 6 inputs k rose from 1.812 at n = 10 to 2.0068 at n = 1e12, which equals the n-free value.
     - Changed. With k_t the n-free bound sets τ; the form in Φ_tⁿ is printed beside it.
   * - σ_L and σ_V as the largest total σ in (51)
     - Holds for the setting, because α ΔL + β ΔVt = τ/m whatever σ forms k (12.7649 ps on an unequal case). k alone, scaled by another σ, would give half the margin.
     - Kept. The note says that the characterisation reads the absolute ΔL and ΔVt.
   * - One p for the delay
     - A delay whose ΔL and ΔVt parts come from two independent single factors, entered as p = 1, gave a τ at which the true yield was 0.8914 against the target 0.90. With p = 2 it was 0.9827.
     - The note now defines ``path.p`` as the delay's order, the sum of the orders of ΔL and ΔVt when their factors are independent.
   * - k_t on the path's random part
     - As the paper's Section 6 and the plan have it. Read as a truncation of every stage at k_t, it is not conservative: at p = 1 and the Section 6 shape the exact yield at the computed τ was 0.892 to 0.733 for n from 1e3 to 1e9.
     - Kept as the plan states it. The note and the report's name line say that k_t applies to the path, and that a per-stage truncation at k_t enters as √m k_t.
   * - Inversion bracket and its errors
     - Holds: targets 0, 1, -0.1, 1.5 and NaN are refused by key, and no target is clamped. A target of 1 - 1.1e-16 at n = 1e12 failed with a message that blamed the bracket, while the cause was the quadrature's resolution. Yields of 1 + 2e-16 were printed.
     - Changed. Targets with 1 - Y below 1e-10 are refused with that reason, errors print 1 - Y in scientific notation, and a quadrature result more than 1e-9 outside [0, 1] is an error while smaller strays are rounded into it.
   * - Monte Carlo cases and pass rule
     - The rule holds and the χ² fault is caught. A ``[monte_carlo]`` table with no curve printed a pass. The unequal cases paired the largest σ_wds with the smallest σ_wdr, far from the bound. n = 1500 over 1000 sites was accepted. No shipped case reaches the exact binomial tail, which is reached only with fewer than 10 expected failures.
     - Changed. A ``[monte_carlo]`` table needs a curve, σ_wds and σ_wdr rise together over the sites, and n must share into whole devices. The exact-tail branch is tested in ``rule_uses_the_exact_tail_below_ten_expected_failures``; no case file reaches it.

Review of the cheaper searches
------------------------------

A helper checked the seven choices below, which the constraint and pulse-width search made where the plan is silent or gives only a rough figure. It read the text of issue 9, the plan, the plan's review, ``doc/measurements.md``, ``reports/budget.md`` and the committed sample library, and not the code. It ran short ngspice probes at 1.20 V and 25 C on benches of its own, whose state-setting sequences were its own and not the build's, and replayed the search on the sample's tables with a plain threshold as the pass rule.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Choice
     - Finding
     - Outcome
   * - Starting widths: the whole ±1 ns for the first point, 128 ps next to it, 16 ps on a line along the first row or column, 8 ps inside the table
     - On the ten 7 × 7 constraint tables of the sample the replay took 4.22 transients a point, 26 of 490 points widened, and every result was within 0.94 ps of the sample with no added bias. Interior predictions missed by a median of 0.98 ps and at most 8.8 ps. The line start missed most at the third point of the first column (28 to 34 ps). A line taken over the slew value instead of the index position raised the count to 5.22.
     - Kept. The line is taken over the index position.
   * - Order: related slew outer, constrained slew inner
     - The prediction rules are symmetric in the two axes, and the replay gave the same count with either order.
     - Kept.
   * - Widening by doubling, at most 8 times, within ±1 ns
     - 600 000 replayed searches with predictions up to ±2 ns off found every threshold inside ±1 ns within 1 ps on its passing side, failed every threshold outside, and never looped. The longest search took 21 runs. From an 8 ps start, 7 doublings reach ±1 ns, so the count binds only if the first doubling were of the final 1 ps bracket.
     - Kept. The notes state that the first doubling is of the starting width, and the deck test of the count runs with a count of 2.
   * - One relaxed run per related slew
     - Over D slews from 0.0186 to 2.5074 ns the relaxed delay moved by at most 0.44 ps for setup rise and recovery and 1.03 ps for setup fall at the slowest CLK. Hold is the weak case: at slow data the push-out grows by only 0.115 ps per ps of offset, so the hold time moves 8 to 9 ps per ps of relaxed delay. At 2.5074 ns D and 0.0186 ns CLK the hold fall was -313.75 ps with the shared delay and -311.64 ps with its own. The helper proposed that only points whose two edges are clear of each other at +1 ns share the run, 34 of 49 points running their own.
     - Changed. A point whose D edge has not ended by the clock's 50 % point (a ramp longer than 2 ns, the three slowest rows) or whose time step differs runs its own relaxed trial, and a check that keeps its output runs one for the table. The stricter rule was not taken, because with this one every searched value of both cells stayed within 2 ps of the full-bracket sample (``reports/signoff_kalvt.md``). ``tests/relaxed_shared.rs`` makes the one-point check at hold fall, at the slowest D slew that shares.
   * - The window follows the trial
     - The end held: 3 ns more changed no result of removal, latch hold or latch setup. The start did not. With the clock edge 0.2 ns after the last state edge, the helper's hold rise at 0.0186 ns came out at -31.88 ps against -41.99 ps in the sample. 0.4 and 0.6 ns held within 0.41 and 0.23 ps, at this point only.
     - Changed. The earlier trial edge starts 1 ns after the last state-setting edge (0.4 ns in the build as reviewed). After the review the tail was also shortened to 1.5 ns and the load term after the later edge, without the related ramp. Neither was reviewed. Both were judged only by ``make compare-searches`` in the CI run of commit 6a61dfa, which compared every constraint and pulse-width value of both cells at 1.20 V and 25 C with the sample (largest difference 1.156 ps). No slower setting was tried. The unseen-point check of the yield point, added later, searches with the same window and the same last step, so it does not judge them either.
   * - Pulse width: its own relaxed run per slew, predicted starts, floor first, corner from the last width
     - The pass rule was monotonic in every case tried, so no floor passed below a failing width. On the sample's CLK high index two predicted brackets lie wholly below their floors. If the first corner measurement started from the last index point, it would start above the widest pulse.
     - Kept as built: every bracket lies between the floor and the widest pulse, one that reaches the floor runs the floor first, and the first corner measurement is centred on the first point's width.
   * - The interpolation of push-out between the last runs, not built when reviewed
     - Not needed for the count of transients (4.22 a point in the replay). A linear fit over 4 ps stayed within 0.1 ps of a bisection to 2 ps at setup rise (0.0186 ns, 0.0186 ns) and hold rise (2.5074 ns, 0.0186 ns), over 8 ps within 0.43 ps and over 16 ps within 1.74 ps.
     - Built after the review, because the benchmark gave 0.361 of the former core-seconds without it. A 4 ps bracket whose ends both moved the output ends on the push-out line. It was not reviewed, and was judged only by the same comparison at 1.20 V and 25 C in the CI run of commit 6a61dfa.

Review of the yield corner's changes
------------------------------------

A helper reviewed five changes that the first yield corner made to the plan. It read the text of issue 4, the plan and the plan's review, and a description of the changes with their measured figures, and not the code. It ran its own ngspice probes of sg13g2_dfrbp_1 at 1.20 V with a rewrite of its own, which gave CLK to Q rise at the reference point as 451.3 ps nominal and 578.1 ps at the setting, and it ran ``kalvt compare-tables`` on small libraries of its own. It did not run the characterisation, the own checks, signoff or CI.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Change
     - Finding
     - Outcome
   * - A second added point on each pulse-width index, at the middle in √slew of the first point and the knee
     - The point fits the floor-then-ramp shape (its own CLK low probe gave 167.2, 165.9 and 172.8 ps at 0.0186, 0.0476 and 0.09 ns). But ``kalvt compare-tables`` listed the added point as not compared and still passed with its value set 84 ps off, and an error there moves the interpolation at the nearby unseen points by only about half of it.
     - Changed. ``kalvt check-unseen`` also searches the added point itself over the whole bracket and holds the table to 2 ps there, the bar of ``compare-tables``. The four added points were within 0.29 ps at the nominal point and 0.19 ps at the yield point (runs on the build of the CI configuration). ``compare-tables`` names that check beside each such point.
   * - The ΔVt fault's build from a configuration with the header's 4-point constraint and pulse indices
     - The catch holds: in its probes the flipped corner was faster than nominal at every CLK to Q and Q_N entry of the 7 × 7 grid at 27 C, and at three points with all six arcs at 25 C. The build still remakes constraint tables, the sensitivities and the setting, which the corner check never reads, about 200 s by its estimate.
     - Kept. The writer needs every table of a cell to write its library, and a library of delay tables alone would be a second kind of output for one test. The cost is measured in ``reports/budget.md``.
   * - The variation input from the kit's mismatch parameters and the paper's three-way split
     - Every figure matches the kit: 2 nm for ΔL, 3.9 mV·µm over √(W L) at the smallest device of both cells, 16.69 mV, the NMOS figure being the larger.
     - Kept. The two parts that stand on the split are a row on ``signoff/pending``.
   * - Sensitivities at reltol 1e-4 and one fifth of the step, the shift checked within 25 % or 0.02 ps
     - The precision is needed: at reltol 1e-3 and a 10 ps step its second differences missed the quadrature by +12.5 % and -4.6 %, at 1e-4 and 2 ps by 0.9 %. But the ΔL part of the shift is a fifth of the ΔVt part, so a D_LL doubled (-23 % and -18 %) or dropped (+25 % and +20 %) passed the whole-shift test. Its probe also aborted at reltol 1e-4 with a time step too small at input breakpoints until abstol was raised to 1e-9. Our sessions ran through at both cells' arcs at this point.
     - Changed. Each axis's part is compared with the quadrature's nodes on that axis within 10 % or 0.02 ps (-0.240 against -0.248 ps and 1.495 against 1.495 ps for Q fall). ``doubled_or_dropped_length_curvature_fails_its_axis`` in ``tests/variation_figures.rs`` covers the case. The time-step abort was not seen here and is not guarded against beyond the session failing with its folder named.
   * - α and β checked against one-sided differences within 20 %
     - The one-sided and central differences share their step, so a step applied twice as large as the divisor doubles both and passes.
     - Changed. The differences divide by the steps read from the settings that the session ran, which must equal σ_L and σ_V (``steps_come_from_the_settings_that_ran``).
   * - The sign, nonlinearity, corner and unseen-point checks as commands after the library is written
     - Keeping the sign check from stopping the library is what the flipped-sign case needs. But a miss of the unseen-point check leaves the arc in the written library, and a first failing check would hide the others.
     - Partly changed. CI runs the four checks with ``make -k``, so each reports. A miss fails CI. The writer cannot yet leave a missed arc out of a library, which stands as a row on ``signoff/pending``; there is no miss at this point.

Second review of the built cells
--------------------------------

A review of main at 045dd23 re-ran ``.ci/run`` on a clean clone, compared the tables with fresh ngspice decks at points on no grid, compared the yield corner's ΔVt sources with the PSP model's own ``delvto`` and ran the yield engine against a Monte Carlo with new seeds. Every held-out figure was within the specification's bounds. The six findings below were repaired before the supply and temperature points.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Finding
     - Failing case
     - Outcome
   * - The other output's load
     - Both outputs of sg13g2_dfrbp_1 carried the table load in every delay transient. CLK to Q rise at 0.3294 ns and 0.0648 pF is 461.44 ps with Q_N open and 451.05 ps with Q_N at the same load, against 451.5 ps in the nominal sample, so the tables were up to 10 ps (2.2 %) fast for an unconnected Q_N. The sensitivity stage shared the bench.
     - Each output of a clock, clear or preset arc, and of the sensitivity stage, is measured in a run of its own with no added capacitance on the other output, and each output's share of the event's energy comes from its own run. ``tests/other_output_load.rs`` reads the rendered decks of the CLK and RESET_B arcs and fails when a run loads the output it does not measure (it failed on the former decks). The shift at three loads is in ``doc/measurements.md`` from ``decks/probes/other_output_load.sp``. The sensitivity stage now reads 461.50 ps at the reference point, the setting stayed at k = 2.5293 because a latch arc sets it, and signoff's median error of the nominal corner against the kit's tables went from 1.90 % (``reports/signoff_kalvt.md`` before this change) to 1.60 % with the new convention and 1.76 % with the added load point.
   * - One setting a point
     - The setting was the largest k over the delay arcs of the cells that a configuration builds. At 1.20 V, 25 C sg13g2_dlhq_1 GATE to Q fall sets k = 2.5293, and sg13g2_dfrbp_1 alone would have given 2.5138 (sensitivities of the build at 045dd23), so a configuration of that cell would sign off a ΔL and ΔVt that is never released.
     - The variation input names the cells whose delay arcs set k in its ``[setting]`` table, and the sensitivity stage runs them whatever cells a configuration builds. ``configurations_of_other_cells_share_the_setting`` in ``tests/setting_cells.rs`` sets k from one stored set of sensitivities for three configurations with different cells and requires one setting. A listed cell without sensitivities, or an arc of a cell not listed, fails. The growth of the list stands on ``signoff/pending``.
   * - Tables beyond a failed sign check
     - The supply and temperature issue stopped a point whose sign check fails. With ΔVt flipped every β is negative, so the corner check that the specification names for that fault would never run.
     - Kept as built for the first yield point, at every point: k comes from \|α\| and \|β\|, the tables are built and ``kalvt check-signs`` fails the run afterwards. ``flipped_signs_keep_the_setting`` gives the same k and ΔL and ΔVt with every sign flipped, and ``unreachable_target_names_the_point`` fails a target that the bound cannot reach with the point named. The planted fault ``dvt_sign`` is still caught by the corner check in the signoff run.
   * - Two set-up commands
     - The tests took three commands (a venv, pip and ``make test``).
     - ``make test`` makes ``.venv`` and installs ``python/requirements.txt`` when either is missing or the requirements change, and ``.ci/run`` calls ``make test`` as the README writes it. ``make test`` passed from a working tree without ``.venv``.
   * - The lightest load interval
     - Between 1 fF and 12.2 fF the output transition bends, and interpolation read CLK to Q rise up to 1.95 ps above a direct run, 0.97 of the 2 ps at the nominal point.
     - A load point at 6 fF in both run configurations, where a sweep found the transition furthest from the chord (3.21 ps on CLK to Q_N fall with the other output open). The sweep's largest interpolation error in the interval fell to 1.21 ps for the transition (``doc/measurements.md``). Signoff's arcs check (``signoff run signoff/kalvt.toml --only arcs,reference,goals,liberty``) passed 148 of 148 items on the CI build of commit 7b65502 without the point and on that of commit 9b71aa1 with it. Before, it judged one transition in the interval (sg13g2_dlhq_1 D to Q rise at 6.6 fF at the nominal point, 1.07 ps above ngspice); after, ten between 1 fF and 9.1 fF, the largest 1.18 ps below ngspice (sg13g2_dfrbp_1 CLK to Q_N fall at 9.1 fF, yield point).
   * - One flow above measure and variation
     - ``src/measure/run.rs`` called the yield stage in ``src/variation/``, which called the measure sessions, so nine files imported one another in a circle.
     - The per-point flow is ``src/flow.rs`` above both, the own checks are in ``src/check/``, the Liberty table reader is ``src/liberty/tables.rs`` and the index spacing is in ``src/measure/``. No file under ``src/measure/`` imports from ``src/variation/``. A rebuild of the CI configuration after the move, with ``ngspice`` on the path replaced by a stand-in that answers only ``-v``, found every session in the cache and wrote both libraries, the sensitivity, setting and nonlinearity figures and the own checks' output byte-identical to the build before it.

Review of the cost repairs
--------------------------

A helper reviewed the three repairs of the issue "Cost repairs before the supply and temperature points". It read the specification, the plan and the issue, and not the code, the decks or any build. It ran ngspice probes of sg13g2_dfrbp_1 of its own for about 29 minutes (at most two processes): the four side states of the clear arc on a 7 × 7 grid at 1.20 V, 25 C, and setup and hold of a rising D at nominal devices and at ΔVt = +70 mV at 1.20 V, 25 C, 1.32 V, -40 C and 1.32 V, 125 C on a 3 × 3 grid with a denser D-slew line. Its clear delays agreed with the kit's typical table within 1 ps along the fastest RESET_B slew. Its decks and figures stay in its own folder outside the repository. The outcomes name the bench run of ``bench/points.sh`` of commit 0403ee7 against e27ff45 (CI budget, Bench of the cost repairs).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Finding
     - Failing case
     - Outcome
   * - The scaled nominal value is a poor centre inside a table
     - Over 54 entries the nominal value times the ratio of relaxed clock-to-Q missed by 12 to 33 ps on average and by up to 104 ps (setup at 1.32 V, -40 C); 8 of 54 fell within ±4 ps. Along the D slews the miss grew from 0.7 ps to 78 ps, while a line through the two previous entries of the same point missed by at most 4.7 ps. At the first entry of each table the scaled value missed by at most 4.9 ps.
     - Changed. Only the first entry of a table is centred on its guess alone, 16 ps wide. Every other entry is centred on its guess plus its neighbours' misses of their guesses, by the rule that predicts values at the nominal point (16 ps next to the first entry, 8 ps further on). ``bench/guess_misses.py`` found the guess alone missing the yield point's values of the CI build by a median of 7.05 to 49.15 ps a table. With the misses, a constraint entry at the yield point took 3.20 transients for sg13g2_dfrbp_1 and 3.49 for sg13g2_dlhq_1, against 3.69 and 3.88, and every constraint value stayed within 0.969 ps of the base binary's. ``tests/nominal_start.rs`` and the guess cases of ``tests/search_deck.rs`` hold the rule.
   * - The ratio can point the wrong way, and a hold near zero does not scale
     - At 1.32 V, -40 C the relaxed clock-to-Q is faster than nominal (ratio 0.953) while setup at a D slew of 2.5074 ns grew from 557 to 635 ps. A nominal hold of -3.9 ps became +9.5, +14.6 and -14.7 ps at the three slow settings.
     - Partly met: the neighbours' misses carry a shift that does not scale, from the second entry on. The first entry's miss costs doublings. Not measured at 1.32 V, whose points come with the supply and temperature issue; a test with a ratio below 1 is not written.
   * - The goal of 2.5 transients an entry does not follow from the repair
     - A search ends on two simulated ends of a 4 ps bracket, or bisects to 1 ps where it cannot end on the push-out line, so a perfect centre still costs about two transients, and the helper's model of the search cost 6.8 to 10.6 an entry with the scaled centre alone.
     - Unmet, and on ``signoff/pending`` (``budget:constraint_transients_yield``): 3.20 and 3.49 transients at the yield point. The table sessions took 0.876 of the base's core-seconds, against the goal of 0.6 (``budget:table_core_seconds``).
   * - A miss could fail a point
     - The plan fails a search that does not bracket after a bounded number of doublings, so a 104 ps miss is safe only if the bound reaches the whole ±1 ns.
     - Kept: the first bracket is 16 ps or 8 ps, and the eight doublings allowed reach 4.1 ns and 2.0 ns, past the ±1 ns limits, so a centre that misses costs transients and never fails the point. The measurement notes say so.
   * - A point without a nominal table searches otherwise
     - The yield point's values then depend on what else was run, within the resolution, and its decks and cache keys differ.
     - Kept as the issue asks: such a run searches as the nominal point does and prints that it has no nominal table at hand (``alone_a_point_searches_as_at_the_nominal_point``). The guesses are written into the deck, so the nominal values are part of the cache key. The two starts gave yield constraint values within 0.969 ps of each other in the bench run.
   * - The single-state rule never fires on sg13g2_dfrbp_1
     - The slowest clock level swaps across the table: CLK low leads by up to 13.4 ps (Q) and 22.3 ps (Q_N) at fast RESET_B slews, CLK high by up to 131.8 and 140.5 ps at slow ones. The data level moves the delay by at most 0.29 ps, below the time step's own effect of 0.02 to 0.24 ps.
     - Changed. Each output edge keeps the fewest states that hold the largest figure at every probe to within a tie (1 ps of delay and of transition, 0.1 fJ of energy), ties broken by the greatest delay lead and then the state order. Where one state is the slowest everywhere, it alone runs, as the issue asks. ``tests/side_states.rs`` holds the cases.
   * - Delay, transition and energy pick different states
     - The Q_N transition is largest with CLK and D low at all 49 entries (up to 11.5 ps over CLK high), and the energy with CLK and D high (up to 17.3 fJ, 40 %, over CLK and D low). The helper's smallest set holding all three was CLK low with D high and CLK high with D high, 55 % of the transients, short by at most 0.02 ps, 0.10 ps and 0 fJ.
     - Changed: the choice covers all three figures. Both outputs keep the same two states at both points, and the clear arc ran 4.32 transients an entry instead of 8.00. Its tables moved by at most 0.12 ps of delay and 0.16 ps of transition, and its energy not at all, against the base binary's four-state tables.
   * - Five probes cannot prove the interior
     - Nothing ties the entries between the probes to the probes' choice.
     - Changed: every state also runs at one spot entry off the probes (the third slew and the sixth load of the 7 × 9 table), and the arc fails when the kept states fall short of a left-out state there by more than a tie (``spot_check_fails_just_past_a_tie``). The spot leads are written to ``side_states.json``. In a run of ``kalvt characterise --config configs/ci.toml --cell sg13g2_dfrbp_1 --session delay-clear`` with the spot entry built, the kept states at the spot (0.174 ns, 64.8 fF) led the left-out ones by 0.04 and 0.03 ps of delay (Q, Q_N) at the nominal point and 0.27 and 0.26 ps at the yield point, came within 0.001 ps in transition and led by 1.4 fJ in energy.
   * - A delay-only fault build drops the sign check's catch
     - The plan catches the ΔVt fault by the corner check and by the sign check.
     - Kept: the delay view's build runs the yield point's sensitivity stage, which the setting needs, and the sign check keeps its own fault entry, ``dvt_sign_signs``, after ``make sensitivity-yield``. The three ΔVt entries stand in ``signoff/kalvt.toml``; the CI run in the CI budget gives their result.
   * - A corner check of whatever tables exist could be narrowed unnoticed
     - A delay view without the clear tables would still be caught through the clock arc.
     - Kept: the delay view's assembly fails when any output timing group of the kit's list has no tables, and the corner check fails on a table that one library holds and the other does not (``tests/corner_check.rs``). ``tests/delay_view.rs`` reads a delay view whose entries are all faster than nominal and fails on all 378. The helper's proof by equal cache keys of the full and the reduced build was not made.

Bad inputs tried at the fourth review
-------------------------------------

The fourth review ran commit 794a474 as a new user would, with every bad input it could think of, on a cut configuration of sg13g2_dlhq_1 at the nominal point (``configs/ci.toml`` with ``library.cells = ["sg13g2_dlhq_1"]`` and only the point ``nominal_1p20V_25C``, called ``cut.toml`` below). The cases below are those that did not fail with a message naming the cause, or did not leave the earlier results whole. Each was run again, in its own folder and with ``KALVT_JOBS=3``, with the binaries of commits 794a474 (before) and 8f34a1d (after). A stand-in ngspice first on the path counted every call and passed it on to ngspice. Cases 1 and 2 start from a warm ``build/`` of one full run of ``cut.toml`` (14 sessions, 58 s).

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Case
     - Command
     - Before (794a474)
     - After (8f34a1d)
   * - A write over a file-size limit
     - ``bash -c 'ulimit -f 12; exec kalvt characterise --config cut.toml'`` on the warm ``build/``
     - Killed by SIGXFSZ (exit 153) with no message of its own. The 22,815-byte library was left as 12,288 bytes, cut in the middle of a table.
     - Exit 1 with ``cannot write build/lib/kalvt_sg13g2_seq_nominal_1p20V_25C.lib: File too large (os error 27)``. The library is byte-identical to the one before, and no temporary file is left.
   * - A JSON write over a file-size limit
     - ``bash -c 'ulimit -f 1; exec kalvt yield --input tests/cases/yield/section6.toml --json out.json'`` over a 2,130-byte ``out.json``
     - Killed by SIGXFSZ (exit 153). ``out.json`` was left as 1,024 bytes that do not parse.
     - Exit 1 with ``cannot write out.json: File too large (os error 27)``. ``out.json`` is byte-identical to the one before.
   * - A cache entry with one digit changed
     - In the leakage session's entry, ``iq -2.77074E-10`` of the first state changed to ``-3.77074E-10`` (still valid JSON), then ``kalvt characterise --config cut.toml``
     - Exit 0 with no simulation. The library gave 452.489 pW for ``!D&!GATE&!Q`` in place of 332.489 pW, and 349.892 pW for ``cell_leakage_power`` in place of 329.892 pW.
     - Exit 1. ``cache entry build/cache/….json does not match its digest, so it was changed after it was stored; remove it to simulate its session again``. No library is written.
   * - A truncated cache entry
     - The same entry cut to half its length
     - Exit 1, ``cache entry … is garbled``.
     - Exit 1, ``cache entry … is garbled; remove it to simulate its session again``.
   * - A cache entry without its end line
     - The ``KALVT end`` line removed from the same entry
     - Exit 1, ``the run stopped before its end line``.
     - Exit 1 on the digest, which the removal breaks. An entry stored whole without an end line still fails with ``the run stopped before its end line`` (``entry_without_its_end_line_fails``).
   * - A process that is no model corner
     - ``process = "nokit"``, ``kalvt characterise`` on the warm cache and ``--session leakage`` on an empty folder
     - Exit 0. The library's comment said ``process nokit``, and the deck loaded ``mos_tt``.
     - Exit 1 before ngspice starts: ``point nominal_1p20V_25C: process "nokit" is no model corner of the kit's cornerMOSlv.lib, which offers tt, ss, ff, sf, fs``.
   * - A slow process
     - ``process = "ss"``, ``kalvt characterise --session leakage``
     - Exit 0. The deck loaded ``mos_tt``, and the leakage was that of the typical models (332.489 pW for ``!D&!GATE&!Q``).
     - Exit 0. The deck loads ``mos_ss``, and the same state gives 51.187 pW.
   * - A yield point on the slow models
     - A yield point with ``process = "ss"``, ``kalvt sensitivity``
     - Not refused. It started four sensitivity sessions, every deck at ``mos_tt``, until a 20 s time-out stopped it.
     - Exit 1 before ngspice starts: ``a yield point takes process "tt", not "ss", because its setting comes from sensitivities on the typical models``.
   * - A session text that matches nothing
     - ``kalvt characterise --config cut.toml --session zzz``
     - Exit 0, printed ``0 sessions`` and wrote ``build/runs/seconds.tsv``.
     - Exit 1 before ngspice starts: ``--session "zzz" matches no session of sg13g2_dlhq_1``.
   * - Sensitivities without a yield point
     - ``kalvt sensitivity --config cut.toml``
     - Exit 0 with no output.
     - Exit 1: ``the run holds no yield point, so kalvt sensitivity has no setting to find``.
   * - An input slew off the passive power index
     - ``grid.input_slew = 0.05``, ``kalvt characterise`` on an empty folder
     - Exit 1 after 58 s and 12 simulations, from the two input sessions: ``grid.input_slew 0.05 ns is not on the passive_POWER_7x1ds1 index``.
     - Exit 1 at once with the same message and the index, with no ngspice call, not even ``ngspice -v``.
   * - The help
     - ``kalvt --help``, ``kalvt characterise --help``, ``kalvt yield --help``
     - Neither names ``PDK_ROOT`` or ``KALVT_JOBS``, ``build/`` appears only under ``--delay-only``, and ``--input`` of ``kalvt yield`` says only "Yield input (TOML)".
     - Both name ``PDK_ROOT``, ``KALVT_JOBS`` and the working folder's ``build/``. Every file option names the kind of file it reads.
   * - A variation input given to the engine
     - ``kalvt yield --input configs/variation/sg13g2_paper_split.toml``
     - Exit 1 with ``unknown field `setting```.
     - Exit 1 with ``this is a variation input of a run configuration, which kalvt characterise and kalvt sensitivity read; kalvt yield reads an engine input with [stage] or [parameter]``.
   * - A configuration without ``[yield]``
     - ``cut.toml`` without its ``[yield]`` table, ``--session leakage``
     - Runs (exit 0), while the README said that every key is required.
     - Runs as before. The README now says which keys are optional and that ``[yield]`` is required only with a yield point.
   * - A warm cache in another folder
     - The warm folder copied to another path, ``kalvt characterise --session leakage``
     - The leakage session ran again. The deck includes the netlist by its absolute path, and the deck is part of the cache key.
     - Unchanged. This is open on ``signoff/pending`` as ``unbuilt:cache:relocatable``.

The tests of the repairs are ``tests/whole_files.rs``, ``tests/cache_entries.rs``, ``tests/process_corner.rs`` and the cases added to ``tests/characterise_errors.rs``, whose runs of ``kalvt`` put a stand-in ngspice first on the path that records every call and fail when it was called. Run against 794a474 with the new test files copied in, ten of the characterise cases failed on the recorded ``ngspice -v`` call, ``entry_with_one_digit_changed_fails`` read 372.49 where the entry had said 332.49, four of the six corner tests of that time failed (the deck of an ``ss`` point loaded ``mos_tt``; ``one_session_refuses_two_corners`` was written later and not run there), and ``command_over_the_limit_names_the_file`` found ``kalvt`` killed by a signal. The tests that call the writers added by the repair (the Liberty and JSON writers under a limit) do not compile there. Three new tests passed on 794a474 as well: ``garbled_input_slew``, a type error in the configuration, which already failed before ngspice, and the corner tests ``processes_are_the_corners_of_the_kit`` and ``every_corner_of_the_kit_is_taken``, run there with the list of corners written into the test.

Review of the cost of a transient
---------------------------------

A helper reviewed the issue "The cost and step of a transient". It read the specification, the plan and the issue, and not the code, the decks or any build. It ran ngspice probes of sg13g2_dfrbp_1 of its own (471 single-transient runs and a few diagnostic decks, about 17 process-minutes, at most two processes): a hold bench of its own with Q at 1 fF at 1.08 V, -40 C, at a stand-in setting of dl = 10 nm and dvt = 60 mV (relaxed clock-to-Q 441.1 ps against the issue's 466.4 ps), bisected to 0.1 ps at fixed steps of 10 to 0.5 ps and under truncation-error control, one delay entry at 64.8 fF and one comparison at 1.20 V, 25 C. It did not measure the clear, pulse-width, setup, recovery or removal trials, sg13g2_dlhq_1 or the CI time. Its decks and figures stay in its own folder outside the repository. The outcomes name the bench run of ``bench/points.sh 794a474`` of this change (CI budget, Bench of the cost and step of a transient).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Finding
     - Failing case
     - Outcome
   * - The hold error is the difference of the relaxed run's and the trial's delay errors
     - Near the boundary the error is about (1.1 δ_relaxed − δ_trial) / s for a push-out slope s. At a 10 ps step the relaxed clock-to-Q read 0.317 ps high and the boundary trial 0.053 ps high, which with s = 0.129 predicts 2.3 ps; the bisection moved 2.34 ps. A relaxed run at another step than its trials carries this error.
     - Changed. The relaxed run and the trials of one related slew share their steps: the output's window of both takes the same step, and a relaxed run serves only the entries whose trials have its steps. At the issue's entry (1.08 V, -40 C, D 2.5074 ns, CLK 0.382848 ns) the relaxed clock-to-Q of a session now reads 466.47 ps against 466.40 ps converged, where it read 467.43 ps. The result lines do not echo the step, and the session's former relaxed error of 1.03 ps was not traced further than its 10 ps step.
   * - The output's step must follow from the error budget
     - Q's fall at 1 fF was 21.7 ps. Bisections at a 5 ps step were 0.49 and 0.80 ps from the 1 ps result, at 2 ps 0.10 and 0.07 ps. A rule of the ramp over 8 would be about 2.4 ps off with the issue's threefold sensitivity.
     - Changed by measurement rather than by formula. The output's window of a trial takes a sixth of the output's edge estimate, 2.33 ps at 1 fF. At the issue's entry a full-bracket search with a third of it (4.67 ps) was 3.0 ps from the 1 ps bisection, with a quarter (3.5 ps) 1.45 ps, and with a sixth 0.61 ps (``tests/hold_boundary.rs``, which holds 2 ps). The three entries of the issue lie within 0.11 to 0.18 ps of their 1 ps bisections in a session with that step (Measurement definitions, Time step of a trial). The step does not follow each entry's own slope.
   * - The accuracy lever raises the cost of the trials
     - At a fixed step every accepted point cost about 0.33 ms, so moving the clamped 10 ps trials to 2 to 5 ps costs them 2 to 5 times as much, and the delay side has nothing to give.
     - Met as the finding foresaw. The constraint and pulse sessions took 1.58 and 1.67 times the core-seconds of 794a474 and the table sessions 1.283 times, against the goal of 0.6, which stays on ``signoff/pending`` (``budget:table_core_seconds``). Core-seconds come from the two binaries run side by side; ``bench/profile.py`` counts accepted points, and was run on the base only.
   * - A step that follows the edges can be had from truncation-error control, and breakpoints are dear
     - With trtol 0.01 and tmax 50 to 100 ps a 14 ns trial took 400 to 620 points and the hold came within 0.04 to 0.78 ps of the 1 ps bisection. A source with corners every 2 ps over 3.4 ns took 8127 points, about 4.5 a corner.
     - Tried, and pacing kept. A trial's windows are pacing pulses whose corners stand 1.8 steps apart, only over the output's edge and the input edges finer than the coarse 20 ps, and a transient whose paced windows would take more points than its finest step over its whole length runs at that step throughout. With trtol 0.01 and a 50 ps maximum step in every search deck, the CI entry of ``tests/hold_boundary.rs`` read -638.17 ps, 0.08 ps from the bisection, but the hold session of sg13g2_dfrbp_1 (D rising, four points of the CI scope) took 682.5 core-seconds against 462.2 with pacing, the two run at the same time on a loaded machine. Truncation-error control is not a setting of this build.
   * - A shorter window can miss a late or early output edge
     - Q fell at 145 % of the relaxed delay near the boundary, past a window cut at 1.1 times it, and D's ramp ends after Q has settled.
     - Changed. A trial's window ends four output edges past the latest passing crossing, and a crossing past it fails the trial and is no end of the push-out line. A relaxed run's crossing past its window (1.5 times the session's last relaxed delay) runs the relaxed trial again with the window to the stop (``a_relaxed_run_past_its_window_goes_again``). The transient itself is not cut: only its step is coarse outside the windows, and the pass rule's settled check at the stop stands.
   * - State setting, not the edges, takes most of the points
     - At a 2 ps step 52 % of the points lay before D's ramp and 25 % after Q settled.
     - Partly changed: outside the windows a trial runs at 20 ps, and its tail after the later edge is 1 ns instead of 1.5 ns. The state setting itself is as it was. The base's profile (CI budget) puts 35 % of the largest constraint session's points before its first measured edge.
   * - The 1.20 V reference cannot see the miss, and its 0.5 ps runs can abort
     - The 10 ps hold error was 0.48 ps at 1.20 V, 25 C against 2.34 ps at 1.08 V, -40 C. One 0.5 ps trial stopped with "timestep too small" and, counted as a fail, moved its bisection by 8.2 ps.
     - Changed in part. ``kalvt convergence-reference`` fails and writes nothing when a session fails. At fixed steps of 0.5, 0.4 and 0.3 ps ngspice stopped sessions of both cells with "timestep too small" at the branch of a ΔVt source or of the supply (21 of 73 at 0.4 ps, 14 at 0.3 ps), so the whole reference has not been made and stands on ``signoff/pending``. The three entries at 1.08 V, -40 C are bisected at a fixed 1 ps step by the ignored case of ``tests/hold_boundary.rs`` and CI holds one of them. A reference of every constraint table at 1.08 V, -40 C is not built.
   * - The bracket rule's tolerance depends on where the grid falls, and 1 % of energy cannot see the step
     - The rule allows 0.2 ps up to the bracket's width plus 0.2 ps, and cutting the window 0.5 ns after Q settles removes 1.5 % of the charge.
     - Kept as the issue states: the reference must lie inside the new bracket widened by 0.2 ps, and the bracket may be no wider than the base's. An energy may lie no more than 1 % of the reference value beyond the base's distance. Delay, clear and sensitivity runs keep their single step and their windows, so their energies move only by the pacing nodes that every bench now holds.
   * - The unseen point at (1.8, 0.3 ns) carries interpolation error as well
     - Linear interpolation along the clock slew was 4.3 ps off with converged table values in the helper's bench.
     - Measured: ``kalvt check-unseen`` at 1.08 V, -40 C for sg13g2_dfrbp_1 on a build of this change passed its 27 points within 5 ps, the largest 4.396 ps at the setup of a falling D at (0.18, 0.546621 ns) and the hold at most 2.270 ps. No clock-slew point is added.
   * - Splitting the clear session should start with its order
     - A session start costs about 0.15 s, but the nominal run, the side-state choice and the predictions must stay together; the clear session limits the main job's wall time only if it starts late.
     - Changed otherwise. The clear arc already starts first. Its side-state probes run as before, then its remaining entries run as two sessions of the early and the late slews, which the worker pool runs at the same time; every point keeps its own choice of side states, which the probes make. A job's seconds are now the sum of its sessions', so the split does not hide core-seconds. The main job's wall time was not measured.

Review of the three new cells
-----------------------------

A helper reviewed the issue "Three more cells in the release scope" before it was built. It read the specification, the plan and the issue, and not the code, the decks or any build, and took only arcs, ``when`` strings, functions and index grids from the kit's typical Liberty. It ran 29 ngspice runs of its own on the kit netlists of sg13g2_dllrq_1, sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dfrbpq_1 (about 21 process-minutes, at most two processes), mostly at 1.20 V, 25 C and nominal devices with the outputs at 1 fF, and for its probes of ΔL and ΔVt a rewrite of its own at a stand-in setting of +6 nm and +30 mV. It did not look at the GATE_N pulse width, at dllrq_1 away from 1.20 V, 25 C, or at the constraints of dfrbp_2 and dfrbpq_1. Its decks and figures stay in its own folder outside the repository. The outcomes name one-off runs of this change, whose configurations are not committed: ``kalvt characterise`` of each new cell at the nominal point and ``signoff run`` on those libraries with the limits of ``signoff/kalvt.toml``, and ``kalvt characterise`` of the three new cells at the nominal point and the yield points of 1.08 V, -40 C and 1.32 V, 125 C with ``signoff run`` on those three libraries with the limits of ``signoff/kalvt-release.toml`` (``SIGNOFF PASS``, arcs 358 of 358).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Finding
     - Failing case
     - Outcome
   * - The latch's recovery has no clock-to-output delay
     - With D high in the open latch, the release itself raises Q (Q = qint · RESET_B), and a release up to about 44 ps after GATE_N rises still leaves Q high. A clock-to-Q taken from GATE_N is -3896 ps in the relaxed run, so the flip-flop rule passes everything or nothing. Taken from RESET_B with the 10 % rule, recovery is about -23 ps and removal about +45 ps at 0.0966 ns and 1 fF.
     - Built as the finding recommends (Measurement definitions, Constraints): recovery takes its delay from the RESET_B edge against a relaxed release a whole bracket before GATE_N rises, and Q must still be high at the stop; removal passes while Q stays cleared; brackets reach both signs. At the nominal point the tables begin at -21.9 ps (recovery) and +42.0 ps (removal) at slews of 0.0186 ns.
   * - A latch check's relaxed run follows the constrained slew
     - The relaxed preset delay is 103.8 ps at a RESET_B slew of 0.0966 ns and 360.9 ps at 2.5074 ns, and the relaxed D-to-Q rise 208.6 and 452.5 ps, so a relaxed run shared by the points of one related slew moves recovery by about 21 ps.
     - Already so: a check whose delay is taken from the constrained edge (latch setup, latch recovery) runs its own relaxed trial at every point.
   * - Q falling does not prove that the latch was cleared
     - A RESET_B pulse of 60 to 75 ps at 0.0186 ns makes Q fall, and Q returns to one after the release; the latch is cleared only from about 90 ps.
     - Already so: every pulse-width trial requires the output to end at its new value, 1 ns after the pulse. The latch's RESET_B pulse clears the closed latch holding a one with D high. Signoff's arcs check passed every pulse-width item of sg13g2_dllrq_1 at the nominal point. It failed sg13g2_dfrbpq_1's RESET_B pulse, held with CLK low, which the change now holds with CLK high (next row).
   * - (Found by signoff's arcs check, not by the helper) The flip-flops' RESET_B pulse depends on the clock level
     - sg13g2_dfrbpq_1 still failed at 89.16 ps with CLK high and D high, where the table of the CLK low bench gave 82.93 ps (0.0186 ns). At that slew the CLK high bench gave 113.13, 114.17 and 110.55 ps for dfrbp_1, dfrbp_2 and dfrbpq_1 against 96.13, 107.31 and 82.93 ps with CLK low.
     - Changed: the RESET_B pulse of every flip-flop clears a one held with CLK high, where the master must be cleared as well (Measurement definitions, Pulse width). The two levels are not both run at every slew; the choice stands on the three cells measured at the first slew.
   * - The clear and preset arcs of the latch need written side states
     - The preset delay is 13.6 % long when D rose 100 ps before the release and 1.9 % short at 200 ps against a D settled for 3 ns. For the clear arc no single state is slowest: 95.15 against 95.04 ps (open with D high, closed holding one) at 0.0966 ns and 1 fF, 345.8 against 351.7 ps at 2.5074 ns.
     - The clear arc runs the three states that hold a one (GATE_N high with D low or high, GATE_N low with D high) under the side-state rule of the flip-flops. At the nominal point it kept GATE_N low with D high and GATE_N high with D low, the least lead 0.000 ps in delay. The release arc's bench raises D at least 0.5 ns before RESET_B rises, by the state-setting steps. Whether that is settled within 1 % has not been measured; the finding's probe did not go past 200 ps or below 3 ns.
   * - A load on Q_N speeds dfrbp_2's Q by 15 to 21 ps
     - With Q_N at the same load as Q, CLK to Q rise was 15.3 to 19.7 ps (5.2 to 6.3 %) faster at 23.4 to 78 fF, against up to 11.2 ps for dfrbp_1, so a bench that loads both outputs would read the tables 5 to 6 % high.
     - Kept: the other output stays open (Measurement definitions, The other output's load). Signoff's arcs check passed every delay and slew item of sg13g2_dfrbp_2 at the nominal point and at the yield points of 1.08 V, -40 C and 1.32 V, 125 C, so no ``tool:`` row was needed. The other six yield points have not been judged yet.
   * - dfrbp_2 is rated to 0.6 pF, the header's grid stops at 0.3 pF
     - The kit's tables of sg13g2_dfrbp_2 run to 0.6 pF and its max_capacitance is 0.6 pF. Our grid takes the header's loads, so half the rated range lies beyond the last load.
     - Open. Signoff's liberty check notes that max_capacitance lies far from the tables' last load for sg13g2_dfrbp_2. The library writes the kit's max_capacitance of 0.6 pF with tables to 0.3 pF, so STA extrapolates beyond 0.3 pF. A load index per cell is not built, and the cell stays on ``signoff/pending`` with this reason.
   * - Leakage states need the stored value set, not solved for
     - Closed with D low, dllrq_1 draws 0.292 nA holding a one and 1.256 nA holding a zero.
     - Already so (Measurement definitions, Leakage): each state is set by a transient and its nodes preset from its end. ``every_leakage_state_of_the_kit_list_has_a_bench`` in ``tests/low_enable_latch.rs`` sets every state of the kit's list for dllrq_1. Signoff's arcs check passed dllrq_1's leakage states. For dfrbp_2 it noted states that its own DC operating point loses, which it did not compare.
   * - The same-point corner check can be strict where ΔL speeds an arc
     - At 2.5074 ns and 1 fF, +6 nm of ΔL alone makes D to Q rise 8.5 ps and the preset arc 14.6 ps faster. At the stand-in setting, ΔVt still made both slower overall.
     - Kept as the issue states (Measurement definitions, Same-point nominal): every entry must be slower than its same-point nominal, and ``kalvt check-corner`` prints the smallest margin and its entry. In a ``--delay-only`` run of the CI configuration the smallest margins of sg13g2_dfrbp_1 were 25.49 ps at 1.32 V, -40 C and 25.30 ps at 125 C, and in the one-off run of the three new cells 28.14 ps at 1.08 V, -40 C and 12.38 ps at 1.32 V, 125 C, both at the clear arc of sg13g2_dllrq_1 at the fastest slew and lightest load. The signs at the table corners are not reported. A correct table found faster at some entry would fail the check and stand on ``signoff/pending`` with both figures.
   * - CI does not fit, and the release is about 12 core-hours
     - Five cells in the setting list add about 760 core-seconds of sensitivities at the three CI yield points. The same-point nominal tables at 1.32 V add about 320 core-seconds. The estimate is 63 minutes, against a CI already at 53.8.
     - Measured over both bounds. The ±kσ runs now cover only the cells that the configuration characterises. A clear arc's sensitivities take each output's slowest side state after one session of all states. The corner fault's build takes the stored setting. The CI run of 4287768 took 83.3 minutes, its build 3767 s, on a day when the same tests ran 1.6 to 1.9 times slower than in the run of 6975911 (CI budget, After the three new cells). ``budget:ci_minutes`` stands with that figure. The release scope is estimated at about 15 core-hours from a one-off run of the three new cells at three points. The main job has not run to its end.
   * - The tests would not catch a wrong definition or swapped axes
     - A test bisection that shares the product's pass rule agrees with a wrong definition. A grid point with equal slews cannot show the two axes swapped. Pulse widths are not tested.
     - Changed in part. ``tests/low_enable_latch_constraints.rs`` holds setup, hold, recovery and removal of sg13g2_dllrq_1, each at another inner entry of the CI grid (recovery at constrained and related slews of 0.142555 and 1.212448 ns), within 2 ps of bisections at a fixed 1 ps step on a bench of its own, ``tests/cases/dllrq/trial.sp``, which shares no deck with the product. The product lies 0.30, 0.18, 0.29 and 0.79 ps from them. The first run of that test found recovery 2.48 ps off, because the product set the cleared open latch by edges 1.2 ns before the trial. Every open-latch bench now starts from its operating point (Measurement definitions, Delay and transition). The pulse widths have no bench of our own; signoff's arcs check runs each at one grid point.
   * - Split the issue into definitions, build and release
     - Findings 1 to 6 change definitions, which must be settled before tables are made.
     - Not split. The definitions were written into the Measurement definitions with the benches, and every new session was run at the nominal point before the main job started.

Constraint grid between its points
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Finding
     - Failing case
     - Outcome
   * - Hold bends between grid points
     - At 1.08 V, -40 C the sg13g2_dfrbp_1 hold table lay 19.5 ps off a fresh search.
     - A 13 × 14 main-job index, check points in every interval; every constraint point there within 3.32 ps.
