//! Tables from the measures, and the Liberty file of one corner.

use crate::cell::{timing_sense, when, ArcKind, Case, Cell};
use crate::deck::{Corner, LOADS_PF, SLEWS_NS};
use std::collections::BTreeMap;
use std::fmt::Write;

/// What one case gave at one index point, in ns and pJ.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub delay: f64,
    pub slew: f64,
    pub energy: f64,
}

/// The side state with the greatest delay sets the whole entry.
pub fn slowest(points: &[Point]) -> Result<Point, String> {
    points
        .iter()
        .copied()
        .reduce(|a, b| if b.delay > a.delay { b } else { a })
        .ok_or_else(|| "no side state".to_string())
}

/// Internal energy of one case: what the supplies gave, less leakage and, where they charge it, the load's CV^2.
pub fn internal_energy(vdd: f64, charge: f64, current_start: f64, current_end: f64, seconds: f64, load_f: f64, charges_load: bool) -> f64 {
    // ngspice counts a source's current into its positive node, so a supply that delivers reads negative
    let supplied = -vdd * charge;
    let leakage = -vdd * (current_start + current_end) / 2.0 * seconds;
    let load = if charges_load { load_f * vdd * vdd } else { 0.0 };
    supplied - leakage - load
}

/// One arc's tables: rise and fall, each 7 by 7 over slew and load.
pub type Grid = [[Option<Point>; 7]; 7];

#[derive(Default)]
pub struct Results {
    /// by output, related pin, kind and output edge
    pub arcs: BTreeMap<(String, String, ArcKind, bool), Grid>,
    /// by pin: rising and falling charge over swing, pF
    pub caps: BTreeMap<String, (Vec<f64>, Vec<f64>)>,
    /// by input state: pW
    pub leakage: Vec<(BTreeMap<String, bool>, f64)>,
}

/// Six significant digits, no exponent.
pub fn number(x: f64) -> String {
    if x == 0.0 {
        return "0".into();
    }
    let decimals = (5 - x.abs().log10().floor() as i32).clamp(0, 12) as usize;
    let text = format!("{x:.decimals$}");
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", ")
}

fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

fn range(values: &[f64]) -> (f64, f64) {
    let low = values.iter().copied().fold(f64::INFINITY, f64::min);
    let high = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    (low, high)
}

/// The load index of an output edge: each load with the pin's own capacitance of that edge added, as STA adds
/// the driving pin's capacitance to its net.
pub fn load_index(own: f64) -> Vec<f64> {
    LOADS_PF.iter().map(|load| printed(load + own)).collect()
}

/// The total capacitance that every table of an output covers, as (min_capacitance, max_capacitance): the
/// greatest first index and the least last index over the edges.
pub fn capacitance_limits(own: &[f64]) -> (f64, f64) {
    let first = own.iter().map(|c| load_index(*c)[0]).fold(f64::NEG_INFINITY, f64::max);
    let last = own.iter().map(|c| load_index(*c)[LOADS_PF.len() - 1]).fold(f64::INFINITY, f64::min);
    (first, last)
}

fn table(out: &mut String, group: &str, template: &str, grid: &Grid, own: f64, pick: impl Fn(&Point) -> f64) -> Result<(), String> {
    writeln!(out, "        {group} ({template}) {{").unwrap();
    writeln!(out, "          index_1 (\"{}\");", list(&SLEWS_NS)).unwrap();
    writeln!(out, "          index_2 (\"{}\");", list(&load_index(own))).unwrap();
    writeln!(out, "          values ( \\").unwrap();
    for (i, row) in grid.iter().enumerate() {
        let values: Vec<f64> = row
            .iter()
            .enumerate()
            .map(|(j, p)| p.as_ref().map(&pick).ok_or_else(|| format!("{group}: no value at slew {} ns, load {} pF", SLEWS_NS[i], LOADS_PF[j])))
            .collect::<Result<_, _>>()?;
        let end = if i + 1 < grid.len() { ", \\" } else { " \\" };
        writeln!(out, "            \"{}\"{end}", list(&values)).unwrap();
    }
    writeln!(out, "          );\n        }}").unwrap();
    Ok(())
}

