use std::collections::BTreeMap;
use std::fmt::Write;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

/// device models are written with this prefix; the kit CDL leaves it out
pub const MODEL_PREFIX: &str = "sky130_fd_pr__";

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    /// the polarity named by a transistor model, with or without the kit prefix
    pub fn of_model(model: &str) -> Option<Polarity> {
        let base = model.strip_prefix(MODEL_PREFIX).unwrap_or(model).to_ascii_lowercase();
        if base.starts_with("nfet") || base.starts_with("special_nfet") {
            Some(Polarity::N)
        } else if base.starts_with("pfet") || base.starts_with("special_pfet") {
            Some(Polarity::P)
        } else {
            None
        }
    }
}

/// one extracted transistor finger; lengths in um, areas in um^2
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub polarity: Polarity,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub w: f64,
    pub l: f64,
    /// zero when the netlist gives none, as the kit CDL
    pub ad: f64,
    pub as_: f64,
    pub pd: f64,
    pub ps: f64,
    /// parallel copies, m times mult of a CDL line; 1 for every extracted finger
    pub multiplier: u32,
    /// length-of-diffusion geometry; none where the netlist gives no sa and sb
    #[serde(default)]
    pub stress: Option<Stress>,
}

/// BSIM4 length-of-diffusion geometry of one finger in um: sa and sb from either gate edge to the edge
/// of the active area, and sd to the next gate where the active area holds one
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Stress {
    pub sa: f64,
    pub sb: f64,
    pub sd: Option<f64>,
}

impl Device {
    /// the model name with the kit prefix, as ngspice and netgen know it
    pub fn full_model(&self) -> String {
        if self.model.starts_with(MODEL_PREFIX) {
            self.model.clone()
        } else {
            format!("{MODEL_PREFIX}{}", self.model)
        }
    }

    /// total width of the parallel copies
    pub fn total_width(&self) -> f64 {
        self.w * self.multiplier as f64
    }

    /// The finger longer by a bias dL (um), which must be a legal step of `legal`. The active area and the
    /// gate centre stay where they are drawn, so sa and sb each lose dL/2, and the diffusion on either side
    /// loses W dL/2 of area and dL of perimeter, taken from the terminal that the extraction gave it.
    pub fn biased(&self, bias: f64, legal: &Legal) -> Result<Device> {
        legal.check(&self.name, self.l, bias)?;
        let mut device = self.clone();
        let half = bias / 2.0;
        device.l += bias;
        let mut left = Vec::new();
        if let Some(stress) = device.stress.as_mut() {
            left.push(("sa", &mut stress.sa, half));
            left.push(("sb", &mut stress.sb, half));
        }
        left.extend([
            ("ad", &mut device.ad, device.w * half),
            ("as", &mut device.as_, device.w * half),
            ("pd", &mut device.pd, bias),
            ("ps", &mut device.ps, bias),
        ]);
        for (key, value, cut) in left {
            let reduced = *value - cut;
            if reduced <= 0.0 {
                bail!("a bias of {bias} um leaves {key} = {} um", number(reduced));
            }
            *value = reduced;
        }
        Ok(device)
    }

    /// the instance line of this finger as a subcircuit call on other nodes (drain, gate, source, body)
    pub fn line(&self, instance: &str, [drain, gate, source, body]: [&str; 4]) -> String {
        let mut text = format!(
            "{instance} {drain} {gate} {source} {body} {} ad={} pd={} as={} ps={} w={} l={}",
            self.full_model(),
            number(self.ad),
            number(self.pd),
            number(self.as_),
            number(self.ps),
            number(self.w),
            number(self.l),
        );
        if let Some(stress) = self.stress {
            write!(text, " sa={} sb={}", number(stress.sa), number(stress.sb)).unwrap();
            if let Some(sd) = stress.sd {
                write!(text, " sd={}", number(sd)).unwrap();
            }
        }
        if self.multiplier != 1 {
            write!(text, " m={}", self.multiplier).unwrap();
        }
        text
    }
}

