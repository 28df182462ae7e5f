use std::fmt;
use std::io::IsTerminal;
use std::path::PathBuf;
use std::sync::OnceLock;
use std::time::{SystemTime, UNIX_EPOCH};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::plumbing::Project;
use crate::spice::runner::Cost;

/// One vubias process, by its start in nanoseconds since the Unix epoch and its pid. Every record the
/// process writes carries it, and a later start orders after an earlier one.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Run {
    pub started_ns: u64,
    pub pid: u32,
}

impl Run {
    /// the run of this process, fixed at its first use
    pub fn this() -> Run {
        static THIS: OnceLock<Run> = OnceLock::new();
        *THIS.get_or_init(|| {
            let since = SystemTime::now().duration_since(UNIX_EPOCH).unwrap_or_default();
            Run { started_ns: since.as_nanos() as u64, pid: std::process::id() }
        })
    }

    /// the start as a UTC date and time to the millisecond
    pub fn started_utc(&self) -> String {
        let seconds = self.started_ns / 1_000_000_000;
        let milliseconds = self.started_ns % 1_000_000_000 / 1_000_000;
        let (year, month, day) = civil_date((seconds / 86_400) as i64);
        let time = seconds % 86_400;
        format!(
            "{year:04}-{month:02}-{day:02} {:02}:{:02}:{:02}.{milliseconds:03} UTC",
            time / 3600,
            time % 3600 / 60,
            time % 60
        )
    }
}

impl fmt::Display for Run {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{}-{}", self.started_ns, self.pid)
    }
}

/// year, month and day of a count of days since 1970-01-01 in the proleptic Gregorian calendar
fn civil_date(days: i64) -> (i64, u32, u32) {
    // eras of 400 years from 0000-03-01, so that the leap day ends each year
    let shifted = days + 719_468;
    let era = shifted.div_euclid(146_097);
    let day_of_era = shifted.rem_euclid(146_097);
    let year_of_era = (day_of_era - day_of_era / 1460 + day_of_era / 36_524 - day_of_era / 146_096) / 365;
    let day_of_year = day_of_era - (365 * year_of_era + year_of_era / 4 - year_of_era / 100);
    let month_from_march = (5 * day_of_year + 2) / 153;
    let day = (day_of_year - (153 * month_from_march + 2) / 5 + 1) as u32;
    let month = if month_from_march < 10 { month_from_march + 3 } else { month_from_march - 9 } as u32;
    let year = era * 400 + year_of_era + i64::from(month <= 2);
    (year, month, day)
}

/// what one stage took for one cell, or for every cell at once, as build/cost/STAGE[-CELL].json
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StageCost {
    pub stage: String,
    pub cell: Option<String>,
    pub configuration: String,
    pub run: Run,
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
        run: Run::this(),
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
    write(project, &record)
}

/// a record in its own file, replacing the last record of its stage and cell
pub fn write(project: &Project, record: &StageCost) -> Result<()> {
    let name = match &record.cell {
        Some(cell) => format!("{}-{cell}.json", record.stage),
        None => format!("{}.json", record.stage),
    };
    let text = serde_json::to_string_pretty(record)?;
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
        assert_eq!((records[0].run, records[1].run), (Run::this(), Run::this()));

        let path = folder(&project).join("kit.json");
        std::fs::write(&path, "{\"stage\": \"kit\"").unwrap();
        let message = format!("{:#}", read_all(&project).unwrap_err());
        assert!(message.contains("build/cost/kit.json is not a cost record"), "{message}");
    }

    #[test]
    fn a_record_without_its_run_is_refused_naming_its_file() {
        let (_folder, project) = crate::plumbing::testing::project(&["sky130_fd_sc_hd__nand2_1"]);
        record(&project, "calibrate", Some("sky130_fd_sc_hd__nand2_1"), Clock::start(), 8, Cost::default()).unwrap();
        let path = folder(&project).join("calibrate-sky130_fd_sc_hd__nand2_1.json");
        let mut fields: serde_json::Map<String, serde_json::Value> =
            serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
        fields.remove("run");
        std::fs::write(&path, serde_json::to_string_pretty(&fields).unwrap()).unwrap();
        let message = format!("{:#}", read_all(&project).unwrap_err());
        assert!(
            message.contains("build/cost/calibrate-sky130_fd_sc_hd__nand2_1.json is not a cost record")
                && message.contains("missing field `run`"),
            "{message}"
        );
    }

    #[test]
    fn a_run_start_reads_as_a_utc_date() {
        let run = |seconds: u64, nanoseconds: u64| Run { started_ns: seconds * 1_000_000_000 + nanoseconds, pid: 7 };
        assert_eq!(run(0, 0).started_utc(), "1970-01-01 00:00:00.000 UTC");
        assert_eq!(run(1_718_020_800, 250_000_000).started_utc(), "2024-06-10 12:00:00.250 UTC");
        assert_eq!(run(951_782_400, 0).started_utc(), "2000-02-29 00:00:00.000 UTC");
        assert_eq!(run(4_107_542_399, 999_999_999).started_utc(), "2100-02-28 23:59:59.999 UTC");
        assert_eq!(run(1_718_020_800, 5).to_string(), "1718020800000000005-7");
    }
}
