use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{bail, Context, Result};

use crate::base::{base_path, kit_path, Base};
use crate::config::Config;
use crate::kit::{Kit, KitCell, KitTiming};
use crate::logic::Sense;
use crate::library::{slowest, TABLE_KINDS};
use crate::table::Table;

/// where a written table is compared with the kit's
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Points {
    /// the kit's own grid points, which the refined table keeps
    Kit,
    /// every written point against the kit's table interpolated there, as the sign-off takes it
    Written,
}

/// relative errors of a table against the kit's
pub fn errors(ours: &Table, kit: &Table, points: Points) -> Result<Vec<f64>> {
    kit.check()?;
    let mut errors = Vec::new();
    match points {
        Points::Kit => {
            for (row, slew) in kit.index_1.iter().enumerate() {
                for (column, load) in kit.index_2.iter().enumerate() {
                    let reference = kit.values[row][column];
                    let value = grid_value(ours, *slew, *load).with_context(|| format!("no point at slew {slew} ns and load {load} pF"))?;
                    errors.push((value - reference).abs() / reference.abs());
                }
            }
        }
        Points::Written => {
            for (row, slew) in ours.index_1.iter().enumerate() {
                for (column, load) in ours.index_2.iter().enumerate() {
                    let reference = kit.at(*slew, *load);
                    errors.push((ours.values[row][column] - reference).abs() / reference.abs());
                }
            }
        }
    }
    Ok(errors)
}

fn grid_value(table: &Table, slew: f64, load: f64) -> Option<f64> {
    let row = table.index_1.iter().position(|value| (value - slew).abs() <= 1e-9 * slew.abs())?;
    let column = table.index_2.iter().position(|value| (value - load).abs() <= 1e-9 * load.abs())?;
    Some(table.values[row][column])
}

pub fn median(values: &[f64]) -> f64 {
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    if sorted.is_empty() {
        f64::NAN
    } else if sorted.len() % 2 == 1 {
        sorted[middle]
    } else {
        (sorted[middle - 1] + sorted[middle]) / 2.0
    }
}

fn kit_table<'a>(timing: &'a KitTiming, kind: &str) -> Option<&'a Table> {
    match kind {
        "cell_rise" => timing.cell_rise.as_ref(),
        "cell_fall" => timing.cell_fall.as_ref(),
        "rise_transition" => timing.rise_transition.as_ref(),
        "fall_transition" => timing.fall_transition.as_ref(),
        _ => None,
    }
}

/// errors of every written table of a cell against the kit, by arc and table kind
pub fn cell_errors(base: &Base, kit_cell: &KitCell, points: Points) -> Result<Vec<(String, Sense, &'static str, Vec<f64>)>> {
    let mut rows = Vec::new();
    for arc in &base.arcs {
        let written = slowest(arc)?;
        let kit_timings: Vec<&KitTiming> = kit_cell
            .timing
            .iter()
            .filter(|timing| timing.related_pin == arc.pin && timing.timing_sense == arc.sense.liberty())
            .collect();
        for (kind, table) in TABLE_KINDS.iter().zip(&written) {
            let mut errors_here = Vec::new();
            for timing in &kit_timings {
                if let Some(reference) = kit_table(timing, kind) {
                    errors_here.extend(errors(table, reference, points).with_context(|| format!("{} {} {kind}", base.cell, arc.pin))?);
                }
            }
            rows.push((arc.pin.clone(), arc.sense, *kind, errors_here));
        }
    }
    Ok(rows)
}

pub fn run_name(config: &Config) -> String {
    let commit = Command::new("git")
        .args(["rev-parse", "--short=10", "HEAD"])
        .output()
        .ok()
        .filter(|output| output.status.success())
        .map(|output| String::from_utf8_lossy(&output.stdout).trim().to_string())
        .unwrap_or_else(|| "nocommit".to_string());
    let state = match Command::new("git").args(["status", "--porcelain", "--untracked-files=no"]).output() {
        Ok(output) if output.status.success() && output.stdout.is_empty() => "",
        Ok(output) if output.status.success() => "-dirty",
        _ => "-unknown",
    };
    format!("{commit}{state}-{}", config.name)
}

