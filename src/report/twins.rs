//! The twin report: each cell's hd and hdll files side by side, DC margins, immunity and
//! propagation (Fogline specification, section 2.6)

use anyhow::{Context, Result, anyhow, bail};
use plotters::style::RGBColor;
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::cells::CellList;
use crate::kit::Library;
use crate::liberty::reader::read_written;
use crate::liberty::syntax::Group;
use crate::noise::bound;
use crate::noise::curve::{Kind, WrittenCurve, read_noise_file};
use crate::noise::propagation::{Bump, Propagation, least_curve, read_propagation, state_curves};
use crate::noise::query::{LoadCurve, between_loads};
use super::plot::{self, Series};

/// Reference glitch widths (s) and loads (F) of the immunity tables
pub const WIDTHS: [f64; 5] = [50e-12, 100e-12, 200e-12, 500e-12, 2e-9];
pub const LOADS: [f64; 2] = [0.5e-15, 10e-15];
/// The propagation glitch: this share of the arc's DC failing height, this wide, into this load
pub const BUMP_SHARE: f64 = 0.9;
pub const BUMP_WIDTH: f64 = 100e-12;
pub const BUMP_LOAD: f64 = 5e-15;
/// Width span of the plots (s)
pub const PLOT_WIDTHS: (f64, f64) = (20e-12, 5e-9);

/// One library's files of a cell at a corner, as read
#[derive(Debug, Clone)]
pub struct Side {
    pub kit_name: String,
    pub vdd: f64,
    /// (VIL, VIH) by input pin; None where the pin has no input_voltage group
    pub margins: BTreeMap<String, Option<(f64, f64)>>,
    /// None where the cell has no noise file at this corner
    pub curves: Option<Vec<WrittenCurve>>,
    pub propagation: Vec<Propagation>,
}

/// Reads a cell's CELL.lib and CELL.noise.lib of one library and corner; None where the
/// library has no file of the cell there. Where `noise` says the corner has noise data, a
/// missing noise file fails.
pub fn read_side(lib: &Path, library: Library, corner: &str, cell: &str, noise: bool) -> Result<Option<Side>> {
    let folder = lib.join(library.name()).join(corner);
    let path = folder.join(format!("{cell}.lib"));
    if !path.exists() {
        return Ok(None);
    }
    let cell_lib = read_written(&path)?;
    let group = cell_lib
        .groups("cell")
        .next()
        .ok_or_else(|| anyhow!("{}: no cell group", path.display()))?;
    let kit_name = group.name().unwrap_or_default().to_string();
    let vdd = cell_lib
        .simple("nom_voltage")
        .ok_or_else(|| anyhow!("{}: no nom_voltage", path.display()))?
        .as_f64()
        .with_context(|| format!("{}: nom_voltage", path.display()))?;
    let margins = pin_margins(&cell_lib, group).with_context(|| format!("reading the DC margins of {}", path.display()))?;

    let noise_path = folder.join(format!("{cell}.noise.lib"));
    let (curves, propagation) = if noise_path.exists() {
        let noise = read_written(&noise_path)?;
        let curves = read_noise_file(&noise, &kit_name).with_context(|| format!("reading {}", noise_path.display()))?;
        let tables = read_propagation(&noise, &kit_name).with_context(|| format!("reading {}", noise_path.display()))?;
        (Some(curves), tables)
    } else if noise {
        bail!("{}: no such file, and {corner} is a corner with noise data", noise_path.display());
    } else {
        (None, Vec::new())
    };
    Ok(Some(Side { kit_name, vdd, margins, curves, propagation }))
}

fn pin_margins(library: &Group, cell: &Group) -> Result<BTreeMap<String, Option<(f64, f64)>>> {
    let mut margins = BTreeMap::new();
    for pin in cell.groups("pin").filter(|p| p.simple("direction").is_some_and(|d| d.text() == "input")) {
        let name = pin.name().unwrap_or_default().to_string();
        let margin = match pin.simple("input_voltage") {
            None => None,
            Some(group_name) => {
                let group = library
                    .group("input_voltage", group_name.text())
                    .ok_or_else(|| anyhow!("pin {name} names input_voltage {} but there is no such group", group_name.text()))?;
                let level = |field: &str| -> Result<f64> {
                    group.simple(field).ok_or_else(|| anyhow!("input_voltage {} lacks {field}", group_name.text()))?.as_f64()
                };
                Some((level("vil")?, level("vih")?))
            }
        };
        margins.insert(name, margin);
    }
    Ok(margins)
}

