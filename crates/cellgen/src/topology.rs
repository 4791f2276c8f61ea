//! Topology files: the devices of a cell, their nets and folding options.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;
use toml::Spanned;

pub const DEVICES: &[&str] = &["sg13_lv_nmos", "sg13_lv_pmos"];

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Column {
    Left,
    Island,
    Right,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Tier {
    Lower,
    Upper,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum GateSide {
    /// Gate contact on the side facing the VDD rail.
    In,
    /// Gate contact on the side facing a VSS rail.
    Out,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub w: i64,
    pub l: i64,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub column: Column,
    pub tier: Tier,
    pub fingers: Vec<u32>,
    pub gate_sides: Vec<GateSide>,
    /// Diffusion orders tried: false puts the source leftmost.
    pub flips: Vec<bool>,
    pub line: usize,
}

impl Device {
    pub fn is_pmos(&self) -> bool {
        self.model == "sg13_lv_pmos"
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Topology {
    pub cell: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub path: PathBuf,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTopology {
    cell: String,
    ports: Vec<String>,
    device: Vec<Spanned<RawDevice>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawDevice {
    name: String,
    model: Spanned<String>,
    w: Spanned<String>,
    l: Spanned<String>,
    d: String,
    g: String,
    s: String,
    b: String,
    place: Spanned<String>,
    #[serde(default)]
    fingers: Option<Vec<u32>>,
    #[serde(default)]
    gate: Option<Vec<Spanned<String>>>,
    #[serde(default)]
    flip: Option<Vec<bool>>,
}

#[derive(Debug, PartialEq)]
pub struct TopologyError(pub String);

impl std::fmt::Display for TopologyError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

/// Parses a length such as "1.12u" or "130n" into nm, on the 5 nm grid.
pub fn parse_length(value: &str) -> Result<i64, String> {
    let v = value.trim();
    let (number, scale) = if let Some(n) = v.strip_suffix('u') {
        (n, 1000.0)
    } else if let Some(n) = v.strip_suffix('n') {
        (n, 1.0)
    } else {
        return Err(format!("'{value}' needs a unit (u or n)"));
    };
    let x: f64 = number
        .parse()
        .map_err(|_| format!("'{value}' is not a number"))?;
    let nm = x * scale;
    let grid = rules::nm("grid") as f64;
    let steps = nm / grid;
    if (steps - steps.round()).abs() > 1e-6 {
        return Err(format!("{value} is not a multiple of the 5 nm grid"));
    }
    let nm = (steps.round() as i64) * rules::nm("grid");
    if nm <= 0 {
        return Err(format!("{value} is not positive"));
    }
    Ok(nm)
}

fn parse_place(value: &str) -> Option<(Column, Tier)> {
    let (column, tier) = value.split_once('.')?;
    let column = match column {
        "left" => Column::Left,
        "island" => Column::Island,
        "right" => Column::Right,
        _ => return None,
    };
    let tier = match tier {
        "lower" => Tier::Lower,
        "upper" => Tier::Upper,
        _ => return None,
    };
    Some((column, tier))
}

impl Topology {
    pub fn read(path: &Path) -> Result<Topology, TopologyError> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path)
            .map_err(|e| TopologyError(format!("{file}: cannot read: {e}")))?;
        Self::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Topology, TopologyError> {
        let file = path.display().to_string();
        let at = |offset: usize, message: String| {
            TopologyError(format!("{file}:{}: {message}", line_of(text, offset)))
        };
        let raw: RawTopology = toml::from_str(text).map_err(|e| {
            let offset = e.span().map(|s| s.start).unwrap_or(0);
            at(offset, e.message().to_string())
        })?;

        let mut devices = Vec::new();
        for spanned in &raw.device {
            let start = spanned.span().start;
            let d = spanned.get_ref();
            if !DEVICES.contains(&d.model.get_ref().as_str()) {
                return Err(at(
                    d.model.span().start,
                    format!(
                        "device {}: unknown device '{}' (known: {})",
                        d.name,
                        d.model.get_ref(),
                        DEVICES.join(", ")
                    ),
                ));
            }
            let w = parse_length(d.w.get_ref())
                .map_err(|m| at(d.w.span().start, format!("device {}: w = {m}", d.name)))?;
            let l = parse_length(d.l.get_ref())
                .map_err(|m| at(d.l.span().start, format!("device {}: l = {m}", d.name)))?;
            let (column, tier) = parse_place(d.place.get_ref()).ok_or_else(|| {
                at(
                    d.place.span().start,
                    format!(
                        "device {}: place '{}' is not COLUMN.TIER (left, island, right; lower, upper)",
                        d.name,
                        d.place.get_ref()
                    ),
                )
            })?;
            let pmos = d.model.get_ref() == "sg13_lv_pmos";
            if pmos != (column == Column::Island) {
                return Err(at(
                    d.place.span().start,
                    format!(
                        "device {}: PMOS devices go in the island and NMOS devices beside it",
                        d.name
                    ),
                ));
            }
            let fingers = d.fingers.clone().unwrap_or_else(|| vec![1]);
            if fingers.is_empty() || fingers.contains(&0) {
                return Err(at(start, format!("device {}: fingers must be positive", d.name)));
            }
            let mut gate_sides = Vec::new();
            for side in d.gate.clone().unwrap_or_default() {
                gate_sides.push(match side.get_ref().as_str() {
                    "in" => GateSide::In,
                    "out" => GateSide::Out,
                    other => {
                        return Err(at(
                            side.span().start,
                            format!("device {}: gate side '{other}' is not in or out", d.name),
                        ))
                    }
                });
            }
            if gate_sides.is_empty() {
                gate_sides = vec![GateSide::In, GateSide::Out];
            }
            devices.push(Device {
                name: d.name.clone(),
                model: d.model.get_ref().clone(),
                w,
                l,
                d: d.d.clone(),
                g: d.g.clone(),
                s: d.s.clone(),
                b: d.b.clone(),
                column,
                tier,
                fingers,
                gate_sides,
                flips: match &d.flip {
                    Some(f) if !f.is_empty() => f.clone(),
                    _ => vec![false],
                },
                line: line_of(text, start),
            });
        }
        if devices.is_empty() {
            return Err(TopologyError(format!("{file}: no devices")));
        }

        // inner nets must join at least two terminals
        let mut reach: BTreeMap<&str, Vec<(usize, &str, &str)>> = BTreeMap::new();
        for d in &devices {
            for (terminal, net) in [("d", &d.d), ("g", &d.g), ("s", &d.s), ("b", &d.b)] {
                reach
                    .entry(net.as_str())
                    .or_default()
                    .push((d.line, d.name.as_str(), terminal));
            }
        }
        for (net, terminals) in &reach {
            if !raw.ports.iter().any(|p| p == net) && terminals.len() < 2 {
                let (line, device, terminal) = terminals[0];
                return Err(TopologyError(format!(
                    "{file}:{line}: net {net} reaches only one terminal ({device} {terminal})"
                )));
            }
        }
        for port in &raw.ports {
            if !reach.contains_key(port.as_str()) {
                return Err(TopologyError(format!(
                    "{file}: port {port} reaches no device"
                )));
            }
        }

        Ok(Topology {
            cell: raw.cell,
            ports: raw.ports,
            devices,
            path: path.to_path_buf(),
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("../../tests/cases/topology")
            .join(name)
    }

    fn error(name: &str) -> String {
        Topology::read(&case(name)).unwrap_err().0
    }

    #[test]
    fn good_topology_reads() {
        let t = Topology::read(&case("good.toml")).unwrap();
        assert_eq!(t.devices.len(), 3);
        assert_eq!(t.devices[0].w, 2000);
        assert_eq!(t.devices[0].fingers, vec![1, 2]);
    }

    #[test]
    fn missing_file_names_the_file() {
        let e = error("absent.toml");
        assert!(e.contains("absent.toml") && e.contains("cannot read"), "{e}");
    }

    #[test]
    fn unknown_device_names_the_line() {
        let e = error("unknown_device.toml");
        assert!(e.contains("unknown_device.toml:18:"), "{e}");
        assert!(e.contains("sg13_lv_foo"), "{e}");
    }

    #[test]
    fn off_grid_width_names_the_line() {
        let e = error("off_grid_w.toml");
        assert!(e.contains("off_grid_w.toml:19:"), "{e}");
        assert!(e.contains("5 nm grid"), "{e}");
    }

    #[test]
    fn single_terminal_net_names_the_line() {
        let e = error("dangling_net.toml");
        assert!(e.contains("dangling_net.toml:27:"), "{e}");
        assert!(e.contains("net GX reaches only one terminal"), "{e}");
    }

    #[test]
    fn missing_net_names_the_line() {
        let e = error("missing_net.toml");
        assert!(e.contains("missing_net.toml:4:"), "{e}");
        assert!(e.contains("missing field `g`"), "{e}");
    }

    #[test]
    fn lengths() {
        assert_eq!(parse_length("1.12u"), Ok(1120));
        assert_eq!(parse_length("130n"), Ok(130));
        assert!(parse_length("1.123u").is_err());
        assert!(parse_length("1.12").is_err());
        assert!(parse_length("x u").is_err());
    }
}