/// A value as the file gives it, so that what STA reads and what the index holds are the same number.
fn printed(x: f64) -> f64 {
    number(x).parse().unwrap()
}

/// Mean capacitance of each edge, and its range over the states of the other inputs. An output's range is the
/// mean alone, as in the kit, because STA adds the low end of a range to the net in a min analysis and the high
/// end in a max analysis, and one index cannot hold both.
fn pin_caps(out: &mut String, rising: &[f64], falling: &[f64], output: bool) {
    let all: Vec<f64> = rising.iter().chain(falling).copied().collect();
    writeln!(out, "      capacitance : {};", number(mean(&all))).unwrap();
    for (edge, values) in [("rise", rising), ("fall", falling)] {
        let (low, high) = if output { (mean(values), mean(values)) } else { range(values) };
        writeln!(out, "      {edge}_capacitance : {};", number(mean(values))).unwrap();
        writeln!(out, "      {edge}_capacitance_range ({}, {});", number(low), number(high)).unwrap();
    }
}

/// Library name prefixes of our cells, and of the kit's cells characterised the same way for comparison.
pub const OWN_LIBRARY: &str = "ipso_rail";
pub const KIT_LIBRARY: &str = "kit_sg13g2";

pub fn library_name(prefix: &str, corner: &Corner) -> String {
    format!("{prefix}_{}", corner.suffix())
}

pub fn header(name: &str, corner: &Corner, pg_pins: &[(&str, &str)], generator: &str) -> String {
    let mut o = String::new();
    writeln!(o, "/* Generated by {generator}; do not edit. */").unwrap();
    writeln!(o, "library ({name}) {{").unwrap();
    for line in [
        "delay_model : table_lookup;",
        "capacitive_load_unit (1,pf);",
        "current_unit : \"1uA\";",
        "leakage_power_unit : \"1pW\";",
        "pulling_resistance_unit : \"1kohm\";",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "default_cell_leakage_power : 0;",
        "default_fanout_load : 1;",
        "default_inout_pin_cap : 0.006;",
        "default_input_pin_cap : 0.006;",
        "default_output_pin_cap : 0;",
        "default_max_transition : 2.5074;",
        "input_threshold_pct_fall : 50;",
        "input_threshold_pct_rise : 50;",
        "output_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "slew_derate_from_library : 1;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_upper_threshold_pct_rise : 80;",
        "nom_process : 1;",
    ] {
        writeln!(o, "  {line}").unwrap();
    }
    writeln!(o, "  nom_temperature : {};", corner.temp).unwrap();
    writeln!(o, "  nom_voltage : {};", corner.vdd).unwrap();
    for (pin, _) in pg_pins {
        let v = if *pin == "VSS" { 0.0 } else { corner.vdd };
        writeln!(o, "  voltage_map ({pin}, {v});").unwrap();
    }
    writeln!(o, "  operating_conditions ({name}) {{\n    process : 1;\n    temperature : {};\n    voltage : {};\n  }}", corner.temp, corner.vdd).unwrap();
    writeln!(o, "  default_operating_conditions : {name};").unwrap();
    for (kind, template, v1) in [
        ("lu_table_template", "delay_7x7", "input_net_transition"),
        ("power_lut_template", "energy_7x7", "input_transition_time"),
    ] {
        writeln!(o, "  {kind} ({template}) {{\n    variable_1 : {v1};\n    variable_2 : total_output_net_capacitance;").unwrap();
        writeln!(o, "    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}", list(&SLEWS_NS), list(&LOADS_PF)).unwrap();
    }
    o
}

