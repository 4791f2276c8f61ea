//! The disable arcs of ipso_ebufn_fs_4, which signoff does not simulate, against a deck of their own.

use charz::cell::{ArcKind, Cell};
use charz::collect::arcs_points;
use charz::deck::{arcs_deck, Corner};
use charz::run::{devices_as_subcircuits, run_one, Job};
use std::path::{Path, PathBuf};

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2")
}

/// The hand-written schematic, with each kit transistor called as the subcircuit it is.
fn schematic_netlist(folder: &Path) -> PathBuf {
    let text = std::fs::read_to_string(repo().join("cells/ipso_ebufn_fs_4/ipso_ebufn_fs_4.spice")).unwrap();
    let text = devices_as_subcircuits(&text);
    std::fs::create_dir_all(folder).unwrap();
    let path = folder.join("ipso_ebufn_fs_4.spice");
    std::fs::write(&path, text).unwrap();
    path
}

fn own_deck(folder: &Path, netlist: &Path, from_high: bool) -> (f64, f64) {
    let template = std::fs::read_to_string(repo().join("tests/cases/charz/disable.sp")).unwrap();
    let deck = template
        .replace("MODELS", &pdk().join("libs.tech/ngspice/models/cornerMOSlv.lib").display().to_string())
        .replace("NETLIST", &netlist.display().to_string())
        .replace("AVALUE", if from_high { "1.2" } else { "0" });
    let log = run_one(&Job { folder: folder.to_path_buf(), deck }, &pdk()).unwrap();
    let value = |name: &str| -> f64 {
        log.lines()
            .find_map(|l| l.trim().strip_prefix(name)?.trim().strip_prefix('=')?.trim().parse().ok())
            .unwrap_or_else(|| panic!("{name} missing in {}", folder.display()))
    };
    (value("disable_delay") * 1e9, value("disable_slew") * 1e9)
}

#[test]
fn disable_arcs_match_a_deck_of_their_own() {
    let work = std::env::temp_dir().join(format!("charz_second_{}", std::process::id()));
    let netlist = schematic_netlist(&work);
    let cell = Cell::read("ipso_ebufn_fs_4", &repo().join("cells/ipso_ebufn_fs_4")).unwrap();
    let cases = cell.cases().unwrap();
    let corner = Corner { name: "tt".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 };
    let deck = arcs_deck(&cell, &cases, &netlist, &corner, &pdk(), 0.0186, 0.039);
    let log = run_one(&Job { folder: work.join("charz"), deck }, &pdk()).unwrap();
    let points = arcs_points(&cases, &corner, 0.0186, 0.039, &log).unwrap();

    // Liberty's rise of a disable arc leaves 0 (A low), its fall leaves 1 (A high)
    for (rises, from_high) in [(true, false), (false, true)] {
        let k = cases.iter().position(|c| c.kind == ArcKind::Disable && c.output_rises == rises).unwrap();
        let (delay, slew) = own_deck(&work.join(format!("own_{rises}")), &netlist, from_high);
        println!("disable {}: charz {:.4} / {:.4} ns, own deck {delay:.4} / {slew:.4} ns", if rises { "0 to Z" } else { "1 to Z" }, points[k].delay, points[k].slew);
        assert!((points[k].delay / delay - 1.0).abs() < 0.02, "delay {} against {delay}", points[k].delay);
        assert!((points[k].slew / slew - 1.0).abs() < 0.02, "slew {} against {slew}", points[k].slew);
    }
    std::fs::remove_dir_all(&work).ok();
}
