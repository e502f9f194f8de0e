//! Setup, hold, recovery, removal and pulse width, bisected on the offset of two edges

use anyhow::{Context, Result, anyhow, bail};

use crate::liberty::Constraint;
use crate::liberty::cell::{POINTS, PUSH_OUT, transitions};
use crate::logic::{Check, SequentialArc, State, literal, when_of};
use crate::run::{Bench, Figures, Job, LOAD_MIN, deck};
use super::measure::{PREAMBLE_GAP, PREAMBLE_RAMP, Wave};

/// Halvings of each bisection after its two end points
pub const STEPS: usize = 16;
/// Largest time step of a constraint transient
pub const TIME_STEP: f64 = 5e-12;

/// What decides a pass: the output reaching a level by the push-out limit and ending within
/// 10 % of its rail, or the output never crossing its delay threshold.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Judge {
    Moves { rises: bool },
    Stays { high: bool },
}

/// ngspice lines that set `good` after a transient, and at the widest offset `reference`, the
/// output's delay from `tmark`.
pub fn judge_lines(output: &str, judge: Judge, rise_level: f64, fall_level: f64, vdd: f64) -> String {
    let factor = 1.0 + PUSH_OUT;
    let mut lines = vec!["    let tlast = tstop - 1e-12".to_string(), format!("    meas tran qlast find v({output}) at=$&tlast")];
    match judge {
        Judge::Moves { rises } => {
            let (level, edge, compare, last) =
                if rises { (rise_level, "rise", "gt", 0.9 * vdd) } else { (fall_level, "fall", "lt", 0.1 * vdd) };
            lines.extend([
                "    if step eq 0".to_string(),
                format!("      meas tran tout when v({output})={level} {edge}=LAST td=$&tedge"),
                "      let reference = tout - tmark".to_string(),
                "    end".to_string(),
                format!("    let tcheck = tmark + {factor} * reference"),
                format!("    meas tran qcheck find v({output}) at=$&tcheck"),
                format!("    let good = (qcheck {compare} {level}) and (qlast {compare} {last})"),
            ]);
        }
        Judge::Stays { high } => {
            let (level, extreme, compare, last) =
                if high { (fall_level, "min", "gt", 0.9 * vdd) } else { (rise_level, "max", "lt", 0.1 * vdd) };
            lines.extend([
                format!("    meas tran qpeak {extreme} v({output}) from=$&tedge to=$&tstop"),
                format!("    let good = (qpeak {compare} {level}) and (qlast {compare} {last})"),
            ]);
        }
    }
    lines.join("\n")
}

/// A bisection's figures at one grid point, checked: the widest offset must pass and, for a
/// setup, hold, recovery or removal, the narrowest must fail. A pulse that passes at its
/// narrowest, one full ramp, is written as that ramp.
pub fn read_point(figures: &Figures, point: usize, pulse: bool, narrowest: f64) -> Result<f64> {
    let get = |name: &str| {
        figures.get(&format!("{name}_{point}")).copied().ok_or_else(|| anyhow!("figure {name}_{point} missing"))
    };
    let (value, high, low) = (get("value")?, get("high_good")?, get("low_good")?);
    for (name, flag) in [("high_good", high), ("low_good", low)] {
        if flag != 0.0 && flag != 1.0 {
            bail!("figure {name}_{point} is {flag}, neither 0 nor 1");
        }
    }
    if high != 1.0 {
        bail!("point {point}: the cell fails even at the widest offset");
    }
    match (pulse, low == 1.0) {
        (true, true) => Ok(narrowest),
        (false, true) => bail!("point {point}: the cell passes at the narrowest offset, so the bracket holds no boundary"),
        _ => Ok(value),
    }
}

