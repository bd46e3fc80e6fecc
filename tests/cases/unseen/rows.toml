# Unseen points held to the 5 ps bound of the unseen-point check, each a constraint table of a
# committed library against a fresh full-bracket search at the library's own point and setting
# (tests/unseen_rows.rs). `make unseen-rows-library` writes the library of the 1.08 V, -40 C rows.
# A row with `miss` is a listed miss: the test prints it and does not fail on it.

# a slow D edge against a fast clock, at the middles in √slew of the 7 x 7 grid's middle constrained
# interval and first related one; both slews are entries of the main job's 13 x 14 index
[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbpq_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 0.546621
related_slew = 0.066035

[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbp_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
constrained_slew = 0.546621
related_slew = 0.066035

# a slow D edge in the dip of the hold along the CLK axis, on the last constrained slew and between
# related entries
[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbp_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 2.5074
related_slew = 0.502953

[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbpq_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 2.5074
related_slew = 0.421058

# slow D edges on the CLK intervals 0.248159 to 0.311868 ns and 0.311868 to 0.382848 ns, where the
# hold of sg13g2_dfrbpq_1 bends along both axes at 1.08 V, -40 C: first at D slews of 1.49256 and
# 2.14003 ns, the middles of the 7 x 7 grid's last two constrained intervals and entries of the
# 13 x 14 index, then at the middles of the intervals above them, where kalvt check-unseen puts its
# points of those CLK intervals
[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbpq_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 1.49256
related_slew = 0.279105

[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbpq_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 2.14003
related_slew = 0.346449

[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbpq_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
constrained_slew = 1.49256
related_slew = 0.279105

[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbpq_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
constrained_slew = 2.14003
related_slew = 0.346449

[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbpq_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 1.643521
related_slew = 0.279105

[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbpq_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
constrained_slew = 1.643521
related_slew = 0.279105

[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbpq_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
constrained_slew = 1.967259
related_slew = 0.346449

[[row]]
library = "tests/cases/unseen/yield_1p08V_m40C.lib"
cell = "sg13g2_dfrbpq_1"
pin = "D"
related = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
constrained_slew = 1.967259
related_slew = 0.346449
