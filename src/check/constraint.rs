//! Setup and hold values of a written cell against a direct sweep of the data edge, and
//! recovery and removal against direct bisections

pub mod release;

use anyhow::{Context, Result, anyhow, bail};
use std::path::Path;

use crate::liberty::cell::{Constraint, PUSH_OUT};
use crate::liberty::reader::read_written;
use crate::liberty::syntax::Group;
use crate::liberty::within;
use crate::logic::{Check, literal};
use crate::run::{Figures, Job, LOAD_MIN, Runner};
use super::{Unit, Verdict, conclude};

/// Bound of a written value against the sweep's crossing: 10 % or 5 ps, whichever is larger.
pub const AGREE_PCT: f64 = 10.0;
pub const AGREE_ABS: f64 = 5e-12;
/// The sweep runs this far either side of the written value, in steps of this size. Push-out
/// climbs from 10 % to 20 % within about 5 ps on hd dfrtp_1, so the step is kept at the
/// agreement bound for linear interpolation to stay well inside it. The span still holds the
/// crossing when a value of up to 60 ps is written twice or half its size, so such a value
/// fails on the bound rather than as an undecided sweep.
pub const SWEEP_SPAN: f64 = 60e-12;
pub const SWEEP_STEP: f64 = 5e-12;
/// Offset of the data edge in the reference run
pub const REFERENCE_OFFSET: f64 = 2e-9;
/// Largest time step of the sweep's transients
pub const TIME_STEP: f64 = 1e-12;

// preamble that stores the state ahead of the timed clock edge
const STORE_AT: f64 = 100e-12;
const STORE_RAMP: f64 = 20e-12;
const STORE_GAP: f64 = 1e-9;
// time for the output to settle after the later of the timed edges
const SETTLE: f64 = 2e-9;


fn time_unit(library: &Group) -> Result<f64> {
    let text = library.simple("time_unit").ok_or_else(|| anyhow!("the library lacks time_unit"))?.text().trim().to_ascii_lowercase();
    let (scale, unit) = text.split_at(text.find(|c: char| c.is_ascii_alphabetic()).ok_or_else(|| anyhow!("time_unit {text:?} has no unit"))?);
    let scale: f64 = if scale.is_empty() { 1.0 } else { scale.parse().map_err(|_| anyhow!("time_unit {text:?} is garbled"))? };
    let factor = match unit {
        "s" => 1.0,
        "ns" => 1e-9,
        "ps" => 1e-12,
        other => bail!("time_unit {other:?} is unknown"),
    };
    Ok(scale * factor)
}

fn axis(template: &Group, name: &str, time: f64) -> Result<Vec<f64>> {
    let values = template
        .complex(name)
        .and_then(|values| values.first())
        .ok_or_else(|| anyhow!("template {} lacks {name}", template.name().unwrap_or_default()))?
        .list()?;
    if values.is_empty() {
        bail!("{name} of template {} is empty", template.name().unwrap_or_default());
    }
    Ok(values.into_iter().map(|v| v * time).collect())
}

