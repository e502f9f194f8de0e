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

#[test]
fn hd_functions_equal_the_kit() {
    check_library(Library::Hd);
}

#[test]
fn hdll_functions_equal_the_kit() {
    check_library(Library::Hdll);
}
