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
    let tstop = stop + {{ run.steps.coarse }}
{%- if run.from_end %}
    let ref = anchor + mid
{%- else %}
    let ref = anchor
{%- endif %}
{% include "output_window.sp" %}
    {#- 2: the pulse's two edges at their own step where the output's window does not cover them #}
    let wa_2 = t1
    let wb_2 = t4 + {{ run.edge_guard }}
    let wa_3 = 0
    let wb_3 = 0
{% include "clip_windows.sp" %}
    let wa_4 = 0
    let wb_4 = 0
    let span = tstop
{% include "pace.sp" %}
    save v({{ run.pass.output }}) v({{ run.moving }}) v(vdd) v(th)
    tran {{ run.steps.first }} $&tstop 0 $&tmax
{% include "pass.sp" %}
