use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Result, anyhow, bail};

use crate::kit::included_files;
use super::grammar::number;
use super::{Kind, Subckt};

/// The library's rails by role, as the kit's pg_pins name them: supplies, and the wells that
/// take the bulks of p and n devices. Every cell must have each as a port.
pub const SUPPLY_RAILS: [&str; 2] = ["VPWR", "VGND"];
pub const P_BULK: &str = "VPB";
pub const N_BULK: &str = "VNB";

/// A model's bins of drawn width and length in um, and their span over all bins.
#[derive(Debug, Clone, PartialEq)]
pub struct SizeRange {
    pub w: (f64, f64),
    pub l: (f64, f64),
    /// (w, l) ranges of each `.model` bin
    pub bins: Vec<((f64, f64), (f64, f64))>,
}

impl SizeRange {
    /// One bin over both ranges.
    pub fn single(w: (f64, f64), l: (f64, f64)) -> SizeRange {
        SizeRange { w, l, bins: vec![(w, l)] }
    }
}

pub type SizeRanges = BTreeMap<String, SizeRange>;

/// The width and length ranges of every MOS subcircuit in the model files that `model_lines`
/// include, following their own includes: the least `wmin` and `lmin` and the largest `wmax`
/// and `lmax` of the `.model` bins inside each `.subckt`.
pub fn size_ranges(model_lines: &[String]) -> Result<SizeRanges> {
    let mut ranges = SizeRanges::new();
    for (path, bytes) in included_files(model_lines)? {
        read_ranges(&path, &String::from_utf8_lossy(&bytes), &mut ranges)?;
    }
    // a .model with no bounds is no bin, and a subcircuit with no bin gives no range
    let unbounded = ((0.0, f64::INFINITY), (0.0, f64::INFINITY));
    for range in ranges.values_mut() {
        range.bins.retain(|bin| *bin != unbounded);
    }
    ranges.retain(|_, range| !range.bins.is_empty() && range.w.0.is_finite() && range.l.0.is_finite());
    if ranges.is_empty() {
        bail!("the model files give no size range for any device");
    }
    Ok(ranges)
}

/// The bins of every subcircuit of one model file.
fn read_ranges(path: &Path, text: &str, ranges: &mut SizeRanges) -> Result<()> {
    let mut open: Option<String> = None;
    for line in text.lines() {
        let trimmed = line.trim_start();
        let lower = trimmed.to_ascii_lowercase();
        if lower.starts_with(".subckt") {
            open = lower.split_whitespace().nth(1).map(str::to_string);
            continue;
        }
        if lower.starts_with(".ends") {
            open = None;
            continue;
        }
        let Some(cell) = &open else { continue };
        // each .model of a subcircuit is one bin, its bounds on its own and its + lines
        let range = ranges.entry(cell.clone()).or_insert(SizeRange { w: (f64::INFINITY, 0.0), l: (f64::INFINITY, 0.0), bins: Vec::new() });
        if lower.starts_with(".model") {
            range.bins.push(((0.0, f64::INFINITY), (0.0, f64::INFINITY)));
        }
        if !lower.contains("min") && !lower.contains("max") {
            continue;
        }
        let spaced = lower.replace('=', " = ");
        let words: Vec<&str> = spaced.split_whitespace().collect();
        for window in words.windows(3) {
            let (key, equals, value) = (window[0], window[1], window[2]);
            if equals != "=" || !matches!(key, "wmin" | "wmax" | "lmin" | "lmax") {
                continue;
            }
            let Some(metres) = number(value) else { continue };
            let um = metres * 1e6;
            let Some(bin) = range.bins.last_mut() else {
                bail!("{key} outside any .model of {cell} in {}", path.display());
            };
            match key {
                "wmin" => {
                    range.w.0 = range.w.0.min(um);
                    bin.0.0 = um;
                }
                "wmax" => {
                    range.w.1 = range.w.1.max(um);
                    bin.0.1 = um;
                }
                "lmin" => {
                    range.l.0 = range.l.0.min(um);
                    bin.1.0 = um;
                }
                _ => {
                    range.l.1 = range.l.1.max(um);
                    bin.1.1 = um;
                }
            }
        }
    }
    Ok(())
}

