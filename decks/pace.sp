{#- Each pacing source puts its corners over the window wa_N to wb_N that the trial or run sets,
    with about five time points a spacing, and the coarse step rules outside. Where that comes to
    more points than the finest step over the whole span, the sources are parked after any stop
    and the transient takes the finest step throughout (tmax). #}
    let paced_points = 0
    let paced_span = 0
{%- for spacing in run.steps.spacings %}
{%- if spacing > 0 %}
    if wb_{{ loop.index }} <= wa_{{ loop.index }}
      let wa_{{ loop.index }} = 1
      let wb_{{ loop.index }} = 1
    end
    let paced_points = paced_points + 5 * (wb_{{ loop.index }} - wa_{{ loop.index }}) / {{ spacing }}
    let paced_span = paced_span + wb_{{ loop.index }} - wa_{{ loop.index }}
{%- endif %}
{%- endfor %}
    let paced_points = paced_points + (span - paced_span) / {{ run.steps.coarse }}
    let tmax = {{ run.steps.coarse }}
    if paced_points > span / {{ run.steps.first }}
      let tmax = {{ run.steps.first }}
    end
{%- for spacing in run.steps.spacings %}
{%- if spacing > 0 %}
    if tmax < {{ run.steps.coarse }}
      let wa_{{ loop.index }} = 1
    end
    let pace_count = floor((wb_{{ loop.index }} - wa_{{ loop.index }}) / {{ 4 * spacing }}) + 1
    if pace_count < 1
      let pace_count = 1
    end
    alter @vpace{{ loop.index }}[pulse] = [ 0 0 $&wa_{{ loop.index }} {{ spacing }} {{ spacing }} {{ spacing }} {{ 4 * spacing }} $&pace_count ]
{%- else %}
    alter @vpace{{ loop.index }}[pulse] = [ 0 0 1 1e-12 1e-12 1e-12 4e-12 1 ]
{%- endif %}
{%- endfor %}
