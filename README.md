# Kalvt

Kalvt writes Liberty timing views for the sequential cells of the IHP sg13g2_stdcell library. Every cell is simulated in ngspice from the kit's transistor netlist, rewritten to take a shift in channel length and threshold voltage. The nominal libraries use no shift, and the yield libraries use a setting derived from a timing-yield target. The command is written in Rust and is called `kalvt`.

The main job (`make library`) characterises five of the six cells, sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dlhq_1 and sg13g2_dllrq_1, at the nominal point (tt, 1.20 V, 25 C, no device shift) and at nine yield points, every pair of 1.08, 1.20 and 1.32 V with -40, 25 and 125 C (for example `kalvt_sg13g2_seq_yield_1p08V_m40C`). Each yield point has its own setting, found from sensitivities simulated at that point. Its run of commit 6a0b64e wrote all ten libraries; `make release-check` has not judged them, and at 1.08 V, -40 C the hold tables of sg13g2_dfrbpq_1 and a pulse-width table of sg13g2_dllrq_1 miss the unseen-point bound (Sign-off).

## Tools

| tool | use |
|---|---|
| Rust with cargo | builds `kalvt` |
| Python 3 with scipy and pytest | the cross-check of the yield bounds (`python/requirements.txt`) |
| ngspice | characterisation, with the kit's PSP models loaded through OSDI |
| OpenSTA (`sta`) | reads every Liberty file written, inside signoff |
| Yosys | reads every Liberty file written, inside signoff |
| `signoff` | the project's sign-off |
| `PDK_ROOT` | must hold `ihp-sg13g2` |

## Building

The main job builds the ten libraries from `configs/main.toml`:

```
make library
```

The tests run with:

```
make test
```

`make test` makes a venv in `.venv` and installs `python/requirements.txt` into it when either is missing or the requirements have changed, then runs the Rust tests and the pytest suite in `python/tests/`. The suite recomputes every value that `kalvt yield --json` prints, the bounds (18) to (53), τ and the setting k, from the formulas in `doc/yield_model.md` with scipy's quadrature, and compares them to 1e-6 absolute. It runs the binary that the environment variable `KALVT` names (`make test` sets it), fails when that binary is missing, evaluates the scipy side in one forked process per core (Linux only), and ends with a table of the points compared and the largest difference for each expression.

The netlists that were characterised are written to `build/netlists/CORNER/CELL.sp` and the libraries to `build/lib/`, for example `build/lib/kalvt_sg13g2_seq_nominal_1p20V_25C.lib`. `make ci-library` builds the smaller CI scope from `configs/ci.toml`.

## Characterisation

Every `kalvt` command works in the current folder, under `build/`, and `kalvt --help` names the environment it reads (`PDK_ROOT`, `KALVT_JOBS`). The help of each command says which kind of file each of its options reads.

`kalvt characterise --config FILE` reads the run configuration, the kit's typical Liberty header and the kit netlist, and writes one library per point. Each cell is first rewritten with the point's `dl` and `dvt` into `build/netlists/POINT/CELL.sp`, which is also the netlist that signoff simulates.

The measurements run as ngspice sessions, one per cell and measurement kind, and for delays and constraints one per arc or constraint edge. A session loads the models once and runs every point of the run that builds its cell: the device setting is the outermost loop (`alterparam` and `reset`), and after every `reset` and every change of point the session sets the supply (`alter`) and the temperature (`option temp`) again, so a point costs no new session. A session runs in its own folder `build/runs/CELL/SESSION/` with a copy of the kit's `.spiceinit` and `set num_threads=1`; the clear arc's side-state probes and the pulse-width knee and below-knee searches run as further sessions in folders beside it (`-sides`, `-kneeN`, `-below`), each over every point as well. `kalvt characterise` prints each cell's session list with its folders and points. rayon runs as many sessions at once as there are cores, and `KALVT_JOBS` can lower that. The time of every table session is written to `build/runs/seconds.tsv` and of every sensitivity session to `build/runs/sensitivity-seconds.tsv`. `--cell` limits a run to some cells, `--point` to some points, and `--session TEXT` runs only the sessions whose name contains the text and prints their results without writing a library; a text that matches no session fails the run. Every run also writes a delay view of each point, the delay and transition tables and nothing else, to `build/lib/delay/`; it is not a timing view. `--delay-only` runs only the delay sessions and writes only the delay view: the planted ΔVt fault builds it for the corner check, which reads only those tables. `--stored-setting` gives each yield point the setting that an earlier run wrote under `build/setting/` and runs no sensitivity stage; the fault's build takes it, because a flipped ΔVt sign leaves k as it is. The delay sessions of a run with yield points off the nominal point's supply and temperature also run those points' reference points at nominal devices, so their session list is longer than that of the other sessions.

