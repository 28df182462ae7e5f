use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::config::BaseConfig;
use crate::cost::{self, Clock};
use crate::decks::arc::{key, ArcBench, ArcTables, PinCapacitance, Point, Store};
use crate::decks::leakage::{LeakageDeck, LeakageState};
use crate::liberty::table::Table;
use crate::plumbing::{exactly_one, Input, Limits, Project};
use crate::spice::netlist::Netlist;
use crate::spice::runner::{Runner, Tally};
use crate::stages::kit::{Kit, KitCell};
use crate::stages::logic::{self, Logic};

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
        check_grid(&self.index_1, &self.index_2, &of)?;
        for left in &self.capped {
            if !(["index_1", "index_2"].contains(&left.index.as_str())
                && left.midpoint.is_finite()
                && !left.departure_pct.is_nan()
                && left.arc_share.is_finite())
            {
                bail!("a departure left at the cap {of} is not a midpoint of an index: {left:?}");
            }
        }
        check_leakage(&self.leakage, logic, "base result")?;
        check_arcs(&self.arcs, logic, (&self.index_1, &self.index_2), "base result")?;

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
}

/// both indices increasing, finite and two points or more
pub fn check_grid(index_1: &[f64], index_2: &[f64], of: &str) -> Result<()> {
    for (name, index) in [("index_1", index_1), ("index_2", index_2)] {
        let increasing = index.windows(2).all(|pair| pair[0] < pair[1]);
        if index.len() < 2 || !increasing || !index.iter().all(|value| value.is_finite()) {
            bail!("{name} {of} is not an increasing list of two or more points: {index:?}");
        }
    }
    Ok(())
}

/// every state of the logic exactly once, at a positive power and finite currents; `kind` names the result
/// in messages, as "the {kind} of CELL"
pub fn check_leakage(leakage: &[LeakageState], logic: &Logic, kind: &str) -> Result<()> {
    let cell = &logic.cell;
    let of = format!("in the {kind} of {cell}");
    let count = logic.state_count();
    for state in 0..count {
        let when = logic.when(state);
        let found =
            exactly_one(leakage, |leakage| leakage.state == state, || format!("the leakage of state {when} {of}"))?;
        if found.when != when {
            bail!("state {state} of {cell} is {when}, where its {kind} gives {}", found.when);
        }
        if !(found.power.is_finite() && found.power > 0.0) {
            bail!("the leakage of state {when} {of} is {} nW", found.power);
        }
        if let Some((source, current)) = found.currents.iter().find(|(_, current)| !current.is_finite()) {
            bail!("the current of {source} in state {when} {of} is {current} A");
        }
    }
    if let Some(extra) = leakage.iter().find(|leakage| leakage.state >= count) {
        bail!("the leakage of state {} ({}) {of} is past the {count} states of its logic", extra.state, extra.when);
    }
    Ok(())
}

/// every arc and side state of the logic exactly once, each table on `grid` with finite values
pub fn check_arcs(arcs: &[ArcTables], logic: &Logic, grid: (&[f64], &[f64]), kind: &str) -> Result<()> {
    let cell = &logic.cell;
    let of = format!("in the {kind} of {cell}");
    for arc in &logic.arcs {
        let name = format!("arc {} {}", arc.pin, arc.sense.liberty());
        let tables =
            exactly_one(arcs, |tables| tables.pin == arc.pin && tables.sense == arc.sense, || format!("{name} {of}"))?;
        for side in &arc.side_states {
            let found = exactly_one(
                &tables.side_states,
                |found| found.when == side.when,
                || format!("side state {} of {name} {of}", side.when),
            )?;
            if found.values != side.values {
                bail!("side state {} of {name} {of} holds other input values than its logic", side.when);
            }
            for (table_kind, table) in found.tables.iter() {
                check_table(table, grid)
                    .with_context(|| format!("{} of side state {} of {name} {of}", table_kind.name(), side.when))?;
            }
        }
        if let Some(extra) =
            tables.side_states.iter().find(|found| !arc.side_states.iter().any(|side| side.when == found.when))
        {
            bail!("{name} {of} has a side state {} that its logic does not have", extra.when);
        }
    }
    if let Some(extra) =
        arcs.iter().find(|tables| !logic.arcs.iter().any(|arc| arc.pin == tables.pin && arc.sense == tables.sense))
    {
        bail!("the {kind} of {cell} has an arc {} {} that its logic does not have", extra.pin, extra.sense.liberty());
    }
    Ok(())
}

/// one table on the result's own grid, every value finite
fn check_table(table: &Table, (index_1, index_2): (&[f64], &[f64])) -> Result<()> {
    if table.index_1 != index_1 || table.index_2 != index_2 {
        bail!(
            "its grid is {} by {} points, not the {} by {} of the result",
            table.index_1.len(),
            table.index_2.len(),
            index_1.len(),
            index_2.len()
        );
    }
    let rows = table.values.len();
    let columns: Vec<usize> = table.values.iter().map(Vec::len).collect();
    if rows != index_1.len() || columns.iter().any(|&length| length != index_2.len()) {
        bail!("it holds {rows} rows of {columns:?} values on a {} by {} grid", index_1.len(), index_2.len());
    }
    if let Some(value) = table.values.iter().flatten().find(|value| !value.is_finite()) {
        bail!("it holds the value {value}");
    }
    Ok(())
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
    let tally = Tally::default();
    let config = &project.config;
    let characteriser =
        Characteriser::new(&config.base, config.spice.gmin, &project.limits, kit, logic, netlist, runner, &tally)?;
    let base = characteriser.base(kit.cell(&logic.cell)?)?;
    base.check(logic)?;
    project.write_result(&project.base_path(&logic.cell), stamp, &base)?;
    cost::record(project, "base", Some(&logic.cell), clock, runner.workers(), tally.cost())?;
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

/// the refined grids, every point measured on them and at their midpoints, and what the cap left
struct Refined {
    slews: Vec<f64>,
    loads: Vec<f64>,
    store: Store,
    decks: usize,
    capped: Vec<Capped>,
}

/// the kit grid on the shared benches, refined where ngspice departs from the table
struct Characteriser<'a> {
    settings: &'a BaseConfig,
    logic: &'a Logic,
    bench: ArcBench<'a>,
    leakage: LeakageDeck<'a>,
    runner: &'a Runner,
    tally: &'a Tally,
    /// the specification's arc_error_pct and arc_error_ps
    arc_tolerance: (f64, f64),
}

