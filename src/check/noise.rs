//! The noise check: arc curves against direct bisections, pin curves against every state

use anyhow::{Result, anyhow, bail};
use std::path::Path;

use crate::kit::Corner;
use crate::liberty::reader::read_written;
use crate::liberty::syntax::Group;
use crate::noise::query::{function_of, pin_fit, states_from_function};
use crate::noise::{EDGE, Fit, Kind, Receiver, WrittenCurve, agrees, bound};
use crate::noise::propagation::{Bump, Holding, JUDGE_COLUMNS, JUDGE_HEIGHTS, PROBE_BELOW, Propagation, judge_heights, judge_points, judged_cases, least_curve, miss_share, read_columns, read_propagation, state_curves};
use crate::run::{Bench, Job, Runner};
use super::{Unit, Verdict, conclude};

/// Widths of the pin curve's comparison with its arc curves: DENSE geometric over the arc curve's
/// whole range, and STEEP more from its narrowest failing width to STEEP_SPAN times that, where
/// it falls fastest
pub const DENSE: usize = 40;
pub const STEEP: usize = 400;
pub const STEEP_SPAN: f64 = 2.0;
/// Halvings of the direct bisection over the rails
pub const STEPS: usize = 12;
const START: f64 = 50e-12;
const SETTLE: f64 = 1e-9;

/// Geometric midpoints of neighbouring measured widths
pub fn unseen_widths(points: &[(f64, f64)]) -> Vec<f64> {
    points.windows(2).map(|pair| (pair[0].0 * pair[1].0).sqrt()).collect()
}

/// The curves of each pin, state and kind at its `count` lightest loads, or all of them.
pub fn lightest(curves: Vec<WrittenCurve>, count: Option<usize>) -> Result<Vec<WrittenCurve>> {
    let Some(count) = count else { return Ok(curves) };
    if count == 0 {
        bail!("no load to judge");
    }
    let mut kept = Vec::new();
    for curve in &curves {
        let lighter = curves
            .iter()
            .filter(|c| c.pin == curve.pin && c.output == curve.output && c.when == curve.when && c.kind == curve.kind && c.load < curve.load)
            .count();
        if lighter < count {
            kept.push(curve.clone());
        }
    }
    Ok(kept)
}

/// The largest amount by which the pin curve lies above an arc curve, and the width (ns) where
/// it does: on DENSE geometric widths from the arc curve's narrowest failing width to its widest
/// point, and on STEEP geometric widths from that narrowest width to STEEP_SPAN times it.
pub fn pin_excess(pin: &Fit, arc: &Fit, narrowest: f64, widest: f64) -> (f64, f64) {
    let geometric = |from: f64, to: f64, count: usize| {
        let ratio = (to / from).powf(1.0 / (count - 1) as f64);
        (0..count).map(move |i| from * ratio.powi(i as i32))
    };
    let mut worst = (f64::NEG_INFINITY, narrowest);
    for width in geometric(narrowest, widest, DENSE).chain(geometric(narrowest, STEEP_SPAN * narrowest, STEEP)) {
        if let (Some(p), Some(a)) = (pin.at(width), arc.at(width)) {
            if p - a > worst.0 {
                worst = (p - a, width);
            }
        }
    }
    worst
}

pub struct Setup<'a> {
    pub cell: &'a str,
    pub ports: &'a [String],
    pub netlist: &'a str,
    pub models: &'a [String],
    pub corner: &'a Corner,
    pub receiver: Receiver,
}

