use std::collections::BTreeMap;

use anyhow::{bail, Result};

use crate::spice::netlist::{Polarity, Stress};

/// a rectangle (x1, y1, x2, y2) in layout units
type Rect = [i64; 4];

// paint layers read, by polarity
const N_CHANNELS: &[&str] = &["nmos", "scnmos", "nmoslvt", "nmoshvt"];
const P_CHANNELS: &[&str] = &["pmos", "scpmos", "pmoslvt", "pmoshvt", "scpmoshvt"];
const N_DIFFUSION: &[&str] = &["ndiff", "ndiffc"];
const P_DIFFUSION: &[&str] = &["pdiff", "pdiffc"];

/// one gate of a cell layout; rectangles in the layout's own units, lengths in um
#[derive(Clone, Debug, PartialEq)]
pub struct Gate {
    /// the gate's paint layer (scnmos, scpmoshvt)
    pub layer: String,
    /// the channel region as rectangles (x1, y1, x2, y2)
    pub region: Vec<[i64; 4]>,
    pub length: f64,
    pub width: f64,
    /// sa on the side of lower coordinate along the channel length, sb on the other
    pub stress: Stress,
}

impl Gate {
    /// whether the layout point lies in the channel region, edges included
    pub fn contains(&self, x: i64, y: i64) -> bool {
        self.region.iter().any(|&[x1, y1, x2, y2]| x1 <= x && x <= x2 && y1 <= y && y <= y2)
    }
}

/// every gate of a .mag layout with its length-of-diffusion geometry, and the layout unit in um
pub fn gates(text: &str) -> Result<(Vec<Gate>, f64)> {
    let layout = Layout::read(text)?;
    let mut gates = Vec::new();
    for polarity in [Polarity::N, Polarity::P] {
        gates.extend(layout.gates(polarity)?);
    }
    gates.sort_by(|a, b| a.layer.cmp(&b.layer).then(bounds(&a.region).cmp(&bounds(&b.region))));
    Ok((gates, layout.um(1)))
}

/// the channel and diffusion layers of one polarity
fn layers(polarity: Polarity) -> (&'static [&'static str], &'static [&'static str]) {
    match polarity {
        Polarity::N => (N_CHANNELS, N_DIFFUSION),
        Polarity::P => (P_CHANNELS, P_DIFFUSION),
    }
}

/// the paint a gate reader needs from one .mag, and the layout unit as 0.01 um times numerator / denominator
struct Layout {
    numerator: i64,
    denominator: i64,
    rects: BTreeMap<String, Vec<Rect>>,
}

impl Layout {
    fn read(text: &str) -> Result<Layout> {
        let mut lines =
            text.lines().enumerate().map(|(index, line)| (index + 1, line.trim())).filter(|(_, line)| !line.is_empty());
        match lines.next() {
            None => bail!("the layout is empty"),
            Some((_, "magic")) => {}
            Some((number, line)) => bail!("not a Magic layout: line {number} is `{line}` where `magic` is expected"),
        }

        let read_layers = [N_CHANNELS, P_CHANNELS, N_DIFFUSION, P_DIFFUSION].concat();
        let wanted = |layer: &str| read_layers.contains(&layer);
        let mut tech = false;
        let mut scale = None;
        let mut section: Option<&str> = None;
        let mut ended = false;
        let mut rects: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
        for (number, line) in lines {
            if let Some(name) = line.strip_prefix("<<").and_then(|rest| rest.strip_suffix(">>")) {
                let name = name.trim();
                if name == "end" {
                    ended = true;
                    break;
                }
                // a transistor layer of another device family would otherwise go unmeasured
                if !wanted(name) && (name.contains("nmos") || name.contains("pmos")) {
                    bail!("line {number}: transistor layer {name} is not one the geometry reader knows");
                }
                section = Some(name);
                continue;
            }

            let words: Vec<&str> = line.split_whitespace().collect();
            if words[0] == "use" {
                bail!("line {number}: the layout places a subcell (`{line}`), and only flat cells are read");
            }
            match section {
                None => match words[0] {
                    "tech" if words.len() == 2 => tech = true,
                    "magscale" => {
                        if scale.is_some() {
                            bail!("line {number}: a second magscale line");
                        }
                        scale = Some(magscale(&words).ok_or_else(|| {
                            anyhow::anyhow!(
                                "line {number}: garbled magscale `{line}`, two positive whole numbers expected"
                            )
                        })?);
                    }
                    "timestamp" => {}
                    _ => bail!("line {number}: `{line}` is not a header line of a Magic layout"),
                },
                Some(layer) if wanted(layer) => match rectangle(&words) {
                    Some(rect) => rects.entry(layer.to_string()).or_default().push(rect),
                    None => bail!("line {number}: garbled rect in the {layer} section: `{line}`"),
                },
                Some(_) => {}
            }
        }

        if !ended {
            bail!("the layout has no `<< end >>` line, so it may be cut short");
        }
        if !tech {
            bail!("the layout has no tech line");
        }
        let Some((numerator, denominator)) = scale else {
            bail!("the layout has no magscale line, so its unit is unknown");
        };
        Ok(Layout { numerator, denominator, rects })
    }

