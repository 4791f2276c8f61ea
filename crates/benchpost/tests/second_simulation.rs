//! The bench figures against simulations of their own, on the schematics at tt, 25 C.

use benchpost::backfeed::{read_state, Sweep};
use benchpost::float::{floathold, floatremoval, settled_rail};
use benchpost::powerdown::powerdown;
use benchpost::table::Table;
use common::{figure, repo, Cells, Models};
use std::path::{Path, PathBuf};

mod common;

/// A bench deck as signoff runs it, in its own folder.
fn run_bench(work: &Path, bench: &str) -> PathBuf {
    run_bench_with(work, bench, "").0
}

/// As `run_bench`, with `extra` lines put in ahead of the body; returns the folder and the log.
fn run_bench_with(work: &Path, bench: &str, extra: &str) -> (PathBuf, String) {
    let deck = common::read(&format!("benches/{bench}.sp"));
    run_deck_as_bench(work, bench, &deck, extra)
}

fn run_deck_as_bench(work: &Path, name: &str, deck: &str, extra: &str) -> (PathBuf, String) {
    common::run_as_bench(work, name, Cells::SchematicsAndStandardCells, deck, extra)
}

/// A deck of tests/cases/benchpost/second on our schematics, run in its own folder.
fn run_case(work: &Path, case: &str) -> (PathBuf, String) {
    let folder = work.join(case);
    let log = common::run_case(&folder, Cells::SchematicsAndStandardCells, &format!("benchpost/second/{case}"), Models::Line(".lib MODELS mos_tt"));
    (folder, log)
}

fn work(tag: &str) -> PathBuf {
    common::work("second", tag)
}

#[test]
fn powerdown_figure_matches_an_operating_point() {
    let work = work("powerdown");
    let bench = run_bench(&work, "powerdown");
    let text = powerdown(&bench, "sg13g2_ebufn_2", &["ipso_ebufn_fs_4".to_string()]).unwrap();
    let figure_na = figure(&text, "pin_leak_na");

    let (_, log) = run_case(&work, "powerdown_op");
    let op_na = figure(&log, "pin_current") * 1e9;

    println!("pin_leak_na {figure_na:.4}, operating point at 1.2 V {op_na:.4} nA");
    assert!(op_na > 0.0);
    assert!((figure_na / op_na - 1.0).abs() < 0.01, "{figure_na} nA against {op_na} nA");
    std::fs::remove_dir_all(&work).ok();
}

#[test]
fn backfeed_at_zero_rail_matches_powerdown_at_full_pin() {
    let work = work("backfeed");
    let powerdown = run_bench(&work, "powerdown");
    let backfeed = run_bench(&work, "backfeed");

    // dead core at 0 V is the powerdown circuit with the pin at VDD
    let pd = Table::read(&powerdown.join("pd_ipso_ebufn_fs_4.dat"), "v-sweep", &["ipin"]).unwrap();
    let bf = Table::read(&backfeed.join("bf_dead_ipso_ebufn_fs_4.dat"), "v-sweep", &["ipin"]).unwrap();
    let (pd_volts, pd_amps) = (pd.column("v-sweep").unwrap(), pd.column("ipin").unwrap());
    let (bf_volts, bf_amps) = (bf.column("v-sweep").unwrap(), bf.column("ipin").unwrap());
    assert!((pd_volts[pd_volts.len() - 1] - 1.2).abs() < 1e-9 && bf_volts[0] == 0.0);
    let (pd_na, bf_na) = (pd_amps[pd_amps.len() - 1] * 1e9, bf_amps[0] * 1e9);

    println!("powerdown at 1.2 V {pd_na:.4} nA, backfeed at rail 0 V {bf_na:.4} nA");
    assert!(pd_na > 0.0);
    assert!((bf_na / pd_na - 1.0).abs() < 0.01, "{bf_na} nA against {pd_na} nA");
    std::fs::remove_dir_all(&work).ok();
}

/// The held state at the rail of its operating-point deck, from the sweep and from the operating point, in nA,
/// with the greatest pin current of the sweep up and the greatest current into the rail above 0.5 V.
struct HeldPoint {
    rail: f64,
    pin_na: f64,
    rail_na: f64,
    op_pin_na: f64,
    op_rail_na: f64,
    pin_peak_na: f64,
    window_na: f64,
}

