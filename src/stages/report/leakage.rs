use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use plotters::prelude::*;

use crate::config::show;
use crate::plumbing::{exactly_one, Project};
use crate::stages::calibrate::{shown, Surrogate};
use crate::stages::surrogate::Bias;
use crate::stages::verify::{Checked, CheckedState, Steps, Verify};

use super::devices::{shared, short};

/// the base of the steps taken from the cell with every device drawn
const UNBIASED: &str = "unbiased";

/// a change of one state's leakage by ngspice and by the surrogate, in percent of the state at the base
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Change {
    pub ngspice: f64,
    pub surrogate: f64,
    pub calibration: bool,
}

impl Change {
    /// points, the surrogate's less ngspice's
    pub fn difference(&self) -> f64 {
        self.surrogate - self.ngspice
    }

    fn text(&self) -> String {
        let mark = if self.calibration { " c" } else { "" };
        format!("{:+.3} / {:+.3} / {:+.3}{mark}", self.ngspice, self.surrogate, self.difference())
    }
}

/// a change with the base, state and column it was found at
#[derive(Clone, Debug, PartialEq)]
pub struct Located {
    pub base: String,
    pub when: String,
    pub column: String,
    pub change: Change,
}

/// the change whose difference is largest in magnitude, the first of equals
pub fn largest(found: &[Located]) -> Option<&Located> {
    let mut best: Option<&Located> = None;
    for located in found {
        if best.is_none_or(|best| located.change.difference().abs() > best.change.difference().abs()) {
            best = Some(located);
        }
    }
    best
}

/// the vectors hold the same biases, a device at zero counting as left out
fn same_bias(one: &Bias, other: &Bias) -> bool {
    let moved = |bias: &Bias| {
        bias.iter().filter(|(_, nm)| **nm != 0.0).map(|(device, nm)| (device.clone(), *nm)).collect::<Vec<_>>()
    };
    let (one, other) = (moved(one), moved(other));
    one.len() == other.len() && one.iter().zip(&other).all(|((a, x), (b, y))| a == b && (x - y).abs() < 1e-6)
}

fn check_bias(given: &Bias, expected: &Bias, what: impl Fn() -> String) -> Result<()> {
    if !same_bias(given, expected) {
        bail!("{} is {}, where one grid step up gives {}", what(), shown(given), shown(expected));
    }
    Ok(())
}

/// nW of every state at the base of the steps, by ngspice and by the surrogate, in the order of the
/// response tables' states
fn references(surrogate: &Surrogate, verify: &Verify, steps: &Steps) -> Result<Vec<(f64, f64)>> {
    let cell = &surrogate.cell;
    let mut references = Vec::new();
    if steps.from == UNBIASED {
        // the surrogate is anchored on the base stage's leakage, so ngspice is taken against it too
        if !same_bias(&steps.bias, &Bias::new()) {
            bail!("the steps from unbiased of {cell} start at {}", shown(&steps.bias));
        }
        for moves in &surrogate.states {
            references.push((moves.base, moves.base));
        }
    } else {
        let vector = exactly_one(
            &verify.validation,
            |vector| vector.name == steps.from,
            || format!("the validation vector {} that {cell} steps from", steps.from),
        )?;
        if !same_bias(&vector.bias, &steps.bias) {
            bail!(
                "the steps from {} of {cell} start at {}, where the validation vector is {}",
                steps.from,
                shown(&steps.bias),
                shown(&vector.bias)
            );
        }
        for moves in &surrogate.states {
            let state = state_of(vector, moves.state, &moves.when, cell)?;
            references.push((state.ngspice, state.surrogate));
        }
    }
    for ((ngspice, surrogate_power), moves) in references.iter().zip(&surrogate.states) {
        if !(ngspice.is_finite() && *ngspice > 0.0 && surrogate_power.is_finite() && *surrogate_power > 0.0) {
            bail!(
                "state {} of {cell} at {} leaks {ngspice} nW by ngspice and {surrogate_power} nW by the surrogate",
                moves.when,
                steps.from
            );
        }
    }
    Ok(references)
}

fn state_of<'a>(checked: &'a Checked, state: usize, when: &str, cell: &str) -> Result<&'a CheckedState> {
    let found = exactly_one(
        &checked.states,
        |found| found.state == state,
        || format!("state {when} of {} of {cell}", checked.name),
    )?;
    if !(found.ngspice.is_finite() && found.surrogate.is_finite()) {
        bail!(
            "state {when} of {} of {cell} gives {} nW by ngspice and {} nW by the surrogate",
            checked.name,
            found.ngspice,
            found.surrogate
        );
    }
    Ok(found)
}

