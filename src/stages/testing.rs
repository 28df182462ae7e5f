use crate::plumbing::Project;
use crate::spice::netlist::Netlist;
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

pub fn cell(name: &str) -> Cell {
    let (folder, project) = crate::plumbing::testing::project(&[name]);
    let kit = kit::run(&project).unwrap();
    let (logic, netlist) = logic::run(&project, &kit, name).unwrap();
    Cell { project, kit, logic, netlist, _folder: folder }
}
