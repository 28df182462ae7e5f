use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::config::VerifyConfig;
use crate::cost::{self, Clock};
use crate::decks::arc::{self, ArcBench, ArcTables, Point, Store, Variant};
use crate::decks::leakage::{LeakageDeck, LeakageState};
use crate::liberty::table::Table;
use crate::liberty::table::TableKind;
use crate::plumbing::Limits;
use crate::plumbing::{exactly_one, Input, Project};
use crate::spice::netlist::Netlist;
use crate::spice::runner::{Runner, Tally};
use crate::stages::base::{self, Base};
use crate::stages::calibrate;
use crate::stages::delay::{self, CheckedPoint, DelayVerify, Place};
use crate::stages::kit::{self, Kit};
use crate::stages::logic::Logic;
use crate::stages::surrogate::{Bias, Surrogate};
use crate::stages::validation;

/// the cost record of the delay validation, beside the verify stage's own
pub const DELAY_STAGE: &str = "delay validation";

/// the specification's leakage bound for a surrogate against ngspice, in percent
pub const ERROR_PCT: f64 = 5.0;

/// the project's floor in pA, tighter than the specification's 10 pA because every state of these cells
/// lies below 10 pA and that floor would pass a prediction of zero
pub const FLOOR_PA: f64 = 0.01;

/// a stored figure that the surrogate or its response tables give again may differ by this share
const FIGURE_EPSILON: f64 = 1e-12;

/// validation vectors after the first that are sensitivity bases beside the unbiased cell
const SENSITIVITY_BASES: usize = 4;

/// name of the sensitivity base without bias
const UNBIASED: &str = "unbiased";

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
    pub delay: DelayVerify,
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

/// nW of error allowed on a state that draws `ngspice` nW: `error_pct` of it, or `floor_pa` at `vdd` where
/// that is larger
pub fn allowed(ngspice: f64, vdd: f64, error_pct: f64, floor_pa: f64) -> f64 {
    (ngspice * error_pct / 100.0).max(floor_pa * vdd * 1e-3)
}

/// the validation state that stands furthest past its bound, the first in vector and state order on a tie,
/// and whether every validation state is within its bound
pub fn judge(validation: &[Checked], vdd: f64, error_pct: f64, floor_pa: f64) -> Result<(Worst, bool)> {
    if ![vdd, error_pct, floor_pa].iter().all(|value| value.is_finite() && *value > 0.0) {
        bail!("a leakage gate of {error_pct}% or {floor_pa} pA at {vdd} V cannot judge a state");
    }
    let mut worst: Option<(f64, Worst)> = None;
    let mut passed = true;
    for checked in validation {
        let mut states: Vec<&CheckedState> = checked.states.iter().collect();
        states.sort_by_key(|state| state.state);
        for state in states {
            let error = (state.surrogate - state.ngspice).abs();
            let bound = allowed(state.ngspice, vdd, error_pct, floor_pa);
            let ratio = error / bound;
            if !ratio.is_finite() {
                bail!(
                    "state {} of vector {} gives {} nW by ngspice and {} nW by the surrogate",
                    state.when,
                    checked.name,
                    state.ngspice,
                    state.surrogate
                );
            }
            passed &= error <= bound;
            if worst.as_ref().map_or(true, |(most, _)| ratio > *most) {
                let found = Worst {
                    vector: checked.name.clone(),
                    state: state.state,
                    when: state.when.clone(),
                    error_pct: state.error_pct(),
                    error_pa: state.error_pa(vdd),
                };
                worst = Some((ratio, found));
            }
        }
    }
    let (_, worst) = worst.context("no validation state to judge")?;
    Ok((worst, passed))
}

impl Verify {
    /// a result judged at this vubias's gate, its worst state and verdict taken from the validation states
    pub fn judged(
        cell: &str,
        seed: u64,
        vdd: f64,
        validation: Vec<Checked>,
        sensitivity: Vec<Steps>,
        delay: DelayVerify,
    ) -> Result<Verify> {
        let (worst, passed) = judge(&validation, vdd, ERROR_PCT, FLOOR_PA)?;
        Ok(Verify {
            cell: cell.to_string(),
            seed,
            vdd,
            error_pct: ERROR_PCT,
            floor_pa: FLOOR_PA,
            validation,
            sensitivity,
            worst,
            passed,
            delay,
        })
    }

    /// every vector whole, the vectors and steps that the configured set gives in its order, the surrogate's
    /// figures at each, the gate this vubias applies, and the worst state and verdict that the validation
    /// states give
    pub fn check(&self, against: &Against) -> Result<()> {
        let Against { logic, surrogate, config, .. } = *against;
        if self.cell != logic.cell {
            bail!("the verify result of {} was given for {}", self.cell, logic.cell);
        }
        if self.seed != config.seed {
            bail!(
                "the verify result of {} was drawn from seed {}, where the configuration gives {}",
                self.cell,
                self.seed,
                config.seed
            );
        }
        if self.validation.is_empty() {
            bail!("the verify result of {} holds no validation vector", self.cell);
        }
        if self.error_pct != ERROR_PCT || self.floor_pa != FLOOR_PA {
            bail!(
                "the verify result of {} was judged at {}% or {} pA, where the gate is {ERROR_PCT}% or {FLOOR_PA} pA",
                self.cell,
                self.error_pct,
                self.floor_pa
            );
        }
        for (index, checked) in self.validation.iter().enumerate() {
            if self.validation[..index].iter().any(|other| other.name == checked.name) {
                bail!("validation vector {} of {} is given twice", checked.name, self.cell);
            }
            checked.check(logic)?;
        }
        let simulated = self.validation.iter().chain(self.sensitivity.iter().map(|steps| &steps.together));
        let single = self.sensitivity.iter().filter(|steps| steps.from != UNBIASED).flat_map(|steps| &steps.alone);
        if let Some(checked) = simulated.chain(single.map(|(_, checked)| checked)).find(|checked| checked.calibration) {
            bail!(
                "vector {} of {} is marked as calibration data, which only the single steps from {UNBIASED} are",
                checked.name,
                self.cell
            );
        }
        for steps in &self.sensitivity {
            steps.together.check(logic)?;
            for (device, checked) in &steps.alone {
                if !logic.devices.iter().any(|logical| logical.name == *device) {
                    bail!(
                        "the steps from {} of {} name {device}, which is not a logical device",
                        steps.from,
                        self.cell
                    );
                }
                checked.check(logic)?;
            }
        }
        self.check_plan(logic, surrogate, config)?;
        self.check_delay(against)?;

        let (worst, passed) = judge(&self.validation, self.vdd, self.error_pct, self.floor_pa)?;
        if worst != self.worst || passed != self.passed {
            bail!(
                "the verify result of {} gives its worst state as {} of {} ({}) and {}, where its validation states give {} of {} ({}) and {}",
                self.cell,
                self.worst.when,
                self.worst.vector,
                percent(self.worst.error_pct),
                verdict(self.passed),
                worst.when,
                worst.vector,
                percent(worst.error_pct),
                verdict(passed)
            );
        }
        Ok(())
    }

