//! Propagated bumps: the output's inward excursion for a glitch that passes, over input height,
//! width and output load (Fogline specification, sections 4.6 and 4.7). The written table and its
//! reading are here, the decks in `deck` and the refinement in `refine`.

mod deck;
mod refine;

pub use deck::{Column, Holding, Measured, read_columns};
pub use refine::{Arc, JUDGE_COLUMNS, JUDGE_HEIGHTS, JUDGE_SHARES, ProbeMiss, PropagationRun, assemble, centre_points, judge_heights, judge_points, judged_cases, miss_share, probe_points};

use anyhow::{Result, anyhow, bail};

use crate::liberty::syntax::{self, Group};
use crate::run::geometric;
use super::curve::{Kind, WrittenCurve};
use super::query::LoadCurve;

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
    fn axes_merge_and_probes_lie_between() {
        let widths = starting_widths(&[26.5e-12, 43.4e-12, 5e-9]);
        // 20 ps stays (26.5 / 20 is over 1.25); 39 ps gives way to 43.4 ps; 5 ns is past the span
        assert!(widths.contains(&20e-12) && widths.contains(&26.5e-12) && widths.contains(&43.4e-12));
        assert!(!widths.iter().any(|w| (w - 38.8e-12).abs() < 1e-12));
        assert!(widths.windows(2).all(|p| p[0] < p[1]) && *widths.last().unwrap() <= WIDTH_LAST * 1.0000001);
        assert_eq!(grid_heights(0.8, 1.8).len(), SHARES.len() + 1);
        let points = refine::probe_points(&[1e-11, 4e-11], &[1e-15, 4e-15]);
        assert_eq!(points.len(), 4);
        assert!((points[0].0 - 2e-11).abs() < 1e-20 && (points[3].1 - 2e-15).abs() < 1e-25);
        assert_eq!(bracket(&[1.0, 2.0, 4.0], 3.0), (1, 0.5));
        assert_eq!(bracket(&[1.0, 2.0, 4.0], 5.0), (1, 1.0));
        assert_eq!(bracket(&[1.0, 2.0, 4.0], 0.5), (0, 0.0));
    }
}
