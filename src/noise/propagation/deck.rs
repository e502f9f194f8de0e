//! Propagation decks: one pin, state and kind over some columns, and their figures read back

use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;

use crate::logic::{State, when_of};
use crate::run::{Bench, Figures, Job, deck};
use super::super::curve::Kind;
use super::super::immunity::{START, glitch_lines};
use super::super::margins::Receiver;
use super::{LOWER_STEP, LOWER_TRIES, SETTLE, WIDTH_FLOOR};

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

#[cfg(test)]
mod tests {
    use super::*;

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
