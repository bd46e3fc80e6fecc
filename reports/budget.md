# CI budget
## After the last two constrained middles

The main job's constrained index gained the middles of its last two intervals, 13 × 14 entries against 11 × 14. The CI scope keeps 11 × 14, so its build runs the same sessions as before; the tests gain four rows of `tests/unseen_rows.rs`, each a fresh search at 1.08 V, -40 C (twelve rows in 37 s on three threads, in a run of `cargo test --release --test unseen_rows` on the sources of commit 9d53a35).

The project's CI run of commit b1e02a1, the last commit before this change, passed in 3238 s (54.0 minutes), within the specification's 60 and over the 40 minutes that the row `budget:ci_minutes` asks for.

The `.ci/run` run of commit 9d53a35 on a clean clone with an empty HOME, limited to three cores (`taskset -c 5,6,7`), ran while the limited main-job runs below used the other five cores and more. It passed all nine stages in 6781 s (113.0 minutes). Both signoff configurations ended `SIGNOFF PASS`, and the four faults of `signoff/kalvt.toml` passed in 299 s. No two-core run of this change was made.

| stage | seconds |
|---|---|
| install_packages, check_tools | 1 |
| unit_tests (`make test`) | 406 |
| build_library (`make ci-library`; the setup of a falling D of sg13g2_dfrbp_1 stopped once with "timestep too small" and ran through again) | 5314 |
| compare_searches (largest difference 1.152 ps from the full-bracket reference) | 0 |
| check_yield (170 unseen points within 3.845 ps, smallest corner margin 36.04 ps) | 293 |
| check_vt (105 unseen points at each 1.32 V point within 3.052 and 2.541 ps, smallest corner margins 25.52 and 25.30 ps) | 423 |
| run_signoff | 344 |
| check_pending | 0 |

The `.ci/run` run of commit d97c741, whose sources differ from 9d53a35 in documents and `signoff/pending` only, on a clean clone with an empty HOME, started on five cores (`taskset -c 3-7`) while the other three ran the last limited main-job run and its unseen-point checks, and was given all eight cores during its build, after those had ended. It passed all nine stages in 3500 s (58.3 minutes): unit_tests 294 s, build_library 2703 s (the same session stopped once and ran through again), compare_searches 1 s, check_yield 105 s, check_vt 172 s, run_signoff 225 s (the four faults in 194 s), with the unseen-point and comparison figures of the table above.

### The main job's points

`make library` has not run on the 13 × 14 index. Runs of `kalvt characterise --config configs/main.toml` limited with `--point` built its tables at the points below, on a machine that they shared with each other and with the CI run above (GNU time; the binary of the sources of commit 9d53a35).

| run | workers | wall | user seconds |
|---|---|---|---|
| the five cells, nominal point and 1.08 V, -40 C | 7 | 62.9 min | 23374 |
| sg13g2_dfrbp_1 and sg13g2_dfrbpq_1, nominal point, 1.20 V, -40 C and 1.08 V, 25 C (the hold of a rising D of sg13g2_dfrbpq_1 stopped once with "timestep too small" and ran through again) | 5 | 74.8 min | 19637 |
| sg13g2_dfrbp_1 and sg13g2_dfrbpq_1, nominal point, 1.08 V, 125 C and 1.20 V, 25 C (at nice 19 but for its last 15 minutes) | 4 | 129.3 min | 15435 |

`kalvt check-unseen` took 1501 s with three workers for the 480 points of the five cells at 1.08 V, -40 C (4381 user seconds), and 714 s and 783 s with two workers for the 210 points of the two flip-flops at 1.20 V, -40 C and at 1.08 V, 25 C, the two running at once, and 929 s and 856 s at 1.08 V, 125 C and 1.20 V, 25 C, the two running at once on three cores. A run of the two flip-flops at 1.20 V, 125 C and 1.32 V, -40 C was stopped after 53 minutes, before its hold of a rising D of sg13g2_dfrbpq_1 had started, to free its cores for the CI run of commit d97c741.

## After the constraint grid between its points

The constraint indices grew from 7 × 7 to 11 × 14 entries, 3.1 times as many, and the unseen-point check now searches a point in every interval of both axes.

The project's CI run of commit 6a0b64e, the grid with the 7 × 7 full-bracket reference still in place, failed compare_searches only. Its build_library took 2919 s and the whole run 3736 s (62.3 minutes), over the specification's 60.

