use std::collections::BTreeMap;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{SystemTime, UNIX_EPOCH};

use anyhow::{bail, Context, Result};

use crate::cost::{self, Clock};
use crate::plumbing::Project;
use crate::spice::netlist::{number, Device, Netlist, Polarity, Stress};
use crate::spice::runner::{locate, stopped_with_parent, Cost};
use crate::stages::geometry::{self, Gate};

const MAGIC_SCRIPT: &str = include_str!("../../templates/extract.tcl");
const LVS_SETUP: &str = include_str!("../../templates/lvs_setup.tcl");

/// extracts one cell from the kit layout into its committed netlist, checked by netgen against the kit CDL
pub fn extract(project: &Project, cell: &str) -> Result<()> {
    let clock = Clock::start();
    project.check_cell(cell)?;
    let config = &project.config.kit;
    let text = extracted(&project.pdk_root()?, &config.pdk, &config.library, cell)?;
    project.write_text(&project.netlist_path(cell), &text)?;
    cost::record(project, "extract", Some(cell), clock, 1, Cost::default())
}

/// extracts the cell afresh and compares it with the committed netlist
pub fn check(project: &Project, cell: &str) -> Result<()> {
    let clock = Clock::start();
    project.check_cell(cell)?;
    let committed = project.netlist_path(cell);
    let shown = project.shown(&committed);
    let old = std::fs::read_to_string(&committed).with_context(|| format!("reading {shown}"))?;
    let config = &project.config.kit;
    let fresh = extracted(&project.pdk_root()?, &config.pdk, &config.library, cell)?;
    compare(&old, &fresh).with_context(|| format!("{shown} differs from a fresh extraction of {cell}"))?;
    cost::record(project, "extract", Some(cell), clock, 1, Cost::default())
}

/// the kit CDL of the cell library
pub fn cdl_path(pdk_root: &Path, pdk: &str, library: &str) -> PathBuf {
    pdk_root.join(pdk).join("libs.ref").join(library).join("cdl").join(format!("{library}.cdl"))
}

/// the kit files one extraction reads
struct KitFiles {
    layout: PathBuf,
    cdl: PathBuf,
    magicrc: PathBuf,
    netgen_setup: PathBuf,
}

impl KitFiles {
    fn new(pdk_root: &Path, pdk: &str, library: &str, cell: &str) -> Result<KitFiles> {
        let kit = pdk_root.join(pdk);
        let files = KitFiles {
            layout: kit.join("libs.ref").join(library).join("mag").join(format!("{cell}.mag")),
            cdl: cdl_path(pdk_root, pdk, library),
            magicrc: kit.join("libs.tech/magic").join(format!("{pdk}.magicrc")),
            netgen_setup: kit.join("libs.tech/netgen").join(format!("{pdk}_setup.tcl")),
        };
        for path in [&files.layout, &files.cdl, &files.magicrc, &files.netgen_setup] {
            if !path.is_file() {
                bail!("{} not found", path.display());
            }
        }
        Ok(files)
    }
}

/// a fresh folder under the system temporary folder, removed when dropped unless kept
struct Scratch {
    path: PathBuf,
    keep: bool,
}

impl Scratch {
    fn new(cell: &str) -> Result<Scratch> {
        let stamp = SystemTime::now().duration_since(UNIX_EPOCH).map(|time| time.as_nanos()).unwrap_or(0);
        let path = std::env::temp_dir().join(format!("vubias-extract-{cell}-{}-{stamp}", std::process::id()));
        std::fs::create_dir(&path).with_context(|| format!("creating {}", path.display()))?;
        Ok(Scratch { path, keep: false })
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        if !self.keep {
            let _ = std::fs::remove_dir_all(&self.path);
        }
    }
}

/// the written netlist of a cell: Magic extraction, kit port order, netgen comparison
fn extracted(pdk_root: &Path, pdk: &str, library: &str, cell: &str) -> Result<String> {
    let magic = locate("magic").context("extraction needs Magic 8.3 and netgen")?;
    let netgen = locate("netgen").context("extraction needs Magic 8.3 and netgen")?;
    let files = KitFiles::new(pdk_root, pdk, library, cell)?;
    let cdl_text = std::fs::read_to_string(&files.cdl).with_context(|| format!("reading {}", files.cdl.display()))?;
    let schematic =
        Netlist::pick(&cdl_text, cell).with_context(|| format!("reading {cell} from {}", files.cdl.display()))?;

    let mut scratch = Scratch::new(cell)?;
    let result = extract_in(&scratch.path, pdk_root, &files, cell, &schematic, &magic, &netgen);
    if result.is_err() {
        scratch.keep = true;
    }
    result.with_context(|| format!("extracting {cell}; tool logs kept in {}", scratch.path.display()))
}

fn extract_in(
    folder: &Path,
    pdk_root: &Path,
    files: &KitFiles,
    cell: &str,
    schematic: &Netlist,
    magic: &Path,
    netgen: &Path,
) -> Result<String> {
    // layout
    let flat = format!("{cell}_flat");
    let raw = folder.join(format!("{flat}.spice"));
    let script = MAGIC_SCRIPT
        .replace("@LAYOUT@", &files.layout.display().to_string())
        .replace("@FLAT@", &flat)
        .replace("@OUTPUT@", &raw.display().to_string());
    run_magic(folder, magic, pdk_root, &files.magicrc, &script)?;
    let raw_text = std::fs::read_to_string(&raw)
        .with_context(|| format!("Magic wrote no netlist {}; see magic.log", raw.display()))?;
    let mut layout = Netlist::parse(&raw_text).context("reading Magic's netlist")?;
    if layout.devices.is_empty() {
        bail!("Magic extracted no transistor from {}", files.layout.display());
    }

    // kit ports
    let renames = order_ports(&mut layout, schematic)?;
    layout.name = cell.to_string();
    compare_counts(&layout, schematic)?;
    sort_capacitors(&mut layout);
    lvs(folder, netgen, &files.netgen_setup, cell, &layout, schematic)?;

    // stress geometry
    let mut records = read_ext(&folder.join(format!("{flat}.ext")))?;
    records.iter_mut().for_each(|record| record.rename(&renames));
    let mag = std::fs::read_to_string(&files.layout).with_context(|| format!("reading {}", files.layout.display()))?;
    let (gates, unit) =
        geometry::gates(&mag).with_context(|| format!("reading the gates of {}", files.layout.display()))?;
    place(&mut layout, &records, &gates, unit)
        .with_context(|| format!("placing the fingers of {cell} on its gates"))?;

    let version = magic_version(magic)?;
    let title = format!(
        "* extracted by vubias extract from {cell}.mag with Magic {version}, capacitance only, sa, sb and sd from the layout"
    );
    let text = format!("{title}\n\n{}", layout.to_spice(cell));
    if Netlist::parse(&text)? != layout {
        bail!("the written netlist of {cell} does not read back as extracted");
    }
    Ok(text)
}