/// Every setup, hold, recovery and removal table of one cell of a written library. A cell
/// without both a setup and a hold group fails, and so does a group without a table.
pub fn read(library: &Group, cell: &str) -> Result<Vec<Constraint>> {
    let time = time_unit(library)?;
    let group = library.group("cell", cell).ok_or_else(|| anyhow!("the library holds no cell {cell}"))?;
    let mut tables = Vec::new();
    let (mut setups, mut holds) = (0, 0);
    for pin in group.groups("pin") {
        let name = pin.name().unwrap_or_default().to_string();
        for timing in pin.groups("timing") {
            let kind = timing.simple("timing_type").map(|v| v.text()).unwrap_or_default();
            let (check, clock_rises) = match kind {
                "setup_rising" => (Check::Setup, true),
                "setup_falling" => (Check::Setup, false),
                "hold_rising" => (Check::Hold, true),
                "hold_falling" => (Check::Hold, false),
                "recovery_rising" => (Check::Recovery, true),
                "recovery_falling" => (Check::Recovery, false),
                "removal_rising" => (Check::Removal, true),
                "removal_falling" => (Check::Removal, false),
                _ => continue,
            };
            let related = timing.simple("related_pin").ok_or_else(|| anyhow!("a constraint group of {name} lacks related_pin"))?.text().to_string();
            let mut found = false;
            for (edge, rises) in [("rise_constraint", true), ("fall_constraint", false)] {
                let Some(table) = timing.groups(edge).next() else { continue };
                found = true;
                let place = format!("{edge} of {name} to {related}");
                let template_name = table.name().ok_or_else(|| anyhow!("{place} names no template"))?;
                let template = library
                    .group("lu_table_template", template_name)
                    .ok_or_else(|| anyhow!("{place}: no lu_table_template {template_name}"))?;
                let variables = [template.simple("variable_1"), template.simple("variable_2")].map(|v| v.map(|v| v.text()));
                if variables != [Some("related_pin_transition"), Some("constrained_pin_transition")] {
                    bail!("template {template_name} is not over related_pin_transition and constrained_pin_transition");
                }
                let related_transitions = axis(template, "index_1", time)?;
                let pin_transitions = axis(template, "index_2", time)?;
                let values: Vec<Vec<f64>> = table
                    .complex("values")
                    .ok_or_else(|| anyhow!("{place} has no values"))?
                    .iter()
                    .map(|row| Ok(row.list()?.into_iter().map(|v| v * time).collect()))
                    .collect::<Result<_>>()
                    .with_context(|| place.clone())?;
                if values.len() != related_transitions.len() || values.iter().any(|row| row.len() != pin_transitions.len()) {
                    bail!("{place} does not match its template {template_name}");
                }
                tables.push(Constraint {
                    check,
                    pin: name.clone(),
                    related: related.clone(),
                    clock_rises,
                    rises,
                    related_transitions,
                    pin_transitions,
                    values,
                });
            }
            if !found {
                bail!("the {kind} group of {name} to {related} holds no rise_constraint or fall_constraint");
            }
            match check {
                Check::Setup => setups += 1,
                Check::Hold => holds += 1,
                _ => {}
            }
        }
    }
    if setups == 0 {
        bail!("{cell} has no setup group");
    }
    if holds == 0 {
        bail!("{cell} has no hold group");
    }
    Ok(tables)
}

/// The pins of a flip-flop as its written ff group and output function give them.
#[derive(Debug, Clone, PartialEq)]
pub struct Roles {
    pub clock: String,
    pub clock_rises: bool,
    pub data: String,
    /// the data pin's level that stores a one
    pub data_true: bool,
    pub output: String,
    /// the output shows IQN
    pub inverted: bool,
    /// clear and preset at their inactive levels
    pub sides: Vec<(String, bool)>,
    /// clear and preset with the state each forces
    pub forcing: Vec<(String, bool)>,
}

