use anyhow::Result;
use serde::{Deserialize, Serialize};

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Polarity {
    N,
    P,
}

/// one extracted transistor finger; lengths in um, areas in um^2
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub polarity: Polarity,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub w: f64,
    pub l: f64,
    pub ad: f64,
    pub as_: f64,
    pub pd: f64,
    pub ps: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Capacitor {
    pub name: String,
    pub a: String,
    pub b: String,
    pub farads: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub capacitors: Vec<Capacitor>,
}

impl Netlist {
    pub fn parse(_text: &str) -> Result<Netlist> {
        unimplemented!()
    }

    /// the subcircuit text under another name, devices and capacitors unchanged
    pub fn to_spice(&self, _name: &str) -> String {
        unimplemented!()
    }
}
