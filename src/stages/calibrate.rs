use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};

use crate::cost::{self, Clock};
use crate::decks::arc::{self, ArcBench, Store, Variant};
use crate::decks::leakage::{LeakageCopy, LeakageDeck, LeakageState};
use crate::liberty::table::TableKind;
use crate::plumbing::{Input, Project};
use crate::spice::netlist::{number, Netlist, MODEL_PREFIX};
use crate::spice::runner::{Runner, Tally};
use crate::spice::Job;
use crate::stages::base::{self, Base};
use crate::stages::delay::{self, Basis, DelayModel, DeviceMap, GridTolerance, TableMaps};
use crate::stages::devices::{self, Devices};
use crate::stages::estimate::{self, StateEstimate};
use crate::stages::kit::{self, Kit};
use crate::stages::logic::{Logic, LogicalDevice};
use crate::stages::surrogate::{self, Bias, GateCharge, Interaction, LeakageModel, Settings};
pub use crate::stages::surrogate::{Response, StateMoves, Surrogate};

/// the cost record of the delay calibration, beside the calibrate stage's own
pub const DELAY_STAGE: &str = "delay calibration";

fn inputs(project: &Project, cell: &str) -> Vec<Input> {
    vec![
        Input::File(project.kit_path()),
        Input::File(project.netlist_path(cell)),
        Input::File(project.logic_path(cell)),
        Input::File(project.base_path(cell)),
        Input::File(project.devices_path()),
        Input::Config("spice"),
        Input::Config("base"),
        Input::Config("devices"),
        Input::Config("calibrate"),
        Input::Limit("arc_error_pct"),
        Input::Limit("arc_error_ps"),
        Input::Ngspice,
    ]
}

/// expanding the kit's transistor subcircuits takes most of a leakage deck's time and grows faster than
/// the transistor instances in it (about 19 s for 720 in one a21oi_1 deck against 3 s for 192), so the
/// lengths of a device are spread over decks of up to about this many instances
const DECK_TRANSISTORS: usize = 200;

/// one response deck: a subcircuit of the cell for each of some legal lengths of one device, a copy of
/// each in every state, lengths in order
struct Sweep {
    job: Job,
    copies: Vec<LeakageCopy>,
}

/// 0.152 um written as L0p152, for subcircuit and deck names
fn length_tag(length: f64) -> String {
    format!("L{}", number(length).replace('.', "p"))
}

/// subcircuit name of a cell with one device at one length
fn subcircuit(cell: &str, device: &str, length: f64) -> String {
    format!("{cell}__{device}_{}", length_tag(length))
}

/// legal lengths of a logical device, which its fingers must share
fn lengths(project: &Project, kit: &Kit, logic: &Logic, netlist: &Netlist, device: &LogicalDevice) -> Result<Vec<f64>> {
    let model = device.model.strip_prefix(MODEL_PREFIX).unwrap_or(&device.model);
    if device.fingers.is_empty() {
        bail!("logical device {} of {} has no finger", device.name, logic.cell);
    }
    let mut found: Option<Vec<f64>> = None;
    for finger in &device.fingers {
        let extracted = netlist.devices.iter().find(|extracted| extracted.name == *finger).with_context(|| {
            format!("finger {finger} of logical device {} is not in the netlist of {}", device.name, logic.cell)
        })?;
        if extracted.l != device.l || extracted.model.strip_prefix(MODEL_PREFIX).unwrap_or(&extracted.model) != model {
            bail!(
                "finger {finger} of logical device {} is a {} of l={} um in the netlist, where the logic gives a {} of l={} um",
                device.name,
                extracted.model,
                extracted.l,
                device.model,
                device.l
            );
        }
        let legal = kit::legal_lengths(&kit.bins, model, device.l, extracted.w, project.config.devices.step_nm)
            .with_context(|| format!("finger {finger} of logical device {} of {}", device.name, logic.cell))?;
        match &found {
            Some(lengths) if *lengths != legal => bail!(
                "fingers of logical device {} of {} have different legal lengths ({lengths:?} and {legal:?} um)",
                device.name,
                logic.cell
            ),
            _ => found = Some(legal),
        }
    }
    let lengths = found.unwrap_or_default();
    if lengths.first() != Some(&device.l) {
        bail!("the legal lengths {lengths:?} um of {} of {} do not start at its drawn length", device.name, logic.cell);
    }
    Ok(lengths)
}

/// the legal lengths of a device and the decks that hold them, in order
fn sweeps(
    project: &Project,
    kit: &Kit,
    logic: &Logic,
    netlist: &Netlist,
    deck: &LeakageDeck,
    device: &LogicalDevice,
    transistors: usize,
) -> Result<(Vec<f64>, Vec<Sweep>)> {
    let lengths = lengths(project, kit, logic, netlist, device)?;
    let per_deck = (transistors / (logic.state_count() * netlist.devices.len()).max(1)).max(1);
    let mut sweeps = Vec::new();
    let states: Vec<usize> = (0..logic.state_count()).collect();
    for (group, chunk) in lengths.chunks(per_deck).enumerate() {
        // a deck of the drawn length alone is the base stage's own leakage deck, which the cache serves
        if chunk == [device.l] {
            let (job, copies) = deck.states(&states)?;
            sweeps.push(Sweep { job, copies });
            continue;
        }
        let mut subcircuits = String::new();
        let mut copies = Vec::new();
        for (offset, &length) in chunk.iter().enumerate() {
            let index = group * per_deck + offset;
            let name = subcircuit(&logic.cell, &device.name, length);
            let biased = at_length(kit, project.config.devices.step_nm, netlist, device, length)
                .with_context(|| format!("logical device {} of {}", device.name, logic.cell))?;
            subcircuits.push_str(&biased.to_spice(&name));
            for &state in &states {
                copies.push(LeakageCopy { subcircuit: name.clone(), state, key: format!("{state}l{index}") });
            }
        }
        let (first, last) = (chunk[0], chunk[chunk.len() - 1]);
        let title = format!("{}, {} at {first} to {last} um", logic.cell, device.name);
        let name = format!("{}_response_{}_{}_{}", logic.cell, device.name, length_tag(first), length_tag(last));
        let job = deck.job(&title, name, &subcircuits, &copies)?;
        sweeps.push(Sweep { job, copies });
    }
    Ok((lengths, sweeps))
}

/// the netlist with every finger of a logical device at length `l` (um)
fn at_length(kit: &Kit, step_nm: f64, netlist: &Netlist, device: &LogicalDevice, l: f64) -> Result<Netlist> {
    let biases: Vec<(String, f64)> = device.fingers.iter().map(|finger| (finger.clone(), l - device.l)).collect();
    netlist.biased(&biases, &|finger| kit.legal(finger, step_nm))
}

/// the netlist with every finger of each biased logical device moved by its bias (nm), which must be a
/// legal bias on the grid of `step_nm` in the model bin of the device's drawn length
pub fn biased(kit: &Kit, step_nm: f64, logic: &Logic, netlist: &Netlist, bias: &Bias) -> Result<Netlist> {
    let mut biases = Vec::new();
    for (name, nm) in bias {
        let device = logic
            .devices
            .iter()
            .find(|device| device.name == *name)
            .with_context(|| format!("{name} is not a logical device of {}", logic.cell))?;
        for finger in &device.fingers {
            let extracted = netlist.devices.iter().find(|extracted| extracted.name == *finger).with_context(|| {
                format!("finger {finger} of logical device {name} is not in the netlist of {}", logic.cell)
            })?;
            let legal = kit.legal(extracted, step_nm).with_context(|| format!("{name} of {}", logic.cell))?;
            legal.check(&format!("{name} of {}", logic.cell), extracted.l, nm * 1e-3)?;
            biases.push((finger.clone(), nm * 1e-3));
        }
    }
    netlist
        .biased(&biases, &|finger| kit.legal(finger, step_nm))
        .with_context(|| format!("{} under the bias vector {}", logic.cell, shown(bias)))
}

/// `MMNA0+28 MMPB0+14` (nm), or `unbiased`
pub fn shown(bias: &Bias) -> String {
    if bias.is_empty() {
        return "unbiased".to_string();
    }
    let parts: Vec<String> = bias.iter().map(|(device, nm)| format!("{device}+{}", number(*nm))).collect();
    parts.join(" ")
}

/// every state of every named bias vector, the vectors spread over decks of up to about
/// `DECK_TRANSISTORS` instances; results by vector and then by state
pub fn vectors(
    deck: &LeakageDeck,
    step_nm: f64,
    logic: &Logic,
    netlist: &Netlist,
    vectors: &[(String, Bias)],
    what: &str,
    runner: &Runner,
    tally: &Tally,
) -> Result<Vec<Vec<LeakageState>>> {
    let count = logic.state_count();
    let per_deck = (DECK_TRANSISTORS / (count * netlist.devices.len()).max(1)).max(1);
    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    for (group, chunk) in vectors.chunks(per_deck).enumerate() {
        let mut subcircuits = String::new();
        let mut copies = Vec::new();
        for (offset, (_, bias)) in chunk.iter().enumerate() {
            let index = group * per_deck + offset;
            let subcircuit = format!("{}__{what}{index}", logic.cell);
            subcircuits.push_str(&biased(deck.kit(), step_nm, logic, netlist, bias)?.to_spice(&subcircuit));
            for state in 0..count {
                copies.push(LeakageCopy { subcircuit: subcircuit.clone(), state, key: format!("{state}v{index}") });
            }
        }
        let names: Vec<&str> = chunk.iter().map(|(name, _)| name.as_str()).collect();
        let title = format!("{}, {what} vectors {}", logic.cell, names.join(", "));
        let job = deck.job(&title, format!("{}_{what}_{group}", logic.cell), &subcircuits, &copies)?;
        jobs.push(job);
        plans.push(copies);
    }
    let measured = runner.run(&jobs, &format!("{} {what} vectors", logic.cell), tally)?;
    if measured.len() != jobs.len() {
        bail!("the runner returned {} results for {} {what} decks of {}", measured.len(), jobs.len(), logic.cell);
    }
    let mut results = Vec::new();
    for ((job, measures), copies) in jobs.iter().zip(&measured).zip(&plans) {
        let states = deck.read(job, measures, copies)?;
        results.extend(states.chunks(count).map(<[LeakageState]>::to_vec));
    }
    Ok(results)
}

