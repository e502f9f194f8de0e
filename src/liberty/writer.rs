use anyhow::{Context, Result, bail};

use crate::kit::Header;
use crate::logic::{CellLogic, Edge, when_of, when_of_all};
use super::cell::CellTiming;
use super::syntax::{Group, Item, Value, str, word};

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
    str(&values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(","))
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
    Ok(library)
}

fn table(kind: &str, template: &str, values: &[Vec<f64>]) -> Group {
    let mut group = Group::new(kind, &[template]);
    group.push_complex("values", values.iter().map(|row| list(row)).collect());
    group
}

/// Library-level templates are named after the cell, so that merged cells keep their own grids.
pub fn template(kind: &str, name: &str, variables: [&str; 2], transitions: &[f64], loads: &[f64]) -> Group {
    let mut group = Group::new(kind, &[name]);
    group.push_simple("variable_1", word(variables[0]));
    group.push_simple("variable_2", word(variables[1]));
    group.push_complex("index_1", vec![list(transitions)]);
    group.push_complex("index_2", vec![list(loads)]);
    group
}

/// Library-level groups that belong to one cell: its table templates and its pins' DC margins.
pub fn is_template(item: &Item) -> bool {
    matches!(item, Item::Group(g) if g.kind == "lu_table_template" || g.kind == "power_lut_template" || g.kind == "input_voltage")
}

pub struct Units {
    pub time: f64,
    pub capacitance: f64,
    pub leakage: f64,
    /// the corner's supply, in the library's volts
    pub vdd: f64,
}

impl Units {
    pub fn of(header: &Header) -> Units {
        Units { time: header.time_unit, capacitance: header.capacitance_unit, leakage: header.leakage_unit, vdd: header.nom_voltage }
    }

    /// Internal energy in Liberty's unit of capacitance times voltage squared (1 V here).
    pub fn energy(&self) -> f64 {
        self.capacitance
    }
}

