use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::spice::netlist::{Netlist, Polarity};
use crate::stages::switch::{reached, vector, when, Arc, LogicalDevice, Sense, Settled};

/// devices that set one output edge of an arc under one side state
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DelayDominant {
    pub pin: String,
    pub sense: Sense,
    pub when: String,
    pub output_rises: bool,
    /// every stage output that changes level, internal nodes by name and the cell output last
    pub stages: Vec<StageDevices>,
}

/// logical device names, sorted
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct StageDevices {
    pub node: String,
    pub rises: bool,
    pub conducting: Vec<String>,
    pub cut_off: Vec<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub enum PathKind {
    Channel,
    Body,
}

/// a channel path runs from a net at 1 to a net at 0 through off devices and floating nets; a body path is
/// one off device from a channel terminal to its body
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct LeakPath {
    pub kind: PathKind,
    pub high: String,
    pub low: String,
    /// bundles of parallel devices, high end first
    pub series: Vec<Vec<String>>,
    /// conducting devices that pass a weak level to an end, outermost first
    pub fed_by: Vec<String>,
    pub weak: bool,
}

/// series members run from the high end, except that devices feeding a weak level are listed ahead of the
/// group they feed
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum Group {
    Device(String),
    Series(Vec<Group>),
    Parallel(Vec<Group>),
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct StateLeakage {
    pub state: usize,
    pub when: String,
    pub paths: Vec<LeakPath>,
    /// an empty Parallel when no off device has a voltage across it
    pub structure: Group,
    pub dominant: Vec<String>,
    /// nets whose level is passed only through a conducting device of the wrong type
    pub weak_nodes: Vec<(String, bool)>,
}

impl Group {
    /// the empty structure of a state without leakage
    pub fn none() -> Group {
        Group::Parallel(Vec::new())
    }

    /// device names in the order they are written
    pub fn devices(&self) -> Vec<String> {
        match self {
            Group::Device(name) => vec![name.clone()],
            Group::Series(members) | Group::Parallel(members) => members.iter().flat_map(Group::devices).collect(),
        }
    }

    /// nested series are flattened and a single member stands alone
    pub fn series(members: Vec<Group>) -> Group {
        let mut flat = Vec::new();
        for member in members {
            match member {
                Group::Series(inner) => flat.extend(inner),
                other => flat.push(other),
            }
        }
        if flat.len() == 1 {
            flat.pop().unwrap()
        } else {
            Group::Series(flat)
        }
    }

    /// members ordered by device count and then by text, so the result does not depend on netlist order
    pub fn parallel(members: Vec<Group>) -> Group {
        let mut flat = Vec::new();
        for member in members {
            match member {
                Group::Parallel(inner) => flat.extend(inner),
                other => flat.push(other),
            }
        }
        flat.sort_by_cached_key(|member| (member.devices().len(), member.to_string()));
        match flat.len() {
            0 => Group::none(),
            1 => flat.pop().unwrap(),
            _ => Group::Parallel(flat),
        }
    }

    /// the group without the given devices, or nothing when none is left
    fn without(&self, placed: &BTreeSet<String>) -> Option<Group> {
        match self {
            Group::Device(name) => (!placed.contains(name)).then(|| self.clone()),
            Group::Series(members) => {
                let kept: Vec<Group> = members.iter().filter_map(|member| member.without(placed)).collect();
                (!kept.is_empty()).then(|| Group::series(kept))
            }
            Group::Parallel(members) => {
                let kept: Vec<Group> = members.iter().filter_map(|member| member.without(placed)).collect();
                (!kept.is_empty()).then(|| Group::parallel(kept))
            }
        }
    }
}

/// `(MMN2 | (MMN0 - MMN1))`: `|` side by side, `-` in series, `()` for no leakage
impl fmt::Display for Group {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        let joined = |members: &[Group], separator: &str| {
            members.iter().map(|member| member.to_string()).collect::<Vec<_>>().join(separator)
        };
        match self {
            Group::Device(name) => write!(formatter, "{name}"),
            Group::Series(members) => write!(formatter, "({})", joined(members, " - ")),
            Group::Parallel(members) => write!(formatter, "({})", joined(members, " | ")),
        }
    }
}

/// the cell as the finder sees it: logical devices with their bodies, and the driven ports
pub(crate) struct Finder<'a> {
    devices: &'a [LogicalDevice],
    /// body net and its level, by device
    bodies: Vec<(String, bool)>,
    inputs: &'a [String],
    output: &'a str,
    /// most paths one search may list before it gives up
    limit: usize,
}