pub fn stage(config: &Config, signoff: Option<&Path>) -> Result<()> {
    let kit = Kit::load(&kit_path())?;
    let run = run_name(config);
    let mut text = String::new();
    writeln!(text, "# Base tables against the kit\n")?;
    writeln!(
        text,
        "Run {run}: `vubias run --config` with configuration {}, at tt, {} V, {} C. Errors are relative to the kit's tt Liberty, for the slowest side state written to the library and the kit's timing group of the same pin and sense. A cell is judged at the kit's own grid points, and the library figure is also given as the sign-off takes it, at every written point against the kit's table interpolated there. Leakage is compared, not gated.\n",
        config.name, kit.header.nom_voltage, kit.header.nom_temperature
    )?;

    let mut all = Vec::new();
    let mut all_written = Vec::new();
    let mut summary = String::new();
    let mut arcs_text = String::new();
    let mut leakage_text = String::new();
    writeln!(summary, "| cell | tables | median error | worst error | median at every written point |\n|---|---|---|---|---|")?;
    writeln!(arcs_text, "| cell | pin | sense | table | median | worst |\n|---|---|---|---|---|---|")?;
    writeln!(leakage_text, "| cell | state | ngspice (nW) | kit (nW) | ratio |\n|---|---|---|---|---|")?;
    for cell in &config.cells {
        let base = Base::load(&base_path(cell))?;
        let kit_cell = kit.cells.get(cell).with_context(|| format!("{cell} is not in the kit reading"))?;
        let mut all_cell = Vec::new();
        let mut tables = 0;
        let everywhere: Vec<f64> = cell_errors(&base, kit_cell, Points::Written)?.into_iter().flat_map(|row| row.3).collect();
        for (pin, sense, kind, errors_here) in cell_errors(&base, kit_cell, Points::Kit)? {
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
                100.0 * median(&errors_here),
                100.0 * worst
            )?;
            all_cell.extend(errors_here);
        }
        writeln!(
            summary,
            "| {} | {tables} | {:.2}% | {:.2}% | {:.2}% |",
            short(cell),
            100.0 * median(&all_cell),
            100.0 * all_cell.iter().cloned().fold(0.0, f64::max),
            100.0 * median(&everywhere)
        )?;
        all.extend(all_cell);
        all_written.extend(everywhere);

        for state in &base.leakage {
            let kit_value = kit_cell.leakage.iter().find(|(when, _)| same_state(when, &state.when)).map(|(_, value)| *value);
            match kit_value {
                Some(value) => writeln!(
                    leakage_text,
                    "| {} | {} | {:.5} | {:.5} | {:.2} |",
                    short(cell),
                    state.when,
                    state.power,
                    value,
                    state.power / value
                )?,
                None => writeln!(leakage_text, "| {} | {} | {:.5} | not in the kit | |", short(cell), state.when, state.power)?,
            }
        }
    }
    writeln!(
        text,
        "Median error of every delay and slew point of the configured cells: {:.2}% at the kit's grid points (worst {:.2}%), {:.2}% at every written point.\n",
        100.0 * median(&all),
        100.0 * all.iter().cloned().fold(0.0, f64::max),
        100.0 * median(&all_written)
    )?;
    if let Some(path) = signoff {
        text.push_str(&signoff_section(path)?);
    }
    writeln!(text, "## Cells\n\n{summary}\n## Arcs\n\n{arcs_text}\n## Leakage per state\n\n{leakage_text}")?;

    let folder = PathBuf::from("reports").join(&run);
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join("reference.md"), text)?;
    eprintln!("report: {}", folder.join("reference.md").display());
    Ok(())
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
    let report: serde_json::Value = serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    let verdict = report.get("verdict").and_then(|value| value.as_str()).context("sign-off report without verdict")?;
    let median = report
        .pointer("/figures/kit_median_error_tt_extracted_pct")
        .and_then(|value| value.as_f64())
        .context("sign-off report without kit_median_error_tt_extracted_pct")?;
    let items = report.pointer("/checks/arcs/items").and_then(|value| value.as_array()).context("sign-off report without arcs items")?;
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