/// One table per check, pin and edge: cases of the same edge (a clear's pulse at each clock
/// and data level) keep the largest value at each point.
pub fn largest(tables: Vec<Constraint>) -> Result<Vec<Constraint>> {
    let mut out: Vec<Constraint> = Vec::new();
    for table in tables {
        let same = |known: &Constraint| {
            known.check == table.check && known.pin == table.pin && known.related == table.related && known.rises == table.rises
        };
        match out.iter_mut().find(|known| same(known)) {
            Some(known) => {
                if known.related_transitions != table.related_transitions
                    || known.pin_transitions != table.pin_transitions
                    || known.values.len() != table.values.len()
                    || known.values.iter().zip(&table.values).any(|(a, b)| a.len() != b.len())
                {
                    bail!("{} tables of {} from {} have different grids", table.timing_type(), table.pin, table.related);
                }
                for (row, other) in known.values.iter_mut().zip(&table.values) {
                    for (value, candidate) in row.iter_mut().zip(other) {
                        *value = value.max(*candidate);
                    }
                }
            }
            None => out.push(table),
        }
    }
    Ok(out)
}

/// Roles of the inputs in one bench.
#[derive(Clone)]
struct Stimulus {
    check: Check,
    pin: String,
    related: String,
    rises: bool,
    related_first: Wave,
    pin_first: Wave,
    first_end: f64,
    sides: Vec<(String, Wave)>,
    judge: Judge,
    /// 1 for an edge ahead of the related edge, -1 after it
    sign: i32,
    /// a pulse timed from its trailing edge
    trailing: bool,
    /// the clock pulsed while a clear or preset held the state
    pulsed: bool,
}