/// the response table of every logical device
pub fn responses(
    project: &Project,
    kit: &Kit,
    logic: &Logic,
    netlist: &Netlist,
    runner: &Runner,
    tally: &Tally,
) -> Result<Vec<Response>> {
    if logic.devices.is_empty() {
        bail!("{} has no logical device", logic.cell);
    }
    for (index, device) in logic.devices.iter().enumerate() {
        if logic.devices[..index].iter().any(|other| other.name == device.name) {
            bail!("logical device {} of {} is listed twice", device.name, logic.cell);
        }
    }
    let deck = LeakageDeck::new(kit, logic, netlist, project.config.spice.gmin)?;
    let plans: Vec<(Vec<f64>, Vec<Sweep>)> = logic
        .devices
        .iter()
        .map(|device| sweeps(project, kit, logic, netlist, &deck, device, DECK_TRANSISTORS))
        .collect::<Result<_>>()?;
    let jobs: Vec<Job> = plans.iter().flat_map(|(_, sweeps)| sweeps.iter().map(|sweep| sweep.job.clone())).collect();
    let measured = runner.run(&jobs, &format!("{} leakage responses", logic.cell), tally)?;

    let count = logic.state_count();
    let mut measured = measured.iter();
    let mut responses = Vec::new();
    for (device, (lengths, sweeps)) in logic.devices.iter().zip(plans) {
        let mut power = Vec::new();
        let mut currents = Vec::new();
        for sweep in &sweeps {
            let measures = measured.next().context("the runner returned fewer results than decks")?;
            let states = deck.read(&sweep.job, measures, &sweep.copies)?;
            for row in states.chunks(count) {
                power.push(row.iter().map(|state| state.power).collect());
                currents.push(row.iter().map(|state| state.currents.clone()).collect());
            }
        }
        responses.push(Response { device: device.name.clone(), model: device.model.clone(), lengths, power, currents });
    }
    Ok(responses)
}

/// devices whose move exceeds the threshold, the largest move first
pub fn measured_dominant(moves: &BTreeMap<String, f64>, threshold_pct: f64) -> Vec<String> {
    let mut over: Vec<(&String, f64)> =
        moves.iter().filter(|(_, &value)| value > threshold_pct).map(|(device, &value)| (device, value)).collect();
    over.sort_by(|a, b| b.1.total_cmp(&a.1).then_with(|| a.0.cmp(b.0)));
    over.into_iter().map(|(device, _)| device.clone()).collect()
}

/// percent moves of one state over each device's legal lengths, and the nW change one step above drawn;
/// a device with a single legal length has no step
fn moves(responses: &[Response], state: usize, drawn: f64) -> (BTreeMap<String, f64>, BTreeMap<String, f64>) {
    let mut moves = BTreeMap::new();
    let mut one_step = BTreeMap::new();
    for response in responses {
        let column: Vec<f64> = response.power.iter().map(|row| row[state]).collect();
        let least = column.iter().cloned().fold(f64::INFINITY, f64::min);
        let greatest = column.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
        moves.insert(response.device.clone(), (greatest - least) / drawn * 100.0);
        if let [at_drawn, next, ..] = column[..] {
            one_step.insert(response.device.clone(), next - at_drawn);
        }
    }
    (moves, one_step)
}

/// moves and measured dominant devices of every state, beside the base stage's leakage
fn states(logic: &Logic, base: &Base, responses: &[Response], threshold_pct: f64) -> Result<Vec<StateMoves>> {
    let cell = &logic.cell;
    let first = responses.first().with_context(|| format!("{cell} has no response table"))?;
    if base.cell != *cell {
        bail!("the base result of {} was given for {cell}", base.cell);
    }
    let mut states = Vec::new();
    for state in 0..logic.state_count() {
        let when = logic.when(state);
        let anchor = base
            .leakage
            .iter()
            .find(|leakage| leakage.state == state)
            .with_context(|| format!("the base result of {cell} has no leakage of state {when}"))?;
        if anchor.when != when {
            bail!("state {state} of {cell} is {when}, where the base result gives {}", anchor.when);
        }
        let drawn = first.power[0][state];
        if !(drawn > 0.0 && anchor.power > 0.0) {
            bail!("state {when} of {cell} draws {drawn} nW in the response decks and {} nW in base", anchor.power);
        }

        let (moves, one_step) = moves(responses, state, drawn);
        let dominant = measured_dominant(&moves, threshold_pct);
        states.push(StateMoves { state, when, drawn, base: anchor.power, moves, one_step, dominant });
    }
    Ok(states)
}

/// Cg of every logical device at each of its legal lengths, summed over its fingers
fn gate_charges(
    logic: &Logic,
    netlist: &Netlist,
    devices: &Devices,
    responses: &[Response],
) -> Result<Vec<GateCharge>> {
    let mut gates = Vec::new();
    for (device, response) in logic.devices.iter().zip(responses) {
        let fingers = devices::fingers_of(logic, netlist, &device.name)?;
        let mut cg = Vec::new();
        for length in &response.lengths {
            let mut sum = 0.0;
            for finger in &fingers {
                sum +=
                    devices.cg(finger, *length).with_context(|| format!("Cg of {} of {}", device.name, logic.cell))?;
            }
            cg.push(sum);
        }
        gates.push(GateCharge { device: device.name.clone(), gate: device.gate.clone(), cg });
    }
    Ok(gates)
}

/// pairwise runs of each device that sets a weak node with every device of the group it feeds, both at
/// their last legal lengths, and the term each adds to the states whose structure holds the pair
fn interactions(
    surrogate: &mut Surrogate,
    deck: &LeakageDeck,
    logic: &Logic,
    netlist: &Netlist,
    runner: &Runner,
    tally: &Tally,
) -> Result<()> {
    let mut pairs: Vec<[String; 2]> = Vec::new();
    let mut by_state = Vec::new();
    for leakage in &logic.leakage {
        let found = surrogate::interaction_pairs(leakage);
        for pair in &found {
            if !pairs.contains(pair) {
                pairs.push(pair.clone());
            }
        }
        by_state.push((leakage.state, found));
    }
    if pairs.is_empty() {
        return Ok(());
    }
    let mut named = Vec::new();
    for pair in &pairs {
        let mut bias = Bias::new();
        for device in pair {
            bias.insert(device.clone(), surrogate.last_bias(device)?);
        }
        named.push((pair.join("_"), bias));
    }
    let measured = vectors(deck, surrogate.step_nm, logic, netlist, &named, "pair", runner, tally)?;

    let mut terms = Vec::new();
    for (state, found) in &by_state {
        let mut interactions = Vec::new();
        for pair in found {
            let index = pairs.iter().position(|known| known == pair).expect("every pair of a state is run");
            let mut interaction =
                Interaction { devices: pair.clone(), measured: measured[index][*state].power, term: 0.0 };
            interaction.term = surrogate.term(*state, &interaction)?;
            interactions.push(interaction);
        }
        terms.push((*state, interactions));
    }
    for (state, interactions) in terms {
        let model = surrogate
            .model
            .states
            .iter_mut()
            .find(|model| model.state == state)
            .with_context(|| format!("the leakage model of {} has no state {}", logic.cell, logic.when(state)))?;
        model.interactions = interactions;
    }
    Ok(())
}

/// the configured grid and dominance share and the legal lengths of every logical device, which the
/// response tables must have been taken at
pub fn settings(project: &Project, kit: &Kit, logic: &Logic, netlist: &Netlist) -> Result<Settings> {
    let mut lengths_of = BTreeMap::new();
    for device in &logic.devices {
        lengths_of.insert(device.name.clone(), lengths(project, kit, logic, netlist, device)?);
    }
    Ok(Settings {
        step_nm: project.config.devices.step_nm,
        dominant_pct: project.config.calibrate.dominant_pct,
        lengths: lengths_of,
    })
}

/// r and v of every logical device at each of its legal lengths, from the R and Ivt tables of its fingers
/// in parallel
fn bases(logic: &Logic, netlist: &Netlist, devices: &Devices, settings: &Settings) -> Result<Vec<Basis>> {
    let mut bases = Vec::new();
    for device in &logic.devices {
        let fingers = devices::fingers_of(logic, netlist, &device.name)?;
        let lengths =
            settings.lengths.get(&device.name).with_context(|| format!("no legal lengths of {}", device.name))?;
        let mut conductance = Vec::new();
        let mut current = Vec::new();
        for length in lengths {
            let (mut siemens, mut amperes) = (0.0, 0.0);
            for finger in &fingers {
                siemens += 1.0
                    / devices.r(finger, *length).with_context(|| format!("R of {} of {}", device.name, logic.cell))?;
                amperes += devices
                    .ivt(finger, *length)
                    .with_context(|| format!("Ivt of {} of {}", device.name, logic.cell))?;
            }
            conductance.push(siemens);
            current.push(amperes);
        }
        let r: Vec<f64> = conductance.iter().map(|siemens| conductance[0] / siemens - 1.0).collect();
        let v: Vec<f64> = current.iter().map(|amperes| amperes / current[0] - 1.0).collect();
        if r.iter().chain(&v).any(|value| !value.is_finite()) {
            bail!("the R or Ivt tables of {} of {} give a change that is not finite", device.name, logic.cell);
        }
        bases.push(Basis { device: device.name.clone(), r, v });
    }
    Ok(bases)
}