    /// a distance in layout units in um, rounded once
    fn um(&self, units: i64) -> f64 {
        (units * self.numerator) as f64 / (100 * self.denominator) as f64
    }

    /// the gates of one polarity, measured through the active area that its diffusion and channels form
    fn gates(&self, polarity: Polarity) -> Result<Vec<Gate>> {
        let (channels, diffusion) = layers(polarity);
        let mut regions = Vec::new();
        for &layer in channels {
            for region in touching(self.rects.get(layer).map(Vec::as_slice).unwrap_or_default()) {
                regions.push((layer, region));
            }
        }
        let diffusion: Vec<Rect> =
            diffusion.iter().filter_map(|layer| self.rects.get(*layer)).flatten().copied().collect();
        let grid = Grid::new(&regions, &diffusion)?;
        regions.iter().enumerate().map(|(index, (layer, region))| self.gate(&grid, index, layer, region)).collect()
    }

    fn gate(&self, grid: &Grid, index: usize, layer: &str, region: &[Rect]) -> Result<Gate> {
        let bound = bounds(region);
        let [x1, y1, x2, y2] = bound;
        let name = format!("the {layer} gate at x {x1}..{x2}, y {y1}..{y2}");
        if grid.area(index) != (x2 - x1) * (y2 - y1) {
            bail!("{name} is not a rectangle, and only rectangular gates are measured");
        }

        // the length runs between the two opposite sides that active area abuts
        let touched: Vec<(Axis, bool)> =
            SIDES.into_iter().filter(|&(axis, lower)| grid.touches(axis, bound, lower)).collect();
        let axis = match touched.as_slice() {
            [(Axis::X, true), (Axis::X, false)] => Axis::X,
            [(Axis::Y, true), (Axis::Y, false)] => Axis::Y,
            [] => bail!("{name} touches no active area"),
            [_, _, _, _] => bail!("{name} has active area on all four sides, so its channel length has no direction"),
            [_, _, _] => {
                let (axis, lower) = SIDES.into_iter().find(|side| !touched.contains(side)).unwrap();
                bail!(
                    "{name} has active area on every side but its {}, so its channel length has no direction",
                    axis.side(lower)
                )
            }
            sides => {
                let named: Vec<&str> = sides.iter().map(|&(axis, lower)| axis.side(lower)).collect();
                bail!(
                    "{name} has no active area on one side of its length (active area on its {} only)",
                    if named.len() == 1 {
                        format!("{} side", named[0])
                    } else {
                        format!("{} sides", named.join(" and "))
                    }
                )
            }
        };

        let (along, across) = axis.spans(bound);
        let length = self.um(along.1 - along.0);
        let width = self.um(across.1 - across.0);
        let mut reaches = Vec::new();
        let mut spacing: Option<i64> = None;
        for lower in [true, false] {
            let bands = grid.follow(axis, bound, lower);
            if let Some(first) = bands.iter().position(|band| band.reach == 0) {
                let open = bands[first..].iter().take_while(|band| band.reach == 0).last().unwrap_or(&bands[first]);
                bail!(
                    "{name} has no active area on its {} side over {} {}..{}",
                    axis.side(lower),
                    axis.across_name(),
                    bands[first].from,
                    open.to
                );
            }
            let nearest = bands.iter().filter_map(|band| band.next_gate).min();
            spacing = match (spacing, nearest) {
                (Some(a), Some(b)) => Some(a.min(b)),
                (a, b) => a.or(b),
            };
            reaches.push(self.equivalent(&bands, length));
        }

        Ok(Gate {
            layer: layer.to_string(),
            region: region.to_vec(),
            length,
            width,
            stress: Stress { sa: reaches[0], sb: reaches[1], sd: spacing.map(|units| self.um(units)) },
        })
    }

