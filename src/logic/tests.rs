use super::*;
use std::collections::HashMap;
use crate::netlist::{Device, Kind, Subckt};

fn device(kind: Kind, drain: &str, gate: &str, source: &str) -> Device {
    let (bulk, model) = match kind {
        Kind::N => ("VNB", "sky130_fd_pr__nfet_01v8"),
        Kind::P => ("VPB", "sky130_fd_pr__pfet_01v8_hvt"),
    };
    Device {
        name: format!("{drain}{gate}{source}"),
        kind,
        drain: drain.into(),
        gate: gate.into(),
        source: source.into(),
        bulk: bulk.into(),
        model: model.into(),
        w: 1.0,
        l: 0.15,
        m: 1.0,
        extra: vec![],
        line: 0,
    }
}

fn subckt(name: &str, ports: &[&str], devices: Vec<Device>) -> Subckt {
    Subckt {
        name: name.into(),
        ports: ports.iter().map(|p| p.to_string()).collect(),
        devices,
        file: "test".into(),
        line: 1,
        others: vec![],
    }
}

fn nand2() -> Subckt {
    subckt("nand2", &["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], vec![
            device(Kind::P, "Y", "A", "VPWR"),
            device(Kind::P, "Y", "B", "VPWR"),
            device(Kind::N, "Y", "A", "mid"),
            device(Kind::N, "mid", "B", "VGND"),
        ])
}

#[test]
fn nand2_function_and_arcs() {
    let logic = analyse(&nand2()).unwrap();
    assert_eq!(logic.inputs, ["A", "B"]);
    assert_eq!(logic.outputs, ["Y"]);
    let expr = parse_expr(&logic.functions["Y"]).unwrap();
    for bits in 0..4 {
        let values: HashMap<String, bool> = vector(&logic.inputs, bits).into_iter().collect();
        assert_eq!(expr.eval(&values).unwrap(), !(values["A"] && values["B"]));
    }
    assert_eq!(logic.arcs.len(), 2);
    assert!(logic.arcs.iter().all(|a| a.sense == Sense::Negative && a.states.len() == 1));
    assert_eq!(when_of(&logic.arcs[0].states[0]), "B");
}

#[test]
fn contention_and_one_sided_outputs_are_refused() {
    let mut cell = nand2();
    cell.devices.retain(|d| d.kind == Kind::N);
    assert!(format!("{:#}", analyse(&cell).unwrap_err()).contains("never driven high"));
    let mut cell = nand2();
    cell.devices.retain(|d| d.kind == Kind::P);
    assert!(format!("{:#}", analyse(&cell).unwrap_err()).contains("never driven low"));
    // A low turns the pull-up on and B high the pull-down, so A=0 B=1 fights
    let fight = Subckt {
        devices: vec![device(Kind::P, "Y", "A", "VPWR"), device(Kind::N, "Y", "B", "VGND")],
        ..nand2()
    };
    // the error names the devices that conduct each way
    let error = format!("{:#}", analyse(&fight).unwrap_err());
    assert!(error.contains("is X") && error.contains("through YAVPWR to VPWR and YBVGND to VGND"), "{error}");
}

/// An inverter whose stacks TE and its complement switch off.
fn einv() -> Subckt {
    subckt("einv", &["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"], vec![
            device(Kind::P, "TEB", "TE", "VPWR"),
            device(Kind::N, "TEB", "TE", "VGND"),
            device(Kind::P, "up", "TEB", "VPWR"),
            device(Kind::P, "Z", "A", "up"),
            device(Kind::N, "Z", "A", "down"),
            device(Kind::N, "down", "TE", "VGND"),
        ])
}

