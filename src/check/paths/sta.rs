//! OpenSTA's side of the path check: the mapped netlist, its SPEF, the timed paths and the SDF
//! read back
