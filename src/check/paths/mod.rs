//! The path check: OpenSTA with the written library against ngspice on whole flop-to-flop paths

pub mod sta;

use anyhow::{Context, Result, anyhow, bail};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::Path;

use crate::kit::{self, Library};
use crate::liberty::interpolate;
use crate::liberty::reader::read_written;
use crate::liberty::syntax::Group;
use crate::logic::parse_expr;
use crate::noise::query::{function_of, states_from_function};
use crate::run::{Job, Prepared, Runner, prepare, workers_or_cores};
use super::{Verdict, conclude};
use sta::{Netlist, TimedPath};

/// Section 3.3: a whole path within 10 % of ngspice
pub const PATH_PCT: f64 = 10.0;
/// OpenSTA's clock transition, which the bench's clock ramp follows
pub const CLOCK_TRANSITION: f64 = sta::TRANSITION;
/// The launching flop stores the other state at a first clock edge, then the timed edge follows
const FIRST_EDGE: f64 = 0.2e-9;
const DATA_MOVES: f64 = 1.5e-9;
const TIMED_EDGE: f64 = 2.5e-9;

/// A path within its bound of ngspice
pub fn path_agrees(sta: f64, direct: f64) -> bool {
    (sta - direct).abs() <= direct.abs() * PATH_PCT / 100.0
}

/// The library's units and its timing groups, as the bench needs them
pub struct Written {
    pub library: Group,
    pub time: f64,
    pub capacitance: f64,
}

impl Written {
    pub fn read(path: &Path) -> Result<Written> {
        let library = read_written(path)?;
        let (time, capacitance) = sta::units(&library).with_context(|| format!("{}", path.display()))?;
        Ok(Written { library, time, capacitance })
    }

    fn cell(&self, name: &str) -> Result<&Group> {
        self.library.group("cell", name).ok_or_else(|| anyhow!("the library holds no cell {name}"))
    }

    /// Input and output pins of a cell, by direction
    pub fn pins(&self, cell: &str) -> Result<(Vec<String>, Vec<String>)> {
        let group = self.cell(cell)?;
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for pin in group.groups("pin") {
            let name = pin.name().unwrap_or_default().to_string();
            match pin.simple("direction").map(|d| d.text()) {
                Some("input") => inputs.push(name),
                Some("output") => outputs.push(name),
                _ => {}
            }
        }
        Ok((inputs, outputs))
    }

    /// The side levels of the timing group that STA used for an arc: of the groups from
    /// `input` with a table for the output edge, the one whose delay at the stage's input slew
    /// and load lies nearest the delay STA reported, and of its states the first that moves
    /// the output the way the path does.
    pub fn side_levels(&self, cell: &str, input: &str, output: &str, input_rising: bool, output_rising: bool, slew: f64, load: f64, delay: f64) -> Result<Vec<(String, bool)>> {
        let (function, inputs) = function_of(&self.library, cell, output)?;
        let expression = parse_expr(&function)?;
        let moves = |state: &[(String, bool)]| -> Result<bool> {
            let mut values: HashMap<String, bool> = state.iter().cloned().collect();
            values.insert(input.to_string(), !input_rising);
            let before = expression.eval(&values)?;
            values.insert(input.to_string(), input_rising);
            let after = expression.eval(&values)?;
            Ok(before != after && after == output_rising)
        };
        let every_state = |inputs: &[String]| -> Vec<Vec<(String, bool)>> {
            let sides: Vec<&String> = inputs.iter().filter(|p| *p != input).collect();
            (0..1usize << sides.len())
                .map(|bits| sides.iter().enumerate().map(|(k, p)| ((*p).clone(), bits >> k & 1 == 1)).collect())
                .collect()
        };
        let table_name = if output_rising { "cell_rise" } else { "cell_fall" };
        let group = self.cell(cell)?;
        let pin = group
            .groups("pin")
            .find(|p| p.name() == Some(output))
            .ok_or_else(|| anyhow!("{cell} has no pin {output}"))?;
        let mut best: Option<(f64, Vec<(String, bool)>)> = None;
        for timing in pin.groups("timing") {
            if timing.simple("related_pin").map(|v| v.text()) != Some(input) {
                continue;
            }
            let Some(table) = timing.groups(table_name).next() else { continue };
            let states = match timing.simple("when") {
                Some(when) => conjunctions(when.text())?,
                None => every_state(&inputs),
            };
            let mut moving = None;
            for state in states {
                if moves(&state)? {
                    moving = Some(state);
                    break;
                }
            }
            let Some(state) = moving else { continue };
            let value = self.table_value(table, slew, load)?;
            if best.as_ref().is_none_or(|(d, _)| (value - delay).abs() < *d) {
                best = Some(((value - delay).abs(), state));
            }
        }
        best.map(|(_, state)| state)
            .ok_or_else(|| anyhow!("{cell} has no timing group from {input} to {output} {} that moves the output so", table_name))
    }

