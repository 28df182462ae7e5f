use std::path::Path;

use anyhow::Result;

use super::{Job, Measures};

pub struct Runner {}

impl Runner {
    /// `build` holds runs/ and cache/; `jobs` workers, each with its own run folder
    pub fn new(_build: &Path, _jobs: usize) -> Result<Runner> {
        unimplemented!()
    }

    /// simulates every job, in order of the input, through the cache
    pub fn run(&self, _jobs: &[Job], _label: &str) -> Result<Vec<Measures>> {
        unimplemented!()
    }
}
