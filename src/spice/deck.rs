use anyhow::{bail, Result};

/// a transient deck of input edges, for delay, slew and pin capacitance
pub const ARC: &str = include_str!("../../templates/arc.sp");
pub const LEAKAGE: &str = include_str!("../../templates/leakage.sp");

/// device decks: an on device pulling its load, Ivt and Ion, charge over a swing, off currents, stacks
pub const DEVICE_R: &str = include_str!("../../templates/device_r.sp");
pub const DEVICE_VT: &str = include_str!("../../templates/device_vt.sp");
pub const DEVICE_C: &str = include_str!("../../templates/device_c.sp");
pub const DEVICE_IOFF: &str = include_str!("../../templates/device_ioff.sp");
pub const DEVICE_STACK: &str = include_str!("../../templates/device_stack.sp");

/// the name under which every deck echoes the gmin ngspice ran at
pub const GMIN: &str = "vubias_gmin";

/// The option line of every deck. An operating point starts with gmin stepping, because a first
/// Newton attempt at gmin 3e-19 and below finds pivots under pivtol at the inner nodes of off stacks.
pub fn options(gmin: f64) -> String {
    format!("gmin={gmin:e} noopiter")
}

/// an option that ngspice did not take as written would leave its default gmin of 1e-12 in place
pub fn same_gmin(read: f64, set: f64) -> Result<()> {
    if (read - set).abs() > 1e-6 * set.abs() {
        bail!("ngspice ran at gmin {read:e} where {set:e} was set");
    }
    Ok(())
}

/// fills every {{key}} of a template; an unknown key or one left unfilled is an error
pub fn render(template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut text = template.to_string();
    for (key, value) in values {
        let mark = format!("{{{{{key}}}}}");
        if !text.contains(&mark) {
            bail!("template has no field {key}");
        }
        text = text.replace(&mark, value);
    }
    if let Some(start) = text.find("{{") {
        let end = text[start..].find("}}").map(|end| start + end + 2).unwrap_or(text.len());
        bail!("template field {} left unfilled", &text[start..end]);
    }
    Ok(text)
}

/// seconds in SPICE notation, exact enough for picosecond edges
pub fn seconds(value: f64) -> String {
    format!("{value:.6e}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_field_is_filled() {
        let text = render("a {{x}} b {{y}}", &[("x", "1".into()), ("y", "2".into())]).unwrap();
        assert_eq!(text, "a 1 b 2");
    }

    #[test]
    fn a_missing_or_unknown_field_fails() {
        assert!(render("a {{x}} b {{y}}", &[("x", "1".into())]).is_err());
        assert!(render("a {{x}}", &[("x", "1".into()), ("z", "2".into())]).is_err());
    }

    #[test]
    fn a_gmin_read_back_just_off_the_setting_fails() {
        same_gmin(1e-18, 1e-18).unwrap();
        same_gmin(1e-18 * (1.0 + 0.9e-6), 1e-18).unwrap();
        let message = same_gmin(1e-18 * (1.0 + 1.1e-6), 1e-18).unwrap_err().to_string();
        assert!(message.starts_with("ngspice ran at gmin 1.0000011e-18 where 1e-18 was set"), "{message}");
        assert!(same_gmin(1e-12, 1e-18).is_err());
        assert!(same_gmin(1e-18, 1e-12).is_err());
    }

    #[test]
    fn templates_hold_the_done_marker() {
        for template in [ARC, LEAKAGE, DEVICE_R, DEVICE_VT, DEVICE_C, DEVICE_IOFF, DEVICE_STACK] {
            assert!(template.contains("echo vubias-done"));
            assert!(template.starts_with("* vubias"));
        }
    }

    #[test]
    fn every_deck_reads_its_gmin_back() {
        for template in [ARC, LEAKAGE, DEVICE_R, DEVICE_VT, DEVICE_C, DEVICE_IOFF, DEVICE_STACK] {
            assert!(template.contains(".option {{options}}\n"));
            assert!(template.contains("echo \"vubias_gmin = $gmin\""));
        }
        assert_eq!(options(1e-18), "gmin=1e-18 noopiter");
    }
}
