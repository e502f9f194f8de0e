use anyhow::{Context, Result, bail};
use std::collections::{HashMap, BTreeMap, BTreeSet};

use crate::bench;
use crate::kit::{Corner, Header};
use crate::logic::{Arc, ArcKind, CellLogic, Sense, State};
use crate::netlist::Subckt;
use crate::run::{Figures, Job, Runner};

pub const TRANSITION_MIN: f64 = 5e-12;
pub const TRANSITION_MAX: f64 = 1.5e-9;
pub const LOAD_MIN: f64 = 0.5e-15;
pub const GRID_POINTS: usize = 6;
/// Transients in one deck, a fixed count, so that the decks and the cache do not depend on the
/// number of workers.
pub const TRANSIENTS_PER_DECK: usize = 16;
/// Most points per axis of a timing group; the cell's file budget may allow fewer.
pub const AXIS_LIMIT: usize = 12;
/// Refinement rounds at most. Every group gains at most one point per axis and round.
pub const ROUND_LIMIT: usize = 2 * AXIS_LIMIT;
/// Half the bound of the arcs check: 2.5 % or 1 ps, whichever is larger.
pub const REFINE_PCT: f64 = 2.5;
pub const REFINE_ABS: f64 = 1e-12;
/// The bound of the arcs check and of Fogline specification section 3.2.
pub const ARCS_PCT: f64 = 5.0;
pub const ARCS_ABS: f64 = 2e-12;
/// States are written in one timing group when their delays and slews agree within this.
pub const MERGE_PCT: f64 = 2.5;
pub const MERGE_ABS: f64 = 1e-12;

pub fn geometric(first: f64, last: f64, count: usize) -> Vec<f64> {
    let ratio = (last / first).powf(1.0 / (count - 1) as f64);
    (0..count).map(|i| first * ratio.powi(i as i32)).collect()
}

/// Bilinear interpolation as STA tools do, extrapolating linearly past the ends.
pub fn interpolate(xs: &[f64], ys: &[f64], table: &[Vec<f64>], x: f64, y: f64) -> f64 {
    fn bracket(axis: &[f64], value: f64) -> (usize, f64) {
        let mut i = 0;
        while i + 2 < axis.len() && value > axis[i + 1] {
            i += 1;
        }
        let fraction = (value - axis[i]) / (axis[i + 1] - axis[i]);
        (i, fraction)
    }
    let (i, fx) = bracket(xs, x);
    let (j, fy) = bracket(ys, y);
    let low = table[i][j] + (table[i][j + 1] - table[i][j]) * fy;
    let high = table[i + 1][j] + (table[i + 1][j + 1] - table[i + 1][j]) * fy;
    low + (high - low) * fx
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Along {
    Transition,
    Load,
    Both,
}

impl Along {
    fn name(self) -> &'static str {
        match self {
            Along::Transition => "along transition",
            Along::Load => "along load",
            Along::Both => "at a cell centre",
        }
    }
}

/// A refinement probe. Along transition it splits a transition interval, along load a load
/// interval, and at a cell centre both.
#[derive(Debug, Clone, Copy)]
struct Midpoint {
    transition: f64,
    load: f64,
    along: Along,
}

/// Midpoints of each axis along the diagonal and the last row and column, and the centre of
/// every grid cell.
fn probe_points(grid: &Grid) -> Vec<Midpoint> {
    let (nt, nl) = (grid.transitions.len(), grid.loads.len());
    let mid_t = |i: usize| (grid.transitions[i] + grid.transitions[i + 1]) / 2.0;
    let mid_l = |j: usize| (grid.loads[j] + grid.loads[j + 1]) / 2.0;
    let mut probes = Vec::new();
    for i in 0..nt - 1 {
        for j in [i.min(nl - 1), nl - 1] {
            probes.push(Midpoint { transition: mid_t(i), load: grid.loads[j], along: Along::Transition });
        }
        for j in 0..nl - 1 {
            probes.push(Midpoint { transition: mid_t(i), load: mid_l(j), along: Along::Both });
        }
    }
    for j in 0..nl - 1 {
        for i in [j.min(nt - 1), nt - 1] {
            probes.push(Midpoint { transition: grid.transitions[i], load: mid_l(j), along: Along::Load });
        }
    }
    probes.sort_by(|a, b| a.transition.total_cmp(&b.transition).then(a.load.total_cmp(&b.load)));
    probes.dedup_by(|a, b| a.transition == b.transition && a.load == b.load);
    probes
}

/// A group's table with one more transition and load, each new row and column a copy of its
/// neighbour, for sizing the file before the new points are simulated.
pub fn extended(group: &TimingGroup, transition: Option<f64>, load: Option<f64>) -> TimingGroup {
    let mut group = group.clone();
    if let Some(t) = transition {
        let at = group.grid.transitions.partition_point(|&x| x < t);
        group.grid.transitions.insert(at, t);
        for table in [&mut group.delay, &mut group.slew] {
            let row = table[at.min(table.len() - 1)].clone();
            table.insert(at, row);
        }
    }
    if let Some(l) = load {
        let at = group.grid.loads.partition_point(|&x| x < l);
        group.grid.loads.insert(at, l);
        for table in [&mut group.delay, &mut group.slew] {
            for row in table.iter_mut() {
                let value = row[at.min(row.len() - 1)];
                row.insert(at, value);
            }
        }
    }
    group
}

/// A timing group left out of the library because its table misses a direct run between grid
/// points by more than the arcs bound.
#[derive(Debug, Clone)]
pub struct LeftOut {
    pub group: TimingGroup,
    pub share: f64,
    pub what: String,
}

/// The signoff/pending key of a timing group of a unit, such as
/// fogline:left-out:hd/tt_025C_1v80/a21oi_2/B1-Y/rise/(A1&!A2) | (!A1&A2). Three-state arcs name
/// their timing type, as an enable and a disable share pins.
pub fn left_out_key(unit: &str, group: &TimingGroup) -> String {
    let kind = match group.kind {
        ArcKind::Combinational => String::new(),
        other => format!("{}/", other.liberty()),
    };
    format!(
        "fogline:left-out:{unit}/{}-{}/{kind}{}/{}",
        group.related,
        group.output,
        group.edge.name(),
        crate::logic::when_of_all(&group.states).replace(' ', "")
    )
}

/// Arcs and output edges with no timing group among these.
pub fn missing_arcs(logic: &CellLogic, groups: &[TimingGroup]) -> Vec<String> {
    logic
        .arcs
        .iter()
        .flat_map(|arc| output_edges(arc.kind).into_iter().map(move |edge| (arc, edge)))
        .filter(|(arc, edge)| {
            !groups
                .iter()
                .any(|g| g.related == arc.related && g.output == arc.output && g.kind == arc.kind && g.edge == *edge)
        })
        .map(|(arc, edge)| format!("{}-{} {} {}", arc.related, arc.output, arc.kind.liberty(), edge.name()))
        .collect()
}

/// Moves the groups that the sign-off found off their tables from the written groups to the
/// left-out ones, with the sign-off's reason. A listed key of this unit that names no group
/// fails, so that a stale row cannot stand.
pub fn leave_out_signoff_misses(
    unit: &str,
    logic: &CellLogic,
    timing: &mut CellTiming,
    misses: &[crate::cells::SignoffMiss],
) -> Result<()> {
    let prefix = format!("fogline:left-out:{unit}/");
    for miss in misses.iter().filter(|m| m.key.starts_with(&prefix)) {
        if let Some(at) = timing.groups.iter().position(|g| left_out_key(unit, g) == miss.key) {
            let group = timing.groups.remove(at);
            timing.left_out.push(LeftOut { group, share: 0.0, what: miss.reason.clone() });
        } else if !timing.left_out.iter().any(|l| left_out_key(unit, &l.group) == miss.key) {
            bail!("{} names no timing group of {unit}", miss.key);
        }
    }
    timing.missing = missing_arcs(logic, &timing.groups);
    Ok(())
}

/// A point that would split an interval of a group's axis. `misses` is set where the group's
/// written table misses a member's direct run by more than the arcs bound, and `score` is then
/// that share of the arcs bound; otherwise it is the member's own interpolation error as a share
/// of the refinement bound.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Candidate {
    pub value: f64,
    pub misses: bool,
    pub score: f64,
}

fn rank(a: &Candidate, b: &Candidate) -> std::cmp::Ordering {
    a.misses.cmp(&b.misses).then(a.score.total_cmp(&b.score))
}

/// The candidate that matters most: a miss of the written table before a refinement excess,
/// then the larger score, then the smaller point.
pub fn worst_candidate(candidates: &[Candidate]) -> Option<Candidate> {
    candidates.iter().copied().max_by(|a, b| rank(a, b).then(b.value.total_cmp(&a.value)))
}

pub fn within(value: f64, reference: f64, pct: f64, absolute: f64) -> bool {
    (value - reference).abs() <= (reference.abs() * pct / 100.0).max(absolute)
}

fn share_of(value: f64, reference: f64, pct: f64, absolute: f64) -> f64 {
    (value - reference).abs() / (reference.abs() * pct / 100.0).max(absolute)
}

/// Measured figures of one arc state at one grid point, both output edges.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Point {
    pub delay_rise: f64,
    pub delay_fall: f64,
    pub slew_rise: f64,
    pub slew_fall: f64,
    pub energy_rise: f64,
    pub energy_fall: f64,
}

