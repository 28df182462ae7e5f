use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::spice::netlist::Netlist;
use crate::stages::devices::{self, Devices, OffCurrent};
use crate::stages::dominant::{LeakPath, PathKind, StateLeakage};
use crate::stages::logic::Logic;

/// the paper's leakage model of one state beside ngspice; powers in nW
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct StateEstimate {
    pub state: usize,
    pub when: String,
    pub estimate: f64,
    pub ngspice: f64,
    pub error_pct: f64,
    /// an internal node sits at a weak level, which the device tables at Vds = VDD overstate
    pub weak: bool,
    /// devices by the estimated power of the paths through them, largest first
    pub ranking: Vec<(String, f64)>,
}

struct Lookup<'a> {
    logic: &'a Logic,
    netlist: &'a Netlist,
    devices: &'a Devices,
}

impl Lookup<'_> {
    /// every terminal current in A of a device's fingers, each off at Vds = VDD at its drawn length
    fn off_currents(&self, name: &str) -> Result<Vec<OffCurrent>> {
        let fingers = devices::fingers_of(self.logic, self.netlist, name)?;
        fingers.into_iter().map(|finger| self.devices.off_current(finger, finger.l)).collect()
    }

    /// channel current in A of a bundle of parallel off devices
    fn channel(&self, bundle: &[String]) -> Result<f64> {
        let mut current = 0.0;
        for name in bundle {
            current += self.off_currents(name)?.iter().map(OffCurrent::channel).sum::<f64>();
        }
        Ok(current)
    }

    fn body(&self, name: &str) -> Result<f64> {
        Ok(self.off_currents(name)?.iter().map(OffCurrent::body).sum())
    }

    /// current in A of one predicted path: a single bundle leaks its channel current, a stack the upper
    /// bundle's current times the stack factor of each pair going down, and a body path its body current
    fn path(&self, path: &LeakPath) -> Result<f64> {
        match path.kind {
            PathKind::Body => match path.series.as_slice() {
                [bundle] if bundle.len() == 1 => self.body(&bundle[0]),
                _ => bail!("body path from {} holds other than one device", path.high),
            },
            PathKind::Channel => {
                let Some(upper) = path.series.first() else {
                    bail!("channel path from {} to {} holds no device", path.high, path.low);
                };
                let mut current = self.channel(upper)?;
                for pair in path.series.windows(2) {
                    let upper = devices::stack_finger(self.logic, self.netlist, &pair[0])?;
                    let lower = devices::stack_finger(self.logic, self.netlist, &pair[1])?;
                    current *= self.devices.stack(upper, lower, upper.l, lower.l)?;
                }
                Ok(current)
            }
        }
    }
}

