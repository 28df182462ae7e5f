use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cost::{self, Clock};
use crate::liberty::function::Expression;
use crate::plumbing::{Input, Project};
use crate::spice::netlist::{number, Device, Netlist, Polarity, Stress, MODEL_PREFIX};
use crate::spice::runner::Cost;
use crate::stages::dominant::{DelayDominant, Finder, StateLeakage};
use crate::stages::extract;
use crate::stages::kit::{bin_of, only_pg_pin, Kit, PgPin, PgType};
use crate::stages::switch::{reached, Settled};
pub use crate::stages::switch::{vector, when, Arc, LogicalDevice, Sense, SideState};

const MAX_INPUTS: usize = 12;
const MAX_PATHS: usize = 10_000;

/// the supply and bias ports of a cell by their pg_type; the switch-level evaluation drives power and ground
struct Rails<'a> {
    power: &'a str,
    ground: &'a str,
    ports: Vec<&'a str>,
    /// power and nwell at 1, ground and pwell at 0
    levels: BTreeMap<String, bool>,
}

impl<'a> Rails<'a> {
    fn of(pg_pins: &'a [PgPin]) -> Result<Rails<'a>> {
        Ok(Rails {
            power: only_pg_pin(pg_pins, PgType::PrimaryPower)?.name.as_str(),
            ground: only_pg_pin(pg_pins, PgType::PrimaryGround)?.name.as_str(),
            ports: pg_pins.iter().map(|pin| pin.name.as_str()).collect(),
            levels: pg_pins
                .iter()
                .map(|pin| (pin.name.clone(), matches!(pin.pg_type, PgType::PrimaryPower | PgType::Nwell)))
                .collect(),
        })
    }

    fn contains(&self, port: &str) -> bool {
        self.ports.contains(&port)
    }
}

/// a state is an input vector; bit i of its index is inputs[i]
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Logic {
    pub cell: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub truth: Vec<bool>,
    pub function: String,
    pub arcs: Vec<Arc>,
    pub devices: Vec<LogicalDevice>,
    pub delay_dominant: Vec<DelayDominant>,
    /// one entry per state, in state order
    pub leakage: Vec<StateLeakage>,
}

impl Logic {
    pub fn state_count(&self) -> usize {
        1 << self.inputs.len()
    }

    pub fn value(&self, state: usize, input: &str) -> bool {
        let index = self.inputs.iter().position(|name| name == input).expect("input of the cell");
        state >> index & 1 == 1
    }