The points run in a fixed order within each session, the nominal point (the first at dl = dvt = 0) first. Each search table of every other point starts from the nominal block of the same session: each entry's first bracket is centred on the nominal value scaled by the two points' relaxed delays and corrected by the misses of its neighbours (`doc/measurements.md`). A run without the nominal point searches as the nominal point does and prints that it has no nominal table at hand. The clear arc runs all its side states at the corners and the centre of its table and then only the states that hold its largest figures there; the session prints the choice.

The decks are minijinja templates in `decks/`, one per measurement kind:

| deck | measures |
|---|---|
| `delay.sp` | clock-to-output, clear, release and transparent-latch delay and transition, and the supply energy of each output edge |
| `search.sp` | the bisection shared by constraints and pulse widths, with the trials `constraint_trial.sp` (setup, hold, recovery and removal on the constrained edge) and `pulse_trial.sp` (minimum pulse width), whose pass rule is `pass.sp` |
| `input.sp` | pin capacitance (charge over swing) and the energy of input edges that move no output |
| `leakage.sp` | supply power in every state that the kit's header lists |

Every result line carries its setting and point, the supply measured at the cell and the reading of a 1 kΩ thermometer resistor, and the session fails when either is more than 0.1 % off the line's own point. An ngspice error, a failed `meas`, a bracket that does not bracket, a non-zero exit or a missing end line also fail the session, and no value is filled in. The one exception is a session that stops with ngspice's "timestep too small", which runs once more from its start with a tenth of the charge tolerance of its deck (`chgtol`). Its first log is kept as `stopped.log` beside the second, the retry's results are cached under the retried deck, and a second stop fails the session. Results are cached in `build/cache/` under the SHA-256 of the filled deck, the netlist, the model files and the ngspice version. Each entry also carries the SHA-256 of its own result lines, checked on every read. An entry that fails that check, or is not readable JSON, fails the run with the entry's path and is never read as a result. It is not simulated again on its own: remove the entry (or `build/cache/`) and run again.

Every check of the configuration and its header that needs no simulation runs before ngspice first starts: the grids of every point (added loads, `grid.input_slew` on the passive power index, the constraint and pulse-width templates), the process of every point, the pins, sessions and benches of every cell, its leakage states, the library header of every point and the `--session` text. Every file that `kalvt` writes (netlists, libraries, delay views, the sensitivity, setting, nonlinearity and unseen-point figures, reports and time tables) is written to a temporary file in its own folder and renamed over the old one, so a write that fails, on a full disk or over a file-size limit, leaves the earlier file whole. `kalvt` ignores SIGXFSZ, so a write over a file-size limit ends the run with an error that names the file.

The run configuration (`configs/ci.toml`, `configs/main.toml`) names the header, the cells, the library name prefix, the grids and the points. A key the table does not list fails the run, and so does a missing key unless the table calls it optional. `[yield]` is required when the run holds a yield point and optional otherwise.