impl Bench<'_> {
    /// Every setup, hold, recovery, removal and pulse width of a storage cell, bisected in ngspice.
    /// `clock_to_q` sizes the offsets' bracket and the settling time.
    pub fn constraints(&self, clock_to_q: f64) -> Result<Vec<Constraint>> {
        let mut benches = Vec::new();
        for arc in &self.logic.sequential {
            if matches!(arc.check, Check::Edge | Check::Clear | Check::Preset) {
                continue;
            }
            for (rises, state) in &arc.cases {
                benches.extend(self.stimulus(arc, *rises, state)?);
            }
        }
        let grid = transitions();
        let span = (4.0 * clock_to_q).max(1e-9);
        let settle = (10.0 * clock_to_q).max(2e-9);
        let jobs: Vec<Job> = benches.iter().map(|bench| self.constraint_job(bench, &grid, span, settle)).collect::<Result<_>>()?;
        let figures = self.runner.run_all(&jobs)?;

        let mut tables: Vec<Constraint> = Vec::new();
        for ((bench, figures), job) in benches.iter().zip(&figures).zip(&jobs) {
            let pulse = bench.check == Check::MinPulseWidth;
            let values: Vec<Vec<f64>> = if pulse {
                grid.iter()
                    .enumerate()
                    .map(|(p, &t)| Ok(vec![read_point(figures, p, true, self.header.ramp_time(t))?]))
                    .collect::<Result<_>>()
                    .with_context(|| job.label.clone())?
            } else {
                (0..POINTS)
                    .map(|i| (0..POINTS).map(|j| read_point(figures, i * POINTS + j, false, 0.0)).collect::<Result<Vec<f64>>>())
                    .collect::<Result<_>>()
                    .with_context(|| job.label.clone())?
            };
            tables.push(Constraint {
                check: bench.check,
                pin: bench.pin.clone(),
                related: bench.related.clone(),
                clock_rises: literal(&self.logic.ff.as_ref().expect("a storage cell").clocked_on).1,
                rises: bench.rises,
                related_transitions: grid.clone(),
                pin_transitions: if pulse { vec![] } else { grid.clone() },
                values,
            });
        }
        largest(tables)
    }

    /// The waves of one check and case. A clock edge stores the state ahead of the timed edges,
    /// except ahead of recovery and removal, whose asserted clear or preset holds it. Those two
    /// get two benches, one with the clock idle from the DC point and one with a clock pulse
    /// while the pin is asserted, because the pulse leaves charge on a floating node of the
    /// master latch that slows the capture after a release close to the clock edge.
    fn stimulus(&self, arc: &SequentialArc, rises: bool, state: &State) -> Result<Vec<Stimulus>> {
        let vdd = self.corner.vdd;
        let ff = self.logic.ff.as_ref().ok_or_else(|| anyhow!("{} stores nothing", self.cell.name))?;
        let (clock, rising) = literal(&ff.clocked_on);
        let (data, data_true) = literal(&ff.next_state);
        let (_, inverted) = self.logic.stored_output()?;
        let asynchronous: Vec<(String, bool, bool)> = ff
            .clear
            .iter()
            .map(|text| (literal(text), false))
            .chain(ff.preset.iter().map(|text| (literal(text), true)))
            .map(|((pin, active), forced)| (pin, active, forced))
            .collect();
        let level = |value: bool| if value { vdd } else { 0.0 };
        let storing = |stored: bool| stored == data_true;
        let shows = |stored: bool| stored != inverted;
        let given = |pin: &str| state.iter().find(|(name, _)| name == pin).map(|(_, value)| *value);
        let stored = given("IQ").ok_or_else(|| anyhow!("case {} has no stored state", when_of(state)))?;

        let store_at = 20e-12;
        let data_at = store_at + PREAMBLE_RAMP + PREAMBLE_GAP;
        let back_at = store_at + PREAMBLE_RAMP + 2.0 * PREAMBLE_GAP;
        let stored_end = back_at + PREAMBLE_RAMP + PREAMBLE_GAP;
        let storing_clock = Wave::new(level(!rising)).to(store_at, PREAMBLE_RAMP, level(rising));
        let clock_back = storing_clock.clone().to(back_at, PREAMBLE_RAMP, level(!rising));
        let pulse_back = store_at + PREAMBLE_RAMP + PREAMBLE_GAP;
        let clock_pulse = storing_clock.clone().to(pulse_back, PREAMBLE_RAMP, level(!rising));

        // inputs that hold one level throughout: asynchronous ones inactive unless the case says
        let steady = |pin: &str| -> Result<Wave> {
            let inactive = asynchronous.iter().find(|(name, _, _)| name == pin).map(|(_, active, _)| !active);
            let value = given(pin).or(inactive).ok_or_else(|| anyhow!("no level for {pin} in {}", when_of(state)))?;
            Ok(Wave::new(level(value)))
        };
        let mut sides = Vec::new();
        let bench = match arc.check {
            Check::Setup | Check::Hold => {
                let setup = arc.check == Check::Setup;
                let pin_first = if setup {
                    Wave::new(level(storing(stored)))
                } else {
                    Wave::new(level(storing(stored))).to(data_at, PREAMBLE_RAMP, level(!rises))
                };
                // the edge after a hold check's clock edge leaves the level it stored
                let captured = if setup { rises == data_true } else { rises != data_true };
                for pin in self.logic.inputs.iter().filter(|p| **p != clock && **p != data) {
                    sides.push((pin.clone(), steady(pin)?));
                }
                Stimulus {
                    check: arc.check,
                    pin: data.clone(),
                    related: clock.clone(),
                    rises,
                    related_first: clock_back,
                    pin_first,
                    first_end: stored_end,
                    sides,
                    judge: Judge::Moves { rises: shows(captured) },
                    sign: if setup { 1 } else { -1 },
                    trailing: false,
                    pulsed: false,
                }
            }
            Check::Recovery | Check::Removal => {
                let (_, active, forced) = asynchronous
                    .iter()
                    .find(|(name, _, _)| *name == arc.pin)
                    .cloned()
                    .ok_or_else(|| anyhow!("{} is neither clear nor preset", arc.pin))?;
                if stored != forced || rises == active {
                    bail!("case {} of {} does not release {} from the state it forces", when_of(state), arc.timing_type(), arc.pin);
                }
                let data_level = given(&data).ok_or_else(|| anyhow!("no data level in {}", when_of(state)))?;
                for pin in self.logic.inputs.iter().filter(|p| **p != clock && **p != arc.pin) {
                    sides.push((pin.clone(), steady(pin)?));
                }
                let recovery = arc.check == Check::Recovery;
                let idle = Stimulus {
                    check: arc.check,
                    pin: arc.pin.clone(),
                    related: clock.clone(),
                    rises,
                    related_first: Wave::new(level(!rising)),
                    pin_first: Wave::new(level(active)),
                    first_end: store_at + PREAMBLE_GAP,
                    sides,
                    judge: if recovery { Judge::Moves { rises: shows(storing(data_level)) } } else { Judge::Stays { high: shows(forced) } },
                    sign: if recovery { 1 } else { -1 },
                    trailing: false,
                    pulsed: false,
                };
                let pulsed = Stimulus {
                    related_first: clock_pulse,
                    first_end: pulse_back + PREAMBLE_RAMP,
                    pulsed: true,
                    ..idle.clone()
                };
                return Ok(vec![idle, pulsed]);
            }
            Check::MinPulseWidth if arc.pin == clock => {
                let data_level = given(&data).ok_or_else(|| anyhow!("no data level in {}", when_of(state)))?;
                let stores = data_level == data_true;
                if stores == stored {
                    bail!("case {} of the clock pulse stores the state it holds", when_of(state));
                }
                // a pulse that leaves the clock's idle level ends on the storing edge otherwise
                let from_idle = rises == rising;
                let pin_first = if from_idle { clock_back } else { storing_clock };
                let first_end = if from_idle { stored_end } else { store_at + PREAMBLE_RAMP + 2.0 * PREAMBLE_GAP };
                sides.push((data.clone(), Wave::new(level(storing(stored))).to(data_at, PREAMBLE_RAMP, level(data_level))));
                for pin in self.logic.inputs.iter().filter(|p| **p != clock && **p != data) {
                    sides.push((pin.clone(), steady(pin)?));
                }
                Stimulus {
                    check: arc.check,
                    pin: clock.clone(),
                    related: clock.clone(),
                    rises,
                    related_first: Wave::new(0.0),
                    pin_first,
                    first_end,
                    sides,
                    judge: Judge::Moves { rises: shows(data_level == data_true) },
                    sign: 1,
                    trailing: !from_idle,
                    pulsed: false,
                }
            }
            Check::MinPulseWidth => {
                let (_, active, forced) = asynchronous
                    .iter()
                    .find(|(name, _, _)| *name == arc.pin)
                    .cloned()
                    .ok_or_else(|| anyhow!("{} is neither clock, clear nor preset", arc.pin))?;
                if stored == forced || rises != active {
                    bail!("case {} of the {} pulse does not change the state", when_of(state), arc.pin);
                }
                // the clock and the data move to the case's levels once the state is stored
                let clock_level = given(&clock).unwrap_or(!rising);
                let data_level = given(&data).unwrap_or(storing(stored));
                let clock_wave = if clock_level == rising { storing_clock } else { clock_back };
                sides.push((clock.clone(), clock_wave));
                sides.push((data.clone(), Wave::new(level(storing(stored))).to(data_at, PREAMBLE_RAMP, level(data_level))));
                for pin in self.logic.inputs.iter().filter(|p| **p != clock && **p != data && **p != arc.pin) {
                    sides.push((pin.clone(), steady(pin)?));
                }
                Stimulus {
                    check: arc.check,
                    pin: arc.pin.clone(),
                    related: arc.pin.clone(),
                    rises,
                    related_first: Wave::new(0.0),
                    pin_first: Wave::new(level(!active)),
                    first_end: stored_end,
                    sides,
                    judge: Judge::Moves { rises: shows(forced) },
                    sign: 1,
                    trailing: false,
                    pulsed: false,
                }
            }
            _ => bail!("{} is no constraint", arc.timing_type()),
        };
        Ok(vec![bench])
    }

    fn constraint_job(&self, bench: &Stimulus, grid: &[f64], span: f64, settle: f64) -> Result<Job> {
        let vdd = self.corner.vdd;
        let thresholds = &self.header.thresholds;
        let (output, _) = self.logic.stored_output()?;
        // the time share of a ramp at which it crosses its input threshold
        let share = |rises: bool| if rises { thresholds.input_rise } else { 1.0 - thresholds.input_fall };
        let level = |rises: bool| if rises { vdd } else { 0.0 };
        let flat = |wave: &Wave| wave.points().iter().map(|(t, v)| format!("{t:e} {v}")).collect::<Vec<_>>().join(" ");
        let pulse = bench.check == Check::MinPulseWidth;

        let mut values = self.base_values();
        let history = if bench.pulsed { " after a clock pulse" } else { "" };
        values.insert("check", format!("{} {} {}{history}", bench.pin, if bench.rises { "rise" } else { "fall" }, check_name(bench.check)));
        values.insert("pin", bench.pin.clone());
        values.insert("output", output.clone());
        values.insert("load", format!("{LOAD_MIN:e}"));
        values.insert("sides", bench.sides.iter().map(|(pin, wave)| format!("Vside_{pin} {pin} 0 pwl({})", flat(wave))).collect::<Vec<_>>().join("\n"));
        values.insert("pin_first", flat(&bench.pin_first));
        values.insert("first_end", format!("{:e}", bench.first_end));
        values.insert("span", format!("{span:e}"));
        values.insert("settle", format!("{settle:e}"));
        values.insert("steps", STEPS.to_string());
        values.insert("time_step", format!("{TIME_STEP:e}"));
        values.insert("pin_from", format!("{}", level(!bench.rises)));
        values.insert("pin_to", format!("{}", level(bench.rises)));
        values.insert(
            "judge",
            judge_lines(&output, bench.judge, thresholds.output_rise * vdd, thresholds.output_fall * vdd, vdd),
        );
        let ramps = |list: &[f64]| list.iter().map(|t| format!("{:e}", self.header.ramp_time(*t))).collect::<Vec<_>>().join(" ");
        let (template, points) = if pulse {
            values.insert("pin_ramps", ramps(grid));
            values.insert("lead_share", format!("{}", share(bench.rises)));
            values.insert("trail_share", format!("{}", share(!bench.rises)));
            values.insert("timed", if bench.trailing { "tcross + offset".into() } else { "tcross".into() });
            ("pulse", grid.len())
        } else {
            let clock_rises = literal(&self.logic.ff.as_ref().expect("a storage cell").clocked_on).1;
            let mut related_ramps = Vec::new();
            let mut pin_ramps = Vec::new();
            for &r in grid {
                for &p in grid {
                    related_ramps.push(r);
                    pin_ramps.push(p);
                }
            }
            values.insert("related", bench.related.clone());
            values.insert("related_ramps", ramps(&related_ramps));
            values.insert("pin_ramps", ramps(&pin_ramps));
            values.insert("related_first", flat(&bench.related_first));
            values.insert("related_share", format!("{}", share(clock_rises)));
            values.insert("related_from", format!("{}", level(!clock_rises)));
            values.insert("related_to", format!("{}", level(clock_rises)));
            values.insert("sign", if bench.sign > 0 { "1".into() } else { "(-1)".into() });
            values.insert("pin_share", format!("{}", share(bench.rises)));
            ("constraint", related_ramps.len())
        };
        let deck = deck::render(deck::template(template)?, &values)?;
        let mut expected = Vec::new();
        for point in 0..points {
            for name in ["value", "reference", "high_good", "low_good"] {
                expected.push(format!("{name}_{point}"));
            }
        }
        Ok(Job {
            label: format!("{} {}", self.cell.name, values["check"]),
            deck,
            expected,
            transients: points * (STEPS + 2),
        })
    }
}

