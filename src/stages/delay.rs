use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};
use rand::{Rng, SeedableRng};
use rand_chacha::ChaCha8Rng;
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

use crate::decks::arc::{ArcTables, PinCapacitance, SideTables};
use crate::liberty::table::{DelayTables, Table, TableKind};
use crate::stages::base::Base;
use crate::stages::logic::{Logic, Sense};

/// a pair of basis changes whose determinant is below this share of its two products cannot be solved
const SINGULAR: f64 = 1e-9;

/// r and v of one logical device at each of its legal lengths, the drawn length first: the change of its
/// on-resistance and of its near-threshold current against the drawn length, over its fingers together
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Basis {
    pub device: String,
    pub r: Vec<f64>,
    pub v: Vec<f64>,
}

/// the sensitivity of one table to one device: a and g in ns at the calibration points, with the changes
/// they were solved from
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DeviceMap {
    pub device: String,
    /// ns by calibration bias, then slew and load of the calibration points
    pub changes: [Vec<Vec<f64>>; 2],
    pub a: Vec<Vec<f64>>,
    pub g: Vec<Vec<f64>>,
}

/// the maps of one table: one arc, output edge and side state, delay or slew
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct TableMaps {
    pub pin: String,
    pub sense: Sense,
    pub when: String,
    pub kind: TableKind,
    pub maps: Vec<DeviceMap>,
}

/// what the calibration points were chosen to follow: `share` times the arc tolerance of `error_pct` or
/// `floor_ps`, with at most `most_points` points
#[derive(Clone, Copy, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct GridTolerance {
    pub error_pct: f64,
    pub floor_ps: f64,
    pub share: f64,
    /// the most calibration points of a cell
    pub most_points: usize,
}

/// the delay half of the surrogate
#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct DelayModel {
    pub tolerance: GridTolerance,
    /// ns and pF of the calibration points, a sub-grid of the base grid that `calibration_grid` chooses
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// the two calibration biases of each device with a legal bias, in grid steps
    pub steps: BTreeMap<String, [usize; 2]>,
    pub bases: Vec<Basis>,
    pub tables: Vec<TableMaps>,
    /// ns, the largest difference of an unbiased copy of a calibration deck from the base table there
    pub anchor_spread: f64,
}

/// the two calibration biases of a device whose last legal length is `last` grid steps above its drawn
/// length: about half of it and all of it
pub fn calibration_steps(device: &str, last: usize) -> Result<[usize; 2]> {
    if last < 2 {
        bail!("{device} has {last} legal biases, and its delay map needs two");
    }
    Ok([(last + 1) / 2, last])
}

/// The indices of the base grid where the maps are calibrated. The first, middle and last point of each
/// axis are always held. Further indices are added one at a time, where the unbiased tables read bilinearly
/// from the calibration points alone would miss a table by most, until every table of the cell lies within
/// `share` times the arc tolerance (`error_pct` of the value or `floor_ps`, whichever is larger) at every
/// grid point. Of the worst point's slew and load, the index that leaves the smaller worst is taken, the slew
/// on a tie. A sub-grid of more than `most` points is an error that names the table and point it misses.
/// The share is a value measured on the configured cells, where it keeps the changes of a bias within the
/// tolerance, not a bound derived from the tables.
pub fn calibration_grid(
    labelled: &[(String, &Table)],
    (error_pct, floor_ps, share, most): (f64, f64, f64, usize),
) -> Result<(Vec<usize>, Vec<usize>)> {
    let tables: Vec<&Table> = labelled.iter().map(|(_, table)| *table).collect();
    let tables = tables.as_slice();
    let first = tables.first().context("no table to choose the calibration points on")?;
    let (index_1, index_2) = (&first.index_1, &first.index_2);
    if index_1.len() < 3 || index_2.len() < 3 {
        bail!("a grid of {} slews by {} loads has no middle point to calibrate at", index_1.len(), index_2.len());
    }
    if let Some(other) = tables.iter().find(|table| table.index_1 != *index_1 || table.index_2 != *index_2) {
        bail!(
            "the tables to choose the calibration points on lie on other grids ({} by {} points)",
            other.index_1.len(),
            other.index_2.len()
        );
    }
    if ![error_pct, floor_ps, share].iter().all(|value| value.is_finite() && *value > 0.0) {
        bail!("a calibration tolerance of {share} times {error_pct}% or {floor_ps} ps cannot choose points");
    }
    if let Some(value) = tables.iter().flat_map(|table| table.values.iter().flatten()).find(|value| !value.is_finite())
    {
        bail!("a table to choose the calibration points on holds the value {value}");
    }
    let mut rows = vec![0, index_1.len() / 2, index_1.len() - 1];
    let mut columns = vec![0, index_2.len() / 2, index_2.len() - 1];
    loop {
        let (worst, at) = sub_grid_miss(tables, &rows, &columns, (error_pct, floor_ps, share));
        let Some((table, row, column)) = at.filter(|_| worst > 1.0) else {
            return Ok((rows, columns));
        };

        let with = |mut indices: Vec<usize>, index: usize| {
            indices.push(index);
            indices.sort();
            indices
        };
        let mut options = Vec::new();
        if !rows.contains(&row) {
            let more = with(rows.clone(), row);
            options.push((
                sub_grid_miss(tables, &more, &columns, (error_pct, floor_ps, share)).0,
                more,
                columns.clone(),
            ));
        }
        if !columns.contains(&column) {
            let more = with(columns.clone(), column);
            options.push((sub_grid_miss(tables, &rows, &more, (error_pct, floor_ps, share)).0, rows.clone(), more));
        }
        let best = options.into_iter().reduce(|kept, next| if next.0 < kept.0 { next } else { kept });
        let (more_rows, more_columns) =
            best.map(|(_, rows, columns)| (rows, columns)).expect("a point off the sub-grid has an index to add");
        if more_rows.len() * more_columns.len() > most {
            bail!(
                "the calibration points would pass the most of {most} with {} slews by {} loads, where {} misses by {worst:.2} of {share} arc tolerances at {} ns and {} pF",
                more_rows.len(),
                more_columns.len(),
                labelled[table].0,
                index_1[row],
                index_2[column]
            );
        }
        (rows, columns) = (more_rows, more_columns);
    }
}

/// the largest miss of the tables read bilinearly from a sub-grid, as a share of `share` arc tolerances,
/// and the first table and grid point where it happens
fn sub_grid_miss(
    tables: &[&Table],
    rows: &[usize],
    columns: &[usize],
    (error_pct, floor_ps, share): (f64, f64, f64),
) -> (f64, Option<(usize, usize, usize)>) {
    let mut worst = (0.0, None);
    for (index, table) in tables.iter().enumerate() {
        let slews: Vec<f64> = rows.iter().map(|&row| table.index_1[row]).collect();
        let loads: Vec<f64> = columns.iter().map(|&column| table.index_2[column]).collect();
        let values: Vec<Vec<f64>> =
            rows.iter().map(|&row| columns.iter().map(|&column| table.values[row][column]).collect()).collect();
        for (row, slew) in table.index_1.iter().enumerate() {
            for (column, load) in table.index_2.iter().enumerate() {
                let read = interpolate(&slews, &loads, &values, *slew, *load).unwrap_or(f64::NAN);
                let value = table.values[row][column];
                let miss = (read - value).abs() * 1e3 / (allowed_ps(value, error_pct, floor_ps) * share);
                let miss = if miss.is_nan() { f64::INFINITY } else { miss };
                if miss > worst.0 {
                    worst = (miss, Some((index, row, column)));
                }
            }
        }
    }
    worst
}