/// The cell's templates and its cell group, last. Every distinct grid of the timing groups gets a
/// delay template of its own, and internal energy is written on the initial grid. The immunity
/// tables go in afterwards (`immunity_tables`), from the curves as the noise file reads back.
pub fn cell_groups(kit_name: &str, area: f64, logic: &CellLogic, timing: &CellTiming, units: &Units) -> Result<Vec<Group>> {
    let in_time = |values: &[f64]| values.iter().map(|v| v / units.time).collect::<Vec<f64>>();
    let in_capacitance = |values: &[f64]| values.iter().map(|v| v / units.capacitance).collect::<Vec<f64>>();
    let scaled = |table: &[Vec<f64>], scale: f64| -> Vec<Vec<f64>> {
        table.iter().map(|row| row.iter().map(|v| v / scale).collect()).collect()
    };
    let mut templates: Vec<Group> = Vec::new();
    let mut grids: Vec<(&super::cell::Grid, String)> = Vec::new();
    for group in &timing.groups {
        if !grids.iter().any(|(grid, _)| *grid == &group.grid) {
            let name = format!("{kit_name}_delay_{}", grids.len() + 1);
            templates.push(template(
                "lu_table_template",
                &name,
                ["input_net_transition", "total_output_net_capacitance"],
                &in_time(&group.grid.transitions),
                &in_capacitance(&group.grid.loads),
            ));
            grids.push((&group.grid, name));
        }
    }
    let energy_name = format!("{kit_name}_energy");
    templates.push(template(
        "power_lut_template",
        &energy_name,
        ["input_transition_time", "total_output_net_capacitance"],
        &in_time(&timing.energy_grid.transitions),
        &in_capacitance(&timing.energy_grid.loads),
    ));

    // constraint tables: over both transitions, and a pulse width over its own pin's
    let constraint_name = format!("{kit_name}_constraint");
    let pulse_name = format!("{kit_name}_pulse");
    if let Some(first) = timing.constraints.iter().find(|c| !c.pin_transitions.is_empty()) {
        templates.push(template(
            "lu_table_template",
            &constraint_name,
            ["related_pin_transition", "constrained_pin_transition"],
            &in_time(&first.related_transitions),
            &in_time(&first.pin_transitions),
        ));
    }
    if let Some(first) = timing.constraints.iter().find(|c| c.pin_transitions.is_empty()) {
        let mut group = Group::new("lu_table_template", &[&pulse_name]);
        group.push_simple("variable_1", word("related_pin_transition"));
        group.push_complex("index_1", vec![list(&in_time(&first.related_transitions))]);
        templates.push(group);
    }

    let clock_energy_name = format!("{kit_name}_clock_energy");
    if !timing.clock_energy.is_empty() {
        let mut group = Group::new("power_lut_template", &[&clock_energy_name]);
        group.push_simple("variable_1", word("input_transition_time"));
        group.push_complex("index_1", vec![list(&in_time(&timing.energy_grid.transitions))]);
        templates.push(group);
    }

    // each pin's DC margin, over the rails of the corner
    for margin in &timing.margins {
        let mut group = Group::new("input_voltage", &[&format!("{kit_name}_{}", margin.pin)]);
        group.push_simple("vil", word(&number(margin.vil)));
        group.push_simple("vih", word(&number(margin.vih)));
        group.push_simple("vimin", word(&number(0.0)));
        group.push_simple("vimax", word(&number(units.vdd)));
        templates.push(group);
    }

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

    if let Some(ff) = &logic.ff {
        let mut group = Group::new("ff", &["IQ", "IQN"]);
        group.push_simple("clocked_on", str(&ff.clocked_on));
        group.push_simple("next_state", str(&ff.next_state));
        if let Some(clear) = &ff.clear {
            group.push_simple("clear", str(clear));
        }
        if let Some(preset) = &ff.preset {
            group.push_simple("preset", str(preset));
        }
        cell.push_group(group);
    }
    let clock = logic.ff.as_ref().map(|ff| crate::logic::literal(&ff.clocked_on).0);

    for input in &logic.inputs {
        let (rise, fall) = timing.capacitance[input];
        let mut pin = Group::new("pin", &[input]);
        pin.push_simple("direction", word("input"));
        if clock.as_ref() == Some(input) {
            pin.push_simple("clock", word("true"));
        }
        if timing.margins.iter().any(|m| &m.pin == input) {
            pin.push_simple("input_voltage", str(&format!("{kit_name}_{input}")));
        }
        for ((curve_pin, kind), fit) in &timing.pin_curves {
            if curve_pin == input {
                pin.push_group(pin_curve_group(*kind, fit, units));
            }
        }
        let clock_power = (clock.as_ref() == Some(input) && !timing.clock_energy.is_empty()).then(|| {
            let mut power = Group::new("internal_power", &[]);
            for (edge, values) in [
                ("rise", timing.clock_energy.iter().map(|e| e.0).collect::<Vec<f64>>()),
                ("fall", timing.clock_energy.iter().map(|e| e.1).collect::<Vec<f64>>()),
            ] {
                power.push_group(table(&format!("{edge}_power"), &clock_energy_name, &scaled(&[values], units.energy())));
            }
            power
        });
        pin.push_simple("capacitance", word(&number((rise + fall) / 2.0 / units.capacitance)));
        pin.push_simple("rise_capacitance", word(&number(rise / units.capacitance)));
        pin.push_simple("fall_capacitance", word(&number(fall / units.capacitance)));
        pin.push_simple("related_ground_pin", str("VGND"));
        pin.push_simple("related_power_pin", str("VPWR"));
        if let Some(power) = clock_power {
            pin.push_group(power);
        }

        // one timing group per check and related pin, its edges as rise and fall constraints
        let mut checks: Vec<(&str, String)> = Vec::new();
        for constraint in timing.constraints.iter().filter(|c| &c.pin == input) {
            let key = (constraint.related.as_str(), constraint.timing_type());
            if !checks.contains(&key) {
                checks.push(key);
            }
        }
        for (related, kind) in checks {
            let mut arc = Group::new("timing", &[]);
            arc.push_simple("related_pin", str(related));
            arc.push_simple("timing_type", word(&kind));
            for constraint in timing.constraints.iter().filter(|c| &c.pin == input && c.related == related && c.timing_type() == kind) {
                let edge = if constraint.rises { "rise" } else { "fall" };
                if constraint.pin_transitions.is_empty() {
                    let row: Vec<f64> = constraint.values.iter().map(|row| row[0]).collect();
                    arc.push_group(table(&format!("{edge}_constraint"), &pulse_name, &scaled(&[row], units.time)));
                } else {
                    arc.push_group(table(&format!("{edge}_constraint"), &constraint_name, &scaled(&constraint.values, units.time)));
                }
            }
            pin.push_group(arc);
        }
        cell.push_group(pin);
    }

    for output in &logic.outputs {
        let mut pin = Group::new("pin", &[output]);
        pin.push_simple("direction", word("output"));
        pin.push_simple("function", str(&logic.functions[output]));
        // a three-state output's capacitance is measured with its driver off
        let floating = logic.three_state.get(output);
        if let Some(condition) = floating {
            pin.push_simple("three_state", str(condition));
            if let Some((rise, fall)) = timing.capacitance.get(output) {
                pin.push_simple("capacitance", word(&number((rise + fall) / 2.0 / units.capacitance)));
                pin.push_simple("rise_capacitance", word(&number(rise / units.capacitance)));
                pin.push_simple("fall_capacitance", word(&number(fall / units.capacitance)));
            }
        }
        // The enable is implied on a three-state output's data arcs, so their `when` leaves
        // out the pins of the three_state condition.
        let enables: std::collections::BTreeSet<String> = floating
            .and_then(|condition| crate::logic::parse_expr(condition).ok())
            .map(|expr| {
                let mut pins = std::collections::BTreeSet::new();
                expr.pins(&mut pins);
                pins
            })
            .unwrap_or_default();
        pin.push_simple("max_capacitance", word(&number(timing.max_capacitance / units.capacitance)));
        pin.push_simple("max_transition", word(&number(crate::run::TRANSITION_MAX / units.time)));
        pin.push_simple("related_ground_pin", str("VGND"));
        pin.push_simple("related_power_pin", str("VPWR"));
        for group in timing.groups.iter().filter(|g| &g.output == output) {
            let template_name = &grids.iter().find(|(grid, _)| *grid == &group.grid).expect("every grid has a template").1;
            let mut states: Vec<crate::logic::State> = group.states.clone();
            if group.kind == crate::logic::ArcKind::Combinational {
                for state in &mut states {
                    state.retain(|(pin, _)| !enables.contains(pin));
                }
                states.sort();
                states.dedup();
            }
            // a storage arc with one state needs no condition, as the kit writes its clock arc
            let arc_states = logic.arcs.iter().find(|a| a.related == group.related && a.output == group.output && a.kind == group.kind).map_or(0, |a| a.states.len());
            let when = if group.kind.is_storage() && arc_states < 2 { String::new() } else { when_of_all(&states) };
            let edge = group.edge.name();
            let mut arc = Group::new("timing", &[]);
            arc.push_simple("related_pin", str(&group.related));
            arc.push_simple("timing_sense", word(group.sense.liberty()));
            arc.push_simple("timing_type", word(group.kind.liberty()));
            // a single-input cell's arcs have no side inputs, so no condition
            if !when.is_empty() {
                arc.push_simple("when", str(&when));
            }
            arc.push_group(table(&format!("cell_{edge}"), template_name, &scaled(&group.delay, units.time)));
            // A disable arc ends in high impedance, which has no edge. OpenSTA wants a transition
            // in every timing group, so it is written as a scalar zero, as the kit writes it.
            if let crate::logic::ArcKind::Disable { .. } = group.kind {
                arc.push_group(table(&format!("{edge}_transition"), "scalar", &[vec![0.0]]));
            } else {
                arc.push_group(table(&format!("{edge}_transition"), template_name, &scaled(&group.slew, units.time)));
            }
            pin.push_group(arc);
        }

        // Internal energy per related pin and output edge, the largest over the pin's states in
        // every arc. Signoff judges energy per pin, and a table per state would not fit the file
        // budget.
        for related in &logic.inputs {
            for edge in [Edge::Rise, Edge::Fall] {
                let Some(values) = super::cell::pin_energy(&timing.energy, related, output, edge)? else {
                    continue;
                };
                let mut power = Group::new("internal_power", &[]);
                power.push_simple("related_pin", str(related));
                power.push_group(table(&format!("{}_power", edge.name()), &energy_name, &scaled(&values, units.energy())));
                pin.push_group(power);
            }
        }
        cell.push_group(pin);
    }
    templates.push(cell);
    Ok(templates)
}

