// Figures that signoff compares only roughly (capacitance, leakage, internal energy) or not at all
// (the receiver's thresholds, DC margins and failing heights), each checked
// at one point against a second simulation or a hand calculation, tightly enough to catch a
// factor of two or a swapped edge. hd inv_1 at tt_025C_1v80.
use std::path::PathBuf;
use std::process::Command;

use fogline::kit::{self, Header, Kit, Library};
use fogline::logic;
use fogline::netlist;
use fogline::run::Runner;
use fogline::run::Bench;

struct Setup {
    cell: netlist::Subckt,
    models: Vec<String>,
    corner: kit::Corner,
    header: Header,
    logic: logic::CellLogic,
    runner: Runner,
    folder: PathBuf,
}

fn setup(name: &str) -> Setup {
    let kit = Kit::from_env();
    let corner = kit::corner("tt_025C_1v80").unwrap();
    let header = Header::read(&kit.liberty(Library::Hd, &corner.name)).unwrap();
    let models = kit.model_lines(&corner.section).unwrap();
    let cells = netlist::parse_file(&kit.netlist(Library::Hd)).unwrap();
    let cell = netlist::find(&cells, "sky130_fd_sc_hd__inv_1").unwrap().clone();
    let logic = logic::analyse(&cell).unwrap();
    let folder = std::env::temp_dir().join(format!("fogline-{name}-{}", std::process::id()));
    let runner = Runner::new(&folder, 2, &kit::model_files(&models).unwrap()).unwrap();
    Setup { cell, models, corner, header, logic, runner, folder }
}

impl Setup {
    fn bench(&self) -> Bench<'_> {
        Bench {
            cell: &self.cell,
            netlist: netlist::to_spice(&self.cell),
            models: self.models.clone(),
            corner: &self.corner,
            header: &self.header,
            logic: &self.logic,
            runner: &self.runner,
        }
    }

    /// Runs a deck of its own around the cell and returns the value printed as `name = value`.
    fn second_run(&self, body: &str, name: &str) -> f64 {
        self.second_runs(body, &[name.to_string()])[name]
    }

    /// Runs a deck of its own around the cell and returns the values printed as `name = value`.
    fn second_runs(&self, body: &str, names: &[String]) -> fogline::run::Figures {
        let deck = format!(
            "* second method\n{}\n{}\n.temp {}\nVvpwr VPWR 0 {vdd}\nVvpb VPB 0 {vdd}\nVvgnd VGND 0 0\nVvnb VNB 0 0\nXcell A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1\n{body}\n.end\n",
            self.models.join("\n"),
            netlist::to_spice(&self.cell),
            self.corner.temp,
            vdd = self.corner.vdd,
        );
        std::fs::create_dir_all(&self.folder).unwrap();
        std::fs::write(self.folder.join(".spiceinit"), fogline::run::runner::SPICEINIT).unwrap();
        std::fs::write(self.folder.join("second.sp"), deck).unwrap();
        let output = Command::new("ngspice").arg("-b").arg("second.sp").current_dir(&self.folder).output().unwrap();
        let text = String::from_utf8_lossy(&output.stdout);
        fogline::run::parse_figures(&text, names).unwrap()
    }
}

#[test]
fn capacitance_against_an_rc_charge() {
    let setup = setup("capacitance");
    let ours = setup.bench().capacitance().unwrap()["A"];
    let ours = (ours.0 + ours.1) / 2.0;

    // the pin charged through 10 kohm from a step: 63.2 % of the swing after one time constant
    let resistance = 10e3;
    let vdd = setup.corner.vdd;
    let body = format!(
        "Vstep S 0 pwl(0 0 10p 0 11p {vdd})\nRdrive S A {resistance}\nCload Y 0 0.5f\n.control\ntran 0.1p 1n\nmeas tran mtau trig v(S) val={half} rise=1 targ v(A) val={knee} rise=1\necho \"tau = $&mtau\"\n.endc",
        half = vdd / 2.0,
        knee = vdd * 0.632,
    );
    let tau = setup.second_run(&body, "tau") + 0.5e-12;
    let second = tau / resistance;
    std::fs::remove_dir_all(&setup.folder).ok();
    let ratio = ours / second;
    assert!((0.75..1.33).contains(&ratio), "charge over swing {ours:e} F, RC charge {second:e} F");
}

