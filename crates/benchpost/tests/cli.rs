//! benchpost as the sign-off tool runs it: SIGNOFF_DIR names the run folder, figures go to standard output.

use std::path::{Path, PathBuf};
use std::process::Command;

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn case(name: &str) -> PathBuf {
    repo().join("tests/cases/benchpost").join(name)
}

fn scratch(tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("benchpost_cli_{tag}_{}", std::process::id()));
    std::fs::remove_dir_all(&dir).ok();
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// A copy of a case folder, for commands that write into the run folder.
fn copy_case(name: &str, tag: &str) -> PathBuf {
    let dir = scratch(tag);
    for entry in std::fs::read_dir(case(name)).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, dir.join(path.file_name().unwrap())).unwrap();
    }
    dir
}

struct Run {
    ok: bool,
    stdout: String,
    stderr: String,
}

fn benchpost(dir: &Path, args: &[&str]) -> Run {
    let out = Command::new(env!("CARGO_BIN_EXE_benchpost")).current_dir(repo()).env("SIGNOFF_DIR", dir).args(args).output().unwrap();
    Run { ok: out.status.success(), stdout: String::from_utf8(out.stdout).unwrap(), stderr: String::from_utf8(out.stderr).unwrap() }
}

/// A failed run: non-zero exit, no figure on standard output, and a message naming `what`.
fn refused(run: &Run, what: &str) {
    assert!(!run.ok, "accepted: {}", run.stdout);
    assert!(!run.stdout.lines().any(|l| l.contains('=')), "{}", run.stdout);
    assert!(run.stderr.contains(what), "{}", run.stderr);
}

/// Cell lists that both commands must refuse, with the message each gives. Every file named exists,
/// so only the check of the names can refuse them.
const BAD_CELLS: [(&[&str], &str); 5] = [
    (&["--kit", "sg13g2_ebufn_2", "cell_a", "cell_b", "cell_a"], "cell cell_a given twice"),
    (&["--kit", "sg13g2_ebufn_2", "cell_b", "cell_b"], "cell cell_b given twice"),
    (&["--kit", "sg13g2_ebufn_2", "cell_a", "sg13g2_ebufn_2"], "sg13g2_ebufn_2 is given as the kit and as a cell"),
    (&["--kit", "sg13g2_ebufn_2", "cell_a,cell_b"], "cell name cell_a,cell_b holds a comma"),
    (&["--kit", "sg13g2_ebufn_2,cell_a", "cell_b"], "cell name sg13g2_ebufn_2,cell_a holds a comma"),
];

#[test]
fn powerdown_names_the_leakiest_cell_in_either_order() {
    let expected = "pin_leak_na = 3.500000e+00\n* pin_leak: cell_b at 0.8 V\nkit_pin_leak_na = 1.250000e+01\n";
    for cells in [["cell_a", "cell_b"], ["cell_b", "cell_a"]] {
        let run = benchpost(&case("powerdown"), &["powerdown", "--kit", "sg13g2_ebufn_2", cells[0], cells[1]]);
        assert!(run.ok, "{}", run.stderr);
        assert_eq!(run.stdout, expected);
    }
}

#[test]
fn powerdown_with_a_missing_file_prints_no_figure() {
    let run = benchpost(&case("powerdown"), &["powerdown", "--kit", "sg13g2_ebufn_2", "cell_a", "cell_c"]);
    refused(&run, "pd_cell_c.dat");
    let run = benchpost(&case("powerdown"), &["powerdown", "--kit", "sg13g2_ebufn_4", "cell_a", "cell_b"]);
    refused(&run, "pd_sg13g2_ebufn_4.dat");
}

#[test]
fn powerdown_refuses_cells_twice_kit_as_cell_and_commas() {
    for (args, message) in BAD_CELLS {
        let run = benchpost(&case("powerdown"), &[&["powerdown"], args].concat());
        refused(&run, message);
    }
}