/// the legal biases of a finger: whole grid steps from its drawn length up to the last length below the
/// upper edge of the drawn length's model bin
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Legal {
    pub step_nm: f64,
    /// grid steps from the drawn length to the last legal length
    pub steps: u32,
}

impl Legal {
    /// bias in nm of the last legal length
    pub fn last_nm(&self) -> f64 {
        f64::from(self.steps) * self.step_nm
    }

    /// a bias (um) of `name` drawn at `l` (um) on the grid, at zero or more and at most the last legal length
    pub fn check(&self, name: &str, l: f64, bias: f64) -> Result<()> {
        if !(self.step_nm.is_finite() && self.step_nm > 0.0) {
            bail!("{name} has a bias grid of {} nm, which must be a positive length", self.step_nm);
        }
        let nm = bias * 1e3;
        let grid = nm / self.step_nm;
        let on_grid = grid.is_finite() && (grid - grid.round()).abs() <= 1e-6;
        if !on_grid || grid.round() < 0.0 || grid.round() > f64::from(self.steps) {
            bail!(
                "{name} biased by {} nm is outside its legal range of 0 to {} nm in {} nm steps (l = {} to {} um)",
                number(nm),
                number(self.last_nm()),
                number(self.step_nm),
                number(l),
                number(l + self.last_nm() * 1e-3)
            );
        }
        Ok(())
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Capacitor {
    pub name: String,
    pub a: String,
    pub b: String,
    pub farads: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub capacitors: Vec<Capacitor>,
    /// pin directions of a CDL *.PININFO line (I, O or B); empty when there is none
    pub directions: BTreeMap<String, char>,
}

/// a statement with its continuation lines joined, numbered by its first line
struct Statement {
    line: usize,
    text: String,
}

impl Netlist {
    /// the single subcircuit of a SPICE or CDL text
    pub fn parse(text: &str) -> Result<Netlist> {
        let statements = statements(text);
        let starts: Vec<usize> = statements
            .iter()
            .enumerate()
            .filter(|(_, statement)| is_card(&statement.text, ".subckt"))
            .map(|(index, _)| index)
            .collect();
        match starts.len() {
            0 => bail!("the netlist holds no .subckt"),
            1 => {}
            count => bail!("the netlist holds {count} subcircuits; pick one by name"),
        }
        for statement in statements[..starts[0]].iter() {
            outside(statement)?;
        }
        let (netlist, end) = subcircuit(&statements, starts[0])?;
        for statement in statements[end + 1..].iter() {
            outside(statement)?;
        }
        Ok(netlist)
    }

    /// one subcircuit of a multi-cell file such as the kit CDL; other cells are not read
    pub fn pick(text: &str, name: &str) -> Result<Netlist> {
        let statements = statements(text);
        let start = statements
            .iter()
            .position(|statement| {
                is_card(&statement.text, ".subckt")
                    && statement.text.split_whitespace().nth(1).is_some_and(|found| found == name)
            })
            .with_context(|| format!("no subcircuit {name} in the netlist"))?;
        Ok(subcircuit(&statements, start)?.0)
    }

    /// the subcircuit text under another name, devices and capacitors unchanged
    pub fn to_spice(&self, name: &str) -> String {
        let mut text = String::new();
        writeln!(text, ".subckt {name} {}", self.ports.join(" ")).unwrap();
        for device in &self.devices {
            let instance =
                if device.name.starts_with(['X', 'x']) { device.name.clone() } else { format!("X{}", device.name) };
            let nodes = [device.drain.as_str(), &device.gate, &device.source, &device.bulk];
            writeln!(text, "{}", device.line(&instance, nodes)).unwrap();
        }
        for capacitor in &self.capacitors {
            writeln!(text, "{} {} {} {}f", capacitor.name, capacitor.a, capacitor.b, number(capacitor.farads * 1e15))
                .unwrap();
        }
        text.push_str(".ends\n");
        text
    }

    /// the netlist with each named finger longer by its bias dL (um), as `Device::biased` moves it, each
    /// within the range that `legal` gives the finger
    pub fn biased(&self, biases: &[(String, f64)], legal: &dyn Fn(&Device) -> Result<Legal>) -> Result<Netlist> {
        let mut changed = self.clone();
        for (finger, bias) in biases {
            let device = changed
                .devices
                .iter_mut()
                .find(|device| device.name == *finger)
                .with_context(|| format!("finger {finger} is not a device of {}", self.name))?;
            let range = legal(device).with_context(|| format!("the legal lengths of {finger} of {}", self.name))?;
            *device = device.biased(*bias, &range).with_context(|| format!("{finger} of {}", self.name))?;
        }
        Ok(changed)
    }
}

/// shortest decimal text after rounding away the last bits of a unit conversion
pub fn number(value: f64) -> String {
    let rounded: f64 = format!("{value:.12e}").parse().unwrap();
    format!("{rounded}")
}

/// a SPICE number with an optional scale suffix (f, p, n, u, m, k, meg, g, t) and unit letters after it
pub fn parse_number(text: &str) -> Result<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower
        .char_indices()
        .find(|&(index, character)| {
            character.is_ascii_alphabetic()
                && !(character == 'e'
                    && lower[index + 1..].starts_with(|next: char| next.is_ascii_digit() || next == '-' || next == '+'))
        })
        .map(|(index, _)| index)
        .unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let exponent = if suffix.starts_with("meg") {
        6
    } else {
        match suffix.chars().next() {
            None => 0,
            Some('f') => -15,
            Some('p') => -12,
            Some('n') => -9,
            Some('u') => -6,
            Some('m') => -3,
            Some('k') => 3,
            Some('g') => 9,
            Some('t') => 12,
            Some(_) => bail!("{text} has an unknown scale suffix"),
        }
    };

    // the scale goes into the decimal exponent so that 0.0123f reads exactly as 0.0123e-15
    let (digits, written) = match mantissa.split_once('e') {
        Some((digits, written)) => (digits, written.parse::<i32>().with_context(|| format!("{text} is not a number"))?),
        None => (mantissa, 0),
    };
    if digits.is_empty()
        || !digits
            .trim_start_matches(['-', '+'])
            .chars()
            .all(|character| character.is_ascii_digit() || character == '.')
    {
        bail!("{text} is not a number");
    }
    format!("{digits}e{}", written + exponent).parse().with_context(|| format!("{text} is not a number"))
}

fn is_card(text: &str, card: &str) -> bool {
    text.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(card))
}

