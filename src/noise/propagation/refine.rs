//! Refinement of the propagation axes: columns run, the table assembled, probes judged and
//! intervals split where they miss

use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;

use crate::run::Bench;
use super::super::curve::{Kind, WrittenCurve};
use super::super::immunity::starting_loads;
use super::super::margins::Receiver;
use super::super::query::LoadCurve;
use super::super::bound;
use super::deck::{Holding, Measured, read_columns};
use super::{Bump, END_BELOW, FILTER_SHARE, MAX_POINTS, NEAR, PROBE_BELOW, PROBE_SHARE, Propagation, SHARES, WIDTH_JUDGED, grid_heights, least_curve, starting_widths, state_curves};

/// Shares of the DC failing height judged between the grid rows, and the count of judge heights
pub const JUDGE_SHARES: [f64; 3] = [0.75, 0.825, 0.9];
pub const JUDGE_HEIGHTS: usize = 5;
/// Columns of one judge deck at most: ngspice's compose refused 1,135 values in one list and
/// took 576
pub const JUDGE_COLUMNS: usize = 96;

/// The decks of a round: grid columns, edge probes, and judge columns
#[derive(Debug, Clone, Copy, PartialEq)]
enum Deck {
    Grid,
    Probe,
    Judge,
}

/// The table of one arc and kind from every state's columns (one list a state, each in the
/// order of `widths` then `loads`): the endpoint is the lowest any state ran, and each entry
/// the largest bump over the states, with that bump's width. A grid height at or over the
/// endpoint holds the endpoint's bump.
#[allow(clippy::too_many_arguments)]
pub fn assemble(
    pin: &str,
    output: &str,
    kind: Kind,
    dc_height: f64,
    heights: &[f64],
    widths: &[f64],
    loads: &[f64],
    curve: &[f64],
    near: &[f64],
    top: f64,
    states: &[Vec<Measured>],
) -> Result<Propagation> {
    let columns = widths.len() * loads.len();
    if states.is_empty() || states.iter().any(|s| s.len() != columns) || curve.len() != columns {
        bail!("{pin} {} kind: columns missing for some state", kind.name());
    }
    let largest = |values: &mut dyn Iterator<Item = (f64, f64)>| values.fold((0.0f64, 0.0), |best, this| if this.0 > best.0 { this } else { best });
    let mut table = Propagation {
        pin: pin.to_string(),
        output: output.to_string(),
        kind,
        dc_height,
        heights: heights.to_vec(),
        widths: widths.to_vec(),
        loads: loads.to_vec(),
        bump: vec![0.0; heights.len() * columns],
        bump_width: vec![0.0; heights.len() * columns],
        near: near.to_vec(),
        near_bump: vec![0.0; near.len() * columns],
        near_width: vec![0.0; near.len() * columns],
        curve: curve.to_vec(),
        end_height: vec![0.0; columns],
        end_bump: vec![0.0; columns],
        end_width: vec![0.0; columns],
    };
    for column in 0..columns {
        let end = states.iter().map(|s| s[column].end_height).fold(f64::INFINITY, f64::min);
        let (bump, width) = largest(&mut states.iter().map(|s| (s[column].end_bump, s[column].end_width)));
        table.end_height[column] = end;
        table.end_bump[column] = bump;
        table.end_width[column] = width;
        let (w, l) = (column / loads.len(), column % loads.len());
        for (row, &level) in heights.iter().enumerate() {
            let at = table.entry(row, w, l);
            if level >= end {
                table.bump[at] = bump;
                table.bump_width[at] = width;
                continue;
            }
            let mut values = Vec::new();
            for state in states {
                let value = state[column].rows[row].ok_or_else(|| anyhow!("{pin} {} kind: {level:.4} V under the endpoint {end:.4} V was not run", kind.name()))?;
                values.push(value);
            }
            let (b, bw) = largest(&mut values.into_iter());
            table.bump[at] = b;
            table.bump_width[at] = bw;
        }
        for index in 0..near.len() {
            let at = index * columns + column;
            let level = table.near_height(index, w, l, top);
            let Some(level) = level.filter(|level| *level < end && *level > 0.0) else {
                table.near_bump[at] = bump;
                table.near_width[at] = width;
                continue;
            };
            let mut values = Vec::new();
            for state in states {
                let value = state[column]
                    .near
                    .get(index)
                    .copied()
                    .flatten()
                    .ok_or_else(|| anyhow!("{pin} {} kind: {level:.4} V under the endpoint {end:.4} V was not run", kind.name()))?;
                values.push(value);
            }
            let (b, bw) = largest(&mut values.into_iter());
            table.near_bump[at] = b;
            table.near_width[at] = bw;
        }
    }
    table.check()?;
    Ok(table)
}

