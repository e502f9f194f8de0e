//! Propagated bumps: the output's inward excursion for a glitch that passes, over input height,
//! width and output load (Fogline specification, sections 4.6 and 4.7)

use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;

use crate::liberty::syntax::{self, Group};
use crate::logic::{State, when_of};
use crate::run::{Bench, Figures, Job, deck, geometric};
use super::curve::{Kind, WrittenCurve};
use super::immunity::{START, glitch_lines, starting_loads};
use super::margins::Receiver;
use super::query::LoadCurve;
use super::bound;

/// The width axis before refinement: 8 geometric widths over this span, merged with the arc's
/// measured immunity widths inside it
pub const WIDTH_FIRST: f64 = 20e-12;
pub const WIDTH_LAST: f64 = 2e-9;
pub const WIDTH_POINTS: usize = 8;
/// A geometric width this close to a measured immunity width gives way to it
pub const MERGE_RATIO: f64 = 1.25;
/// Grid heights as shares of the arc's DC failing height; the top of the range is a row too
pub const SHARES: [f64; 5] = [0.2, 0.5, 0.75, 0.9, 0.95];
/// The endpoint of a column runs this far under the curve, the check's probe further
pub const END_BELOW: f64 = 0.002;
/// Heights just under the curve, as distances below it: near the curve the bump climbs too
/// steeply for the grid heights and the endpoint alone
pub const NEAR: [f64; 4] = [0.004, 0.008, 0.016, 0.032];
pub const PROBE_BELOW: f64 = 0.010;
/// The probe far from the curve, as a share of the DC failing height
pub const PROBE_SHARE: f64 = 0.5;
/// An endpoint that fails is lowered by this, doubling, at most LOWER_TRIES times
pub const LOWER_STEP: f64 = 0.004;
pub const LOWER_TRIES: usize = 6;
/// Points an axis at most
pub const MAX_POINTS: usize = 12;
/// Section 4.7: an arc and kind is left out where every bump stays below this share of VDD
pub const FILTER_SHARE: f64 = 1e-5;
/// Bumps below this get no width; a bump width is judged only from 15 mV up
pub const WIDTH_FLOOR: f64 = 1e-3;
pub const WIDTH_JUDGED: f64 = 0.015;
/// Time after the glitch for the output to recover
pub const SETTLE: f64 = 2e-9;

/// One arc and kind as written: the largest bump over the arc's states at every grid height,
/// width and load, and for each width and load the least arc curve there and the endpoint run
/// just under it. Heights in volts, widths in seconds, loads in farads; grids are flat, height
/// major then width then load, and the per-column ones width major.
#[derive(Debug, Clone, PartialEq)]
pub struct Propagation {
    pub pin: String,
    pub output: String,
    pub kind: Kind,
    /// least DC failing height over the arc's states
    pub dc_height: f64,
    pub heights: Vec<f64>,
    pub widths: Vec<f64>,
    pub loads: Vec<f64>,
    pub bump: Vec<f64>,
    pub bump_width: Vec<f64>,
    /// distances below the curve of the near heights, and their bumps, near major
    pub near: Vec<f64>,
    pub near_bump: Vec<f64>,
    pub near_width: Vec<f64>,
    pub curve: Vec<f64>,
    pub end_height: Vec<f64>,
    pub end_bump: Vec<f64>,
    pub end_width: Vec<f64>,
}

/// What `answer` gives: a bump, or a glitch above the arc's least curve, which fails
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bump {
    Passes { height: f64, width: f64 },
    Fails { curve: f64 },
}

impl Propagation {
    pub fn column(&self, width: usize, load: usize) -> usize {
        width * self.loads.len() + load
    }

    pub fn entry(&self, height: usize, width: usize, load: usize) -> usize {
        (height * self.widths.len() + width) * self.loads.len() + load
    }

    /// The height of a near row in a column, None where the column has no curve
    pub fn near_height(&self, near: usize, width: usize, load: usize, top: f64) -> Option<f64> {
        let curve = self.curve[self.column(width, load)];
        (curve < top).then(|| curve - self.near[near])
    }

    /// The grids' sizes agree with the axes, the axes rise, and every value is finite.
    pub fn check(&self) -> Result<()> {
        let what = format!("{} to {} {} kind", self.pin, self.output, self.kind.name());
        for (name, axis) in [("heights", &self.heights), ("widths", &self.widths), ("loads", &self.loads)] {
            if axis.is_empty() || axis.windows(2).any(|pair| pair[1] <= pair[0]) || axis.iter().any(|v| !v.is_finite() || *v < 0.0) {
                bail!("{what}: the {name} {axis:?} do not rise from zero or more");
            }
        }
        let grid = self.heights.len() * self.widths.len() * self.loads.len();
        let columns = self.widths.len() * self.loads.len();
        let near = self.near.len() * columns;
        for (name, values, size) in [
            ("bump", &self.bump, grid),
            ("bump width", &self.bump_width, grid),
            ("near bump", &self.near_bump, near),
            ("near bump width", &self.near_width, near),
            ("curve height", &self.curve, columns),
            ("endpoint height", &self.end_height, columns),
            ("endpoint bump", &self.end_bump, columns),
            ("endpoint width", &self.end_width, columns),
        ] {
            if values.len() != size {
                bail!("{what}: {} {name} values for {size} entries", values.len());
            }
            if values.iter().any(|v| !v.is_finite() || *v < 0.0) {
                bail!("{what}: a {name} value is negative or not a number");
            }
        }
        for column in 0..columns {
            if self.end_height[column] > self.curve[column] + 1e-9 {
                bail!("{what}: an endpoint at {} V above its curve at {} V", self.end_height[column], self.curve[column]);
            }
        }
        Ok(())
    }

