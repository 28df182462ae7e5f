mod base;
mod config;
mod deck;
mod extract;
mod kit;
mod library;
mod liberty;
mod logic;
mod netlist;
mod report;
mod spice;
mod table;

use std::path::PathBuf;

use anyhow::Result;
use clap::{Parser, Subcommand};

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
    let config = config::Config::read(cli.config.as_deref())?;
    let jobs = cli.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    match cli.stage {
        Stage::Kit => base::stage_kit(&config),
        Stage::Extract { cell, check } => base::stage_extract(&config, &cell, check),
        Stage::Logic { cell } => base::stage_logic(&config, &cell),
        Stage::Base { cell } => base::stage_base(&config, &cell, jobs),
        Stage::Liberty => library::stage(&config),
        Stage::Report { signoff } => report::stage(&config, signoff.as_deref()),
        Stage::Run => base::run(&config, jobs),
    }
}