/// Which library is the more immune at one point
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Stronger {
    Hd,
    Hdll,
    Neither,
}

/// The failing heights of one reference glitch in both libraries, None where no glitch within
/// the rails fails (below the narrowest failing width, or a curve above VDD)
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pair {
    pub hd: Option<f64>,
    pub hdll: Option<f64>,
}

impl Pair {
    /// hdll less hd in volts, where both fail
    pub fn difference(&self) -> Option<f64> {
        Some(self.hdll? - self.hd?)
    }

    pub fn stronger(&self) -> Stronger {
        match (self.hd, self.hdll) {
            (Some(hd), Some(hdll)) if hdll > hd => Stronger::Hdll,
            (Some(hd), Some(hdll)) if hd > hdll => Stronger::Hd,
            (Some(_), None) => Stronger::Hdll,
            (None, Some(_)) => Stronger::Hd,
            _ => Stronger::Neither,
        }
    }

    /// Whether hdll fails lower than hd by more than the noise bound of hd's height (section
    /// 5.1); where hd does not fail at all, its height is taken as `vdd`.
    pub fn hdll_weaker(&self, vdd: f64) -> bool {
        match self.hdll {
            Some(hdll) => {
                let hd = self.hd.unwrap_or(vdd);
                hd - hdll > bound(hd)
            }
            None => false,
        }
    }
}

/// One arc state and kind of a cell, at every reference width of each reference load
#[derive(Debug, Clone)]
pub struct StateRow {
    pub pin: String,
    pub output: String,
    pub when: String,
    pub kind: Kind,
    /// the libraries that have curves of this state; a pair's side is None where they don't
    pub in_hd: bool,
    pub in_hdll: bool,
    /// by load, then by width
    pub pairs: Vec<Vec<Pair>>,
}

/// The failing height of a state's curves at a width (s) and load, as the query reads it
/// between loads; None where no glitch within the rails fails.
pub fn height(curves: &[LoadCurve], width: f64, load: f64, top: f64) -> Result<Option<f64>> {
    between_loads(curves, load, width / 1e-9, top)
}

/// The arc states of one cell, each with both libraries' heights at the reference glitches.
pub fn compare_states(hd: &[WrittenCurve], hdll: &[WrittenCurve], hd_vdd: f64, hdll_vdd: f64) -> Result<Vec<StateRow>> {
    let mut arcs: BTreeSet<(String, String, Kind)> = BTreeSet::new();
    for curve in hd.iter().chain(hdll) {
        arcs.insert((curve.pin.clone(), curve.output.clone(), curve.kind));
    }
    let mut rows = Vec::new();
    for (pin, output, kind) in arcs {
        let hd_states = state_curves(hd, &pin, &output, kind);
        let hdll_states = state_curves(hdll, &pin, &output, kind);
        let mut states: Vec<String> = hd_states.iter().chain(&hdll_states).map(|(when, _)| when.clone()).collect();
        states.sort();
        states.dedup();
        for when in states {
            let find = |list: &[(String, Vec<LoadCurve>)]| list.iter().find(|(w, _)| *w == when).map(|(_, c)| c.clone());
            let (hd_curves, hdll_curves) = (find(&hd_states), find(&hdll_states));
            let mut pairs = Vec::new();
            for load in LOADS {
                let mut row = Vec::new();
                for width in WIDTHS {
                    let at = |curves: &Option<Vec<LoadCurve>>, top: f64| -> Result<Option<f64>> {
                        match curves {
                            Some(list) => height(list, width, load, top),
                            None => Ok(None),
                        }
                    };
                    row.push(Pair { hd: at(&hd_curves, hd_vdd)?, hdll: at(&hdll_curves, hdll_vdd)? });
                }
                pairs.push(row);
            }
            rows.push(StateRow {
                pin: pin.clone(),
                output: output.clone(),
                when,
                kind,
                in_hd: hd_curves.is_some(),
                in_hdll: hdll_curves.is_some(),
                pairs,
            });
        }
    }
    Ok(rows)
}

/// One input pin's DC margins in both libraries, None where a library lacks them
#[derive(Debug, Clone, PartialEq)]
pub struct MarginRow {
    pub pin: String,
    pub hd: Option<(f64, f64)>,
    pub hdll: Option<(f64, f64)>,
}

