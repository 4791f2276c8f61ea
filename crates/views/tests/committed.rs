//! The committed model of ipso_ebufn_fs_4 against the committed typical Liberty file.

use std::path::PathBuf;
use views::{numbers, read_liberty};

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// Entry [0][2] of a table: slew 18.6 ps, load 39 fF on the kit's index.
fn entry(timing: &views::Group, kind: &str) -> f64 {
    let table = timing.groups(kind).next().unwrap_or_else(|| panic!("no {kind}"));
    let index_1 = numbers(&table.complex("index_1").unwrap()[0]).unwrap();
    let index_2 = numbers(&table.complex("index_2").unwrap()[0]).unwrap();
    assert_eq!((index_1[0], index_2[2]), (0.0186, 0.039), "{kind} is not on the kit's index");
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
        let table = entry(combinational, kind);
        assert!((value - table).abs() < 0.5e-3, "A to Z {kind}: {value} ns in Verilog, {table} ns in Liberty");
    }

    // 01 10 0z z1 1z z0
    let enable = timing("TE_B", "three_state_enable");
    let disable = timing("TE_B", "three_state_disable");
    let from_te = path(&model, "TE_B");
    let expected = [
        entry(enable, "cell_rise"),
        entry(enable, "cell_fall"),
        entry(disable, "cell_rise"),
        entry(enable, "cell_rise"),
        entry(disable, "cell_fall"),
        entry(enable, "cell_fall"),
    ];
    assert_eq!(from_te.len(), 6);
    for (i, (value, table)) in from_te.iter().zip(expected).enumerate() {
        assert!((value - table).abs() < 0.5e-3, "TE_B to Z delay {i}: {value} ns in Verilog, {table} ns in Liberty");
    }
}

/// max_capacitance is the largest load characterised, where every transition stays under max_transition.
#[test]
fn max_capacitance_is_the_last_load() {
    for corner in ["tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"] {
        let library = read_liberty(&repo().join(format!("lib/ipso_rail_{corner}.lib"))).unwrap();
        let limit: f64 = library.simple("default_max_transition").unwrap().parse().unwrap();
        let pin = library.group("cell", "ipso_ebufn_fs_4").unwrap().group("pin", "Z").unwrap();
        let max_capacitance: f64 = pin.simple("max_capacitance").unwrap().parse().unwrap();
        let mut tables = 0;
        for timing in pin.groups("timing") {
            for kind in ["rise_transition", "fall_transition", "cell_rise", "cell_fall"] {
                let Some(table) = timing.groups(kind).next() else { continue };
                let index_2 = numbers(&table.complex("index_2").unwrap()[0]).unwrap();
                assert_eq!(index_2.last(), Some(&max_capacitance), "{corner} {kind}");
                if kind.ends_with("transition") && timing.simple("timing_type") != Some("three_state_disable") {
                    for row in table.complex("values").unwrap() {
                        let at_max = *numbers(row).unwrap().last().unwrap();
                        assert!(at_max < limit, "{corner} {kind}: {at_max} ns at {max_capacitance} pF");
                    }
                }
                tables += 1;
            }
        }
        assert_eq!(tables, 12, "{corner}");
    }
}
