# Search benchmark

`bench/searches.sh [BASE]` compares the cost of the constraint and pulse-width searches of two builds of `kalvt` on the same machine. It builds BASE (commit `794a474` when none is given) in a git worktree under `build/bench/` and the working tree with `cargo build --release`, each into its own target folder. Each binary runs from its own run folder (`build/bench/base`, `build/bench/new`), which starts empty apart from a copy of the `configs/` of its own source. There it runs `kalvt characterise --config configs/ci.toml --session KIND` for setup, hold, recovery, removal and pulse in turn. The cache starts empty and is shared by the five runs of one binary. The points and cells are read from the `ci.toml` of each side, and the script stops before the runs when the two sides differ. `KALVT_JOBS` is passed through unchanged, and `bench/test_searches.sh` runs the tests of the log parsing and the tables.

Every run writes `build/runs/seconds.tsv` over the table of the run before, so the script keeps it as `KIND-seconds.tsv` in the run folder. The sessions of a kind are the rows of that table, together with the knee and below-knee folders of each pulse search.

The cost table gives, for each kind and binary:

| column | meaning |
|---|---|
| sessions | session folders, follow-up folders included |
| entries | result lines of a search, one for each entry of a table at each point |
| transients | `Initial Transient Solution` lines of ngspice |
| table core-s | the sum of the sessions' seconds in the kind's seconds table |
| run core-s | user and system time of the whole invocation, taken with GNU time, ngspice included |

Every run also passes through the yield stage of the yield points. The first run of a binary simulates the sensitivities and the later runs read them from the cache, so the run core-seconds of setup hold the sensitivity stage. The ratios of the two binaries are therefore taken from the table core-seconds, over the constraint kinds and over all kinds, and the ratio of the run core-seconds follows them. Transients per entry do not depend on the machine, while core-seconds can only be compared within one run of the script.

Above the table, the spread of the relaxed clock-to-output delay over the constrained slews of one related slew is listed for every constraint session and point of the base run, so that we can judge whether the relaxed delay can be shared across the constrained slews.

The script stops with a message, and prints no ratio, when a build or a run fails, when a run writes no seconds table or the table is garbled, when a session log is missing, garbled, holds no result line or names a point beyond its session's count, or when the two binaries measured a session with a different number of points or entries. The knee of a pulse search settles in as many steps as its widths need, so a knee session run by one binary alone is listed and counted rather than refused.

# Whole-scope benchmark

`bench/points.sh [BASE]` compares two builds of `kalvt` over the whole CI scope. BASE (commit `794a474` when none is given) is built in a git worktree under `build/bench/points/`, and the working tree is built beside it, each with `cargo build --release` into its own target folder. Each binary then runs `kalvt characterise --config configs/ci.toml` once, from its own empty folder (`build/bench/points/base`, `build/bench/points/new`) that holds a copy of the `configs/` of its own source, because the variation input is read relative to the working folder. `PDK_ROOT` is taken from the environment.

The points, the cells each point builds and the library prefix are read from the `ci.toml` of each side, and the script stops before the runs when the two sides differ. At present the CI scope has four points. The nominal and the yield point at 1.20 V, 25 C build sg13g2_dfrbp_1 and sg13g2_dlhq_1, and the yield points at 1.32 V, -40 C and 1.32 V, 125 C build sg13g2_dfrbp_1 alone.

The two binaries run at the same time, each with `KALVT_JOBS` set to half of `BENCH_CORES` (the number of cores when unset, at least one job). They therefore share the machine under the same load, and neither is favoured by running alone. GNU time records the user and system time of each whole invocation, ngspice included.

The report is printed and also written to `build/bench/points/report.txt`. It contains:

- a table with one row for each point, cell and binary,
- a table with one row for each session kind (delay, clear, constraint, pulse, input, leakage) and binary, giving the table sessions, their follow-up sessions, the transients and the table core-seconds, and a row of all kinds,
- the ratio of the new binary's table core-seconds to the base binary's for each point and for all points together,
- the GNU time of each binary and the ratio of the two,
- the output of `compare-tables` on the setup, hold, recovery and removal tables of every point's library in session order, with the base library as reference, a tolerance of 2 ps and an empty pending list, and whether each comparison passed. The pulse-width tables are left out because their knee and the point below it follow the first width and so move between binaries. `kalvt check-unseen` judges them against fresh searches.

The columns of the point table are these:

| column | meaning |
|---|---|
| sessions | ngspice sessions with a result line at the point, follow-up folders included |
| constraint entries | `KALVT constraint` lines at the point |
| transients/constraint entry | transients of the constraint sessions at the point per constraint entry |
| clear transients/clear entry | transients of the clear arc at the point per entry of its `cell_fall` table on pin Q in the point's own library |
| table core-s | the point's share of the seconds of the cell's table sessions |

A session's seconds are the wall time of one single-thread session, its follow-up folders included, and they are shared over its points in proportion to the transients at each point. Transients per entry do not depend on the machine. Core-seconds can only be compared within one run of the script, because the two binaries then share the same machine and load.

`bench/points.sh --count RUN_FOLDER` prints the two tables for one folder that holds `build/` and `configs/ci.toml`, without building or running anything, so that the counting can be checked on the run folder of a CI run.

