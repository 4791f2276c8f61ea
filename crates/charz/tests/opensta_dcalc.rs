//! OpenSTA's delay calculation through a driver with 39 fF on its net, against transients of the extracted cell
//! at the same external load. sg13g2_ebufn_4 with the kit's own Liberty is the control.

use charz::cell::subckt_ports;
use charz::deck::{read_corners, Corner};
use charz::liberty::{library_name, OWN_LIBRARY};
use charz::measure::read_log;
use charz::run::{run_all, Job};
use std::path::{Path, PathBuf};
use std::process::Command;

const SLEW_NS: f64 = 0.0186;
const LOAD_PF: f64 = 0.039;
const SHARE: f64 = 0.05;
const MARGIN_NS: f64 = 0.002;
const OWN: &str = "ipso_ebufn_fs_4";
const KIT: &str = "sg13g2_ebufn_4";

/// One output edge of an arc: its name, the title report_dcalc gives it, and the transient that measures it.
struct Arc {
    name: &'static str,
    title: &'static str,
    deck: Deck,
}

enum Deck {
    /// tests/cases/charz/dcalc.sp, A rising then falling with TE_B low
    Data(&'static str),
    /// tests/cases/charz/dcalc_enable.sp, TE_B falling with A at `high` and Z held at the other rail before
    Enable { high: bool },
}

const A_RISE: Arc = Arc { name: "A rise", title: "A ^ -> Z ^", deck: Deck::Data("rise") };
const A_FALL: Arc = Arc { name: "A fall", title: "A v -> Z v", deck: Deck::Data("fall") };
const ENABLE_RISE: Arc = Arc { name: "enable rise", title: "TE_B v -> Z Z1", deck: Deck::Enable { high: true } };
const ENABLE_FALL: Arc = Arc { name: "enable fall", title: "TE_B v -> Z Z0", deck: Deck::Enable { high: false } };

/// The arcs whose tables signoff's arcs check simulates. The disable arcs have a test of their own.
const DRIVER: [Arc; 4] = [A_RISE, A_FALL, ENABLE_RISE, ENABLE_FALL];
const DATA: [Arc; 2] = [A_RISE, A_FALL];

const ANALYSES: [&str; 2] = ["max", "min"];

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2")
}

fn work(tag: &str) -> PathBuf {
    std::env::temp_dir().join(format!("charz_dcalc_{tag}_{}", std::process::id()))
}

fn corners() -> Vec<Corner> {
    read_corners(&repo().join("signoff/ipso.limits.toml")).unwrap()
}

fn only(name: &str) -> Vec<Corner> {
    corners().into_iter().filter(|c| c.name == name).collect()
}

/// Our Liberty of a corner, as committed.
fn own_liberty(corner: &Corner) -> PathBuf {
    repo().join("lib").join(format!("{}.lib", library_name(OWN_LIBRARY, corner)))
}

/// The kit's published Liberty at the same process, voltage and temperature.
fn kit_liberty(corner: &Corner) -> PathBuf {
    let name = match corner.process.as_str() {
        "tt" => "typ",
        "ss" => "slow",
        "ff" => "fast",
        other => panic!("no kit Liberty for process {other}"),
    };
    let suffix = corner.suffix();
    let rest = suffix.split_once('_').unwrap().1;
    pdk().join(format!("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{name}_{rest}.lib"))
}

/// What OpenSTA or a transient gives for one edge, in ns and pF.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
struct Edge {
    delay: f64,
    slew: f64,
    net: f64,
}

fn value_after(line: &str, key: &str, number: usize) -> Result<Option<f64>, String> {
    let Some((_, text)) = line.split_once(key) else { return Ok(None) };
    let text = text.trim();
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(Some(value)),
        _ => Err(format!("line {number}: unparsed value '{text}' after {key}")),
    }
}

