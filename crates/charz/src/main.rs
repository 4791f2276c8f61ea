//! charz: characterises cells on their extracted netlists and writes one Liberty file per corner.

use cellgen::area::read_size;
use charz::cell::{subckt_ports, Cell, KIT_PG_PINS, PG_PINS};
use charz::deck::{self, LOADS_PF, SLEWS_NS};
use charz::collect::{arcs_points, static_results};
use charz::liberty::{self, Point, Results};
use charz::run::{run_all, Job};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const USAGE: &str = "usage: charz [--kit] [--jobs N] [--corner NAME]... [--limits FILE] [--netlists DIR] [--lef DIR] [--work DIR] [--out DIR] CELL...";

/// Kit cells: function files, and the kit's schematics and LEF under its folder.
const KIT_FUNCTIONS: &str = "kit";
const KIT_SPICE: &str = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
const KIT_LEF: &str = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";

struct Args {
    kit: bool,
    jobs: usize,
    corners: Vec<String>,
    limits: PathBuf,
    netlists: PathBuf,
    lef: PathBuf,
    work: PathBuf,
    out: PathBuf,
    cells: Vec<String>,
}

fn parse_args() -> Result<Args, String> {
    let mut a = Args {
        kit: false,
        jobs: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
        corners: Vec::new(),
        limits: "signoff/ipso.limits.toml".into(),
        netlists: "build/extracted".into(),
        lef: "build/lef".into(),
        work: "build/charz".into(),
        out: "build/lib".into(),
        cells: Vec::new(),
    };
    let mut it = std::env::args().skip(1);
    while let Some(arg) = it.next() {
        let mut value = |what: &str| it.next().ok_or(format!("{arg} needs {what}"));
        match arg.as_str() {
            "--kit" => a.kit = true,
            "--jobs" => a.jobs = value("a count")?.parse().map_err(|_| "--jobs needs a count")?,
            "--corner" => a.corners.push(value("a name")?),
            "--limits" => a.limits = value("a file")?.into(),
            "--netlists" => a.netlists = value("a folder")?.into(),
            "--lef" => a.lef = value("a folder")?.into(),
            "--work" => a.work = value("a folder")?.into(),
            "--out" => a.out = value("a folder")?.into(),
            s if s.starts_with('-') => return Err(format!("unknown option {s}\n{USAGE}")),
            s => a.cells.push(s.to_string()),
        }
    }
    if a.cells.is_empty() {
        return Err(USAGE.into());
    }
    Ok(a)
}

/// Cell area in um2 from the SIZE line of its MACRO in a LEF file.
fn lef_area(path: &Path, cell: &str) -> Result<f64, String> {
    let size = read_size(path, cell)?;
    Ok(size.width as f64 * size.height as f64 * 1e-6)
}

enum Kind {
    Static,
    Arcs(usize, usize),
}

struct Task {
    corner: usize,
    cell: usize,
    kind: Kind,
}

fn main() {
    if let Err(e) = run() {
        eprintln!("charz: {e}");
        std::process::exit(1);
    }
}

