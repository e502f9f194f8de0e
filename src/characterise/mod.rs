//! The unit pipeline, grids and refinement, edge measurement, and one file a bench kind

pub mod capacitance;
pub mod constraint;
pub mod energy;
pub mod grid;
pub mod leakage;
pub mod measure;
pub mod nldm;
pub mod storage;
pub mod three_state;
pub mod unit;
