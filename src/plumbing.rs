use std::collections::BTreeMap;
use std::fs::{File, OpenOptions};
use std::io::{ErrorKind, Read, Write};
use std::os::fd::AsRawFd;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicU64, Ordering};

use anyhow::{bail, Context, Result};
use serde::de::DeserializeOwned;
use serde::{Deserialize, Serialize};

use crate::config::Config;
use crate::spice::include::{digest, Walker};

/// the specification's locked part, copied from the lock
pub const LIMITS_FILE: &str = "signoff/vubias.limits.toml";

/// the open items of the sign-off, a key and its reason a row
pub const PENDING_FILE: &str = "signoff/pending";

/// the file in build/ whose lock a vubias process holds, with its process id and command line
const LOCK_FILE: &str = "vubias.lock";

/// the figures of the specification's [limits] that the stages use
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Limits {
    pub reference_extracted_pct: f64,
    pub arc_error_pct: f64,
    pub arc_error_ps: f64,
}

impl Limits {
    pub fn read(path: &Path) -> Result<Limits> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        Limits::parse(&text).with_context(|| format!("reading {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Limits> {
        let file: toml::Value = toml::from_str(text).context("not a TOML file")?;
        let limits = file.get("limits").context("no [limits] table")?;
        let figure = |name: &str| -> Result<f64> {
            let value = limits.get(name).with_context(|| format!("no [limits] {name}"))?;
            let number = value
                .as_float()
                .or_else(|| value.as_integer().map(|number| number as f64))
                .with_context(|| format!("[limits] {name} is not a number"))?;
            if !(number.is_finite() && number > 0.0) {
                bail!("[limits] {name} = {number} is not a positive number");
            }
            Ok(number)
        };
        Ok(Limits {
            reference_extracted_pct: figure("reference_extracted_pct")?,
            arc_error_pct: figure("arc_error_pct")?,
            arc_error_ps: figure("arc_error_ps")?,
        })
    }

    fn value(&self, name: &str) -> Result<f64> {
        Ok(match name {
            "reference_extracted_pct" => self.reference_extracted_pct,
            "arc_error_pct" => self.arc_error_pct,
            "arc_error_ps" => self.arc_error_ps,
            other => bail!("{other} is not a limit that vubias reads"),
        })
    }
}

/// the lock on build/, released when dropped or when the process ends
pub struct BuildLock {
    _file: File,
}

/// one thing a stage result is made from
#[derive(Clone, Debug, PartialEq)]
pub enum Input {
    /// a file, by its SHA-256
    File(PathBuf),
    /// a section of the configuration, by its values
    Config(&'static str),
    /// a figure of the specification's limits
    Limit(&'static str),
    /// the PDK_ROOT environment variable
    PdkRoot,
    /// the version line of the ngspice on PATH
    Ngspice,
    /// every file that deck lines such as `.lib FILE SECTION` reach, nested includes too, by one digest
    Models(Vec<String>),
}

/// the inputs of a result, name to digest or value
#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Inputs(pub BTreeMap<String, String>);

/// a stage result as written under build/, with what it was made from
#[derive(Serialize, Deserialize)]
struct Stamped<T> {
    inputs: Inputs,
    result: T,
}

/// the project folder, the configuration and the limits of one command
pub struct Project {
    pub root: PathBuf,
    pub config: Config,
    pub limits: Limits,
    pdk_root: Option<PathBuf>,
}

impl Project {
    /// `root` holds build/, tests/cases/, reports/ and the limits file; `pdk_root` is $PDK_ROOT
    pub fn new(root: &Path, config: Config, pdk_root: Option<PathBuf>) -> Result<Project> {
        let limits = Limits::read(&root.join(LIMITS_FILE))?;
        Ok(Project { root: root.to_path_buf(), config, limits, pdk_root })
    }

    /// the project in the working folder, with PDK_ROOT from the environment
    pub fn here(config: Config) -> Result<Project> {
        Project::new(Path::new(""), config, std::env::var_os("PDK_ROOT").map(PathBuf::from))
    }

    // paths

    pub fn build(&self) -> PathBuf {
        self.root.join("build")
    }

    pub fn kit_path(&self) -> PathBuf {
        self.build().join("kit.json")
    }

    /// the committed netlist of a cell
    pub fn netlist_path(&self, cell: &str) -> PathBuf {
        self.root.join("tests/cases").join(format!("{cell}.spice"))
    }

    pub fn logic_path(&self, cell: &str) -> PathBuf {
        self.build().join("logic").join(format!("{cell}.json"))
    }

    pub fn base_path(&self, cell: &str) -> PathBuf {
        self.build().join("base").join(format!("{cell}.json"))
    }

    pub fn forms_path(&self, cell: &str) -> PathBuf {
        self.build().join("forms").join(format!("{cell}.json"))
    }

    pub fn devices_path(&self) -> PathBuf {
        self.build().join("devices.json")
    }

    pub fn surrogate_path(&self, cell: &str) -> PathBuf {
        self.build().join("surrogate").join(format!("{cell}.json"))
    }

    pub fn verify_path(&self, cell: &str) -> PathBuf {
        self.build().join("verify").join(format!("{cell}.json"))
    }

    pub fn pending_path(&self) -> PathBuf {
        self.root.join(PENDING_FILE)
    }

    pub fn library_path(&self, library: &str) -> PathBuf {
        self.build().join("lib").join(&self.config.kit.corner).join(format!("{library}.lib"))
    }

    pub fn liberty_path(&self) -> PathBuf {
        self.build().join("liberty.json")
    }

    pub fn netlists_dir(&self) -> PathBuf {
        self.build().join("netlists")
    }

    pub fn report_dir(&self, run: &str) -> PathBuf {
        self.root.join("reports").join(run)
    }

    /// a path as the messages and input names give it, relative to the project folder
    pub fn shown(&self, path: &Path) -> String {
        path.strip_prefix(&self.root).unwrap_or(path).display().to_string()
    }

    /// the kit's root folder, which must hold the configured kit
    pub fn pdk_root(&self) -> Result<PathBuf> {
        let root = self.pdk_root.clone().context("PDK_ROOT is not set")?;
        if !root.join(&self.config.kit.pdk).is_dir() {
            bail!("process kit {} not found under {}", self.config.kit.pdk, root.display());
        }
        Ok(root)
    }

    /// PDK_ROOT as set, whether or not it holds the kit
    pub fn pdk_root_setting(&self) -> PathBuf {
        self.pdk_root.clone().unwrap_or_default()
    }

    pub fn check_cell(&self, cell: &str) -> Result<()> {
        if !self.config.cells.iter().any(|name| name == cell) {
            bail!("{cell} is not a cell of configuration {}", self.config.name);
        }
        Ok(())
    }

    /// Takes build/ for this process until it ends, or names the vubias process that holds it. The kernel
    /// releases the lock when the process ends by any means, so a lock file left by a killed process does not
    /// block. The file is never removed, because a process could then lock a new file while another still
    /// holds the removed one.
    pub fn lock(&self) -> Result<BuildLock> {
        let build = self.build();
        std::fs::create_dir_all(&build).with_context(|| format!("creating {}", self.shown(&build)))?;
        let path = build.join(LOCK_FILE);
        let shown = self.shown(&path);
        let mut file = OpenOptions::new()
            .read(true)
            .write(true)
            .create(true)
            .truncate(false)
            .open(&path)
            .with_context(|| format!("opening {shown}"))?;

        // SAFETY: flock only reads the descriptor, which the file keeps open
        if unsafe { libc::flock(file.as_raw_fd(), libc::LOCK_EX | libc::LOCK_NB) } != 0 {
            let error = std::io::Error::last_os_error();
            if error.kind() != ErrorKind::WouldBlock {
                return Err(error).with_context(|| format!("locking {shown}"));
            }
            let mut holder = String::new();
            let _ = file.read_to_string(&mut holder);
            let holder = match holder.trim().split_once(' ') {
                Some((pid, command)) => format!("vubias process {pid} ({command})"),
                None => "another vubias process".to_string(),
            };
            bail!("{}/ is in use by {holder}; one process runs per build folder", self.shown(&build));
        }

        let mut arguments = std::env::args_os().map(|argument| argument.to_string_lossy().to_string());
        let program = arguments.next().unwrap_or_default();
        let program =
            Path::new(&program).file_name().map_or(program.clone(), |name| name.to_string_lossy().to_string());
        let command: Vec<String> = std::iter::once(program).chain(arguments).collect();
        file.set_len(0).with_context(|| format!("writing {shown}"))?;
        writeln!(file, "{} {}", std::process::id(), command.join(" ")).with_context(|| format!("writing {shown}"))?;
        Ok(BuildLock { _file: file })
    }

    /// the commit, -dirty where tracked files differ from it, and the configuration name
    pub fn run_name(&self) -> String {
        let git = |arguments: &[&str]| {
            let mut command = Command::new("git");
            if !self.root.as_os_str().is_empty() {
                command.current_dir(&self.root);
            }
            command.args(arguments).output().ok().filter(|output| output.status.success())
        };
        let commit = git(&["rev-parse", "--short=10", "HEAD"])
            .map(|output| String::from_utf8_lossy(&output.stdout).trim().to_string())
            .unwrap_or_else(|| "nocommit".to_string());
        let state = match git(&["status", "--porcelain", "--untracked-files=no"]) {
            Some(output) if output.stdout.is_empty() => "",
            Some(_) => "-dirty",
            None => "-unknown",
        };
        format!("{commit}{state}-{}", self.config.name)
    }

    // input digests

    fn section(&self, name: &str) -> Result<serde_json::Value> {
        let config = serde_json::to_value(&self.config)?;
        config.get(name).cloned().with_context(|| format!("the configuration has no section {name}"))
    }

    /// the name under which a result records an input
    fn name(&self, input: &Input) -> String {
        match input {
            Input::File(path) => self.shown(path),
            Input::Config(section) => format!("configuration {section}"),
            Input::Limit(name) => format!("limit {name}"),
            Input::PdkRoot => "PDK_ROOT".to_string(),
            Input::Ngspice => "ngspice".to_string(),
            Input::Models(_) => "model files".to_string(),
        }
    }

    /// the name of an input and its value now
    pub fn current(&self, input: &Input) -> Result<(String, String)> {
        let value = match input {
            Input::File(path) => digest(&std::fs::read(path).with_context(|| format!("reading {}", self.shown(path)))?),
            Input::Config(section) => self.section(section)?.to_string(),
            Input::Limit(name) => self.limits.value(name)?.to_string(),
            Input::PdkRoot => self.pdk_root.as_ref().map_or("(not set)".to_string(), |root| root.display().to_string()),
            Input::Ngspice => crate::spice::runner::version("ngspice")?,
            Input::Models(lines) => {
                let deck = format!("model files\n{}\n", lines.join("\n"));
                let files = Walker::default().files(&deck, &self.root)?;
                let listing: String =
                    files.iter().map(|(path, digest)| format!("{} {digest}\n", path.display())).collect();
                digest(listing.as_bytes())
            }
        };
        Ok((self.name(input), value))
    }

    pub fn stamp(&self, inputs: &[Input]) -> Result<Inputs> {
        let mut stamp = BTreeMap::new();
        for input in inputs {
            let (name, value) = self.current(input)?;
            stamp.insert(name, value);
        }
        Ok(Inputs(stamp))
    }

    /// writes a stage result with the inputs it was made from
    pub fn write_result<T: Serialize>(&self, path: &Path, inputs: Inputs, result: &T) -> Result<()> {
        let text = serde_json::to_string_pretty(&Stamped { inputs, result })
            .with_context(|| format!("serialising {}", self.shown(path)))?;
        write_atomic(path, text.as_bytes()).with_context(|| format!("writing {}", self.shown(path)))
    }

    pub fn write_text(&self, path: &Path, text: &str) -> Result<()> {
        write_atomic(path, text.as_bytes()).with_context(|| format!("writing {}", self.shown(path)))
    }

    /// reads a stage result and stops unless every input it was made from is as it is now;
    /// `rerun` is the command that makes the result afresh
    pub fn read_result<T: DeserializeOwned>(&self, path: &Path, inputs: &[Input], rerun: &str) -> Result<T> {
        let shown = self.shown(path);
        let text = match std::fs::read_to_string(path) {
            Ok(text) => text,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => bail!("{shown} is missing; run `{rerun}`"),
            Err(error) => return Err(error).with_context(|| format!("reading {shown}")),
        };
        let stamped: Stamped<T> = serde_json::from_str(&text)
            .with_context(|| format!("{shown} cannot be read as a result of this vubias; run `{rerun}`"))?;
        for input in inputs {
            let (name, now) = self.current(input).with_context(|| {
                format!("{shown} was made from {}, which cannot be read now; run `{rerun}`", self.name(input))
            })?;
            match stamped.inputs.0.get(&name) {
                Some(then) if *then == now => {}
                Some(then) => bail!("{shown} was made {}; run `{rerun}`", difference(input, &name, then, &now)),
                None => bail!("{shown} does not record its input {name}; run `{rerun}`"),
            }
        }
        if stamped.inputs.0.len() != inputs.len() {
            let names: Vec<&String> = stamped.inputs.0.keys().collect();
            bail!("{shown} records other inputs ({names:?}) than this stage reads; run `{rerun}`");
        }
        Ok(stamped.result)
    }
}

/// the one entry of a stage result that `matches` picks; `what` names the entry for the message
pub fn exactly_one<T>(items: &[T], matches: impl Fn(&T) -> bool, what: impl Fn() -> String) -> Result<&T> {
    let found: Vec<&T> = items.iter().filter(|item| matches(item)).collect();
    match found[..] {
        [one] => Ok(one),
        [] => bail!("{} is missing", what()),
        _ => bail!("{} is given {} times", what(), found.len()),
    }
}

/// rows of signoff/pending as key and reason; blank lines and lines that start with # are skipped, and a
/// row without a reason or a key given twice is refused
pub fn pending_rows(text: &str) -> Result<Vec<(String, String)>> {
    let mut rows: Vec<(String, String)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let reason = reason.trim();
        if reason.is_empty() {
            bail!("line {} holds the key {key} without a reason", index + 1);
        }
        if rows.iter().any(|(known, _)| known == key) {
            bail!("line {} gives the key {key} a second time", index + 1);
        }
        rows.push((key.to_string(), reason.to_string()));
    }
    Ok(rows)
}

/// the rows of a pending file; a missing file is an error, never an empty list
pub fn read_pending(path: &Path) -> Result<Vec<(String, String)>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    pending_rows(&text).with_context(|| format!("reading {}", path.display()))
}

/// how a recorded input differs from the present one, for a message
fn difference(input: &Input, name: &str, then: &str, now: &str) -> String {
    match input {
        Input::File(_) => format!("from another {name}"),
        Input::Models(_) => "from other model files".to_string(),
        Input::Config(section) => {
            let parse =
                |text: &str| serde_json::from_str::<BTreeMap<String, serde_json::Value>>(text).unwrap_or_default();
            let (old, new) = (parse(then), parse(now));
            let mut keys: Vec<&String> = old.keys().chain(new.keys()).collect();
            keys.sort();
            keys.dedup();
            let changes: Vec<String> = keys
                .into_iter()
                .filter(|key| old.get(*key) != new.get(*key))
                .map(|key| {
                    let show = |value: Option<&serde_json::Value>| {
                        value.map_or("nothing".to_string(), |value| value.to_string())
                    };
                    format!(
                        "{section}.{key} = {} where the configuration now gives {}",
                        show(old.get(key)),
                        show(new.get(key))
                    )
                })
                .collect();
            if changes.is_empty() {
                format!("for another {name} ({then})")
            } else {
                format!("for {}", changes.join(", "))
            }
        }
        _ => format!("with {name} {then}, which is now {now}"),
    }
}

static TEMPORARY: AtomicU64 = AtomicU64::new(0);

/// writes beside the target under a temporary name and renames it over the target, so a reader sees
/// the old file or the new one, never a part
pub fn write_atomic(path: &Path, bytes: &[u8]) -> Result<()> {
    let folder = path.parent().filter(|folder| !folder.as_os_str().is_empty()).unwrap_or(Path::new("."));
    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    let name = path.file_name().with_context(|| format!("{} names no file", path.display()))?;
    let count = TEMPORARY.fetch_add(1, Ordering::Relaxed);
    let temporary = folder.join(format!(".{}.{}.{count}.tmp", name.to_string_lossy(), std::process::id()));
    if let Err(error) = std::fs::write(&temporary, bytes) {
        let _ = std::fs::remove_file(&temporary);
        return Err(error).with_context(|| format!("writing {}", temporary.display()));
    }
    if let Err(error) = std::fs::rename(&temporary, path) {
        let _ = std::fs::remove_file(&temporary);
        return Err(error).with_context(|| format!("renaming {} to {}", temporary.display(), path.display()));
    }
    Ok(())
}

#[cfg(test)]
pub mod testing {
    use super::*;

