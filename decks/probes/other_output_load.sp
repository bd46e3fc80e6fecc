dfrbp_1 Q and Q_N timing and clock energy with and without a load on the other output

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.temp 25

* SUPPLY
Vsupply vdd 0 1.2

* INPUTS
Vreset reset_b 0 pwl(0 0 1 0)
Vd d 0 pwl(0 0 1 0)
Vclk clk 0 pwl(0 0 1 0)

Xdut q qn clk d reset_b vdd 0 sg13g2_dfrbp_1
Cq q 0 0
Cqn qn 0 0

.option method=gear reltol=1e-4

.control
let ramp = 0.3294e-9/0.6
let t1 = 2e-9

* RUNS
* A zero capacitor stamps nothing into the matrix, so it stands for an open output.
set names = ( open q qn both q qn both q qn both )
set qloads = ( 0 1f 0 1f 64.8f 0 64.8f 300f 0 300f )
set qnloads = ( 0 0 1f 1f 0 64.8f 64.8f 0 300f 300f )

echo "case q_pf qn_pf q_rise_ps q_rise_tr_ps q_fall_ps q_fall_tr_ps qn_fall_ps qn_fall_tr_ps qn_rise_ps qn_rise_tr_ps e1_fj e2_fj int1_fj int2_fj" > other_output_load.txt
let k = 1
repeat 10
  set n = $names[$&k]
  let cq = $qloads[$&k]
  let cqn = $qnloads[$&k]
  alter cq = $&cq
  alter cqn = $&cqn

  * EDGE TIMES
  * The clock falls only after the first energy window has closed.
  let w = 3e-9 + 2e4*cq
  if cqn > cq
    let w = 3e-9 + 2e4*cqn
  end
  let r1 = 0.5e-9 + ramp
  let t1end = t1 + w
  let c1 = t1 + ramp
  let c2 = t1end + 0.5e-9
  let c3 = c2 + ramp
  let d1 = c3 + 1e-9
  let d2 = d1 + ramp
  let t2 = d2 + 2e-9
  let c4 = t2 + ramp
  let t2end = t2 + w
  let stop = t2end + 1e-12
  alter @vreset[pwl] = [ 0 0 0.5e-9 0 $&r1 1.2 ]
  alter @vd[pwl] = [ 0 1.2 $&d1 1.2 $&d2 0 ]
  alter @vclk[pwl] = [ 0 0 $&t1 0 $&c1 1.2 $&c2 1.2 $&c3 0 $&t2 0 $&c4 1.2 ]
  tran 1p $&stop 0 1p

  * STORE A ONE
  meas tran dqr trig v(clk) val=0.6 rise=1 td=$&t1 targ v(q) val=0.6 rise=1 td=$&t1
  meas tran sqr trig v(q) val=0.24 rise=1 td=$&t1 targ v(q) val=0.96 rise=1 td=$&t1
  meas tran dnf trig v(clk) val=0.6 rise=1 td=$&t1 targ v(qn) val=0.6 fall=1 td=$&t1
  meas tran snf trig v(qn) val=0.96 fall=1 td=$&t1 targ v(qn) val=0.24 fall=1 td=$&t1
  meas tran q1 integ i(vsupply) from=$&t1 to=$&t1end

  * STORE A ZERO
  meas tran dqf trig v(clk) val=0.6 rise=1 td=$&t2 targ v(q) val=0.6 fall=1 td=$&t2
  meas tran sqf trig v(q) val=0.96 fall=1 td=$&t2 targ v(q) val=0.24 fall=1 td=$&t2
  meas tran dnr trig v(clk) val=0.6 rise=1 td=$&t2 targ v(qn) val=0.6 rise=1 td=$&t2
  meas tran snr trig v(qn) val=0.24 rise=1 td=$&t2 targ v(qn) val=0.96 rise=1 td=$&t2
  meas tran q2 integ i(vsupply) from=$&t2 to=$&t2end

  * FIGURES
  * The supply current is negative while the source delivers charge. Leakage is left in.
  let cqpf = cq*1e12
  let cqnpf = cqn*1e12
  let a1 = dqr*1e12
  let a2 = sqr*1e12
  let a3 = dqf*1e12
  let a4 = sqf*1e12
  let b1 = dnf*1e12
  let b2 = snf*1e12
  let b3 = dnr*1e12
  let b4 = snr*1e12
  let e1 = -1.2*q1*1e15
  let e2 = -1.2*q2*1e15
  let i1 = e1 - cq*1.44*1e15
  let i2 = e2 - cqn*1.44*1e15
  echo "$n $&cqpf $&cqnpf $&a1 $&a2 $&a3 $&a4 $&b1 $&b2 $&b3 $&b4 $&e1 $&e2 $&i1 $&i2" >> other_output_load.txt
  destroy all
  let k = k + 1
end
quit
.endc
.end
