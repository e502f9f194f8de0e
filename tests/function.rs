// The discovered function against the kit's function string on every input vector, and a
// three-state output's condition against the kit's three_state. The kit's Liberty is read here
// only, as reference.
use std::collections::HashMap;

use fogline::kit::{Kit, Library};
use fogline::liberty::syntax;
use fogline::logic::{self, parse_expr};
use fogline::netlist;

const CELLS: [&str; 8] = ["a21oi_2", "o22ai_1", "mux2i_1", "xnor2_1", "einvp_8", "inv_1", "buf_1", "nand2_1"];

fn check_library(library: Library) {
    let kit = Kit::from_env();
    let cells = netlist::parse_file(&kit.netlist(library)).unwrap();
    let path = kit.liberty(library, "tt_025C_1v80");
    let text = syntax::read_file(&path).unwrap();
    let reference = syntax::parse(&text, &path.display().to_string()).unwrap();
    let mut misses = Vec::new();
    for cell in CELLS {
        let name = library.kit_name(cell);
        let mut subckt = netlist::find(&cells, &name).unwrap().clone();
        if library == Library::Hdll {
            netlist::normalise_cdl(&mut subckt);
        }
        let found = logic::analyse(&subckt).unwrap_or_else(|e| panic!("{name}: {e:#}"));
        let kit_cell = reference.group("cell", &name).unwrap_or_else(|| panic!("kit Liberty lacks {name}"));
        for output in &found.outputs {
            let pin = kit_cell.group("pin", output).unwrap_or_else(|| panic!("{name} has no pin {output}"));
            let kit_function = parse_expr(pin.simple("function").unwrap().text()).unwrap();
            let ours = parse_expr(&found.functions[output]).unwrap();
            let kit_off = pin.simple("three_state").map(|v| parse_expr(v.text()).unwrap());
            let our_off = found.three_state.get(output).map(|text| parse_expr(text).unwrap());
            if kit_off.is_some() != our_off.is_some() {
                misses.push(format!("{name} {output}: three_state in the kit {}, ours {}", kit_off.is_some(), our_off.is_some()));
                continue;
            }
            for bits in 0..1usize << found.inputs.len() {
                let values: HashMap<String, bool> = logic::vector(&found.inputs, bits).into_iter().collect();
                let off = match (&kit_off, &our_off) {
                    (Some(kit), Some(ours)) => {
                        let off = kit.eval(&values).unwrap();
                        if off != ours.eval(&values).unwrap() {
                            misses.push(format!("{name} {output} three_state at {values:?}"));
                        }
                        off
                    }
                    _ => false,
                };
                if !off && kit_function.eval(&values).unwrap() != ours.eval(&values).unwrap() {
                    misses.push(format!("{name} {output} at {values:?}"));
                }
            }
        }
    }
    assert!(misses.is_empty(), "functions differ: {misses:#?}");
}

