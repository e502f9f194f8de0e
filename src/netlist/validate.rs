use std::collections::{BTreeMap, HashSet};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use super::grammar::number;
use super::{Kind, Subckt};

/// The library's rails by role, as the kit's pg_pins name them: supplies, and the wells that
/// take the bulks of p and n devices. Every cell must have each as a port.
pub const SUPPLY_RAILS: [&str; 2] = ["VPWR", "VGND"];
pub const P_BULK: &str = "VPB";
pub const N_BULK: &str = "VNB";

/// A model's range of drawn width and length in um, over all its bins.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SizeRange {
    pub w: (f64, f64),
    pub l: (f64, f64),
}

pub type SizeRanges = BTreeMap<String, SizeRange>;

/// The width and length ranges of every MOS subcircuit in the model files that `model_lines`
/// include, following their own includes: the least `wmin` and `lmin` and the largest `wmax`
/// and `lmax` of the `.model` bins inside each `.subckt`.
pub fn size_ranges(model_lines: &[String]) -> Result<SizeRanges> {
    let mut ranges = SizeRanges::new();
    let mut seen = HashSet::new();
    for line in model_lines {
        if let Some(path) = include_path(line, Path::new("/")) {
            read_ranges(&path, &mut ranges, &mut seen, 0)?;
        }
    }
    if ranges.is_empty() {
        bail!("the model files give no size range for any device");
    }
    Ok(ranges)
}

fn include_path(line: &str, base: &Path) -> Option<PathBuf> {
    let lower = line.trim_start().to_ascii_lowercase();
    if !lower.starts_with(".include") {
        return None;
    }
    let rest = line.trim_start()[".include".len()..].trim().trim_matches(|c| c == '"' || c == '\'');
    Some(base.join(rest))
}

fn read_ranges(path: &Path, ranges: &mut SizeRanges, seen: &mut HashSet<PathBuf>, depth: usize) -> Result<()> {
    if depth > 8 {
        bail!("model includes nest deeper than 8 at {}", path.display());
    }
    if !seen.insert(path.to_path_buf()) {
        return Ok(());
    }
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let base = path.parent().unwrap_or(Path::new("/")).to_path_buf();
    let mut open: Option<String> = None;
    for line in text.lines() {
        let trimmed = line.trim_start();
        let lower = trimmed.to_ascii_lowercase();
        if let Some(included) = include_path(trimmed, &base) {
            read_ranges(&included, ranges, seen, depth + 1)?;
            continue;
        }
        if lower.starts_with(".subckt") {
            open = lower.split_whitespace().nth(1).map(str::to_string);
            continue;
        }
        if lower.starts_with(".ends") {
            open = None;
            continue;
        }
        let Some(cell) = &open else { continue };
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
            let range = ranges.entry(cell.clone()).or_insert(SizeRange { w: (f64::INFINITY, 0.0), l: (f64::INFINITY, 0.0) });
            match key {
                "wmin" => range.w.0 = range.w.0.min(um),
                "wmax" => range.w.1 = range.w.1.max(um),
                "lmin" => range.l.0 = range.l.0.min(um),
                _ => range.l.1 = range.l.1.max(um),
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

/// Most devices drawn in parallel as one, and the farthest a diffusion edge can lie (sa, sb,
/// sd), in um
pub const MOST_PARALLEL: f64 = 1000.0;
pub const FARTHEST_EDGE: f64 = 100.0;
