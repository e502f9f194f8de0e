//! Immunity queries on written files (Fogline specification, section 4.8)

use anyhow::{Result, anyhow, bail};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::Path;

use crate::kit::Library;
use crate::logic::parse_expr;
use crate::liberty::reader::read_written;
use crate::liberty::syntax::{self, Group};
use super::curve::{Fit, Kind, WrittenCurve, read_noise_file};

/// Where an answer came from
#[derive(Debug, Clone, PartialEq)]
pub enum Source {
    Arc { when: String },
    /// the least of every state's arc curves, from the state that gave it
    Least { when: String },
    Pin,
    Margin,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Answer {
    /// failing height in volts from the rail the pin rests on; None where the glitch cannot fail
    /// within the range (at or below the curve's width coefficient)
    pub height: Option<f64>,
    pub source: Source,
}

/// One load's curve as the query reads it: load in farads, the fit (widths in ns) and the
/// narrowest failing width in ns.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LoadCurve {
    pub load: f64,
    pub fit: Fit,
    pub narrowest: f64,
}

impl LoadCurve {
    /// The failing height at a width in ns, or `top` (the top of the tested range) where the
    /// glitch cannot fail within it: at or below the narrowest failing width, at or below the
    /// width coefficient, or where the curve lies above the top.
    pub fn at(&self, width: f64, top: f64) -> f64 {
        if width <= self.narrowest {
            return top;
        }
        self.fit.at(width).map_or(top, |h| h.min(top))
    }
}

impl LoadCurve {
    /// The curve at a load between two others: its three coefficients and its narrowest
    /// failing width each linear in load.
    pub fn between(low: &LoadCurve, high: &LoadCurve, load: f64) -> LoadCurve {
        let share = (load - low.load) / (high.load - low.load);
        let mix = |a: f64, b: f64| a + share * (b - a);
        LoadCurve {
            load,
            fit: Fit {
                height: mix(low.fit.height, high.fit.height),
                area: mix(low.fit.area, high.fit.area),
                width: mix(low.fit.width, high.fit.width),
                residual: low.fit.residual.max(high.fit.residual),
            },
            narrowest: mix(low.narrowest, high.narrowest),
        }
    }
}

/// The failing height at a load between the curves of neighbouring loads: the curve there has
/// each coefficient and the narrowest failing width linear in load (`LoadCurve::between`), so
/// the steep part near the narrowest failing width moves with the load instead of being
/// averaged at a fixed width (design review C10). A load beyond the last curve takes the
/// heaviest, and one below the first takes the lightest, so the answer never comes from a
/// heavier load than asked alone. None where the answer is the top of the range: no glitch
/// within it fails.
pub fn between_loads(curves: &[LoadCurve], load: f64, width: f64, top: f64) -> Result<Option<f64>> {
    let value = curve_at(curves, load)?.at(width, top);
    Ok((value < top).then_some(value))
}

/// The curve that `between_loads` reads at a load.
pub fn curve_at(curves: &[LoadCurve], load: f64) -> Result<LoadCurve> {
    if curves.is_empty() {
        bail!("no curve to interpolate");
    }
    let mut sorted: Vec<&LoadCurve> = curves.iter().collect();
    sorted.sort_by(|a, b| a.load.total_cmp(&b.load));
    Ok(if load <= sorted[0].load {
        *sorted[0]
    } else if let Some(pair) = sorted.windows(2).find(|pair| load <= pair[1].load) {
        LoadCurve::between(pair[0], pair[1], load)
    } else {
        *sorted[sorted.len() - 1]
    })
}

