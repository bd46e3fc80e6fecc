mod common;

use std::fs;

use kalvt::measure::leakage::{self, Preset};
use kalvt::spice::deck::Place;
use kalvt::spice::session::Session;

const NETLIST: &str = "* made-up cell\n.subckt cellx Q D VDD VSS dl=0 dvt=0\nVdvtXP1 XP1_g inner dc 'dvt'\nXP1 Q XP1_g VDD VDD pmos\nVdvtXN1 inner XN1_g dc 'dvt'\nXN1 Q XN1_g stack VSS nmos\nXN2 stack D VSS VSS nmos\n.ends\n";

fn names(presets: &[Preset]) -> Vec<(&str, &str)> {
    presets.iter().map(|preset| (preset.node.as_str(), preset.param.as_str())).collect()
}

// PRESET NODES

#[test]
fn presets_are_the_outputs_and_the_inner_nets() {
    let presets = leakage::presets(NETLIST, "cellx", &["q".to_string()]).unwrap();
    assert_eq!(names(&presets), [("q", "preset_q"), ("x1.stack", "preset_x1_stack")]);
}

#[test]
fn a_netlist_without_the_cell_or_its_end_fails() {
    let message = format!("{:#}", leakage::presets(NETLIST, "celly", &["q".to_string()]).unwrap_err());
    assert!(message.contains("no .subckt line"), "{message}");
    let open = NETLIST.replace(".ends\n", "");
    assert!(format!("{:#}", leakage::presets(&open, "cellx", &[]).unwrap_err()).contains("no .ends"));
    let short = NETLIST.replace("XN2 stack D VSS VSS nmos", "XN2 stack D");
    assert!(format!("{:#}", leakage::presets(&short, "cellx", &[]).unwrap_err()).contains("fewer than four nodes"));
    let bare = ".subckt cellx Q VDD VSS\nXP1 Q Q VDD VDD pmos\n.ends\n";
    assert!(format!("{:#}", leakage::presets(bare, "cellx", &["q".to_string()]).unwrap_err()).contains("no inner net"));
}

// WITH NGSPICE

// Every state of sg13g2_dfrbp_1 holds its stored value at the operating point, which an operating
// point without the presets does not: there states with RESET_B high come back in the state that a
// fresh operating point finds.
#[test]
fn presets_hold_the_stored_state() {
    let (mut cell, runner, build) = common::ci_cell("sg13g2_dfrbp_1");
    cell.point.temperature = 25.0;
    let result = leakage::measure(&runner, &cell, build.path().join("leakage")).unwrap_or_else(|error| panic!("{error:#}"));
    assert_eq!(result.states.len(), cell.cell.leakage_when.len());
    for (when, power) in &result.states {
        assert!(*power > 50.0 && *power < 5000.0, "{when}: {power} pW");
    }

    let deck = fs::read_to_string(build.path().join("leakage/deck.sp")).unwrap();
    assert!(deck.contains(".nodeset v(x1.net2)"), "no preset of the master latch");
    let unset: String = deck.lines().filter(|line| !line.starts_with(".nodeset")).collect::<Vec<_>>().join("\n");
    let records = runner
        .run(&Session {
            folder: build.path().join("unset"),
            deck: unset,
            netlist: cell.netlist.clone(),
            points: vec![Place { vdd: cell.point.vdd, temperature: cell.point.temperature }],
        })
        .unwrap();
    let flipped = records
        .iter()
        .filter(|record| {
            let when = &cell.cell.leakage_when[record.index("run").unwrap()];
            let (_, stored) = leakage::state(&cell.roles, when).unwrap();
            let high = cell.roles.level("Q", stored);
            (record.get("out1").unwrap() > 0.6) != high
        })
        .count();
    println!("{flipped} of {} states flipped without the presets", records.len());
    assert!(flipped > 0, "no state flipped without the presets");
}