/// parallel devices between one pair of nets
struct Bundle {
    nets: [String; 2],
    devices: Vec<usize>,
}

impl Bundle {
    fn other(&self, net: &str) -> &str {
        if self.nets[0] == net {
            &self.nets[1]
        } else {
            &self.nets[0]
        }
    }
}

/// how a search treats the net it has reached
#[derive(Clone, Copy, PartialEq)]
enum Reach {
    End,
    Through,
    Blocked,
}

/// a simple path: its nets, first to last, and the bundles between them
struct Trail {
    nets: Vec<String>,
    bundles: Vec<usize>,
}

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Node {
    Start,
    End,
    Net(String),
}

struct Edge {
    from: Node,
    to: Node,
    group: Group,
}

/// one input vector after it has settled
struct View<'a> {
    finder: &'a Finder<'a>,
    settled: &'a Settled,
    state: usize,
    on: Vec<bool>,
}

impl<'a> Finder<'a> {
    pub(crate) fn new(
        netlist: &Netlist,
        devices: &'a [LogicalDevice],
        inputs: &'a [String],
        output: &'a str,
        bias: &BTreeMap<String, bool>,
        limit: usize,
    ) -> Result<Finder<'a>> {
        let mut bodies = Vec::new();
        for device in devices {
            let mut found: BTreeSet<&str> = BTreeSet::new();
            for finger in &device.fingers {
                let extracted = netlist
                    .devices
                    .iter()
                    .find(|candidate| &candidate.name == finger)
                    .with_context(|| format!("finger {finger} of {} is not in the netlist", device.name))?;
                found.insert(&extracted.bulk);
            }
            let body = match found.into_iter().collect::<Vec<_>>().as_slice() {
                [body] => body.to_string(),
                [] => bail!("{} has no fingers", device.name),
                many => bail!("the fingers of {} sit on the bodies {}", device.name, many.join(" and ")),
            };
            let level = *bias
                .get(&body)
                .with_context(|| format!("body {body} of {} is not a supply or bias port", device.name))?;
            bodies.push((body, level));
        }
        Ok(Finder { devices, bodies, inputs, output, limit })
    }

    /// both output edges of every side state of every arc, in arc order
    pub(crate) fn delay_dominant(&self, arcs: &[Arc], settled: &[Settled]) -> Result<Vec<DelayDominant>> {
        let stages = self.stage_nets(settled)?;
        let mut found = Vec::new();
        for arc in arcs {
            let bit = 1 << self.input_index(&arc.pin)?;
            for side in &arc.side_states {
                let mut base = 0;
                for (name, &value) in &side.values {
                    if value {
                        base |= 1 << self.input_index(name)?;
                    }
                }
                for output_rises in [true, false] {
                    let pin_rises = output_rises == (arc.sense == Sense::PositiveUnate);
                    let (before, after) = if pin_rises { (base, base | bit) } else { (base | bit, base) };
                    let old = self.view(settled, before)?;
                    let new = self.view(settled, after)?;
                    let mut changed = Vec::new();
                    for node in &stages {
                        let was = old.level(node).with_context(|| old.unknown(node))?;
                        let is = new.level(node).with_context(|| new.unknown(node))?;
                        if was == is {
                            continue;
                        }
                        let conducting = new.joined(node, is)?;
                        let held = old.joined(node, was)?;
                        changed.push(StageDevices {
                            node: node.clone(),
                            rises: is,
                            conducting: self.names(conducting.iter().copied()),
                            cut_off: self.names(held.difference(&conducting).copied()),
                        });
                    }
                    if !changed.last().is_some_and(|stage| stage.node == self.output && stage.rises == output_rises) {
                        bail!(
                            "{} does not {} from {} to {}",
                            self.output,
                            if output_rises { "rise" } else { "fall" },
                            vector(self.inputs, before),
                            vector(self.inputs, after)
                        );
                    }
                    found.push(DelayDominant {
                        pin: arc.pin.clone(),
                        sense: arc.sense,
                        when: side.when.clone(),
                        output_rises,
                        stages: changed,
                    });
                }
            }
        }
        Ok(found)
    }

    /// one entry per state, in state order
    pub(crate) fn leakage(&self, settled: &[Settled]) -> Result<Vec<StateLeakage>> {
        (0..settled.len()).map(|state| self.view(settled, state)?.leakage()).collect()
    }

    fn view<'b>(&'b self, settled: &'b [Settled], state: usize) -> Result<View<'b>> {
        let settled = settled.get(state).with_context(|| format!("state {state} has not been evaluated"))?;
        let mut on = Vec::new();
        for device in self.devices {
            let gate = settled.levels.get(&device.gate).with_context(|| {
                format!("gate {} of {} is left floating at {}", device.gate, device.name, vector(self.inputs, state))
            })?;
            on.push(*gate == (device.polarity == Polarity::N));
        }
        Ok(View { finder: self, settled, state, on })
    }

    fn input_index(&self, name: &str) -> Result<usize> {
        self.inputs.iter().position(|input| input == name).with_context(|| format!("{name} is not an input"))
    }

    fn names(&self, indices: impl Iterator<Item = usize>) -> Vec<String> {
        let mut names: Vec<String> = indices.map(|index| self.devices[index].name.clone()).collect();
        names.sort();
        names.dedup();
        names
    }

    /// nets that drive a gate, by name, and the cell output last
    fn stage_nets(&self, settled: &[Settled]) -> Result<Vec<String>> {
        let sources = &settled.first().context("no state has been evaluated")?.sources;
        let gates: BTreeSet<&String> = self
            .devices
            .iter()
            .map(|device| &device.gate)
            .filter(|net| !sources.contains_key(*net) && net.as_str() != self.output)
            .collect();
        let mut nets: Vec<String> = gates.into_iter().cloned().collect();
        nets.push(self.output.to_string());
        Ok(nets)
    }

    /// devices grouped by their channel nets, devices sorted by name
    fn bundles(&self, keep: impl Fn(usize) -> bool) -> Vec<Bundle> {
        let mut pairs: BTreeMap<[String; 2], Vec<usize>> = BTreeMap::new();
        for (index, device) in self.devices.iter().enumerate() {
            if keep(index) && device.terminals[0] != device.terminals[1] {
                let mut nets = device.terminals.clone();
                nets.sort();
                pairs.entry(nets).or_default().push(index);
            }
        }
        pairs
            .into_iter()
            .map(|(nets, mut devices)| {
                devices.sort_by(|one, other| self.devices[*one].name.cmp(&self.devices[*other].name));
                Bundle { nets, devices }
            })
            .collect()
    }

    fn bundle_group(&self, bundle: &Bundle) -> Group {
        Group::parallel(bundle.devices.iter().map(|&index| Group::Device(self.devices[index].name.clone())).collect())
    }

    /// simple paths from `start` over the bundles, ending where `reach` says so
    fn trails(&self, start: &str, bundles: &[Bundle], reach: &dyn Fn(&str) -> Reach, what: &str) -> Result<Vec<Trail>> {
        let mut found = Vec::new();
        let mut trail = Trail { nets: vec![start.to_string()], bundles: Vec::new() };
        self.extend(&mut trail, bundles, reach, &mut found, what)?;
        Ok(found)
    }

    fn extend(
        &self,
        trail: &mut Trail,
        bundles: &[Bundle],
        reach: &dyn Fn(&str) -> Reach,
        found: &mut Vec<Trail>,
        what: &str,
    ) -> Result<()> {
        let here = trail.nets.last().unwrap().clone();
        for (index, bundle) in bundles.iter().enumerate() {
            if !bundle.nets.contains(&here) {
                continue;
            }
            let next = bundle.other(&here).to_string();
            if trail.nets.contains(&next) {
                continue;
            }
            let kind = reach(&next);
            if kind == Reach::Blocked {
                continue;
            }
            trail.nets.push(next);
            trail.bundles.push(index);
            if kind == Reach::End {
                if found.len() == self.limit {
                    bail!("{what} has more than {} paths", self.limit);
                }
                found.push(Trail { nets: trail.nets.clone(), bundles: trail.bundles.clone() });
            } else {
                self.extend(trail, bundles, reach, found, what)?;
            }
            trail.nets.pop();
            trail.bundles.pop();
        }
        Ok(())
    }

    /// the series-parallel group of trails that share their first and last nets as two terminals
    fn combine(&self, trails: &[Trail], bundles: &[Bundle], what: &str) -> Result<Group> {
        let node = |trail: &Trail, position: usize| {
            if position == 0 {
                Node::Start
            } else if position + 1 == trail.nets.len() {
                Node::End
            } else {
                Node::Net(trail.nets[position].clone())
            }
        };
        let mut used: BTreeSet<usize> = BTreeSet::new();
        let mut edges: Vec<Edge> = Vec::new();
        for trail in trails {
            for (position, &bundle) in trail.bundles.iter().enumerate() {
                if used.insert(bundle) {
                    edges.push(Edge {
                        from: node(trail, position),
                        to: node(trail, position + 1),
                        group: self.bundle_group(&bundles[bundle]),
                    });
                }
            }
        }

        loop {
            if let Some((one, other)) = parallel_pair(&edges) {
                let removed = edges.remove(other);
                let kept = &mut edges[one];
                kept.group = Group::parallel(vec![kept.group.clone(), removed.group]);
                continue;
            }
            if let Some((into, out)) = series_pair(&edges) {
                let (first, second) = if into > out {
                    (edges.remove(into), edges.remove(out))
                } else {
                    let second = edges.remove(out);
                    (edges.remove(into), second)
                };
                edges.push(Edge {
                    from: first.from,
                    to: second.to,
                    group: Group::series(vec![first.group, second.group]),
                });
                continue;
            }
            break;
        }
        match edges.as_slice() {
            [edge] if edge.from == Node::Start && edge.to == Node::End => Ok(edge.group.clone()),
            _ => {
                let left: Vec<String> = edges.iter().map(|edge| edge.group.to_string()).collect();
                bail!("{what} do not reduce to series and parallel groups ({} are left)", left.join(", "))
            }
        }
    }
}

