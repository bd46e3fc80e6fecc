use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::{Arc, Mutex};

use anyhow::{Context, Result, bail};

use crate::spice::cache;
use crate::spice::deck::Place;

const PREFIX: &str = "KALVT";
const END_TAG: &str = "end";
const POINT_TOLERANCE: f64 = 1e-3; // supply and thermometer, relative
const THERMOMETER_TC1: f64 = 0.01; // rth tc1 in the bench, 1 mA through 1 kOhm
const THERMOMETER_TNOM: f64 = 27.0;

// Output lines that mean a run went wrong, whatever else it printed.
const FAILURE_MARKS: [&str; 7] = [
    "error",
    "failed",
    "timestep too small",
    "aborted",
    "no such vector",
    "not found",
    "cannot",
];

// RETRY

// ngspice's charge tolerance where a deck sets none
const DEFAULT_CHGTOL: f64 = 1e-14; // C

// The log of a session's first run where it stopped on a time step.
pub const STOPPED_LOG: &str = "stopped.log";

pub fn stopped_on_time_step(output: &str) -> bool {
    output.to_lowercase().contains("timestep too small")
}

// The deck with a tenth of the charge tolerance of its `.option` line. Two constraint sessions that
// stopped with "timestep too small" at the branch of a ΔVt source under 1e-16 C ran through under
// 1e-17 C, and the 154 entries of the block that stopped moved by at most 0.59 and 0.88 ps.
pub fn retried_deck(deck: &str) -> Result<String> {
    let mut found = false;
    let mut lines = Vec::new();
    for line in deck.lines() {
        if !found && line.trim_start().to_lowercase().starts_with(".option ") {
            found = true;
            let mut words: Vec<String> = Vec::new();
            let mut chgtol = None;
            for word in line.split_whitespace() {
                match word.to_lowercase().strip_prefix("chgtol=") {
                    Some(value) => {
                        let value: f64 = value.parse().with_context(|| format!("deck option {word} is not a number"))?;
                        chgtol = Some(value);
                    }
                    None => words.push(word.to_string()),
                }
            }
            // a tenth, printed as short as its twelve significant digits allow
            let tenth = chgtol.unwrap_or(DEFAULT_CHGTOL) / 10.0;
            let tenth: f64 = format!("{tenth:.11e}").parse().expect("a number printed in exponent form");
            words.push(format!("chgtol={tenth:e}"));
            lines.push(words.join(" "));
        } else {
            lines.push(line.to_string());
        }
    }
    if !found {
        bail!("the deck has no .option line to take a charge tolerance");
    }
    let mut text = lines.join("\n");
    if deck.ends_with('\n') {
        text.push('\n');
    }
    Ok(text)
}

// RESULT LINES

#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub tag: String,
    pub fields: Vec<(String, f64)>,
}

impl Record {
    pub fn get(&self, key: &str) -> Result<f64> {
        self.fields
            .iter()
            .find(|(name, _)| name == key)
            .map(|(_, value)| *value)
            .with_context(|| format!("result line {} has no field {key}", self.tag))
    }

    // The point of the session that a result line belongs to.
    pub fn point(&self) -> Result<usize> {
        self.index("point")
    }

    // In a table session point p runs at setting p.
    pub fn own_setting(&self) -> Result<usize> {
        let point = self.point()?;
        match self.index("setting")? {
            setting if setting == point => Ok(point),
            other => bail!("result line {} of point {point} is from setting {other}", self.tag),
        }
    }

    // A run or edge number: whole and not negative.
    pub fn index(&self, key: &str) -> Result<usize> {
        let value = self.get(key)?;
        if value < 0.0 || value.fract() != 0.0 || value > u32::MAX as f64 {
            bail!("result line {}: {key} {value} is not a count", self.tag);
        }
        Ok(value as usize)
    }
}