    /// BSIM4's equivalent for an active edge that moves across the width: 1/(s + L/2) averaged over the
    /// width, so a narrow band close to the gate weighs more than its share of the width
    fn equivalent(&self, bands: &[Band], length: f64) -> f64 {
        if bands.iter().all(|band| band.reach == bands[0].reach) {
            return self.um(bands[0].reach);
        }
        let total: i64 = bands.iter().map(|band| band.to - band.from).sum();
        let mean: f64 = bands
            .iter()
            .map(|band| (band.to - band.from) as f64 / total as f64 / (self.um(band.reach) + length / 2.0))
            .sum();
        1.0 / mean - length / 2.0
    }
}

fn magscale(words: &[&str]) -> Option<(i64, i64)> {
    let [_, numerator, denominator] = words else { return None };
    let (numerator, denominator) = (numerator.parse::<i64>().ok()?, denominator.parse::<i64>().ok()?);
    (numerator > 0 && denominator > 0).then_some((numerator, denominator))
}

fn rectangle(words: &[&str]) -> Option<Rect> {
    let ["rect", x1, y1, x2, y2] = words else { return None };
    let rect = [x1.parse().ok()?, y1.parse().ok()?, x2.parse().ok()?, y2.parse().ok()?];
    (rect[0] < rect[2] && rect[1] < rect[3]).then_some(rect)
}

fn bounds(rects: &[Rect]) -> Rect {
    rects.iter().fold([i64::MAX, i64::MAX, i64::MIN, i64::MIN], |[x1, y1, x2, y2], rect| {
        [x1.min(rect[0]), y1.min(rect[1]), x2.max(rect[2]), y2.max(rect[3])]
    })
}

/// rectangles grouped where they overlap or share an edge of some length; corners alone do not join
fn touching(rects: &[Rect]) -> Vec<Vec<Rect>> {
    let joined = |a: &Rect, b: &Rect| {
        let overlap = (a[2].min(b[2]) - a[0].max(b[0]), a[3].min(b[3]) - a[1].max(b[1]));
        overlap.0 >= 0 && overlap.1 >= 0 && (overlap.0 > 0 || overlap.1 > 0)
    };
    let mut parent: Vec<usize> = (0..rects.len()).collect();
    fn root(parent: &[usize], mut index: usize) -> usize {
        while parent[index] != index {
            index = parent[index];
        }
        index
    }
    for i in 0..rects.len() {
        for j in 0..i {
            if joined(&rects[i], &rects[j]) {
                let (a, b) = (root(&parent, i), root(&parent, j));
                parent[a] = b;
            }
        }
    }
    let mut groups: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for (index, rect) in rects.iter().enumerate() {
        groups.entry(root(&parent, index)).or_default().push(*rect);
    }
    groups
        .into_values()
        .map(|mut group| {
            group.sort();
            group
        })
        .collect()
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Axis {
    X,
    Y,
}

impl Axis {
    /// the gate's extent along this axis and across it
    fn spans(self, [x1, y1, x2, y2]: Rect) -> ((i64, i64), (i64, i64)) {
        match self {
            Axis::X => ((x1, x2), (y1, y2)),
            Axis::Y => ((y1, y2), (x1, x2)),
        }
    }

    fn side(self, lower: bool) -> &'static str {
        match (self, lower) {
            (Axis::X, true) => "left",
            (Axis::X, false) => "right",
            (Axis::Y, true) => "bottom",
            (Axis::Y, false) => "top",
        }
    }

    fn across_name(self) -> &'static str {
        match self {
            Axis::X => "y",
            Axis::Y => "x",
        }
    }
}