impl Setup<'_> {
    fn head(&self, title: &str) -> String {
        crate::check::check_head("noise", title, self.cell, self.ports, self.netlist, self.models, self.corner)
    }

    /// Glitch lines of one transient: a trapezoid of `height` and `width` on `pin` from its rest
    /// level, and the output's extreme against the receiver's threshold.
    fn glitch(&self, kind: Kind, output: &str, output_high: bool, width: f64, height: &str) -> String {
        let vdd = self.corner.vdd;
        let (rest, top) = match kind {
            Kind::Rise => (0.0, format!("{height}")),
            Kind::Fall => (vdd, format!("{vdd} - {height}")),
        };
        let top_end = START + width.max(EDGE + 1e-13);
        let stop = top_end + EDGE + SETTLE;
        let (extreme, compare, threshold) =
            if output_high { ("min", "lt", self.receiver.vih_min) } else { ("max", "gt", self.receiver.vil_max) };
        format!(
            "let level = {top}\nlet glitch = vector(12)\nlet glitch[1] = {rest}\nlet glitch[2] = {START:e}\nlet glitch[3] = {rest}\nlet glitch[4] = {:e}\nlet glitch[5] = level\nlet glitch[6] = {top_end:e}\nlet glitch[7] = level\nlet glitch[8] = {:e}\nlet glitch[9] = {rest}\nlet glitch[10] = {stop:e}\nlet glitch[11] = {rest}\nalter @vglitch[pwl] = glitch\ntran 1e-12 {stop:e} 0 5e-12\nmeas tran extreme {extreme} v({output}) from={START:e} to={stop:e}\nlet fails = extreme {compare} {threshold}\ndestroy all\n",
            START + EDGE,
            top_end + EDGE
        )
    }

    fn sources(&self, pin: &str, kind: Kind, when: &str) -> Result<String> {
        let vdd = self.corner.vdd;
        let rest = if kind == Kind::Rise { 0.0 } else { vdd };
        let mut text = format!("Vglitch {pin} 0 pwl(0 {rest} 1 {rest})\n");
        for literal in when.split('&').filter(|l| !l.is_empty()) {
            let (name, level) = match literal.strip_prefix('!') {
                Some(name) => (name, 0.0),
                None => (literal, vdd),
            };
            if !self.ports.iter().any(|p| p == name) {
                bail!("state {when:?} names {name}, which is not a port");
            }
            text.push_str(&format!("Vside_{name} {name} 0 {level}\n"));
        }
        Ok(text)
    }

    /// One deck bisecting the failing height at each width, over the rails, STEPS halvings.
    pub fn bisection_job(&self, curve: &WrittenCurve, output_high: bool, widths: &[f64]) -> Result<Job> {
        let vdd = self.corner.vdd;
        let mut deck = self.head(&format!("{} {} {} {}", curve.pin, curve.output, curve.when, curve.kind.name()));
        deck.push_str(&self.sources(&curve.pin, curve.kind, &curve.when)?);
        deck.push_str(&format!("Cload {} 0 {:e}\n", curve.output, curve.load));
        deck.push_str(".control\nlet level = 0\nlet glitch = vector(12)\nlet fails = 0\nlet pass = 0\nlet fail = 0\nlet h = 0\nlet step = 0\n");
        let mut expected = Vec::new();
        for (k, width) in widths.iter().enumerate() {
            deck.push_str(&format!("let pass = 0\nlet fail = {vdd}\nlet step = 0\nwhile step lt {STEPS}\nlet h = (pass + fail) / 2\n"));
            deck.push_str(&self.glitch(curve.kind, &curve.output, output_high, *width, "h"));
            deck.push_str("if fails\nlet fail = h\nelse\nlet pass = h\nend\nlet step = step + 1\nend\n");
            deck.push_str(&format!("echo \"height_{k} = $&fail\"\n"));
            expected.push(format!("height_{k}"));
        }
        deck.push_str(".endc\n.end\n");
        Ok(Job { label: format!("{} noise check {} when {} {}", self.cell, curve.pin, curve.when, curve.kind.name()), deck, expected, transients: widths.len() * STEPS })
    }

    /// One glitch of a fixed height and width in one state; prints whether it failed.
    #[allow(clippy::too_many_arguments)]
    pub fn single_job(&self, pin: &str, kind: Kind, output: &str, when: &str, output_high: bool, width: f64, height: f64, load: f64) -> Result<Job> {
        let mut deck = self.head(&format!("{pin} {output} {when} {} single", kind.name()));
        deck.push_str(&self.sources(pin, kind, when)?);
        deck.push_str(&format!("Cload {output} 0 {load:e}\n"));
        deck.push_str(".control\nlet level = 0\nlet glitch = vector(12)\nlet fails = 0\n");
        deck.push_str(&self.glitch(kind, output, output_high, width, &format!("{height}")));
        deck.push_str("echo \"fails = $&fails\"\n.endc\n.end\n");
        Ok(Job { label: format!("{} noise check {pin} when {when} {} at the pin curve", self.cell, kind.name()), deck, expected: vec!["fails".into()], transients: 1 })
    }
}

