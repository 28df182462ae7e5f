use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cost::{self, Clock};
use crate::decks::arc::ArcTables;
use crate::liberty::table::{Measure, Table, TableKind};
use crate::liberty::{parser, writer, Group, Item, Value};
use crate::plumbing::{write_atomic, Input, Project};
use crate::spice::netlist::Netlist;
use crate::spice::runner::Cost;
use crate::stages::base::{self, Base};
use crate::stages::kit::{self, Kit, KitCell, KitTiming};
use crate::stages::logic::{Logic, Sense};

pub const LIBRARY: &str = "vubias_base";

/// one characterised cell with what the writer needs beside its tables
pub struct Cell {
    pub kit: KitCell,
    pub logic: Logic,
    pub netlist: Netlist,
    pub base: Base,
}

/// what the liberty stage wrote and what it left out, in build/liberty.json
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Library {
    pub name: String,
    pub path: String,
    pub cells: Vec<String>,
    pub left_out: Vec<String>,
}

/// where a written table is compared with the kit's
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Points {
    /// the kit's own grid points, which the refined table keeps
    Kit,
    /// every written point against the kit's table interpolated there, as the sign-off takes it
    Written,
}

/// relative errors of a table against the kit's
pub fn errors(ours: &Table, kit: &Table, points: Points) -> Result<Vec<f64>> {
    kit.check()?;
    let mut errors = Vec::new();
    match points {
        Points::Kit => {
            for (row, slew) in kit.index_1.iter().enumerate() {
                for (column, load) in kit.index_2.iter().enumerate() {
                    let reference = kit.values[row][column];
                    let value = grid_value(ours, *slew, *load)
                        .with_context(|| format!("no point at slew {slew} ns and load {load} pF"))?;
                    errors.push(relative(value, reference, *slew, *load)?);
                }
            }
        }
        Points::Written => {
            for (row, slew) in ours.index_1.iter().enumerate() {
                for (column, load) in ours.index_2.iter().enumerate() {
                    errors.push(relative(ours.values[row][column], kit.at(*slew, *load), *slew, *load)?);
                }
            }
        }
    }
    Ok(errors)
}

/// the error of one point relative to the kit's value there, which must be finite and not zero
fn relative(value: f64, reference: f64, slew: f64, load: f64) -> Result<f64> {
    let error = (value - reference).abs() / reference.abs();
    if !error.is_finite() {
        bail!("{value} against the kit's {reference} at slew {slew} ns and load {load} pF has no relative error");
    }
    Ok(error)
}

fn grid_value(table: &Table, slew: f64, load: f64) -> Option<f64> {
    let row = table.index_1.iter().position(|value| (value - slew).abs() <= 1e-9 * slew.abs())?;
    let column = table.index_2.iter().position(|value| (value - load).abs() <= 1e-9 * load.abs())?;
    Some(table.values[row][column])
}

/// median of a list of finite values; an empty list has none
pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("a median cannot be taken of no value");
    }
    if let Some(value) = values.iter().find(|value| !value.is_finite()) {
        bail!("a median cannot be taken over the value {value}");
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { (sorted[middle - 1] + sorted[middle]) / 2.0 })
}

/// errors of one written table kind of one arc against the kit's timing groups of the same pin and sense
pub struct TableErrors {
    pub pin: String,
    pub sense: Sense,
    pub kind: TableKind,
    pub errors: Vec<f64>,
}

/// errors of every table of a cell, in the slowest side state of each arc, against the kit
pub fn cell_errors(cell: &str, arcs: &[ArcTables], kit_cell: &KitCell, points: Points) -> Result<Vec<TableErrors>> {
    let mut rows = Vec::new();
    for arc in arcs {
        let written = arc.slowest()?;
        let kit_timings: Vec<&KitTiming> = kit_cell
            .timing
            .iter()
            .filter(|timing| timing.related_pin == arc.pin && timing.timing_sense == arc.sense.liberty())
            .collect();
        for (kind, table) in written.iter() {
            let mut errors_here = Vec::new();
            for timing in &kit_timings {
                if let Some(reference) = timing.tables.get(kind) {
                    let found = errors(table, reference, points)
                        .with_context(|| format!("{cell} {} {}", arc.pin, kind.name()))?;
                    errors_here.extend(found);
                }
            }
            rows.push(TableErrors { pin: arc.pin.clone(), sense: arc.sense, kind, errors: errors_here });
        }
    }
    Ok(rows)
}