pub fn parse_line(line: &str) -> Result<Record> {
    let mut words = line.split_whitespace();
    if words.next() != Some(PREFIX) {
        bail!("not a result line: {line:?}");
    }
    let tag = words
        .next()
        .with_context(|| format!("result line without a tag: {line:?}"))?
        .to_string();
    let words: Vec<&str> = words.collect();
    if words.len() % 2 != 0 {
        bail!("result line with an unpaired field: {line:?}");
    }
    let mut fields = Vec::new();
    for pair in words.chunks(2) {
        let value: f64 = pair[1]
            .parse()
            .with_context(|| format!("field {} is not a number in {line:?}", pair[0]))?;
        if !value.is_finite() {
            bail!("field {} is not finite in {line:?}", pair[0]);
        }
        if fields.iter().any(|(name, _)| name == pair[0]) {
            bail!("field {} appears twice in {line:?}", pair[0]);
        }
        fields.push((pair[0].to_string(), value));
    }
    Ok(Record { tag, fields })
}

// Thermometer reading at a temperature, in volts.
pub fn thermometer(temperature: f64) -> f64 {
    1.0 + THERMOMETER_TC1 * (temperature - THERMOMETER_TNOM)
}

pub fn check_point(record: &Record, vdd: f64, temperature: f64) -> Result<()> {
    let supply = record.get("vdd")?;
    let reading = record.get("th")?;
    let expected = thermometer(temperature);
    if ((supply - vdd) / vdd).abs() > POINT_TOLERANCE {
        bail!("result line {} ran at {supply} V, not at {vdd} V", record.tag);
    }
    if ((reading - expected) / expected).abs() > POINT_TOLERANCE {
        bail!(
            "result line {} read the thermometer at {reading} V, not at {expected} V for {temperature} C",
            record.tag
        );
    }
    Ok(())
}

// Every result line and the end line, or the reason the run failed. Each line is checked against
// the supply and temperature of its own point.
pub fn parse_output(text: &str, points: &[Place]) -> Result<Vec<Record>> {
    for line in text.lines() {
        let lower = line.to_lowercase();
        if let Some(mark) = FAILURE_MARKS.iter().find(|mark| lower.contains(*mark)) {
            bail!("ngspice printed {mark:?}: {}", line.trim());
        }
    }

    let mut records = Vec::new();
    let mut ended = false;
    for line in text.lines().filter(|line| line.trim_start().starts_with(PREFIX)) {
        if ended {
            bail!("result line after the end line: {line:?}");
        }
        let record = parse_line(line.trim())?;
        if record.tag == END_TAG {
            ended = true;
            continue;
        }
        let point = record.point()?;
        let place = points
            .get(point)
            .with_context(|| format!("result line {} of point {point}, but the session holds {}", record.tag, points.len()))?;
        check_point(&record, place.vdd, place.temperature)?;
        records.push(record);
    }
    if !ended {
        bail!("the run stopped before its end line");
    }
    Ok(records)
}

// SESSIONS

#[derive(Clone, Debug)]
pub struct Session {
    pub folder: PathBuf,
    pub deck: String,
    pub netlist: String,
    pub points: Vec<Place>, // by the point index of the result lines
}

#[derive(Clone, Debug)]
pub struct Runner {
    pub pdk_root: PathBuf,
    pub cache: Option<PathBuf>,
    pub model_files: Vec<PathBuf>,
    pub ngspice_version: String,
    pub sessions: Arc<Mutex<Vec<(PathBuf, usize)>>>, // folder and point count of every session run or read from the cache
    pub seconds: Arc<Mutex<Vec<(PathBuf, f64)>>>,    // folder and wall time of every ngspice process, one thread each
}

impl Runner {
    pub fn new(pdk_root: &Path, cache: Option<PathBuf>) -> Result<Runner> {
        Ok(Runner {
            pdk_root: pdk_root.to_path_buf(),
            cache,
            model_files: cache::model_files(pdk_root),
            ngspice_version: cache::ngspice_version()?,
            sessions: Arc::new(Mutex::new(Vec::new())),
            seconds: Arc::new(Mutex::new(Vec::new())),
        })
    }

