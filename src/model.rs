use serde::{Deserialize, Serialize};

// LIBRARY CONTENTS
// Times in ns, capacitance in pF, energy in pJ (Liberty internal power with 1 pF and 1 V units
// reads as fJ per 1e-3), leakage in pW, following the units read from the kit's header.

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct Table {
    pub template: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>, // empty for a one-axis table
    pub values: Vec<Vec<f64>>, // values[i1][i2]; one row for a one-axis table
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub tables: Vec<(String, Table)>, // ("cell_rise", table), ("rise_constraint", table), ...
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct InternalPower {
    pub related_pin: Option<String>,
    pub when: Option<String>,
    pub rise_power: Table,
    pub fall_power: Table,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: String, // input, output
    pub function: Option<String>,
    pub clock: bool,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub min_capacitance: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub timings: Vec<Timing>,
    pub internal_power: Vec<InternalPower>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct StateGroup {
    pub kind: String, // ff or latch
    pub variables: (String, String), // (IQ, IQN)
    pub attributes: Vec<(String, String)>, // clocked_on, next_state, clear, enable, data_in, ...
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Leakage {
    pub when: String,
    pub value: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub cell_footprint: Option<String>,
    pub cell_leakage_power: Option<f64>, // none in a view of delay tables only
    pub leakage: Vec<Leakage>,
    pub pins: Vec<Pin>,
    pub state: Option<StateGroup>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Template {
    pub kind: String, // lu_table_template or power_lut_template
    pub name: String,
    pub variables: Vec<String>,
    pub indices: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Library {
    pub name: String,
    pub comment: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub units: Vec<(String, String)>, // time_unit "1ns", ... as read from the header
    pub capacitive_load_unit: (f64, String),
    pub thresholds: Vec<(String, f64)>, // input_threshold_pct_rise 50, ..., slew_derate_from_library 1
    pub templates: Vec<Template>,
    pub cells: Vec<Cell>,
}
