use anyhow::{Result, anyhow, bail};
use std::collections::{BTreeMap, BTreeSet, HashMap};

use crate::netlist::{Kind, Subckt};

const SUPPLIES: [&str; 2] = ["VPWR", "VPB"];
const GROUNDS: [&str; 2] = ["VGND", "VNB"];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Level {
    Zero,
    One,
    X,
    Z,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Sense {
    Positive,
    Negative,
    /// A clock edge moves the output either way
    NonUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// Side inputs of one sensitising state, in input order.
pub type State = Vec<(String, bool)>;

/// What an arc times. A three-state output's enable and disable arcs each move the output one
/// way, so they are separate arcs per output edge.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum ArcKind {
    Combinational,
    /// The output leaves high impedance and goes high (`rises`) or low
    Enable { rises: bool },
    /// The output leaves its driven level, high (`from_high`) or low, for high impedance
    Disable { from_high: bool },
    /// A storage cell's clock edge, rising or falling, copies the data to the output
    Clock { rising: bool },
    /// An asynchronous input forces the stored state, and the output rises or falls
    Clear { rises: bool },
    Preset { rises: bool },
}

impl ArcKind {
    pub fn liberty(self) -> &'static str {
        match self {
            ArcKind::Combinational => "combinational",
            ArcKind::Enable { .. } => "three_state_enable",
            ArcKind::Disable { .. } => "three_state_disable",
            ArcKind::Clock { rising: true } => "rising_edge",
            ArcKind::Clock { rising: false } => "falling_edge",
            ArcKind::Clear { .. } => "clear",
            ArcKind::Preset { .. } => "preset",
        }
    }

    pub fn is_storage(self) -> bool {
        matches!(self, ArcKind::Clock { .. } | ArcKind::Clear { .. } | ArcKind::Preset { .. })
    }
}

#[derive(Debug, Clone)]
pub struct Arc {
    pub related: String,
    pub output: String,
    pub sense: Sense,
    pub kind: ArcKind,
    pub states: Vec<State>,
}

#[derive(Debug, Clone)]
pub struct CellLogic {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub functions: BTreeMap<String, String>,
    /// Condition under which a three-state output floats, for the outputs that do
    pub three_state: BTreeMap<String, String>,
    /// The storage element of a cell that holds state, whose outputs are functions of IQ
    pub ff: Option<FlipFlop>,
    /// A storage cell's clock, clear and preset arcs and its timing checks
    pub sequential: Vec<SequentialArc>,
    pub truth: BTreeMap<String, Vec<Level>>,
    pub arcs: Vec<Arc>,
}

impl CellLogic {
    /// The first output that shows the stored state, and whether it shows it inverted (IQN).
    pub fn stored_output(&self) -> Result<(String, bool)> {
        self.functions
            .iter()
            .find_map(|(pin, function)| match function.as_str() {
                "IQ" => Some((pin.clone(), false)),
                "IQN" => Some((pin.clone(), true)),
                _ => None,
            })
            .ok_or_else(|| anyhow!("no output shows the stored state"))
    }
}

struct Switches<'a> {
    cell: &'a Subckt,
    by_node: HashMap<&'a str, Vec<usize>>,
}

impl<'a> Switches<'a> {
    fn new(cell: &'a Subckt) -> Self {
        let mut by_node: HashMap<&str, Vec<usize>> = HashMap::new();
        for (index, device) in cell.devices.iter().enumerate() {
            by_node.entry(device.drain.as_str()).or_default().push(index);
            by_node.entry(device.source.as_str()).or_default().push(index);
        }
        Switches { cell, by_node }
    }

    /// Whether a rail is reached from `start` through devices that conduct surely (`strong`)
    /// or possibly.
    fn reaches(&self, start: &str, rail: &[&str], values: &HashMap<String, Level>, strong: bool) -> bool {
        let mut seen = BTreeSet::from([start.to_string()]);
        let mut stack = vec![start.to_string()];
        while let Some(node) = stack.pop() {
            let Some(devices) = self.by_node.get(node.as_str()) else { continue };
            for &index in devices {
                let device = &self.cell.devices[index];
                let gate = values.get(&device.gate).copied().unwrap_or(Level::X);
                let on = match (device.kind, gate) {
                    (Kind::N, Level::One) | (Kind::P, Level::Zero) => true,
                    (_, Level::X | Level::Z) => !strong,
                    _ => false,
                };
                if !on {
                    continue;
                }
                let other = if device.drain == node { &device.source } else { &device.drain };
                if rail.contains(&other.as_str()) {
                    return true;
                }
                if is_rail(other) {
                    continue;
                }
                if seen.insert(other.clone()) {
                    stack.push(other.clone());
                }
            }
        }
        false
    }
}

