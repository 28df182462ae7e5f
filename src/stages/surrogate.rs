use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::decks::arc::{ArcTables, PinCapacitance};
use crate::plumbing::exactly_one;
use crate::stages::base::Base;
use crate::stages::delay::DelayModel;
use crate::stages::dominant::{Group, StateLeakage};
use crate::stages::estimate::StateEstimate;
use crate::stages::logic::Logic;

/// bias in nm above the drawn length, by logical device; a device left out stays at its drawn length
pub type Bias = BTreeMap<String, f64>;

/// leakage of every state with one logical device at each of its legal lengths and the others drawn
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Response {
    pub device: String,
    pub model: String,
    /// um, the drawn length first
    pub lengths: Vec<f64>,
    /// nW, by length and state
    pub power: Vec<Vec<f64>>,
    /// A delivered into the cell by each source, by length and state
    pub currents: Vec<Vec<BTreeMap<String, f64>>>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct StateMoves {
    pub state: usize,
    pub when: String,
    /// nW with every device drawn, from the first device's response deck
    pub drawn: f64,
    /// nW, from the base stage
    pub base: f64,
    /// percent of `drawn` between the least and greatest power over the device's legal lengths
    pub moves: BTreeMap<String, f64>,
    /// nW change with the device one grid step above its drawn length
    pub one_step: BTreeMap<String, f64>,
    pub dominant: Vec<String>,
}

impl StateMoves {
    /// the response decks' all-drawn power against the base stage's, relative to the base
    pub fn base_difference(&self) -> f64 {
        (self.drawn - self.base) / self.base
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Surrogate {
    pub cell: String,
    pub step_nm: f64,
    /// share of a state's leakage over which a device's move makes it dominant, in percent
    pub dominant_pct: f64,
    /// supply of the response decks and of the estimate in V
    pub vdd: f64,
    pub responses: Vec<Response>,
    pub states: Vec<StateMoves>,
    /// the device-level estimate of every state beside the base stage's ngspice leakage
    pub estimates: Vec<StateEstimate>,
    pub model: LeakageModel,
    pub delay: DelayModel,
}

/// what a surrogate must agree with beside its cell's logic: the configured grid step and dominance share,
/// and the legal lengths of every logical device in the kit's model bins
#[derive(Clone, Debug, PartialEq)]
pub struct Settings {
    pub step_nm: f64,
    pub dominant_pct: f64,
    /// um, the drawn length first, by logical device
    pub lengths: BTreeMap<String, Vec<f64>>,
}

/// lengths in um that differ by less than this are one length
const LENGTH_EPSILON: f64 = 1e-9;

/// an interaction term may differ from the one its own figures give by this much
const TERM_EPSILON: f64 = 1e-9;

fn span(lengths: &[f64]) -> String {
    match lengths {
        [] => "no length".to_string(),
        [only] => format!("1 length, {only} um"),
        [first, .., last] => format!("{} lengths from {first} to {last} um", lengths.len()),
    }
}

impl Surrogate {
    /// a response of every logical device at exactly its legal lengths, the moves and estimate of every
    /// state, each exactly once, and the leakage model that the logic gives
    pub fn check(&self, logic: &Logic, settings: &Settings) -> Result<()> {
        let cell = &logic.cell;
        if self.cell != *cell {
            bail!("the response tables of {} were given for {cell}", self.cell);
        }
        if logic.devices.is_empty() {
            bail!("{cell} has no logical device");
        }
        let of = format!("in the response tables of {cell}");
        let count = logic.state_count();
        if self.step_nm != settings.step_nm {
            bail!(
                "the response tables of {cell} were taken on a {} nm grid, where the configuration gives {} nm",
                self.step_nm,
                settings.step_nm
            );
        }
        if self.dominant_pct != settings.dominant_pct {
            bail!(
                "the response tables of {cell} name dominant devices over {}%, where the configuration gives {}%",
                self.dominant_pct,
                settings.dominant_pct
            );
        }

        // responses
        let mut stepped = Vec::new();
        for device in &logic.devices {
            let name = format!("the response of {} {of}", device.name);
            let response = exactly_one(&self.responses, |response| response.device == device.name, || name.clone())?;
            if response.lengths.first() != Some(&device.l) {
                bail!("{name} does not start at the drawn length {} um", device.l);
            }
            let legal = settings
                .lengths
                .get(&device.name)
                .with_context(|| format!("no legal lengths of {} of {cell} are given", device.name))?;
            let same = |one: &[f64], other: &[f64]| {
                one.len() == other.len() && one.iter().zip(other).all(|(a, b)| (a - b).abs() <= LENGTH_EPSILON)
            };
            if !same(&response.lengths, legal) {
                bail!(
                    "{name} is taken at {}, where its model bin and the {} nm grid give {}",
                    span(&response.lengths),
                    settings.step_nm,
                    span(legal)
                );
            }
            let lengths = response.lengths.len();
            if response.power.len() != lengths || response.currents.len() != lengths {
                bail!(
                    "{name} holds {} power and {} current rows for {lengths} lengths",
                    response.power.len(),
                    response.currents.len()
                );
            }
            for ((length, power), currents) in response.lengths.iter().zip(&response.power).zip(&response.currents) {
                if power.len() != count || currents.len() != count {
                    bail!("{name} at {length} um holds {} of the {count} states", power.len().min(currents.len()));
                }
                if let Some((state, value)) =
                    power.iter().enumerate().find(|(_, value)| !(value.is_finite() && **value > 0.0))
                {
                    bail!("{name} at {length} um gives {value} nW in state {}", logic.when(state));
                }
            }
            if lengths > 1 {
                stepped.push(device.name.as_str());
            }
        }
        let devices: Vec<&str> = logic.devices.iter().map(|device| device.name.as_str()).collect();
        if let Some(extra) = self.responses.iter().find(|response| !devices.contains(&response.device.as_str())) {
            bail!("the response tables of {cell} hold {}, which is not a logical device", extra.device);
        }

        // moves and estimates
        for state in 0..count {
            let when = logic.when(state);
            let moves = exactly_one(
                &self.states,
                |moves| moves.state == state,
                || format!("the moves row of state {when} {of}"),
            )?;
            if moves.when != when {
                bail!("state {state} of {cell} is {when}, where its response tables give {}", moves.when);
            }
            if !(moves.drawn.is_finite() && moves.drawn > 0.0 && moves.base.is_finite() && moves.base > 0.0) {
                bail!("state {when} {of} draws {} nW all drawn and {} nW in base", moves.drawn, moves.base);
            }
            for device in &devices {
                match moves.moves.get(*device) {
                    Some(value) if value.is_finite() => {}
                    Some(value) => bail!("the move of {device} in state {when} {of} is {value}%"),
                    None => bail!("the move of {device} in state {when} {of} is missing"),
                }
                match (moves.one_step.get(*device), stepped.contains(device)) {
                    (Some(change), true) if change.is_finite() => {}
                    (None, false) => {}
                    (Some(change), true) => {
                        bail!("the one-step change of {device} in state {when} {of} is {change} nW")
                    }
                    (None, true) => bail!("the one-step change of {device} in state {when} {of} is missing"),
                    (Some(_), false) => {
                        bail!("state {when} {of} gives a one-step change of {device}, which has one legal length")
                    }
                }
            }
            let named = moves.moves.keys().chain(moves.one_step.keys()).chain(&moves.dominant);
            if let Some(extra) = named.into_iter().find(|name| !devices.contains(&name.as_str())) {
                bail!("state {when} {of} names {extra}, which is not a logical device");
            }

            let estimate = exactly_one(
                &self.estimates,
                |estimate| estimate.state == state,
                || format!("the estimate of state {when} {of}"),
            )?;
            if estimate.when != when {
                bail!("state {state} of {cell} is {when}, where its estimate gives {}", estimate.when);
            }
            let figures = [estimate.estimate, estimate.ngspice, estimate.error_pct];
            if !(figures.iter().all(|value| value.is_finite()) && estimate.ngspice > 0.0) {
                bail!(
                    "the estimate of state {when} {of} is {} nW against {} nW by ngspice, an error of {}%",
                    estimate.estimate,
                    estimate.ngspice,
                    estimate.error_pct
                );
            }
        }
        if let Some(extra) = self.states.iter().find(|moves| moves.state >= count) {
            bail!(
                "the moves row of state {} ({}) {of} is past the {count} states of its logic",
                extra.state,
                extra.when
            );
        }
        if let Some(extra) = self.estimates.iter().find(|estimate| estimate.state >= count) {
            bail!(
                "the estimate of state {} ({}) {of} is past the {count} states of its logic",
                extra.state,
                extra.when
            );
        }
        self.check_model(logic, &devices)?;
        let counts = settings.lengths.iter().map(|(device, lengths)| (device.clone(), lengths.len())).collect();
        self.delay.check(logic, &counts)
    }

    /// the leakage model of every state exactly once over the logic's devices, with the structure and the
    /// interaction pairs that the logic gives and the terms that their own runs give, and Cg of every device
    fn check_model(&self, logic: &Logic, devices: &[&str]) -> Result<()> {
        let cell = &logic.cell;
        let of = format!("in the leakage model of {cell}");
        let rebuilt = states(logic)?;
        for state in 0..logic.state_count() {
            let when = logic.when(state);
            let model = exactly_one(&self.model.states, |model| model.state == state, || format!("state {when} {of}"))?;
            if model.when != when {
                bail!("state {state} of {cell} is {when}, where its leakage model gives {}", model.when);
            }
            let mut named = model.structure.devices();
            named.extend(model.outside.iter().cloned());
            let mut sorted = named.clone();
            sorted.sort();
            sorted.dedup();
            let mut expected: Vec<String> = devices.iter().map(|device| device.to_string()).collect();
            expected.sort();
            if sorted != expected || named.len() != expected.len() {
                bail!("state {when} {of} holds the devices {named:?}, where the logic has {expected:?} once each");
            }
            let expected = &rebuilt[state];
            if model.structure != expected.structure || model.outside != expected.outside {
                bail!(
                    "state {when} {of} has the structure {} with {:?} outside it, where the logic gives {} with {:?}",
                    model.structure,
                    model.outside,
                    expected.structure,
                    expected.outside
                );
            }
            for pair in &model.interactions {
                for device in &pair.devices {
                    if !devices.contains(&device.as_str()) {
                        bail!("an interaction of state {when} {of} names {device}, which is not a logical device");
                    }
                }
                if !(pair.measured.is_finite() && pair.measured > 0.0 && pair.term.is_finite()) {
                    bail!(
                        "the interaction of {} and {} in state {when} {of} measures {} nW with a term of {}",
                        pair.devices[0],
                        pair.devices[1],
                        pair.measured,
                        pair.term
                    );
                }
            }
            let leakage = logic.leakage.iter().find(|leakage| leakage.state == state);
            let pairs = leakage.map(interaction_pairs).unwrap_or_default();
            let found: Vec<[String; 2]> = model.interactions.iter().map(|pair| pair.devices.clone()).collect();
            if found != pairs {
                let shown = |pairs: &[[String; 2]]| {
                    let names: Vec<String> = pairs.iter().map(|pair| pair.join("-")).collect();
                    if names.is_empty() {
                        "none".to_string()
                    } else {
                        names.join(", ")
                    }
                };
                bail!(
                    "state {when} {of} holds the interaction pairs {}, where the logic gives {}",
                    shown(&found),
                    shown(&pairs)
                );
            }
        }
        let count = logic.state_count();
        if let Some(extra) = self.model.states.iter().find(|model| model.state >= count) {
            bail!("state {} ({}) {of} is past the {count} states of its logic", extra.state, extra.when);
        }
        for model in &self.model.states {
            for pair in &model.interactions {
                let term = self.term(model.state, pair)?;
                if (term - pair.term).abs() > TERM_EPSILON {
                    bail!(
                        "the interaction of {} and {} in state {} {of} has a term of {}, where its run of {} nW gives {term}",
                        pair.devices[0],
                        pair.devices[1],
                        model.when,
                        pair.term,
                        pair.measured
                    );
                }
            }
        }
        for device in &logic.devices {
            let name = &device.name;
            let gate = exactly_one(&self.model.gates, |gate| gate.device == *name, || format!("Cg of {name} {of}"))?;
            let lengths =
                self.responses.iter().find(|response| response.device == *name).map_or(0, |r| r.lengths.len());
            if gate.gate != device.gate || gate.cg.len() != lengths {
                bail!(
                    "Cg of {name} {of} is given at {} lengths on gate {}, where the logic has {lengths} lengths on {}",
                    gate.cg.len(),
                    gate.gate,
                    device.gate
                );
            }
            if let Some(value) = gate.cg.iter().find(|value| !(value.is_finite() && **value > 0.0)) {
                bail!("Cg of {name} {of} holds {value} F");
            }
        }
        if let Some(extra) = self.model.gates.iter().find(|gate| !devices.contains(&gate.device.as_str())) {
            bail!("{} is given a Cg {of}, but it is not a logical device", extra.device);
        }
        Ok(())
    }
}

/// two devices that meet at a node held at a weak level: the conducting device that sets it and a device of
/// the group it feeds, or two devices of that group, both at their last legal lengths
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Interaction {
    pub devices: [String; 2],
    /// nW in this state with both devices at their last legal lengths, by ngspice
    pub measured: f64,
    /// the measured change less the combined single-device changes, relative to the unbiased state; it is
    /// added to the smallest group of the structure that holds both devices
    pub term: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct StateModel {
    pub state: usize,
    pub when: String,
    /// the switch-level finder's series-parallel structure of the state
    pub structure: Group,
    /// logical devices outside the structure, whose changes add
    pub outside: Vec<String>,
    pub interactions: Vec<Interaction>,
}

/// Cg of a logical device summed over its fingers, in F at each legal length, and the net at its gate
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct GateCharge {
    pub device: String,
    pub gate: String,
    pub cg: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct LeakageModel {
    pub states: Vec<StateModel>,
    pub gates: Vec<GateCharge>,
}

/// every pair among a conducting device that feeds a weak node and the devices of the group it feeds, from
/// the finder's leak paths of one state, in name order within a pair
pub fn interaction_pairs(leakage: &StateLeakage) -> Vec<[String; 2]> {
    let mut pairs = BTreeSet::new();
    for path in leakage.paths.iter().filter(|path| !path.fed_by.is_empty()) {
        let mut meeting: Vec<&String> = path.fed_by.iter().chain(path.series.iter().flatten()).collect();
        meeting.sort();
        meeting.dedup();
        for (index, first) in meeting.iter().enumerate() {
            for second in &meeting[index + 1..] {
                pairs.insert([first.to_string(), second.to_string()]);
            }
        }
    }
    pairs.into_iter().collect()
}

/// the model of every state without interaction terms, which need the pair runs
pub fn states(logic: &Logic) -> Result<Vec<StateModel>> {
    let names: Vec<&str> = logic.devices.iter().map(|device| device.name.as_str()).collect();
    let mut states = Vec::new();
    for state in 0..logic.state_count() {
        let when = logic.when(state);
        let leakage = logic
            .leakage
            .iter()
            .find(|leakage| leakage.state == state)
            .with_context(|| format!("the logic of {} gives no leakage structure for state {when}", logic.cell))?;
        let inside = leakage.structure.devices();
        if let Some(unknown) = inside.iter().find(|name| !names.contains(&name.as_str())) {
            bail!("the structure of {} in state {when} holds {unknown}, which is not a logical device", logic.cell);
        }
        let outside =
            names.iter().filter(|name| !inside.iter().any(|inner| inner == *name)).map(|name| name.to_string());
        states.push(StateModel {
            state,
            when,
            structure: leakage.structure.clone(),
            outside: outside.collect(),
            interactions: Vec::new(),
        });
    }
    Ok(states)
}

/// combined change of a group: side by side add, in series multiply as 1 + d; each interaction term is
/// added to the smallest group that holds both of its devices
pub fn combine(group: &Group, change: &dyn Fn(&str) -> Result<f64>, terms: &[(&[String; 2], f64)]) -> Result<f64> {
    let (members, mut total) = match group {
        Group::Device(name) => return change(name),
        Group::Parallel(members) => {
            let mut sum = 0.0;
            for member in members {
                sum += combine(member, change, terms)?;
            }
            (members, sum)
        }
        Group::Series(members) => {
            let mut product = 1.0;
            for member in members {
                product *= 1.0 + combine(member, change, terms)?;
            }
            (members, product - 1.0)
        }
    };
    let holds = |group: &Group, pair: &[String; 2]| {
        let devices = group.devices();
        pair.iter().all(|device| devices.contains(device))
    };
    for (pair, term) in terms {
        if holds(group, pair) && !members.iter().any(|member| holds(member, pair)) {
            total += term;
        }
    }
    Ok(total)
}

impl Surrogate {
    fn response(&self, device: &str) -> Result<&Response> {
        self.responses
            .iter()
            .find(|response| response.device == device)
            .with_context(|| format!("{} has no response table of {device}", self.cell))
    }

    /// the legal length index of every device the vector biases; a bias off the grid or past the last
    /// legal length of the device's bin is refused
    pub fn steps(&self, bias: &Bias) -> Result<BTreeMap<String, usize>> {
        let mut steps = BTreeMap::new();
        for (device, &nm) in bias {
            let response = self.response(device)?;
            let last = response.lengths.len() - 1;
            let grid = nm / self.step_nm;
            if !grid.is_finite() || (grid - grid.round()).abs() > 1e-6 {
                bail!("{device} of {} biased by {nm} nm is off the {} nm grid", self.cell, self.step_nm);
            }
            let step = grid.round();
            if step < 0.0 || step as usize > last {
                bail!(
                    "{device} of {} biased by {nm} nm is outside its bin, whose legal lengths run from {} to {} um",
                    self.cell,
                    response.lengths[0],
                    response.lengths[last]
                );
            }
            steps.insert(device.clone(), step as usize);
        }
        Ok(steps)
    }

    /// bias in nm of the last legal length of a device
    pub fn last_bias(&self, device: &str) -> Result<f64> {
        Ok((self.response(device)?.lengths.len() - 1) as f64 * self.step_nm)
    }

    /// d of one device at a length index in one state, relative to its own all-drawn copy
    pub fn change(&self, device: &str, step: usize, state: usize) -> Result<f64> {
        let response = self.response(device)?;
        let row = response.power.get(step).with_context(|| format!("{device} has no length index {step}"))?;
        let (value, drawn) = (row.get(state), response.power[0].get(state));
        match (value, drawn) {
            (Some(value), Some(drawn)) if *drawn > 0.0 => Ok(value / drawn - 1.0),
            _ => bail!("the response table of {device} of {} has no power of state {state}", self.cell),
        }
    }

    fn model_of(&self, state: usize) -> Result<&StateModel> {
        self.model
            .states
            .iter()
            .find(|model| model.state == state)
            .with_context(|| format!("the leakage model of {} has no state {state}", self.cell))
    }

    /// the structure with the devices outside it side by side
    fn whole(model: &StateModel) -> Group {
        let mut members = vec![model.structure.clone()];
        members.extend(model.outside.iter().map(|device| Group::Device(device.clone())));
        Group::Parallel(members)
    }

    /// the change of one state without its interaction terms
    pub fn combined(&self, state: usize, steps: &BTreeMap<String, usize>) -> Result<f64> {
        let model = self.model_of(state)?;
        let change = |device: &str| self.change(device, steps.get(device).copied().unwrap_or(0), state);
        combine(&Self::whole(model), &change, &[])
    }

    /// the interaction term of a pair run in one state: its measured change against the base leakage less
    /// the combined single-device changes, both devices at their last legal lengths
    pub fn term(&self, state: usize, pair: &Interaction) -> Result<f64> {
        let base = self
            .states
            .iter()
            .find(|moves| moves.state == state)
            .with_context(|| format!("the response tables of {} have no state {state}", self.cell))?
            .base;
        let mut bias = Bias::new();
        for device in &pair.devices {
            bias.insert(device.clone(), self.last_bias(device)?);
        }
        let combined = self.combined(state, &self.steps(&bias)?)?;
        Ok(pair.measured / base - 1.0 - combined)
    }

    /// D of one state for a vector of length indices: the combined single-device changes with the
    /// interaction terms, each scaled by a share of each of its two devices (see `share`)
    pub fn state_change(&self, state: usize, steps: &BTreeMap<String, usize>) -> Result<f64> {
        let model = self.model_of(state)?;
        let change = |device: &str| self.change(device, steps.get(device).copied().unwrap_or(0), state);
        let mut terms = Vec::new();
        for pair in &model.interactions {
            let mut scale = 1.0;
            for device in &pair.devices {
                scale *= self.share(device, steps.get(device.as_str()).copied().unwrap_or(0), state)?;
            }
            terms.push((&pair.devices, pair.term * scale));
        }
        combine(&Self::whole(model), &change, &terms)
    }

    /// d at `step` over d at the last legal length, or the step over the last step where the last length
    /// moves the state by less than `dominant_pct` or the two changes differ in sign; a ratio of changes
    /// near the noise of the response decks, or across a change of sign, could reach any size
    fn share(&self, device: &str, step: usize, state: usize) -> Result<f64> {
        let last = self.response(device)?.lengths.len() - 1;
        if last == 0 {
            bail!("{device} of {} has one legal length and cannot stand in an interaction", self.cell);
        }
        let (here, at_last) = (self.change(device, step, state)?, self.change(device, last, state)?);
        if at_last.abs() * 100.0 >= self.dominant_pct && here * at_last >= 0.0 {
            Ok(here / at_last)
        } else {
            Ok(step as f64 / last as f64)
        }
    }

    /// nW of every state by state index under a bias vector, anchored on the base stage's unbiased leakage
    pub fn leakage(&self, bias: &Bias) -> Result<Vec<f64>> {
        let steps = self.steps(bias)?;
        let mut power = Vec::new();
        for state in 0..self.states.len() {
            let moves = self
                .states
                .iter()
                .find(|moves| moves.state == state)
                .with_context(|| format!("the response tables of {} have no state {state}", self.cell))?;
            power.push(moves.base * (1.0 + self.state_change(state, &steps)?));
        }
        Ok(power)
    }

    /// delay and slew tables of every arc and side state under a bias vector, on the base result's grid
    pub fn delay_tables(&self, base: &Base, bias: &Bias) -> Result<Vec<ArcTables>> {
        let steps = self.steps(bias)?;
        self.delay.predict(base, &steps)
    }

    /// pin capacitance of every input under a bias vector: the base stage's figures with the Cg change of
    /// the devices each input drives
    pub fn pin_capacitance(&self, base: &Base, bias: &Bias) -> Result<Vec<PinCapacitance>> {
        let change = self.gate_capacitance_change(bias)?;
        let mut pins = Vec::new();
        for pin in &base.pins {
            let added = change.get(&pin.pin).copied().unwrap_or(0.0);
            pins.push(PinCapacitance {
                pin: pin.pin.clone(),
                rise: pin.rise + added,
                fall: pin.fall + added,
                capacitance: pin.capacitance + added,
            });
        }
        Ok(pins)
    }

    /// pF added to each net by the Cg change of the devices it drives, for every gate net
    pub fn gate_capacitance_change(&self, bias: &Bias) -> Result<BTreeMap<String, f64>> {
        let steps = self.steps(bias)?;
        let mut change: BTreeMap<String, f64> = BTreeMap::new();
        for gate in &self.model.gates {
            let step = steps.get(&gate.device).copied().unwrap_or(0);
            let at = gate.cg.get(step).with_context(|| format!("{} has no Cg at length index {step}", gate.device))?;
            *change.entry(gate.gate.clone()).or_default() += (at - gate.cg[0]) * 1e12;
        }
        Ok(change)
    }

    /// every single-device vector of the response tables and every pair vector of the interaction runs
    pub fn calibration_vectors(&self) -> Result<Vec<Bias>> {
        let mut vectors = Vec::new();
        for response in &self.responses {
            for step in 1..response.lengths.len() {
                vectors.push(Bias::from([(response.device.clone(), step as f64 * self.step_nm)]));
            }
        }
        let mut pairs = BTreeSet::new();
        for model in &self.model.states {
            for pair in &model.interactions {
                pairs.insert(pair.devices.clone());
            }
        }
        for pair in pairs {
            let mut vector = Bias::new();
            for device in pair {
                let bias = self.last_bias(&device)?;
                vector.insert(device, bias);
            }
            vectors.push(vector);
        }
        Ok(vectors)
    }
}

#[cfg(test)]
pub mod testing {
    use super::*;

    /// a surrogate of `devices`, each with `lengths` legal lengths from 0.15 um, whose state q has the
    /// structure `structures[q]`, the other devices outside it; `change(device, step, state)` gives d, and
    /// every state draws 1 nW unbiased
    pub fn made(
        devices: &[&str],
        lengths: usize,
        structures: Vec<Group>,
        change: impl Fn(usize, usize, usize) -> f64,
    ) -> Surrogate {
        let count = structures.len();
        let responses: Vec<Response> = devices
            .iter()
            .enumerate()
            .map(|(index, device)| {
                let power: Vec<Vec<f64>> = (0..lengths)
                    .map(|step| {
                        (0..count).map(|state| if step == 0 { 1.0 } else { 1.0 + change(index, step, state) }).collect()
                    })
                    .collect();
                Response {
                    device: device.to_string(),
                    model: "sky130_fd_pr__nfet_01v8".into(),
                    lengths: (0..lengths).map(|step| ((0.15 + 0.002 * step as f64) * 1e6).round() / 1e6).collect(),
                    currents: power.iter().map(|row| row.iter().map(|_| BTreeMap::new()).collect()).collect(),
                    power,
                }
            })
            .collect();
        let when = |state: usize| format!("s{state}");
        let states = (0..count)
            .map(|state| StateMoves {
                state,
                when: when(state),
                drawn: 1.0,
                base: 1.0,
                moves: BTreeMap::new(),
                one_step: BTreeMap::new(),
                dominant: Vec::new(),
            })
            .collect();
        let models = structures
            .into_iter()
            .enumerate()
            .map(|(state, structure)| {
                let inside = structure.devices();
                let outside = devices.iter().filter(|device| !inside.contains(&device.to_string()));
                StateModel {
                    state,
                    when: when(state),
                    outside: outside.map(|device| device.to_string()).collect(),
                    structure,
                    interactions: Vec::new(),
                }
            })
            .collect();
        let gates = devices
            .iter()
            .map(|device| GateCharge {
                device: device.to_string(),
                gate: "A".into(),
                cg: (0..lengths).map(|step| 1e-15 + 1e-17 * step as f64).collect(),
            })
            .collect();
        Surrogate {
            cell: "sky130_fd_sc_hd__a21oi_1".into(),
            step_nm: 2.0,
            dominant_pct: 1.0,
            vdd: 1.8,
            responses,
            states,
            estimates: Vec::new(),
            model: LeakageModel { states: models, gates },
            delay: DelayModel::default(),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::testing::made;
    use super::*;

    fn device(name: &str) -> Group {
        Group::Device(name.into())
    }

    fn bias(pairs: &[(&str, f64)]) -> Bias {
        pairs.iter().map(|(device, nm)| (device.to_string(), *nm)).collect()
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() < 1e-12
    }

    /// F sets the node of A and B, which sit side by side; C lies outside the structure
    fn fed_pair(a: f64, b: f64) -> Surrogate {
        let structure = Group::Series(vec![device("F"), Group::Parallel(vec![device("A"), device("B")])]);
        made(&["F", "A", "B", "C"], 3, vec![structure], move |index, step, _| {
            let at_last = [-0.2, a, b, 0.01][index];
            at_last * step as f64 / 2.0
        })
    }

    #[test]
    fn groups_in_series_multiply_and_side_by_side_add() {
        // (1 - 0.2) (1 - 0.1 - 0.3) - 1 + 0.01; adding the series changes would give -0.59
        let surrogate = fed_pair(-0.1, -0.3);
        let all = bias(&[("F", 4.0), ("A", 4.0), ("B", 4.0), ("C", 4.0)]);
        assert!(close(surrogate.leakage(&all).unwrap()[0], 0.8 * 0.6 + 0.01), "{:?}", surrogate.leakage(&all));

        // unequal changes of A and B in the other order
        let swapped = fed_pair(-0.3, -0.1);
        assert!(close(swapped.leakage(&all).unwrap()[0], 0.8 * 0.6 + 0.01));

        // one step on F and the last on B: (1 - 0.1) (1 - 0.3) - 1
        let some = bias(&[("F", 2.0), ("B", 4.0)]);
        assert!(close(surrogate.leakage(&some).unwrap()[0], 0.9 * 0.7));
        assert!(close(surrogate.leakage(&Bias::new()).unwrap()[0], 1.0));
    }

    fn interaction(first: &str, second: &str, measured: f64, term: f64) -> Interaction {
        Interaction { devices: [first.into(), second.into()], measured, term }
    }

    #[test]
    fn an_interaction_term_holds_at_its_pair_and_scales_with_both_changes() {
        let mut surrogate = fed_pair(-0.1, -0.3);
        surrogate.model.states[0].interactions.push(interaction("A", "F", 0.6, 0.6 - 1.0 - (0.8 * 0.9 - 1.0)));
        let pair = bias(&[("F", 4.0), ("A", 4.0)]);
        assert!(close(surrogate.leakage(&pair).unwrap()[0], 0.6));

        // half of each change at one step: a quarter of the term
        let half = bias(&[("F", 2.0), ("A", 2.0)]);
        assert!(close(surrogate.leakage(&half).unwrap()[0], 0.9 * 0.95 - 0.12 / 4.0));

        // a device that moves the state by less than 1% at its last length is scaled by its bias
        surrogate.model.states[0].interactions[0].devices[0] = "C".into();
        surrogate.model.states[0].interactions[0].term = 0.04;
        surrogate.responses[3].power[1][0] = 1.003;
        surrogate.responses[3].power[2][0] = 1.004;
        let half = bias(&[("C", 2.0), ("F", 2.0)]);
        assert!(close(surrogate.leakage(&half).unwrap()[0], 0.9 + 0.003 + 0.04 / 4.0));
        surrogate.responses[3].power[2][0] = 1.0099;
        assert!(close(surrogate.leakage(&half).unwrap()[0], 0.9 + 0.003 + 0.04 / 4.0));
        surrogate.responses[3].power[2][0] = 1.0101;
        let expected = 0.9 + 0.003 + 0.04 * (0.003 / 0.0101) / 2.0;
        assert!((surrogate.leakage(&half).unwrap()[0] - expected).abs() < 1e-9);

        // and so is one whose change at this bias has the other sign than at its last length
        for row in &mut surrogate.responses[3].power[1..2] {
            row[0] = 1.02;
        }
        surrogate.responses[3].power[2][0] = 0.9;
        let half = bias(&[("C", 2.0), ("F", 2.0)]);
        assert!(close(surrogate.leakage(&half).unwrap()[0], 0.9 + 0.02 + 0.04 / 4.0));
        let error = surrogate.leakage(&bias(&[("C", 6.0)])).unwrap_err().to_string();
        assert!(error.contains("outside its bin"), "{error}");

        // a device with one legal length cannot be scaled
        surrogate.responses[3].lengths.truncate(1);
        surrogate.responses[3].power.truncate(1);
        surrogate.responses[3].currents.truncate(1);
        let error = surrogate.leakage(&bias(&[("F", 2.0)])).unwrap_err().to_string();
        assert!(error.contains("C of sky130_fd_sc_hd__a21oi_1 has one legal length and cannot stand"), "{error}");
    }

    #[test]
    fn a_term_of_two_devices_side_by_side_is_multiplied_by_the_device_in_series_with_them() {
        let mut surrogate = fed_pair(-0.1, -0.3);
        surrogate.model.states[0].interactions.push(interaction("A", "B", 0.55, -0.05));
        let all = bias(&[("F", 4.0), ("A", 4.0), ("B", 4.0), ("C", 4.0)]);
        // (1 - 0.2) (1 - 0.1 - 0.3 - 0.05) + 0.01, where a term added to the whole state would give 0.44
        assert!(close(surrogate.leakage(&all).unwrap()[0], 0.8 * 0.55 + 0.01), "{:?}", surrogate.leakage(&all));
        let pair = bias(&[("A", 4.0), ("B", 4.0)]);
        assert!(close(surrogate.leakage(&pair).unwrap()[0], 0.55));
    }

    #[test]
    fn a21oi_pairs_meet_at_its_weak_nodes_only() {
        let fixture = crate::stages::testing::cell("sky130_fd_sc_hd__a21oi_1");
        let mut found = Vec::new();
        for leakage in &fixture.logic.leakage {
            for pair in interaction_pairs(leakage) {
                found.push(format!("{} {}", leakage.when, pair.join("-")));
            }
        }
        assert_eq!(
            found,
            ["A1&!A2&!B1 MMNA0-MMNA1", "A1&A2&!B1 MMPA0-MMPA1", "A1&A2&!B1 MMPA0-MMPB0", "A1&A2&!B1 MMPA1-MMPB0"]
        );
        let models = states(&fixture.logic).unwrap();
        assert_eq!(models[3].structure.to_string(), "(MMPB0 - (MMPA0 | MMPA1))");
        assert_eq!(models[3].outside, ["MMNA0", "MMNA1", "MMNB0"]);
    }

    #[test]
    fn a_bias_off_the_grid_or_outside_the_bin_is_refused() {
        let surrogate = fed_pair(-0.1, -0.3);
        let cases = [
            (bias(&[("F", 1.0)]), "F of sky130_fd_sc_hd__a21oi_1 biased by 1 nm is off the 2 nm grid"),
            (bias(&[("F", 2.000_1)]), "off the 2 nm grid"),
            (bias(&[("A", 6.0)]), "A of sky130_fd_sc_hd__a21oi_1 biased by 6 nm is outside its bin, whose legal lengths run from 0.15 to 0.154 um"),
            (bias(&[("A", -2.0)]), "outside its bin"),
            (bias(&[("A", f64::NAN)]), "off the 2 nm grid"),
            (bias(&[("G", 2.0)]), "sky130_fd_sc_hd__a21oi_1 has no response table of G"),
        ];
        for (vector, expected) in cases {
            let error = surrogate.leakage(&vector).unwrap_err().to_string();
            assert!(error.contains(expected), "{expected}: {error}");
            assert!(surrogate.gate_capacitance_change(&vector).is_err());
        }
        assert!(surrogate.leakage(&bias(&[("A", 4.0)])).is_ok());
    }

    #[test]
    fn a_pin_gains_the_cg_change_of_every_device_it_drives() {
        let mut surrogate = fed_pair(-0.1, -0.3);
        surrogate.model.gates[3].gate = "B1".into();
        let change = surrogate.gate_capacitance_change(&bias(&[("F", 4.0), ("A", 2.0), ("C", 2.0)])).unwrap();
        assert!(close(change["A"], 3e-5) && close(change["B1"], 1e-5), "{change:?}");
    }

    #[test]
    fn a_missing_response_table_or_state_model_is_named() {
        let mut surrogate = fed_pair(-0.1, -0.3);
        surrogate.responses.remove(2);
        let error = surrogate.leakage(&bias(&[("F", 2.0)])).unwrap_err().to_string();
        assert!(error.contains("has no response table of B"), "{error}");

        let mut surrogate = fed_pair(-0.1, -0.3);
        surrogate.model.states.clear();
        let error = surrogate.leakage(&Bias::new()).unwrap_err().to_string();
        assert!(error.contains("the leakage model of sky130_fd_sc_hd__a21oi_1 has no state 0"), "{error}");
    }

    #[test]
    fn calibration_vectors_are_every_single_step_and_every_pair_at_its_last_lengths() {
        let mut surrogate = fed_pair(-0.1, -0.3);
        surrogate.model.states[0].interactions.push(interaction("B", "F", 0.5, 0.0));
        let vectors = surrogate.calibration_vectors().unwrap();
        assert_eq!(vectors.len(), 4 * 2 + 1);
        assert_eq!(vectors[1], bias(&[("F", 4.0)]));
        assert_eq!(vectors[8], bias(&[("B", 4.0), ("F", 4.0)]));
    }
}
