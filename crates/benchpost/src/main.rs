//! benchpost: figures for the sign-off tool from what the ngspice power-down benches write.

use benchpost::plot::{self, At};
use benchpost::{backfeed, collect, float, powerdown, wellbias};
use std::path::{Path, PathBuf};

const USAGE: &str = "usage: benchpost powerdown --kit KIT CELL...
       benchpost backfeed --kit KIT CELL...
       benchpost floathold
       benchpost floatremoval
       benchpost wellbias
       benchpost collect DIR OUT
       benchpost plot CSV SVG --at CORNER:TEMP... [--cell NAME]";

fn main() {
    match run() {
        Ok(text) => print!("{text}"),
        Err(e) => {
            eprintln!("benchpost: {e}");
            std::process::exit(1);
        }
    }
}

fn signoff_dir() -> Result<PathBuf, String> {
    match std::env::var("SIGNOFF_DIR") {
        Ok(dir) if !dir.is_empty() => Ok(dir.into()),
        _ => Err("SIGNOFF_DIR is not set".into()),
    }
}

fn kit_and_cells(args: &[String]) -> Result<(String, Vec<String>), String> {
    let mut kit = None;
    let mut cells = Vec::new();
    let mut it = args.iter();
    while let Some(arg) = it.next() {
        match arg.as_str() {
            "--kit" => kit = Some(it.next().ok_or("--kit needs a cell")?.clone()),
            s if s.starts_with('-') => return Err(format!("unknown option {s}\n{USAGE}")),
            s => cells.push(s.to_string()),
        }
    }
    match kit {
        Some(kit) if !cells.is_empty() => Ok((kit, cells)),
        _ => Err(USAGE.into()),
    }
}

fn no_arguments(args: &[String]) -> Result<(), String> {
    if args.is_empty() {
        Ok(())
    } else {
        Err(USAGE.into())
    }
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

fn run_plot(args: &[String]) -> Result<(), String> {
    let mut files = Vec::new();
    let mut ats: Vec<At> = Vec::new();
    let mut cell = plot::DEFAULT_CELL.to_string();
    let mut it = args.iter();
    while let Some(arg) = it.next() {
        match arg.as_str() {
            "--at" => ats.push(plot::parse_at(it.next().ok_or("--at needs CORNER:TEMP")?)?),
            "--cell" => cell = it.next().ok_or("--cell needs a name")?.clone(),
            s if s.starts_with('-') => return Err(format!("unknown option {s}\n{USAGE}")),
            s => files.push(PathBuf::from(s)),
        }
    }
    let [csv, svg] = files.as_slice() else { return Err(USAGE.into()) };
    let text = std::fs::read_to_string(csv).map_err(|e| format!("{}: {e}", csv.display()))?;
    write(svg, &plot::plot(&text, &csv.display().to_string(), &ats, &cell)?)?;
    eprintln!("benchpost: wrote {}", svg.display());
    Ok(())
}

/// Returns what goes to standard output; on any error nothing does.
fn run() -> Result<String, String> {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let Some((command, rest)) = args.split_first() else { return Err(USAGE.into()) };
    match command.as_str() {
        "powerdown" => {
            let (kit, cells) = kit_and_cells(rest)?;
            powerdown::powerdown(&signoff_dir()?, &kit, &cells)
        }
        "backfeed" => {
            let (kit, cells) = kit_and_cells(rest)?;
            backfeed::backfeed(&signoff_dir()?, &kit, &cells)
        }
        "floathold" => {
            no_arguments(rest)?;
            float::floathold(&signoff_dir()?)
        }
        "floatremoval" => {
            no_arguments(rest)?;
            float::floatremoval(&signoff_dir()?)
        }
        "wellbias" => no_arguments(rest).and_then(|_| wellbias::wellbias(&signoff_dir()?)),
        "collect" => {
            let [dir, out] = rest else { return Err(USAGE.into()) };
            let text = collect::collect(Path::new(dir))?;
            write(Path::new(out), &text)?;
            eprintln!("benchpost: wrote {out}");
            Ok(String::new())
        }
        "plot" => run_plot(rest).map(|_| String::new()),
        _ => Err(USAGE.into()),
    }
}
