//! A written table read as a consumer reads it, and its bound (Fogline specification, section 3.2)

/// The bound of the arcs check and of Fogline specification section 3.2.
pub const ARCS_PCT: f64 = 5.0;
pub const ARCS_ABS: f64 = 2e-12;

/// Bilinear interpolation as STA tools do, extrapolating linearly past the ends.
pub fn interpolate(xs: &[f64], ys: &[f64], table: &[Vec<f64>], x: f64, y: f64) -> f64 {
    fn bracket(axis: &[f64], value: f64) -> (usize, f64) {
        let mut i = 0;
        while i + 2 < axis.len() && value > axis[i + 1] {
            i += 1;
        }
        let fraction = (value - axis[i]) / (axis[i + 1] - axis[i]);
        (i, fraction)
    }
    let (i, fx) = bracket(xs, x);
    let (j, fy) = bracket(ys, y);
    let low = table[i][j] + (table[i][j + 1] - table[i][j]) * fy;
    let high = table[i + 1][j] + (table[i + 1][j + 1] - table[i + 1][j]) * fy;
    low + (high - low) * fx
}

pub fn within(value: f64, reference: f64, pct: f64, absolute: f64) -> bool {
    (value - reference).abs() <= (reference.abs() * pct / 100.0).max(absolute)
}


#[cfg(test)]
mod tests {
    use super::*;

    fn corners_table() -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        // every corner differs, and the surface is not bilinear overall
        let xs = vec![1.0, 2.0, 4.0];
        let ys = vec![10.0, 20.0, 50.0];
        let table = vec![vec![1.0, 2.0, 5.0], vec![3.0, 7.0, 11.0], vec![4.0, 13.0, 17.0]];
        (xs, ys, table)
    }

    #[test]
    fn interpolation_on_and_off_the_grid() {
        let (xs, ys, table) = corners_table();
        for (i, &x) in xs.iter().enumerate() {
            for (j, &y) in ys.iter().enumerate() {
                assert_eq!(interpolate(&xs, &ys, &table, x, y), table[i][j]);
            }
        }
        // off the grid in both axes, first interval: 1.5, 15
        let value = interpolate(&xs, &ys, &table, 1.5, 15.0);
        let expected = 0.25 * (1.0 + 2.0 + 3.0 + 7.0);
        assert!((value - expected).abs() < 1e-12, "{value}");
        // last interval of both axes: x = 3 (half), y = 35 (half)
        let value = interpolate(&xs, &ys, &table, 3.0, 35.0);
        let expected = 0.25 * (7.0 + 11.0 + 13.0 + 17.0);
        assert!((value - expected).abs() < 1e-12, "{value}");
        // unequal fractions in the last interval: x = 3.5 (0.75), y = 26 (0.2)
        let low = 7.0 + (11.0 - 7.0) * 0.2;
        let high = 13.0 + (17.0 - 13.0) * 0.2;
        let value = interpolate(&xs, &ys, &table, 3.5, 26.0);
        assert!((value - (low + (high - low) * 0.75)).abs() < 1e-12, "{value}");
        // swapped fractions catch a transposed table
        let swapped = interpolate(&xs, &ys, &table, 2.0 + 2.0 * 0.2, 20.0 + 30.0 * 0.75);
        assert!((swapped - value).abs() > 0.1);
    }
}
