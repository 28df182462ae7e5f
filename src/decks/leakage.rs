use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::{kit_lines, supplies};
use crate::spice::deck;
use crate::spice::netlist::Netlist;
use crate::spice::runner::{Runner, Tally};
use crate::spice::{Job, Measures};
use crate::stages::kit::{Kit, PgPin};
use crate::stages::logic::Logic;

/// currents in A delivered by each source into the cell, power in nW
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct LeakageState {
    pub state: usize,
    pub when: String,
    pub currents: BTreeMap<String, f64>,
    pub power: f64,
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

    pub fn kit(&self) -> &'a Kit {
        self.kit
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

    /// the cell's own subcircuit in each of `states`, simulated and read back
    pub fn run(&self, states: &[usize], runner: &Runner, tally: &Tally) -> Result<Vec<LeakageState>> {
        let (job, copies) = self.states(states)?;
        let label = format!("{} leakage", self.logic.cell);
        let results = runner.run(std::slice::from_ref(&job), &label, tally)?;
        self.read(&job, &results[0], &copies)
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stages::testing::{cell as fixture_of, gmin_move, Cell as Fixture, GMIN_MOVE};

    const CELL: &str = "sky130_fd_sc_hd__a21oi_1";

    impl Fixture {
        fn leakage_deck(&self, gmin: f64) -> LeakageDeck<'_> {
            LeakageDeck::new(&self.kit, &self.logic, &self.netlist, gmin).unwrap()
        }
    }

    fn fixture() -> Fixture {
        fixture_of(CELL)
    }

    #[test]
    fn the_leakage_deck_renders_as_the_committed_text() {
        let fixture = fixture();
        let deck = fixture.leakage_deck(fixture.project.config.spice.gmin);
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
        let deck = fixture.leakage_deck(fixture.project.config.spice.gmin);
        let states: Vec<usize> = (0..fixture.logic.state_count()).collect();
        let every = deck.run(&states, &runner, &Tally::default()).unwrap();
        let single = deck.run(&[7], &runner, &Tally::default()).unwrap();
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
        let deck = fixture.leakage_deck(1e-18);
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

    // a source current is taken against the current that its copy draws in all, since the input sources
    // and a body at its own source's potential carry nothing but round-off
    #[test]
    fn a_leakage_deck_is_converged_in_gmin() {
        let fixture = fixture();
        let runner = fixture.runner();
        let states: Vec<usize> = (0..fixture.logic.state_count()).collect();
        let gmin = fixture.project.config.spice.gmin;
        let deck = fixture.leakage_deck(gmin);
        let copies = deck.states(&states).unwrap().1;
        let (share, at) = gmin_move(
            &runner,
            gmin,
            |gmin| fixture.leakage_deck(gmin).states(&states).unwrap().0,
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
        let gmin = fixture.project.config.spice.gmin;
        let configured = fixture.leakage_deck(gmin).run(&[0], &runner, &Tally::default()).unwrap();
        let lower = fixture.leakage_deck(gmin / 100.0).run(&[0], &runner, &Tally::default()).unwrap();
        assert_eq!(configured[0].when, "!A&!B&!C");
        let relative = (configured[0].power - lower[0].power).abs() / lower[0].power;
        assert!(
            relative < 0.02,
            "{} nW at gmin {gmin:e}, {} nW at a hundredth of it",
            configured[0].power,
            lower[0].power
        );
    }
}
