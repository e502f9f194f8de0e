use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;

use crate::logic::{Sense, when_of};
use crate::run::{Bench, Figures, Job, LOAD_MIN, deck};
use super::curve::{Curve, Fit, Kind};
use super::fit::fit;
use super::margins::{Receiver, Transfer};
use super::{FIRST_SHARE, bound};

/// Glitch edges, from the rail to full height (Fogline specification, section 4.2)
pub const EDGE: f64 = 20e-12;
/// The widest glitch tried when searching for the narrowest failing width
pub const WIDEST: f64 = 20e-9;
/// Halvings of the width bracket's logarithm
pub const WIDTH_STEPS: usize = 12;
/// Doublings of the width from the narrowest towards the DC failing height
pub const DOUBLINGS: usize = 12;
/// Widths of each curve
pub const POINTS: usize = 8;
/// The far end of the grid: a failing height within this of the DC failing height
pub const CLOSE: f64 = 0.015;
/// Height bisection ends when the bracket is this narrow
pub const RESOLUTION: f64 = 1e-3;
/// The height bracket starts this far below the DC failing height
pub const BELOW_DC: f64 = 0.05;
/// Glitch start and the time after it for the output to settle
pub const START: f64 = 50e-12;
pub const SETTLE: f64 = 1e-9;
/// Largest time step of an immunity transient, and of a wide glitch that share of its width
pub const TIME_STEP: f64 = 5e-12;
pub const STEP_SHARE: f64 = 0.01;

/// One transient of a search: the glitch of `glitch_lines`, then whether the output crossed the
/// receiver's threshold.
fn run_lines(rest: f64, rises: bool, output: &str, below: bool, threshold: f64) -> String {
    let (extreme, compare) = if below { ("min", "lt") } else { ("max", "gt") };
    let mut lines = glitch_lines(rest, rises, SETTLE);
    lines.extend([
        format!("meas tran extreme {extreme} v({output}) from={START:e} to=$&tstop"),
        format!("let fails = extreme {compare} {threshold}"),
        "let runs = runs + 1".to_string(),
        // each transient's plot is dropped once read, so a long search holds no waveforms
        "destroy all".to_string(),
    ]);
    lines.join("\n")
}

/// The control lines of one glitch transient: the trapezoid of height `h` and width `w` from
/// the rest level, at START, with `settle` after it, set on Vin by `alter`, and the transient
/// with its time step. `tstop` holds the transient's end.
pub fn glitch_lines(rest: f64, rises: bool, settle: f64) -> Vec<String> {
    let level = if rises { format!("{rest} + h") } else { format!("{rest} - h") };
    vec![
        format!("let topend = {START:e} + w"),
        format!("if w lt {:e}", EDGE + 1e-13),
        format!("  let topend = {:e}", START + EDGE + 1e-13),
        "end".to_string(),
        format!("let tstop = topend + {EDGE:e} + {settle:e}"),
        "let glitch = vector(12)".to_string(),
        format!("let glitch[1] = {rest}"),
        format!("let glitch[2] = {START:e}"),
        format!("let glitch[3] = {rest}"),
        format!("let glitch[4] = {:e}", START + EDGE),
        format!("let glitch[5] = {level}"),
        "let glitch[6] = topend".to_string(),
        format!("let glitch[7] = {level}"),
        format!("let glitch[8] = topend + {EDGE:e}"),
        format!("let glitch[9] = {rest}"),
        "let glitch[10] = tstop".to_string(),
        format!("let glitch[11] = {rest}"),
        "alter @vin[pwl] = glitch".to_string(),
        format!("let tmax = {TIME_STEP:e}"),
        format!("if w * {STEP_SHARE} gt tmax"),
        format!("  let tmax = w * {STEP_SHARE}"),
        "end".to_string(),
        "tran 1e-12 $&tstop 0 $&tmax".to_string(),
    ]
}

