use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cost::{self, Clock};
use crate::liberty::table::{DelayTables, Table, TableKind};
use crate::liberty::{parser, Group, Item, Value};
use crate::plumbing::{Input, Project};
use crate::spice::netlist::{Device, Legal, MODEL_PREFIX};
use crate::spice::runner::Cost;

/// one model bin of a device type; lengths and widths in um
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Bin {
    pub device: String,
    pub index: u32,
    pub lmin: f64,
    pub lmax: f64,
    pub wmin: f64,
    pub wmax: f64,
}

/// library-level values the decks and the writer need, plus the items copied into every written library
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Header {
    pub library: String,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub thresholds: Thresholds,
    pub slew_derate_from_library: f64,
    /// volts by voltage_map name
    pub voltages: BTreeMap<String, f64>,
    /// normalized driver waveform: slews (ns), normalized voltages, times (ns)
    pub driver_waveform: Table,
    pub items: Vec<Item>,
}

/// measure levels of the library, in percent of the supply
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
}

impl Thresholds {
    pub fn input(&self, rising: bool) -> f64 {
        if rising {
            self.input_rise
        } else {
            self.input_fall
        }
    }

    pub fn output(&self, rising: bool) -> f64 {
        if rising {
            self.output_rise
        } else {
            self.output_fall
        }
    }

    /// the two slew levels in the order the edge crosses them
    pub fn slew(&self, rising: bool) -> (f64, f64) {
        if rising {
            (self.slew_lower_rise, self.slew_upper_rise)
        } else {
            (self.slew_upper_fall, self.slew_lower_fall)
        }
    }
}

/// the pg_type values a cell of this library may carry
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum PgType {
    PrimaryPower,
    PrimaryGround,
    Nwell,
    Pwell,
}

impl PgType {
    pub fn parse(text: &str) -> Result<PgType> {
        Ok(match text {
            "primary_power" => PgType::PrimaryPower,
            "primary_ground" => PgType::PrimaryGround,
            "nwell" => PgType::Nwell,
            "pwell" => PgType::Pwell,
            other => bail!("pg_type {other} is not read"),
        })
    }

