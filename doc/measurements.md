# Measurement definitions

Thresholds, slew derate and units come from the kit's typical Liberty header: delay at 50 % of the supply, transition from 20 % to 80 %, derate 1, ns and pF. Every input edge is a straight ramp whose 0 % to 100 % time is the table slew over 0.6. The output measured carries the table load and every other output carries none, as when it is left unconnected. States are set at the start of each transient: a flip-flop is cleared at power-up and clocked to a one where the state needs it, and a latch starts open with its output at the data level.

## Delay and transition

| arc | bench | table |
|---|---|---|
| CLK to Q and Q_N (`rising_edge`) | D is set, then CLK rises (Q rises), CLK falls, D clears, CLK rises again (Q falls) | 7 slews by 9 loads |
| GATE to Q (`rising_edge`) | as above with the latch enable | 7 by 9 |
| D to Q (`combinational`) | the latch is open with D settled at its operating point, then D moves; one transient for each edge | 7 by 9 |
| RESET_B to Q (`clear`) and Q_N (`preset`) | a one is stored, RESET_B falls | 7 by 9, the largest over the CLK and D side states that hold it (below) |
| GATE_N to Q (`falling_edge`) | as GATE to Q, with the latch opening on the fall of GATE_N | 7 by 9 |
| RESET_B to Q of the latch (`preset`, positive unate) | the open latch holds D high under RESET_B low, RESET_B rises and Q follows D | 7 by 9, one state |

### Same-point nominal

The corner check compares the delay tables of each yield point with nominal devices at the same supply and temperature. At the nominal point's supply and temperature this is the nominal library. For every other yield point the delay sessions (edge, transparent, clear and release arcs) also run a reference point at dl = dvt = 0 at that point's process, supply and temperature, named like the configured points (nominal_1p32V_m40C for 1.32 V, -40 C). It runs after the nominal point and before the first yield point, with its own `reset`. No other session runs it, and its tables are written only as a delay view to `build/lib/delay/`. A configured point that has a reference point's name fails the run before ngspice starts. The nominal library of 1.20 V, 25 C cannot stand in at the other points. In the delay views of one run of `kalvt characterise --config configs/ci.toml --cell sg13g2_dfrbp_1 --delay-only` with the reference points, 65 of the 378 delay entries of the yield point at 1.32 V, -40 C and 84 at 1.32 V, 125 C were faster than the same entries at 1.20 V, 25 C, while every entry was at least 25.49 ps and 25.30 ps slower than its same-point nominal.

### The other output's load

Each output of a flip-flop is measured in a transient of its own, with no added capacitance on the other output, for the clock, clear and preset arcs and in the sensitivity stage. A design that leaves Q_N unconnected, the usual case after synthesis, sees the slower Q, and a load on Q_N speeds Q up because it slows the internal node that both outputs follow. The table below gives the shift that a load on the other output equal to the measured output's causes, for sg13g2_dfrbp_1 at 1.20 V, 25 C and a CLK slew of 0.3294 ns (probe deck `decks/probes/other_output_load.sp`, one run with a 1 ps maximum step and reltol 1e-4).

| load (pF) | Q rise delay | Q fall delay | Q rise transition | Q_N fall delay | Q_N rise delay |
|---|---|---|---|---|---|
| 0.001 | -2.22 ps | -1.35 ps | +0.69 ps | -0.00 ps | -0.01 ps |
| 0.0648 | -10.39 ps | -5.81 ps | +0.01 ps | +0.04 ps | -0.00 ps |
| 0.3 | -10.70 ps | -5.97 ps | +0.01 ps | +0.06 ps | +0.02 ps |

Q rises in 461.47 ps with Q_N open and in 451.07 ps with Q_N at 0.0648 pF. A load on Q moves Q_N by less than 0.25 ps in delay and transition.

Signoff's arcs check reads every Q delay of sg13g2_dfrbp_1 below our tables and every Q_N delay within 0.7 % of them, as a bench that loads both outputs does. In the run of `signoff run signoff/kalvt.toml --only arcs,reference,goals,liberty` on the CI build of commit 9b71aa1, CLK to Q was 0.4 % to 2.6 % below the table (276.8 ps against 269.7 ps at 0.174 ns and 23.4 fF) and RESET_B to Q 0.9 % to 3.4 % below the slowest side state (342.9 ps against 331.6 ps at the yield point, 0.0186 ns and 12.2 fF), within its 5 %. Its notes do not say what it puts on an output that is not measured.

The internal energy of a clock or clear event is shared equally by the outputs that switch, and each output's share is taken from the run in which it carries the load. In the same probe a clock edge that stores a one drew 25.70 fJ of internal energy with Q at 0.0648 pF and Q_N open, 25.59 fJ with Q_N loaded and Q open, and 26.20 fJ with both loaded. With Q_N at 0.001 pF and Q open the event drew 25.09 fJ. For a design with Q at 0.0648 pF and Q_N unconnected the two shares add up to 25.40 fJ (Q_N's taken at 0.001 pF), 1.2 % below the 25.70 fJ of that event, and with both outputs at 0.0648 pF they add up to 25.65 fJ, 2.1 % below 26.20 fJ.