/// The figures of one load of an immunity deck, checked: every bisection must have seen a pass
/// and a failure, and heights must not rise with width.
pub fn read_load(figures: &Figures, load: usize, floor: f64, top: f64) -> Result<(bool, f64, Vec<(f64, f64)>)> {
    let get = |name: String| figures.get(&name).copied().ok_or_else(|| anyhow!("figure {name} missing"));
    let immune = get(format!("immune {load}"))?;
    let reached = get(format!("reached {load}"))?;
    let narrowest = get(format!("narrowest {load}"))?;
    if immune == 1.0 {
        return Ok((true, narrowest, Vec::new()));
    }
    if immune != 0.0 || reached != 0.0 && reached != 1.0 {
        bail!("load {load}: garbled flags (immune {immune}, reached {reached})");
    }
    if reached == 0.0 {
        let far = get(format!("far {load}"))?;
        bail!("load {load}: the failing height is still more than {} mV above DC at {:.3} ns", CLOSE * 1e3, far * 1e9);
    }
    let mut points = Vec::new();
    for index in 0..POINTS {
        let width = get(format!("width {load} {index}"))?;
        let height = get(format!("height {load} {index}"))?;
        let passed = get(format!("passed {load} {index}"))?;
        if passed <= floor || height >= top + RESOLUTION / 2.0 && index == 0 {
            bail!("load {load}, width {:.4} ns: the height bisection saw no pass below {height} V or no failure", width * 1e9);
        }
        if height - passed > RESOLUTION * 1.0001 {
            bail!("load {load}, width {:.4} ns: bracket {passed} to {height} V wider than {RESOLUTION} V", width * 1e9);
        }
        if width <= narrowest {
            bail!("load {load}: width {width} at or below the narrowest failing width {narrowest}");
        }
        points.push((width, height));
    }
    if points.windows(2).any(|pair| pair[1].0 <= pair[0].0) {
        bail!("load {load}: widths out of order");
    }
    Ok((false, narrowest, points))
}

/// One immunity search: a pin in one state towards one output, one kind.
struct Case<'t> {
    transfer: &'t Transfer,
    kind: Kind,
    dc_height: f64,
    floor: f64,
}

/// The load axis of one pin and kind, shared by all its states so that their tables share one
/// index: the loads kept, and for each interval between them the midpoint run directly, with
/// its interpolation miss.
#[derive(Debug, Clone, Default)]
pub struct LoadAxis {
    pub loads: Vec<f64>,
    /// (midpoint load, worst miss as a share of its limit, the miss in volts, where)
    pub midpoints: Vec<(f64, f64, f64, String)>,
}

/// The arc curves at the loads kept, the load axes and the lines of the record.
#[derive(Debug, Clone, Default)]
pub struct Immunity {
    pub curves: Vec<Curve>,
    pub axes: BTreeMap<(String, Kind), LoadAxis>,
    pub record: Vec<String>,
    /// transients of every search, the midpoints' too
    pub transients: usize,
}

