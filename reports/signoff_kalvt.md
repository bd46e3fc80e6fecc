# Signoff of the CI libraries

## Run of commit 9d53a35

The `.ci/run` run of commit 9d53a35 on a clean clone with an empty HOME, limited to three cores (`taskset -c 5,6,7`), ran both configurations on the libraries that `make ci-library` had just written, and both ended `SIGNOFF PASS`. The CI scope keeps the 11 × 14 constraint index; the three libraries kept as samples under `lib/` are byte-identical to the ones that this run wrote, and signoff gave the figures of the run of cbce72f below: liberty 20 of 20 and 14 of 14, logic 6 of 6 and 4 of 4, arcs 148 of 148 and 89 of 89, reference 1 of 1, goals 1 of 1, with the nominal corner's constraints 6 % from the kit's at the median. The four faults of `signoff/kalvt.toml` passed in 299 s. The clone had no lock beside it, so signoff printed the lock check as not applicable.

## Run of commit cbce72f

The `.ci/run` run of commit cbce72f on a clean clone with an empty HOME, limited to two cores (`taskset -c 0,1`), ran both configurations on the libraries of the 11 × 14 constraint index that `make ci-library` had just written, and both ended `SIGNOFF PASS`: liberty 20 of 20 and 14 of 14, logic 6 of 6 and 4 of 4, arcs 148 of 148 and 89 of 89, reference 1 of 1, goals 1 of 1, with the nominal corner's constraints 6 % from the kit's at the median, as signoff's note gives it. The four faults of `signoff/kalvt.toml` passed in 380 s. The clone had no lock beside it, so signoff printed the lock check as not applicable.

## Run of commit 8f34a1d

