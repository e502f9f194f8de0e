use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::path::Path;

pub mod plot;
pub mod twins;

/// One compared figure: a Liberty value against ngspice or against the kit's table, in ps.
#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub cell: String,
    pub what: String,
    pub ours: f64,
    pub reference: f64,
}

impl Sample {
    pub fn error_pct(&self) -> f64 {
        (self.ours - self.reference) / self.reference.abs() * 100.0
    }

    /// Error as a share of the arcs bound, 5 % or 2 ps whichever is larger.
    pub fn share(&self) -> f64 {
        (self.ours - self.reference).abs() / (self.reference.abs() * 0.05).max(2.0)
    }
}

/// Delay and slew items of signoff's arcs check, by corner. Where ngspice gives a range (a
/// merged `when`), the nearest end is the reference, as the check itself takes it.
pub fn arcs_samples(report: &str, file: &str) -> Result<BTreeMap<String, Vec<Sample>>> {
    let json: serde_json::Value = serde_json::from_str(report).with_context(|| format!("parsing {file}"))?;
    let items = json["checks"]["arcs"]["items"]
        .as_array()
        .ok_or_else(|| anyhow!("{file} has no arcs items"))?;
    let mut out: BTreeMap<String, Vec<Sample>> = BTreeMap::new();
    for item in items {
        let name = item["name"].as_str().ok_or_else(|| anyhow!("{file}: an arcs item has no name"))?;
        let parts: Vec<&str> = name.splitn(4, '/').collect();
        if parts.len() < 4 || !(parts[2] == "delay" || parts[2] == "slew") {
            continue;
        }
        let ours = item["table_ps"].as_f64().ok_or_else(|| anyhow!("{file}: {name} has no table_ps"))?;
        let ngspice: Vec<f64> = match &item["ngspice_ps"] {
            serde_json::Value::Array(values) => values.iter().filter_map(|v| v.as_f64()).collect(),
            value => value.as_f64().into_iter().collect(),
        };
        if ngspice.is_empty() {
            bail!("{file}: {name} has no ngspice_ps");
        }
        let reference = ngspice
            .iter()
            .copied()
            .min_by(|a, b| (a - ours).abs().total_cmp(&(b - ours).abs()))
            .expect("not empty");
        out.entry(parts[1].to_string()).or_default().push(Sample {
            cell: parts[0].to_string(),
            what: format!("{}/{}", parts[2], parts[3]),
            ours,
            reference,
        });
    }
    if out.is_empty() {
        bail!("{file} holds no delay or slew item");
    }
    Ok(out)
}

/// Rows of signoff's reference CSV: our table against the kit's at the kit's index points.
pub fn reference_samples(text: &str, file: &str) -> Result<Vec<Sample>> {
    let mut lines = text.lines();
    let header = lines.next().ok_or_else(|| anyhow!("{file} is empty"))?;
    if header.trim() != "cell,arc,timing_type,table,index,own_ps,kit_ps" {
        bail!("{file}: unexpected header {header:?}");
    }
    let mut out = Vec::new();
    for (number, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 7 {
            bail!("{file}:{}: expected 7 fields, found {}", number + 2, fields.len());
        }
        let parse = |text: &str| -> Result<f64> {
            text.trim().parse().map_err(|_| anyhow!("{file}:{}: {text:?} is not a number", number + 2))
        };
        out.push(Sample {
            cell: fields[0].to_string(),
            what: format!("{} {} {}", fields[1], fields[3], fields[4]),
            ours: parse(fields[5])?,
            reference: parse(fields[6])?,
        });
    }
    if out.is_empty() {
        bail!("{file} has no rows");
    }
    Ok(out)
}

pub fn median(values: &mut [f64]) -> f64 {
    values.sort_by(f64::total_cmp);
    let n = values.len();
    if n % 2 == 1 { values[n / 2] } else { (values[n / 2 - 1] + values[n / 2]) / 2.0 }
}

/// The sample with the largest share of the bound.
pub fn worst(samples: &[Sample]) -> Option<&Sample> {
    samples.iter().max_by(|a, b| a.share().total_cmp(&b.share()))
}