/// a column for every device, with the vector that steps it or none where it is at its last legal length,
/// and the column all
fn columns<'a>(surrogate: &'a Surrogate, steps: &'a Steps) -> Result<Vec<(&'a str, Option<&'a Checked>)>> {
    let of = format!("the steps from {} of {}", steps.from, surrogate.cell);
    let at = surrogate.steps(&steps.bias).with_context(|| of.clone())?;
    if let Some((extra, _)) =
        steps.alone.iter().find(|(name, _)| !surrogate.responses.iter().any(|response| response.device == *name))
    {
        bail!("{of} step {extra}, which has no response table");
    }
    let mut columns = Vec::new();
    let mut together = steps.bias.clone();
    for response in &surrogate.responses {
        let device = response.device.as_str();
        let index = at.get(device).copied().unwrap_or(0);
        if index + 1 >= response.lengths.len() {
            if steps.alone.iter().any(|(name, _)| name == device) {
                bail!("{of} step {device}, which is at its last legal length");
            }
            columns.push((device, None));
            continue;
        }
        let (_, checked) =
            exactly_one(&steps.alone, |(name, _)| name == device, || format!("the step of {device} in {of}"))?;
        let mut alone = steps.bias.clone();
        *alone.entry(device.to_string()).or_default() += surrogate.step_nm;
        *together.entry(device.to_string()).or_default() += surrogate.step_nm;
        check_bias(&checked.bias, &alone, || format!("the step of {device} in {of}"))?;
        columns.push((device, Some(checked)));
    }
    check_bias(&steps.together.bias, &together, || format!("the step of every device in {of}"))?;
    columns.push(("all", Some(&steps.together)));
    Ok(columns)
}

/// reports/RUN/sensitivity.md: the change of every state for one grid step up from the unbiased cell and
/// from each validation vector that verify steps from, by ngspice and by the surrogate
pub fn sensitivity_text(run: &str, configuration: &str, cells: &[(&Surrogate, &Verify)]) -> Result<String> {
    let surrogates: Vec<&Surrogate> = cells.iter().map(|(surrogate, _)| *surrogate).collect();
    let step_nm = shared(&surrogates, "devices.step_nm", |surrogate| surrogate.step_nm)?;
    let mut text = String::new();
    let mut body = String::new();
    writeln!(text, "# Leakage sensitivity\n")?;
    writeln!(
        text,
        "Run {run}: configuration {configuration}. Each entry is the change of a state's leakage when a device is made one grid step ({} nm) longer than at the base, alone or together with every other device that can step (the column all). It reads ngspice / surrogate / difference. The two changes are in percent of the state's leakage at the base, each against its own figure there, and the difference is the surrogate's change less that of ngspice, in points. A base is the unbiased cell or a validation vector of the verify stage. At the unbiased cell both changes are taken against the base stage's leakage, on which the surrogate is anchored.\n",
        show(step_nm)
    )?;
    writeln!(
        text,
        "An entry marked c is calibration data, since its ngspice change is that of a response table the surrogate was built from. Every other entry is a prediction. A device already at its last legal length cannot step and reads at last length.\n"
    )?;
    writeln!(
        text,
        "| cell | largest difference of a prediction (points) | base | state | column | largest difference in calibration data (points) |\n|---|---|---|---|---|---|"
    )?;

    for (surrogate, verify) in cells {
        let cell = &surrogate.cell;
        if verify.cell != *cell {
            bail!("the report was handed the response tables of {cell} beside the verify result of {}", verify.cell);
        }
        if surrogate.states.is_empty() {
            bail!("the response tables of {cell} hold no state");
        }
        if !verify.sensitivity.iter().any(|steps| steps.from == UNBIASED) {
            bail!("the verify result of {cell} holds no steps from the unbiased cell");
        }
        writeln!(body, "## {}\n", short(cell))?;
        let mut found = Vec::new();
        for steps in &verify.sensitivity {
            let count = verify.sensitivity.iter().filter(|other| other.from == steps.from).count();
            if count > 1 {
                bail!("the verify result of {cell} gives the steps from {} {count} times", steps.from);
            }
            let references = references(surrogate, verify, steps)?;
            let columns = columns(surrogate, steps)?;

            if steps.from == UNBIASED {
                writeln!(body, "### {UNBIASED}\n")?;
            } else {
                writeln!(body, "### {} ({})\n", steps.from, shown(&steps.bias))?;
            }
            let names: Vec<&str> = columns.iter().map(|(name, _)| *name).collect();
            writeln!(body, "| state | {} |\n|---|{}", names.join(" | "), "---|".repeat(names.len()))?;
            for (moves, &(ngspice, surrogate_power)) in surrogate.states.iter().zip(&references) {
                let mut row = Vec::new();
                for (name, checked) in &columns {
                    let Some(checked) = checked else {
                        row.push("at last length".to_string());
                        continue;
                    };
                    let stepped = state_of(checked, moves.state, &moves.when, cell)?;
                    let change = Change {
                        ngspice: (stepped.ngspice - ngspice) / ngspice * 100.0,
                        surrogate: (stepped.surrogate - surrogate_power) / surrogate_power * 100.0,
                        calibration: checked.calibration,
                    };
                    row.push(change.text());
                    found.push(Located {
                        base: steps.from.clone(),
                        when: moves.when.clone(),
                        column: name.to_string(),
                        change,
                    });
                }
                writeln!(body, "| {} | {} |", moves.when, row.join(" | "))?;
            }
            writeln!(body)?;
        }

        // gate capacitance
        let unbiased = verify.sensitivity.iter().find(|steps| steps.from == UNBIASED).expect("checked above");
        let change = surrogate
            .gate_capacitance_change(&unbiased.together.bias)
            .with_context(|| format!("the gate capacitance change of {cell}"))?;
        writeln!(
            body,
            "Gate capacitance change for one grid step on every device, by the surrogate from the device tables' Cg:\n\n| net | change (fF) |\n|---|---|"
        )?;
        for (net, picofarads) in &change {
            writeln!(body, "| {net} | {:+.4} |", picofarads * 1e3)?;
        }
        writeln!(body)?;

        // largest differences
        let (calibration, predictions): (Vec<Located>, Vec<Located>) =
            found.into_iter().partition(|located| located.change.calibration);
        let calibration_text =
            largest(&calibration).map_or("none".to_string(), |located| format!("{:+.3}", located.change.difference()));
        match largest(&predictions) {
            Some(located) => writeln!(
                text,
                "| {} | {:+.3} | {} | {} | {} | {calibration_text} |",
                short(cell),
                located.change.difference(),
                located.base,
                located.when,
                located.column
            )?,
            None => writeln!(text, "| {} | none | | | | {calibration_text} |", short(cell))?,
        }
    }
    writeln!(text, "\n{}", body.trim_end())?;
    Ok(text)
}