/// a and g at one calibration point from the changes at two biases, against the basis changes r and v at
/// those biases
pub fn solve(r: [f64; 2], v: [f64; 2], change: [f64; 2]) -> Result<[f64; 2]> {
    let determinant = r[0] * v[1] - r[1] * v[0];
    let scale = (r[0] * v[1]).abs() + (r[1] * v[0]).abs();
    if !(determinant.is_finite() && scale > 0.0) || determinant.abs() <= SINGULAR * scale {
        bail!(
            "the biases give a singular system: r = {:.6e} and {:.6e}, v = {:.6e} and {:.6e}, so a and g cannot be told apart",
            r[0],
            r[1],
            v[0],
            v[1]
        );
    }
    if !change.iter().all(|value| value.is_finite()) {
        bail!("a change to solve is not finite: {change:?}");
    }
    let a = (change[0] * v[1] - change[1] * v[0]) / determinant;
    let g = (r[0] * change[1] - r[1] * change[0]) / determinant;
    Ok([a, g])
}

/// where x lies between the points of an index: (interval, fraction); x must lie within the index
fn segment(index: &[f64], x: f64) -> Result<(usize, f64)> {
    let (first, last) = (index[0], index[index.len() - 1]);
    let tolerance = 1e-9 * last.abs();
    if !(x >= first - tolerance && x <= last + tolerance) {
        bail!("{x} lies outside the calibration points {first} to {last}");
    }
    let x = x.clamp(first, last);
    let interval = index.windows(2).position(|pair| x <= pair[1]).unwrap_or(index.len() - 2);
    Ok((interval, (x - index[interval]) / (index[interval + 1] - index[interval])))
}

/// A map's value at (slew, load), bilinear in slew and load between the calibration points. A bias moves
/// a delay through the drive, by a change of R times the load, and through the switching point, by a
/// change of its share of the input ramp, so both terms are near linear in their own axis.
pub fn interpolate(slews: &[f64], loads: &[f64], values: &[Vec<f64>], slew: f64, load: f64) -> Result<f64> {
    let (row, u) = segment(slews, slew).context("slew")?;
    let (column, w) = segment(loads, load).context("load")?;
    let at = |i: usize, j: usize| values[i][j];
    Ok((1.0 - u) * (1.0 - w) * at(row, column)
        + u * (1.0 - w) * at(row + 1, column)
        + (1.0 - u) * w * at(row, column + 1)
        + u * w * at(row + 1, column + 1))
}

impl Basis {
    fn at(&self, step: usize) -> Result<(f64, f64)> {
        match (self.r.get(step), self.v.get(step)) {
            (Some(r), Some(v)) => Ok((*r, *v)),
            _ => bail!("the basis of {} has no length index {step}", self.device),
        }
    }
}

impl DelayModel {
    fn basis(&self, device: &str) -> Result<&Basis> {
        self.bases.iter().find(|basis| basis.device == device).with_context(|| format!("no basis of {device}"))
    }

    pub fn maps(&self, pin: &str, sense: Sense, when: &str, kind: TableKind) -> Result<&TableMaps> {
        self.tables
            .iter()
            .find(|maps| maps.pin == pin && maps.sense == sense && maps.when == when && maps.kind == kind)
            .with_context(|| {
                format!("no delay map of {} of arc {pin} {} in side state {when}", kind.name(), sense.liberty())
            })
    }

    /// one table of a bias vector given as grid steps, on the unbiased table's grid
    pub fn table(&self, maps: &TableMaps, unbiased: &Table, steps: &BTreeMap<String, usize>) -> Result<Table> {
        let mut terms = Vec::new();
        for (device, &step) in steps.iter().filter(|(_, &step)| step > 0) {
            let map = maps.maps.iter().find(|map| map.device == *device).with_context(|| {
                format!("no delay map of {device} in {} of arc {} side state {}", maps.kind.name(), maps.pin, maps.when)
            })?;
            let (r, v) = self.basis(device)?.at(step)?;
            terms.push((map, r, v));
        }
        let mut table = unbiased.clone();
        for (row, slew) in unbiased.index_1.iter().enumerate() {
            for (column, load) in unbiased.index_2.iter().enumerate() {
                let mut change = 0.0;
                for (map, r, v) in &terms {
                    let a = interpolate(&self.slews, &self.loads, &map.a, *slew, *load)?;
                    let g = interpolate(&self.slews, &self.loads, &map.g, *slew, *load)?;
                    change += a * r + g * v;
                }
                table.values[row][column] += change;
            }
        }
        Ok(table)
    }

    /// every arc and side state of the base result under a bias vector given as grid steps
    pub fn predict(&self, base: &Base, steps: &BTreeMap<String, usize>) -> Result<Vec<ArcTables>> {
        let mut arcs = Vec::new();
        for arc in &base.arcs {
            let mut side_states = Vec::new();
            for side in &arc.side_states {
                let mut tables = Vec::new();
                for kind in TableKind::ALL {
                    let maps = self.maps(&arc.pin, arc.sense, &side.when, kind)?;
                    tables.push(self.table(maps, side.tables.get(kind), steps)?);
                }
                let mut tables = tables.into_iter();
                let tables = DelayTables::from_fn(|_| tables.next().expect("one table per kind"));
                side_states.push(SideTables { when: side.when.clone(), values: side.values.clone(), tables });
            }
            arcs.push(ArcTables { pin: arc.pin.clone(), sense: arc.sense, side_states });
        }
        Ok(arcs)
    }

    /// the calibration points that the base tables give, and every map solved again from its own changes
    /// and the basis at the calibration biases
    pub fn check_solved(&self, base: &Base) -> Result<()> {
        let cell = &base.cell;
        let (rows, columns) = calibration_grid(&base_tables(base), self.tolerance.into())?;
        let slews: Vec<f64> = rows.iter().map(|&row| base.index_1[row]).collect();
        let loads: Vec<f64> = columns.iter().map(|&column| base.index_2[column]).collect();
        if slews != self.slews || loads != self.loads {
            bail!(
                "the calibration points of the delay maps of {cell} are {:?} ns by {:?} pF, where the base tables give {slews:?} by {loads:?}",
                self.slews,
                self.loads
            );
        }
        for maps in &self.tables {
            let of = format!("{} of arc {} side state {} of {cell}", maps.kind.name(), maps.pin, maps.when);
            let found = base
                .arcs
                .iter()
                .find(|arc| arc.pin == maps.pin && arc.sense == maps.sense)
                .and_then(|arc| arc.side_states.iter().find(|side| side.when == maps.when));
            if found.is_none() {
                bail!("the base result has no {of}");
            }
            for map in &maps.maps {
                let steps = self
                    .steps
                    .get(&map.device)
                    .with_context(|| format!("{} of {of} has no calibration biases", map.device))?;
                let basis = self.basis(&map.device)?;
                let (r, v) =
                    ([basis.at(steps[0])?.0, basis.at(steps[1])?.0], [basis.at(steps[0])?.1, basis.at(steps[1])?.1]);
                for si in 0..rows.len() {
                    for ci in 0..columns.len() {
                        let change = [map.changes[0][si][ci], map.changes[1][si][ci]];
                        let [a, g] = solve(r, v, change).with_context(|| format!("{} in {of}", map.device))?;
                        let close = |found: f64, given: f64| (found - given).abs() <= 1e-9 * found.abs().max(1e-6);
                        if !(close(a, map.a[si][ci]) && close(g, map.g[si][ci])) {
                            bail!(
                                "the map of {} in {of} gives a = {} and g = {} at {} ns and {} pF, where its changes give {a} and {g}",
                                map.device,
                                map.a[si][ci],
                                map.g[si][ci],
                                self.slews[si],
                                self.loads[ci]
                            );
                        }
                    }
                }
            }
        }
        Ok(())
    }