    /// a project folder of its own under a temporary folder, with the limits file and the committed netlists
    /// of `cells`, and the configuration of config/ci.toml cut down to them
    pub fn project(cells: &[&str]) -> (tempfile::TempDir, Project) {
        let folder = tempfile::tempdir().unwrap();
        let root = folder.path();
        std::fs::create_dir_all(root.join("signoff")).unwrap();
        std::fs::copy(LIMITS_FILE, root.join(LIMITS_FILE)).unwrap();
        std::fs::create_dir_all(root.join("tests/cases")).unwrap();
        for cell in cells {
            let name = format!("tests/cases/{cell}.spice");
            std::fs::copy(&name, root.join(&name)).unwrap();
        }
        let mut config = Config::read(Some(Path::new("config/ci.toml"))).unwrap();
        config.cells = cells.iter().map(|cell| cell.to_string()).collect();
        let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
        let project = Project::new(root, config, pdk_root).unwrap();
        (folder, project)
    }
}

#[cfg(test)]
mod tests {
    use super::testing::project;
    use super::*;

    #[derive(Debug, PartialEq, Serialize, Deserialize)]
    struct Sample {
        value: f64,
    }

    #[test]
    fn the_limits_are_read_and_a_garbled_file_fails() {
        let limits = Limits::read(Path::new(LIMITS_FILE)).unwrap();
        assert_eq!((limits.reference_extracted_pct, limits.arc_error_pct, limits.arc_error_ps), (10.0, 5.0, 2.0));
        assert!(format!("{:#}", Limits::parse("[limits]\narc_error_pct = 5\narc_error_ps = 2\n").unwrap_err())
            .contains("reference_extracted_pct"));
        assert!(Limits::parse("[limits\n").is_err());
        assert!(Limits::parse("[limits]\nreference_extracted_pct = \"ten\"\narc_error_pct = 5\narc_error_ps = 2\n")
            .is_err());
        assert!(Limits::parse("[limits]\nreference_extracted_pct = -1\narc_error_pct = 5\narc_error_ps = 2\n").is_err());
        let missing = format!("{:#}", Limits::read(Path::new("/nonexistent/limits.toml")).unwrap_err());
        assert!(missing.contains("/nonexistent/limits.toml"), "{missing}");
    }