    pub fn liberty(self) -> &'static str {
        match self {
            PgType::PrimaryPower => "primary_power",
            PgType::PrimaryGround => "primary_ground",
            PgType::Nwell => "nwell",
            PgType::Pwell => "pwell",
        }
    }

    /// power and n-well sit at the supply, ground and p-well at 0 V
    pub fn at_supply(self) -> bool {
        matches!(self, PgType::PrimaryPower | PgType::Nwell)
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PgPin {
    pub name: String,
    pub pg_type: PgType,
    pub voltage_name: String,
    pub related_bias_pin: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KitPin {
    pub name: String,
    pub direction: String,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub function: Option<String>,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
}

/// one timing group of an output pin; tables in ns
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KitTiming {
    pub pin: String,
    pub related_pin: String,
    pub timing_sense: String,
    pub when: Option<String>,
    #[serde(flatten)]
    pub tables: DelayTables<Option<Table>>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KitCell {
    pub name: String,
    pub area: f64,
    pub footprint: Option<String>,
    /// the kit's input slews (ns) and loads (pF) of this cell's delay tables
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<KitPin>,
    /// (when, nW)
    pub leakage: Vec<(String, f64)>,
    pub cell_leakage_power: Option<f64>,
    pub timing: Vec<KitTiming>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Kit {
    pub pdk_root: PathBuf,
    /// .param lines and absolute .include lines of the tt section
    pub spice_lines: Vec<String>,
    pub bins: Vec<Bin>,
    pub header: Header,
    pub cells: BTreeMap<String, KitCell>,
}

impl Kit {
    pub fn cell(&self, cell: &str) -> Result<&KitCell> {
        self.cells.get(cell).with_context(|| format!("{cell} is not in build/kit.json; run `vubias kit`"))
    }

    /// the legal biases of a finger on a grid of `step_nm`, from the model bin of its drawn length and width
    pub fn legal(&self, device: &Device, step_nm: f64) -> Result<Legal> {
        let model = device.model.strip_prefix(MODEL_PREFIX).unwrap_or(&device.model);
        let lengths = legal_lengths(&self.bins, model, device.l, device.w, step_nm)?;
        if lengths.is_empty() {
            bail!("the model bin of {model} at l = {} um, w = {} um holds no length on the grid", device.l, device.w);
        }
        Ok(Legal { step_nm, steps: (lengths.len() - 1) as u32 })
    }
}

/// the pg_pin of one type, which a cell must have exactly once
pub fn only_pg_pin(pins: &[PgPin], pg_type: PgType) -> Result<&PgPin> {
    let found: Vec<&PgPin> = pins.iter().filter(|pin| pin.pg_type == pg_type).collect();
    match found.as_slice() {
        [pin] => Ok(pin),
        _ => bail!("{} pg_pins of pg_type {}, where one is needed", found.len(), pg_type.liberty()),
    }
}

/// the kit files the kit stage reads, under PDK_ROOT as it is set now
pub(crate) fn kit_files(project: &Project) -> [PathBuf; 3] {
    let config = &project.config.kit;
    let kit = project.pdk_root_setting().join(&config.pdk);
    let combined = kit.join("libs.tech/combined");
    [
        combined.join("sky130.lib.spice"),
        combined.join("continuous/models_fet.spice"),
        kit.join("libs.ref").join(&config.library).join("lib").join(&config.liberty),
    ]
}

/// the configuration's kit section and PDK_ROOT come first, so that a message names them before a file;
/// the model files are walked from a .lib call of the corner's section, which reaches the same files as the
/// copied lines, because reading the section here would fail on a missing kit before the setting is named
fn inputs(project: &Project) -> Vec<Input> {
    let files = kit_files(project);
    let section = format!(".lib \"{}\" {}", files[0].display(), project.config.kit.corner);
    let mut inputs = vec![Input::Config("kit"), Input::PdkRoot];
    inputs.extend(files.into_iter().map(Input::File));
    inputs.push(Input::Models(vec![section]));
    inputs
}

pub fn run(project: &Project) -> Result<Kit> {
    let clock = Clock::start();
    project.pdk_root()?;
    let stamp = project.stamp(&inputs(project))?;
    let kit = read(project)?;
    project.write_result(&project.kit_path(), stamp, &kit)?;
    cost::record(project, "kit", None, clock, 1, Cost::default())?;
    Ok(kit)
}

/// build/kit.json, which must have been made for the configuration's kit and cells and the present PDK_ROOT
pub fn load(project: &Project) -> Result<Kit> {
    let kit: Kit = project.read_result(&project.kit_path(), &inputs(project), "vubias kit")?;
    for cell in &project.config.cells {
        kit.cell(cell)?;
    }
    Ok(kit)
}

/// bounds equal within this share of their size count as equal
const BOUND_EPSILON: f64 = 1e-9;

impl Bin {
    /// lmin <= l < lmax and wmin <= w < wmax, in um
    pub fn contains(&self, l: f64, w: f64) -> bool {
        let at_least = |value: f64, bound: f64| value >= bound - BOUND_EPSILON * bound.abs();
        let below = |value: f64, bound: f64| value < bound - BOUND_EPSILON * bound.abs();
        at_least(l, self.lmin) && below(l, self.lmax) && at_least(w, self.wmin) && below(w, self.wmax)
    }
}

/// the one bin of the device type that holds l and w (um)
pub fn bin_of<'a>(bins: &'a [Bin], device: &str, l: f64, w: f64) -> Result<&'a Bin> {
    if !bins.iter().any(|bin| bin.device == device) {
        bail!("no model bins of {device} were read");
    }
    let holding: Vec<&Bin> = bins.iter().filter(|bin| bin.device == device && bin.contains(l, w)).collect();
    match holding.as_slice() {
        [bin] => Ok(bin),
        [] => bail!("no {device} model bin holds l = {l} um, w = {w} um"),
        _ => {
            let indices: Vec<String> = holding.iter().map(|bin| bin.index.to_string()).collect();
            bail!("{device} model bins {} all hold l = {l} um, w = {w} um", indices.join(", "))
        }
    }
}

/// the drawn length and every whole grid step above it that stays in the drawn length's bin, in um,
/// rounded to the picometre so that a sum of steps cannot drift across lmax
pub fn legal_lengths(bins: &[Bin], device: &str, l: f64, w: f64, step_nm: f64) -> Result<Vec<f64>> {
    if !(step_nm.is_finite() && step_nm > 0.0) {
        bail!("length step {step_nm} nm must be positive");
    }
    let bin = bin_of(bins, device, l, w)?;
    let mut lengths = Vec::new();
    for steps in 0u32.. {
        let length = ((l + f64::from(steps) * step_nm * 1e-3) * 1e6).round() / 1e6;
        if !bin.contains(length, w) {
            break;
        }
        lengths.push(length);
    }
    Ok(lengths)
}

/// reads the tt section, the model bins and the kit Liberty for the configured cells
pub fn read(project: &Project) -> Result<Kit> {
    let pdk_root = project.pdk_root()?;
    let config = &project.config;
    let [section, models, path] = kit_files(project);
    let spice_lines = read_section(&section, &config.kit.corner)?;
    let bins = read_bins(&models, &config.kit.devices)?;

    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let library = parser::parse(&text).with_context(|| format!("parsing {}", path.display()))?;
    let header = read_header(&library).with_context(|| format!("library header of {}", path.display()))?;
    let conditions = library.text("default_operating_conditions").unwrap_or_default();
    if !conditions.starts_with(&format!("{}_", config.kit.corner)) {
        bail!(
            "{} holds operating conditions {conditions:?}, not those of corner {}",
            path.display(),
            config.kit.corner
        );
    }
    let cells = read_cells(&library, &config.cells).with_context(|| format!("reading {}", path.display()))?;
    for cell in cells.values() {
        check_supplies(cell, &header).with_context(|| format!("cell {} of {}", cell.name, path.display()))?;
    }

    Ok(Kit { pdk_root, spice_lines, bins, header, cells })
}

/// the .param lines and the .include lines, made absolute, of one .lib section
pub fn read_section(path: &Path, section: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let folder = path.parent().unwrap_or(Path::new("."));
    let mut lines = Vec::new();
    let mut inside = false;

    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words.first().map(|word| word.to_ascii_lowercase()).unwrap_or_default();
        if !inside {
            inside = keyword == ".lib" && words.len() == 2 && words[1].eq_ignore_ascii_case(section);
            continue;
        }
        match keyword.as_str() {
            "" => {}
            _ if keyword.starts_with('*') => {}
            ".endl" => {
                if words.len() > 1 && !words[1].eq_ignore_ascii_case(section) {
                    bail!("{}:{}: section {section} ends with {line}", path.display(), number + 1);
                }
                return Ok(lines);
            }
            ".param" => lines.push(line.to_string()),
            ".include" | ".inc" => {
                let name = line[words[0].len()..].trim();
                let name = name.trim_matches(|c| c == '"' || c == '\'');
                let file = folder.join(name);
                if name.is_empty() || !file.is_file() {
                    bail!("{}:{}: included file {} not found", path.display(), number + 1, file.display());
                }
                lines.push(format!(".include \"{}\"", file.display()));
            }
            _ => bail!("{}:{}: unexpected line in section {section}: {line}", path.display(), number + 1),
        }
    }

    if inside {
        bail!("{}: section {section} has no .endl", path.display());
    }
    bail!("{}: no .lib {section} section", path.display())
}

/// every .model bin inside the subcircuit of each device type
pub fn read_bins(path: &Path, devices: &[String]) -> Result<Vec<Bin>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading model file {}", path.display()))?;
    let mut bins = Vec::new();
    for device in devices {
        let found =
            device_bins(&text, device).with_context(|| format!("model bins of {device} in {}", path.display()))?;
        bins.extend(found);
    }
    Ok(bins)
}

