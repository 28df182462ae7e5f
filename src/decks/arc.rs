use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::{kit_lines, supplies};
use crate::config::BaseConfig;
use crate::liberty::table::{DelayTables, Measure, Table, TableKind};
use crate::spice::deck::{self, seconds};
use crate::spice::netlist::Netlist;
use crate::spice::runner::{Runner, Tally};
use crate::spice::{Job, Measures};
use crate::stages::kit::{Header, Kit, PgPin};
use crate::stages::logic::{Logic, Sense};

/// the four tables of one arc in one side state; times in ns
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SideTables {
    pub when: String,
    pub values: BTreeMap<String, bool>,
    #[serde(flatten)]
    pub tables: DelayTables<Table>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ArcTables {
    pub pin: String,
    pub sense: Sense,
    pub side_states: Vec<SideTables>,
}

impl ArcTables {
    /// the slowest side state at every point, for each of the four tables
    pub fn slowest(&self) -> Result<DelayTables<Table>> {
        let Some(first) = self.side_states.first() else {
            bail!("arc {} has no side state", self.pin);
        };
        let mut tables = first.tables.clone();
        for side in &self.side_states[1..] {
            for kind in TableKind::ALL {
                let (table, other) = (tables.get_mut(kind), side.tables.get(kind));
                if table.index_1 != other.index_1 || table.index_2 != other.index_2 {
                    bail!("side states of arc {} have different grids", self.pin);
                }
                for (row, other_row) in table.values.iter_mut().zip(&other.values) {
                    for (value, other_value) in row.iter_mut().zip(other_row) {
                        *value = value.max(*other_value);
                    }
                }
            }
        }
        Ok(tables)
    }
}

/// pin capacitance in pF from the charge of one input edge
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
    pub capacitance: f64,
}

/// one copy of the cell in an arc deck: arc and side state
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Probe {
    pub arc: usize,
    pub side: usize,
}

/// the four quantities of one copy at one point, ns, at TableKind::index
pub type Point = [f64; 4];

/// measured points by (slew, load) bits
pub type Store = BTreeMap<(u64, u64), Vec<Point>>;

/// one arc deck: the loads of one band at one slew, one group of variants, and its time step ceiling in s
#[derive(Clone, Debug)]
struct Plan {
    slew: f64,
    loads: Vec<f64>,
    step: f64,
    group: usize,
}

/// one netlist of the cell under its own subcircuit name, such as the cell under a bias vector
#[derive(Clone, Debug)]
pub struct Variant {
    pub subcircuit: String,
    pub netlist: Netlist,
}

/// a deck's step may exceed the one its own transitions call for by this factor before it is run again
const STEP_SLACK: f64 = 1.1;

/// times of a transient deck in s: the input edge, the end of its settle window, the end of the run
struct Timeline {
    start: f64,
    end: f64,
    stop: f64,
}

/// the store key of a slew or load
pub fn key(value: f64) -> u64 {
    value.to_bits()
}

/// the tables a copy fills: its output edge follows the input for a positive unate arc
fn kinds(sense: Sense, input_rises: bool) -> (TableKind, TableKind) {
    let output_rises = input_rises == (sense == Sense::PositiveUnate);
    (TableKind::of(output_rises, Measure::Delay), TableKind::of(output_rises, Measure::Transition))
}

/// Transient decks of one cell with a copy for every side state of every arc, each copy on its own input
/// source and load. Decks of one slew are split by load band, and each runs at the time step that its own
/// transitions call for.
pub struct ArcBench<'a> {
    settings: &'a BaseConfig,
    gmin: f64,
    kit: &'a Kit,
    logic: &'a Logic,
    netlist: &'a Netlist,
    runner: &'a Runner,
    tally: &'a Tally,
    vdd: f64,
    /// supply and bias pins, power first, as the leakage deck reads them
    supplies: Vec<PgPin>,
    probes: Vec<Probe>,
    last_load: f64,
    /// the cell's netlists, the extracted one alone unless `with_variants` gives others
    variants: Vec<Variant>,
    /// the variants of each deck, by index into `variants`; a stored point holds the copies of every group
    /// in turn, each variant's probes in probe order
    groups: Vec<Vec<usize>>,
    /// deck names carry it where the bench is not the base stage's
    tag: Option<String>,
}

impl<'a> ArcBench<'a> {
    pub fn new(
        settings: &'a BaseConfig,
        gmin: f64,
        kit: &'a Kit,
        logic: &'a Logic,
        netlist: &'a Netlist,
        runner: &'a Runner,
        tally: &'a Tally,
    ) -> Result<Self> {
        let kit_cell = kit.cell(&logic.cell)?;
        let mut probes = Vec::new();
        for (arc, tables) in logic.arcs.iter().enumerate() {
            for side in 0..tables.side_states.len() {
                probes.push(Probe { arc, side });
            }
        }
        if probes.is_empty() {
            bail!("{} has no arc", logic.cell);
        }
        let driver = &kit.header.driver_waveform;
        driver.check().context("normalized_driver_waveform of the kit Liberty")?;
        if driver.index_2.first() != Some(&0.0) || driver.index_2.last() != Some(&1.0) {
            bail!("the kit's normalized_driver_waveform must run from 0 to 1 of the swing");
        }
        Ok(ArcBench {
            settings,
            gmin,
            kit,
            logic,
            netlist,
            runner,
            tally,
            vdd: kit.header.nom_voltage,
            supplies: supplies(kit_cell),
            probes,
            last_load: *kit_cell.index_2.last().context("empty index_2")?,
            variants: vec![Variant { subcircuit: logic.cell.clone(), netlist: netlist.clone() }],
            groups: vec![vec![0]],
            tag: None,
        })
    }

    /// the bench with other netlists of the cell, simulated in decks of the given groups of variants and
    /// named with `tag`
    pub fn with_variants(mut self, tag: &str, variants: Vec<Variant>, groups: Vec<Vec<usize>>) -> Result<Self> {
        if variants.is_empty() || groups.is_empty() || groups.iter().any(Vec::is_empty) {
            bail!("the {tag} decks of {} have no variant to simulate", self.logic.cell);
        }
        if let Some(index) = groups.iter().flatten().find(|&&index| index >= variants.len()) {
            bail!("a {tag} deck of {} names variant {index} of {}", self.logic.cell, variants.len());
        }
        for (index, variant) in variants.iter().enumerate() {
            if variants[..index].iter().any(|other| other.subcircuit == variant.subcircuit) {
                bail!("the {tag} decks of {} name subcircuit {} twice", self.logic.cell, variant.subcircuit);
            }
            if variant.netlist.ports != self.netlist.ports {
                bail!("variant {} of {} has other ports than the cell", variant.subcircuit, self.logic.cell);
            }
        }
        self.variants = variants;
        self.groups = groups;
        self.tag = Some(tag.to_string());
        Ok(self)
    }