/// runs a Magic script in batch
fn run_magic(folder: &Path, magic: &Path, pdk_root: &Path, magicrc: &Path, script: &str) -> Result<()> {
    std::fs::write(folder.join("extract.tcl"), script)?;

    // MAGTYPE is pinned so that a subcell resolves to the full mag view, never the abstract maglef
    let mut command = Command::new(magic);
    command
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(magicrc)
        .arg("extract.tcl")
        .env("PDK_ROOT", pdk_root)
        .env("MAGTYPE", "mag");
    run(command, folder, "magic")?;

    // a script error ends Magic with exit status 0, so its log is read as well
    let log = std::fs::read_to_string(folder.join("magic.log"))?;
    if let Some(line) = log.lines().find(|line| line.trim_start().starts_with("Error")) {
        bail!("Magic: {}", line.trim());
    }
    Ok(())
}

/// netgen comparison of the layout netlist with the kit CDL subcircuit, both without sa, sb and sd
fn lvs(folder: &Path, netgen: &Path, setup: &Path, cell: &str, layout: &Netlist, schematic: &Netlist) -> Result<()> {
    // the CDL's uniform sa, sb and sd are left out, as Magic writes none
    let plain = |netlist: &Netlist| {
        let mut plain = netlist.clone();
        plain.devices.iter_mut().for_each(|device| device.stress = None);
        plain.to_spice(cell)
    };
    std::fs::write(folder.join("layout.spice"), format!("* extracted layout {cell}\n\n{}", plain(layout)))?;
    std::fs::write(folder.join("schematic.spice"), format!("* kit CDL subcircuit {cell}\n\n{}", plain(schematic)))?;
    std::fs::write(folder.join("setup.tcl"), LVS_SETUP.replace("@SETUP@", &setup.display().to_string()))?;
    let mut command = Command::new(netgen);
    command
        .arg("-batch")
        .arg("lvs")
        .arg(format!("layout.spice {cell}"))
        .arg(format!("schematic.spice {cell}"))
        .arg("setup.tcl")
        .arg("lvs.out");
    run(command, folder, "netgen")?;
    let report = std::fs::read_to_string(folder.join("lvs.out"))
        .context("netgen wrote no comparison lvs.out; see netgen.log")?;
    netgen_verdict(&report).with_context(|| format!("netgen compared the extracted {cell} with the kit CDL"))
}

/// runs a tool in `folder` with its output in NAME.log, failing on a bad exit
fn run(mut command: Command, folder: &Path, name: &str) -> Result<()> {
    let log_path = folder.join(format!("{name}.log"));
    let log = File::create(&log_path)?;
    // stdin is closed so that a Tcl error ends the batch run instead of waiting at a prompt
    let mut child = stopped_with_parent(&mut command)
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .spawn()
        .with_context(|| format!("starting {name}"))?;
    let status = child.wait().with_context(|| format!("waiting for {name}"))?;
    if !status.success() {
        bail!("{name} failed ({status}); see {}", log_path.display());
    }
    Ok(())
}

fn magic_version(magic: &Path) -> Result<String> {
    let output =
        Command::new(magic).arg("--version").stdin(Stdio::null()).output().context("asking Magic for its version")?;
    let version = String::from_utf8_lossy(&output.stdout).lines().next().unwrap_or("").trim().to_string();
    if !output.status.success() || version.is_empty() || !version.starts_with(|first: char| first.is_ascii_digit()) {
        bail!("magic --version gave no version");
    }
    Ok(version)
}

/// renames the layout ports to the kit spelling and puts them in kit order; the renames are returned for
/// the .ext records
fn order_ports(layout: &mut Netlist, schematic: &Netlist) -> Result<BTreeMap<String, String>> {
    let mut renames: BTreeMap<String, String> = BTreeMap::new();
    for port in &schematic.ports {
        let found: Vec<&String> =
            layout.ports.iter().filter(|candidate| candidate.eq_ignore_ascii_case(port)).collect();
        match found.as_slice() {
            [single] => {
                renames.insert((*single).clone(), port.clone());
            }
            [] => bail!("the layout has no port {port} of the kit CDL (layout ports: {})", layout.ports.join(" ")),
            _ => bail!("the layout has several ports spelled {port}"),
        }
    }
    let extra: Vec<&String> = layout.ports.iter().filter(|port| !renames.contains_key(*port)).collect();
    if !extra.is_empty() {
        bail!("layout ports {:?} are not ports of the kit CDL", extra);
    }
    for device in &mut layout.devices {
        for net in [&mut device.drain, &mut device.gate, &mut device.source, &mut device.bulk] {
            rename(net, &renames);
        }
    }
    for capacitor in &mut layout.capacitors {
        rename(&mut capacitor.a, &renames);
        rename(&mut capacitor.b, &renames);
    }
    layout.ports = schematic.ports.clone();
    Ok(renames)
}

fn rename(net: &mut String, renames: &BTreeMap<String, String>) {
    if let Some(kit) = renames.get(net) {
        *net = kit.clone();
    }
}

/// Magic lists coupling capacitors in a different order on every run, so they are written sorted by net pair and renumbered
fn sort_capacitors(layout: &mut Netlist) {
    for capacitor in &mut layout.capacitors {
        if capacitor.b < capacitor.a {
            std::mem::swap(&mut capacitor.a, &mut capacitor.b);
        }
    }
    layout
        .capacitors
        .sort_by(|one, other| (&one.a, &one.b).cmp(&(&other.a, &other.b)).then(one.farads.total_cmp(&other.farads)));
    for (index, capacitor) in layout.capacitors.iter_mut().enumerate() {
        capacitor.name = format!("C{index}");
    }
}