/// the four sides of a rectangle: left, right, bottom, top
const SIDES: [(Axis, bool); 4] = [(Axis::X, true), (Axis::X, false), (Axis::Y, true), (Axis::Y, false)];

#[derive(Clone, Copy, Debug, PartialEq)]
enum Fill {
    Field,
    Diffusion,
    Channel(usize),
}

/// one band of a gate's width, from..to across the length: how far the active area reaches from the
/// gate edge, and how far the nearest other channel lies in it
#[derive(Debug)]
struct Band {
    from: i64,
    to: i64,
    reach: i64,
    next_gate: Option<i64>,
}

/// the active area of one polarity on the grid of every x and y at which one of its rectangles starts or ends
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    fill: Vec<Fill>,
}

impl Grid {
    fn new(regions: &[(&str, Vec<Rect>)], diffusion: &[Rect]) -> Result<Grid> {
        let all = || regions.iter().flat_map(|(_, region)| region.iter()).chain(diffusion);
        let mut xs: Vec<i64> = all().flat_map(|rect| [rect[0], rect[2]]).collect();
        let mut ys: Vec<i64> = all().flat_map(|rect| [rect[1], rect[3]]).collect();
        for lines in [&mut xs, &mut ys] {
            lines.sort_unstable();
            lines.dedup();
        }
        let rows = ys.len().saturating_sub(1);
        let mut grid = Grid { fill: vec![Fill::Field; xs.len().saturating_sub(1) * rows], xs, ys };

        for rect in diffusion {
            for cell in grid.cells(rect) {
                grid.fill[cell] = Fill::Diffusion;
            }
        }
        // a channel painted over diffusion replaces it, as Magic paints
        for (index, (layer, region)) in regions.iter().enumerate() {
            for rect in region {
                for cell in grid.cells(rect) {
                    if let Fill::Channel(other) = grid.fill[cell] {
                        if other != index {
                            let [x1, y1, x2, y2] = bounds(&regions[other].1);
                            bail!(
                                "{layer} at x {}..{}, y {}..{} overlaps the {} gate at x {x1}..{x2}, y {y1}..{y2}",
                                rect[0],
                                rect[2],
                                rect[1],
                                rect[3],
                                regions[other].0
                            );
                        }
                    }
                    grid.fill[cell] = Fill::Channel(index);
                }
            }
        }
        Ok(grid)
    }

    fn index(lines: &[i64], value: i64) -> usize {
        lines.binary_search(&value).expect("every rectangle edge is a grid line")
    }

    /// the cells a rectangle covers
    fn cells(&self, rect: &Rect) -> Vec<usize> {
        let rows = self.ys.len() - 1;
        let (i1, i2) = (Grid::index(&self.xs, rect[0]), Grid::index(&self.xs, rect[2]));
        let (j1, j2) = (Grid::index(&self.ys, rect[1]), Grid::index(&self.ys, rect[3]));
        (i1..i2).flat_map(|i| (j1..j2).map(move |j| i * rows + j)).collect()
    }

    /// the area a channel covers, in square layout units
    fn area(&self, channel: usize) -> i64 {
        let rows = self.ys.len() - 1;
        (0..self.fill.len())
            .filter(|&cell| self.fill[cell] == Fill::Channel(channel))
            .map(|cell| {
                (self.xs[cell / rows + 1] - self.xs[cell / rows]) * (self.ys[cell % rows + 1] - self.ys[cell % rows])
            })
            .sum()
    }

    /// grid lines along the axis and across it
    fn lines(&self, axis: Axis) -> (&[i64], &[i64]) {
        match axis {
            Axis::X => (&self.xs, &self.ys),
            Axis::Y => (&self.ys, &self.xs),
        }
    }

    /// the fill of the cell at an index along the axis and an index across it
    fn at(&self, axis: Axis, along: usize, across: usize) -> Fill {
        let rows = self.ys.len() - 1;
        match axis {
            Axis::X => self.fill[along * rows + across],
            Axis::Y => self.fill[across * rows + along],
        }
    }

