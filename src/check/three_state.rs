//! Disable delays and the disabled capacitance of a written three-state cell, run again

use anyhow::{Context, Result, anyhow, bail};
use std::path::Path;

use crate::liberty::cell::{DISABLE_PULL_OHMS, DISABLE_SHARE};
use crate::liberty::reader::read_written;
use crate::liberty::syntax::{Group, unit};
use crate::liberty::table::{ARCS_ABS, ARCS_PCT};
use crate::liberty::{interpolate, within};
use crate::logic::{self, parse_expr};
use crate::run::{Job, Runner};
use super::{Setup, Unit, Verdict, check_head, conclude};

/// Bound of the disabled capacitance against the second method, as a factor either way.
pub const CAPACITANCE_FACTOR: f64 = 1.1;
/// DC biases of the small-signal capacitance, evenly from ground to VDD.
const BIASES: usize = 11;

/// One three_state_disable table of a written cell, in seconds and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct DisableTable {
    pub related: String,
    pub output: String,
    /// Side pins and their levels, from the group's `when`
    pub state: Vec<(String, bool)>,
    /// The output leaves its high level (cell_fall) or its low level (cell_rise)
    pub from_high: bool,
    /// The related pin falls to disable
    pub falling: bool,
    pub transitions: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// A three-state output of a written cell with its capacitance (rise, fall) in farads.
#[derive(Debug, Clone, PartialEq)]
pub struct FloatingPin {
    pub name: String,
    pub three_state: String,
    pub capacitance: (f64, f64),
}

/// Where a table is judged: its middle grid point, and the centre of the grid cell beside it.
pub fn points(table: &DisableTable) -> Result<[(f64, f64, &'static str); 2]> {
    let (nt, nl) = (table.transitions.len(), table.loads.len());
    if nt < 2 || nl < 2 {
        bail!("the disable table of {} has a {nt} by {nl} grid, too small to judge between points", table.related);
    }
    let (i, j) = ((nt - 1) / 2, (nl - 1) / 2);
    Ok([
        (table.transitions[i], table.loads[j], "grid point"),
        (
            (table.transitions[i] + table.transitions[i + 1]) / 2.0,
            (table.loads[j] + table.loads[j + 1]) / 2.0,
            "between grid points",
        ),
    ])
}

/// The table's value at a point, as STA tools interpolate it.
pub fn table_value(table: &DisableTable, transition: f64, load: f64) -> f64 {
    interpolate(&table.transitions, &table.loads, &table.values, transition, load)
}

/// A disable delay within 5 % or 2 ps of the direct run.
pub fn delay_agrees(table: f64, direct: f64) -> bool {
    within(table, direct, ARCS_PCT, ARCS_ABS)
}

/// A capacitance within the factor of the second method, either way.
pub fn capacitance_agrees(written: f64, second: f64) -> bool {
    written > 0.0 && second > 0.0 && written / second <= CAPACITANCE_FACTOR && second / written <= CAPACITANCE_FACTOR
}

fn number(group: &Group, name: &str) -> Result<f64> {
    group
        .simple(name)
        .ok_or_else(|| anyhow!("{} {} lacks {name}", group.kind, group.name().unwrap_or_default()))?
        .as_f64()
}

fn index(template: &Group, name: &str) -> Result<Vec<f64>> {
    template
        .complex(name)
        .and_then(|values| values.first())
        .ok_or_else(|| anyhow!("template {} lacks {name}", template.name().unwrap_or_default()))?
        .list()
}

/// A `when` of single literals joined by `&`, such as "!A&B".
fn state_of(when: &str) -> Result<Vec<(String, bool)>> {
    if when.trim().is_empty() {
        return Ok(Vec::new());
    }
    when.split('&')
        .map(|literal| {
            let literal = literal.trim();
            let (name, level) = match literal.strip_prefix('!') {
                Some(name) => (name, false),
                None => (literal, true),
            };
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                bail!("the disable check takes a `when` of single pins, not {when:?}");
            }
            Ok((name.to_string(), level))
        })
        .collect()
}