The script stops with a message, and prints no ratio, when a build or a run fails (a failed run stops the other), when the two sides configure different points or cells, when a seconds table is missing, garbled, lists a cell or a point count that the configuration does not give, or lacks a cell, when a session log is missing, holds no `KALVT end` line, has a result line without a point or at a point beyond its session's count, or misses one of its session's points, when a constraint session holds no result line, when a folder belongs to no session, or when a library is missing. A comparison that fails is printed with the other figures, and the script then exits non-zero. `bench/test_points.sh` runs the tests of the parsing, the counting and the report on made-up logs, seconds tables and libraries, and of the concurrent runs with a stand-in for `kalvt`.

# Shared code

The two scripts source `bench/common.sh`, which builds the base and new binaries, prepares the run folders, reads and compares the scopes of the two configurations and reads the GNU time files. The configuration and the run folder are read by `bench/run_folder.py`, which takes the parsing of the seconds table and the session logs and the sharing of a session's seconds from `bench/points_report.py`, so that the benchmarks and `reports/points.md` count alike. The two test scripts source `bench/test_common.sh` for the test harness.

## Folder layout

Both scripts read the run folders of binaries from commit d69933e on, and binaries of the earlier layout cannot be either side. A table session of a cell runs every point that builds the cell, in session order (the nominal point first, then the others in the order of the configuration). Its folder is `build/runs/CELL/SESSION/` with `deck.sp` and `ngspice.log`, and each of its result lines names its point as `point N`, the index of the point in that order. The sessions' times are in `build/runs/seconds.tsv`, with one row for each session under the header `cell`, `session`, `points` and `seconds`.

Some sessions leave follow-up folders beside their own, which the seconds table does not list and whose time is part of the session's. These are `SESSION-kneeN` and `SESSION-below` of a pulse search and `SESSION-sides` of the clear arc. The folders of the yield stage and the checks (`sensitivity-*`, `corners-*`, `POINT-unseen-*` and `POINT-fresh-*`) are no table sessions and are left out of the counts. Any other folder in a cell's folder, and any folder in `build/runs/` that is not a configured cell, stops `bench/points.sh`. The sessions of a point on a model corner other than tt would run in `build/runs/CELL-PROCESS/`, so both scripts refuse such a point.

# Profile

`bench/profile.py RUN OUTPUT [--jobs N]` shows where the ngspice time of a characterisation goes, transient by transient. RUN is the working folder of a run of `kalvt characterise`, holding `build/runs/`. Every table session of it, follow-up folders included, is run again from a copy of its deck in `OUTPUT/runs/CELL/SESSION/`, beside the kit's `.spiceinit` with `set num_threads=1` appended, as `ngspice -b deck.sp` with `PDK=ihp-sg13g2`. N sessions run at the same time (2 when not given). The report is printed and written to `OUTPUT/profile.md`, and the figures of every transient go to `OUTPUT/transients.tsv`.

The copy of a deck carries a few control lines after each `tran` line, which echo one profile line for that transient. It gives the accepted time points (the length of `time`, which holds every accepted point), the simulated time (the last value of `time`), and the points and time before the first measured edge and after the outputs have settled. The first measured edge depends on the kind of session:

| kind | folders | first measured edge |
|---|---|---|
| constraint | `setup_*`, `hold_*`, `recovery_*`, `removal_*` | the earlier of `t1` (moving edge) and `c1` (related edge) |
| pulse | `pulse-*`, with `-kneeN` and `-below` | `t1` |
| clear | `delay-clear-*`, with `-sides` | `td=` or `from=` of the transient's first edge measurement |
| delay | every other `delay-*` | as for clear |
| input | `input-*` | the start of the rise window |
| leakage | `leakage` | none, the transient only sets the state |

The outputs have settled after the last accepted point at which an output saved by the transient is farther than 1 % of the supply from its value at the end of the transient. The outputs are the nodes with a load capacitor in the bench (`q`, `q_n`), so the inputs, `vdd` and `th` never count. The supply is the one that the deck set last before the transient. The folders of the yield stage and the checks are left out, as in the benchmarks.

The seconds of a session in the seconds table include those of its follow-up folders. We share them over the session's folders in proportion to the wall times of their reruns. The report gives, per kind and over all, the sessions (folders), transients, simulated ns, accepted points, core-seconds, rerun seconds, points per ns and core-seconds per thousand points. For the session of each kind with the most core-seconds, it then gives the share of the points and of the simulated time that lies before the first edge and after settling.

The script stops with a message and writes no report when the seconds table is missing or garbled, when a folder has no seconds line or a seconds line has no folder, when a deck or log is missing, when a deck gives no supply, no saved output or no first edge for a transient, or when ngspice cannot start, exits non-zero, prints an error or runs longer than `--timeout` seconds (3600 when not given). It also stops when a transient of the rerun has no profile line, or when a rerun runs another number of transients than its original log shows or its result lines (`KALVT`) differ in any character from the original ones. The tests run with `.venv/bin/python -m pytest -q bench/test_profile.py` and need ngspice on the PATH, because one of them profiles an RC step and checks its points and settled time against the exponential.

# Push-out slopes

`bench/pushout_slopes.py RUN_FOLDER POINT` reads the constraint sessions of a run folder (`build/runs/CELL/SESSION/`, deck and log) and prints, for every constraint table at the point of that index, the entries, how many ended on the push-out line, and the least, median and largest slope there, the change of delay per ps of offset between the two ends of the last bracket, (dlo - dhi) / (hi - lo) from the result line. It lists by slews every entry whose slope is below 0.2, where 0.1 ps of delay is worth more than 0.5 ps of the constraint. Kept-output checks (removal, latch hold) have no delays and say so. It fails on a missing log or deck, a result line without the two delays, a garbled number or an empty bracket. `bench/test_pushout_slopes.py` holds its tests.
