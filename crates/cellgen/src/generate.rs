//! Finger-count combinations, and the assembly of one cell: placement, routing, pins, shapes.

use std::collections::BTreeMap;

use layout::{sg13g2, Cell, Coord, Layer, Rect};

use crate::device::{Shape, NTAP};
use crate::frame::{Frame, X_PITCH, Y_PITCH};
use crate::place::{self, Placement, VBIAS_X};
use crate::profile::Profile;
use crate::route;
use crate::topology::{Direction, Topology};

/// Combinations of finger counts a cell may have before the search refuses it.
pub const MAX_COMBINATIONS: usize = 64;
/// Passes of the same-net gap filler.
const FILLER_PASSES: usize = 3;
/// Sites by which the right gap may widen when a combination does not route.
pub const MAX_SPARE_SITES: u32 = 2;

/// Finger count of every device.
pub type Fingers = Vec<u32>;

/// Every combination of the devices' finger counts; refused past MAX_COMBINATIONS.
pub fn combinations(top: &Topology) -> Result<Vec<Fingers>, String> {
    let count: usize = top.devices.iter().map(|d| d.fingers.len()).product();
    if count > MAX_COMBINATIONS {
        return Err(format!(
            "{}: {count} combinations of finger counts, more than the {MAX_COMBINATIONS} the search takes",
            top.path.display()
        ));
    }
    let mut all: Vec<Fingers> = vec![Vec::new()];
    for d in &top.devices {
        all = all
            .iter()
            .flat_map(|partial| {
                d.fingers.iter().map(move |&nf| {
                    let mut next = partial.clone();
                    next.push(nf);
                    next
                })
            })
            .collect();
    }
    Ok(all)
}

/// Finger counts of the devices that have a choice.
pub fn describe(top: &Topology, fingers: &[u32]) -> String {
    let chosen: Vec<String> = top
        .devices
        .iter()
        .zip(fingers)
        .filter(|(d, _)| d.fingers.len() > 1)
        .map(|(d, nf)| format!("{} nf={nf}", d.name))
        .collect();
    if chosen.is_empty() {
        "the only combination".into()
    } else {
        chosen.join(", ")
    }
}

#[derive(Clone, Debug)]
pub struct Pins {
    pub vdd: Vec<Rect>,
    pub vss: Vec<Rect>,
    pub vbias: Rect,
    /// Signal pins on Metal1 with their direction: the pad on the track grid first, then
    /// the rest of the net's Metal1, so that no obstruction covers the pin.
    pub signals: BTreeMap<String, (Direction, Vec<Rect>)>,
}

#[derive(Clone, Debug)]
pub struct Candidate {
    pub fingers: Fingers,
    pub width: Coord,
    pub height: Coord,
    pub cell: Cell,
    pub pins: Pins,
    pub wire_cost: u64,
    /// Activ of each device, in topology order.
    pub actives: Vec<Rect>,
    pub island_well: Rect,
    pub edge_well: Option<Coord>,
    pub thick_oxide: Option<Rect>,
    /// Sites by which the right gap was widened to route.
    pub spare: u32,
}

/// Placement only: width and wiring estimate, for sorting before routing.
pub fn place(top: &Topology, profile: &Profile, fingers: &[u32]) -> Result<Placement, String> {
    place::place(top, &Frame::new(profile), fingers, 0)
}

/// Lays out one combination with the right gap `first_spare` sites wider than it needs.
/// Where it does not route, the gap widens by a site at a time, up to MAX_SPARE_SITES, and
/// the error of the narrowest try is kept.
pub fn build(top: &Topology, profile: &Profile, fingers: &[u32], first_spare: u32) -> Result<Candidate, String> {
    let mut first_error = None;
    for spare in first_spare..=MAX_SPARE_SITES {
        match build_with(top, profile, fingers, spare) {
            Ok(candidate) => return Ok(candidate),
            Err(Unroutable(e)) => {
                first_error.get_or_insert(e);
            }
            Err(Unplaceable(e)) => return Err(e),
        }
    }
    match first_error {
        Some(e) => Err(format!("{e} (also with the right gap up to {MAX_SPARE_SITES} sites wider)")),
        None => Err(format!("the right gap is already {MAX_SPARE_SITES} sites wider")),
    }
}

enum Failure {
    Unplaceable(String),
    Unroutable(String),
}
use Failure::{Unplaceable, Unroutable};