    /// the maps of every table of the logic, each with every device that has a calibration bias once, at
    /// the calibration points, with finite values, and the basis of every such device
    pub fn check(&self, logic: &Logic, lengths: &BTreeMap<String, usize>) -> Result<()> {
        let cell = &logic.cell;
        let of = format!("in the delay maps of {cell}");
        let (slews, loads) = (self.slews.len(), self.loads.len());
        let increasing = |index: &[f64]| index.windows(2).all(|pair| pair[0] < pair[1]);
        if slews < 3 || loads < 3 || !increasing(&self.slews) || !increasing(&self.loads) {
            bail!("the calibration points {of} are not two increasing indices of three points or more");
        }
        if !self.anchor_spread.is_finite() {
            bail!("the anchor spread {of} is {}", self.anchor_spread);
        }
        let mut calibrated = Vec::new();
        for device in &logic.devices {
            let count = *lengths.get(&device.name).with_context(|| format!("no legal lengths of {}", device.name))?;
            let basis = self.bases.iter().filter(|basis| basis.device == device.name).collect::<Vec<_>>();
            let [basis] = basis.as_slice() else {
                bail!("the basis of {} {of} is given {} times", device.name, basis.len());
            };
            if basis.r.len() != count || basis.v.len() != count {
                bail!(
                    "the basis of {} {of} holds {} r and {} v, where the device has {count} legal lengths",
                    device.name,
                    basis.r.len(),
                    basis.v.len()
                );
            }
            if basis.r.iter().chain(&basis.v).any(|value| !value.is_finite())
                || basis.r.first() != Some(&0.0)
                || basis.v.first() != Some(&0.0)
            {
                bail!("the basis of {} {of} is not finite or does not start at zero", device.name);
            }
            match (self.steps.get(&device.name), count > 1) {
                (Some(steps), true) => {
                    if *steps != calibration_steps(&device.name, count - 1)? {
                        bail!("{} {of} is calibrated at steps {steps:?}", device.name);
                    }
                    calibrated.push(device.name.as_str());
                }
                (None, false) => {}
                _ => bail!("the calibration biases of {} {of} do not match its legal lengths", device.name),
            }
        }
        if let Some(extra) =
            self.bases.iter().find(|basis| !logic.devices.iter().any(|device| device.name == basis.device))
        {
            bail!("{of} hold a basis of {}, which is not a logical device", extra.device);
        }
        for arc in &logic.arcs {
            for side in &arc.side_states {
                for kind in TableKind::ALL {
                    let maps = self.maps(&arc.pin, arc.sense, &side.when, kind)?;
                    let found: Vec<&str> = maps.maps.iter().map(|map| map.device.as_str()).collect();
                    if found != calibrated {
                        bail!(
                            "{} of arc {} {} side state {} {of} maps {found:?}, where the calibrated devices are {calibrated:?}",
                            kind.name(),
                            arc.pin,
                            arc.sense.liberty(),
                            side.when
                        );
                    }
                    for map in &maps.maps {
                        let grids = [&map.a, &map.g, &map.changes[0], &map.changes[1]];
                        let whole = grids.iter().all(|grid| {
                            grid.len() == slews
                                && grid
                                    .iter()
                                    .all(|row| row.len() == loads && row.iter().all(|value| value.is_finite()))
                        });
                        if !whole {
                            bail!(
                                "the map of {} in {} of arc {} side state {} {of} is not {slews} by {loads} finite values",
                                map.device,
                                kind.name(),
                                arc.pin,
                                side.when
                            );
                        }
                    }
                }
            }
        }
        let expected: usize = logic.arcs.iter().map(|arc| arc.side_states.len() * TableKind::ALL.len()).sum();
        if self.tables.len() != expected {
            bail!("{of} hold {} tables, where the logic has {expected}", self.tables.len());
        }
        Ok(())
    }
}

/// every table of every side state of every arc of a base result, by its name
pub fn base_tables(base: &Base) -> Vec<(String, &Table)> {
    let mut tables = Vec::new();
    for arc in &base.arcs {
        for side in &arc.side_states {
            for kind in TableKind::ALL {
                let name =
                    format!("{} of {} {} in side state {}", kind.name(), arc.pin, arc.sense.liberty(), side.when);
                tables.push((name, side.tables.get(kind)));
            }
        }
    }
    tables
}

impl From<GridTolerance> for (f64, f64, f64, usize) {
    fn from(tolerance: GridTolerance) -> (f64, f64, f64, usize) {
        (tolerance.error_pct, tolerance.floor_ps, tolerance.share, tolerance.most_points)
    }
}

/// a point of the validation off the grid in both axes, and the intervals it was drawn in
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Place {
    /// ns and pF
    pub slew: f64,
    pub load: f64,
    /// interval of index_1 and of index_2, counted from 0
    pub intervals: [usize; 2],
}

/// the generator of one cell's delay validation points: the configured seed and the cell's name
fn generator(seed: u64, cell: &str) -> ChaCha8Rng {
    let digest = Sha256::digest(format!("{seed}\ndelay\n{cell}").as_bytes());
    ChaCha8Rng::from_seed(digest.into())
}

/// a value inside an interval, a quarter to three quarters of its way
fn inside(random: &mut ChaCha8Rng, index: &[f64], interval: usize) -> f64 {
    let share = random.gen_range(0.25..0.75);
    index[interval] + share * (index[interval + 1] - index[interval])
}

