//! Pin capacitance as charge over swing, three-state outputs with the driver off

use anyhow::{Result, bail};
use std::collections::BTreeMap;

use crate::logic::{Level, State, vector};
use crate::run::{Bench, Job, LOAD_MIN, deck};

impl Bench<'_> {
    /// Pin capacitance as charge over swing from the input source, the largest over the pin's
    /// sensitising states, with the output at the lightest grid load. A three-state output is
    /// measured the same way with its driver off, the largest over the vectors that float it
    /// (Fogline specification, section 6.4).
    pub fn capacitance(&self) -> Result<BTreeMap<String, (f64, f64)>> {
        let vdd = self.corner.vdd;
        let transition = 50e-12;
        let ramp = self.header.ramp_time(transition);
        let settle = 3e-9;
        let t0 = 20e-12;
        let t1 = t0 + ramp + settle;
        let stop = t1 + ramp + settle;
        let mut jobs = Vec::new();
        let mut counts = Vec::new();
        let mut pins: Vec<(String, Vec<State>)> = Vec::new();
        if self.logic.ff.is_some() {
            pins = self.storage_capacitance_states()?;
        }
        for pin in self.logic.inputs.iter().filter(|_| self.logic.ff.is_none()) {
            let mut states: Vec<State> = Vec::new();
            for state in self.logic.arcs.iter().filter(|a| &a.related == pin).flat_map(|a| a.states.iter()) {
                if !states.contains(state) {
                    states.push(state.clone());
                }
            }
            if states.is_empty() {
                bail!("input {pin} has no sensitising state");
            }
            pins.push((pin.clone(), states));
        }
        for output in self.logic.three_state.keys() {
            let floating: Vec<State> = (0..1usize << self.logic.inputs.len())
                .filter(|&bits| self.logic.truth[output][bits] == Level::Z)
                .map(|bits| vector(&self.logic.inputs, bits))
                .collect();
            pins.push((output.clone(), floating));
        }
        for (pin, states) in &pins {
            let mut lines = Vec::new();
            let mut expected = Vec::new();
            let mut sources = Vec::new();
            for (k, state) in states.iter().enumerate() {
                lines.push(format!("alterparam tramp={ramp:e}"));
                lines.push(format!("alterparam tsettle={settle:e}"));
                lines.push("reset".into());
                // reset undoes alter, so the side levels are set after it
                for (side, value) in state.iter() {
                    let level = if *value { vdd } else { 0.0 };
                    if k == 0 {
                        sources.push(format!("Vside_{side} {side} 0 {level}"));
                    }
                    lines.push(format!("alter vside_{} dc={level}", side.to_ascii_lowercase()));
                }
                lines.push(format!("tran 1e-12 {stop:e}"));
                lines.push(format!("meas tran mqr{k} integ i(vin) from=0 to={t1:e}"));
                lines.push(format!("meas tran mqf{k} integ i(vin) from={t1:e} to={stop:e}"));
                lines.push(format!("echo \"charge_rise_{k} = $&mqr{k}\""));
                lines.push(format!("echo \"charge_fall_{k} = $&mqf{k}\""));
                expected.push(format!("charge_rise_{k}"));
                expected.push(format!("charge_fall_{k}"));
            }
            let loads: Vec<String> = self
                .logic
                .outputs
                .iter()
                .filter(|o| *o != pin)
                .map(|o| format!("Cload_{o} {o} 0 {LOAD_MIN:e}"))
                .collect();
            let mut values = self.base_values();
            values.insert("pin", pin.clone());
            values.insert("sides", sources.join("\n"));
            values.insert("loads", loads.join("\n"));
            values.insert("sweep", lines.join("\n"));
            let deck = deck::render(deck::template("capacitance")?, &values)?;
            counts.push(states.len());
            jobs.push(Job { label: format!("{} capacitance {pin}", self.cell.name), deck, expected, transients: states.len() });
        }
        let figures = self.runner.run_all(&jobs)?;
        let mut out = BTreeMap::new();
        for (((pin, _), figures), count) in pins.iter().zip(&figures).zip(counts) {
            let mut rise: f64 = 0.0;
            let mut fall: f64 = 0.0;
            for k in 0..count {
                // the source sinks charge while it pulls the pin up, so its current is negative
                rise = rise.max(-figures[&format!("charge_rise_{k}")] / vdd);
                fall = fall.max(figures[&format!("charge_fall_{k}")] / vdd);
            }
            if rise <= 0.0 || fall <= 0.0 {
                bail!("pin {pin} shows no input charge");
            }
            out.insert(pin.clone(), (rise, fall));
        }
        Ok(out)
    }
}