    /// The largest bump anywhere in the tables
    pub fn largest(&self) -> f64 {
        self.bump.iter().chain(&self.near_bump).chain(&self.end_bump).copied().fold(0.0, f64::max)
    }

    /// One column read at a height: grid rows under the endpoint and the endpoint, linear
    /// between them and from zero under the first row; at and above the endpoint its bump.
    /// The width holds the first row's under it.
    fn column_at(&self, width: usize, load: usize, height: f64, top: f64) -> (f64, f64) {
        let column = self.column(width, load);
        let end = self.end_height[column];
        if height >= end {
            return (self.end_bump[column], self.end_width[column]);
        }
        let mut points: Vec<(f64, f64, f64)> = Vec::new();
        for (row, &level) in self.heights.iter().enumerate() {
            if level < end {
                let at = self.entry(row, width, load);
                points.push((level, self.bump[at], self.bump_width[at]));
            }
        }
        for near in 0..self.near.len() {
            if let Some(level) = self.near_height(near, width, load, top).filter(|l| *l < end && *l > 0.0) {
                let at = near * self.widths.len() * self.loads.len() + column;
                points.push((level, self.near_bump[at], self.near_width[at]));
            }
        }
        points.sort_by(|a, b| a.0.total_cmp(&b.0));
        points.dedup_by(|a, b| a.0 == b.0);
        points.push((end, self.end_bump[column], self.end_width[column]));
        if height <= points[0].0 {
            let share = if points[0].0 > 0.0 { height / points[0].0 } else { 1.0 };
            return (points[0].1 * share, points[0].2);
        }
        let pair = points.windows(2).find(|pair| height <= pair[1].0).expect("the endpoint lies above the height");
        let share = (height - pair[0].0) / (pair[1].0 - pair[0].0);
        (pair[0].1 + share * (pair[1].1 - pair[0].1), pair[0].2 + share * (pair[1].2 - pair[0].2))
    }

    /// The bump of a glitch of `height` and `width` (s) into `load` (F), where the arc's least
    /// curve lies at `curve` there (`top` where no glitch within the range fails). Above the
    /// curve the glitch fails. Each of the four columns around the point is read at the same
    /// share of its own curve height, so that a height just under the curve here is read just
    /// under the curve there too; the four are then mixed linearly in width and load. Outside
    /// the axes the nearest width or load answers.
    pub fn answer(&self, height: f64, width: f64, load: f64, curve: f64, top: f64) -> Result<Bump> {
        if !(height.is_finite() && height >= 0.0 && height <= top + 1e-9) {
            bail!("a glitch of {height} V lies outside the range from 0 to {top} V");
        }
        if !(width.is_finite() && width > 0.0) || !(load.is_finite() && load >= 0.0) {
            bail!("a width of {width:e} s or a load of {load:e} F is no glitch");
        }
        if curve < top && height > curve {
            return Ok(Bump::Fails { curve });
        }
        let (wi, ws) = bracket(&self.widths, width);
        let (li, ls) = bracket(&self.loads, load);
        let mut corners = Vec::new();
        for (dw, sw) in [(0, 1.0 - ws), (1, ws)] {
            for (dl, sl) in [(0, 1.0 - ls), (1, ls)] {
                let (i, j) = ((wi + dw).min(self.widths.len() - 1), (li + dl).min(self.loads.len() - 1));
                corners.push((i, j, sw * sl));
            }
        }
        let mut bump = 0.0;
        let mut bump_width = 0.0;
        for (i, j, share) in corners {
            if share == 0.0 {
                continue;
            }
            let level = if curve > 0.0 { height * self.curve[self.column(i, j)] / curve } else { height };
            let (b, w) = self.column_at(i, j, level, top);
            bump += share * b;
            bump_width += share * w;
        }
        Ok(Bump::Passes { height: bump, width: bump_width })
    }
}

/// The interval of a rising axis that holds `value`, and the share of the way along it;
/// outside the axis the nearest end with a share of 0 or 1.
pub fn bracket(axis: &[f64], value: f64) -> (usize, f64) {
    if axis.len() < 2 || value <= axis[0] {
        return (0, 0.0);
    }
    let last = axis.len() - 1;
    if value >= axis[last] {
        return (last - 1, 1.0);
    }
    let at = axis.windows(2).position(|pair| value <= pair[1]).expect("inside the axis");
    (at, (value - axis[at]) / (axis[at + 1] - axis[at]))
}