fn is_pininfo(text: &str) -> bool {
    text.len() >= 10 && text[..10].eq_ignore_ascii_case("*.pininfo ")
}

/// joins continuation lines; comment lines are dropped except *.PININFO
fn statements(text: &str) -> Vec<Statement> {
    let mut statements: Vec<Statement> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            match statements.last_mut() {
                Some(last) => {
                    last.text.push(' ');
                    last.text.push_str(rest.trim());
                }
                None => statements.push(Statement { line: index + 1, text: line.to_string() }),
            }
            continue;
        }
        if line.starts_with('*') && !is_pininfo(line) {
            continue;
        }
        statements.push(Statement { line: index + 1, text: line.to_string() });
    }
    statements
}

fn outside(statement: &Statement) -> Result<()> {
    if is_card(&statement.text, ".end") {
        return Ok(());
    }
    bail!("line {}: {} stands outside a subcircuit", statement.line, statement.text)
}

/// the subcircuit opened at `start`, and the index of its .ends
fn subcircuit(statements: &[Statement], start: usize) -> Result<(Netlist, usize)> {
    let head = &statements[start];
    let mut words = head.text.split_whitespace().skip(1);
    let name = words.next().with_context(|| format!("line {}: .subckt without a name", head.line))?.to_string();
    let mut ports = Vec::new();
    for word in words {
        if word.contains('=') {
            bail!("line {}: subcircuit parameters are not supported ({word})", head.line);
        }
        ports.push(word.to_string());
    }
    let mut netlist = Netlist { name, ports, devices: Vec::new(), capacitors: Vec::new(), directions: BTreeMap::new() };

    for (index, statement) in statements.iter().enumerate().skip(start + 1) {
        let context = || format!("line {}: {}", statement.line, statement.text);
        if is_card(&statement.text, ".ends") {
            if let Some(closing) = statement.text.split_whitespace().nth(1) {
                if closing != netlist.name {
                    bail!("line {}: .ends {closing} closes subcircuit {}", statement.line, netlist.name);
                }
            }
            return Ok((netlist, index));
        }
        if is_pininfo(&statement.text) {
            pininfo(&mut netlist, &statement.text).with_context(context)?;
            continue;
        }
        let first = statement.text.chars().next().unwrap().to_ascii_uppercase();
        match first {
            'X' => netlist.devices.push(transistor(&statement.text, true).with_context(context)?),
            'M' => netlist.devices.push(transistor(&statement.text, false).with_context(context)?),
            'C' => netlist.capacitors.push(capacitor(&statement.text).with_context(context)?),
            _ => bail!("line {}: unknown element {}", statement.line, statement.text),
        }
    }
    bail!("line {}: subcircuit {} has no .ends", head.line, netlist.name)
}