/// The answer for one pin and kind: the arc curves of the asked state (with no state asked, the
/// least of every state's arc curves), the pin's curve from CELL.lib, or its DC margin, in that
/// order. Widths in seconds.
#[allow(clippy::too_many_arguments)]
pub fn answer(cell_lib: &Group, cell: &str, curves: &[WrittenCurve], pin: &str, kind: Kind, when: Option<&str>, load: f64, width: f64) -> Result<Answer> {
    if !(width.is_finite() && width > 0.0) {
        bail!("a glitch width of {width:e} s: widths must be above zero");
    }
    if !(load.is_finite() && load >= 0.0) {
        bail!("a load of {load:e} F: loads must be zero or more");
    }
    if let Some(when) = when {
        if !sensitises(cell_lib, cell, pin, when)? {
            bail!("{cell} has no state {when:?} in which {pin} moves an output");
        }
    }
    let answer = source_answer(cell_lib, cell, curves, pin, kind, when, load, width)?;
    // a curve above the rails means no glitch within them fails
    let vdd = cell_lib.simple("nom_voltage").ok_or_else(|| anyhow!("the library lacks nom_voltage"))?.as_f64()?;
    Ok(Answer { height: answer.height.filter(|h| *h < vdd), ..answer })
}

#[allow(clippy::too_many_arguments)]
/// Whether `when` is one of the states in which `pin` moves an output of the written functions,
/// written as the arc curves write it.
fn sensitises(cell_lib: &Group, cell: &str, pin: &str, when: &str) -> Result<bool> {
    let group = cell_lib.group("cell", cell).ok_or_else(|| anyhow!("the library holds no cell {cell}"))?;
    for output in group.groups("pin").filter(|p| p.simple("direction").is_some_and(|d| d.text() == "output")) {
        let (function, inputs) = function_of(cell_lib, cell, output.name().unwrap_or_default())?;
        if states_from_function(&function, &inputs, pin)?.iter().any(|(state, _)| state == when) {
            return Ok(true);
        }
    }
    Ok(false)
}

fn source_answer(cell_lib: &Group, cell: &str, curves: &[WrittenCurve], pin: &str, kind: Kind, when: Option<&str>, load: f64, width: f64) -> Result<Answer> {
    let width_ns = width / 1e-9;
    let cell_group = cell_lib.group("cell", cell).ok_or_else(|| anyhow!("the library holds no cell {cell}"))?;
    let pin_group = cell_group.group("pin", pin).ok_or_else(|| anyhow!("{cell} has no pin {pin}"))?;
    let vdd = cell_lib.simple("nom_voltage").ok_or_else(|| anyhow!("the library lacks nom_voltage"))?.as_f64()?;
    let load_curve = |c: &WrittenCurve| LoadCurve { load: c.load, fit: c.fit, narrowest: c.narrowest / 1e-9 };
    if let Some(when) = when {
        let matching: Vec<LoadCurve> = curves.iter().filter(|c| c.pin == pin && c.kind == kind && c.when == when).map(load_curve).collect();
        if !matching.is_empty() {
            return Ok(Answer { height: between_loads(&matching, load, width_ns, vdd)?, source: Source::Arc { when: when.to_string() } });
        }
    }

    // With no state asked, every state's curves are read at the load and the least is taken. A
    // state where no glitch within the rails fails counts as VDD. On equal answers the first
    // state in text order is named, so the order of the file does not matter.
    let mut states: BTreeMap<(&str, &str), Vec<LoadCurve>> = BTreeMap::new();
    if when.is_none() {
        for curve in curves.iter().filter(|c| c.pin == pin && c.kind == kind) {
            states.entry((curve.when.as_str(), curve.output.as_str())).or_default().push(load_curve(curve));
        }
    }
    let mut least: Option<(f64, &str)> = None;
    for ((state, _), matching) in &states {
        let height = between_loads(matching, load, width_ns, vdd)?.unwrap_or(vdd);
        if least.is_none_or(|(lowest, _)| height < lowest) {
            least = Some((height, state));
        }
    }
    if let Some((height, state)) = least {
        return Ok(Answer { height: (height < vdd).then_some(height), source: Source::Least { when: state.to_string() } });
    }
    if let Some(fit) = pin_fit(cell_lib, cell, pin, kind)? {
        return Ok(Answer { height: fit.at(width_ns), source: Source::Pin });
    }
    let name = pin_group.simple("input_voltage").ok_or_else(|| anyhow!("{pin} has no curve and no DC margin"))?;
    let margin = cell_lib.group("input_voltage", name.text()).ok_or_else(|| anyhow!("no input_voltage group {}", name.text()))?;
    let level = |field: &str| -> Result<f64> { margin.simple(field).ok_or_else(|| anyhow!("{} lacks {field}", name.text()))?.as_f64() };
    let height = match kind {
        Kind::Rise => level("vil")? - level("vimin")?,
        Kind::Fall => level("vimax")? - level("vih")?,
    };
    Ok(Answer { height: Some(height), source: Source::Margin })
}

