//! Pin leakage with the supply down: the peak of ipin over the sweep of pd_<name>.dat.

use crate::format::{figure, significant};
use crate::pick::{greatest, peak, Peak};
use crate::table::Table;
use std::path::Path;

/// The greatest ipin of pd_<name>.dat in `dir` and the sweep voltage where it occurs.
pub fn leak_peak(dir: &Path, name: &str) -> Result<Peak, String> {
    let table = Table::read(&dir.join(format!("pd_{name}.dat")), "v-sweep", &["ipin"])?;
    peak(table.column("v-sweep")?, table.column("ipin")?).ok_or_else(|| table.fail("no points"))
}

/// Figure lines from the peaks of the cells, in argument order, and of the kit cell.
pub fn report(cells: &[(String, Peak)], kit: Peak) -> Result<String, String> {
    let ((cell, at), value) = greatest(cells.iter().map(|(c, p)| ((c, p.at), p.value))).ok_or("no cell given")?;
    let mut out = figure("pin_leak_na", value * 1e9);

    // A peak on the last point of the ramp is the worst itself and no bound, because the ramp ends at the highest voltage the bus reaches.
    out += &format!("* pin_leak: {cell} at {} V\n", significant(at, 4));
    out += &figure("kit_pin_leak_na", kit.value * 1e9);
    Ok(out)
}

/// Reads every pd_<name>.dat and returns the figure lines; any broken file voids them all.
pub fn powerdown(dir: &Path, kit: &str, cells: &[String]) -> Result<String, String> {
    crate::check_cells(kit, cells)?;
    let mut peaks = Vec::new();
    for cell in cells {
        peaks.push((cell.clone(), leak_peak(dir, cell)?));
    }
    let kit_peak = leak_peak(dir, kit)?;
    report(&peaks, kit_peak)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(name: &str, value: f64, at: f64) -> (String, Peak) {
        (name.to_string(), Peak { value, at })
    }

    #[test]
    fn greatest_cell_is_named_in_either_order() {
        let kit = Peak { value: 5e-9, at: 1.2 };
        let expected = "pin_leak_na = 2.000000e+00\n* pin_leak: b at 0.35 V\nkit_pin_leak_na = 5.000000e+00\n";
        let first = [cell("a", 1e-9, 0.7), cell("b", 2e-9, 0.35)];
        assert_eq!(report(&first, kit).unwrap(), expected);
        let second = [cell("b", 2e-9, 0.35), cell("a", 1e-9, 0.7)];
        assert_eq!(report(&second, kit).unwrap(), expected);
    }

    #[test]
    fn peak_at_the_end_of_the_ramp_is_named_as_a_peak() {
        let kit = Peak { value: 5e-9, at: 1.2 };
        let expected = "pin_leak_na = 3.000000e+00\n* pin_leak: b at 1.2 V\nkit_pin_leak_na = 5.000000e+00\n";
        for cells in [[cell("a", 1e-9, 0.7), cell("b", 3e-9, 1.2)], [cell("b", 3e-9, 1.2), cell("a", 1e-9, 0.7)]] {
            assert_eq!(report(&cells, kit).unwrap(), expected);
        }
    }
}
