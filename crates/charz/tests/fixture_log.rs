//! The arcs log of ipso_ebufn_fs_4 at tt, slew 18.6 ps and load 39 fF, read back into table entries.

use charz::cell::{ArcKind, Cell};
use charz::collect::arcs_points;
use charz::deck::Corner;
use std::path::PathBuf;

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn fixture() -> String {
    std::fs::read_to_string(repo().join("tests/fixtures/charz/ipso_ebufn_fs_4_tt_s0l2.out")).unwrap()
}

fn typical() -> Corner {
    Corner { name: "tt".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 }
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-9
}

fn cell() -> Cell {
    Cell::read("ipso_ebufn_fs_4", &repo().join("cells/ipso_ebufn_fs_4")).unwrap()
}

#[test]
fn fixture_gives_expected_entries() {
    let cell = cell();
    let cases = cell.cases().unwrap();
    let points = arcs_points(&cases, &typical(), 0.0186, 0.039, &fixture()).unwrap();
    let at = |input: &str, kind, rises| {
        let k = cases.iter().position(|c| c.input == input && c.kind == kind && c.output_rises == rises).unwrap();
        points[k]
    };

    // delays and slews as printed in the log, in ns
    let rise = at("A", ArcKind::Combinational, true);
    assert!(close(rise.delay, 0.1300327) && close(rise.slew, 0.08947761), "{rise:?}");
    let fall = at("A", ArcKind::Combinational, false);
    assert!(close(fall.delay, 0.1198159) && close(fall.slew, 0.06747699), "{fall:?}");
    assert!(close(at("TE_B", ArcKind::Disable, true).delay, 0.03710607));
    assert!(close(at("TE_B", ArcKind::Enable, true).delay, 0.1762897));

    // A rise by hand: charge from VDD and VBIAS, less the load's CV^2 (the leakage over 3.2 ns is 1.3 aJ)
    let supplied = -1.2 * (-5.829163e-14 + 1.202576e-16);
    let load = 39e-15 * 1.2 * 1.2;
    let expected = (supplied - load) * 1e12;
    assert!((rise.energy - expected).abs() < 2e-6, "A rise: {} pJ against {expected} pJ by hand", rise.energy);
    let expected = -1.2 * (-2.060084e-14 - 1.204975e-16) * 1e12;
    assert!((fall.energy - expected).abs() < 2e-6, "A fall: {} pJ against {expected} pJ by hand", fall.energy);
}

#[test]
fn fixture_with_a_measure_removed_fails() {
    let cell = cell();
    let cases = cell.cases().unwrap();
    let log: String = fixture().lines().filter(|l| !l.starts_with("r_c3_s ")).map(|l| format!("{l}\n")).collect();
    let error = arcs_points(&cases, &typical(), 0.0186, 0.039, &log).unwrap_err();
    assert!(error.contains("c3_s"), "{error}");
}

#[test]
fn fixture_with_a_garbled_value_fails() {
    let cell = cell();
    let cases = cell.cases().unwrap();
    let log = fixture().replace("r_c1_d = 1.1981590000e-10", "r_c1_d = 1.19815.0000e-10");
    assert!(arcs_points(&cases, &typical(), 0.0186, 0.039, &log).is_err());
}
