use std::path::Path;

use views::{expression, parse, read_liberty, verilog, Table};

#[test]
fn garbled_number_fails() {
    let err = parse("library (x) {\n  capacitance : 0.0.3 ;\n}\n").unwrap_err();
    assert!(err.contains("line 2") && err.contains("0.0.3"), "{err}");

    let text = "library (x) {\n  values ( \\\n    \"0.1, 0.2\", \\\n    \"0.3, 0.4x\" );\n}\n";
    let err = parse(text).unwrap_err();
    assert!(err.contains("line 4") && err.contains("0.4x"), "{err}");
}

#[test]
fn unterminated_group_fails() {
    let err = parse("library (x) {\n  cell (a) {\n    pin (A) {\n    }\n  }\n").unwrap_err();
    assert!(err.contains("line 1") && err.contains("library (x)"), "{err}");

    let err = parse("library (x) {\n  cell (a) {\n    area : 1;\n").unwrap_err();
    assert!(err.contains("line 2") && err.contains("cell (a)"), "{err}");
}

#[test]
fn missing_file_fails() {
    let err = read_liberty(Path::new("/nonexistent/views_case.lib")).unwrap_err();
    assert!(err.contains("/nonexistent/views_case.lib"), "{err}");
}

#[test]
fn syntax_errors_name_the_line() {
    let cases = [
        ("library (x) {\n  area : 1\n  cell (a) { }\n}\n", "line 3"),
        ("library (x) {\n  /* open\n}\n", "line 2"),
        ("library (x) {\n  comment : \"open ;\n}\n", "line 2"),
        ("library (x) {\n  index_1 (\"0.1\" \"0.2\");\n}\n", "line 2"),
        ("library (x) {\n}\n}\n", "line 3"),
        ("library (x) {\n  area : 1 \\ 2;\n}\n", "line 2"),
    ];
    for (text, line) in cases {
        let err = parse(text).unwrap_err();
        assert!(err.contains(line), "{text:?} gave {err}");
    }
}

#[test]
fn reads_comments_continuations_and_complex_attributes() {
    let text = r#"/* header */
library (demo) {
  /* unit */ time_unit : "1ns" ;
  capacitive_load_unit (1, pf);
  define (note, cell, string);
  cell ("c") {
    note : \
      "two words";
    pin (A) { direction : input ; }
    timing () { }
  }
}
"#;
    let library = parse(text).unwrap();
    assert_eq!(library.args, ["demo"]);
    assert_eq!(library.simple("time_unit"), Some("1ns"));
    assert_eq!(library.complex("capacitive_load_unit").unwrap(), ["1", "pf"]);
    let cell = library.group("cell", "c").unwrap();
    assert_eq!(cell.simple("note"), Some("two words"));
    assert_eq!(cell.group("pin", "A").unwrap().simple("direction"), Some("input"));
    assert_eq!(cell.groups("timing").next().unwrap().args.len(), 0);
    assert_eq!(cell.line, 6);
}

#[test]
fn kit_typical_liberty_reads() {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set");
    let path = Path::new(&root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    assert!(path.is_file(), "{} is missing", path.display());
    let library = read_liberty(&path).unwrap();
    let cell = library.group("cell", "sg13g2_ebufn_4").expect("no cell sg13g2_ebufn_4");
    let z = cell.group("pin", "Z").expect("sg13g2_ebufn_4 has no pin Z");
    assert_eq!(z.groups("timing").count(), 3);

    // The kit's own three-state buffer goes through the writer as well.
    let ports = ["Z", "A", "TE_B"].map(String::from);
    let model = verilog(&library, "kit", "sg13g2_ebufn_4", &ports).unwrap();
    assert!(model.contains("assign Z = (TE_B) ? 1'bz : (A);"), "{model}");
    assert!(model.contains("(TE_B => Z) = ("), "{model}");
}

#[test]
fn bilinear_inside_2x2() {
    let table = Table::new(vec![0.01, 0.03], vec![0.02, 0.06], vec![vec![1.0, 2.0], vec![3.0, 5.0]]).unwrap();
    // u = 0.25 along index_1, v = 0.75 along index_2:
    // 0.75 * (0.25 * 1 + 0.75 * 2) + 0.25 * (0.25 * 3 + 0.75 * 5) = 2.4375
    assert!((table.at(0.015, 0.05).unwrap() - 2.4375).abs() < 1e-12);
    assert_eq!(table.at(0.03, 0.02).unwrap(), 3.0);
    assert_eq!(table.at(0.01, 0.06).unwrap(), 2.0);
}

#[test]
fn point_outside_index_fails() {
    let table = Table::new(vec![0.01, 0.03], vec![0.02, 0.06], vec![vec![1.0, 2.0], vec![3.0, 5.0]]).unwrap();
    assert!(table.at(0.005, 0.05).unwrap_err().contains("index_1"));
    assert!(table.at(0.015, 0.07).unwrap_err().contains("index_2"));
    assert!(table.at(0.031, 0.02).is_err());
    assert!(Table::new(vec![0.03, 0.01], vec![0.02], vec![vec![1.0], vec![2.0]]).is_err());
    assert!(Table::new(vec![0.01, 0.03], vec![0.02], vec![vec![1.0]]).is_err());
}

#[test]
fn expressions_translate() {
    let inputs = ["A", "B", "C"];
    let cases = [
        ("A", "A"),
        ("!(A B) + C'", "~(A & B) | ~C"),
        ("A^B C", "(A ^ B) & C"),
        ("A | B & C", "A | (B & C)"),
        ("(A+B)*0", "(A | B) & 1'b0"),
        ("!A'", "~~A"),
        ("1", "1'b1"),
    ];
    for (liberty, wanted) in cases {
        assert_eq!(expression(liberty, &inputs).unwrap(), wanted, "{liberty}");
    }
    for bad in ["A & D", "A &", "(A", "A $ B", "", "A)"] {
        assert!(expression(bad, &inputs).is_err(), "{bad:?}");
    }
}