The `.ci/run` run of commit 8f34a1d on a clean clone with an empty HOME, limited to two cores (`taskset -c 0,1`), ran both configurations on the libraries that `make ci-library` had just written, and both ended `SIGNOFF PASS`. Those libraries are byte-identical to the ones of 8169789 below, so every figure of that section stands: lock 2 of 2 each, liberty 20 of 20 and 14 of 14, logic 6 of 6 and 4 of 4, arcs 148 of 148 and 89 of 89, reference 1 of 1 (median error of delays and slews against the kit's typical tables 1.76 %), goals 1 of 1 (constraints 5.03 %). The four faults of `signoff/kalvt.toml` passed in 349 s.

## Run of commit 8169789

This section is of the `.ci/run` run of commit 8169789 on a clean clone with an empty HOME, limited to two cores (`taskset -c 0,1`), which ran `signoff run signoff/kalvt.toml` and `signoff run signoff/kalvt-vt.toml` on the libraries that `make ci-library` had just written. Both ended `SIGNOFF PASS`. The yield corners are judged with `unlike_kit`, which gives each corner's setting.

| check | `signoff/kalvt.toml` (both cells, nominal and yield 1.20 V 25 C) | `signoff/kalvt-vt.toml` (sg13g2_dfrbp_1, yield 1.32 V -40 C and 125 C) |
|---|---|---|
| lock | 2 of 2 | 2 of 2 |
| liberty | 20 of 20 | 14 of 14 |
| logic | 6 of 6 | 4 of 4 |
| arcs | 148 of 148 | 89 of 89 |
| reference | 1 of 1; delay and slew median error against the kit's typical tables 1.76 % (nominal corner) | not applicable, both corners are yield corners |
| goals | 1 of 1; constraints' median error against the kit 5.03 % against 25 % | none configured |
| faults | 4 of 4 in 414 s | none configured |

The item of each corner furthest from ngspice, relative to the arcs check's bound of 5 % or 2 ps, is listed in `reports/points.md`: at yield_1p32V_m40C sg13g2_dfrbp_1 CLK to Q rise between grid points, 246.9 ps against 242.3 ps, and at yield_1p32V_125C RESET_B to Q fall, 694.3 ps against 683.7 ps for the slowest side state. Leakage now comes from an operating point preset from each state's transient (`doc/measurements.md`).

## Run of commit fee9f0d

This summary is of the `.ci/run` run of commit fee9f0d on a clean clone with an empty HOME, limited to two cores (`taskset -c 0,1`), which ran `signoff run signoff/kalvt.toml` on the two libraries that `make ci-library` had just written. The last line was `SIGNOFF PASS`. The yield corner (k 2.5293, dl 8.762 nm, dvt 73.120 mV) is judged with `unlike_kit`, so the reference check compares only the nominal corner with the kit's tables. Each output of a flip-flop is characterised with the other output open, and the delay grid has a load point at 6 fF (`doc/measurements.md`).

| check | result |
|---|---|
| lock | 2 of 2 |
| liberty | 20 of 20 |
| logic | 6 of 6 |
| arcs | 148 of 148, both corners |
| reference | 1 of 1; delay and slew median error against the kit's typical tables 1.76 % (nominal corner) |
| goals | 1 of 1; the constraints' median error against the kit's typical tables, `kit_median_error_nominal_1p20V_25C_constraints_pct`, is 5.02 % against the specification's 25 % |
| faults | 4 of 4 in 506 s: `chi2_dof_one`, and the ΔVt sign fault three times (`dvt_sign` by the corner check on the delay view that its build writes, `dvt_sign_signs` by the sign check, `dvt_sign_dc` by the rewrite's DC test) |
| spec, rebuilt | not applicable: nothing of the kind is configured yet |

In the `dvt_sign` fault the corner check found all 378 delay entries of sg13g2_dfrbp_1's delay view faster than nominal (CLK to Q rise at 0.3294 ns and 39 fF: 344.3 ps against 390.5 ps). The figures are from the CI run's fault log.

### Yield corner

| item | library | ngspice |
|---|---|---|
| sg13g2_dfrbp_1 CLK to Q rise, 96.6 ps, 1 fF | 274.5 ps | 271.8 ps |
| sg13g2_dfrbp_1 CLK to Q rise, between points (1885 ps, 9.1 fF) | 655.0 ps | 650.7 ps |
| sg13g2_dfrbp_1 CLK to Q_N fall slew, between points (57.6 ps, 9.1 fF) | 76.30 ps | 77.48 ps |
| sg13g2_dfrbp_1 RESET_B to Q fall, 18.6 ps, 12.2 fF | 342.9 ps | 325.3 to 331.6 ps over the side states |
| sg13g2_dfrbp_1 RESET_B to Q_N rise, between points (135.3 ps, 51.9 fF) | 527.6 ps | 508.0 to 528.2 ps over the side states |
| sg13g2_dlhq_1 GATE to Q fall, 18.6 ps, 300 fF | 979.2 ps | 979.8 ps |
| sg13g2_dfrbp_1 setup of D rising (CLK 382.8 ps, D 1802 ps) | 515.9 ps | works at 541.7 ps, disturbed at 361.1 ps |
| sg13g2_dfrbp_1 CLK low pulse, 18.6 ps | 175.1 ps | works at 184.3 ps, disturbed at 122.6 ps |
| sg13g2_dlhq_1 hold of D rising (GATE 142.6 ps, D 1802 ps) | -403.3 ps | works at -383.2 ps, disturbed at -553.5 ps |
| sg13g2_dlhq_1 leakage, D&GATE&Q | 118.2 pW | 153.9 pW |
| sg13g2_dfrbp_1 leakage, CLK&!D&RESET_B&!Q&Q_N | 187.8 pW | 236.9 pW |

Signoff reads every Q delay of sg13g2_dfrbp_1 a little below the table (here 0.7 % to 3.4 %) and every Q_N delay within 0.7 %, as a bench with both outputs loaded does, while the tables leave the other output open. The two leakage states above are the furthest from signoff's figures at this corner, within its factor of 1.35 (1.30 and 1.26). In that run the leakage was still taken after a transient hold.

In the same run `make check-yield` passed: every delay arc had α > 0 and β > 0, the mean shift agreed with the quadrature, every delay entry of the yield library was slower than the nominal one (smallest margin 36.0 ps, 29.3 %, at sg13g2_dfrbp_1 CLK to Q_N rise, 18.6 ps, 1 fF), and 40 unseen constraint and pulse-width points were within 3.137 ps of fresh searches. Its figures are in `reports/sensitivity_1p20V_25C.md`.

### Nominal corner

| item | library | ngspice |
|---|---|---|
| sg13g2_dfrbp_1 CLK to Q fall, 174 ps, 23.4 fF | 276.8 ps | 269.7 ps |
| sg13g2_dfrbp_1 CLK to Q rise, 640.8 ps, 64.8 fF | 519.4 ps | 508.2 ps |
| sg13g2_dfrbp_1 CLK to Q rise slew, between points (251.7 ps, 9.1 fF) | 47.22 ps | 46.55 ps |
| sg13g2_dfrbp_1 CLK to Q_N fall, between points (485.1 ps, 86.4 fF) | 501.9 ps | 504.1 ps |
| sg13g2_dfrbp_1 RESET_B to Q fall, 96.6 ps, 12.2 fF | 303.5 ps | 287.5 to 293.8 ps over the side states |
| sg13g2_dfrbp_1 RESET_B to Q_N rise, between points (485.1 ps, 3.5 fF) | 377.4 ps | 347.1 to 382.9 ps over the side states |
| sg13g2_dlhq_1 D to Q fall, 96.6 ps, 1 fF | 176.6 ps | 176.6 ps |
| sg13g2_dlhq_1 GATE to Q rise, between points (951.9 ps, 9.1 fF) | 338.9 ps | 341.8 ps |

Every constraint and pulse width that signoff tried worked at the table value and was disturbed 30 % short of it, for example sg13g2_dfrbp_1 setup of D falling (303.1 ps; works at 318.3 ps, disturbed at 212.2 ps), recovery of RESET_B (171.9 ps; works at 180.5 ps, disturbed at 120.3 ps) and CLK high pulse (109.4 ps; works at 116.6 ps, disturbed at 76.61 ps). Before signoff, `make compare-searches` found every constraint and pulse-width value within 1.156 ps of the sample searched over the whole bracket (largest at the hold of a falling D on sg13g2_dfrbp_1, D slew 2.5074 ns, CLK slew 0.0186 ns).

### Capacitance, energy and leakage

| item | library | ngspice (signoff) |
|---|---|---|
| sg13g2_dfrbp_1 CLK capacitance | 3.740 fF | 3.748 fF |
| sg13g2_dlhq_1 GATE capacitance | 3.234 fF | 3.223 to 3.224 fF |
| sg13g2_dfrbp_1 CLK rise plus fall energy, quiet state | 20.40 fJ | 20.23 fJ |
| sg13g2_dlhq_1 GATE rise plus fall energy, quiet state | 14.79 fJ | 15.05 fJ |
| sg13g2_dfrbp_1 Q rise plus fall energy from CLK, 18.6 ps, 1 fF | 25.61 fJ | 51.05 fJ |
| sg13g2_dfrbp_1 Q_N rise plus fall energy from CLK, 18.6 ps, 1 fF | 25.56 fJ | 51.05 fJ |
| sg13g2_dlhq_1 leakage, D&GATE&Q | 304.9 pW | 347.3 pW |

The sg13g2_dfrbp_1 Q and Q_N items passed, although each is half of signoff's figure. The library shares each clock event's internal energy equally between Q and Q_N, which switch together, so that a power tool that adds both output pins counts the event once; each share is taken from the run in which that output carries the load. Signoff gives the whole event to each pin. The two pins add up to 51.17 fJ against its 51.05 fJ, and `tests/cycle_energy.rs` checks the sharing against a transient of a whole clock cycle.
