pub mod syntax;

use anyhow::{Context, Result, bail};
use std::path::Path;

use crate::kit::Header;
use crate::logic::{CellLogic, when_of, when_of_all};
use crate::timing::{CellTiming, Edge, Point, project};
use syntax::{Group, Item, Value, str, word};

pub const FILE_LIMIT: usize = 50 * 1024;
pub const DELAY_TEMPLATE: &str = "fogline_delay";
pub const ENERGY_TEMPLATE: &str = "fogline_energy";

/// Four significant digits, plain decimal.
pub fn number(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return "0".to_string();
    }
    let exponent = value.abs().log10().floor() as i32;
    let decimals = (3 - exponent).max(0) as usize;
    let text = format!("{value:.decimals$}");
    if text.contains('.') {
        let trimmed = text.trim_end_matches('0').trim_end_matches('.');
        if trimmed.is_empty() || trimmed == "-" { "0".to_string() } else { trimmed.to_string() }
    } else {
        text
    }
}

fn list(values: &[f64]) -> Value {
    str(&values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", "))
}

/// Header items copied from the kit's own header for that corner.
const HEADER_SIMPLE: [&str; 27] = [
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "default_cell_leakage_power",
    "default_fanout_load",
    "default_inout_pin_cap",
    "default_input_pin_cap",
    "default_output_pin_cap",
    "default_max_transition",
    "default_leakage_power_density",
    "default_operating_conditions",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "revision",
];

pub fn library_group(name: &str, header: &Header) -> Result<Group> {
    let kit = &header.group;
    let mut library = Group::new("library", &[name]);
    library.push_complex("technology", vec![word("cmos")]);
    for simple in HEADER_SIMPLE {
        match kit.simple(simple) {
            Some(value) => library.push_simple(simple, value.clone()),
            None => bail!("kit header lacks {simple}"),
        }
    }
    for item in &kit.items {
        match item {
            Item::Complex { name, .. } if name == "capacitive_load_unit" || name == "voltage_map" => {
                library.items.push(item.clone())
            }
            Item::Group(group) if group.kind == "operating_conditions" => library.items.push(item.clone()),
            _ => {}
        }
    }
    let mut delay = Group::new("lu_table_template", &[DELAY_TEMPLATE]);
    delay.push_simple("variable_1", word("input_net_transition"));
    delay.push_simple("variable_2", word("total_output_net_capacitance"));
    delay.push_complex("index_1", vec![str("1, 2")]);
    delay.push_complex("index_2", vec![str("1, 2")]);
    library.push_group(delay);
    let mut energy = Group::new("power_lut_template", &[ENERGY_TEMPLATE]);
    energy.push_simple("variable_1", word("input_transition_time"));
    energy.push_simple("variable_2", word("total_output_net_capacitance"));
    energy.push_complex("index_1", vec![str("1, 2")]);
    energy.push_complex("index_2", vec![str("1, 2")]);
    library.push_group(energy);
    Ok(library)
}

fn table(kind: &str, template: &str, transitions: &[f64], loads: &[f64], values: &[Vec<f64>]) -> Group {
    let mut group = Group::new(kind, &[template]);
    group.push_complex("index_1", vec![list(transitions)]);
    group.push_complex("index_2", vec![list(loads)]);
    group.push_complex("values", values.iter().map(|row| list(row)).collect());
    group
}

pub struct Units {
    pub time: f64,
    pub capacitance: f64,
    pub leakage: f64,
}

impl Units {
    pub fn of(header: &Header) -> Units {
        Units { time: header.time_unit, capacitance: header.capacitance_unit, leakage: header.leakage_unit }
    }

    /// Internal energy in Liberty's unit of capacitance times voltage squared (1 V here).
    pub fn energy(&self) -> f64 {
        self.capacitance
    }
}

