use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

use crate::files;

const MODEL_FOLDER: &str = "ihp-sg13g2/libs.tech/ngspice/models";
const OSDI_FOLDER: &str = "ihp-sg13g2/libs.tech/ngspice/osdi";

// Every corner section of cornerMOSlv.lib that a point can select (mos_tt, mos_ss, mos_ff, mos_sf,
// mos_fs) loads sg13g2_moslv_mod.lib, which loads the parameter file.
const MODEL_NAMES: [&str; 3] = [
    "cornerMOSlv.lib",
    "sg13g2_moslv_mod.lib",
    "sg13g2_moslv_parm.lib",
];
// Every plug-in that the kit's .spiceinit loads, and the .spiceinit itself.
const OSDI_NAMES: [&str; 4] = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"];
const SPICEINIT: &str = "ihp-sg13g2/libs.tech/ngspice/.spiceinit";

// KEY

pub fn key(
    deck: &str,
    netlist: &str,
    model_files: &[PathBuf],
    ngspice_version: &str,
) -> Result<String> {
    let mut hasher = Sha256::new();
    field(&mut hasher, b"deck", deck.as_bytes());
    field(&mut hasher, b"netlist", netlist.as_bytes());

    for path in model_files {
        let content =
            fs::read(path).with_context(|| format!("cannot read model file {}", path.display()))?;
        let name = path
            .file_name()
            .map(|name| name.to_string_lossy().into_owned())
            .unwrap_or_default();
        field(&mut hasher, b"model", name.as_bytes());
        field(&mut hasher, b"content", &Sha256::digest(&content));
    }

    field(&mut hasher, b"ngspice", ngspice_version.as_bytes());
    Ok(hex(&hasher.finalize()))
}