/// `fogline noise query`: a consumer's question answered and printed with its source.
#[allow(clippy::too_many_arguments)]
pub fn print(cell: &str, pin: &str, library: &str, corner: &str, kind: &str, width: f64, load: f64, when: Option<&str>, from: &Path) -> Result<()> {
    let library = Library::parse(library)?;
    let kind = match kind {
        "rise" => crate::noise::Kind::Rise,
        "fall" => crate::noise::Kind::Fall,
        other => bail!("kind {other} is neither rise nor fall"),
    };
    let folder = from.join(library.name()).join(corner);
    let path = folder.join(format!("{cell}.lib"));
    let cell_lib = read_written(&path)?;
    let kit_name = library.kit_name(cell);
    let noise_path = folder.join(format!("{cell}.noise.lib"));
    let curves = if noise_path.exists() {
        let noise = read_written(&noise_path)?;
        read_noise_file(&noise, &kit_name)?
    } else {
        Vec::new()
    };
    let answer = crate::noise::query::answer(&cell_lib, &kit_name, &curves, pin, kind, when, load, width)?;
    // past the written loads the nearest load answers, and the consumer is told
    let loads: Vec<f64> = curves.iter().filter(|c| c.pin == pin && c.kind == kind).map(|c| c.load).collect();
    let (lightest, heaviest) = loads.iter().fold((f64::INFINITY, 0.0f64), |(low, high), &l| (low.min(l), high.max(l)));
    if !loads.is_empty() && (load < lightest || load > heaviest) {
        let nearest = if load < lightest { lightest } else { heaviest };
        eprintln!(
            "note: {:.3} fF is outside the written loads of {pin}, {:.3} to {:.3} fF; answered at {:.3} fF",
            load * 1e15,
            lightest * 1e15,
            heaviest * 1e15,
            nearest * 1e15
        );
    }
    let source = match &answer.source {
        crate::noise::query::Source::Arc { when } => format!("arc curve when {when}"),
        crate::noise::query::Source::Least { when } if when.is_empty() => "least of the arc curves".to_string(),
        crate::noise::query::Source::Least { when } => format!("least of the arc curves, from the state {when}"),
        crate::noise::query::Source::Pin => "pin curve".to_string(),
        crate::noise::query::Source::Margin => "DC margin".to_string(),
    };
    match answer.height {
        Some(height) => println!(
            "{kit_name} {pin}, {} kind, {:.1} ps at {:.2} fF: fails from {height:.4} V ({source})",
            kind.name(),
            width * 1e12,
            load * 1e15
        ),
        None => println!(
            "{kit_name} {pin}, {} kind, {:.1} ps at {:.2} fF: no height within the rails fails ({source})",
            kind.name(),
            width * 1e12,
            load * 1e15
        ),
    }
    Ok(())
}

/// The side states in which `pin` moves `output`'s function, from the written function string,
/// as `when` text in the order of `inputs`, with whether the output rests high while the pin
/// rests low.
pub fn states_from_function(function: &str, inputs: &[String], pin: &str) -> Result<Vec<(String, bool)>> {
    let expr = parse_expr(function)?;
    let mut used = BTreeSet::new();
    expr.pins(&mut used);
    if let Some(unknown) = used.iter().find(|p| !inputs.contains(p)) {
        bail!("the function {function:?} names {unknown}, which is not an input");
    }
    if !inputs.iter().any(|p| p == pin) {
        bail!("{pin} is not an input");
    }
    let sides: Vec<&String> = inputs.iter().filter(|p| *p != pin).collect();
    let mut states = Vec::new();
    for bits in 0..1usize << sides.len() {
        let mut values: HashMap<String, bool> = HashMap::new();
        let mut literals = Vec::new();
        for (position, side) in sides.iter().enumerate() {
            let value = bits >> (sides.len() - 1 - position) & 1 == 1;
            values.insert(side.to_string(), value);
            literals.push(if value { side.to_string() } else { format!("!{side}") });
        }
        values.insert(pin.to_string(), false);
        let low = expr.eval(&values)?;
        values.insert(pin.to_string(), true);
        let high = expr.eval(&values)?;
        if low != high {
            states.push((literals.join("&"), low));
        }
    }
    Ok(states)
}

