use kalvt::model::{
    Cell, InternalPower, Leakage, Library, Pin, StateGroup, Table, Template, Timing,
};

// BUILDERS

const SLEWS: [f64; 3] = [0.02, 0.5, 2.5];
const LOADS: [f64; 2] = [0.001, 0.2];

fn template(kind: &str, name: &str, axes: &[(&str, &[f64])]) -> Template {
    Template {
        kind: kind.to_string(),
        name: name.to_string(),
        variables: axes
            .iter()
            .map(|(variable, _)| variable.to_string())
            .collect(),
        indices: axes.iter().map(|(_, index)| index.to_vec()).collect(),
    }
}

fn delay(base: f64) -> Table {
    Table {
        template: "DELAY_3x2".to_string(),
        index_1: SLEWS.to_vec(),
        index_2: LOADS.to_vec(),
        values: SLEWS
            .iter()
            .map(|s| LOADS.iter().map(|c| base + 0.3 * s + 4.1 * c).collect())
            .collect(),
    }
}

fn constraint(base: f64) -> Table {
    Table {
        template: "CONSTRAINT_3x3".to_string(),
        index_1: SLEWS.to_vec(),
        index_2: SLEWS.to_vec(),
        values: SLEWS
            .iter()
            .map(|d| SLEWS.iter().map(|k| base + 0.2 * d - 0.1 * k).collect())
            .collect(),
    }
}

fn pulse(base: f64) -> Table {
    Table {
        template: "PULSE_3".to_string(),
        index_1: SLEWS.to_vec(),
        index_2: vec![],
        values: vec![SLEWS.iter().map(|s| base + 1.7 * s).collect()],
    }
}

fn power(base: f64) -> Table {
    Table {
        template: "POWER_3x2".to_string(),
        index_1: SLEWS.to_vec(),
        index_2: LOADS.to_vec(),
        values: SLEWS
            .iter()
            .map(|s| LOADS.iter().map(|c| base + 0.004 * s + 0.8 * c).collect())
            .collect(),
    }
}

fn passive(base: f64) -> Table {
    Table {
        template: "PASSIVE_3".to_string(),
        index_1: SLEWS.to_vec(),
        index_2: vec![],
        values: vec![SLEWS.iter().map(|s| base + 0.0021 * s).collect()],
    }
}

fn scalar(value: f64) -> Table {
    Table {
        template: "scalar".to_string(),
        index_1: vec![],
        index_2: vec![],
        values: vec![vec![value]],
    }
}

fn timing(
    related: &str,
    timing_type: &str,
    sense: Option<&str>,
    tables: Vec<(&str, Table)>,
) -> Timing {
    Timing {
        related_pin: related.to_string(),
        timing_type: timing_type.to_string(),
        timing_sense: sense.map(str::to_string),
        when: None,
        tables: tables
            .into_iter()
            .map(|(name, table)| (name.to_string(), table))
            .collect(),
    }
}

fn arc(related: &str, timing_type: &str, sense: &str, base: f64) -> Timing {
    timing(
        related,
        timing_type,
        Some(sense),
        vec![
            ("cell_rise", delay(base)),
            ("rise_transition", delay(base / 4.0)),
            ("cell_fall", delay(base * 0.9)),
            ("fall_transition", delay(base / 5.0)),
        ],
    )
}

fn check(related: &str, timing_type: &str, base: f64) -> Timing {
    timing(
        related,
        timing_type,
        None,
        vec![
            ("rise_constraint", constraint(base)),
            ("fall_constraint", constraint(base * 1.1)),
        ],
    )
}

fn switching(related: &str, base: f64) -> InternalPower {
    InternalPower {
        related_pin: Some(related.to_string()),
        when: None,
        rise_power: power(base),
        fall_power: power(base * 1.05),
    }
}

fn input(name: &str, clock: bool, timings: Vec<Timing>, internal_power: Vec<InternalPower>) -> Pin {
    Pin {
        name: name.to_string(),
        direction: "input".to_string(),
        clock,
        capacitance: Some(0.0021),
        rise_capacitance: Some(0.0022),
        fall_capacitance: Some(0.0019),
        max_transition: Some(2.5),
        timings,
        internal_power,
        ..Pin::default()
    }
}

fn output(
    name: &str,
    function: &str,
    timings: Vec<Timing>,
    internal_power: Vec<InternalPower>,
) -> Pin {
    Pin {
        name: name.to_string(),
        direction: "output".to_string(),
        function: Some(function.to_string()),
        min_capacitance: Some(0.001),
        max_capacitance: Some(0.2),
        timings,
        internal_power,
        ..Pin::default()
    }
}

