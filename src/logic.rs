use std::collections::BTreeMap;

use anyhow::Result;
use serde::{Deserialize, Serialize};

use crate::netlist::{Netlist, Polarity};

/// fingers with equal type, gate and terminals, named after the CDL device they match
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct LogicalDevice {
    pub name: String,
    pub polarity: Polarity,
    pub model: String,
    pub gate: String,
    pub terminals: [String; 2],
    pub fingers: Vec<String>,
    pub w: f64,
    pub l: f64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
        }
    }
}

/// values of the other inputs under which the pin toggles the output with one sense
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SideState {
    pub values: BTreeMap<String, bool>,
    pub when: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Arc {
    pub pin: String,
    pub sense: Sense,
    pub side_states: Vec<SideState>,
}

/// a state is an input vector; bit i of its index is inputs[i]
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Logic {
    pub cell: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub truth: Vec<bool>,
    pub function: String,
    pub arcs: Vec<Arc>,
    pub devices: Vec<LogicalDevice>,
}

impl Logic {
    pub fn state_count(&self) -> usize {
        1 << self.inputs.len()
    }

    pub fn value(&self, state: usize, input: &str) -> bool {
        let index = self.inputs.iter().position(|name| name == input).expect("input of the cell");
        state >> index & 1 == 1
    }

    /// Liberty when string of a state, inputs in port order
    pub fn when(&self, state: usize) -> String {
        self.inputs
            .iter()
            .enumerate()
            .map(|(index, name)| {
                if state >> index & 1 == 1 {
                    name.clone()
                } else {
                    format!("!{name}")
                }
            })
            .collect::<Vec<_>>()
            .join("&")
    }
}

pub fn analyse(_netlist: &Netlist, _cdl: &Netlist, _liberty_function: &str) -> Result<Logic> {
    unimplemented!()
}