    #[test]
    fn pending_rows_are_read_past_comments_and_a_garbled_or_missing_file_fails() {
        let text = "# validation gates\nvalidation:leakage:sky130_fd_sc_hd__a21oi_1  worst +11.30% in v01 state A1&A2&!B1\n\n  # indented comment\nplan:stage:paths  not built\n";
        let rows = pending_rows(text).unwrap();
        assert_eq!(
            rows,
            [
                (
                    "validation:leakage:sky130_fd_sc_hd__a21oi_1".to_string(),
                    "worst +11.30% in v01 state A1&A2&!B1".to_string()
                ),
                ("plan:stage:paths".to_string(), "not built".to_string()),
            ]
        );
        assert!(pending_rows("").unwrap().is_empty());

        let bare = format!("{:#}", pending_rows("# rows\nplan:stage:paths\n").unwrap_err());
        assert_eq!(bare, "line 2 holds the key plan:stage:paths without a reason");
        let twice = format!("{:#}", pending_rows("plan:a  one\nplan:a  two\n").unwrap_err());
        assert_eq!(twice, "line 2 gives the key plan:a a second time");

        let missing = format!("{:#}", read_pending(Path::new("/nonexistent/signoff/pending")).unwrap_err());
        assert!(missing.starts_with("reading /nonexistent/signoff/pending"), "{missing}");
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("pending");
        std::fs::write(&path, "plan:a\n").unwrap();
        let garbled = format!("{:#}", read_pending(&path).unwrap_err());
        assert!(garbled.contains(&path.display().to_string()) && garbled.contains("without a reason"), "{garbled}");
        assert!(!read_pending(Path::new(PENDING_FILE)).unwrap().is_empty());
    }