fn build_with(top: &Topology, profile: &Profile, fingers: &[u32], spare: u32) -> Result<Candidate, Failure> {
    let frame = Frame::new(profile);
    let placed = place::place(top, &frame, fingers, spare).map_err(Unplaceable)?;
    let width = placed.width;
    let vss = frame.vss_rails(width);
    let vdd = frame.vdd_rails(width);
    let pin_half = rules::nm("Mn.a") / 2;
    let vbias = Rect::new(VBIAS_X - pin_half, 0, VBIAS_X + pin_half, frame.height);

    // routing
    let mut fixed: Vec<Shape> = placed.shapes.clone();
    for (net, rails) in [("VSS", &vss), ("VDD", &vdd)] {
        for r in rails {
            fixed.push(Shape { layer: sg13g2::METAL1, rect: *r, net: Some(net.into()) });
        }
    }
    fixed.push(Shape { layer: sg13g2::METAL2, rect: vbias, net: Some("VBIAS".into()) });

    // signal pins, placed before routing as terminals of their nets
    let mut pads = Vec::new();
    for (name, _) in &top.signals {
        let pad = signal_pin(name, &fixed, width, frame.height).map_err(Unroutable)?;
        fixed.push(Shape { layer: sg13g2::METAL1, rect: pad, net: Some(name.clone()) });
        pads.push(pad);
    }
    let routed = route::route_cell(width, frame.height, &fixed).map_err(Unroutable)?;
    let mut wires = routed.shapes;

    // close same-net gaps narrower than the spacing rule; a second pass closes the notch
    // that two bridges to one shape can leave between them
    let mut all: Vec<Shape> = fixed.iter().chain(wires.iter()).cloned().collect();
    let m1_room = Rect::new(rules::nm("M1.b"), -frame.height, width - rules::nm("M1.b"), 2 * frame.height);
    let m2_room = Rect::new(rules::nm("Mn.b"), rules::nm("Mn.b"), width - rules::nm("Mn.b"), frame.height - rules::nm("Mn.b"));
    for (layer, space, least, room) in [
        (sg13g2::METAL1, rules::nm("M1.b"), rules::nm("M1.a"), m1_room),
        (sg13g2::METAL2, rules::nm("Mn.b"), rules::nm("Mn.a"), m2_room),
    ] {
        for _ in 0..FILLER_PASSES {
            let fillers = notch_fillers(&all, layer, space, least, &room);
            if fillers.is_empty() {
                break;
            }
            wires.extend(fillers.iter().cloned());
            all.extend(fillers);
        }
    }

    // a pin is its pad first, then the rest of its net's Metal1
    let mut signals = BTreeMap::new();
    for ((name, direction), pad) in top.signals.iter().zip(pads) {
        let mut rects = vec![pad];
        for s in &all {
            if s.layer == sg13g2::METAL1 && s.net.as_deref() == Some(name.as_str()) && !rects.contains(&s.rect) {
                rects.push(s.rect);
            }
        }
        signals.insert(name.clone(), (*direction, rects));
    }

    // assembly
    let mut cell = Cell::new(top.cell.clone());
    cell.add(sg13g2::NWELL, placed.island_well);
    if let Some(region) = placed.thick_oxide {
        cell.add(sg13g2::THICKGATEOX, region);
    }
    frame.draw_edges(&mut cell, width, placed.edge_well);
    frame.draw_ties(&mut cell, width);
    for s in placed.shapes.iter().chain(wires.iter()) {
        let layer = if s.layer == NTAP { sg13g2::ACTIV } else { s.layer };
        cell.add(layer, s.rect);
    }
    for r in vss.iter().chain(vdd.iter()) {
        cell.add(sg13g2::METAL1, *r);
        cell.add(sg13g2::METAL1_PIN, *r);
    }
    cell.add(sg13g2::METAL2, vbias);
    cell.add(sg13g2::METAL2_PIN, vbias);
    cell.label(sg13g2::METAL1_TEXT, "VDD", width / 2, frame.row);
    for r in &vss {
        cell.label(sg13g2::METAL1_TEXT, "VSS", width / 2, (r.y0 + r.y1) / 2);
    }
    cell.label(sg13g2::METAL2_TEXT, "VBIAS", VBIAS_X, frame.row);
    for (name, (_, rects)) in &signals {
        let pad = rects[0];
        cell.add(sg13g2::METAL1, pad);
        cell.add(sg13g2::METAL1_PIN, pad);
        cell.label(sg13g2::METAL1_TEXT, name.clone(), (pad.x0 + pad.x1) / 2, (pad.y0 + pad.y1) / 2);
    }
    cell.add(sg13g2::PR_BOUNDARY, Rect::new(0, 0, width, frame.height));

    Ok(Candidate {
        fingers: fingers.to_vec(),
        width,
        height: frame.height,
        cell,
        pins: Pins { vdd, vss, vbias, signals },
        wire_cost: routed.cost,
        actives: placed.actives,
        island_well: placed.island_well,
        edge_well: placed.edge_well,
        thick_oxide: placed.thick_oxide,
        spare,
    })
}

