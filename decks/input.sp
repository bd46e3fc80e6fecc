{% include "bench.sp" %}
.control
{% for block in blocks %}
{% include "point.sp" %}
{% for run in block.runs %}
* {{ run.label }}
{% for wave in run.waves -%}
alter @v{{ wave.source }}[pwl] = [ {{ wave.points }} ]
{% endfor -%}
{% for load in run.loads -%}
alter c{{ load.node }} = {{ load.value }}
{% endfor -%}
save v({{ run.pin }}) {{ run.save | join(" ") }} v(vdd) v(th) i(vvdd) i(v{{ run.pin }})
let wa_1 = {{ run.rise[0] }}
let wb_1 = {{ run.rise[0] + run.fine }}
let wa_2 = {{ run.fall[0] }}
let wb_2 = {{ run.fall[0] + run.fine }}
let wa_3 = 0
let wb_3 = 0
let wa_4 = 0
let wb_4 = 0
let span = {{ run.stop + run.steps.coarse }}
{% include "pace.sp" %}
tran {{ run.steps.first }} {{ run.stop + run.steps.coarse }} 0 $&tmax
meas tran vs find v(vdd) at={{ run.stop }}
meas tran th find v(th) at={{ run.stop }}
meas tran qr integ i(v{{ run.pin }}) from={{ run.rise[0] }} to={{ run.rise[1] }}
meas tran er integ i(vvdd) from={{ run.rise[0] }} to={{ run.rise[1] }}
meas tran qf integ i(v{{ run.pin }}) from={{ run.fall[0] }} to={{ run.fall[1] }}
meas tran ef integ i(vvdd) from={{ run.fall[0] }} to={{ run.fall[1] }}
{% for output in run.outputs -%}
meas tran hi{{ loop.index }} max v({{ output }}) from={{ run.rise[0] }} to={{ run.stop }}
meas tran lo{{ loop.index }} min v({{ output }}) from={{ run.rise[0] }} to={{ run.stop }}
{% endfor -%}
echo KALVT input setting {{ block.setting }} point {{ block.point }} run {{ run.index }} vdd $&vs th $&th qr $&qr er $&er qf $&qf ef $&ef{% for output in run.outputs %} hi{{ loop.index }} $&hi{{ loop.index }} lo{{ loop.index }} $&lo{{ loop.index }}{% endfor %}
destroy all
{% endfor %}
{% endfor %}
echo KALVT end
.endc
.end
