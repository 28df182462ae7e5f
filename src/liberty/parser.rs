use anyhow::Result;

use super::Group;

/// reads a whole Liberty file into its top group
pub fn parse(_text: &str) -> Result<Group> {
    unimplemented!()
}