/// biased variants in a calibration or validation deck beside the copies of each of their side states, so
/// that a deck holds about as many copies as a base stage deck of one load
const DECK_PROBES: usize = 24;

/// variants of one deck, at least four
pub fn variants_per_deck(probes: usize) -> usize {
    (DECK_PROBES / probes.max(1)).max(4)
}

/// the delay maps of every table of the cell for every device with a legal bias
#[allow(clippy::too_many_arguments)]
fn delay_model(
    project: &Project,
    kit: &Kit,
    logic: &Logic,
    netlist: &Netlist,
    base: &Base,
    devices: &Devices,
    settings: &Settings,
    runner: &Runner,
    tally: &Tally,
) -> Result<DelayModel> {
    let config = &project.config;
    let bench = ArcBench::new(&config.base, config.spice.gmin, kit, logic, netlist, runner, tally)?;
    let calibrated: Vec<&LogicalDevice> = logic
        .devices
        .iter()
        .filter(|device| settings.lengths.get(&device.name).is_some_and(|lengths| lengths.len() > 1))
        .collect();
    let tolerance = GridTolerance {
        error_pct: project.limits.arc_error_pct,
        floor_ps: project.limits.arc_error_ps,
        share: config.calibrate.grid_tolerances,
        most_points: config.calibrate.grid_points,
    };
    let bases = bases(logic, netlist, devices, settings)?;
    delay_maps(bench, kit, base, settings, &calibrated, bases, tolerance)
}

/// The delay maps of the tables of every probe of `bench` for the devices `calibrated`. Each device is run
/// alone at its two calibration biases at the calibration points, in decks of the base stage's kind that
/// each hold an unbiased copy, so that every change is taken between copies that share their time steps.
fn delay_maps(
    bench: ArcBench,
    kit: &Kit,
    base: &Base,
    settings: &Settings,
    calibrated: &[&LogicalDevice],
    bases: Vec<Basis>,
    tolerance: GridTolerance,
) -> Result<DelayModel> {
    let (logic, netlist) = (bench.logic(), bench.netlist());
    let cell = &logic.cell;
    let (rows, columns) = delay::calibration_grid(&delay::base_tables(base), tolerance.into())
        .with_context(|| format!("the calibration points of {cell}"))?;
    let slews: Vec<f64> = rows.iter().map(|&row| base.index_1[row]).collect();
    let loads: Vec<f64> = columns.iter().map(|&column| base.index_2[column]).collect();

    // the unbiased cell first, then each device at both of its biases
    let mut variants = vec![Variant { subcircuit: format!("{cell}__drawn"), netlist: netlist.clone() }];
    let mut steps = BTreeMap::new();
    let mut biased = Vec::new();
    for device in calibrated {
        let lengths = &settings.lengths[&device.name];
        let pair = delay::calibration_steps(&device.name, lengths.len() - 1)?;
        steps.insert(device.name.clone(), pair);
        for step in pair {
            let netlist = at_length(kit, settings.step_nm, netlist, device, lengths[step])
                .with_context(|| format!("logical device {} of {cell}", device.name))?;
            biased.push(variants.len());
            variants.push(Variant { subcircuit: subcircuit(cell, &device.name, lengths[step]), netlist });
        }
    }
    let per_deck = variants_per_deck(bench.probes().len());
    let groups: Vec<Vec<usize>> =
        biased.chunks(per_deck).map(|chunk| std::iter::once(0).chain(chunk.iter().cloned()).collect()).collect();
    let bench = bench.with_variants("calibrate", variants, groups.clone())?;
    let probes = bench.probes().to_vec();

    let guide = arc::store_of(&base.arcs)?;
    let mut store = Store::new();
    let planned: Vec<(f64, Vec<f64>)> = slews.iter().map(|slew| (*slew, loads.clone())).collect();
    let mut decks = 0;
    if !groups.is_empty() {
        bench.simulate_guided(&planned, &mut store, Some(&guide), &mut decks)?;
    }

    // the place of each biased variant and of the unbiased copy of its deck
    let mut places = BTreeMap::new();
    for (group, members) in groups.iter().enumerate() {
        for (position, member) in members.iter().enumerate().skip(1) {
            places.insert(*member, (group, position));
        }
    }

    let mut tables = Vec::new();
    let mut spread: f64 = 0.0;
    for (probe_index, probe) in probes.iter().enumerate() {
        let arc = &logic.arcs[probe.arc];
        let side = &arc.side_states[probe.side];
        let found = base
            .arcs
            .iter()
            .find(|tables| tables.pin == arc.pin && tables.sense == arc.sense)
            .and_then(|tables| tables.side_states.iter().find(|found| found.when == side.when))
            .with_context(|| format!("the base result of {cell} has no side state {} of arc {}", side.when, arc.pin))?;
        for kind in TableKind::ALL {
            let unbiased = found.tables.get(kind);
            let mut maps = Vec::new();
            let mut variant = 1;
            for device in calibrated {
                let pair = &steps[&device.name];
                let basis = bases
                    .iter()
                    .find(|basis| basis.device == device.name)
                    .with_context(|| format!("no basis of {} of {cell}", device.name))?;
                let empty = vec![vec![0.0; columns.len()]; rows.len()];
                let mut changes = [empty.clone(), empty.clone()];
                let mut a = empty.clone();
                let mut g = empty;
                for (si, (&row, slew)) in rows.iter().zip(&slews).enumerate() {
                    for (ci, (&column, load)) in columns.iter().zip(&loads).enumerate() {
                        let entry = store
                            .get(&(arc::key(*slew), arc::key(*load)))
                            .with_context(|| format!("no calibration deck of {cell} at {slew} ns and {load} pF"))?;
                        let mut change = [0.0; 2];
                        for bias in 0..2 {
                            let (group, position) = places[&(variant + bias)];
                            let here = entry[bench.place(group, position, probe_index)][kind.index()];
                            let drawn = entry[bench.place(group, 0, probe_index)][kind.index()];
                            spread = spread.max((drawn - unbiased.values[row][column]).abs());
                            changes[bias][si][ci] = here - drawn;
                            change[bias] = here - drawn;
                        }
                        let r = [basis.r[pair[0]], basis.r[pair[1]]];
                        let v = [basis.v[pair[0]], basis.v[pair[1]]];
                        let [found_a, found_g] = delay::solve(r, v, change).with_context(|| {
                            format!(
                                "{} of {cell} in {} of arc {} side state {} at {slew} ns and {load} pF",
                                device.name,
                                kind.name(),
                                arc.pin,
                                side.when
                            )
                        })?;
                        a[si][ci] = found_a;
                        g[si][ci] = found_g;
                    }
                }
                maps.push(DeviceMap { device: device.name.clone(), changes, a, g });
                variant += 2;
            }
            tables.push(TableMaps { pin: arc.pin.clone(), sense: arc.sense, when: side.when.clone(), kind, maps });
        }
    }
    Ok(DelayModel { tolerance, slews, loads, steps, bases, tables, anchor_spread: spread })
}

/// the largest relative difference of any device's all-drawn power from the first device's, over every state
pub fn drawn_spread(responses: &[Response]) -> Result<f64> {
    let first = responses.first().context("no response table to compare")?;
    let mut spread: f64 = 0.0;
    for response in responses {
        for (value, reference) in response.power[0].iter().zip(&first.power[0]) {
            spread = spread.max(((value - reference) / reference).abs());
        }
    }
    Ok(spread)
}

/// the leakage response tables of one cell, written to build/surrogate
pub fn run(
    project: &Project,
    kit: &Kit,
    logic: &Logic,
    netlist: &Netlist,
    base: &Base,
    devices: &Devices,
    runner: &Runner,
) -> Result<Surrogate> {
    let clock = Clock::start();
    let cell = &logic.cell;
    let stamp = project.stamp(&inputs(project, cell))?;
    let tally = Tally::default();
    let responses = responses(project, kit, logic, netlist, runner, &tally)?;
    let states = states(logic, base, &responses, project.config.calibrate.dominant_pct)?;
    let spread = drawn_spread(&responses)?;
    let estimates = estimates(logic, netlist, base, devices, kit.header.nom_voltage)?;
    let gates = gate_charges(logic, netlist, devices, &responses)?;
    let mut surrogate = Surrogate {
        cell: cell.clone(),
        step_nm: project.config.devices.step_nm,
        dominant_pct: project.config.calibrate.dominant_pct,
        vdd: kit.header.nom_voltage,
        responses,
        states,
        estimates,
        model: LeakageModel { states: surrogate::states(logic)?, gates },
        delay: DelayModel::default(),
    };
    let deck = LeakageDeck::new(kit, logic, netlist, project.config.spice.gmin)?;
    interactions(&mut surrogate, &deck, logic, netlist, runner, &tally)?;
    let leakage_cost = tally.cost();

    let delay_clock = Clock::start();
    let delay_tally = Tally::default();
    let settings = settings(project, kit, logic, netlist)?;
    surrogate.delay = delay_model(project, kit, logic, netlist, base, devices, &settings, runner, &delay_tally)?;
    surrogate.check(logic, &settings)?;
    surrogate.delay.check_solved(base)?;
    project.write_result(&project.surrogate_path(cell), stamp, &surrogate)?;
    cost::record(project, "calibrate", Some(cell), clock, runner.workers(), leakage_cost)?;
    cost::record(project, DELAY_STAGE, Some(cell), delay_clock, runner.workers(), delay_tally.cost())?;

    let from_base = surrogate.states.iter().map(|state| state.base_difference().abs()).fold(0.0, f64::max);
    eprintln!(
        "calibrate {cell}: all-drawn leakage within {from_base:.1e} of base and {spread:.1e} between response decks"
    );
    Ok(surrogate)
}