fn device_bins(text: &str, device: &str) -> Result<Vec<Bin>> {
    let mut bins: Vec<Bin> = model_cards(text, device)?.into_iter().map(|(bin, _)| bin).collect();
    bins.sort_by_key(|bin| bin.index);
    if let Some(pair) = bins.windows(2).find(|pair| pair[0].index == pair[1].index) {
        bail!("two models of {device} have bin number {}", pair[0].index);
    }
    Ok(bins)
}

/// every .model statement in the subcircuit of a device type, continuation lines joined, with its bin
pub(crate) fn model_cards(text: &str, device: &str) -> Result<Vec<(Bin, String)>> {
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let suffix = format!("__{device}");
    let is_device = |name: &str| name == device || name.ends_with(&suffix);

    // the subcircuit body
    let starts: Vec<usize> = (0..lines.len())
        .filter(|index| {
            let words: Vec<&str> = lines[*index].split_whitespace().take(2).collect();
            words.len() == 2 && words[0].eq_ignore_ascii_case(".subckt") && is_device(words[1])
        })
        .collect();
    let start = match starts.as_slice() {
        [start] => *start,
        [] => bail!("no subcircuit of {device}"),
        _ => bail!("{} subcircuits of {device}", starts.len()),
    };
    let end = (start..lines.len())
        .find(|index| lines[*index].to_ascii_lowercase().starts_with(".ends"))
        .ok_or_else(|| anyhow!("the subcircuit of {device} has no .ends"))?;

    // .model statements with their continuation lines
    let mut cards = Vec::new();
    let mut index = start + 1;
    while index < end {
        let line = lines[index];
        index += 1;
        if !line.to_ascii_lowercase().starts_with(".model") {
            continue;
        }
        let mut statement = line.to_string();
        while index < end && (lines[index].starts_with('+') || lines[index].starts_with('*') || lines[index].is_empty())
        {
            if let Some(more) = lines[index].strip_prefix('+') {
                statement.push(' ');
                statement.push_str(more);
            }
            index += 1;
        }
        cards.push((model_bin(&statement, device)?, statement));
    }

    if cards.is_empty() {
        bail!("the subcircuit of {device} holds no .model");
    }
    Ok(cards)
}

/// the value of one parameter of a .model statement as written, its name in any case
pub(crate) fn model_value(statement: &str, key: &str) -> Option<String> {
    let spaced = statement.replace('=', " = ");
    let words: Vec<&str> = spaced.split_whitespace().collect();
    words
        .windows(3)
        .find(|window| window[0].eq_ignore_ascii_case(key) && window[1] == "=")
        .map(|window| window[2].to_string())
}

fn model_bin(statement: &str, device: &str) -> Result<Bin> {
    let name = statement.split_whitespace().nth(1).unwrap_or("");
    let index = name
        .rsplit_once('.')
        .and_then(|(_, index)| index.parse::<u32>().ok())
        .ok_or_else(|| anyhow!("model {name:?} has no bin number"))?;
    let parameter = |key: &str| -> Result<f64> {
        let text = model_value(statement, key).ok_or_else(|| anyhow!("model {name} has no {key}"))?;
        micrometres(&text).ok_or_else(|| anyhow!("{key} of model {name} is not a length: {text}"))
    };
    Ok(Bin {
        device: device.to_string(),
        index,
        lmin: parameter("lmin")?,
        lmax: parameter("lmax")?,
        wmin: parameter("wmin")?,
        wmax: parameter("wmax")?,
    })
}

/// a SPICE length in metres as um, shifting the decimal exponent so that 1.5e-7 gives exactly 0.15
fn micrometres(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let scales = [("meg", 6), ("t", 12), ("g", 9), ("k", 3), ("m", -3), ("u", -6), ("n", -9), ("p", -12), ("f", -15)];
    let (number, scale) = scales
        .iter()
        .find_map(|(suffix, scale)| lower.strip_suffix(suffix).map(|number| (number, *scale)))
        .unwrap_or((lower.as_str(), 0));
    let (mantissa, exponent) = match number.split_once('e') {
        Some((mantissa, exponent)) => (mantissa, exponent.parse::<i32>().ok()?),
        None => (number, 0),
    };
    if mantissa.is_empty() || !mantissa.chars().all(|c| c.is_ascii_digit() || "+-.".contains(c)) {
        return None;
    }
    format!("{mantissa}e{}", exponent + scale + 6).parse().ok().filter(|value: &f64| value.is_finite())
}

/// simple and complex attributes a written library copies, beside every default_* but the wire load ones
const COPIED_ATTRIBUTES: [&str; 24] = [
    "technology",
    "delay_model",
    "time_unit",
    "voltage_unit",
    "leakage_power_unit",
    "current_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
    "define",
    "voltage_map",
    "library_features",
    "in_place_swap_mode",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_voltage",
    "nom_temperature",
];

const COPIED_GROUPS: [&str; 4] =
    ["operating_conditions", "lu_table_template", "power_lut_template", "normalized_driver_waveform"];