    /// the cell indices of a gate along the axis, from..to, and across it
    fn span(&self, axis: Axis, bound: Rect) -> ((usize, usize), (usize, usize)) {
        let (along, across) = axis.spans(bound);
        let (along_lines, across_lines) = self.lines(axis);
        (
            (Grid::index(along_lines, along.0), Grid::index(along_lines, along.1)),
            (Grid::index(across_lines, across.0), Grid::index(across_lines, across.1)),
        )
    }

    /// whether active area abuts the gate on its lower or upper side along the axis
    fn touches(&self, axis: Axis, bound: Rect, lower: bool) -> bool {
        let ((start, end), (first, last)) = self.span(axis, bound);
        let cells = self.lines(axis).0.len() - 1;
        let outside = if lower { start.checked_sub(1) } else { (end < cells).then_some(end) };
        outside.is_some_and(|along| (first..last).any(|across| self.at(axis, along, across) != Fill::Field))
    }

    /// each band of the gate's width followed outward from one side through the active area
    fn follow(&self, axis: Axis, bound: Rect, lower: bool) -> Vec<Band> {
        let ((start, end), (first, last)) = self.span(axis, bound);
        let (along, across) = self.lines(axis);
        let outward: Vec<usize> = if lower { (0..start).rev().collect() } else { (end..along.len() - 1).collect() };
        // distance of a cell's near and far boundary from the gate edge
        let distance = |cell: usize| {
            if lower {
                (along[start] - along[cell + 1], along[start] - along[cell])
            } else {
                (along[cell] - along[end], along[cell + 1] - along[end])
            }
        };

        (first..last)
            .map(|band| {
                let mut reach = 0;
                let mut next_gate = None;
                for &cell in &outward {
                    match self.at(axis, cell, band) {
                        Fill::Field => break,
                        Fill::Channel(_) if next_gate.is_none() => next_gate = Some(distance(cell).0),
                        _ => {}
                    }
                    reach = distance(cell).1;
                }
                Band { from: across[band], to: across[band + 1], reach, next_gate }
            })
            .collect()
    }
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeSet;
    use std::path::{Path, PathBuf};

    use super::*;
    use crate::config::Config;
    use crate::spice::netlist::Netlist;

    const CASE: &str = "tests/cases/stress_geometry.mag";

    fn case() -> String {
        std::fs::read_to_string(CASE).unwrap()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-9
    }

    /// a flat sky130A layout of the given paint
    fn layout(paint: &[(&str, &[Rect])]) -> String {
        let mut text = String::from("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");
        for (layer, rects) in paint {
            text += &format!("<< {layer} >>\n");
            for [x1, y1, x2, y2] in *rects {
                text += &format!("rect {x1} {y1} {x2} {y2}\n");
            }
        }
        text + "<< end >>\n"
    }

    fn failure(text: &str) -> String {
        format!("{:#}", gates(text).unwrap_err())
    }

    fn kit_layout(cell: &str) -> PathBuf {
        let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder"));
        root.join(format!("sky130A/libs.ref/sky130_fd_sc_hd/mag/{cell}.mag"))
    }

    fn nanometres(value: f64) -> i64 {
        (value * 1e3).round() as i64
    }