/// The DC margins of every input pin of either file. A pin that neither file gives margins
/// for fails.
pub fn compare_margins(cell: &str, hd: Option<&Side>, hdll: Option<&Side>) -> Result<Vec<MarginRow>> {
    let pins: BTreeSet<&String> = hd.iter().chain(hdll.iter()).flat_map(|s| s.margins.keys()).collect();
    let mut rows = Vec::new();
    for pin in pins {
        let margin = |side: Option<&Side>| side.and_then(|s| s.margins.get(pin).copied().flatten());
        let row = MarginRow { pin: pin.clone(), hd: margin(hd), hdll: margin(hdll) };
        if row.hd.is_none() && row.hdll.is_none() {
            bail!("{cell} pin {pin}: neither library's file gives its DC margins");
        }
        rows.push(row);
    }
    Ok(rows)
}

/// The bump of the propagation glitch in one library, or why there is none
#[derive(Debug, Clone, PartialEq)]
pub enum BumpAnswer {
    Passes { input: f64, height: f64, width: f64 },
    Fails { input: f64, curve: f64 },
    NotWritten,
}

pub fn reference_bump(side: &Side, pin: &str, output: &str, kind: Kind) -> Result<BumpAnswer> {
    let Some(table) = side.propagation.iter().find(|t| t.pin == pin && t.output == output && t.kind == kind) else {
        return Ok(BumpAnswer::NotWritten);
    };
    let curves = side.curves.as_deref().unwrap_or_default();
    let lists: Vec<Vec<LoadCurve>> = state_curves(curves, pin, output, kind).into_iter().map(|(_, list)| list).collect();
    let input = BUMP_SHARE * table.dc_height;
    let curve = least_curve(&lists, BUMP_WIDTH, BUMP_LOAD, side.vdd)?;
    Ok(match table.answer(input, BUMP_WIDTH, BUMP_LOAD, curve, side.vdd)? {
        Bump::Passes { height, width } => BumpAnswer::Passes { input, height, width },
        Bump::Fails { curve } => BumpAnswer::Fails { input, curve },
    })
}

fn volts(value: Option<f64>) -> String {
    value.map_or("none fails".to_string(), |v| format!("{v:.3}"))
}

fn millivolts(value: f64) -> String {
    format!("{:+.0}", value * 1e3)
}

fn pair_text(pair: &Pair) -> String {
    match pair.difference() {
        Some(d) => format!("{} / {} ({})", volts(pair.hd), volts(pair.hdll), millivolts(d)),
        None => format!("{} / {}", volts(pair.hd), volts(pair.hdll)),
    }
}

fn file_name(cell: &str, row: &StateRow) -> String {
    let when = if row.when.is_empty() { "any".to_string() } else { row.when.replace('!', "n").replace('&', "_") };
    format!("{cell}_{}_{}_{when}.svg", row.pin, row.output)
}

fn kind_word(kind: Kind) -> &'static str {
    match kind {
        Kind::Rise => "rise",
        Kind::Fall => "fall",
    }
}

/// hd in reds, hdll in blues, the fall kind lighter
const COLOURS: [[RGBColor; 2]; 2] = [
    [RGBColor(0xb0, 0x20, 0x20), RGBColor(0xf0, 0x90, 0x60)],
    [RGBColor(0x1f, 0x4f, 0xa0), RGBColor(0x70, 0xb0, 0xe0)],
];

/// The plot of one arc state: both libraries' curves of both kinds at the lightest reference
/// load, with the measured points of curves written at that load.
fn state_plot(cell: &str, pin: &str, output: &str, when: &str, sides: [(&str, Option<&Side>); 2]) -> Result<Option<String>> {
    let load = LOADS[0];
    let mut series = Vec::new();
    let mut top: f64 = 0.0;
    let steps = 40;
    for (index, (name, side)) in sides.iter().enumerate() {
        let Some(side) = side else { continue };
        let Some(curves) = &side.curves else { continue };
        top = top.max(side.vdd);
        for (shade, kind) in [Kind::Rise, Kind::Fall].into_iter().enumerate() {
            let states = state_curves(curves, pin, output, kind);
            let Some((_, list)) = states.iter().find(|(w, _)| w == when) else { continue };
            let mut line = Vec::new();
            for step in 0..=steps {
                let width = PLOT_WIDTHS.0 * (PLOT_WIDTHS.1 / PLOT_WIDTHS.0).powf(step as f64 / steps as f64);
                if let Some(h) = height(list, width, load, side.vdd)? {
                    line.push((width * 1e12, h));
                }
            }
            let points: Vec<(f64, f64)> = curves
                .iter()
                .filter(|c| c.pin == pin && c.output == output && c.when == when && c.kind == kind && (c.load - load).abs() < 1e-18)
                .flat_map(|c| c.points.iter().map(|&(w, h)| (w * 1e12, h)))
                .collect();
            series.push(Series {
                label: format!("{name} {}", kind_word(kind)),
                colour: COLOURS[index][shade],
                line,
                points,
            });
        }
    }
    if series.iter().all(|s| s.line.is_empty() && s.points.is_empty()) {
        return Ok(None);
    }
    let state = if when.is_empty() { String::new() } else { format!(" when {when}") };
    let title = format!("{cell} {pin} to {output}{state}, {:.1} fF", load * 1e15);
    Ok(Some(plot::curves(&title, (PLOT_WIDTHS.0 * 1e12, PLOT_WIDTHS.1 * 1e12), top, &series)?))
}