/// The least arc curve of several states at a width (s) and load (F): each state's curves
/// interpolated between loads as the query does, `top` where none fails within the range.
pub fn least_curve(states: &[Vec<LoadCurve>], width: f64, load: f64, top: f64) -> Result<f64> {
    let mut least = top;
    for curves in states.iter().filter(|c| !c.is_empty()) {
        if let Some(height) = super::query::between_loads(curves, load, width / 1e-9, top)? {
            least = least.min(height);
        }
    }
    Ok(least)
}

/// The written arc curves of one pin and kind, as the query reads them, one list a state.
pub fn state_curves(curves: &[WrittenCurve], pin: &str, output: &str, kind: Kind) -> Vec<(String, Vec<LoadCurve>)> {
    let mut states: Vec<(String, Vec<LoadCurve>)> = Vec::new();
    for curve in curves.iter().filter(|c| c.pin == pin && c.output == output && c.kind == kind) {
        let load = LoadCurve { load: curve.load, fit: curve.fit, narrowest: curve.narrowest / 1e-9 };
        match states.iter_mut().find(|(when, _)| *when == curve.when) {
            Some((_, list)) => list.push(load),
            None => states.push((curve.when.clone(), vec![load])),
        }
    }
    states
}

/// The width axis before refinement: WIDTH_POINTS geometric widths from WIDTH_FIRST to
/// WIDTH_LAST, each giving way to a measured immunity width within MERGE_RATIO of it.
pub fn starting_widths(measured: &[f64]) -> Vec<f64> {
    let inside: Vec<f64> = measured.iter().copied().filter(|w| *w >= WIDTH_FIRST && *w <= WIDTH_LAST).collect();
    let mut widths: Vec<f64> = geometric(WIDTH_FIRST, WIDTH_LAST, WIDTH_POINTS)
        .into_iter()
        .filter(|w| !inside.iter().any(|m| (w / m).max(m / w) < MERGE_RATIO))
        .chain(inside.iter().copied())
        .collect();
    widths.sort_by(f64::total_cmp);
    widths.dedup();
    widths
}

/// Grid heights: SHARES of the DC failing height, and the top of the range
pub fn grid_heights(dc_height: f64, top: f64) -> Vec<f64> {
    let mut heights: Vec<f64> = SHARES.iter().map(|s| s * dc_height).filter(|h| *h < top).collect();
    heights.push(top);
    heights
}

/// One pin in one state towards one output, one kind: what a propagation deck holds
#[derive(Debug, Clone)]
pub struct Holding {
    pub pin: String,
    pub output: String,
    pub state: State,
    pub kind: Kind,
    /// the output's level with the pin at rest
    pub output_high: bool,
}

/// A column of a deck: width (s), load (F), the endpoint height it starts from and the
/// heights just under the curve it runs (V)
pub type Column = (f64, f64, f64, Vec<f64>);

/// What one column of a deck measured: the endpoint as run, and each row's bump and width,
/// None above the endpoint
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub end_height: f64,
    pub end_bump: f64,
    pub end_width: f64,
    pub rows: Vec<Option<(f64, f64)>>,
    pub near: Vec<Option<(f64, f64)>>,
}

/// The glitch, the transient and the bump measurement of one run: the trapezoid from the rest
/// level, the output's level just before it, its largest excursion inwards, the half-height
/// width around that peak, whether the receiver's threshold was crossed, and whether the output
/// came back past half the bump before the end.
fn run_lines(rest: f64, rises: bool, output: &str, output_high: bool, threshold: f64) -> String {
    // inwards is down for an output resting high
    let (extreme, at, compare, before, after, back) =
        if output_high { ("min", "min_at", "lt", "fall", "rise", "gt") } else { ("max", "max_at", "gt", "rise", "fall", "lt") };
    let sign = if output_high { "" } else { "-" };
    let mut lines = glitch_lines(rest, rises, SETTLE);
    // the last time point read, next to the transient's end
    let at_stop = lines.iter().position(|l| l.starts_with("let tstop")).expect("the glitch lines set tstop");
    lines.insert(at_stop + 1, "let tlast = tstop - 1e-12".to_string());
    lines.extend([
        format!("meas tran mlevel find v({output}) at={START:e}"),
        format!("meas tran mpeak {extreme} v({output}) from={START:e} to=$&tstop"),
        format!("meas tran mpeakat {at} v({output}) from={START:e} to=$&tstop"),
        format!("meas tran mend find v({output}) at=$&tlast"),
        format!("let bump = {sign}(mlevel - mpeak)"),
        format!("let fails = mpeak {compare} {threshold}"),
        "let half = (mlevel + mpeak) / 2".to_string(),
        format!("let settled = mend {back} half"),
        "let bw = 0".to_string(),
        format!("if (bump gt {WIDTH_FLOOR:e}) and settled"),
        // Windows reach a little past the peak's own time point, which ngspice leaves out of
        // them, and the first starts at zero: the output is quiet before the glitch, and a
        // window from the glitch's start can miss a crossing in the time step across it.
        "  let mbefore = mpeakat + 1e-13".to_string(),
        "  let mafter = mpeakat - 1e-13".to_string(),
        format!("  meas tran mfirst when v({output})=$&half {before}=last from=0 to=$&mbefore"),
        format!("  meas tran mlast when v({output})=$&half {after}=1 from=$&mafter to=$&tstop"),
        "  let bw = mlast - mfirst".to_string(),
        "end".to_string(),
        "let runs = runs + 1".to_string(),
        // each transient's plot is dropped once read, so a long deck holds no waveforms
        "destroy all".to_string(),
    ]);
    lines.join("\n")
}

