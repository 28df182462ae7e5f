use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::config::show;
use crate::liberty::table::Measure;
use crate::plumbing::Project;
use crate::stages::delay::{CheckedPoint, DelayVerify};
use crate::stages::verify::Verify;

use super::devices::short;
use super::leakage::{picture, Histogram};

const MEASURES: [Measure; 2] = [Measure::Delay, Measure::Transition];

/// the report's name of a measure, which also starts its picture's file name
fn name(measure: Measure) -> &'static str {
    match measure {
        Measure::Delay => "delay",
        Measure::Transition => "slew",
    }
}

fn heading(measure: Measure) -> &'static str {
    match measure {
        Measure::Delay => "Delay",
        Measure::Transition => "Slew",
    }
}

fn verdict(passed: bool) -> &'static str {
    if passed {
        "PASS"
    } else {
        "MISS"
    }
}

/// the point whose error stands furthest past the gate's bound as a share of it, the first of equals
fn furthest<'a>(delay: &DelayVerify, points: impl Iterator<Item = &'a CheckedPoint>) -> Option<&'a CheckedPoint> {
    let mut found: Option<(&CheckedPoint, f64)> = None;
    for point in points {
        let share = point.share(delay.error_pct, delay.floor_ps);
        if found.is_none_or(|(_, most)| share > most) {
            found = Some((point, share));
        }
    }
    found.map(|(point, _)| point)
}

/// the judged point of one measure furthest past its bound
pub fn worst(delay: &DelayVerify, measure: Measure) -> Option<&CheckedPoint> {
    furthest(delay, delay.judged_points().filter(|point| point.kind.measure() == measure))
}

/// the read of the base tables at the validation places furthest past the gate's bound against the
/// unbiased cell
pub fn largest_read(delay: &DelayVerify) -> Option<&CheckedPoint> {
    furthest(delay, delay.unbiased.iter())
}

/// the signed error in percent of every point of one measure, of which there must be one at least
pub fn errors(cell: &str, delay: &DelayVerify, measure: Measure) -> Result<Vec<f64>> {
    if delay.judged_points().next().is_none() {
        bail!("the delay validation of {cell} holds no point");
    }
    let mut errors = Vec::new();
    for point in delay.judged_points().filter(|point| point.kind.measure() == measure) {
        let error = point.error_pct();
        if !error.is_finite() {
            bail!(
                "{} of {} of {cell} at {} ns and {} pF has an error of {error}% ({} ns by ngspice, {} ns by the surrogate)",
                point.table(),
                point.vector,
                point.slew,
                point.load,
                point.ngspice,
                point.surrogate
            );
        }
        errors.push(error);
    }
    if errors.is_empty() {
        bail!("the delay validation of {cell} holds no {} point", name(measure));
    }
    Ok(errors)
}

/// the gate must be usable and the verdict the one that the points give
fn check(cell: &str, delay: &DelayVerify) -> Result<()> {
    if ![delay.error_pct, delay.floor_ps].iter().all(|value| value.is_finite() && *value > 0.0) {
        bail!("the delay validation of {cell} gives its gate as {}% or {} ps", delay.error_pct, delay.floor_ps);
    }
    let passed = delay.judged_points().all(|point| point.share(delay.error_pct, delay.floor_ps) <= 1.0);
    if passed != delay.passed {
        bail!(
            "the delay validation of {cell} is marked {}, where its points give {}",
            verdict(delay.passed),
            verdict(passed)
        );
    }
    Ok(())
}

fn located(point: &CheckedPoint) -> String {
    format!(
        "{:+.3}% | {:+.3} | {} | {:.5} | {:.6} | {}",
        point.error_pct(),
        point.error_ps(),
        point.table(),
        point.slew,
        point.load,
        point.vector
    )
}