/// The validation points of a cell, where every validation vector is simulated. They are the last slew
/// interval at the first and at the second load interval, the first interval of both axes, the smallest load
/// interval of every slew interval of the first calibration cell in slew (the fast-edge knee, where slew
/// tables bend most), and one place in every cell of the calibration sub-grid, in the grid intervals that
/// hold the cell's centre. A centre that falls on a grid point takes the intervals on both sides of it. Every
/// place inside its intervals is drawn from the seed and the cell's name.
pub fn places(
    (index_1, index_2): (&[f64], &[f64]),
    (slews, loads): (&[f64], &[f64]),
    seed: u64,
    cell: &str,
) -> Result<Vec<Place>> {
    if index_1.len() < 3 || index_2.len() < 3 {
        bail!(
            "a grid of {} slews by {} loads has too few intervals for the validation points",
            index_1.len(),
            index_2.len()
        );
    }
    if slews.len() < 2 || loads.len() < 2 {
        bail!("a calibration grid of {} slews by {} loads has no cell", slews.len(), loads.len());
    }
    let holding = |index: &[f64], value: f64| -> Result<Vec<usize>> {
        if let Some(point) = index.iter().position(|point| (point - value).abs() <= 1e-12 * value.abs()) {
            if point > 0 && point + 1 < index.len() {
                return Ok(vec![point - 1, point]);
            }
        }
        let interval = index.windows(2).position(|pair| pair[0] <= value && value < pair[1]);
        Ok(vec![interval.with_context(|| format!("{value} lies outside the grid {index:?}"))?])
    };
    let mut intervals = vec![[index_1.len() - 2, 0], [index_1.len() - 2, 1], [0, 0]];
    let mut take = |pair: [usize; 2]| {
        if !intervals.contains(&pair) {
            intervals.push(pair);
        }
    };
    for (interval, pair) in index_1.windows(2).enumerate() {
        if pair[0] >= slews[0] && pair[1] <= slews[1] {
            take([interval, 0]);
        }
    }
    for slew in slews.windows(2) {
        for load in loads.windows(2) {
            for row in holding(index_1, (slew[0] + slew[1]) / 2.0)? {
                for column in holding(index_2, (load[0] + load[1]) / 2.0)? {
                    take([row, column]);
                }
            }
        }
    }
    let mut random = generator(seed, cell);
    Ok(intervals
        .into_iter()
        .map(|pair| {
            let slew = inside(&mut random, index_1, pair[0]);
            let load = inside(&mut random, index_2, pair[1]);
            Place { slew, load, intervals: pair }
        })
        .collect())
}

/// one table of the validation at one point: the written table of the surrogate read as OpenSTA reads
/// it, against ngspice in the slowest side state, ns
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CheckedPoint {
    pub vector: String,
    pub pin: String,
    pub sense: Sense,
    pub kind: TableKind,
    pub slew: f64,
    pub load: f64,
    pub surrogate: f64,
    pub ngspice: f64,
    /// the side state of the slowest ngspice figure
    pub when: String,
    /// the side state whose own table the point reads, or none for the written table of the slowest side
    /// state at every grid point
    pub side_state: Option<String>,
}

impl CheckedPoint {
    pub fn error_ps(&self) -> f64 {
        (self.surrogate - self.ngspice) * 1e3
    }

    /// the error's magnitude as a share of the gate's bound at this point
    pub fn share(&self, error_pct: f64, floor_ps: f64) -> f64 {
        self.error_ps().abs() / allowed_ps(self.ngspice, error_pct, floor_ps)
    }

    /// signed, relative to the magnitude of ngspice
    pub fn error_pct(&self) -> f64 {
        (self.surrogate - self.ngspice) / self.ngspice.abs() * 100.0
    }

    /// `cell_rise of B1 negative_unate`, with ` in side state A1&!A2` where the point reads a side state's
    /// own table
    pub fn table(&self) -> String {
        let table = format!("{} of {} {}", self.kind.name(), self.pin, self.sense.liberty());
        match &self.side_state {
            Some(when) => format!("{table} in side state {when}"),
            None => table,
        }
    }
}

/// the point of the validation whose error stands furthest past its bound
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DelayWorst {
    pub vector: String,
    pub table: String,
    pub slew: f64,
    pub load: f64,
    pub error_pct: f64,
    pub error_ps: f64,
}

/// ps allowed on a figure of `ngspice` ns: `error_pct` of its magnitude, or `floor_ps` where that is larger
pub fn allowed_ps(ngspice: f64, error_pct: f64, floor_ps: f64) -> f64 {
    (ngspice.abs() * 1e3 * error_pct / 100.0).max(floor_ps)
}

/// the point furthest past its bound, the first in order on a tie, and whether every point is within it
pub fn judge<'a>(
    points: impl IntoIterator<Item = &'a CheckedPoint>,
    error_pct: f64,
    floor_ps: f64,
) -> Result<(DelayWorst, bool)> {
    if ![error_pct, floor_ps].iter().all(|value| value.is_finite() && *value > 0.0) {
        bail!("a delay gate of {error_pct}% or {floor_ps} ps cannot judge a point");
    }
    let mut worst: Option<(f64, DelayWorst)> = None;
    let mut passed = true;
    for point in points {
        let ratio = point.share(error_pct, floor_ps);
        if !ratio.is_finite() {
            bail!(
                "{} of vector {} at {} ns and {} pF gives {} ns by ngspice and {} ns by the surrogate",
                point.table(),
                point.vector,
                point.slew,
                point.load,
                point.ngspice,
                point.surrogate
            );
        }
        passed &= ratio <= 1.0;
        if worst.as_ref().map_or(true, |(most, _)| ratio > *most) {
            let found = DelayWorst {
                vector: point.vector.clone(),
                table: point.table(),
                slew: point.slew,
                load: point.load,
                error_pct: point.error_pct(),
                error_ps: point.error_ps(),
            };
            worst = Some((ratio, found));
        }
    }
    let (_, worst) = worst.context("no delay validation point to judge")?;
    Ok((worst, passed))
}

/// the delay validation of one cell: every validation vector at every place, each table of the written
/// form against ngspice in its slowest side state
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DelayVerify {
    /// the specification's arc tolerance the points are judged at, percent and ps
    pub error_pct: f64,
    pub floor_ps: f64,
    pub places: Vec<Place>,
    /// the first vectors of the leakage validation set, by name
    pub vectors: Vec<(String, BTreeMap<String, f64>)>,
    /// the written tables, by vector, place, arc and table kind
    pub points: Vec<CheckedPoint>,
    /// every side state's own table against ngspice in that side state, by vector, place, arc, side state
    /// and table kind
    pub sides: Vec<CheckedPoint>,
    /// the surrogate's pin capacitance of every input at each vector, in the order of the vectors
    pub pins: Vec<Vec<PinCapacitance>>,
    /// the base tables read at every place against the unbiased cell in the same decks, by place, arc and
    /// table kind; the read error of the written grid itself, which the gate charges to the surrogate and
    /// which is reported, not judged
    pub unbiased: Vec<CheckedPoint>,
    pub worst: DelayWorst,
    pub passed: bool,
}

/// a figure that the surrogate gives again may differ by this share
const FIGURE_EPSILON: f64 = 1e-12;

/// the vector name of the unbiased cell in the delay validation
pub const UNBIASED: &str = "unbiased";

impl DelayVerify {
    pub fn judged(
        (error_pct, floor_ps): (f64, f64),
        places: Vec<Place>,
        vectors: Vec<(String, BTreeMap<String, f64>)>,
        (points, sides): (Vec<CheckedPoint>, Vec<CheckedPoint>),
        (pins, unbiased): (Vec<Vec<PinCapacitance>>, Vec<CheckedPoint>),
    ) -> Result<DelayVerify> {
        let (worst, passed) = judge(points.iter().chain(&sides), error_pct, floor_ps)?;
        Ok(DelayVerify { error_pct, floor_ps, places, vectors, points, sides, pins, unbiased, worst, passed })
    }

