//! benchpost wellbias as the sign-off tool runs it, on a hand-written run folder.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn case() -> PathBuf {
    repo().join("tests/cases/benchpost/wellbias")
}

/// A copy of the case folder with `file` replaced by `text`, or left out where `text` is None.
fn broken(tag: &str, file: &str, text: Option<&str>) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("benchpost_wellbias_cli_{tag}_{}", std::process::id()));
    std::fs::remove_dir_all(&dir).ok();
    std::fs::create_dir_all(&dir).unwrap();
    for name in ["wb_live.dat", "wb_powerup.dat"] {
        std::fs::copy(case().join(name), dir.join(name)).unwrap();
    }
    match text {
        Some(text) => std::fs::write(dir.join(file), text).unwrap(),
        None => std::fs::remove_file(dir.join(file)).unwrap(),
    }
    dir
}

fn benchpost(dir: &Path, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_benchpost")).current_dir(repo()).env("SIGNOFF_DIR", dir).args(args).output().unwrap()
}

fn refused(out: &Output, what: &str) {
    let (stdout, stderr) = (String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(!out.status.success(), "accepted: {stdout}");
    assert!(stdout.is_empty(), "{stdout}");
    assert!(stderr.contains(what), "{stderr}");
}

#[test]
fn figures_of_a_run_folder() {
    let out = benchpost(&case(), &["wellbias"]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));

    // 20 mV at 1.5 us falls to 10 uV at 2 us, so VBIAS comes within 10 mV at 1.5 us + 0.5 us * 10/19.99
    let expected = "\
bias_en_low_mv = 2.000000e-02
bias_en_high_mv = -3.000000e-02
bias_dis_low_mv = 1.000000e-02
bias_dis_high_mv = 5.000000e-03
bias_powerup_mv = 4.000000e-02
* bias_powerup: VBIAS last more than 10 mV from VDD 0.75 us after the ramp's end
bias_live_mv = 4.000000e-02
* bias_live: power-up
bias_quiescent_na = 4.000000e-01
* bias_quiescent: disabled, bus low
";
    assert_eq!(String::from_utf8(out.stdout).unwrap(), expected);
}

#[test]
fn missing_files_are_refused() {
    for file in ["wb_live.dat", "wb_powerup.dat"] {
        let dir = broken("missing", file, None);
        refused(&benchpost(&dir, &["wellbias"]), file);
        std::fs::remove_dir_all(&dir).ok();
    }
}

#[test]
fn garbled_files_are_refused() {
    let cases = [
        ("wb_live.dat", " vbias gap_en_low\n 1.2 1e-5\n", "gap_en_high"),
        ("wb_live.dat", "", "empty"),
        ("wb_powerup.dat", " time ramp gap\n 0 0 0\n 1e-6 1.2 0.x\n", "unparsed"),
        ("wb_powerup.dat", " time ramp gap\n 0 0 0\n 1e-6 0.6 0\n 2e-6 1.2 0\n", "less than"),
    ];
    for (file, text, what) in cases {
        let dir = broken("garbled", file, Some(text));
        refused(&benchpost(&dir, &["wellbias"]), what);
        std::fs::remove_dir_all(&dir).ok();
    }
}

#[test]
fn arguments_are_refused() {
    refused(&benchpost(&case(), &["wellbias", "extra"]), "usage");
}