/// The kind of glitch a combinational timing group pairs with: the one whose input level is
/// the level its related pin holds before the edge (architecture, section "Noise"). A rising
/// input causes a positive-unate group's rising edge and a negative-unate group's falling
/// edge, and sits low before it (rise kind, suffix low).
pub fn paired_kind(sense: &str, output_rises: bool) -> Option<crate::noise::Kind> {
    use crate::noise::Kind;
    match (sense, output_rises) {
        ("positive_unate", true) | ("negative_unate", false) => Some(Kind::Rise),
        ("positive_unate", false) | ("negative_unate", true) => Some(Kind::Fall),
        _ => None,
    }
}

/// One pin and kind's immunity tables: their shared index, and whether it was written
#[derive(Debug, Clone)]
pub struct ImmunityIndex {
    pub pin: String,
    pub kind: crate::noise::Kind,
    pub index: crate::noise::table::Index,
}

/// Immunity tables into a cell's combinational timing groups, as written or as read back: one
/// template per pin and kind, shared by that pin's groups, and in each group the table of the
/// kind it pairs with, the least over the group's states (from its `when`, or every state of
/// the pin where it has none). A pin and kind whose tables, read bilinearly, still miss the query
/// on their refined index get no template and no tables. Templates go into `templates`; a group
/// whose states have no fitted curve fails. Returns every index, written or not.
pub fn immunity_tables(
    templates: &mut Vec<Group>,
    cell: &mut Group,
    kit_name: &str,
    curves: &[crate::noise::Curve],
    units: &Units,
) -> Result<Vec<ImmunityIndex>> {
    use crate::noise::{Curve, Kind};
    use crate::noise::table::{table_index, table_states, table_values};
    let fitted: Vec<&Curve> = curves.iter().filter(|c| c.fit.is_some()).collect();

    // each combinational group's place under the cell, its pin and kind, and its member curves
    let mut placed: Vec<((usize, usize), (String, Kind), Vec<&Curve>)> = Vec::new();
    for (at_pin, pin) in cell.groups("pin").enumerate() {
        let output = pin.name().unwrap_or_default().to_string();
        for (at_timing, timing) in pin.groups("timing").enumerate() {
            if timing.simple("timing_type").map(|v| v.text()) != Some("combinational") {
                continue;
            }
            let related = timing.simple("related_pin").map(|v| v.text().to_string()).unwrap_or_default();
            let sense = timing.simple("timing_sense").map(|v| v.text().to_string()).unwrap_or_default();
            let rises = match (timing.groups("cell_rise").next().is_some(), timing.groups("cell_fall").next().is_some()) {
                (true, false) => true,
                (false, true) => false,
                _ => bail!("a timing group of {output} from {related} holds not exactly one output edge"),
            };
            let Some(kind) = paired_kind(&sense, rises) else { continue };
            if !fitted.iter().any(|c| c.pin == related && c.kind == kind) {
                continue;
            }
            let when = timing.simple("when").map(|v| v.text().to_string());
            let states: Option<Vec<String>> =
                when.map(|w| w.split('|').map(|term| term.trim().trim_start_matches('(').trim_end_matches(')').to_string()).collect());
            let members: Vec<&Curve> = fitted
                .iter()
                .copied()
                .filter(|c| c.pin == related && c.output == output && c.kind == kind)
                .filter(|c| states.as_ref().is_none_or(|list| list.contains(&when_of(&c.state))))
                .collect();
            if members.is_empty() {
                bail!("the timing group of {output} from {related} ({} edge) has no arc curve of the {} kind", if rises { "rise" } else { "fall" }, kind.name());
            }
            placed.push(((at_pin, at_timing), (related, kind), members));
        }
    }

    // one index per pin and kind, in the order of the curves
    let mut indexes: Vec<ImmunityIndex> = Vec::new();
    for curve in &fitted {
        let key = (curve.pin.clone(), curve.kind);
        if indexes.iter().any(|i| (&i.pin, i.kind) == (&key.0, key.1)) || !placed.iter().any(|(_, k, _)| *k == key) {
            continue;
        }
        let tables: Vec<Vec<&Curve>> = placed.iter().filter(|(_, k, _)| *k == key).map(|(.., members)| members.clone()).collect();
        let index = table_index(&tables, units.vdd).with_context(|| format!("the immunity tables of {}, {} kind", key.0, key.1.name()))?;
        if index.holds() {
            let name = format!("{kit_name}_immunity_{}_{}", key.0, key.1.suffix());
            let in_time: Vec<f64> = index.widths.iter().map(|w| w / units.time).collect();
            let in_capacitance: Vec<f64> = index.loads.iter().map(|l| l / units.capacitance).collect();
            templates.push(template("lu_table_template", &name, ["input_noise_width", "total_output_net_capacitance"], &in_time, &in_capacitance));
        }
        indexes.push(ImmunityIndex { pin: key.0, kind: key.1, index });
    }

    for ((at_pin, at_timing), (related, kind), members) in &placed {
        let Some(written) = indexes.iter().find(|i| &i.pin == related && i.kind == *kind && i.index.holds()) else { continue };
        let (states, _) = table_states(std::slice::from_ref(members))?;
        let values = table_values(&states[0], &written.index.widths, &written.index.loads, units.vdd);
        let name = format!("{kit_name}_immunity_{related}_{}", kind.suffix());
        let mut table = Group::new(&format!("noise_immunity_{}", kind.suffix()), &[&name]);
        table.push_complex("values", values.iter().map(|row| str(&row.iter().map(|v| volts(*v).text().to_string()).collect::<Vec<_>>().join(","))).collect());
        let pin = cell.groups_mut("pin").nth(*at_pin).expect("placed pin");
        pin.groups_mut("timing").nth(*at_timing).expect("placed group").push_group(table);
    }
    Ok(indexes)
}