/// The part of reports/RUN/errors.md after the leakage figures: each cell's worst delay and slew point and
/// verdict, and histograms of both errors per cell and for the library.
pub fn errors_text(verifies: &[&Verify]) -> Result<String> {
    let first = verifies.first().context("no verify result to report the delay validation of")?;
    let mut rows = String::new();
    let mut reads = String::new();
    let mut body = String::new();
    let mut library = [Vec::new(), Vec::new()];
    for verify in verifies {
        let (cell, delay) = (&verify.cell, &verify.delay);
        writeln!(body, "## {}\n", short(cell))?;
        let mut found = Vec::new();
        for (measure, all) in MEASURES.into_iter().zip(&mut library) {
            let errors = errors(cell, delay, measure)?;
            writeln!(body, "### {}\n\n{}", heading(measure), Histogram::of(&errors)?.text("point"))?;
            found.push(worst(delay, measure).expect("a point at least"));
            all.extend(errors);
        }
        check(cell, delay)?;
        let gate = (first.delay.error_pct, first.delay.floor_ps);
        if (delay.error_pct, delay.floor_ps) != gate {
            bail!(
                "the delay validation of {} was judged at {}% or {} ps and that of {cell} at {}% or {} ps",
                first.cell,
                show(gate.0),
                show(gate.1),
                show(delay.error_pct),
                show(delay.floor_ps)
            );
        }
        writeln!(
            rows,
            "| {} | {} | {} | {} | {} |",
            short(cell),
            delay.judged_points().count(),
            located(found[0]),
            located(found[1]),
            verdict(delay.passed)
        )?;
        let read =
            largest_read(delay).with_context(|| format!("the delay validation of {cell} reads no base table"))?;
        if !read.error_pct().is_finite() {
            bail!("the base table read of {} of {cell} has an error of {}%", read.table(), read.error_pct());
        }
        let share = read.share(delay.error_pct, delay.floor_ps);
        writeln!(
            reads,
            "| {} | {} | {:+.3}% | {:+.3} | {:.2} | {} | {:.5} | {:.6} |",
            short(cell),
            delay.unbiased.len(),
            read.error_pct(),
            read.error_ps(),
            share,
            read.table(),
            read.slew,
            read.load
        )?;
    }

    let mut text = String::new();
    writeln!(text, "# Delay and slew error of the surrogate\n")?;
    writeln!(
        text,
        "The delay validation of the verify stage reads the surrogate's written tables bilinearly, as OpenSTA reads them, at off-grid places of input slew and load for each of its validation vectors, and compares them with ngspice in the slowest side state. It also reads every side state's own predicted table there against ngspice in that side state, and such a point names its side state. A point is one table of one arc, or of one side state of an arc, at one place of one vector. The delay points are those of cell_rise and cell_fall and the slew points those of rise_transition and fall_transition. A point passes where its error is within {}% of the ngspice figure or {} ps, whichever is larger, and a cell passes where every point does.\n",
        show(first.delay.error_pct),
        show(first.delay.floor_ps)
    )?;
    writeln!(
        text,
        "An error is the surrogate's figure less that of ngspice, in percent of ngspice or in ps. The worst delay point and the worst slew point of a cell are each the one whose error stands furthest past its bound as a share of the bound, the first in the order of the result on a tie. The histograms count every point once in the bins of the leakage error.\n"
    )?;
    writeln!(
        text,
        "| cell | points | worst delay error | delay error (ps) | table | input slew (ns) | load (pF) | vector | worst slew error | slew error (ps) | table | input slew (ns) | load (pF) | vector | result |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n{rows}"
    )?;
    writeln!(
        text,
        "The unbiased cell is simulated at the same places in the same decks, and the base tables are read there as the surrogate's are. That read error belongs to the written grid, and the gate counts it against the surrogate. It is reported here and not gated, with its share of the gate's bound.\n"
    )?;
    writeln!(
        text,
        "| cell | reads | largest read error | read error (ps) | share of the bound | table | input slew (ns) | load (pF) |\n|---|---|---|---|---|---|---|---|\n{reads}"
    )?;
    writeln!(
        text,
        "## Library\n\nEvery cell together, {} delay points and {} slew points.\n",
        library[0].len(),
        library[1].len()
    )?;
    for (measure, errors) in MEASURES.into_iter().zip(&library) {
        writeln!(text, "### {}\n\n{}", heading(measure), Histogram::of(errors)?.text("point"))?;
    }
    text.push_str(&body);
    Ok(text)
}

