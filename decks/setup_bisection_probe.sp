* setup bisection probe for sg13g2_dfrbp_1 at 1.08 V, 125 C (prototype of the constraint deck)
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
vvdd vdd 0 1.2
vrb rb 0 pwl(0 0 0.3n 0 0.35n 1.2)
vclk clk 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)
x1 q qn clk d rb vdd 0 sg13g2_dfrbp_1
cq q 0 1f
ith 0 th dc 1m
rth th 0 1k tc1=0.01
.option method=gear reltol=1e-3
.control
option temp=125
alter vvdd dc=1.08
let vdd = 1.08
let rc = 0.05e-9/0.6
let rd = 0.05e-9/0.6
let tclk = 3e-9
let t1 = tclk - rc/2
let t2 = tclk + rc/2

alter @vclk[pwl] = [ 0 0 $&t1 0 $&t2 $&vdd ]
* relaxed
let off = 2e-9
let d1 = tclk - off - rd/2
let d2 = tclk - off + rd/2
alter @vd[pwl] = [ 0 0 $&d1 0 $&d2 $&vdd ]
save v(q) v(vdd) v(th)
tran 1p 5n 0 5p
meas tran vend find v(q) at=5n
meas tran tq when v(q)=0.54 rise=1
meas tran thr find v(th) at=5n
meas tran vs find v(vdd) at=5n
let trelax = tq - tclk
set trx = "$&trelax"
echo KALVT relax $&trelax vdd $&vs th $&thr
destroy all
let lo = -0.5e-9
let hi = 1e-9
let n = 0
while n < 24
  let mid = (lo + hi)/2
  let d1 = tclk - mid - rd/2
  let d2 = tclk - mid + rd/2
  alter @vd[pwl] = [ 0 0 $&d1 0 $&d2 $&vdd ]
  tran 1p 5n 0 5p
  meas tran vend find v(q) at=5n
  set ok = 0
  if vend > 0.9*vdd
    meas tran tq when v(q)=0.54 rise=1
    if tq - tclk <= 1.1*$trx
      set ok = 1
    end
  end
  destroy all
  if $ok
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
  if hi - lo < 1e-12
    break
  end
end
echo KALVT setup $&hi steps $&n
.endc
.end
