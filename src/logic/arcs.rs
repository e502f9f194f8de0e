use anyhow::{Result, bail};
use std::collections::{BTreeMap, BTreeSet};

use crate::netlist::Subckt;
use super::*;
use super::switch::{Switches, loop_text};

pub fn vector(inputs: &[String], bits: usize) -> Vec<(String, bool)> {
    inputs
        .iter()
        .enumerate()
        .map(|(position, pin)| (pin.clone(), bits >> (inputs.len() - 1 - position) & 1 == 1))
        .collect()
}

pub fn analyse(cell: &Subckt) -> Result<CellLogic> {
    if let Some(other) = cell.others.first() {
        bail!("{} holds {} besides transistors; only MOS cells are analysed", cell.name, other.name);
    }
    let (inputs, outputs) = ports(cell);
    if outputs.is_empty() {
        bail!("{} has no output", cell.name);
    }
    if has_feedback(cell) {
        let mut ff: Option<FlipFlop> = None;
        let mut functions = BTreeMap::new();
        let mut sequential = Vec::new();
        for output in &outputs {
            let (found, function) = storage(cell, &inputs, output)?;
            if ff.as_ref().is_some_and(|known| *known != found) {
                bail!("{}: its outputs store state in different ways, with {}", cell.name, loop_text(cell));
            }
            // the checks belong to the inputs and are found once
            for arc in sequential_arcs(&found, &inputs, output, &function)? {
                if arc.pin == *output || !sequential.iter().any(|b: &SequentialArc| b.pin == arc.pin && b.check == arc.check) {
                    sequential.push(arc);
                }
            }
            ff = Some(found);
            functions.insert(output.clone(), function);
        }
        let flop = ff.as_ref().expect("a storage cell has outputs");
        let arcs = storage_arcs(flop, &sequential);
        return Ok(CellLogic {
            inputs,
            outputs,
            functions,
            three_state: BTreeMap::new(),
            ff,
            sequential,
            truth: BTreeMap::new(),
            arcs,
        });
    }
    if inputs.len() > 12 {
        bail!("{} has {} inputs, too many for a truth table", cell.name, inputs.len());
    }
    let count = 1usize << inputs.len();
    let mut truth: BTreeMap<String, Vec<Level>> = BTreeMap::new();
    for bits in 0..count {
        let values = evaluate(cell, &vector(&inputs, bits));
        for output in &outputs {
            truth.entry(output.clone()).or_default().push(values[output]);
        }
    }

    // A three-state output floats where no path conducts to either rail, and its function is
    // free there. A node that may be driven both ways is contention.
    let mut functions = BTreeMap::new();
    let mut three_state = BTreeMap::new();
    for output in &outputs {
        let table = &truth[output];
        if let Some(bad) = table.iter().position(|l| *l == Level::X) {
            let values = evaluate(cell, &vector(&inputs, bad));
            let switches = Switches::new(cell);
            let show = |path: Option<Vec<String>>| path.map_or("no device".to_string(), |devices| devices.join(", "));
            bail!(
                "{}: output {output} is X at input vector {:?}, through {} to {} and {} to {}; contended outputs are not characterised",
                cell.name,
                vector(&inputs, bad),
                show(switches.path(output, &SUPPLIES, &values)),
                SUPPLIES[0],
                show(switches.path(output, &GROUNDS, &values)),
                GROUNDS[0]
            );
        }
        let ones: Vec<usize> = (0..count).filter(|&i| table[i] == Level::One).collect();
        let floating: Vec<usize> = (0..count).filter(|&i| table[i] == Level::Z).collect();
        if ones.is_empty() || ones.len() + floating.len() == count {
            bail!(
                "{}: output {output} is never driven {}; an output that one rail alone drives is not characterised",
                cell.name,
                if ones.is_empty() { "high" } else { "low" }
            );
        }
        functions.insert(output.clone(), sum_of_products_free(&inputs, &ones, &floating));
        if !floating.is_empty() {
            three_state.insert(output.clone(), sum_of_products(&inputs, &floating));
        }
    }

    let mut arcs: Vec<Arc> = Vec::new();
    for output in &outputs {
        let table = &truth[output];
        for (position, pin) in inputs.iter().enumerate() {
            let bit = 1 << (inputs.len() - 1 - position);
            let mut by_kind: BTreeMap<(ArcKind, Sense), Vec<State>> = BTreeMap::new();
            for bits in 0..count {
                if bits & bit != 0 {
                    continue;
                }
                let low = table[bits];
                let high = table[bits | bit];
                if low == high {
                    continue;
                }
                let state: State = vector(&inputs, bits).into_iter().filter(|(name, _)| name != pin).collect();
                let driven = |level: Level| level == Level::One;
                let keys = match (low, high) {
                    (Level::Z, level) => vec![
                        (ArcKind::Enable { rises: driven(level) }, Sense::Positive),
                        (ArcKind::Disable { from_high: driven(level) }, Sense::Negative),
                    ],
                    (level, Level::Z) => vec![
                        (ArcKind::Enable { rises: driven(level) }, Sense::Negative),
                        (ArcKind::Disable { from_high: driven(level) }, Sense::Positive),
                    ],
                    (_, Level::One) => vec![(ArcKind::Combinational, Sense::Positive)],
                    _ => vec![(ArcKind::Combinational, Sense::Negative)],
                };
                for key in keys {
                    by_kind.entry(key).or_default().push(state.clone());
                }
            }
            for ((kind, sense), states) in by_kind {
                arcs.push(Arc { related: pin.clone(), output: output.clone(), sense, kind, states });
            }
        }
    }
    Ok(CellLogic { inputs, outputs, functions, three_state, ff: None, sequential: Vec::new(), truth, arcs })
}

