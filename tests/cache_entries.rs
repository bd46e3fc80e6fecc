use std::fs;
use std::path::{Path, PathBuf};

use kalvt::spice::cache;
use kalvt::spice::deck::Place;
use kalvt::spice::session::{Record, Runner, Session};

const LINE: &str = "KALVT leakage setting 0 point 0 run 0 vdd 1.2 th 0.98 power 332.49";
const END: &str = "KALVT end";

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"))
}

// A session whose entry is stored with `output` and then changed by `edit`, read back through the
// runner. The deck is no bench, so the session would fail if it were simulated; the run folder
// shows that it never was.
fn read_back(output: &str, edit: impl FnOnce(&Path)) -> Result<Vec<Record>, String> {
    let folder = tempfile::tempdir().unwrap();
    let entries = folder.path().join("cache");
    let runner = Runner::new(&pdk_root(), Some(entries.clone())).unwrap();
    let session = Session {
        folder: folder.path().join("run"),
        deck: "* a deck that is never simulated\n.end\n".to_string(),
        netlist: String::new(),
        points: vec![Place { vdd: 1.2, temperature: 25.0 }],
    };
    let key = cache::key(&session.deck, &session.netlist, &runner.model_files, &runner.ngspice_version).unwrap();
    cache::store(&entries, &key, output).unwrap();
    edit(&entries.join(format!("{key}.json")));
    let result = runner.run(&session).map_err(|error| format!("{error:#}"));
    assert!(!session.folder.exists(), "the session was simulated");
    result
}

#[test]
fn stored_entry_is_read() {
    let records = read_back(&format!("{LINE}\n{END}"), |_| {}).unwrap();
    assert_eq!(records.len(), 1);
    assert_eq!(records[0].get("power").unwrap(), 332.49);
}

#[test]
fn entry_with_one_digit_changed_fails() {
    let message = read_back(&format!("{LINE}\n{END}"), |path| {
        let text = fs::read_to_string(path).unwrap();
        assert_eq!(text.matches("332.49").count(), 1);
        fs::write(path, text.replace("332.49", "372.49")).unwrap();
    })
    .unwrap_err();
    assert!(message.contains("does not match its digest") && message.contains(".json"), "{message}");
}

#[test]
fn truncated_entry_fails() {
    let message = read_back(&format!("{LINE}\n{END}"), |path| {
        let text = fs::read_to_string(path).unwrap();
        fs::write(path, &text[..text.len() / 2]).unwrap();
    })
    .unwrap_err();
    assert!(message.contains("is garbled"), "{message}");
}

// An entry stored whole, digest and all, from a run that never reached its end line.
#[test]
fn entry_without_its_end_line_fails() {
    let message = read_back(LINE, |_| {}).unwrap_err();
    assert!(message.contains("stopped before its end line"), "{message}");
}
