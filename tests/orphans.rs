use std::fs;
use std::path::Path;
use std::process::{Command, Stdio};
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

#[test]
fn no_ngspice_outlives_a_killed_run() {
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

    // base with two workers on the stand-in
    let bin = root.join("bin");
    fs::create_dir_all(&bin).unwrap();
    let pids = root.join("pids");
    fake_ngspice(&bin, &pids);
    let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap_or_default());
    let mut run = vubias(root, &["--jobs", "2", "base", CELL])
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

    // killed by its process id alone, as a batch system or a user would
    Command::new("kill").arg(run.id().to_string()).status().unwrap();
    run.wait().unwrap();
    for pid in &started {
        let mut gone = false;
        for _ in 0..100 {
            gone = ended(pid);
            if gone {
                break;
            }
            sleep(Duration::from_millis(50));
        }
        if !gone {
            Command::new("kill").arg("-9").args(&started).status().unwrap();
            panic!("ngspice {pid} outlived the vubias run that started it");
        }
    }
}
