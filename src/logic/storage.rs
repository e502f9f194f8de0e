use anyhow::{Result, bail};
use std::collections::HashMap;

use crate::netlist::Subckt;
use super::*;
use super::switch::loop_text;

/// An edge-triggered storage element found at switch level, in Liberty's terms.
#[derive(Debug, Clone, PartialEq)]
pub struct FlipFlop {
    pub clocked_on: String,
    pub next_state: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
}

/// What a sequential timing group times or checks, by Liberty's timing_type.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Check {
    /// Clock to output
    Edge,
    Clear,
    Preset,
    Setup,
    Hold,
    Recovery,
    Removal,
    MinPulseWidth,
}

/// A sequential timing group of a storage cell, found from its ff group. `pin` holds the group
/// and `related` is its related pin. Each case is an edge (of the output for Edge, Clear and
/// Preset, of the constrained pin for the checks, and for MinPulseWidth the leading edge of the
/// pulse) with the levels of the other inputs and the stored state IQ before it.
#[derive(Debug, Clone, PartialEq)]
pub struct SequentialArc {
    pub check: Check,
    pub pin: String,
    pub related: String,
    pub clock_rises: bool,
    pub cases: Vec<(bool, State)>,
}

impl SequentialArc {
    pub fn timing_type(&self) -> String {
        let edge = if self.clock_rises { "rising" } else { "falling" };
        match self.check {
            Check::Edge => format!("{edge}_edge"),
            Check::Clear => "clear".into(),
            Check::Preset => "preset".into(),
            Check::Setup => format!("setup_{edge}"),
            Check::Hold => format!("hold_{edge}"),
            Check::Recovery => format!("recovery_{edge}"),
            Check::Removal => format!("removal_{edge}"),
            Check::MinPulseWidth => "min_pulse_width".into(),
        }
    }
}

/// A pin and the level that asserts it, from a literal such as "!RESET_B".
pub fn literal(text: &str) -> (String, bool) {
    match text.strip_prefix('!') {
        Some(name) => (name.to_string(), false),
        None => (text.to_string(), true),
    }
}

/// The sequential timing groups of a storage cell's output whose function is IQ or IQN.
/// Cases are given for IQ; an output of IQN moves the other way.
pub fn sequential_arcs(ff: &FlipFlop, inputs: &[String], output: &str, function: &str) -> Result<Vec<SequentialArc>> {
    let (clock, clock_rises) = literal(&ff.clocked_on);
    let (data, data_true) = literal(&ff.next_state);
    let clear = ff.clear.as_deref().map(literal);
    let preset = ff.preset.as_deref().map(literal);
    let inverted = match function {
        "IQ" => false,
        "IQN" => true,
        other => bail!("output {output} is {other}, not the stored state"),
    };
    for pin in inputs {
        let known = *pin == clock || *pin == data || clear.as_ref().is_some_and(|c| c.0 == *pin) || preset.as_ref().is_some_and(|p| p.0 == *pin);
        if !known {
            bail!("input {pin} is neither clock, data, clear nor preset; its sequential arcs are not found");
        }
    }
    // asynchronous inputs: pin, asserted level, the state it forces
    let asynchronous: Vec<(String, bool, bool)> = clear
        .iter()
        .map(|(pin, active)| (pin.clone(), *active, false))
        .chain(preset.iter().map(|(pin, active)| (pin.clone(), *active, true)))
        .collect();
    // the given levels, every asynchronous input not given at its inactive level, inputs first
    let state = |levels: &[(&str, bool)]| -> State {
        let mut state: State = asynchronous
            .iter()
            .filter(|(pin, _, _)| !levels.iter().any(|(name, _)| name == pin))
            .map(|(pin, active, _)| (pin.clone(), !*active))
            .collect();
        state.extend(levels.iter().map(|(pin, value)| (pin.to_string(), *value)));
        state.sort_by_key(|(pin, _)| inputs.iter().position(|p| p == pin).unwrap_or(inputs.len()));
        state
    };
    let without = |mut state: State, pin: &str| {
        state.retain(|(name, _)| name != pin);
        state
    };
    let arc = |check: Check, pin: &str, related: &str, cases: Vec<(bool, State)>| SequentialArc {
        check,
        pin: pin.to_string(),
        related: related.to_string(),
        clock_rises,
        cases,
    };
    // the data level that stores a state
    let storing = |stored: bool| stored == data_true;

    // clock to output: each stored state over the other
    let mut arcs = vec![arc(
        Check::Edge,
        output,
        &clock,
        [true, false].into_iter().map(|stored| (stored != inverted, state(&[(&data, storing(stored)), ("IQ", !stored)]))).collect(),
    )];
    // an asynchronous input forcing the other state, at either clock and data level
    for (pin, _, forced) in &asynchronous {
        let check = if *forced { Check::Preset } else { Check::Clear };
        let cases = [(false, false), (false, true), (true, false), (true, true)]
            .into_iter()
            .map(|(c, d)| (*forced != inverted, without(state(&[(&clock, c), (&data, d), ("IQ", !*forced)]), pin)))
            .collect();
        arcs.push(arc(check, output, pin, cases));
    }
    // the data pin's edges, each storing the state other than the one held
    let data_cases: Vec<(bool, State)> = [true, false]
        .into_iter()
        .map(|rises| {
            let stored = rises == data_true;
            (rises, state(&[("IQ", !stored)]))
        })
        .collect();
    arcs.push(arc(Check::Setup, &data, &clock, data_cases));
    // a hold check's clock edge stores the level the data leaves, so the state before is the other
    let hold_cases: Vec<(bool, State)> = [true, false]
        .into_iter()
        .map(|rises| {
            let stored = rises == data_true;
            (rises, state(&[("IQ", stored)]))
        })
        .collect();
    arcs.push(arc(Check::Hold, &data, &clock, hold_cases));
    // the release of an asynchronous input before a clock edge that stores the other state
    for (pin, active, forced) in &asynchronous {
        let cases = vec![(!*active, without(state(&[(&data, storing(!*forced)), ("IQ", *forced)]), pin))];
        arcs.push(arc(Check::Recovery, pin, &clock, cases.clone()));
        arcs.push(arc(Check::Removal, pin, &clock, cases));
    }
    // pulses: the clock high and low while the data differs from the state, and each
    // asynchronous input asserted over the state it changes
    let pulse = state(&[(&data, storing(true)), ("IQ", false)]);
    arcs.push(arc(Check::MinPulseWidth, &clock, &clock, vec![(true, pulse.clone()), (false, pulse)]));
    // an asynchronous pulse at every clock and data level, as a clear or preset arc's states
    for (pin, active, forced) in &asynchronous {
        let cases = [(false, false), (false, true), (true, false), (true, true)]
            .into_iter()
            .map(|(c, d)| (*active, without(state(&[(&clock, c), (&data, d), ("IQ", !*forced)]), pin)))
            .collect();
        arcs.push(arc(Check::MinPulseWidth, pin, pin, cases));
    }
    Ok(arcs)
}

