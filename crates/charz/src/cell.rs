//! A cell's pins and function, and the cases that characterise its arcs.

use crate::expr::Expr;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

/// Supply and bias pins of every ipso cell, with their Liberty pg_type.
pub const PG_PINS: [(&str, &str); 3] = [("VDD", "primary_power"), ("VSS", "primary_ground"), ("VBIAS", "nwell")];
/// Supply pins of the kit's cells, which have no VBIAS.
pub const KIT_PG_PINS: [(&str, &str); 2] = [("VDD", "primary_power"), ("VSS", "primary_ground")];

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FunctionFile {
    #[serde(default)]
    output: Vec<OutputEntry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct OutputEntry {
    pin: String,
    function: String,
    three_state: Option<String>,
}

#[derive(Clone, Debug)]
pub struct Output {
    pub pin: String,
    pub function_text: String,
    pub function: Expr,
    pub three_state_text: Option<String>,
    pub three_state: Option<Expr>,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    /// schematic port order
    pub ports: Vec<String>,
    /// supply and bias pins with their pg_type
    pub pg_pins: &'static [(&'static str, &'static str)],
    pub inputs: Vec<String>,
    pub outputs: Vec<Output>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum ArcKind {
    Combinational,
    Enable,
    Disable,
}

impl ArcKind {
    pub fn timing_type(self) -> &'static str {
        match self {
            ArcKind::Combinational => "combinational",
            ArcKind::Enable => "three_state_enable",
            ArcKind::Disable => "three_state_disable",
        }
    }
}

/// One transient: `input` switches with every other input held as in `state`.
#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub input: String,
    pub input_rises: bool,
    pub output: String,
    pub kind: ArcKind,
    /// Liberty's edge: the output rises, or for a disable arc it leaves 0 (0 to Z)
    pub output_rises: bool,
    /// every input before the edge
    pub state: BTreeMap<String, bool>,
}

impl Case {
    /// the arc's table key: related pin, timing type, rise or fall
    pub fn table(&self) -> (String, String, ArcKind, bool) {
        (self.output.clone(), self.input.clone(), self.kind, self.output_rises)
    }
}

impl Cell {
    /// Reads the ports from the schematic's .subckt line and the outputs from liberty.toml.
    pub fn read(name: &str, cell_dir: &Path) -> Result<Cell, String> {
        let ports = subckt_ports(&cell_dir.join(format!("{name}.spice")), name)?;
        Cell::with_function_file(name, ports, &PG_PINS, &cell_dir.join("liberty.toml"))
    }

    /// A kit cell: ports from the kit's schematic, outputs from function_dir/liberty.toml.
    pub fn read_kit(name: &str, function_dir: &Path, kit_spice: &Path) -> Result<Cell, String> {
        let ports = subckt_ports(kit_spice, name)?;
        Cell::with_function_file(name, ports, &KIT_PG_PINS, &function_dir.join("liberty.toml"))
    }

