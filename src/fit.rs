use anyhow::{bail, Result};
use nalgebra::{DMatrix, DVector};

/// singular values below this share of the largest leave the quadratic undetermined
const RANK_SHARE: f64 = 1e-10;

/// least-squares coefficients [c0, c1, c2] of c0 + c1 x + c2 x^2
pub fn quadratic(x: &[f64], y: &[f64]) -> Result<[f64; 3]> {
    if x.len() != y.len() {
        bail!("{} abscissae for {} values", x.len(), y.len());
    }
    if x.len() < 3 {
        bail!("a quadratic fit needs three points, {} given", x.len());
    }
    if x.iter().chain(y).any(|value| !value.is_finite()) {
        bail!("a point to fit is not finite");
    }

    // solved in x centred and scaled to the span, because powers of a narrow range of lengths are
    // nearly collinear, and then taken back to powers of x
    let low = x.iter().cloned().fold(f64::INFINITY, f64::min);
    let high = x.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let (centre, span) = ((low + high) / 2.0, high - low);
    if span <= 0.0 {
        bail!("every point to fit is at x = {low}");
    }
    let design = DMatrix::from_fn(x.len(), 3, |row, column| ((x[row] - centre) / span).powi(column as i32));
    let svd = design.svd(true, true);
    let largest = svd.singular_values.max();
    if svd.singular_values.min() < RANK_SHARE * largest {
        bail!("the points to fit lie at fewer than three distinct x");
    }
    let solution = match svd.solve(&DVector::from_column_slice(y), 0.0) {
        Ok(solution) => solution,
        Err(message) => bail!("least squares failed: {message}"),
    };
    let (a0, a1, a2) = (solution[0], solution[1] / span, solution[2] / (span * span));
    Ok([a0 - a1 * centre + a2 * centre * centre, a1 - 2.0 * a2 * centre, a2])
}

pub fn evaluate(coefficients: &[f64; 3], x: f64) -> f64 {
    coefficients[0] + x * (coefficients[1] + x * coefficients[2])
}

/// the largest of a set, a NaN counting as larger than any number
pub fn worst(values: &[f64]) -> Option<f64> {
    values.iter().map(|value| if value.is_nan() { f64::INFINITY } else { *value }).reduce(f64::max)
}

/// where x falls on an ascending grid: (index, fraction of the interval after it); a point on the grid,
/// within a billionth of the grid's magnitude, gives its own index and fraction 0
pub fn locate(grid: &[f64], x: f64) -> Option<(usize, f64)> {
    let (first, last) = (*grid.first()?, *grid.last()?);
    let tolerance = 1e-9 * first.abs().max(last.abs());
    if !(x >= first - tolerance && x <= last + tolerance) {
        return None;
    }
    if let Some(index) = grid.iter().position(|point| (point - x).abs() <= tolerance) {
        return Some((index, 0.0));
    }
    let index = grid.windows(2).position(|pair| pair[0] <= x && x <= pair[1])?;
    Some((index, (x - grid[index]) / (grid[index + 1] - grid[index])))
}

/// the value at a place that `locate` gave
pub fn blend(values: &[f64], (index, fraction): (usize, f64)) -> f64 {
    if fraction == 0.0 {
        values[index]
    } else {
        values[index] + fraction * (values[index + 1] - values[index])
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_exact_quadratic_is_recovered_on_a_length_grid() {
        let lengths: Vec<f64> = (0..15).map(|step| 0.15 + 0.002 * step as f64).collect();
        let coefficients = [9100.0, -61000.0, 160000.0];
        let values: Vec<f64> = lengths.iter().map(|&l| evaluate(&coefficients, l)).collect();
        let fitted = quadratic(&lengths, &values).unwrap();
        for (&l, &value) in lengths.iter().zip(&values) {
            assert!((evaluate(&fitted, l) - value).abs() < 1e-9 * value.abs(), "{fitted:?}");
        }
    }

    #[test]
    fn too_few_or_repeated_points_fail() {
        assert!(quadratic(&[0.15, 0.152], &[1.0, 2.0]).is_err());
        assert!(quadratic(&[0.15, 0.152, 0.15, 0.152], &[1.0, 2.0, 1.0, 2.0]).is_err());
        assert!(quadratic(&[0.15, 0.15, 0.15], &[1.0, 2.0, 3.0]).is_err());
        assert!(quadratic(&[0.15, 0.152, 0.154], &[1.0, f64::NAN, 3.0]).is_err());
        assert!(quadratic(&[0.15, 0.152, 0.154], &[1.0, 2.0]).is_err());
    }

    #[test]
    fn the_worst_value_is_found_in_either_order() {
        assert_eq!(worst(&[0.004, 0.009]), Some(0.009));
        assert_eq!(worst(&[0.009, 0.004]), Some(0.009));
        assert_eq!(worst(&[0.009, f64::NAN]), Some(f64::INFINITY));
        assert_eq!(worst(&[f64::NAN, 0.009]), Some(f64::INFINITY));
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn a_place_off_the_grid_and_in_the_last_interval_is_located() {
        let grid = [0.15, 0.152, 0.154];
        let values = [10.0, 14.0, 20.0];
        let (index, fraction) = locate(&grid, 0.1505).unwrap();
        assert_eq!(index, 0);
        assert!((fraction - 0.25).abs() < 1e-9);
        assert!((blend(&values, (index, fraction)) - 11.0).abs() < 1e-9);
        let last = locate(&grid, 0.1535).unwrap();
        assert_eq!(last.0, 1);
        assert!((blend(&values, last) - 18.5).abs() < 1e-9);
        assert_eq!(locate(&grid, 0.154), Some((2, 0.0)));
        assert_eq!(blend(&values, locate(&grid, 0.152 + 1e-12).unwrap()), 14.0);
        assert_eq!(locate(&grid, 0.1541), None);
        assert_eq!(locate(&grid, 0.1499), None);
        assert_eq!(locate(&grid, f64::NAN), None);
        assert_eq!(locate(&[], 0.15), None);
    }
}
