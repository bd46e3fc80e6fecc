# Search benchmark

`bench/searches.sh [BASE]` compares the cost of the constraint and pulse-width searches of two builds of `kalvt` on the same machine. It builds BASE (commit `cfd04d2` when none is given) in a git worktree under `build/bench/` and the working tree with `cargo build --release`, each into its own target folder. Each binary then runs `kalvt characterise --config configs/ci.toml --session KIND` for setup, hold, recovery, removal and pulse in turn, from its own empty folder (`build/bench/base`, `build/bench/new`) and so with an empty cache. The CPU time of every invocation is taken with GNU time and includes the ngspice processes. `KALVT_JOBS` is passed through unchanged, and `bench/test_searches.sh` runs the tests of the log parsing and the tables.

The cost table gives, for each kind and binary, the sessions, the points (result lines of a search), the transients (`Initial Transient Solution` lines of ngspice) and the core-seconds. Transients per point do not depend on the machine, while core-seconds can only be compared within one run of the script. The last line is the ratio of the core-seconds of the new binary to those of the base binary over all kinds. Above the table, the spread of the relaxed clock-to-output delay over the constrained slews of one related slew is listed for every constraint session of the base run, so that we can judge whether the relaxed delay can be shared across the constrained slews. The script stops with a message, and prints no ratio, when a build or a run fails, a session log is missing, garbled or holds no point, or the two binaries measured a session with a different number of points. The knee of a pulse search settles in as many steps as its widths need, so a knee session run by one binary alone is listed and counted rather than refused.

# Whole-scope benchmark

`bench/points.sh [BASE]` compares two builds of `kalvt` over the whole CI scope, both points of `configs/ci.toml` and both cells. BASE (commit `e27ff45` when none is given) is built in a git worktree under `build/bench/points/`, and the working tree is built beside it, each with `cargo build --release` into its own target folder. Each binary then runs `kalvt characterise --config configs/ci.toml` once, from its own empty folder (`build/bench/points/base`, `build/bench/points/new`) that holds a copy of the `configs/` of its own source, because the variation input is read relative to the working folder. `PDK_ROOT` is taken from the environment.

The two binaries run at the same time, each with `KALVT_JOBS` set to half of `BENCH_CORES` (the number of cores when unset, at least one job). They therefore share the machine under the same load, and neither is favoured by running alone. GNU time records the user and system time of each whole invocation, ngspice included.

The report is printed and also written to `build/bench/points/report.txt`. It contains:

- a table with one row for each point, cell and binary, giving the ngspice sessions, the constraint entries (`KALVT constraint` lines), the transients per constraint entry, the transients of the clear arc per entry of its table, and the table core-seconds,
- the ratio of the new binary's table core-seconds to the base binary's for each point and for both points together,
- the GNU time of each binary and the ratio of the two,
- the output of `compare-tables` on the setup, hold, recovery and removal tables of the yield libraries and then of the nominal libraries, with the base library as reference, a tolerance of 2 ps and an empty pending list, and whether each comparison passed. The pulse-width tables are left out because their knee and the point below it follow the first width and so move between binaries; `kalvt check-unseen` judges them against fresh searches.

The table core-seconds of a cell are the sum of its sessions in `build/runs/POINT-seconds.tsv`, each the wall time of one single-thread session. Every folder of a pulse search is counted as pulse, including the `-kneeN` and `-below` folders that the seconds table does not list. Every folder whose name starts with `POINT-delay-clear-` belongs to the clear arc, so a clear arc split into two sessions is counted whole. The entries of the clear arc are read from `index_1` and `index_2` of the `cell_fall` table of its arc on pin Q in the binary's own library. The sensitivity and corner folders of the yield stage are counted only in the GNU time.

Transients per entry do not depend on the machine. Core-seconds can only be compared within one run of the script, because the two binaries then share the same machine and load.

The script stops with a message, and prints no ratio, when a build or a run fails (a failed run stops the other), when a seconds table is missing, garbled or lacks a cell, when a session log is missing or holds no `KALVT end` line, when a constraint session holds no result line, or when a library is missing. A comparison that fails is printed with the other figures, and the script then exits non-zero. `bench/test_points.sh` runs the tests of the parsing, the counting and the report on made-up logs, seconds tables and libraries, and of the concurrent runs with a stand-in for `kalvt`.

# Shared code

The two scripts source `bench/common.sh`, which builds the base and new binaries and reads the GNU time files, and the two test scripts source `bench/test_common.sh` for the test harness.

## Folder layout

Both scripts read the run folders of binaries up to commit c32f50d, which ran one session a point in `build/runs/CELL/POINT-SESSION/` and timed them in `build/runs/POINT-seconds.tsv`. From commit d69933e on, a session runs every point in `build/runs/CELL/SESSION/`, its result lines carry the point, and the times are in `build/runs/seconds.tsv`, so neither script can yet take such a binary as either side. `bench/points_report.py` reads the new layout: it shares each session's seconds over its points by the transients that precede each point's result lines, and writes `reports/points.md`.
