//! Pickers over sweeps: the greatest value, the first stable crossing and the settled end of a transient.

/// Greatest move of a settled transient over its last three quarters, in mV.
pub const SETTLE_MV: f64 = 1.0;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Peak {
    pub value: f64,
    pub at: f64,
}

/// The greatest value and its label; of equal values the first wins. None when there is nothing to pick from.
pub fn greatest<L>(items: impl IntoIterator<Item = (L, f64)>) -> Option<(L, f64)> {
    let mut best: Option<(L, f64)> = None;
    for (label, value) in items {
        if best.as_ref().is_none_or(|(_, b)| value > *b) {
            best = Some((label, value));
        }
    }
    best
}

/// The greatest of `values` and the sweep value where it occurs.
pub fn peak(sweep: &[f64], values: &[f64]) -> Option<Peak> {
    greatest(sweep.iter().copied().zip(values.iter().copied())).map(|(at, value)| Peak { value, at })
}

/// The points of a sweep in order of rising sweep value, whichever way the sweep ran.
fn rising(sweep: &[f64], values: &[f64]) -> Result<Vec<(f64, f64)>, String> {
    if sweep.len() != values.len() {
        return Err(format!("{} sweep points against {} values", sweep.len(), values.len()));
    }
    if sweep.len() < 2 {
        return Err("no points".into());
    }
    let mut points: Vec<(f64, f64)> = sweep.iter().copied().zip(values.iter().copied()).collect();
    if points[1].0 < points[0].0 {
        points.reverse();
    }
    if points.windows(2).any(|pair| pair[1].0 <= pair[0].0) {
        return Err("the sweep is not monotonic".into());
    }
    Ok(points)
}

/// Every stable zero of a net current into a node against the node's voltage, lowest first: where the
/// current falls from above zero to zero or below as the voltage rises, interpolated linearly.
pub fn stable_zeros(sweep: &[f64], values: &[f64]) -> Result<Vec<f64>, String> {
    let points = rising(sweep, values)?;
    let mut zeros = Vec::new();
    for pair in points.windows(2) {
        let ((v0, a), (v1, b)) = (pair[0], pair[1]);
        if a > 0.0 && b <= 0.0 {
            zeros.push(v0 + (v1 - v0) * a / (a - b));
        }
    }
    Ok(zeros)
}

/// The lowest stable zero, where a node that starts below the sweep's lowest value settles. A curve that
/// starts at or below zero has no stable crossing above its start.
pub fn first_stable_crossing(sweep: &[f64], values: &[f64]) -> Result<f64, String> {
    let points = rising(sweep, values)?;
    let (_, low) = points[0];
    if low <= 0.0 {
        return Err(format!("starts at {low:e}, not above zero, so there is no stable crossing"));
    }
    let zeros = stable_zeros(sweep, values)?;
    zeros.first().copied().ok_or_else(|| "never falls to zero, so there is no stable crossing".into())
}

/// The highest stable zero, where a node that starts above the sweep's highest value settles. A curve that
/// ends above zero would carry the node past the top of the sweep.
pub fn highest_stable_zero(sweep: &[f64], values: &[f64]) -> Result<f64, String> {
    let points = rising(sweep, values)?;
    let (top, high) = points[points.len() - 1];
    if high > 0.0 {
        return Err(format!("is {high:e} at the top of the sweep ({top} V), above zero, so the highest stable zero lies beyond it"));
    }
    let zeros = stable_zeros(sweep, values)?;
    zeros.last().copied().ok_or_else(|| "never falls through zero, so there is no stable zero".into())
}

/// The value of `ys` at `x`, interpolated linearly; `xs` must rise.
pub fn value_at(xs: &[f64], ys: &[f64], x: f64) -> Result<f64, String> {
    for k in 0..xs.len().saturating_sub(1) {
        let (x0, x1) = (xs[k], xs[k + 1]);
        if x1 <= x0 {
            return Err("the scale does not rise".into());
        }
        if x0 <= x && x <= x1 {
            return Ok(ys[k] + (ys[k + 1] - ys[k]) * (x - x0) / (x1 - x0));
        }
    }
    Err(format!("{x:e} lies outside the scale"))
}

/// How far a transient moved over the last three quarters of its run, and where it ended.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Settling {
    pub end: f64,
    pub end_time: f64,
    pub moved_mv: f64,
}

impl Settling {
    pub fn settled(&self) -> bool {
        self.moved_mv <= SETTLE_MV
    }
}

/// The end of a transient in volts and its move since a quarter of the end time. The benches lengthen a run
/// fourfold until it settles, so the mark is the end of the run before.
pub fn settling(time: &[f64], volts: &[f64]) -> Result<Settling, String> {
    if time.len() != volts.len() {
        return Err(format!("{} time points against {} values", time.len(), volts.len()));
    }
    let (Some(&end_time), Some(&end)) = (time.last(), volts.last()) else { return Err("no points".into()) };
    let quarter = value_at(time, volts, end_time / 4.0).map_err(|e| format!("at a quarter of the end time: {e}"))?;
    Ok(Settling { end, end_time, moved_mv: (end - quarter).abs() * 1e3 })
}

