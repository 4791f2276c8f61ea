//! The data file reader refuses every broken file and names it.

use benchpost::table::Table;
use std::path::PathBuf;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/benchpost/readers").join(name)
}

fn read_error(name: &str) -> String {
    let path = case(name);
    let err = Table::read(&path, "v-sweep", &["ipin"]).err().unwrap_or_else(|| panic!("{name} was accepted"));
    assert!(err.contains(&path.display().to_string()), "{err}");
    err
}

#[test]
fn good_file_reads() {
    let t = Table::read(&case("good.dat"), "v-sweep", &["ipin"]).unwrap();
    assert_eq!(t.column("v-sweep").unwrap(), &[0.0, 0.4, 0.8, 1.2]);
    assert_eq!(t.column("ipin").unwrap(), &[1e-9, 2e-9, 3e-9, 4e-9]);
}

#[test]
fn missing_file_fails() {
    read_error("missing.dat");
}

#[test]
fn garbled_number_fails() {
    let err = read_error("garbled.dat");
    assert!(err.contains("line 4") && err.contains("3.0000000Oe-09"), "{err}");
}

#[test]
fn missing_column_fails() {
    let err = read_error("no_column.dat");
    assert!(err.contains("no column ipin"), "{err}");
}

#[test]
fn short_row_fails() {
    let err = read_error("short_row.dat");
    assert!(err.contains("line 4") && err.contains("1 fields"), "{err}");
}

#[test]
fn single_data_row_fails() {
    let err = read_error("single_row.dat");
    assert!(err.contains("1 data rows"), "{err}");
}