/// A noise height or area, in volts (or volt times the time unit)
pub fn volts(value: f64) -> Value {
    word(&number(value))
}

/// A pin curve as Liberty's hyperbolic noise group, widths in the library's time unit.
pub fn pin_curve_group(kind: crate::noise::Kind, fit: &crate::noise::Fit, units: &Units) -> Group {
    let mut group = Group::new(&format!("hyperbolic_noise_{}", kind.suffix()), &[]);
    let in_time = 1e-9 / units.time;
    group.push_simple("height_coefficient", volts(fit.height));
    group.push_simple("area_coefficient", volts(fit.area * in_time));
    group.push_simple("width_coefficient", word(&number(fit.width * in_time)));
    group
}

/// CELL.noise.lib: every arc curve of one cell, per single `when` state and kind, in a timing
/// group of its own under the output pin. The measured failing heights are a noise_immunity
/// table over their widths at their load; the coefficients, the DC failing height, the
/// narrowest failing width and the fit's largest residual are defined attributes. A kind that
/// never fails within its range has no table, only the width up to which it was tried.
pub fn noise_file(name: &str, header: &Header, kit_name: &str, curves: &[crate::noise::Curve]) -> Result<Group> {
    let units = Units::of(header);
    let mut library = library_group(name, header)?;
    for kind in ["low", "high"] {
        for field in ["height_coefficient", "area_coefficient", "width_coefficient", "dc_height", "narrowest_width", "residual", "immune_to_width"] {
            library.push_complex("define", vec![word(&format!("fogline_{kind}_{field}")), word("timing"), word("float")]);
        }
    }
    let template_name = format!("{kit_name}_noise");
    let mut template = Group::new("lu_table_template", &[&template_name]);
    template.push_simple("variable_1", word("input_noise_width"));
    template.push_simple("variable_2", word("total_output_net_capacitance"));
    library.push_group(template);

    let mut cell = Group::new("cell", &[kit_name]);
    let mut outputs: Vec<&str> = curves.iter().map(|c| c.output.as_str()).collect();
    outputs.dedup();
    for output in outputs {
        let mut pin = Group::new("pin", &[output]);
        pin.push_simple("direction", word("output"));
        let mut cases: Vec<(&str, &crate::logic::State, f64)> = Vec::new();
        for curve in curves.iter().filter(|c| c.output == output) {
            if !cases.iter().any(|(p, s, l)| *p == curve.pin && *s == &curve.state && *l == curve.load) {
                cases.push((&curve.pin, &curve.state, curve.load));
            }
        }
        for (related, state, load) in cases {
            let mut arc = Group::new("timing", &[]);
            arc.push_simple("related_pin", str(related));
            let when = when_of(state);
            if !when.is_empty() {
                arc.push_simple("when", str(&when));
            }
            for curve in curves.iter().filter(|c| c.output == output && c.pin == related && &c.state == state && c.load == load) {
                let suffix = curve.kind.suffix();
                let in_time = |seconds: f64| seconds / units.time;
                match &curve.fit {
                    None => {
                        arc.push_simple(&format!("fogline_{suffix}_immune_to_width"), word(&number(in_time(crate::noise::WIDEST))));
                    }
                    Some(fit) => {
                        let mut table = Group::new(&format!("noise_immunity_{suffix}"), &[&template_name]);
                        let widths: Vec<f64> = curve.points.iter().map(|p| in_time(p.0)).collect();
                        table.push_complex("index_1", vec![list(&widths)]);
                        table.push_complex("index_2", vec![list(&[load / units.capacitance])]);
                        table.push_complex("values", curve.points.iter().map(|p| str(volts(p.1).text())).collect());
                        arc.push_group(table);
                        let scale = 1e-9 / units.time;
                        for (field, value) in [
                            ("height_coefficient", volts(fit.height)),
                            ("area_coefficient", volts(fit.area * scale)),
                            ("width_coefficient", word(&number(fit.width * scale))),
                            ("dc_height", volts(curve.dc_height)),
                            ("narrowest_width", word(&number(in_time(curve.narrowest)))),
                            ("residual", volts(fit.residual)),
                        ] {
                            arc.push_simple(&format!("fogline_{suffix}_{field}"), value);
                        }
                    }
                }
            }
            pin.push_group(arc);
        }
        cell.push_group(pin);
    }
    library.push_group(cell);
    Ok(library)
}


