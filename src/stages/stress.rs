use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};

use crate::plumbing::{testing, Project};
use crate::spice::deck;
use crate::spice::netlist::{number, parse_number, Device, Netlist, Stress, MODEL_PREFIX};
use crate::spice::runner::{Runner, Tally};
use crate::spice::{Job, Measures};
use crate::stages::devices::Copies;
use crate::stages::kit::{self, Kit};

const NFET: &str = "nfet_01v8";

/// the layout's sa and sb of a21oi_1's A2 nfet (X5), and the CDL's value on every device, in um
const LAYOUT: Stress = Stress { sa: 1.14, sb: 0.265, sd: None };
const CDL: Stress = Stress { sa: 0.265, sb: 0.265, sd: None };

/// ngspice and the hand figure may differ by this share of the hand figure. The drain current, which the
/// stress changes, drops across the source resistance (rsh times nrs) and biases the body by tens of uV, so
/// ngspice's shift at Vds = VDD sits about 0.02% under the formula.
const AGREEMENT: f64 = 1e-3;

/// the model card parameters of the length-of-diffusion threshold shift and of its mobility term
const PARAMETERS: [&str; 16] = [
    "kvth0", "lkvth0", "wkvth0", "pkvth0", "llodvth", "wlodvth", "stk2", "lodk2", "steta0", "lodeta0", "saref",
    "sbref", "wlod", "ku0", "xl", "xw",
];

/// the stress parameters of one model bin, as its card gives them (metres)
struct Card {
    model: String,
    values: BTreeMap<&'static str, f64>,
}

impl Card {
    /// a value given as an expression of .param values is not evaluated, so it fails with its name
    fn read(statement: &str) -> Result<Card> {
        let model = statement.split_whitespace().nth(1).unwrap_or("").to_string();
        let mut values = BTreeMap::new();
        for key in PARAMETERS {
            let text = kit::model_value(statement, key).with_context(|| format!("model {model} has no {key}"))?;
            if text.starts_with('{') || text.starts_with('\'') {
                bail!("{key} of model {model} is the expression {text}, which is not evaluated here");
            }
            let value = parse_number(&text).with_context(|| format!("{key} of model {model}"))?;
            values.insert(key, value);
        }
        Ok(Card { model, values })
    }

    fn value(&self, key: &str) -> f64 {
        self.values[key]
    }

    /// BSIM4's threshold shift (V) of a single finger at sa and sb against the model's reference stress,
    /// from w, l, sa and sb in um as the kit's `scale=1.0u` gives them to the model
    fn shift(&self, w: f64, l: f64, stress: Stress) -> Result<f64> {
        // The body is tied to the source, so the K2 term of Vth (K2 times Vbseff) sees only the uV of the
        // source drop, and stk2 is left out. The eta0 term moves DIBL at any Vds, so a card with one fails.
        if self.value("steta0") != 0.0 {
            bail!(
                "steta0 of model {} is {}, whose DIBL term the hand figure leaves out",
                self.model,
                self.value("steta0")
            );
        }
        let [w, l, sa, sb] = [w, l, stress.sa, stress.sb].map(|length| length * 1e-6);

        // BSIM4 takes the drawn length and width here, not Leff and Weff
        let length = (l + self.value("xl")).powf(self.value("llodvth"));
        let width = (w + self.value("xw") + self.value("wlod")).powf(self.value("wlodvth"));
        let kstress = 1.0
            + self.value("lkvth0") / length
            + self.value("wkvth0") / width
            + self.value("pkvth0") / (length * width);

        let inverse = |distance: f64| 1.0 / (distance + l / 2.0);
        let offset = inverse(sa) + inverse(sb) - inverse(self.value("saref")) - inverse(self.value("sbref"));
        Ok(self.value("kvth0") / kstress * offset)
    }
}

/// the ngspice shift must have the sign of the hand figure and lie within `share` of it
fn agrees(ngspice: f64, hand: f64, share: f64) -> Result<()> {
    if !(ngspice.is_finite() && hand.is_finite()) || hand == 0.0 {
        bail!("ngspice shift {ngspice:e} V and hand figure {hand:e} V cannot be compared");
    }
    if ngspice.signum() != hand.signum() {
        bail!("ngspice shift {:.3} mV has the other sign than the hand figure {:.3} mV", ngspice * 1e3, hand * 1e3);
    }
    let apart = (ngspice - hand).abs() / hand.abs();
    if apart > share {
        bail!(
            "ngspice shift {:.3} mV and hand figure {:.3} mV are {:.3}% apart, over {}%",
            ngspice * 1e3,
            hand * 1e3,
            apart * 100.0,
            share * 100.0
        );
    }
    Ok(())
}

