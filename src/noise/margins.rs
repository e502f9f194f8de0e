//! Receiver thresholds, DC margins and DC failing heights from DC transfer sweeps

use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;

use crate::run::deck;
use crate::kit::Corner;
use crate::logic::{ArcKind, Sense, State, when_of};
use crate::netlist::Subckt;
use crate::run::{Figures, Job, Runner};
use crate::run::LOAD_MIN;

/// Step of every DC transfer sweep
pub const SWEEP_STEP: f64 = 1e-3;

/// The receiving inverter's unity-gain inputs: above VIL max its output has left its high
/// level, below VIH min it has not reached its low level.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Receiver {
    pub vil_max: f64,
    pub vih_min: f64,
}

/// One pin's transfer curve in one sensitising state, towards one output.
#[derive(Debug, Clone, PartialEq)]
pub struct Transfer {
    pub pin: String,
    pub output: String,
    pub state: State,
    pub sense: Sense,
    /// unity-gain inputs of the curve
    pub vil: f64,
    pub vih: f64,
    /// DC failing heights from the rail the input rests on: the rise kind from ground, the
    /// fall kind from VDD, where the output crosses the receiver's threshold
    pub rise_height: f64,
    pub fall_height: f64,
}

/// A pin's DC margin: the least over its states, the lowest VIL and the highest VIH, with the
/// states that set them.
#[derive(Debug, Clone, PartialEq)]
pub struct PinMargin {
    pub pin: String,
    pub vil: f64,
    pub vih: f64,
    pub vil_state: State,
    pub vih_state: State,
}

/// Per pin, the lowest VIL and the highest VIH over every state and output.
pub fn least_margins(transfers: &[Transfer]) -> Vec<PinMargin> {
    let mut margins: BTreeMap<String, PinMargin> = BTreeMap::new();
    for transfer in transfers {
        let margin = margins.entry(transfer.pin.clone()).or_insert_with(|| PinMargin {
            pin: transfer.pin.clone(),
            vil: transfer.vil,
            vih: transfer.vih,
            vil_state: transfer.state.clone(),
            vih_state: transfer.state.clone(),
        });
        if transfer.vil < margin.vil {
            margin.vil = transfer.vil;
            margin.vil_state = transfer.state.clone();
        }
        if transfer.vih > margin.vih {
            margin.vih = transfer.vih;
            margin.vih_state = transfer.state.clone();
        }
    }
    margins.into_values().collect()
}

/// Measure lines of one DC sweep `k`: the unity-gain points, and where the output crosses the
/// receiver's thresholds. A positive-unate output rises with the input, so its rise kind fails
/// where it rises through VIL max and its fall kind where, coming down from VDD, the input last
/// leaves VIH min behind; a negative-unate output the other way round.
pub fn sweep_lines(output: &str, sense: Sense, receiver: Receiver, vdd: f64, k: usize) -> Result<(Vec<String>, Vec<String>)> {
    let (rise_level, rise_edge, fall_level, fall_edge) = match sense {
        Sense::Positive => (receiver.vil_max, "rise=1", receiver.vih_min, "rise=LAST"),
        Sense::Negative => (receiver.vih_min, "fall=1", receiver.vil_max, "fall=LAST"),
        Sense::NonUnate => bail!("a non-unate arc has no transfer curve"),
    };
    let lines = vec![
        format!("dc vin 0 {vdd} {SWEEP_STEP:e}"),
        format!("let gain{k} = abs(deriv(v({output})))"),
        format!("meas dc lo{k} when gain{k}=1 rise=1"),
        format!("meas dc hi{k} when gain{k}=1 fall=LAST"),
        format!("meas dc fr{k} when v({output})={rise_level} {rise_edge}"),
        format!("meas dc ff{k} when v({output})={fall_level} {fall_edge}"),
        format!("echo \"vil_{k} = $&lo{k}\""),
        format!("echo \"vih_{k} = $&hi{k}\""),
        format!("echo \"rise_{k} = $&fr{k}\""),
        format!("echo \"fall_{k} = $&ff{k}\""),
    ];
    let expected = ["vil", "vih", "rise", "fall"].iter().map(|name| format!("{name}_{k}")).collect();
    Ok((lines, expected))
}

