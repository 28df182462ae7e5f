use std::fs;
use std::path::Path;
use std::process::{Child, Command, Stdio};
use std::thread::sleep;
use std::time::Duration;

const CELL: &str = "sky130_fd_sc_hd__nand2_1";

/// a stand-in for ngspice that answers the version query and otherwise records its process id and waits
fn fake_ngspice(folder: &Path, pids: &Path) {
    let script = format!(
        "#!/bin/sh\n\
         if [ \"$1\" = \"-v\" ]; then echo '** ngspice-45 : Circuit level simulation program'; exit 0; fi\n\
         echo $$ >> '{}'\n\
         exec sleep 600\n",
        pids.display()
    );
    let path = folder.join("ngspice");
    fs::write(&path, script).unwrap();
    Command::new("chmod").arg("+x").arg(&path).status().unwrap();
}

fn vubias(root: &Path, arguments: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_vubias"));
    command.current_dir(root).arg("--config").arg(root.join("config.toml")).args(arguments);
    command
}

/// a process that has ended, whether or not it has been reaped yet
fn ended(pid: &str) -> bool {
    match fs::read_to_string(format!("/proc/{pid}/stat")) {
        Ok(stat) => stat.rsplit(')').next().and_then(|rest| rest.split_whitespace().next()) == Some("Z"),
        Err(_) => true,
    }
}

/// a project of one cell in a folder of its own, with its kit reading and logic made
fn project() -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    let root = folder.path();
    let here = Path::new(env!("CARGO_MANIFEST_DIR"));

    // a project of one cell
    fs::create_dir_all(root.join("signoff")).unwrap();
    fs::copy(here.join("signoff/vubias.limits.toml"), root.join("signoff/vubias.limits.toml")).unwrap();
    fs::create_dir_all(root.join("tests/cases")).unwrap();
    let netlist = format!("tests/cases/{CELL}.spice");
    fs::copy(here.join(&netlist), root.join(&netlist)).unwrap();
    let config = fs::read_to_string(here.join("config/ci.toml")).unwrap();
    let start = config.find("cells = [").unwrap();
    let end = start + config[start..].find(']').unwrap() + 1;
    let config = format!("{}cells = [\"{CELL}\"]{}", &config[..start], &config[end..]);
    fs::write(root.join("config.toml"), config).unwrap();
    for stage in [&["kit"][..], &["logic", CELL][..]] {
        let output = vubias(root, stage).output().unwrap();
        assert!(output.status.success(), "{stage:?}: {}", String::from_utf8_lossy(&output.stderr));
    }
    folder
}

/// `vubias --jobs 2 base CELL` on the stand-in ngspice, once both workers have started theirs, with the
/// process ids of the two stand-ins
fn waiting_base(root: &Path) -> (Child, Vec<String>) {
    let bin = root.join("bin");
    fs::create_dir_all(&bin).unwrap();
    let pids = root.join("pids");
    fake_ngspice(&bin, &pids);
    let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap_or_default());
    let run = vubias(root, &["--jobs", "2", "base", CELL])
        .env("PATH", path)
        .stdout(Stdio::null())
        .stderr(Stdio::null())
        .spawn()
        .unwrap();
    let mut started = Vec::new();
    for _ in 0..600 {
        started = fs::read_to_string(&pids).unwrap_or_default().lines().map(str::to_string).collect();
        if started.len() == 2 {
            break;
        }
        sleep(Duration::from_millis(50));
    }
    assert_eq!(started.len(), 2, "the stand-in ngspice was not started twice");
    assert!(started.iter().all(|pid| !ended(pid)));
    (run, started)
}

/// waits for every stand-in to end, and kills those left before failing
fn all_ended(started: &[String]) {
    for pid in started {
        let mut gone = false;
        for _ in 0..100 {
            gone = ended(pid);
            if gone {
                break;
            }
            sleep(Duration::from_millis(50));
        }
        if !gone {
            Command::new("kill").arg("-9").args(started).status().unwrap();
            panic!("ngspice {pid} outlived the vubias run that started it");
        }
    }
}

#[test]
fn no_ngspice_outlives_a_killed_run() {
    let folder = project();
    let root = folder.path();
    let (mut run, started) = waiting_base(root);

    // killed by its process id alone, as a batch system or a user would
    Command::new("kill").arg(run.id().to_string()).status().unwrap();
    run.wait().unwrap();
    all_ended(&started);
}

#[test]
fn a_second_process_on_one_build_folder_is_refused_until_the_first_dies() {
    let folder = project();
    let root = folder.path();
    let (mut run, started) = waiting_base(root);

    for stage in [&["logic", CELL][..], &["--jobs", "2", "base", CELL][..]] {
        let output = vubias(root, stage).output().unwrap();
        let message = String::from_utf8_lossy(&output.stderr);
        let expected = format!("build/ is in use by vubias process {} (vubias --config ", run.id());
        let refused = !output.status.success() && message.contains(&expected);
        if !refused {
            Command::new("kill").arg("-9").arg(run.id().to_string()).args(&started).status().unwrap();
            run.wait().unwrap();
            panic!("{stage:?} ran beside vubias {}: {message}", run.id());
        }
        assert!(message.contains(&format!("--jobs 2 base {CELL}); one process runs per build folder")), "{message}");
    }

    // the lock file is left behind, and the kernel releases the lock
    Command::new("kill").arg("-9").arg(run.id().to_string()).status().unwrap();
    run.wait().unwrap();
    all_ended(&started);
    let output = vubias(root, &["logic", CELL]).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
}

#[test]
fn ngspice_reads_the_init_file_of_its_run_folder_only() {
    let folder = project();
    let root = folder.path();

    // an init file that ngspice 45 reads where the run folder holds none, and that would show in every log
    let other = root.join("other");
    fs::create_dir_all(&other).unwrap();
    fs::write(other.join(".spiceinit"), "echo other-init\nset num_threads=4\n").unwrap();
    let mut run = vubias(root, &["--jobs", "2", "base", CELL])
        .env("SPICE_USERINIT_DIR", &other)
        .stdout(Stdio::null())
        .stderr(Stdio::null())
        .spawn()
        .unwrap();

    // the first finished deck decides
    let mut finished = None;
    for _ in 0..600 {
        finished = fs::read_dir(root.join("build/runs"))
            .into_iter()
            .flatten()
            .flat_map(|worker| fs::read_dir(worker.unwrap().path()).unwrap())
            .map(|entry| entry.unwrap().path())
            .filter(|path| path.extension().is_some_and(|extension| extension == "log"))
            .map(|path| fs::read_to_string(path).unwrap())
            .find(|log| log.contains("vubias-done"));
        if finished.is_some() {
            break;
        }
        sleep(Duration::from_millis(50));
    }
    Command::new("kill").arg(run.id().to_string()).status().unwrap();
    run.wait().unwrap();

    let log = finished.expect("no deck finished");
    assert!(!log.contains("other-init"), "{log}");
}