/// bins of an error in percent inside the range, each `BIN_WIDTH` points wide from `BIN_LOW`
pub const BINS: usize = 20;
pub const BIN_LOW: f64 = -5.0;
pub const BIN_WIDTH: f64 = 0.5;
/// the widest bar of a histogram in text
const BAR: usize = 50;

/// counts of an error in percent, the bin below the range first and the bin from its top up last
#[derive(Clone, Debug, PartialEq)]
pub struct Histogram {
    pub counts: Vec<usize>,
}

impl Histogram {
    fn high() -> f64 {
        BIN_LOW + BINS as f64 * BIN_WIDTH
    }

    /// the bin of a value in percent, where a value on an edge falls in the bin above it
    pub fn bin(value: f64) -> Result<usize> {
        if !value.is_finite() {
            bail!("an error of {value}% has no bin");
        }
        if value < BIN_LOW {
            return Ok(0);
        }
        if value >= Self::high() {
            return Ok(BINS + 1);
        }
        Ok(1 + (((value - BIN_LOW) / BIN_WIDTH).floor() as usize).min(BINS - 1))
    }

    pub fn of(values: &[f64]) -> Result<Histogram> {
        let mut counts = vec![0; BINS + 2];
        for value in values {
            counts[Self::bin(*value)?] += 1;
        }
        Ok(Histogram { counts })
    }

    /// the edges of a bin inside the range, in percent
    fn edges(index: usize) -> (f64, f64) {
        let low = BIN_LOW + (index - 1) as f64 * BIN_WIDTH;
        (low, low + BIN_WIDTH)
    }

    pub fn label(index: usize) -> String {
        match index {
            0 => format!("below {BIN_LOW:.1}"),
            _ if index == BINS + 1 => format!("{:.1} and above", Self::high()),
            _ => {
                let (low, high) = Self::edges(index);
                format!("{low:.1} to {high:.1}")
            }
        }
    }

    /// values per '#', so that the widest bar is at most `BAR` long
    fn per_mark(&self) -> usize {
        let top = self.counts.iter().copied().max().unwrap_or(0);
        top.div_ceil(BAR).max(1)
    }

    /// a line per bin with its count and a bar, in a text block, after a sentence on the bar's scale in
    /// `unit`, the singular of what is counted
    pub fn text(&self, unit: &str) -> String {
        let per = self.per_mark();
        let mut text = if per == 1 {
            format!("Each # is one {unit}.\n\n")
        } else {
            format!("Each # stands for {per} {unit}s or part of that number.\n\n")
        };
        text.push_str("```text\n");
        for (index, count) in self.counts.iter().enumerate() {
            let line = format!("{:<15}{count:>6}  {}", Self::label(index), "#".repeat(count.div_ceil(per)));
            text.push_str(line.trim_end());
            text.push('\n');
        }
        text.push_str("```\n");
        text
    }

    /// the span a bin is drawn over, the two outer bins one bin wide beyond the range
    fn drawn(index: usize) -> (f64, f64) {
        match index {
            0 => (BIN_LOW - BIN_WIDTH, BIN_LOW),
            _ if index == BINS + 1 => (Self::high(), Self::high() + BIN_WIDTH),
            _ => Self::edges(index),
        }
    }
}

/// the signed error in percent of every state of every validation vector
pub fn errors(verify: &Verify) -> Result<Vec<f64>> {
    let mut errors = Vec::new();
    for vector in &verify.validation {
        if vector.calibration {
            bail!("the validation vector {} of {} is marked as calibration data", vector.name, verify.cell);
        }
        for state in &vector.states {
            let error = state.error_pct();
            if !error.is_finite() {
                bail!(
                    "state {} of {} of {} has an error of {error}% ({} nW by ngspice, {} nW by the surrogate)",
                    state.when,
                    vector.name,
                    verify.cell,
                    state.ngspice,
                    state.surrogate
                );
            }
            errors.push(error);
        }
    }
    if errors.is_empty() {
        bail!("the verify result of {} holds no validated state", verify.cell);
    }
    Ok(errors)
}