/// The figures of sweep `k`, in order: unity-gain points inside the swing, VIL below VIH, and
/// failing heights inside the rails.
pub fn read_sweep(figures: &Figures, k: usize, vdd: f64) -> Result<(f64, f64, f64, f64)> {
    let get = |name: &str| figures.get(&format!("{name}_{k}")).copied().ok_or_else(|| anyhow!("figure {name}_{k} missing"));
    let (vil, vih, rise, fall) = (get("vil")?, get("vih")?, get("rise")?, get("fall")?);
    if !(0.0 < vil && vil < vih && vih < vdd) {
        bail!("sweep {k}: unity-gain points {vil} V and {vih} V are not in order inside 0 to {vdd} V");
    }
    for (name, level) in [("rise", rise), ("fall", fall)] {
        if !(0.0 < level && level < vdd) {
            bail!("sweep {k}: the {name} kind's crossing at {level} V is outside the rails");
        }
    }
    Ok((vil, vih, rise, vdd - fall))
}

fn deck(cell: &Subckt, netlist: &str, models: &[String], corner: &Corner, pin: &str, sides: &str, outputs: &[String], sweep: &[String]) -> Result<String> {
    let loads: Vec<String> = outputs.iter().map(|o| format!("Cload_{o} {o} 0 {LOAD_MIN:e}")).collect();
    let values = BTreeMap::from([
        ("models", models.join("\n")),
        ("netlist", netlist.to_string()),
        ("vdd", format!("{}", corner.vdd)),
        ("temp", format!("{}", corner.temp)),
        ("cell", cell.name.clone()),
        ("ports", cell.ports.join(" ")),
        ("pin", pin.to_string()),
        ("sides", sides.to_string()),
        ("loads", loads.join("\n")),
        ("sweep", sweep.join("\n")),
    ]);
    deck::render(deck::template("transfer")?, &values)
}

/// The receiver's thresholds from the unity-gain points of an inverter's transfer curve.
pub fn receiver(inverter: &Subckt, models: &[String], corner: &Corner, runner: &Runner) -> Result<Receiver> {
    let (inputs, outputs) = crate::logic::ports(inverter);
    let ([input], [output]) = (inputs.as_slice(), outputs.as_slice()) else {
        bail!("{} is no inverter: {} inputs and {} outputs", inverter.name, inputs.len(), outputs.len());
    };
    let sweep = [
        format!("dc vin 0 {} {SWEEP_STEP:e}", corner.vdd),
        format!("let gain = abs(deriv(v({output})))"),
        "meas dc lo when gain=1 rise=1".to_string(),
        "meas dc hi when gain=1 fall=LAST".to_string(),
        "echo \"vil_max = $&lo\"".to_string(),
        "echo \"vih_min = $&hi\"".to_string(),
    ];
    let netlist = crate::netlist::to_spice(inverter);
    let text = deck(inverter, &netlist, models, corner, input, "", &outputs, &sweep)?;
    let job = Job {
        label: format!("{} receiver", inverter.name),
        deck: text,
        expected: vec!["vil_max".into(), "vih_min".into()],
        transients: 0,
    };
    let figures = runner.run_all(&[job])?;
    let (vil_max, vih_min) = (figures[0]["vil_max"], figures[0]["vih_min"]);
    if !(0.0 < vil_max && vil_max < vih_min && vih_min < corner.vdd) {
        bail!("the receiver's unity-gain points {vil_max} V and {vih_min} V are not in order inside the rails");
    }
    Ok(Receiver { vil_max, vih_min })
}