impl Switches<'_> {
    /// The devices of a path from `start` to a rail through devices that may conduct, for error
    /// messages.
    fn path(&self, start: &str, rail: &[&str], values: &HashMap<String, Level>) -> Option<Vec<String>> {
        let mut parent: HashMap<String, (String, usize)> = HashMap::new();
        let mut queue = std::collections::VecDeque::from([start.to_string()]);
        let mut seen = BTreeSet::from([start.to_string()]);
        while let Some(node) = queue.pop_front() {
            let Some(devices) = self.by_node.get(node.as_str()) else { continue };
            for &index in devices {
                let device = &self.cell.devices[index];
                let gate = values.get(&device.gate).copied().unwrap_or(Level::X);
                let off = matches!((device.kind, gate), (Kind::N, Level::Zero) | (Kind::P, Level::One));
                if off {
                    continue;
                }
                let other = if device.drain == node { &device.source } else { &device.drain };
                if rail.contains(&other.as_str()) {
                    let mut names = vec![device.name.clone()];
                    let mut at = node.clone();
                    while let Some((previous, through)) = parent.get(&at) {
                        names.push(self.cell.devices[*through].name.clone());
                        at = previous.clone();
                    }
                    names.reverse();
                    return Some(names);
                }
                if is_rail(other) || !seen.insert(other.clone()) {
                    continue;
                }
                parent.insert(other.clone(), (node.clone(), index));
                queue.push_back(other.clone());
            }
        }
        None
    }

    /// A node's level from its conducting paths to the rails. A node with no path is Z, or
    /// keeps its charge where `hold` is set and it had a level.
    fn level(&self, node: &str, values: &HashMap<String, Level>, hold: bool) -> Level {
        let sure_one = self.reaches(node, &SUPPLIES, values, true);
        let sure_zero = self.reaches(node, &GROUNDS, values, true);
        let may_one = self.reaches(node, &SUPPLIES, values, false);
        let may_zero = self.reaches(node, &GROUNDS, values, false);
        if sure_one && !may_zero {
            Level::One
        } else if sure_zero && !may_one {
            Level::Zero
        } else if !may_one && !may_zero {
            match values[node] {
                Level::One | Level::Zero if hold => values[node],
                _ => Level::Z,
            }
        } else {
            Level::X
        }
    }
}

fn is_rail(node: &str) -> bool {
    SUPPLIES.contains(&node) || GROUNDS.contains(&node)
}

/// Inputs are signal ports seen only at gates, outputs are signal ports on a channel.
pub fn ports(cell: &Subckt) -> (Vec<String>, Vec<String>) {
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for port in &cell.ports {
        if is_rail(port) {
            continue;
        }
        let on_channel = cell.devices.iter().any(|d| &d.drain == port || &d.source == port);
        if on_channel {
            outputs.push(port.clone());
        } else {
            inputs.push(port.clone());
        }
    }
    (inputs, outputs)
}

/// Channel-connected components, split at rails; a component is named by its sorted nodes.
pub fn components(cell: &Subckt) -> Vec<BTreeSet<String>> {
    let mut parent: HashMap<String, String> = HashMap::new();
    fn root(parent: &mut HashMap<String, String>, node: &str) -> String {
        let mut current = node.to_string();
        while let Some(next) = parent.get(&current) {
            if *next == current {
                break;
            }
            current = next.clone();
        }
        current
    }
    for device in &cell.devices {
        for node in [&device.drain, &device.source] {
            if !is_rail(node) {
                parent.entry(node.clone()).or_insert_with(|| node.clone());
            }
        }
        if !is_rail(&device.drain) && !is_rail(&device.source) {
            let a = root(&mut parent, &device.drain);
            let b = root(&mut parent, &device.source);
            if a != b {
                parent.insert(a, b);
            }
        }
    }
    let mut groups: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
    let nodes: Vec<String> = parent.keys().cloned().collect();
    for node in nodes {
        let r = root(&mut parent, &node);
        groups.entry(r).or_default().insert(node);
    }
    groups.into_values().collect()
}

/// Channel-connected components, and for each the components whose gates it drives.
fn component_graph(cell: &Subckt) -> (Vec<BTreeSet<String>>, Vec<BTreeSet<usize>>) {
    let parts = components(cell);
    let index_of = |node: &str| parts.iter().position(|p| p.contains(node));
    let mut edges: Vec<BTreeSet<usize>> = vec![BTreeSet::new(); parts.len()];
    for device in &cell.devices {
        let Some(to) = index_of(&device.drain).or_else(|| index_of(&device.source)) else { continue };
        if let Some(from) = index_of(&device.gate) {
            edges[from].insert(to);
        }
    }
    (parts, edges)
}