/// the state that the result names as its worst, which must give the figures the result states for it
fn worst_state(verify: &Verify) -> Result<&CheckedState> {
    let worst = &verify.worst;
    let of = format!("the worst state of the verify result of {}", verify.cell);
    let vector = exactly_one(
        &verify.validation,
        |vector| vector.name == worst.vector,
        || format!("the validation vector {} named as {of}", worst.vector),
    )?;
    let state = exactly_one(
        &vector.states,
        |state| state.state == worst.state,
        || format!("state {} of {} named as {of}", worst.when, worst.vector),
    )?;
    let close = |one: f64, other: f64| (one - other).abs() <= 1e-9 * one.abs().max(other.abs()).max(1e-12);
    if state.when != worst.when
        || !close(state.error_pct(), worst.error_pct)
        || !close(state.error_pa(verify.vdd), worst.error_pa)
    {
        bail!(
            "{of} is {} of {} at {}% and {} pA, where that state gives {} at {}% and {} pA",
            worst.when,
            worst.vector,
            worst.error_pct,
            worst.error_pa,
            state.when,
            state.error_pct(),
            state.error_pa(verify.vdd)
        );
    }
    Ok(state)
}

/// reports/RUN/errors.md: the surrogate's leakage error of every validated state, as histograms per cell and
/// for the library, with each cell's worst state and verdict
pub fn errors_text(run: &str, configuration: &str, verifies: &[&Verify]) -> Result<String> {
    let mut text = String::new();
    let mut body = String::new();
    writeln!(text, "# Leakage error of the surrogate\n")?;
    writeln!(
        text,
        "Run {run}: configuration {configuration}. Every state of every validation vector of the verify stage is counted once, with its error as the surrogate's leakage less that of ngspice, in percent of ngspice. The bins are {BIN_WIDTH} points wide from {BIN_LOW}% to {}%, and a value on an edge is counted in the bin above it. The worst state of a cell is the one whose error stands furthest past the bound, which is a relative error or a supply current, whichever is larger. The delay and slew errors of the delay validation are given after the leakage figures.\n",
        Histogram::high()
    )?;
    writeln!(
        text,
        "| cell | states | worst error | worst error (pA) | vector | state | bound | result |\n|---|---|---|---|---|---|---|---|"
    )?;
    let mut library = Vec::new();
    let mut first = String::new();
    for verify in verifies {
        let cell = &verify.cell;
        for (name, value) in
            [("VDD", verify.vdd), ("the relative bound", verify.error_pct), ("the floor", verify.floor_pa)]
        {
            if !(value.is_finite() && value > 0.0) {
                bail!("the verify result of {cell} gives {name} as {value}");
            }
        }
        let errors = errors(verify)?;
        let worst = worst_state(verify)?;
        writeln!(
            text,
            "| {} | {} | {:+.3}% | {:+.5} | {} | {} | {}% or {} pA | {} |",
            short(cell),
            errors.len(),
            worst.error_pct(),
            worst.error_pa(verify.vdd),
            verify.worst.vector,
            worst.when,
            show(verify.error_pct),
            show(verify.floor_pa),
            if verify.passed { "PASS" } else { "MISS" }
        )?;
        writeln!(body, "## {}\n\n{}", short(cell), Histogram::of(&errors)?.text("state"))?;
        library.extend(errors);

        // the first vector biases every device to its last legal length
        let vector = verify.validation.first().with_context(|| format!("{cell} has no validation vector"))?;
        for state in &vector.states {
            writeln!(
                first,
                "| {} | {} | {} | {:.5} | {:.5} | {:+.3}% | {:+.5} |",
                short(cell),
                vector.name,
                state.when,
                state.ngspice * 1e3,
                state.surrogate * 1e3,
                state.error_pct(),
                state.error_pa(verify.vdd)
            )?;
        }
    }
    writeln!(
        text,
        "\n## Library\n\nEvery cell together, {} states.\n\n{}",
        library.len(),
        Histogram::of(&library)?.text("state")
    )?;
    writeln!(
        text,
        "## Every device at its last legal length\n\nThe first validation vector of every cell biases each device to its last legal length, the furthest any vector reaches.\n\n| cell | vector | state | ngspice (pW) | surrogate (pW) | error | error (pA) |\n|---|---|---|---|---|---|---|\n{first}"
    )?;
    text.push_str(&body);
    Ok(text)
}

