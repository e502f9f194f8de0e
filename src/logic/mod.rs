//! Switch-level logic: function, storage, three-state conditions, arcs and sensitising states

mod arcs;
mod expr;
mod storage;
mod switch;
#[cfg(test)]
mod tests;

use anyhow::{Context, Result, anyhow};
use std::path::Path;
use std::collections::BTreeMap;

pub use arcs::{analyse, sum_of_products, sum_of_products_free, vector, when_of, when_of_all};
pub use expr::{Expr, parse_expr};
pub use storage::{Check, FlipFlop, SequentialArc, assign_levels, literal, sequential_arcs, storage, storage_arcs};
pub use switch::{components, evaluate, feedback_loop, has_feedback, node_order, ports, settle};


pub(crate) const SUPPLIES: [&str; 2] = ["VPWR", "VPB"];
pub(crate) const GROUNDS: [&str; 2] = ["VGND", "VNB"];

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

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    /// The input edge that makes this output edge through an arc of this sense.
    pub fn input(self, sense: Sense) -> Edge {
        match (self, sense) {
            (edge, Sense::Positive) => edge,
            (Edge::Rise, Sense::Negative) => Edge::Fall,
            (Edge::Fall, Sense::Negative) => Edge::Rise,
            // a clock arc's edge comes from its kind, in input_edge
            (edge, Sense::NonUnate) => edge,
        }
    }
}

/// Output edges an arc of this kind times. A disable arc times the level the output leaves:
/// falling from high, rising from low, as Liberty's three_state_disable tables do.
pub fn output_edges(kind: ArcKind) -> Vec<Edge> {
    match kind {
        ArcKind::Combinational => vec![Edge::Rise, Edge::Fall],
        ArcKind::Enable { rises } => vec![if rises { Edge::Rise } else { Edge::Fall }],
        ArcKind::Disable { from_high } => vec![if from_high { Edge::Fall } else { Edge::Rise }],
        ArcKind::Clock { .. } => vec![Edge::Rise, Edge::Fall],
        ArcKind::Clear { rises } | ArcKind::Preset { rises } => vec![if rises { Edge::Rise } else { Edge::Fall }],
    }
}

/// The related pin's edge that makes this output edge. Enable and disable arcs move the pin
/// the same way for either output edge.
pub fn input_edge(arc: &Arc, output: Edge) -> Edge {
    match (arc.kind, arc.sense) {
        (ArcKind::Combinational | ArcKind::Clear { .. } | ArcKind::Preset { .. }, sense) => output.input(sense),
        (ArcKind::Clock { rising }, _) => {
            if rising {
                Edge::Rise
            } else {
                Edge::Fall
            }
        }
        (_, Sense::Positive | Sense::NonUnate) => Edge::Rise,
        (_, Sense::Negative) => Edge::Fall,
    }
}

/// `fogline logic`: a cell's discovered function, ff group and arcs with their states.
pub fn print(library: &str, cell: &str) -> Result<()> {
    let kit = crate::kit::Kit::from_env();
    let loaded = crate::netlist::load(&kit, crate::kit::Library::parse(library)?, cell)?;
    for note in &loaded.substitutions {
        eprintln!("substitution: {note}");
    }
    let logic = analyse(&loaded.subckt)?;
    if let Some(ff) = &logic.ff {
        println!(
            "ff (IQ, IQN): clocked_on {}, next_state {}, clear {}, preset {}",
            ff.clocked_on,
            ff.next_state,
            ff.clear.as_deref().unwrap_or("none"),
            ff.preset.as_deref().unwrap_or("none")
        );
    }
    for arc in &logic.sequential {
        let cases: Vec<String> = arc
            .cases
            .iter()
            .map(|(rises, state)| format!("{} when {}", if *rises { "rise" } else { "fall" }, when_of(state)))
            .collect();
        println!("{} {} from {}: {}", arc.pin, arc.timing_type(), arc.related, cases.join(", "));
    }
    for (output, function) in &logic.functions {
        println!("{output} = {function}");
        if let Some(condition) = logic.three_state.get(output) {
            println!("{output} three_state {condition}");
        }
    }
    for arc in &logic.arcs {
        let kind = match arc.kind {
            ArcKind::Combinational => String::new(),
            ArcKind::Enable { rises } => format!(" {} {}", arc.kind.liberty(), if rises { "rise" } else { "fall" }),
            ArcKind::Disable { from_high } => {
                format!(" {} {}", arc.kind.liberty(), if from_high { "from high" } else { "from low" })
            }
            other => format!(" {}", other.liberty()),
        };
        println!(
            "{} -> {} {}{kind}: {}",
            arc.related,
            arc.output,
            arc.sense.liberty(),
            when_of_all(&arc.states)
        );
    }
    Ok(())
}

/// `fogline netlist`: the subcircuit that the benches simulate, for the sign-off, written only
/// once it has passed the same checks and analysis as a characterised cell.
pub fn write_netlist(library: &str, cell: &str, out: &Path) -> Result<()> {
    let kit = crate::kit::Kit::from_env();
    let loaded = crate::netlist::load(&kit, crate::kit::Library::parse(library)?, cell)?;
    for note in &loaded.substitutions {
        eprintln!("substitution: {note}");
    }
    analyse(&loaded.subckt)?;
    let mut text = format!("* Generated by fogline netlist --library {library} --cell {cell}: the subcircuit that fogline's benches simulate\n");
    for note in &loaded.substitutions {
        text.push_str(&format!("* {note}\n"));
    }
    text.push_str(&crate::netlist::to_spice(&loaded.subckt));
    if let Some(parent) = out.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(out, text).with_context(|| format!("writing {}", out.display()))?;
    Ok(())
}
