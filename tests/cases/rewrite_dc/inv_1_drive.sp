sg13g2_inv_1 saturation drive of both devices
.lib cornerMOSlv.lib mos_tt
.include {{ netlist }}

Vvdd VDD 0 1.2
Vvss VSS 0 0
Vn YN 0 1.2
Vp YP 0 0
X1 YN VDD VDD VSS sg13g2_inv_1
X2 YP VSS VDD VSS sg13g2_inv_1

.control
op
print i(vn) i(vp)
.endc
.end
