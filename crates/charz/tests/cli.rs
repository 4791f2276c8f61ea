//! charz refuses missing or broken inputs and then writes no Liberty file.

use std::path::PathBuf;
use std::process::Command;

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn scratch(tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("charz_cli_{tag}_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Runs charz at tt on the committed LEF; returns success, its message and whether a Liberty file was written.
fn charz(netlists: &PathBuf, extra: &[&str], out: &PathBuf) -> (bool, String, bool) {
    let run = Command::new(env!("CARGO_BIN_EXE_charz"))
        .current_dir(repo())
        .args(["--jobs", "2", "--lef", "lef", "--netlists"])
        .arg(netlists)
        .arg("--work")
        .arg(out.join("work"))
        .arg("--out")
        .arg(out.join("lib"))
        .args(extra)
        .output()
        .unwrap();
    let written = out.join("lib").exists();
    (run.status.success(), String::from_utf8_lossy(&run.stderr).to_string(), written)
}

#[test]
fn missing_netlist_fails() {
    let dir = scratch("missing");
    let (ok, message, written) = charz(&dir, &["--corner", "tt", "ipso_ebufn_fs_4"], &dir);
    assert!(!ok && message.contains("no extracted netlist"), "{message}");
    assert!(!written);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn unknown_corner_fails() {
    let dir = scratch("corner");
    let (ok, message, written) = charz(&dir, &["--corner", "zz", "ipso_ebufn_fs_4"], &dir);
    assert!(!ok && message.contains("no corner zz"), "{message}");
    assert!(!written);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn cell_without_function_file_fails() {
    let dir = scratch("function");
    let cell = dir.join("cells/ipso_wellbias_1");
    std::fs::create_dir_all(&cell).unwrap();
    std::fs::copy(repo().join("cells/ipso_wellbias_1/ipso_wellbias_1.spice"), cell.join("ipso_wellbias_1.spice")).unwrap();
    let run = Command::new(env!("CARGO_BIN_EXE_charz"))
        .current_dir(&dir)
        .arg("--limits")
        .arg(repo().join("signoff/ipso.limits.toml"))
        .arg("--lef")
        .arg(repo().join("lef"))
        .args(["--corner", "tt", "ipso_wellbias_1"])
        .output()
        .unwrap();
    let message = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success() && message.contains("liberty.toml"), "{message}");
    assert!(!dir.join("build").exists());
    std::fs::remove_dir_all(&dir).ok();
}

/// A netlist that ngspice cannot simulate voids every run.
#[test]
fn broken_netlist_fails() {
    let dir = scratch("broken");
    std::fs::write(
        dir.join("ipso_wellbias_1.spice"),
        ".subckt ipso_wellbias_1 VBIAS VDD VSS\nX0 VBIAS GB VDD VBIAS sg13_lv_nofet w=2u l=0.13u\n.ends\n",
    )
    .unwrap();
    let (ok, message, written) = charz(&dir, &["--corner", "tt", "ipso_wellbias_1"], &dir);
    assert!(!ok && message.contains("nothing written"), "{message}");
    assert!(!written);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn kit_cell_without_function_file_fails() {
    let dir = scratch("kit_function");
    let run = Command::new(env!("CARGO_BIN_EXE_charz"))
        .current_dir(&dir)
        .arg("--limits")
        .arg(repo().join("signoff/ipso.limits.toml"))
        .args(["--kit", "--corner", "tt", "sg13g2_ebufn_4"])
        .output()
        .unwrap();
    let message = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success() && message.contains("kit/sg13g2_ebufn_4/liberty.toml"), "{message}");
    assert!(!dir.join("build").exists());
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn cell_not_in_the_kit_fails() {
    let dir = scratch("nokit");
    let (ok, message, written) = charz(&dir, &["--kit", "--corner", "tt", "nokit_buf_1"], &dir);
    assert!(!ok && message.contains("no .subckt nokit_buf_1 line"), "{message}");
    assert!(!written);
    std::fs::remove_dir_all(&dir).ok();
}
