//! OpenSTA's delay calculation through a driver with 39 fF on its net, against a transient of the extracted cell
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

/// What OpenSTA gives for one edge of A to Z.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Edge {
    delay_ns: f64,
    net_pf: f64,
}

/// Rise and fall of the max analysis, then of the min analysis.
#[derive(Debug, PartialEq)]
struct Dcalc {
    max: [Edge; 2],
    min: [Edge; 2],
}

const ANALYSES: [&str; 2] = ["max", "min"];
const EDGES: [(&str, &str); 2] = [("rise", "A ^ -> Z ^"), ("fall", "A v -> Z v")];

fn value_after(line: &str, key: &str, number: usize) -> Result<Option<f64>, String> {
    let Some((_, text)) = line.split_once(key) else { return Ok(None) };
    let text = text.trim();
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(Some(value)),
        _ => Err(format!("line {number}: unparsed value '{text}' after {key}")),
    }
}

/// Reads the report of `script`: a marker line `dcalc max` or `dcalc min`, then report_dcalc from A to Z.
fn read_dcalc(text: &str) -> Result<Dcalc, String> {
    let mut found: [[(Option<f64>, Option<f64>); 2]; 2] = [[(None, None); 2]; 2];
    let mut seen = [[false; 2]; 2];
    let (mut analysis, mut edge) = (None, None);
    for (k, line) in text.lines().enumerate() {
        let number = k + 1;
        let trimmed = line.trim();
        if let Some(name) = trimmed.strip_prefix("dcalc ") {
            let a = ANALYSES.iter().position(|n| *n == name).ok_or(format!("line {number}: unknown analysis '{name}'"))?;
            if analysis.is_some_and(|previous| previous >= a) || seen[a].iter().any(|s| *s) {
                return Err(format!("line {number}: analysis {name} out of order"));
            }
            (analysis, edge) = (Some(a), None);
            continue;
        }
        if let Some(e) = EDGES.iter().position(|(_, title)| *title == trimmed) {
            let a = analysis.ok_or(format!("line {number}: {trimmed} before any analysis"))?;
            if seen[a][e] {
                return Err(format!("line {number}: {trimmed} twice in the {} analysis", ANALYSES[a]));
            }
            seen[a][e] = true;
            edge = Some(e);
            continue;
        }
        let (Some(a), Some(e)) = (analysis, edge) else { continue };
        let slot = &mut found[a][e];
        if let Some(net) = value_after(trimmed, "total_output_net_capacitance =", number)? {
            slot.1.get_or_insert(net);
        }
        if trimmed.starts_with("Delay =") {
            let delay = value_after(trimmed, "Delay =", number)?.unwrap();
            if slot.0.replace(delay).is_some() {
                return Err(format!("line {number}: a second delay for {} in the {} analysis", EDGES[e].0, ANALYSES[a]));
            }
        }
    }
    let mut result = [[Edge { delay_ns: 0.0, net_pf: 0.0 }; 2]; 2];
    for a in 0..2 {
        for e in 0..2 {
            let what = format!("{} in the {} analysis", EDGES[e].0, ANALYSES[a]);
            let (delay, net) = found[a][e];
            result[a][e] = Edge {
                delay_ns: delay.ok_or(format!("no delay for {what}"))?,
                net_pf: net.ok_or(format!("no net capacitance for {what}"))?,
            };
        }
    }
    Ok(Dcalc { max: result[0], min: result[1] })
}

fn script(liberty: &Path) -> String {
    format!(
        "read_liberty {}\nread_verilog top.v\nlink_design top\nset_input_transition {SLEW_NS} [get_ports a]\nset_load {LOAD_PF} [get_ports z]\n\
         puts \"dcalc max\"\nreport_dcalc -from u/A -to u/Z -max -digits 6\nputs \"dcalc min\"\nreport_dcalc -from u/A -to u/Z -min -digits 6\n",
        liberty.display()
    )
}

/// Runs `program` (OpenSTA) on one instance of `cell` whose Z drives an output port with 39 fF on it.
fn opensta(program: &str, liberty: &Path, cell: &str, folder: &Path) -> Result<Dcalc, String> {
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
    read_dcalc(&text).map_err(|e| format!("{}: {e}", liberty.display()))
}

