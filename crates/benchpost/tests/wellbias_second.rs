//! The wellbias figures against simulations of their own, on the schematics at tt, 25 C, each with a broken copy that must fail.

use benchpost::wellbias::wellbias;
use common::{figure, repo, Cells, Models};
use std::path::{Path, PathBuf};

mod common;

/// Greatest relative difference between a figure and its second simulation.
const AGREE: f64 = 0.01;

/// The wellbias deck as signoff runs it at tt, 25 C, after `edit`, without the kit's cells; returns its folder and log.
fn run_bench(work: &Path, tag: &str, edit: impl Fn(&str) -> String) -> (PathBuf, String) {
    let deck = edit(&common::read("benches/wellbias.sp"));
    common::run_as_bench(work, tag, Cells::Schematics, &deck, "")
}

/// A deck of tests/cases/benchpost/second on our schematics, run in its own folder.
fn run_case(work: &Path, case: &str) -> String {
    common::run_case(&work.join(case), Cells::Schematics, &format!("benchpost/second/{case}"), Models::Paths("MOSLV", "MOSHV"))
}

fn unchanged(text: &str) -> String {
    text.to_string()
}

fn agrees(value: f64, reference: f64) -> bool {
    reference > 0.0 && (value / reference - 1.0).abs() < AGREE
}

fn work(tag: &str) -> PathBuf {
    common::work("wellbias", tag)
}

#[test]
fn quiescent_current_matches_the_bias_cell_alone() {
    let work = work("quiescent");
    let (bench, _) = run_bench(&work, "bench", unchanged);
    let figure_na = figure(&wellbias(&bench).unwrap(), "bias_quiescent_na");
    let alone_na = figure(&run_case(&work, "wellbias_quiescent"), "supply_current") * 1e9;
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
    let log = run_case(&work, "wellbias_live_op");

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
    let log = run_case(&work, "wellbias_devices");
    let names = ["mb", "mgp", "mdu", "mdl", "mdh", "md"];
    let parts_na: Vec<f64> = names.iter().map(|name| figure(&log, &format!("{name}_current")) * 1e9).collect();
    let sum_na: f64 = parts_na.iter().sum();
    println!("vdd_leak_na {figure_na:.5}, {names:?} alone {parts_na:.5?} nA, sum {sum_na:.5} nA");
    assert!(parts_na.iter().all(|&part| part >= 0.0));
    assert!(agrees(figure_na, sum_na), "{figure_na} nA against {sum_na} nA");

    // the devices of the old cell's sum, with MD left out
    let old_na = sum_na - parts_na[5];
    assert!(!agrees(figure_na, old_na), "{figure_na} nA also agrees with {old_na} nA, the sum without MD");
    std::fs::remove_dir_all(&work).ok();
}
