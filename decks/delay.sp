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
save {{ run.save | join(" ") }} v(vdd) v(th) i(vvdd)
tran {{ run.step }} {{ run.stop + run.step }} 0 {{ run.step }}
meas tran vs find v(vdd) at={{ run.stop }}
meas tran th find v(th) at={{ run.stop }}
{% for edge in run.edges -%}
{% set e = loop.index -%}
meas tran qe{{ e }} integ i(vvdd) from={{ edge.window[0] }} to={{ edge.window[1] }}
meas tran tin{{ e }} when v({{ edge.related }})={{ edge.input_mid }} {{ edge.related_edge }}=1 td={{ edge.window[0] }}
{% for output in edge.switching -%}
meas tran d{{ e }}{{ loop.index }} when v({{ output.node }})={{ output.mid }} {{ output.edge }}=1 td={{ edge.window[0] }}
meas tran s{{ e }}{{ loop.index }} trig v({{ output.node }}) val={{ output.start }} {{ output.edge }}=1 td={{ edge.window[0] }} targ v({{ output.node }}) val={{ output.end }} {{ output.edge }}=1 td={{ edge.window[0] }}
meas tran f{{ e }}{{ loop.index }} find v({{ output.node }}) at={{ edge.window[1] }}
{% endfor -%}
{% endfor -%}
{% for edge in run.edges -%}
{% set e = loop.index -%}
echo KALVT delay setting {{ block.setting }} point {{ block.point }} run {{ run.index }} edge {{ e }} vdd $&vs th $&th tin $&tin{{ e }} qe $&qe{{ e }}{% for output in edge.switching %} delay{{ loop.index }} $&d{{ e }}{{ loop.index }} slew{{ loop.index }} $&s{{ e }}{{ loop.index }} final{{ loop.index }} $&f{{ e }}{{ loop.index }}{% endfor %}
{% endfor -%}
destroy all
{% endfor %}
{% endfor %}
echo KALVT end
.endc
.end
