use std::collections::HashMap;
use std::path::{Path, PathBuf};

use charz::cell::Cell;
use charz::collect::static_results;
use charz::deck::{static_deck, Corner};
use charz::liberty::Results;
use charz::run::{run_one, Job};
use serde::Deserialize;

const CELL: &str = "ipso_ebufn_fs_4";
const PIN: &str = "Z";
const LIBERTY: &str = "lib/ipso_rail_tt_1p20V_25C.lib";
const CORNER: &str = "mos_tt";
const SWING: f64 = 1.2;

const EPS0: f64 = 8.8541878176e-12;
const EPSR_SI: f64 = 11.8;
const Q_E: f64 = 1.6021918e-19;

/// Net voltages with the driver off, and the extraction whose Z devices and wiring they bias.
#[derive(Deserialize)]
struct Node {
    cell: String,
    pin: String,
    netlist: String,
    volts: HashMap<String, f64>,
}

struct Device {
    instance: String,
    kind: Kind,
    w: f64,
    l: f64,
    ng: u32,
    ad: f64,
    pd: f64,
    pre_layout: u32,
    gate: String,
    gate_volts: f64,
    bulk: String,
    bulk_volts: f64,
}

#[derive(Clone, Copy, PartialEq)]
enum Kind {
    Nmos,
    Pmos,
}

impl Kind {
    // sg13_lv_nmos/pmos with rfmode = 0 use these; each is one card scaled over W
    // and L, with no bins.
    fn card(self) -> &'static str {
        match self {
            Kind::Nmos => "sg13g2_lv_nmos_psp",
            Kind::Pmos => "sg13g2_lv_pmos_psp",
        }
    }
}

struct Wire {
    name: String,
    net: String,
    c: f64,
}

fn repo() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn models() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"))
        .join("ihp-sg13g2/libs.tech/ngspice/models")
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
}

// expressions in the kit's model cards

enum Token {
    Number(f64),
    Name(String),
    Symbol(char),
}

fn tokens(text: &str) -> Result<Vec<Token>, String> {
    let bytes = text.as_bytes();
    let mut out = Vec::new();
    let mut i = 0;
    while i < bytes.len() {
        let c = bytes[i];
        let start = i;
        if c.is_ascii_whitespace() {
            i += 1;
        } else if c.is_ascii_digit() || c == b'.' {
            while i < bytes.len() && (bytes[i].is_ascii_digit() || bytes[i] == b'.') {
                i += 1;
            }
            if i < bytes.len() && (bytes[i] == b'e' || bytes[i] == b'E') {
                i += 1;
                if i < bytes.len() && (bytes[i] == b'+' || bytes[i] == b'-') {
                    i += 1;
                }
                while i < bytes.len() && bytes[i].is_ascii_digit() {
                    i += 1;
                }
            }
            let number = text[start..i]
                .parse()
                .map_err(|_| format!("bad number '{}' in '{text}'", &text[start..i]))?;
            out.push(Token::Number(number));
        } else if c.is_ascii_alphabetic() || c == b'_' {
            while i < bytes.len() && (bytes[i].is_ascii_alphanumeric() || bytes[i] == b'_') {
                i += 1;
            }
            out.push(Token::Name(text[start..i].to_ascii_lowercase()));
        } else if b"+-*/()".contains(&c) {
            out.push(Token::Symbol(c as char));
            i += 1;
        } else {
            return Err(format!("unexpected '{}' in '{text}'", c as char));
        }
    }
    Ok(out)
}

struct Parser<'a> {
    tokens: Vec<Token>,
    at: usize,
    scope: &'a HashMap<String, f64>,
}

