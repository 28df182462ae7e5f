use std::collections::BTreeSet;

use anyhow::{bail, Result};
use rand::seq::SliceRandom;
use rand::{Rng, SeedableRng};
use rand_chacha::ChaCha8Rng;
use sha2::{Digest, Sha256};

use crate::stages::surrogate::{Bias, Surrogate};

/// draws before the set is given up as too small for the cell
const ATTEMPTS: usize = 100_000;

/// the generator of one cell's set: the configured seed and the cell's name alone, so that a cell draws the
/// same set in every configuration that holds it
fn generator(seed: u64, cell: &str) -> ChaCha8Rng {
    let digest = Sha256::digest(format!("{seed}\n{cell}").as_bytes());
    ChaCha8Rng::from_seed(digest.into())
}

/// a bias vector as whole grid steps, for comparing vectors
fn key(surrogate: &Surrogate, bias: &Bias) -> Result<Vec<(String, usize)>> {
    Ok(surrogate.steps(bias)?.into_iter().filter(|(_, step)| *step > 0).collect())
}

/// `count` bias vectors on the grid, each with two or more biased devices: every device that has more than
/// one legal length at its last legal length first, then vectors drawn from the seed, none equal to another
/// or to a calibration vector; named v01, v02 and so on
pub fn set(surrogate: &Surrogate, seed: u64, count: usize) -> Result<Vec<(String, Bias)>> {
    let cell = &surrogate.cell;
    let mut biasable = Vec::new();
    for response in &surrogate.responses {
        if response.lengths.len() > 1 {
            biasable.push((response.device.clone(), response.lengths.len() - 1));
        }
    }
    if biasable.len() < 2 {
        bail!("{cell} has {} devices with a legal bias, and a validation vector needs two", biasable.len());
    }

    let mut taken: BTreeSet<Vec<(String, usize)>> = BTreeSet::new();
    for vector in surrogate.calibration_vectors()? {
        taken.insert(key(surrogate, &vector)?);
    }
    let mut vectors = Vec::new();
    let last: Bias =
        biasable.iter().map(|(device, steps)| (device.clone(), *steps as f64 * surrogate.step_nm)).collect();
    if !taken.insert(key(surrogate, &last)?) {
        bail!("every device of {cell} at its last legal length is a calibration vector");
    }
    vectors.push(last);

    let mut random = generator(seed, cell);
    let mut attempts = 0;
    while vectors.len() < count {
        attempts += 1;
        if attempts > ATTEMPTS {
            bail!("{cell} gave {} distinct validation vectors in {ATTEMPTS} draws, short of {count}", vectors.len());
        }
        let biased = random.gen_range(2..=biasable.len());
        let mut chosen: Vec<&(String, usize)> = biasable.choose_multiple(&mut random, biased).collect();
        chosen.sort();
        let bias: Bias = chosen
            .into_iter()
            .map(|(device, steps)| (device.clone(), random.gen_range(1..=*steps) as f64 * surrogate.step_nm))
            .collect();
        if taken.insert(key(surrogate, &bias)?) {
            vectors.push(bias);
        }
    }
    Ok(vectors.into_iter().enumerate().map(|(index, bias)| (format!("v{:02}", index + 1), bias)).collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Config;
    use crate::stages::dominant::Group;
    use crate::stages::surrogate::testing::made;
    use crate::stages::surrogate::Interaction;

    const DEVICES: [&str; 6] = ["MMPA0", "MMPA1", "MMPB0", "MMNA0", "MMNA1", "MMNB0"];

    /// a21oi_1's six devices at 15 legal lengths, with the pairs of its weak states
    fn a21oi() -> Surrogate {
        let structure = Group::Parallel(DEVICES.iter().map(|device| Group::Device(device.to_string())).collect());
        let mut surrogate =
            made(&DEVICES, 15, vec![structure.clone(), structure], |index, step, _| -0.01 * (index + step) as f64);
        for pair in [["MMPA0", "MMPB0"], ["MMPA1", "MMPB0"], ["MMPA0", "MMPA1"], ["MMNA0", "MMNA1"]] {
            let interaction = Interaction { devices: pair.map(String::from), measured: 0.5, term: 0.01 };
            surrogate.model.states[1].interactions.push(interaction);
        }
        surrogate
    }

    #[test]
    fn the_set_holds_two_or_more_biased_devices_and_no_calibration_vector() {
        let surrogate = a21oi();
        let set = set(&surrogate, 16180, 24).unwrap();
        assert_eq!(set.len(), 24);
        assert_eq!((set[0].0.as_str(), set[23].0.as_str()), ("v01", "v24"));
        let everything_last: Bias = DEVICES.iter().map(|device| (device.to_string(), 28.0)).collect();
        assert_eq!(set[0].1, everything_last);

        let calibration: Vec<_> =
            surrogate.calibration_vectors().unwrap().iter().map(|bias| key(&surrogate, bias).unwrap()).collect();
        assert_eq!(calibration.len(), 6 * 14 + 4);
        let mut seen = BTreeSet::new();
        for (name, bias) in &set {
            let steps = key(&surrogate, bias).unwrap();
            assert!(steps.len() >= 2, "{name} biases {steps:?}");
            assert!(!calibration.contains(&steps), "{name} is a calibration vector");
            assert!(seen.insert(steps), "{name} is drawn twice");
        }
    }

    #[test]
    fn the_set_is_the_same_in_ci_and_the_full_run_and_moves_with_the_seed() {
        let surrogate = a21oi();
        let read = |path: &str| Config::read(Some(std::path::Path::new(path))).unwrap();
        let (ci, full) = (read("config/ci.toml"), read("config/vubias.toml"));
        assert!(ci.cells.contains(&surrogate.cell) && full.cells.contains(&surrogate.cell));
        let ci_set = set(&surrogate, ci.verify.seed, ci.verify.vectors).unwrap();
        assert_eq!(ci_set, set(&surrogate, full.verify.seed, full.verify.vectors).unwrap());

        let other = set(&surrogate, ci.verify.seed + 1, ci.verify.vectors).unwrap();
        assert_eq!(other[0], ci_set[0]);
        assert_ne!(other[1..], ci_set[1..]);

        // the cell's name enters the draw, so that two cells of the same devices differ
        let renamed = Surrogate { cell: "sky130_fd_sc_hd__o21ai_1".into(), ..surrogate.clone() };
        assert_ne!(set(&renamed, ci.verify.seed, 24).unwrap()[1..], ci_set[1..]);
    }

    #[test]
    fn a_cell_without_two_biasable_devices_or_room_for_the_count_fails() {
        let structure = Group::Parallel(vec![Group::Device("MMN0".into()), Group::Device("MMP0".into())]);
        let two = made(&["MMN0", "MMP0"], 3, vec![structure.clone()], |_, step, _| -0.01 * step as f64);
        // two devices at two biased steps each give four vectors with both biased
        assert_eq!(set(&two, 1, 4).unwrap().len(), 4);
        let error = set(&two, 1, 5).unwrap_err().to_string();
        assert!(error.contains("gave 4 distinct validation vectors in 100000 draws, short of 5"), "{error}");

        let fixed = made(&["MMN0", "MMP0"], 1, vec![structure], |_, _, _| 0.0);
        let error = set(&fixed, 1, 24).unwrap_err().to_string();
        assert!(error.contains("has 0 devices with a legal bias"), "{error}");
    }
}
