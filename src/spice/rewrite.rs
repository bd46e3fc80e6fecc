use std::collections::HashSet;
use std::fs;
use std::path::Path;

use anyhow::{Context, Result, bail};

const KIT_NETLIST: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";

enum Polarity {
    Nmos,
    Pmos,
}

// SUBCIRCUIT EXTRACTION

pub fn extract_subckt(netlist: &str, source_name: &str, cell: &str) -> Result<String> {
    let mut found: Option<(usize, String)> = None;
    let mut current: Option<(usize, Vec<&str>)> = None;

    for (index, line) in netlist.lines().enumerate() {
        let number = index + 1;
        let mut tokens = line.split_whitespace();
        let keyword = tokens.next().unwrap_or("").to_ascii_lowercase();

        if keyword == ".subckt" {
            if let Some((start, _)) = &current {
                bail!(
                    "cell {cell} in {source_name}: .subckt at line {number} inside the subcircuit opened at line {start}"
                );
            }
            if tokens.next() == Some(cell) {
                if let Some((first, _)) = &found {
                    bail!(
                        "cell {cell} is defined twice in {source_name} (lines {first} and {number})"
                    );
                }
                current = Some((number, vec![line]));
            }
            continue;
        }

        if let Some((start, lines)) = current.as_mut() {
            lines.push(line);
            if keyword == ".ends" {
                found = Some((*start, lines.join("\n") + "\n"));
                current = None;
            }
        }
    }

    if let Some((start, _)) = current {
        bail!("cell {cell} in {source_name}: subcircuit opened at line {start} has no .ends");
    }
    match found {
        Some((_, text)) => Ok(text),
        None => bail!("cell {cell} not found in {source_name}"),
    }
}

// DEVICE SETTING

pub fn rewrite(subckt: &str, cell: &str, dl: f64, dvt: f64) -> Result<String> {
    if !dl.is_finite() || !dvt.is_finite() {
        bail!("cell {cell}: device setting dl={dl} dvt={dvt} is not finite");
    }

    let lines: Vec<&str> = subckt.lines().collect();
    let header_index = lines
        .iter()
        .position(|line| !is_comment(line))
        .with_context(|| format!("cell {cell}: subcircuit text is empty"))?;
    let header: Vec<&str> = lines[header_index].split_whitespace().collect();
    if header.len() < 2 || !header[0].eq_ignore_ascii_case(".subckt") || header[1] != cell {
        bail!("cell {cell}: subcircuit text does not start with .subckt {cell}");
    }
    let ports = &header[2..];
    if let Some(port) = ports
        .iter()
        .find(|port| port.contains('=') || port.eq_ignore_ascii_case("params:"))
    {
        bail!("cell {cell}: the kit subcircuit already has a parameter ({port})");
    }

    let mut nets: HashSet<String> = ports.iter().map(|port| port.to_ascii_lowercase()).collect();
    for line in &lines[header_index + 1..] {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        if tokens.len() >= 6 && tokens[0].starts_with(['X', 'x']) {
            nets.extend(tokens[1..5].iter().map(|net| net.to_ascii_lowercase()));
        }
    }

    let mut output = Vec::with_capacity(lines.len() * 2);
    output.extend(lines[..header_index].iter().map(|line| line.to_string()));
    output.push(format!(
        "{} dl={} dvt={}",
        header.join(" "),
        number(dl),
        number(dvt)
    ));

    let mut instance = format!(".subckt {cell}");
    let mut ended = false;
    for line in &lines[header_index + 1..] {
        if ended {
            if is_comment(line) {
                output.push(line.to_string());
                continue;
            }
            bail!("cell {cell}: text after .ends ({line})");
        }
        if is_comment(line) {
            output.push(line.to_string());
            continue;
        }

        let tokens: Vec<&str> = line.split_whitespace().collect();
        let first = tokens[0];
        if first.starts_with('+') {
            bail!("cell {cell}: continuation line after {instance} is not supported");
        }
        if first.eq_ignore_ascii_case(".ends") {
            output.push(line.to_string());
            ended = true;
            continue;
        }
        if !first.starts_with(['X', 'x']) {
            bail!(
                "cell {cell}: instance {first} is not a subcircuit instance of sg13_lv_nmos or sg13_lv_pmos"
            );
        }

        instance = first.to_string();
        let (source, device) = rewrite_instance(&tokens, cell, dl, &nets)?;
        output.push(source);
        output.push(device);
    }
    if !ended {
        bail!("cell {cell}: subcircuit has no .ends");
    }

    Ok(output.join("\n") + "\n")
}

