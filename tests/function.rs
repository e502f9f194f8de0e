// The discovered function against the kit's function string on every input vector. The kit's
// Liberty is read here only, as reference.
use std::collections::HashMap;

use fogline::kit::{Kit, Library};
use fogline::liberty::syntax;
use fogline::logic::{self, parse_expr};
use fogline::netlist;

const CELLS: [&str; 7] = ["a21oi_2", "o22ai_1", "mux2i_1", "xnor2_1", "inv_1", "buf_1", "nand2_1"];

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
            for bits in 0..1usize << found.inputs.len() {
                let values: HashMap<String, bool> = logic::vector(&found.inputs, bits).into_iter().collect();
                if kit_function.eval(&values).unwrap() != ours.eval(&values).unwrap() {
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
