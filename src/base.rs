use anyhow::Result;

use crate::config::Config;

pub fn stage_kit(_config: &Config) -> Result<()> {
    unimplemented!()
}

pub fn stage_extract(_config: &Config, _cell: &str, _check: bool) -> Result<()> {
    unimplemented!()
}

pub fn stage_logic(_config: &Config, _cell: &str) -> Result<()> {
    unimplemented!()
}

pub fn stage_base(_config: &Config, _cell: &str, _jobs: usize) -> Result<()> {
    unimplemented!()
}

pub fn run(_config: &Config, _jobs: usize) -> Result<()> {
    unimplemented!()
}
