//! Timing group grids: refinement, state grouping and the file budget's share-out

use anyhow::{Result, bail};
use std::collections::{BTreeMap, BTreeSet};

use crate::cells::SignoffMiss;
use crate::liberty::table::{ARCS_ABS, ARCS_PCT};
use crate::liberty::{CellTiming, Grid, LeftOut, Table, TimingGroup, interpolate, within};
use crate::logic::{Arc, ArcKind, CellLogic, Edge, State, output_edges, when_of, when_of_all};
use super::measure::Measure;

/// Most points per axis of a timing group; the cell's file budget may allow fewer.
pub const AXIS_LIMIT: usize = 12;
/// What refinement may spend: points an axis, and the cell file's bytes.
pub struct Budget<'a> {
    pub axis_limit: usize,
    /// Points an axis at most for the groups that still miss at `axis_limit`
    pub extended_limit: usize,
    /// Bytes of the cell's file written with these timing groups, energy on the given grid
    pub file_bytes: &'a dyn Fn(&Grid, &[TimingGroup]) -> usize,
    /// Bytes the timing may take
    pub byte_budget: usize,
}

/// Refinement rounds at most. Every group gains at most one point per axis and round.
pub const ROUND_LIMIT: usize = 2 * AXIS_LIMIT;
/// Points an axis at most, and rounds, for a group whose table still misses the arcs bound
/// when refinement up to AXIS_LIMIT has ended
pub const EXTENDED_LIMIT: usize = 20;
pub const EXTENDED_ROUNDS: usize = 2 * EXTENDED_LIMIT;
/// Half the bound of the arcs check: 2.5 % or 1 ps, whichever is larger.
pub const REFINE_PCT: f64 = 2.5;
pub const REFINE_ABS: f64 = 1e-12;
/// States are written in one timing group when their delays and slews agree within this.
pub const MERGE_PCT: f64 = 2.5;
pub const MERGE_ABS: f64 = 1e-12;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub(crate) enum Along {
    Transition,
    Load,
    Both,
}