#[test]
fn three_state_inverter() {
    let logic = analyse(&einv()).unwrap();
    assert_eq!(logic.functions["Z"], "!A");
    assert_eq!(logic.three_state["Z"], "!TE");
    let found: Vec<(String, ArcKind, Sense, String)> = logic
        .arcs
        .iter()
        .map(|a| (a.related.clone(), a.kind, a.sense, when_of_all(&a.states)))
        .collect();
    let expected = [
        ("A", ArcKind::Combinational, Sense::Negative, "TE"),
        ("TE", ArcKind::Enable { rises: false }, Sense::Positive, "A"),
        ("TE", ArcKind::Enable { rises: true }, Sense::Positive, "!A"),
        ("TE", ArcKind::Disable { from_high: false }, Sense::Negative, "A"),
        ("TE", ArcKind::Disable { from_high: true }, Sense::Negative, "!A"),
    ];
    assert_eq!(found.len(), expected.len());
    for (ours, (related, kind, sense, when)) in found.iter().zip(expected) {
        assert_eq!(ours, &(related.to_string(), kind, sense, when.to_string()));
    }
    // enabled on a low TE instead: the senses turn over
    let mut low = einv();
    for device in &mut low.devices[2..] {
        device.gate = match device.gate.as_str() {
            "TEB" => "TE".into(),
            "TE" => "TEB".into(),
            other => other.into(),
        };
    }
    let logic = analyse(&low).unwrap();
    assert_eq!(logic.three_state["Z"], "TE");
    let enable = logic.arcs.iter().find(|a| matches!(a.kind, ArcKind::Enable { rises: true })).unwrap();
    assert_eq!(enable.sense, Sense::Negative);
    let disable = logic.arcs.iter().find(|a| matches!(a.kind, ArcKind::Disable { from_high: true })).unwrap();
    assert_eq!(disable.sense, Sense::Positive);
}

#[test]
fn free_minterms_shorten_the_function() {
    let inputs: Vec<String> = ["A", "TE"].map(String::from).to_vec();
    // ones at A=0 TE=1 (bits 01), free where TE=0 (00, 10)
    assert_eq!(sum_of_products(&inputs, &[1]), "!A&TE");
    assert_eq!(sum_of_products_free(&inputs, &[1], &[0, 2]), "!A");
    assert_eq!(sum_of_products_free(&inputs, &[1, 3], &[0, 2]), "1");
}

#[test]
fn a_loop_is_storage() {
    let latch = subckt("latch", &["VGND", "VNB", "VPB", "VPWR", "Q"], vec![
            device(Kind::P, "Q", "QN", "VPWR"),
            device(Kind::N, "Q", "QN", "VGND"),
            device(Kind::P, "QN", "Q", "VPWR"),
            device(Kind::N, "QN", "Q", "VGND"),
        ]);
    assert!(has_feedback(&latch));
    assert!(!has_feedback(&nand2()));
    assert!(analyse(&latch).is_err());
}

/// A latch from `d` to `q`, transparent while `enable` is high, with a clocked keeper.
fn latch(prefix: &str, d: &str, q: &str, enable: &str, enable_b: &str) -> Vec<crate::netlist::Device> {
    let node = |name: &str| format!("{prefix}{name}");
    let (n, nb, px, nx) = (node("n"), node("nb"), node("px"), node("nx"));
    vec![
        device(Kind::N, &n, enable, d),
        device(Kind::P, &n, enable_b, d),
        device(Kind::P, &nb, &n, "VPWR"),
        device(Kind::N, &nb, &n, "VGND"),
        device(Kind::P, &px, &nb, "VPWR"),
        device(Kind::P, &n, enable, &px),
        device(Kind::N, &n, enable_b, &nx),
        device(Kind::N, &nx, &nb, "VGND"),
        device(Kind::P, q, &nb, "VPWR"),
        device(Kind::N, q, &nb, "VGND"),
    ]
}

fn clocked(devices: Vec<crate::netlist::Device>) -> Subckt {
    // inputs reach gates only, as in the kit's cells: D is buffered to DI
    let mut all = vec![
        device(Kind::P, "CLKB", "CLK", "VPWR"),
        device(Kind::N, "CLKB", "CLK", "VGND"),
        device(Kind::P, "CLKI", "CLKB", "VPWR"),
        device(Kind::N, "CLKI", "CLKB", "VGND"),
        device(Kind::P, "DB", "D", "VPWR"),
        device(Kind::N, "DB", "D", "VGND"),
        device(Kind::P, "DI", "DB", "VPWR"),
        device(Kind::N, "DI", "DB", "VGND"),
    ];
    all.extend(devices);
    for (index, device) in all.iter_mut().enumerate() {
        device.name = format!("X{index}");
    }
    subckt("clocked", &["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"], all)
}

