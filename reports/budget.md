# CI budget

All figures are from the `.ci/run` run of commit 95c31ef on a clean clone with an empty HOME, limited to two cores (`taskset -c 0,1`). The run passed all six stages in 1799 s, against the limit of 50 minutes (3000 s).

| stage | seconds |
|---|---|
| install_packages, check_tools | 0 |
| unit_tests (`make test`: cargo build and every test, the ngspice ones included) | 175 |
| build_library (`make ci-library`: both cells at the nominal point) | 1598 |
| run_signoff | 26 |

## Characterisation

The sessions took 2926 s of core time in all (from `build/runs/nominal_1p20V_25C-seconds.tsv`), 2304 s for sg13g2_dfrbp_1 and 622 s for sg13g2_dlhq_1, so two cores were busy for 91 % of the 1598 s. Each rayon task is one session and the constraint sessions start first. A run of the previous commit, where rayon ran whole slices of the session list on one thread, left one core idle for the last 28 minutes and took 2419 s.

| session kind | sg13g2_dfrbp_1 | sg13g2_dlhq_1 |
|---|---|---|
| constraints (7 by 7 points, 13 transients each) | 1911 s in 6 sessions | 542 s in 4 sessions |
| delay arcs (7 by 8 points, slowest of 4 side states for the clear arc) | 209 s in 2 sessions | 51 s in 2 sessions |
| pulse widths (9 points) | 148 s in 3 sessions | 24 s in 1 session |
| input pins and leakage | 37 s in 4 sessions | 6 s in 3 sessions |

A constraint session of sg13g2_dfrbp_1 runs 49 bisections of 13 transients, about 0.50 s a transient. Constraints are 84 % of the work. The plan's estimate of 8 to 10 minutes for sg13g2_dfrbp_1 at one point compares with 38 minutes measured here, mostly because of the 7 by 7 constraint grids and a 1 ps resolution.

## Outlook

The CI scope of the plan adds the yield corner at 1.20 V, 25 C for both cells and two 1.32 V corners for sg13g2_dfrbp_1, about three times this build's work, which would not fit two cores in 50 minutes. The neighbour start of the plan (a ±100 ps bracket from the previous point, about 10 transients instead of 13) and a coarser resolution where the unseen-point check allows are the first savings to build with those corners.
