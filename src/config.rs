use std::collections::HashSet;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

pub const DEFAULT: &str = include_str!("../config/vubias.toml");

#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub name: String,
    pub cells: Vec<String>,
    pub kit: KitConfig,
    pub spice: SpiceConfig,
    pub base: BaseConfig,
    pub devices: DevicesConfig,
    pub calibrate: CalibrateConfig,
    pub verify: VerifyConfig,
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
pub struct SpiceConfig {
    /// the gmin of every deck; the default of 1e-12 S sets the inner nodes of off stacks, and with them
    /// both leakage and the delay of an edge that starts there
    pub gmin: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BaseConfig {
    /// a midpoint is added where ngspice differs from the interpolated table by more than this share of the
    /// value, or the same share of the arc tolerance's picoseconds where that is larger
    pub refine_pct: f64,
    pub max_index_points: usize,
    /// arc decks of one slew split their loads into this many bands, each band's largest load at most
    /// twice its smallest except in the first
    pub load_bands: usize,
    /// time step ceiling of transient decks as a share of the fastest output transition measured at no
    /// larger slew and load, held between min_step_ps and max_step_ps; min_step_ps where nothing is
    /// measured yet, and a retry takes a quarter of it
    pub step_share: f64,
    pub min_step_ps: f64,
    pub max_step_ps: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DevicesConfig {
    /// length grid of the device tables and the response tables; legal lengths are the drawn length plus
    /// whole steps inside the drawn length's model bin
    pub step_nm: f64,
    /// R is the time to pull this load from the rail to half supply, over the load times ln 2
    pub r_load_ff: f64,
    /// gate voltage of the near-threshold current Ivt
    pub vt_gate_volts: f64,
    /// a quadratic fit in L is kept where its worst residual over the table is under this
    pub fit_residual_pct: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CalibrateConfig {
    /// a device is leakage-dominant in a state when its length sweep moves the state by more than this
    pub dominant_pct: f64,
    /// the delay maps are calibrated on a sub-grid of the base grid from which every unbiased table reads
    /// within this many arc tolerances
    pub grid_tolerances: f64,
    /// the most calibration points of a cell's delay maps; a cell that needs more stops the stage
    pub grid_points: usize,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct VerifyConfig {
    /// seed of the validation set, which is drawn for each cell from this and the cell's name alone
    pub seed: u64,
    /// bias vectors in each cell's validation set
    pub vectors: usize,
    /// the first vectors of the set that the delay validation simulates at every validation point
    pub delay_vectors: usize,
}

/// accepted span of one numeric key, both ends included
struct Range {
    key: &'static str,
    low: f64,
    high: f64,
    unit: &'static str,
    value: fn(&Config) -> f64,
}

const RANGES: &[Range] = &[
    Range { key: "spice.gmin", low: 1e-24, high: 1e-12, unit: "S", value: |config| config.spice.gmin },
    Range { key: "base.refine_pct", low: 0.1, high: 50.0, unit: "%", value: |config| config.base.refine_pct },
    Range {
        key: "base.max_index_points",
        low: 2.0,
        high: 32.0,
        unit: "",
        value: |config| config.base.max_index_points as f64,
    },
    Range { key: "base.load_bands", low: 1.0, high: 8.0, unit: "", value: |config| config.base.load_bands as f64 },
    Range { key: "base.step_share", low: 0.001, high: 0.1, unit: "", value: |config| config.base.step_share },
    Range { key: "base.min_step_ps", low: 0.1, high: 100.0, unit: "ps", value: |config| config.base.min_step_ps },
    Range { key: "base.max_step_ps", low: 0.1, high: 100.0, unit: "ps", value: |config| config.base.max_step_ps },
    Range { key: "devices.step_nm", low: 0.5, high: 50.0, unit: "nm", value: |config| config.devices.step_nm },
    Range { key: "devices.r_load_ff", low: 1.0, high: 1000.0, unit: "fF", value: |config| config.devices.r_load_ff },
    Range {
        key: "devices.vt_gate_volts",
        low: 0.1,
        high: 1.8,
        unit: "V",
        value: |config| config.devices.vt_gate_volts,
    },
    Range {
        key: "devices.fit_residual_pct",
        low: 0.01,
        high: 10.0,
        unit: "%",
        value: |config| config.devices.fit_residual_pct,
    },
    Range {
        key: "calibrate.dominant_pct",
        low: 0.01,
        high: 50.0,
        unit: "%",
        value: |config| config.calibrate.dominant_pct,
    },
    Range {
        key: "calibrate.grid_tolerances",
        low: 0.5,
        high: 50.0,
        unit: "",
        value: |config| config.calibrate.grid_tolerances,
    },
    Range {
        key: "calibrate.grid_points",
        low: 9.0,
        high: 400.0,
        unit: "",
        value: |config| config.calibrate.grid_points as f64,
    },
    Range { key: "verify.vectors", low: 24.0, high: 400.0, unit: "", value: |config| config.verify.vectors as f64 },
    Range {
        key: "verify.delay_vectors",
        low: 8.0,
        high: 400.0,
        unit: "",
        value: |config| config.verify.delay_vectors as f64,
    },
];

impl Range {
    fn check(&self, config: &Config) -> Result<()> {
        let value = (self.value)(config);

        // a NaN is outside every range because it compares false with both ends
        if !(self.low..=self.high).contains(&value) {
            let unit = if self.unit.is_empty() { String::new() } else { format!(" ({})", self.unit) };
            bail!(
                "{} = {} is outside its range {} to {}{unit}",
                self.key,
                show(value),
                show(self.low),
                show(self.high)
            );
        }
        Ok(())
    }
}

/// plain decimals, with exponent form for very small or large magnitudes
pub fn show(value: f64) -> String {
    let magnitude = value.abs();
    if value.is_finite() && value != 0.0 && !(1e-3..1e16).contains(&magnitude) {
        format!("{value:e}")
    } else {
        format!("{value}")
    }
}

/// TOML integers are signed 64-bit, so the parser stops at a seed past i64::MAX before serde sees the key.
/// An error on the value of verify.seed is given as the seed's range instead of the parser's text.
fn seed_refusal(text: &str, error: &toml::de::Error) -> Option<String> {
    let start = error.span()?.start;
    let line_start = text[..start].rfind('\n').map_or(0, |index| index + 1);
    let (key, value) = text[line_start..].lines().next()?.split_once('=')?;
    let section = text[..line_start]
        .lines()
        .rev()
        .map(|line| line.split('#').next().unwrap_or("").trim())
        .find(|line| line.starts_with('['))?;
    if key.trim() != "seed" || section != "[verify]" {
        return None;
    }
    let value = value.split('#').next().unwrap_or("").trim();
    if value.replace('_', "").parse::<i64>().is_ok_and(|seed| seed >= 0) {
        return None;
    }
    Some(format!("verify.seed = {value} is not an integer in its range 0 to {}", i64::MAX))
}

/// the first entry that occurs more than once
fn repeated(names: &[String]) -> Option<&str> {
    let mut seen = HashSet::new();
    names.iter().find(|name| !seen.insert(name.as_str())).map(String::as_str)
}

impl Config {
    pub fn read(path: Option<&Path>) -> Result<Config> {
        match path {
            Some(path) => {
                let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
                Config::parse(&text).with_context(|| format!("configuration {}", path.display()))
            }
            None => Config::parse(DEFAULT).context("built-in configuration"),
        }
    }

    pub fn parse(text: &str) -> Result<Config> {
        let config: Config = toml::from_str(text).map_err(|error| match seed_refusal(text, &error) {
            Some(message) => anyhow!(message),
            None => error.into(),
        })?;
        config.check()?;
        Ok(config)
    }

    fn check(&self) -> Result<()> {
        // name, part of the report folder
        if self.name.is_empty() {
            bail!("name is empty");
        }
        if !self.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '-' || c == '_') {
            bail!("name \"{}\" may hold only letters, digits, '-' and '_'", self.name);
        }

        // kit
        let kit = &self.kit;
        for (key, value) in [
            ("kit.pdk", &kit.pdk),
            ("kit.library", &kit.library),
            ("kit.corner", &kit.corner),
            ("kit.liberty", &kit.liberty),
        ] {
            if value.is_empty() {
                bail!("{key} is empty");
            }
            if value.chars().any(|c| c == '/' || c.is_whitespace()) {
                bail!("{key} \"{value}\" must not contain '/' or whitespace");
            }
        }
        if kit.devices.is_empty() {
            bail!("kit.devices must name at least one device");
        }
        if let Some(device) = repeated(&kit.devices) {
            bail!("device {device} is listed twice in kit.devices");
        }

        // cells
        if self.cells.is_empty() {
            bail!("cells must name at least one cell");
        }
        let prefix = format!("{}__", kit.library);
        for cell in &self.cells {
            if !cell.starts_with(&prefix) {
                bail!("cell \"{cell}\" must start with {prefix} (kit.library followed by __)");
            }
        }
        if let Some(cell) = repeated(&self.cells) {
            bail!("cell {cell} is listed twice");
        }

        // numbers
        for range in RANGES {
            range.check(self)?;
        }
        if self.verify.delay_vectors > self.verify.vectors {
            bail!(
                "verify.delay_vectors ({}) must be at most verify.vectors ({}), since they are the first vectors of the set",
                self.verify.delay_vectors,
                self.verify.vectors
            );
        }
        if self.base.max_step_ps < self.base.min_step_ps {
            bail!(
                "base.max_step_ps ({}) must be at least base.min_step_ps ({})",
                show(self.base.max_step_ps),
                show(self.base.min_step_ps)
            );
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const CI: &str = include_str!("../config/ci.toml");

    /// `text` with every line that starts with `start` replaced by `line`
    fn edit(text: &str, start: &str, line: &str) -> String {
        assert!(text.lines().any(|old| old.trim_start().starts_with(start)), "no line starts with {start}");
        let lines: Vec<&str> =
            text.lines().map(|old| if old.trim_start().starts_with(start) { line } else { old }).collect();
        lines.join("\n")
    }

    /// config/ci.toml with the given keys set
    fn ci_with(settings: &[(&str, &str)]) -> Result<Config> {
        let mut text = CI.to_string();
        for (key, value) in settings {
            text = edit(&text, &format!("{key} ="), &format!("{key} = {value}"));
        }
        Config::parse(&text)
    }

    fn refusal(result: Result<Config>) -> String {
        match result {
            Ok(_) => panic!("accepted"),
            Err(error) => format!("{error:#}"),
        }
    }

    /// the gmin that a sign-off configuration hands to every ngspice run of the sign-off
    fn signoff_gmin(text: &str) -> Option<f64> {
        let file: toml::Value = toml::from_str(text).ok()?;
        let options = file.get("spice")?.get("options")?.as_str()?;
        options.split_whitespace().find_map(|option| option.strip_prefix("gmin=")?.parse().ok())
    }

    #[test]
    fn the_sign_off_simulates_at_the_configured_gmin() {
        for (signoff, config) in
            [("signoff/vubias.toml", "config/ci.toml"), ("signoff/vubias_full.toml", "config/vubias.toml")]
        {
            let text = std::fs::read_to_string(signoff).unwrap();
            let config = Config::read(Some(Path::new(config))).unwrap();
            assert_eq!(signoff_gmin(&text), Some(config.spice.gmin), "{signoff}");
        }
        assert_eq!(signoff_gmin("[spice]\noptions = \"reltol=1e-4 gmin=1e-15\"\n"), Some(1e-15));
        assert_eq!(signoff_gmin("[spice]\noptions = \"reltol=1e-4\"\n"), None);
        assert_eq!(signoff_gmin("[library]\ncells = []\n"), None);
        assert_eq!(signoff_gmin("[spice\n"), None);
    }

    #[test]
    fn committed_configurations_pass() {
        for path in ["config/vubias.toml", "config/ci.toml"] {
            Config::read(Some(Path::new(path))).unwrap();
        }
        Config::read(None).unwrap();
        Config::parse(CI).unwrap();
    }

    struct Case {
        key: &'static str,
        /// range as the refusal prints it
        range: &'static str,
        refused: &'static [&'static str],
        accepted: &'static [&'static str],
        /// other keys set at the same time, to keep min_step_ps no larger than max_step_ps
        alongside: &'static [(&'static str, &'static str)],
    }

    #[test]
    fn numeric_ranges() {
        let cases = [
            Case {
                key: "refine_pct",
                range: "0.1 to 50 (%)",
                refused: &["0.0999", "50.01", "-5", "0", "nan", "inf", "-inf"],
                accepted: &["0.1", "50"],
                alongside: &[],
            },
            Case {
                key: "max_index_points",
                range: "2 to 32",
                refused: &["1", "33", "1000000000000"],
                accepted: &["2", "32"],
                alongside: &[],
            },
            Case { key: "load_bands", range: "1 to 8", refused: &["0", "9"], accepted: &["1", "8"], alongside: &[] },
            Case {
                key: "step_share",
                range: "0.001 to 0.1",
                refused: &["0.000999", "0.1001", "0", "nan", "inf"],
                accepted: &["0.001", "0.1"],
                alongside: &[],
            },
            Case {
                key: "min_step_ps",
                range: "0.1 to 100 (ps)",
                refused: &["0.0999", "100.01", "nan", "inf"],
                accepted: &["0.1", "100"],
                alongside: &[("max_step_ps", "100.0")],
            },
            Case {
                key: "max_step_ps",
                range: "0.1 to 100 (ps)",
                refused: &["0.0999", "100.01", "nan", "inf"],
                accepted: &["0.1", "100"],
                alongside: &[("min_step_ps", "0.1")],
            },
        ];
        for Case { key, range, refused, accepted, alongside } in cases {
            for value in refused {
                let mut settings = alongside.to_vec();
                settings.push((key, value));
                let message = refusal(ci_with(&settings));
                assert!(message.contains(&format!("base.{key} = ")), "{key} = {value}: {message}");
                assert!(message.contains(&format!("is outside its range {range}")), "{key} = {value}: {message}");
            }
            for value in accepted {
                let mut settings = alongside.to_vec();
                settings.push((key, value));
                if let Err(error) = ci_with(&settings) {
                    panic!("{key} = {value} refused: {error:#}");
                }
            }
        }
    }

    #[test]
    fn spice_device_and_calibration_ranges() {
        let cases = [
            ("spice.gmin", "1e-24 to 1e-12 (S)", ["0.99e-24", "1.01e-12"], ["1e-24", "1e-12"]),
            ("devices.step_nm", "0.5 to 50 (nm)", ["0.499", "50.01"], ["0.5", "50"]),
            ("devices.r_load_ff", "1 to 1000 (fF)", ["0.999", "1000.1"], ["1", "1000"]),
            ("devices.vt_gate_volts", "0.1 to 1.8 (V)", ["0.0999", "1.801"], ["0.1", "1.8"]),
            ("devices.fit_residual_pct", "0.01 to 10 (%)", ["0.00999", "10.01"], ["0.01", "10"]),
            ("calibrate.dominant_pct", "0.01 to 50 (%)", ["0.00999", "50.01"], ["0.01", "50"]),
        ];
        for (key, range, refused, accepted) in cases {
            let name = key.split('.').nth(1).unwrap();
            for value in refused.iter().chain(&["nan", "inf", "-1"]) {
                let message = refusal(ci_with(&[(name, value)]));
                assert!(message.starts_with(&format!("{key} = ")), "{key} = {value}: {message}");
                assert!(message.contains(&format!("is outside its range {range}")), "{key} = {value}: {message}");
            }
            for value in accepted {
                ci_with(&[(name, value)]).unwrap_or_else(|error| panic!("{key} = {value} refused: {error:#}"));
            }
        }
    }

    #[test]
    fn refusal_text() {
        let message = refusal(ci_with(&[("refine_pct", "nan")]));
        assert_eq!(message, "base.refine_pct = NaN is outside its range 0.1 to 50 (%)");
        let message = refusal(ci_with(&[("gmin", "inf")]));
        assert_eq!(message, "spice.gmin = inf is outside its range 1e-24 to 1e-12 (S)");
        let message = refusal(ci_with(&[("max_index_points", "1000000000000")]));
        assert_eq!(message, "base.max_index_points = 1000000000000 is outside its range 2 to 32");
    }

    #[test]
    fn index_points_not_an_integer() {
        for value in ["nan", "inf", "-1", "12.5", "1e12"] {
            assert!(ci_with(&[("max_index_points", value)]).is_err(), "max_index_points = {value}");
        }
    }

    #[test]
    fn step_order() {
        let message = refusal(ci_with(&[("min_step_ps", "3"), ("max_step_ps", "2")]));
        assert_eq!(message, "base.max_step_ps (2) must be at least base.min_step_ps (3)");
        ci_with(&[("min_step_ps", "3"), ("max_step_ps", "3")]).unwrap();
    }

    #[test]
    fn cell_listed_twice() {
        let text = edit(CI, "\"sky130_fd_sc_hd__buf_1\"", "    \"sky130_fd_sc_hd__nand2_1\",");
        let message = refusal(Config::parse(&text));
        assert_eq!(message, "cell sky130_fd_sc_hd__nand2_1 is listed twice");
    }

    #[test]
    fn cell_without_library_prefix() {
        for cell in ["sky130_fd_sc_hs__buf_1", "buf_1", "sky130_fd_sc_hd_buf_1"] {
            let text = edit(CI, "\"sky130_fd_sc_hd__buf_1\"", &format!("    \"{cell}\","));
            let message = refusal(Config::parse(&text));
            assert!(message.contains(cell) && message.contains("sky130_fd_sc_hd__"), "{message}");
        }
        let message = refusal(ci_with(&[("library", "\"sky130_fd_sc_hs\"")]));
        assert!(message.contains("sky130_fd_sc_hs__"), "{message}");
    }

    #[test]
    fn empty_cell_list() {
        let text = edit(CI, "\"sky130_fd_sc_hd__", "");
        let message = refusal(Config::parse(&text));
        assert!(message.contains("cells"), "{message}");
    }

    #[test]
    fn devices() {
        let message = refusal(ci_with(&[("devices", r#"["nfet_01v8", "pfet_01v8_hvt", "nfet_01v8"]"#)]));
        assert!(message.contains("nfet_01v8") && message.contains("twice"), "{message}");
        let message = refusal(ci_with(&[("devices", "[]")]));
        assert!(message.contains("kit.devices"), "{message}");
    }

    #[test]
    fn names() {
        for name in ["", "ci run", "ci/x", "../ci", "ci.1", "cï"] {
            let message = refusal(ci_with(&[("name", &format!("\"{name}\""))]));
            assert!(message.starts_with("name "), "{name}: {message}");
        }
        for name in ["ci-2", "Ci_b", "7"] {
            ci_with(&[("name", &format!("\"{name}\""))]).unwrap();
        }
    }

    #[test]
    fn seeds_span_the_integers_that_toml_holds() {
        for value in ["0", "9223372036854775807"] {
            assert_eq!(ci_with(&[("seed", value)]).unwrap().verify.seed.to_string(), value);
        }
        for value in ["18446744073709551615", "9223372036854775808", "-1", "1.5", "\"7\""] {
            let message = refusal(ci_with(&[("seed", value)]));
            assert_eq!(
                message,
                format!("verify.seed = {value} is not an integer in its range 0 to 9223372036854775807")
            );
        }

        // an error on another key of the section keeps the parser's own text
        let message = refusal(ci_with(&[("vectors", "-1")]));
        assert!(message.contains("vectors = -1") && !message.contains("verify.seed"), "{message}");
    }

    #[test]
    fn kit_names() {
        for key in ["pdk", "library", "corner", "liberty"] {
            for value in ["", "sky130A/x", "sky 130A", "tt\t"] {
                let message = refusal(ci_with(&[(key, &format!("\"{value}\""))]));
                assert!(message.starts_with(&format!("kit.{key} ")), "{key} = {value:?}: {message}");
            }
        }
    }
}
