//! NLDM benches: delay, transition and energy over input transition and load

use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};

use crate::liberty::cell::{DISABLE_PULL_OHMS, DISABLE_SHARE};
use crate::liberty::{CellTiming, EnergyTable, Grid, LeftOut};
use crate::logic::{Arc, ArcKind, Edge, State, input_edge, output_edges, when_of};
use crate::run::{Bench, Figures, GRID_POINTS, Job, LOAD_MIN, TRANSITION_MAX, TRANSITION_MIN, deck, geometric};
use super::grid::*;
use super::measure::{Measure, Point, disable_measure_lines, edge_measure_lines, edge_times};

/// Transients in one deck, a fixed count, so that the decks and the cache do not depend on the
/// number of workers.
pub const TRANSIENTS_PER_DECK: usize = 16;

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
pub struct Transient {
    pub transition: f64,
    pub load: f64,
    pub edge: Edge,
    pub settle: f64,
    pub slew: f64,
}

pub(crate) struct Sweep {
    pub(crate) deck: String,
    pub(crate) expected: Vec<String>,
    pub(crate) count: usize,
}

impl Bench<'_> {
    /// One nldm deck for an arc state over a list of transients.
    fn nldm_sweep(&self, arc: &Arc, state: &State, items: &[Transient]) -> Result<Sweep> {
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
        values.insert("arc", format!("{} {} {}", arc.related, arc.output, when_of(state)));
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
        let deck = deck::render(deck::template("nldm")?, &values)?;
        Ok(Sweep { deck, expected, count: items.len() })
    }

    fn read_transients(&self, kind: ArcKind, figures: &Figures, items: &[Transient]) -> Result<Vec<Measure>> {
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

    pub(crate) fn arc_states(&self) -> Vec<(usize, usize)> {
        let mut list = Vec::new();
        for (a, arc) in self.logic.arcs.iter().enumerate() {
            for s in 0..arc.states.len() {
                list.push((a, s));
            }
        }
        list
    }

    /// Runs the transients of each arc state, given by the state's index in `arc_states`.
    fn run_transients(&self, label: &str, wanted: &[(usize, Vec<Transient>)]) -> Result<Vec<Vec<Measure>>> {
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
                        when_of(&arc.states[s])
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
            out[position].extend(self.read_transients(kind, figures, slice).with_context(|| job.label.clone())?);
        }
        Ok(out)
    }

    /// Runs both output edges of every state of the combinational arcs at each point (table
    /// transition, load, settle time, output slew for the time step).
    pub fn run_points(&self, label: &str, points: &[(f64, f64, f64, f64)]) -> Result<Vec<Vec<Point>>> {
        let items: Vec<Transient> = points
            .iter()
            .flat_map(|&(transition, load, settle, slew)| {
                [Edge::Rise, Edge::Fall].map(|edge| Transient { transition, load, edge, settle, slew })
            })
            .collect();
        let wanted: Vec<(usize, Vec<Transient>)> = self
            .arc_states()
            .iter()
            .enumerate()
            .filter(|(_, (a, _))| matches!(self.logic.arcs[*a].kind, ArcKind::Combinational | ArcKind::Clock { .. }))
            .map(|(i, _)| (i, items.clone()))
            .collect();
        let measured = self.run_transients(label, &wanted)?;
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

    pub fn timing(&self, budget: &Budget) -> Result<CellTiming> {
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
        let item = |kind: ArcKind, edge: Edge, transition: f64, load: f64| Transient {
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
        let mut measure = |label: &str, wanted: &Wanted| -> Result<Vec<Vec<Measure>>> {
            let items: Vec<(usize, Vec<Transient>)> = wanted
                .iter()
                .map(|(index, keys)| {
                    let kind = self.logic.arcs[list[*index].0].kind;
                    (*index, keys.iter().map(|&(edge, t, l)| item(kind, edge, t, l)).collect())
                })
                .collect();
            self.run_transients(label, &items)
        };
        let Refined { groups, store, offsets, log: refinement } = refine(&self.logic.arcs, &initial, budget, &mut measure)?;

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
            let table = timing_group(&self.logic.arcs, group, &store, &offsets);
            let (share, miss) = judge(&self.logic.arcs, group, &table, &store, &offsets);
            worst_share = worst_share.max(share);
            match miss {
                Some(what) => left_out.push(LeftOut { group: table, share, what }),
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
                    repeated_at.insert(format!("{}-{} {} {}", arc.related, arc.output, edge.name(), when_of(&arc.states[s])));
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
        })
    }
}
