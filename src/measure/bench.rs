use std::collections::BTreeMap;

use anyhow::{Result, bail};
use serde::Serialize;

use crate::liberty::header::CellInfo;

pub const FAST_EDGE: f64 = 20e-12; // s, edges that only set a state
const SETTLE: f64 = 0.2e-9; // s, between state-setting events

// CELL ROLES

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Kind {
    FlipFlop,
    Latch,
}

#[derive(Clone, Debug)]
pub struct Roles {
    pub kind: Kind,
    pub clock: String,         // CLK, or the latch's enable GATE or GATE_N
    pub active: bool,          // level at which the latch is open; a flip-flop's clock rises to it
    pub data: String,          // D
    pub clear: Option<String>, // RESET_B, active low
    pub outputs: Vec<(String, bool)>, // (pin, true when it follows the stored value)
    pub inputs: Vec<String>,   // every input pin in header order
    pub ports: Vec<String>,    // subcircuit port order, as bench nodes
}

impl Roles {
    pub fn from_cell(cell: &CellInfo, ports: &[String]) -> Result<Roles> {
        let state = match &cell.state {
            Some(state) => state,
            None => bail!("{}: no ff or latch group in the header", cell.name),
        };
        let attribute = |name: &str| {
            state
                .attributes
                .iter()
                .find(|(key, _)| key == name)
                .map(|(_, value)| value.trim_matches('"').to_string())
        };
        let (kind, clock, data) = match state.kind.as_str() {
            "ff" => (Kind::FlipFlop, attribute("clocked_on"), attribute("next_state")),
            "latch" => (Kind::Latch, attribute("enable"), attribute("data_in")),
            other => bail!("{}: state group {other} is not ff or latch", cell.name),
        };
        let (Some(clock), Some(data)) = (clock, data) else {
            bail!("{}: the state group names no clock or data pin", cell.name);
        };
        // an enable of "!GATE_N" opens the latch while GATE_N is low
        let (clock, active) = match clock.strip_prefix('!') {
            Some(pin) if kind == Kind::Latch => (pin.to_string(), false),
            Some(_) => bail!("{}: a flip-flop clocked on a falling edge is not supported", cell.name),
            None => (clock, true),
        };
        if !is_pin_name(&clock) || !is_pin_name(&data) {
            bail!("{}: only a plain clock ({clock}) and data ({data}) pin are supported", cell.name);
        }
        let clear = match attribute("clear") {
            None => None,
            Some(expression) => match expression.strip_prefix('!') {
                Some(pin) if is_pin_name(pin) => Some(pin.to_string()),
                _ => bail!("{}: clear {expression} is not an active-low pin", cell.name),
            },
        };
        if attribute("preset").is_some() {
            bail!("{}: cells with a preset are not supported yet", cell.name);
        }

        let (iq, iqn) = &state.variables;
        let mut outputs = Vec::new();
        let mut inputs = Vec::new();
        for pin in &cell.pins {
            match pin.direction.as_str() {
                "input" => inputs.push(pin.name.clone()),
                "output" => {
                    let function = pin.function.as_deref().unwrap_or("").trim_matches('"');
                    if function == iq {
                        outputs.push((pin.name.clone(), true));
                    } else if function == iqn {
                        outputs.push((pin.name.clone(), false));
                    } else {
                        bail!("{}: output {} has function {function:?}", cell.name, pin.name);
                    }
                }
                other => bail!("{}: pin {} has direction {other}", cell.name, pin.name),
            }
        }
        for pin in inputs.iter().chain(outputs.iter().map(|(pin, _)| pin)) {
            if !ports.iter().any(|port| port == pin) {
                bail!("{}: pin {pin} is not a port of the netlist", cell.name);
            }
        }
        let expected = inputs.len() + outputs.len() + 2;
        if ports.len() != expected {
            bail!("{}: the netlist has {} ports, the header {expected} with VDD and VSS", cell.name, ports.len());
        }
        Ok(Roles { kind, clock, data, clear, active, outputs, inputs, ports: ports.to_vec() })
    }

