use std::fmt::Write as _;
use std::path::Path;

use anyhow::{bail, Context, Result};

use crate::cost::{self, StageCost, Summary};
use crate::plumbing::{Limits, Project};
use crate::stages::base::{self, Base};
use crate::stages::calibrate::{self, Surrogate};
use crate::stages::devices::{self as device_tables, Devices};
use crate::stages::forms::{self, Form, Forms};
use crate::stages::kit::{self, Kit, KitCell};
use crate::stages::liberty::{cell_errors, kit_median_pct, median, Points};
use crate::stages::logic::Logic;
use crate::stages::verify::{self, Verify};

mod delay;
mod devices;
mod leakage;

use devices::short;

/// the stage results a report is made from, one entry per configured cell in each list
pub struct Results {
    pub bases: Vec<Base>,
    pub logics: Vec<Logic>,
    pub surrogates: Vec<Surrogate>,
    pub forms: Vec<Forms>,
    pub devices: Devices,
    pub verifies: Vec<Verify>,
}

/// `vubias report`: the results of every configured cell, each checked against its inputs
pub fn command(project: &Project, signoff: Option<&Path>) -> Result<()> {
    let kit = kit::load(project)?;
    let (mut bases, mut logics, mut surrogates, mut cell_forms) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
    for cell in &project.config.cells {
        let (logic, _, base) = base::load(project, &kit, cell)?;
        bases.push(base);
        logics.push(logic);
    }
    let devices = device_tables::load(project)?;
    for cell in &project.config.cells {
        surrogates.push(calibrate::load(project, &kit, cell)?);
    }
    for cell in &project.config.cells {
        cell_forms.push(forms::load(project, &kit, cell)?);
    }
    let mut verifies = Vec::new();
    for cell in &project.config.cells {
        verifies.push(verify::load(project, &kit, cell)?);
    }
    run(project, &kit, &Results { bases, logics, surrogates, forms: cell_forms, devices, verifies }, signoff)
}

/// each cell's logic, response tables and verify result, which must be of the same cell and whole
fn cells<'a>(project: &Project, results: &'a Results) -> Result<Vec<(&'a Logic, &'a Surrogate, &'a Verify)>> {
    let (logics, surrogates, verifies) = (&results.logics, &results.surrogates, &results.verifies);
    if surrogates.len() != logics.len() || verifies.len() != logics.len() {
        bail!(
            "the report was handed {} logic results, {} response tables and {} verify results",
            logics.len(),
            surrogates.len(),
            verifies.len()
        );
    }
    if results.bases.len() != logics.len() {
        bail!("the report was handed {} logic results and {} base results", logics.len(), results.bases.len());
    }
    let mut cells = Vec::new();
    for (((logic, surrogate), verify), base) in logics.iter().zip(surrogates).zip(verifies).zip(&results.bases) {
        if logic.cell != base.cell {
            bail!("the report was handed the logic of {} beside the base result of {}", logic.cell, base.cell);
        }
        if logic.cell != surrogate.cell {
            bail!("the report was handed the logic of {} beside the response tables of {}", logic.cell, surrogate.cell);
        }
        if logic.cell != verify.cell {
            bail!("the report was handed the logic of {} beside the verify result of {}", logic.cell, verify.cell);
        }
        let against =
            verify::Against { logic, surrogate, base, config: &project.config.verify, limits: &project.limits };
        verify.check(&against)?;
        cells.push((logic, surrogate, verify));
    }
    Ok(cells)
}