The `.ci/run` run of commit cbce72f on a clean clone with an empty HOME, limited to two cores (`taskset -c 0,1`), ran while the main job and the unseen-point checks below ran on the same machine; the main job was held to the other six cores only from about 50 minutes into the run, during the build. It passed all nine stages in 8011 s (133.5 minutes), more than twice the 3736 s of the project's CI run above for the same sessions; its build_library took 6085 s against 2919 s there. Both figures are over the 60 minutes, and the row `budget:ci_minutes` stands with them. Both signoff configurations ended `SIGNOFF PASS`, and the four faults of `signoff/kalvt.toml` passed in 380 s.

| stage | seconds |
|---|---|
| install_packages, check_tools | 1 |
| unit_tests (`make test`) | 462 |
| build_library (`make ci-library`) | 6085 |
| compare_searches (largest difference 1.152 ps from the full-bracket reference) | 1 |
| check_yield (170 unseen points within 3.845 ps, smallest corner margin 36.04 ps) | 435 |
| check_vt (105 unseen points at each 1.32 V point within 3.052 and 2.541 ps, smallest corner margins 25.52 and 25.30 ps) | 595 |
| run_signoff | 432 |
| check_pending | 0 |

The build's table sessions took 11010 core-seconds (`build/runs/seconds.tsv`), against 6307.5 in the run of 4287768, and its sensitivity sessions 723.6. The constraint sessions took 8383 of them: 7171 for sg13g2_dfrbp_1 and 1212 for sg13g2_dlhq_1. The setup of a falling D of sg13g2_dfrbp_1, 1946 s, stopped once with "timestep too small" at the nominal point and ran again with a tenth of its charge tolerance.

`make full-bracket-reference` searched the 1576 constraint and pulse-width entries of that build's nominal library (a build of the same sources in another clone) in 3297 s with three workers, while the main job used five other cores.

### The main job

The run of `make library` of commit 6a0b64e, whose sources are those of cbce72f, ended with all ten libraries of the five cells. It started from a cache that earlier runs of the same decks had partly filled, so its 3 h 26 min of wall time and 50173 user seconds (GNU time, `KALVT_JOBS=5`) are not the cost of the release scope. Three sessions stopped once with "timestep too small" and ran through again: the setup of a falling D of sg13g2_dfrbp_1 and of sg13g2_dllrq_1, and the setup of a rising D of sg13g2_dfrbp_2.

`kalvt check-unseen` on the main job's tables of sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 took 224 to 334 s a point with five workers, for 210 points each, and on the other three cells at 1.08 V, -40 C 252 s with six workers for 270 points. `make release-check` was not run as a whole.

## After the three new cells

The CI figures of this section are from the `.ci/run` run of commit 4287768 on a clean clone with an empty HOME, limited to two cores (`taskset -c 0,1`), with the rest of the machine idle but for a signoff run on four other cores in its first four minutes and the build and test of 6975911 below on two other cores for about four minutes during its build. It passed all nine stages in 4997 s (83.3 minutes). Both signoff configurations ended `SIGNOFF PASS`, and the four faults of `signoff/kalvt.toml` passed in 465 s.

| stage | seconds |
|---|---|
| install_packages, check_tools | 0 |
| unit_tests (`make test`) | 432 |
| build_library (`make ci-library`: the sensitivities of five cells at three yield points, then the table sessions with two reference points) | 3767 |
| compare_searches (largest difference 1.168 ps from the full-bracket reference) | 0 |
| check_yield (40 unseen points within 3.590 ps, smallest corner margin 36.04 ps) | 113 |
| check_vt (27 unseen points at each 1.32 V point within 2.148 and 1.784 ps, smallest corner margins 25.52 and 25.30 ps) | 155 |
| run_signoff | 530 |
| check_pending | 0 |

The machine ran the same work more slowly on this day. Built from commit 6975911 on cores 4 and 5 during this run, `tests/cycle_energy.rs` took 40.09 s and `tests/step_check.rs` 28.62 s. In the CI run of 6975911 above, these same tests took 20.88 s and 16.56 s. In this run, whose code for them is the same, they took 33.51 s and 26.88 s. The unit tests as a whole took 432 s against 275 s, with about 20 s of new tests. The build's table sessions took 6307.5 core-seconds (`build/runs/seconds.tsv`) and its sensitivity sessions 743.4 (`build/runs/sensitivity-seconds.tsv`).