    /// The first state of the other inputs in which `pin` moves an output of the cell's
    /// functions, or none where no output has a function of it (a flop's data pin)
    pub fn sensitising(&self, cell: &str, pin: &str) -> Result<Vec<(String, bool)>> {
        let (_, outputs) = self.pins(cell)?;
        for output in outputs {
            let Ok((function, inputs)) = function_of(&self.library, cell, &output) else { continue };
            if let Some((when, _)) = states_from_function(&function, &inputs, pin)?.into_iter().next() {
                return Ok(conjunctions(&when)?.into_iter().next().unwrap_or_default());
            }
        }
        Ok(Vec::new())
    }

    fn table_value(&self, table: &Group, transition: f64, load: f64) -> Result<f64> {
        let template_name = table.name().ok_or_else(|| anyhow!("a table names no template"))?;
        let template = self
            .library
            .group("lu_table_template", template_name)
            .ok_or_else(|| anyhow!("no lu_table_template {template_name}"))?;
        let index = |name: &str| -> Result<Vec<f64>> {
            template.complex(name).and_then(|v| v.first()).ok_or_else(|| anyhow!("{template_name} lacks {name}"))?.list()
        };
        let transitions: Vec<f64> = index("index_1")?.iter().map(|v| v * self.time).collect();
        let loads: Vec<f64> = index("index_2")?.iter().map(|v| v * self.capacitance).collect();
        let values: Vec<Vec<f64>> = table
            .complex("values")
            .ok_or_else(|| anyhow!("a table of {template_name} has no values"))?
            .iter()
            .map(|row| Ok(row.list()?.into_iter().map(|v| v * self.time).collect()))
            .collect::<Result<_>>()?;
        Ok(interpolate(&transitions, &loads, &values, transition, load))
    }
}

/// The states of a `when`, an OR of conjunctions of single pins
pub fn conjunctions(when: &str) -> Result<Vec<Vec<(String, bool)>>> {
    let mut out = Vec::new();
    for term in when.split('|') {
        let term = term.trim().trim_start_matches('(').trim_end_matches(')');
        let mut state = Vec::new();
        for literal in term.split('&').map(str::trim).filter(|l| !l.is_empty()) {
            let (name, level) = match literal.strip_prefix('!') {
                Some(name) => (name, false),
                None => (literal, true),
            };
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                bail!("the when {when:?} is not an OR of conjunctions of pins");
            }
            state.push((name.to_string(), level));
        }
        out.push(state);
    }
    Ok(out)
}

/// One cell of a path in the bench
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    pub input_rising: bool,
    pub output_rising: bool,
    pub sides: Vec<(String, bool)>,
    /// STA's input slew, stage delay and arrival at the output, seconds
    pub slew: f64,
    pub delay: f64,
    pub arrival: f64,
}

/// A timed path made ready for ngspice: the launching flop, the stages, the capturing flop,
/// and every net the path drives with the cells on it
#[derive(Debug, Clone)]
pub struct Plan {
    pub launch: String,
    pub launch_cell: String,
    pub q_rising: bool,
    /// STA's clock-to-Q delay
    pub launch_delay: f64,
    pub stages: Vec<Stage>,
    pub capture: String,
    pub capture_cell: String,
    pub arrival: f64,
    /// the nets from Q to the capturing D, in order
    pub nets: Vec<String>,
}

/// The stages of an STA path, with the side levels of the groups it used. The path runs from
/// a flop's clock pin through its Q and each cell's input and output to a flop's D.
pub fn plan(path: &TimedPath, netlist: &Netlist, written: &Written) -> Result<Plan> {
    let steps = &path.steps;
    if steps.len() < 3 {
        bail!("the path from {} to {} has {} pins, too few for a flop-to-flop path", path.startpoint, path.endpoint, steps.len());
    }
    let (clock, q) = (&steps[0], &steps[1]);
    if clock.instance != q.instance || q.instance != path.startpoint {
        bail!("the path from {} does not start at its clock pin and output", path.startpoint);
    }
    let last = &steps[steps.len() - 1];
    if last.instance != path.endpoint {
        bail!("the path to {} ends at {}/{}", path.endpoint, last.instance, last.pin);
    }
    let net_of = |instance: &str, pin: &str| -> Result<String> {
        netlist
            .instances
            .get(instance)
            .and_then(|i| i.pins.get(pin))
            .cloned()
            .ok_or_else(|| anyhow!("the mapped netlist has no pin {instance}/{pin}"))
    };
    let mut nets = vec![net_of(&q.instance, &q.pin)?];
    let mut stages = Vec::new();
    for pair in steps[2..steps.len() - 1].chunks(2) {
        let [input, output] = pair else { bail!("the path through {} does not pair inputs with outputs", pair[0].instance) };
        if input.instance != output.instance {
            bail!("the path enters {} and leaves {}", input.instance, output.instance);
        }
        let load = output.cap.ok_or_else(|| anyhow!("the path gives no load on {}/{}", output.instance, output.pin))?;
        let sides = written.side_levels(&input.cell, &input.pin, &output.pin, input.rising, output.rising, input.slew, load, output.delay)?;
        nets.push(net_of(&output.instance, &output.pin)?);
        stages.push(Stage {
            instance: input.instance.clone(),
            cell: input.cell.clone(),
            input: input.pin.clone(),
            output: output.pin.clone(),
            input_rising: input.rising,
            output_rising: output.rising,
            sides,
            slew: input.slew,
            delay: output.delay,
            arrival: output.time,
        });
    }
    if net_of(&last.instance, &last.pin)? != *nets.last().expect("the Q net") {
        bail!("the path's last net does not reach {}/{}", last.instance, last.pin);
    }
    Ok(Plan {
        launch: q.instance.clone(),
        launch_cell: q.cell.clone(),
        q_rising: q.rising,
        launch_delay: q.delay,
        stages,
        capture: last.instance.clone(),
        capture_cell: last.cell.clone(),
        arrival: path.arrival,
        nets,
    })
}

