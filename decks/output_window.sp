    {#- 1: the output's window, from where the cell starts to answer its cause to a guard past the
        latest passing edge; a relaxed run's to one and a half times the deck's last relaxed delay,
        or to the stop before there is one. A kept output may move at any time after its cause. #}
    let wa_1 = ref - {{ run.lead_in }}
{%- if run.pass.keep %}
    let wb_1 = stop
{%- else %}
    if kind = 3
      let wb_1 = stop
      if expected > 0
        let wb_1 = ref + 1.5 * expected + {{ run.out_guard }}
      end
    else
      let wb_1 = ref + limit_delay + {{ run.out_guard }}
    end
{%- endif %}
