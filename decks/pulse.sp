{% include "bench.sp" %}
.control
{% for setting in settings %}
{% set setting_index = loop.index0 %}
{% include "point.sp" %}
{% for run in runs %}
* {{ run.label }}
{% for wave in run.waves -%}
alter @v{{ wave.source }}[pwl] = [ {{ wave.points }} ]
{% endfor -%}
{% for load in run.loads -%}
alter c{{ load.node }} = {{ load.value }}
{% endfor -%}
let vdd = {{ vdd }}
let ramp = {{ run.ramp }}
let anchor = {{ run.anchor }}
let lo = {{ run.bracket[0] }}
let hi = {{ run.bracket[1] }}
let relaxed = 0
let steps = 0
let side = 0
let passes = 0
let offset = hi
{#- side 0: relaxed run at the passing end, 1: failing end, 2: bisection #}
while side < 3
  let mid = offset
  if side = 1
    let mid = lo
  end
  if side = 2
    let mid = (lo + hi) / 2
  end
  let t1 = anchor - ramp / 2
  let t4 = anchor + mid + ramp / 2
  if mid > ramp
    let t2 = t1 + ramp
    let t3 = t4 - ramp
    alter @v{{ run.moving }}[pwl] = [ {{ run.prefix }} $&t1 {{ run.from }} $&t2 {{ run.to }} $&t3 {{ run.to }} $&t4 {{ run.from }} ]
  else
    {#- at the floor the pulse is a triangle whose peak touches the far rail #}
    let t2 = t1 + (ramp + mid) / 2
    let peak = {{ run.from }} + ({{ run.to }} - {{ run.from }}) * (ramp + mid) / (2 * ramp)
    alter @v{{ run.moving }}[pwl] = [ {{ run.prefix }} $&t1 {{ run.from }} $&t2 $&peak $&t4 {{ run.from }} ]
  end
  save v({{ run.output }}) v({{ run.moving }}) v(vdd) v(th)
  tran {{ run.step }} {{ run.stop + run.step }} 0 {{ run.step }}
  meas tran vs find v(vdd) at={{ run.stop }}
  meas tran th find v(th) at={{ run.stop }}
  meas tran vend find v({{ run.output }}) at={{ run.stop }}
  set vs = "$&vs"
  set th = "$&th"
  let ok = 0
  let delay = 1
  if abs(vend - {{ run.target }}) <= {{ run.settled }} * vdd
{%- if run.from_end %}
    let ref = anchor + mid
{%- else %}
    let ref = anchor
{%- endif %}
    meas tran tq when v({{ run.output }})={{ run.output_mid }} {{ run.output_edge }}=last
    let delay = tq - ref
    if side = 0
      let ok = 1
    else
      if delay <= {{ run.pushout }} * relaxed
        let ok = 1
      end
    end
  end
  {#- loop state lives in the constant plot, so carry the results across destroy #}
  set okv = "$&ok"
  set delayv = "$&delay"
  destroy all
  let ok = $okv
  let delay = $delayv
  if side = 0
    if ok = 0
      echo KALVT bracket setting {{ setting_index }} run {{ run.index }} vdd $vs th $th end 1 offset $&hi
    end
    let relaxed = delay
    let side = 1
  else
    if side = 1
      {#- the floor is a pulse that just reaches the far rail; where it passes, it is the width #}
      let side = 2
      if ok = 1
        let hi = lo
        let side = 3
      end
    else
      if ok = 1
        let hi = mid
      else
        let lo = mid
      end
      let steps = steps + 1
      if hi - lo <= {{ run.resolution }}
        let side = 3
      end
      if steps >= {{ run.max_steps }}
        let side = 3
      end
    end
  end
end
echo KALVT pulse setting {{ setting_index }} run {{ run.index }} vdd $vs th $th value $&hi lo $&lo relaxed $&relaxed steps $&steps
{% endfor %}
{% endfor %}
echo KALVT end
.endc
.end
