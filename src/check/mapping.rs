//! Yosys mapping of a small design onto one written library, judged from its log

use std::collections::{BTreeMap, BTreeSet};
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use anyhow::{Context, Result, anyhow, bail};

use crate::liberty::syntax::{self, Group};

pub const SCRIPT: &str = "tcl/map.tcl";
pub const LOGS: &str = "build/map";

/// Cell names of a library, and those that hold state (an ff or latch group).
#[derive(Debug, Default)]
pub struct LibraryCells {
    pub names: BTreeSet<String>,
    pub storage: BTreeSet<String>,
}

impl LibraryCells {
    pub fn of(library: &Group) -> LibraryCells {
        let mut cells = LibraryCells::default();
        for cell in library.groups("cell") {
            let Some(name) = cell.name() else { continue };
            if cell.groups("ff").next().is_some() || cell.groups("latch").next().is_some() {
                cells.storage.insert(name.to_string());
            }
            cells.names.insert(name.to_string());
        }
        cells
    }
}

/// Cells by type in one module of a `stat` section.
#[derive(Debug, PartialEq)]
pub struct Stat {
    pub line: usize,
    pub module: String,
    pub cells: BTreeMap<String, u64>,
}

impl Stat {
    fn total(&self) -> u64 {
        self.cells.values().sum()
    }
}

/// The design's cells after mapping, and its register bits before.
#[derive(Debug)]
pub struct Mapped {
    pub cells: BTreeMap<String, u64>,
    pub register_bits: u64,
    pub storage_cells: u64,
}

pub fn check_map(liberty: &Path, design: &Path, top: Option<&str>) -> Result<()> {
    let run = map(liberty, design, top, None)?;
    let mapped = &run.mapped;
    println!("{} on {}:", run.top, run.library);
    for (cell, count) in &mapped.cells {
        println!("  {count:>5}  {cell}");
    }
    println!(
        "{} on {}: {} cells, all of the library, {} of them storage cells for {} register bits",
        run.top,
        run.library,
        mapped.cells.values().sum::<u64>(),
        mapped.storage_cells,
        mapped.register_bits
    );
    Ok(())
}

/// Maps a design as check-map does, judged the same way, and returns the mapped netlist that
/// Yosys wrote beside its log: build/map/LIBRARY/TOP.v.
pub fn map_netlist(liberty: &Path, design: &Path, top: Option<&str>) -> Result<PathBuf> {
    let name = library_name(liberty);
    let top = top_of(design, top)?;
    let netlist = PathBuf::from(LOGS).join(&name).join(format!("{top}.v"));
    map(liberty, design, Some(&top), Some(&netlist))?;
    Ok(netlist)
}

/// One Yosys run of tcl/map.tcl and its judged log.
struct Run {
    top: String,
    library: String,
    mapped: Mapped,
}

fn top_of(design: &Path, top: Option<&str>) -> Result<String> {
    match top {
        Some(top) => Ok(top.to_string()),
        None => design
            .file_stem()
            .map(|stem| stem.to_string_lossy().into_owned())
            .ok_or_else(|| anyhow!("no top module given and none found from {}", design.display())),
    }
}

fn library_name(liberty: &Path) -> String {
    liberty
        .file_name()
        .map(|name| name.to_string_lossy().trim_end_matches(".gz").trim_end_matches(".lib").to_string())
        .unwrap_or_else(|| "library".to_string())
}