/// The three-state outputs and disable tables of one cell of a written library, in seconds and
/// farads by the library's units. A cell with no three-state output, or one with no disable
/// table, fails.
pub fn read(library: &Group, cell_name: &str) -> Result<(Vec<FloatingPin>, Vec<DisableTable>)> {
    let time = unit(library.simple("time_unit").ok_or_else(|| anyhow!("the library lacks time_unit"))?.text())?;
    let capacitance = match library.complex("capacitive_load_unit") {
        Some(values) if values.len() == 2 => {
            values[0].as_f64()? * unit(&format!("1{}", values[1].text()))?
        }
        _ => bail!("the library lacks capacitive_load_unit"),
    };
    let cell = library.group("cell", cell_name).ok_or_else(|| anyhow!("the library holds no cell {cell_name}"))?;
    let mut floating = Vec::new();
    let mut tables = Vec::new();
    for pin in cell.groups("pin") {
        let Some(condition) = pin.simple("three_state") else { continue };
        let name = pin.name().unwrap_or_default().to_string();
        parse_expr(condition.text()).with_context(|| format!("three_state of {name}"))?;
        floating.push(FloatingPin {
            name: name.clone(),
            three_state: condition.text().to_string(),
            capacitance: (
                number(pin, "rise_capacitance")? * capacitance,
                number(pin, "fall_capacitance")? * capacitance,
            ),
        });
        for timing in pin.groups("timing") {
            if timing.simple("timing_type").map(|v| v.text()) != Some("three_state_disable") {
                continue;
            }
            let related = timing.simple("related_pin").ok_or_else(|| anyhow!("a disable group of {name} lacks related_pin"))?;
            let falling = match timing.simple("timing_sense").map(|v| v.text()) {
                Some("negative_unate") => true,
                Some("positive_unate") => false,
                other => bail!("the disable group of {name} from {} has timing_sense {other:?}", related.text()),
            };
            let state = state_of(timing.simple("when").map(|v| v.text()).unwrap_or(""))?;
            let mut found = false;
            for (kind, from_high) in [("cell_fall", true), ("cell_rise", false)] {
                let Some(table) = timing.groups(kind).next() else { continue };
                found = true;
                let template_name = table.name().ok_or_else(|| anyhow!("{kind} of {name} names no template"))?;
                let template = library
                    .group("lu_table_template", template_name)
                    .ok_or_else(|| anyhow!("no lu_table_template {template_name}"))?;
                let values: Vec<Vec<f64>> = table
                    .complex("values")
                    .ok_or_else(|| anyhow!("{kind} of {name} has no values"))?
                    .iter()
                    .map(|row| Ok(row.list()?.into_iter().map(|v| v * time).collect()))
                    .collect::<Result<_>>()?;
                let transitions: Vec<f64> = index(template, "index_1")?.into_iter().map(|v| v * time).collect();
                let loads: Vec<f64> = index(template, "index_2")?.into_iter().map(|v| v * capacitance).collect();
                if values.len() != transitions.len() || values.iter().any(|row| row.len() != loads.len()) {
                    bail!("{kind} of {name} from {} does not match its template {template_name}", related.text());
                }
                tables.push(DisableTable {
                    related: related.text().to_string(),
                    output: name.clone(),
                    state: state.clone(),
                    from_high,
                    falling,
                    transitions,
                    loads,
                    values,
                });
            }
            if !found {
                bail!("the disable group of {name} from {} holds no cell_rise or cell_fall", related.text());
            }
        }
    }
    if floating.is_empty() {
        bail!("{cell_name} has no three-state output");
    }
    if tables.is_empty() {
        bail!("{cell_name} has no three_state_disable table");
    }
    Ok((floating, tables))
}