/// The last value of a transient in volts, once it has moved no more than 1 mV since a quarter of the end time.
pub fn settled_end(time: &[f64], volts: &[f64]) -> Result<f64, String> {
    let s = settling(time, volts)?;
    if !s.settled() {
        return Err(format!(
            "moved {:.4} mV between {:e} s and {:e} s, more than {SETTLE_MV} mV, so it has not settled",
            s.moved_mv,
            s.end_time / 4.0,
            s.end_time
        ));
    }
    Ok(s.end)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn greatest_picks_the_greater_in_either_order() {
        assert_eq!(greatest([("a", 1.0), ("b", 2.0)]), Some(("b", 2.0)));
        assert_eq!(greatest([("b", 2.0), ("a", 1.0)]), Some(("b", 2.0)));
        assert_eq!(greatest([("a", -3.0), ("b", -2.0)]), Some(("b", -2.0)));
        assert_eq!(greatest([("b", -2.0), ("a", -3.0)]), Some(("b", -2.0)));
    }

    #[test]
    fn greatest_keeps_the_first_of_equals() {
        assert_eq!(greatest([("a", 1.0), ("b", 1.0)]), Some(("a", 1.0)));
        assert_eq!(greatest(Vec::<(&str, f64)>::new()), None);
    }

    #[test]
    fn peak_names_where_it_occurs_in_either_order() {
        let sweep = [0.0, 0.4, 0.8, 1.2];
        assert_eq!(peak(&sweep, &[1.0, 5.0, 2.0, 3.0]), Some(Peak { value: 5.0, at: 0.4 }));
        assert_eq!(peak(&sweep, &[3.0, 2.0, 5.0, 1.0]), Some(Peak { value: 5.0, at: 0.8 }));
        assert_eq!(peak(&sweep, &[-4.0, -1.0, -2.0, -3.0]), Some(Peak { value: -1.0, at: 0.4 }));
    }

    #[test]
    fn crossing_is_interpolated() {
        // 3 nA at 0.5 V to -1 nA at 0.6 V: three quarters of the step
        let v = first_stable_crossing(&[0.4, 0.5, 0.6, 0.7], &[5e-9, 3e-9, -1e-9, -2e-9]).unwrap();
        assert!((v - 0.575).abs() < 1e-12, "{v}");
    }

    #[test]
    fn crossing_onto_zero_is_the_point_itself() {
        let v = first_stable_crossing(&[0.0, 0.1, 0.2], &[1.0, 0.0, -1.0]).unwrap();
        assert!((v - 0.1).abs() < 1e-15, "{v}");
    }

    #[test]
    fn first_of_two_stable_crossings_is_taken() {
        let sweep = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0];
        let v = first_stable_crossing(&sweep, &[2.0, -2.0, -1.0, 1.0, 1.0, -1.0]).unwrap();
        assert!((v - 0.1).abs() < 1e-12, "{v}");
    }

    #[test]
    fn rising_crossing_first_fails() {
        let err = first_stable_crossing(&[0.0, 0.2, 0.4, 0.6], &[-1.0, 1.0, 1.0, -1.0]).unwrap_err();
        assert!(err.contains("not above zero"), "{err}");
        assert!(first_stable_crossing(&[0.0, 0.2], &[0.0, -1.0]).is_err());
    }

    #[test]
    fn curve_that_never_crosses_fails() {
        let err = first_stable_crossing(&[0.0, 0.2, 0.4], &[3.0, 2.0, 1.0]).unwrap_err();
        assert!(err.contains("never falls"), "{err}");
        assert!(first_stable_crossing(&[0.0, 0.2, 0.4], &[-3.0, -2.0, -1.0]).is_err());
    }

    #[test]
    fn falling_sweep_gives_the_same_crossing() {
        let v = first_stable_crossing(&[0.7, 0.6, 0.5, 0.4], &[-2e-9, -1e-9, 3e-9, 5e-9]).unwrap();
        assert!((v - 0.575).abs() < 1e-12, "{v}");
    }

    #[test]
    fn highest_of_two_stable_zeros_in_either_sweep_direction() {
        // stable at 0.1 V and 0.9 V, unstable at 0.5 V
        let sweep = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0];
        let values = [2.0, -2.0, -1.0, 1.0, 1.0, -1.0];
        let v = highest_stable_zero(&sweep, &values).unwrap();
        assert!((v - 0.9).abs() < 1e-12, "{v}");
        let (down, down_values): (Vec<f64>, Vec<f64>) = sweep.iter().rev().zip(values.iter().rev()).unzip();
        let v = highest_stable_zero(&down, &down_values).unwrap();
        assert!((v - 0.9).abs() < 1e-12, "{v}");
        assert_eq!(stable_zeros(&down, &down_values).unwrap().len(), 2);

        // the higher of the two now lies first in the file order of a falling sweep, and second in a rising one
        let v = first_stable_crossing(&down, &down_values).unwrap();
        assert!((v - 0.1).abs() < 1e-12, "{v}");
    }

    #[test]
    fn highest_zero_on_the_top_point_is_the_point_itself() {
        let v = highest_stable_zero(&[0.0, 0.6, 1.2], &[1.0, 1.0, 0.0]).unwrap();
        assert!((v - 1.2).abs() < 1e-15, "{v}");
    }

    #[test]
    fn curve_still_above_zero_at_the_top_fails() {
        let err = highest_stable_zero(&[0.0, 0.6, 1.2], &[1.0, -1.0, 1e-18]).unwrap_err();
        assert!(err.contains("beyond"), "{err}");
        let err = highest_stable_zero(&[1.2, 0.6, 0.0], &[1e-18, -1.0, 1.0]).unwrap_err();
        assert!(err.contains("beyond"), "{err}");
    }

    #[test]
    fn curve_without_a_stable_zero_fails() {
        let err = highest_stable_zero(&[0.0, 0.6, 1.2], &[-1.0, -2.0, -3.0]).unwrap_err();
        assert!(err.contains("no stable zero"), "{err}");
        let err = highest_stable_zero(&[0.0, 0.6, 1.2], &[-1.0, 1.0, 1.0]).unwrap_err();
        assert!(err.contains("beyond"), "{err}");
    }

    #[test]
    fn broken_sweeps_fail() {
        assert!(highest_stable_zero(&[], &[]).unwrap_err().contains("no points"));
        assert!(highest_stable_zero(&[0.0], &[1.0]).unwrap_err().contains("no points"));
        assert!(highest_stable_zero(&[0.0, 0.1], &[1.0]).unwrap_err().contains("against"));
        assert!(highest_stable_zero(&[0.0, 0.1, 0.1], &[1.0, 0.0, -1.0]).unwrap_err().contains("not monotonic"));
        assert!(first_stable_crossing(&[0.0, 0.2, 0.1], &[1.0, 0.0, -1.0]).unwrap_err().contains("not monotonic"));
        assert!(stable_zeros(&[0.0, 0.1], &[1.0, 0.0, -1.0]).is_err());
    }

    #[test]
    fn value_at_interpolates_and_refuses_outside() {
        let xs = [0.0, 1.0, 3.0];
        let ys = [0.0, 2.0, 3.0];
        assert_eq!(value_at(&xs, &ys, 0.5).unwrap(), 1.0);
        assert_eq!(value_at(&xs, &ys, 2.0).unwrap(), 2.5);
        assert_eq!(value_at(&xs, &ys, 3.0).unwrap(), 3.0);
        assert!(value_at(&xs, &ys, 3.5).is_err());
        assert!(value_at(&[1.0, 2.0], &[0.0, 0.0], 0.5).is_err());
    }

    #[test]
    fn settling_limit_is_one_millivolt() {
        let time = [0.0, 1e-6, 4e-6];
        assert_eq!(settled_end(&time, &[0.0, 0.6, 0.600999]).unwrap(), 0.600999);
        assert_eq!(settled_end(&time, &[0.0, 0.6, 0.599001]).unwrap(), 0.599001);
        let err = settled_end(&time, &[0.0, 0.6, 0.601001]).unwrap_err();
        assert!(err.contains("not settled"), "{err}");
        assert!(settled_end(&time, &[0.0, 0.6, 0.598999]).is_err());
    }

    #[test]
    fn settling_reports_the_move_of_an_unsettled_run() {
        let time = [0.0, 1e-6, 4e-6];
        let s = settling(&time, &[0.0, 0.6, 0.603]).unwrap();
        assert!(!s.settled() && (s.moved_mv - 3.0).abs() < 1e-9 && s.end == 0.603 && s.end_time == 4e-6, "{s:?}");
        let s = settling(&time, &[0.0, 0.6, 0.600999]).unwrap();
        assert!(s.settled(), "{s:?}");
        assert!(settling(&time, &[0.0, 0.6]).unwrap_err().contains("against"));
        assert!(settling(&[], &[]).unwrap_err().contains("no points"));
    }

    #[test]
    fn settling_reads_quarter_time_between_points() {
        // a quarter of 8 us lies a seventh of the way from 0.6 V to the end, so the move is 6/7 of the step
        let time = [0.0, 1e-6, 8e-6];
        assert!(settled_end(&time, &[0.0, 0.6, 0.60118]).is_err());
        assert!(settled_end(&time, &[0.0, 0.6, 0.60116]).is_ok());
    }
}