    /// every point the gate judges: the written tables' and every side state's
    pub fn judged_points(&self) -> impl Iterator<Item = &CheckedPoint> {
        self.points.iter().chain(&self.sides)
    }

    /// the gate, places and vectors that are expected, one point of every vector, place, arc and table and
    /// one of every side state's table besides, each with the surrogate figure that its table gives there
    /// and a finite ngspice figure, and the worst point and verdict that the points give
    pub fn check(
        &self,
        logic: &Logic,
        (error_pct, floor_ps): (f64, f64),
        places: &[Place],
        vectors: &[(String, BTreeMap<String, f64>)],
        predicted: &dyn Fn(&BTreeMap<String, f64>) -> Result<Vec<ArcTables>>,
        pins: &dyn Fn(&BTreeMap<String, f64>) -> Result<Vec<PinCapacitance>>,
    ) -> Result<()> {
        let cell = &logic.cell;
        if self.error_pct != error_pct || self.floor_ps != floor_ps {
            bail!(
                "the delay validation of {cell} was judged at {}% or {} ps, where the specification's arc tolerance is {error_pct}% or {floor_ps} ps",
                self.error_pct,
                self.floor_ps
            );
        }
        if self.places != places {
            bail!("the delay validation of {cell} holds other places than its seed and grid give");
        }
        if self.vectors != vectors {
            let names: Vec<&str> = self.vectors.iter().map(|(name, _)| name.as_str()).collect();
            let expected: Vec<&str> = vectors.iter().map(|(name, _)| name.as_str()).collect();
            bail!(
                "the delay validation of {cell} holds the vectors {names:?}, where the configured set gives {expected:?} with their biases"
            );
        }
        let per_vector = places.len() * logic.arcs.len() * TableKind::ALL.len();
        let sides: usize = logic.arcs.iter().map(|arc| arc.side_states.len()).sum();
        let per_vector_sides = places.len() * sides * TableKind::ALL.len();
        let counts = [
            ("points", self.points.len(), vectors.len() * per_vector),
            ("side state points", self.sides.len(), vectors.len() * per_vector_sides),
            ("reads of the base tables", self.unbiased.len(), per_vector),
        ];
        for (what, found, expected) in counts {
            if found != expected {
                bail!(
                    "the delay validation of {cell} holds {found} {what}, where {} vectors at {} places give {expected}",
                    vectors.len(),
                    places.len()
                );
            }
        }
        if self.pins.len() != vectors.len() {
            bail!(
                "the delay validation of {cell} gives pin capacitances of {} vectors, not {}",
                self.pins.len(),
                vectors.len()
            );
        }
        for ((name, bias), given) in vectors.iter().zip(&self.pins) {
            if *given != pins(bias)? {
                bail!("the pin capacitances of {name} of {cell} are not those that the surrogate gives");
            }
        }

        // every point where it is due, with the figure that its table gives there
        let due = |point: &CheckedPoint,
                   name: &str,
                   place: &Place,
                   arc: &ArcTables,
                   side: Option<&str>,
                   kind: TableKind,
                   table: &Table|
         -> Result<()> {
            let expected = table.at(place.slew, place.load);
            let same = point.vector == name
                && point.pin == arc.pin
                && point.sense == arc.sense
                && point.kind == kind
                && point.side_state.as_deref() == side
                && point.slew == place.slew
                && point.load == place.load;
            if !same {
                bail!(
                    "point {} of {name} of the delay validation of {cell} is out of order, where {} of {} {} at {} ns and {} pF is due",
                    point.table(),
                    kind.name(),
                    arc.pin,
                    arc.sense.liberty(),
                    place.slew,
                    place.load
                );
            }
            if !((point.surrogate - expected).abs() <= FIGURE_EPSILON * expected.abs().max(1e-3)) {
                bail!(
                    "{} of {name} of {cell} at {} ns and {} pF gives {} ns by the surrogate, where its table gives {expected} ns",
                    point.table(),
                    place.slew,
                    place.load,
                    point.surrogate
                );
            }
            if !point.ngspice.is_finite() {
                bail!("{} of {name} of {cell} gives {} ns by ngspice", point.table(), point.ngspice);
            }
            Ok(())
        };
        let unbiased = (UNBIASED.to_string(), BTreeMap::new());
        let mut points = self.points.iter().chain(&self.unbiased);
        let mut sides = self.sides.iter();
        for (index, (name, bias)) in vectors.iter().chain([&unbiased]).enumerate() {
            let arcs = predicted(bias).with_context(|| format!("the delay surrogate of {cell} at vector {name}"))?;
            let tables: Vec<DelayTables<Table>> = arcs.iter().map(ArcTables::slowest).collect::<Result<_>>()?;
            for place in places {
                for (arc, slowest) in arcs.iter().zip(&tables) {
                    for kind in TableKind::ALL {
                        due(points.next().expect("counted above"), name, place, arc, None, kind, slowest.get(kind))?;
                    }
                    if index == vectors.len() {
                        continue;
                    }
                    for side in &arc.side_states {
                        for kind in TableKind::ALL {
                            let point = sides.next().expect("counted above");
                            due(point, name, place, arc, Some(&side.when), kind, side.tables.get(kind))?;
                        }
                    }
                }
            }
        }
        let (worst, passed) = judge(self.judged_points(), self.error_pct, self.floor_ps)?;
        if worst != self.worst || passed != self.passed {
            bail!(
                "the delay validation of {cell} gives its worst point as {} of {} ({:+.2}%) and {}, where its points give {} of {} ({:+.2}%) and {}",
                self.worst.table,
                self.worst.vector,
                self.worst.error_pct,
                if self.passed { "PASS" } else { "MISS" },
                worst.table,
                worst.vector,
                worst.error_pct,
                if passed { "PASS" } else { "MISS" }
            );
        }
        Ok(())
    }

    /// the worst error with its table, point and vector, and PASS or MISS
    pub fn summary(&self) -> String {
        format!(
            "worst delay or slew error {:+.2}% ({:+.2} ps) in {} at {} ns and {} pF of {}, {}",
            self.worst.error_pct,
            self.worst.error_ps,
            self.worst.table,
            self.worst.slew,
            self.worst.load,
            self.worst.vector,
            if self.passed { "PASS" } else { "MISS" }
        )
    }
}

#[cfg(test)]
pub mod testing {
    use super::*;

    /// a delay validation of one point of cell_fall of A, within the gate or past it
    pub fn single(passed: bool) -> DelayVerify {
        let surrogate = if passed { 0.101 } else { 0.12 };
        let point = CheckedPoint {
            vector: "v01".into(),
            pin: "A".into(),
            sense: Sense::NegativeUnate,
            kind: TableKind::CellFall,
            slew: 0.2,
            load: 0.002,
            surrogate,
            ngspice: 0.1,
            when: String::new(),
            side_state: None,
        };
        let place = Place { slew: 0.2, load: 0.002, intervals: [1, 1] };
        DelayVerify::judged(
            (5.0, 2.0),
            vec![place],
            vec![("v01".into(), BTreeMap::new())],
            (vec![point.clone()], vec![CheckedPoint { side_state: Some(String::new()), ..point.clone() }]),
            (vec![Vec::new()], vec![CheckedPoint { vector: UNBIASED.into(), surrogate: 0.1, ..point }]),
        )
        .unwrap()
    }

