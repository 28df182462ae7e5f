use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// a Liberty lookup table: rows follow index_1 (input slew, ns), columns index_2 (load, pF)
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn check(&self) -> Result<()> {
        if self.index_1.len() < 2 || self.index_2.len() < 2 {
            bail!("a table needs two points on each index");
        }
        if self.values.len() != self.index_1.len() || self.values.iter().any(|row| row.len() != self.index_2.len()) {
            bail!("table values do not match its indices");
        }
        for index in [&self.index_1, &self.index_2] {
            if index.windows(2).any(|pair| pair[1] <= pair[0]) {
                bail!("table index is not increasing");
            }
        }
        Ok(())
    }

    /// bilinear interpolation as an STA tool reads the table, extrapolating linearly past its ends
    pub fn at(&self, slew: f64, load: f64) -> f64 {
        let (i, u) = segment(&self.index_1, slew);
        let (j, v) = segment(&self.index_2, load);
        let corner = |a: usize, b: usize| self.values[a][b];
        (1.0 - u) * (1.0 - v) * corner(i, j)
            + u * (1.0 - v) * corner(i + 1, j)
            + (1.0 - u) * v * corner(i, j + 1)
            + u * v * corner(i + 1, j + 1)
    }
}

fn segment(index: &[f64], x: f64) -> (usize, f64) {
    let last = index.len() - 2;
    let i = index.windows(2).position(|pair| x <= pair[1]).unwrap_or(last).min(last);
    (i, (x - index[i]) / (index[i + 1] - index[i]))
}

/// the four delay tables of a timing group
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum TableKind {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Measure {
    /// input threshold to output threshold
    Delay,
    /// between the two slew thresholds of the output edge
    Transition,
}

impl TableKind {
    pub const ALL: [TableKind; 4] =
        [TableKind::CellRise, TableKind::CellFall, TableKind::RiseTransition, TableKind::FallTransition];

    /// the Liberty group name
    pub fn name(self) -> &'static str {
        match self {
            TableKind::CellRise => "cell_rise",
            TableKind::CellFall => "cell_fall",
            TableKind::RiseTransition => "rise_transition",
            TableKind::FallTransition => "fall_transition",
        }
    }

    /// true where the table belongs to the rising output edge
    pub fn output_rises(self) -> bool {
        matches!(self, TableKind::CellRise | TableKind::RiseTransition)
    }

    pub fn measure(self) -> Measure {
        match self {
            TableKind::CellRise | TableKind::CellFall => Measure::Delay,
            TableKind::RiseTransition | TableKind::FallTransition => Measure::Transition,
        }
    }

    pub fn of(output_rises: bool, measure: Measure) -> TableKind {
        match (output_rises, measure) {
            (true, Measure::Delay) => TableKind::CellRise,
            (false, Measure::Delay) => TableKind::CellFall,
            (true, Measure::Transition) => TableKind::RiseTransition,
            (false, Measure::Transition) => TableKind::FallTransition,
        }
    }

    /// position in ALL, and in every array kept per table kind
    pub fn index(self) -> usize {
        self as usize
    }
}

/// one value per table kind, serialised under the Liberty names
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DelayTables<T> {
    pub cell_rise: T,
    pub cell_fall: T,
    pub rise_transition: T,
    pub fall_transition: T,
}

impl<T> DelayTables<T> {
    pub fn from_fn(mut make: impl FnMut(TableKind) -> T) -> DelayTables<T> {
        DelayTables {
            cell_rise: make(TableKind::CellRise),
            cell_fall: make(TableKind::CellFall),
            rise_transition: make(TableKind::RiseTransition),
            fall_transition: make(TableKind::FallTransition),
        }
    }

    pub fn get(&self, kind: TableKind) -> &T {
        match kind {
            TableKind::CellRise => &self.cell_rise,
            TableKind::CellFall => &self.cell_fall,
            TableKind::RiseTransition => &self.rise_transition,
            TableKind::FallTransition => &self.fall_transition,
        }
    }

    pub fn get_mut(&mut self, kind: TableKind) -> &mut T {
        match kind {
            TableKind::CellRise => &mut self.cell_rise,
            TableKind::CellFall => &mut self.cell_fall,
            TableKind::RiseTransition => &mut self.rise_transition,
            TableKind::FallTransition => &mut self.fall_transition,
        }
    }

    pub fn iter(&self) -> impl Iterator<Item = (TableKind, &T)> {
        TableKind::ALL.into_iter().map(move |kind| (kind, self.get(kind)))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn uneven() -> Table {
        Table {
            index_1: vec![0.01, 0.1, 1.0],
            index_2: vec![0.001, 0.01, 0.05],
            values: vec![vec![1.0, 2.0, 7.0], vec![3.0, 5.0, 11.0], vec![13.0, 17.0, 29.0]],
        }
    }

    #[test]
    fn grid_points_are_exact() {
        let table = uneven();
        for (a, slew) in table.index_1.iter().enumerate() {
            for (b, load) in table.index_2.iter().enumerate() {
                assert_eq!(table.at(*slew, *load), table.values[a][b]);
            }
        }
    }

    #[test]
    fn off_grid_in_both_axes_and_in_the_last_interval() {
        let table = uneven();
        // first interval of both axes: u = 0.5, v = 0.5
        let first = table.at(0.055, 0.0055);
        assert!((first - (1.0 + 2.0 + 3.0 + 5.0) / 4.0).abs() < 1e-12);
        // last interval of both axes: u = 0.25, v = 0.75
        let last = table.at(0.325, 0.04);
        let hand = 0.75 * 0.25 * 5.0 + 0.25 * 0.25 * 17.0 + 0.75 * 0.75 * 11.0 + 0.25 * 0.75 * 29.0;
        assert!((last - hand).abs() < 1e-12, "{last} against {hand}");
        // slew in the last interval, load on the grid
        assert!((table.at(0.55, 0.01) - 11.0).abs() < 1e-12);
    }

    #[test]
    fn a_bad_table_is_refused() {
        let mut table = uneven();
        table.values[1].pop();
        assert!(table.check().is_err());
        let mut table = uneven();
        table.index_2 = vec![0.001, 0.001, 0.05];
        assert!(table.check().is_err());
    }

    #[test]
    fn each_table_kind_maps_to_its_edge_and_measure() {
        let expected = [
            ("cell_rise", true, Measure::Delay),
            ("cell_fall", false, Measure::Delay),
            ("rise_transition", true, Measure::Transition),
            ("fall_transition", false, Measure::Transition),
        ];
        for (kind, (name, rises, measure)) in TableKind::ALL.into_iter().zip(expected) {
            assert_eq!((kind.name(), kind.output_rises(), kind.measure()), (name, rises, measure));
            assert_eq!(TableKind::of(rises, measure), kind);
            assert_eq!(TableKind::ALL[kind.index()], kind);
        }
    }

    #[test]
    fn values_are_kept_under_their_own_kind() {
        let tables = DelayTables::from_fn(|kind| kind.index() as f64 + 1.0);
        let written = serde_json::to_value(&tables).unwrap();
        for kind in TableKind::ALL {
            assert_eq!(*tables.get(kind), kind.index() as f64 + 1.0);
            assert_eq!(written[kind.name()], serde_json::json!(kind.index() as f64 + 1.0));
        }
        let mut changed = tables.clone();
        *changed.get_mut(TableKind::FallTransition) = 0.0;
        assert_eq!((changed.fall_transition, changed.rise_transition), (0.0, 3.0));
    }
}