On these figures, CI is over the 60 minutes that the specification allows. At the speed of the run of 6975911 it would be about 44 to 52 minutes, the measured time divided by the 1.6 to 1.9 that the same tests show, and it would still be over this change's goal of 40. The row `budget:ci_minutes` stands with the measured time. No CI run of this change was made at the earlier speed.


### What the three cells add to CI

CI still builds sg13g2_dfrbp_1 and sg13g2_dlhq_1 only, but three parts of the change run in it:

- **The five cells that set k.** The sensitivity stage runs the delay arcs of all five cells at the three CI yield points. In a CI run of commit b9a7903 the sensitivity sessions took 1141 session-seconds, against 462 core-seconds for the two cells at 8169789 (`build/runs/sensitivity-seconds.tsv`). The three new cells' clear arcs took 365 of them. That run shared the machine with six other busy cores, so its seconds are high. A clear arc's sensitivities now run all side states at nominal devices once, and take the other settings in each output's slowest state. The ±kσ runs cover only the cells that the configuration characterises.
- **The same-point nominal of the corner check.** At the two 1.32 V points this adds two reference points to the delay sessions of sg13g2_dfrbp_1. In a `--delay-only` run of the CI configuration (cores 0 and 1, `KALVT_JOBS=2`, with other runs on the other six cores) that took the delay and clear sessions from 1450.9 to 2393.7 core-seconds.
- **The tests.** `tests/low_enable_latch_constraints.rs` runs four searches of sg13g2_dllrq_1, 14 s on one core.

The corner fault's build (`make delay-view-yield`) now takes the setting that the CI build stored (`--stored-setting`) and runs no sensitivity stage. A flipped ΔVt sign leaves k as it is, because k takes |α| and |β|.

### The release scope

The main job (`make library`, all five cells at ten points) was started and stopped again, and has not run to its end. The release scope's cost is therefore an estimate.

- **A one-off run of the three new cells** at the nominal point and the yield points of 1.08 V, -40 C and 1.32 V, 125 C, with their two reference points, took 11230 table core-seconds: sg13g2_dfrbp_2 5078, sg13g2_dfrbpq_1 3654, sg13g2_dllrq_1 2498. GNU time gave 11161 user seconds and 53 min 55 s of wall time, with `KALVT_JOBS=4` on four cores while the other four ran CI and other work.
- **Scaled to ten points,** that is about 3700 core-seconds a point for the new cells. Add about 1400 for sg13g2_dfrbp_1 and sg13g2_dlhq_1 (the main job of 8169789 times 1.283) and about 400 a yield point for the sensitivities of five cells. The release scope comes to about 15 core-hours, about 2.5 hours on six cores. This is an estimate, not a measured run.

## After the cost and step of a transient

All CI figures of this section are from the `.ci/run` run of commit 6975911 on a clean clone with an empty HOME, limited to two cores (`taskset -c 2,3`). It passed all nine stages in 2992 s (49.9 minutes), within the plan's 50 minutes and over this change's goal of 40, so the row `budget:ci_minutes` stands on `signoff/pending`. During the whole of it, another `.ci/run` of commit a6c9242 ran on cores 0 and 1, with leftover processes of a stopped run of the same commit on those cores for most of its build; that run's times (4637 s, unit tests 579 s) are not used here. CI builds the same sessions as at 8f34a1d.

| stage | seconds |
|---|---|
| install_packages, check_tools | 0 |
| unit_tests (`make test`) | 275 |
| build_library (`make ci-library`) | 2094 |
| compare_searches (largest difference 1.168 ps from the full-bracket reference) | 0 |
| check_yield (40 unseen points within 3.563 ps) | 74 |
| check_vt (27 unseen points at each 1.32 V point within 2.222 and 1.784 ps) | 113 |
| run_signoff (both configurations `SIGNOFF PASS`) | 436 |
| check_pending | 0 |

The build took 2094 s against 1552 s at 8f34a1d, 1.35 times as long, near the 1.283 of the table core-seconds in the bench below. The unit tests took 275 s against 250 s, with the new time-step and hold-boundary tests (the hold entry at 1.08 V, -40 C runs ngspice).

### Profile before the change

`bench/profile.py`, given the run folder of a CI-scope build of commit c1c6ffa, reran every table session of that build, whose decks of the CI scope are those of 794a474, with a line after every transient (one single-thread ngspice process a session, six at a time, 10 min 47 s). Every rerun reproduced its session's result lines. The core-seconds are the build's own seconds table, shared over a job's folders by their rerun times.

