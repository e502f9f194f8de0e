//! The twin check: one comparison of the twin report against direct bisections in both libraries

use anyhow::{Result, anyhow, bail};
use std::path::Path;

use crate::kit::Library;
use crate::liberty::reader::read_written;
use crate::noise::propagation::state_curves;
use crate::noise::query::between_loads;
use crate::noise::{Fit, Kind, WrittenCurve, agrees, bound, read_noise_file};
use super::noise::{Setup, output_high};
use super::{Unit, Verdict, conclude};

/// Judges the report's heights of one glitch in hd and hdll against direct bisections: each
/// within the noise bound of its direct run, and the report's difference of the direct one's
/// sign wherever that difference is larger than the two bounds together.
pub fn judge(what: &str, written: [f64; 2], direct: [f64; 2]) -> (Vec<Verdict>, Option<String>) {
    let mut verdicts = Vec::new();
    for (name, (w, d)) in ["hd", "hdll"].iter().zip(written.iter().zip(&direct)) {
        verdicts.push(Verdict { what: format!("{what}, {name} height"), written: *w, direct: *d, passed: agrees(*w, *d) });
    }
    let direct_difference = direct[1] - direct[0];
    let written_difference = written[1] - written[0];
    let apart = bound(direct[0]) + bound(direct[1]);
    if direct_difference.abs() > apart {
        verdicts.push(Verdict {
            what: format!("{what}, hdll less hd"),
            written: written_difference,
            direct: direct_difference,
            passed: written_difference * direct_difference > 0.0,
        });
        (verdicts, None)
    } else {
        let note = format!(
            "the direct difference of {:+.1} mV lies within the two bounds together ({:.1} mV), so its sign is not judged",
            direct_difference * 1e3,
            apart * 1e3
        );
        (verdicts, Some(note))
    }
}

/// `fogline check-twins`: the twin report's two failing heights of one arc state, kind, width
/// (s) and load (F), read from the per-cell files under `from`, against ngspice.
#[allow(clippy::too_many_arguments)]
pub fn run(corner: &str, cell: &str, pin: &str, when: &str, kind: &str, width: f64, load: f64, from: &Path, build: &Path, workers: Option<usize>) -> Result<()> {
    let kind = match kind {
        "rise" => Kind::Rise,
        "fall" => Kind::Fall,
        other => bail!("kind {other} is neither rise nor fall"),
    };
    let mut written = [0.0; 2];
    let mut direct = [0.0; 2];
    let mut output = String::new();
    for (index, library) in [Library::Hd, Library::Hdll].into_iter().enumerate() {
        let unit = Unit::new(library.name(), corner, cell, &build.join(library.name()), workers)?;
        let prepared = &unit.prepared;
        let name = &prepared.loaded.subckt.name;
        let folder = from.join(library.name()).join(corner);
        let cell_lib = read_written(&folder.join(format!("{cell}.lib")))?;
        let noise_path = folder.join(format!("{cell}.noise.lib"));
        let curves = read_noise_file(&read_written(&noise_path)?, name).map_err(|e| anyhow!("{}: {e:#}", noise_path.display()))?;
        let found = curves
            .iter()
            .find(|c| c.pin == pin && c.when == when && c.kind == kind)
            .ok_or_else(|| anyhow!("{} has no {} curve of {pin} when {when}", noise_path.display(), kind.name()))?;
        output = found.output.clone();
        let states = state_curves(&curves, pin, &output, kind);
        let list = &states.iter().find(|(w, _)| w == when).expect("the state was found").1;
        written[index] = between_loads(list, load, width / 1e-9, prepared.corner.vdd)?
            .ok_or_else(|| anyhow!("{} {pin} when {when}: no glitch of {:.1} ps fails within the rails, so there is no height to judge", library.name(), width * 1e12))?;

        let inverter = crate::netlist::load(&prepared.kit, unit.library, "inv_1")?;
        let receiver = crate::noise::receiver(&inverter.subckt, &prepared.models, &prepared.corner, &unit.runner)?;
        let setup = Setup {
            cell: name,
            ports: &prepared.loaded.subckt.ports,
            netlist: &unit.netlist,
            models: &prepared.models,
            corner: &prepared.corner,
            receiver,
        };
        let probe = WrittenCurve {
            pin: pin.to_string(),
            output: output.clone(),
            when: when.to_string(),
            kind,
            load,
            points: Vec::new(),
            fit: Fit { height: 0.0, area: 0.0, width: 0.0, residual: 0.0 },
            dc_height: 0.0,
            narrowest: 0.0,
        };
        let high = output_high(&cell_lib, name, pin, &output, when, kind)?;
        let figures = unit.runner.run_all(&[setup.bisection_job(&probe, high, &[width])?])?;
        direct[index] = *figures[0].get("height_0").ok_or_else(|| anyhow!("the bisection printed no height"))?;
    }
    let what = format!("{cell} {pin} to {output} when {when}, {} kind, {:.1} ps, {:.2} fF", kind.name(), width * 1e12, load * 1e15);
    let (verdicts, note) = judge(&what, written, direct);
    let show = |verdict: &Verdict| format!("report {:.4}, direct {:.4}", verdict.written, verdict.direct);
    let tail = note.map(|n| format!("; {n}")).unwrap_or_default();
    conclude(&verdicts, show, &format!("twin check of {corner} {cell}"), &tail, "twin figures", Some("no twin figure was checked"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn heights_just_past_their_bound_fail() {
        // 5 % of 1.0 V and 15 mV of 0.2 V
        let (verdicts, _) = judge("x", [1.0499, 0.2149], [1.0, 0.2]);
        assert!(verdicts.iter().all(|v| v.passed));
        let (verdicts, _) = judge("x", [1.0501, 0.2149], [1.0, 0.2]);
        assert!(!verdicts[0].passed && verdicts[1].passed);
        let (verdicts, _) = judge("x", [1.0, 0.2151], [1.0, 0.2]);
        assert!(verdicts[0].passed && !verdicts[1].passed);
    }

    #[test]
    fn the_sign_is_judged_only_past_both_bounds_in_either_order() {
        // 0.6 and 0.8 V: bounds of 30 and 40 mV, 200 mV apart
        for (written, direct) in [([0.62, 0.79], [0.6, 0.8]), ([0.79, 0.62], [0.8, 0.6])] {
            let (verdicts, note) = judge("x", written, direct);
            assert!(note.is_none());
            assert_eq!(verdicts.len(), 3);
            assert!(verdicts.iter().all(|v| v.passed));
        }
        // a swapped sign fails
        let (verdicts, _) = judge("x", [1.05, 1.0], [1.0, 1.2]);
        assert!(!verdicts[2].passed);
        // 63.5 mV apart against 30 + 33.2 mV of bounds is judged, 63.0 against 30 + 33.15 is not
        let (verdicts, note) = judge("x", [0.6, 0.6635], [0.6, 0.6635]);
        assert!(note.is_none() && verdicts.len() == 3);
        let (verdicts, note) = judge("x", [0.6, 0.5], [0.6, 0.663]);
        assert!(note.is_some() && verdicts.len() == 2);
    }
}