/// A to Z rise and fall in ns, from a transient of `netlist` at each corner with 39 fF on Z.
fn transients(cell: &str, netlist: &Path, corners: &[Corner], folder: &Path) -> Vec<Result<(f64, f64), String>> {
    let ports = match subckt_ports(netlist, cell) {
        Ok(ports) => ports,
        Err(e) => return corners.iter().map(|_| Err(e.clone())).collect(),
    };
    let nodes: Vec<String> = ports.iter().map(|p| p.to_ascii_lowercase()).collect();
    let instance = format!("xdut {} {cell}", nodes.join(" "));
    let template = std::fs::read_to_string(repo().join("tests/cases/charz/dcalc.sp")).unwrap();
    let models = pdk().join("libs.tech/ngspice/models");
    let jobs = corners
        .iter()
        .map(|corner| Job {
            folder: folder.join(&corner.name),
            deck: template
                .replace("MODELS_LV", &models.join("cornerMOSlv.lib").display().to_string())
                .replace("MODELS_HV", &models.join("cornerMOShv.lib").display().to_string())
                .replace("PROCESS", &corner.process)
                .replace("TEMP", &corner.temp.to_string())
                .replace("VDD", &corner.vdd.to_string())
                .replace("NETLIST", &netlist.display().to_string())
                .replace("INSTANCE", &instance),
        })
        .collect();
    let wanted = ["rise_delay".to_string(), "fall_delay".to_string()];
    run_all(jobs, 2, &pdk())
        .into_iter()
        .map(|log| {
            let values = read_log(&log?, &wanted)?;
            Ok((values["rise_delay"] * 1e9, values["fall_delay"] * 1e9))
        })
        .collect()
}

/// Within 5% or 2 ps of the transient.
fn agrees(sta_ns: f64, spice_ns: f64) -> bool {
    let error = (sta_ns - spice_ns).abs();
    error <= MARGIN_NS || error <= SHARE * spice_ns.abs()
}

/// Every edge of both analyses against the transient; prints each and returns the ones that miss.
fn misses(label: &str, dcalc: &Dcalc, spice: (f64, f64)) -> Vec<String> {
    let mut missed = Vec::new();
    for (analysis, edges) in [("max", &dcalc.max), ("min", &dcalc.min)] {
        for (k, edge) in edges.iter().enumerate() {
            let reference = if k == 0 { spice.0 } else { spice.1 };
            let line = format!(
                "{label} {} {analysis}: OpenSTA {:.1} ps on {:.2} fF, transient {:.1} ps, {:+.1}%",
                EDGES[k].0,
                edge.delay_ns * 1e3,
                edge.net_pf * 1e3,
                reference * 1e3,
                (edge.delay_ns / reference - 1.0) * 100.0
            );
            println!("{line}");
            if !agrees(edge.delay_ns, reference) {
                missed.push(line);
            }
        }
    }
    missed
}

/// Compares each corner of `liberty` for `cell` with transients of its extracted netlist.
fn compare(tag: &str, cell: &str, corners: &[Corner], liberty: impl Fn(&Corner) -> PathBuf) -> Vec<String> {
    let folder = work(tag);
    let netlist = repo().join(format!("build/extracted/{cell}.spice"));
    let spice = transients(cell, &netlist, corners, &folder.join("spice"));
    let mut missed = Vec::new();
    for (corner, spice) in corners.iter().zip(spice) {
        let spice = spice.unwrap_or_else(|e| panic!("{cell} at {}: {e}", corner.name));
        let path = liberty(corner);
        let dcalc = opensta("sta", &path, cell, &folder.join(format!("sta_{}", corner.name)))
            .unwrap_or_else(|e| panic!("{cell} at {}: {e}", corner.name));
        missed.extend(misses(&format!("{cell} {}", corner.name), &dcalc, spice));
    }
    std::fs::remove_dir_all(&folder).ok();
    missed
}