    pub fn when(&self, state: usize) -> String {
        when(&self.inputs, state)
    }
}

pub fn cdl_path(project: &Project, kit: &Kit) -> PathBuf {
    let config = &project.config.kit;
    extract::cdl_path(&kit.pdk_root, &config.pdk, &config.library)
}

pub(crate) fn inputs(project: &Project, kit: &Kit, cell: &str) -> Vec<Input> {
    vec![Input::File(project.kit_path()), Input::File(project.netlist_path(cell)), Input::File(cdl_path(project, kit))]
}

/// the committed netlist of a cell, whose every finger must carry the layout's geometry
pub fn read_netlist(project: &Project, kit: &Kit, cell: &str) -> Result<Netlist> {
    let path = project.netlist_path(cell);
    let shown = project.shown(&path);
    let text =
        std::fs::read_to_string(&path).with_context(|| format!("reading {shown} (run `vubias extract {cell}`)"))?;
    let netlist = Netlist::parse(&text).with_context(|| format!("parsing {shown}"))?;
    let width = cell_width(project, kit, cell)?;
    check_geometry(&netlist, width)
        .with_context(|| format!("{shown} does not hold the layout's geometry; run `vubias extract {cell}`"))?;
    Ok(netlist)
}

/// row height of a library in um, the height of its placement site
fn row_height(library: &str) -> Result<f64> {
    match library {
        "sky130_fd_sc_hd" => Ok(2.72),
        other => bail!("the row height of library {other} is not known, so its cells have no width"),
    }
}

/// the width of a cell in um, its kit Liberty area over the row height
fn cell_width(project: &Project, kit: &Kit, cell: &str) -> Result<f64> {
    let area = kit.cell(cell)?.area;
    if !(area.is_finite() && area > 0.0) {
        bail!("{cell} has an area of {area} um^2 in the kit Liberty");
    }
    Ok(area / row_height(&project.config.kit.library)?)
}

/// Every finger must give sa and sb, and its active area along the length, sa + l + sb, must fit in the
/// cell's width (um). sd is left optional because the extraction gives it only where the active area holds
/// a next gate.
fn check_geometry(netlist: &Netlist, width: f64) -> Result<()> {
    for device in &netlist.devices {
        let Some(Stress { sa, sb, .. }) = device.stress else {
            bail!("finger {} gives no sa and sb", device.name);
        };
        if !(sa > 0.0 && sb > 0.0) {
            bail!(
                "finger {} gives sa = {} um and sb = {} um, which must be positive",
                device.name,
                number(sa),
                number(sb)
            );
        }

        // a relative margin of 1e-6 absorbs the rounding of the area over the row height
        let span = sa + device.l + sb;
        if span > width * (1.0 + 1e-6) {
            bail!(
                "finger {} spans sa + l + sb = {} + {} + {} = {} um, longer than the cell is wide ({} um)",
                device.name,
                number(sa),
                number(device.l),
                number(sb),
                number(span),
                number(width)
            );
        }
    }
    Ok(())
}

/// the cell's subcircuit of the kit CDL
pub fn read_cdl(project: &Project, kit: &Kit, cell: &str) -> Result<Netlist> {
    let path = cdl_path(project, kit);
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    Netlist::pick(&text, cell).with_context(|| format!("{cell} in {}", path.display()))
}

/// the logic of a cell from its committed netlist, written to build/logic, and the netlist it was read from
pub fn run(project: &Project, kit: &Kit, cell: &str) -> Result<(Logic, Netlist)> {
    let clock = Clock::start();
    project.check_cell(cell)?;
    let stamp = project.stamp(&inputs(project, kit, cell))?;
    let netlist = read_netlist(project, kit, cell)?;
    let cdl = read_cdl(project, kit, cell)?;
    let kit_cell = kit.cell(cell)?;
    let function = kit_cell
        .pins
        .iter()
        .find_map(|pin| (pin.direction == "output").then(|| pin.function.clone()).flatten())
        .with_context(|| format!("{cell} has no output function in the kit Liberty"))?;
    let logic = analyse(&netlist, &cdl, &function, &kit_cell.pg_pins).with_context(|| format!("logic of {cell}"))?;

    // every finger must sit inside one model bin of its device type
    for device in &netlist.devices {
        let kind = device.model.strip_prefix(MODEL_PREFIX).unwrap_or(&device.model);
        bin_of(&kit.bins, kind, device.l, device.w).with_context(|| format!("{cell} device {}", device.name))?;
    }

    project.write_result(&project.logic_path(cell), stamp, &logic)?;
    cost::record(project, "logic", Some(cell), clock, 1, Cost::default())?;
    Ok((logic, netlist))
}

/// build/logic/CELL.json, which must have been made from the present netlist and kit reading
pub fn load(project: &Project, kit: &Kit, cell: &str) -> Result<(Logic, Netlist)> {
    project.check_cell(cell)?;
    let rerun = format!("vubias logic {cell}");
    let logic: Logic = project.read_result(&project.logic_path(cell), &inputs(project, kit, cell), &rerun)?;
    Ok((logic, read_netlist(project, kit, cell)?))
}

/// switch-level function, arcs and logical devices of an extracted cell, checked against its kit CDL and kit Liberty function
pub fn analyse(netlist: &Netlist, cdl: &Netlist, liberty_function: &str, pg_pins: &[PgPin]) -> Result<Logic> {
    let rails = Rails::of(pg_pins).with_context(|| format!("supplies of {}", cdl.name))?;
    let mut extracted_ports = netlist.ports.clone();
    let mut kit_ports = cdl.ports.clone();
    extracted_ports.sort();
    kit_ports.sort();
    if extracted_ports != kit_ports {
        bail!(
            "ports of the extracted {} ({}) differ from the kit CDL ({})",
            cdl.name,
            netlist.ports.join(" "),
            cdl.ports.join(" ")
        );
    }
    let output = output_port(netlist, cdl, &rails)?;
    let inputs: Vec<String> =
        cdl.ports.iter().filter(|port| !rails.contains(port) && **port != output).cloned().collect();
    if inputs.len() > MAX_INPUTS {
        bail!("{} has {} inputs; at most {MAX_INPUTS} are enumerated", cdl.name, inputs.len());
    }

    // switch level
    let (truth, settled): (Vec<bool>, Vec<Settled>) = (0..1usize << inputs.len())
        .map(|state| evaluate(netlist, &rails, &inputs, &output, state))
        .collect::<Result<Vec<_>>>()?
        .into_iter()
        .unzip();

    // kit function
    let kit = Expression::parse(liberty_function).with_context(|| format!("the kit function of {}", cdl.name))?;
    for (state, &value) in truth.iter().enumerate() {
        let expected =
            kit.evaluate_state(&inputs, state).with_context(|| format!("the kit function of {}", cdl.name))?;
        if expected != value {
            bail!(
                "the kit function {output} = {liberty_function} gives {} at {} where the switch-level evaluation of {} gives {}",
                expected as u8,
                vector(&inputs, state),
                cdl.name,
                value as u8
            );
        }
    }

    let function = sum_of_products(&inputs, &truth);
    let arcs = arcs(&inputs, &truth);
    let devices = logical_devices(netlist, cdl)?;

    // dominant devices
    let finder = Finder::new(netlist, &devices, &inputs, &output, &rails.levels, MAX_PATHS)
        .with_context(|| format!("bodies of {}", cdl.name))?;
    let delay_dominant =
        finder.delay_dominant(&arcs, &settled).with_context(|| format!("delay-dominant devices of {}", cdl.name))?;
    let leakage = finder.leakage(&settled).with_context(|| format!("leakage paths of {}", cdl.name))?;
    Ok(Logic { cell: cdl.name.clone(), inputs, output, truth, function, arcs, devices, delay_dominant, leakage })
}

/// the one signal port driven by channels, cross-checked with *.PININFO where the CDL has it
fn output_port(netlist: &Netlist, cdl: &Netlist, rails: &Rails) -> Result<String> {
    let driven: BTreeSet<&String> = netlist
        .devices
        .iter()
        .flat_map(|device| [&device.drain, &device.source])
        .filter(|net| netlist.ports.contains(net) && !rails.contains(net))
        .collect();
    let declared: Vec<&String> =
        cdl.directions.iter().filter(|(_, &direction)| direction == 'O').map(|(pin, _)| pin).collect();
    match (declared.as_slice(), driven.len()) {
        ([output], _) if driven.contains(output) => Ok((*output).clone()),
        ([output], _) => bail!("{} declares output {output}, which no transistor drives", cdl.name),
        ([], 1) => Ok(driven.into_iter().next().unwrap().clone()),
        ([], count) => bail!("{} has {count} signal ports on transistor channels; the output cannot be told", cdl.name),
        (many, _) => bail!("{} declares {} outputs; one is supported", cdl.name, many.len()),
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Level {
    Zero,
    One,
    Floating,
    Conflict,
}

impl Level {
    fn known(self) -> Option<bool> {
        match self {
            Level::Zero => Some(false),
            Level::One => Some(true),
            _ => None,
        }
    }
}

/// output value and net levels of one input vector; nodes settle over repeated passes so that later stages see their gates
fn evaluate(
    netlist: &Netlist,
    rails: &Rails,
    inputs: &[String],
    output: &str,
    state: usize,
) -> Result<(bool, Settled)> {
    let mut levels: BTreeMap<&str, Level> = BTreeMap::new();
    let mut sources: BTreeMap<&str, bool> = BTreeMap::from([(rails.power, true), (rails.ground, false)]);
    for (index, input) in inputs.iter().enumerate() {
        sources.insert(input, state >> index & 1 == 1);
    }
    for device in &netlist.devices {
        for net in [&device.drain, &device.gate, &device.source] {
            if !sources.contains_key(net.as_str()) {
                levels.insert(net, Level::Floating);
            }
        }
    }
    let level_of = |levels: &BTreeMap<&str, Level>, net: &str| -> Option<bool> {
        match sources.get(net) {
            Some(&value) => Some(value),
            None => levels.get(net).and_then(|level| level.known()),
        }
    };

    let mut settled = false;
    for _ in 0..levels.len() + 2 {
        let conducting: Vec<&Device> = netlist
            .devices
            .iter()
            .filter(|device| level_of(&levels, &device.gate) == Some(device.polarity == Polarity::N))
            .collect();
        for device in &conducting {
            if let (Some(&one), Some(&other)) =
                (sources.get(device.drain.as_str()), sources.get(device.source.as_str()))
            {
                if one != other {
                    bail!("{} shorts {} to {} at {}", device.name, device.drain, device.source, vector(inputs, state));
                }
            }
        }
        let channels: Vec<[&str; 2]> =
            conducting.iter().map(|device| [device.drain.as_str(), device.source.as_str()]).collect();
        let high = reached(&channels, &sources, true);
        let low = reached(&channels, &sources, false);
        let next: BTreeMap<&str, Level> = levels
            .keys()
            .map(|&net| {
                let level = match (high.contains(net), low.contains(net)) {
                    (true, true) => Level::Conflict,
                    (true, false) => Level::One,
                    (false, true) => Level::Zero,
                    (false, false) => Level::Floating,
                };
                (net, level)
            })
            .collect();
        if next == levels {
            settled = true;
            break;
        }
        levels = next;
    }
    if !settled {
        bail!("{} does not settle at {}", netlist.name, vector(inputs, state));
    }

    if let Some((net, _)) = levels.iter().find(|(_, &level)| level == Level::Conflict) {
        bail!("{net} of {} is driven both ways at {}", netlist.name, vector(inputs, state));
    }
    if let Some(device) = netlist.devices.iter().find(|device| level_of(&levels, &device.gate).is_none()) {
        bail!("gate {} of {} is left floating at {}", device.gate, device.name, vector(inputs, state));
    }
    let value = match levels.get(output).copied() {
        Some(Level::One) => true,
        Some(Level::Zero) => false,
        _ => bail!("output {output} of {} is driven neither way at {}", netlist.name, vector(inputs, state)),
    };
    let sources: BTreeMap<String, bool> = sources.iter().map(|(&net, &level)| (net.to_string(), level)).collect();
    let mut known = sources.clone();
    known.extend(levels.iter().filter_map(|(&net, level)| level.known().map(|level| (net.to_string(), level))));
    Ok((value, Settled { levels: known, sources }))
}

/// a product term: `care` bits are inputs that appear, `value` their levels
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct Term {
    care: usize,
    value: usize,
}

impl Term {
    fn covers(self, state: usize) -> bool {
        state & self.care == self.value
    }

    /// negated literals sort ahead of plain ones, and absent inputs last, position by position
    fn order(self, count: usize) -> Vec<u8> {
        (0..count).map(|index| if self.care >> index & 1 == 0 { 2 } else { (self.value >> index & 1) as u8 }).collect()
    }

    fn text(self, inputs: &[String]) -> String {
        let literals: Vec<String> = inputs
            .iter()
            .enumerate()
            .filter(|(index, _)| self.care >> index & 1 == 1)
            .map(|(index, name)| if self.value >> index & 1 == 1 { name.clone() } else { format!("!{name}") })
            .collect();
        format!("({})", literals.join("&"))
    }
}

/// prime implicants by Quine-McCluskey, covered by the essential primes and then the widest remaining ones
pub fn sum_of_products(inputs: &[String], truth: &[bool]) -> String {
    let all = (1usize << inputs.len()) - 1;
    let ones: Vec<usize> = (0..truth.len()).filter(|&state| truth[state]).collect();
    if ones.is_empty() {
        return "0".to_string();
    }
    if ones.len() == truth.len() {
        return "1".to_string();
    }

    let mut primes: BTreeSet<Term> = BTreeSet::new();
    let mut current: BTreeSet<Term> = ones.iter().map(|&state| Term { care: all, value: state }).collect();
    while !current.is_empty() {
        let mut next: BTreeSet<Term> = BTreeSet::new();
        let mut merged: BTreeSet<Term> = BTreeSet::new();
        let terms: Vec<Term> = current.iter().copied().collect();
        for (index, &one) in terms.iter().enumerate() {
            for &other in &terms[index + 1..] {
                let difference = one.value ^ other.value;
                if one.care == other.care && difference.count_ones() == 1 {
                    next.insert(Term { care: one.care & !difference, value: one.value & !difference });
                    merged.insert(one);
                    merged.insert(other);
                }
            }
        }
        primes.extend(current.difference(&merged).copied());
        current = next;
    }

    let mut uncovered: BTreeSet<usize> = ones.into_iter().collect();
    let mut chosen: Vec<Term> = Vec::new();
    for &state in uncovered.clone().iter() {
        let covering: Vec<Term> = primes.iter().copied().filter(|term| term.covers(state)).collect();
        if covering.len() == 1 && !chosen.contains(&covering[0]) {
            chosen.push(covering[0]);
        }
    }
    uncovered.retain(|&state| !chosen.iter().any(|term| term.covers(state)));
    while !uncovered.is_empty() {
        let best = primes
            .iter()
            .copied()
            .filter(|term| !chosen.contains(term))
            .max_by_key(|term| {
                (
                    uncovered.iter().filter(|&&state| term.covers(state)).count(),
                    std::cmp::Reverse(term.order(inputs.len())),
                )
            })
            .unwrap();
        chosen.push(best);
        uncovered.retain(|&state| !best.covers(state));
    }
    chosen.sort_by_key(|term| term.order(inputs.len()));
    chosen.iter().map(|term| term.text(inputs)).collect::<Vec<_>>().join(" | ")
}

/// one arc per pin and sense; side states run with the first port as the most significant digit
fn arcs(inputs: &[String], truth: &[bool]) -> Vec<Arc> {
    let mut arcs = Vec::new();
    for (pin_index, pin) in inputs.iter().enumerate() {
        let bit = 1 << pin_index;
        let mut sides: Vec<usize> = (0..truth.len()).filter(|state| state & bit == 0).collect();
        sides.sort_by_key(|&state| (0..inputs.len()).map(|index| state >> index & 1).collect::<Vec<_>>());
        for sense in [Sense::PositiveUnate, Sense::NegativeUnate] {
            let side_states: Vec<SideState> = sides
                .iter()
                .filter(|&&state| {
                    truth[state] != truth[state | bit] && (truth[state | bit] == (sense == Sense::PositiveUnate))
                })
                .map(|&state| side_state(inputs, pin_index, state))
                .collect();
            if !side_states.is_empty() {
                arcs.push(Arc { pin: pin.clone(), sense, side_states });
            }
        }
    }
    arcs
}

fn side_state(inputs: &[String], pin_index: usize, state: usize) -> SideState {
    let mut values = BTreeMap::new();
    let mut literals = Vec::new();
    for (index, name) in inputs.iter().enumerate().filter(|(index, _)| *index != pin_index) {
        let value = state >> index & 1 == 1;
        values.insert(name.clone(), value);
        literals.push(if value { name.clone() } else { format!("!{name}") });
    }
    SideState { values, when: literals.join("&") }
}

/// fingers with equal polarity, gate and channel nets
#[derive(Clone, Debug)]
struct Group {
    polarity: Polarity,
    gate: String,
    terminals: [String; 2],
    names: Vec<String>,
    model: String,
    /// the model with the kit prefix, equal for the extracted and CDL spelling
    kind: String,
    count: u32,
    w: f64,
    l: f64,
}

fn groups(netlist: &Netlist) -> Result<Vec<Group>> {
    let mut groups: Vec<Group> = Vec::new();
    for device in &netlist.devices {
        let mut terminals = [device.drain.clone(), device.source.clone()];
        terminals.sort();
        match groups.iter_mut().find(|group| {
            group.polarity == device.polarity && group.gate == device.gate && group.terminals == terminals
        }) {
            Some(group) => {
                if group.model != device.model || group.l != device.l {
                    bail!(
                        "{} and {} share gate {} and channel nets but differ in model or length",
                        group.names[0],
                        device.name,
                        device.gate
                    );
                }
                group.names.push(device.name.clone());
                group.count += device.multiplier;
                group.w += device.total_width();
            }
            None => groups.push(Group {
                polarity: device.polarity,
                gate: device.gate.clone(),
                terminals,
                names: vec![device.name.clone()],
                model: device.model.clone(),
                kind: device.full_model(),
                count: device.multiplier,
                w: device.total_width(),
                l: device.l,
            }),
        }
    }
    Ok(groups)
}

fn same_size(one: f64, other: f64) -> bool {
    (one - other).abs() <= 1e-9 * one.abs().max(other.abs())
}

/// each extracted group takes the name of the CDL group it matches under one mapping of internal nets,
/// found by trying assignments of extracted internal nets to CDL internal nets; a match needs equal
/// model, gate, channel nets, length, finger count and total width
fn logical_devices(netlist: &Netlist, cdl: &Netlist) -> Result<Vec<LogicalDevice>> {
    let extracted = groups(netlist)?;
    let kit = groups(cdl)?;
    let internal = |groups: &[Group], ports: &[String]| -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for group in groups {
            for net in [&group.gate, &group.terminals[0], &group.terminals[1]] {
                if !ports.contains(net) && !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        nets
    };
    let extracted_internal = internal(&extracted, &netlist.ports);
    let kit_internal = internal(&kit, &cdl.ports);

    // every extracted group needs a CDL group of the same shape before internal names are tried
    let shape = |group: &Group, ports: &[String]| {
        let hide = |net: &String| if ports.contains(net) { net.clone() } else { "*".to_string() };
        let mut terminals = [hide(&group.terminals[0]), hide(&group.terminals[1])];
        terminals.sort();
        (group.kind.clone(), hide(&group.gate), terminals)
    };
    for group in &extracted {
        let fits = kit.iter().any(|other| {
            shape(group, &netlist.ports) == shape(other, &cdl.ports)
                && same_size(group.w, other.w)
                && same_size(group.l, other.l)
                && group.count == other.count
        });
        if !fits {
            bail!(
                "extracted {} ({} gate {} between {} and {}, {} fingers, w {} l {}) matches no device of the kit CDL {}",
                group.names.join(" "),
                group.kind,
                group.gate,
                group.terminals[0],
                group.terminals[1],
                group.count,
                group.w,
                group.l,
                cdl.name
            );
        }
    }
    if extracted.len() != kit.len() || extracted_internal.len() != kit_internal.len() {
        bail!(
            "the extracted {} has {} logical devices on {} internal nets, the kit CDL {} on {}",
            cdl.name,
            extracted.len(),
            extracted_internal.len(),
            kit.len(),
            kit_internal.len()
        );
    }

    let mut mapping: BTreeMap<String, String> = netlist.ports.iter().map(|port| (port.clone(), port.clone())).collect();
    let mut used = vec![false; kit_internal.len()];
    if !assign(0, &extracted_internal, &kit_internal, &mut used, &mut mapping, &extracted, &kit) {
        bail!(
            "no mapping of the internal nets of the extracted {} onto the kit CDL matches every logical device",
            cdl.name
        );
    }

    let mut devices: Vec<(usize, LogicalDevice)> = Vec::new();
    for group in &extracted {
        let partner = matching(group, &mapping, &kit).expect("a complete mapping matches every group");
        let mut cdl_devices = partner.names.clone();
        cdl_devices.sort();
        let position = cdl.devices.iter().position(|device| partner.names.contains(&device.name)).unwrap();
        devices.push((
            position,
            LogicalDevice {
                name: cdl_devices[0].clone(),
                polarity: group.polarity,
                model: group.model.clone(),
                gate: group.gate.clone(),
                terminals: group.terminals.clone(),
                fingers: group.names.clone(),
                w: group.w,
                l: group.l,
                cdl_devices,
            },
        ));
    }
    devices.sort_by_key(|(position, _)| *position);
    Ok(devices.into_iter().map(|(_, device)| device).collect())
}

/// the CDL group an extracted group maps onto, when all its nets are mapped
fn matching<'a>(group: &Group, mapping: &BTreeMap<String, String>, kit: &'a [Group]) -> Option<&'a Group> {
    let gate = mapping.get(&group.gate)?;
    let mut terminals = [mapping.get(&group.terminals[0])?.clone(), mapping.get(&group.terminals[1])?.clone()];
    terminals.sort();
    kit.iter().find(|other| {
        other.kind == group.kind
            && &other.gate == gate
            && other.terminals == terminals
            && same_size(other.w, group.w)
            && same_size(other.l, group.l)
            && other.count == group.count
    })
}

fn assign(
    index: usize,
    extracted_internal: &[String],
    kit_internal: &[String],
    used: &mut [bool],
    mapping: &mut BTreeMap<String, String>,
    extracted: &[Group],
    kit: &[Group],
) -> bool {
    let consistent = extracted.iter().all(|group| {
        let mapped =
            [&group.gate, &group.terminals[0], &group.terminals[1]].iter().all(|net| mapping.contains_key(*net));
        !mapped || matching(group, mapping, kit).is_some()
    });
    if !consistent {
        return false;
    }
    if index == extracted_internal.len() {
        return true;
    }
    for candidate in 0..kit_internal.len() {
        if used[candidate] {
            continue;
        }
        used[candidate] = true;
        mapping.insert(extracted_internal[index].clone(), kit_internal[candidate].clone());
        if assign(index + 1, extracted_internal, kit_internal, used, mapping, extracted, kit) {
            return true;
        }
        mapping.remove(&extracted_internal[index]);
        used[candidate] = false;
    }
    false
}

#[cfg(test)]
mod tests {
    use std::path::{Path, PathBuf};

    use super::*;
    use crate::stages::dominant::{Group, LeakPath, PathKind, StageDevices};

    const LIBRARY: &str = "sky130_fd_sc_hd";

    fn kit_folder() -> PathBuf {
        Path::new(&std::env::var("PDK_ROOT").expect("PDK_ROOT is set for the kit tests"))
            .join("sky130A")
            .join("libs.ref")
            .join(LIBRARY)
    }

    fn committed(cell: &str) -> Netlist {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/cases/{cell}.spice"));
        Netlist::parse(&std::fs::read_to_string(path).unwrap()).unwrap()
    }

    fn kit_cdl(cell: &str) -> Netlist {
        Netlist::pick(&std::fs::read_to_string(kit_folder().join(format!("cdl/{LIBRARY}.cdl"))).unwrap(), cell).unwrap()
    }

    /// the function string of the cell's output pin in the kit tt Liberty
    fn kit_function(cell: &str) -> String {
        let config = crate::config::Config::read(None).unwrap();
        let text = std::fs::read_to_string(kit_folder().join("lib").join(&config.kit.liberty)).unwrap();
        let start = text.find(&format!("cell (\"{cell}\")")).expect("cell in the kit Liberty");
        let rest = &text[start..];
        let attribute = rest.find("function : \"").expect("a function attribute") + "function : \"".len();
        rest[attribute..attribute + rest[attribute..].find('"').unwrap()].to_string()
    }

    fn pg_pins() -> Vec<PgPin> {
        [
            ("VGND", PgType::PrimaryGround),
            ("VNB", PgType::Pwell),
            ("VPB", PgType::Nwell),
            ("VPWR", PgType::PrimaryPower),
        ]
        .into_iter()
        .map(|(name, pg_type)| PgPin { name: name.into(), pg_type, voltage_name: name.into(), related_bias_pin: None })
        .collect()
    }

    fn inverter(extra: &str) -> Netlist {
        Netlist::parse(&format!(
            ".subckt inv A VGND VNB VPB VPWR Y\n*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O\nMN Y A VGND VNB nfet_01v8 w=0.65 l=0.15\nMP Y A VPWR VPB pfet_01v8_hvt w=1 l=0.15\n{extra}.ends\n"
        ))
        .unwrap()
    }

    #[test]
    fn a21oi_1() {
        let cell = "sky130_fd_sc_hd__a21oi_1";
        let netlist = committed(cell);
        assert_eq!(netlist.devices.len(), 6);
        let logic = analyse(&netlist, &kit_cdl(cell), &kit_function(cell), &pg_pins()).unwrap();

        assert_eq!(logic.inputs, ["A1", "A2", "B1"]);
        assert_eq!(logic.output, "Y");
        assert_eq!(logic.state_count(), 8);
        assert_eq!(logic.truth, [true, true, true, false, false, false, false, false]);
        assert_eq!(logic.function, "(!A1&!B1) | (!A2&!B1)");
        let own = Expression::parse(&logic.function).unwrap();
        for state in 0..logic.state_count() {
            assert_eq!(own.evaluate_state(&logic.inputs, state).unwrap(), logic.truth[state]);
        }

        let summary: Vec<(&str, Sense, Vec<&str>)> = logic
            .arcs
            .iter()
            .map(|arc| (arc.pin.as_str(), arc.sense, arc.side_states.iter().map(|side| side.when.as_str()).collect()))
            .collect();
        assert_eq!(
            summary,
            [
                ("A1", Sense::NegativeUnate, vec!["A2&!B1"]),
                ("A2", Sense::NegativeUnate, vec!["A1&!B1"]),
                ("B1", Sense::NegativeUnate, vec!["!A1&!A2", "!A1&A2", "A1&!A2"]),
            ]
        );
        assert_eq!(
            logic.arcs[2].side_states[1].values,
            BTreeMap::from([("A1".to_string(), false), ("A2".to_string(), true)])
        );

        let names: Vec<&str> = logic.devices.iter().map(|device| device.name.as_str()).collect();
        assert_eq!(names, ["MMPA0", "MMPA1", "MMPB0", "MMNA0", "MMNA1", "MMNB0"]);
        assert!(logic.devices.iter().all(|device| device.fingers.len() == 1 && device.l == 0.15));
    }

    #[test]
    fn dropped_term_is_found() {
        let cell = "sky130_fd_sc_hd__a21oi_1";
        let error = analyse(&committed(cell), &kit_cdl(cell), "(!A1&!B1)", &pg_pins()).unwrap_err().to_string();
        assert!(error.contains("gives 0 at A1=1 A2=0 B1=0") && error.contains("gives 1"), "{error}");
        let error = analyse(&committed(cell), &kit_cdl(cell), "(!A1&!B1) | (!A2&!B1) | (A1&A2&B1)", &pg_pins())
            .unwrap_err()
            .to_string();
        assert!(error.contains("gives 1 at A1=1 A2=1 B1=1"), "{error}");
        let error = format!("{:#}", analyse(&committed(cell), &kit_cdl(cell), "(!A1&!C1)", &pg_pins()).unwrap_err());
        assert!(error.contains("C1, which is not an input"), "{error}");
    }

    #[test]
    fn clkinv_8_fingers_merge() {
        let cell = "sky130_fd_sc_hd__clkinv_8";
        let logic = analyse(&committed(cell), &kit_cdl(cell), &kit_function(cell), &pg_pins()).unwrap();
        let shapes: Vec<(&str, usize, f64)> =
            logic.devices.iter().map(|device| (device.name.as_str(), device.fingers.len(), device.w)).collect();
        assert_eq!(shapes.len(), 2);
        assert_eq!((shapes[0].0, shapes[0].1), ("MMIN0", 8));
        assert!((shapes[0].2 - 3.36).abs() < 1e-9);
        assert_eq!((shapes[1].0, shapes[1].1, shapes[1].2), ("MMIP0", 12, 12.0));
    }

    #[test]
    fn every_configured_cell() {
        let config = crate::config::Config::read(None).unwrap();
        for cell in &config.cells {
            let netlist = committed(cell);
            let logic = analyse(&netlist, &kit_cdl(cell), &kit_function(cell), &pg_pins()).unwrap();
            let sides: Vec<String> = logic
                .arcs
                .iter()
                .map(|arc| {
                    format!(
                        "{} {} [{}]",
                        arc.pin,
                        arc.sense.liberty(),
                        arc.side_states.iter().map(|side| side.when.clone()).collect::<Vec<_>>().join(", ")
                    )
                })
                .collect();
            eprintln!(
                "{cell}: {} fingers, {} logical devices, {} arcs, {}; {} = {}",
                netlist.devices.len(),
                logic.devices.len(),
                logic.arcs.len(),
                sides.join("; "),
                logic.output,
                logic.function
            );
        }
    }

    #[test]
    fn switch_level_faults() {
        let good = inverter("");
        let cdl = good.clone();
        let logic = analyse(&good, &cdl, "!A", &pg_pins()).unwrap();
        assert_eq!(logic.truth, [true, false]);
        assert_eq!(logic.arcs[0].side_states[0].when, "");

        let fight = inverter("MK Y VPWR VGND VNB nfet_01v8 w=0.42 l=0.15\n");
        let error = analyse(&fight, &cdl, "!A", &pg_pins()).unwrap_err().to_string();
        assert!(error.contains("Y of inv is driven both ways at A=0"), "{error}");

        let mut open = good.clone();
        open.devices.remove(1);
        let error = analyse(&open, &cdl, "!A", &pg_pins()).unwrap_err().to_string();
        assert!(error.contains("driven neither way at A=0"), "{error}");

        let short = inverter("MK VPWR A VGND VNB nfet_01v8 w=0.42 l=0.15\n");
        let error = analyse(&short, &cdl, "!A", &pg_pins()).unwrap_err().to_string();
        assert!(error.contains("MK shorts VPWR to VGND at A=1"), "{error}");

        let floating = inverter("MF Z Q VGND VNB nfet_01v8 w=0.42 l=0.15\n");
        let error = analyse(&floating, &cdl, "!A", &pg_pins()).unwrap_err().to_string();
        assert!(error.contains("gate Q of MF is left floating"), "{error}");
    }

    #[test]
    fn unmatched_devices() {
        let cdl = inverter("");
        let mut wider = cdl.clone();
        wider.devices[0].w = 0.65 * (1.0 + 1e-6);
        let error = analyse(&wider, &cdl, "!A", &pg_pins()).unwrap_err().to_string();
        assert!(error.contains("extracted MN") && error.contains("matches no device"), "{error}");
        let error = analyse(&cdl, &wider, "!A", &pg_pins()).unwrap_err().to_string();
        assert!(error.contains("extracted MN") && error.contains("matches no device"), "{error}");
        let mut close = cdl.clone();
        close.devices[0].w = 0.65 * (1.0 + 1e-10);
        analyse(&close, &cdl, "!A", &pg_pins()).unwrap();

        let mut standard = cdl.clone();
        standard.devices[1].model = "sky130_fd_pr__pfet_01v8".to_string();
        let error = analyse(&standard, &cdl, "!A", &pg_pins()).unwrap_err().to_string();
        assert!(error.contains("extracted MP (sky130_fd_pr__pfet_01v8 gate A"), "{error}");

        let extra = inverter("MX Y A VGND VNB nfet_01v8 w=0.65 l=0.15\n");
        let error = analyse(&extra, &cdl, "!A", &pg_pins()).unwrap_err().to_string();
        assert!(error.contains("matches no device"), "{error}");

        let mut moved = cdl.clone();
        moved.devices[0].gate = "Y".to_string();
        moved.devices[0].drain = "A".to_string();
        assert!(analyse(&moved, &cdl, "!A", &pg_pins()).is_err());
    }

    #[test]
    fn ports_and_inputs() {
        let cdl = inverter("");
        let mut missing = cdl.clone();
        missing.ports.retain(|port| port != "VPB");
        let error = analyse(&missing, &cdl, "!A", &pg_pins()).unwrap_err().to_string();
        assert!(error.contains("differ from the kit CDL"), "{error}");

        let mut undeclared = cdl.clone();
        undeclared.directions.clear();
        assert_eq!(analyse(&cdl, &undeclared, "!A", &pg_pins()).unwrap().output, "Y");

        let names: Vec<String> = (0..=MAX_INPUTS).map(|index| format!("I{index}")).collect();
        let wide = Netlist::parse(&format!(
            ".subckt wide {} VGND VNB VPB VPWR Y\nMN Y I0 VGND VNB nfet_01v8 w=0.65 l=0.15\nMP Y I0 VPWR VPB pfet_01v8_hvt w=1 l=0.15\n.ends\n",
            names.join(" ")
        ))
        .unwrap();
        let error = analyse(&wide, &wide, "!I0", &pg_pins()).unwrap_err().to_string();
        assert!(error.contains("13 inputs"), "{error}");
    }

    #[test]
    fn written_functions() {
        let inputs: Vec<String> = ["A", "B"].iter().map(|name| name.to_string()).collect();
        assert_eq!(sum_of_products(&inputs, &[true, false, false, true]), "(!A&!B) | (A&B)");
        assert_eq!(sum_of_products(&inputs, &[false; 4]), "0");
        assert_eq!(sum_of_products(&inputs, &[true; 4]), "1");
        assert_eq!(sum_of_products(&inputs, &[false, true, false, true]), "(A)");
    }

    #[test]
    fn to_spice_keeps_every_element() {
        let netlist = committed("sky130_fd_sc_hd__a21oi_1");
        let text = netlist.to_spice("a21oi_deck");
        assert!(text.starts_with(".subckt a21oi_deck A1 A2 B1 VGND VNB VPB VPWR Y\n"));
        let again = Netlist::parse(&text).unwrap();
        assert_eq!((again.devices.len(), again.capacitors.len()), (6, 40));
        assert_eq!(again.devices, netlist.devices);
        assert_eq!(again.capacitors, netlist.capacitors);
        assert!(again.devices.iter().all(|device| device.model.starts_with(MODEL_PREFIX)));
    }

    fn library_cell(cell: &str) -> Logic {
        let cell = format!("{LIBRARY}__{cell}");
        analyse(&committed(&cell), &kit_cdl(&cell), &kit_function(&cell), &pg_pins()).unwrap()
    }

    fn leakage_at<'a>(logic: &'a Logic, when: &str) -> &'a StateLeakage {
        logic.leakage.iter().find(|state| state.when == when).unwrap_or_else(|| panic!("no state {when}"))
    }