/// Reads the report of `script`: a marker line `dcalc max` or `dcalc min`, then report_dcalc of each arc. The
/// result holds each of `arcs` in the max analysis, then in the min analysis.
fn read_dcalc(text: &str, arcs: &[Arc]) -> Result<[Vec<Edge>; 2], String> {
    let mut found = vec![[[None::<f64>; 3]; 2]; arcs.len()];
    let mut seen = vec![[false; 2]; arcs.len()];
    let (mut analysis, mut arc) = (None::<usize>, None::<usize>);
    for (k, line) in text.lines().enumerate() {
        let number = k + 1;
        let trimmed = line.trim();
        if let Some(name) = trimmed.strip_prefix("dcalc ") {
            let a = ANALYSES.iter().position(|n| *n == name).ok_or(format!("line {number}: unknown analysis '{name}'"))?;
            if analysis.is_some_and(|previous| previous >= a) {
                return Err(format!("line {number}: analysis {name} out of order"));
            }
            (analysis, arc) = (Some(a), None);
            continue;
        }
        // a section title such as "A ^ -> Z ^"; arcs not asked for are passed over
        if trimmed.contains(" -> ") {
            arc = arcs.iter().position(|x| x.title == trimmed);
            if let Some(x) = arc {
                let a = analysis.ok_or(format!("line {number}: {trimmed} before any analysis"))?;
                if std::mem::replace(&mut seen[x][a], true) {
                    return Err(format!("line {number}: {trimmed} twice in the {} analysis", ANALYSES[a]));
                }
            }
            continue;
        }
        let (Some(a), Some(x)) = (analysis, arc) else { continue };
        let slot = &mut found[x][a];
        if let Some(net) = value_after(trimmed, "total_output_net_capacitance =", number)? {
            slot[2].get_or_insert(net);
        }
        for (key, k) in [("Delay =", 0), ("Slew =", 1)] {
            if trimmed.starts_with(key) {
                let value = value_after(trimmed, key, number)?.unwrap();
                if slot[k].replace(value).is_some() {
                    return Err(format!("line {number}: a second '{key}' for {} in the {} analysis", arcs[x].name, ANALYSES[a]));
                }
            }
        }
    }
    let mut result = [Vec::new(), Vec::new()];
    for (a, analysis) in ANALYSES.iter().enumerate() {
        for (x, arc) in arcs.iter().enumerate() {
            let what = |figure: &str| format!("no {figure} for {} in the {analysis} analysis", arc.name);
            let [delay, slew, net] = found[x][a];
            result[a].push(Edge {
                delay: delay.ok_or(what("delay"))?,
                slew: slew.ok_or(what("slew"))?,
                net: net.ok_or(what("net capacitance"))?,
            });
        }
    }
    Ok(result)
}

fn script(liberty: &Path) -> String {
    let mut text = format!(
        "read_liberty {}\nread_verilog top.v\nlink_design top\nset_input_transition {SLEW_NS} [get_ports {{a te_b}}]\n\
         set_load {LOAD_PF} [get_ports z]\n",
        liberty.display()
    );
    for analysis in ANALYSES {
        text += &format!("puts \"dcalc {analysis}\"\n");
        for from in ["A", "TE_B"] {
            text += &format!("report_dcalc -from u/{from} -to u/Z -{analysis} -digits 6\n");
        }
    }
    text
}

