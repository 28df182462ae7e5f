use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::config::BaseConfig;
use crate::cost::{self, Clock};
use crate::liberty::table::{DelayTables, Measure, Table, TableKind};
use crate::plumbing::{exactly_one, Input, Limits, Project};
use crate::spice::deck::{self, seconds};
use crate::spice::netlist::Netlist;
use crate::spice::runner::{Cost, Runner, Tally};
use crate::spice::{Job, Measures};
use crate::stages::kit::{Header, Kit, KitCell, PgPin, PgType};
use crate::stages::logic::{self, Logic, Sense};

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

/// currents in A delivered by each source into the cell, power in nW
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct LeakageState {
    pub state: usize,
    pub when: String,
    pub currents: BTreeMap<String, f64>,
    pub power: f64,
}

/// pin capacitance in pF from the charge of one input edge
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
    pub capacitance: f64,
}

/// a midpoint of an index that had reached its point cap and still departed from the table by more than
/// the refinement threshold
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Capped {
    /// index_1 (input slew, ns) or index_2 (load, pF)
    pub index: String,
    pub midpoint: f64,
    /// worst departure over every point of the other index and every quantity, percent of the value
    pub departure_pct: f64,
    /// the same worst in units of the specification's arc tolerance
    pub arc_share: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Base {
    pub cell: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub arcs: Vec<ArcTables>,
    pub leakage: Vec<LeakageState>,
    pub pins: Vec<PinCapacitance>,
    pub arc_decks: usize,
    /// departures left when an index reached base.max_index_points, the largest first
    pub capped: Vec<Capped>,
}

impl Base {
    /// nW over every state
    pub fn mean_leakage(&self) -> Result<f64> {
        if self.leakage.is_empty() {
            bail!("the base result of {} has no leakage state", self.cell);
        }
        Ok(self.leakage.iter().map(|state| state.power).sum::<f64>() / self.leakage.len() as f64)
    }

    /// every state, arc, side state and input of the logic exactly once, each table on the result's grid
    pub fn check(&self, logic: &Logic) -> Result<()> {
        let cell = &logic.cell;
        if self.cell != *cell {
            bail!("the base result of {} was given for {cell}", self.cell);
        }
        let of = format!("in the base result of {cell}");
        for (name, index) in [("index_1", &self.index_1), ("index_2", &self.index_2)] {
            let increasing = index.windows(2).all(|pair| pair[0] < pair[1]);
            if index.len() < 2 || !increasing || !index.iter().all(|value| value.is_finite()) {
                bail!("{name} {of} is not an increasing list of two or more points: {index:?}");
            }
        }
        for left in &self.capped {
            if !(["index_1", "index_2"].contains(&left.index.as_str())
                && left.midpoint.is_finite()
                && !left.departure_pct.is_nan()
                && left.arc_share.is_finite())
            {
                bail!("a departure left at the cap {of} is not a midpoint of an index: {left:?}");
            }
        }

        // leakage
        let count = logic.state_count();
        for state in 0..count {
            let when = logic.when(state);
            let leakage = exactly_one(
                &self.leakage,
                |leakage| leakage.state == state,
                || format!("the leakage of state {when} {of}"),
            )?;
            if leakage.when != when {
                bail!("state {state} of {cell} is {when}, where its base result gives {}", leakage.when);
            }
            if !(leakage.power.is_finite() && leakage.power > 0.0) {
                bail!("the leakage of state {when} {of} is {} nW", leakage.power);
            }
            if let Some((source, current)) = leakage.currents.iter().find(|(_, current)| !current.is_finite()) {
                bail!("the current of {source} in state {when} {of} is {current} A");
            }
        }
        if let Some(extra) = self.leakage.iter().find(|leakage| leakage.state >= count) {
            bail!("the leakage of state {} ({}) {of} is past the {count} states of its logic", extra.state, extra.when);
        }

        // arcs and side states
        for arc in &logic.arcs {
            let name = format!("arc {} {}", arc.pin, arc.sense.liberty());
            let tables = exactly_one(
                &self.arcs,
                |tables| tables.pin == arc.pin && tables.sense == arc.sense,
                || format!("{name} {of}"),
            )?;
            for side in &arc.side_states {
                let found = exactly_one(
                    &tables.side_states,
                    |found| found.when == side.when,
                    || format!("side state {} of {name} {of}", side.when),
                )?;
                if found.values != side.values {
                    bail!("side state {} of {name} {of} holds other input values than its logic", side.when);
                }
                for (kind, table) in found.tables.iter() {
                    self.check_table(table)
                        .with_context(|| format!("{} of side state {} of {name} {of}", kind.name(), side.when))?;
                }
            }
            if let Some(extra) =
                tables.side_states.iter().find(|found| !arc.side_states.iter().any(|side| side.when == found.when))
            {
                bail!("{name} {of} has a side state {} that its logic does not have", extra.when);
            }
        }
        if let Some(extra) = self
            .arcs
            .iter()
            .find(|tables| !logic.arcs.iter().any(|arc| arc.pin == tables.pin && arc.sense == tables.sense))
        {
            bail!(
                "the base result of {cell} has an arc {} {} that its logic does not have",
                extra.pin,
                extra.sense.liberty()
            );
        }

        // pin capacitance
        for input in &logic.inputs {
            let pin =
                exactly_one(&self.pins, |pin| pin.pin == *input, || format!("the capacitance of input {input} {of}"))?;
            if ![pin.rise, pin.fall, pin.capacitance].iter().all(|value| value.is_finite() && *value > 0.0) {
                bail!(
                    "the capacitance of input {input} {of} is {} pF rising and {} pF falling, {} pF written",
                    pin.rise,
                    pin.fall,
                    pin.capacitance
                );
            }
        }
        if let Some(extra) = self.pins.iter().find(|pin| !logic.inputs.contains(&pin.pin)) {
            bail!("the base result of {cell} gives a capacitance of {}, which is not an input", extra.pin);
        }
        Ok(())
    }

    /// one table on the result's own grid, every value finite
    fn check_table(&self, table: &Table) -> Result<()> {
        if table.index_1 != self.index_1 || table.index_2 != self.index_2 {
            bail!(
                "its grid is {} by {} points, not the {} by {} of the result",
                table.index_1.len(),
                table.index_2.len(),
                self.index_1.len(),
                self.index_2.len()
            );
        }
        let rows = table.values.len();
        let columns: Vec<usize> = table.values.iter().map(Vec::len).collect();
        if rows != self.index_1.len() || columns.iter().any(|&length| length != self.index_2.len()) {
            bail!(
                "it holds {rows} rows of {columns:?} values on a {} by {} grid",
                self.index_1.len(),
                self.index_2.len()
            );
        }
        if let Some(value) = table.values.iter().flatten().find(|value| !value.is_finite()) {
            bail!("it holds the value {value}");
        }
        Ok(())
    }
}

fn inputs(project: &Project, cell: &str) -> Vec<Input> {
    vec![
        Input::File(project.kit_path()),
        Input::File(project.netlist_path(cell)),
        Input::File(project.logic_path(cell)),
        Input::Config("spice"),
        Input::Config("base"),
        Input::Limit("arc_error_pct"),
        Input::Limit("arc_error_ps"),
        Input::Ngspice,
    ]
}

/// the base tables of one cell, written to build/base
pub fn run(project: &Project, kit: &Kit, logic: &Logic, netlist: &Netlist, runner: &Runner) -> Result<Base> {
    let clock = Clock::start();
    let stamp = project.stamp(&inputs(project, &logic.cell))?;
    let characteriser = Characteriser::new(
        &project.config.base,
        project.config.spice.gmin,
        &project.limits,
        kit,
        logic,
        netlist,
        runner,
    )?;
    let base = characteriser.base(kit.cell(&logic.cell)?)?;
    base.check(logic)?;
    project.write_result(&project.base_path(&logic.cell), stamp, &base)?;
    cost::record(project, "base", Some(&logic.cell), clock, runner.workers(), characteriser.cost())?;
    Ok(base)
}

/// build/base/CELL.json, after the kit reading and the logic it was made from have been checked
pub fn load(project: &Project, kit: &Kit, cell: &str) -> Result<(Logic, Netlist, Base)> {
    let (logic, netlist) = logic::load(project, kit, cell)?;
    let path = project.base_path(cell);
    let rerun = format!("vubias base {cell}");
    let base: Base = project.read_result(&path, &inputs(project, cell), &rerun)?;
    base.check(&logic)
        .with_context(|| format!("{} does not match the logic of {cell}; run `{rerun}`", project.shown(&path)))?;
    Ok((logic, netlist, base))
}

/// `vubias base CELL`
pub fn command(project: &Project, cell: &str, jobs: usize) -> Result<()> {
    project.check_cell(cell)?;
    let kit = crate::stages::kit::load(project)?;
    let (logic, netlist) = logic::load(project, &kit, cell)?;
    let runner = Runner::new(&project.build(), jobs)?;
    run(project, &kit, &logic, &netlist, &runner)?;
    Ok(())
}

/// one copy of the cell in an arc deck: arc, side state and the edge senses
#[derive(Clone, Copy, Debug)]
struct Probe {
    arc: usize,
    side: usize,
}

/// the four quantities of one copy at one point, ns, at TableKind::index
type Point = [f64; 4];

/// measured points by (slew, load) bits
type Store = BTreeMap<(u64, u64), Vec<Point>>;

/// the refined grids, every point measured on them and at their midpoints, and what the cap left
struct Refined {
    slews: Vec<f64>,
    loads: Vec<f64>,
    store: Store,
    decks: usize,
    capped: Vec<Capped>,
}

/// one arc deck: the loads of one band at one slew, and its time step ceiling in s
#[derive(Clone, Debug)]
struct Plan {
    slew: f64,
    loads: Vec<f64>,
    step: f64,
}

/// a deck's step may exceed the one its own transitions call for by this factor before it is run again
const STEP_SLACK: f64 = 1.1;

/// times of a transient deck in s: the input edge, the end of its settle window, the end of the run
struct Timeline {
    start: f64,
    end: f64,
    stop: f64,
}

fn key(value: f64) -> u64 {
    value.to_bits()
}

/// the tables a copy fills: its output edge follows the input for a positive unate arc
fn kinds(sense: Sense, input_rises: bool) -> (TableKind, TableKind) {
    let output_rises = input_rises == (sense == Sense::PositiveUnate);
    (TableKind::of(output_rises, Measure::Delay), TableKind::of(output_rises, Measure::Transition))
}

pub struct Characteriser<'a> {
    settings: &'a BaseConfig,
    gmin: f64,
    kit: &'a Kit,
    logic: &'a Logic,
    netlist: &'a Netlist,
    runner: &'a Runner,
    vdd: f64,
    /// supply and bias pins, power first, as the leakage deck reads them
    supplies: Vec<PgPin>,
    probes: Vec<Probe>,
    last_load: f64,
    /// the specification's arc_error_pct and arc_error_ps
    arc_tolerance: (f64, f64),
    tally: Tally,
}

