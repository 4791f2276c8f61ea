//! cellgen: lays out the ipso cells, runs the folding search and writes GDS, LEF and the folding report.

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use cellgen::generate::{self, Candidate, Fingers};
use cellgen::lefout;
use cellgen::profile;
use cellgen::search::{self, Verdict};
use cellgen::topology::Topology;
use layout::Coord;

const USAGE: &str = "usage: cellgen [--kit NAME] [--count N] [--jobs N] [--out DIR] build CELL...
       cellgen [--kit NAME] [--out DIR] area CELL...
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

/// Lays out and routes combinations in order, each from its own right-gap widening, `jobs`
/// at a time, until `count` are routed.
fn route_in_order(
    top: &Topology,
    profile: &profile::Profile,
    order: &[(Fingers, u32)],
    count: usize,
    jobs: usize,
) -> Vec<Result<Candidate, String>> {
    let mut results = Vec::new();
    let mut routed = 0;
    for batch in order.chunks(jobs.max(1)) {
        if routed >= count {
            break;
        }
        let built: Vec<Result<Candidate, String>> = std::thread::scope(|scope| {
            let handles: Vec<_> = batch
                .iter()
                .map(|(fingers, spare)| scope.spawn(move || generate::build(top, profile, fingers, *spare)))
                .collect();
            handles.into_iter().map(|h| h.join().expect("layout worker panicked")).collect()
        });
        for result in built {
            if routed < count {
                routed += result.is_ok() as usize;
                results.push(result);
            }
        }
    }
    results
}

fn build_cell(args: &Args, root: &Path, profile: &profile::Profile, name: &str) -> Result<CellResult, String> {
    let top = Topology::read(&Path::new("cells").join(name).join("topology.toml")).map_err(|e| e.0)?;
    if top.cell != name {
        return Err(format!("cells/{name}/topology.toml names cell {}", top.cell));
    }

    // place every combination, then sort by width and wiring estimate
    let all = generate::combinations(&top)?;
    let mut rows: Vec<(String, i64, Verdict)> = Vec::new();
    let mut placed: Vec<(Coord, u64, Fingers)> = Vec::new();
    for fingers in &all {
        match generate::place(&top, profile, fingers) {
            Ok(p) => placed.push((p.width, p.estimate, fingers.clone())),
            Err(reason) => rows.push((generate::describe(&top, fingers), 0, Verdict::Failed(reason))),
        }
    }
    placed.sort();
    let order: Vec<Fingers> = placed.iter().map(|(_, _, f)| f.clone()).collect();

    // route in that order until the candidate count is routed, check them in one DRC run,
    // and where none is clean, try again with the right gap one site wider
    let mut drawn: Vec<Candidate> = Vec::new();
    let mut verdicts: Vec<Verdict> = Vec::new();
    let mut untried: Vec<(String, i64, Verdict)> = Vec::new();
    let mut order: Vec<(Fingers, u32)> = order.into_iter().map(|f| (f, 0)).collect();
    for pass in 0..=generate::MAX_SPARE_SITES {
        let results = route_in_order(&top, profile, &order, args.count, args.jobs);
        let tried = results.len();
        let mut routed: Vec<Candidate> = Vec::new();
        for ((fingers, _), result) in order.iter().zip(results) {
            match result {
                Ok(c) => routed.push(c),
                Err(reason) if pass == 0 => rows.push((generate::describe(&top, fingers), 0, Verdict::Failed(reason))),
                Err(_) => {}
            }
        }
        if pass == 0 {
            untried = placed[tried..]
                .iter()
                .map(|(width, _, fingers)| (generate::describe(&top, fingers), *width, Verdict::NotRun))
                .collect();
        }
        // a combination that did not route has been tried at every width already, and a
        // routed one goes on from one site wider than it took
        order = routed
            .iter()
            .filter(|c| c.spare < generate::MAX_SPARE_SITES)
            .map(|c| (c.fingers.clone(), c.spare + 1))
            .collect();
        if routed.is_empty() {
            break;
        }
        let widths: Vec<i64> = routed.iter().map(|c| c.width).collect();
        let cells: Vec<&layout::Cell> = routed.iter().map(|c| &c.cell).collect();
        let top_name = format!("{name}_search");
        let work = args.out.join("build/search").join(name).join(format!("pass{pass}"));
        std::fs::create_dir_all(&work).map_err(|e| format!("{}: {e}", work.display()))?;
        let gds = work.join(format!("{top_name}.gds"));
        layout::write_gds(&[search::search_cell(&top_name, &cells, &widths)], &gds).map_err(|e| e.0)?;
        let markers = search::run_drc(root, &gds, &top_name, &work.join("drc"))?;
        let broken = search::map_markers(&markers, &widths)?;
        let clean = broken.iter().any(|b| b.is_empty());
        verdicts.extend(broken.into_iter().map(Verdict::from_rules));
        drawn.extend(routed);
        if clean {
            break;
        }
    }
    let widths: Vec<i64> = drawn.iter().map(|c| c.width).collect();
    let kept = search::pick(&widths, &verdicts);

    let mut table: Vec<(String, i64, Verdict)> = drawn
        .iter()
        .zip(&verdicts)
        .map(|(c, v)| {
            let mut desc = generate::describe(&top, &c.fingers);
            if c.spare > 0 {
                desc += &format!(", right gap {} site(s) wider", c.spare);
            }
            (desc, c.width, v.clone())
        })
        .collect();
    table.extend(untried);
    table.extend(rows);

    if let Some(k) = kept {
        let chosen = &drawn[k];
        let gds = args.out.join("build/gds").join(format!("{name}.gds"));
        std::fs::create_dir_all(gds.parent().unwrap()).map_err(|e| format!("{e}"))?;
        layout::write_gds(&[chosen.cell.clone()], &gds).map_err(|e| e.0)?;
        let lef_path = args.out.join("build/lef").join(format!("{name}.lef"));
        let text = lefout::macro_lef(name, chosen)?;
        write(&lef_path, &format!("# Generated by cellgen from cells/{name}/topology.toml; do not edit.\n{text}"))?;
        lefout::check_pin_grid(&lef_path).map_err(|p| p.join("\n"))?;
    }
    Ok(CellResult { name: name.to_string(), rows: table, kept })
}