impl crate::run::Bench<'_> {
    /// Every input pin's transfer curve in each state of its combinational arcs, one deck a pin.
    /// Storage cells and three-state enables have no static state of their own and are left to
    /// later benches.
    pub fn transfers(&self, receiver: Receiver) -> Result<Vec<Transfer>> {
        let vdd = self.corner.vdd;
        let mut jobs = Vec::new();
        let mut plans: Vec<Vec<(String, State, Sense)>> = Vec::new();
        for pin in &self.logic.inputs {
            let cases: Vec<(String, State, Sense)> = self
                .logic
                .arcs
                .iter()
                .filter(|arc| arc.kind == ArcKind::Combinational && &arc.related == pin)
                .flat_map(|arc| arc.states.iter().map(move |state| (arc.output.clone(), state.clone(), arc.sense)))
                .collect();
            if cases.is_empty() {
                continue;
            }
            let mut sweep = Vec::new();
            let mut expected = Vec::new();
            for (k, (output, state, sense)) in cases.iter().enumerate() {
                for (side, value) in state {
                    sweep.push(format!("alter vside_{} dc={}", side.to_ascii_lowercase(), if *value { vdd } else { 0.0 }));
                }
                let (lines, names) = sweep_lines(output, *sense, receiver, vdd, k)?;
                sweep.extend(lines);
                expected.extend(names);
            }
            let sides: Vec<String> = self.logic.inputs.iter().filter(|p| *p != pin).map(|p| format!("Vside_{p} {p} 0 0")).collect();
            let text = deck(self.cell, &self.netlist, &self.models, self.corner, pin, &sides.join("\n"), &self.logic.outputs, &sweep)?;
            jobs.push(Job { label: format!("{} transfer {pin}", self.cell.name), deck: text, expected, transients: 0 });
            plans.push(cases);
        }
        let figures = self.runner.run_all(&jobs)?;
        let mut out = Vec::new();
        for ((cases, figures), job) in plans.iter().zip(&figures).zip(&jobs) {
            let pin = job.label.rsplit(' ').next().unwrap_or_default().to_string();
            for (k, (output, state, sense)) in cases.iter().enumerate() {
                let (vil, vih, rise_height, fall_height) = read_sweep(figures, k, vdd)
                    .with_context(|| format!("{} {pin} to {output} when {}", self.cell.name, when_of(state)))?;
                out.push(Transfer { pin: pin.clone(), output: output.clone(), state: state.clone(), sense: *sense, vil, vih, rise_height, fall_height });
            }
        }
        Ok(out)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn transfer(pin: &str, side: bool, vil: f64, vih: f64) -> Transfer {
        Transfer {
            pin: pin.into(),
            output: "Y".into(),
            state: vec![("B".into(), side)],
            sense: Sense::Negative,
            vil,
            vih,
            rise_height: 0.8,
            fall_height: 0.8,
        }
    }

    #[test]
    fn margins_keep_the_least_in_either_order() {
        let low = transfer("A", false, 0.70, 0.88);
        let high = transfer("A", true, 0.74, 0.92);
        for list in [vec![low.clone(), high.clone()], vec![high.clone(), low.clone()]] {
            let margins = least_margins(&list);
            assert_eq!(margins.len(), 1);
            assert_eq!((margins[0].vil, margins[0].vih), (0.70, 0.92));
            assert_eq!(margins[0].vil_state, low.state);
            assert_eq!(margins[0].vih_state, high.state);
        }
        // pins stay apart
        assert_eq!(least_margins(&[low, transfer("C", true, 0.6, 1.0)]).len(), 2);
    }

    fn figures(vil: f64, vih: f64, rise: f64, fall: f64) -> Figures {
        [("vil_0", vil), ("vih_0", vih), ("rise_0", rise), ("fall_0", fall)].into_iter().map(|(n, v)| (n.to_string(), v)).collect()
    }

    #[test]
    fn sweeps_are_read_in_order_or_refused() {
        // the fall kind's height is taken from VDD
        let (vil, vih, rise, fall) = read_sweep(&figures(0.70, 0.88, 0.80, 0.75), 0, 1.8).unwrap();
        assert_eq!((vil, vih, rise), (0.70, 0.88, 0.80));
        assert!((fall - 1.05).abs() < 1e-12);
        assert!(read_sweep(&figures(0.88, 0.70, 0.80, 0.75), 0, 1.8).is_err());
        assert!(read_sweep(&figures(0.70, 1.81, 0.80, 0.75), 0, 1.8).is_err());
        assert!(read_sweep(&figures(0.70, 0.88, 0.0, 0.75), 0, 1.8).is_err());
        assert!(read_sweep(&figures(0.70, 0.88, 0.80, 0.75), 1, 1.8).is_err());
    }

    #[test]
    fn crossings_follow_the_sense() {
        let receiver = Receiver { vil_max: 0.7, vih_min: 0.9 };
        let (negative, _) = sweep_lines("Y", Sense::Negative, receiver, 1.8, 0).unwrap();
        assert!(negative.iter().any(|l| l == "meas dc fr0 when v(Y)=0.9 fall=1"));
        assert!(negative.iter().any(|l| l == "meas dc ff0 when v(Y)=0.7 fall=LAST"));
        let (positive, _) = sweep_lines("X", Sense::Positive, receiver, 1.8, 0).unwrap();
        assert!(positive.iter().any(|l| l == "meas dc fr0 when v(X)=0.7 rise=1"));
        assert!(positive.iter().any(|l| l == "meas dc ff0 when v(X)=0.9 rise=LAST"));
        assert!(sweep_lines("Q", Sense::NonUnate, receiver, 1.8, 0).is_err());
    }
}
