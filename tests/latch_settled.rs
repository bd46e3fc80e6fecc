use std::path::{Path, PathBuf};
use std::process::Command;

use kalvt::config::Config;
use kalvt::liberty::header::read_header;
use kalvt::measure::bench::{output_edge_of, ramp_of, step_of};
use kalvt::measure::delay::{self, Arc, ArcKind};
use kalvt::measure::run::prepare_cell;
use kalvt::spice::session::Runner;

const HEADER: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
const TOLERANCE: f64 = 0.5e-3; // ns

// One data edge after the latch has stood open with D settled for 14 ns, as a separate deck at
// the table run's own time step, so that only the history differs.
fn settled_delay(pdk_root: &Path, folder: &Path, netlist: &str, ramp: f64, load_pf: f64, rises: bool) -> f64 {
    let step = step_of(ramp.min(output_edge_of(load_pf)), 1.0);
    let template = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/latch_settled.sp")).unwrap();
    let (start, finish, edge) = if rises { ("0", "1.2", "rise") } else { ("1.2", "0", "fall") };
    let deck = template
        .replace("NETLIST", netlist)
        .replace("'TIME_END'", &format!("{:e}", 14e-9 + ramp))
        .replace("START", start)
        .replace("FINISH", finish)
        .replace("LOAD", &format!("{load_pf}p"))
        .replace("STEP", &format!("{step:e}"))
        .replace("EDGE", edge);
    std::fs::create_dir_all(folder).unwrap();
    std::fs::copy(pdk_root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder.join(".spiceinit")).unwrap();
    std::fs::write(folder.join("settled.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "settled.sp"])
        .current_dir(folder)
        .env("PDK", "ihp-sg13g2")
        .output()
        .expect("ngspice must be on the path");
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "ngspice failed:\n{text}{}", String::from_utf8_lossy(&output.stderr));
    let line = text.lines().find(|line| line.starts_with("KALVT settled delay")).unwrap_or_else(|| panic!("no result line:\n{text}"));
    line.split_whitespace().last().unwrap().parse().unwrap()
}

#[test]
fn open_latch_delay_matches_a_settled_run() {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"));
    let config = Config::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/ci.toml")).unwrap();
    let header = read_header(&root.join(HEADER)).unwrap();
    let build = tempfile::tempdir().unwrap();
    let mut cell = prepare_cell(&root, build.path(), &header, &config.points[0], &config.grid, "sg13g2_dlhq_1").unwrap();
    assert_eq!((cell.point.vdd, cell.point.temperature), (1.2, 25.0), "the CI point is no longer nominal");
    let (slew, load) = (0.0966, 0.0122);
    assert!(cell.point.slews.contains(&slew) && cell.point.loads.contains(&load), "not a grid point");
    cell.point.slews = vec![slew];
    cell.point.loads = vec![load];

    let runner = Runner::new(&root, None).unwrap();
    let arc = Arc { kind: ArcKind::Combinational, related: "D".to_string() };
    let tables = delay::measure(&runner, &cell.bench, &cell.roles, &cell.point, &arc, build.path().join("delay"), &cell.netlist)
        .unwrap_or_else(|error| panic!("{error:#}"))
        .0;

    let ramp = ramp_of(slew, cell.point.slew_share);
    let mut within = true;
    for rises in [true, false] {
        let table = tables[&("Q".to_string(), rises)][0][0].delay;
        let settled = settled_delay(&root, &build.path().join(format!("settled-{rises}")), &cell.bench.netlist, ramp, load, rises);
        let difference = table - settled;
        println!("D to Q {}: table {table:.5} ns, settled run {settled:.5} ns, difference {:+.2} ps", if rises { "rise" } else { "fall" }, difference * 1e3);
        within &= difference.abs() <= TOLERANCE;
    }
    assert!(within, "an open-latch delay is more than 0.5 ps from a settled run");
}
