use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

use kalvt::config::Config;
use kalvt::liberty::header::read_header;
use kalvt::measure::constraint::{self, Check};
use kalvt::measure::run::{CellRun, prepare_cell};
use kalvt::spice::session::Runner;

// The setup, hold, recovery and removal of sg13g2_dllrq_1 against the rising (closing) edge of
// GATE_N, each at one inner entry of the CI grid, against a bisection on a bench of our own
// (`tests/cases/dllrq/trial.sp`) that shares no deck with the product.

const CELL: &str = "sg13g2_dllrq_1";
const BOUND_PS: f64 = 2.0;
const VDD: f64 = 1.2;
const BRACKET: f64 = 1e-9; // s, each side of the closing edge
const SLEW_SHARE: f64 = 0.6; // 20 % to 80 % of the ramp
const PUSHOUT: f64 = 1.1;
const SWING_SHARE: f64 = 0.1; // of the swing, for a kept output's movement and the final level
const RESOLUTION: f64 = 0.1e-12; // s, final bracket of the fresh bisection
const WAIT: f64 = 1e-9; // s, from the operating point to the earliest trial edge
const SETTLE: f64 = 2e-9; // s, from the later edge's end to the stop

#[derive(Clone, Copy, Debug, PartialEq)]
enum Kind {
    Setup,    // D rises before GATE_N, Q follows
    Hold,     // D falls after GATE_N, Q keeps the one
    Recovery, // RESET_B rises before GATE_N, Q takes the one on D
    Removal,  // RESET_B rises after GATE_N, Q stays cleared
}

struct Entry {
    kind: Kind,
    constrained: f64, // ns, an entry of the CI grid
    related: f64,     // ns
    reference: f64, // ps
}

// Fresh bisections at a fixed 1 ps step to 0.1 ps on the bench of `tests/cases/dllrq/trial.sp`,
// printed by `cargo test --release --test low_enable_latch_constraints -- --ignored`.
const ENTRIES: [Entry; 4] = [
    Entry { kind: Kind::Setup, constrained: 0.382848, related: 0.739479, reference: 39.61 },
    Entry { kind: Kind::Hold, constrained: 0.739479, related: 0.142555, reference: -197.45 },
    Entry { kind: Kind::Recovery, constrained: 0.142555, related: 1.212448, reference: -158.14 },
    Entry { kind: Kind::Removal, constrained: 1.212448, related: 0.382848, reference: 18.74 },
];

impl Kind {
    fn check(self) -> Check {
        let (pin, timing_type, rises) = match self {
            Kind::Setup => ("D", "setup_rising", true),
            Kind::Hold => ("D", "hold_rising", false),
            Kind::Recovery => ("RESET_B", "recovery_rising", true),
            Kind::Removal => ("RESET_B", "removal_rising", true),
        };
        Check { pin: pin.to_string(), related: "GATE_N".to_string(), timing_type: timing_type.to_string(), rises }
    }

    // The constrained edge comes before the closing edge at a positive offset.
    fn before(self) -> bool {
        matches!(self, Kind::Setup | Kind::Recovery)
    }

    fn keeps(self) -> bool {
        matches!(self, Kind::Hold | Kind::Removal)
    }
}

fn root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"))
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/dllrq").join(name)
}

// Constrained and related slews of the CI grid, in ns.
fn slews() -> (Vec<f64>, Vec<f64>) {
    let ci = Config::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml")).unwrap();
    let header = read_header(&ci.header_path(&root())).unwrap();
    constraint::grid(&header, &ci.grid).unwrap()
}

fn entry_slews(entry: &Entry) -> (f64, f64) {
    let (constrained, related) = slews();
    assert!(
        constrained.contains(&entry.constrained) && related.contains(&entry.related),
        "({}, {}) ns is no entry of the CI grid",
        entry.constrained,
        entry.related
    );
    (entry.constrained, entry.related)
}

// PRODUCT SEARCH

fn cell(build: &Path) -> (Runner, CellRun) {
    let root = root();
    let config = Config::read(&case("point.toml")).unwrap();
    let header = read_header(&config.header_path(&root)).unwrap();
    let cell = prepare_cell(&root, build, &header, &config.points[0], &config.grid, CELL).unwrap();
    (Runner::new(&root, None).unwrap(), cell)
}

