//! Fogline's own checks of written files: what they share, then one file a check

pub mod constraint;
pub mod mapping;
pub mod noise;
pub mod three_state;

use crate::kit::{Corner, Header};

/// What the decks need of the cell and the corner.
pub struct Setup<'a> {
    pub cell: &'a str,
    pub ports: &'a [String],
    pub netlist: &'a str,
    pub models: &'a [String],
    pub corner: &'a Corner,
    pub header: &'a Header,
}

/// The opening of a check's own deck: title, models, the cell, temperature, rails and the
/// cell's instance.
pub fn check_head(check: &str, title: &str, cell: &str, ports: &[String], netlist: &str, models: &[String], corner: &Corner) -> String {
    let vdd = corner.vdd;
    format!(
        "* fogline {check} check {title}\n{}\n{netlist}\n.temp {}\n.option seed=1\nVvpwr VPWR 0 {vdd}\nVvpb VPB 0 {vdd}\nVvgnd VGND 0 0\nVvnb VNB 0 0\nXcell {} {cell}\n",
        models.join("\n"),
        corner.temp,
        ports.join(" "),
    )
}

/// One judged figure.
#[derive(Debug, Clone)]
pub struct Verdict {
    pub what: String,
    pub written: f64,
    pub direct: f64,
    pub passed: bool,
}