/// The nodes and devices of the first loop of components that drive each other's gates, for
/// error messages.
pub fn feedback_loop(cell: &Subckt) -> (Vec<String>, Vec<String>) {
    let (parts, edges) = component_graph(cell);
    // depth-first search that keeps its path, so a back edge closes a loop on it
    fn visit(node: usize, edges: &[BTreeSet<usize>], marks: &mut [u8], path: &mut Vec<usize>) -> Option<Vec<usize>> {
        marks[node] = 1;
        path.push(node);
        for &next in &edges[node] {
            if marks[next] == 1 {
                let start = path.iter().position(|&p| p == next).expect("on the path");
                return Some(path[start..].to_vec());
            }
            if marks[next] == 0 {
                if let Some(found) = visit(next, edges, marks, path) {
                    return Some(found);
                }
            }
        }
        path.pop();
        marks[node] = 2;
        None
    }
    let mut marks = vec![0u8; parts.len()];
    for start in 0..parts.len() {
        if marks[start] != 0 {
            continue;
        }
        if let Some(found) = visit(start, &edges, &mut marks, &mut Vec::new()) {
            let nodes: Vec<String> = found.iter().flat_map(|&i| parts[i].iter().filter(|n| !is_rail(n)).cloned()).collect();
            let devices: Vec<String> = cell
                .devices
                .iter()
                .filter(|d| found.iter().any(|&i| parts[i].contains(&d.drain) || parts[i].contains(&d.source)))
                .map(|d| d.name.clone())
                .collect();
            return (nodes, devices);
        }
    }
    (Vec::new(), Vec::new())
}

/// The loop as text for an error message.
fn loop_text(cell: &Subckt) -> String {
    let (nodes, devices) = feedback_loop(cell);
    format!("a loop through nodes {} (devices {})", nodes.join(", "), devices.join(", "))
}

/// A group of components that drive each other's gates in a loop holds state.
pub fn has_feedback(cell: &Subckt) -> bool {
    let (parts, edges) = component_graph(cell);
    // depth-first search for a back edge
    fn visit(node: usize, edges: &[BTreeSet<usize>], marks: &mut [u8]) -> bool {
        marks[node] = 1;
        for &next in &edges[node] {
            if marks[next] == 1 || (marks[next] == 0 && visit(next, edges, marks)) {
                return true;
            }
        }
        marks[node] = 2;
        false
    }
    let mut marks = vec![0u8; parts.len()];
    (0..parts.len()).any(|start| marks[start] == 0 && visit(start, &edges, &mut marks))
}

/// Switch-level value of every node for one input vector.
pub fn evaluate(cell: &Subckt, inputs: &[(String, bool)]) -> HashMap<String, Level> {
    let switches = Switches::new(cell);
    let mut values: HashMap<String, Level> = HashMap::new();
    for rail in SUPPLIES {
        values.insert(rail.to_string(), Level::One);
    }
    for rail in GROUNDS {
        values.insert(rail.to_string(), Level::Zero);
    }
    for (pin, value) in inputs {
        values.insert(pin.clone(), if *value { Level::One } else { Level::Zero });
    }
    let mut nodes: BTreeSet<String> = BTreeSet::new();
    for device in &cell.devices {
        for node in [&device.drain, &device.source] {
            if !is_rail(node) && !values.contains_key(node) {
                nodes.insert(node.clone());
            }
        }
    }
    for node in &nodes {
        values.insert(node.clone(), Level::X);
    }

    // Settles in at most one pass per stage; the bound stops an oscillating loop.
    for _ in 0..=nodes.len() + 1 {
        let mut changed = false;
        for node in &nodes {
            let level = switches.level(node, &values, false);
            if values[node] != level {
                values.insert(node.clone(), level);
                changed = true;
            }
        }
        if !changed {
            break;
        }
    }
    values
}