impl Parser<'_> {
    fn symbol(&mut self, wanted: char) -> bool {
        if matches!(self.tokens.get(self.at), Some(Token::Symbol(c)) if *c == wanted) {
            self.at += 1;
            true
        } else {
            false
        }
    }

    fn sum(&mut self) -> Result<f64, String> {
        let mut value = self.product()?;
        loop {
            if self.symbol('+') {
                value += self.product()?;
            } else if self.symbol('-') {
                value -= self.product()?;
            } else {
                return Ok(value);
            }
        }
    }

    fn product(&mut self) -> Result<f64, String> {
        let mut value = self.unary()?;
        loop {
            if self.symbol('*') {
                value *= self.unary()?;
            } else if self.symbol('/') {
                value /= self.unary()?;
            } else {
                return Ok(value);
            }
        }
    }

    fn unary(&mut self) -> Result<f64, String> {
        if self.symbol('-') {
            return Ok(-self.unary()?);
        }
        if self.symbol('+') {
            return self.unary();
        }
        if self.symbol('(') {
            let value = self.sum()?;
            return if self.symbol(')') {
                Ok(value)
            } else {
                Err("missing ')'".into())
            };
        }
        let token = self.tokens.get(self.at).ok_or("expression ends early")?;
        self.at += 1;
        match token {
            Token::Number(n) => Ok(*n),
            Token::Name(name) => self
                .scope
                .get(name)
                .copied()
                .ok_or_else(|| format!("unknown name {name}")),
            Token::Symbol(c) => Err(format!("unexpected '{c}'")),
        }
    }
}

fn evaluate(text: &str, scope: &HashMap<String, f64>) -> Result<f64, String> {
    let mut parser = Parser {
        tokens: tokens(text)?,
        at: 0,
        scope,
    };
    let value = parser.sum().map_err(|e| format!("'{text}': {e}"))?;
    if parser.at != parser.tokens.len() {
        return Err(format!("'{text}': trailing text"));
    }
    Ok(value)
}

// kit files

fn corner_params(text: &str, section: &str) -> HashMap<String, f64> {
    let mut params = HashMap::new();
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [keyword, name, ..] if keyword.eq_ignore_ascii_case(".lib") && *name == section => {
                inside = true
            }
            [keyword, name, ..] if keyword.eq_ignore_ascii_case(".endl") && *name == section => {
                break
            }
            [keyword, ..] if inside && keyword.eq_ignore_ascii_case(".param") => {
                let (name, value) = line.trim()[keyword.len()..]
                    .split_once('=')
                    .unwrap_or_else(|| panic!("corner {section}: no '=' in '{line}'"));
                let value = evaluate(value, &HashMap::new())
                    .unwrap_or_else(|e| panic!("corner {section}: {e}"));
                params.insert(name.trim().to_ascii_lowercase(), value);
            }
            _ => {}
        }
    }
    assert!(!params.is_empty(), "no .param lines in section {section}");
    params
}

/// Parameter name to its raw value or quoted expression, for one .model card.
fn model_card(text: &str, name: &str) -> HashMap<String, String> {
    let mut lines = text.lines().skip_while(|line| {
        let mut words = line.split_whitespace();
        !(words
            .next()
            .is_some_and(|w| w.eq_ignore_ascii_case(".model"))
            && words.next() == Some(name))
    });
    let first = lines.next().unwrap_or_else(|| panic!("no .model {name}"));
    let mut body = first
        .split_whitespace()
        .skip(3)
        .collect::<Vec<_>>()
        .join(" ");
    for line in lines {
        let Some(rest) = line.trim_start().strip_prefix('+') else {
            break;
        };
        body.push(' ');
        body.push_str(rest);
    }

    let mut card = HashMap::new();
    let mut rest = body.trim_start();
    while !rest.is_empty() {
        let end = rest
            .find(|c: char| c.is_whitespace() || c == '=')
            .unwrap_or(rest.len());
        let key = rest[..end].to_ascii_lowercase();
        rest = rest[end..].trim_start();
        rest = rest
            .strip_prefix('=')
            .unwrap_or_else(|| panic!("{name}: no '=' after {key}"))
            .trim_start();
        let (value, tail) = match rest.strip_prefix('\'') {
            Some(quoted) => {
                let end = quoted
                    .find('\'')
                    .unwrap_or_else(|| panic!("{name}: unclosed quote after {key}"));
                (&quoted[..end], &quoted[end + 1..])
            }
            None => {
                let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
                (&rest[..end], &rest[end..])
            }
        };
        card.insert(key, value.trim().to_string());
        rest = tail.trim_start();
    }
    card
}