/// the paper's estimate of every state over the paths that logic predicts
fn estimates(logic: &Logic, netlist: &Netlist, base: &Base, devices: &Devices, vdd: f64) -> Result<Vec<StateEstimate>> {
    logic
        .leakage
        .iter()
        .map(|predicted| {
            let measured = base
                .leakage
                .iter()
                .find(|state| state.state == predicted.state)
                .with_context(|| format!("base of {} has no state {}", logic.cell, predicted.when))?;
            estimate::state(logic, netlist, devices, vdd, predicted, measured.power)
                .with_context(|| format!("device-level estimate of {}", logic.cell))
        })
        .collect()
}

/// build/surrogate/CELL.json, after the base result it was made from has been checked, and checked against
/// the cell's logic
pub fn load(project: &Project, kit: &Kit, cell: &str) -> Result<Surrogate> {
    let (logic, netlist, base) = base::load(project, kit, cell)?;
    let path = project.surrogate_path(cell);
    let rerun = format!("vubias calibrate {cell}");
    let surrogate: Surrogate = project.read_result(&path, &inputs(project, cell), &rerun)?;
    let mismatch = || format!("{} does not match the logic of {cell}; run `{rerun}`", project.shown(&path));
    surrogate.check(&logic, &settings(project, kit, &logic, &netlist)?).with_context(mismatch)?;
    check_states(&surrogate, &logic, &base).with_context(mismatch)?;
    let tolerance = GridTolerance {
        error_pct: project.limits.arc_error_pct,
        floor_ps: project.limits.arc_error_ps,
        share: project.config.calibrate.grid_tolerances,
        most_points: project.config.calibrate.grid_points,
    };
    if surrogate.delay.tolerance != tolerance {
        let mismatch = mismatch();
        bail!(
            "{mismatch}: the delay maps were calibrated on points chosen at {:?}, where the configuration and the specification give {tolerance:?}",
            surrogate.delay.tolerance
        );
    }
    surrogate.delay.check_solved(&base).with_context(mismatch)?;
    Ok(surrogate)
}

/// every state's moves, one-step changes and dominant devices as the response tables and the base
/// result give them
fn check_states(surrogate: &Surrogate, logic: &Logic, base: &Base) -> Result<()> {
    let rebuilt = states(logic, base, &surrogate.responses, surrogate.dominant_pct)?;
    for expected in &rebuilt {
        if surrogate.states.iter().find(|stored| stored.state == expected.state) != Some(expected) {
            bail!(
                "the moves row of state {} in the response tables of {} differs from the one its responses and the base result give",
                expected.when,
                logic.cell
            );
        }
    }
    Ok(())
}

/// `vubias calibrate CELL`
pub fn command(project: &Project, cell: &str, jobs: usize) -> Result<()> {
    project.check_cell(cell)?;
    let kit = kit::load(project)?;
    let (logic, netlist, base) = base::load(project, &kit, cell)?;
    let devices = devices::load(project)?;
    let runner = Runner::new(&project.build(), jobs)?;
    run(project, &kit, &logic, &netlist, &base, &devices, &runner)?;
    Ok(())
}

#[cfg(test)]
pub mod testing {
    use super::*;

    /// legal lengths of a device drawn at 0.15 um in the kit's 0.15 to 0.18 um bin on a 2 nm grid
    pub const LENGTHS: usize = 15;

    /// whole response tables beside a base result, every device at its 15 legal lengths, and every power
    /// differing by device, length and state
    pub fn whole(logic: &Logic, base: &Base) -> Surrogate {
        let count = logic.state_count();
        let measured = |state: usize| base.leakage.iter().find(|leakage| leakage.state == state).unwrap().power;
        let responses: Vec<Response> = logic
            .devices
            .iter()
            .enumerate()
            .map(|(index, device)| {
                let steps = LENGTHS;
                let lengths: Vec<f64> =
                    (0..steps).map(|step| ((device.l + 0.002 * step as f64) * 1e6).round() / 1e6).collect();
                let power: Vec<Vec<f64>> = (0..steps)
                    .map(|step| {
                        let scale =
                            |state: usize| 1.0 - 0.001 * (step * (index + 1)) as f64 * (1.0 + 0.1 * state as f64);
                        (0..count).map(|state| measured(state) * scale(state)).collect()
                    })
                    .collect();
                let currents = power
                    .iter()
                    .map(|row| {
                        row.iter().map(|power| BTreeMap::from([("VPWR".to_string(), power * 1e-9 / 1.8)])).collect()
                    })
                    .collect();
                Response { device: device.name.clone(), model: device.model.clone(), lengths, power, currents }
            })
            .collect();
        let states = states(logic, base, &responses, 1.0).unwrap();
        let estimates = (0..count)
            .map(|state| {
                let error_pct = 5.0 * (state + 1) as f64;
                StateEstimate {
                    state,
                    when: logic.when(state),
                    estimate: measured(state) * (1.0 + error_pct / 100.0),
                    ngspice: measured(state),
                    error_pct,
                    weak: false,
                    ranking: Vec::new(),
                }
            })
            .collect();
        let gates = logic
            .devices
            .iter()
            .zip(&responses)
            .map(|(device, response)| GateCharge {
                device: device.name.clone(),
                gate: device.gate.clone(),
                cg: (0..response.lengths.len()).map(|step| 1e-15 * (1.0 + 0.01 * step as f64)).collect(),
            })
            .collect();
        let model = LeakageModel { states: surrogate::states(logic).unwrap(), gates };
        let mut surrogate = Surrogate {
            cell: logic.cell.clone(),
            step_nm: 2.0,
            dominant_pct: 1.0,
            vdd: 1.8,
            responses,
            states,
            estimates,
            model,
            delay: delay::testing::made(logic, base, LENGTHS),
        };

        // every pair of the logic's weak states, 2% under the combined single-device changes
        let mut interactions = Vec::new();
        for leakage in &logic.leakage {
            let mut found = Vec::new();
            for devices in surrogate::interaction_pairs(leakage) {
                let bias: Bias =
                    devices.iter().map(|device| (device.clone(), surrogate.last_bias(device).unwrap())).collect();
                let combined = surrogate.combined(leakage.state, &surrogate.steps(&bias).unwrap()).unwrap();
                let measured = measured(leakage.state) * (1.0 + combined - 0.02);
                let mut pair = Interaction { devices, measured, term: 0.0 };
                pair.term = surrogate.term(leakage.state, &pair).unwrap();
                found.push(pair);
            }
            interactions.push((leakage.state, found));
        }
        for (state, found) in interactions {
            surrogate.model.states[state].interactions = found;
        }
        surrogate
    }

    /// the made base result, device tables and whole response tables of a fixture, each written under
    /// the stamp of the present inputs
    pub fn written(fixture: &crate::stages::testing::Cell) -> (Base, Surrogate) {
        let base = base::testing::whole(&fixture.kit, &fixture.logic);
        base::testing::write(&fixture.project, &base);
        crate::stages::devices::tests::write(&fixture.project, &crate::stages::devices::tests::made_devices());
        let surrogate = whole(&fixture.logic, &base);
        write(&fixture.project, &surrogate);
        (base, surrogate)
    }