/// Whether the output rests high while the pin rests at the level of its kind, in a state
/// given as `when` text, from the written function; a state in which the pin does not move the
/// output fails.
pub fn output_high(cell_lib: &Group, cell: &str, pin: &str, output: &str, when: &str, kind: Kind) -> Result<bool> {
    let (function, inputs) = function_of(cell_lib, cell, output)?;
    let low_high = states_from_function(&function, &inputs, pin)?
        .into_iter()
        .find(|(w, _)| w == when)
        .map(|(_, low_high)| low_high)
        .ok_or_else(|| anyhow!("{pin} when {when} is no sensitising state of {function:?}"))?;
    // the output rests high for the rise kind where it is high with the pin low
    Ok(if kind == Kind::Rise { low_high } else { !low_high })
}

/// Every judgement of one cell: its arc curves at unseen widths, and for each of the pins asked
/// (all when empty) its pin curves against every state of the function. Also returns the worst
/// arc curve error as a share of its bound.
pub fn check(setup: &Setup, runner: &Runner, cell_lib: &Group, curves: &[WrittenCurve], pins: &[String]) -> Result<(Vec<Verdict>, f64)> {
    let chosen: Vec<&WrittenCurve> = curves.iter().filter(|c| pins.is_empty() || pins.contains(&c.pin)).collect();
    if chosen.is_empty() {
        bail!("{} has no arc curve to check", setup.cell);
    }
    let mut verdicts = Vec::new();

    // arc curves at the geometric midpoints of their measured widths
    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    for curve in &chosen {
        let output_high = output_high(cell_lib, setup.cell, &curve.pin, &curve.output, &curve.when, curve.kind)?;
        let widths = unseen_widths(&curve.points);
        jobs.push(setup.bisection_job(curve, output_high, &widths)?);
        plans.push((curve, widths));
    }
    let figures = runner.run_all(&jobs)?;
    let mut worst: f64 = 0.0;
    for ((curve, widths), figures) in plans.iter().zip(&figures) {
        for (k, width) in widths.iter().enumerate() {
            let direct = figures[&format!("height_{k}")];
            let written = curve.fit.at(width / 1e-9).unwrap_or(f64::INFINITY);
            worst = worst.max((written - direct).abs() / bound(direct));
            verdicts.push(Verdict {
                what: format!("{} to {} when {} {} at {:.1} ps, {:.2} fF", curve.pin, curve.output, curve.when, curve.kind.name(), width * 1e12, curve.load * 1e15),
                written,
                direct,
                passed: agrees(written, direct),
            });
        }
    }

    // between loads: at the geometric midpoint of each pair of neighbouring loads of a state,
    // the query's linear interpolation between their curves against direct bisections at the
    // heavier curve's unseen widths
    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    let mut states: Vec<(&str, &str, &str, Kind)> = Vec::new();
    for curve in &chosen {
        let key = (curve.pin.as_str(), curve.output.as_str(), curve.when.as_str(), curve.kind);
        if !states.contains(&key) {
            states.push(key);
        }
    }
    for (pin, output, when, kind) in states {
        let mut loads: Vec<&WrittenCurve> =
            chosen.iter().copied().filter(|c| c.pin == pin && c.output == output && c.when == when && c.kind == kind).collect();
        loads.sort_by(|a, b| a.load.total_cmp(&b.load));
        let fits: Vec<crate::noise::query::LoadCurve> =
            loads.iter().map(|c| crate::noise::query::LoadCurve { load: c.load, fit: c.fit, narrowest: c.narrowest / 1e-9 }).collect();
        let output_high = output_high(cell_lib, setup.cell, pin, output, when, kind)?;
        for pair in loads.windows(2) {
            let middle = (pair[0].load * pair[1].load).sqrt();
            let widths = unseen_widths(&pair[1].points);
            let at_middle = WrittenCurve { load: middle, ..pair[1].clone() };
            jobs.push(setup.bisection_job(&at_middle, output_high, &widths)?);
            plans.push((at_middle, widths, fits.clone()));
        }
    }
    let figures = runner.run_all(&jobs)?;
    for ((curve, widths, fits), figures) in plans.iter().zip(&figures) {
        for (k, width) in widths.iter().enumerate() {
            let direct = figures[&format!("height_{k}")];
            let written = crate::noise::query::between_loads(fits, curve.load, width / 1e-9, setup.corner.vdd)?.unwrap_or(setup.corner.vdd);
            worst = worst.max((written - direct).abs() / bound(direct));
            verdicts.push(Verdict {
                what: format!(
                    "{} to {} when {} {} at {:.1} ps, {:.2} fF between loads",
                    curve.pin,
                    curve.output,
                    curve.when,
                    curve.kind.name(),
                    width * 1e12,
                    curve.load * 1e15
                ),
                written,
                direct,
                passed: agrees(written, direct),
            });
        }
    }

    // pin curves against every state of the function: never above an arc curve on the dense
    // grid, and a glitch just under the pin curve where a state comes closest must pass
    let mut seen: Vec<(String, Kind)> = Vec::new();
    let mut singles = Vec::new();
    let mut single_plans = Vec::new();
    for curve in &chosen {
        if seen.contains(&(curve.pin.clone(), curve.kind)) {
            continue;
        }
        seen.push((curve.pin.clone(), curve.kind));
        let Some(pin) = pin_fit(cell_lib, setup.cell, &curve.pin, curve.kind)? else {
            bail!("{} has arc curves of the {} kind but no pin curve", curve.pin, curve.kind.name());
        };
        let (function, inputs) = function_of(cell_lib, setup.cell, &curve.output)?;
        for (when, low_high) in states_from_function(&function, &inputs, &curve.pin)? {
            let what = format!("{} pin curve {} against {} when {when}", curve.pin, curve.kind.suffix(), curve.output);
            // the pin curve is the least of the arc curves at the lightest load
            let arc = curves
                .iter()
                .filter(|c| c.pin == curve.pin && c.kind == curve.kind && c.when == when && c.output == curve.output)
                .min_by(|a, b| a.load.total_cmp(&b.load));
            let Some(arc) = arc else {
                verdicts.push(Verdict { what: format!("{what}: no arc curve for the state"), written: f64::NAN, direct: f64::NAN, passed: false });
                continue;
            };
            let widest = arc.points.last().map_or(0.0, |p| p.0 / 1e-9);
            let (excess, width) = pin_excess(&pin, &arc.fit, arc.narrowest / 1e-9, widest);
            verdicts.push(Verdict { what: format!("{what}: largest excess over the arc curve, at {:.1} ps", width * 1e3), written: excess, direct: 0.0, passed: excess <= 1e-4 });
            let output_high = if curve.kind == Kind::Rise { low_high } else { !low_high };
            let height = pin.at(width).unwrap_or(f64::INFINITY);
            let margin = bound(height);
            if height - margin < setup.corner.vdd {
                singles.push(setup.single_job(&curve.pin, curve.kind, &curve.output, &when, output_high, width * 1e-9, height - margin, arc.load)?);
                single_plans.push((what, height - margin));
            }
        }
    }
    let figures = runner.run_all(&singles)?;
    for ((what, height), figures) in single_plans.into_iter().zip(&figures) {
        let fails = figures["fails"];
        verdicts.push(Verdict { what: format!("{what}: a glitch of {height:.4} V, under the pin curve by the bound, passes"), written: height, direct: fails, passed: fails == 0.0 });
    }
    Ok((verdicts, worst))
}

