//! Figures for the sign-off tool from the data files that the ngspice power-down benches write.

pub mod backfeed;
pub mod collect;
pub mod float;
pub mod format;
pub mod pick;
pub mod plot;
pub mod powerdown;
pub mod table;

/// Refuses a kit or cell named twice, which would count one run as two.
pub fn distinct(kit: &str, cells: &[String]) -> Result<(), String> {
    if cells.is_empty() {
        return Err("no cell given".into());
    }
    for (k, cell) in cells.iter().enumerate() {
        if cells[..k].contains(cell) {
            return Err(format!("cell {cell} given twice"));
        }
        if cell == kit {
            return Err(format!("{cell} is given as the kit and as a cell"));
        }
    }
    Ok(())
}
