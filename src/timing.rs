use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;

use crate::bench;
use crate::kit::{Corner, Header};
use crate::logic::{Arc, CellLogic, Sense, State};
use crate::netlist::Subckt;
use crate::run::{Figures, Job, Runner};

pub const TRANSITION_MIN: f64 = 5e-12;
pub const TRANSITION_MAX: f64 = 1.5e-9;
pub const LOAD_MIN: f64 = 0.5e-15;
pub const GRID_POINTS: usize = 6;
pub const POINTS_PER_DECK: usize = 8;
/// Most points per axis; a cell's file budget may allow fewer.
pub const AXIS_LIMIT: usize = 12;
/// Half the bound of the arcs check: 2.5 % or 1 ps, whichever is larger.
pub const REFINE_PCT: f64 = 2.5;
pub const REFINE_ABS: f64 = 1e-12;
/// States are written in one timing group when their delays and slews agree within this.
/// The bound of the arcs check and of Fogline specification section 3.2.
pub const ARCS_PCT: f64 = 5.0;
pub const ARCS_ABS: f64 = 2e-12;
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

/// The grid and groups with one more transition and load, each new row and column a copy of
/// its neighbour, for sizing the file before the new points are simulated.
pub fn extended(grid: &Grid, groups: &[TimingGroup], transition: Option<f64>, load: Option<f64>) -> (Grid, Vec<TimingGroup>) {
    let mut grid = grid.clone();
    let mut groups = groups.to_vec();
    if let Some(t) = transition {
        let at = grid.transitions.partition_point(|&x| x < t);
        grid.transitions.insert(at, t);
        for group in &mut groups {
            let row = group.table[at.min(group.table.len() - 1)].clone();
            group.table.insert(at, row);
        }
    }
    if let Some(l) = load {
        let at = grid.loads.partition_point(|&x| x < l);
        grid.loads.insert(at, l);
        for group in &mut groups {
            for row in &mut group.table {
                let value = row[at.min(row.len() - 1)];
                row.insert(at, value);
            }
        }
    }
    (grid, groups)
}

/// Refinement probes of a grid: (transition, load, kind, transition midpoint, load midpoint).
fn probe_points(grid: &Grid) -> Vec<(f64, f64, Along, f64, f64)> {
    let (nt, nl) = (grid.transitions.len(), grid.loads.len());
    let mid_t = |i: usize| (grid.transitions[i] + grid.transitions[i + 1]) / 2.0;
    let mid_l = |j: usize| (grid.loads[j] + grid.loads[j + 1]) / 2.0;
    let mut probes = Vec::new();
    for i in 0..nt - 1 {
        for j in [i.min(nl - 1), nl - 1] {
            probes.push((mid_t(i), grid.loads[j], Along::Transition, mid_t(i), 0.0));
        }
        for j in 0..nl - 1 {
            probes.push((mid_t(i), mid_l(j), Along::Both, mid_t(i), mid_l(j)));
        }
    }
    for j in 0..nl - 1 {
        for i in [j.min(nt - 1), nt - 1] {
            probes.push((grid.transitions[i], mid_l(j), Along::Load, 0.0, mid_l(j)));
        }
    }
    probes.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.total_cmp(&b.1)));
    probes.dedup_by(|a, b| a.0 == b.0 && a.1 == b.1);
    probes
}

/// A timing group left out of the library because its table misses a direct run between grid
/// points by more than the arcs bound.
#[derive(Debug, Clone)]
pub struct LeftOut {
    pub group: TimingGroup,
    pub share: f64,
    pub what: String,
}

/// Candidate axis points, each once with its largest excess over the bound, worst first.
pub fn worst_first(mut candidates: Vec<(f64, f64)>) -> Vec<f64> {
    candidates.sort_by(|a, b| a.0.total_cmp(&b.0).then(b.1.total_cmp(&a.1)));
    candidates.dedup_by(|later, earlier| later.0 == earlier.0);
    candidates.sort_by(|a, b| b.1.total_cmp(&a.1).then(a.0.total_cmp(&b.0)));
    candidates.into_iter().map(|(value, _)| value).collect()
}

