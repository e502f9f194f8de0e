//! Deck rendering, the ngspice runner with its cache, and the bench context of a unit

pub mod bench;
pub mod deck;
pub mod runner;

pub use bench::{Bench, GRID_POINTS, LOAD_MIN, Prepared, TRANSITION_MAX, TRANSITION_MIN, geometric, prepare};
pub use runner::{Figures, Job, Runner, Tally, children_cpu_seconds, commit, ngspice_version, parse_figures, workers_or_cores};
