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
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into());
    if run_dir.exists() {
        std::fs::remove_dir_all(run_dir).map_err(|e| format!("{}: {e}", run_dir.display()))?;
    }
    std::fs::create_dir_all(run_dir).map_err(|e| format!("{}: {e}", run_dir.display()))?;
    let output = Command::new(&python)
        .arg(drc_script(pdk_root))
        .arg(format!("--path={}", gds.display()))
        .arg(format!("--topcell={top}"))
        .arg(format!("--run_dir={}", run_dir.display()))
        .arg("--no_density")
        .arg("--mp=1")
        .output()
        .map_err(|e| format!("cannot start {python}: {e}"))?;
    std::fs::write(run_dir.join("run_drc.out"), [output.stdout.as_slice(), output.stderr.as_slice()].concat())
        .map_err(|e| format!("{}: {e}", run_dir.display()))?;
    let mut reports: Vec<PathBuf> = std::fs::read_dir(run_dir)
        .map_err(|e| format!("{}: {e}", run_dir.display()))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "lyrdb"))
        .collect();
    reports.sort();
    if reports.is_empty() {
        return Err(format!(
            "kit DRC wrote no report (exit {:?}); see {}",
            output.status.code(),
            run_dir.join("run_drc.out").display()
        ));
    }
    let mut markers = Vec::new();
    for report in reports {
        markers.extend(read_markers(&report)?);
    }
    Ok(markers)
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
}