/// One transient: one output edge of one arc state at one point.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Measure {
    pub delay: f64,
    pub slew: f64,
    pub energy: f64,
    /// The output crossed one of its thresholds more than once
    pub repeated: bool,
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

    /// Delay and slew of this output edge.
    pub fn of(self, point: &Point) -> [f64; 2] {
        match self {
            Edge::Rise => [point.delay_rise, point.slew_rise],
            Edge::Fall => [point.delay_fall, point.slew_fall],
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

/// Ramp of the edges that store a state ahead of a storage arc's timed edge, and the time left
/// after each for the cell to settle.
pub const PREAMBLE_RAMP: f64 = 20e-12;
pub const PREAMBLE_GAP: f64 = 1e-9;

/// A piecewise-linear source: a level, and ramps to new levels at given times.
#[derive(Debug, Clone, PartialEq)]
pub struct Wave {
    points: Vec<(f64, f64)>,
}

impl Wave {
    pub fn new(level: f64) -> Wave {
        Wave { points: vec![(0.0, level)] }
    }

    /// A ramp starting at `at`; a move to the level it holds adds nothing.
    pub fn to(mut self, at: f64, ramp: f64, level: f64) -> Wave {
        let (last_time, last_level) = *self.points.last().expect("a wave starts with a level");
        if level != last_level {
            assert!(at > last_time, "wave points out of order");
            self.points.push((at, last_level));
            self.points.push((at + ramp, level));
        }
        self
    }

    pub fn end(mut self, at: f64) -> Wave {
        let (last_time, last_level) = *self.points.last().expect("a wave starts with a level");
        assert!(at > last_time, "wave ends before its last point");
        self.points.push((at, last_level));
        self
    }

    pub fn points(&self) -> &[(f64, f64)] {
        &self.points
    }

    pub fn text(&self) -> String {
        self.points.iter().map(|(time, level)| format!("{time:e} {level}")).collect::<Vec<_>>().join(" ")
    }
}

/// A disable arc is timed until its output has moved this share of VDD from its driven level,
/// pulled by a resistor of this value to the other rail.
pub const DISABLE_SHARE: f64 = 0.1;
pub const DISABLE_PULL_OHMS: f64 = 20e3;

#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub transitions: Vec<f64>,
    pub loads: Vec<f64>,
}

impl Grid {
    pub fn points(&self) -> Vec<(f64, f64)> {
        self.transitions.iter().flat_map(|&t| self.loads.iter().map(move |&l| (t, l))).collect()
    }

    pub fn shape(&self) -> String {
        format!("{}x{}", self.transitions.len(), self.loads.len())
    }
}

pub type Table = Vec<Vec<f64>>;

/// One output edge of one arc for a group of states, on its own grid, with at each point the
/// delay and slew of the state that is slowest there.
#[derive(Debug, Clone)]
pub struct TimingGroup {
    pub related: String,
    pub output: String,
    pub sense: Sense,
    pub kind: ArcKind,
    pub edge: Edge,
    pub states: Vec<State>,
    pub grid: Grid,
    pub delay: Table,
    pub slew: Table,
}

/// Internal energy of one arc and output edge, the largest over its states.
#[derive(Debug, Clone)]
pub struct EnergyTable {
    pub related: String,
    pub output: String,
    pub edge: Edge,
    pub values: Table,
}

#[derive(Debug, Clone)]
pub struct CellTiming {
    /// The initial grid, which every state has on both edges; energy tables use it
    pub energy_grid: Grid,
    pub max_capacitance: f64,
    pub groups: Vec<TimingGroup>,
    pub energy: Vec<EnergyTable>,
    pub capacitance: BTreeMap<String, (f64, f64)>,
    pub leakage: Vec<(State, f64)>,
    pub refinement: Vec<String>,
    /// Largest error of a written or left-out group between grid points, as a share of the
    /// arcs bound (5 % or 2 ps)
    pub worst_share: f64,
    pub left_out: Vec<LeftOut>,
    /// How far the sensitising states of each arc and edge lie apart
    pub spreads: Vec<String>,
    /// Transients whose output crossed a threshold more than once, and where
    pub repeated: usize,
    pub repeated_at: Vec<String>,
    /// Arcs and output edges left with no written timing group
    pub missing: Vec<String>,
    /// A storage cell's setup, hold, recovery, removal and pulse widths
    pub constraints: Vec<crate::constraint::Constraint>,
    /// A storage cell's clock energy with the output still, rise and fall by transition of the
    /// energy grid
    pub clock_energy: Vec<(f64, f64)>,
    /// Each input pin's DC margin, the least over its states
    pub margins: Vec<crate::noise::PinMargin>,
    /// Each input pin's immunity curve per kind, under all its arc curves
    pub pin_curves: BTreeMap<(String, crate::immunity::Kind), crate::immunity::Fit>,
    /// The arc curves at every load, for the timing groups' immunity tables
    pub curves: Vec<crate::immunity::Curve>,
    /// Whether those tables take the compact form (three loads, POINTS widths)
    pub compact_tables: bool,
}

impl CellTiming {
    /// The smallest and the largest grid of the written groups, by point count.
    pub fn grid_range(&self) -> (String, String) {
        let size = |g: &&TimingGroup| (g.grid.transitions.len() * g.grid.loads.len(), g.grid.transitions.len());
        let least = self.groups.iter().min_by_key(size).map(|g| g.grid.shape()).unwrap_or_else(|| "-".into());
        let most = self.groups.iter().max_by_key(size).map(|g| g.grid.shape()).unwrap_or_else(|| "-".into());
        (least, most)
    }
}

/// Pointwise slowest state: at each point, the delay and slew of the member whose delay is
/// largest there.
pub fn slowest(members: &[[Table; 2]]) -> [Table; 2] {
    let rows = members[0][0].len();
    let columns = members[0][0][0].len();
    let mut delay = vec![vec![0.0; columns]; rows];
    let mut slew = vec![vec![0.0; columns]; rows];
    for i in 0..rows {
        for j in 0..columns {
            let chosen = members.iter().max_by(|a, b| a[0][i][j].total_cmp(&b[0][i][j])).expect("a group has members");
            delay[i][j] = chosen[0][i][j];
            slew[i][j] = chosen[1][i][j];
        }
    }
    [delay, slew]
}

/// Largest difference of delay between any two states at one point, or None for a single state.
pub fn state_spread(delays: &[Vec<f64>]) -> Option<String> {
    let mut worst: Option<(f64, f64, f64)> = None;
    for a in delays {
        for b in delays {
            for (&slow, &fast) in a.iter().zip(b) {
                if slow > fast && worst.is_none_or(|(d, _, _)| slow - fast > d) {
                    worst = Some((slow - fast, slow, fast));
                }
            }
        }
    }
    worst.map(|(difference, slow, fast)| {
        format!(
            "states apart by up to {:.2} ps ({:.1} % of the faster, {:.2} against {:.2} ps)",
            difference * 1e12,
            difference / fast.abs() * 100.0,
            slow * 1e12,
            fast * 1e12
        )
    })
}

/// Greedy grouping of states for one output edge, from each state's delay and slew at the same
/// points: the slowest state left seeds a group, and every state whose figures agree with it
/// within the merge bound at every point joins.
pub fn group_states(values: &[Vec<[f64; 2]>]) -> Vec<Vec<usize>> {
    let worst = |v: &Vec<[f64; 2]>| v.iter().map(|p| p[0]).fold(f64::MIN, f64::max);
    let mut order: Vec<usize> = (0..values.len()).collect();
    order.sort_by(|&a, &b| worst(&values[b]).total_cmp(&worst(&values[a])).then(a.cmp(&b)));
    let mut groups: Vec<Vec<usize>> = Vec::new();
    let mut left = order;
    while let Some(seed) = left.first().copied() {
        let agree = |other: usize| {
            values[seed]
                .iter()
                .zip(&values[other])
                .all(|(a, b)| a.iter().zip(b).all(|(x, y)| within(*y, *x, MERGE_PCT, MERGE_ABS)))
        };
        let (joined, rest): (Vec<usize>, Vec<usize>) = left.iter().partition(|&&s| s == seed || agree(s));
        groups.push(joined);
        left = rest;
    }
    groups
}

/// Thresholds of one transient: the input's delay threshold, and the output's first slew
/// threshold, delay threshold and second slew threshold in the order the edge passes them.
#[derive(Debug, Clone, Copy)]
pub struct EdgeLevels {
    pub input: f64,
    pub start: f64,
    pub middle: f64,
    pub end: f64,
}

/// Measure lines for transient `k`. Each output threshold is taken at its last crossing in the
/// edge's direction, so that a coupling dip ahead of the real edge is not timed; the first
/// crossings are kept to tell whether the output crossed a threshold more than once.
pub fn edge_measure_lines(
    input: &str,
    output: &str,
    input_edge: Edge,
    output_edge: Edge,
    levels: &EdgeLevels,
    k: usize,
) -> (Vec<String>, Vec<String>) {
    let (ie, oe) = (input_edge.name(), output_edge.name());
    let mut lines = vec![format!("meas tran ti{k} when v({input})={} {ie}=1", levels.input)];
    for (tag, level) in [("s", levels.start), ("m", levels.middle), ("e", levels.end)] {
        lines.push(format!("meas tran f{tag}{k} when v({output})={level} {oe}=1"));
        lines.push(format!("meas tran l{tag}{k} when v({output})={level} {oe}=LAST"));
    }
    lines.push(format!("let dl{k} = lm{k} - ti{k}"));
    lines.push(format!("let sl{k} = le{k} - ls{k}"));
    lines.push(format!("let ld{k} = lm{k} - ls{k}"));
    lines.push(format!("let rp{k} = abs(ls{k} - fs{k}) + abs(lm{k} - fm{k}) + abs(le{k} - fe{k})"));
    let mut expected = Vec::new();
    for (name, vector) in [("delay", "dl"), ("slew", "sl"), ("lead", "ld"), ("repeat", "rp")] {
        let figure = format!("{name}_{k}");
        lines.push(format!("echo \"{figure} = $&{vector}{k}\""));
        expected.push(figure);
    }
    (lines, expected)
}

/// Delay and 20-80 % time (not derated) of transient `k`, and whether a threshold was crossed
/// more than once. The last crossings must come in the edge's order.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeTimes {
    pub delay: f64,
    pub slew: f64,
    pub repeated: bool,
}