    pub fn run(&self, session: &Session) -> Result<Vec<Record>> {
        self.sessions.lock().expect("session list").push((session.folder.clone(), session.points.len()));
        let retry = retried_deck(&session.deck).map(|deck| Session { deck, ..session.clone() });
        let key = self.key(session)?;
        let retry_key = match &retry {
            Ok(retry) => Some(self.key(retry)?),
            Err(_) => None,
        };

        // a session that once stopped on a time step is read from its retry's entry
        if let Some(cache) = &self.cache {
            for key in std::iter::once(&key).chain(&retry_key) {
                if let Some(output) = cache::load(cache, key)? {
                    return parse_output(&output, &session.points).with_context(|| format!("cache entry {key}"));
                }
            }
        }

        let output = self.simulate(session)?;
        if !stopped_on_time_step(&output) {
            let records = parse_output(&output, &session.points)
                .with_context(|| format!("session {}", session.folder.display()))?;
            self.store(&key, &output)?;
            return Ok(records);
        }

        let retry = retry.with_context(|| format!("session {} stopped on a time step", session.folder.display()))?;
        eprintln!("session {} stopped on \"timestep too small\"; running it again with a tenth of its charge tolerance", session.folder.display());
        let retried = self.simulate(&retry)?;
        fs::write(session.folder.join(STOPPED_LOG), &output)?;
        let records = parse_output(&retried, &session.points).with_context(|| {
            format!("session {}, run again with a tenth of its charge tolerance", session.folder.display())
        })?;
        self.store(&self.key(&retry)?, &retried)?;
        Ok(records)
    }

    fn key(&self, session: &Session) -> Result<String> {
        cache::key(&session.deck, &session.netlist, &self.model_files, &self.ngspice_version)
    }

    // Only the result lines are kept.
    fn store(&self, key: &str, output: &str) -> Result<()> {
        if let Some(cache) = &self.cache {
            let lines: Vec<&str> = output.lines().filter(|line| line.trim_start().starts_with(PREFIX)).collect();
            cache::store(cache, key, &lines.join("\n"))?;
        }
        Ok(())
    }

    // Seconds of ngspice in the session folders of one job: its own folder and those whose name
    // adds a suffix to it, such as the probe and split sessions of a clear arc.
    pub fn job_seconds(&self, folder: &Path) -> f64 {
        let name = folder.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
        self.seconds
            .lock()
            .expect("time list")
            .iter()
            .filter(|(session, _)| {
                session.parent() == folder.parent()
                    && session.file_name().is_some_and(|own| {
                        let own = own.to_string_lossy();
                        own == name || own.starts_with(&format!("{name}-"))
                    })
            })
            .map(|(_, seconds)| seconds)
            .sum()
    }

    fn simulate(&self, session: &Session) -> Result<String> {
        let folder = &session.folder;
        if folder.exists() {
            fs::remove_dir_all(folder)
                .with_context(|| format!("cannot empty run folder {}", folder.display()))?;
        }
        fs::create_dir_all(folder)
            .with_context(|| format!("cannot create run folder {}", folder.display()))?;

        let spiceinit = self.pdk_root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
        let mut init = fs::read_to_string(&spiceinit)
            .with_context(|| format!("cannot read {}", spiceinit.display()))?;
        init.push_str("\nset num_threads=1\n");
        fs::write(folder.join(".spiceinit"), init)?;
        fs::write(folder.join("deck.sp"), &session.deck)?;

        let log = folder.join("ngspice.log");
        let start = std::time::Instant::now();
        let output = Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(folder)
            .env("PDK", "ihp-sg13g2")
            .env("PDK_ROOT", &self.pdk_root)
            .stdin(Stdio::null())
            .output()
            .with_context(|| format!("cannot start ngspice in {}", folder.display()))?;
        self.seconds.lock().expect("time list").push((folder.clone(), start.elapsed().as_secs_f64()));
        let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
        text.push_str(&String::from_utf8_lossy(&output.stderr));
        fs::write(&log, &text)?;

        if !output.status.success() {
            bail!(
                "ngspice exited with {} in {} (log {})",
                output.status,
                folder.display(),
                log.display()
            );
        }
        Ok(text)
    }
}
