//! Reads the files that ngspice writes with wrdata under wr_singlescale and wr_vecnames.

use std::path::{Path, PathBuf};

pub struct Table {
    pub path: PathBuf,
    names: Vec<String>,
    columns: Vec<Vec<f64>>,
}

impl Table {
    /// Reads a table with the sweep column `sweep` and every column in `wanted`.
    /// The sweep must be strictly monotonic, and two data rows at least are needed.
    pub fn read(path: &Path, sweep: &str, wanted: &[&str]) -> Result<Table, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        Table::parse(path, &text, sweep, wanted)
    }

    /// As `read`, on text already in hand; `path` only names the file in errors.
    pub fn parse(path: &Path, text: &str, sweep: &str, wanted: &[&str]) -> Result<Table, String> {
        let fail = |what: String| format!("{}: {what}", path.display());
        let named: Vec<&str> = std::iter::once(sweep).chain(wanted.iter().copied()).collect();
        let (names, columns, line_of_row) = parse_rows(path, text, &named)?;
        if line_of_row.len() < 2 {
            return Err(fail(format!("{} data rows, two at least are needed", line_of_row.len())));
        }

        // sweep order
        let table = Table { path: path.to_path_buf(), names, columns };
        let values = table.column(sweep)?;
        let rising = values[1] > values[0];
        for k in 1..values.len() {
            let step = values[k] - values[k - 1];
            if (rising && step <= 0.0) || (!rising && step >= 0.0) {
                return Err(fail(format!("line {}: {sweep} is not monotonic", line_of_row[k])));
            }
        }
        Ok(table)
    }

    pub fn column(&self, name: &str) -> Result<&[f64], String> {
        match self.names.iter().position(|n| n == name) {
            Some(k) => Ok(&self.columns[k]),
            None => Err(self.fail(&format!("no column {name}"))),
        }
    }

    pub fn rows(&self) -> usize {
        self.columns[0].len()
    }

    /// An error message that names this file.
    pub fn fail(&self, what: &str) -> String {
        format!("{}: {what}", self.path.display())
    }
}

/// Reads a file that wrdata writes after an operating point: a header and exactly one row.
/// Returns the values of `wanted` in their order; other columns are ignored.
pub fn read_point(path: &Path, wanted: &[&str]) -> Result<Vec<f64>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse_point(path, &text, wanted)
}

/// As `read_point`, on text already in hand; `path` only names the file in errors.
pub fn parse_point(path: &Path, text: &str, wanted: &[&str]) -> Result<Vec<f64>, String> {
    let (names, columns, line_of_row) = parse_rows(path, text, wanted)?;
    match line_of_row.len() {
        1 => {}
        0 => return Err(format!("{}: no data row", path.display())),
        _ => return Err(format!("{}: more than one data row, where an operating point has one", path.display())),
    }
    Ok(wanted.iter().map(|w| columns[names.iter().position(|n| n == w).unwrap()][0]).collect())
}

/// Header names, columns and the line number of each row; every name in `wanted` must be in the header once.
fn parse_rows(path: &Path, text: &str, wanted: &[&str]) -> Result<(Vec<String>, Vec<Vec<f64>>, Vec<usize>), String> {
    let fail = |what: String| format!("{}: {what}", path.display());

    // header
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
    let Some((_, header)) = lines.next() else { return Err(fail("empty file".into())) };
    let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
    for (k, name) in names.iter().enumerate() {
        if names[..k].contains(name) {
            return Err(fail(format!("column {name} appears twice")));
        }
    }
    for name in wanted {
        if !names.iter().any(|n| n == name) {
            return Err(fail(format!("no column {name} in the header \"{}\"", names.join(" "))));
        }
    }

    // rows
    let mut columns = vec![Vec::new(); names.len()];
    let mut line_of_row = Vec::new();
    for (i, line) in lines {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != names.len() {
            return Err(fail(format!("line {}: {} fields where the header names {}", i + 1, fields.len(), names.len())));
        }
        for (column, field) in columns.iter_mut().zip(&fields) {
            let value: f64 = field.parse().map_err(|_| fail(format!("line {}: unparsed number \"{field}\"", i + 1)))?;
            if !value.is_finite() {
                return Err(fail(format!("line {}: number {field} is not finite", i + 1)));
            }
            column.push(value);
        }
        line_of_row.push(i + 1);
    }
    Ok((names, columns, line_of_row))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parse(text: &str) -> Result<Table, String> {
        Table::parse(Path::new("case.dat"), text, "v-sweep", &["ipin"])
    }

    #[test]
    fn reads_columns_by_name() {
        let text = " ipin            v-sweep\n 1.0e-09  0.0\n 2.0e-09  0.1\n\n";
        let t = parse(text).unwrap();
        assert_eq!(t.column("v-sweep").unwrap(), &[0.0, 0.1]);
        assert_eq!(t.column("ipin").unwrap(), &[1.0e-9, 2.0e-9]);
        assert_eq!(t.rows(), 2);
    }

    #[test]
    fn falling_sweep_is_monotonic() {
        assert!(parse("v-sweep ipin\n0.2 1\n0.1 1\n0.0 1\n").is_ok());
    }

    #[test]
    fn broken_tables_fail_and_name_the_file() {
        let cases = [
            ("", "empty file"),
            ("  \n\n", "empty file"),
            ("v-sweep irail\n0 1\n1 2\n", "no column ipin"),
            ("v-sweep ipin\n0 1\n1\n", "line 3"),
            ("v-sweep ipin\n0 1\n1 2 3\n", "line 3"),
            ("v-sweep ipin\n0 1\n1 2.0e-O9\n", "unparsed"),
            ("v-sweep ipin\n0 1\n1 nan\n", "not finite"),
            ("v-sweep ipin\n0 1\n1 inf\n", "not finite"),
            ("v-sweep ipin\n0 1\n", "1 data rows"),
            ("v-sweep ipin\n", "0 data rows"),
            ("v-sweep ipin\n0 1\n0.1 1\n0.1 1\n", "line 4"),
            ("v-sweep ipin\n0 1\n0.2 1\n0.1 1\n", "not monotonic"),
            ("v-sweep ipin ipin\n0 1 1\n0.1 1 1\n", "twice"),
        ];
        for (text, expected) in cases {
            let err = parse(text).err().unwrap_or_else(|| panic!("{text:?} was accepted"));
            assert!(err.starts_with("case.dat: ") && err.contains(expected), "{text:?} gave {err}");
        }
    }

    #[test]
    fn operating_point_file_is_read_by_name() {
        let path = Path::new("wb_live.dat");
        let text = " vbias  b  a\n 1.2  2e-9  -3e-3\n";
        assert_eq!(parse_point(path, text, &["a", "b"]).unwrap(), [-3e-3, 2e-9]);
    }

    #[test]
    fn broken_operating_point_files_fail() {
        let path = Path::new("wb_live.dat");
        let cases = [
            ("", "empty"),
            (" vbias a\n", "no data row"),
            (" vbias a\n 1.2 1e-9\n 1.2 2e-9\n", "more than one"),
            (" vbias a\n 1.2\n", "fields"),
            (" vbias b\n 1.2 1e-9\n", "no column a"),
            (" a a\n 1.2 1e-9\n", "twice"),
            (" vbias a\n 1.2 x1e-9\n", "unparsed"),
            (" vbias a\n 1.2 nan\n", "not finite"),
        ];
        for (text, says) in cases {
            let err = parse_point(path, text, &["a"]).unwrap_err();
            assert!(err.starts_with("wb_live.dat: ") && err.contains(says), "{text:?}: {err}");
        }
    }
}