/// One cell's group. Every arc of `cases` must have a full grid in `results`.
pub fn cell_group(cell: &Cell, area: f64, cases: &[Case], results: &Results) -> Result<String, String> {
    let mut o = String::new();
    writeln!(o, "  cell ({}) {{", cell.name).unwrap();
    writeln!(o, "    area : {};", number(area)).unwrap();
    if results.leakage.is_empty() {
        return Err(format!("{}: no leakage", cell.name));
    }
    let leak: Vec<f64> = results.leakage.iter().map(|(_, p)| *p).collect();
    writeln!(o, "    cell_leakage_power : {};", number(mean(&leak))).unwrap();
    for (state, power) in &results.leakage {
        if cell.inputs.is_empty() {
            writeln!(o, "    leakage_power () {{\n      value : {};\n    }}", number(*power)).unwrap();
        } else {
            writeln!(o, "    leakage_power () {{\n      value : {};\n      when : \"{}\";\n    }}", number(*power), when(state, &cell.inputs)).unwrap();
        }
    }
    for (pin, kind) in cell.pg_pins {
        writeln!(o, "    pg_pin ({pin}) {{\n      pg_type : {kind};\n      voltage_name : {pin};\n    }}").unwrap();
    }

    for output in &cell.outputs {
        writeln!(o, "    pin ({}) {{", output.pin).unwrap();
        writeln!(o, "      direction : output;").unwrap();
        writeln!(o, "      function : \"{}\";", output.function_text).unwrap();
        if let Some(t) = &output.three_state_text {
            writeln!(o, "      three_state : \"{t}\";").unwrap();
        }
        writeln!(o, "      related_power_pin : VDD;\n      related_ground_pin : VSS;").unwrap();
        // own capacitance of each edge, which every load index of the pin holds
        let caps = results.caps.get(&output.pin);
        if caps.is_none() && output.three_state.is_some() {
            return Err(format!("{}: no capacitance with the driver off", output.pin));
        }
        let own = caps.map_or((0.0, 0.0), |(r, f)| (printed(mean(r)), printed(mean(f))));
        let (min_capacitance, max_capacitance) = capacitance_limits(&[own.0, own.1]);
        writeln!(o, "      max_capacitance : {};\n      min_capacitance : {};", number(max_capacitance), number(min_capacitance)).unwrap();
        if let Some((r, f)) = caps {
            pin_caps(&mut o, r, f, true);
        }

        // arcs in a fixed order: related pin, then kind
        let mut keys: Vec<(String, ArcKind)> = cases.iter().filter(|c| c.output == output.pin).map(|c| (c.input.clone(), c.kind)).collect();
        keys.sort();
        keys.dedup();
        for (related, kind) in &keys {
            let arc_cases: Vec<&Case> = cases.iter().filter(|c| c.output == output.pin && &c.input == related && c.kind == *kind).collect();
            writeln!(o, "      timing () {{\n        related_pin : \"{related}\";").unwrap();
            writeln!(o, "        timing_sense : {};\n        timing_type : {};", timing_sense(&arc_cases), kind.timing_type()).unwrap();
            for rises in [true, false] {
                if !arc_cases.iter().any(|c| c.output_rises == rises) {
                    continue;
                }
                let grid = results
                    .arcs
                    .get(&(output.pin.clone(), related.clone(), *kind, rises))
                    .ok_or_else(|| format!("{} from {related}: no tables", output.pin))?;
                let (delay, transition) = if rises { ("cell_rise", "rise_transition") } else { ("cell_fall", "fall_transition") };
                let load = if rises { own.0 } else { own.1 };
                table(&mut o, delay, "delay_7x7", grid, load, |p| p.delay)?;
                table(&mut o, transition, "delay_7x7", grid, load, |p| p.slew)?;
            }
            writeln!(o, "      }}").unwrap();
        }
        for (related, kind) in &keys {
            if *kind == ArcKind::Disable {
                continue;
            }
            writeln!(o, "      internal_power () {{\n        related_pin : \"{related}\";").unwrap();
            for (rises, group, load) in [(true, "rise_power", own.0), (false, "fall_power", own.1)] {
                if let Some(grid) = results.arcs.get(&(output.pin.clone(), related.clone(), *kind, rises)) {
                    table(&mut o, group, "energy_7x7", grid, load, |p| p.energy)?;
                }
            }
            writeln!(o, "      }}").unwrap();
        }
        writeln!(o, "    }}").unwrap();
    }

    for input in &cell.inputs {
        let (r, f) = results.caps.get(input).ok_or_else(|| format!("{input}: no capacitance"))?;
        writeln!(o, "    pin ({input}) {{\n      direction : input;").unwrap();
        writeln!(o, "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n      max_transition : {};", number(SLEWS_NS[6])).unwrap();
        pin_caps(&mut o, r, f, false);
        writeln!(o, "    }}").unwrap();
    }
    writeln!(o, "  }}").unwrap();
    Ok(o)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(delay: f64, slew: f64) -> Point {
        Point { delay, slew, energy: delay * 10.0 }
    }

    #[test]
    fn slowest_side_state_in_either_order() {
        let fast = point(0.10, 0.30);
        let slow = point(0.12, 0.20);
        assert_eq!(slowest(&[fast, slow]).unwrap(), slow);
        assert_eq!(slowest(&[slow, fast]).unwrap(), slow);
        assert!(slowest(&[]).is_err());
    }

    #[test]
    fn energy_takes_out_leakage_and_load() {
        // 40 fC from VDD at 1.2 V is 48 fJ; 10 nA over 1 ns is 12 aJ; 10 fF charged is 14.4 fJ
        let rising = internal_energy(1.2, -40e-15, -10e-9, -10e-9, 1e-9, 10e-15, true);
        assert!((rising - (48e-15 - 12e-18 - 14.4e-15)).abs() < 1e-20, "{rising}");
        let falling = internal_energy(1.2, -40e-15, -10e-9, -10e-9, 1e-9, 10e-15, false);
        assert!((falling - (48e-15 - 12e-18)).abs() < 1e-20, "{falling}");
    }

    #[test]
    fn load_index_holds_the_own_capacitance() {
        assert_eq!(load_index(0.0085), [0.0095, 0.0319, 0.0475, 0.0733, 0.1165, 0.1885, 0.3085]);
        assert_eq!(load_index(0.0), LOADS_PF);
    }

    #[test]
    fn capacitance_limits_hold_in_every_table_in_either_order() {
        for own in [[0.0085, 0.0072], [0.0072, 0.0085]] {
            assert_eq!(capacitance_limits(&own), (0.0095, 0.3072), "{own:?}");
        }
    }

    #[test]
    fn output_range_is_the_mean_and_input_range_the_states() {
        let mut output = String::new();
        pin_caps(&mut output, &[0.006, 0.010], &[0.007], true);
        assert!(output.contains("rise_capacitance : 0.008;\n      rise_capacitance_range (0.008, 0.008);"), "{output}");
        let mut input = String::new();
        pin_caps(&mut input, &[0.006, 0.010], &[0.007], false);
        assert!(input.contains("rise_capacitance_range (0.006, 0.01);"), "{input}");
    }

    #[test]
    fn numbers_keep_six_digits() {
        assert_eq!(number(0.0178033), "0.0178033");
        assert_eq!(number(376.4294), "376.429");
        assert_eq!(number(2.5074), "2.5074");
        assert_eq!(number(-0.00123456789), "-0.00123457");
    }

    #[test]
    fn corner_suffix() {
        let c = Corner { name: "ff".into(), process: "ff".into(), vdd: 1.32, temp: -40.0 };
        assert_eq!(c.suffix(), "ff_1p32V_m40C");
        let c = Corner { name: "tt".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 };
        assert_eq!(c.suffix(), "tt_1p20V_25C");
    }
}