/// Liberty `when` text of one state, such as "!A1&A2".
pub fn when_of(state: &State) -> String {
    state
        .iter()
        .map(|(pin, value)| if *value { pin.clone() } else { format!("!{pin}") })
        .collect::<Vec<_>>()
        .join("&")
}

/// Liberty `when` text of several states joined by OR.
pub fn when_of_all(states: &[State]) -> String {
    if states.len() == 1 {
        return when_of(&states[0]);
    }
    states.iter().map(|s| format!("({})", when_of(s))).collect::<Vec<_>>().join(" | ")
}

/// A sum of prime implicants, chosen greedily, in Liberty syntax.
pub fn sum_of_products(inputs: &[String], ones: &[usize]) -> String {
    sum_of_products_free(inputs, ones, &[])
}

/// The same, where the minterms in `free` may be taken either way.
pub fn sum_of_products_free(inputs: &[String], ones: &[usize], free: &[usize]) -> String {
    let width = inputs.len();
    if ones.is_empty() {
        return "0".to_string();
    }
    if ones.len() + free.len() == 1 << width {
        return "1".to_string();
    }
    // implicants as (value, mask of don't-care bits)
    let mut current: BTreeSet<(usize, usize)> = ones.iter().chain(free).map(|&m| (m, 0)).collect();
    let mut primes: BTreeSet<(usize, usize)> = BTreeSet::new();
    while !current.is_empty() {
        let mut next = BTreeSet::new();
        let mut merged = BTreeSet::new();
        let terms: Vec<_> = current.iter().copied().collect();
        for (i, &(a, mask_a)) in terms.iter().enumerate() {
            for &(b, mask_b) in &terms[i + 1..] {
                if mask_a != mask_b {
                    continue;
                }
                let difference = a ^ b;
                if difference.count_ones() == 1 {
                    next.insert((a & !difference, mask_a | difference));
                    merged.insert((a, mask_a));
                    merged.insert((b, mask_b));
                }
            }
        }
        for term in terms {
            if !merged.contains(&term) {
                primes.insert(term);
            }
        }
        current = next;
    }

    let covers = |(value, mask): (usize, usize), minterm: usize| minterm & !mask == value;
    let mut left: BTreeSet<usize> = ones.iter().copied().collect();
    let mut chosen = Vec::new();
    while !left.is_empty() {
        let best = primes
            .iter()
            .copied()
            .max_by_key(|&p| (left.iter().filter(|&&m| covers(p, m)).count(), p.1.count_ones()))
            .expect("every minterm has a prime");
        left.retain(|&m| !covers(best, m));
        chosen.push(best);
    }
    chosen.sort();

    let term = |(value, mask): (usize, usize)| {
        let literals: Vec<String> = (0..width)
            .filter(|position| mask >> (width - 1 - position) & 1 == 0)
            .map(|position| {
                let name = &inputs[position];
                if value >> (width - 1 - position) & 1 == 1 { name.clone() } else { format!("!{name}") }
            })
            .collect();
        literals.join("&")
    };
    if chosen.len() == 1 {
        return term(chosen[0]);
    }
    chosen.iter().map(|&p| format!("({})", term(p))).collect::<Vec<_>>().join(" | ")
}