#[test]
fn unset_run_folder_fails() {
    let out = Command::new(env!("CARGO_BIN_EXE_benchpost"))
        .env_remove("SIGNOFF_DIR")
        .args(["powerdown", "--kit", "sg13g2_ebufn_2", "cell_a"])
        .output()
        .unwrap();
    assert!(!out.status.success() && out.stdout.is_empty());
    assert!(String::from_utf8_lossy(&out.stderr).contains("SIGNOFF_DIR"));
}

#[test]
fn backfeed_figures_in_either_order() {
    let expected = "\
pin_held_na = 4.500000e+00
* pin_held: cell_b at 0.6 V, sweep down
rail_held_na = 7.000000e-03
* rail_held: cell_b at 1.2 V, sweep up, the last point of the sweep, so rail_held_na is only a lower bound on the peak
pin_dead_na = 8.000000e+00
* pin_dead: cell_b at 0.4 V, sweep up, the last point of the sweep, so pin_dead_na is only a lower bound on the peak
rail_dead_na = 4.000000e-02
* rail_dead: cell_b at 0 V, sweep up
pin_enabled_na = 9.000000e+00
* pin_enabled: cell_a at 0.2 V, sweep up
rail_enabled_na = 6.000000e-02
* rail_enabled: cell_b at 0.4 V, sweep up, the last point of the sweep, so rail_enabled_na is only a lower bound on the peak
pin_na = 9.000000e+00
* pin: enabled, cell_a at 0.2 V, sweep up
kit_pin_held_na = 5.000000e-01
kit_rail_held_na = 3.000000e-04
kit_pin_dead_na = 2.000000e+01
kit_rail_dead_na = 1.000000e-03
kit_pin_enabled_na = 3.000000e+01
kit_rail_enabled_na = 2.000000e-03
";
    for (tag, cells) in [("ab", ["cell_a", "cell_b"]), ("ba", ["cell_b", "cell_a"])] {
        let dir = copy_case("backfeed", &format!("backfeed_{tag}"));
        let run = benchpost(&dir, &["backfeed", "--kit", "sg13g2_ebufn_2", cells[0], cells[1]]);
        assert!(run.ok, "{}", run.stderr);
        assert_eq!(run.stdout, expected);

        // states in order, cells in argument order, up before down, no kit cell
        let csv = std::fs::read_to_string(dir.join("backfeed.csv")).unwrap();
        let lines: Vec<&str> = csv.lines().collect();
        assert_eq!(lines.len(), 1 + 2 * (3 + 3) + 2 * 3 + 2 * 3);
        assert_eq!(lines[0], "state,direction,cell,rail_v,pin_na,rail_na");
        let keys: Vec<String> = lines[1..].iter().step_by(3).map(|l| l.split(',').take(3).collect::<Vec<_>>().join(",")).collect();
        let [first, second] = cells;
        let order = [
            format!("held,up,{first}"),
            format!("held,down,{first}"),
            format!("held,up,{second}"),
            format!("held,down,{second}"),
            format!("dead,up,{first}"),
            format!("dead,up,{second}"),
            format!("enabled,up,{first}"),
            format!("enabled,up,{second}"),
        ];
        assert_eq!(keys, order);
        assert!(csv.contains("\nheld,up,cell_a,0,1,-0.001\nheld,up,cell_a,0.6,4,0.005\nheld,up,cell_a,1.2,2,0.003\n"), "{csv}");
        assert!(csv.contains("\nheld,down,cell_a,1.2,2,0.003\nheld,down,cell_a,0.6,3,0.006\nheld,down,cell_a,0,1,-0.001\n"), "{csv}");
        assert!(!csv.contains("sg13g2_ebufn_2"), "{csv}");
        std::fs::remove_dir_all(&dir).ok();
    }
}

