//! ngspice decks: one per index point with every arc of a cell, and one for capacitance and leakage.

use crate::cell::{ArcKind, Case, Cell};
use serde::Deserialize;
use std::fmt::Write;
use std::path::Path;

/// The kit's 7 by 7 index: input slew (ns, 20 to 80%) and load (pF).
pub const SLEWS_NS: [f64; 7] = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074];
pub const LOADS_PF: [f64; 7] = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3];

/// A straight ramp covers the whole swing in slew / 0.6.
pub const RAMP_PER_SLEW: f64 = 1.0 / 0.6;
/// Edge of every transient, after the operating point has been held.
pub const EDGE_NS: f64 = 0.1;
/// Holds an enabled output at its start rail until just before the edge.
const PRESET_SIEMENS: f64 = 1e-3;
/// Holds the output at mid-rail through a disable edge, so that the driver's current can be watched.
const HOLD_SIEMENS: f64 = 1.0;
/// A disable delay ends where the driver's current has fallen to this share of its start; its
/// transition runs from 80% to 20% of it.
pub const DISABLE_SHARE: f64 = 0.1;
/// Drives an output that is off for its capacitance.
const FORCE_SIEMENS: f64 = 1e-2;
const CAP_RAMP_NS: f64 = 0.1;
const CAP_SETTLE_NS: f64 = 1.0;
/// Time steps are left to ngspice's truncation control (trtol 0.15), up to this.
const MAX_STEP_NS: f64 = 0.2;
const PRINT_STEP_NS: f64 = 0.01;

#[derive(Clone, Debug, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Corner {
    /// Library name suffix in the kit's form, for example tt_1p20V_25C or ff_1p32V_m40C.
    pub fn suffix(&self) -> String {
        let volts = format!("{:.2}", self.vdd).replace('.', "p");
        let temp = if self.temp < 0.0 { format!("m{}", -self.temp) } else { format!("{}", self.temp) };
        format!("{}_{volts}V_{temp}C", self.name)
    }
}

/// Reads the [[corner]] entries of the specification's limits file.
pub fn read_corners(path: &Path) -> Result<Vec<Corner>, String> {
    #[derive(Deserialize)]
    struct Limits {
        corner: Vec<Corner>,
    }
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let limits: Limits = toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    if limits.corner.is_empty() {
        return Err(format!("{}: no [[corner]]", path.display()));
    }
    Ok(limits.corner)
}

/// Transient length of one case: the ramp, then time for the slowest output to settle.
pub fn case_end_ns(slew_ns: f64, load_pf: f64) -> f64 {
    EDGE_NS + slew_ns * RAMP_PER_SLEW + 2.0 + 30.0 * load_pf
}

fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

fn pwl(points: &[(f64, f64)]) -> String {
    let body: Vec<String> = points.iter().map(|(t, v)| format!("{:e} {}", t * 1e-9, v)).collect();
    format!("[ {} ]", body.join(" "))
}

fn level(high: bool, vdd: f64) -> f64 {
    if high {
        vdd
    } else {
        0.0
    }
}