/// two edges between the same nodes, either way round
fn parallel_pair(edges: &[Edge]) -> Option<(usize, usize)> {
    for (one, edge) in edges.iter().enumerate() {
        for (other, candidate) in edges.iter().enumerate().skip(one + 1) {
            if (candidate.from == edge.from && candidate.to == edge.to)
                || (candidate.from == edge.to && candidate.to == edge.from)
            {
                return Some((one, other));
            }
        }
    }
    None
}

/// the edges into and out of an inner node that has no other edge
fn series_pair(edges: &[Edge]) -> Option<(usize, usize)> {
    let inner: BTreeSet<&Node> =
        edges.iter().flat_map(|edge| [&edge.from, &edge.to]).filter(|node| matches!(node, Node::Net(_))).collect();
    for node in inner {
        let touching: Vec<usize> =
            (0..edges.len()).filter(|&index| &edges[index].from == node || &edges[index].to == node).collect();
        if let [one, other] = touching[..] {
            if &edges[one].to == node && &edges[other].from == node {
                return Some((one, other));
            }
            if &edges[other].to == node && &edges[one].from == node {
                return Some((other, one));
            }
        }
    }
    None
}

impl<'a> View<'a> {
    fn level(&self, net: &str) -> Option<bool> {
        self.settled.levels.get(net).copied()
    }

