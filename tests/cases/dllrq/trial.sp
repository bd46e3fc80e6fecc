* sg13g2_dllrq_1 constraint trial against the rising edge of GATE_N
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
.option method=gear reltol=1e-4 chgtol=1e-16

* SUPPLY AND INPUTS
vvdd vdd 0 1.2
vd d 0 pwl({d})
vgate gate_n 0 pwl({gate_n})
vreset reset_b 0 pwl({reset_b})

* CELL AND LOAD
x1 q d gate_n reset_b vdd 0 sg13g2_dllrq_1
cq q 0 1f

* TRIAL
* The fixed 1 ps step holds over the whole transient, from the operating point that sets the
* state to the settled output.
.control
save v(q)
tran 1p {stop} 0 1p
let vend = v(q)[length(v(q)) - 1]
meas tran vmax max v(q) from={watch} to={stop}
meas tran vmin min v(q) from={watch} to={stop}
let delay = 0
if vend - v(q)[0] > 0.6
  meas tran tcross when v(q)=0.6 rise=last
  let delay = tcross - {reference}
end
echo RESULT vend $&vend vmax $&vmax vmin $&vmin delay $&delay
.endc
.end