/// Maps `design` onto `liberty`, writing the mapped netlist to `netlist` when one is given.
fn map(liberty: &Path, design: &Path, top: Option<&str>, netlist: Option<&Path>) -> Result<Run> {
    let top = top_of(design, top)?;
    let text = syntax::read_file(liberty)?;
    let library = syntax::parse(&text, &liberty.display().to_string())?;
    let cells = LibraryCells::of(&library);
    if cells.names.is_empty() {
        bail!("{} holds no cell", liberty.display());
    }
    if !design.is_file() {
        bail!("design {} not found", design.display());
    }
    if !Path::new(SCRIPT).is_file() {
        bail!("{SCRIPT} not found; check-map runs from the top of the repository");
    }

    let name = library_name(liberty);
    let folder = PathBuf::from(LOGS).join(&name);
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let log_path = folder.join(format!("{top}.log"));
    let log_file = File::create(&log_path).with_context(|| format!("creating {}", log_path.display()))?;

    // ABC hangs with a long TMPDIR, so yosys gets /tmp whatever ours is
    let mut yosys = Command::new("yosys");
    yosys
        .arg("-c")
        .arg(SCRIPT)
        .env("FOGLINE_LIBERTY", liberty)
        .env("FOGLINE_DESIGN", design)
        .env("FOGLINE_TOP", &top)
        .env("TMPDIR", "/tmp")
        .env_remove("FOGLINE_MAPPED")
        .stdin(Stdio::null())
        .stdout(log_file.try_clone()?)
        .stderr(log_file);
    if let Some(netlist) = netlist {
        // a netlist left from an earlier run is never taken for this one
        if netlist.exists() {
            std::fs::remove_file(netlist).with_context(|| format!("removing {}", netlist.display()))?;
        }
        yosys.env("FOGLINE_MAPPED", netlist);
    }
    let status = yosys.status().context("running yosys")?;
    let log = std::fs::read_to_string(&log_path).with_context(|| format!("reading {}", log_path.display()))?;
    if !status.success() {
        let first = log
            .lines()
            .find(|line| line.to_lowercase().contains("error"))
            .unwrap_or("no error line in the log");
        bail!("yosys failed ({status}) mapping {} onto {name}, log {}: {first}", design.display(), log_path.display());
    }

    let mapped = judge(&log, &top, &cells).with_context(|| format!("mapping {top} onto {name}, log {}", log_path.display()))?;
    if let Some(netlist) = netlist
        && !netlist.is_file()
    {
        bail!("yosys wrote no mapped netlist {} for {top} on {name}, log {}", netlist.display(), log_path.display());
    }
    Ok(Run { top, library: name, mapped })
}

/// Judges a yosys log of tcl/map.tcl: no warning or error, and only library cells left.
pub fn judge(log: &str, top: &str, library: &LibraryCells) -> Result<Mapped> {
    let flagged: Vec<(usize, &str)> = log
        .lines()
        .enumerate()
        .filter(|(_, line)| {
            let lower = line.to_lowercase();
            lower.contains("warning:") || lower.contains("error")
        })
        .map(|(index, line)| (index + 1, line.trim()))
        .collect();
    if let Some((line, text)) = flagged.first() {
        let lines = if flagged.len() == 1 { "line" } else { "lines" };
        bail!("{} warning or error {lines} in the log, the first at line {line}: {text}", flagged.len());
    }

    let sections = stat_sections(log);
    let [before, after] = &sections[..] else {
        bail!("expected two stat sections, before and after mapping, and found {}", sections.len());
    };
    let before = module_stat(log, *before, top)?;
    let after = module_stat(log, *after, top)?;

    // register bits before mapping
    if let Some(coarse) = before.cells.keys().find(|cell| cell.starts_with('$') && !cell.starts_with("$_")) {
        bail!("the stat at line {} still holds the word-level cell {coarse}, so register bits cannot be counted", before.line);
    }
    let register_bits: u64 = before.cells.iter().filter(|(cell, _)| is_register(cell)).map(|(_, count)| count).sum();

    // library cells only after mapping
    let foreign: Vec<String> = after
        .cells
        .iter()
        .filter(|(cell, _)| !library.names.contains(*cell))
        .map(|(cell, count)| format!("{count} {cell}"))
        .collect();
    if !foreign.is_empty() {
        bail!("cells left that are not of the library: {}", foreign.join(", "));
    }
    if after.total() == 0 {
        bail!("no cell left after mapping at line {}", after.line);
    }
    let storage_cells: u64 = after.cells.iter().filter(|(cell, _)| library.storage.contains(*cell)).map(|(_, count)| count).sum();
    if storage_cells != register_bits {
        bail!("{register_bits} register bits before mapping but {storage_cells} storage cells of the library after");
    }

    Ok(Mapped { cells: after.cells, register_bits, storage_cells })
}

