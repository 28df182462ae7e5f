pub mod arc;
pub mod leakage;

use crate::stages::kit::{Kit, KitCell, PgPin, PgType};

/// the kit's tt section as every deck copies it
fn kit_lines(kit: &Kit) -> String {
    kit.spice_lines.join("\n")
}

/// supply and bias pins, power first, as the leakage deck reads them
fn supplies(kit_cell: &KitCell) -> Vec<PgPin> {
    let mut supplies = Vec::new();
    for pg_type in [PgType::PrimaryPower, PgType::PrimaryGround, PgType::Nwell, PgType::Pwell] {
        supplies.extend(kit_cell.pg_pins.iter().filter(|pin| pin.pg_type == pg_type).cloned());
    }
    supplies
}