/// one finger of a committed netlist, with no sa and sb whatever the netlist gives
fn finger(project: &Project, cell: &str, name: &str) -> Device {
    let text = std::fs::read_to_string(project.netlist_path(cell)).unwrap();
    let netlist = Netlist::parse(&text).unwrap();
    let mut device = netlist.devices.into_iter().find(|device| device.name == name).unwrap();
    assert_eq!(device.model, format!("{MODEL_PREFIX}{NFET}"), "{name} of {cell}");
    device.stress = None;
    device
}

/// the .model statement of the bin that holds the finger
fn statement(project: &Project, kit: &Kit, device: &Device) -> String {
    let bin = kit::bin_of(&kit.bins, NFET, device.l, device.w).unwrap();
    let [_, models, _] = kit::kit_files(project);
    let cards = kit::model_cards(&std::fs::read_to_string(&models).unwrap(), NFET).unwrap();
    cards.into_iter().find(|(found, _)| found == bin).unwrap().1
}

/// one finger on its own drain and gate with source and body at ground, its vth and drain current
/// printed, and its sa and sb as ngspice holds them where it has them
fn add(copies: &mut Copies, copy: &str, device: &Device, stress: Option<Stress>, (gate, drain): (f64, f64)) {
    let finger = Device { stress, ..device.clone() };
    let [drain_node, gate_node] = [format!("d_{copy}"), format!("g_{copy}")];
    copies.lines.push(finger.line(&format!("X{copy}"), [drain_node.as_str(), &gate_node, "0", "0"]));
    copies.source(&drain_node, number(drain));
    copies.source(&gate_node, number(gate));

    let model = format!("@m.x{copy}.m{}", finger.full_model());
    copies.print(&format!("vth_{copy}"), &format!("{model}[vth]"));
    copies.current(&format!("id_{copy}"), &drain_node);
    if stress.is_some() {
        copies.print(&format!("sa_{copy}"), &format!("{model}[sa]"));
        copies.print(&format!("sb_{copy}"), &format!("{model}[sb]"));
    }
}

/// the threshold shift of each copy against `plain`, checked against the hand figure and printed; the
/// copy's sa and sb as ngspice holds them must be the ones given, scaled from um to m
fn compare(measures: &Measures, card: &Card, device: &Device, plain: &str, copy: &str, stress: Stress) -> f64 {
    for (key, given) in [("sa", stress.sa), ("sb", stress.sb)] {
        let held = measures[&format!("{key}_{copy}")];
        assert!((held - given * 1e-6).abs() < 1e-9 * given * 1e-6, "{key} of {copy}: {held:e} m for {given} um");
    }
    let ngspice = measures[&format!("vth_{copy}")] - measures[&format!("vth_{plain}")];
    let hand = card.shift(device.w, device.l, stress).unwrap();
    let current = measures[&format!("id_{copy}")] / measures[&format!("id_{plain}")] - 1.0;
    eprintln!(
        "{copy}: W {} um, L {} um, sa {} um, sb {} um: vth shift {:.4} mV from ngspice, {:.4} mV from the BSIM4 formula, Ivt {:+.2}%",
        device.w,
        device.l,
        stress.sa,
        stress.sb,
        ngspice * 1e3,
        hand * 1e3,
        current * 100.0
    );
    if let Err(error) = agrees(ngspice, hand, AGREEMENT) {
        panic!("{copy}: {error}");
    }
    hand
}

#[test]
fn a_shift_just_past_the_bound_or_of_the_other_sign_fails() {
    let hand = 0.02;
    agrees(hand * 1.0009, hand, 1e-3).unwrap();
    agrees(hand * 0.9991, hand, 1e-3).unwrap();
    agrees(-hand * 1.0009, -hand, 1e-3).unwrap();
    for ngspice in [hand * 1.0011, hand * 0.9989, -hand, hand * 2.0, hand / 2.0, f64::NAN] {
        assert!(agrees(ngspice, hand, 1e-3).is_err(), "{ngspice}");
    }
    let message = agrees(-hand, hand, 1e-3).unwrap_err().to_string();
    assert!(message.contains("other sign"), "{message}");
    assert!(agrees(hand, 0.0, 1e-3).is_err());
}