    /// Maps of every table of a base result for devices at `lengths` legal lengths each. The basis of
    /// device k is r = 0.0025 (k + 1) s and v = 0.02 s - 0.0005 (k + 1) s^2 at step s, and every a and g
    /// differs by device, table and point; the changes are those that a and g give.
    pub fn made(logic: &Logic, base: &Base, lengths: usize) -> DelayModel {
        let tolerance = GridTolerance { error_pct: 5.0, floor_ps: 2.0, share: 4.0, most_points: 30 };
        let (rows, columns) = calibration_grid(&base_tables(base), tolerance.into()).unwrap();
        let (slews, loads) = (rows.len(), columns.len());
        let mut steps = BTreeMap::new();
        let mut bases = Vec::new();
        for (index, device) in logic.devices.iter().enumerate() {
            let scale = (index + 1) as f64;
            let r = (0..lengths).map(|step| 0.0025 * scale * step as f64).collect();
            let v = (0..lengths).map(|step| 0.02 * step as f64 - 0.0005 * scale * (step * step) as f64).collect();
            bases.push(Basis { device: device.name.clone(), r, v });
            if lengths > 1 {
                steps.insert(device.name.clone(), calibration_steps(&device.name, lengths - 1).unwrap());
            }
        }
        let mut tables = Vec::new();
        for arc in &base.arcs {
            for side in &arc.side_states {
                for kind in TableKind::ALL {
                    let mut maps = Vec::new();
                    for (index, basis) in
                        bases.iter().enumerate().filter(|(_, basis)| steps.contains_key(&basis.device))
                    {
                        let pair = steps[&basis.device];
                        let grid = |base: f64| -> Vec<Vec<f64>> {
                            (0..slews)
                                .map(|si| {
                                    (0..loads)
                                        .map(|ci| {
                                            base * (1.0
                                                + 0.1 * si as f64
                                                + 0.05 * ci as f64
                                                + 0.01 * kind.index() as f64)
                                        })
                                        .collect()
                                })
                                .collect()
                        };
                        let a = grid(0.3 * (index + 1) as f64);
                        let g = grid(-0.04 * (index + 1) as f64);
                        let change = |bias: usize| -> Vec<Vec<f64>> {
                            (0..slews)
                                .map(|si| {
                                    (0..loads)
                                        .map(|ci| a[si][ci] * basis.r[pair[bias]] + g[si][ci] * basis.v[pair[bias]])
                                        .collect()
                                })
                                .collect()
                        };
                        maps.push(DeviceMap { device: basis.device.clone(), changes: [change(0), change(1)], a, g });
                    }
                    tables.push(TableMaps {
                        pin: arc.pin.clone(),
                        sense: arc.sense,
                        when: side.when.clone(),
                        kind,
                        maps,
                    });
                }
            }
        }
        DelayModel {
            tolerance,
            slews: rows.iter().map(|&row| base.index_1[row]).collect(),
            loads: columns.iter().map(|&column| base.index_2[column]).collect(),
            steps,
            bases,
            tables,
            anchor_spread: 0.0,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-12 * expected.abs().max(1.0)
    }

    #[test]
    fn a_constructed_point_is_solved_back_to_its_a_and_g() {
        // an nfet that is slower in strong inversion and faster near threshold
        let (a, g) = (0.8, -0.15);
        let (r, v) = ([0.035, 0.072], [0.21, 0.45]);
        let change = [a * r[0] + g * v[0], a * r[1] + g * v[1]];
        let [found_a, found_g] = solve(r, v, change).unwrap();
        assert!(close(found_a, a) && close(found_g, g), "{found_a} {found_g}");

        // the biases in the other order give the same pair
        let [again_a, again_g] = solve([r[1], r[0]], [v[1], v[0]], [change[1], change[0]]).unwrap();
        assert!(close(again_a, a) && close(again_g, g));
    }

    #[test]
    fn biases_whose_basis_changes_are_proportional_fail_clearly() {
        let error = solve([0.035, 0.07], [0.2, 0.4], [0.01, 0.02]).unwrap_err().to_string();
        assert!(error.contains("singular system") && error.contains("cannot be told apart"), "{error}");
        assert!(solve([0.0, 0.0], [0.2, 0.4], [0.01, 0.02]).is_err());
        assert!(solve([0.035, 0.072], [0.21, 0.45], [f64::NAN, 0.02]).is_err());
    }

    #[test]
    fn the_calibration_biases_are_about_half_the_last_length_and_the_last() {
        assert_eq!(calibration_steps("MMN0", 14).unwrap(), [7, 14]);
        assert_eq!(calibration_steps("MMN0", 3).unwrap(), [2, 3]);
        assert_eq!(calibration_steps("MMN0", 2).unwrap(), [1, 2]);
        let error = calibration_steps("MMN0", 1).unwrap_err().to_string();
        assert!(error.contains("MMN0 has 1 legal biases"), "{error}");
    }

    /// a 3 by 3 map whose corners and sides all differ
    fn map() -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        (
            vec![0.01, 0.1, 1.5],
            vec![0.0005, 0.005, 0.1],
            vec![vec![1.0, 2.0, 4.0], vec![3.0, 7.0, 11.0], vec![13.0, 17.0, 29.0]],
        )
    }

    #[test]
    fn a_map_is_bilinear_off_the_grid_and_in_the_last_interval() {
        let (slews, loads, values) = map();
        for (row, slew) in slews.iter().enumerate() {
            for (column, load) in loads.iter().enumerate() {
                assert!(close(interpolate(&slews, &loads, &values, *slew, *load).unwrap(), values[row][column]));
            }
        }

        // the middle of the first interval of both axes
        let first = interpolate(&slews, &loads, &values, 0.055, 0.00275).unwrap();
        assert!(close(first, (1.0 + 2.0 + 3.0 + 7.0) / 4.0), "{first}");

        // the last interval of both axes, a quarter of the way in slew and three quarters in load
        let (slew, load) = (0.1 + 0.25 * 1.4, 0.005 + 0.75 * 0.095);
        let last = interpolate(&slews, &loads, &values, slew, load).unwrap();
        let hand = 0.75 * 0.25 * 7.0 + 0.25 * 0.25 * 17.0 + 0.75 * 0.75 * 11.0 + 0.25 * 0.75 * 29.0;
        assert!(close(last, hand), "{last} against {hand}");

        // a point on the slew grid and off the load grid reads along that row
        let on_row = interpolate(&slews, &loads, &values, 1.5, load).unwrap();
        assert!(close(on_row, 0.25 * 17.0 + 0.75 * 29.0), "{on_row}");

        for (slew, load) in [(2.0, 0.001), (0.005, 0.001), (0.1, 0.2), (0.1, 0.0)] {
            assert!(interpolate(&slews, &loads, &values, slew, load).is_err(), "{slew} {load}");
        }
    }