pub fn run(project: &Project, kit: &Kit, results: &Results, signoff: Option<&Path>) -> Result<()> {
    let config = &project.config;
    let cells = cells(project, results)?;
    let run = project.run_name();
    let stepped: Vec<(&Surrogate, &Verify)> = cells.iter().map(|&(_, surrogate, verify)| (surrogate, verify)).collect();
    let sensitivity = leakage::sensitivity_text(&run, &config.name, &stepped)?;
    let verifies: Vec<&Verify> = cells.iter().map(|&(_, _, verify)| verify).collect();
    let mut errors = leakage::errors_text(&run, &config.name, &verifies)?;
    errors.push_str(&delay::errors_text(&verifies)?);
    let bases = &results.bases;
    let mut text = String::new();
    writeln!(text, "# Base tables against the kit\n")?;
    writeln!(
        text,
        "Run {run}: configuration {}, corner {}, {} V, {} C. Errors are relative to the kit Liberty {}, for the slowest side state written to the library and the kit's timing group of the same pin and sense. A cell is judged at the kit's own grid points, and the library figure is also given as the sign-off takes it, at every written point against the kit's table interpolated there. Leakage is compared, not gated.\n",
        config.name, config.kit.corner, kit.header.nom_voltage, kit.header.nom_temperature, config.kit.liberty
    )?;

    let mut all = Vec::new();
    let mut all_written = Vec::new();
    let mut summary = String::new();
    let mut arcs_text = String::new();
    let mut leakage_text = String::new();
    writeln!(
        summary,
        "| cell | tables | median error | worst error | median at every written point |\n|---|---|---|---|---|"
    )?;
    writeln!(arcs_text, "| cell | pin | sense | table | median | worst |\n|---|---|---|---|---|---|")?;
    writeln!(leakage_text, "| cell | state | ngspice (nW) | kit (nW) | ratio |\n|---|---|---|---|---|")?;
    for base in bases {
        let cell = &base.cell;
        let kit_cell = kit.cell(cell)?;
        let mut all_cell = Vec::new();
        let mut tables = 0;
        let everywhere: Vec<f64> =
            cell_errors(cell, &base.arcs, kit_cell, Points::Written)?.into_iter().flat_map(|row| row.errors).collect();
        for row in cell_errors(cell, &base.arcs, kit_cell, Points::Kit)? {
            let (pin, sense, kind, errors_here) = (row.pin, row.sense, row.kind.name(), row.errors);
            if errors_here.is_empty() {
                writeln!(arcs_text, "| {} | {pin} | {} | {kind} | no kit table | |", short(cell), sense.liberty())?;
                continue;
            }
            tables += 1;
            let worst = errors_here.iter().cloned().fold(0.0, f64::max);
            writeln!(
                arcs_text,
                "| {} | {pin} | {} | {kind} | {:.2}% | {:.2}% |",
                short(cell),
                sense.liberty(),
                100.0 * median(&errors_here).with_context(|| format!("{cell} {pin} {kind} against the kit"))?,
                100.0 * worst
            )?;
            all_cell.extend(errors_here);
        }
        writeln!(
            summary,
            "| {} | {tables} | {:.2}% | {:.2}% | {:.2}% |",
            short(cell),
            100.0 * median(&all_cell).with_context(|| format!("{cell} has no kit table to compare with"))?,
            100.0 * all_cell.iter().cloned().fold(0.0, f64::max),
            100.0 * median(&everywhere).with_context(|| format!("{cell} at every written point"))?
        )?;
        all.extend(all_cell);
        all_written.extend(everywhere);

        for state in &base.leakage {
            match kit_leakage(kit_cell, &state.when)? {
                Some(value) => writeln!(
                    leakage_text,
                    "| {} | {} | {:.5} | {:.5} | {:.2} |",
                    short(cell),
                    state.when,
                    state.power,
                    value,
                    state.power / value
                )?,
                None => writeln!(
                    leakage_text,
                    "| {} | {} | {:.5} | not in the kit | |",
                    short(cell),
                    state.when,
                    state.power
                )?,
            }
        }
    }
    writeln!(
        text,
        "Median error of every delay and slew point of the configured cells: {:.2}% at the kit's grid points (worst {:.2}%), {:.2}% at every written point.\n",
        100.0 * median(&all).context("the configured cells against the kit")?,
        100.0 * all.iter().cloned().fold(0.0, f64::max),
        100.0 * median(&all_written).context("the configured cells at every written point")?
    )?;
    if let Some(path) = signoff {
        text.push_str(&signoff_section(path)?);
    }
    writeln!(text, "## Cells\n\n{summary}")?;
    text.push_str(&refinement_text(bases, config.base.max_index_points, config.base.refine_pct, &project.limits)?);
    writeln!(text, "\n## Arcs\n\n{arcs_text}\n## Leakage per state\n\n{leakage_text}")?;
    text.push_str(&forms_text(kit, bases, &results.forms)?);

    let path = project.report_dir(&run).join("reference.md");
    project.write_text(&path, &text)?;
    eprintln!("report: {}", project.shown(&path));

    let records = cost::read_all(project)?;
    let path = project.report_dir(&run).join("cost.md");
    project.write_text(&path, &cost_text(&run, &config.name, &config.cells, &records)?)?;
    eprintln!("report: {}", project.shown(&path));

    let path = project.report_dir(&run).join("devices.md");
    project.write_text(&path, &devices::devices_text(&run, &config.name, &results.devices)?)?;
    eprintln!("report: {}", project.shown(&path));

    let dominant: Vec<(&Logic, &Surrogate)> = cells.iter().map(|&(logic, surrogate, _)| (logic, surrogate)).collect();
    let (text, summaries) = devices::dominant_text(&run, &config.name, &dominant)?;
    let path = project.report_dir(&run).join("dominant.md");
    project.write_text(&path, &text)?;
    eprintln!("report: {}", project.shown(&path));
    for summary in summaries {
        eprintln!(
            "report: {} predicted and measured leakage-dominant sets differ in {} of {} states; device-level estimate median error {:.2}%, worst {:.2}%",
            summary.cell, summary.differing, summary.states, summary.median_error_pct, summary.worst_error_pct
        );
    }

    let path = project.report_dir(&run).join("sensitivity.md");
    project.write_text(&path, &sensitivity)?;
    eprintln!("report: {}", project.shown(&path));

    let path = project.report_dir(&run).join("errors.md");
    project.write_text(&path, &errors)?;
    eprintln!("report: {}", project.shown(&path));
    let pictures = leakage::pictures_dir(project, &run);
    for path in leakage::pictures(project, &pictures, &verifies)? {
        eprintln!("report: {}", project.shown(&path));
    }
    for path in delay::pictures(project, &pictures, &verifies)? {
        eprintln!("report: {}", project.shown(&path));
    }
    Ok(())
}

/// the grid each cell's tables were refined to, and every midpoint that still departed once an index was full
pub fn refinement_text(bases: &[Base], cap: usize, threshold_pct: f64, limits: &Limits) -> Result<String> {
    let floor_ps = threshold_pct / limits.arc_error_pct * limits.arc_error_ps;
    let mut text = String::new();
    writeln!(text, "## Refinement\n")?;
    writeln!(
        text,
        "A midpoint is added to an index where ngspice departs from the interpolated table by more than {threshold_pct}% of the value or {floor_ps} ps, whichever is larger, up to {cap} points per index. A table is listed below the grid where an index reached that cap while one of its midpoints still departed.\n"
    )?;
    writeln!(text, "| cell | index_1 points | index_2 points |\n|---|---|---|")?;
    for base in bases {
        writeln!(text, "| {} | {} | {} |", short(&base.cell), base.index_1.len(), base.index_2.len())?;
    }
    let capped: Vec<_> = bases.iter().flat_map(|base| base.capped.iter().map(move |left| (&base.cell, left))).collect();
    if capped.is_empty() {
        writeln!(text, "\nEvery table finished under the cap.")?;
        return Ok(text);
    }
    writeln!(text, "\n| cell | index | midpoint | departure | share of the arc tolerance |\n|---|---|---|---|---|")?;
    for (cell, left) in capped {
        if !left.arc_share.is_finite() {
            bail!("{cell}: the departure at {} {} is not a number", left.index, left.midpoint);
        }
        writeln!(
            text,
            "| {} | {} | {} | {:.2}% | {:.2} |",
            short(cell),
            left.index,
            left.midpoint,
            left.departure_pct,
            left.arc_share
        )?;
    }
    Ok(text)
}

/// stages in the order they run; extract, logic, base, forms, calibrate and verify are recorded per cell
const STAGES: [(&str, bool); 11] = [
    ("kit", false),
    ("extract", true),
    ("logic", true),
    ("devices", false),
    ("base", true),
    ("forms", true),
    ("calibrate", true),
    (calibrate::DELAY_STAGE, true),
    ("verify", true),
    (verify::DELAY_STAGE, true),
    ("liberty", false),
];

/// the record of one stage and cell, or of a stage run for every cell at once
fn record_of<'a>(records: &[&'a StageCost], stage: &str, cell: Option<&str>) -> Option<&'a StageCost> {
    records.iter().copied().find(|record| record.stage == stage && record.cell.as_deref() == cell)
}