/// The histogram as an SVG picture, with its text as SVG text so that no font is read. The x axis is the
/// error of `quantity` and the y axis counts `unit`, a singular.
pub fn picture(histogram: &Histogram, title: &str, quantity: &str, unit: &str) -> Result<String> {
    let failed = |error: &dyn std::fmt::Display| anyhow!("drawing the histogram {title}: {error}");
    let mut svg = String::new();
    {
        let root = SVGBackend::with_string(&mut svg, (800, 480)).into_drawing_area();
        root.fill(&WHITE).map_err(|error| failed(&error))?;
        let top = histogram.counts.iter().copied().max().unwrap_or(0).max(1);
        let (left, _) = Histogram::drawn(0);
        let (_, right) = Histogram::drawn(BINS + 1);
        let mut chart = ChartBuilder::on(&root)
            .caption(title, ("sans-serif", 20))
            .margin(16)
            .x_label_area_size(48)
            .y_label_area_size(56)
            .build_cartesian_2d(left..right, 0..top + top / 10 + 1)
            .map_err(|error| failed(&error))?;
        chart
            .configure_mesh()
            .disable_x_mesh()
            .x_labels(BINS / 2 + 1)
            .x_label_formatter(&|value| format!("{value:.0}"))
            .x_desc(format!("{quantity} error (%), the outer bars below {BIN_LOW} and from {} up", Histogram::high()))
            .y_desc(format!("{unit}s"))
            .draw()
            .map_err(|error| failed(&error))?;
        let outer = RGBColor(200, 60, 40);
        let inner = RGBColor(40, 90, 170);
        chart
            .draw_series(histogram.counts.iter().enumerate().map(|(index, count)| {
                let (low, high) = Histogram::drawn(index);
                let colour = if index == 0 || index == BINS + 1 { outer } else { inner };
                let gap = 0.04 * BIN_WIDTH;
                Rectangle::new([(low + gap, 0), (high - gap, *count)], colour.filled())
            }))
            .map_err(|error| failed(&error))?;
        root.present().map_err(|error| failed(&error))?;
    }
    if svg.is_empty() {
        bail!("drawing the histogram {title} gave no picture");
    }
    Ok(svg)
}

/// build/reports/RUN, which holds the pictures of a report
pub fn pictures_dir(project: &Project, run: &str) -> PathBuf {
    project.build().join("reports").join(run)
}

/// errors_CELL.svg of every cell and errors_library.svg, written to `folder`; the paths written
pub fn pictures(project: &Project, folder: &Path, verifies: &[&Verify]) -> Result<Vec<PathBuf>> {
    let mut drawn = Vec::new();
    let mut library = Vec::new();
    for verify in verifies {
        let errors = errors(verify)?;
        let title = format!("leakage error of {}", short(&verify.cell));
        let svg = picture(&Histogram::of(&errors)?, &title, "leakage", "state")?;
        drawn.push((folder.join(format!("errors_{}.svg", verify.cell)), svg));
        library.extend(errors);
    }
    let title = "leakage error of the library".to_string();
    drawn.push((folder.join("errors_library.svg"), picture(&Histogram::of(&library)?, &title, "leakage", "state")?));
    write_pictures(project, drawn)
}