| kind | sessions | transients | simulated ns | accepted points | core-seconds | points per ns |
|---|---|---|---|---|---|---|
| constraint | 10 | 5127 | 27348.8 | 4267153 | 1418.9 | 156.0 |
| pulse | 23 | 733 | 3280.6 | 421375 | 169.4 | 128.4 |
| clear | 2 | 1104 | 11059.5 | 1937074 | 595.4 | 175.2 |
| delay | 3 | 882 | 11382.5 | 1916910 | 501.2 | 168.4 |
| input | 5 | 448 | 2412.7 | 288278 | 109.2 | 119.5 |
| leakage | 2 | 60 | 1261.6 | 8729 | 7.4 | 6.9 |
| all | 45 | 8354 | 56745.6 | 8839519 | 2801.5 | 155.8 |

Accepted points over simulated time divided by the `tran` step came to 1.02 to 1.14 for every kind, so nearly every step was held at the maximum step and the cost followed the length of a transient over its step. For the largest session of each kind the share of accepted points before the first measured edge and after the last output had settled (1 % of the supply) was:

| kind | session | points before the first edge | points after settling |
|---|---|---|---|
| constraint | sg13g2_dfrbp_1 removal_rising-RESET_B-rise | 34.7 % | 68.5 % |
| pulse | sg13g2_dfrbp_1 pulse-RESET_B-low | 27.6 % | 58.9 % |
| clear | sg13g2_dfrbp_1 delay-clear-RESET_B | 35.0 % | 47.6 % |
| delay | sg13g2_dfrbp_1 delay-edge-CLK | 5.9 % | 31.7 % |
| input | sg13g2_dfrbp_1 input-D | 24.3 % | 93.5 % |
| leakage | sg13g2_dfrbp_1 leakage | none | 89.5 % |

The two shares overlap where an output never moves, as in a failing trial, and must not be added.

### Bench of the cost and step of a transient

`bench/points.sh 794a474` ran the binary of commit 794a474 (base) and of the working tree of this change (new, the measurement code of commits bbe2fde and 8f8859a) side by side on this machine, each from an empty cache with `KALVT_JOBS=4` on its eight cores, over the whole CI scope (both cells at the nominal and the 1.20 V yield point, sg13g2_dfrbp_1 at the 1.32 V yield points, with the yield stage). Core-seconds of the table sessions are the seconds tables, which for the new binary sum the ngspice sessions of each job.

| kind | transients, base / new | table core-seconds, base / new | ratio |
|---|---|---|---|
| delay | 882 / 882 | 590.6 / 532.0 | 0.90 |
| clear | 1104 / 1104 | 714.5 / 699.2 | 0.98 |
| constraint | 5127 / 5182 | 1523.8 / 2401.8 | 1.58 |
| pulse | 733 / 729 | 177.8 / 297.3 | 1.67 |
| input | 448 / 448 | 137.6 / 112.5 | 0.82 |
| leakage | 60 / 60 | 11.7 / 5.8 | 0.50 |
| all | 8354 / 8405 | 3156.0 / 4048.6 | 1.283 |

The delay, clear and leakage decks are the base's but for the pacing sources that every bench now holds, so their ratios show how the two runs shared the machine. By point the ratio was 1.307 (nominal), 1.297 (yield 1.20 V, 25 C), 1.245 (1.32 V, -40 C) and 1.270 (1.32 V, 125 C). The whole runs took 3244.7 and 4147.4 core-seconds by GNU time (ratio 1.278) and 1063.6 and 1291.5 s of wall time. A constraint entry took 3.48 / 3.45 transients (new / base) at the nominal point for sg13g2_dfrbp_1 and 3.83 / 3.74 for sg13g2_dlhq_1, 3.19 / 3.22 and 3.55 / 3.48 at the 1.20 V yield point, and 2.99 / 2.98 and 3.05 / 2.97 at the 1.32 V points.

The new binary's constraint tables differ from the base's by more than 2 ps at 20 entries of the nominal point and 16 of each 1.32 V point. All but two are in the hold tables of sg13g2_dfrbp_1 at slow D slews (up to 9.978 ps at the nominal point and 11.084 ps at 1.32 V, -40 C), with the new hold the larger, at the entries whose trials ran at the clamped 10 ps step. The other two are the latch setup of a rising D of sg13g2_dlhq_1 at its second D slew and the two slowest GATE slews, up to 2.822 ps. The reference of `make compare-searches`, a library of commit cfd04d2 searched at that step, missed the new nominal tables at 32 entries, up to 8.837 ps. It was searched again entry by entry over the whole bracket at the present steps (`make full-bracket-reference`, 526 entries in 9 min 50 s with five workers), and the new nominal library lies within 1.168 ps of it.

