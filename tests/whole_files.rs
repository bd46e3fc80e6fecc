use std::fs;
use std::path::Path;
use std::process::Command;
use std::sync::Mutex;

use kalvt::liberty::writer::{write_file, write_library};
use kalvt::variation::write_json;

#[path = "common/library.rs"]
mod library;
use library::library;

// The file-size limit holds for the whole test process, the test harness's own output included,
// which CI sends to a file larger than the limit. So the cases run one after another in a single
// test, and no other test of this file runs while the limit is tight.
static LIMIT: Mutex<()> = Mutex::new(());

// HELPERS

// Runs `write` under a file-size limit, with SIGXFSZ ignored as kalvt ignores it.
fn limited<T>(bytes: u64, write: impl FnOnce() -> T) -> T {
    let _turn = LIMIT.lock().unwrap();
    kalvt::files::ignore_file_size_signal();
    let mut old = libc::rlimit { rlim_cur: 0, rlim_max: 0 };
    // SAFETY: both calls only read or set this process's limit through a valid pointer.
    unsafe {
        assert_eq!(libc::getrlimit(libc::RLIMIT_FSIZE, &mut old), 0);
        let tight = libc::rlimit { rlim_cur: bytes.min(old.rlim_max), rlim_max: old.rlim_max };
        assert_eq!(libc::setrlimit(libc::RLIMIT_FSIZE, &tight), 0);
    }
    let result = write();
    // SAFETY: as above; the soft limit goes back up to what it was, which the hard limit allows.
    unsafe {
        assert_eq!(libc::setrlimit(libc::RLIMIT_FSIZE, &old), 0);
    }
    result
}

fn names(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = fs::read_dir(folder)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    names.sort();
    names
}

// The test library with its cells repeated under new names until its text passes `bytes`.
fn library_beyond(bytes: usize) -> kalvt::model::Library {
    let mut lib = library();
    let cells = lib.cells.clone();
    let mut copy = 0;
    while write_library(&lib).unwrap().len() <= bytes {
        for cell in &cells {
            let mut cell = cell.clone();
            cell.name = format!("{}_copy{copy}", cell.name);
            lib.cells.push(cell);
        }
        copy += 1;
    }
    lib
}

// WRITERS

fn liberty_over_the_limit_keeps_the_earlier_library() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("kalvt_test.lib");
    write_file(&path, &library()).unwrap();
    let earlier = fs::read(&path).unwrap();
    let limit = earlier.len() as u64 + 1024;

    let larger = library_beyond(limit as usize);
    let message = format!("{:#}", limited(limit, || write_file(&path, &larger)).unwrap_err());
    assert!(message.contains("kalvt_test.lib"), "{message}");
    assert_eq!(fs::read(&path).unwrap(), earlier, "the earlier library changed");
    assert_eq!(names(folder.path()), vec!["kalvt_test.lib".to_string()]);

    // below the limit the same writer replaces the file
    let mut renamed = library();
    renamed.name.push_str("_renamed");
    limited(limit, || write_file(&path, &renamed)).unwrap();
    assert_eq!(fs::read(&path).unwrap(), write_library(&renamed).unwrap().into_bytes());
}

fn json_over_the_limit_keeps_the_earlier_file() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("sensitivity").join("yield_1p20V_25C.json");
    let small: Vec<f64> = (0..10).map(|k| k as f64 * 0.25).collect();
    write_json(&path, &small).unwrap();
    let earlier = fs::read(&path).unwrap();

    let large: Vec<f64> = (0..4000).map(|k| k as f64 * 0.25).collect();
    let message = format!("{:#}", limited(12 * 1024, || write_json(&path, &large)).unwrap_err());
    assert!(message.contains("yield_1p20V_25C.json"), "{message}");
    assert_eq!(fs::read(&path).unwrap(), earlier, "the earlier file changed");
    assert_eq!(names(path.parent().unwrap()), vec!["yield_1p20V_25C.json".to_string()]);
}

// COMMAND

// `kalvt yield --json` under `ulimit -f 1` in a shell, as a user would run it: the command
// reports the file and exits 1 instead of dying on SIGXFSZ, and the earlier report stays whole.
fn command_over_the_limit_names_the_file() {
    let folder = tempfile::tempdir().unwrap();
    let input = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/yield/section6.toml");
    let kalvt = env!("CARGO_BIN_EXE_kalvt");
    let run = |limit: Option<u32>| {
        let script = match limit {
            Some(blocks) => format!("ulimit -f {blocks}; exec \"$0\" \"$@\""),
            None => "exec \"$0\" \"$@\"".to_string(),
        };
        Command::new("sh")
            .args(["-c", &script, kalvt, "yield", "--input"])
            .arg(&input)
            .args(["--json", "report.json"])
            .current_dir(folder.path())
            .output()
            .unwrap()
    };

    assert!(run(None).status.success());
    let earlier = fs::read(folder.path().join("report.json")).unwrap();
    assert!(earlier.len() > 1024, "the report must pass the 1 KiB limit");
    fs::write(folder.path().join("report.json"), &earlier[..earlier.len() - 1]).unwrap();
    let shortened = fs::read(folder.path().join("report.json")).unwrap();

    let output = run(Some(1));
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("report.json") && stderr.contains("File too large"), "{stderr}");
    assert_eq!(fs::read(folder.path().join("report.json")).unwrap(), shortened);
    assert_eq!(names(folder.path()), vec!["report.json".to_string()]);
}

#[test]
fn writes_over_a_file_size_limit_keep_the_earlier_files() {
    liberty_over_the_limit_keeps_the_earlier_library();
    json_over_the_limit_keeps_the_earlier_file();
    command_over_the_limit_names_the_file();
}
