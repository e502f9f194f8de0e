use anyhow::{Context, Result, bail};
use levenberg_marquardt::{LeastSquaresProblem, LevenbergMarquardt};
use nalgebra::{Dyn, OMatrix, OVector, Owned, U3, Vector3};
use std::collections::BTreeMap;

use super::FIRST_SHARE;
use super::curve::{Curve, Fit, Kind};

struct Problem {
    widths: Vec<f64>,
    heights: Vec<f64>,
    dc: f64,
    narrowest: f64,
    parameters: Vector3<f64>,
}

impl Problem {
    // bounds by squares: the height coefficient at most the DC failing height, the width
    // coefficient below the narrowest failing width, the area non-negative
    fn coefficients(&self, p: &Vector3<f64>) -> (f64, f64, f64) {
        (self.dc - p[0] * p[0], p[1] * p[1], self.narrowest - p[2] * p[2])
    }
}

impl LeastSquaresProblem<f64, Dyn, U3> for Problem {
    type ResidualStorage = Owned<f64, Dyn>;
    type JacobianStorage = Owned<f64, Dyn, U3>;
    type ParameterStorage = Owned<f64, U3>;

    fn set_params(&mut self, p: &Vector3<f64>) {
        self.parameters = *p;
    }

    fn params(&self) -> Vector3<f64> {
        self.parameters
    }

    fn residuals(&self) -> Option<OVector<f64, Dyn>> {
        let (height, area, width) = self.coefficients(&self.parameters);
        Some(OVector::<f64, Dyn>::from_iterator(
            self.widths.len(),
            self.widths.iter().zip(&self.heights).map(|(w, y)| height + area / (w - width) - y),
        ))
    }

    fn jacobian(&self) -> Option<OMatrix<f64, Dyn, U3>> {
        let (_, area, width) = self.coefficients(&self.parameters);
        let p = self.parameters;
        let mut jacobian = OMatrix::<f64, Dyn, U3>::zeros(self.widths.len());
        for (i, w) in self.widths.iter().enumerate() {
            let gap = w - width;
            jacobian[(i, 0)] = -2.0 * p[0];
            jacobian[(i, 1)] = 2.0 * p[1] / gap;
            jacobian[(i, 2)] = -area / (gap * gap) * 2.0 * p[2];
        }
        Some(jacobian)
    }
}

/// Fits the curve through points (width ns, height V) under its bounds.
pub fn fit(points: &[(f64, f64)], dc: f64, narrowest: f64) -> Result<Fit> {
    if points.len() < 3 {
        bail!("{} points cannot fix three coefficients", points.len());
    }
    if points.iter().any(|(w, h)| !w.is_finite() || !h.is_finite() || *w <= narrowest) {
        bail!("a point lies at or below the narrowest failing width {narrowest} ns, or is not a number");
    }
    let problem = Problem {
        widths: points.iter().map(|p| p.0).collect(),
        heights: points.iter().map(|p| p.1).collect(),
        dc,
        narrowest,
        parameters: Vector3::new(0.01, 0.1, (narrowest / 2.0).sqrt()),
    };
    let (fitted, report) = LevenbergMarquardt::new().with_patience(2000).minimize(problem);
    if !report.termination.was_successful() {
        bail!("the fit did not converge: {:?}", report.termination);
    }
    let (height, area, width) = fitted.coefficients(&fitted.parameters);
    let residual = points.iter().map(|(w, h)| (height + area / (w - width) - h).abs()).fold(0.0, f64::max);
    Ok(Fit { height, area, width, residual })
}

/// Lowering of a pin curve beyond its largest excess, for the four significant digits to which
/// both it and the arc curves are written (0.05 % of each coefficient, about 1 mV at full height)
pub const ROUNDING: f64 = 2e-3;

/// The largest amount by which curve `pin` lies above curve `arc` at widths from `from` on (ns).
/// The difference of two such hyperbolas has at most one turning point where both are finite, so
/// the largest lies at `from`, at that point or at the widest glitches, and is found exactly
/// however steep the arc curve is next to its narrowest failing width. Infinite where the pin
/// curve has no failing height at `from`.
pub fn largest_excess(pin: &Fit, arc: &Fit, from: f64) -> f64 {
    if from <= pin.width {
        return f64::INFINITY;
    }
    let excess = |w: f64| match (pin.at(w), arc.at(w)) {
        (Some(p), Some(a)) => p - a,
        _ => f64::NEG_INFINITY,
    };
    let mut largest = excess(from).max(pin.height - arc.height);
    // pin.area / (w - pin.width)^2 = arc.area / (w - arc.width)^2
    let (root_pin, root_arc) = (pin.area.sqrt(), arc.area.sqrt());
    if root_pin != root_arc {
        let turning = (arc.width * root_pin - pin.width * root_arc) / (root_pin - root_arc);
        if turning.is_finite() && turning > from {
            largest = largest.max(excess(turning));
        }
    }
    largest
}

