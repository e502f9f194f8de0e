use std::collections::{BTreeMap, BTreeSet, HashMap};

use crate::netlist::{Kind, Subckt};
use super::{GROUNDS, Level, SUPPLIES};

pub(crate) struct Switches<'a> {
    cell: &'a Subckt,
    by_node: HashMap<&'a str, Vec<usize>>,
}

impl<'a> Switches<'a> {
    pub(crate) fn new(cell: &'a Subckt) -> Self {
        let mut by_node: HashMap<&str, Vec<usize>> = HashMap::new();
        for (index, device) in cell.devices.iter().enumerate() {
            by_node.entry(device.drain.as_str()).or_default().push(index);
            by_node.entry(device.source.as_str()).or_default().push(index);
        }
        Switches { cell, by_node }
    }

    /// Whether a rail is reached from `start` through devices that conduct surely (`strong`)
    /// or possibly.
    pub(crate) fn reaches(&self, start: &str, rail: &[&str], values: &HashMap<String, Level>, strong: bool) -> bool {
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
    pub(crate) fn path(&self, start: &str, rail: &[&str], values: &HashMap<String, Level>) -> Option<Vec<String>> {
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
    pub(crate) fn level(&self, node: &str, values: &HashMap<String, Level>, hold: bool) -> Level {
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
pub(crate) fn loop_text(cell: &Subckt) -> String {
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