    // Name of the clock edge that opens the latch or clocks the flip-flop, and of the one that
    // closes the latch, as Liberty's timing types spell them.
    pub fn opening_edge(&self) -> &'static str {
        if self.active { "rising" } else { "falling" }
    }

    pub fn closing_edge(&self) -> &'static str {
        if self.active { "falling" } else { "rising" }
    }

    // Bench node of each subcircuit port; the supply pins take the bench's rails.
    pub fn nodes(&self) -> Vec<String> {
        self.ports
            .iter()
            .map(|port| match port.as_str() {
                "VDD" => "vdd".to_string(),
                "VSS" => "0".to_string(),
                pin => node(pin),
            })
            .collect()
    }

    pub fn output_nodes(&self) -> Vec<String> {
        self.outputs.iter().map(|(pin, _)| node(pin)).collect()
    }

    pub fn input_nodes(&self) -> Vec<String> {
        self.inputs.iter().map(|pin| node(pin)).collect()
    }

    // Output level for a stored value.
    pub fn level(&self, pin: &str, stored: bool) -> bool {
        let follows = self.outputs.iter().find(|(name, _)| name == pin).map(|(_, f)| *f);
        follows.unwrap_or(true) == stored
    }
}

fn is_pin_name(text: &str) -> bool {
    !text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

pub fn node(pin: &str) -> String {
    pin.to_lowercase()
}

// WAVEFORMS

#[derive(Clone, Debug)]
pub struct Wave {
    pub pin: String,
    pub points: Vec<(f64, f64)>, // (s, V), strictly increasing time
}

impl Wave {
    pub fn new(pin: &str, level: f64) -> Wave {
        Wave { pin: pin.to_string(), points: vec![(0.0, level)] }
    }

    pub fn level(&self) -> f64 {
        self.points.last().map(|(_, v)| *v).unwrap_or(0.0)
    }

    pub fn end(&self) -> f64 {
        self.points.last().map(|(t, _)| *t).unwrap_or(0.0)
    }

    // Straight ramp from the present level, starting at time, lasting ramp.
    pub fn ramp(&mut self, time: f64, ramp: f64, level: f64) -> Result<()> {
        if time <= self.end() {
            bail!("{}: an edge at {time:e} s does not follow the last at {:e} s", self.pin, self.end());
        }
        let from = self.level();
        self.points.push((time, from));
        self.points.push((time + ramp, level));
        Ok(())
    }

    pub fn pwl(&self) -> String {
        let mut text = Vec::new();
        for (time, level) in &self.points {
            text.push(format!("{time:e} {level}"));
        }
        text.join(" ")
    }
}

#[derive(Serialize)]
pub struct LoadContext {
    pub node: String,
    pub value: f64, // F
}

// The same load on every output.
pub fn load_contexts(roles: &Roles, load_pf: f64) -> Vec<LoadContext> {
    roles
        .output_nodes()
        .into_iter()
        .map(|node| LoadContext { node, value: load_pf * 1e-12 })
        .collect()
}

// The load on one output; every other output has no added capacitance.
pub fn load_on(roles: &Roles, measured: &str, load_pf: f64) -> Vec<LoadContext> {
    roles
        .outputs
        .iter()
        .map(|(pin, _)| LoadContext { node: node(pin), value: if pin == measured { load_pf * 1e-12 } else { 0.0 } })
        .collect()
}

#[derive(Serialize)]
pub struct WaveContext {
    pub source: String,
    pub points: String,
}

pub fn wave_contexts(waves: &[Wave]) -> Vec<WaveContext> {
    waves
        .iter()
        .map(|wave| WaveContext { source: node(&wave.pin), points: wave.pwl() })
        .collect()
}

// STATE SETTING
// Inputs take the given levels (pins not given stay low) and the element stores `stored`.
// Returns the waves and the time from which they are free for the measurement.

pub fn prepare(roles: &Roles, vdd: f64, stored: bool, levels: &BTreeMap<String, bool>) -> Result<(Vec<Wave>, f64)> {
    let level = |pin: &str| levels.get(pin).copied().unwrap_or(false);
    let volts = |value: bool| if value { vdd } else { 0.0 };
    let mut waves: BTreeMap<String, Wave> = BTreeMap::new();
    for pin in &roles.inputs {
        if !levels.contains_key(pin) && Some(pin) != roles.clear.as_ref() {
            bail!("no level given for input {pin}");
        }
    }
    let mut time = SETTLE;

    match roles.kind {
        Kind::FlipFlop => {
            // clear at power-up, then clock in a one where it is wanted
            if let Some(clear) = &roles.clear {
                waves.insert(clear.clone(), Wave::new(clear, 0.0));
            } else if stored {
                bail!("a flip-flop without clear starts in no known state");
            }
            waves.insert(roles.clock.clone(), Wave::new(&roles.clock, 0.0));
            waves.insert(roles.data.clone(), Wave::new(&roles.data, 0.0));
            if let Some(clear) = &roles.clear {
                waves.get_mut(clear).unwrap().ramp(time, FAST_EDGE, vdd)?;
                time += SETTLE;
            }
            if stored {
                waves.get_mut(&roles.data).unwrap().ramp(time, FAST_EDGE, vdd)?;
                time += SETTLE;
                waves.get_mut(&roles.clock).unwrap().ramp(time, FAST_EDGE, vdd)?;
                time += 2.0 * SETTLE;
                waves.get_mut(&roles.clock).unwrap().ramp(time, FAST_EDGE, 0.0)?;
                time += SETTLE;
            }
            if level(&roles.clock) {
                // data equals the stored value while the clock rises
                set(&mut waves, &roles.data, volts(stored), &mut time)?;
                set(&mut waves, &roles.clock, vdd, &mut time)?;
            }
            set(&mut waves, &roles.data, volts(level(&roles.data)), &mut time)?;
            if let Some(clear) = &roles.clear {
                let released = levels.get(clear).copied().unwrap_or(true);
                if !released && stored {
                    bail!("{clear} low stores a zero, not a one");
                }
                set(&mut waves, clear, volts(released), &mut time)?;
            }
        }
        Kind::Latch => {
            let open = level(&roles.clock) == roles.active;
            let cleared = match &roles.clear {
                Some(clear) => !levels.get(clear).copied().unwrap_or(true),
                None => false,
            };
            if cleared && stored {
                bail!("{} low stores a zero, not a one", roles.clear.as_deref().unwrap_or_default());
            }
            if open && !cleared && level(&roles.data) != stored {
                bail!("an open latch stores its data level");
            }
            if open {
                // The inputs alone set an open latch, so every input starts at its final level and
                // the transient starts from the operating point: the inner nodes of the stacks
                // that only leak would take microseconds to settle after an edge.
                waves.insert(roles.clock.clone(), Wave::new(&roles.clock, volts(roles.active)));
                waves.insert(roles.data.clone(), Wave::new(&roles.data, volts(level(&roles.data))));
                if let Some(clear) = &roles.clear {
                    waves.insert(clear.clone(), Wave::new(clear, volts(!cleared)));
                }
            } else {
                // open at power-up with the output at the data level, then closed; a clear comes
                // before the data moves, so that the output never leaves the stored zero
                waves.insert(roles.clock.clone(), Wave::new(&roles.clock, volts(roles.active)));
                waves.insert(roles.data.clone(), Wave::new(&roles.data, volts(stored)));
                if let Some(clear) = &roles.clear {
                    waves.insert(clear.clone(), Wave::new(clear, vdd));
                }
                set(&mut waves, &roles.clock, volts(level(&roles.clock)), &mut time)?;
                if let Some(clear) = roles.clear.as_ref().filter(|_| cleared) {
                    set(&mut waves, clear, 0.0, &mut time)?;
                }
                set(&mut waves, &roles.data, volts(level(&roles.data)), &mut time)?;
            }
        }
    }
    for pin in &roles.inputs {
        if !waves.contains_key(pin) {
            bail!("input {pin} has no role in the bench");
        }
    }
    Ok((waves.into_values().collect(), time))
}

fn set(waves: &mut BTreeMap<String, Wave>, pin: &str, level: f64, time: &mut f64) -> Result<()> {
    let wave = waves.get_mut(pin).expect("wave of a known pin");
    if wave.level() != level {
        wave.ramp(*time, FAST_EDGE, level)?;
        *time += SETTLE;
    }
    Ok(())
}

pub fn wave<'a>(waves: &'a mut [Wave], pin: &str) -> &'a mut Wave {
    waves.iter_mut().find(|wave| wave.pin == pin).expect("wave of a known pin")
}

