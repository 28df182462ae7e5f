use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cost::{self, Clock};
use crate::decks::arc::{ArcBench, ArcTables, Store};
use crate::decks::leakage::{LeakageDeck, LeakageState};
use crate::plumbing::{exactly_one, Input, Project};
use crate::spice::netlist::Netlist;
use crate::spice::runner::{Runner, Tally};
use crate::stages::base::{check_arcs, check_grid, check_leakage};
use crate::stages::kit::{self, Kit};
use crate::stages::logic::{self, Logic};

/// the stress geometry that a form of the extracted netlist gives its fingers
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Form {
    /// no sa, sb or sd on any finger
    None,
    /// the sa, sb and sd of the kit CDL device that the finger's logical device is named after
    Cdl,
    /// the committed netlist as extracted, whose figures are the base stage's own
    Layout,
}

impl Form {
    /// the forms that this stage simulates
    pub const SIMULATED: [Form; 2] = [Form::None, Form::Cdl];

    pub fn name(self) -> &'static str {
        match self {
            Form::None => "none",
            Form::Cdl => "cdl",
            Form::Layout => "layout",
        }
    }

    /// the extracted netlist in this form
    pub fn netlist(self, netlist: &Netlist, logic: &Logic, cdl: &Netlist) -> Result<Netlist> {
        let mut formed = netlist.clone();
        match self {
            Form::None => formed.devices.iter_mut().for_each(|device| device.stress = None),
            Form::Cdl => {
                let cell = &logic.cell;
                for device in &mut formed.devices {
                    let logical = logic
                        .devices
                        .iter()
                        .find(|logical| logical.fingers.contains(&device.name))
                        .with_context(|| format!("finger {} of {cell} is in no logical device", device.name))?;
                    let named = cdl.devices.iter().find(|named| named.name == logical.name).with_context(|| {
                        format!("the kit CDL of {cell} has no device {}, which names a logical device", logical.name)
                    })?;
                    device.stress = Some(named.stress.with_context(|| {
                        format!("device {} of {cell} in the kit CDL gives no sa and sb", logical.name)
                    })?);
                }
            }
            Form::Layout => {}
        }
        Ok(formed)
    }
}