/// Nodes in the order of their channel-connected components, each after the components that
/// drive its gates; the components of a loop come together.
pub fn node_order(cell: &Subckt) -> Vec<String> {
    let parts = components(cell);
    let index_of = |node: &str| parts.iter().position(|p| p.contains(node));
    let mut edges: Vec<BTreeSet<usize>> = vec![BTreeSet::new(); parts.len()];
    for device in &cell.devices {
        let Some(to) = index_of(&device.drain).or_else(|| index_of(&device.source)) else { continue };
        if let Some(from) = index_of(&device.gate) {
            if from != to {
                edges[from].insert(to);
            }
        }
    }
    // Tarjan's strongly connected components come out sinks first
    struct Search<'a> {
        edges: &'a [BTreeSet<usize>],
        index: Vec<Option<usize>>,
        low: Vec<usize>,
        on_stack: Vec<bool>,
        stack: Vec<usize>,
        next: usize,
        groups: Vec<Vec<usize>>,
    }
    fn visit(v: usize, s: &mut Search) {
        s.index[v] = Some(s.next);
        s.low[v] = s.next;
        s.next += 1;
        s.stack.push(v);
        s.on_stack[v] = true;
        for &w in s.edges[v].clone().iter() {
            match s.index[w] {
                None => {
                    visit(w, s);
                    s.low[v] = s.low[v].min(s.low[w]);
                }
                Some(iw) if s.on_stack[w] => s.low[v] = s.low[v].min(iw),
                _ => {}
            }
        }
        if Some(s.low[v]) == s.index[v] {
            let mut group = Vec::new();
            while let Some(w) = s.stack.pop() {
                s.on_stack[w] = false;
                group.push(w);
                if w == v {
                    break;
                }
            }
            group.sort();
            s.groups.push(group);
        }
    }
    let count = parts.len();
    let mut search = Search {
        edges: &edges,
        index: vec![None; count],
        low: vec![0; count],
        on_stack: vec![false; count],
        stack: Vec::new(),
        next: 0,
        groups: Vec::new(),
    };
    for v in 0..count {
        if search.index[v].is_none() {
            visit(v, &mut search);
        }
    }
    search.groups.iter().rev().flat_map(|group| group.iter().flat_map(|&c| parts[c].iter().cloned())).collect()
}

/// Switch-level levels after the inputs change, from the levels before. Nodes are evaluated in
/// the order of `node_order`, so that a clock buffer has switched before the latches it drives
/// are evaluated, and a node with no conducting path to a rail keeps its charge. Nodes that
/// still change after the pass bound oscillate and are X.
pub fn settle(cell: &Subckt, inputs: &[(String, bool)], before: &HashMap<String, Level>) -> HashMap<String, Level> {
    let switches = Switches::new(cell);
    let mut values = before.clone();
    for rail in SUPPLIES {
        values.insert(rail.to_string(), Level::One);
    }
    for rail in GROUNDS {
        values.insert(rail.to_string(), Level::Zero);
    }
    for (pin, value) in inputs {
        values.insert(pin.clone(), if *value { Level::One } else { Level::Zero });
    }
    let nodes: Vec<String> = node_order(cell).into_iter().filter(|node| !inputs.iter().any(|(pin, _)| pin == node)).collect();
    for node in &nodes {
        values.entry(node.clone()).or_insert(Level::X);
    }
    let level_of = |node: &str, values: &HashMap<String, Level>| switches.level(node, values, true);
    // A node that still changes in the second half of the passes oscillates: it becomes X, and
    // the X then spreads until nothing changes.
    let bound = 2 * nodes.len() + 4;
    let mut restless: BTreeSet<String> = BTreeSet::new();
    for pass in 0..bound {
        let mut changed = false;
        for node in &nodes {
            let level = level_of(node, &values);
            if values[node] != level {
                values.insert(node.clone(), level);
                changed = true;
                if pass >= bound / 2 {
                    restless.insert(node.clone());
                }
            }
        }
        if !changed {
            return values;
        }
    }
    for node in &restless {
        values.insert(node.clone(), Level::X);
    }
    for _ in 0..bound {
        let mut changed = false;
        for node in &nodes {
            let level = if restless.contains(node) { Level::X } else { level_of(node, &values) };
            if values[node] != level {
                values.insert(node.clone(), level);
                changed = true;
            }
        }
        if !changed {
            break;
        }
    }
    values
}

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

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn eval(&self, values: &HashMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Pin(name) => *values.get(name).ok_or_else(|| anyhow!("no value for pin {name}"))?,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(a, b) => a.eval(values)? && b.eval(values)?,
            Expr::Or(a, b) => a.eval(values)? || b.eval(values)?,
            Expr::Xor(a, b) => a.eval(values)? ^ b.eval(values)?,
        })
    }

    pub fn pins(&self, into: &mut BTreeSet<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Pin(name) => {
                into.insert(name.clone());
            }
            Expr::Not(inner) => inner.pins(into),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.pins(into);
                b.pins(into);
            }
        }
    }
}

/// Liberty boolean expressions: ! and postfix ' for NOT, & * and juxtaposition for AND,
/// ^ for XOR, | and + for OR.
pub fn parse_expr(text: &str) -> Result<Expr> {
    let tokens = tokenize(text)?;
    let mut position = 0;
    let expr = parse_or(&tokens, &mut position)?;
    if position != tokens.len() {
        bail!("unexpected {:?} in function {text:?}", tokens[position]);
    }
    Ok(expr)
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Op(char),
}

