use anyhow::{Context, Result, anyhow, bail};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use crate::liberty::syntax::{self, Group};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Library {
    Hd,
    Hdll,
}

impl Library {
    pub fn parse(name: &str) -> Result<Library> {
        match name {
            "hd" => Ok(Library::Hd),
            "hdll" => Ok(Library::Hdll),
            other => bail!("unknown library {other}: the kit on this machine has hd and hdll"),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Library::Hd => "hd",
            Library::Hdll => "hdll",
        }
    }

    pub fn prefix(self) -> &'static str {
        match self {
            Library::Hd => "sky130_fd_sc_hd__",
            Library::Hdll => "sky130_fd_sc_hdll__",
        }
    }

    pub fn kit_name(self, cell: &str) -> String {
        format!("{}{}", self.prefix(), cell)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub section: String,
    pub vdd: f64,
    pub temp: f64,
}

pub fn corner(name: &str) -> Result<Corner> {
    let (section, vdd, temp) = match name {
        "tt_025C_1v80" => ("tt", 1.80, 25.0),
        "ss_n40C_1v44" => ("ss", 1.44, -40.0),
        "ff_100C_1v95" => ("ff", 1.95, 100.0),
        other => bail!("unknown corner {other}: both libraries ship tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95"),
    };
    Ok(Corner { name: name.to_string(), section: section.to_string(), vdd, temp })
}

#[derive(Debug, Clone)]
pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    pub fn from_env() -> Kit {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        Kit { root: PathBuf::from(root) }
    }

    pub fn combined_lib(&self) -> PathBuf {
        self.root.join("sky130A/libs.tech/combined/sky130.lib.spice")
    }

    pub fn netlist(&self, library: Library) -> PathBuf {
        match library {
            Library::Hd => self.root.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
            Library::Hdll => self.root.join("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"),
        }
    }

    pub fn liberty(&self, library: Library, corner: &str) -> PathBuf {
        match library {
            Library::Hd => self
                .root
                .join(format!("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib")),
            Library::Hdll => self
                .root
                .join(format!("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz")),
        }
    }

    pub fn lef(&self, library: Library) -> PathBuf {
        match library {
            Library::Hd => self.root.join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"),
            Library::Hdll => self.root.join("sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef"),
        }
    }

    /// The `.param` and `.include` lines of one section of the combined model library,
    /// with the includes made absolute.
    pub fn model_lines(&self, section: &str) -> Result<Vec<String>> {
        let path = self.combined_lib();
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        model_lines_from(&text, &path, section)
    }
}

pub fn model_lines_from(text: &str, path: &Path, section: &str) -> Result<Vec<String>> {
    let base = path.parent().unwrap_or(Path::new("."));
    let mut inside = false;
    let mut lines = Vec::new();
    for (number, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let lower = line.to_ascii_lowercase();
        let words: Vec<&str> = lower.split_whitespace().collect();
        if !inside {
            if words.len() == 2 && words[0] == ".lib" && words[1] == section {
                inside = true;
            }
            continue;
        }
        if words.first() == Some(&".endl") {
            if lines.is_empty() {
                bail!("section {section} of {} is empty", path.display());
            }
            return Ok(lines);
        }
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if words[0] == ".param" {
            lines.push(line.to_string());
        } else if words[0] == ".include" {
            let file = line.split_whitespace().nth(1).ok_or_else(|| {
                anyhow!("{}:{}: .include without a file", path.display(), number + 1)
            })?;
            let file = file.trim_matches(|c| c == '"' || c == '\'');
            let full = base.join(file);
            if !full.exists() {
                bail!("{}:{}: included file {} does not exist", path.display(), number + 1, full.display());
            }
            lines.push(format!(".include {}", full.display()));
        } else {
            bail!("{}:{}: unexpected line in section {section}: {line}", path.display(), number + 1);
        }
    }
    if inside {
        bail!("section {section} of {} has no .endl", path.display());
    }
    bail!("no section {section} in {}", path.display())
}

/// Every model file that the corner's lines include, followed through their own includes to the
/// end, each with the SHA-256 of its contents, in the order first reached. The cache key holds
/// them, so an edit to any model file misses the cache, whatever its size. The files of one list
/// of lines are read and hashed once a process.
pub fn model_files(lines: &[String]) -> Result<Vec<(String, String)>> {
    static KNOWN: Mutex<BTreeMap<Vec<String>, Vec<(String, String)>>> = Mutex::new(BTreeMap::new());
    let mut known = KNOWN.lock().map_err(|_| anyhow!("the model hashes are poisoned"))?;
    if let Some(files) = known.get(lines) {
        return Ok(files.clone());
    }
    let files: Vec<(String, String)> = included_files(lines)?.iter().map(|(path, bytes)| (path.display().to_string(), sha256(bytes))).collect();
    known.insert(lines.to_vec(), files.clone());
    Ok(files)
}

