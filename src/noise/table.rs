use anyhow::{Result, anyhow, bail};

use crate::logic::{State, when_of};
use super::immunity::POINTS;
use super::{FIRST_SHARE, bound};
use super::curve::Curve;
use super::query::{LoadCurve, between_loads};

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

/// One state's curves as the query reads them
pub type StateCurves = Vec<LoadCurve>;

/// The states of each table of one pin and kind, from the timing groups' member curves, and the
/// loads of their curves. Immune curves are left out as the noise file leaves them out, and every
/// state must have a curve at every load.
pub fn table_states(tables: &[Vec<&Curve>]) -> Result<(Vec<Vec<StateCurves>>, Vec<f64>)> {
    let mut loads: Vec<f64> = tables.iter().flatten().filter(|c| c.fit.is_some()).map(|c| c.load).collect();
    loads.sort_by(f64::total_cmp);
    loads.dedup();
    if tables.is_empty() || loads.is_empty() {
        bail!("no fitted curve to make a table of");
    }
    let mut out = Vec::new();
    for members in tables {
        let mut states: Vec<&State> = members.iter().filter(|c| c.fit.is_some()).map(|c| &c.state).collect();
        states.sort();
        states.dedup();
        if states.is_empty() {
            bail!("a table has no fitted curve");
        }
        let mut table = Vec::new();
        for state in states {
            let mut curves = Vec::new();
            for &load in &loads {
                let curve = members
                    .iter()
                    .filter(|c| c.state == *state && c.load == load)
                    .find_map(|c| c.fit.map(|fit| LoadCurve { load, fit, narrowest: c.narrowest * 1e9 }))
                    .ok_or_else(|| anyhow!("the state {} has no curve at {:.3} fF", when_of(state), load * 1e15))?;
                curves.push(curve);
            }
            table.push(curves);
        }
        out.push(table);
    }
    Ok((out, loads))
}

/// The query's answer for a table at a width in seconds and a load in farads: the least over its
/// states, each read between loads, and VDD where no glitch within the rails fails.
pub fn least(states: &[StateCurves], width: f64, load: f64, vdd: f64) -> f64 {
    states
        .iter()
        .map(|curves| between_loads(curves, load, width * 1e9, vdd).ok().flatten().unwrap_or(vdd))
        .fold(vdd, f64::min)
}

/// Bilinear interpolation inside a table, as a consumer reads it.
pub fn reading(widths: &[f64], loads: &[f64], values: &[Vec<f64>], width: f64, load: f64) -> f64 {
    fn bracket(axis: &[f64], value: f64) -> (usize, f64) {
        if axis.len() < 2 {
            return (0, 0.0);
        }
        let i = axis.windows(2).position(|pair| value <= pair[1]).unwrap_or(axis.len() - 2);
        (i, (value - axis[i]) / (axis[i + 1] - axis[i]))
    }
    let (i, across) = bracket(widths, width);
    let (j, along) = bracket(loads, load);
    let row = |i: usize| match values[i].get(j + 1) {
        Some(next) => values[i][j] + (next - values[i][j]) * along,
        None => values[i][j],
    };
    match values.get(i + 1) {
        Some(_) => row(i) + (row(i + 1) - row(i)) * across,
        None => row(i),
    }
}

/// A reading against the query's answer there, as a share of half the bound of section 5.1 at
/// that answer. Widths in seconds, loads in farads.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Miss {
    pub share: f64,
    pub width: f64,
    pub load: f64,
    pub table: f64,
    pub query: f64,
}

impl Miss {
    pub fn words(&self) -> String {
        format!(
            "worst reading at {:.1} ps and {:.3} fF: table {:.4} V, query {:.4} V, {:.2} of half the bound of 5 % or 15 mV",
            self.width * 1e12,
            self.load * 1e15,
            self.table,
            self.query,
            self.share
        )
    }
}

/// Where a reading is taken, by the first point of its intervals: between two widths at a load,
/// between two loads at a width, or at a cell's centre.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Probe {
    Width(usize, usize),
    Load(usize, usize),
    Centre(usize, usize),
}