/// fingers per model against the CDL multipliers; netgen merges parallel fingers and would pass a count difference of equal total width
fn compare_counts(layout: &Netlist, schematic: &Netlist) -> Result<()> {
    let mut counts: BTreeMap<String, (u32, u32)> = BTreeMap::new();
    for device in &layout.devices {
        counts.entry(device.full_model()).or_default().0 += device.multiplier;
    }
    for device in &schematic.devices {
        counts.entry(device.full_model()).or_default().1 += device.multiplier;
    }
    for (model, (extracted, kit)) in counts {
        if extracted != kit {
            bail!("the layout holds {extracted} fingers of {model}, the kit CDL {kit}");
        }
    }
    Ok(())
}

/// one transistor record of Magic's .ext file; positions and lengths in layout units, areas in units squared
#[derive(Clone, Debug, PartialEq)]
struct DeviceRecord {
    /// line of the .ext file
    line: usize,
    model: String,
    /// a box inside the gate (x1, y1, x2, y2)
    position: [i64; 4],
    l: i64,
    w: i64,
    substrate: String,
    gate: String,
    source: Terminal,
    drain: Terminal,
}

/// one diffusion terminal of a device record
#[derive(Clone, Debug, PartialEq)]
struct Terminal {
    net: String,
    area: i64,
    perimeter: i64,
}

/// what tells fingers apart: model, nets, size and diffusion, in layout units
#[derive(Debug, PartialEq)]
struct Signature {
    model: String,
    nets: [String; 4],
    size: [i64; 6],
}

impl DeviceRecord {
    fn rename(&mut self, renames: &BTreeMap<String, String>) {
        for net in [&mut self.substrate, &mut self.gate, &mut self.source.net, &mut self.drain.net] {
            rename(net, renames);
        }
    }

    fn signature(&self) -> Signature {
        Signature {
            model: self.model.clone(),
            nets: [self.drain.net.clone(), self.gate.clone(), self.source.net.clone(), self.substrate.clone()],
            size: [self.w, self.l, self.drain.area, self.source.area, self.drain.perimeter, self.source.perimeter],
        }
    }

    fn describe(&self) -> String {
        format!("at line {} ({} at {} {})", self.line, self.model, self.position[0], self.position[1])
    }
}

impl Signature {
    /// a netlist finger on the layout grid; ext2spice rounds the areas it writes (0.095875 um^2 as 0.09588) by
    /// far less than a unit squared
    fn of(device: &Device, unit: f64) -> Signature {
        let length = |value: f64| (value / unit).round() as i64;
        let area = |value: f64| (value / (unit * unit)).round() as i64;
        Signature {
            model: device.full_model(),
            nets: [device.drain.clone(), device.gate.clone(), device.source.clone(), device.bulk.clone()],
            size: [
                length(device.w),
                length(device.l),
                area(device.ad),
                area(device.as_),
                length(device.pd),
                length(device.ps),
            ],
        }
    }
}

/// the device records of Magic's .ext file
fn read_ext(path: &Path) -> Result<Vec<DeviceRecord>> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("Magic wrote no device file {}; see magic.log", path.display()))?;
    device_records(&text).with_context(|| format!("reading {}", path.display()))
}

/// The transistors of an .ext text. ext2spice writes the second diffusion terminal of a record as drain
/// and the first as source, and each model's parameters line must say the same of the areas and
/// perimeters (a1=as, a2=ad), or the terminals would be read crossed.
fn device_records(text: &str) -> Result<Vec<DeviceRecord>> {
    let mut records = Vec::new();
    let mut ordered = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let context = || format!("line {number}: {line}");
        let words = ext_words(line).with_context(context)?;
        let Some((kind, _)) = words.first() else {
            continue;
        };
        match kind.as_str() {
            "device" => records.push(device_record(&words, number).with_context(context)?),
            "parameters" => ordered.push(terminal_order(&words).with_context(context)?),
            "fet" | "use" | "merge" | "equiv" | "killnode" => {
                bail!("line {number}: {kind} records are not read; the cell must be extracted flat with devices as msubckt")
            }
            _ => {}
        }
    }
    if records.is_empty() {
        bail!("the .ext file holds no device");
    }
    if let Some(record) = records.iter().find(|record| !ordered.contains(&record.model)) {
        bail!("the .ext device {} has no parameters line that names its source and drain", record.describe());
    }
    Ok(records)
}

/// the words of an .ext line, each with whether it was quoted
fn ext_words(line: &str) -> Result<Vec<(String, bool)>> {
    let mut words = Vec::new();
    for word in line.split_whitespace() {
        match word.strip_prefix('"') {
            Some(rest) => {
                let name = rest.strip_suffix('"').with_context(|| format!("unclosed quote in {word}"))?;
                if name.is_empty() || name.contains('"') {
                    bail!("garbled name {word}");
                }
                words.push((name.to_string(), true));
            }
            None if word.contains('"') => bail!("garbled name {word}"),
            None => words.push((word.to_string(), false)),
        }
    }
    Ok(words)
}

/// the model of a parameters line whose terminal areas and perimeters run source first, drain second
fn terminal_order(words: &[(String, bool)]) -> Result<String> {
    let model = words.get(1).map(|(model, _)| model.clone()).context("a parameters line without a model")?;
    let given: Vec<&str> = words[2..].iter().map(|(word, _)| word.as_str()).collect();
    for expected in ["a1=as", "p1=ps", "a2=ad", "p2=pd"] {
        if !given.contains(&expected) {
            bail!("the parameters of {model} lack {expected}, so the drain and source terminals are not known");
        }
    }
    Ok(model)
}