/// What a bench deck needs besides the plan: cells' subcircuits, ports and pin directions, the
/// corner, and each net's lumped wire capacitance
pub struct Bench<'a> {
    pub prepared: &'a Prepared,
    pub subckts: &'a BTreeMap<String, (String, Vec<String>)>,
    pub written: &'a Written,
    pub netlist: &'a Netlist,
    pub wire: &'a dyn Fn(&str) -> f64,
}

impl Bench<'_> {
    /// A net's lumped capacitance as OpenSTA sees it: its wire, and set_load on each output port
    /// it reaches
    pub fn lumped(&self, net: &str) -> f64 {
        (self.wire)(net) + self.netlist.output_ports(net).len() as f64 * sta::OUTPUT_LOAD
    }

    /// The deck of one path: the launching flop clocked twice, the path's cells with their
    /// sides tied, every other cell pin its nets drive with its own output's wire capacitance,
    /// and the capturing flop. Measures the arrival at the capturing D from the timed clock
    /// edge, and each net's last crossing.
    pub fn deck(&self, plan: &Plan, title: &str) -> Result<(String, Vec<String>)> {
        let corner = &self.prepared.corner;
        let vdd = corner.vdd;
        let header = &self.prepared.header;
        let thresholds = &header.thresholds;
        let ramp = header.ramp_time(CLOCK_TRANSITION);
        let node: BTreeMap<&str, String> = plan.nets.iter().enumerate().map(|(k, n)| (n.as_str(), format!("p{k}"))).collect();

        let mut deck = format!("* fogline paths check {title}\n{}\n", self.prepared.models.join("\n"));
        let loads = self.off_path(plan)?;
        let cells: BTreeSet<&str> = plan
            .stages
            .iter()
            .map(|s| s.cell.as_str())
            .chain([plan.launch_cell.as_str(), plan.capture_cell.as_str()])
            .chain(loads.iter().map(|(_, cell, _, _)| cell.as_str()))
            .collect();
        for cell in &cells {
            let (text, _) = self.subckts.get(*cell).ok_or_else(|| anyhow!("no netlist of {cell}"))?;
            deck.push_str(text);
            deck.push('\n');
        }
        deck.push_str(&format!(".temp {}\n.option seed=1\nVvpwr VPWR 0 {vdd}\nVvpb VPB 0 {vdd}\nVvgnd VGND 0 0\nVvnb VNB 0 0\n", corner.temp));

        // clock and the launching flop's data
        let high = |level: bool| if level { vdd } else { 0.0 };
        let stored = !plan.q_rising;
        deck.push_str(&format!(
            "Vclock clock 0 pwl(0 0 {FIRST_EDGE:e} 0 {:e} {vdd} {:e} {vdd} {:e} 0 {TIMED_EDGE:e} 0 {:e} {vdd})\n",
            FIRST_EDGE + ramp,
            FIRST_EDGE + ramp + 0.5e-9,
            FIRST_EDGE + 2.0 * ramp + 0.5e-9,
            TIMED_EDGE + ramp
        ));
        deck.push_str(&format!(
            "Vdata launch_d 0 pwl(0 {} {DATA_MOVES:e} {} {:e} {})\n",
            high(stored),
            high(stored),
            DATA_MOVES + 20e-12,
            high(!stored)
        ));
        let mut count = 0;
        let mut instance = |deck: &mut String, cell: &str, pins: &BTreeMap<String, String>| -> Result<()> {
            let (_, ports) = self.subckts.get(cell).ok_or_else(|| anyhow!("no netlist of {cell}"))?;
            let mut line = format!("X{count}");
            count += 1;
            for port in ports {
                let net = match port.as_str() {
                    "VPWR" | "VPB" | "VGND" | "VNB" => port.clone(),
                    _ => pins.get(port).cloned().ok_or_else(|| anyhow!("{cell} port {port} has no net in the bench"))?,
                };
                line.push(' ');
                line.push_str(&net);
            }
            line.push(' ');
            line.push_str(cell);
            line.push('\n');
            deck.push_str(&line);
            Ok(())
        };

        // launching flop
        let launch_pins = self.netlist.instances.get(&plan.launch).ok_or_else(|| anyhow!("no instance {}", plan.launch))?;
        let mut pins = BTreeMap::new();
        for (pin, _) in &launch_pins.pins {
            let net = match pin.as_str() {
                "CLK" => "clock".to_string(),
                "D" => "launch_d".to_string(),
                "RESET_B" => "VPWR".to_string(),
                "Q" => node[plan.nets[0].as_str()].clone(),
                other => bail!("the launching flop {} has a pin {other} the bench does not drive", plan.launch),
            };
            pins.insert(pin.clone(), net);
        }
        instance(&mut deck, &plan.launch_cell, &pins)?;

        // the path's cells
        let mut ties = BTreeSet::new();
        for (k, stage) in plan.stages.iter().enumerate() {
            let (inputs, outputs) = self.written.pins(&stage.cell)?;
            let mut pins = BTreeMap::new();
            pins.insert(stage.input.clone(), node[plan.nets[k].as_str()].clone());
            pins.insert(stage.output.clone(), node[plan.nets[k + 1].as_str()].clone());
            // Side pins are held at the group's levels, as STA takes them, even where the design
            // drives one from the path itself; that pin's load on the path is a copy of the cell
            // among the off-path loads.
            for (side, level) in &stage.sides {
                pins.insert(side.clone(), if *level { "VPWR".into() } else { "VGND".into() });
            }
            // pins the state leaves free are held low, other outputs left open
            for pin in &inputs {
                pins.entry(pin.clone()).or_insert_with(|| "VGND".into());
            }
            for pin in &outputs {
                if !pins.contains_key(pin) {
                    let net = format!("t{}", ties.len());
                    ties.insert(net.clone());
                    pins.insert(pin.clone(), net);
                }
            }
            instance(&mut deck, &stage.cell, &pins)?;
        }

        // Every other cell pin on the path's nets, its output loaded. Its other inputs hold a
        // state in which the pin moves the output, as the library's pin capacitance includes
        // that Miller charge: with them all low, an off-path a21oi_2 A1 loaded the adder's
        // nand2 _085_ so much less than STA's 6.5 fF that the stage ran 16 % fast.
        for (index, (name, cell, pin, net)) in loads.iter().cloned().enumerate() {
            let (inputs, outputs) = self.written.pins(&cell)?;
            let mut pins = BTreeMap::new();
            pins.insert(pin.clone(), node[net.as_str()].clone());
            for (other, level) in self.written.sensitising(&cell, &pin)? {
                pins.insert(other, if level { "VPWR".into() } else { "VGND".into() });
            }
            for other in inputs.iter().filter(|p| **p != pin) {
                pins.entry(other.clone()).or_insert_with(|| if other == "RESET_B" { "VPWR".into() } else { "VGND".into() });
            }
            for output in &outputs {
                let own = self.netlist.instances[&name].pins.get(output).cloned().unwrap_or_default();
                let local = format!("o{index}_{output}");
                deck.push_str(&format!("C{local} {local} 0 {:e}\n", self.lumped(&own)));
                pins.insert(output.clone(), local);
            }
            instance(&mut deck, &cell, &pins)?;
        }

        // capturing flop, clock held low
        let mut pins = BTreeMap::new();
        for pin in self.netlist.instances.get(&plan.capture).ok_or_else(|| anyhow!("no instance {}", plan.capture))?.pins.keys() {
            let net = match pin.as_str() {
                "D" => node[plan.nets[plan.nets.len() - 1].as_str()].clone(),
                "RESET_B" => "VPWR".to_string(),
                "CLK" => "VGND".to_string(),
                _ => format!("capture_{pin}"),
            };
            pins.insert(pin.clone(), net);
        }
        let capture_q = self.netlist.instances[&plan.capture].pins.get("Q").cloned().unwrap_or_default();
        deck.push_str(&format!("Ccapture capture_Q 0 {:e}\n", self.lumped(&capture_q)));
        instance(&mut deck, &plan.capture_cell, &pins)?;

        // wires of the path's nets, and STA's load on any output port among them
        for net in &plan.nets {
            deck.push_str(&format!("C{} {} 0 {:e}\n", node[net.as_str()], node[net.as_str()], self.lumped(net)));
        }
        for tie in &ties {
            deck.push_str(&format!("R{tie} {tie} 0 1e12\n"));
        }

        // one transient, the arrival and each net's last crossing
        let stop = TIMED_EDGE + ramp + 3.0 * plan.arrival + 2e-9;
        deck.push_str(&format!(".control\ntran 1e-12 {stop:e} 0 2e-12\nmeas tran mclock when v(clock)={} rise=2\n", thresholds.input_rise * vdd));
        let mut expected = vec!["mclock".to_string()];
        let mut rising = plan.q_rising;
        for k in 0..plan.nets.len() {
            if k > 0 {
                rising = plan.stages[k - 1].output_rising;
            }
            let (direction, middle, first, last) = if rising {
                ("rise", thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise)
            } else {
                ("fall", thresholds.output_fall, thresholds.slew_upper_fall, thresholds.slew_lower_fall)
            };
            let net = &node[plan.nets[k].as_str()];
            deck.push_str(&format!("meas tran mnet{k} when v({net})={} {direction}=LAST\n", middle * vdd));
            deck.push_str(&format!("meas tran mfirst{k} when v({net})={} {direction}=LAST\n", first * vdd));
            deck.push_str(&format!("meas tran mlast{k} when v({net})={} {direction}=LAST\n", last * vdd));
            expected.extend([format!("mnet{k}"), format!("mfirst{k}"), format!("mlast{k}")]);
        }
        deck.push_str(".endc\n.end\n");
        Ok((deck, expected))
    }

    /// Cells whose input pins the path's nets drive, other than the path's own next cell and
    /// the capturing flop's D: (instance, cell, pin, net)
    fn off_path(&self, plan: &Plan) -> Result<Vec<(String, String, String, String)>> {
        let mut on_path: BTreeSet<(String, String)> = plan.stages.iter().map(|s| (s.instance.clone(), s.input.clone())).collect();
        on_path.insert((plan.capture.clone(), "D".into()));
        let mut out = Vec::new();
        for net in &plan.nets {
            for (instance, pin) in self.netlist.fanout(net) {
                if on_path.contains(&(instance.clone(), pin.clone())) {
                    continue;
                }
                let cell = self.netlist.instances.get(&instance).ok_or_else(|| anyhow!("no instance {instance}"))?.cell.clone();
                out.push((instance, cell, pin, net.clone()));
            }
        }
        Ok(out)
    }
}