#[test]
fn leakage_against_a_quiet_transient() {
    let setup = setup("leakage");
    let ours = setup.bench().leakage().unwrap();
    let (vector, power) = ours.iter().find(|(vector, _)| vector[0].1).unwrap().clone();
    assert_eq!(vector[0].0, "A");

    // the same vector held for 20 ns, supply current averaged over its second half
    let vdd = setup.corner.vdd;
    let body = format!(
        "Vin A 0 {vdd}\nCload Y 0 0.5f\n.control\ntran 10p 20n\nmeas tran current avg i(vvpwr) from=10n to=20n\nmeas tran bulk avg i(vvpb) from=10n to=20n\nlet power = -(current + bulk) * {vdd}\necho \"power = $&power\"\n.endc"
    );
    let second = setup.second_run(&body, "power");
    std::fs::remove_dir_all(&setup.folder).ok();
    let ratio = power / second;
    assert!((0.95..1.05).contains(&ratio), "operating point {power:e} W, transient {second:e} W");
}

#[test]
fn internal_energy_against_the_load_charge() {
    // At 50 fF the supply delivers C V^2 on the rising output edge, which the internal energy
    // leaves out, and the cell's own share is a small part of that.
    let setup = setup("energy");
    let load = 50e-15;
    let points = setup.bench().run_points("energy", &[(50e-12, load, 5e-9, 200e-12)]).unwrap();
    std::fs::remove_dir_all(&setup.folder).ok();
    let point = points[0][0];
    let switching = load * setup.corner.vdd * setup.corner.vdd;
    // An input edge pushes charge through the gate overlap into the rail, so one edge's internal
    // energy can be slightly negative; the pair is not.
    for (edge, energy) in [("rise", point.energy_rise), ("fall", point.energy_fall)] {
        assert!(energy.abs() < 0.25 * switching, "{edge}: {energy:e} J against C V^2 = {switching:e} J");
    }
    assert!(point.energy_rise + point.energy_fall > 0.0);
}

#[test]
fn margins_against_a_slow_ramp() {
    let setup = setup("margin");
    let receiver = fogline::noise::receiver(&setup.cell, &setup.models, &setup.corner, &setup.runner).unwrap();
    let transfers = setup.bench().transfers(receiver).unwrap();

    // A ramped over 2 us, so that Y follows it as in DC, and Y read every 5 mV of A
    let vdd = setup.corner.vdd;
    let step = 5e-3;
    let count = (vdd / step).round() as usize;
    let ramp = 2e-6;
    let mut body = format!("Vin A 0 pwl(0 0 {ramp:e} {vdd})\nCload Y 0 0.5f\n.control\ntran 1n {ramp:e}\n");
    let mut names = Vec::new();
    for i in 0..=count {
        body.push_str(&format!("meas tran y{i} find v(Y) at={:e}\necho \"y_{i} = $&y{i}\"\n", ramp * i as f64 / count as f64));
        names.push(format!("y_{i}"));
    }
    body.push_str(".endc");
    let figures = setup.second_runs(&body, &names);
    std::fs::remove_dir_all(&setup.folder).ok();
    let input = |i: usize| vdd * i as f64 / count as f64;
    let output: Vec<f64> = (0..=count).map(|i| figures[&format!("y_{i}")]).collect();

    // unity gain from finite differences, between the midpoints of neighbouring steps
    let gain: Vec<(f64, f64)> =
        (0..count).map(|i| ((input(i) + input(i + 1)) / 2.0, ((output[i + 1] - output[i]) / (input(i + 1) - input(i))).abs())).collect();
    let cross = |pairs: &[(f64, f64)], level: f64, upward: bool| -> f64 {
        let found = pairs.windows(2).find(|w| if upward { w[0].1 < level && w[1].1 >= level } else { w[0].1 >= level && w[1].1 < level });
        let w = found.expect("a crossing");
        w[0].0 + (level - w[0].1) / (w[1].1 - w[0].1) * (w[1].0 - w[0].0)
    };
    let vil = cross(&gain, 1.0, true);
    let reversed: Vec<(f64, f64)> = gain.iter().rev().cloned().collect();
    let vih = cross(&reversed, 1.0, true);
    // the rise kind fails where Y falls through the receiver's VIH min
    let samples: Vec<(f64, f64)> = (0..=count).map(|i| (input(i), output[i])).collect();
    let height = cross(&samples, receiver.vih_min, false);

    let transfer = &transfers[0];
    for (what, ours, second) in [
        ("VIL max", receiver.vil_max, vil),
        ("VIH min", receiver.vih_min, vih),
        ("inv_1 A VIL", transfer.vil, vil),
        ("inv_1 A VIH", transfer.vih, vih),
        ("rise failing height", transfer.rise_height, height),
    ] {
        eprintln!("{what}: DC sweep {ours:.4} V, slow ramp {second:.4} V");
        assert!((ours - second).abs() < 0.01, "{what}: DC sweep {ours:.4} V, slow ramp {second:.4} V");
    }
}

