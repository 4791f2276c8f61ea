//! views: Verilog models of the ipso cells, written from a Liberty file.

use charz::expr::Expr;
use std::path::Path;

pub const SLEW: f64 = 0.0186;
pub const LOAD: f64 = 0.039;

// Liberty reader

#[derive(Debug, Clone)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub line: usize,
    pub items: Vec<Item>,
}

#[derive(Debug, Clone)]
pub enum Item {
    Simple { name: String, value: String, line: usize },
    Complex { name: String, args: Vec<String>, line: usize },
    Group(Group),
}

impl Group {
    pub fn simple(&self, name: &str) -> Option<&str> {
        self.items.iter().find_map(|item| match item {
            Item::Simple { name: n, value, .. } if n == name => Some(value.as_str()),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.items.iter().find_map(|item| match item {
            Item::Complex { name: n, args, .. } if n == name => Some(args.as_slice()),
            _ => None,
        })
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.items.iter().find_map(|item| match item {
            Item::Group(group) if group.kind == kind && group.args.iter().any(|arg| arg == name) => Some(group),
            _ => None,
        })
    }
}

#[derive(Debug, Clone)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

fn describe(token: &Option<(Token, usize)>) -> String {
    match token {
        None => "the end of the file".into(),
        Some((Token::Word(word), _)) => format!("'{word}'"),
        Some((Token::Text(text), _)) => format!("\"{text}\""),
        Some((Token::Mark(mark), _)) => format!("'{mark}'"),
    }
}

/// Skips a line continuation: a backslash, then blanks up to the end of the line.
fn continuation(chars: &[char], at: usize) -> Option<usize> {
    let mut i = at + 1;
    while matches!(chars.get(i), Some(' ' | '\t' | '\r')) {
        i += 1;
    }
    matches!(chars.get(i), Some('\n') | None).then_some(i)
}

/// Unquoted words made only of number characters must parse as one. Others, such as
/// the kit's wire load name 0_1k, are names.
fn check_number(word: &str, line: usize) -> Result<(), String> {
    let numeric = word.starts_with(|c: char| c.is_ascii_digit() || "+-.".contains(c))
        && word.contains(|c: char| c.is_ascii_digit())
        && word.chars().all(|c| c.is_ascii_digit() || "+-.eE".contains(c));
    if numeric && word.parse::<f64>().is_err() {
        return Err(format!("line {line}: garbled number '{word}'"));
    }
    Ok(())
}

fn tokenize(text: &str) -> Result<Vec<(Token, usize)>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut i = 0;
    while let Some(&c) = chars.get(i) {
        match c {
            '\n' => {
                line += 1;
                i += 1;
            }
            _ if c.is_whitespace() => i += 1,
            '\\' => i = continuation(&chars, i).ok_or_else(|| format!("line {line}: stray backslash"))?,
            '/' if chars.get(i + 1) == Some(&'*') => {
                let start = line;
                i += 2;
                loop {
                    match chars.get(i) {
                        None => return Err(format!("line {start}: comment is not closed")),
                        Some('*') if chars.get(i + 1) == Some(&'/') => break i += 2,
                        Some('\n') => line += 1,
                        _ => {}
                    }
                    i += 1;
                }
            }
            '"' => {
                let start = line;
                let mut text = String::new();
                i += 1;
                loop {
                    match chars.get(i) {
                        None => return Err(format!("line {start}: string is not closed")),
                        Some('"') => break i += 1,
                        Some('\\') if continuation(&chars, i).is_some() => {
                            i = continuation(&chars, i).unwrap();
                            line += usize::from(chars.get(i) == Some(&'\n'));
                        }
                        Some(&c) => {
                            line += usize::from(c == '\n');
                            text.push(c);
                        }
                    }
                    i += 1;
                }
                tokens.push((Token::Text(text), start));
            }
            '(' | ')' | '{' | '}' | ':' | ';' | ',' => {
                tokens.push((Token::Mark(c), line));
                i += 1;
            }
            _ => {
                let start = i;
                while let Some(&c) = chars.get(i) {
                    if c.is_whitespace() || "(){}:;,\"\\".contains(c) || (c == '/' && chars.get(i + 1) == Some(&'*')) {
                        break;
                    }
                    i += 1;
                }
                let word: String = chars[start..i].iter().collect();
                check_number(&word, line)?;
                tokens.push((Token::Word(word), line));
            }
        }
    }
    Ok(tokens)
}

/// Reads a comma-separated list of numbers, as found in index_N and values strings.
pub fn numbers(text: &str) -> Result<Vec<f64>, String> {
    text.split(',')
        .map(|item| {
            let item = item.trim();
            item.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| format!("garbled number '{item}'"))
        })
        .collect()
}

