mod common;

use std::collections::BTreeMap;

use kalvt::measure::delay::{Arc, ArcKind, render};

// One run of a rendered delay deck: the capacitance each output node is given, and the nodes
// whose delay, transition and final level are measured.
#[derive(Debug, Default)]
struct Run {
    label: String,
    loads: BTreeMap<String, f64>,
    measured: Vec<String>,
}

fn runs(deck: &str) -> Vec<Run> {
    let mut runs: Vec<Run> = Vec::new();
    for line in deck.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if line.starts_with("* ") && line.contains(" from ") && line.contains(", slew ") {
            runs.push(Run { label: line.to_string(), ..Run::default() });
        } else if words.len() == 4 && words[0] == "alter" && words[1].starts_with('c') && words[2] == "=" {
            let run = runs.last_mut().expect("an alter line before the first run");
            let value: f64 = words[3].parse().unwrap_or_else(|_| panic!("garbled load in {line:?}"));
            run.loads.insert(words[1][1..].to_string(), value);
        } else if words.len() > 4 && words[0] == "meas" && words[2].starts_with('d') && words[3] == "when" {
            let node = words[4].trim_start_matches("v(").split(')').next().unwrap().to_string();
            runs.last_mut().expect("a meas line before the first run").measured.push(node);
        }
    }
    runs
}

// Every run loads the output it measures with a table load and leaves the other output with
// no added capacitance; over the runs both outputs are measured at every load and side state.
fn check_other_output_open(kind: ArcKind, related: &str, states: usize) {
    let (cell, _runner, _build) = common::ci_cell("sg13g2_dfrbp_1");
    let arc = Arc { kind, related: related.to_string() };
    let (deck, plans) = render(&cell.bench, &cell.roles, &cell.point, &arc).unwrap();
    let runs = runs(&deck);
    let grid = cell.point.slews.len() * cell.point.loads.len();
    assert_eq!(runs.len(), grid * states * 2, "{} runs", runs.len());
    assert_eq!(plans.len(), runs.len());

    let mut measured_at = BTreeMap::new();
    for (run, plan) in runs.iter().zip(&plans) {
        assert_eq!(run.loads.len(), 2, "{}: {:?}", run.label, run.loads);
        let loaded: Vec<(&String, &f64)> = run.loads.iter().filter(|(_, value)| **value != 0.0).collect();
        assert_eq!(loaded.len(), 1, "{}: {:?}", run.label, run.loads);
        let (node, value) = loaded[0];
        let load = cell.point.loads[plan[0].load];
        assert!((value - load * 1e-12).abs() <= 1e-27, "{}: {node} carries {value} F, not {load} pF", run.label);
        assert!(!run.measured.is_empty() && run.measured.iter().all(|measured| measured == node), "{}: {:?}", run.label, run.measured);
        for edge in plan {
            assert_eq!(edge.switching.len(), 1);
            assert_eq!(edge.sharing, 2);
            assert_eq!(edge.switching[0].0.to_lowercase(), *node);
        }
        *measured_at.entry((node.clone(), plan[0].slew, plan[0].load)).or_insert(0) += 1;
    }
    assert_eq!(measured_at.len(), grid * 2);
    assert!(measured_at.values().all(|count| *count == states));
}

#[test]
fn edge_arc_leaves_the_other_output_open() {
    check_other_output_open(ArcKind::Edge, "CLK", 1);
}

#[test]
fn clear_arc_leaves_the_other_output_open() {
    check_other_output_open(ArcKind::Clear, "RESET_B", 4);
}

#[test]
fn single_output_carries_its_load() {
    let (cell, _runner, _build) = common::ci_cell("sg13g2_dlhq_1");
    let arc = Arc { kind: ArcKind::Edge, related: "GATE".to_string() };
    let (deck, plans) = render(&cell.bench, &cell.roles, &cell.point, &arc).unwrap();
    let runs = runs(&deck);
    assert_eq!(runs.len(), cell.point.slews.len() * cell.point.loads.len());
    for (run, plan) in runs.iter().zip(&plans) {
        let load = cell.point.loads[plan[0].load];
        assert_eq!(run.loads.len(), 1);
        assert!((run.loads["q"] - load * 1e-12).abs() <= 1e-27, "{}", run.label);
        assert_eq!(plan[0].sharing, 1);
    }
}
