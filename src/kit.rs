use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::Result;
use serde::{Deserialize, Serialize};

use crate::liberty::Item;
use crate::table::Table;

/// one model bin of a device type; lengths and widths in um
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Bin {
    pub device: String,
    pub index: u32,
    pub lmin: f64,
    pub lmax: f64,
    pub wmin: f64,
    pub wmax: f64,
}

/// library-level values the decks and the writer need, plus the items copied into every written library
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Header {
    pub library: String,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    /// volts by voltage_map name
    pub voltages: BTreeMap<String, f64>,
    /// normalized driver waveform: slews (ns), normalized voltages, times (ns)
    pub driver_waveform: Table,
    pub items: Vec<Item>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
    pub related_bias_pin: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KitPin {
    pub name: String,
    pub direction: String,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub function: Option<String>,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
}

/// one timing group of an output pin; tables in ns
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KitTiming {
    pub pin: String,
    pub related_pin: String,
    pub timing_sense: String,
    pub when: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KitCell {
    pub name: String,
    pub area: f64,
    pub footprint: Option<String>,
    /// the kit's input slews (ns) and loads (pF) of this cell's delay tables
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<KitPin>,
    /// (when, nW)
    pub leakage: Vec<(String, f64)>,
    pub cell_leakage_power: Option<f64>,
    pub timing: Vec<KitTiming>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Kit {
    pub pdk_root: PathBuf,
    /// .param lines and absolute .include lines of the tt section
    pub spice_lines: Vec<String>,
    pub bins: Vec<Bin>,
    pub header: Header,
    pub cells: BTreeMap<String, KitCell>,
}

impl Kit {
    pub fn load(path: &Path) -> Result<Kit> {
        Ok(serde_json::from_str(&std::fs::read_to_string(path)?)?)
    }
}

/// reads the tt section, the model bins and the kit Liberty for the configured cells
pub fn read(_config: &crate::config::Config) -> Result<Kit> {
    unimplemented!()
}