/// The files that `.include` lines reach from the corner's lines, depth first, each once, with
/// their contents.
pub fn included_files(lines: &[String]) -> Result<Vec<(PathBuf, Vec<u8>)>> {
    let mut reached = Vec::new();
    for line in lines {
        if let Some(path) = include_of(line, Path::new("/")) {
            follow(&path, &mut reached, 0)?;
        }
    }
    Ok(reached)
}

fn include_of(line: &str, base: &Path) -> Option<PathBuf> {
    let trimmed = line.trim_start();
    let keyword = trimmed.get(..".include".len())?;
    if !keyword.eq_ignore_ascii_case(".include") {
        return None;
    }
    let rest = trimmed[".include".len()..].trim().trim_matches(|c| c == '"' || c == '\'');
    (!rest.is_empty()).then(|| base.join(rest))
}

fn follow(path: &Path, reached: &mut Vec<(PathBuf, Vec<u8>)>, depth: usize) -> Result<()> {
    if depth > 16 {
        bail!("model includes nest deeper than 16 at {}", path.display());
    }
    if reached.iter().any(|(known, _)| known == path) {
        return Ok(());
    }
    let bytes = std::fs::read(path).with_context(|| format!("reading model file {}", path.display()))?;
    let included: Vec<PathBuf> = {
        let base = path.parent().unwrap_or(Path::new("/"));
        String::from_utf8_lossy(&bytes).lines().filter_map(|line| include_of(line, base)).collect()
    };
    reached.push((path.to_path_buf(), bytes));
    for file in included {
        follow(&file, reached, depth + 1)?;
    }
    Ok(())
}

pub fn sha256(bytes: &[u8]) -> String {
    Sha256::digest(bytes).iter().map(|b| format!("{b:02x}")).collect()
}

#[derive(Debug, Clone)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
}

/// What the kit's Liberty header contributes: units, thresholds, derate, driver waveform and
/// operating conditions. The group is kept so the writer can copy those items as they are.
#[derive(Debug, Clone)]
pub struct Header {
    pub group: Group,
    pub thresholds: Thresholds,
    pub slew_derate: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub time_unit: f64,
    pub capacitance_unit: f64,
    pub leakage_unit: f64,
    pub ramp_waveform: bool,
}

fn percent(group: &Group, name: &str) -> Result<f64> {
    let value = group.simple(name).ok_or_else(|| anyhow!("kit header lacks {name}"))?;
    Ok(value.as_f64()? / 100.0)
}

fn number(group: &Group, name: &str) -> Result<f64> {
    group.simple(name).ok_or_else(|| anyhow!("kit header lacks {name}"))?.as_f64()
}

fn unit(text: &str, base: &str) -> Result<f64> {
    let text = text.trim().to_ascii_lowercase();
    let stem = text
        .strip_suffix(base)
        .ok_or_else(|| anyhow!("unit {text} is not in {base}"))?;
    let (number, prefix) = match stem.find(|c: char| c.is_ascii_alphabetic()) {
        Some(at) => (&stem[..at], &stem[at..]),
        None => (stem, ""),
    };
    let scale = match prefix {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        other => bail!("unknown unit prefix {other} in {text}"),
    };
    let number: f64 = if number.is_empty() { 1.0 } else { number.parse()? };
    Ok(number * scale)
}

impl Header {
    pub fn read(path: &Path) -> Result<Header> {
        let text = syntax::read_file(path)?;
        let group = syntax::parse_header(&text, &path.display().to_string())?;
        Header::from_group(group).with_context(|| format!("reading the header of {}", path.display()))
    }

    pub fn from_group(group: Group) -> Result<Header> {
        let thresholds = Thresholds {
            input_rise: percent(&group, "input_threshold_pct_rise")?,
            input_fall: percent(&group, "input_threshold_pct_fall")?,
            output_rise: percent(&group, "output_threshold_pct_rise")?,
            output_fall: percent(&group, "output_threshold_pct_fall")?,
            slew_lower_rise: percent(&group, "slew_lower_threshold_pct_rise")?,
            slew_upper_rise: percent(&group, "slew_upper_threshold_pct_rise")?,
            slew_lower_fall: percent(&group, "slew_lower_threshold_pct_fall")?,
            slew_upper_fall: percent(&group, "slew_upper_threshold_pct_fall")?,
        };
        let time_unit = unit(group.simple("time_unit").ok_or_else(|| anyhow!("kit header lacks time_unit"))?.text(), "s")?;
        let leakage_unit = unit(
            group.simple("leakage_power_unit").ok_or_else(|| anyhow!("kit header lacks leakage_power_unit"))?.text(),
            "w",
        )?;
        let load = group
            .complex("capacitive_load_unit")
            .ok_or_else(|| anyhow!("kit header lacks capacitive_load_unit"))?;
        if load.len() != 2 {
            bail!("capacitive_load_unit needs two values");
        }
        let capacitance_unit = load[0].as_f64()? * unit(load[1].text(), "f")?;

        // A waveform that is not the straight ramp would change every bench's input edge.
        let ramp_waveform = match group.groups("normalized_driver_waveform").next() {
            None => true,
            Some(waveform) => waveform_is_ramp(waveform)?,
        };

        Ok(Header {
            slew_derate: number(&group, "slew_derate_from_library")?,
            nom_voltage: number(&group, "nom_voltage")?,
            nom_temperature: number(&group, "nom_temperature")?,
            thresholds,
            time_unit,
            capacitance_unit,
            leakage_unit,
            ramp_waveform,
            group,
        })
    }