fn copied(item: &Item) -> bool {
    match item {
        Item::Attribute { name, .. } | Item::Complex { name, .. } => {
            COPIED_ATTRIBUTES.contains(&name.as_str())
                || (name.starts_with("default_") && !name.starts_with("default_wire_load"))
        }
        Item::Group(group) => COPIED_GROUPS.contains(&group.kind.as_str()),
    }
}

pub fn read_header(library: &Group) -> Result<Header> {
    // the tables of the kit are read as ns, pF and nW
    let units = [("time_unit", "1ns"), ("voltage_unit", "1V"), ("leakage_power_unit", "1nW")];
    for (name, unit) in units {
        if library.text(name) != Some(unit) {
            bail!("{name} is {:?}, not {unit}", library.attr(name));
        }
    }
    let load_unit = library.complex("capacitive_load_unit");
    let picofarad = matches!(load_unit, Some([Value::Number(scale), unit]) if *scale == 1.0 && unit.text().is_some_and(|unit| unit.eq_ignore_ascii_case("pf")));
    if !picofarad {
        bail!("capacitive_load_unit is {load_unit:?}, not 1 pf");
    }

    let mut voltages = BTreeMap::new();
    for values in library.complexes("voltage_map") {
        match values {
            [name, volts] if name.text().is_some() && volts.number().is_some() => {
                voltages.insert(name.text().unwrap_or_default().to_string(), volts.number().unwrap_or_default());
            }
            _ => bail!("voltage_map{values:?} is not a name and a voltage"),
        }
    }
    if voltages.is_empty() {
        bail!("no voltage_map");
    }

    let waveforms: Vec<&Group> = library.groups("normalized_driver_waveform").collect();
    let [waveform] = waveforms.as_slice() else {
        bail!("{} normalized_driver_waveform groups where one is read", waveforms.len());
    };
    let driver_waveform = table_of(library, waveform, ["input_net_transition", "normalized_voltage"])?;

    Ok(Header {
        library: library.name().to_string(),
        nom_voltage: library.number("nom_voltage")?,
        nom_temperature: library.number("nom_temperature")?,
        thresholds: Thresholds {
            input_rise: library.number("input_threshold_pct_rise")?,
            input_fall: library.number("input_threshold_pct_fall")?,
            output_rise: library.number("output_threshold_pct_rise")?,
            output_fall: library.number("output_threshold_pct_fall")?,
            slew_lower_rise: library.number("slew_lower_threshold_pct_rise")?,
            slew_upper_rise: library.number("slew_upper_threshold_pct_rise")?,
            slew_lower_fall: library.number("slew_lower_threshold_pct_fall")?,
            slew_upper_fall: library.number("slew_upper_threshold_pct_fall")?,
        },
        slew_derate_from_library: library.number("slew_derate_from_library")?,
        voltages,
        driver_waveform,
        items: library.items.iter().filter(|item| copied(item)).cloned().collect(),
    })
}

/// a lookup table with its indices taken from the table or else from its template
fn table_of(library: &Group, table: &Group, variables: [&str; 2]) -> Result<Table> {
    let name = table.name();
    let template = library
        .group("lu_table_template", name)
        .ok_or_else(|| anyhow!("{} names no lu_table_template of the library", table.label()))?;
    let found = [template.text("variable_1"), template.text("variable_2")];
    if found != variables.map(Some) {
        bail!("template {name} has variables {found:?} where {variables:?} is read");
    }
    let index = |key: &str| match table.complex(key) {
        Some(_) => table.list(key),
        None => template.list(key),
    };
    let read = Table { index_1: index("index_1")?, index_2: index("index_2")?, values: table.rows("values")? };
    read.check().with_context(|| table.label())?;
    Ok(read)
}

fn required<'a>(group: &'a Group, name: &str) -> Result<&'a str> {
    group.text(name).ok_or_else(|| anyhow!("{} has no {name}", group.label()))
}

/// the named cells of the kit Liberty
pub fn read_cells(library: &Group, names: &[String]) -> Result<BTreeMap<String, KitCell>> {
    let mut cells = BTreeMap::new();
    for name in names {
        let cell =
            library.group("cell", name).ok_or_else(|| anyhow!("cell {name} is not in library {}", library.name()))?;
        cells.insert(name.clone(), read_cell(library, cell).with_context(|| format!("cell {name}"))?);
    }
    Ok(cells)
}