### What each lever gave

1. **The step follows each edge.** A trial now has a window for the output's edge at a sixth of its estimated 20 % to 80 % time, and windows for the moving and related edges at their own ramp over 8, with 20 ps elsewhere (Measurement definitions, Time step of a trial). This is what corrects the slow hold, and it is what costs the constraint and pulse sessions 1.58 and 1.67 times their core-seconds. The same windows over the edges and the settling of the delay and clear runs gave them no fewer points, because the settling covers most of those runs (462 against 413 core-seconds for the CLK session of sg13g2_dfrbp_1 and 547 against 417 for its clear session, each run beside the old deck), so they keep one step a transient. The input-capacitance runs take windows over their rise and fall (0.82).
2. **Only what is measured.** The tail of a trial after its later edge is 1 ns instead of 1.5 ns, and the steps outside the windows are coarse. The state setting was left as it is.
3. **Fewer transients an entry.** A first bracket of 4 ps, the push-out line's width, instead of 8 ps inside the table missed more often and widened, and took 3.10 transients an entry at the 1.20 V yield point of a hold session of sg13g2_dfrbp_1 against 2.92, so it was not kept. The goal of 2.5 stays on the pending list.
4. **The clear session.** The clear arc's remaining entries now run in two sessions, the early and the late slews, which the worker pool runs at the same time after the side-state probes. Its core-seconds did not change. The main job's wall time was not measured.

### Convergence reference

The reference of the issue, the corners and the centre of every table of both cells at the 1.20 V, 25 C yield point at a fixed step with searches bisected to 0.1 ps, has not been made. `kalvt convergence-reference` on the bench's run folder of this change stopped 21 of its 73 sessions at a fixed 0.4 ps and 14 at 0.3 ps with "timestep too small" at the branch of a ΔVt source (xn7, xn11 or xp3 of the rewritten netlist) or of the supply, and at 0.5 ps it had stopped three of the sessions of sg13g2_dlhq_1 that were tried. A setup deck that failed at 0.4 ps ran through at 0.25, 0.3 and 0.6 ps to the same value, so the failures depend on the step and not on the entry. The command writes nothing when a session fails, so `make compare-convergence` has not run, and the row `unbuilt:check:convergence_reference` stands on the pending list. The figure files of the two bench run folders were extracted (2672 figures of the yield point each, 530 with a search bracket).

The accuracy that was measured is that of the hold entries at 1.08 V, -40 C against 1 ps bisections (Measurement definitions, Time step of a trial), `kalvt check-unseen` at that point on a build of this change (27 fresh full-bracket searches of sg13g2_dfrbp_1 within 4.396 ps, largest at the setup of a falling D at 0.18 and 0.546621 ns), the full-bracket reference of `make compare-searches` at the present steps (within 1.168 ps), and the CI run below.

## After the bad-input repairs

All CI figures of this section are from the `.ci/run` run of commit 8f34a1d on a clean clone with an empty HOME, limited to two cores (`taskset -c 0,1`). It passed all nine stages in 2283 s (38.1 minutes), within the plan's 50 minutes. The repairs changed no deck of the CI scope, and the three libraries it wrote are byte-identical to the samples in `lib/`, which came from the run of 8169789.

| stage | seconds |
|---|---|
| install_packages, check_tools | 1 |
| unit_tests (`make test`) | 250 |
| build_library (`make ci-library`) | 1552 |
| compare_searches (largest difference 1.508 ps) | 1 |
| check_yield (40 unseen points within 3.179 ps, smallest corner margin 36.02 ps) | 32 |
| check_vt (27 unseen points at each 1.32 V point within 1.842 and 2.299 ps) | 58 |
| run_signoff (both configurations `SIGNOFF PASS`, the four faults 349 s of it) | 389 |
| check_pending | 0 |

The build took 1552 s against 2281 s at 8169789 with the same sessions and the same results. The difference is the load on the machine's other six cores. At 8169789 a run of the main job from an empty cache (`KALVT_JOBS=6`) ran there for the whole of CI. Here only cargo builds and short `kalvt` runs of the bad-input cases ran there, pinned to cores 2 to 7, during the unit tests and the first two minutes of the build, and the rest of the run had the machine to itself. So the 52.1 minutes of 8169789 measured a loaded machine, and the row `budget:ci_minutes` has left `signoff/pending`. The cost of a transient, which sets the build's share, is not changed by this issue.

