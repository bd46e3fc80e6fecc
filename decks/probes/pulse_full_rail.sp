* sg13g2_dfrbp_1 CLK high pulse at 2.5074 ns slew: full-rail pulse at the table width
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

vvdd vdd 0 1.2
vrst rst 0 pwl(0 0 1n 0 1.01n 1.2)
vd d 0 1.2
vclk clk 0 pwl(0 0 1 0)
x1 q qn clk d rst vdd 0 sg13g2_dfrbp_1
cq q 0 1e-15
cqn qn 0 1e-15

.option method=gear reltol=1e-3
.control
set num_threads=1
let ramp = 2.5074e-9 / 0.6
let anchor = 3e-9 + ramp / 2
* widths at 50 %: the widest pulse of the search, the table value, and the old table value
foreach width 7.7685e-9 4.179e-9 0.614e-9
  let w = $width
  let t1 = anchor - ramp / 2
  if w >= ramp
    let t2 = t1 + ramp
    let t4 = anchor + w + ramp / 2
    let t3 = t4 - ramp
    alter @vclk[pwl] = [ 0 0 $&t1 0 $&t2 1.2 $&t3 1.2 $&t4 0 ]
  else
    let t2 = t1 + (ramp + w) / 2
    let t4 = anchor + w + ramp / 2
    let peak = 1.2 * (ramp + w) / (2 * ramp)
    alter @vclk[pwl] = [ 0 0 $&t1 0 $&t2 $&peak $&t4 0 ]
  end
  let stop = t4 + 3e-9
  let tend = t4 + 2.9e-9
  tran 10p $&stop 0 10p
  meas tran top max v(clk)
  meas tran tq when v(q)=0.6 rise=1
  meas tran qend find v(q) at=$&tend
  let delay = (tq - anchor) * 1e12
  echo PROBE width $width clk_peak $&top q_end $&qend clk_to_q_ps $&delay
  destroy all
end
.endc
.end