The delay grid is the header's 7 × 7 with the loads of `grid.added_loads`, 6 fF and 12.2 fF, because the output transition bends between 1 fF and 23.4 fF. The 6 fF point sits where the bend inside the lightest interval is largest. A sweep from 1 fF to 12.2 fF in 0.2 fF steps at all seven slews, with the other output open (probe deck `decks/probes/light_load_bend.sp`, 1.20 V, 25 C, 1 ps maximum step, reltol 1e-4, run as two ngspice processes that each took part of the slew list), found the transition furthest from the straight line between the two ends at 5.4 fF to 6.0 fF on every arc and slew. The largest departure was 3.21 ps at 6.0 fF on CLK to Q_N fall at 0.3294 ns, and 1.50 ps at 5.6 fF on CLK to Q rise at 2.5074 ns. With the point at 6 fF the largest interpolation error of the sweep is 1.21 ps for the transition and 2.10 ps for the delay, against 3.21 ps and 5.92 ps without it. Signoff's arcs check passed every item with and without the point (`signoff run signoff/kalvt.toml --only arcs,reference,goals,liberty` on the CI builds of commits 7b65502 and 9b71aa1). Without it, the one transition it judged in the interval was sg13g2_dlhq_1 D to Q rise at 6.6 fF at the nominal point, 1.07 ps above ngspice. With it, it judged ten transitions between 1 fF and 9.1 fF, the furthest 1.18 ps below ngspice (sg13g2_dfrbp_1 CLK to Q_N fall at 9.1 fF, yield point). For the clear arc each figure (delay, transition, energy) is the largest over the side states that run, as the next section says. The open latch's D edges start from an operating point because the inner nodes of its input and keeper stacks (net4, net7, net8 and net9 of sg13g2_dlhq_1) keep only leakage paths once D has moved, and take microseconds to settle. After a rise, a D fall 0.3 to 30 ns later read 1.2 to 2.6 ps faster than one from the operating point (1.20 V, 25 C, 0.0186 ns, 1 fF, probe deck `decks/probes/latch_settle.sp`). `tests/latch_settled.rs` compares one grid point of each edge with a separate deck in which D has stood settled for 14 ns, within 0.5 ps. Every bench of an open latch starts so, with each input at its final level from the start, because the inputs alone set its state: the release arc and the latch recovery and removal trials of sg13g2_dllrq_1, whose open latch holds D high under RESET_B low, too. Set instead by edges 1.2 ns before the trial, the inner node net116 of sg13g2_dllrq_1 stood at 0.79 V against 1.03 V at the operating point (0.85 V after 5 ns, 1.01 V after 2 µs in a separate transient), the relaxed release delay read 117.73 ps against 119.70 ps, and recovery read -160.62 ps against -158.14 ps from a bench of our own that starts from the operating point (`tests/low_enable_latch_constraints.rs`, at 0.142555 and 1.212448 ns); from the operating point the product reads -157.85 ps. The maximum time step is the smaller of the input ramp and an estimate of the output's 20 % to 80 % time (10 ps plus 4 kΩ times the load), over 8, kept between 1 and 10 ps.

### Side states of the clear arc

The clear arc of a flip-flop has four side states, CLK low or high and D low or high before RESET_B falls. The low-enable latch sg13g2_dllrq_1 has three, because an open latch with D low stores no one: GATE_N high with D low or high, and GATE_N low with D high. All of them run at the probe entries, the four corners and the centre of the table. Each output edge then keeps the fewest states that hold the largest delay, transition and energy of all states at every probe, each to within its tie (1 ps of delay, 1 ps of transition, 0.1 fJ of energy), and only the states that its output keeps run at the other entries. Where one state holds all three everywhere it is the only one. Among sets of one size, the one whose delay leads the left-out states most wins. Every state also runs at one spot entry off the probes, a third of the way along the slews and two thirds along the loads (the third slew and the sixth load of the 7 × 9 table), and the arc fails when the kept states fall short of a left-out state there by more than a tie. The table is then the largest over the kept states at every entry, the probes and the spot included, so that a table never mixes the left-out states in at six entries. The session prints, and writes to `side_states.json` in its folder, the figures of every state at the probes, the states kept, the least lead of the kept states over the others in each figure at the probes and at the spot entry (negative where a left-out state was ahead by less than the tie) and the states run. `tests/side_states.rs` holds the cases of the choice.

The rule is wider than its first form, one state where one is the slowest at all five probes, because no state of sg13g2_dfrbp_1 is. In the bench run of `bench/points.sh` of commit 0403ee7 against e27ff45 in the CI budget report, the new binary's nominal point (`build/runs/sg13g2_dfrbp_1/nominal_1p20V_25C-delay-clear-RESET_B/side_states.json` of its run folder):

