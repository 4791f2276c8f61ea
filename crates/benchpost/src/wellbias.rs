//! VBIAS against a live VDD, at four operating points and through a power-up, and the bias cell's own current.

use crate::format::{figure, significant};
use crate::pick::{greatest, value_at};
use crate::table::{read_point, Table};
use std::path::Path;

/// Greatest distance of VBIAS from a live VDD, in volts.
pub const LIVE_V: f64 = 0.01;

/// Time from the end of the power-up ramp to the start of the judged window, in seconds.
pub const GRACE_S: f64 = 1e-6;

/// The operating points of wb_live.dat, in the order they are printed.
pub const CASES: [(&str, &str); 4] = [
    ("en_low", "enabled, bus low"),
    ("en_high", "enabled, bus high"),
    ("dis_low", "disabled, bus low"),
    ("dis_high", "disabled, bus high"),
];

/// How the power-up ended, as read from VDD less VBIAS.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PowerUp {
    /// Greatest |VDD - VBIAS| from GRACE_S after the ramp's end to the end of the run, in volts.
    pub worst: f64,
    pub settle: Settle,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Settle {
    /// VBIAS never stood more than LIVE_V from VDD.
    Throughout,
    /// Seconds from the ramp's end to the last time VBIAS came back within LIVE_V; negative is before the end.
    After(f64),
    /// Still more than LIVE_V away at the end of the run, this long after the ramp's end.
    NotBy(f64),
}

/// The power-up figures from the time, the ramped VDD and VDD less VBIAS.
///
/// The ramp ends where VDD first comes within 1 uV of its last value, so the deck's ramp time is read, not assumed.
pub fn power_up(time: &[f64], vdd: &[f64], gap: &[f64]) -> Result<PowerUp, String> {
    if vdd.len() != time.len() || gap.len() != time.len() {
        return Err(format!("{} times, {} VDD values and {} gaps", time.len(), vdd.len(), gap.len()));
    }
    let (Some(&end), Some(&top)) = (time.last(), vdd.last()) else { return Err("no points".into()) };
    if top <= 0.0 {
        return Err(format!("VDD ends at {top} V, so there was no power-up"));
    }
    let ramp_end = time[vdd.iter().position(|v| (v - top).abs() <= 1e-6).unwrap()];
    let from = ramp_end + GRACE_S;
    if from >= end {
        return Err(format!("the run ends at {end:e} s, less than {GRACE_S:e} s after the ramp ends at {ramp_end:e} s"));
    }

    // judged window, from its interpolated start
    let mut worst = value_at(time, gap, from)?.abs();
    for (t, g) in time.iter().zip(gap) {
        if *t >= from {
            worst = worst.max(g.abs());
        }
    }

    let settle = match gap.iter().rposition(|g| g.abs() > LIVE_V) {
        None => Settle::Throughout,
        Some(k) if k + 1 == gap.len() => Settle::NotBy(end - ramp_end),
        Some(k) => {
            let (a, b) = (gap[k].abs(), gap[k + 1].abs());
            let t = time[k] + (time[k + 1] - time[k]) * (a - LIVE_V) / (a - b);
            Settle::After(t - ramp_end)
        }
    };
    Ok(PowerUp { worst, settle })
}

/// Figure lines from the four gaps (VDD less VBIAS, volts), the four currents out of the bias cell's VSS (amperes),
/// in the order of CASES, and the power-up.
pub fn report(gaps: &[f64], currents: &[f64], up: PowerUp) -> Result<String, String> {
    if gaps.len() != CASES.len() || currents.len() != CASES.len() {
        return Err(format!("{} gaps and {} currents where there are {} cases", gaps.len(), currents.len(), CASES.len()));
    }
    let mut out = String::new();
    for ((name, _), gap) in CASES.iter().zip(gaps) {
        out += &figure(&format!("bias_{name}_mv"), gap * 1e3);
    }
    out += &figure("bias_powerup_mv", up.worst * 1e3);
    out += &match up.settle {
        Settle::Throughout => format!("* bias_powerup: VBIAS within {} mV of VDD throughout\n", LIVE_V * 1e3),
        Settle::After(t) => format!(
            "* bias_powerup: VBIAS last more than {} mV from VDD {} us {} the ramp's end\n",
            LIVE_V * 1e3,
            significant(t.abs() * 1e6, 3),
            if t < 0.0 { "before" } else { "after" }
        ),
        Settle::NotBy(t) => format!(
            "* bias_powerup: VBIAS still more than {} mV from VDD at the end of the run, {} us after the ramp's end\n",
            LIVE_V * 1e3,
            significant(t * 1e6, 3)
        ),
    };

    let parts = CASES.iter().map(|(_, words)| *words).zip(gaps.iter().map(|g| g.abs())).chain([("power-up", up.worst)]);
    let (case, worst) = greatest(parts).unwrap();
    out += &figure("bias_live_mv", worst * 1e3);
    out += &format!("* bias_live: {case}\n");

    let (case, current) = greatest(CASES.iter().map(|(_, words)| *words).zip(currents.iter().copied())).unwrap();
    out += &figure("bias_quiescent_na", current * 1e9);
    out += &format!("* bias_quiescent: {case}\n");
    Ok(out)
}

