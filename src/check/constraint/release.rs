//! Recovery and removal of a written cell against direct bisections from two clock histories

use anyhow::{Context, Result, anyhow, bail};

use crate::liberty::cell::{Constraint, PUSH_OUT};
use crate::liberty::syntax::Group;
use crate::liberty::within;
use crate::logic::Check;
use crate::run::{Figures, Job, LOAD_MIN, Runner};
use super::super::Verdict;
use super::{Roles, Setup, figure, flag, read, roles};

/// Bound of a written value against the more restrictive bisection: the arcs bound
pub const AGREE_PCT: f64 = 5.0;
pub const AGREE_ABS: f64 = 2e-12;
/// Halvings after the two ends of the bracket
pub const HALVINGS: usize = 14;
/// Largest time step of the bisection's transients
pub const TIME_STEP: f64 = 1e-12;

// clock pulse while the clear or preset is asserted
const PULSE_UP: f64 = 0.3e-9;
const PULSE_DOWN: f64 = 1.3e-9;
const PULSE_RAMP: f64 = 20e-12;
// quiet time after the pulse before the widest offset's release
const QUIET: f64 = 0.7e-9;
// the bracket's margin beyond both ramps, either way
const MARGIN: f64 = 1e-9;
const SETTLE: f64 = 2e-9;

/// What the clock did while the asynchronous pin held the state.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum History {
    /// idle from the DC operating point
    Idle,
    /// one full pulse, both edges inside the asserted time
    Pulse,
}

impl History {
    pub fn describe(self) -> &'static str {
        match self {
            History::Idle => "a clock idle from the DC point",
            History::Pulse => "a clock pulse during the assertion",
        }
    }
}

/// The more restrictive of the bisected values: the later release for recovery and the longer
/// time for removal, which is the larger offset for both.
pub fn restrictive(values: &[(History, f64)]) -> Result<(History, f64)> {
    if values.iter().any(|(_, value)| !value.is_finite()) {
        bail!("a bisected value is not a number");
    }
    values.iter().copied().max_by(|a, b| a.1.total_cmp(&b.1)).ok_or_else(|| anyhow!("no history was bisected"))
}

/// A written value within 5 % or 2 ps of the more restrictive bisection.
pub fn agrees(written: f64, direct: f64) -> bool {
    within(written, direct, AGREE_PCT, AGREE_ABS)
}

/// The narrowest passing offset of a bisection, checked: the widest offset must pass and the
/// narrowest fail.
pub fn read_value(figures: &Figures) -> Result<f64> {
    let get = |name: &str| figure(figures, name);
    let flag = |name: &str| flag(figures, name);
    if !flag("high_good")? {
        bail!("the cell fails even at the widest offset");
    }
    if flag("low_good")? {
        bail!("the cell passes at the narrowest offset, so the bracket holds no boundary");
    }
    let reference = get("reference")?;
    if !(reference > 0.0) {
        bail!("the reference clock-to-output delay is {reference:e} s");
    }
    let value = get("value")?;
    if !value.is_finite() {
        bail!("the bisected offset is {value}");
    }
    Ok(value)
}

