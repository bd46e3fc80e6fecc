* one whole clock cycle of sg13g2_dfrbp_1: supply energy over both output edges and the quiet edges between
.lib cornerMOSlv.lib mos_tt
.include {{ netlist }}

* SUPPLY AND INPUTS
* clear until 0.2 ns, D up at 0.6 ns, then CLK up (Q rises), CLK down, D down, CLK up (Q falls), CLK down, D up
vvdd vdd 0 1.2
vreset_b reset_b 0 pwl(0 0 0.2n 0 0.22n 1.2)
vd d 0 pwl(0 0 0.6n 0 0.62n 1.2 {{ d_fall }} 1.2 {{ d_fall_end }} 0 {{ d_rise }} 0 {{ d_rise_end }} 1.2)
vclk clk 0 pwl(0 0 {{ c1 }} 0 {{ c1e }} 1.2 {{ c2 }} 1.2 {{ c2e }} 0 {{ c3 }} 0 {{ c3e }} 1.2 {{ c4 }} 1.2 {{ c4e }} 0)

* CELL AND LOADS
x1 q q_n clk d reset_b vdd 0 sg13g2_dfrbp_1
cq q 0 {{ load }}
cq_n q_n 0 {{ load }}

* THERMOMETER
ith 0 th dc 1e-3
rth th 0 1e3 tc1=0.01

.option method=gear reltol=1e-3
.control
option temp = 25
save v(q) v(q_n) v(vdd) v(th) i(vvdd)
tran 2e-12 {{ stop }} 0 2e-12
meas tran vs find v(vdd) at={{ start }}
meas tran th find v(th) at={{ start }}
meas tran qe integ i(vvdd) from={{ start }} to={{ stop }}
meas tran q1 find v(q) at={{ c2 }}
meas tran q2 find v(q) at={{ c4 }}
echo KALVT cycle setting 0 point 0 run 0 vdd $&vs th $&th qe $&qe q1 $&q1 q2 $&q2
echo KALVT end
.endc
.end