/// The largest miss at a midpoint load, for every state of one pin and kind: each height
/// measured directly at the midpoint against linear interpolation between the fitted curves of
/// the interval's ends, as the query interpolates, over the limit of that point. The limit is
/// the smaller of half the bound of section 5.1 and 20 mV less the larger fit residual of the
/// two ends (design review C4). Returns (share of the limit, miss in volts, where).
pub fn midpoint_miss<'c>(ends: [&[&'c Curve]; 2], middle: &[&Curve], vdd: f64) -> (f64, f64, String) {
    let mut worst = (0.0, 0.0, String::new());
    for curve in middle {
        let find = |list: &[&'c Curve]| -> Option<&'c Curve> { list.iter().find(|c| c.state == curve.state && c.output == curve.output).copied() };
        let (Some(low), Some(high)) = (find(ends[0]), find(ends[1])) else {
            worst = (f64::INFINITY, f64::INFINITY, format!("{} when {}: an end of the interval has no curve", curve.pin, when_of(&curve.state)));
            continue;
        };
        // an immune end counts as the top of the range at every width
        let ends: Vec<crate::noise::query::LoadCurve> = [low, high]
            .iter()
            .map(|c| crate::noise::query::LoadCurve {
                load: c.load,
                fit: c.fit.unwrap_or(Fit { height: vdd, area: 0.0, width: 0.0, residual: 0.0 }),
                narrowest: if c.fit.is_some() { c.narrowest * 1e9 } else { f64::INFINITY },
            })
            .collect();
        let residual = [low, high].iter().filter_map(|c| c.fit.map(|f| f.residual)).fold(0.0, f64::max);
        for &(width, direct) in &curve.points {
            let value = crate::noise::query::between_loads(&ends, curve.load, width * 1e9, vdd).ok().flatten().unwrap_or(vdd);
            let half = bound(direct) / 2.0;
            let limit = half.min(FIT_ROOM - residual);
            let miss = (value - direct).abs();
            let share = if limit <= 0.0 { f64::INFINITY } else { miss / limit };
            if share > worst.0 || worst.2.is_empty() {
                worst = (
                    share,
                    miss,
                    format!(
                        "{} when {} at {:.1} ps: interpolated {:.4} V, direct {:.4} V, limit {:.1} mV",
                        curve.pin,
                        when_of(&curve.state),
                        width * 1e12,
                        value,
                        direct,
                        limit * 1e3
                    ),
                );
            }
        }
    }
    worst
}

/// The playback margin of section 5.2 that interpolation between loads and the fit share
pub const FIT_ROOM: f64 = 0.020;
/// Loads of an axis at most
pub const MAX_LOADS: usize = 8;

/// The three starting loads of the timing grid: first, geometric middle and last.
pub fn starting_loads(max_load: f64) -> [f64; 3] {
    [LOAD_MIN, (LOAD_MIN * max_load).sqrt(), max_load]
}

impl Bench<'_> {
    /// The deck of one case over some loads, with the figures it must print.
    fn immunity_job(&self, receiver: Receiver, case: &Case, loads: &[f64]) -> Result<Job> {
        let vdd = self.corner.vdd;
        let transfer = case.transfer;
        let (rest, rises) = match case.kind {
            Kind::Rise => (0.0, true),
            Kind::Fall => (vdd, false),
        };
        // the output's steady level with the pin at rest, and the threshold it must not cross
        let output_high = match (case.kind, transfer.sense) {
            (Kind::Rise, Sense::Negative) | (Kind::Fall, Sense::Positive) => true,
            (Kind::Rise, Sense::Positive) | (Kind::Fall, Sense::Negative) => false,
            (_, Sense::NonUnate) => bail!("a non-unate arc has no immunity curve"),
        };
        let threshold = if output_high { receiver.vih_min } else { receiver.vil_max };
        let run = run_lines(rest, rises, &transfer.output, output_high, threshold);
        let sides: Vec<String> = self
            .logic
            .inputs
            .iter()
            .filter(|p| **p != transfer.pin)
            .map(|p| {
                let value = transfer.state.iter().find(|(name, _)| name == p).map(|(_, v)| *v).unwrap_or(false);
                format!("Vside_{p} {p} 0 {}", if value { vdd } else { 0.0 })
            })
            .collect();
        let idle: Vec<String> =
            self.logic.outputs.iter().filter(|o| **o != transfer.output).map(|o| format!("Cidle_{o} {o} 0 1f")).collect();
        let mut values = self.base_values();
        values.insert("case", format!("{} {} when {} {}", transfer.pin, transfer.output, when_of(&transfer.state), case.kind.name()));
        values.insert("pin", transfer.pin.clone());
        values.insert("rest", format!("{rest}"));
        values.insert("sides", sides.join("\n"));
        values.insert("output", transfer.output.clone());
        values.insert("loads", idle.join("\n"));
        values.insert("load_values", loads.iter().map(|l| format!("{l:e}")).collect::<Vec<_>>().join(" "));
        values.insert("top", format!("{vdd}"));
        values.insert("edge", format!("{EDGE:e}"));
        values.insert("widest", format!("{WIDEST:e}"));
        values.insert("width_steps", WIDTH_STEPS.to_string());
        values.insert("doublings", DOUBLINGS.to_string());
        values.insert("floor", format!("{}", case.floor));
        values.insert("resolution", format!("{RESOLUTION:e}"));
        values.insert("dc_height", format!("{}", case.dc_height));
        values.insert("close", format!("{CLOSE}"));
        values.insert("first_share", format!("{FIRST_SHARE}"));
        values.insert("points", POINTS.to_string());
        values.insert("run", run);
        let deck = deck::render(deck::template("immunity")?, &values)?;
        let mut expected = vec!["runs".to_string()];
        for load in 0..loads.len() {
            for name in ["immune", "reached", "narrowest", "far"] {
                expected.push(format!("{name} {load}"));
            }
            for index in 0..POINTS {
                for name in ["width", "height", "passed"] {
                    expected.push(format!("{name} {load} {index}"));
                }
            }
        }
        Ok(Job { label: format!("{} immunity {} over {} loads", self.cell.name, values["case"], loads.len()), deck, expected, transients: 0 })
    }

    /// Arc curves of every transfer's pin and state, both kinds. Each pin and kind starts at the
    /// three loads of `starting_loads`, and each interval's geometric midpoint is searched too;
    /// an interval whose midpoint misses interpolation between its ends (`midpoint_miss`) keeps
    /// that midpoint as a load and has its halves' midpoints searched next, up to MAX_LOADS.
    pub fn immunity(&self, receiver: Receiver, transfers: &[Transfer], max_load: f64) -> Result<Immunity> {
        let vdd = self.corner.vdd;
        let mut cases = Vec::new();
        for transfer in transfers {
            for kind in [Kind::Rise, Kind::Fall] {
                let dc_height = match kind {
                    Kind::Rise => transfer.rise_height,
                    Kind::Fall => transfer.fall_height,
                };
                cases.push(Case { transfer, kind, dc_height, floor: (dc_height - BELOW_DC).max(0.0) });
            }
        }
        let key = |case: &Case| (case.transfer.pin.clone(), case.kind);
        let mut axes: BTreeMap<(String, Kind), LoadAxis> = BTreeMap::new();
        let mut pending: BTreeMap<(String, Kind), Vec<f64>> = BTreeMap::new();
        let start = starting_loads(max_load);
        for case in &cases {
            axes.entry(key(case)).or_insert_with(|| LoadAxis { loads: start.to_vec(), midpoints: Vec::new() });
            pending.entry(key(case)).or_insert_with(|| start.iter().copied().chain(midpoints(&start)).collect());
        }
        // every curve searched, by case and load
        let mut found: Vec<BTreeMap<u64, Curve>> = vec![BTreeMap::new(); cases.len()];
        let mut record = Vec::new();
        let mut total = 0;
        for round in 0..MAX_LOADS {
            let mut jobs = Vec::new();
            let mut plans = Vec::new();
            for (index, case) in cases.iter().enumerate() {
                let loads: Vec<f64> =
                    pending.get(&key(case)).into_iter().flatten().copied().filter(|l| !found[index].contains_key(&l.to_bits())).collect();
                if !loads.is_empty() {
                    jobs.push(self.immunity_job(receiver, case, &loads)?);
                    plans.push((index, loads));
                }
            }
            if jobs.is_empty() {
                break;
            }
            let figures = self.runner.run_all_timed(&jobs)?;
            let mut transients = 0;
            for ((index, loads), ((figures, seconds), job)) in plans.into_iter().zip(figures.iter().zip(&jobs)) {
                let case = &cases[index];
                let runs = figures.get("runs").copied().ok_or_else(|| anyhow!("{}: no count of transients", job.label))?;
                transients += runs as usize;
                for (position, &load) in loads.iter().enumerate() {
                    let (immune, narrowest, points) = read_load(figures, position, case.floor, vdd).with_context(|| job.label.clone())?;
                    let fit = if immune {
                        None
                    } else {
                        let in_ns: Vec<(f64, f64)> = points.iter().map(|(w, h)| (w * 1e9, *h)).collect();
                        Some(fit(&in_ns, case.dc_height, narrowest * 1e9).with_context(|| job.label.clone())?)
                    };
                    found[index].insert(
                        load.to_bits(),
                        Curve {
                            pin: case.transfer.pin.clone(),
                            output: case.transfer.output.clone(),
                            state: case.transfer.state.clone(),
                            kind: case.kind,
                            load,
                            dc_height: case.dc_height,
                            immune,
                            narrowest,
                            points,
                            fit,
                            // the deck's transients and time, shared out over its loads
                            transients: runs as usize / loads.len(),
                            seconds: seconds / loads.len() as f64,
                        },
                    );
                }
            }
            record.push(format!("round {round}: {} searches, {transients} transients", jobs.len()));
            total += transients;

            // each axis's intervals against their midpoints; misses split, worst first
            pending.clear();
            for ((pin, kind), axis) in axes.iter_mut() {
                let members: Vec<usize> = cases.iter().enumerate().filter(|(_, c)| &c.transfer.pin == pin && c.kind == *kind).map(|(i, _)| i).collect();
                let at = |load: f64| -> Vec<&Curve> { members.iter().filter_map(|&i| found[i].get(&load.to_bits())).collect() };
                let mut misses = Vec::new();
                axis.midpoints.clear();
                for pair in axis.loads.windows(2) {
                    let middle = (pair[0] * pair[1]).sqrt();
                    let middle_curves = at(middle);
                    if middle_curves.len() != members.len() {
                        bail!("{pin} {} kind: the midpoint load {:.3} fF was not searched for every state", kind.name(), middle * 1e15);
                    }
                    let (share, miss, place) = midpoint_miss([&at(pair[0]), &at(pair[1])], &middle_curves, vdd);
                    axis.midpoints.push((middle, share, miss, place));
                    if share > 1.0 {
                        misses.push((share, middle));
                    }
                }
                misses.sort_by(|a, b| b.0.total_cmp(&a.0));
                let room = MAX_LOADS.saturating_sub(axis.loads.len());
                let mut added = Vec::new();
                for &(_, middle) in misses.iter().take(room) {
                    added.push(middle);
                }
                if added.is_empty() {
                    continue;
                }
                axis.loads.extend(&added);
                axis.loads.sort_by(f64::total_cmp);
                pending.insert((pin.clone(), *kind), midpoints(&axis.loads));
            }
        }
        // the midpoints of the final intervals were all searched in the last round that split
        let mut curves = Vec::new();
        for (index, case) in cases.iter().enumerate() {
            for &load in &axes[&key(case)].loads {
                let curve = found[index].get(&load.to_bits()).ok_or_else(|| anyhow!("no curve at {load:e} F"))?;
                curves.push(curve.clone());
            }
        }
        for ((pin, kind), axis) in &axes {
            let worst = axis.midpoints.iter().max_by(|a, b| a.1.total_cmp(&b.1));
            record.push(format!(
                "{pin} {} kind: loads {} fF; worst midpoint {}",
                kind.name(),
                axis.loads.iter().map(|l| format!("{:.3}", l * 1e15)).collect::<Vec<_>>().join(", "),
                worst.map_or("none".to_string(), |w| format!("{:.2} of its limit at {:.3} fF, {}", w.1, w.0 * 1e15, w.3))
            ));
        }
        Ok(Immunity { curves, axes, record, transients: total })
    }
}