/// the median error in percent of a cell's tables at the kit's own grid points, as a cell is judged
pub fn kit_median_pct(cell: &str, arcs: &[ArcTables], kit_cell: &KitCell) -> Result<f64> {
    let errors: Vec<f64> =
        cell_errors(cell, arcs, kit_cell, Points::Kit)?.into_iter().flat_map(|row| row.errors).collect();
    Ok(100.0 * median(&errors).with_context(|| format!("{cell} has no kit table to compare with"))?)
}

fn word(text: &str) -> Value {
    Value::Word(text.to_string())
}

fn template_name(table: &Table) -> String {
    format!("vubias_del_{}_{}", table.index_1.len(), table.index_2.len())
}

fn table_group(kind: &str, table: &Table) -> Group {
    let mut group = Group::new(kind, vec![Value::Str(template_name(table))]);
    group.push_list("index_1", &table.index_1);
    group.push_list("index_2", &table.index_2);
    group.push_rows("values", &table.values);
    group
}

pub fn cell_group(cell: &Cell) -> Result<Group> {
    let (kit, base, logic) = (&cell.kit, &cell.base, &cell.logic);
    let mut group = Group::new("cell", vec![Value::Str(kit.name.clone())]);
    group.push_attr("area", kit.area);
    if let Some(footprint) = &kit.footprint {
        group.push_attr("cell_footprint", footprint.as_str());
    }
    group.push_attr("cell_leakage_power", base.mean_leakage()?);
    for state in &base.leakage {
        let leakage = group.push_group(Group::new("leakage_power", vec![]));
        leakage.push_attr("value", state.power);
        leakage.push_attr("when", state.when.as_str());
    }
    for pg in &kit.pg_pins {
        let pin = group.push_group(Group::new("pg_pin", vec![Value::Str(pg.name.clone())]));
        pin.push_attr("pg_type", word(pg.pg_type.liberty()));
        if let Some(bias) = &pg.related_bias_pin {
            pin.push_attr("related_bias_pin", bias.as_str());
        }
        pin.push_attr("voltage_name", pg.voltage_name.as_str());
    }

    let max_slew = *base.index_1.last().context("empty index_1")?;
    let max_load = *base.index_2.last().context("empty index_2")?;
    for kit_pin in &kit.pins {
        let mut pin = Group::new("pin", vec![Value::Str(kit_pin.name.clone())]);
        if let Some(input) = base.pins.iter().find(|pin| pin.pin == kit_pin.name) {
            pin.push_attr("direction", word("input"));
            pin.push_attr("capacitance", input.capacitance);
            pin.push_attr("rise_capacitance", input.rise);
            pin.push_attr("fall_capacitance", input.fall);
            pin.push_attr("max_transition", max_slew);
        } else if kit_pin.name == logic.output {
            pin.push_attr("direction", word("output"));
            pin.push_attr("function", logic.function.as_str());
            pin.push_attr("max_capacitance", max_load);
            let mut largest_transition = max_slew;
            let mut timings = Vec::new();
            for arc in &base.arcs {
                let tables = arc.slowest()?;
                for (_, table) in tables.iter().filter(|(kind, _)| kind.measure() == Measure::Transition) {
                    largest_transition = table.values.iter().flatten().fold(largest_transition, |a, b| a.max(*b));
                }
                let mut timing = Group::new("timing", vec![]);
                timing.push_attr("related_pin", arc.pin.as_str());
                timing.push_attr("timing_sense", word(arc.sense.liberty()));
                for (kind, table) in tables.iter() {
                    timing.push_group(table_group(kind.name(), table));
                }
                timings.push(timing);
            }
            pin.push_attr("max_transition", largest_transition);
            for timing in timings {
                pin.push_group(timing);
            }
        } else {
            bail!("pin {} of {} is neither a characterised input nor the output", kit_pin.name, kit.name);
        }
        if let Some(power) = &kit_pin.related_power_pin {
            pin.push_attr("related_power_pin", power.as_str());
        }
        if let Some(ground) = &kit_pin.related_ground_pin {
            pin.push_attr("related_ground_pin", ground.as_str());
        }
        group.push_group(pin);
    }
    Ok(group)
}

