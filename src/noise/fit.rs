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

/// The pin curve of one kind: fitted to the pointwise least of the arc curves on a dense width
/// grid, then lowered by its largest excess over them there and by ROUNDING, so that it lies
/// under every arc curve as written. Widths in ns.
pub fn pin_curve(curves: &[&Fit], narrowest: f64, widest: f64, dense: usize) -> Result<Fit> {
    if curves.is_empty() {
        bail!("no arc curve to take the least of");
    }
    let first = narrowest * FIRST_SHARE;
    let ratio = (widest / first).powf(1.0 / (dense - 1) as f64);
    let widths: Vec<f64> = (0..dense).map(|i| first * ratio.powi(i as i32)).collect();
    let least: Vec<(f64, f64)> = widths
        .iter()
        .map(|&w| {
            let lowest = curves.iter().filter_map(|c| c.at(w)).fold(f64::INFINITY, f64::min);
            (w, lowest)
        })
        .filter(|(_, h)| h.is_finite())
        .collect();
    let dc = curves.iter().map(|c| c.height).fold(f64::INFINITY, f64::min);
    let mut pin = fit(&least, dc, narrowest)?;
    let excess = least.iter().map(|&(w, h)| pin.at(w).map_or(0.0, |value| value - h)).fold(0.0, f64::max);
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
        let fits: Vec<&Fit> = members.iter().filter_map(|c| c.fit.as_ref()).collect();
        let narrowest = members.iter().map(|c| c.narrowest * 1e9).fold(f64::INFINITY, f64::min);
        let widest = members.iter().flat_map(|c| c.points.iter().map(|p| p.0 * 1e9)).fold(0.0, f64::max);
        let curve = pin_curve(&fits, narrowest, widest, 200).with_context(|| format!("pin curve of {pin}, {} kind", kind.name()))?;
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
        for order in [vec![&a, &b], vec![&b, &a]] {
            let pin = pin_curve(&order, 0.03, 3.0, 40).unwrap();
            for i in 0..200 {
                let w = 0.0315 * (3.0f64 / 0.0315).powf(i as f64 / 199.0);
                let least = a.at(w).unwrap().min(b.at(w).unwrap());
                assert!(pin.at(w).unwrap() <= least + 1e-4, "at {w} ns: pin {:?}, least {least}", pin.at(w));
            }
        }
        assert!(pin_curve(&[], 0.03, 3.0, 40).is_err());
    }
}