    /// writes the tables under the stamp of the present inputs, as the calibrate stage does; the base
    /// result and the device tables must be written first
    pub fn write(project: &Project, surrogate: &Surrogate) {
        let stamp = project.stamp(&inputs(project, &surrogate.cell)).unwrap();
        project.write_result(&project.surrogate_path(&surrogate.cell), stamp, surrogate).unwrap();
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::decks::arc;
    use crate::spice::netlist::Polarity;

    const CELL: &str = "sky130_fd_sc_hd__a21oi_1";

    fn moves_of(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
        pairs.iter().map(|(device, value)| (device.to_string(), *value)).collect()
    }

    #[test]
    fn devices_just_over_the_threshold_are_dominant_in_either_order() {
        assert_eq!(measured_dominant(&moves_of(&[("MMNA0", 3.0), ("MMPB0", 40.0)]), 1.0), ["MMPB0", "MMNA0"]);
        assert_eq!(measured_dominant(&moves_of(&[("MMNA0", 40.0), ("MMPB0", 3.0)]), 1.0), ["MMNA0", "MMPB0"]);
        assert_eq!(measured_dominant(&moves_of(&[("MMNA0", 0.999), ("MMPB0", 1.001)]), 1.0), ["MMPB0"]);
        assert_eq!(measured_dominant(&moves_of(&[("MMNA0", 1.001), ("MMPB0", 0.999)]), 1.0), ["MMNA0"]);
        assert!(measured_dominant(&moves_of(&[("MMNA0", 1.0)]), 1.0).is_empty());
        assert!(measured_dominant(&BTreeMap::new(), 1.0).is_empty());
    }

    #[test]
    fn response_tables_without_their_settings_do_not_read() {
        let surrogate = Surrogate {
            cell: CELL.into(),
            step_nm: 2.0,
            dominant_pct: 1.0,
            vdd: 1.8,
            responses: Vec::new(),
            states: Vec::new(),
            estimates: Vec::new(),
            model: LeakageModel { states: Vec::new(), gates: Vec::new() },
            delay: DelayModel::default(),
        };
        let value = serde_json::to_value(&surrogate).unwrap();
        assert_eq!(serde_json::from_value::<Surrogate>(value.clone()).unwrap(), surrogate);
        for field in ["dominant_pct", "vdd"] {
            let mut old = value.clone();
            old.as_object_mut().unwrap().remove(field);
            let message = serde_json::from_value::<Surrogate>(old).unwrap_err().to_string();
            assert!(message.contains(&format!("missing field `{field}`")), "{message}");
        }
    }

    #[test]
    fn a_length_names_its_subcircuit() {
        assert_eq!(subcircuit(CELL, "MMN0", 0.152), "sky130_fd_sc_hd__a21oi_1__MMN0_L0p152");
        assert_eq!(subcircuit(CELL, "MMN0", 0.15), "sky130_fd_sc_hd__a21oi_1__MMN0_L0p15");
    }

    fn inverter() -> Logic {
        Logic {
            cell: "sky130_fd_sc_hd__inv_1".into(),
            inputs: vec!["A".into()],
            output: "Y".into(),
            truth: vec![true, false],
            function: "!A".into(),
            arcs: Vec::new(),
            devices: Vec::new(),
            delay_dominant: Vec::new(),
            leakage: Vec::new(),
        }
    }

    fn response(device: &str, power: Vec<Vec<f64>>) -> Response {
        let lengths = (0..power.len()).map(|step| 0.15 + 0.002 * step as f64).collect();
        let currents = power.iter().map(|row| row.iter().map(|_| BTreeMap::new()).collect()).collect();
        Response { device: device.into(), model: "sky130_fd_pr__nfet_01v8".into(), lengths, power, currents }
    }

    fn base_of(cell: &str, leakage: &[(usize, &str, f64)]) -> Base {
        Base {
            cell: cell.into(),
            index_1: Vec::new(),
            index_2: Vec::new(),
            arcs: Vec::new(),
            leakage: leakage
                .iter()
                .map(|&(state, when, power)| crate::decks::leakage::LeakageState {
                    state,
                    when: when.into(),
                    currents: BTreeMap::new(),
                    power,
                })
                .collect(),
            pins: Vec::new(),
            arc_decks: 0,
            capped: Vec::new(),
        }
    }

    #[test]
    fn moves_span_the_legal_range_against_the_all_drawn_power() {
        let logic = inverter();
        let responses = [
            response("MMN0", vec![vec![1.0, 2.0], vec![0.99, 1.9], vec![1.02, 1.5]]),
            response("MMP0", vec![vec![1.0002, 2.0]]),
        ];
        let base = base_of(&logic.cell, &[(0, "!A", 1.001), (1, "A", 2.0)]);
        let moved = states(&logic, &base, &responses, 1.0).unwrap();
        let close = |value: f64, expected: f64| (value - expected).abs() < 1e-9;

        let first = &moved[0];
        assert_eq!((first.when.as_str(), first.drawn, first.base), ("!A", 1.0, 1.001));
        assert!(close(first.moves["MMN0"], 3.0) && close(first.moves["MMP0"], 0.0), "{:?}", first.moves);
        assert!(close(first.one_step["MMN0"], -0.01), "{:?}", first.one_step);
        assert!(!first.one_step.contains_key("MMP0"));
        assert_eq!(first.dominant, ["MMN0"]);
        assert!(close(first.base_difference(), -0.001 / 1.001));
        assert!(close(moved[1].moves["MMN0"], 25.0));
        assert!(close(drawn_spread(&responses).unwrap(), 0.0002));
        assert!(drawn_spread(&[]).is_err());

        let cases = [
            (base_of(&logic.cell, &[(0, "!A", 1.0)]), "has no leakage of state A"),
            (base_of(&logic.cell, &[(0, "!A", 1.0), (1, "!A", 2.0)]), "where the base result gives !A"),
            (base_of("sky130_fd_sc_hd__inv_2", &[(0, "!A", 1.0), (1, "A", 2.0)]), "given for sky130_fd_sc_hd__inv_1"),
            (base_of(&logic.cell, &[(0, "!A", 0.0), (1, "A", 2.0)]), "draws 1 nW in the response decks and 0 nW"),
        ];
        for (base, expected) in cases {
            let error = states(&logic, &base, &responses, 1.0).unwrap_err().to_string();
            assert!(error.contains(expected), "{expected}: {error}");
        }
        assert!(states(&logic, &base, &[], 1.0).is_err());
    }

    mod whole_results {
        use super::super::*;
        use crate::stages::testing::{cell as fixture_of, Cell as Fixture};

        const CELL: &str = "sky130_fd_sc_hd__nand2_1";

        fn whole(fixture: &Fixture) -> Surrogate {
            testing::whole(&fixture.logic, &base::testing::whole(&fixture.kit, &fixture.logic))
        }

        fn settings_of(fixture: &Fixture) -> Settings {
            settings(&fixture.project, &fixture.kit, &fixture.logic, &fixture.netlist).unwrap()
        }

        fn refused(surrogate: &Surrogate, logic: &Logic, settings: &Settings) -> String {
            format!("{:#}", surrogate.check(logic, settings).expect_err("damaged response tables pass their check"))
        }

        fn refusal(surrogate: &Surrogate, fixture: &Fixture) -> String {
            refused(surrogate, &fixture.logic, &settings_of(fixture))
        }

        /// the tables and settings of a kit in which the first device has one legal length
        fn with_one_length(fixture: &Fixture) -> (Surrogate, Settings) {
            let mut surrogate = whole(fixture);
            let mut settings = settings_of(fixture);
            let single = fixture.logic.devices[0].name.clone();
            let response = &mut surrogate.responses[0];
            response.lengths.truncate(1);
            response.power.truncate(1);
            response.currents.truncate(1);
            surrogate.model.gates[0].cg.truncate(1);
            for moves in &mut surrogate.states {
                moves.one_step.remove(&single);
                moves.moves.insert(single.clone(), 0.0);
                moves.dominant.retain(|device| *device != single);
            }
            settings.lengths.get_mut(&single).unwrap().truncate(1);
            let delay = &mut surrogate.delay;
            delay.steps.remove(&single);
            delay.bases[0].r.truncate(1);
            delay.bases[0].v.truncate(1);
            for maps in &mut delay.tables {
                maps.maps.retain(|map| map.device != single);
            }
            (surrogate, settings)
        }

        #[test]
        fn whole_response_tables_pass_their_check() {
            let fixture = fixture_of(CELL);
            let surrogate = whole(&fixture);
            assert_eq!((surrogate.responses.len(), surrogate.states.len(), surrogate.estimates.len()), (4, 4, 4));
            assert!(surrogate.responses.iter().all(|response| response.lengths.len() == testing::LENGTHS));
            assert!(surrogate.states.iter().all(|state| state.one_step.len() == 4 && state.moves.len() == 4));
            surrogate.check(&fixture.logic, &settings_of(&fixture)).unwrap();

            let (single, settings) = with_one_length(&fixture);
            assert!(single.states.iter().all(|state| state.one_step.len() == 3));
            single.check(&fixture.logic, &settings).unwrap();
        }

        #[test]
        fn a_missing_estimate_state_or_response_is_refused() {
            let fixture = fixture_of(CELL);
            let logic = &fixture.logic;
            let whole = whole(&fixture);
            let of = format!("in the response tables of {CELL}");
            let last = &logic.devices[3].name;

            let mut surrogate = whole.clone();
            surrogate.estimates.retain(|estimate| estimate.when != "A&!B");
            let error = refusal(&surrogate, &fixture);
            assert!(error.contains(&format!("the estimate of state A&!B {of} is missing")), "{error}");

            let mut surrogate = whole.clone();
            surrogate.states.clear();
            let error = refusal(&surrogate, &fixture);
            assert!(error.contains(&format!("the moves row of state !A&!B {of} is missing")), "{error}");

            let mut surrogate = whole.clone();
            surrogate.states.push(whole.states[2].clone());
            let error = refusal(&surrogate, &fixture);
            assert!(error.contains(&format!("the moves row of state !A&B {of} is given 2 times")), "{error}");

            let mut surrogate = whole.clone();
            surrogate.responses.retain(|response| response.device != *last);
            let error = refusal(&surrogate, &fixture);
            assert!(error.contains(&format!("the response of {last} {of} is missing")), "{error}");

            let mut surrogate = whole.clone();
            surrogate.responses[1].power[2].pop();
            let error = refusal(&surrogate, &fixture);
            assert!(error.contains("holds 3 of the 4 states"), "{error}");

            let mut surrogate = whole.clone();
            surrogate.responses[2].currents.pop();
            let error = refusal(&surrogate, &fixture);
            assert!(error.contains("holds 15 power and 14 current rows for 15 lengths"), "{error}");

            let mut surrogate = whole.clone();
            surrogate.responses[2].power[1][3] = f64::NAN;
            let error = refusal(&surrogate, &fixture);
            assert!(error.contains("gives NaN nW in state A&B"), "{error}");

            let mut surrogate = whole.clone();
            surrogate.responses[3].lengths[0] += 0.002;
            let error = refusal(&surrogate, &fixture);
            assert!(error.contains("does not start at the drawn length"), "{error}");

            let mut surrogate = whole.clone();
            surrogate.responses.push(Response { device: "MMX9".into(), ..whole.responses[1].clone() });
            let error = refusal(&surrogate, &fixture);
            assert!(error.contains("hold MMX9, which is not a logical device"), "{error}");
        }

        #[test]
        fn a_leakage_model_with_a_state_or_device_missing_is_refused() {
            let fixture = fixture_of(CELL);
            let logic = &fixture.logic;
            let whole = whole(&fixture);
            let of = format!("in the leakage model of {CELL}");

            let mut surrogate = whole.clone();
            surrogate.model.states.retain(|model| model.when != "A&B");
            let error = refusal(&surrogate, &fixture);
            assert!(error.contains(&format!("state A&B {of} is missing")), "{error}");

            let mut surrogate = whole.clone();
            let dropped = surrogate.model.states[0].outside.pop().unwrap();
            let error = refusal(&surrogate, &fixture);
            assert!(error.contains("once each"), "{error}");
            surrogate.model.states[0].outside.push(dropped.clone());
            surrogate.model.states[0].outside.push(dropped);
            assert!(refusal(&surrogate, &fixture).contains("once each"));

            let mut surrogate = whole.clone();
            let pair = [logic.devices[0].name.clone(), "MMX9".to_string()];
            surrogate.model.states[1].interactions.push(Interaction { devices: pair, measured: 1e-4, term: 0.01 });
            let error = refusal(&surrogate, &fixture);
            assert!(error.contains("names MMX9, which is not a logical device"), "{error}");

            let mut surrogate = whole.clone();
            surrogate.model.gates[2].cg.pop();
            let error = refusal(&surrogate, &fixture);
            assert!(error.contains(&format!("Cg of {} {of} is given at 14 lengths", logic.devices[2].name)), "{error}");

            let mut surrogate = whole.clone();
            surrogate.model.gates[1].cg[0] = f64::NAN;
            assert!(refusal(&surrogate, &fixture).contains("holds NaN F"));
        }

        #[test]
        fn a_state_that_does_not_name_every_device_is_refused() {
            let fixture = fixture_of(CELL);
            let logic = &fixture.logic;
            let (whole, settings) = with_one_length(&fixture);
            let refusal = |surrogate: &Surrogate, logic: &Logic| refused(surrogate, logic, &settings);
            let of = format!("in the response tables of {CELL}");
            let (single, stepped) = (logic.devices[0].name.clone(), logic.devices[1].name.clone());

            let mut surrogate = whole.clone();
            surrogate.states[1].moves.remove(&single);
            let error = refusal(&surrogate, logic);
            assert!(error.contains(&format!("the move of {single} in state A&!B {of} is missing")), "{error}");

            let mut surrogate = whole.clone();
            surrogate.states[1].one_step.remove(&stepped);
            let error = refusal(&surrogate, logic);
            assert!(error.contains(&format!("the one-step change of {stepped} in state A&!B {of} is missing")));

            let mut surrogate = whole.clone();
            surrogate.states[1].one_step.insert(single.clone(), 1e-4);
            let error = refusal(&surrogate, logic);
            assert!(error.contains(&format!("one-step change of {single}, which has one legal length")), "{error}");

            let mut surrogate = whole.clone();
            surrogate.states[1].dominant.push("MMX9".into());
            let error = refusal(&surrogate, logic);
            assert!(error.contains("names MMX9, which is not a logical device"), "{error}");

            for drawn in [0.0, f64::NAN] {
                let mut surrogate = whole.clone();
                surrogate.states[3].drawn = drawn;
                let error = refusal(&surrogate, logic);
                assert!(error.contains(&format!("state A&B {of} draws {drawn} nW all drawn")), "{error}");
            }

            let mut surrogate = whole.clone();
            surrogate.estimates[0].error_pct = f64::INFINITY;
            let error = refusal(&surrogate, logic);
            assert!(error.contains("an error of inf%"), "{error}");

            let mut surrogate = whole.clone();
            surrogate.estimates[0].when = "A&B".into();
            let error = refusal(&surrogate, logic);
            assert!(error.contains("state 0 of sky130_fd_sc_hd__nand2_1 is !A&!B, where its estimate gives A&B"));
        }

        #[test]
        fn stamped_response_tables_missing_an_estimate_are_refused_on_loading() {
            let fixture = fixture_of(CELL);
            let project = &fixture.project;
            let base = base::testing::whole(&fixture.kit, &fixture.logic);
            base::testing::write(project, &base);
            crate::stages::devices::tests::write(project, &crate::stages::devices::tests::made_devices());
            let mut surrogate = testing::whole(&fixture.logic, &base);
            testing::write(project, &surrogate);
            assert_eq!(load(project, &fixture.kit, CELL).unwrap(), surrogate);

            surrogate.estimates.remove(1);
            testing::write(project, &surrogate);
            let error = format!("{:#}", load(project, &fixture.kit, CELL).unwrap_err());
            let expected = format!(
                "build/surrogate/{CELL}.json does not match the logic of {CELL}; run `vubias calibrate {CELL}`: the estimate of state A&!B in the response tables of {CELL} is missing"
            );
            assert_eq!(error, expected);
        }
    }

    use crate::stages::testing::{gmin_move, Cell as Fixture, GMIN_MOVE};

    impl Fixture {
        fn deck(&self) -> LeakageDeck<'_> {
            LeakageDeck::new(&self.kit, &self.logic, &self.netlist, self.project.config.spice.gmin).unwrap()
        }

        fn responses(&self, runner: &Runner) -> Vec<Response> {
            responses(&self.project, &self.kit, &self.logic, &self.netlist, runner, &Tally::default()).unwrap()
        }
    }

