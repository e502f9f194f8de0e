//! The bench context of one unit and the ranges every bench grid spans

use anyhow::{Result, bail};
use std::collections::BTreeMap;

use crate::kit::{self, Corner, Header, Kit, Library};
use crate::logic::{self, CellLogic, State};
use crate::netlist::{self, Loaded, Subckt};
use crate::run::Runner;

pub const TRANSITION_MIN: f64 = 5e-12;
pub const TRANSITION_MAX: f64 = 1.5e-9;
pub const LOAD_MIN: f64 = 0.5e-15;
pub const GRID_POINTS: usize = 6;

pub fn geometric(first: f64, last: f64, count: usize) -> Vec<f64> {
    let ratio = (last / first).powf(1.0 / (count - 1) as f64);
    (0..count).map(|i| first * ratio.powi(i as i32)).collect()
}

/// What every bench of one cell at one corner shares: the netlist as simulated, the corner's
/// model files, the kit's header and the runner.
pub struct Bench<'a> {
    pub cell: &'a Subckt,
    pub netlist: String,
    pub models: Vec<String>,
    pub corner: &'a Corner,
    pub header: &'a Header,
    pub logic: &'a CellLogic,
    pub runner: &'a Runner,
}

impl Bench<'_> {
    pub fn base_values(&self) -> BTreeMap<&'static str, String> {
        BTreeMap::from([
            ("models", self.models.join("\n")),
            ("netlist", self.netlist.clone()),
            ("vdd", format!("{}", self.corner.vdd)),
            ("temp", format!("{}", self.corner.temp)),
            ("cell", self.cell.name.clone()),
            ("ports", self.cell.ports.join(" ")),
        ])
    }

    pub fn sides(&self, state: &State) -> String {
        state
            .iter()
            .map(|(pin, value)| format!("Vside_{pin} {pin} 0 {}", if *value { self.corner.vdd } else { 0.0 }))
            .collect::<Vec<_>>()
            .join("\n")
    }

    pub fn unused_outputs(&self, except: &str) -> String {
        self.logic
            .outputs
            .iter()
            .filter(|o| o.as_str() != except)
            .map(|o| format!("Cidle_{o} {o} 0 1f"))
            .collect::<Vec<_>>()
            .join("\n")
    }
}

/// What every bench of one cell at one corner needs from the kit.
pub struct Prepared {
    pub kit: Kit,
    pub corner: Corner,
    pub header: Header,
    pub models: Vec<String>,
    pub loaded: Loaded,
    pub logic: CellLogic,
}

pub fn prepare(library: Library, corner: &str, cell: &str) -> Result<Prepared> {
    let kit = Kit::from_env();
    let corner = kit::corner(corner)?;
    let header = Header::read(&kit.liberty(library, &corner.name))?;
    if !header.ramp_waveform {
        bail!("the kit's driver waveform at {} is not a straight ramp, which every bench assumes", corner.name);
    }
    let models = kit.model_lines(&corner.section)?;
    let loaded = netlist::load(&kit, library, cell)?;
    for note in &loaded.substitutions {
        eprintln!("substitution: {note}");
    }
    let logic = logic::analyse(&loaded.subckt)?;
    Ok(Prepared { kit, corner, header, models, loaded, logic })
}

#[cfg(test)]
mod tests {
    use super::*;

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
