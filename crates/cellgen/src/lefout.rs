//! LEF abstracts through lef21, and the pin grid check.

use std::str::FromStr;

use layout::{sg13g2, Coord, Rect};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSite, LefSiteClass, LefSymmetry,
};

use crate::frame::{X_PITCH, Y_PITCH};
use crate::generate::Candidate;
use crate::place::VBIAS_X;
use crate::topology::Direction;

pub const SITE: &str = "ipso_dbl";

fn um(v: Coord) -> LefDecimal {
    LefDecimal::new(v, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(r.x0), um(r.y0)),
        LefPoint::new(um(r.x1), um(r.y1)),
    ))
}

fn geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.into(),
        geometries: rects.iter().map(rect).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

fn pin(name: &str, direction: LefPinDirection, use_: LefPinUse, layer: &str, rects: &[Rect]) -> LefPin {
    LefPin {
        name: name.into(),
        ports: vec![LefPort {
            class: None,
            layers: vec![geometries(layer, rects)],
        }],
        direction: Some(direction),
        use_: Some(use_),
        shape: None,
        antenna_model: None,
        antenna_attrs: Vec::new(),
        ..Default::default()
    }
}

fn header() -> LefLibrary {
    LefLibrary {
        version: Some(LefDecimal::from_str("5.8").unwrap()),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        ..Default::default()
    }
}