struct Card {
    cjorbot: f64,
    cjorsti: f64,
    cjorgat: f64,
    vbirbot: f64,
    vbirsti: f64,
    vbirgat: f64,
    pbot: f64,
    psti: f64,
    pgat: f64,
    wot: f64,
    dwq: f64,
    lov: f64,
    toxovo: f64,
    epsroxo: f64,
    novo: f64,
    cfrw: f64,
}

fn card_for(raw: &HashMap<String, String>, corner: &HashMap<String, f64>, device: &Device) -> Card {
    let name = device.kind.card();
    let mut scope = corner.clone();
    scope.insert("ng".into(), device.ng as f64);
    // Extracted devices carry pre_layout = 0, which trims LOV by about 9 nm; the
    // schematic default of 1 would give half as much overlap again.
    scope.insert("pre_layout".into(), device.pre_layout as f64);
    scope.insert("w".into(), device.w);
    scope.insert("l".into(), device.l);
    let get = |key: &str| {
        let text = raw
            .get(key)
            .unwrap_or_else(|| panic!("{name} has no {key}"));
        evaluate(text, &scope).unwrap_or_else(|e| panic!("{name} {key}: {e}"))
    };

    // The sums below follow PSP's global geometry scaling, the full JUNCAP2 split
    // with the gate edge taken out of the perimeter, symmetric junctions and no
    // drawn-width offset; stop if the kit ever changes any of these.
    for (key, wanted) in [
        ("swgeo", 1.0),
        ("swjuncap", 3.0),
        ("swjunasym", 0.0),
        ("wvaro", 0.0),
    ] {
        assert_eq!(get(key), wanted, "{name}: {key} is no longer {wanted}");
    }

    Card {
        cjorbot: get("cjorbot"),
        cjorsti: get("cjorsti"),
        cjorgat: get("cjorgat"),
        vbirbot: get("vbirbot"),
        vbirsti: get("vbirsti"),
        vbirgat: get("vbirgat"),
        pbot: get("pbot"),
        psti: get("psti"),
        pgat: get("pgat"),
        wot: get("wot"),
        dwq: get("dwq"),
        lov: get("lov"),
        toxovo: get("toxovo"),
        epsroxo: get("epsroxo"),
        novo: get("novo"),
        cfrw: get("cfrw"),
    }
}

// extracted netlist

/// A SPICE value such as 0.272p, 95.5f or 1.02023e-15.
fn spice_value(text: &str) -> Result<f64, String> {
    let (digits, scale) = match text.char_indices().last() {
        Some((k, 'f')) => (&text[..k], 1e-15),
        Some((k, 'p')) => (&text[..k], 1e-12),
        Some((k, 'n')) => (&text[..k], 1e-9),
        Some((k, 'u')) => (&text[..k], 1e-6),
        Some((k, 'm')) => (&text[..k], 1e-3),
        _ => (text, 1.0),
    };
    digits.parse::<f64>().map(|v| v * scale).map_err(|_| format!("'{text}' is not a SPICE value"))
}