#[test]
fn opensta_reads_our_driver_as_its_transistors() {
    let missed = compare("own", OWN, &corners(), own_liberty);
    assert!(missed.is_empty(), "outside 5% or 2 ps:\n{}", missed.join("\n"));
}

#[test]
fn opensta_reads_the_kit_driver_as_its_transistors_at_tt_and_ss() {
    let corners: Vec<Corner> = corners().into_iter().filter(|c| c.name != "ff").collect();
    let missed = compare("kit", KIT, &corners, kit_liberty);
    assert!(missed.is_empty(), "outside 5% or 2 ps:\n{}", missed.join("\n"));
}

/// The kit's fast tables give sg13g2_ebufn_4 5 to 7% more delay than a straight-ramp transient of its extraction.
#[test]
#[ignore = "listed miss: the kit's fast Liberty reads sg13g2_ebufn_4 5 to 7% slower than its extraction"]
fn opensta_reads_the_kit_driver_as_its_transistors_at_ff() {
    let corners: Vec<Corner> = corners().into_iter().filter(|c| c.name == "ff").collect();
    let missed = compare("kit_ff", KIT, &corners, kit_liberty);
    assert!(missed.is_empty(), "outside 5% or 2 ps:\n{}", missed.join("\n"));
}

/// Tables indexed by the external capacitor alone, as charz wrote them before: OpenSTA adds Z's own capacitance
/// to the net and reads them slow.
#[test]
fn tables_on_the_external_load_alone_are_read_slow() {
    let corners: Vec<Corner> = corners().into_iter().filter(|c| c.name == "tt").collect();
    let missed = compare("external", OWN, &corners, |_| repo().join("tests/cases/charz/dcalc_external_index.lib"));
    for wanted in ["rise max", "fall max", "rise min"] {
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
fn report_is_read_edge_by_edge() {
    let dcalc = read_dcalc(&fixture()).unwrap();
    assert_eq!(dcalc.max[0], Edge { delay_ns: 0.162796, net_pf: 0.049913 });
    assert_eq!(dcalc.max[1], Edge { delay_ns: 0.144858, net_pf: 0.047357 });
    assert_eq!(dcalc.min[0], Edge { delay_ns: 0.154206, net_pf: 0.045156 });
    assert_eq!(dcalc.min[1], Edge { delay_ns: 0.142517, net_pf: 0.045157 });
}

#[test]
fn broken_reports_fail() {
    let text = fixture();
    let cases = [
        ("Delay = 0.162796", "Delay = 0.16x796", "unparsed value"),
        ("total_output_net_capacitance = 0.047357", "total_output_net_capacitance = n/a", "unparsed value"),
        ("dcalc min", "dcalc typ", "unknown analysis"),
        ("A v -> Z v", "A v -> Z ^", "a second delay for rise"),
        ("Delay = 0.154206", "Slew = 0.154206", "no delay for rise in the min"),
    ];
    for (from, to, says) in cases {
        assert!(text.contains(from), "the fixture has no {from:?}");
        let error = read_dcalc(&text.replacen(from, to, 1)).unwrap_err();
        assert!(error.contains(says), "{from:?} to {to:?}: {error}");
    }
    let (max, min) = text.split_once("dcalc min").unwrap();
    assert!(read_dcalc(&format!("dcalc min{min}{max}")).unwrap_err().contains("out of order"));
    assert!(read_dcalc(max).unwrap_err().contains("no delay for rise in the min"));
    assert!(read_dcalc("").is_err());
}

#[test]
fn missing_tool_liberty_or_netlist_fails() {
    let folder = work("broken");
    let corner = &corners()[0];
    let error = opensta("sta_absent", &own_liberty(corner), OWN, &folder.join("tool")).unwrap_err();
    assert!(error.contains("sta_absent"), "{error}");
    assert!(opensta("sta", &folder.join("absent.lib"), OWN, &folder.join("liberty")).is_err());
    let spice = transients(OWN, &folder.join("absent.spice"), std::slice::from_ref(corner), &folder.join("spice"));
    assert!(spice[0].is_err());
    std::fs::remove_dir_all(&folder).ok();
}
