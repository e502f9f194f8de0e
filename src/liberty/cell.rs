//! The characterised cell as the writer takes it: grids, tables, groups and constraints

use anyhow::{Result, bail};
use std::collections::BTreeMap;

use crate::logic::{ArcKind, Check, CellLogic, Edge, SequentialArc, Sense, State};
use crate::noise::{Fit, Kind, PinMargin};
use crate::run::{TRANSITION_MAX, TRANSITION_MIN, geometric};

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

/// The internal energy of one related pin, output and edge: the pointwise largest over every
/// arc of that pin and output, because a non-unate pin has two arcs, one for each sense, and the
/// larger state of an edge may lie in either. None where no arc has that edge.
pub fn pin_energy(energy: &[EnergyTable], related: &str, output: &str, edge: Edge) -> Result<Option<Table>> {
    let mut largest: Option<Table> = None;
    for table in energy.iter().filter(|e| e.related == related && e.output == output && e.edge == edge) {
        match &mut largest {
            None => largest = Some(table.values.clone()),
            Some(known) => {
                if known.len() != table.values.len() || known.iter().zip(&table.values).any(|(a, b)| a.len() != b.len()) {
                    bail!("the {} energy tables of {related} to {output} have different shapes", edge.name());
                }
                for (row, other) in known.iter_mut().zip(&table.values) {
                    for (value, candidate) in row.iter_mut().zip(other) {
                        *value = value.max(*candidate);
                    }
                }
            }
        }
    }
    Ok(largest)
}

/// A timing group left out of the library because its table misses a direct run between grid
/// points by more than the arcs bound.
#[derive(Debug, Clone)]
pub struct LeftOut {
    pub group: TimingGroup,
    pub share: f64,
    pub what: String,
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
    pub constraints: Vec<crate::liberty::Constraint>,
    /// A storage cell's clock energy with the output still, rise and fall by transition of the
    /// energy grid
    pub clock_energy: Vec<(f64, f64)>,
    /// Each input pin's DC margin, the least over its states
    pub margins: Vec<PinMargin>,
    /// Each input pin's immunity curve per kind, under all its arc curves
    pub pin_curves: BTreeMap<(String, Kind), Fit>,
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

/// Points of each constraint axis, geometric over the delay tables' transition range
pub const POINTS: usize = 3;

/// The cell is good when the output reaches its value no more than this share later than with
/// the data (or the pulse) far from the clock edge
pub const PUSH_OUT: f64 = 0.1;

/// One constraint timing group's table: setup, hold, recovery and removal over the related and
/// the constrained pin's transitions, a pulse width over the pin's own transition alone.
#[derive(Debug, Clone, PartialEq)]
pub struct Constraint {
    pub check: Check,
    pub pin: String,
    pub related: String,
    pub clock_rises: bool,
    /// the constrained pin's edge, or a pulse's leading edge
    pub rises: bool,
    pub related_transitions: Vec<f64>,
    /// empty for a pulse width
    pub pin_transitions: Vec<f64>,
    /// by related transition, then pin transition (one value a row for a pulse width)
    pub values: Vec<Vec<f64>>,
}

impl Constraint {
    /// The middle grid point: related and pin transition, and the value there
    pub fn middle(&self) -> (f64, f64, f64) {
        let (i, j) = ((self.related_transitions.len() - 1) / 2, (self.pin_transitions.len().max(1) - 1) / 2);
        let pin = self.pin_transitions.get(j).copied().unwrap_or(f64::NAN);
        (self.related_transitions[i], pin, self.values[i][j])
    }

    pub fn timing_type(&self) -> String {
        SequentialArc { check: self.check, pin: self.pin.clone(), related: self.related.clone(), clock_rises: self.clock_rises, cases: vec![] }
            .timing_type()
    }
}

/// The constraint transitions: the delay tables' range in POINTS geometric steps
pub fn transitions() -> Vec<f64> {
    geometric(TRANSITION_MIN, TRANSITION_MAX, POINTS)
}

/// Tables of every check of a storage cell holding placeholder values of the widest form, for
/// the size of its file before characterisation.
pub fn placeholders(logic: &CellLogic) -> Vec<Constraint> {
    let grid = transitions();
    let mut out = Vec::new();
    for arc in &logic.sequential {
        if matches!(arc.check, Check::Edge | Check::Clear | Check::Preset) {
            continue;
        }
        let pulse = arc.check == Check::MinPulseWidth;
        for (rises, _) in &arc.cases {
            out.push(Constraint {
                check: arc.check,
                pin: arc.pin.clone(),
                related: arc.related.clone(),
                clock_rises: arc.clock_rises,
                rises: *rises,
                related_transitions: grid.clone(),
                pin_transitions: if pulse { vec![] } else { grid.clone() },
                values: vec![vec![-0.01234e-9; if pulse { 1 } else { POINTS }]; POINTS],
            });
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn energy(related: &str, edge: Edge, values: Table) -> EnergyTable {
        EnergyTable { related: related.into(), output: "Y".into(), edge, values }
    }

    #[test]
    fn a_pins_energy_is_the_largest_over_its_arcs_in_either_order() {
        // the two arcs of a non-unate pin, each the larger at one point
        let positive = energy("A", Edge::Rise, vec![vec![1.1e-15, 16.0e-15], vec![0.9e-15, 2.0e-15]]);
        let negative = energy("A", Edge::Rise, vec![vec![11.6e-15, 1.0e-15], vec![11.4e-15, 1.5e-15]]);
        let expected = vec![vec![11.6e-15, 16.0e-15], vec![11.4e-15, 2.0e-15]];
        for tables in [vec![positive.clone(), negative.clone()], vec![negative.clone(), positive.clone()]] {
            assert_eq!(pin_energy(&tables, "A", "Y", Edge::Rise).unwrap(), Some(expected.clone()));
        }
        // another pin or edge stays apart, and a pin without that edge has none
        let other = energy("B", Edge::Rise, vec![vec![50e-15, 50e-15], vec![50e-15, 50e-15]]);
        let fall = energy("A", Edge::Fall, vec![vec![60e-15, 60e-15], vec![60e-15, 60e-15]]);
        let tables = vec![positive.clone(), other, fall, negative.clone()];
        assert_eq!(pin_energy(&tables, "A", "Y", Edge::Rise).unwrap(), Some(expected));
        assert_eq!(pin_energy(&tables, "C", "Y", Edge::Rise).unwrap(), None);
        // tables of different shapes are refused
        let short = energy("A", Edge::Rise, vec![vec![1e-15, 1e-15]]);
        assert!(pin_energy(&[positive, short], "A", "Y", Edge::Rise).is_err());
    }
}
