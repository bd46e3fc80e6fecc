    {#- the output's window is the finest, so the input edges' windows stop where it starts or
        start where it ends, and corners of two sources never share a stretch #}
{%- for window in [2, 3] %}
    if wa_{{ window }} < wa_1
      if wb_{{ window }} > wa_1
        let wb_{{ window }} = wa_1
      end
    else
      if wa_{{ window }} < wb_1
        let wa_{{ window }} = wb_1
      end
    end
{%- endfor %}