pub fn cell_group(kit_name: &str, area: f64, logic: &CellLogic, timing: &CellTiming, units: &Units) -> Group {
    let mut cell = Group::new("cell", &[kit_name]);
    cell.push_simple("area", word(&number(area)));
    let mean = timing.leakage.iter().map(|(_, p)| p).sum::<f64>() / timing.leakage.len() as f64;
    cell.push_simple("cell_leakage_power", word(&number(mean / units.leakage)));
    for (vector, power) in &timing.leakage {
        let mut leakage = Group::new("leakage_power", &[]);
        leakage.push_simple("value", word(&number(power / units.leakage)));
        leakage.push_simple("when", str(&when_of(vector)));
        cell.push_group(leakage);
    }
    for (name, kind) in [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")] {
        let mut pg = Group::new("pg_pin", &[name]);
        pg.push_simple("pg_type", word(kind));
        if kind.ends_with("well") {
            pg.push_simple("physical_connection", word("device_layer"));
        }
        pg.push_simple("voltage_name", str(name));
        cell.push_group(pg);
    }

    for input in &logic.inputs {
        let (rise, fall) = timing.capacitance[input];
        let mut pin = Group::new("pin", &[input]);
        pin.push_simple("direction", word("input"));
        pin.push_simple("capacitance", word(&number((rise + fall) / 2.0 / units.capacitance)));
        pin.push_simple("rise_capacitance", word(&number(rise / units.capacitance)));
        pin.push_simple("fall_capacitance", word(&number(fall / units.capacitance)));
        pin.push_simple("related_ground_pin", str("VGND"));
        pin.push_simple("related_power_pin", str("VPWR"));
        cell.push_group(pin);
    }

    let transitions: Vec<f64> = timing.grid.transitions.iter().map(|t| t / units.time).collect();
    let loads: Vec<f64> = timing.grid.loads.iter().map(|c| c / units.capacitance).collect();
    for output in &logic.outputs {
        let mut pin = Group::new("pin", &[output]);
        pin.push_simple("direction", word("output"));
        pin.push_simple("function", str(&logic.functions[output]));
        pin.push_simple("max_capacitance", word(&number(timing.max_capacitance / units.capacitance)));
        pin.push_simple("max_transition", word(&number(crate::timing::TRANSITION_MAX / units.time)));
        pin.push_simple("related_ground_pin", str("VGND"));
        pin.push_simple("related_power_pin", str("VPWR"));
        for group in timing.groups.iter().filter(|g| &g.output == output) {
            let scaled = |field: fn(&Point) -> f64, scale: f64| -> Vec<Vec<f64>> {
                project(&group.table, field).into_iter().map(|row| row.into_iter().map(|v| v / scale).collect()).collect()
            };
            let when = when_of_all(&group.states);
            let (edge, delay, slew, energy): (&str, fn(&Point) -> f64, fn(&Point) -> f64, fn(&Point) -> f64) =
                match group.edge {
                    Edge::Rise => ("rise", |p| p.delay_rise, |p| p.slew_rise, |p| p.energy_rise),
                    Edge::Fall => ("fall", |p| p.delay_fall, |p| p.slew_fall, |p| p.energy_fall),
                };
            let mut arc = Group::new("timing", &[]);
            arc.push_simple("related_pin", str(&group.related));
            arc.push_simple("timing_sense", word(group.sense.liberty()));
            arc.push_simple("timing_type", word("combinational"));
            arc.push_simple("when", str(&when));
            arc.push_simple("sdf_cond", str(&when));
            arc.push_group(table(&format!("cell_{edge}"), DELAY_TEMPLATE, &transitions, &loads, &scaled(delay, units.time)));
            arc.push_group(table(&format!("{edge}_transition"), DELAY_TEMPLATE, &transitions, &loads, &scaled(slew, units.time)));
            pin.push_group(arc);

            let mut power = Group::new("internal_power", &[]);
            power.push_simple("related_pin", str(&group.related));
            power.push_simple("when", str(&when));
            power.push_group(table(&format!("{edge}_power"), ENERGY_TEMPLATE, &transitions, &loads, &scaled(energy, units.energy())));
            pin.push_group(power);
        }
        cell.push_group(pin);
    }
    cell
}

