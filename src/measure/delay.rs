use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};
use serde::Serialize;

use crate::measure::bench::{self, Kind, Roles, WaveContext, node, prepare, wave};
use crate::measure::{Levels, Point, point_settings};
use crate::spice::deck::{self, Bench, Place, Setting};
use crate::spice::session::{Record, Runner, Session};

const LEAD: f64 = 0.3e-9; // s, from a state change to the measured edge
const SETTLED: f64 = 0.1; // share of the swing an output may miss at the window's end

// ARCS

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum ArcKind {
    Edge,          // clock or enable edge to the outputs
    Combinational, // open latch, data to output
    Clear,         // asynchronous clear to the outputs
    Release,       // the clear's release into an open latch holding a one, to the output
}

impl ArcKind {
    // The arc of an output's timing group. A preset that is positive unate on the clear pin is
    // the release: the output rises with the pin, through an open latch.
    pub fn of_timing(timing_type: Option<&str>, sense: Option<&str>) -> Result<ArcKind> {
        Ok(match (timing_type, sense) {
            (Some("rising_edge") | Some("falling_edge"), _) => ArcKind::Edge,
            (Some("combinational") | None, _) => ArcKind::Combinational,
            (Some("preset"), Some("positive_unate")) => ArcKind::Release,
            (Some("clear") | Some("preset"), _) => ArcKind::Clear,
            (Some(other), _) => bail!("no delay arc of timing type {other}"),
        })
    }

    pub fn name(&self) -> &'static str {
        match self {
            ArcKind::Edge => "edge",
            ArcKind::Combinational => "transparent",
            ArcKind::Clear => "clear",
            ArcKind::Release => "release",
        }
    }
}

#[derive(Clone, Debug)]
pub struct Arc {
    pub kind: ArcKind,
    pub related: String,
}

// Per related pin, output pin and output direction: table entries over slew and load.
#[derive(Clone, Debug, Default)]
pub struct Entry {
    pub delay: f64,  // ns
    pub slew: f64,   // ns
    pub energy: f64, // pJ, this output's share of the event's internal energy, leakage included
    pub window: f64, // ns, over which the energy was taken
}

pub type ArcTables = BTreeMap<(String, bool), Vec<Vec<Entry>>>; // (output pin, rises)

#[derive(Serialize)]
struct RunContext {
    index: usize,
    label: String,
    waves: Vec<WaveContext>,
    loads: Vec<bench::LoadContext>,
    save: Vec<String>,
    step: f64,
    stop: f64,
    edges: Vec<EdgeContext>,
}

#[derive(Serialize)]
struct EdgeContext {
    window: [f64; 2],
    related: String,
    input_mid: f64,
    related_edge: &'static str,
    switching: Vec<SwitchContext>,
}

#[derive(Serialize)]
struct SwitchContext {
    node: String,
    mid: f64,
    edge: &'static str,
    start: f64,
    end: f64,
}

// What the Rust side keeps of each edge to read its result line.
#[derive(Clone, Debug)]
pub struct EdgePlan {
    pub slew: usize,
    pub load: usize,
    pub switching: Vec<(String, bool)>, // (output pin, rises), the measured ones
    pub sharing: usize,                 // outputs that switch at the edge, measured or not
    pub window: f64,                    // s
    pub state: usize,                   // side state, by its place in the arc's list
}

// SESSION

// The tables of one arc at one point, as measure_points gives them.
pub fn measure(
    runner: &Runner,
    bench: &Bench,
    roles: &Roles,
    point: &Point,
    arc: &Arc,
    folder: std::path::PathBuf,
    netlist: &str,
) -> Result<(ArcTables, Option<SideChoice>)> {
    let mut results = measure_points(runner, bench, roles, std::slice::from_ref(point), arc, folder, netlist)?;
    Ok(results.remove(0))
}