/// A cell's rails, bulks and device sizes: each rail a port, every p device's bulk on VPB and
/// every n device's on VNB, and each device's width per finger and length inside its model's
/// bins. Errors name the cell, the device and the line.
pub fn validate(cell: &Subckt, ranges: &SizeRanges) -> Result<()> {
    let at = |line: usize| format!("{}:{}", cell.file, line);
    for rail in SUPPLY_RAILS.iter().chain([&P_BULK, &N_BULK]) {
        if !cell.ports.iter().any(|port| port == rail) {
            bail!("{} has no port {rail}, a rail of the library, at {}", cell.name, at(cell.line));
        }
    }
    structure(cell)?;
    for device in &cell.devices {
        let here = at(device.line);
        let well = match device.kind {
            Kind::P => P_BULK,
            Kind::N => N_BULK,
        };
        if device.bulk != well {
            bail!("{} of {}: the bulk of a {} device is on {}, not on {well}, at {here}", device.name, cell.name, device.model, device.bulk);
        }
        let range = ranges
            .get(&device.model.to_ascii_lowercase())
            .ok_or_else(|| anyhow!("{} of {}: the model files give no size range for {} at {here}", device.name, cell.name, device.model))?;
        let fingers = device.extra.iter().find(|(key, _)| key == "nf").map_or(1.0, |(_, nf)| *nf);
        let width = device.w / fingers;
        // the bins' edges sit half a nanometre outside the drawn sizes
        let inside = |value: f64, (low, high): (f64, f64)| value >= low - 1e-3 && value <= high + 1e-3;
        if !inside(width, range.w) {
            bail!("{} of {}: w={} um per finger is outside {}'s {} to {} um at {here}", device.name, cell.name, width, device.model, range.w.0, range.w.1);
        }
        if !inside(device.l, range.l) {
            bail!("{} of {}: l={} um is outside {}'s {} to {} um at {here}", device.name, cell.name, device.l, device.model, range.l.0, range.l.1);
        }
        // each range alone can pass where no one bin holds both
        if !range.bins.iter().any(|&(w, l)| inside(width, w) && inside(device.l, l)) {
            bail!("{} of {}: w={} um per finger with l={} um is outside every bin of {} at {here}", device.name, cell.name, width, device.l, device.model);
        }
        // the model files bound neither, so these are limits no drawn cell comes near (the kits
        // draw up to 24 devices in parallel and diffusion edges up to 0.28 um away)
        if device.m.fract() != 0.0 || device.m > MOST_PARALLEL {
            bail!("{} of {}: m={} is not a whole number of devices up to {MOST_PARALLEL} at {here}", device.name, cell.name, device.m);
        }
        if let Some((key, value)) = device.extra.iter().find(|(key, value)| matches!(key.as_str(), "sa" | "sb" | "sd") && *value > FARTHEST_EDGE) {
            bail!("{} of {}: {key}={value} um is farther than a cell's {FARTHEST_EDGE} um at {here}", device.name, cell.name);
        }
    }
    Ok(())
}

/// A cell's nodes as a circuit needs them: no gate on its own source or drain, and every node
/// that is not a port on at least two terminals, one of them a channel's (a drain, a source or a
/// resistor's or diode's end), so that it is driven and read.
pub fn structure(cell: &Subckt) -> Result<()> {
    let at = |line: usize| format!("{}:{}", cell.file, line);
    let mut nodes: BTreeMap<&str, (usize, usize, usize)> = BTreeMap::new();
    for device in &cell.devices {
        for (tied, role) in [(&device.source, "source"), (&device.drain, "drain")] {
            if device.gate == *tied {
                bail!("{} of {}: its gate is tied to its own {role} {tied} at {}", device.name, cell.name, at(device.line));
            }
        }
        for (node, channel) in [(&device.drain, true), (&device.gate, false), (&device.source, true)] {
            let entry = nodes.entry(node.as_str()).or_insert((0, 0, device.line));
            entry.0 += 1;
            entry.1 += usize::from(channel);
        }
    }
    for element in &cell.others {
        for node in &element.nodes {
            let entry = nodes.entry(node.as_str()).or_insert((0, 0, cell.line));
            entry.0 += 1;
            entry.1 += 1;
        }
    }
    for (node, (terminals, channels, line)) in nodes {
        if cell.ports.iter().any(|port| port == node) {
            continue;
        }
        if terminals < 2 {
            bail!("node {node} of {} touches one terminal only, at {}", cell.name, at(line));
        }
        if channels == 0 {
            bail!("node {node} of {} reaches gates only, and nothing drives it, at {}", cell.name, at(line));
        }
    }
    Ok(())
}

/// Most devices drawn in parallel as one, and the farthest a diffusion edge can lie (sa, sb,
/// sd), in um
pub const MOST_PARALLEL: f64 = 1000.0;
pub const FARTHEST_EDGE: f64 = 100.0;
