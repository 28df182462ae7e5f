use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::base::{base_path, build_dir, kit_path, logic_path, netlist_path, ArcTables, Base};
use crate::config::Config;
use crate::kit::{Kit, KitCell};
use crate::liberty::{parser, writer, Group, Item, Value};
use crate::logic::Logic;
use crate::netlist::Netlist;
use crate::table::Table;

pub const LIBRARY: &str = "vubias_base";

pub const TABLE_KINDS: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// the slowest side state at every point, for each of the four tables of an arc
pub fn slowest(arc: &ArcTables) -> Result<[Table; 4]> {
    let Some(first) = arc.side_states.first() else {
        bail!("arc {} has no side state", arc.pin);
    };
    let mut tables = [first.cell_rise.clone(), first.cell_fall.clone(), first.rise_transition.clone(), first.fall_transition.clone()];
    for side in &arc.side_states[1..] {
        for (table, other) in tables.iter_mut().zip([&side.cell_rise, &side.cell_fall, &side.rise_transition, &side.fall_transition]) {
            if table.index_1 != other.index_1 || table.index_2 != other.index_2 {
                bail!("side states of arc {} have different grids", arc.pin);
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

/// one characterised cell with what the writer needs beside its tables
pub struct Written {
    pub kit: KitCell,
    pub base: Base,
    pub logic: Logic,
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

pub fn mean_leakage(base: &Base) -> f64 {
    base.leakage.iter().map(|state| state.power).sum::<f64>() / base.leakage.len() as f64
}

pub fn cell_group(cell: &Written) -> Result<Group> {
    let (kit, base, logic) = (&cell.kit, &cell.base, &cell.logic);
    let mut group = Group::new("cell", vec![Value::Str(kit.name.clone())]);
    group.push_attr("area", kit.area);
    if let Some(footprint) = &kit.footprint {
        group.push_attr("cell_footprint", footprint.as_str());
    }
    group.push_attr("cell_leakage_power", mean_leakage(base));
    for state in &base.leakage {
        let leakage = group.push_group(Group::new("leakage_power", vec![]));
        leakage.push_attr("value", state.power);
        leakage.push_attr("when", state.when.as_str());
    }
    for pg in &kit.pg_pins {
        let pin = group.push_group(Group::new("pg_pin", vec![Value::Str(pg.name.clone())]));
        pin.push_attr("pg_type", word(&pg.pg_type));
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
                let tables = slowest(arc)?;
                largest_transition = tables[2..].iter().flat_map(|table| table.values.iter().flatten()).fold(largest_transition, |a, b| a.max(*b));
                let mut timing = Group::new("timing", vec![]);
                timing.push_attr("related_pin", arc.pin.as_str());
                timing.push_attr("timing_sense", word(arc.sense.liberty()));
                for (kind, table) in TABLE_KINDS.iter().zip(&tables) {
                    timing.push_group(table_group(kind, table));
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

pub fn library_group(header: &[Item], cells: &[Written]) -> Result<Group> {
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
pub fn round_trip(text: &str, cells: &[Written]) -> Result<()> {
    let library = parser::parse(text).context("reading the written library back")?;
    for cell in cells {
        let name = &cell.kit.name;
        let group = library.group("cell", name).with_context(|| format!("{name} is missing from the written library"))?;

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
                Some(value) => bail!("{name}: state {} reads back {value} nW, characterised {} nW", state.when, state.power),
                None => bail!("{name}: state {} is missing", state.when),
            }
        }
        if group.number("cell_leakage_power")? != mean_leakage(&cell.base) {
            bail!("{name}: cell_leakage_power differs from the mean of its states");
        }

        for input in &cell.base.pins {
            let pin = group.group("pin", &input.pin).with_context(|| format!("{name}: pin {} missing", input.pin))?;
            for (attribute, value) in [("capacitance", input.capacitance), ("rise_capacitance", input.rise), ("fall_capacitance", input.fall)] {
                if pin.number(attribute)? != value {
                    bail!("{name}: {attribute} of {} reads back {}, characterised {value}", input.pin, pin.number(attribute)?);
                }
            }
        }

        let output = group.group("pin", &cell.logic.output).with_context(|| format!("{name}: output pin missing"))?;
        let timings: Vec<&Group> = output.groups("timing").collect();
        if timings.len() != cell.base.arcs.len() {
            bail!("{name}: {} timing groups written, {} arcs characterised", timings.len(), cell.base.arcs.len());
        }
        for (arc, timing) in cell.base.arcs.iter().zip(timings) {
            if timing.text("related_pin") != Some(arc.pin.as_str()) || timing.text("timing_sense") != Some(arc.sense.liberty()) {
                bail!("{name}: timing group for {} {} is out of place", arc.pin, arc.sense.liberty());
            }
            for (kind, table) in TABLE_KINDS.iter().zip(slowest(arc)?) {
                let written = timing.groups(kind).next().with_context(|| format!("{name}: {kind} of {} missing", arc.pin))?;
                let read = Table { index_1: written.list("index_1")?, index_2: written.list("index_2")?, values: written.rows("values")? };
                if read != table {
                    bail!("{name}: {kind} of {} reads back other values", arc.pin);
                }
            }
        }
    }
    Ok(())
}

pub fn library_path() -> PathBuf {
    build_dir().join("lib").join("tt").join(format!("{LIBRARY}.lib"))
}

pub fn netlists_dir() -> PathBuf {
    build_dir().join("netlists")
}

/// the extracted netlist under the Liberty cell name, as signoff instantiates it
pub fn write_netlist(folder: &Path, name: &str, netlist: &Netlist) -> Result<PathBuf> {
    std::fs::create_dir_all(folder)?;
    let path = folder.join(format!("{name}.spice"));
    let text = format!("* {name}, extracted netlist written by vubias liberty\n{}", netlist.to_spice(name));
    std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
    Ok(path)
}

/// cells whose own median error against the kit meets the limit; every other cell is left out and named
pub fn select(cells: &[(String, Vec<f64>)], limit_pct: f64) -> (Vec<String>, Vec<String>) {
    let mut kept = Vec::new();
    let mut left_out = Vec::new();
    for (name, errors) in cells {
        let median = 100.0 * crate::report::median(errors);
        if median <= limit_pct {
            kept.push(name.clone());
        } else {
            left_out.push(format!("{name}: kit median error {median:.2}% over the specification's reference_extracted_pct {limit_pct}%"));
        }
    }
    (kept, left_out)
}

pub fn stage(config: &Config) -> Result<()> {
    let kit = Kit::load(&kit_path())?;
    let limit = crate::config::spec_limit("reference_extracted_pct")?;
    let mut characterised = Vec::new();
    let mut errors = Vec::new();
    for name in &config.cells {
        let base = Base::load(&base_path(name))?;
        let logic: Logic = serde_json::from_str(&std::fs::read_to_string(logic_path(name))?)?;
        let kit_cell = kit.cells.get(name).with_context(|| format!("{name} is not in the kit reading"))?.clone();
        let cell_errors: Vec<f64> =
            crate::report::cell_errors(&base, &kit_cell, crate::report::Points::Kit)?.into_iter().flat_map(|row| row.3).collect();
        if cell_errors.is_empty() {
            bail!("{name} has no kit table to compare with");
        }
        errors.push((name.clone(), cell_errors));
        characterised.push(Written { kit: kit_cell, base, logic });
    }
    let (kept, left_out) = select(&errors, limit);
    let cells: Vec<Written> = characterised.into_iter().filter(|cell| kept.contains(&cell.kit.name)).collect();
    if cells.is_empty() {
        bail!("no cell could be written:\n{}", left_out.join("\n"));
    }

    let comment = format!("/* written by vubias liberty from its own ngspice runs, run {} */\n", crate::report::run_name(config));
    let text = comment + &writer::write(&library_group(&kit.header.items, &cells)?);
    round_trip(&text, &cells)?;
    let path = library_path();
    std::fs::create_dir_all(path.parent().context("library folder")?)?;
    std::fs::write(&path, &text).with_context(|| format!("writing {}", path.display()))?;

    // netlists of an earlier run go, so that a cell left out now leaves none behind
    if netlists_dir().exists() {
        std::fs::remove_dir_all(netlists_dir()).with_context(|| format!("clearing {}", netlists_dir().display()))?;
    }
    for cell in &cells {
        let netlist = Netlist::parse(&std::fs::read_to_string(netlist_path(&cell.kit.name))?)?;
        let path = write_netlist(&netlists_dir(), &cell.kit.name, &netlist)?;
        let written = Netlist::parse(&std::fs::read_to_string(&path)?)?;
        if written.name != cell.kit.name {
            bail!("{} holds .subckt {}, not {}", path.display(), written.name, cell.kit.name);
        }
    }
    eprintln!("liberty: {} cells in {}", cells.len(), path.display());
    for line in &left_out {
        eprintln!("liberty: left out {line}");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;
    use crate::base::SideTables;
    use crate::logic::Sense;

    fn side(when: &str, scale: [f64; 2]) -> SideTables {
        let table = |value: f64| Table {
            index_1: vec![0.01, 1.0],
            index_2: vec![0.001, 0.01],
            values: vec![vec![value * scale[0], value], vec![value, value * scale[1]]],
        };
        SideTables {
            when: when.into(),
            values: BTreeMap::new(),
            cell_rise: table(1.0),
            cell_fall: table(2.0),
            rise_transition: table(3.0),
            fall_transition: table(4.0),
        }
    }

    #[test]
    fn the_slowest_side_state_is_taken_at_each_point_in_either_order() {
        let a = side("A", [1.5, 1.0]);
        let b = side("B", [1.0, 1.25]);
        for order in [vec![a.clone(), b.clone()], vec![b, a]] {
            let arc = ArcTables { pin: "B1".into(), sense: Sense::NegativeUnate, side_states: order };
            let tables = slowest(&arc).unwrap();
            assert_eq!(tables[0].values, vec![vec![1.5, 1.0], vec![1.0, 1.25]]);
            assert_eq!(tables[3].values, vec![vec![6.0, 4.0], vec![4.0, 5.0]]);
        }
    }

    #[test]
    fn an_arc_without_side_states_fails() {
        let arc = ArcTables { pin: "A".into(), sense: Sense::PositiveUnate, side_states: vec![] };
        assert!(slowest(&arc).is_err());
    }

    mod writer_checks {
        use super::super::*;
        use crate::base::{LeakageState, PinCapacitance, SideTables};
        use crate::kit::{KitPin, PgPin};
        use crate::logic::{Arc, Sense, SideState};

        const CELL: &str = "sky130_fd_sc_hd__nand2_1";

        fn table(base: f64) -> Table {
            Table { index_1: vec![0.01, 1.5], index_2: vec![0.0005, 0.05], values: vec![vec![base, base * 3.0], vec![base * 2.0, base * 5.0]] }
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

        fn nand2() -> Written {
            let side = |other: &str, offset: f64| SideTables {
                when: other.into(),
                values: [(other.to_string(), true)].into_iter().collect(),
                cell_rise: table(0.02 + offset),
                cell_fall: table(0.03 + offset),
                rise_transition: table(0.04 + offset),
                fall_transition: table(0.05 + offset),
            };
            let kit = KitCell {
                name: CELL.into(),
                area: 3.75,
                footprint: Some("sky130_fd_sc_hd__nand2".into()),
                index_1: vec![0.01, 1.5],
                index_2: vec![0.0005, 0.05],
                pg_pins: vec![PgPin { name: "VPWR".into(), pg_type: "primary_power".into(), voltage_name: "VPWR".into(), related_bias_pin: Some("VPB".into()) }],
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
                    .map(|(state, when)| LeakageState { state, when: when.to_string(), currents: BTreeMap::new(), power: 0.0001 * (state as f64 + 1.0) })
                    .collect(),
                pins: vec![
                    PinCapacitance { pin: "A".into(), rise: 0.0024, fall: 0.0023, capacitance: 0.00235 },
                    PinCapacitance { pin: "B".into(), rise: 0.0025, fall: 0.0022, capacitance: 0.00235 },
                ],
                arc_decks: 0,
            };
            let arc = |pin: &str, other: &str| Arc {
                pin: pin.into(),
                sense: Sense::NegativeUnate,
                side_states: vec![SideState { values: [(other.to_string(), true)].into_iter().collect(), when: other.into() }],
            };
            let logic = Logic {
                cell: CELL.into(),
                inputs: vec!["A".into(), "B".into()],
                output: "Y".into(),
                truth: vec![true, true, true, false],
                function: "(!A) | (!B)".into(),
                arcs: vec![arc("A", "B"), arc("B", "A")],
                devices: vec![],
            };
            Written { kit, base, logic }
        }

        #[test]
        fn the_written_library_reads_back_equal() {
            let cells = vec![nand2()];
            let text = writer::write(&library_group(&[], &cells).unwrap());
            round_trip(&text, &cells).unwrap();
            assert!(text.contains("vubias_del_2_2"));
        }

        #[test]
        fn a_swapped_pair_of_when_states_is_found() {
            let cells = vec![nand2()];
            let text = writer::write(&library_group(&[], &cells).unwrap());
            let swapped = text.replace("\"A&B\"", "\"SWAP\"").replace("\"!A&B\"", "\"A&B\"").replace("\"SWAP\"", "\"!A&B\"");
            assert_ne!(swapped, text);
            let error = round_trip(&swapped, &cells).unwrap_err().to_string();
            assert!(error.contains("A&B"), "{error}");
        }

        #[test]
        fn a_changed_table_value_is_found() {
            let cells = vec![nand2()];
            let text = writer::write(&library_group(&[], &cells).unwrap());
            let changed = text.replacen("0.15", "0.16", 1);
            assert_ne!(changed, text);
            assert!(round_trip(&changed, &cells).is_err());
        }

        #[test]
        fn a_netlist_is_written_under_its_cell_name() {
            let folder = tempfile::tempdir().unwrap();
            let text = std::fs::read_to_string(netlist_path("sky130_fd_sc_hd__a21oi_1")).unwrap();
            let netlist = Netlist::parse(&text).unwrap();
            let path = write_netlist(folder.path(), "sky130_fd_sc_hd__a21oi_1_A_P", &netlist).unwrap();
            assert_eq!(path.file_name().unwrap(), "sky130_fd_sc_hd__a21oi_1_A_P.spice");
            let written = Netlist::parse(&std::fs::read_to_string(&path).unwrap()).unwrap();
            assert_eq!(written.name, "sky130_fd_sc_hd__a21oi_1_A_P");
            assert_eq!(written.devices, netlist.devices);
        }
    }

    #[test]
    fn a_cell_past_the_limit_is_left_out_whatever_its_neighbours() {
        let good = ("good".to_string(), vec![0.05, 0.06, 0.07]);
        let bad = ("bad".to_string(), vec![0.10, 0.101, 0.30]);
        for cells in [vec![good.clone(), bad.clone()], vec![bad.clone(), good.clone()]] {
            let (kept, left_out) = select(&cells, 10.0);
            assert_eq!(kept, vec!["good".to_string()]);
            assert!(left_out[0].starts_with("bad: kit median error 10.10%"), "{left_out:?}");
        }
    }

    #[test]
    fn a_cell_just_inside_the_limit_is_kept() {
        assert_eq!(select(&[("a".to_string(), vec![0.0999, 0.1, 0.1001])], 10.0).0.len(), 1);
        assert!(select(&[("a".to_string(), vec![0.1001, 0.1002, 0.1003])], 10.0).0.is_empty());
    }
}