fn flip_flop() -> Cell {
    let clock_power = InternalPower {
        related_pin: None,
        when: Some("(D * RESET_B * !Q * Q_N)".to_string()),
        rise_power: scalar(0.0),
        fall_power: passive(0.017),
    };
    let data_power = InternalPower {
        related_pin: None,
        when: Some("!CLK".to_string()),
        rise_power: passive(0.0093),
        fall_power: passive(-2.5e-5),
    };
    let reset_pulse = timing(
        "RESET_B",
        "min_pulse_width",
        None,
        vec![("fall_constraint", pulse(0.21))],
    );
    let mut clear = timing(
        "RESET_B",
        "clear",
        Some("positive_unate"),
        vec![("cell_fall", delay(0.61)), ("fall_transition", delay(0.13))],
    );
    clear.when = Some("!CLK".to_string());
    let preset = timing(
        "RESET_B",
        "preset",
        Some("negative_unate"),
        vec![("cell_rise", delay(0.58)), ("rise_transition", delay(0.14))],
    );
    Cell {
        name: "kalvt_test_dfrbp".to_string(),
        area: 48.1234,
        cell_footprint: Some("dfrbp".to_string()),
        cell_leakage_power: Some(512.25),
        leakage: vec![
            Leakage {
                when: "!CLK&D&RESET_B&Q&!Q_N".to_string(),
                value: 601.5,
            },
            Leakage {
                when: "CLK&!D&!RESET_B&!Q&Q_N".to_string(),
                value: 423.0,
            },
        ],
        pins: vec![
            input(
                "CLK",
                true,
                vec![timing(
                    "CLK",
                    "min_pulse_width",
                    None,
                    vec![
                        ("rise_constraint", pulse(0.12)),
                        ("fall_constraint", pulse(0.14)),
                    ],
                )],
                vec![clock_power],
            ),
            input(
                "D",
                false,
                vec![
                    check("CLK", "setup_rising", 0.33),
                    check("CLK", "hold_rising", -0.21),
                ],
                vec![data_power],
            ),
            input(
                "RESET_B",
                false,
                vec![
                    check("CLK", "recovery_rising", 0.27),
                    check("CLK", "removal_rising", 0.05),
                    reset_pulse,
                ],
                vec![],
            ),
            output(
                "Q",
                "IQ",
                vec![arc("CLK", "rising_edge", "non_unate", 0.31), clear],
                vec![switching("CLK", 0.031)],
            ),
            output(
                "Q_N",
                "IQN",
                vec![arc("CLK", "rising_edge", "non_unate", 0.29), preset],
                vec![switching("CLK", 0.029)],
            ),
        ],
        state: Some(StateGroup {
            kind: "ff".to_string(),
            variables: ("IQ".to_string(), "IQN".to_string()),
            attributes: vec![
                ("clocked_on".to_string(), "CLK".to_string()),
                ("next_state".to_string(), "D".to_string()),
                ("clear".to_string(), "!RESET_B".to_string()),
            ],
        }),
    }
}

fn latch() -> Cell {
    Cell {
        name: "kalvt_test_dlhq".to_string(),
        area: 29.75,
        cell_footprint: Some("dlhq".to_string()),
        cell_leakage_power: Some(355.5),
        leakage: vec![Leakage {
            when: "D&GATE&Q".to_string(),
            value: 371.25,
        }],
        pins: vec![
            input(
                "D",
                false,
                vec![
                    check("GATE", "setup_falling", 0.36),
                    check("GATE", "hold_falling", -0.28),
                ],
                vec![],
            ),
            input(
                "GATE",
                true,
                vec![timing(
                    "GATE",
                    "min_pulse_width",
                    None,
                    vec![("rise_constraint", pulse(0.09))],
                )],
                vec![],
            ),
            output(
                "Q",
                "IQ",
                vec![
                    arc("D", "combinational", "positive_unate", 0.44),
                    arc("GATE", "rising_edge", "non_unate", 0.41),
                ],
                vec![switching("D", 0.014), switching("GATE", 0.012)],
            ),
        ],
        state: Some(StateGroup {
            kind: "latch".to_string(),
            variables: ("IQ".to_string(), "IQN".to_string()),
            attributes: vec![
                ("enable".to_string(), "GATE".to_string()),
                ("data_in".to_string(), "D".to_string()),
            ],
        }),
    }
}

pub fn library() -> Library {
    let thresholds = [
        ("input_threshold_pct_rise", 50.0),
        ("input_threshold_pct_fall", 50.0),
        ("output_threshold_pct_rise", 50.0),
        ("output_threshold_pct_fall", 50.0),
        ("slew_lower_threshold_pct_rise", 20.0),
        ("slew_lower_threshold_pct_fall", 20.0),
        ("slew_upper_threshold_pct_rise", 80.0),
        ("slew_upper_threshold_pct_fall", 80.0),
        ("slew_derate_from_library", 1.0),
    ];
    let units = [
        ("time_unit", "1ns"),
        ("voltage_unit", "1V"),
        ("current_unit", "1uA"),
        ("leakage_power_unit", "1pW"),
        ("pulling_resistance_unit", "1kohm"),
    ];
    Library {
        name: "kalvt_test_1p08V_125C".to_string(),
        comment: "kalvt lib --config configs/test.toml".to_string(),
        process: 1.0,
        voltage: 1.08,
        temperature: 125.0,
        units: units
            .iter()
            .map(|(n, v)| (n.to_string(), v.to_string()))
            .collect(),
        capacitive_load_unit: (1.0, "pf".to_string()),
        thresholds: thresholds
            .iter()
            .map(|(n, v)| (n.to_string(), *v))
            .collect(),
        templates: vec![
            template(
                "lu_table_template",
                "DELAY_3x2",
                &[
                    ("input_net_transition", &SLEWS),
                    ("total_output_net_capacitance", &LOADS),
                ],
            ),
            template(
                "lu_table_template",
                "CONSTRAINT_3x3",
                &[
                    ("constrained_pin_transition", &SLEWS),
                    ("related_pin_transition", &SLEWS),
                ],
            ),
            template(
                "lu_table_template",
                "PULSE_3",
                &[("constrained_pin_transition", &SLEWS)],
            ),
            template(
                "power_lut_template",
                "POWER_3x2",
                &[
                    ("input_transition_time", &SLEWS),
                    ("total_output_net_capacitance", &LOADS),
                ],
            ),
            template(
                "power_lut_template",
                "PASSIVE_3",
                &[("input_transition_time", &SLEWS)],
            ),
        ],
        cells: vec![flip_flop(), latch()],
    }
}