/// Counts of signed errors in bins of `width` percent, from `-limit` to `limit`; errors beyond
/// go to the outermost bins.
pub fn histogram(errors: &[f64], width: f64, limit: f64) -> Vec<(f64, usize)> {
    let bins = (2.0 * limit / width).round() as usize;
    let mut counts = vec![0usize; bins];
    for error in errors {
        let index = ((error + limit) / width).floor();
        let index = index.clamp(0.0, (bins - 1) as f64) as usize;
        counts[index] += 1;
    }
    counts.into_iter().enumerate().map(|(i, c)| (-limit + i as f64 * width, c)).collect()
}

/// Writes reports/errors.md and the SVG histograms from signoff's outputs for each library.
pub fn write(signoff: &Path, libraries: &[&str], out: &Path, heading: &str) -> Result<()> {
    let figures = out.join("histograms");
    std::fs::create_dir_all(&figures)?;
    let mut text = format!("# Timing errors\n\n{heading}\n\n");
    text.push_str("Arcs: every delay and slew that signoff's arcs check simulated again, at grid points and between them, against its own ngspice runs. Reference: every entry of our delay and transition tables that lies inside the kit's table of the same arc, against the kit's table interpolated there (the largest over the kit's groups of that arc whose sense and when agree), from signoff's reference CSV.\n\n");
    text.push_str("| Library | Corner | Arcs items | Median error | Worst, share of 5 % or 2 ps | Worst item | Reference points | Median error against the kit | Median signed error |\n|---|---|---|---|---|---|---|---|---|\n");
    for library in libraries {
        let report = signoff.join(library).join("report.json");
        let json = std::fs::read_to_string(&report).with_context(|| format!("reading {}", report.display()))?;
        let arcs = arcs_samples(&json, &report.display().to_string())?;
        for (corner, samples) in &arcs {
            let csv = signoff.join(library).join("models").join(format!("reference.{corner}.csv"));
            let csv_text = std::fs::read_to_string(&csv).with_context(|| format!("reading {}", csv.display()))?;
            let reference = reference_samples(&csv_text, &csv.display().to_string())?;

            let mut absolute: Vec<f64> = samples.iter().map(|s| s.error_pct().abs()).collect();
            let worst = worst(samples).expect("arcs_samples refuses an empty corner");
            let mut kit_absolute: Vec<f64> = reference.iter().map(|s| s.error_pct().abs()).collect();
            let mut kit_signed: Vec<f64> = reference.iter().map(|s| s.error_pct()).collect();
            text.push_str(&format!(
                "| {library} | {corner} | {} | {:.2} % | {:.2} | {} {} ({:.2} against {:.2} ps) | {} | {:.1} % | {:+.1} % |\n",
                samples.len(),
                median(&mut absolute),
                worst.share(),
                worst.cell,
                worst.what,
                worst.ours,
                worst.reference,
                reference.len(),
                median(&mut kit_absolute),
                median(&mut kit_signed)
            ));

            let errors: Vec<f64> = samples.iter().map(|s| s.error_pct()).collect();
            std::fs::write(
                figures.join(format!("{library}_{corner}_arcs.svg")),
                plot::histogram(&format!("{library} {corner}: Liberty against ngspice"), &histogram(&errors, 0.5, 6.0), 0.5)?,
            )?;
            std::fs::write(
                figures.join(format!("{library}_{corner}_reference.svg")),
                plot::histogram(&format!("{library} {corner}: Liberty against the kit's tables"), &histogram(&kit_signed, 5.0, 60.0), 5.0)?,
            )?;
        }
    }
    text.push_str("\nHistograms are in histograms/, LIB_CORNER_arcs.svg (bins of 0.5 %, errors past 6 % in the outer bins) and LIB_CORNER_reference.svg (bins of 5 %, past 60 % in the outer bins).\n");
    std::fs::write(out.join("errors.md"), text)?;
    Ok(())
}

