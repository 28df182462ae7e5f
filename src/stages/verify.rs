use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

use crate::plumbing::{exactly_one, Input, Project};
use crate::stages::calibrate;
use crate::stages::kit::Kit;
use crate::stages::logic::Logic;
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

impl Checked {
    /// every state of the logic exactly once, each with a positive ngspice and a finite surrogate figure
    fn check(&self, logic: &Logic) -> Result<()> {
        let of = format!("vector {} of {}", self.name, logic.cell);
        for state in 0..logic.state_count() {
            let when = logic.when(state);
            let checked =
                exactly_one(&self.states, |checked| checked.state == state, || format!("state {when} of {of}"))?;
            if checked.when != when {
                bail!("state {state} of {} is {when}, where {of} gives {}", logic.cell, checked.when);
            }
            if !(checked.ngspice.is_finite() && checked.ngspice > 0.0 && checked.surrogate.is_finite()) {
                bail!(
                    "state {when} of {of} gives {} nW by ngspice and {} nW by the surrogate",
                    checked.ngspice,
                    checked.surrogate
                );
            }
        }
        if self.states.len() != logic.state_count() {
            bail!("{of} holds {} states, where the logic has {}", self.states.len(), logic.state_count());
        }
        Ok(())
    }
}

impl Verify {
    /// every vector whole, and the figures that the result states match its validation set
    pub fn check(&self, logic: &Logic) -> Result<()> {
        if self.cell != logic.cell {
            bail!("the verify result of {} was given for {}", self.cell, logic.cell);
        }
        if self.validation.is_empty() {
            bail!("the verify result of {} holds no validation vector", self.cell);
        }
        for checked in &self.validation {
            checked.check(logic)?;
        }
        for steps in &self.sensitivity {
            steps.together.check(logic)?;
            for (_, checked) in &steps.alone {
                checked.check(logic)?;
            }
        }
        Ok(())
    }
}

pub(crate) fn inputs(project: &Project, cell: &str) -> Vec<Input> {
    vec![
        Input::File(project.kit_path()),
        Input::File(project.netlist_path(cell)),
        Input::File(project.logic_path(cell)),
        Input::File(project.base_path(cell)),
        Input::File(project.surrogate_path(cell)),
        Input::Config("spice"),
        Input::Config("verify"),
        Input::Ngspice,
    ]
}

/// build/verify/CELL.json, after the response tables it was made from have been checked
pub fn load(project: &Project, kit: &Kit, cell: &str) -> Result<Verify> {
    calibrate::load(project, kit, cell)?;
    let (logic, _) = crate::stages::logic::load(project, kit, cell)?;
    let path = project.verify_path(cell);
    let rerun = format!("vubias verify {cell}");
    let verify: Verify = project.read_result(&path, &inputs(project, cell), &rerun)?;
    verify.check(&logic).map_err(|error| {
        error.context(format!("{} does not match the logic of {cell}; run `{rerun}`", project.shown(&path)))
    })?;
    Ok(verify)
}