fn is_register(cell: &str) -> bool {
    ["$_DFF", "$_SDFF", "$_ALDFF", "$_DLATCH", "$_SR_", "$_FF_"].iter().any(|prefix| cell.starts_with(prefix))
}

/// Line indices of the top-level `N. Printing statistics.` headers; synth's own stat is numbered `N.M.`.
fn stat_sections(log: &str) -> Vec<usize> {
    log.lines()
        .enumerate()
        .filter(|(_, line)| {
            line.strip_suffix(". Printing statistics.")
                .is_some_and(|number| !number.is_empty() && number.chars().all(|c| c.is_ascii_digit()))
        })
        .map(|(index, _)| index)
        .collect()
}

/// The single module of the stat section starting at line index `start`, which must be `top`.
fn module_stat(log: &str, start: usize, top: &str) -> Result<Stat> {
    let lines: Vec<&str> = log.lines().collect();
    let end = lines[start + 1..]
        .iter()
        .position(|line| line.starts_with(|c: char| c.is_ascii_digit()) || line.starts_with("End of script"))
        .map_or(lines.len(), |offset| start + 1 + offset);
    let section = &lines[start..end];
    let line = start + 1;

    let modules: Vec<(usize, &str)> = section
        .iter()
        .enumerate()
        .filter_map(|(index, text)| {
            let name = text.trim().strip_prefix("=== ")?.strip_suffix(" ===")?;
            Some((index, name.trim_start_matches('\\')))
        })
        .collect();
    let [(header, module)] = modules[..] else {
        let names: Vec<&str> = modules.iter().map(|(_, name)| *name).collect();
        bail!("the stat at line {line} lists modules [{}], expected {top} alone", names.join(", "));
    };
    if module != top {
        bail!("the stat at line {line} is of module {module}, expected {top}");
    }

    // the `cells` total, then one line per type up to a blank line
    let body = &section[header + 1..];
    let total_at = body
        .iter()
        .position(|text| text.split_whitespace().last() == Some("cells"))
        .ok_or_else(|| anyhow!("the stat at line {line} has no cell total"))?;
    let total = count(body[total_at], line)?;
    let mut cells = BTreeMap::new();
    for text in body[total_at + 1..].iter().take_while(|text| !text.trim().is_empty()) {
        let fields: Vec<&str> = text.split_whitespace().collect();
        let (number, area, cell) = match fields[..] {
            [number, cell] => (number, None, cell),
            [number, area, cell] => (number, Some(area), cell),
            _ => bail!("cannot read `{}` in the stat at line {line}", text.trim()),
        };
        if let Some(area) = area
            && area != "-"
            && area.parse::<f64>().is_err()
        {
            bail!("cannot read the area in `{}` in the stat at line {line}", text.trim());
        }
        let number: u64 = number.parse().map_err(|_| anyhow!("cannot read the count in `{}` in the stat at line {line}", text.trim()))?;
        if cells.insert(cell.to_string(), number).is_some() {
            bail!("{cell} is listed twice in the stat at line {line}");
        }
    }
    let stat = Stat { line, module: module.to_string(), cells };
    if stat.total() != total {
        bail!("the stat at line {line} gives {total} cells but its types add up to {}", stat.total());
    }
    Ok(stat)
}