/// The pin curve of one kind: fitted to the pointwise least of the arc curves on a dense width
/// grid, then lowered by its largest excess over each arc curve from that curve's own narrowest
/// failing width on, and by ROUNDING, so that it lies under every arc curve as written. Each arc
/// comes with its narrowest failing width; widths in ns.
pub fn pin_curve(curves: &[(&Fit, f64)], widest: f64, dense: usize) -> Result<Fit> {
    if curves.is_empty() {
        bail!("no arc curve to take the least of");
    }
    let narrowest = curves.iter().map(|c| c.1).fold(f64::INFINITY, f64::min);
    let first = narrowest * FIRST_SHARE;
    let ratio = (widest / first).powf(1.0 / (dense - 1) as f64);
    let widths: Vec<f64> = (0..dense).map(|i| first * ratio.powi(i as i32)).collect();
    let least: Vec<(f64, f64)> = widths
        .iter()
        .map(|&w| {
            let lowest = curves.iter().filter_map(|c| c.0.at(w)).fold(f64::INFINITY, f64::min);
            (w, lowest)
        })
        .filter(|(_, h)| h.is_finite())
        .collect();
    let dc = curves.iter().map(|c| c.0.height).fold(f64::INFINITY, f64::min);
    let mut pin = fit(&least, dc, narrowest)?;
    let excess = curves.iter().map(|(arc, from)| largest_excess(&pin, arc, *from)).fold(0.0, f64::max);
    if !excess.is_finite() {
        bail!("the fitted pin curve has no failing height at the narrowest failing width {narrowest} ns");
    }
    pin.height -= excess + ROUNDING;
    pin.residual = excess + ROUNDING;
    Ok(pin)
}

/// The glitch run of the immunity deck: a trapezoid of height `h` and width `w` at half height,

/// Pin curves per pin and kind from the fitted arc curves at the lightest load.
pub fn pin_curves(curves: &[Curve]) -> Result<BTreeMap<(String, Kind), Fit>> {
    let mut groups: BTreeMap<(String, Kind), Vec<&Curve>> = BTreeMap::new();
    for curve in curves.iter().filter(|c| c.fit.is_some()) {
        groups.entry((curve.pin.clone(), curve.kind)).or_default().push(curve);
    }
    let mut out = BTreeMap::new();
    for ((pin, kind), members) in groups {
        // the lightest load, where glitches fail soonest
        let lightest = members.iter().map(|c| c.load).fold(f64::INFINITY, f64::min);
        let members: Vec<&Curve> = members.into_iter().filter(|c| c.load == lightest).collect();
        let fits: Vec<(&Fit, f64)> = members.iter().filter_map(|c| c.fit.as_ref().map(|fit| (fit, c.narrowest * 1e9))).collect();
        let widest = members.iter().flat_map(|c| c.points.iter().map(|p| p.0 * 1e9)).fold(0.0, f64::max);
        let curve = pin_curve(&fits, widest, 200).with_context(|| format!("pin curve of {pin}, {} kind", kind.name()))?;
        out.insert((pin, kind), curve);
    }
    Ok(out)
}


#[cfg(test)]
mod tests {
    use super::*;

    fn measured() -> Vec<(f64, f64)> {
        // a21oi_2 A1 (A2 high, B1 low), rise kind, hd tt at 0.5 fF, from a prototype of the deck
        vec![(0.04, 1.38252), (0.08, 1.06172), (0.16, 0.910547), (0.32, 0.838477), (0.64, 0.805078), (1.28, 0.793652), (2.56, 0.791016)]
    }

    #[test]
    fn the_fit_keeps_its_bounds_and_follows_the_points() {
        let fit = fit(&measured(), 0.7929, 0.03).unwrap();
        assert!(fit.height <= 0.7929 && fit.width < 0.03 && fit.area >= 0.0);
        assert!(fit.residual < 0.01, "{fit:?}");
        // at or below the width coefficient the arc is immune
        assert!(fit.at(fit.width).is_none());
        // a DC bound below the points holds the asymptote down
        let low = super::fit(&measured(), 0.70, 0.03).unwrap();
        assert!(low.height <= 0.70);
    }

