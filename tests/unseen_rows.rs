use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use kalvt::check::unseen::{self, Row, Target, bilinear, judge, render};
use kalvt::config::{Config, Setting};
use kalvt::liberty::header::read_header;
use kalvt::liberty::parse::parse_file;
use kalvt::liberty::tables::tables_of;
use kalvt::measure::constraint;
use kalvt::measure::run::{CellRun, Job, prepare_cell};
use kalvt::spice::session::Runner;
use rayon::prelude::*;
use serde::Deserialize;

fn repository(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

// CASE FILE

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Cases {
    row: Vec<Case>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Case {
    library: String, // relative to the repository
    cell: String,
    pin: String,
    related: String,
    timing_type: String,
    table: String,          // rise_constraint or fall_constraint
    constrained_slew: f64,  // ns
    related_slew: f64,      // ns
    miss: Option<String>,   // a listed miss, with its measured error
}

impl Case {
    fn table_name(&self) -> String {
        format!("{}/{}/{}/{}/{}", self.cell, self.pin, self.related, self.timing_type, self.table)
    }
}

fn read_cases(path: &Path) -> anyhow::Result<Vec<Case>> {
    let text = fs::read_to_string(path)?;
    let cases: Cases = toml::from_str(&text)?;
    if cases.row.is_empty() {
        anyhow::bail!("{}: no row", path.display());
    }
    for case in &cases.row {
        if !matches!(case.table.as_str(), "rise_constraint" | "fall_constraint") {
            anyhow::bail!("{}: {} is not a constraint table", path.display(), case.table);
        }
    }
    Ok(cases.row)
}

// ONE ROW

// The row's library at the point and setting its comment names, the main job's point otherwise.
fn target(config: &Config, case: &Case) -> anyhow::Result<(kalvt::config::Point, Target)> {
    let path = repository(&case.library);
    let source = path.display().to_string();
    let (name, dl, dvt) = unseen::library_setting(&parse_file(&path)?, &source)?;
    let point = kalvt::config::Point { setting: Setting::Fixed { dl, dvt }, ..config.point(&name)?.clone() };
    let tables = tables_of(&unseen::open_at_point(&path, &point)?, &source)?;
    let table = tables
        .find(&case.table_name())
        .ok_or_else(|| anyhow::anyhow!("{source}: no table {}", case.table_name()))?;
    let index_2 = table.index_2.as_ref().ok_or_else(|| anyhow::anyhow!("{}: one axis", case.table_name()))?;
    let value = bilinear(&table.index_1, index_2, &table.values, case.constrained_slew, case.related_slew)?;
    let check = constraint::Check {
        pin: case.pin.clone(),
        related: case.related.clone(),
        timing_type: case.timing_type.clone(),
        rises: case.table == "rise_constraint",
    };
    let target = Target {
        cell: case.cell.clone(),
        job: Job::Constraint(check),
        related: case.related.clone(),
        timing_type: case.timing_type.clone(),
        table: case.table.clone(),
        place: "row".to_string(),
        constrained_slew: case.constrained_slew,
        related_slew: Some(case.related_slew),
        table_value: value,
    };
    Ok((point, target))
}

// CASES

#[test]
fn the_case_file_reads_and_a_garbled_one_fails() {
    let cases = read_cases(&repository("tests/cases/unseen/rows.toml")).unwrap();
    let config = Config::read(&repository("configs/main.toml")).unwrap();
    for case in &cases {
        let (point, target) = target(&config, case).unwrap_or_else(|error| panic!("{}: {error:#}", case.table_name()));
        assert!(point.vdd > 0.0 && target.table_value.is_finite());
    }

    let dir = tempfile::tempdir().unwrap();
    let text = fs::read_to_string(repository("tests/cases/unseen/rows.toml")).unwrap();
    for (from, to) in [("rise_constraint", "rise_transition"), ("related_slew", "related_slew_ns"), ("[[row]]", "[row]")] {
        let path = dir.path().join("rows.toml");
        fs::write(&path, text.replacen(from, to, 1)).unwrap();
        assert!(read_cases(&path).is_err(), "{from} -> {to} must fail");
    }
    assert!(read_cases(&dir.path().join("absent.toml")).is_err());

    // a table the library does not hold
    let mut other = cases[0].clone();
    other.timing_type = "setup_falling".to_string();
    assert!(target(&config, &other).is_err());
}

// Every row is searched afresh over the whole bracket, one ngspice session a row. A row that
// misses fails unless it is listed, and a listed row that passes fails until its listing goes.
#[test]
fn listed_rows_against_fresh_searches() {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"));
    let cases = read_cases(&repository("tests/cases/unseen/rows.toml")).unwrap();
    let config = Config::read(&repository("configs/main.toml")).unwrap();
    let header = read_header(&config.header_path(&root)).unwrap();
    let build = tempfile::tempdir().unwrap();
    let runner = Runner::new(&root, None).unwrap();

    let targets: Vec<(kalvt::config::Point, Target)> =
        cases.iter().map(|case| target(&config, case).unwrap_or_else(|error| panic!("{error:#}"))).collect();
    let mut cells: BTreeMap<(String, String), CellRun> = BTreeMap::new();
    for (point, target) in &targets {
        let key = (point.name.clone(), target.cell.clone());
        if let std::collections::btree_map::Entry::Vacant(entry) = cells.entry(key) {
            entry.insert(prepare_cell(&root, build.path(), &header, point, &config.grid, &target.cell).unwrap());
        }
    }

    let rows: Vec<Row> = targets
        .par_iter()
        .enumerate()
        .with_max_len(1)
        .map(|(k, (point, target))| {
            let cell = &cells[&(point.name.clone(), target.cell.clone())];
            let folder = build.path().join(format!("row-{k}"));
            let fresh = unseen::search_fresh(&runner, cell, target, folder.clone())
                .unwrap_or_else(|error| panic!("{}: {error:#}", cases[k].table_name()));
            Row {
                cell: target.cell.clone(),
                pin: target.pin().to_string(),
                related: target.related.clone(),
                timing_type: target.timing_type.clone(),
                table: target.table.clone(),
                place: point.name.clone(),
                constrained_slew: target.constrained_slew,
                related_slew: target.related_slew,
                table_value: target.table_value,
                fresh_value: fresh,
                session: folder.display().to_string(),
                seconds: 0.0,
            }
        })
        .collect();
    let verdict = judge(&rows).unwrap();
    print!("{}", render(&rows, &verdict));

    let mut wrong = Vec::new();
    for (k, case) in cases.iter().enumerate() {
        let missed = verdict.misses.contains(&k);
        match (&case.miss, missed) {
            (Some(listed), true) => println!("listed miss: {} ({listed})", rows[k].key()),
            (Some(_), false) => wrong.push(format!("{} is listed as a miss and passes", rows[k].key())),
            (None, true) => wrong.push(format!("{} misses by {:+.3} ps", rows[k].key(), rows[k].difference_ps())),
            (None, false) => {}
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}
