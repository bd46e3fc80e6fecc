use crate::liberty::parse::{self, Group, Value};
use crate::model::{StateGroup, Template};
use anyhow::{Result, anyhow, bail};
use std::path::{Path, PathBuf};

// HEADER CONTENTS

#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub path: PathBuf,
    pub name: String,
    pub time_unit: (f64, String),
    pub voltage_unit: (f64, String),
    pub current_unit: (f64, String),
    pub leakage_power_unit: (f64, String),
    pub pulling_resistance_unit: (f64, String),
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
    pub templates: Vec<Template>,
    pub cells: Vec<CellInfo>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellInfo {
    pub name: String,
    pub area: f64,
    pub footprint: Option<String>,
    pub pins: Vec<PinInfo>,
    pub state: Option<StateGroup>, // ff or latch; None for statetable cells
    pub leakage_when: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinInfo {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub clock: bool,
    pub max_transition: Option<f64>,
    pub min_capacitance: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub timings: Vec<(String, Option<String>, Option<String>)>, // (related_pin, timing_type, timing_sense)
}

const UNITS: [(&str, &[&str]); 5] = [
    ("time_unit", &["ps", "ns"]),
    ("voltage_unit", &["mV", "V"]),
    ("current_unit", &["uA", "mA", "A"]),
    ("leakage_power_unit", &["fW", "pW", "nW", "uW", "mW"]),
    ("pulling_resistance_unit", &["ohm", "kohm"]),
];

const THRESHOLDS: [&str; 9] = [
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
];

impl Header {
    pub fn cell(&self, name: &str) -> Result<&CellInfo> {
        self.cells
            .iter()
            .find(|cell| cell.name == name)
            .ok_or_else(|| anyhow!("cell {name} is not in {}", self.path.display()))
    }

    pub fn template(&self, name: &str) -> Result<&Template> {
        self.templates
            .iter()
            .find(|template| template.name == name)
            .ok_or_else(|| anyhow!("template {name} is not in {}", self.path.display()))
    }

    /// Units as written in Liberty, in the order of `model::Library::units`.
    pub fn units(&self) -> Vec<(String, String)> {
        let units = [
            &self.time_unit,
            &self.voltage_unit,
            &self.current_unit,
            &self.leakage_power_unit,
            &self.pulling_resistance_unit,
        ];
        UNITS
            .iter()
            .zip(units)
            .map(|((key, _), (scale, unit))| (key.to_string(), format!("{scale}{unit}")))
            .collect()
    }

    pub fn thresholds(&self) -> Vec<(String, f64)> {
        let values = [
            self.input_threshold_pct_rise,
            self.input_threshold_pct_fall,
            self.output_threshold_pct_rise,
            self.output_threshold_pct_fall,
            self.slew_lower_threshold_pct_rise,
            self.slew_lower_threshold_pct_fall,
            self.slew_upper_threshold_pct_rise,
            self.slew_upper_threshold_pct_fall,
            self.slew_derate_from_library,
        ];
        THRESHOLDS
            .iter()
            .zip(values)
            .map(|(key, value)| (key.to_string(), value))
            .collect()
    }
}

// READING

pub fn read_header(path: &Path) -> Result<Header> {
    let library = parse::parse_file(path)?;
    let reader = Reader {
        file: path.display().to_string(),
    };
    reader.header(path, &library)
}

struct Reader {
    file: String,
}

impl Reader {
    fn error(&self, group: &Group, message: &str) -> anyhow::Error {
        anyhow!(
            "{}:{}: {} {}: {message}",
            self.file,
            group.line,
            group.kind,
            group.args.join(", ")
        )
    }

    fn required<'g>(&self, group: &'g Group, key: &str) -> Result<&'g str> {
        match group.attr(key) {
            Some(Value::Simple(text)) => Ok(text),
            Some(Value::Complex(_)) => {
                Err(self.error(group, &format!("{key} must be a simple attribute")))
            }
            None => Err(self.error(group, &format!("missing {key}"))),
        }
    }

    fn optional<'g>(&self, group: &'g Group, key: &str) -> Result<Option<&'g str>> {
        match group.attr(key) {
            Some(Value::Simple(text)) => Ok(Some(text)),
            Some(Value::Complex(_)) => {
                Err(self.error(group, &format!("{key} must be a simple attribute")))
            }
            None => Ok(None),
        }
    }

    fn number(&self, group: &Group, key: &str, text: &str) -> Result<f64> {
        match text.trim().parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => Err(self.error(group, &format!("{key} '{text}' is not a number"))),
        }
    }

    fn required_number(&self, group: &Group, key: &str) -> Result<f64> {
        let text = self.required(group, key)?;
        self.number(group, key, text)
    }

    fn optional_number(&self, group: &Group, key: &str) -> Result<Option<f64>> {
        self.optional(group, key)?
            .map(|text| self.number(group, key, text))
            .transpose()
    }

    fn single_name<'g>(&self, group: &'g Group) -> Result<&'g str> {
        match group.args.as_slice() {
            [name] if !name.is_empty() => Ok(name),
            _ => Err(self.error(group, "expected exactly one name")),
        }
    }

    fn unit(
        &self,
        group: &Group,
        key: &str,
        text: &str,
        allowed: &[&str],
    ) -> Result<(f64, String)> {
        let split = text
            .find(|c: char| c.is_ascii_alphabetic())
            .unwrap_or(text.len());
        let (scale, unit) = text.split_at(split);
        let scale = self.number(group, key, scale)?;
        if scale <= 0.0 || !allowed.contains(&unit) {
            return Err(self.error(
                group,
                &format!("{key} '{text}' is not a unit of {}", allowed.join(", ")),
            ));
        }
        Ok((scale, unit.to_string()))
    }

    fn header(&self, path: &Path, library: &Group) -> Result<Header> {
        let name = self.single_name(library)?.to_string();

        let mut units = Vec::new();
        for (key, allowed) in UNITS {
            let text = self.required(library, key)?;
            units.push(self.unit(library, key, text, allowed)?);
        }

        let capacitive_load_unit = match library.attr("capacitive_load_unit") {
            Some(Value::Complex(items)) if items.len() == 2 => {
                let scale = self.number(library, "capacitive_load_unit", &items[0])?;
                let unit = items[1].to_ascii_lowercase();
                if scale <= 0.0 || !["ff", "pf"].contains(&unit.as_str()) {
                    bail!(self.error(
                        library,
                        &format!(
                            "capacitive_load_unit ({}) is not a capacitance",
                            items.join(", ")
                        )
                    ));
                }
                (scale, items[1].clone())
            }
            Some(_) => bail!(self.error(library, "capacitive_load_unit must be (scale, ff or pf)")),
            None => bail!(self.error(library, "missing capacitive_load_unit")),
        };

        let mut thresholds = Vec::new();
        for key in THRESHOLDS {
            thresholds.push(self.required_number(library, key)?);
        }

        let mut templates = Vec::new();
        for group in &library.groups {
            if group.kind == "lu_table_template" || group.kind == "power_lut_template" {
                templates.push(self.template(group)?);
            }
        }

        let mut cells = Vec::new();
        for group in library.groups_of("cell") {
            let cell = self.cell(group)?;
            if cells.iter().any(|other: &CellInfo| other.name == cell.name) {
                bail!(self.error(group, "cell is defined twice"));
            }
            cells.push(cell);
        }

        let [
            time_unit,
            voltage_unit,
            current_unit,
            leakage_power_unit,
            pulling_resistance_unit,
        ]: [(f64, String); 5] = units.try_into().unwrap();
        Ok(Header {
            path: path.to_path_buf(),
            name,
            time_unit,
            voltage_unit,
            current_unit,
            leakage_power_unit,
            pulling_resistance_unit,
            capacitive_load_unit,
            input_threshold_pct_rise: thresholds[0],
            input_threshold_pct_fall: thresholds[1],
            output_threshold_pct_rise: thresholds[2],
            output_threshold_pct_fall: thresholds[3],
            slew_lower_threshold_pct_rise: thresholds[4],
            slew_lower_threshold_pct_fall: thresholds[5],
            slew_upper_threshold_pct_rise: thresholds[6],
            slew_upper_threshold_pct_fall: thresholds[7],
            slew_derate_from_library: thresholds[8],
            nom_voltage: self.required_number(library, "nom_voltage")?,
            nom_temperature: self.required_number(library, "nom_temperature")?,
            nom_process: self.required_number(library, "nom_process")?,
            templates,
            cells,
        })
    }

    fn template(&self, group: &Group) -> Result<Template> {
        let name = self.single_name(group)?.to_string();
        let mut variables = Vec::new();
        let mut indices = Vec::new();
        for axis in 1..=3 {
            let variable = self.optional(group, &format!("variable_{axis}"))?;
            let index_key = format!("index_{axis}");
            let index = group.complex(&index_key);
            match (variable, index) {
                (None, None) => break,
                (Some(_), None) => bail!(self.error(group, &format!("missing {index_key}"))),
                (None, Some(_)) => bail!(self.error(group, &format!("missing variable_{axis}"))),
                (Some(variable), Some(items)) => {
                    variables.push(variable.to_string());
                    indices.push(self.index(group, &index_key, items)?);
                }
            }
        }
        if variables.is_empty() {
            bail!(self.error(group, "missing variable_1"));
        }
        for (key, _) in &group.attrs {
            let axis = key
                .strip_prefix("variable_")
                .or_else(|| key.strip_prefix("index_"));
            if axis.is_some_and(|axis| {
                axis.parse::<usize>()
                    .map_or(true, |axis| axis > variables.len())
            }) {
                bail!(self.error(group, &format!("{key} without the axes before it")));
            }
        }
        Ok(Template {
            kind: group.kind.clone(),
            name,
            variables,
            indices,
        })
    }

    fn index(&self, group: &Group, key: &str, items: &[String]) -> Result<Vec<f64>> {
        let mut values = Vec::new();
        for item in items {
            for text in item.split(',') {
                values.push(self.number(group, key, text)?);
            }
        }
        if values.is_empty() {
            bail!(self.error(group, &format!("{key} is empty")));
        }
        if values.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!(self.error(group, &format!("{key} is not increasing")));
        }
        Ok(values)
    }

    fn cell(&self, group: &Group) -> Result<CellInfo> {
        let name = self.single_name(group)?.to_string();
        let area = self.required_number(group, "area")?;
        let footprint = self.optional(group, "cell_footprint")?.map(str::to_string);

        let mut pins = Vec::new();
        for pin in group.groups_of("pin") {
            if pin.args.is_empty() {
                bail!(self.error(pin, "pin has no name"));
            }
            for pin_name in &pin.args {
                if pins.iter().any(|other: &PinInfo| &other.name == pin_name) {
                    bail!(self.error(
                        pin,
                        &format!("pin {pin_name} of cell {name} is defined twice")
                    ));
                }
                pins.push(self.pin(pin, pin_name)?);
            }
        }

        let mut states = group
            .groups
            .iter()
            .filter(|child| child.kind == "ff" || child.kind == "latch");
        let state = match (states.next(), states.next()) {
            (None, _) => None,
            (Some(state), None) => Some(self.state(state)?),
            (Some(_), Some(second)) => bail!(self.error(
                second,
                &format!("cell {name} has more than one ff or latch")
            )),
        };

        let mut leakage_when = Vec::new();
        for leakage in group.groups_of("leakage_power") {
            if let Some(when) = self.optional(leakage, "when")? {
                leakage_when.push(when.to_string());
            }
        }

        Ok(CellInfo {
            name,
            area,
            footprint,
            pins,
            state,
            leakage_when,
        })
    }

    fn pin(&self, group: &Group, name: &str) -> Result<PinInfo> {
        let clock = match self.optional(group, "clock")? {
            None | Some("false") => false,
            Some("true") => true,
            Some(other) => {
                bail!(self.error(group, &format!("clock '{other}' is not true or false")))
            }
        };

        let mut timings = Vec::new();
        for timing in group.groups_of("timing") {
            let related_pin = self.required(timing, "related_pin")?.to_string();
            let timing_type = self.optional(timing, "timing_type")?.map(str::to_string);
            let timing_sense = self.optional(timing, "timing_sense")?.map(str::to_string);
            timings.push((related_pin, timing_type, timing_sense));
        }

        Ok(PinInfo {
            name: name.to_string(),
            direction: self.required(group, "direction")?.to_string(),
            function: self.optional(group, "function")?.map(str::to_string),
            clock,
            max_transition: self.optional_number(group, "max_transition")?,
            min_capacitance: self.optional_number(group, "min_capacitance")?,
            max_capacitance: self.optional_number(group, "max_capacitance")?,
            timings,
        })
    }

    fn state(&self, group: &Group) -> Result<StateGroup> {
        let variables = match group.args.as_slice() {
            [state, inverted] => (state.clone(), inverted.clone()),
            _ => bail!(self.error(group, "expected two state variables")),
        };
        let mut attributes = Vec::new();
        for (key, value) in &group.attrs {
            match value {
                Value::Simple(text) => attributes.push((key.clone(), text.clone())),
                Value::Complex(_) => {
                    bail!(self.error(group, &format!("{key} must be a simple attribute")))
                }
            }
        }
        let needed: &[&str] = if group.kind == "ff" {
            &["clocked_on", "next_state"]
        } else {
            &["enable", "data_in"]
        };
        for key in needed {
            self.required(group, key)?;
        }
        Ok(StateGroup {
            kind: group.kind.clone(),
            variables,
            attributes,
        })
    }
}