/// the tables of every arc and side state at the kit's grid points, and the leakage of every state
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct FormFigures {
    pub form: Form,
    pub arcs: Vec<ArcTables>,
    pub leakage: Vec<LeakageState>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Forms {
    pub cell: String,
    /// the kit's own grid, which every table holds
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// the none and cdl forms; the layout form is the base result
    pub forms: Vec<FormFigures>,
}

impl Forms {
    /// the figures of one simulated form
    pub fn form(&self, form: Form) -> Result<&FormFigures> {
        exactly_one(
            &self.forms,
            |figures| figures.form == form,
            || format!("the {} form in the forms result of {}", form.name(), self.cell),
        )
    }

    /// every simulated form exactly once, each whole for the logic and on the result's grid
    pub fn check(&self, logic: &Logic) -> Result<()> {
        let cell = &logic.cell;
        if self.cell != *cell {
            bail!("the forms result of {} was given for {cell}", self.cell);
        }
        check_grid(&self.index_1, &self.index_2, &format!("in the forms result of {cell}"))?;
        for form in Form::SIMULATED {
            let figures = self.form(form)?;
            let kind = format!("{} form", form.name());
            check_leakage(&figures.leakage, logic, &kind)?;
            check_arcs(&figures.arcs, logic, (&self.index_1, &self.index_2), &kind)?;
        }
        if let Some(extra) = self.forms.iter().find(|figures| !Form::SIMULATED.contains(&figures.form)) {
            bail!("the forms result of {cell} holds the {} form, which is not simulated", extra.form.name());
        }
        Ok(())
    }
}

fn inputs(project: &Project, kit: &Kit, cell: &str) -> Vec<Input> {
    vec![
        Input::File(project.kit_path()),
        Input::File(project.netlist_path(cell)),
        Input::File(project.logic_path(cell)),
        Input::File(logic::cdl_path(project, kit)),
        Input::Config("spice"),
        Input::Config("base"),
        Input::Ngspice,
    ]
}

/// the kit grid of every arc, with the base stage's step and load bands, and the leakage of every state
fn figures(
    project: &Project,
    kit: &Kit,
    logic: &Logic,
    netlist: &Netlist,
    runner: &Runner,
    tally: &Tally,
) -> Result<(Vec<ArcTables>, Vec<LeakageState>)> {
    let config = &project.config;
    let kit_cell = kit.cell(&logic.cell)?;
    let (slews, loads) = (&kit_cell.index_1, &kit_cell.index_2);
    let bench = ArcBench::new(&config.base, config.spice.gmin, kit, logic, netlist, runner, tally)?;
    let mut store = Store::new();
    bench.grid(slews, loads, &mut store, &mut 0)?;
    let arcs = bench.tables(slews, loads, &store);
    let states: Vec<usize> = (0..logic.state_count()).collect();
    let leakage = LeakageDeck::new(kit, logic, netlist, config.spice.gmin)?.run(&states, runner, tally)?;
    Ok((arcs, leakage))
}

/// the none and cdl forms of one cell, written to build/forms
pub fn run(project: &Project, kit: &Kit, logic: &Logic, netlist: &Netlist, runner: &Runner) -> Result<Forms> {
    let clock = Clock::start();
    let cell = &logic.cell;
    let stamp = project.stamp(&inputs(project, kit, cell))?;
    let cdl = logic::read_cdl(project, kit, cell)?;
    let kit_cell = kit.cell(cell)?;
    let tally = Tally::default();

    // the grid runs slew by slew, so the two forms go side by side to keep the pool full
    let results: Vec<Result<FormFigures>> = std::thread::scope(|scope| {
        let handles: Vec<_> = Form::SIMULATED
            .into_iter()
            .map(|form| {
                let (cdl, tally) = (&cdl, &tally);
                scope.spawn(move || {
                    let name = || format!("the {} form of {cell}", form.name());
                    let formed = form.netlist(netlist, logic, cdl).with_context(name)?;
                    let (arcs, leakage) = figures(project, kit, logic, &formed, runner, tally).with_context(name)?;
                    Ok(FormFigures { form, arcs, leakage })
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().expect("form thread")).collect()
    });
    let forms = results.into_iter().collect::<Result<Vec<_>>>()?;
    let result =
        Forms { cell: cell.clone(), index_1: kit_cell.index_1.clone(), index_2: kit_cell.index_2.clone(), forms };
    result.check(logic)?;
    project.write_result(&project.forms_path(cell), stamp, &result)?;
    cost::record(project, "forms", Some(cell), clock, runner.workers(), tally.cost())?;
    Ok(result)
}

/// build/forms/CELL.json, after the kit reading and the logic it was made from have been checked
pub fn load(project: &Project, kit: &Kit, cell: &str) -> Result<Forms> {
    let (logic, _) = logic::load(project, kit, cell)?;
    let path = project.forms_path(cell);
    let rerun = format!("vubias forms {cell}");
    let forms: Forms = project.read_result(&path, &inputs(project, kit, cell), &rerun)?;
    forms
        .check(&logic)
        .with_context(|| format!("{} does not match the logic of {cell}; run `{rerun}`", project.shown(&path)))?;
    Ok(forms)
}

/// `vubias forms CELL`
pub fn command(project: &Project, cell: &str, jobs: usize) -> Result<()> {
    project.check_cell(cell)?;
    let kit = kit::load(project)?;
    let (logic, netlist) = logic::load(project, &kit, cell)?;
    let runner = Runner::new(&project.build(), jobs)?;
    run(project, &kit, &logic, &netlist, &runner)?;
    Ok(())
}

#[cfg(test)]
pub mod testing {
    use super::*;
    use crate::stages::base::Base;

    /// the none and cdl forms of a whole base result on the kit's grid, the none form's tables 1% and the cdl
    /// form's 2% slower and their leakage 2 and 3 times the base stage's
    pub fn whole(base: &Base) -> Forms {
        let figures = |form: Form, delay: f64, leakage: f64| {
            let mut arcs = base.arcs.clone();
            for side in arcs.iter_mut().flat_map(|arc| arc.side_states.iter_mut()) {
                for kind in crate::liberty::table::TableKind::ALL {
                    side.tables.get_mut(kind).values.iter_mut().flatten().for_each(|value| *value *= delay);
                }
            }
            let mut states = base.leakage.clone();
            states.iter_mut().for_each(|state| state.power *= leakage);
            FormFigures { form, arcs, leakage: states }
        };
        Forms {
            cell: base.cell.clone(),
            index_1: base.index_1.clone(),
            index_2: base.index_2.clone(),
            forms: vec![figures(Form::None, 1.01, 2.0), figures(Form::Cdl, 1.02, 3.0)],
        }
    }

    /// writes a result under the stamp of the present inputs, as the forms stage does
    pub fn write(project: &Project, kit: &Kit, forms: &Forms) {
        let stamp = project.stamp(&inputs(project, kit, &forms.cell)).unwrap();
        project.write_result(&project.forms_path(&forms.cell), stamp, forms).unwrap();
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::netlist::Stress;
    use crate::stages::base;
    use crate::stages::testing::cell as fixture_of;

    const CELL: &str = "sky130_fd_sc_hd__a21oi_1";

    #[test]
    fn the_cdl_form_of_a21oi_1_carries_the_kit_cdl_values_on_every_finger_and_the_none_form_none() {
        let fixture = fixture_of(CELL);
        let cdl = logic::read_cdl(&fixture.project, &fixture.kit, CELL).unwrap();
        let kit_values = Stress { sa: 0.265, sb: 0.265, sd: Some(0.28) };

        // the netlist as a layout with its own geometry on every finger
        let mut layout = fixture.netlist.clone();
        for (index, device) in layout.devices.iter_mut().enumerate() {
            device.stress = Some(Stress { sa: 0.3 + 0.01 * index as f64, sb: 0.5, sd: None });
        }
        let formed = |form: Form| form.netlist(&layout, &fixture.logic, &cdl).unwrap();

        let with_cdl = formed(Form::Cdl);
        assert_eq!(with_cdl.devices.len(), 6);
        assert!(with_cdl.devices.iter().all(|device| device.stress == Some(kit_values)), "{with_cdl:?}");
        let text = with_cdl.to_spice(CELL);
        assert_eq!(text.matches(" sa=0.265 sb=0.265 sd=0.28").count(), 6, "{text}");
        assert!(formed(Form::None).devices.iter().all(|device| device.stress.is_none()));
        assert_eq!(formed(Form::Layout), layout);

        // apart from the geometry every form is the extracted netlist
        for form in [Form::None, Form::Cdl] {
            let mut stripped = formed(form);
            let mut extracted = layout.clone();
            stripped.devices.iter_mut().chain(extracted.devices.iter_mut()).for_each(|device| device.stress = None);
            assert_eq!(stripped, extracted, "{}", form.name());
        }
    }

    #[test]
    fn a_finger_outside_every_logical_device_or_a_cdl_device_without_geometry_fails_naming_it() {
        let fixture = fixture_of(CELL);
        let cdl = logic::read_cdl(&fixture.project, &fixture.kit, CELL).unwrap();
        let first = fixture.logic.devices[0].clone();

        let mut logic = fixture.logic.clone();
        let finger = logic.devices[0].fingers.remove(0);
        let error = format!("{:#}", Form::Cdl.netlist(&fixture.netlist, &logic, &cdl).unwrap_err());
        assert_eq!(error, format!("finger {finger} of {CELL} is in no logical device"));

        let mut bare = cdl.clone();
        bare.devices.iter_mut().filter(|device| device.name == first.name).for_each(|device| device.stress = None);
        let error = format!("{:#}", Form::Cdl.netlist(&fixture.netlist, &fixture.logic, &bare).unwrap_err());
        assert_eq!(error, format!("device {} of {CELL} in the kit CDL gives no sa and sb", first.name));

        let mut renamed = cdl.clone();
        renamed.devices.iter_mut().filter(|device| device.name == first.name).for_each(|device| device.name += "X");
        let error = format!("{:#}", Form::Cdl.netlist(&fixture.netlist, &fixture.logic, &renamed).unwrap_err());
        assert!(error.contains(&format!("has no device {}, which names a logical device", first.name)), "{error}");

        // the none form needs no CDL geometry
        Form::None.netlist(&fixture.netlist, &fixture.logic, &bare).unwrap();
    }

    #[test]
    fn a_forms_result_of_a_changed_input_or_a_damaged_body_is_refused_on_loading() {
        let cell = "sky130_fd_sc_hd__nand2_1";
        let (_folder, mut project) = crate::plumbing::testing::project(&[cell]);
        let kit = crate::stages::kit::run(&project).unwrap();
        let (logic, _) = logic::run(&project, &kit, cell).unwrap();
        let whole = testing::whole(&base::testing::whole(&kit, &logic));
        testing::write(&project, &kit, &whole);
        assert_eq!(load(&project, &kit, cell).unwrap(), whole);
        let rerun = format!("; run `vubias forms {cell}`");

        // a configuration section
        project.config.base.load_bands = 4;
        let error = load(&project, &kit, cell).unwrap_err().to_string();
        assert!(error.contains("base.load_bands = 5 where the configuration now gives 4") && error.ends_with(&rerun));
        project.config.base.load_bands = 5;
        load(&project, &kit, cell).unwrap();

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
        testing::write(&project, &kit, &whole);
        load(&project, &kit, cell).unwrap();

        // a body that no longer holds what the logic asks
        let damaged = |change: &dyn Fn(&mut Forms)| {
            let mut forms = whole.clone();
            change(&mut forms);
            testing::write(&project, &kit, &forms);
            format!("{:#}", load(&project, &kit, cell).unwrap_err())
        };
        let shown = format!("build/forms/{cell}.json does not match the logic of {cell}{rerun}: ");
        let error = damaged(&|forms| forms.forms.retain(|figures| figures.form != Form::Cdl));
        assert_eq!(error, format!("{shown}the cdl form in the forms result of {cell} is missing"));
        let error = damaged(&|forms| forms.forms.push(forms.forms[0].clone()));
        assert_eq!(error, format!("{shown}the none form in the forms result of {cell} is given 2 times"));
        let error = damaged(&|forms| {
            let mut layout = forms.forms[0].clone();
            layout.form = Form::Layout;
            forms.forms.push(layout);
        });
        assert!(error.ends_with("holds the layout form, which is not simulated"), "{error}");
        let error = damaged(&|forms| forms.forms[1].leakage.retain(|state| state.when != "A&B"));
        assert_eq!(error, format!("{shown}the leakage of state A&B in the cdl form of {cell} is missing"));
        let error = damaged(&|forms| forms.forms[0].leakage[2].power = -1e-3);
        assert!(error.contains("the leakage of state !A&B in the none form of"), "{error}");
        let error = damaged(&|forms| forms.forms[1].arcs[0].side_states[0].tables.cell_rise.values[0].truncate(1));
        assert!(error.contains("cell_rise of side state B of arc A negative_unate in the cdl form of"), "{error}");
        let error = damaged(&|forms| forms.index_1.truncate(1));
        assert!(error.contains("index_1 in the forms result of"), "{error}");
    }

    // two slews and two loads of the kit's grid keep the run short; the stage takes its grid from the kit reading
    #[test]
    fn the_forms_of_nand2_1_on_a_small_grid_are_written_and_read_back() {
        let cell = "sky130_fd_sc_hd__nand2_1";
        let fixture = fixture_of(cell);
        let mut kit = fixture.kit.clone();
        let kit_cell = kit.cells.get_mut(cell).unwrap();
        kit_cell.index_1 = vec![kit_cell.index_1[1], kit_cell.index_1[4]];
        kit_cell.index_2 = vec![kit_cell.index_2[0], kit_cell.index_2[5]];
        let forms = run(&fixture.project, &kit, &fixture.logic, &fixture.netlist, &fixture.runner()).unwrap();
        assert_eq!(load(&fixture.project, &kit, cell).unwrap(), forms);
        assert_eq!(forms.index_1, kit.cells[cell].index_1);
        let (none, cdl) = (forms.form(Form::None).unwrap(), forms.form(Form::Cdl).unwrap());
        for (ours, other) in none.arcs.iter().zip(&cdl.arcs) {
            assert_ne!(ours.slowest().unwrap(), other.slowest().unwrap(), "arc {}", ours.pin);
        }
        let records = crate::cost::read_all(&fixture.project).unwrap();
        let record = records.iter().find(|record| record.stage == "forms").unwrap();
        assert_eq!(record.cell.as_deref(), Some(cell));
        assert!(record.ngspice.decks >= 6, "{:?}", record.ngspice);
    }

    // the cdl values must reach the deck, so no state draws what it draws in the none form
    #[test]
    fn the_leakage_deck_of_the_cdl_form_of_nand2_1_gives_a_positive_power_in_every_state() {
        let fixture = fixture_of("sky130_fd_sc_hd__nand2_1");
        let cdl = logic::read_cdl(&fixture.project, &fixture.kit, &fixture.logic.cell).unwrap();
        let runner = fixture.runner();
        let gmin = fixture.project.config.spice.gmin;
        let states: Vec<usize> = (0..fixture.logic.state_count()).collect();
        let mut powers = Vec::new();
        for form in Form::SIMULATED {
            let netlist = form.netlist(&fixture.netlist, &fixture.logic, &cdl).unwrap();
            let deck = LeakageDeck::new(&fixture.kit, &fixture.logic, &netlist, gmin).unwrap();
            let leakage = deck.run(&states, &runner, &Tally::default()).unwrap();
            check_leakage(&leakage, &fixture.logic, &format!("{} form", form.name())).unwrap();
            powers.push(leakage.iter().map(|state| state.power).collect::<Vec<f64>>());
        }
        eprintln!("none {:?} nW, cdl {:?} nW", powers[0], powers[1]);
        assert!(powers[0].iter().zip(&powers[1]).all(|(none, cdl)| none != cdl), "{powers:?}");
    }
}
