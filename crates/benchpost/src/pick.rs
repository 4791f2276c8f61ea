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

/// The sweep value where `values` first falls from above zero to zero or below, interpolated linearly.
/// A curve that starts at or below zero has no stable crossing.
pub fn first_stable_crossing(sweep: &[f64], values: &[f64]) -> Result<f64, String> {
    match values.first() {
        None => return Err("no points".into()),
        Some(&v) if v <= 0.0 => return Err(format!("starts at {v:e}, not above zero, so there is no stable crossing")),
        Some(_) => {}
    }
    for k in 0..values.len() - 1 {
        let (a, b) = (values[k], values[k + 1]);
        if a > 0.0 && b <= 0.0 {
            return Ok(sweep[k] + (sweep[k + 1] - sweep[k]) * a / (a - b));
        }
    }
    Err("never falls to zero, so there is no stable crossing".into())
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

/// The last value of a transient in volts, once it has moved no more than 1 mV since a quarter of
/// the end time. The benches lengthen a run fourfold until then, so the mark is the end of the run before.
pub fn settled_end(time: &[f64], volts: &[f64]) -> Result<f64, String> {
    let (Some(&end_time), Some(&end)) = (time.last(), volts.last()) else { return Err("no points".into()) };
    let quarter = value_at(time, volts, end_time / 4.0).map_err(|e| format!("at a quarter of the end time: {e}"))?;
    let moved_mv = (end - quarter).abs() * 1e3;
    if moved_mv > SETTLE_MV {
        return Err(format!(
            "moved {moved_mv:.4} mV between {:e} s and {end_time:e} s, more than {SETTLE_MV} mV, so it has not settled",
            end_time / 4.0
        ));
    }
    Ok(end)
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
    fn settling_reads_quarter_time_between_points() {
        // a quarter of 8 us lies a seventh of the way from 0.6 V to the end, so the move is 6/7 of the step
        let time = [0.0, 1e-6, 8e-6];
        assert!(settled_end(&time, &[0.0, 0.6, 0.60118]).is_err());
        assert!(settled_end(&time, &[0.0, 0.6, 0.60116]).is_ok());
    }
}
