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
pin_held_na = 4.000000e+00
* pin_held: cell_a at 0.6 V
rail_held_na = 7.000000e-03
* rail_held: cell_b at 1.2 V, the last point of the sweep, so rail_held_na is only a lower bound on the peak
pin_dead_na = 8.000000e+00
* pin_dead: cell_b at 1.2 V, the last point of the sweep, so pin_dead_na is only a lower bound on the peak
rail_dead_na = 4.000000e-02
* rail_dead: cell_b at 0 V
pin_na = 8.000000e+00
* pin: dead, cell_b at 1.2 V, the last point of the sweep, so pin_na is only a lower bound on the peak
kit_pin_held_na = 5.000000e-01
kit_rail_held_na = 3.000000e-04
kit_pin_dead_na = 2.000000e+01
kit_rail_dead_na = 1.000000e-03
";
    for (tag, cells) in [("ab", ["cell_a", "cell_b"]), ("ba", ["cell_b", "cell_a"])] {
        let dir = copy_case("backfeed", &format!("backfeed_{tag}"));
        let run = benchpost(&dir, &["backfeed", "--kit", "sg13g2_ebufn_2", cells[0], cells[1]]);
        assert!(run.ok, "{}", run.stderr);
        assert_eq!(run.stdout, expected);

        // held before dead, cells in argument order before the kit cell
        let csv = std::fs::read_to_string(dir.join("backfeed.csv")).unwrap();
        let lines: Vec<&str> = csv.lines().collect();
        assert_eq!(lines.len(), 1 + 2 * 2 * 3);
        assert_eq!(lines[0], "state,cell,rail_v,pin_na,rail_na");
        let keys: Vec<String> = lines[1..].iter().step_by(3).map(|l| l.split(',').take(2).collect::<Vec<_>>().join(",")).collect();
        let [first, second] = cells;
        let order = [format!("held,{first}"), format!("held,{second}"), format!("dead,{first}"), format!("dead,{second}")];
        assert_eq!(keys, order);
        assert!(csv.contains("\nheld,cell_a,0,1,-0.001\nheld,cell_a,0.6,4,0.005\nheld,cell_a,1.2,2,0.003\n"), "{csv}");
        assert!(!csv.contains("sg13g2_ebufn_2"), "{csv}");
        std::fs::remove_dir_all(&dir).ok();
    }
}

#[test]
fn backfeed_with_a_missing_file_prints_no_figure_and_leaves_no_table() {
    let dir = copy_case("backfeed", "backfeed_missing");
    std::fs::remove_file(dir.join("bf_dead_cell_b.dat")).unwrap();
    std::fs::write(dir.join("backfeed.csv"), "state,cell,rail_v,pin_na,rail_na\nheld,cell_a,0,1,1\n").unwrap();
    let run = benchpost(&dir, &["backfeed", "--kit", "sg13g2_ebufn_2", "cell_a", "cell_b"]);
    refused(&run, "bf_dead_cell_b.dat");
    assert!(!dir.join("backfeed.csv").exists());
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn backfeed_refuses_cells_twice_kit_as_cell_and_commas_and_leaves_no_table() {
    let dir = copy_case("backfeed", "backfeed_names");
    for (args, message) in BAD_CELLS {
        std::fs::write(dir.join("backfeed.csv"), "state,cell,rail_v,pin_na,rail_na\nheld,cell_a,0,1,1\n").unwrap();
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
fn floatremoval_prints_both_ends_and_their_difference() {
    let run = benchpost(&case("floatremoval"), &["floatremoval"]);
    assert!(run.ok, "{}", run.stderr);
    assert_eq!(run.stdout, "rail_high_mv = 6.995000e+02\nrail_low_mv = 6.202000e+02\nremoval_mv = 7.930000e+01\n");
}

#[test]
fn floatremoval_unsettled_prints_no_figure() {
    let dir = copy_case("floatremoval", "floatremoval_unsettled");
    std::fs::write(dir.join("removal_low.dat"), " time            vrail\n 0.0  0.0\n 1.0e-06  0.62\n 4.0e-06  0.6212\n").unwrap();
    let run = benchpost(&dir, &["floatremoval"]);
    refused(&run, "removal_low.dat");
    assert!(run.stderr.contains("not settled"), "{}", run.stderr);
    std::fs::remove_dir_all(&dir).ok();
}
