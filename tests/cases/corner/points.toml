[library]
header = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
cells = ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]
prefix = "corner_check"

[grid]
constrained_points = 7
related_points = 7
pulse_points = 8
input_slew = 0.0966
added_loads = [0.006, 0.0122]
added_constrained = [0.066035, 0.248159, 0.546621, 0.961422]
added_related = [0.066035, 0.191721, 0.248159, 0.311868, 0.461099, 0.546621, 0.639414]

[yield]
variation = "configs/variation/sg13g2_paper_split.toml"
quadrature = ["sg13g2_dfrbp_1", "CLK"]

[[point]]
name = "nominal_1p20V_25C"
process = "tt"
vdd = 1.2
temperature = 25
dl = 0.0
dvt = 0.0

[[point]]
name = "yield_1p20V_25C"
process = "tt"
vdd = 1.2
temperature = 25
setting = "yield"

[[point]]
name = "yield_1p32V_m40C"
process = "tt"
vdd = 1.32
temperature = -40
setting = "yield"
cells = ["sg13g2_dfrbp_1"]

[[point]]
name = "yield_1p32V_125C"
process = "tt"
vdd = 1.32
temperature = 125
setting = "yield"
cells = ["sg13g2_dfrbp_1"]