/// One row per stage from the records of the newest run of the configuration. Records of earlier runs
/// are left out, so a stage or cell the newest run did not reach shows as without a record.
pub fn cost_text(run: &str, configuration: &str, cells: &[String], records: &[StageCost]) -> Result<String> {
    let ours: Vec<&StageCost> = records.iter().filter(|record| record.configuration == configuration).collect();
    let newest = ours.iter().map(|record| record.run).max();
    let this_run: Vec<&StageCost> = ours.iter().copied().filter(|record| Some(record.run) == newest).collect();

    let mut text = String::new();
    writeln!(text, "# Cost\n")?;
    match newest {
        Some(newest) => {
            write!(
                text,
                "Run {run}: the records in build/cost of vubias run {newest}, the newest run of configuration {configuration}, which started {}.",
                newest.started_utc()
            )?;
            let earlier = ours.len() - this_run.len();
            if earlier > 0 {
                write!(text, " The {earlier} records of earlier runs there are left out.")?;
            }
        }
        None => write!(text, "Run {run}: build/cost holds no record of configuration {configuration}.")?,
    }
    writeln!(
        text,
        " Core-minutes are the time ngspice processes ran, one core each, and a deck served from the cache adds none. Wall seconds run from the first start to the last end of the stage's records.\n"
    )?;
    writeln!(
        text,
        "| stage | decks | copies | cache hits | ngspice core-minutes | wall seconds | workers | no record in this run |\n|---|---|---|---|---|---|---|---|"
    )?;
    let mut every = Vec::new();
    for (stage, per_cell) in STAGES {
        let wanted: Vec<Option<&str>> =
            if per_cell { cells.iter().map(|cell| Some(cell.as_str())).collect() } else { vec![None] };
        let mut found = Vec::new();
        let mut missing = Vec::new();
        for cell in &wanted {
            match record_of(&this_run, stage, *cell) {
                Some(record) => found.push(record),
                None => missing.extend(cell.map(short)),
            }
        }
        if found.is_empty() {
            writeln!(text, "| {stage} | | | | | | | {} |", if per_cell { "every cell" } else { "the stage" })?;
            continue;
        }
        let Summary { ngspice, wall_seconds, workers } = Summary::of(&found);
        writeln!(
            text,
            "| {stage} | {} | {} | {} | {:.1} | {wall_seconds:.0} | {workers} | {} |",
            ngspice.decks,
            ngspice.copies,
            ngspice.cache_hits,
            ngspice.core_seconds / 60.0,
            missing.join(", ")
        )?;
        every.extend(found);
    }
    if !every.is_empty() {
        let Summary { ngspice, wall_seconds, workers } = Summary::of(&every);
        writeln!(
            text,
            "| every stage | {} | {} | {} | {:.1} | {wall_seconds:.0} | {workers} | |",
            ngspice.decks,
            ngspice.copies,
            ngspice.cache_hits,
            ngspice.core_seconds / 60.0
        )?;
    }

    for (stage, title) in [
        ("base", "Base stage"),
        ("calibrate", "Calibrate stage"),
        (calibrate::DELAY_STAGE, "Delay calibration"),
        ("verify", "Verify stage"),
        (verify::DELAY_STAGE, "Delay validation"),
    ] {
        writeln!(text, "\n## {title} by cell\n")?;
        writeln!(
            text,
            "| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |\n|---|---|---|---|---|---|"
        )?;
        for cell in cells {
            match record_of(&this_run, stage, Some(cell)) {
                Some(record) => writeln!(
                    text,
                    "| {} | {} | {} | {} | {:.1} | {:.0} |",
                    short(cell),
                    record.ngspice.decks,
                    record.ngspice.copies,
                    record.ngspice.cache_hits,
                    record.ngspice.core_seconds / 60.0,
                    record.wall_seconds
                )?,
                None => writeln!(text, "| {} | no record in this run | | | | |", short(cell))?,
            }
        }
    }
    Ok(text)
}

/// worst error of the sign-off's arcs items, relative and in ps, against the side states it simulated
pub fn worst_arc(items: &[serde_json::Value]) -> Result<(f64, f64, String)> {
    let mut worst = (0.0, 0.0, String::new());
    let mut compared = 0;
    for item in items {
        let Some(table) = item.get("table_ps") else { continue };
        let table = table.as_f64().context("table_ps is not a number")?;
        let ngspice = item
            .get("ngspice_ps")
            .and_then(|values| values.as_array())
            .and_then(|values| values.iter().map(|value| value.as_f64()).collect::<Option<Vec<f64>>>())
            .filter(|values| !values.is_empty())
            .context("an arcs item has table_ps but no ngspice_ps")?;
        let name = item.get("name").and_then(|name| name.as_str()).unwrap_or("").to_string();
        let slowest = ngspice.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
        let fastest = ngspice.iter().cloned().fold(f64::INFINITY, f64::min);
        // a delay is held to the slowest side state, a slew to the span of the side states
        let target = if name.contains("/slew/") { table.clamp(fastest, slowest) } else { slowest };
        let error = (table - target).abs() / target.abs();
        if !error.is_finite() {
            bail!("the arcs item {name} gives {table} ps against {target} ps, which have no relative error");
        }
        compared += 1;
        if error > worst.0 || compared == 1 {
            worst = (error, (table - target).abs(), name);
        }
    }
    if compared == 0 {
        bail!("the sign-off report holds no arcs item with table and ngspice figures");
    }
    Ok(worst)
}

fn signoff_section(path: &Path) -> Result<String> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let report: serde_json::Value =
        serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    let verdict = report.get("verdict").and_then(|value| value.as_str()).context("sign-off report without verdict")?;
    let median = report
        .pointer("/figures/kit_median_error_tt_extracted_pct")
        .and_then(|value| value.as_f64())
        .context("sign-off report without kit_median_error_tt_extracted_pct")?;
    let items = report
        .pointer("/checks/arcs/items")
        .and_then(|value| value.as_array())
        .context("sign-off report without arcs items")?;
    let (error, picoseconds, name) = worst_arc(items)?;
    let mut section = String::new();
    writeln!(section, "## Sign-off\n")?;
    writeln!(
        section,
        "signoff read {}: verdict {verdict}, kit median error {median:.2}%, {} arcs items, worst {:.2}% ({picoseconds:.2} ps) at {name}.\n",
        path.display(),
        items.len(),
        100.0 * error
    )?;
    Ok(section)
}

/// the kit Liberty's leakage of a state in nW, where it gives one, which must be a positive number
fn kit_leakage(kit_cell: &KitCell, when: &str) -> Result<Option<f64>> {
    let value = kit_cell.leakage.iter().find(|(kit_when, _)| same_state(kit_when, when)).map(|(_, value)| *value);
    if let Some(value) = value.filter(|value| !(value.is_finite() && *value > 0.0)) {
        bail!("the kit Liberty gives state {when} of {} a leakage of {value} nW", kit_cell.name);
    }
    Ok(value)
}

