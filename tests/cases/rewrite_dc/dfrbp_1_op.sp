sg13g2_dfrbp_1 gate source sign at the operating point
.lib cornerMOSlv.lib mos_tt
.include {{ netlist }}

Vvdd VDD 0 1.2
Vvss VSS 0 0
Vclk CLK 0 0
Vd D 0 1.2
Vreset RESET_B 0 1.2
X1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1

.control
op
print {{ nodes }}
.endc
.end