/// A probe's verdict: the table read against direct runs at one width and load
#[derive(Debug, Clone, PartialEq)]
pub struct ProbeMiss {
    pub width: f64,
    pub load: f64,
    pub height: f64,
    pub written: (f64, f64),
    pub direct: (f64, f64),
    /// the larger of the height's and the width's miss as a share of `limit` times the bound
    pub share: f64,
}

/// A bump read from the table against a direct one: the larger of the height's miss over its
/// bound (5 % or 15 mV) and the width's over its (5 % or 2 ps, judged where the bump is at
/// least 15 mV high), each times `scale` (2 for refinement's half bound, 1 for the check).
pub fn miss_share(written: (f64, f64), direct: (f64, f64), scale: f64) -> f64 {
    let height = (written.0 - direct.0).abs() / bound(direct.0) * scale;
    let width = if direct.0 >= WIDTH_JUDGED { (written.1 - direct.1).abs() / (0.05 * direct.1).max(2e-12) * scale } else { 0.0 };
    height.max(width)
}

/// Probe columns: the geometric midpoint of every width interval at each load, then of every
/// load interval at each width
pub fn probe_points(widths: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let mut points = Vec::new();
    for pair in widths.windows(2) {
        for &load in loads {
            points.push(((pair[0] * pair[1]).sqrt(), load));
        }
    }
    for &width in widths {
        for pair in loads.windows(2) {
            points.push((width, (pair[0] * pair[1]).sqrt()));
        }
    }
    points
}

/// The geometric centre of every cell of the width and load grid
pub fn centre_points(widths: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let mut points = Vec::new();
    for w in widths.windows(2) {
        for l in loads.windows(2) {
            points.push(((w[0] * w[1]).sqrt(), (l[0] * l[1]).sqrt()));
        }
    }
    points
}

/// Where a table is judged once its edge probes pass: the edge probes and the cell centres
pub fn judge_points(widths: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let mut points = probe_points(widths, loads);
    points.extend(centre_points(widths, loads));
    points
}

/// Heights a judge column runs besides its endpoint, JUDGE_HEIGHTS of them, zero where there is
/// none: PROBE_SHARE and JUDGE_SHARES of the DC failing height, and the middle of the gap between
/// the highest grid row (the last share) and the lowest row above it, the deepest near row under
/// the curve or the top of the range where nothing fails. That gap is the widest stretch a
/// column is read across, up to 1 V at narrow widths.
pub fn judge_heights(dc_height: f64, here: f64, top: f64) -> Vec<f64> {
    let mut heights = vec![PROBE_SHARE * dc_height];
    heights.extend(JUDGE_SHARES.iter().map(|s| s * dc_height));
    let highest = SHARES[SHARES.len() - 1] * dc_height;
    let above = if here < top { here - NEAR[NEAR.len() - 1] } else { top };
    heights.push(if above - highest > 2.0 * NEAR[NEAR.len() - 1] { (highest + above) / 2.0 } else { 0.0 });
    heights
}