pub fn within(value: f64, reference: f64, pct: f64, absolute: f64) -> bool {
    (value - reference).abs() <= (reference.abs() * pct / 100.0).max(absolute)
}

/// Measured figures of one arc state at one grid point. Rise and fall are output edges.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Point {
    pub delay_rise: f64,
    pub delay_fall: f64,
    pub slew_rise: f64,
    pub slew_fall: f64,
    pub energy_rise: f64,
    pub energy_fall: f64,
}

impl Point {
    pub fn timing(&self) -> [f64; 4] {
        [self.delay_rise, self.delay_fall, self.slew_rise, self.slew_fall]
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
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
}

#[derive(Debug, Clone)]
pub struct Grid {
    pub transitions: Vec<f64>,
    pub loads: Vec<f64>,
}

pub type Table = Vec<Vec<Point>>;

#[derive(Debug, Clone)]
pub struct TimingGroup {
    pub related: String,
    pub output: String,
    pub sense: Sense,
    pub edge: Edge,
    pub states: Vec<State>,
    pub table: Table,
}

#[derive(Debug, Clone)]
pub struct CellTiming {
    pub grid: Grid,
    pub max_capacitance: f64,
    pub groups: Vec<TimingGroup>,
    pub capacitance: BTreeMap<String, (f64, f64)>,
    pub leakage: Vec<(State, f64)>,
    pub refinement: Vec<String>,
    /// Largest midpoint interpolation error as a share of the arcs bound (5 % or 2 ps)
    pub worst_share: f64,
    pub left_out: Vec<LeftOut>,
    /// How far the sensitising states of each arc and edge lie apart
    pub spreads: Vec<String>,
}

/// Pointwise slowest state: at each grid point and output edge, the delay and slew of the state
/// whose delay is largest there.
pub fn slowest(tables: &[&Table]) -> Table {
    let rows = tables[0].len();
    let columns = tables[0][0].len();
    let mut out = vec![vec![Point::default(); columns]; rows];
    for i in 0..rows {
        for j in 0..columns {
            let rise = tables
                .iter()
                .map(|t| t[i][j])
                .max_by(|a, b| a.delay_rise.total_cmp(&b.delay_rise))
                .unwrap();
            let fall = tables
                .iter()
                .map(|t| t[i][j])
                .max_by(|a, b| a.delay_fall.total_cmp(&b.delay_fall))
                .unwrap();
            out[i][j] = Point {
                delay_rise: rise.delay_rise,
                slew_rise: rise.slew_rise,
                energy_rise: tables.iter().map(|t| t[i][j].energy_rise).fold(f64::MIN, f64::max),
                delay_fall: fall.delay_fall,
                slew_fall: fall.slew_fall,
                energy_fall: tables.iter().map(|t| t[i][j].energy_fall).fold(f64::MIN, f64::max),
            };
        }
    }
    out
}

/// Largest difference of delay between any two states of an arc on one edge, at the grid point
/// where it is largest, or None for a single state.
pub fn state_spread(tables: &[Table], edge: Edge) -> Option<String> {
    let mut worst: Option<(f64, f64, f64)> = None;
    for a in 0..tables.len() {
        for b in 0..tables.len() {
            for (x, y) in tables[a].iter().flatten().zip(tables[b].iter().flatten()) {
                let (slow, fast) = (edge.of(x)[0], edge.of(y)[0]);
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

/// Greedy grouping of states for one output edge: the slowest state left seeds a group, and
/// every state whose delays and slews of that edge agree with it within the merge bound joins.
pub fn group_states(tables: &[Table], edge: Edge) -> Vec<Vec<usize>> {
    let worst = |t: &Table| t.iter().flatten().map(|p| edge.of(p)[0]).fold(f64::MIN, f64::max);
    let mut order: Vec<usize> = (0..tables.len()).collect();
    order.sort_by(|&a, &b| worst(&tables[b]).total_cmp(&worst(&tables[a])).then(a.cmp(&b)));
    let mut groups: Vec<Vec<usize>> = Vec::new();
    let mut left = order;
    while let Some(seed) = left.first().copied() {
        let agree = |other: usize| {
            tables[seed].iter().flatten().zip(tables[other].iter().flatten()).all(|(a, b)| {
                edge.of(a).iter().zip(edge.of(b)).all(|(x, y)| within(y, *x, MERGE_PCT, MERGE_ABS))
            })
        };
        let (joined, rest): (Vec<usize>, Vec<usize>) = left.iter().partition(|&&s| s == seed || agree(s));
        groups.push(joined);
        left = rest;
    }
    groups
}

/// Lines of measured output transition against load, as intercept and slope in table units.
#[derive(Debug, Clone, Copy)]
pub struct Probe {
    pub max_load: f64,
    pub slowest: (f64, f64),
    pub fastest: (f64, f64),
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
    /// Bytes of the cell's file written with these groups on this grid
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
    fn base_values(&self) -> BTreeMap<&'static str, String> {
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

    /// One nldm deck for an arc state over a list of points (table transition, load, settle time).
    fn nldm_sweep(&self, arc: &Arc, state: &State, points: &[(f64, f64, f64, f64)]) -> Result<Sweep> {
        let vdd = self.corner.vdd;
        let t = &self.header.thresholds;
        let (first, second) = match arc.sense {
            Sense::Positive => ("rise", "fall"),
            Sense::Negative => ("fall", "rise"),
        };
        let out_mid = |edge: &str| if edge == "rise" { t.output_rise } else { t.output_fall } * vdd;
        let slew_levels = |edge: &str| {
            if edge == "rise" {
                (t.slew_lower_rise * vdd, t.slew_upper_rise * vdd)
            } else {
                (t.slew_upper_fall * vdd, t.slew_lower_fall * vdd)
            }
        };
        // Each input edge starts from the DC state before it, as a static timing view assumes.
        // A second edge in the same transient would inherit charge on the stack's inner nodes.
        let t0 = 20e-12;
        let mut lines = Vec::new();
        let mut expected = Vec::new();
        for (k, &(transition, load, settle, slew)) in points.iter().enumerate() {
            let ramp = self.header.ramp_time(transition);
            let stop = t0 + ramp + settle;
            // an output edge is no faster than a tenth of a slow input ramp
            let step = (slew.max(ramp / 10.0) / 25.0).clamp(0.5e-12, 50e-12);
            lines.push(format!("alter cload c={load:e}"));
            for (input_edge, output_edge) in [("rise", first), ("fall", second)] {
                let (start, end) = if input_edge == "rise" { (0.0, vdd) } else { (vdd, 0.0) };
                let input_mid = if input_edge == "rise" { t.input_rise } else { t.input_fall } * vdd;
                let (from, to) = slew_levels(output_edge);
                let tag = format!("{input_edge}{k}");
                lines.push(format!(
                    "alter @vin[pwl] = [ 0 {start} {t0:e} {start} {:e} {end} {stop:e} {end} ]",
                    t0 + ramp
                ));
                lines.push(format!("tran {step:e} {stop:e} 0 {step:e}"));
                lines.push(format!(
                    "meas tran md{tag} trig v({}) val={input_mid} {input_edge}=1 targ v({}) val={} {output_edge}=1",
                    arc.related,
                    arc.output,
                    out_mid(output_edge)
                ));
                lines.push(format!(
                    "meas tran ms{tag} trig v({out}) val={from} {output_edge}=1 targ v({out}) val={to} {output_edge}=1",
                    out = arc.output
                ));
                lines.push(format!("meas tran mq{tag} integ i(vvpwr) from=0 to={stop:e}"));
                lines.push(format!("meas tran mb{tag} integ i(vvpb) from=0 to={stop:e}"));
                lines.push(format!("meas tran mv{tag} find v({}) at={:e}", arc.output, stop - 1e-12));
                lines.push(format!("meas tran ml{tag} find i(vvpwr) at={:e}", stop - 1e-12));
                for (name, vector) in [("delay", "md"), ("slew", "ms"), ("charge", "mq"), ("bulk", "mb"), ("settled", "mv"), ("leak", "ml")] {
                    let figure = format!("{name}_{output_edge}_{k}");
                    lines.push(format!("echo \"{figure} = $&{vector}{tag}\""));
                    expected.push(figure);
                }
            }
        }
        let mut values = self.base_values();
        values.insert("arc", format!("{} {} {}", arc.related, arc.output, crate::logic::when_of(state)));
        values.insert("pin", arc.related.clone());
        values.insert("output", arc.output.clone());
        values.insert("sides", [self.sides(state), self.unused_outputs(&arc.output)].join("\n"));
        values.insert("sweep", lines.join("\n"));
        let deck = bench::render(bench::template("nldm")?, &values)?;
        Ok(Sweep { deck, expected, count: 2 * points.len() })
    }

    fn read_points(&self, figures: &Figures, points: &[(f64, f64, f64, f64)]) -> Result<Vec<Point>> {
        let vdd = self.corner.vdd;
        let derate = self.header.slew_derate;
        let mut out = Vec::new();
        for (k, &(transition, load, settle, _)) in points.iter().enumerate() {
            let get = |name: &str, edge: &str| figures[&format!("{name}_{edge}_{k}")];
            for edge in ["rise", "fall"] {
                let target = if edge == "rise" { vdd } else { 0.0 };
                let settled = get("settled", edge);
                if (settled - target).abs() > 0.02 * vdd {
                    bail!(
                        "output did not settle on its {edge} edge at transition {transition:e}, load {load:e}: {settled} V after {settle:e} s"
                    );
                }
            }
            let ramp = self.header.ramp_time(transition);
            let energy = |edge: &str, window: f64| {
                let charge = -(get("charge", edge) + get("bulk", edge));
                let leak = -get("leak", edge) * window;
                let mut energy = (charge - leak) * vdd;
                if edge == "rise" {
                    energy -= load * vdd * vdd;
                }
                energy
            };
            // both transients run from zero to the same stop time
            let window = 20e-12 + ramp + settle;
            let (rise_window, fall_window) = (window, window);
            out.push(Point {
                delay_rise: get("delay", "rise"),
                delay_fall: get("delay", "fall"),
                slew_rise: get("slew", "rise") / derate,
                slew_fall: get("slew", "fall") / derate,
                energy_rise: energy("rise", rise_window),
                energy_fall: energy("fall", fall_window),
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

    /// Runs every arc state over the points, in decks of a fixed number of points so that the
    /// decks, and so the cache, do not depend on the number of workers.
    pub fn run_points(&self, label: &str, points: &[(f64, f64, f64, f64)]) -> Result<Vec<Vec<Point>>> {
        let list = self.arc_states();
        let size = POINTS_PER_DECK;
        let mut jobs = Vec::new();
        let mut slices = Vec::new();
        for (index, &(a, s)) in list.iter().enumerate() {
            let arc = &self.logic.arcs[a];
            for (part, slice) in points.chunks(size).enumerate() {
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
                slices.push((index, slice));
            }
        }
        let figures = self.runner.run_all(&jobs)?;
        let mut out: Vec<Vec<Point>> = vec![Vec::new(); list.len()];
        for ((figures, (index, slice)), job) in figures.iter().zip(slices).zip(&jobs) {
            out[index].extend(self.read_points(figures, slice).with_context(|| job.label.clone())?);
        }
        Ok(out)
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
        let probe = Probe { max_load: load_of(&slowest), slowest, fastest };
        if probe.max_load <= LOAD_MIN * 4.0 {
            bail!("the probe's largest load {:e} F is too small for a grid", probe.max_load);
        }
        Ok(probe)
    }

    pub fn characterise(&self) -> Result<CellTiming> {
        let probe = self.probe_max_load()?;
        let max_load = probe.max_load;
        let mut grid = Grid {
            transitions: geometric(TRANSITION_MIN, TRANSITION_MAX, GRID_POINTS),
            loads: geometric(LOAD_MIN, max_load, GRID_POINTS),
        };
        // The settling time follows the slowest output edge; the time step follows the fastest,
        // because the input ramp's corners are breakpoints that ngspice resolves anyway.
        let derate = self.header.slew_derate;
        let line = |(intercept, slope): (f64, f64), load: f64| (intercept + slope * load).max(2e-12) * derate;
        let slew_at = |load: f64| line(probe.fastest, load);
        let settle_for = |transition: f64, load: f64| {
            1.5 * self.header.ramp_time(transition) + 5.0 * line(probe.slowest, load).max(20e-12) + 100e-12
        };
        let list = self.arc_states();
        let mut tables: Vec<BTreeMap<(u64, u64), Point>> = vec![BTreeMap::new(); list.len()];
        let key = |t: f64, l: f64| (t.to_bits(), l.to_bits());

        let mut refinement = Vec::new();
        let mut worst_share: f64 = 0.0;
        let mut probed: Vec<BTreeMap<(u64, u64), Point>> = vec![BTreeMap::new(); list.len()];
        for round in 0..=self.axis_limit {
            // every grid point not yet simulated
            let mut points = Vec::new();
            for &t in &grid.transitions {
                for &l in &grid.loads {
                    if !tables[0].contains_key(&key(t, l)) {
                        points.push((t, l, settle_for(t, l), slew_at(l)));
                    }
                }
            }
            if !points.is_empty() {
                let results = self.run_points(&format!("grid{round}"), &points)?;
                for (index, values) in results.into_iter().enumerate() {
                    for (p, value) in points.iter().zip(values) {
                        tables[index].insert(key(p.0, p.1), value);
                    }
                }
            }

            // Midpoints of each axis along the diagonal and the last row and column, and the
            // centre of every cell, where both axes are interpolated at once. Probes of cells
            // that an added point did not split are kept from earlier rounds.
            let probes = probe_points(&grid);
            let points: Vec<(f64, f64, f64, f64)> = probes
                .iter()
                .filter(|probe| !probed[0].contains_key(&key(probe.0, probe.1)))
                .map(|probe| (probe.0, probe.1, settle_for(probe.0, probe.1), slew_at(probe.1)))
                .collect();
            if !points.is_empty() {
                let results = self.run_points(&format!("midpoints{round}"), &points)?;
                for (index, values) in results.into_iter().enumerate() {
                    for (p, value) in points.iter().zip(values) {
                        probed[index].insert(key(p.0, p.1), value);
                    }
                }
            }

            let mut add_transitions = Vec::new();
            let mut add_loads = Vec::new();
            worst_share = 0.0;
            let mut worst_at = String::new();
            for (index, &(a, s)) in list.iter().enumerate() {
                let table = self.table_of(&tables[index], &grid);
                let columns: Vec<Vec<Vec<f64>>> = (0..4).map(|f| project(&table, |p| p.timing()[f])).collect();
                for probe in &probes {
                    let simulated = probed[index][&key(probe.0, probe.1)];
                    for (figure, reference) in simulated.timing().into_iter().enumerate() {
                        let value = interpolate(&grid.transitions, &grid.loads, &columns[figure], probe.0, probe.1);
                        let error = (value - reference).abs();
                        let share = error / (reference.abs() * ARCS_PCT / 100.0).max(ARCS_ABS);
                        if share > worst_share {
                            worst_share = share;
                            worst_at = format!(
                                "{} {} {}, {} at transition {:.4} ns, load {:.3} fF: {:.2} against {:.2} ps",
                                self.logic.arcs[a].related,
                                crate::logic::when_of(&self.logic.arcs[a].states[s]),
                                ["delay rise", "delay fall", "slew rise", "slew fall"][figure],
                                probe.2.name(),
                                probe.0 * 1e9,
                                probe.1 * 1e15,
                                value * 1e12,
                                reference * 1e12
                            );
                        }
                        if !within(value, reference, REFINE_PCT, REFINE_ABS) {
                            let excess = error / (reference.abs() * REFINE_PCT / 100.0).max(REFINE_ABS);
                            if probe.2 != Along::Load {
                                add_transitions.push((probe.3, excess));
                            }
                            if probe.2 != Along::Transition {
                                add_loads.push((probe.4, excess));
                            }
                        }
                    }
                }
            }
            refinement.push(format!("round {round}: worst midpoint at {worst_share:.2} of the arcs bound, {worst_at}"));

            // One point per axis and round, where the excess is largest, while the file keeps
            // within its budget. The file is sized with the new row and column copied from
            // their neighbours, as their values are not simulated yet.
            let room_t = grid.transitions.len() < self.axis_limit;
            let room_l = grid.loads.len() < self.axis_limit;
            let mut next_t = worst_first(add_transitions).into_iter().next().filter(|_| room_t);
            let mut next_l = worst_first(add_loads).into_iter().next().filter(|_| room_l);
            if next_t.is_some() || next_l.is_some() {
                let groups: Vec<TimingGroup> = self.groups_at(&tables, &grid).into_iter().map(|(g, _, _)| g).collect();
                let projected = |t: Option<f64>, l: Option<f64>| {
                    let (grid, groups) = extended(&grid, &groups, t, l);
                    (self.file_bytes)(&grid, &groups)
                };
                if projected(next_t, next_l) >= self.byte_budget {
                    // keep the transition point if it fits alone, else the load point
                    if next_t.is_some() && next_l.is_some() && projected(next_t, None) < self.byte_budget {
                        next_l = None;
                    } else if next_t.is_some() && next_l.is_some() && projected(None, next_l) < self.byte_budget {
                        next_t = None;
                    } else {
                        next_t = None;
                        next_l = None;
                    }
                    refinement.push(format!(
                        "round {round}: the file budget of {} bytes stops refinement at {}x{}",
                        self.byte_budget,
                        grid.transitions.len() + next_t.is_some() as usize,
                        grid.loads.len() + next_l.is_some() as usize
                    ));
                }
            }
            // the last round only checks, so every grid point is simulated
            if (next_t.is_none() && next_l.is_none()) || round == self.axis_limit {
                break;
            }
            if let Some(t) = next_t {
                refinement.push(format!("round {round}: transition {:.4} ns added", t * 1e9));
                grid.transitions.push(t);
                grid.transitions.sort_by(f64::total_cmp);
            }
            if let Some(l) = next_l {
                refinement.push(format!("round {round}: load {:.4} fF added", l * 1e15));
                grid.loads.push(l);
                grid.loads.sort_by(f64::total_cmp);
            }
        }

        // group states and take the slowest per point, and check each group between grid points
        let probes = probe_points(&grid);
        let mut spreads = Vec::new();
        let mut cursor = 0;
        for arc in &self.logic.arcs {
            let state_tables: Vec<Table> =
                (0..arc.states.len()).map(|s| self.table_of(&tables[cursor + s], &grid)).collect();
            for edge in [Edge::Rise, Edge::Fall] {
                if let Some(line) = state_spread(&state_tables, edge) {
                    spreads.push(format!("{}-{} {}: {line}", arc.related, arc.output, edge.name()));
                }
            }
            cursor += arc.states.len();
        }
        let arc_of = |first: usize| list[first].0;
        let mut groups = Vec::new();
        let mut left_out = Vec::new();
        for (group, cursor, members) in self.groups_at(&tables, &grid) {
            let edge = group.edge;
            // the group's table against every member's direct runs between grid points
            let columns = [project(&group.table, |p| edge.of(p)[0]), project(&group.table, |p| edge.of(p)[1])];
            let mut worst: Option<(f64, String)> = None;
            for &member in &members {
                for probe in &probes {
                    let simulated = edge.of(&probed[cursor + member][&key(probe.0, probe.1)]);
                    for (figure, reference) in simulated.into_iter().enumerate() {
                        let value = interpolate(&grid.transitions, &grid.loads, &columns[figure], probe.0, probe.1);
                        let share = (value - reference).abs() / (reference.abs() * ARCS_PCT / 100.0).max(ARCS_ABS);
                        if share > 1.0 && worst.as_ref().is_none_or(|(w, _)| share > *w) {
                            let what = format!(
                                "{} {} at transition {:.4} ns, load {:.3} fF in state {}: table {:.2} ps, ngspice {:.2} ps, {:.2} of the bound of 5 % or 2 ps",
                                ["delay", "slew"][figure],
                                probe.2.name(),
                                probe.0 * 1e9,
                                probe.1 * 1e15,
                                crate::logic::when_of(&self.logic.arcs[arc_of(cursor)].states[member]),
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
                Some((share, what)) => left_out.push(LeftOut { group, share, what }),
                None => groups.push(group),
            }
        }

        let capacitance = self.capacitance()?;
        let leakage = self.leakage()?;
        Ok(CellTiming {
            max_capacitance: max_load,
            grid,
            groups,
            capacitance,
            leakage,
            refinement,
            worst_share,
            left_out,
            spreads,
        })
    }

    /// Timing groups of the current tables, before the check between grid points, each with the
    /// index of its arc's first state and its members among that arc's states.
    fn groups_at(&self, tables: &[BTreeMap<(u64, u64), Point>], grid: &Grid) -> Vec<(TimingGroup, usize, Vec<usize>)> {
        let mut groups = Vec::new();
        let mut cursor = 0;
        for arc in &self.logic.arcs {
            let state_tables: Vec<Table> =
                (0..arc.states.len()).map(|s| self.table_of(&tables[cursor + s], grid)).collect();
            for edge in [Edge::Rise, Edge::Fall] {
                for members in group_states(&state_tables, edge) {
                    let chosen: Vec<&Table> = members.iter().map(|&m| &state_tables[m]).collect();
                    let mut states: Vec<State> = members.iter().map(|&m| arc.states[m].clone()).collect();
                    states.sort();
                    let group = TimingGroup {
                        related: arc.related.clone(),
                        output: arc.output.clone(),
                        sense: arc.sense,
                        edge,
                        states,
                        table: slowest(&chosen),
                    };
                    groups.push((group, cursor, members));
                }
            }
            cursor += arc.states.len();
        }
        groups
    }

    fn table_of(&self, points: &BTreeMap<(u64, u64), Point>, grid: &Grid) -> Table {
        grid.transitions
            .iter()
            .map(|t| grid.loads.iter().map(|l| points[&(t.to_bits(), l.to_bits())]).collect())
            .collect()
    }

    /// Pin capacitance as charge over swing from the input source, the largest over the pin's
    /// sensitising states, with the output at the lightest grid load.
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
        for pin in &self.logic.inputs {
            let states: Vec<(&Arc, &State)> = self
                .logic
                .arcs
                .iter()
                .filter(|a| &a.related == pin)
                .flat_map(|a| a.states.iter().map(move |s| (a, s)))
                .collect();
            if states.is_empty() {
                bail!("input {pin} has no sensitising state");
            }
            let mut lines = Vec::new();
            let mut expected = Vec::new();
            let mut sources = Vec::new();
            for (k, (_, state)) in states.iter().enumerate() {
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
            let loads: Vec<String> = self.logic.outputs.iter().map(|o| format!("Cload_{o} {o} 0 {LOAD_MIN:e}")).collect();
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
        for ((pin, figures), count) in self.logic.inputs.iter().zip(&figures).zip(counts) {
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

    /// Leakage power drawn from the supplies for every input vector.
    pub fn leakage(&self) -> Result<Vec<(State, f64)>> {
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

pub fn project(table: &Table, field: impl Fn(&Point) -> f64) -> Vec<Vec<f64>> {
    table.iter().map(|row| row.iter().map(&field).collect()).collect()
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
    }

    fn flat(delay_rise: f64, delay_fall: f64) -> Table {
        vec![vec![Point {
            delay_rise,
            delay_fall,
            slew_rise: delay_rise,
            slew_fall: delay_fall,
            energy_rise: 1.0,
            energy_fall: 1.0,
        }]]
    }

    #[test]
    fn slowest_state_wins_in_either_order() {
        let fast = flat(100e-12, 300e-12);
        let slow = flat(200e-12, 150e-12);
        for order in [vec![&fast, &slow], vec![&slow, &fast]] {
            let merged = slowest(&order);
            assert_eq!(merged[0][0].delay_rise, 200e-12);
            assert_eq!(merged[0][0].slew_rise, 200e-12);
            assert_eq!(merged[0][0].delay_fall, 300e-12);
            assert_eq!(merged[0][0].slew_fall, 300e-12);
        }
    }

    #[test]
    fn states_group_only_within_the_merge_bound() {
        let tables = vec![flat(100e-12, 100e-12), flat(102.4e-12, 100e-12), flat(110e-12, 100e-12)];
        assert_eq!(group_states(&tables, Edge::Rise), vec![vec![2], vec![1, 0]]);
        assert_eq!(group_states(&tables, Edge::Fall), vec![vec![0, 1, 2]]);
        let reversed = vec![tables[2].clone(), tables[1].clone(), tables[0].clone()];
        assert_eq!(group_states(&reversed, Edge::Rise), vec![vec![0], vec![1, 2]]);
        let apart = vec![flat(100e-12, 100e-12), flat(103e-12, 100e-12)];
        assert_eq!(group_states(&apart, Edge::Rise).len(), 2);
        assert_eq!(group_states(&apart, Edge::Fall).len(), 1);
    }

    #[test]
    fn spread_of_states_in_either_order() {
        let fast = flat(100e-12, 300e-12);
        let slow = flat(140e-12, 150e-12);
        for tables in [vec![fast.clone(), slow.clone()], vec![slow.clone(), fast.clone()]] {
            let rise = state_spread(&tables, Edge::Rise).unwrap();
            assert!(rise.contains("40.00 ps (40.0 %"), "{rise}");
            let fall = state_spread(&tables, Edge::Fall).unwrap();
            assert!(fall.contains("150.00 ps (100.0 %"), "{fall}");
        }
        assert!(state_spread(&[fast], Edge::Rise).is_none());
    }

    #[test]
    fn extension_copies_the_neighbour_in_both_axes() {
        let grid = Grid { transitions: vec![1.0, 2.0], loads: vec![10.0, 20.0] };
        let base = flat(1.0, 1.0)[0][0];
        let table = vec![
            vec![base, Point { delay_rise: 2.0, ..base }],
            vec![Point { delay_rise: 3.0, ..base }, Point { delay_rise: 4.0, ..base }],
        ];
        let group = TimingGroup {
            related: "A".into(),
            output: "Y".into(),
            sense: Sense::Negative,
            edge: Edge::Rise,
            states: vec![],
            table,
        };
        let (wider, groups) = extended(&grid, &[group], Some(1.5), Some(30.0));
        assert_eq!(wider.transitions, vec![1.0, 1.5, 2.0]);
        assert_eq!(wider.loads, vec![10.0, 20.0, 30.0]);
        let rise: Vec<Vec<f64>> = project(&groups[0].table, |p| p.delay_rise);
        assert_eq!(rise, vec![vec![1.0, 2.0, 2.0], vec![3.0, 4.0, 4.0], vec![3.0, 4.0, 4.0]]);
    }

    #[test]
    fn refinement_takes_the_worst_interval_first() {
        assert_eq!(worst_first(vec![(1.0, 1.5), (2.0, 3.0), (1.0, 4.0)]), vec![1.0, 2.0]);
        assert_eq!(worst_first(vec![(2.0, 3.0), (1.0, 4.0), (1.0, 1.5)]), vec![1.0, 2.0]);
        assert_eq!(worst_first(vec![(2.0, 3.0), (1.0, 2.0)]), vec![2.0, 1.0]);
        assert!(worst_first(vec![]).is_empty());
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