pub fn roles(library: &Group, cell: &str) -> Result<Roles> {
    let group = library.group("cell", cell).ok_or_else(|| anyhow!("the library holds no cell {cell}"))?;
    let ff = group.groups("ff").next().ok_or_else(|| anyhow!("{cell} has no ff group"))?;
    let state = ff.names.first().map(|v| v.text().to_string()).ok_or_else(|| anyhow!("the ff group of {cell} names no state"))?;
    let inverse = ff.names.get(1).map(|v| v.text().to_string());
    let single = |name: &str| -> Result<Option<(String, bool)>> {
        let Some(value) = ff.simple(name) else { return Ok(None) };
        let (pin, level) = literal(value.text().trim());
        if pin.is_empty() || !pin.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("the check takes a single pin as {name}, not {:?}", value.text());
        }
        Ok(Some((pin, level)))
    };
    let (clock, clock_rises) = single("clocked_on")?.ok_or_else(|| anyhow!("the ff group of {cell} lacks clocked_on"))?;
    let (data, data_true) = single("next_state")?.ok_or_else(|| anyhow!("the ff group of {cell} lacks next_state"))?;
    let (clear, preset) = (single("clear")?, single("preset")?);
    let sides: Vec<(String, bool)> = [clear.clone(), preset.clone()].into_iter().flatten().map(|(pin, active)| (pin, !active)).collect();
    let forcing: Vec<(String, bool)> =
        clear.map(|(pin, _)| (pin, false)).into_iter().chain(preset.map(|(pin, _)| (pin, true))).collect();

    let (output, inverted) = group
        .groups("pin")
        .find_map(|pin| {
            let function = pin.simple("function")?.text().trim();
            let name = pin.name()?.to_string();
            if function == state {
                Some((name, false))
            } else if Some(function) == inverse.as_deref() {
                Some((name, true))
            } else {
                None
            }
        })
        .ok_or_else(|| anyhow!("no output of {cell} shows {state}"))?;
    for pin in group.groups("pin") {
        let name = pin.name().unwrap_or_default();
        let input = pin.simple("direction").map(|v| v.text()) == Some("input");
        if input && name != clock && name != data && !sides.iter().any(|(side, _)| side == name) {
            bail!("the check has no level for input {name} of {cell}");
        }
    }
    Ok(Roles { clock, clock_rises, data, data_true, output, inverted, sides, forcing })
}

/// One run of a sweep: the measured offset and the output's push-out, infinite where the output
/// never reaches its value.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SweepPoint {
    pub offset: f64,
    pub push_out: f64,
}

/// The sweep's offsets: the written value and SWEEP_SPAN either side of it
pub fn offsets(written: f64) -> Vec<f64> {
    let steps = (SWEEP_SPAN / SWEEP_STEP).round() as i32;
    (-steps..=steps).map(|k| written + k as f64 * SWEEP_STEP).collect()
}

/// A figure of a check's deck, which must be there
pub fn figure(figures: &Figures, name: &str) -> Result<f64> {
    figures.get(name).copied().ok_or_else(|| anyhow!("figure {name} missing"))
}

/// A figure of a check's deck that is a flag, 0 or 1
pub fn flag(figures: &Figures, name: &str) -> Result<bool> {
    let value = figure(figures, name)?;
    if value != 0.0 && value != 1.0 {
        bail!("figure {name} is {value}, neither 0 nor 1");
    }
    Ok(value == 1.0)
}

/// The push-outs of `runs` sweep runs against the reference run.
pub fn sweep_points(figures: &Figures, runs: usize) -> Result<Vec<SweepPoint>> {
    let get = |name: &str| figure(figures, name);
    let flag = |name: &str| flag(figures, name);
    if !flag("reached_reference")? {
        bail!("the output never reaches its value even with the data edge {:.1} ns from the clock", REFERENCE_OFFSET * 1e9);
    }
    let reference = get("delay_reference")?;
    if reference <= 0.0 {
        bail!("the reference clock-to-output delay is {reference:e} s");
    }
    (0..runs)
        .map(|k| {
            let offset = get(&format!("offset_{k}"))?;
            let push_out = if flag(&format!("reached_{k}"))? { get(&format!("delay_{k}"))? / reference - 1.0 } else { f64::INFINITY };
            Ok(SweepPoint { offset, push_out })
        })
        .collect()
}

