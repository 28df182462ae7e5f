use std::collections::{BTreeMap, HashMap};
use std::fs::{self, File};
use std::io::ErrorKind;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicU64, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;

use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

use super::cache::{hex, Cache};
use super::deck::{same_gmin, GMIN};
use super::{log, Job, Measures};

const PROGRAM: &str = "ngspice";

/// the .spiceinit of every run folder, part of every cache key
const SPICEINIT: &str = "set num_threads=1\n";

pub struct Runner {
    pool: rayon::ThreadPool,
    folders: Vec<PathBuf>,
    cache: Cache,
}

/// decks, copies and ngspice time of the jobs run for one caller
#[derive(Default)]
pub struct Tally {
    decks: AtomicU64,
    copies: AtomicU64,
    cache_hits: AtomicU64,
    micros: AtomicU64,
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Cost {
    pub decks: u64,
    pub copies: u64,
    pub cache_hits: u64,
    /// seconds that ngspice processes ran, one core each; a deck served from the cache adds nothing
    pub core_seconds: f64,
}

impl Tally {
    pub fn cost(&self) -> Cost {
        Cost {
            decks: self.decks.load(Ordering::Relaxed),
            copies: self.copies.load(Ordering::Relaxed),
            cache_hits: self.cache_hits.load(Ordering::Relaxed),
            core_seconds: self.micros.load(Ordering::Relaxed) as f64 * 1e-6,
        }
    }
}

impl Runner {
    /// `build` holds runs/ and cache/; `jobs` workers, each with its own run folder
    pub fn new(build: &Path, jobs: usize) -> Result<Runner> {
        if jobs == 0 {
            bail!("at least one ngspice worker is needed");
        }
        let version = version(PROGRAM)?;

        // run folders
        let mut folders = Vec::with_capacity(jobs);
        for worker in 0..jobs {
            let folder = build.join("runs").join(format!("w{worker}"));
            fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
            let init = folder.join(".spiceinit");
            fs::write(&init, SPICEINIT).with_context(|| format!("cannot write {}", init.display()))?;
            folders.push(folder);
        }

        let pool = rayon::ThreadPoolBuilder::new()
            .num_threads(jobs)
            .thread_name(|worker| format!("ngspice-w{worker}"))
            .build()?;
        let cache = Cache::new(&build.join("cache"), &format!("{version}\n{SPICEINIT}"))?;
        Ok(Runner { pool, folders, cache })
    }

    pub fn workers(&self) -> usize {
        self.folders.len()
    }

    /// simulates every job, in order of the input, through the cache
    pub fn run(&self, jobs: &[Job], label: &str, tally: &Tally) -> Result<Vec<Measures>> {
        // a deck given twice in one batch runs once, since both would miss the cache at the same time
        let mut unique: Vec<&Job> = Vec::new();
        let mut first: HashMap<(&str, &str, &[String]), usize> = HashMap::new();
        let places: Vec<usize> = jobs
            .iter()
            .map(|job| {
                *first.entry((job.deck.as_str(), job.retry.as_str(), job.measures.as_slice())).or_insert_with(|| {
                    unique.push(job);
                    unique.len() - 1
                })
            })
            .collect();

        let bar = ProgressBar::new(unique.len() as u64).with_message(label.to_string());
        bar.set_style(ProgressStyle::with_template("{msg} [{bar:40}] {pos}/{len} {elapsed}")?.progress_chars("=> "));
        let results = self.pool.install(|| {
            unique
                .par_iter()
                .map(|job| {
                    let measures = self.job(job, tally);
                    bar.inc(1);
                    measures
                })
                .collect::<Result<Vec<_>>>()
        });
        match &results {
            Ok(_) => bar.finish(),
            Err(_) => bar.abandon(),
        }
        let results = results.with_context(|| format!("{label} failed"))?;
        Ok(places.into_iter().map(|place| results[place].clone()).collect())
    }