impl Setup<'_> {
    fn head(&self, title: &str) -> String {
        check_head("three-state", title, self.cell, self.ports, self.netlist, self.models, self.corner)
    }

    /// A transient of its own: the related pin ramps from its enabling level over the library's
    /// ramp for this transition, the output has the load and the pull resistor to the rail it
    /// heads for, and the delay runs from the pin's threshold until the output has moved the
    /// disable share of VDD from its level before the edge.
    pub fn disable_deck(&self, table: &DisableTable, transition: f64, load: f64) -> String {
        let vdd = self.corner.vdd;
        let ramp = self.header.ramp_time(transition);
        let (start, end) = if table.falling { (vdd, 0.0) } else { (0.0, vdd) };
        let t0 = 100e-12;
        let stop = t0 + ramp + 2e-9 + 3.0 * DISABLE_PULL_OHMS * (load + 50e-15);
        let threshold = if table.falling { self.header.thresholds.input_fall } else { self.header.thresholds.input_rise } * vdd;
        let pulled = if table.from_high { 0.0 } else { vdd };
        let (direction, moved) = if table.from_high { ("fall", -DISABLE_SHARE * vdd) } else { ("rise", DISABLE_SHARE * vdd) };
        let mut deck = self.head(&format!("{} {} disable", table.related, table.output));
        deck.push_str(&format!("Vrelated {} 0 pwl(0 {start} {t0:e} {start} {:e} {end})\n", table.related, t0 + ramp));
        for (pin, level) in &table.state {
            deck.push_str(&format!("Vside_{pin} {pin} 0 {}\n", if *level { vdd } else { 0.0 }));
        }
        deck.push_str(&format!("Cload {} 0 {load:e}\nRpull {} pulled {DISABLE_PULL_OHMS:e}\nVpulled pulled 0 {pulled}\n", table.output, table.output));
        deck.push_str(&format!(
            ".control\ntran 0.2p {stop:e}\nmeas tran zb find v({out}) at={:e}\nlet level = zb + {moved}\nmeas tran tz when v({out})=$&level {direction}=LAST\nmeas tran ti when v({related})={threshold} {}=1\nlet dl = tz - ti\necho \"delay = $&dl\"\necho \"driven = $&zb\"\n.endc\n.end\n",
            t0 / 2.0,
            if table.falling { "fall" } else { "rise" },
            out = table.output,
            related = table.related,
        ));
        deck
    }

    /// Small-signal capacitance of the floating output, averaged over biases across the swing,
    /// for each vector that floats it: the AC current of a 1 MHz source on the output over its
    /// angular frequency. The average over the swing is what charge over swing measures.
    pub fn ac_deck(&self, pin: &str, vector: &[(String, bool)], biases: usize) -> String {
        let vdd = self.corner.vdd;
        let mut deck = self.head(&format!("{pin} capacitance"));
        for (name, level) in vector {
            deck.push_str(&format!("Vside_{name} {name} 0 {}\n", if *level { vdd } else { 0.0 }));
        }
        deck.push_str(&format!("Vprobe {pin} 0 dc 0 ac 1\n.control\n"));
        for k in 0..biases {
            let bias = vdd * k as f64 / (biases - 1) as f64;
            deck.push_str(&format!(
                "alter vprobe dc={bias}\nac lin 1 1e6 1e6\nlet c{k} = -imag(i(vprobe)) / (2 * 3.141592653589793 * 1e6)\necho \"capacitance_{k} = $&c{k}\"\n"
            ));
        }
        deck.push_str(".endc\n.end\n");
        deck
    }
}