| key | meaning |
|---|---|
| `grid.constrained_points`, `grid.related_points` | constraint index sizes, evenly spaced in √slew between the header's end points |
| `grid.added_constrained`, `grid.added_related` | slews added to the constraint indices between their ends, in ns |
| `grid.pulse_points` | pulse-width index size before the added point in the first interval |
| `grid.added_loads` | loads added to the header's 7 × 7 delay and power grid, in pF |
| `grid.input_slew` | slew of the pin capacitance figure, in ns; it must lie on the header's passive power index |
| `point` | name, `process`, `vdd` (V), `temperature` (C), and either `dl` (m) and `dvt` (V) or `setting = "yield"`; optional `cells`, the library's cells that the point builds (all where it is left out), and optional `bracket`, the constraint search's reach each side of the related edge in ns (1 to 5, 1 where it is left out) |
| `point.process` | model corner of the kit's `cornerMOSlv.lib` (`tt`, `ss`, `ff`, `sf` or `fs`), which every deck of the point loads as `mos_PROCESS`; a yield point takes `tt`, because its setting comes from sensitivities on the typical models. A session loads one corner, so the points of another corner run in sessions of their own under `build/runs/CELL-PROCESS/`, and the nominal point is the first at dl = dvt = 0 on `tt` |
| `yield.variation` | the variation input of the yield points (`configs/variation/`); required with a yield point |
| `yield.quadrature` | cell and related pin of the delay arc whose mean shift is checked by quadrature |
| `reference` | optional, per cell and related pin: the reference point's `slew` (ns) and `load` (pF), by default the middle of each index of the header's delay template |

## Yield points

A yield point is characterised in two stages. The sensitivity stage runs one delay session per delay arc at the arc's reference point, with the device setting as the outermost loop and every yield point of the run inside it: nominal, ΔL = ±σ_L and ΔVt = ±σ_V, and for the quadrature arc the other nodes of a 3 × 3 Gauss-Hermite rule. These sessions use reltol 1e-4 and one fifth of the tables' time step, and a clear arc takes every setting in each output's slowest side state at nominal devices, which a session of all its states finds first. α (ps/nm) and β (ps/mV) are central differences of the runs at the point itself, the engine turns each arc's |α| and |β| into τ and k, and the point takes the largest k. A point whose setting is not found (a target that the bound does not reach, an unreadable sensitivity) fails the run with its name, and no other point's setting is taken in its place. The stage runs the delay arcs of the cells that the variation input lists in `[setting]`, whatever cells the configuration characterises, so every configuration carries the same setting at a point. A sign check that fails does not stop the tables. A second session per arc simulates ΔL and ΔVt at ±kσ together for the nonlinearity figures, each point at its own k; a run that writes no library (`kalvt sensitivity`, `--delay-only`, `--session`) leaves it out and removes the figures of an earlier run. The figures go to `build/sensitivity/`, `build/setting/` and `build/nonlinearity/`, and the tables are then measured on the netlist rewritten with dl = k σ_L and dvt = k σ_V. The library's header comment gives k and the arc that sets it. `kalvt sensitivity` runs the first stage alone, and fails on a run without a yield point. The method and the figures at 1.20 V, 25 C are in `doc/yield_model.md` and `reports/sensitivity_1p20V_25C.md` (`make sensitivity-report`).

The shipped variation input, `configs/variation/sg13g2_paper_split.toml`, states where each value comes from and names the cells that set k: all five built cells, so that CI, which characterises sg13g2_dfrbp_1 and sg13g2_dlhq_1 only, runs the sensitivities of all five at each of its yield points. The ±kσ runs of the nonlinearity figures cover only the cells that the configuration characterises. The random parts are the mismatch parameters of the kit's models, and the other two parts stand on the paper's equal three-way split until they are measured (a row on `signoff/pending`).

These own checks run in CI, on the yield point of 1.20 V, 25 C (`make check-yield`) and on the two 1.32 V points of sg13g2_dfrbp_1 (`make check-vt`):

| command | fails when |
|---|---|
| `kalvt check-signs` | any delay arc has α ≤ 0 or β ≤ 0 |
| `kalvt check-nonlinearity` | the second-difference mean shift and the quadrature's differ by more than 25 % (or 0.02 ps), either axis's part by more than 10 % (or 0.02 ps), or a one-sided α or β is more than 20 % off the central one |
| `kalvt check-corner` | any delay table entry of the yield library is not slower than the same entry at nominal devices and the same supply and temperature |
| `kalvt check-unseen` | a setup, hold, recovery, removal or pulse-width value found by a fresh search at a point the table never saw is more than 5 ps off the table's bilinear interpolation, or a pulse-width point added below the knee is more than 2 ps off a fresh search over the whole bracket |
| `kalvt check-fresh` | at 1.32 V, 125 C, the delay or transition of one table entry (sg13g2_dfrbp_1 CLK to Q rise) differs by more than 1 ps, the step check's bound, from a fresh deck that sets only that point, with no `alterparam` or `reset` before it |