/// The offset where the push-out crosses PUSH_OUT, interpolated linearly between the sweep's
/// points. The sweep must fail at its narrowest offset, pass at its widest and cross exactly
/// once.
pub fn crossing(points: &[SweepPoint]) -> Result<f64> {
    if points.iter().any(|p| p.offset.is_nan() || p.push_out.is_nan()) {
        bail!("the sweep holds a point that is not a number");
    }
    let mut sorted = points.to_vec();
    sorted.sort_by(|a, b| a.offset.total_cmp(&b.offset));
    let (Some(first), Some(last)) = (sorted.first(), sorted.last()) else { bail!("the sweep is empty") };
    let range = format!("from {:.1} to {:.1} ps", first.offset * 1e12, last.offset * 1e12);
    let passes = |p: &SweepPoint| p.push_out <= PUSH_OUT;
    let changes: Vec<usize> = (1..sorted.len()).filter(|&k| passes(&sorted[k - 1]) != passes(&sorted[k])).collect();
    match changes.len() {
        0 if passes(first) => bail!("the push-out stays within {:.0} % over the whole sweep {range}", PUSH_OUT * 100.0),
        0 => bail!("the push-out exceeds {:.0} % over the whole sweep {range}", PUSH_OUT * 100.0),
        1 if passes(first) => bail!("the sweep passes at its narrowest offset and fails at its widest, {range}"),
        1 => {}
        n => bail!("the push-out crosses {:.0} % {n} times in the sweep {range}", PUSH_OUT * 100.0),
    }
    let (fail, pass) = (sorted[changes[0] - 1], sorted[changes[0]]);
    // toward an output that never arrives the line is vertical, so the crossing is the passing point
    if fail.push_out.is_infinite() {
        return Ok(pass.offset);
    }
    Ok(fail.offset + (fail.push_out - PUSH_OUT) / (fail.push_out - pass.push_out) * (pass.offset - fail.offset))
}

/// A written value within 10 % or 5 ps of the sweep's crossing.
pub fn agrees(written: f64, crossing: f64) -> bool {
    within(written, crossing, AGREE_PCT, AGREE_ABS)
}

/// What the decks need of the cell and the corner, as for the three-state check
pub use super::Setup;

