use anyhow::{bail, Context, Result};

use crate::cost::{self, Run};
use crate::plumbing::{self, Project};
use crate::spice::runner::Runner;
use crate::stages::verify::{self, Verify};
use crate::stages::{base, calibrate, devices, extract, forms, kit, liberty, logic, report};

/// every stage for every configured cell, each result handed to the next stage in memory
pub fn run(project: &Project, jobs: usize) -> Result<()> {
    let kit = kit::run(project)?;

    // extraction and logic
    let mut cells = Vec::new();
    for cell in &project.config.cells {
        if project.netlist_path(cell).exists() {
            extract::check(project, cell).with_context(|| format!("re-extraction of {cell}"))?;
        } else {
            extract::extract(project, cell)?;
        }
        cells.push(logic::run(project, &kit, cell)?);
    }

    let runner = Runner::new(&project.build(), jobs)?;
    let devices = devices::run(project, &kit, &cells, &runner)?;

    // base tables, response tables and the leakage validation beside the netlist forms, every cell at once on
    // one pool
    type Finished = (base::Base, forms::Forms, calibrate::Surrogate, Verify);
    let results: Vec<Result<Finished>> = std::thread::scope(|scope| {
        let handles: Vec<_> = cells
            .iter()
            .map(|(logic, netlist)| {
                let (kit, runner, devices) = (&kit, &runner, &devices);
                scope.spawn(move || {
                    std::thread::scope(|cell_scope| {
                        let forms = cell_scope.spawn(|| {
                            forms::run(project, kit, logic, netlist, runner)
                                .with_context(|| format!("forms of {}", logic.cell))
                        });
                        let base = base::run(project, kit, logic, netlist, runner)
                            .with_context(|| format!("base of {}", logic.cell))?;
                        let surrogate = calibrate::run(project, kit, logic, netlist, &base, devices, runner)
                            .with_context(|| format!("calibrate of {}", logic.cell))?;
                        let verify = verify::run(project, kit, logic, netlist, &base, &surrogate, runner)
                            .with_context(|| format!("verify of {}", logic.cell))?;
                        let forms = forms.join().expect("forms thread")?;
                        Ok((base, forms, surrogate, verify))
                    })
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().expect("cell thread")).collect()
    });
    let records = cost::read_all(project)?;
    for stage in ["base", "forms", "calibrate", calibrate::DELAY_STAGE, "verify", verify::DELAY_STAGE] {
        let this_run: Vec<_> =
            records.iter().filter(|record| record.stage == stage && record.run == Run::this()).collect();
        let summary = cost::Summary::of(&this_run);
        eprintln!(
            "{stage}: {} cells in {:.0} s wall, {:.1} ngspice core-minutes on {} workers",
            this_run.len(),
            summary.wall_seconds,
            summary.ngspice.core_seconds / 60.0,
            runner.workers()
        );
    }

    let mut characterised = Vec::new();
    let mut surrogates = Vec::new();
    let mut forms = Vec::new();
    let mut verifies = Vec::new();
    let mut failed = Vec::new();
    for ((logic, netlist), result) in cells.into_iter().zip(results) {
        match result {
            Ok((base, cell_forms, surrogate, cell_verify)) => {
                surrogates.push(surrogate);
                verifies.push(cell_verify);
                forms.push(cell_forms);
                characterised.push(liberty::Cell { kit: kit.cell(&logic.cell)?.clone(), logic, netlist, base });
            }
            Err(error) => failed.push(format!("{error:#}")),
        }
    }
    if !failed.is_empty() {
        bail!("base, forms, calibrate or verify stage failed:\n{}", failed.join("\n"));
    }

    // leakage and delay validation against signoff/pending, which fails the run only once the reports are
    // written
    for cell_verify in &verifies {
        eprintln!("{}", cell_verify.summary());
    }
    let rows = plumbing::read_pending(&project.pending_path());
    if let Ok(rows) = &rows {
        let prefixes = [verify::PENDING_PREFIX, verify::DELAY_PENDING_PREFIX];
        let listed: Vec<_> =
            rows.iter().filter(|(key, _)| prefixes.iter().any(|prefix| key.starts_with(prefix))).collect();
        eprintln!("signoff/pending holds {} validation rows", listed.len());
        for (key, reason) in listed {
            eprintln!("    {key}  {reason}");
        }
    }
    let pending = rows.and_then(|rows| verify::compare_pending(&verifies, &rows));

    liberty::run(project, &kit, &characterised)?;
    let (logics, bases): (Vec<_>, Vec<_>) = characterised.into_iter().map(|cell| (cell.logic, cell.base)).unzip();
    report::run(project, &kit, &report::Results { bases, logics, surrogates, forms, devices, verifies }, None)?;
    pending
}
