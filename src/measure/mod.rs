use std::collections::BTreeMap;

use anyhow::Result;

use crate::liberty::header::Header;
use crate::spice::deck::{Place, Setting};

pub mod assemble;
pub mod bench;
pub mod constraint;
pub mod delay;
pub mod input;
pub mod leakage;
pub mod pulse;
pub mod run;
pub mod search;

pub type Levels = BTreeMap<String, bool>;

// What every measurement of one supply and temperature point needs.
#[derive(Clone, Debug)]
pub struct Point {
    pub name: String,
    pub vdd: f64,
    pub temperature: f64,
    pub dl: f64,
    pub dvt: f64,
    pub slews: Vec<f64>, // ns, delay index_1
    pub loads: Vec<f64>, // pF, delay index_2
    pub input_rise: f64, // thresholds as shares of the supply
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_share: f64, // share of the swing between the slew thresholds, over the derate
    pub slew_derate: f64,
    pub step_scale: f64, // maximum time step over the one tied to the slew
    pub fixed_step: Option<f64>, // s, one step for every transient, without fine windows
    pub search_resolution: Option<f64>, // s, final bracket of a bisection without the push-out line
    pub bracket: f64,    // s, each side of the related edge in a constraint search
}

pub const DELAY_TEMPLATE: &str = "TIMING_DELAY_7x7ds1";
pub const POWER_TEMPLATE: &str = "POWER_7x7ds1";
pub const CONSTRAINT_TEMPLATE: &str = "CONSTRAINT_4x4";
pub const PULSE_TEMPLATE: &str = "mpw_CONSTRAINT_4x4";
pub const PASSIVE_TEMPLATE: &str = "passive_POWER_7x1ds1";

impl Point {
    pub fn new(header: &Header, config: &crate::config::Point, grid: &crate::config::GridConfig) -> Result<Point> {
        let delay = header.template(DELAY_TEMPLATE)?;
        let share = |pct: f64| pct / 100.0;
        let rise_share = share(header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise);
        let fall_share = share(header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall);
        if (rise_share - fall_share).abs() > 1e-12 {
            anyhow::bail!("rise and fall slew thresholds span different shares of the swing");
        }
        let mut loads = delay.indices[1].clone();
        let (first, last) = (loads[0], loads[loads.len() - 1]);
        for &load in &grid.added_loads {
            if load <= first || load >= last {
                anyhow::bail!("added load {load} pF is outside the header's index {first} to {last} pF");
            }
            if loads.iter().any(|other| (other - load).abs() < 1e-9) {
                anyhow::bail!("added load {load} pF is already on the index");
            }
            loads.push(load);
        }
        loads.sort_by(f64::total_cmp);
        let (dl, dvt) = config.devices()?;
        Ok(Point {
            name: config.name.clone(),
            vdd: config.vdd,
            temperature: config.temperature,
            dl,
            dvt,
            slews: delay.indices[0].clone(),
            loads,
            input_rise: share(header.input_threshold_pct_rise),
            input_fall: share(header.input_threshold_pct_fall),
            output_rise: share(header.output_threshold_pct_rise),
            output_fall: share(header.output_threshold_pct_fall),
            slew_lower_rise: share(header.slew_lower_threshold_pct_rise),
            slew_upper_rise: share(header.slew_upper_threshold_pct_rise),
            slew_lower_fall: share(header.slew_lower_threshold_pct_fall),
            slew_upper_fall: share(header.slew_upper_threshold_pct_fall),
            slew_share: rise_share / header.slew_derate_from_library,
            slew_derate: header.slew_derate_from_library,
            step_scale: 1.0,
            fixed_step: None,
            search_resolution: None,
            bracket: config.bracket * 1e-9,
        })
    }
}

// The device settings and the supply and temperature of each point, point p at setting p.
pub fn point_settings(points: &[Point]) -> (Vec<Setting>, Vec<Place>) {
    (
        points.iter().map(|point| Setting { dl: point.dl, dvt: point.dvt }).collect(),
        points.iter().map(|point| Place { vdd: point.vdd, temperature: point.temperature }).collect(),
    )
}

// INDEX SPACING

// Points between the header's end points, evenly spaced in the square root of the slew.
pub fn sqrt_spaced(first: f64, last: f64, count: usize) -> Vec<f64> {
    let (a, b) = (first.sqrt(), last.sqrt());
    (0..count)
        .map(|k| {
            if k == 0 {
                first
            } else if k == count - 1 {
                last
            } else {
                let root = a + (b - a) * k as f64 / (count - 1) as f64;
                (root * root * 1e6).round() / 1e6
            }
        })
        .collect()
}

// Midpoint in the square root of the slew, rounded to 1e-6 ns as the grid is.
pub fn root_midpoint(low: f64, high: f64) -> f64 {
    let root = 0.5 * (low.sqrt() + high.sqrt());
    (root * root * 1e6).round() / 1e6
}