// TIMING

// 0 to 100 % ramp of a table slew, for the header's slew thresholds and derate.
pub fn ramp_of(slew_ns: f64, share: f64) -> f64 {
    slew_ns * 1e-9 / share
}

// Maximum time step, tied to the input ramp; scale is 1 but for the step check.
pub fn step_of(ramp: f64, scale: f64) -> f64 {
    (ramp / 8.0).clamp(1e-12, 10e-12) * scale
}

// Step of a trial's output window: a trial reads the output's crossing and not its slew, so the
// window, which also holds the cell's answer before the output moves, takes a sixth of the
// output's edge.
pub fn trial_output_step(load_pf: f64, scale: f64) -> f64 {
    step_of(4.0 / 3.0 * output_edge_of(load_pf), scale)
}

// Step of an input edge's own window, where the output's edge has a window of its own: a slow
// ramp needs no more than the coarse step.
pub fn ramp_step_of(ramp: f64, scale: f64) -> f64 {
    (ramp / 8.0).clamp(1e-12, COARSE_STEP) * scale
}

// PACING
// ngspice takes one maximum step for a whole transient, so the tran line carries the coarse step
// and a pulse source on a node of its own breaks the step inside each window that an edge needs
// finer. After every corner of that pulse ngspice starts again at a tenth of the step it had to
// cut and at most doubles, which in a run of corners settles to steps of up to 0.54 of the
// spacing, so corners 1.8 steps apart keep every step inside the window below the window's own.