    #[test]
    fn too_few_or_bad_points_are_refused() {
        assert!(fit(&measured()[..2], 0.7929, 0.03).is_err());
        assert!(fit(&[(0.02, 1.0), (0.08, 0.9), (0.16, 0.85)], 0.7929, 0.03).is_err());
        assert!(fit(&[(0.04, f64::NAN), (0.08, 0.9), (0.16, 0.85)], 0.7929, 0.03).is_err());
    }

    #[test]
    fn the_pin_curve_lies_under_every_arc_curve_in_either_order() {
        let a = Fit { height: 0.80, area: 0.020, width: 0.005, residual: 0.0 };
        let b = Fit { height: 0.75, area: 0.030, width: 0.010, residual: 0.0 };
        for order in [vec![(&a, 0.03), (&b, 0.03)], vec![(&b, 0.03), (&a, 0.03)]] {
            let pin = pin_curve(&order, 3.0, 40).unwrap();
            for i in 0..200 {
                let w = 0.03 * (3.0f64 / 0.03).powf(i as f64 / 199.0);
                let least = a.at(w).unwrap().min(b.at(w).unwrap());
                assert!(pin.at(w).unwrap() <= least + 1e-4, "at {w} ns: pin {:?}, least {least}", pin.at(w));
            }
        }
        assert!(pin_curve(&[], 3.0, 40).is_err());
    }

    /// The largest of p - a on a fine sampling from `from` out to 100 ns
    fn sampled_excess(p: &Fit, a: &Fit, from: f64) -> f64 {
        (0..200_000).map(|i| from * (100.0 / from).powf(i as f64 / 199_999.0)).map(|w| p.at(w).unwrap() - a.at(w).unwrap()).fold(f64::NEG_INFINITY, f64::max)
    }

    #[test]
    fn the_largest_excess_is_found_at_its_turning_point_at_its_start_and_far_out() {
        // a steep arc curve: its excess peaks just past its narrowest failing width
        let pin = Fit { height: 0.90, area: 0.040, width: 0.012, residual: 0.0 };
        let steep = Fit { height: 0.93, area: 0.010, width: 0.045, residual: 0.0 };
        let exact = largest_excess(&pin, &steep, 0.0519);
        assert!((exact - sampled_excess(&pin, &steep, 0.0519)).abs() < 1e-6, "{exact}");
        assert!(exact > pin.at(0.0519).unwrap() - steep.at(0.0519).unwrap() + 1e-3);
        // largest at the start, and at the widest glitches
        let shallow = Fit { height: 0.70, area: 0.010, width: 0.005, residual: 0.0 };
        let start = largest_excess(&pin, &shallow, 0.03);
        assert!((start - (pin.at(0.03).unwrap() - shallow.at(0.03).unwrap())).abs() < 1e-12);
        assert!((start - sampled_excess(&pin, &shallow, 0.03)).abs() < 1e-6);
        let low = Fit { height: 0.85, area: 0.040, width: 0.012, residual: 0.0 };
        assert!((largest_excess(&pin, &low, 0.03) - 0.05).abs() < 1e-12);
        // equal areas have no turning point; a pin curve with no height at the start is infinite
        let same = Fit { height: 0.88, area: 0.040, width: 0.020, residual: 0.0 };
        assert!((largest_excess(&pin, &same, 0.03) - sampled_excess(&pin, &same, 0.03)).abs() < 1e-6);
        assert!(largest_excess(&pin, &steep, 0.012).is_infinite());
    }

    #[test]
    fn the_lowering_reaches_the_steep_end_of_either_arc_curve_in_either_order() {
        // the steep curve starts failing at 51.9 ps, the other at 30 ps
        let steep = Fit { height: 0.93, area: 0.010, width: 0.045, residual: 0.0 };
        let other = Fit { height: 0.95, area: 0.030, width: 0.015, residual: 0.0 };
        for order in [vec![(&steep, 0.0519), (&other, 0.03)], vec![(&other, 0.03), (&steep, 0.0519)]] {
            let pin = pin_curve(&order, 2.0, 200).unwrap();
            for (arc, from) in &order {
                let worst = sampled_excess(&pin, arc, *from);
                assert!(worst <= -ROUNDING + 1e-6, "{worst} over the arc curve from {from} ns");
            }
        }
    }
}