fn count(text: &str, line: usize) -> Result<u64> {
    text.split_whitespace()
        .next()
        .and_then(|number| number.parse().ok())
        .ok_or_else(|| anyhow!("cannot read the cell total `{}` in the stat at line {line}", text.trim()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn library() -> LibraryCells {
        let text = r#"library (x) {
  cell ("inv") { pin (A) { direction : input ; } }
  cell ("nand") { pin (A) { direction : input ; } }
  cell ("dfrtp") { ff (IQ, IQN) { clocked_on : "CLK" ; next_state : "D" ; } }
}"#;
        LibraryCells::of(&syntax::parse(text, "x").unwrap())
    }

    fn stat(number: usize, total: &str, types: &[&str]) -> String {
        let mut text = format!(
            "{number}. Printing statistics.\n\n=== top ===\n\n        +----------Local Count, excluding submodules.\n        | \n       10 wires\n       {total} cells\n"
        );
        for line in types {
            text.push_str(&format!("        {line}\n"));
        }
        text.push('\n');
        text
    }

    fn log(before: &[&str], after: &[&str]) -> String {
        let sum = |types: &[&str]| types.iter().filter_map(|t| t.split_whitespace().next()?.parse::<u64>().ok()).sum::<u64>();
        format!(
            "3.25. Printing statistics.\n\n=== top ===\n\n       99 cells\n        99   $_AND_\n\n{}5. Executing ABC pass.\n{}End of script.\n",
            stat(4, &sum(before).to_string(), before),
            stat(7, &format!("{}  12.5", sum(after)), after)
        )
    }

    const BEFORE: &[&str] = &["2   $_DFF_PN0_", "3   $_XOR_"];
    const AFTER: &[&str] = &["2   25.0   dfrtp", "5   3.75   nand", "1   3.75   inv"];

    #[test]
    fn clean_log_passes() {
        let mapped = judge(&log(BEFORE, AFTER), "top", &library()).unwrap();
        assert_eq!((mapped.register_bits, mapped.storage_cells, mapped.cells["nand"]), (2, 2, 5));
    }

    #[test]
    fn warning_or_error_fails() {
        for line in ["ABC: Warning: The network is combinational.", "ERROR: cannot be legalized"] {
            let text = log(BEFORE, AFTER).replace("5. Executing", &format!("{line}\n5. Executing"));
            assert!(judge(&text, "top", &library()).is_err(), "{line}");
        }
    }

    #[test]
    fn internal_cell_left_fails() {
        let after = ["2   25.0   dfrtp", "2   -   $_DFF_PN0_", "1   3.75   inv"];
        let error = judge(&log(&["4   $_DFF_PN0_"], &after), "top", &library()).unwrap_err();
        assert!(error.to_string().contains("2 $_DFF_PN0_"), "{error}");
    }

    #[test]
    fn missing_stat_fails() {
        let text = log(BEFORE, AFTER);
        let without = text.replace("7. Printing statistics.", "7. Executing OPT_CLEAN pass.");
        assert!(judge(&without, "top", &library()).is_err());
        assert!(judge(&text, "other", &library()).is_err());
    }

    #[test]
    fn garbled_counts_fail() {
        for after in [["2   25.0   dfrtp", "x5   3.75   nand"], ["2   25.0   dfrtp", "5   3.7.5   nand"], ["2   25.0   dfrtp", "5"]] {
            assert!(judge(&log(BEFORE, &after), "top", &library()).is_err(), "{after:?}");
        }
    }

    #[test]
    fn unequal_total_fails() {
        for total in ["7", "9"] {
            let text = log(BEFORE, AFTER).replace("       8  12.5 cells", &format!("       {total}  12.5 cells"));
            assert!(judge(&text, "top", &library()).is_err(), "{total}");
        }
    }

    #[test]
    fn unequal_registers_fail() {
        for before in [["1   $_DFF_PN0_", "3   $_XOR_"], ["3   $_DFFE_PN0P_", "3   $_XOR_"]] {
            assert!(judge(&log(&before, AFTER), "top", &library()).is_err(), "{before:?}");
        }
        let error = judge(&log(BEFORE, &["6   3.75   nand"]), "top", &library()).unwrap_err();
        assert!(error.to_string().contains("2 register bits"), "{error}");
    }
}
