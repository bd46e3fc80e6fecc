{% include "bench.sp" %}
.control
{% for block in blocks %}
{% include "point.sp" %}
{% for run in block.runs %}
* {{ run.label }}
{% for wave in run.waves -%}
alter @v{{ wave.source }}[pwl] = [ {{ wave.points }} ]
{% endfor -%}
save {{ run.save | join(" ") }} v(vdd) v(th) i(vvdd)
tran {{ run.step }} {{ run.stop + run.step }} 0 {{ run.step }}
meas tran vs find v(vdd) at={{ run.stop }}
meas tran th find v(th) at={{ run.stop }}
meas tran iq avg i(vvdd) from={{ run.window[0] }} to={{ run.window[1] }}
{% for output in run.outputs -%}
meas tran v{{ loop.index }} find v({{ output }}) at={{ run.stop }}
{% endfor -%}
echo KALVT leakage setting {{ block.setting }} point {{ block.point }} run {{ run.index }} vdd $&vs th $&th iq $&iq{% for output in run.outputs %} out{{ loop.index }} $&v{{ loop.index }}{% endfor %}
destroy all
{% endfor %}
{% endfor %}
echo KALVT end
.endc
.end