## After the supply and temperature points
All CI figures of this section are from the `.ci/run` run of commit 8169789 on a clean clone with an empty HOME, limited to two cores (`taskset -c 0,1`). It passed all nine stages in 3127 s (52.1 minutes), over the 50 minutes that the plan holds CI to and within the 60 minutes of the specification; the miss stood on `signoff/pending` as `budget:ci_minutes` until the run of 8f34a1d above. A run of the main job from an empty cache (`KALVT_JOBS=6` on cores 2 to 7) ran on the machine's other six cores for the whole of it. CI now builds sg13g2_dfrbp_1 at four points (nominal, yield 1.20 V 25 C, yield 1.32 V -40 C and 125 C) and sg13g2_dlhq_1 at two, each table session running all the points of its cell.

| stage | seconds |
|---|---|
| install_packages, check_tools | 0 |
| unit_tests (`make test`) | 252 |
| build_library (`make ci-library`: the sensitivity stage of the three yield points, then the table sessions) | 2281 |
| compare_searches (largest difference 1.508 ps) | 0 |
| check_yield (40 unseen points within 3.179 ps, smallest corner margin 36.02 ps) | 44 |
| check_vt (signs, nonlinearity, 27 unseen points at each 1.32 V point within 1.842 and 2.299 ps, and the 125 C table point against a fresh deck, 0.000 ps) | 84 |
| run_signoff (`signoff/kalvt.toml` with its four faults, 414 s of them, and `signoff/kalvt-vt.toml`, both `SIGNOFF PASS`) | 465 |
| check_pending | 1 |

The table sessions took 3974.2 core-seconds (`build/runs/seconds.tsv`) and the sensitivity sessions 462.2 (`build/runs/sensitivity-seconds.tsv`). The clear session of sg13g2_dfrbp_1 over its four points is the longest and starts first. A constraint entry at the 1.32 V points took 2.98 and 2.97 transients, against 3.19 at the yield point of 1.20 V and 3.45 at the nominal point (session logs of a CI-scope build of commit d69933e). An earlier run of commit 6010773, with a bracket of ±2 ns at every point, took 2908 s with unit_tests at 291 s and build_library at 2011 s, and failed only compare_searches; the main job's run beside it was shorter then. The costs of the main job's points are in `reports/points.md`.


## After the cost repairs

All CI figures of this section are from the `.ci/run` run of commit fee9f0d on a clean clone with an empty HOME, limited to two cores (`taskset -c 0,1`). It passed all eight stages in 2244 s (37.4 minutes), within the plan's 50 minutes. During its unit tests and the first part of its build, a rebuild and a `signoff run` of the same commit ran on the machine's six other cores.