    fn with_function_file(name: &str, ports: Vec<String>, pg_pins: &'static [(&'static str, &'static str)], path: &Path) -> Result<Cell, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        let file: FunctionFile = toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
        Cell::new(name, ports, pg_pins, file.output.into_iter().map(|o| (o.pin, o.function, o.three_state)).collect())
            .map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn new(
        name: &str,
        ports: Vec<String>,
        pg_pins: &'static [(&'static str, &'static str)],
        outputs: Vec<(String, String, Option<String>)>,
    ) -> Result<Cell, String> {
        let is_pg = |p: &str| pg_pins.iter().any(|(n, _)| *n == p);
        for (pg, _) in pg_pins {
            if !ports.iter().any(|p| p == pg) {
                return Err(format!("{name} has no {pg} port"));
            }
        }
        let mut parsed = Vec::new();
        for (pin, function, three_state) in outputs {
            if !ports.contains(&pin) || is_pg(&pin) {
                return Err(format!("output {pin} is no signal port of {name}"));
            }
            let f = Expr::parse(&function).map_err(|e| format!("{pin}: {e}"))?;
            let t = three_state.as_deref().map(Expr::parse).transpose().map_err(|e| format!("{pin}: {e}"))?;
            parsed.push(Output { pin, function_text: function, function: f, three_state_text: three_state, three_state: t });
        }
        let inputs: Vec<String> = ports
            .iter()
            .filter(|p| !is_pg(p) && !parsed.iter().any(|o| &o.pin == *p))
            .cloned()
            .collect();
        for o in &parsed {
            let mut used = Vec::new();
            o.function.pins(&mut used);
            if let Some(t) = &o.three_state {
                t.pins(&mut used);
            }
            if let Some(p) = used.iter().find(|p| !inputs.contains(p)) {
                return Err(format!("{}: {p} is not an input of {name}", o.pin));
            }
        }
        Ok(Cell { name: name.to_string(), ports, pg_pins, inputs, outputs: parsed })
    }

    /// Every state of the inputs, in binary order of `inputs`.
    pub fn states(&self) -> Vec<BTreeMap<String, bool>> {
        states_of(&self.inputs)
    }

    /// Every transient that switches one input and moves or releases an output.
    pub fn cases(&self) -> Result<Vec<Case>, String> {
        let mut cases = Vec::new();
        for o in &self.outputs {
            for input in &self.inputs {
                let others: Vec<String> = self.inputs.iter().filter(|p| *p != input).cloned().collect();
                for side in states_of(&others) {
                    for input_rises in [true, false] {
                        let mut before = side.clone();
                        before.insert(input.clone(), !input_rises);
                        let mut after = side.clone();
                        after.insert(input.clone(), input_rises);
                        let off_before = match &o.three_state {
                            Some(t) => t.eval(&before)?,
                            None => false,
                        };
                        let off_after = match &o.three_state {
                            Some(t) => t.eval(&after)?,
                            None => false,
                        };
                        let value_before = o.function.eval(&before)?;
                        let value_after = o.function.eval(&after)?;
                        let (kind, output_rises) = match (off_before, off_after) {
                            (false, false) if value_before != value_after => (ArcKind::Combinational, value_after),
                            (true, false) => (ArcKind::Enable, value_after),
                            (false, true) => (ArcKind::Disable, !value_before),
                            _ => continue,
                        };
                        cases.push(Case {
                            input: input.clone(),
                            input_rises,
                            output: o.pin.clone(),
                            kind,
                            output_rises,
                            state: before,
                        });
                    }
                }
            }
        }
        Ok(cases)
    }
}

/// The ports of `.subckt CELL ...` in a SPICE file, in order.
pub fn subckt_ports(path: &Path, cell: &str) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(line.to_string()),
        }
    }
    for line in &lines {
        let mut words = line.split_whitespace();
        if words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && words.next() == Some(cell) {
            let ports: Vec<String> = words
                .take_while(|w| !w.contains('=') && !w.eq_ignore_ascii_case("params:"))
                .map(String::from)
                .collect();
            if ports.is_empty() {
                return Err(format!("{}: .subckt {cell} has no ports", path.display()));
            }
            return Ok(ports);
        }
    }
    Err(format!("{}: no .subckt {cell} line", path.display()))
}

pub fn states_of(pins: &[String]) -> Vec<BTreeMap<String, bool>> {
    (0..1usize << pins.len())
        .map(|n| pins.iter().enumerate().map(|(i, p)| (p.clone(), n >> (pins.len() - 1 - i) & 1 == 1)).collect())
        .collect()
}

/// Liberty's timing_sense of an arc. A three-state arc's sense is that of its enable pin, whichever
/// way the output goes.
pub fn timing_sense(cases: &[&Case]) -> &'static str {
    let follows = |c: &&Case| match c.kind {
        ArcKind::Combinational => c.input_rises == c.output_rises,
        ArcKind::Enable | ArcKind::Disable => c.input_rises,
    };
    let positive = cases.iter().all(follows);
    let negative = !cases.iter().any(follows);
    match (positive, negative) {
        (true, false) => "positive_unate",
        (false, true) => "negative_unate",
        _ => "non_unate",
    }
}