pub fn library_group(header: &[Item], cells: &[&Cell]) -> Result<Group> {
    let mut library = Group::new("library", vec![Value::Str(LIBRARY.to_string())]);
    library.items.extend(header.iter().cloned());

    // a template for every grid size in use; each table carries its own indices
    let mut sizes = BTreeMap::new();
    for cell in cells {
        sizes.insert((cell.base.index_1.len(), cell.base.index_2.len()), ());
    }
    for (slews, loads) in sizes.keys() {
        let mut template = Group::new("lu_table_template", vec![Value::Str(format!("vubias_del_{slews}_{loads}"))]);
        template.push_attr("variable_1", word("input_net_transition"));
        template.push_attr("variable_2", word("total_output_net_capacitance"));
        template.push_list("index_1", &(1..=*slews).map(|n| n as f64).collect::<Vec<_>>());
        template.push_list("index_2", &(1..=*loads).map(|n| n as f64).collect::<Vec<_>>());
        library.push_group(template);
    }
    for cell in cells {
        library.push_group(cell_group(cell)?);
    }
    Ok(library)
}

/// the written library read back must hold the stage results, state by state and point by point
pub fn round_trip(text: &str, cells: &[&Cell]) -> Result<()> {
    let library = parser::parse(text).context("reading the written library back")?;
    for cell in cells {
        let name = &cell.kit.name;
        let group =
            library.group("cell", name).with_context(|| format!("{name} is missing from the written library"))?;

        let mut written: BTreeMap<String, f64> = BTreeMap::new();
        for leakage in group.groups("leakage_power") {
            let when = leakage.text("when").with_context(|| format!("{name}: leakage_power without when"))?;
            if written.insert(when.to_string(), leakage.number("value")?).is_some() {
                bail!("{name}: state {when} written twice");
            }
        }
        if written.len() != cell.base.leakage.len() {
            bail!("{name}: {} leakage states written, {} characterised", written.len(), cell.base.leakage.len());
        }
        for state in &cell.base.leakage {
            match written.get(&state.when) {
                Some(value) if *value == state.power => {}
                Some(value) => {
                    bail!("{name}: state {} reads back {value} nW, characterised {} nW", state.when, state.power)
                }
                None => bail!("{name}: state {} is missing", state.when),
            }
        }
        if group.number("cell_leakage_power")? != cell.base.mean_leakage()? {
            bail!("{name}: cell_leakage_power differs from the mean of its states");
        }

        for input in &cell.base.pins {
            let pin = group.group("pin", &input.pin).with_context(|| format!("{name}: pin {} missing", input.pin))?;
            for (attribute, value) in
                [("capacitance", input.capacitance), ("rise_capacitance", input.rise), ("fall_capacitance", input.fall)]
            {
                if pin.number(attribute)? != value {
                    bail!(
                        "{name}: {attribute} of {} reads back {}, characterised {value}",
                        input.pin,
                        pin.number(attribute)?
                    );
                }
            }
        }

        let output = group.group("pin", &cell.logic.output).with_context(|| format!("{name}: output pin missing"))?;
        let timings: Vec<&Group> = output.groups("timing").collect();
        if timings.len() != cell.base.arcs.len() {
            bail!("{name}: {} timing groups written, {} arcs characterised", timings.len(), cell.base.arcs.len());
        }
        for (arc, timing) in cell.base.arcs.iter().zip(timings) {
            if timing.text("related_pin") != Some(arc.pin.as_str())
                || timing.text("timing_sense") != Some(arc.sense.liberty())
            {
                bail!("{name}: timing group for {} {} is out of place", arc.pin, arc.sense.liberty());
            }
            let tables = arc.slowest()?;
            for (kind, table) in tables.iter() {
                let kind = kind.name();
                let written =
                    timing.groups(kind).next().with_context(|| format!("{name}: {kind} of {} missing", arc.pin))?;
                let read = Table {
                    index_1: written.list("index_1")?,
                    index_2: written.list("index_2")?,
                    values: written.rows("values")?,
                };
                if read != *table {
                    bail!("{name}: {kind} of {} reads back other values", arc.pin);
                }
            }
        }
    }
    Ok(())
}