/// Geometric midpoints of neighbouring loads
pub fn midpoints(loads: &[f64]) -> Vec<f64> {
    loads.windows(2).map(|pair| (pair[0] * pair[1]).sqrt()).collect()
}


#[cfg(test)]
mod tests {
    use super::*;

    fn load_figures(heights: &[f64], passed_offset: f64) -> Figures {
        let mut figures: Figures = [("immune 0", 0.0), ("reached 0", 1.0), ("narrowest 0", 3e-11), ("far 0", 2.56e-9)]
            .into_iter()
            .map(|(n, v)| (n.to_string(), v))
            .collect();
        for (i, h) in heights.iter().enumerate() {
            figures.insert(format!("width 0 {i}"), 3.15e-11 * 2f64.powi(i as i32));
            figures.insert(format!("height 0 {i}"), *h);
            figures.insert(format!("passed 0 {i}"), h - passed_offset);
        }
        figures
    }

    #[test]
    fn loads_are_read_or_refused() {
        let heights = [1.5, 1.2, 1.0, 0.9, 0.85, 0.82, 0.80, 0.795];
        let (immune, narrowest, points) = read_load(&load_figures(&heights, 0.0009), 0, 0.74, 1.8).unwrap();
        assert!(!immune && narrowest == 3e-11 && points.len() == POINTS);
        // a bracket just wider than the resolution, a bisection that never passed, a missing figure
        assert!(read_load(&load_figures(&heights, 0.0011), 0, 0.74, 1.8).is_err());
        let mut never = load_figures(&heights, 0.0009);
        never.insert("passed 0 7".into(), 0.74);
        assert!(read_load(&never, 0, 0.74, 1.8).is_err());
        let mut missing = load_figures(&heights, 0.0009);
        missing.remove("height 0 3");
        assert!(read_load(&missing, 0, 0.74, 1.8).is_err());
        // the far end not reached is undecided, and fails
        let mut far = load_figures(&heights, 0.0009);
        far.insert("reached 0".into(), 0.0);
        assert!(read_load(&far, 0, 0.74, 1.8).is_err());
    }
}