    /// Full 0-100 % time of the straight input ramp for a table transition value, in seconds.
    pub fn ramp_time(&self, transition: f64) -> f64 {
        let t = &self.thresholds;
        let span = (t.slew_upper_rise - t.slew_lower_rise).max(t.slew_upper_fall - t.slew_lower_fall);
        transition * self.slew_derate / span
    }
}

fn waveform_is_ramp(group: &Group) -> Result<bool> {
    let transitions = group.complex("index_1").ok_or_else(|| anyhow!("driver waveform lacks index_1"))?;
    let voltages = group.complex("index_2").ok_or_else(|| anyhow!("driver waveform lacks index_2"))?;
    let transitions = transitions[0].list()?;
    let voltages = voltages[0].list()?;
    let values = group.complex("values").ok_or_else(|| anyhow!("driver waveform lacks values"))?;
    for (row, transition) in values.iter().zip(&transitions) {
        let times = row.list()?;
        for (time, voltage) in times.iter().zip(&voltages) {
            // straight ramp between 20 and 80 %, scaled by the derate of 1.0; the kit rounds
            // its times to about six digits
            let expected = transition * voltage / 0.6;
            if (time - expected).abs() > 1e-5 * transition {
                return Ok(false);
            }
        }
    }
    Ok(true)
}

/// Cell area from the kit's LEF, SIZE x BY y.
pub fn lef_area(lef: &Path, cell: &str) -> Result<f64> {
    let text = std::fs::read_to_string(lef).with_context(|| format!("reading {}", lef.display()))?;
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] => inside = *name == cell,
            ["SIZE", x, "BY", y, ..] if inside => {
                let y = y.trim_end_matches(';');
                return Ok(x.parse::<f64>()? * y.parse::<f64>()?);
            }
            _ => {}
        }
    }
    bail!("no SIZE for {cell} in {}", lef.display())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn tt_section_resolves_to_existing_files_in_order() {
        let kit = Kit::from_env();
        let lines = kit.model_lines("tt").unwrap();
        let includes: Vec<&String> = lines.iter().filter(|l| l.starts_with(".include")).collect();
        assert!(includes[0].ends_with("continuous/parameters_fet_tt.spice"));
        assert!(includes.iter().any(|l| l.ends_with("continuous/models_fet.spice")));
        assert!(lines[0].starts_with(".param"));
        for corner in ["ss", "ff"] {
            let lines = kit.model_lines(corner).unwrap();
            assert!(lines.iter().any(|l| l.ends_with(&format!("parameters_fet_{corner}.spice"))));
        }
    }

    #[test]
    fn missing_or_garbled_sections_fail() {
        let path = Path::new("/nonexistent/sky130.lib.spice");
        assert!(model_lines_from(".lib tt\n.include a.spice\n.endl tt\n", path, "tt").is_err());
        assert!(model_lines_from(".lib tt\n.param a=1\n", path, "tt").is_err());
        assert!(model_lines_from(".lib tt\n.param a=1\n.endl\n", path, "nokit").is_err());
        assert!(model_lines_from(".lib tt\nR1 a b 1\n.endl\n", path, "tt").is_err());
    }

    #[test]
    fn unknown_corner_and_library_fail() {
        assert!(corner("tt_025C_1v80").is_ok());
        assert!(corner("tt_100C_1v80").is_err());
        assert!(Library::parse("nokit").is_err());
    }

    #[test]
    fn headers_of_both_libraries() {
        let kit = Kit::from_env();
        let hd = Header::read(&kit.liberty(Library::Hd, "tt_025C_1v80")).unwrap();
        assert_eq!(hd.slew_derate, 1.0);
        assert!(hd.ramp_waveform);
        assert_eq!(hd.time_unit, 1e-9);
        assert!((hd.capacitance_unit - 1e-12).abs() < 1e-24);
        assert_eq!(hd.leakage_unit, 1e-9);
        assert!((hd.ramp_time(1.5e-9) - 2.5e-9).abs() < 1e-15);
        let hdll = Header::read(&kit.liberty(Library::Hdll, "tt_025C_1v80")).unwrap();
        assert_eq!(hdll.slew_derate, 0.75);
        assert!(hdll.ramp_waveform);
        assert_eq!(hdll.thresholds.slew_lower_rise, 0.2);
        assert!((hdll.ramp_time(1.0e-9) - 1.25e-9).abs() < 1e-15);
    }

    #[test]
    fn areas_from_lef() {
        let kit = Kit::from_env();
        let hd = lef_area(&kit.lef(Library::Hd), "sky130_fd_sc_hd__a21oi_2").unwrap();
        assert!((hd - 3.22 * 2.72).abs() < 1e-6, "{hd}");
        assert!(lef_area(&kit.lef(Library::Hd), "sky130_fd_sc_hd__nokit_1").is_err());
    }
}
