use anyhow::Result;

use crate::config::Config;

pub fn stage(_config: &Config) -> Result<()> {
    unimplemented!()
}
