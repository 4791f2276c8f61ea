//! Folding search: candidates side by side in one GDS, one kit DRC run, markers mapped back.

use std::path::{Path, PathBuf};
use std::process::Command;

use layout::{Cell, Coord};

/// Space between candidates in the search layout.
pub const CANDIDATE_GAP: Coord = 10_000;

#[derive(Clone, Debug, PartialEq)]
pub struct Marker {
    pub rule: String,
    /// First point of the marker, in um.
    pub x: f64,
    pub y: f64,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Verdict {
    Clean,
    Dirty(Vec<String>),
    NotRun,
    Failed(String),
}

impl Verdict {
    /// Verdict of a candidate from the rules its markers broke.
    pub fn from_rules(rules: Vec<String>) -> Verdict {
        if rules.is_empty() {
            Verdict::Clean
        } else {
            Verdict::Dirty(rules)
        }
    }

    pub fn text(&self) -> String {
        match self {
            Verdict::Clean => "clean".into(),
            Verdict::Dirty(rules) => format!("DRC: {}", rules.join(", ")),
            Verdict::NotRun => "not run (beyond the candidate count)".into(),
            Verdict::Failed(reason) => format!("not drawn: {reason}"),
        }
    }
}

/// Placement of candidates in the search layout: left edge and width, nm.
pub fn offsets(widths: &[Coord]) -> Vec<Coord> {
    let mut x = 0;
    widths
        .iter()
        .map(|w| {
            let here = x;
            x += w + CANDIDATE_GAP;
            here
        })
        .collect()
}

pub fn search_cell(name: &str, cells: &[&Cell], widths: &[Coord]) -> Cell {
    let mut top = Cell::new(name);
    for (cell, x) in cells.iter().zip(offsets(widths)) {
        let moved = cell.translated(x, 0);
        top.rects.extend(moved.rects);
        top.labels.extend(moved.labels);
    }
    top
}

/// Reads the items of a KLayout report database (.lyrdb).
pub fn read_markers(path: &Path) -> Result<Vec<Marker>, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    if !text.contains("<report-database>") || !text.trim_end().ends_with("</report-database>") {
        return Err(format!("{}: not a complete report database", path.display()));
    }
    let mut markers = Vec::new();
    let items = match text.split_once("<items>") {
        Some((_, rest)) => rest
            .split_once("</items>")
            .ok_or_else(|| format!("{}: unterminated items", path.display()))?
            .0,
        None => {
            if text.contains("<items/>") {
                return Ok(markers);
            }
            return Err(format!("{}: no items section", path.display()));
        }
    };
    for item in items.split("<item>").skip(1) {
        let rule = between(item, "<category>", "</category>")
            .ok_or_else(|| format!("{}: item without category", path.display()))?
            .trim()
            .trim_matches('\'')
            .to_string();
        let value = between(item, "<value>", "</value>")
            .ok_or_else(|| format!("{}: item {rule} without value", path.display()))?;
        let (x, y) = first_point(value)
            .ok_or_else(|| format!("{}: item {rule}: unreadable value '{value}'", path.display()))?;
        markers.push(Marker { rule, x, y });
    }
    Ok(markers)
}

fn between<'a>(text: &'a str, open: &str, close: &str) -> Option<&'a str> {
    let start = text.find(open)? + open.len();
    let end = text[start..].find(close)? + start;
    Some(&text[start..end])
}

/// First coordinate pair of a value such as "polygon: (1.2,3.4;...)" or "edge-pair: (...)|(...)".
fn first_point(value: &str) -> Option<(f64, f64)> {
    let open = value.find('(')?;
    let rest = &value[open + 1..];
    let end = rest.find([';', ')'])?;
    let (x, y) = rest[..end].split_once(',')?;
    Some((x.trim().parse().ok()?, y.trim().parse().ok()?))
}

/// Rules broken by each candidate; a marker outside every candidate is an error.
pub fn map_markers(markers: &[Marker], widths: &[Coord]) -> Result<Vec<Vec<String>>, String> {
    let starts = offsets(widths);
    let mut broken: Vec<Vec<String>> = vec![Vec::new(); widths.len()];
    for m in markers {
        let x = (m.x * 1000.0).round() as Coord;
        let owner = starts
            .iter()
            .zip(widths)
            .position(|(start, w)| x >= start - CANDIDATE_GAP / 2 && x <= start + w + CANDIDATE_GAP / 2)
            .ok_or_else(|| format!("marker {} at x = {} um lies outside every candidate", m.rule, m.x))?;
        if !broken[owner].contains(&m.rule) {
            broken[owner].push(m.rule.clone());
        }
    }
    for rules in &mut broken {
        rules.sort();
    }
    Ok(broken)
}

/// Index of the narrowest clean candidate; candidates come sorted by width.
pub fn pick(widths: &[Coord], verdicts: &[Verdict]) -> Option<usize> {
    (0..widths.len())
        .filter(|&k| verdicts[k] == Verdict::Clean)
        .min_by_key(|&k| (widths[k], k))
}