    fn fixture() -> Fixture {
        crate::stages::testing::cell(CELL)
    }

    /// the pfet whose gate is B1
    fn b1_pfet(logic: &Logic) -> &LogicalDevice {
        logic.devices.iter().find(|device| device.polarity == Polarity::P && device.gate == "B1").unwrap()
    }

    /// A made basis of a device: r rises linearly and v bends over the legal lengths. At a calibration bias
    /// the maps give back the calibration change whatever the basis, as long as its two biases can be told
    /// apart.
    fn made_basis(device: &str) -> Basis {
        let r = (0..15).map(|step| 0.0025 * step as f64).collect();
        let v = (0..15).map(|step| 0.02 * step as f64 - 0.0005 * (step * step) as f64).collect();
        Basis { device: device.into(), r, v }
    }

    /// the change of one table of B1 in side state !A1&A2 at a point, by the maps with one device at its
    /// last legal length and by ngspice against the unbiased copy of the same deck, in ps
    struct Moved {
        predicted: f64,
        ngspice: f64,
    }

    /// The A1 pfet and the B1 nfet calibrated on the tables of B1 in side state !A1&A2 alone, on the kit's
    /// grid and tables as the base result, and both at 28 nm run again at `points`. The kit's tables stand
    /// in for the base stage's to keep the run short, and only the changes are compared.
    fn b1_moves(points: &[(f64, f64)]) -> (Fixture, Vec<BTreeMap<(&'static str, TableKind), Moved>>) {
        let fixture = fixture();
        let (project, kit, logic, netlist) = (&fixture.project, &fixture.kit, &fixture.logic, &fixture.netlist);
        let config = &project.config;
        let base = base::testing::whole(kit, logic);
        let settings = settings(project, kit, logic, netlist).unwrap();
        let runner = Runner::new(&project.build(), 4).unwrap();
        let tally = Tally::default();
        let bench = || ArcBench::new(&config.base, config.spice.gmin, kit, logic, netlist, &runner, &tally).unwrap();
        let probe = arc::testing::probe_of(logic, &bench(), "B1", Some("!A1&A2"));
        let a1_pfet =
            logic.devices.iter().find(|device| device.polarity == Polarity::P && device.gate == "A1").unwrap();
        let b1_nfet =
            logic.devices.iter().find(|device| device.polarity == Polarity::N && device.gate == "B1").unwrap();
        let devices = [("A1 pfet", a1_pfet), ("B1 nfet", b1_nfet)];
        let bases = devices.iter().map(|(_, device)| made_basis(&device.name)).collect();
        let tolerance = GridTolerance {
            error_pct: 5.0,
            floor_ps: 2.0,
            share: config.calibrate.grid_tolerances,
            most_points: config.calibrate.grid_points,
        };
        let calibrated: Vec<&LogicalDevice> = devices.iter().map(|(_, device)| *device).collect();
        let model =
            delay_maps(bench().keeping(&[probe]), kit, &base, &settings, &calibrated, bases, tolerance).unwrap();

        // the unbiased cell and each device at its last length, at every point
        let last = |device: &LogicalDevice| *settings.lengths[&device.name].last().unwrap();
        let mut variants = vec![Variant { subcircuit: "drawn".into(), netlist: netlist.clone() }];
        for (name, device) in &devices {
            let netlist = at_length(kit, settings.step_nm, netlist, device, last(device)).unwrap();
            variants.push(Variant { subcircuit: name.replace(' ', "_"), netlist });
        }
        let checked = bench().keeping(&[probe]).with_variants("moves", variants, vec![vec![0, 1, 2]]).unwrap();
        let rows: Vec<(f64, Vec<f64>)> = points.iter().map(|(slew, load)| (*slew, vec![*load])).collect();
        let mut store = Store::new();
        checked.simulate_guided(&rows, &mut store, Some(&arc::store_of(&base.arcs).unwrap()), &mut 0).unwrap();

        let arc = logic.arcs.iter().find(|arc| arc.pin == "B1").unwrap();
        let side = base.arcs.iter().find(|tables| tables.pin == "B1").unwrap();
        let side = side.side_states.iter().find(|side| side.when == "!A1&A2").unwrap();
        let mut moved = Vec::new();
        for (slew, load) in points {
            let entry = &store[&(arc::key(*slew), arc::key(*load))];
            let mut at = BTreeMap::new();
            for (position, (name, device)) in devices.iter().enumerate() {
                for kind in TableKind::ALL {
                    let unbiased = side.tables.get(kind);
                    let maps = model.maps("B1", arc.sense, "!A1&A2", kind).unwrap();
                    let steps = BTreeMap::from([(device.name.clone(), 14)]);
                    let table = model.table(maps, unbiased, &steps).unwrap();
                    let predicted = (table.at(*slew, *load) - unbiased.at(*slew, *load)) * 1e3;
                    let here = entry[checked.place(0, position + 1, 0)][kind.index()];
                    let drawn = entry[checked.place(0, 0, 0)][kind.index()];
                    eprintln!(
                        "{name} {} at {slew} ns and {load} pF: {predicted:+.3} ps by the maps, {:+.3} ps by ngspice",
                        kind.name(),
                        (here - drawn) * 1e3
                    );
                    at.insert((*name, kind), Moved { predicted, ngspice: (here - drawn) * 1e3 });
                }
            }
            moved.push(at);
        }
        (fixture, moved)
    }

    // review case 1 and second round R2: the A1 pfet conducts only in side state !A1&A2 of the B1 fall (Y
    // rise), and in the B1 rise (Y fall) it sits in the network that B1 cuts off; the review measured +3.00
    // ps for the first at 0.1 ns and 5 fF; L1: the B1 nfet's near-threshold current rises with its length,
    // so at the slowest slews and smallest loads its bias makes the fall faster
    #[test]
    fn a21oi_b1_maps_follow_ngspice_in_side_state_a1_low_a2_high_and_at_slow_edges() {
        let kit_grid = base::testing::whole(&fixture().kit, &fixture().logic);
        let grid = (kit_grid.index_1.as_slice(), kit_grid.index_2.as_slice());
        let place = delay::places(grid, grid, 16180, CELL).unwrap()[0].clone();
        assert_eq!(place.intervals, [kit_grid.index_1.len() - 2, 0]);
        let (_fixture, moved) = b1_moves(&[(0.1, 0.005), (place.slew, place.load)]);

        let rise = &moved[0][&("A1 pfet", TableKind::CellRise)];
        assert!(rise.ngspice > 1.0 && rise.predicted > 1.0, "{:+.3} {:+.3}", rise.ngspice, rise.predicted);
        assert!((rise.predicted - rise.ngspice).abs() <= 1.0, "{:+.3} {:+.3}", rise.ngspice, rise.predicted);
        // a few hundredths of a picosecond, which the maps follow in sign and within 0.01 ps
        let fall = &moved[0][&("A1 pfet", TableKind::CellFall)];
        assert!(
            fall.ngspice.abs() > 0.02 && fall.predicted * fall.ngspice > 0.0,
            "{:+.3} {:+.3}",
            fall.ngspice,
            fall.predicted
        );
        assert!((fall.predicted - fall.ngspice).abs() <= 0.01, "{:+.3} {:+.3}", fall.ngspice, fall.predicted);

        let slow = &moved[1][&("B1 nfet", TableKind::CellFall)];
        assert!(slow.ngspice < 0.0 && slow.predicted < 0.0, "{:+.3} {:+.3}", slow.ngspice, slow.predicted);
    }

    #[test]
    fn the_bias_function_refuses_a_length_off_the_grid_or_past_the_bin_naming_the_device_and_its_range() {
        let fixture = fixture();
        let (kit, logic, netlist) = (&fixture.kit, &fixture.logic, &fixture.netlist);
        let step_nm = fixture.project.config.devices.step_nm;
        let device = b1_pfet(logic);
        for nm in [28.0, 2.0] {
            let biased = biased(kit, step_nm, logic, netlist, &Bias::from([(device.name.clone(), nm)])).unwrap();
            for finger in &device.fingers {
                let moved = biased.devices.iter().find(|extracted| extracted.name == *finger).unwrap();
                assert!((moved.l - 0.15 - nm * 1e-3).abs() < 1e-12, "{finger} at {nm} nm: l = {}", moved.l);
            }
        }
        for nm in [30.0, 3.0] {
            let bias = Bias::from([(device.name.clone(), nm)]);
            let error = format!("{:#}", biased(kit, step_nm, logic, netlist, &bias).unwrap_err());
            let expected = format!(
                "{} of {CELL} biased by {nm} nm is outside its legal range of 0 to 28 nm in 2 nm steps (l = 0.15 to 0.178 um)",
                device.name
            );
            assert!(error.contains(&expected), "{error}");
        }
    }

    #[test]
    fn a21oi_tables_with_a_length_dropped_another_step_or_a_weak_state_cleared_are_refused() {
        let fixture = fixture();
        let (project, kit, logic) = (&fixture.project, &fixture.kit, &fixture.logic);
        let (_, whole) = testing::written(&fixture);
        assert_eq!(load(project, kit, CELL).unwrap(), whole);
        let refusal = |surrogate: &Surrogate| {
            testing::write(project, surrogate);
            let error = format!("{:#}", load(project, kit, CELL).unwrap_err());
            let head = format!(
                "build/surrogate/{CELL}.json does not match the logic of {CELL}; run `vubias calibrate {CELL}`: "
            );
            assert!(error.starts_with(&head), "{error}");
            error
        };
        let of = format!("in the response tables of {CELL}");

        // the last length of the B1 pfet dropped from every row
        let pfet = &b1_pfet(logic).name;
        let mut short = whole.clone();
        let response = short.responses.iter_mut().find(|response| response.device == *pfet).unwrap();
        response.lengths.pop();
        response.power.pop();
        response.currents.pop();
        short.model.gates.iter_mut().find(|gate| gate.device == *pfet).unwrap().cg.pop();
        let error = refusal(&short);
        let expected = format!(
            "the response of {pfet} {of} is taken at 14 lengths from 0.15 to 0.176 um, where its model bin and the 2 nm grid give 15 lengths from 0.15 to 0.178 um"
        );
        assert!(error.ends_with(&expected), "{error}");

        // a grid of 4 nm, which would put the last lengths past the bin
        let coarse = Surrogate { step_nm: 4.0, ..whole.clone() };
        let error = refusal(&coarse);
        assert!(error.ends_with(&format!("were taken on a 4 nm grid, where the configuration gives 2 nm")), "{error}");

        // the pairs of the weak state A1&A2&!B1 cleared, or one term moved
        let weak = (0..logic.state_count()).find(|&state| logic.when(state) == "A1&A2&!B1").unwrap();
        let mut cleared = whole.clone();
        cleared.model.states[weak].interactions.clear();
        let error = refusal(&cleared);
        let expected = "state A1&A2&!B1 in the leakage model of sky130_fd_sc_hd__a21oi_1 holds the interaction pairs none, where the logic gives MMPA0-MMPA1, MMPA0-MMPB0, MMPA1-MMPB0";
        assert!(error.ends_with(expected), "{error}");
        let mut moved = whole.clone();
        moved.model.states[weak].interactions[1].term += 0.1;
        let error = refusal(&moved);
        assert!(
            error.contains("the interaction of MMPA0 and MMPB0 in state A1&A2&!B1") && error.contains("has a term of"),
            "{error}"
        );

        // another dominance share, and a moves row that its responses do not give
        let loose = Surrogate { dominant_pct: 2.0, ..whole.clone() };
        assert!(refusal(&loose).ends_with("name dominant devices over 2%, where the configuration gives 1%"));
        let mut stepped = whole.clone();
        *stepped.states[weak].one_step.get_mut(pfet).unwrap() *= 2.0;
        let error = refusal(&stepped);
        assert!(
            error.ends_with(&format!(
                "the moves row of state A1&A2&!B1 {of} differs from the one its responses and the base result give"
            )),
            "{error}"
        );
    }

    #[test]
    fn a21oi_delay_maps_that_are_garbled_or_not_their_own_solution_are_refused() {
        let fixture = fixture();
        let (project, kit, logic) = (&fixture.project, &fixture.kit, &fixture.logic);
        let (base, whole) = testing::written(&fixture);
        let path = format!("build/surrogate/{CELL}.json");
        let refusal = |surrogate: &Surrogate| {
            testing::write(project, surrogate);
            format!("{:#}", load(project, kit, CELL).unwrap_err())
        };

        // truncated text
        let text = std::fs::read_to_string(project.surrogate_path(CELL)).unwrap();
        std::fs::write(project.surrogate_path(CELL), &text[..text.len() * 3 / 4]).unwrap();
        let error = format!("{:#}", load(project, kit, CELL).unwrap_err());
        assert!(error.starts_with(&format!("{path} cannot be read as a result of this vubias")), "{error}");

        // a map that its own changes do not give, a calibration point moved, another grid tolerance
        let mut pulled = whole.clone();
        pulled.delay.tables[3].maps[2].a[1][1] *= 1.01;
        let error = refusal(&pulled);
        assert!(error.contains(&format!("the map of {}", whole.delay.tables[3].maps[2].device)), "{error}");
        assert!(error.contains("where its changes give"), "{error}");

        let mut moved = whole.clone();
        moved.delay.slews[1] = base.index_1[1];
        let error = refusal(&moved);
        assert!(
            error.contains("the calibration points of the delay maps of")
                && error.contains("where the base tables give"),
            "{error}"
        );

        let mut looser = whole.clone();
        looser.delay.tolerance.share = 8.0;
        assert!(refusal(&looser).contains("the delay maps were calibrated on points chosen at"));

        // a device's map missing from one table, and the table missing
        let mut without = whole.clone();
        without.delay.tables[0].maps.remove(1);
        let error = refusal(&without);
        assert!(error.contains("where the calibrated devices are"), "{error}");
        let mut without = whole.clone();
        let gone = without.delay.tables.remove(5);
        let error = refusal(&without);
        assert!(error.contains(&format!("no delay map of {} of arc {}", gone.kind.name(), gone.pin)), "{error}");
        let bias = Bias::from([(logic.devices[0].name.clone(), 28.0)]);
        assert!(without.delay_tables(&base, &bias).unwrap_err().to_string().contains("no delay map of"));

        // a bias off the grid or past the bin stops the prediction, naming the device
        for (nm, expected) in [(3.0, "off the 2 nm grid"), (30.0, "outside its bin")] {
            let bias = Bias::from([(logic.devices[2].name.clone(), nm)]);
            let error = whole.delay_tables(&base, &bias).unwrap_err().to_string();
            assert!(error.contains(&logic.devices[2].name) && error.contains(expected), "{error}");
            assert!(whole.pin_capacitance(&base, &bias).is_err());
        }
    }

    // the pin capacitance of a bias vector is the base stage's with the Cg change of every device the pin
    // drives; testing::whole gives every device 1 fF drawn and 1% more per grid step
    #[test]
    fn a_biased_pin_adds_the_cg_change_of_each_device_it_drives() {
        let fixture = fixture();
        let (kit, logic) = (&fixture.kit, &fixture.logic);
        let base = base::testing::whole(kit, logic);
        let whole = testing::whole(logic, &base);
        let on_a1: Vec<&str> =
            logic.devices.iter().filter(|device| device.gate == "A1").map(|device| device.name.as_str()).collect();
        assert_eq!(on_a1.len(), 2);
        let bias = Bias::from([(on_a1[0].to_string(), 28.0), (on_a1[1].to_string(), 4.0)]);
        let pins = whole.pin_capacitance(&base, &bias).unwrap();
        let a1 = pins.iter().find(|pin| pin.pin == "A1").unwrap();
        let drawn = base.pins.iter().find(|pin| pin.pin == "A1").unwrap();
        // 14 steps and 2 steps of 0.01 fF each, in pF
        let hand = (0.14 + 0.02) * 1e-3;
        assert!((a1.capacitance - drawn.capacitance - hand).abs() < 1e-12, "{a1:?} against {drawn:?}");
        assert!((a1.rise - drawn.rise - hand).abs() < 1e-12 && (a1.fall - drawn.fall - hand).abs() < 1e-12);
        let b1 = pins.iter().find(|pin| pin.pin == "B1").unwrap();
        assert_eq!(b1, base.pins.iter().find(|pin| pin.pin == "B1").unwrap());
    }

    // in A1&A2&B1 the off B1 pfet leaks from its drain into VPB
    #[test]
    fn the_off_b1_pfet_is_measured_dominant_in_a1_a2_b1() {
        let fixture = fixture();
        let runner = Runner::new(&fixture.project.build(), 3).unwrap();
        let responses = fixture.responses(&runner);
        assert_eq!(responses.len(), 6);
        assert!(responses.iter().all(|response| response.lengths.len() == 15 && response.lengths[0] == 0.15));

        let state = 7;
        assert_eq!(fixture.logic.when(state), "A1&A2&B1");
        let drawn = responses[0].power[0][state];
        let (moves, _) = moves(&responses, state, drawn);
        let dominant = measured_dominant(&moves, fixture.project.config.calibrate.dominant_pct);
        let pfet = &b1_pfet(&fixture.logic).name;
        assert!(dominant.contains(pfet), "{pfet} is not among {dominant:?}; moves {moves:?} % of {drawn} nW");
    }

    #[test]
    fn a_response_entry_equals_its_single_copy_deck_and_the_base_deck() {
        let fixture = fixture();
        let runner = Runner::new(&fixture.project.build(), 3).unwrap();
        let responses = fixture.responses(&runner);
        let deck = fixture.deck();
        let device = b1_pfet(&fixture.logic);
        let response = responses.iter().find(|response| response.device == device.name).unwrap();
        let (index, state) = (7, 7);

        // one copy of that subcircuit in that state
        let name = subcircuit(CELL, &device.name, response.lengths[index]);
        let step_nm = fixture.project.config.devices.step_nm;
        let text = at_length(&fixture.kit, step_nm, &fixture.netlist, device, response.lengths[index])
            .unwrap()
            .to_spice(&name);
        let copies = [LeakageCopy { subcircuit: name, state, key: state.to_string() }];
        let job = deck.job(&format!("{CELL}, one copy"), format!("{CELL}_single"), &text, &copies).unwrap();
        let measured = runner.run(std::slice::from_ref(&job), "single copy", &Tally::default()).unwrap();
        let single = deck.read(&job, &measured[0], &copies).unwrap()[0].power;
        let swept = response.power[index][state];
        assert!((swept - single).abs() < 1e-3 * single, "{swept} nW in the response deck against {single} nW alone");

        // the base stage's deck of every state
        let states: Vec<usize> = (0..fixture.logic.state_count()).collect();
        let (job, copies) = deck.states(&states).unwrap();
        let measured = runner.run(std::slice::from_ref(&job), "base leakage", &Tally::default()).unwrap();
        let base = deck.read(&job, &measured[0], &copies).unwrap()[state].power;
        let drawn = responses[0].power[0][state];
        assert!((drawn - base).abs() < 1e-3 * base, "{drawn} nW all drawn against {base} nW in the base deck");
    }

    // the B1 pfet passes a weak zero to the node of the off A pfets in A1&A2&!B1, where a shunt would tell
    #[test]
    fn a_response_deck_is_converged_in_gmin() {
        let fixture = fixture();
        let runner = Runner::new(&fixture.project.build(), 2).unwrap();
        let device = b1_pfet(&fixture.logic);
        let gmin = fixture.project.config.spice.gmin;
        let sweep = |gmin: f64| {
            let deck = LeakageDeck::new(&fixture.kit, &fixture.logic, &fixture.netlist, gmin).unwrap();
            let (_, sweeps) = sweeps(
                &fixture.project,
                &fixture.kit,
                &fixture.logic,
                &fixture.netlist,
                &deck,
                device,
                DECK_TRANSISTORS,
            )
            .unwrap();
            sweeps.into_iter().last().unwrap()
        };
        let (deck, copies) = (fixture.deck(), sweep(gmin).copies);
        let (share, at) =
            gmin_move(&runner, gmin, |gmin| sweep(gmin).job, |name, measures| deck.drawn(&copies, name, measures));
        assert!(share <= GMIN_MOVE, "{at}");
    }

    #[test]
    fn a_response_deck_missing_a_measure_fails_naming_the_deck_and_the_measure() {
        let fixture = fixture();
        let runner = Runner::new(&fixture.project.build(), 1).unwrap();
        let deck = fixture.deck();
        let device = &fixture.logic.devices[0];
        let (_, sweeps) =
            sweeps(&fixture.project, &fixture.kit, &fixture.logic, &fixture.netlist, &deck, device, DECK_TRANSISTORS)
                .unwrap();
        let mut job = sweeps[0].job.clone();
        job.measures.push("l0l0_vpp".to_string());
        let error =
            format!("{:#}", runner.run(std::slice::from_ref(&job), "responses", &Tally::default()).unwrap_err());
        assert!(error.contains(&job.name) && error.contains("measure l0l0_vpp is missing"), "{error}");
    }

    // with one length a deck, as o221ai_1 has, the drawn length alone is the base stage's deck, which the
    // cache then serves; with more, the drawn length shares its deck with the next lengths
    #[test]
    fn a_deck_of_the_drawn_length_alone_is_the_base_deck() {
        let fixture = fixture();
        let deck = fixture.deck();
        let (base, _) = deck.states(&(0..fixture.logic.state_count()).collect::<Vec<_>>()).unwrap();
        let device = &fixture.logic.devices[0];
        let sweep = |transistors| {
            sweeps(&fixture.project, &fixture.kit, &fixture.logic, &fixture.netlist, &deck, device, transistors)
                .unwrap()
                .1
        };

        let single = sweep(1);
        assert_eq!(single.len(), 15);
        assert_eq!((&single[0].job.name, &single[0].job.deck), (&base.name, &base.deck));
        assert!(single[1..].iter().all(|sweep| sweep.job.deck != base.deck));

        let shared = sweep(DECK_TRANSISTORS);
        assert_eq!(shared.len(), 4);
        assert_ne!(shared[0].job.deck, base.deck);
        assert_eq!(shared[0].copies.len(), 4 * fixture.logic.state_count());
    }

    #[test]
    fn a_logical_device_whose_finger_is_not_in_the_netlist_fails_naming_it() {
        let fixture = fixture();
        let runner = Runner::new(&fixture.project.build(), 1).unwrap();
        let run = |logic: &Logic, netlist: &Netlist| {
            let result = responses(&fixture.project, &fixture.kit, logic, netlist, &runner, &Tally::default());
            format!("{:#}", result.unwrap_err())
        };

        let mut logic = fixture.logic.clone();
        let name = logic.devices[2].name.clone();
        logic.devices[2].fingers.push("X9".to_string());
        let error = run(&logic, &fixture.netlist);
        assert!(error.contains(&format!("finger X9 of logical device {name} is not in the netlist")), "{error}");

        // a finger drawn at another length than its logical device
        let mut netlist = fixture.netlist.clone();
        let finger = fixture.logic.devices[2].fingers[0].clone();
        netlist.devices.iter_mut().find(|device| device.name == finger).unwrap().l = 0.16;
        let error = run(&fixture.logic, &netlist);
        assert!(
            error.contains(&format!("finger {finger} of logical device {name}")) && error.contains("l=0.16"),
            "{error}"
        );
    }
}
