//! Storage cell benches: the stored state, and the states of capacitance and leakage

use anyhow::{Result, bail};
use std::collections::HashMap;

use crate::logic::{Arc, ArcKind, Edge, State, input_edge, literal, vector, when_of};
use crate::run::{Bench, Job, LOAD_MIN, deck};
use super::measure::{PREAMBLE_GAP, PREAMBLE_RAMP, Wave};
use super::nldm::Transient;

impl Bench<'_> {
    /// Every input's waveform for one transient of a storage arc, with the start of the timed
    /// edge and the end of the transient. A clock edge first stores the state that the timed edge
    /// changes, with the data at the level that stores it; the data then moves to its level for
    /// the timed edge, and the clock goes back (or, for a clear or preset, to the state's level).
    pub(crate) fn storage_waves(&self, arc: &Arc, state: &State, item: &Transient) -> Result<(Vec<(String, Wave)>, f64, f64)> {
        let vdd = self.corner.vdd;
        let Some(ff) = &self.logic.ff else { bail!("arc {} -> {} is sequential, but the cell stores nothing", arc.related, arc.output) };
        let (clock, rising) = literal(&ff.clocked_on);
        let (data, data_true) = literal(&ff.next_state);
        let inverted = match self.logic.functions.get(&arc.output).map(String::as_str) {
            Some("IQ") => false,
            Some("IQN") => true,
            _ => bail!("output {} is not the stored state", arc.output),
        };
        let after = match arc.kind {
            ArcKind::Clock { .. } => (item.edge == Edge::Rise) != inverted,
            ArcKind::Clear { .. } => false,
            ArcKind::Preset { .. } => true,
            _ => bail!("arc {} -> {} is not sequential", arc.related, arc.output),
        };
        let storing = |stored: bool| stored == data_true;
        let level = |value: bool| if value { vdd } else { 0.0 };
        let given = |pin: &str| state.iter().find(|(name, _)| name == pin).map(|(_, value)| *value);

        let ramp = self.header.ramp_time(item.transition);
        let preamble = 20e-12;
        let stored_at = preamble;
        let data_at = stored_at + PREAMBLE_RAMP + PREAMBLE_GAP;
        let clock_back_at = stored_at + PREAMBLE_RAMP + item.settle.max(2.0 * PREAMBLE_GAP);
        let edge_at = clock_back_at + PREAMBLE_RAMP + PREAMBLE_GAP;
        let stop = edge_at + ramp + item.settle;

        let mut waves = Vec::new();
        for pin in &self.logic.inputs {
            let wave = if *pin == arc.related {
                let to = input_edge(arc, item.edge) == Edge::Rise;
                if *pin == clock {
                    // the storing edge, back, then the timed edge
                    Wave::new(level(!rising))
                        .to(stored_at, PREAMBLE_RAMP, level(rising))
                        .to(clock_back_at, PREAMBLE_RAMP, level(!rising))
                        .to(edge_at, ramp, level(to))
                } else {
                    Wave::new(level(!to)).to(edge_at, ramp, level(to))
                }
            } else if *pin == clock {
                let end = given(pin).unwrap_or(!rising);
                Wave::new(level(!rising)).to(stored_at, PREAMBLE_RAMP, level(rising)).to(clock_back_at, PREAMBLE_RAMP, level(end))
            } else if *pin == data {
                let end = match arc.kind {
                    ArcKind::Clock { .. } => storing(after),
                    _ => given(pin).ok_or_else(|| anyhow::anyhow!("state {} gives no data level", when_of(state)))?,
                };
                Wave::new(level(storing(!after))).to(data_at, PREAMBLE_RAMP, level(end))
            } else {
                let value = given(pin).ok_or_else(|| anyhow::anyhow!("state {} gives no level for {pin}", when_of(state)))?;
                Wave::new(level(value))
            };
            waves.push((pin.clone(), wave.end(stop)));
        }
        Ok((waves, edge_at, stop))
    }

    /// A storage cell's input pins are measured with the clear held asserted, so that no edge
    /// of the pin changes the stored state, and the clear itself starts asserted and is released
    /// with the clock still. Each pin takes every level of the other inputs.
    pub(crate) fn storage_capacitance_states(&self) -> Result<Vec<(String, Vec<State>)>> {
        let ff = self.logic.ff.as_ref().expect("a storage cell");
        let Some(clear) = &ff.clear else { bail!("a storage cell without a clear is not measured for capacitance yet") };
        let (clear_pin, active) = literal(clear);
        if active {
            bail!("a clear asserted high ({clear}) is not measured for capacitance yet");
        }
        let mut pins = Vec::new();
        for pin in &self.logic.inputs {
            let others: Vec<String> = self.logic.inputs.iter().filter(|other| *other != pin).cloned().collect();
            let states: Vec<State> = (0..1usize << others.len())
                .map(|bits| vector(&others, bits))
                .filter(|state| *pin == clear_pin || state.iter().any(|(name, value)| *name == clear_pin && !*value))
                .collect();
            pins.push((pin.clone(), states));
        }
        Ok(pins)
    }

    /// Leakage of a storage cell for every input vector and stored state that the vector
    /// allows, from the operating point. A latch's DC solution is bistable, so every inner node
    /// gets a `.nodeset` guess from the switch-level state after a clock edge has stored the
    /// state and the inputs have moved to the vector; the output's level must then show that
    /// state. A transient settles too slowly for this: a node that only leaks still drew 0.4 nA
    /// after 30 ns on hd dfrtp_1 with its clear asserted, against 11 pA at the operating point.
    pub(crate) fn storage_leakage(&self) -> Result<Vec<(State, f64)>> {
        use crate::logic::{Level, assign_levels, settle};
        let vdd = self.corner.vdd;
        let ff = self.logic.ff.as_ref().expect("a storage cell");
        let (clock, rising) = literal(&ff.clocked_on);
        let (data, data_true) = literal(&ff.next_state);
        let (output, inverted) = self.logic.stored_output()?;
        let inputs = &self.logic.inputs;
        let asynchronous: Vec<(String, bool)> =
            [&ff.clear, &ff.preset].iter().filter_map(|literal| literal.as_ref().map(|text| crate::logic::literal(text))).collect();
        let mut jobs = Vec::new();
        let mut vectors = Vec::new();
        for bits in 0..1usize << inputs.len() {
            let vector = vector(inputs, bits);
            for stored in [false, true] {
                let forced = |literal: &Option<String>| {
                    literal.as_ref().is_some_and(|text| {
                        let (pin, active) = crate::logic::literal(text);
                        vector.iter().any(|(name, value)| *name == pin && *value == active)
                    })
                };
                // a vector that clears or presets holds one state only
                if (forced(&ff.clear) && stored) || (forced(&ff.preset) && !stored) {
                    continue;
                }

                // store the state with a clock edge, then move the data, then the rest
                let mut fixed: Vec<(&str, bool)> = asynchronous.iter().map(|(pin, active)| (pin.as_str(), !active)).collect();
                fixed.push((data.as_str(), stored == data_true));
                fixed.push((clock.as_str(), !rising));
                let mut levels = settle(self.cell, &assign_levels(inputs, &fixed), &HashMap::new());
                fixed.retain(|(pin, _)| *pin != clock);
                fixed.push((clock.as_str(), rising));
                levels = settle(self.cell, &assign_levels(inputs, &fixed), &levels);
                let data_level = vector.iter().find(|(pin, _)| *pin == data).map(|(_, value)| *value).unwrap_or(false);
                fixed.retain(|(pin, _)| *pin != data);
                fixed.push((data.as_str(), data_level));
                levels = settle(self.cell, &assign_levels(inputs, &fixed), &levels);
                levels = settle(self.cell, &vector, &levels);
                let shown = stored != inverted;
                if levels.get(&output) != Some(&if shown { Level::One } else { Level::Zero }) {
                    bail!("switch-level state of {} does not show the stored state at {output}", when_of(&vector));
                }

                let mut sources: Vec<String> =
                    vector.iter().map(|(pin, value)| format!("Vin_{pin} {pin} 0 {}", if *value { vdd } else { 0.0 })).collect();
                let mut guesses: Vec<String> = levels
                    .iter()
                    .filter(|(node, _)| !self.cell.ports.contains(node))
                    .filter_map(|(node, level)| match level {
                        Level::One => Some(format!("v(xcell.{node})={vdd}")),
                        Level::Zero => Some(format!("v(xcell.{node})=0")),
                        _ => None,
                    })
                    .collect();
                guesses.sort();
                guesses.push(format!("v({output})={}", if shown { vdd } else { 0.0 }));
                sources.push(format!(".nodeset {}", guesses.join(" ")));
                let lines = [
                    "op".to_string(),
                    format!("let power = -(vvpwr#branch + vvpb#branch) * {vdd}"),
                    "echo \"leakage = $&power\"".to_string(),
                    format!("let shown = v({output})"),
                    "echo \"shown = $&shown\"".to_string(),
                ];
                let loads: Vec<String> = self.logic.outputs.iter().map(|o| format!("Cload_{o} {o} 0 {LOAD_MIN:e}")).collect();
                let mut values = self.base_values();
                values.insert("sources", sources.join("\n"));
                values.insert("loads", loads.join("\n"));
                values.insert("sweep", lines.join("\n"));
                let deck = deck::render(deck::template("leakage")?, &values)?;
                let mut state = vector.clone();
                state.push((output.clone(), shown));
                jobs.push(Job {
                    label: format!("{} leakage {}", self.cell.name, when_of(&state)),
                    deck,
                    expected: vec!["leakage".into(), "shown".into()],
                    transients: 0,
                });
                vectors.push(state);
            }
        }
        let figures = self.runner.run_all(&jobs)?;
        let mut out = Vec::new();
        for (state, figures) in vectors.into_iter().zip(figures) {
            let (power, shown) = (figures["leakage"], figures["shown"]);
            let expected = if state.last().expect("the output's level").1 { vdd } else { 0.0 };
            if (shown - expected).abs() > 0.1 * vdd {
                bail!("the operating point of {} has {output} at {shown} V, not the stored state", when_of(&state));
            }
            if power <= 0.0 {
                bail!("leakage of {} is {power} W, not positive", when_of(&state));
            }
            out.push((state, power));
        }
        Ok(out)
    }
}
