* sg13g2_dfrbp_1 memory over 100 transients
.lib cornerMOSlv.lib mos_tt
.include {{ netlist }}

* SUPPLY AND INPUTS
vvdd vdd 0 1.2
vrb reset_b 0 pwl(0 0 0.2e-9 0 0.22e-9 1.2)
vd d 0 pwl(0 0 0.4e-9 0 0.42e-9 1.2)
vclk clk 0 pwl(0 0 0.8e-9 0 0.9e-9 1.2)

* CELL AND LOADS
x1 q q_n clk d reset_b vdd 0 sg13g2_dfrbp_1
cq q 0 23.4e-15
cq_n q_n 0 23.4e-15

* THERMOMETER
ith 0 th dc 1e-3
rth th 0 1e3 tc1=0.01

.option method=gear reltol=1e-3
.control
option temp = 25
{% for run in range(100) %}
{% if save %}save v(q) v(clk) v(vdd) v(th) i(vvdd)
{% endif -%}
tran 10e-12 2e-9 0 10e-12
meas tran vs find v(vdd) at=2e-9
meas tran th find v(th) at=2e-9
meas tran tq when v(q)=0.6 rise=1
echo KALVT memory setting 0 point 0 run {{ loop.index0 }} vdd $&vs th $&th tq $&tq
{% if destroy %}destroy all
{% endif -%}
{% if loop.index == 10 or loop.index == 100 %}rusage space
{% endif -%}
{% endfor %}
echo KALVT end
.endc
.end