/// The devices with a source or drain on `pin` and the wiring capacitors to it, from the
/// flat netlist that `signoff extract` writes.
fn z_node(text: &str, node: &Node) -> Result<(Vec<Device>, Vec<Wire>), String> {
    let volts = |net: &str| node.volts.get(net).copied().ok_or_else(|| format!("no voltage for net {net}"));
    let (mut devices, mut wires) = (Vec::new(), Vec::new());
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [".subckt", name, ..] => inside = *name == node.cell,
            _ if !inside => {}
            [] => {}
            [first, ..] if first.starts_with('*') => {}
            [".ends", ..] => return Ok((devices, wires)),
            [instance, d, g, s, b, model, params @ ..] if instance.starts_with('X') => {
                if *d != node.pin && *s != node.pin {
                    continue;
                }
                let kind = match *model {
                    "sg13_lv_nmos" => Kind::Nmos,
                    "sg13_lv_pmos" => Kind::Pmos,
                    other => return Err(format!("{instance}: no hand figure for model {other}")),
                };
                let mut values = HashMap::new();
                for param in params {
                    let (key, value) = param.split_once('=').ok_or_else(|| format!("{instance}: bad parameter {param}"))?;
                    values.insert(key, spice_value(value).map_err(|e| format!("{instance}: {e}"))?);
                }
                let get = |key: &str| values.get(key).copied().ok_or_else(|| format!("{instance}: no {key}"));
                // Magic may put the pin on either terminal
                let (area, perimeter) = if *d == node.pin { ("ad", "pd") } else { ("as", "ps") };
                devices.push(Device {
                    instance: instance.to_string(),
                    kind,
                    w: get("w")?,
                    l: get("l")?,
                    ng: 1,
                    ad: get(area)?,
                    pd: get(perimeter)?,
                    pre_layout: get("pre_layout")? as u32,
                    gate: g.to_string(),
                    gate_volts: volts(g)?,
                    bulk: b.to_string(),
                    bulk_volts: volts(b)?,
                });
            }
            [name, a, b, value] if name.starts_with('C') => {
                let net = if *a == node.pin {
                    b
                } else if *b == node.pin {
                    a
                } else {
                    continue;
                };
                wires.push(Wire { name: name.to_string(), net: net.to_string(), c: spice_value(value)? });
            }
            [name, a, b, _] if name.starts_with('R') => {
                if *a == node.pin || *b == node.pin {
                    return Err(format!("{name}: no hand figure for a resistor on {}", node.pin));
                }
            }
            _ => return Err(format!("unread line '{line}'")),
        }
    }
    Err(format!("no complete .subckt {}", node.cell))
}

// hand calculation

/// Depletion charge of a junction at reverse bias `reverse`, from zero bias.
fn depletion_charge(cj0: f64, vbi: f64, grading: f64, reverse: f64) -> f64 {
    cj0 * vbi / (1.0 - grading) * ((1.0 + reverse / vbi).powf(1.0 - grading) - 1.0)
}

/// Gate overlap charge over CGOV at a gate-to-diffusion bias `depleting` (positive depletes the overlap).
fn overlap_volts(depleting: f64, gamma: f64) -> f64 {
    if depleting <= 0.0 {
        return depleting;
    }
    let root = (depleting + gamma * gamma / 4.0).sqrt() - gamma / 2.0;
    depleting - root * root
}

struct Share {
    junction: f64,
    overlap: f64,
    fringe: f64,
}