    #[test]
    fn an_entry_found_once_is_picked_and_a_missing_or_repeated_one_is_named() {
        let items = [3, 1, 3];
        assert_eq!(exactly_one(&items, |&item| item == 1, || "entry 1".to_string()).unwrap(), &1);
        let repeated = exactly_one(&items, |&item| item == 3, || "entry 3".to_string()).unwrap_err();
        assert_eq!(repeated.to_string(), "entry 3 is given 2 times");
        let missing = exactly_one(&items, |&item| item == 2, || "entry 2".to_string()).unwrap_err();
        assert_eq!(missing.to_string(), "entry 2 is missing");
        assert!(exactly_one(&[] as &[u8], |_| true, || "entry".to_string()).is_err());
    }

    #[test]
    fn an_unchanged_result_is_read_back() {
        let (_folder, project) = project(&["sky130_fd_sc_hd__nand2_1"]);
        let netlist = project.netlist_path("sky130_fd_sc_hd__nand2_1");
        let inputs = [Input::File(netlist), Input::Config("base"), Input::Limit("arc_error_pct")];
        let path = project.build().join("sample.json");
        project.write_result(&path, project.stamp(&inputs).unwrap(), &Sample { value: 1.5 }).unwrap();
        let read: Sample = project.read_result(&path, &inputs, "vubias sample").unwrap();
        assert_eq!(read, Sample { value: 1.5 });
    }

