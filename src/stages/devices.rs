use std::f64::consts::LN_2;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::config::DevicesConfig;
use crate::cost::{self, Clock};
use crate::fit;
use crate::plumbing::{Input, Project};
use crate::spice::deck::{self, seconds};
use crate::spice::netlist::{number, Polarity, MODEL_PREFIX};
use crate::spice::runner::{Runner, Tally};
use crate::spice::{Job, Measures};
use crate::stages::kit::{self, Kit};
use crate::stages::logic;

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

/// the extracted finger whose diffusion every copy of a width takes; areas in um^2, perimeters in um
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Junction {
    pub cell: String,
    pub instance: String,
    pub ad: f64,
    #[serde(rename = "as")]
    pub as_: f64,
    pub pd: f64,
    pub ps: f64,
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

/// Tables of one finger width at its legal lengths. Lengths and widths are in um, R in ohm, currents in
/// A and capacitances in F. Ivt and Ion are drain current magnitudes, and `stack` holds S by
/// [upper length index][lower length index].
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct WidthTables {
    pub w: f64,
    pub drawn_l: f64,
    pub lengths: Vec<f64>,
    pub r: Vec<f64>,
    pub ivt: Vec<f64>,
    pub ion: Vec<f64>,
    pub cg: Vec<f64>,
    /// drain capacitance at the drawn length with the gate off, which holds the gate-drain overlap too
    pub cj: f64,
    pub ioff: Vec<OffCurrent>,
    pub stack: Vec<Vec<f64>>,
    pub fits: Fits,
    pub junction: Junction,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DeviceType {
    /// the kit's short name, such as nfet_01v8
    pub model: String,
    pub polarity: Polarity,
    /// by drawn length, then width
    pub widths: Vec<WidthTables>,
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
}

fn inputs(project: &Project) -> Vec<Input> {
    let mut inputs = vec![Input::File(project.kit_path())];
    inputs.extend(project.config.cells.iter().map(|cell| Input::File(project.netlist_path(cell))));
    inputs.extend([Input::Config("devices"), Input::Config("spice"), Input::Ngspice]);
    inputs
}

/// the device tables of every configured device type, written to build/devices.json
pub fn run(project: &Project, kit: &Kit, runner: &Runner) -> Result<Devices> {
    let clock = Clock::start();
    let stamp = project.stamp(&inputs(project))?;
    let settings = &project.config.devices;
    let bench = Bench::new(kit, settings, project.config.spice.gmin);
    let fingers = fingers(project)?;

    // legal lengths of every finger width, by type
    let mut plans: Vec<Plan> = Vec::new();
    for model in &project.config.kit.devices {
        if !kit.bins.iter().any(|bin| bin.device == *model) {
            let mut known: Vec<&str> = kit.bins.iter().map(|bin| bin.device.as_str()).collect();
            known.dedup();
            bail!("{model} is not a device type of the kit's model bins ({})", known.join(", "));
        }
        let mut widths = Vec::new();
        for finger in fingers.iter().filter(|finger| finger.model == *model) {
            let lengths = kit::legal_lengths(&kit.bins, model, finger.drawn_l, finger.w, settings.step_nm)
                .with_context(|| format!("legal lengths of {model} at W {} um", finger.w))?;
            if lengths.len() < 3 {
                bail!(
                    "{model} at W {} um has {} legal lengths at a step of {} nm; a quadratic fit in L needs three",
                    finger.w,
                    lengths.len(),
                    settings.step_nm
                );
            }
            widths.push((finger, lengths));
        }
        if widths.is_empty() {
            bail!("no configured cell holds a {MODEL_PREFIX}{model} finger");
        }
        plans.push(Plan { model, widths });
    }

    // a junction deck a type, then five decks a width
    let mut jobs = Vec::new();
    for plan in &plans {
        jobs.push(bench.cj_job(&plan.fingers())?);
        for (finger, lengths) in &plan.widths {
            jobs.push(bench.r_job(finger, lengths, bench.r_step())?);
            jobs.push(bench.vt_job(finger, lengths)?);
            jobs.push(bench.cg_job(finger, lengths)?);
            jobs.push(bench.ioff_job(finger, lengths)?);
            jobs.push(bench.stack_job(finger, lengths)?);
        }
    }
    let tally = Tally::default();
    let results = runner.run(&jobs, "devices", &tally)?;

    // tables and fits, reading the decks in the same order
    let mut decks = jobs.iter().map(|job| job.name.as_str()).zip(&results);
    let mut next = || decks.next().context("a device deck without a result");
    let mut types = Vec::new();
    for plan in &plans {
        let (deck, measures) = next()?;
        let junctions = bench.cj_read(deck, &plan.fingers(), measures)?;
        let mut tables = Vec::new();
        for ((finger, lengths), cj) in plan.widths.iter().zip(junctions) {
            let count = lengths.len();
            let (deck, measures) = next()?;
            let r = bench.r_read(finger, deck, count, measures)?;
            let (deck, measures) = next()?;
            let vt = bench.vt_read(finger, deck, count, measures)?;
            let (deck, measures) = next()?;
            let cg = bench.cg_read(finger, deck, count, measures)?;
            let (deck, measures) = next()?;
            let ioff = bench.ioff_read(finger, deck, count, measures)?;
            let (deck, measures) = next()?;
            let stack = bench.stack_read(finger, deck, count, measures)?;
            let limit = settings.fit_residual_pct;
            tables.push(WidthTables::new(finger, lengths.clone(), r, vt, cg, cj, ioff, stack, limit)?);
        }
        types.push(DeviceType { model: plan.model.to_string(), polarity: polarity(plan.model)?, widths: tables });
    }
    let devices =
        Devices { settings: settings.clone(), vdd: kit.header.nom_voltage, gmin: project.config.spice.gmin, types };
    devices.check()?;

    project.write_result(&project.devices_path(), stamp, &devices)?;
    cost::record(project, "devices", None, clock, runner.workers(), tally.cost())?;
    Ok(devices)
}

/// build/devices.json, made from the present kit reading, netlists, settings and ngspice
pub fn load(project: &Project) -> Result<Devices> {
    let devices: Devices = project.read_result(&project.devices_path(), &inputs(project), "vubias devices")?;
    devices.check().with_context(|| format!("{}; run `vubias devices`", project.shown(&project.devices_path())))?;
    Ok(devices)
}

/// `vubias devices`
pub fn command(project: &Project, jobs: usize) -> Result<()> {
    let kit = kit::load(project)?;
    let runner = Runner::new(&project.build(), jobs)?;
    run(project, &kit, &runner)?;
    Ok(())
}

/// widths whose Ioff rises with L somewhere, each with every length whose Ioff is above that of the
/// length before it
pub fn non_monotonic(devices: &Devices) -> Vec<(String, f64, Vec<f64>)> {
    let mut found = Vec::new();
    for device in &devices.types {
        for tables in &device.widths {
            let rises: Vec<f64> = (1..tables.lengths.len())
                .filter(|&index| tables.ioff[index].leak() > tables.ioff[index - 1].leak())
                .map(|index| tables.lengths[index])
                .collect();
            if !rises.is_empty() {
                found.push((device.model.clone(), tables.w, rises));
            }
        }
    }
    found
}

/// greater than zero, which a NaN is not
fn positive(value: f64) -> bool {
    value > 0.0
}

fn polarity(model: &str) -> Result<Polarity> {
    Polarity::of_model(model).with_context(|| format!("{model} names neither an nfet nor a pfet"))
}

// lookups

impl Devices {
    /// R in ohm; `model` is the kit's short name (nfet_01v8), and a sky130_fd_pr__ prefix is taken off
    pub fn r(&self, model: &str, w: f64, l: f64) -> Result<f64> {
        let device = self.device(model)?;
        device.across(w, l, |tables| tables.value(&device.model, &tables.fits.r, Scale::Linear, &tables.r, l))
    }

    /// Ivt in A, named as for `r`
    pub fn ivt(&self, model: &str, w: f64, l: f64) -> Result<f64> {
        let device = self.device(model)?;
        device.across(w, l, |tables| tables.value(&device.model, &tables.fits.ivt, Scale::Log, &tables.ivt, l))
    }

    /// the drain leakage of `OffCurrent::leak` in A, named as for `r`
    pub fn ioff(&self, model: &str, w: f64, l: f64) -> Result<f64> {
        let device = self.device(model)?;
        device.across(w, l, |tables| {
            let leaks: Vec<f64> = tables.ioff.iter().map(OffCurrent::leak).collect();
            tables.value(&device.model, &tables.fits.ioff, Scale::Log, &leaks, l)
        })
    }

    /// every terminal current, each linear in L between the table's lengths, named as for `r`
    pub fn off_current(&self, model: &str, w: f64, l: f64) -> Result<OffCurrent> {
        let device = self.device(model)?;
        let terminal = |pick: fn(&OffCurrent) -> f64| {
            device.across(w, l, |tables| {
                let values: Vec<f64> = tables.ioff.iter().map(pick).collect();
                tables.table(&device.model, &values, l)
            })
        };
        Ok(OffCurrent {
            drain: terminal(|current| current.drain)?,
            gate: terminal(|current| current.gate)?,
            source: terminal(|current| current.source)?,
            body: terminal(|current| current.body)?,
        })
    }

    /// S of two stacked off devices, bilinear in their lengths, named as for `r`
    pub fn stack(&self, model: &str, w: f64, l_upper: f64, l_lower: f64) -> Result<f64> {
        let device = self.device(model)?;
        device.across(w, l_upper, |tables| {
            let upper = tables.place(&device.model, l_upper)?;
            let lower = tables.place(&device.model, l_lower)?;
            let row = |index: usize| fit::blend(&tables.stack[index], lower);
            let rows: Vec<f64> = (0..tables.lengths.len()).map(row).collect();
            Ok(fit::blend(&rows, upper))
        })
    }

    /// Cg in F, linear in L between the table's lengths, named as for `r`
    pub fn cg(&self, model: &str, w: f64, l: f64) -> Result<f64> {
        let device = self.device(model)?;
        device.across(w, l, |tables| tables.table(&device.model, &tables.cg, l))
    }

    fn device(&self, model: &str) -> Result<&DeviceType> {
        let short = model.strip_prefix(MODEL_PREFIX).unwrap_or(model);
        self.types.iter().find(|device| device.model == short).with_context(|| {
            let known: Vec<&str> = self.types.iter().map(|device| device.model.as_str()).collect();
            format!("{model} is not a device type of the device tables ({})", known.join(", "))
        })
    }

    /// every width's tables hold one entry per length, lengths and widths ascend, and every value is finite
    fn check(&self) -> Result<()> {
        let DevicesConfig { step_nm, r_load_ff, vt_gate_volts, fit_residual_pct } = self.settings;
        let conditions = [step_nm, r_load_ff, vt_gate_volts, fit_residual_pct, self.vdd, self.gmin];
        if !conditions.into_iter().all(|value| value.is_finite() && positive(value)) {
            bail!("the settings of the device tables hold a value that is not a positive number");
        }
        for device in &self.types {
            let mut previous: Option<(f64, f64)> = None;
            for tables in &device.widths {
                let name = format!("{} at W {} um", device.model, tables.w);
                let count = tables.lengths.len();
                let columns = [
                    ("R", tables.r.len()),
                    ("Ivt", tables.ivt.len()),
                    ("Ion", tables.ion.len()),
                    ("Cg", tables.cg.len()),
                    ("Ioff", tables.ioff.len()),
                    ("S", tables.stack.len()),
                ];
                for (quantity, found) in columns {
                    if found != count {
                        bail!("{name} holds {found} {quantity} entries for {count} lengths");
                    }
                }
                if let Some(row) = tables.stack.iter().find(|row| row.len() != count) {
                    bail!("{name} holds a row of {} S entries for {count} lengths", row.len());
                }
                if count == 0 || tables.lengths.windows(2).any(|pair| pair[0] >= pair[1]) {
                    bail!("{name} has lengths {:?}, which do not ascend", tables.lengths);
                }
                if (tables.lengths[0] - tables.drawn_l).abs() > 1e-9 {
                    bail!(
                        "{name} has lengths from {} um, not from its drawn length {} um",
                        tables.lengths[0],
                        tables.drawn_l
                    );
                }
                if let Some((drawn_l, w)) = previous {
                    if (tables.drawn_l, tables.w) <= (drawn_l, w) {
                        bail!(
                            "{} widths are not in order of drawn length and width at W {} um",
                            device.model,
                            tables.w
                        );
                    }
                }
                previous = Some((tables.drawn_l, tables.w));
                let currents = tables.ioff.iter().flat_map(|off| [off.drain, off.gate, off.source, off.body]);
                let mut values = tables.r.iter().chain(&tables.ivt).chain(&tables.ion).chain(&tables.cg).cloned();
                if !(values.all(f64::is_finite)
                    && currents.clone().all(f64::is_finite)
                    && tables.stack.iter().flatten().all(|value| value.is_finite())
                    && tables.w.is_finite()
                    && tables.w > 0.0
                    && tables.cj.is_finite())
                {
                    bail!("{name} holds a value that is not finite");
                }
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

impl WidthTables {
    #[allow(clippy::too_many_arguments)]
    fn new(
        finger: &Finger,
        lengths: Vec<f64>,
        r: Vec<f64>,
        (ivt, ion): (Vec<f64>, Vec<f64>),
        cg: Vec<f64>,
        cj: f64,
        ioff: Vec<OffCurrent>,
        stack: Vec<Vec<f64>>,
        limit_pct: f64,
    ) -> Result<WidthTables> {
        let leaks: Vec<f64> = ioff.iter().map(OffCurrent::leak).collect();
        let name = format!("{} at W {} um", finger.model, finger.w);
        let fits = Fits {
            r: Fit::of(&lengths, &r, Scale::Linear, limit_pct).with_context(|| format!("R fit of {name}"))?,
            ivt: Fit::of(&lengths, &ivt, Scale::Log, limit_pct).with_context(|| format!("Ivt fit of {name}"))?,
            ioff: Fit::of(&lengths, &leaks, Scale::Log, limit_pct).with_context(|| format!("Ioff fit of {name}"))?,
        };
        Ok(WidthTables {
            w: finger.w,
            drawn_l: finger.drawn_l,
            lengths,
            r,
            ivt,
            ion,
            cg,
            cj,
            ioff,
            stack,
            fits,
            junction: finger.junction.clone(),
        })
    }

    fn place(&self, model: &str, l: f64) -> Result<(usize, f64)> {
        fit::locate(&self.lengths, l).with_context(|| {
            format!(
                "L {l} um is outside the measured lengths {} to {} um of {model} at W {} um",
                self.lengths[0],
                self.lengths[self.lengths.len() - 1],
                self.w
            )
        })
    }

    fn table(&self, model: &str, values: &[f64], l: f64) -> Result<f64> {
        Ok(fit::blend(values, self.place(model, l)?))
    }

    /// the fit where it is kept, the table otherwise
    fn value(&self, model: &str, fit: &Fit, scale: Scale, values: &[f64], l: f64) -> Result<f64> {
        let place = self.place(model, l)?;
        Ok(if fit.kept { fit.at(l, scale) } else { fit::blend(values, place) })
    }
}

impl DeviceType {
    /// a quantity at width w, linear in ln W between the measured widths of l's drawn length, which is
    /// the largest drawn length not above l
    fn across(&self, w: f64, l: f64, value: impl Fn(&WidthTables) -> Result<f64>) -> Result<f64> {
        let drawn = self
            .widths
            .iter()
            .map(|tables| tables.drawn_l)
            .filter(|&drawn| drawn <= l * (1.0 + 1e-9))
            .reduce(f64::max)
            .with_context(|| {
                let shortest = self.widths.iter().map(|tables| tables.drawn_l).fold(f64::INFINITY, f64::min);
                format!("L {l} um is below the drawn length {shortest} um of every {} width", self.model)
            })?;
        let row: Vec<&WidthTables> = self.widths.iter().filter(|tables| tables.drawn_l == drawn).collect();
        let logs: Vec<f64> = row.iter().map(|tables| tables.w.ln()).collect();
        let place = fit::locate(&logs, w.ln()).with_context(|| {
            format!(
                "W {w} um is outside the measured widths {} to {} um of {} at drawn L {drawn} um",
                row[0].w,
                row[row.len() - 1].w,
                self.model
            )
        })?;
        let (index, fraction) = place;
        let low = value(row[index])?;
        if fraction == 0.0 {
            return Ok(low);
        }
        let high = value(row[index + 1])?;
        Ok(low + fraction * (high - low))
    }
}

// netlist fingers

/// the widths of one device type and their legal lengths
struct Plan<'a> {
    model: &'a str,
    widths: Vec<(&'a Finger, Vec<f64>)>,
}

impl Plan<'_> {
    fn fingers(&self) -> Vec<&Finger> {
        self.widths.iter().map(|(finger, _)| *finger).collect()
    }
}

/// one finger width of a device type, with its drawn length and the extracted geometry its copies take
#[derive(Clone, Debug)]
struct Finger {
    model: String,
    polarity: Polarity,
    w: f64,
    drawn_l: f64,
    junction: Junction,
}

/// the first finger of every (type, width, drawn length) of the configured cells, in order of cells
/// and devices, sorted by type, drawn length and width
fn fingers(project: &Project) -> Result<Vec<Finger>> {
    let models = &project.config.kit.devices;
    let mut found: Vec<Finger> = Vec::new();
    for cell in &project.config.cells {
        let netlist = logic::read_netlist(project, cell)?;
        for device in &netlist.devices {
            let model = device.model.strip_prefix(MODEL_PREFIX).unwrap_or(&device.model);
            if !models.iter().any(|name| name == model) {
                continue;
            }
            if !(device.w > 0.0 && device.l > 0.0) {
                bail!("{} of {cell} has w = {} um, l = {} um", device.name, device.w, device.l);
            }
            let seen =
                found.iter().any(|finger| finger.model == model && finger.w == device.w && finger.drawn_l == device.l);
            if seen {
                continue;
            }
            found.push(Finger {
                model: model.to_string(),
                polarity: polarity(model)?,
                w: device.w,
                drawn_l: device.l,
                junction: Junction {
                    cell: cell.clone(),
                    instance: device.name.clone(),
                    ad: device.ad,
                    as_: device.as_,
                    pd: device.pd,
                    ps: device.ps,
                },
            });
        }
    }
    let rank = |finger: &Finger| models.iter().position(|name| *name == finger.model);
    found.sort_by(|a, b| {
        (rank(a), a.drawn_l, a.w).partial_cmp(&(rank(b), b.drawn_l, b.w)).unwrap_or(std::cmp::Ordering::Equal)
    });
    Ok(found)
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
struct Copies {
    lines: Vec<String>,
    measures: Vec<String>,
    names: Vec<String>,
}

impl Copies {
    fn source(&mut self, node: &str, value: impl std::fmt::Display) {
        self.lines.push(format!("V{node} {node} 0 {value}"));
    }

    /// an operating point current into the device through the source of `node`, printed as `name`
    fn current(&mut self, name: &str, node: &str) {
        self.measures.push(format!("let {name} = -i(v{node})"));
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
        [only] => format!("{} W {} um, L {only} um", finger.model, finger.w),
        _ => format!("{} W {} um, L {} to {} um", finger.model, finger.w, lengths[0], lengths[lengths.len() - 1]),
    }
}

fn job_name(table: &str, finger: &Finger, lengths: &[f64]) -> String {
    let lengths: Vec<String> = lengths.iter().map(|l| l.to_string()).collect();
    format!("devices_{table}_{}_w{}_l{}", finger.model, finger.w, lengths.join("_"))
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

    /// one finger at length l, with the extracted diffusion of its width
    fn instance(&self, name: &str, finger: &Finger, [drain, gate, source, body]: [&str; 4], l: f64) -> String {
        let junction = &finger.junction;
        format!(
            "X{name} {drain} {gate} {source} {body} {MODEL_PREFIX}{} w={} l={} ad={} as={} pd={} ps={}",
            finger.model,
            number(finger.w),
            number(l),
            number(junction.ad),
            number(junction.as_),
            number(junction.pd),
            number(junction.ps)
        )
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
        let levels = self.levels(finger.polarity);
        let edge = match finger.polarity {
            Polarity::N => "fall",
            Polarity::P => "rise",
        };
        let mut copies = Copies::default();
        for (copy, &l) in lengths.iter().enumerate() {
            let [output, gate, source, body] = ["o", "g", "s", "b"].map(|node| format!("{node}{copy}"));
            copies.lines.push(self.instance(&format!("r{copy}"), finger, [&output, &gate, &source, &body], l));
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
        let far = self.levels(finger.polarity).far;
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
        let levels = self.levels(finger.polarity);
        let mut copies = Copies::default();
        for (copy, &l) in lengths.iter().enumerate() {
            for (kind, gate_volts) in [("vt", levels.near), ("on", levels.on)] {
                let nodes = ["d", "g", "s", "b"].map(|node| format!("{node}{kind}{copy}"));
                let [drain, gate, source, body] = &nodes;
                copies.lines.push(self.instance(&format!("{kind}{copy}"), finger, [drain, gate, source, body], l));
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
        let sign = Bench::sign(finger.polarity);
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
        let levels = self.levels(finger.polarity);
        let mut copies = Copies::default();
        for (copy, &l) in lengths.iter().enumerate() {
            let [drain, gate, source, body] = ["d", "g", "s", "b"].map(|node| format!("{node}{copy}"));
            copies.lines.push(self.instance(&format!("g{copy}"), finger, [&drain, &gate, &source, &body], l));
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
        let levels = self.levels(finger.polarity);
        Bench::capacitances(deck, count, measures, levels.on - levels.off)
    }

    /// every width of one type at its drawn length: the drain swings from the body's rail to the other
    /// with the gate off
    fn cj_job(&self, fingers: &[&Finger]) -> Result<Job> {
        let first = fingers.first().context("no width to take a drain capacitance of")?;
        let levels = self.levels(first.polarity);
        let mut copies = Copies::default();
        for (copy, finger) in fingers.iter().enumerate() {
            let [drain, gate, source, body] = ["d", "g", "s", "b"].map(|node| format!("{node}{copy}"));
            let nodes = [drain.as_str(), &gate, &source, &body];
            copies.lines.push(self.instance(&format!("j{copy}"), finger, nodes, finger.drawn_l));
            copies.source(&drain, Bench::ramp(levels.rail, levels.far));
            copies.source(&gate, levels.off);
            copies.source(&source, levels.rail);
            copies.source(&body, levels.rail);
            Bench::charge(&mut copies, copy, &drain);
        }
        let widths: Vec<String> = fingers.iter().map(|finger| format!("{}", finger.w)).collect();
        let fields = vec![
            ("quantity", "drain junction capacitance".to_string()),
            ("device", format!("{} W {} um at the drawn length", first.model, widths.join(", "))),
        ];
        let name = format!("devices_cj_{}_w{}", first.model, widths.join("_"));
        self.transient(deck::DEVICE_C, name, fields, copies, fingers.len(), (CHARGE_STEP, CHARGE_STOP))
    }

    fn cj_read(&self, deck: &str, fingers: &[&Finger], measures: &Measures) -> Result<Vec<f64>> {
        let first = fingers.first().context("no width to read a drain capacitance of")?;
        let levels = self.levels(first.polarity);
        Bench::capacitances(deck, fingers.len(), measures, levels.far - levels.rail)
    }

    /// Vgs = 0 and |Vds| = VDD, each terminal on its own source
    fn ioff_job(&self, finger: &Finger, lengths: &[f64]) -> Result<Job> {
        let levels = self.levels(finger.polarity);
        let mut copies = Copies::default();
        for (copy, &l) in lengths.iter().enumerate() {
            let nodes = ["d", "g", "s", "b"].map(|node| format!("{node}{copy}"));
            let [drain, gate, source, body] = &nodes;
            copies.lines.push(self.instance(&format!("o{copy}"), finger, [drain, gate, source, body], l));
            for (node, volts) in nodes.iter().zip([levels.far, levels.off, levels.rail, levels.rail]) {
                copies.source(node, volts);
                copies.current(&format!("l{node}"), node);
            }
        }
        let name = job_name("ioff", finger, lengths);
        self.operating_point(deck::DEVICE_IOFF, name, described(finger, lengths), copies, lengths.len())
    }

    fn ioff_read(&self, finger: &Finger, deck: &str, count: usize, measures: &Measures) -> Result<Vec<OffCurrent>> {
        let sign = Bench::sign(finger.polarity);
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

    /// Every pair of lengths as an off stack between the rails, and the upper device on its own at each
    /// length. The current is read at the one source of the stack on a rail (nfet lower, pfet upper),
    /// which is at its body's potential and carries channel current only. The pfet's lower drain is not
    /// used because its drain-to-body current is about 1.5 pA at W 0.79 um, some 260 times the channel
    /// current, so a ratio taken there stays near 1.
    fn stack_job(&self, finger: &Finger, lengths: &[f64]) -> Result<Job> {
        let levels = self.levels(finger.polarity);
        let (high, low) = match finger.polarity {
            Polarity::N => (levels.far, levels.rail),
            Polarity::P => (levels.rail, levels.far),
        };
        let mut copies = Copies::default();
        let count = lengths.len();
        for (upper_index, &upper) in lengths.iter().enumerate() {
            for (lower_index, &lower) in lengths.iter().enumerate() {
                let copy = upper_index * count + lower_index;
                let [top, middle, bottom] = ["t", "m", "z"].map(|node| format!("{node}{copy}"));
                let [upper_gate, lower_gate, upper_body, lower_body] =
                    ["gu", "gl", "bu", "bl"].map(|node| format!("{node}{copy}"));
                let (upper_nodes, lower_nodes, read) = match finger.polarity {
                    Polarity::N => (
                        [&top, &upper_gate, &middle, &upper_body],
                        [&middle, &lower_gate, &bottom, &lower_body],
                        &bottom,
                    ),
                    Polarity::P => {
                        ([&middle, &upper_gate, &top, &upper_body], [&bottom, &lower_gate, &middle, &lower_body], &top)
                    }
                };
                copies.lines.push(self.instance(&format!("u{copy}"), finger, upper_nodes.map(String::as_str), upper));
                copies.lines.push(self.instance(&format!("w{copy}"), finger, lower_nodes.map(String::as_str), lower));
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
            let (nodes, read) = match finger.polarity {
                Polarity::N => ([&top, &gate, &bottom, &body], &bottom),
                Polarity::P => ([&bottom, &gate, &top, &body], &top),
            };
            copies.lines.push(self.instance(&format!("a{upper_index}"), finger, nodes.map(String::as_str), upper));
            copies.source(&top, high);
            copies.source(&bottom, low);
            copies.source(&gate, levels.off);
            copies.source(&body, levels.rail);
            copies.current(&format!("a{upper_index}"), read);
        }
        let name = job_name("stack", finger, lengths);
        self.operating_point(deck::DEVICE_STACK, name, described(finger, lengths), copies, count * count)
    }

    fn stack_read(&self, finger: &Finger, deck: &str, count: usize, measures: &Measures) -> Result<Vec<Vec<f64>>> {
        // the nfet's current leaves at its low source, the pfet's enters at its high one
        let sign = -Bench::sign(finger.polarity);
        let read = |name: String| -> Result<f64> {
            let current = measures[&name];
            if !positive(current * sign) {
                bail!("{name} of {deck} is {current} A, the wrong way round for an off {} stack", finger.model);
            }
            Ok(current.abs())
        };
        (0..count)
            .map(|upper| {
                let alone = read(format!("a{upper}"))?;
                (0..count).map(|lower| Ok(read(format!("n{}", upper * count + lower))? / alone)).collect()
            })
            .collect()
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    /// a made width table whose entries differ at every corner, its fits not kept
    fn made(w: f64, scale: f64) -> WidthTables {
        let lengths = vec![0.15, 0.152, 0.154];
        let fit = Fit { coefficients: [0.0; 3], worst_residual: 0.02, kept: false };
        let off = |value: f64| OffCurrent { drain: value, gate: -1e-18, source: -0.9 * value, body: -0.1 * value };
        WidthTables {
            w,
            drawn_l: 0.15,
            lengths: lengths.clone(),
            r: vec![4000.0 * scale, 4100.0 * scale, 4300.0 * scale],
            ivt: vec![1e-6 * scale, 1.1e-6 * scale, 1.15e-6 * scale],
            ion: vec![4e-4 * scale, 3.9e-4 * scale, 3.7e-4 * scale],
            cg: vec![0.8e-15 * scale, 0.81e-15 * scale, 0.83e-15 * scale],
            cj: 0.36e-15 * scale,
            ioff: vec![off(1.2e-13 * scale), off(1.1e-13 * scale), off(0.95e-13 * scale)],
            stack: vec![
                vec![0.08 * scale, 0.07 * scale, 0.065 * scale],
                vec![0.09 * scale, 0.078 * scale, 0.071 * scale],
                vec![0.1 * scale, 0.083 * scale, 0.074 * scale],
            ],
            fits: Fits { r: fit.clone(), ivt: fit.clone(), ioff: fit },
            junction: Junction { cell: "made".into(), instance: "X0".into(), ad: 0.1, as_: 0.1, pd: 1.0, ps: 1.0 },
        }
    }

    /// writes the tables under the stamp of the present inputs, as the devices stage does
    pub(crate) fn write(project: &Project, devices: &Devices) {
        project.write_result(&project.devices_path(), project.stamp(&inputs(project)).unwrap(), devices).unwrap();
    }

    pub(crate) fn made_devices() -> Devices {
        Devices {
            settings: DevicesConfig { step_nm: 2.0, r_load_ff: 20.0, vt_gate_volts: 0.6, fit_residual_pct: 1.0 },
            vdd: 1.8,
            gmin: 1e-18,
            types: vec![DeviceType {
                model: "nfet_01v8".into(),
                polarity: Polarity::N,
                widths: vec![made(0.42, 1.0), made(0.52, 1.3), made(0.65, 1.7)],
            }],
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

    #[test]
    fn a_kept_fit_is_used_off_the_grid_and_the_table_where_it_is_not() {
        let mut devices = made_devices();
        let tables = &mut devices.types[0].widths[2];
        let quadratic = [9000.0, -50000.0, 100000.0];
        tables.r = tables.lengths.iter().map(|&l| fit::evaluate(&quadratic, l)).collect();
        tables.fits.r = Fit::of(&tables.lengths, &tables.r, Scale::Linear, 1.0).unwrap();
        assert!(tables.fits.r.kept && tables.fits.r.worst_residual < 1e-9);
        let ivt = tables.ivt.clone();
        tables.fits.ivt = Fit { coefficients: [(2e-6f64).ln(), 0.0, 0.0], worst_residual: 0.001, kept: true };

        // fit, off the grid and in the last interval
        for l in [0.1511, 0.1537] {
            assert!(close(devices.r("nfet_01v8", 0.65, l).unwrap(), fit::evaluate(&quadratic, l)));
            assert!(close(devices.ivt("nfet_01v8", 0.65, l).unwrap(), 2e-6));
        }

        // table, linear in L
        devices.types[0].widths[2].fits.ivt.kept = false;
        let expected = ivt[1] + 0.75 * (ivt[2] - ivt[1]);
        assert!(close(devices.ivt("nfet_01v8", 0.65, 0.1535).unwrap(), expected));
        let leak = 1.7 * (1.2e-13 + 0.25 * (1.1e-13 - 1.2e-13));
        assert!(close(devices.ioff("nfet_01v8", 0.65, 0.1505).unwrap(), leak));
        assert_eq!(devices.cg("nfet_01v8", 0.65, 0.152).unwrap(), 0.81e-15 * 1.7);
    }

    #[test]
    fn a_width_or_length_outside_the_tables_fails_naming_it() {
        let devices = made_devices();
        let message = devices.r("nfet_01v8", 0.7, 0.15).unwrap_err().to_string();
        assert_eq!(message, "W 0.7 um is outside the measured widths 0.42 to 0.65 um of nfet_01v8 at drawn L 0.15 um");
        let message = devices.r("nfet_01v8", 0.41, 0.15).unwrap_err().to_string();
        assert!(message.starts_with("W 0.41 um is outside"), "{message}");
        let message = devices.r("nfet_01v8", 0.6, 0.155).unwrap_err().to_string();
        assert_eq!(message, "L 0.155 um is outside the measured lengths 0.15 to 0.154 um of nfet_01v8 at W 0.52 um");
        let message = devices.cg("nfet_01v8", 0.6, 0.149).unwrap_err().to_string();
        assert!(message.contains("L 0.149 um is below the drawn length 0.15 um"), "{message}");
        assert!(devices.stack("nfet_01v8", 0.65, 0.15, 0.156).is_err());
        assert!(devices.stack("nfet_01v8", 0.65, 0.156, 0.15).is_err());
        assert!(devices.off_current("nfet_01v8", 0.3, 0.15).is_err());
        assert!(devices.r("nfet_01v8", -0.5, 0.15).is_err());
    }

    #[test]
    fn widths_interpolate_linearly_in_ln_w_between_and_in_the_last_interval() {
        let devices = made_devices();
        let (l, lower, upper) = (0.1505, 0.151, 0.1533);
        let along = |values: [f64; 3], l: f64| {
            let place = fit::locate(&[0.15, 0.152, 0.154], l).unwrap();
            fit::blend(&values, place)
        };
        for (w, low, high, scales) in [(0.47f64, 0.42f64, 0.52f64, (1.0, 1.3)), (0.6, 0.52, 0.65, (1.3, 1.7))] {
            let share = (w / low).ln() / (high / low).ln();
            let mix = |value: f64| value * (scales.0 + share * (scales.1 - scales.0));
            assert!(close(devices.r("nfet_01v8", w, l).unwrap(), mix(along([4000.0, 4100.0, 4300.0], l))));
            assert!(close(
                devices.cg("nfet_01v8", w, 0.153).unwrap(),
                mix(along([0.8e-15, 0.81e-15, 0.83e-15], 0.153))
            ));
            let off = devices.off_current("nfet_01v8", w, l).unwrap();
            let drain = mix(along([1.2e-13, 1.1e-13, 0.95e-13], l));
            assert!(close(off.drain, drain) && close(off.source, -0.9 * drain) && close(off.body, -0.1 * drain));
            assert!(close(off.gate, -1e-18));

            // bilinear in the two lengths, every corner different
            let rows = [[0.08, 0.07, 0.065], [0.09, 0.078, 0.071], [0.1, 0.083, 0.074]];
            let at_lower: Vec<f64> = rows.iter().map(|row| along(*row, lower)).collect();
            let expected = mix(along([at_lower[0], at_lower[1], at_lower[2]], upper));
            assert!(close(devices.stack("nfet_01v8", w, upper, lower).unwrap(), expected));
        }

        // on a measured width the table itself
        assert_eq!(devices.r("nfet_01v8", 0.52, 0.152).unwrap(), 4100.0 * 1.3);
    }

    #[test]
    fn the_kit_name_with_or_without_prefix_is_taken_and_another_fails() {
        let devices = made_devices();
        let short = devices.r("nfet_01v8", 0.5, 0.151).unwrap();
        assert_eq!(devices.r("sky130_fd_pr__nfet_01v8", 0.5, 0.151).unwrap(), short);
        let message = devices.r("nokit_fet", 0.5, 0.151).unwrap_err().to_string();
        assert_eq!(message, "nokit_fet is not a device type of the device tables (nfet_01v8)");
    }

    #[test]
    fn a_width_whose_ioff_rises_is_listed_with_its_lengths() {
        let mut devices = made_devices();
        let tables = &mut devices.types[0].widths[1];
        tables.lengths.push(0.156);
        for (off, value) in tables.ioff.iter_mut().zip([1.232e-13, 1.245e-13, 1.24e-13]) {
            off.drain = value;
        }
        tables.ioff.push(OffCurrent { drain: 1.25e-13, gate: 0.0, source: -1.2e-13, body: -0.05e-13 });
        assert_eq!(non_monotonic(&devices), vec![("nfet_01v8".to_string(), 0.52, vec![0.152, 0.156])]);

        // a pfet drain current is negative, and its magnitude is what counts
        let mut pfet = made_devices();
        for off in &mut pfet.types[0].widths[0].ioff {
            off.drain = -off.drain;
        }
        assert!(non_monotonic(&pfet).is_empty());
    }

    #[test]
    fn inconsistent_tables_fail_the_check() {
        made_devices().check().unwrap();
        let mut short = made_devices();
        short.types[0].widths[1].ivt.pop();
        let message = short.check().unwrap_err().to_string();
        assert_eq!(message, "nfet_01v8 at W 0.52 um holds 2 Ivt entries for 3 lengths");
        let mut ragged = made_devices();
        ragged.types[0].widths[2].stack[1].push(0.1);
        assert!(ragged.check().is_err());
        let mut unordered = made_devices();
        unordered.types[0].widths.swap(0, 1);
        assert!(unordered.check().is_err());
        let mut infinite = made_devices();
        infinite.types[0].widths[0].ioff[1].body = f64::INFINITY;
        assert!(infinite.check().is_err());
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

        // tables of an older vubias, which did not record their settings
        let mut result = serde_json::to_value(made_devices()).unwrap();
        result.as_object_mut().unwrap().remove("settings");
        let stamped = serde_json::json!({ "inputs": {}, "result": result });
        std::fs::write(project.devices_path(), stamped.to_string()).unwrap();
        let message = format!("{:#}", load(&project).unwrap_err());
        assert!(message.contains("build/devices.json cannot be read") && message.contains("`settings`"), "{message}");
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
            _folder: tempfile::TempDir,
        }

        impl Fixture {
            fn bench(&self) -> Bench<'_> {
                Bench::new(&self.kit, &self.project.config.devices, self.project.config.spice.gmin)
            }

            fn runner(&self) -> Runner {
                Runner::new(&self.project.build(), 2).unwrap()
            }

            fn finger(&self, model: &str, w: f64) -> Finger {
                fingers(&self.project)
                    .unwrap()
                    .into_iter()
                    .find(|finger| finger.model == model && finger.w == w)
                    .unwrap()
            }

            fn lengths(&self, finger: &Finger) -> Vec<f64> {
                let step = self.project.config.devices.step_nm;
                kit::legal_lengths(&self.kit.bins, &finger.model, finger.drawn_l, finger.w, step).unwrap()
            }

            fn run(&self, job: &Job) -> Measures {
                self.runner().run(std::slice::from_ref(job), &job.name, &Tally::default()).unwrap().remove(0)
            }
        }

        fn fixture() -> Fixture {
            let (folder, project) = testing::project(&[CELL]);
            let kit = kit::run(&project).unwrap();
            Fixture { project, kit, _folder: folder }
        }

        #[test]
        fn fingers_take_the_first_extracted_geometry_of_each_width() {
            let fixture = fixture();
            let found = fingers(&fixture.project).unwrap();
            let widths: Vec<(&str, f64, f64)> =
                found.iter().map(|finger| (finger.model.as_str(), finger.w, finger.drawn_l)).collect();
            assert_eq!(widths, vec![("nfet_01v8", 0.65, 0.15), ("pfet_01v8_hvt", 1.0, 0.15)]);
            let junction = &found[0].junction;
            assert_eq!((junction.instance.as_str(), junction.ad, junction.as_), ("X0", 0.09588, 0.091));
            assert_eq!((junction.pd, junction.ps), (0.945, 0.93));
        }

        #[test]
        fn deck_file_names_stay_short_at_fine_steps() {
            let mut fixture = fixture();
            for step_nm in [0.7, 0.5] {
                fixture.project.config.devices.step_nm = step_nm;
                let bench = fixture.bench();
                let mut longest = 0;
                for finger in fingers(&fixture.project).unwrap() {
                    let lengths = fixture.lengths(&finger);
                    let jobs = [
                        bench.r_job(&finger, &lengths, bench.r_step()).unwrap(),
                        bench.vt_job(&finger, &lengths).unwrap(),
                        bench.cg_job(&finger, &lengths).unwrap(),
                        bench.ioff_job(&finger, &lengths).unwrap(),
                        bench.stack_job(&finger, &lengths).unwrap(),
                    ];
                    for job in jobs {
                        longest = longest.max(job.name.len());
                        let stem = crate::spice::runner::file_name(&job.name);
                        assert!(format!("{stem}-retry.log").len() <= 255, "{stem}");
                    }
                }
                assert!(longest > 255, "{step_nm} nm gives names of {longest} bytes at most");
            }
        }

        #[test]
        fn a_device_type_outside_the_kit_bins_fails_and_writes_nothing() {
            let fixture = fixture();
            let mut project = testing::project(&[CELL]);
            project.1.config.kit.devices.push("nokit_fet".to_string());
            std::fs::create_dir_all(project.1.build()).unwrap();
            std::fs::copy(fixture.project.kit_path(), project.1.kit_path()).unwrap();
            let runner = Runner::new(&project.1.build(), 1).unwrap();
            let message = format!("{:#}", run(&project.1, &fixture.kit, &runner).unwrap_err());
            assert_eq!(message, "nokit_fet is not a device type of the kit's model bins (nfet_01v8, pfet_01v8_hvt)");
            assert!(!project.1.devices_path().exists());
        }

        #[test]
        fn a_run_reads_back_and_a_changed_setting_is_refused() {
            let fixture = fixture();
            let runner = fixture.runner();
            let devices = run(&fixture.project, &fixture.kit, &runner).unwrap();
            assert_eq!(load(&fixture.project).unwrap(), devices);
            let models: Vec<(&str, Vec<f64>)> = devices
                .types
                .iter()
                .map(|device| (device.model.as_str(), device.widths.iter().map(|tables| tables.w).collect()))
                .collect();
            assert_eq!(models, vec![("nfet_01v8", vec![0.65]), ("pfet_01v8_hvt", vec![1.0])]);
            let record = crate::cost::read_all(&fixture.project).unwrap();
            let record = record.iter().find(|record| record.stage == "devices").unwrap();
            assert_eq!((record.ngspice.decks, record.ngspice.copies), (12, 2 * (4 * 15 + 15 * 15) + 2));

            let mut changed = testing::project(&[CELL]);
            std::fs::create_dir_all(changed.1.build()).unwrap();
            std::fs::copy(fixture.project.kit_path(), changed.1.kit_path()).unwrap();
            std::fs::copy(fixture.project.devices_path(), changed.1.devices_path()).unwrap();
            load(&changed.1).unwrap();
            changed.1.config.devices.r_load_ff = 10.0;
            let message = format!("{:#}", load(&changed.1).unwrap_err());
            assert!(message.contains("devices.r_load_ff = 20.0 where the configuration now gives 10.0"), "{message}");
            changed.1.config.devices.r_load_ff = 20.0;
            changed.1.config.spice.gmin = 1e-15;
            let message = format!("{:#}", load(&changed.1).unwrap_err());
            assert!(message.contains("spice.gmin") && message.ends_with("run `vubias devices`"), "{message}");
        }

        #[test]
        fn r_equals_its_single_copy_deck_at_a_tenth_of_the_step() {
            let fixture = fixture();
            let bench = fixture.bench();
            for (model, w) in [("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0)] {
                let finger = fixture.finger(model, w);
                let lengths = fixture.lengths(&finger);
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
            let spaced = statement.replace('=', " = ");
            let words: Vec<&str> = spaced.split_whitespace().collect();
            let position = words.windows(2).position(|pair| pair[0] == key && pair[1] == "=").unwrap();
            let text = words[position + 2].trim_start_matches('{');
            let text = text.split('/').next().unwrap();
            text.parse().unwrap()
        }

        /// the .model statement of a device type's bin in the kit's model file, continuation lines joined;
        /// the bins are named by the model of the M line in the type's subcircuit
        fn model_statement(kit: &Kit, model: &str, index: u32) -> String {
            let path = kit.pdk_root.join("sky130A/libs.tech/combined/continuous/models_fet.spice");
            let text = std::fs::read_to_string(path).unwrap();
            let subcircuit = format!("{MODEL_PREFIX}{model}");
            let mut lines = text.lines().skip_while(|line| {
                let words: Vec<&str> = line.split_whitespace().take(2).collect();
                words != [".subckt", subcircuit.as_str()]
            });
            let instance = lines.find(|line| line.starts_with('M')).unwrap();
            let name = format!("{}.{index}", instance.split_whitespace().nth(5).unwrap());
            let mut lines = text.lines().skip_while(|line| line.split_whitespace().nth(1) != Some(name.as_str()));
            let mut statement = lines.next().unwrap().to_string();
            for line in
                lines.take_while(|line| line.starts_with('+') || line.trim().is_empty() || line.starts_with('*'))
            {
                if let Some(more) = line.strip_prefix('+') {
                    statement.push(' ');
                    statement.push_str(more);
                }
            }
            statement
        }

        // the swing from the off level starts in depletion, where the gate capacitance is below Cox, and
        // dlc shortens the capacitance length, so Cg comes out near three quarters of the hand figure
        #[test]
        fn cg_agrees_with_the_oxide_and_overlap_capacitance() {
            let fixture = fixture();
            let bench = fixture.bench();
            for (model, w) in [("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0)] {
                let finger = fixture.finger(model, w);
                let lengths = fixture.lengths(&finger);
                let job = bench.cg_job(&finger, &lengths).unwrap();
                let cg = bench.cg_read(&finger, &job.name, lengths.len(), &fixture.run(&job)).unwrap();
                let bin = kit::bin_of(&fixture.kit.bins, model, lengths[0], w).unwrap();
                let statement = model_statement(&fixture.kit, model, bin.index);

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

        /// a hand deck of one device biased off, each terminal's current printed
        fn off_deck(fixture: &Fixture, finger: &Finger, l: f64) -> Job {
            let vdd = fixture.kit.header.nom_voltage;
            let (drain, gate, source, body) = match finger.polarity {
                Polarity::N => (vdd, 0.0, 0.0, 0.0),
                Polarity::P => (0.0, vdd, vdd, vdd),
            };
            let junction = &finger.junction;
            let deck = format!(
                "* vubias single off device\n{}\n.temp 25\n.option gmin=1e-18\n\n\
                 X1 d g s b sky130_fd_pr__{} w={} l={l} ad={} as={} pd={} ps={}\n\
                 Vd d 0 {drain}\nVg g 0 {gate}\nVs s 0 {source}\nVb b 0 {body}\n\
                 .control\nop\nprint -i(vd) -i(vg) -i(vs) -i(vb)\nlet id = -i(vd)\nlet ig = -i(vg)\n\
                 let is = -i(vs)\nlet ib = -i(vb)\nprint id ig is ib\necho \"vubias_gmin = $gmin\"\necho vubias-done\n.endc\n.end\n",
                fixture.kit.spice_lines.join("\n"),
                finger.model,
                finger.w,
                junction.ad,
                junction.as_,
                junction.pd,
                junction.ps
            );
            let measures = ["id", "ig", "is", "ib"].map(String::from).to_vec();
            Job {
                name: format!("single_off_{}_{l}", finger.model),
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
                let finger = fixture.finger(model, w);
                let lengths = fixture.lengths(&finger);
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
            let cases: [(&str, Box<dyn Fn(&Bench, &Finger, &[f64]) -> Job>, Scale); 5] = [
                ("r", Box::new(move |bench, finger, lengths| bench.r_job(finger, lengths, step).unwrap()), Scale::Own),
                ("vt", Box::new(|bench, finger, lengths| bench.vt_job(finger, lengths).unwrap()), Scale::Own),
                ("cg", Box::new(|bench, finger, lengths| bench.cg_job(finger, lengths).unwrap()), Scale::Own),
                ("ioff", Box::new(|bench, finger, lengths| bench.ioff_job(finger, lengths).unwrap()), Scale::Terminals),
                ("stack", Box::new(|bench, finger, lengths| bench.stack_job(finger, lengths).unwrap()), Scale::Own),
            ];
            for (deck, job, scale) in cases {
                let (share, at) = gmin_moves(&fixture, job, scale);
                assert!(share <= GMIN_MOVE, "{deck} deck: {at}");
            }

            // the junction deck holds every width of a type at once
            let runner = fixture.runner();
            let settings = &fixture.project.config.devices;
            for model in ["nfet_01v8", "pfet_01v8_hvt"] {
                let all = fingers(&fixture.project).unwrap();
                let of_type: Vec<&Finger> = all.iter().filter(|finger| finger.model == model).collect();
                let (share, at) = gmin_move(
                    &runner,
                    fixture.project.config.spice.gmin,
                    |gmin| Bench::new(&fixture.kit, settings, gmin).cj_job(&of_type).unwrap(),
                    |name, measures| measures[name].abs(),
                );
                assert!(share <= GMIN_MOVE, "cj deck: {at}");
            }
        }

        #[test]
        fn ioff_equals_a_single_copy_deck() {
            let fixture = fixture();
            let bench = fixture.bench();
            for (model, w) in [("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0)] {
                let finger = fixture.finger(model, w);
                let lengths = fixture.lengths(&finger);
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
            for (model, w) in [("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0)] {
                let finger = fixture.finger(model, w);
                let lengths = fixture.lengths(&finger);
                let job = bench.stack_job(&finger, &lengths).unwrap();
                let stack = bench.stack_read(&finger, &job.name, lengths.len(), &fixture.run(&job)).unwrap();
                let (upper, lower) = (2, 11);

                // the two devices on their own, read at the same source, and the upper one alone
                let device = |name: &str, nodes: &str, l: f64| {
                    let j = &finger.junction;
                    format!(
                        "{name} {nodes} sky130_fd_pr__{} w={} l={l} ad={} as={} pd={} ps={}",
                        finger.model, finger.w, j.ad, j.as_, j.pd, j.ps
                    )
                };
                // ground at the body's rail, gates and bodies on it
                let (lines, high, low, stack_read, alone_read) = match finger.polarity {
                    Polarity::N => (
                        [
                            device("Xu", "t 0 m 0", lengths[upper]),
                            device("Xl", "m 0 z 0", lengths[lower]),
                            device("Xa", "ta 0 za 0", lengths[upper]),
                        ],
                        vdd,
                        0.0,
                        "-i(vz)",
                        "-i(vza)",
                    ),
                    Polarity::P => (
                        [
                            device("Xu", "m 0 t 0", lengths[upper]),
                            device("Xl", "z 0 m 0", lengths[lower]),
                            device("Xa", "za 0 ta 0", lengths[upper]),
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
                    name: format!("single_stack_{model}"),
                    deck: deck.clone(),
                    retry: deck,
                    measures,
                    copies: 1,
                    gmin: 1e-18,
                };
                let measured = fixture.run(&single);
                let hand = measured["stack"] / measured["alone"];
                let table = stack[upper][lower];
                eprintln!(
                    "{model} W {w} um, {} over {} um: S {table}, single deck {hand}",
                    lengths[upper], lengths[lower]
                );
                assert!((table - hand).abs() <= 1e-3 * hand, "{model}: {table} against {hand}");
                assert!(table > 0.0 && table < 1.0, "{table}");
            }
        }

        /// Ivt rises from the drawn length to the last legal length while Ion falls
        fn reverse_short_channel(tables: &WidthTables) -> Result<()> {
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
            let finger = fixture.finger("nfet_01v8", 0.65);
            let lengths = fixture.lengths(&finger);
            let job = bench.vt_job(&finger, &lengths).unwrap();
            let (ivt, ion) = bench.vt_read(&finger, &job.name, lengths.len(), &fixture.run(&job)).unwrap();
            let count = lengths.len();
            let flat = |value: f64| vec![value; count];
            let off = vec![OffCurrent { drain: 1e-13, gate: 0.0, source: -1e-13, body: 0.0 }; count];
            let tables = WidthTables::new(
                &finger,
                lengths.clone(),
                (0..count).map(|index| 4000.0 + index as f64).collect(),
                (ivt, ion),
                flat(1e-15),
                1e-15,
                off,
                vec![flat(0.1); count],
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
            let finger = fixture.finger("nfet_01v8", 0.65);
            let lengths = fixture.lengths(&finger);
            let job = bench.ioff_job(&finger, &lengths).unwrap();
            let ioff = bench.ioff_read(&finger, &job.name, lengths.len(), &fixture.run(&job)).unwrap();
            let leaks: Vec<f64> = ioff.iter().map(OffCurrent::leak).collect();
            let mut tables = super::made(0.65, 1.0);
            tables.lengths = lengths.clone();
            tables.ioff = ioff;
            let devices = Devices {
                types: vec![DeviceType { model: "nfet_01v8".into(), polarity: Polarity::N, widths: vec![tables] }],
                ..super::made_devices()
            };
            let found = non_monotonic(&devices);
            eprintln!("Ioff {leaks:?}\nrises {found:?}");

            // ngspice 45 on the tt models gave 113.4, 114.4 and 114.8 fA over the first three lengths, then
            // a fall to 90.0 fA at 0.178 um
            assert_eq!(found, vec![("nfet_01v8".to_string(), 0.65, vec![0.152, 0.154])]);
        }
    }
}