#[test]
fn product_searches_lie_within_2_ps_of_fresh_bisections() {
    let build = tempfile::tempdir().unwrap();
    let (runner, cell) = cell(build.path());
    let bracket = cell.point.bracket;
    let mut misses = Vec::new();
    for entry in &ENTRIES {
        let check = entry.kind.check();
        let (constrained, related) = entry_slews(entry);
        assert!(entry.reference.is_finite(), "no reference for {} at ({constrained}, {related}) ns", check.timing_type);
        let folder = build.path().join(&check.timing_type);
        let start = Instant::now();
        let found = constraint::search_grid(&runner, &cell, &check, &[constrained], &[related], folder)
            .unwrap_or_else(|error| panic!("{error:#}"));
        let seconds = start.elapsed().as_secs_f64();
        let found = &found[0];
        let value = found.value * 1e12;
        println!(
            "{} at ({constrained}, {related}) ns: {value:.2} ps, fresh bisection {:.2} ps, relaxed delay {:.3} ps, {} transients in {seconds:.1} s",
            check.timing_type,
            entry.reference,
            found.relaxed * 1e12,
            found.runs
        );

        // the larger offset passes, inside the bracket and clear of both limits
        let (low, high) = (found.low, found.high);
        assert!(-bracket < low && low < high && high < bracket, "{}: final bracket {low:e} to {high:e} s", check.timing_type);
        assert!(low < found.value && found.value <= high, "{}: {value:.2} ps outside its final bracket", check.timing_type);

        // a moved output has a relaxed delay, a kept one none
        if entry.kind.keeps() {
            assert!(!found.interpolated, "{}: a kept output ended on the push-out line", check.timing_type);
        } else {
            assert!(found.relaxed > 0.0, "{}: relaxed delay {:e} s", check.timing_type, found.relaxed);
        }
        if (value - entry.reference).abs() > BOUND_PS {
            misses.push(format!("{}: {value:.2} ps against {:.2} ps", check.timing_type, entry.reference));
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("; "));
}

// FRESH BISECTION

struct Outcome {
    passes: bool,
    delay: Option<f64>, // s, from the constrained edge to the output's last crossing
}

struct Bench {
    kind: Kind,
    constrained_ramp: f64, // s, 0 to 100 %
    related_ramp: f64,
    folder: PathBuf,
    template: String,
}

impl Bench {
    fn new(kind: Kind, constrained: f64, related: f64, folder: PathBuf) -> Bench {
        fs::create_dir_all(&folder).unwrap();
        let kit = root().join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
        let mut init = fs::read_to_string(&kit).unwrap_or_else(|error| panic!("{}: {error}", kit.display()));
        init.push_str("\nset num_threads=1\n");
        fs::write(folder.join(".spiceinit"), init).unwrap();
        let template = fs::read_to_string(case("trial.sp")).unwrap();
        Bench {
            kind,
            constrained_ramp: constrained * 1e-9 / SLEW_SHARE,
            related_ramp: related * 1e-9 / SLEW_SHARE,
            folder,
            template,
        }
    }

    // One transient with the constrained edge's midpoint `offset` before (setup, recovery) or after
    // (hold, removal) that of GATE_N.
    fn run(&self, offset: f64) -> (f64, f64, f64, f64) {
        let closing = WAIT + BRACKET + (self.constrained_ramp + self.related_ramp) / 2.0;
        let middle = if self.kind.before() { closing - offset } else { closing + offset };
        let start = middle - self.constrained_ramp / 2.0;
        let end = middle + self.constrained_ramp / 2.0;
        let stop = end.max(closing + self.related_ramp / 2.0) + SETTLE;
        let watch = start.min(closing - self.related_ramp / 2.0);

        // The state is the operating point at the start, where the leakage-only stack nodes stand
        // settled: the open latch holds D, and for the clear checks D is high under RESET_B low.
        let ramp = |from: f64, to: f64, begin: f64, finish: f64| format!("0 {from} {begin:e} {from} {finish:e} {to}");
        let (data, reset) = match self.kind {
            Kind::Setup => (ramp(0.0, VDD, start, end), format!("0 {VDD}")),
            Kind::Hold => (ramp(VDD, 0.0, start, end), format!("0 {VDD}")),
            Kind::Recovery | Kind::Removal => (format!("0 {VDD}"), ramp(0.0, VDD, start, end)),
        };
        let gate = ramp(0.0, VDD, closing - self.related_ramp / 2.0, closing + self.related_ramp / 2.0);
        let netlist = root().join("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice");
        let deck = self
            .template
            .replace("{netlist}", &netlist.display().to_string())
            .replace("{d}", &data)
            .replace("{gate_n}", &gate)
            .replace("{reset_b}", &reset)
            .replace("{stop}", &format!("{stop:e}"))
            .replace("{watch}", &format!("{watch:e}"))
            .replace("{reference}", &format!("{middle:e}"));
        fs::write(self.folder.join("trial.sp"), deck).unwrap();

        let output = Command::new("ngspice")
            .args(["-b", "trial.sp"])
            .current_dir(&self.folder)
            .env("PDK", "ihp-sg13g2")
            .stdin(Stdio::null())
            .output()
            .expect("ngspice must be on the path");
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        let lower = text.to_lowercase();
        if !output.status.success() || ["error", "timestep too small", "aborted", "no such vector"].iter().any(|mark| lower.contains(mark)) {
            panic!("trial at {offset:e} s in {} failed:\n{text}", self.folder.display());
        }
        let line = text.lines().find(|line| line.starts_with("RESULT")).unwrap_or_else(|| panic!("no result line:\n{text}"));
        let words: Vec<&str> = line.split_whitespace().collect();
        let field = |name: &str| -> f64 {
            let position = words.iter().position(|word| *word == name).unwrap_or_else(|| panic!("no {name} in {line:?}"));
            words[position + 1].parse().unwrap_or_else(|_| panic!("{name} is no number in {line:?}"))
        };
        (field("vend"), field("vmax"), field("vmin"), field("delay"))
    }

    // The pass rules of the latch checks; a moved output's delay is judged by the caller.
    fn outcome(&self, offset: f64) -> Outcome {
        let (end, highest, lowest, delay) = self.run(offset);
        let tolerance = SWING_SHARE * VDD;
        match self.kind {
            Kind::Setup | Kind::Recovery => {
                let moved = (end - VDD).abs() <= tolerance;
                Outcome { passes: moved, delay: moved.then_some(delay) }
            }
            Kind::Hold => Outcome { passes: highest - lowest <= tolerance && (end - VDD).abs() <= tolerance, delay: None },
            Kind::Removal => Outcome { passes: highest - lowest <= tolerance && end.abs() <= tolerance, delay: None },
        }
    }

    // Value in s, the passing end of a bracket RESOLUTION wide.
    fn bisect(&self) -> (f64, Option<f64>, usize) {
        let relaxed = self.outcome(BRACKET);
        assert!(relaxed.passes, "{:?}: the passing limit fails", self.kind);
        let relaxed = relaxed.delay;
        let passes = |offset: f64| {
            let outcome = self.outcome(offset);
            match (relaxed, outcome.delay) {
                (Some(limit), Some(delay)) => outcome.passes && delay <= PUSHOUT * limit,
                (Some(_), None) => false,
                (None, _) => outcome.passes,
            }
        };
        assert!(!passes(-BRACKET), "{:?}: the failing limit passes", self.kind);
        let (mut low, mut high, mut runs) = (-BRACKET, BRACKET, 2);
        while high - low > RESOLUTION {
            let middle = (low + high) / 2.0;
            if passes(middle) {
                high = middle;
            } else {
                low = middle;
            }
            runs += 1;
        }
        (high, relaxed, runs)
    }
}

#[test]
#[ignore = "a developer's run of about 2 core-minutes that makes the references above"]
fn fresh_bisections_of_the_four_checks() {
    let build = tempfile::tempdir().unwrap();
    let results: Vec<String> = std::thread::scope(|scope| {
        let workers: Vec<_> = ENTRIES
            .chunks(2)
            .map(|pair| {
                let folder = build.path().to_path_buf();
                scope.spawn(move || {
                    pair.iter()
                        .map(|entry| {
                            let (constrained, related) = entry_slews(entry);
                            let folder = folder.join(format!("{:?}", entry.kind).to_lowercase());
                            let start = Instant::now();
                            let bench = Bench::new(entry.kind, constrained, related, folder);
                            let (value, relaxed, runs) = bench.bisect();
                            format!(
                                "{:?} at ({constrained}, {related}) ns: {:.2} ps, relaxed delay {}, {runs} transients in {:.1} s",
                                entry.kind,
                                value * 1e12,
                                relaxed.map_or("none".to_string(), |delay| format!("{:.3} ps", delay * 1e12)),
                                start.elapsed().as_secs_f64()
                            )
                        })
                        .collect::<Vec<_>>()
                })
            })
            .collect();
        workers.into_iter().flat_map(|worker| worker.join().unwrap()).collect()
    });
    for line in results {
        println!("{line}");
    }
}

