use anyhow::{Result, anyhow, bail};

use crate::liberty::syntax::Group;
use crate::logic::State;

/// A glitch kind of the rails: rise (input low, glitch towards VDD, Liberty suffix low) or fall
/// (input high, towards ground, suffix high).
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Rise,
    Fall,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Rise => "rise",
            Kind::Fall => "fall",
        }
    }

    /// Liberty's suffix: the level the input holds
    pub fn suffix(self) -> &'static str {
        match self {
            Kind::Rise => "low",
            Kind::Fall => "high",
        }
    }
}

/// Three coefficients of a fitted curve, widths in ns and heights in V, with the largest
/// residual over the measured points.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Fit {
    pub height: f64,
    pub area: f64,
    pub width: f64,
    pub residual: f64,
}

impl Fit {
    /// The failing height at a width in ns; at or below the width coefficient the arc is immune.
    pub fn at(&self, width: f64) -> Option<f64> {
        (width > self.width).then(|| self.height + self.area / (width - self.width))
    }
}

/// One arc curve: a pin in one state towards one output, one kind, one load.
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub pin: String,
    pub output: String,
    pub state: State,
    pub kind: Kind,
    pub load: f64,
    pub dc_height: f64,
    /// no failure within the range: full height up to the widest glitch passes
    pub immune: bool,
    /// seconds
    pub narrowest: f64,
    /// (width s, failing height V)
    pub points: Vec<(f64, f64)>,
    pub fit: Option<Fit>,
    /// transients of the search, over all loads of its deck, and its ngspice wall time in
    /// seconds (near zero when it came from the cache)
    pub transients: usize,
    pub seconds: f64,
}


/// One arc curve as read back from a CELL.noise.lib, widths in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct WrittenCurve {
    pub pin: String,
    pub output: String,
    pub when: String,
    pub kind: Kind,
    pub load: f64,
    pub points: Vec<(f64, f64)>,
    pub fit: Fit,
    pub dc_height: f64,
    pub narrowest: f64,
}

impl WrittenCurve {
    /// The curve as the writer takes it, its state from its `when`.
    pub fn to_curve(&self) -> Result<Curve> {
        let mut state = Vec::new();
        for literal in self.when.split('&').filter(|l| !l.is_empty()) {
            let (name, level) = match literal.strip_prefix('!') {
                Some(name) => (name, false),
                None => (literal, true),
            };
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                bail!("the state {:?} is not a conjunction of pins", self.when);
            }
            state.push((name.to_string(), level));
        }
        Ok(Curve {
            pin: self.pin.clone(),
            output: self.output.clone(),
            state,
            kind: self.kind,
            load: self.load,
            dc_height: self.dc_height,
            immune: false,
            narrowest: self.narrowest,
            points: self.points.clone(),
            fit: Some(self.fit),
            transients: 0,
            seconds: 0.0,
        })
    }
}

/// The arc curves of one cell in a noise file, by the library's units. A table that does not
/// match its indexes, or a curve missing a coefficient, fails.
pub fn read_noise_file(library: &Group, cell: &str) -> Result<Vec<WrittenCurve>> {
    let time = crate::liberty::syntax::unit(library.simple("time_unit").ok_or_else(|| anyhow!("the noise file lacks time_unit"))?.text())?;
    let capacitance = match library.complex("capacitive_load_unit") {
        Some(values) if values.len() == 2 => values[0].as_f64()? * crate::liberty::syntax::unit(&format!("1{}", values[1].text()))?,
        _ => bail!("the noise file lacks capacitive_load_unit"),
    };
    let group = library.group("cell", cell).ok_or_else(|| anyhow!("the noise file holds no cell {cell}"))?;
    let mut out: Vec<WrittenCurve> = Vec::new();
    for pin in group.groups("pin") {
        let output = pin.name().unwrap_or_default().to_string();
        for timing in pin.groups("timing") {
            let related = timing.simple("related_pin").ok_or_else(|| anyhow!("a timing group of {output} lacks related_pin"))?.text().to_string();
            let when = timing.simple("when").map(|v| v.text().to_string()).unwrap_or_default();
            for kind in [Kind::Rise, Kind::Fall] {
                let suffix = kind.suffix();
                let table_name = format!("noise_immunity_{suffix}");
                let Some(table) = timing.groups(&table_name).next() else { continue };
                let what = format!("line {}, cell {cell}: {related} to {output} when {when:?}, {} kind", table.line, kind.name());
                let axis = |name: &str| -> Result<Vec<f64>> {
                    table.complex(name).and_then(|v| v.first()).ok_or_else(|| anyhow!("{what}: no {name}"))?.list()
                };
                let widths = axis("index_1")?;
                let loads = axis("index_2")?;
                let rows = table.complex("values").ok_or_else(|| anyhow!("{what}: no values"))?;
                if loads.len() != 1 || rows.len() != widths.len() {
                    bail!("{what}: {} rows for {} widths and {} loads", rows.len(), widths.len(), loads.len());
                }
                let mut points = Vec::new();
                for (width, row) in widths.iter().zip(rows) {
                    let row = row.list()?;
                    if row.len() != 1 {
                        bail!("{what}: a row of {} values for one load", row.len());
                    }
                    points.push((width * time, row[0]));
                }
                let number = |field: &str| -> Result<f64> {
                    timing
                        .simple(&format!("fogline_{suffix}_{field}"))
                        .ok_or_else(|| anyhow!("{what}: no {field}"))?
                        .as_f64()
                };
                let scale = time / 1e-9;
                let curve = WrittenCurve {
                    pin: related.clone(),
                    output: output.clone(),
                    when: when.clone(),
                    kind,
                    load: loads[0] * capacitance,
                    points,
                    fit: Fit {
                        height: number("height_coefficient")?,
                        area: number("area_coefficient")? * scale,
                        width: number("width_coefficient")? * scale,
                        residual: number("residual")?,
                    },
                    dc_height: number("dc_height")?,
                    narrowest: number("narrowest_width")? * time,
                };
                // the fit's bounds, with both sides written to the same digits
                let fit = curve.fit;
                if fit.area < 0.0 || fit.height > curve.dc_height || fit.width > curve.narrowest * 1e9 * (1.0 + 1e-9) {
                    bail!(
                        "{what}: coefficients {} V, {} V ns, {} ns outside their bounds (area at least 0, height at most the DC failing height {} V, width at most the narrowest failing width {} ns)",
                        fit.height,
                        fit.area,
                        fit.width,
                        curve.dc_height,
                        curve.narrowest * 1e9
                    );
                }
                let same = |c: &WrittenCurve| c.pin == curve.pin && c.output == curve.output && c.when == curve.when && c.kind == curve.kind && c.load == curve.load;
                if out.iter().any(same) {
                    bail!("{what}: the curve at {} fF is written twice", curve.load * 1e15);
                }
                out.push(curve);
            }
        }
    }
    Ok(out)
}