The unseen points of a constraint table are a constrained slew of 0.18 ns in the middle related interval, the last interval of both axes, and one point in every interval of each axis, each at the middles in √slew of its two intervals. The intervals are paired along a diagonal that wraps round, with the middle constrained interval against the first related one, where the flip-flops' hold bends most. A pulse-width table has its points in the first interval, on both sides of the knee and in the last interval. `tests/unseen_rows.rs` searches the rows of `tests/cases/unseen/rows.toml` afresh, each a point of a committed library at its own setting, and holds them to the same 5 ps. A row listed as a miss is printed and does not fail the test. `make unseen-rows-library` writes the library of its rows at 1.08 V, -40 C.

At 1.20 V, 25 C the same-point nominal is the nominal library. At every other yield point the delay sessions also run a reference point at nominal devices, written only as a delay view (for example `build/lib/delay/kalvt_sg13g2_seq_nominal_1p32V_m40C.lib`). `kalvt check-corner --config FILE --point POINT` finds both files under `build/lib/` and fails naming a missing one, and `--nominal` with `--corner` compares two given files.

## Yield engine

`kalvt yield --input FILE [--json OUT]` reads an engine input (`tests/cases/yield/`), not the variation input of a run configuration, and evaluates the timing-yield bounds of Statistical Timing Analysis Based on a Timing Yield Model (Najm and Menezes), inverts them for the margin τ at the target yield, and gives the device setting k. The characterisation calls the same engine with measured sensitivities. The input holds the variation of ΔL and ΔVt, the path model and the stage sensitivities, and no kit figure is built in. A parametric input with a `[monte_carlo]` table also runs a seeded Monte Carlo of the same model and judges the bounds against it. The forms, their numerics and the input are described in `doc/yield_model.md`, and the test cases are in `tests/cases/yield/`.

`make yield-figures` writes `reports/yield_figures.md`: the paper's figures and Section 6 example and the slides' figures recomputed, the Monte Carlo cases, the pass rule's score and a study with spatial loadings. `cargo bench --bench yield` times one bound at n = 1e9 and 20 000 Monte Carlo dies at p = 4.

## Results

`lib/kalvt_sg13g2_seq_nominal_1p20V_25C.lib`, `lib/kalvt_sg13g2_seq_yield_1p20V_25C.lib` and `lib/kalvt_sg13g2_seq_yield_1p32V_m40C.lib` are copies of libraries that `make ci-library` writes, kept as samples. `reports/points.md` gives the setting of each point of the main job. `reports/signoff_kalvt.md` holds the last signoff summary and `reports/budget.md` the measured cost of the CI scope. The measurement definitions are in `doc/measurements.md`.

## Sign-off