/// One path's verdict and its stages against ngspice's crossings
pub fn judge(plan: &Plan, figures: &BTreeMap<String, f64>, what: &str, derate: f64) -> Result<(Verdict, Vec<String>)> {
    let figure = |name: &str| figures.get(name).copied().ok_or_else(|| anyhow!("{what}: ngspice printed no {name}"));
    let clock = figure("mclock")?;
    let crossings: Vec<f64> = (0..plan.nets.len()).map(|k| figure(&format!("mnet{k}"))).collect::<Result<_>>()?;
    let slews: Vec<f64> = (0..plan.nets.len())
        .map(|k| Ok((figure(&format!("mlast{k}"))? - figure(&format!("mfirst{k}"))?) / derate))
        .collect::<Result<_>>()?;
    let direct = crossings[crossings.len() - 1] - clock;
    let mut lines = Vec::new();
    for (k, stage) in plan.stages.iter().enumerate() {
        let ngspice = crossings[k + 1] - crossings[k];
        if !path_agrees(stage.delay, ngspice) {
            lines.push(format!(
                "{what}: stage {} ({}) {:.2} ps against ngspice {:.2} ps, input slew {:.2} ps in OpenSTA and {:.2} ps in ngspice",
                stage.instance,
                stage.cell,
                stage.delay * 1e12,
                ngspice * 1e12,
                stage.slew * 1e12,
                slews[k] * 1e12
            ));
        }
    }
    let launch = crossings[0] - clock;
    if !path_agrees(plan.launch_delay, launch) {
        lines.push(format!("{what}: stage {} ({}) clock to output {:.2} ps against ngspice {:.2} ps", plan.launch, plan.launch_cell, plan.launch_delay * 1e12, launch * 1e12));
    }
    Ok((Verdict { what: what.to_string(), written: plan.arrival, direct, passed: path_agrees(plan.arrival, direct) }, lines))
}