/// the extracted netlist under the Liberty cell name, as signoff instantiates it
pub fn write_netlist(folder: &Path, name: &str, netlist: &Netlist) -> Result<()> {
    let path = folder.join(format!("{name}.spice"));
    let text = format!("* {name}, extracted netlist written by vubias liberty\n{}", netlist.to_spice(name));
    write_atomic(&path, text.as_bytes()).with_context(|| format!("writing {}", path.display()))?;
    let written = Netlist::parse(&std::fs::read_to_string(&path)?)?;
    if written.name != name {
        bail!("{} holds .subckt {}, not {name}", path.display(), written.name);
    }
    Ok(())
}

/// cells whose own median error against the kit meets the limit; every other cell is left out and named
pub fn select(cells: &[(String, Vec<f64>)], limit_pct: f64) -> Result<(Vec<String>, Vec<String>)> {
    let mut kept = Vec::new();
    let mut left_out = Vec::new();
    for (name, errors) in cells {
        let median = 100.0 * median(errors).with_context(|| format!("kit errors of {name}"))?;
        if median <= limit_pct {
            kept.push(name.clone());
        } else {
            left_out.push(format!(
                "{name}: kit median error {median:.2}% over the specification's reference_extracted_pct {limit_pct}%"
            ));
        }
    }
    Ok((kept, left_out))
}

fn inputs(project: &Project) -> Vec<Input> {
    let mut inputs =
        vec![Input::File(project.kit_path()), Input::Config("cells"), Input::Limit("reference_extracted_pct")];
    for cell in &project.config.cells {
        inputs.push(Input::File(project.netlist_path(cell)));
        inputs.push(Input::File(project.logic_path(cell)));
        inputs.push(Input::File(project.base_path(cell)));
    }
    inputs
}

/// writes the library of every cell that meets the reference limit, and its netlists
pub fn run(project: &Project, kit: &Kit, cells: &[Cell]) -> Result<Library> {
    let clock = Clock::start();
    let stamp = project.stamp(&inputs(project))?;
    let limit = project.limits.reference_extracted_pct;
    let mut medians = Vec::new();
    for cell in cells {
        if cell.kit.name != cell.logic.cell {
            bail!("the kit cell {} was handed with the logic of {}", cell.kit.name, cell.logic.cell);
        }
        cell.base.check(&cell.logic)?;
        let errors: Vec<f64> = cell_errors(&cell.base.cell, &cell.base.arcs, &cell.kit, Points::Kit)?
            .into_iter()
            .flat_map(|row| row.errors)
            .collect();
        if errors.is_empty() {
            bail!("{} has no kit table to compare with", cell.kit.name);
        }
        medians.push((cell.kit.name.clone(), errors));
    }
    let (kept, left_out) = select(&medians, limit)?;
    let written: Vec<&Cell> = cells.iter().filter(|cell| kept.contains(&cell.kit.name)).collect();
    if written.is_empty() {
        bail!("no cell could be written:\n{}", left_out.join("\n"));
    }

    let comment = format!("/* written by vubias liberty from its own ngspice runs, run {} */\n", project.run_name());
    let text = comment + &writer::write(&library_group(&kit.header.items, &written)?);
    round_trip(&text, &written)?;

    // the netlists go to a folder of their own and replace the old folder after the library, so that a cell
    // left out now leaves no netlist behind and a failure leaves the last complete set
    let fresh = project.build().join("netlists.new");
    if fresh.exists() {
        std::fs::remove_dir_all(&fresh).with_context(|| format!("clearing {}", fresh.display()))?;
    }
    for cell in &written {
        write_netlist(&fresh, &cell.kit.name, &cell.netlist)?;
    }
    let path = project.library_path(LIBRARY);
    project.write_text(&path, &text)?;
    let netlists = project.netlists_dir();
    if netlists.exists() {
        std::fs::remove_dir_all(&netlists).with_context(|| format!("clearing {}", netlists.display()))?;
    }
    std::fs::rename(&fresh, &netlists)
        .with_context(|| format!("renaming {} to {}", fresh.display(), netlists.display()))?;

    let library = Library { name: LIBRARY.to_string(), path: project.shown(&path), cells: kept, left_out };
    project.write_result(&project.liberty_path(), stamp, &library)?;
    cost::record(project, "liberty", None, clock, 1, Cost::default())?;
    eprintln!("liberty: {} cells in {}", library.cells.len(), library.path);
    for line in &library.left_out {
        eprintln!("liberty: left out {line}");
    }
    Ok(library)
}