fn pininfo(netlist: &mut Netlist, text: &str) -> Result<()> {
    for entry in text.split_whitespace().skip(1) {
        let (pin, direction) = entry.split_once(':').with_context(|| format!("pin entry {entry} has no direction"))?;
        let direction = match direction.to_ascii_uppercase().as_str() {
            "I" => 'I',
            "O" => 'O',
            "B" => 'B',
            other => bail!("pin {pin} has an unknown direction {other}"),
        };
        if !netlist.ports.iter().any(|port| port == pin) {
            bail!("*.PININFO names {pin}, which is not a port of {}", netlist.name);
        }
        netlist.directions.insert(pin.to_string(), direction);
    }
    Ok(())
}

/// an X line calling a kit transistor or an M line of the CDL
fn transistor(text: &str, subcircuit_call: bool) -> Result<Device> {
    let words: Vec<&str> = text.split_whitespace().collect();
    let positional = words.iter().take_while(|word| !word.contains('=')).count();
    let parameters = &words[positional..];
    if positional != 6 {
        bail!("a transistor needs drain, gate, source, bulk and a model before its parameters");
    }
    let model = words[5];
    let polarity =
        Polarity::of_model(model).with_context(|| format!("unknown element: {model} is not a transistor model"))?;

    let mut values: BTreeMap<String, &str> = BTreeMap::new();
    for parameter in parameters {
        let (key, value) = parameter
            .split_once('=')
            .filter(|(key, value)| !key.is_empty() && !value.is_empty())
            .with_context(|| format!("garbled parameter {parameter}"))?;
        if values.insert(key.to_ascii_lowercase(), value).is_some() {
            bail!("parameter {key} is given twice");
        }
    }
    let read = |key: &str| -> Result<Option<f64>> { values.get(key).map(|value| parse_number(value)).transpose() };
    let w = read("w")?.context("the transistor has no w")?;
    let l = read("l")?.context("the transistor has no l")?;
    if !(w > 0.0 && l > 0.0) {
        bail!("w and l must be positive");
    }
    // an extracted device is written back with these parameters only, so another one would be lost
    if subcircuit_call {
        if let Some(key) = values
            .keys()
            .find(|key| !["w", "l", "ad", "as", "pd", "ps", "sa", "sb", "sd", "m", "mult"].contains(&key.as_str()))
        {
            bail!("parameter {key} of an extracted transistor is not carried into the decks");
        }
    }
    let areas = [read("ad")?, read("as")?, read("pd")?, read("ps")?];
    if subcircuit_call && areas.iter().any(Option::is_none) {
        bail!("an extracted transistor needs ad, as, pd and ps");
    }
    let [ad, as_, pd, ps] = areas.map(|value| value.unwrap_or(0.0));
    let mut multiplier = 1.0;
    for key in ["m", "mult"] {
        if let Some(value) = read(key)? {
            multiplier *= value;
        }
    }
    if multiplier < 1.0 || multiplier.fract() != 0.0 {
        bail!("the multiplier must be a positive whole number");
    }
    let stress = match (read("sa")?, read("sb")?, read("sd")?) {
        (None, None, None) => None,
        (Some(sa), Some(sb), sd) => {
            if !(sa > 0.0 && sb > 0.0 && sd.is_none_or(|sd| sd > 0.0)) {
                bail!("sa, sb and sd must be positive");
            }
            Some(Stress { sa, sb, sd })
        }
        _ => bail!("a transistor with one of sa, sb and sd needs both sa and sb"),
    };

    Ok(Device {
        name: words[0].to_string(),
        model: model.to_string(),
        polarity,
        drain: words[1].to_string(),
        gate: words[2].to_string(),
        source: words[3].to_string(),
        bulk: words[4].to_string(),
        w,
        l,
        ad,
        as_,
        pd,
        ps,
        multiplier: multiplier as u32,
        stress,
    })
}