/// The signoff/pending row that must list an SDF round trip that misses, with its figures
pub const SDF_ROW: &str = "fogline:unbuilt:timed-paths";

/// The reason of a signoff/pending row, where the list holds one with this key.
pub fn listed_row(pending: &Path, key: &str) -> Result<Option<String>> {
    let text = std::fs::read_to_string(pending).with_context(|| format!("reading {}", pending.display()))?;
    Ok(text.lines().find_map(|line| {
        let (first, rest) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        (first == key).then(|| rest.trim().to_string())
    }))
}

/// The SDF round trip of one design judged: the longest path's arrival read back within 0.1 ps.
/// A miss is printed as a listed miss where signoff/pending holds SDF_ROW, and fails where it
/// does not; a round trip that holds while the row stands fails as stale.
pub fn sdf_verdict(first: f64, with_sdf: f64, listed: Option<&str>, what: &str) -> Result<String> {
    match (sta::arrivals_agree(first, with_sdf), listed) {
        (Ok(()), None) => Ok(format!("pass {what}: the longest path read back with its SDF, {:.4} ps against {:.4} ps", with_sdf * 1e12, first * 1e12)),
        (Ok(()), Some(_)) => bail!("{what}: {SDF_ROW} stands on signoff/pending, but the SDF now reads back within its bound; narrow or remove the row"),
        (Err(error), None) => Err(error.context(format!("{what}: the SDF round trip misses and signoff/pending holds no {SDF_ROW}"))),
        (Err(error), Some(_)) => Ok(format!("listed miss {what}: {error:#} (signoff/pending, {SDF_ROW})")),
    }
}

