//! Figures for the sign-off tool from the data files that the ngspice power-down benches write.

pub mod backfeed;
pub mod collect;
pub mod float;
pub mod format;
pub mod pick;
pub mod plot;
pub mod powerdown;
pub mod table;
pub mod wellbias;

/// Refuses a kit or cell named twice, which would count one run as two, and a name with a comma,
/// which would split a row of backfeed.csv.
pub fn check_cells(kit: &str, cells: &[String]) -> Result<(), String> {
    if cells.is_empty() {
        return Err("no cell given".into());
    }
    if let Some(bad) = cells.iter().map(String::as_str).chain([kit]).find(|n| n.contains(',')) {
        return Err(format!("cell name {bad} holds a comma"));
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