impl Setup<'_> {
    /// A deck of its own bisecting one recovery or removal table at its middle point, after the
    /// given clock history. The asynchronous pin is asserted from the DC point, the data pin
    /// holds the level the clock would store against it, and the release and the clock edge
    /// follow the history.
    pub fn release_job(&self, roles: &Roles, table: &Constraint, history: History) -> Result<Job> {
        let recovery = match table.check {
            Check::Recovery => true,
            Check::Removal => false,
            _ => bail!("{} is neither recovery nor removal", table.timing_type()),
        };
        if table.related != roles.clock || table.clock_rises != roles.clock_rises {
            bail!("{} of {} to {} does not match the ff group's clock", table.timing_type(), table.pin, table.related);
        }
        let forced = roles
            .forcing
            .iter()
            .find(|(pin, _)| *pin == table.pin)
            .map(|(_, state)| *state)
            .ok_or_else(|| anyhow!("{} is neither the clear nor the preset of the ff group", table.pin))?;
        let inactive = roles.sides.iter().find(|(pin, _)| *pin == table.pin).map(|(_, level)| *level).expect("a forcing pin is a side");
        if table.rises != inactive {
            bail!("the {} edge of {} asserts it rather than releasing it", if table.rises { "rise" } else { "fall" }, table.pin);
        }

        let vdd = self.corner.vdd;
        let thresholds = &self.header.thresholds;
        let level = |high: bool| if high { vdd } else { 0.0 };
        let share = |rises: bool| if rises { thresholds.input_rise } else { 1.0 - thresholds.input_fall };

        let (related_transition, pin_transition, _) = table.middle();
        let clock_ramp = self.header.ramp_time(related_transition);
        let pin_ramp = self.header.ramp_time(pin_transition);
        let span = clock_ramp + pin_ramp + MARGIN;
        let tclock = PULSE_DOWN + PULSE_RAMP + QUIET + span + pin_ramp;
        let clock_start = tclock - share(roles.clock_rises) * clock_ramp;
        let stop = tclock + span + pin_ramp + clock_ramp + SETTLE;
        let idle = !roles.clock_rises;
        let pulse = match history {
            History::Idle => String::new(),
            History::Pulse => format!(
                " {PULSE_UP:e} {a} {:e} {b} {PULSE_DOWN:e} {b} {:e} {a}",
                PULSE_UP + PULSE_RAMP,
                PULSE_DOWN + PULSE_RAMP,
                a = level(idle),
                b = level(!idle)
            ),
        };
        let clock = format!("0 {a}{pulse} {clock_start:e} {a} {:e} {b} {stop:e} {b}", clock_start + clock_ramp, a = level(idle), b = level(!idle));

        // the data level that stores the state the release lets the clock store
        let data_level = (!forced) == roles.data_true;
        let shows = |state: bool| state != roles.inverted;
        let output = &roles.output;
        let judge = if recovery {
            let rises = shows(!forced);
            let (threshold, edge, compare, last) = if rises {
                (thresholds.output_rise * vdd, "rise", "gt", 0.9 * vdd)
            } else {
                (thresholds.output_fall * vdd, "fall", "lt", 0.1 * vdd)
            };
            format!(
                "  if step eq 0
    meas tran tout when v({output})={threshold} {edge}=LAST td={tclock:e}
    let reference = tout - {tclock:e}
  end
  let tcheck = {tclock:e} + {factor} * reference
  meas tran qcheck find v({output}) at=$&tcheck
  let good = (qcheck {compare} {threshold}) and (qlast {compare} {last})",
                factor = 1.0 + PUSH_OUT
            )
        } else {
            let high = shows(forced);
            let (threshold, extreme, compare, last) = if high {
                (thresholds.output_fall * vdd, "min", "gt", 0.9 * vdd)
            } else {
                (thresholds.output_rise * vdd, "max", "lt", 0.1 * vdd)
            };
            // the reference of a removal is the clock-to-output delay of the recovery side
            let (moved, edge) =
                if high { (thresholds.output_fall * vdd, "fall") } else { (thresholds.output_rise * vdd, "rise") };
            format!(
                "  if step eq 1
    meas tran tout when v({output})={moved} {edge}=LAST td={tclock:e}
    let reference = tout - {tclock:e}
  end
  meas tran qpeak {extreme} v({output}) from=0 to={stop:e}
  let good = (qpeak {compare} {threshold}) and (qlast {compare} {last})"
            )
        };

        let title = format!("{} {} {} {} after {}", self.cell, table.pin, if table.rises { "rise" } else { "fall" }, table.timing_type(), history.describe());
        let mut deck = crate::check::check_head("constraint", &title, self.cell, self.ports, self.netlist, self.models, self.corner);
        deck.push_str(&format!(
            "Vclock {} 0 pwl({clock})\nVpin {} 0 pwl(0 {a} 1 {a})\nVdata {} 0 {}\n",
            roles.clock,
            table.pin,
            roles.data,
            level(data_level),
            a = level(!inactive),
        ));
        for (pin, high) in roles.sides.iter().filter(|(pin, _)| *pin != table.pin) {
            deck.push_str(&format!("Vside_{pin} {pin} 0 {}\n", level(*high)));
        }
        // recovery releases ahead of the clock's crossing, removal after it
        let sign = if recovery { 1.0 } else { -1.0 };
        let release_share = share(table.rises);
        deck.push_str(&format!(
            "Cload {output} 0 {LOAD_MIN:e}
.control
save v({clock_pin}) v({pin}) v({output})
let low = {low:e}
let high = {span:e}
let reference = 0
let highgood = 0
let lowgood = 0
let pwave = vector(6)
let step = 0
while step lt {steps}
  if step eq 0
    let offset = high
  else
    if step eq 1
      let offset = low
    else
      let offset = (low + high) / 2
    end
  end
  let tpin = {tclock:e} - {sign} * offset - {release_share} * {pin_ramp:e}
  let pwave[0] = 0
  let pwave[1] = {from}
  let pwave[2] = tpin
  let pwave[3] = {from}
  let pwave[4] = tpin + {pin_ramp:e}
  let pwave[5] = {to}
  alter @vpin[pwl] = pwave
  tran {TIME_STEP:e} {stop:e} 0 {TIME_STEP:e}
  meas tran qlast find v({output}) at={last:e}
{judge}
  if step eq 0
    let highgood = good
  else
    if step eq 1
      let lowgood = good
    else
      if good
        let high = offset
      else
        let low = offset
      end
    end
  end
  let step = step + 1
end
echo \"value = $&high\"
echo \"reference = $&reference\"
echo \"high_good = $&highgood\"
echo \"low_good = $&lowgood\"
.endc
.end
",
            clock_pin = roles.clock,
            pin = table.pin,
            low = -span,
            steps = HALVINGS + 2,
            from = level(!inactive),
            to = level(inactive),
            last = stop - 1e-12,
        ));
        Ok(Job {
            label: format!("{} constraint check {} {} after {}", self.cell, table.pin, table.timing_type(), history.describe()),
            deck,
            expected: ["value", "reference", "high_good", "low_good"].iter().map(|name| name.to_string()).collect(),
            transients: HALVINGS + 2,
        })
    }
}