/// Propagation into a noise file made by `noise_file`: one timing group a related pin and
/// output, holding `propagated_noise_height_*` and `propagated_noise_width_*` of each kind over
/// input_noise_height, input_noise_width and total_output_net_capacitance, with the arc's DC
/// failing height and each width and load's curve height, endpoint height, endpoint bump and
/// endpoint width as defined attributes (lists, width major).
pub fn propagation_groups(library: &mut Group, kit_name: &str, tables: &[crate::noise::propagation::Propagation], units: &Units) -> Result<()> {
    if tables.is_empty() {
        return Ok(());
    }
    for kind in ["low", "high"] {
        for field in PROPAGATION_LISTS {
            library.push_complex("define", vec![word(&format!("fogline_{kind}_{field}")), word("timing"), word("string")]);
        }
    }
    let template_name = format!("{kit_name}_propagation");
    let mut template = Group::new("lu_table_template", &[&template_name]);
    template.push_simple("variable_1", word("input_noise_height"));
    template.push_simple("variable_2", word("input_noise_width"));
    template.push_simple("variable_3", word("total_output_net_capacitance"));
    let at = library.items.iter().position(|item| matches!(item, Item::Group(g) if g.kind == "cell")).unwrap_or(library.items.len());
    library.items.insert(at, Item::Group(template));
    let cell = library.group_mut("cell", kit_name).ok_or_else(|| anyhow::anyhow!("the noise file holds no cell {kit_name}"))?;
    let in_time = |values: &[f64]| values.iter().map(|v| v / units.time).collect::<Vec<f64>>();
    let mut arcs: Vec<(&str, &str)> = Vec::new();
    for table in tables {
        if !arcs.contains(&(&table.pin, &table.output)) {
            arcs.push((&table.pin, &table.output));
        }
    }
    for (related, output) in arcs {
        let mut arc = Group::new("timing", &[]);
        arc.push_simple("related_pin", str(related));
        for table in tables.iter().filter(|t| t.pin == related && t.output == output) {
            table.check()?;
            let suffix = table.kind.suffix();
            for (name, values, scale) in [("height", &table.bump, 1.0), ("width", &table.bump_width, units.time)] {
                let mut group = Group::new(&format!("propagated_noise_{name}_{suffix}"), &[&template_name]);
                group.push_complex("index_1", vec![list(&table.heights)]);
                group.push_complex("index_2", vec![list(&in_time(&table.widths))]);
                group.push_complex("index_3", vec![list(&table.loads.iter().map(|l| l / units.capacitance).collect::<Vec<_>>())]);
                let rows: Vec<Value> = values.chunks(table.loads.len()).map(|row| list(&row.iter().map(|v| v / scale).collect::<Vec<_>>())).collect();
                group.push_complex("values", rows);
                arc.push_group(group);
            }
            arc.push_simple(&format!("fogline_{suffix}_dc_height"), volts(table.dc_height));
            for (field, values, scale) in [
                ("near_depths", &table.near, 1.0),
                ("near_bump", &table.near_bump, 1.0),
                ("near_width", &table.near_width, units.time),
                ("curve_height", &table.curve, 1.0),
                ("endpoint_height", &table.end_height, 1.0),
                ("endpoint_bump", &table.end_bump, 1.0),
                ("endpoint_width", &table.end_width, units.time),
            ] {
                arc.push_simple(&format!("fogline_{suffix}_{field}"), list(&values.iter().map(|v| v / scale).collect::<Vec<_>>()));
            }
        }
        let pin = match cell.group_mut("pin", output) {
            Some(pin) => pin,
            None => {
                let mut pin = Group::new("pin", &[output]);
                pin.push_simple("direction", word("output"));
                cell.push_group(pin);
                cell.group_mut("pin", output).expect("just pushed")
            }
        };
        pin.push_group(arc);
    }
    Ok(())
}

