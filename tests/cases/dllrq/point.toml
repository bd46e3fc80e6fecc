# The nominal point of 1.20 V, 25 C for the low-enable latch alone.

[library]
header = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
cells = ["sg13g2_dllrq_1"]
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
name = "nominal_1p20V_25C"
process = "tt"
vdd = 1.2
temperature = 25
dl = 0.0
dvt = 0.0
