# Search benchmark

`bench/searches.sh [BASE]` compares the cost of the constraint and pulse-width searches of two builds of `kalvt` on the same machine. It builds BASE (commit `cfd04d2` when none is given) in a git worktree under `build/bench/` and the working tree with `cargo build --release`, each into its own target folder. Each binary then runs `kalvt characterise --config configs/ci.toml --session KIND` for setup, hold, recovery, removal and pulse in turn, from its own empty folder (`build/bench/base`, `build/bench/new`) and so with an empty cache. The CPU time of every invocation is taken with GNU time and includes the ngspice processes. `KALVT_JOBS` is passed through unchanged, and `bench/test_searches.sh` runs the tests of the log parsing and the tables.

The cost table gives, for each kind and binary, the sessions, the points (result lines of a search), the transients (`Initial Transient Solution` lines of ngspice) and the core-seconds. Transients per point do not depend on the machine, while core-seconds can only be compared within one run of the script. The last line is the ratio of the core-seconds of the new binary to those of the base binary over all kinds. Above the table, the spread of the relaxed clock-to-output delay over the constrained slews of one related slew is listed for every constraint session of the base run, so that we can judge whether the relaxed delay can be shared across the constrained slews. The script stops with a message, and prints no ratio, when a build or a run fails, a session log is missing, garbled or holds no point, or the two binaries measured a session with a different number of points. The knee of a pulse search settles in as many steps as its widths need, so a knee session run by one binary alone is listed and counted rather than refused.