fn capacitor(text: &str) -> Result<Capacitor> {
    let words: Vec<&str> = text.split_whitespace().collect();
    if words.len() != 4 {
        bail!("a capacitor needs two nets and a value");
    }
    let farads = parse_number(words[3])?;
    if farads < 0.0 {
        bail!("negative capacitance");
    }
    Ok(Capacitor { name: words[0].to_string(), a: words[1].to_string(), b: words[2].to_string(), farads })
}

#[cfg(test)]
mod tests {
    use super::*;

    const EXTRACTED: &str = "* title\n\n.subckt cell A Y VPWR VGND VPB VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15\nX1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15\nC0 Y A 0.0123f\nC1 A VNB 0\n.ends\n";

    #[test]
    fn extracted_form() {
        let netlist = Netlist::parse(EXTRACTED).unwrap();
        assert_eq!(netlist.name, "cell");
        assert_eq!(netlist.ports, ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]);
        assert_eq!(netlist.devices.len(), 2);
        let pfet = &netlist.devices[1];
        assert_eq!(
            (pfet.polarity, pfet.model.as_str(), pfet.w, pfet.l, pfet.ad, pfet.ps),
            (Polarity::P, "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 0.135, 2.52)
        );
        assert_eq!(netlist.capacitors[0].farads, 0.0123e-15);
        assert_eq!(netlist.capacitors[1].farads, 0.0);
    }

    #[test]
    fn cdl_form() {
        let text = "* library\n.SUBCKT one A Y VPWR VGND VPB VNB\n*.PININFO A:I Y:O VPWR:I VGND:I VPB:I VNB:I\nMMN0 Y A VGND VNB nfet_01v8 m=8 w=0.42 l=0.15 mult=1\n+ sa=0.265 sb=0.265 sd=0.28 topography=normal\n.ENDS one\n.SUBCKT two A Y\nQ1 A Y Y bjt\n.ENDS two\n";
        let netlist = Netlist::pick(text, "one").unwrap();
        let device = &netlist.devices[0];
        assert_eq!(
            (device.polarity, device.model.as_str(), device.multiplier, device.ad),
            (Polarity::N, "nfet_01v8", 8, 0.0)
        );
        assert_eq!(device.full_model(), "sky130_fd_pr__nfet_01v8");
        assert_eq!(device.stress, Some(Stress { sa: 0.265, sb: 0.265, sd: Some(0.28) }));
        assert!((device.total_width() - 3.36).abs() < 1e-12);
        assert_eq!(netlist.directions["Y"], 'O');

        assert!(Netlist::pick(text, "three").unwrap_err().to_string().contains("no subcircuit three"));
        let error = format!("{:#}", Netlist::pick(text, "two").unwrap_err());
        assert!(error.contains("line 8") && error.contains("unknown element"), "{error}");
        assert!(Netlist::parse(text).unwrap_err().to_string().contains("2 subcircuits"));
    }

