# Unseen points held to the 5 ps bound of the unseen-point check, each a constraint table of a
# committed library against a fresh full-bracket search at the library's own point and setting
# (tests/unseen_rows.rs). `make unseen-rows-library` writes the library of the 1.08 V, -40 C rows.
# A row with `miss` is a listed miss: the test prints it and does not fail on it.

# a slow D edge against a fast clock, the middle constrained interval and the first related one
[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbpq_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 0.546621
related_slew = 0.066035
miss = "table 7.737 ps above a fresh search on the 7 x 7 grid"

[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbp_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
constrained_slew = 0.546621
related_slew = 0.066035
miss = "table 5.269 ps above a fresh search on the 7 x 7 grid"

# a slow D edge in the dip of the hold along the CLK axis, on the last constrained slew
[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbp_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 2.5074
related_slew = 0.502953
miss = "table 19.533 ps above a fresh search on the 7 x 7 grid"

[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbpq_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 2.5074
related_slew = 0.421058
