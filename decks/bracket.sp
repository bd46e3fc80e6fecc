{#- the first bracket: centred on the prediction, or the whole range #}
{%- if search.guess %}
let guess_{{ run.index }} = {{ search.guess }}
{%- endif %}
{%- if search.centre %}
let centre = {{ search.centre }}
let lo = centre - {{ search.half_width }}
let hi = centre + {{ search.half_width }}
if lo < lowest
  let lo = lowest
  let hi = lowest + {{ search.width }}
end
if hi > highest
  let hi = highest
  let lo = highest - {{ search.width }}
  if lo < lowest
    let lo = lowest
  end
end
{%- else %}
let lo = lowest
let hi = highest
{%- endif %}
