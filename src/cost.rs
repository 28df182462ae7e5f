use std::io::IsTerminal;
use std::path::PathBuf;
use std::time::{SystemTime, UNIX_EPOCH};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::plumbing::Project;
use crate::spice::runner::Cost;

/// what one stage took for one cell, or for every cell at once, as build/cost/STAGE[-CELL].json
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StageCost {
    pub stage: String,
    pub cell: Option<String>,
    pub configuration: String,
    #[serde(flatten)]
    pub ngspice: Cost,
    /// seconds since the Unix epoch
    pub started: f64,
    pub wall_seconds: f64,
    pub workers: usize,
}

impl StageCost {
    pub fn ended(&self) -> f64 {
        self.started + self.wall_seconds
    }
}

/// the records of one stage taken together: counts summed, wall time from the first start to the last end
#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub ngspice: Cost,
    pub wall_seconds: f64,
    pub workers: usize,
}

impl Summary {
    pub fn of(records: &[&StageCost]) -> Summary {
        let mut ngspice = Cost::default();
        for record in records {
            ngspice.decks += record.ngspice.decks;
            ngspice.copies += record.ngspice.copies;
            ngspice.cache_hits += record.ngspice.cache_hits;
            ngspice.core_seconds += record.ngspice.core_seconds;
        }
        let first = records.iter().map(|record| record.started).fold(f64::INFINITY, f64::min);
        let last = records.iter().map(|record| record.ended()).fold(f64::NEG_INFINITY, f64::max);
        let wall_seconds = if records.is_empty() { 0.0 } else { last - first };
        Summary { ngspice, wall_seconds, workers: records.iter().map(|record| record.workers).max().unwrap_or(0) }
    }
}

/// the start of a stage, for its cost record
pub struct Clock(SystemTime);

impl Clock {
    pub fn start() -> Clock {
        Clock(SystemTime::now())
    }
}

fn folder(project: &Project) -> PathBuf {
    project.build().join("cost")
}

/// writes the record of a finished stage; a stage that ran ngspice also says so on stderr when that is
/// not a terminal, where no progress bar shows
pub fn record(
    project: &Project,
    stage: &str,
    cell: Option<&str>,
    clock: Clock,
    workers: usize,
    ngspice: Cost,
) -> Result<()> {
    let started = clock.0.duration_since(UNIX_EPOCH).context("the clock is before 1970")?.as_secs_f64();
    let wall_seconds = clock.0.elapsed().map(|elapsed| elapsed.as_secs_f64()).unwrap_or(0.0);
    let record = StageCost {
        stage: stage.to_string(),
        cell: cell.map(str::to_string),
        configuration: project.config.name.clone(),
        ngspice,
        started,
        wall_seconds,
        workers,
    };
    if record.ngspice.decks > 0 && !std::io::stderr().is_terminal() {
        eprintln!(
            "{stage} {}: {} decks run, {} cache hits, {:.1} ngspice core-seconds, {:.0} s wall",
            cell.unwrap_or("all cells"),
            record.ngspice.decks - record.ngspice.cache_hits,
            record.ngspice.cache_hits,
            record.ngspice.core_seconds,
            record.wall_seconds
        );
    }
    let name = match cell {
        Some(cell) => format!("{stage}-{cell}.json"),
        None => format!("{stage}.json"),
    };
    let text = serde_json::to_string_pretty(&record)?;
    project.write_text(&folder(project).join(name), &text)
}

/// every record in build/cost; a file that does not read as one is an error that names it
pub fn read_all(project: &Project) -> Result<Vec<StageCost>> {
    let folder = folder(project);
    let entries = match std::fs::read_dir(&folder) {
        Ok(entries) => entries,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(Vec::new()),
        Err(error) => return Err(error).with_context(|| format!("reading {}", project.shown(&folder))),
    };
    let mut records = Vec::new();
    for entry in entries {
        let path = entry?.path();
        let name = path.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default();
        if name.starts_with('.') || !name.ends_with(".json") {
            continue;
        }
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", project.shown(&path)))?;
        let record: StageCost = serde_json::from_str(&text)
            .with_context(|| format!("{} is not a cost record of this vubias", project.shown(&path)))?;
        if !(record.started.is_finite() && record.wall_seconds >= 0.0 && record.ngspice.core_seconds >= 0.0) {
            bail!("{} holds a time that is not a time", project.shown(&path));
        }
        records.push(record);
    }
    records.sort_by(|a, b| (&a.stage, &a.cell).cmp(&(&b.stage, &b.cell)));
    Ok(records)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_record_reads_back_and_a_garbled_one_is_named() {
        let (_folder, project) = crate::plumbing::testing::project(&["sky130_fd_sc_hd__nand2_1"]);
        let ngspice = Cost { decks: 3, copies: 42, cache_hits: 1, core_seconds: 12.5 };
        record(&project, "base", Some("sky130_fd_sc_hd__nand2_1"), Clock::start(), 8, ngspice.clone()).unwrap();
        record(&project, "kit", None, Clock::start(), 1, Cost::default()).unwrap();

        let records = read_all(&project).unwrap();
        assert_eq!(records.len(), 2);
        assert_eq!(records[0].stage, "base");
        assert_eq!(records[0].ngspice, ngspice);
        assert_eq!(records[0].workers, 8);
        assert!(records[0].ended() >= records[0].started);
        assert_eq!(records[1].cell, None);

        let path = folder(&project).join("kit.json");
        std::fs::write(&path, "{\"stage\": \"kit\"").unwrap();
        let message = format!("{:#}", read_all(&project).unwrap_err());
        assert!(message.contains("build/cost/kit.json is not a cost record"), "{message}");
    }
}
