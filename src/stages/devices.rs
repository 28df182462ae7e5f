use std::cmp::Ordering;
use std::f64::consts::LN_2;
use std::fmt;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::config::DevicesConfig;
use crate::cost::{self, Clock};
use crate::fit;
use crate::plumbing::{Input, Project};
use crate::spice::deck::{self, seconds};
use crate::spice::netlist::{number, Device, Netlist, Polarity, Stress, MODEL_PREFIX};
use crate::spice::runner::{Runner, Tally};
use crate::spice::{Job, Measures};
use crate::stages::dominant::PathKind;
use crate::stages::kit::{self, Kit};
use crate::stages::logic::{self, Logic};

/// terminal currents in A of a device biased off across the supply, each delivered into the device by
/// its own source
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct OffCurrent {
    pub drain: f64,
    pub gate: f64,
    pub source: f64,
    pub body: f64,
}

impl OffCurrent {
    /// the drain current: channel current plus what the drain passes to the body
    pub fn leak(&self) -> f64 {
        self.drain.abs()
    }

    /// The channel current, read at the source in both polarities. The source sits at its body's
    /// potential, so it carries no junction or gate-induced drain current. For the nfet this is the
    /// current out at the low channel terminal. For the pfet it is the current in at the high one, which
    /// equals the channel part of what leaves at the drain.
    pub fn channel(&self) -> f64 {
        self.source.abs()
    }

    pub fn body(&self) -> f64 {
        self.body.abs()
    }
}

/// The key of a device table, in um. The junction is part of it because the drain and source areas and
/// perimeters move the off and stack currents of fingers that share everything else (a pfet S by 3%), so
/// every finger is measured with its own diffusion. BSIM4's length-of-diffusion terms are symmetric in sa
/// and sb, so a finger and its mirror image with the same junction are one device, and the key holds the
/// two with the smaller first. ad and as are never exchanged, because the off decks put the drain at the
/// far rail. sd is left out because the models read it only for nf above 1.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Geometry {
    /// the kit's short name, such as nfet_01v8
    pub model: String,
    pub w: f64,
    pub drawn_l: f64,
    /// sa and sb, the smaller first; none where the netlist gives neither
    pub stress: Option<[f64; 2]>,
    pub junction: Junction,
}

/// drain and source junction areas (um^2) and perimeters (um) of a finger, as the netlist gives them
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Junction {
    pub ad: f64,
    pub as_: f64,
    pub pd: f64,
    pub ps: f64,
}

impl Geometry {
    /// the key of a finger as drawn
    pub fn of(finger: &Device) -> Geometry {
        Geometry {
            model: finger.model.strip_prefix(MODEL_PREFIX).unwrap_or(&finger.model).to_string(),
            w: finger.w,
            drawn_l: finger.l,
            stress: finger.stress.map(|stress| [stress.sa.min(stress.sb), stress.sa.max(stress.sb)]),
            junction: Junction { ad: finger.ad, as_: finger.as_, pd: finger.pd, ps: finger.ps },
        }
    }

    /// order within a device type: drawn length, width, sa and sb with a finger without them first, then
    /// the junction
    fn rank(&self) -> [f64; 8] {
        let [near, far] = self.stress.unwrap_or([0.0, 0.0]);
        let Junction { ad, as_, pd, ps } = self.junction;
        [self.drawn_l, self.w, near, far, ad, as_, pd, ps]
    }

    /// the geometry in deck names
    fn tag(&self) -> String {
        let Junction { ad, as_, pd, ps } = self.junction;
        let junction = format!("j{ad}_{as_}_{pd}_{ps}");
        match self.stress {
            Some([near, far]) => format!("{}_w{}_lod{near}_{far}_{junction}", self.model, self.w),
            None => format!("{}_w{}_{junction}", self.model, self.w),
        }
    }
}

impl fmt::Display for Geometry {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{} W {} um L {} um", self.model, self.w, self.drawn_l)?;
        match self.stress {
            Some([near, far]) => write!(formatter, ", sa and sb {near} and {far} um")?,
            None => write!(formatter, " without sa and sb")?,
        }
        let Junction { ad, as_, pd, ps } = self.junction;
        write!(formatter, ", ad and as {ad} and {as_} um^2, pd and ps {pd} and {ps} um")
    }
}

/// what one configured cell holds of a table: fingers of a geometry, or (upper, lower) finger pairs of a
/// stack
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Holder<T> {
    pub cell: String,
    pub fingers: Vec<T>,
}

/// adds an entry for `cell`, which is the last cell listed or a new one
fn hold<T: PartialEq>(holders: &mut Vec<Holder<T>>, cell: &str, finger: T) {
    match holders.last_mut() {
        Some(last) if last.cell == cell => {
            if !last.fingers.contains(&finger) {
                last.fingers.push(finger);
            }
        }
        _ => holders.push(Holder { cell: cell.to_string(), fingers: vec![finger] }),
    }
}

/// a quadratic in L (um), of the value for R and of its natural logarithm for Ivt and Ioff
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Fit {
    pub coefficients: [f64; 3],
    /// largest relative difference of the fitted quantity from the table
    pub worst_residual: f64,
    pub kept: bool,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Fits {
    pub r: Fit,
    pub ivt: Fit,
    pub ioff: Fit,
}

/// Tables of one geometry at its legal lengths. Lengths and widths are in um, R in ohm, currents in A
/// and capacitances in F. Ivt and Ion are drain current magnitudes.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct GeometryTables {
    pub geometry: Geometry,
    pub lengths: Vec<f64>,
    pub r: Vec<f64>,
    pub ivt: Vec<f64>,
    pub ion: Vec<f64>,
    pub cg: Vec<f64>,
    /// drain capacitance at the drawn length with the gate off, which holds the gate-drain overlap too
    pub cj: f64,
    pub ioff: Vec<OffCurrent>,
    pub fits: Fits,
    /// the finger every copy takes: the first finger of the first holder, with the key's sa and sb (the
    /// smaller as sa) and no sd
    pub finger: Device,
    /// every configured cell with fingers of this geometry, in order of configuration
    pub holders: Vec<Holder<String>>,
}

/// S of one geometry stacked over another: the channel current of the two off fingers in series over
/// that of the upper finger alone, by [upper length index][lower length index]
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct StackTables {
    pub upper: Geometry,
    pub lower: Geometry,
    pub upper_lengths: Vec<f64>,
    pub lower_lengths: Vec<f64>,
    pub factors: Vec<Vec<f64>>,
    /// every configured cell whose leak paths stack the pair, with the fingers that stand for it
    pub holders: Vec<Holder<[String; 2]>>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DeviceType {
    /// the kit's short name, such as nfet_01v8
    pub model: String,
    pub polarity: Polarity,
    /// by drawn length, width, and sa and sb
    pub geometries: Vec<GeometryTables>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Devices {
    /// the devices section of the configuration the tables were measured with
    pub settings: DevicesConfig,
    /// supply and on gate voltage of every deck in V
    pub vdd: f64,
    /// gmin of every deck in S
    pub gmin: f64,
    pub types: Vec<DeviceType>,
    /// by upper and then lower geometry
    pub stacks: Vec<StackTables>,
}

fn inputs(project: &Project) -> Vec<Input> {
    let mut inputs = vec![Input::File(project.kit_path())];
    for cell in &project.config.cells {
        inputs.extend([Input::File(project.netlist_path(cell)), Input::File(project.logic_path(cell))]);
    }
    inputs.extend([Input::Config("devices"), Input::Config("spice"), Input::Ngspice]);
    inputs
}

/// the device tables of every geometry of the configured cells and of every pair their leak paths stack,
/// written to build/devices.json; `cells` holds the logic and netlist of every configured cell in order
pub fn run(project: &Project, kit: &Kit, cells: &[(Logic, Netlist)], runner: &Runner) -> Result<Devices> {
    let clock = Clock::start();
    let handed: Vec<&str> = cells.iter().map(|(logic, _)| logic.cell.as_str()).collect();
    if handed != project.config.cells {
        bail!(
            "the devices stage was handed cells {handed:?}, where the configuration names {:?}",
            project.config.cells
        );
    }
    let stamp = project.stamp(&inputs(project))?;
    let settings = &project.config.devices;
    let plan = plan(kit, settings, &project.config.kit.devices, cells)?;

    let bench = Bench::new(kit, settings, project.config.spice.gmin);
    let jobs = bench.jobs(&plan)?;
    let tally = Tally::default();
    let results = runner.run(&jobs, "devices", &tally)?;
    let (types, stacks) = bench.tables(plan, &jobs, &results)?;
    let devices = Devices {
        settings: settings.clone(),
        vdd: kit.header.nom_voltage,
        gmin: project.config.spice.gmin,
        types,
        stacks,
    };
    devices.check()?;

    project.write_result(&project.devices_path(), stamp, &devices)?;
    cost::record(project, "devices", None, clock, runner.workers(), tally.cost())?;
    Ok(devices)
}

/// build/devices.json, made from the present kit reading, netlists, logic, settings and ngspice
pub fn load(project: &Project) -> Result<Devices> {
    let devices: Devices = project.read_result(&project.devices_path(), &inputs(project), "vubias devices")?;
    devices.check().with_context(|| format!("{}; run `vubias devices`", project.shown(&project.devices_path())))?;
    Ok(devices)
}

/// `vubias devices`
pub fn command(project: &Project, jobs: usize) -> Result<()> {
    let kit = kit::load(project)?;
    let cells = project.config.cells.iter().map(|cell| logic::load(project, &kit, cell)).collect::<Result<Vec<_>>>()?;
    let runner = Runner::new(&project.build(), jobs)?;
    run(project, &kit, &cells, &runner)?;
    Ok(())
}

/// geometries whose Ioff rises with L somewhere, each with every length whose Ioff is above that of the
/// length before it
pub fn non_monotonic(devices: &Devices) -> Vec<(Geometry, Vec<f64>)> {
    let mut found = Vec::new();
    for tables in devices.types.iter().flat_map(|device| &device.geometries) {
        let rises: Vec<f64> = (1..tables.lengths.len())
            .filter(|&index| tables.ioff[index].leak() > tables.ioff[index - 1].leak())
            .map(|index| tables.lengths[index])
            .collect();
        if !rises.is_empty() {
            found.push((tables.geometry.clone(), rises));
        }
    }
    found
}

/// the netlist fingers of a logical device of a cell
pub fn fingers_of<'a>(logic: &Logic, netlist: &'a Netlist, name: &str) -> Result<Vec<&'a Device>> {
    let device = logic
        .devices
        .iter()
        .find(|device| device.name == name)
        .with_context(|| format!("{} has no logical device {name}", logic.cell))?;
    device
        .fingers
        .iter()
        .map(|finger| {
            netlist
                .devices
                .iter()
                .find(|extracted| extracted.name == *finger)
                .with_context(|| format!("finger {finger} of {name} is not in the netlist of {}", logic.cell))
        })
        .collect()
}

/// the finger that stands for a bundle of parallel devices in the stack table: the first finger of its
/// first device
pub fn stack_finger<'a>(logic: &Logic, netlist: &'a Netlist, bundle: &[String]) -> Result<&'a Device> {
    let name = bundle.first().with_context(|| format!("a leak path of {} holds an empty bundle", logic.cell))?;
    let fingers = fingers_of(logic, netlist, name)?;
    fingers.first().copied().with_context(|| format!("{name} of {} has no finger", logic.cell))
}

/// greater than zero, which a NaN is not
fn positive(value: f64) -> bool {
    value > 0.0
}

fn polarity(model: &str) -> Result<Polarity> {
    Polarity::of_model(model).with_context(|| format!("{model} names neither an nfet nor a pfet"))
}

fn outside(lengths: &[f64], l: f64, geometry: &Geometry) -> String {
    match (lengths.first(), lengths.last()) {
        (Some(first), Some(last)) => {
            format!("L {l} um is outside the measured lengths {first} to {last} um of {geometry}")
        }
        _ => format!("{geometry} has no measured length"),
    }
}

// lookups

impl Devices {
    /// every terminal current of a drawn finger at length l (um), linear in L between the lengths of its
    /// own geometry
    pub fn off_current(&self, finger: &Device, l: f64) -> Result<OffCurrent> {
        let tables = self.tables(finger)?;
        let place = fit::locate(&tables.lengths, l).with_context(|| outside(&tables.lengths, l, &tables.geometry))?;
        let terminal = |pick: fn(&OffCurrent) -> f64| {
            let values: Vec<f64> = tables.ioff.iter().map(pick).collect();
            fit::blend(&values, place)
        };
        Ok(OffCurrent {
            drain: terminal(|current| current.drain),
            gate: terminal(|current| current.gate),
            source: terminal(|current| current.source),
            body: terminal(|current| current.body),
        })
    }

    /// Cg in F of a drawn finger at one of its geometry's lengths (um)
    pub fn cg(&self, finger: &Device, l: f64) -> Result<f64> {
        let tables = self.tables(finger)?;
        let place = fit::locate(&tables.lengths, l).with_context(|| outside(&tables.lengths, l, &tables.geometry))?;
        Ok(fit::blend(&tables.cg, place))
    }

    /// R in ohm of a drawn finger at one of its geometry's lengths (um)
    pub fn r(&self, finger: &Device, l: f64) -> Result<f64> {
        let tables = self.tables(finger)?;
        let place = fit::locate(&tables.lengths, l).with_context(|| outside(&tables.lengths, l, &tables.geometry))?;
        Ok(fit::blend(&tables.r, place))
    }

    /// Ivt in A of a drawn finger at one of its geometry's lengths (um)
    pub fn ivt(&self, finger: &Device, l: f64) -> Result<f64> {
        let tables = self.tables(finger)?;
        let place = fit::locate(&tables.lengths, l).with_context(|| outside(&tables.lengths, l, &tables.geometry))?;
        Ok(fit::blend(&tables.ivt, place))
    }