/// Models, the cell, its supplies, one source per input, and on each output a load, an ammeter and
/// a pull whose conductance and target are sources of their own.
fn header(title: &str, cell: &Cell, netlist: &Path, corner: &Corner, pdk: &Path) -> String {
    let mut d = String::new();
    writeln!(d, "* {title}").unwrap();
    for models in ["cornerMOSlv.lib", "cornerMOShv.lib"] {
        let path = pdk.join("libs.tech/ngspice/models").join(models);
        writeln!(d, ".lib {} mos_{}", path.display(), corner.process).unwrap();
    }
    writeln!(d, ".temp {}", corner.temp).unwrap();
    writeln!(d, ".include \"{}\"", netlist.display()).unwrap();
    let nodes: Vec<String> = cell.ports.iter().map(|p| node(p)).collect();
    writeln!(d, "xdut {} {}", nodes.join(" "), cell.name).unwrap();
    writeln!(d, "vvdd vdd 0 {}", corner.vdd).unwrap();
    // A kit cell has no VBIAS port, so its vbias source stands alone and delivers nothing. It is
    // kept so that every deck prints the same measures.
    writeln!(d, "vvbias vbias 0 {}", corner.vdd).unwrap();
    writeln!(d, "vvss vss 0 0").unwrap();
    for p in &cell.inputs {
        writeln!(d, "v{0} {0} 0 pwl(0 0 1 0)", node(p)).unwrap();
    }
    for o in &cell.outputs {
        let n = node(&o.pin);
        writeln!(d, "cload_{n} {n} 0 1f").unwrap();
        writeln!(d, "vmeter_{n} {n} pull_{n} 0").unwrap();
        writeln!(d, "vg_{n} g_{n} 0 pwl(0 0 1 0)").unwrap();
        writeln!(d, "vr_{n} r_{n} 0 pwl(0 0 1 0)").unwrap();
        writeln!(d, "bpull_{n} pull_{n} 0 i=v(g_{n})*(v(pull_{n})-v(r_{n}))").unwrap();
    }
    // Default solver, not KLU: with KLU the enable with A high stopped with "timestep too small" at tt
    // where the Z preset lets go, with MP weakly on into a floating PS.
    writeln!(d, ".option method=gear reltol=1e-4 trtol=0.15 chgtol=1e-16").unwrap();
    d
}

fn supplies() -> [&'static str; 2] {
    ["vvdd", "vvbias"]
}

/// The deck for one index point: each case is a transient of its own, followed by its measures.
pub fn arcs_deck(cell: &Cell, cases: &[Case], netlist: &Path, corner: &Corner, pdk: &Path, slew_ns: f64, load_pf: f64) -> String {
    let title = format!("charz {} at {}, slew {} ns, load {} pF", cell.name, corner.name, slew_ns, load_pf);
    let mut d = header(&title, cell, netlist, corner, pdk);
    let vdd = corner.vdd;
    let ramp = slew_ns * RAMP_PER_SLEW;
    let t0 = EDGE_NS;

    writeln!(d, ".control").unwrap();
    for (k, case) in cases.iter().enumerate() {
        writeln!(d, "* case {k}: {} {} {:?}", case.input, if case.input_rises { "rises" } else { "falls" }, case.state).unwrap();
        let end = case_end_ns(slew_ns, load_pf);
        for p in &cell.inputs {
            let before = level(case.state[p], vdd);
            let points = if *p == case.input {
                vec![(0.0, before), (t0, before), (t0 + ramp, level(case.input_rises, vdd))]
            } else {
                vec![(0.0, before), (1.0, before)]
            };
            writeln!(d, "alter @v{}[pwl] = {}", node(p), pwl(&points)).unwrap();
        }
        for o in &cell.outputs {
            let n = node(&o.pin);
            let (g, r) = if o.pin != case.output {
                (vec![(0.0, 0.0), (1.0, 0.0)], 0.0)
            } else {
                match case.kind {
                    ArcKind::Combinational => (vec![(0.0, 0.0), (1.0, 0.0)], 0.0),
                    // start at the other rail, released before the edge
                    ArcKind::Enable => (
                        vec![(0.0, PRESET_SIEMENS), (t0 - 0.06, PRESET_SIEMENS), (t0 - 0.04, 0.0)],
                        level(!case.output_rises, vdd),
                    ),
                    ArcKind::Disable => (vec![(0.0, HOLD_SIEMENS), (1.0, HOLD_SIEMENS)], vdd / 2.0),
                }
            };
            writeln!(d, "alter @vg_{n}[pwl] = {}", pwl(&g)).unwrap();
            writeln!(d, "alter @vr_{n}[pwl] = {}", pwl(&[(0.0, r), (1.0, r)])).unwrap();
            writeln!(d, "alter cload_{n} = {:e}", load_pf * 1e-12).unwrap();
        }
        // run a little past the last measure, whose find would otherwise fall outside the interval
        writeln!(d, "tran {:e} {:e} 0 {:e}", PRINT_STEP_NS * 1e-9, (end + 0.05) * 1e-9, MAX_STEP_NS * 1e-9).unwrap();

        let input = node(&case.input);
        let output = node(&case.output);
        let edge = |rises: bool| if rises { "rise=1" } else { "fall=1" };
        let half = vdd / 2.0;
        let names = case_measures(k);
        if case.kind == ArcKind::Disable {
            // the driver's current into the held output, whichever its sign
            let current = format!("i(vmeter_{output})");
            writeln!(d, "meas tran c{k}_hold find {current} at={:e}", t0 * 1e-9).unwrap();
            for (name, share) in [("off", DISABLE_SHARE), ("i80", 0.8), ("i20", 0.2)] {
                writeln!(d, "let c{k}_{name} = {share} * c{k}_hold").unwrap();
            }
            let targ = |name: &str| format!("targ {current} val=$&c{k}_{name} cross=1");
            writeln!(d, "meas tran {} trig v({input}) val={half} {} {}", names[0], edge(case.input_rises), targ("off")).unwrap();
            writeln!(d, "meas tran {} trig {current} val=$&c{k}_i80 cross=1 {}", names[1], targ("i20")).unwrap();
        } else {
            let (from, to) = if case.output_rises { (0.2 * vdd, 0.8 * vdd) } else { (0.8 * vdd, 0.2 * vdd) };
            let e = edge(case.output_rises);
            writeln!(d, "meas tran {} trig v({input}) val={half} {} targ v({output}) val={half} {e}", names[0], edge(case.input_rises)).unwrap();
            writeln!(d, "meas tran {} trig v({output}) val={from} {e} targ v({output}) val={to} {e}", names[1]).unwrap();
        }
        for (j, source) in supplies().iter().enumerate() {
            writeln!(d, "meas tran {} integ i({source}) from={:e} to={:e}", names[2 + j], t0 * 1e-9, end * 1e-9).unwrap();
            writeln!(d, "meas tran {} find i({source}) at={:e}", names[4 + j], t0 * 1e-9).unwrap();
            writeln!(d, "meas tran {} find i({source}) at={:e}", names[6 + j], end * 1e-9).unwrap();
        }
        print_all(&mut d, &names.iter().collect::<Vec<_>>());
        writeln!(d, "destroy all").unwrap();
    }
    writeln!(d, "quit\n.endc\n.end").unwrap();
    d
}