#[test]
fn a_stress_parameter_missing_garbled_or_written_as_an_expression_fails_naming_it() {
    let (_folder, project) = testing::project(&["sky130_fd_sc_hd__a21oi_1"]);
    let kit = kit::run(&project).unwrap();
    let device = finger(&project, "sky130_fd_sc_hd__a21oi_1", "X5");
    let statement = &statement(&project, &kit, &device);
    Card::read(statement).unwrap();

    let model = statement.split_whitespace().nth(1).unwrap();
    let kvth0 = format!("kvth0 = {}", kit::model_value(statement, "kvth0").unwrap());
    assert!(statement.contains(&kvth0));
    for (replaced, expected) in [
        ("kvth0 = {9.8e-9*sw_lod}".to_string(), format!("kvth0 of model {model} is the expression {{9.8e-9*sw_lod}}")),
        ("kvth0 = 9.8x-9".to_string(), format!("kvth0 of model {model}")),
        ("kvthzero = 9.8e-9".to_string(), format!("model {model} has no kvth0")),
    ] {
        let changed = statement.replace(&kvth0, &replaced);
        let message = format!("{:#}", Card::read(&changed).err().unwrap());
        assert!(message.starts_with(&expected), "{message}");
    }

    // a card with an eta0 term
    let steta0 = format!("steta0 = {}", kit::model_value(statement, "steta0").unwrap());
    let card = Card::read(&statement.replace(&steta0, "steta0 = 1e-9")).unwrap();
    let message = card.shift(device.w, device.l, LAYOUT).unwrap_err().to_string();
    assert!(message.contains("steta0 of model") && message.contains("DIBL"), "{message}");
}

#[test]
fn the_threshold_shift_of_sa_and_sb_agrees_with_the_bsim4_formula() {
    let cells = ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__clkinv_8"];
    let (_folder, project) = testing::project(&cells);
    let kit = kit::run(&project).unwrap();
    let vdd = kit.header.nom_voltage;
    let bias = (project.config.devices.vt_gate_volts, vdd);

    // a21oi_1's A2 finger and a W 0.42 um finger of clkinv_8
    let a2 = finger(&project, cells[0], "X5");
    let narrow = finger(&project, cells[1], "X0");
    assert_eq!((a2.w, a2.l, narrow.w, narrow.l), (0.65, 0.15, 0.42, 0.15));
    let a2_card = Card::read(&statement(&project, &kit, &a2)).unwrap();
    let narrow_card = Card::read(&statement(&project, &kit, &narrow)).unwrap();
    for card in [&a2_card, &narrow_card] {
        let values: Vec<String> = card.values.iter().map(|(key, value)| format!("{key} {value:e}")).collect();
        eprintln!("{}: {}", card.model, values.join(", "));
    }

    let mut copies = Copies::default();
    add(&mut copies, "a2_none", &a2, None, bias);
    add(&mut copies, "a2_layout", &a2, Some(LAYOUT), bias);
    add(&mut copies, "a2_cdl", &a2, Some(CDL), bias);
    add(&mut copies, "narrow_none", &narrow, None, bias);
    add(&mut copies, "narrow_cdl", &narrow, Some(CDL), bias);
    let gmin = project.config.spice.gmin;
    let values = [
        ("device", format!("{NFET} threshold against sa and sb")),
        ("kit", kit.spice_lines.join("\n")),
        ("temp", format!("{}", kit.header.nom_temperature)),
        ("options", deck::options(gmin)),
        ("copies", copies.lines.join("\n")),
        ("measures", copies.measures.join("\n")),
    ];
    let text = deck::render(deck::DEVICE_VT, &values).unwrap();
    let job = Job {
        name: "stress_vth".to_string(),
        deck: text.clone(),
        retry: text,
        measures: copies.names,
        copies: 5,
        gmin,
    };
    let runner = Runner::new(&project.build(), 1).unwrap();
    let measures = runner.run(&[job], "stress", &Tally::default()).unwrap().remove(0);

    let layout = compare(&measures, &a2_card, &a2, "a2_none", "a2_layout", LAYOUT);
    let uniform = compare(&measures, &a2_card, &a2, "a2_none", "a2_cdl", CDL);
    let narrow_uniform = compare(&measures, &narrow_card, &narrow, "narrow_none", "narrow_cdl", CDL);
    assert!(layout > 0.0 && uniform > layout, "{layout} V, {uniform} V");

    // the figure of the vubias architecture, Stress geometry, given to the millivolt
    assert!((narrow_uniform * 1e3 - 28.0).abs() <= 0.5, "{narrow_uniform} V");
}
