//! The floating rail: where the cells hold it, and how far its level depends on where it started.

use crate::format::{figure, significant};
use crate::pick::{first_stable_crossing, highest_stable_zero, settled_end, settling, Settling};
use crate::table::Table;
use std::path::Path;

/// Greatest difference between the hold point of the sweep and the end of the transient, in mV.
pub const AGREE_MV: f64 = 10.0;

/// Refuses a sweep and a transient that disagree on the rail's operating point by more than 10 mV.
pub fn agree(sweep_mv: f64, tran_mv: f64) -> Result<(), String> {
    let apart = (sweep_mv - tran_mv).abs();
    if apart > AGREE_MV {
        return Err(format!(
            "the sweep holds the rail at {sweep_mv:.3} mV and the transient ends at {tran_mv:.3} mV, {apart:.3} mV apart, more than {AGREE_MV} mV, so the operating point is undecided"
        ));
    }
    Ok(())
}

/// The settled end of vrail in a transient file, in volts.
pub fn settled_rail(path: &Path) -> Result<f64, String> {
    let table = Table::read(path, "time", &["vrail"])?;
    settled_end(table.column("time")?, table.column("vrail")?).map_err(|e| table.fail(&format!("vrail {e}")))
}

/// The end of vrail in a transient file and whether it has settled.
pub fn rail_settling(path: &Path) -> Result<Settling, String> {
    let table = Table::read(path, "time", &["vrail"])?;
    settling(table.column("time")?, table.column("vrail")?).map_err(|e| table.fail(&format!("vrail {e}")))
}

/// A zero of the net current into the rail in a sweep file, in volts, found by `pick`.
pub fn sweep_zero(path: &Path, pick: fn(&[f64], &[f64]) -> Result<f64, String>) -> Result<f64, String> {
    let sweep = Table::read(path, "v-sweep", &["inflow"])?;
    pick(sweep.column("v-sweep")?, sweep.column("inflow")?).map_err(|e| sweep.fail(&format!("inflow {e}")))
}

/// Reads hold_sweep.dat and hold_tran.dat and returns the figure lines.
pub fn floathold(dir: &Path) -> Result<String, String> {
    let sweep_path = dir.join("hold_sweep.dat");
    let crossing = sweep_zero(&sweep_path, first_stable_crossing)?;
    let tran_path = dir.join("hold_tran.dat");
    let end = settled_rail(&tran_path)?;

    let (sweep_mv, tran_mv) = (crossing * 1e3, end * 1e3);
    agree(sweep_mv, tran_mv).map_err(|e| format!("{} and {}: {e}", sweep_path.display(), tran_path.display()))?;
    Ok(figure("float_hold_mv", sweep_mv) + &figure("float_hold_tran_mv", tran_mv))
}

/// The figure lines of one removal rail: the transient's end, whether it settled, and a comment line.
/// A transient that settled away from the sweep's zero voids the run.
fn confirmation(side: &str, zero_mv: f64, tran: &Settling) -> Result<String, String> {
    let end_mv = tran.end * 1e3;
    let mut out = figure(&format!("tran_{side}_mv"), end_mv) + &figure(&format!("tran_{side}_settled"), if tran.settled() { 1.0 } else { 0.0 });
    if tran.settled() {
        agree(zero_mv, end_mv)?;
        out += &format!("* rail_{side}: the transient settled at {} mV, {} mV from the zero of the sweep\n", significant(end_mv, 4), significant(end_mv - zero_mv, 2));
    } else {
        out += &format!(
            "* rail_{side}: the transient has not settled, so it confirms nothing. It read {} mV at {} s and moved {} mV over the last three quarters of the run\n",
            significant(end_mv, 4),
            significant(tran.end_time, 3),
            significant(tran.moved_mv, 4)
        );
    }
    Ok(out)
}

/// Reads the sweeps and transients of both rails and returns the figure lines.
pub fn floatremoval(dir: &Path) -> Result<String, String> {
    let mut zeros = Vec::new();
    let mut lines = String::new();
    for side in ["high", "low"] {
        let zero_mv = sweep_zero(&dir.join(format!("removal_sweep_{side}.dat")), highest_stable_zero)? * 1e3;
        let tran_path = dir.join(format!("removal_{side}.dat"));
        let tran = rail_settling(&tran_path)?;
        lines += &confirmation(side, zero_mv, &tran).map_err(|e| format!("{}: {e}", tran_path.display()))?;
        zeros.push(zero_mv);
    }
    let (high_mv, low_mv) = (zeros[0], zeros[1]);
    Ok(figure("rail_high_mv", high_mv) + &figure("rail_low_mv", low_mv) + &figure("removal_mv", (high_mv - low_mv).abs()) + &lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn agreement_limit_is_ten_millivolts() {
        assert!(agree(600.0, 609.99).is_ok());
        assert!(agree(609.99, 600.0).is_ok());
        assert!(agree(600.0, 590.01).is_ok());
        let err = agree(600.0, 610.01).unwrap_err();
        assert!(err.contains("undecided"), "{err}");
        assert!(agree(610.01, 600.0).is_err());
        assert!(agree(600.0, 589.99).is_err());
    }

    fn run(end: f64, moved_mv: f64) -> Settling {
        Settling { end, end_time: 0.1, moved_mv }
    }

    #[test]
    fn settled_transient_confirms_within_ten_millivolts() {
        let text = confirmation("high", 600.0, &run(0.60999, 0.5)).unwrap();
        assert_eq!(text, "tran_high_mv = 6.099900e+02\ntran_high_settled = 1.000000e+00\n* rail_high: the transient settled at 610 mV, 10 mV from the zero of the sweep\n");
        let err = confirmation("high", 600.0, &run(0.61001, 0.5)).unwrap_err();
        assert!(err.contains("undecided"), "{err}");
        assert!(confirmation("low", 600.0, &run(0.58999, 1.0)).is_err());
    }

    #[test]
    fn unsettled_transient_is_printed_as_such() {
        // 435 mV apart, but still moving 1.001 mV, so it confirms nothing and voids nothing
        let text = confirmation("high", 435.0, &run(0.0, 1.001)).unwrap();
        assert!(text.starts_with("tran_high_mv = 0.000000e+00\ntran_high_settled = 0.000000e+00\n* rail_high: the transient has not settled"), "{text}");
        assert!(text.contains("It read 0 mV at 0.1 s and moved 1.001 mV"), "{text}");
    }
}
