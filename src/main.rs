mod config;
mod cost;
mod decks;
mod fit;
mod liberty;
mod pipeline;
mod plumbing;
mod spice;
mod stages;

use std::path::PathBuf;

use anyhow::Result;
use clap::{Parser, Subcommand};

use crate::plumbing::Project;
use crate::stages::{base, calibrate, devices, extract, forms, kit, liberty as library, logic, report, verify};

#[derive(Parser)]
#[command(name = "vubias", about = "characterisation of gate-length-biased sky130_fd_sc_hd cells")]
struct Cli {
    /// configuration file; the built-in full-run configuration when left out
    #[arg(long, global = true)]
    config: Option<PathBuf>,
    /// ngspice workers; the core count when left out
    #[arg(long, global = true)]
    jobs: Option<usize>,
    #[command(subcommand)]
    stage: Stage,
}

#[derive(Subcommand)]
enum Stage {
    /// read the kit's tt models, model bins and Liberty into build/kit.json
    Kit,
    /// extract a cell from the kit layout into tests/cases
    Extract {
        cell: String,
        /// compare a fresh extraction with the committed netlist
        #[arg(long)]
        check: bool,
    },
    /// switch-level function, arcs and logical devices of a cell
    Logic { cell: String },
    /// ngspice tables, leakage and pin capacitance of an unbiased cell
    Base { cell: String },
    /// kit-grid tables and leakage of a cell's netlist without stress geometry and with the kit CDL's
    Forms { cell: String },
    /// leakage response tables, delay maps, measured leakage-dominant devices and the device-level estimate of a cell
    Calibrate { cell: String },
    /// the surrogate's leakage and delay at a cell's validation vectors against ngspice, and both validation gates
    Verify { cell: String },
    /// ngspice tables of every finger geometry and stacked pair of the configured cells
    Devices,
    /// write the Liberty files and netlists
    Liberty,
    /// write reports/RUN; with --signoff, the figures of a finished sign-off run too
    Report {
        #[arg(long)]
        signoff: Option<PathBuf>,
    },
    /// every stage for every configured cell
    Run,
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    // fixed here, so that the run starts with the process
    cost::Run::this();
    let project = Project::here(config::Config::read(cli.config.as_deref())?)?;
    let _lock = project.lock()?;
    let jobs = cli.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    match cli.stage {
        Stage::Kit => kit::run(&project).map(|_| ()),
        Stage::Extract { cell, check: true } => extract::check(&project, &cell),
        Stage::Extract { cell, check: false } => extract::extract(&project, &cell),
        Stage::Logic { cell } => {
            let kit = kit::load(&project)?;
            logic::run(&project, &kit, &cell).map(|_| ())
        }
        Stage::Base { cell } => base::command(&project, &cell, jobs),
        Stage::Forms { cell } => forms::command(&project, &cell, jobs),
        Stage::Calibrate { cell } => calibrate::command(&project, &cell, jobs),
        Stage::Verify { cell } => verify::command(&project, &cell, jobs),
        Stage::Devices => devices::command(&project, jobs),
        Stage::Liberty => library::command(&project),
        Stage::Report { signoff } => report::command(&project, signoff.as_deref()),
        Stage::Run => pipeline::run(&project, jobs),
    }
}