    #[test]
    fn the_kit_layouts_give_one_gate_per_extracted_device() {
        let config = Config::read(Some(Path::new("config/vubias.toml"))).unwrap();
        let mut geometries = BTreeSet::new();
        let mut merged = BTreeSet::new();
        let (mut least, mut most) = (f64::MAX, f64::MIN);
        for cell in &config.cells {
            let (found, unit) = gates(&std::fs::read_to_string(kit_layout(cell)).unwrap()).unwrap();
            assert_eq!(unit, 0.005, "{cell}");
            let netlist =
                Netlist::parse(&std::fs::read_to_string(format!("tests/cases/{cell}.spice")).unwrap()).unwrap();
            assert_eq!(found.len(), netlist.devices.len(), "{cell}");
            for polarity in [Polarity::N, Polarity::P] {
                let (channels, _) = layers(polarity);
                let mut drawn: Vec<i64> = found
                    .iter()
                    .filter(|gate| channels.contains(&gate.layer.as_str()))
                    .map(|gate| nanometres(gate.width))
                    .collect();
                let mut extracted: Vec<i64> = netlist
                    .devices
                    .iter()
                    .filter(|device| device.polarity == polarity)
                    .map(|device| nanometres(device.w))
                    .collect();
                drawn.sort();
                extracted.sort();
                assert_eq!(drawn, extracted, "{cell} {polarity:?}");
            }
            for gate in &found {
                let Stress { sa, sb, .. } = gate.stress;
                assert!(close(gate.length, 0.15), "{cell} {gate:?}");
                assert!((0.2..=5.0).contains(&sa) && (0.2..=5.0).contains(&sb), "{cell} {gate:?}");
                (least, most) = (least.min(sa.min(sb)), most.max(sa.max(sb)));
                let key = |a: f64, b: f64| {
                    (gate.layer.clone(), nanometres(gate.width), (a * 1e6).round() as i64, (b * 1e6).round() as i64)
                };
                geometries.insert(key(sa, sb));
                merged.insert(key(sa.min(sb), sa.max(sb)));
            }
        }
        println!(
            "{} geometries, {} with mirrored pairs merged, sa and sb {least}..{most} um",
            geometries.len(),
            merged.len()
        );
        assert_eq!((geometries.len(), merged.len()), (74, 57));
    }

    #[test]
    fn the_stacked_a_nfets_of_a21oi_1_sit_at_their_drawn_geometry() {
        let (found, _) = gates(&std::fs::read_to_string(kit_layout("sky130_fd_sc_hd__a21oi_1")).unwrap()).unwrap();
        let stress = |x1: i64| {
            let gate = found.iter().find(|gate| gate.layer == "scnmos" && gate.region == [[x1, 47, x1 + 30, 177]]);
            gate.unwrap().stress
        };

        // A1 at x 169..199 reaches x 30 and x 341; A2 at x 258..288 the same edges
        let a1 = stress(169);
        assert!(close(a1.sa, 0.695) && close(a1.sb, 0.71), "{a1:?}");
        let a2 = stress(258);
        assert!(close(a2.sa, 1.14) && close(a2.sb, 0.265), "{a2:?}");

        // A1 has B1 56 units to its left and A2 59 units to its right; A2 has only A1 beside it
        assert!(close(a1.sd.unwrap(), 0.28) && close(a2.sd.unwrap(), 0.295), "{a1:?} {a2:?}");
    }

    #[test]
    fn the_case_layout_gives_the_hand_figures() {
        let (found, unit) = gates(&case()).unwrap();
        assert_eq!(unit, 0.005);
        let regions: Vec<(&str, Vec<Rect>)> =
            found.iter().map(|gate| (gate.layer.as_str(), gate.region.clone())).collect();
        assert_eq!(
            regions,
            [
                ("scnmos", vec![[100, 0, 130, 100]]),
                ("scnmos", vec![[200, 0, 230, 100]]),
                ("scpmoshvt", vec![[0, 300, 100, 330]])
            ]
        );
        for gate in &found {
            assert!(close(gate.length, 0.15) && close(gate.width, 0.5), "{gate:?}");
        }

        // unit 0.005 um, L/2 = 0.075 um. The left active edge of both nfets is notched: x 40 over
        // y 0..50 and x 70 over y 50..100, so each takes the harmonic mean of s + L/2 over two equal
        // bands, 2 a b / (a + b), less L/2.
        // left nfet: bands 0.30 and 0.15 um, a = 0.375, b = 0.225, sa = 0.16875 / 0.6 - 0.075 = 0.20625
        // (a plain average would give 0.225); sb = (282 - 130) units = 0.76 um through the other
        // channel to the edge of the one-contact diffusion; sd = (200 - 130) units = 0.35 um
        let left = found[0].stress;
        assert!(close(left.sa, 0.20625) && close(left.sb, 0.76) && close(left.sd.unwrap(), 0.35), "{left:?}");

        // right nfet, at the cell edge: bands 0.80 and 0.65 um, a = 0.875, b = 0.725,
        // sa = 1.26875 / 1.6 - 0.075 = 0.71796875; sb = 0.05 + 0.17 + 0.04 = 0.26 um; sd 0.35 um
        let right = found[1].stress;
        assert!(close(right.sa, 0.71796875), "sa {right:?}");
        assert!(close(right.sb, 0.26), "sb {right:?}");
        assert!(close(right.sd.unwrap(), 0.35), "sd {right:?}");

        // the pfet's poly runs along x, so its length is along y: sa 50 units below, sb 70 above, alone
        let pfet = found[2].stress;
        assert_eq!(pfet, Stress { sa: 0.25, sb: 0.35, sd: None });
    }