We judge the libraries with `signoff run signoff/kalvt.toml` (both cells at the nominal point and the yield point of 1.20 V, 25 C) and `signoff run signoff/kalvt-vt.toml` (sg13g2_dfrbp_1 at the yield points of 1.32 V, -40 C and 125 C), started from the repository root. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`, which also lists each part of the specification not built yet, one row each with its reason. CI fails when an accuracy check stands on that list.

The release scope is judged on a developer's machine. `make library` builds the five cells at the nominal point and the nine yield points from `configs/main.toml`, and `make release-check` runs the own checks of every yield point (`check-signs`, `check-nonlinearity`, `check-corner` against the same point's nominal tables and `check-unseen`), each whatever failed before it, and then `signoff run signoff/kalvt-release.toml` on all ten libraries. The target fails when any of them failed. `make library` has not run to its end on the main job's 13 × 14 constraint index, and `make release-check` has not been run. `kalvt check-unseen` alone ran, on the tables of runs limited with `--point` (Measurement definitions, Constraints, names them), and it misses at one pulse-width point of sg13g2_dllrq_1 at 1.08 V, -40 C; the miss stands on `signoff/pending` under its cell, and the five cells stand there until the release check has judged them.

`.ci/run` installs what it uses, checks the tools and the kit, runs `make test`, builds the CI scope from an empty `build/`, compares its searched values with the reference (below), runs the own checks of the yield points, runs signoff on both configurations and prints `signoff/pending`. Its last line counts its passed and failed stages.

`make compare-searches` runs `kalvt compare-tables` on every constraint and pulse-width table of the CI library against `tests/cases/searches/full_bracket_nominal_1p20V_25C.lib`, the CI library with each of its constraint and pulse-width entries searched again over the whole bracket to 1 ps, in a session of its own and with the benches and time steps of the tables. `make full-bracket-reference` writes it from the nominal library of a CI build with `kalvt full-bracket`, which keeps every index of that library except the point added below each pulse-width knee, so that point has no counterpart in the reference. It is listed as not compared there, and `kalvt check-unseen` holds it to a fresh full-bracket search within the same 2 ps. A value more than 2 ps away fails the stage unless it stands on `signoff/pending` as `searches:CELL/PIN/RELATED_PIN/TIMING_TYPE/TABLE[i,j]` (positions from 0). `bench/points.sh` runs the whole CI scope with the binary of an earlier commit and of the working tree side by side, each from an empty cache, and prints transients per constraint and clear entry, core-seconds per cell and point and their ratio, and compares the two binaries' libraries. `bench/searches.sh` runs the constraint and pulse sessions with the binary of an earlier commit and of the working tree, each from an empty cache, and prints transients per entry and the ratio of core-seconds. `bench/profile.py` reruns the table sessions of a run folder with a line after every transient and prints, by session kind, the transients, simulated time, accepted time points and core-seconds, and where the time points of the largest session of each kind lie. `bench/pushout_slopes.py` lists the push-out slope at the boundary of every constraint entry of one point (`bench/README.md`).

## Convergence reference

`kalvt convergence-reference --config configs/ci.toml --point yield_1p20V_25C --output FILE` measures the four corners and the centre of every table of the point's library, or the two ends and the centre of a pulse-width or passive power table. Every transient runs at a fixed 0.3 ps step and every search is bisected to 0.1 ps from the whole bracket. At 0.5, 0.4 and 0.3 ps ngspice stopped some sessions of both cells with "timestep too small" (14 of 73 at 0.3 ps), and the command then writes nothing, so the whole reference has not been made yet (`signoff/pending`). A delay arc is measured on the 3 × 3 grid of its first, centre and last slew and load. The indices are read from the library that `--library` names (the point's library under `build/lib/` by default), and the sessions run without the cache in `build/convergence/runs/CELL/`. `--cell` and `--session TEXT` limit the reference, and the file then records the limit. `make convergence-reference` writes `build/convergence/reference.json`.

`kalvt convergence-figures --run-folder DIR --point POINT --output FILE` reads every table entry of the point's library in `DIR/build/lib/` and the bracket of each constraint and pulse-width search from its session log in `DIR/build/runs/`, with the run configuration `DIR/configs/ci.toml` unless `--config` names another. A log whose value is not the library's fails. `kalvt compare-convergence --reference REF --base BASE --new NEW` then judges every entry of the reference:

| kind | passes when |
|---|---|
| delay, transition | the new figure's distance from the reference exceeds the base figure's by at most 0.2 ps |
| energy | the new figure's distance from the reference exceeds the base figure's by at most 1 % of the reference value |
| setup, hold, recovery, removal, pulse width | the reference lies inside the new bracket widened by 0.2 ps on each side, and the new bracket is no wider than the base bracket |

An entry missing from either side fails, and so does a figure file that cannot be read. The command prints the entries, the largest excess over the allowance and the verdict of each kind, then every failing entry, and exits non-zero on any failure. `make compare-convergence` extracts the figures of the two run folders of `bench/points.sh` (`build/bench/points/base` and `build/bench/points/new`) and compares them with `build/convergence/reference.json`.

## Liberty reading and writing

We read and write Liberty with our own parser and writer. Two maintained crates were tried on the kit's typical library. liberty-db 0.17.5 read it but rewrote the `when` strings into another form and order, so they were not kept as written. liberty-io 0.0.4 read it, but its error for a broken header gives neither the file nor the line.
