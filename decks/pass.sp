    meas tran vs find v(vdd) at=$&stop
    meas tran th find v(th) at=$&stop
    meas tran vend find v({{ run.pass.output }}) at=$&stop
    set vs = "$&vs"
    set th = "$&th"
    let ok = 0
    let moved = 0
    let late = 0
{%- if run.pass.keep %}
    meas tran vmax max v({{ run.pass.output }}) from=$&ref to=$&stop
    meas tran vmin min v({{ run.pass.output }}) from=$&ref to=$&stop
    if vmax - vmin <= {{ run.pass.disturbance }} * vdd
      if abs(vend - {{ run.pass.target }}) <= {{ run.pass.settled }} * vdd
        let ok = 1
      end
    end
    let delay = 0
{%- else %}
    let delay = 1
    if abs(vend - {{ run.pass.target }}) <= {{ run.pass.settled }} * vdd
      meas tran tq when v({{ run.pass.output }})={{ run.pass.output_mid }} {{ run.pass.output_edge }}=last
      let delay = tq - ref
      let moved = 1
      {#- an edge past the output's window was taken at a coarser step: it is no end of the
          push-out line, and a relaxed run goes again with the window to the stop #}
      if tmax >= {{ run.steps.coarse }}
        if tq > wb_1
          let moved = 0
          let late = 1
        end
      end
      if kind = 3
        let ok = 1
      else
        if delay <= limit_delay
          let ok = 1
        end
      end
    end
{%- endif %}