    fn channel_paths(state: &StateLeakage) -> Vec<&LeakPath> {
        state.paths.iter().filter(|path| path.kind == PathKind::Channel).collect()
    }

    fn device(name: &str) -> Group {
        Group::Device(name.to_string())
    }

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn cell_of(body: &str) -> Netlist {
        Netlist::parse(&format!(
            ".subckt cell A VGND VNB VPB VPWR Y\n*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O\n{body}.ends\n"
        ))
        .unwrap()
    }

    #[test]
    fn delay_dominant_of_a21oi_b1_rising() {
        let logic = library_cell("a21oi_1");
        let sides = [
            ("A1&!A2", vec!["MMPA1", "MMPB0"]),
            ("!A1&A2", vec!["MMPA0", "MMPB0"]),
            ("!A1&!A2", vec!["MMPA0", "MMPA1", "MMPB0"]),
        ];
        for (when, cut_off) in sides {
            let found: Vec<&DelayDominant> = logic
                .delay_dominant
                .iter()
                .filter(|entry| entry.pin == "B1" && entry.when == when && !entry.output_rises)
                .collect();
            assert_eq!(found.len(), 1, "{when}");
            assert_eq!(found[0].sense, Sense::NegativeUnate);
            let expected = StageDevices {
                node: "Y".into(),
                rises: false,
                conducting: names(&["MMNB0"]),
                cut_off: names(&cut_off),
            };
            assert_eq!(found[0].stages, [expected], "{when}");
        }
        let sides: usize = logic.arcs.iter().map(|arc| arc.side_states.len()).sum();
        assert_eq!(logic.delay_dominant.len(), 2 * sides);
    }

