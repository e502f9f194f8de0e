// Figures that signoff compares only roughly (capacitance, leakage, internal energy) or not at all
// (the receiver's thresholds, DC margins and failing heights), each checked
// at one point against a second simulation or a hand calculation, tightly enough to catch a
// factor of two or a swapped edge. hd inv_1 at tt_025C_1v80, and hd a21oi_2 for the plateau of a
// propagated glitch.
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
    setup_cell(name, "sky130_fd_sc_hd__inv_1")
}

fn setup_cell(name: &str, cell: &str) -> Setup {
    let kit = Kit::from_env();
    let corner = kit::corner("tt_025C_1v80").unwrap();
    let header = Header::read(&kit.liberty(Library::Hd, &corner.name)).unwrap();
    let models = kit.model_lines(&corner.section).unwrap();
    let cells = netlist::parse_file(&kit.netlist(Library::Hd)).unwrap();
    let cell = netlist::find(&cells, cell).unwrap().clone();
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
            "* second method\n{}\n{}\n.temp {}\nVvpwr VPWR 0 {vdd}\nVvpb VPB 0 {vdd}\nVvgnd VGND 0 0\nVvnb VNB 0 0\nXcell {} {}\n{body}\n.end\n",
            self.models.join("\n"),
            netlist::to_spice(&self.cell),
            self.corner.temp,
            self.cell.ports.join(" "),
            self.cell.name,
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

/// The product's propagation deck for one column with no grid height: the endpoint run is the
/// one glitch, of `height` for `width` into `load`.
fn propagation_column(setup: &Setup, holding: &fogline::noise::propagation::Holding, width: f64, load: f64, height: f64) -> fogline::run::Job {
    let receiver = fogline::noise::receiver(
        &netlist::find(&netlist::parse_file(&Kit::from_env().netlist(Library::Hd)).unwrap(), "sky130_fd_sc_hd__inv_1").unwrap().clone(),
        &setup.models,
        &setup.corner,
        &setup.runner,
    )
    .unwrap();
    setup.bench().propagation_job(receiver, holding, &[(width, load, height, Vec::new())], &[]).unwrap()
}

#[test]
fn propagation_plateau_against_the_dc_transfer_curve() {
    use fogline::noise::{Kind, propagation::Holding};
    // hd inv_1 with A low, and hd a21oi_2 A1 with A2 high and B1 low: Y rests high under a rise
    // glitch. In the middle of a 5 ns glitch Y sits where the DC transfer curve puts it.
    let cases: [(&str, &str, Vec<(String, bool)>, &str); 2] = [
        ("sky130_fd_sc_hd__inv_1", "A", vec![], ""),
        ("sky130_fd_sc_hd__a21oi_2", "A1", vec![("A2".to_string(), true), ("B1".to_string(), false)], "Vside_A2 A2 0 1.8\nVside_B1 B1 0 0\n"),
    ];
    for (cell, pin, state, sides) in cases {
        let setup = setup_cell("plateau", cell);
        let height = 0.65;
        let width = 5e-9;
        let holding = Holding { pin: pin.into(), output: "Y".into(), state, kind: Kind::Rise, output_high: true };
        let job = propagation_column(&setup, &holding, width, 1e-15, height);
        // Y read half way along the glitch's top, inside the product's own transient
        let middle = fogline::noise::immunity::START + width / 2.0;
        let deck = job.deck.replacen("destroy all", &format!("meas tran mmiddle find v(Y) at={middle:e}\necho \"middle = $&mmiddle\"\ndestroy all"), 1);
        assert_ne!(deck, job.deck);
        let figures = setup.runner.run_all(&[fogline::run::Job { deck, expected: vec!["middle".into()], ..job }]).unwrap();
        let plateau = figures[0]["middle"];

        // the second method: a DC sweep of the pin with the same side inputs
        let body = format!("Vin {pin} 0 0\n{sides}Cload Y 0 1f\n.control\ndc Vin 0 1.8 0.001\nmeas dc mlevel find v(Y) at={height}\necho \"transfer = $&mlevel\"\n.endc");
        let level = setup.second_run(&body, "transfer");
        std::fs::remove_dir_all(&setup.folder).ok();
        eprintln!("{cell}: plateau {plateau:.6} V, DC {level:.6} V at {height} V");
        assert!((plateau - level).abs() < 1e-3, "{cell}: plateau {plateau} V against the DC curve's {level} V");
    }
}

#[test]
fn propagated_bump_against_a_sampled_transient() {
    use fogline::noise::{Kind, propagation::Holding, propagation::read_columns};
    // hd inv_1, A low, a rise glitch of 0.6 V for 100 ps into 2 fF
    let setup = setup("bump");
    let (height, width, load) = (0.6, 100e-12, 2e-15);
    let holding = Holding { pin: "A".into(), output: "Y".into(), state: vec![], kind: Kind::Rise, output_high: true };
    let job = propagation_column(&setup, &holding, width, load, height);
    let figures = setup.runner.run_all(&[job]).unwrap();
    let column = &read_columns(&figures[0], 1, 0, 0).unwrap()[0];
    assert_eq!(column.end_height, height);

    // the second simulation: the same trapezoid as a plain PWL source, Y printed every 0.5 ps,
    // and the inward excursion and its half-height width found here
    let edge = fogline::noise::EDGE;
    let start = 50e-12;
    let stop = start + width + edge + 0.3e-9;
    let step = 0.5e-12;
    let count = (stop / step) as usize;
    let body = format!(
        "Vin A 0 pwl(0 0 {start:e} 0 {:e} {height} {:e} {height} {:e} 0)\nCload Y 0 {load:e}\n.control\ntran 0.1p {stop:e} 0 0.5p\nlet k = 0\nwhile k lt {count}\nlet t = k * {step:e}\nmeas tran ysample find v(Y) at=$&t\necho \"sample_$&k = $&ysample\"\nlet k = k + 1\nend\n.endc",
        start + edge,
        start + width,
        start + width + edge
    );
    let names: Vec<String> = (0..count).map(|k| format!("sample_{k}")).collect();
    let samples = setup.second_runs(&body, &names);
    std::fs::remove_dir_all(&setup.folder).ok();
    let values: Vec<f64> = (0..count).map(|k| samples[&format!("sample_{k}")]).collect();
    let first = (start / step) as usize;
    let rest = values[first];
    let (peak_at, low) = values.iter().enumerate().skip(first).fold((first, rest), |best, (k, v)| if *v < best.1 { (k, *v) } else { best });
    let bump = rest - low;
    let half = rest - bump / 2.0;
    let crossing = |k: usize| {
        let (a, b) = (values[k], values[k + 1]);
        (k as f64 + (a - half) / (a - b)) * step
    };
    let before = (first..peak_at).rev().find(|&k| values[k] >= half && values[k + 1] < half).unwrap();
    let after = (peak_at..count - 1).find(|&k| values[k] < half && values[k + 1] >= half).unwrap();
    let bump_width = crossing(after) - crossing(before);
    eprintln!("deck {:.5} V {:.2} ps, samples {bump:.5} V {:.2} ps", column.end_bump, column.end_width * 1e12, bump_width * 1e12);
    assert!((column.end_bump - bump).abs() <= (0.05 * bump).max(0.015), "bump {} V against {bump} V", column.end_bump);
    assert!((column.end_width - bump_width).abs() <= (0.05 * bump_width).max(2e-12), "width {} s against {bump_width} s", column.end_width);
}

/// A written table's value at index point (i, j) of its template, with both index values.
fn written_point(library: &fogline::liberty::syntax::Group, table: &fogline::liberty::syntax::Group, i: usize, j: usize) -> (f64, f64, f64) {
    let template = library.group("power_lut_template", table.name().unwrap()).unwrap();
    let index = |name: &str| template.complex(name).unwrap()[0].list().unwrap();
    let values = table.complex("values").unwrap()[i].list().unwrap();
    (index("index_1")[i], index("index_2")[j], values[j])
}

#[test]
fn internal_power_of_a_non_unate_pin_is_its_larger_state() {
    // xnor2_1 A raises Y from two states: A falling with B low and A rising with B high. The
    // written rise_power of A must be the larger of the two, each run here from a deck of its
    // own at one grid point of the committed library.
    let setup = setup_cell("xnor2-power", "sky130_fd_sc_hd__xnor2_1");
    let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/hd/tt_025C_1v80/xnor2_1.lib");
    let library = fogline::liberty::reader::read_written(&path).unwrap();
    let cell = library.group("cell", "sky130_fd_sc_hd__xnor2_1").unwrap();
    let output = cell.group("pin", "Y").unwrap();
    let power = output
        .groups("internal_power")
        .filter(|group| group.simple("related_pin").map(|v| v.text()) == Some("A"))
        .find_map(|group| group.groups("rise_power").next().cloned())
        .expect("a rise_power table of A");
    // time in ns, capacitance in pF and energy in pJ, as the library's units say
    let (transition, load, written) = written_point(&library, &power, 1, 1);
    let (transition, load, written) = (transition * 1e-9, load * 1e-12, written * 1e-12);

    let vdd = setup.corner.vdd;
    let ramp = setup.header.ramp_time(transition);
    let (start, stop) = (100e-12, 2.5e-9);
    let window = stop - 50e-12;
    let mut energies = Vec::new();
    for (b, a_rises) in [(0.0, false), (vdd, true)] {
        let (from, to) = if a_rises { (0.0, vdd) } else { (vdd, 0.0) };
        let body = format!(
            "Vb B 0 {b}\nVa A 0 pwl(0 {from} {start:e} {from} {:e} {to})\nCload Y 0 {load:e}\n.control\ntran 0.2p {stop:e} 0 0.2p\n\
             meas tran q integ i(vvpwr) from=50p to={stop:e}\nmeas tran qb integ i(vvpb) from=50p to={stop:e}\n\
             meas tran l find i(vvpwr) at={last:e}\nmeas tran lb find i(vvpb) at={last:e}\nmeas tran yend find v(Y) at={last:e}\n\
             let e = -(q + qb - (l + lb) * {window:e}) * {vdd} - {load:e} * {vdd} * {vdd}\necho \"energy = $&e\"\necho \"settled = $&yend\"\n.endc",
            start + ramp,
            last = stop - 1e-12,
        );
        let figures = setup.second_runs(&body, &["energy".to_string(), "settled".to_string()]);
        assert!(figures["settled"] > 0.98 * vdd, "Y did not rise with B at {b} V: {} V", figures["settled"]);
        energies.push(figures["energy"]);
    }
    std::fs::remove_dir_all(&setup.folder).ok();
    let larger = energies.iter().copied().fold(f64::MIN, f64::max);
    assert!(
        (written - larger).abs() <= 0.05 * larger.abs(),
        "rise_power of A at {:.2} ps and {:.3} fF: written {:.3} fJ, ngspice {:.3} fJ (B low) and {:.3} fJ (B high)",
        transition * 1e12,
        load * 1e15,
        written * 1e15,
        energies[0] * 1e15,
        energies[1] * 1e15
    );
}
