//! cellgen: lays out the ipso cells, runs the folding search and writes GDS, LEF and the folding report.

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use cellgen::generate::{self, Candidate};
use cellgen::lefout;
use cellgen::profile;
use cellgen::search::{self, Verdict};
use cellgen::topology::Topology;

const USAGE: &str = "usage: cellgen [--kit NAME] [--count N] [--jobs N] [--out DIR] build CELL...
       cellgen [--kit NAME] site";

struct Args {
    kit: String,
    count: usize,
    jobs: usize,
    out: PathBuf,
    command: String,
    cells: Vec<String>,
}

fn parse_args() -> Result<Args, String> {
    let mut args = Args {
        kit: rules::KIT.to_string(),
        count: 8,
        jobs: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
        out: PathBuf::from("."),
        command: String::new(),
        cells: Vec::new(),
    };
    let mut it = std::env::args().skip(1);
    while let Some(a) = it.next() {
        match a.as_str() {
            "--kit" => args.kit = it.next().ok_or("--kit needs a name")?,
            "--count" => {
                args.count = it
                    .next()
                    .and_then(|v| v.parse().ok())
                    .filter(|&n| n > 0)
                    .ok_or("--count needs a positive number")?
            }
            "--jobs" => {
                args.jobs = it
                    .next()
                    .and_then(|v| v.parse().ok())
                    .filter(|&n| n > 0)
                    .ok_or("--jobs needs a positive number")?
            }
            "--out" => args.out = PathBuf::from(it.next().ok_or("--out needs a folder")?),
            _ if args.command.is_empty() => args.command = a,
            _ => args.cells.push(a),
        }
    }
    if args.command.is_empty() {
        return Err(USAGE.into());
    }
    Ok(args)
}

fn pdk_root() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let root = PathBuf::from(root);
    if !root.join(rules::KIT).is_dir() {
        return Err(format!("{} holds no {}", root.display(), rules::KIT));
    }
    Ok(root)
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

struct CellResult {
    name: String,
    rows: Vec<(String, i64, Verdict)>,
    kept: Option<usize>,
}

fn build_cell(args: &Args, root: &Path, profile: &profile::Profile, name: &str) -> Result<CellResult, String> {
    let top = Topology::read(&Path::new("cells").join(name).join("topology.toml")).map_err(|e| e.0)?;
    if top.cell != name {
        return Err(format!("cells/{name}/topology.toml names cell {}", top.cell));
    }

    // lay out every option, narrowest first
    let all = generate::options(&top);
    let workers = args.jobs.min(all.len()).max(1);
    let mut results: Vec<(usize, Result<Candidate, String>)> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..workers)
            .map(|w| {
                let (top, all) = (&top, &all);
                scope.spawn(move || {
                    (w..all.len())
                        .step_by(workers)
                        .map(|k| (k, generate::build(top, profile, &all[k])))
                        .collect::<Vec<_>>()
                })
            })
            .collect();
        handles.into_iter().flat_map(|h| h.join().expect("layout worker panicked")).collect()
    });
    results.sort_by_key(|(k, _)| *k);
    let mut drawn: Vec<Candidate> = Vec::new();
    let mut failed: Vec<(String, Verdict)> = Vec::new();
    for (k, result) in results {
        match result {
            Ok(c) => drawn.push(c),
            Err(reason) => failed.push((generate::describe(&top, &all[k]), Verdict::Failed(reason))),
        }
    }
    drawn.sort_by_key(|c| (c.width, c.wire_cost));
    let run = drawn.len().min(args.count);

    // one DRC run over the narrowest candidates side by side
    let work = args.out.join("build/search").join(name);
    std::fs::create_dir_all(&work).map_err(|e| format!("{}: {e}", work.display()))?;
    let mut verdicts = vec![Verdict::NotRun; drawn.len()];
    if run > 0 {
        let widths: Vec<i64> = drawn[..run].iter().map(|c| c.width).collect();
        let cells: Vec<&layout::Cell> = drawn[..run].iter().map(|c| &c.cell).collect();
        let top_name = format!("{name}_search");
        let gds = work.join(format!("{top_name}.gds"));
        layout::write_gds(&[search::search_cell(&top_name, &cells, &widths)], &gds).map_err(|e| e.0)?;
        let markers = search::run_drc(root, &gds, &top_name, &work.join("drc"))?;
        let broken = search::map_markers(&markers, &widths)?;
        for (k, rules) in broken.into_iter().enumerate() {
            verdicts[k] = Verdict::from_rules(rules);
        }
    }
    let widths: Vec<i64> = drawn.iter().map(|c| c.width).collect();
    let kept = search::pick(&widths, &verdicts);

    let mut rows: Vec<(String, i64, Verdict)> = drawn
        .iter()
        .zip(&verdicts)
        .map(|(c, v)| (generate::describe(&top, &c.option), c.width, v.clone()))
        .collect();
    rows.extend(failed.into_iter().map(|(d, v)| (d, 0, v)));

    if let Some(k) = kept {
        let chosen = &drawn[k];
        let gds = args.out.join("build/gds").join(format!("{name}.gds"));
        std::fs::create_dir_all(gds.parent().unwrap()).map_err(|e| format!("{e}"))?;
        layout::write_gds(&[chosen.cell.clone()], &gds).map_err(|e| e.0)?;
        let lef_path = args.out.join("lef").join(format!("{name}.lef"));
        let text = lefout::macro_lef(name, chosen)?;
        write(&lef_path, &format!("# Generated by cellgen from cells/{name}/topology.toml; do not edit.\n{text}"))?;
        lefout::check_pin_grid(&lef_path).map_err(|p| p.join("\n"))?;
    }
    Ok(CellResult { name: name.to_string(), rows, kept })
}