pub fn drc_script(pdk_root: &Path) -> PathBuf {
    pdk_root.join("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
}

/// Runs the kit's KLayout deck once, without density rules, and reads every marker.
pub fn run_drc(pdk_root: &Path, gds: &Path, top: &str, run_dir: &Path) -> Result<Vec<Marker>, String> {
    run_drc_script(&drc_script(pdk_root), gds, top, run_dir)
}

// Verdict lines of run_drc.py. It exits 1 on violations as well as on a crash, so the exit code
// alone cannot tell a dirty layout from a run that never finished.
const PASSED: &str = "KLayout DRC Check Passed";
const VIOLATIONS: &str = "KLayout DRC Check Failed: Violations were detected";
const RULES_LINE: &str = "Violated rules are";
const ERROR_LEVEL: &str = "| ERROR   |";

/// Runs `script` as the kit's run_drc.py and reads the merged report of the main and the
/// sg13g2_maximal decks. A run whose exit, log and report do not tell one complete story fails.
pub fn run_drc_script(script: &Path, gds: &Path, top: &str, run_dir: &Path) -> Result<Vec<Marker>, String> {
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into());
    if run_dir.exists() {
        std::fs::remove_dir_all(run_dir).map_err(|e| format!("{}: {e}", run_dir.display()))?;
    }
    std::fs::create_dir_all(run_dir).map_err(|e| format!("{}: {e}", run_dir.display()))?;
    let output = Command::new(&python)
        .arg(script)
        .arg(format!("--path={}", gds.display()))
        .arg(format!("--topcell={top}"))
        .arg(format!("--run_dir={}", run_dir.display()))
        .arg("--no_density")
        .arg("--mp=1")
        .output()
        .map_err(|e| format!("cannot start {python}: {e}"))?;
    let log = [output.stdout.as_slice(), output.stderr.as_slice()].concat();
    std::fs::write(run_dir.join("run_drc.out"), &log).map_err(|e| format!("{}: {e}", run_dir.display()))?;
    let failed = |why: String| format!("kit DRC in {}: {why}; see run_drc.out there", run_dir.display());

    let stem = gds.file_stem().and_then(|s| s.to_str()).ok_or_else(|| failed("no GDS file name".into()))?;
    let full = run_dir.join(format!("{stem}_{top}_full.lyrdb"));
    let mut reports: Vec<PathBuf> = std::fs::read_dir(run_dir)
        .map_err(|e| failed(e.to_string()))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "lyrdb"))
        .collect();
    reports.sort();
    let violations = judge_run(output.status.code(), &String::from_utf8_lossy(&log), &reports, &full).map_err(failed)?;
    let markers = read_markers(&full).map_err(failed)?;
    if markers.is_empty() == violations {
        return Err(failed(format!(
            "the log {} violations but the merged report holds {} markers",
            if violations { "reports" } else { "reports no" },
            markers.len()
        )));
    }
    Ok(markers)
}