| probe (RESET_B slew, load) | Q fall, CLK low (D 0 / 1) | Q fall, CLK high (D 0 / 1) | energy of the Q run, CLK low (D 0 / 1) | CLK high (D 0 / 1) |
|---|---|---|---|---|
| 0.0186 ns, 1 fF | 238.95 / 238.88 ps | 229.01 / 228.91 ps | 11.44 / 16.92 fJ | 15.64 / 17.12 fJ |
| 0.0186 ns, 300 fF | 902.46 / 902.56 ps | 890.80 / 890.77 ps | 11.83 / 17.35 fJ | 16.02 / 17.51 fJ |
| 2.5074 ns, 1 fF | 605.19 / 604.87 ps | 741.23 / 741.16 ps | 12.59 / 20.18 fJ | 18.15 / 21.23 fJ |
| 2.5074 ns, 300 fF | 1269.50 / 1269.30 ps | 1404.40 / 1404.40 ps | 12.93 / 20.55 fJ | 18.52 / 21.60 fJ |
| 0.3294 ns, 39 fF | 435.36 / 435.34 ps | 447.41 / 447.37 ps | 11.61 / 17.00 fJ | 15.67 / 17.21 fJ |

The clock level decides the delay, and the two levels swap places across the table by up to 136 ps; the data level moves the delay by at most 0.32 ps and the transition by at most 0.09 ps, but the energy by up to 7.6 fJ, and CLK and D high hold the largest energy at every probe. At both points both outputs keep CLK low with D high and CLK high with D high, whose delays trail the slowest state by 0.12 ps at the most (Q_N at the yield point) and whose transitions by 0.16 ps, and run two of the four states at the other 58 entries: 40 and 232 transients instead of 504 in the bench run, which was made before the spot entry; the spot entry adds four. Against the base binary's tables, which ran all four states everywhere, the clear arc's delays moved by at most 0.12 ps, its transitions by at most 0.16 ps and its energy not at all (both points, read from the two libraries of that run).

## Constraints

Each constraint point is a bisection on the time between the 50 % points of the constrained and the related edge, within ±1 ns, or the wider `bracket` that a point of the run configuration names. The main job names 2 ns at its three 1.08 V points, because there setup and recovery of sg13g2_dfrbp_1 at the slowest constrained slew passed only past 1 ns at -40 C and 25 C (values up to 0.997 ns one row up, in a run of `kalvt characterise --config configs/main.toml` with the sessions of commit d69933e). The bracket also sets where the relaxed run puts its data edge, so a wider one is not taken everywhere: with ±2 ns at 1.20 V, 25 C the latch setup of a rising D at the slowest GATE slews came out up to 17.2 ps above the sample searched over ±1 ns (CI run of commit 6010773). The outputs carry 1 fF.

| check | passes when |
|---|---|
| flip-flop setup (D before CLK rising) | Q takes the new value with clock-to-Q at most 10 % above the relaxed value |
| flip-flop hold (D after CLK rising) | Q takes the value from before the D edge, with clock-to-Q at most 10 % above the relaxed value |
| recovery (RESET_B release before CLK rising) | Q takes the one on D, with clock-to-Q at most 10 % above the relaxed value |
| removal (RESET_B release after CLK rising) | Q stays cleared, moving by at most 10 % of the swing |
| latch setup (D before GATE falling) | Q follows D with a D-to-Q delay at most 10 % above the transparent one and keeps the value after GATE closes |
| latch hold (D after GATE falling) | Q keeps its value, moving by at most 10 % of the swing |
| latch recovery (RESET_B release before GATE_N rising) | the open latch holds D high under the clear; Q takes the one with a RESET_B-to-Q delay at most 10 % above the relaxed one and keeps it after GATE_N closes |
| latch removal (RESET_B release after GATE_N rising) | Q stays cleared, moving by at most 10 % of the swing |

The checks of a latch are taken against the edge that closes it: GATE falling for sg13g2_dlhq_1, GATE_N rising for sg13g2_dllrq_1, whose setup and hold are therefore `setup_rising` and `hold_rising`. A flip-flop's recovery has a clock edge to capture the one, but the low-enable latch has none: the release itself moves Q through the open latch, by the release arc of the delay table above. Its recovery therefore follows the latch setup with RESET_B in the place of D, and its delay is taken from the RESET_B edge, so each of its points runs its own relaxed trial with RESET_B released a whole bracket before GATE_N rises. Its removal is the flip-flop's: after the latch has closed, a release must leave Q cleared, and a release too early lets the one on D through.

The constraint tables have `grid.constrained_points` constrained and `grid.related_points` related slews, evenly spaced in √slew between the first and last values of the header's constraint template, and between them the slews of `grid.added_constrained` and `grid.added_related`. Every constraint table of a run takes the same index: 13 constrained by 14 related slews in the main job, 11 by 14 in the CI scope.

The added slews sit where the constraints bend. Setup, recovery, removal and the latch checks bend most in the first interval of both axes, where the 7 × 7 tables lay up to 10 ps off fresh searches, and along the constrained axis every check bends through its first four intervals, by up to 5.7 ps between 0.382848 and 0.739479 ns. The flip-flops' hold also bends along the CLK axis. At a slow D edge the boundary set by the push-out rule rises to a hump near a CLK slew of 0.2 ns and falls into a dip between 0.3 and 0.55 ns, which moves and deepens as supply and temperature fall. At 1.08 V, -40 C and a D slew of 2.5074 ns the hold of a rising D of sg13g2_dfrbp_1 goes from -613 ps at a CLK slew of 0.22 ns to -663 ps at 0.55 ns and back to -627 ps at 1.0 ns, and the 7 × 7 table lay 19 ps off at 0.546621 ns. The constrained index therefore gains the middles in √slew of its first four intervals (0.066035, 0.248159, 0.546621 and 0.961422 ns), and the related index the middle of its first interval (0.066035 ns) and the quarters in √slew of the next two, 0.142555 to 0.382848 ns and 0.382848 to 0.739479 ns (0.191721, 0.248159, 0.311868, 0.461099, 0.546621 and 0.639414 ns). The main job's constrained index also gains the middles of the last two intervals, 1.492559 and 2.140035 ns. Between the hump and the dip, at CLK slews of 0.25 to 0.38 ns, the hold of sg13g2_dfrbpq_1 bends along the D axis too, and at 1.08 V, -40 C the index without them left its tables 5.073 to 5.910 ps above fresh searches at those two D slews (`kalvt check-unseen` on the tables of the run of `make library` of commit 6a0b64e). The CI scope keeps 11 × 14: at its three yield points every unseen point lay within 3.845 ps (below).