fn read_cell(library: &Group, cell: &Group) -> Result<KitCell> {
    for kind in ["bus", "bundle"] {
        if cell.groups(kind).next().is_some() {
            bail!("{kind} pins are not read");
        }
    }

    let mut pg_pins = Vec::new();
    for pin in cell.groups("pg_pin") {
        pg_pins.push(PgPin {
            name: pin.name().to_string(),
            pg_type: PgType::parse(required(pin, "pg_type")?).with_context(|| pin.label())?,
            voltage_name: required(pin, "voltage_name")?.to_string(),
            related_bias_pin: pin.text("related_bias_pin").map(String::from),
        });
    }

    let mut pins = Vec::new();
    let mut timing = Vec::new();
    for pin in cell.groups("pin") {
        let direction = required(pin, "direction")?.to_string();
        if direction == "output" || direction == "inout" {
            for arc in pin.groups("timing") {
                let mut tables = DelayTables::from_fn(|_| None);
                for kind in TableKind::ALL {
                    if let Some(table) = arc.groups(kind.name()).next() {
                        let variables = ["input_net_transition", "total_output_net_capacitance"];
                        *tables.get_mut(kind) = Some(table_of(library, table, variables)?);
                    }
                }
                timing.push(KitTiming {
                    pin: pin.name().to_string(),
                    related_pin: required(arc, "related_pin")?.to_string(),
                    timing_sense: required(arc, "timing_sense")?.to_string(),
                    when: arc.text("when").map(String::from),
                    tables,
                });
            }
        }
        pins.push(KitPin {
            name: pin.name().to_string(),
            direction,
            capacitance: pin.number_opt("capacitance")?,
            rise_capacitance: pin.number_opt("rise_capacitance")?,
            fall_capacitance: pin.number_opt("fall_capacitance")?,
            max_transition: pin.number_opt("max_transition")?,
            max_capacitance: pin.number_opt("max_capacitance")?,
            function: pin.text("function").map(String::from),
            related_power_pin: pin.text("related_power_pin").map(String::from),
            related_ground_pin: pin.text("related_ground_pin").map(String::from),
        });
    }

    let mut leakage = Vec::new();
    for group in cell.groups("leakage_power") {
        leakage.push((required(group, "when")?.to_string(), group.number("value")?));
    }

    // one index pair for the whole cell
    let first =
        timing.iter().find_map(|arc| arc.tables.cell_rise.as_ref()).ok_or_else(|| anyhow!("no cell_rise table"))?;
    let (index_1, index_2) = (first.index_1.clone(), first.index_2.clone());
    for arc in &timing {
        for (kind, table) in arc.tables.iter() {
            if table.as_ref().is_some_and(|table| table.index_1 != index_1 || table.index_2 != index_2) {
                bail!(
                    "{} of pin {} from {} has other indices than the first cell_rise",
                    kind.name(),
                    arc.pin,
                    arc.related_pin
                );
            }
        }
    }

    Ok(KitCell {
        name: cell.name().to_string(),
        area: cell.number("area")?,
        footprint: cell.text("cell_footprint").map(String::from),
        index_1,
        index_2,
        pg_pins,
        pins,
        leakage,
        cell_leakage_power: cell.number_opt("cell_leakage_power")?,
        timing,
    })
}