/// Reads wb_live.dat and wb_powerup.dat and returns the figure lines; any broken file voids them all.
pub fn wellbias(dir: &Path) -> Result<String, String> {
    let names: Vec<String> = ["gap", "iq"].iter().flat_map(|kind| CASES.iter().map(move |(case, _)| format!("{kind}_{case}"))).collect();
    let wanted: Vec<&str> = names.iter().map(String::as_str).collect();
    let point = read_point(&dir.join("wb_live.dat"), &wanted)?;
    let (gaps, currents) = point.split_at(CASES.len());

    let table = Table::read(&dir.join("wb_powerup.dat"), "time", &["ramp", "gap"])?;
    let up = power_up(table.column("time")?, table.column("ramp")?, table.column("gap")?).map_err(|e| table.fail(&e))?;
    report(gaps, currents, up)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TIME: [f64; 7] = [0.0, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 4e-6];
    const RAMP: [f64; 7] = [0.0, 0.6, 1.2, 1.2, 1.2, 1.2, 1.2];

    fn up(worst: f64) -> PowerUp {
        PowerUp { worst, settle: Settle::After(-0.2e-6) }
    }

    fn line<'a>(text: &'a str, name: &str) -> &'a str {
        text.lines().find(|l| l.starts_with(name)).unwrap_or_else(|| panic!("no {name} in\n{text}"))
    }

    #[test]
    fn window_starts_a_microsecond_after_the_ramp() {
        // 30 mV at 1.5 us is before the window; at 2 us it is the window's first point
        let gap = [0.0, 0.2, 0.05, 0.03, 0.004, 0.001, 0.002];
        let result = power_up(&TIME, &RAMP, &gap).unwrap();
        assert!((result.worst - 0.004).abs() < 1e-15, "{result:?}");
        let gap = [0.0, 0.2, 0.05, 0.03, 0.011, 0.001, 0.002];
        assert!((power_up(&TIME, &RAMP, &gap).unwrap().worst - 0.011).abs() < 1e-15);
    }

    #[test]
    fn window_takes_the_greater_distance_in_either_order_and_either_sign() {
        let worst = |gap: [f64; 7]| power_up(&TIME, &RAMP, &gap).unwrap().worst;
        assert_eq!(worst([0.0, 0.2, 0.05, 0.0, 0.001, 0.003, 0.002]), 0.003);
        assert_eq!(worst([0.0, 0.2, 0.05, 0.0, 0.001, 0.002, 0.003]), 0.003);
        assert_eq!(worst([0.0, 0.2, 0.05, 0.0, 0.001, -0.003, 0.002]), 0.003);
        assert_eq!(worst([0.0, 0.2, 0.05, 0.0, 0.001, 0.002, -0.003]), 0.003);
    }

    #[test]
    fn settling_is_timed_from_the_ramps_end() {
        // 30 mV at 1.5 us to 4 mV at 2 us crosses 10 mV at 1.5 us + 0.5 us * 20/26
        let gap = [0.0, 0.2, 0.05, 0.03, 0.004, 0.001, 0.002];
        let Settle::After(t) = power_up(&TIME, &RAMP, &gap).unwrap().settle else { panic!() };
        assert!((t - (0.5e-6 + 0.5e-6 * 20.0 / 26.0)).abs() < 1e-15, "{t}");

        let gap = [0.0, 0.05, 0.0, 0.0, 0.0, 0.0, 0.0];
        let Settle::After(t) = power_up(&TIME, &RAMP, &gap).unwrap().settle else { panic!() };
        assert!((t + 0.1e-6).abs() < 1e-15, "{t}");
    }

    #[test]
    fn settling_limit_is_ten_millivolts() {
        let settle = |last: f64| power_up(&TIME, &RAMP, &[0.0, 0.0, 0.0, 0.0, 0.0, 0.0, last]).unwrap().settle;
        assert_eq!(settle(0.01), Settle::Throughout);
        assert_eq!(settle(-0.01), Settle::Throughout);
        for last in [0.0101, -0.0101] {
            let Settle::NotBy(t) = settle(last) else { panic!("{last}") };
            assert!((t - 3e-6).abs() < 1e-15, "{t}");
        }
    }

    #[test]
    fn broken_power_ups_fail() {
        let gap = [0.0; 7];
        assert!(power_up(&[], &[], &[]).is_err());
        assert!(power_up(&TIME, &[0.0; 7], &gap).is_err());
        let late = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2];
        let err = power_up(&TIME, &late, &gap).unwrap_err();
        assert!(err.contains("less than"), "{err}");
        let slow = [0.0, 0.2, 0.4, 0.6, 0.8, 1.2, 1.2];
        assert!(power_up(&TIME, &slow, &gap).is_err());
        assert!(power_up(&TIME, &RAMP, &gap[..6]).is_err());
    }

    #[test]
    fn live_figure_is_the_greatest_part_in_either_order() {
        let currents = [1e-10; 4];
        let text = report(&[0.001, -0.004, 0.002, 0.003], &currents, up(0.0035)).unwrap();
        assert_eq!(line(&text, "bias_live_mv"), "bias_live_mv = 4.000000e+00");
        assert!(text.contains("* bias_live: enabled, bus high\n"), "{text}");
        assert_eq!(line(&text, "bias_en_high_mv"), "bias_en_high_mv = -4.000000e+00");

        let text = report(&[0.003, 0.002, -0.004, 0.001], &currents, up(0.0035)).unwrap();
        assert!(text.contains("bias_live_mv = 4.000000e+00\n* bias_live: disabled, bus low\n"), "{text}");

        let text = report(&[0.001, 0.002, 0.003, 0.004], &currents, up(0.0101)).unwrap();
        assert!(text.contains("bias_live_mv = 1.010000e+01\n* bias_live: power-up\n"), "{text}");
    }

    #[test]
    fn quiescent_figure_is_the_greatest_current_in_either_order() {
        let gaps = [0.0; 4];
        let text = report(&gaps, &[1e-9, 3e-9, 2e-9, 2.5e-9], up(0.0)).unwrap();
        assert!(text.contains("bias_quiescent_na = 3.000000e+00\n* bias_quiescent: enabled, bus high\n"), "{text}");
        let text = report(&gaps, &[2.5e-9, 2e-9, 3e-9, 1e-9], up(0.0)).unwrap();
        assert!(text.contains("bias_quiescent_na = 3.000000e+00\n* bias_quiescent: disabled, bus low\n"), "{text}");
        assert!(report(&gaps, &[1e-9; 3], up(0.0)).is_err());
        assert!(report(&[0.0; 5], &[1e-9; 4], up(0.0)).is_err());
    }

    #[test]
    fn settling_lines_say_before_after_and_not_by() {
        let text = report(&[0.0; 4], &[0.0; 4], PowerUp { worst: 0.0, settle: Settle::After(-0.25e-6) }).unwrap();
        assert!(text.contains("last more than 10 mV from VDD 0.25 us before the ramp's end"), "{text}");
        let text = report(&[0.0; 4], &[0.0; 4], PowerUp { worst: 0.0, settle: Settle::After(0.4e-6) }).unwrap();
        assert!(text.contains("0.4 us after the ramp's end"), "{text}");
        let text = report(&[0.0; 4], &[0.0; 4], PowerUp { worst: 0.2, settle: Settle::NotBy(19e-6) }).unwrap();
        assert!(text.contains("still more than 10 mV from VDD at the end of the run, 19 us after"), "{text}");
    }
}
