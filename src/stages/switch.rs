use std::collections::{BTreeMap, BTreeSet};

use serde::{Deserialize, Serialize};

use crate::spice::netlist::Polarity;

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
    /// the CDL devices it stands for, sorted; `name` is the first
    pub cdl_devices: Vec<String>,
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

/// values of the other inputs under which the pin toggles the output with one sense; `when` is empty for a single-input cell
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

/// Liberty when string of a state, inputs in port order
pub fn when(inputs: &[String], state: usize) -> String {
    inputs
        .iter()
        .enumerate()
        .map(|(index, name)| if state >> index & 1 == 1 { name.clone() } else { format!("!{name}") })
        .collect::<Vec<_>>()
        .join("&")
}

/// `A1=0 A2=1 B1=0`
pub fn vector(inputs: &[String], state: usize) -> String {
    inputs
        .iter()
        .enumerate()
        .map(|(index, name)| format!("{name}={}", state >> index & 1))
        .collect::<Vec<_>>()
        .join(" ")
}

/// the nets of one input vector that settle at a level, the driven ports included
pub(crate) struct Settled {
    pub levels: BTreeMap<String, bool>,
    /// power, ground and the inputs
    pub sources: BTreeMap<String, bool>,
}

/// nets joined through conducting channels, each given by its two nets, to a source of the given value;
/// paths end at any source
pub fn reached<'a>(channels: &[[&'a str; 2]], sources: &BTreeMap<&'a str, bool>, value: bool) -> BTreeSet<&'a str> {
    let mut found: BTreeSet<&str> = BTreeSet::new();
    let mut frontier: Vec<&str> = sources.iter().filter(|(_, &level)| level == value).map(|(&net, _)| net).collect();
    while let Some(net) = frontier.pop() {
        for &[one, other] in channels {
            let next = if one == net {
                other
            } else if other == net {
                one
            } else {
                continue;
            };
            if !sources.contains_key(next) && found.insert(next) {
                frontier.push(next);
            }
        }
    }
    found
}