    #[test]
    fn delay_dominant_of_an_internal_stage() {
        let logic = library_cell("buf_1");
        let stage = |node: &str, rises: bool, conducting: &str, cut_off: &str| StageDevices {
            node: node.into(),
            rises,
            conducting: names(&[conducting]),
            cut_off: names(&[cut_off]),
        };
        let edges: Vec<(bool, &[StageDevices])> =
            logic.delay_dominant.iter().map(|entry| (entry.output_rises, entry.stages.as_slice())).collect();
        assert_eq!(
            edges,
            [
                (true, &[stage("a_27_47#", false, "MMIN1", "MMIP1"), stage("X", true, "MMIP2", "MMIN2")][..]),
                (false, &[stage("a_27_47#", true, "MMIP1", "MMIN1"), stage("X", false, "MMIN2", "MMIP2")][..]),
            ]
        );
    }

    #[test]
    fn leakage_of_a21oi_with_a1_high() {
        let logic = library_cell("a21oi_1");
        let state = leakage_at(&logic, "A1&!A2&!B1");
        assert_eq!(
            state.structure,
            Group::Parallel(vec![device("MMNB0"), Group::Series(vec![device("MMNA0"), device("MMNA1")])])
        );
        assert_eq!(state.structure.to_string(), "(MMNB0 | (MMNA0 - MMNA1))");
        assert_eq!(state.dominant, ["MMNA0", "MMNA1", "MMNB0"]);
        assert_eq!(state.weak_nodes, [("a_199_47#".to_string(), true)]);
        let weak: Vec<&LeakPath> = channel_paths(state).into_iter().filter(|path| path.weak).collect();
        assert_eq!(weak.len(), 1);
        assert_eq!((weak[0].high.as_str(), weak[0].low.as_str()), ("a_199_47#", "VGND"));
        assert_eq!(weak[0].series, [["MMNA1"]]);
        assert_eq!(weak[0].fed_by, ["MMNA0"]);
    }

