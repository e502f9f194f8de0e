//! Edge measurement: thresholds, measure lines and the times read from them

use anyhow::{Result, bail};

use crate::logic::Edge;
use crate::run::{Bench, Figures};

/// Measured figures of one arc state at one grid point, both output edges.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Point {
    pub delay_rise: f64,
    pub delay_fall: f64,
    pub slew_rise: f64,
    pub slew_fall: f64,
    pub energy_rise: f64,
    pub energy_fall: f64,
}

/// One transient: one output edge of one arc state at one point.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Measure {
    pub delay: f64,
    pub slew: f64,
    pub energy: f64,
    /// The output crossed one of its thresholds more than once
    pub repeated: bool,
}

/// Ramp of the edges that store a state ahead of a storage arc's timed edge, and the time left
/// after each for the cell to settle.
pub const PREAMBLE_RAMP: f64 = 20e-12;
pub const PREAMBLE_GAP: f64 = 1e-9;

/// A piecewise-linear source: a level, and ramps to new levels at given times.
#[derive(Debug, Clone, PartialEq)]
pub struct Wave {
    points: Vec<(f64, f64)>,
}

impl Wave {
    pub fn new(level: f64) -> Wave {
        Wave { points: vec![(0.0, level)] }
    }

    /// A ramp starting at `at`; a move to the level it holds adds nothing.
    pub fn to(mut self, at: f64, ramp: f64, level: f64) -> Wave {
        let (last_time, last_level) = *self.points.last().expect("a wave starts with a level");
        if level != last_level {
            assert!(at > last_time, "wave points out of order");
            self.points.push((at, last_level));
            self.points.push((at + ramp, level));
        }
        self
    }

    pub fn end(mut self, at: f64) -> Wave {
        let (last_time, last_level) = *self.points.last().expect("a wave starts with a level");
        assert!(at > last_time, "wave ends before its last point");
        self.points.push((at, last_level));
        self
    }

    pub fn points(&self) -> &[(f64, f64)] {
        &self.points
    }

    pub fn text(&self) -> String {
        self.points.iter().map(|(time, level)| format!("{time:e} {level}")).collect::<Vec<_>>().join(" ")
    }
}

/// Thresholds of one transient: the input's delay threshold, and the output's first slew
/// threshold, delay threshold and second slew threshold in the order the edge passes them.
#[derive(Debug, Clone, Copy)]
pub struct EdgeLevels {
    pub input: f64,
    pub start: f64,
    pub middle: f64,
    pub end: f64,
}

/// Measure lines for transient `k`. Each output threshold is taken at its last crossing in the
/// edge's direction, so that a coupling dip ahead of the real edge is not timed; the first
/// crossings are kept to tell whether the output crossed a threshold more than once.
pub fn edge_measure_lines(
    input: &str,
    output: &str,
    input_edge: Edge,
    output_edge: Edge,
    levels: &EdgeLevels,
    k: usize,
) -> (Vec<String>, Vec<String>) {
    let (ie, oe) = (input_edge.name(), output_edge.name());
    let mut lines = vec![format!("meas tran ti{k} when v({input})={} {ie}=1", levels.input)];
    for (tag, level) in [("s", levels.start), ("m", levels.middle), ("e", levels.end)] {
        lines.push(format!("meas tran f{tag}{k} when v({output})={level} {oe}=1"));
        lines.push(format!("meas tran l{tag}{k} when v({output})={level} {oe}=LAST"));
    }
    lines.push(format!("let dl{k} = lm{k} - ti{k}"));
    lines.push(format!("let sl{k} = le{k} - ls{k}"));
    lines.push(format!("let ld{k} = lm{k} - ls{k}"));
    lines.push(format!("let rp{k} = abs(ls{k} - fs{k}) + abs(lm{k} - fm{k}) + abs(le{k} - fe{k})"));
    let mut expected = Vec::new();
    for (name, vector) in [("delay", "dl"), ("slew", "sl"), ("lead", "ld"), ("repeat", "rp")] {
        let figure = format!("{name}_{k}");
        lines.push(format!("echo \"{figure} = $&{vector}{k}\""));
        expected.push(figure);
    }
    (lines, expected)
}