    #[test]
    fn an_extracted_parameter_that_would_be_lost_fails() {
        let line = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15";
        assert!(transistor(line, true).is_ok());
        let error = transistor(&format!("{line} nf=2"), true).unwrap_err().to_string();
        assert!(error.contains("nf"), "{error}");
    }

    #[test]
    fn garbled_input() {
        let cases = [
            (EXTRACTED.replace("w=0.42", "w=0.4x2"), "line 4"),
            (EXTRACTED.replace("w=0.42", "w="), "garbled parameter"),
            (EXTRACTED.replace(" l=0.15\nX1", "\nX1"), "no l"),
            (EXTRACTED.replace("0.0123f", "0.0123f 7"), "line 6"),
            (EXTRACTED.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_generic_po"), "not a transistor model"),
            (EXTRACTED.replace("C1 A VNB 0", "R1 A VNB 10"), "unknown element"),
            (EXTRACTED.replace(".ends\n", ""), "has no .ends"),
            (EXTRACTED.replace("* title", "title without a star"), "outside a subcircuit"),
            (EXTRACTED.replace("VPB VNB\nX0", "VPB VNB\n*.PININFO Q:O\nX0"), "not a port"),
        ];
        for (text, expected) in cases {
            let error = format!("{:#}", Netlist::parse(&text).unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }

    #[test]
    fn numbers() {
        assert_eq!(parse_number("0.0123f").unwrap(), 0.0123e-15);
        assert_eq!(parse_number("1e+06u").unwrap(), 1.0);
        assert_eq!(parse_number("2meg").unwrap(), 2e6);
        assert_eq!(parse_number("1.5e-3").unwrap(), 1.5e-3);
        assert!(parse_number("1.5q").is_err());
        assert!(parse_number("f").is_err());
        assert_eq!(number(0.0123e-15 * 1e15), "0.0123");
    }

    const STRESSED: &str = "* title\n\n.subckt cell A Y VPWR VGND VPB VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15 sa=0.265 sb=0.54 sd=0.28\nX1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15 sa=0.27 sb=0.265\n.ends\n";

    #[test]
    fn a_bias_keeps_the_gate_centre_and_the_active_area() {
        let netlist = Netlist::parse(STRESSED).unwrap();
        let biased = netlist.biased(&[("X0".to_string(), 0.028)], &bin).unwrap();
        let (before, after) = (&netlist.devices[0], &biased.devices[0]);
        let close = |a: f64, b: f64| (a - b).abs() < 1e-12;
        assert!(close(after.l, 0.178));
        let (drawn, moved) = (before.stress.unwrap(), after.stress.unwrap());
        assert!(close(moved.sa, 0.251) && close(moved.sb, 0.526), "{moved:?}");
        assert!(close(moved.sa + after.l / 2.0, drawn.sa + before.l / 2.0));
        assert!(close(moved.sb + after.l / 2.0, drawn.sb + before.l / 2.0));
        assert_eq!(moved.sd, drawn.sd);

        // W dL/2 of area and dL of perimeter off each side
        assert!(close(after.ad, 0.0588 - 0.42 * 0.014) && close(after.as_, 0.1113 - 0.42 * 0.014));
        assert!(close(after.pd, 0.7 - 0.028) && close(after.ps, 1.37 - 0.028));
        assert_eq!(biased.devices[1], netlist.devices[1]);
        assert_eq!(biased.capacitors, netlist.capacitors);

        // the written form carries the moved geometry
        let line = biased.to_spice("cell").lines().nth(1).unwrap().to_string();
        assert!(line.ends_with("w=0.42 l=0.178 sa=0.251 sb=0.526 sd=0.28"), "{line}");

        // a netlist without geometry moves its areas only
        let plain = Netlist::parse(EXTRACTED).unwrap().biased(&[("X1".to_string(), 0.002)], &bin).unwrap();
        assert!(plain.devices[1].stress.is_none() && close(plain.devices[1].ad, 0.135 - 0.001));
    }

    /// the 2 nm grid of the 0.15 to 0.18 um bin, legal to 28 nm
    fn bin(_: &Device) -> Result<Legal> {
        Ok(Legal { step_nm: 2.0, steps: 14 })
    }

    #[test]
    fn a_bias_past_the_geometry_or_of_no_finger_fails() {
        let netlist = Netlist::parse(STRESSED).unwrap();

        // sa 0.265 um of X0 goes at a bias of 0.53 um, the 0.135 um^2 drain of X1 at 0.27 um, on a grid
        // reaching far enough to tell
        let far = |_: &Device| Ok(Legal { step_nm: 2.0, steps: 1000 });
        let error = format!("{:#}", netlist.biased(&[("X0".to_string(), 0.53)], &far).unwrap_err());
        assert!(error.contains("X0") && error.contains("sa = 0"), "{error}");
        let error = format!("{:#}", netlist.biased(&[("X1".to_string(), 0.3)], &far).unwrap_err());
        assert!(error.contains("X1") && error.contains("ad = -0.015"), "{error}");
        assert!(netlist.biased(&[("X1".to_string(), 0.268)], &far).is_ok());

        let error = netlist.biased(&[("X7".to_string(), 0.002)], &bin).unwrap_err();
        assert_eq!(error.to_string(), "finger X7 is not a device of cell");
        let refused = |_: &Device| -> Result<Legal> { bail!("no model bin holds it") };
        let error = format!("{:#}", netlist.biased(&[("X0".to_string(), 0.002)], &refused).unwrap_err());
        assert_eq!(error, "the legal lengths of X0 of cell: no model bin holds it");
    }

    #[test]
    fn a_bias_off_the_grid_below_zero_or_past_the_bin_fails_naming_the_finger_and_its_range() {
        let device = &Netlist::parse(STRESSED).unwrap().devices[0];
        let legal = bin(device).unwrap();
        for nm in [28.0, 2.0, 0.0] {
            let biased = device.biased(nm * 1e-3, &legal).unwrap();
            assert!((biased.l - 0.15 - nm * 1e-3).abs() < 1e-12, "{nm}");
        }
        let range = "outside its legal range of 0 to 28 nm in 2 nm steps (l = 0.15 to 0.178 um)";
        for nm in [30.0, 3.0, 1.1, -2.0, 28.002, f64::NAN, f64::INFINITY] {
            let error = device.biased(nm * 1e-3, &legal).unwrap_err().to_string();
            assert!(error.starts_with("X0 biased by ") && error.ends_with(range), "{nm}: {error}");
        }
        let error = device.biased(0.002, &Legal { step_nm: 0.0, steps: 14 }).unwrap_err().to_string();
        assert!(error.contains("a bias grid of 0 nm"), "{error}");
    }

    #[test]
    fn geometry_reads_back_and_must_be_whole() {
        let netlist = Netlist::parse(STRESSED).unwrap();
        assert_eq!(netlist.devices[0].stress, Some(Stress { sa: 0.265, sb: 0.54, sd: Some(0.28) }));
        assert_eq!(netlist.devices[1].stress, Some(Stress { sa: 0.27, sb: 0.265, sd: None }));
        assert_eq!(Netlist::parse(&netlist.to_spice("cell")).unwrap().devices, netlist.devices);
        for (from, to) in [(" sb=0.54", ""), (" sa=0.27", ""), (" sa=0.265", " sa=0"), (" sd=0.28", " sd=-1")] {
            let text = STRESSED.replacen(from, to, 1);
            assert!(Netlist::parse(&text).is_err(), "{from} to {to}");
        }
    }

    #[test]
    fn spice_round_trip() {
        let netlist = Netlist::parse(EXTRACTED).unwrap();
        let text = netlist.to_spice("renamed");
        assert!(text.starts_with(".subckt renamed A Y VPWR VGND VPB VNB\n"));
        let again = Netlist::parse(&text).unwrap();
        assert_eq!(again.name, "renamed");
        assert_eq!(again.devices, netlist.devices);
        assert_eq!(again.capacitors, netlist.capacitors);
    }
}