fn device_charge(device: &Device, card: &Card) -> Share {
    let fingers = device.ng as f64;
    let width = device.w / fingers;
    let effective = width - 2.0 * card.wot;

    // Junction, bottom plus STI wall plus gate edge. We take the values at the cards'
    // TRJ of 21 C and skip the scaling to 25 C, which moves the charge by about 0.2%.
    let reverse = |z: f64| match device.kind {
        Kind::Nmos => z - device.bulk_volts,
        Kind::Pmos => device.bulk_volts - z,
    };
    let (low, high) = (reverse(0.0), reverse(SWING));
    assert!(
        low.min(high) >= 0.0,
        "{}: the Z junction is forward biased over the swing",
        device.instance
    );
    let perimeter = device.pd / fingers - effective;
    let parts = [
        (card.cjorbot * device.ad / fingers, card.vbirbot, card.pbot),
        (card.cjorsti * perimeter, card.vbirsti, card.psti),
        (card.cjorgat * effective, card.vbirgat, card.pgat),
    ];
    let junction: f64 = parts
        .iter()
        .map(|&(cj0, vbi, grading)| {
            (depletion_charge(cj0, vbi, grading, high) - depletion_charge(cj0, vbi, grading, low))
                .abs()
        })
        .sum();

    // With the driver off, each gate on Z sits where the swing depletes its overlap,
    // and even this heavily doped overlap loses about a fifth of CGOV over 1.2 V. We
    // solve the depletion with NOVO as PSP does; a flat CGOV puts the sum 5% high.
    let cox = EPS0 * card.epsroxo / card.toxovo;
    let gamma = (2.0 * Q_E * EPSR_SI * EPS0 * card.novo).sqrt() / cox;
    let cgov = cox * (effective + card.dwq) * card.lov;
    let depleting = |z: f64| match device.kind {
        Kind::Nmos => z - device.gate_volts,
        Kind::Pmos => device.gate_volts - z,
    };
    let overlap = cgov
        * (overlap_volts(depleting(SWING), gamma) - overlap_volts(depleting(0.0), gamma)).abs();

    // cfrw is the fringe for a 1 um wide finger
    let fringe = card.cfrw * (width + card.dwq) / 1e-6 * SWING;

    Share {
        junction: junction * fingers,
        overlap: overlap * fingers,
        fringe: fringe * fingers,
    }
}

/// Z capacitance in farads from the extracted geometry and the tt cards, with the breakdown printed.
fn hand_figure() -> f64 {
    let node: Node = toml::from_str(&read(&repo().join("tests/cases/charz/z_node.toml")))
        .unwrap_or_else(|e| panic!("z_node.toml: {e}"));
    assert_eq!((node.cell.as_str(), node.pin.as_str()), (CELL, PIN));
    let netlist = repo().join(&node.netlist);
    let (devices, wires) = z_node(&read(&netlist), &node).unwrap_or_else(|e| panic!("{}: {e}", netlist.display()));
    assert!(!devices.is_empty(), "{}: no device on {PIN}", netlist.display());

    let corner = corner_params(&read(&models().join("cornerMOSlv.lib")), CORNER);
    let parm = read(&models().join("sg13g2_moslv_parm.lib"));
    let nmos = model_card(&parm, Kind::Nmos.card());
    let pmos = model_card(&parm, Kind::Pmos.card());

    let fmt = |charge: f64| format!("{:.3}", charge / SWING * 1e15);
    println!("{CELL} pin {PIN}, hand figure over 0 to {SWING} V, fF ({CORNER})");
    println!(
        "  {:<11}  {:<5} {:<5} {:>8} {:>8} {:>8} {:>8}",
        "device", "gate", "bulk", "junction", "overlap", "fringe", "total"
    );
    let mut total = 0.0;
    for device in &devices {
        let raw = if device.kind == Kind::Nmos {
            &nmos
        } else {
            &pmos
        };
        let share = device_charge(device, &card_for(raw, &corner, device));
        let sum = share.junction + share.overlap + share.fringe;
        total += sum;
        let kind = if device.kind == Kind::Nmos { "n" } else { "p" };
        println!(
            "  {:<11}  {:<5} {:<5} {:>8} {:>8} {:>8} {:>8}",
            format!("{:<9} {kind}", device.instance),
            device.gate,
            device.bulk,
            fmt(share.junction),
            fmt(share.overlap),
            fmt(share.fringe),
            fmt(sum),
        );
    }
    for wire in &wires {
        total += wire.c * SWING;
        println!(
            "  {:<5} to {:<42} {:>8}",
            wire.name,
            wire.net,
            fmt(wire.c * SWING)
        );
    }
    println!("  {:<51} {:>8}", "total", fmt(total));
    total / SWING
}

fn pin_of<'a>(library: &'a views::Group, cell: &str, pin: &str) -> Result<&'a views::Group, String> {
    library
        .group("cell", cell)
        .ok_or_else(|| format!("no cell ({cell})"))?
        .group("pin", pin)
        .ok_or_else(|| format!("cell {cell} has no pin ({pin})"))
}

