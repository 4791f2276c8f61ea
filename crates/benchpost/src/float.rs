//! The floating rail: where the cells hold it, and how far its level depends on where it started.

use crate::format::figure;
use crate::pick::{first_stable_crossing, settled_end};
use crate::table::Table;
use std::path::Path;

/// Greatest difference between the hold point of the sweep and the end of the transient, in mV.
pub const AGREE_MV: f64 = 10.0;

/// Refuses a sweep and a transient that disagree on the hold point by more than 10 mV.
pub fn agree(sweep_mv: f64, tran_mv: f64) -> Result<(), String> {
    let apart = (sweep_mv - tran_mv).abs();
    if apart > AGREE_MV {
        return Err(format!(
            "the sweep holds the rail at {sweep_mv:.3} mV and the transient ends at {tran_mv:.3} mV, {apart:.3} mV apart, more than {AGREE_MV} mV, so the hold is undecided"
        ));
    }
    Ok(())
}

/// The settled end of vrail in a transient file, in volts.
pub fn settled_rail(path: &Path) -> Result<f64, String> {
    let table = Table::read(path, "time", &["vrail"])?;
    settled_end(table.column("time")?, table.column("vrail")?).map_err(|e| table.fail(&format!("vrail {e}")))
}

/// Reads hold_sweep.dat and hold_tran.dat and returns the figure lines.
pub fn floathold(dir: &Path) -> Result<String, String> {
    let sweep = Table::read(&dir.join("hold_sweep.dat"), "v-sweep", &["inflow"])?;
    let crossing = first_stable_crossing(sweep.column("v-sweep")?, sweep.column("inflow")?).map_err(|e| sweep.fail(&format!("inflow {e}")))?;
    let tran_path = dir.join("hold_tran.dat");
    let end = settled_rail(&tran_path)?;

    let (sweep_mv, tran_mv) = (crossing * 1e3, end * 1e3);
    agree(sweep_mv, tran_mv).map_err(|e| format!("{} and {}: {e}", sweep.path.display(), tran_path.display()))?;
    Ok(figure("float_hold_mv", sweep_mv) + &figure("float_hold_tran_mv", tran_mv))
}

/// Reads removal_high.dat and removal_low.dat and returns the figure lines.
pub fn floatremoval(dir: &Path) -> Result<String, String> {
    let high_mv = settled_rail(&dir.join("removal_high.dat"))? * 1e3;
    let low_mv = settled_rail(&dir.join("removal_low.dat"))? * 1e3;
    Ok(figure("rail_high_mv", high_mv) + &figure("rail_low_mv", low_mv) + &figure("removal_mv", (high_mv - low_mv).abs()))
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
}