    /// S of the upper drawn finger's geometry stacked over the lower's, bilinear in their lengths (um)
    pub fn stack(&self, upper: &Device, lower: &Device, l_upper: f64, l_lower: f64) -> Result<f64> {
        let (over, under) = (Geometry::of(upper), Geometry::of(lower));
        let stack =
            self.stacks.iter().find(|stack| stack.upper == over && stack.lower == under).with_context(|| {
                format!(
                    "the stack tables hold no {over} over {under}, the geometries of {} over {}",
                    upper.name, lower.name
                )
            })?;
        let row = fit::locate(&stack.upper_lengths, l_upper)
            .with_context(|| outside(&stack.upper_lengths, l_upper, &over))?;
        let column = fit::locate(&stack.lower_lengths, l_lower)
            .with_context(|| outside(&stack.lower_lengths, l_lower, &under))?;
        let rows: Vec<f64> = stack.factors.iter().map(|factors| fit::blend(factors, column)).collect();
        Ok(fit::blend(&rows, row))
    }

    /// the tables of a drawn finger's own geometry
    fn tables(&self, finger: &Device) -> Result<&GeometryTables> {
        let key = Geometry::of(finger);
        let device = self.device(&key.model)?;
        device
            .geometries
            .iter()
            .find(|tables| tables.geometry == key)
            .with_context(|| format!("the device tables hold no {key}, the geometry of {}", finger.name))
    }

    fn geometry(&self, key: &Geometry) -> Result<&GeometryTables> {
        let device = self.device(&key.model)?;
        device
            .geometries
            .iter()
            .find(|tables| tables.geometry == *key)
            .with_context(|| format!("the device tables hold no {key}"))
    }

    fn device(&self, model: &str) -> Result<&DeviceType> {
        self.types.iter().find(|device| device.model == model).with_context(|| {
            let known: Vec<&str> = self.types.iter().map(|device| device.model.as_str()).collect();
            format!("{model} is not a device type of the device tables ({})", known.join(", "))
        })
    }

    /// every geometry's tables hold one entry per length, lengths ascend, geometries are in order and
    /// held by a cell, every stack is of two measured geometries at their lengths, and every value is
    /// finite
    fn check(&self) -> Result<()> {
        let DevicesConfig { step_nm, r_load_ff, vt_gate_volts, fit_residual_pct } = self.settings;
        let conditions = [step_nm, r_load_ff, vt_gate_volts, fit_residual_pct, self.vdd, self.gmin];
        if !conditions.into_iter().all(|value| value.is_finite() && positive(value)) {
            bail!("the settings of the device tables hold a value that is not a positive number");
        }
        for device in &self.types {
            let mut previous: Option<&Geometry> = None;
            for tables in &device.geometries {
                let geometry = &tables.geometry;
                if geometry.model != device.model {
                    bail!("{geometry} is listed under {}", device.model);
                }
                let count = tables.lengths.len();
                let columns = [
                    ("R", tables.r.len()),
                    ("Ivt", tables.ivt.len()),
                    ("Ion", tables.ion.len()),
                    ("Cg", tables.cg.len()),
                    ("Ioff", tables.ioff.len()),
                ];
                for (quantity, found) in columns {
                    if found != count {
                        bail!("{geometry} holds {found} {quantity} entries for {count} lengths");
                    }
                }
                if count == 0 || tables.lengths.windows(2).any(|pair| pair[0] >= pair[1]) {
                    bail!("{geometry} has lengths {:?}, which do not ascend", tables.lengths);
                }
                if (tables.lengths[0] - geometry.drawn_l).abs() > 1e-9 {
                    bail!("{geometry} has lengths from {} um, not from its drawn length", tables.lengths[0]);
                }
                if let Some(previous) = previous {
                    if geometry.rank() <= previous.rank() {
                        bail!(
                            "{} geometries are not in order of drawn length, width, and sa and sb at {geometry}",
                            device.model
                        );
                    }
                }
                previous = Some(geometry);
                if tables.holders.iter().all(|holder| holder.fingers.is_empty()) {
                    bail!("{geometry} is held by no finger of a configured cell");
                }
                let currents = tables.ioff.iter().flat_map(|off| [off.drain, off.gate, off.source, off.body]);
                let mut values = tables.r.iter().chain(&tables.ivt).chain(&tables.ion).chain(&tables.cg).cloned();
                let sides = geometry.stress.unwrap_or([1.0, 1.0]);
                let Junction { ad, as_, pd, ps } = geometry.junction;
                if !(values.all(f64::is_finite)
                    && currents.clone().all(f64::is_finite)
                    && sides.iter().chain(&[ad, as_, pd, ps]).all(|side| side.is_finite() && positive(*side))
                    && geometry.w.is_finite()
                    && positive(geometry.w)
                    && tables.cj.is_finite())
                {
                    bail!("{geometry} holds a value that is not finite");
                }
            }
        }
        for (index, stack) in self.stacks.iter().enumerate() {
            let name = format!("the stack of {} over {}", stack.upper, stack.lower);
            if self.stacks[..index].iter().any(|other| other.upper == stack.upper && other.lower == stack.lower) {
                bail!("{name} is listed twice");
            }
            for (geometry, lengths) in [(&stack.upper, &stack.upper_lengths), (&stack.lower, &stack.lower_lengths)] {
                let tables = self.geometry(geometry).with_context(|| name.clone())?;
                if tables.lengths != *lengths {
                    bail!("{name} has lengths {lengths:?} for {geometry}, whose tables have {:?}", tables.lengths);
                }
            }
            let (rows, columns) = (stack.upper_lengths.len(), stack.lower_lengths.len());
            if stack.factors.len() != rows || stack.factors.iter().any(|row| row.len() != columns) {
                bail!("{name} does not hold {rows} rows of {columns} S entries");
            }
            if !stack.factors.iter().flatten().all(|value| value.is_finite()) {
                bail!("{name} holds a value that is not finite");
            }
            if stack.holders.iter().all(|holder| holder.fingers.is_empty()) {
                bail!("{name} is stacked by no configured cell");
            }
        }
        Ok(())
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Scale {
    Linear,
    Log,
}

impl Fit {
    /// the quadratic least-squares fit of a table, kept where every table value is within `limit_pct`
    fn of(lengths: &[f64], values: &[f64], scale: Scale, limit_pct: f64) -> Result<Fit> {
        if scale == Scale::Log && values.iter().any(|value| !positive(*value)) {
            bail!("a value to fit in logarithm is not positive: {values:?}");
        }
        let fitted: Vec<f64> = match scale {
            Scale::Linear => values.to_vec(),
            Scale::Log => values.iter().map(|value| value.ln()).collect(),
        };
        let coefficients = fit::quadratic(lengths, &fitted)?;
        let mut fit = Fit { coefficients, worst_residual: 0.0, kept: false };
        let residuals: Vec<f64> =
            lengths.iter().zip(values).map(|(&l, &value)| ((fit.at(l, scale) - value) / value).abs()).collect();
        fit.worst_residual = fit::worst(&residuals).context("no residual")?;
        fit.kept = fit.worst_residual < limit_pct / 100.0;
        Ok(fit)
    }

    fn at(&self, l: f64, scale: Scale) -> f64 {
        let value = fit::evaluate(&self.coefficients, l);
        match scale {
            Scale::Linear => value,
            Scale::Log => value.exp(),
        }
    }
}

impl GeometryTables {
    fn new(
        plan: GeometryPlan,
        r: Vec<f64>,
        (ivt, ion): (Vec<f64>, Vec<f64>),
        cg: Vec<f64>,
        cj: f64,
        ioff: Vec<OffCurrent>,
        limit_pct: f64,
    ) -> Result<GeometryTables> {
        let GeometryPlan { finger, lengths, holders } = plan;
        let leaks: Vec<f64> = ioff.iter().map(OffCurrent::leak).collect();
        let name = &finger.geometry;
        let fits = Fits {
            r: Fit::of(&lengths, &r, Scale::Linear, limit_pct).with_context(|| format!("R fit of {name}"))?,
            ivt: Fit::of(&lengths, &ivt, Scale::Log, limit_pct).with_context(|| format!("Ivt fit of {name}"))?,
            ioff: Fit::of(&lengths, &leaks, Scale::Log, limit_pct).with_context(|| format!("Ioff fit of {name}"))?,
        };
        Ok(GeometryTables {
            geometry: finger.geometry,
            lengths,
            r,
            ivt,
            ion,
            cg,
            cj,
            ioff,
            fits,
            finger: finger.device,
            holders,
        })
    }
}

// geometries and stacked pairs of the configured cells

/// a geometry's representative in the decks
#[derive(Clone, Debug)]
struct Finger {
    geometry: Geometry,
    device: Device,
}

impl Finger {
    /// A finger with the key's sa and sb, the smaller as sa, and without sd. A mirror image or another sd
    /// leaks the same, and the decks then follow from the key whichever cell holds the finger first.
    fn of(device: &Device) -> Finger {
        let geometry = Geometry::of(device);
        let mut device = device.clone();
        device.stress = geometry.stress.map(|[sa, sb]| Stress { sa, sb, sd: None });
        Finger { geometry, device }
    }
}

struct GeometryPlan {
    finger: Finger,
    lengths: Vec<f64>,
    holders: Vec<Holder<String>>,
}

struct TypePlan {
    model: String,
    polarity: Polarity,
    geometries: Vec<GeometryPlan>,
}

struct StackPlan {
    upper: Finger,
    upper_lengths: Vec<f64>,
    lower: Finger,
    lower_lengths: Vec<f64>,
    holders: Vec<Holder<[String; 2]>>,
}

/// every geometry to measure by type, and every pair to stack
struct Plan {
    types: Vec<TypePlan>,
    stacks: Vec<StackPlan>,
}

impl Plan {
    fn geometry(&self, key: &Geometry) -> Option<&GeometryPlan> {
        self.types.iter().flat_map(|device| &device.geometries).find(|geometry| geometry.finger.geometry == *key)
    }
}

/// The geometries of every finger of `cells` whose type is among `models`, each with its legal lengths,
/// and every pair of geometries that a channel leak path of the cells stacks. A geometry's decks take its
/// first finger in order of cells and devices, which differs from the others in name, nodes, sd and the
/// order of sa and sb only.
fn plan(kit: &Kit, settings: &DevicesConfig, models: &[String], cells: &[(Logic, Netlist)]) -> Result<Plan> {
    for model in models {
        if !kit.bins.iter().any(|bin| bin.device == *model) {
            let mut known: Vec<&str> = kit.bins.iter().map(|bin| bin.device.as_str()).collect();
            known.dedup();
            bail!("{model} is not a device type of the kit's model bins ({})", known.join(", "));
        }
    }

    // fingers by geometry
    let mut found: Vec<(Finger, Vec<Holder<String>>)> = Vec::new();
    for (logic, netlist) in cells {
        for device in &netlist.devices {
            let geometry = Geometry::of(device);
            if !models.contains(&geometry.model) {
                continue;
            }
            if device.multiplier != 1 {
                bail!(
                    "{} of {} has m = {}, and the device tables are of single fingers",
                    device.name,
                    logic.cell,
                    device.multiplier
                );
            }
            match found.iter_mut().find(|(finger, _)| finger.geometry == geometry) {
                Some((_, holders)) => hold(holders, &logic.cell, device.name.clone()),
                None => {
                    let holders = vec![Holder { cell: logic.cell.clone(), fingers: vec![device.name.clone()] }];
                    found.push((Finger::of(device), holders));
                }
            }
        }
    }

    // legal lengths, by type
    let mut types = Vec::new();
    for model in models {
        let mut geometries = Vec::new();
        for (finger, holders) in found.iter().filter(|(finger, _)| finger.geometry.model == *model) {
            let geometry = &finger.geometry;
            let lengths = kit::legal_lengths(&kit.bins, model, geometry.drawn_l, geometry.w, settings.step_nm)
                .with_context(|| format!("legal lengths of {geometry}"))?;
            if lengths.len() < 3 {
                bail!(
                    "{geometry} has {} legal lengths at a step of {} nm; a quadratic fit in L needs three",
                    lengths.len(),
                    settings.step_nm
                );
            }
            geometries.push(GeometryPlan { finger: finger.clone(), lengths, holders: holders.clone() });
        }
        if geometries.is_empty() {
            bail!("no configured cell holds a {MODEL_PREFIX}{model} finger");
        }
        geometries.sort_by(|one, other| {
            one.finger.geometry.rank().partial_cmp(&other.finger.geometry.rank()).unwrap_or(Ordering::Equal)
        });
        types.push(TypePlan { model: model.clone(), polarity: polarity(model)?, geometries });
    }
    let mut plan = Plan { types, stacks: Vec::new() };

    // pairs of bundles next to each other in a channel path
    for (logic, netlist) in cells {
        let cell = &logic.cell;
        for state in &logic.leakage {
            for path in state.paths.iter().filter(|path| path.kind == PathKind::Channel) {
                for pair in path.series.windows(2) {
                    let upper = stack_finger(logic, netlist, &pair[0])?;
                    let lower = stack_finger(logic, netlist, &pair[1])?;
                    let fingers = [upper.name.clone(), lower.name.clone()];
                    let (over, under) = (Geometry::of(upper), Geometry::of(lower));
                    let listed = plan
                        .stacks
                        .iter_mut()
                        .find(|stack| stack.upper.geometry == over && stack.lower.geometry == under);
                    if let Some(stack) = listed {
                        hold(&mut stack.holders, cell, fingers);
                        continue;
                    }
                    let measured = |geometry: &Geometry, finger: &Device| {
                        plan.geometry(geometry).with_context(|| {
                            format!(
                                "{} of {cell} is stacked in state {}, and {geometry} is not measured",
                                finger.name, state.when
                            )
                        })
                    };
                    let (top, bottom) = (measured(&over, upper)?, measured(&under, lower)?);
                    if upper.polarity != lower.polarity {
                        bail!(
                            "state {} of {cell} stacks {} over {}, which the stack deck cannot hold because they differ in polarity",
                            state.when,
                            upper.name,
                            lower.name
                        );
                    }
                    let stack = StackPlan {
                        upper: top.finger.clone(),
                        upper_lengths: top.lengths.clone(),
                        lower: bottom.finger.clone(),
                        lower_lengths: bottom.lengths.clone(),
                        holders: vec![Holder { cell: cell.clone(), fingers: vec![fingers] }],
                    };
                    plan.stacks.push(stack);
                }
            }
        }
    }
    let rank = |stack: &StackPlan| {
        let model = models.iter().position(|model| *model == stack.upper.geometry.model);
        (model, stack.upper.geometry.rank(), stack.lower.geometry.rank())
    };
    plan.stacks.sort_by(|one, other| rank(one).partial_cmp(&rank(other)).unwrap_or(Ordering::Equal));
    Ok(plan)
}

// decks

/// the R decks run until a load would reach half supply through this resistance, at 5000 steps
const R_CEILING: f64 = 50e3;
const R_STEPS: f64 = 5000.0;

/// gate and drain ramps of the charge decks: start, ramp, end of the integral and end of the run, in s
const RAMP_START: f64 = 10e-12;
const RAMP: f64 = 100e-12;
const CHARGE_END: f64 = 200e-12;
const CHARGE_STOP: f64 = 210e-12;
const CHARGE_STEP: f64 = 0.1e-12;

/// The voltages of one polarity: the body and source rail, the gate when on, near threshold and off, and
/// the other rail. Every deck has its ground at the body's rail, so a pfet's supply is at 0 V and its
/// other rail at -VDD, because nodes near 0 V converge to vntol where nodes near 1.8 V converge only to
/// reltol of 1.8 V. Referred to the ground rail, the S of a pfet stack moved by 0.9% between reltol 1e-3
/// and 1e-4 and was still 0.3% off at 1e-6, and an nfet stack lifted by 1.8 V moved its S by 0.03%. With
/// ground at the body's rail both give the same S at reltol 1e-3 and 1e-6.
struct Levels {
    rail: f64,
    on: f64,
    near: f64,
    off: f64,
    far: f64,
}

struct Bench<'a> {
    kit: &'a Kit,
    settings: &'a DevicesConfig,
    gmin: f64,
    vdd: f64,
}

/// one deck's lines before rendering
#[derive(Default)]
pub(crate) struct Copies {
    pub(crate) lines: Vec<String>,
    pub(crate) measures: Vec<String>,
    pub(crate) names: Vec<String>,
}

impl Copies {
    pub(crate) fn source(&mut self, node: &str, value: impl std::fmt::Display) {
        self.lines.push(format!("V{node} {node} 0 {value}"));
    }