    /// the validation vectors of the configured set in its order, the steps of the unbiased cell and of the
    /// sensitivity bases, and the surrogate's own prediction at every vector
    fn check_plan(&self, logic: &Logic, surrogate: &Surrogate, config: &VerifyConfig) -> Result<()> {
        let cell = &self.cell;
        let set = validation::set(surrogate, config.seed, config.vectors)
            .with_context(|| format!("the validation set of {cell}"))?;
        if self.validation.len() != set.len() {
            bail!(
                "the verify result of {cell} holds {} validation vectors, where the configured set has {}",
                self.validation.len(),
                set.len()
            );
        }
        for (index, (checked, (name, bias))) in self.validation.iter().zip(&set).enumerate() {
            if checked.name != *name || checked.bias != *bias {
                bail!(
                    "validation vector {} of {cell} is {} ({}), where the configured set gives {name} ({})",
                    index + 1,
                    checked.name,
                    calibrate::shown(&checked.bias),
                    calibrate::shown(bias)
                );
            }
        }

        let plans = plans(surrogate, logic, &set)?;
        if self.sensitivity.len() != plans.len() {
            bail!(
                "the verify result of {cell} holds steps from {} vectors, where the configured set gives {}",
                self.sensitivity.len(),
                plans.len()
            );
        }
        for (steps, plan) in self.sensitivity.iter().zip(&plans) {
            let alone: Vec<(&str, &str, &Bias)> = steps
                .alone
                .iter()
                .map(|(device, checked)| (device.as_str(), checked.name.as_str(), &checked.bias))
                .collect();
            let planned: Vec<(&str, &str, &Bias)> = plan
                .alone
                .iter()
                .map(|(device, planned)| (device.as_str(), planned.name.as_str(), &planned.bias))
                .collect();
            let together = (&steps.together.name, &steps.together.bias);
            if steps.from != plan.from
                || steps.bias != plan.bias
                || alone != planned
                || together != (&plan.together.name, &plan.together.bias)
            {
                bail!(
                    "the steps from {} of {cell} are not those that the configured set and the response tables give from {}",
                    steps.from,
                    plan.from
                );
            }
            for ((device, checked), (_, planned)) in steps.alone.iter().zip(&plan.alone) {
                if checked.calibration != planned.calibration {
                    bail!("the step of {device} from {} of {cell} is marked as calibration data wrongly", steps.from);
                }
            }
        }

        let count = logic.state_count();
        let simulated = self.validation.iter().chain(self.sensitivity.iter().map(|steps| &steps.together));
        let alone = self.sensitivity.iter().flat_map(|steps| steps.alone.iter());
        for checked in simulated.chain(alone.map(|(_, checked)| checked)) {
            let predicted = surrogate
                .leakage(&checked.bias)
                .with_context(|| format!("the surrogate of {cell} at vector {}", checked.name))?;
            for state in &checked.states {
                let expected = predicted.get(state.state).copied().unwrap_or(f64::NAN);
                if !((state.surrogate - expected).abs() <= FIGURE_EPSILON * expected.abs()) {
                    bail!(
                        "vector {} of {cell} gives {} nW by the surrogate in state {}, where the surrogate predicts {expected} nW",
                        checked.name,
                        state.surrogate,
                        state.when
                    );
                }
            }
        }
        for steps in self.sensitivity.iter().filter(|steps| steps.from == UNBIASED) {
            for (device, checked) in &steps.alone {
                let stepped = one_step(surrogate, device, count)?;
                for state in &checked.states {
                    let expected = stepped[state.state];
                    if !((state.ngspice - expected).abs() <= FIGURE_EPSILON * expected.abs()) {
                        bail!(
                            "the step of {device} from {UNBIASED} of {cell} gives {} nW in state {}, where the response tables give {expected} nW",
                            state.ngspice,
                            state.when
                        );
                    }
                }
            }
        }
        Ok(())
    }

    /// the delay validation at the configured vectors and the places of the base grid, against the
    /// specification's arc tolerance
    fn check_delay(&self, against: &Against) -> Result<()> {
        let Against { logic, surrogate, base, config, limits } = *against;
        let vectors = delay_vectors(surrogate, config)?;
        let places = delay_places(base, surrogate, config.seed)?;
        let predicted = |bias: &Bias| surrogate.delay_tables(base, bias);
        let pins = |bias: &Bias| surrogate.pin_capacitance(base, bias);
        let gate = (limits.arc_error_pct, limits.arc_error_ps);
        self.delay.check(logic, gate, &places, &vectors, &predicted, &pins)
    }

    /// the worst error of each gate with its vector and state or point, and PASS or MISS
    pub fn summary(&self) -> String {
        format!(
            "verify {}: worst leakage error {} ({:+.4} pA) in {} state {}, {}; {}",
            self.cell,
            percent(self.worst.error_pct),
            self.worst.error_pa,
            self.worst.vector,
            self.worst.when,
            verdict(self.passed),
            self.delay.summary()
        )
    }
}

fn percent(value: f64) -> String {
    format!("{value:+.2}%")
}

fn verdict(passed: bool) -> &'static str {
    if passed {
        "PASS"
    } else {
        "MISS"
    }
}

/// the start of the key of every signoff/pending row on the leakage validation gate
pub const PENDING_PREFIX: &str = "validation:leakage:";

/// the key of the signoff/pending row that a cell missing the leakage validation gate stands under
pub fn pending_key(cell: &str) -> String {
    format!("{PENDING_PREFIX}{cell}")
}

/// the start of the key of every signoff/pending row on the delay validation gate
pub const DELAY_PENDING_PREFIX: &str = "validation:delay:";

/// the key of the signoff/pending row that a cell missing the delay validation gate stands under
pub fn delay_pending_key(cell: &str) -> String {
    format!("{DELAY_PENDING_PREFIX}{cell}")
}

/// every cell that missed a gate must stand in the pending rows under that gate's key, and no cell that
/// passed; rows of cells outside `verifies` are left alone
pub fn compare_pending(verifies: &[Verify], rows: &[(String, String)]) -> Result<()> {
    let mut mismatches = Vec::new();
    for verify in verifies {
        let worst = &verify.worst;
        let leakage = format!("{} in {} state {}", percent(worst.error_pct), worst.vector, worst.when);
        let worst = &verify.delay.worst;
        let delay = format!(
            "{} ({:+.2} ps) in {} at {} ns and {} pF of {}",
            percent(worst.error_pct),
            worst.error_ps,
            worst.table,
            worst.slew,
            worst.load,
            worst.vector
        );
        let gates = [
            ("leakage", pending_key(&verify.cell), verify.passed, leakage),
            ("delay", delay_pending_key(&verify.cell), verify.delay.passed, delay),
        ];
        for (gate, key, passed, figure) in gates {
            let row = rows.iter().find(|(row_key, _)| *row_key == key);
            match (passed, row) {
                (false, None) => mismatches.push(format!(
                    "{} misses the {gate} validation gate ({figure}), but signoff/pending has no row {key}",
                    verify.cell
                )),
                (true, Some((_, reason))) => mismatches.push(format!(
                    "{} passes the {gate} validation gate, but signoff/pending still holds the row {key}  {reason}",
                    verify.cell
                )),
                _ => {}
            }
        }
    }
    if !mismatches.is_empty() {
        bail!("{}", mismatches.join("\n"));
    }
    Ok(())
}

pub(crate) fn inputs(project: &Project, cell: &str) -> Vec<Input> {
    vec![
        Input::File(project.kit_path()),
        Input::File(project.netlist_path(cell)),
        Input::File(project.logic_path(cell)),
        Input::File(project.base_path(cell)),
        Input::File(project.surrogate_path(cell)),
        Input::Config("spice"),
        Input::Config("base"),
        Input::Config("verify"),
        Input::Limit("arc_error_pct"),
        Input::Limit("arc_error_ps"),
        Input::Ngspice,
    ]
}

