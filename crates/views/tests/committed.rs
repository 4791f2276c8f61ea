//! The committed model and Liberty files of ipso_ebufn_fs_4.

use charz::deck::LOADS_PF;
use std::path::PathBuf;
use views::{numbers, read_liberty};

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn number(pin: &views::Group, name: &str) -> f64 {
    pin.simple(name).unwrap_or_else(|| panic!("no {name}")).parse().unwrap()
}

/// Z's own capacitance for the output edge of a table.
fn own(pin: &views::Group, kind: &str) -> f64 {
    number(pin, if kind.starts_with("rise") || kind.ends_with("rise") { "rise_capacitance" } else { "fall_capacitance" })
}

/// Entry [0][2] of a table: slew 18.6 ps and 39 fF of external load, which the index holds with Z's own
/// capacitance of that edge added.
fn entry(pin: &views::Group, timing: &views::Group, kind: &str) -> f64 {
    let table = timing.groups(kind).next().unwrap_or_else(|| panic!("no {kind}"));
    let index_1 = numbers(&table.complex("index_1").unwrap()[0]).unwrap();
    let index_2 = numbers(&table.complex("index_2").unwrap()[0]).unwrap();
    let load = 0.039 + own(pin, kind);
    assert_eq!(index_1[0], 0.0186, "{kind} is not on the kit's slew index");
    assert!((index_2[2] - load).abs() < 1e-6, "{kind}: index {} pF, not 39 fF and Z's own capacitance", index_2[2]);
    numbers(&table.complex("values").unwrap()[0]).unwrap()[2]
}

/// The delays of one specify path, in ns.
fn path(model: &str, from: &str) -> Vec<f64> {
    let line = model
        .lines()
        .find(|l| l.trim_start().starts_with(&format!("({from} => Z)")))
        .unwrap_or_else(|| panic!("no path from {from}"));
    let list = &line[line.rfind("= (").unwrap() + 3..line.rfind(')').unwrap()];
    list.split(',').map(|v| v.trim().parse().unwrap()).collect()
}

#[test]
fn specify_delays_are_the_typical_tables() {
    let library = read_liberty(&repo().join("lib/ipso_rail_tt_1p20V_25C.lib")).unwrap();
    let model = std::fs::read_to_string(repo().join("verilog/ipso_ebufn_fs_4.v")).unwrap();
    let pin = library.group("cell", "ipso_ebufn_fs_4").unwrap().group("pin", "Z").unwrap();
    let timing = |related: &str, kind: &str| {
        pin.groups("timing")
            .find(|t| t.simple("related_pin") == Some(related) && t.simple("timing_type") == Some(kind))
            .unwrap_or_else(|| panic!("no {kind} arc from {related}"))
    };

    let combinational = timing("A", "combinational");
    let from_a = path(&model, "A");
    assert_eq!(from_a.len(), 2);
    for (value, kind) in from_a.iter().zip(["cell_rise", "cell_fall"]) {
        let table = entry(pin, combinational, kind);
        assert!((value - table).abs() < 0.5e-3, "A to Z {kind}: {value} ns in Verilog, {table} ns in Liberty");
    }

    // 01 10 0z z1 1z z0
    let enable = timing("TE_B", "three_state_enable");
    let disable = timing("TE_B", "three_state_disable");
    let from_te = path(&model, "TE_B");
    let expected = [
        entry(pin, enable, "cell_rise"),
        entry(pin, enable, "cell_fall"),
        entry(pin, disable, "cell_rise"),
        entry(pin, enable, "cell_rise"),
        entry(pin, disable, "cell_fall"),
        entry(pin, enable, "cell_fall"),
    ];
    assert_eq!(from_te.len(), 6);
    for (i, (value, table)) in from_te.iter().zip(expected).enumerate() {
        assert!((value - table).abs() < 0.5e-3, "TE_B to Z delay {i}: {value} ns in Verilog, {table} ns in Liberty");
    }
}

/// Every table of Z holds the kit's loads plus Z's own capacitance of its edge, which is what STA adds in a max
/// and in a min analysis; max_capacitance and min_capacitance bound what every table holds, and every
/// transition at max_capacitance stays under max_transition.
#[test]
fn load_index_and_capacitance_limits() {
    for corner in ["tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"] {
        let library = read_liberty(&repo().join(format!("lib/ipso_rail_{corner}.lib"))).unwrap();
        let limit: f64 = library.simple("default_max_transition").unwrap().parse().unwrap();
        let pin = library.group("cell", "ipso_ebufn_fs_4").unwrap().group("pin", "Z").unwrap();
        for edge in ["rise", "fall"] {
            let range = pin.complex(&format!("{edge}_capacitance_range")).unwrap();
            let value = number(pin, &format!("{edge}_capacitance"));
            assert_eq!(range.iter().map(|v| v.parse().unwrap()).collect::<Vec<f64>>(), [value, value], "{corner} {edge}");
        }
        let (max_capacitance, min_capacitance) = (number(pin, "max_capacitance"), number(pin, "min_capacitance"));
        let (mut least_last, mut greatest_first) = (f64::INFINITY, f64::NEG_INFINITY);
        let mut tables = 0;
        for timing in pin.groups("timing").chain(pin.groups("internal_power")) {
            for kind in ["rise_transition", "fall_transition", "cell_rise", "cell_fall", "rise_power", "fall_power"] {
                let Some(table) = timing.groups(kind).next() else { continue };
                let index_2 = numbers(&table.complex("index_2").unwrap()[0]).unwrap();
                let own = own(pin, kind);
                for (index, load) in index_2.iter().zip(LOADS_PF) {
                    assert!((index - load - own).abs() < 1e-6, "{corner} {kind}: index {index} pF at load {load} pF");
                }
                least_last = least_last.min(index_2[6]);
                greatest_first = greatest_first.max(index_2[0]);
                if kind.ends_with("transition") && timing.simple("timing_type") != Some("three_state_disable") {
                    for row in table.complex("values").unwrap() {
                        let at_max = *numbers(row).unwrap().last().unwrap();
                        assert!(at_max < limit, "{corner} {kind}: {at_max} ns at {} pF", index_2[6]);
                    }
                }
                tables += 1;
            }
        }
        assert_eq!(tables, 16, "{corner}");
        assert_eq!((max_capacitance, min_capacitance), (least_last, greatest_first), "{corner}");
    }
}