fn tokenize(text: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c.is_whitespace() {
            i += 1;
        } else if "!&*|+^()'".contains(c) {
            tokens.push(Token::Op(c));
            i += 1;
        } else if c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']' {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || "_[]".contains(chars[i])) {
                i += 1;
            }
            tokens.push(Token::Name(chars[start..i].iter().collect()));
        } else {
            bail!("unexpected character {c:?} in function {text:?}");
        }
    }
    if tokens.is_empty() {
        bail!("empty function");
    }
    Ok(tokens)
}

fn parse_or(tokens: &[Token], position: &mut usize) -> Result<Expr> {
    let mut left = parse_xor(tokens, position)?;
    while matches!(tokens.get(*position), Some(Token::Op('|' | '+'))) {
        *position += 1;
        let right = parse_xor(tokens, position)?;
        left = Expr::Or(Box::new(left), Box::new(right));
    }
    Ok(left)
}

fn parse_xor(tokens: &[Token], position: &mut usize) -> Result<Expr> {
    let mut left = parse_and(tokens, position)?;
    while matches!(tokens.get(*position), Some(Token::Op('^'))) {
        *position += 1;
        let right = parse_and(tokens, position)?;
        left = Expr::Xor(Box::new(left), Box::new(right));
    }
    Ok(left)
}

fn parse_and(tokens: &[Token], position: &mut usize) -> Result<Expr> {
    let mut left = parse_unary(tokens, position)?;
    loop {
        match tokens.get(*position) {
            Some(Token::Op('&' | '*')) => {
                *position += 1;
            }
            Some(Token::Name(_)) | Some(Token::Op('!' | '(')) => {}
            _ => break,
        }
        let right = parse_unary(tokens, position)?;
        left = Expr::And(Box::new(left), Box::new(right));
    }
    Ok(left)
}