    /// an operating point current into the device through the source of `node`, printed as `name`
    pub(crate) fn current(&mut self, name: &str, node: &str) {
        self.print(name, &format!("-i(v{node})"));
    }

    /// an operating point quantity, printed as `name`
    pub(crate) fn print(&mut self, name: &str, value: &str) {
        self.measures.push(format!("let {name} = {value}"));
        self.measures.push(format!("print {name}"));
        self.names.push(name.to_string());
    }

    fn measure(&mut self, name: &str, text: String) {
        self.measures.push(text);
        self.names.push(name.to_string());
    }
}

fn described(finger: &Finger, lengths: &[f64]) -> String {
    match lengths {
        [only] => format!("{}, at L {only} um", finger.geometry),
        _ => format!("{}, at L {} to {} um", finger.geometry, lengths[0], lengths[lengths.len() - 1]),
    }
}

fn joined(lengths: &[f64]) -> String {
    let lengths: Vec<String> = lengths.iter().map(|l| l.to_string()).collect();
    lengths.join("_")
}

fn job_name(table: &str, finger: &Finger, lengths: &[f64]) -> String {
    format!("devices_{table}_{}_l{}", finger.geometry.tag(), joined(lengths))
}

impl<'a> Bench<'a> {
    fn new(kit: &'a Kit, settings: &'a DevicesConfig, gmin: f64) -> Bench<'a> {
        Bench { kit, settings, gmin, vdd: kit.header.nom_voltage }
    }

    fn levels(&self, polarity: Polarity) -> Levels {
        let sign = Bench::sign(polarity);
        let near = sign * self.settings.vt_gate_volts;
        Levels { rail: 0.0, on: sign * self.vdd, near, off: 0.0, far: sign * self.vdd }
    }

    /// +1 where a current from the far rail enters the device at its drain, -1 where it leaves there
    fn sign(polarity: Polarity) -> f64 {
        match polarity {
            Polarity::N => 1.0,
            Polarity::P => -1.0,
        }
    }

    /// the geometry's finger at length l, its sa, sb, areas and perimeters moved as a bias moves them
    fn instance(&self, name: &str, finger: &Finger, nodes: [&str; 4], l: f64) -> Result<String> {
        // rounded to the picometre, as the legal lengths are, so the drawn length is a bias of exactly 0
        let bias = ((l - finger.device.l) * 1e6).round() / 1e6;
        let legal = self.kit.legal(&finger.device, self.settings.step_nm)?;
        let biased = finger.device.biased(bias, &legal).with_context(|| format!("{} at L {l} um", finger.geometry))?;
        Ok(biased.line(&format!("X{name}"), nodes))
    }

    fn render(&self, template: &str, fields: Vec<(&str, String)>, copies: &Copies) -> Result<String> {
        let options = deck::options(self.gmin);
        let mut values = vec![
            ("kit", self.kit.spice_lines.join("\n")),
            ("temp", format!("{}", self.kit.header.nom_temperature)),
            ("options", options),
            ("copies", copies.lines.join("\n")),
            ("measures", copies.measures.join("\n")),
        ];
        values.extend(fields);
        deck::render(template, &values)
    }

    /// a transient deck and its retry at a quarter of the step
    fn transient(
        &self,
        template: &str,
        name: String,
        fields: Vec<(&str, String)>,
        copies: Copies,
        count: usize,
        (step, stop): (f64, f64),
    ) -> Result<Job> {
        let render = |step: f64| {
            let mut fields = fields.clone();
            fields.extend([("step", seconds(step)), ("stop", seconds(stop)), ("max_step", seconds(step))]);
            self.render(template, fields, &copies)
        };
        Ok(Job {
            name,
            deck: render(step)?,
            retry: render(step / 4.0)?,
            measures: copies.names,
            copies: count,
            gmin: self.gmin,
        })
    }

    /// an operating point deck; it has no time step, so the retry repeats it
    fn operating_point(
        &self,
        template: &str,
        name: String,
        description: String,
        copies: Copies,
        count: usize,
    ) -> Result<Job> {
        let deck = self.render(template, vec![("device", description)], &copies)?;
        Ok(Job { name, deck: deck.clone(), retry: deck, measures: copies.names, copies: count, gmin: self.gmin })
    }

    fn load(&self) -> f64 {
        self.settings.r_load_ff * 1e-15
    }

    fn r_step(&self) -> f64 {
        self.load() * R_CEILING / R_STEPS
    }

    /// each copy holds its load at the far rail through the operating point and lets go at time 0
    fn r_job(&self, finger: &Finger, lengths: &[f64], step: f64) -> Result<Job> {
        let levels = self.levels(finger.device.polarity);
        let edge = match finger.device.polarity {
            Polarity::N => "fall",
            Polarity::P => "rise",
        };
        let mut copies = Copies::default();
        for (copy, &l) in lengths.iter().enumerate() {
            let [output, gate, source, body] = ["o", "g", "s", "b"].map(|node| format!("{node}{copy}"));
            copies.lines.push(self.instance(&format!("r{copy}"), finger, [&output, &gate, &source, &body], l)?);
            copies.source(&gate, levels.on);
            copies.source(&source, levels.rail);
            copies.source(&body, levels.rail);
            copies.lines.push(format!("Cl{copy} {output} 0 {}f", number(self.settings.r_load_ff)));
            copies.lines.push(format!(".ic v({output})={}", levels.far));
            let half = (levels.rail + levels.far) / 2.0;
            copies.measure(&format!("r{copy}"), format!("meas tran r{copy} when v({output})={half} {edge}=1"));
            copies.measure(&format!("v{copy}"), format!("meas tran v{copy} find v({output}) at=0"));
        }
        let fields = vec![("device", described(finger, lengths))];
        let stop = self.load() * R_CEILING;
        self.transient(deck::DEVICE_R, job_name("r", finger, lengths), fields, copies, lengths.len(), (step, stop))
    }

    fn r_read(&self, finger: &Finger, deck: &str, count: usize, measures: &Measures) -> Result<Vec<f64>> {
        let far = self.levels(finger.device.polarity).far;
        (0..count)
            .map(|copy| {
                let start = measures[&format!("v{copy}")];
                if (start - far).abs() > 1e-6 * self.vdd {
                    bail!("copy {copy} of {deck} starts its load at {start} V, not at {far} V");
                }
                let time = measures[&format!("r{copy}")];
                if !positive(time) {
                    bail!("copy {copy} of {deck} reaches half supply at {time} s");
                }
                Ok(time / (self.load() * LN_2))
            })
            .collect()
    }

    /// Ivt at the configured gate voltage and Ion at the supply, both at Vds = VDD
    fn vt_job(&self, finger: &Finger, lengths: &[f64]) -> Result<Job> {
        let levels = self.levels(finger.device.polarity);
        let mut copies = Copies::default();
        for (copy, &l) in lengths.iter().enumerate() {
            for (kind, gate_volts) in [("vt", levels.near), ("on", levels.on)] {
                let nodes = ["d", "g", "s", "b"].map(|node| format!("{node}{kind}{copy}"));
                let [drain, gate, source, body] = &nodes;
                copies.lines.push(self.instance(&format!("{kind}{copy}"), finger, [drain, gate, source, body], l)?);
                copies.source(drain, levels.far);
                copies.source(gate, gate_volts);
                copies.source(source, levels.rail);
                copies.source(body, levels.rail);
                copies.current(&format!("i{kind}{copy}"), drain);
            }
        }
        let name = job_name("vt", finger, lengths);
        self.operating_point(deck::DEVICE_VT, name, described(finger, lengths), copies, lengths.len())
    }

    fn vt_read(&self, finger: &Finger, deck: &str, count: usize, measures: &Measures) -> Result<(Vec<f64>, Vec<f64>)> {
        let sign = Bench::sign(finger.device.polarity);
        let mut tables = (Vec::new(), Vec::new());
        for copy in 0..count {
            for (kind, table) in [("vt", &mut tables.0), ("on", &mut tables.1)] {
                let current = measures[&format!("i{kind}{copy}")];
                if !positive(current * sign) {
                    bail!("copy {copy} of {deck} draws drain current {current} A at its {kind} gate voltage");
                }
                table.push(current.abs());
            }
        }
        Ok(tables)
    }

    /// a ramp from `from` to `to` over RAMP after RAMP_START
    fn ramp(from: f64, to: f64) -> String {
        let end = RAMP_START + RAMP;
        format!("pwl(0 {from} {} {from} {} {to})", seconds(RAMP_START), seconds(end))
    }

    /// charge into one terminal over a swing, taken from the integral of its source's current
    fn charge(copies: &mut Copies, copy: usize, node: &str) {
        let text = format!("meas tran q{copy} integ i(v{node}) from=0 to={}", seconds(CHARGE_END));
        copies.measure(&format!("q{copy}"), text);
    }

    /// capacitances of charge over swing, from -q / (end - start) since the source delivers what its
    /// current integral takes away
    fn capacitances(deck: &str, count: usize, measures: &Measures, swing: f64) -> Result<Vec<f64>> {
        (0..count)
            .map(|copy| {
                let capacitance = -measures[&format!("q{copy}")] / swing;
                if !positive(capacitance) {
                    bail!("copy {copy} of {deck} takes a charge of {capacitance} F per volt of swing");
                }
                Ok(capacitance)
            })
            .collect()
    }

    /// the gate swings from off to on with drain and source on the body's rail
    fn cg_job(&self, finger: &Finger, lengths: &[f64]) -> Result<Job> {
        let levels = self.levels(finger.device.polarity);
        let mut copies = Copies::default();
        for (copy, &l) in lengths.iter().enumerate() {
            let [drain, gate, source, body] = ["d", "g", "s", "b"].map(|node| format!("{node}{copy}"));
            copies.lines.push(self.instance(&format!("g{copy}"), finger, [&drain, &gate, &source, &body], l)?);
            copies.source(&drain, levels.rail);
            copies.source(&gate, Bench::ramp(levels.off, levels.on));
            copies.source(&source, levels.rail);
            copies.source(&body, levels.rail);
            Bench::charge(&mut copies, copy, &gate);
        }
        let fields = vec![("quantity", "gate capacitance".to_string()), ("device", described(finger, lengths))];
        let name = job_name("cg", finger, lengths);
        self.transient(deck::DEVICE_C, name, fields, copies, lengths.len(), (CHARGE_STEP, CHARGE_STOP))
    }

    fn cg_read(&self, finger: &Finger, deck: &str, count: usize, measures: &Measures) -> Result<Vec<f64>> {
        let levels = self.levels(finger.device.polarity);
        Bench::capacitances(deck, count, measures, levels.on - levels.off)
    }