fn run() -> Result<(), String> {
    let args = parse_args()?;
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set")?).join("ihp-sg13g2");
    let mut corners = deck::read_corners(&args.limits)?;
    if !args.corners.is_empty() {
        for c in &args.corners {
            if !corners.iter().any(|k| &k.name == c) {
                return Err(format!("no corner {c} in {}", args.limits.display()));
            }
        }
        corners.retain(|k| args.corners.contains(&k.name));
    }

    let mut cells = Vec::new();
    for name in &args.cells {
        let (cell, area) = if args.kit {
            let cell = Cell::read_kit(name, &Path::new(KIT_FUNCTIONS).join(name), &pdk.join(KIT_SPICE))?;
            (cell, lef_area(&pdk.join(KIT_LEF), name)?)
        } else {
            (Cell::read(name, &Path::new("cells").join(name))?, lef_area(&args.lef.join(format!("{name}.lef")), name)?)
        };
        let cases = cell.cases()?;
        let netlist = args.netlists.join(format!("{name}.spice"));
        if !netlist.is_file() {
            return Err(format!("{}: no extracted netlist", netlist.display()));
        }
        let netlist = std::fs::canonicalize(&netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;

        // ports in the deck's order
        let extracted = subckt_ports(&netlist, name)?;
        if extracted != cell.ports {
            return Err(format!("{}: ports {} differ from the schematic's {}", netlist.display(), extracted.join(" "), cell.ports.join(" ")));
        }
        cells.push((cell, cases, area, netlist));
    }

    // one static run per cell and corner, and one run per index point with every arc
    let mut tasks = Vec::new();
    let mut jobs = Vec::new();
    for (ci, corner) in corners.iter().enumerate() {
        for (ki, (cell, cases, _, netlist)) in cells.iter().enumerate() {
            let base = args.work.join(&corner.name).join(&cell.name);
            jobs.push(Job { folder: base.join("static"), deck: deck::static_deck(cell, netlist, corner, &pdk)? });
            tasks.push(Task { corner: ci, cell: ki, kind: Kind::Static });
            if cases.is_empty() {
                continue;
            }
            for (i, slew) in SLEWS_NS.iter().enumerate() {
                for (j, load) in LOADS_PF.iter().enumerate() {
                    let deck = deck::arcs_deck(cell, cases, netlist, corner, &pdk, *slew, *load);
                    jobs.push(Job { folder: base.join(format!("s{i}l{j}")), deck });
                    tasks.push(Task { corner: ci, cell: ki, kind: Kind::Arcs(i, j) });
                }
            }
        }
    }
    let count = jobs.len();
    let started = std::time::Instant::now();
    let logs = run_all(jobs, args.jobs, &pdk);
    eprintln!("charz: {count} ngspice runs on {} workers in {:.0} s", args.jobs, started.elapsed().as_secs_f64());

    let mut results: BTreeMap<(usize, usize), Results> = BTreeMap::new();
    let mut points: BTreeMap<(usize, usize, usize, usize), Vec<Point>> = BTreeMap::new();
    let mut errors = Vec::new();
    for (task, log) in tasks.iter().zip(logs) {
        let (cell, cases, _, _) = &cells[task.cell];
        let corner = &corners[task.corner];
        let what = match task.kind {
            Kind::Static => format!("{} at {}, capacitance and leakage", cell.name, corner.name),
            Kind::Arcs(i, j) => format!("{} at {}, slew {} ns, load {} pF", cell.name, corner.name, SLEWS_NS[i], LOADS_PF[j]),
        };
        let outcome = log.and_then(|log| match task.kind {
            Kind::Static => static_results(cell, corner, &log, results.entry((task.corner, task.cell)).or_default()),
            Kind::Arcs(i, j) => {
                points.insert((task.corner, task.cell, i, j), arcs_points(cases, corner, SLEWS_NS[i], LOADS_PF[j], &log)?);
                Ok(())
            }
        });
        if let Err(e) = outcome {
            errors.push(format!("{what}: {e}"));
        }
    }
    if !errors.is_empty() {
        return Err(format!("{} runs failed, nothing written\n{}", errors.len(), errors.join("\n")));
    }

    // the slowest side state of each arc, at every index point
    for ((ci, ki, i, j), case_points) in &points {
        let (_, cases, _, _) = &cells[*ki];
        let r = results.entry((*ci, *ki)).or_default();
        let mut by_table: BTreeMap<_, Vec<Point>> = BTreeMap::new();
        for (case, p) in cases.iter().zip(case_points) {
            by_table.entry(case.table()).or_default().push(*p);
        }
        for (key, list) in by_table {
            r.arcs.entry(key).or_insert([[None; 7]; 7])[*i][*j] = Some(liberty::slowest(&list)?);
        }
    }

    // every library is complete before the first is written
    let generator = format!("charz from the extracted netlists of {}", args.cells.join(", "));
    let (prefix, pg_pins) = if args.kit { (liberty::KIT_LIBRARY, &KIT_PG_PINS[..]) } else { (liberty::OWN_LIBRARY, &PG_PINS[..]) };
    let mut libraries = Vec::new();
    for (ci, corner) in corners.iter().enumerate() {
        let name = liberty::library_name(prefix, corner);
        let mut text = liberty::header(&name, corner, pg_pins, &generator);
        for (ki, (cell, cases, area, _)) in cells.iter().enumerate() {
            text += &liberty::cell_group(cell, *area, cases, &results[&(ci, ki)])?;
        }
        text += "}\n";
        libraries.push((args.out.join(format!("{name}.lib")), text));
    }
    std::fs::create_dir_all(&args.out).map_err(|e| format!("{}: {e}", args.out.display()))?;
    for (path, text) in libraries {
        std::fs::write(&path, text).map_err(|e| format!("{}: {e}", path.display()))?;
        eprintln!("charz: wrote {}", path.display());
    }
    Ok(())
}