/// The ff group found at switch level against the kit's, every attribute as a function of the
/// inputs and the stored state on every vector, and the output's function of the state.
fn check_storage(library: Library) {
    let kit = Kit::from_env();
    let cells = netlist::parse_file(&kit.netlist(library)).unwrap();
    let path = kit.liberty(library, "tt_025C_1v80");
    let text = syntax::read_file(&path).unwrap();
    let reference = syntax::parse(&text, &path.display().to_string()).unwrap();
    let name = library.kit_name("dfrtp_1");
    let mut subckt = netlist::find(&cells, &name).unwrap().clone();
    if library == Library::Hdll {
        netlist::normalise_cdl(&mut subckt);
    }
    let found = logic::analyse(&subckt).unwrap_or_else(|e| panic!("{name}: {e:#}"));
    let ff = found.ff.as_ref().unwrap_or_else(|| panic!("{name}: no ff group found"));
    let kit_cell = reference.group("cell", &name).unwrap();
    let kit_ff = kit_cell.groups("ff").next().unwrap_or_else(|| panic!("kit Liberty lacks the ff group of {name}"));
    let attribute = |key: &str| kit_ff.simple(key).map(|v| parse_expr(v.text()).unwrap());
    let ours = |text: &Option<String>| text.as_ref().map(|t| parse_expr(t).unwrap());
    let pairs = [
        ("clocked_on", attribute("clocked_on"), Some(parse_expr(&ff.clocked_on).unwrap())),
        ("next_state", attribute("next_state"), Some(parse_expr(&ff.next_state).unwrap())),
        ("clear", attribute("clear"), ours(&ff.clear)),
        ("preset", attribute("preset"), ours(&ff.preset)),
    ];
    let mut misses = Vec::new();
    for bits in 0..1usize << (found.inputs.len() + 1) {
        let mut values: HashMap<String, bool> = logic::vector(&found.inputs, bits >> 1).into_iter().collect();
        values.insert("IQ".into(), bits & 1 == 1);
        values.insert("IQ_N".into(), bits & 1 == 0);
        values.insert("IQN".into(), bits & 1 == 0);
        for (key, kit, mine) in &pairs {
            match (kit, mine) {
                (Some(kit), Some(mine)) if kit.eval(&values).unwrap() != mine.eval(&values).unwrap() => {
                    misses.push(format!("{name} {key} at {values:?}"))
                }
                (Some(_), None) | (None, Some(_)) => misses.push(format!("{name} {key} present on one side only")),
                _ => {}
            }
        }
        for output in &found.outputs {
            let pin = kit_cell.group("pin", output).unwrap();
            let kit_function = parse_expr(pin.simple("function").unwrap().text()).unwrap();
            let function = parse_expr(&found.functions[output]).unwrap();
            if kit_function.eval(&values).unwrap() != function.eval(&values).unwrap() {
                misses.push(format!("{name} {output} at {values:?}"));
            }
        }
    }
    // the sequential timing groups, by pin, related pin, timing_type and the tables their edges
    // fill, against the kit's
    let table = |check: logic::Check, rises: bool| match (check, rises) {
        (logic::Check::Edge | logic::Check::Clear | logic::Check::Preset, true) => "cell_rise",
        (logic::Check::Edge | logic::Check::Clear | logic::Check::Preset, false) => "cell_fall",
        (_, true) => "rise_constraint",
        (_, false) => "fall_constraint",
    };
    let mut ours: Vec<String> = found
        .sequential
        .iter()
        .flat_map(|arc| {
            arc.cases.iter().map(|(rises, _)| format!("{} {} {} {}", arc.pin, arc.related, arc.timing_type(), table(arc.check, *rises)))
        })
        .collect();
    let mut theirs = Vec::new();
    for pin in kit_cell.groups("pin") {
        for timing in pin.groups("timing") {
            let kind = timing.simple("timing_type").map(|v| v.text().to_string()).unwrap_or_default();
            let related = timing.simple("related_pin").unwrap().text().to_string();
            for table in ["cell_rise", "cell_fall", "rise_constraint", "fall_constraint"] {
                if timing.groups(table).next().is_some() {
                    theirs.push(format!("{} {related} {kind} {table}", pin.name().unwrap()));
                }
            }
        }
    }
    ours.sort();
    ours.dedup();
    theirs.sort();
    theirs.dedup();
    assert_eq!(ours, theirs, "{name}: sequential groups differ from the kit's");
    misses.dedup();
    assert!(misses.is_empty(), "storage differs: {misses:#?}");
}

#[test]
fn hd_storage_equals_the_kit() {
    check_storage(Library::Hd);
}

#[test]
fn hdll_storage_equals_the_kit() {
    check_storage(Library::Hdll);
}

#[test]
fn hd_functions_equal_the_kit() {
    check_library(Library::Hd);
}

#[test]
fn hdll_functions_equal_the_kit() {
    check_library(Library::Hdll);
}

#[test]
fn rails_are_the_kits_pg_pins() {
    // every first-set cell's pg_pin names in the kit's Liberty are the rails the netlist checks ask for
    let mut ours: Vec<&str> = netlist::SUPPLY_RAILS.to_vec();
    ours.extend([netlist::P_BULK, netlist::N_BULK]);
    ours.sort();
    for library in [Library::Hd, Library::Hdll] {
        let kit = Kit::from_env();
        let path = kit.liberty(library, "tt_025C_1v80");
        let text = syntax::read_file(&path).unwrap();
        let parsed = syntax::parse(&text, &path.display().to_string()).unwrap();
        for cell in ["a21oi_2", "o22ai_1", "mux2i_1", "xnor2_1", "einvp_8", "dfrtp_1", "inv_1", "buf_1", "nand2_1"] {
            let group = parsed.group("cell", &library.kit_name(cell)).unwrap();
            let mut theirs: Vec<&str> = group.groups("pg_pin").map(|pin| pin.name().unwrap()).collect();
            theirs.sort();
            assert_eq!(theirs, ours, "{}", library.kit_name(cell));
        }
    }
}
