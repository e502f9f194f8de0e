// The delay and slew measurement of the nldm bench, run in ngspice on drawn waveforms: an output
// that dips across a threshold ahead of its real edge is timed on the real edge, in both edge
// directions, and a dip that stops just short of the threshold reads the same.
use std::process::Command;

use fogline::characterise::measure::{EdgeLevels, disable_measure_lines, edge_measure_lines, edge_times};
use fogline::logic::Edge;

const VDD: f64 = 1.8;

struct Case {
    name: &'static str,
    output_edge: Edge,
    /// Extreme of the dip at 101 ps, after which the output returns past its starting rail
    dip: f64,
    /// Crossing times of the real edge, in ps
    delay: f64,
    slew: f64,
    repeated: bool,
}

/// Output: steady at its rail, a 2 ps dip at 100 ps, 0.1 V past the rail from 102 ps, then a
/// straight edge of 100 ps from 130 ps. Input: a 10 ps ramp from 90 ps, the other way for a
/// negative arc.
fn sources(k: usize, case: &Case) -> String {
    let (from, to, past) = match case.output_edge {
        Edge::Fall => (VDD, 0.0, VDD + 0.1),
        Edge::Rise => (0.0, VDD, -0.1),
    };
    let (input_from, input_to) = match case.output_edge {
        Edge::Fall => (0.0, VDD),
        Edge::Rise => (VDD, 0.0),
    };
    format!(
        "Vin{k} in{k} 0 pwl(0 {input_from} 90p {input_from} 100p {input_to})\nVout{k} out{k} 0 pwl(0 {from} 100p {from} 101p {dip} 102p {past} 130p {past} 230p {to})\n",
        dip = case.dip
    )
}

/// Expected crossings of the straight edge from `past` to the far rail over 100 ps.
fn expected(output_edge: Edge, levels: &EdgeLevels) -> (f64, f64) {
    let (past, to) = match output_edge {
        Edge::Fall => (VDD + 0.1, 0.0),
        Edge::Rise => (-0.1, VDD),
    };
    let at = |level: f64| 130.0 + 100.0 * (level - past) / (to - past);
    (at(levels.middle) - 95.0, at(levels.end) - at(levels.start))
}

fn levels(output_edge: Edge) -> EdgeLevels {
    match output_edge {
        Edge::Fall => EdgeLevels { input: 0.9, start: 0.8 * VDD, middle: 0.5 * VDD, end: 0.2 * VDD },
        Edge::Rise => EdgeLevels { input: 0.9, start: 0.2 * VDD, middle: 0.5 * VDD, end: 0.8 * VDD },
    }
}