pub fn write_file(path: &Path, first_comment: &str, library: &Group) -> Result<usize> {
    let text = format!("/* {first_comment} */\n{}", syntax::write(library));
    if text.len() >= FILE_LIMIT {
        bail!("{} would be {} bytes, at or over the limit of {FILE_LIMIT}", path.display(), text.len());
    }
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(path, &text).with_context(|| format!("writing {}", path.display()))?;
    Ok(text.len())
}

/// Merges per-cell files of one library and corner. Their headers must agree item for item.
pub fn merge(name: &str, files: &[std::path::PathBuf]) -> Result<Group> {
    if files.is_empty() {
        bail!("no per-cell Liberty files to merge");
    }
    let mut merged: Option<Group> = None;
    let mut header_of_first: Vec<Item> = Vec::new();
    for file in files {
        let text = syntax::read_file(file)?;
        let library = syntax::parse(&text, &file.display().to_string())?;
        let (cells, header): (Vec<Item>, Vec<Item>) = library
            .items
            .into_iter()
            .filter(|item| !matches!(item, Item::Comment(_)))
            .partition(|item| matches!(item, Item::Group(g) if g.kind == "cell"));
        if cells.is_empty() {
            bail!("{} holds no cell", file.display());
        }
        match &mut merged {
            None => {
                let mut group = Group::new("library", &[name]);
                group.items = header.clone();
                header_of_first = header;
                group.items.extend(cells);
                merged = Some(group);
            }
            Some(group) => {
                if header != header_of_first {
                    bail!("the header of {} differs from that of {}", file.display(), files[0].display());
                }
                for cell in cells {
                    let Item::Group(ref g) = cell else { unreachable!() };
                    if group.group("cell", g.name().unwrap_or_default()).is_some() {
                        bail!("cell {} appears twice", g.name().unwrap_or_default());
                    }
                    group.items.push(cell);
                }
            }
        }
    }
    Ok(merged.expect("at least one file"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn four_significant_digits() {
        assert_eq!(number(0.0123456), "0.01235");
        assert_eq!(number(1.23456), "1.235");
        assert_eq!(number(1234.56), "1235");
        assert_eq!(number(-0.5), "-0.5");
        assert_eq!(number(0.0), "0");
        assert_eq!(number(2.0), "2");
        assert_eq!(number(9.99996), "10");
        assert_eq!(number(1.5e-6), "0.0000015");
    }

    #[test]
    fn file_limit_just_past_its_value() {
        let dir = std::env::temp_dir().join(format!("fogline-size-{}", std::process::id()));
        let mut library = Group::new("library", &["x"]);
        let comment = "made by a test";
        let overhead = format!("/* {comment} */\n{}", syntax::write(&library)).len();
        let line = "revision : 1 ;";
        let _ = line;
        // pad with a comment item to land one byte under and at the limit
        let pad = FILE_LIMIT - 1 - overhead;
        library.push_comment(&"x".repeat(pad.saturating_sub(8)));
        let size = format!("/* {comment} */\n{}", syntax::write(&library)).len();
        let adjust = FILE_LIMIT as i64 - 1 - size as i64;
        if let Some(Item::Comment(text)) = library.items.last_mut() {
            let new_len = (text.len() as i64 + adjust) as usize;
            *text = "x".repeat(new_len);
        }
        let under = write_file(&dir.join("under.lib"), comment, &library).unwrap();
        assert_eq!(under, FILE_LIMIT - 1);
        if let Some(Item::Comment(text)) = library.items.last_mut() {
            text.push('x');
        }
        assert!(write_file(&dir.join("at.lib"), comment, &library).is_err());
        std::fs::remove_dir_all(&dir).ok();
    }
}