/// Every reading of one table: the midpoint of each width interval at each load, of each load
/// interval at each width, and each cell's centre.
fn probes(states: &[StateCurves], widths: &[f64], loads: &[f64], vdd: f64) -> Vec<(Probe, Miss)> {
    let values: Vec<Vec<f64>> = widths.iter().map(|&width| loads.iter().map(|&load| least(states, width, load, vdd)).collect()).collect();
    let miss = |width: f64, load: f64| {
        let table = reading(widths, loads, &values, width, load);
        let query = least(states, width, load, vdd);
        Miss { share: (table - query).abs() / (bound(query) / 2.0), width, load, table, query }
    };
    let middle = |axis: &[f64], i: usize| (axis[i] + axis[i + 1]) / 2.0;
    let mut out = Vec::new();
    for i in 0..widths.len() {
        for j in 0..loads.len() {
            if i + 1 < widths.len() {
                out.push((Probe::Width(i, j), miss(middle(widths, i), loads[j])));
            }
            if j + 1 < loads.len() {
                out.push((Probe::Load(i, j), miss(widths[i], middle(loads, j))));
            }
            if i + 1 < widths.len() && j + 1 < loads.len() {
                out.push((Probe::Centre(i, j), miss(middle(widths, i), middle(loads, j))));
            }
        }
    }
    out
}

/// The worst reading over every table, with its table and place. The first of equal misses is
/// kept.
fn worst(tables: &[Vec<StateCurves>], widths: &[f64], loads: &[f64], vdd: f64) -> (usize, Probe, Miss, Vec<(Probe, Miss)>) {
    let mut found: Option<(usize, Probe, Miss, Vec<(Probe, Miss)>)> = None;
    for (table, states) in tables.iter().enumerate() {
        let all = probes(states, widths, loads, vdd);
        let Some(&(probe, miss)) = all.iter().reduce(|worst, this| if this.1.share > worst.1.share { this } else { worst }) else { continue };
        if found.as_ref().is_none_or(|(.., worst, _)| miss.share > worst.share) {
            found = Some((table, probe, miss, all));
        }
    }
    found.unwrap_or((0, Probe::Width(0, 0), Miss { share: 0.0, width: 0.0, load: 0.0, table: vdd, query: vdd }, Vec::new()))
}

/// The table check: the worst reading of the tables of one pin and kind on an index, against the
/// query's answer there.
pub fn table_check(tables: &[Vec<&Curve>], widths: &[f64], loads: &[f64], vdd: f64) -> Result<Miss> {
    let (states, _) = table_states(tables)?;
    Ok(worst(&states, widths, loads, vdd).2)
}


#[cfg(test)]
mod tests {
    use super::*;
    use crate::noise::{Fit, Kind};

    fn curve(state: bool, load: f64, fit: Fit, narrowest: f64) -> Curve {
        Curve {
            pin: "A1".into(),
            output: "Y".into(),
            state: vec![("B1".into(), state)],
            kind: Kind::Rise,
            load,
            dc_height: fit.height,
            immune: false,
            narrowest,
            points: vec![(1.05 * narrowest, 1.7), (0.3e-9, fit.height + 0.01)],
            fit: Some(fit),
            transients: 0,
            seconds: 0.0,
        }
    }

    fn fit(height: f64, area: f64, width: f64) -> Fit {
        Fit { height, area, width, residual: 0.0 }
    }

    /// One state at 1, 3 and 5 fF, 0.9 + a / w to 0.8 + a / w, so that only the width midpoints
    /// miss and the lowest load misses most.
    fn falling(state: bool, area: f64) -> Vec<Curve> {
        [(1e-15, 0.9), (3e-15, 0.85), (5e-15, 0.8)].map(|(load, height)| curve(state, load, fit(height, area, 0.0), 50e-12)).to_vec()
    }