fn check_name(check: Check) -> &'static str {
    match check {
        Check::Setup => "setup",
        Check::Hold => "hold",
        Check::Recovery => "recovery",
        Check::Removal => "removal",
        Check::MinPulseWidth => "pulse",
        Check::Edge => "edge",
        Check::Clear => "clear",
        Check::Preset => "preset",
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figures(point: usize, value: f64, high: f64, low: f64) -> Figures {
        [("value", value), ("reference", 3e-10), ("high_good", high), ("low_good", low)]
            .into_iter()
            .map(|(name, v)| (format!("{name}_{point}"), v))
            .collect()
    }

    #[test]
    fn bisection_ends_are_checked() {
        assert_eq!(read_point(&figures(0, 1.2e-10, 1.0, 0.0), 0, false, 0.0).unwrap(), 1.2e-10);
        // the widest offset failing, or the narrowest passing a setup, leaves no boundary
        assert!(read_point(&figures(0, 1.2e-10, 0.0, 0.0), 0, false, 0.0).is_err());
        assert!(read_point(&figures(0, 1.2e-10, 1.0, 1.0), 0, false, 0.0).is_err());
        // a pulse that passes at one ramp is that ramp
        assert_eq!(read_point(&figures(2, 9e-11, 1.0, 1.0), 2, true, 8.3e-11).unwrap(), 8.3e-11);
        // missing or garbled figures
        assert!(read_point(&figures(0, 1.2e-10, 1.0, 0.0), 1, false, 0.0).is_err());
        assert!(read_point(&figures(0, 1.2e-10, 0.5, 0.0), 0, false, 0.0).is_err());
    }

    fn pulse(values: [f64; 2]) -> Constraint {
        Constraint {
            check: Check::MinPulseWidth,
            pin: "RESET_B".into(),
            related: "RESET_B".into(),
            clock_rises: true,
            rises: false,
            related_transitions: vec![5e-12, 1.5e-9],
            pin_transitions: vec![],
            values: vec![vec![values[0]], vec![values[1]]],
        }
    }

    #[test]
    fn cases_of_one_edge_keep_the_largest() {
        // unequal cases in both orders, each largest at one point
        for (first, second) in [([1e-10, 3e-10], [2e-10, 2e-10]), ([2e-10, 2e-10], [1e-10, 3e-10])] {
            let tables = largest(vec![pulse(first), pulse(second)]).unwrap();
            assert_eq!(tables.len(), 1);
            assert_eq!(tables[0].values, vec![vec![2e-10], vec![3e-10]]);
        }
        // another edge stays apart, and a different grid is refused
        let mut other = pulse([1e-10, 1e-10]);
        other.rises = true;
        assert_eq!(largest(vec![pulse([1e-10, 3e-10]), other.clone()]).unwrap().len(), 2);
        let mut wider = pulse([1e-10, 1e-10]);
        wider.related_transitions.push(3e-9);
        wider.values.push(vec![1e-10]);
        assert!(largest(vec![pulse([1e-10, 3e-10]), wider]).is_err());
    }

    fn release(check: Check, values: [[f64; 2]; 2]) -> Constraint {
        Constraint {
            check,
            pin: "RESET_B".into(),
            related: "CLK".into(),
            clock_rises: true,
            rises: true,
            related_transitions: vec![5e-12, 1.5e-9],
            pin_transitions: vec![5e-12, 1.5e-9],
            values: values.iter().map(|row| row.to_vec()).collect(),
        }
    }

    #[test]
    fn both_histories_keep_the_later_release_in_either_order() {
        // recovery after a clock pulse is later at short ramps, from the DC point at one long one
        let idle = release(Check::Recovery, [[-95.0e-12, -106.2e-12], [-226.9e-12, 430.6e-12]]);
        let pulsed = release(Check::Recovery, [[-72.9e-12, -95.4e-12], [-203.1e-12, 430.0e-12]]);
        for tables in [vec![idle.clone(), pulsed.clone()], vec![pulsed.clone(), idle.clone()]] {
            let merged = largest(tables).unwrap();
            assert_eq!(merged.len(), 1);
            assert_eq!(merged[0].values, vec![vec![-72.9e-12, -95.4e-12], vec![-203.1e-12, 430.6e-12]]);
        }
        // removal keeps the longer time, which the DC point gives, and stays apart from recovery
        let removal = release(Check::Removal, [[169.9e-12, 186.0e-12], [292.5e-12, 673.6e-12]]);
        let removal_pulsed = release(Check::Removal, [[117.7e-12, 130.0e-12], [250.0e-12, 600.0e-12]]);
        let merged = largest(vec![removal_pulsed, idle, removal.clone()]).unwrap();
        assert_eq!(merged.len(), 2);
        let kept = merged.iter().find(|t| t.check == Check::Removal).unwrap();
        assert_eq!(kept.values, removal.values);
    }

    #[test]
    fn judge_lines_follow_the_edge() {
        let rise = judge_lines("Q", Judge::Moves { rises: true }, 0.9, 0.9, 1.8);
        assert!(rise.contains("rise=LAST") && rise.contains("1.1 * reference") && rise.contains("(qlast gt 1.62)"));
        let fall = judge_lines("Q", Judge::Moves { rises: false }, 0.9, 0.9, 1.8);
        assert!(fall.contains("fall=LAST") && fall.contains("(qcheck lt 0.9)"));
        let low = judge_lines("Q", Judge::Stays { high: false }, 0.9, 0.9, 1.8);
        assert!(low.contains("max v(Q)") && low.contains("(qpeak lt 0.9)"));
    }
}