The points come from a study of every constraint table of the five cells on a 13 × 13 grid evenly in √slew, the 7 × 7 points and the middles between them, at the nominal point and at fixed settings equal to the yield settings of 1.08 V, -40 C and 1.20 V, 25 C, and from scans of that hold table with CLK slews from 0.1 to 1.0 ns in 30 ps steps. The scans took D slews of 0.7395, 1.2124, 1.8018 and 2.5074 ns at those two settings, and 1.8018 and 2.5074 ns at the settings of 1.08 V, 25 C and 125 C, 1.20 V, -40 C and 1.32 V, -40 C. These were one-off runs of the build of commit dd8a3ca with its limit of 12 points to an index raised to 13, and their configurations are not committed. On every scan, linear interpolation between the chosen related slews lies within 2.4 ps of the curve at the middles of its intervals, where the 7 points of the header's grid left up to 19.0 ps and the 13 of the study up to 5.4 ps.

`kalvt check-unseen` ran on 13 × 14 tables from runs of `kalvt characterise --config configs/main.toml` of the sources of commit 9d53a35, limited with `--point` to the nominal point and the yield points named, whose searches start from the nominal block as in a run of all ten points (Off the nominal point). At 1.08 V, -40 C, on the five cells, all 420 constraint points lay within 3.320 ps, the largest the setup of a falling D of sg13g2_dfrbpq_1 at slews of 0.191721 and 0.961422 ns, and the hold of sg13g2_dfrbpq_1 within 3.164 ps, at a D slew of 1.64352 ns and a CLK slew of 0.279105 ns. One of the 60 pulse-width points missed: the point below the knee of sg13g2_dllrq_1 GATE_N low, 5.634 ps above a fresh search, on a table that the constrained index does not change. On sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 at 1.20 V, -40 C and 1.08 V, 25 C, where the 11 × 14 index came closest to the bound (4.968 and 4.786 ps, both at a D slew of 1.49256 ns and a CLK slew of 0.279105 ns), all 210 points of each passed: the constraints lay within 2.716 and 3.304 ps, the pulse widths within 4.240 and 3.100 ps. So did those of 1.08 V, 125 C and 1.20 V, 25 C, the next closest (3.878 and 3.845 ps): constraints within 2.551 and 2.327 ps, pulse widths within 2.958 and 3.621 ps. The 13 × 14 tables of the other four yield points, 1.20 V, 125 C and the three of 1.32 V, have not been built, nor those of sg13g2_dfrbp_2, sg13g2_dlhq_1 and sg13g2_dllrq_1 at any yield point but 1.08 V, -40 C. On the 11 × 14 tables of the run of `make library` of commit 6a0b64e the two flip-flops lay within 3.084 ps at those four points. In CI, `make check-yield` and `make check-vt` held every unseen point of their 11 × 14 tables within 3.845 ps (run of `.ci/run` of commit 9d53a35).

### Search

The points of one table are searched in one session, column by column of the related slew, and each bracket is centred on a prediction from the points already found.

| point | centre of the first bracket | width |
|---|---|---|
| first of the table | the whole bracket | 2 ns, 4 ns at a bracket of ±2 ns |
| next to the first point | the value found there | 128 ps |
| first row or column, further out | the line through the two points before it, in index position | 16 ps |
| inside the table | the parallelogram through the three neighbours found before it, corrected by the mean miss of the same rule at those two neighbours where it could be taken | 8 ps |

A bracket that would reach past the limits is moved inside. The bisection runs midpoints only. When the bracket is 4 ps wide (1 ps where the search cannot end on the push-out line, below) and one of its ends was never run, that end is run. If it does not hold its side, the next bracket starts at that end, twice as wide as the last (the first doubling is of the starting width) and pointing away from it, and its far end is run at once. This repeats until an end holds, at most 8 times and never past the limits, and the bisection goes on between the two ends that were run. A limit that does not hold its side (the upper one failing, the lower one passing) or a bracket not found after 8 doublings fails the point with its session folder named.

A 4 ps bracket whose two ends both moved the output to its new value ends on the push-out line. The table value is where the straight line through the delays at the two ends crosses 1.1 times the relaxed delay. Push-out grows ever faster as the offset shrinks, so the line lies above the curve and the crossing falls on the passing side of the true one. Where the failing end did not move the output (it missed capture) or the check keeps its output (removal, latch hold), the bisection goes on to 1 ps and the table value is the passing end. Either way both ends of the final bracket were simulated.