    fn job(&self, job: &Job, tally: &Tally) -> Result<Measures> {
        let worker = rayon::current_thread_index().context("ngspice job outside the worker pool")?;
        let folder = &self.folders[worker];
        tally.decks.fetch_add(1, Ordering::Relaxed);
        tally.copies.fetch_add(job.copies as u64, Ordering::Relaxed);
        let key = self.cache.key(&job.deck, folder).with_context(|| format!("job {}", job.name))?;
        if let Some(measures) = self.cache.load(&key, &job.measures)? {
            tally.cache_hits.fetch_add(1, Ordering::Relaxed);
            return Ok(measures);
        }

        let stem = file_name(&job.name);
        let started = Instant::now();
        let outcome = self.attempts(folder, &stem, &key, job);
        tally.micros.fetch_add(started.elapsed().as_micros() as u64, Ordering::Relaxed);
        let measures = outcome?;
        self.cache.store(&key, &measures)?;
        Ok(measures)
    }

    fn attempts(&self, folder: &Path, stem: &str, key: &str, job: &Job) -> Result<Measures> {
        let measures = match run_at_gmin(folder, stem, key, &job.deck, job)? {
            Ok(measures) => measures,
            Err(first) => {
                let retry = format!("{stem}-retry");
                match run_at_gmin(folder, &retry, key, &job.retry, job)? {
                    Ok(measures) => measures,
                    Err(second) => bail!(
                        "deck {} failed: {second:#} (first try {}: {first:#})",
                        folder.join(format!("{retry}.sp")).display(),
                        folder.join(format!("{stem}.sp")).display(),
                    ),
                }
            }
        };
        Ok(measures)
    }
}

/// a deck's measures, which fail with the deck where ngspice echoes another gmin than the job's
fn run_at_gmin(folder: &Path, stem: &str, key: &str, deck: &str, job: &Job) -> Result<Result<Measures>> {
    let mut expected = job.measures.clone();
    expected.push(GMIN.to_string());
    Ok(simulate(folder, stem, key, deck, &expected)?.and_then(|mut measures| {
        same_gmin(measures[GMIN], job.gmin)?;
        measures.remove(GMIN);
        Ok(measures)
    }))
}

/// the outer error means ngspice could not be run at all; the inner one is a failed deck. The deck is
/// written with its cache key echoed, and the log must give that key back.
fn simulate(folder: &Path, stem: &str, key: &str, deck: &str, expected: &[String]) -> Result<Result<Measures>> {
    let deck_path = folder.join(format!("{stem}.sp"));
    let log_path = folder.join(format!("{stem}.log"));
    let text = match log::keyed(deck, key) {
        Ok(text) => text,
        Err(error) => return Ok(Err(error)),
    };
    fs::write(&deck_path, text).with_context(|| format!("cannot write {}", deck_path.display()))?;
    let log_file = File::create(&log_path).with_context(|| format!("cannot create {}", log_path.display()))?;

    let mut command = Command::new(PROGRAM);
    command
        .arg("-b")
        .arg(format!("{stem}.sp"))
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(log_file.try_clone()?)
        .stderr(log_file);

    // ngspice takes settings such as its init and input folders from these, so none is passed on
    for (name, _) in std::env::vars_os() {
        let text = name.to_string_lossy();
        if text.starts_with("SPICE_") || text.starts_with("NGSPICE_") {
            command.env_remove(&name);
        }
    }
    let status = stopped_with_parent(&mut command).status().map_err(|error| spawn_error(PROGRAM, error))?;

    let text = fs::read(&log_path).with_context(|| format!("cannot read {}", log_path.display()))?;
    let parsed = log::parse(&String::from_utf8_lossy(&text), key, expected);
    Ok(match (status.code(), parsed) {
        (Some(0), parsed) => parsed,
        (Some(code), Ok(_)) => Err(anyhow!("ngspice exited with status {code}")),
        (Some(code), Err(error)) => Err(anyhow!("ngspice exited with status {code}; {error:#}")),
        (None, _) => Err(anyhow!("ngspice ended without an exit code ({status})")),
    })
}

/// the child is killed when the thread that started it ends, so that no simulation outlives a run that
/// is stopped by a signal, a panic or an error
pub fn stopped_with_parent(command: &mut Command) -> &mut Command {
    let parent = std::process::id() as libc::pid_t;
    // SAFETY: prctl, getppid and _exit are async-signal-safe, and nothing is allocated after the fork
    unsafe {
        command.pre_exec(move || {
            if libc::prctl(libc::PR_SET_PDEATHSIG, libc::SIGKILL) != 0 {
                return Err(std::io::Error::last_os_error());
            }
            // the parent may have ended before the request took effect
            if libc::getppid() != parent {
                libc::_exit(1);
            }
            Ok(())
        })
    }
}

/// the line of `ngspice -v` naming the version, with the path and digest of the program, since two
/// builds of one version print the same line; asked once per program and process
pub fn version(program: &str) -> Result<String> {
    static VERSIONS: Mutex<BTreeMap<String, String>> = Mutex::new(BTreeMap::new());
    if let Some(version) = VERSIONS.lock().unwrap().get(program) {
        return Ok(version.clone());
    }
    let output =
        Command::new(program).arg("-v").stdin(Stdio::null()).output().map_err(|error| spawn_error(program, error))?;
    let text = String::from_utf8_lossy(&output.stdout);
    let line = text
        .lines()
        .find(|line| line.contains("ngspice-"))
        .map(|line| line.trim().to_string())
        .with_context(|| format!("{program} -v printed no line with ngspice-"))?;
    let path = locate(program)?;
    let bytes = fs::read(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let version = format!("{line} ({} {})", path.display(), super::include::digest(&bytes));
    VERSIONS.lock().unwrap().insert(program.to_string(), version.clone());
    Ok(version)
}

/// the program's full path on PATH, or an error naming it
pub fn locate(program: &str) -> Result<PathBuf> {
    std::env::split_paths(&std::env::var_os("PATH").unwrap_or_default())
        .map(|folder| folder.join(program))
        .find(|candidate| candidate.is_file())
        .with_context(|| format!("{program} not found on PATH"))
}

fn spawn_error(program: &str, error: std::io::Error) -> anyhow::Error {
    if error.kind() == ErrorKind::NotFound {
        anyhow!("{program} was not found on PATH")
    } else {
        anyhow!("cannot start {program}: {error}")
    }
}

/// characters of a file stem kept from a longer job name, ahead of the digest of the whole name
const STEM_PREFIX: usize = 64;

/// letters, digits, '.', '-' and '_' of the job name, anything else as '_'; a longer name is cut and
/// followed by a digest of the whole name, since a sweep's lengths can pass the 255-byte file name limit
pub(crate) fn file_name(name: &str) -> String {
    let mut stem: String = name
        .chars()
        .map(|character| match character {
            'a'..='z' | 'A'..='Z' | '0'..='9' | '.' | '-' | '_' => character,
            _ => '_',
        })
        .collect();
    // a leading dot would hide the file or climb out of the run folder
    if stem.is_empty() || stem.starts_with('.') {
        stem.insert(0, '_');
    }
    if stem.len() > STEM_PREFIX {
        let digest = hex(&Sha256::digest(name.as_bytes()));
        stem = format!("{}-{}", &stem[..STEM_PREFIX], &digest[..16]);
    }
    stem
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rc_deck(title: &str, resistance: &str, step: &str) -> String {
        format!(
            "{title}\n\
             .option gmin=1e-18\n\
             v1 in 0 pwl(0 0 1n 0 1.01n 1.8)\n\
             r1 in out {resistance}\n\
             c1 out 0 10f\n\
             .control\n\
             tran 1p 3n 0 {step}\n\
             echo \"vubias_gmin = $gmin\"\n\
             meas tran d1 trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1\n\
             echo vubias-done\n\
             .endc\n\
             .end\n"
        )
    }

    fn rc_job(name: &str, resistance: &str) -> Job {
        Job {
            name: name.to_string(),
            deck: rc_deck("rc delay", resistance, "1p"),
            retry: rc_deck("rc delay", resistance, "0.5p"),
            measures: vec!["d1".to_string()],
            copies: 1,
            gmin: 1e-18,
        }
    }

    fn entries(build: &Path) -> Vec<PathBuf> {
        let mut paths: Vec<_> = fs::read_dir(build.join("cache")).unwrap().map(|entry| entry.unwrap().path()).collect();
        paths.sort();
        paths
    }

    #[test]
    fn file_names() {
        assert_eq!(file_name("nand2_1 A->Y rise/0.05"), "nand2_1_A-_Y_rise_0.05");
        assert_eq!(file_name("../x"), "_.._x");
        assert_eq!(file_name(""), "_");
    }

    #[test]
    fn a_long_name_is_cut_and_keeps_a_digest_of_the_whole() {
        let limit = "x".repeat(STEM_PREFIX);
        assert_eq!(file_name(&limit), limit);
        let past = "x".repeat(STEM_PREFIX + 1);
        let stem = file_name(&past);
        assert!(stem.starts_with(&format!("{limit}-")) && stem.len() == STEM_PREFIX + 17, "{stem}");

        // names that differ only past the cut, or only in a character the stem replaces
        let lengths: Vec<String> = (0..60).map(|step| format!("{:.4}", 0.15 + step as f64 * 7e-4)).collect();
        let name = format!("devices_r_nfet_01v8_w0.65_l{}", lengths.join("_"));
        assert!(name.len() > 255);
        let stems = [&name, &format!("{name}1"), &format!("{name}/"), &format!("{name}_")].map(|name| file_name(name));
        for (place, stem) in stems.iter().enumerate() {
            assert!(format!("{stem}-retry.log").len() <= 255, "{stem}");
            assert!(stem.starts_with("devices_r_nfet_01v8_w0.65_l0.1500_"), "{stem}");
            assert!(stems[place + 1..].iter().all(|other| other != stem), "{stems:?}");
        }
    }

    #[test]
    fn a_job_of_a_long_name_runs() {
        let build = tempfile::tempdir().unwrap();
        let runner = Runner::new(build.path(), 1).unwrap();
        let name = format!("rc {}", "x".repeat(397));
        let results = runner.run(&[rc_job(&name, "1k")], "long", &Tally::default()).unwrap();
        assert!(results[0]["d1"] > 0.0);
        assert!(build.path().join("runs/w0").join(format!("{}.log", file_name(&name))).exists());
    }

    #[test]
    fn the_log_carries_the_key_of_its_deck() {
        let build = tempfile::tempdir().unwrap();
        let runner = Runner::new(build.path(), 1).unwrap();
        let job = rc_job("rc", "1k");
        let results = runner.run(std::slice::from_ref(&job), "key", &Tally::default()).unwrap();

        // the key is taken over the deck as given, without its key line
        let folder = build.path().join("runs/w0");
        let key = runner.cache.key(&job.deck, &folder).unwrap();
        let log = fs::read_to_string(folder.join("rc.log")).unwrap();
        assert!(log.lines().any(|line| line.trim() == format!("vubias-key {key}")), "{log}");
        let deck = fs::read_to_string(folder.join("rc.sp")).unwrap();
        assert_eq!(deck, job.deck.replace("echo vubias-done", &format!("echo vubias-key {key}\necho vubias-done")));
        assert_eq!(runner.cache.load(&key, &job.measures).unwrap(), Some(results[0].clone()));
        assert_eq!(entries(build.path()).len(), 1);
    }

    #[test]
    fn a_log_of_another_key_fails_and_is_not_cached() {
        let deck =
            rc_deck("rc delay", "1k", "1p").replace("echo vubias-done", "echo vubias-key 0123\necho vubias-done");
        fails_with(&deck, "log holds 2 vubias-key lines (0123, ");
    }

    #[test]
    fn a_deck_without_its_done_line_fails() {
        let deck = rc_deck("rc delay", "1k", "1p").replace("echo vubias-done\n", "");
        fails_with(&deck, "the deck has no `echo vubias-done` line");
    }

    #[test]
    fn missing_ngspice() {
        let message = format!("{:#}", version("nokit-ngspice").unwrap_err());
        assert_eq!(message, "nokit-ngspice was not found on PATH");
    }

    #[test]
    fn version_line() {
        assert!(version(PROGRAM).unwrap().contains("ngspice-"));
    }

    #[test]
    fn workers_own_run_folders() {
        let build = tempfile::tempdir().unwrap();
        let _runner = Runner::new(build.path(), 2).unwrap();
        for worker in ["w0", "w1"] {
            let init = fs::read_to_string(build.path().join("runs").join(worker).join(".spiceinit")).unwrap();
            assert_eq!(init, "set num_threads=1\n");
        }
        assert!(Runner::new(build.path(), 0).is_err());
    }

    #[test]
    fn results_in_input_order() {
        let build = tempfile::tempdir().unwrap();
        let runner = Runner::new(build.path(), 2).unwrap();

        // the first job is the slowest, so it finishes last
        let mut slow = rc_job("slow", "1k");
        slow.deck = slow.deck.replace("tran 1p 3n 0 1p", "tran 100f 3n 0 100f");
        let jobs = [slow, rc_job("fast a", "2k"), rc_job("fast b", "4k")];
        let results = runner.run(&jobs, "order", &Tally::default()).unwrap();

        let delays: Vec<f64> = results.iter().map(|measures| measures["d1"]).collect();
        assert_eq!(delays.len(), 3);
        assert!(delays[0] < delays[1] && delays[1] < delays[2], "{delays:?}");
        // 50 % to 50 % delay of an RC driven by the 10 ps ramp
        for (delay, resistance) in delays.iter().zip([1e3, 2e3, 4e3]) {
            let (tau, ramp): (f64, f64) = (resistance * 10e-15, 10e-12);
            let expected = tau * (2.0 * tau / ramp * ((ramp / tau).exp() - 1.0)).ln() - ramp / 2.0;
            assert!((delay / expected - 1.0).abs() < 0.01, "{delay} against {expected}");
        }
        assert_eq!(entries(build.path()).len(), 3);

        let slow_log = ["w0", "w1"].map(|worker| build.path().join("runs").join(worker).join("slow.log"));
        let worker = slow_log.iter().position(|log| log.exists()).unwrap();
        let other = build.path().join("runs").join(["w1", "w0"][worker]);
        assert!(other.join("fast_a.log").exists() || other.join("fast_b.log").exists());
    }

    #[test]
    fn a_deck_given_twice_runs_once() {
        let build = tempfile::tempdir().unwrap();
        let runner = Runner::new(build.path(), 2).unwrap();
        let mut again = rc_job("rc again", "1k");
        again.copies = 2;
        let jobs = [rc_job("rc", "1k"), rc_job("other", "2k"), again];
        let tally = Tally::default();
        let results = runner.run(&jobs, "twice", &tally).unwrap();

        assert_eq!(results.len(), 3);
        assert_eq!(results[0], results[2]);
        assert_ne!(results[0], results[1]);
        let logs = |name: &str| {
            ["w0", "w1"].iter().filter(|worker| build.path().join("runs").join(worker).join(name).exists()).count()
        };
        assert_eq!((logs("rc.log"), logs("rc_again.log"), logs("other.log")), (1, 0, 1));
        let cost = tally.cost();
        assert_eq!((cost.decks, cost.copies, cost.cache_hits), (2, 2, 0));
    }

    #[test]
    fn cache_hit_skips_ngspice() {
        let build = tempfile::tempdir().unwrap();
        let runner = Runner::new(build.path(), 1).unwrap();
        let mut jobs = [rc_job("rc", "1k")];
        jobs[0].copies = 3;
        let (simulated, served) = (Tally::default(), Tally::default());
        let first = runner.run(&jobs, "first", &simulated).unwrap();

        let log = build.path().join("runs/w0/rc.log");
        fs::remove_file(&log).unwrap();
        let second = runner.run(&jobs, "second", &served).unwrap();
        assert_eq!(first, second);
        assert!(!log.exists());

        let (simulated, served) = (simulated.cost(), served.cost());
        assert_eq!((simulated.decks, simulated.copies, simulated.cache_hits), (1, 3, 0));
        assert!(simulated.core_seconds > 0.0);
        assert_eq!(served, Cost { decks: 1, copies: 3, cache_hits: 1, core_seconds: 0.0 });
    }

    #[test]
    fn corrupt_entry_is_simulated_again() {
        let build = tempfile::tempdir().unwrap();
        let runner = Runner::new(build.path(), 1).unwrap();
        let jobs = [rc_job("rc", "1k")];
        let first = runner.run(&jobs, "first", &Tally::default()).unwrap();

        let entry = entries(build.path()).pop().unwrap();
        fs::write(&entry, "{\"measures\": {\"d1\": 2.6").unwrap();
        let log = build.path().join("runs/w0/rc.log");
        fs::remove_file(&log).unwrap();

        let second = runner.run(&jobs, "second", &Tally::default()).unwrap();
        assert_eq!(first, second);
        assert!(log.exists());
        let text = fs::read_to_string(&entry).unwrap();
        assert!(serde_json::from_str::<serde_json::Value>(&text).is_ok(), "{text}");
    }

    #[test]
    fn leftover_temporary_is_simulated_again() {
        let build = tempfile::tempdir().unwrap();
        let runner = Runner::new(build.path(), 1).unwrap();
        let jobs = [rc_job("rc", "1k")];
        let folder = build.path().join("runs/w0");

        // a run killed between writing and renaming, with a wrong value to show it is not read
        let key = runner.cache.key(&jobs[0].deck, &folder).unwrap();
        let wrong = Measures::from([("d1".to_string(), 1.0)]);
        let temporary = runner.cache.write_temporary(&key, &wrong).unwrap();

        let results = runner.run(&jobs, "rc", &Tally::default()).unwrap();
        assert!(results[0]["d1"] < 1e-9);
        assert!(folder.join("rc.log").exists());
        assert!(temporary.exists());
        assert_eq!(runner.cache.load(&key, &jobs[0].measures).unwrap(), Some(results[0].clone()));
    }

    #[test]
    fn retry_deck_is_used_once() {
        let build = tempfile::tempdir().unwrap();
        let runner = Runner::new(build.path(), 1).unwrap();
        let mut job = rc_job("rc", "1k");
        job.deck = job.deck.replace("rise=1 targ", "rise=2 targ");

        let results = runner.run(&[job.clone()], "retry", &Tally::default()).unwrap();
        assert!(results[0]["d1"] > 0.0);
        let folder = build.path().join("runs/w0");
        assert!(folder.join("rc.log").exists() && folder.join("rc-retry.log").exists());

        // the entry is filed under the first deck
        let key = runner.cache.key(&job.deck, &folder).unwrap();
        assert_eq!(runner.cache.load(&key, &job.measures).unwrap(), Some(results[0].clone()));
    }

    #[test]
    fn deck_failing_twice_stops_the_run() {
        let build = tempfile::tempdir().unwrap();
        let runner = Runner::new(build.path(), 2).unwrap();
        let mut bad = rc_job("bad one", "1k");
        bad.deck = bad.deck.replace("rise=1 targ", "rise=2 targ");
        bad.retry = bad.retry.replace("rise=1 targ", "rise=2 targ");

        let error = runner.run(&[rc_job("good", "1k"), bad], "failing", &Tally::default()).unwrap_err();
        let message = format!("{error:#}");
        let path = build.path().join("runs").join(if message.contains("w0") { "w0" } else { "w1" });
        let retry = path.join("bad_one-retry.sp");
        assert!(message.contains(&format!("deck {} failed", retry.display())), "{message}");
        assert!(message.contains("measure d1 failed: trig(TRIG) : out of interval"), "{message}");
        assert!(retry.exists());
        assert!(entries(build.path()).len() <= 1);
    }

    fn fails_with(deck: &str, expected: &str) {
        let build = tempfile::tempdir().unwrap();
        let runner = Runner::new(build.path(), 1).unwrap();
        let job = Job {
            name: "deck".to_string(),
            deck: deck.to_string(),
            retry: deck.to_string(),
            measures: vec!["d1".to_string()],
            copies: 1,
            gmin: 1e-18,
        };
        let message = format!("{:#}", runner.run(&[job], "convergence", &Tally::default()).unwrap_err());
        assert!(message.contains(expected), "{message}");
        assert!(entries(build.path()).is_empty());
    }

    #[test]
    fn floating_node_fails() {
        // d1 is measured, but node y floats
        let deck = "floating node\n\
                    v1 in 0 1\n\
                    r1 in out 1k\n\
                    c1 out x 10f\n\
                    c2 x y 10f\n\
                    .control\n\
                    tran 1p 1n\n\
                    meas tran d1 find v(out) at=0.5n\n\
                    echo vubias-done\n\
                    .endc\n\
                    .end\n";
        fails_with(deck, "singular matrix (\"Warning: singular matrix:  check node y\")");
    }

    #[test]
    fn chattering_source_fails() {
        // d1 is measured before the comparator starts to chatter
        let deck = "chattering comparator\n\
                    ven en 0 pwl(0 0 1n 0 1.1n 1)\n\
                    b1 x 0 v = (v(out) > 0.5 && v(en) > 0.5) ? 0 : 1\n\
                    r1 x out 1k\n\
                    c1 out 0 1f\n\
                    .control\n\
                    tran 1p 3n\n\
                    meas tran d1 find v(out) at=0.5n\n\
                    echo vubias-done\n\
                    .endc\n\
                    .end\n";
        fails_with(deck, "time step too small (\"doAnalyses: TRAN:  Timestep too small;");
    }

    #[test]
    fn a_clean_log_with_a_non_zero_exit_fails() {
        let deck = "exit status\n\
                    v1 in 0 1\n\
                    r1 in 0 1k\n\
                    .control\n\
                    op\n\
                    let d1 = v(in)\n\
                    print d1\n\
                    echo vubias-done\n\
                    quit 3\n\
                    .endc\n\
                    .end\n";
        fails_with(deck, "ngspice exited with status 3");
    }

    /// an operating point deck with one option line and its gmin read back
    fn option_deck(option: &str) -> String {
        format!(
            "option read back\n\
             .option {option}\n\
             v1 in 0 1\n\
             r1 in 0 1k\n\
             .control\n\
             op\n\
             echo \"d1 = $gmin\"\n\
             echo \"vubias_gmin = $gmin\"\n\
             echo vubias-done\n\
             .endc\n\
             .end\n"
        )
    }

    #[test]
    fn an_option_ngspice_refuses_fails_the_deck() {
        // ngspice goes on at its default gmin after this line, with exit status 0
        fails_with(&option_deck("gmin=NaN"), "ngspice error (\"Error: bad type given for option gmin --\")");
    }

    #[test]
    fn a_misspelt_option_fails_the_deck() {
        fails_with(&option_deck("gmn=1e-18"), "ngspice error (\"Error: gmin: no such variable.\")");
        let build = tempfile::tempdir().unwrap();
        let runner = Runner::new(build.path(), 1).unwrap();
        let deck = option_deck("gmin=1e-18");
        let job = Job {
            name: "deck".into(),
            deck: deck.clone(),
            retry: deck,
            measures: vec!["d1".into()],
            copies: 1,
            gmin: 1e-18,
        };
        assert_eq!(runner.run(&[job], "option", &Tally::default()).unwrap()[0]["d1"], 1e-18);
    }

    #[test]
    fn a_deck_at_another_gmin_than_its_job_fails_and_is_not_cached() {
        fails_with(&option_deck("gmin=1e-15"), "ngspice ran at gmin 1e-15 where 1e-18 was set");
        fails_with(&option_deck("reltol=1e-3"), "ngspice error (\"Error: gmin: no such variable.\")");
        let build = tempfile::tempdir().unwrap();
        let runner = Runner::new(build.path(), 1).unwrap();
        let mut job = rc_job("rc", "1k");
        job.gmin = 1e-16;
        assert!(runner.run(&[job.clone()], "gmin", &Tally::default()).is_err());
        job.gmin = 1e-18;
        runner.run(&[job], "gmin", &Tally::default()).unwrap();
        assert_eq!(entries(build.path()).len(), 1);
    }

    #[test]
    fn missing_include_stops_the_run() {
        let build = tempfile::tempdir().unwrap();
        let runner = Runner::new(build.path(), 1).unwrap();
        let mut job = rc_job("rc", "1k");
        job.deck = job.deck.replace("v1 in", ".include nokit.spice\nv1 in");
        let message = format!("{:#}", runner.run(&[job], "include", &Tally::default()).unwrap_err());
        assert!(message.contains("included file nokit.spice does not exist"), "{message}");
    }
}