    #[test]
    fn a_result_of_a_changed_file_or_section_is_refused() {
        let (_folder, mut project) = project(&["sky130_fd_sc_hd__nand2_1"]);
        let netlist = project.netlist_path("sky130_fd_sc_hd__nand2_1");
        let inputs = [Input::File(netlist.clone()), Input::Config("base")];
        let path = project.build().join("sample.json");
        project.write_result(&path, project.stamp(&inputs).unwrap(), &Sample { value: 1.5 }).unwrap();

        // a changed netlist
        let text = std::fs::read_to_string(&netlist).unwrap();
        std::fs::write(&netlist, text.replacen("w=0.65", "w=1.12", 1)).unwrap();
        let error = project.read_result::<Sample>(&path, &inputs, "vubias sample").unwrap_err().to_string();
        assert!(
            error.contains("made from another tests/cases/sky130_fd_sc_hd__nand2_1.spice; run `vubias sample`"),
            "{error}"
        );
        std::fs::write(&netlist, &text).unwrap();
        project.read_result::<Sample>(&path, &inputs, "vubias sample").unwrap();

        // a changed section
        project.config.base.refine_pct = 3.0;
        let error = project.read_result::<Sample>(&path, &inputs, "vubias sample").unwrap_err().to_string();
        assert!(error.contains("base.refine_pct = 2.0 where the configuration now gives 3.0"), "{error}");
    }