/// what a verify result is checked against
#[derive(Clone, Copy)]
pub struct Against<'a> {
    pub logic: &'a Logic,
    pub surrogate: &'a Surrogate,
    pub base: &'a Base,
    pub config: &'a VerifyConfig,
    pub limits: &'a Limits,
}

/// the places of the delay validation on the base grid and the calibration sub-grid of the surrogate
fn delay_places(base: &Base, surrogate: &Surrogate, seed: u64) -> Result<Vec<Place>> {
    let calibration = (surrogate.delay.slews.as_slice(), surrogate.delay.loads.as_slice());
    delay::places((&base.index_1, &base.index_2), calibration, seed, &base.cell)
}

/// the first vectors of the leakage validation set, which the delay validation simulates
fn delay_vectors(surrogate: &Surrogate, config: &VerifyConfig) -> Result<Vec<(String, Bias)>> {
    let set = validation::set(surrogate, config.seed, config.vectors)
        .with_context(|| format!("the validation set of {}", surrogate.cell))?;
    if config.delay_vectors > set.len() {
        bail!("the delay validation takes {} vectors of a set of {}", config.delay_vectors, set.len());
    }
    Ok(set[..config.delay_vectors].to_vec())
}

/// the arc decks of every delay validation vector and of the unbiased cell after them, groups of vectors
/// in turn, and the vectors in a group
fn delay_bench<'a>(
    project: &'a Project,
    kit: &'a Kit,
    logic: &'a Logic,
    netlist: &'a Netlist,
    surrogate: &Surrogate,
    vectors: &[(String, Bias)],
    (runner, tally): (&'a Runner, &'a Tally),
) -> Result<(ArcBench<'a>, usize)> {
    let cell = &logic.cell;
    let config = &project.config;
    let mut variants = Vec::new();
    for (name, bias) in vectors.iter().chain([&(delay::UNBIASED.to_string(), Bias::new())]) {
        let biased = calibrate::biased(kit, surrogate.step_nm, logic, netlist, bias)?;
        variants.push(Variant { subcircuit: format!("{cell}__{name}"), netlist: biased });
    }
    let bench = ArcBench::new(&config.base, config.spice.gmin, kit, logic, netlist, runner, tally)?;
    let per_deck = calibrate::variants_per_deck(bench.probes().len());
    let indices: Vec<usize> = (0..variants.len()).collect();
    let groups: Vec<Vec<usize>> = indices.chunks(per_deck).map(<[usize]>::to_vec).collect();
    Ok((bench.with_variants("verify", variants, groups)?, per_deck))
}

/// every delay validation vector simulated at every place in arc decks of the base kind, each table of the
/// surrogate's written form read at the place against ngspice in its slowest side state
#[allow(clippy::too_many_arguments)]
fn delay_validation(
    project: &Project,
    kit: &Kit,
    logic: &Logic,
    netlist: &Netlist,
    base: &Base,
    surrogate: &Surrogate,
    runner: &Runner,
    tally: &Tally,
) -> Result<DelayVerify> {
    let cell = &logic.cell;
    let config = &project.config;
    let vectors = delay_vectors(surrogate, &config.verify)?;
    let places = delay_places(base, surrogate, config.verify.seed)?;

    let (bench, per_deck) = delay_bench(project, kit, logic, netlist, surrogate, &vectors, (runner, tally))?;
    let probes = bench.probes().to_vec();
    let guide = arc::store_of(&base.arcs)?;
    let rows: Vec<(f64, Vec<f64>)> = places.iter().map(|place| (place.slew, vec![place.load])).collect();
    let mut store = Store::new();
    let mut decks = 0;
    bench.simulate_guided(&rows, &mut store, Some(&guide), &mut decks)?;

    let mut points = Vec::new();
    let mut unbiased = Vec::new();
    let mut sides = Vec::new();
    let drawn = (delay::UNBIASED.to_string(), Bias::new());
    for (index, (name, bias)) in vectors.iter().chain([&drawn]).enumerate() {
        let predicted = surrogate
            .delay_tables(base, bias)
            .with_context(|| format!("the delay surrogate of {cell} at vector {name}"))?;
        let (group, position) = (index / per_deck, index % per_deck);
        for place in &places {
            let entry = store
                .get(&(arc::key(place.slew), arc::key(place.load)))
                .with_context(|| format!("no verify deck of {cell} at {} ns and {} pF", place.slew, place.load))?;
            let point =
                |arc: &ArcTables, kind: TableKind, table: &Table, ngspice: f64, when: &str, side: bool| CheckedPoint {
                    vector: name.clone(),
                    pin: arc.pin.clone(),
                    sense: arc.sense,
                    kind,
                    slew: place.slew,
                    load: place.load,
                    surrogate: table.at(place.slew, place.load),
                    ngspice,
                    when: when.to_string(),
                    side_state: side.then(|| when.to_string()),
                };
            for (arc_index, arc) in predicted.iter().enumerate() {
                let slowest = arc.slowest()?;
                let simulated: Vec<(&str, &Point)> = probes
                    .iter()
                    .enumerate()
                    .filter(|(_, probe)| probe.arc == arc_index)
                    .map(|(probe_index, probe)| {
                        let when = logic.arcs[probe.arc].side_states[probe.side].when.as_str();
                        (when, &entry[bench.place(group, position, probe_index)])
                    })
                    .collect();
                for kind in TableKind::ALL {
                    let mut found: Option<(f64, &str)> = None;
                    for (when, figures) in &simulated {
                        let value = figures[kind.index()];
                        if found.is_none_or(|(most, _)| value > most) {
                            found = Some((value, when));
                        }
                    }
                    let (ngspice, when) = found
                        .with_context(|| format!("arc {} of {cell} has no side state in the verify decks", arc.pin))?;
                    let written = point(arc, kind, slowest.get(kind), ngspice, when, false);
                    if index < vectors.len() {
                        points.push(written);
                    } else {
                        unbiased.push(written);
                    }
                }
                if index == vectors.len() {
                    continue;
                }
                for side in &arc.side_states {
                    let (when, figures) = simulated.iter().find(|(when, _)| *when == side.when).with_context(|| {
                        format!("side state {} of arc {} of {cell} is not in the verify decks", side.when, arc.pin)
                    })?;
                    for kind in TableKind::ALL {
                        sides.push(point(arc, kind, side.tables.get(kind), figures[kind.index()], when, true));
                    }
                }
            }
        }
    }
    let pins = vectors.iter().map(|(_, bias)| surrogate.pin_capacitance(base, bias)).collect::<Result<_>>()?;
    let gate = (project.limits.arc_error_pct, project.limits.arc_error_ps);
    DelayVerify::judged(gate, places, vectors, (points, sides), (pins, unbiased))
}

/// build/verify/CELL.json, after the response tables it was made from have been checked, checked against
/// the validation set that they and the configuration give
pub fn load(project: &Project, kit: &Kit, cell: &str) -> Result<Verify> {
    let surrogate = calibrate::load(project, kit, cell)?;
    let (logic, _, base) = base::load(project, kit, cell)?;
    let path = project.verify_path(cell);
    let rerun = format!("vubias verify {cell}");
    let verify: Verify = project.read_result(&path, &inputs(project, cell), &rerun)?;
    let against = Against {
        logic: &logic,
        surrogate: &surrogate,
        base: &base,
        config: &project.config.verify,
        limits: &project.limits,
    };
    verify.check(&against).map_err(|error| {
        error.context(format!("{} does not match the logic of {cell}; run `{rerun}`", project.shown(&path)))
    })?;
    Ok(verify)
}