    #[test]
    fn leakage_of_a21oi_with_a1_and_a2_high() {
        let logic = library_cell("a21oi_1");
        let state = leakage_at(&logic, "A1&A2&!B1");
        assert_eq!(
            state.structure,
            Group::Series(vec![device("MMPB0"), Group::Parallel(vec![device("MMPA0"), device("MMPA1")])])
        );
        assert_eq!(state.structure.to_string(), "(MMPB0 - (MMPA0 | MMPA1))");
        assert_eq!(state.weak_nodes, [("a_113_297#".to_string(), false)]);
        let channel = channel_paths(state);
        assert_eq!(channel.len(), 1);
        assert_eq!((channel[0].high.as_str(), channel[0].low.as_str()), ("VPWR", "a_113_297#"));
        assert_eq!(channel[0].series, [["MMPA0", "MMPA1"]]);
        assert_eq!(channel[0].fed_by, ["MMPB0"]);
        assert!(channel[0].weak);
    }

    #[test]
    fn leakage_of_a21oi_with_every_input_high() {
        let logic = library_cell("a21oi_1");
        let state = leakage_at(&logic, "A1&A2&B1");
        let body = LeakPath {
            kind: PathKind::Body,
            high: "VPB".into(),
            low: "Y".into(),
            series: vec![names(&["MMPB0"])],
            fed_by: vec![],
            weak: false,
        };
        assert!(state.paths.contains(&body), "{:?}", state.paths);
        assert!(state.dominant.contains(&"MMPB0".to_string()));
        assert_eq!(state.structure.to_string(), "((MMPA0 | MMPA1) - MMPB0)");
        assert!(state.weak_nodes.is_empty());
    }

