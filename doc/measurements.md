# Measurement definitions

Thresholds, slew derate and units come from the kit's typical Liberty header: delay at 50 % of the supply, transition from 20 % to 80 %, derate 1, ns and pF. Every input edge is a straight ramp whose 0 % to 100 % time is the table slew over 0.6. Both outputs of a flip-flop carry the table load. States are set at the start of each transient: a flip-flop is cleared at power-up and clocked to a one where the state needs it, and a latch starts open with its output at the data level.

## Delay and transition

| arc | bench | table |
|---|---|---|
| CLK to Q and Q_N (`rising_edge`) | D is set, then CLK rises (Q rises), CLK falls, D clears, CLK rises again (Q falls) | 7 slews by 8 loads |
| GATE to Q (`rising_edge`) | as above with the latch enable | 7 by 8 |
| D to Q (`combinational`) | the latch is open with D settled at its operating point, then D moves; one transient for each edge | 7 by 8 |
| RESET_B to Q (`clear`) and Q_N (`preset`) | a one is stored, RESET_B falls | 7 by 8, slowest of the four CLK and D side states |

The delay grid is the header's 7 × 7 with the loads of `grid.added_loads`, because the output transition bends between 1 fF and 23.4 fF. For the clear arc each figure (delay, transition, energy) is the largest over the side states. The open latch's D edges start from an operating point because the inner nodes of its input and keeper stacks (net4, net7, net8 and net9 of sg13g2_dlhq_1) keep only leakage paths once D has moved, and take microseconds to settle. After a rise, a D fall 0.3 to 30 ns later read 1.2 to 2.6 ps faster than one from the operating point (1.20 V, 25 C, 0.0186 ns, 1 fF, probe deck `decks/probes/latch_settle.sp`). `tests/latch_settled.rs` compares one grid point of each edge with a separate deck in which D has stood settled for 14 ns, within 0.5 ps. The maximum time step is the smaller of the input ramp and an estimate of the output's 20 % to 80 % time (10 ps plus 4 kΩ times the load), over 8, kept between 1 and 10 ps.

## Constraints

Each constraint point is a bisection on the time between the 50 % points of the constrained and the related edge. The search first runs the passing end of a ±1 ns bracket, which also gives the relaxed delay, then checks that the failing end fails, and halves until the bracket is 1 ps wide (at most 24 steps). The outputs carry 1 fF.

| check | passes when |
|---|---|
| flip-flop setup (D before CLK rising) | Q takes the new value with clock-to-Q at most 10 % above the relaxed value |
| flip-flop hold (D after CLK rising) | Q takes the value from before the D edge, with clock-to-Q at most 10 % above the relaxed value |
| recovery (RESET_B release before CLK rising) | Q takes the one on D, with clock-to-Q at most 10 % above the relaxed value |
| removal (RESET_B release after CLK rising) | Q stays cleared, moving by at most 10 % of the swing |
| latch setup (D before GATE falling) | Q follows D with a D-to-Q delay at most 10 % above the transparent one and keeps the value after GATE closes |
| latch hold (D after GATE falling) | Q keeps its value, moving by at most 10 % of the swing |

The constraint tables have `grid.constrained_points` constrained and `grid.related_points` related slews, evenly spaced in √slew between the first and last values of the header's constraint template.

## Pulse width

The minimum pulse width is taken at 50 % of a pulse that reaches both rails, because STA models each edge as a full transition of the table slew and cannot represent a narrower pulse. Its floor is the full ramp time of the pin's slew (the slew over the share of the swing between the slew thresholds), at which the pulse is a triangle whose peak just touches the far rail. The search first runs the widest pulse, 1.5 ns plus 1.5 ramps, which gives the relaxed delay, and then the floor. Where the floor passes, it is the table value. Otherwise the width is bisected between the floor and the widest pulse with the same push-out rule as the constraints, measured from the edge that moves the output (the second edge for a CLK low pulse). The output must end at its new value.

At slow slews the floor sets the width, as in the kit's typical tables. For sg13g2_dfrbp_1 CLK high at 2.5074 ns the table gives the floor, 4.179 ns (run of `make ci-library` at 1.20 V, 25 C). In a separate transient (`decks/probes/pulse_full_rail.sp`, kit netlist) a pulse of that width reached 1.2 V and Q was captured 525.5 ps after the rising edge, as with the widest pulse. The former table value, 0.614 ns, is a pulse that peaks at 0.69 V; the flip-flop still captured it, 575.6 ps after the edge, but STA cannot represent it.

The index has `grid.pulse_points` slews evenly in √slew and one more point at the corner, where the functional width meets the floor. The first guess is where the floor of the first point meets the line through the second and third. Each further step measures the width there and moves to the slew whose full ramp equals it, until the slew moves by less than 0.5 ps or after four measurements, and the last measured point is added. Where the first guess falls outside the first interval, the added point is the middle of the first interval in √slew. For sg13g2_dfrbp_1 CLK high the corner is at 0.0734 ns. Between the grid points around it the table was within 2.4 ps of fresh bisections at 0.04, 0.055, 0.072, 0.09 and 0.105 ns, where the first guess alone (0.0657 ns) was 6.4 ps high at 0.072 ns (1.20 V, 25 C, a one-off run of the pulse bench at those slews compared with linear interpolation of the table; the unseen-point check that will judge this is not built yet).

## Capacitance, energy and leakage

| figure | definition |
|---|---|
| pin capacitance | charge delivered by the input source over its rising edge (and taken back over its falling edge), over the supply, at 0.0966 ns, averaged over the pin's quiet states |
| output internal energy | supply charge times VDD over a window from the related edge to the settled output, less leakage times the window, less C·V² of each output that rises; the event's energy is shared equally by the outputs that switch |
| input internal energy | the same for an input edge in a state where it moves no output, one `when` group per quiet state; there is no unconditional group, because OpenSTA adds it to the matching `when` group, and an edge that moves an output is counted on the output pin |
| leakage | supply power averaged over the last 2 µs of a 10 µs hold in every state that the header lists; isolated internal nodes settle over microseconds |

A quiet state of an input pin is a level of the other inputs and a stored value for which the pin toggles without moving an output: for sg13g2_dfrbp_1 CLK, RESET_B low or D equal to Q; for D, every state; for RESET_B, Q low; for sg13g2_dlhq_1 GATE, D equal to Q; for D, GATE low.
