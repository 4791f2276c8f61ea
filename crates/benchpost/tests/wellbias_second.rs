//! The wellbias figures against simulations of their own, on the schematics at tt, 25 C, each with a broken copy that must fail.

use benchpost::wellbias::wellbias;
use charz::run::{devices_as_subcircuits, run_one, Job};
use std::path::{Path, PathBuf};

/// Greatest relative difference between a figure and its second simulation.
const AGREE: f64 = 0.01;

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2")
}

/// The thin- and thick-oxide model libraries; the bias cell has both.
fn models() -> (String, String) {
    let lib = |name: &str| pdk().join(format!("libs.tech/ngspice/models/{name}")).display().to_string();
    (lib("cornerMOSlv.lib"), lib("cornerMOShv.lib"))
}

fn netlist(folder: &Path) -> PathBuf {
    let mut text = String::new();
    for cell in ["ipso_wellbias_1", "ipso_ebufn_fs_4"] {
        text += &devices_as_subcircuits(&std::fs::read_to_string(repo().join(format!("cells/{cell}/{cell}.spice"))).unwrap());
    }
    std::fs::create_dir_all(folder).unwrap();
    let path = folder.join("cells.spice");
    std::fs::write(&path, text).unwrap();
    path
}

/// The wellbias deck as signoff runs it at tt, 25 C, after `edit`; returns its folder and log.
fn run_bench(work: &Path, tag: &str, edit: impl Fn(&str) -> String) -> (PathBuf, String) {
    let folder = work.join(tag);
    let cells = netlist(&folder);
    let deck = edit(&std::fs::read_to_string(repo().join("benches/wellbias.sp")).unwrap());
    let (title, body) = deck.split_once('\n').unwrap();
    let (lv, hv) = models();
    let text = format!("{title}\n.lib {lv} mos_tt\n.lib {hv} mos_tt\n.temp 25\n.param vdd=1.2\n.include {}\n{body}", cells.display());
    let log = run_one(&Job { folder: folder.clone(), deck: text }, &pdk()).unwrap();
    (folder, log)
}

/// A deck of tests/cases/benchpost/second on our schematics, run in its own folder.
fn run_case(work: &Path, case: &str, edit: impl Fn(&str) -> String) -> String {
    let folder = work.join(case);
    let cells = netlist(&folder);
    let (lv, hv) = models();
    let deck = std::fs::read_to_string(repo().join(format!("tests/cases/benchpost/second/{case}.sp")))
        .unwrap()
        .replace("MOSLV", &lv)
        .replace("MOSHV", &hv)
        .replace("NETLIST", &cells.display().to_string());
    run_one(&Job { folder, deck: edit(&deck) }, &pdk()).unwrap()
}

fn unchanged(text: &str) -> String {
    text.to_string()
}

fn figure(text: &str, name: &str) -> f64 {
    text.lines()
        .find_map(|l| l.strip_prefix(name)?.trim().strip_prefix('=')?.trim().parse().ok())
        .unwrap_or_else(|| panic!("no {name} in\n{text}"))
}

fn agrees(value: f64, reference: f64) -> bool {
    reference > 0.0 && (value / reference - 1.0).abs() < AGREE
}

fn work(tag: &str) -> PathBuf {
    std::env::temp_dir().join(format!("benchpost_wellbias_{tag}_{}", std::process::id()))
}

#[test]
fn quiescent_current_matches_the_bias_cell_alone() {
    let work = work("quiescent");
    let (bench, _) = run_bench(&work, "bench", unchanged);
    let figure_na = figure(&wellbias(&bench).unwrap(), "bias_quiescent_na");
    let alone_na = figure(&run_case(&work, "wellbias_quiescent", unchanged), "supply_current") * 1e9;
    println!("bias_quiescent_na {figure_na:.5}, bias cell alone with VBIAS open {alone_na:.5} nA");
    assert!(agrees(figure_na, alone_na), "{figure_na} nA against {alone_na} nA");

    // the bias cell's VSS current read with its sign turned
    let (broken, _) = run_bench(&work, "broken", |deck| deck.replace("= i(vbvss_", "= -i(vbvss_"));
    let broken_na = figure(&wellbias(&broken).unwrap(), "bias_quiescent_na");
    assert!(!agrees(broken_na, alone_na), "a turned sign gave {broken_na} nA against {alone_na} nA");
    std::fs::remove_dir_all(&work).ok();
}

