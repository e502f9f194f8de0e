//! Kit netlists: devices of a subcircuit as the benches simulate them

mod cdl;
mod grammar;
mod validate;
#[cfg(test)]
mod tests;

use anyhow::Result;
use std::fmt::Write as _;

use crate::cells;
use crate::kit::{Kit, Library};

pub use cdl::normalise_cdl;
pub use grammar::{find, parse, parse_file, parse_file_one, parse_one};
pub use validate::{FARTHEST_EDGE, MOST_PARALLEL, N_BULK, P_BULK, SUPPLY_RAILS, SizeRange, SizeRanges, size_ranges, structure, validate};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    N,
    P,
}

#[derive(Debug, Clone)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    /// Width in um. The hd SPICE writes `w=650000u` against the models'
    /// `.option scale=1u` and the CDL writes a bare `w=0.65` meaning um, so
    /// both read as 0.65 once the SI suffix is applied and need no conversion.
    pub w: f64,
    /// Length in um, read the same way as `w`.
    pub l: f64,
    /// `m` times `mult`.
    pub m: f64,
    /// Remaining model parameters (sa, sb, sd, ...) in the order written.
    pub extra: Vec<(String, f64)>,
    /// The line the device starts on, 0 where it was not read from a file
    pub line: usize,
}

/// Devices are equal wherever they were read from.
impl PartialEq for Device {
    fn eq(&self, other: &Device) -> bool {
        (&self.name, self.kind, &self.drain, &self.gate, &self.source, &self.bulk, &self.model, self.w, self.l, self.m, &self.extra)
            == (&other.name, other.kind, &other.drain, &other.gate, &other.source, &other.bulk, &other.model, other.w, other.l, other.m, &other.extra)
    }
}

/// A line that is not a MOS device: a kit resistor or diode, an LVS `short`,
/// or an instance of another subcircuit.
#[derive(Debug, Clone, PartialEq)]
pub struct Element {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub params: Vec<(String, f64)>,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub file: String,
    pub line: usize,
    /// Elements other than MOS devices, which `to_spice` writes back as read.
    /// In the hd and hdll kits only the conb, diode, probe and spare-cell
    /// cells have any.
    pub others: Vec<Element>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Substitution {
    pub cell: String,
    pub device: String,
    pub from: String,
    pub to: String,
    pub reason: String,
}

// Kit models

pub(crate) const KIT_PREFIX: &str = "sky130_fd_pr__";

const MOS_MODELS: [&str; 7] = [
    "nfet_01v8",
    "pfet_01v8",
    "nfet_01v8_lvt",
    "pfet_01v8_hvt",
    "pfet_01v8_lvt",
    "special_nfet_01v8",
    "special_pfet_01v8_hvt",
];

// Instance parameters of the kit's ngspice MOS subcircuits
pub(crate) const MOS_PARAMS: [&str; 10] = ["nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"];

pub(crate) fn mos_model(model: &str) -> Option<&'static str> {
    let lower = model.to_ascii_lowercase();
    let short = lower.strip_prefix(KIT_PREFIX).unwrap_or(&lower);
    MOS_MODELS.into_iter().find(|known| *known == short)
}

pub(crate) fn kind_of(short: &str) -> Kind {
    if short.contains("nfet") {
        Kind::N
    } else {
        Kind::P
    }
}

pub(crate) fn has_prefix(model: &str, prefix: &str) -> bool {
    model.len() >= prefix.len()
        && model.as_bytes()[..prefix.len()].eq_ignore_ascii_case(prefix.as_bytes())
}

pub(crate) fn is_kit_resistor(model: &str) -> bool {
    model.eq_ignore_ascii_case("short") || has_prefix(model, "sky130_fd_pr__res_")
}

pub(crate) fn is_kit_diode(model: &str) -> bool {
    model.eq_ignore_ascii_case("ndiode") || has_prefix(model, "sky130_fd_pr__diode_")
}


pub fn to_spice(cell: &Subckt) -> String {
    let mut out = String::new();
    let _ = write!(out, ".subckt {}", cell.name);
    for port in &cell.ports {
        let _ = write!(out, " {port}");
    }
    out.push('\n');

    // MOS devices as kit subcircuit instances
    for device in &cell.devices {
        let prefix = if device.name.starts_with(['x', 'X']) {
            ""
        } else {
            "X"
        };
        let _ = write!(
            out,
            "{}{} {} {} {} {} {} w={} l={}",
            prefix,
            device.name,
            device.drain,
            device.gate,
            device.source,
            device.bulk,
            device.model,
            device.w,
            device.l
        );
        if device.m != 1.0 {
            let _ = write!(out, " m={}", device.m);
        }
        for (key, value) in &device.extra {
            let _ = write!(out, " {key}={value}");
        }
        out.push('\n');
    }

    // Other elements as written
    for element in &cell.others {
        out.push_str(&element.name);
        for node in &element.nodes {
            let _ = write!(out, " {node}");
        }
        let _ = write!(out, " {}", element.model);
        for (key, value) in &element.params {
            let _ = write!(out, " {key}={value}");
        }
        out.push('\n');
    }

    out.push_str(".ends\n");
    out
}

/// A cell's subcircuit as the benches simulate it, with every change made on the way.
pub struct Loaded {
    pub subckt: Subckt,
    pub substitutions: Vec<String>,
}

/// Reads a cell from the kit's netlist of its library, with the nearest drive standing in for
/// a missing one, normalises an hdll CDL cell and checks it against the model bins.
pub fn load(kit: &Kit, library: Library, cell: &str) -> Result<Loaded> {
    let path = kit.netlist(library);
    let all = parse_file(&path)?;
    let names: Vec<&str> = all.iter().map(|s| s.name.as_str()).collect();
    let resolved = cells::resolve(library, cell, &names)?;
    let mut substitutions = Vec::new();
    if let Some(note) = resolved.substitution {
        substitutions.push(note);
    }
    let mut subckt = find(&all, &resolved.kit_name)?.clone();
    if library == Library::Hdll {
        for change in normalise_cdl(&mut subckt) {
            substitutions.push(format!(
                "{} device {}: {} becomes {} ({})",
                change.cell, change.device, change.from, change.to, change.reason
            ));
        }
    }
    validate(&subckt, kit_size_ranges(kit)?)?;
    Ok(Loaded { subckt, substitutions })
}

/// The model bins' size ranges, read once a run: the kit's typical section includes the same
/// device models as every other.
fn kit_size_ranges(kit: &Kit) -> Result<&'static SizeRanges> {
    static RANGES: std::sync::OnceLock<SizeRanges> = std::sync::OnceLock::new();
    if let Some(ranges) = RANGES.get() {
        return Ok(ranges);
    }
    let ranges = size_ranges(&kit.model_lines("tt")?)?;
    Ok(RANGES.get_or_init(|| ranges))
}
