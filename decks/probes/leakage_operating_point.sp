* sg13g2_dfrbp_1 and sg13g2_dlhq_1 leakage: 10 us hold average against an operating point preset from the hold's end
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

* PRESETS
.param flipflop_q = 0 flipflop_q_n = 0 flipflop_db = 0 flipflop_clkneg = 0 flipflop_clkpos = 0
+ flipflop_net1 = 0 flipflop_net2 = 0 flipflop_net3 = 0 flipflop_net4 = 0 flipflop_net5 = 0 flipflop_net6 = 0
+ flipflop_net7 = 0 flipflop_net8 = 0 flipflop_net9 = 0 flipflop_net10 = 0 flipflop_net11 = 0 flipflop_net12 = 0
.param latch_q = 0 latch_db = 0 latch_gate_b = 0 latch_gate_bb = 0 latch_qint = 0 latch_qint_b = 0
+ latch_net4 = 0 latch_net7 = 0 latch_net8 = 0 latch_net9 = 0
.nodeset v(q)={flipflop_q} v(q_n)={flipflop_q_n} v(xflipflop.db)={flipflop_db}
+ v(xflipflop.clkneg)={flipflop_clkneg} v(xflipflop.clkpos)={flipflop_clkpos}
+ v(xflipflop.net1)={flipflop_net1} v(xflipflop.net2)={flipflop_net2} v(xflipflop.net3)={flipflop_net3}
+ v(xflipflop.net4)={flipflop_net4} v(xflipflop.net5)={flipflop_net5} v(xflipflop.net6)={flipflop_net6}
+ v(xflipflop.net7)={flipflop_net7} v(xflipflop.net8)={flipflop_net8} v(xflipflop.net9)={flipflop_net9}
+ v(xflipflop.net10)={flipflop_net10} v(xflipflop.net11)={flipflop_net11} v(xflipflop.net12)={flipflop_net12}
.nodeset v(latch_q)={latch_q} v(xlatch.db)={latch_db} v(xlatch.gate_b)={latch_gate_b}
+ v(xlatch.gate_bb)={latch_gate_bb} v(xlatch.qint)={latch_qint} v(xlatch.qint_b)={latch_qint_b}
+ v(xlatch.net4)={latch_net4} v(xlatch.net7)={latch_net7} v(xlatch.net8)={latch_net8} v(xlatch.net9)={latch_net9}

* SUPPLIES AND INPUTS
vvdd vdd 0 1.2
vvdd_latch vdd_latch 0 1.2
vclk clk 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)
vreset_b reset_b 0 pwl(0 0 1 0)
vlatch_d latch_d 0 pwl(0 0 1 0)
vgate gate 0 pwl(0 0 1 0)

* CELLS AND LOADS
xflipflop q q_n clk d reset_b vdd 0 sg13g2_dfrbp_1
xlatch latch_q latch_d gate vdd_latch 0 sg13g2_dlhq_1
cq q 0 1e-15
cq_n q_n 0 1e-15
clatch_q latch_q 0 1e-15

* THERMOMETER
ith 0 th dc 1e-3
rth th 0 1e3 tc1=0.01

.option method=gear reltol=1e-3 abstol=1e-15
.control
foreach supply 1.2 1.32
foreach temperature -40 25 125
alter vvdd dc = $supply
alter vvdd_latch dc = $supply
option temp = $temperature