/// `fogline report`: the error tables and histograms of the sign-off runs of both libraries.
pub fn run(signoff: &Path, out: &Path) -> Result<()> {
    let heading = format!(
        "Generated by `fogline report --signoff {} --out {}` at commit {} from the `signoff run` results of signoff/hd.toml and signoff/hdll.toml found there.",
        signoff.display(),
        out.display(),
        crate::run::commit()
    );
    write(signoff, &["hd", "hdll"], out, &heading)
}

#[cfg(test)]
mod tests {
    use super::*;

    const REPORT: &str = r#"{"checks": {"arcs": {"items": [
        {"name": "c1/tt/delay/A-Y/rise", "table_ps": 105.0, "ngspice_ps": [100.0, 100.0]},
        {"name": "c1/tt/slew/A-Y/rise/between", "table_ps": 10.0, "ngspice_ps": 11.0},
        {"name": "c2/tt/delay/B-Y@A/fall", "table_ps": 50.0, "ngspice_ps": [40.0, 49.0]},
        {"name": "c1/tt/capacitance/A", "text": "not a delay"}
    ]}}}"#;

    #[test]
    fn arcs_items_take_the_nearest_end_of_a_range() {
        let samples = arcs_samples(REPORT, "report.json").unwrap();
        let tt = &samples["tt"];
        assert_eq!(tt.len(), 3);
        assert_eq!(tt[2].reference, 49.0);
        assert!((tt[0].error_pct() - 5.0).abs() < 1e-9);
        assert!((tt[0].share() - 1.0).abs() < 1e-9);
        // 1 ps off at 11 ps is half of the 2 ps floor
        assert!((tt[1].share() - 0.5).abs() < 1e-9);
    }

    #[test]
    fn worst_in_either_order() {
        let a = Sample { cell: "a".into(), what: "x".into(), ours: 103.0, reference: 100.0 };
        let b = Sample { cell: "b".into(), what: "x".into(), ours: 96.0, reference: 100.0 };
        assert_eq!(worst(&[a.clone(), b.clone()]).unwrap().cell, "b");
        assert_eq!(worst(&[b, a]).unwrap().cell, "b");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn garbled_or_missing_inputs_fail() {
        assert!(arcs_samples("{", "r.json").is_err());
        assert!(arcs_samples(r#"{"checks": {}}"#, "r.json").is_err());
        assert!(arcs_samples(r#"{"checks": {"arcs": {"items": [{"name": "c/tt/delay/A-Y/rise", "ngspice_ps": 1.0}]}}}"#, "r.json").is_err());
        assert!(arcs_samples(r#"{"checks": {"arcs": {"items": []}}}"#, "r.json").is_err());
        let header = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";
        assert!(reference_samples("", "r.csv").is_err());
        assert!(reference_samples(header, "r.csv").is_err());
        assert!(reference_samples(&format!("{header}c,A-Y,combinational,cell_rise,0 0,12.5\n"), "r.csv").is_err());
        assert!(reference_samples(&format!("{header}c,A-Y,combinational,cell_rise,0 0,x,10\n"), "r.csv").is_err());
        let rows = reference_samples(&format!("{header}c,A-Y,combinational,cell_rise,0 0,12.5,10\n"), "r.csv").unwrap();
        assert!((rows[0].error_pct() - 25.0).abs() < 1e-9);
    }

    #[test]
    fn histogram_bins_and_outer_bins() {
        let bins = histogram(&[-7.0, -0.2, 0.0, 0.3, 5.9, 6.0, 9.0], 1.0, 6.0);
        assert_eq!(bins.len(), 12);
        assert_eq!(bins[0], (-6.0, 1));
        assert_eq!(bins[5], (-1.0, 1));
        assert_eq!(bins[6], (0.0, 2));
        assert_eq!(bins[11], (5.0, 3));
        assert_eq!(bins.iter().map(|b| b.1).sum::<usize>(), 7);
    }

    #[test]
    fn medians() {
        assert_eq!(median(&mut [3.0, 1.0, 2.0]), 2.0);
        assert_eq!(median(&mut [4.0, 1.0, 3.0, 2.0]), 2.5);
    }
}
