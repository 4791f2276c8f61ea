//! Shared by the simulation tests: our schematics at tt, 25 C, as signoff runs them.

#![allow(dead_code)]

use charz::run::{devices_as_subcircuits, run_one, Job};
use std::path::{Path, PathBuf};

/// What a netlist holds besides our two schematics
pub enum Cells {
    Schematics,
    SchematicsAndStandardCells,
}

/// How a case deck marks the model libraries
pub enum Models {
    /// one `.lib` line standing for both libraries
    Line(&'static str),
    /// a path for each library, thin then thick oxide
    Paths(&'static str, &'static str),
}

pub fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

pub fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2")
}

pub fn read(path: &str) -> String {
    std::fs::read_to_string(repo().join(path)).unwrap()
}

/// The thin- and thick-oxide model libraries; the bias cell has both.
pub fn models() -> (String, String) {
    let library = |name: &str| pdk().join(format!("libs.tech/ngspice/models/{name}")).display().to_string();
    (library("cornerMOSlv.lib"), library("cornerMOShv.lib"))
}

/// Our schematics, with each kit transistor called as the subcircuit it is, written to `folder`.
pub fn netlist(folder: &Path, cells: Cells) -> PathBuf {
    let mut text = String::new();
    for cell in ["ipso_wellbias_1", "ipso_ebufn_fs_4"] {
        text += &devices_as_subcircuits(&read(&format!("cells/{cell}/{cell}.spice")));
    }
    if let Cells::SchematicsAndStandardCells = cells {
        text += &format!(".include {}\n", pdk().join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").display());
    }
    std::fs::create_dir_all(folder).unwrap();
    let path = folder.join("cells.spice");
    std::fs::write(&path, text).unwrap();
    path
}

/// A deck in the form of a bench, run as signoff runs a bench in the folder `name`: its title, the models and
/// conditions of tt at 25 C, the cells, `extra`, then its body; returns the folder and the log.
pub fn run_as_bench(work: &Path, name: &str, cells: Cells, deck: &str, extra: &str) -> (PathBuf, String) {
    let folder = work.join(name);
    let netlist = netlist(&folder, cells);
    let (title, body) = deck.split_once('\n').unwrap();
    let (thin, thick) = models();
    let text = format!("{title}\n.lib {thin} mos_tt\n.lib {thick} mos_tt\n.temp 25\n.param vdd=1.2\n.include {}\n{extra}{body}", netlist.display());
    let log = run_one(&Job { folder: folder.clone(), deck: text }, &pdk()).unwrap();
    (folder, log)
}

/// A deck of tests/cases on our schematics, its models and NETLIST filled in, run in `folder`; returns the log.
pub fn run_case(folder: &Path, cells: Cells, case: &str, marks: Models) -> String {
    let netlist = netlist(folder, cells);
    let (thin, thick) = models();
    let deck = read(&format!("tests/cases/{case}.sp"));
    let deck = match marks {
        Models::Line(line) => deck.replace(line, &format!(".lib {thin} mos_tt\n.lib {thick} mos_tt")),
        Models::Paths(thin_mark, thick_mark) => deck.replace(thin_mark, &thin).replace(thick_mark, &thick),
    };
    let deck = deck.replace("NETLIST", &netlist.display().to_string());
    run_one(&Job { folder: folder.to_path_buf(), deck }, &pdk()).unwrap()
}

pub fn figure(text: &str, name: &str) -> f64 {
    text.lines()
        .find_map(|l| l.strip_prefix(name)?.trim().strip_prefix('=')?.trim().parse().ok())
        .unwrap_or_else(|| panic!("no {name} in\n{text}"))
}

/// A scratch folder for one test, as benchpost_{family}_{tag}_{process}.
pub fn work(family: &str, tag: &str) -> PathBuf {
    std::env::temp_dir().join(format!("benchpost_{family}_{tag}_{}", std::process::id()))
}