/// a vector to check, simulated or taken from the response tables
struct Planned {
    name: String,
    bias: Bias,
    calibration: bool,
}

/// the steps from one sensitivity base
struct Plan {
    from: String,
    bias: Bias,
    alone: Vec<(String, Planned)>,
    together: Planned,
}

/// the steps of the unbiased cell and of the sensitivity bases of the set, in order
fn plans(surrogate: &Surrogate, logic: &Logic, set: &[(String, Bias)]) -> Result<Vec<Plan>> {
    let mut bases = vec![(UNBIASED.to_string(), Bias::new())];
    bases.extend(set.iter().skip(1).take(SENSITIVITY_BASES).cloned());
    let mut plans = Vec::new();
    for (from, bias) in bases {
        let (alone, together) = steps_from(surrogate, logic, &from, &bias)?;
        plans.push(Plan { from, bias, alone, together });
    }
    Ok(plans)
}

/// the steps of one base: each device below its last legal length one grid step up alone, in logic order,
/// and every such device stepped together
fn steps_from(
    surrogate: &Surrogate,
    logic: &Logic,
    from: &str,
    base: &Bias,
) -> Result<(Vec<(String, Planned)>, Planned)> {
    let steps = surrogate.steps(base)?;
    let mut alone = Vec::new();
    let mut together = base.clone();
    for device in &logic.devices {
        let step = steps.get(&device.name).copied().unwrap_or(0);
        let last = (surrogate.last_bias(&device.name)? / surrogate.step_nm).round() as usize;
        if step >= last {
            continue;
        }
        let next = (step + 1) as f64 * surrogate.step_nm;
        let mut bias = base.clone();
        bias.insert(device.name.clone(), next);
        together.insert(device.name.clone(), next);
        let name = format!("{from}+{}", device.name);
        alone.push((device.name.clone(), Planned { name, bias, calibration: from == UNBIASED }));
    }
    Ok((alone, Planned { name: format!("{from}+all"), bias: together, calibration: false }))
}

/// nW of every state by the response tables, with one device a grid step above its drawn length
fn one_step(surrogate: &Surrogate, device: &str, count: usize) -> Result<Vec<f64>> {
    // the response deck's own change, on the base stage's leakage that the surrogate is anchored on
    let mut stepped = Vec::new();
    for state in 0..count {
        let moves = surrogate.states.iter().find(|moves| moves.state == state);
        let base = moves.map(|moves| moves.base).with_context(|| {
            format!("the response tables of {} have no base leakage of state {state}", surrogate.cell)
        })?;
        stepped.push(base * (1.0 + surrogate.change(device, 1, state)?));
    }
    Ok(stepped)
}

/// every state of one vector, ngspice given by state, the surrogate's prediction beside it
fn checked(logic: &Logic, surrogate: &Surrogate, planned: &Planned, ngspice: &[f64]) -> Result<Checked> {
    let predicted = surrogate
        .leakage(&planned.bias)
        .with_context(|| format!("the surrogate of {} at vector {}", logic.cell, planned.name))?;
    let mut states = Vec::new();
    for (state, &measured) in ngspice.iter().enumerate() {
        let surrogate = predicted.get(state).with_context(|| {
            format!("the surrogate of {} gives no state {} at vector {}", logic.cell, logic.when(state), planned.name)
        })?;
        states.push(CheckedState { state, when: logic.when(state), ngspice: measured, surrogate: *surrogate });
    }
    Ok(Checked { name: planned.name.clone(), bias: planned.bias.clone(), calibration: planned.calibration, states })
}

/// nW of every state of one simulated vector, in state order
fn powers(logic: &Logic, name: &str, measured: &[LeakageState]) -> Result<Vec<f64>> {
    if measured.len() != logic.state_count() || measured.iter().enumerate().any(|(state, found)| found.state != state) {
        bail!("the verify decks of {} gave vector {name} out of state order", logic.cell);
    }
    Ok(measured.iter().map(|found| found.power).collect())
}

/// the response tables must be anchored on this base result
fn check_anchor(surrogate: &Surrogate, base: &Base) -> Result<()> {
    let cell = &surrogate.cell;
    if base.cell != *cell {
        bail!("the base result of {} was given for {cell}", base.cell);
    }
    for moves in &surrogate.states {
        let anchor = base.leakage.iter().find(|leakage| leakage.state == moves.state);
        let power = anchor.with_context(|| format!("the base result of {cell} has no state {}", moves.when))?.power;
        if power != moves.base {
            bail!(
                "the response tables of {cell} are anchored on {} nW in state {}, where the base result gives {power} nW; run `vubias calibrate {cell}`",
                moves.base,
                moves.when
            );
        }
    }
    Ok(())
}

/// the leakage validation of one cell, written to build/verify
pub fn run(
    project: &Project,
    kit: &Kit,
    logic: &Logic,
    netlist: &Netlist,
    base: &Base,
    surrogate: &Surrogate,
    runner: &Runner,
) -> Result<Verify> {
    let clock = Clock::start();
    let cell = &logic.cell;
    let stamp = project.stamp(&inputs(project, cell))?;
    let tally = Tally::default();
    if surrogate.cell != *cell {
        bail!("the response tables of {} were given for {cell}", surrogate.cell);
    }
    check_anchor(surrogate, base)?;
    let config = &project.config.verify;
    let set = validation::set(surrogate, config.seed, config.vectors)
        .with_context(|| format!("the validation set of {cell}"))?;

    // sensitivity bases
    let count = logic.state_count();
    let plans = plans(surrogate, logic, &set)?;

    // one simulation of every vector that is not calibration data
    let mut simulated: Vec<(String, Bias)> = set.clone();
    for Plan { alone, together, .. } in &plans {
        let vectors = alone.iter().map(|(_, planned)| planned).chain([together]);
        let vectors = vectors.filter(|planned| !planned.calibration);
        simulated.extend(vectors.map(|planned| (planned.name.clone(), planned.bias.clone())));
    }
    let deck = LeakageDeck::new(kit, logic, netlist, project.config.spice.gmin)?;
    let measured = calibrate::vectors(&deck, surrogate.step_nm, logic, netlist, &simulated, "verify", runner, &tally)?;
    if measured.len() != simulated.len() {
        bail!("the verify decks of {cell} gave {} of its {} vectors", measured.len(), simulated.len());
    }
    let mut measured = simulated.iter().zip(&measured);
    let mut next = |planned: &Planned| -> Result<Vec<f64>> {
        let ((name, _), states) = measured.next().context("the verify decks gave fewer vectors than were run")?;
        if *name != planned.name {
            bail!("the verify decks of {cell} gave vector {name} in place of {}", planned.name);
        }
        powers(logic, name, states)
    };

    let mut validation = Vec::new();
    for (name, bias) in &set {
        let planned = Planned { name: name.clone(), bias: bias.clone(), calibration: false };
        validation.push(checked(logic, surrogate, &planned, &next(&planned)?)?);
    }
    let mut sensitivity = Vec::new();
    for Plan { from, bias, alone, together } in plans {
        let mut steps = Vec::new();
        for (device, planned) in alone {
            let ngspice = if planned.calibration { one_step(surrogate, &device, count)? } else { next(&planned)? };
            steps.push((device, checked(logic, surrogate, &planned, &ngspice)?));
        }
        let together = checked(logic, surrogate, &together, &next(&together)?)?;
        sensitivity.push(Steps { from, bias, alone: steps, together });
    }

    let leakage_cost = tally.cost();

    let delay_clock = Clock::start();
    let delay_tally = Tally::default();
    let delay = delay_validation(project, kit, logic, netlist, base, surrogate, runner, &delay_tally)?;

    let verify = Verify::judged(cell, config.seed, kit.header.nom_voltage, validation, sensitivity, delay)?;
    let against = Against { logic, surrogate, base, config, limits: &project.limits };
    verify.check(&against)?;
    project.write_result(&project.verify_path(cell), stamp, &verify)?;
    cost::record(project, "verify", Some(cell), clock, runner.workers(), leakage_cost)?;
    cost::record(project, DELAY_STAGE, Some(cell), delay_clock, runner.workers(), delay_tally.cost())?;
    Ok(verify)
}