    /// the drain swings from the body's rail to the other at the drawn length with the gate off
    fn cj_job(&self, finger: &Finger) -> Result<Job> {
        let levels = self.levels(finger.device.polarity);
        let mut copies = Copies::default();
        let [drain, gate, source, body] = ["d", "g", "s", "b"];
        copies.lines.push(self.instance("j", finger, [drain, gate, source, body], finger.geometry.drawn_l)?);
        copies.source(drain, Bench::ramp(levels.rail, levels.far));
        copies.source(gate, levels.off);
        copies.source(source, levels.rail);
        copies.source(body, levels.rail);
        Bench::charge(&mut copies, 0, drain);
        let fields = vec![
            ("quantity", "drain junction capacitance".to_string()),
            ("device", format!("{}, at the drawn length", finger.geometry)),
        ];
        let name = format!("devices_cj_{}", finger.geometry.tag());
        self.transient(deck::DEVICE_C, name, fields, copies, 1, (CHARGE_STEP, CHARGE_STOP))
    }

    fn cj_read(&self, finger: &Finger, deck: &str, measures: &Measures) -> Result<f64> {
        let levels = self.levels(finger.device.polarity);
        Ok(Bench::capacitances(deck, 1, measures, levels.far - levels.rail)?[0])
    }

    /// Vgs = 0 and |Vds| = VDD, each terminal on its own source
    fn ioff_job(&self, finger: &Finger, lengths: &[f64]) -> Result<Job> {
        let levels = self.levels(finger.device.polarity);
        let mut copies = Copies::default();
        for (copy, &l) in lengths.iter().enumerate() {
            let nodes = ["d", "g", "s", "b"].map(|node| format!("{node}{copy}"));
            let [drain, gate, source, body] = &nodes;
            copies.lines.push(self.instance(&format!("o{copy}"), finger, [drain, gate, source, body], l)?);
            for (node, volts) in nodes.iter().zip([levels.far, levels.off, levels.rail, levels.rail]) {
                copies.source(node, volts);
                copies.current(&format!("l{node}"), node);
            }
        }
        let name = job_name("ioff", finger, lengths);
        self.operating_point(deck::DEVICE_IOFF, name, described(finger, lengths), copies, lengths.len())
    }

    fn ioff_read(&self, finger: &Finger, deck: &str, count: usize, measures: &Measures) -> Result<Vec<OffCurrent>> {
        let sign = Bench::sign(finger.device.polarity);
        (0..count)
            .map(|copy| {
                let current = |terminal: &str| measures[&format!("l{terminal}{copy}")];
                let off =
                    OffCurrent { drain: current("d"), gate: current("g"), source: current("s"), body: current("b") };
                if !(off.drain * sign > 0.0 && off.source * sign < 0.0) {
                    bail!("copy {copy} of {deck} has its off current the wrong way round: {off:?}");
                }
                Ok(off)
            })
            .collect()
    }

    /// Every pair of lengths as an off stack between the rails, the upper geometry's finger over the
    /// lower's, and the upper finger on its own at each of its lengths. The current is read at the one
    /// source of the stack on a rail (nfet lower, pfet upper), which is at its body's potential and
    /// carries channel current only. The pfet's lower drain is not used because its drain-to-body current
    /// is about 1.5 pA at W 0.79 um, some 260 times the channel current, so a ratio taken there stays
    /// near 1.
    fn stack_job(&self, (upper, uppers): (&Finger, &[f64]), (lower, lowers): (&Finger, &[f64])) -> Result<Job> {
        let polarity = upper.device.polarity;
        if lower.device.polarity != polarity {
            bail!("{} and {} differ in polarity and cannot be stacked", upper.geometry, lower.geometry);
        }
        let levels = self.levels(polarity);
        let (high, low) = match polarity {
            Polarity::N => (levels.far, levels.rail),
            Polarity::P => (levels.rail, levels.far),
        };
        let mut copies = Copies::default();
        let count = lowers.len();
        for (upper_index, &upper_l) in uppers.iter().enumerate() {
            for (lower_index, &lower_l) in lowers.iter().enumerate() {
                let copy = upper_index * count + lower_index;
                let [top, middle, bottom] = ["t", "m", "z"].map(|node| format!("{node}{copy}"));
                let [upper_gate, lower_gate, upper_body, lower_body] =
                    ["gu", "gl", "bu", "bl"].map(|node| format!("{node}{copy}"));
                let (upper_nodes, lower_nodes, read) = match polarity {
                    Polarity::N => (
                        [&top, &upper_gate, &middle, &upper_body],
                        [&middle, &lower_gate, &bottom, &lower_body],
                        &bottom,
                    ),
                    Polarity::P => {
                        ([&middle, &upper_gate, &top, &upper_body], [&bottom, &lower_gate, &middle, &lower_body], &top)
                    }
                };
                copies.lines.push(self.instance(
                    &format!("u{copy}"),
                    upper,
                    upper_nodes.map(String::as_str),
                    upper_l,
                )?);
                copies.lines.push(self.instance(
                    &format!("w{copy}"),
                    lower,
                    lower_nodes.map(String::as_str),
                    lower_l,
                )?);
                copies.source(&top, high);
                copies.source(&bottom, low);
                copies.source(&upper_gate, levels.off);
                copies.source(&lower_gate, levels.off);
                copies.source(&upper_body, levels.rail);
                copies.source(&lower_body, levels.rail);
                copies.current(&format!("n{copy}"), read);
            }

            // the upper device alone
            let [top, bottom, gate, body] = ["ta", "za", "ga", "ba"].map(|node| format!("{node}{upper_index}"));
            let (nodes, read) = match polarity {
                Polarity::N => ([&top, &gate, &bottom, &body], &bottom),
                Polarity::P => ([&bottom, &gate, &top, &body], &top),
            };
            copies.lines.push(self.instance(&format!("a{upper_index}"), upper, nodes.map(String::as_str), upper_l)?);
            copies.source(&top, high);
            copies.source(&bottom, low);
            copies.source(&gate, levels.off);
            copies.source(&body, levels.rail);
            copies.current(&format!("a{upper_index}"), read);
        }
        let name = format!(
            "devices_stack_{}_over_{}_l{}_l{}",
            upper.geometry.tag(),
            lower.geometry.tag(),
            joined(uppers),
            joined(lowers)
        );
        let description = format!("{} over {}", described(upper, uppers), described(lower, lowers));
        self.operating_point(deck::DEVICE_STACK, name, description, copies, uppers.len() * count)
    }

    /// S by [upper length index][lower length index] from a stack deck of `uppers` by `lowers` lengths
    fn stack_read(
        &self,
        upper: &Finger,
        deck: &str,
        (uppers, lowers): (usize, usize),
        measures: &Measures,
    ) -> Result<Vec<Vec<f64>>> {
        // the nfet's current leaves at its low source, the pfet's enters at its high one
        let sign = -Bench::sign(upper.device.polarity);
        let read = |name: String| -> Result<f64> {
            let current = measures[&name];
            if !positive(current * sign) {
                bail!("{name} of {deck} is {current} A, the wrong way round for an off {} stack", upper.geometry.model);
            }
            Ok(current.abs())
        };
        (0..uppers)
            .map(|index| {
                let alone = read(format!("a{index}"))?;
                (0..lowers).map(|lower| Ok(read(format!("n{}", index * lowers + lower))? / alone)).collect()
            })
            .collect()
    }

    /// five decks a geometry, then a stack deck a pair
    fn jobs(&self, plan: &Plan) -> Result<Vec<Job>> {
        let mut jobs = Vec::new();
        for geometry in plan.types.iter().flat_map(|device| &device.geometries) {
            let (finger, lengths) = (&geometry.finger, geometry.lengths.as_slice());
            jobs.push(self.r_job(finger, lengths, self.r_step())?);
            jobs.push(self.vt_job(finger, lengths)?);
            jobs.push(self.cg_job(finger, lengths)?);
            jobs.push(self.cj_job(finger)?);
            jobs.push(self.ioff_job(finger, lengths)?);
        }
        for stack in &plan.stacks {
            jobs.push(self.stack_job((&stack.upper, &stack.upper_lengths), (&stack.lower, &stack.lower_lengths))?);
        }
        Ok(jobs)
    }