pub fn edge_times(figures: &Figures, k: usize) -> Result<EdgeTimes> {
    let get = |name: &str| {
        figures.get(&format!("{name}_{k}")).copied().ok_or_else(|| anyhow::anyhow!("figure {name}_{k} missing"))
    };
    let (delay, slew, lead, repeat) = (get("delay")?, get("slew")?, get("lead")?, get("repeat")?);
    if slew <= 0.0 || lead < 0.0 || lead > slew {
        bail!(
            "the output's last threshold crossings of transient {k} are out of order (slew {slew:e} s, delay threshold {lead:e} s after the first)"
        );
    }
    Ok(EdgeTimes { delay, slew, repeated: repeat > 0.0 })
}

/// Measure lines for a disable transient `k`: from the related pin's delay threshold until the
/// output has moved `share` of VDD from the level it had before the edge, at its last crossing.
/// The level is read at `before`, ahead of the input edge.
pub fn disable_measure_lines(
    input: &str,
    output: &str,
    input_edge: Edge,
    output_edge: Edge,
    input_level: f64,
    moved: f64,
    before: f64,
    k: usize,
) -> (Vec<String>, Vec<String>) {
    let sign = match output_edge {
        Edge::Rise => "+",
        Edge::Fall => "-",
    };
    let lines = vec![
        format!("meas tran ti{k} when v({input})={input_level} {}=1", input_edge.name()),
        format!("meas tran zb{k} find v({output}) at={before:e}"),
        format!("let th{k} = zb{k} {sign} {moved}"),
        format!("meas tran tz{k} when v({output})=$&th{k} {}=LAST", output_edge.name()),
        format!("let dl{k} = tz{k} - ti{k}"),
        format!("echo \"delay_{k} = $&dl{k}\""),
        format!("echo \"driven_{k} = $&zb{k}\""),
    ];
    (lines, vec![format!("delay_{k}"), format!("driven_{k}")])
}

/// Lines of measured output transition against load, as intercept and slope in table units.
#[derive(Debug, Clone, Copy)]
pub struct Probe {
    pub max_load: f64,
    pub slowest: (f64, f64),
    pub fastest: (f64, f64),
    /// The largest delay of the probe's transients
    pub delay: f64,
}

/// One transient to run: an output edge at a table transition and load, with the time the
/// output takes to settle and the output slew that sets the time step.
#[derive(Debug, Clone, Copy)]
pub struct Item {
    pub transition: f64,
    pub load: f64,
    pub edge: Edge,
    pub settle: f64,
    pub slew: f64,
}

type Key = (Edge, u64, u64);

fn key(edge: Edge, transition: f64, load: f64) -> Key {
    (edge, transition.to_bits(), load.to_bits())
}

/// Measures of one arc state, by output edge, transition and load.
type Store = Vec<BTreeMap<Key, Measure>>;

/// A timing group while it is refined: an arc, an output edge, the members among the arc's
/// states and the group's own grid.
#[derive(Debug, Clone)]
struct Working {
    arc: usize,
    edge: Edge,
    members: Vec<usize>,
    grid: Grid,
}

pub struct Characteriser<'a> {
    pub cell: &'a Subckt,
    pub netlist: String,
    pub models: Vec<String>,
    pub corner: &'a Corner,
    pub header: &'a Header,
    pub logic: &'a CellLogic,
    pub runner: &'a Runner,
    pub axis_limit: usize,
    /// Bytes of the cell's file written with these timing groups, energy on the given grid
    pub file_bytes: &'a dyn Fn(&Grid, &[TimingGroup]) -> usize,
    /// Bytes the timing may take: the file limit less the noise reserve
    pub byte_budget: usize,
}

struct Sweep {
    deck: String,
    expected: Vec<String>,
    count: usize,
}

