use std::fmt::Write as _;

use anyhow::{bail, Context, Result};

use crate::config::show;
use crate::stages::calibrate::Surrogate;
use crate::stages::devices::{non_monotonic, Devices, Fit, Geometry, GeometryTables, Holder, Junction};
use crate::stages::liberty::median;
use crate::stages::logic::Logic;

fn fit_text(name: &str, fit: &Fit) -> String {
    let [constant, linear, square] = fit.coefficients;
    let use_text = if fit.kept { "fit" } else { "table, linear in L" };
    format!(
        "| {name} | {constant:.6e} | {linear:.6e} | {square:.6e} | {:.3}% | {use_text} |",
        100.0 * fit.worst_residual
    )
}

/// sa and sb of a geometry for a table cell
fn sides(geometry: &Geometry) -> String {
    match geometry.stress {
        Some([near, far]) => format!("{near}, {far}"),
        None => "none".to_string(),
    }
}

/// cells by short name, each with its fingers
fn held<T>(holders: &[Holder<T>], finger: impl Fn(&T) -> String) -> String {
    let cells: Vec<String> = holders
        .iter()
        .map(|holder| {
            let fingers: Vec<String> = holder.fingers.iter().map(&finger).collect();
            format!("{} {}", short(&holder.cell), fingers.join(", "))
        })
        .collect();
    cells.join("; ")
}

/// reports/RUN/devices.md: every geometry and stacked pair with the cells that hold it, and every table
/// of build/devices.json with its fits
pub fn devices_text(run: &str, configuration: &str, devices: &Devices) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Device tables\n")?;
    let settings = &devices.settings;
    writeln!(
        text,
        "Run {run}: build/devices.json of configuration {configuration}. A geometry is a device type, width, drawn length, the pair sa and sb, and the drain and source junction areas and perimeters of a finger, where a finger and its mirror image with the same junction are one geometry. Each geometry of the configured netlists is measured on its own diffusion at every legal length ({} nm grid), with VDD = {} V, its sa, sb, junction areas and perimeters moved with the length as a bias moves them. R is the time to pull a {} fF load from the rail to half supply over C ln 2, Ivt and Ion the drain current at Vgs = {} V and VDD with Vds = VDD, Cg the gate charge over a full swing over VDD, and Ioff the drain current at Vgs = 0 and Vds = VDD, split into its channel and body parts. S is the channel current of two off fingers in series over that of the upper one alone, for every pair of geometries next to each other in a channel leak path of a configured cell. Every deck runs at gmin = {} S. ln Ioff, ln Ivt and R are fitted as quadratics in L (um); a fit whose worst residual is not under {}% gives way to the table.\n",
        show(settings.step_nm),
        show(devices.vdd),
        show(settings.r_load_ff),
        show(settings.vt_gate_volts),
        show(devices.gmin),
        show(settings.fit_residual_pct)
    )?;

    writeln!(text, "## Geometries\n")?;
    writeln!(
        text,
        "| type | W (um) | drawn L (um) | sa and sb (um) | ad and as (um^2) | pd and ps (um) | cells and fingers |\n|---|---|---|---|---|---|---|"
    )?;
    let all: Vec<&GeometryTables> = devices.types.iter().flat_map(|device| &device.geometries).collect();
    for tables in &all {
        let geometry = &tables.geometry;
        let Junction { ad, as_, pd, ps } = geometry.junction;
        writeln!(
            text,
            "| {} | {} | {} | {} | {ad}, {as_} | {pd}, {ps} | {} |",
            geometry.model,
            geometry.w,
            geometry.drawn_l,
            sides(geometry),
            held(&tables.holders, String::clone)
        )?;
    }
    writeln!(text, "\n{} geometries.\n", all.len())?;

    writeln!(text, "## Stacked pairs\n")?;
    if devices.stacks.is_empty() {
        writeln!(text, "No channel leak path of the configured cells holds two devices in series.\n")?;
    } else {
        writeln!(
            text,
            "| upper | lower | cells and fingers, upper over lower | S (drawn, drawn) | S (drawn, last) | S (last, drawn) | S (last, last) |\n|---|---|---|---|---|---|---|"
        )?;
        for stack in &devices.stacks {
            let factors = &stack.factors;
            let (first, last) = (&factors[0], &factors[factors.len() - 1]);
            writeln!(
                text,
                "| {} | {} | {} | {:.4} | {:.4} | {:.4} | {:.4} |",
                stack.upper,
                stack.lower,
                held(&stack.holders, |[upper, lower]| format!("{upper} over {lower}")),
                first[0],
                first[first.len() - 1],
                last[0],
                last[last.len() - 1]
            )?;
        }
        writeln!(text, "\n{} pairs.\n", devices.stacks.len())?;
    }

    for table in all {
        writeln!(text, "## {}\n", table.geometry)?;
        writeln!(
            text,
            "| L (um) | R (kohm) | Ivt (uA) | Ion (uA) | Cg (fF) | Ioff (fA) | channel (fA) | body (fA) |\n|---|---|---|---|---|---|---|---|"
        )?;
        for (index, length) in table.lengths.iter().enumerate() {
            let off = &table.ioff[index];
            writeln!(
                text,
                "| {length:.3} | {:.4} | {:.4} | {:.2} | {:.4} | {:.3} | {:.3} | {:.3} |",
                table.r[index] / 1e3,
                table.ivt[index] * 1e6,
                table.ion[index] * 1e6,
                table.cg[index] * 1e15,
                off.leak() * 1e15,
                off.channel() * 1e15,
                off.body() * 1e15
            )?;
        }
        writeln!(text, "\nCj {:.4} fF.\n", table.cj * 1e15)?;
        writeln!(
            text,
            "| fit | a0 | a1 | a2 | worst residual | used |\n|---|---|---|---|---|---|\n{}\n{}\n{}\n",
            fit_text("ln Ioff", &table.fits.ioff),
            fit_text("ln Ivt", &table.fits.ivt),
            fit_text("R", &table.fits.r)
        )?;
    }
    writeln!(text, "## Ioff not monotonic in L\n")?;
    let rising = non_monotonic(devices);
    if rising.is_empty() {
        writeln!(text, "Ioff falls with L in every geometry.")?;
    } else {
        writeln!(text, "| geometry | lengths where Ioff rises (um) |\n|---|---|")?;
        for (geometry, lengths) in rising {
            let lengths: Vec<String> = lengths.iter().map(|length| format!("{length:.3}")).collect();
            writeln!(text, "| {geometry} | {} |", lengths.join(", "))?;
        }
    }
    Ok(text)
}