/// The merged library's own library and corner, from its name fogline_LIB__CORNER
pub fn library_and_corner(written: &Written) -> Result<(Library, String)> {
    let name = written.library.name().unwrap_or_default();
    let rest = name.strip_prefix("fogline_").ok_or_else(|| anyhow!("the library {name} is not a merged Fogline library"))?;
    let (library, corner) = rest.split_once("__").ok_or_else(|| anyhow!("the library {name} names no corner"))?;
    Ok((Library::parse(library)?, corner.to_string()))
}

/// `fogline check-paths`: map a design onto a merged library, time its longest and shortest
/// flop-to-flop paths in OpenSTA, and run each path in ngspice.
#[allow(clippy::too_many_arguments)]
pub fn run(liberty: &Path, design: &Path, top: Option<&str>, clock: &str, longest: usize, shortest: usize, build: &Path, workers: Option<usize>, record: Option<&Path>, pending: &Path) -> Result<()> {
    let written = Written::read(liberty)?;
    let (library, corner) = library_and_corner(&written)?;
    let prepared = prepare(library, &corner, "dfrtp_1")?;
    let stem = design.file_stem().and_then(|s| s.to_str()).unwrap_or("design");
    let folder = build.join("paths").join(library.name()).join(&corner).join(stem);
    std::fs::create_dir_all(&folder).with_context(|| format!("making {}", folder.display()))?;
    let mapped = super::mapping::map_netlist(liberty, design, top)?;
    let netlist = sta::load_mapped(&mapped, &written.library)?;
    let timed = sta::run_sta(liberty, &mapped, &netlist.top, clock, &folder, longest, shortest)?;
    let listed = listed_row(pending, SDF_ROW)?;
    let what = format!("{} {corner} {stem}", library.name());
    let sdf = sdf_verdict(timed.longest[0].arrival, timed.sdf_arrival, listed.as_deref(), &what)?;

    let mut subckts: BTreeMap<String, (String, Vec<String>)> = BTreeMap::new();
    for instance in netlist.instances.values() {
        if subckts.contains_key(&instance.cell) {
            continue;
        }
        let short = instance.cell.strip_prefix(library.prefix()).ok_or_else(|| anyhow!("{} is not a cell of {}", instance.cell, library.name()))?;
        let loaded = crate::netlist::load(&prepared.kit, library, short)?;
        subckts.insert(instance.cell.clone(), (crate::netlist::to_spice(&loaded.subckt), loaded.subckt.ports.clone()));
    }
    // the same lumped capacitance as the SPEF that OpenSTA read
    let wire = |net: &str| sta::wire_capacitance(netlist.loads(net));
    let bench = Bench { prepared: &prepared, subckts: &subckts, written: &written, netlist: &netlist, wire: &wire };
    let runner = Runner::new(&folder.join("runs"), workers_or_cores(workers), &kit::model_files(&prepared.models)?)?;

    let mut plans = Vec::new();
    let mut jobs = Vec::new();
    for (kind, paths) in [("longest", &timed.longest), ("shortest", &timed.shortest)] {
        if paths.is_empty() {
            bail!("OpenSTA reported no {kind} path of {stem}");
        }
        for (k, path) in paths.iter().enumerate() {
            let plan = plan(path, &netlist, &written).with_context(|| format!("{kind} path {k} of {stem}"))?;
            let what = format!("{kind} path {k}, {} to {} through {} cells", plan.launch, plan.capture, plan.stages.len());
            let (deck, expected) = bench.deck(&plan, &what)?;
            jobs.push(Job { label: format!("{stem} {what}"), deck, expected, transients: 1 });
            plans.push((plan, what));
        }
    }
    let figures = runner.run_all(&jobs)?;
    let mut verdicts = Vec::new();
    let mut rows = String::new();
    for ((plan, what), figures) in plans.iter().zip(&figures) {
        let (verdict, stages) = judge(plan, figures, what, prepared.header.slew_derate)?;
        rows.push_str(&format!(
            "| {} | {corner} | {stem} | {what} | {:.2} | {:.2} | {:+.2} % | {} |\n",
            library.name(),
            verdict.written * 1e12,
            verdict.direct * 1e12,
            (verdict.written / verdict.direct - 1.0) * 100.0,
            if stages.is_empty() { "none".to_string() } else { stages.iter().map(|l| l.trim_start_matches(&format!("{what}: ")).to_string()).collect::<Vec<_>>().join("; ") }
        ));
        for line in stages {
            println!("note: {line}");
        }
        verdicts.push(verdict);
    }
    if let Some(record) = record {
        use std::io::Write;
        let mut file = std::fs::OpenOptions::new().append(true).create(true).open(record).with_context(|| format!("opening {}", record.display()))?;
        file.write_all(rows.as_bytes()).with_context(|| format!("writing {}", record.display()))?;
    }
    let show = |verdict: &Verdict| {
        format!("OpenSTA {:.2} ps, ngspice {:.2} ps ({:+.2} %)", verdict.written * 1e12, verdict.direct * 1e12, (verdict.written / verdict.direct - 1.0) * 100.0)
    };
    println!("{sdf}");
    let heading = format!("path check of {} {corner} {stem}", library.name());
    conclude(&verdicts, show, &heading, "", "paths", Some("no path was timed"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::syntax::parse;

    #[test]
    fn a_path_just_past_ten_percent_either_way_fails() {
        assert!(path_agrees(110.0, 100.0) && path_agrees(90.0, 100.0));
        assert!(!path_agrees(110.01, 100.0));
        assert!(!path_agrees(89.99, 100.0));
    }

    #[test]
    fn an_sdf_miss_passes_only_where_it_is_listed_and_a_stale_row_fails() {
        let (what, key) = ("hd tt_025C_1v80 nokit", SDF_ROW);
        assert!(sdf_verdict(1e-9, 1e-9 + 0.09e-12, None, what).unwrap().starts_with("pass"));
        assert!(sdf_verdict(1e-9, 1e-9 + 0.11e-12, None, what).is_err());
        assert!(sdf_verdict(1e-9, 1e-9 - 0.11e-12, Some("edges lost"), what).unwrap().starts_with("listed miss"));
        assert!(sdf_verdict(1e-9, 1e-9, Some("edges lost"), what).is_err());
        let folder = std::env::temp_dir().join(format!("fogline-pending-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let pending = folder.join("pending");
        std::fs::write(&pending, format!("other:row x\n{key} the writer splits edges\n")).unwrap();
        assert_eq!(listed_row(&pending, key).unwrap().as_deref(), Some("the writer splits edges"));
        assert_eq!(listed_row(&pending, &format!("{key}x")).unwrap(), None);
        assert!(listed_row(&folder.join("missing"), key).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_net_on_an_output_port_carries_its_load() {
        let text = "module top(a, y);\n  input a; wire a;\n  output y; wire y;\n  wire n;\n  inv u1 (.A(a), .Y(n));\n  inv u2 (.A(n), .Y(y));\nendmodule\n";
        let netlist = sta::read_mapped(text).unwrap();
        let prepared = prepare(Library::Hd, "tt_025C_1v80", "inv_1").unwrap();
        let subckts = BTreeMap::new();
        let written = written();
        let wire = |_: &str| 1e-15;
        let bench = Bench { prepared: &prepared, subckts: &subckts, written: &written, netlist: &netlist, wire: &wire };
        assert!((bench.lumped("n") - 1e-15).abs() < 1e-21);
        assert!((bench.lumped("y") - 1e-15 - sta::OUTPUT_LOAD).abs() < 1e-21);
    }

    #[test]
    fn whens_are_read_or_refused() {
        let states = conjunctions("(A1&!A2) | (!A1&A2)").unwrap();
        assert_eq!(states[1], vec![("A1".to_string(), false), ("A2".to_string(), true)]);
        assert_eq!(conjunctions("B").unwrap(), vec![vec![("B".to_string(), true)]]);
        assert!(conjunctions("A+B").is_err());
        assert!(conjunctions("A&!").is_err());
    }

    /// An xnor with one group a side state, the B-high group slower, and a nand whose one
    /// group has no `when`
    const LIBRARY: &str = r#"library (fogline_hd__tt_025C_1v80) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (t) { variable_1 : input_net_transition ; variable_2 : total_output_net_capacitance ; index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; }
  cell (x) {
    pin (A) { direction : input ; }
    pin (B) { direction : input ; }
    pin (Y) {
      direction : output ;
      function : "!(A^B)" ;
      timing () { related_pin : "A" ; timing_sense : negative_unate ; when : "!B" ;
        cell_rise (t) { values ("0.02, 0.04", "0.03, 0.05") ; }
        cell_fall (t) { values ("0.02, 0.04", "0.03, 0.05") ; } }
      timing () { related_pin : "A" ; timing_sense : positive_unate ; when : "B" ;
        cell_rise (t) { values ("0.06, 0.08", "0.07, 0.09") ; }
        cell_fall (t) { values ("0.06, 0.08", "0.07, 0.09") ; } }
    }
  }
  cell (n) {
    pin (A) { direction : input ; }
    pin (B) { direction : input ; }
    pin (Y) {
      direction : output ;
      function : "!(A&B)" ;
      timing () { related_pin : "A" ; timing_sense : negative_unate ;
        cell_fall (t) { values ("0.02, 0.04", "0.03, 0.05") ; } }
    }
  }
}
"#;

    fn written() -> Written {
        Written { library: parse(LIBRARY, "test.lib").unwrap(), time: 1e-9, capacitance: 1e-12 }
    }

    #[test]
    fn sides_follow_the_edges_and_the_group_sta_used() {
        let written = written();
        let high = vec![("B".to_string(), true)];
        let low = vec![("B".to_string(), false)];
        // A rising with Y rising needs B high in an xnor, whatever the delay
        assert_eq!(written.side_levels("x", "A", "Y", true, true, 0.01e-9, 1e-15, 20e-12).unwrap(), high);
        // A rising with Y falling needs B low
        assert_eq!(written.side_levels("x", "A", "Y", true, false, 0.01e-9, 1e-15, 60e-12).unwrap(), low);
        // a group with no when takes the state that moves the output
        assert_eq!(written.side_levels("n", "A", "Y", true, false, 0.01e-9, 1e-15, 20e-12).unwrap(), high);
        // no group moves the nand's output up from a rising A
        assert!(written.side_levels("n", "A", "Y", true, true, 0.01e-9, 1e-15, 20e-12).is_err());
        assert!(written.side_levels("missing", "A", "Y", true, true, 0.01e-9, 1e-15, 20e-12).is_err());
    }

    #[test]
    fn off_path_loads_hold_a_sensitising_state() {
        let written = written();
        // a nand's A moves Y with B high; an xnor's with either, the first in order
        assert_eq!(written.sensitising("n", "A").unwrap(), vec![("B".to_string(), true)]);
        assert_eq!(written.sensitising("x", "B").unwrap().len(), 1);
        assert!(written.sensitising("missing", "A").is_err());
    }

    #[test]
    fn the_merged_library_names_its_library_and_corner() {
        let (library, corner) = library_and_corner(&written()).unwrap();
        assert_eq!((library, corner.as_str()), (Library::Hd, "tt_025C_1v80"));
        let other = Written { library: parse("library (nokit) { }", "x.lib").unwrap(), time: 1e-9, capacitance: 1e-12 };
        assert!(library_and_corner(&other).is_err());
    }

    fn plan_of(delays: &[f64]) -> Plan {
        let stage = |k: usize, delay: f64| Stage {
            instance: format!("i{k}"),
            cell: "n".into(),
            input: "A".into(),
            output: "Y".into(),
            input_rising: true,
            output_rising: false,
            sides: vec![],
            slew: 10e-12,
            delay,
            arrival: 0.0,
        };
        Plan {
            launch: "f0".into(),
            launch_cell: "d".into(),
            q_rising: true,
            launch_delay: 300e-12,
            stages: delays.iter().enumerate().map(|(k, d)| stage(k, *d)).collect(),
            capture: "f1".into(),
            capture_cell: "d".into(),
            arrival: 300e-12 + delays.iter().sum::<f64>(),
            nets: (0..=delays.len()).map(|k| format!("n{k}")).collect(),
        }
    }

    #[test]
    fn a_path_is_judged_from_the_clock_edge_and_stages_are_listed() {
        let plan = plan_of(&[50e-12, 50e-12]);
        // ngspice: clock at 2.5 ns, Q 300 ps later, then 50 and 70 ps
        let mut figures: BTreeMap<String, f64> = [("mclock", 2.5e-9), ("mnet0", 2.8e-9), ("mnet1", 2.85e-9), ("mnet2", 2.92e-9)]
            .into_iter()
            .map(|(n, v)| (n.to_string(), v))
            .collect();
        for k in 0..3 {
            let middle = figures[&format!("mnet{k}")];
            figures.insert(format!("mfirst{k}"), middle - 6e-12);
            figures.insert(format!("mlast{k}"), middle + 6e-12);
        }
        let (verdict, stages) = judge(&plan, &figures, "p", 1.0).unwrap();
        assert!((verdict.direct - 420e-12).abs() < 1e-18);
        assert!(verdict.passed, "400 against 420 ps is within 10 %");
        assert_eq!(stages.len(), 1);
        assert!(stages[0].contains("i1") && stages[0].contains("12.00 ps in ngspice"), "{}", stages[0]);
        let mut missing = figures.clone();
        missing.remove("mnet1");
        assert!(judge(&plan, &missing, "p", 1.0).is_err());
    }
}