#[cfg(test)]
mod load_tests {
    use super::*;

    fn curve(state: bool, load: f64, fit: Fit, narrowest: f64, points: Vec<(f64, f64)>) -> Curve {
        Curve {
            pin: "A1".into(),
            output: "Y".into(),
            state: vec![("B1".into(), state)],
            kind: Kind::Rise,
            load,
            dc_height: fit.height,
            immune: false,
            narrowest,
            points,
            fit: Some(fit),
            transients: 0,
            seconds: 0.0,
        }
    }

    fn fit(height: f64, area: f64, residual: f64) -> Fit {
        Fit { height, area, width: 0.0, residual }
    }

    #[test]
    fn starting_loads_are_first_middle_and_last() {
        let loads = starting_loads(200e-15);
        assert_eq!(loads[0], LOAD_MIN);
        assert!((loads[1] - 10e-15).abs() < 1e-20 && loads[2] == 200e-15);
        let middles = midpoints(&loads);
        assert!((middles[0] - (LOAD_MIN * 10e-15).sqrt()).abs() < 1e-22 && middles.len() == 2);
    }

    #[test]
    fn a_midpoint_miss_just_past_its_limit() {
        // ends 0.80 + 0.02/w and 0.90 + 0.02/w at 1 and 4 fF; at 2 fF the interpolation at
        // 0.1 ns is 0.80 + (1/3) 0.10 + 0.2 = 1.0333 V. Residual 8 mV leaves a 12 mV limit,
        // under half the 5 % bound (25.8 mV).
        let low = curve(true, 1e-15, fit(0.80, 0.02, 0.008), 10e-12, vec![]);
        let high = curve(true, 4e-15, fit(0.90, 0.02, 0.004), 10e-12, vec![]);
        let interpolated = 0.80 + 0.10 / 3.0 + 0.2;
        for (offset, past) in [(0.0119, false), (0.0121, true), (-0.0121, true)] {
            let middle = curve(true, 2e-15, fit(1.0, 0.0, 0.0), 10e-12, vec![(0.1e-9, interpolated + offset)]);
            let (share, miss, _) = midpoint_miss([&[&low], &[&high]], &[&middle], 1.8);
            assert_eq!(share > 1.0, past, "offset {offset}: share {share}");
            assert!((miss - offset.abs()).abs() < 1e-9);
        }
        // half the bound binds where the residuals are small: at 0.24 V, 15 mV is more than 5 %,
        // so the limit is 7.5 mV
        let small = [curve(true, 1e-15, fit(0.0, 0.02, 0.0), 10e-12, vec![]), curve(true, 4e-15, fit(0.10, 0.02, 0.0), 10e-12, vec![])];
        let at = 0.10 / 3.0 + 0.2;
        for (offset, past) in [(0.0074, false), (0.0076, true)] {
            let middle = curve(true, 2e-15, fit(1.0, 0.0, 0.0), 10e-12, vec![(0.1e-9, at + offset)]);
            let (share, ..) = midpoint_miss([&[&small[0]], &[&small[1]]], &[&middle], 1.8);
            assert_eq!(share > 1.0, past, "offset {offset}: share {share}");
        }
        // the worst of two states in either order, a residual over 20 mV, and a missing end
        let good = curve(false, 2e-15, fit(1.0, 0.0, 0.0), 10e-12, vec![(0.1e-9, interpolated)]);
        let bad = curve(true, 2e-15, fit(1.0, 0.0, 0.0), 10e-12, vec![(0.1e-9, interpolated + 0.05)]);
        let ends_low = [low.clone(), Curve { state: vec![("B1".into(), false)], ..low.clone() }];
        let ends_high = [high.clone(), Curve { state: vec![("B1".into(), false)], ..high.clone() }];
        let lows: Vec<&Curve> = ends_low.iter().collect();
        let highs: Vec<&Curve> = ends_high.iter().collect();
        let one = midpoint_miss([&lows, &highs], &[&good, &bad], 1.8);
        let two = midpoint_miss([&lows, &highs], &[&bad, &good], 1.8);
        assert!((one.1 - 0.05).abs() < 1e-9 && (two.1 - 0.05).abs() < 1e-9);
        let rough = curve(true, 1e-15, fit(0.80, 0.02, 0.021), 10e-12, vec![]);
        let middle = curve(true, 2e-15, fit(1.0, 0.0, 0.0), 10e-12, vec![(0.1e-9, interpolated)]);
        assert!(midpoint_miss([&[&rough], &[&high]], &[&middle], 1.8).0.is_infinite());
        assert!(midpoint_miss([&[], &[&high]], &[&middle], 1.8).0.is_infinite());
    }
}