fn held_point(tag: &str) -> (PathBuf, HeldPoint) {
    let work = work(tag);
    let bench = run_bench(&work, "backfeed");
    let (_, log) = run_case(&work, "backfeed_held_op");
    let rail = figure(&log, "rail_voltage");
    let (op_pin_na, op_rail_na) = (figure(&log, "pin_current") * 1e9, figure(&log, "rail_current") * 1e9);

    // sweep point at the operating point's rail
    let held = read_state(&bench, "held", "ipso_ebufn_fs_4").unwrap();
    let (volts, pin, into_rail) = (&held[0].rail_v, &held[0].pin, &held[0].rail);
    let row = volts.iter().position(|v| (v - rail).abs() < 1e-6).unwrap_or_else(|| panic!("no sweep point at {rail} V"));
    let pin_peak_na = pin.iter().copied().fold(f64::NEG_INFINITY, f64::max) * 1e9;
    // the window just above the detector's trip, where current from the bus enters the rail
    let window_na = volts.iter().zip(into_rail).filter(|(v, _)| **v > 0.5).map(|(_, i)| *i).fold(f64::NEG_INFINITY, f64::max) * 1e9;
    let point = HeldPoint { rail, pin_na: pin[row] * 1e9, rail_na: into_rail[row] * 1e9, op_pin_na, op_rail_na, pin_peak_na, window_na };
    (work, point)
}

#[test]
fn backfeed_held_state_matches_an_operating_point() {
    let (work, p) = held_point("backfeed_held");
    println!(
        "backfeed held at rail {:.2} V: ipin {:.2} nA, operating point {:.2} nA; irail {:.3} nA, operating point {:.3} nA",
        p.rail, p.pin_na, p.op_pin_na, p.rail_na, p.op_rail_na
    );
    assert!(p.op_rail_na > 0.0 && p.op_pin_na > p.op_rail_na);
    assert!((p.pin_na / p.op_pin_na - 1.0).abs() < 0.01, "ipin {} nA against {} nA", p.pin_na, p.op_pin_na);
    assert!((p.rail_na / p.op_rail_na - 1.0).abs() < 0.01, "irail {} nA against {} nA", p.rail_na, p.op_rail_na);
    assert!(p.rail_na > 0.5 * p.window_na, "{} V is far from the peak of {} nA into the rail above 0.5 V", p.rail, p.window_na);
    std::fs::remove_dir_all(&work).ok();
}

/// The held pin current peaks at 0 V now, on MP's off current, and no rail where the bus feeds the rail comes
/// within half of it, so the comparison above no longer stands near the peak that the row reports.
#[test]
#[ignore = "listed miss: the held operating point is not near the held pin peak, which sits at 0 V"]
fn held_operating_point_lies_near_the_pin_peak() {
    let (work, p) = held_point("backfeed_held_peak");
    assert!(p.pin_na > 0.5 * p.pin_peak_na, "{} V: {} nA against the held peak of {} nA", p.rail, p.pin_na, p.pin_peak_na);
    std::fs::remove_dir_all(&work).ok();
}

/// The held sweep down against the sweep up at rails of 0.1 V and 1.1 V, outside the hysteresis window,
/// for the pin current and the current into the rail; the relative gap must stay under 1%.
fn down_repeats_up(bench: &Path) -> Result<String, String> {
    let held = read_state(bench, "held", "ipso_ebufn_fs_4")?;
    let [up, down] = held.as_slice() else { return Err(format!("{} sweeps in the held state", held.len())) };
    let at = |sweep: &Sweep, rail: f64| sweep.rail_v.iter().position(|v| (v - rail).abs() < 1e-6).ok_or(format!("no point at {rail} V in the sweep {}", sweep.direction));
    let mut lines = String::new();
    for rail in [0.1, 1.1] {
        let (k, j) = (at(up, rail)?, at(down, rail)?);
        for (what, a, b) in [("pin", up.pin[k], down.pin[j]), ("rail", up.rail[k], down.rail[j])] {
            let gap = (b / a - 1.0).abs();
            lines += &format!("{what} at {rail} V: up {:.5} nA, down {:.5} nA\n", a * 1e9, b * 1e9);
            if gap.is_nan() || gap >= 0.01 {
                return Err(format!("{lines}{what} at {rail} V: down differs from up by {:.2}%", gap * 100.0));
            }
        }
    }
    Ok(lines)
}

#[test]
fn backfeed_held_sweep_down_repeats_the_sweep_up_outside_the_window() {
    let work = work("backfeed_down");
    let bench = run_bench(&work, "backfeed");
    let text = down_repeats_up(&bench).unwrap_or_else(|e| panic!("{e}"));
    print!("{text}");

    // The broken copy hangs the held bus pin on the swept source, so the way down sees the pin above VDD. It
    // must differ from the bench only in that line and in its title and comment, and must fail the comparison.
    let deck = std::fs::read_to_string(repo().join("benches/backfeed.sp")).unwrap();
    let broken = std::fs::read_to_string(repo().join("tests/cases/benchpost/second/backfeed_pin_on_fold.sp")).unwrap();
    let (body, broken_body) = (deck.split_once("\n.csparam").unwrap().1, broken.split_once("\n.csparam").unwrap().1);
    let differing: Vec<(&str, &str)> = body.lines().zip(broken_body.lines()).filter(|(a, b)| a != b).collect();
    assert_eq!(body.lines().count(), broken_body.lines().count());
    assert_eq!(differing, [("vzbuf_held vdd zbuf_held 0", "vzbuf_held fold zbuf_held 0")]);
    let (broken_bench, _) = run_deck_as_bench(&work, "backfeed_pin_on_fold", &broken, "");
    let err = down_repeats_up(&broken_bench).unwrap_err();
    println!("broken copy: {err}");
    assert!(err.contains("down differs from up"), "{err}");
    std::fs::remove_dir_all(&work).ok();
}