/// The delay arcs of a storage cell. A clock arc's states hold the asynchronous inputs only,
/// because the data and the stored state follow from the output edge. A clear or preset arc's
/// states hold the clock and the data, and the stored state is the one it changes.
pub fn storage_arcs(ff: &FlipFlop, sequential: &[SequentialArc]) -> Vec<Arc> {
    let (data, _) = literal(&ff.next_state);
    let mut arcs = Vec::new();
    for arc in sequential {
        let strip = |state: &State, pins: &[&str]| -> State {
            state.iter().filter(|(pin, _)| !pins.contains(&pin.as_str())).cloned().collect()
        };
        match arc.check {
            Check::Edge => {
                let mut states: Vec<State> = Vec::new();
                for (_, state) in &arc.cases {
                    let sides = strip(state, &[data.as_str(), "IQ"]);
                    if !states.contains(&sides) {
                        states.push(sides);
                    }
                }
                arcs.push(Arc {
                    related: arc.related.clone(),
                    output: arc.pin.clone(),
                    sense: Sense::NonUnate,
                    kind: ArcKind::Clock { rising: arc.clock_rises },
                    states,
                });
            }
            Check::Clear | Check::Preset => {
                let rises = arc.cases[0].0;
                let literal_of = if arc.check == Check::Clear { &ff.clear } else { &ff.preset };
                let (_, active) = literal(literal_of.as_deref().unwrap_or_default());
                let kind = if arc.check == Check::Clear { ArcKind::Clear { rises } } else { ArcKind::Preset { rises } };
                arcs.push(Arc {
                    related: arc.related.clone(),
                    output: arc.pin.clone(),
                    sense: if active == rises { Sense::Positive } else { Sense::Negative },
                    kind,
                    states: arc.cases.iter().map(|(_, state)| strip(state, &["IQ"])).collect(),
                });
            }
            _ => {}
        }
    }
    arcs
}

/// Input levels in input order, the given pins at their levels and the rest low.
pub fn assign_levels(inputs: &[String], fixed: &[(&str, bool)]) -> Vec<(String, bool)> {
    assign(inputs, fixed, 0)
}

/// Input levels as a vector, all pins of `inputs` in order.
fn assign(inputs: &[String], fixed: &[(&str, bool)], rest: usize) -> Vec<(String, bool)> {
    let free: Vec<&String> = inputs.iter().filter(|pin| !fixed.iter().any(|(name, _)| name == pin)).collect();
    inputs
        .iter()
        .map(|pin| match fixed.iter().find(|(name, _)| name == pin) {
            Some((_, value)) => (pin.clone(), *value),
            None => {
                let position = free.iter().position(|p| *p == pin).expect("a free pin");
                (pin.clone(), rest >> (free.len() - 1 - position) & 1 == 1)
            }
        })
        .collect()
}

