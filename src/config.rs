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
    /// time step ceiling of arc decks as a share of the input ramp, at least min_step_ps; a retry takes a quarter of it
    pub step_share: f64,
    pub min_step_ps: f64,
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