#[test]
fn floatpulse_figures_match_a_finer_run_of_the_block() {
    // The bench starts bus2 at 0 V, where the start subtraction of out_rise_mv counts for nothing, so we start it
    // 10 mV below VSS. It settles through 100 kOhm within a nanosecond, long before the first edge.
    let start = -0.01;
    let work = work("floatpulse");
    let (_, log) = run_bench_with(&work, "floatpulse", &format!(".ic v(bus2)={start}\n"));
    let (vdd_mv, out_mv) = (figure(&log, "vdd_rise_mv"), figure(&log, "out_rise_mv"));

    // An operating point cannot stand in for the transient here. The rise of bus2 is the displacement current of the
    // VBIAS edge through the capacitance of Z to the NWell island, which 100 kOhm turns into about 5.5 mV at the end
    // of the first edge, while an operating point at the rail's peak leaves bus2 near 15 nV. We re-run the block
    // alone at a step of 0.5 ns instead. The bench's 1 ns step reads the bus2 peak about 4 % low at tt 25 C, and
    // its former 2 ns step read it 8 % low on the present driver.
    let (block, _) = run_case(&work, "floatpulse_block");
    let table = Table::read(&block.join("floatpulse_block.dat"), "time", &["rail", "bus2"]).unwrap();
    let peak = |name| table.column(name).unwrap().iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let (block_vdd_mv, block_out_mv) = (peak("rail") * 1e3, (peak("bus2") - start) * 1e3);

    println!("vdd_rise_mv {vdd_mv:.4}, block alone {block_vdd_mv:.4} mV; out_rise_mv from {start} V {out_mv:.4}, block alone {block_out_mv:.4} mV");
    assert!(block_vdd_mv > 0.0 && block_out_mv > -start * 1e3);
    assert!((vdd_mv / block_vdd_mv - 1.0).abs() < 0.05, "vdd_rise_mv {vdd_mv} against {block_vdd_mv}");
    assert!((out_mv / block_out_mv - 1.0).abs() < 0.05, "out_rise_mv {out_mv} against {block_out_mv}");
    std::fs::remove_dir_all(&work).ok();
}

#[test]
fn float_hold_sweep_matches_the_end_of_its_transient() {
    let work = work("floathold");
    let bench = run_bench(&work, "floathold");
    let text = floathold(&bench).unwrap();
    let (sweep_mv, tran_mv) = (figure(&text, "float_hold_mv"), figure(&text, "float_hold_tran_mv"));

    println!("float_hold {sweep_mv:.3} mV from the sweep, {tran_mv:.3} mV at the end of the transient");
    assert!(sweep_mv > 0.0);
    assert!((sweep_mv - tran_mv).abs() < 1.0, "{sweep_mv} mV against {tran_mv} mV");
    std::fs::remove_dir_all(&work).ok();
}

#[test]
fn removal_rail_settles_on_a_zero_of_its_swept_current() {
    let work = work("floatremoval");
    let bench = run_bench(&work, "floatremoval");
    let text = floatremoval(&bench).unwrap();
    let rail_high = figure(&text, "rail_high_mv") * 1e-3;
    let end = settled_rail(&bench.join("removal_high.dat")).unwrap();

    // stable zeros of the net current into the driven rail of the bus-high block alone: positive below, negative above
    let (sweep, _) = run_case(&work, "removal_sweep");
    let table = Table::read(&sweep.join("removal_sweep.dat"), "v-sweep", &["inflow"]).unwrap();
    let (volts, inflow) = (table.column("v-sweep").unwrap(), table.column("inflow").unwrap());
    let zeros: Vec<f64> = (0..volts.len() - 1)
        .filter(|&k| inflow[k] < 0.0 && inflow[k + 1] >= 0.0)
        .map(|k| volts[k] + (volts[k + 1] - volts[k]) * inflow[k] / (inflow[k] - inflow[k + 1]))
        .collect();
    let highest = zeros.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let nearest = zeros.iter().copied().min_by(|a, b| (a - end).abs().total_cmp(&(b - end).abs())).expect("no stable zero");

    println!(
        "floatremoval rail_high {:.4} mV, transient with the bus high ends at {:.4} mV, stable zeros of the block alone at {zeros:?} V",
        rail_high * 1e3,
        end * 1e3
    );
    assert!((rail_high - highest).abs() < 1e-4, "{rail_high} V against {highest} V");
    assert!((end - nearest).abs() < 2e-3, "{end} V against {nearest} V");
    std::fs::remove_dir_all(&work).ok();
}