#[test]
fn immunity_height_against_a_height_sweep() {
    let setup = setup("immunity");
    let bench = setup.bench();
    let receiver = fogline::noise::receiver(&setup.cell, &setup.models, &setup.corner, &setup.runner).unwrap();
    let transfers = bench.transfers(receiver).unwrap();
    // a short load axis, from 0.5 to 2 fF, keeps the search small; the point is at 0.5 fF
    let immunity = bench.immunity(receiver, &transfers, 2e-15).unwrap();
    let curve = immunity
        .curves
        .iter()
        .find(|c| c.kind == fogline::noise::Kind::Rise && c.load == fogline::run::LOAD_MIN)
        .unwrap();
    let (width, height) = curve.points[3];

    // the same trapezoid at that width, heights from 8 mV under to 8 mV over in 2 mV steps,
    // each judged by Y's lowest level against the receiver's VIH min
    let edge = fogline::noise::EDGE;
    let start = 50e-12;
    let stop = start + width + edge + 1e-9;
    let heights: Vec<f64> = (0..9).map(|i| height - 8e-3 + 2e-3 * i as f64).collect();
    let mut body = String::from("Vin A 0 pwl(0 0 1 0)\nCload Y 0 0.5f\n.control\n");
    let mut names = Vec::new();
    for (i, h) in heights.iter().enumerate() {
        body.push_str(&format!(
            "alter @vin[pwl] = [ 0 0 {start:e} 0 {:e} {h} {:e} {h} {:e} 0 {stop:e} 0 ]\ntran 1e-12 {stop:e} 0 5e-12\nmeas tran low{i} min v(Y) from={start:e} to={stop:e}\necho \"low_{i} = $&low{i}\"\n",
            start + edge,
            start + width,
            start + width + edge
        ));
        names.push(format!("low_{i}"));
    }
    body.push_str(".endc");
    let figures = setup.second_runs(&body, &names);
    std::fs::remove_dir_all(&setup.folder).ok();
    let first_failing = heights.iter().enumerate().find(|(i, _)| figures[&format!("low_{i}")] < receiver.vih_min).map(|(_, h)| *h);
    let first_failing = first_failing.expect("a failing height within 8 mV of the curve's point");
    eprintln!("width {:.1} ps: bisection {height:.4} V, sweep fails from {first_failing:.4} V", width * 1e12);
    assert!(first_failing > height - 3e-3 && first_failing < height + 3e-3, "bisection {height} V, sweep {first_failing} V");
}