/// delay, slew, charge from VDD and VBIAS, their currents at the edge and at the end
pub fn case_measures(k: usize) -> Vec<String> {
    ["d", "s", "qd", "qb", "i0d", "i0b", "i1d", "i1b"].iter().map(|m| format!("c{k}_{m}")).collect()
}

/// Results are printed under names of their own, so that the measure's own report line is never read.
fn print_all(d: &mut String, names: &[&String]) {
    for n in names {
        writeln!(d, "let r_{n} = {n}").unwrap();
    }
    let list: Vec<String> = names.iter().map(|n| format!("r_{n}")).collect();
    for chunk in list.chunks(8) {
        writeln!(d, "print {}", chunk.join(" ")).unwrap();
    }
}

/// A pin charged in one capacitance transient.
#[derive(Clone, Debug)]
pub struct CapCase {
    pub pin: String,
    pub rises: bool,
    pub state: std::collections::BTreeMap<String, bool>,
}

/// Input pins in every state of the other inputs, and each three-state output with its driver off.
pub fn cap_cases(cell: &Cell) -> Result<Vec<CapCase>, String> {
    let mut out = Vec::new();
    for p in &cell.inputs {
        for state in cell.states() {
            if state[p] {
                continue;
            }
            for rises in [true, false] {
                out.push(CapCase { pin: p.clone(), rises, state: state.clone() });
            }
        }
    }
    for o in &cell.outputs {
        if let Some(t) = &o.three_state {
            for state in cell.states() {
                if t.eval(&state)? {
                    for rises in [true, false] {
                        out.push(CapCase { pin: o.pin.clone(), rises, state: state.clone() });
                    }
                }
            }
        }
    }
    Ok(out)
}