/// one state's leakage in nW, ours beside the kit's
pub struct Compared<'a> {
    pub when: &'a str,
    pub kit: Option<f64>,
    pub ours: f64,
}

/// every pair of states, as indices into `states`, whose kit values match ours better exchanged than as written
pub fn exchanged(states: &[Compared]) -> Result<Vec<(usize, usize)>> {
    let mut kits = Vec::new();
    for state in states {
        let kit = state.kit.with_context(|| format!("state {} has no kit leakage to audit", state.when))?;
        if !(kit.is_finite() && kit > 0.0) {
            bail!("the kit gives state {} a leakage of {kit} nW", state.when);
        }
        if !(state.ours.is_finite() && state.ours > 0.0) {
            bail!("state {} leaks {} nW here, which cannot be audited", state.when, state.ours);
        }
        kits.push(kit);
    }
    let distance = |ours: f64, kit: f64| (ours / kit).ln().abs();

    // i and j are exchanged where |ln(o_i/k_j)| < |ln(o_i/k_i)| - ln 3 and |ln(o_j/k_i)| < |ln(o_j/k_j)| - ln 3,
    // that is where both ratios come nearer 1 by more than a factor of 3
    let mut pairs = Vec::new();
    for (i, one) in states.iter().enumerate() {
        for (j, other) in states.iter().enumerate().skip(i + 1) {
            let one_moves = distance(one.ours, kits[j]) < distance(one.ours, kits[i]) - 3f64.ln();
            let other_moves = distance(other.ours, kits[i]) < distance(other.ours, kits[j]) - 3f64.ln();
            if one_moves && other_moves {
                pairs.push((i, j));
            }
        }
    }
    Ok(pairs)
}

/// The kit median of the none, cdl and layout forms, every state's leakage in each against the kit, and the
/// kit audit of the layout form. The layout form's figures are the base results.
pub fn forms_text(kit: &Kit, bases: &[Base], forms: &[Forms]) -> Result<String> {
    if bases.len() != forms.len() {
        bail!("the report was handed {} base results and {} forms results", bases.len(), forms.len());
    }
    let mut medians = String::new();
    let mut audit = String::new();
    let mut states = String::new();
    writeln!(medians, "| cell | none | cdl | layout |\n|---|---|---|---|")?;
    writeln!(audit, "| cell | pairs of states |\n|---|---|")?;
    for (base, cell_forms) in bases.iter().zip(forms) {
        let cell = &base.cell;
        if cell_forms.cell != *cell {
            bail!("the report was handed the base result of {cell} beside the forms result of {}", cell_forms.cell);
        }
        let kit_cell = kit.cell(cell)?;
        let (none, cdl) = (cell_forms.form(Form::None)?, cell_forms.form(Form::Cdl)?);

        // kit medians
        let median_of = |form: Form, arcs| {
            kit_median_pct(cell, arcs, kit_cell).with_context(|| format!("the {} form of {cell}", form.name()))
        };
        writeln!(
            medians,
            "| {} | {:.2}% | {:.2}% | {:.2}% |",
            short(cell),
            median_of(Form::None, &none.arcs)?,
            median_of(Form::Cdl, &cdl.arcs)?,
            median_of(Form::Layout, &base.arcs)?
        )?;

        // every state in every form
        writeln!(states, "\n#### {}\n", short(cell))?;
        writeln!(
            states,
            "| state | kit (nW) | none (nW) | ratio | cdl (nW) | ratio | layout (nW) | ratio |\n|---|---|---|---|---|---|---|---|"
        )?;
        let mut compared = Vec::new();
        for layout in &base.leakage {
            let when = &layout.when;
            let kit_value = kit_leakage(kit_cell, when)?
                .with_context(|| format!("the kit has no leakage of state {when} of {cell}"))?;
            write!(states, "| {when} | {kit_value:.5} |")?;
            for figures in [none, cdl] {
                let power = figures
                    .leakage
                    .iter()
                    .find(|state| state.state == layout.state)
                    .with_context(|| format!("the {} form of {cell} has no state {when}", figures.form.name()))?
                    .power;
                write!(states, " {power:.5} | {:.2} |", power / kit_value)?;
            }
            writeln!(states, " {:.5} | {:.2} |", layout.power, layout.power / kit_value)?;
            compared.push(Compared { when, kit: Some(kit_value), ours: layout.power });
        }

        // kit audit
        let pairs = exchanged(&compared).with_context(|| format!("the kit audit of {cell}"))?;
        let named: Vec<String> = pairs
            .iter()
            .map(|&(i, j)| {
                let show = |state: &Compared| {
                    let kit = state.kit.map_or(String::new(), |kit| format!("{kit:.5}"));
                    format!("{} (kit {kit}, ours {:.5})", state.when, state.ours)
                };
                format!("{} and {}", show(&compared[i]), show(&compared[j]))
            })
            .collect();
        let found = if named.is_empty() { "no pair".to_string() } else { named.join("; ") };
        writeln!(audit, "| {} | {found} |", short(cell))?;
    }

    let mut text = String::new();
    writeln!(text, "\n## Netlist forms\n")?;
    writeln!(
        text,
        "Three forms of the same extraction are compared with the kit. The none form gives no finger sa, sb or sd. The cdl form gives every finger the sa, sb and sd of the kit CDL device that its logical device is named after. The layout form is the committed netlist as extracted, and its figures are the base results above. The none and cdl forms are simulated at the kit's grid points alone, with every side state, and each kit median is taken there over the slowest side state, as a cell is judged above. The layout form is the project's model whatever these figures say.\n"
    )?;
    writeln!(text, "The kit median error of each form:\n\n{medians}")?;
    writeln!(text, "### Kit audit\n")?;
    writeln!(
        text,
        "A pair of states of the layout form is named where the kit's values match ours better exchanged than as written, that is where the ratios of ours to the kit of both states come nearer 1 by more than a factor of 3. Leakage is in nW.\n\n{audit}"
    )?;
    writeln!(text, "### Leakage per state and form\n\nEach ratio is that form's leakage over the kit's.")?;
    text.push_str(&states);
    Ok(text)
}

