//! Written files read back, and refused where they are damaged

use anyhow::{Result, anyhow, bail};
use std::collections::{BTreeMap, BTreeSet};

use std::path::Path;

use super::syntax::{Group, Item, Value, parse, read_file};

/// Attributes that hold a capacitance, a leakage or a transition, which is never below zero.
const NOT_NEGATIVE: [&str; 7] =
    ["capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition", "cell_leakage_power", "value"];

/// Tables whose entries are transitions, never below zero.
const TRANSITION_TABLES: [&str; 2] = ["rise_transition", "fall_transition"];

/// A written file read and checked, its errors naming the file.
pub fn read_written(path: &Path) -> Result<Group> {
    parse_written(&read_file(path)?, path)
}

/// A written file's text parsed and checked, its errors naming `path`.
pub fn parse_written(text: &str, path: &Path) -> Result<Group> {
    let library = parse(text, &path.display().to_string())?;
    check_written(&library).map_err(|e| anyhow!("{}: {e}", path.display()))?;
    Ok(library)
}

/// A written CELL.lib or CELL.noise.lib as our writer could have made it: every number finite,
/// every index strictly increasing, every table and row as long as its index, no timing group
/// twice, and no capacitance, leakage, transition or area coefficient below zero. An error names
/// the line and the cell; the caller names the file.
pub fn check_written(library: &Group) -> Result<()> {
    let mut templates: BTreeMap<&str, &Group> = BTreeMap::new();
    for item in &library.items {
        if let Item::Group(group) = item
            && group.kind.ends_with("_template")
        {
            let name = group.name().unwrap_or_default();
            if templates.insert(name, group).is_some() {
                bail!("line {}: template {name} is written twice", group.line);
            }
            indices(group).map_err(|e| anyhow!("line {}: template {name}: {e}", group.line))?;
        }
    }
    for cell in library.groups("cell") {
        let name = cell.name().unwrap_or_default();
        check_group(cell, &templates).map_err(|e| anyhow!("cell {name}: {e}"))?;
    }
    Ok(())
}

fn check_group(group: &Group, templates: &BTreeMap<&str, &Group>) -> Result<()> {
    let at = |e: anyhow::Error| anyhow!("line {}, {}: {e}", group.line, group.kind);
    for item in &group.items {
        if let Item::Simple { name, value } = item {
            let not_negative = NOT_NEGATIVE.contains(&name.as_str()) || name.ends_with("area_coefficient");
            if not_negative || name.ends_with("_coefficient") || name.starts_with("fogline_") {
                // a defined list (propagation's per-column figures) holds numbers too
                let numbers = if name.starts_with("fogline_") && value.text().contains(',') {
                    value.list().map_err(|e| at(anyhow!("{name}: {e}")))?
                } else {
                    vec![value.as_f64().map_err(|e| at(anyhow!("{name}: {e}")))?]
                };
                if let Some(number) = numbers.iter().find(|n| not_negative && **n < 0.0) {
                    return Err(at(anyhow!("{name} is {number}, below zero")));
                }
            }
        }
    }
    if group.complex("values").is_some() {
        let values = table(group, templates).map_err(at)?;
        if TRANSITION_TABLES.contains(&group.kind.as_str()) && values.iter().flatten().any(|v| *v < 0.0) {
            return Err(at(anyhow!("a transition below zero")));
        }
    }
    let mut pins = BTreeSet::new();
    for pin in group.groups("pin") {
        if !pins.insert(pin.name().unwrap_or_default()) {
            return Err(anyhow!("line {}: pin {} is written twice", pin.line, pin.name().unwrap_or_default()));
        }
    }
    let mut timing_keys = BTreeSet::new();
    for inner in group.groups("timing") {
        let key = timing_key(inner);
        if !timing_keys.insert(key.clone()) {
            return Err(anyhow!("line {}: a timing group from {} is written twice", inner.line, key.0));
        }
    }
    for item in &group.items {
        if let Item::Group(inner) = item {
            check_group(inner, templates)?;
        }
    }
    Ok(())
}

/// What tells one timing group of a pin from another: related pin, type, `when`, the kinds of
/// tables it holds and, in a noise file, the load of its curves.
fn timing_key(timing: &Group) -> (String, String, String, Vec<String>) {
    let text = |name: &str| timing.simple(name).map(|v| v.text().to_string()).unwrap_or_default();
    let tables = timing
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Group(table) => {
                let load = table.complex("index_2").and_then(|v| v.first()).map(Value::text).unwrap_or_default();
                Some(format!("{} {load}", table.kind))
            }
            _ => None,
        })
        .collect();
    (text("related_pin"), text("timing_type"), text("when"), tables)
}

/// A template's or table's own indices, each strictly increasing.
fn indices(group: &Group) -> Result<Vec<Vec<f64>>> {
    let mut out = Vec::new();
    for name in ["index_1", "index_2", "index_3"] {
        let Some(args) = group.complex(name) else { continue };
        let [value] = args.as_slice() else { bail!("{name} holds {} lists", args.len()) };
        let index = value.list().map_err(|e| anyhow!("{name}: {e}"))?;
        if index.is_empty() || index.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("{name} does not increase strictly: {}", value.text());
        }
        out.push(index);
    }
    Ok(out)
}

/// A table's values, checked against the lengths of its indices, its own or its template's.
fn table(group: &Group, templates: &BTreeMap<&str, &Group>) -> Result<Vec<Vec<f64>>> {
    let own = indices(group)?;
    let name = group.name().unwrap_or_default();
    let axes = if !own.is_empty() {
        own
    } else if name == "scalar" {
        // Liberty's own template of one value
        vec![vec![0.0]]
    } else {
        let template = templates.get(name).ok_or_else(|| anyhow!("no template {name}"))?;
        indices(template)?
    };
    let rows: Vec<Vec<f64>> = group
        .complex("values")
        .into_iter()
        .flatten()
        .enumerate()
        .map(|(at, row)| row.list().map_err(|e| anyhow!("row {}: {e}", at + 1)))
        .collect::<Result<_>>()?;
    let (count, length) = match axes.as_slice() {
        [first] => (1, first.len()),
        [first, second] => (first.len(), second.len()),
        // one row for every pair of the first two indices
        [first, second, third] => (first.len() * second.len(), third.len()),
        _ => bail!("{} indices", axes.len()),
    };
    if rows.len() != count {
        bail!("{} rows for an index of {count}", rows.len());
    }
    if let Some((at, row)) = rows.iter().enumerate().find(|(_, row)| row.len() != length) {
        bail!("row {} holds {} values for an index of {length}", at + 1, row.len());
    }
    Ok(rows)
}