/// `device msubckt MODEL x1 y1 x2 y2 l=L w=W "substrate" "gate" perimeter attributes` and two diffusion
/// terminals, each `"net" length area,perimeter`
fn device_record(words: &[(String, bool)], line: usize) -> Result<DeviceRecord> {
    let kind = words.get(1).map(|(kind, _)| kind.as_str()).unwrap_or("");
    if kind != "msubckt" {
        bail!("unknown device kind `{kind}`");
    }
    let model = words.get(2).map(|(model, _)| model.clone()).context("a device without a model")?;
    if Polarity::of_model(&model).is_none() {
        bail!("{model} is not a transistor model");
    }
    let whole = |index: usize| -> Result<i64> {
        let (word, _) = words.get(index).context("the device record ends early")?;
        word.parse().with_context(|| format!("`{word}` is not a whole number"))
    };
    let position = [whole(3)?, whole(4)?, whole(5)?, whole(6)?];
    if position[0] >= position[2] || position[1] >= position[3] {
        bail!("the position box {position:?} is empty");
    }

    // parameters up to the first quoted name
    let mut next = 7;
    let (mut l, mut w) = (None, None);
    while let Some((word, false)) = words.get(next) {
        let (key, value) = word
            .split_once('=')
            .with_context(|| format!("`{word}` stands where a parameter or the substrate should"))?;
        let value: i64 = value.parse().with_context(|| format!("`{word}` is not a whole length"))?;
        match key {
            "l" if l.is_none() => l = Some(value),
            "w" if w.is_none() => w = Some(value),
            _ => bail!("parameter `{word}` of a device is not read"),
        }
        next += 1;
    }
    let (l, w) = (l.context("the device has no l")?, w.context("the device has no w")?);
    if l <= 0 || w <= 0 {
        bail!("l and w must be positive");
    }

    let name = |index: usize| -> Result<String> {
        match words.get(index) {
            Some((name, true)) => Ok(name.clone()),
            Some((word, false)) => bail!("`{word}` stands where a quoted net name should"),
            None => bail!("the device record ends early"),
        }
    };
    let substrate = name(next)?;
    let gate = name(next + 1)?;
    whole(next + 2)?;
    words.get(next + 3).context("the device record ends early")?;
    let terminal = |index: usize| -> Result<Terminal> {
        let net = name(index)?;
        whole(index + 1)?;
        let (word, _) = words.get(index + 2).context("the device record ends early")?;
        let (area, perimeter) = word
            .split_once(',')
            .and_then(|(area, perimeter)| Some((area.parse().ok()?, perimeter.parse().ok()?)))
            .with_context(|| format!("`{word}` is not an area,perimeter pair"))?;
        Ok(Terminal { net, area, perimeter })
    };
    let first = next + 4;
    if words.len() != first + 6 {
        bail!("a transistor needs exactly two diffusion terminals");
    }
    let source = terminal(first)?;
    let drain = terminal(first + 3)?;
    Ok(DeviceRecord { line, model, position, l, w, substrate, gate, source, drain })
}

/// The .ext record of every netlist finger, never by order. Fingers that no signature tells apart are in
/// parallel, so any assignment among them gives the same circuit.
fn match_records(netlist: &Netlist, records: &[DeviceRecord], unit: f64) -> Result<Vec<usize>> {
    let signatures: Vec<Signature> = records.iter().map(DeviceRecord::signature).collect();
    let mut owners: Vec<Option<&str>> = vec![None; records.len()];
    let mut matched = Vec::new();
    for device in &netlist.devices {
        let signature = Signature::of(device, unit);
        let alike: Vec<usize> = (0..records.len()).filter(|&index| signatures[index] == signature).collect();
        match (alike.iter().find(|&&index| owners[index].is_none()), alike.first()) {
            (Some(&index), _) => {
                owners[index] = Some(&device.name);
                matched.push(index);
            }
            (None, Some(&taken)) => bail!(
                "{} has only the .ext device {}, already matched to {}",
                device.name,
                records[taken].describe(),
                owners[taken].unwrap_or("")
            ),
            (None, None) => bail!(
                "{} ({} {} {} {}, w={} l={}) has no .ext device record",
                device.name,
                device.full_model(),
                device.drain,
                device.gate,
                device.source,
                device.w,
                device.l
            ),
        }
    }
    if let Some(index) = owners.iter().position(Option::is_none) {
        bail!("the .ext device {} matches no netlist device", records[index].describe());
    }
    Ok(matched)
}

/// the one gate that holds the position box of a record
fn gate_of<'a>(record: &DeviceRecord, gates: &'a [Gate]) -> Result<(usize, &'a Gate)> {
    let [x1, y1, x2, y2] = record.position;
    let holding: Vec<(usize, &Gate)> =
        gates.iter().enumerate().filter(|(_, gate)| gate.contains(x1, y1) && gate.contains(x2, y2)).collect();
    match holding.as_slice() {
        [single] => Ok(*single),
        [] => bail!("an .ext device at no gate: {}", record.describe()),
        _ => bail!("the .ext device {} lies in {} gates", record.describe(), holding.len()),
    }
}

/// gives every netlist finger the length-of-diffusion geometry of its own gate, found through its .ext record
fn place(netlist: &mut Netlist, records: &[DeviceRecord], gates: &[Gate], unit: f64) -> Result<()> {
    if !(unit.is_finite() && unit > 0.0) {
        bail!("layout unit {unit} um must be positive");
    }
    let matched = match_records(netlist, records, unit)?;
    let mut holders: BTreeMap<usize, &DeviceRecord> = BTreeMap::new();
    for (device, index) in netlist.devices.iter_mut().zip(matched) {
        let record = &records[index];
        let (gate_index, gate) = gate_of(record, gates)?;
        if let Some(other) = holders.insert(gate_index, record) {
            bail!("the .ext devices {} and {} lie in one gate", other.describe(), record.describe());
        }

        // the gate drawn must be the device extracted, to half a layout unit
        let (l, w) = (record.l as f64 * unit, record.w as f64 * unit);
        if (gate.length - l).abs() > unit / 2.0 || (gate.width - w).abs() > unit / 2.0 {
            bail!(
                "the gate of the .ext device {} measures l={} w={} um, the device l={} w={} um",
                record.describe(),
                number(gate.length),
                number(gate.width),
                number(l),
                number(w)
            );
        }
        device.stress = Some(rounded(gate.stress));
    }
    Ok(())
}

/// sa, sb and sd to 0.01 nm, so that the width-weighted figures of an irregular active area are written
/// and read back as the same numbers
fn rounded(stress: Stress) -> Stress {
    let round = |value: f64| (value * 1e5).round() / 1e5;
    Stress { sa: round(stress.sa), sb: round(stress.sb), sd: stress.sd.map(round) }
}

/// netgen exits with 0 whatever it found, so its final result and property lines decide
fn netgen_verdict(report: &str) -> Result<()> {
    let verdict = report
        .lines()
        .filter_map(|line| line.trim().strip_prefix("Final result:"))
        .next_back()
        .map(str::trim)
        .context("the netgen comparison has no final result")?;
    let details: Vec<&str> = report
        .lines()
        .filter(|line| {
            line.contains("**Mismatch**")
                || line.contains("delta=")
                || line.contains("Property errors")
                || line.contains("do not match")
        })
        .take(12)
        .collect();
    if verdict != "Circuits match uniquely." || !details.is_empty() {
        bail!("netgen: {verdict}\n{}", details.join("\n"));
    }
    Ok(())
}