// Each field carries its length, so moving text from the deck into the netlist changes the key.
fn field(hasher: &mut Sha256, label: &[u8], bytes: &[u8]) {
    hasher.update(label);
    hasher.update((bytes.len() as u64).to_le_bytes());
    hasher.update(bytes);
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

pub fn ngspice_version() -> Result<String> {
    let output = Command::new("ngspice")
        .arg("-v")
        .output()
        .context("cannot run ngspice -v")?;
    if !output.status.success() {
        bail!("ngspice -v failed with {}", output.status);
    }
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .find(|line| line.contains("ngspice"))
        .map(|line| line.trim().to_string())
        .context("ngspice -v printed no line naming ngspice")
}

pub fn model_files(pdk_root: &Path) -> Vec<PathBuf> {
    let models = MODEL_NAMES
        .iter()
        .map(|name| pdk_root.join(MODEL_FOLDER).join(name));
    let osdi = OSDI_NAMES
        .iter()
        .map(|name| pdk_root.join(OSDI_FOLDER).join(name));
    models
        .chain(osdi)
        .chain(std::iter::once(pdk_root.join(SPICEINIT)))
        .collect()
}

// ENTRIES

fn entry_path(dir: &Path, key: &str) -> Result<PathBuf> {
    if key.len() != 64
        || !key
            .bytes()
            .all(|byte| matches!(byte, b'0'..=b'9' | b'a'..=b'f'))
    {
        bail!("cache key {key:?} is not 64 lowercase hex digits");
    }
    Ok(dir.join(format!("{key}.json")))
}

// An entry holds a session's result lines and the SHA-256 of that text. Every read checks the
// digest, so an entry changed after it was stored fails the run and is never read as a result.
#[derive(Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
struct Entry {
    output: String,
    sha256: String,
}

pub fn load(dir: &Path, key: &str) -> Result<Option<String>> {
    let path = entry_path(dir, key)?;
    let text = match fs::read_to_string(&path) {
        Ok(text) => text,
        Err(error) if error.kind() == ErrorKind::NotFound => return Ok(None),
        Err(error) => {
            return Err(error)
                .with_context(|| format!("cannot read cache entry {}", path.display()));
        }
    };
    let entry: Entry = serde_json::from_str(&text)
        .with_context(|| format!("cache entry {} is garbled; remove it to simulate its session again", path.display()))?;
    if hex(&Sha256::digest(entry.output.as_bytes())) != entry.sha256 {
        bail!(
            "cache entry {} does not match its digest, so it was changed after it was stored; remove it to simulate its session again",
            path.display()
        );
    }
    Ok(Some(entry.output))
}

pub fn store(dir: &Path, key: &str, output: &str) -> Result<()> {
    let path = entry_path(dir, key)?;
    let entry = Entry { output: output.to_string(), sha256: hex(&Sha256::digest(output.as_bytes())) };
    let text = serde_json::to_string_pretty(&entry).context("cannot serialise cache entry")?;
    files::write_whole(&path, text).context("cache entry")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn models(folder: &Path) -> Vec<PathBuf> {
        let paths = vec![folder.join("cornerMOSlv.lib"), folder.join("psp103.osdi")];
        fs::write(&paths[0], ".LIB mos_tt\n.ENDL mos_tt\n").unwrap();
        fs::write(&paths[1], [0u8, 1, 2, 3]).unwrap();
        paths
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/cache")
            .join(name)
    }

    // KEY

    #[test]
    fn same_inputs_same_key() {
        let folder = tempfile::tempdir().unwrap();
        let paths = models(folder.path());
        let first = key("deck", "netlist", &paths, "ngspice-45").unwrap();
        let second = key("deck", "netlist", &paths, "ngspice-45").unwrap();
        assert_eq!(first, second);
        assert_eq!(first.len(), 64);
    }

    #[test]
    fn changed_input_changes_key() {
        let folder = tempfile::tempdir().unwrap();
        let paths = models(folder.path());
        let base = key("deck", "netlist", &paths, "ngspice-45").unwrap();
        assert_ne!(base, key("deck ", "netlist", &paths, "ngspice-45").unwrap());
        assert_ne!(base, key("deck", "netlist ", &paths, "ngspice-45").unwrap());
        assert_ne!(base, key("deckn", "etlist", &paths, "ngspice-45").unwrap());
        assert_ne!(base, key("deck", "netlist", &paths, "ngspice-44").unwrap());
        assert_ne!(
            base,
            key("deck", "netlist", &paths[..1], "ngspice-45").unwrap()
        );

        fs::write(&paths[1], [0u8, 1, 2, 4]).unwrap();
        assert_ne!(base, key("deck", "netlist", &paths, "ngspice-45").unwrap());
    }

    #[test]
    fn missing_model_file_fails() {
        let folder = tempfile::tempdir().unwrap();
        let mut paths = models(folder.path());
        paths.push(folder.path().join("sg13g2_moslv_mod.lib"));
        let message = format!(
            "{:#}",
            key("deck", "netlist", &paths, "ngspice-45").unwrap_err()
        );
        assert!(message.contains("sg13g2_moslv_mod.lib"), "{message}");
    }

    #[test]
    fn version_names_ngspice() {
        let version = ngspice_version().expect("ngspice must be installed");
        assert!(version.contains("ngspice"), "{version}");
    }

    #[test]
    fn model_files_cover_every_corner() {
        let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"));
        let files = model_files(&root);
        for path in &files {
            assert!(path.is_file(), "{} is missing", path.display());
        }

        // follow every include of each corner section that a point can select
        let folder = root.join(MODEL_FOLDER);
        let corners = fs::read_to_string(folder.join("cornerMOSlv.lib")).unwrap();
        for process in crate::config::PROCESSES {
            let start = corners.find(&format!(".LIB mos_{process}\n")).expect("corner section");
            let end = start + corners[start..].find(&format!(".ENDL mos_{process}")).expect("end of corner section");
            let mut pending = vec![corners[start..end].to_string()];
            while let Some(text) = pending.pop() {
                for line in text.lines() {
                    let tokens: Vec<&str> = line.split_whitespace().collect();
                    if tokens.len() == 2 && tokens[0].eq_ignore_ascii_case(".include") {
                        let included = folder.join(tokens[1]);
                        assert!(files.contains(&included), "{} of mos_{process} is not in the key", included.display());
                        pending.push(fs::read_to_string(&included).unwrap());
                    }
                }
            }
        }
    }

    // ENTRIES

    #[test]
    fn store_then_load() {
        let folder = tempfile::tempdir().unwrap();
        let dir = folder.path().join("cache");
        let entry = "a".repeat(64);
        let output = "KALVT leakage point 0 power 332.49\nKALVT end";

        assert_eq!(load(&dir, &entry).unwrap(), None);
        store(&dir, &entry, output).unwrap();
        assert_eq!(load(&dir, &entry).unwrap().as_deref(), Some(output));
        assert_eq!(fs::read_dir(&dir).unwrap().count(), 1);
    }

    #[test]
    fn changed_digit_fails() {
        let folder = tempfile::tempdir().unwrap();
        let entry = "e".repeat(64);
        store(folder.path(), &entry, "KALVT leakage point 0 power 332.49\nKALVT end").unwrap();
        let path = folder.path().join(format!("{entry}.json"));
        let text = fs::read_to_string(&path).unwrap();
        fs::write(&path, text.replace("332.49", "372.49")).unwrap();
        let message = format!("{:#}", load(folder.path(), &entry).unwrap_err());
        assert!(message.contains(&format!("{entry}.json")) && message.contains("digest"), "{message}");
    }

    #[test]
    fn changed_digest_fails() {
        let folder = tempfile::tempdir().unwrap();
        let entry = "f".repeat(64);
        store(folder.path(), &entry, "KALVT end").unwrap();
        let path = folder.path().join(format!("{entry}.json"));
        let text = fs::read_to_string(&path).unwrap();
        let digest = hex(&Sha256::digest(b"KALVT end"));
        let changed = format!("{}{}", &digest[..63], if digest.ends_with('0') { '1' } else { '0' });
        fs::write(&path, text.replace(&digest, &changed)).unwrap();
        assert!(load(folder.path(), &entry).is_err());
    }

    #[test]
    fn entry_without_digest_fails() {
        let folder = tempfile::tempdir().unwrap();
        let entry = "0".repeat(64);
        fs::write(folder.path().join(format!("{entry}.json")), r#"{"output": "KALVT end"}"#).unwrap();
        let message = format!("{:#}", load(folder.path(), &entry).unwrap_err());
        assert!(message.contains("garbled") && message.contains("sha256"), "{message}");
    }

    #[test]
    fn garbled_entry_fails() {
        let folder = tempfile::tempdir().unwrap();
        let entry = "b".repeat(64);
        fs::copy(
            case("garbled.json"),
            folder.path().join(format!("{entry}.json")),
        )
        .unwrap();
        let message = format!("{:#}", load(folder.path(), &entry).unwrap_err());
        assert!(
            message.contains(&format!("{entry}.json")) && message.contains("garbled"),
            "{message}"
        );
    }

    #[test]
    fn empty_entry_fails() {
        let folder = tempfile::tempdir().unwrap();
        let entry = "c".repeat(64);
        fs::write(folder.path().join(format!("{entry}.json")), "").unwrap();
        assert!(load(folder.path(), &entry).is_err());
    }

    #[test]
    fn malformed_key_fails() {
        let folder = tempfile::tempdir().unwrap();
        assert!(load(folder.path(), &"d".repeat(63)).is_err());
        assert!(load(folder.path(), &"d".repeat(65)).is_err());
        assert!(store(folder.path(), &"D".repeat(64), "KALVT end").is_err());
        assert!(load(folder.path(), &"d".repeat(64)).unwrap().is_none());
    }
}
