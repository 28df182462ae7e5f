pub mod base;
pub mod calibrate;
pub mod delay;
pub mod devices;
pub mod dominant;
pub mod estimate;
pub mod extract;
pub mod forms;
pub mod geometry;
pub mod kit;
pub mod liberty;
pub mod logic;
pub mod report;
#[cfg(test)]
mod stress;
pub mod surrogate;
pub mod switch;
#[cfg(test)]
pub mod testing;
pub mod validation;
pub mod verify;

#[cfg(test)]
mod probes {
    use std::path::Path;

    use crate::plumbing::testing::project;
    use crate::plumbing::Project;
    use crate::stages::{base, calibrate, devices, forms, kit, liberty, logic, report, verify};

    const CELL: &str = "sky130_fd_sc_hd__nand2_1";

    /// every stage after kit, run as its command would be
    fn later_stages(project: &Project) -> Vec<(&'static str, anyhow::Result<()>)> {
        vec![
            ("logic", kit::load(project).and_then(|kit| logic::run(project, &kit, CELL).map(|_| ()))),
            ("base", base::command(project, CELL, 1)),
            ("forms", forms::command(project, CELL, 1)),
            ("calibrate", calibrate::command(project, CELL, 1)),
            ("verify", verify::command(project, CELL, 1)),
            ("liberty", liberty::command(project)),
            ("report", report::command(project, None)),
        ]
    }

    #[test]
    fn a_kit_reading_for_another_kit_stops_every_later_stage() {
        let (folder, project) = project(&[CELL]);
        let kit = kit::run(&project).unwrap();
        logic::run(&project, &kit, CELL).unwrap();
        let written = std::fs::read(project.kit_path()).unwrap();

        let empty = tempfile::tempdir().unwrap();
        let mut cases = Vec::new();
        for (key, value) in [("corner", "ss"), ("pdk", "nokit")] {
            let mut config = project.config.clone();
            match key {
                "corner" => config.kit.corner = value.to_string(),
                _ => config.kit.pdk = value.to_string(),
            }
            cases.push((
                format!("kit.{key} = {value}"),
                Project::new(folder.path(), config, project.pdk_root().ok()).unwrap(),
            ));
        }
        let moved = Project::new(folder.path(), project.config.clone(), Some(empty.path().to_path_buf())).unwrap();
        cases.push(("PDK_ROOT an empty folder".to_string(), moved));

        for (case, changed) in &cases {
            assert!(kit::run(changed).is_err(), "{case}: the kit stage accepts it");
            assert_eq!(std::fs::read(changed.kit_path()).unwrap(), written, "{case}: kit.json was touched");
            for (stage, outcome) in later_stages(changed) {
                let error = format!("{:#}", outcome.expect_err(&format!("{case}: {stage} accepts the old kit.json")));
                assert!(error.contains("run `vubias kit`"), "{case}: {stage} says {error}");
            }
        }
        assert!(!Path::new(&project.base_path(CELL)).exists());
    }

    #[test]
    fn a_logic_result_of_another_netlist_stops_the_later_stages() {
        let (_folder, project) = project(&[CELL]);
        let kit = kit::run(&project).unwrap();
        logic::run(&project, &kit, CELL).unwrap();

        // the width of X3 changed: logic refuses the netlist, and nothing after it may use the old logic
        let path = project.netlist_path(CELL);
        let text = std::fs::read_to_string(&path).unwrap();
        let line = text.lines().find(|line| line.starts_with("X3 ")).unwrap();
        let width = line.split_whitespace().find(|word| word.starts_with("w=")).unwrap();
        std::fs::write(&path, text.replace(line, &line.replace(width, "w=1.12"))).unwrap();
        assert!(logic::run(&project, &kit, CELL).is_err());

        let rerun = format!("made from another tests/cases/{CELL}.spice; run `vubias logic {CELL}`");
        for (stage, outcome) in later_stages(&project).into_iter().skip(1) {
            let error = format!("{:#}", outcome.expect_err(&format!("{stage} accepts the old logic")));
            assert!(error.contains(&rerun), "{stage} says {error}");
        }
        assert!(!project.base_path(CELL).exists());
    }

    #[test]
    fn a_finger_without_sa_and_sb_or_longer_than_the_cell_stops_every_stage() {
        let (_folder, project) = project(&[CELL]);
        let kit = kit::run(&project).unwrap();
        let (logic, _) = logic::run(&project, &kit, CELL).unwrap();
        let written = std::fs::read(project.logic_path(CELL)).unwrap();
        let path = project.netlist_path(CELL);
        let committed = std::fs::read_to_string(&path).unwrap();

        let file = format!("tests/cases/{CELL}.spice does not hold the layout's geometry");
        for (from, to, expected) in [
            (" sa=0.68 sb=0.26 sd=0.27", "", "finger X0 gives no sa and sb"),
            (
                " sa=0.68",
                " sa=114",
                "finger X0 spans sa + l + sb = 114 + 0.15 + 0.26 = 114.41 um, longer than the cell is wide (1.38 um)",
            ),
        ] {
            std::fs::write(&path, committed.replacen(from, to, 1)).unwrap();

            // a logic result made from this netlist by a logic stage without the check
            let stamp = project.stamp(&logic::inputs(&project, &kit, CELL)).unwrap();
            project.write_result(&project.logic_path(CELL), stamp, &logic).unwrap();
            let unchecked = std::fs::read(project.logic_path(CELL)).unwrap();

            let mut outcomes = later_stages(&project);
            outcomes.push(("devices", devices::command(&project, 1)));
            for (stage, outcome) in outcomes {
                let error = format!("{:#}", outcome.expect_err(&format!("{stage} accepts {expected}")));
                assert!(error.contains(&file) && error.contains(expected), "{stage} says {error}");
            }
            assert_eq!(std::fs::read(project.logic_path(CELL)).unwrap(), unchecked, "logic replaced its result");
        }
        std::fs::write(&path, committed).unwrap();
        std::fs::write(project.logic_path(CELL), written).unwrap();
        logic::load(&project, &kit, CELL).unwrap();
        assert!(!project.base_path(CELL).exists() && !project.devices_path().exists());
    }
}