// The tables of one arc at every point of the session, in the order of `points`. A clear or
// preset arc first runs all its side states at the probe entries; at each point, each output then
// keeps the fewest states that hold its largest delay, transition and energy there to within
// their ties, and only those run at the other entries, but for a spot entry where all run again
// and the kept states must still hold each figure.
pub fn measure_points(
    runner: &Runner,
    bench: &Bench,
    roles: &Roles,
    points: &[Point],
    arc: &Arc,
    folder: std::path::PathBuf,
    netlist: &str,
) -> Result<Vec<(ArcTables, Option<SideChoice>)>> {
    let first = points.first().context("a delay session without a point")?;
    if points.iter().any(|point| point.slews != first.slews || point.loads != first.loads) {
        bail!("the points of a delay session have different grids");
    }
    // Only a clear or preset arc chooses: its side states all give the same output edges, while the
    // two data levels of the open latch are the arc's two edges.
    let states = side_states(roles, arc);
    if arc.kind != ArcKind::Clear || states.len() < 2 {
        let entries = every_entry(roles, first, states.len());
        let measured = run_entries(runner, bench, roles, points, arc, &states, &vec![entries; points.len()], folder, netlist)?;
        return measured.iter().zip(points).map(|(measured, point)| Ok((fold(measured, point)?, None))).collect();
    }
    let probes = probe_entries(first.slews.len(), first.loads.len())?;
    let every: Vec<usize> = (0..states.len()).collect();
    let outputs: Vec<String> = roles.outputs.iter().map(|(pin, _)| pin.clone()).collect();

    // every state at the probe entries
    let mut probe_folder = folder.clone().into_os_string();
    probe_folder.push("-sides");
    let entries: Vec<(usize, usize, Vec<(usize, String)>)> = probes
        .iter()
        .map(|&(i, j)| (i, j, every.iter().flat_map(|&state| outputs.iter().map(move |pin| (state, pin.clone()))).collect()))
        .collect();
    let probed = run_entries(runner, bench, roles, points, arc, &states, &vec![entries; points.len()], probe_folder.into(), netlist)?;

    // the choice of each output edge at each point
    let mut point_choices = Vec::new();
    for (probed, point) in probed.iter().zip(points) {
        let mut edges: Vec<(String, bool)> = Vec::new();
        for measured in probed {
            if !edges.contains(&(measured.pin.clone(), measured.rises)) {
                edges.push((measured.pin.clone(), measured.rises));
            }
        }
        let mut choices = Vec::new();
        for (pin, rises) in &edges {
            let mut figures = figure_rows(states.len(), probes.len());
            for measured in probed.iter().filter(|m| m.pin == *pin && m.rises == *rises) {
                let probe = probes.iter().position(|&entry| entry == (measured.slew, measured.load)).context("a probe result off the probe entries")?;
                set_figures(&mut figures, probe, measured);
            }
            let choice = choose_state(&figures)
                .with_context(|| format!("{}: {pin} {} from {}", point.name, edge_name(*rises), arc.related))?;
            choices.push((pin.clone(), *rises, choice, figures));
        }
        point_choices.push(choices);
    }
    // the states that run for each output at the other entries: those that any of its edges keeps
    // (each output of the built arcs has one edge)
    let run_states = |choices: &[(String, bool, StateChoice, Vec<Figure>)], pin: &str| -> Vec<usize> {
        every
            .iter()
            .copied()
            .filter(|state| choices.iter().any(|(p, _, choice, _)| p == pin && choice.states.contains(state)))
            .collect()
    };
    // every state also runs at one spot entry off the probes, which the kept states must hold too
    let spot = spot_entry(first.slews.len(), first.loads.len())?;
    let mut rest = Vec::new();
    for choices in &point_choices {
        let mut point_rest = Vec::new();
        for i in 0..first.slews.len() {
            for j in 0..first.loads.len() {
                if probes.contains(&(i, j)) {
                    continue;
                }
                let mut runs = Vec::new();
                for &state in &every {
                    for pin in &outputs {
                        if (i, j) == spot || run_states(choices, pin).contains(&state) {
                            runs.push((state, pin.clone()));
                        }
                    }
                }
                point_rest.push((i, j, runs));
            }
        }
        rest.push(point_rest);
    }
    // The rest of the entries run in two sessions of about equal size, the later rows in a folder
    // of their own, so that the longest session of a cell takes half as long; inside the worker
    // pool the second half goes to another worker when one is free.
    let split = first.slews.len().div_ceil(2);
    let (early, late): (Vec<_>, Vec<_>) = rest
        .into_iter()
        .map(|point_rest| point_rest.into_iter().partition::<Vec<_>, _>(|(i, _, _)| *i < split))
        .unzip();
    let mut late_folder = folder.clone().into_os_string();
    late_folder.push("-rows");
    let others: Vec<Vec<Measured>> = if late.iter().all(|point_rest| point_rest.is_empty()) {
        run_entries(runner, bench, roles, points, arc, &states, &early, folder.clone(), netlist)?
    } else {
        let (early, late) = rayon::join(
            || run_entries(runner, bench, roles, points, arc, &states, &early, folder.clone(), netlist),
            || run_entries(runner, bench, roles, points, arc, &states, &late, late_folder.into(), netlist),
        );
        early?
            .into_iter()
            .zip(late?)
            .map(|(mut early, late)| {
                early.extend(late);
                early
            })
            .collect()
    };

    let labels: Vec<String> = states.iter().map(state_label).collect();
    let mut results = Vec::new();
    let mut written = BTreeMap::new();
    for (((choices, probed), others), point) in point_choices.iter().zip(probed).zip(others).zip(points) {
        let mut spot_leads = Vec::new();
        for (pin, rises, choice, _) in choices {
            let mut figures = figure_rows(states.len(), 1);
            for measured in others.iter().filter(|m| m.pin == *pin && m.rises == *rises && (m.slew, m.load) == spot) {
                set_figures(&mut figures, 0, measured);
            }
            let leads = spot_check(&figures, &choice.states).with_context(|| {
                format!("{}: {pin} {} from {} at the spot entry ({}, {})", point.name, edge_name(*rises), arc.related, spot.0, spot.1)
            })?;
            spot_leads.push(leads);
        }

        // every entry, the probes and the spot included, keeps the kept states' figures only, so
        // that each table is of the same states
        let kept: Vec<Measured> = probed
            .into_iter()
            .chain(others)
            .filter(|measured| run_states(choices, &measured.pin).contains(&measured.state))
            .collect();
        let tables = fold(&kept, point)?;

        let choice = SideChoice {
            arc: arc.related.clone(),
            point: point.name.clone(),
            states: labels.clone(),
            probes: probes.iter().map(|&(i, j)| [point.slews[i], point.loads[j]]).collect(),
            spot: [point.slews[spot.0], point.loads[spot.1]],
            outputs: choices
                .iter()
                .zip(&spot_leads)
                .map(|((pin, rises, choice, figures), spot)| OutputChoice {
                    spot_delay_lead_ps: spot[0] * 1e3,
                    spot_transition_lead_ps: spot[1] * 1e3,
                    spot_energy_lead_fj: spot[2] * 1e3,
                    pin: pin.clone(),
                    edge: edge_name(*rises),
                    kept: choice.states.iter().map(|&state| labels[state].clone()).collect(),
                    delay_lead_ps: choice.margins[0] * 1e3,
                    transition_lead_ps: choice.margins[1] * 1e3,
                    energy_lead_fj: choice.margins[2] * 1e3,
                    states_run: run_states(choices, pin).iter().map(|&state| labels[state].clone()).collect(),
                    delays_ns: figures[0].values.clone(),
                    transitions_ns: figures[1].values.clone(),
                    energies_pj: figures[2].values.clone(),
                })
                .collect(),
        };
        written.insert(point.name.clone(), choice.clone());
        results.push((tables, Some(choice)));
    }
    crate::files::write_whole(&folder.join("side_states.json"), serde_json::to_string_pretty(&written)? + "\n")?;
    Ok(results)
}