pub const COARSE_STEP: f64 = 20e-12; // s, outside the windows of the measured edges
pub const PACERS: usize = 4; // pacing sources of every bench
const SPACING: f64 = 1.8; // corners of a pacing pulse, in steps
const PACED_GAIN: f64 = 2.5; // least ratio of the coarse step to a paced window's
pub const EDGE_GUARD: f64 = 50e-12; // s, of an input edge's window after the edge, for its first stage

// Steps of one transient: the coarse one of the tran line and the corner spacing of each pacing
// source, zero where a window would be no finer than the coarse step.
#[derive(Clone, Debug, Serialize)]
pub struct Steps {
    pub coarse: f64,
    pub spacings: Vec<f64>,
    pub first: f64, // finest step, which ngspice takes first
}

impl Steps {
    // Fine steps of the windows, in pacing source order. A paced window takes about 2.5 time
    // points a step against one for a plain maximum step, so a window less than 2.5 times finer
    // than the coarse step is not paced but lowers the coarse step of the whole transient.
    pub fn new(point_scale: f64, fixed: Option<f64>, fine: &[f64]) -> Result<Steps> {
        if fine.len() > PACERS {
            bail!("{} windows of fine steps, the bench has {PACERS} pacing sources", fine.len());
        }
        if let Some(step) = fixed {
            return Ok(Steps { coarse: step, spacings: vec![0.0; PACERS], first: step });
        }
        let mut coarse = COARSE_STEP * point_scale;
        while let Some(&step) = fine.iter().find(|&&step| step < coarse && PACED_GAIN * step > coarse * (1.0 + 1e-9)) {
            coarse = step;
        }
        let paced: Vec<f64> = fine.iter().map(|&step| if step < coarse { step } else { 0.0 }).collect();
        let first = paced.iter().filter(|&&step| step > 0.0).fold(coarse, |least, &step| least.min(step));
        let mut spacings: Vec<f64> = paced.iter().map(|step| SPACING * step).collect();
        spacings.resize(PACERS, 0.0);
        Ok(Steps { coarse, spacings, first })
    }
}


// Rough 20 to 80 % time of an output at a load, so that a lightly loaded output's edge gets
// enough time points between its thresholds even when the input ramp is slow.
pub fn output_edge_of(load_pf: f64) -> f64 {
    10e-12 + 4e3 * load_pf * 1e-12
}

// Part of a ramp before its midpoint in which the cell may already answer: its first stage
// switches within a tenth of the swing of the midpoint.
pub fn lead_in(ramp: f64) -> f64 {
    0.15 * ramp + 20e-12
}

// Time after an output's latest passing crossing that its window still covers, for the rest of
// its own transition.
pub fn out_guard(load_pf: f64) -> f64 {
    4.0 * output_edge_of(load_pf)
}

// Settling window after an edge ends, sized by ramp and load.
pub fn window_of(ramp: f64, load_pf: f64) -> f64 {
    1.0e-9 + 2.0 * ramp + 20e3 * load_pf * 1e-12
}