#[test]
fn edge_triggered_storage_is_found() {
    let mut devices = latch("m", "DI", "M", "CLKB", "CLKI");
    devices.extend(latch("s", "M", "Q", "CLKI", "CLKB"));
    let flop = analyse(&clocked(devices)).unwrap();
    let ff = flop.ff.unwrap();
    assert_eq!((ff.clocked_on.as_str(), ff.next_state.as_str()), ("CLK", "D"));
    assert_eq!((ff.clear.clone(), ff.preset.clone()), (None, None));
    assert_eq!(flop.functions["Q"], "IQ");
    // the slave transparent low instead: stored on the falling edge
    let mut devices = latch("m", "DI", "M", "CLKI", "CLKB");
    devices.extend(latch("s", "M", "Q", "CLKB", "CLKI"));
    assert_eq!(analyse(&clocked(devices)).unwrap().ff.unwrap().clocked_on, "!CLK");
}

#[test]
fn sequential_arcs_follow_the_ff_group() {
    let inputs: Vec<String> = ["CK", "D", "SET_B"].map(String::from).to_vec();
    let ff = FlipFlop { clocked_on: "!CK".into(), next_state: "D".into(), clear: None, preset: Some("!SET_B".into()) };
    let arcs = sequential_arcs(&ff, &inputs, "QN", "IQN").unwrap();
    let found: Vec<(String, String, String)> =
        arcs.iter().map(|a| (a.pin.clone(), a.related.clone(), a.timing_type())).collect();
    let expected = [
        ("QN", "CK", "falling_edge"),
        ("QN", "SET_B", "preset"),
        ("D", "CK", "setup_falling"),
        ("D", "CK", "hold_falling"),
        ("SET_B", "CK", "recovery_falling"),
        ("SET_B", "CK", "removal_falling"),
        ("CK", "CK", "min_pulse_width"),
        ("SET_B", "SET_B", "min_pulse_width"),
    ];
    assert_eq!(found, expected.map(|(a, b, c)| (a.to_string(), b.to_string(), c.to_string())));
    // an inverted output falls when a 1 is stored, and a preset drives it low
    assert_eq!(when_of(&arcs[0].cases[0].1), "D&SET_B&!IQ");
    assert!(!arcs[0].cases[0].0);
    assert!(arcs[1].cases.iter().all(|(rises, state)| !rises && state.contains(&("IQ".to_string(), false))));
    // releasing the preset before an edge that stores 0
    assert_eq!(arcs[4].cases, vec![(true, vec![("D".to_string(), false), ("IQ".to_string(), true)])]);
    assert_eq!(arcs[7].cases.len(), 4);
    assert!(arcs[7].cases.iter().all(|(rises, state)| !rises && state.contains(&("IQ".to_string(), false))));
    // a stored inverse of the data turns the data levels over
    let inverse = FlipFlop { next_state: "!D".into(), ..ff.clone() };
    let arcs = sequential_arcs(&inverse, &inputs, "QN", "IQN").unwrap();
    assert_eq!(when_of(&arcs[0].cases[0].1), "!D&SET_B&!IQ");
    assert!(sequential_arcs(&ff, &inputs, "QN", "A&B").is_err());
    let extra: Vec<String> = ["CK", "D", "SET_B", "EN"].map(String::from).to_vec();
    assert!(sequential_arcs(&ff, &extra, "QN", "IQN").is_err());
}

#[test]
fn a_transparent_latch_is_refused() {
    let error = analyse(&clocked(latch("l", "DI", "Q", "CLKI", "CLKB"))).unwrap_err();
    assert!(format!("{error:#}").contains("no input edge stores"), "{error:#}");
    // the error names the loop's nodes and devices before what is not supported
    assert!(format!("{error:#}").contains("a loop through nodes") && format!("{error:#}").contains("(devices X"), "{error:#}");
}