#[test]
fn live_gaps_match_operating_points_of_each_state() {
    let work = work("live");
    let (bench, _) = run_bench(&work, "bench", unchanged);
    let text = wellbias(&bench).unwrap();
    let log = run_case(&work, "wellbias_live_op", unchanged);

    // each state alone, and the row's figure from the greatest of them and of the power-up part
    let mut greatest: f64 = 0.0;
    for state in ["en_low", "en_high", "dis_low", "dis_high"] {
        let (part_mv, op_mv) = (figure(&text, &format!("bias_{state}_mv")), figure(&log, &format!("{state}_gap")) * 1e3);
        println!("{state}: bench {part_mv:.4e} mV, operating point alone {op_mv:.4e} mV");
        assert!(agrees(part_mv, op_mv), "{state}: {part_mv} mV against {op_mv} mV");
        greatest = greatest.max(op_mv);
    }
    let (live_mv, powerup_mv) = (figure(&text, "bias_live_mv"), figure(&text, "bias_powerup_mv"));
    println!("bias_live_mv {live_mv:.4e}, bias_powerup_mv {powerup_mv:.4e}");
    assert!(agrees(live_mv, greatest.max(powerup_mv)), "{live_mv} mV against {greatest} mV and the power-up part {powerup_mv} mV");

    // VBIAS less VDD where the bench means VDD less VBIAS
    let (broken, _) = run_bench(&work, "broken", |deck| deck.replace("= v(vdd) - v(vbias_en_low)", "= v(vbias_en_low) - v(vdd)"));
    let broken_mv = figure(&wellbias(&broken).unwrap(), "bias_en_low_mv");
    assert!(!agrees(broken_mv, figure(&log, "en_low_gap") * 1e3), "a turned sign gave {broken_mv} mV");
    std::fs::remove_dir_all(&work).ok();
}

/// Listed miss: with MPS gated by G the power-up part (56 nV at tt, 25 C) sets bias_live_mv, and no second
/// simulation checks that part, because the tail of the transient still differs from the settled operating point
/// by about a third.
#[test]
#[ignore = "listed miss: the power-up part of bias_live has no second simulation"]
fn powerup_part_stays_below_the_operating_points() {
    let work = work("powerup");
    let (bench, _) = run_bench(&work, "bench", unchanged);
    let text = wellbias(&bench).unwrap();
    let (live_mv, powerup_mv) = (figure(&text, "bias_live_mv"), figure(&text, "bias_powerup_mv"));
    assert!(powerup_mv < live_mv, "the power-up part {powerup_mv} mV sets the figure, which no operating point checks");
    std::fs::remove_dir_all(&work).ok();
}

/// The devices of the bias cell with a terminal on VDD, as (name, line) from its schematic.
fn devices_on_vdd() -> Vec<(String, String)> {
    let text = std::fs::read_to_string(repo().join("cells/ipso_wellbias_1/ipso_wellbias_1.spice")).unwrap();
    text.lines()
        .filter(|l| l.starts_with('M'))
        .filter(|l| l.split_whitespace().skip(1).take(4).any(|net| net == "VDD"))
        .map(|l| (l.split_whitespace().next().unwrap().to_lowercase(), l.to_string()))
        .collect()
}

#[test]
fn wellbias_devices_deck_follows_the_cell() {
    let deck = std::fs::read_to_string(repo().join("tests/cases/benchpost/second/wellbias_devices.sp")).unwrap();
    let devices = devices_on_vdd();
    assert!(devices.len() >= 5, "{devices:?}");
    for (name, line) in devices {
        let copy = deck.lines().find(|l| l.starts_with(&format!("x{name} "))).unwrap_or_else(|| panic!("{name} is not in the deck"));
        let (cell_fields, deck_fields): (Vec<&str>, Vec<&str>) = (line.split_whitespace().collect(), copy.split_whitespace().collect());
        assert_eq!(cell_fields[5..], deck_fields[5..], "{name}: model and sizes differ");
    }
}

#[test]
fn wellbias_leak_is_the_sum_of_its_devices() {
    let work = work("leak");
    let (_, log) = run_bench(&work, "bench", unchanged);
    let figure_na = figure(&log, "vdd_leak_na");

    // The gate current of MD, whose gate GB sits at VBIAS, carries about seven tenths of the current into VDD,
    // MB about a quarter and MGP, whose drain PG is lifted by MK's gate current, the rest.
    let log = run_case(&work, "wellbias_devices", unchanged);
    let names = ["mb", "mgp", "mdu", "mdh", "md"];
    let parts_na: Vec<f64> = names.iter().map(|name| figure(&log, &format!("{name}_current")) * 1e9).collect();
    let sum_na: f64 = parts_na.iter().sum();
    println!("vdd_leak_na {figure_na:.5}, {names:?} alone {parts_na:.5?} nA, sum {sum_na:.5} nA");
    assert!(parts_na.iter().all(|&part| part >= 0.0));
    assert!(agrees(figure_na, sum_na), "{figure_na} nA against {sum_na} nA");

    // the devices of the old cell's sum, with MD left out
    let old_na = sum_na - parts_na[4];
    assert!(!agrees(figure_na, old_na), "{figure_na} nA also agrees with {old_na} nA, the sum without MD");
    std::fs::remove_dir_all(&work).ok();
}
