use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::sync::Once;

use kalvt::spice::deck::Place;
use kalvt::spice::session::{Runner, STOPPED_LOG, Session, retried_deck, stopped_on_time_step};

// Every test of this file runs a stand-in ngspice, first on PATH, that answers `-v`, records each
// session's charge tolerance in `calls` beside it, prints "timestep too small" for a deck whose
// option line sets one of 1e-16 C or none, and ends every run with a good result line.

const STAND_IN: &str = r#"#!/bin/sh
if [ "$1" = "-v" ]; then echo "ngspice-45 stand-in"; exit 0; fi
option=$(grep -m1 '^\.option' deck.sp)
echo "$option" >> "$(dirname "$0")/calls"
case "$option" in
    *chgtol=1e-17*) ;;
    *chgtol=1e-15*) ;;
    *) echo 'doAnalyses: TRAN:  Timestep too small; time = 6.209e-09, timestep = 2.5e-23: trouble with node "v.x1.vdvtxp1#branch"' >&2 ;;
esac
echo "KALVT delay setting 0 point 0 run 0 edge 1 vdd 1.2 th 0.98 tin 1.5e-09 delay1 1.8e-09"
echo "KALVT end"
"#;

fn bin() -> PathBuf {
    std::env::temp_dir().join(format!("kalvt-session-retry-{}", std::process::id()))
}

fn stand_in() {
    static ONCE: Once = Once::new();
    ONCE.call_once(|| {
        let bin = bin();
        fs::create_dir_all(&bin).unwrap();
        let script = bin.join("ngspice");
        fs::write(&script, STAND_IN).unwrap();
        fs::set_permissions(&script, fs::Permissions::from_mode(0o755)).unwrap();
        let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap());
        // SAFETY: set before any thread of this file starts a process, and the same for all
        unsafe { std::env::set_var("PATH", path) };
    });
}

fn calls() -> Vec<String> {
    fs::read_to_string(bin().join("calls")).unwrap_or_default().lines().map(str::to_string).collect()
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"))
}

fn session(folder: &Path, option: &str) -> Session {
    Session {
        folder: folder.join("run"),
        deck: format!("* bench\n{option}\n.control\nrun\n.endc\n.end\n"),
        netlist: format!("* netlist of {}\n", folder.display()),
        points: vec![Place { vdd: 1.2, temperature: 25.0 }],
    }
}

// 25 C read by the bench's thermometer: 1 kOhm with tc1 0.01 about 27 C
const READING: f64 = 0.98;

#[test]
fn the_retried_deck_takes_a_tenth_of_the_charge_tolerance() {
    let deck = "* bench\n.option method=gear reltol=1e-3 chgtol=0.0000000000000001\n.tran 1p 1n\n";
    assert_eq!(retried_deck(deck).unwrap(), "* bench\n.option method=gear reltol=1e-3 chgtol=1e-17\n.tran 1p 1n\n");
    // without one, a tenth of ngspice's own 1e-14 C
    assert_eq!(retried_deck("* bench\n.option method=gear\n").unwrap(), "* bench\n.option method=gear chgtol=1e-15\n");
    // only the first option line
    assert_eq!(retried_deck("* b\n.option chgtol=1e-14\n.option reltol=1e-4").unwrap(), "* b\n.option chgtol=1e-15\n.option reltol=1e-4");
    assert!(retried_deck("* bench\n.tran 1p 1n\n").is_err());
    assert!(retried_deck("* bench\n.option chgtol=tight\n").is_err());

    assert!(stopped_on_time_step("doAnalyses: TRAN:  Timestep too small; time = 7.209e-09"));
    assert!(!stopped_on_time_step("tran simulation(s) aborted"));
}

#[test]
fn a_session_that_stops_on_a_time_step_runs_again_once_and_is_cached_so() {
    stand_in();
    let folder = tempfile::tempdir().unwrap();
    let cache = folder.path().join("cache");
    let runner = Runner::new(&pdk_root(), Some(cache.clone())).unwrap();
    let session = session(folder.path(), ".option method=gear reltol=1e-3 chgtol=0.0000000000000001");
    // the other tests of this file set other tolerances
    let mine = || -> Vec<String> {
        calls().into_iter().filter(|call| call.ends_with("chgtol=0.0000000000000001") || call.ends_with("chgtol=1e-17")).collect()
    };

    let records = runner.run(&session).unwrap_or_else(|error| panic!("{error:#}"));
    assert_eq!(records.len(), 1);
    assert_eq!(records[0].get("th").unwrap(), READING);
    let mine_now = mine();
    assert_eq!(mine_now.len(), 2, "{mine_now:?}");
    assert!(mine_now[1].ends_with("chgtol=1e-17"), "{mine_now:?}");
    assert!(stopped_on_time_step(&fs::read_to_string(session.folder.join(STOPPED_LOG)).unwrap()));
    assert!(!stopped_on_time_step(&fs::read_to_string(session.folder.join("ngspice.log")).unwrap()));
    // both runs count to the session's core-seconds
    assert_eq!(runner.seconds.lock().unwrap().iter().filter(|(run, _)| *run == session.folder).count(), 2);

    // read again from the retry's entry, without ngspice
    let again = Runner::new(&pdk_root(), Some(cache)).unwrap();
    assert_eq!(again.run(&session).unwrap(), records);
    assert_eq!(mine().len(), 2);
}

#[test]
fn a_session_that_stops_again_fails() {
    stand_in();
    let folder = tempfile::tempdir().unwrap();
    let runner = Runner::new(&pdk_root(), None).unwrap();
    // 1e-13 C: its tenth, 1e-14 C, stops the stand-in too
    let session = session(folder.path(), ".option method=gear chgtol=1e-13");
    let error = format!("{:#}", runner.run(&session).unwrap_err());
    assert!(error.contains("run again with a tenth of its charge tolerance"), "{error}");
    assert!(error.contains("timestep too small"), "{error}");
}

#[test]
fn a_session_without_an_option_line_that_stops_fails() {
    stand_in();
    let folder = tempfile::tempdir().unwrap();
    let runner = Runner::new(&pdk_root(), None).unwrap();
    let session = session(folder.path(), "* no options");
    let error = format!("{:#}", runner.run(&session).unwrap_err());
    assert!(error.contains("stopped on a time step") && error.contains("no .option line"), "{error}");
}

#[test]
fn a_session_that_runs_through_runs_once() {
    stand_in();
    let folder = tempfile::tempdir().unwrap();
    let runner = Runner::new(&pdk_root(), None).unwrap();
    let session = session(folder.path(), ".option method=gear chgtol=1e-15");
    runner.run(&session).unwrap_or_else(|error| panic!("{error:#}"));
    let mine = calls().iter().filter(|call| call.ends_with("chgtol=1e-15")).count();
    assert_eq!(mine, 1);
    assert!(!session.folder.join(STOPPED_LOG).exists());
}
