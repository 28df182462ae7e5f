use std::path::Path;

use anyhow::Result;

/// extracts one cell from the kit layout into `out`, checked by netgen against the kit CDL
pub fn extract(_pdk_root: &Path, _library: &str, _cell: &str, _out: &Path) -> Result<()> {
    unimplemented!()
}
