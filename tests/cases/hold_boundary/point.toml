# The yield point of 1.08 V, -40 C as a fixed point, with the setting that
# `kalvt sensitivity --config configs/main.toml --point yield_1p08V_m40C` found there
# (k 2.7330, dl 9.468 nm, dvt 79.009 mV).

[library]
header = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
cells = ["sg13g2_dfrbp_1"]
prefix = "kalvt_sg13g2_seq"

[grid]
constrained_points = 7
related_points = 7
pulse_points = 8
input_slew = 0.0966
added_loads = [0.006, 0.0122]
added_constrained = [0.066035, 0.248159, 0.546621, 0.961422]
added_related = [0.066035, 0.191721, 0.248159, 0.311868, 0.461099, 0.546621, 0.639414]

[[point]]
name = "yield_1p08V_m40C"
process = "tt"
vdd = 1.08
temperature = -40
dl = 9.46751130627103e-09
dvt = 0.07900855464467656
bracket = 2.0