    fn unknown(&self, net: &str) -> String {
        format!("{net} is driven neither way at {}", vector(self.finder.inputs, self.state))
    }

    fn what(&self) -> String {
        vector(self.finder.inputs, self.state)
    }

    /// conducting devices on the paths that join a node to the sources of its level
    fn joined(&self, node: &str, value: bool) -> Result<BTreeSet<usize>> {
        let bundles = self.finder.bundles(|index| self.on[index]);
        let sources = &self.settled.sources;
        let reach = |net: &str| match sources.get(net) {
            Some(&level) if level == value => Reach::End,
            Some(_) => Reach::Blocked,
            None => Reach::Through,
        };
        let what = format!("{node} at {}", self.what());
        let trails = self.finder.trails(node, &bundles, &reach, &what)?;
        Ok(trails.iter().flat_map(|trail| &trail.bundles).flat_map(|&bundle| bundles[bundle].devices.clone()).collect())
    }

    /// nets driven through conducting pfets to a 1 or conducting nfets to a 0, the sources included
    fn strong(&self) -> BTreeSet<String> {
        let sources: BTreeMap<&str, bool> =
            self.settled.sources.iter().map(|(net, &level)| (net.as_str(), level)).collect();
        let mut found: BTreeSet<String> = self.settled.sources.keys().cloned().collect();
        for (value, polarity) in [(true, Polarity::P), (false, Polarity::N)] {
            let channels: Vec<[&str; 2]> = self
                .finder
                .devices
                .iter()
                .enumerate()
                .filter(|&(index, device)| self.on[index] && device.polarity == polarity)
                .map(|(_, device)| [device.terminals[0].as_str(), device.terminals[1].as_str()])
                .collect();
            found.extend(reached(&channels, &sources, value).into_iter().map(str::to_string));
        }
        found
    }