    /// A constructed table whose delay is below zero at the slowest slew and smallest load. The plan's
    /// design review gives -49 ps for a21oi_1's B1 fall there, but the built base stage reads +18.9 to
    /// +23.4 ps, so no measured table has one. The maps are in ns and never divided by a delay, so a
    /// speed-up there gives a finite map and moves the table by the change itself.
    #[test]
    fn a_negative_delay_at_the_slowest_slew_gives_a_finite_map() {
        let table = Table {
            index_1: vec![0.01, 0.5, 1.5],
            index_2: vec![0.0005, 0.005, 0.1],
            values: vec![vec![0.021, 0.048, 0.62], vec![0.018, 0.061, 0.71], vec![-0.049, 0.012, 0.80]],
        };

        // -5 ps at half the last bias and -6 ps at the last, as the nfet's earlier switching point gives
        let (r, v) = ([0.034, 0.071], [0.22, 0.45]);
        let [a, g] = solve(r, v, [-0.005, -0.006]).unwrap();
        assert!(a.is_finite() && g.is_finite() && g < 0.0, "{a} {g}");

        let maps = TableMaps {
            pin: "B1".into(),
            sense: Sense::NegativeUnate,
            when: "A1&!A2".into(),
            kind: TableKind::CellFall,
            maps: vec![DeviceMap {
                device: "MMNB0".into(),
                changes: [vec![vec![-0.005; 3]; 3], vec![vec![-0.006; 3]; 3]],
                a: vec![vec![a; 3]; 3],
                g: vec![vec![g; 3]; 3],
            }],
        };
        let model = DelayModel {
            tolerance: GridTolerance { error_pct: 5.0, floor_ps: 2.0, share: 4.0, most_points: 30 },
            slews: table.index_1.clone(),
            loads: table.index_2.clone(),
            steps: BTreeMap::from([("MMNB0".to_string(), [7, 14])]),
            bases: vec![Basis {
                device: "MMNB0".into(),
                r: (0..15)
                    .map(|step| {
                        if step == 7 {
                            r[0]
                        } else if step == 14 {
                            r[1]
                        } else {
                            0.005 * step as f64
                        }
                    })
                    .collect(),
                v: (0..15)
                    .map(|step| {
                        if step == 7 {
                            v[0]
                        } else if step == 14 {
                            v[1]
                        } else {
                            0.03 * step as f64
                        }
                    })
                    .collect(),
            }],
            tables: vec![maps.clone()],
            anchor_spread: 0.0,
        };
        let biased = model.table(&maps, &table, &BTreeMap::from([("MMNB0".to_string(), 14)])).unwrap();
        assert!(close(biased.values[2][0], -0.055), "{:?}", biased.values);
        assert!(biased.values.iter().flatten().all(|value| value.is_finite()));
    }

    /// a table on a 5 by 5 grid, linear in both axes with a bump of `bump` ns at one point
    fn bumped(row: usize, column: usize, bump: f64) -> Table {
        let index_1 = vec![0.01, 0.1, 0.4, 0.8, 1.5];
        let index_2 = vec![0.0005, 0.002, 0.01, 0.03, 0.1];
        let values = index_1
            .iter()
            .enumerate()
            .map(|(i, slew)| {
                index_2
                    .iter()
                    .enumerate()
                    .map(|(j, load)| 0.02 + 0.1 * slew + 3.0 * load + if (i, j) == (row, column) { bump } else { 0.0 })
                    .collect()
            })
            .collect();
        Table { index_1, index_2, values }
    }

    #[test]
    fn the_calibration_grid_takes_the_indices_of_a_bend_and_no_other() {
        let tolerance = (5.0, 2.0, 4.0, 25);
        let named = |tables: &[&Table]| -> Vec<(String, Table)> {
            tables.iter().enumerate().map(|(index, table)| (format!("t{index}"), (*table).clone())).collect()
        };
        let grid = |tables: &[&Table], tolerance| {
            let named = named(tables);
            let labelled: Vec<(String, &Table)> = named.iter().map(|(name, table)| (name.clone(), table)).collect();
            calibration_grid(&labelled, tolerance)
        };
        let flat = bumped(1, 1, 0.0);
        assert_eq!(grid(&[&flat], tolerance).unwrap(), (vec![0, 2, 4], vec![0, 2, 4]));

        // at (0.1 ns, 2 fF) the table is 36 ps and the bump, whose 5% times 4 is the bound there: a bump of
        // 9.1 ps stands past it and one of 8.9 ps within it
        let under = bumped(1, 1, 0.0089);
        assert_eq!(grid(&[&under], tolerance).unwrap(), (vec![0, 2, 4], vec![0, 2, 4]));
        let past = bumped(1, 1, 0.0091);
        // a bump at one point off the sub-grid in both axes needs both of its indices
        assert_eq!(grid(&[&past], tolerance).unwrap(), (vec![0, 1, 2, 4], vec![0, 1, 2, 4]));

        // a bump on a calibration load takes its slew alone, one on a calibration slew its load alone, in
        // tables given in either order
        let slow = bumped(3, 2, 0.05);
        let wide = bumped(2, 3, 0.05);
        for tables in [[&slow, &wide], [&wide, &slow]] {
            assert_eq!(grid(&tables, tolerance).unwrap(), (vec![0, 2, 3, 4], vec![0, 2, 3, 4]));
        }

        // 16 points are needed for the bump at (1, 1): a most of 16 holds them and 15 stops, naming the table
        assert!(grid(&[&past], (5.0, 2.0, 4.0, 16)).is_ok());
        let error = grid(&[&flat, &past], (5.0, 2.0, 4.0, 15)).unwrap_err().to_string();
        assert!(error.contains("would pass the most of 15 with 4 slews by 4 loads, where t1 misses by"), "{error}");
    }

    #[test]
    fn a_calibration_grid_of_bad_tables_or_tolerance_fails() {
        let grid = |tables: &[&Table], tolerance| {
            let labelled: Vec<(String, &Table)> = tables.iter().map(|table| ("t".to_string(), *table)).collect();
            calibration_grid(&labelled, tolerance)
        };
        let table = bumped(1, 1, 0.0);
        let mut short = table.clone();
        short.index_1.truncate(2);
        short.values.truncate(2);
        assert!(grid(&[&short], (5.0, 2.0, 4.0, 30)).unwrap_err().to_string().contains("no middle point"));
        let mut other = table.clone();
        other.index_2[1] = 0.003;
        let error = grid(&[&table, &other], (5.0, 2.0, 4.0, 30)).unwrap_err().to_string();
        assert!(error.contains("lie on other grids"), "{error}");
        assert!(grid(&[&table], (5.0, 2.0, 0.0, 30)).is_err());
        assert!(grid(&[], (5.0, 2.0, 4.0, 30)).is_err());

        let mut broken = table.clone();
        broken.values[3][3] = f64::NAN;
        let error = grid(&[&broken], (5.0, 2.0, 4.0, 30)).unwrap_err().to_string();
        assert!(error.contains("holds the value NaN"), "{error}");
    }

    fn point(vector: &str, ngspice: f64, surrogate: f64) -> CheckedPoint {
        CheckedPoint {
            vector: vector.into(),
            pin: "A".into(),
            sense: Sense::NegativeUnate,
            kind: TableKind::CellFall,
            slew: 0.1,
            load: 0.005,
            surrogate,
            ngspice,
            when: String::new(),
            side_state: None,
        }
    }