    #[test]
    fn sides_exchanged_by_a_mirrored_layout_exchange_sa_and_sb() {
        // the case mirrored left to right, then top to bottom
        let text = case();
        let mirrored = |flip_x: bool| {
            let mut lines = Vec::new();
            for line in text.lines() {
                match rectangle(&line.split_whitespace().collect::<Vec<_>>()) {
                    Some([x1, y1, x2, y2]) if flip_x => lines.push(format!("rect {} {y1} {} {y2}", -x2, -x1)),
                    Some([x1, y1, x2, y2]) => lines.push(format!("rect {x1} {} {x2} {}", -y2, -y1)),
                    None => lines.push(line.to_string()),
                }
            }
            lines.join("\n")
        };
        let (found, _) = gates(&mirrored(true)).unwrap();
        let right = found.iter().find(|gate| gate.region == [[-230, 0, -200, 100]]).unwrap().stress;
        assert!(close(right.sa, 0.26) && close(right.sb, 0.71796875), "{right:?}");
        let pfet = found.iter().find(|gate| gate.layer == "scpmoshvt").unwrap().stress;
        assert_eq!((pfet.sa, pfet.sb), (0.25, 0.35));

        let (found, _) = gates(&mirrored(false)).unwrap();
        let pfet = found.iter().find(|gate| gate.layer == "scpmoshvt").unwrap().stress;
        assert_eq!((pfet.sa, pfet.sb), (0.35, 0.25));
        let right = found.iter().find(|gate| gate.region == [[200, -100, 230, 0]]).unwrap().stress;
        assert!(close(right.sa, 0.71796875) && close(right.sb, 0.26), "{right:?}");
    }

    #[test]
    fn sd_is_the_nearer_gate_on_either_side_in_both_orders() {
        // three nfets in one diffusion x 40..350; the middle one has 70 and 50 units to its neighbours,
        // then 50 and 70
        for middle in [[200, 0, 230, 100], [180, 0, 210, 100]] {
            let channels = [[100, 0, 130, 100], middle, [280, 0, 310, 100]];
            let diffusion = [[40, 0, 100, 100], [130, 0, middle[0], 100], [middle[2], 0, 280, 100], [310, 0, 350, 100]];
            let (found, _) = gates(&layout(&[("scnmos", &channels), ("ndiff", &diffusion)])).unwrap();
            assert!(close(found[1].stress.sd.unwrap(), 0.25), "{middle:?} {:?}", found[1]);
        }
    }

    #[test]
    fn a_layout_that_cannot_be_measured_fails_naming_the_fault() {
        let text = case();
        let line_of = |wanted: &str| text.lines().position(|line| line == wanted).unwrap() + 1;
        let garbled = line_of("rect 130 0 200 100");
        let cases = [
            (String::new(), "the layout is empty".to_string()),
            ("\n  \n".to_string(), "the layout is empty".to_string()),
            (
                std::fs::read_to_string("tests/cases/sky130_fd_sc_hd__nand2_1.spice").unwrap(),
                "not a Magic layout".to_string(),
            ),
            (text.replace("magscale 1 2\n", ""), "no magscale line".to_string()),
            (text.replace("magscale 1 2", "magscale 1 0"), "line 3: garbled magscale".to_string()),
            (text.replace("magscale 1 2", "magscale 1"), "line 3: garbled magscale".to_string()),
            (text.replace("tech sky130A\n", ""), "no tech line".to_string()),
            (
                text.replace("rect 130 0 200 100", "rect 130 0 200"),
                format!("line {garbled}: garbled rect in the ndiff section"),
            ),
            (text.replace("rect 130 0 200 100", "rect 130 0 2OO 100"), format!("line {garbled}: garbled rect")),
            (text.replace("rect 130 0 200 100", "rect 200 0 130 100"), format!("line {garbled}: garbled rect")),
            (text.replace("rect 130 0 200 100", "rect 130 0 130 100"), format!("line {garbled}: garbled rect")),
            (text.replace("magscale 1 2\n", "magscale 1 2\nmagscale 1 2\n"), "line 4: a second magscale".to_string()),
            (text.replace("<< end >>\n", ""), "no `<< end >>` line".to_string()),
            (text.replace("<< labels >>", "use sky130_fd_sc_hd__inv_1 inverter\n<< labels >>"), "subcell".to_string()),
            (
                text.replace("<< scnmos >>", "<< mvnmos >>\nrect 0 0 10 10\n<< scnmos >>"),
                "transistor layer mvnmos".to_string(),
            ),
        ];
        for (text, expected) in cases {
            let error = failure(&text);
            assert!(error.contains(&expected), "{expected}: {error}");
        }
    }