#[test]
fn an_oscillating_ring_settles_to_x() {
    let ring = subckt("ring", &["EN", "VGND", "VNB", "VPB", "VPWR", "Y"], vec![
            // a NAND of EN and Y, then two inverters back to Y
            device(Kind::P, "a", "EN", "VPWR"),
            device(Kind::P, "a", "Y", "VPWR"),
            device(Kind::N, "a", "EN", "mid"),
            device(Kind::N, "mid", "Y", "VGND"),
            device(Kind::P, "b", "a", "VPWR"),
            device(Kind::N, "b", "a", "VGND"),
            device(Kind::P, "Y", "b", "VPWR"),
            device(Kind::N, "Y", "b", "VGND"),
        ]);
    let still = settle(&ring, &[("EN".into(), false)], &HashMap::new());
    assert_eq!((still["a"], still["b"], still["Y"]), (Level::One, Level::Zero, Level::One));
    let running = settle(&ring, &[("EN".into(), true)], &still);
    assert_eq!(running["Y"], Level::X);
    assert!(analyse(&ring).is_err());
}

#[test]
fn components_come_after_their_drivers() {
    let mut devices = latch("m", "DI", "M", "CLKB", "CLKI");
    devices.extend(latch("s", "M", "Q", "CLKI", "CLKB"));
    let order = node_order(&clocked(devices));
    let at = |node: &str| order.iter().position(|n| n == node).unwrap();
    assert!(at("CLKB") < at("CLKI"));
    assert!(at("CLKI") < at("mn") && at("CLKI") < at("sn"));
    assert!(at("mn") < at("sn") && at("sn") < at("Q"));
}

#[test]
fn expressions() {
    let values: HashMap<String, bool> =
        [("A".to_string(), true), ("B".to_string(), false), ("C".to_string(), true)].into();
    for (text, expected) in [
        ("A&B", false),
        ("A B", false),
        ("A|B", true),
        ("A+B", true),
        ("!A", false),
        ("A'", false),
        ("(A^C)", false),
        ("A^B", true),
        ("!(A&!B)|B", false),
        ("(!A&!B) | (!C&!B)", false),
        ("A*C+B", true),
    ] {
        assert_eq!(parse_expr(text).unwrap().eval(&values).unwrap(), expected, "{text}");
    }
    for bad in ["", "A&", "(A", "A)", "A#B"] {
        assert!(parse_expr(bad).is_err(), "{bad}");
    }
    assert!(parse_expr("D").unwrap().eval(&values).is_err());
}

#[test]
fn products_cover_exactly_the_ones() {
    let inputs: Vec<String> = ["A", "B", "C"].map(String::from).to_vec();
    for table in 0u32..256 {
        let ones: Vec<usize> = (0..8).filter(|m| table >> m & 1 == 1).collect();
        let expr = parse_expr(&sum_of_products(&inputs, &ones)).unwrap();
        for minterm in 0..8 {
            let values: HashMap<String, bool> = vector(&inputs, minterm).into_iter().collect();
            assert_eq!(expr.eval(&values).unwrap(), ones.contains(&minterm), "table {table}");
        }
    }
}

#[test]
fn when_strings() {
    let states: Vec<State> = vec![
        vec![("A1".into(), false), ("A2".into(), true)],
        vec![("A1".into(), true), ("A2".into(), false)],
    ];
    assert_eq!(when_of_all(&states), "(!A1&A2) | (A1&!A2)");
    assert_eq!(when_of_all(&states[..1]), "!A1&A2");
}

#[test]
fn input_edge_follows_the_sense() {
    assert_eq!(Edge::Rise.input(Sense::Positive), Edge::Rise);
    assert_eq!(Edge::Fall.input(Sense::Positive), Edge::Fall);
    assert_eq!(Edge::Rise.input(Sense::Negative), Edge::Fall);
    assert_eq!(Edge::Fall.input(Sense::Negative), Edge::Rise);
}