/// the first difference of two written netlists, title line included
fn compare(committed: &str, fresh: &str) -> Result<()> {
    let title = |text: &str| text.lines().next().unwrap_or("").trim().to_string();
    if title(committed) != title(fresh) {
        bail!("title line: committed `{}`, fresh `{}`", title(committed), title(fresh));
    }
    let old = Netlist::parse(committed).context("reading the committed netlist")?;
    let new = Netlist::parse(fresh)?;
    if old.name != new.name || old.ports != new.ports {
        bail!("subcircuit: committed {} {}, fresh {} {}", old.name, old.ports.join(" "), new.name, new.ports.join(" "));
    }
    let old_lines: Vec<String> = old.to_spice(&old.name).lines().map(str::to_string).collect();
    let new_lines: Vec<String> = new.to_spice(&new.name).lines().map(str::to_string).collect();
    for index in 0..old_lines.len().max(new_lines.len()) {
        let old_line = old_lines.get(index).map_or("(nothing)", String::as_str);
        let new_line = new_lines.get(index).map_or("(nothing)", String::as_str);
        if old_line != new_line {
            bail!("element {}: committed `{old_line}`, fresh `{new_line}`", index);
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const LAYOUT: &str = "* extracted by vubias extract from x.mag with Magic 8.3.629, capacitance only\n\n.subckt x A Y VPWR VGND VPB VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\nC0 Y A 0.01f\n.ends\n";

    fn pdk_root() -> PathBuf {
        PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is set for the extraction tests"))
    }

    #[test]
    fn committed_netlist_matches_fresh_extraction() {
        let (_folder, project) = crate::plumbing::testing::project(&["sky130_fd_sc_hd__nand2_1"]);
        check(&project, "sky130_fd_sc_hd__nand2_1").unwrap();
        assert!(check(&project, "sky130_fd_sc_hd__a21oi_1").is_err());
    }

    #[test]
    fn missing_tool_or_cell() {
        let error = locate("vubias-missing-magic").unwrap_err().to_string();
        assert!(error.contains("vubias-missing-magic not found on PATH"), "{error}");
        let error = format!(
            "{:#}",
            extracted(&pdk_root(), "sky130A", "sky130_fd_sc_hd", "sky130_fd_sc_hd__nokit_1").unwrap_err()
        );
        assert!(error.contains("sky130_fd_sc_hd__nokit_1.mag not found"), "{error}");
        let error = format!(
            "{:#}",
            KitFiles::new(Path::new("/nonexistent"), "sky130A", "sky130_fd_sc_hd", "sky130_fd_sc_hd__nand2_1")
                .err()
                .unwrap()
        );
        assert!(error.contains("not found"), "{error}");
    }

    #[test]
    fn netgen_finds_a_size_change() {
        let cell = "sky130_fd_sc_hd__nand2_1";
        let files = KitFiles::new(&pdk_root(), "sky130A", "sky130_fd_sc_hd", cell).unwrap();
        let layout = Netlist::parse(
            &std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/cases/{cell}.spice")))
                .unwrap(),
        )
        .unwrap();
        let mut schematic = Netlist::pick(&std::fs::read_to_string(&files.cdl).unwrap(), cell).unwrap();
        let netgen = locate("netgen").unwrap();

        let scratch = Scratch::new(cell).unwrap();
        lvs(&scratch.path, &netgen, &files.netgen_setup, cell, &layout, &schematic).unwrap();
        schematic.devices[0].w = 0.9;
        let error =
            format!("{:#}", lvs(&scratch.path, &netgen, &files.netgen_setup, cell, &layout, &schematic).unwrap_err());
        assert!(error.contains("Property errors") && error.contains("delta="), "{error}");
    }

    #[test]
    fn magic_script_error() {
        let files = KitFiles::new(&pdk_root(), "sky130A", "sky130_fd_sc_hd", "sky130_fd_sc_hd__buf_1").unwrap();
        let scratch = Scratch::new("script").unwrap();
        let script = format!("load {{{}}}\nnosuchcommand\nquit -noprompt\n", files.layout.display());
        let error = run_magic(&scratch.path, &locate("magic").unwrap(), &pdk_root(), &files.magicrc, &script)
            .unwrap_err()
            .to_string();
        assert!(error.contains("invalid command name"), "{error}");
    }

    #[test]
    fn first_difference() {
        compare(LAYOUT, LAYOUT).unwrap();
        let cases = [
            (LAYOUT.replace("8.3.629", "8.3.600"), "title line"),
            (LAYOUT.replace("w=0.42", "w=0.43"), "element 1"),
            (LAYOUT.replace("0.01f", "0.011f"), "element 2"),
            (LAYOUT.replace("C0 Y A 0.01f\n", ""), "element 2"),
            (LAYOUT.replace("VPB VNB", "VNB VPB"), "subcircuit"),
        ];
        for (changed, expected) in cases {
            let error = compare(LAYOUT, &changed).unwrap_err().to_string();
            assert!(error.contains(expected), "{expected}: {error}");
            let error = compare(&changed, LAYOUT).unwrap_err().to_string();
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }

    #[test]
    fn netgen_results() {
        netgen_verdict("Cell pin lists are equivalent.\nFinal result: Circuits match uniquely.\n.\n").unwrap();
        let cases = [
            ("Final result: Circuits match uniquely.\nProperty errors were found.\n w circuit1: 12   circuit2: 11   (delta=8.7%, cutoff=1%)\n", "delta=8.7%"),
            ("Number of devices: 46 **Mismatch**\nFinal result: Top level cell failed pin matching.\n", "failed pin matching"),
            ("Netlists do not match.\nFinal result: Netlists do not match.\n", "do not match"),
            ("LVS Done.\n", "no final result"),
        ];
        for (report, expected) in cases {
            let error = netgen_verdict(report).unwrap_err().to_string();
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }

    #[test]
    fn ports_follow_the_kit() {
        let mut layout =
            Netlist::parse(&LAYOUT.replace(" A Y VPWR", " a Y VPWR").replace("Y A VGND", "Y a VGND")).unwrap();
        let schematic =
            Netlist::parse(".subckt x VGND VNB VPB VPWR A Y\nMM0 Y A VGND VNB nfet_01v8 w=0.42 l=0.15\n.ends\n")
                .unwrap();
        let renames = order_ports(&mut layout, &schematic).unwrap();
        assert_eq!(layout.ports, schematic.ports);
        assert_eq!(layout.devices[0].gate, "A");
        compare_counts(&layout, &schematic).unwrap();

        // the .ext nets take the same spelling
        let text = format!("{PARAMETERS}device msubckt sky130_fd_pr__nfet_01v8 10 0 11 1 l=30 w=84 \"VNB\" \"a\" 60 0 \"VGND\" 84 4000,200 \"Y\" 84 4000,200\n");
        let mut records = device_records(&text).unwrap();
        assert!(match_records(&layout, &records, UNIT).is_err());
        records.iter_mut().for_each(|record| record.rename(&renames));
        assert_eq!(match_records(&layout, &records, UNIT).unwrap(), [0]);

        let short =
            Netlist::parse(".subckt x VGND VNB VPB VPWR A B Y\nMM0 Y A VGND VNB nfet_01v8 w=0.42 l=0.15 m=2\n.ends\n")
                .unwrap();
        let error = order_ports(&mut layout.clone(), &short).unwrap_err().to_string();
        assert!(error.contains("no port B"), "{error}");
        let error = compare_counts(&layout, &short).unwrap_err().to_string();
        assert!(error.contains("1 fingers of sky130_fd_pr__nfet_01v8, the kit CDL 2"), "{error}");
    }

    const UNIT: f64 = 0.005;

    const PARAMETERS: &str = "tech sky130A\nscale 1000 1 500000\nparameters sky130_fd_pr__nfet_01v8 l=l w=w a1=as p1=ps a2=ad p2=pd\nparameters sky130_fd_pr__pfet_01v8_hvt l=l w=w a1=as p1=ps a2=ad p2=pd\n";

    /// the device records of sky130_fd_sc_hd__a21oi_1 as Magic 8.3.629 writes them
    const A21OI_EXT: &str = "device msubckt sky130_fd_pr__nfet_01v8 258 47 259 48 l=30 w=130 \"VNB\" \"A2\" 60 0 \"a_199_47#\" 130 3835,189 \"VGND\" 130 6890,366
device msubckt sky130_fd_pr__nfet_01v8 169 47 170 48 l=30 w=130 \"VNB\" \"A1\" 60 0 \"Y\" 130 3640,186 \"a_199_47#\" 130 3835,189
device msubckt sky130_fd_pr__nfet_01v8 83 47 84 48 l=30 w=130 \"VNB\" \"B1\" 60 0 \"VGND\" 130 6890,366 \"Y\" 130 3640,186
device msubckt sky130_fd_pr__pfet_01v8_hvt 258 297 259 298 l=30 w=200 \"VPB\" \"A2\" 60 0 \"VPWR\" 200 5900,259 \"a_113_297#\" 200 10600,506
device msubckt sky130_fd_pr__pfet_01v8_hvt 169 297 170 298 l=30 w=200 \"VPB\" \"A1\" 60 0 \"a_113_297#\" 200 5600,256 \"VPWR\" 200 5900,259
device msubckt sky130_fd_pr__pfet_01v8_hvt 83 297 84 298 l=30 w=200 \"VPB\" \"B1\" 60 0 \"Y\" 200 10600,506 \"a_113_297#\" 200 5600,256
";

    /// the same fingers as ext2spice writes them, in another order
    const A21OI_DEVICES: [&str; 6] = [
        "X0 a_199_47# A1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.09588 pd=0.945 as=0.091 ps=0.93 w=0.65 l=0.15",
        "X1 a_113_297# A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.1475 ps=1.295 w=1 l=0.15",
        "X2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93 as=0.17225 ps=1.83 w=0.65 l=0.15",
        "X3 VPWR A1 a_113_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1475 pd=1.295 as=0.14 ps=1.28 w=1 l=0.15",
        "X4 a_113_297# B1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15",
        "X5 VGND A2 a_199_47# VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.09588 ps=0.945 w=0.65 l=0.15",
    ];

    fn netlist(devices: &[&str]) -> Netlist {
        let body = devices.join("\n");
        Netlist::parse(&format!(".subckt cell A A1 A2 B1 VGND VNB VPB VPWR Y\n{body}\n.ends\n")).unwrap()
    }

    fn gate(x: i64, y: i64, width: i64, sa: f64, sb: f64) -> Gate {
        Gate {
            layer: if y > 200 { "scpmoshvt" } else { "scnmos" }.to_string(),
            region: vec![[x, y, x + 30, y + width]],
            length: 0.15,
            width: width as f64 * UNIT,
            stress: Stress { sa, sb, sd: Some(0.34) },
        }
    }

    /// one gate per a21oi_1 finger with its own made-up geometry, keyed by gate net and polarity
    fn a21oi_gates() -> Vec<(&'static str, Polarity, Gate)> {
        vec![
            ("B1", Polarity::N, gate(83, 47, 130, 0.25, 1.6)),
            ("A1", Polarity::N, gate(169, 47, 130, 0.695, 0.71)),
            ("A2", Polarity::N, gate(258, 47, 130, 1.14, 0.265)),
            ("B1", Polarity::P, gate(83, 297, 200, 0.27, 1.5)),
            ("A1", Polarity::P, gate(169, 297, 200, 0.7, 0.72)),
            ("A2", Polarity::P, gate(258, 297, 200, 1.1, 0.3)),
        ]
    }

    fn gates_only(keyed: &[(&str, Polarity, Gate)]) -> Vec<Gate> {
        keyed.iter().map(|(_, _, gate)| gate.clone()).collect()
    }

    #[test]
    fn ext_records_read_source_first_and_drain_second() {
        let records = device_records(&format!("{PARAMETERS}{A21OI_EXT}")).unwrap();
        assert_eq!(records.len(), 6);
        let a1 = &records[1];
        assert_eq!(
            (a1.line, a1.model.as_str(), a1.position, a1.l, a1.w),
            (6, "sky130_fd_pr__nfet_01v8", [169, 47, 170, 48], 30, 130)
        );
        assert_eq!((a1.substrate.as_str(), a1.gate.as_str()), ("VNB", "A1"));
        assert_eq!(a1.source, Terminal { net: "Y".to_string(), area: 3640, perimeter: 186 });
        assert_eq!(a1.drain, Terminal { net: "a_199_47#".to_string(), area: 3835, perimeter: 189 });

        // read crossed, the A1 nfet would match no finger
        let crossed = A21OI_EXT
            .replace("\"Y\" 130 3640,186 \"a_199_47#\" 130 3835,189", "\"a_199_47#\" 130 3835,189 \"Y\" 130 3640,186");
        let records = device_records(&format!("{PARAMETERS}{crossed}")).unwrap();
        let error = match_records(&netlist(&A21OI_DEVICES), &records, UNIT).unwrap_err().to_string();
        assert!(
            error.starts_with("X0 (sky130_fd_pr__nfet_01v8 a_199_47# A1 Y")
                && error.ends_with("has no .ext device record"),
            "{error}"
        );
    }

    #[test]
    fn fingers_take_their_own_gate_whatever_the_order() {
        let keyed = a21oi_gates();
        let records = device_records(&format!("{PARAMETERS}{A21OI_EXT}")).unwrap();
        let mut reversed = A21OI_DEVICES;
        reversed.reverse();
        for devices in [A21OI_DEVICES, reversed] {
            let mut cell = netlist(&devices);
            place(&mut cell, &records, &gates_only(&keyed), UNIT).unwrap();
            for device in &cell.devices {
                let (_, _, own) = keyed
                    .iter()
                    .find(|(net, polarity, _)| *net == device.gate && *polarity == device.polarity)
                    .unwrap();
                assert_eq!(device.stress, Some(own.stress), "{}", device.name);
            }
        }

        // the A1 nfet in particular, and a width-weighted figure of the B1 nfet rounded to 0.01 nm
        let mut gates = gates_only(&keyed);
        gates[0].stress.sb = 0.2540804464078121;
        let mut cell = netlist(&A21OI_DEVICES);
        place(&mut cell, &records, &gates, UNIT).unwrap();
        let text = cell.to_spice("cell");
        assert_eq!(Netlist::parse(&text).unwrap(), cell);
        assert!(text.contains("X2 Y B1 VGND VNB") && text.contains("sa=0.25 sb=0.25408 sd=0.34"), "{text}");
        let line = text.lines().nth(1).unwrap().to_string();
        assert!(line.starts_with("X0 a_199_47# A1 Y VNB") && line.ends_with("sa=0.695 sb=0.71 sd=0.34"), "{line}");
    }

    /// four nfet fingers of sky130_fd_sc_hd__clkinv_8; the two at 612 and 784 are alike in every terminal
    const CLKINV_EXT: &str = "device msubckt sky130_fd_pr__nfet_01v8 870 47 871 48 l=30 w=84 \"VNB\" \"A\" 60 0 \"Y\" 84 2352,140 \"VGND\" 84 4452,274
device msubckt sky130_fd_pr__nfet_01v8 784 47 785 48 l=30 w=84 \"VNB\" \"A\" 60 0 \"VGND\" 84 2352,140 \"Y\" 84 2352,140
device msubckt sky130_fd_pr__nfet_01v8 698 47 699 48 l=30 w=84 \"VNB\" \"A\" 60 0 \"Y\" 84 2352,140 \"VGND\" 84 2352,140
device msubckt sky130_fd_pr__nfet_01v8 612 47 613 48 l=30 w=84 \"VNB\" \"A\" 60 0 \"VGND\" 84 2352,140 \"Y\" 84 2352,140
";

    #[test]
    fn parallel_fingers_exchanged_give_an_equal_circuit() {
        let devices = [
            "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15",
            "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15",
            "X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15",
            "X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15",
        ];
        let gates = [
            gate(612, 47, 84, 2.5, 0.85),
            gate(698, 47, 84, 3.1, 0.6),
            gate(784, 47, 84, 3.6, 0.4),
            gate(870, 47, 84, 4.3, 0.25),
        ];
        let records = device_records(&format!("{PARAMETERS}{CLKINV_EXT}")).unwrap();
        let mut backwards = records.clone();
        backwards.reverse();

        let mut first = netlist(&devices);
        place(&mut first, &records, &gates, UNIT).unwrap();
        let mut exchanged = netlist(&[devices[0], devices[3], devices[2], devices[1]]);
        place(&mut exchanged, &records, &gates, UNIT).unwrap();
        let mut reordered = netlist(&devices);
        place(&mut reordered, &backwards, &gates, UNIT).unwrap();

        // the same instance takes another finger's geometry
        let stress =
            |cell: &Netlist, name: &str| cell.devices.iter().find(|device| device.name == name).unwrap().stress;
        assert_ne!(stress(&first, "X1"), stress(&exchanged, "X1"));
        assert_ne!(stress(&first, "X1"), stress(&reordered, "X1"));

        // and the circuit stays the same
        let circuit = |cell: &Netlist| {
            let mut lines: Vec<String> = cell
                .to_spice("cell")
                .lines()
                .filter(|line| line.starts_with('X'))
                .map(|line| line.split_once(' ').unwrap().1.to_string())
                .collect();
            lines.sort();
            lines
        };
        assert_eq!(circuit(&first), circuit(&exchanged));
        assert_eq!(circuit(&first), circuit(&reordered));
        assert_eq!(circuit(&first).iter().filter(|line| line.contains("sa=2.5 sb=0.85")).count(), 1);
    }

    #[test]
    fn garbled_or_unknown_ext_records_fail() {
        let text = format!("{PARAMETERS}{A21OI_EXT}");
        let cases = [
            (text.replacen("3640,186", "3640;186", 1), "line 6", "not an area,perimeter pair"),
            (text.replacen("l=30", "l=3x0", 1), "line 5", "not a whole length"),
            (text.replacen("l=30", "nf=2", 1), "line 5", "parameter `nf=2`"),
            (text.replacen("w=130 ", "", 1), "line 5", "no w"),
            (text.replacen("msubckt", "mosfet", 1), "line 5", "unknown device kind `mosfet`"),
            (
                text.replacen("msubckt sky130_fd_pr__nfet_01v8", "msubckt sky130_fd_pr__res_generic_po", 1),
                "line 5",
                "not a transistor model",
            ),
            (text.replacen("258 47 259", "258 4x7 259", 1), "line 5", "not a whole number"),
            (text.replacen("258 47 259 48", "258 47 258 48", 1), "line 5", "is empty"),
            (text.replacen("\"A2\"", "\"A2", 1), "line 5", "unclosed quote"),
            (text.replacen("\"A2\"", "A2", 1), "line 5", "quoted net name"),
            (text.replacen(" \"VGND\" 130 6890,366\n", "\n", 1), "line 5", "exactly two diffusion terminals"),
            (
                text.replacen(" 6890,366\n", " 6890,366 \"Y\" 130 10,1\n", 1),
                "line 5",
                "exactly two diffusion terminals",
            ),
            (
                text.replacen(" \"A2\" 60 0 \"a_199_47#\" 130 3835,189 \"VGND\" 130 6890,366\n", "\n", 1),
                "line 5",
                "ends early",
            ),
            (format!("{text}use cell_0 cell\n"), "line 11", "use records are not read"),
            (text.replacen("a2=ad p2=pd", "a2=as p2=ps", 1), "line 3", "lack a2=ad"),
            (
                text.replacen("parameters sky130_fd_pr__pfet_01v8_hvt", "parameters sky130_fd_pr__pfet_01v8", 1),
                "line 8",
                "no parameters line",
            ),
            (PARAMETERS.to_string(), "", "holds no device"),
        ];
        for (garbled, line, expected) in cases {
            let error = format!("{:#}", device_records(&garbled).unwrap_err());
            assert!(error.contains(line) && error.contains(expected), "{expected}: {error}");
        }
    }

    #[test]
    fn a_finger_or_record_left_over_fails() {
        let gates = gates_only(&a21oi_gates());
        let records = device_records(&format!("{PARAMETERS}{A21OI_EXT}")).unwrap();

        // a finger whose nets, width or diffusion no record has
        for (from, to) in
            [(" A1 Y VNB", " A2 Y VNB"), ("w=0.65", "w=0.655"), ("ad=0.09588", "ad=0.0959"), ("ps=0.93", "ps=0.935")]
        {
            let changed = A21OI_DEVICES[0].replace(from, to);
            let mut devices = A21OI_DEVICES.to_vec();
            devices[0] = &changed;
            let error = place(&mut netlist(&devices), &records, &gates, UNIT).unwrap_err().to_string();
            assert!(
                error.contains("X0 (sky130_fd_pr__nfet_01v8") && error.contains("has no .ext device record"),
                "{from}: {error}"
            );
        }

        // a finger twice, and so a record that would be matched twice
        let twice = A21OI_DEVICES[2].replace("X2", "X6");
        let mut doubled = A21OI_DEVICES.to_vec();
        doubled.push(&twice);
        let error = place(&mut netlist(&doubled), &records, &gates, UNIT).unwrap_err().to_string();
        assert!(
            error.contains("X6 has only the .ext device at line 7") && error.contains("already matched to X2"),
            "{error}"
        );

        // a record with no finger
        let error = place(&mut netlist(&A21OI_DEVICES[1..]), &records, &gates, UNIT).unwrap_err().to_string();
        assert!(
            error.contains("the .ext device at line 6 (sky130_fd_pr__nfet_01v8 at 169 47) matches no netlist device"),
            "{error}"
        );
    }

    #[test]
    fn an_ext_device_at_no_gate_fails() {
        let keyed = a21oi_gates();
        let records = device_records(&format!("{PARAMETERS}{A21OI_EXT}")).unwrap();

        // the A2 nfet's gate is missing
        let mut gates = gates_only(&keyed);
        gates.remove(2);
        let error = place(&mut netlist(&A21OI_DEVICES), &records, &gates, UNIT).unwrap_err().to_string();
        assert!(error.contains("an .ext device at no gate: at line 5 (sky130_fd_pr__nfet_01v8 at 258 47)"), "{error}");

        // a gate that holds the corner of the box and not the box
        let mut gates = gates_only(&keyed);
        gates[2].region = vec![[230, 20, 258, 47]];
        let error = place(&mut netlist(&A21OI_DEVICES), &records, &gates, UNIT).unwrap_err().to_string();
        assert!(error.contains("an .ext device at no gate: at line 5"), "{error}");

        // two gates over one box, and one gate under two boxes
        let mut gates = gates_only(&keyed);
        gates.push(gate(250, 40, 130, 1.0, 1.0));
        let error = place(&mut netlist(&A21OI_DEVICES), &records, &gates, UNIT).unwrap_err().to_string();
        assert!(error.contains("at line 5 (sky130_fd_pr__nfet_01v8 at 258 47) lies in 2 gates"), "{error}");
        let mut gates = gates_only(&keyed);
        gates[1].region.push([258, 47, 288, 177]);
        gates.remove(2);
        let error = place(&mut netlist(&A21OI_DEVICES), &records, &gates, UNIT).unwrap_err().to_string();
        assert!(error.contains("lie in one gate"), "{error}");

        // a gate of another size than its device, one unit off either way
        for (length, width) in [(0.155, 0.65), (0.15, 0.645)] {
            let mut gates = gates_only(&keyed);
            gates[2].length = length;
            gates[2].width = width;
            let error = place(&mut netlist(&A21OI_DEVICES), &records, &gates, UNIT).unwrap_err().to_string();
            assert!(error.contains("at line 5") && error.contains("the device l=0.15 w=0.65"), "{error}");
        }

        let error = place(&mut netlist(&A21OI_DEVICES), &records, &gates_only(&keyed), 0.0).unwrap_err().to_string();
        assert!(error.contains("layout unit 0 um"), "{error}");
    }

    #[test]
    fn a_missing_ext_file_fails() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sky130_fd_sc_hd__nokit_1_flat.ext");
        let error = format!("{:#}", read_ext(&path).unwrap_err());
        assert!(
            error.contains("Magic wrote no device file") && error.contains("sky130_fd_sc_hd__nokit_1_flat.ext"),
            "{error}"
        );
    }

    #[test]
    fn a21oi_1_fingers_carry_their_layout_geometry() {
        let cell = "sky130_fd_sc_hd__a21oi_1";
        let text = extracted(&pdk_root(), "sky130A", "sky130_fd_sc_hd", cell).unwrap();
        assert!(text.starts_with(&format!("* extracted by vubias extract from {cell}.mag with Magic ")));
        assert!(text.lines().next().unwrap().ends_with(", capacitance only, sa, sb and sd from the layout"));
        let netlist = Netlist::parse(&text).unwrap();
        assert_eq!(netlist.devices.len(), 6);
        assert!(netlist.devices.iter().all(|device| device.stress.is_some()), "{text}");

        // sa on the side of lower x
        let close = |value: f64, expected: f64| (value - expected).abs() < 5e-4;
        for (input, sa, sb) in [("A1", 0.695, 0.71), ("A2", 1.14, 0.265)] {
            let device =
                netlist.devices.iter().find(|device| device.polarity == Polarity::N && device.gate == input).unwrap();
            let stress = device.stress.unwrap();
            assert!(close(stress.sa, sa) && close(stress.sb, sb), "{input}: {stress:?}");
        }
    }
}
