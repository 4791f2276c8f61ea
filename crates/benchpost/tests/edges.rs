//! The edges bench against its own waveforms, a doubled load and a long hold, on the schematics at tt, 25 C.

use common::{figure, repo, Cells, Models};
use std::path::{Path, PathBuf};

mod common;

/// The bench deck as signoff runs it at tt, 25 C, with its text passed through `edit`.
fn run_bench(work: &Path, name: &str, edit: impl Fn(&str) -> String) -> (PathBuf, String) {
    let deck = edit(&common::read("benches/edges.sp"));
    common::run_as_bench(work, name, Cells::SchematicsAndStandardCells, &deck, "")
}

fn work(tag: &str) -> PathBuf {
    common::work("edges", tag)
}

/// Columns of a wrdata file, by name.
struct Waves {
    names: Vec<String>,
    rows: Vec<Vec<f64>>,
}

impl Waves {
    fn read(path: &Path) -> Waves {
        let text = std::fs::read_to_string(path).unwrap();
        let mut lines = text.lines().filter(|l| !l.trim().is_empty());
        let names = lines.next().unwrap().split_whitespace().map(str::to_string).collect();
        let rows = lines.map(|l| l.split_whitespace().map(|f| f.parse().unwrap()).collect()).collect();
        Waves { names, rows }
    }

    fn column(&self, name: &str) -> Vec<f64> {
        let k = self.names.iter().position(|n| n == name).unwrap_or_else(|| panic!("no column {name}"));
        self.rows.iter().map(|r| r[k]).collect()
    }

    /// Time of the nth crossing (1-based) of `level` in the given direction, after `from`.
    fn crossing(&self, name: &str, level: f64, rising: bool, nth: usize, from: f64) -> f64 {
        let (time, value) = (self.column("time"), self.column(name));
        let mut seen = 0;
        for k in 1..time.len() {
            let (a, b) = (value[k - 1] - level, value[k] - level);
            let crossed = if rising { a < 0.0 && b >= 0.0 } else { a > 0.0 && b <= 0.0 };
            if crossed && time[k] > from {
                seen += 1;
                if seen == nth {
                    return time[k - 1] + (time[k] - time[k - 1]) * a / (a - b);
                }
            }
        }
        panic!("{name} crosses {level} V {} fewer than {nth} times after {from} s", if rising { "upward" } else { "downward" });
    }

    fn peak(&self, name: &str, from: f64, to: f64) -> f64 {
        let (time, value) = (self.column("time"), self.column(name));
        time.iter().zip(&value).filter(|(t, _)| **t >= from && **t <= to).map(|(_, v)| *v).fold(f64::NEG_INFINITY, f64::max)
    }

    /// Charge drawn from a supply whose source current is `name`, by the trapezoid rule.
    fn charge(&self, name: &str, from: f64, to: f64) -> f64 {
        let (time, current) = (self.column("time"), self.column(name));
        let mut sum = 0.0;
        for k in 1..time.len() {
            if time[k - 1] >= from && time[k] <= to {
                sum -= 0.5 * (current[k] + current[k - 1]) * (time[k] - time[k - 1]);
            }
        }
        sum
    }
}

fn close(name: &str, figure: f64, second: f64, share: f64) {
    println!("{name}: bench {figure:.4}, second {second:.4}");
    assert!(second.abs() > 0.0 && ((figure - second) / second).abs() < share, "{name}: bench {figure} against {second}");
}

