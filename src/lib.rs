pub mod bench;
pub mod cells;
pub mod kit;
pub mod liberty;
pub mod logic;
pub mod netlist;
pub mod run;
pub mod timing;