fn report(results: &[CellResult], count: usize, site: i64) -> String {
    let mut text = String::from(
        "# Folding search\n\nGenerated by `cellgen build` (crates/cellgen) from the topology files in cells/. \
Every folding option of a cell is laid out and sorted by width. The narrowest ones, up to ",
    );
    text.push_str(&format!(
        "{count} a cell, are placed side by side in one GDS and checked in one run of the kit's KLayout deck \
(run_drc.py, no density rules). The narrowest clean option is kept. Options beyond the count are not run, \
and options that could not be placed or routed are listed with the reason.\n"
    ));
    for r in results {
        text.push_str(&format!("\n## {}\n\n| Option | Width (um) | Sites | Verdict |\n|---|---|---|---|\n", r.name));
        for (k, (desc, width, verdict)) in r.rows.iter().enumerate() {
            let kept = if r.kept == Some(k) { " (kept)" } else { "" };
            let (w, s) = if *width > 0 {
                (format!("{:.2}", *width as f64 / 1000.0), format!("{}", width / site))
            } else {
                ("".into(), "".into())
            };
            text.push_str(&format!("| {desc} | {w} | {s} | {}{kept} |\n", verdict.text()));
        }
        if r.kept.is_none() {
            text.push_str("\nNo option is clean, so no layout was written.\n");
        }
    }
    text
}

fn run() -> Result<(), String> {
    let args = parse_args()?;
    rules::check_kit(&args.kit)?;
    let root = pdk_root()?;
    let profile = profile::read_profile(&profile::kit_gds(&root))?;
    match args.command.as_str() {
        "site" => {
            let text = lefout::site_lef(profile.site_width, generate::ROWS * profile.row_height)?;
            write(&args.out.join("lef/ipso_site.lef"), &format!("# Generated by cellgen site; do not edit.\n{text}"))
        }
        "build" => {
            if args.cells.is_empty() {
                return Err(USAGE.into());
            }
            let mut results = Vec::new();
            for name in &args.cells {
                results.push(build_cell(&args, &root, &profile, name)?);
            }
            write(&args.out.join("reports/folding.md"), &report(&results, args.count, profile.site_width))?;
            let missing: Vec<&str> = results.iter().filter(|r| r.kept.is_none()).map(|r| r.name.as_str()).collect();
            if missing.is_empty() {
                Ok(())
            } else {
                Err(format!("no clean option for {}", missing.join(", ")))
            }
        }
        other => Err(format!("unknown command '{other}'\n{USAGE}")),
    }
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("cellgen: {message}");
            ExitCode::FAILURE
        }
    }
}