/// every pg_pin's voltage_map must give the rail its pg_type puts it on, because the decks tie it there
fn check_supplies(cell: &KitCell, header: &Header) -> Result<()> {
    only_pg_pin(&cell.pg_pins, PgType::PrimaryPower)?;
    only_pg_pin(&cell.pg_pins, PgType::PrimaryGround)?;
    for pin in &cell.pg_pins {
        let volts = header.voltages.get(&pin.voltage_name).with_context(|| {
            format!("pg_pin {} names voltage {}, which no voltage_map gives", pin.name, pin.voltage_name)
        })?;
        let rail = if pin.pg_type.at_supply() { header.nom_voltage } else { 0.0 };
        if *volts != rail {
            bail!("pg_pin {} ({}) is at {volts} V, not at {rail} V", pin.name, pin.pg_type.liberty());
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use std::sync::OnceLock;

    use super::*;

    fn pdk_root() -> PathBuf {
        PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder"))
    }

    fn models() -> PathBuf {
        pdk_root().join("sky130A/libs.tech/combined/continuous/models_fet.spice")
    }

    fn kit_library() -> &'static Group {
        static LIBRARY: OnceLock<Group> = OnceLock::new();
        LIBRARY.get_or_init(|| {
            let path = pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
            parser::parse(&std::fs::read_to_string(path).unwrap()).unwrap()
        })
    }

    fn devices() -> Vec<String> {
        vec!["nfet_01v8".to_string(), "pfet_01v8_hvt".to_string()]
    }

    #[test]
    fn lengths_become_micrometres_exactly() {
        assert_eq!(micrometres("1.5E-7"), Some(0.15));
        assert_eq!(micrometres("2.02E-5"), Some(20.2));
        assert_eq!(micrometres("0.18u"), Some(0.18));
        assert_eq!(micrometres("1.01e-3"), Some(1010.0));
        assert_eq!(micrometres("1meg"), Some(1e12));
        assert_eq!(micrometres("{l}"), None);
        assert_eq!(micrometres("1mil"), None);
    }

    #[test]
    fn bins_of_the_kit() {
        let bins = read_bins(&models(), &devices()).unwrap();
        for device in devices() {
            let count = bins.iter().filter(|bin| bin.device == device).count();
            eprintln!("{device}: {count} bins");
            assert!(count > 0);
        }

        // the bin of 0.15 um to 0.18 um at 1 um width
        let bin = bin_of(&bins, "nfet_01v8", 0.15, 1.0).unwrap();
        eprintln!("{bin:?}");
        assert_eq!((bin.lmin, bin.lmax), (0.15, 0.18));
        assert!(bin.contains(0.1799, 1.0));
        assert!(bin.contains(0.18 * (1.0 - 1e-6), 1.0));
        assert!(!bin.contains(0.18, 1.0));
        assert!(!bin.contains(0.18 * (1.0 - 1e-12), 1.0));
        assert!(bin.contains(0.15 * (1.0 - 1e-12), 1.0));
        assert!(!bin.contains(0.15 * (1.0 - 1e-6), 1.0));

        let next = bin_of(&bins, "nfet_01v8", 0.15 + 0.03, 1.0).unwrap();
        assert_eq!((next.lmin, next.lmax), (0.18, 0.25));
        assert!(bin_of(&bins, "pfet_01v8_hvt", 0.15, 1.0).is_ok());
    }

    #[test]
    fn legal_lengths_stop_below_lmax() {
        let bins = read_bins(&models(), &devices()).unwrap();
        let lengths = legal_lengths(&bins, "nfet_01v8", 0.15, 0.65, 2.0).unwrap();
        assert_eq!(lengths.len(), 15);
        assert_eq!((lengths[0], lengths[1], lengths[14]), (0.15, 0.152, 0.178));

        // a step that lands exactly on lmax leaves it out, one just short of it keeps the last length
        assert_eq!(legal_lengths(&bins, "nfet_01v8", 0.15, 0.65, 10.0).unwrap(), vec![0.15, 0.16, 0.17]);
        assert_eq!(legal_lengths(&bins, "nfet_01v8", 0.15, 0.65, 14.999).unwrap().len(), 3);
        assert_eq!(legal_lengths(&bins, "nfet_01v8", 0.15, 0.65, 15.0).unwrap(), vec![0.15, 0.165]);

        assert!(legal_lengths(&bins, "nokit_fet", 0.15, 0.65, 2.0).is_err());
        assert!(legal_lengths(&bins, "nfet_01v8", 0.15, 0.65, 0.0).is_err());
        assert!(legal_lengths(&bins, "nfet_01v8", 0.15, 0.65, f64::NAN).is_err());
    }

    #[test]
    fn a_size_outside_every_bin_or_in_two_fails() {
        let bins = read_bins(&models(), &devices()).unwrap();
        let error = bin_of(&bins, "nfet_01v8", 0.15, 5000.0).unwrap_err().to_string();
        assert!(error.contains("no nfet_01v8 model bin"), "{error}");
        assert!(bin_of(&bins, "nfet_01v8", 0.1, 1.0).is_err());
        assert!(bin_of(&bins, "pfet_01v8", 0.15, 1.0).unwrap_err().to_string().contains("no model bins of pfet_01v8"));

        let mut overlapping = bins.clone();
        let mut copy = bin_of(&bins, "nfet_01v8", 0.15, 1.0).unwrap().clone();
        copy.index = 99;
        copy.lmax = 0.2;
        overlapping.push(copy);
        let error = bin_of(&overlapping, "nfet_01v8", 0.17, 1.0).unwrap_err().to_string();
        assert!(error.contains("99"), "{error}");
    }

    #[test]
    fn missing_model_file_and_device() {
        let error = read_bins(Path::new("/nonexistent/models_fet.spice"), &devices()).unwrap_err();
        assert!(format!("{error:#}").contains("/nonexistent/models_fet.spice"), "{error:#}");
        let error = read_bins(&models(), &["nokit_fet".to_string()]).unwrap_err();
        assert!(format!("{error:#}").contains("no subcircuit of nokit_fet"), "{error:#}");
    }

    #[test]
    fn unknown_kit_fails() {
        let (_folder, mut project) = crate::plumbing::testing::project(&["sky130_fd_sc_hd__nand2_1"]);
        project.config.kit.pdk = "nokit".to_string();
        let error = format!("{:#}", read(&project).unwrap_err());
        assert!(error.contains("nokit"), "{error}");
        assert!(run(&project).is_err());
        assert!(!project.kit_path().exists());
    }

    #[test]
    fn a_reading_for_another_kit_or_pdk_root_is_refused() {
        let (folder, mut project) = crate::plumbing::testing::project(&["sky130_fd_sc_hd__nand2_1"]);
        run(&project).unwrap();
        load(&project).unwrap();

        for (key, value) in [("corner", "ss"), ("pdk", "nokit"), ("library", "sky130_fd_sc_hdll")] {
            let mut other = project.config.clone();
            match key {
                "corner" => other.kit.corner = value.to_string(),
                "pdk" => other.kit.pdk = value.to_string(),
                _ => other.kit.library = value.to_string(),
            }
            let changed = Project::new(folder.path(), other, project.pdk_root().ok()).unwrap();
            if key == "corner" {
                let error = format!("{:#}", read(&changed).unwrap_err());
                assert!(error.contains("operating conditions \"tt_025C_1v80\", not those of corner ss"), "{error}");
            }
            let error = load(&changed).unwrap_err().to_string();
            assert!(error.contains(&format!("kit.{key} = \"")) && error.ends_with("run `vubias kit`"), "{error}");
        }

        let empty = tempfile::tempdir().unwrap();
        let moved = Project::new(folder.path(), project.config.clone(), Some(empty.path().to_path_buf())).unwrap();
        let error = load(&moved).unwrap_err().to_string();
        assert!(error.contains("PDK_ROOT") && error.ends_with("run `vubias kit`"), "{error}");

        // a cell the reading does not hold
        project.config.cells.push("sky130_fd_sc_hd__a21oi_1".to_string());
        let error = load(&project).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__a21oi_1 is not in build/kit.json; run `vubias kit`"), "{error}");
    }

    #[test]
    fn a_supply_off_its_rail_fails() {
        let mut cell = read_cells(kit_library(), &["sky130_fd_sc_hd__nand2_1".to_string()])
            .unwrap()
            .remove("sky130_fd_sc_hd__nand2_1")
            .unwrap();
        let header = read_header(kit_library()).unwrap();
        check_supplies(&cell, &header).unwrap();
        let rails: Vec<(String, PgType)> = cell.pg_pins.iter().map(|pin| (pin.name.clone(), pin.pg_type)).collect();
        assert_eq!(
            rails,
            [
                ("VGND".to_string(), PgType::PrimaryGround),
                ("VNB".to_string(), PgType::Pwell),
                ("VPB".to_string(), PgType::Nwell),
                ("VPWR".to_string(), PgType::PrimaryPower)
            ]
        );

        let well = cell.pg_pins.iter_mut().find(|pin| pin.name == "VPB").unwrap();
        well.voltage_name = "VGND".to_string();
        let error = check_supplies(&cell, &header).unwrap_err().to_string();
        assert!(error.contains("VPB (nwell) is at 0 V, not at 1.8 V"), "{error}");
        cell.pg_pins.retain(|pin| pin.name != "VPWR");
        assert!(check_supplies(&cell, &header).unwrap_err().to_string().contains("0 pg_pins of pg_type primary_power"));
        assert!(PgType::parse("deepnwell").is_err());
    }

    #[test]
    fn section_includes_become_absolute() {
        let folder = tempfile::tempdir().unwrap();
        std::fs::create_dir(folder.path().join("continuous")).unwrap();
        std::fs::write(folder.path().join("continuous/models.spice"), "* models\n").unwrap();
        let deck = ".lib ff\n.param a=2\n.endl ff\n.lib tt\n.param MC_MM_SWITCH=0\n* models\n\n.include \"continuous/models.spice\"\n.include continuous/models.spice\n.endl tt\n";
        let path = folder.path().join("combined.spice");
        std::fs::write(&path, deck).unwrap();

        let lines = read_section(&path, "tt").unwrap();
        let include = format!(".include \"{}\"", folder.path().join("continuous/models.spice").display());
        assert_eq!(lines, [".param MC_MM_SWITCH=0".to_string(), include.clone(), include]);

        assert!(read_section(&path, "ss").unwrap_err().to_string().contains("no .lib ss section"));
        std::fs::write(&path, ".lib tt\n.include missing.spice\n.endl tt\n").unwrap();
        assert!(read_section(&path, "tt").unwrap_err().to_string().contains("not found"));
        std::fs::write(&path, ".lib tt\n.param a=1\n").unwrap();
        assert!(read_section(&path, "tt").unwrap_err().to_string().contains("no .endl"));
        std::fs::write(&path, ".lib tt\nr1 a b 1k\n.endl tt\n").unwrap();
        assert!(read_section(&path, "tt").unwrap_err().to_string().contains("unexpected line"));
    }

    /// a kit under a PDK_ROOT of its own, with the real model bins and Liberty and a tt section that includes
    /// a file that includes another; gives the folder and the nested file
    fn nested_kit(project: &Project) -> (tempfile::TempDir, PathBuf) {
        let root = tempfile::tempdir().unwrap();
        let config = &project.config.kit;
        let combined = root.path().join(&config.pdk).join("libs.tech/combined");
        std::fs::create_dir_all(combined.join("continuous")).unwrap();
        std::fs::create_dir_all(combined.join("corners/fake")).unwrap();
        std::fs::copy(models(), combined.join("continuous/models_fet.spice")).unwrap();
        let library = root.path().join(&config.pdk).join("libs.ref").join(&config.library).join("lib");
        std::fs::create_dir_all(&library).unwrap();
        let liberty = pdk_root().join(&config.pdk).join("libs.ref").join(&config.library).join("lib");
        std::fs::copy(liberty.join(&config.liberty), library.join(&config.liberty)).unwrap();

        let section = ".lib tt\n.param corner_factor=1\n.include corners/fake.spice\n.endl tt\n";
        std::fs::write(combined.join("sky130.lib.spice"), section).unwrap();
        std::fs::write(combined.join("corners/fake.spice"), ".include \"fake/nested.spice\"\n").unwrap();
        let nested = combined.join("corners/fake/nested.spice");
        std::fs::write(&nested, ".param nested_factor=1\n").unwrap();
        (root, nested)
    }

    #[test]
    fn a_changed_or_missing_nested_model_file_is_refused() {
        let (folder, project) = crate::plumbing::testing::project(&["sky130_fd_sc_hd__nand2_1"]);
        let (root, nested) = nested_kit(&project);
        let project = Project::new(folder.path(), project.config.clone(), Some(root.path().to_path_buf())).unwrap();
        run(&project).unwrap();
        let first = std::fs::read(project.kit_path()).unwrap();

        // an edit two levels down
        std::fs::write(&nested, ".param nested_factor=2\n").unwrap();
        let error = load(&project).map(|_| ()).unwrap_err().to_string();
        assert!(error.contains("made from other model files; run `vubias kit`"), "{error}");
        run(&project).unwrap();
        load(&project).unwrap();
        let second = std::fs::read(project.kit_path()).unwrap();
        assert_ne!(first, second, "kit.json records the same inputs");

        // the nested file deleted
        std::fs::remove_file(&nested).unwrap();
        let error = format!("{:#}", load(&project).map(|_| ()).unwrap_err());
        assert!(error.contains("run `vubias kit`") && error.contains("fake/nested.spice"), "{error}");
        let error = format!("{:#}", run(&project).map(|_| ()).unwrap_err());
        assert!(error.contains("included file fake/nested.spice does not exist"), "{error}");
        assert!(error.contains("corners/fake.spice)"), "{error}");
        assert_eq!(std::fs::read(project.kit_path()).unwrap(), second);
    }

    #[test]
    fn header_of_the_kit() {
        let header = read_header(kit_library()).unwrap();
        assert_eq!(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
        assert_eq!((header.nom_voltage, header.nom_temperature), (1.8, 25.0));
        let thresholds = &header.thresholds;
        assert_eq!((thresholds.input_rise, thresholds.input_fall), (50.0, 50.0));
        assert_eq!((thresholds.output_rise, thresholds.output_fall), (50.0, 50.0));
        assert_eq!((thresholds.slew_lower_rise, thresholds.slew_upper_rise), (20.0, 80.0));
        assert_eq!((thresholds.slew_lower_fall, thresholds.slew_upper_fall), (20.0, 80.0));
        // a falling edge crosses the upper level first
        assert_eq!((thresholds.slew(true), thresholds.slew(false)), ((20.0, 80.0), (80.0, 20.0)));
        assert_eq!(header.slew_derate_from_library, 1.0);
        assert_eq!(header.voltages["VPWR"], 1.8);
        assert_eq!(header.voltages["VGND"], 0.0);

        let waveform = &header.driver_waveform;
        assert_eq!(waveform.index_1.len(), 8);
        assert_eq!(waveform.index_2, [0.0, 0.5, 1.0]);
        assert_eq!(waveform.values[7], [0.0, 1.25, 2.5]);

        let mut names = Vec::new();
        for item in &header.items {
            match item {
                Item::Attribute { name, .. } | Item::Complex { name, .. } => names.push(name.as_str()),
                Item::Group(group) => names.push(group.kind.as_str()),
            }
        }
        for name in [
            "technology",
            "define",
            "capacitive_load_unit",
            "default_operating_conditions",
            "operating_conditions",
            "lu_table_template",
            "power_lut_template",
            "normalized_driver_waveform",
            "voltage_map",
            "library_features",
            "in_place_swap_mode",
            "nom_process",
            "default_max_transition",
        ] {
            assert!(names.contains(&name), "{name} is not copied");
        }
        for name in ["cell", "wire_load", "default_wire_load", "default_wire_load_mode", "revision", "driver_model"] {
            assert!(!names.contains(&name), "{name} is copied");
        }
        assert_eq!(names.iter().filter(|name| **name == "define").count(), 10);
    }

    #[test]
    fn a_missing_cell_fails() {
        let names = ["sky130_fd_sc_hd__a21oi_1".to_string(), "sky130_fd_sc_hd__nokit_1".to_string()];
        let error = read_cells(kit_library(), &names).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__nokit_1 is not in library"), "{error}");
    }

    #[test]
    fn cells_of_the_kit() {
        let names = ["sky130_fd_sc_hd__a21oi_1".to_string(), "sky130_fd_sc_hd__clkinv_8".to_string()];
        let cells = read_cells(kit_library(), &names).unwrap();
        let cell = &cells["sky130_fd_sc_hd__a21oi_1"];
        eprintln!("a21oi_1 index_1 {:?}\na21oi_1 index_2 {:?}", cell.index_1, cell.index_2);
        assert_eq!(cell.area, 5.0048);
        assert_eq!(cell.footprint.as_deref(), Some("sky130_fd_sc_hd__a21oi"));
        assert_eq!(cell.index_1, [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]);
        assert_eq!(cell.index_2, [0.0005, 0.00115039, 0.00264678, 0.00608965, 0.0140109, 0.032236, 0.0741677]);
        assert_eq!(cell.pg_pins.len(), 4);
        assert_eq!(cell.pins.len(), 4);
        assert_eq!(cell.leakage.len(), 8);
        assert_eq!(cell.leakage[1], ("!A1&!A2&!B1".to_string(), 0.0003427));
        assert_eq!(cell.cell_leakage_power, Some(0.001652086));

        let output = cell.pins.iter().find(|pin| pin.name == "Y").unwrap();
        assert_eq!(output.function.as_deref(), Some("(!A1&!B1) | (!A2&!B1)"));
        assert_eq!(output.max_capacitance, Some(0.074168));
        let input = cell.pins.iter().find(|pin| pin.name == "A1").unwrap();
        assert_eq!(
            (input.capacitance, input.rise_capacitance, input.fall_capacitance),
            (Some(0.002352), Some(0.002426), Some(0.002279))
        );

        let related: Vec<&str> = cell.timing.iter().map(|arc| arc.related_pin.as_str()).collect();
        assert_eq!(related, ["A1", "A2", "B1"]);
        let arc = &cell.timing[0];
        assert_eq!(arc.timing_sense, "negative_unate");
        assert_eq!(arc.tables.cell_fall.as_ref().unwrap().values[0][0], 0.0292366);
        assert_eq!(arc.tables.rise_transition.as_ref().unwrap().values[6][6], 1.4510164);
    }

    #[test]
    fn a_delay_table_with_other_indices_fails() {
        let mut library = kit_library().clone();
        let Some(Item::Group(cell)) = library.items.iter_mut().find(|item| matches!(item, Item::Group(group) if group.kind == "cell" && group.name() == "sky130_fd_sc_hd__a21oi_1")) else {
            panic!("no a21oi_1");
        };
        let Some(Item::Group(pin)) =
            cell.items.iter_mut().find(|item| matches!(item, Item::Group(group) if group.name() == "Y"))
        else {
            panic!("no pin Y");
        };
        let Some(Item::Group(arc)) =
            pin.items.iter_mut().rev().find(|item| matches!(item, Item::Group(group) if group.kind == "timing"))
        else {
            panic!("no timing");
        };
        let Some(Item::Group(table)) =
            arc.items.iter_mut().find(|item| matches!(item, Item::Group(group) if group.kind == "fall_transition"))
        else {
            panic!("no fall_transition");
        };
        for item in table.items.iter_mut() {
            if let Item::Complex { name, values } = item {
                if name == "index_2" {
                    values[0] =
                        Value::numbers(&[0.0005, 0.00115039, 0.00264678, 0.00608965, 0.0140109, 0.032236, 0.08]);
                }
            }
        }
        let error = format!("{:#}", read_cells(&library, &["sky130_fd_sc_hd__a21oi_1".to_string()]).unwrap_err());
        assert!(error.contains("fall_transition of pin Y from B1"), "{error}");
    }

    #[test]
    fn whole_kit_and_its_json() {
        let cells = crate::config::Config::read(None).unwrap().cells;
        let names: Vec<&str> = cells.iter().map(String::as_str).collect();
        let (_folder, project) = crate::plumbing::testing::project(&names);
        let kit = run(&project).unwrap();
        assert_eq!(kit.cells.len(), cells.len());
        assert!(kit.spice_lines.iter().any(|line| line.starts_with(".param")));
        let models = format!(".include \"{}\"", models().display());
        assert!(kit.spice_lines.contains(&models), "{:?}", kit.spice_lines);
        assert_eq!(load(&project).unwrap(), kit);
    }
}