/// The heights judged at one probe from every state's direct runs, each with the largest bump over
/// the states and whether it is the run just under the curve (the endpoint, where there is a
/// curve), then each further height that every state ran under its endpoint. `rows` are the
/// heights of the rows the columns ran (a probe's) and `nears` those of their near runs (a judge
/// column's).
pub fn judged_cases(results: &[&Measured], here: f64, top: f64, rows: &[f64], nears: &[f64]) -> Vec<(bool, f64, (f64, f64))> {
    let largest = |values: &mut dyn Iterator<Item = (f64, f64)>| values.fold((0.0f64, 0.0), |b, t| if t.0 > b.0 { t } else { b });
    let end = results.iter().map(|m| m.end_height).fold(f64::INFINITY, f64::min);
    let mut cases = Vec::new();
    if here < top {
        cases.push((true, end, largest(&mut results.iter().map(|m| (m.end_bump, m.end_width)))));
    }
    for (index, &height) in rows.iter().enumerate() {
        if height > 0.0 && height < end && results.iter().all(|m| m.rows.get(index).copied().flatten().is_some()) {
            cases.push((false, height, largest(&mut results.iter().filter_map(|m| m.rows[index]))));
        }
    }
    for (index, &height) in nears.iter().enumerate() {
        if height > 0.0 && height < end && results.iter().all(|m| m.near.get(index).copied().flatten().is_some()) {
            cases.push((false, height, largest(&mut results.iter().filter_map(|m| m.near[index]))));
        }
    }
    cases
}

/// Everything the unit builds for propagation
#[derive(Debug, Clone, Default)]
pub struct PropagationRun {
    pub tables: Vec<Propagation>,
    /// arcs and kinds whose bumps stay under the filter, with the largest bump seen
    pub filtered: Vec<(String, String, Kind, f64)>,
    /// arcs and kinds still missing at MAX_POINTS, with their worst probe
    pub left_out: Vec<(String, String, Kind, ProbeMiss)>,
    pub record: Vec<String>,
    pub transients: usize,
}

/// What a pin and kind needs: its holdings (one a state) with their DC failing heights, and
/// its written arc curves
pub struct Arc<'c> {
    pub pin: String,
    pub output: String,
    pub kind: Kind,
    pub holdings: Vec<(Holding, f64)>,
    pub curves: &'c [WrittenCurve],
}