    pub fn logic(&self) -> &'a Logic {
        self.logic
    }

    pub fn netlist(&self) -> &'a Netlist {
        self.netlist
    }

    /// the place in a stored entry of the copy of `probe` of the variant at `position` in group `group`
    pub fn place(&self, group: usize, position: usize, probe: usize) -> usize {
        let before: usize = self.groups[..group].iter().map(Vec::len).sum();
        (before + position) * self.probes.len() + probe
    }
}

/// the points of every side state of every arc of a set of tables, as a store that guides the time step
/// of further decks
pub fn store_of(arcs: &[ArcTables]) -> Result<Store> {
    let mut store = Store::new();
    for arc in arcs {
        for side in &arc.side_states {
            let first = side.tables.get(TableKind::CellRise);
            for (row, slew) in first.index_1.iter().enumerate() {
                for (column, load) in first.index_2.iter().enumerate() {
                    let mut point = [0.0; 4];
                    for kind in TableKind::ALL {
                        let table = side.tables.get(kind);
                        point[kind.index()] = *table
                            .values
                            .get(row)
                            .and_then(|values| values.get(column))
                            .with_context(|| format!("{} of arc {} is not on its grid", kind.name(), arc.pin))?;
                    }
                    store.entry((key(*slew), key(*load))).or_default().push(point);
                }
            }
        }
    }
    Ok(store)
}