#[test]
fn backfeed_held_sweep_without_its_way_down_prints_no_figure() {
    let dir = copy_case("backfeed", "backfeed_no_down");
    let text = std::fs::read_to_string(dir.join("bf_held_cell_a.dat")).unwrap();
    let up: Vec<&str> = text.lines().take(4).collect();
    std::fs::write(dir.join("bf_held_cell_a.dat"), up.join("\n") + "\n").unwrap();
    let run = benchpost(&dir, &["backfeed", "--kit", "sg13g2_ebufn_2", "cell_a", "cell_b"]);
    refused(&run, "bf_held_cell_a.dat");
    assert!(run.stderr.contains("does not rise to one top and fall back"), "{}", run.stderr);
    assert!(!dir.join("backfeed.csv").exists());
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn backfeed_dead_core_sweep_that_falls_prints_no_figure() {
    let dir = copy_case("backfeed", "backfeed_falling");
    let text = std::fs::read_to_string(dir.join("bf_enabled_cell_b.dat")).unwrap();
    let mut lines: Vec<&str> = text.lines().collect();
    lines[1..].reverse();
    std::fs::write(dir.join("bf_enabled_cell_b.dat"), lines.join("\n") + "\n").unwrap();
    let run = benchpost(&dir, &["backfeed", "--kit", "sg13g2_ebufn_2", "cell_a", "cell_b"]);
    refused(&run, "bf_enabled_cell_b.dat");
    assert!(run.stderr.contains("does not rise throughout"), "{}", run.stderr);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn backfeed_without_a_rail_column_prints_no_figure() {
    let dir = copy_case("backfeed", "backfeed_no_vrail");
    let text = std::fs::read_to_string(dir.join("bf_dead_cell_a.dat")).unwrap();
    std::fs::write(dir.join("bf_dead_cell_a.dat"), text.replacen("vrail", "vdd", 1)).unwrap();
    let run = benchpost(&dir, &["backfeed", "--kit", "sg13g2_ebufn_2", "cell_a", "cell_b"]);
    refused(&run, "bf_dead_cell_a.dat");
    assert!(run.stderr.contains("no column vrail"), "{}", run.stderr);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn backfeed_with_a_missing_file_prints_no_figure_and_leaves_no_table() {
    let dir = copy_case("backfeed", "backfeed_missing");
    std::fs::remove_file(dir.join("bf_enabled_cell_b.dat")).unwrap();
    std::fs::write(dir.join("backfeed.csv"), "state,direction,cell,rail_v,pin_na,rail_na\nheld,up,cell_a,0,1,1\n").unwrap();
    let run = benchpost(&dir, &["backfeed", "--kit", "sg13g2_ebufn_2", "cell_a", "cell_b"]);
    refused(&run, "bf_enabled_cell_b.dat");
    assert!(!dir.join("backfeed.csv").exists());
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn backfeed_refuses_cells_twice_kit_as_cell_and_commas_and_leaves_no_table() {
    let dir = copy_case("backfeed", "backfeed_names");
    for (args, message) in BAD_CELLS {
        std::fs::write(dir.join("backfeed.csv"), "state,direction,cell,rail_v,pin_na,rail_na\nheld,up,cell_a,0,1,1\n").unwrap();
        let run = benchpost(&dir, &[&["backfeed"], args].concat());
        refused(&run, message);
        assert!(!dir.join("backfeed.csv").exists(), "{args:?}");
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn floathold_prints_sweep_and_transient() {
    let run = benchpost(&case("floathold"), &["floathold"]);
    assert!(run.ok, "{}", run.stderr);
    assert_eq!(run.stdout, "float_hold_mv = 5.000000e+02\nfloat_hold_tran_mv = 5.045000e+02\n");
}

#[test]
fn floathold_undecided_prints_no_figure() {
    let run = benchpost(&case("floathold_apart"), &["floathold"]);
    refused(&run, "hold_tran.dat");
    assert!(run.stderr.contains("undecided"), "{}", run.stderr);
}

#[test]
fn floathold_with_a_missing_file_prints_no_figure() {
    let dir = copy_case("floathold", "floathold_missing");
    std::fs::remove_file(dir.join("hold_tran.dat")).unwrap();
    refused(&benchpost(&dir, &["floathold"]), "hold_tran.dat");
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn floatremoval_prints_both_zeros_their_difference_and_the_transients() {
    let run = benchpost(&case("floatremoval"), &["floatremoval"]);
    assert!(run.ok, "{}", run.stderr);
    assert_eq!(
        run.stdout,
        "\
rail_high_mv = 6.995000e+02
rail_low_mv = 6.202000e+02
removal_mv = 7.930000e+01
tran_high_mv = 7.003000e+02
tran_high_settled = 1.000000e+00
* rail_high: the transient settled at 700.3 mV, 0.8 mV from the zero of the sweep
tran_low_mv = 6.202000e+02
tran_low_settled = 1.000000e+00
* rail_low: the transient settled at 620.2 mV, 0 mV from the zero of the sweep
"
    );
}

#[test]
fn floatremoval_difference_is_the_same_with_the_rails_exchanged() {
    let dir = copy_case("floatremoval", "floatremoval_exchanged");
    for (from, to) in [("high", "spare"), ("low", "high"), ("spare", "low")] {
        for kind in ["removal_sweep_", "removal_"] {
            std::fs::rename(dir.join(format!("{kind}{from}.dat")), dir.join(format!("{kind}{to}.dat"))).unwrap();
        }
    }
    let run = benchpost(&dir, &["floatremoval"]);
    assert!(run.ok, "{}", run.stderr);
    assert!(run.stdout.starts_with("rail_high_mv = 6.202000e+02\nrail_low_mv = 6.995000e+02\nremoval_mv = 7.930000e+01\n"), "{}", run.stdout);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn floatremoval_unsettled_transient_is_printed_as_such() {
    let dir = copy_case("floatremoval", "floatremoval_unsettled");
    std::fs::write(dir.join("removal_low.dat"), " time            vrail\n 0.0  1.2\n 1.0e-06  0.62\n 4.0e-06  0.6212\n").unwrap();
    let run = benchpost(&dir, &["floatremoval"]);
    assert!(run.ok, "{}", run.stderr);
    assert!(run.stdout.contains("removal_mv = 7.930000e+01\n"), "{}", run.stdout);
    assert!(run.stdout.contains("tran_low_settled = 0.000000e+00\n* rail_low: the transient has not settled"), "{}", run.stdout);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn floatremoval_settled_away_from_the_sweep_prints_no_figure() {
    let dir = copy_case("floatremoval", "floatremoval_apart");
    std::fs::write(dir.join("removal_low.dat"), " time            vrail\n 0.0  1.2\n 1.0e-06  0.6304\n 4.0e-06  0.6303\n").unwrap();
    let run = benchpost(&dir, &["floatremoval"]);
    refused(&run, "removal_low.dat");
    assert!(run.stderr.contains("undecided"), "{}", run.stderr);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn floatremoval_with_a_broken_sweep_prints_no_figure() {
    for (file, text, message) in [
        ("removal_sweep_low.dat", None, "removal_sweep_low.dat"),
        ("removal_sweep_high.dat", Some(" v-sweep inflow\n 1.2 -1e-9\n 0.6 1.0e-O9\n"), "unparsed"),
        ("removal_sweep_high.dat", Some(" v-sweep inflow\n 1.2 -1e-9\n 0.6 -1e-9\n 0.0 -1e-9\n"), "no stable zero"),
        ("removal_sweep_low.dat", Some(" v-sweep inflow\n 1.2 1e-12\n 0.6 -1e-9\n 0.0 1e-9\n"), "beyond"),
        ("removal_high.dat", None, "removal_high.dat"),
    ] {
        let dir = copy_case("floatremoval", "floatremoval_broken");
        match text {
            Some(text) => std::fs::write(dir.join(file), text).unwrap(),
            None => std::fs::remove_file(dir.join(file)).unwrap(),
        }
        let run = benchpost(&dir, &["floatremoval"]);
        refused(&run, file);
        assert!(run.stderr.contains(message), "{}", run.stderr);
        std::fs::remove_dir_all(&dir).ok();
    }
}
