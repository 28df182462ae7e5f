use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

pub const DEFAULT: &str = include_str!("../config/vubias.toml");

#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub name: String,
    pub cells: Vec<String>,
    pub kit: KitConfig,
    pub base: BaseConfig,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct KitConfig {
    /// process kit under $PDK_ROOT
    pub pdk: String,
    pub library: String,
    pub corner: String,
    pub liberty: String,
    /// device types whose model bins are read, as named in models_fet.spice
    pub devices: Vec<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BaseConfig {
    /// a midpoint is added where ngspice differs from the interpolated table by more than this
    pub refine_pct: f64,
    pub max_index_points: usize,
    pub leakage_gmin: f64,
    /// time step ceiling of transient decks as a share of the input ramp, held between min_step_ps and
    /// max_step_ps; a retry takes a quarter of it
    pub step_share: f64,
    pub min_step_ps: f64,
    pub max_step_ps: f64,
}

impl Config {
    pub fn read(path: Option<&Path>) -> Result<Config> {
        let text = match path {
            Some(path) => std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?,
            None => DEFAULT.to_string(),
        };
        let config: Config = toml::from_str(&text).context("configuration")?;
        config.check()?;
        Ok(config)
    }

    fn check(&self) -> Result<()> {
        if self.cells.is_empty() {
            bail!("the configuration names no cell");
        }
        if self.base.max_index_points < 2 {
            bail!("max_index_points must be at least 2");
        }
        if !(self.base.min_step_ps > 0.0 && self.base.min_step_ps <= self.base.max_step_ps) {
            bail!("min_step_ps must be positive and no larger than max_step_ps");
        }
        Ok(())
    }

    /// the kit's root folder, from $PDK_ROOT
    pub fn pdk_root(&self) -> Result<PathBuf> {
        let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
        let kit = Path::new(&root).join(&self.kit.pdk);
        if !kit.is_dir() {
            bail!("process kit {} not found under {root}", self.kit.pdk);
        }
        Ok(PathBuf::from(root))
    }
}

/// a figure of [limits] in the specification's locked part, signoff/vubias.limits.toml
pub fn spec_limit(name: &str) -> Result<f64> {
    let path = Path::new("signoff/vubias.limits.toml");
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let limits: toml::Value = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    limits
        .get("limits")
        .and_then(|limits| limits.get(name))
        .and_then(|value| value.as_float().or_else(|| value.as_integer().map(|number| number as f64)))
        .with_context(|| format!("{} has no [limits] {name}", path.display()))
}