/// the device-level estimate of one state from the Ioff and stack tables over its predicted paths
pub fn state(
    logic: &Logic,
    netlist: &Netlist,
    devices: &Devices,
    vdd: f64,
    leakage: &StateLeakage,
    ngspice: f64,
) -> Result<StateEstimate> {
    let lookup = Lookup { logic, netlist, devices };
    let mut total = 0.0;
    let mut shares: BTreeMap<String, f64> = BTreeMap::new();
    for path in &leakage.paths {
        let power = vdd * lookup.path(path).with_context(|| format!("state {}", leakage.when))? * 1e9;
        total += power;
        for name in path.series.iter().flatten() {
            *shares.entry(name.clone()).or_default() += power;
        }
    }
    if !(ngspice.is_finite() && ngspice > 0.0) {
        bail!("ngspice leakage {ngspice} nW of state {} cannot be compared", leakage.when);
    }
    let mut ranking: Vec<(String, f64)> = shares.into_iter().collect();
    ranking.sort_by(|one, other| other.1.total_cmp(&one.1).then_with(|| one.0.cmp(&other.0)));
    Ok(StateEstimate {
        state: leakage.state,
        when: leakage.when.clone(),
        estimate: total,
        ngspice,
        error_pct: (total - ngspice) / ngspice * 100.0,
        weak: !leakage.weak_nodes.is_empty(),
        ranking,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stages::devices::tests::made_devices;
    use crate::stages::devices::Geometry;

    const CELL: &str = "sky130_fd_sc_hd__a21oi_1";
    const VDD: f64 = 1.8;

    fn fixture() -> (Logic, Netlist) {
        let cell = crate::stages::testing::cell(CELL);
        (cell.logic, cell.netlist)
    }

    fn state_of<'a>(logic: &'a Logic, when: &str) -> &'a StateLeakage {
        logic.leakage.iter().find(|state| state.when == when).unwrap()
    }

    // the made nfet table at W 0.65 um and the drawn length leaks 1.7 x 1.2e-13 A at the drain, 0.9 of it
    // through the channel and 0.1 into the body, and stacks at 0.08 x 1.7
    #[test]
    fn the_estimate_of_a_stack_beside_a_device_equals_the_hand_figure() {
        let (logic, netlist) = fixture();
        let devices = made_devices();
        let state = state_of(&logic, "!A1&!A2&!B1");
        let (channel, body, stack) = (0.9 * 1.7 * 1.2e-13, 0.1 * 1.7 * 1.2e-13, 0.08 * 1.7);

        // the A stack and the B1 nfet to ground, and both drains at Y into the body
        let hand = VDD * (channel * stack + channel + 2.0 * body) * 1e9;
        let estimate = super::state(&logic, &netlist, &devices, VDD, state, 2.0 * hand).unwrap();
        assert!((estimate.estimate - hand).abs() < 1e-9 * hand, "{} nW against {hand} nW", estimate.estimate);
        assert!((estimate.error_pct + 50.0).abs() < 1e-6, "{}", estimate.error_pct);
        assert!(!estimate.weak);

        // the B1 nfet carries its channel and body current, the stack devices less
        assert_eq!(estimate.ranking[0].0, "MMNB0");
        let top = VDD * (channel + body) * 1e9;
        assert!((estimate.ranking[0].1 - top).abs() < 1e-9 * top);
    }

    #[test]
    fn a_state_with_a_weak_node_is_marked() {
        let (logic, netlist) = fixture();
        let state = state_of(&logic, "A1&!A2&!B1");
        let estimate = super::state(&logic, &netlist, &made_devices(), VDD, state, 1e-3).unwrap();
        assert!(estimate.weak);
    }

    #[test]
    fn a_missing_table_or_an_unusable_reference_fails() {
        let (logic, netlist) = fixture();
        let devices = made_devices();

        // the made tables hold no pfet
        let error = super::state(&logic, &netlist, &devices, VDD, state_of(&logic, "A1&A2&B1"), 1e-3).unwrap_err();
        assert!(format!("{error:#}").contains("pfet_01v8_hvt"), "{error:#}");

        let state = state_of(&logic, "!A1&!A2&!B1");

        // the A1 nfet over the A2 nfet, without its stack table or without the A1 nfet's geometry
        let (a1, a2) = (&netlist.devices[0], &netlist.devices[5]);
        assert_eq!((a1.gate.as_str(), a2.gate.as_str()), ("A1", "A2"));
        let mut unstacked = devices.clone();
        unstacked.stacks.retain(|stack| !(stack.upper == Geometry::of(a1) && stack.lower == Geometry::of(a2)));
        let error = super::state(&logic, &netlist, &unstacked, VDD, state, 1e-3).unwrap_err();
        assert!(format!("{error:#}").contains("the stack tables hold no nfet_01v8 W 0.65 um"), "{error:#}");
        let mut unmeasured = devices.clone();
        unmeasured.types[0].geometries.retain(|tables| tables.geometry != Geometry::of(a1));
        let error = super::state(&logic, &netlist, &unmeasured, VDD, state, 1e-3).unwrap_err();
        assert!(format!("{error:#}").contains("the device tables hold no nfet_01v8 W 0.65 um"), "{error:#}");
        assert!(format!("{error:#}").contains("the geometry of X0"), "{error:#}");

        // the stack reads the upper finger's table and the pair's S, not the lower finger's table
        let mut lower = devices.clone();
        lower.types[0].geometries.retain(|tables| tables.geometry != Geometry::of(a2));
        let whole = super::state(&logic, &netlist, &devices, VDD, state, 1e-3).unwrap();
        assert_eq!(super::state(&logic, &netlist, &lower, VDD, state, 1e-3).unwrap(), whole);

        for reference in [0.0, -1.0, f64::NAN] {
            assert!(super::state(&logic, &netlist, &devices, VDD, state, reference).is_err(), "{reference}");
        }

        let mut renamed = logic.clone();
        renamed.devices.retain(|device| device.name != "MMNB0");
        let error = super::state(&renamed, &netlist, &devices, VDD, state, 1e-3).unwrap_err();
        assert!(format!("{error:#}").contains("MMNB0"), "{error:#}");
    }
}
