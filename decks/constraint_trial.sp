    {#- the window starts where the earlier edge may start and ends a settling time after the later one #}
{%- if run.before %}
    let lead = mid
{%- else %}
    let lead = 0 - mid
{%- endif %}
    let ramp = {{ run.ramp }}
    let anchor = {{ run.start }} + {{ run.related_half }}
    if anchor < {{ run.start }} + lead + ramp / 2
      let anchor = {{ run.start }} + lead + ramp / 2
    end
    let t1 = anchor - lead - ramp / 2
    let t2 = t1 + ramp
    let c1 = anchor - {{ run.related_half }}
    let c2 = anchor + {{ run.related_half }}
    alter @v{{ run.moving }}[pwl] = [ {{ run.prefix }} $&t1 {{ run.from }} $&t2 {{ run.to }} ]
    alter @v{{ run.related }}[pwl] = [ {{ run.related_prefix }} $&c1 {{ run.related_from }} $&c2 {{ run.related_to }} ]
    let stop = c2
    if stop < t2
      let stop = t2
    end
    let stop = stop + {{ run.tail }}
    let tstop = stop + {{ run.steps.coarse }}
{%- if run.from_data %}
    let ref = t1 + ramp / 2
{%- else %}
    let ref = anchor
{%- endif %}
{% include "output_window.sp" %}
    {#- 2: the moving edge, 3: the related edge, each at its own step where the output's window
        does not cover it #}
    let wa_2 = t1
    let wb_2 = t2 + {{ run.edge_guard }}
    let wa_3 = c1
    let wb_3 = c2 + {{ run.edge_guard }}
{% include "clip_windows.sp" %}
    let wa_4 = 0
    let wb_4 = 0
    let span = tstop
{% include "pace.sp" %}
    save v({{ run.pass.output }}) v({{ run.moving }}) v(vdd) v(th)
    tran {{ run.steps.first }} $&tstop 0 $&tmax
{% include "pass.sp" %}
