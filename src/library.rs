use anyhow::{bail, Result};

use crate::base::ArcTables;
use crate::config::Config;
use crate::table::Table;

pub const TABLE_KINDS: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// the slowest side state at every point, for each of the four tables of an arc
pub fn slowest(arc: &ArcTables) -> Result<[Table; 4]> {
    let Some(first) = arc.side_states.first() else {
        bail!("arc {} has no side state", arc.pin);
    };
    let mut tables = [first.cell_rise.clone(), first.cell_fall.clone(), first.rise_transition.clone(), first.fall_transition.clone()];
    for side in &arc.side_states[1..] {
        for (table, other) in tables.iter_mut().zip([&side.cell_rise, &side.cell_fall, &side.rise_transition, &side.fall_transition]) {
            if table.index_1 != other.index_1 || table.index_2 != other.index_2 {
                bail!("side states of arc {} have different grids", arc.pin);
            }
            for (row, other_row) in table.values.iter_mut().zip(&other.values) {
                for (value, other_value) in row.iter_mut().zip(other_row) {
                    *value = value.max(*other_value);
                }
            }
        }
    }
    Ok(tables)
}

pub fn stage(_config: &Config) -> Result<()> {
    unimplemented!()
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;
    use crate::base::SideTables;
    use crate::logic::Sense;

    fn side(when: &str, scale: [f64; 2]) -> SideTables {
        let table = |value: f64| Table {
            index_1: vec![0.01, 1.0],
            index_2: vec![0.001, 0.01],
            values: vec![vec![value * scale[0], value], vec![value, value * scale[1]]],
        };
        SideTables {
            when: when.into(),
            values: BTreeMap::new(),
            cell_rise: table(1.0),
            cell_fall: table(2.0),
            rise_transition: table(3.0),
            fall_transition: table(4.0),
        }
    }

    #[test]
    fn the_slowest_side_state_is_taken_at_each_point_in_either_order() {
        let a = side("A", [1.5, 1.0]);
        let b = side("B", [1.0, 1.25]);
        for order in [vec![a.clone(), b.clone()], vec![b, a]] {
            let arc = ArcTables { pin: "B1".into(), sense: Sense::NegativeUnate, side_states: order };
            let tables = slowest(&arc).unwrap();
            assert_eq!(tables[0].values, vec![vec![1.5, 1.0], vec![1.0, 1.25]]);
            assert_eq!(tables[3].values, vec![vec![6.0, 4.0], vec![4.0, 5.0]]);
        }
    }

    #[test]
    fn an_arc_without_side_states_fails() {
        let arc = ArcTables { pin: "A".into(), sense: Sense::PositiveUnate, side_states: vec![] };
        assert!(slowest(&arc).is_err());
    }
}