impl Setup<'_> {
    /// A deck of its own for one table at its middle point: the data edge at each offset, then
    /// far from the clock for the reference, each a separate transient. The clock edge ahead of
    /// the timed one stores the state the timed edge must replace, and for a hold check the data
    /// then moves to the level the timed edge captures.
    pub fn sweep_job(&self, roles: &Roles, table: &Constraint, offsets: &[f64]) -> Result<Job> {
        if table.related != roles.clock || table.clock_rises != roles.clock_rises {
            bail!("{} of {} to {} does not match the ff group's clock", table.timing_type(), table.pin, table.related);
        }
        if table.pin != roles.data {
            bail!("the check takes the data pin {}, not {}", roles.data, table.pin);
        }
        let vdd = self.corner.vdd;
        let thresholds = &self.header.thresholds;
        let setup = table.check == Check::Setup;
        let level = |high: bool| if high { vdd } else { 0.0 };
        let input_level = |rises: bool| if rises { thresholds.input_rise } else { thresholds.input_fall } * vdd;
        // the time share of a ramp at which it crosses its input threshold
        let share = |rises: bool| if rises { thresholds.input_rise } else { 1.0 - thresholds.input_fall };

        let (related_transition, pin_transition, _) = table.middle();
        let clock_ramp = self.header.ramp_time(related_transition);
        let data_ramp = self.header.ramp_time(pin_transition);
        let captured = if setup { table.rises } else { !table.rises };
        let stored = captured == roles.data_true;
        let output_rises = stored != roles.inverted;
        let idle = !roles.clock_rises;

        // preamble: store the other state, and for a hold check leave the data at the captured level
        let back_at = STORE_AT + STORE_RAMP + STORE_GAP;
        let quiet = back_at + STORE_RAMP + STORE_GAP;
        let tedge = quiet + REFERENCE_OFFSET + data_ramp;
        let tclock = tedge + share(roles.clock_rises) * clock_ramp;
        let clock = format!(
            "0 {a} {STORE_AT:e} {a} {:e} {b} {back_at:e} {b} {:e} {a} {tedge:e} {a} {:e} {b}",
            STORE_AT + STORE_RAMP,
            back_at + STORE_RAMP,
            tedge + clock_ramp,
            a = level(idle),
            b = level(!idle),
        );
        let data_first = if setup {
            format!("0 {}", level(!table.rises))
        } else {
            let at = STORE_AT + STORE_RAMP + STORE_GAP / 2.0;
            format!("0 {a} {at:e} {a} {:e} {b}", at + STORE_RAMP, a = level(table.rises), b = level(!table.rises))
        };

        let title = format!("{} {} {} {}", self.cell, table.pin, if table.rises { "rise" } else { "fall" }, table.timing_type());
        let mut deck = crate::check::check_head("constraint", &title, self.cell, self.ports, self.netlist, self.models, self.corner);
        deck.push_str(&format!("Vclock {} 0 pwl({clock})\nVdata {} 0 pwl(0 0 1 0)\n", roles.clock, table.pin));
        for (pin, high) in &roles.sides {
            deck.push_str(&format!("Vside_{pin} {pin} 0 {}\n", level(*high)));
        }
        deck.push_str(&format!("Cload {} 0 {LOAD_MIN:e}\n.control\n", roles.output));
        deck.push_str(&format!("save v({}) v({}) v({})\n", roles.clock, table.pin, roles.output));

        let clock_edge = if roles.clock_rises { "rise" } else { "fall" };
        let data_edge = if table.rises { "rise" } else { "fall" };
        let (output_level, output_edge, reached) = if output_rises {
            (thresholds.output_rise * vdd, "rise", format!("gt {}", 0.9 * vdd))
        } else {
            (thresholds.output_fall * vdd, "fall", format!("lt {}", 0.1 * vdd))
        };
        let runs: Vec<(String, String, f64)> = offsets
            .iter()
            .enumerate()
            .map(|(k, &offset)| (k.to_string(), k.to_string(), offset))
            .chain(std::iter::once(("reference".to_string(), "r".to_string(), REFERENCE_OFFSET)))
            .collect();
        for (name, tag, offset) in &runs {
            // data crossing ahead of the clock's for a setup, after it for a hold
            let cross = if setup { tclock - offset } else { tclock + offset };
            let start = cross - share(table.rises) * data_ramp;
            let stop = (tclock + clock_ramp).max(start + data_ramp) + SETTLE;
            let wave = format!("{data_first} {start:e} {a} {:e} {b} {stop:e} {b}", start + data_ramp, a = level(!table.rises), b = level(table.rises));
            let measured_offset = if setup { format!("tclock{tag} - tdata{tag}") } else { format!("tdata{tag} - tclock{tag}") };
            deck.push_str(&format!(
                "* data edge {offset:e} s from the clock edge
compose dwave{tag} values {wave}
alter @vdata[pwl] = dwave{tag}
tran {TIME_STEP:e} {stop:e} 0 {TIME_STEP:e}
meas tran tclock{tag} when v({clock_pin})={clock_threshold} {clock_edge}=LAST
meas tran tdata{tag} when v({pin})={data_threshold} {data_edge}=LAST
meas tran qend{tag} find v({output}) at={end:e}
if qend{tag} {reached}
  meas tran tout{tag} when v({output})={output_level} {output_edge}=LAST td=$&tclock{tag}
  let delay{tag} = tout{tag} - tclock{tag}
  let reached{tag} = 1
else
  let delay{tag} = 0
  let reached{tag} = 0
end
let offset{tag} = {measured_offset}
echo \"offset_{name} = $&offset{tag}\"
echo \"delay_{name} = $&delay{tag}\"
echo \"reached_{name} = $&reached{tag}\"
destroy all
",
                clock_pin = roles.clock,
                pin = table.pin,
                output = roles.output,
                clock_threshold = input_level(roles.clock_rises),
                data_threshold = input_level(table.rises),
                end = stop - 1e-12,
            ));
        }
        deck.push_str(".endc\n.end\n");

        let mut expected = Vec::new();
        for (name, _, _) in &runs {
            for figure in ["offset", "delay", "reached"] {
                expected.push(format!("{figure}_{name}"));
            }
        }
        Ok(Job {
            label: format!("{} constraint check {} {} {}", self.cell, table.pin, data_edge, table.timing_type()),
            deck,
            expected,
            transients: runs.len(),
        })
    }
}

/// One table's sweep at its middle point, with the written value there.
#[derive(Debug, Clone)]
pub struct Sweep {
    pub what: String,
    pub written: f64,
    pub points: Vec<SweepPoint>,
}