* FLIP-FLOP
foreach state 0 1 2 3 4 5 6 7 8 9 10 11
  * STATE SEQUENCES
  if $state = 0
    * !CLK&!D&!RESET_B&!Q&Q_N
    alter @vclk[pwl] = [ 0 0 ]
    alter @vd[pwl] = [ 0 0 ]
    alter @vreset_b[pwl] = [ 0 0 2e-10 0 2.2e-10 $supply 4e-10 $supply 4.2e-10 0 ]
    let ready = 6e-10
  end
  if $state = 1
    * !CLK&D&!RESET_B&!Q&Q_N
    alter @vclk[pwl] = [ 0 0 ]
    alter @vd[pwl] = [ 0 0 4e-10 0 4.2e-10 $supply ]
    alter @vreset_b[pwl] = [ 0 0 2e-10 0 2.2e-10 $supply 6e-10 $supply 6.2e-10 0 ]
    let ready = 8e-10
  end
  if $state = 2
    * CLK&!D&!RESET_B&!Q&Q_N
    alter @vclk[pwl] = [ 0 0 4e-10 0 4.2e-10 $supply ]
    alter @vd[pwl] = [ 0 0 ]
    alter @vreset_b[pwl] = [ 0 0 2e-10 0 2.2e-10 $supply 6e-10 $supply 6.2e-10 0 ]
    let ready = 8e-10
  end
  if $state = 3
    * CLK&D&!RESET_B&!Q&Q_N
    alter @vclk[pwl] = [ 0 0 4e-10 0 4.2e-10 $supply ]
    alter @vd[pwl] = [ 0 0 6e-10 0 6.2e-10 $supply ]
    alter @vreset_b[pwl] = [ 0 0 2e-10 0 2.2e-10 $supply 8e-10 $supply 8.2e-10 0 ]
    let ready = 1e-9
  end
  if $state = 4
    * !CLK&!D&RESET_B&Q&!Q_N
    alter @vclk[pwl] = [ 0 0 6e-10 0 6.2e-10 $supply 1e-9 $supply 1.02e-9 0 ]
    alter @vd[pwl] = [ 0 0 4e-10 0 4.2e-10 $supply 1.2e-9 $supply 1.22e-9 0 ]
    alter @vreset_b[pwl] = [ 0 0 2e-10 0 2.2e-10 $supply ]
    let ready = 1.4e-9
  end
  if $state = 5
    * !CLK&!D&RESET_B&!Q&Q_N
    alter @vclk[pwl] = [ 0 0 ]
    alter @vd[pwl] = [ 0 0 ]
    alter @vreset_b[pwl] = [ 0 0 2e-10 0 2.2e-10 $supply ]
    let ready = 4e-10
  end
  if $state = 6
    * !CLK&D&RESET_B&Q&!Q_N
    alter @vclk[pwl] = [ 0 0 6e-10 0 6.2e-10 $supply 1e-9 $supply 1.02e-9 0 ]
    alter @vd[pwl] = [ 0 0 4e-10 0 4.2e-10 $supply ]
    alter @vreset_b[pwl] = [ 0 0 2e-10 0 2.2e-10 $supply ]
    let ready = 1.2e-9
  end
  if $state = 7
    * !CLK&D&RESET_B&!Q&Q_N
    alter @vclk[pwl] = [ 0 0 ]
    alter @vd[pwl] = [ 0 0 4e-10 0 4.2e-10 $supply ]
    alter @vreset_b[pwl] = [ 0 0 2e-10 0 2.2e-10 $supply ]
    let ready = 6e-10
  end
  if $state = 8
    * CLK&!D&RESET_B&Q&!Q_N
    alter @vclk[pwl] = [ 0 0 6e-10 0 6.2e-10 $supply 1e-9 $supply 1.02e-9 0 1.2e-9 0 1.22e-9 $supply ]
    alter @vd[pwl] = [ 0 0 4e-10 0 4.2e-10 $supply 1.4e-9 $supply 1.42e-9 0 ]
    alter @vreset_b[pwl] = [ 0 0 2e-10 0 2.2e-10 $supply ]
    let ready = 1.6e-9
  end
  if $state = 9
    * CLK&!D&RESET_B&!Q&Q_N
    alter @vclk[pwl] = [ 0 0 4e-10 0 4.2e-10 $supply ]
    alter @vd[pwl] = [ 0 0 ]
    alter @vreset_b[pwl] = [ 0 0 2e-10 0 2.2e-10 $supply ]
    let ready = 6e-10
  end
  if $state = 10
    * CLK&D&RESET_B&Q&!Q_N
    alter @vclk[pwl] = [ 0 0 6e-10 0 6.2e-10 $supply 1e-9 $supply 1.02e-9 0 1.2e-9 0 1.22e-9 $supply ]
    alter @vd[pwl] = [ 0 0 4e-10 0 4.2e-10 $supply ]
    alter @vreset_b[pwl] = [ 0 0 2e-10 0 2.2e-10 $supply ]
    let ready = 1.4e-9
  end
  if $state = 11
    * CLK&D&RESET_B&!Q&Q_N
    alter @vclk[pwl] = [ 0 0 4e-10 0 4.2e-10 $supply ]
    alter @vd[pwl] = [ 0 0 6e-10 0 6.2e-10 $supply ]
    alter @vreset_b[pwl] = [ 0 0 2e-10 0 2.2e-10 $supply ]
    let ready = 8e-10
  end

  let stop = ready + 10e-6
  let finish = stop + 5e-9
  let from = stop - 2e-6
  * 10 us hold
  tran 5n $&finish 0 5n
  meas tran hold avg i(vvdd) from=$&from to=$&stop
  set transient = $curplot
  let last = length(time) - 1
  let clk_end = v(clk)[last]
  let d_end = v(d)[last]
  let reset_b_end = v(reset_b)[last]
  let end_q = v(q)[last]
  let end_q_n = v(q_n)[last]
  * alterparam drops the name of a parameter whose value starts with a minus sign, hence the leading zero.
  alterparam flipflop_q = 0$&end_q
  alterparam flipflop_q_n = 0$&end_q_n
  foreach node db clkneg clkpos net1 net2 net3 net4 net5 net6 net7 net8 net9 net10 net11 net12
    let value = v(xflipflop.$node)[last]
    let end_$node = value
    alterparam flipflop_$node = 0$&value
  end

  * Nodesets are read when the circuit is built, so reset is what loads the new presets. It also puts back
  * the deck's supply, 27 C and the time-zero inputs, and an operating point reads a PWL source at time zero.
  reset
  alter vvdd dc = $supply
  alter vvdd_latch dc = $supply
  option temp = $temperature
  alter @vclk[pwl] = [ 0 $&clk_end ]
  alter @vd[pwl] = [ 0 $&d_end ]
  alter @vreset_b[pwl] = [ 0 $&reset_b_end ]
  op

  * HOLD AGAINST OPERATING POINT
  let held = -{$transient}.hold * $supply * 1e12
  let operating = -i(vvdd) * $supply * 1e12
  let excess = 100 * (held - operating) / operating
  let hold_q = {$transient}.end_q
  let hold_q_n = {$transient}.end_q_n
  let found_q = v(q)
  let found_q_n = v(q_n)
  let gap = max(abs(found_q - hold_q), abs(found_q_n - hold_q_n))
  * widest departure
  set widest = q
  foreach node db clkneg clkpos net1 net2 net3 net4 net5 net6 net7 net8 net9 net10 net11 net12
    let step = abs(v(xflipflop.$node) - {$transient}.end_$node)
    if step > gap
      let gap = step
      set widest = $node
    end
  end
  * master and slave pairs
  let storage_gap = 0
  foreach node net2 net4 net5 net6
    let storage_gap = max(storage_gap, abs(v(xflipflop.$node) - {$transient}.end_$node))
  end
  let found_th = v(th)
  echo PROBE cell sg13g2_dfrbp_1 state $state supply $supply temperature $temperature hold_pw $&held op_pw $&operating excess_pct $&excess hold_q $&hold_q hold_q_n $&hold_q_n op_q $&found_q op_q_n $&found_q_n gap $&gap widest $widest storage_gap $&storage_gap th $&found_th
  destroy all
