{#- Setting outermost: reset rebuilds the circuit at the deck's supply and 27 C, so every block
    sets its supply and temperature again. #}
{#- alterparam drops the name of a parameter whose value starts with a minus sign, so a negative
    value is written as a difference from zero. #}
{%- if block.reset %}
alterparam {{ cell }} dl = {% if block.dl < 0 %}0{% endif %}{{ block.dl }}
alterparam {{ cell }} dvt = {% if block.dvt < 0 %}0{% endif %}{{ block.dvt }}
reset
{%- endif %}
alter vvdd dc = {{ block.vdd }}
option temp = {{ block.temperature }}
