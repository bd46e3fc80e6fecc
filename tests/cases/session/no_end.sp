* a run that stops before its end line
vvdd vdd 0 1.2
va a 0 pwl(0 0 1e-9 1.2)
ra a b 1e3
cb b 0 1e-13

* THERMOMETER
ith 0 th dc 1e-3
rth th 0 1e3 tc1=0.01

.control
option temp = 25
tran 10e-12 2e-9
meas tran vs find v(vdd) at=2e-9
meas tran th find v(th) at=2e-9
meas tran tb when v(b)=0.6 rise=1
echo KALVT cross setting 0 point 0 run 0 vdd $&vs th $&th tb $&tb
.endc
.end
