# CI budget

All figures are from the `.ci/run` run of commit a34d6af on a clean clone with an empty HOME, limited to two cores (`taskset -c 0,1`). The run passed all six stages in 2654 s, against the limit of 50 minutes (3000 s).

| stage | seconds |
|---|---|
| install_packages (with the venv for scipy and pytest), check_tools | 17 |
| unit_tests (`make test`: cargo build, every cargo test with the ngspice ones, and the pytest suite) | 362 |
| build_library (`make ci-library`: both cells at the nominal point) | 2201 |
| run_signoff (with the χ² fault's copy, build and test) | 74 |

## Characterisation

The sessions took 3981 s of core time in all (from `build/runs/nominal_1p20V_25C-seconds.tsv`), 3078 s for sg13g2_dfrbp_1 and 903 s for sg13g2_dlhq_1.

| session kind | sg13g2_dfrbp_1 | sg13g2_dlhq_1 |
|---|---|---|
| constraints (7 by 7 points, 13 transients each) | 2635 s in 6 sessions | 791 s in 4 sessions |
| delay arcs (7 by 8 points; slowest of 4 side states for the clear arc, one transient per edge for the open latch) | 279 s in 2 sessions | 88 s in 2 sessions |
| pulse widths (9 points) | 102 s in 3 sessions | 15 s in 1 session |
| input pins and leakage | 62 s in 4 sessions | 9 s in 3 sessions |

The constraint decks are the same as in the run of commit 95c31ef, whose constraint sessions took 1911 s and 542 s. The same transients took 38 % and 46 % longer in this run, so the core-seconds vary between machines and runs of one kind. The count of transients does not vary: a constraint session of sg13g2_dfrbp_1 runs 49 bisections of 13 transients. Constraints are 86 % of the work.

## Outlook

The CI scope of the plan adds the yield corner at 1.20 V, 25 C for both cells and two 1.32 V corners for sg13g2_dfrbp_1, about three times this build's work, which would not fit two cores in 50 minutes. The cheaper searches of the next issue (a bracket centred on the neighbouring point, ends run only where the search reaches them, one relaxed run per related slew) come before those corners.