fn report(results: &[CellResult], count: usize, site: i64) -> String {
    let mut text = String::from(
        "# Folding search\n\nGenerated by `cellgen build` (crates/cellgen) from the topology files in cells/. \
Every combination of the finger counts a topology lists is placed and sorted by width, then by estimated wiring, \
and routed in that order. The first ",
    );
    text.push_str(&format!(
        "{count} routed combinations of a cell are placed side by side in one GDS and checked in one run of the kit's \
KLayout deck (run_drc.py, no density rules). A combination that does not route is placed again with the right gap \
up to {} sites wider, and where no routed combination is clean, all are routed and checked again with the gap one \
site wider. The narrowest clean one is kept. Combinations beyond the count are not run, and those that could not \
be placed or routed are listed with the reason.\n",
        generate::MAX_SPARE_SITES
    ));
    for r in results {
        text.push_str(&format!("\n## {}\n\n| Combination | Width (um) | Sites | Verdict |\n|---|---|---|---|\n", r.name));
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
            text.push_str("\nNo combination is clean, so no layout was written.\n");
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
            let text = lefout::site_lef(profile.site_width, cellgen::frame::ROWS * profile.row_height)?;
            write(&args.out.join("build/lef/ipso_site.lef"), &format!("# Generated by cellgen site; do not edit.\n{text}"))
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
        "area" => {
            if args.cells.is_empty() {
                return Err(USAGE.into());
            }
            let text = cellgen::area::report(&root, &args.out.join("build/lef"), &args.cells)?;
            write(&args.out.join("reports/area.md"), &text)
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
