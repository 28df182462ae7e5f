use std::collections::BTreeMap;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{SystemTime, UNIX_EPOCH};

use anyhow::{bail, Context, Result};

use crate::cost::{self, Clock};
use crate::plumbing::Project;
use crate::spice::netlist::Netlist;
use crate::spice::runner::{locate, stopped_with_parent, Cost};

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
    order_ports(&mut layout, schematic)?;
    layout.name = cell.to_string();
    compare_counts(&layout, schematic)?;
    sort_capacitors(&mut layout);

    let version = magic_version(magic)?;
    let title = format!("* extracted by vubias extract from {cell}.mag with Magic {version}, capacitance only");
    let text = format!("{title}\n\n{}", layout.to_spice(cell));
    if Netlist::parse(&text)? != layout {
        bail!("the written netlist of {cell} does not read back as extracted");
    }

    lvs(folder, netgen, &files.netgen_setup, cell, &text, schematic)?;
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

/// netgen comparison of the written layout netlist with the kit CDL subcircuit
fn lvs(folder: &Path, netgen: &Path, setup: &Path, cell: &str, layout: &str, schematic: &Netlist) -> Result<()> {
    std::fs::write(folder.join("layout.spice"), layout)?;
    // the CDL's uniform sa, sb and sd are left out, as Magic writes none
    let mut plain = schematic.clone();
    plain.devices.iter_mut().for_each(|device| device.stress = None);
    std::fs::write(folder.join("schematic.spice"), format!("* kit CDL subcircuit {cell}\n\n{}", plain.to_spice(cell)))?;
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

/// renames the layout ports to the kit spelling and puts them in kit order
fn order_ports(layout: &mut Netlist, schematic: &Netlist) -> Result<()> {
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
    let rename = |net: &mut String| {
        if let Some(kit) = renames.get(net) {
            *net = kit.clone();
        }
    };
    for device in &mut layout.devices {
        rename(&mut device.drain);
        rename(&mut device.gate);
        rename(&mut device.source);
        rename(&mut device.bulk);
    }
    for capacitor in &mut layout.capacitors {
        rename(&mut capacitor.a);
        rename(&mut capacitor.b);
    }
    layout.ports = schematic.ports.clone();
    Ok(())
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
        let layout =
            std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/cases/{cell}.spice")))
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
        order_ports(&mut layout, &schematic).unwrap();
        assert_eq!(layout.ports, schematic.ports);
        assert_eq!(layout.devices[0].gate, "A");
        compare_counts(&layout, &schematic).unwrap();

        let short =
            Netlist::parse(".subckt x VGND VNB VPB VPWR A B Y\nMM0 Y A VGND VNB nfet_01v8 w=0.42 l=0.15 m=2\n.ends\n")
                .unwrap();
        let error = order_ports(&mut layout.clone(), &short).unwrap_err().to_string();
        assert!(error.contains("no port B"), "{error}");
        let error = compare_counts(&layout, &short).unwrap_err().to_string();
        assert!(error.contains("1 fingers of sky130_fd_pr__nfet_01v8, the kit CDL 2"), "{error}");
    }
}