/// `vubias verify CELL`
pub fn command(project: &Project, cell: &str, jobs: usize) -> Result<()> {
    project.check_cell(cell)?;
    let kit = kit::load(project)?;
    let (logic, netlist, base) = base::load(project, &kit, cell)?;
    let surrogate = calibrate::load(project, &kit, cell)?;
    let runner = Runner::new(&project.build(), jobs)?;
    let verify = run(project, &kit, &logic, &netlist, &base, &surrogate, &runner)?;
    eprintln!("{}", verify.summary());
    Ok(())
}

#[cfg(test)]
pub mod testing {
    use super::*;

    /// every state of a vector, the surrogate's figure its own prediction and ngspice's apart from it by a
    /// share that differs by state
    fn checked(surrogate: &Surrogate, planned: &Planned, ngspice: Option<Vec<f64>>, share: f64) -> Checked {
        let predicted = surrogate.leakage(&planned.bias).unwrap();
        let ngspice = ngspice.unwrap_or_else(|| {
            predicted.iter().enumerate().map(|(state, power)| power * (1.0 - share * (state + 1) as f64)).collect()
        });
        let states = surrogate
            .states
            .iter()
            .map(|moves| CheckedState {
                state: moves.state,
                when: moves.when.clone(),
                ngspice: ngspice[moves.state],
                surrogate: predicted[moves.state],
            })
            .collect();
        Checked { name: planned.name.clone(), bias: planned.bias.clone(), calibration: planned.calibration, states }
    }

    /// a delay validation at the configured vectors and places, ngspice apart from the surrogate by a share
    /// that differs by point
    pub fn delay_of(surrogate: &Surrogate, base: &Base, config: &VerifyConfig, limits: &Limits) -> DelayVerify {
        let vectors = delay_vectors(surrogate, config).unwrap();
        let places = delay_places(base, surrogate, config.seed).unwrap();
        let (mut points, mut sides, mut unbiased, mut pins) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
        let drawn = (delay::UNBIASED.to_string(), Bias::new());
        for (index, (name, bias)) in vectors.iter().chain([&drawn]).enumerate() {
            let predicted = surrogate.delay_tables(base, bias).unwrap();
            if index < vectors.len() {
                pins.push(surrogate.pin_capacitance(base, bias).unwrap());
            }
            for place in &places {
                let point = |arc: &ArcTables, kind: TableKind, table: &Table, side: Option<&str>, count: usize| {
                    let value = table.at(place.slew, place.load);
                    CheckedPoint {
                        vector: name.clone(),
                        pin: arc.pin.clone(),
                        sense: arc.sense,
                        kind,
                        slew: place.slew,
                        load: place.load,
                        surrogate: value,
                        ngspice: value * (1.0 - 0.001 * (count % 7) as f64),
                        when: side.unwrap_or_default().to_string(),
                        side_state: side.map(str::to_string),
                    }
                };
                for arc in &predicted {
                    let slowest = arc.slowest().unwrap();
                    for kind in TableKind::ALL {
                        let written = if index < vectors.len() { &mut points } else { &mut unbiased };
                        written.push(point(arc, kind, slowest.get(kind), None, written.len()));
                    }
                    if index == vectors.len() {
                        continue;
                    }
                    for side in &arc.side_states {
                        for kind in TableKind::ALL {
                            sides.push(point(arc, kind, side.tables.get(kind), Some(&side.when), sides.len() + 3));
                        }
                    }
                }
            }
        }
        let gate = (limits.arc_error_pct, limits.arc_error_ps);
        DelayVerify::judged(gate, places, vectors, (points, sides), (pins, unbiased)).unwrap()
    }

