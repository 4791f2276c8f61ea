//! Topology files: the devices of a cell, their nets, tiers and finger counts.

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use serde::Deserialize;
use toml::Spanned;

pub const DEVICES: &[&str] = &["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"];
/// Thick-oxide devices, drawn inside a ThickGateOx region.
pub const THICK: &[&str] = &["sg13_hv_nmos"];
/// Supply ports; every other port is a signal pin.
pub const SUPPLIES: &[&str] = &["VDD", "VSS", "VBIAS"];

/// Columns of the cell from left to right.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Column {
    /// PWell gap between the left edge stub and the island.
    Left,
    /// NWell island on VBIAS.
    Island,
    /// PWell gap right of the island.
    Right,
    /// Right edge NWell on VDD, widened inward.
    Edge,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Tier {
    /// Below the VDD rail.
    Lower,
    /// Above the VDD rail.
    Upper,
    /// Under the VDD rail, across both rows; only for a device gated by VDD, whose gate
    /// contact joins the rail.
    Rail,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    /// Three-state output on a shared bus.
    Bus,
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
    /// In a second strip of its tier, stacked outside the first (away from the rail).
    pub outer: bool,
    pub fingers: Vec<u32>,
    pub line: usize,
}

impl Device {
    pub fn is_pmos(&self) -> bool {
        self.model == "sg13_lv_pmos"
    }