/// Storage found from a cell's behaviour: the clock is the input whose edge copies a data input
/// to the output and which holds it while the data moves at either clock level; a clear or a
/// preset forces the output whatever the clock and the stored state. Returns the element and the
/// output's function of the stored state ("IQ" or "IQN").
pub fn storage(cell: &Subckt, inputs: &[String], output: &str) -> Result<(FlipFlop, String)> {
    let level = |values: &HashMap<String, Level>| values.get(output).copied().unwrap_or(Level::X);
    let bit = |value: bool| if value { Level::One } else { Level::Zero };
    let empty = HashMap::new();
    let mut found: Vec<(String, bool, String, bool, Vec<usize>)> = Vec::new();
    for clock in inputs {
        for data in inputs.iter().filter(|d| *d != clock) {
            for rising in [true, false] {
                let others = inputs.len() - 2;
                for inverted in [false, true] {
                    // the side assignments under which this edge stores the data
                    let enabled: Vec<usize> = (0..1usize << others)
                        .filter(|&rest| {
                            [false, true].iter().all(|&stored| {
                                [false, true].iter().all(|&value| {
                                    let at = |c: bool, d: bool| assign(inputs, &[(clock, c), (data, d)], rest);
                                    // write the stored state with an edge, then the value with another
                                    let mut values = settle(cell, &at(!rising, stored), &empty);
                                    values = settle(cell, &at(rising, stored), &values);
                                    values = settle(cell, &at(!rising, value), &values);
                                    let held_low = level(&values) == bit(stored ^ inverted);
                                    values = settle(cell, &at(rising, value), &values);
                                    let taken = level(&values) == bit(value ^ inverted);
                                    values = settle(cell, &at(rising, !value), &values);
                                    let held_high = level(&values) == bit(value ^ inverted);
                                    held_low && taken && held_high
                                })
                            })
                        })
                        .collect();
                    if !enabled.is_empty() {
                        found.push((clock.clone(), rising, data.clone(), inverted, enabled));
                    }
                }
            }
        }
    }
    let Some((clock, rising, data, inverted, enabled)) = found.first().cloned() else {
        bail!("{}: {} holds state, but no input edge stores another input at {output}; only edge-triggered storage is characterised", cell.name, loop_text(cell));
    };
    if found.iter().any(|f| f.0 != clock || f.2 != data || f.1 != rising) {
        let names: Vec<String> =
            found.iter().map(|f| format!("{} {} storing {}", f.0, if f.1 { "rising" } else { "falling" }, f.2)).collect();
        bail!("{}: {} stores state at {output} in more than one way ({}); a second clock or data input is not characterised", cell.name, loop_text(cell), names.join(", "));
    }

    // A side input whose one level forces the output whatever the clock, the data and the state
    // is a clear or a preset; the other side levels must all store.
    let sides: Vec<&String> = inputs.iter().filter(|pin| **pin != clock && **pin != data).collect();
    let mut clear = None;
    let mut preset = None;
    for pin in &sides {
        for active in [false, true] {
            let mut forced: Option<bool> = None;
            let mut always = true;
            for stored in [false, true] {
                for rest in 0..1usize << (inputs.len() - 1) {
                    // write the state with the pin inactive, then assert it
                    let write = |c: bool| assign(inputs, &[(&clock, c), (&data, stored), (pin.as_str(), !active)], 0);
                    let mut values = settle(cell, &write(!rising), &empty);
                    values = settle(cell, &write(rising), &values);
                    // a level that keeps the state from being written is no inactive level
                    if level(&values) != bit(stored ^ inverted) {
                        always = false;
                        continue;
                    }
                    values = settle(cell, &assign(inputs, &[(pin.as_str(), active)], rest), &values);
                    match (level(&values), forced) {
                        (Level::One, None) => forced = Some(true),
                        (Level::Zero, None) => forced = Some(false),
                        (Level::One, Some(true)) | (Level::Zero, Some(false)) => {}
                        _ => always = false,
                    }
                }
            }
            if always {
                let condition = if active { pin.to_string() } else { format!("!{pin}") };
                match forced {
                    Some(value) if value != inverted => preset = Some(condition),
                    Some(_) => clear = Some(condition),
                    None => {}
                }
            }
        }
    }
    let asserted = |condition: &Option<String>, vector: &[(String, bool)]| match condition {
        Some(text) => {
            let (name, active) = match text.strip_prefix('!') {
                Some(name) => (name, false),
                None => (text.as_str(), true),
            };
            vector.iter().any(|(pin, value)| pin == name && *value == active)
        }
        None => false,
    };
    // every side assignment that neither clears nor presets must store
    let others: Vec<String> = inputs.iter().filter(|pin| **pin != clock && **pin != data).cloned().collect();
    for rest in 0..1usize << others.len() {
        let vector = vector(&others, rest);
        if !asserted(&clear, &vector) && !asserted(&preset, &vector) && !enabled.contains(&rest) {
            bail!("{}: through {}, {clock} stores {data} only under some side levels ({:?} does not store); gated clocks are not characterised", cell.name, loop_text(cell), vector);
        }
    }
    let flop = FlipFlop {
        clocked_on: if rising { clock.clone() } else { format!("!{clock}") },
        next_state: data.clone(),
        clear,
        preset,
    };
    Ok((flop, if inverted { "IQN".into() } else { "IQ".into() }))
}