#[test]
fn dips_are_not_timed_as_the_edge() {
    let fall = expected(Edge::Fall, &levels(Edge::Fall));
    let rise = expected(Edge::Rise, &levels(Edge::Rise));
    let cases = [
        Case { name: "fall, dip across the upper threshold", output_edge: Edge::Fall, dip: 1.40, delay: fall.0, slew: fall.1, repeated: true },
        Case { name: "fall, dip just above it", output_edge: Edge::Fall, dip: 1.45, delay: fall.0, slew: fall.1, repeated: false },
        Case { name: "fall, dip across the delay threshold", output_edge: Edge::Fall, dip: 0.80, delay: fall.0, slew: fall.1, repeated: true },
        Case { name: "rise, bump across the lower threshold", output_edge: Edge::Rise, dip: 0.40, delay: rise.0, slew: rise.1, repeated: true },
        Case { name: "rise, bump just below it", output_edge: Edge::Rise, dip: 0.35, delay: rise.0, slew: rise.1, repeated: false },
    ];
    let mut deck = String::from("* fogline measure test\n");
    let mut control = vec![".control".to_string(), "tran 0.1p 300p".to_string()];
    let mut expected_names = Vec::new();
    for (k, case) in cases.iter().enumerate() {
        deck.push_str(&sources(k, case));
        deck.push_str(&format!("Rin{k} in{k} 0 1k\nRout{k} out{k} 0 1k\n"));
        let input_edge = match case.output_edge {
            Edge::Fall => Edge::Rise,
            Edge::Rise => Edge::Fall,
        };
        let (lines, names) =
            edge_measure_lines(&format!("in{k}"), &format!("out{k}"), input_edge, case.output_edge, &levels(case.output_edge), k);
        control.extend(lines);
        expected_names.extend(names);
    }
    control.push(".endc".to_string());
    deck.push_str(&control.join("\n"));
    deck.push_str("\n.end\n");

    let folder = std::env::temp_dir().join(format!("fogline-measure-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("measure.sp"), &deck).unwrap();
    let output = Command::new("ngspice").arg("-b").arg("measure.sp").current_dir(&folder).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout);
    std::fs::remove_dir_all(&folder).ok();
    let figures = fogline::run::parse_figures(&text, &expected_names).unwrap();

    for (k, case) in cases.iter().enumerate() {
        let times = edge_times(&figures, k).unwrap();
        assert!((times.delay * 1e12 - case.delay).abs() < 0.01, "{}: delay {:e} against {} ps", case.name, times.delay, case.delay);
        assert!((times.slew * 1e12 - case.slew).abs() < 0.01, "{}: slew {:e} against {} ps", case.name, times.slew, case.slew);
        assert_eq!(times.repeated, case.repeated, "{}", case.name);
    }
}

/// A disable edge drawn as the bench sees it: the enable falls over 10 ps from 90 ps, and the
/// output, driven 0.1 V short of its rail, holds until 150 ps and then moves towards the other
/// rail in a straight line over 400 ps. The delay runs to the point 10 % of VDD from the
/// driven level, in both directions; an output that never moves that far fails.
#[test]
fn disable_delay_runs_to_the_share_from_the_driven_level() {
    let cases = [(Edge::Fall, VDD - 0.1, 0.0), (Edge::Rise, 0.1, VDD), (Edge::Fall, VDD - 0.1, VDD - 0.15)];
    let mut deck = String::from("* fogline disable measure test\n");
    let mut control = vec![".control".to_string(), "tran 0.1p 700p".to_string()];
    let mut names = Vec::new();
    for (k, (edge, driven, end)) in cases.iter().enumerate() {
        deck.push_str(&format!(
            "Ven{k} en{k} 0 pwl(0 {VDD} 90p {VDD} 100p 0)\nVz{k} z{k} 0 pwl(0 {driven} 150p {driven} 550p {end})\nRen{k} en{k} 0 1k\nRz{k} z{k} 0 1k\n"
        ));
        let (lines, figures) = disable_measure_lines(&format!("en{k}"), &format!("z{k}"), Edge::Fall, *edge, 0.9, 0.1 * VDD, 50e-12, k);
        control.extend(lines);
        names.extend(figures);
    }
    control.push(".endc".to_string());
    deck.push_str(&control.join("\n"));
    deck.push_str("\n.end\n");
    let folder = std::env::temp_dir().join(format!("fogline-disable-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("disable.sp"), &deck).unwrap();
    let output = Command::new("ngspice").arg("-b").arg("disable.sp").current_dir(&folder).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout);
    std::fs::remove_dir_all(&folder).ok();

    // 0.18 V of a move of VDD - 0.1 = 1.7 V over 400 ps, from 150 ps, against the enable at 95 ps
    let expected = 150.0 + 400.0 * 0.18 / 1.7 - 95.0;
    let taken = fogline::run::parse_figures(&text, &names[..4].to_vec()).unwrap();
    for k in 0..2 {
        let delay = taken[&format!("delay_{k}")] * 1e12;
        assert!((delay - expected).abs() < 0.05, "case {k}: {delay} ps against {expected} ps");
        assert!((taken[&format!("driven_{k}")] - cases[k].1).abs() < 1e-6);
    }
    // the third output stops 0.05 V from its driven level: its measure fails and prints so
    assert!(fogline::run::parse_figures(&text, &names[4..].to_vec()).is_err());
    assert!(text.contains("tz2") || String::from_utf8_lossy(&output.stderr).contains("tz2"));
}