struct Parser {
    tokens: std::vec::IntoIter<(Token, usize)>,
    end_line: usize,
}

impl Parser {
    fn unexpected(&self, token: Option<(Token, usize)>, wanted: &str) -> String {
        let line = token.as_ref().map_or(self.end_line, |(_, line)| *line);
        format!("line {line}: expected {wanted}, found {}", describe(&token))
    }

    fn items(&mut self, opened: Option<(&str, usize)>) -> Result<Vec<Item>, String> {
        let mut items = Vec::new();
        loop {
            let name = match self.tokens.next() {
                None => match opened {
                    Some((title, line)) => return Err(format!("line {line}: group {title} is not closed")),
                    None => return Ok(items),
                },
                Some((Token::Mark('}'), _)) if opened.is_some() => return Ok(items),
                Some((Token::Word(name), line)) => (name, line),
                other => return Err(self.unexpected(other, "an attribute or group name")),
            };
            items.push(self.statement(name)?);
        }
    }

    fn statement(&mut self, (name, line): (String, usize)) -> Result<Item, String> {
        match self.tokens.next() {
            Some((Token::Mark(':'), _)) => {
                let mut words = Vec::new();
                loop {
                    match self.tokens.next() {
                        Some((Token::Word(word) | Token::Text(word), _)) => words.push(word),
                        Some((Token::Mark(';'), _)) if !words.is_empty() => {
                            return Ok(Item::Simple { name, value: words.join(" "), line });
                        }
                        other => return Err(self.unexpected(other, &format!("a value and ';' for {name}"))),
                    }
                }
            }
            Some((Token::Mark('('), _)) => {
                let args = self.args(&name)?;
                match self.tokens.next() {
                    Some((Token::Mark(';'), _)) => Ok(Item::Complex { name, args, line }),
                    Some((Token::Mark('{'), _)) => {
                        let title = format!("{name} ({})", args.join(", "));
                        let items = self.items(Some((&title, line)))?;
                        Ok(Item::Group(Group { kind: name, args, line, items }))
                    }
                    other => Err(self.unexpected(other, &format!("'{{' or ';' after {name} (...)"))),
                }
            }
            other => Err(self.unexpected(other, &format!("':' or '(' after {name}"))),
        }
    }

    fn args(&mut self, name: &str) -> Result<Vec<String>, String> {
        // Table attributes hold numbers only, so we check them while we still know the line.
        let numeric = name == "values" || name.strip_prefix("index_").is_some_and(|n| n.parse::<u32>().is_ok());
        let mut args = Vec::new();
        loop {
            match self.tokens.next() {
                Some((Token::Mark(')'), _)) if args.is_empty() => return Ok(args),
                Some((Token::Word(arg) | Token::Text(arg), line)) => {
                    if numeric {
                        numbers(&arg).map_err(|e| format!("line {line}: {e} in {name}"))?;
                    }
                    args.push(arg);
                }
                other => return Err(self.unexpected(other, &format!("an argument of {name}"))),
            }
            match self.tokens.next() {
                Some((Token::Mark(','), _)) => {}
                Some((Token::Mark(')'), _)) => return Ok(args),
                other => return Err(self.unexpected(other, &format!("',' or ')' in {name} (...)"))),
            }
        }
    }
}

/// Parses Liberty text that holds a single top-level group.
pub fn parse(text: &str) -> Result<Group, String> {
    let mut parser = Parser { tokens: tokenize(text)?.into_iter(), end_line: text.lines().count().max(1) };
    let mut items = parser.items(None)?;
    match (items.pop(), items.is_empty()) {
        (Some(Item::Group(group)), true) => Ok(group),
        (None, _) => Err("the file holds no group".into()),
        _ => Err("the file must hold exactly one top-level group".into()),
    }
}

pub fn read_liberty(path: &Path) -> Result<Group, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&text).map_err(|e| format!("{}: {e}", path.display()))
}

// Tables

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

fn segment(index: &[f64], x: f64) -> Option<(usize, f64)> {
    if index.len() == 1 {
        return (index[0] == x).then_some((0, 0.0));
    }
    let i = index.windows(2).position(|w| w[0] <= x && x <= w[1])?;
    Some((i, (x - index[i]) / (index[i + 1] - index[i])))
}

