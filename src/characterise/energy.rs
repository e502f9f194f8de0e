//! Internal energy: the tables of each arc and edge, and a storage cell's clock energy

use anyhow::{Result, bail};

use crate::logic::literal;
use crate::run::{Bench, Job, LOAD_MIN, deck};
use super::measure::{PREAMBLE_GAP, PREAMBLE_RAMP, Wave};

impl Bench<'_> {
    /// Internal energy of a storage cell's clock edges while the output holds: a clock edge
    /// stores the data's level, and the timed rise and fall follow with the data unchanged. Each
    /// edge's supply charge less leakage over its window, the largest over both stored states.
    pub(crate) fn clock_energy(&self, transitions: &[f64]) -> Result<Vec<(f64, f64)>> {
        let vdd = self.corner.vdd;
        let ff = self.logic.ff.as_ref().expect("a storage cell");
        let (clock, rising) = literal(&ff.clocked_on);
        let level = |value: bool| if value { vdd } else { 0.0 };
        let settle = 2e-9;
        let store_at = 20e-12;
        let edge_at = store_at + PREAMBLE_RAMP + 2.0 * PREAMBLE_GAP;
        let (output, inverted) = self.logic.stored_output()?;
        if inverted {
            bail!("the clock energy bench reads an output that shows the stored state as it is, not {output}");
        }
        let mut jobs = Vec::new();
        for stored in [false, true] {
            let mut lines = vec![format!("alter cload c={LOAD_MIN:e}")];
            let mut expected = Vec::new();
            for (k, &transition) in transitions.iter().enumerate() {
                let ramp = self.header.ramp_time(transition);
                let back_at = edge_at + ramp + settle;
                let stop = back_at + ramp + settle;
                // the storing edge, back, then the timed pair
                let wave = Wave::new(level(!rising))
                    .to(store_at, PREAMBLE_RAMP, level(rising))
                    .to(store_at + PREAMBLE_RAMP + PREAMBLE_GAP, PREAMBLE_RAMP, level(!rising))
                    .to(edge_at, ramp, level(rising))
                    .to(back_at, ramp, level(!rising))
                    .end(stop);
                lines.push(format!("alter @vin[pwl] = [ {} ]", wave.text()));
                let step = (ramp / 25.0).clamp(0.5e-12, 20e-12);
                lines.push(format!("tran {step:e} {stop:e} 0 {step:e}"));
                for (name, from, to) in [("active", edge_at, back_at), ("idle", back_at, stop)] {
                    lines.push(format!("meas tran q{name}{k} integ i(vvpwr) from={from:e} to={to:e}"));
                    lines.push(format!("meas tran b{name}{k} integ i(vvpb) from={from:e} to={to:e}"));
                    lines.push(format!("meas tran l{name}{k} find i(vvpwr) at={:e}", to - 1e-12));
                    lines.push(format!("let e{name}{k} = -(q{name}{k} + b{name}{k} - l{name}{k} * {:e}) * {vdd}", to - from));
                    lines.push(format!("echo \"{name}_{k} = $&e{name}{k}\""));
                    expected.push(format!("{name}_{k}"));
                }
                lines.push(format!("meas tran held{k} find v({output}) at={:e}", stop - 1e-12));
                lines.push(format!("echo \"held_{k} = $&held{k}\""));
                expected.push(format!("held_{k}"));
            }
            let sides: Vec<String> = self
                .logic
                .inputs
                .iter()
                .filter(|pin| **pin != clock)
                .map(|pin| {
                    let (data, data_true) = literal(&ff.next_state);
                    let value = if *pin == data {
                        stored == data_true
                    } else {
                        [&ff.clear, &ff.preset]
                            .iter()
                            .filter_map(|literal| literal.as_ref().map(|text| crate::logic::literal(text)))
                            .find(|(name, _)| name == pin)
                            .map(|(_, active)| !active)
                            .unwrap_or(false)
                    };
                    format!("Vside_{pin} {pin} 0 {}", level(value))
                })
                .collect();
            let mut values = self.base_values();
            values.insert("arc", format!("{clock} clock energy holding {}", u8::from(stored)));
            values.insert("pin", clock.clone());
            values.insert("output", output.clone());
            values.insert("sides", sides.join("\n"));
            values.insert("sweep", lines.join("\n"));
            let deck = deck::render(deck::template("nldm")?, &values)?;
            jobs.push(Job { label: format!("{} clock energy {}", self.cell.name, u8::from(stored)), deck, expected, transients: transitions.len() });
        }
        let figures = self.runner.run_all(&jobs)?;
        let mut out = Vec::new();
        for k in 0..transitions.len() {
            let mut rise: f64 = f64::MIN;
            let mut fall: f64 = f64::MIN;
            for (stored, figures) in [false, true].iter().zip(&figures) {
                let held = figures[&format!("held_{k}")];
                if (held - level(*stored)).abs() > 0.1 * vdd {
                    bail!("the output moved to {held} V while the clock toggled over a stored {}", u8::from(*stored));
                }
                let (active, idle) = (figures[&format!("active_{k}")], figures[&format!("idle_{k}")]);
                let (up, down) = if rising { (active, idle) } else { (idle, active) };
                rise = rise.max(up);
                fall = fall.max(down);
            }
            out.push((rise, fall));
        }
        Ok(out)
    }
}
