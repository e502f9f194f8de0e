use anyhow::{Result, anyhow, bail};

use crate::logic::{State, when_of};
use super::immunity::POINTS;
use super::{FIRST_SHARE, bound};
use super::curve::Curve;

pub const TABLE_WIDTHS: usize = 12;
/// Widths of a compact table, for a cell whose whole tables do not fit its file
pub const COMPACT_WIDTHS: usize = 6;

/// A curve's failing height as a table entry: the top of the range (VDD) where the arc is
/// immune, at or below its narrowest failing width, or where the curve lies above VDD.
pub fn table_height(curve: &Curve, width: f64, vdd: f64) -> f64 {
    match curve.fit {
        Some(fit) => crate::noise::query::LoadCurve { load: curve.load, fit, narrowest: curve.narrowest * 1e9 }.at(width * 1e9, vdd),
        None => vdd,
    }
}

/// The shared index of one pin's tables of one kind: the loads of its curves, and widths from
/// just above the narrowest failing width at any load to the widest measured point, POINTS of
/// them geometric. A width interval gains its geometric midpoint, worst first, while a straight
/// line between its ends misses a curve there by more than half the bound of section 5.1 (an
/// interval with an end in a curve's immune part is left, as that step is the table's rule),
/// up to TABLE_WIDTHS. A compact index has COMPACT_WIDTHS geometric widths over the same span
/// and the three loads of `compact_loads`. Widths in seconds, loads in farads.
pub fn table_index(curves: &[&Curve], vdd: f64, compact: bool) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut loads: Vec<f64> = curves.iter().map(|c| c.load).collect();
    loads.sort_by(f64::total_cmp);
    loads.dedup();
    if compact && loads.len() > 3 {
        loads = compact_loads(&loads);
    }
    let fitted: Vec<&&Curve> = curves.iter().filter(|c| c.fit.is_some()).collect();
    if fitted.is_empty() {
        bail!("no fitted curve to index");
    }
    let first = fitted.iter().map(|c| c.narrowest).fold(f64::INFINITY, f64::min) * FIRST_SHARE;
    let last = fitted.iter().flat_map(|c| c.points.iter().map(|p| p.0)).fold(0.0, f64::max);
    if !(last > first) {
        bail!("the widest point {last:e} s does not lie past the narrowest failing width {first:e} s");
    }
    let count = if compact { COMPACT_WIDTHS } else { POINTS };
    let ratio = (last / first).powf(1.0 / (count - 1) as f64);
    let mut widths: Vec<f64> = (0..count).map(|i| first * ratio.powi(i as i32)).collect();
    *widths.last_mut().expect("widths") = last;
    while !compact && widths.len() < TABLE_WIDTHS {
        let mut worst: Option<(f64, f64)> = None;
        for pair in widths.windows(2) {
            let middle = (pair[0] * pair[1]).sqrt();
            for curve in &fitted {
                if pair[0] <= curve.narrowest {
                    continue;
                }
                let miss = chord_miss(curve, pair[0], pair[1], vdd);
                if miss > 1.0 && worst.is_none_or(|(w, _)| miss > w) {
                    worst = Some((miss, middle));
                }
            }
        }
        let Some((_, middle)) = worst else { break };
        widths.push(middle);
        widths.sort_by(f64::total_cmp);
    }
    Ok((widths, loads))
}

/// How far a straight line between a curve's table entries at two widths misses the curve at
/// their geometric midpoint, as a share of half the bound of section 5.1 there.
pub fn chord_miss(curve: &Curve, low: f64, high: f64, vdd: f64) -> f64 {
    let middle = (low * high).sqrt();
    let share = (middle - low) / (high - low);
    let [a, b, direct] = [low, high, middle].map(|w| table_height(curve, w, vdd));
    (a + share * (b - a) - direct).abs() / (bound(direct) / 2.0)
}

/// The loads of a compact table: the first, the last, and the one nearest their geometric
/// middle, which are the three loads every load axis starts with.
pub fn compact_loads(loads: &[f64]) -> Vec<f64> {
    let (first, last) = (loads[0], loads[loads.len() - 1]);
    let middle = (first * last).sqrt();
    let nearest = loads[1..loads.len() - 1]
        .iter()
        .copied()
        .min_by(|a, b| (a.ln() - middle.ln()).abs().total_cmp(&(b.ln() - middle.ln()).abs()))
        .unwrap_or(first);
    let mut kept = vec![first, nearest, last];
    kept.dedup();
    kept
}

/// A timing group's table on a shared index: at each width (row) and load (column) the least
/// failing height over the group's states. Every state needs a curve at every load.
pub fn table_values(curves: &[&Curve], widths: &[f64], loads: &[f64], vdd: f64) -> Result<Vec<Vec<f64>>> {
    let mut states: Vec<&State> = curves.iter().map(|c| &c.state).collect();
    states.sort();
    states.dedup();
    if states.is_empty() {
        bail!("no state to take the least of");
    }
    let mut rows = vec![vec![f64::INFINITY; loads.len()]; widths.len()];
    for state in states {
        for (column, &load) in loads.iter().enumerate() {
            let curve = curves
                .iter()
                .find(|c| c.state == *state && c.load == load)
                .ok_or_else(|| anyhow!("the state {} has no curve at {:.3} fF", when_of(state), load * 1e15))?;
            for (row, &width) in widths.iter().enumerate() {
                rows[row][column] = rows[row][column].min(table_height(curve, width, vdd));
            }
        }
    }
    Ok(rows)
}