/// Runs `program` (OpenSTA) on one instance of `cell` whose Z drives an output port with 39 fF on it.
fn opensta(program: &str, liberty: &Path, cell: &str, arcs: &[Arc], folder: &Path) -> Result<[Vec<Edge>; 2], String> {
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let top = format!(
        "module top (a, te_b, z);\n  input a, te_b;\n  output z;\n  {cell} u (.A(a), .TE_B(te_b), .Z(z));\nendmodule\n"
    );
    std::fs::write(folder.join("top.v"), top).map_err(|e| e.to_string())?;
    std::fs::write(folder.join("dcalc.tcl"), script(liberty)).map_err(|e| e.to_string())?;
    let run = Command::new(program)
        .args(["-no_init", "-no_splash", "-exit", "dcalc.tcl"])
        .current_dir(folder)
        .output()
        .map_err(|e| format!("{program}: {e}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    if !run.status.success() {
        return Err(format!("{program} exited with {}:\n{text}", run.status));
    }
    if let Some(line) = text.lines().find(|l| l.starts_with("Error") || l.starts_with("Warning")) {
        return Err(format!("{program}: {line}"));
    }
    read_dcalc(&text, arcs).map_err(|e| format!("{}: {e}", liberty.display()))
}

/// The deck of one transient and the names of its delay and slew measures.
fn deck(arc: &Arc) -> (String, String, String) {
    let read = |name: &str| std::fs::read_to_string(repo().join("tests/cases/charz").join(name)).unwrap();
    match arc.deck {
        Deck::Data(edge) => (read("dcalc.sp"), format!("{edge}_delay"), format!("{edge}_slew")),
        Deck::Enable { high } => {
            let (a, z, edge, first, second) = if high { ("VDD", "0", "rise", "0.2", "0.8") } else { ("0", "VDD", "fall", "0.8", "0.2") };
            let text = read("dcalc_enable.sp")
                .replace("AVALUE", a)
                .replace("ZSTART", z)
                .replace("EDGE", edge)
                .replace("FIRST", first)
                .replace("SECOND", second);
            (text, "enable_delay".into(), "enable_slew".into())
        }
    }
}

/// Each arc's delay and slew, by corner, from transients of `netlist` with 39 fF on Z.
fn transients(cell: &str, netlist: &Path, corners: &[Corner], arcs: &[Arc], folder: &Path) -> Result<Vec<Vec<Edge>>, String> {
    let ports = subckt_ports(netlist, cell)?;
    let nodes: Vec<String> = ports.iter().map(|p| p.to_ascii_lowercase()).collect();
    let instance = format!("xdut {} {cell}", nodes.join(" "));
    let models = pdk().join("libs.tech/ngspice/models");
    let mut jobs = Vec::new();
    let mut names = Vec::new();
    for corner in corners {
        for (k, arc) in arcs.iter().enumerate() {
            let (text, delay, slew) = deck(arc);
            let deck = text
                .replace("MODELS_LV", &models.join("cornerMOSlv.lib").display().to_string())
                .replace("MODELS_HV", &models.join("cornerMOShv.lib").display().to_string())
                .replace("PROCESS", &corner.process)
                .replace("TEMP", &corner.temp.to_string())
                .replace("VDD", &corner.vdd.to_string())
                .replace("NETLIST", &netlist.display().to_string())
                .replace("INSTANCE", &instance);
            jobs.push(Job { folder: folder.join(format!("{}_{k}", corner.name)), deck });
            names.push((corner.name.clone(), arc.name, delay, slew));
        }
    }
    let logs = run_all(jobs, 2, &pdk());
    let mut result = vec![Vec::new(); corners.len()];
    for (k, (log, (corner, arc, delay, slew))) in logs.into_iter().zip(names).enumerate() {
        let values = log.and_then(|log| read_log(&log, &[delay.clone(), slew.clone()])).map_err(|e| format!("{arc} at {corner}: {e}"))?;
        result[k / arcs.len()].push(Edge { delay: values[&delay] * 1e9, slew: values[&slew] * 1e9, net: LOAD_PF });
    }
    Ok(result)
}

/// Within 5% or 2 ps of the transient.
fn agrees(sta_ns: f64, spice_ns: f64) -> bool {
    let error = (sta_ns - spice_ns).abs();
    error <= MARGIN_NS || error <= SHARE * spice_ns.abs()
}

const DELAY: &[&str] = &["delay"];
const SLEW: &[&str] = &["slew"];
const BOTH: &[&str] = &["delay", "slew"];

/// Each of `figures` of both analyses against the transients; prints each and returns the ones that miss.
fn misses(label: &str, arcs: &[Arc], figures: &[&str], dcalc: &[Vec<Edge>; 2], spice: &[Edge]) -> Vec<String> {
    let mut missed = Vec::new();
    for (analysis, edges) in ANALYSES.iter().zip(dcalc) {
        for ((arc, edge), reference) in arcs.iter().zip(edges).zip(spice) {
            for (figure, sta, ngspice) in [("delay", edge.delay, reference.delay), ("slew", edge.slew, reference.slew)] {
                if !figures.contains(&figure) {
                    continue;
                }
                let line = format!(
                    "{label} {} {figure} {analysis}: OpenSTA {:.1} ps on {:.2} fF, transient {:.1} ps, {:+.1}%",
                    arc.name,
                    sta * 1e3,
                    edge.net * 1e3,
                    ngspice * 1e3,
                    (sta / ngspice - 1.0) * 100.0
                );
                println!("{line}");
                if !agrees(sta, ngspice) {
                    missed.push(line);
                }
            }
        }
    }
    missed
}

/// Compares each corner of `liberty` for `cell` with transients of its extracted netlist.
fn compare(tag: &str, cell: &str, corners: &[Corner], arcs: &[Arc], figures: &[&str], liberty: impl Fn(&Corner) -> PathBuf) -> Vec<String> {
    let folder = work(tag);
    let netlist = repo().join(format!("build/extracted/{cell}.spice"));
    let spice = transients(cell, &netlist, corners, arcs, &folder.join("spice")).unwrap_or_else(|e| panic!("{cell}: {e}"));
    let mut missed = Vec::new();
    for (corner, spice) in corners.iter().zip(spice) {
        let dcalc = opensta("sta", &liberty(corner), cell, arcs, &folder.join(format!("sta_{}", corner.name)))
            .unwrap_or_else(|e| panic!("{cell} at {}: {e}", corner.name));
        missed.extend(misses(&format!("{cell} {}", corner.name), arcs, figures, &dcalc, &spice));
    }
    std::fs::remove_dir_all(&folder).ok();
    missed
}

#[test]
fn opensta_reads_our_driver_as_its_transistors() {
    let missed = compare("own", OWN, &corners(), &DRIVER, BOTH, own_liberty);
    assert!(missed.is_empty(), "outside 5% or 2 ps:\n{}", missed.join("\n"));
}

#[test]
fn opensta_reads_the_kit_driver_as_its_transistors_at_tt_and_ss() {
    let corners: Vec<Corner> = corners().into_iter().filter(|c| c.name != "ff").collect();
    let missed = compare("kit", KIT, &corners, &DATA, DELAY, kit_liberty);
    assert!(missed.is_empty(), "outside 5% or 2 ps:\n{}", missed.join("\n"));
}

/// The kit's fast tables give sg13g2_ebufn_4 5 to 7% more A to Z delay than a straight-ramp transient of its
/// extraction.
#[test]
#[ignore = "listed miss: the kit's fast Liberty reads sg13g2_ebufn_4 5 to 7% slower than its extraction"]
fn opensta_reads_the_kit_driver_as_its_transistors_at_ff() {
    let missed = compare("kit_ff", KIT, &only("ff"), &DATA, DELAY, kit_liberty);
    assert!(missed.is_empty(), "outside 5% or 2 ps:\n{}", missed.join("\n"));
}

/// The kit's slews of sg13g2_ebufn_4 lie 4.7 to 6.7% above a straight-ramp transient of its extraction.
#[test]
#[ignore = "listed miss: the kit's Liberty gives sg13g2_ebufn_4 slews more than 5% above its extraction"]
fn opensta_reads_the_kit_driver_slews_as_its_transistors() {
    let missed = compare("kit_slew", KIT, &corners(), &DATA, SLEW, kit_liberty);
    assert!(missed.is_empty(), "outside 5% or 2 ps:\n{}", missed.join("\n"));
}

/// Tables indexed by the external capacitor alone, as charz wrote them before: OpenSTA adds Z's own capacitance
/// to the net and reads them slow.
#[test]
fn tables_on_the_external_load_alone_are_read_slow() {
    let external = |_: &Corner| repo().join("tests/cases/charz/dcalc_external_index.lib");
    let missed = compare("external", OWN, &only("tt"), &DATA, DELAY, external);
    for wanted in ["A rise delay max", "A fall delay max", "A rise delay min"] {
        assert!(missed.iter().any(|m| m.contains(&format!(" {wanted}:"))), "{wanted} was not missed:\n{}", missed.join("\n"));
    }
}

#[test]
fn agreement_is_five_percent_or_two_picoseconds() {
    // 2 ps either side of a short delay, 5% either side of a long one
    for sign in [1.0, -1.0] {
        assert!(agrees(0.030 + sign * 0.00199, 0.030));
        assert!(!agrees(0.030 + sign * 0.00201, 0.030));
        assert!(agrees(0.200 + sign * 0.00998, 0.200));
        assert!(!agrees(0.200 + sign * 0.01002, 0.200));
    }
}

/// OpenSTA 3.1.0's report on tests/cases/charz/dcalc_external_index.lib at 18.6 ps and 39 fF.
fn fixture() -> String {
    std::fs::read_to_string(repo().join("tests/fixtures/charz/dcalc_report.txt")).unwrap()
}

#[test]
fn report_is_read_arc_by_arc() {
    let [max, min] = read_dcalc(&fixture(), &DRIVER).unwrap();
    assert_eq!(max[0], Edge { delay: 0.162796, slew: 0.145809, net: 0.049913 });
    assert_eq!(max[1], Edge { delay: 0.144858, slew: 0.083943, net: 0.047357 });
    assert_eq!(min[0], Edge { delay: 0.154206, slew: 0.133791, net: 0.045156 });
    assert_eq!(min[1], Edge { delay: 0.142517, slew: 0.081102, net: 0.045157 });
    assert_eq!((max[2].delay, max[3].delay, min[2].delay, min[3].delay), (0.146136, 0.145582, 0.137671, 0.143229));
}

#[test]
fn broken_reports_fail() {
    let text = fixture();
    let cases = [
        ("Delay = 0.162796", "Delay = 0.16x796", "unparsed value"),
        ("total_output_net_capacitance = 0.047357", "total_output_net_capacitance = n/a", "unparsed value"),
        ("dcalc min", "dcalc typ", "unknown analysis"),
        ("A v -> Z v", "A ^ -> Z ^", "A ^ -> Z ^ twice in the max analysis"),
        ("A v -> Z v", "A v -> Z ^", "no delay for A fall in the max"),
        ("Delay = 0.154206", "Table = 0.154206", "no delay for A rise in the min"),
        ("Slew = 0.145809", "Table = 0.145809", "no slew for A rise in the max"),
        ("TE_B v -> Z Z0", "TE_B v -> Z 0Z", "no delay for enable fall in the max"),
    ];
    for (from, to, says) in cases {
        assert!(text.contains(from), "the fixture has no {from:?}");
        let error = read_dcalc(&text.replacen(from, to, 1), &DRIVER).unwrap_err();
        assert!(error.contains(says), "{from:?} to {to:?}: {error}");
    }
    let (max, min) = text.split_once("dcalc min").unwrap();
    assert!(read_dcalc(&format!("dcalc min{min}{max}"), &DRIVER).unwrap_err().contains("out of order"));
    assert!(read_dcalc(max, &DRIVER).unwrap_err().contains("no delay for A rise in the min"));
    assert!(read_dcalc("", &DRIVER).is_err());
}

#[test]
fn missing_tool_liberty_or_netlist_fails() {
    let folder = work("broken");
    let corner = &corners()[0];
    let error = opensta("sta_absent", &own_liberty(corner), OWN, &DATA, &folder.join("tool")).unwrap_err();
    assert!(error.contains("sta_absent"), "{error}");
    assert!(opensta("sta", &folder.join("absent.lib"), OWN, &DATA, &folder.join("liberty")).is_err());
    let spice = transients(OWN, &folder.join("absent.spice"), std::slice::from_ref(corner), &DATA, &folder.join("spice"));
    assert!(spice.is_err());
    std::fs::remove_dir_all(&folder).ok();
}