    #[test]
    fn a_gate_without_active_area_on_one_side_fails_naming_it() {
        let text = case();
        let right = "the scnmos gate at x 200..230, y 0..100";

        // the diffusion right of the cell-edge nfet taken away
        let mut bare = text.clone();
        for line in [
            "rect 230 0 240 100",
            "rect 240 67 274 100",
            "rect 240 0 274 33",
            "rect 274 0 282 100",
            "rect 240 33 274 67",
        ] {
            bare = bare.replace(&format!("{line}\n"), "");
        }
        let error = failure(&bare);
        assert!(error.contains(&format!("{right} has no active area on one side")), "{error}");
        assert!(error.contains("left side only"), "{error}");

        // the diffusion next to the gate cut back over half its width
        let error = failure(&text.replace("rect 230 0 240 100", "rect 230 0 240 50"));
        assert!(error.contains(&format!("{right} has no active area on its right side over y 50..100")), "{error}");

        // and cut back over one unit of it
        let error = failure(&text.replace("rect 230 0 240 100", "rect 230 0 240 99"));
        assert!(error.contains(&format!("{right} has no active area on its right side over y 99..100")), "{error}");
    }

    #[test]
    fn a_gate_of_no_single_direction_or_shape_fails_naming_it() {
        let channel = [[100, 0, 130, 100]];
        let name = "the scnmos gate at x 100..130, y 0..100";
        let ring = [[60, 0, 100, 100], [130, 0, 170, 100], [60, -40, 170, 0], [60, 100, 170, 140]];
        let lone = layout(&[("scnmos", &channel)]);
        let surrounded = layout(&[("scnmos", &channel), ("ndiff", &ring)]);
        let overlapping = layout(&[("nmos", &[[100, 0, 130, 50]]), ("scnmos", &channel), ("ndiff", &ring[..2])]);
        let three = layout(&[("scnmos", &channel), ("ndiff", &ring[..3])]);
        let corner = layout(&[("scnmos", &channel), ("ndiff", &[[60, 0, 100, 100], [100, 100, 130, 140]])]);
        let shaped = layout(&[("scnmos", &[[100, 0, 130, 100], [130, 0, 160, 30]]), ("ndiff", &[[60, 0, 100, 100]])]);
        // a pdiff next to an nfet is not its active area
        let crossed =
            layout(&[("scnmos", &channel), ("ndiff", &[[60, 0, 100, 100]]), ("pdiff", &[[130, 0, 170, 100]])]);
        let cases = [
            (lone, format!("{name} touches no active area")),
            (surrounded, format!("{name} has active area on all four sides")),
            (
                corner,
                format!(
                    "{name} has no active area on one side of its length (active area on its left and top sides only)"
                ),
            ),
            (overlapping, "scnmos at x 100..130, y 0..100 overlaps the nmos gate at x 100..130, y 0..50".to_string()),
            (three, format!("{name} has active area on every side but its top")),
            (shaped, "the scnmos gate at x 100..160, y 0..100 is not a rectangle".to_string()),
            (crossed, format!("{name} has no active area on one side")),
        ];
        for (text, expected) in cases {
            let error = failure(&text);
            assert!(error.contains(&expected), "{expected}: {error}");
        }
    }
}