/// Runs every judgement of one cell. Floating vectors are given per output.
pub fn check(
    setup: &Setup,
    runner: &Runner,
    library: &Group,
    floating_vectors: &dyn Fn(&FloatingPin) -> Result<Vec<Vec<(String, bool)>>>,
) -> Result<Vec<Verdict>> {
    let (pins, tables) = read(library, setup.cell)?;
    let mut jobs = Vec::new();
    let mut what = Vec::new();
    for table in &tables {
        for (transition, load, place) in points(table)? {
            jobs.push(Job {
                label: format!("{} three-state check {}", setup.cell, table.related),
                deck: setup.disable_deck(table, transition, load),
                expected: vec!["delay".into(), "driven".into()],
                transients: 1,
            });
            what.push((
                format!(
                    "{} to {} disable {} at {} (transition {:.4} ns, load {:.3} fF, {})",
                    table.related,
                    table.output,
                    if table.from_high { "from high" } else { "from low" },
                    place,
                    transition * 1e9,
                    load * 1e15,
                    crate::logic::when_of(&table.state)
                ),
                table_value(table, transition, load),
                None,
            ));
        }
    }
    for pin in &pins {
        let vectors = floating_vectors(pin)?;
        if vectors.is_empty() {
            bail!("no input vector floats {}", pin.name);
        }
        for vector in vectors {
            jobs.push(Job {
                label: format!("{} three-state check {} capacitance", setup.cell, pin.name),
                deck: setup.ac_deck(&pin.name, &vector, BIASES),
                expected: (0..BIASES).map(|k| format!("capacitance_{k}")).collect(),
                transients: 0,
            });
            what.push((format!("{} capacitance with the driver off", pin.name), (pin.capacitance.0 + pin.capacitance.1) / 2.0, Some(vector)));
        }
    }
    let figures = runner.run_all(&jobs)?;

    let mut verdicts = Vec::new();
    let mut largest: Option<(String, f64, f64)> = None;
    for ((text, written, vector), figures) in what.into_iter().zip(figures) {
        match vector {
            None => {
                let direct = figures["delay"];
                verdicts.push(Verdict { passed: delay_agrees(written, direct), what: text, written, direct });
            }
            // the written capacitance is the largest over the floating vectors, and so is this
            Some(_) => {
                let values: Vec<f64> = (0..BIASES).map(|k| figures[&format!("capacitance_{k}")]).collect();
                if values.iter().any(|&c| c <= 0.0) {
                    bail!("{text}: a small-signal capacitance is not positive: {values:?}");
                }
                let second = values.iter().sum::<f64>() / BIASES as f64;
                if largest.as_ref().is_none_or(|(_, _, c)| second > *c) {
                    largest = Some((text, written, second));
                }
            }
        }
    }
    if let Some((text, written, second)) = largest {
        verdicts.push(Verdict { passed: capacitance_agrees(written, second), what: text, written, direct: second });
    }
    Ok(verdicts)
}