impl Bench<'_> {
    /// The deck of one holding over some columns, with the grid heights it runs under each
    /// column's endpoint.
    pub fn propagation_job(&self, receiver: Receiver, holding: &Holding, columns: &[Column], rows: &[f64]) -> Result<Job> {
        if columns.is_empty() {
            bail!("a propagation deck with no column");
        }
        let near_count = columns[0].3.len();
        if columns.iter().any(|c| c.3.len() != near_count) {
            bail!("columns with different counts of heights under the curve");
        }
        let (mut values, case) = self.holding_values(receiver, holding);
        let list = |values: &mut dyn Iterator<Item = f64>| values.map(|v| format!("{v:e}")).collect::<Vec<_>>().join(" ");
        values.insert("widths", list(&mut columns.iter().map(|c| c.0)));
        values.insert("load_values", list(&mut columns.iter().map(|c| c.1)));
        values.insert("ends", list(&mut columns.iter().map(|c| c.2)));
        values.insert("rows", list(&mut rows.iter().copied()));
        values.insert("nears", list(&mut columns.iter().flat_map(|c| c.3.iter().copied())));
        values.insert("near_count", near_count.to_string());
        values.insert("first_step", format!("{LOWER_STEP:e}"));
        values.insert("tries", LOWER_TRIES.to_string());
        let deck = deck::render(deck::template("propagation")?, &values)?;
        let mut expected = vec!["runs".to_string()];
        for column in 0..columns.len() {
            for name in ["height", "bump", "width", "fails", "settled"] {
                expected.push(format!("end {name} {column}"));
            }
            for row in 0..rows.len() {
                for name in ["ran", "bump", "width", "fails", "settled"] {
                    expected.push(format!("{name} {column} {row}"));
                }
            }
            for near in 0..near_count {
                for name in ["ran", "bump", "width", "fails", "settled"] {
                    expected.push(format!("near {name} {column} {near}"));
                }
            }
        }
        Ok(Job { label: format!("{} propagation {case} over {} columns", self.cell.name, columns.len()), deck, expected, transients: 0 })
    }

    /// What both propagation decks hold of one pin, state and kind, with the run lines
    fn holding_values(&self, receiver: Receiver, holding: &Holding) -> (BTreeMap<&'static str, String>, String) {
        let vdd = self.corner.vdd;
        let (rest, rises) = match holding.kind {
            Kind::Rise => (0.0, true),
            Kind::Fall => (vdd, false),
        };
        let threshold = if holding.output_high { receiver.vih_min } else { receiver.vil_max };
        let run = run_lines(rest, rises, &holding.output, holding.output_high, threshold);
        let sides: Vec<String> = self
            .logic
            .inputs
            .iter()
            .filter(|p| **p != holding.pin)
            .map(|p| {
                let value = holding.state.iter().find(|(name, _)| name == p).map(|(_, v)| *v).unwrap_or(false);
                format!("Vside_{p} {p} 0 {}", if value { vdd } else { 0.0 })
            })
            .collect();
        let mut values = self.base_values();
        let case = format!("{} {} when {} {}", holding.pin, holding.output, when_of(&holding.state), holding.kind.name());
        values.insert("case", case.clone());
        values.insert("pin", holding.pin.clone());
        values.insert("rest", format!("{rest}"));
        values.insert("sides", sides.join("\n"));
        values.insert("output", holding.output.clone());
        values.insert("loads", self.unused_outputs(&holding.output));
        values.insert("run", run);
        (values, case)
    }
}