pub fn cap_measure(k: usize) -> String {
    format!("p{k}_q")
}

/// Current of every source in leakage state `k`.
pub fn leak_measures(cell: &Cell, k: usize) -> Vec<(String, String)> {
    let mut sources: Vec<String> = supplies().iter().map(|s| s.to_string()).collect();
    sources.extend(cell.inputs.iter().map(|p| format!("v{}", node(p))));
    sources.into_iter().map(|s| (format!("l{k}_{s}"), s)).collect()
}

/// Pin capacitance by charge over swing, then leakage in every input state.
pub fn static_deck(cell: &Cell, netlist: &Path, corner: &Corner, pdk: &Path) -> Result<String, String> {
    let title = format!("charz {} at {}: pin capacitance and leakage", cell.name, corner.name);
    let mut d = header(&title, cell, netlist, corner, pdk);
    let vdd = corner.vdd;
    let t0 = EDGE_NS;
    let end = t0 + CAP_RAMP_NS + CAP_SETTLE_NS;
    writeln!(d, ".control").unwrap();

    for (k, c) in cap_cases(cell)?.iter().enumerate() {
        let is_output = cell.outputs.iter().any(|o| o.pin == c.pin);
        for p in &cell.inputs {
            let v = level(c.state[p], vdd);
            let points = if *p == c.pin {
                vec![(0.0, level(!c.rises, vdd)), (t0, level(!c.rises, vdd)), (t0 + CAP_RAMP_NS, level(c.rises, vdd))]
            } else {
                vec![(0.0, v), (1.0, v)]
            };
            writeln!(d, "alter @v{}[pwl] = {}", node(p), pwl(&points)).unwrap();
        }
        for o in &cell.outputs {
            let n = node(&o.pin);
            let (g, r) = if o.pin == c.pin {
                let r = vec![(0.0, level(!c.rises, vdd)), (t0, level(!c.rises, vdd)), (t0 + CAP_RAMP_NS, level(c.rises, vdd))];
                (vec![(0.0, FORCE_SIEMENS), (1.0, FORCE_SIEMENS)], r)
            } else {
                (vec![(0.0, 0.0), (1.0, 0.0)], vec![(0.0, 0.0), (1.0, 0.0)])
            };
            writeln!(d, "alter @vg_{n}[pwl] = {}", pwl(&g)).unwrap();
            writeln!(d, "alter @vr_{n}[pwl] = {}", pwl(&r)).unwrap();
            writeln!(d, "alter cload_{n} = 0").unwrap();
        }
        writeln!(d, "tran 1e-12 {:e} 0 5e-12", (end + 0.05) * 1e-9).unwrap();
        let source = if is_output { format!("vmeter_{}", node(&c.pin)) } else { format!("v{}", node(&c.pin)) };
        let name = cap_measure(k);
        writeln!(d, "meas tran {name} integ i({source}) from={:e} to={:e}", t0 * 1e-9, end * 1e-9).unwrap();
        print_all(&mut d, &[&name]);
        writeln!(d, "destroy all").unwrap();
    }

    for o in &cell.outputs {
        let n = node(&o.pin);
        writeln!(d, "alter @vg_{n}[pwl] = {}", pwl(&[(0.0, 0.0), (1.0, 0.0)])).unwrap();
    }
    for (k, state) in cell.states().iter().enumerate() {
        for p in &cell.inputs {
            let v = level(state[p], vdd);
            writeln!(d, "alter @v{}[pwl] = {}", node(p), pwl(&[(0.0, v), (1.0, v)])).unwrap();
        }
        writeln!(d, "op").unwrap();
        let names = leak_measures(cell, k);
        for (name, source) in &names {
            writeln!(d, "let {name} = i({source})").unwrap();
        }
        let refs: Vec<&String> = names.iter().map(|(n, _)| n).collect();
        print_all(&mut d, &refs);
        writeln!(d, "destroy all").unwrap();
    }
    writeln!(d, "quit\n.endc\n.end").unwrap();
    Ok(d)
}