/// when strings name the same state whatever the order of their literals
pub fn same_state(a: &str, b: &str) -> bool {
    let literals = |text: &str| {
        let mut parts: Vec<String> = text.split('&').map(|part| part.trim().to_string()).collect();
        parts.sort();
        parts
    };
    literals(a) == literals(b)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cost::Run;

    #[test]
    fn the_worst_arc_is_found_in_either_order() {
        let small = serde_json::json!({"name": "small", "table_ps": 100.0, "ngspice_ps": [99.0, 100.5]});
        let large = serde_json::json!({"name": "large", "table_ps": 50.0, "ngspice_ps": [48.0, 48.0]});
        let note = serde_json::json!({"name": "leakage", "text": "no figures"});
        for items in
            [vec![small.clone(), large.clone(), note.clone()], vec![note.clone(), large.clone(), small.clone()]]
        {
            let (error, picoseconds, name) = worst_arc(&items).unwrap();
            assert_eq!(name, "large");
            assert!((error - 2.0 / 48.0).abs() < 1e-12 && (picoseconds - 2.0).abs() < 1e-12);
        }
    }

    #[test]
    fn a_slew_inside_the_span_of_its_side_states_has_no_error() {
        let slew = serde_json::json!({"name": "c/tt/slew/A-Y/rise", "table_ps": 120.0, "ngspice_ps": [104.0, 132.0]});
        let delay = serde_json::json!({"name": "c/tt/delay/A-Y/rise", "table_ps": 120.0, "ngspice_ps": [104.0, 132.0]});
        assert_eq!(worst_arc(std::slice::from_ref(&slew)).unwrap().0, 0.0);
        assert!((worst_arc(&[delay]).unwrap().0 - 12.0 / 132.0).abs() < 1e-12);
        let below = serde_json::json!({"name": "c/tt/slew/A-Y/rise", "table_ps": 100.0, "ngspice_ps": [104.0, 132.0]});
        assert!((worst_arc(&[below]).unwrap().0 - 4.0 / 104.0).abs() < 1e-12);
    }

    #[test]
    fn a_sign_off_report_without_figures_fails() {
        assert!(worst_arc(&[serde_json::json!({"name": "leakage"})]).is_err());
        assert!(worst_arc(&[serde_json::json!({"name": "x", "table_ps": 1.0})]).is_err());
    }

    const FIRST: Run = Run { started_ns: 1_000_000_000_000, pid: 4242 };
    const SECOND: Run = Run { started_ns: 5_000_000_000_000, pid: 4343 };

    fn record(stage: &str, cell: Option<&str>, started: f64, wall_seconds: f64, core_seconds: f64) -> StageCost {
        StageCost {
            stage: stage.into(),
            cell: cell.map(str::to_string),
            configuration: "ci".into(),
            run: FIRST,
            ngspice: crate::spice::runner::Cost { decks: 10, copies: 140, cache_hits: 2, core_seconds },
            started,
            wall_seconds,
            workers: 8,
        }
    }

    #[test]
    fn a_stage_row_sums_its_cells_and_spans_their_times() {
        let cells = vec!["sky130_fd_sc_hd__a21oi_1".to_string(), "sky130_fd_sc_hd__nand2_1".to_string()];
        let mut records = vec![
            record("kit", None, 1000.0, 2.0, 0.0),
            record("devices", None, 1003.0, 5.0, 30.0),
            record("liberty", None, 1300.0, 1.0, 0.0),
            // the two cells overlap, as in one run: 1010 to 1130 s
            record("base", Some(&cells[1]), 1040.0, 90.0, 300.0),
            record("base", Some(&cells[0]), 1010.0, 100.0, 600.0),
        ];
        for stage in ["extract", "logic", "calibrate", "delay calibration", "verify", "delay validation"] {
            for cell in &cells {
                records.push(record(stage, Some(cell), 1002.0, 1.0, 0.0));
            }
        }
        let text = cost_text("abc-ci", "ci", &cells, &records).unwrap();
        // 600 and 300 core-seconds make 15 core-minutes
        assert!(text.contains("| base | 20 | 280 | 4 | 15.0 | 120 | 8 |  |"), "{text}");
        // every record: 930 core-seconds from 1000 s to the end of liberty at 1301 s
        assert!(text.contains("| every stage | 170 | 2380 | 34 | 15.5 | 301 | 8 | |"), "{text}");
        assert!(
            text.contains("## Delay calibration by cell\n") && text.contains("## Delay validation by cell\n"),
            "{text}"
        );
        assert!(text.contains("| kit | 10 | 140 | 2 | 0.0 | 2 | 8 |  |"), "{text}");
        assert!(text.contains("| a21oi_1 | 10 | 140 | 2 | 10.0 | 100 |"), "{text}");
        assert!(text.contains("## Calibrate stage by cell\n"), "{text}");
        // the column heading alone
        assert_eq!(text.matches("no record").count(), 1, "{text}");
        assert!(!text.contains("earlier runs"), "{text}");

        // a cell without a record, and one of another configuration, are named
        records.retain(|record| !(record.stage == "base" && record.cell.as_deref() == Some(cells[0].as_str())));
        records[0].configuration = "vubias".into();
        let text = cost_text("abc-ci", "ci", &cells, &records).unwrap();
        assert!(text.contains("| base | 10 | 140 | 2 | 5.0 | 90 | 8 | a21oi_1 |"), "{text}");
        assert!(text.contains("| kit | | | | | | | the stage |"), "{text}");
        assert!(text.contains("| a21oi_1 | no record in this run |"), "{text}");
    }

    // run 1 wrote every stage and cell; run 2 was killed after calibrating a21oi_1 alone, so build/cost
    // holds its files beside run 1's calibrate files of the other cells and run 1's liberty file
    #[test]
    fn a_run_killed_in_calibrate_is_reported_alone() {
        let cells: Vec<String> =
            ["a21oi_1", "nand2_1", "buf_1"].iter().map(|cell| format!("sky130_fd_sc_hd__{cell}")).collect();
        let (_folder, project) =
            crate::plumbing::testing::project(&cells.iter().map(String::as_str).collect::<Vec<_>>());
        let old = |stage: &str, cell: Option<&str>| StageCost {
            ngspice: crate::spice::runner::Cost { decks: 999, copies: 9999, cache_hits: 99, core_seconds: 7777.0 },
            ..record(stage, cell, 1000.0, 259.0, 7777.0)
        };
        for (stage, per_cell) in STAGES {
            if per_cell {
                for cell in &cells {
                    cost::write(&project, &old(stage, Some(cell))).unwrap();
                }
            } else {
                cost::write(&project, &old(stage, None)).unwrap();
            }
        }

        let new = |stage: &str, cell: Option<&str>, started: f64, wall_seconds: f64, core_seconds: f64| StageCost {
            run: SECOND,
            ..record(stage, cell, started, wall_seconds, core_seconds)
        };
        let mut second = vec![new("kit", None, 5000.0, 1.0, 0.0), new("devices", None, 5003.0, 5.0, 30.0)];
        for cell in &cells {
            second.push(new("extract", Some(cell), 5001.0, 1.0, 0.0));
            second.push(new("logic", Some(cell), 5002.0, 1.0, 0.0));
        }
        second.push(new("base", Some(&cells[0]), 5010.0, 100.0, 600.0));
        second.push(new("base", Some(&cells[1]), 5040.0, 90.0, 300.0));
        second.push(new("base", Some(&cells[2]), 5020.0, 30.0, 60.0));
        second.push(new("forms", Some(&cells[0]), 5110.0, 15.0, 120.0));
        second.push(new("forms", Some(&cells[1]), 5130.0, 10.0, 60.0));
        second.push(new("forms", Some(&cells[2]), 5050.0, 5.0, 30.0));
        second.push(new("calibrate", Some(&cells[0]), 5130.0, 9.0, 60.0));
        for record in &second {
            cost::write(&project, record).unwrap();
        }

        let records = cost::read_all(&project).unwrap();
        assert_eq!(records.len(), second.len() + 12);
        let text = cost_text("abc-ci", "ci", &cells, &records).unwrap();
        assert!(
            text.contains(
                "records in build/cost of vubias run 5000000000000-4343, the newest run of configuration ci, which started 1970-01-01 01:23:20.000 UTC. The 12 records of earlier runs there are left out."
            ),
            "{text}"
        );

        // base sums 600, 300 and 60 core-seconds and spans 5010 to 5130 s
        assert!(text.contains("| base | 30 | 420 | 6 | 16.0 | 120 | 8 |  |"), "{text}");
        assert!(text.contains("| devices | 10 | 140 | 2 | 0.5 | 5 | 8 |  |"), "{text}");
        // forms sums 120, 60 and 30 core-seconds and spans 5050 to 5140 s
        assert!(text.contains("| forms | 30 | 420 | 6 | 3.5 | 90 | 8 |  |"), "{text}");
        assert!(text.contains("| calibrate | 10 | 140 | 2 | 1.0 | 9 | 8 | nand2_1, buf_1 |"), "{text}");
        assert!(text.contains("| liberty | | | | | | | the stage |"), "{text}");
        assert!(text.contains("| verify | | | | | | | every cell |"), "{text}");
        assert!(text.contains("| delay calibration | | | | | | | every cell |"), "{text}");
        assert!(text.contains("| a21oi_1 | 10 | 140 | 2 | 1.0 | 9 |\n| nand2_1 | no record in this run |"), "{text}");
        for figure in ["999", "129.6", "259", "4242"] {
            assert!(!text.contains(figure), "{figure} of run 1 in\n{text}");
        }
    }

    #[test]
    fn the_newest_run_is_taken_whichever_started_first_and_in_either_order() {
        let cells = vec!["sky130_fd_sc_hd__nand2_1".to_string()];
        let kit = |run: Run, decks: u64| StageCost {
            run,
            ngspice: crate::spice::runner::Cost { decks, copies: 0, cache_hits: 0, core_seconds: 0.0 },
            ..record("kit", None, run.started_ns as f64 / 1e9, 1.0, 0.0)
        };
        for (first, second, newer_decks) in [(FIRST, SECOND, 2), (SECOND, FIRST, 1)] {
            let records = vec![kit(first, 1), kit(second, 2)];
            for order in [records.clone(), records.iter().rev().cloned().collect()] {
                let text = cost_text("abc-ci", "ci", &cells, &order).unwrap();
                assert!(text.contains(&format!("| kit | {newer_decks} | 0 | 0 | 0.0 | 1 | 8 |  |")), "{text}");
                assert!(text.contains(&format!("vubias run {SECOND},")), "{text}");
            }
        }

        // a newer run of another configuration is not this one's
        let mut other = kit(Run { started_ns: 9_000_000_000_000, pid: 1 }, 3);
        other.configuration = "vubias".into();
        let text = cost_text("abc-ci", "ci", &cells, &[kit(FIRST, 1), other]).unwrap();
        assert!(text.contains("| kit | 1 | 0 | 0 | 0.0 | 1 | 8 |  |"), "{text}");
        let text = cost_text("abc-vubias", "vubias", &cells, &[kit(FIRST, 1)]).unwrap();
        assert!(text.contains("build/cost holds no record of configuration vubias"), "{text}");
        assert!(text.contains("| kit | | | | | | | the stage |"), "{text}");
    }

    #[test]
    fn damaged_response_tables_stop_the_report() {
        let cell = "sky130_fd_sc_hd__nand2_1";
        let fixture = crate::stages::testing::cell(cell);
        let project = &fixture.project;
        let base = base::testing::whole(&fixture.kit, &fixture.logic);
        base::testing::write(project, &base);
        device_tables::tests::write(project, &device_tables::tests::made_devices());
        let whole = calibrate::testing::whole(&fixture.logic, &base);

        let mut without_estimate = whole.clone();
        without_estimate.estimates.retain(|estimate| estimate.when != "!A&B");
        let mut without_states = whole.clone();
        without_states.states.clear();
        let mut without_response = whole.clone();
        let device = without_response.responses.remove(2).device;
        let cases = [
            (without_estimate, "the estimate of state !A&B".to_string()),
            (without_states, "the moves row of state !A&!B".to_string()),
            (without_response, format!("the response of {device}")),
        ];
        for (damaged, expected) in cases {
            calibrate::testing::write(project, &damaged);
            let error = format!("{:#}", command(project, None).unwrap_err());
            assert!(error.contains(&format!("{expected} in the response tables of {cell} is missing")), "{error}");
            assert!(!project.report_dir(&project.run_name()).exists());
        }
    }

    /// whole results of one cell
    fn results(fixture: &crate::stages::testing::Cell) -> Results {
        let base = base::testing::whole(&fixture.kit, &fixture.logic);
        let surrogate = calibrate::testing::whole(&fixture.logic, &base);
        let verify = verify::testing::whole(
            &fixture.logic,
            &surrogate,
            &base,
            (&fixture.project.config.verify, &fixture.project.limits),
            0.004,
        );
        Results {
            forms: vec![forms::testing::whole(&base)],
            bases: vec![base],
            logics: vec![fixture.logic.clone()],
            verifies: vec![verify],
            surrogates: vec![surrogate],
            devices: device_tables::tests::made_devices(),
        }
    }

    #[test]
    fn a_report_writes_the_leakage_files_and_their_pictures() {
        let fixture = crate::stages::testing::cell("sky130_fd_sc_hd__nand2_1");
        let project = &fixture.project;
        run(project, &fixture.kit, &results(&fixture), None).unwrap();
        let run_name = project.run_name();
        let folder = project.report_dir(&run_name);
        let sensitivity = std::fs::read_to_string(folder.join("sensitivity.md")).unwrap();
        assert!(sensitivity.contains(&format!("Run {run_name}: configuration ci.")), "{sensitivity}");
        assert!(sensitivity.contains("### unbiased\n") && sensitivity.contains("### v02 ("), "{sensitivity}");
        let errors = std::fs::read_to_string(folder.join("errors.md")).unwrap();
        assert!(errors.contains("| nand2_1 | 96 | ") && errors.contains("| 5% or 0.01 pA | PASS |"), "{errors}");
        let delay = errors.split_once("\n# Delay and slew error of the surrogate\n").map(|(_, delay)| delay).unwrap();
        let row = delay.lines().find(|line| line.starts_with("| nand2_1 | ")).unwrap();
        // 8 vectors at 14 places and 4 tables of the written form of 2 arcs and of their 2 side states
        assert!(row.starts_with("| nand2_1 | 1792 | ") && row.ends_with("| PASS |"), "{row}");
        assert!(delay.contains("Every cell together, 896 delay points and 896 slew points."), "{delay}");
        let pictures = leakage::pictures_dir(project, &run_name);
        let drawn = [
            "errors_sky130_fd_sc_hd__nand2_1.svg",
            "errors_library.svg",
            "delay_errors_sky130_fd_sc_hd__nand2_1.svg",
            "slew_errors_sky130_fd_sc_hd__nand2_1.svg",
            "delay_errors_library.svg",
            "slew_errors_library.svg",
        ];
        for name in drawn {
            let svg = std::fs::read_to_string(pictures.join(name)).unwrap();
            assert!(svg.contains("<rect"), "{name}: {svg}");
        }
    }

    #[test]
    fn a_verify_result_of_another_cell_stops_the_report() {
        let fixture = crate::stages::testing::cell("sky130_fd_sc_hd__nand2_1");
        let project = &fixture.project;
        let mut other = results(&fixture);
        other.verifies[0].cell = "sky130_fd_sc_hd__nand2_2".into();
        let error = run(project, &fixture.kit, &other, None).unwrap_err().to_string();
        assert!(
            error.contains(
                "the report was handed the logic of sky130_fd_sc_hd__nand2_1 beside the verify result of sky130_fd_sc_hd__nand2_2"
            ),
            "{error}"
        );
        let mut none = results(&fixture);
        none.verifies.clear();
        let error = run(project, &fixture.kit, &none, None).unwrap_err().to_string();
        assert!(error.contains("1 logic results, 1 response tables and 0 verify results"), "{error}");
        let mut garbled = results(&fixture);
        garbled.verifies[0].validation[0].states[1].ngspice = f64::NAN;
        assert!(run(project, &fixture.kit, &garbled, None).is_err());
        let mut unstepped = results(&fixture);
        unstepped.verifies[0].sensitivity[0].alone.clear();
        let error = run(project, &fixture.kit, &unstepped, None).unwrap_err().to_string();
        assert!(
            error.contains("the steps from unbiased of sky130_fd_sc_hd__nand2_1 are not those that the configured set"),
            "{error}"
        );
        assert!(!project.report_dir(&project.run_name()).exists());
        assert!(!leakage::pictures_dir(project, &project.run_name()).exists());
    }

    #[test]
    fn a_kit_leakage_of_zero_has_no_ratio() {
        let cell = "sky130_fd_sc_hd__nand2_1";
        let fixture = crate::stages::testing::cell(cell);
        let results = results(&fixture);
        let mut kit = fixture.kit.clone();
        let leakage = &mut kit.cells.get_mut(cell).unwrap().leakage;
        let state = leakage[1].0.clone();
        leakage[1].1 = 0.0;
        let error = run(&fixture.project, &kit, &results, None).unwrap_err().to_string();
        assert!(error.contains(&format!("the kit Liberty gives state {state} of {cell} a leakage of 0 nW")), "{error}");
        assert!(!fixture.project.report_dir(&fixture.project.run_name()).exists());
    }

    #[test]
    fn a_signoff_figure_of_zero_has_no_relative_error() {
        let item = serde_json::json!({"name": "c/tt/delay/A-Y/rise", "table_ps": 1.0, "ngspice_ps": [0.0, 0.0]});
        let error = worst_arc(&[item]).unwrap_err().to_string();
        assert!(error.contains("c/tt/delay/A-Y/rise gives 1 ps against 0 ps"), "{error}");
    }

    #[test]
    fn the_refinement_section_names_every_departure_left_at_the_cap() {
        let fixture = crate::stages::testing::cell("sky130_fd_sc_hd__nand2_1");
        let mut base = crate::stages::base::testing::whole(&fixture.kit, &fixture.logic);
        let limits = &fixture.project.limits;
        let text = refinement_text(std::slice::from_ref(&base), 20, 2.0, limits).unwrap();
        assert!(
            text.contains("by more than 2% of the value or 0.8 ps, whichever is larger, up to 20 points"),
            "{text}"
        );
        assert!(text.contains("| nand2_1 | 7 | 7 |") && text.contains("Every table finished under the cap."), "{text}");

        base.capped = vec![crate::stages::base::Capped {
            index: "index_1".into(),
            midpoint: 1.28771,
            departure_pct: 3.25,
            arc_share: 0.65,
        }];
        let text = refinement_text(std::slice::from_ref(&base), 20, 2.0, limits).unwrap();
        assert!(text.contains("| nand2_1 | index_1 | 1.28771 | 3.25% | 0.65 |"), "{text}");
        assert!(!text.contains("Every table finished"), "{text}");
        base.capped[0].arc_share = f64::NAN;
        assert!(refinement_text(&[base], 20, 2.0, limits).is_err());
    }

    fn compared(figures: &[(&'static str, f64, f64)]) -> Vec<Compared<'static>> {
        figures.iter().map(|&(when, kit, ours)| Compared { when, kit: Some(kit), ours }).collect()
    }

    /// the pairs found, by state, in the order given and reversed
    fn found_both_ways(figures: &[(&'static str, f64, f64)]) -> Vec<Vec<(&'static str, &'static str)>> {
        let mut reversed = figures.to_vec();
        reversed.reverse();
        [figures.to_vec(), reversed]
            .iter()
            .map(|order| {
                let states = compared(order);
                let mut pairs: Vec<(&str, &str)> = exchanged(&states)
                    .unwrap()
                    .into_iter()
                    .map(|(i, j)| {
                        let (one, other) = (states[i].when, states[j].when);
                        if one < other {
                            (one, other)
                        } else {
                            (other, one)
                        }
                    })
                    .collect();
                pairs.sort();
                pairs
            })
            .collect()
    }

    // a21oi_1 in the full run, in nW: A1&A2&B1 leaks 2.70 pW against the kit's 0.29, A1&A2&!B1 0.22 against 2.71
    #[test]
    fn a_pair_of_exchanged_states_is_named_in_either_order() {
        let figures = [
            ("!A1&!A2&!B1", 0.00034, 0.00022),
            ("A1&A2&!B1", 0.00271, 0.00022),
            ("!A1&!A2&B1", 0.00287, 0.00271),
            ("A1&A2&B1", 0.00029, 0.00270),
        ];
        for pairs in found_both_ways(&figures) {
            assert_eq!(pairs, vec![("A1&A2&!B1", "A1&A2&B1")]);
        }
    }

    #[test]
    fn a_pair_off_by_a_factor_of_two_in_the_same_direction_is_not_named() {
        for pairs in found_both_ways(&[("A", 0.001, 0.002), ("B", 0.01, 0.02)]) {
            assert!(pairs.is_empty(), "{pairs:?}");
        }
        for pairs in found_both_ways(&[("A", 0.001, 0.0005), ("B", 0.01, 0.005)]) {
            assert!(pairs.is_empty(), "{pairs:?}");
        }
    }

    // with the values exchanged exactly, the kit's two values must lie more than a factor of 3 apart; one state
    // that moves alone does not make a pair
    #[test]
    fn a_pair_just_past_a_factor_of_three_is_named_and_one_just_inside_is_not() {
        let past = 3.0 * 1.001;
        for pairs in found_both_ways(&[("A", 0.001, 0.001 * past), ("B", 0.001 * past, 0.001)]) {
            assert_eq!(pairs, vec![("A", "B")]);
        }
        let inside = 3.0 * 0.999;
        for pairs in found_both_ways(&[("A", 0.001, 0.001 * inside), ("B", 0.001 * inside, 0.001)]) {
            assert!(pairs.is_empty(), "{pairs:?}");
        }
        for pairs in found_both_ways(&[("A", 0.001, 0.01), ("B", 0.01, 0.01)]) {
            assert!(pairs.is_empty(), "{pairs:?}");
        }
    }

    #[test]
    fn a_missing_or_unusable_value_stops_the_audit_naming_the_state() {
        let figures = [("A&B", 0.001, 0.002), ("!A&B", 0.003, 0.001)];
        let mut missing = compared(&figures);
        missing[1].kit = None;
        assert_eq!(exchanged(&missing).unwrap_err().to_string(), "state !A&B has no kit leakage to audit");
        for value in [0.0, -1e-3, f64::NAN] {
            let mut states = compared(&figures);
            states[1].kit = Some(value);
            let error = exchanged(&states).unwrap_err().to_string();
            assert_eq!(error, format!("the kit gives state !A&B a leakage of {value} nW"));
            let mut states = compared(&figures);
            states[0].ours = value;
            let error = exchanged(&states).unwrap_err().to_string();
            assert_eq!(error, format!("state A&B leaks {value} nW here, which cannot be audited"));
        }
    }

    #[test]
    fn the_forms_section_gives_the_median_and_every_state_of_each_form() {
        let cell = "sky130_fd_sc_hd__nand2_1";
        let fixture = crate::stages::testing::cell(cell);
        let kit_cell = &fixture.kit.cells[cell];
        let kit_value = |when: &str| kit_leakage(kit_cell, when).unwrap().unwrap();
        let mut base = base::testing::whole(&fixture.kit, &fixture.logic);
        let forms = forms::testing::whole(&base);

        // every written table 0.1% slower than the kit's, the none form's 1% slower again and the cdl form's 2%
        let text = forms_text(&fixture.kit, std::slice::from_ref(&base), std::slice::from_ref(&forms)).unwrap();
        assert!(text.contains("| cell | none | cdl | layout |\n|---|---|---|---|\n| nand2_1 | 1.10% | 2.10% | 0.10% |"));
        let (kit, power) = (kit_value("A&!B"), 0.0036);
        let row = format!(
            "| A&!B | {kit:.5} | {:.5} | {:.2} | {:.5} | {:.2} | {power:.5} | {:.2} |",
            2.0 * power,
            2.0 * power / kit,
            3.0 * power,
            3.0 * power / kit,
            power / kit
        );
        assert!(text.contains(&row), "{row} in\n{text}");
        assert_eq!(text.matches("\n| A&!B |").count(), 1, "{text}");
        assert!(text.contains("| nand2_1 | no pair |"), "{text}");
        assert!(text.contains("The layout form is the project's model whatever these figures say."));

        // the kit's values, those of the off and the on state written under each other's when
        let (off, on) = (kit_value("!A&!B"), kit_value("A&B"));
        base.leakage[0].power = on;
        base.leakage[1].power = kit_value("A&!B");
        base.leakage[2].power = kit_value("!A&B");
        base.leakage[3].power = off;
        let text = forms_text(&fixture.kit, std::slice::from_ref(&base), std::slice::from_ref(&forms)).unwrap();
        let pair = format!("| nand2_1 | !A&!B (kit {off:.5}, ours {on:.5}) and A&B (kit {on:.5}, ours {off:.5}) |");
        assert!(text.contains(&pair), "{pair} in\n{text}");

        // a forms result of another cell or without a form
        let mut other = forms.clone();
        other.cell = "sky130_fd_sc_hd__nand2_2".into();
        assert!(forms_text(&fixture.kit, std::slice::from_ref(&base), &[other]).is_err());
        let mut without = forms.clone();
        without.forms.retain(|figures| figures.form != Form::None);
        let error = format!("{:#}", forms_text(&fixture.kit, std::slice::from_ref(&base), &[without]).unwrap_err());
        assert!(error.contains("the none form in the forms result of sky130_fd_sc_hd__nand2_1 is missing"), "{error}");
    }

    #[test]
    fn states_match_in_any_order() {
        assert!(same_state("A1&!A2&B1", "!A2&A1&B1"));
        assert!(!same_state("A1&A2&B1", "A1&A2&!B1"));
    }
}
