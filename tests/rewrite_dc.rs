use std::collections::HashMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use kalvt::spice::rewrite::{extract_subckt, rewrite, write_netlist};
use minijinja::{Environment, context};

const KIT_NETLIST: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
const DVT: f64 = 0.05;

// HELPERS

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation"))
}

fn case(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/rewrite_dc")
        .join(name);
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

fn netlist(folder: &Path, cell: &str, dl: f64, dvt: f64) -> PathBuf {
    let path = folder.join(format!("{cell}.sp"));
    write_netlist(&pdk_root(), cell, dl, dvt, &path).unwrap();
    path
}

// Runs one deck in its own folder with the kit's .spiceinit and returns every "name = value" line.
fn simulate(folder: &Path, template: &str, context: minijinja::Value) -> HashMap<String, f64> {
    let root = pdk_root();
    let spiceinit = root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    let mut init = fs::read_to_string(&spiceinit)
        .unwrap_or_else(|error| panic!("{}: {error}", spiceinit.display()));
    init.push_str("\nset num_threads=1\n");
    fs::write(folder.join(".spiceinit"), init).unwrap();

    let deck = Environment::new().render_str(template, context).unwrap();
    fs::write(folder.join("deck.sp"), &deck).unwrap();

    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("PDK_ROOT", &root)
        .env("PDK", "ihp-sg13g2")
        .output()
        .expect("ngspice must be installed");
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(
        output.status.success(),
        "ngspice failed in {}\n{stdout}\n{stderr}",
        folder.display()
    );

    stdout
        .lines()
        .filter_map(|line| {
            let (name, value) = line.split_once(" = ")?;
            Some((name.trim().to_string(), value.trim().parse().ok()?))
        })
        .collect()
}

fn kit_netlist() -> String {
    let path = pdk_root().join(KIT_NETLIST);
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

// GATE SOURCE SIGN

#[test]
fn inner_gates_sit_dvt_off_their_nets() {
    let folder = tempfile::tempdir().unwrap();
    let cell = "sg13g2_dfrbp_1";
    let path = netlist(folder.path(), cell, 0.0, DVT);
    let text = fs::read_to_string(&path).unwrap();

    let ports: Vec<String> = text
        .lines()
        .find(|line| line.starts_with(".subckt"))
        .unwrap()
        .split_whitespace()
        .skip(2)
        .filter(|token| !token.contains('='))
        .map(|port| port.to_ascii_lowercase())
        .collect();
    let node = |net: &str| {
        let lower = net.to_ascii_lowercase();
        if ports.contains(&lower) {
            format!("v({lower})")
        } else {
            format!("v(x1.{lower})")
        }
    };

    // (instance, is nmos, inner gate, outer net) from each source and the device after it
    let lines: Vec<&str> = text.lines().collect();
    let mut gates = Vec::new();
    for pair in lines.windows(2) {
        let source: Vec<&str> = pair[0].split_whitespace().collect();
        let device: Vec<&str> = pair[1].split_whitespace().collect();
        if !source.first().is_some_and(|name| name.starts_with("Vdvt")) {
            continue;
        }
        let inner = device[2];
        let outer = if source[1] == inner {
            source[2]
        } else {
            source[1]
        };
        gates.push((
            device[0].to_string(),
            device[5] == "sg13_lv_nmos",
            node(inner),
            node(outer),
        ));
    }
    let kit = extract_subckt(&kit_netlist(), KIT_NETLIST, cell).unwrap();
    assert_eq!(
        gates.len(),
        kit.lines()
            .filter(|line| line.contains(" sg13_lv_"))
            .count()
    );

    let nodes: Vec<&str> = gates
        .iter()
        .flat_map(|(_, _, inner, outer)| [inner.as_str(), outer.as_str()])
        .collect();
    let netlist_name = path.file_name().unwrap().to_string_lossy();
    let values = simulate(
        folder.path(),
        &case("dfrbp_1_op.sp"),
        context! { netlist => netlist_name, nodes => nodes.join(" ") },
    );

    for (instance, nmos, inner, outer) in &gates {
        let inner_value = values
            .get(inner)
            .unwrap_or_else(|| panic!("{inner} missing from the output"));
        let outer_value = values
            .get(outer)
            .unwrap_or_else(|| panic!("{outer} missing from the output"));
        let shift = if *nmos {
            outer_value - inner_value
        } else {
            inner_value - outer_value
        };
        assert!(
            (shift - DVT).abs() < 1e-6,
            "{instance}: {inner}={inner_value} {outer}={outer_value}"
        );
    }
}

// DRIVE CURRENT

fn drive(dl: f64, dvt: f64) -> (f64, f64) {
    let folder = tempfile::tempdir().unwrap();
    netlist(folder.path(), "sg13g2_inv_1", dl, dvt);
    let values = simulate(
        folder.path(),
        &case("inv_1_drive.sp"),
        context! { netlist => "sg13g2_inv_1.sp" },
    );
    let current = |name: &str| {
        values
            .get(name)
            .unwrap_or_else(|| panic!("{name} missing from the output"))
            .abs()
    };
    (current("i(vn)"), current("i(vp)"))
}

#[test]
fn positive_setting_weakens_both_devices() {
    let (nmos, pmos) = drive(0.0, 0.0);
    assert!(
        nmos > 1e-5 && pmos > 1e-5,
        "nominal drive {nmos} A and {pmos} A"
    );

    // The NMOS saturation current falls only about 0.8 % for 10 nm at 130 nm, so the bound is loose.
    let (nmos_dl, pmos_dl) = drive(10e-9, 0.0);
    assert!(
        nmos_dl < 0.998 * nmos && pmos_dl < 0.95 * pmos,
        "dl=10n drive {nmos_dl} A and {pmos_dl} A"
    );

    let (nmos_dvt, pmos_dvt) = drive(0.0, DVT);
    assert!(
        nmos_dvt < 0.95 * nmos && pmos_dvt < 0.95 * pmos,
        "dvt=50m drive {nmos_dvt} A and {pmos_dvt} A"
    );
}

// KIT COVERAGE

#[test]
fn every_kit_cell_rewrites() {
    let kit = kit_netlist();
    let cells: Vec<&str> = kit
        .lines()
        .filter_map(|line| line.strip_prefix(".subckt "))
        .filter_map(|rest| rest.split_whitespace().next())
        .collect();
    assert!(cells.len() > 50, "{} cells in {KIT_NETLIST}", cells.len());

    for cell in cells {
        let subckt = extract_subckt(&kit, KIT_NETLIST, cell).unwrap();
        let result = rewrite(&subckt, cell, 0.0, 0.0);
        if cell == "sg13g2_antennanp" {
            let message = format!("{:#}", result.unwrap_err());
            assert!(message.contains("dantenna"), "{message}");
            continue;
        }
        let text = result.unwrap_or_else(|error| panic!("{error:#}"));
        for line in text.lines().filter(|line| line.starts_with('X')) {
            assert!(!line.contains(" m="), "{cell}: {line}");
            assert!(line.contains(" + dl'"), "{cell}: {line}");
        }
    }
}