    /// the conducting devices between a weak node and the strong nets of its level, outermost first
    fn feeder(&self, node: &str, strong: &BTreeSet<String>) -> Result<Group> {
        let value = self.level(node).with_context(|| self.unknown(node))?;
        let bundles = self.finder.bundles(|index| self.on[index]);
        let reach = |net: &str| match self.level(net) {
            Some(level) if level == value && strong.contains(net) => Reach::End,
            Some(level) if level == value => Reach::Through,
            _ => Reach::Blocked,
        };
        let what = format!("the weak {node} at {}", self.what());
        let mut trails = self.finder.trails(node, &bundles, &reach, &what)?;
        if trails.is_empty() {
            bail!("{what} is joined to no driven net");
        }
        for trail in &mut trails {
            trail.nets.reverse();
            trail.bundles.reverse();
        }
        self.finder.combine(&trails, &bundles, &format!("the devices that feed {what}"))
    }

    fn leakage(&self) -> Result<StateLeakage> {
        let finder = self.finder;
        let strong = self.strong();
        let weak_nodes: Vec<(String, bool)> = self
            .settled
            .levels
            .iter()
            .filter(|(net, _)| !strong.contains(*net))
            .map(|(net, &level)| (net.clone(), level))
            .collect();
        let mut feeders: BTreeMap<String, Group> = BTreeMap::new();
        for (net, _) in &weak_nodes {
            feeders.insert(net.clone(), self.feeder(net, &strong)?);
        }
        let fed_by = |net: &str| feeders.get(net).map(Group::devices).unwrap_or_default();

        // channel paths
        // a conducting device between two floating nets is kept as a bundle, so that a stack with an on
        // device between its off devices is still found
        let floating = |net: &String| self.level(net).is_none();
        let leaking = finder.bundles(|index| !self.on[index] || finder.devices[index].terminals.iter().all(floating));
        let reach = |net: &str| match self.level(net) {
            Some(false) => Reach::End,
            Some(true) => Reach::Blocked,
            None => Reach::Through,
        };
        let what = format!("the leakage at {}", self.what());
        let mut trails = Vec::new();
        for (net, _) in self.settled.levels.iter().filter(|(_, &level)| level) {
            trails.extend(finder.trails(net, &leaking, &reach, &what)?);
        }
        let mut paths = Vec::new();
        let mut sets: BTreeMap<(Option<String>, Option<String>), Vec<Trail>> = BTreeMap::new();
        for trail in trails {
            let high = trail.nets.first().unwrap().clone();
            let low = trail.nets.last().unwrap().clone();
            let weak_end = |net: &String| feeders.contains_key(net).then(|| net.clone());
            let key = (weak_end(&high), weak_end(&low));
            paths.push(LeakPath {
                kind: PathKind::Channel,
                series: trail
                    .bundles
                    .iter()
                    .map(|&bundle| finder.names(leaking[bundle].devices.iter().copied()))
                    .collect(),
                fed_by: [fed_by(&high), fed_by(&low)].concat(),
                weak: key != (None, None),
                high,
                low,
            });
            sets.entry(key).or_default().push(trail);
        }

        // channel groups, strong ones first
        let mut groups: Vec<Group> = Vec::new();
        for ((high, low), trails) in &sets {
            let mut members: Vec<Group> = [high, low].into_iter().flatten().map(|net| feeders[net].clone()).collect();
            members.push(finder.combine(trails, &leaking, &format!("the leakage paths at {}", self.what()))?);
            groups.push(Group::series(members));
        }

        // body paths
        for (index, device) in finder.devices.iter().enumerate() {
            if self.on[index] {
                continue;
            }
            let (body, body_level) = &finder.bodies[index];
            let mut terminals = device.terminals.to_vec();
            terminals.dedup();
            for terminal in terminals {
                let Some(level) = self.level(&terminal) else { continue };
                if level == *body_level {
                    continue;
                }
                let (high, low) =
                    if level { (terminal.clone(), body.clone()) } else { (body.clone(), terminal.clone()) };
                paths.push(LeakPath {
                    kind: PathKind::Body,
                    high,
                    low,
                    series: vec![vec![device.name.clone()]],
                    fed_by: fed_by(&terminal),
                    weak: feeders.contains_key(&terminal),
                });
                let mut members: Vec<Group> = feeders.get(&terminal).into_iter().cloned().collect();
                members.push(Group::Device(device.name.clone()));
                groups.push(Group::series(members));
            }
        }

        // each device once; a group left with only conducting feeders leaks nothing
        let off_names: BTreeSet<String> =
            finder.names((0..finder.devices.len()).filter(|&index| !self.on[index])).into_iter().collect();
        let mut placed: BTreeSet<String> = BTreeSet::new();
        let mut kept = Vec::new();
        for group in groups {
            if let Some(rest) = group.without(&placed) {
                if rest.devices().iter().any(|name| off_names.contains(name)) {
                    placed.extend(rest.devices());
                    kept.push(rest);
                }
            }
        }
        let structure = Group::parallel(kept);
        let mut dominant = structure.devices();
        dominant.sort();

        paths.sort_by(|one, other| {
            (one.kind, &one.high, &one.low, &one.series).cmp(&(other.kind, &other.high, &other.low, &other.series))
        });
        Ok(StateLeakage {
            state: self.state,
            when: when(finder.inputs, self.state),
            paths,
            structure,
            dominant,
            weak_nodes,
        })
    }
}