The relaxed delay is measured at the passing limit, where the data edge comes a whole bracket before the clock. Where the edge would have ended by the clock's 50 % point even 1 ns before it, as with the bracket of ±1 ns that these figures come from, one relaxed run serves every point of the same related slew and the same maximum time step. The step follows the faster of the two ramps, and points of one related slew with a finer step read a relaxed delay up to 0.8 ps apart from the others. A slower data edge (a 0 to 100 % ramp longer than 2 ns) is still moving when the clock rises, and moved the relaxed delay by up to 0.45 ps. Both figures are from the per-point relaxed runs in the session logs of the former search's last full build at 1.20 V and 25 C, and the benchmark in `reports/budget.md` gives the whole spread of those runs. Where the push-out curve is flat, such differences become several ps of setup or hold time. A trial build that shared one relaxed run over each whole related slew read the hold of a rising D on sg13g2_dfrbp_1 3.7 ps above the sample at a D slew of 2.5074 ns, so those points have their own relaxed run. A check that keeps its output (removal, latch hold) has no relaxed delay and tries the passing limit once, at the first point of its table. `tests/relaxed_shared.rs` searches the relaxed hold delay of a falling D on sg13g2_dfrbp_1 on its own at D slews of 0.0186 ns and 0.739479 ns, the slowest that shares, and requires the two to agree within 0.2 ps (both 178.720 ps at a CLK slew of 0.0186 ns). The latch setup measures D to Q from the D edge, which depends on both slews, so each of its points runs its own relaxed trial.

### Time step of a trial

ngspice takes one maximum step for a whole `tran`. A trial of 4 to 9 ns holds the state setting, a margin, the two edges, the cell's answer and a settling tail, and the answer alone decides it: near the boundary of a flip-flop hold the clock-to-Q grows by only about 0.13 ps for each ps of offset, so a delay read 1 ps long moves the hold by some 8 ps. The trials therefore take a coarse step of 20 ps and a finer step inside three windows.

| window | from | to | maximum step |
|---|---|---|---|
| 1, the output's | 0.15 of the causing ramp plus 20 ps before its 50 % point (the related edge, or the data edge for the latch setup) | 4 output edges past the latest passing crossing, 1.1 times the relaxed delay after the reference | a sixth of the output's edge, 2.33 ps at 1 fF |
| 2, the moving edge | its start | 50 ps past its end | its 0 to 100 % ramp over 8, between 1 ps and the coarse step |
| 3, the related edge | its start | 50 ps past its end | as window 2 |

The output's edge is the estimate of its 20 % to 80 % time that the delay tables use (10 ps plus 4 kΩ times the load, 14 ps at 1 fF). A trial reads the crossing and not the slew, so its window takes a sixth of that edge, where a delay run takes an eighth of the faster of its ramp and its output's edge. Windows 2 and 3 are cut where window 1 covers them. A relaxed run's window 1 ends at 1.5 times the last relaxed delay of the session plus the guard, or at the stop before the session has one. A relaxed edge that crosses after its window goes again with the window to the stop. A trial's edge past its window fails the trial, because it comes after the limit, and it is no end of the push-out line. A kept output (removal, latch hold) has window 1 to the stop. The same windows serve the pulse-width trials, with the pulse's two edges as window 2. The tail after the later edge is 1 ns plus 10 ps per fF of load.

The windows are made by pulse sources of 0 V on nodes of their own, one for each window, whose corners ngspice must land on. After each corner it starts again at a tenth of the step it had to cut and at most doubles the step, which in a row of corners settles to steps of up to 0.54 of the corner spacing. Corners 1.8 steps apart therefore hold every step in the window at or below its own, at four to five time points a spacing, about 2.5 a step where a plain maximum step takes one (`tests/time_steps.rs`, an RC stage with a 4 ps window). A transient whose windows would take more points than its finest step over its whole length (five a spacing inside, one a coarse step outside) parks the sources and runs at that finest step throughout. Delay, clear and sensitivity runs keep one maximum step a transient, the smaller of the input ramp and the output's edge over 8, kept between 1 and 10 ps. Windows over their edges and the outputs' settling gave them no fewer time points, because the settling covers most of a delay run: in two trial layouts of this change, each run beside the old deck of the same session, the CLK session of sg13g2_dfrbp_1 took 462 core-seconds against 413 and the clear session 547 against 417. The input-capacitance runs take their rise and fall windows as windows 1 and 2 at their ramp's step.

At the yield point of 1.08 V, -40 C, the hold of a rising D of sg13g2_dfrbp_1 at a D slew of 2.5074 ns and a CLK slew of 0.382848 ns came out at -649.25 ps in the tables of the main job of commit 8169789, whose trials there ran at a 10 ps step, against -638.25 ps from a full-bracket bisection at a fixed 1 ps step to 0.1 ps. `tests/hold_boundary.rs` searches that entry over the whole bracket with the trials' steps and holds it within 2 ps of -638.25 ps, and its ignored case makes the three bisections below (`cargo test --release --test hold_boundary -- --ignored`).