/// Counts and extremes of one cell's comparison
#[derive(Debug, Default, Clone)]
pub struct Tally {
    pub states: usize,
    pub hdll_stronger: usize,
    pub hd_stronger: usize,
    pub mixed: usize,
    pub least: Option<f64>,
    pub largest: Option<f64>,
    pub weaker: usize,
}

impl Tally {
    /// Adds an arc state: hdll or hd is the stronger where it is at every point where either
    /// fails, and the state is mixed otherwise.
    pub fn add(&mut self, row: &StateRow, vdd: f64) {
        self.states += 1;
        let pairs: Vec<&Pair> = row.pairs.iter().flatten().collect();
        let verdicts: BTreeSet<u8> = pairs
            .iter()
            .filter_map(|p| match p.stronger() {
                Stronger::Hdll => Some(1),
                Stronger::Hd => Some(2),
                Stronger::Neither => None,
            })
            .collect();
        match verdicts.iter().copied().collect::<Vec<_>>().as_slice() {
            [1] => self.hdll_stronger += 1,
            [2] => self.hd_stronger += 1,
            [] => {}
            _ => self.mixed += 1,
        }
        for difference in pairs.iter().filter_map(|p| p.difference()) {
            self.least = Some(self.least.map_or(difference, |l| l.min(difference)));
            self.largest = Some(self.largest.map_or(difference, |l| l.max(difference)));
        }
        self.weaker += pairs.iter().filter(|p| p.hdll_weaker(vdd)).count();
    }

    pub fn merge(&mut self, other: &Tally) {
        self.states += other.states;
        self.hdll_stronger += other.hdll_stronger;
        self.hd_stronger += other.hd_stronger;
        self.mixed += other.mixed;
        self.weaker += other.weaker;
        for value in [other.least, other.largest].into_iter().flatten() {
            self.least = Some(self.least.map_or(value, |l| l.min(value)));
            self.largest = Some(self.largest.map_or(value, |l| l.max(value)));
        }
    }
}