// Every entry of the table, each with a run for every side state and measured output.
fn every_entry(roles: &Roles, point: &Point, states: usize) -> Vec<(usize, usize, Vec<(usize, String)>)> {
    let mut entries = Vec::new();
    for i in 0..point.slews.len() {
        for j in 0..point.loads.len() {
            let runs = (0..states).flat_map(|state| roles.outputs.iter().map(move |(pin, _)| (state, pin.clone()))).collect();
            entries.push((i, j, runs));
        }
    }
    entries
}

// PROBES AND THE SIDE-STATE CHOICE

// The four corners and the centre of a table.
pub fn probe_entries(slews: usize, loads: usize) -> Result<Vec<(usize, usize)>> {
    if slews < 3 || loads < 3 {
        bail!("a side-state choice needs a table of at least 3 by 3, not {slews} by {loads}");
    }
    Ok(vec![(0, 0), (0, loads - 1), (slews - 1, 0), (slews - 1, loads - 1), (slews / 2, loads / 2)])
}

// A state may be left out where, at every probe, a kept state comes within these of the largest
// delay, transition and energy. The clear arc of sg13g2_dfrbp_1 reads the same delay to within
// 0.35 ps for both data levels, while its clock levels swap places across the table by up to
// 136 ps, and its energy is the largest with both clock and data high.
pub const DELAY_TIE: f64 = 1e-3; // ns
pub const SLEW_TIE: f64 = 1e-3; // ns
pub const ENERGY_TIE: f64 = 1e-4; // pJ