/// Signal pin: a Metal1 pad that holds a Via1 (0.21 by 0.29 um, upright), centred on a
/// Metal2 track in x and on the 0.42 um grid in y, with room for a wire between it and
/// every other net, as near as possible to the net's own terminals.
fn signal_pin(net: &str, shapes: &[Shape], width: Coord, height: Coord) -> Result<Rect, String> {
    let origin = Rect::new(0, 0, 0, 0);
    let pad = origin.expand_xy(route::m1_pad().0, route::m1_pad().1);
    let m2_pad = origin.expand_xy(route::m2_pad().0, route::m2_pad().1);
    let margin = rules::nm("M1.b");
    let room = rules::nm("M1.b") + rules::nm("M1.a");
    let own: Vec<&Rect> = shapes
        .iter()
        .filter(|s| s.layer == sg13g2::METAL1 && s.net.as_deref() == Some(net))
        .map(|s| &s.rect)
        .collect();
    let clear = |layer: Layer, r: &Rect, space: Coord| {
        shapes
            .iter()
            .filter(|s| s.layer == layer && s.net.as_deref() != Some(net))
            .all(|s| {
                let space = if layer == sg13g2::METAL1 { space.max(route::m1_space(&s.rect)) } else { space };
                !s.rect.overlaps(r) && s.rect.gap(r) >= space
            })
    };
    let mut best: Option<(Coord, Rect)> = None;
    for j in 1..height / Y_PITCH {
        for i in 1..=width / X_PITCH {
            let (x, y) = (i * X_PITCH, j * Y_PITCH);
            let pin = pad.translate(x, y);
            if pin.x0 < margin || pin.x1 > width - margin {
                continue;
            }
            if !clear(sg13g2::METAL1, &pin, room) || !clear(sg13g2::METAL2, &m2_pad.translate(x, y), rules::nm("Mn.b")) {
                continue;
            }
            // the net's own Metal1 either holds the pad a wire wide or keeps M1.b from it
            let least = rules::nm("M1.a");
            let sliver = own.iter().any(|r| match r.intersection(&pin) {
                Some(i) => i.width() < least.min(r.width()) || i.height() < least.min(r.height()),
                None => r.gap(&pin) < rules::nm("M1.b"),
            });
            if sliver {
                continue;
            }
            // nearest to a terminal of the net, then the lowest and leftmost
            let distance = own.iter().map(|r| if r.overlaps(&pin) { 0 } else { r.gap(&pin) }).min().unwrap_or(0);
            if best.is_none_or(|(d, _)| distance < d) {
                best = Some((distance, pin));
            }
        }
    }
    best.map(|(_, r)| r).ok_or_else(|| format!("net {net}: no place for its pin on the track grid"))
}

/// Rectangles that bridge gaps below `space` between shapes of one net, where the bridge
/// keeps its spacing to every other net and stays inside `room`, the inner wiring's area.
fn notch_fillers(shapes: &[Shape], layer: Layer, space: Coord, width: Coord, room: &Rect) -> Vec<Shape> {
    let on: Vec<&Shape> = shapes.iter().filter(|s| s.layer == layer && s.net.is_some()).collect();
    let mut fillers = Vec::new();
    for (i, a) in on.iter().enumerate() {
        for b in &on[i + 1..] {
            if a.net != b.net || a.rect.touches(&b.rect) || a.rect.gap(&b.rect) >= space {
                continue;
            }
            let (r, s) = (a.rect, b.rect);
            let x0 = r.x0.max(s.x0);
            let x1 = r.x1.min(s.x1);
            let y0 = r.y0.max(s.y0);
            let y1 = r.y1.min(s.y1);
            // a bridge over both shapes' full width, else at least a wire wide, so the
            // joint leaves no narrow neck at a corner
            let widen = |lo: Coord, hi: Coord| {
                let short = (width - (hi - lo)).max(0);
                let side = (short + 9) / 10 * 5;
                (lo - side, hi + side)
            };
            let bridges = if x0 < x1 {
                let (wx0, wx1) = widen(x0, x1);
                let (gy0, gy1) = (r.y1.min(s.y1), r.y0.max(s.y0));
                vec![Rect::new(r.x0.min(s.x0), gy0, r.x1.max(s.x1), gy1), Rect::new(wx0, gy0, wx1, gy1)]
            } else if y0 < y1 {
                let (wy0, wy1) = widen(y0, y1);
                let (gx0, gx1) = (r.x1.min(s.x1), r.x0.max(s.x0));
                vec![Rect::new(gx0, r.y0.min(s.y0), gx1, r.y1.max(s.y1)), Rect::new(gx0, wy0, gx1, wy1)]
            } else {
                let (x0, x1) = widen(r.x1.min(s.x1), r.x0.max(s.x0));
                let (y0, y1) = widen(r.y1.min(s.y1), r.y0.max(s.y0));
                vec![Rect::new(x0, y0, x1, y1)]
            };
            let clear = |bridge: &Rect| {
                bridge.x0 >= room.x0 && bridge.x1 <= room.x1 && bridge.y0 >= room.y0 && bridge.y1 <= room.y1
                    && on.iter()
                    .filter(|o| o.net != a.net)
                    .all(|o| o.rect.gap(bridge) >= space && !o.rect.overlaps(bridge))
            };
            if let Some(bridge) = bridges.into_iter().find(|b| clear(b)) {
                fillers.push(Shape { layer, rect: bridge, net: a.net.clone() });
            }
        }
    }
    fillers
}