| entry (D slew, CLK slew) | bisection at 1 ps | session | difference | relaxed clock-to-Q in the session |
|---|---|---|---|---|
| 1.80175, 0.382848 ns | -517.33 ps | -517.17 ps | 0.16 ps | 466.445 ps |
| 2.5074, 0.382848 ns | -638.25 ps | -638.14 ps | 0.11 ps | 466.471 ps |
| 1.80175, 0.142555 ns | -504.70 ps | -504.52 ps | 0.18 ps | 350.917 ps |

The session is the hold of a rising D of sg13g2_dfrbp_1 in a run of `kalvt characterise` of both cells at the nominal point and at 1.08 V, -40 C with the setting of `tests/cases/hold_boundary/point.toml`, the binary of commit bbe2fde; the issue that found the miss gave -517.58, -638.18 and -504.39 ps for the three bisections and 466.40 ps for the converged relaxed delay. At the same entries the tables of the main job of commit 8169789, at the former step, held -526.74, -649.25 and -508.40 ps.

A trial can stop with ngspice's "timestep too small" at the branch of a ΔVt source, where the Newton iterations at one time point fail down to a step of 2.5e-23 s. With the 11 × 14 constraint grid this happened in two sessions of the CI scope and the main job: the setup of a falling D of sg13g2_dfrbp_1 at the nominal point (near a D slew of 2.5074 ns and a CLK slew of 0.639414 ns, at 7.209 ns into the trial) and that of sg13g2_dllrq_1 at 1.32 V, 25 C (near a D slew of 2.5074 ns and a GATE_N slew of 0.382848 ns, at 6.209 ns). Both ran through with the charge tolerance at 1e-17 C instead of 1e-16 C, and so did the second with a maximum step of 0.8 times its own or an absolute tolerance of 1e-13 A, while ngspice's iteration limit of a time point (itl4) at 100 instead of 10 stopped it again. Against the values that the stopped sessions printed, the 154 entries of the block that stopped moved by at most 0.59 and 0.88 ps, within the grid of about 1 ps on which a searched value lands. A session that stops so therefore runs once more with a tenth of its deck's charge tolerance (one-off runs of the two session decks, cut for the second to the nominal block and its own point). In the run of `make library` of commit 6a0b64e the setup of a rising D of sg13g2_dfrbp_2 stopped so as well, and all three sessions ran through on that retry. In the run of sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 at the nominal point, 1.20 V, -40 C and 1.08 V, 25 C on the 13 × 14 index (Constraints), the hold of a rising D of sg13g2_dfrbpq_1 stopped so once and ran through on the retry.

#### Push-out slope at the boundary

The push-out slope is the change of clock-to-Q (for the latch setup, of D-to-Q) per ps of offset between the two ends of an entry's last bracket, where the search ended on the push-out line. Below 0.2, an error of 0.1 ps in the delay moves the entry by more than 0.5 ps. At 1.08 V, -40 C in the run above (`bench/pushout_slopes.py RUN_FOLDER 1`, slews in ns):

| cell | session | entries | on the push-out line | least | median | largest | below 0.2 (constrained / related slew) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | hold_rising-D-fall | 49 | 49 | 0.179 | 1.602 | 4.088 | run 42 at 2.5074 / 0.0186 ns: 0.179 |
| sg13g2_dfrbp_1 | hold_rising-D-rise | 49 | 49 | 0.132 | 1.108 | 4.255 | run 28 at 1.212448 / 0.0186 ns: 0.191<br>run 29 at 1.212448 / 0.142555 ns: 0.182<br>run 35 at 1.801755 / 0.0186 ns: 0.165<br>run 36 at 1.801755 / 0.142555 ns: 0.163<br>run 37 at 1.801755 / 0.382848 ns: 0.149<br>run 42 at 2.5074 / 0.0186 ns: 0.144<br>run 43 at 2.5074 / 0.142555 ns: 0.149<br>run 44 at 2.5074 / 0.382848 ns: 0.132 |
| sg13g2_dfrbp_1 | recovery_rising-RESET_B-rise | 49 | 49 | 0.644 | 2.351 | 7.715 | none |
| sg13g2_dfrbp_1 | removal_rising-RESET_B-rise | 49 | 0 | none | none | none | kept output, no delays |
| sg13g2_dfrbp_1 | setup_rising-D-fall | 49 | 49 | 1.151 | 3.001 | 5.735 | none |
| sg13g2_dfrbp_1 | setup_rising-D-rise | 49 | 49 | 0.565 | 2.164 | 7.755 | none |
| sg13g2_dlhq_1 | hold_falling-D-fall | 49 | 0 | none | none | none | kept output, no delays |
| sg13g2_dlhq_1 | hold_falling-D-rise | 49 | 0 | none | none | none | kept output, no delays |
| sg13g2_dlhq_1 | setup_falling-D-fall | 49 | 48 | 0.561 | 4.689 | 13.975 | none |
| sg13g2_dlhq_1 | setup_falling-D-rise | 49 | 48 | 0.081 | 0.720 | 16.600 | run 4 at 0.0186 / 1.212448 ns: 0.162<br>run 5 at 0.0186 / 1.801755 ns: 0.111<br>run 6 at 0.0186 / 2.5074 ns: 0.081<br>run 11 at 0.142555 / 1.212448 ns: 0.176<br>run 12 at 0.142555 / 1.801755 ns: 0.121<br>run 13 at 0.142555 / 2.5074 ns: 0.088<br>run 19 at 0.382848 / 1.801755 ns: 0.135<br>run 20 at 0.382848 / 2.5074 ns: 0.100<br>run 26 at 0.739479 / 1.801755 ns: 0.179<br>run 27 at 0.739479 / 2.5074 ns: 0.133 |