end

* LATCH
foreach state 0 1 2 3 4 5
  * STATE SEQUENCES
  if $state = 0
    * !D&!GATE&!Q
    alter @vlatch_d[pwl] = [ 0 0 ]
    alter @vgate[pwl] = [ 0 $supply 2e-10 $supply 2.2e-10 0 ]
    let ready = 4e-10
  end
  if $state = 1
    * !D&!GATE&Q
    alter @vlatch_d[pwl] = [ 0 $supply 4e-10 $supply 4.2e-10 0 ]
    alter @vgate[pwl] = [ 0 $supply 2e-10 $supply 2.2e-10 0 ]
    let ready = 6e-10
  end
  if $state = 2
    * !D&GATE&!Q
    alter @vlatch_d[pwl] = [ 0 0 ]
    alter @vgate[pwl] = [ 0 $supply ]
    let ready = 2e-10
  end
  if $state = 3
    * D&!GATE&!Q
    alter @vlatch_d[pwl] = [ 0 0 4e-10 0 4.2e-10 $supply ]
    alter @vgate[pwl] = [ 0 $supply 2e-10 $supply 2.2e-10 0 ]
    let ready = 6e-10
  end
  if $state = 4
    * D&!GATE&Q
    alter @vlatch_d[pwl] = [ 0 $supply ]
    alter @vgate[pwl] = [ 0 $supply 2e-10 $supply 2.2e-10 0 ]
    let ready = 4e-10
  end
  if $state = 5
    * D&GATE&Q
    alter @vlatch_d[pwl] = [ 0 $supply ]
    alter @vgate[pwl] = [ 0 $supply ]
    let ready = 2e-10
  end

  let stop = ready + 10e-6
  let finish = stop + 5e-9
  let from = stop - 2e-6
  * 10 us hold
  tran 5n $&finish 0 5n
  meas tran hold avg i(vvdd_latch) from=$&from to=$&stop
  set transient = $curplot
  let last = length(time) - 1
  let d_end = v(latch_d)[last]
  let gate_end = v(gate)[last]
  let end_q = v(latch_q)[last]
  alterparam latch_q = 0$&end_q
  foreach node db gate_b gate_bb qint qint_b net4 net7 net8 net9
    let value = v(xlatch.$node)[last]
    let end_$node = value
    alterparam latch_$node = 0$&value
  end

  reset
  alter vvdd dc = $supply
  alter vvdd_latch dc = $supply
  option temp = $temperature
  alter @vlatch_d[pwl] = [ 0 $&d_end ]
  alter @vgate[pwl] = [ 0 $&gate_end ]
  op

  * HOLD AGAINST OPERATING POINT
  let held = -{$transient}.hold * $supply * 1e12
  let operating = -i(vvdd_latch) * $supply * 1e12
  let excess = 100 * (held - operating) / operating
  let hold_q = {$transient}.end_q
  let found_q = v(latch_q)
  let gap = abs(found_q - hold_q)
  * widest departure
  set widest = q
  foreach node db gate_b gate_bb qint qint_b net4 net7 net8 net9
    let step = abs(v(xlatch.$node) - {$transient}.end_$node)
    if step > gap
      let gap = step
      set widest = $node
    end
  end
  * storage pair
  let storage_gap = max(abs(v(xlatch.qint) - {$transient}.end_qint), abs(v(xlatch.qint_b) - {$transient}.end_qint_b))
  let found_th = v(th)
  echo PROBE cell sg13g2_dlhq_1 state $state supply $supply temperature $temperature hold_pw $&held op_pw $&operating excess_pct $&excess hold_q $&hold_q op_q $&found_q gap $&gap widest $widest storage_gap $&storage_gap th $&found_th
  destroy all
end

end
end
.endc
.end
