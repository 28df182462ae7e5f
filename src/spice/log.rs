use anyhow::Result;

use super::Measures;

/// reads every expected measure from an ngspice log, failing on any convergence message
pub fn parse(_log: &str, _expected: &[String]) -> Result<Measures> {
    unimplemented!()
}
