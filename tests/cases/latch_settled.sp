* sg13g2_dlhq_1 data to output from a settled open latch
.lib cornerMOSlv.lib mos_tt
.include NETLIST

vvdd vdd 0 1.2
vgate gate 0 1.2
vd d 0 pwl(0 START 14n START 'TIME_END' FINISH)
x1 q d gate vdd 0 sg13g2_dlhq_1
cq q 0 LOAD

.option method=gear reltol=1e-3
.control
set num_threads=1
alterparam sg13g2_dlhq_1 dl = 0
alterparam sg13g2_dlhq_1 dvt = 0
reset
tran STEP 17n 0 STEP
meas tran tin when v(d)=0.6 EDGE=1
meas tran tq when v(q)=0.6 EDGE=1
let delay = (tq - tin) * 1e9
echo KALVT settled delay $&delay
.endc
.end