impl ArcBench<'_> {
    /// one copy for each side state of each arc, in the order of the decks and the tables
    pub fn probes(&self) -> &[Probe] {
        &self.probes
    }

    /// the bench with the copies of `kept` alone
    #[cfg(test)]
    pub fn keeping(mut self, kept: &[Probe]) -> Self {
        self.probes = kept.to_vec();
        self
    }

    fn header(&self) -> &Header {
        &self.kit.header
    }

    /// driver waveform of the library at one slew: (time from edge start in s, share of swing)
    fn waveform(&self, slew: f64) -> Vec<(f64, f64)> {
        let driver = &self.header().driver_waveform;
        driver.index_2.iter().map(|&share| (driver.at(slew, share) * 1e-9, share)).collect()
    }

    fn ramp(&self, slew: f64) -> f64 {
        self.header().driver_waveform.at(slew, 1.0) * 1e-9
    }

    /// time step ceiling in s for a deck whose fastest output transition is `transition` ns, as tabulated
    pub fn max_step(&self, transition: Option<f64>) -> f64 {
        let base = self.settings;
        let (low, high) = (base.min_step_ps * 1e-12, base.max_step_ps * 1e-12);
        match transition {
            Some(transition) => {
                (transition * self.header().slew_derate_from_library * 1e-9 * base.step_share).clamp(low, high)
            }
            None => low,
        }
    }

    /// time after the end of an input edge for the slowest copy to settle at its rail; the input is at its
    /// rail by then, so only the output's own step response is left
    fn settle(&self, load: f64) -> f64 {
        0.5e-9 + 8e-9 * load / self.last_load
    }

    /// one input edge from its DC level, rising or falling
    fn pwl(&self, slew: f64, start: f64, rising: bool) -> String {
        let level = |share: f64| if rising { share * self.vdd } else { (1.0 - share) * self.vdd };
        let mut points = vec![(0.0, level(0.0))];
        for (time, share) in self.waveform(slew) {
            points.push((start + time, level(share)));
        }
        let text: Vec<String> = points.iter().map(|(time, volts)| format!("{} {}", seconds(*time), volts)).collect();
        format!("pwl({})", text.join(" "))
    }

    /// ports of one copy: the switching pin on its own source, other inputs on the rails
    fn instance(&self, name: &str, inputs: &BTreeMap<String, String>, output: &str) -> Result<String> {
        self.instance_of(&self.logic.cell, name, inputs, output)
    }

    fn instance_of(
        &self,
        subcircuit: &str,
        name: &str,
        inputs: &BTreeMap<String, String>,
        output: &str,
    ) -> Result<String> {
        let mut nodes = Vec::new();
        for port in &self.netlist.ports {
            let supply = self.supplies.iter().find(|supply| supply.name == *port);
            nodes.push(match port.as_str() {
                _ if supply.is_some_and(|supply| supply.pg_type.at_supply()) => "vpwr".to_string(),
                _ if supply.is_some() => "vgnd".to_string(),
                port if port == self.logic.output => output.to_string(),
                port => inputs
                    .get(port)
                    .cloned()
                    .with_context(|| format!("port {port} of {} has no source", self.logic.cell))?,
            });
        }
        Ok(format!("X{name} {} {subcircuit}", nodes.join(" ")))
    }

    fn side_inputs(&self, probe: Probe, switching: &str) -> BTreeMap<String, String> {
        let side = &self.logic.arcs[probe.arc].side_states[probe.side];
        let mut inputs: BTreeMap<String, String> = side
            .values
            .iter()
            .map(|(pin, &high)| (pin.clone(), if high { "vpwr" } else { "vgnd" }.to_string()))
            .collect();
        inputs.insert(self.logic.arcs[probe.arc].pin.clone(), switching.to_string());
        inputs
    }

    #[cfg(test)]
    pub fn arc_deck(&self, slew: f64, loads: &[f64], step: f64) -> Result<Job> {
        self.group_deck(slew, loads, step, 0)
    }

    /// the arc deck of one group of variants
    fn group_deck(&self, slew: f64, loads: &[f64], step: f64, group: usize) -> Result<Job> {
        let members = &self.groups[group];
        let largest = loads.iter().cloned().fold(0.0, f64::max);
        let Timeline { start, end, stop } = self.timeline(slew, largest);
        let thresholds = &self.header().thresholds;
        let vdd = self.vdd;
        let input_level = |rising: bool| vdd * thresholds.input(rising) / 100.0;
        let output_level = |rising: bool| vdd * thresholds.output(rising) / 100.0;
        let slew_levels = |rising: bool| {
            let (first, second) = thresholds.slew(rising);
            (vdd * first / 100.0, vdd * second / 100.0)
        };
        let edge = |rising: bool| if rising { "rise" } else { "fall" };

        // every copy starts from its DC state and sees one input edge, so no node keeps charge of an earlier edge
        let mut copies = Vec::new();
        let mut measures = Vec::new();
        let mut names = Vec::new();
        let mut copy = 0;
        for &member in members {
            let subcircuit = &self.variants[member].subcircuit;
            for &probe in &self.probes {
                let positive = self.logic.arcs[probe.arc].sense == Sense::PositiveUnate;
                for load in loads {
                    for input_rises in [true, false] {
                        let output_rises = input_rises == positive;
                        let input = format!("i{copy}");
                        let output = format!("o{copy}");
                        let inputs = self.side_inputs(probe, &input);
                        copies.push(self.instance_of(subcircuit, &format!("c{copy}"), &inputs, &output)?);
                        copies.push(format!("Vi{copy} {input} 0 {}", self.pwl(slew, start, input_rises)));
                        copies.push(format!("Cl{copy} {output} 0 {load:e}p"));
                        let (first, second) = slew_levels(output_rises);
                        let (into, out) = (edge(input_rises), edge(output_rises));
                        measures.push(format!(
                            "meas tran a{copy} trig v({input}) val={} {into}=1 targ v({output}) val={} {out}=1",
                            input_level(input_rises),
                            output_level(output_rises)
                        ));
                        measures.push(format!(
                        "meas tran b{copy} trig v({output}) val={first} {out}=1 targ v({output}) val={second} {out}=1"
                    ));
                        measures.push(format!("meas tran e{copy} find v({output}) at={}", seconds(start)));
                        measures.push(format!("meas tran f{copy} find v({output}) at={}", seconds(end)));
                        names.extend(["a", "b", "e", "f"].iter().map(|name| format!("{name}{copy}")));
                        copy += 1;
                    }
                }
            }
        }

        let loads_text: Vec<String> = loads.iter().map(|load| format!("{load}")).collect();
        let name = match &self.tag {
            None => format!("{}_arc_{slew}_{}", self.logic.cell, loads_text.join("_")),
            Some(tag) => format!("{}_{tag}{group}_arc_{slew}_{}", self.logic.cell, loads_text.join("_")),
        };
        let netlists: String = members
            .iter()
            .map(|&member| self.variants[member].netlist.to_spice(&self.variants[member].subcircuit))
            .collect();
        let title = match &self.tag {
            None => "arc deck".to_string(),
            Some(tag) => format!("{tag} arc deck"),
        };
        self.transient_job(&title, name, slew, (stop, step), &netlists, &copies, &measures, names)
    }

    /// reads one arc deck back into points by probe, in ns; a copy that has not settled fails
    #[cfg(test)]
    pub fn arc_points(&self, job: &Job, measures: &Measures, loads: &[f64]) -> Result<Vec<Vec<Point>>> {
        self.group_points(job, measures, loads, 0)
    }

    /// points of one group's deck by variant and probe, in ns
    fn group_points(&self, job: &Job, measures: &Measures, loads: &[f64], group: usize) -> Result<Vec<Vec<Point>>> {
        let derate = self.header().slew_derate_from_library;
        let mut points = Vec::new();
        let mut copy = 0;
        for _ in &self.groups[group] {
            for &probe in &self.probes {
                let sense = self.logic.arcs[probe.arc].sense;
                let mut row = Vec::new();
                for _ in loads {
                    let mut point = [0.0; 4];
                    for input_rises in [true, false] {
                        let get = |name: &str| measures[&format!("{name}{copy}")];
                        let (delay, transition) = kinds(sense, input_rises);
                        self.settled(&job.name, copy, delay.output_rises(), get("e"), get("f"))?;
                        point[delay.index()] = get("a") * 1e9;
                        point[transition.index()] = get("b") * 1e9 / derate;
                        copy += 1;
                    }
                    row.push(point);
                }
                points.push(row);
            }
        }
        Ok(points)
    }

    /// one input edge of a transient deck and the settle window of its largest load
    fn timeline(&self, slew: f64, load: f64) -> Timeline {
        let start = 0.1e-9;
        let settle = self.settle(load);
        let end = start + self.ramp(slew) + settle;
        Timeline { start, end, stop: end + 0.01 * settle }
    }

    /// a transient deck to `stop` at a time step ceiling of `step`, and its retry at a quarter of the ceiling
    #[allow(clippy::too_many_arguments)]
    fn transient_job(
        &self,
        title: &str,
        name: String,
        slew: f64,
        (stop, step): (f64, f64),
        netlists: &str,
        copies: &[String],
        measures: &[String],
        names: Vec<String>,
    ) -> Result<Job> {
        let render = |scale: f64| {
            let step = step * scale;
            deck::render(
                deck::ARC,
                &[
                    ("deck", title.to_string()),
                    ("cell", self.logic.cell.clone()),
                    ("slew", format!("{slew} ns")),
                    ("kit", kit_lines(self.kit)),
                    ("temp", format!("{}", self.header().nom_temperature)),
                    ("options", deck::options(self.gmin)),
                    ("netlist", netlists.to_string()),
                    ("vdd", format!("{}", self.vdd)),
                    ("copies", copies.join("\n")),
                    ("step", seconds(step)),
                    ("stop", seconds(stop)),
                    ("max_step", seconds(step)),
                    ("measures", measures.join("\n")),
                ],
            )
        };
        let copies = copies.iter().filter(|line| line.starts_with('X')).count();
        Ok(Job { name, deck: render(1.0)?, retry: render(0.25)?, measures: names, copies, gmin: self.gmin })
    }

    /// the output must rest within 1% of the supply at its rail before the edge and at the end
    fn settled(&self, deck: &str, copy: usize, output_rises: bool, before: f64, after: f64) -> Result<()> {
        let (first_rail, last_rail) = if output_rises { (0.0, self.vdd) } else { (self.vdd, 0.0) };
        for (value, rail) in [(before, first_rail), (after, last_rail)] {
            if !at_rail(value, rail, self.vdd) {
                bail!("copy {copy} of {deck} did not rest at its rail ({value} V against {rail} V)");
            }
        }
        Ok(())
    }

    /// simulates every (slew, loads) row not yet in the store, each row split into decks by load band,
    /// each deck at the step its nearest measured neighbour calls for
    pub fn simulate(&self, rows: &[(f64, Vec<f64>)], store: &mut Store, decks: &mut usize) -> Result<()> {
        self.simulate_guided(rows, store, None, decks)
    }

    /// as `simulate`, each deck at the step that the nearest point of `guide` calls for where it is given,
    /// such as the base stage's points for decks of biased variants
    pub fn simulate_guided(
        &self,
        rows: &[(f64, Vec<f64>)],
        store: &mut Store,
        guide: Option<&Store>,
        decks: &mut usize,
    ) -> Result<()> {
        let mut plans = Vec::new();
        for (slew, loads) in rows {
            let missing: Vec<f64> =
                loads.iter().cloned().filter(|load| !store.contains_key(&(key(*slew), key(*load)))).collect();
            for band in bands(&missing, self.last_load, self.settings.load_bands) {
                let smallest = band.iter().cloned().fold(f64::INFINITY, f64::min);
                let step = self.max_step(transition_below(guide.unwrap_or(store), *slew, smallest));
                for group in 0..self.groups.len() {
                    plans.push(Plan { slew: *slew, loads: band.clone(), step, group });
                }
            }
        }
        if plans.is_empty() {
            return Ok(());
        }
        let mut results = self.arc_decks(&plans, decks)?;

        // a deck whose own copies switch faster than its step allows is run again at their step
        let mut again = Vec::new();
        for (index, (plan, points)) in plans.iter().zip(&results).enumerate() {
            let needed = self.max_step(Some(fastest(points.iter().flatten())));
            if too_coarse(plan.step, needed) {
                again.push((index, Plan { step: needed, ..plan.clone() }));
            }
        }
        if !again.is_empty() {
            let replans: Vec<Plan> = again.iter().map(|(_, plan)| plan.clone()).collect();
            for ((index, plan), points) in again.into_iter().zip(self.arc_decks(&replans, decks)?) {
                let needed = self.max_step(Some(fastest(points.iter().flatten())));
                if too_coarse(plan.step, needed) {
                    bail!(
                        "the arc deck of {} at slew {} ns and loads {:?} pF needs a step of {} s after a rerun at {} s",
                        self.logic.cell,
                        plan.slew,
                        plan.loads,
                        seconds(needed),
                        seconds(plan.step)
                    );
                }
                results[index] = points;
            }
        }

        // every group's copies of a point in turn
        for (plan, points) in plans.iter().zip(results) {
            for (column, load) in plan.loads.iter().enumerate() {
                let at = points.iter().map(|row| row[column]);
                let entry = store.entry((key(plan.slew), key(*load))).or_default();
                if plan.group == 0 {
                    entry.clear();
                }
                entry.extend(at);
            }
        }
        Ok(())
    }

    /// points of every planned deck, by probe and load
    fn arc_decks(&self, plans: &[Plan], decks: &mut usize) -> Result<Vec<Vec<Vec<Point>>>> {
        let jobs: Vec<Job> = plans
            .iter()
            .map(|plan| self.group_deck(plan.slew, &plan.loads, plan.step, plan.group))
            .collect::<Result<_>>()?;
        let label = match &self.tag {
            None => format!("{} arcs", self.logic.cell),
            Some(tag) => format!("{} {tag} arcs", self.logic.cell),
        };
        let results = self.runner.run(&jobs, &label, self.tally)?;
        *decks += jobs.len();
        jobs.iter()
            .zip(&results)
            .zip(plans)
            .map(|((job, measures), plan)| self.group_points(job, measures, &plan.loads, plan.group))
            .collect()
    }

    /// every point of a grid, one slew at a time, so that each row takes its step from the row below
    pub fn grid(&self, slews: &[f64], loads: &[f64], store: &mut Store, decks: &mut usize) -> Result<()> {
        for &slew in slews {
            self.simulate(&[(slew, loads.to_vec())], store, decks)?;
        }
        Ok(())
    }

    /// the tables of every arc and side state on a grid whose every point is in the store
    pub fn tables(&self, slews: &[f64], loads: &[f64], store: &Store) -> Vec<ArcTables> {
        let table = |probe: usize, kind: TableKind| Table {
            index_1: slews.to_vec(),
            index_2: loads.to_vec(),
            values: slews
                .iter()
                .map(|slew| loads.iter().map(|load| store[&(key(*slew), key(*load))][probe][kind.index()]).collect())
                .collect(),
        };
        let mut arcs: Vec<ArcTables> = self
            .logic
            .arcs
            .iter()
            .map(|arc| ArcTables { pin: arc.pin.clone(), sense: arc.sense, side_states: Vec::new() })
            .collect();
        for (index, probe) in self.probes.iter().enumerate() {
            let side = &self.logic.arcs[probe.arc].side_states[probe.side];
            arcs[probe.arc].side_states.push(SideTables {
                when: side.when.clone(),
                values: side.values.clone(),
                tables: DelayTables::from_fn(|kind| table(index, kind)),
            });
        }
        arcs
    }

    /// charge over swing for each input, taken while the input ramp moves, at the middle slew of the
    /// kit's table and its smallest load, at the step that the arc decks there took
    pub fn capacitance(&self, slews: &[f64], loads: &[f64], store: &Store) -> Result<Vec<PinCapacitance>> {
        let slew = slews[slews.len() / 2];
        let load = loads[0];
        let step = self.max_step(transition_below(store, slew, load));
        let job = self.capacitance_job(slew, load, step)?;
        let label = format!("{} capacitance", self.logic.cell);
        let results = self.runner.run(std::slice::from_ref(&job), &label, self.tally)?;
        let measured = &results[0];

        // the source delivers the rising edge's charge and takes back the falling edge's
        let mut by_pin: BTreeMap<String, (Vec<f64>, Vec<f64>)> = BTreeMap::new();
        let mut copy = 0;
        for probe in &self.probes {
            let sense = self.logic.arcs[probe.arc].sense;
            let entry = by_pin.entry(self.logic.arcs[probe.arc].pin.clone()).or_default();
            for input_rises in [true, false] {
                let get = |name: &str| measured[&format!("{name}{copy}")];
                self.settled(&job.name, copy, kinds(sense, input_rises).0.output_rises(), get("e"), get("f"))?;
                if input_rises {
                    entry.0.push(-get("q") / self.vdd * 1e12);
                } else {
                    entry.1.push(get("q") / self.vdd * 1e12);
                }
                copy += 1;
            }
        }
        let mut pins = Vec::new();
        for input in &self.logic.inputs {
            let (rises, falls) =
                by_pin.get(input).with_context(|| format!("input {input} of {} has no arc", self.logic.cell))?;
            let rise = greatest(rises)?;
            let fall = greatest(falls)?;
            pins.push(PinCapacitance { pin: input.clone(), rise, fall, capacitance: (rise + fall) / 2.0 });
        }
        Ok(pins)
    }

    /// one input edge on every copy, its charge integrated over the ramp
    fn capacitance_job(&self, slew: f64, load: f64, step: f64) -> Result<Job> {
        let Timeline { start, end, stop } = self.timeline(slew, load);
        let mut copies = Vec::new();
        let mut measures = Vec::new();
        let mut names = Vec::new();
        let mut copy = 0;
        for &probe in &self.probes {
            for input_rises in [true, false] {
                let input = format!("i{copy}");
                let output = format!("o{copy}");
                copies.push(self.instance(&format!("c{copy}"), &self.side_inputs(probe, &input), &output)?);
                copies.push(format!("Vi{copy} {input} 0 {}", self.pwl(slew, start, input_rises)));
                copies.push(format!("Cl{copy} {output} 0 {load:e}p"));
                measures.push(format!(
                    "meas tran q{copy} integ i(vi{copy}) from={} to={}",
                    seconds(start),
                    seconds(start + self.ramp(slew))
                ));
                measures.push(format!("meas tran e{copy} find v({output}) at={}", seconds(start)));
                measures.push(format!("meas tran f{copy} find v({output}) at={}", seconds(end)));
                names.extend(["q", "e", "f"].iter().map(|name| format!("{name}{copy}")));
                copy += 1;
            }
        }
        self.transient_job(
            "pin capacitance deck",
            format!("{}_capacitance", self.logic.cell),
            slew,
            (stop, step),
            &self.netlist.to_spice(&self.logic.cell),
            &copies,
            &measures,
            names,
        )
    }
}

