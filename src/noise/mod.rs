//! Static noise: receiver and margins, immunity search along the load axis, fit, tables,
//! propagation, query

pub mod curve;
pub mod fit;
pub mod immunity;
pub mod margins;
pub mod propagation;
pub mod query;
pub mod table;

pub use curve::{Curve, Fit, Kind, WrittenCurve, read_noise_file};
pub use fit::{ROUNDING, fit, pin_curve, pin_curves};
pub use immunity::{EDGE, Immunity, LoadAxis, WIDEST, midpoints, starting_loads};
pub use margins::{PinMargin, Receiver, Transfer, least_margins, receiver};

/// Section 5.1: a curve within 5 % or 15 mV of a direct run, whichever is larger
pub const BOUND_PCT: f64 = 5.0;
pub const BOUND_ABS: f64 = 0.015;

/// The first width of a curve's grid, as a share of its narrowest failing width
pub const FIRST_SHARE: f64 = 1.05;

pub fn bound(direct: f64) -> f64 {
    (BOUND_PCT / 100.0 * direct.abs()).max(BOUND_ABS)
}

pub fn agrees(curve: f64, direct: f64) -> bool {
    (curve - direct).abs() <= bound(direct)
}