The hold of a rising D of sg13g2_dfrbp_1 is flattest at the slow D slews, where its trials ran at the clamped 10 ps step before, and the latch setup of a rising D of sg13g2_dlhq_1 at the slow GATE slews. The kept-output checks have no delay to push out.

#### Off the nominal point

A session runs the points of a run in a fixed order, the nominal point (the first at dl = dvt = 0) first, and the searches of every other point start from the nominal block of the same session, whose values and relaxed delays stay in the deck as vectors. Each entry has a guess, the nominal value of the same entry times the relaxed delay that this point's search measures first over the nominal one. A check that keeps its output (removal, latch hold) has no relaxed delay, and its guess is the nominal value. The guess alone missed the yield point's values by a median of 7.05 to 16.86 ps in the seven tables whose output moves and 45.19 to 49.15 ps in the three where it is kept, and by up to 146.81 ps (`bench/guess_misses.py` on the session logs of the base binary in the bench run of `bench/points.sh` of commit 0403ee7 against e27ff45 in the CI budget report), because the shift between the points is not proportional to the value. So only the first entry of a table is centred on its guess alone. Every other entry is centred on its guess plus the misses of the guesses of the points found before it, weighed by the rule that the nominal point uses for the values:

| point | centre of the first bracket | width |
|---|---|---|
| first of the table | its guess | 16 ps |
| next to the first point | its guess plus the first point's miss | 16 ps |
| first row or column, further out | its guess plus the line through the two misses before it | 8 ps |
| inside the table | its guess plus the parallelogram of the misses of the three neighbours, corrected as at the nominal point | 8 ps |

A pulse-width line centres only its first slew on the guess, because the slews above the knee lie on the floor, the same at both points, where the relaxed delays would scale the guess 26 % to 38 % too high at the yield point (the same run); its other slews follow the widths before them as at the nominal point. The widths, the doubling and the ends run only where reached stay as they are, so a centre that misses costs transients, not accuracy: from a start of 16 ps or 8 ps the eight doublings allowed reach past ±2 ns, so no point fails for a wrong centre. A later block whose guess finds no nominal value fails in ngspice, so the session fails. A run that does not hold the nominal point (`--point` without it) searches as the nominal point does and prints that it has no nominal table at hand. In the bench run, a constraint entry at the yield point took 3.20 transients for sg13g2_dfrbp_1 and 3.49 for sg13g2_dlhq_1, against 3.69 and 3.88 when searched as at the nominal point, and every constraint value of the yield point stayed within 0.969 ps of the base binary's (removal of sg13g2_dfrbp_1 at the fourth constrained and fifth related slew). Each remaining entry costs at least two transients, the two ends of its last bracket, and every related slew and time step its relaxed run.

Each transient starts the earlier of the two edges 1 ns after the last state-setting edge and ends 1.5 ns and 10 kΩ times the load after the later edge, so its length follows the offset tried rather than the whole bracket. The wait is needed because a flip-flop whose D fell just before the trial still holds part of the old level in its master latch. With the clock edge 0.2 ns after the last state edge, a review probe read a hold time 10 ps short at 1.20 V and 25 C, while 0.4 ns and more held within 0.41 ps.

## Pulse width

The minimum pulse width is taken at 50 % of a pulse that reaches both rails, because STA models each edge as a full transition of the table slew and cannot represent a narrower pulse. Its floor is the full ramp time of the pin's slew (the slew over the share of the swing between the slew thresholds), at which the pulse is a triangle whose peak just touches the far rail. Each width first runs the widest pulse, 1.5 ns plus 1.5 ramps, which gives its relaxed delay. The search is the one of the constraints, between the floor and the widest pulse, with the same push-out rule measured from the edge that moves the output (the second edge for a CLK low pulse). The output must end at its new value. The first slew searches the whole range, the second a bracket of 128 ps around the first width, and each further slew 16 ps around the line through the two widths before it. A bracket that reaches down to the floor runs the floor first, and where the floor passes it is the table value.

A flip-flop's RESET_B low pulse clears a stored one with CLK high and D high, and Q must stay cleared after RESET_B rises. With CLK high the master latch holds the one and the open slave follows it once the clear ends, so the master must be cleared too. With CLK low only the slave must be, and the pulse can be narrower. Signoff's arcs check found sg13g2_dfrbpq_1 still failing at 89.16 ps with CLK high, where the table of the CLK low bench gave 82.93 ps (RESET_B slew 0.0186 ns, nominal point, a one-off run of `signoff run` on a library of both new flip-flops). At that slew the two benches gave these widths (`kalvt characterise --session pulse-RESET_B` at the nominal point, one run with each bench):

| cell | CLK low | CLK high |
|---|---|---|
| sg13g2_dfrbp_1 | 96.13 ps | 113.13 ps |
| sg13g2_dfrbp_2 | 107.31 ps | 114.17 ps |
| sg13g2_dfrbpq_1 | 82.93 ps | 110.55 ps |

