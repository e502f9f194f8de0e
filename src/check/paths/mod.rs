//! The path check: OpenSTA with the written library against ngspice on whole flop-to-flop paths

pub mod sta;