/// A Liberty `when` for one input state.
pub fn when(state: &BTreeMap<String, bool>, order: &[String]) -> String {
    order.iter().map(|p| if state[p] { p.clone() } else { format!("!{p}") }).collect::<Vec<_>>().join("&")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ebufn() -> Cell {
        let ports = ["A", "TE_B", "Z", "VBIAS", "VDD", "VSS"].map(String::from).to_vec();
        Cell::new("ebufn", ports, &PG_PINS, vec![("Z".into(), "A".into(), Some("TE_B".into()))]).unwrap()
    }

    #[test]
    fn three_state_buffer_cases() {
        let cell = ebufn();
        assert_eq!(cell.inputs, ["A", "TE_B"]);
        let cases = cell.cases().unwrap();
        let find = |input: &str, kind, rises| {
            cases.iter().filter(|c| c.input == input && c.kind == kind && c.output_rises == rises).collect::<Vec<_>>()
        };
        let a_rise = find("A", ArcKind::Combinational, true);
        assert_eq!(a_rise.len(), 1);
        assert!(a_rise[0].input_rises && !a_rise[0].state["TE_B"]);
        let enable_rise = find("TE_B", ArcKind::Enable, true);
        assert_eq!(enable_rise.len(), 1);
        assert!(!enable_rise[0].input_rises && enable_rise[0].state["A"]);
        // 0 to Z is Liberty's rise of a disable arc
        let disable_rise = find("TE_B", ArcKind::Disable, true);
        assert_eq!(disable_rise.len(), 1);
        assert!(disable_rise[0].input_rises && !disable_rise[0].state["A"]);
        assert_eq!(cases.len(), 6);
        let arc = |kind| cases.iter().filter(|c| c.input == "TE_B" && c.kind == kind).collect::<Vec<_>>();
        assert_eq!(timing_sense(&arc(ArcKind::Enable)), "negative_unate");
        assert_eq!(timing_sense(&arc(ArcKind::Disable)), "positive_unate");
        let a: Vec<&Case> = cases.iter().filter(|c| c.input == "A").collect();
        assert_eq!(timing_sense(&a), "positive_unate");
    }

    #[test]
    fn mux_select_is_non_unate_with_two_side_states() {
        let ports = ["A0", "A1", "S", "X", "VBIAS", "VDD", "VSS"].map(String::from).to_vec();
        let cell = Cell::new("mux", ports, &PG_PINS, vec![("X".into(), "!S&A0 | S&A1".into(), None)]).unwrap();
        let cases = cell.cases().unwrap();
        let select: Vec<&Case> = cases.iter().filter(|c| c.input == "S").collect();
        assert_eq!(select.len(), 4);
        assert_eq!(timing_sense(&select), "non_unate");
    }

    #[test]
    fn bad_descriptions_fail() {
        let ports = ["A", "Z", "VDD", "VSS"].map(String::from).to_vec();
        assert!(Cell::new("x", ports.clone(), &PG_PINS, vec![]).is_err(), "no VBIAS");
        assert!(Cell::new("x", ports, &KIT_PG_PINS, vec![("Z".into(), "A".into(), None)]).is_ok(), "kit cell");
        let ports = ["A", "Z", "VBIAS", "VDD", "VSS"].map(String::from).to_vec();
        assert!(Cell::new("x", ports.clone(), &PG_PINS, vec![("Y".into(), "A".into(), None)]).is_err());
        assert!(Cell::new("x", ports.clone(), &PG_PINS, vec![("Z".into(), "B".into(), None)]).is_err());
        assert!(Cell::new("x", ports, &PG_PINS, vec![("Z".into(), "A &".into(), None)]).is_err());
    }
}