    #[test]
    fn readings_are_bilinear_off_the_grid_and_in_the_last_interval() {
        // every corner differs, and the surface is not bilinear overall
        let widths = [1.0, 2.0, 4.0];
        let loads = [10.0, 20.0, 50.0];
        let values = vec![vec![1.0, 2.0, 5.0], vec![3.0, 7.0, 11.0], vec![4.0, 13.0, 17.0]];
        for (i, &w) in widths.iter().enumerate() {
            for (j, &l) in loads.iter().enumerate() {
                assert_eq!(reading(&widths, &loads, &values, w, l), values[i][j]);
            }
        }
        assert!((reading(&widths, &loads, &values, 1.5, 15.0) - 0.25 * (1.0 + 2.0 + 3.0 + 7.0)).abs() < 1e-12);
        // last interval of both axes, unequal fractions: 3.5 (0.75), 26 (0.2)
        let (low, high) = (7.0 + 4.0 * 0.2, 13.0 + 4.0 * 0.2);
        let value = reading(&widths, &loads, &values, 3.5, 26.0);
        assert!((value - (low + (high - low) * 0.75)).abs() < 1e-12, "{value}");
        // swapped fractions would catch a transposed table
        assert!((reading(&widths, &loads, &values, 2.4, 42.5) - value).abs() > 0.1);
    }

    #[test]
    fn a_reading_just_past_half_the_bound_misses() {
        // Between 0.1 and 0.3 ns the chord of a / w misses its midpoint by (5/3) a, against a
        // limit of 2.5 % of 0.8 + 5 a at 5 fF, which is reached at a = 0.02 / 1.5417 = 0.012973.
        let widths = [0.1e-9, 0.3e-9];
        let loads = [1e-15, 3e-15, 5e-15];
        for (area, past) in [(0.0129, false), (0.0131, true)] {
            let curves = falling(true, area);
            let miss = table_check(&[curves.iter().collect()], &widths, &loads, 1.8).unwrap();
            assert_eq!(miss.share > 1.0, past, "area {area}: {miss:?}");
            let query = 0.8 + 5.0 * area;
            assert!((miss.query - query).abs() < 1e-12 && (miss.table - miss.query - 5.0 / 3.0 * area).abs() < 1e-12, "{miss:?}");
            assert!((miss.share - 5.0 / 3.0 * area / (0.025 * query)).abs() < 1e-9);
            assert_eq!((miss.width, miss.load), (0.2e-9, 5e-15));
        }
    }

    #[test]
    fn the_worst_reading_is_the_same_in_either_order() {
        let widths = [0.1e-9, 0.3e-9];
        let loads = [1e-15, 3e-15, 5e-15];
        let (small, large) = (falling(true, 0.02), falling(false, 0.03));
        let one = table_check(&[small.iter().collect(), large.iter().collect()], &widths, &loads, 1.8).unwrap();
        let two = table_check(&[large.iter().collect(), small.iter().collect()], &widths, &loads, 1.8).unwrap();
        assert_eq!(one, two);
        assert!((one.query - (0.8 + 5.0 * 0.03)).abs() < 1e-12, "{one:?}");
        // the same two states in one table: the least of them, here the larger area everywhere
        let both: Vec<&Curve> = small.iter().chain(large.iter()).collect();
        let least = table_check(&[both], &widths, &loads, 1.8).unwrap();
        assert!((least.query - (0.8 + 5.0 * 0.02)).abs() < 1e-12, "{least:?}");
    }

    #[test]
    fn missing_or_garbled_curves_fail() {
        let widths = [0.1e-9, 0.3e-9];
        let loads = [1e-15, 3e-15, 5e-15];
        let (a, b) = (falling(true, 0.02), falling(false, 0.03));
        // a state with no curve at one of the loads, no table, and a table of immune curves only
        let short: Vec<&Curve> = a.iter().chain(b.iter().take(2)).collect();
        assert!(table_check(&[short], &widths, &loads, 1.8).is_err());
        assert!(table_check(&[], &widths, &loads, 1.8).is_err());
        let immune: Vec<Curve> = a.iter().map(|c| Curve { fit: None, immune: true, ..c.clone() }).collect();
        assert!(table_check(&[immune.iter().collect()], &widths, &loads, 1.8).is_err());
    }
}