    #[test]
    fn two_off_devices_in_a_stack_are_one_path_of_two_bundles() {
        let logic = library_cell("nand2_1");
        let state = leakage_at(&logic, "!A&!B");
        let channel = channel_paths(state);
        assert_eq!(channel.len(), 1);
        assert_eq!((channel[0].high.as_str(), channel[0].low.as_str()), ("Y", "VGND"));
        assert_eq!(channel[0].series, [["MMN0"], ["MMN1"]]);
        assert!(channel[0].fed_by.is_empty() && !channel[0].weak);
        assert_eq!(state.structure.to_string(), "(MMN0 - MMN1)");
    }

    #[test]
    fn two_off_devices_between_the_same_nets_are_one_bundle() {
        let logic = library_cell("nand2_1");
        let state = leakage_at(&logic, "A&B");
        let channel = channel_paths(state);
        assert_eq!(channel.len(), 1);
        assert_eq!(channel[0].series, [["MMP0", "MMP1"]]);
        assert_eq!(state.structure, Group::Parallel(vec![device("MMP0"), device("MMP1")]));
    }

    #[test]
    fn a_device_in_two_paths_is_placed_once() {
        let logic = library_cell("nand2_1");
        let state = leakage_at(&logic, "A&B");
        let kinds: Vec<(PathKind, &str)> =
            state.paths.iter().map(|path| (path.kind, path.series[0][0].as_str())).collect();
        assert_eq!(kinds, [(PathKind::Channel, "MMP0"), (PathKind::Body, "MMP0"), (PathKind::Body, "MMP1")]);
        assert_eq!(state.structure.devices(), ["MMP0", "MMP1"]);
        assert_eq!(state.dominant, ["MMP0", "MMP1"]);
    }

