* sg13g2_dlhq_1 D to Q fall after D has been high for a hold, and from an operating point
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

vvdd vdd 0 1.2
vgate gate 0 1.2
vd d 0 pwl(0 0 1 0)
x1 q d gate vdd 0 sg13g2_dlhq_1
cq q 0 1e-15

.option method=gear reltol=1e-3
.control
set num_threads=1
foreach hold 0.3n 0.6n 1n 2n 3n 5n 8n 14n 30n
  let tr = 0.0186e-9 / 0.6
  let t1 = 1e-9
  let t2 = t1 + tr
  let t3 = t2 + $hold
  let t4 = t3 + tr
  let stop = t4 + 2e-9
  alter @vd[pwl] = [ 0 0 $&t1 0 $&t2 1.2 $&t3 1.2 $&t4 0 ]
  tran 1p $&stop 0 1p
  meas tran tin when v(d)=0.6 fall=1
  meas tran tq when v(q)=0.6 fall=1
  meas tran n7 find v(x1.net7) at=$&t3
  meas tran n4 find v(x1.net4) at=$&t3
  meas tran n8 find v(x1.net8) at=$&t3
  meas tran n9 find v(x1.net9) at=$&t3
  let d = (tq - tin) * 1e12
  echo PROBE hold $hold fall_ps $&d net7 $&n7 net4 $&n4 net8 $&n8 net9 $&n9
  destroy all
end
let tr = 0.0186e-9 / 0.6
let t3 = 1e-9
let t4 = t3 + tr
let stop = t4 + 2e-9
alter @vd[pwl] = [ 0 1.2 $&t3 1.2 $&t4 0 ]
tran 1p $&stop 0 1p
meas tran tin when v(d)=0.6 fall=1
meas tran tq when v(q)=0.6 fall=1
meas tran n7 find v(x1.net7) at=$&t3
meas tran n9 find v(x1.net9) at=$&t3
let d = (tq - tin) * 1e12
echo PROBE operating point fall_ps $&d net7 $&n7 net9 $&n9
.endc
.end