impl Along {
    pub(crate) fn name(self) -> &'static str {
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
pub(crate) struct Midpoint {
    pub(crate) transition: f64,
    pub(crate) load: f64,
    pub(crate) along: Along,
}

/// Midpoints of each axis along the diagonal and the last row and column, and the centre of
/// every grid cell.
pub(crate) fn probe_points(grid: &Grid) -> Vec<Midpoint> {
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
        when_of_all(&group.states).replace(' ', "")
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
    misses: &[SignoffMiss],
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

pub(crate) fn share_of(value: f64, reference: f64, pct: f64, absolute: f64) -> f64 {
    (value - reference).abs() / (reference.abs() * pct / 100.0).max(absolute)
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

pub(crate) type Key = (Edge, u64, u64);

pub(crate) fn key(edge: Edge, transition: f64, load: f64) -> Key {
    (edge, transition.to_bits(), load.to_bits())
}

/// Measures of one arc state, by output edge, transition and load.
pub(crate) type Store = Vec<BTreeMap<Key, Measure>>;

/// A timing group while it is refined: an arc, an output edge, the members among the arc's
/// states and the group's own grid.
#[derive(Debug, Clone)]
pub(crate) struct DraftGroup {
    pub(crate) arc: usize,
    pub(crate) edge: Edge,
    pub(crate) members: Vec<usize>,
    pub(crate) grid: Grid,
    /// still missing the arcs bound when refinement up to the axis limit ended
    pub(crate) extended: bool,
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
pub(crate) fn member_tables(measures: &BTreeMap<Key, Measure>, edge: Edge, grid: &Grid) -> [Table; 2] {
    let at = |t: f64, l: f64| measures[&key(edge, t, l)];
    let delay = grid.transitions.iter().map(|&t| grid.loads.iter().map(|&l| at(t, l).delay).collect()).collect();
    let slew = grid.transitions.iter().map(|&t| grid.loads.iter().map(|&l| at(t, l).slew).collect()).collect();
    [delay, slew]
}

fn describe(arcs: &[Arc], group: &DraftGroup, member: usize, figure: usize, probe: &Midpoint, value: f64, reference: f64) -> String {
    let arc = &arcs[group.arc];
    format!(
        "{} {} {} {}, {} at transition {:.4} ns, load {:.3} fF: {:.2} against {:.2} ps",
        arc.related,
        when_of(&arc.states[member]),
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
fn split(group: DraftGroup, store: &Store, offsets: &[usize]) -> Vec<DraftGroup> {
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
        .map(|part| DraftGroup { members: part.iter().map(|&i| group.members[i]).collect(), ..group.clone() })
        .collect()
}

/// A group's written form: the slowest member at each point of its grid.
pub(crate) fn timing_group(arcs: &[Arc], group: &DraftGroup, store: &Store, offsets: &[usize]) -> TimingGroup {
    let arc = &arcs[group.arc];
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

/// A group's written table against every member's direct runs between its grid points: the
/// worst share of the arcs bound, and where it is over the bound, what misses.
pub(crate) fn judge(arcs: &[Arc], group: &DraftGroup, table: &TimingGroup, store: &Store, offsets: &[usize]) -> (f64, Option<String>) {
    let mut worst_share: f64 = 0.0;
    let mut worst: Option<(f64, String)> = None;
    for &member in &group.members {
        let index = offsets[group.arc] + member;
        for probe in probe_points(&group.grid) {
            let simulated = store[index][&key(group.edge, probe.transition, probe.load)];
            for (figure, (values, reference)) in [(&table.delay, simulated.delay), (&table.slew, simulated.slew)].into_iter().enumerate() {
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
                        when_of(&arcs[group.arc].states[member]),
                        value * 1e12,
                        reference * 1e12,
                        share
                    );
                    worst = Some((share, what));
                }
            }
        }
    }
    (worst_share, worst.map(|(_, what)| what))
}

/// Transients wanted in a round, by arc state (its index over all arcs' states), each as an
/// output edge, transition and load.
pub(crate) type Wanted = Vec<(usize, Vec<(Edge, f64, f64)>)>;

/// Refinement's outcome: the groups on their own grids, every measure taken, the first arc
/// state's index of each arc in the store, and a line a round for the record.
pub(crate) struct Refined {
    pub(crate) groups: Vec<DraftGroup>,
    pub(crate) store: Store,
    pub(crate) offsets: Vec<usize>,
    pub(crate) log: Vec<String>,
}

/// Refines the timing groups of every arc and output edge from the initial grid.
///
/// Each round measures every group's grid points and probes, splits the groups whose states
/// disagree, and gives each group at most one transition and one load where it misses most.
/// That ends when no point is given or after ROUND_LIMIT rounds. The groups whose tables still
/// miss the arcs bound then go on alone up to the extended limit an axis: the others are final
/// by then, so their tables do not move.
pub(crate) fn refine(
    arcs: &[Arc],
    initial: &Grid,
    budget: &Budget,
    measure: &mut dyn FnMut(&str, &Wanted) -> Result<Vec<Vec<Measure>>>,
) -> Result<Refined> {
    let mut offsets = Vec::new();
    let mut cursor = 0;
    for arc in arcs {
        offsets.push(cursor);
        cursor += arc.states.len();
    }
    let mut store: Store = vec![BTreeMap::new(); cursor];

    // every arc and output edge starts as one group of all its states on the initial grid
    let mut groups: Vec<DraftGroup> = Vec::new();
    for (a, arc) in arcs.iter().enumerate() {
        for edge in output_edges(arc.kind) {
            groups.push(DraftGroup { arc: a, edge, members: (0..arc.states.len()).collect(), grid: initial.clone(), extended: false });
        }
    }

    let mut log = Vec::new();
    let mut extending = false;
    let mut rounds = 0;
    for round in 0.. {
        let (label, name) =
            if extending { (format!("extended{rounds}"), format!("extended round {rounds}")) } else { (format!("round{round}"), format!("round {round}")) };

        // grid points and probes of every group, for each of its states
        let mut wanted: BTreeMap<usize, BTreeSet<Key>> = BTreeMap::new();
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
        let wanted: Wanted = wanted
            .into_iter()
            .map(|(index, keys)| (index, keys.into_iter().map(|(edge, t, l)| (edge, f64::from_bits(t), f64::from_bits(l))).collect()))
            .collect();
        let count: usize = wanted.iter().map(|(_, items)| items.len()).sum();
        if count > 0 {
            let measured = measure(&label, &wanted)?;
            if measured.len() != wanted.len() {
                bail!("{} arc states measured for {} asked", measured.len(), wanted.len());
            }
            for ((index, items), values) in wanted.iter().zip(measured) {
                if values.len() != items.len() {
                    bail!("{} transients measured for {} asked", values.len(), items.len());
                }
                for (&(edge, t, l), value) in items.iter().zip(values) {
                    store[*index].insert(key(edge, t, l), value);
                }
            }
        }

        // states that no longer agree at the new points leave their group, keeping its grid
        let before = groups.len();
        groups = groups.into_iter().flat_map(|group| split(group, &store, &offsets)).collect();

        // Each group's candidate points: where a state's own table misses its probe by more
        // than the refinement bound, or the group's table misses it by more than the arcs bound.
        let mut proposals: Vec<(Candidate, usize, bool)> = Vec::new();
        let mut worst: (f64, String) = (0.0, String::new());
        for (g, group) in groups.iter().enumerate() {
            if extending && !group.extended {
                continue;
            }
            let written = timing_group(arcs, group, &store, &offsets);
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
                            worst = (share, describe(arcs, group, member, figure, &probe, value, reference));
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
        log.push(format!(
            "{name}: {count} transients, {} groups ({} split), worst midpoint at {:.2} of the arcs bound, {}",
            groups.len(),
            groups.len() - before,
            worst.0,
            worst.1
        ));

        let limit = if extending { budget.extended_limit } else { budget.axis_limit };
        let ended = if extending { rounds == EXTENDED_ROUNDS } else { round == ROUND_LIMIT };
        let accepted = if ended {
            Vec::new()
        } else {
            let written: Vec<TimingGroup> = groups.iter().map(|g| timing_group(arcs, g, &store, &offsets)).collect();
            let Allotment { accepted, full, refused } =
                allot(proposals.clone(), written, limit, budget.byte_budget, &|groups: &[TimingGroup]| (budget.file_bytes)(initial, groups));
            if full > 0 || refused > 0 {
                log.push(format!(
                    "{name}: {full} points refused at {limit} an axis, {refused} by the file budget of {} bytes",
                    budget.byte_budget
                ));
            }
            accepted
        };

        if accepted.is_empty() {
            if extending {
                break;
            }
            // the groups that still miss go on alone
            let missing: BTreeSet<usize> = proposals.iter().filter(|p| p.0.misses).map(|p| p.1).collect();
            if missing.is_empty() || budget.extended_limit <= budget.axis_limit {
                break;
            }
            for &g in &missing {
                groups[g].extended = true;
            }
            log.push(format!("{name}: {} groups still miss the arcs bound and go on up to {} points an axis", missing.len(), budget.extended_limit));
            extending = true;
            continue;
        }
        for &(g, along_transition, value) in &accepted {
            let axis = if along_transition { &mut groups[g].grid.transitions } else { &mut groups[g].grid.loads };
            axis.push(value);
            axis.sort_by(f64::total_cmp);
        }
        log.push(format!("{name}: {} points added", accepted.len()));
        if extending {
            rounds += 1;
        }
    }
    Ok(Refined { groups, store, offsets, log })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::logic::Sense;
    use crate::run::geometric;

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
        };
        let unit = "hd/ss_n40C_1v44/nokit_8";
        let key = left_out_key(unit, &enable);
        assert_eq!(key, "fogline:left-out:hd/ss_n40C_1v44/nokit_8/TE-Z/three_state_enable/rise/!A");
        let miss = |key: &str| SignoffMiss { key: key.into(), reason: "off by 5.0 %".into() };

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

    /// A delay shaped like hd einvp_8's enable with Z falling: at a 1.5 ns edge it runs from
    /// -344 ps at 0.5 fF through zero at 60 fF to +566 ps at 575 fF, its slope falling from 11
    /// to 0.5 ps/fF. The edge's time moves the zero crossing along the load axis.
    fn drawn_delay(transition: f64, load: f64) -> f64 {
        100e-12 + 291.5e-12 * (1.0 + load / 26e-15).ln() - 0.3 * transition
    }

    fn drawn_arcs() -> Vec<Arc> {
        vec![Arc {
            related: "TE".into(),
            output: "Z".into(),
            sense: Sense::Positive,
            kind: ArcKind::Enable { rises: false },
            states: vec![vec![("A".into(), true)]],
        }]
    }

    /// Refines the drawn arc with these limits, and gives its grid, whether its table misses
    /// the arcs bound, and the transients run.
    fn refine_drawn(axis_limit: usize, extended_limit: usize, byte_budget: usize) -> (Grid, Option<String>, usize) {
        let arcs = drawn_arcs();
        let initial = Grid { transitions: geometric(5e-12, 1.5e-9, 6), loads: geometric(0.5e-15, 575e-15, 6) };
        let bytes = |_: &Grid, groups: &[TimingGroup]| table_bytes(groups);
        let budget = Budget { axis_limit, extended_limit, file_bytes: &bytes, byte_budget };
        let mut count = 0;
        let mut measure = |_: &str, wanted: &Wanted| -> Result<Vec<Vec<Measure>>> {
            Ok(wanted
                .iter()
                .map(|(_, items)| {
                    count += items.len();
                    items
                        .iter()
                        .map(|&(_, t, l)| Measure { delay: drawn_delay(t, l), slew: 20e-12 + 0.5 * t + l * 1e3, energy: 0.0, repeated: false })
                        .collect()
                })
                .collect())
        };
        let refined = refine(&arcs, &initial, &budget, &mut measure).unwrap();
        assert_eq!(refined.groups.len(), 1);
        let group = &refined.groups[0];
        let table = timing_group(&arcs, group, &refined.store, &refined.offsets);
        let (_, miss) = judge(&arcs, group, &table, &refined.store, &refined.offsets);
        (group.grid.clone(), miss, count)
    }

    #[test]
    fn a_group_that_misses_at_the_axis_limit_goes_on_to_the_extended_limit() {
        // at 12 points an axis the table still misses
        let (at_twelve, miss, _) = refine_drawn(AXIS_LIMIT, AXIS_LIMIT, usize::MAX);
        assert_eq!((at_twelve.transitions.len(), at_twelve.loads.len()), (12, 12));
        assert!(miss.unwrap().contains("1.46 of the bound"));

        // it needs 15, so a limit of 14 is just past it
        let (grid, miss, _) = refine_drawn(AXIS_LIMIT, 14, usize::MAX);
        assert_eq!(grid.loads.len(), 14);
        assert!(miss.is_some());
        let (grid, miss, _) = refine_drawn(AXIS_LIMIT, 15, usize::MAX);
        assert_eq!(grid.loads.len(), 15);
        assert!(miss.is_none(), "{miss:?}");

        // allowed 20 it goes on towards half the bound, as every group does below 12
        let (grid, miss, _) = refine_drawn(AXIS_LIMIT, EXTENDED_LIMIT, usize::MAX);
        assert!(miss.is_none());
        assert!(grid.loads.len() <= EXTENDED_LIMIT && grid.transitions.len() <= EXTENDED_LIMIT);

        // the file budget stops it too
        let start = 2 * 7 * at_twelve.transitions.len() * at_twelve.loads.len();
        let (grid, miss, _) = refine_drawn(AXIS_LIMIT, EXTENDED_LIMIT, start + 1);
        assert_eq!(grid, at_twelve);
        assert!(miss.is_some());
    }

    #[test]
    fn a_group_that_passes_at_the_axis_limit_is_untouched() {
        // the drawn group passes with 16 points an axis, and a higher extended limit moves nothing
        let (first, miss, count) = refine_drawn(16, 16, usize::MAX);
        assert!(miss.is_none());
        assert_eq!(refine_drawn(16, 24, usize::MAX), (first, None, count));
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
}