fn short(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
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

    fn table(values: Vec<Vec<f64>>) -> Table {
        Table { index_1: vec![0.01, 0.1, 1.0], index_2: vec![0.001, 0.01], values }
    }

    fn refined() -> Table {
        Table {
            index_1: vec![0.01, 0.055, 0.1, 1.0],
            index_2: vec![0.001, 0.01],
            values: vec![vec![1.1, 2.0], vec![2.2, 3.0], vec![3.0, 4.0], vec![5.0, 6.6]],
        }
    }

    #[test]
    fn errors_at_the_kit_points_only() {
        let kit = table(vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]]);
        let errors = errors(&refined(), &kit, Points::Kit).unwrap();
        assert_eq!(errors.len(), 6);
        assert!((errors[0] - 0.1).abs() < 1e-12 && (errors[5] - 0.1).abs() < 1e-12);
        assert_eq!(errors[1..5].iter().cloned().fold(0.0, f64::max), 0.0);
    }

    #[test]
    fn errors_at_every_written_point() {
        let kit = table(vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]]);
        let errors = errors(&refined(), &kit, Points::Written).unwrap();
        assert_eq!(errors.len(), 8);
        assert!((errors[0] - 0.1).abs() < 1e-12 && (errors[7] - 0.1).abs() < 1e-12);
        // the kit gives 2.0 and 3.0 halfway in slew
        assert!((errors[2] - 0.1).abs() < 1e-12 && errors[3].abs() < 1e-12);
    }

    #[test]
    fn a_kit_point_missing_from_our_table_fails() {
        let ours = Table { index_1: vec![0.01, 1.0], index_2: vec![0.001, 0.01], values: vec![vec![1.0, 2.0], vec![5.0, 6.0]] };
        let kit = table(vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]]);
        assert!(errors(&ours, &kit, Points::Kit).is_err());
    }

    #[test]
    fn a_garbled_kit_table_fails() {
        let ours = table(vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]]);
        let mut kit = ours.clone();
        kit.values.pop();
        assert!(errors(&ours, &kit, Points::Written).is_err());
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[0.3, 0.1, 0.2]), 0.2);
        assert_eq!(median(&[0.4, 0.1, 0.2, 0.3]), 0.25);
    }

    #[test]
    fn the_worst_arc_is_found_in_either_order() {
        let small = serde_json::json!({"name": "small", "table_ps": 100.0, "ngspice_ps": [99.0, 100.5]});
        let large = serde_json::json!({"name": "large", "table_ps": 50.0, "ngspice_ps": [48.0, 48.0]});
        let note = serde_json::json!({"name": "leakage", "text": "no figures"});
        for items in [vec![small.clone(), large.clone(), note.clone()], vec![note.clone(), large.clone(), small.clone()]] {
            let (error, picoseconds, name) = worst_arc(&items).unwrap();
            assert_eq!(name, "large");
            assert!((error - 2.0 / 48.0).abs() < 1e-12 && (picoseconds - 2.0).abs() < 1e-12);
        }
    }

    #[test]
    fn a_slew_inside_the_span_of_its_side_states_has_no_error() {
        let slew = serde_json::json!({"name": "c/tt/slew/A-Y/rise", "table_ps": 120.0, "ngspice_ps": [104.0, 132.0]});
        let delay = serde_json::json!({"name": "c/tt/delay/A-Y/rise", "table_ps": 120.0, "ngspice_ps": [104.0, 132.0]});
        assert_eq!(worst_arc(&[slew.clone()]).unwrap().0, 0.0);
        assert!((worst_arc(&[delay]).unwrap().0 - 12.0 / 132.0).abs() < 1e-12);
        let below = serde_json::json!({"name": "c/tt/slew/A-Y/rise", "table_ps": 100.0, "ngspice_ps": [104.0, 132.0]});
        assert!((worst_arc(&[below]).unwrap().0 - 4.0 / 104.0).abs() < 1e-12);
    }

    #[test]
    fn a_sign_off_report_without_figures_fails() {
        assert!(worst_arc(&[serde_json::json!({"name": "leakage"})]).is_err());
        assert!(worst_arc(&[serde_json::json!({"name": "x", "table_ps": 1.0})]).is_err());
    }

    #[test]
    fn states_match_in_any_order() {
        assert!(same_state("A1&!A2&B1", "!A2&A1&B1"));
        assert!(!same_state("A1&A2&B1", "A1&A2&!B1"));
    }
}