impl Table {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table, String> {
        for (name, index) in [("index_1", &index_1), ("index_2", &index_2)] {
            if index.is_empty() || index.windows(2).any(|w| w[0] >= w[1]) {
                return Err(format!("{name} is empty or not increasing"));
            }
        }
        if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
            return Err(format!("values do not form a {}x{} table", index_1.len(), index_2.len()));
        }
        Ok(Table { index_1, index_2, values })
    }

    /// Bilinear interpolation; a point outside either index is an error, never clamped.
    pub fn at(&self, x: f64, y: f64) -> Result<f64, String> {
        let outside = |name: &str, index: &[f64], v: f64| {
            format!("{v} lies outside {name} ({} to {})", index[0], index[index.len() - 1])
        };
        let (i, u) = segment(&self.index_1, x).ok_or_else(|| outside("index_1", &self.index_1, x))?;
        let (j, v) = segment(&self.index_2, y).ok_or_else(|| outside("index_2", &self.index_2, y))?;
        let i1 = (i + 1).min(self.index_1.len() - 1);
        let j1 = (j + 1).min(self.index_2.len() - 1);
        let z = &self.values;
        Ok((1.0 - u) * ((1.0 - v) * z[i][j] + v * z[i][j1]) + u * ((1.0 - v) * z[i1][j] + v * z[i1][j1]))
    }
}

fn joined_numbers(args: &[String]) -> Result<Vec<f64>, String> {
    Ok(args.iter().map(|arg| numbers(arg)).collect::<Result<Vec<_>, _>>()?.concat())
}

/// The pin's own capacitance for the output edge of `kind`, which STA adds to LOAD on the net: the edge's
/// capacitance, else the pin's, else none.
fn own_capacitance(pin: &Group, kind: &str) -> Result<f64, String> {
    let edge = if kind == "cell_rise" { "rise_capacitance" } else { "fall_capacitance" };
    let Some(text) = pin.simple(edge).or(pin.simple("capacitance")) else { return Ok(0.0) };
    text.parse().ok().filter(|c: &f64| c.is_finite()).ok_or(format!("line {}: capacitance '{text}' is not a number", pin.line))
}

/// The delay of one cell_rise or cell_fall table at SLEW and an external LOAD.
fn delay(library: &Group, pin: &Group, timing: &Group, kind: &str) -> Result<f64, String> {
    let load = LOAD + own_capacitance(pin, kind)?;
    let table =
        timing.groups(kind).next().ok_or_else(|| format!("line {}: timing has no {kind} table", timing.line))?;
    let context = |e: String| format!("line {}: {kind}: {e}", table.line);
    let name = table.args.first().map(String::as_str).unwrap_or("");
    let template = library
        .group("lu_table_template", name)
        .ok_or_else(|| context(format!("no lu_table_template named '{name}'")))?;
    let index = |n: &str| {
        let args = table.complex(n).or(template.complex(n)).ok_or_else(|| context(format!("no {n}")))?;
        joined_numbers(args).map_err(context)
    };
    let values = table.complex("values").ok_or_else(|| context("no values".into()))?;
    let values = values.iter().map(|row| numbers(row)).collect::<Result<Vec<_>, _>>().map_err(context)?;
    let table_values = Table::new(index("index_1")?, index("index_2")?, values).map_err(context)?;
    let point = match (template.simple("variable_1"), template.simple("variable_2")) {
        (Some("input_net_transition"), Some("total_output_net_capacitance")) => table_values.at(SLEW, load),
        (Some("total_output_net_capacitance"), Some("input_net_transition")) => table_values.at(load, SLEW),
        _ => Err(format!(
            "template '{name}' must have the variables input_net_transition and total_output_net_capacitance"
        )),
    };
    point.map_err(context)
}

// Liberty expressions

const ATOM: u8 = 4;

fn join(left: (String, u8), op: char, right: (String, u8)) -> (String, u8) {
    let level = match op {
        '&' => 2,
        '^' => 3,
        _ => 1,
    };
    let wrap = |(text, l): (String, u8)| if l == ATOM || l == level { text } else { format!("({text})") };
    (format!("{} {op} {}", wrap(left), wrap(right)), level)
}

fn not((text, level): (String, u8)) -> (String, u8) {
    if level == ATOM {
        (format!("~{text}"), ATOM)
    } else {
        (format!("~({text})"), ATOM)
    }
}