| stage | seconds |
|---|---|
| install_packages, check_tools | 0 |
| unit_tests (`make test`) | 313 |
| build_library (`make ci-library`: both cells at both points, with the yield point's sensitivity stage) | 1347 |
| compare_searches (`make compare-searches`, largest difference 1.156 ps) | 0 |
| check_yield (`make check-yield`; 40 unseen points within 3.137 ps, smallest corner margin 36.02 ps) | 40 |
| run_signoff (`SIGNOFF PASS`; the four faults 506 s of it) | 544 |

The table sessions took 1175.7 s of core time at the nominal point and 952.7 s at the yield point (`build/runs/POINT-seconds.tsv`). The clear session of sg13g2_dfrbp_1, probes and spot entry included, took 216.6 s and 192.5 s. Those session times ran partly beside the other work named above, so they are not compared with the bench's.

The first attempt, a `.ci/run` of commit 75bbd1b, passed every stage before run_signoff (unit_tests 305 s, build_library 1233 s, check_yield 38 s). Signoff then refused the two pending rows of the unmet cost goals, whose keys began with the configuration's name `kalvt` and so had to name one of its checks. They now begin with `budget:`. A local `signoff run` of the next commit then failed the `dvt_sign` fault on a clean copy, because the corner check's delay view existed only after the fault's build. Since commit fee9f0d, every characterisation writes that view.

### Bench of the cost repairs

`bench/points.sh e27ff45` ran the binary of commit e27ff45 (base) and of commit 0403ee7 (new) side by side on this machine, each from an empty cache with `KALVT_JOBS=3` on six of its eight cores, over the whole CI scope: `kalvt characterise --config configs/ci.toml`, both cells at the nominal and the yield point with the yield point's sensitivity stage. Transients are the `Initial Transient Solution` lines of the session logs; core-seconds of the table sessions are the sums of `build/runs/POINT-seconds.tsv`, one thread a session, so they compare only within this run.

| point | cell | transients a constraint entry, base / new | transients a clear entry, base / new | table core-seconds, base / new |
|---|---|---|---|---|
| nominal | sg13g2_dfrbp_1 | 3.45 / 3.45 | 8.00 / 4.32 | 1187.7 / 1029.4 |
| nominal | sg13g2_dlhq_1 | 3.72 / 3.72 | - | 281.5 / 274.0 |
| yield | sg13g2_dfrbp_1 | 3.69 / 3.20 | 8.00 / 4.32 | 1102.9 / 926.3 |
| yield | sg13g2_dlhq_1 | 3.88 / 3.49 | - | 251.6 / 243.4 |

The table sessions of the new binary took 0.887 of the base's core-seconds at the nominal point, 0.864 at the yield point and 0.876 over both. The whole runs, sensitivity stage included, took 3009.4 and 2632.9 core-seconds by GNU time (ratio 0.875). A clear entry counts the transients of both outputs and of the five probe entries (40 of the 272). The clear session of sg13g2_dfrbp_1 took 351.3 s against 228.1 s at the yield point, and 405.7 s against 241.5 s at the nominal one. The constraint sessions took 509.7 s against 444.1 s for sg13g2_dfrbp_1 and 156.6 s against 141.1 s for sg13g2_dlhq_1 at the yield point.

The goals of the cost repairs are not met: at most 2.5 transients a constraint entry at the yield point (3.20 and 3.49 here) and table sessions of at most 0.6 of the base's core-seconds (0.876 here). Both stand on the pending list. A guess scaled from the nominal table alone missed too far to help (measurement definitions, Constraints, Search); with the neighbours' misses an entry needs about two transients for its last bracket, and a relaxed run falls on every related slew and time step.

Against the base binary's libraries, `kalvt compare-tables` on the setup, hold, recovery and removal tables found the nominal point's values unchanged (largest difference 0.000 ps) and the yield point's within 0.969 ps (sg13g2_dfrbp_1 removal). The pulse-width tables were not compared between the two: their knee and the point below it follow the first width, which the new binary finds from a different bracket, so their indices differ; `kalvt check-unseen` in CI judges them against fresh searches.

The ΔVt fault's build (`make delay-view-yield`) now makes only the delay sessions of sg13g2_dfrbp_1 at the yield point after its sensitivity stage, and writes them as a delay view (`build/lib/delay/`) for the corner check (`make check-corner-delay-view`). Every characterisation writes that view beside its library, so that the check also passes on a clean copy, as signoff requires of a fault's command. A run of it in the main working tree, with the sensitivity sessions in the cache, took 210 core-seconds and passed the corner check on the unfaulted build (378 entries, smallest margin 36.02 ps); the faulted run is signoff's.

## Before the cost repairs

The CI figures of this section are from the `.ci/run` run of commit ee25613 on a clean clone with an empty HOME, limited to two cores (`taskset -c 0,1`). It passed all eight stages in 2384 s (39.7 minutes), within the 50 minutes that the plan holds CI to. CI builds both cells at the nominal and the yield point of 1.20 V, 25 C. Each output of sg13g2_dfrbp_1 is now measured in a delay run of its own and the delay grid has a ninth load, so its delay and clear sessions run 2.25 times the transients they ran before.

| stage | seconds |
|---|---|
| install_packages, check_tools | 1 |
| unit_tests (`make test`: the venv where it is missing, cargo build, every cargo test with the ngspice ones, and the pytest suite) | 239 |
| build_library (`make ci-library`: both cells at both points, with the yield point's sensitivity stage) | 1412 |
| compare_searches (`make compare-searches`) | 0 |
| check_yield (`make check-yield`: signs, nonlinearity, corner, and 40 fresh unseen-point searches) | 39 |
| run_signoff (two corners, and the copies, builds and tests of four faults, 664 s of it) | 693 |

The table sessions took 1018 s of core time at the nominal point (845 s for sg13g2_dfrbp_1, 173 s for sg13g2_dlhq_1) and 1051 s at the yield point (868 s and 182 s), from `build/runs/POINT-seconds.tsv`. The delay sessions of sg13g2_dfrbp_1 took 417 s at the nominal point (RESET_B 302 s, CLK 115 s) and 420 s at the yield point. A build of commit 045dd23 on the same machine with eight workers gave 181 s for the same two sessions (132 s and 49 s) and 772 s for all table sessions at the nominal point. The sensitivity stage is not in those files; it is the rest of the stage's 1412 s.

The earlier runs on this page were made on another machine of the same kind, whose session times were up to 1.6 times these, so their totals are not compared with this run's. The run of commit 2adb3cb, before the other output's convention and the 6 fF load, passed all eight stages in 2647 s there (unit_tests 374 s, build_library 1469 s, check_yield 53 s, run_signoff 735 s of which faults 692 s), and its table sessions took 1257 s of core time at the nominal point and 1304 s at the yield point.

At that commit the ΔVt fault's build remade sg13g2_dfrbp_1 at the yield point from `tests/cases/faults/ci_coarse.toml` (removed since), whose constraint and pulse indices are the header's own 4 points, because the corner check that catches it reads only the delay tables and every rewritten netlist misses the cache. Its sensitivity stage runs the delay arcs of both cells that set k, whatever cell it builds. The sign-check fault reruns only the sensitivity stage, and the DC fault only compiles and runs the rewrite's DC test. Signoff does not print the time of each fault. A reviewer's estimate puts the constraint searches that the fault build still makes at about 200 s; a build of delay tables alone is not possible, because the writer needs every table of a cell.

The two 1.32 V corners of sg13g2_dfrbp_1 that the plan adds later would add about 2 × 870 s of core time at this run's cost, about 15 minutes on two cores, which would bring CI to about 54 minutes. They need a further cut before they enter CI.

## Before the yield point

The rest of this page is of the run of commit 6a61dfa, with the nominal point only.

### Characterisation

The sessions took 1479 s of core time in all (from `build/runs/nominal_1p20V_25C-seconds.tsv`), 1156 s for sg13g2_dfrbp_1 and 323 s for sg13g2_dlhq_1. Transients and points are counted from the session logs (`Initial Transient Solution` and result lines).

| session kind | sg13g2_dfrbp_1 | sg13g2_dlhq_1 |
|---|---|---|
| constraints (7 by 7 points) | 673 s in 6 sessions, 1013 transients for 294 points | 223 s in 4 sessions, 729 transients for 196 points |
| delay arcs (7 by 8 points) | 339 s in 2 sessions | 78 s in 2 sessions |
| pulse widths (9 points with the corner) | 77 s in 3 sessions, 154 transients for 34 points | 9 s in 1 session, 43 transients for 11 points |
| input pins and leakage | 67 s in 4 sessions | 12 s in 3 sessions |

A constraint point takes 3.56 transients on average over both cells, against 13 before. Constraints are 61 % of the core time, against 86 % before.

### Search benchmark

`bench/searches.sh` ran the constraint and pulse sessions of both cells with the binary of commit cfd04d2 and with that of commit 6a61dfa, one after the other and each from an empty cache, with `KALVT_JOBS=6` on six cores. The CI run above used the two other cores during most of it.

| kind | transients a point, cfd04d2 | transients a point, 6a61dfa | core-s, cfd04d2 | core-s, 6a61dfa |
|---|---|---|---|---|
| setup (196 points) | 13.00 | 3.43 | 1623.8 | 327.0 |
| hold (196 points) | 13.00 | 3.64 | 1499.3 | 347.9 |
| recovery (49 points) | 13.00 | 3.39 | 557.8 | 105.1 |
| removal (49 points) | 13.00 | 3.86 | 523.1 | 113.0 |
| pulse width (45 points) | 5.91 | 4.38 | 142.2 | 91.3 |
| all | 12.40 | 3.62 | 4346.2 | 984.3 |

The ratio of core-seconds, new over old, is 0.226 for all kinds and 0.212 for the constraints alone. In the old binary's logs, where every point ran its own relaxed trial, the relaxed delay of a flip-flop check spread by at most 1.133 ps over the seven constrained slews of one related slew (setup of a falling D at the slowest CLK), and by 239 to 285 ps for the latch setup, whose delay runs from the D edge. Core-seconds move between runs of one binary on this machine: the old setup sessions took 1276 s and 1624 s in two runs of the script on the same day. An earlier run of the script, on commit acce9dd, whose searches bisected every bracket to 1 ps, gave 4.55 transients a constraint point and a ratio of 0.361. The last step on the push-out line took it to the figures above.