// One figure of every side state at every probe: a row a probe, a value a state.
#[derive(Clone, Debug)]
pub struct Figure {
    pub name: &'static str,
    pub tie: f64,
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct StateChoice {
    pub states: Vec<usize>, // the states that run at the other entries, in their order
    pub margins: Vec<f64>,  // a figure's least lead of the kept states over the others, over the probes; none left out: 0
}

// The fewest side states that hold the largest value of every figure, each to within its tie, at
// every probe. Where one state is the largest at all probes, it is the only one. Among sets of one
// size, the one with the greatest least lead of the first figure wins, then the one of the earlier
// states. A missing or non-finite value, or figures of different shapes, fail.
pub fn choose_state(figures: &[Figure]) -> Result<StateChoice> {
    let states = check_figures(figures)?;
    if states > 16 {
        bail!("{states} side states are more than the choice tries");
    }

    let lead = |values: &[Vec<f64>], kept: &[usize]| least_lead(values, kept, states);
    for size in 1..states {
        let mut best: Option<(Vec<usize>, Vec<f64>)> = None;
        for mask in 0u32..(1 << states) {
            if mask.count_ones() as usize != size {
                continue;
            }
            let kept: Vec<usize> = (0..states).filter(|s| mask & (1 << s) != 0).collect();
            let margins: Vec<f64> = figures.iter().map(|figure| lead(&figure.values, &kept)).collect();
            if figures.iter().zip(&margins).any(|(figure, margin)| *margin < -figure.tie) {
                continue;
            }
            // earlier states first: compare the sets as lists where the leads are equal
            let better = match &best {
                None => true,
                Some((other, other_margins)) => {
                    margins[0] > other_margins[0] || (margins[0] == other_margins[0] && kept < *other)
                }
            };
            if better {
                best = Some((kept, margins));
            }
        }
        if let Some((states, margins)) = best {
            return Ok(StateChoice { states, margins });
        }
    }
    Ok(StateChoice { states: (0..states).collect(), margins: vec![0.0; figures.len()] })
}

// The number of side states of a set of figures, which must all have the same probes and states,
// two or more, each with a finite value.
fn check_figures(figures: &[Figure]) -> Result<usize> {
    let first = figures.first().context("no figures")?;
    let probes = first.values.len();
    let states = first.values.first().map(Vec::len).context("no probe entries")?;
    if states < 2 {
        bail!("a choice needs two or more side states, not {states}");
    }
    for figure in figures {
        if figure.values.len() != probes {
            bail!("{} has {} probes, not {probes}", figure.name, figure.values.len());
        }
        for (probe, row) in figure.values.iter().enumerate() {
            if row.len() != states {
                bail!("{} at probe {probe} has {} side states, not {states}", figure.name, row.len());
            }
            if let Some(state) = row.iter().position(|value| !value.is_finite()) {
                bail!("{} at probe {probe} has no value for side state {state}", figure.name);
            }
        }
    }
    Ok(states)
}

// Over the probes, the least amount by which the largest kept value exceeds the largest left out.
fn least_lead(values: &[Vec<f64>], kept: &[usize], states: usize) -> f64 {
    values
        .iter()
        .map(|row| {
            let kept_most = kept.iter().map(|&s| row[s]).fold(f64::NEG_INFINITY, f64::max);
            let left_most = (0..states).filter(|s| !kept.contains(s)).map(|s| row[s]).fold(f64::NEG_INFINITY, f64::max);
            kept_most - left_most
        })
        .fold(f64::INFINITY, f64::min)
}

// An entry off the probes, a third of the way along the slews and two thirds along the loads.
pub fn spot_entry(slews: usize, loads: usize) -> Result<(usize, usize)> {
    let spot = ((slews - 1) / 3, 2 * (loads - 1) / 3);
    if probe_entries(slews, loads)?.contains(&spot) {
        bail!("the spot entry {spot:?} of a {slews} by {loads} table is a probe");
    }
    Ok(spot)
}

// The kept states' least lead in each figure at the spot entry; a figure whose kept states fall
// short of a left-out one by more than its tie fails.
pub fn spot_check(figures: &[Figure], kept: &[usize]) -> Result<Vec<f64>> {
    let states = check_figures(figures)?;
    if kept.is_empty() || kept.iter().any(|state| *state >= states) {
        bail!("kept states {kept:?} are not among the {states}");
    }
    let mut leads = Vec::new();
    for figure in figures {
        let lead = if kept.len() == states { 0.0 } else { least_lead(&figure.values, kept, states) };
        if lead < -figure.tie {
            bail!("the kept states fall {:.6} short in {}, beyond its tie of {}", -lead, figure.name, figure.tie);
        }
        leads.push(lead);
    }
    Ok(leads)
}

fn figure_rows(states: usize, rows: usize) -> Vec<Figure> {
    [("delay", DELAY_TIE), ("transition", SLEW_TIE), ("energy", ENERGY_TIE)]
        .into_iter()
        .map(|(name, tie)| Figure { name, tie, values: vec![vec![f64::NAN; states]; rows] })
        .collect()
}

fn set_figures(figures: &mut [Figure], row: usize, measured: &Measured) {
    let entry = &measured.entry;
    for (figure, value) in figures.iter_mut().zip([entry.delay, entry.slew, entry.energy]) {
        figure.values[row][measured.state] = value;
    }
}

#[derive(Clone, Debug, Serialize)]
pub struct SideChoice {
    pub arc: String,          // related pin
    pub point: String,
    pub states: Vec<String>,  // side states, in the order of the delays
    pub probes: Vec<[f64; 2]>, // (slew ns, load pF) of each probe entry
    pub spot: [f64; 2],        // the entry off the probes where every state runs as well
    pub outputs: Vec<OutputChoice>,
}

#[derive(Clone, Debug, Serialize)]
pub struct OutputChoice {
    pub pin: String,
    pub edge: &'static str,
    pub kept: Vec<String>, // the states this edge keeps
    // the least lead of the kept states over the others at the probes, by figure
    pub delay_lead_ps: f64,
    pub transition_lead_ps: f64,
    pub energy_lead_fj: f64,
    pub states_run: Vec<String>, // at the entries other than the probes
    // the kept states' least lead over the others at the spot entry
    pub spot_delay_lead_ps: f64,
    pub spot_transition_lead_ps: f64,
    pub spot_energy_lead_fj: f64,
    // a row a probe, a value a state
    pub delays_ns: Vec<Vec<f64>>,
    pub transitions_ns: Vec<Vec<f64>>,
    pub energies_pj: Vec<Vec<f64>>,
}

impl SideChoice {
    pub fn summary(&self) -> String {
        let mut parts = Vec::new();
        for output in &self.outputs {
            let kept = output.kept.join(", ");
            parts.push(if output.kept.len() == self.states.len() {
                format!("{} {}: every state is needed at the {} probes, all {} run", output.pin, output.edge, self.probes.len(), self.states.len())
            } else {
                format!(
                    "{} {}: {kept} kept, the least lead over the other states at the {} probes {:.3} ps in delay, {:.3} ps in transition and {:.3} fJ in energy; runs {} of {} states elsewhere",
                    output.pin,
                    output.edge,
                    self.probes.len(),
                    output.delay_lead_ps,
                    output.transition_lead_ps,
                    output.energy_lead_fj,
                    output.states_run.len(),
                    self.states.len()
                )
            });
        }
        format!("side states {}", parts.join("; "))
    }
}

fn state_label(state: &Levels) -> String {
    state.iter().map(|(pin, level)| format!("{pin}={}", *level as u8)).collect::<Vec<_>>().join(" ")
}

fn edge_name(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

// One session of the given entries at each point, each entry with its (side state, measured
// output) runs; what each point measured, in the order of `points`.
#[allow(clippy::too_many_arguments)]
fn run_entries(
    runner: &Runner,
    bench: &Bench,
    roles: &Roles,
    points: &[Point],
    arc: &Arc,
    states: &[Levels],
    entries: &[Vec<(usize, usize, Vec<(usize, String)>)>],
    folder: std::path::PathBuf,
    netlist: &str,
) -> Result<Vec<Vec<Measured>>> {
    let (settings, places) = point_settings(points);
    let parts: Vec<(usize, usize)> = (0..points.len()).map(|p| (p, p)).collect();
    let (text, plans) = render_entries(bench, roles, points, &settings, &places, &parts, arc, states, entries)?;
    let session = Session { folder: folder.clone(), deck: text, netlist: netlist.to_string(), points: places };
    let records = runner.run(&session)?;
    split_records(&records, &parts)?
        .iter()
        .zip(&plans)
        .zip(points)
        .map(|((records, plans), point)| {
            collect_entries(records, plans, point).with_context(|| format!("delay session {}, point {}", folder.display(), point.name))
        })
        .collect()
}

// Result lines by block, for blocks given as (setting, point).
fn split_records(records: &[Record], parts: &[(usize, usize)]) -> Result<Vec<Vec<Record>>> {
    let mut groups: Vec<Vec<Record>> = vec![Vec::new(); parts.len()];
    for record in records {
        let key = (record.index("setting")?, record.point()?);
        let block = parts
            .iter()
            .position(|part| *part == key)
            .with_context(|| format!("result line of setting {} at point {}, which the session does not hold", key.0, key.1))?;
        groups[block].push(record.clone());
    }
    Ok(groups)
}

// One set of tables for each block (setting, point), in the order of `parts`, every entry of
// each point's grid measured. The setting is the outermost loop, so the parts of one setting
// must follow each other.
#[allow(clippy::too_many_arguments)]
pub fn measure_settings(
    runner: &Runner,
    bench: &Bench,
    roles: &Roles,
    points: &[Point],
    settings: &[Setting],
    parts: &[(usize, usize)],
    arc: &Arc,
    folder: std::path::PathBuf,
    netlist: &str,
) -> Result<Vec<ArcTables>> {
    let states = side_states(roles, arc);
    let entries: Vec<_> = points.iter().map(|point| every_entry(roles, point, states.len())).collect();
    let places: Vec<Place> = points.iter().map(|point| Place { vdd: point.vdd, temperature: point.temperature }).collect();
    let (text, plans) = render_entries(bench, roles, points, settings, &places, parts, arc, &states, &entries)?;
    let session = Session { folder: folder.clone(), deck: text, netlist: netlist.to_string(), points: places };
    let records = runner.run(&session)?;
    split_records(&records, parts)?
        .iter()
        .zip(&plans)
        .zip(parts)
        .map(|((records, plans), &(setting, point))| {
            collect(records, plans, &points[point])
                .with_context(|| format!("delay session {}, setting {setting} at {}", folder.display(), points[point].name))
        })
        .collect()
}

// measure_settings for the sensitivity stage. A clear arc runs all its side states at the
// first setting, nominal devices, and each output then takes every setting in its slowest state
// there, so that each difference is taken in one state and not across the largest of several;
// the first session's folder takes "-sides".
#[allow(clippy::too_many_arguments)]
pub fn measure_settings_in_slowest(
    runner: &Runner,
    bench: &Bench,
    roles: &Roles,
    points: &[Point],
    settings: &[Setting],
    parts: &[(usize, usize)],
    arc: &Arc,
    folder: std::path::PathBuf,
    netlist: &str,
) -> Result<Vec<ArcTables>> {
    // the open latch's two data levels are its two edges, not side states
    let states = side_states(roles, arc);
    if arc.kind != ArcKind::Clear || states.len() < 2 {
        return measure_settings(runner, bench, roles, points, settings, parts, arc, folder, netlist);
    }
    let first: Vec<(usize, usize)> = (0..points.len()).map(|p| (0, p)).collect();
    if first.iter().any(|part| !parts.contains(part)) {
        bail!("the first setting must run at every point before the others take its side states");
    }
    let places: Vec<Place> = points.iter().map(|point| Place { vdd: point.vdd, temperature: point.temperature }).collect();

    // every state at the first setting
    let every: Vec<_> = points.iter().map(|point| every_entry(roles, point, states.len())).collect();
    let (text, plans) = render_entries(bench, roles, points, settings, &places, &first, arc, &states, &every)?;
    let mut sides_folder = folder.clone().into_os_string();
    sides_folder.push("-sides");
    let sides_folder = std::path::PathBuf::from(sides_folder);
    let session = Session { folder: sides_folder.clone(), deck: text, netlist: netlist.to_string(), points: places.clone() };
    let records = runner.run(&session)?;
    let mut chosen = Vec::new();
    for ((records, plans), point) in split_records(&records, &first)?.iter().zip(&plans).zip(points) {
        let measured = collect_entries(records, plans, point)
            .with_context(|| format!("delay session {}, point {}", sides_folder.display(), point.name))?;
        chosen.push(slowest_states(&measured, roles, states.len()).with_context(|| format!("point {}", point.name))?);
    }

    // every setting in each output's slowest state
    let entries: Vec<_> = points
        .iter()
        .zip(&chosen)
        .map(|(point, states)| {
            let runs: Vec<(usize, String)> = roles.outputs.iter().zip(states).map(|((pin, _), state)| (*state, pin.clone())).collect();
            (0..point.slews.len()).flat_map(|i| (0..point.loads.len()).map(move |j| (i, j))).map(|(i, j)| (i, j, runs.clone())).collect()
        })
        .collect();
    let (text, plans) = render_entries(bench, roles, points, settings, &places, parts, arc, &states, &entries)?;
    let session = Session { folder: folder.clone(), deck: text, netlist: netlist.to_string(), points: places };
    let records = runner.run(&session)?;
    split_records(&records, parts)?
        .iter()
        .zip(&plans)
        .zip(parts)
        .map(|((records, plans), &(setting, point))| {
            collect(records, plans, &points[point])
                .with_context(|| format!("delay session {}, setting {setting} at {}", folder.display(), points[point].name))
        })
        .collect()
}

// Each output's state with the largest delay over a point's runs, in output order; the first
// state wins a tie.
pub fn slowest_states(measured: &[Measured], roles: &Roles, states: usize) -> Result<Vec<usize>> {
    let mut chosen = Vec::new();
    for (pin, _) in &roles.outputs {
        let mut best: Option<(usize, f64)> = None;
        for state in 0..states {
            let delays: Vec<f64> = measured.iter().filter(|m| m.pin == *pin && m.state == state).map(|m| m.entry.delay).collect();
            let Some(delay) = delays.iter().copied().reduce(f64::max) else {
                bail!("{pin}: no delay in side state {state}");
            };
            if !delay.is_finite() {
                bail!("{pin}: a delay of {delay} in side state {state}");
            }
            if best.is_none_or(|(_, most)| delay > most) {
                best = Some((state, delay));
            }
        }
        chosen.push(best.context("no side state")?.0);
    }
    Ok(chosen)
}

// The deck of every entry at one point and what to read from each run's result lines.
pub fn render(bench: &Bench, roles: &Roles, point: &Point, arc: &Arc) -> Result<(String, Vec<Vec<EdgePlan>>)> {
    let states = side_states(roles, arc);
    let points = std::slice::from_ref(point);
    let (settings, places) = point_settings(points);
    let entries = vec![every_entry(roles, point, states.len())];
    let (text, mut plans) = render_entries(bench, roles, points, &settings, &places, &[(0, 0)], arc, &states, &entries)?;
    Ok((text, plans.remove(0)))
}

// The deck of a session of blocks (setting, point) and, for each block, what to read from each
// run's result lines. `entries` gives each point's entries (slew index, load index), each with
// its runs (side state, measured output). Each output is measured in a run of its own, in which it
// carries the table load and every other output none.
#[allow(clippy::too_many_arguments)]
pub fn render_entries(
    bench: &Bench,
    roles: &Roles,
    points: &[Point],
    settings: &[Setting],
    places: &[Place],
    parts: &[(usize, usize)],
    arc: &Arc,
    states: &[Levels],
    entries: &[Vec<(usize, usize, Vec<(usize, String)>)>],
) -> Result<(String, Vec<Vec<Vec<EdgePlan>>>)> {
    let mut blocks = Vec::new();
    let mut block_plans = Vec::new();
    for &(setting, p) in parts {
        let point = points.get(p).with_context(|| format!("no point {p}"))?;
        let point_entries = entries.get(p).with_context(|| format!("no entries for point {p}"))?;
        let mut runs = Vec::new();
        let mut plans: Vec<Vec<EdgePlan>> = Vec::new();
        for (i, j, entry_runs) in point_entries {
            let (slew, load) = (point.slews[*i], point.loads[*j]);
            for (state, measured) in entry_runs {
                let levels = states.get(*state).with_context(|| format!("no side state {state}"))?;
                let (run, mut plan) = build_run(roles, point, arc, levels, measured, (*i, *j), slew, load, runs.len())?;
                for edge in &mut plan {
                    edge.state = *state;
                }
                runs.push(run);
                plans.push(plan);
            }
        }
        blocks.push((setting, p, runs));
        block_plans.push(plans);
    }
    let context = deck::Runs { bench, blocks: deck::blocks(settings, places, blocks)? };
    Ok((deck::render("delay.sp", &context)?, block_plans))
}

// Side states: every level of the inputs that the arc does not fix. For the open latch, the
// data level before the edge: each edge starts from its own operating point.
fn side_states(roles: &Roles, arc: &Arc) -> Vec<Levels> {
    match arc.kind {
        ArcKind::Combinational => [false, true]
            .into_iter()
            .map(|data| Levels::from([(roles.data.clone(), data)]))
            .collect(),
        ArcKind::Clear => {
            // a one is stored, so an open latch holds a high data level
            let mut states = Vec::new();
            for clock in [false, true] {
                for data in [false, true] {
                    if roles.kind == Kind::Latch && clock == roles.active && !data {
                        continue;
                    }
                    let mut levels = Levels::new();
                    levels.insert(roles.clock.clone(), clock);
                    levels.insert(roles.data.clone(), data);
                    states.push(levels);
                }
            }
            states
        }
        _ => vec![Levels::new()],
    }
}

#[allow(clippy::too_many_arguments)]
fn build_run(
    roles: &Roles,
    point: &Point,
    arc: &Arc,
    state: &Levels,
    measured: &str,
    (i, j): (usize, usize),
    slew: f64,
    load: f64,
    index: usize,
) -> Result<(RunContext, Vec<EdgePlan>)> {
    let vdd = point.vdd;
    let ramp = bench::ramp_of(slew, point.slew_share);
    let window = bench::window_of(ramp, load);
    let related = arc.related.clone();
    let mut edges = Vec::new(); // (start, related input rises, value stored after the edge)

    let (mut waves, mut time) = match arc.kind {
        ArcKind::Edge => {
            let mut levels = Levels::new();
            levels.insert(roles.clock.clone(), !roles.active);
            levels.insert(roles.data.clone(), false);
            if let Some(clear) = &roles.clear {
                levels.insert(clear.clone(), true);
            }
            prepare(roles, vdd, false, &levels)?
        }
        ArcKind::Combinational => {
            // The inner nodes of the input and keeper stacks (net4, net7, net8 and net9 in
            // sg13g2_dlhq_1) keep only leakage paths once the data edge has passed, and settle
            // over microseconds. An edge that follows another by a few ns reads up to 2 ps fast,
            // so each edge starts from the operating point of its own data level.
            let mut levels = state.clone();
            levels.insert(roles.clock.clone(), roles.active);
            if let Some(clear) = &roles.clear {
                levels.insert(clear.clone(), true);
            }
            let data = levels.get(&roles.data).copied().context("an open-latch run needs its data level")?;
            prepare(roles, vdd, data, &levels)?
        }
        ArcKind::Clear => {
            let mut levels = state.clone();
            if let Some(clear) = &roles.clear {
                levels.insert(clear.clone(), true);
            }
            let (waves, ready) = prepare(roles, vdd, true, &levels)?;
            // a heavily loaded output takes a while to reach the stored one
            (waves, ready + window_of_load(load))
        }
        ArcKind::Release => {
            // the open latch holds a high data level under the clear
            let clear = roles.clear.as_ref().context("a release arc needs a clear pin")?;
            let mut levels = Levels::new();
            levels.insert(roles.clock.clone(), roles.active);
            levels.insert(roles.data.clone(), true);
            levels.insert(clear.clone(), false);
            let (waves, ready) = prepare(roles, vdd, false, &levels)?;
            (waves, ready + window_of_load(load))
        }
    };

    match arc.kind {
        ArcKind::Edge => {
            // data up, clock edge (stored one), clock back, data down, clock edge (stored zero)
            let (active, idle) = (if roles.active { vdd } else { 0.0 }, if roles.active { 0.0 } else { vdd });
            wave(&mut waves, &roles.data).ramp(time, bench::FAST_EDGE, vdd)?;
            time += LEAD;
            let clock = wave(&mut waves, &roles.clock);
            clock.ramp(time, ramp, active)?;
            edges.push((time, roles.active, true));
            time += ramp + window;
            clock.ramp(time, ramp, idle)?;
            time += ramp + LEAD;
            wave(&mut waves, &roles.data).ramp(time, bench::FAST_EDGE, 0.0)?;
            time += LEAD;
            wave(&mut waves, &roles.clock).ramp(time, ramp, active)?;
            edges.push((time, roles.active, false));
            time += ramp + window;
        }
        ArcKind::Combinational => {
            let rises = !state.get(&roles.data).copied().context("an open-latch run needs its data level")?;
            time += LEAD;
            wave(&mut waves, &roles.data).ramp(time, ramp, if rises { vdd } else { 0.0 })?;
            edges.push((time, rises, rises));
            time += ramp + window;
        }
        ArcKind::Clear => {
            time += LEAD;
            let clear = roles.clear.as_ref().context("a clear arc needs a clear pin")?;
            wave(&mut waves, clear).ramp(time, ramp, 0.0)?;
            edges.push((time, false, false));
            time += ramp + window;
        }
        ArcKind::Release => {
            time += LEAD;
            let clear = roles.clear.as_ref().context("a release arc needs a clear pin")?;
            wave(&mut waves, clear).ramp(time, ramp, vdd)?;
            edges.push((time, true, true));
            time += ramp + window;
        }
    }
    let stop = time + LEAD;

    let mid = |fraction: f64| fraction * vdd;
    let mut edge_contexts = Vec::new();
    let mut plan = Vec::new();
    for &(start, input_rises, stored) in &edges {
        let mut switching = Vec::new();
        let mut outputs = Vec::new();
        for (pin, _) in roles.outputs.iter().filter(|(pin, _)| pin == measured) {
            let rises = roles.level(pin, stored);
            let (start_level, end_level) = if rises {
                (point.slew_lower_rise, point.slew_upper_rise)
            } else {
                (point.slew_upper_fall, point.slew_lower_fall)
            };
            switching.push(SwitchContext {
                node: node(pin),
                mid: mid(if rises { point.output_rise } else { point.output_fall }),
                edge: if rises { "rise" } else { "fall" },
                start: mid(start_level),
                end: mid(end_level),
            });
            outputs.push((pin.clone(), rises));
        }
        edge_contexts.push(EdgeContext {
            window: [start, start + ramp + window],
            related: node(&related),
            input_mid: mid(if input_rises { point.input_rise } else { point.input_fall }),
            related_edge: if input_rises { "rise" } else { "fall" },
            switching,
        });
        plan.push(EdgePlan { slew: i, load: j, switching: outputs, sharing: roles.outputs.len(), window: ramp + window, state: 0 });
    }

    let label = format!(
        "{} from {related}, slew {slew} ns, load {load} pF{}",
        arc.kind.name(),
        state.iter().map(|(pin, level)| format!(", {pin}={}", *level as u8)).collect::<String>()
    ) + &if roles.outputs.len() > 1 { format!(", {measured} loaded") } else { String::new() };
    let loads = bench::load_on(roles, measured, load);
    let mut save = vec![format!("v({})", node(measured))];
    save.push(format!("v({})", node(&related)));
    let run = RunContext {
        index,
        label,
        waves: bench::wave_contexts(&waves),
        loads,
        save,
        step: point.fixed_step.unwrap_or_else(|| bench::step_of(ramp.min(bench::output_edge_of(load)), point.step_scale)),
        stop,
        edges: edge_contexts,
    };
    Ok((run, plan))
}

fn window_of_load(load_pf: f64) -> f64 {
    20e3 * load_pf * 1e-12
}

// RESULTS

// One output's figures at one run's edge.
#[derive(Clone, Debug)]
pub struct Measured {
    pub slew: usize,
    pub load: usize,
    pub state: usize,
    pub pin: String,
    pub rises: bool,
    pub entry: Entry,
}

pub fn collect(records: &[Record], plans: &[Vec<EdgePlan>], point: &Point) -> Result<ArcTables> {
    fold(&collect_entries(records, plans, point)?, point)
}

// Each figure of a table entry is the largest over the side states measured there; every entry
// of a table must be measured.
pub fn fold(measured: &[Measured], point: &Point) -> Result<ArcTables> {
    let mut tables: ArcTables = BTreeMap::new();
    for m in measured {
        let table = tables.entry((m.pin.clone(), m.rises)).or_insert_with(|| {
            vec![vec![Entry { delay: f64::NAN, slew: f64::NAN, energy: f64::NAN, window: f64::NAN }; point.loads.len()]; point.slews.len()]
        });
        let slot = table
            .get_mut(m.slew)
            .and_then(|row| row.get_mut(m.load))
            .with_context(|| format!("entry ({}, {}) lies off the {} by {} table", m.slew, m.load, point.slews.len(), point.loads.len()))?;
        let entry = &m.entry;
        // slowest side state: each figure is the largest over the states
        if slot.delay.is_nan() || entry.delay > slot.delay {
            slot.delay = entry.delay;
        }
        if slot.slew.is_nan() || entry.slew > slot.slew {
            slot.slew = entry.slew;
        }
        if slot.energy.is_nan() || entry.energy > slot.energy {
            slot.energy = entry.energy;
            slot.window = entry.window;
        }
    }
    for ((pin, rises), table) in &tables {
        for (i, row) in table.iter().enumerate() {
            if let Some(j) = row.iter().position(|entry| entry.delay.is_nan()) {
                bail!("{pin} {}: entry ({i}, {j}) was not measured", edge_name(*rises));
            }
        }
    }
    Ok(tables)
}

pub fn collect_entries(records: &[Record], plans: &[Vec<EdgePlan>], point: &Point) -> Result<Vec<Measured>> {
    let vdd = point.vdd;
    let mut measured = Vec::new();
    let mut seen = vec![vec![false; 0]; plans.len()];
    for (run, plan) in plans.iter().enumerate() {
        seen[run] = vec![false; plan.len()];
    }

    for record in records {
        if record.tag != "delay" {
            bail!("unexpected result line {}", record.tag);
        }
        record.index("setting")?; // grouped by block before, but it must still be a whole number
        let run = record.index("run")?;
        let edge = record.index("edge")?;
        let plan = plans
            .get(run)
            .and_then(|plan| plan.get(edge.wrapping_sub(1)))
            .with_context(|| format!("result line for unknown run {run} edge {edge}"))?;
        if seen[run][edge - 1] {
            bail!("run {run} edge {edge} reported twice");
        }
        seen[run][edge - 1] = true;

        let tin = record.get("tin")?;
        let supply_charge = -record.get("qe")?;
        // The load's C V^2 only where the loaded output rises: a falling one discharges to
        // ground. The event's energy is shared by every output that switches, loaded or not.
        let load = point.loads.get(plan.load).context("load index out of range")? * 1e-12;
        let rising = plan.switching.iter().filter(|(_, rises)| *rises).count() as f64;
        let internal = supply_charge * vdd - rising * load * vdd * vdd;
        if plan.sharing < plan.switching.len() {
            bail!("run {run} edge {edge}: {} measured outputs, but {} share the energy", plan.switching.len(), plan.sharing);
        }
        let share = internal / plan.sharing as f64;

        for (k, (pin, rises)) in plan.switching.iter().enumerate() {
            let final_level = record.get(&format!("final{}", k + 1))?;
            let target = if *rises { vdd } else { 0.0 };
            if (final_level - target).abs() > SETTLED * vdd {
                bail!("run {run} edge {edge}: {pin} ends at {final_level} V, not at {target} V");
            }
            let delay = (record.get(&format!("delay{}", k + 1))? - tin) * 1e9;
            let slew = record.get(&format!("slew{}", k + 1))? * 1e9 / point.slew_derate;
            if slew <= 0.0 {
                bail!("run {run} edge {edge}: {pin} has slew {slew} ns");
            }
            let entry = Entry { delay, slew, energy: share * 1e12, window: plan.window * 1e9 };
            measured.push(Measured { slew: plan.slew, load: plan.load, state: plan.state, pin: pin.clone(), rises: *rises, entry });
        }
    }

    for (run, edges) in seen.iter().enumerate() {
        if let Some(edge) = edges.iter().position(|seen| !seen) {
            bail!("run {run} edge {} has no result line", edge + 1);
        }
    }
    Ok(measured)
}
