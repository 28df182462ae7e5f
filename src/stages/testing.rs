use crate::plumbing::Project;
use crate::spice::netlist::Netlist;
use crate::spice::runner::{Runner, Tally};
use crate::spice::{Job, Measures};
use crate::stages::kit::{self, Kit};
use crate::stages::logic::{self, Logic};

/// one cell's project in a temporary folder, with its kit reading and logic
pub struct Cell {
    pub project: Project,
    pub kit: Kit,
    pub logic: Logic,
    pub netlist: Netlist,
    _folder: tempfile::TempDir,
}

impl Cell {
    /// two ngspice workers in the project's own build folder
    pub fn runner(&self) -> Runner {
        Runner::new(&self.project.build(), 2).unwrap()
    }
}

pub fn cell(name: &str) -> Cell {
    let (folder, project) = crate::plumbing::testing::project(&[name]);
    let kit = kit::run(&project).unwrap();
    let (logic, netlist) = logic::run(&project, &kit, name).unwrap();
    Cell { project, kit, logic, netlist, _folder: folder }
}

/// a deck at a hundredth of the configured gmin may move no measure by more than this share of its scale
pub const GMIN_MOVE: f64 = 1e-3;

/// the largest move of any measure of one deck between `gmin` and a hundredth of it, as a share of the
/// scale that `scale` gives that measure from the run at the lower gmin, and where it happened
pub fn gmin_move(
    runner: &Runner,
    gmin: f64,
    mut build: impl FnMut(f64) -> Job,
    scale: impl Fn(&str, &Measures) -> f64,
) -> (f64, String) {
    let configured = build(gmin);
    let mut lower = build(gmin / 100.0);
    assert_eq!((configured.gmin, lower.gmin), (gmin, gmin / 100.0));
    assert_eq!(configured.measures, lower.measures);
    lower.name = format!("{}_lower_gmin", lower.name);
    let measured = runner.run(&[configured.clone(), lower], "gmin", &Tally::default()).unwrap();
    let mut worst = (0.0, String::new());
    for name in &configured.measures {
        let (at_gmin, lower) = (measured[0][name], measured[1][name]);
        // an exact zero, as the current of an input at ground, has not moved; a zero scale makes any move infinite
        let moved = (at_gmin - lower).abs();
        let share = if moved == 0.0 { 0.0 } else { moved / scale(name, &measured[1]) };
        assert!(!share.is_nan(), "{name}: {at_gmin:e} and {lower:e}");
        if share >= worst.0 {
            worst = (
                share,
                format!("{name} of {}: {at_gmin:e} at gmin {gmin:e}, {lower:e} at a hundredth", configured.name),
            );
        }
    }
    eprintln!("largest move {:.2e}, {}", worst.0, worst.1);
    worst
}