impl<'a> Characteriser<'a> {
    pub fn new(
        settings: &'a BaseConfig,
        gmin: f64,
        limits: &Limits,
        kit: &'a Kit,
        logic: &'a Logic,
        netlist: &'a Netlist,
        runner: &'a Runner,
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
        Ok(Characteriser {
            settings,
            gmin,
            kit,
            logic,
            netlist,
            runner,
            vdd: kit.header.nom_voltage,
            supplies: supplies(kit_cell),
            probes,
            last_load: *kit_cell.index_2.last().context("empty index_2")?,
            arc_tolerance: (limits.arc_error_pct, limits.arc_error_ps),
            tally: Tally::default(),
        })
    }
}

impl Characteriser<'_> {
    fn base(&self, kit_cell: &KitCell) -> Result<Base> {
        let Refined { slews: index_1, loads: index_2, store, decks: arc_decks, capped } =
            self.refine(&kit_cell.index_1, &kit_cell.index_2)?;
        let arcs = self.tables(&index_1, &index_2, &store);
        let states: Vec<usize> = (0..self.logic.state_count()).collect();
        let leakage = self.leakage(&states)?;
        let pins = self.capacitance(&kit_cell.index_1, &kit_cell.index_2, &store)?;
        for capped in &capped {
            eprintln!(
                "base {}: {} is at its cap of {} points, and its midpoint {} departs by {:.2}% ({:.2} of the arc tolerance)",
                self.logic.cell,
                capped.index,
                self.settings.max_index_points,
                capped.midpoint,
                capped.departure_pct,
                capped.arc_share
            );
        }
        Ok(Base { cell: self.logic.cell.clone(), index_1, index_2, arcs, leakage, pins, arc_decks, capped })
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

    /// decks, copies and ngspice time of every deck run so far
    pub fn cost(&self) -> Cost {
        self.tally.cost()
    }

    /// time step ceiling in s for a deck whose fastest output transition is `transition` ns, as tabulated
    fn max_step(&self, transition: Option<f64>) -> f64 {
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
        Ok(format!("X{name} {} {}", nodes.join(" "), self.logic.cell))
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

    fn arc_deck(&self, slew: f64, loads: &[f64], step: f64) -> Result<Job> {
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
        for &probe in &self.probes {
            let positive = self.logic.arcs[probe.arc].sense == Sense::PositiveUnate;
            for load in loads {
                for input_rises in [true, false] {
                    let output_rises = input_rises == positive;
                    let input = format!("i{copy}");
                    let output = format!("o{copy}");
                    copies.push(self.instance(&format!("c{copy}"), &self.side_inputs(probe, &input), &output)?);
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

        let loads_text: Vec<String> = loads.iter().map(|load| format!("{load}")).collect();
        let name = format!("{}_arc_{slew}_{}", self.logic.cell, loads_text.join("_"));
        self.transient_job("arc deck", name, slew, (stop, step), &copies, &measures, names)
    }

    /// reads one arc deck back into points by probe, in ns; a copy that has not settled fails
    fn arc_points(&self, job: &Job, measures: &Measures, loads: &[f64]) -> Result<Vec<Vec<Point>>> {
        let derate = self.header().slew_derate_from_library;
        let mut points = Vec::new();
        let mut copy = 0;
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
                    ("netlist", self.netlist.to_spice(&self.logic.cell)),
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
    fn simulate(&self, rows: &[(f64, Vec<f64>)], store: &mut Store, decks: &mut usize) -> Result<()> {
        let mut plans = Vec::new();
        for (slew, loads) in rows {
            let missing: Vec<f64> =
                loads.iter().cloned().filter(|load| !store.contains_key(&(key(*slew), key(*load)))).collect();
            for band in bands(&missing, self.last_load, self.settings.load_bands) {
                let smallest = band.iter().cloned().fold(f64::INFINITY, f64::min);
                let step = self.max_step(transition_below(store, *slew, smallest));
                plans.push(Plan { slew: *slew, loads: band, step });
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

        for (plan, points) in plans.iter().zip(results) {
            for (column, load) in plan.loads.iter().enumerate() {
                let at: Vec<Point> = points.iter().map(|row| row[column]).collect();
                store.insert((key(plan.slew), key(*load)), at);
            }
        }
        Ok(())
    }

    /// points of every planned deck, by probe and load
    fn arc_decks(&self, plans: &[Plan], decks: &mut usize) -> Result<Vec<Vec<Vec<Point>>>> {
        let jobs: Vec<Job> =
            plans.iter().map(|plan| self.arc_deck(plan.slew, &plan.loads, plan.step)).collect::<Result<_>>()?;
        let results = self.runner.run(&jobs, &format!("{} arcs", self.logic.cell), &self.tally)?;
        *decks += jobs.len();
        jobs.iter()
            .zip(&results)
            .zip(plans)
            .map(|((job, measures), plan)| self.arc_points(job, measures, &plan.loads))
            .collect()
    }

    /// kit grids plus midpoints where ngspice departs from the interpolated table; the midpoints of an index
    /// at its cap are still simulated, so that a departure left there is known
    fn refine(&self, slews: &[f64], loads: &[f64]) -> Result<Refined> {
        let limit = self.settings.max_index_points;
        let share = self.settings.refine_pct / self.arc_tolerance.0;
        let mut slews = slews.to_vec();
        let mut loads = loads.to_vec();
        let mut store = Store::new();
        let mut decks = 0;
        let grid = |slews: &[f64], loads: &[f64]| -> Vec<(f64, Vec<f64>)> {
            slews.iter().map(|slew| (*slew, loads.to_vec())).collect()
        };

        // the kit grid one slew at a time, so that each row takes its step from the row below
        for slew in slews.clone() {
            self.simulate(&grid(&[slew], &loads), &mut store, &mut decks)?;
        }

        loop {
            let slew_middles = midpoints(&slews);
            let load_middles = midpoints(&loads);
            let mut rows = grid(&slew_middles, &loads);
            rows.extend(grid(&slews, &load_middles));
            self.simulate(&rows, &mut store, &mut decks)?;

            // worst departure at each candidate, over every point of the other index
            let worst = |middles: &[f64],
                         along: &[f64],
                         across: &[f64],
                         at: &dyn Fn(f64, f64) -> (u64, u64)|
             -> Vec<((f64, f64), f64)> {
                middles
                    .iter()
                    .enumerate()
                    .map(|(interval, &middle)| {
                        let error = across
                            .iter()
                            .map(|&other| {
                                let low = &store[&at(along[interval], other)];
                                let high = &store[&at(along[interval + 1], other)];
                                departure(&store[&at(middle, other)], low, high, self.arc_tolerance)
                            })
                            .fold((0.0_f64, 0.0_f64), |a, b| (a.0.max(b.0), a.1.max(b.1)));
                        (error, middle)
                    })
                    .collect()
            };
            let slew_errors = worst(&slew_middles, &slews, &loads, &|slew, load| (key(slew), key(load)));
            let load_errors = worst(&load_middles, &loads, &slews, &|load, slew| (key(slew), key(load)));

            let added_slews = pick(slew_errors.clone(), share, limit - slews.len().min(limit));
            let added_loads = pick(load_errors.clone(), share, limit - loads.len().min(limit));
            if added_slews.is_empty() && added_loads.is_empty() {
                let mut capped = left_over("index_1", slew_errors, share);
                capped.extend(left_over("index_2", load_errors, share));
                capped.sort_by(|a, b| b.arc_share.total_cmp(&a.arc_share));
                return Ok(Refined { slews, loads, store, decks, capped });
            }
            slews.extend(added_slews);
            loads.extend(added_loads);
            slews.sort_by(f64::total_cmp);
            loads.sort_by(f64::total_cmp);
            self.simulate(&grid(&slews, &loads), &mut store, &mut decks)?;
        }
    }

    fn tables(&self, slews: &[f64], loads: &[f64], store: &Store) -> Vec<ArcTables> {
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

    fn leakage(&self, states: &[usize]) -> Result<Vec<LeakageState>> {
        let deck = LeakageDeck::new(self.kit, self.logic, self.netlist, self.gmin)?;
        let (job, copies) = deck.states(states)?;
        let label = format!("{} leakage", self.logic.cell);
        let results = self.runner.run(std::slice::from_ref(&job), &label, &self.tally)?;
        deck.read(&job, &results[0], &copies)
    }

    /// charge over swing for each input, taken while the input ramp moves, at the middle slew of the
    /// kit's table and its smallest load, at the step that the arc decks there took
    fn capacitance(&self, slews: &[f64], loads: &[f64], store: &Store) -> Result<Vec<PinCapacitance>> {
        let slew = slews[slews.len() / 2];
        let load = loads[0];
        let step = self.max_step(transition_below(store, slew, load));
        let job = self.capacitance_job(slew, load, step)?;
        let label = format!("{} capacitance", self.logic.cell);
        let results = self.runner.run(std::slice::from_ref(&job), &label, &self.tally)?;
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
            &copies,
            &measures,
            names,
        )
    }
}

fn kit_lines(kit: &Kit) -> String {
    kit.spice_lines.join("\n")
}

/// supply and bias pins, power first, as the leakage deck reads them
fn supplies(kit_cell: &KitCell) -> Vec<PgPin> {
    let mut supplies = Vec::new();
    for pg_type in [PgType::PrimaryPower, PgType::PrimaryGround, PgType::Nwell, PgType::Pwell] {
        supplies.extend(kit_cell.pg_pins.iter().filter(|pin| pin.pg_type == pg_type).cloned());
    }
    supplies
}

/// one copy in a leakage deck: a subcircuit with its inputs at one state, and the key that names the
/// copy's instance, nodes, sources and measures
#[derive(Clone, Debug, PartialEq)]
pub struct LeakageCopy {
    pub subcircuit: String,
    pub state: usize,
    pub key: String,
}

/// operating-point decks of a cell's subcircuits, every supply, bias and input of each copy on its own source
pub struct LeakageDeck<'a> {
    kit: &'a Kit,
    logic: &'a Logic,
    netlist: &'a Netlist,
    gmin: f64,
    supplies: Vec<PgPin>,
}

impl<'a> LeakageDeck<'a> {
    pub fn new(kit: &'a Kit, logic: &'a Logic, netlist: &'a Netlist, gmin: f64) -> Result<Self> {
        let supplies = supplies(kit.cell(&logic.cell)?);
        Ok(LeakageDeck { kit, logic, netlist, gmin, supplies })
    }

    /// the current drawn from the sources that deliver into the cell, by the copy that measure `name` is of
    #[cfg(test)]
    pub fn drawn(&self, copies: &[LeakageCopy], name: &str, measures: &Measures) -> f64 {
        let names = |copy: &LeakageCopy| -> Vec<String> {
            self.sources().iter().map(|source| measure(&copy.key, source)).collect()
        };
        let copy = copies.iter().find(|copy| names(copy).iter().any(|measure| measure == name));
        let copy = copy.unwrap_or_else(|| panic!("{name} is no measure of a copy"));
        names(copy).iter().map(|measure| measures[measure].max(0.0)).sum()
    }

    /// supplies and biases, then the inputs
    fn sources(&self) -> Vec<String> {
        let supplies = self.supplies.iter().map(|supply| supply.name.clone());
        supplies.chain(self.logic.inputs.iter().cloned()).collect()
    }

    /// the cell's own subcircuit in each state, the deck of the base stage
    pub fn states(&self, states: &[usize]) -> Result<(Job, Vec<LeakageCopy>)> {
        let cell = &self.logic.cell;
        let copies: Vec<LeakageCopy> = states
            .iter()
            .map(|&state| LeakageCopy { subcircuit: cell.clone(), state, key: state.to_string() })
            .collect();
        let states_text: Vec<String> = states.iter().map(|state| state.to_string()).collect();
        let name = format!("{cell}_leakage_{}", states_text.join("_"));
        let job = self.job(cell, name, &self.netlist.to_spice(cell), &copies)?;
        Ok((job, copies))
    }

    /// a deck of `subcircuits`, which must hold every subcircuit that `copies` call, under the title
    /// line `* vubias leakage deck, TITLE`
    pub fn job(&self, title: &str, name: String, subcircuits: &str, copies: &[LeakageCopy]) -> Result<Job> {
        let mut lines = Vec::new();
        let mut measures = Vec::new();
        let mut names = Vec::new();
        let sources = self.sources();
        for copy in copies {
            let key = &copy.key;
            let mut nodes = Vec::new();
            for port in &self.netlist.ports {
                if *port == self.logic.output {
                    nodes.push(format!("s{key}_out"));
                } else {
                    nodes.push(format!("s{key}_{}", port.to_lowercase()));
                }
            }
            lines.push(format!("Xs{key} {} {}", nodes.join(" "), copy.subcircuit));
            for source in &sources {
                let volts = self.source_volts(copy.state, source)?;
                let node = format!("s{key}_{}", source.to_lowercase());
                lines.push(format!("V{node} {node} 0 {volts}"));
                let name = measure(key, source);
                measures.push(format!("let {name} = -i(v{node})"));
                measures.push(format!("print {name}"));
                names.push(name);
            }
        }
        let deck = deck::render(
            deck::LEAKAGE,
            &[
                ("cell", title.to_string()),
                ("kit", kit_lines(self.kit)),
                ("temp", format!("{}", self.kit.header.nom_temperature)),
                ("options", deck::options(self.gmin)),
                ("netlist", subcircuits.to_string()),
                ("copies", lines.join("\n")),
                ("measures", measures.join("\n")),
            ],
        )?;

        // an operating point has no time step, so the retry repeats the same deck
        Ok(Job { name, deck: deck.clone(), retry: deck, measures: names, copies: copies.len(), gmin: self.gmin })
    }

    /// source currents and power of every copy
    pub fn read(&self, job: &Job, measured: &Measures, copies: &[LeakageCopy]) -> Result<Vec<LeakageState>> {
        let get = |name: &str| {
            measured.get(name).copied().with_context(|| format!("leakage deck {} has no measure {name}", job.name))
        };

        let mut results = Vec::new();
        for copy in copies {
            let mut currents = BTreeMap::new();
            let mut power = 0.0;
            for source in self.sources() {
                let current = get(&measure(&copy.key, &source))?;
                power += self.source_volts(copy.state, &source)? * current * 1e9;
                currents.insert(source, current);
            }
            results.push(LeakageState { state: copy.state, when: self.logic.when(copy.state), currents, power });
        }
        Ok(results)
    }

    fn source_volts(&self, state: usize, source: &str) -> Result<f64> {
        if let Some(supply) = self.supplies.iter().find(|supply| supply.name == source) {
            let volts = self.kit.header.voltages.get(&supply.voltage_name);
            return volts
                .copied()
                .with_context(|| format!("no voltage_map gives {} of pg_pin {source}", supply.voltage_name));
        }
        Ok(match source {
            input if self.logic.inputs.iter().any(|name| name == input) => {
                if self.logic.value(state, input) {
                    self.kit.header.nom_voltage
                } else {
                    0.0
                }
            }
            other => bail!("{other} is neither a supply nor an input of {}", self.logic.cell),
        })
    }
}

/// the current that one source of one copy delivers into the cell
fn measure(key: &str, source: &str) -> String {
    format!("l{key}_{}", source.to_lowercase())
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

/// arithmetic midpoints of every interval of an index
pub fn midpoints(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|pair| (pair[0] + pair[1]) / 2.0).collect()
}

/// departure of a midpoint from the line between its neighbours, over every quantity and probe:
/// the largest relative to the value, and the largest in units of the arc tolerance (pct of the value or ps)
pub fn departure(middle: &[Point], low: &[Point], high: &[Point], tolerance: (f64, f64)) -> (f64, f64) {
    let (mut relative, mut scaled): (f64, f64) = (0.0, 0.0);
    for ((middle, low), high) in middle.iter().zip(low).zip(high) {
        for quantity in 0..4 {
            let line = (low[quantity] + high[quantity]) / 2.0;
            let error = (middle[quantity] - line).abs();
            let share = error / middle[quantity].abs();
            relative = relative.max(if share.is_nan() { f64::INFINITY } else { share });
            scaled = scaled.max(error / (tolerance.0 / 100.0 * middle[quantity].abs()).max(tolerance.1 * 1e-3));
        }
    }
    (relative, scaled)
}

/// Candidates whose departure exceeds `share` of the arc tolerance, at most `room`, the largest first.
/// With `share` at refine_pct over arc_error_pct, a departure counts past refine_pct of the value or the
/// same share of arc_error_ps, so that a delay near its zero crossing does not draw points without end.
pub fn pick(mut errors: Vec<((f64, f64), f64)>, share: f64, room: usize) -> Vec<f64> {
    errors.retain(|((_, scaled), _)| *scaled > share);
    errors.sort_by(|a, b| b.0 .1.total_cmp(&a.0 .1));
    errors.into_iter().take(room).map(|(_, middle)| middle).collect()
}

/// candidates still past the refinement tolerance once nothing more can be added, which only a full index leaves
pub fn left_over(index: &str, errors: Vec<((f64, f64), f64)>, share: f64) -> Vec<Capped> {
    errors
        .into_iter()
        .filter(|((_, scaled), _)| *scaled > share)
        .map(|((relative, scaled), midpoint)| Capped {
            index: index.to_string(),
            midpoint,
            departure_pct: 100.0 * relative,
            arc_share: scaled,
        })
        .collect()
}

pub fn greatest(values: &[f64]) -> Result<f64> {
    values.iter().cloned().reduce(f64::max).context("no value to pick from")
}

#[cfg(test)]
pub mod testing {
    use super::*;

    /// a whole result on the kit's grid: the kit's own tables, each side state of an arc 0.1% slower than
    /// the one before, and leakage and capacitance figures that differ by state and pin
    pub fn whole(kit: &Kit, logic: &Logic) -> Base {
        let kit_cell = kit.cell(&logic.cell).unwrap();
        let arcs = logic
            .arcs
            .iter()
            .map(|arc| {
                let timing = kit_cell
                    .timing
                    .iter()
                    .find(|timing| timing.related_pin == arc.pin && timing.timing_sense == arc.sense.liberty())
                    .expect("a kit timing group of the arc");
                let side_states = arc
                    .side_states
                    .iter()
                    .enumerate()
                    .map(|(index, side)| {
                        let scale = 1.0 + 0.001 * (index + 1) as f64;
                        let tables = DelayTables::from_fn(|kind| {
                            let mut table = timing.tables.get(kind).clone().expect("a kit table of the arc");
                            table.values.iter_mut().flatten().for_each(|value| *value *= scale);
                            table
                        });
                        SideTables { when: side.when.clone(), values: side.values.clone(), tables }
                    })
                    .collect();
                ArcTables { pin: arc.pin.clone(), sense: arc.sense, side_states }
            })
            .collect();
        let leakage = (0..logic.state_count())
            .map(|state| LeakageState {
                state,
                when: logic.when(state),
                currents: BTreeMap::from([("VPWR".to_string(), 1e-12 * (state + 1) as f64)]),
                power: 1.8e-3 * (state + 1) as f64,
            })
            .collect();
        let pins = logic
            .inputs
            .iter()
            .enumerate()
            .map(|(index, pin)| {
                let (rise, fall) = (0.0024 + 0.0001 * index as f64, 0.0022 + 0.0001 * index as f64);
                PinCapacitance { pin: pin.clone(), rise, fall, capacitance: (rise + fall) / 2.0 }
            })
            .collect();
        Base {
            cell: logic.cell.clone(),
            index_1: kit_cell.index_1.clone(),
            index_2: kit_cell.index_2.clone(),
            arcs,
            leakage,
            pins,
            arc_decks: 0,
            capped: Vec::new(),
        }
    }

    /// writes a result under the stamp of the present inputs, as the base stage does
    pub fn write(project: &Project, base: &Base) {
        let stamp = project.stamp(&inputs(project, &base.cell)).unwrap();
        project.write_result(&project.base_path(&base.cell), stamp, base).unwrap();
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_midpoint_just_past_the_tolerance_is_added() {
        let low = vec![[1.0, 1.0, 1.0, 1.0]];
        let high = vec![[3.0, 3.0, 3.0, 3.0]];
        let inside = vec![[2.0 * 1.0199, 2.0, 2.0, 2.0]];
        let outside = vec![[2.0, 2.0, 2.0 * 1.0205, 2.0]];
        let tolerance = (5.0, 2.0);
        let errors =
            vec![(departure(&inside, &low, &high, tolerance), 0.5), (departure(&outside, &low, &high, tolerance), 1.5)];
        assert_eq!(pick(errors, 0.4, 12), vec![1.5]);
    }

    // 2% of 5% or 2 ps is 0.8 ps, which a delay near zero must miss its line by before a point is added
    #[test]
    fn a_midpoint_near_zero_is_added_just_past_its_share_of_the_picosecond_floor() {
        let (low, high) = (vec![[-0.002, 1.0, 1.0, 1.0]], vec![[0.002, 1.0, 1.0, 1.0]]);
        let inside = vec![[0.00079, 1.0, 1.0, 1.0]];
        let outside = vec![[-0.00081, 1.0, 1.0, 1.0]];
        let errors = vec![
            (departure(&inside, &low, &high, (5.0, 2.0)), 0.5),
            (departure(&outside, &low, &high, (5.0, 2.0)), 1.5),
        ];
        assert!(errors.iter().all(|((relative, _), _)| *relative >= 1.0));
        assert_eq!(pick(errors, 0.4, 12), vec![1.5]);
    }

    #[test]
    fn candidates_are_ranked_by_the_arc_tolerance_in_either_order() {
        // 20 ps on 420 ps outranks 0.9 ps on -0.4 ps, though the second is the larger share of its value
        let large =
            (departure(&[[0.42, 1.0, 1.0, 1.0]], &[[0.38, 1.0, 1.0, 1.0]], &[[0.42, 1.0, 1.0, 1.0]], (5.0, 2.0)), 1.0);
        let small = (
            departure(&[[-0.0004, 1.0, 1.0, 1.0]], &[[-0.003, 1.0, 1.0, 1.0]], &[[0.0004, 1.0, 1.0, 1.0]], (5.0, 2.0)),
            2.0,
        );
        assert!(small.0 .0 > large.0 .0 && small.0 .1 > 0.4);
        assert_eq!(pick(vec![large, small], 0.4, 1), vec![1.0]);
        assert_eq!(pick(vec![small, large], 0.4, 1), vec![1.0]);
        assert_eq!(pick(vec![small, large], 0.4, 2), vec![1.0, 2.0]);
        assert!(pick(vec![large], 0.4, 0).is_empty());
    }

    #[test]
    fn a_departure_just_past_the_threshold_is_left_at_the_cap() {
        let errors = vec![((0.0199, 0.399), 0.5), ((0.0201, 0.401), 1.5)];
        let left = left_over("index_1", errors, 0.4);
        assert_eq!(left.len(), 1);
        assert_eq!((left[0].index.as_str(), left[0].midpoint), ("index_1", 1.5));
        assert!((left[0].departure_pct - 2.01).abs() < 1e-9 && left[0].arc_share == 0.401);
        assert!(left_over("index_2", vec![], 0.4).is_empty());
    }

    #[test]
    fn a_zero_value_at_a_midpoint_departs_by_its_distance_from_the_line() {
        let point = vec![[0.0, 1.0, 1.0, 1.0]];
        let (relative, scaled) = departure(&point, &[[-0.0009, 1.0, 1.0, 1.0]], &[[0.0027, 1.0, 1.0, 1.0]], (5.0, 2.0));
        assert!(relative.is_infinite());
        assert!((scaled - 0.45).abs() < 1e-9, "{scaled}");
    }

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

    #[test]
    fn midpoints_halve_each_interval() {
        assert_eq!(midpoints(&[0.0, 1.0, 3.0]), vec![0.5, 2.0]);
    }

    #[test]
    fn a_base_result_of_another_netlist_section_or_limit_is_refused() {
        let cell = "sky130_fd_sc_hd__nand2_1";
        let (_folder, mut project) = crate::plumbing::testing::project(&[cell]);
        let kit = crate::stages::kit::run(&project).unwrap();
        let (logic, _) = logic::run(&project, &kit, cell).unwrap();
        let base = testing::whole(&kit, &logic);
        testing::write(&project, &base);
        assert_eq!(load(&project, &kit, cell).unwrap().2, base);
        let rerun = format!("; run `vubias base {cell}`");

        // a configuration section, both ways
        project.config.base.refine_pct = 2.5;
        let error = load(&project, &kit, cell).unwrap_err().to_string();
        assert!(
            error.contains("base.refine_pct = 2.0 where the configuration now gives 2.5") && error.ends_with(&rerun),
            "{error}"
        );
        project.config.base.refine_pct = 2.0;
        load(&project, &kit, cell).unwrap();

        // a limit of the specification
        project.limits.arc_error_ps = 3.0;
        let error = load(&project, &kit, cell).unwrap_err().to_string();
        assert!(error.contains("limit arc_error_ps 2, which is now 3") && error.ends_with(&rerun), "{error}");
        project.limits.arc_error_ps = 2.0;

        // a netlist edited and its logic made again
        let path = project.netlist_path(cell);
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, format!("{text}* edited\n")).unwrap();
        let error = load(&project, &kit, cell).unwrap_err().to_string();
        assert!(error.ends_with(&format!("run `vubias logic {cell}`")), "{error}");
        logic::run(&project, &kit, cell).unwrap();
        let error = load(&project, &kit, cell).unwrap_err().to_string();
        assert!(
            error.contains(&format!("made from another tests/cases/{cell}.spice")) && error.ends_with(&rerun),
            "{error}"
        );
    }

    mod whole_results {
        use super::super::*;
        use crate::stages::testing::{cell as fixture_of, Cell as Fixture};

        const CELL: &str = "sky130_fd_sc_hd__nand2_1";

        fn fixture() -> Fixture {
            fixture_of(CELL)
        }

        fn refusal(base: &Base, logic: &Logic) -> String {
            format!("{:#}", base.check(logic).expect_err("a damaged result passes its check"))
        }

        fn side<'a>(base: &'a mut Base, pin: &str) -> &'a mut SideTables {
            let arc = base.arcs.iter_mut().find(|arc| arc.pin == pin).unwrap();
            &mut arc.side_states[0]
        }

        #[test]
        fn a_departure_left_at_the_cap_must_name_an_index_and_a_figure() {
            let fixture = fixture();
            let mut base = testing::whole(&fixture.kit, &fixture.logic);
            base.capped =
                vec![Capped { index: "index_1".into(), midpoint: 1.2877, departure_pct: 2.4, arc_share: 0.48 }];
            base.check(&fixture.logic).unwrap();
            base.capped[0].index = "index_3".into();
            assert!(refusal(&base, &fixture.logic).contains("is not a midpoint of an index"));
            base.capped[0].index = "index_2".into();
            base.capped[0].arc_share = f64::NAN;
            assert!(refusal(&base, &fixture.logic).contains("is not a midpoint of an index"));
        }

        #[test]
        fn a_whole_result_passes_its_check() {
            let fixture = fixture();
            let base = testing::whole(&fixture.kit, &fixture.logic);
            assert_eq!((base.leakage.len(), base.arcs.len(), base.pins.len()), (4, 2, 2));
            let values: Vec<f64> = base
                .arcs
                .iter()
                .flat_map(|arc| &arc.side_states)
                .flat_map(|side| side.tables.iter().flat_map(|(_, table)| table.values.concat()))
                .collect();
            let mut distinct = values.clone();
            distinct.sort_by(f64::total_cmp);
            distinct.dedup();
            assert!(distinct.len() * 10 > values.len() * 9, "{} distinct of {}", distinct.len(), values.len());
            base.check(&fixture.logic).unwrap();
            assert!((base.mean_leakage().unwrap() - 4.5e-3).abs() < 1e-12);
        }

        #[test]
        fn a_missing_or_repeated_leakage_state_is_refused() {
            let fixture = fixture();
            let whole = testing::whole(&fixture.kit, &fixture.logic);
            let of = format!("in the base result of {CELL}");

            let mut base = whole.clone();
            base.leakage.retain(|state| state.when != "A&B");
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains(&format!("the leakage of state A&B {of} is missing")), "{error}");

            let mut base = whole.clone();
            base.leakage.push(whole.leakage[0].clone());
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains(&format!("the leakage of state !A&!B {of} is given 2 times")), "{error}");

            let mut base = whole.clone();
            base.leakage[2].when = "A&B".into();
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains(&format!("state 2 of {CELL} is !A&B, where its base result gives A&B")), "{error}");

            let mut base = whole.clone();
            let mut extra = whole.leakage[3].clone();
            extra.state = 4;
            base.leakage.push(extra);
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains("the leakage of state 4 (A&B)") && error.contains("past the 4 states"), "{error}");

            for power in [0.0, -1e-3, f64::NAN, f64::INFINITY] {
                let mut base = whole.clone();
                base.leakage[1].power = power;
                let error = refusal(&base, &fixture.logic);
                assert!(error.contains(&format!("the leakage of state A&!B {of} is {power} nW")), "{error}");
            }

            let mut base = whole.clone();
            base.leakage[1].currents.insert("VPB".into(), f64::NAN);
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains("the current of VPB in state A&!B"), "{error}");

            let mut base = whole.clone();
            base.leakage.clear();
            assert!(refusal(&base, &fixture.logic).contains("the leakage of state !A&!B"));
            let error = base.mean_leakage().unwrap_err().to_string();
            assert!(error.contains(&format!("the base result of {CELL} has no leakage state")), "{error}");
        }

        #[test]
        fn a_missing_repeated_or_extra_arc_or_side_state_is_refused() {
            let fixture = fixture();
            let whole = testing::whole(&fixture.kit, &fixture.logic);
            let of = format!("in the base result of {CELL}");

            let mut base = whole.clone();
            base.arcs.retain(|arc| arc.pin != "B");
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains(&format!("arc B negative_unate {of} is missing")), "{error}");

            let mut base = whole.clone();
            base.arcs.push(whole.arcs[0].clone());
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains(&format!("arc A negative_unate {of} is given 2 times")), "{error}");

            let mut base = whole.clone();
            let mut extra = whole.arcs[0].clone();
            extra.sense = Sense::PositiveUnate;
            base.arcs.push(extra);
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains("an arc A positive_unate that its logic does not have"), "{error}");

            let mut base = whole.clone();
            base.arcs[1].side_states.clear();
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains(&format!("side state A of arc B negative_unate {of} is missing")), "{error}");

            let mut base = whole.clone();
            let repeated = base.arcs[1].side_states[0].clone();
            base.arcs[1].side_states.push(repeated);
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains(&format!("side state A of arc B negative_unate {of} is given 2 times")), "{error}");

            let mut base = whole.clone();
            let mut extra = base.arcs[1].side_states[0].clone();
            extra.when = "!A".into();
            extra.values.insert("A".into(), false);
            base.arcs[1].side_states.push(extra);
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains("has a side state !A that its logic does not have"), "{error}");

            let mut base = whole.clone();
            side(&mut base, "B").values.insert("A".into(), false);
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains("other input values than its logic"), "{error}");
        }

        #[test]
        fn a_table_off_the_grid_or_not_finite_is_refused() {
            let fixture = fixture();
            let whole = testing::whole(&fixture.kit, &fixture.logic);
            let (rows, columns) = (whole.index_1.len(), whole.index_2.len());
            let name = format!("of side state B of arc A negative_unate in the base result of {CELL}");

            let mut base = whole.clone();
            side(&mut base, "A").tables.cell_fall.values.pop();
            let error = refusal(&base, &fixture.logic);
            assert!(
                error.contains(&format!("cell_fall {name}")) && error.contains(&format!("holds {} rows", rows - 1))
            );

            let mut base = whole.clone();
            side(&mut base, "A").tables.rise_transition.values[1].push(0.5);
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains(&format!("rise_transition {name}")) && error.contains(&format!("{}", columns + 1)));

            let mut base = whole.clone();
            let table = &mut side(&mut base, "A").tables.cell_rise;
            table.index_1.pop();
            table.values.pop();
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains(&format!("cell_rise {name}: its grid is {} by {columns}", rows - 1)), "{error}");

            for value in [f64::NAN, f64::NEG_INFINITY] {
                let mut base = whole.clone();
                side(&mut base, "A").tables.fall_transition.values[0][0] = value;
                let error = refusal(&base, &fixture.logic);
                assert!(error.contains(&format!("fall_transition {name}: it holds the value {value}")), "{error}");
            }

            // the grid of the result itself
            let mut base = whole.clone();
            base.index_2.truncate(1);
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains("index_2 in the base result") && error.contains("two or more points"), "{error}");
            let mut base = whole.clone();
            base.index_1.swap(0, 1);
            assert!(refusal(&base, &fixture.logic).contains("index_1 in the base result"));
        }

        #[test]
        fn a_missing_repeated_or_extra_pin_capacitance_is_refused() {
            let fixture = fixture();
            let whole = testing::whole(&fixture.kit, &fixture.logic);
            let of = format!("in the base result of {CELL}");

            let mut base = whole.clone();
            base.pins.retain(|pin| pin.pin != "B");
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains(&format!("the capacitance of input B {of} is missing")), "{error}");

            let mut base = whole.clone();
            base.pins.push(whole.pins[0].clone());
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains(&format!("the capacitance of input A {of} is given 2 times")), "{error}");

            let mut base = whole.clone();
            let mut extra = whole.pins[0].clone();
            extra.pin = "Y".into();
            base.pins.push(extra);
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains("a capacitance of Y, which is not an input"), "{error}");

            let mut base = whole.clone();
            base.pins[1].fall = 0.0;
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains(&format!("the capacitance of input B {of} is ")), "{error}");
            assert!(error.contains(" pF rising and 0 pF falling"), "{error}");
        }

        #[test]
        fn a_result_of_another_cell_is_refused() {
            let fixture = fixture();
            let mut base = testing::whole(&fixture.kit, &fixture.logic);
            base.cell = "sky130_fd_sc_hd__nand2_2".into();
            let error = refusal(&base, &fixture.logic);
            assert!(error.contains(&format!("the base result of sky130_fd_sc_hd__nand2_2 was given for {CELL}")));
        }

        #[test]
        fn a_stamped_result_missing_a_state_is_refused_on_loading() {
            let fixture = fixture();
            let mut base = testing::whole(&fixture.kit, &fixture.logic);
            testing::write(&fixture.project, &base);
            load(&fixture.project, &fixture.kit, CELL).unwrap();

            base.leakage.remove(3);
            testing::write(&fixture.project, &base);
            let error = format!("{:#}", load(&fixture.project, &fixture.kit, CELL).unwrap_err());
            let expected = format!(
                "build/base/{CELL}.json does not match the logic of {CELL}; run `vubias base {CELL}`: the leakage of state A&B in the base result of {CELL} is missing"
            );
            assert_eq!(error, expected);
        }
    }

    mod second_simulation {
        use super::super::*;
        use super::point;
        use crate::stages::testing::{cell as fixture_of, gmin_move, Cell as Fixture, GMIN_MOVE};

        const CELL: &str = "sky130_fd_sc_hd__a21oi_1";

        // oxide capacitance, epsrox 3.9 over the toxe 4.148 nm of the nfet_01v8 tt models, in fF/um^2; the
        // pfet_01v8_hvt bins give 4.23 nm, about 2% less, which the window below holds
        const OXIDE: f64 = 3.9 * 8.854e-3 / 4.148e-3;

        impl Fixture {
            fn characteriser<'a>(&'a self, settings: &'a BaseConfig, runner: &'a Runner) -> Characteriser<'a> {
                Characteriser::new(
                    settings,
                    self.project.config.spice.gmin,
                    &self.project.limits,
                    &self.kit,
                    &self.logic,
                    &self.netlist,
                    runner,
                )
                .unwrap()
            }

            fn runner(&self) -> Runner {
                Runner::new(&self.project.build(), 2).unwrap()
            }
        }

        fn fixture() -> Fixture {
            fixture_of(CELL)
        }

        #[test]
        fn the_leakage_deck_renders_as_the_committed_text() {
            let fixture = fixture();
            let deck =
                LeakageDeck::new(&fixture.kit, &fixture.logic, &fixture.netlist, fixture.project.config.spice.gmin)
                    .unwrap();
            let states: Vec<usize> = (0..fixture.logic.state_count()).collect();
            let (job, _) = deck.states(&states).unwrap();
            let text = std::fs::read_to_string(format!("tests/cases/{CELL}.leakage.sp")).unwrap();
            let (first, expected) = text.split_once('\n').unwrap();
            assert!(first.starts_with("* generated by"), "{first}");
            let expected = expected.replace("{PDK_ROOT}", &fixture.project.pdk_root().unwrap().display().to_string());
            assert_eq!(job.deck, expected);
            assert_eq!(job.retry, expected);
            assert_eq!(job.name, format!("{CELL}_leakage_0_1_2_3_4_5_6_7"));
        }

        #[test]
        fn a_leakage_state_equals_its_single_copy_deck() {
            let fixture = fixture();
            let runner = fixture.runner();
            let characteriser = fixture.characteriser(&fixture.project.config.base, &runner);
            let states: Vec<usize> = (0..fixture.logic.state_count()).collect();
            let every = characteriser.leakage(&states).unwrap();
            let single = characteriser.leakage(&[7]).unwrap();
            assert_eq!(single[0].when, "A1&A2&B1");
            let relative = (every[7].power - single[0].power).abs() / single[0].power;
            assert!(relative < 1e-3, "{} nW against {} nW", every[7].power, single[0].power);
            assert!(single[0].power > 0.0);
        }

        // ngspice converges node voltages to reltol times their size, and the pfet nodes sit near 1.8 V above
        // ground, so the leakage of every state must not move when reltol is tightened from 1e-3 to 1e-6
        #[test]
        fn every_leakage_state_is_converged_in_reltol() {
            let fixture = fixture();
            let runner = fixture.runner();
            let deck = LeakageDeck::new(&fixture.kit, &fixture.logic, &fixture.netlist, 1e-18).unwrap();
            let states: Vec<usize> = (0..fixture.logic.state_count()).collect();
            let (job, copies) = deck.states(&states).unwrap();
            let option = ".option gmin=1e-18 noopiter\n";
            assert!(job.deck.contains(option));
            let mut tight = job.clone();
            tight.name = format!("{}_reltol", job.name);
            tight.deck = job.deck.replace(option, ".option gmin=1e-18 noopiter reltol=1e-6\n");
            tight.retry = tight.deck.clone();
            let measured = runner.run(&[job.clone(), tight.clone()], "reltol", &Tally::default()).unwrap();
            let default = deck.read(&job, &measured[0], &copies).unwrap();
            let converged = deck.read(&tight, &measured[1], &copies).unwrap();
            for (one, other) in default.iter().zip(&converged) {
                let relative = (one.power - other.power).abs() / other.power;
                assert!(relative < 1e-3, "{}: {} nW at reltol 1e-3, {} nW at 1e-6", one.when, one.power, other.power);
            }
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
            let runner = fixture.runner();
            let mut characteriser = fixture.characteriser(&fixture.project.config.base, &runner);
            let kit_cell = &fixture.kit.cells["sky130_fd_sc_hd__nand3_2"];
            let slew = *kit_cell.index_1.last().unwrap();
            let loads = bands(&kit_cell.index_2, characteriser.last_load, 5).remove(0);
            let (gmin, step, vdd) = (characteriser.gmin, characteriser.max_step(None), characteriser.vdd);
            let (share, at) = gmin_move(
                &runner,
                gmin,
                |gmin| {
                    characteriser.gmin = gmin;
                    characteriser.arc_deck(slew, &loads, step).unwrap()
                },
                own_size_or_supply(vdd),
            );
            assert!(share <= GMIN_MOVE, "{at}");
        }

        #[test]
        fn a_pin_capacitance_deck_is_converged_in_gmin() {
            let fixture = fixture_of("sky130_fd_sc_hd__nand3_2");
            let runner = fixture.runner();
            let mut characteriser = fixture.characteriser(&fixture.project.config.base, &runner);
            let kit_cell = &fixture.kit.cells["sky130_fd_sc_hd__nand3_2"];
            let (slew, load) = (kit_cell.index_1[kit_cell.index_1.len() / 2], kit_cell.index_2[0]);
            let (gmin, step, vdd) = (characteriser.gmin, characteriser.max_step(None), characteriser.vdd);
            let (share, at) = gmin_move(
                &runner,
                gmin,
                |gmin| {
                    characteriser.gmin = gmin;
                    characteriser.capacitance_job(slew, load, step).unwrap()
                },
                own_size_or_supply(vdd),
            );
            assert!(share <= GMIN_MOVE, "{at}");
        }

        // a source current is taken against the current that its copy draws in all, since the input sources
        // and a body at its own source's potential carry nothing but round-off
        #[test]
        fn a_leakage_deck_is_converged_in_gmin() {
            let fixture = fixture();
            let runner = fixture.runner();
            let states: Vec<usize> = (0..fixture.logic.state_count()).collect();
            let gmin = fixture.project.config.spice.gmin;
            let deck = LeakageDeck::new(&fixture.kit, &fixture.logic, &fixture.netlist, gmin).unwrap();
            let copies = deck.states(&states).unwrap().1;
            let (share, at) = gmin_move(
                &runner,
                gmin,
                |gmin| {
                    let deck = LeakageDeck::new(&fixture.kit, &fixture.logic, &fixture.netlist, gmin).unwrap();
                    deck.states(&states).unwrap().0
                },
                |name, measures| deck.drawn(&copies, name, measures),
            );
            assert!(share <= GMIN_MOVE, "{at}");
        }

        // the sign-off takes leakage at gmin 1e-15, which adds about 4 fA to this 11 fA state; the VPWR
        // current moves by about 0.02 fA with reltol or gmin alike, which is round-off, hence 2% here
        #[test]
        fn the_smallest_leakage_state_is_converged_in_gmin() {
            let fixture = fixture_of("sky130_fd_sc_hd__nand3_2");
            let runner = fixture.runner();
            let mut characteriser = fixture.characteriser(&fixture.project.config.base, &runner);
            let configured = characteriser.leakage(&[0]).unwrap();
            characteriser.gmin /= 100.0;
            let lower = characteriser.leakage(&[0]).unwrap();
            assert_eq!(configured[0].when, "!A&!B&!C");
            let relative = (configured[0].power - lower[0].power).abs() / lower[0].power;
            assert!(
                relative < 0.02,
                "{} nW at gmin {:e}, {} nW at a hundredth of it",
                configured[0].power,
                fixture.project.config.spice.gmin,
                lower[0].power
            );
        }

        // with the cap at the kit's own grid nothing can be added, so every departing midpoint is left
        #[test]
        fn a_full_index_names_its_departing_midpoints() {
            let fixture = fixture();
            let runner = fixture.runner();
            let kit_cell = &fixture.kit.cells[CELL];
            let mut settings = fixture.project.config.base.clone();
            settings.max_index_points = kit_cell.index_1.len().max(kit_cell.index_2.len());
            let mut characteriser = fixture.characteriser(&settings, &runner);
            let probe = probe_of(&fixture, &characteriser, "B1", Some("A1&!A2"));
            characteriser.probes = vec![characteriser.probes[probe]];
            let refined = characteriser.refine(&kit_cell.index_1, &kit_cell.index_2).unwrap();
            assert_eq!((&refined.slews, &refined.loads), (&kit_cell.index_1, &kit_cell.index_2));
            assert!(!refined.capped.is_empty());
            let (slew_middles, load_middles) = (midpoints(&kit_cell.index_1), midpoints(&kit_cell.index_2));
            for left in &refined.capped {
                let middles = if left.index == "index_1" { &slew_middles } else { &load_middles };
                assert!(middles.contains(&left.midpoint), "{left:?}");
                assert!(left.arc_share > settings.refine_pct / fixture.project.limits.arc_error_pct, "{left:?}");
            }
            assert!(refined.capped.windows(2).all(|pair| pair[0].arc_share >= pair[1].arc_share));
        }

        // C falling with A and B high at 1369 ps and 0.82 fF, in the last slew interval, read 83.02 ps in a
        // table at the default gmin and 88.49 ps in ngspice; the second point lies in the last interval of
        // both indices
        #[test]
        fn points_between_the_grid_agree_with_single_copy_decks() {
            const NAND3: &str = "sky130_fd_sc_hd__nand3_2";
            let fixture = fixture_of(NAND3);
            let runner = Runner::new(&fixture.project.build(), 4).unwrap();
            let characteriser = fixture.characteriser(&fixture.project.config.base, &runner);
            let kit_cell = &fixture.kit.cells[NAND3];
            let refined = characteriser.refine(&kit_cell.index_1, &kit_cell.index_2).unwrap();
            assert!(refined.capped.is_empty(), "{:?}", refined.capped);
            let arcs = characteriser.tables(&refined.slews, &refined.loads, &refined.store);
            let (slews, loads) = (&refined.slews, &refined.loads);
            let last = |index: &[f64]| (index[index.len() - 2] + index[index.len() - 1]) / 2.0;
            let (pct, ps) = characteriser.arc_tolerance;

            for (slew, load) in [(1.369, 0.00082), (last(slews), last(loads))] {
                for (index, &probe) in characteriser.probes.iter().enumerate() {
                    let arc = &fixture.logic.arcs[probe.arc];
                    let tables = &arcs[probe.arc].side_states[probe.side].tables;
                    let mut single = fixture.characteriser(&fixture.project.config.base, &runner);
                    single.probes = vec![probe];
                    let alone = points(&single, &runner, slew, &[load], characteriser.max_step(None) / 4.0)[0][0];
                    for kind in TableKind::ALL {
                        let (table, spice) = (tables.get(kind).at(slew, load), alone[kind.index()]);
                        let bound = (pct / 100.0 * spice.abs()).max(ps * 1e-3);
                        assert!(
                            (table - spice).abs() <= bound,
                            "{} of {} in side state {} at {slew} ns and {load} pF: {table} ns in the table, {spice} ns \
                             alone (probe {index})",
                            kind.name(),
                            arc.pin,
                            arc.side_states[probe.side].when
                        );
                    }
                }
            }
        }

        /// runs one arc deck and reads its points
        fn points(
            characteriser: &Characteriser,
            runner: &Runner,
            slew: f64,
            loads: &[f64],
            step: f64,
        ) -> Vec<Vec<Point>> {
            let job = characteriser.arc_deck(slew, loads, step).unwrap();
            let measured = runner.run(std::slice::from_ref(&job), "deck", &Tally::default()).unwrap();
            characteriser.arc_points(&job, &measured[0], loads).unwrap()
        }

        /// the probe of an arc pin, and of a side state where given
        fn probe_of(fixture: &Fixture, characteriser: &Characteriser, pin: &str, when: Option<&str>) -> usize {
            characteriser
                .probes
                .iter()
                .position(|probe| {
                    let arc = &fixture.logic.arcs[probe.arc];
                    arc.pin == pin && when.is_none_or(|when| arc.side_states[probe.side].when == when)
                })
                .unwrap()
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
            let runner = fixture.runner();
            let characteriser = fixture.characteriser(&fixture.project.config.base, &runner);
            let first = points(&characteriser, &runner, slew, loads, characteriser.max_step(None));
            let step = characteriser.max_step(Some(fastest(first.iter().flatten())));
            let every = points(&characteriser, &runner, slew, loads, step);

            let mut single = fixture.characteriser(&fixture.project.config.base, &runner);
            let probe = probe_of(fixture, &characteriser, pin, when);
            single.probes = vec![characteriser.probes[probe]];
            let alone = points(&single, &runner, slew, &[loads[column]], step / 4.0);
            (every[probe][column], alone[0][0])
        }

        /// the former deck of a slew: every load, a settle window of three ramps more, to that of the largest
        /// load, and a step of 1% of the input ramp held between 2 and 5 ps
        fn former(characteriser: &Characteriser, slew: f64, loads: &[f64]) -> Job {
            let step = (characteriser.ramp(slew) * 0.01).clamp(2e-12, 5e-12);
            let mut job = characteriser.arc_deck(slew, loads, step).unwrap();
            let largest = loads.iter().cloned().fold(0.0, f64::max);
            let now = characteriser.timeline(slew, largest);
            let settle = characteriser.settle(largest) + 3.0 * characteriser.ramp(slew);
            let end = now.start + characteriser.ramp(slew) + settle;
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
            let runner = Runner::new(&fixture.project.build(), 8).unwrap();
            let mut characteriser = fixture.characteriser(&fixture.project.config.base, &runner);
            let probe = probe_of(&fixture, &characteriser, "B1", Some("A1&!A2"));
            characteriser.probes = vec![characteriser.probes[probe]];
            let kit_cell = &fixture.kit.cells[CELL];
            let (slews, loads) = (&kit_cell.index_1, &kit_cell.index_2);

            let jobs: Vec<Job> = slews.iter().map(|&slew| former(&characteriser, slew, loads)).collect();
            let measured = runner.run(&jobs, "one deck per slew", &Tally::default()).unwrap();

            let mut store = Store::new();
            let mut decks = 0;
            for &slew in slews {
                characteriser.simulate(&[(slew, loads.clone())], &mut store, &mut decks).unwrap();
            }
            assert!(decks > slews.len(), "{decks} decks");

            let mut worst = (0.0, String::new());
            for ((job, measures), &slew) in jobs.iter().zip(&measured).zip(slews) {
                let old = characteriser.arc_points(job, measures, loads).unwrap();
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
            let runner = fixture.runner();
            let mut characteriser = fixture.characteriser(&fixture.project.config.base, &runner);
            let probe = probe_of(&fixture, &characteriser, "B1", Some("A1&!A2"));
            characteriser.probes = vec![characteriser.probes[probe]];
            let kit_cell = &fixture.kit.cells[CELL];
            let (slews, load) = (&kit_cell.index_1, kit_cell.index_2[0]);

            let mut store = Store::new();
            store.insert((key(slews[0]), key(load)), vec![point(1.0, 1.0)]);
            let mut decks = 0;
            characteriser.simulate(&[(slews[1], vec![load])], &mut store, &mut decks).unwrap();
            assert_eq!(decks, 2);

            // the kept points are those of a deck at the step of their own transitions
            let stored = store[&(key(slews[1]), key(load))][0];
            let step = characteriser.max_step(Some(fastest([&stored])));
            assert!(step < 5e-12, "{step}");
            let direct = points(&characteriser, &runner, slews[1], &[load], step);
            assert_eq!(direct[0][0], stored);
        }

        #[test]
        fn decks_stop_at_the_settle_time_of_their_own_largest_load() {
            let fixture = fixture();
            let runner = fixture.runner();
            let characteriser = fixture.characteriser(&fixture.project.config.base, &runner);
            let kit_cell = &fixture.kit.cells[CELL];
            let slew = kit_cell.index_1[2];
            let split = bands(&kit_cell.index_2, characteriser.last_load, 5);
            assert!(split.len() >= 3, "{split:?}");

            let mut stops = Vec::new();
            for loads in &split {
                let job = characteriser.arc_deck(slew, loads, 2e-12).unwrap();
                let tran = job.deck.lines().find(|line| line.starts_with("tran ")).unwrap();
                let largest = loads.iter().cloned().fold(0.0, f64::max);
                let stop = seconds(characteriser.timeline(slew, largest).stop);
                assert_eq!(tran, format!("tran {} {stop} 0 {}", seconds(2e-12), seconds(2e-12)));
                stops.push(characteriser.timeline(slew, largest).stop);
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
            // B1 rising at 1.5 ns: the output falls through half supply before the input gets there
            assert!(alone[1] < 0.0, "{}", alone[1]);
        }

        #[test]
        fn a_pin_capacitance_agrees_with_the_gate_area() {
            let fixture = fixture();
            let runner = fixture.runner();
            let characteriser = fixture.characteriser(&fixture.project.config.base, &runner);
            let kit_cell = &fixture.kit.cells[CELL];
            let (slew, load) = (kit_cell.index_1[kit_cell.index_1.len() / 2], kit_cell.index_2[0]);
            let mut store = Store::new();
            characteriser.simulate(&[(slew, vec![load])], &mut store, &mut 0).unwrap();
            let pins = characteriser.capacitance(&kit_cell.index_1, &kit_cell.index_2, &store).unwrap();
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