impl<'a> Characteriser<'a> {
    #[allow(clippy::too_many_arguments)]
    fn new(
        settings: &'a BaseConfig,
        gmin: f64,
        limits: &Limits,
        kit: &'a Kit,
        logic: &'a Logic,
        netlist: &'a Netlist,
        runner: &'a Runner,
        tally: &'a Tally,
    ) -> Result<Self> {
        Ok(Characteriser {
            settings,
            logic,
            bench: ArcBench::new(settings, gmin, kit, logic, netlist, runner, tally)?,
            leakage: LeakageDeck::new(kit, logic, netlist, gmin)?,
            runner,
            tally,
            arc_tolerance: (limits.arc_error_pct, limits.arc_error_ps),
        })
    }

    fn base(&self, kit_cell: &KitCell) -> Result<Base> {
        let Refined { slews: index_1, loads: index_2, store, decks: arc_decks, capped } =
            self.refine(&kit_cell.index_1, &kit_cell.index_2)?;
        let arcs = self.bench.tables(&index_1, &index_2, &store);
        let states: Vec<usize> = (0..self.logic.state_count()).collect();
        let leakage = self.leakage.run(&states, self.runner, self.tally)?;
        let pins = self.bench.capacitance(&kit_cell.index_1, &kit_cell.index_2, &store)?;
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

        self.bench.grid(&slews, &loads, &mut store, &mut decks)?;

        loop {
            let slew_middles = midpoints(&slews);
            let load_middles = midpoints(&loads);
            let mut rows = grid(&slew_middles, &loads);
            rows.extend(grid(&slews, &load_middles));
            self.bench.simulate(&rows, &mut store, &mut decks)?;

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
            self.bench.simulate(&grid(&slews, &loads), &mut store, &mut decks)?;
        }
    }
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

#[cfg(test)]
pub mod testing {
    use std::collections::BTreeMap;

    use super::*;
    use crate::decks::arc::SideTables;
    use crate::liberty::table::DelayTables;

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
        use crate::decks::arc::SideTables;
        use crate::stages::logic::Sense;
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
        use crate::decks::arc::testing::{bench, points, probe_of};
        use crate::liberty::table::TableKind;
        use crate::stages::testing::{cell as fixture_of, Cell as Fixture};

        const CELL: &str = "sky130_fd_sc_hd__a21oi_1";

        impl Fixture {
            fn characteriser<'a>(
                &'a self,
                settings: &'a BaseConfig,
                runner: &'a Runner,
                tally: &'a Tally,
            ) -> Characteriser<'a> {
                let gmin = self.project.config.spice.gmin;
                let (kit, logic, netlist) = (&self.kit, &self.logic, &self.netlist);
                Characteriser::new(settings, gmin, &self.project.limits, kit, logic, netlist, runner, tally).unwrap()
            }
        }

        // with the cap at the kit's own grid nothing can be added, so every departing midpoint is left
        #[test]
        fn a_full_index_names_its_departing_midpoints() {
            let fixture = fixture_of(CELL);
            let (runner, tally) = (fixture.runner(), Tally::default());
            let kit_cell = &fixture.kit.cells[CELL];
            let mut settings = fixture.project.config.base.clone();
            settings.max_index_points = kit_cell.index_1.len().max(kit_cell.index_2.len());
            let mut characteriser = fixture.characteriser(&settings, &runner, &tally);
            let probe = probe_of(&fixture.logic, &characteriser.bench, "B1", Some("A1&!A2"));
            characteriser.bench = bench(&fixture, &runner, &tally).keeping(&[probe]);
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
            let (runner, tally) = (Runner::new(&fixture.project.build(), 4).unwrap(), Tally::default());
            let characteriser = fixture.characteriser(&fixture.project.config.base, &runner, &tally);
            let kit_cell = &fixture.kit.cells[NAND3];
            let refined = characteriser.refine(&kit_cell.index_1, &kit_cell.index_2).unwrap();
            assert!(refined.capped.is_empty(), "{:?}", refined.capped);
            let arcs = characteriser.bench.tables(&refined.slews, &refined.loads, &refined.store);
            let (slews, loads) = (&refined.slews, &refined.loads);
            let last = |index: &[f64]| (index[index.len() - 2] + index[index.len() - 1]) / 2.0;
            let (pct, ps) = characteriser.arc_tolerance;
            let step = characteriser.bench.max_step(None) / 4.0;

            for (slew, load) in [(1.369, 0.00082), (last(slews), last(loads))] {
                for (index, &probe) in characteriser.bench.probes().iter().enumerate() {
                    let arc = &fixture.logic.arcs[probe.arc];
                    let tables = &arcs[probe.arc].side_states[probe.side].tables;
                    let single = bench(&fixture, &runner, &tally).keeping(&[probe]);
                    let alone = points(&single, slew, &[load], step)[0][0];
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
    }
}