/// Delay and 20-80 % time (not derated) of transient `k`, and whether a threshold was crossed
/// more than once. The last crossings must come in the edge's order.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeTimes {
    pub delay: f64,
    pub slew: f64,
    pub repeated: bool,
}

pub fn edge_times(figures: &Figures, k: usize) -> Result<EdgeTimes> {
    let get = |name: &str| {
        figures.get(&format!("{name}_{k}")).copied().ok_or_else(|| anyhow::anyhow!("figure {name}_{k} missing"))
    };
    let (delay, slew, lead, repeat) = (get("delay")?, get("slew")?, get("lead")?, get("repeat")?);
    if slew <= 0.0 || lead < 0.0 || lead > slew {
        bail!(
            "the output's last threshold crossings of transient {k} are out of order (slew {slew:e} s, delay threshold {lead:e} s after the first)"
        );
    }
    Ok(EdgeTimes { delay, slew, repeated: repeat > 0.0 })
}

/// Measure lines for a disable transient `k`: from the related pin's delay threshold until the
/// output has moved `share` of VDD from the level it had before the edge, at its last crossing.
/// The level is read at `before`, ahead of the input edge.
pub fn disable_measure_lines(
    input: &str,
    output: &str,
    input_edge: Edge,
    output_edge: Edge,
    input_level: f64,
    moved: f64,
    before: f64,
    k: usize,
) -> (Vec<String>, Vec<String>) {
    let sign = match output_edge {
        Edge::Rise => "+",
        Edge::Fall => "-",
    };
    let lines = vec![
        format!("meas tran ti{k} when v({input})={input_level} {}=1", input_edge.name()),
        format!("meas tran zb{k} find v({output}) at={before:e}"),
        format!("let th{k} = zb{k} {sign} {moved}"),
        format!("meas tran tz{k} when v({output})=$&th{k} {}=LAST", output_edge.name()),
        format!("let dl{k} = tz{k} - ti{k}"),
        format!("echo \"delay_{k} = $&dl{k}\""),
        format!("echo \"driven_{k} = $&zb{k}\""),
    ];
    (lines, vec![format!("delay_{k}"), format!("driven_{k}")])
}

impl Bench<'_> {
    pub(crate) fn levels(&self, input_edge: Edge, output_edge: Edge) -> EdgeLevels {
        let vdd = self.corner.vdd;
        let t = &self.header.thresholds;
        let input = match input_edge {
            Edge::Rise => t.input_rise,
            Edge::Fall => t.input_fall,
        } * vdd;
        match output_edge {
            Edge::Rise => EdgeLevels {
                input,
                start: t.slew_lower_rise * vdd,
                middle: t.output_rise * vdd,
                end: t.slew_upper_rise * vdd,
            },
            Edge::Fall => EdgeLevels {
                input,
                start: t.slew_upper_fall * vdd,
                middle: t.output_fall * vdd,
                end: t.slew_lower_fall * vdd,
            },
        }
    }
}


#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    fn figures(delay: f64, slew: f64, lead: f64, repeat: f64) -> Figures {
        BTreeMap::from([
            ("delay_3".to_string(), delay),
            ("slew_3".to_string(), slew),
            ("lead_3".to_string(), lead),
            ("repeat_3".to_string(), repeat),
        ])
    }

    #[test]
    fn edge_times_in_order_or_refused() {
        let times = edge_times(&figures(40e-12, 30e-12, 15e-12, 0.0), 3).unwrap();
        assert_eq!(times, EdgeTimes { delay: 40e-12, slew: 30e-12, repeated: false });
        assert!(edge_times(&figures(40e-12, 30e-12, 15e-12, 1e-12), 3).unwrap().repeated);
        // the delay threshold after the last slew threshold, or a negative slew
        assert!(edge_times(&figures(40e-12, 30e-12, 31e-12, 0.0), 3).is_err());
        assert!(edge_times(&figures(40e-12, -30e-12, 0.0, 0.0), 3).is_err());
        assert!(edge_times(&figures(40e-12, 30e-12, -1e-12, 0.0), 3).is_err());
        let mut missing = figures(40e-12, 30e-12, 15e-12, 0.0);
        missing.remove("repeat_3");
        assert!(edge_times(&missing, 3).is_err());
        assert!(edge_times(&figures(40e-12, 30e-12, 15e-12, 0.0), 2).is_err());
    }
}