/// One recovery or removal table at its middle point: the written value and both bisections.
#[derive(Debug, Clone)]
pub struct Release {
    pub what: String,
    pub written: f64,
    pub bisected: Vec<(History, f64)>,
}

impl Release {
    pub fn verdict(&self) -> Verdict {
        match restrictive(&self.bisected) {
            Ok((history, direct)) => {
                let others: Vec<String> = self
                    .bisected
                    .iter()
                    .filter(|(other, _)| *other != history)
                    .map(|(other, value)| format!("{:.3} ps after {}", value * 1e12, other.describe()))
                    .collect();
                Verdict {
                    what: format!("{}, after {} ({})", self.what, history.describe(), others.join(", ")),
                    written: self.written,
                    direct,
                    passed: agrees(self.written, direct),
                }
            }
            Err(error) => Verdict { what: format!("{} ({error})", self.what), written: self.written, direct: f64::NAN, passed: false },
        }
    }
}

/// Bisects every recovery and removal table of the cell's clear and preset from both histories.
/// A cell whose ff group clears or presets without such a table fails.
pub fn releases(setup: &Setup, runner: &Runner, library: &Group) -> Result<Vec<Release>> {
    let tables = read(library, setup.cell)?;
    let roles = roles(library, setup.cell)?;
    let mut chosen = Vec::new();
    for (pin, _) in &roles.forcing {
        for check in [Check::Recovery, Check::Removal] {
            let found: Vec<&Constraint> = tables.iter().filter(|t| t.check == check && t.pin == *pin).collect();
            if found.is_empty() {
                bail!("{} has no {:?} table on {pin}", setup.cell, check);
            }
            chosen.extend(found);
        }
    }
    let histories = [History::Pulse, History::Idle];
    let mut jobs = Vec::new();
    for table in &chosen {
        for history in histories {
            jobs.push(setup.release_job(&roles, table, history)?);
        }
    }
    let figures = runner.run_all(&jobs)?;
    chosen
        .iter()
        .zip(figures.chunks(histories.len()))
        .zip(jobs.chunks(histories.len()))
        .map(|((table, figures), jobs)| {
            let (related_transition, pin_transition, written) = table.middle();
            let bisected = histories
                .iter()
                .zip(figures)
                .zip(jobs)
                .map(|((history, figures), job)| Ok((*history, read_value(figures).with_context(|| job.label.clone())?)))
                .collect::<Result<Vec<_>>>()?;
            Ok(Release {
                what: format!(
                    "{} {} {} to {} at the middle point ({} {:.4} ns, {} {:.4} ns)",
                    table.pin,
                    if table.rises { "rise" } else { "fall" },
                    table.timing_type(),
                    table.related,
                    table.related,
                    related_transition * 1e9,
                    table.pin,
                    pin_transition * 1e9
                ),
                written,
                bisected,
            })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figures(value: f64, reference: f64, high: f64, low: f64) -> Figures {
        [("value", value), ("reference", reference), ("high_good", high), ("low_good", low)]
            .into_iter()
            .map(|(name, v)| (name.to_string(), v))
            .collect()
    }

    #[test]
    fn the_more_restrictive_history_is_the_larger_offset_in_either_order() {
        let pulse = (History::Pulse, -72.9e-12);
        let idle = (History::Idle, -94.8e-12);
        assert_eq!(restrictive(&[pulse, idle]).unwrap(), pulse);
        assert_eq!(restrictive(&[idle, pulse]).unwrap(), pulse);
        // removal: the idle history gives the longer time
        let pulse = (History::Pulse, 117.7e-12);
        let idle = (History::Idle, 169.9e-12);
        assert_eq!(restrictive(&[pulse, idle]).unwrap(), idle);
        assert_eq!(restrictive(&[idle, pulse]).unwrap(), idle);
        assert!(restrictive(&[]).is_err());
        assert!(restrictive(&[pulse, (History::Idle, f64::NAN)]).is_err());
    }

    #[test]
    fn agreement_just_past_its_bound() {
        // 5 % of 100 ps
        assert!(agrees(104.9e-12, 100e-12));
        assert!(!agrees(105.1e-12, 100e-12));
        assert!(agrees(95.1e-12, 100e-12));
        assert!(!agrees(94.9e-12, 100e-12));
        // 2 ps near zero and for small negative values
        assert!(agrees(-30.9e-12, -29e-12));
        assert!(!agrees(-31.1e-12, -29e-12));
        // hd dfrtp_1 at tt with the DC point alone: -95.0 ps written, -72.9 ps after a pulse
        assert!(!agrees(-95.0e-12, -72.9e-12));
    }

    #[test]
    fn bisection_ends_and_figures_are_checked() {
        assert_eq!(read_value(&figures(-73e-12, 161e-12, 1.0, 0.0)).unwrap(), -73e-12);
        assert!(read_value(&figures(-73e-12, 161e-12, 0.0, 0.0)).is_err());
        assert!(read_value(&figures(-73e-12, 161e-12, 1.0, 1.0)).is_err());
        assert!(read_value(&figures(-73e-12, 161e-12, 0.5, 0.0)).is_err());
        assert!(read_value(&figures(-73e-12, 0.0, 1.0, 0.0)).is_err());
        assert!(read_value(&figures(f64::NAN, 161e-12, 1.0, 0.0)).is_err());
        let mut missing = figures(-73e-12, 161e-12, 1.0, 0.0);
        missing.remove("value");
        assert!(read_value(&missing).is_err());
    }

    #[test]
    fn a_missed_release_fails_its_verdict() {
        let release = Release {
            what: "RESET_B rise recovery_rising".into(),
            written: -95.0e-12,
            bisected: vec![(History::Pulse, -72.9e-12), (History::Idle, -94.8e-12)],
        };
        let verdict = release.verdict();
        assert!(!verdict.passed && verdict.direct == -72.9e-12);
        assert!(verdict.what.contains("pulse") && verdict.what.contains("-94.800 ps after a clock idle"));
        let mended = Release { written: -73.5e-12, ..release.clone() };
        assert!(mended.verdict().passed);
        let broken = Release { bisected: vec![], ..release };
        assert!(!broken.verdict().passed);
    }
}