/// The output's function and the cell's inputs, in pin order, from a written CELL.lib.
pub fn function_of(library: &Group, cell: &str, output: &str) -> Result<(String, Vec<String>)> {
    let group = library.group("cell", cell).ok_or_else(|| anyhow!("the library holds no cell {cell}"))?;
    let mut inputs = Vec::new();
    let mut function = None;
    for pin in group.groups("pin") {
        let name = pin.name().unwrap_or_default().to_string();
        match pin.simple("direction").map(|d| d.text()) {
            Some("input") => inputs.push(name),
            Some("output") if name == output => function = pin.simple("function").map(|f| f.text().to_string()),
            _ => {}
        }
    }
    let function = function.ok_or_else(|| anyhow!("{cell} has no function for {output}"))?;
    Ok((function, inputs))
}

/// The pin curve of one pin and kind from a written CELL.lib, widths in ns.
pub fn pin_fit(library: &Group, cell: &str, pin: &str, kind: Kind) -> Result<Option<Fit>> {
    let group = library.group("cell", cell).ok_or_else(|| anyhow!("the library holds no cell {cell}"))?;
    let pin_group = group.group("pin", pin).ok_or_else(|| anyhow!("{cell} has no pin {pin}"))?;
    let time = syntax::unit(library.simple("time_unit").ok_or_else(|| anyhow!("the library lacks time_unit"))?.text())?;
    let scale = time / 1e-9;
    let name = format!("hyperbolic_noise_{}", kind.suffix());
    let Some(curve) = pin_group.groups(&name).next() else { return Ok(None) };
    let number = |name: &str| -> Result<f64> { curve.simple(name).ok_or_else(|| anyhow!("{pin}'s pin curve lacks {name}"))?.as_f64() };
    Ok(Some(Fit { height: number("height_coefficient")?, area: number("area_coefficient")? * scale, width: number("width_coefficient")? * scale, residual: 0.0 }))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fit(height: f64, area: f64, width: f64) -> Fit {
        Fit { height, area, width, residual: 0.0 }
    }

    #[test]
    fn loads_interpolate_off_the_grid_and_in_the_last_interval() {
        // three loads whose curves all differ
        let curve = |load: f64, fit: Fit, narrowest: f64| LoadCurve { load, fit, narrowest };
        let curves =
            vec![curve(1e-15, fit(0.80, 0.020, 0.005), 0.02), curve(4e-15, fit(0.82, 0.030, 0.008), 0.03), curve(10e-15, fit(0.85, 0.050, 0.012), 0.06)];
        let width = 0.1;
        let at = |i: usize| curves[i].fit.at(width).unwrap();
        // between the first two loads, a quarter of the way, and in either order of the list:
        // each coefficient and the narrowest failing width a quarter of the way
        let mut reversed = curves.clone();
        reversed.reverse();
        let quarter = fit(0.80 + 0.25 * 0.02, 0.020 + 0.25 * 0.010, 0.005 + 0.25 * 0.003).at(width).unwrap();
        for list in [&curves, &reversed] {
            let value = between_loads(list, 1.75e-15, width, 1.8).unwrap().unwrap();
            assert!((value - quarter).abs() < 1e-12, "{value} against {quarter}");
        }
        // in the last interval, and at another width
        let value = between_loads(&curves, 7e-15, 0.3, 1.8).unwrap().unwrap();
        let half = fit(0.835, 0.040, 0.010).at(0.3).unwrap();
        assert!((value - half).abs() < 1e-12);
        // beyond the ends: the lightest below, the heaviest above, never a heavier neighbour
        assert_eq!(between_loads(&curves, 0.5e-15, width, 1.8).unwrap(), Some(at(0)));
        assert_eq!(between_loads(&curves, 20e-15, width, 1.8).unwrap(), Some(at(2)));
        // the narrowest failing width moves with the load: 0.045 ns half way from 4 to 10 fF,
        // so 0.04 ns cannot fail there though it fails at 4 fF
        assert_eq!(between_loads(&curves, 7e-15, 0.04, 1.8).unwrap(), None);
        assert!(between_loads(&curves, 4e-15, 0.04, 1.8).unwrap().is_some());
        // a curve above the top counts as the top
        assert_eq!(between_loads(&curves, 1e-15, 0.0055, 1.8).unwrap(), None);
        assert!(between_loads(&[], 1e-15, width, 1.8).is_err());
    }

    const LIBRARY: &str = r#"library (l) {
  time_unit : "1ns" ;
  nom_voltage : 1.8 ;
  input_voltage (c_A) { vil : 0.7 ; vih : 0.9 ; vimin : 0 ; vimax : 1.8 ; }
  input_voltage (c_B) { vil : 0.65 ; vih : 0.95 ; vimin : 0 ; vimax : 1.8 ; }
  cell (c) {
    pin (A) {
      direction : input ;
      input_voltage : c_A ;
      hyperbolic_noise_low () { height_coefficient : 0.75 ; area_coefficient : 0.02 ; width_coefficient : 0.005 ; }
    }
    pin (B) { direction : input ; input_voltage : c_B ; }
    pin (Y) { direction : output ; function : "A^B" ; }
  }
}
"#;

    fn written(when: &str) -> WrittenCurve {
        WrittenCurve {
            pin: "A".into(),
            output: "Y".into(),
            when: when.into(),
            kind: Kind::Rise,
            load: 0.5e-15,
            points: vec![],
            fit: fit(0.78, 0.03, 0.006),
            dc_height: 0.79,
            narrowest: 20e-12,
        }
    }

    #[test]
    fn arc_then_pin_then_margin() {
        let library = syntax::parse(LIBRARY, "l").unwrap();
        let curves = vec![written("B")];
        let width = 0.1e-9;
        let arc = answer(&library, "c", &curves, "A", Kind::Rise, Some("B"), 0.5e-15, width).unwrap();
        assert_eq!(arc.source, Source::Arc { when: "B".into() });
        assert!((arc.height.unwrap() - (0.78 + 0.03 / (0.1 - 0.006))).abs() < 1e-12);
        // no state asked: the least of the arc curves, here the one state's
        let least = answer(&library, "c", &curves, "A", Kind::Rise, None, 0.5e-15, width).unwrap();
        assert_eq!(least, Answer { height: arc.height, source: Source::Least { when: "B".into() } });
        // a state with no arc curve, or no arc curve at all, falls back to the pin curve
        for (when, curves) in [(Some("!B"), &curves), (None, &vec![])] {
            let pin = answer(&library, "c", curves, "A", Kind::Rise, when, 0.5e-15, width).unwrap();
            assert_eq!(pin.source, Source::Pin);
            assert!((pin.height.unwrap() - (0.75 + 0.02 / (0.1 - 0.005))).abs() < 1e-12);
        }
        // no curve of the kind: the DC margin, from the rail the pin rests on
        let fall = answer(&library, "c", &curves, "A", Kind::Fall, None, 0.5e-15, width).unwrap();
        assert_eq!(fall.source, Source::Margin);
        assert!((fall.height.unwrap() - 0.9).abs() < 1e-12);
        let margin = answer(&library, "c", &curves, "B", Kind::Rise, None, 0.5e-15, width).unwrap();
        assert!((margin.height.unwrap() - 0.65).abs() < 1e-12);
        // a curve above the rails: no height within them fails
        let narrow = answer(&library, "c", &curves, "A", Kind::Rise, None, 0.5e-15, 0.015e-9).unwrap();
        assert_eq!(narrow.height, None);
        // a state the cell does not have, a width that is no glitch, an unknown pin or cell fail
        for when in ["A", "C", "B&!B", ""] {
            assert!(answer(&library, "c", &curves, "A", Kind::Rise, Some(when), 0.5e-15, width).is_err(), "{when}");
        }
        for bad in [0.0, -1e-12, f64::NAN] {
            assert!(answer(&library, "c", &curves, "A", Kind::Rise, Some("B"), 0.5e-15, bad).is_err());
        }
        assert!(answer(&library, "c", &curves, "A", Kind::Rise, Some("B"), f64::NAN, width).is_err());
        assert!(answer(&library, "c", &curves, "Z", Kind::Rise, None, 0.5e-15, width).is_err());
        assert!(answer(&library, "nokit", &curves, "A", Kind::Rise, None, 0.5e-15, width).is_err());
    }

    #[test]
    fn no_state_takes_the_least_of_the_arc_curves_between_loads() {
        let library = syntax::parse(LIBRARY, "l").unwrap();
        let at = |when: &str, load: f64, fit: Fit, narrowest: f64| WrittenCurve { load, fit, narrowest, ..written(when) };
        // B is the lower at wide glitches, !B at narrow ones
        let curves = vec![
            at("B", 1e-15, fit(0.70, 0.060, 0.004), 20e-12),
            at("B", 5e-15, fit(0.72, 0.080, 0.008), 30e-12),
            at("!B", 1e-15, fit(0.80, 0.020, 0.005), 15e-12),
            at("!B", 5e-15, fit(0.84, 0.030, 0.009), 25e-12),
        ];
        let mut reversed = curves.clone();
        reversed.reverse();
        // at 2 fF, a quarter of the way: B is 0.705 + 0.065 / (w - 0.005) from 22.5 ps, !B
        // 0.81 + 0.0225 / (w - 0.006) from 17.5 ps
        let b = fit(0.705, 0.065, 0.005);
        let not_b = fit(0.81, 0.0225, 0.006);
        for list in [&curves, &reversed] {
            let wide = answer(&library, "c", list, "A", Kind::Rise, None, 2e-15, 1e-9).unwrap();
            assert_eq!(wide.source, Source::Least { when: "B".into() });
            assert!((wide.height.unwrap() - b.at(1.0).unwrap()).abs() < 1e-12, "{wide:?}");
            // at 50 ps B lies above VDD and !B answers
            let narrow = answer(&library, "c", list, "A", Kind::Rise, None, 2e-15, 0.05e-9).unwrap();
            assert_eq!(narrow.source, Source::Least { when: "!B".into() });
            assert!((narrow.height.unwrap() - not_b.at(0.05).unwrap()).abs() < 1e-12, "{narrow:?}");
            // at 20 ps neither fails within the rails, and the first state in text order is named
            let none = answer(&library, "c", list, "A", Kind::Rise, None, 2e-15, 0.02e-9).unwrap();
            assert_eq!(none, Answer { height: None, source: Source::Least { when: "!B".into() } });
            // past the heaviest load, its own curves
            let heavy = answer(&library, "c", list, "A", Kind::Rise, None, 9e-15, 1e-9).unwrap();
            assert!((heavy.height.unwrap() - fit(0.72, 0.080, 0.008).at(1.0).unwrap()).abs() < 1e-12);
        }
    }

    #[test]
    fn states_come_from_the_function() {
        let inputs: Vec<String> = ["A1", "A2", "B1"].map(String::from).to_vec();
        let states = states_from_function("(!A1&!B1) | (!A2&!B1)", &inputs, "A1").unwrap();
        // A1 moves Y only with A2 high and B1 low, where Y is high while A1 is low
        assert_eq!(states, vec![("A2&!B1".to_string(), true)]);
        let b1 = states_from_function("(!A1&!B1) | (!A2&!B1)", &inputs, "B1").unwrap();
        assert_eq!(b1.len(), 3);
        assert!(states_from_function("(!A1&!C1)", &inputs, "A1").is_err());
        assert!(states_from_function("(!A1&", &inputs, "A1").is_err());
        assert!(states_from_function("!A1", &inputs, "Z").is_err());
    }
}