fn rewrite_instance(
    tokens: &[&str],
    cell: &str,
    dl: f64,
    nets: &HashSet<String>,
) -> Result<(String, String)> {
    let name = tokens[0];
    let model_index = tokens
        .iter()
        .position(|token| token.contains('='))
        .unwrap_or(tokens.len())
        .saturating_sub(1);
    let polarity = match tokens[model_index].to_ascii_lowercase().as_str() {
        "sg13_lv_nmos" => Polarity::Nmos,
        "sg13_lv_pmos" => Polarity::Pmos,
        other => bail!("cell {cell}: instance {name} has unknown device type {other}"),
    };
    if model_index != 5 {
        bail!(
            "cell {cell}: instance {name} has {} nodes, expected drain, gate, source and bulk",
            model_index - 1
        );
    }

    let gate = tokens[2];
    let inner = format!("{name}_g");
    if nets.contains(&inner.to_ascii_lowercase()) {
        bail!(
            "cell {cell}: inner gate node {inner} of instance {name} is already a net of the cell"
        );
    }

    let mut parameters = Vec::new();
    let mut length = None;
    for token in &tokens[6..] {
        let Some((key, value)) = token.split_once('=') else {
            bail!("cell {cell}: instance {name} has a parameter without value ({token})");
        };
        match key.to_ascii_lowercase().as_str() {
            "l" => {
                if length.is_some() {
                    bail!("cell {cell}: instance {name} has l= twice");
                }
                let metres = spice_number(value).with_context(|| {
                    format!("cell {cell}: instance {name} has an unreadable length l={value}")
                })?;
                if metres + dl <= 0.0 {
                    bail!(
                        "cell {cell}: instance {name} length {value} with dl={} is not positive",
                        number(dl)
                    );
                }
                length = Some(value.to_string());
                parameters.push(format!("l='{value} + dl'"));
            }
            "m" => {
                if spice_number(value) != Some(1.0) {
                    bail!("cell {cell}: instance {name} has m={value}, only m=1 is supported");
                }
            }
            "dl" | "dvt" => bail!("cell {cell}: instance {name} already sets {key}"),
            _ => parameters.push(token.to_string()),
        }
    }
    if length.is_none() {
        bail!("cell {cell}: instance {name} has no l=");
    }

    // node order sets the sign, positive dvt weakens both devices
    let source = match polarity {
        Polarity::Nmos => format!("Vdvt{name} {gate} {inner} dc 'dvt'"),
        Polarity::Pmos => format!("Vdvt{name} {inner} {gate} dc 'dvt'"),
    };
    let device = format!(
        "{name} {} {inner} {} {} {} {}",
        tokens[1],
        tokens[3],
        tokens[4],
        tokens[5],
        parameters.join(" ")
    );
    Ok((source, device))
}

// KIT NETLIST

pub fn write_netlist(pdk_root: &Path, cell: &str, dl: f64, dvt: f64, out: &Path) -> Result<()> {
    crate::files::write_whole(out, netlist(pdk_root, cell, dl, dvt)?).context("netlist")
}

// The cell's subcircuit from the kit netlist, rewritten for the setting.
pub fn netlist(pdk_root: &Path, cell: &str, dl: f64, dvt: f64) -> Result<String> {
    let source = pdk_root.join(KIT_NETLIST);
    let netlist = fs::read_to_string(&source)
        .with_context(|| format!("cannot read the kit netlist {}", source.display()))?;
    let subckt = extract_subckt(&netlist, &source.display().to_string(), cell)?;
    let body = rewrite(&subckt, cell, dl, dvt)?;
    Ok(format!(
        "* generated by kalvt from the kit's sg13g2_stdcell.spice, dl={} dvt={}\n{body}",
        number(dl),
        number(dvt)
    ))
}

// HELPERS

fn is_comment(line: &str) -> bool {
    let trimmed = line.trim_start();
    trimmed.is_empty() || trimmed.starts_with('*')
}

// Rust's exponent form is the shortest text that reads back to the same value.
fn number(value: f64) -> String {
    format!("{value:e}")
}

fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower
        .find(|c: char| c.is_ascii_alphabetic() && c != 'e')
        .unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let scale = match suffix {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    };
    mantissa.parse::<f64>().ok().map(|value| value * scale)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn read(folder: &str, name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(folder).join(name);
        fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    fn case(name: &str) -> String {
        read("tests/cases/rewrite", name)
    }

    fn kit_inverter() -> String {
        read("tests/fixtures/rewrite", "inverter.sp")
    }

    fn error(result: Result<String>) -> String {
        format!("{:#}", result.expect_err("rewrite must fail"))
    }

    fn inverter(dl: f64, dvt: f64) -> Result<String> {
        let subckt = extract_subckt(&kit_inverter(), "inverter.sp", "sg13g2_inv_1")?;
        rewrite(&subckt, "sg13g2_inv_1", dl, dvt)
    }

    // EXTRACTION

    #[test]
    fn extracts_only_the_cell() {
        let subckt = extract_subckt(&kit_inverter(), "inverter.sp", "sg13g2_inv_1").unwrap();
        assert!(subckt.starts_with(".subckt sg13g2_inv_1 Y A VDD VSS\n"));
        assert!(subckt.ends_with(".ends\n"));
        assert_eq!(subckt.lines().count(), 4);
    }

    #[test]
    fn missing_cell_names_cell_and_source() {
        let message = error(extract_subckt(
            &kit_inverter(),
            "inverter.sp",
            "sg13g2_dfrbp_1",
        ));
        assert!(
            message.contains("sg13g2_dfrbp_1") && message.contains("inverter.sp"),
            "{message}"
        );
    }

    #[test]
    fn duplicate_cell_names_cell_and_source() {
        let message = error(extract_subckt(
            &case("duplicate_cell.sp"),
            "duplicate_cell.sp",
            "sg13g2_inv_1",
        ));
        assert!(
            message.contains("sg13g2_inv_1") && message.contains("duplicate_cell.sp"),
            "{message}"
        );
        assert!(message.contains("twice"), "{message}");
    }

    #[test]
    fn unterminated_cell_fails() {
        let message = error(extract_subckt(
            &case("unterminated.sp"),
            "unterminated.sp",
            "sg13g2_inv_1",
        ));
        assert!(message.contains("no .ends"), "{message}");
    }

    // REWRITE

    #[test]
    fn nominal_rewrite_matches_reference() {
        assert_eq!(inverter(0.0, 0.0).unwrap(), case("inverter_nominal.sp"));
    }

    #[test]
    fn nmos_inner_gate_sits_below() {
        let text = inverter(0.0, 0.05).unwrap();
        assert!(
            text.contains("\nVdvtXN0 A XN0_g dc 'dvt'\nXN0 Y XN0_g VSS VSS sg13_lv_nmos "),
            "{text}"
        );
    }

    #[test]
    fn pmos_inner_gate_sits_above() {
        let text = inverter(0.0, 0.05).unwrap();
        assert!(
            text.contains("\nVdvtXP0 XP0_g A dc 'dvt'\nXP0 Y XP0_g VDD VDD sg13_lv_pmos "),
            "{text}"
        );
    }

    #[test]
    fn setting_becomes_parameter_defaults() {
        let text = inverter(1e-8, 0.05).unwrap();
        assert!(
            text.contains(".subckt sg13g2_inv_1 Y A VDD VSS dl=1e-8 dvt=5e-2\n"),
            "{text}"
        );
        assert_eq!(text.matches("l='130.00n + dl'").count(), 2);
        assert!(!text.contains("m="), "{text}");
    }

    #[test]
    fn multiplier_two_fails() {
        let subckt = case("multiplier_2.sp");
        let message = error(rewrite(&subckt, "sg13g2_inv_1", 0.0, 0.0));
        assert!(
            message.contains("XP0") && message.contains("m=2"),
            "{message}"
        );
    }

    #[test]
    fn unknown_device_fails() {
        let subckt = case("unknown_device.sp");
        let message = error(rewrite(&subckt, "sg13g2_antennanp", 0.0, 0.0));
        assert!(
            message.contains("XD1") && message.contains("dantenna"),
            "{message}"
        );
    }

    #[test]
    fn continuation_line_fails() {
        let subckt = case("continuation.sp");
        let message = error(rewrite(&subckt, "sg13g2_inv_1", 0.0, 0.0));
        assert!(
            message.contains("continuation") && message.contains("XN0"),
            "{message}"
        );
    }

    #[test]
    fn missing_length_fails() {
        let subckt = case("missing_length.sp");
        let message = error(rewrite(&subckt, "sg13g2_inv_1", 0.0, 0.0));
        assert!(
            message.contains("XP0") && message.contains("no l="),
            "{message}"
        );
    }

    #[test]
    fn taken_gate_node_fails() {
        let subckt = case("gate_node_taken.sp");
        let message = error(rewrite(&subckt, "sg13g2_inv_1", 0.0, 0.0));
        assert!(message.contains("XN0_g"), "{message}");
    }

    #[test]
    fn wrong_cell_name_fails() {
        let subckt = extract_subckt(&kit_inverter(), "inverter.sp", "sg13g2_inv_1").unwrap();
        assert!(rewrite(&subckt, "sg13g2_inv_2", 0.0, 0.0).is_err());
    }

    #[test]
    fn length_must_stay_positive() {
        assert!(inverter(-129.99e-9, 0.0).is_ok());
        let message = error(inverter(-130.01e-9, 0.0));
        assert!(
            message.contains("XN0") && message.contains("not positive"),
            "{message}"
        );
    }

    #[test]
    fn non_finite_setting_fails() {
        assert!(inverter(0.0, f64::NAN).is_err());
        assert!(inverter(f64::INFINITY, 0.0).is_err());
    }

    #[test]
    fn reads_spice_numbers() {
        let close =
            |text: &str, value: f64| (spice_number(text).unwrap() / value - 1.0).abs() < 1e-12;
        assert!(close("130.00n", 130e-9));
        assert!(close("1.000u", 1e-6));
        assert!(close("2.5e-7", 2.5e-7));
        assert!(close("3meg", 3e6));
        assert_eq!(spice_number("1"), Some(1.0));
        assert_eq!(spice_number("130nm"), None);
    }
}