/// `fogline check-tristate` on one written cell, printing every verdict.
pub fn run(library: &str, corner: &str, cell: &str, from: &Path, build: &Path, workers: Option<usize>) -> Result<()> {
    let unit = Unit::new(library, corner, cell, build, workers)?;
    let written = read_written(&unit.file(from, &format!("{cell}.lib")))?;
    let logic = &unit.prepared.logic;
    // the vectors that float an output, from the netlist's own truth table
    let floating = |pin: &FloatingPin| -> Result<Vec<Vec<(String, bool)>>> {
        let table = logic.truth.get(&pin.name).ok_or_else(|| anyhow::anyhow!("{} is not an output of the netlist", pin.name))?;
        Ok((0..table.len())
            .filter(|&bits| table[bits] == logic::Level::Z)
            .map(|bits| logic::vector(&logic.inputs, bits))
            .collect())
    };
    let verdicts = check(&unit.setup(), &unit.runner, &written, &floating)?;
    let show = |verdict: &Verdict| {
        let (scale, unit) = if verdict.what.contains("capacitance") { (1e15, "fF") } else { (1e12, "ps") };
        format!("written {:.3} {unit}, direct {:.3} {unit}", verdict.written * scale, verdict.direct * scale)
    };
    conclude(&verdicts, show, &unit.heading("three-state", cell), "", "three-state figures", None)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::syntax::parse;

    const LIBRARY: &str = r#"library (x) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, "pf");
  lu_table_template ("t_delay_1") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01,0.1,1");
    index_2 ("0.001,0.01,0.1");
  }
  cell ("t") {
    pin ("Z") {
      direction : output ;
      function : "!A" ;
      three_state : "!TE" ;
      capacitance : 0.01 ;
      rise_capacitance : 0.011 ;
      fall_capacitance : 0.009 ;
      timing () {
        related_pin : "TE" ;
        timing_sense : negative_unate ;
        timing_type : three_state_disable ;
        when : "!A" ;
        cell_fall ("t_delay_1") {
          values ("0.1,0.2,0.5", "0.3,0.5,0.9", "0.6,1.1,1.7");
        }
      }
    }
  }
}"#;

    fn library(text: &str) -> Result<Group> {
        parse(text, "test")
    }

    #[test]
    fn tables_are_read_in_seconds_and_farads() {
        let (pins, tables) = read(&library(LIBRARY).unwrap(), "t").unwrap();
        assert_eq!(pins[0].three_state, "!TE");
        assert!((pins[0].capacitance.0 - 11e-15).abs() < 1e-20);
        let table = &tables[0];
        assert!(table.from_high && table.falling);
        assert_eq!(table.state, vec![("A".to_string(), false)]);
        assert!((table.transitions[2] - 1e-9).abs() < 1e-20);
        assert!((table.loads[0] - 1e-15).abs() < 1e-24);
        assert!((table.values[1][2] - 0.9e-9).abs() < 1e-20);
    }

    #[test]
    fn judged_on_and_between_grid_points() {
        let (_, tables) = read(&library(LIBRARY).unwrap(), "t").unwrap();
        let [on, between] = points(&tables[0]).unwrap();
        assert_eq!((on.0, on.1), (tables[0].transitions[1], tables[0].loads[1]));
        assert!((table_value(&tables[0], on.0, on.1) - 0.5e-9).abs() < 1e-18);
        // the centre of the last cell: the mean of its four corners, which all differ
        let value = table_value(&tables[0], between.0, between.1);
        assert!((value - (0.5 + 0.9 + 1.1 + 1.7) / 4.0 * 1e-9).abs() < 1e-18, "{value}");
    }

    #[test]
    fn bounds_just_past_their_limits() {
        assert!(delay_agrees(104.99e-12, 100e-12));
        assert!(!delay_agrees(105.01e-12, 100e-12));
        assert!(delay_agrees(95.01e-12, 100e-12));
        assert!(!delay_agrees(94.99e-12, 100e-12));
        // small delays fall back to 2 ps
        assert!(delay_agrees(11.99e-12, 10e-12));
        assert!(!delay_agrees(12.01e-12, 10e-12));
        assert!(capacitance_agrees(10.99e-15, 10e-15));
        assert!(capacitance_agrees(10e-15, 10.99e-15));
        assert!(!capacitance_agrees(11.01e-15, 10e-15));
        assert!(!capacitance_agrees(10e-15, 11.01e-15));
        assert!(!capacitance_agrees(0.0, 10e-15));
        assert!(!capacitance_agrees(10e-15, -10e-15));
    }

    #[test]
    fn missing_or_garbled_input_fails() {
        assert!(read(&library(LIBRARY).unwrap(), "other").is_err());
        // no disable table
        let none = LIBRARY.replace("three_state_disable", "three_state_enable");
        assert!(read(&library(&none).unwrap(), "t").is_err());
        // a disable group without its table
        let empty = LIBRARY.replace("cell_fall", "fall_transition");
        assert!(read(&library(&empty).unwrap(), "t").is_err());
        // no three-state output
        let plain = LIBRARY.replace("three_state : \"!TE\" ;", "");
        assert!(read(&library(&plain).unwrap(), "t").is_err());
        // a row short of its template
        let short = LIBRARY.replace("\"0.6,1.1,1.7\"", "\"0.6,1.1\"");
        assert!(read(&library(&short).unwrap(), "t").is_err());
        // no template, no capacitance, a garbled file
        let unnamed = LIBRARY.replace("cell_fall (\"t_delay_1\")", "cell_fall (\"t_delay_9\")");
        assert!(read(&library(&unnamed).unwrap(), "t").is_err());
        let bare = LIBRARY.replace("rise_capacitance : 0.011 ;", "");
        assert!(read(&library(&bare).unwrap(), "t").is_err());
        assert!(library(&LIBRARY[..LIBRARY.len() / 2]).is_err());
        let compound = LIBRARY.replace("when : \"!A\" ;", "when : \"!A | B\" ;");
        assert!(read(&library(&compound).unwrap(), "t").is_err());
    }
}
