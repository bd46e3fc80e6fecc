# Signoff of the nominal library

This summary is of the `.ci/run` run of commit 6a61dfa on a clean clone with an empty HOME, limited to two cores (`taskset -c 0,1`), which ran `signoff run signoff/kalvt.toml` on the library that `make ci-library` had just written. The last line was `SIGNOFF OPEN`: every check passed or had nothing to judge except the `present` item of the yield corner, which stands on `signoff/pending` because that corner has no library yet.

| check | result |
|---|---|
| liberty | 10 of 11 items; `yield_1p20V_25C/present` open |
| logic | 3 of 3 |
| arcs | 73 of 73 |
| reference | 1 of 1; delay and slew median error against the kit's typical tables 1.90 % |
| goals | 1 of 1; the constraints' median error against the kit's typical tables, `kit_median_error_nominal_1p20V_25C_constraints_pct`, is 4.98 % against the specification's 25 % |
| faults | 1 of 1; `chi2_dof_one` fails the p = 4 Monte Carlo case on the patched copy |
| lock | not applicable in the clean clone, which holds no lock copy to compare with |
| spec, rebuilt | not applicable: nothing of the kind is configured yet |

## Arcs at the points that signoff chose

| item | library | ngspice |
|---|---|---|
| sg13g2_dfrbp_1 CLK to Q fall, 174 ps, 180 fF | 614.6 ps | 613.3 ps |
| sg13g2_dfrbp_1 CLK to Q rise, between points (251.7 ps, 17.8 fF) | 302.7 ps | 303.5 ps |
| sg13g2_dfrbp_1 RESET_B to Q fall, 96.6 ps, 180 fF | 662.5 ps | 656.2 to 662.3 ps over the side states |
| sg13g2_dfrbp_1 RESET_B to Q_N rise, between points (485.1 ps, 6.6 fF) | 388.7 ps | 363.8 to 395.9 ps over the side states |
| sg13g2_dlhq_1 D to Q fall, 96.6 ps, 1 fF | 176.6 ps | 176.6 ps |
| sg13g2_dlhq_1 D to Q fall, between points (57.6 ps, 51.9 fF) | 279.7 ps | 280.3 ps |
| sg13g2_dlhq_1 D to Q rise slew, between points (1885 ps, 6.6 fF) | 37.59 ps | 36.52 ps |
| sg13g2_dlhq_1 GATE to Q rise, 329.4 ps, 180 fF | 731.3 ps | 730.4 ps |

Every constraint and pulse width that signoff tried worked at the table value and was disturbed 30 % short of it, all pulse widths at 18.6 ps (sg13g2_dfrbp_1 CLK high 109.4 ps: works at 116.5 ps, disturbed at 76.6 ps), for example sg13g2_dfrbp_1 setup of D falling (303.1 ps; works at 318.3 ps, disturbed at 212.2 ps) and sg13g2_dlhq_1 setup of D rising (239.1 ps; works at 251.0 ps, disturbed at 167.3 ps). Before signoff, `make compare-searches` found every constraint and pulse-width value within 1.156 ps of the sample searched over the whole bracket (largest at the hold of a falling D on sg13g2_dfrbp_1, D slew 2.5074 ns, CLK slew 0.0186 ns).

## Capacitance, energy and leakage

| item | library | ngspice (signoff) |
|---|---|---|
| sg13g2_dfrbp_1 CLK capacitance | 3.740 fF | 3.748 fF |
| sg13g2_dlhq_1 GATE capacitance | 3.234 fF | 3.223 to 3.224 fF |
| sg13g2_dfrbp_1 CLK rise plus fall energy, quiet state | 20.4 fJ | 20.23 fJ |
| sg13g2_dlhq_1 GATE rise plus fall energy, quiet state | 14.79 fJ | 15.05 fJ |
| sg13g2_dfrbp_1 Q rise plus fall energy from CLK, 18.6 ps, 1 fF | 25.62 fJ | 51.05 fJ |
| sg13g2_dlhq_1 leakage, D&GATE&Q | 304.9 pW | 347.3 pW |

The sg13g2_dfrbp_1 Q and Q_N items passed, although each is half of signoff's figure. The library shares each clock event's internal energy equally between Q and Q_N, which switch together, so that a power tool that adds both output pins counts the event once. Signoff gives the whole event to each pin. The sum of the two pins matches its figure, and `tests/cycle_energy.rs` checks that sharing against a transient of a whole clock cycle.