/// The figures of a propagation deck, checked: every endpoint passes, every row under it ran
/// and passed, and every bump wide enough to measure came back past its half height.
pub fn read_columns(figures: &Figures, columns: usize, rows: usize, nears: usize) -> Result<Vec<Measured>> {
    let get = |name: String| figures.get(&name).copied().ok_or_else(|| anyhow!("figure {name} missing"));
    let mut out = Vec::new();
    for column in 0..columns {
        let end_height = get(format!("end height {column}"))?;
        if get(format!("end fails {column}"))? != 0.0 {
            bail!("column {column}: the glitch still fails at {end_height:.4} V after {LOWER_TRIES} lowerings");
        }
        let end_bump = get(format!("end bump {column}"))?;
        if end_bump > WIDTH_FLOOR && get(format!("end settled {column}"))? != 1.0 {
            bail!("column {column}: the output had not come back past half its bump of {end_bump:.4} V at the endpoint");
        }
        let mut measured = Measured { end_height, end_bump, end_width: get(format!("end width {column}"))?, rows: Vec::new(), near: Vec::new() };
        for (prefix, count) in [("", rows), ("near ", nears)] {
            for row in 0..count {
                let ran = get(format!("{prefix}ran {column} {row}"))?;
                let value = if ran == 0.0 {
                    None
                } else {
                    if ran != 1.0 {
                        bail!("column {column}, {prefix}row {row}: garbled flag {ran}");
                    }
                    let bump = get(format!("{prefix}bump {column} {row}"))?;
                    if get(format!("{prefix}fails {column} {row}"))? != 0.0 {
                        bail!("column {column}, {prefix}row {row}: a glitch under the endpoint at {end_height:.4} V fails");
                    }
                    if bump > WIDTH_FLOOR && get(format!("{prefix}settled {column} {row}"))? != 1.0 {
                        bail!("column {column}, {prefix}row {row}: the output had not come back past half its bump of {bump:.4} V");
                    }
                    Some((bump, get(format!("{prefix}width {column} {row}"))?))
                };
                if prefix.is_empty() {
                    measured.rows.push(value);
                } else {
                    measured.near.push(value);
                }
            }
        }
        out.push(measured);
    }
    Ok(out)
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
    /// bound is split, worst first, up to MAX_POINTS an axis.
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
                        owners.push((number, index, false, columns));
                    }
                    let mut columns = Vec::new();
                    for (w, l) in probe_points(&plan.widths, &plan.loads) {
                        if !plan.probes[index].contains_key(&key(w, l)) {
                            columns.push((w, l, least_curve(&plan.lists, w, l, top)?.min(top) - PROBE_BELOW, Vec::new()));
                        }
                    }
                    if !columns.is_empty() {
                        jobs.push(self.propagation_job(receiver, holding, &columns, &probe_rows)?);
                        owners.push((number, index, true, columns));
                    }
                }
            }
            let figures = self.runner.run_all(&jobs)?;
            for ((number, index, probe, columns), (figures, job)) in owners.into_iter().zip(figures.iter().zip(&jobs)) {
                let plan = &mut plans[number];
                let (rows, nears) = if probe { (1, 0) } else { (plan.heights.len(), NEAR.len()) };
                let measured = read_columns(figures, columns.len(), rows, nears).map_err(|e| anyhow!("{}: {e:#}", job.label))?;
                plan.transients += figures.get("runs").copied().unwrap_or(0.0) as usize;
                let target = if probe { &mut plan.probes[index] } else { &mut plan.grid[index] };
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

                // each probe against the table; a miss splits the interval it lies in
                let mut worst: Option<ProbeMiss> = None;
                let mut split_widths: Vec<(f64, f64)> = Vec::new();
                let mut split_loads: Vec<(f64, f64)> = Vec::new();
                for (w, l) in probe_points(&plan.widths, &plan.loads) {
                    let here = least_curve(&plan.lists, w, l, top)?;
                    let results: Vec<&Measured> = plan.probes.iter().map(|p| &p[&key(w, l)]).collect();
                    let largest = |values: &mut dyn Iterator<Item = (f64, f64)>| values.fold((0.0f64, 0.0), |b, t| if t.0 > b.0 { t } else { b });
                    let near = results.iter().map(|m| m.end_height).fold(f64::INFINITY, f64::min);
                    // just under the curve only where there is one
                    let mut cases = Vec::new();
                    if here < top {
                        cases.push((near, largest(&mut results.iter().map(|m| (m.end_bump, m.end_width)))));
                    }
                    let far = PROBE_SHARE * plan.dc_height;
                    if far < near {
                        cases.push((far, largest(&mut results.iter().filter_map(|m| m.rows[0]))));
                    }
                    for (height, direct) in cases {
                        let written = match table.answer(height, w, l, here, top)? {
                            Bump::Passes { height, width } => (height, width),
                            Bump::Fails { .. } => (f64::INFINITY, 0.0),
                        };
                        let share = miss_share(written, direct, 2.0);
                        if share > 1.0 {
                            if plan.widths.contains(&w) {
                                split_loads.push((share, l));
                            } else {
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
                    plan.done = Some((table, worst));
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

/// The propagation tables of one cell in a noise file, by the library's units. A table that
/// does not match its indexes, a missing list or a list of the wrong length fails.
pub fn read_propagation(library: &Group, cell: &str) -> Result<Vec<Propagation>> {
    let time = syntax::unit(library.simple("time_unit").ok_or_else(|| anyhow!("the noise file lacks time_unit"))?.text())?;
    let capacitance = match library.complex("capacitive_load_unit") {
        Some(values) if values.len() == 2 => values[0].as_f64()? * syntax::unit(&format!("1{}", values[1].text()))?,
        _ => bail!("the noise file lacks capacitive_load_unit"),
    };
    let group = library.group("cell", cell).ok_or_else(|| anyhow!("the noise file holds no cell {cell}"))?;
    let mut out: Vec<Propagation> = Vec::new();
    for pin in group.groups("pin") {
        let output = pin.name().unwrap_or_default().to_string();
        for timing in pin.groups("timing") {
            for kind in [Kind::Rise, Kind::Fall] {
                let suffix = kind.suffix();
                let (height_name, width_name) = (format!("propagated_noise_height_{suffix}"), format!("propagated_noise_width_{suffix}"));
                let Some(heights) = timing.groups(&height_name).next() else { continue };
                let related = timing.simple("related_pin").ok_or_else(|| anyhow!("line {}: a timing group of {output} lacks related_pin", heights.line))?.text().to_string();
                let what = format!("line {}, cell {cell}: propagation of {related} to {output}, {} kind", heights.line, kind.name());
                let widths_table = timing
                    .groups(&width_name)
                    .next()
                    .ok_or_else(|| anyhow!("{what}: no {width_name}"))?;
                let axis = |table: &Group, name: &str| -> Result<Vec<f64>> {
                    table.complex(name).and_then(|v| v.first()).ok_or_else(|| anyhow!("{what}: no {name}"))?.list()
                };
                let read = |table: &Group, scale: f64| -> Result<(Vec<f64>, Vec<f64>, Vec<f64>, Vec<f64>)> {
                    let (h, w, l) = (axis(table, "index_1")?, axis(table, "index_2")?, axis(table, "index_3")?);
                    let rows = table.complex("values").ok_or_else(|| anyhow!("{what}: no values"))?;
                    if rows.len() != h.len() * w.len() {
                        bail!("{what}: {} rows for {} heights and {} widths", rows.len(), h.len(), w.len());
                    }
                    let mut values = Vec::new();
                    for row in rows {
                        let row = row.list()?;
                        if row.len() != l.len() {
                            bail!("{what}: a row of {} values for {} loads", row.len(), l.len());
                        }
                        values.extend(row.iter().map(|v| v * scale));
                    }
                    Ok((h, w.iter().map(|v| v * time).collect(), l.iter().map(|v| v * capacitance).collect(), values))
                };
                let (heights_axis, widths, loads, bump) = read(heights, 1.0)?;
                let (h2, w2, l2, bump_width) = read(widths_table, time)?;
                if h2 != heights_axis || w2 != widths || l2 != loads {
                    bail!("{what}: the height and width tables have different indexes");
                }
                let number = |field: &str| -> Result<f64> {
                    timing.simple(&format!("fogline_{suffix}_{field}")).ok_or_else(|| anyhow!("{what}: no {field}"))?.as_f64()
                };
                let columns = widths.len() * loads.len();
                let listed = |field: &str, scale: f64, size: usize| -> Result<Vec<f64>> {
                    let values = timing.simple(&format!("fogline_{suffix}_{field}")).ok_or_else(|| anyhow!("{what}: no {field}"))?.list()?;
                    if values.len() != size {
                        bail!("{what}: {} values of {field} for {size} entries", values.len());
                    }
                    Ok(values.iter().map(|v| v * scale).collect())
                };
                let near = timing.simple(&format!("fogline_{suffix}_near_depths")).ok_or_else(|| anyhow!("{what}: no near_depths"))?.list()?;
                let table = Propagation {
                    pin: related.clone(),
                    output: output.clone(),
                    kind,
                    dc_height: number("dc_height")?,
                    heights: heights_axis,
                    widths,
                    loads,
                    bump,
                    bump_width,
                    near_bump: listed("near_bump", 1.0, near.len() * columns)?,
                    near_width: listed("near_width", time, near.len() * columns)?,
                    near,
                    curve: listed("curve_height", 1.0, columns)?,
                    end_height: listed("endpoint_height", 1.0, columns)?,
                    end_bump: listed("endpoint_bump", 1.0, columns)?,
                    end_width: listed("endpoint_width", time, columns)?,
                };
                table.check().map_err(|e| anyhow!("{what}: {e:#}"))?;
                if out.iter().any(|t| t.pin == table.pin && t.output == table.output && t.kind == table.kind) {
                    bail!("{what}: written twice");
                }
                out.push(table);
            }
        }
    }
    Ok(out)
}

/// `fogline noise propagate`: the bump of one glitch from the written noise file, printed.
#[allow(clippy::too_many_arguments)]
pub fn print(cell: &str, pin: &str, library: &str, corner: &str, kind: &str, height: f64, width: f64, load: f64, from: &std::path::Path) -> Result<()> {
    let library = crate::kit::Library::parse(library)?;
    let kind = match kind {
        "rise" => Kind::Rise,
        "fall" => Kind::Fall,
        other => bail!("kind {other} is neither rise nor fall"),
    };
    let path = from.join(library.name()).join(corner).join(format!("{cell}.noise.lib"));
    let noise = crate::liberty::reader::read_written(&path)?;
    let kit_name = library.kit_name(cell);
    let top = noise.simple("nom_voltage").ok_or_else(|| anyhow!("{} lacks nom_voltage", path.display()))?.as_f64()?;
    let tables = read_propagation(&noise, &kit_name).map_err(|e| anyhow!("{}: {e:#}", path.display()))?;
    let curves = super::curve::read_noise_file(&noise, &kit_name).map_err(|e| anyhow!("{}: {e:#}", path.display()))?;
    let table = tables
        .iter()
        .find(|t| t.pin == pin && t.kind == kind)
        .ok_or_else(|| anyhow!("{} holds no propagation of {pin} for the {} kind (see its first comment)", path.display(), kind.name()))?;
    let lists: Vec<Vec<LoadCurve>> = state_curves(&curves, pin, &table.output, kind).into_iter().map(|(_, list)| list).collect();
    let curve = least_curve(&lists, width, load, top)?;
    let what = format!("{kit_name} {pin} to {}, {} kind, {height:.4} V for {:.1} ps into {:.2} fF", table.output, kind.name(), width * 1e12, load * 1e15);
    match table.answer(height, width, load, curve, top)? {
        Bump::Passes { height: bump, width: bump_width } => {
            println!("{what}: passes with a bump of {bump:.4} V, {:.1} ps wide at half height", bump_width * 1e12)
        }
        Bump::Fails { curve } => println!("{what}: fails, above the arc's least curve at {curve:.4} V"),
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Two heights, two widths and two loads whose corners all differ, the curve at 1.0 V
    /// everywhere and the endpoint 2 mV under it
    fn table() -> Propagation {
        Propagation {
            pin: "A".into(),
            output: "Y".into(),
            kind: Kind::Rise,
            dc_height: 0.8,
            heights: vec![0.4, 0.8],
            widths: vec![100e-12, 300e-12],
            loads: vec![1e-15, 5e-15],
            // height major, then width, then load
            bump: vec![0.10, 0.06, 0.14, 0.09, 0.40, 0.30, 0.50, 0.35],
            bump_width: vec![50e-12, 60e-12, 120e-12, 130e-12, 55e-12, 65e-12, 125e-12, 140e-12],
            near: vec![],
            near_bump: vec![],
            near_width: vec![],
            curve: vec![1.0; 4],
            end_height: vec![0.998; 4],
            end_bump: vec![0.90, 0.88, 0.92, 0.91],
            end_width: vec![70e-12, 80e-12, 150e-12, 160e-12],
        }
    }

    fn passes(bump: Bump) -> (f64, f64) {
        match bump {
            Bump::Passes { height, width } => (height, width),
            Bump::Fails { .. } => panic!("fails"),
        }
    }

    #[test]
    fn interpolation_off_the_grid_in_every_axis_and_in_the_last_interval() {
        let t = table();
        // on the grid
        assert!((passes(t.answer(0.8, 300e-12, 5e-15, 1.0, 1.8).unwrap()).0 - 0.35).abs() < 1e-12);
        // a quarter along the width, three quarters along the load, half way between the rows
        let at = |h: usize, w: usize, l: usize| t.bump[t.entry(h, w, l)];
        let mix = |h: usize| {
            (1.0 - 0.25) * ((1.0 - 0.75) * at(h, 0, 0) + 0.75 * at(h, 0, 1)) + 0.25 * ((1.0 - 0.75) * at(h, 1, 0) + 0.75 * at(h, 1, 1))
        };
        let expected = (mix(0) + mix(1)) / 2.0;
        let got = passes(t.answer(0.6, 150e-12, 4e-15, 1.0, 1.8).unwrap()).0;
        assert!((got - expected).abs() < 1e-12, "{got} against {expected}");
        // the last interval of the height: between the top row and the endpoint
        let column = |w: usize, l: usize| {
            let share = (0.9 - 0.8) / (0.998 - 0.8);
            at(1, w, l) + share * (t.end_bump[t.column(w, l)] - at(1, w, l))
        };
        let expected = 0.75 * (0.25 * column(0, 0) + 0.75 * column(0, 1)) + 0.25 * (0.25 * column(1, 0) + 0.75 * column(1, 1));
        let got = passes(t.answer(0.9, 150e-12, 4e-15, 1.0, 1.8).unwrap()).0;
        assert!((got - expected).abs() < 1e-12, "{got} against {expected}");
        // under the first row, linear from zero; the width holds the first row's
        let (bump, width) = t.column_at(0, 0, 0.2, 1.8);
        assert!((bump - 0.05).abs() < 1e-12 && width == 50e-12);
        // outside the axes the nearest column answers
        assert_eq!(t.answer(0.4, 1e-9, 10e-15, 1.0, 1.8).unwrap(), t.answer(0.4, 300e-12, 5e-15, 1.0, 1.8).unwrap());
    }

    #[test]
    fn heights_just_under_the_curve_are_read_between_the_grid_and_the_endpoint() {
        // near rows 4 and 16 mV under the 1.0 V curve, with bumps that differ at every column
        let mut t = table();
        t.near = vec![0.004, 0.016];
        t.near_bump = vec![0.80, 0.78, 0.82, 0.81, 0.60, 0.58, 0.62, 0.61];
        t.near_width = vec![65e-12, 75e-12, 145e-12, 155e-12, 60e-12, 70e-12, 135e-12, 150e-12];
        // 10 mV under the curve at a grid column: half way between the two near rows
        let (bump, width) = passes(t.answer(0.990, 300e-12, 5e-15, 1.0, 1.8).unwrap());
        assert!((bump - (0.61 + 0.5 * (0.81 - 0.61))).abs() < 1e-12, "{bump}");
        assert!((width - (150e-12 + 0.5 * (155e-12 - 150e-12))).abs() < 1e-20);
        // between the top grid row (0.8 V) and the lower near row (0.984 V)
        let share = (0.9 - 0.8) / (0.984 - 0.8);
        let (bump, _) = passes(t.answer(0.9, 100e-12, 1e-15, 1.0, 1.8).unwrap());
        assert!((bump - (0.40 + share * (0.60 - 0.40))).abs() < 1e-12, "{bump}");
        // a near row at or over a lowered endpoint is not read
        t.end_height[0] = 0.99;
        let (bump, _) = passes(t.answer(0.993, 100e-12, 1e-15, 1.0, 1.8).unwrap());
        assert!((bump - 0.90).abs() < 1e-12);
    }

    #[test]
    fn above_the_curve_the_glitch_fails_and_is_never_read_across() {
        let t = table();
        assert_eq!(t.answer(1.001, 150e-12, 2e-15, 1.0, 1.8).unwrap(), Bump::Fails { curve: 1.0 });
        // between the endpoint and the curve the endpoint's bump holds
        let (bump, _) = passes(t.answer(0.999, 100e-12, 1e-15, 1.0, 1.8).unwrap());
        assert!((bump - 0.90).abs() < 1e-12);
        // a lower curve here reads each column at the same share of its own curve
        let (bump, _) = passes(t.answer(0.45, 100e-12, 1e-15, 0.5, 1.8).unwrap());
        assert!((bump - passes(t.answer(0.9, 100e-12, 1e-15, 1.0, 1.8).unwrap()).0).abs() < 1e-12);
        // no curve: the top of the range
        assert!(t.answer(1.9, 100e-12, 1e-15, 1.8, 1.8).is_err());
        assert!(t.answer(0.5, 0.0, 1e-15, 1.0, 1.8).is_err());
    }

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
    fn the_filter_is_just_over_and_under_its_limit() {
        let mut t = table();
        let limit = FILTER_SHARE * 1.8;
        for value in t.bump.iter_mut().chain(t.end_bump.iter_mut()) {
            *value = limit * 0.5;
        }
        let last = t.bump.len() - 1;
        t.bump[last] = limit * 1.001;
        assert!(t.largest() >= limit);
        t.bump[last] = limit * 0.999;
        assert!(t.largest() < limit);
        // the largest over unequal entries in either order
        t.end_bump[0] = limit * 3.0;
        t.end_bump.reverse();
        assert_eq!(t.largest(), limit * 3.0);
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

    #[test]
    fn axes_merge_and_probes_lie_between() {
        let widths = starting_widths(&[26.5e-12, 43.4e-12, 5e-9]);
        // 20 ps stays (26.5 / 20 is over 1.25); 39 ps gives way to 43.4 ps; 5 ns is past the span
        assert!(widths.contains(&20e-12) && widths.contains(&26.5e-12) && widths.contains(&43.4e-12));
        assert!(!widths.iter().any(|w| (w - 38.8e-12).abs() < 1e-12));
        assert!(widths.windows(2).all(|p| p[0] < p[1]) && *widths.last().unwrap() <= WIDTH_LAST * 1.0000001);
        assert_eq!(grid_heights(0.8, 1.8).len(), SHARES.len() + 1);
        let points = probe_points(&[1e-11, 4e-11], &[1e-15, 4e-15]);
        assert_eq!(points.len(), 4);
        assert!((points[0].0 - 2e-11).abs() < 1e-20 && (points[3].1 - 2e-15).abs() < 1e-25);
        assert_eq!(bracket(&[1.0, 2.0, 4.0], 3.0), (1, 0.5));
        assert_eq!(bracket(&[1.0, 2.0, 4.0], 5.0), (1, 1.0));
        assert_eq!(bracket(&[1.0, 2.0, 4.0], 0.5), (0, 0.0));
    }

    #[test]
    fn columns_are_read_or_refused() {
        let mut figures: Figures = BTreeMap::new();
        let mut put = |name: &str, value: f64| {
            figures.insert(name.to_string(), value);
        };
        put("end height 0", 0.95);
        put("end bump 0", 0.8);
        put("end width 0", 70e-12);
        put("end fails 0", 0.0);
        put("end settled 0", 1.0);
        for (name, value) in [("ran", 1.0), ("bump", 0.1), ("width", 50e-12), ("fails", 0.0), ("settled", 1.0)] {
            put(&format!("{name} 0 0"), value);
        }
        for (name, value) in [("ran", 0.0), ("bump", 0.0), ("width", 0.0), ("fails", 0.0), ("settled", 1.0)] {
            put(&format!("{name} 0 1"), value);
        }
        let read = read_columns(&figures, 1, 2, 0).unwrap();
        assert_eq!(read[0].rows, vec![Some((0.1, 50e-12)), None]);
        // an endpoint that still fails, a row that fails, an unsettled bump, a missing figure
        for (name, value) in [("end fails 0", 1.0), ("fails 0 0", 1.0), ("settled 0 0", 0.0), ("ran 0 0", 0.5)] {
            let mut bad = figures.clone();
            bad.insert(name.into(), value);
            assert!(read_columns(&bad, 1, 2, 0).is_err(), "{name}");
        }
        let mut short = figures.clone();
        short.remove("width 0 0");
        assert!(read_columns(&short, 1, 2, 0).is_err());
    }
}