    /// the tables and fits from the measures of the decks that `jobs` made of the same plan
    fn tables(&self, plan: Plan, jobs: &[Job], results: &[Measures]) -> Result<(Vec<DeviceType>, Vec<StackTables>)> {
        let mut decks = jobs.iter().map(|job| job.name.as_str()).zip(results);
        let mut next = || decks.next().context("a device deck without a result");
        let limit = self.settings.fit_residual_pct;
        let mut types = Vec::new();
        for device in plan.types {
            let mut geometries = Vec::new();
            for geometry in device.geometries {
                let (finger, count) = (&geometry.finger, geometry.lengths.len());
                let (deck, measures) = next()?;
                let r = self.r_read(finger, deck, count, measures)?;
                let (deck, measures) = next()?;
                let vt = self.vt_read(finger, deck, count, measures)?;
                let (deck, measures) = next()?;
                let cg = self.cg_read(finger, deck, count, measures)?;
                let (deck, measures) = next()?;
                let cj = self.cj_read(finger, deck, measures)?;
                let (deck, measures) = next()?;
                let ioff = self.ioff_read(finger, deck, count, measures)?;
                geometries.push(GeometryTables::new(geometry, r, vt, cg, cj, ioff, limit)?);
            }
            types.push(DeviceType { model: device.model, polarity: device.polarity, geometries });
        }
        let mut stacks = Vec::new();
        for stack in plan.stacks {
            let (deck, measures) = next()?;
            let shape = (stack.upper_lengths.len(), stack.lower_lengths.len());
            let factors = self.stack_read(&stack.upper, deck, shape, measures)?;
            stacks.push(StackTables {
                upper: stack.upper.geometry,
                lower: stack.lower.geometry,
                upper_lengths: stack.upper_lengths,
                lower_lengths: stack.lower_lengths,
                factors,
                holders: stack.holders,
            });
        }
        Ok((types, stacks))
    }
}
#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    const LENGTHS_MADE: [f64; 3] = [0.15, 0.152, 0.154];
    const STACK_MADE: [[f64; 3]; 3] = [[0.08, 0.07, 0.065], [0.09, 0.078, 0.071], [0.1, 0.083, 0.074]];

    /// an nfet finger X0 at the drawn length of the made tables
    fn made_finger(w: f64, stress: Option<Stress>) -> Device {
        Device {
            name: "X0".into(),
            model: format!("{MODEL_PREFIX}nfet_01v8"),
            polarity: Polarity::N,
            drain: "d".into(),
            gate: "g".into(),
            source: "s".into(),
            bulk: "b".into(),
            w,
            l: 0.15,
            ad: 0.1,
            as_: 0.1,
            pd: 1.0,
            ps: 1.0,
            multiplier: 1,
            stress,
        }
    }

    /// made tables of a finger's geometry whose entries differ at every length, its fits not kept
    fn made(finger: Device, cell: &str, scale: f64) -> GeometryTables {
        let fit = Fit { coefficients: [0.0; 3], worst_residual: 0.02, kept: false };
        let off = |value: f64| OffCurrent { drain: value, gate: -1e-18, source: -0.9 * value, body: -0.1 * value };
        GeometryTables {
            geometry: Geometry::of(&finger),
            lengths: LENGTHS_MADE.to_vec(),
            r: vec![4000.0 * scale, 4100.0 * scale, 4300.0 * scale],
            ivt: vec![1e-6 * scale, 1.1e-6 * scale, 1.15e-6 * scale],
            ion: vec![4e-4 * scale, 3.9e-4 * scale, 3.7e-4 * scale],
            cg: vec![0.8e-15 * scale, 0.81e-15 * scale, 0.83e-15 * scale],
            cj: 0.36e-15 * scale,
            ioff: vec![off(1.2e-13 * scale), off(1.1e-13 * scale), off(0.95e-13 * scale)],
            fits: Fits { r: fit.clone(), ivt: fit.clone(), ioff: fit },
            holders: vec![Holder { cell: cell.into(), fingers: vec![finger.name.clone()] }],
            finger,
        }
    }

    /// made S of one finger's geometry over another's, every corner different
    fn made_stack(upper: &Device, lower: &Device, cell: &str, scale: f64) -> StackTables {
        StackTables {
            upper: Geometry::of(upper),
            lower: Geometry::of(lower),
            upper_lengths: LENGTHS_MADE.to_vec(),
            lower_lengths: LENGTHS_MADE.to_vec(),
            factors: STACK_MADE.iter().map(|row| row.iter().map(|value| value * scale).collect()).collect(),
            holders: vec![Holder { cell: cell.into(), fingers: vec![[upper.name.clone(), lower.name.clone()]] }],
        }
    }

    /// writes the tables under the stamp of the present inputs, as the devices stage does
    pub(crate) fn write(project: &Project, devices: &Devices) {
        project.write_result(&project.devices_path(), project.stamp(&inputs(project)).unwrap(), devices).unwrap();
    }

    /// Made nfet tables: W 0.42 and 0.52 um without sa and sb at scales 1 and 1.3, with S of the first
    /// over the second at scale 1.2, and every nfet geometry of the committed a21oi_1 at scale 1.7, with
    /// S of each of them over each at 1.7. No pfet.
    pub(crate) fn made_devices() -> Devices {
        let text = std::fs::read_to_string("tests/cases/sky130_fd_sc_hd__a21oi_1.spice").unwrap();
        let netlist = Netlist::parse(&text).unwrap();
        let mut nfets: Vec<Device> = Vec::new();
        for device in netlist.devices.iter().filter(|device| device.polarity == Polarity::N) {
            if !nfets.iter().any(|nfet| Geometry::of(nfet) == Geometry::of(device)) {
                nfets.push(device.clone());
            }
        }
        let (narrow, wide) = (made_finger(0.42, None), made_finger(0.52, None));
        let mut geometries = vec![made(narrow.clone(), "made", 1.0), made(wide.clone(), "made", 1.3)];
        geometries.extend(nfets.iter().map(|nfet| made(nfet.clone(), &netlist.name, 1.7)));
        geometries.sort_by(|one, other| one.geometry.rank().partial_cmp(&other.geometry.rank()).unwrap());
        let mut stacks = vec![made_stack(&narrow, &wide, "made", 1.2)];
        for upper in &nfets {
            stacks.extend(nfets.iter().map(|lower| made_stack(upper, lower, &netlist.name, 1.7)));
        }
        Devices {
            settings: DevicesConfig { step_nm: 2.0, r_load_ff: 20.0, vt_gate_volts: 0.6, fit_residual_pct: 1.0 },
            vdd: 1.8,
            gmin: 1e-18,
            types: vec![DeviceType { model: "nfet_01v8".into(), polarity: Polarity::N, geometries }],
            stacks,
        }
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-9 * expected.abs()
    }

    // four equally spaced lengths: (-1, 3, -3, 1) is orthogonal to 1, L and L^2 there, so the fit of
    // q(L) + e (-1, 3, -3, 1) is q(L) itself and its residuals are e times that pattern
    const PATTERN: [f64; 4] = [-1.0, 3.0, -3.0, 1.0];
    const LENGTHS: [f64; 4] = [0.15, 0.152, 0.154, 0.156];

    #[test]
    fn a_linear_fit_just_under_the_limit_is_kept_and_one_just_over_is_not() {
        // the worst point is 1000 - 3e, where the residual is 3e / (1000 - 3e)
        let table = |worst: f64| {
            let e = 1000.0 * worst / (3.0 * (1.0 + worst));
            let values: Vec<f64> = PATTERN.iter().map(|p| 1000.0 + e * p).collect();
            Fit::of(&LENGTHS, &values, Scale::Linear, 1.0).unwrap()
        };
        let under = table(0.01 * (1.0 - 1e-6));
        assert!(under.kept, "{under:?}");
        assert!((under.worst_residual - 0.01).abs() < 1e-7, "{under:?}");
        let over = table(0.01 * (1.0 + 1e-6));
        assert!(!over.kept, "{over:?}");
        assert!(close(fit::evaluate(&over.coefficients, 0.153), 1000.0));
    }

    #[test]
    fn a_logarithmic_fit_just_under_the_limit_is_kept_and_one_just_over_is_not() {
        // the point 3e below the fit in logarithm has the worst residual, exp(3e) - 1
        let table = |worst: f64| {
            let e = (1.0 + worst).ln() / 3.0;
            let values: Vec<f64> = PATTERN.iter().map(|p| 1.2e-13 * (e * p).exp()).collect();
            Fit::of(&LENGTHS, &values, Scale::Log, 1.0).unwrap()
        };
        let under = table(0.01 * (1.0 - 1e-6));
        assert!(under.kept, "{under:?}");
        assert!((under.worst_residual - 0.01).abs() < 1e-7, "{under:?}");
        let over = table(0.01 * (1.0 + 1e-6));
        assert!(!over.kept, "{over:?}");
        assert!(Fit::of(&LENGTHS, &[1.0, 2.0, 0.0, 1.0], Scale::Log, 1.0).is_err());
        assert!(Fit::of(&LENGTHS[..2], &[1.0, 2.0], Scale::Linear, 1.0).is_err());
    }

    /// a made value at l, linear between the made lengths
    fn along(values: [f64; 3], l: f64) -> f64 {
        fit::blend(&values, fit::locate(&LENGTHS_MADE, l).unwrap())
    }

    #[test]
    fn a_lookup_off_the_measured_lengths_is_linear_in_l_and_bilinear_for_a_stack() {
        let devices = made_devices();
        let (narrow, wide) = (made_finger(0.42, None), made_finger(0.52, None));

        // in the first and in the last interval, each terminal of the finger's own geometry
        for l in [0.1505, 0.1533] {
            let off = devices.off_current(&wide, l).unwrap();
            let drain = 1.3 * along([1.2e-13, 1.1e-13, 0.95e-13], l);
            assert!(close(off.drain, drain) && close(off.source, -0.9 * drain) && close(off.body, -0.1 * drain));
            assert!(close(off.gate, -1e-18));
            let other = devices.off_current(&narrow, l).unwrap();
            assert!(close(other.drain, drain / 1.3), "{other:?}");
        }

        // on a measured length, the table itself
        assert_eq!(devices.off_current(&wide, 0.152).unwrap().drain, 1.1e-13 * 1.3);

        // bilinear in the two lengths, the upper length along the rows
        let at = |upper: f64, lower: f64| {
            let columns: Vec<f64> = STACK_MADE.iter().map(|row| along(*row, lower)).collect();
            1.2 * along([columns[0], columns[1], columns[2]], upper)
        };
        let (short, long) = (0.151, 0.1533);
        let one = devices.stack(&narrow, &wide, long, short).unwrap();
        let other = devices.stack(&narrow, &wide, short, long).unwrap();
        assert!(close(one, at(long, short)) && close(other, at(short, long)), "{one} and {other}");
        assert!(!close(one, other));
        assert_eq!(devices.stack(&narrow, &wide, 0.152, 0.154).unwrap(), 1.2 * 0.071);

        // the pair in the other order is not measured
        let message = devices.stack(&wide, &narrow, short, short).unwrap_err().to_string();
        assert!(message.starts_with("the stack tables hold no nfet_01v8 W 0.52 um L 0.15 um"), "{message}");
    }

    #[test]
    fn an_unmeasured_geometry_or_length_fails_naming_it() {
        let devices = made_devices();
        let message = devices.off_current(&made_finger(0.7, None), 0.15).unwrap_err().to_string();
        assert_eq!(
            message,
            "the device tables hold no nfet_01v8 W 0.7 um L 0.15 um without sa and sb, ad and as 0.1 and 0.1 um^2, \
             pd and ps 1 and 1 um, the geometry of X0"
        );
        let stressed = made_finger(0.52, Some(Stress { sa: 0.5, sb: 0.3, sd: None }));
        let message = devices.off_current(&stressed, 0.15).unwrap_err().to_string();
        assert!(message.contains("nfet_01v8 W 0.52 um L 0.15 um, sa and sb 0.3 and 0.5 um"), "{message}");
        let longer = Device { l: 0.16, ..made_finger(0.52, None) };
        assert!(devices.off_current(&longer, 0.16).is_err());
        let message = devices.stack(&made_finger(0.42, None), &stressed, 0.15, 0.15).unwrap_err().to_string();
        assert!(message.contains("over nfet_01v8 W 0.52 um L 0.15 um, sa and sb 0.3 and 0.5 um"), "{message}");

        // lengths just past either end
        let wide = made_finger(0.52, None);
        let message = devices.off_current(&wide, 0.1541).unwrap_err().to_string();
        assert_eq!(
            message,
            "L 0.1541 um is outside the measured lengths 0.15 to 0.154 um of nfet_01v8 W 0.52 um L 0.15 um without sa \
             and sb, ad and as 0.1 and 0.1 um^2, pd and ps 1 and 1 um"
        );
        assert!(devices.off_current(&wide, 0.1499).is_err());
        let narrow = made_finger(0.42, None);
        for (upper, lower) in [(0.15, 0.1541), (0.1541, 0.15), (0.1499, 0.15), (0.15, 0.1499)] {
            assert!(devices.stack(&narrow, &wide, upper, lower).is_err(), "{upper} over {lower}");
        }

        let pfet = Device { model: format!("{MODEL_PREFIX}pfet_01v8_hvt"), polarity: Polarity::P, ..wide };
        let message = devices.off_current(&pfet, 0.15).unwrap_err().to_string();
        assert_eq!(message, "pfet_01v8_hvt is not a device type of the device tables (nfet_01v8)");
    }

    #[test]
    fn a_mirrored_finger_finds_the_same_table_and_one_of_another_junction_fails() {
        let mut devices = made_devices();
        let stress = Some(Stress { sa: 0.71, sb: 0.265, sd: Some(0.28) });
        let drawn = Device { ad: 0.12, pd: 1.1, ..made_finger(0.52, stress) };
        let tables = &mut devices.types[0].geometries;
        tables.push(made(drawn.clone(), "made", 2.0));
        tables.sort_by(|one, other| one.geometry.rank().partial_cmp(&other.geometry.rank()).unwrap());
        devices.stacks.push(made_stack(&drawn, &drawn, "made", 2.0));
        devices.check().unwrap();

        // sa and sb exchanged, the junction as drawn
        let mirrored =
            Device { name: "X1".into(), stress: Some(Stress { sa: 0.265, sb: 0.71, sd: None }), ..drawn.clone() };
        assert_eq!(Geometry::of(&mirrored), Geometry::of(&drawn));
        assert_eq!(Geometry::of(&drawn).stress, Some([0.265, 0.71]));
        let l = 0.1531;
        let own = devices.off_current(&drawn, l).unwrap();
        assert_eq!(devices.off_current(&mirrored, l).unwrap(), own);
        assert!(close(own.drain, 2.0 * along([1.2e-13, 1.1e-13, 0.95e-13], l)), "{own:?}");
        assert_eq!(
            devices.stack(&mirrored, &drawn, l, 0.151).unwrap(),
            devices.stack(&drawn, &mirrored, l, 0.151).unwrap()
        );

        // without sa and sb, or with another sb, it is another geometry
        let plain = made_finger(0.52, None);
        assert_eq!(devices.off_current(&plain, l).unwrap().drain, 1.3 * along([1.2e-13, 1.1e-13, 0.95e-13], l));
        let other = Device { stress: Some(Stress { sa: 0.265, sb: 0.72, sd: Some(0.28) }), ..drawn.clone() };
        assert!(devices.off_current(&other, l).is_err());

        // drain and source exchanged, or one area or perimeter moved, is another key and is not measured
        let exchanged = Device { ad: drawn.as_, as_: drawn.ad, pd: drawn.ps, ps: drawn.pd, ..mirrored.clone() };
        let message = devices.off_current(&exchanged, l).unwrap_err().to_string();
        assert_eq!(
            message,
            "the device tables hold no nfet_01v8 W 0.52 um L 0.15 um, sa and sb 0.265 and 0.71 um, ad and as 0.1 and \
             0.12 um^2, pd and ps 1 and 1.1 um, the geometry of X1"
        );
        let moved = [
            Device { ad: 0.1201, ..drawn.clone() },
            Device { as_: 0.0999, ..drawn.clone() },
            Device { pd: 1.1001, ..drawn.clone() },
            Device { ps: 0.9999, ..drawn.clone() },
        ];
        for finger in &moved {
            assert!(devices.off_current(finger, l).is_err(), "{finger:?}");
        }
        let message = devices.stack(&drawn, &exchanged, l, l).unwrap_err().to_string();
        assert!(message.contains("over nfet_01v8 W 0.52 um L 0.15 um, sa and sb 0.265 and 0.71 um, ad and as 0.1"));
        assert!(message.ends_with("the geometries of X0 over X1"), "{message}");
    }

    #[test]
    fn the_kit_name_with_or_without_prefix_is_taken_and_another_fails() {
        let devices = made_devices();
        let prefixed = made_finger(0.52, None);
        let short = Device { model: "nfet_01v8".into(), ..prefixed.clone() };
        assert_eq!(devices.off_current(&short, 0.151).unwrap(), devices.off_current(&prefixed, 0.151).unwrap());
        let unknown = Device { model: "nokit_fet".into(), ..prefixed };
        let message = devices.off_current(&unknown, 0.151).unwrap_err().to_string();
        assert_eq!(message, "nokit_fet is not a device type of the device tables (nfet_01v8)");
    }

    #[test]
    fn a_geometry_whose_ioff_rises_is_listed_with_its_lengths() {
        let mut devices = made_devices();
        let tables = &mut devices.types[0].geometries[1];
        tables.lengths.push(0.156);
        for (off, value) in tables.ioff.iter_mut().zip([1.232e-13, 1.245e-13, 1.24e-13]) {
            off.drain = value;
        }
        tables.ioff.push(OffCurrent { drain: 1.25e-13, gate: 0.0, source: -1.2e-13, body: -0.05e-13 });
        let geometry = Geometry::of(&made_finger(0.52, None));
        assert_eq!(non_monotonic(&devices), vec![(geometry, vec![0.152, 0.156])]);

        // a pfet drain current is negative, and its magnitude is what counts
        let mut pfet = made_devices();
        for off in &mut pfet.types[0].geometries[0].ioff {
            off.drain = -off.drain;
        }
        assert!(non_monotonic(&pfet).is_empty());
    }

    #[test]
    fn inconsistent_tables_fail_the_check() {
        made_devices().check().unwrap();
        let mut short = made_devices();
        short.types[0].geometries[1].ivt.pop();
        let message = short.check().unwrap_err().to_string();
        assert_eq!(
            message,
            "nfet_01v8 W 0.52 um L 0.15 um without sa and sb, ad and as 0.1 and 0.1 um^2, pd and ps 1 and 1 um holds 2 \
             Ivt entries for 3 lengths"
        );
        let mut unordered = made_devices();
        unordered.types[0].geometries.swap(0, 1);
        assert!(unordered.check().is_err());
        let mut twice = made_devices();
        let copy = twice.types[0].geometries[1].clone();
        twice.types[0].geometries.insert(1, copy);
        assert!(twice.check().is_err());
        let mut infinite = made_devices();
        infinite.types[0].geometries[0].ioff[1].body = f64::INFINITY;
        assert!(infinite.check().is_err());
        let mut bare = made_devices();
        bare.types[0].geometries[0].geometry.junction.pd = 0.0;
        assert!(bare.check().is_err());

        // geometries that differ in the junction only are in order of it
        let mut junctions = made_devices();
        let mut smaller = junctions.types[0].geometries[0].clone();
        smaller.geometry.junction.as_ = 0.09;
        junctions.types[0].geometries.insert(1, smaller);
        assert!(junctions.check().unwrap_err().to_string().contains("not in order"));
        junctions.types[0].geometries.swap(0, 1);
        junctions.check().unwrap();

        let mut unheld = made_devices();
        unheld.types[0].geometries[0].holders.clear();
        assert!(unheld.check().unwrap_err().to_string().contains("held by no finger"));

        // stacks
        let mut ragged = made_devices();
        ragged.stacks[0].factors[1].push(0.1);
        assert!(ragged.check().is_err());
        let mut unmeasured = made_devices();
        unmeasured.stacks[0].lower.w = 0.6;
        let message = format!("{:#}", unmeasured.check().unwrap_err());
        assert!(message.contains("the device tables hold no nfet_01v8 W 0.6 um"), "{message}");
        let mut shifted = made_devices();
        shifted.stacks[0].upper_lengths[2] = 0.156;
        assert!(shifted.check().unwrap_err().to_string().contains("whose tables have"));
        let mut repeated = made_devices();
        let copy = repeated.stacks[0].clone();
        repeated.stacks.push(copy);
        assert!(repeated.check().unwrap_err().to_string().contains("listed twice"));
        let mut unstacked = made_devices();
        unstacked.stacks[0].holders.clear();
        assert!(unstacked.check().is_err());
    }

    #[test]
    fn off_currents_split_into_channel_and_body() {
        let nfet = OffCurrent { drain: 1.134e-13, gate: 0.0, source: -1.131e-13, body: -3.2e-16 };
        assert_eq!((nfet.leak(), nfet.channel(), nfet.body()), (1.134e-13, 1.131e-13, 3.2e-16));
        let pfet = OffCurrent { drain: -1.462e-12, gate: 0.0, source: 5.46e-15, body: 1.456e-12 };
        assert_eq!((pfet.leak(), pfet.channel(), pfet.body()), (1.462e-12, 5.46e-15, 1.456e-12));
    }

    #[test]
    fn a_garbled_devices_json_fails_naming_it() {
        let (_folder, project) = crate::plumbing::testing::project(&["sky130_fd_sc_hd__nand2_1"]);
        let message = format!("{:#}", load(&project).unwrap_err());
        assert!(message.contains("build/devices.json is missing"), "{message}");
        std::fs::create_dir_all(project.build()).unwrap();
        std::fs::write(project.devices_path(), "{\"inputs\": {}, \"result\": {\"step_nm\": 2.0, \"types\": [").unwrap();
        let message = format!("{:#}", load(&project).unwrap_err());
        assert!(message.contains("build/devices.json cannot be read"), "{message}");

        // tables of an older vubias, which did not record their settings or keyed them by width
        for (key, older) in [
            ("settings", None),
            ("stacks", None),
            ("types", Some(serde_json::json!([{ "model": "nfet_01v8", "polarity": "N", "widths": [] }]))),
        ] {
            let mut result = serde_json::to_value(made_devices()).unwrap();
            match older {
                None => {
                    result.as_object_mut().unwrap().remove(key);
                }
                Some(value) => result[key] = value,
            }
            let stamped = serde_json::json!({ "inputs": {}, "result": result });
            std::fs::write(project.devices_path(), stamped.to_string()).unwrap();
            let message = format!("{:#}", load(&project).unwrap_err());
            let missing = if key == "types" { "`geometries`".to_string() } else { format!("`{key}`") };
            assert!(message.contains("build/devices.json cannot be read") && message.contains(&missing), "{message}");
        }

        // geometries keyed before the junction was part of the key
        let mut result = serde_json::to_value(made_devices()).unwrap();
        result["types"][0]["geometries"][0]["geometry"].as_object_mut().unwrap().remove("junction");
        let stamped = serde_json::json!({ "inputs": {}, "result": result });
        std::fs::write(project.devices_path(), stamped.to_string()).unwrap();
        let message = format!("{:#}", load(&project).unwrap_err());
        assert!(message.contains("build/devices.json cannot be read") && message.contains("`junction`"), "{message}");
    }

    #[test]
    fn tables_with_a_setting_that_is_not_a_positive_number_fail_the_check() {
        let mut devices = made_devices();
        devices.check().unwrap();
        devices.settings.vt_gate_volts = f64::NAN;
        assert!(devices.check().is_err());
        devices.settings.vt_gate_volts = 0.6;
        devices.gmin = 0.0;
        assert!(devices.check().is_err());
    }

    mod ngspice {
        use super::super::*;
        use crate::plumbing::testing;
        use crate::stages::testing::{gmin_move, GMIN_MOVE};

        const CELL: &str = "sky130_fd_sc_hd__a21oi_1";

        struct Fixture {
            project: Project,
            kit: Kit,
            cells: Vec<(Logic, Netlist)>,
            _folder: tempfile::TempDir,
        }

        impl Fixture {
            fn bench(&self) -> Bench<'_> {
                Bench::new(&self.kit, &self.project.config.devices, self.project.config.spice.gmin)
            }

            fn runner(&self) -> Runner {
                Runner::new(&self.project.build(), 2).unwrap()
            }

            fn plan(&self) -> Plan {
                plan(&self.kit, &self.project.config.devices, &self.project.config.kit.devices, &self.cells).unwrap()
            }

            /// the first geometry of a type and width, and its legal lengths
            fn finger(&self, model: &str, w: f64) -> (Finger, Vec<f64>) {
                let plan = self.plan();
                let found = plan
                    .types
                    .into_iter()
                    .flat_map(|device| device.geometries)
                    .find(|geometry| geometry.finger.geometry.model == model && geometry.finger.geometry.w == w)
                    .unwrap();
                (found.finger, found.lengths)
            }

            fn run(&self, job: &Job) -> Measures {
                self.runner().run(std::slice::from_ref(job), &job.name, &Tally::default()).unwrap().remove(0)
            }
        }

        /// a project of the configured cells, with the kit reading and every cell's logic
        fn fixture_of(cells: &[&str]) -> Fixture {
            let (folder, project) = testing::project(cells);
            let kit = kit::run(&project).unwrap();
            let cells = cells.iter().map(|cell| logic::run(&project, &kit, cell).unwrap()).collect();
            Fixture { project, kit, cells, _folder: folder }
        }

        fn fixture() -> Fixture {
            fixture_of(&[CELL])
        }

        #[test]
        fn every_finger_is_held_by_its_own_geometry_and_measured_with_its_own_junction() {
            let fixture = fixture();
            let plan = fixture.plan();
            let netlist = &fixture.cells[0].1;
            let geometries: Vec<&GeometryPlan> = plan.types.iter().flat_map(|device| &device.geometries).collect();
            for geometry in &geometries {
                eprintln!("{} held by {:?}", geometry.finger.geometry, geometry.holders);
            }
            for device in &netlist.devices {
                let holding: Vec<&&GeometryPlan> = geometries
                    .iter()
                    .filter(|geometry| geometry.holders.iter().any(|holder| holder.fingers.contains(&device.name)))
                    .collect();
                assert_eq!(holding.len(), 1, "{}", device.name);
                assert_eq!(holding[0].finger.geometry, Geometry::of(device));

                // the deck finger differs from the drawn one in sd and the order of sa and sb at most
                let finger = &holding[0].finger.device;
                assert_eq!(
                    (finger.ad, finger.as_, finger.pd, finger.ps),
                    (device.ad, device.as_, device.pd, device.ps)
                );
                assert_eq!((finger.w, finger.l, finger.multiplier), (device.w, device.l, 1));
                let sides = finger.stress.map(|stress| (stress.sa, stress.sb, stress.sd));
                let drawn = device.stress.map(|stress| (stress.sa.min(stress.sb), stress.sa.max(stress.sb), None));
                assert_eq!(sides, drawn, "{}", device.name);
            }
            for (index, geometry) in geometries.iter().enumerate() {
                assert!(geometries[..index].iter().all(|other| other.finger.geometry != geometry.finger.geometry));
                let first = &geometry.holders[0].fingers[0];
                assert_eq!(geometry.finger.device.name, *first);
                assert_eq!(geometry.lengths.len(), 15);
            }

            // every finger of a21oi_1 has a junction of its own
            assert_eq!(geometries.len(), netlist.devices.len());
            assert!(geometries.iter().take(3).all(|geometry| geometry.finger.device.polarity == Polarity::N));
        }

        // the leak paths of a21oi_1 stack the A1 nfet over the A2 nfet, and the parallel A pfets over the
        // B1 pfet, where the A1 pfet, first in its bundle, stands for the two
        #[test]
        fn the_stack_pairs_of_a21oi_1_are_the_pairs_its_leak_paths_stack() {
            let fixture = fixture();
            let (logic, netlist) = &fixture.cells[0];
            let plan = fixture.plan();
            let mut pairs: Vec<[String; 2]> = Vec::new();
            for stack in &plan.stacks {
                eprintln!("{} over {}: {:?}", stack.upper.geometry, stack.lower.geometry, stack.holders);
                assert_eq!(stack.holders.len(), 1);
                assert_eq!(stack.holders[0].cell, CELL);
                for [upper, lower] in &stack.holders[0].fingers {
                    let finger = |name: &str| netlist.devices.iter().find(|device| device.name == name).unwrap();
                    assert_eq!(stack.upper.geometry, Geometry::of(finger(upper)));
                    assert_eq!(stack.lower.geometry, Geometry::of(finger(lower)));
                    pairs.push([upper.clone(), lower.clone()]);
                }
            }
            pairs.sort();
            let names = |pair: &[String; 2]| {
                pair.clone().map(|finger| {
                    let device = logic.devices.iter().find(|device| device.fingers.contains(&finger)).unwrap();
                    format!("{finger} {}", device.name)
                })
            };
            let named: Vec<[String; 2]> = pairs.iter().map(names).collect();
            assert_eq!(
                named,
                vec![
                    ["X0 MMNA0".to_string(), "X5 MMNA1".to_string()],
                    ["X3 MMPA0".to_string(), "X4 MMPB0".to_string()]
                ]
            );
        }

        #[test]
        fn a_stack_of_two_polarities_an_unmeasured_type_or_an_empty_bundle_fails_naming_it() {
            let fixture = fixture();
            let settings = &fixture.project.config.devices;
            let models = &fixture.project.config.kit.devices;
            let (logic, netlist) = fixture.cells[0].clone();
            let state = logic.leakage.iter().position(|state| state.when == "A1&A2&B1").unwrap();
            let path = logic.leakage[state].paths.iter().position(|path| path.series.len() == 2).unwrap();
            assert_eq!(logic.leakage[state].paths[path].series[1], ["MMPB0"]);

            let mut mixed = logic.clone();
            mixed.leakage[state].paths[path].series[1] = vec!["MMNB0".to_string()];
            let message = plan(&fixture.kit, settings, models, &[(mixed, netlist.clone())]).err().unwrap().to_string();
            assert_eq!(
                message,
                format!("state A1&A2&B1 of {CELL} stacks X3 over X2, which the stack deck cannot hold because they differ in polarity")
            );

            let nfets = vec!["nfet_01v8".to_string()];
            let message = format!("{:#}", plan(&fixture.kit, settings, &nfets, &fixture.cells).err().unwrap());
            assert!(message.starts_with(&format!("X3 of {CELL} is stacked in state A1&A2&B1")), "{message}");
            assert!(message.contains("pfet_01v8_hvt W 1 um L 0.15 um"), "{message}");

            let mut empty = logic;
            empty.leakage[state].paths[path].series[1].clear();
            let message = plan(&fixture.kit, settings, models, &[(empty, netlist)]).err().unwrap().to_string();
            assert_eq!(message, format!("a leak path of {CELL} holds an empty bundle"));
        }

        /// every deck of `alone` is among those of `together`, under its own name and with the same text
        fn same_decks(alone: &Fixture, together: &Fixture) {
            let own = alone.bench().jobs(&alone.plan()).unwrap();
            let all = together.bench().jobs(&together.plan()).unwrap();
            assert!(all.len() > own.len(), "{} decks alone, {} with the other cells", own.len(), all.len());
            for job in &own {
                let Some(same) = all.iter().find(|other| other.name == job.name) else {
                    panic!("{} is not among the decks of the configured cells", job.name);
                };
                assert_eq!((&same.deck, &same.retry, &same.measures), (&job.deck, &job.retry, &job.measures));
            }
            let plan = alone.plan();
            let geometries: usize = plan.types.iter().map(|device| device.geometries.len()).sum();
            assert_eq!(own.len(), 5 * geometries + plan.stacks.len());
        }

        /// the keys of the cells of a configuration file, and the keys with the junction left out
        fn key_counts(path: &str) -> (usize, usize) {
            let config = crate::config::Config::read(Some(std::path::Path::new(path))).unwrap();
            let cells: Vec<&str> = config.cells.iter().map(String::as_str).collect();
            let plan = fixture_of(&cells).plan();
            let keys: Vec<&Geometry> = plan
                .types
                .iter()
                .flat_map(|device| &device.geometries)
                .map(|geometry| &geometry.finger.geometry)
                .collect();
            let mut bare: Vec<Geometry> = Vec::new();
            for key in &keys {
                let stripped =
                    Geometry { junction: Junction { ad: 0.0, as_: 0.0, pd: 0.0, ps: 0.0 }, ..(*key).clone() };
                if !bare.contains(&stripped) {
                    bare.push(stripped);
                }
            }
            eprintln!("{path}: {} keys, {} without the junction", keys.len(), bare.len());
            (keys.len(), bare.len())
        }

        #[test]
        fn the_ci_sample_holds_31_keys_and_the_eight_cells_69() {
            assert_eq!(key_counts("config/ci.toml"), (31, 22));
            assert_eq!(key_counts("config/vubias.toml"), (69, 57));
        }

        #[test]
        fn a_finger_of_more_than_one_copy_fails_naming_it() {
            let fixture = fixture();
            let settings = &fixture.project.config.devices;
            let models = &fixture.project.config.kit.devices;
            let (logic, mut netlist) = fixture.cells[0].clone();
            netlist.devices[4].multiplier = 2;
            let message = plan(&fixture.kit, settings, models, &[(logic, netlist)]).err().unwrap().to_string();
            assert_eq!(message, format!("X4 of {CELL} has m = 2, and the device tables are of single fingers"));
        }

        #[test]
        fn the_decks_of_a_cell_do_not_depend_on_the_other_configured_cells() {
            let alone = fixture();
            let nand2 = "sky130_fd_sc_hd__nand2_1";

            // a21oi_1 last, after the other cells of the CI sample
            let together = fixture_of(&[nand2, "sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__buf_1", CELL]);
            same_decks(&alone, &together);

            // nand2_1 first with fingers that share all but the junction with a21oi_1's A1 fingers, and one
            // that is a21oi_1's A1 nfet mirrored with another sd
            let mut shared = fixture_of(&[nand2, CELL]);
            let a21oi = alone.cells[0].1.devices.clone();
            let (a1_nfet, a1_pfet) = (&a21oi[0], &a21oi[3]);
            assert_eq!((a1_nfet.gate.as_str(), a1_pfet.gate.as_str()), ("A1", "A1"));
            let mirror = a1_nfet.stress.map(|stress| Stress { sa: stress.sb, sb: stress.sa, sd: Some(0.5) });
            assert!(mirror.is_some_and(|stress| stress.sa != stress.sb), "{mirror:?}");
            let nand2_fingers = &mut shared.cells[0].1.devices;
            nand2_fingers[1] = Device { name: "X1".into(), stress: mirror, ..a1_nfet.clone() };
            nand2_fingers[2].stress = a1_nfet.stress;
            nand2_fingers[0].stress = a1_pfet.stress;

            let plan = shared.plan();
            let held = |finger: &Device| plan.geometry(&Geometry::of(finger)).unwrap().holders.clone();
            let holders = held(&a21oi[0]);
            assert_eq!(
                (holders[0].cell.as_str(), holders[0].fingers.as_slice()),
                (nand2, ["X1".to_string()].as_slice())
            );
            for (nand2_finger, a21oi_finger) in
                [(&shared.cells[0].1.devices[2], &a21oi[0]), (&shared.cells[0].1.devices[0], &a21oi[3])]
            {
                let (one, other) = (Geometry::of(nand2_finger), Geometry::of(a21oi_finger));
                assert_ne!(one, other);
                assert_eq!(Geometry { junction: other.junction, ..one }, other);
                let holders = held(a21oi_finger);
                let listed =
                    |holder: &Holder<String>| holder.cell == nand2 && holder.fingers.contains(&nand2_finger.name);
                assert!(!holders.iter().any(listed), "{holders:?}");
            }
            same_decks(&alone, &shared);

            // mux2i_1 comes first and holds both nfet geometries of nand2_1, junction and all
            let nand2_alone = fixture_of(&[nand2]);
            let after_mux = fixture_of(&["sky130_fd_sc_hd__mux2i_1", nand2]);
            let plan = after_mux.plan();
            let nfets = nand2_alone.cells[0].1.devices.iter().filter(|device| device.polarity == Polarity::N);
            for finger in nfets {
                let holders = &plan.geometry(&Geometry::of(finger)).unwrap().holders;
                assert_eq!(holders[0].cell, "sky130_fd_sc_hd__mux2i_1", "{}: {holders:?}", finger.name);
            }
            same_decks(&nand2_alone, &after_mux);
        }

        // the models take sa and sb through 1 / (sa + L/2) + 1 / (sb + L/2), and sd only for nf above 1
        #[test]
        fn a_finger_leaks_alike_mirrored_or_with_sd_and_not_with_another_junction() {
            let fixture = fixture();
            let bench = fixture.bench();
            let (finger, lengths) = fixture.finger("nfet_01v8", 0.65);
            let ends = [lengths[0], lengths[lengths.len() - 1]];
            let drawn = Stress { sa: 0.265, sb: 0.71, sd: None };
            let variants = [drawn, Stress { sa: 0.71, sb: 0.265, sd: None }, Stress { sd: Some(0.28), ..drawn }];
            let mut measured = Vec::new();
            for stress in variants {
                let device = Device { stress: Some(stress), ..finger.device.clone() };
                let job = bench.ioff_job(&Finger { geometry: finger.geometry.clone(), device }, &ends).unwrap();
                measured.push((stress, fixture.run(&job), job.measures));
            }
            let (_, first, names) = &measured[0];
            for (stress, measures, _) in &measured[1..] {
                for name in names {
                    let (one, other) = (first[name], measures[name]);
                    assert!(
                        (one - other).abs() <= 1e-9 * one.abs().max(1e-18),
                        "{stress:?} {name}: {other} A against {one} A"
                    );
                }
            }

            // the A1 pfet of a21oi_1 over its B1 pfet, and the same with nand2_1's A pfet junction
            let plan = fixture.plan();
            let stack = plan.stacks.iter().find(|stack| stack.upper.device.polarity == Polarity::P).unwrap();
            let text = std::fs::read_to_string("tests/cases/sky130_fd_sc_hd__nand2_1.spice").unwrap();
            let nand2 = Netlist::parse(&text).unwrap();
            let other = nand2.devices.iter().find(|device| device.name == "X0").unwrap();
            assert_eq!((other.gate.as_str(), other.polarity, other.w), ("A", Polarity::P, stack.upper.device.w));
            let device =
                Device { ad: other.ad, as_: other.as_, pd: other.pd, ps: other.ps, ..stack.upper.device.clone() };
            let moved = Finger { geometry: Geometry::of(&device), device };
            let drawn_l = [stack.upper_lengths[0]];
            let lower = (&stack.lower, &stack.lower_lengths[..1]);
            let factor = |upper: &Finger| {
                let job = bench.stack_job((upper, &drawn_l), lower).unwrap();
                bench.stack_read(upper, &job.name, (1, 1), &fixture.run(&job)).unwrap()[0][0]
            };
            let (own, theirs) = (factor(&stack.upper), factor(&moved));
            eprintln!("S {own} with {}, {theirs} with {}", stack.upper.geometry, moved.geometry);
            assert!((own - theirs).abs() > 0.02 * own, "{own} against {theirs}");
        }

        #[test]
        fn deck_file_names_stay_short_at_fine_steps() {
            let mut fixture = fixture();
            for step_nm in [0.7, 0.5] {
                fixture.project.config.devices.step_nm = step_nm;
                let jobs = fixture.bench().jobs(&fixture.plan()).unwrap();
                let mut longest = 0;
                for job in jobs {
                    longest = longest.max(job.name.len());
                    let stem = crate::spice::runner::file_name(&job.name);
                    assert!(format!("{stem}-retry.log").len() <= 255, "{stem}");
                }
                assert!(longest > 255, "{step_nm} nm gives names of {longest} bytes at most");
            }
        }

        #[test]
        fn a_device_type_outside_the_kit_bins_or_cells_other_than_configured_fail_and_write_nothing() {
            let fixture = fixture();
            let runner = Runner::new(&fixture.project.build(), 1).unwrap();
            let message = format!("{:#}", run(&fixture.project, &fixture.kit, &[], &runner).unwrap_err());
            assert_eq!(
                message,
                format!("the devices stage was handed cells [], where the configuration names [\"{CELL}\"]")
            );

            let (_folder, mut project) = testing::project(&[CELL]);
            project.config.kit.devices.push("nokit_fet".to_string());
            std::fs::create_dir_all(project.build()).unwrap();
            std::fs::copy(fixture.project.kit_path(), project.kit_path()).unwrap();
            let cells = vec![logic::run(&project, &fixture.kit, CELL).unwrap()];
            let message = format!("{:#}", run(&project, &fixture.kit, &cells, &runner).unwrap_err());
            assert_eq!(message, "nokit_fet is not a device type of the kit's model bins (nfet_01v8, pfet_01v8_hvt)");
            assert!(!project.devices_path().exists() && !fixture.project.devices_path().exists());
        }

        #[test]
        fn a_run_reads_back_and_a_changed_setting_or_logic_is_refused() {
            let fixture = fixture();
            let runner = fixture.runner();
            let devices = run(&fixture.project, &fixture.kit, &fixture.cells, &runner).unwrap();
            assert_eq!(load(&fixture.project).unwrap(), devices);
            let netlist = &fixture.cells[0].1;
            let mut keys: Vec<Geometry> = Vec::new();
            for device in &netlist.devices {
                if !keys.contains(&Geometry::of(device)) {
                    keys.push(Geometry::of(device));
                }
            }
            let measured: Vec<&Geometry> =
                devices.types.iter().flat_map(|device| &device.geometries).map(|tables| &tables.geometry).collect();
            assert_eq!(measured.len(), keys.len());
            assert!(keys.iter().all(|key| measured.contains(&key)));

            // five decks a geometry and a stack deck a pair
            let record = crate::cost::read_all(&fixture.project).unwrap();
            let record = record.iter().find(|record| record.stage == "devices").unwrap();
            let (geometries, pairs) = (keys.len(), devices.stacks.len());
            let decks = 5 * geometries + pairs;
            let copies = geometries * (4 * 15 + 1) + pairs * (15 * 15);
            assert_eq!((record.ngspice.decks, record.ngspice.copies), (decks as u64, copies as u64));

            let mut changed = testing::project(&[CELL]);
            std::fs::create_dir_all(changed.1.build()).unwrap();
            for path in [fixture.project.kit_path(), fixture.project.devices_path(), fixture.project.logic_path(CELL)] {
                let to = changed.1.root.join(path.strip_prefix(&fixture.project.root).unwrap());
                std::fs::create_dir_all(to.parent().unwrap()).unwrap();
                std::fs::copy(&path, to).unwrap();
            }
            load(&changed.1).unwrap();
            changed.1.config.devices.r_load_ff = 10.0;
            let message = format!("{:#}", load(&changed.1).unwrap_err());
            assert!(message.contains("devices.r_load_ff = 20.0 where the configuration now gives 10.0"), "{message}");
            changed.1.config.devices.r_load_ff = 20.0;
            changed.1.config.spice.gmin = 1e-15;
            let message = format!("{:#}", load(&changed.1).unwrap_err());
            assert!(message.contains("spice.gmin") && message.ends_with("run `vubias devices`"), "{message}");
            changed.1.config.spice.gmin = fixture.project.config.spice.gmin;
            let logic = changed.1.logic_path(CELL);
            std::fs::write(&logic, std::fs::read_to_string(&logic).unwrap().replace("MMNA0", "MMNA9")).unwrap();
            let message = format!("{:#}", load(&changed.1).unwrap_err());
            assert!(message.contains(&format!("build/logic/{CELL}.json")), "{message}");
            std::fs::remove_file(&logic).unwrap();
            let message = format!("{:#}", load(&changed.1).unwrap_err());
            assert!(message.contains(&format!("build/logic/{CELL}.json")), "{message}");
        }

        #[test]
        fn r_equals_its_single_copy_deck_at_a_tenth_of_the_step() {
            let fixture = fixture();
            let bench = fixture.bench();
            for (model, w) in [("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0)] {
                let (finger, lengths) = fixture.finger(model, w);
                let job = bench.r_job(&finger, &lengths, bench.r_step()).unwrap();
                let every = bench.r_read(&finger, &job.name, lengths.len(), &fixture.run(&job)).unwrap();
                let point = 7;
                let single = bench.r_job(&finger, &lengths[point..=point], bench.r_step() / 10.0).unwrap();
                let alone = bench.r_read(&finger, &single.name, 1, &fixture.run(&single)).unwrap()[0];
                let relative = (every[point] - alone).abs() / alone;
                eprintln!("{model} W {w} um L {} um: R {} ohm, alone {alone} ohm", lengths[point], every[point]);
                assert!(relative < 0.01, "{model}: {} ohm against {alone} ohm", every[point]);
            }
        }

        /// a number of a .model statement, given plainly or as {NUMBER/sw_func_tox_lv_ratio}
        fn model_parameter(statement: &str, key: &str) -> f64 {
            let text = kit::model_value(statement, key).unwrap();
            text.trim_start_matches('{').split('/').next().unwrap().parse().unwrap()
        }

        /// the .model statement of a device type's bin in the kit's model file
        fn model_statement(project: &Project, model: &str, bin: &kit::Bin) -> String {
            let [_, models, _] = kit::kit_files(project);
            let cards = kit::model_cards(&std::fs::read_to_string(models).unwrap(), model).unwrap();
            cards.into_iter().find(|(found, _)| found == bin).unwrap().1
        }

        // the swing from the off level starts in depletion, where the gate capacitance is below Cox, and
        // dlc shortens the capacitance length, so Cg comes out near three quarters of the hand figure
        #[test]
        fn cg_agrees_with_the_oxide_and_overlap_capacitance() {
            let fixture = fixture();
            let bench = fixture.bench();
            for (model, w) in [("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0)] {
                let (finger, lengths) = fixture.finger(model, w);
                let job = bench.cg_job(&finger, &lengths).unwrap();
                let cg = bench.cg_read(&finger, &job.name, lengths.len(), &fixture.run(&job)).unwrap();
                let bin = kit::bin_of(&fixture.kit.bins, model, lengths[0], w).unwrap();
                let statement = model_statement(&fixture.project, model, bin);

                // sw_func_tox_lv_ratio divides cgso and cgdo, and it is 1 at tt, where sw_tox_lv_corner
                // equals sw_tox_lv_nom (4.148e-9 m)
                let oxide = model_parameter(&statement, "epsrox") * 8.854e-12 / model_parameter(&statement, "toxe");
                let overlap = model_parameter(&statement, "cgso") + model_parameter(&statement, "cgdo");
                for point in [0, lengths.len() - 1] {
                    let l = lengths[point];
                    let hand = oxide * w * l * 1e-12 + overlap * w * 1e-6;
                    let ratio = cg[point] / hand;
                    eprintln!("{model} W {w} um L {l} um: Cg {} F, hand {hand} F, ratio {ratio}", cg[point]);
                    assert!((0.6..1.2).contains(&ratio), "{model} at L {l} um: {} F against {hand} F", cg[point]);
                }
            }
        }

        /// the instance line of a geometry's finger at length l, as the bias function writes it
        fn at_length(fixture: &Fixture, finger: &Finger, name: &str, nodes: [&str; 4], l: f64) -> String {
            let bias = ((l - finger.device.l) * 1e6).round() / 1e6;
            let legal = fixture.kit.legal(&finger.device, fixture.project.config.devices.step_nm).unwrap();
            finger.device.biased(bias, &legal).unwrap().line(name, nodes)
        }

        /// a hand deck of one device biased off, each terminal's current printed
        fn off_deck(fixture: &Fixture, finger: &Finger, l: f64) -> Job {
            let vdd = fixture.kit.header.nom_voltage;
            let (drain, gate, source, body) = match finger.device.polarity {
                Polarity::N => (vdd, 0.0, 0.0, 0.0),
                Polarity::P => (0.0, vdd, vdd, vdd),
            };
            let deck = format!(
                "* vubias single off device\n{}\n.temp 25\n.option gmin=1e-18\n\n{}\n\
                 Vd d 0 {drain}\nVg g 0 {gate}\nVs s 0 {source}\nVb b 0 {body}\n\
                 .control\nop\nprint -i(vd) -i(vg) -i(vs) -i(vb)\nlet id = -i(vd)\nlet ig = -i(vg)\n\
                 let is = -i(vs)\nlet ib = -i(vb)\nprint id ig is ib\necho \"vubias_gmin = $gmin\"\necho vubias-done\n.endc\n.end\n",
                fixture.kit.spice_lines.join("\n"),
                at_length(fixture, finger, "X1", ["d", "g", "s", "b"], l)
            );
            let measures = ["id", "ig", "is", "ib"].map(String::from).to_vec();
            Job {
                name: format!("single_off_{}_{l}", finger.geometry.tag()),
                deck: deck.clone(),
                retry: deck,
                measures,
                copies: 1,
                gmin: 1e-18,
            }
        }

        /// the largest move of any measure of the deck that `job` builds, over both types at their widest
        /// finger, between the configured gmin and a hundredth of it
        fn gmin_moves(fixture: &Fixture, job: impl Fn(&Bench, &Finger, &[f64]) -> Job, scale: Scale) -> (f64, String) {
            let runner = fixture.runner();
            let settings = &fixture.project.config.devices;
            let vdd = fixture.kit.header.nom_voltage;
            let mut worst = (0.0, String::new());
            for (model, w) in [("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0)] {
                let (finger, lengths) = fixture.finger(model, w);
                let found = gmin_move(
                    &runner,
                    fixture.project.config.spice.gmin,
                    |gmin| job(&Bench::new(&fixture.kit, settings, gmin), &finger, &lengths),
                    |name, measures| scale.of(name, measures, vdd),
                );
                if found.0 >= worst.0 {
                    worst = found;
                }
            }
            worst
        }

        /// what a device deck's measure is taken against
        #[derive(Clone, Copy)]
        enum Scale {
            /// its own size, or the supply for a voltage named v
            Own,
            /// the largest current of the four terminals of its copy, which the gate current is far below
            Terminals,
        }

        impl Scale {
            fn of(self, name: &str, measures: &Measures, vdd: f64) -> f64 {
                match self {
                    Scale::Own if name.starts_with('v') => vdd,
                    Scale::Own => measures[name].abs(),
                    Scale::Terminals => {
                        let copy = name.trim_start_matches(|c: char| c.is_ascii_alphabetic());
                        ["ld", "lg", "ls", "lb"]
                            .iter()
                            .map(|terminal| measures[&format!("{terminal}{copy}")].abs())
                            .fold(0.0, f64::max)
                    }
                }
            }
        }

        #[test]
        fn every_device_deck_is_converged_in_gmin() {
            let fixture = fixture();
            let step = fixture.bench().r_step();
            let cases: [(&str, Box<dyn Fn(&Bench, &Finger, &[f64]) -> Job>, Scale); 6] = [
                ("r", Box::new(move |bench, finger, lengths| bench.r_job(finger, lengths, step).unwrap()), Scale::Own),
                ("vt", Box::new(|bench, finger, lengths| bench.vt_job(finger, lengths).unwrap()), Scale::Own),
                ("cg", Box::new(|bench, finger, lengths| bench.cg_job(finger, lengths).unwrap()), Scale::Own),
                ("cj", Box::new(|bench, finger, _| bench.cj_job(finger).unwrap()), Scale::Own),
                ("ioff", Box::new(|bench, finger, lengths| bench.ioff_job(finger, lengths).unwrap()), Scale::Terminals),
                (
                    "stack",
                    Box::new(|bench, finger, lengths| bench.stack_job((finger, lengths), (finger, lengths)).unwrap()),
                    Scale::Own,
                ),
            ];
            for (deck, job, scale) in cases {
                let (share, at) = gmin_moves(&fixture, job, scale);
                assert!(share <= GMIN_MOVE, "{deck} deck: {at}");
            }
        }

        #[test]
        fn ioff_equals_a_single_copy_deck() {
            let fixture = fixture();
            let bench = fixture.bench();
            for (model, w) in [("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0)] {
                let (finger, lengths) = fixture.finger(model, w);
                let job = bench.ioff_job(&finger, &lengths).unwrap();
                let every = bench.ioff_read(&finger, &job.name, lengths.len(), &fixture.run(&job)).unwrap();
                let point = 3;
                let alone = fixture.run(&off_deck(&fixture, &finger, lengths[point]));
                let table = &every[point];
                for (value, name) in [(table.drain, "id"), (table.gate, "ig"), (table.source, "is"), (table.body, "ib")]
                {
                    let single = alone[name];
                    let tolerance = 1e-3 * single.abs().max(1e-18);
                    assert!((value - single).abs() <= tolerance, "{model} {name}: {value} A against {single} A");
                }
                eprintln!("{model} W {w} um L {} um: {table:?}", lengths[point]);
            }
        }

        #[test]
        fn a_stack_factor_equals_a_single_two_device_deck() {
            let fixture = fixture();
            let bench = fixture.bench();
            let vdd = fixture.kit.header.nom_voltage;
            for stack in fixture.plan().stacks {
                let (upper_finger, lower_finger) = (&stack.upper, &stack.lower);
                let (uppers, lowers) = (&stack.upper_lengths, &stack.lower_lengths);
                let job = bench.stack_job((upper_finger, uppers), (lower_finger, lowers)).unwrap();
                let shape = (uppers.len(), lowers.len());
                let factors = bench.stack_read(upper_finger, &job.name, shape, &fixture.run(&job)).unwrap();
                let (upper, lower) = (2, 11);

                // the two devices on their own, read at the same source, and the upper one alone
                let (l_upper, l_lower) = (uppers[upper], lowers[lower]);
                let device =
                    |finger: &Finger, name: &str, nodes: [&str; 4], l: f64| at_length(&fixture, finger, name, nodes, l);
                // ground at the body's rail, gates and bodies on it
                let (lines, high, low, stack_read, alone_read) = match upper_finger.device.polarity {
                    Polarity::N => (
                        [
                            device(upper_finger, "Xu", ["t", "0", "m", "0"], l_upper),
                            device(lower_finger, "Xl", ["m", "0", "z", "0"], l_lower),
                            device(upper_finger, "Xa", ["ta", "0", "za", "0"], l_upper),
                        ],
                        vdd,
                        0.0,
                        "-i(vz)",
                        "-i(vza)",
                    ),
                    Polarity::P => (
                        [
                            device(upper_finger, "Xu", ["m", "0", "t", "0"], l_upper),
                            device(lower_finger, "Xl", ["z", "0", "m", "0"], l_lower),
                            device(upper_finger, "Xa", ["za", "0", "ta", "0"], l_upper),
                        ],
                        0.0,
                        -vdd,
                        "-i(vt)",
                        "-i(vta)",
                    ),
                };
                let deck = format!(
                    "* vubias single stack\n{}\n.temp 25\n.option gmin=1e-18\n\n{}\n\
                     Vt t 0 {high}\nVz z 0 {low}\nVta ta 0 {high}\nVza za 0 {low}\n\
                     .control\nop\nlet stack = {stack_read}\nlet alone = {alone_read}\nprint stack alone\n\
                     echo \"vubias_gmin = $gmin\"\necho vubias-done\n.endc\n.end\n",
                    fixture.kit.spice_lines.join("\n"),
                    lines.join("\n")
                );
                let measures = vec!["stack".to_string(), "alone".to_string()];
                let single = Job {
                    name: format!("single_stack_{}_over_{}", upper_finger.geometry.tag(), lower_finger.geometry.tag()),
                    deck: deck.clone(),
                    retry: deck,
                    measures,
                    copies: 1,
                    gmin: 1e-18,
                };
                let measured = fixture.run(&single);
                let hand = measured["stack"] / measured["alone"];
                let table = factors[upper][lower];
                let pair =
                    format!("{} at {l_upper} um over {} at {l_lower} um", upper_finger.geometry, lower_finger.geometry);
                eprintln!("{pair}: S {table}, single deck {hand}");
                assert!((table - hand).abs() <= 1e-3 * hand, "{pair}: {table} against {hand}");
                assert!(table > 0.0 && table < 1.0, "{table}");
            }
        }

        /// Ivt rises from the drawn length to the last legal length while Ion falls
        fn reverse_short_channel(tables: &GeometryTables) -> Result<()> {
            let last = tables.lengths.len() - 1;
            if !positive(tables.ivt[last] - tables.ivt[0]) {
                bail!("Ivt goes from {} A to {} A", tables.ivt[0], tables.ivt[last]);
            }
            if !positive(tables.ion[0] - tables.ion[last]) {
                bail!("Ion goes from {} A to {} A", tables.ion[0], tables.ion[last]);
            }
            Ok(())
        }

        #[test]
        fn nfet_ivt_shows_the_reverse_short_channel_effect() {
            let fixture = fixture();
            let bench = fixture.bench();
            let (finger, lengths) = fixture.finger("nfet_01v8", 0.65);
            let job = bench.vt_job(&finger, &lengths).unwrap();
            let (ivt, ion) = bench.vt_read(&finger, &job.name, lengths.len(), &fixture.run(&job)).unwrap();
            let count = lengths.len();
            let flat = |value: f64| vec![value; count];
            let off = vec![OffCurrent { drain: 1e-13, gate: 0.0, source: -1e-13, body: 0.0 }; count];
            let holders = vec![Holder { cell: CELL.to_string(), fingers: vec![finger.device.name.clone()] }];
            let tables = GeometryTables::new(
                GeometryPlan { finger, lengths, holders },
                (0..count).map(|index| 4000.0 + index as f64).collect(),
                (ivt, ion),
                flat(1e-15),
                1e-15,
                off,
                1.0,
            )
            .unwrap();
            eprintln!("Ivt {:?}\nIon {:?}", tables.ivt, tables.ion);
            reverse_short_channel(&tables).unwrap();

            let mut swapped = tables.clone();
            swapped.ivt.reverse();
            swapped.ion.reverse();
            assert!(reverse_short_channel(&swapped).is_err());
            let mut ivt_only = tables.clone();
            ivt_only.ivt.reverse();
            assert!(reverse_short_channel(&ivt_only).is_err());
            let mut ion_only = tables;
            ion_only.ion.reverse();
            assert!(reverse_short_channel(&ion_only).is_err());
        }

        #[test]
        fn the_nfet_ioff_at_w_0_65_rises_over_the_first_two_steps() {
            let fixture = fixture();
            let bench = fixture.bench();
            let (finger, lengths) = fixture.finger("nfet_01v8", 0.65);
            let job = bench.ioff_job(&finger, &lengths).unwrap();
            let ioff = bench.ioff_read(&finger, &job.name, lengths.len(), &fixture.run(&job)).unwrap();
            let leaks: Vec<f64> = ioff.iter().map(OffCurrent::leak).collect();
            let mut tables = super::made(finger.device.clone(), CELL, 1.0);
            tables.lengths = lengths.clone();
            tables.ioff = ioff;
            let devices = Devices {
                types: vec![DeviceType { model: "nfet_01v8".into(), polarity: Polarity::N, geometries: vec![tables] }],
                ..super::made_devices()
            };
            let found = non_monotonic(&devices);
            eprintln!("Ioff {leaks:?}\nrises {found:?}");

            // ngspice 45 on the tt models gave 113.4, 114.4 and 114.8 fA over the first three lengths, then
            // a fall to 90.0 fA at 0.178 um
            assert_eq!(found, vec![(finger.geometry, vec![0.152, 0.154])]);
        }
    }
}