For sg13g2_dllrq_1 the enable's pulse is GATE_N low: the closed latch holds a zero with D high, opens for the pulse and must take the one and keep it once GATE_N rises again. Its RESET_B low pulse clears the closed latch's one, which must stay cleared.

At slow slews the floor sets the width, as in the kit's typical tables. For sg13g2_dfrbp_1 CLK high at 2.5074 ns the table gives the floor, 4.179 ns (run of `make ci-library` at 1.20 V, 25 C). In a separate transient (`decks/probes/pulse_full_rail.sp`, kit netlist) a pulse of that width reached 1.2 V and Q was captured 525.5 ps after the rising edge, as with the widest pulse. The former table value, 0.614 ns, is a pulse that peaks at 0.69 V; the flip-flop still captured it, 575.6 ps after the edge, but STA cannot represent it.

The index has `grid.pulse_points` slews evenly in √slew and one more point at the corner, where the functional width meets the floor. The first guess is where the floor of the first point meets the line through the second and third. Each step measures the width there, in a bracket of 128 ps around the width measured before it (for the first step, the width at the first slew), and moves to the slew whose full ramp equals it, until the slew moves by less than 0.5 ps or after four measurements, and the last measured point is added. Where the first guess falls outside the first interval, the added point is the middle of the first interval in √slew. For sg13g2_dfrbp_1 CLK high the corner is at 0.0734 ns. Between the grid points around it the table was within 2.4 ps of fresh bisections at 0.04, 0.055, 0.072, 0.09 and 0.105 ns, where the first guess alone (0.0657 ns) was 6.4 ps high at 0.072 ns (1.20 V, 25 C, a one-off run of the pulse bench at those slews compared with linear interpolation of the table).

Below the corner the width still bends. At the yield point the unseen-point check found the table 6.4 ps (sg13g2_dfrbp_1 CLK low) and 8.1 ps (RESET_B low) above fresh searches between the first point and the corner, beyond its 5 ps. Each pulse-width index therefore gets a second added point, the middle in √slew of the first point and the corner, searched in a bracket of 128 ps around the mean of the widths at its ends. With it the largest difference at the unseen pulse points of the yield point is 3.1 ps (run of `make check-yield` on the CI build of 1.20 V, 25 C). The added point has no counterpart in the full-bracket reference of `make compare-searches`, so the unseen-point check also searches it afresh over the whole bracket and holds the table to 2 ps there. The four added points were within 0.29 ps at the nominal point and 0.19 ps at the yield point.

## Capacitance, energy and leakage

| figure | definition |
|---|---|
| pin capacitance | charge delivered by the input source over its rising edge (and taken back over its falling edge), over the supply, at 0.0966 ns, averaged over the pin's quiet states |
| output internal energy | supply charge times VDD over a window from the related edge to the settled output, less leakage times the window, less C·V² of the loaded output where it rises; the event's energy is shared equally by the outputs that switch, each share from the run in which that output carries the load |
| input internal energy | the same for an input edge in a state where it moves no output, one `when` group per quiet state; there is no unconditional group, because OpenSTA adds it to the matching `when` group, and an edge that moves an output is counted on the output pin |
| leakage | supply power at an operating point in every state that the header lists, each preset from the end of a 20 ns transient that sets the state |

A quiet state of an input pin is a level of the other inputs and a stored value for which the pin toggles without moving an output: for sg13g2_dfrbp_1 CLK, RESET_B low or D equal to Q; for D, every state; for RESET_B, Q low; for sg13g2_dlhq_1 GATE, D equal to Q; for D, GATE low; for sg13g2_dllrq_1 GATE_N, D equal to Q or RESET_B low; for D, GATE_N high or RESET_B low; for RESET_B, Q low but for the open latch with D high, which the release would set.

### Leakage

The nodes of a stack that only leaks settle over far more than a transient can afford. At -40 C a 10 µs hold read sg13g2_dfrbp_1 up to 6.2 % above the operating point (CLK high, D low, RESET_B low, 1.20 V), and a 100 µs hold was still 0.4 % high in a one-off run; at 25 C the hold read from 3.8 % low to 1.7 % high, and only at 125 C did the two agree (probe deck `decks/probes/leakage_operating_point.sp` on the kit netlists, both cells at 1.20 V and 1.32 V and -40, 25 and 125 C). So each state's supply current comes from an operating point. The transient sets the state, and each output and inner net of the cell is then preset from its end: the final voltages go into `.param` values of a `.nodeset` by `alterparam`, and `reset` builds the circuit anew with them, after which the session sets the point's supply and temperature and holds the inputs at their final levels. A nodeset ties its node only in the first Newton phase, so the operating point is that of the unchanged circuit, and the preset only picks the stable state it lands in. In the probe deck every state kept its outputs and the stack nodes moved by up to 0.66 V from their preset. In a one-off run beside it, which is not committed, a free transient to 1 s without presets agreed with the operating point within 0.0006 %. Without the presets, 4 of the 12 states of sg13g2_dfrbp_1 come back in the other stored state at 1.20 V, 25 C (`tests/leakage_operating_point.rs`).