/// One capacitance attribute of one pin of one cell, in pF.
fn capacitance(path: &Path, cell: &str, pin: &str, name: &str) -> Result<f64, String> {
    let library = views::read_liberty(path)?;
    let value = pin_of(&library, cell, pin)?.simple(name).ok_or_else(|| format!("pin {pin} of {cell} has no {name}"))?;
    value.parse().map_err(|_| format!("pin {pin} of {cell}: {name} '{value}' is not a number"))
}

/// Z's capacitance in every state of the other inputs with the driver off, rising and falling, in pF, from
/// charz's own run at tt on `netlist`.
fn charz_states(netlist: &Path, folder: &Path) -> Result<(Vec<f64>, Vec<f64>), String> {
    let cell = Cell::read(CELL, &repo().join("cells").join(CELL))?;
    let corner = Corner { name: "tt".into(), process: "tt".into(), vdd: SWING, temp: 25.0 };
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set")?).join("ihp-sg13g2");
    let deck = static_deck(&cell, netlist, &corner, &pdk)?;
    let log = run_one(&Job { folder: folder.to_path_buf(), deck }, &pdk)?;
    let mut results = Results::default();
    static_results(&cell, &corner, &log, &mut results)?;
    results.caps.remove(PIN).ok_or(format!("no capacitance of {PIN}"))
}

/// The least capacitance over the states and both edges. For the driver that is the state with A low, where
/// GP is at VDD and MP is off.
fn least(rising: &[f64], falling: &[f64]) -> Result<f64, String> {
    if rising.is_empty() || falling.is_empty() {
        return Err("a state list is empty".into());
    }
    Ok(rising.iter().chain(falling).copied().fold(f64::INFINITY, f64::min))
}

fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

fn scratch(tag: &str) -> PathBuf {
    std::env::temp_dir().join(format!("views_z_{tag}_{}", std::process::id()))
}

/// The hand figure against charz's least state, and the Liberty's rise and fall capacitance, which the load
/// index of Z holds, against the means of charz's states.
#[test]
fn hand_figure_agrees_with_charz() {
    let hand = hand_figure();
    let folder = scratch("states");
    let netlist = repo().join("build/extracted").join(format!("{CELL}.spice"));
    let (rising, falling) = charz_states(&netlist, &folder).unwrap_or_else(|e| panic!("{CELL}: {e}"));
    std::fs::remove_dir_all(&folder).ok();
    let least = least(&rising, &falling).unwrap() * 1e-12;
    let ratio = hand / least;
    println!("  charz, least over the states {:.3} fF, hand / charz {ratio:.3}", least * 1e15);
    assert!(
        (0.9..=1.1).contains(&ratio),
        "{CELL} pin {PIN}: hand {:.3} fF against charz {:.3} fF, ratio {ratio:.3}",
        hand * 1e15,
        least * 1e15
    );

    let path = repo().join(LIBERTY);
    for (name, states) in [("rise_capacitance", &rising), ("fall_capacitance", &falling)] {
        let liberty = capacitance(&path, CELL, PIN, name).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        println!("  liberty {name} {:.3} fF, charz mean {:.3} fF", liberty * 1e3, mean(states) * 1e3);
        assert!((liberty / mean(states) - 1.0).abs() < 0.01, "{name}: liberty {liberty} pF against charz {} pF", mean(states));
    }
}

/// With A high, MP is on and joins PS to Z, which the hand figure does not count, so the mean over the states lies
/// about 27 % above it.
#[test]
#[ignore = "listed miss: the state with A high has no hand figure, so the mean capacitance is not matched"]
fn hand_figure_agrees_with_the_mean_capacitance() {
    let path = repo().join(LIBERTY);
    let liberty = capacitance(&path, CELL, PIN, "capacitance").unwrap_or_else(|e| panic!("{}: {e}", path.display())) * 1e-12;
    let ratio = hand_figure() / liberty;
    assert!((0.9..=1.1).contains(&ratio), "{CELL} pin {PIN}: hand / mean liberty {ratio:.3}");
}