    #[test]
    fn a_missing_garbled_or_older_result_is_refused() {
        let (_folder, project) = project(&["sky130_fd_sc_hd__nand2_1"]);
        let inputs = [Input::Config("base")];
        let path = project.build().join("sample.json");
        let error = project.read_result::<Sample>(&path, &inputs, "vubias sample").unwrap_err().to_string();
        assert_eq!(error, "build/sample.json is missing; run `vubias sample`");

        project.write_text(&path, "{\"value\": 1.5}").unwrap();
        let error = project.read_result::<Sample>(&path, &inputs, "vubias sample").unwrap_err().to_string();
        assert!(error.contains("cannot be read") && error.contains("vubias sample"), "{error}");

        project.write_result(&path, Inputs::default(), &Sample { value: 1.5 }).unwrap();
        let error = project.read_result::<Sample>(&path, &inputs, "vubias sample").unwrap_err().to_string();
        assert!(error.contains("does not record its input configuration base"), "{error}");

        let more = [Input::Config("base"), Input::Config("kit")];
        project.write_result(&path, project.stamp(&more).unwrap(), &Sample { value: 1.5 }).unwrap();
        let error = project.read_result::<Sample>(&path, &inputs, "vubias sample").unwrap_err().to_string();
        assert!(error.contains("records other inputs"), "{error}");
    }