/// Whether a finished run reported violations. The run must exit 0 with the passed line or 1 with
/// the violations block, log no other error, and leave the merged report `full` as its only report.
pub fn judge_run(exit: Option<i32>, log: &str, reports: &[PathBuf], full: &Path) -> Result<bool, String> {
    if log.contains("Traceback") {
        return Err("the script raised an exception".into());
    }
    let stray: Vec<&str> = log
        .lines()
        .filter_map(|l| l.split_once(ERROR_LEVEL).map(|(_, message)| message.trim()))
        .filter(|m| !(m.chars().all(|c| c == '=') || m.contains(VIOLATIONS) || m.starts_with(RULES_LINE)))
        .collect();
    if let Some(first) = stray.first() {
        return Err(format!("the log holds an error: {first}"));
    }
    let passed = log.lines().filter(|l| l.contains(PASSED)).count();
    let dirty = log.lines().filter(|l| l.contains(VIOLATIONS)).count();
    let violations = match (exit, passed, dirty) {
        (Some(0), 1, 0) => false,
        (Some(1), 0, 1) => true,
        (code, _, _) => {
            return Err(format!(
                "exit {code:?} with {passed} passed and {dirty} violation verdicts in the log, not one verdict that matches the exit"
            ))
        }
    };
    if reports != [full.to_path_buf()] {
        let names: Vec<String> =
            reports.iter().map(|p| p.file_name().unwrap_or_default().to_string_lossy().into_owned()).collect();
        return Err(format!(
            "expected only the merged report {}, found [{}]",
            full.file_name().unwrap_or_default().to_string_lossy(),
            names.join(", ")
        ));
    }
    Ok(violations)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/folding").join(name)
    }

    // The fixtures hold two candidates, 6.24 um and 6.72 um wide, at x = 0 and 16.24 um.
    const NARROW: Coord = 6240;
    const WIDE: Coord = 6720;

    #[test]
    fn clean_wider_candidate_is_kept_over_dirty_narrow_one() {
        let markers = read_markers(&case("narrow_dirty.lyrdb")).unwrap();
        let broken = map_markers(&markers, &[NARROW, WIDE]).unwrap();
        assert_eq!(broken[0], vec!["M1.b".to_string(), "NW.b1".to_string()]);
        assert!(broken[1].is_empty());
        let verdicts: Vec<Verdict> = broken.into_iter().map(Verdict::from_rules).collect();
        assert_eq!(pick(&[NARROW, WIDE], &verdicts), Some(1));
    }

    #[test]
    fn clean_narrow_candidate_is_kept_over_dirty_wide_one() {
        let markers = read_markers(&case("wide_dirty.lyrdb")).unwrap();
        let broken = map_markers(&markers, &[NARROW, WIDE]).unwrap();
        assert!(broken[0].is_empty());
        assert_eq!(broken[1], vec!["Gat.b".to_string()]);
        let verdicts: Vec<Verdict> = broken.into_iter().map(Verdict::from_rules).collect();
        assert_eq!(pick(&[NARROW, WIDE], &verdicts), Some(0));
    }

    #[test]
    fn narrowest_clean_candidate_wins_in_either_order() {
        let clean = vec![Verdict::Clean, Verdict::Clean];
        assert_eq!(pick(&[NARROW, WIDE], &clean), Some(0));
        assert_eq!(pick(&[WIDE, NARROW], &clean), Some(1));
    }

    #[test]
    fn no_clean_candidate_keeps_nothing() {
        let verdicts = vec![Verdict::Dirty(vec!["M1.b".into()]), Verdict::NotRun];
        assert_eq!(pick(&[NARROW, WIDE], &verdicts), None);
    }

    #[test]
    fn unreadable_marker_file_fails() {
        assert!(read_markers(&case("garbled.lyrdb")).is_err());
        assert!(read_markers(&case("truncated.lyrdb")).is_err());
        assert!(read_markers(&case("absent.lyrdb")).is_err());
    }

    #[test]
    fn marker_outside_every_candidate_fails() {
        let markers = vec![Marker { rule: "M1.b".into(), x: 40.0, y: 1.0 }];
        assert!(map_markers(&markers, &[NARROW, WIDE]).is_err());
    }

    #[test]
    fn clean_report_has_no_markers() {
        assert!(read_markers(&case("clean.lyrdb")).unwrap().is_empty());
    }

    // stand-ins for run_drc.py in tests/cases/folding/drc, run on an empty GDS path
    fn stand_in(script: &str) -> Result<Vec<Marker>, String> {
        let run_dir = std::env::temp_dir().join(format!("cellgen_drc_{script}_{}", std::process::id()));
        let result = run_drc_script(&case("drc").join(format!("{script}.py")), Path::new("/nonexistent/cand.gds"), "cand_search", &run_dir);
        if let Err(message) = &result {
            assert!(message.contains(&run_dir.display().to_string()), "{message}");
        }
        std::fs::remove_dir_all(&run_dir).ok();
        result
    }

    #[test]
    fn complete_runs_are_read() {
        assert!(stand_in("clean").unwrap().is_empty());
        assert_eq!(stand_in("violations").unwrap().len(), 3);
    }

    #[test]
    fn crashed_second_deck_fails_the_search() {
        let message = stand_in("partial_crash").unwrap_err();
        assert!(message.contains("exception"), "{message}");
    }

    #[test]
    fn clean_exit_without_the_merged_report_fails() {
        let message = stand_in("no_full_report").unwrap_err();
        assert!(message.contains("cand_cand_search_full.lyrdb"), "{message}");
    }

    #[test]
    fn logged_error_or_mismatched_verdict_fails() {
        assert!(stand_in("merge_skipped").unwrap_err().contains("Error parsing"));
        assert!(stand_in("passed_with_markers").unwrap_err().contains("markers"));
        assert!(stand_in("exit_two").unwrap_err().contains("exit Some(2)"));
    }

    #[test]
    fn verdict_must_match_the_exit() {
        let full = PathBuf::from("x_full.lyrdb");
        let reports = [full.clone()];
        let passed = "a | INFO    | --- KLayout DRC Check Passed: No DRC violations ---\n";
        let dirty = "a | ERROR   | ====\na | ERROR   | KLayout DRC Check Failed: Violations were detected in the layout.\n\
                     a | ERROR   | Violated rules are : {'M1.b'}\n";
        assert_eq!(judge_run(Some(0), passed, &reports, &full), Ok(false));
        assert_eq!(judge_run(Some(1), dirty, &reports, &full), Ok(true));
        assert!(judge_run(Some(1), passed, &reports, &full).is_err());
        assert!(judge_run(Some(0), dirty, &reports, &full).is_err());
        assert!(judge_run(None, passed, &reports, &full).is_err());
        assert!(judge_run(Some(0), "", &reports, &full).is_err());
        assert!(judge_run(Some(0), &format!("{passed}{passed}"), &reports, &full).is_err());
        let extra = [PathBuf::from("x_main.lyrdb"), full.clone()];
        assert!(judge_run(Some(0), passed, &extra, &full).is_err());
        assert!(judge_run(Some(0), passed, &[], &full).is_err());
    }
}
