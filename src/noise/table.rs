use anyhow::{Result, anyhow, bail};

use crate::logic::{State, when_of};
use super::immunity::POINTS;
use super::{FIRST_SHARE, bound};
use super::curve::Curve;
use super::query::{LoadCurve, between_loads, curve_at};

pub const TABLE_WIDTHS: usize = 12;
pub const TABLE_LOADS: usize = 12;
/// A width placed next to a narrowest failing width lies this share above it, which survives
/// the four significant digits of the written index
pub const JUST_ABOVE: f64 = 1.001;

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

/// A table on an index: the query's answer at each width (row) and load (column).
pub fn table_values(states: &[StateCurves], widths: &[f64], loads: &[f64], vdd: f64) -> Vec<Vec<f64>> {
    widths.iter().map(|&width| loads.iter().map(|&load| least(states, width, load, vdd)).collect()).collect()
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
    let values = table_values(states, widths, loads, vdd);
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

/// The shared index of one pin's tables of one kind, with the worst reading on it. Widths in
/// seconds, loads in farads.
#[derive(Debug, Clone, PartialEq)]
pub struct Index {
    pub widths: Vec<f64>,
    pub loads: Vec<f64>,
    pub worst: Miss,
}

impl Index {
    /// Whether every reading of every table lies within half the bound
    pub fn holds(&self) -> bool {
        self.worst.share <= 1.0
    }
}

/// The index of one pin and kind's tables (each a timing group's member curves). It starts at the
/// curves' loads and POINTS geometric widths from just above the least narrowest failing width to
/// the widest measured point. While a table's reading misses the query, a point goes in where it
/// misses most, up to TABLE_WIDTHS and TABLE_LOADS. An index that still misses is returned as it
/// stands, and the caller leaves its tables out.
pub fn table_index(tables: &[Vec<&Curve>], vdd: f64) -> Result<Index> {
    let (states, mut loads) = table_states(tables)?;
    let fitted = || tables.iter().flatten().filter(|c| c.fit.is_some());
    let first = fitted().map(|c| c.narrowest).fold(f64::INFINITY, f64::min) * FIRST_SHARE;
    let last = fitted().flat_map(|c| c.points.iter().map(|p| p.0)).fold(0.0, f64::max);
    if !(last > first) {
        bail!("the widest point {last:e} s does not lie past the narrowest failing width {first:e} s");
    }
    let ratio = (last / first).powf(1.0 / (POINTS - 1) as f64);
    let mut widths: Vec<f64> = (0..POINTS).map(|i| first * ratio.powi(i as i32)).collect();
    *widths.last_mut().expect("widths") = last;

    loop {
        let (table, probe, miss, all) = worst(&states, &widths, &loads, vdd);
        if miss.share <= 1.0 {
            return Ok(Index { widths, loads, worst: miss });
        }
        // At a cell's centre the axis along which that cell's edge readings miss more is split,
        // or the other where it is full.
        let (i, j, order) = match probe {
            Probe::Width(i, j) => (i, j, vec![Axis::Width]),
            Probe::Load(i, j) => (i, j, vec![Axis::Load]),
            Probe::Centre(i, j) => {
                let edge = |wanted: [Probe; 2]| all.iter().filter(|(p, _)| wanted.contains(p)).map(|(_, m)| m.share).fold(0.0, f64::max);
                let across = edge([Probe::Width(i, j), Probe::Width(i, j + 1)]);
                let along = edge([Probe::Load(i, j), Probe::Load(i + 1, j)]);
                (i, j, if across >= along { vec![Axis::Width, Axis::Load] } else { vec![Axis::Load, Axis::Width] })
            }
        };
        let added = order.into_iter().any(|axis| match axis {
            Axis::Width if widths.len() < TABLE_WIDTHS => {
                let point = width_split(&states[table], widths[i], widths[i + 1], miss.load);
                split(&mut widths, i, point)
            }
            Axis::Load if loads.len() < TABLE_LOADS => {
                let point = (loads[j] + loads[j + 1]) / 2.0;
                split(&mut loads, j, point)
            }
            _ => false,
        });
        if !added {
            return Ok(Index { widths, loads, worst: miss });
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Axis {
    Width,
    Load,
}

/// A point into the interval that starts at `i`, where it lies strictly inside.
fn split(axis: &mut Vec<f64>, i: usize, point: f64) -> bool {
    let inside = point > axis[i] && point < axis[i + 1];
    if inside {
        axis.insert(i + 1, point);
    }
    inside
}

/// The width that splits an interval of a table: just above the least narrowest failing width of
/// its states at that load where one lies in it, as the table steps from VDD there, otherwise the
/// midpoint.
fn width_split(states: &[StateCurves], low: f64, high: f64, load: f64) -> f64 {
    let step = states
        .iter()
        .filter_map(|curves| curve_at(curves, load).ok())
        .map(|curve| curve.narrowest * 1e-9)
        .filter(|&narrowest| narrowest >= low && narrowest * JUST_ABOVE < high)
        .fold(f64::INFINITY, f64::min);
    if step.is_finite() { step * JUST_ABOVE } else { (low + high) / 2.0 }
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
    fn a_step_that_moves_with_the_load_is_refined_alike_in_either_order() {
        // Each load's table steps from VDD at its narrowest failing width, 55 ps at 1 fF and
        // 62 ps at 2 fF, where the curve reaches VDD and falls steeply.
        let curves = vec![curve(true, 1e-15, fit(0.8, 0.02, 0.035), 55e-12), curve(true, 2e-15, fit(0.8, 0.02, 0.042), 62e-12)];
        let mut reversed = curves.clone();
        reversed.reverse();
        let index = table_index(&[curves.iter().collect()], 1.8).unwrap();
        assert_eq!(index, table_index(&[reversed.iter().collect()], 1.8).unwrap());
        assert!(index.holds(), "{index:?}");
        assert!(index.widths.len() <= TABLE_WIDTHS && index.loads.len() <= TABLE_LOADS);
        assert!(index.widths.windows(2).all(|pair| pair[0] < pair[1]) && index.loads.windows(2).all(|pair| pair[0] < pair[1]));
        assert!((index.widths[0] - 57.75e-12).abs() < 1e-18 && index.widths[index.widths.len() - 1] == 0.3e-9);
        // a width just above the heavier load's narrowest failing width
        assert!(index.widths.iter().any(|w| (w - 62e-12 * JUST_ABOVE).abs() < 1e-18), "{:?}", index.widths);
        let check = table_check(&[curves.iter().collect()], &index.widths, &index.loads, 1.8).unwrap();
        assert_eq!(check, index.worst);
    }

    #[test]
    fn a_step_far_below_vdd_cannot_be_brought_in() {
        // at 2 fF nothing fails up to 300 ps, and just past it the curve is 1 V under VDD
        let curves = vec![curve(true, 1e-15, fit(0.8, 0.001, 0.0), 100e-12), curve(true, 2e-15, fit(0.8, 0.001, 0.0), 300e-12)];
        let index = table_index(&[curves.iter().collect()], 1.8).unwrap();
        assert!(!index.holds() && index.worst.share > 1.0, "{index:?}");
        assert_eq!(index.widths.len(), TABLE_WIDTHS);
        assert!(index.loads.len() <= TABLE_LOADS);
    }

    #[test]
    fn missing_or_garbled_curves_fail() {
        let widths = [0.1e-9, 0.3e-9];
        let loads = [1e-15, 3e-15, 5e-15];
        let (a, b) = (falling(true, 0.02), falling(false, 0.03));
        // a state with no curve at one of the loads
        let short: Vec<&Curve> = a.iter().chain(b.iter().take(2)).collect();
        assert!(table_index(&[short.clone()], 1.8).is_err());
        assert!(table_check(&[short], &widths, &loads, 1.8).is_err());
        // no table, a table of immune curves only, and a widest point short of the first width
        assert!(table_index(&[], 1.8).is_err());
        let immune: Vec<Curve> = a.iter().map(|c| Curve { fit: None, immune: true, ..c.clone() }).collect();
        assert!(table_index(&[immune.iter().collect()], 1.8).is_err());
        let narrow: Vec<Curve> = a.iter().map(|c| Curve { points: vec![(40e-12, 1.7)], ..c.clone() }).collect();
        assert!(table_index(&[narrow.iter().collect()], 1.8).is_err());
    }
}