    #[test]
    fn a_failed_write_keeps_the_old_file() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("result.json");
        write_atomic(&path, b"old").unwrap();

        // a folder in place of the target refuses the rename, and the temporary file goes
        let blocked = folder.path().join("blocked");
        std::fs::create_dir_all(blocked.join("inside")).unwrap();
        assert!(write_atomic(&blocked, b"new").is_err());
        assert!(blocked.join("inside").is_dir());

        write_atomic(&path, b"new").unwrap();
        assert_eq!(std::fs::read(&path).unwrap(), b"new");
        let left: Vec<_> = std::fs::read_dir(folder.path())
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().to_string())
            .filter(|name| name.ends_with(".tmp"))
            .collect();
        assert!(left.is_empty(), "{left:?}");
    }

    #[test]
    fn a_value_that_cannot_be_written_leaves_the_result_in_place() {
        let (_folder, project) = project(&["sky130_fd_sc_hd__nand2_1"]);
        let path = project.build().join("sample.json");
        project.write_result(&path, Inputs::default(), &Sample { value: 1.5 }).unwrap();
        let before = std::fs::read(&path).unwrap();

        // JSON map keys must be strings
        let bad: BTreeMap<(u8, u8), f64> = BTreeMap::from([((1, 2), 1.0)]);
        assert!(project.write_result(&path, Inputs::default(), &bad).is_err());
        assert_eq!(std::fs::read(&path).unwrap(), before);
    }

    #[test]
    fn a_second_lock_on_build_is_refused_until_the_first_is_dropped() {
        let (_folder, project) = project(&["sky130_fd_sc_hd__nand2_1"]);
        let path = project.build().join(LOCK_FILE);

        // a line left by a process that was killed
        std::fs::create_dir_all(project.build()).unwrap();
        std::fs::write(&path, "4194305 vubias devices\n").unwrap();
        let first = project.lock().unwrap();
        let line = std::fs::read_to_string(&path).unwrap();
        assert!(line.starts_with(&format!("{} ", std::process::id())) && line.ends_with('\n'), "{line}");

        let message = project.lock().err().unwrap().to_string();
        let expected = format!("build/ is in use by vubias process {} (", std::process::id());
        assert!(message.starts_with(&expected), "{message}");
        assert!(message.ends_with("); one process runs per build folder"), "{message}");

        // a holder that has not yet written its line
        std::fs::write(&path, "").unwrap();
        let message = project.lock().err().unwrap().to_string();
        assert_eq!(message, "build/ is in use by another vubias process; one process runs per build folder");

        drop(first);
        project.lock().unwrap();
    }

    #[test]
    fn a_cell_outside_the_configuration_is_refused() {
        let (_folder, project) = project(&["sky130_fd_sc_hd__nand2_1"]);
        project.check_cell("sky130_fd_sc_hd__nand2_1").unwrap();
        let error = project.check_cell("sky130_fd_sc_hd__a21oi_1").unwrap_err().to_string();
        assert_eq!(error, "sky130_fd_sc_hd__a21oi_1 is not a cell of configuration ci");
    }
}