/// A setting that every cell's response tables were made with. Cells made with different settings
/// cannot share one report, so they fail naming both.
pub(super) fn shared(surrogates: &[&Surrogate], name: &str, value: impl Fn(&Surrogate) -> f64) -> Result<f64> {
    let first = surrogates.first().context("no response tables to report")?;
    for surrogate in surrogates {
        if value(surrogate) != value(first) {
            bail!(
                "the response tables of {} were made with {name} = {} and those of {} with {}",
                first.cell,
                show(value(first)),
                surrogate.cell,
                show(value(surrogate))
            );
        }
    }
    Ok(value(first))
}

/// a cell name without its library prefix
pub fn short(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

/// the two lists hold the same devices, in any order
pub fn same_set(one: &[String], other: &[String]) -> bool {
    let mut one = one.to_vec();
    let mut other = other.to_vec();
    one.sort();
    other.sort();
    one == other
}

/// text for a Markdown table cell, whose column bar must be escaped
fn cell_text(text: &str) -> String {
    text.replace('|', "\\|")
}

/// figures of one cell for the closing summary of dominant.md
pub struct DominantSummary {
    pub cell: String,
    pub states: usize,
    pub differing: usize,
    pub median_error_pct: f64,
    pub worst_error_pct: f64,
}

/// reports/RUN/dominant.md: delay-dominant devices by arc, and per state the predicted and measured
/// leakage-dominant devices with the device-level estimate beside ngspice
pub fn dominant_text(
    run: &str,
    configuration: &str,
    cells: &[(&Logic, &Surrogate)],
) -> Result<(String, Vec<DominantSummary>)> {
    let surrogates: Vec<&Surrogate> = cells.iter().map(|(_, surrogate)| *surrogate).collect();
    let dominant_pct = shared(&surrogates, "calibrate.dominant_pct", |surrogate| surrogate.dominant_pct)?;
    let vdd = shared(&surrogates, "VDD", |surrogate| surrogate.vdd)?;
    let mut text = String::new();
    let mut summaries = Vec::new();
    writeln!(text, "# Dominant devices\n")?;
    writeln!(
        text,
        "Run {run}: configuration {configuration}. Delay-dominant devices are found by switch level in logic, for every side state and output edge: the devices of the network that conducts after the edge and of the network it cuts off, stage by stage. Leakage-dominant devices are predicted by switch level in logic and measured in calibrate, where a device is dominant when its length sweep moves the state by more than {}%. The device-level estimate is the paper's model over the predicted paths, from the Ioff and stack tables at Vds = VDD = {} V; it is reported, not gated, and it reads high where an internal node sits at a weak level.\n",
        show(dominant_pct),
        show(vdd)
    )?;
    let mut body = String::new();
    for (logic, surrogate) in cells {
        let cell = short(&logic.cell);
        writeln!(body, "## {cell}\n\n### Delay-dominant devices\n")?;
        writeln!(
            body,
            "| pin | sense | side state | output | node | conducting | cut off |\n|---|---|---|---|---|---|---|"
        )?;
        for arc in &logic.delay_dominant {
            for stage in &arc.stages {
                writeln!(
                    body,
                    "| {} | {} | {} | {} | {} {} | {} | {} |",
                    arc.pin,
                    arc.sense.liberty(),
                    if arc.when.is_empty() { "-" } else { &arc.when },
                    if arc.output_rises { "rise" } else { "fall" },
                    stage.node,
                    if stage.rises { "rises" } else { "falls" },
                    stage.conducting.join(" "),
                    stage.cut_off.join(" ")
                )?;
            }
        }

        writeln!(body, "\n### Leakage-dominant devices and the device-level estimate\n")?;
        writeln!(
            body,
            "| state | predicted structure | predicted | measured | estimate (nW) | ngspice (nW) | error | weak node |\n|---|---|---|---|---|---|---|---|"
        )?;
        let mut differing = 0;
        let mut errors = Vec::new();
        for predicted in &logic.leakage {
            let measured = surrogate.states.iter().find(|state| state.state == predicted.state);
            let estimate = surrogate.estimates.iter().find(|estimate| estimate.state == predicted.state);
            let measured_text = match measured {
                Some(measured) => {
                    if !same_set(&measured.dominant, &predicted.dominant) {
                        differing += 1;
                    }
                    measured.dominant.join(" ")
                }
                None => "not measured".to_string(),
            };
            let (estimate_text, ngspice_text, error_text) = match estimate {
                Some(estimate) => {
                    errors.push(estimate.error_pct.abs());
                    (
                        format!("{:.5}", estimate.estimate),
                        format!("{:.5}", estimate.ngspice),
                        format!("{:+.2}%", estimate.error_pct),
                    )
                }
                None => ("not estimated".to_string(), String::new(), String::new()),
            };
            let weak: Vec<String> =
                predicted.weak_nodes.iter().map(|(node, level)| format!("{node} weak {}", u8::from(*level))).collect();
            writeln!(
                body,
                "| {} | {} | {} | {measured_text} | {estimate_text} | {ngspice_text} | {error_text} | {} |",
                predicted.when,
                cell_text(&predicted.structure.to_string()),
                predicted.dominant.join(" "),
                weak.join(", ")
            )?;
        }
        let middle = median(&errors).with_context(|| format!("the device-level estimates of {}", logic.cell))?;
        let worst = errors.iter().cloned().fold(0.0, f64::max);
        writeln!(
            body,
            "\nPredicted and measured sets differ in {differing} of {} states. The estimate's error against ngspice has a median of {middle:.2}% and a worst of {worst:.2}%, both as magnitudes.\n",
            logic.leakage.len()
        )?;
        summaries.push(DominantSummary {
            cell: logic.cell.clone(),
            states: logic.leakage.len(),
            differing,
            median_error_pct: middle,
            worst_error_pct: worst,
        });
    }
    writeln!(text, "| cell | states | predicted and measured sets differ | estimate median error | estimate worst error |\n|---|---|---|---|---|")?;
    for summary in &summaries {
        writeln!(
            text,
            "| {} | {} | {} | {:.2}% | {:.2}% |",
            short(&summary.cell),
            summary.states,
            summary.differing,
            summary.median_error_pct,
            summary.worst_error_pct
        )?;
    }
    writeln!(text, "\n{body}")?;
    Ok((text, summaries))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn sets_compare_in_any_order() {
        let (one, other) = (names(&["MMPB0", "MMPA1", "MMPA0"]), names(&["MMPA0", "MMPA1", "MMPB0"]));
        assert!(same_set(&one, &other) && same_set(&other, &one));
        let shorter = names(&["MMPB0", "MMPA1"]);
        assert!(!same_set(&one, &shorter) && !same_set(&shorter, &one));
        let other_device = names(&["MMPB0", "MMPA1", "MMNA0"]);
        assert!(!same_set(&one, &other_device) && !same_set(&other_device, &one));
    }

    #[test]
    fn the_device_report_states_the_settings_its_tables_were_measured_with() {
        let mut devices = crate::stages::devices::tests::made_devices();
        let text = devices_text("run", "ci", &devices).unwrap();
        assert!(text.contains("at Vgs = 0.6 V and VDD") && text.contains("pull a 20 fF load"), "{text}");
        assert!(text.contains("(2 nm grid), with VDD = 1.8 V") && text.contains("gmin = 1e-18 S"), "{text}");
        assert!(text.contains("not under 1% gives way"), "{text}");

        devices.settings.vt_gate_volts = 0.7;
        devices.settings.r_load_ff = 10.0;
        devices.settings.step_nm = 5.0;
        devices.settings.fit_residual_pct = 2.5;
        devices.vdd = 1.2;
        devices.gmin = 1e-15;
        let text = devices_text("run", "ci", &devices).unwrap();
        assert!(text.contains("at Vgs = 0.7 V and VDD") && !text.contains("0.6 V"), "{text}");
        assert!(text.contains("pull a 10 fF load") && !text.contains("a 20 fF"), "{text}");
        assert!(text.contains("(5 nm grid), with VDD = 1.2 V") && !text.contains("1.8 V"), "{text}");
        assert!(text.contains("gmin = 1e-15 S") && text.contains("not under 2.5% gives way"), "{text}");
    }

    /// whole response tables of a cell, taken with the given settings
    fn made_with(fixture: &crate::stages::testing::Cell, step_nm: f64, dominant_pct: f64, vdd: f64) -> Surrogate {
        use crate::stages::{base, calibrate};
        let base = base::testing::whole(&fixture.kit, &fixture.logic);
        Surrogate { step_nm, dominant_pct, vdd, ..calibrate::testing::whole(&fixture.logic, &base) }
    }

    #[test]
    fn dominance_states_the_settings_of_its_response_tables() {
        use crate::stages::testing::cell;
        let (first, second) = (cell("sky130_fd_sc_hd__nand2_1"), cell("sky130_fd_sc_hd__a21oi_1"));
        let (nand2, a21oi) = (&first.logic, &second.logic);
        let one = made_with(&first, 5.0, 2.5, 1.2);
        let other = made_with(&second, 5.0, 2.5, 1.2);
        let (text, _) = dominant_text("run", "ci", &[(nand2, &one), (a21oi, &other)]).unwrap();
        assert!(text.contains("by more than 2.5%.") && text.contains("Vds = VDD = 1.2 V"), "{text}");
        assert!(!text.contains("VDD = 1.8") && !text.contains("configured share"), "{text}");

        // tables made with other settings share no report, in either order
        let mut threshold = other.clone();
        threshold.dominant_pct = 1.0;
        for cells in [[(nand2, &one), (a21oi, &threshold)], [(a21oi, &threshold), (nand2, &one)]] {
            let message = format!("{:#}", dominant_text("run", "ci", &cells).map(|_| ()).unwrap_err());
            assert!(message.contains("calibrate.dominant_pct = "), "{message}");
            assert!(message.contains("nand2_1") && message.contains("a21oi_1"), "{message}");
        }
        let mut supply = other.clone();
        supply.vdd = 1.8;
        let message =
            format!("{:#}", dominant_text("run", "ci", &[(nand2, &one), (a21oi, &supply)]).map(|_| ()).unwrap_err());
        assert!(message.contains("VDD = 1.2") && message.contains("a21oi_1 with 1.8"), "{message}");
    }

    #[test]
    fn a_cell_without_estimates_prints_no_nan() {
        use crate::stages::{base, calibrate, testing};
        let fixture = testing::cell("sky130_fd_sc_hd__nand2_1");
        let base = base::testing::whole(&fixture.kit, &fixture.logic);
        let whole = calibrate::testing::whole(&fixture.logic, &base);
        let (text, _) = dominant_text("run", "ci", &[(&fixture.logic, &whole)]).unwrap();
        assert!(text.contains("| nand2_1 | 4 | "), "{text}");

        let mut without_estimates = whole.clone();
        without_estimates.estimates.clear();
        let Err(error) = dominant_text("run", "ci", &[(&fixture.logic, &without_estimates)]) else {
            panic!("a cell without estimates is reported");
        };
        let error = format!("{error:#}");
        assert!(error.contains("the device-level estimates of sky130_fd_sc_hd__nand2_1"), "{error}");
    }

    #[test]
    fn a_device_table_row_reads_in_its_units() {
        let devices = crate::stages::devices::tests::made_devices();
        let text = devices_text("run", "ci", &devices).unwrap();

        // the made table at W 0.42 um and 0.150 um: 4000 ohm, 1e-6 A, 4e-4 A, 0.8e-15 F, 1.2e-13 A
        assert!(text.contains("| 0.150 | 4.0000 | 1.0000 | 400.00 | 0.8000 | 120.000 | 108.000 | 12.000 |"), "{text}");
        assert!(text.contains("## Ioff not monotonic in L"), "{text}");
    }

    #[test]
    fn the_device_report_lists_every_geometry_and_stacked_pair_with_their_cells() {
        let mut devices = crate::stages::devices::tests::made_devices();
        let tables = &mut devices.types[0].geometries[1];
        tables.geometry.stress = Some([0.265, 0.71]);
        tables
            .holders
            .push(Holder { cell: "sky130_fd_sc_hd__nand2_1".into(), fingers: vec!["X1".into(), "X2".into()] });
        devices.stacks.truncate(2);
        devices.stacks[0].lower.stress = Some([0.265, 0.71]);
        devices.stacks[1].holders[0].fingers.push(["X2".into(), "X0".into()]);
        let text = devices_text("run", "ci", &devices).unwrap();
        assert!(text.contains("| nfet_01v8 | 0.42 | 0.15 | none | 0.1, 0.1 | 1, 1 | made X0 |"), "{text}");
        let shared = "| nfet_01v8 | 0.52 | 0.15 | 0.265, 0.71 | 0.1, 0.1 | 1, 1 | made X0; nand2_1 X1, X2 |";
        assert!(text.contains(shared), "{text}");

        // the three nfets of a21oi_1 differ in their junction
        assert!(text.contains(" | 0.65 | 0.15 | "), "{text}");
        assert!(text.contains(" | 0.09588, 0.091 | 0.945, 0.93 | a21oi_1 X0 |"), "{text}");
        assert!(text.contains(" | 0.091, 0.17225 | 0.93, 1.83 | a21oi_1 X2 |"), "{text}");
        assert!(text.contains(" | 0.17225, 0.09588 | 1.83, 0.945 | a21oi_1 X5 |"), "{text}");
        assert!(text.contains("\n5 geometries."), "{text}");
        let heading = "## nfet_01v8 W 0.52 um L 0.15 um, sa and sb 0.265 and 0.71 um, ad and as 0.1 and 0.1 um^2, pd and ps 1 and 1 um\n";
        assert!(text.contains(heading), "{text}");

        // the made S at scale 1.2: 0.08, 0.065, 0.1 and 0.074 at the corners
        let made = "| nfet_01v8 W 0.42 um L 0.15 um without sa and sb, ad and as 0.1 and 0.1 um^2, pd and ps 1 and 1 um | nfet_01v8 W 0.52 um L 0.15 um, sa and sb 0.265 and 0.71 um, ad and as 0.1 and 0.1 um^2, pd and ps 1 and 1 um | made X0 over X0 | 0.0960 | 0.0780 | 0.1200 | 0.0888 |";
        assert!(text.contains(made), "{text}");
        assert!(text.contains("| a21oi_1 X0 over X0, X2 over X0 |"), "{text}");
        assert!(text.contains("\n2 pairs."), "{text}");

        devices.stacks.clear();
        let text = devices_text("run", "ci", &devices).unwrap();
        assert!(text.contains("No channel leak path of the configured cells holds two devices in series."), "{text}");
    }

    #[test]
    fn a_structure_keeps_its_bars_inside_a_table_cell() {
        assert_eq!(cell_text("(MMNB0 | (MMNA0 - MMNA1))"), "(MMNB0 \\| (MMNA0 - MMNA1))");
    }
}