    /// a whole result of the configured set and its steps, ngspice apart from the surrogate by `share` times
    /// the state's index plus one, and by a share that differs by vector
    pub fn whole(
        logic: &Logic,
        surrogate: &Surrogate,
        base: &Base,
        (config, limits): (&VerifyConfig, &Limits),
        share: f64,
    ) -> Verify {
        let set = validation::set(surrogate, config.seed, config.vectors).unwrap();
        let count = logic.state_count();
        let mut validation = Vec::new();
        for (index, (name, bias)) in set.iter().enumerate() {
            let planned = Planned { name: name.clone(), bias: bias.clone(), calibration: false };
            let share = if index % 2 == 0 { share } else { -share / 2.0 };
            validation.push(checked(surrogate, &planned, None, share));
        }
        let mut sensitivity = Vec::new();
        for Plan { from, bias, alone, together } in plans(surrogate, logic, &set).unwrap() {
            let alone = alone
                .into_iter()
                .map(|(device, planned)| {
                    let ngspice = planned.calibration.then(|| one_step(surrogate, &device, count).unwrap());
                    let checked = checked(surrogate, &planned, ngspice, share / 4.0);
                    (device, checked)
                })
                .collect();
            let together = checked(surrogate, &together, None, share / 3.0);
            sensitivity.push(Steps { from, bias, alone, together });
        }
        let delay = delay_of(surrogate, base, config, limits);
        let verify = Verify::judged(&logic.cell, config.seed, surrogate.vdd, validation, sensitivity, delay).unwrap();
        verify.check(&Against { logic, surrogate, base, config, limits }).unwrap();
        verify
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stages::testing::cell as fixture_of;

    const VDD: f64 = 1.8;

    /// nW of a supply current in pA at `VDD`
    fn nw(pa: f64) -> f64 {
        pa * VDD * 1e-3
    }

    fn state(state: usize, ngspice: f64, surrogate: f64) -> CheckedState {
        CheckedState { state, when: format!("s{state}"), ngspice, surrogate }
    }

    fn vector(name: &str, states: Vec<CheckedState>) -> Checked {
        Checked { name: name.into(), bias: Bias::new(), calibration: false, states }
    }

    fn gate(validation: &[Checked]) -> (Worst, bool) {
        judge(validation, VDD, ERROR_PCT, FLOOR_PA).unwrap()
    }

    #[test]
    fn an_error_just_past_five_percent_fails_and_one_just_under_passes() {
        let ngspice = nw(10.0);
        for sign in [1.0, -1.0] {
            let under = vector("v01", vec![state(0, ngspice, ngspice * (1.0 + sign * 0.0499))]);
            let past = vector("v01", vec![state(0, ngspice, ngspice * (1.0 + sign * 0.0501))]);
            assert!(gate(&[under]).1, "{sign}");
            assert!(!gate(&[past]).1, "{sign}");
        }
    }

    // at 0.1 pA, 5% is 0.005 pA, so the floor of 0.01 pA is the bound
    #[test]
    fn a_state_at_a_tenth_of_a_picoamp_passes_within_the_floor_and_fails_past_it() {
        let ngspice = nw(0.1);
        for sign in [1.0, -1.0] {
            let within = vector("v01", vec![state(0, ngspice, ngspice + sign * nw(0.009))]);
            let past = vector("v01", vec![state(0, ngspice, ngspice + sign * nw(0.011))]);
            let (worst, passed) = gate(&[within]);
            assert!(passed && (worst.error_pa - sign * 0.009).abs() < 1e-9, "{worst:?}");
            let (worst, passed) = gate(&[past]);
            assert!(!passed && (worst.error_pa - sign * 0.011).abs() < 1e-9, "{worst:?}");
            assert!((worst.error_pct - sign * 11.0).abs() < 1e-6, "{worst:?}");
        }
    }

    #[test]
    fn the_worst_state_is_the_furthest_past_its_bound_in_either_order() {
        // 3% of a large state against 0.02 pA on a small one, whose bound is the floor
        let large = state(0, nw(10.0), nw(10.3));
        let small = state(1, nw(0.1), nw(0.12));
        for states in [vec![large.clone(), small.clone()], vec![small.clone(), large.clone()]] {
            let (worst, passed) = gate(&[vector("v01", states)]);
            assert_eq!((worst.vector.as_str(), worst.state, passed), ("v01", 1, false));
        }

        // unequal vectors in both orders
        let mild = vector("v01", vec![state(0, nw(10.0), nw(10.1)), state(1, nw(5.0), nw(5.05))]);
        let strong = vector("v02", vec![state(0, nw(10.0), nw(10.2)), state(1, nw(5.0), nw(4.8))]);
        for validation in [[mild.clone(), strong.clone()], [strong.clone(), mild.clone()]] {
            let (worst, passed) = gate(&validation);
            assert_eq!((worst.vector.as_str(), worst.state, passed), ("v02", 1, true));
            assert!((worst.error_pct + 4.0).abs() < 1e-9, "{worst:?}");
        }

        // a tie goes to the first vector, and within it to the first state
        let tied = |name: &str| vector(name, vec![state(1, nw(5.0), nw(5.1)), state(0, nw(5.0), nw(4.9))]);
        let (worst, _) = gate(&[tied("v03"), tied("v04")]);
        assert_eq!((worst.vector.as_str(), worst.state), ("v03", 0));
    }

    #[test]
    fn a_gate_without_a_state_or_a_supply_cannot_judge() {
        assert!(judge(&[], VDD, ERROR_PCT, FLOOR_PA).is_err());
        assert!(judge(&[vector("v01", Vec::new())], VDD, ERROR_PCT, FLOOR_PA).is_err());
        let one = [vector("v01", vec![state(0, nw(1.0), nw(1.0))])];
        for (vdd, pct, floor) in [(0.0, ERROR_PCT, FLOOR_PA), (VDD, f64::NAN, FLOOR_PA), (VDD, ERROR_PCT, -1.0)] {
            assert!(judge(&one, vdd, pct, floor).is_err(), "{vdd} {pct} {floor}");
        }
        let broken = [vector("v01", vec![state(0, nw(1.0), f64::INFINITY)])];
        let error = judge(&broken, VDD, ERROR_PCT, FLOOR_PA).unwrap_err().to_string();
        assert!(error.contains("state s0 of vector v01"), "{error}");
    }

    /// a result of one cell that passed or missed, its worst state in v01
    fn judged(cell: &str, passed: bool) -> Verify {
        let surrogate = if passed { nw(1.01) } else { nw(1.2) };
        let validation = vec![vector("v01", vec![state(0, nw(1.0), surrogate)])];
        let (worst, outcome) = gate(&validation);
        assert_eq!(outcome, passed);
        Verify {
            cell: cell.into(),
            seed: 1,
            vdd: VDD,
            error_pct: ERROR_PCT,
            floor_pa: FLOOR_PA,
            validation,
            sensitivity: Vec::new(),
            worst,
            passed,
            delay: delay::testing::single(true),
        }
    }

    fn row(cell: &str) -> (String, String) {
        (pending_key(cell), "worst +20.00% in v01 state s0".into())
    }

    #[test]
    fn a_missed_cell_must_stand_in_pending_and_a_passing_cell_must_not() {
        let (missed, passing) = ("sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__nand2_1");
        let verifies = [judged(missed, false), judged(passing, true)];
        compare_pending(&verifies, &[row(missed), ("plan:stage:paths".into(), "not built".into())]).unwrap();

        // a row of a cell outside the run is left alone
        compare_pending(&verifies, &[row(missed), row("sky130_fd_sc_hd__o221ai_1")]).unwrap();

        let error = compare_pending(&verifies, &[]).unwrap_err().to_string();
        assert_eq!(
            error,
            format!(
                "{missed} misses the leakage validation gate (+20.00% in v01 state s0), but signoff/pending has no row validation:leakage:{missed}"
            )
        );

        let error = compare_pending(&verifies, &[row(missed), row(passing)]).unwrap_err().to_string();
        assert_eq!(
            error,
            format!(
                "{passing} passes the leakage validation gate, but signoff/pending still holds the row validation:leakage:{passing}  worst +20.00% in v01 state s0"
            )
        );

        // both mismatches, in the order of the cells
        for (first, second) in [(missed, passing), (passing, missed)] {
            let verifies: Vec<Verify> = [first, second].iter().map(|cell| judged(cell, *cell == passing)).collect();
            let error = compare_pending(&verifies, &[row(passing)]).unwrap_err().to_string();
            let lines: Vec<&str> = error.lines().collect();
            assert_eq!(lines.len(), 2, "{error}");
            assert!(lines[0].starts_with(first) && lines[1].starts_with(second), "{error}");
        }
    }

    mod results {
        use super::super::*;
        use crate::stages::testing::cell as fixture_of;

        const CELL: &str = "sky130_fd_sc_hd__a21oi_1";

        fn write(project: &Project, verify: &Verify) {
            let stamp = project.stamp(&inputs(project, &verify.cell)).unwrap();
            project.write_result(&project.verify_path(&verify.cell), stamp, verify).unwrap();
        }

        #[test]
        fn a_garbled_or_inconsistent_verify_result_is_refused_on_loading_naming_the_file() {
            let fixture = fixture_of(CELL);
            let (project, kit, logic) = (&fixture.project, &fixture.kit, &fixture.logic);
            let base = base::testing::whole(kit, logic);
            base::testing::write(project, &base);
            crate::stages::devices::tests::write(project, &crate::stages::devices::tests::made_devices());
            let surrogate = calibrate::testing::whole(logic, &base);
            calibrate::testing::write(project, &surrogate);

            let path = format!("build/verify/{CELL}.json");
            let rerun = format!("run `vubias verify {CELL}`");
            let refusal = || format!("{:#}", load(project, kit, CELL).unwrap_err());
            assert_eq!(refusal(), format!("{path} is missing; {rerun}"));

            let config = &project.config.verify;
            let verify = testing::whole(logic, &surrogate, &base, (config, &project.limits), 0.003);
            assert_eq!((verify.validation.len(), verify.passed), (config.vectors, true));
            write(project, &verify);
            assert_eq!(load(project, kit, CELL).unwrap(), verify);

            // truncated text
            let text = std::fs::read_to_string(project.verify_path(CELL)).unwrap();
            std::fs::write(project.verify_path(CELL), &text[..text.len() / 2]).unwrap();
            let error = refusal();
            assert!(
                error.starts_with(&format!("{path} cannot be read as a result of this vubias; {rerun}: ")),
                "{error}"
            );

            // response tables of another base result stop the stage before any deck, and the old result stays
            write(project, &verify);
            let written = std::fs::read(project.verify_path(CELL)).unwrap();
            let mut other = base.clone();
            let anchor = other.leakage[2].power;
            other.leakage[2].power = 0.006;
            let runner = fixture.runner();
            let error =
                format!("{:#}", run(project, kit, logic, &fixture.netlist, &other, &surrogate, &runner).unwrap_err());
            let expected =
                format!("anchored on {anchor} nW in state {}, where the base result gives 0.006 nW", logic.when(2));
            assert!(error.contains(&expected), "{error}");
            assert_eq!(std::fs::read(project.verify_path(CELL)).unwrap(), written);

            let refused = |verify: &Verify, expected: &str| {
                write(project, verify);
                let error = refusal();
                let head = format!("{path} does not match the logic of {CELL}; {rerun}: ");
                assert!(error.starts_with(&head) && error.contains(expected), "{expected}: {error}");
            };
            let when = |state: usize| logic.when(state);

            // the last vector dropped, and v01 and v07 exchanged
            let mut short = verify.clone();
            short.validation.pop();
            (short.worst, short.passed) = judge(&short.validation, short.vdd, ERROR_PCT, FLOOR_PA).unwrap();
            refused(
                &short,
                &format!("the verify result of {CELL} holds 23 validation vectors, where the configured set has 24"),
            );

            let mut exchanged = verify.clone();
            exchanged.validation.swap(0, 6);
            (exchanged.worst, exchanged.passed) =
                judge(&exchanged.validation, exchanged.vdd, ERROR_PCT, FLOOR_PA).unwrap();
            let v01 = calibrate::shown(&verify.validation[0].bias);
            let v07 = calibrate::shown(&verify.validation[6].bias);
            refused(
                &exchanged,
                &format!("validation vector 1 of {CELL} is v07 ({v07}), where the configured set gives v01 ({v01})"),
            );

            // a vector renamed, rebiased, or drawn from another seed
            let mut renamed = verify.clone();
            renamed.validation[3].name = "v99".into();
            refused(&renamed, &format!("validation vector 4 of {CELL} is v99"));

            let mut rebiased = verify.clone();
            let device = rebiased.validation[3].bias.keys().next().unwrap().clone();
            *rebiased.validation[3].bias.get_mut(&device).unwrap() += 2.0;
            refused(&rebiased, &format!("validation vector 4 of {CELL} is v04 ("));

            let mut reseeded = verify.clone();
            reseeded.seed += 1;
            refused(
                &reseeded,
                &format!("was drawn from seed {}, where the configuration gives {}", config.seed + 1, config.seed),
            );

            // a surrogate figure that is not the surrogate's prediction, and a step that is not the response table's
            let mut predicted = verify.clone();
            predicted.validation[2].states[1].surrogate *= 1.001;
            refused(&predicted, &format!("vector v03 of {CELL} gives"));
            let mut stepped = verify.clone();
            stepped.sensitivity[0].alone[1].1.states[0].ngspice *= 1.001;
            let device = &stepped.sensitivity[0].alone[1].0;
            refused(&stepped, &format!("the step of {device} from unbiased of {CELL} gives"));

            // a step dropped, or the steps of another base
            let mut dropped = verify.clone();
            dropped.sensitivity[1].alone.pop();
            refused(&dropped, &format!("the steps from v02 of {CELL} are not those that the configured set"));
            let mut based = verify.clone();
            based.sensitivity.pop();
            refused(&based, &format!("holds steps from 4 vectors, where the configured set gives 5"));

            let mut missing = verify.clone();
            missing.validation[1].states.remove(2);
            refused(&missing, &format!("state {} of vector v02 of {CELL} is missing", when(2)));

            let mut missing = verify.clone();
            missing.sensitivity[0].together.states.remove(0);
            refused(&missing, &format!("state {} of vector unbiased+all of {CELL} is missing", when(0)));

            let (worst, shown) = (&verify.worst, percent(verify.worst.error_pct));
            let mut moved = verify.clone();
            moved.worst.vector = if worst.vector == "v01" { "v02".into() } else { "v01".into() };
            refused(
                &moved,
                &format!("where its validation states give {} of {} ({shown}) and PASS", worst.when, worst.vector),
            );

            let mut flipped = verify.clone();
            flipped.passed = false;
            refused(
                &flipped,
                &format!(
                    "and MISS, where its validation states give {} of {} ({shown}) and PASS",
                    worst.when, worst.vector
                ),
            );

            let mut pulled = verify.clone();
            let state = &mut pulled.validation[1].states[3];
            state.ngspice = state.surrogate / 1.2;
            refused(&pulled, &format!("where its validation states give {} of v02 (+20.00%) and MISS", when(3)));

            let mut loose = verify.clone();
            loose.error_pct = 10.0;
            refused(&loose, "was judged at 10% or 0.01 pA, where the gate is 5% or 0.01 pA");

            let mut twice = verify.clone();
            twice.validation[1].name = "v01".into();
            refused(&twice, &format!("validation vector v01 of {CELL} is given twice"));

            let mut taken = verify.clone();
            taken.validation[0].calibration = true;
            refused(&taken, &format!("vector v01 of {CELL} is marked as calibration data"));

            let mut stranger = verify.clone();
            stranger.sensitivity[0].alone[0].0 = "MMX9".into();
            refused(&stranger, &format!("the steps from unbiased of {CELL} name MMX9"));

            // the delay validation: a point dropped or out of order, a surrogate figure moved, other places,
            // vectors, gate, worst point or pin capacitances
            let delay = &verify.delay;
            let count = delay.points.len();
            let places = delay.places.len();
            assert!(places >= 5, "{places}");
            assert_eq!(count, 8 * places * logic.arcs.len() * 4);
            let mut short = verify.clone();
            short.delay.points.pop();
            refused(&short, &format!("holds {} points, where 8 vectors at {places} places give {count}", count - 1));
            let mut unread = verify.clone();
            unread.delay.unbiased.pop();
            refused(&unread, "reads of the base tables, where 8 vectors at");
            let sides = delay.sides.len();
            assert_eq!(sides, 8 * places * 5 * 4);
            let mut fewer = verify.clone();
            fewer.delay.sides.remove(17);
            refused(&fewer, &format!("holds {} side state points", sides - 1));
            let mut moved = verify.clone();
            moved.delay.sides[40].surrogate *= 1.01;
            refused(&moved, "in side state");
            let mut missed = verify.clone();
            let side = &mut missed.delay.sides[9];
            side.ngspice = side.surrogate * 1.3;
            refused(&missed, "in side state");
            let mut misread = verify.clone();
            misread.delay.unbiased[3].surrogate += 0.001;
            refused(&misread, "of unbiased of");
            let mut swapped = verify.clone();
            swapped.delay.points.swap(0, 1);
            refused(&swapped, "is out of order");
            let mut pulled = verify.clone();
            pulled.delay.points[7].surrogate += 0.001;
            refused(&pulled, "by the surrogate, where its table gives");
            let mut placed = verify.clone();
            placed.delay.places[4].load *= 1.1;
            refused(&placed, "holds other places than its seed and grid give");
            let mut fewer = verify.clone();
            fewer.delay.vectors.pop();
            refused(&fewer, "where the configured set gives");
            let mut loose = verify.clone();
            loose.delay.floor_ps = 3.0;
            refused(&loose, "was judged at 5% or 3 ps, where the specification's arc tolerance is 5% or 2 ps");
            let mut flipped = verify.clone();
            flipped.delay.passed = false;
            refused(&flipped, "gives its worst point as");
            let mut missed = verify.clone();
            let point = &mut missed.delay.points[11];
            point.ngspice = point.surrogate * 1.2;
            refused(&missed, "and MISS");
            let mut pins = verify.clone();
            pins.delay.pins[2][0].rise += 1e-4;
            refused(&pins, &format!("the pin capacitances of v03 of {CELL} are not those that the surrogate gives"));
        }
    }

    // a delay validation deck holds the copies of four vectors in every side state; one copy is run again
    // alone at a quarter of the smallest step
    #[test]
    fn a_delay_validation_point_equals_its_single_copy_deck_at_a_smaller_step() {
        let fixture = fixture_of("sky130_fd_sc_hd__a21oi_1");
        let (project, kit, logic, netlist) = (&fixture.project, &fixture.kit, &fixture.logic, &fixture.netlist);
        let base = base::testing::whole(kit, logic);
        let surrogate = calibrate::testing::whole(logic, &base);
        let vectors = delay_vectors(&surrogate, &project.config.verify).unwrap();
        let place = delay_places(&base, &surrogate, project.config.verify.seed).unwrap()[0].clone();
        let runner = fixture.runner();
        let tally = Tally::default();
        let (bench, _) = delay_bench(project, kit, logic, netlist, &surrogate, &vectors, (&runner, &tally)).unwrap();
        let probe_index = bench.probes().iter().position(|probe| {
            let arc = &logic.arcs[probe.arc];
            arc.pin == "B1" && arc.side_states[probe.side].when == "A1&!A2"
        });
        let probe_index = probe_index.unwrap();
        let mut store = Store::new();
        let rows = [(place.slew, vec![place.load])];
        bench.simulate_guided(&rows, &mut store, Some(&arc::store_of(&base.arcs).unwrap()), &mut 0).unwrap();
        let shared = store[&(arc::key(place.slew), arc::key(place.load))][bench.place(0, 0, probe_index)];

        let config = &project.config;
        let single = ArcBench::new(&config.base, config.spice.gmin, kit, logic, netlist, &runner, &tally)
            .unwrap()
            .keeping(&[bench.probes()[probe_index]]);
        let biased = calibrate::biased(kit, 2.0, logic, netlist, &vectors[0].1).unwrap();
        let single = single
            .with_variants("single", vec![Variant { subcircuit: "v01".into(), netlist: biased }], vec![vec![0]])
            .unwrap();
        let step = config.base.min_step_ps * 1e-12 / 4.0;
        let alone = arc::testing::points(&single, place.slew, &[place.load], step)[0][0];
        for kind in TableKind::ALL {
            let (shared, alone) = (shared[kind.index()], alone[kind.index()]);
            eprintln!(
                "{} at {} ns and {} pF: {shared} ns in the deck, {alone} ns alone",
                kind.name(),
                place.slew,
                place.load
            );
            assert!((shared - alone).abs() <= (0.01 * alone.abs()).max(0.0005), "{} {shared} {alone}", kind.name());
        }
    }

    // the verify decks hold several subcircuits in every state; one state of the all-last vector is run
    // again as the only copy of its deck
    #[test]
    fn the_steps_of_every_base_are_checked_and_a_validation_state_equals_its_single_copy_deck() {
        let fixture = fixture_of("sky130_fd_sc_hd__a21oi_1");
        let (project, logic) = (&fixture.project, &fixture.logic);
        let base = base::testing::whole(&fixture.kit, logic);
        let surrogate = calibrate::testing::whole(logic, &base);
        base::testing::write(project, &base);
        crate::stages::devices::tests::write(project, &crate::stages::devices::tests::made_devices());
        calibrate::testing::write(project, &surrogate);
        let runner = fixture.runner();
        let verify = run(project, &fixture.kit, logic, &fixture.netlist, &base, &surrogate, &runner).unwrap();
        assert_eq!(load(project, &fixture.kit, &logic.cell).unwrap(), verify);

        let first = &verify.validation[0];
        assert_eq!(first.name, "v01");
        assert_eq!(first.bias.len(), logic.devices.len());
        assert!(first.bias.values().all(|&nm| nm == 28.0), "{:?}", first.bias);
        let state = (0..logic.state_count()).find(|&state| logic.when(state) == "A1&A2&!B1").unwrap();

        // the steps of the unbiased cell: one per device from the response tables, and all together by ngspice
        let unbiased = &verify.sensitivity[0];
        assert_eq!((unbiased.from.as_str(), unbiased.alone.len()), (UNBIASED, logic.devices.len()));
        for (device, checked) in &unbiased.alone {
            let response = surrogate.responses.iter().find(|response| response.device == *device).unwrap();
            assert!(checked.calibration && checked.bias == Bias::from([(device.clone(), 2.0)]));
            for checked in &checked.states {
                let (state, base) = (checked.state, surrogate.states[checked.state].base);
                let expected = base * response.power[1][state] / response.power[0][state];
                assert!((checked.ngspice - expected).abs() <= 1e-12 * expected, "{device} {}", checked.when);
            }
        }
        assert!(!unbiased.together.calibration && unbiased.together.bias.len() == logic.devices.len());
        assert_eq!(verify.sensitivity.len(), 1 + SENSITIVITY_BASES);
        for (steps, checked) in verify.sensitivity[1..].iter().zip(&verify.validation[1..]) {
            assert_eq!((&steps.from, &steps.bias), (&checked.name, &checked.bias));
            for (device, checked) in &steps.alone {
                let next = steps.bias.get(device).copied().unwrap_or(0.0) + 2.0;
                assert!(!checked.calibration && next <= 28.0, "{device} of {}", steps.from);
                assert_eq!((checked.bias[device], steps.together.bias[device]), (next, next));
            }
        }
        assert_eq!(verify.validation.len(), project.config.verify.vectors);

        let deck = LeakageDeck::new(&fixture.kit, logic, &fixture.netlist, project.config.spice.gmin).unwrap();
        let name = format!("{}__single", logic.cell);
        let step_nm = project.config.devices.step_nm;
        let text =
            calibrate::biased(&fixture.kit, step_nm, logic, &fixture.netlist, &first.bias).unwrap().to_spice(&name);
        let copies = [crate::decks::leakage::LeakageCopy { subcircuit: name, state, key: state.to_string() }];
        let job =
            deck.job(&format!("{}, one copy", logic.cell), format!("{}_single", logic.cell), &text, &copies).unwrap();
        let measured = runner.run(std::slice::from_ref(&job), "single copy", &Tally::default()).unwrap();
        let single = deck.read(&job, &measured[0], &copies).unwrap()[0].power;
        let shared = first.states[state].ngspice;
        // copies share one operating-point solution, which moves this state by 5.4e-4 of its value against the
        // deck of its copy alone, so the bound is the calibrate stage's for its response decks
        assert!((shared - single).abs() <= 1e-3 * single, "{shared} nW in the verify deck against {single} nW alone");
    }
}