/// lef21 0.2 ends the MACRO and SITE lines and the SITE's END line with ';', which
/// LEF readers (lef21's own too) refuse, so those semicolons are removed. It also
/// writes some statements (the SITE's CLASS) with no space before the ';', which
/// OpenROAD refuses, so a space is put in.
fn mend(text: &str, keyword: &str, name: &str) -> String {
    text.lines()
        .map(|line| {
            let bare = line.trim_end().trim_end_matches(';').trim_end();
            if bare == format!("{keyword} {name}") || (keyword == "SITE" && bare == format!("END {name}")) {
                bare.to_string()
            } else if let Some(head) = line.strip_suffix(';').filter(|h| !h.ends_with(char::is_whitespace)) {
                format!("{head} ;")
            } else {
                line.to_string()
            }
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n"
}

pub fn site_lef(width: Coord, height: Coord) -> Result<String, String> {
    let mut library = header();
    library.sites.push(LefSite {
        name: SITE.into(),
        class: LefSiteClass::Core,
        size: (um(width), um(height)),
        symmetry: Some(vec![LefSymmetry::X]),
        row_pattern: lef21::Unsupported,
    });
    let text = library.to_string().map_err(|e| format!("LEF writer: {e:?}"))?;
    Ok(mend(&text, "SITE", SITE))
}

pub fn macro_lef(name: &str, candidate: &Candidate) -> Result<String, String> {
    let pins = &candidate.pins;
    let mut lef_pins = Vec::new();
    for (signal, (direction, rects)) in &pins.signals {
        let direction = match direction {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::Bus => LefPinDirection::Output { tristate: true },
        };
        lef_pins.push(pin(signal, direction, LefPinUse::Signal, "Metal1", rects));
    }
    lef_pins.push(pin("VBIAS", LefPinDirection::Inout, LefPinUse::Power, "Metal2", &[pins.vbias]));
    lef_pins.push(pin("VDD", LefPinDirection::Inout, LefPinUse::Power, "Metal1", &pins.vdd));
    lef_pins.push(pin("VSS", LefPinDirection::Inout, LefPinUse::Ground, "Metal1", &pins.vss));

    // every other metal is an obstruction
    let pin_rects: Vec<Rect> = pins
        .vdd
        .iter()
        .chain(pins.vss.iter())
        .chain(std::iter::once(&pins.vbias))
        .chain(pins.signals.values().flat_map(|(_, r)| r))
        .copied()
        .collect();
    let mut obs = Vec::new();
    for (layer, name) in [(sg13g2::METAL1, "Metal1"), (sg13g2::METAL2, "Metal2")] {
        let mut rects: Vec<Rect> = candidate
            .cell
            .on(layer)
            .filter(|r| !pin_rects.contains(r))
            .copied()
            .collect();
        rects.sort();
        rects.dedup();
        if !rects.is_empty() {
            obs.push(geometries(name, &rects));
        }
    }

    let mut library = header();
    library.macros.push(LefMacro {
        name: name.into(),
        pins: lef_pins,
        obs,
        class: Some(LefMacroClass::Core { tp: None }),
        foreign: Some(lef21::LefForeign {
            cell_name: name.into(),
            pt: Some(LefPoint::new(um(0), um(0))),
            orient: Default::default(),
        }),
        origin: Some(LefPoint::new(um(0), um(0))),
        size: Some((um(candidate.width), um(candidate.height))),
        symmetry: Some(vec![LefSymmetry::X]),
        site: Some(SITE.into()),
        ..Default::default()
    });
    let text = library.to_string().map_err(|e| format!("LEF writer: {e:?}"))?;
    Ok(mend(&text, "MACRO", name))
}

/// Every signal pin starts with a pad that holds a Via1, centred on a track crossing (0.48 um
/// in x, 0.42 um in y), and the VBIAS pin lies on its Metal2 track.
pub fn check_pin_grid(path: &std::path::Path) -> Result<(), Vec<String>> {
    let library = LefLibrary::open(path).map_err(|e| vec![format!("{}: LEF unreadable: {e:?}", path.display())])?;
    let nm = |v: LefDecimal| -> Coord { (v * LefDecimal::from(1000)).round().to_string().parse().unwrap() };
    let via_pad = (rules::nm("V1.a") + 2 * rules::nm("V1.c1"), rules::nm("V1.a") + 2 * rules::nm("V1.c"));
    let mut problems = Vec::new();
    if library.macros.is_empty() {
        problems.push("no MACRO".to_string());
    }
    for m in &library.macros {
        let mut saw_vbias = false;
        for p in &m.pins {
            let power = matches!(p.use_, Some(LefPinUse::Power) | Some(LefPinUse::Ground));
            let mut rects = Vec::new();
            for port in &p.ports {
                for layer in &port.layers {
                    for g in &layer.geometries {
                        match g {
                            LefGeometry::Shape(LefShape::Rect(a, b)) => {
                                rects.push(Rect::new(nm(a.x), nm(a.y), nm(b.x), nm(b.y)))
                            }
                            _ => problems.push(format!("{} {}: pin shape is not a rectangle", m.name, p.name)),
                        }
                    }
                }
            }
            let Some(first) = rects.first() else {
                problems.push(format!("{} {}: pin has no shape", m.name, p.name));
                continue;
            };
            let (cx, cy) = ((first.x0 + first.x1) / 2, (first.y0 + first.y1) / 2);
            if p.name == "VBIAS" {
                saw_vbias = true;
                if cx % X_PITCH != 0 || cx != VBIAS_X {
                    problems.push(format!("{} VBIAS: centre x = {cx} nm is off the {X_PITCH} nm grid or not at {VBIAS_X} nm", m.name));
                }
            } else if !power {
                if cy % Y_PITCH != 0 {
                    problems.push(format!("{} {}: pad centre y = {cy} nm is off the {Y_PITCH} nm grid", m.name, p.name));
                }
                if cx % X_PITCH != 0 {
                    problems.push(format!("{} {}: pad centre x = {cx} nm is off the {X_PITCH} nm grid", m.name, p.name));
                }
                if first.width().max(first.height()) < via_pad.0 || first.width().min(first.height()) < via_pad.1 {
                    problems.push(format!("{} {}: pad is too small for a Via1", m.name, p.name));
                }
            }
        }
        if !saw_vbias {
            problems.push(format!("{}: no VBIAS pin", m.name));
        }
    }
    if problems.is_empty() {
        Ok(())
    } else {
        Err(problems)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn case(name: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/lef").join(name)
    }

    #[test]
    fn pins_on_grid_pass() {
        assert_eq!(check_pin_grid(&case("on_grid.lef")), Ok(()));
    }

    #[test]
    fn signal_pin_off_the_y_grid_fails() {
        let problems = check_pin_grid(&case("signal_off_grid.lef")).unwrap_err();
        assert!(problems.iter().any(|p| p.contains(" A: pad centre y")), "{problems:?}");
    }

    #[test]
    fn signal_pad_off_the_x_grid_fails() {
        let problems = check_pin_grid(&case("signal_off_x_grid.lef")).unwrap_err();
        assert!(problems.iter().any(|p| p.contains(" A: pad centre x")), "{problems:?}");
    }

    #[test]
    fn signal_pad_without_room_for_a_via_fails() {
        let problems = check_pin_grid(&case("signal_pad_small.lef")).unwrap_err();
        assert!(problems.iter().any(|p| p.contains(" A: pad is too small")), "{problems:?}");
    }

    #[test]
    fn vbias_off_the_x_grid_fails() {
        let problems = check_pin_grid(&case("vbias_off_grid.lef")).unwrap_err();
        assert!(problems.iter().any(|p| p.contains("VBIAS: centre x")), "{problems:?}");
    }

    #[test]
    fn garbled_lef_fails() {
        assert!(check_pin_grid(&case("garbled.lef")).is_err());
        assert!(check_pin_grid(&case("absent.lef")).is_err());
    }
}
