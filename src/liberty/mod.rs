//! Liberty: the syntax tree with its reader and printer, the writer and the file budget

pub mod budget;
pub mod cell;
pub mod merge;
pub mod reader;
pub mod syntax;
pub mod table;
pub mod writer;

pub use budget::{FILE_LIMIT, NO_TABLES_NOTE, NoiseParts, axis_budget, file_bytes, placeholder_noise, timing_bytes, worst_case_bytes, write_file, write_noise_file};
pub use cell::{CellTiming, Constraint, EnergyTable, Grid, LeftOut, Table, TimingGroup};
pub use table::{interpolate, within};
pub use writer::{ImmunityIndex, NOISE_FILE_LIMIT, Units, cell_groups, immunity_tables, library_group, noise_file, number, paired_kind, pin_curve_group, propagation_groups, volts};