fn translate(e: &Expr) -> (String, u8) {
    match e {
        Expr::Const(b) => ((if *b { "1'b1" } else { "1'b0" }).to_string(), ATOM),
        Expr::Pin(p) => (p.clone(), ATOM),
        Expr::Not(a) => not(translate(a)),
        Expr::And(a, b) => join(translate(a), '&', translate(b)),
        Expr::Or(a, b) => join(translate(a), '|', translate(b)),
        Expr::Xor(a, b) => join(translate(a), '^', translate(b)),
    }
}

/// Translates a Liberty boolean expression to Verilog, naming only the given inputs.
pub fn expression(text: &str, inputs: &[&str]) -> Result<String, String> {
    let parsed = Expr::parse(text)?;
    let mut pins = Vec::new();
    parsed.pins(&mut pins);
    if let Some(pin) = pins.iter().find(|p| !inputs.contains(&p.as_str())) {
        return Err(format!("{pin} is not an input pin in \"{text}\""));
    }
    Ok(translate(&parsed).0)
}

// Verilog writer

#[derive(Debug, Clone, Copy, PartialEq)]
enum Direction {
    Input,
    Output,
    Inout,
}

struct Pin<'a> {
    name: String,
    direction: Direction,
    group: Option<&'a Group>,
}

fn pins(cell: &Group) -> Result<Vec<Pin<'_>>, String> {
    let mut pins: Vec<Pin> = Vec::new();
    for item in &cell.items {
        let Item::Group(group) = item else { continue };
        let direction = match group.kind.as_str() {
            "pg_pin" => Direction::Inout,
            "pin" => match group.simple("direction") {
                Some("input") => Direction::Input,
                Some("output") => Direction::Output,
                Some("inout") => Direction::Inout,
                other => {
                    return Err(format!("line {}: pin direction {}", group.line, other.unwrap_or("is missing")));
                }
            },
            "bus" | "bundle" => return Err(format!("line {}: {} groups are not supported", group.line, group.kind)),
            _ => continue,
        };
        for name in &group.args {
            if pins.iter().any(|pin| pin.name == *name) {
                return Err(format!("line {}: pin {name} is declared twice", group.line));
            }
            let group = (group.kind == "pin").then_some(group);
            pins.push(Pin { name: name.clone(), direction, group });
        }
    }
    Ok(pins)
}

#[derive(Default)]
struct Arcs {
    combinational: Option<(f64, f64)>,
    enable: Option<(f64, f64)>,
    disable: Option<(f64, f64)>,
}

fn paths(
    library: &Group,
    pin: &Group,
    output: &str,
    inputs: &[&str],
    three_state: bool,
) -> Result<Vec<String>, String> {
    let mut arcs: Vec<(&str, Arcs)> = Vec::new();
    for timing in pin.groups("timing") {
        let line = timing.line;
        let related = timing.simple("related_pin").ok_or_else(|| format!("line {line}: timing has no related_pin"))?;
        let kind = timing.simple("timing_type").unwrap_or("combinational");
        if !matches!(kind, "combinational" | "three_state_enable" | "three_state_disable") {
            return Err(format!("line {line}: timing_type {kind} is not supported"));
        }
        if let Some(input) = related.split_whitespace().find(|name| !inputs.contains(name)) {
            return Err(format!("line {line}: related_pin {input} of pin {output} is not an input"));
        }
        let delays = (delay(library, pin, timing, "cell_rise")?, delay(library, pin, timing, "cell_fall")?);
        for input in related.split_whitespace() {
            let k = match arcs.iter().position(|(name, _)| *name == input) {
                Some(k) => k,
                None => {
                    arcs.push((input, Arcs::default()));
                    arcs.len() - 1
                }
            };
            let slot = match kind {
                "combinational" => &mut arcs[k].1.combinational,
                "three_state_enable" => &mut arcs[k].1.enable,
                _ => &mut arcs[k].1.disable,
            };
            if slot.replace(delays).is_some() {
                return Err(format!("line {line}: a second {kind} arc from {input} to {output}"));
            }
        }
    }

    let mut lines = Vec::new();
    for (input, arcs) in arcs {
        let path = format!("({input} => {output})");
        match arcs {
            Arcs { combinational: Some((rise, fall)), enable: None, disable: None } => {
                lines.push(format!("{path} = ({rise:.4}, {fall:.4});"));
            }
            Arcs { combinational: None, enable: Some(enable), disable } => {
                if !three_state {
                    return Err(format!("pin {output} has three-state arcs but no three_state attribute"));
                }
                let disable = disable.unwrap_or_else(|| {
                    lines.push(format!(
                        "// {input} has no three_state_disable arc, so 0z and 1z reuse the enable delays"
                    ));
                    enable
                });
                lines.push(format!(
                    "{path} = ({:.4}, {:.4}, {:.4}, {:.4}, {:.4}, {:.4});",
                    enable.0, enable.1, disable.0, enable.0, disable.1, enable.1
                ));
            }
            Arcs { combinational: None, enable: None, .. } => {
                return Err(format!("{input} to {output} has a three_state_disable arc but no three_state_enable arc"));
            }
            _ => return Err(format!("{input} to {output} mixes combinational and three-state arcs")),
        }
    }
    Ok(lines)
}