#[test]
fn figures_match_their_waveforms() {
    let work = work("waves");
    let (_, log) = run_bench(&work, "bench", |deck| deck.to_string());
    let control = std::fs::read_to_string(repo().join("tests/cases/edges/waves.control")).unwrap();
    let (folder, _) = run_bench(&work, "waves", |deck| format!("{}{control}", deck.split(".control").next().unwrap()));
    let waves = Waves::read(&folder.join("edges_waves.dat"));
    let half = 0.6;

    // delays at 50 %, each from its own edge
    let delay = |input: &str, in_rising: bool, in_nth: usize, out_rising: bool, out_nth: usize| {
        let start = waves.crossing(input, half, in_rising, in_nth, 0.0);
        (waves.crossing("v(z)", half, out_rising, out_nth, start) - start) * 1e12
    };
    let a_rise = delay("v(a)", true, 1, true, 1);
    let a_fall = delay("v(a)", false, 1, false, 1);
    let en_fall = delay("v(teb)", false, 1, false, 1);
    let en_rise = delay("v(teb)", false, 2, true, 1);
    close("a_rise_ps", figure(&log, "a_rise_ps"), a_rise, 0.01);
    close("a_fall_ps", figure(&log, "a_fall_ps"), a_fall, 0.01);
    close("en_rise_ps", figure(&log, "en_rise_ps"), en_rise, 0.01);
    close("en_fall_ps", figure(&log, "en_fall_ps"), en_fall, 0.01);
    // a swapped edge must show: each pair lies further apart than twice the 1 % tolerance
    assert!((en_rise / en_fall - 1.0).abs() > 0.02 && (a_rise / a_fall - 1.0).abs() > 0.02);

    // bus levels and charge
    close("push_mv", figure(&log, "push_mv"), (waves.peak("v(z)", 7e-9, 13e-9) - 1.2) * 1e3, 0.02);
    let glitch = waves.peak("v(zeh)", 21.9e-9, 25e-9).max(waves.peak("v(zel)", 21.9e-9, 25e-9));
    close("glitch_mv", figure(&log, "glitch_mv"), glitch * 1e3, 0.02);
    let drifted = waves.charge("i(vdd_eh)", 21.9e-9, 25e-9).max(waves.charge("i(vdd_el)", 21.9e-9, 25e-9));
    let crowbar = (drifted - waves.charge("i(vdd_ec)", 21.9e-9, 25e-9)) * 1e15;
    close("crowbar_fc", figure(&log, "crowbar_fc"), crowbar, 0.05);
    std::fs::remove_dir_all(&work).ok();
}

/// The enable delays were more than 10 % apart with the NAND pre-driver. With the ND inverter they lie about 8 %
/// apart at tt, 25 C, which the test above still tells apart, but no longer by that margin.
#[test]
#[ignore = "listed miss: the enable delays lie less than 10 % apart"]
fn enable_delays_lie_ten_percent_apart() {
    let work = work("enable_gap");
    let (_, log) = run_bench(&work, "bench", |deck| deck.to_string());
    let (en_rise, en_fall) = (figure(&log, "en_rise_ps"), figure(&log, "en_fall_ps"));
    assert!((en_rise / en_fall - 1.0).abs() > 0.1, "{en_rise} ps against {en_fall} ps");
    std::fs::remove_dir_all(&work).ok();
}

#[test]
fn push_is_charge_shared_with_the_load() {
    // The push is the gate charge of MP shared between Z and PS, so doubling the load should take it to
    // (39 fF + C_PS) / (78 fF + C_PS), about 0.55 with C_PS near 8 fF.
    let work = work("load");
    let (_, single) = run_bench(&work, "single", |deck| deck.to_string());
    let (_, double) = run_bench(&work, "double", |deck| deck.replace(".param cl = 39f", ".param cl = 78f"));
    let (one, two) = (figure(&single, "push_mv"), figure(&double, "push_mv"));
    println!("push at 39 fF {one:.1} mV, at 78 fF {two:.1} mV");
    assert!(one > 0.0 && two / one > 0.45 && two / one < 0.65, "{two} mV against {one} mV");
    std::fs::remove_dir_all(&work).ok();
}

#[test]
fn operating_point_is_the_long_hold() {
    let work = work("hold");
    let log = common::run_case(&work.join("hold"), Cells::SchematicsAndStandardCells, "edges/drift_hold", Models::Paths("MODELS_LV", "MODELS_HV"));
    let (fresh, half, hold, op) = (figure(&log, "k_fresh"), figure(&log, "k_half"), figure(&log, "k_hold"), figure(&log, "k_op"));
    println!("K fresh {fresh:.3} V, after 0.5 s {half:.3} V, after 1 s {hold:.3} V, operating point {op:.3} V, GP {:.3} V", figure(&log, "gp_hold"));
    assert!((hold - half).abs() < 0.002, "K still moves: {half} V then {hold} V");
    assert!((hold - op).abs() < 0.01, "{hold} V after the hold against {op} V");
    assert!((op - fresh).abs() > 0.1, "K hardly drifts, so the hold proves nothing");
    assert!(figure(&log, "gp_hold") > 1.19);
    std::fs::remove_dir_all(&work).ok();
}
