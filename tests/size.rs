// Liberty size of every first-set cell, computed from its counts before characterisation
// through the real writer (design review R2), with DC margins and pin curves standing in for the
// cell's own at every corner and room for the note of a cell without immunity tables. Each cell
// must fit at the initial grid, and the characteriser refines only up to the axis count that
// still fits. The immunity tables are not counted: they go in afterwards, whole and accurate,
// only where the file still fits, and otherwise the cell carries none (design review D3).
use fogline::kit::{Header, Kit, Library};
use fogline::liberty::{self, FILE_LIMIT};
use fogline::logic;
use fogline::netlist;
use fogline::characterise::grid::AXIS_LIMIT;
use fogline::run::GRID_POINTS;

#[test]
fn every_first_set_cell_fits_under_50_kb() {
    let kit = Kit::from_env();
    let mut report = Vec::new();
    let mut over = Vec::new();
    for library in [Library::Hd, Library::Hdll] {
        let cells = netlist::parse_file(&kit.netlist(library)).unwrap();
        for corner in ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"] {
            let header = Header::read(&kit.liberty(library, corner)).unwrap();
            for cell in ["a21oi_2", "o22ai_1", "mux2i_1", "xnor2_1", "einvp_8", "dfrtp_1", "inv_1", "buf_1", "nand2_1"] {
                let mut subckt = netlist::find(&cells, &library.kit_name(cell)).unwrap().clone();
                if library == Library::Hdll {
                    netlist::normalise_cdl(&mut subckt);
                }
                let logic = logic::analyse(&subckt).unwrap();
                let name = library.kit_name(cell);
                let noise = liberty::placeholder_noise(&logic);
                let initial = liberty::worst_case_bytes(&name, &logic, &header, GRID_POINTS, &noise).unwrap();
                match liberty::axis_budget(&name, &logic, &header, GRID_POINTS, AXIS_LIMIT, &noise) {
                    Ok(axis) => {
                        let bytes = liberty::worst_case_bytes(&name, &logic, &header, axis, &noise).unwrap();
                        assert!(bytes < FILE_LIMIT);
                        report.push(format!("{name} {corner}: {initial} bytes at {GRID_POINTS}, {bytes} at {axis} points"));
                    }
                    Err(error) => over.push(format!("{name} {corner}: {initial} bytes at {GRID_POINTS} points: {error}")),
                }
            }
        }
    }
    eprintln!("{}", report.join("\n"));
    assert!(over.is_empty(), "over {FILE_LIMIT} bytes: {over:#?}");
}

#[test]
fn budget_is_the_largest_axis_that_fits() {
    let kit = Kit::from_env();
    let cells = netlist::parse_file(&kit.netlist(Library::Hd)).unwrap();
    let header = Header::read(&kit.liberty(Library::Hd, "tt_025C_1v80")).unwrap();
    let name = Library::Hd.kit_name("o22ai_1");
    let logic = logic::analyse(netlist::find(&cells, &name).unwrap()).unwrap();
    let noise = liberty::placeholder_noise(&logic);
    let axis = liberty::axis_budget(&name, &logic, &header, 2, 14, &noise).unwrap();
    assert!(liberty::worst_case_bytes(&name, &logic, &header, axis, &noise).unwrap() < FILE_LIMIT);
    assert!(liberty::worst_case_bytes(&name, &logic, &header, axis + 1, &noise).unwrap() >= FILE_LIMIT);
    // a cell that cannot fit even its smallest grid is refused
    assert!(liberty::axis_budget(&name, &logic, &header, 20, 20, &noise).is_err());
}
