//! Figures from the logs of the static and the arcs runs.

use crate::cell::{ArcKind, Case, Cell};
use crate::deck::{self, Corner};
use crate::liberty::{self, Point, Results};
use crate::measure::read_log;

/// Pin capacitance (pF) and leakage (pW) from the static run.
pub fn static_results(cell: &Cell, corner: &Corner, log: &str, results: &mut Results) -> Result<(), String> {
    let caps = deck::cap_cases(cell)?;
    let states = cell.states();
    let mut wanted: Vec<String> = (0..caps.len()).map(deck::cap_measure).collect();
    for k in 0..states.len() {
        wanted.extend(deck::leak_measures(cell, k).into_iter().map(|(n, _)| n));
    }
    let values = read_log(log, &wanted)?;
    for (k, c) in caps.iter().enumerate() {
        let farads = values[&deck::cap_measure(k)].abs() / corner.vdd;
        let entry = results.caps.entry(c.pin.clone()).or_default();
        if c.rises { entry.0.push(farads * 1e12) } else { entry.1.push(farads * 1e12) }
    }
    for (k, state) in states.iter().enumerate() {
        let mut watts = 0.0;
        for (name, source) in deck::leak_measures(cell, k) {
            // power that each source delivers; an input at 0 V delivers none
            let volts = match source.as_str() {
                "vvdd" | "vvbias" => corner.vdd,
                _ => {
                    let pin = cell.inputs.iter().find(|p| format!("v{}", p.to_ascii_lowercase()) == source).unwrap();
                    if state[pin] { corner.vdd } else { 0.0 }
                }
            };
            watts += -volts * values[&name];
        }
        results.leakage.push((state.clone(), watts * 1e12));
    }
    Ok(())
}

/// Delay and slew (ns) and internal energy (pJ) of every case at one index point.
pub fn arcs_points(cases: &[Case], corner: &Corner, slew: f64, load: f64, log: &str) -> Result<Vec<Point>, String> {
    let wanted: Vec<String> = (0..cases.len()).flat_map(deck::case_measures).collect();
    let values = read_log(log, &wanted)?;
    Ok(cases
        .iter()
        .enumerate()
        .map(|(k, c)| {
            let n = deck::case_measures(k);
            let seconds = (deck::case_end_ns(slew, load) - deck::EDGE_NS) * 1e-9;
            let charge = values[&n[2]] + values[&n[3]];
            let start = values[&n[4]] + values[&n[5]];
            let end = values[&n[6]] + values[&n[7]];
            let charges_load = c.output_rises && c.kind != ArcKind::Disable;
            let energy = liberty::internal_energy(corner.vdd, charge, start, end, seconds, load * 1e-12, charges_load);
            Point { delay: values[&n[0]] * 1e9, slew: values[&n[1]] * 1e9, energy: energy * 1e12 }
        })
        .collect())
}