/// CELL.noise.lib is kept under this at four significant digits
pub const NOISE_FILE_LIMIT: usize = 256 * 1024;

/// The per-column lists of a propagation group
pub const PROPAGATION_LISTS: [&str; 7] = ["near_depths", "near_bump", "near_width", "curve_height", "endpoint_height", "endpoint_bump", "endpoint_width"];

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Header, Kit, Library};
    use crate::noise::{Curve, Fit, Kind, read_noise_file};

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
    fn each_group_pairs_with_the_level_its_pin_holds() {
        use crate::noise::Kind;
        assert_eq!(paired_kind("positive_unate", true), Some(Kind::Rise));
        assert_eq!(paired_kind("positive_unate", false), Some(Kind::Fall));
        assert_eq!(paired_kind("negative_unate", true), Some(Kind::Fall));
        assert_eq!(paired_kind("negative_unate", false), Some(Kind::Rise));
        assert_eq!(paired_kind("non_unate", true), None);
    }

    fn timing_group(related: &str, sense: &str, edge: &str, when: Option<&str>) -> Group {
        let mut group = Group::new("timing", &[]);
        group.push_simple("related_pin", str(related));
        group.push_simple("timing_sense", word(sense));
        group.push_simple("timing_type", word("combinational"));
        if let Some(when) = when {
            group.push_simple("when", str(when));
        }
        group.push_group(Group::new(&format!("cell_{edge}"), &["t"]));
        group
    }

    #[test]
    fn immunity_tables_take_the_least_of_their_states_and_pair_by_edge() {
        use crate::noise::{Curve, Fit, Kind};
        let curve = |b1: bool, kind: Kind, load: f64, height: f64| Curve {
            pin: "A1".into(),
            output: "Y".into(),
            state: vec![("A2".into(), true), ("B1".into(), b1)],
            kind,
            load,
            dc_height: height,
            immune: false,
            narrowest: 20e-12,
            points: vec![(21e-12, 1.7), (1e-9, height + 0.01)],
            fit: Some(Fit { height, area: 0.01, width: 0.0, residual: 0.0 }),
            transients: 0,
            seconds: 0.0,
        };
        let mut curves = Vec::new();
        for load in [0.5e-15, 5e-15] {
            curves.push(curve(false, Kind::Rise, load, 0.80));
            curves.push(curve(true, Kind::Rise, load, 0.70));
            curves.push(curve(false, Kind::Fall, load, 0.95));
            curves.push(curve(true, Kind::Fall, load, 0.99));
        }
        let units = Units { time: 1e-9, capacitance: 1e-12, leakage: 1e-9, vdd: 1.8 };
        let mut cell = Group::new("cell", &["c"]);
        let mut pin = Group::new("pin", &["Y"]);
        // a negative-unate fall edge pairs with the rise kind, the rise edge with the fall kind
        pin.push_group(timing_group("A1", "negative_unate", "fall", Some("(A2&!B1) | (A2&B1)")));
        pin.push_group(timing_group("A1", "negative_unate", "rise", Some("A2&!B1")));
        cell.push_group(pin);
        let mut templates = Vec::new();
        immunity_tables(&mut templates, &mut cell, "c", &curves, &units).unwrap();
        assert_eq!(templates.len(), 2);
        let pin = cell.group("pin", "Y").unwrap();
        let groups: Vec<&Group> = pin.groups("timing").collect();
        let low = groups[0].groups("noise_immunity_low").next().expect("the fall edge carries the low table");
        assert!(groups[0].groups("noise_immunity_high").next().is_none());
        let high = groups[1].groups("noise_immunity_high").next().expect("the rise edge carries the high table");
        let first = |table: &Group| table.complex("values").unwrap()[0].list().unwrap();
        // at the first width (21 ps): the least of 0.80 + 0.01/0.021 and 0.70 + 0.01/0.021
        assert!((first(low)[0] - (0.70 + 0.01 / 0.021)).abs() < 1e-3, "{:?}", first(low));
        assert!((first(high)[0] - (0.95 + 0.01 / 0.021)).abs() < 1e-3, "{:?}", first(high));
        // in the other order of the states the table is the same
        let mut reversed = curves.clone();
        reversed.reverse();
        let mut again = Group::new("cell", &["c"]);
        let mut pin = Group::new("pin", &["Y"]);
        pin.push_group(timing_group("A1", "negative_unate", "fall", Some("(A2&!B1) | (A2&B1)")));
        again.push_group(pin);
        immunity_tables(&mut Vec::new(), &mut again, "c", &reversed, &units).unwrap();
        let table = again.group("pin", "Y").unwrap().groups("timing").next().unwrap().groups("noise_immunity_low").next().unwrap().clone();
        assert_eq!(table.complex("values"), low.complex("values"));
        // a group whose state has no curve fails
        let mut missing = Group::new("cell", &["c"]);
        let mut pin = Group::new("pin", &["Y"]);
        pin.push_group(timing_group("A1", "negative_unate", "fall", Some("!A2&B1")));
        missing.push_group(pin);
        assert!(immunity_tables(&mut Vec::new(), &mut missing, "c", &curves, &units).is_err());

        // A fall kind that steps 1 V under VDD at 100 ps at 0.5 fF and at 300 ps at 5 fF cannot
        // be read bilinearly, so it gets neither template nor table, and the rise kind keeps both.
        let stepped: Vec<Curve> = curves
            .iter()
            .map(|c| match c.kind {
                Kind::Fall => {
                    let narrowest = if c.load < 1e-15 { 100e-12 } else { 300e-12 };
                    Curve { narrowest, points: vec![(1.05 * narrowest, 1.0), (1e-9, 0.9)], fit: Some(Fit { height: 0.8, area: 0.001, width: 0.0, residual: 0.0 }), ..c.clone() }
                }
                Kind::Rise => c.clone(),
            })
            .collect();
        let mut cell = Group::new("cell", &["c"]);
        let mut pin = Group::new("pin", &["Y"]);
        pin.push_group(timing_group("A1", "negative_unate", "fall", Some("(A2&!B1) | (A2&B1)")));
        pin.push_group(timing_group("A1", "negative_unate", "rise", Some("A2&!B1")));
        cell.push_group(pin);
        let mut templates = Vec::new();
        let indexes = immunity_tables(&mut templates, &mut cell, "c", &stepped, &units).unwrap();
        assert_eq!(indexes.iter().map(|i| (i.kind, i.index.holds())).collect::<Vec<_>>(), vec![(Kind::Rise, true), (Kind::Fall, false)]);
        assert_eq!(templates.iter().map(|t| t.name().unwrap()).collect::<Vec<_>>(), vec!["c_immunity_A1_low"]);
        let groups: Vec<&Group> = cell.group("pin", "Y").unwrap().groups("timing").collect();
        assert!(groups[0].groups("noise_immunity_low").next().is_some());
        assert!(groups[1].groups("noise_immunity_high").next().is_none());
    }


    fn curve(kind: Kind, fit: Option<Fit>) -> Curve {
        Curve {
            pin: "A1".into(),
            output: "Y".into(),
            state: vec![("A2".into(), true), ("B1".into(), false)],
            kind,
            load: 0.5e-15,
            dc_height: 0.7929,
            immune: fit.is_none(),
            narrowest: 25.2e-12,
            points: vec![(26.5e-12, 1.7), (60e-12, 1.1), (150e-12, 0.9), (400e-12, 0.82)],
            fit,
            transients: 90,
            seconds: 1.0,
        }
    }

    #[test]
    fn the_noise_file_reads_back() {
        let header = Header::read(&Kit::from_env().liberty(Library::Hd, "tt_025C_1v80")).unwrap();
        let fit = Fit { height: 0.7691, area: 0.0223, width: 0.003616, residual: 0.0028 };
        let curves = vec![curve(Kind::Rise, Some(fit)), curve(Kind::Fall, None)];
        let library = crate::liberty::noise_file("noise", &header, "sky130_fd_sc_hd__a21oi_2", &curves).unwrap();
        let text = crate::liberty::syntax::write(&library);
        let parsed = crate::liberty::syntax::parse(&text, "noise").unwrap();
        let read = read_noise_file(&parsed, "sky130_fd_sc_hd__a21oi_2").unwrap();
        // the immune kind has no curve
        assert_eq!(read.len(), 1);
        assert_eq!((read[0].pin.as_str(), read[0].when.as_str(), read[0].kind), ("A1", "A2&!B1", Kind::Rise));
        assert!((read[0].load - 0.5e-15).abs() < 1e-20);
        assert!((read[0].points[1].0 - 60e-12).abs() < 1e-15 && read[0].points[1].1 == 1.1);
        assert!((read[0].fit.area - 0.0223).abs() < 1e-6 && (read[0].narrowest - 25.2e-12).abs() < 1e-15);

        // a missing coefficient, a short table and a garbled file fail
        let cut = text.replacen("fogline_low_width_coefficient : 0.003616 ;", "", 1);
        assert!(read_noise_file(&crate::liberty::syntax::parse(&cut, "noise").unwrap(), "sky130_fd_sc_hd__a21oi_2").is_err());
        let short = text.replacen("values (\"1.7\", \\\n  \"1.1\"", "values (\"1.1\"", 1);
        assert_ne!(short, text);
        assert!(read_noise_file(&crate::liberty::syntax::parse(&short, "noise").unwrap(), "sky130_fd_sc_hd__a21oi_2").is_err());
        assert!(crate::liberty::syntax::parse(&text[..text.len() / 2], "noise").is_err());
        assert!(read_noise_file(&parsed, "sky130_fd_sc_hd__nokit_1").is_err());
    }

    #[test]
    fn propagation_reads_back_as_written_and_damaged_tables_fail() {
        use crate::kit::{Header, Kit, Library};
        let header = Header::read(&Kit::from_env().liberty(Library::Hd, "tt_025C_1v80")).unwrap();
        let units = Units::of(&header);
        let sample = crate::noise::propagation::Propagation {
            pin: "A".into(),
            output: "Y".into(),
            kind: Kind::Rise,
            dc_height: 0.8,
            heights: vec![0.4, 0.8],
            widths: vec![100e-12, 300e-12],
            loads: vec![1e-15, 5e-15],
            bump: vec![0.10, 0.06, 0.14, 0.09, 0.40, 0.30, 0.50, 0.35],
            bump_width: vec![50e-12, 60e-12, 120e-12, 130e-12, 55e-12, 65e-12, 125e-12, 140e-12],
            near: vec![0.004],
            near_bump: vec![0.85, 0.84, 0.86, 0.87],
            near_width: vec![66e-12, 77e-12, 140e-12, 150e-12],
            curve: vec![1.0; 4],
            end_height: vec![0.998; 4],
            end_bump: vec![0.90, 0.88, 0.92, 0.91],
            end_width: vec![70e-12, 80e-12, 150e-12, 160e-12],
        };
        let name = "sky130_fd_sc_hd__inv_1";
        let mut library = noise_file("noise", &header, name, &[]).unwrap();
        let mut cell = Group::new("cell", &[name]);
        cell.push_group(Group::new("pin", &["Y"]));
        library.push_group(cell);
        propagation_groups(&mut library, name, &[sample.clone()], &units).unwrap();
        let text = crate::liberty::syntax::write(&library);
        // the written file's own checks read the lists and the tables of three indices
        let path = std::path::Path::new("inv_1.noise.lib");
        let read = crate::noise::propagation::read_propagation(&crate::liberty::reader::parse_written(&text, path).unwrap(), name).unwrap();
        let garbled = text.replacen("fogline_low_endpoint_bump : \"0.9,", "fogline_low_endpoint_bump : \"0.9x,", 1);
        assert_ne!(garbled, text);
        assert!(crate::liberty::reader::parse_written(&garbled, path).is_err());
        let row = text.replacen("\"0.1,0.06\"", "\"0.1,0.06,0.07\"", 1);
        assert!(crate::liberty::reader::parse_written(&row, path).is_err());
        assert_eq!(read.len(), 1);
        let (a, b) = (&read[0], sample);
        assert_eq!((a.pin.as_str(), a.kind, a.heights.clone()), ("A", Kind::Rise, b.heights.clone()));
        for (x, y) in a.widths.iter().zip(&b.widths).chain(a.bump_width.iter().zip(&b.bump_width)).chain(a.end_width.iter().zip(&b.end_width)) {
            assert!((x - y).abs() < 1e-15, "{x} against {y}");
        }
        assert_eq!((a.bump.clone(), a.end_bump.clone()), (b.bump.clone(), b.end_bump.clone()));
        // a row short, a list short, and a table without its width twin fail
        let short = text.replacen("\"0.1,0.06\"", "\"0.1\"", 1);
        assert_ne!(short, text);
        assert!(crate::noise::propagation::read_propagation(&crate::liberty::syntax::parse(&short, "noise").unwrap(), name).is_err());
        let list = text.replacen("fogline_low_endpoint_bump : \"0.9,0.88,0.92,0.91\"", "fogline_low_endpoint_bump : \"0.9,0.88,0.92\"", 1);
        assert_ne!(list, text);
        assert!(crate::noise::propagation::read_propagation(&crate::liberty::syntax::parse(&list, "noise").unwrap(), name).is_err());
        let lone = text.replacen("propagated_noise_width_low", "propagated_noise_other_low", 1);
        assert!(crate::noise::propagation::read_propagation(&crate::liberty::syntax::parse(&lone, "noise").unwrap(), name).is_err());
    }
}