    pub fn is_thick(&self) -> bool {
        THICK.contains(&self.model.as_str())
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Topology {
    pub cell: String,
    pub ports: Vec<String>,
    /// Signal pins in port order.
    pub signals: Vec<(String, Direction)>,
    pub devices: Vec<Device>,
    pub path: PathBuf,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTopology {
    cell: String,
    ports: Vec<String>,
    #[serde(default)]
    inputs: Vec<String>,
    #[serde(default)]
    outputs: Vec<String>,
    #[serde(default)]
    bus: Vec<String>,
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
    b: Spanned<String>,
    place: Spanned<String>,
    #[serde(default)]
    fingers: Option<Vec<u32>>,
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

fn parse_tier(value: &str) -> Option<Tier> {
    match value {
        "lower" => Some(Tier::Lower),
        "upper" => Some(Tier::Upper),
        _ => None,
    }
}

fn parse_nmos_place(value: &str) -> Option<(Column, Tier)> {
    let (column, tier) = value.split_once('.')?;
    let column = match column {
        "left" => Column::Left,
        "right" => Column::Right,
        _ => return None,
    };
    let tier = if tier == "rail" { Tier::Rail } else { parse_tier(tier)? };
    Some((column, tier))
}

/// Nets that may sit at a bus pin's or VBIAS's level while VDD is lost: the bus pins,
/// VBIAS, and every net a PMOS gated by VDD joins to one of them, because such a PMOS
/// conducts once VDD falls.
pub fn nets_following_bus(bus: &[String], devices: &[Device]) -> BTreeSet<String> {
    let mut nets: BTreeSet<String> = bus.iter().cloned().collect();
    nets.insert("VBIAS".into());
    loop {
        let mut grew = false;
        for d in devices.iter().filter(|d| d.is_pmos() && d.g == "VDD") {
            for (a, b) in [(&d.s, &d.d), (&d.d, &d.s)] {
                if nets.contains(a) && b != "VDD" && nets.insert(b.clone()) {
                    grew = true;
                }
            }
        }
        if !grew {
            return nets;
        }
    }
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

        // signal pins
        let mut signals = Vec::new();
        for port in raw.ports.iter().filter(|p| !SUPPLIES.contains(&p.as_str())) {
            let input = raw.inputs.contains(port);
            let output = raw.outputs.contains(port);
            let direction = match (input, output, raw.bus.contains(port)) {
                (true, false, false) => Direction::Input,
                (false, true, false) => Direction::Output,
                (false, true, true) => Direction::Bus,
                _ => {
                    return Err(TopologyError(format!(
                        "{file}: port {port} must be in exactly one of inputs and outputs, and only an output may be a bus pin"
                    )))
                }
            };
            signals.push((port.clone(), direction));
        }
        for name in raw.inputs.iter().chain(&raw.outputs).chain(&raw.bus) {
            if !raw.ports.contains(name) || SUPPLIES.contains(&name.as_str()) {
                return Err(TopologyError(format!("{file}: pin {name} is not a signal port")));
            }
        }

        let mut devices = Vec::new();
        for spanned in &raw.device {
            let start = spanned.span().start;
            let d = spanned.get_ref();
            let model = d.model.get_ref().as_str();
            if !DEVICES.contains(&model) {
                return Err(at(
                    d.model.span().start,
                    format!(
                        "device {}: unknown device '{model}' (known: {})",
                        d.name,
                        DEVICES.join(", ")
                    ),
                ));
            }
            let w = parse_length(d.w.get_ref())
                .map_err(|m| at(d.w.span().start, format!("device {}: w = {m}", d.name)))?;
            let l = parse_length(d.l.get_ref())
                .map_err(|m| at(d.l.span().start, format!("device {}: l = {m}", d.name)))?;
            let bulk = d.b.get_ref().as_str();
            let (place, outer) = match d.place.get_ref().strip_suffix(".outer") {
                Some(inner) => (inner, true),
                None => (d.place.get_ref().as_str(), false),
            };

            // a PMOS sits in the well of its bulk net, so its place names only the tier
            let (column, tier) = if model == "sg13_lv_pmos" {
                let column = match bulk {
                    "VBIAS" => Column::Island,
                    "VDD" => Column::Edge,
                    other => {
                        return Err(at(
                            d.b.span().start,
                            format!("device {}: PMOS bulk {other} is neither VBIAS (island) nor VDD (edge well)", d.name),
                        ))
                    }
                };
                let tier = parse_tier(place).ok_or_else(|| {
                    at(
                        d.place.span().start,
                        format!(
                            "device {}: place '{place}' of a PMOS is a tier (lower or upper, with .outer for a second strip); its well follows its bulk net",
                            d.name
                        ),
                    )
                })?;
                (column, tier)
            } else {
                if bulk != "VSS" {
                    return Err(at(d.b.span().start, format!("device {}: NMOS bulk {bulk} is not VSS", d.name)));
                }
                parse_nmos_place(place).ok_or_else(|| {
                    at(
                        d.place.span().start,
                        format!("device {}: place '{place}' of an NMOS is COLUMN.TIER (left, right; lower, upper, rail)", d.name),
                    )
                })?
            };
            if tier == Tier::Rail && outer {
                return Err(at(d.place.span().start, format!("device {}: the rail holds one strip, so it has no outer strip", d.name)));
            }
            if tier == Tier::Rail && d.g != "VDD" {
                return Err(at(
                    d.place.span().start,
                    format!("device {}: only a device gated by VDD sits under the VDD rail, because its gate contact joins the rail", d.name),
                ));
            }
            if THICK.contains(&model) && l < rules::nm("Gat.a3") {
                return Err(at(
                    d.l.span().start,
                    format!("device {}: l = {} um is below Gat.a3 ({} um) for a thick-oxide NMOS", d.name, l as f64 / 1000.0, rules::um("Gat.a3")),
                ));
            }
            let fingers = d.fingers.clone().unwrap_or_else(|| vec![1]);
            if fingers.is_empty() || fingers.contains(&0) {
                return Err(at(start, format!("device {}: fingers must be positive", d.name)));
            }
            devices.push(Device {
                name: d.name.clone(),
                model: model.to_string(),
                w,
                l,
                d: d.d.clone(),
                g: d.g.clone(),
                s: d.s.clone(),
                b: bulk.to_string(),
                column,
                tier,
                outer,
                fingers,
                line: line_of(text, start),
            });
        }
        if devices.is_empty() {
            return Err(TopologyError(format!("{file}: no devices")));
        }

        // thick-oxide devices share one ThickGateOx region, so one column
        let mut thick = devices.iter().filter(|d| d.is_thick());
        if let Some(first) = thick.next() {
            if let Some(other) = thick.find(|d| d.column != first.column) {
                return Err(TopologyError(format!(
                    "{file}:{}: device {}: thick-oxide devices share one ThickGateOx region in one column, and {} is in another",
                    other.line, other.name, first.name
                )));
            }
        }

        // no p+ diffusion that can follow the bus sits in a VDD well
        let following = nets_following_bus(&raw.bus, &devices);
        for d in devices.iter().filter(|d| d.column == Column::Edge) {
            if let Some(net) = [&d.s, &d.d].into_iter().find(|n| following.contains(*n)) {
                return Err(TopologyError(format!(
                    "{file}:{}: device {}: p+ diffusion on {net} would sit in a VDD well (bulk VDD); a net that follows a bus pin or VBIAS while VDD is lost is island-only (bulk VBIAS)",
                    d.line, d.name
                )));
            }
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
            signals,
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
        assert_eq!(t.devices[0].column, Column::Island);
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
    fn wells_follow_the_bulk_net() {
        let t = Topology::read(&case("driver_17.toml")).unwrap();
        for d in t.devices.iter().filter(|d| d.is_pmos()) {
            let expected = if d.b == "VDD" { Column::Edge } else { Column::Island };
            assert_eq!(d.column, expected, "{}", d.name);
        }
        assert!(t.devices.iter().any(|d| d.is_pmos() && d.b == "VDD"));
    }

    #[test]
    fn bus_pin_diffusion_in_a_vdd_well_is_refused() {
        let e = error("bus_pin_in_vdd_well.toml");
        assert!(e.contains("device MP:") && e.contains("p+ diffusion on Z") && e.contains("VDD well"), "{e}");
    }

    #[test]
    fn keeper_node_in_a_vdd_well_is_refused() {
        // GP reaches Z through MPK, whose gate is VDD
        let e = error("keeper_node_in_vdd_well.toml");
        assert!(e.contains("device MTP:") && e.contains("p+ diffusion on GP"), "{e}");
    }

    #[test]
    fn series_pmos_on_a_following_net_is_refused() {
        let e = error("mps_on_following_net.toml");
        assert!(e.contains("device MPS:") && e.contains("p+ diffusion on PS") && e.contains("VDD well"), "{e}");

        // MP gated by GP leaves PS out of the following nets, so MPS may take the edge well
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../cells/ipso_ebufn_fs_4/topology.toml");
        let t = Topology::read(&root).unwrap();
        let mps = t.devices.iter().find(|d| d.name == "MPS").unwrap();
        assert_eq!(mps.column, Column::Edge);
        let bus = vec!["Z".to_string()];
        let following = nets_following_bus(&bus, &t.devices);
        assert!(following.contains("GP") && following.contains("K") && !following.contains("PS"), "{following:?}");
    }

    #[test]
    fn vbias_diffusion_in_a_vdd_well_is_refused() {
        let e = error("vbias_in_vdd_well.toml");
        assert!(e.contains("device MB:") && e.contains("p+ diffusion on VBIAS"), "{e}");
    }

    #[test]
    fn pmos_place_names_only_a_tier() {
        let e = error("pmos_with_column.toml");
        assert!(e.contains("pmos_with_column.toml:13:") && e.contains("its well follows its bulk net"), "{e}");
    }

    #[test]
    fn rail_device_must_be_gated_by_vdd() {
        let e = error("rail_not_vdd_gated.toml");
        assert!(e.contains("rail_not_vdd_gated.toml:") && e.contains("device MDH: only a device gated by VDD"), "{e}");
    }

    #[test]
    fn thick_oxide_stays_in_one_column() {
        let e = error("thick_in_two_columns.toml");
        assert!(e.contains("device MGN: thick-oxide devices share one ThickGateOx region in one column"), "{e}");
    }

    #[test]
    fn thick_gate_below_gat_a3_is_refused() {
        let e = error("thick_short_gate.toml");
        assert!(e.contains("device MKN: l = 0.445 um is below Gat.a3 (0.45 um)"), "{e}");
        let t = Topology::read(&case("thick_column.toml")).unwrap();
        assert!(t.devices.iter().filter(|d| d.is_thick()).all(|d| d.l >= 450));
        assert_eq!(t.devices.iter().find(|d| d.name == "MDH").unwrap().tier, Tier::Rail);
    }

    #[test]
    fn pin_directions() {
        let t = Topology::read(&case("driver_17.toml")).unwrap();
        assert_eq!(
            t.signals,
            vec![
                ("A".to_string(), Direction::Input),
                ("TE_B".to_string(), Direction::Input),
                ("Z".to_string(), Direction::Bus)
            ]
        );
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
