    let ramp = {{ run.ramp }}
    let anchor = {{ run.anchor }}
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
    let stop = t4 + {{ run.tail }}
    let tstop = stop + {{ run.step }}
{%- if run.from_end %}
    let ref = anchor + mid
{%- else %}
    let ref = anchor
{%- endif %}
    save v({{ run.pass.output }}) v({{ run.moving }}) v(vdd) v(th)
    tran {{ run.step }} $&tstop 0 {{ run.step }}
{% include "pass.sp" %}