/// Propagation tables against direct bump runs where refinement judges them: at the geometric
/// midpoint of every width interval at each load, of every load interval at each width, and at
/// the centre of every grid cell, 10 mV under the arc's least curve there (a probe that fails
/// there is lowered as the characteriser lowers an endpoint, and the table read at the height
/// run), at 0.5, 0.75, 0.825 and 0.9 of the arc's DC failing height, and in the middle of the
/// gap between the highest grid row and the rows under the curve. Tables of the pins asked (all
/// when empty).
pub fn check_propagation(bench: &Bench, receiver: Receiver, cell_lib: &Group, curves: &[WrittenCurve], tables: &[Propagation], pins: &[String]) -> Result<Vec<Verdict>> {
    let top = bench.corner.vdd;
    let chosen: Vec<&Propagation> = tables.iter().filter(|t| pins.is_empty() || pins.contains(&t.pin)).collect();
    // an arc and kind not written was left out or filtered by the characteriser, which lists it
    for pin in pins {
        for kind in [Kind::Rise, Kind::Fall] {
            if !chosen.iter().any(|t| &t.pin == pin && t.kind == kind) {
                println!("{pin} {} kind: no propagation table written, not judged; the unit's CELL.left_out file and the noise file's first comment say why", kind.name());
            }
        }
    }
    if chosen.is_empty() {
        return Ok(Vec::new());
    }
    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    for table in &chosen {
        let (function, inputs) = function_of(cell_lib, &bench.cell.name, &table.output)?;
        let states = state_curves(curves, &table.pin, &table.output, table.kind);
        let lists: Vec<Vec<crate::noise::query::LoadCurve>> = states.iter().map(|(_, list)| list.clone()).collect();
        let mut columns = Vec::new();
        for (w, l) in judge_points(&table.widths, &table.loads) {
            let here = least_curve(&lists, w, l, top)?;
            columns.push((w, l, here.min(top) - PROBE_BELOW, judge_heights(table.dc_height, here, top)));
        }
        let mut holdings = Vec::new();
        for (when, low_high) in states_from_function(&function, &inputs, &table.pin)? {
            let state = crate::noise::WrittenCurve { when: when.clone(), ..written_stub(table) }.to_curve()?.state;
            let output_high = if table.kind == Kind::Rise { low_high } else { !low_high };
            let holding = Holding { pin: table.pin.clone(), output: table.output.clone(), state, kind: table.kind, output_high };
            for chunk in columns.chunks(JUDGE_COLUMNS) {
                jobs.push(bench.propagation_job(receiver, &holding, chunk, &[])?);
            }
            holdings.push(when);
        }
        plans.push((table, lists, columns, holdings.len()));
    }
    let figures = bench.runner.run_all(&jobs)?;
    let mut verdicts = Vec::new();
    let mut at = 0;
    for (table, lists, columns, count) in plans {
        // each state's chunks in order
        let mut measured = Vec::new();
        for _ in 0..count {
            let mut state = Vec::new();
            for chunk in columns.chunks(JUDGE_COLUMNS) {
                state.extend(read_columns(&figures[at], chunk.len(), 0, JUDGE_HEIGHTS)?);
                at += 1;
            }
            measured.push(state);
        }
        for (index, (w, l, _, heights)) in columns.iter().enumerate() {
            let (w, l) = (*w, *l);
            let here = least_curve(&lists, w, l, top)?;
            let results: Vec<&crate::noise::propagation::Measured> = measured.iter().map(|m| &m[index]).collect();
            let centre = !table.widths.contains(&w) && !table.loads.contains(&l);
            for (under_curve, height, direct) in judged_cases(&results, here, top, &[], heights) {
                let written = match table.answer(height, w, l, here, top)? {
                    Bump::Passes { height, width } => (height, width),
                    Bump::Fails { .. } => (f64::NAN, f64::NAN),
                };
                let share = miss_share(written, direct, 1.0);
                let place = if under_curve {
                    "just under the curve".to_string()
                } else {
                    format!("at {:.3} of the DC failing height", height / table.dc_height)
                };
                verdicts.push(Verdict {
                    what: format!(
                        "{} to {} {} propagation {place}{}, {:.4} V at {:.1} ps, {:.3} fF: bump {:.4} V {:.1} ps against ngspice {:.4} V {:.1} ps, {:.2} of the bound",
                        table.pin,
                        table.output,
                        table.kind.name(),
                        if centre { " at a cell's centre" } else { "" },
                        height,
                        w * 1e12,
                        l * 1e15,
                        written.0,
                        written.1 * 1e12,
                        direct.0,
                        direct.1 * 1e12,
                        share
                    ),
                    written: written.0,
                    direct: direct.0,
                    passed: share <= 1.0,
                });
            }
        }
    }
    Ok(verdicts)
}

