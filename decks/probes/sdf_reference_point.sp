dfrbp_1 CLK to Q delay at the table middle and at a light shift-register load

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param slew=0.3294n load=64.8f
.param ramp={slew/0.6}
.temp 25

* SUPPLY
Vsupply vdd 0 1.2

* INPUTS
Vreset reset_b 0 PWL(0 0 0.5n 0 {0.5n+ramp} 1.2)
Vd d 0 PWL(0 1.2 4.5n 1.2 {4.5n+ramp} 0)
Vclk clk 0 PWL(0 0 1.5n 0 {1.5n+ramp} 1.2 3.5n 1.2 {3.5n+ramp} 0 5.5n 0 {5.5n+ramp} 1.2)

Xdut q qn clk d reset_b vdd 0 sg13g2_dfrbp_1
Cq q 0 {load}
Cqn qn 0 {load}

.option method=gear reltol=1e-3

.control
echo "point slew_ns load_pf rise_ps fall_ps" > sdf_reference_point.txt
set slews = ( 0.3294n 0.0966n )
set loads = ( 64.8f 3f )
set names = ( middle light )
let k = 1
repeat 2
  set s = $slews[$&k]
  set c = $loads[$&k]
  set n = $names[$&k]
  alterparam slew = $s
  alterparam load = $c
  reset
  tran 1p 7.5n 0 5p
  meas tran trise trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
  meas tran tfall trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=1
  let rps = trise*1e12
  let fps = tfall*1e12
  echo "$n $s $c $&rps $&fps" >> sdf_reference_point.txt
  destroy all
  let k = k + 1
end
quit
.endc
.end