impl Bench<'_> {
    /// Propagation tables of the given arcs. Widths start from `starting_widths` and loads from
    /// the arc's curve loads (or the three starting loads of the timing grid where the kind has
    /// no curve); each round runs the new columns and probes every new interval's midpoint, for
    /// every arc at once, and an interval whose probe misses the table by more than half the
    /// bound is split, worst first, up to MAX_POINTS an axis. Once the edge probes stop splitting
    /// and pass the whole bound, the table is judged at `judge_points` and `judge_heights` in the
    /// same way, and a miss at a cell's centre splits both of its intervals.
    pub fn propagation(&self, receiver: Receiver, arcs: &[Arc], max_load: f64) -> Result<PropagationRun> {
        let top = self.corner.vdd;
        let key = |w: f64, l: f64| (w.to_bits(), l.to_bits());
        struct Plan {
            lists: Vec<Vec<LoadCurve>>,
            dc_height: f64,
            heights: Vec<f64>,
            widths: Vec<f64>,
            loads: Vec<f64>,
            grid: Vec<BTreeMap<(u64, u64), Measured>>,
            probes: Vec<BTreeMap<(u64, u64), Measured>>,
            judged: Vec<BTreeMap<(u64, u64), Measured>>,
            /// the edge probes pass, and the table is judged at judge_points from now on
            judging: bool,
            transients: usize,
            rounds: usize,
            done: Option<(Propagation, Option<ProbeMiss>)>,
        }
        let mut plans = Vec::new();
        for arc in arcs {
            let states = state_curves(arc.curves, &arc.pin, &arc.output, arc.kind);
            let dc_height = arc.holdings.iter().map(|h| h.1).fold(f64::INFINITY, f64::min);
            if !dc_height.is_finite() {
                bail!("{}-{} {}: no state to run", arc.pin, arc.output, arc.kind.name());
            }
            let mut loads: Vec<f64> = arc.curves.iter().filter(|c| c.pin == arc.pin && c.kind == arc.kind).map(|c| c.load).collect();
            loads.sort_by(f64::total_cmp);
            loads.dedup();
            if loads.is_empty() {
                loads = starting_loads(max_load).to_vec();
            }
            // the measured widths of the state that fails narrowest, at the lightest load
            let first = arc
                .curves
                .iter()
                .filter(|c| c.pin == arc.pin && c.kind == arc.kind && c.load == loads[0])
                .min_by(|a, b| a.narrowest.total_cmp(&b.narrowest));
            let measured: Vec<f64> = first.map(|c| c.points.iter().map(|p| p.0).collect()).unwrap_or_default();
            plans.push(Plan {
                lists: states.iter().map(|(_, list)| list.clone()).collect(),
                dc_height,
                heights: grid_heights(dc_height, top),
                widths: starting_widths(&measured),
                loads,
                grid: vec![BTreeMap::new(); arc.holdings.len()],
                probes: vec![BTreeMap::new(); arc.holdings.len()],
                judged: vec![BTreeMap::new(); arc.holdings.len()],
                judging: false,
                transients: 0,
                rounds: 0,
                done: None,
            });
        }

        while plans.iter().any(|p| p.done.is_none()) {
            // every arc's new columns and new probes, run together
            let mut jobs = Vec::new();
            let mut owners = Vec::new();
            for (number, (arc, plan)) in arcs.iter().zip(&plans).enumerate() {
                if plan.done.is_some() {
                    continue;
                }
                let probe_rows = [PROBE_SHARE * plan.dc_height];
                for (index, (holding, _)) in arc.holdings.iter().enumerate() {
                    let mut columns = Vec::new();
                    for &w in &plan.widths {
                        for &l in &plan.loads {
                            if !plan.grid[index].contains_key(&key(w, l)) {
                                let curve = least_curve(&plan.lists, w, l, top)?;
                                let nears = NEAR.iter().map(|d| if curve < top { (curve - d).max(0.0) } else { 0.0 }).collect();
                                columns.push((w, l, if curve < top { curve - END_BELOW } else { top }, nears));
                            }
                        }
                    }
                    if !columns.is_empty() {
                        jobs.push(self.propagation_job(receiver, holding, &columns, &plan.heights)?);
                        owners.push((number, index, Deck::Grid, columns));
                    }
                    let mut columns = Vec::new();
                    if plan.judging {
                        for (w, l) in judge_points(&plan.widths, &plan.loads) {
                            if !plan.judged[index].contains_key(&key(w, l)) {
                                let here = least_curve(&plan.lists, w, l, top)?;
                                columns.push((w, l, here.min(top) - PROBE_BELOW, judge_heights(plan.dc_height, here, top)));
                            }
                        }
                        for chunk in columns.chunks(JUDGE_COLUMNS) {
                            jobs.push(self.propagation_job(receiver, holding, chunk, &[])?);
                            owners.push((number, index, Deck::Judge, chunk.to_vec()));
                        }
                        continue;
                    }
                    for (w, l) in probe_points(&plan.widths, &plan.loads) {
                        if !plan.probes[index].contains_key(&key(w, l)) {
                            columns.push((w, l, least_curve(&plan.lists, w, l, top)?.min(top) - PROBE_BELOW, Vec::new()));
                        }
                    }
                    if !columns.is_empty() {
                        jobs.push(self.propagation_job(receiver, holding, &columns, &probe_rows)?);
                        owners.push((number, index, Deck::Probe, columns));
                    }
                }
            }
            let figures = self.runner.run_all(&jobs)?;
            for ((number, index, deck, columns), (figures, job)) in owners.into_iter().zip(figures.iter().zip(&jobs)) {
                let plan = &mut plans[number];
                let (rows, nears) = match deck {
                    Deck::Grid => (plan.heights.len(), NEAR.len()),
                    Deck::Probe => (1, 0),
                    Deck::Judge => (0, JUDGE_HEIGHTS),
                };
                let measured = read_columns(figures, columns.len(), rows, nears).map_err(|e| anyhow!("{}: {e:#}", job.label))?;
                plan.transients += figures.get("runs").copied().unwrap_or(0.0) as usize;
                let target = match deck {
                    Deck::Grid => &mut plan.grid[index],
                    Deck::Probe => &mut plan.probes[index],
                    Deck::Judge => &mut plan.judged[index],
                };
                for (column, result) in columns.iter().zip(measured) {
                    target.insert(key(column.0, column.1), result);
                }
            }

            for (arc, plan) in arcs.iter().zip(plans.iter_mut()) {
                if plan.done.is_some() {
                    continue;
                }
                plan.rounds += 1;
                let mut curve = Vec::new();
                let mut per_state: Vec<Vec<Measured>> = vec![Vec::new(); arc.holdings.len()];
                for &w in &plan.widths {
                    for &l in &plan.loads {
                        curve.push(least_curve(&plan.lists, w, l, top)?);
                        for (index, list) in per_state.iter_mut().enumerate() {
                            list.push(plan.grid[index][&key(w, l)].clone());
                        }
                    }
                }
                let table = assemble(&arc.pin, &arc.output, arc.kind, plan.dc_height, &plan.heights, &plan.widths, &plan.loads, &curve, &NEAR, top, &per_state)?;

                // each probe against the table; a miss splits the interval it lies in, and a miss
                // at a cell's centre splits both
                let mut worst: Option<ProbeMiss> = None;
                let mut split_widths: Vec<(f64, f64)> = Vec::new();
                let mut split_loads: Vec<(f64, f64)> = Vec::new();
                let points = if plan.judging { judge_points(&plan.widths, &plan.loads) } else { probe_points(&plan.widths, &plan.loads) };
                for (w, l) in points {
                    let here = least_curve(&plan.lists, w, l, top)?;
                    let cases = if plan.judging {
                        let results: Vec<&Measured> = plan.judged.iter().map(|p| &p[&key(w, l)]).collect();
                        judged_cases(&results, here, top, &[], &judge_heights(plan.dc_height, here, top))
                    } else {
                        let results: Vec<&Measured> = plan.probes.iter().map(|p| &p[&key(w, l)]).collect();
                        judged_cases(&results, here, top, &[PROBE_SHARE * plan.dc_height], &[])
                    };
                    for (_, height, direct) in cases {
                        let written = match table.answer(height, w, l, here, top)? {
                            Bump::Passes { height, width } => (height, width),
                            Bump::Fails { .. } => (f64::INFINITY, 0.0),
                        };
                        let share = miss_share(written, direct, 2.0);
                        if share > 1.0 {
                            if !plan.loads.contains(&l) {
                                split_loads.push((share, l));
                            }
                            if !plan.widths.contains(&w) {
                                split_widths.push((share, w));
                            }
                        }
                        if worst.as_ref().is_none_or(|m| share > m.share) {
                            worst = Some(ProbeMiss { width: w, load: l, height, written, direct, share });
                        }
                    }
                }
                let mut grew = false;
                for (axis, splits) in [(&mut plan.widths, &mut split_widths), (&mut plan.loads, &mut split_loads)] {
                    splits.sort_by(|a, b| b.0.total_cmp(&a.0));
                    let mut added: Vec<f64> = Vec::new();
                    for &(_, middle) in splits.iter() {
                        if axis.len() + added.len() >= MAX_POINTS {
                            break;
                        }
                        if !added.contains(&middle) {
                            added.push(middle);
                        }
                    }
                    if !added.is_empty() {
                        axis.extend(added);
                        axis.sort_by(f64::total_cmp);
                        grew = true;
                    }
                }
                if !grew {
                    // a table the edge probes pass goes on to be judged at the cell centres and
                    // between the rows, and is refined further where it misses there
                    let passes = worst.as_ref().is_none_or(|m| m.share <= 2.0);
                    if !plan.judging && passes && table.largest() >= FILTER_SHARE * self.header.nom_voltage {
                        plan.judging = true;
                    } else {
                        plan.done = Some((table, worst));
                    }
                }
            }
        }

        let mut run = PropagationRun::default();
        for (arc, plan) in arcs.iter().zip(plans) {
            let what = format!("{}-{} {}", arc.pin, arc.output, arc.kind.name());
            let (table, worst) = plan.done.expect("every arc is done");
            run.transients += plan.transients;
            let largest = table.largest();
            let worst_text = worst.as_ref().map_or("no probe".to_string(), |m| {
                format!(
                    "{:.2} of half the bound at {:.4} V, {:.1} ps, {:.3} fF (table {:.4} V {:.1} ps, ngspice {:.4} V {:.1} ps)",
                    m.share,
                    m.height,
                    m.width * 1e12,
                    m.load * 1e15,
                    m.written.0,
                    m.written.1 * 1e12,
                    m.direct.0,
                    m.direct.1 * 1e12
                )
            });
            run.record.push(format!(
                "{what} | {} heights, {} widths, {} loads after {} rounds; {} transients; largest bump {:.4} V; worst probe {worst_text}",
                table.heights.len(),
                table.widths.len(),
                table.loads.len(),
                plan.rounds,
                plan.transients,
                largest
            ));
            if largest < FILTER_SHARE * self.header.nom_voltage {
                run.filtered.push((arc.pin.clone(), arc.output.clone(), arc.kind, largest));
                continue;
            }
            match worst {
                // at the cap the probes are judged against the whole bound, as the check does
                Some(miss) if miss.share > 2.0 => run.left_out.push((arc.pin.clone(), arc.output.clone(), arc.kind, miss)),
                _ => run.tables.push(table),
            }
        }
        Ok(run)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn assembly_takes_the_largest_in_either_order_and_holds_the_endpoint_above_it() {
        let measured = |end: f64, bumps: [f64; 2]| Measured {
            end_height: end,
            end_bump: 0.9 - bumps[0],
            end_width: 60e-12,
            rows: vec![Some((bumps[0], 40e-12)), if end > 0.8 { Some((bumps[1], 50e-12)) } else { None }],
            near: vec![],
        };
        let one = vec![measured(0.998, [0.1, 0.3])];
        let two = vec![measured(0.79, [0.2, 0.0])];
        let heights = [0.4, 0.8];
        let a = assemble("A", "Y", Kind::Rise, 0.8, &heights, &[1e-10], &[1e-15], &[1.0], &[], 1.8, &[one.clone(), two.clone()]).unwrap();
        let b = assemble("A", "Y", Kind::Rise, 0.8, &heights, &[1e-10], &[1e-15], &[1.0], &[], 1.8, &[two, one]).unwrap();
        assert_eq!(a, b);
        // the endpoint is the lower of the two, and 0.8 V above it holds the larger endpoint bump
        assert_eq!(a.end_height[0], 0.79);
        assert!((a.end_bump[0] - 0.8).abs() < 1e-12);
        assert_eq!((a.bump[0], a.bump[1]), (0.2, a.end_bump[0]));
        // a state short of a column fails
        assert!(assemble("A", "Y", Kind::Rise, 0.8, &heights, &[1e-10, 2e-10], &[1e-15], &[1.0, 1.0], &[], 1.8, &[vec![measured(0.998, [0.1, 0.3])]]).is_err());
    }

    #[test]
    fn judge_points_and_heights_lie_off_the_grid_and_between_the_rows() {
        let centres = centre_points(&[1e-11, 4e-11, 1.6e-10], &[1e-15, 4e-15]);
        assert_eq!(centres.len(), 2);
        assert!((centres[1].0 - 8e-11).abs() < 1e-20 && (centres[1].1 - 2e-15).abs() < 1e-25);
        assert_eq!(judge_points(&[1e-11, 4e-11, 1.6e-10], &[1e-15, 4e-15]).len(), 4 + 3 + 2);
        // the shares of a 0.8 V DC failing height, then the middle of the gap above 0.76 V
        let heights = judge_heights(0.8, 1.7, 1.8);
        assert_eq!(heights.len(), JUDGE_HEIGHTS);
        assert!((heights[0] - 0.4).abs() < 1e-12 && (heights[3] - 0.72).abs() < 1e-12);
        assert!((heights[4] - (0.76 + 1.668) / 2.0).abs() < 1e-12);
        // where nothing fails the gap reaches the top of the range
        assert!((judge_heights(0.8, 1.8, 1.8)[4] - (0.76 + 1.8) / 2.0).abs() < 1e-12);
        // a gap just over and just under twice the deepest near row
        assert!(judge_heights(0.8, 0.76 + 0.032 + 0.0641, 1.8)[4] > 0.0);
        assert_eq!(judge_heights(0.8, 0.76 + 0.032 + 0.0639, 1.8)[4], 0.0);
    }

    #[test]
    fn judged_cases_take_the_largest_state_in_either_order_and_only_heights_every_state_ran() {
        let measured = |end: f64, near: Vec<Option<(f64, f64)>>| Measured { end_height: end, end_bump: end / 2.0, end_width: 50e-12, rows: vec![], near };
        let one = measured(0.99, vec![Some((0.10, 40e-12)), Some((0.30, 45e-12)), None]);
        let two = measured(0.97, vec![Some((0.15, 42e-12)), Some((0.20, 47e-12)), None]);
        let heights = [0.4, 0.8, 0.98];
        for results in [vec![&one, &two], vec![&two, &one]] {
            let cases = judged_cases(&results, 1.0, 1.8, &[], &heights);
            // the endpoint is the lower one, with the larger endpoint bump; 0.98 V lies above it
            assert_eq!(cases.len(), 3);
            assert_eq!(cases[0], (true, 0.97, (0.495, 50e-12)));
            assert_eq!(cases[1], (false, 0.4, (0.15, 42e-12)));
            assert_eq!(cases[2], (false, 0.8, (0.30, 45e-12)));
        }
        // a height one state did not run is not judged, and with no curve the endpoint is not
        let short = measured(0.99, vec![Some((0.10, 40e-12)), None, None]);
        let cases = judged_cases(&[&one, &short], 1.8, 1.8, &[], &heights);
        assert_eq!(cases, vec![(false, 0.4, (0.10, 40e-12))]);
    }

    #[test]
    fn miss_shares_just_past_each_limit() {
        // 15 mV under 300 mV, 5 % over; width 2 ps under 40 ps, 5 % over, judged from 15 mV
        assert!(miss_share((0.2149, 50e-12), (0.2, 50e-12), 1.0) <= 1.0);
        assert!(miss_share((0.2151, 50e-12), (0.2, 50e-12), 1.0) > 1.0);
        assert!(miss_share((0.5249, 50e-12), (0.5, 50e-12), 1.0) <= 1.0);
        assert!(miss_share((0.4749, 50e-12), (0.5, 50e-12), 1.0) > 1.0);
        assert!(miss_share((0.5, 31.9e-12), (0.5, 30e-12), 1.0) <= 1.0);
        assert!(miss_share((0.5, 32.1e-12), (0.5, 30e-12), 1.0) > 1.0);
        assert!(miss_share((0.5, 105.1e-12), (0.5, 100e-12), 1.0) > 1.0);
        // a bump under 15 mV is judged by its height alone
        assert!(miss_share((0.014, 90e-12), (0.014, 30e-12), 1.0) <= 1.0);
        // refinement's half bound
        assert!(miss_share((0.2076, 50e-12), (0.2, 50e-12), 2.0) > 1.0);
    }
}
