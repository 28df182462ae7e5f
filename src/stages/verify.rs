use serde::{Deserialize, Serialize};

use crate::stages::surrogate::Bias;

/// the specification's held-out leakage bound in percent
pub const ERROR_PCT: f64 = 5.0;

/// the project's floor in pA, tighter than the specification's 10 pA because every state of these cells
/// lies below 10 pA and that floor would pass a prediction of zero
pub const FLOOR_PA: f64 = 0.01;

/// one state of one bias vector, nW by ngspice and by the surrogate
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CheckedState {
    pub state: usize,
    pub when: String,
    pub ngspice: f64,
    pub surrogate: f64,
}

impl CheckedState {
    /// signed, relative to ngspice
    pub fn error_pct(&self) -> f64 {
        (self.surrogate - self.ngspice) / self.ngspice * 100.0
    }

    /// signed, as a supply current at `vdd`
    pub fn error_pa(&self, vdd: f64) -> f64 {
        (self.surrogate - self.ngspice) / vdd * 1e3
    }
}

/// every state of one bias vector
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Checked {
    pub name: String,
    pub bias: Bias,
    /// the ngspice figures are the calibrate stage's response tables, not a verify run
    pub calibration: bool,
    pub states: Vec<CheckedState>,
}

/// one grid step up from a vector on each device alone that has a longer legal length, and on every such
/// device together
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Steps {
    /// `unbiased`, or the name of a validation vector
    pub from: String,
    pub bias: Bias,
    /// by device name
    pub alone: Vec<(String, Checked)>,
    pub together: Checked,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Worst {
    pub vector: String,
    pub state: usize,
    pub when: String,
    pub error_pct: f64,
    pub error_pa: f64,
}

/// build/verify/CELL.json
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Verify {
    pub cell: String,
    pub seed: u64,
    /// V, to turn a power error into a supply current
    pub vdd: f64,
    pub error_pct: f64,
    pub floor_pa: f64,
    pub validation: Vec<Checked>,
    pub sensitivity: Vec<Steps>,
    /// the state of the validation set whose error stands furthest past its bound
    pub worst: Worst,
    pub passed: bool,
}
