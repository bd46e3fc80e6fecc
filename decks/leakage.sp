{% include "bench.sp" %}
* PRESETS
{#- Each state's operating point starts from the nodes that its transient left, so that it lands in
    the stored state; a nodeset ties its node only in the first Newton phase. #}
{% for preset in presets -%}
.param {{ preset.param }} = 0
.nodeset v({{ preset.node }})={ {{- preset.param -}} }
{% endfor %}
.control
{% for block in blocks %}
{% include "point.sp" %}
{% for run in block.runs %}
* {{ run.label }}
{% for wave in run.waves -%}
alter @v{{ wave.source }}[pwl] = [ {{ wave.points }} ]
{% endfor -%}
save {{ run.save | join(" ") }}
tran {{ run.step }} {{ run.stop + run.step }} 0 {{ run.step }}
let last = length(time) - 1
{#- alterparam drops a parameter whose value starts with a minus sign, hence the leading zero #}
{% for preset in presets -%}
let value = v({{ preset.node }})[last]
alterparam {{ preset.param }} = 0$&value
{% endfor -%}
{% for wave in run.waves -%}
let value = v({{ wave.source }})[last]
set level_{{ loop.index }} = "$&value"
{% endfor -%}
destroy all
{#- nodesets are read when the circuit is built, and reset takes back supply, temperature and inputs #}
reset
alter vvdd dc = {{ block.vdd }}
option temp = {{ block.temperature }}
{% for wave in run.waves -%}
alter @v{{ wave.source }}[pwl] = [ 0 $level_{{ loop.index }} 1 $level_{{ loop.index }} ]
{% endfor -%}
op
let vs = v(vdd)
let th = v(th)
let iq = i(vvdd)
{% for output in run.outputs -%}
let v{{ loop.index }} = v({{ output }})
{% endfor -%}
echo KALVT leakage setting {{ block.setting }} point {{ block.point }} run {{ run.index }} vdd $&vs th $&th iq $&iq{% for output in run.outputs %} out{{ loop.index }} $&v{{ loop.index }}{% endfor %}
destroy all
{% endfor %}
{% endfor %}
echo KALVT end
.endc
.end