/// A curve of no interest but its `when`, to read a state through `WrittenCurve::to_curve`
fn written_stub(table: &Propagation) -> WrittenCurve {
    WrittenCurve {
        pin: table.pin.clone(),
        output: table.output.clone(),
        when: String::new(),
        kind: table.kind,
        load: 0.0,
        points: vec![],
        fit: Fit { height: 0.0, area: 0.0, width: 0.0, residual: 0.0 },
        dc_height: 0.0,
        narrowest: 0.0,
    }
}

/// `fogline check-noise` on one cell's copies that merge wrote back, printing every verdict.
#[allow(clippy::too_many_arguments)]
pub fn run(library: &str, corner: &str, cell: &str, pins: &[String], loads: Option<usize>, propagation_pins: Option<&[String]>, from: &Path, build: &Path, workers: Option<usize>) -> Result<()> {
    let unit = Unit::new(library, corner, cell, build, workers)?;
    let prepared = &unit.prepared;
    let cell_lib = read_written(&unit.file(from, &format!("cells/{cell}.lib")))?;
    let noise = read_written(&unit.file(from, &format!("cells/{cell}.noise.lib")))?;
    let curves = lightest(crate::noise::read_noise_file(&noise, &prepared.loaded.subckt.name)?, loads)?;
    let inverter = crate::netlist::load(&prepared.kit, unit.library, "inv_1")?;
    let receiver = crate::noise::receiver(&inverter.subckt, &prepared.models, &prepared.corner, &unit.runner)?;
    let setup = Setup {
        cell: &prepared.loaded.subckt.name,
        ports: &prepared.loaded.subckt.ports,
        netlist: &unit.netlist,
        models: &prepared.models,
        corner: &prepared.corner,
        receiver,
    };
    let (mut verdicts, worst) = check(&setup, &unit.runner, &cell_lib, &curves, pins)?;
    if let Some(propagation_pins) = propagation_pins {
        let written = crate::noise::read_noise_file(&noise, &prepared.loaded.subckt.name)?;
        let tables = read_propagation(&noise, &prepared.loaded.subckt.name)?;
        let bench = Bench {
            cell: &prepared.loaded.subckt,
            netlist: unit.netlist.clone(),
            models: prepared.models.clone(),
            corner: &prepared.corner,
            header: &prepared.header,
            logic: &prepared.logic,
            runner: &unit.runner,
        };
        verdicts.extend(check_propagation(&bench, receiver, &cell_lib, &written, &tables, propagation_pins)?);
    }
    let show = |verdict: &Verdict| format!("written {:.4}, direct {:.4}", verdict.written, verdict.direct);
    let tail = format!(", worst curve error {worst:.2} of the bound of 5 % or 15 mV");
    conclude(&verdicts, show, &unit.heading("noise", cell), &tail, "noise figures", Some("no noise figure was checked"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_bound_just_past_its_limit() {
        // 15 mV below 300 mV, 5 % above
        assert!(agrees(0.2149, 0.2));
        assert!(!agrees(0.2151, 0.2));
        assert!(agrees(1.0499, 1.0) && agrees(0.9501, 1.0));
        assert!(!agrees(1.0501, 1.0) && !agrees(0.9499, 1.0));
    }

    #[test]
    fn excess_is_the_largest_in_either_order() {
        let low = Fit { height: 0.75, area: 0.02, width: 0.005, residual: 0.0 };
        let high = Fit { height: 0.80, area: 0.02, width: 0.005, residual: 0.0 };
        let (above, _) = pin_excess(&high, &low, 0.02, 2.0);
        assert!((above - 0.05).abs() < 1e-9);
        let (below, _) = pin_excess(&low, &high, 0.02, 2.0);
        assert!((below + 0.05).abs() < 1e-9);
    }

    #[test]
    fn excess_next_to_the_narrowest_failing_width_is_found() {
        // hdll mux2i_1 S, fall kind, 0.5 fF, A0&!A1, as written at 9d7e05e: the pin curve lies
        // 7.3 mV over the arc curve at its narrowest failing width of 51.86 ps and under it from
        // 54.5 ps on
        let pin = Fit { height: 0.9254, area: 0.03456, width: 0.01261, residual: 0.0 };
        let arc = Fit { height: 0.9422, area: 0.0399, width: 0.00527, residual: 0.0 };
        let (excess, width) = pin_excess(&pin, &arc, 0.05186, 2.0);
        assert!(excess > 7e-3 && width < 0.0521, "{excess} at {width} ns");
        assert!(pin.at(0.0545).unwrap() < arc.at(0.0545).unwrap());
        // a pin curve lowered by 8 mV lies under it everywhere
        let lowered = Fit { height: pin.height - 8e-3, ..pin };
        assert!(pin_excess(&lowered, &arc, 0.05186, 2.0).0 < 0.0);
    }

    #[test]
    fn unseen_widths_lie_between() {
        let widths = unseen_widths(&[(1e-11, 1.0), (4e-11, 0.9), (1.6e-10, 0.8)]);
        assert_eq!(widths.len(), 2);
        assert!((widths[0] - 2e-11).abs() < 1e-20 && (widths[1] - 8e-11).abs() < 1e-20);
    }

    #[test]
    fn the_lightest_loads_are_kept_in_any_order() {
        let curve = |load: f64, kind: Kind| WrittenCurve {
            pin: "A".into(),
            output: "Y".into(),
            when: String::new(),
            kind,
            load,
            points: vec![],
            fit: Fit { height: 0.8, area: 0.02, width: 0.0, residual: 0.0 },
            dc_height: 0.8,
            narrowest: 2e-11,
        };
        let curves = vec![curve(4e-15, Kind::Rise), curve(1e-15, Kind::Rise), curve(2e-15, Kind::Rise), curve(8e-15, Kind::Fall)];
        let kept = lightest(curves.clone(), Some(2)).unwrap();
        let loads: Vec<f64> = kept.iter().filter(|c| c.kind == Kind::Rise).map(|c| c.load).collect();
        assert_eq!(loads, vec![1e-15, 2e-15]);
        // the fall kind's single load is its lightest
        assert_eq!(kept.iter().filter(|c| c.kind == Kind::Fall).count(), 1);
        assert_eq!(lightest(curves.clone(), None).unwrap().len(), 4);
        assert!(lightest(curves, Some(0)).is_err());
    }
}