    #[test]
    fn an_error_just_past_five_percent_or_two_picoseconds_fails_and_one_just_under_passes() {
        // 200 ps: 5% is 10 ps, above the floor
        for sign in [1.0, -1.0] {
            let under = point("v01", 0.2, 0.2 * (1.0 + sign * 0.0499));
            let past = point("v01", 0.2, 0.2 * (1.0 + sign * 0.0501));
            assert!(judge(&[under], 5.0, 2.0).unwrap().1, "{sign}");
            assert!(!judge(&[past], 5.0, 2.0).unwrap().1, "{sign}");

            // 20 ps: 5% is 1 ps, so the 2 ps floor holds
            let under = point("v01", 0.02, 0.02 + sign * 0.001_99);
            let past = point("v01", 0.02, 0.02 + sign * 0.002_01);
            assert!(judge(&[under], 5.0, 2.0).unwrap().1, "{sign}");
            let (worst, passed) = judge(&[past], 5.0, 2.0).unwrap();
            assert!(!passed && (worst.error_ps - sign * 2.01).abs() < 1e-9, "{worst:?}");
        }

        // a negative delay is judged on its magnitude
        let (worst, passed) = judge(&[point("v01", -0.049, -0.0515)], 5.0, 2.0).unwrap();
        assert!(!passed && (worst.error_pct + 5.102).abs() < 1e-3, "{worst:?}");
    }

    #[test]
    fn the_worst_point_is_the_furthest_past_its_bound_in_either_order() {
        // 4% of 200 ps is 0.8 of its bound, 1.8 ps on 20 ps is 0.9 of the floor
        let large = point("v01", 0.2, 0.208);
        let small = point("v02", 0.02, 0.0218);
        for points in [[large.clone(), small.clone()], [small.clone(), large.clone()]] {
            let (worst, passed) = judge(&points, 5.0, 2.0).unwrap();
            assert!(passed && worst.vector == "v02", "{worst:?}");
        }
        // a tie goes to the first point; the figures are exact in binary
        let tied = [point("v03", 0.25, 0.25 + 0.0078125), point("v04", 0.25, 0.25 - 0.0078125)];
        assert_eq!(judge(&tied, 5.0, 2.0).unwrap().0.vector, "v03");
        assert!(judge(&[], 5.0, 2.0).is_err());
        assert!(judge(&[point("v01", 0.2, f64::NAN)], 5.0, 2.0).is_err());
        assert!(judge(&[large], 0.0, 2.0).is_err());
    }

    #[test]
    fn the_validation_points_hold_the_fixed_intervals_the_knee_and_every_calibration_cell() {
        let index_1 = [0.01, 0.023, 0.0531, 0.1223, 0.2823, 0.6514, 1.5];
        let index_2 = [0.0005, 0.0012, 0.0030, 0.0074, 0.0182, 0.0449, 0.1104];
        let grid = (&index_1[..], &index_2[..]);
        // calibration on slews 0, 3 and 6 and loads 0, 4 and 6: the knee is slew intervals 0 to 2 at the
        // smallest load, and the four cells' centres lie at 0.0662 and 0.811 ns and at 0.0093 and 0.0643 pF
        let calibration = (&[0.01, 0.1223, 1.5][..], &[0.0005, 0.0182, 0.1104][..]);
        let drawn = places(grid, calibration, 16180, "sky130_fd_sc_hd__a21oi_1").unwrap();
        let intervals: Vec<[usize; 2]> = drawn.iter().map(|place| place.intervals).collect();
        assert_eq!(intervals, [[5, 0], [5, 1], [0, 0], [1, 0], [2, 0], [2, 3], [2, 5], [5, 3], [5, 5]]);
        for place in &drawn {
            let [row, column] = place.intervals;
            assert!(index_1[row] < place.slew && place.slew < index_1[row + 1], "{place:?}");
            assert!(index_2[column] < place.load && place.load < index_2[column + 1], "{place:?}");
        }
        assert_eq!(drawn, places(grid, calibration, 16180, "sky130_fd_sc_hd__a21oi_1").unwrap());
        assert_ne!(drawn, places(grid, calibration, 16181, "sky130_fd_sc_hd__a21oi_1").unwrap());
        assert_ne!(drawn, places(grid, calibration, 16180, "sky130_fd_sc_hd__nand2_1").unwrap());

        // a centre on a grid point takes the intervals on both sides of it, and one in a fixed place's
        // intervals adds nothing: the slew cell 0.0531 to 1.5 ns has its centre 0.77655 ns off the grid, the
        // load cell 0.0012 to 0.0074 pF its centre 0.0043 pF, and the cell 0.0074 to 0.1104 pF its centre
        // 0.0589 pF; the first slew cell's centre 0.03155 ns lies in interval 1
        let calibration = (&[0.01, 0.0531, 1.5][..], &[0.0005, 0.0012, 0.0074, 0.1104][..]);
        let intervals: Vec<[usize; 2]> =
            places(grid, calibration, 1, "x").unwrap().iter().map(|place| place.intervals).collect();
        assert_eq!(intervals, [[5, 0], [5, 1], [0, 0], [1, 0], [1, 2], [1, 5], [5, 2], [5, 5]]);
        let on_point = (&[0.01, 0.0531, 0.1223, 0.2823][..], &[0.0005, 0.0074, 0.1104][..]);
        let intervals: Vec<[usize; 2]> =
            places(grid, on_point, 1, "x").unwrap().iter().map(|place| place.intervals).collect();
        // the cell 0.0531 to 0.1223 ns centres at 0.0877 ns, the cell 0.1223 to 0.2823 at 0.2023 ns, and the
        // load cell 0.0005 to 0.0074 pF at 0.00395 pF, each off the grid
        assert!(intervals.contains(&[2, 2]) && intervals.contains(&[3, 2]), "{intervals:?}");

        assert!(places((&index_1[..2], &index_2[..]), calibration, 1, "x").is_err());
        assert!(places(grid, (&[0.01][..], &index_2[..]), 1, "x").is_err());
        let error = places(grid, (&[0.01, 3.0][..], &index_2[..]), 1, "x").unwrap_err().to_string();
        assert!(error.contains("lies outside the grid"), "{error}");
    }

    #[test]
    fn a_centre_on_a_grid_point_takes_both_intervals_beside_it() {
        let index_1 = [0.01, 0.1, 0.2, 0.3, 1.0];
        let index_2 = [0.001, 0.002, 0.003, 0.004];
        // the slew cell 0.1 to 0.3 ns centres on the grid point 0.2 ns, the load cell 0.001 to 0.003 pF on
        // 0.002 pF
        let intervals: Vec<[usize; 2]> = places((&index_1, &index_2), (&[0.1, 0.3][..], &[0.001, 0.003][..]), 1, "x")
            .unwrap()
            .iter()
            .map(|place| place.intervals)
            .collect();
        // the knee places of the slew cell come first, then the cell's four interval pairs less those held
        assert_eq!(intervals, [[3, 0], [3, 1], [0, 0], [1, 0], [2, 0], [1, 1], [2, 1]]);
    }
}
