//! views: writes the Verilog model of each cell from a Liberty file.

use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: views --liberty FILE --out DIR [--root DIR] CELL...";

fn run() -> Result<(), String> {
    let mut liberty = None;
    let mut out = None;
    let mut root = PathBuf::from(".");
    let mut cells = Vec::new();
    let mut args = std::env::args().skip(1);
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "--liberty" => liberty = Some(args.next().ok_or("--liberty needs a file")?),
            "--out" => out = Some(PathBuf::from(args.next().ok_or("--out needs a folder")?)),
            "--root" => root = PathBuf::from(args.next().ok_or("--root needs a folder")?),
            _ if arg.starts_with('-') => return Err(format!("unknown option {arg}\n{USAGE}")),
            _ => cells.push(arg),
        }
    }
    let (Some(liberty), Some(out)) = (liberty, out) else { return Err(USAGE.into()) };
    if cells.is_empty() {
        return Err(USAGE.into());
    }

    // Every model is built before the first one is written, so a failed run leaves no files.
    let library = views::read_liberty(Path::new(&liberty))?;
    let mut models = Vec::new();
    for cell in &cells {
        let spice = root.join("cells").join(cell).join(format!("{cell}.spice"));
        let ports = views::subckt_ports(&spice, cell)?;
        let text = views::verilog(&library, &liberty, cell, &ports).map_err(|e| format!("{liberty}: {e}"))?;
        models.push((out.join(format!("{cell}.v")), text));
    }

    std::fs::create_dir_all(&out).map_err(|e| format!("{}: {e}", out.display()))?;
    for (path, text) in models {
        std::fs::write(&path, text).map_err(|e| format!("{}: {e}", path.display()))?;
    }
    Ok(())
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("views: {e}");
            ExitCode::FAILURE
        }
    }
}