    #[test]
    fn a_weak_node_fed_through_a_chain_of_two() {
        let logic = library_cell("nand3_2");
        let state = leakage_at(&logic, "A&B&!C");
        assert_eq!(state.weak_nodes, [("a_277_47#".to_string(), true), ("a_27_47#".to_string(), true)]);
        let channel = channel_paths(state);
        assert_eq!(channel.len(), 1);
        assert_eq!((channel[0].high.as_str(), channel[0].series.as_slice()), ("a_277_47#", &[names(&["MMN2"])][..]));
        assert_eq!(channel[0].fed_by, ["MMN0", "MMN1"]);
        assert_eq!(state.structure, Group::Series(vec![device("MMN0"), device("MMN1"), device("MMN2")]));
    }

    #[test]
    fn a_stack_with_an_on_device_between_floating_nets() {
        let logic = library_cell("nand3_2");
        let state = leakage_at(&logic, "!A&B&!C");
        assert!(state.weak_nodes.is_empty());
        let channel = channel_paths(state);
        assert_eq!(channel.len(), 1);
        assert_eq!(channel[0].series, [["MMN0"], ["MMN1"], ["MMN2"]]);
        assert_eq!(state.structure.to_string(), "(MMN0 - MMN1 - MMN2)");
    }

    #[test]
    fn a_state_without_leakage_has_an_empty_structure() {
        let gate = cell_of("MN A VPWR Y VNB nfet_01v8 w=0.65 l=0.15\nMP A VGND Y VPB pfet_01v8_hvt w=1 l=0.15\n");
        let logic = analyse(&gate, &gate, "A", &pg_pins()).unwrap();
        assert_eq!(logic.leakage.len(), 2);
        for state in &logic.leakage {
            assert_eq!(state.structure, Group::Parallel(vec![]));
            assert_eq!(state.structure, Group::none());
            assert_eq!(state.structure.to_string(), "()");
            assert!(state.paths.is_empty() && state.dominant.is_empty() && state.weak_nodes.is_empty());
        }
    }

    #[test]
    fn group_order_does_not_follow_input_order() {
        let stack = Group::series(vec![device("A"), device("B")]);
        let one = Group::parallel(vec![stack.clone(), device("Z")]);
        let other = Group::parallel(vec![device("Z"), stack.clone()]);
        assert_eq!(one, other);
        assert_eq!(one.to_string(), "(Z | (A - B))");
        assert_eq!(Group::parallel(vec![device("N2"), device("N1")]).to_string(), "(N1 | N2)");
        assert_eq!(Group::parallel(vec![device("N1"), device("N2")]).to_string(), "(N1 | N2)");
        assert_eq!(Group::series(vec![device("N2"), device("N1")]).to_string(), "(N2 - N1)");
        assert_eq!(Group::series(vec![device("N1")]), device("N1"));
        assert_eq!(
            Group::parallel(vec![Group::parallel(vec![device("N1"), device("N2")]), device("N3")]).devices(),
            ["N1", "N2", "N3"]
        );
        assert_eq!(Group::parallel(vec![]), Group::none());
    }

    #[test]
    fn dominant_devices_do_not_follow_netlist_order() {
        let cell = "sky130_fd_sc_hd__a21oi_1";
        let logic = library_cell("a21oi_1");
        let mut netlist = committed(cell);
        netlist.devices.reverse();
        let mut cdl = kit_cdl(cell);
        cdl.devices.reverse();
        let reversed = analyse(&netlist, &cdl, &kit_function(cell), &pg_pins()).unwrap();
        assert_eq!(reversed.delay_dominant, logic.delay_dominant);
        assert_eq!(reversed.leakage, logic.leakage);
    }

    #[test]
    fn every_configured_cell_places_each_device_once() {
        let config = crate::config::Config::read(None).unwrap();
        for cell in &config.cells {
            let logic = analyse(&committed(cell), &kit_cdl(cell), &kit_function(cell), &pg_pins()).unwrap();
            assert_eq!(logic.leakage.len(), logic.state_count(), "{cell}");
            for (index, state) in logic.leakage.iter().enumerate() {
                assert_eq!((state.state, state.when.as_str()), (index, logic.when(index).as_str()), "{cell}");
                let mut placed = state.structure.devices();
                placed.sort();
                assert_eq!(placed, state.dominant, "{cell} {}", state.when);
                placed.dedup();
                assert_eq!(placed, state.dominant, "{cell} {}", state.when);
                assert_ne!(state.structure, Group::none(), "{cell} {}", state.when);
            }
            for entry in &logic.delay_dominant {
                let last = entry.stages.last().unwrap();
                assert_eq!((last.node.as_str(), last.rises), (logic.output.as_str(), entry.output_rises), "{cell}");
                assert!(entry.stages.iter().all(|stage| !stage.conducting.is_empty() && !stage.cut_off.is_empty()));
            }
            let structures: Vec<String> =
                logic.leakage.iter().map(|state| format!("{} {}", state.when, state.structure)).collect();
            eprintln!("{cell}: {} states; {}", logic.state_count(), structures.join("; "));
        }
    }

