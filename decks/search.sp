{% include "bench.sp" %}
.control
let expected = 0
{% for block in blocks %}
{% include "point.sp" %}
{% for run in block.runs %}
{% set search = run.search %}
* {{ run.label }}
{% for wave in run.waves -%}
alter @v{{ wave.source }}[pwl] = [ {{ wave.points }} ]
{% endfor -%}
{% for load in run.loads -%}
alter c{{ load.node }} = {{ load.value }}
{% endfor -%}
let vdd = {{ block.vdd }}
let lowest = {{ search.limits[0] }}
let highest = {{ search.limits[1] }}
{%- if search.late %}
{#- the centre needs this point's relaxed delay, so the bracket is set after the relaxed run #}
let lo = lowest
let hi = highest
{%- else %}
{% include "bracket.sp" %}
{%- endif %}
let width = hi - lo
let lo_known = 0
let hi_known = 0
let pending = 0
{%- if search.floor and not search.late %}
{#- a lower end on the floor runs first, because a passing floor is the value #}
if lo <= lowest
  let pending = 1
end
{%- endif %}
let steps = 0
let runs = 0
let widenings = 0
{#- delays and moved outputs at the two ends, for the last step #}
let d_lo = 0
let d_hi = 0
let m_lo = 0
let m_hi = 0
let interpolated = 0
let fine = {{ 0 if search.interpolate else 1 }}
{%- if search.relaxed_first %}
let phase = 0
let relaxed = 0
{%- else %}
let phase = 1
let relaxed = {{ search.relaxed }}
{%- endif %}
let limit_delay = {{ search.pushout }} * relaxed
{#- kind 0: midpoint, 1: lower end, 2: upper end, 3: relaxed run at the passing limit, 4: a relaxed
    run to go again #}
{#- phase 0: relaxed run, 1: search, 2: found, 3: failed #}
while phase < 2
  let kind = 0
  let mid = (lo + hi) / 2
  if phase = 0
    let kind = 3
    let mid = highest
  else
    if pending > 0
      let kind = pending
    else
      let narrow = {{ search.resolution }}
      if fine = 0
        let narrow = {{ search.stop_width }}
      end
      if hi - lo <= narrow
        if hi_known = 0
          let kind = 2
        end
        if lo_known = 0
          let kind = 1
        end
        if kind = 0
          {#- both ends moved the output: the push-out is taken as linear between them #}
          if fine = 0
            if m_lo * m_hi = 1
              let value = lo + (hi - lo) * (d_lo - limit_delay) / (d_lo - d_hi)
              let interpolated = 1
              let phase = 2
            else
              let fine = 1
            end
          end
          if fine = 1
            if hi - lo <= {{ search.resolution }}
              let phase = 2
            end
          end
        end
      end
    end
    if kind = 1
      let mid = lo
    end
    if kind = 2
      let mid = hi
    end
    let pending = 0
  end
  if phase < 2
{% include trial %}
    {#- loop state lives in the constant plot, so carry the results across destroy #}
    set okv = "$&ok"
    set delayv = "$&delay"
    set movedv = "$&moved"
    set latev = "$&late"
    destroy all
    let ok = $okv
    let delay = $delayv
    let moved = $movedv
    let late = $latev
    let runs = runs + 1
    if kind = 3
      if late = 1
        let expected = 0
        let kind = 4
      end
    end
    if kind = 3
      if ok = 0
        echo KALVT bracket setting {{ block.setting }} point {{ block.point }} run {{ run.index }} vdd $vs th $th end 1 offset $&highest widenings $&widenings limit 1
        let phase = 3
      else
        let relaxed = delay
        let expected = delay
        let {{ search.relaxed }} = delay
        let limit_delay = {{ search.pushout }} * relaxed
        let phase = 1
{%- if search.late %}
{% include "bracket.sp" %}
        let width = hi - lo
        let pending = 0
{%- if search.floor %}
        if lo <= lowest
          let pending = 1
        end
{%- endif %}
{%- endif %}
        if hi >= highest
          let hi_known = 1
          let d_hi = delay
          let m_hi = moved
        end
      end
    end
    if kind = 0
      let steps = steps + 1
      if ok = 1
        let hi = mid
        let hi_known = 1
        let d_hi = delay
        let m_hi = moved
      else
        let lo = mid
        let lo_known = 1
        let d_lo = delay
        let m_lo = moved
      end
      if steps >= {{ search.max_steps }}
        let phase = 2
      end
    end
    if kind = 1
      if ok = 0
        let lo_known = 1
        let d_lo = delay
        let m_lo = moved
      else
        if lo <= lowest
{%- if search.floor %}
          let hi = lo
          let hi_known = 1
          let lo_known = 1
          let interpolated = 0
          let phase = 2
{%- else %}
          echo KALVT bracket setting {{ block.setting }} point {{ block.point }} run {{ run.index }} vdd $vs th $th end 0 offset $&lo widenings $&widenings limit 1
          let phase = 3
{%- endif %}
        else
          if widenings >= {{ search.max_widenings }}
            echo KALVT bracket setting {{ block.setting }} point {{ block.point }} run {{ run.index }} vdd $vs th $th end 0 offset $&lo widenings $&widenings limit 0
            let phase = 3
          else
            {#- the end passes: the value lies below it, in a bracket twice as wide #}
            let hi = lo
            let hi_known = 1
            let d_hi = delay
            let m_hi = moved
            let width = 2 * width
            let lo = hi - width
            if lo < lowest
              let lo = lowest
            end
            let lo_known = 0
            let pending = 1
            let widenings = widenings + 1
          end
        end
      end
    end
    if kind = 2
      if ok = 1
        let hi_known = 1
        let d_hi = delay
        let m_hi = moved
      else
        if hi >= highest
          echo KALVT bracket setting {{ block.setting }} point {{ block.point }} run {{ run.index }} vdd $vs th $th end 1 offset $&hi widenings $&widenings limit 1
          let phase = 3
        else
          if widenings >= {{ search.max_widenings }}
            echo KALVT bracket setting {{ block.setting }} point {{ block.point }} run {{ run.index }} vdd $vs th $th end 1 offset $&hi widenings $&widenings limit 0
            let phase = 3
          else
            {#- the end fails: the value lies above it, in a bracket twice as wide #}
            let lo = hi
            let lo_known = 1
            let d_lo = delay
            let m_lo = moved
            let width = 2 * width
            let hi = lo + width
            if hi > highest
              let hi = highest
            end
            let hi_known = 0
            let pending = 2
            let widenings = widenings + 1
          end
        end
      end
    end
  end
end
if phase = 2
  if interpolated = 0
    let value = hi
  end
  let bounded = lo_known * hi_known
  {#- echo rounds to six digits, so the final width is sent as it is #}
  let span = hi - lo
  echo KALVT {{ tag }} setting {{ block.setting }} point {{ block.point }} run {{ run.index }} vdd $vs th $th value $&value hi $&hi lo $&lo span $&span interpolated $&interpolated relaxed $&relaxed steps $&steps runs $&runs widenings $&widenings bounded $&bounded dlo $&d_lo dhi $&d_hi
end
let value_{{ run.index }} = hi
if interpolated = 1
  let value_{{ run.index }} = value
end
{%- if search.keep_nominal %}
let nominal_value_{{ run.index }} = value_{{ run.index }}
let nominal_relaxed_{{ run.index }} = relaxed
{%- endif %}
{% endfor %}
{% endfor %}
echo KALVT end
.endc
.end