impl Sweep {
    pub fn verdict(&self) -> Verdict {
        match crossing(&self.points) {
            Ok(direct) => Verdict { what: self.what.clone(), written: self.written, direct, passed: agrees(self.written, direct) },
            Err(error) => Verdict { what: format!("{} ({error})", self.what), written: self.written, direct: f64::NAN, passed: false },
        }
    }
}

/// Sweeps the rise_constraint of the cell's setup and hold tables on its data pin.
pub fn sweeps(setup: &Setup, runner: &Runner, library: &Group) -> Result<Vec<Sweep>> {
    let tables = read(library, setup.cell)?;
    let roles = roles(library, setup.cell)?;
    let mut jobs = Vec::new();
    let mut described = Vec::new();
    for check in [Check::Setup, Check::Hold] {
        let table = tables
            .iter()
            .find(|t| t.check == check && t.pin == roles.data && t.rises)
            .ok_or_else(|| anyhow!("{} has no {:?} rise_constraint on {}", setup.cell, check, roles.data))?;
        let (related_transition, pin_transition, written) = table.middle();
        jobs.push(setup.sweep_job(&roles, table, &offsets(written))?);
        described.push((
            format!(
                "{} rise {} to {} at the middle point ({} {:.4} ns, {} {:.4} ns)",
                table.pin,
                table.timing_type(),
                table.related,
                table.related,
                related_transition * 1e9,
                table.pin,
                pin_transition * 1e9
            ),
            written,
        ));
    }
    let figures = runner.run_all(&jobs)?;
    described
        .into_iter()
        .zip(figures)
        .zip(&jobs)
        .map(|(((what, written), figures), job)| {
            let points = sweep_points(&figures, job.transients - 1).with_context(|| job.label.clone())?;
            Ok(Sweep { what, written, points })
        })
        .collect()
}

/// Checks one setup and one hold value of the cell against its direct sweep, and each recovery
/// and removal value against the more restrictive of its bisections.
pub fn check(setup: &Setup, runner: &Runner, library: &Group) -> Result<Vec<Verdict>> {
    let mut verdicts: Vec<Verdict> = sweeps(setup, runner, library)?.iter().map(Sweep::verdict).collect();
    verdicts.extend(release::releases(setup, runner, library)?.iter().map(release::Release::verdict));
    Ok(verdicts)
}

