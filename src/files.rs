use std::fs::{self, File};
use std::io::Write;
use std::path::Path;
use std::sync::atomic::{AtomicU64, Ordering};

use anyhow::{Context, Result};

static TEMPORARY_COUNT: AtomicU64 = AtomicU64::new(0);

// WHOLE FILES

// Writes a file whole or not at all. The bytes go to a temporary file in the same folder, which
// is renamed over the old file once it is written and synced, so a write that fails (a full disk,
// a file-size limit) leaves the old file as it was and removes its temporary file.
pub fn write_whole(path: &Path, bytes: impl AsRef<[u8]>) -> Result<()> {
    let folder = match path.parent() {
        Some(folder) if !folder.as_os_str().is_empty() => folder,
        _ => Path::new("."),
    };
    let name = path
        .file_name()
        .with_context(|| format!("cannot write {}: no file name", path.display()))?
        .to_string_lossy();
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;

    let count = TEMPORARY_COUNT.fetch_add(1, Ordering::Relaxed);
    let temporary = folder.join(format!(".{name}.{}.{count}.tmp", std::process::id()));
    let written = File::create(&temporary)
        .and_then(|mut file| {
            file.write_all(bytes.as_ref())?;
            file.sync_all()
        })
        .with_context(|| format!("cannot write {}", path.display()));
    if let Err(error) = written {
        let _ = fs::remove_file(&temporary);
        return Err(error);
    }
    if let Err(error) = fs::rename(&temporary, path) {
        let _ = fs::remove_file(&temporary);
        return Err(error).with_context(|| format!("cannot move {} over {}", temporary.display(), path.display()));
    }
    Ok(())
}

// A process over its file-size limit gets SIGXFSZ, which ends it in the middle of a write and
// leaves the temporary file behind. Ignored, the signal turns into a write error that names the
// file, and the temporary file is removed.
pub fn ignore_file_size_signal() {
    // SAFETY: setting a signal's disposition to SIG_IGN installs no handler code.
    unsafe {
        libc::signal(libc::SIGXFSZ, libc::SIG_IGN);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn replaces_the_old_file() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("a.lib");
        write_whole(&path, "old").unwrap();
        write_whole(&path, "new text").unwrap();
        assert_eq!(fs::read_to_string(&path).unwrap(), "new text");
        assert_eq!(fs::read_dir(folder.path()).unwrap().count(), 1);
    }

    #[test]
    fn makes_the_folder() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("lib/delay/a.lib");
        write_whole(&path, "text").unwrap();
        assert_eq!(fs::read_to_string(&path).unwrap(), "text");
    }

    #[test]
    fn folder_in_the_way_fails_and_leaves_no_temporary_file() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("a.lib");
        fs::create_dir(&path).unwrap();
        fs::write(path.join("inside"), "kept").unwrap();
        let message = format!("{:#}", write_whole(&path, "text").unwrap_err());
        assert!(message.contains("a.lib"), "{message}");
        let names: Vec<String> = fs::read_dir(folder.path())
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
            .collect();
        assert_eq!(names, vec!["a.lib".to_string()]);
        assert_eq!(fs::read_to_string(path.join("inside")).unwrap(), "kept");
    }
}