/// `fogline twins`: the report and its plots.
pub fn run(list: &Path, lib: &Path, out: &Path) -> Result<()> {
    let cells = CellList::read(list)?;
    let command = format!("`fogline twins --list {} --lib {}`", list.display(), lib.display());
    let commit = crate::run::commit();
    let made = format!("{command} at {commit}");
    let figures = out.with_extension("");
    std::fs::create_dir_all(&figures).with_context(|| format!("making {}", figures.display()))?;
    let figure_folder = figures.file_name().and_then(|n| n.to_str()).unwrap_or("twins").to_string();

    let mut margins_text = String::new();
    let mut immunity_text = String::new();
    let mut propagation_text = String::new();
    let mut weaker_rows = Vec::new();
    let mut summary_rows = Vec::new();
    let mut total = Tally::default();
    let mut stand_ins = Vec::new();

    for corner in &cells.corners {
        margins_text.push_str(&format!(
            "\n### {corner}\n\nFrom lib/hd/{corner} and lib/hdll/{corner} by {made}. VIL and VIH in volts, differences hdll less hd in mV.\n\n| Cell | Pin | VIL hd | VIL hdll | VIL difference | VIH hd | VIH hdll | VIH difference |\n|---|---|---|---|---|---|---|---|\n"
        ));
        for cell in &cells.cells {
            let noise = cells.immunity_corners.contains(corner);
            let hd = read_side(lib, Library::Hd, corner, cell, noise)?;
            let hdll = read_side(lib, Library::Hdll, corner, cell, noise)?;
            if hd.is_none() && hdll.is_none() {
                bail!("{cell} at {corner}: neither lib/hd nor lib/hdll has a file");
            }
            for (library, side) in [(Library::Hd, &hd), (Library::Hdll, &hdll)] {
                if let Some(side) = side {
                    if side.kit_name != library.kit_name(cell) {
                        stand_ins.push(format!("{} at {corner}: {} stands in for {}", library.name(), side.kit_name, library.kit_name(cell)));
                    }
                }
            }
            let missing = |side: &Option<Side>, name: &str| side.is_none().then(|| format!("{cell} has no {name} file at {corner}"));
            for note in [missing(&hd, "hd"), missing(&hdll, "hdll")].into_iter().flatten() {
                margins_text.push_str(&format!("| {cell} | | {note} | | | | | |\n"));
            }
            for row in compare_margins(cell, hd.as_ref(), hdll.as_ref())? {
                let part = |index: usize| -> [String; 3] {
                    let pick = |m: Option<(f64, f64)>| m.map(|m| if index == 0 { m.0 } else { m.1 });
                    let (a, b) = (pick(row.hd), pick(row.hdll));
                    let text = |v: Option<f64>| v.map_or("missing".to_string(), |v| format!("{v:.4}"));
                    let difference = match (a, b) {
                        (Some(a), Some(b)) => millivolts(b - a),
                        _ => String::new(),
                    };
                    [text(a), text(b), difference]
                };
                let [vil_hd, vil_hdll, vil_difference] = part(0);
                let [vih_hd, vih_hdll, vih_difference] = part(1);
                margins_text.push_str(&format!(
                    "| {cell} | {} | {vil_hd} | {vil_hdll} | {vil_difference} | {vih_hd} | {vih_hdll} | {vih_difference} |\n",
                    row.pin
                ));
            }

            // immunity and propagation where both files have noise data
            let (Some(hd), Some(hdll)) = (&hd, &hdll) else { continue };
            let (Some(hd_curves), Some(hdll_curves)) = (&hd.curves, &hdll.curves) else {
                if hd.curves.is_some() || hdll.curves.is_some() {
                    immunity_text.push_str(&format!("\n{cell} at {corner}: only one library has a noise file, so there is nothing to compare.\n"));
                }
                continue;
            };
            let rows = compare_states(hd_curves, hdll_curves, hd.vdd, hdll.vdd)?;
            if rows.is_empty() {
                bail!("{cell} at {corner}: the noise files hold no arc curves");
            }
            immunity_text.push_str(&format!(
                "\n### {cell} at {corner}\n\nFrom lib/hd/{corner}/{cell}.noise.lib and lib/hdll/{corner}/{cell}.noise.lib by {made}. Each entry is hd / hdll in volts (hdll less hd in mV).\n\n| Arc | State | Kind | Load | {} | Plot |\n|---|---|---|---|{}---|\n",
                WIDTHS.map(|w| format!("{:.0} ps", w * 1e12)).join(" | "),
                "---|".repeat(WIDTHS.len())
            ));
            let mut tally = Tally::default();
            let mut plotted: BTreeSet<(String, String, String)> = BTreeSet::new();
            for row in &rows {
                tally.add(row, hd.vdd);
                let key = (row.pin.clone(), row.output.clone(), row.when.clone());
                let link = if plotted.insert(key) {
                    match state_plot(cell, &row.pin, &row.output, &row.when, [("hd", Some(hd)), ("hdll", Some(hdll))])? {
                        Some(svg) => {
                            let name = file_name(cell, row);
                            std::fs::write(figures.join(&name), svg).with_context(|| format!("writing {name}"))?;
                            format!("[plot]({figure_folder}/{name})")
                        }
                        None => String::new(),
                    }
                } else {
                    String::new()
                };
                let presence = match (row.in_hd, row.in_hdll) {
                    (true, false) => " (no hdll curve)",
                    (false, true) => " (no hd curve)",
                    _ => "",
                };
                for (load, pairs) in LOADS.iter().zip(&row.pairs) {
                    let entries: Vec<String> = pairs.iter().map(pair_text).collect();
                    immunity_text.push_str(&format!(
                        "| {}-{} | {}{presence} | {} | {:.1} fF | {} | {} |\n",
                        row.pin,
                        row.output,
                        if row.when.is_empty() { "any" } else { &row.when },
                        kind_word(row.kind),
                        load * 1e15,
                        entries.join(" | "),
                        if *load == LOADS[0] { link.as_str() } else { "" }
                    ));
                    for (width, pair) in WIDTHS.iter().zip(pairs) {
                        if pair.hdll_weaker(hd.vdd) {
                            weaker_rows.push(format!(
                                "| {cell} | {corner} | {}-{} | {} | {} | {:.0} ps | {:.1} fF | {} | {:.3} | {} |",
                                row.pin,
                                row.output,
                                if row.when.is_empty() { "any" } else { &row.when },
                                kind_word(row.kind),
                                width * 1e12,
                                load * 1e15,
                                volts(pair.hd),
                                pair.hdll.unwrap_or(f64::NAN),
                                match pair.difference() {
                                    Some(d) => millivolts(d),
                                    None => format!("under {}", millivolts(pair.hdll.unwrap_or(0.0) - hd.vdd)),
                                }
                            ));
                        }
                    }
                }
            }
            let text = |v: Option<f64>| v.map_or("none".to_string(), millivolts);
            summary_rows.push(format!(
                "| {cell} | {corner} | {} | {} | {} | {} | {} | {} | {} |",
                tally.states,
                tally.hdll_stronger,
                tally.hd_stronger,
                tally.mixed,
                text(tally.least),
                text(tally.largest),
                tally.weaker
            ));
            total.merge(&tally);

            // propagation of the reference glitch
            let mut arcs: BTreeSet<(String, String, Kind)> = BTreeSet::new();
            for curve in hd_curves.iter().chain(hdll_curves.iter()) {
                arcs.insert((curve.pin.clone(), curve.output.clone(), curve.kind));
            }
            for (pin, output, kind) in arcs {
                let answer = |side: &Side| -> Result<String> {
                    Ok(match reference_bump(side, &pin, &output, kind)? {
                        BumpAnswer::Passes { input, height, width } => format!("{input:.3} V: {height:.3} V, {:.1} ps", width * 1e12),
                        BumpAnswer::Fails { input, curve } => format!("{input:.3} V: fails (curve at {curve:.3} V)"),
                        BumpAnswer::NotWritten => "not written".to_string(),
                    })
                };
                propagation_text.push_str(&format!("| {cell} | {corner} | {pin}-{output} | {} | {} | {} |\n", kind_word(kind), answer(hd)?, answer(hdll)?));
            }
        }
    }

    let mut text = format!(
        "Generated by {made}. It reads the committed per-cell files of lib/hd and lib/hdll and runs no simulation; the files' own runs are in reports/characterisation.md and reports/noise_characterisation.md.\n\n# hd against hdll\n\n"
    );
    text.push_str(&format!(
        "Each twin pair is one cell of {} in both libraries at the same corner. A difference is always hdll less hd, so a positive one means hdll needs the taller glitch to fail, that is hdll is the more immune. Failing heights are read from each library's arc curves as `fogline noise query` reads them, the coefficients interpolated between written loads, at {} and at {}. \"none fails\" means no glitch within the rails fails there (below the narrowest failing width, or a curve above VDD). hdll counts as weaker where its height lies under hd's by more than the noise bound of 5 % or 15 mV of hd's height (Fogline specification, section 5.1).\n",
        list.display(),
        WIDTHS.map(|w| format!("{:.0} ps", w * 1e12)).join(", "),
        LOADS.map(|l| format!("{:.1} fF", l * 1e15)).join(" and ")
    ));
    if stand_ins.is_empty() {
        text.push_str("\nEvery file holds the listed cell itself; no nearer drive stands in.\n");
    } else {
        text.push_str(&format!("\nStand-ins: {}.\n", stand_ins.join("; ")));
    }
    text.push_str(&format!("\n## Where hdll is weaker\n\nFrom the immunity tables below, by {made}.\n\n"));
    if weaker_rows.is_empty() {
        text.push_str("No reference glitch fails hdll lower than hd by more than the bound.\n");
    } else {
        text.push_str("| Cell | Corner | Arc | State | Kind | Width | Load | hd (V) | hdll (V) | Difference (mV) |\n|---|---|---|---|---|---|---|---|---|---|\n");
        text.push_str(&weaker_rows.join("\n"));
        text.push('\n');
    }
    text.push_str(&format!(
        "\n## Summary\n\nFrom the immunity tables below, by {made}. An arc state and kind is counted for hdll or hd where that library is the more immune at every reference glitch where either fails, and as mixed otherwise. Differences in mV.\n\n| Cell | Corner | Arc states and kinds | More immune in hdll | More immune in hd | Mixed | Least difference | Largest difference | Glitches where hdll is weaker |\n|---|---|---|---|---|---|---|---|---|\n"
    ));
    text.push_str(&summary_rows.join("\n"));
    let all = |v: Option<f64>| v.map_or("none".to_string(), millivolts);
    text.push_str(&format!(
        "\n| all | | {} | {} | {} | {} | {} | {} | {} |\n",
        total.states,
        total.hdll_stronger,
        total.hd_stronger,
        total.mixed,
        all(total.least),
        all(total.largest),
        total.weaker
    ));
    text.push_str("\n## DC margins\n");
    text.push_str(&margins_text);
    text.push_str("\n## Immunity\n");
    text.push_str(&immunity_text);
    text.push_str(&format!(
        "\n## Propagation\n\nFrom the propagation tables of the noise files by {made}. The glitch is {:.0} % of each library's own DC failing height of the arc, {:.0} ps wide, into {:.0} fF; each entry gives that height and the output bump's height and width at half height. \"not written\" means the arc's table is left out of that file (signoff/pending lists it).\n\n| Cell | Corner | Arc | Kind | hd | hdll |\n|---|---|---|---|---|---|\n",
        BUMP_SHARE * 100.0,
        BUMP_WIDTH * 1e12,
        BUMP_LOAD * 1e15
    ));
    text.push_str(&propagation_text);
    std::fs::write(out, text).with_context(|| format!("writing {}", out.display()))?;
    eprintln!("wrote {} and its plots in {}", out.display(), figures.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::noise::curve::Fit;

    fn pair(hd: Option<f64>, hdll: Option<f64>) -> Pair {
        Pair { hd, hdll }
    }

    #[test]
    fn the_more_immune_side_and_the_sign_in_both_orders() {
        let hdll_taller = pair(Some(0.80), Some(0.85));
        assert_eq!(hdll_taller.stronger(), Stronger::Hdll);
        assert!((hdll_taller.difference().unwrap() - 0.05).abs() < 1e-12);
        let hd_taller = pair(Some(0.85), Some(0.80));
        assert_eq!(hd_taller.stronger(), Stronger::Hd);
        assert!((hd_taller.difference().unwrap() + 0.05).abs() < 1e-12);
        // a side where no glitch fails is the more immune
        assert_eq!(pair(None, Some(1.2)).stronger(), Stronger::Hd);
        assert_eq!(pair(Some(1.2), None).stronger(), Stronger::Hdll);
        assert_eq!(pair(None, None).stronger(), Stronger::Neither);
        assert!(pair(None, Some(1.2)).difference().is_none());
    }

    #[test]
    fn hdll_is_weaker_just_past_the_bound() {
        // 5 % of 1.0 V is 50 mV
        assert!(!pair(Some(1.0), Some(0.9505)).hdll_weaker(1.8));
        assert!(pair(Some(1.0), Some(0.9495)).hdll_weaker(1.8));
        // 15 mV below 0.3 V
        assert!(!pair(Some(0.2), Some(0.1855)).hdll_weaker(1.8));
        assert!(pair(Some(0.2), Some(0.1845)).hdll_weaker(1.8));
        // hd failing nowhere stands at VDD
        assert!(pair(None, Some(1.70)).hdll_weaker(1.8));
        assert!(!pair(None, Some(1.75)).hdll_weaker(1.8));
        assert!(!pair(Some(1.0), None).hdll_weaker(1.8));
    }

    fn row(pairs: Vec<Pair>) -> StateRow {
        StateRow { pin: "A".into(), output: "Y".into(), when: String::new(), kind: Kind::Rise, in_hd: true, in_hdll: true, pairs: vec![pairs] }
    }

    #[test]
    fn tallies_take_the_least_and_largest_in_either_order() {
        let up = row(vec![pair(Some(0.8), Some(0.9)), pair(Some(1.0), Some(1.02))]);
        let down = row(vec![pair(Some(0.9), Some(0.8))]);
        let mixed = row(vec![pair(Some(0.8), Some(0.9)), pair(Some(0.9), Some(0.8))]);
        for order in [[&up, &down, &mixed], [&mixed, &down, &up]] {
            let mut tally = Tally::default();
            for one in order {
                tally.add(one, 1.8);
            }
            assert_eq!((tally.states, tally.hdll_stronger, tally.hd_stronger, tally.mixed), (3, 1, 1, 1));
            assert!((tally.least.unwrap() + 0.1).abs() < 1e-12);
            assert!((tally.largest.unwrap() - 0.1).abs() < 1e-12);
            // 100 mV under 0.9 V is past its 45 mV bound, twice
            assert_eq!(tally.weaker, 2);
        }
    }

    fn side(margins: &[(&str, Option<(f64, f64)>)]) -> Side {
        Side {
            kit_name: "nokit_cell".into(),
            vdd: 1.8,
            margins: margins.iter().map(|(p, m)| (p.to_string(), *m)).collect(),
            curves: None,
            propagation: Vec::new(),
        }
    }

    #[test]
    fn a_pin_missing_from_one_library_is_said_and_from_both_fails() {
        let hd = side(&[("A", Some((0.70, 0.86))), ("B", Some((0.71, 0.87)))]);
        let hdll = side(&[("A", Some((0.73, 0.89))), ("B", None)]);
        let rows = compare_margins("nokit_cell", Some(&hd), Some(&hdll)).unwrap();
        assert_eq!(rows[1], MarginRow { pin: "B".into(), hd: Some((0.71, 0.87)), hdll: None });
        let rows = compare_margins("nokit_cell", Some(&hd), None).unwrap();
        assert!(rows.iter().all(|r| r.hdll.is_none()));
        let neither = side(&[("B", None)]);
        let error = compare_margins("nokit_cell", Some(&neither), Some(&hdll)).unwrap_err();
        assert!(format!("{error}").contains("pin B"));
    }

    fn curve(when: &str, load: f64, height: f64) -> WrittenCurve {
        WrittenCurve {
            pin: "A".into(),
            output: "Y".into(),
            when: when.into(),
            kind: Kind::Rise,
            load,
            points: vec![],
            fit: Fit { height, area: 0.05, width: 0.01, residual: 0.0 },
            dc_height: height,
            narrowest: 20e-12,
        }
    }

    #[test]
    fn states_are_read_between_loads_and_a_state_in_one_library_is_kept() {
        let hd = vec![curve("B", 0.5e-15, 0.80), curve("B", 20e-15, 0.90)];
        let hdll = vec![curve("B", 0.5e-15, 0.85), curve("B", 20e-15, 0.95), curve("!B", 0.5e-15, 0.70)];
        let rows = compare_states(&hd, &hdll, 1.8, 1.8).unwrap();
        assert_eq!(rows.len(), 2);
        let b = rows.iter().find(|r| r.when == "B").unwrap();
        // 10 fF lies at 0.4872 of the way from 0.5 to 20 fF, and the fit is height + area / (width - 0.01)
        let expected = |h: f64, w: f64| h + 0.05 / (w - 0.01);
        let share = (10e-15 - 0.5e-15) / (20e-15 - 0.5e-15);
        let hd_at = expected(0.80 + share * 0.10, 2.0);
        assert!((b.pairs[1][4].hd.unwrap() - hd_at).abs() < 1e-9, "{:?}", b.pairs[1][4]);
        let lone = rows.iter().find(|r| r.when == "!B").unwrap();
        assert!(!lone.in_hd && lone.in_hdll);
        // at 50 ps that curve lies above VDD, so no glitch fails there
        assert_eq!(lone.pairs[0][0], pair(None, None));
        assert!(lone.pairs[0][1..].iter().all(|p| p.hd.is_none() && p.hdll.is_some()));
    }

    #[test]
    fn a_garbled_or_missing_noise_file_fails_with_its_path() {
        let folder = std::env::temp_dir().join(format!("fogline-twins-{}", std::process::id()));
        let corner = folder.join("hd").join("tt_025C_1v80");
        std::fs::create_dir_all(&corner).unwrap();
        let lib = "library (nokit) {\n  nom_voltage : 1.8 ;\n  cell (sky130_fd_sc_hd__nokit_1) {\n    pin (A) { direction : input ; }\n  }\n}\n";
        std::fs::write(corner.join("nokit_1.lib"), lib).unwrap();
        let missing = read_side(&folder, Library::Hd, "tt_025C_1v80", "nokit_1", true).unwrap_err();
        assert!(format!("{missing:#}").contains("nokit_1.noise.lib"), "{missing:#}");
        assert!(read_side(&folder, Library::Hd, "tt_025C_1v80", "nokit_1", false).unwrap().is_some());
        std::fs::write(corner.join("nokit_1.noise.lib"), "library (nokit) { cell (x) {").unwrap();
        let garbled = read_side(&folder, Library::Hd, "tt_025C_1v80", "nokit_1", true).unwrap_err();
        assert!(format!("{garbled:#}").contains("nokit_1.noise.lib"), "{garbled:#}");
        // no file of the cell at all is no side, not an error
        assert!(read_side(&folder, Library::Hdll, "tt_025C_1v80", "nokit_1", true).unwrap().is_none());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