/// `fogline check-constraint` on one written storage cell, printing every verdict.
pub fn run(library: &str, corner: &str, cell: &str, from: &Path, build: &Path, workers: Option<usize>) -> Result<()> {
    let unit = Unit::new(library, corner, cell, build, workers)?;
    let written = read_written(&unit.file(from, &format!("{cell}.lib")))?;
    let verdicts = check(&unit.setup(), &unit.runner, &written)?;
    let show = |verdict: &Verdict| format!("written {:.3} ps, direct {:.3} ps", verdict.written * 1e12, verdict.direct * 1e12);
    conclude(&verdicts, show, &unit.heading("constraint", cell), "", "constraint values", Some("no constraint was checked"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::syntax::parse;

    const LIBRARY: &str = r#"library (x) {
  time_unit : "1ns" ;
  lu_table_template ("f_constraint") {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
    index_1 ("0.005,0.0866,1.5");
    index_2 ("0.005,0.0866,1.5");
  }
  cell ("f") {
    ff ("IQ", "IQN") {
      clocked_on : "CLK" ;
      next_state : "D" ;
      clear : "!RESET_B" ;
    }
    pin ("CLK") {
      direction : input ;
      clock : true ;
    }
    pin ("D") {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint ("f_constraint") {
          values ("0.04,0.06,0.16", "0.02,0.047,0.13", "0.04,0.06,0.11");
        }
        fall_constraint ("f_constraint") {
          values ("0.08,0.12,0.55", "0.05,0.09,0.52", "0.005,0.04,0.47");
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint ("f_constraint") {
          values ("-0.02,-0.04,-0.09", "-0.008,-0.033,-0.08", "-0.04,-0.06,-0.1");
        }
      }
    }
    pin ("RESET_B") {
      direction : input ;
    }
    pin ("Q") {
      direction : output ;
      function : "IQ" ;
    }
  }
}"#;

    fn library(text: &str) -> Result<Group> {
        parse(text, "test")
    }

    fn sweep(points: &[(f64, f64)]) -> Vec<SweepPoint> {
        points.iter().map(|&(offset, push_out)| SweepPoint { offset: offset * 1e-12, push_out }).collect()
    }

    #[test]
    fn tables_and_roles_are_read() {
        let group = library(LIBRARY).unwrap();
        let tables = read(&group, "f").unwrap();
        assert_eq!(tables.len(), 3);
        let setup = &tables[0];
        assert_eq!((setup.check, setup.rises, setup.timing_type().as_str()), (Check::Setup, true, "setup_rising"));
        let (clock, data, value) = setup.middle();
        assert!((clock - 0.0866e-9).abs() < 1e-20 && (data - 0.0866e-9).abs() < 1e-20);
        assert!((value - 0.047e-9).abs() < 1e-20);
        assert!((tables[2].middle().2 + 0.033e-9).abs() < 1e-20);
        let roles = roles(&group, "f").unwrap();
        assert_eq!((roles.clock.as_str(), roles.data.as_str(), roles.output.as_str()), ("CLK", "D", "Q"));
        assert!(roles.clock_rises && roles.data_true && !roles.inverted);
        assert_eq!(roles.sides, vec![("RESET_B".to_string(), true)]);
    }

    #[test]
    fn missing_or_garbled_tables_fail() {
        assert!(read(&library(LIBRARY).unwrap(), "other").is_err());
        let no_hold = LIBRARY.replace("hold_rising", "removal_rising");
        assert!(read(&library(&no_hold).unwrap(), "f").is_err());
        let no_setup = LIBRARY.replace("setup_rising", "recovery_rising");
        assert!(read(&library(&no_setup).unwrap(), "f").is_err());
        let no_table = LIBRARY.replace("rise_constraint (\"f_constraint\") {\n          values (\"-0.02", "rise_transition (\"f_constraint\") {\n          values (\"-0.02");
        assert!(read(&library(&no_table).unwrap(), "f").is_err());
        let no_template = LIBRARY.replacen("rise_constraint (\"f_constraint\")", "rise_constraint (\"g_constraint\")", 1);
        assert!(read(&library(&no_template).unwrap(), "f").is_err());
        let no_values = LIBRARY.replace("values (\"0.08,0.12,0.55\", \"0.05,0.09,0.52\", \"0.005,0.04,0.47\");", "");
        assert!(read(&library(&no_values).unwrap(), "f").is_err());
        let short_row = LIBRARY.replace("\"0.04,0.06,0.11\"", "\"0.04,0.06\"");
        assert!(read(&library(&short_row).unwrap(), "f").is_err());
        let missing_row = LIBRARY.replace(", \"0.04,0.06,0.11\"", "");
        assert!(read(&library(&missing_row).unwrap(), "f").is_err());
        let garbled = LIBRARY.replace("-0.033", "-0.0x3");
        assert!(read(&library(&garbled).unwrap(), "f").is_err());
        let swapped = LIBRARY.replace("variable_1 : related_pin_transition", "variable_1 : constrained_pin_transition");
        assert!(read(&library(&swapped).unwrap(), "f").is_err());
        assert!(library(&LIBRARY[..LIBRARY.len() / 2]).is_err());
        // an input the check cannot place
        let extra = LIBRARY.replace("pin (\"Q\")", "pin (\"SCE\") {\n      direction : input ;\n    }\n    pin (\"Q\")");
        assert!(roles(&library(&extra).unwrap(), "f").is_err());
    }

    #[test]
    fn crossing_is_interpolated_just_past_the_limit() {
        // failing at 40 ps by 10.1 %, passing at 45 ps by 9.9 %: the crossing is halfway
        let points = sweep(&[(30.0, f64::INFINITY), (35.0, 0.3), (40.0, 0.101), (45.0, 0.099), (50.0, 0.05), (55.0, 0.0)]);
        let found = crossing(&points).unwrap();
        assert!((found - 42.5e-12).abs() < 1e-15, "{found:e}");
        // the same sweep in the other order
        let reversed: Vec<SweepPoint> = points.iter().rev().copied().collect();
        assert_eq!(crossing(&reversed).unwrap(), found);
        // a push-out of exactly the limit passes
        let at_limit = sweep(&[(30.0, 0.2), (40.0, 0.1), (50.0, 0.0)]);
        assert!((crossing(&at_limit).unwrap() - 40e-12).abs() < 1e-18);
        // an output that never arrives next to a pass puts the crossing on the pass
        let cliff = sweep(&[(30.0, f64::INFINITY), (35.0, 0.099), (40.0, 0.0)]);
        assert_eq!(crossing(&cliff).unwrap(), 35e-12);
    }

    #[test]
    fn undecided_sweeps_fail() {
        assert!(crossing(&sweep(&[(30.0, 0.05), (40.0, 0.02), (50.0, 0.0)])).is_err());
        assert!(crossing(&sweep(&[(30.0, f64::INFINITY), (40.0, 0.5), (50.0, 0.11)])).is_err());
        assert!(crossing(&sweep(&[(30.0, 0.3), (40.0, 0.05), (45.0, 0.12), (50.0, 0.0)])).is_err());
        // passing at the narrowest and failing at the widest offset
        assert!(crossing(&sweep(&[(30.0, 0.0), (40.0, 0.05), (50.0, 0.2)])).is_err());
        assert!(crossing(&sweep(&[(30.0, f64::NAN), (40.0, 0.05), (50.0, 0.0)])).is_err());
        assert!(crossing(&[]).is_err());
    }

    #[test]
    fn figures_make_push_outs() {
        let mut figures: Figures = [
            ("offset_0", 40e-12),
            ("delay_0", 0.33e-9),
            ("reached_0", 1.0),
            ("offset_1", 30e-12),
            ("delay_1", 0.0),
            ("reached_1", 0.0),
            ("offset_reference", 2e-9),
            ("delay_reference", 0.3e-9),
            ("reached_reference", 1.0),
        ]
        .into_iter()
        .map(|(name, value)| (name.to_string(), value))
        .collect();
        let points = sweep_points(&figures, 2).unwrap();
        assert!((points[0].push_out - 0.1).abs() < 1e-12 && points[0].offset == 40e-12);
        assert!(points[1].push_out.is_infinite());
        assert!(sweep_points(&figures, 3).is_err());
        figures.insert("reached_0".into(), 0.5);
        assert!(sweep_points(&figures, 2).is_err());
        figures.insert("reached_0".into(), 1.0);
        figures.remove("delay_0");
        assert!(sweep_points(&figures, 2).is_err());
        figures.insert("delay_0".into(), 0.33e-9);
        figures.insert("reached_reference".into(), 0.0);
        assert!(sweep_points(&figures, 2).is_err());
    }

    #[test]
    fn agreement_just_past_its_bound() {
        assert!(agrees(109.9e-12, 100e-12));
        assert!(!agrees(110.1e-12, 100e-12));
        assert!(agrees(90.1e-12, 100e-12));
        assert!(!agrees(89.9e-12, 100e-12));
        // small and negative values fall back to 5 ps
        assert!(agrees(-28.1e-12, -33e-12));
        assert!(!agrees(-27.9e-12, -33e-12));
        assert!(agrees(-37.9e-12, -33e-12));
        assert!(!agrees(-38.1e-12, -33e-12));
    }

    #[test]
    fn offsets_centre_on_the_written_value() {
        let list = offsets(47e-12);
        assert_eq!(list.len(), 25);
        assert!((list[12] - 47e-12).abs() < 1e-20);
        assert!((list[0] + 13e-12).abs() < 1e-18 && (list[24] - 107e-12).abs() < 1e-18);
    }
}