/// band of every load, by the ratio to the cell's largest kit load: the first band ends at
/// 1/2^(count-1) of it and each later band at twice the end of the one before
pub fn band(load: f64, last_load: f64, count: usize) -> usize {
    (0..count).find(|band| load <= last_load / f64::powi(2.0, (count - 1 - band) as i32)).unwrap_or(count - 1)
}

/// loads split by band, in order, leaving out empty bands
pub fn bands(loads: &[f64], last_load: f64, count: usize) -> Vec<Vec<f64>> {
    let mut split = vec![Vec::new(); count];
    for &load in loads {
        split[band(load, last_load, count)].push(load);
    }
    split.into_iter().filter(|band| !band.is_empty()).collect()
}

/// fastest output transition (ns) stored at the largest slew up to `slew` and its largest load up to `load`
fn transition_below(store: &Store, slew: f64, load: f64) -> Option<f64> {
    // bits of positive numbers order as the numbers do
    let below = |value: u64, limit: f64| f64::from_bits(value) <= limit;
    let nearest_slew = store.keys().filter(|key| below(key.0, slew)).map(|key| key.0).max()?;
    let nearest_load = store.keys().filter(|key| key.0 == nearest_slew && below(key.1, load)).map(|key| key.1).max()?;
    Some(fastest(&store[&(nearest_slew, nearest_load)]))
}