impl<'a> Characteriser<'a> {
    pub(crate) fn base_values(&self) -> BTreeMap<&'static str, String> {
        BTreeMap::from([
            ("models", self.models.join("\n")),
            ("netlist", self.netlist.clone()),
            ("vdd", format!("{}", self.corner.vdd)),
            ("temp", format!("{}", self.corner.temp)),
            ("cell", self.cell.name.clone()),
            ("ports", self.cell.ports.join(" ")),
        ])
    }

    fn sides(&self, state: &State) -> String {
        state
            .iter()
            .map(|(pin, value)| format!("Vside_{pin} {pin} 0 {}", if *value { self.corner.vdd } else { 0.0 }))
            .collect::<Vec<_>>()
            .join("\n")
    }

    fn unused_outputs(&self, except: &str) -> String {
        self.logic
            .outputs
            .iter()
            .filter(|o| o.as_str() != except)
            .map(|o| format!("Cidle_{o} {o} 0 1f"))
            .collect::<Vec<_>>()
            .join("\n")
    }

    fn levels(&self, input_edge: Edge, output_edge: Edge) -> EdgeLevels {
        let vdd = self.corner.vdd;
        let t = &self.header.thresholds;
        let input = match input_edge {
            Edge::Rise => t.input_rise,
            Edge::Fall => t.input_fall,
        } * vdd;
        match output_edge {
            Edge::Rise => EdgeLevels {
                input,
                start: t.slew_lower_rise * vdd,
                middle: t.output_rise * vdd,
                end: t.slew_upper_rise * vdd,
            },
            Edge::Fall => EdgeLevels {
                input,
                start: t.slew_upper_fall * vdd,
                middle: t.output_fall * vdd,
                end: t.slew_lower_fall * vdd,
            },
        }
    }

    /// Elements that hold a three-state output for its bench. An enable arc starts with the
    /// output held at the rail it leaves, by a switch released before the input edge. A disable
    /// arc gives the output a resistor to the other rail, which moves it once the driver is off.
    fn holds(&self, arc: &Arc, items: &[Item]) -> Result<String> {
        let vdd = self.corner.vdd;
        let edge = items[0].edge;
        let three_state = matches!(arc.kind, ArcKind::Enable { .. } | ArcKind::Disable { .. });
        if items.iter().any(|item| item.edge != edge) && three_state {
            bail!("a three-state deck holds one output edge");
        }
        // the rail an output edge starts from, and the one it heads for
        let (from, to) = match edge {
            Edge::Rise => (0.0, vdd),
            Edge::Fall => (vdd, 0.0),
        };
        Ok(match arc.kind {
            ArcKind::Combinational | ArcKind::Clock { .. } | ArcKind::Clear { .. } | ArcKind::Preset { .. } => String::new(),
            ArcKind::Enable { .. } => format!(
                "Shold {} held release 0 hold_switch\nVheld held 0 {from}\nVrelease release 0 pwl(0 1 10p 1 11p 0)\n.model hold_switch sw vt=0.5 vh=0.2 ron=1 roff=1e12",
                arc.output
            ),
            ArcKind::Disable { .. } => format!("Rpull {} pulled {DISABLE_PULL_OHMS:e}\nVpulled pulled 0 {to}", arc.output),
        })
    }

    /// Every input's waveform for one transient of a storage arc, with the start of the timed
    /// edge and the end of the transient. A clock edge first stores the state that the timed edge
    /// changes, with the data at the level that stores it; the data then moves to its level for
    /// the timed edge, and the clock goes back (or, for a clear or preset, to the state's level).
    fn storage_waves(&self, arc: &Arc, state: &State, item: &Item) -> Result<(Vec<(String, Wave)>, f64, f64)> {
        let vdd = self.corner.vdd;
        let Some(ff) = &self.logic.ff else { bail!("arc {} -> {} is sequential, but the cell stores nothing", arc.related, arc.output) };
        let (clock, rising) = crate::logic::literal(&ff.clocked_on);
        let (data, data_true) = crate::logic::literal(&ff.next_state);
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
                    _ => given(pin).ok_or_else(|| anyhow::anyhow!("state {} gives no data level", crate::logic::when_of(state)))?,
                };
                Wave::new(level(storing(!after))).to(data_at, PREAMBLE_RAMP, level(end))
            } else {
                let value = given(pin).ok_or_else(|| anyhow::anyhow!("state {} gives no level for {pin}", crate::logic::when_of(state)))?;
                Wave::new(level(value))
            };
            waves.push((pin.clone(), wave.end(stop)));
        }
        Ok((waves, edge_at, stop))
    }

    /// One nldm deck for an arc state over a list of transients.
    fn nldm_sweep(&self, arc: &Arc, state: &State, items: &[Item]) -> Result<Sweep> {
        let vdd = self.corner.vdd;
        // Each input edge starts from the DC state before it, as a static timing view assumes.
        // A second edge in the same transient would inherit charge on the stack's inner nodes.
        let t0 = 20e-12;
        let storage = arc.kind.is_storage();
        let mut lines = Vec::new();
        let mut expected = Vec::new();
        for (k, item) in items.iter().enumerate() {
            let ramp = self.header.ramp_time(item.transition);
            let mut stop = t0 + ramp + item.settle;
            let mut start_at = 0.0;
            // an output edge is no faster than a tenth of a slow input ramp
            let step = (item.slew.max(ramp / 10.0) / 25.0).clamp(0.5e-12, 50e-12);
            let input_edge = input_edge(arc, item.edge);
            let (start, end) = match input_edge {
                Edge::Rise => (0.0, vdd),
                Edge::Fall => (vdd, 0.0),
            };
            lines.push(format!("alter cload c={:e}", item.load));
            if storage {
                let (waves, edge_at, end_at) = self.storage_waves(arc, state, item)?;
                for (pin, wave) in waves {
                    let source = if pin == arc.related { "vin".to_string() } else { format!("vside_{}", pin.to_ascii_lowercase()) };
                    lines.push(format!("alter @{source}[pwl] = [ {} ]", wave.text()));
                }
                start_at = edge_at;
                stop = end_at;
            } else {
                lines.push(format!("alter @vin[pwl] = [ 0 {start} {t0:e} {start} {:e} {end} {stop:e} {end} ]", t0 + ramp));
            }
            lines.push(format!("tran {step:e} {stop:e} 0 {step:e}"));
            let levels = self.levels(input_edge, item.edge);
            let (measures, figures) = match arc.kind {
                ArcKind::Disable { .. } => disable_measure_lines(
                    &arc.related,
                    &arc.output,
                    input_edge,
                    item.edge,
                    levels.input,
                    DISABLE_SHARE * vdd,
                    t0 / 2.0,
                    k,
                ),
                _ if storage => {
                    let (mut measures, figures) = edge_measure_lines(&arc.related, &arc.output, input_edge, item.edge, &levels, k);
                    // the storing edge comes first in the same transient
                    for line in measures.iter_mut().filter(|line| line.starts_with("meas")) {
                        line.push_str(&format!(" td={start_at:e}"));
                    }
                    (measures, figures)
                }
                _ => edge_measure_lines(&arc.related, &arc.output, input_edge, item.edge, &levels, k),
            };
            lines.extend(measures);
            expected.extend(figures);
            lines.push(format!("meas tran mq{k} integ i(vvpwr) from={start_at:e} to={stop:e}"));
            lines.push(format!("meas tran mb{k} integ i(vvpb) from={start_at:e} to={stop:e}"));
            lines.push(format!("meas tran mv{k} find v({}) at={:e}", arc.output, stop - 1e-12));
            lines.push(format!("meas tran ml{k} find i(vvpwr) at={:e}", stop - 1e-12));
            for (name, vector) in [("charge", "mq"), ("bulk", "mb"), ("settled", "mv"), ("leak", "ml")] {
                let figure = format!("{name}_{k}");
                lines.push(format!("echo \"{figure} = $&{vector}{k}\""));
                expected.push(figure);
            }
        }
        let mut values = self.base_values();
        values.insert("arc", format!("{} {} {}", arc.related, arc.output, crate::logic::when_of(state)));
        values.insert("pin", arc.related.clone());
        values.insert("output", arc.output.clone());
        let side_sources = if storage {
            self.logic
                .inputs
                .iter()
                .filter(|pin| **pin != arc.related)
                .map(|pin| format!("Vside_{pin} {pin} 0 pwl(0 0 1 0)"))
                .collect::<Vec<_>>()
                .join("\n")
        } else {
            self.sides(state)
        };
        let mut sides = vec![side_sources, self.unused_outputs(&arc.output)];
        let holds = self.holds(arc, items)?;
        if !holds.is_empty() {
            sides.push(holds);
        }
        values.insert("sides", sides.join("\n"));
        values.insert("sweep", lines.join("\n"));
        let deck = bench::render(bench::template("nldm")?, &values)?;
        Ok(Sweep { deck, expected, count: items.len() })
    }

    fn read_items(&self, kind: ArcKind, figures: &Figures, items: &[Item]) -> Result<Vec<Measure>> {
        let vdd = self.corner.vdd;
        let mut out = Vec::new();
        for (k, item) in items.iter().enumerate() {
            let get = |name: &str| figures[&format!("{name}_{k}")];
            let target = match item.edge {
                Edge::Rise => vdd,
                Edge::Fall => 0.0,
            };
            let settled = get("settled");
            // a disable edge must have moved well past its threshold; any other edge must settle
            if let ArcKind::Disable { .. } = kind {
                let driven = get("driven");
                let rail = vdd - target;
                if (driven - rail).abs() > 2.0 * DISABLE_SHARE * vdd {
                    bail!("the driven level {driven} V before a disable edge is too far from its rail {rail} V");
                }
                let moved = (settled - driven) * if item.edge == Edge::Rise { 1.0 } else { -1.0 };
                if moved < 2.0 * DISABLE_SHARE * vdd {
                    bail!(
                        "the output moved {moved} V after a disable edge at transition {:e}, load {:e}, under twice its threshold",
                        item.transition,
                        item.load
                    );
                }
                // a disable edge has no transition of its own, and its energy is not written
                out.push(Measure { delay: get("delay"), slew: 0.0, energy: 0.0, repeated: false });
                continue;
            }
            if (settled - target).abs() > 0.02 * vdd {
                bail!(
                    "output did not settle on its {} edge at transition {:e}, load {:e}: {settled} V after {:e} s",
                    item.edge.name(),
                    item.transition,
                    item.load,
                    item.settle
                );
            }
            let times = edge_times(figures, k).with_context(|| {
                format!("{} edge at transition {:e}, load {:e}", item.edge.name(), item.transition, item.load)
            })?;
            let ramp = self.header.ramp_time(item.transition);
            let window = if kind.is_storage() { ramp + item.settle } else { 20e-12 + ramp + item.settle };
            let charge = -(get("charge") + get("bulk"));
            let leak = -get("leak") * window;
            let mut energy = (charge - leak) * vdd;
            if item.edge == Edge::Rise {
                energy -= item.load * vdd * vdd;
            }
            out.push(Measure {
                delay: times.delay,
                slew: times.slew / self.header.slew_derate,
                energy,
                repeated: times.repeated,
            });
        }
        Ok(out)
    }

    fn arc_states(&self) -> Vec<(usize, usize)> {
        let mut list = Vec::new();
        for (a, arc) in self.logic.arcs.iter().enumerate() {
            for s in 0..arc.states.len() {
                list.push((a, s));
            }
        }
        list
    }

    /// Runs the transients of each arc state, given by the state's index in `arc_states`.
    fn run_items(&self, label: &str, wanted: &[(usize, Vec<Item>)]) -> Result<Vec<Vec<Measure>>> {
        let list = self.arc_states();
        let mut jobs = Vec::new();
        let mut slices = Vec::new();
        for (position, (index, items)) in wanted.iter().enumerate() {
            let (a, s) = list[*index];
            let arc = &self.logic.arcs[a];
            for (part, slice) in items.chunks(TRANSIENTS_PER_DECK).enumerate() {
                let sweep = self.nldm_sweep(arc, &arc.states[s], slice)?;
                jobs.push(Job {
                    label: format!(
                        "{} {label}.{part} {} {}",
                        self.cell.name,
                        arc.related,
                        crate::logic::when_of(&arc.states[s])
                    ),
                    deck: sweep.deck,
                    expected: sweep.expected,
                    transients: sweep.count,
                });
                slices.push((position, slice));
            }
        }
        let figures = self.runner.run_all(&jobs)?;
        let mut out: Vec<Vec<Measure>> = vec![Vec::new(); wanted.len()];
        for ((figures, (position, slice)), job) in figures.iter().zip(slices).zip(&jobs) {
            let kind = self.logic.arcs[list[wanted[position].0].0].kind;
            out[position].extend(self.read_items(kind, figures, slice).with_context(|| job.label.clone())?);
        }
        Ok(out)
    }

    /// Runs both output edges of every state of the combinational arcs at each point (table
    /// transition, load, settle time, output slew for the time step).
    pub fn run_points(&self, label: &str, points: &[(f64, f64, f64, f64)]) -> Result<Vec<Vec<Point>>> {
        let items: Vec<Item> = points
            .iter()
            .flat_map(|&(transition, load, settle, slew)| {
                [Edge::Rise, Edge::Fall].map(|edge| Item { transition, load, edge, settle, slew })
            })
            .collect();
        let wanted: Vec<(usize, Vec<Item>)> = self
            .arc_states()
            .iter()
            .enumerate()
            .filter(|(_, (a, _))| matches!(self.logic.arcs[*a].kind, ArcKind::Combinational | ArcKind::Clock { .. }))
            .map(|(i, _)| (i, items.clone()))
            .collect();
        let measured = self.run_items(label, &wanted)?;
        Ok(measured
            .into_iter()
            .map(|state| {
                state
                    .chunks(2)
                    .map(|pair| Point {
                        delay_rise: pair[0].delay,
                        slew_rise: pair[0].slew,
                        energy_rise: pair[0].energy,
                        delay_fall: pair[1].delay,
                        slew_fall: pair[1].slew,
                        energy_fall: pair[1].energy,
                    })
                    .collect()
            })
            .collect())
    }

    /// Output transition against load is near linear; two loads give the load at which the
    /// weakest output edge reaches the largest transition of the grid.
    pub fn probe_max_load(&self) -> Result<Probe> {
        let light = 10e-15;
        let heavy = 60e-15;
        let settle = 15e-9;
        let points = [(100e-12, light, settle, 100e-12), (100e-12, heavy, settle, 100e-12)];
        let results = self.run_points("probe", &points)?;
        let mut lines = Vec::new();
        for points in &results {
            for (slew_light, slew_heavy) in [
                (points[0].slew_rise, points[1].slew_rise),
                (points[0].slew_fall, points[1].slew_fall),
            ] {
                let slope = (slew_heavy - slew_light) / (heavy - light);
                if slope <= 0.0 {
                    bail!("output transition does not grow with load in the probe");
                }
                lines.push((slew_light - slope * light, slope));
            }
        }
        let load_of = |&(intercept, slope): &(f64, f64)| (TRANSITION_MAX - intercept) / slope;
        let slowest = *lines.iter().min_by(|a, b| load_of(a).total_cmp(&load_of(b))).expect("a cell has arcs");
        let fastest = *lines.iter().max_by(|a, b| load_of(a).total_cmp(&load_of(b))).expect("a cell has arcs");
        let delay = results.iter().flatten().map(|p| p.delay_rise.max(p.delay_fall)).fold(0.0, f64::max);
        let probe = Probe { max_load: load_of(&slowest), slowest, fastest, delay };
        if probe.max_load <= LOAD_MIN * 4.0 {
            bail!("the probe's largest load {:e} F is too small for a grid", probe.max_load);
        }
        Ok(probe)
    }

    pub fn characterise(&self) -> Result<CellTiming> {
        let probe = self.probe_max_load()?;
        let max_load = probe.max_load;
        let initial = Grid {
            transitions: geometric(TRANSITION_MIN, TRANSITION_MAX, GRID_POINTS),
            loads: geometric(LOAD_MIN, max_load, GRID_POINTS),
        };
        // The settling time follows the slowest output edge; the time step follows the fastest,
        // because the input ramp's corners are breakpoints that ngspice resolves anyway.
        let derate = self.header.slew_derate;
        let line = |(intercept, slope): (f64, f64), load: f64| (intercept + slope * load).max(2e-12) * derate;
        // A disable edge ends on the pull resistor, which charges the load and the output's own
        // capacitance; one time constant with 50 fF for the output moves it well past its threshold.
        let item = |kind: ArcKind, edge: Edge, transition: f64, load: f64| Item {
            transition,
            load,
            edge,
            settle: 1.5 * self.header.ramp_time(transition)
                + 5.0 * line(probe.slowest, load).max(20e-12)
                + 100e-12
                + match kind {
                    ArcKind::Disable { .. } => DISABLE_PULL_OHMS * (load + 50e-15),
                    // a storage cell's delay is several of its output slews
                    kind if kind.is_storage() => 2.0 * probe.delay,
                    _ => 0.0,
                },
            slew: line(probe.fastest, load),
        };
        let list = self.arc_states();
        let mut offsets = Vec::new();
        let mut cursor = 0;
        for arc in &self.logic.arcs {
            offsets.push(cursor);
            cursor += arc.states.len();
        }
        let mut store: Store = vec![BTreeMap::new(); list.len()];

        // every arc and output edge starts as one group of all its states on the initial grid
        let mut groups: Vec<Working> = Vec::new();
        for (a, arc) in self.logic.arcs.iter().enumerate() {
            for edge in output_edges(arc.kind) {
                groups.push(Working { arc: a, edge, members: (0..arc.states.len()).collect(), grid: initial.clone() });
            }
        }

        let mut refinement = Vec::new();
        for round in 0..=ROUND_LIMIT {
            // grid points and probes of every group, for each of its states
            let mut wanted: BTreeMap<usize, BTreeSet<(Edge, u64, u64)>> = BTreeMap::new();
            for group in &groups {
                let mut points = group.grid.points();
                points.extend(probe_points(&group.grid).iter().map(|p| (p.transition, p.load)));
                for &member in &group.members {
                    let index = offsets[group.arc] + member;
                    for &(t, l) in &points {
                        if !store[index].contains_key(&key(group.edge, t, l)) {
                            wanted.entry(index).or_default().insert(key(group.edge, t, l));
                        }
                    }
                }
            }
            let wanted: Vec<(usize, Vec<Item>)> = wanted
                .into_iter()
                .map(|(index, keys)| {
                    let items = keys
                        .into_iter()
                        .map(|(edge, t, l)| item(self.logic.arcs[list[index].0].kind, edge, f64::from_bits(t), f64::from_bits(l)))
                        .collect();
                    (index, items)
                })
                .collect();
            let count: usize = wanted.iter().map(|(_, items)| items.len()).sum();
            if count > 0 {
                let measured = self.run_items(&format!("round{round}"), &wanted)?;
                for ((index, items), values) in wanted.iter().zip(measured) {
                    for (it, value) in items.iter().zip(values) {
                        store[*index].insert(key(it.edge, it.transition, it.load), value);
                    }
                }
            }

            // states that no longer agree at the new points leave their group, keeping its grid
            let before = groups.len();
            groups = groups.into_iter().flat_map(|group| self.split(group, &store, &offsets)).collect();

            // Each group's candidate points: where a state's own table misses its probe by more
            // than the refinement bound, or the group's table misses it by more than the arcs bound.
            let mut proposals: Vec<(Candidate, usize, bool)> = Vec::new();
            let mut worst: (f64, String) = (0.0, String::new());
            for (g, group) in groups.iter().enumerate() {
                let written = self.timing_group(group, &store, &offsets);
                let mut add_transitions = Vec::new();
                let mut add_loads = Vec::new();
                for &member in &group.members {
                    let index = offsets[group.arc] + member;
                    let own = member_tables(&store[index], group.edge, &group.grid);
                    for probe in probe_points(&group.grid) {
                        let simulated = store[index][&key(group.edge, probe.transition, probe.load)];
                        let at = |table: &Table| interpolate(&group.grid.transitions, &group.grid.loads, table, probe.transition, probe.load);
                        for figure in 0..2 {
                            let reference = [simulated.delay, simulated.slew][figure];
                            let value = at(&own[figure]);
                            let share = share_of(value, reference, ARCS_PCT, ARCS_ABS);
                            if share > worst.0 {
                                worst = (share, self.describe(group, member, figure, &probe, value, reference));
                            }
                            let group_share = share_of(at([&written.delay, &written.slew][figure]), reference, ARCS_PCT, ARCS_ABS);
                            let excess = share_of(value, reference, REFINE_PCT, REFINE_ABS);
                            let candidate = if group_share > 1.0 {
                                Candidate { value: 0.0, misses: true, score: group_share }
                            } else if excess > 1.0 {
                                Candidate { value: 0.0, misses: false, score: excess }
                            } else {
                                continue;
                            };
                            if probe.along != Along::Load {
                                add_transitions.push(Candidate { value: probe.transition, ..candidate });
                            }
                            if probe.along != Along::Transition {
                                add_loads.push(Candidate { value: probe.load, ..candidate });
                            }
                        }
                    }
                }
                if let Some(candidate) = worst_candidate(&add_transitions) {
                    proposals.push((candidate, g, true));
                }
                if let Some(candidate) = worst_candidate(&add_loads) {
                    proposals.push((candidate, g, false));
                }
            }
            refinement.push(format!(
                "round {round}: {count} transients, {} groups ({} split), worst midpoint at {:.2} of the arcs bound, {}",
                groups.len(),
                groups.len() - before,
                worst.0,
                worst.1
            ));
            if round == ROUND_LIMIT {
                break;
            }

            let written: Vec<TimingGroup> = groups.iter().map(|g| self.timing_group(g, &store, &offsets)).collect();
            let Allotment { accepted, full, refused } =
                allot(proposals, written, self.axis_limit, self.byte_budget, &|groups: &[TimingGroup]| (self.file_bytes)(&initial, groups));
            if full > 0 || refused > 0 {
                refinement.push(format!(
                    "round {round}: {full} points refused at {} an axis, {refused} by the file budget of {} bytes",
                    self.axis_limit, self.byte_budget
                ));
            }
            if accepted.is_empty() {
                break;
            }
            for &(g, along_transition, value) in &accepted {
                let axis = if along_transition { &mut groups[g].grid.transitions } else { &mut groups[g].grid.loads };
                axis.push(value);
                axis.sort_by(f64::total_cmp);
            }
            refinement.push(format!("round {round}: {} points added", accepted.len()));
        }

        // spread of the states of each arc and edge on the initial grid
        let mut spreads = Vec::new();
        for (a, arc) in self.logic.arcs.iter().enumerate() {
            for edge in output_edges(arc.kind) {
                let delays: Vec<Vec<f64>> = (0..arc.states.len())
                    .map(|s| initial.points().iter().map(|&(t, l)| store[offsets[a] + s][&key(edge, t, l)].delay).collect())
                    .collect();
                if let Some(line) = state_spread(&delays) {
                    spreads.push(format!("{}-{} {}: {line}", arc.related, arc.output, edge.name()));
                }
            }
        }

        // each group's table against every member's direct runs between grid points
        let mut written = Vec::new();
        let mut left_out = Vec::new();
        let mut worst_share: f64 = 0.0;
        for group in &groups {
            let table = self.timing_group(group, &store, &offsets);
            let mut worst: Option<(f64, String)> = None;
            for &member in &group.members {
                let index = offsets[group.arc] + member;
                for probe in probe_points(&group.grid) {
                    let simulated = store[index][&key(group.edge, probe.transition, probe.load)];
                    for (figure, (values, reference)) in
                        [(&table.delay, simulated.delay), (&table.slew, simulated.slew)].into_iter().enumerate()
                    {
                        let value = interpolate(&group.grid.transitions, &group.grid.loads, values, probe.transition, probe.load);
                        let share = share_of(value, reference, ARCS_PCT, ARCS_ABS);
                        worst_share = worst_share.max(share);
                        if share > 1.0 && worst.as_ref().is_none_or(|(w, _)| share > *w) {
                            let what = format!(
                                "{} {} at transition {:.4} ns, load {:.3} fF in state {}: table {:.2} ps, ngspice {:.2} ps, {:.2} of the bound of 5 % or 2 ps",
                                ["delay", "slew"][figure],
                                probe.along.name(),
                                probe.transition * 1e9,
                                probe.load * 1e15,
                                crate::logic::when_of(&self.logic.arcs[group.arc].states[member]),
                                value * 1e12,
                                reference * 1e12,
                                share
                            );
                            worst = Some((share, what));
                        }
                    }
                }
            }
            match worst {
                Some((share, what)) => left_out.push(LeftOut { group: table, share, what }),
                None => written.push(table),
            }
        }

        // internal energy of each arc and output edge, the largest over its states
        let mut energy = Vec::new();
        for (a, arc) in self.logic.arcs.iter().enumerate() {
            if let ArcKind::Disable { .. } = arc.kind {
                continue;
            }
            for edge in output_edges(arc.kind) {
                let values = initial
                    .transitions
                    .iter()
                    .map(|&t| {
                        initial
                            .loads
                            .iter()
                            .map(|&l| {
                                (0..arc.states.len())
                                    .map(|s| store[offsets[a] + s][&key(edge, t, l)].energy)
                                    .fold(f64::MIN, f64::max)
                            })
                            .collect()
                    })
                    .collect();
                energy.push(EnergyTable { related: arc.related.clone(), output: arc.output.clone(), edge, values });
            }
        }

        let mut repeated = 0;
        let mut repeated_at = BTreeSet::new();
        for (index, measures) in store.iter().enumerate() {
            let (a, s) = list[index];
            for ((edge, _, _), measure) in measures {
                if measure.repeated {
                    repeated += 1;
                    let arc = &self.logic.arcs[a];
                    repeated_at.insert(format!("{}-{} {} {}", arc.related, arc.output, edge.name(), crate::logic::when_of(&arc.states[s])));
                }
            }
        }

        let missing = missing_arcs(self.logic, &written);

        // a storage cell's checks, bracketed by its fastest clock-to-output delay
        let constraints = if self.logic.ff.is_some() {
            let clock_to_q = written
                .iter()
                .chain(left_out.iter().map(|l| &l.group))
                .filter(|g| matches!(g.kind, ArcKind::Clock { .. }))
                .map(|g| g.delay[0][0])
                .fold(0.0, f64::max);
            if clock_to_q <= 0.0 {
                bail!("no clock-to-output delay to size the constraint benches");
            }
            self.constraints(clock_to_q)?
        } else {
            Vec::new()
        };

        let clock_energy = if self.logic.ff.is_some() { self.clock_energy(&initial.transitions)? } else { Vec::new() };
        let capacitance = self.capacitance()?;
        let leakage = self.leakage()?;
        Ok(CellTiming {
            energy_grid: initial,
            max_capacitance: max_load,
            groups: written,
            energy,
            capacitance,
            leakage,
            refinement,
            worst_share,
            left_out,
            spreads,
            repeated,
            repeated_at: repeated_at.into_iter().collect(),
            missing,
            constraints,
            clock_energy,
            margins: Vec::new(),
            pin_curves: BTreeMap::new(),
            curves: Vec::new(),
            compact_tables: false,
        })
    }

    fn describe(&self, group: &Working, member: usize, figure: usize, probe: &Midpoint, value: f64, reference: f64) -> String {
        let arc = &self.logic.arcs[group.arc];
        format!(
            "{} {} {} {}, {} at transition {:.4} ns, load {:.3} fF: {:.2} against {:.2} ps",
            arc.related,
            crate::logic::when_of(&arc.states[member]),
            ["delay", "slew"][figure],
            group.edge.name(),
            probe.along.name(),
            probe.transition * 1e9,
            probe.load * 1e15,
            value * 1e12,
            reference * 1e12
        )
    }

    /// A group whose states disagree beyond the merge bound at a grid point or probe splits,
    /// and every part keeps the group's grid.
    fn split(&self, group: Working, store: &Store, offsets: &[usize]) -> Vec<Working> {
        if group.members.len() < 2 {
            return vec![group];
        }
        let mut points = group.grid.points();
        points.extend(probe_points(&group.grid).iter().map(|p| (p.transition, p.load)));
        let values: Vec<Vec<[f64; 2]>> = group
            .members
            .iter()
            .map(|&m| {
                points
                    .iter()
                    .map(|&(t, l)| {
                        let measure = store[offsets[group.arc] + m][&key(group.edge, t, l)];
                        [measure.delay, measure.slew]
                    })
                    .collect()
            })
            .collect();
        group_states(&values)
            .into_iter()
            .map(|part| Working { members: part.iter().map(|&i| group.members[i]).collect(), ..group.clone() })
            .collect()
    }

    /// A group's written form: the slowest member at each point of its grid.
    fn timing_group(&self, group: &Working, store: &Store, offsets: &[usize]) -> TimingGroup {
        let arc = &self.logic.arcs[group.arc];
        let members: Vec<[Table; 2]> =
            group.members.iter().map(|&m| member_tables(&store[offsets[group.arc] + m], group.edge, &group.grid)).collect();
        let [delay, slew] = slowest(&members);
        let mut states: Vec<State> = group.members.iter().map(|&m| arc.states[m].clone()).collect();
        states.sort();
        TimingGroup {
            related: arc.related.clone(),
            output: arc.output.clone(),
            sense: arc.sense,
            kind: arc.kind,
            edge: group.edge,
            states,
            grid: group.grid.clone(),
            delay,
            slew,
        }
    }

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
                .filter(|&bits| self.logic.truth[output][bits] == crate::logic::Level::Z)
                .map(|bits| crate::logic::vector(&self.logic.inputs, bits))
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
            let deck = bench::render(bench::template("capacitance")?, &values)?;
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

    /// Internal energy of a storage cell's clock edges while the output holds: a clock edge
    /// stores the data's level, and the timed rise and fall follow with the data unchanged. Each
    /// edge's supply charge less leakage over its window, the largest over both stored states.
    fn clock_energy(&self, transitions: &[f64]) -> Result<Vec<(f64, f64)>> {
        let vdd = self.corner.vdd;
        let ff = self.logic.ff.as_ref().expect("a storage cell");
        let (clock, rising) = crate::logic::literal(&ff.clocked_on);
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
                    let (data, data_true) = crate::logic::literal(&ff.next_state);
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
            let deck = bench::render(bench::template("nldm")?, &values)?;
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

    /// A storage cell's input pins are measured with the clear held asserted, so that no edge
    /// of the pin changes the stored state, and the clear itself starts asserted and is released
    /// with the clock still. Each pin takes every level of the other inputs.
    fn storage_capacitance_states(&self) -> Result<Vec<(String, Vec<State>)>> {
        let ff = self.logic.ff.as_ref().expect("a storage cell");
        let Some(clear) = &ff.clear else { bail!("a storage cell without a clear is not measured for capacitance yet") };
        let (clear_pin, active) = crate::logic::literal(clear);
        if active {
            bail!("a clear asserted high ({clear}) is not measured for capacitance yet");
        }
        let mut pins = Vec::new();
        for pin in &self.logic.inputs {
            let others: Vec<String> = self.logic.inputs.iter().filter(|other| *other != pin).cloned().collect();
            let states: Vec<State> = (0..1usize << others.len())
                .map(|bits| crate::logic::vector(&others, bits))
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
    fn storage_leakage(&self) -> Result<Vec<(State, f64)>> {
        use crate::logic::{Level, assign_levels, settle};
        let vdd = self.corner.vdd;
        let ff = self.logic.ff.as_ref().expect("a storage cell");
        let (clock, rising) = crate::logic::literal(&ff.clocked_on);
        let (data, data_true) = crate::logic::literal(&ff.next_state);
        let (output, inverted) = self.logic.stored_output()?;
        let inputs = &self.logic.inputs;
        let asynchronous: Vec<(String, bool)> =
            [&ff.clear, &ff.preset].iter().filter_map(|literal| literal.as_ref().map(|text| crate::logic::literal(text))).collect();
        let mut jobs = Vec::new();
        let mut vectors = Vec::new();
        for bits in 0..1usize << inputs.len() {
            let vector = crate::logic::vector(inputs, bits);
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
                    bail!("switch-level state of {} does not show the stored state at {output}", crate::logic::when_of(&vector));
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
                let deck = bench::render(bench::template("leakage")?, &values)?;
                let mut state = vector.clone();
                state.push((output.clone(), shown));
                jobs.push(Job {
                    label: format!("{} leakage {}", self.cell.name, crate::logic::when_of(&state)),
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
                bail!("the operating point of {} has {output} at {shown} V, not the stored state", crate::logic::when_of(&state));
            }
            if power <= 0.0 {
                bail!("leakage of {} is {power} W, not positive", crate::logic::when_of(&state));
            }
            out.push((state, power));
        }
        Ok(out)
    }

    /// Leakage power drawn from the supplies for every input vector.
    pub fn leakage(&self) -> Result<Vec<(State, f64)>> {
        if self.logic.ff.is_some() {
            return self.storage_leakage();
        }
        let vdd = self.corner.vdd;
        let inputs = &self.logic.inputs;
        let count = 1usize << inputs.len();
        let sources: Vec<String> = inputs.iter().map(|p| format!("Vin_{p} {p} 0 0")).collect();
        let mut lines = Vec::new();
        let mut expected = Vec::new();
        for bits in 0..count {
            let vector = crate::logic::vector(inputs, bits);
            for (pin, value) in &vector {
                lines.push(format!("alter vin_{} dc={}", pin.to_ascii_lowercase(), if *value { vdd } else { 0.0 }));
            }
            lines.push("op".into());
            lines.push(format!("let mp{bits} = -(vvpwr#branch + vvpb#branch) * {vdd}"));
            lines.push(format!("echo \"leakage_{bits} = $&mp{bits}\""));
            expected.push(format!("leakage_{bits}"));
        }
        let loads: Vec<String> = self.logic.outputs.iter().map(|o| format!("Cload_{o} {o} 0 {LOAD_MIN:e}")).collect();
        let mut values = self.base_values();
        values.insert("sources", sources.join("\n"));
        values.insert("loads", loads.join("\n"));
        values.insert("sweep", lines.join("\n"));
        let deck = bench::render(bench::template("leakage")?, &values)?;
        let job = Job { label: format!("{} leakage", self.cell.name), deck, expected, transients: 0 };
        let figures = self.runner.run_all(&[job])?;
        let mut out = Vec::new();
        for bits in 0..count {
            let power = figures[0][&format!("leakage_{bits}")];
            if power <= 0.0 {
                bail!("leakage of vector {bits} is {power} W, not positive");
            }
            out.push((crate::logic::vector(inputs, bits), power));
        }
        Ok(out)
    }
}

/// Points given to the groups in one refinement round, as (group, along transition, value),
/// and the counts refused at the axis limit and by the file budget.
#[derive(Debug, PartialEq)]
pub struct Allotment {
    pub accepted: Vec<(usize, bool, f64)>,
    pub full: usize,
    pub refused: usize,
}

/// Gives one round's proposals (candidate, group, along transition) their points, the worst
/// first, while each axis stays within its limit and the file within its budget. While any
/// written table misses a direct run, only those intervals are split, so that the budget goes
/// first to what would otherwise be left out. The file is sized with each new row and column
/// copied from its neighbour, as their values are not simulated yet.
pub fn allot(
    mut proposals: Vec<(Candidate, usize, bool)>,
    mut written: Vec<TimingGroup>,
    axis_limit: usize,
    byte_budget: usize,
    file_bytes: &dyn Fn(&[TimingGroup]) -> usize,
) -> Allotment {
    if proposals.iter().any(|p| p.0.misses) {
        proposals.retain(|p| p.0.misses);
    }
    proposals.sort_by(|a, b| rank(&b.0, &a.0).then(a.1.cmp(&b.1)).then(b.2.cmp(&a.2)));
    let mut allotment = Allotment { accepted: Vec::new(), full: 0, refused: 0 };
    for (candidate, g, along_transition) in proposals {
        let axis = if along_transition { &written[g].grid.transitions } else { &written[g].grid.loads };
        if axis.len() >= axis_limit {
            allotment.full += 1;
            continue;
        }
        let wider = if along_transition {
            extended(&written[g], Some(candidate.value), None)
        } else {
            extended(&written[g], None, Some(candidate.value))
        };
        let previous = std::mem::replace(&mut written[g], wider);
        if file_bytes(&written) < byte_budget {
            allotment.accepted.push((g, along_transition, candidate.value));
        } else {
            written[g] = previous;
            allotment.refused += 1;
        }
    }
    allotment
}

/// One state's delay and slew tables of an output edge on a grid.
fn member_tables(measures: &BTreeMap<Key, Measure>, edge: Edge, grid: &Grid) -> [Table; 2] {
    let at = |t: f64, l: f64| measures[&key(edge, t, l)];
    let delay = grid.transitions.iter().map(|&t| grid.loads.iter().map(|&l| at(t, l).delay).collect()).collect();
    let slew = grid.transitions.iter().map(|&t| grid.loads.iter().map(|&l| at(t, l).slew).collect()).collect();
    [delay, slew]
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corners_table() -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        // every corner differs, and the surface is not bilinear overall
        let xs = vec![1.0, 2.0, 4.0];
        let ys = vec![10.0, 20.0, 50.0];
        let table = vec![vec![1.0, 2.0, 5.0], vec![3.0, 7.0, 11.0], vec![4.0, 13.0, 17.0]];
        (xs, ys, table)
    }

    #[test]
    fn interpolation_on_and_off_the_grid() {
        let (xs, ys, table) = corners_table();
        for (i, &x) in xs.iter().enumerate() {
            for (j, &y) in ys.iter().enumerate() {
                assert_eq!(interpolate(&xs, &ys, &table, x, y), table[i][j]);
            }
        }
        // off the grid in both axes, first interval: 1.5, 15
        let value = interpolate(&xs, &ys, &table, 1.5, 15.0);
        let expected = 0.25 * (1.0 + 2.0 + 3.0 + 7.0);
        assert!((value - expected).abs() < 1e-12, "{value}");
        // last interval of both axes: x = 3 (half), y = 35 (half)
        let value = interpolate(&xs, &ys, &table, 3.0, 35.0);
        let expected = 0.25 * (7.0 + 11.0 + 13.0 + 17.0);
        assert!((value - expected).abs() < 1e-12, "{value}");
        // unequal fractions in the last interval: x = 3.5 (0.75), y = 26 (0.2)
        let low = 7.0 + (11.0 - 7.0) * 0.2;
        let high = 13.0 + (17.0 - 13.0) * 0.2;
        let value = interpolate(&xs, &ys, &table, 3.5, 26.0);
        assert!((value - (low + (high - low) * 0.75)).abs() < 1e-12, "{value}");
        // swapped fractions catch a transposed table
        let swapped = interpolate(&xs, &ys, &table, 2.0 + 2.0 * 0.2, 20.0 + 30.0 * 0.75);
        assert!((swapped - value).abs() > 0.1);
    }

    #[test]
    fn refinement_bound_just_past_its_limit() {
        assert!(within(102.5, 100.0, REFINE_PCT, REFINE_ABS));
        assert!(!within(102.51, 100.0, REFINE_PCT, REFINE_ABS));
        assert!(!within(97.49, 100.0, REFINE_PCT, REFINE_ABS));
        // small values fall back to 1 ps
        assert!(within(10.9e-12, 10e-12, REFINE_PCT, REFINE_ABS));
        assert!(!within(11.1e-12, 10e-12, REFINE_PCT, REFINE_ABS));
        assert!((share_of(105.0, 100.0, ARCS_PCT, ARCS_ABS) - 1.0).abs() < 1e-12);
        assert!((share_of(13e-12, 10e-12, ARCS_PCT, ARCS_ABS) - 1.5).abs() < 1e-9);
    }

    #[test]
    fn slowest_state_wins_in_either_order() {
        // the first state is slower at the first point, the second at the second
        let first = [vec![vec![200e-12, 100e-12]], vec![vec![20e-12, 10e-12]]];
        let second = [vec![vec![150e-12, 300e-12]], vec![vec![15e-12, 30e-12]]];
        for order in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
            let [delay, slew] = slowest(&order);
            assert_eq!(delay, vec![vec![200e-12, 300e-12]]);
            // the slew is the slowest state's, not the largest slew
            assert_eq!(slew, vec![vec![20e-12, 30e-12]]);
        }
    }

    fn values(delay: f64, slew: f64) -> Vec<[f64; 2]> {
        vec![[delay, slew], [delay * 2.0, slew * 2.0]]
    }

    #[test]
    fn states_group_only_within_the_merge_bound() {
        let states = vec![values(100e-12, 50e-12), values(102.4e-12, 50e-12), values(110e-12, 50e-12)];
        assert_eq!(group_states(&states), vec![vec![2], vec![1, 0]]);
        let reversed = vec![states[2].clone(), states[1].clone(), states[0].clone()];
        assert_eq!(group_states(&reversed), vec![vec![0], vec![1, 2]]);
        // just past the bound on the slew alone
        let apart = vec![values(100e-12, 100e-12), values(100e-12, 102.6e-12)];
        assert_eq!(group_states(&apart).len(), 2);
        let close = vec![values(100e-12, 100e-12), values(100e-12, 102.4e-12)];
        assert_eq!(group_states(&close).len(), 1);
        // a disagreement at one point alone splits the group
        let mut late = values(100e-12, 50e-12);
        late[1][0] *= 1.03;
        assert_eq!(group_states(&[values(100e-12, 50e-12), late]).len(), 2);
    }

    #[test]
    fn spread_of_states_in_either_order() {
        let fast = vec![100e-12, 300e-12];
        let slow = vec![140e-12, 150e-12];
        for delays in [vec![fast.clone(), slow.clone()], vec![slow.clone(), fast.clone()]] {
            let line = state_spread(&delays).unwrap();
            assert!(line.contains("150.00 ps (100.0 %"), "{line}");
        }
        assert!(state_spread(&[fast]).is_none());
    }

    #[test]
    fn extension_copies_the_neighbour_in_both_axes() {
        let group = TimingGroup {
            related: "A".into(),
            output: "Y".into(),
            sense: Sense::Negative,
            kind: ArcKind::Combinational,
            edge: Edge::Rise,
            states: vec![],
            grid: Grid { transitions: vec![1.0, 2.0], loads: vec![10.0, 20.0] },
            delay: vec![vec![1.0, 2.0], vec![3.0, 4.0]],
            slew: vec![vec![5.0, 6.0], vec![7.0, 8.0]],
        };
        let wider = extended(&group, Some(1.5), Some(30.0));
        assert_eq!(wider.grid.transitions, vec![1.0, 1.5, 2.0]);
        assert_eq!(wider.grid.loads, vec![10.0, 20.0, 30.0]);
        assert_eq!(wider.delay, vec![vec![1.0, 2.0, 2.0], vec![3.0, 4.0, 4.0], vec![3.0, 4.0, 4.0]]);
        assert_eq!(wider.slew, vec![vec![5.0, 6.0, 6.0], vec![7.0, 8.0, 8.0], vec![7.0, 8.0, 8.0]]);
        // the group keeps its own grid; no other group's changes
        assert_eq!(group.grid.transitions, vec![1.0, 2.0]);
    }

    fn candidate(value: f64, misses: bool, score: f64) -> Candidate {
        Candidate { value, misses, score }
    }

    #[test]
    fn refinement_takes_the_worst_interval_first() {
        let (a, b, c) = (candidate(1.0, false, 1.5), candidate(2.0, false, 3.0), candidate(1.0, false, 4.0));
        assert_eq!(worst_candidate(&[a, b, c]), Some(c));
        assert_eq!(worst_candidate(&[c, b, a]), Some(c));
        // a miss of the written table goes first, whatever the excess
        let miss = candidate(3.0, true, 1.01);
        assert_eq!(worst_candidate(&[c, miss]), Some(miss));
        assert_eq!(worst_candidate(&[miss, c]), Some(miss));
        let bigger = candidate(0.5, true, 1.4);
        assert_eq!(worst_candidate(&[miss, bigger]), Some(bigger));
        assert_eq!(worst_candidate(&[bigger, miss]), Some(bigger));
        // a tie goes to the smaller point in either order
        let (low, high) = (candidate(1.0, false, 3.0), candidate(2.0, false, 3.0));
        assert_eq!(worst_candidate(&[high, low]), Some(low));
        assert_eq!(worst_candidate(&[low, high]), Some(low));
        assert!(worst_candidate(&[]).is_none());
    }

    fn group(transitions: usize, loads: usize) -> TimingGroup {
        TimingGroup {
            related: "A".into(),
            output: "Y".into(),
            sense: Sense::Negative,
            kind: ArcKind::Combinational,
            edge: Edge::Rise,
            states: vec![],
            grid: Grid {
                transitions: (1..=transitions).map(|i| i as f64).collect(),
                loads: (1..=loads).map(|i| 10.0 * i as f64).collect(),
            },
            delay: vec![vec![1.0; loads]; transitions],
            slew: vec![vec![1.0; loads]; transitions],
        }
    }

    /// Bytes as seven a value, both tables of every group.
    fn table_bytes(groups: &[TimingGroup]) -> usize {
        groups.iter().map(|g| 2 * 7 * g.grid.transitions.len() * g.grid.loads.len()).sum()
    }

    #[test]
    fn misses_take_the_budget_first() {
        let groups = vec![group(3, 3), group(3, 3)];
        let start = table_bytes(&groups);
        // the excess of group 0 is larger, but group 1 misses the arcs bound
        let proposals = vec![
            (candidate(1.5, false, 9.0), 0, true),
            (candidate(2.5, true, 1.1), 1, true),
            (candidate(15.0, true, 1.2), 1, false),
        ];
        // room for one new row or column of three values: the larger miss wins, in either order
        let budget = start + 2 * 7 * 3 + 1;
        for order in [proposals.clone(), proposals.iter().rev().cloned().collect()] {
            let allotment = allot(order, groups.clone(), 12, budget, &table_bytes);
            assert_eq!(allotment, Allotment { accepted: vec![(1, false, 15.0)], full: 0, refused: 1 });
        }
        // no miss: refinement excess decides, and the budget just past the file refuses
        let plain = vec![(candidate(1.5, false, 2.0), 0, true), (candidate(2.5, false, 3.0), 1, true)];
        let allotment = allot(plain.clone(), groups.clone(), 12, budget, &table_bytes);
        assert_eq!(allotment.accepted, vec![(1, true, 2.5)]);
        let allotment = allot(plain.clone(), groups.clone(), 12, start + 2 * 7 * 3, &table_bytes);
        assert!(allotment.accepted.is_empty());
        assert_eq!(allotment.refused, 2);
        // a full axis takes no point
        let allotment = allot(plain, vec![group(3, 3), group(12, 3)], 12, usize::MAX, &table_bytes);
        assert_eq!(allotment, Allotment { accepted: vec![(0, true, 1.5)], full: 1, refused: 0 });
    }

    #[test]
    fn signoff_misses_leave_their_group_out() {
        let logic = CellLogic {
            inputs: vec!["A".into(), "TE".into()],
            outputs: vec!["Z".into()],
            functions: BTreeMap::new(),
            three_state: BTreeMap::new(),
            ff: None,
            sequential: vec![],
            truth: BTreeMap::new(),
            arcs: vec![Arc {
                related: "TE".into(),
                output: "Z".into(),
                sense: Sense::Positive,
                kind: ArcKind::Enable { rises: true },
                states: vec![vec![("A".into(), false)]],
            }],
        };
        let mut enable = group(3, 3);
        enable.related = "TE".into();
        enable.output = "Z".into();
        enable.kind = ArcKind::Enable { rises: true };
        enable.states = vec![vec![("A".into(), false)]];
        let timing = CellTiming {
            energy_grid: enable.grid.clone(),
            max_capacitance: 1e-13,
            groups: vec![enable.clone()],
            energy: vec![],
            capacitance: BTreeMap::new(),
            leakage: vec![],
            refinement: vec![],
            worst_share: 0.0,
            left_out: vec![],
            spreads: vec![],
            repeated: 0,
            repeated_at: vec![],
            missing: vec![],
            constraints: vec![],
            clock_energy: vec![],
            margins: vec![],
            pin_curves: BTreeMap::new(),
            curves: Vec::new(),
            compact_tables: false,
        };
        let unit = "hd/ss_n40C_1v44/nokit_8";
        let key = left_out_key(unit, &enable);
        assert_eq!(key, "fogline:left-out:hd/ss_n40C_1v44/nokit_8/TE-Z/three_state_enable/rise/!A");
        let miss = |key: &str| crate::cells::SignoffMiss { key: key.into(), reason: "off by 5.0 %".into() };

        let mut moved = timing.clone();
        leave_out_signoff_misses(unit, &logic, &mut moved, &[miss(&key)]).unwrap();
        assert!(moved.groups.is_empty());
        assert_eq!(moved.left_out[0].what, "off by 5.0 %");
        assert_eq!(moved.missing, vec!["TE-Z three_state_enable rise"]);
        // another unit's row leaves this one alone
        let mut kept = timing.clone();
        leave_out_signoff_misses(unit, &logic, &mut kept, &[miss(&key.replace("ss_n40C_1v44", "tt_025C_1v80"))]).unwrap();
        assert_eq!(kept.groups.len(), 1);
        // a row of this unit that names no group fails
        let mut stale = timing.clone();
        assert!(leave_out_signoff_misses(unit, &logic, &mut stale, &[miss(&key.replace("!A", "A"))]).is_err());
    }

    #[test]
    fn probes_split_every_interval() {
        let grid = Grid { transitions: vec![1.0, 2.0, 4.0], loads: vec![10.0, 20.0] };
        let probes = probe_points(&grid);
        let centres: Vec<(f64, f64)> =
            probes.iter().filter(|p| p.along == Along::Both).map(|p| (p.transition, p.load)).collect();
        assert_eq!(centres, vec![(1.5, 15.0), (3.0, 15.0)]);
        assert!(probes.iter().any(|p| p.along == Along::Transition && p.transition == 3.0 && p.load == 20.0));
        assert!(probes.iter().any(|p| p.along == Along::Load && p.transition == 4.0 && p.load == 15.0));
    }

    fn figures(delay: f64, slew: f64, lead: f64, repeat: f64) -> Figures {
        BTreeMap::from([
            ("delay_3".to_string(), delay),
            ("slew_3".to_string(), slew),
            ("lead_3".to_string(), lead),
            ("repeat_3".to_string(), repeat),
        ])
    }

    #[test]
    fn edge_times_in_order_or_refused() {
        let times = edge_times(&figures(40e-12, 30e-12, 15e-12, 0.0), 3).unwrap();
        assert_eq!(times, EdgeTimes { delay: 40e-12, slew: 30e-12, repeated: false });
        assert!(edge_times(&figures(40e-12, 30e-12, 15e-12, 1e-12), 3).unwrap().repeated);
        // the delay threshold after the last slew threshold, or a negative slew
        assert!(edge_times(&figures(40e-12, 30e-12, 31e-12, 0.0), 3).is_err());
        assert!(edge_times(&figures(40e-12, -30e-12, 0.0, 0.0), 3).is_err());
        assert!(edge_times(&figures(40e-12, 30e-12, -1e-12, 0.0), 3).is_err());
        let mut missing = figures(40e-12, 30e-12, 15e-12, 0.0);
        missing.remove("repeat_3");
        assert!(edge_times(&missing, 3).is_err());
        assert!(edge_times(&figures(40e-12, 30e-12, 15e-12, 0.0), 2).is_err());
    }

    #[test]
    fn input_edge_follows_the_sense() {
        assert_eq!(Edge::Rise.input(Sense::Positive), Edge::Rise);
        assert_eq!(Edge::Fall.input(Sense::Positive), Edge::Fall);
        assert_eq!(Edge::Rise.input(Sense::Negative), Edge::Fall);
        assert_eq!(Edge::Fall.input(Sense::Negative), Edge::Rise);
    }

    #[test]
    fn geometric_axis() {
        let axis = geometric(TRANSITION_MIN, TRANSITION_MAX, GRID_POINTS);
        let last = GRID_POINTS - 1;
        assert_eq!(axis.len(), GRID_POINTS);
        assert_eq!(axis[0], TRANSITION_MIN);
        assert!((axis[last] - TRANSITION_MAX).abs() < 1e-20);
        assert!((axis[1] / axis[0] - axis[last] / axis[last - 1]).abs() < 1e-9);
    }
}