fn check_units(library: &Group) -> Result<(), String> {
    if library.kind != "library" {
        return Err(format!("the top-level group is {}, not library", library.kind));
    }
    match library.simple("time_unit") {
        Some("1ns") => {}
        other => return Err(format!("time_unit is {}, and views reads only 1ns", other.unwrap_or("missing"))),
    }
    match library.complex("capacitive_load_unit") {
        Some([scale, unit]) if scale.parse::<f64>() == Ok(1.0) && unit.eq_ignore_ascii_case("pf") => Ok(()),
        _ => Err("capacitive_load_unit must be (1, pf), the unit of the load point".into()),
    }
}

/// Writes the Verilog model of one cell, with its ports in the schematic order.
pub fn verilog(library: &Group, source: &str, cell: &str, ports: &[String]) -> Result<String, String> {
    check_units(library)?;
    let group = library.group("cell", cell).ok_or_else(|| format!("cell {cell} is not in the Liberty file"))?;
    model(library, group, cell, source, ports).map_err(|e| format!("cell {cell}: {e}"))
}

fn model(library: &Group, cell: &Group, name: &str, source: &str, ports: &[String]) -> Result<String, String> {
    let pins = pins(cell)?;
    if let Some(port) = ports.iter().find(|port| !pins.iter().any(|pin| pin.name == **port)) {
        return Err(format!("schematic port {port} is not a pin in the Liberty file"));
    }
    if let Some(pin) = pins.iter().find(|pin| !ports.contains(&pin.name)) {
        return Err(format!("pin {} is not a port of the schematic", pin.name));
    }
    let inputs: Vec<&str> =
        pins.iter().filter(|pin| pin.direction == Direction::Input).map(|pin| pin.name.as_str()).collect();

    let mut assigns = Vec::new();
    let mut specify = Vec::new();
    for port in ports {
        let pin = pins.iter().find(|pin| pin.name == *port).unwrap();
        let Some(group) = pin.group else { continue };
        let context = |e: String| format!("line {}: pin {port}: {e}", group.line);
        let three_state = group.simple("three_state");
        match (group.simple("function"), three_state) {
            (Some(function), None) => {
                assigns.push(format!("assign {port} = {};", expression(function, &inputs).map_err(context)?));
            }
            (Some(function), Some(disabled)) => {
                let function = expression(function, &inputs).map_err(context)?;
                let disabled = expression(disabled, &inputs).map_err(context)?;
                assigns.push(format!("assign {port} = ({disabled}) ? 1'bz : ({function});"));
            }
            (None, Some(_)) => return Err(context("three_state without a function".into())),
            (None, None) => {}
        }
        if pin.direction == Direction::Input && group.groups("timing").next().is_some() {
            return Err(context("timing arcs on an input are not supported".into()));
        }
        specify.extend(paths(library, group, port, &inputs, three_state.is_some())?);
    }

    let mut lines = vec![
        format!("// Generated by views from {source}; do not edit."),
        format!("// Path delays in ns are the cell_rise and cell_fall tables at input slew {SLEW} ns and an external load of {LOAD} pF,"),
        "// read at that load plus the pin's own capacitance of each edge.".to_string(),
        "`timescale 1ns/1ps".to_string(),
        String::new(),
        "`celldefine".to_string(),
        format!("module {name} ({});", ports.join(", ")),
    ];
    for port in ports {
        let direction = match pins.iter().find(|pin| pin.name == *port).unwrap().direction {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Inout => "inout",
        };
        lines.push(format!("  {direction} {port};"));
    }
    if !assigns.is_empty() {
        lines.push(String::new());
        lines.extend(assigns.iter().map(|line| format!("  {line}")));
    }
    if !specify.is_empty() {
        lines.push(String::new());
        lines.push("  specify".to_string());
        lines.extend(specify.iter().map(|line| format!("    {line}")));
        lines.push("  endspecify".to_string());
    }
    lines.push("endmodule".to_string());
    lines.push("`endcelldefine".to_string());
    Ok(lines.join("\n") + "\n")
}

pub use charz::cell::subckt_ports;
