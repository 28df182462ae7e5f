pub mod cache;
pub mod deck;
pub mod include;
pub mod log;
pub mod netlist;
pub mod runner;

use std::collections::BTreeMap;

/// measured values of one deck by measure name
pub type Measures = BTreeMap<String, f64>;

/// one deck to simulate; `retry` is the same deck with a smaller maximum time step
#[derive(Clone, Debug)]
pub struct Job {
    pub name: String,
    pub deck: String,
    pub retry: String,
    pub measures: Vec<String>,
    /// copies of the cell in the deck, for the cost figures
    pub copies: usize,
    /// the gmin the deck sets, which its log must echo back
    pub gmin: f64,
}