/// a step above what the copies' own transitions call for, by more than the slack
fn too_coarse(step: f64, needed: f64) -> bool {
    step > needed * STEP_SLACK
}

/// the fastest output transition (ns) of a set of points
fn fastest<'a>(points: impl IntoIterator<Item = &'a Point>) -> f64 {
    let transitions = [TableKind::RiseTransition.index(), TableKind::FallTransition.index()];
    points.into_iter().flat_map(|point| transitions.map(|index| point[index])).fold(f64::INFINITY, f64::min)
}

pub fn at_rail(value: f64, rail: f64, vdd: f64) -> bool {
    (value - rail).abs() <= 0.01 * vdd
}

pub fn greatest(values: &[f64]) -> Result<f64> {
    values.iter().cloned().reduce(f64::max).context("no value to pick from")
}

#[cfg(test)]
pub mod testing {
    use super::*;
    use crate::stages::testing::Cell as Fixture;

    /// a bench of the fixture's cell at its configured settings and gmin
    pub fn bench<'a>(fixture: &'a Fixture, runner: &'a Runner, tally: &'a Tally) -> ArcBench<'a> {
        let config = &fixture.project.config;
        ArcBench::new(&config.base, config.spice.gmin, &fixture.kit, &fixture.logic, &fixture.netlist, runner, tally)
            .unwrap()
    }

    /// runs one arc deck and reads its points
    pub fn points(bench: &ArcBench, slew: f64, loads: &[f64], step: f64) -> Vec<Vec<Point>> {
        let job = bench.arc_deck(slew, loads, step).unwrap();
        let measured = bench.runner.run(std::slice::from_ref(&job), "deck", &Tally::default()).unwrap();
        bench.arc_points(&job, &measured[0], loads).unwrap()
    }

    /// the probe of an arc pin, and of a side state where given
    pub fn probe_of(logic: &Logic, bench: &ArcBench, pin: &str, when: Option<&str>) -> Probe {
        *bench
            .probes
            .iter()
            .find(|probe| {
                let arc = &logic.arcs[probe.arc];
                arc.pin == pin && when.is_none_or(|when| arc.side_states[probe.side].when == when)
            })
            .unwrap()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_greatest_capacitance_is_taken_in_either_order() {
        assert_eq!(greatest(&[0.0021, 0.0025]).unwrap(), 0.0025);
        assert_eq!(greatest(&[0.0025, 0.0021]).unwrap(), 0.0025);
        assert!(greatest(&[]).is_err());
    }

    #[test]
    fn an_output_just_off_its_rail_has_not_settled() {
        assert!(at_rail(0.0179, 0.0, 1.8));
        assert!(!at_rail(0.0181, 0.0, 1.8));
        assert!(at_rail(1.8 - 0.0179, 1.8, 1.8));
        assert!(!at_rail(1.8 - 0.0181, 1.8, 1.8));
    }

    #[test]
    fn an_edge_fills_the_tables_of_its_output_edge() {
        use TableKind::*;
        assert_eq!(kinds(Sense::NegativeUnate, true), (CellFall, FallTransition));
        assert_eq!(kinds(Sense::NegativeUnate, false), (CellRise, RiseTransition));
        assert_eq!(kinds(Sense::PositiveUnate, true), (CellRise, RiseTransition));
        assert_eq!(kinds(Sense::PositiveUnate, false), (CellFall, FallTransition));
    }

    fn side(when: &str, scale: [f64; 2]) -> SideTables {
        let table = |value: f64| Table {
            index_1: vec![0.01, 1.0],
            index_2: vec![0.001, 0.01],
            values: vec![vec![value * scale[0], value], vec![value, value * scale[1]]],
        };
        SideTables {
            when: when.into(),
            values: BTreeMap::new(),
            tables: DelayTables::from_fn(|kind| table(kind.index() as f64 + 1.0)),
        }
    }

    #[test]
    fn the_slowest_side_state_is_taken_at_each_point_in_either_order() {
        let a = side("A", [1.5, 1.0]);
        let b = side("B", [1.0, 1.25]);
        for order in [vec![a.clone(), b.clone()], vec![b, a]] {
            let arc = ArcTables { pin: "B1".into(), sense: Sense::NegativeUnate, side_states: order };
            let tables = arc.slowest().unwrap();
            assert_eq!(tables.cell_rise.values, vec![vec![1.5, 1.0], vec![1.0, 1.25]]);
            assert_eq!(tables.fall_transition.values, vec![vec![6.0, 4.0], vec![4.0, 5.0]]);
        }
    }

    #[test]
    fn an_arc_without_side_states_fails() {
        let arc = ArcTables { pin: "A".into(), sense: Sense::PositiveUnate, side_states: vec![] };
        assert!(arc.slowest().is_err());
    }

    fn point(rise: f64, fall: f64) -> Point {
        let mut point = [1.0; 4];
        point[TableKind::RiseTransition.index()] = rise;
        point[TableKind::FallTransition.index()] = fall;
        point
    }

    #[test]
    fn the_fastest_transition_is_found_in_either_order() {
        assert_eq!(fastest(&[point(0.03, 0.05), point(0.04, 0.02)]), 0.02);
        assert_eq!(fastest(&[point(0.04, 0.02), point(0.03, 0.05)]), 0.02);
        assert_eq!(fastest(&[point(0.02, 0.05)]), 0.02);
    }

    #[test]
    fn the_step_comes_from_the_nearest_point_below_in_both_indices() {
        let entries = [
            ((0.01, 0.001), 0.011),
            ((0.01, 0.01), 0.012),
            ((0.1, 0.001), 0.021),
            ((0.1, 0.01), 0.022),
            ((1.0, 0.001), 0.031),
            ((1.0, 0.01), 0.032),
        ];
        for order in [entries.to_vec(), entries.iter().rev().cloned().collect()] {
            let mut store = Store::new();
            for ((slew, load), transition) in order {
                store.insert((key(slew), key(load)), vec![point(transition, 1.0), point(1.0, 1.0)]);
            }
            assert_eq!(transition_below(&store, 0.5, 0.005), Some(0.021));
            assert_eq!(transition_below(&store, 0.1, 0.01), Some(0.022));
            assert_eq!(transition_below(&store, 1.5, 0.02), Some(0.032));
            assert_eq!(transition_below(&store, 0.005, 0.01), None);
            assert_eq!(transition_below(&store, 0.5, 0.0005), None);
        }
    }

    #[test]
    fn a_step_just_past_the_slack_is_too_coarse() {
        assert!(!too_coarse(2.2e-12 * 0.999, 2e-12));
        assert!(too_coarse(2.2e-12 * 1.001, 2e-12));
        assert!(!too_coarse(1e-12, 2e-12));
    }

    #[test]
    fn a_load_just_past_a_band_edge_goes_into_the_next_band() {
        let last = 0.08;
        assert_eq!(band(0.005, last, 5), 0);
        assert_eq!(band(0.005 * (1.0 + 1e-9), last, 5), 1);
        assert_eq!(band(0.04, last, 5), 3);
        assert_eq!(band(0.04 * (1.0 + 1e-9), last, 5), 4);
        assert_eq!(band(0.08, last, 5), 4);
        assert_eq!(band(0.0001, last, 1), 0);
        let split = bands(&[0.0005, 0.005, 0.0051, 0.011, 0.03, 0.08], last, 5);
        assert_eq!(split, vec![vec![0.0005, 0.005], vec![0.0051], vec![0.011], vec![0.03], vec![0.08]]);
    }

    mod simulated {
        use super::super::testing::{bench, points, probe_of};
        use super::super::*;
        use super::point;
        use crate::stages::testing::{cell as fixture_of, gmin_move, Cell as Fixture, GMIN_MOVE};

        const CELL: &str = "sky130_fd_sc_hd__a21oi_1";

        // oxide capacitance, epsrox 3.9 over the toxe 4.148 nm of the nfet_01v8 tt models, in fF/um^2; the
        // pfet_01v8_hvt bins give 4.23 nm, about 2% less, which the window below holds
        const OXIDE: f64 = 3.9 * 8.854e-3 / 4.148e-3;

        fn fixture() -> Fixture {
            fixture_of(CELL)
        }

        // SHA-256 of the texts that the base stage rendered before its benches moved here, with the kit
        // folder written as {PDK_ROOT}; the layout's sa, sb and sd came after and are cut from each line
        #[test]
        fn the_arc_and_capacitance_decks_render_as_before() {
            let fixture = fixture();
            let (runner, tally) = (fixture.runner(), Tally::default());
            let bench = bench(&fixture, &runner, &tally);
            let kit_cell = &fixture.kit.cells[CELL];
            let root = fixture.project.pdk_root().unwrap().display().to_string();
            let digest = |text: &str| {
                let lines: Vec<&str> = text.split('\n').map(|line| line.split(" sa=").next().unwrap()).collect();
                crate::spice::include::digest(lines.join("\n").replace(&root, "{PDK_ROOT}").as_bytes())
            };

            let loads = bands(&kit_cell.index_2, bench.last_load, 5).remove(1);
            let job = bench.arc_deck(kit_cell.index_1[2], &loads, 2e-12).unwrap();
            assert_eq!(job.name, format!("{CELL}_arc_0.0531329_0.00608965"));
            assert_eq!(job.deck.matches(" sa=").count(), fixture.netlist.devices.len());
            assert_eq!(digest(&job.deck), "sha256:25434c081066ac95a5afe6db1a84c930ea56ab1201ea07e87fd1de49d19fb3f0");
            assert_eq!(digest(&job.retry), "sha256:d0693c788682fcdb0b8205d1477c42bf8a6dcd02fe8a61fa840996485250fcb0");

            let job = bench.capacitance_job(kit_cell.index_1[3], kit_cell.index_2[0], 3e-12).unwrap();
            assert_eq!(job.name, format!("{CELL}_capacitance"));
            assert_eq!(digest(&job.deck), "sha256:7abe5db2f7ffb3202891ccdf92087c0ed2f87f9ca9d9cdb6f7038a2323854188");
            assert_eq!(digest(&job.retry), "sha256:263d925c2901308f9166fd74e37eb9eeaa48ceb46977c449ee45ab259c5f4a7a");
        }

        /// settle voltages against the supply, every other measure against its own size
        fn own_size_or_supply(vdd: f64) -> impl Fn(&str, &Measures) -> f64 {
            move |name: &str, measures: &Measures| {
                if name.starts_with('e') || name.starts_with('f') {
                    vdd
                } else {
                    measures[name].abs()
                }
            }
        }

        // the edge of C with A and B high starts from the inner nodes of the nfet stack, which only
        // subthreshold currents hold at DC; at the default gmin of 1e-12 its delay read 4.6% low here
        #[test]
        fn an_arc_deck_is_converged_in_gmin() {
            let fixture = fixture_of("sky130_fd_sc_hd__nand3_2");
            let (runner, tally) = (fixture.runner(), Tally::default());
            let mut bench = bench(&fixture, &runner, &tally);
            let kit_cell = &fixture.kit.cells["sky130_fd_sc_hd__nand3_2"];
            let slew = *kit_cell.index_1.last().unwrap();
            let loads = bands(&kit_cell.index_2, bench.last_load, 5).remove(0);
            let (gmin, step, vdd) = (bench.gmin, bench.max_step(None), bench.vdd);
            let (share, at) = gmin_move(
                &runner,
                gmin,
                |gmin| {
                    bench.gmin = gmin;
                    bench.arc_deck(slew, &loads, step).unwrap()
                },
                own_size_or_supply(vdd),
            );
            assert!(share <= GMIN_MOVE, "{at}");
        }

        #[test]
        fn a_pin_capacitance_deck_is_converged_in_gmin() {
            let fixture = fixture_of("sky130_fd_sc_hd__nand3_2");
            let (runner, tally) = (fixture.runner(), Tally::default());
            let mut bench = bench(&fixture, &runner, &tally);
            let kit_cell = &fixture.kit.cells["sky130_fd_sc_hd__nand3_2"];
            let (slew, load) = (kit_cell.index_1[kit_cell.index_1.len() / 2], kit_cell.index_2[0]);
            let (gmin, step, vdd) = (bench.gmin, bench.max_step(None), bench.vdd);
            let (share, at) = gmin_move(
                &runner,
                gmin,
                |gmin| {
                    bench.gmin = gmin;
                    bench.capacitance_job(slew, load, step).unwrap()
                },
                own_size_or_supply(vdd),
            );
            assert!(share <= GMIN_MOVE, "{at}");
        }

        /// points of one probe at one load from a deck of every copy, at the step its own transitions call
        /// for, and from a deck of that copy alone at a quarter of that step
        fn every_and_alone(
            fixture: &Fixture,
            slew: f64,
            loads: &[f64],
            column: usize,
            pin: &str,
            when: Option<&str>,
        ) -> (Point, Point) {
            let (runner, tally) = (fixture.runner(), Tally::default());
            let every_copy = bench(fixture, &runner, &tally);
            let first = points(&every_copy, slew, loads, every_copy.max_step(None));
            let step = every_copy.max_step(Some(fastest(first.iter().flatten())));
            let every = points(&every_copy, slew, loads, step);

            let probe = probe_of(&fixture.logic, &every_copy, pin, when);
            let index = every_copy.probes.iter().position(|other| *other == probe).unwrap();
            let single = bench(fixture, &runner, &tally).keeping(&[probe]);
            let alone = points(&single, slew, &[loads[column]], step / 4.0);
            (every[index][column], alone[0][0])
        }

        /// the former deck of a slew: every load, a settle window of three ramps more, to that of the largest
        /// load, and a step of 1% of the input ramp held between 2 and 5 ps
        fn former(bench: &ArcBench, slew: f64, loads: &[f64]) -> Job {
            let step = (bench.ramp(slew) * 0.01).clamp(2e-12, 5e-12);
            let mut job = bench.arc_deck(slew, loads, step).unwrap();
            let largest = loads.iter().cloned().fold(0.0, f64::max);
            let now = bench.timeline(slew, largest);
            let settle = bench.settle(largest) + 3.0 * bench.ramp(slew);
            let end = now.start + bench.ramp(slew) + settle;
            let stop = end + 0.01 * settle;
            let tran = |stop: f64| format!("tran {} {} 0 {}", seconds(step), seconds(stop), seconds(step));
            assert!(job.deck.contains(&tran(now.stop)));
            job.deck = job
                .deck
                .replace(&tran(now.stop), &tran(stop))
                .replace(&format!("at={}", seconds(now.end)), &format!("at={}", seconds(end)));
            job
        }

        #[test]
        fn banded_decks_agree_with_one_deck_per_slew() {
            let fixture = fixture();
            let (runner, tally) = (Runner::new(&fixture.project.build(), 8).unwrap(), Tally::default());
            let every_copy = bench(&fixture, &runner, &tally);
            let probe = probe_of(&fixture.logic, &every_copy, "B1", Some("A1&!A2"));
            let bench = every_copy.keeping(&[probe]);
            let kit_cell = &fixture.kit.cells[CELL];
            let (slews, loads) = (&kit_cell.index_1, &kit_cell.index_2);

            let jobs: Vec<Job> = slews.iter().map(|&slew| former(&bench, slew, loads)).collect();
            let measured = runner.run(&jobs, "one deck per slew", &Tally::default()).unwrap();

            let mut store = Store::new();
            let mut decks = 0;
            bench.grid(slews, loads, &mut store, &mut decks).unwrap();
            assert!(decks > slews.len(), "{decks} decks");

            let mut worst = (0.0, String::new());
            for ((job, measures), &slew) in jobs.iter().zip(&measured).zip(slews) {
                let old = bench.arc_points(job, measures, loads).unwrap();
                for (column, &load) in loads.iter().enumerate() {
                    let new = store[&(key(slew), key(load))][0];
                    for quantity in 0..4 {
                        let (was, now) = (old[0][column][quantity], new[quantity]);
                        let share = (now - was).abs() / (0.005 * was.abs()).max(0.0002);
                        if share > worst.0 {
                            worst = (
                                share,
                                format!("quantity {quantity} at {slew} ns, {load} pF: {now} ns against {was} ns"),
                            );
                        }
                    }
                }
            }
            eprintln!("largest difference, {:.2} of the tolerance: {}", worst.0, worst.1);
            assert!(worst.0 <= 1.0, "{}", worst.1);
        }

        // a neighbour that claims a 1 ns transition sets the cap, which the copies' own 10 to 70 ps edges refuse
        #[test]
        fn a_deck_coarser_than_its_own_transitions_is_run_again() {
            let fixture = fixture();
            let (runner, tally) = (fixture.runner(), Tally::default());
            let every_copy = bench(&fixture, &runner, &tally);
            let probe = probe_of(&fixture.logic, &every_copy, "B1", Some("A1&!A2"));
            let bench = every_copy.keeping(&[probe]);
            let kit_cell = &fixture.kit.cells[CELL];
            let (slews, load) = (&kit_cell.index_1, kit_cell.index_2[0]);

            let mut store = Store::new();
            store.insert((key(slews[0]), key(load)), vec![point(1.0, 1.0)]);
            let mut decks = 0;
            bench.simulate(&[(slews[1], vec![load])], &mut store, &mut decks).unwrap();
            assert_eq!(decks, 2);

            // the kept points are those of a deck at the step of their own transitions
            let stored = store[&(key(slews[1]), key(load))][0];
            let step = bench.max_step(Some(fastest([&stored])));
            assert!(step < 5e-12, "{step}");
            let direct = points(&bench, slews[1], &[load], step);
            assert_eq!(direct[0][0], stored);
        }

        #[test]
        fn decks_stop_at_the_settle_time_of_their_own_largest_load() {
            let fixture = fixture();
            let (runner, tally) = (fixture.runner(), Tally::default());
            let bench = bench(&fixture, &runner, &tally);
            let kit_cell = &fixture.kit.cells[CELL];
            let slew = kit_cell.index_1[2];
            let split = bands(&kit_cell.index_2, bench.last_load, 5);
            assert!(split.len() >= 3, "{split:?}");

            let mut stops = Vec::new();
            for loads in &split {
                let job = bench.arc_deck(slew, loads, 2e-12).unwrap();
                let tran = job.deck.lines().find(|line| line.starts_with("tran ")).unwrap();
                let largest = loads.iter().cloned().fold(0.0, f64::max);
                let stop = seconds(bench.timeline(slew, largest).stop);
                assert_eq!(tran, format!("tran {} {stop} 0 {}", seconds(2e-12), seconds(2e-12)));
                stops.push(bench.timeline(slew, largest).stop);
            }
            assert!(stops.windows(2).all(|pair| pair[0] < pair[1]), "{stops:?}");
        }

        #[test]
        fn a_delay_equals_its_single_copy_deck_at_a_smaller_step() {
            let fixture = fixture();
            let kit_cell = &fixture.kit.cells[CELL];
            let loads = [kit_cell.index_2[1], kit_cell.index_2[5]];
            let (every, alone) = every_and_alone(&fixture, kit_cell.index_1[3], &loads, 1, "B1", None);
            for quantity in 0..4 {
                assert!(
                    (every[quantity] - alone[quantity]).abs() <= 0.01 * alone[quantity].abs(),
                    "quantity {quantity}: {every:?} ns against {alone:?} ns"
                );
            }
            // the output rise of a21oi_1 through two series pfets is the slower edge
            assert!(alone[0] > alone[1]);
        }

        // at the slowest slew and smallest load the delay of B1 is near zero, where a coarse step errs most
        #[test]
        fn a_delay_near_zero_equals_its_single_copy_deck_at_a_smaller_step() {
            let fixture = fixture();
            let kit_cell = &fixture.kit.cells[CELL];
            let loads = [kit_cell.index_2[0], kit_cell.index_2[1]];
            let (every, alone) =
                every_and_alone(&fixture, *kit_cell.index_1.last().unwrap(), &loads, 0, "B1", Some("A1&!A2"));
            for quantity in 0..4 {
                assert!(
                    (every[quantity] - alone[quantity]).abs() <= (0.01 * alone[quantity].abs()).max(0.0005),
                    "quantity {quantity}: {every:?} ns against {alone:?} ns"
                );
            }
            // B1 rising at 1.5 ns: the output falls through half supply within 50 ps of the input
            assert!(alone[1].abs() < 0.05, "{}", alone[1]);
        }

        #[test]
        fn a_pin_capacitance_agrees_with_the_gate_area() {
            let fixture = fixture();
            let (runner, tally) = (fixture.runner(), Tally::default());
            let bench = bench(&fixture, &runner, &tally);
            let kit_cell = &fixture.kit.cells[CELL];
            let (slew, load) = (kit_cell.index_1[kit_cell.index_1.len() / 2], kit_cell.index_2[0]);
            let mut store = Store::new();
            bench.simulate(&[(slew, vec![load])], &mut store, &mut 0).unwrap();
            let pins = bench.capacitance(&kit_cell.index_1, &kit_cell.index_2, &store).unwrap();
            for pin in &pins {
                let gate_area: f64 = fixture
                    .netlist
                    .devices
                    .iter()
                    .filter(|device| device.gate == pin.pin)
                    .map(|device| device.w * device.l)
                    .sum();
                let wiring: f64 = fixture
                    .netlist
                    .capacitors
                    .iter()
                    .filter(|capacitor| capacitor.a == pin.pin || capacitor.b == pin.pin)
                    .map(|capacitor| capacitor.farads * 1e15)
                    .sum();
                let hand = (OXIDE * gate_area + wiring) * 1e-3;
                let ratio = pin.capacitance / hand;
                assert!(
                    (0.8..1.25).contains(&ratio),
                    "{}: {} pF against {hand} pF from the gate area",
                    pin.pin,
                    pin.capacitance
                );
            }
        }
    }
}
