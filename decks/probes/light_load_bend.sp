dfrbp_1 and dlhq_1 transition and delay across the lightest load interval

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param slew=0.0186n load=1f
.param ramp={slew/0.6}
.param edge=31p
.param t1=1.5n
.param t2={t1+ramp+1.5n}
.param td={t2+ramp+0.5n}
.param t3={t2+ramp+1.5n}
.temp 25

* SUPPLY
Vsupply vdd 0 1.2

* FLIP-FLOP INPUTS
Vreset reset_b 0 PWL(0 0 0.5n 0 {0.5n+edge} 1.2)
Vd d 0 PWL(0 1.2 {td} 1.2 {td+edge} 0)
Vclk clk 0 PWL(0 0 {t1} 0 {t1+ramp} 1.2 {t2} 1.2 {t2+ramp} 0 {t3} 0 {t3+ramp} 1.2)

* LATCH INPUTS
Vgate gate 0 PWL(0 1.2 0.3n 1.2 {0.3n+edge} 0 {t1} 0 {t1+ramp} 1.2 {t2} 1.2 {t2+ramp} 0 {t3} 0 {t3+ramp} 1.2)
Vdl dl 0 PWL(0 0 0.5n 0 {0.5n+edge} 1.2 {td} 1.2 {td+edge} 0)

* CELLS
* Q and Q_N are loaded on separate instances to leave the unmeasured output without a capacitor.
Xq q qfree clk d reset_b vdd 0 sg13g2_dfrbp_1
Xqn qnfree qn clk d reset_b vdd 0 sg13g2_dfrbp_1
Xlatch ql dl gate vdd 0 sg13g2_dlhq_1
Cq q 0 {load}
Cqn qn 0 {load}
Cql ql 0 {load}

.option method=gear reltol=1e-4

.control
set slews = ( 0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074 )

* ARCS
set cells = ( sg13g2_dfrbp_1 sg13g2_dfrbp_1 sg13g2_dfrbp_1 sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_dlhq_1 )
set related = ( CLK CLK CLK CLK GATE GATE )
set pins = ( Q Q Q_N Q_N Q Q )
set inputs = ( clk clk clk clk gate gate )
set outputs = ( q q qn qn ql ql )
set clocks = ( 1 2 1 2 1 2 )
set edges = ( rise fall fall rise rise fall )
set starts = ( 0.24 0.96 0.96 0.24 0.24 0.96 )
set ends = ( 0.96 0.24 0.24 0.96 0.96 0.24 )

* LOAD SWEEP
echo "cell related pin edge slew_ns load_ff delay_ps transition_ps" > light_load_bend.txt
foreach s $slews
  let k = 0
  repeat 57
    let c = 1 + 0.2*k
    alterparam slew = {$s}n
    alterparam load = {$&c}f
    reset
    let stop = 3*$s*1e-9/0.6 + 6e-9
    tran 1p $&stop 0 1p
    let j = 1
    repeat 6
      set in = $inputs[$&j]
      set out = $outputs[$&j]
      set e = $edges[$&j]
      meas tran delay trig v($in) val=0.6 rise=$clocks[$&j] targ v($out) val=0.6 $e=1
      meas tran transition trig v($out) val=$starts[$&j] $e=1 targ v($out) val=$ends[$&j] $e=1
      let dps = delay*1e12
      let tps = transition*1e12
      echo "$cells[$&j] $related[$&j] $pins[$&j] $e $s $&c $&dps $&tps" >> light_load_bend.txt
      let j = j + 1
    end
    destroy all
    let k = k + 1
  end
end
quit
.endc
.end
