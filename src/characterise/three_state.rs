//! Three-state benches: the output held for an enable edge, pulled for a disable edge

use anyhow::{Result, bail};

use crate::liberty::cell::DISABLE_PULL_OHMS;
use crate::logic::{Arc, ArcKind, Edge};
use crate::run::Bench;
use super::nldm::Transient;

impl Bench<'_> {
    /// Elements that hold a three-state output for its bench. An enable arc starts with the
    /// output held at the rail it leaves, by a switch released before the input edge. A disable
    /// arc gives the output a resistor to the other rail, which moves it once the driver is off.
    pub(crate) fn holds(&self, arc: &Arc, items: &[Transient]) -> Result<String> {
        let vdd = self.corner.vdd;
        let edge = items[0].edge;
        let three_state = matches!(arc.kind, ArcKind::Enable { .. } | ArcKind::Disable { .. });
        if items.iter().any(|item| item.edge != edge) && three_state {
            bail!("a three-state deck holds one output edge");
        }
        // the rail an output edge starts from, and the one it heads for
        let (from, to) = match edge {
            Edge::Rise => (0.0, vdd),
            Edge::Fall => (vdd, 0.0),
        };
        Ok(match arc.kind {
            ArcKind::Combinational | ArcKind::Clock { .. } | ArcKind::Clear { .. } | ArcKind::Preset { .. } => String::new(),
            ArcKind::Enable { .. } => format!(
                "Shold {} held release 0 hold_switch\nVheld held 0 {from}\nVrelease release 0 pwl(0 1 10p 1 11p 0)\n.model hold_switch sw vt=0.5 vh=0.2 ron=1 roff=1e12",
                arc.output
            ),
            ArcKind::Disable { .. } => format!("Rpull {} pulled {DISABLE_PULL_OHMS:e}\nVpulled pulled 0 {to}", arc.output),
        })
    }
}
