use anyhow::{bail, Result};

use crate::spice::netlist::Stress;

/// one gate of a cell layout; rectangles in the layout's own units, lengths in um
#[derive(Clone, Debug, PartialEq)]
pub struct Gate {
    /// the gate's paint layer (scnmos, scpmoshvt)
    pub layer: String,
    /// the channel region as rectangles (x1, y1, x2, y2)
    pub region: Vec<[i64; 4]>,
    pub length: f64,
    pub width: f64,
    /// sa on the side of lower coordinate along the channel length, sb on the other
    pub stress: Stress,
}

impl Gate {
    /// whether the layout point lies in the channel region, edges included
    pub fn contains(&self, x: i64, y: i64) -> bool {
        self.region.iter().any(|&[x1, y1, x2, y2]| x1 <= x && x <= x2 && y1 <= y && y <= y2)
    }
}

/// every gate of a .mag layout with its length-of-diffusion geometry, and the layout unit in um
pub fn gates(text: &str) -> Result<(Vec<Gate>, f64)> {
    let _ = text;
    bail!("the layout geometry reader is not built")
}