/// delay_errors_CELL.svg and slew_errors_CELL.svg of every cell and of the library, written to `folder`;
/// the paths written
pub fn pictures(project: &Project, folder: &Path, verifies: &[&Verify]) -> Result<Vec<PathBuf>> {
    if verifies.is_empty() {
        bail!("no verify result to draw the delay validation of");
    }
    let mut drawn = Vec::new();
    let mut library = [Vec::new(), Vec::new()];
    for verify in verifies {
        for (measure, all) in MEASURES.into_iter().zip(&mut library) {
            let errors = errors(&verify.cell, &verify.delay, measure)?;
            let title = format!("{} error of {}", name(measure), short(&verify.cell));
            let svg = picture(&Histogram::of(&errors)?, &title, name(measure), "point")?;
            drawn.push((folder.join(format!("{}_errors_{}.svg", name(measure), verify.cell)), svg));
            all.extend(errors);
        }
    }
    for (measure, errors) in MEASURES.into_iter().zip(&library) {
        let title = format!("{} error of the library", name(measure));
        let svg = picture(&Histogram::of(errors)?, &title, name(measure), "point")?;
        drawn.push((folder.join(format!("{}_errors_library.svg", name(measure))), svg));
    }
    super::leakage::write_pictures(project, drawn)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::table::TableKind;
    use crate::stages::logic::Sense;
    use crate::stages::verify::Worst;

    const CELL: &str = "sky130_fd_sc_hd__inv_1";

    fn point(vector: &str, kind: TableKind, ngspice: f64, surrogate: f64) -> CheckedPoint {
        CheckedPoint {
            vector: vector.into(),
            pin: "A".into(),
            sense: Sense::NegativeUnate,
            kind,
            slew: 0.2,
            load: 0.002,
            surrogate,
            ngspice,
            when: String::new(),
            side_state: None,
        }
    }

    /// judged at 5% or 2 ps; a validation of these points, the base tables read 1% high at each of their places
    fn judged(points: Vec<CheckedPoint>) -> DelayVerify {
        let reads = points
            .iter()
            .map(|point| CheckedPoint { vector: "unbiased".into(), surrogate: point.ngspice * 1.01, ..point.clone() })
            .collect();
        DelayVerify::judged((5.0, 2.0), Vec::new(), Vec::new(), (points, Vec::new()), (Vec::new(), reads)).unwrap()
    }

    #[test]
    fn the_largest_read_error_of_the_base_tables_is_found_in_either_order_and_reported() {
        // 1 ps on 100 ps is half its bound, 1.2 ps on 30 ps is 0.6 of the floor
        let large = CheckedPoint { vector: "unbiased".into(), ..point("v01", TableKind::CellRise, 0.1, 0.101) };
        let small = CheckedPoint { vector: "unbiased".into(), ..point("v01", TableKind::CellFall, 0.03, 0.0312) };
        for reads in [vec![large.clone(), small.clone()], vec![small.clone(), large.clone()]] {
            let mut delay = judged(vec![
                point("v01", TableKind::CellRise, 0.1, 0.1),
                point("v01", TableKind::RiseTransition, 0.1, 0.1),
            ]);
            delay.unbiased = reads;
            assert_eq!(largest_read(&delay).unwrap().kind, TableKind::CellFall);
            let text = errors_text(&[&verify(delay)]).unwrap();
            assert!(text.contains("| inv_1 | 2 | +4.000% | +1.200 | 0.60 | cell_fall of A negative_unate |"), "{text}");
        }
        let mut none = judged(vec![
            point("v01", TableKind::CellRise, 0.1, 0.1),
            point("v01", TableKind::RiseTransition, 0.1, 0.1),
        ]);
        none.unbiased.clear();
        let error = format!("{:#}", errors_text(&[&verify(none)]).unwrap_err());
        assert!(error.contains("the delay validation of sky130_fd_sc_hd__inv_1 reads no base table"), "{error}");
    }

    /// a verify result of inv_1 whose leakage part is left empty
    fn verify(delay: DelayVerify) -> Verify {
        Verify {
            cell: CELL.into(),
            seed: 1,
            vdd: 1.8,
            error_pct: 5.0,
            floor_pa: 0.01,
            validation: Vec::new(),
            sensitivity: Vec::new(),
            worst: Worst { vector: "v01".into(), state: 0, when: "!A".into(), error_pct: 0.0, error_pa: 0.0 },
            passed: true,
            delay,
        }
    }

    #[test]
    fn the_worst_delay_and_slew_points_are_found_in_either_order_and_a_tie_goes_to_the_first() {
        // d1 is 8% off but within the 2 ps floor at 0.8 of it, d2 is 4.5% off at 0.9 of its 5 ps
        // s2 is 12 ps off at 1.2 of its 10 ps, s1 3.5 ps off at 1.4 of its 2.5 ps
        let points = vec![
            point("d1", TableKind::CellRise, 0.02, 0.0216),
            point("s1", TableKind::RiseTransition, 0.05, 0.0535),
            point("d2", TableKind::CellFall, 0.1, 0.1045),
            point("s2", TableKind::FallTransition, 0.2, 0.188),
        ];
        let mut reversed = points.clone();
        reversed.reverse();
        for order in [points, reversed] {
            let delay = judged(order);
            assert_eq!(worst(&delay, Measure::Delay).unwrap().vector, "d2");
            assert_eq!(worst(&delay, Measure::Transition).unwrap().vector, "s1");
        }

        let tie = [point("t1", TableKind::CellRise, 0.1, 0.103), point("t2", TableKind::CellFall, 0.1, 0.103)];
        let delay = judged(tie.to_vec());
        assert_eq!(worst(&delay, Measure::Delay).unwrap().vector, "t1");
        let delay = judged(vec![tie[1].clone(), tie[0].clone()]);
        assert_eq!(worst(&delay, Measure::Delay).unwrap().vector, "t2");
        assert!(worst(&delay, Measure::Transition).is_none());
    }

    #[test]
    fn a_point_just_past_the_bound_is_a_miss_and_one_just_under_a_pass() {
        let slew = point("v01", TableKind::RiseTransition, 0.05, 0.0505);
        let row = |surrogate: f64| {
            let delay = judged(vec![point("v01", TableKind::CellFall, 0.1, surrogate), slew.clone()]);
            let text = errors_text(&[&verify(delay)]).unwrap();
            text.lines().find(|line| line.starts_with("| inv_1 |")).unwrap().to_string()
        };
        let common = "| inv_1 | 2 | +5.000% | +5.000 | cell_fall of A negative_unate | 0.20000 | 0.002000 | v01 | +1.000% | +0.500 | rise_transition of A negative_unate | 0.20000 | 0.002000 | v01 |";
        assert_eq!(row(0.1050001), format!("{common} MISS |"));
        assert_eq!(row(0.1049999), format!("{common} PASS |"));

        // the verdict is the result's, which must be the one its points give
        let mut marked = judged(vec![point("v01", TableKind::CellFall, 0.1, 0.1050001), slew]);
        marked.passed = true;
        let error = format!("{:#}", errors_text(&[&verify(marked)]).unwrap_err());
        assert!(
            error.contains("the delay validation of sky130_fd_sc_hd__inv_1 is marked PASS, where its points give MISS"),
            "{error}"
        );
    }

    #[test]
    fn every_point_is_counted_once_and_a_value_on_a_bin_edge_in_the_bin_above() {
        // each pair gives an error of exactly -5, -0.5, 0, 0.5 and 5%
        let edges = [(0.906, 0.8607, -5.0), (0.766, 0.76217, -0.5), (0.3, 0.3, 0.0), (0.766, 0.76983, 0.5)];
        let mut points: Vec<CheckedPoint> = edges
            .iter()
            .enumerate()
            .map(|(index, &(ngspice, surrogate, _))| {
                point(&format!("d{index}"), TableKind::CellRise, ngspice, surrogate)
            })
            .collect();
        points.push(point("s0", TableKind::FallTransition, 0.434, 0.4557));
        points.push(point("s1", TableKind::RiseTransition, 0.766, 0.76983));
        for (point, (_, _, edge)) in points.iter().zip(edges) {
            assert_eq!(point.error_pct(), edge);
        }
        assert_eq!(points[4].error_pct(), 5.0);
        let delay = judged(points);

        let delays = Histogram::of(&errors(CELL, &delay, Measure::Delay).unwrap()).unwrap();
        let slews = Histogram::of(&errors(CELL, &delay, Measure::Transition).unwrap()).unwrap();
        let counted: usize = delays.counts.iter().chain(&slews.counts).sum();
        assert_eq!(counted, delay.points.len());
        for (bin, count) in delays.counts.iter().enumerate() {
            // -5.0 to -4.5, -0.5 to 0.0, 0.0 to 0.5 and 0.5 to 1.0
            assert_eq!(*count, usize::from([1, 10, 11, 12].contains(&bin)), "bin {bin}");
        }
        assert_eq!((slews.counts[12], slews.counts[21]), (1, 1));

        let text = errors_text(&[&verify(delay)]).unwrap();
        assert!(text.contains("Every cell together, 4 delay points and 2 slew points."), "{text}");
        assert!(text.contains("### Delay\n\nEach # is one point.\n\n```text\n"), "{text}");
        assert!(text.contains("\n5.0 and above       1  #\n"), "{text}");
        assert!(text.contains("within 5% of the ngspice figure or 2 ps, whichever is larger"), "{text}");
    }

    #[test]
    fn a_result_without_a_delay_or_slew_point_fails_naming_the_cell() {
        let fails = |delay: DelayVerify| format!("{:#}", errors_text(&[&verify(delay)]).unwrap_err());
        let mut empty = crate::stages::delay::testing::single(true);
        empty.points.clear();
        empty.sides.clear();
        assert!(fails(empty).contains("the delay validation of sky130_fd_sc_hd__inv_1 holds no point"));
        let only_delay = crate::stages::delay::testing::single(true);
        assert!(fails(only_delay).contains("the delay validation of sky130_fd_sc_hd__inv_1 holds no slew point"));
        let only_slew = judged(vec![point("v01", TableKind::FallTransition, 0.1, 0.1)]);
        assert!(fails(only_slew).contains("the delay validation of sky130_fd_sc_hd__inv_1 holds no delay point"));

        let mut zero = judged(vec![
            point("v01", TableKind::CellRise, 0.1, 0.1),
            point("v01", TableKind::RiseTransition, 0.1, 0.1),
        ]);
        zero.points[1].ngspice = 0.0;
        let error = fails(zero);
        assert!(error.contains("rise_transition of A negative_unate of v01 of sky130_fd_sc_hd__inv_1"), "{error}");

        // cells judged at different gates share no report
        let whole = judged(vec![
            point("v01", TableKind::CellRise, 0.1, 0.1),
            point("v01", TableKind::RiseTransition, 0.1, 0.1),
        ]);
        let mut other = verify(whole.clone());
        other.cell = "sky130_fd_sc_hd__inv_2".into();
        other.delay.floor_ps = 1.0;
        let error = format!("{:#}", errors_text(&[&verify(whole), &other]).unwrap_err());
        assert!(
            error.contains("inv_1 was judged at 5% or 2 ps and that of sky130_fd_sc_hd__inv_2 at 5% or 1 ps"),
            "{error}"
        );
    }

    #[test]
    fn a_picture_of_each_measure_is_written_for_every_cell_and_the_library() {
        let delay = judged(vec![
            point("v01", TableKind::CellRise, 0.1, 0.102),
            point("v01", TableKind::FallTransition, 0.1, 0.097),
        ]);
        let (_folder, project) = crate::plumbing::testing::project(&[]);
        let folder = super::super::leakage::pictures_dir(&project, "abc-ci");
        let written = pictures(&project, &folder, &[&verify(delay)]).unwrap();
        let names: Vec<String> =
            written.iter().map(|path| path.file_name().unwrap().to_string_lossy().to_string()).collect();
        assert_eq!(
            names,
            [
                "delay_errors_sky130_fd_sc_hd__inv_1.svg",
                "slew_errors_sky130_fd_sc_hd__inv_1.svg",
                "delay_errors_library.svg",
                "slew_errors_library.svg"
            ]
        );
        for (path, title) in written.iter().zip([
            "delay error of inv_1",
            "slew error of inv_1",
            "delay error of the library",
            "slew error of the library",
        ]) {
            let svg = std::fs::read_to_string(path).unwrap();
            assert!(svg.contains("<rect") && svg.contains(title), "{svg}");
        }
        assert!(pictures(&project, &folder, &[]).is_err());
    }
}