#[test]
fn missing_or_garbled_capacitance_fails() {
    let case = repo().join("tests/cases/views/case.lib");
    assert_eq!(capacitance(&case, "case_ebufn", "Z", "capacitance").unwrap(), 0.006);
    assert_eq!(capacitance(&case, "case_ebufn", "Z", "rise_capacitance").unwrap(), 0.005);
    assert_eq!(capacitance(&case, "case_ebufn", "Z", "fall_capacitance").unwrap(), 0.007);
    assert!(capacitance(&case, "case_none", "Z", "capacitance").is_err());
    assert!(capacitance(&case, "case_ebufn", "Y", "capacitance").is_err());
    assert!(capacitance(&case, "case_logic", "A", "capacitance").is_err());
    assert!(capacitance(&repo().join("tests/cases/views/absent.lib"), CELL, PIN, "capacitance").is_err());

    let folder = scratch("garbled");
    std::fs::create_dir_all(&folder).unwrap();
    let garbled = folder.join("case.lib");
    std::fs::write(&garbled, read(&case).replacen("rise_capacitance : 0.005;", "rise_capacitance : 0.0x05;", 1)).unwrap();
    let error = capacitance(&garbled, "case_ebufn", "Z", "rise_capacitance").unwrap_err();
    assert!(error.contains("is not a number"), "{error}");
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn least_state_on_either_edge_and_missing_states_fail() {
    assert_eq!(least(&[0.0062, 0.0109], &[0.0061, 0.0084]).unwrap(), 0.0061);
    assert_eq!(least(&[0.0058, 0.0109], &[0.0061, 0.0084]).unwrap(), 0.0058);
    assert!(least(&[], &[0.0061]).is_err());
    assert!(least(&[0.0061], &[]).is_err());
    let folder = scratch("absent");
    assert!(charz_states(&folder.join("absent.spice"), &folder).is_err());
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn z_node_reads_the_pin_side_of_each_device() {
    let node: Node = toml::from_str(&read(&repo().join("tests/cases/charz/z_node.toml"))).unwrap();
    let case = |name: &str| z_node(&read(&repo().join(format!("tests/cases/views/z_node/{name}.spice"))), &node);
    let (devices, wires) = case("good").unwrap();
    let names: Vec<&str> = devices.iter().map(|d| d.instance.as_str()).collect();
    assert_eq!(names, ["X0", "X1"]);
    // Z is X0's source and X1's drain
    assert!((devices[0].ad - 0.544e-12).abs() < 1e-18 && (devices[0].pd - 3.88e-6).abs() < 1e-12);
    assert!((devices[1].ad - 0.2145e-12).abs() < 1e-18 && (devices[1].pd - 1.61e-6).abs() < 1e-12);
    assert_eq!((devices[1].gate_volts, devices[1].bulk_volts, devices[1].kind == Kind::Pmos), (1.2, 1.2, true));
    assert_eq!(wires.len(), 1);
    assert_eq!((wires[0].net.as_str(), wires[0].c), ("VDD", 8.3423e-16));
}

#[test]
fn z_node_refuses_what_it_cannot_count() {
    let node: Node = toml::from_str(&read(&repo().join("tests/cases/charz/z_node.toml"))).unwrap();
    for (name, says) in [
        ("unknown_net", "no voltage for net q"),
        ("no_ends", "no complete .subckt"),
        ("continuation", "unread line"),
        ("resistor", "resistor on Z"),
        ("thick_oxide", "sg13_hv_pmos"),
        ("garbled", "not a SPICE value"),
    ] {
        let text = read(&repo().join(format!("tests/cases/views/z_node/{name}.spice")));
        match z_node(&text, &node) {
            Ok(_) => panic!("{name}: accepted"),
            Err(message) => assert!(message.contains(says), "{name}: {message}"),
        }
    }
}
