//! The bench figures against simulations of their own, on the schematics at tt, 25 C.

use benchpost::float::{floathold, settled_rail};
use benchpost::powerdown::powerdown;
use benchpost::table::Table;
use charz::run::{devices_as_subcircuits, run_one, Job};
use std::path::{Path, PathBuf};

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2")
}

fn models() -> String {
    pdk().join("libs.tech/ngspice/models/cornerMOSlv.lib").display().to_string()
}

/// Our schematics, with each kit transistor called as the subcircuit it is, the thick-oxide models, and the kit's cells.
fn netlist(folder: &Path) -> PathBuf {
    // thick-oxide devices of the bias cell
    let mut text = format!(".lib {} mos_tt\n", pdk().join("libs.tech/ngspice/models/cornerMOShv.lib").display());
    for cell in ["ipso_wellbias_1", "ipso_ebufn_fs_4"] {
        let source = std::fs::read_to_string(repo().join(format!("cells/{cell}/{cell}.spice"))).unwrap();
        text += &devices_as_subcircuits(&source);
    }
    text += &format!(".include {}\n", pdk().join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").display());
    std::fs::create_dir_all(folder).unwrap();
    let path = folder.join("cells.spice");
    std::fs::write(&path, text).unwrap();
    path
}

/// A bench deck as signoff runs it: its title, the models and conditions of tt at 25 C, the cells, then its body.
fn run_bench(work: &Path, bench: &str) -> PathBuf {
    run_bench_with(work, bench, "").0
}

/// As `run_bench`, with `extra` lines put in ahead of the body; returns the folder and the log.
fn run_bench_with(work: &Path, bench: &str, extra: &str) -> (PathBuf, String) {
    let folder = work.join(bench);
    let cells = netlist(&folder);
    let deck = std::fs::read_to_string(repo().join(format!("benches/{bench}.sp"))).unwrap();
    let (title, body) = deck.split_once('\n').unwrap();
    let text = format!("{title}\n.lib {} mos_tt\n.temp 25\n.param vdd=1.2\n.include {}\n{extra}{body}", models(), cells.display());
    let log = run_one(&Job { folder: folder.clone(), deck: text }, &pdk()).unwrap();
    (folder, log)
}

/// A deck of tests/cases/benchpost/second on our schematics, run in its own folder.
fn run_case(work: &Path, case: &str) -> (PathBuf, String) {
    let folder = work.join(case);
    let cells = netlist(&folder);
    let deck = std::fs::read_to_string(repo().join(format!("tests/cases/benchpost/second/{case}.sp")))
        .unwrap()
        .replace("MODELS", &models())
        .replace("NETLIST", &cells.display().to_string());
    let log = run_one(&Job { folder: folder.clone(), deck }, &pdk()).unwrap();
    (folder, log)
}

fn figure(text: &str, name: &str) -> f64 {
    text.lines()
        .find_map(|l| l.strip_prefix(name)?.trim().strip_prefix('=')?.trim().parse().ok())
        .unwrap_or_else(|| panic!("no {name} in\n{text}"))
}

fn work(tag: &str) -> PathBuf {
    std::env::temp_dir().join(format!("benchpost_second_{tag}_{}", std::process::id()))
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

#[test]
fn backfeed_held_state_matches_an_operating_point() {
    let work = work("backfeed_held");
    let bench = run_bench(&work, "backfeed");
    let (_, log) = run_case(&work, "backfeed_held_op");
    let rail = figure(&log, "rail_voltage");
    let (op_pin_na, op_rail_na) = (figure(&log, "pin_current") * 1e9, figure(&log, "rail_current") * 1e9);

    // sweep point at the operating point's rail
    let table = Table::read(&bench.join("bf_held_ipso_ebufn_fs_4.dat"), "v-sweep", &["ipin", "irail"]).unwrap();
    let (volts, pin, into_rail) = (table.column("v-sweep").unwrap(), table.column("ipin").unwrap(), table.column("irail").unwrap());
    let row = volts.iter().position(|v| (v - rail).abs() < 1e-6).unwrap_or_else(|| panic!("no sweep point at {rail} V"));
    let (pin_na, rail_na) = (pin[row] * 1e9, into_rail[row] * 1e9);
    let peak_na = pin.iter().copied().fold(f64::NEG_INFINITY, f64::max) * 1e9;

    println!("backfeed held at rail {rail:.2} V: ipin {pin_na:.1} nA, operating point {op_pin_na:.1} nA; irail {rail_na:.1} nA, operating point {op_rail_na:.1} nA");
    assert!(op_rail_na > 0.0 && op_pin_na > op_rail_na);
    assert!((pin_na / op_pin_na - 1.0).abs() < 0.01, "ipin {pin_na} nA against {op_pin_na} nA");
    assert!((rail_na / op_rail_na - 1.0).abs() < 0.01, "irail {rail_na} nA against {op_rail_na} nA");
    assert!(pin_na > 0.5 * peak_na, "{rail} V is far from the held peak of {peak_na} nA");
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
    let end = settled_rail(&bench.join("removal_high.dat")).unwrap();

    // stable zeros of the net current into the driven rail: positive below, negative above
    let (sweep, _) = run_case(&work, "removal_sweep");
    let table = Table::read(&sweep.join("removal_sweep.dat"), "v-sweep", &["inflow"]).unwrap();
    let (volts, inflow) = (table.column("v-sweep").unwrap(), table.column("inflow").unwrap());
    let zeros: Vec<f64> = (0..volts.len() - 1)
        .filter(|&k| inflow[k] < 0.0 && inflow[k + 1] >= 0.0)
        .map(|k| volts[k] + (volts[k + 1] - volts[k]) * inflow[k] / (inflow[k] - inflow[k + 1]))
        .collect();
    let nearest = zeros.iter().copied().min_by(|a, b| (a - end).abs().total_cmp(&(b - end).abs())).expect("no stable zero");

    println!("floatremoval rail with the bus high ends at {:.2} mV, stable zeros of the sweep at {zeros:?} V", end * 1e3);
    assert!(end > 0.1);
    assert!((end - nearest).abs() < 2e-3, "{end} V against {nearest} V");
    std::fs::remove_dir_all(&work).ok();
}