fn parse_unary(tokens: &[Token], position: &mut usize) -> Result<Expr> {
    let mut expr = match tokens.get(*position) {
        Some(Token::Op('!')) => {
            *position += 1;
            Expr::Not(Box::new(parse_unary(tokens, position)?))
        }
        Some(Token::Op('(')) => {
            *position += 1;
            let inner = parse_or(tokens, position)?;
            if tokens.get(*position) != Some(&Token::Op(')')) {
                bail!("missing ) in function");
            }
            *position += 1;
            inner
        }
        Some(Token::Name(name)) => {
            *position += 1;
            match name.as_str() {
                "0" => Expr::Constant(false),
                "1" => Expr::Constant(true),
                _ => Expr::Pin(name.clone()),
            }
        }
        other => bail!("unexpected {other:?} in function"),
    };
    while tokens.get(*position) == Some(&Token::Op('\'')) {
        *position += 1;
        expr = Expr::Not(Box::new(expr));
    }
    Ok(expr)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Device;

    fn device(kind: Kind, drain: &str, gate: &str, source: &str) -> Device {
        let (bulk, model) = match kind {
            Kind::N => ("VNB", "sky130_fd_pr__nfet_01v8"),
            Kind::P => ("VPB", "sky130_fd_pr__pfet_01v8_hvt"),
        };
        Device {
            name: format!("{drain}{gate}{source}"),
            kind,
            drain: drain.into(),
            gate: gate.into(),
            source: source.into(),
            bulk: bulk.into(),
            model: model.into(),
            w: 1.0,
            l: 0.15,
            m: 1.0,
            extra: vec![],
            line: 0,
        }
    }

    fn subckt(name: &str, ports: &[&str], devices: Vec<Device>) -> Subckt {
        Subckt {
            name: name.into(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            devices,
            file: "test".into(),
            line: 1,
            others: vec![],
        }
    }

    fn nand2() -> Subckt {
        subckt("nand2", &["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], vec![
                device(Kind::P, "Y", "A", "VPWR"),
                device(Kind::P, "Y", "B", "VPWR"),
                device(Kind::N, "Y", "A", "mid"),
                device(Kind::N, "mid", "B", "VGND"),
            ])
    }

    #[test]
    fn nand2_function_and_arcs() {
        let logic = analyse(&nand2()).unwrap();
        assert_eq!(logic.inputs, ["A", "B"]);
        assert_eq!(logic.outputs, ["Y"]);
        let expr = parse_expr(&logic.functions["Y"]).unwrap();
        for bits in 0..4 {
            let values: HashMap<String, bool> = vector(&logic.inputs, bits).into_iter().collect();
            assert_eq!(expr.eval(&values).unwrap(), !(values["A"] && values["B"]));
        }
        assert_eq!(logic.arcs.len(), 2);
        assert!(logic.arcs.iter().all(|a| a.sense == Sense::Negative && a.states.len() == 1));
        assert_eq!(when_of(&logic.arcs[0].states[0]), "B");
    }

    #[test]
    fn contention_and_one_sided_outputs_are_refused() {
        let mut cell = nand2();
        cell.devices.retain(|d| d.kind == Kind::N);
        assert!(format!("{:#}", analyse(&cell).unwrap_err()).contains("never driven high"));
        let mut cell = nand2();
        cell.devices.retain(|d| d.kind == Kind::P);
        assert!(format!("{:#}", analyse(&cell).unwrap_err()).contains("never driven low"));
        // A low turns the pull-up on and B high the pull-down, so A=0 B=1 fights
        let fight = Subckt {
            devices: vec![device(Kind::P, "Y", "A", "VPWR"), device(Kind::N, "Y", "B", "VGND")],
            ..nand2()
        };
        // the error names the devices that conduct each way
        let error = format!("{:#}", analyse(&fight).unwrap_err());
        assert!(error.contains("is X") && error.contains("through YAVPWR to VPWR and YBVGND to VGND"), "{error}");
    }

    /// An inverter whose stacks TE and its complement switch off.
    fn einv() -> Subckt {
        subckt("einv", &["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"], vec![
                device(Kind::P, "TEB", "TE", "VPWR"),
                device(Kind::N, "TEB", "TE", "VGND"),
                device(Kind::P, "up", "TEB", "VPWR"),
                device(Kind::P, "Z", "A", "up"),
                device(Kind::N, "Z", "A", "down"),
                device(Kind::N, "down", "TE", "VGND"),
            ])
    }

    #[test]
    fn three_state_inverter() {
        let logic = analyse(&einv()).unwrap();
        assert_eq!(logic.functions["Z"], "!A");
        assert_eq!(logic.three_state["Z"], "!TE");
        let found: Vec<(String, ArcKind, Sense, String)> = logic
            .arcs
            .iter()
            .map(|a| (a.related.clone(), a.kind, a.sense, when_of_all(&a.states)))
            .collect();
        let expected = [
            ("A", ArcKind::Combinational, Sense::Negative, "TE"),
            ("TE", ArcKind::Enable { rises: false }, Sense::Positive, "A"),
            ("TE", ArcKind::Enable { rises: true }, Sense::Positive, "!A"),
            ("TE", ArcKind::Disable { from_high: false }, Sense::Negative, "A"),
            ("TE", ArcKind::Disable { from_high: true }, Sense::Negative, "!A"),
        ];
        assert_eq!(found.len(), expected.len());
        for (ours, (related, kind, sense, when)) in found.iter().zip(expected) {
            assert_eq!(ours, &(related.to_string(), kind, sense, when.to_string()));
        }
        // enabled on a low TE instead: the senses turn over
        let mut low = einv();
        for device in &mut low.devices[2..] {
            device.gate = match device.gate.as_str() {
                "TEB" => "TE".into(),
                "TE" => "TEB".into(),
                other => other.into(),
            };
        }
        let logic = analyse(&low).unwrap();
        assert_eq!(logic.three_state["Z"], "TE");
        let enable = logic.arcs.iter().find(|a| matches!(a.kind, ArcKind::Enable { rises: true })).unwrap();
        assert_eq!(enable.sense, Sense::Negative);
        let disable = logic.arcs.iter().find(|a| matches!(a.kind, ArcKind::Disable { from_high: true })).unwrap();
        assert_eq!(disable.sense, Sense::Positive);
    }

    #[test]
    fn free_minterms_shorten_the_function() {
        let inputs: Vec<String> = ["A", "TE"].map(String::from).to_vec();
        // ones at A=0 TE=1 (bits 01), free where TE=0 (00, 10)
        assert_eq!(sum_of_products(&inputs, &[1]), "!A&TE");
        assert_eq!(sum_of_products_free(&inputs, &[1], &[0, 2]), "!A");
        assert_eq!(sum_of_products_free(&inputs, &[1, 3], &[0, 2]), "1");
    }

    #[test]
    fn a_loop_is_storage() {
        let latch = subckt("latch", &["VGND", "VNB", "VPB", "VPWR", "Q"], vec![
                device(Kind::P, "Q", "QN", "VPWR"),
                device(Kind::N, "Q", "QN", "VGND"),
                device(Kind::P, "QN", "Q", "VPWR"),
                device(Kind::N, "QN", "Q", "VGND"),
            ]);
        assert!(has_feedback(&latch));
        assert!(!has_feedback(&nand2()));
        assert!(analyse(&latch).is_err());
    }

    /// A latch from `d` to `q`, transparent while `enable` is high, with a clocked keeper.
    fn latch(prefix: &str, d: &str, q: &str, enable: &str, enable_b: &str) -> Vec<crate::netlist::Device> {
        let node = |name: &str| format!("{prefix}{name}");
        let (n, nb, px, nx) = (node("n"), node("nb"), node("px"), node("nx"));
        vec![
            device(Kind::N, &n, enable, d),
            device(Kind::P, &n, enable_b, d),
            device(Kind::P, &nb, &n, "VPWR"),
            device(Kind::N, &nb, &n, "VGND"),
            device(Kind::P, &px, &nb, "VPWR"),
            device(Kind::P, &n, enable, &px),
            device(Kind::N, &n, enable_b, &nx),
            device(Kind::N, &nx, &nb, "VGND"),
            device(Kind::P, q, &nb, "VPWR"),
            device(Kind::N, q, &nb, "VGND"),
        ]
    }

    fn clocked(devices: Vec<crate::netlist::Device>) -> Subckt {
        // inputs reach gates only, as in the kit's cells: D is buffered to DI
        let mut all = vec![
            device(Kind::P, "CLKB", "CLK", "VPWR"),
            device(Kind::N, "CLKB", "CLK", "VGND"),
            device(Kind::P, "CLKI", "CLKB", "VPWR"),
            device(Kind::N, "CLKI", "CLKB", "VGND"),
            device(Kind::P, "DB", "D", "VPWR"),
            device(Kind::N, "DB", "D", "VGND"),
            device(Kind::P, "DI", "DB", "VPWR"),
            device(Kind::N, "DI", "DB", "VGND"),
        ];
        all.extend(devices);
        for (index, device) in all.iter_mut().enumerate() {
            device.name = format!("X{index}");
        }
        subckt("clocked", &["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"], all)
    }

    #[test]
    fn edge_triggered_storage_is_found() {
        let mut devices = latch("m", "DI", "M", "CLKB", "CLKI");
        devices.extend(latch("s", "M", "Q", "CLKI", "CLKB"));
        let flop = analyse(&clocked(devices)).unwrap();
        let ff = flop.ff.unwrap();
        assert_eq!((ff.clocked_on.as_str(), ff.next_state.as_str()), ("CLK", "D"));
        assert_eq!((ff.clear.clone(), ff.preset.clone()), (None, None));
        assert_eq!(flop.functions["Q"], "IQ");
        // the slave transparent low instead: stored on the falling edge
        let mut devices = latch("m", "DI", "M", "CLKI", "CLKB");
        devices.extend(latch("s", "M", "Q", "CLKB", "CLKI"));
        assert_eq!(analyse(&clocked(devices)).unwrap().ff.unwrap().clocked_on, "!CLK");
    }

    #[test]
    fn sequential_arcs_follow_the_ff_group() {
        let inputs: Vec<String> = ["CK", "D", "SET_B"].map(String::from).to_vec();
        let ff = FlipFlop { clocked_on: "!CK".into(), next_state: "D".into(), clear: None, preset: Some("!SET_B".into()) };
        let arcs = sequential_arcs(&ff, &inputs, "QN", "IQN").unwrap();
        let found: Vec<(String, String, String)> =
            arcs.iter().map(|a| (a.pin.clone(), a.related.clone(), a.timing_type())).collect();
        let expected = [
            ("QN", "CK", "falling_edge"),
            ("QN", "SET_B", "preset"),
            ("D", "CK", "setup_falling"),
            ("D", "CK", "hold_falling"),
            ("SET_B", "CK", "recovery_falling"),
            ("SET_B", "CK", "removal_falling"),
            ("CK", "CK", "min_pulse_width"),
            ("SET_B", "SET_B", "min_pulse_width"),
        ];
        assert_eq!(found, expected.map(|(a, b, c)| (a.to_string(), b.to_string(), c.to_string())));
        // an inverted output falls when a 1 is stored, and a preset drives it low
        assert_eq!(when_of(&arcs[0].cases[0].1), "D&SET_B&!IQ");
        assert!(!arcs[0].cases[0].0);
        assert!(arcs[1].cases.iter().all(|(rises, state)| !rises && state.contains(&("IQ".to_string(), false))));
        // releasing the preset before an edge that stores 0
        assert_eq!(arcs[4].cases, vec![(true, vec![("D".to_string(), false), ("IQ".to_string(), true)])]);
        assert_eq!(arcs[7].cases.len(), 4);
        assert!(arcs[7].cases.iter().all(|(rises, state)| !rises && state.contains(&("IQ".to_string(), false))));
        // a stored inverse of the data turns the data levels over
        let inverse = FlipFlop { next_state: "!D".into(), ..ff.clone() };
        let arcs = sequential_arcs(&inverse, &inputs, "QN", "IQN").unwrap();
        assert_eq!(when_of(&arcs[0].cases[0].1), "!D&SET_B&!IQ");
        assert!(sequential_arcs(&ff, &inputs, "QN", "A&B").is_err());
        let extra: Vec<String> = ["CK", "D", "SET_B", "EN"].map(String::from).to_vec();
        assert!(sequential_arcs(&ff, &extra, "QN", "IQN").is_err());
    }

    #[test]
    fn a_transparent_latch_is_refused() {
        let error = analyse(&clocked(latch("l", "DI", "Q", "CLKI", "CLKB"))).unwrap_err();
        assert!(format!("{error:#}").contains("no input edge stores"), "{error:#}");
        // the error names the loop's nodes and devices before what is not supported
        assert!(format!("{error:#}").contains("a loop through nodes") && format!("{error:#}").contains("(devices X"), "{error:#}");
    }

    #[test]
    fn an_oscillating_ring_settles_to_x() {
        let ring = subckt("ring", &["EN", "VGND", "VNB", "VPB", "VPWR", "Y"], vec![
                // a NAND of EN and Y, then two inverters back to Y
                device(Kind::P, "a", "EN", "VPWR"),
                device(Kind::P, "a", "Y", "VPWR"),
                device(Kind::N, "a", "EN", "mid"),
                device(Kind::N, "mid", "Y", "VGND"),
                device(Kind::P, "b", "a", "VPWR"),
                device(Kind::N, "b", "a", "VGND"),
                device(Kind::P, "Y", "b", "VPWR"),
                device(Kind::N, "Y", "b", "VGND"),
            ]);
        let still = settle(&ring, &[("EN".into(), false)], &HashMap::new());
        assert_eq!((still["a"], still["b"], still["Y"]), (Level::One, Level::Zero, Level::One));
        let running = settle(&ring, &[("EN".into(), true)], &still);
        assert_eq!(running["Y"], Level::X);
        assert!(analyse(&ring).is_err());
    }

    #[test]
    fn components_come_after_their_drivers() {
        let mut devices = latch("m", "DI", "M", "CLKB", "CLKI");
        devices.extend(latch("s", "M", "Q", "CLKI", "CLKB"));
        let order = node_order(&clocked(devices));
        let at = |node: &str| order.iter().position(|n| n == node).unwrap();
        assert!(at("CLKB") < at("CLKI"));
        assert!(at("CLKI") < at("mn") && at("CLKI") < at("sn"));
        assert!(at("mn") < at("sn") && at("sn") < at("Q"));
    }

    #[test]
    fn expressions() {
        let values: HashMap<String, bool> =
            [("A".to_string(), true), ("B".to_string(), false), ("C".to_string(), true)].into();
        for (text, expected) in [
            ("A&B", false),
            ("A B", false),
            ("A|B", true),
            ("A+B", true),
            ("!A", false),
            ("A'", false),
            ("(A^C)", false),
            ("A^B", true),
            ("!(A&!B)|B", false),
            ("(!A&!B) | (!C&!B)", false),
            ("A*C+B", true),
        ] {
            assert_eq!(parse_expr(text).unwrap().eval(&values).unwrap(), expected, "{text}");
        }
        for bad in ["", "A&", "(A", "A)", "A#B"] {
            assert!(parse_expr(bad).is_err(), "{bad}");
        }
        assert!(parse_expr("D").unwrap().eval(&values).is_err());
    }

    #[test]
    fn products_cover_exactly_the_ones() {
        let inputs: Vec<String> = ["A", "B", "C"].map(String::from).to_vec();
        for table in 0u32..256 {
            let ones: Vec<usize> = (0..8).filter(|m| table >> m & 1 == 1).collect();
            let expr = parse_expr(&sum_of_products(&inputs, &ones)).unwrap();
            for minterm in 0..8 {
                let values: HashMap<String, bool> = vector(&inputs, minterm).into_iter().collect();
                assert_eq!(expr.eval(&values).unwrap(), ones.contains(&minterm), "table {table}");
            }
        }
    }

    #[test]
    fn when_strings() {
        let states: Vec<State> = vec![
            vec![("A1".into(), false), ("A2".into(), true)],
            vec![("A1".into(), true), ("A2".into(), false)],
        ];
        assert_eq!(when_of_all(&states), "(!A1&A2) | (A1&!A2)");
        assert_eq!(when_of_all(&states[..1]), "!A1&A2");
    }
}