/// `vubias liberty`: the stage results of every configured cell, each checked against its inputs
pub fn command(project: &Project) -> Result<()> {
    let kit = kit::load(project)?;
    let mut cells = Vec::new();
    for name in &project.config.cells {
        let (logic, netlist, base) = base::load(project, &kit, name)?;
        cells.push(Cell { kit: kit.cell(name)?.clone(), logic, netlist, base });
    }
    run(project, &kit, &cells)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(values: Vec<Vec<f64>>) -> Table {
        Table { index_1: vec![0.01, 0.1, 1.0], index_2: vec![0.001, 0.01], values }
    }

    fn refined() -> Table {
        Table {
            index_1: vec![0.01, 0.055, 0.1, 1.0],
            index_2: vec![0.001, 0.01],
            values: vec![vec![1.1, 2.0], vec![2.2, 3.0], vec![3.0, 4.0], vec![5.0, 6.6]],
        }
    }

    #[test]
    fn errors_at_the_kit_points_only() {
        let kit = table(vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]]);
        let errors = errors(&refined(), &kit, Points::Kit).unwrap();
        assert_eq!(errors.len(), 6);
        assert!((errors[0] - 0.1).abs() < 1e-12 && (errors[5] - 0.1).abs() < 1e-12);
        assert_eq!(errors[1..5].iter().cloned().fold(0.0, f64::max), 0.0);
    }

    #[test]
    fn errors_at_every_written_point() {
        let kit = table(vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]]);
        let errors = errors(&refined(), &kit, Points::Written).unwrap();
        assert_eq!(errors.len(), 8);
        assert!((errors[0] - 0.1).abs() < 1e-12 && (errors[7] - 0.1).abs() < 1e-12);
        // the kit gives 2.0 and 3.0 halfway in slew
        assert!((errors[2] - 0.1).abs() < 1e-12 && errors[3].abs() < 1e-12);
    }

    #[test]
    fn a_kit_point_missing_from_our_table_fails() {
        let ours = Table {
            index_1: vec![0.01, 1.0],
            index_2: vec![0.001, 0.01],
            values: vec![vec![1.0, 2.0], vec![5.0, 6.0]],
        };
        let kit = table(vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]]);
        assert!(errors(&ours, &kit, Points::Kit).is_err());
    }

    #[test]
    fn a_garbled_kit_table_fails() {
        let ours = table(vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]]);
        let mut kit = ours.clone();
        kit.values.pop();
        assert!(errors(&ours, &kit, Points::Written).is_err());
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[0.3, 0.1, 0.2]).unwrap(), 0.2);
        assert_eq!(median(&[0.4, 0.1, 0.2, 0.3]).unwrap(), 0.25);
        assert_eq!(median(&[0.5]).unwrap(), 0.5);
    }

    mod writer_checks {
        use super::super::*;
        use crate::decks::arc::{ArcTables, PinCapacitance, SideTables};
        use crate::decks::leakage::LeakageState;
        use crate::liberty::table::DelayTables;
        use crate::stages::kit::{KitPin, PgPin, PgType};
        use crate::stages::logic::{Arc, SideState};

        const CELL: &str = "sky130_fd_sc_hd__nand2_1";

        fn table(base: f64) -> Table {
            Table {
                index_1: vec![0.01, 1.5],
                index_2: vec![0.0005, 0.05],
                values: vec![vec![base, base * 3.0], vec![base * 2.0, base * 5.0]],
            }
        }

        fn pin(name: &str, direction: &str) -> KitPin {
            KitPin {
                name: name.into(),
                direction: direction.into(),
                capacitance: None,
                rise_capacitance: None,
                fall_capacitance: None,
                max_transition: None,
                max_capacitance: None,
                function: None,
                related_power_pin: Some("VPWR".into()),
                related_ground_pin: Some("VGND".into()),
            }
        }

        fn nand2() -> Cell {
            let side = |other: &str, offset: f64| SideTables {
                when: other.into(),
                values: [(other.to_string(), true)].into_iter().collect(),
                tables: DelayTables::from_fn(|kind| table(0.02 + 0.01 * kind.index() as f64 + offset)),
            };
            let kit = KitCell {
                name: CELL.into(),
                area: 3.75,
                footprint: Some("sky130_fd_sc_hd__nand2".into()),
                index_1: vec![0.01, 1.5],
                index_2: vec![0.0005, 0.05],
                pg_pins: vec![PgPin {
                    name: "VPWR".into(),
                    pg_type: PgType::PrimaryPower,
                    voltage_name: "VPWR".into(),
                    related_bias_pin: Some("VPB".into()),
                }],
                pins: vec![pin("A", "input"), pin("B", "input"), pin("Y", "output")],
                leakage: vec![],
                cell_leakage_power: None,
                timing: vec![],
            };
            let whens = ["!A&!B", "A&!B", "!A&B", "A&B"];
            let base = Base {
                cell: CELL.into(),
                index_1: vec![0.01, 1.5],
                index_2: vec![0.0005, 0.05],
                arcs: vec![
                    ArcTables { pin: "A".into(), sense: Sense::NegativeUnate, side_states: vec![side("B", 0.0)] },
                    ArcTables { pin: "B".into(), sense: Sense::NegativeUnate, side_states: vec![side("A", 0.001)] },
                ],
                leakage: whens
                    .iter()
                    .enumerate()
                    .map(|(state, when)| LeakageState {
                        state,
                        when: when.to_string(),
                        currents: BTreeMap::new(),
                        power: 0.0001 * (state as f64 + 1.0),
                    })
                    .collect(),
                pins: vec![
                    PinCapacitance { pin: "A".into(), rise: 0.0024, fall: 0.0023, capacitance: 0.00235 },
                    PinCapacitance { pin: "B".into(), rise: 0.0025, fall: 0.0022, capacitance: 0.00235 },
                ],
                arc_decks: 0,
                capped: Vec::new(),
            };
            let arc = |pin: &str, other: &str| Arc {
                pin: pin.into(),
                sense: Sense::NegativeUnate,
                side_states: vec![SideState {
                    values: [(other.to_string(), true)].into_iter().collect(),
                    when: other.into(),
                }],
            };
            let logic = Logic {
                cell: CELL.into(),
                inputs: vec!["A".into(), "B".into()],
                output: "Y".into(),
                truth: vec![true, true, true, false],
                function: "(!A) | (!B)".into(),
                arcs: vec![arc("A", "B"), arc("B", "A")],
                devices: vec![],
                delay_dominant: vec![],
                leakage: vec![],
            };
            let netlist =
                Netlist::parse(&std::fs::read_to_string(format!("tests/cases/{CELL}.spice")).unwrap()).unwrap();
            Cell { kit, logic, netlist, base }
        }

        #[test]
        fn the_written_library_reads_back_equal() {
            let cell = nand2();
            let cells = vec![&cell];
            let text = writer::write(&library_group(&[], &cells).unwrap());
            round_trip(&text, &cells).unwrap();
            assert!(text.contains("vubias_del_2_2"));
        }

        #[test]
        fn a_swapped_pair_of_when_states_is_found() {
            let cell = nand2();
            let cells = vec![&cell];
            let text = writer::write(&library_group(&[], &cells).unwrap());
            let swapped =
                text.replace("\"A&B\"", "\"SWAP\"").replace("\"!A&B\"", "\"A&B\"").replace("\"SWAP\"", "\"!A&B\"");
            assert_ne!(swapped, text);
            let error = round_trip(&swapped, &cells).unwrap_err().to_string();
            assert!(error.contains("A&B"), "{error}");
        }

        #[test]
        fn a_changed_table_value_is_found() {
            let cell = nand2();
            let cells = vec![&cell];
            let text = writer::write(&library_group(&[], &cells).unwrap());
            let changed = text.replacen("0.15", "0.16", 1);
            assert_ne!(changed, text);
            assert!(round_trip(&changed, &cells).is_err());
        }

        #[test]
        fn a_netlist_is_written_under_its_cell_name() {
            let folder = tempfile::tempdir().unwrap();
            let text = std::fs::read_to_string("tests/cases/sky130_fd_sc_hd__a21oi_1.spice").unwrap();
            let netlist = Netlist::parse(&text).unwrap();
            write_netlist(folder.path(), "sky130_fd_sc_hd__a21oi_1_A_P", &netlist).unwrap();
            let path = folder.path().join("sky130_fd_sc_hd__a21oi_1_A_P.spice");
            let written = Netlist::parse(&std::fs::read_to_string(&path).unwrap()).unwrap();
            assert_eq!(written.name, "sky130_fd_sc_hd__a21oi_1_A_P");
            assert_eq!(written.devices, netlist.devices);
        }
    }

    mod whole_results {
        use super::super::*;
        use crate::stages::base::testing::{whole, write};

        const CELL: &str = "sky130_fd_sc_hd__nand2_1";

        #[test]
        fn a_damaged_base_result_writes_no_library_and_keeps_the_last() {
            let fixture = crate::stages::testing::cell(CELL);
            let project = &fixture.project;
            let base = whole(&fixture.kit, &fixture.logic);
            write(project, &base);
            command(project).unwrap();
            let written = |path: &Path| std::fs::read(path).unwrap();
            let outputs = [
                project.library_path(LIBRARY),
                project.liberty_path(),
                project.netlists_dir().join(format!("{CELL}.spice")),
            ];
            let before: Vec<Vec<u8>> = outputs.iter().map(|path| written(path)).collect();
            let text = String::from_utf8(before[0].clone()).unwrap();
            assert_eq!(text.matches("leakage_power ()").count(), 4, "{text}");

            let mut without_state = base.clone();
            without_state.leakage.retain(|state| state.when != "A&!B");
            let mut without_arc = base.clone();
            without_arc.arcs.retain(|arc| arc.pin != "A");
            let cases = [
                (without_state, "the leakage of state A&!B in the base result of"),
                (without_arc, "arc A negative_unate in the base result of"),
            ];
            for (damaged, expected) in cases {
                write(project, &damaged);
                let error = format!("{:#}", command(project).unwrap_err());
                assert!(error.contains(expected) && error.contains("is missing"), "{error}");
                let after: Vec<Vec<u8>> = outputs.iter().map(|path| written(path)).collect();
                assert!(after == before, "{expected}: a written file was replaced");

                // the same cell handed in memory, as `vubias run` does
                let cell = Cell {
                    kit: fixture.kit.cell(CELL).unwrap().clone(),
                    logic: fixture.logic.clone(),
                    netlist: fixture.netlist.clone(),
                    base: damaged,
                };
                let error = format!("{:#}", run(project, &fixture.kit, &[cell]).unwrap_err());
                assert!(error.contains(expected), "{error}");
                assert!(outputs.iter().map(|path| written(path)).eq(before.iter().cloned()));
            }
        }
    }

    #[test]
    fn a_median_of_no_value_or_past_the_finite_values_fails() {
        assert!(median(&[]).unwrap_err().to_string().contains("no value"));
        for value in [f64::NAN, f64::INFINITY] {
            let error = median(&[0.1, value, 0.2]).unwrap_err().to_string();
            assert!(error.contains(&format!("the value {value}")), "{error}");
        }
        let error = select(&[("a".to_string(), Vec::new())], 10.0).unwrap_err();
        assert!(format!("{error:#}").contains("kit errors of a"), "{error:#}");
    }

    #[test]
    fn a_kit_value_of_zero_has_no_relative_error() {
        let ours = table(vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]]);
        let kit = table(vec![vec![1.0, 2.0], vec![0.0, 4.0], vec![5.0, 6.0]]);
        for points in [Points::Kit, Points::Written] {
            let error = errors(&ours, &kit, points).unwrap_err().to_string();
            assert!(error.contains("at slew 0.1 ns and load 0.001 pF"), "{error}");
        }
    }

    #[test]
    fn a_cell_past_the_limit_is_left_out_whatever_its_neighbours() {
        let good = ("good".to_string(), vec![0.05, 0.06, 0.07]);
        let bad = ("bad".to_string(), vec![0.10, 0.101, 0.30]);
        for cells in [vec![good.clone(), bad.clone()], vec![bad.clone(), good.clone()]] {
            let (kept, left_out) = select(&cells, 10.0).unwrap();
            assert_eq!(kept, vec!["good".to_string()]);
            assert!(left_out[0].starts_with("bad: kit median error 10.10%"), "{left_out:?}");
        }
    }

    #[test]
    fn a_cell_just_inside_the_limit_is_kept() {
        assert_eq!(select(&[("a".to_string(), vec![0.0999, 0.1, 0.1001])], 10.0).unwrap().0.len(), 1);
        assert!(select(&[("a".to_string(), vec![0.1001, 0.1002, 0.1003])], 10.0).unwrap().0.is_empty());
    }
}