/// writes every picture to its path, and gives the paths written
pub fn write_pictures(project: &Project, drawn: Vec<(PathBuf, String)>) -> Result<Vec<PathBuf>> {
    let mut written = Vec::new();
    for (path, svg) in drawn {
        project.write_text(&path, &svg)?;
        written.push(path);
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;
    use crate::stages::calibrate::{Response, StateMoves};
    use crate::stages::surrogate::{GateCharge, LeakageModel};
    use crate::stages::verify::Worst;

    fn located(column: &str, ngspice: f64, surrogate: f64) -> Located {
        Located {
            base: UNBIASED.into(),
            when: "A".into(),
            column: column.into(),
            change: Change { ngspice, surrogate, calibration: false },
        }
    }

    #[test]
    fn the_largest_difference_is_found_in_either_order_and_by_magnitude() {
        let (below, above) = (located("MMN0", 1.0, 0.5), located("MMP0", 1.0, 1.3));
        for found in [vec![below.clone(), above.clone()], vec![above.clone(), below.clone()]] {
            assert_eq!(largest(&found).unwrap().column, "MMN0");
        }
        let (small, large) = (located("MMN0", 1.0, 1.2), located("MMP0", -1.0, -1.25));
        for found in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            assert_eq!(largest(&found).unwrap().column, "MMP0");
        }
        assert!(largest(&[]).is_none());
    }

    fn response(device: &str, lengths: usize) -> Response {
        Response {
            device: device.into(),
            model: String::new(),
            lengths: (0..lengths).map(|step| 0.15 + 0.002 * step as f64).collect(),
            power: Vec::new(),
            currents: Vec::new(),
        }
    }

    fn moves(state: usize, when: &str, base: f64) -> StateMoves {
        StateMoves {
            state,
            when: when.into(),
            drawn: base,
            base,
            moves: BTreeMap::new(),
            one_step: BTreeMap::new(),
            dominant: Vec::new(),
        }
    }

    fn state(state: usize, when: &str, ngspice: f64, surrogate: f64) -> CheckedState {
        CheckedState { state, when: when.into(), ngspice, surrogate }
    }

    fn vector(name: &str, bias: &[(&str, f64)], calibration: bool, states: [(f64, f64); 2]) -> Checked {
        Checked {
            name: name.into(),
            bias: bias.iter().map(|(device, nm)| (device.to_string(), *nm)).collect(),
            calibration,
            states: vec![state(0, "!A", states[0].0, states[0].1), state(1, "A", states[1].0, states[1].1)],
        }
    }

    const CELL: &str = "sky130_fd_sc_hd__inv_1";

    /// MMN0 has three legal lengths and MMP0 one; the states leak 1 and 2 fW unbiased
    fn made() -> (Surrogate, Verify) {
        let surrogate = Surrogate {
            cell: CELL.into(),
            step_nm: 2.0,
            dominant_pct: 1.0,
            vdd: 1.8,
            responses: vec![response("MMN0", 3), response("MMP0", 1)],
            states: vec![moves(0, "!A", 0.001), moves(1, "A", 0.002)],
            estimates: Vec::new(),
            model: LeakageModel {
                states: Vec::new(),
                gates: vec![
                    GateCharge { device: "MMN0".into(), gate: "A".into(), cg: vec![1.0e-15, 1.02e-15, 1.04e-15] },
                    GateCharge { device: "MMP0".into(), gate: "A".into(), cg: vec![2.0e-15] },
                ],
            },
            delay: crate::stages::delay::DelayModel::default(),
        };
        let first = vector("v0", &[("MMN0", 2.0)], false, [(0.0008, 0.00085), (0.0016, 0.0015)]);
        let unbiased = Steps {
            from: UNBIASED.into(),
            bias: Bias::new(),
            alone: vec![(
                "MMN0".into(),
                vector("c0", &[("MMN0", 2.0)], true, [(0.00097, 0.00096), (0.00194, 0.00193)]),
            )],
            together: vector("t0", &[("MMN0", 2.0)], false, [(0.00098, 0.000955), (0.00193, 0.00198)]),
        };
        let from_first = Steps {
            from: "v0".into(),
            bias: first.bias.clone(),
            alone: vec![(
                "MMN0".into(),
                vector("c1", &[("MMN0", 4.0)], false, [(0.00078, 0.000816), (0.00152, 0.00147)]),
            )],
            together: vector("t1", &[("MMN0", 4.0)], false, [(0.00079, 0.000833), (0.00156, 0.00144)]),
        };
        let verify = Verify {
            cell: CELL.into(),
            seed: 1,
            vdd: 1.8,
            error_pct: 5.0,
            floor_pa: 0.01,
            worst: Worst {
                vector: "v0".into(),
                state: 1,
                when: "A".into(),
                error_pct: -6.25,
                error_pa: -0.0001 / 1.8 * 1e3,
            },
            validation: vec![first],
            sensitivity: vec![unbiased, from_first],
            passed: false,
            delay: crate::stages::delay::testing::single(true),
        };
        (surrogate, verify)
    }

    #[test]
    fn a_sensitivity_row_gives_both_changes_and_their_difference_and_marks_calibration_data() {
        let (surrogate, verify) = made();
        let text = sensitivity_text("run", "ci", &[(&surrogate, &verify)]).unwrap();

        // unbiased !A against the base stage's 1 fW: MMN0 alone 0.97 and 0.96, together 0.98 and 0.955
        assert!(text.contains("### unbiased\n\n| state | MMN0 | MMP0 | all |\n|---|---|---|---|\n"), "{text}");
        assert!(
            text.contains("\n| !A | -3.000 / -4.000 / -1.000 c | at last length | -2.000 / -4.500 / -2.500 |\n"),
            "{text}"
        );
        // v0 A against 1.6 fW by ngspice and 1.5 fW by the surrogate
        assert!(text.contains("### v0 (MMN0+2)\n"), "{text}");
        assert!(
            text.contains("\n| A | -5.000 / -2.000 / +3.000 | at last length | -2.500 / -4.000 / -1.500 |\n"),
            "{text}"
        );
        assert!(text.contains("one grid step (2 nm) longer"), "{text}");

        // the prediction with the largest difference is MMN0 from v0 in A, the calibration data's is !A
        assert!(text.contains("| inv_1 | +3.000 | v0 | A | MMN0 | -1.000 |"), "{text}");

        // A drives MMN0, whose Cg grows by 0.02 fF a step, and MMP0, which cannot step
        assert!(text.contains("| net | change (fF) |\n|---|---|\n| A | +0.0200 |\n"), "{text}");
    }

    #[test]
    fn a_damaged_sensitivity_set_fails_naming_what_is_wrong() {
        let (surrogate, verify) = made();
        let fails =
            |verify: &Verify| format!("{:#}", sensitivity_text("run", "ci", &[(&surrogate, verify)]).unwrap_err());

        let mut without_unbiased = verify.clone();
        without_unbiased.sensitivity.remove(0);
        assert!(fails(&without_unbiased).contains("holds no steps from the unbiased cell"));

        let mut missing_step = verify.clone();
        missing_step.sensitivity[0].alone.clear();
        let error = fails(&missing_step);
        assert!(
            error.contains("the step of MMN0 in the steps from unbiased of sky130_fd_sc_hd__inv_1 is missing"),
            "{error}"
        );

        let mut last = verify.clone();
        let extra = last.sensitivity[0].alone[0].1.clone();
        last.sensitivity[0].alone.push(("MMP0".into(), extra));
        assert!(fails(&last).contains("step MMP0, which is at its last legal length"));

        let mut wrong_bias = verify.clone();
        wrong_bias.sensitivity[1].alone[0].1.bias.insert("MMN0".into(), 6.0);
        let error = fails(&wrong_bias);
        assert!(error.contains("the step of MMN0 in the steps from v0 of sky130_fd_sc_hd__inv_1 is MMN0+6, where one grid step up gives MMN0+4"), "{error}");

        let mut without_base = verify.clone();
        without_base.validation[0].name = "v9".into();
        assert!(
            fails(&without_base).contains("the validation vector v0 that sky130_fd_sc_hd__inv_1 steps from is missing")
        );

        let mut moved_base = verify.clone();
        moved_base.validation[0].bias.insert("MMN0".into(), 4.0);
        assert!(fails(&moved_base).contains(
            "the steps from v0 of sky130_fd_sc_hd__inv_1 start at MMN0+2, where the validation vector is MMN0+4"
        ));

        let mut garbled = verify.clone();
        garbled.sensitivity[1].together.states[1].surrogate = f64::NAN;
        assert!(
            fails(&garbled).contains("state A of t1 of sky130_fd_sc_hd__inv_1 gives 0.00156 nW by ngspice and NaN nW")
        );

        let mut zero = verify.clone();
        zero.validation[0].states[0].ngspice = 0.0;
        assert!(fails(&zero).contains("state !A of sky130_fd_sc_hd__inv_1 at v0 leaks 0 nW by ngspice"));

        let mut biased = verify.clone();
        biased.sensitivity[0].bias.insert("MMN0".into(), 2.0);
        assert!(fails(&biased).contains("the steps from unbiased of sky130_fd_sc_hd__inv_1 start at MMN0+2"));

        let mut twice = verify.clone();
        twice.sensitivity.push(twice.sensitivity[1].clone());
        assert!(fails(&twice).contains("gives the steps from v0 2 times"));

        let mut other = verify.clone();
        other.cell = "sky130_fd_sc_hd__inv_2".into();
        assert!(fails(&other).contains(
            "the response tables of sky130_fd_sc_hd__inv_1 beside the verify result of sky130_fd_sc_hd__inv_2"
        ));
    }

    #[test]
    fn sensitivity_states_the_step_of_its_response_tables_and_refuses_two() {
        use crate::stages::{base, calibrate, testing::cell};
        let made = |name: &str, step_nm: f64| {
            let fixture = cell(name);
            let base = base::testing::whole(&fixture.kit, &fixture.logic);
            let surrogate = Surrogate { step_nm, ..calibrate::testing::whole(&fixture.logic, &base) };
            let project = &fixture.project;
            let verify = crate::stages::verify::testing::whole(
                &fixture.logic,
                &surrogate,
                &base,
                (&project.config.verify, &project.limits),
                0.004,
            );
            (surrogate, verify)
        };
        let (nand2, nand2_verify) = made("sky130_fd_sc_hd__nand2_1", 5.0);
        let (a21oi, a21oi_verify) = made("sky130_fd_sc_hd__a21oi_1", 5.0);
        let text = sensitivity_text("run", "ci", &[(&nand2, &nand2_verify), (&a21oi, &a21oi_verify)]).unwrap();
        assert!(text.contains("one grid step (5 nm) longer") && !text.contains("(2 nm)"), "{text}");
        let heading = format!("### v02 ({})", calibrate::shown(&nand2_verify.validation[1].bias));
        assert!(
            text.contains(&heading) && nand2_verify.validation[1].bias.values().all(|nm| nm % 5.0 == 0.0),
            "{text}"
        );
        assert!(!text.contains("NaN") && !text.contains("inf"), "{text}");

        // tables made with another step share no report, in either order
        let (step, step_verify) = made("sky130_fd_sc_hd__a21oi_1", 2.0);
        let (one, other) = ((&nand2, &nand2_verify), (&step, &step_verify));
        for cells in [[one, other], [other, one]] {
            let message = format!("{:#}", sensitivity_text("run", "ci", &cells).unwrap_err());
            assert!(message.contains("devices.step_nm = ") && message.contains("nand2_1"), "{message}");
        }

        let mut without_states = nand2.clone();
        without_states.states.clear();
        let error = sensitivity_text("run", "ci", &[(&without_states, &nand2_verify)]).unwrap_err().to_string();
        assert!(error.contains("the response tables of sky130_fd_sc_hd__nand2_1 hold no state"), "{error}");
    }

    #[test]
    fn a_value_on_a_bin_edge_counts_in_the_bin_above_it() {
        let bins = [
            (-5.0, 1),
            (-4.5, 2),
            (0.0, 11),
            (4.5, 20),
            (5.0, BINS + 1),
            (-5.0001, 0),
            (4.9999, 20),
            (-4.5001, 1),
            (-1e6, 0),
            (1e6, BINS + 1),
        ];
        for (value, bin) in bins {
            assert_eq!(Histogram::bin(value).unwrap(), bin, "{value}");
        }
        assert_eq!(Histogram::label(0), "below -5.0");
        assert_eq!(Histogram::label(1), "-5.0 to -4.5");
        assert_eq!(Histogram::label(11), "0.0 to 0.5");
        assert_eq!(Histogram::label(20), "4.5 to 5.0");
        assert_eq!(Histogram::label(BINS + 1), "5.0 and above");
        for value in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            assert!(Histogram::bin(value).is_err());
            assert!(Histogram::of(&[0.0, value]).is_err());
        }
    }

    #[test]
    fn a_histogram_counts_the_same_in_either_order() {
        let values = [-5.0, 5.0, -5.1, 0.0, 0.0, 4.9, -0.5];
        let mut reversed = values;
        reversed.reverse();
        let one = Histogram::of(&values).unwrap();
        assert_eq!(one, Histogram::of(&reversed).unwrap());
        let mut expected = vec![0; BINS + 2];
        for (bin, count) in [(0, 1), (1, 1), (10, 1), (11, 2), (20, 1), (BINS + 1, 1)] {
            expected[bin] = count;
        }
        assert_eq!(one.counts, expected);
        let text = one.text("state");
        assert!(text.starts_with("Each # is one state.\n\n```text\nbelow -5.0          1  #\n"), "{text}");
        assert!(text.contains("\n0.0 to 0.5          2  ##\n0.5 to 1.0          0\n"), "{text}");
    }

    #[test]
    fn a_bar_past_its_width_is_scaled_and_a_count_of_one_still_shows() {
        let mut values = vec![0.1; 120];
        values.push(-4.9);
        let text = Histogram::of(&values).unwrap().text("state");
        assert!(text.starts_with("Each # stands for 3 states or part of that number."), "{text}");
        assert!(text.contains(&format!("\n0.0 to 0.5        120  {}\n", "#".repeat(40))), "{text}");
        assert!(text.contains("\n-5.0 to -4.5        1  #\n"), "{text}");
    }

    #[test]
    fn the_error_file_gives_each_cells_worst_state_and_verdict() {
        let (_, verify) = made();
        let text = errors_text("abc-ci", "ci", &[&verify]).unwrap();
        assert!(
            text.contains("Run abc-ci: configuration ci.") && text.contains("after the leakage figures."),
            "{text}"
        );
        // v0: !A at +6.25%, A at -6.25%, 0.1 fW low at 1.8 V
        assert!(text.contains("| inv_1 | 2 | -6.250% | -0.05556 | v0 | A | 5% or 0.01 pA | MISS |"), "{text}");
        assert!(text.contains("## Library\n\nEvery cell together, 2 states."), "{text}");
        assert!(text.contains("\n| inv_1 | v0 | A | 1.60000 | 1.50000 | -6.250% | -0.05556 |\n"), "{text}");
        assert!(
            text.contains("\nbelow -5.0          1  #\n") && text.contains("\n5.0 and above       1  #\n"),
            "{text}"
        );

        let mut passed = verify.clone();
        passed.passed = true;
        assert!(errors_text("abc-ci", "ci", &[&passed]).unwrap().contains("| PASS |"));

        let fails = |verify: &Verify| format!("{:#}", errors_text("abc-ci", "ci", &[verify]).unwrap_err());
        let mut moved = verify.clone();
        moved.worst.error_pct = -6.0;
        let error = fails(&moved);
        assert!(
            error.contains("the worst state of the verify result of sky130_fd_sc_hd__inv_1 is A of v0 at -6%"),
            "{error}"
        );
        let mut elsewhere = verify.clone();
        elsewhere.worst.vector = "v7".into();
        assert!(fails(&elsewhere).contains("the validation vector v7 named as the worst state"));
        let mut calibration = verify.clone();
        calibration.validation[0].calibration = true;
        assert!(fails(&calibration)
            .contains("the validation vector v0 of sky130_fd_sc_hd__inv_1 is marked as calibration data"));
        let mut garbled = verify.clone();
        garbled.validation[0].states[0].ngspice = 0.0;
        assert!(fails(&garbled).contains("state !A of v0 of sky130_fd_sc_hd__inv_1 has an error of inf%"));
        let mut empty = verify.clone();
        empty.validation[0].states.clear();
        assert!(fails(&empty).contains("holds no validated state"));
        let mut floor = verify.clone();
        floor.floor_pa = f64::NAN;
        assert!(fails(&floor).contains("gives the floor as NaN"));
    }

    #[test]
    fn a_picture_of_every_cell_and_the_library_is_a_whole_svg() {
        let (_, verify) = made();
        let (_folder, project) = crate::plumbing::testing::project(&[]);
        let folder = pictures_dir(&project, "abc-ci");
        let written = pictures(&project, &folder, &[&verify]).unwrap();
        let names: Vec<String> =
            written.iter().map(|path| path.file_name().unwrap().to_string_lossy().to_string()).collect();
        assert_eq!(names, ["errors_sky130_fd_sc_hd__inv_1.svg", "errors_library.svg"]);
        for path in &written {
            assert!(path.starts_with(project.build().join("reports/abc-ci")));
            let svg = std::fs::read_to_string(path).unwrap();
            assert!(svg.starts_with("<svg") && svg.trim_end().ends_with("</svg>"), "{svg}");
            assert!(svg.contains("<rect") && svg.contains("leakage error of"), "{svg}");
        }

        // a folder that is a file cannot hold a picture
        let blocked = project.root.join("blocked");
        std::fs::write(&blocked, "").unwrap();
        let error = format!("{:#}", pictures(&project, &blocked, &[&verify]).unwrap_err());
        assert!(error.contains("blocked"), "{error}");
    }
}