    #[test]
    fn garbled_cells_still_fail() {
        let cdl = inverter("");
        let fight = inverter("MK Y VPWR VGND VNB nfet_01v8 w=0.42 l=0.15\n");
        let error = analyse(&fight, &fight, "!A", &pg_pins()).unwrap_err().to_string();
        assert!(error.contains("Y of inv is driven both ways at A=0"), "{error}");
        let floating = inverter("MF Z Q VGND VNB nfet_01v8 w=0.42 l=0.15\n");
        let error = analyse(&floating, &floating, "!A", &pg_pins()).unwrap_err().to_string();
        assert!(error.contains("gate Q of MF is left floating"), "{error}");

        // the finder checks its own states
        let logic = analyse(&cdl, &cdl, "!A", &pg_pins()).unwrap();
        let pins = pg_pins();
        let rails = Rails::of(&pins).unwrap();
        let finder = Finder::new(&cdl, &logic.devices, &logic.inputs, &logic.output, &rails.levels, MAX_PATHS).unwrap();
        let rails_only: BTreeMap<String, bool> = BTreeMap::from([("VGND".into(), false), ("VPWR".into(), true)]);
        let unsettled = Settled { levels: rails_only.clone(), sources: rails_only };
        let error = finder.leakage(&[unsettled]).unwrap_err().to_string();
        assert!(error.contains("gate A of MN is left floating at A=0"), "{error}");
    }

    #[test]
    fn garbled_bodies() {
        let wrong = cell_of("MN Y A VGND Y nfet_01v8 w=0.65 l=0.15\nMP Y A VPWR VPB pfet_01v8_hvt w=1 l=0.15\n");
        let error = format!("{:#}", analyse(&wrong, &wrong, "!A", &pg_pins()).unwrap_err());
        assert!(error.contains("body Y of MN is not a supply or bias port"), "{error}");

        let split = cell_of(
            "MN1 Y A VGND VNB nfet_01v8 w=0.65 l=0.15\nMN2 Y A VGND VPB nfet_01v8 w=0.65 l=0.15\nMP Y A VPWR VPB pfet_01v8_hvt w=1 l=0.15\n",
        );
        let error = format!("{:#}", analyse(&split, &split, "!A", &pg_pins()).unwrap_err());
        assert!(error.contains("the fingers of MN1 sit on the bodies VNB and VPB"), "{error}");
    }

    #[test]
    fn a_bridge_of_off_devices_fails() {
        let bridge = cell_of(
            "MP Y A VPWR VPB pfet_01v8_hvt w=1 l=0.15\n\
             MNA Y A n1 VNB nfet_01v8 w=0.65 l=0.15\n\
             MNB Y A n2 VNB nfet_01v8 w=0.65 l=0.15\n\
             MNC n1 A n2 VNB nfet_01v8 w=0.65 l=0.15\n\
             MND n1 A VGND VNB nfet_01v8 w=0.65 l=0.15\n\
             MNE n2 A VGND VNB nfet_01v8 w=0.65 l=0.15\n",
        );
        let error = format!("{:#}", analyse(&bridge, &bridge, "!A", &pg_pins()).unwrap_err());
        assert!(error.contains("the leakage paths at A=0 do not reduce to series and parallel groups"), "{error}");

        // without the bridge device the same network reduces
        let ladder = cell_of(
            "MP Y A VPWR VPB pfet_01v8_hvt w=1 l=0.15\n\
             MNA Y A n1 VNB nfet_01v8 w=0.65 l=0.15\n\
             MNB Y A n2 VNB nfet_01v8 w=0.65 l=0.15\n\
             MND n1 A VGND VNB nfet_01v8 w=0.65 l=0.15\n\
             MNE n2 A VGND VNB nfet_01v8 w=0.65 l=0.15\n",
        );
        let logic = analyse(&ladder, &ladder, "!A", &pg_pins()).unwrap();
        assert_eq!(logic.leakage[0].structure.to_string(), "((MNA - MND) | (MNB - MNE))");
    }

    #[test]
    fn every_committed_finger_carries_its_geometry_within_the_cell() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases");
        let mut cells: Vec<String> = std::fs::read_dir(folder)
            .unwrap()
            .filter_map(|entry| entry.unwrap().file_name().to_str()?.strip_suffix(".spice").map(String::from))
            .collect();
        cells.sort();
        assert_eq!(cells.len(), 8, "{cells:?}");
        let names: Vec<&str> = cells.iter().map(String::as_str).collect();
        let (_folder, project) = crate::plumbing::testing::project(&names);
        let kit = crate::stages::kit::run(&project).unwrap();
        for cell in &cells {
            let netlist = read_netlist(&project, &kit, cell).unwrap();
            let width = cell_width(&project, &kit, cell).unwrap();
            let (finger, span) = netlist
                .devices
                .iter()
                .map(|device| {
                    let stress = device.stress.unwrap();
                    (device.name.as_str(), stress.sa + device.l + stress.sb)
                })
                .max_by(|a, b| a.1.total_cmp(&b.1))
                .unwrap();
            eprintln!("{cell}: width {width:.3} um, longest finger {finger} at {span:.3} um");
        }
    }

    #[test]
    fn a_finger_of_no_positive_sa_fails_the_check() {
        let mut netlist = committed("sky130_fd_sc_hd__nand2_1");
        check_geometry(&netlist, 1.38).unwrap();
        netlist.devices[1].stress.as_mut().unwrap().sa = 0.0;
        let error = check_geometry(&netlist, 1.38).unwrap_err().to_string();
        assert!(error.starts_with(&format!("finger {} gives sa = 0 um", netlist.devices[1].name)), "{error}");
    }

    #[test]
    fn path_limit() {
        let cell = "sky130_fd_sc_hd__a21oi_1";
        let netlist = committed(cell);
        let logic = library_cell("a21oi_1");
        let pins = pg_pins();
        let rails = Rails::of(&pins).unwrap();
        let settled: Vec<Settled> = (0..logic.state_count())
            .map(|state| evaluate(&netlist, &rails, &logic.inputs, &logic.output, state).unwrap().1)
            .collect();
        let finder =
            |limit| Finder::new(&netlist, &logic.devices, &logic.inputs, &logic.output, &rails.levels, limit).unwrap();

        // two paths leave Y at A1=0 A2=0 B1=0, and no search finds more
        assert_eq!(finder(2).leakage(&settled).unwrap(), logic.leakage);
        assert_eq!(finder(1).delay_dominant(&logic.arcs, &settled).unwrap(), logic.delay_dominant);
        let error = finder(1).leakage(&settled).unwrap_err().to_string();
        assert!(error.contains("the leakage at A1=0 A2=0 B1=0 has more than 1 paths"), "{error}");
    }
}
