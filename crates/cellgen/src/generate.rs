//! Cell frame, placement in the island and its PWell columns, routing and assembly.

use std::collections::BTreeMap;

use layout::{sg13g2, Cell, Coord, Layer, Rect};

use crate::device::{self, Block, MosNets, Shape, NTAP};
use crate::profile::Profile;
use crate::route::Router;
use crate::topology::{Column, GateSide, Tier, Topology};

/// VBIAS pin centre, from the cell's left edge.
pub const VBIAS_X: Coord = 2400;
/// Rows of the double-height site.
pub const ROWS: Coord = 2;

/// One folding choice per device.
#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Choice {
    pub fingers: u32,
    pub gate: GateSide,
    pub flip: bool,
}

pub type Folding = Vec<Choice>;

pub fn describe(top: &Topology, option: &[Choice]) -> String {
    top.devices
        .iter()
        .zip(option)
        .map(|(d, c)| {
            let side = match c.gate {
                GateSide::In => "in",
                GateSide::Out => "out",
            };
            let flip = if c.flip { " flipped" } else { "" };
            format!("{} nf={} gate={}{}", d.name, c.fingers, side, flip)
        })
        .collect::<Vec<_>>()
        .join(", ")
}

/// Every combination of the devices' folding options.
pub fn options(top: &Topology) -> Vec<Folding> {
    let mut all: Vec<Folding> = vec![Vec::new()];
    for d in &top.devices {
        let mut next = Vec::new();
        for partial in &all {
            for &nf in &d.fingers {
                for &gate in &d.gate_sides {
                    for &flip in &d.flips {
                        let mut o = partial.clone();
                        o.push(Choice { fingers: nf, gate, flip });
                        next.push(o);
                    }
                }
            }
        }
        all = next;
    }
    all
}

#[derive(Clone, Debug)]
pub struct Pins {
    pub vdd: Vec<Rect>,
    pub vss: Vec<Rect>,
    pub vbias: Rect,
    /// Signal pins on Metal1.
    pub signals: BTreeMap<String, Vec<Rect>>,
}

#[derive(Clone, Debug)]
pub struct Candidate {
    pub option: Folding,
    pub width: Coord,
    pub height: Coord,
    pub cell: Cell,
    pub pins: Pins,
    pub wire_cost: u64,
}

struct Frame {
    height: Coord,
    vdd_rail: Rect,
    rail_half: Coord,
    stub_depth: Coord,
}

impl Frame {
    fn new(profile: &Profile) -> Frame {
        let height = ROWS * profile.row_height;
        let rail_half = 220;
        Frame {
            height,
            vdd_rail: Rect::new(0, profile.row_height - rail_half, 0, profile.row_height + rail_half),
            rail_half,
            stub_depth: rules::nm("NW.a") - profile.nwell_overhang,
        }
    }
}

/// Spacing between shapes of two stacked devices.
fn spacing(a: Layer, b: Layer) -> Option<Coord> {
    let act = |l: Layer| l == sg13g2::ACTIV || l == NTAP;
    if act(a) && act(b) {
        return Some(rules::nm("Act.b"));
    }
    if a == sg13g2::GATPOLY && b == sg13g2::GATPOLY {
        return Some(rules::nm("Gat.b"));
    }
    if (a == sg13g2::GATPOLY && act(b)) || (b == sg13g2::GATPOLY && act(a)) {
        return Some(rules::nm("Gat.d"));
    }
    if a == sg13g2::CONT && b == sg13g2::CONT {
        return Some(rules::nm("Cnt.b"));
    }
    if a == sg13g2::METAL1 && b == sg13g2::METAL1 {
        return Some(rules::nm("M1.b"));
    }
    if (a == sg13g2::PSD && b == NTAP) || (b == sg13g2::PSD && a == NTAP) {
        return Some(rules::nm("pSD.d1"));
    }
    None
}

/// Largest shift (upward stacking: least shift) that keeps `block` clear of `placed`.
fn stack_offset(placed: &[Shape], block: &Block, upward: bool, start: Coord) -> Coord {
    let mut offset = start;
    for p in placed {
        for s in &block.shapes {
            let Some(space) = spacing(p.layer, s.layer) else {
                continue;
            };
            let x_gap = (s.rect.x0 - p.rect.x1).max(p.rect.x0 - s.rect.x1);
            if x_gap >= space {
                continue;
            }
            if upward {
                offset = offset.max(p.rect.y1 + space - s.rect.y0);
            } else {
                offset = offset.min(p.rect.y0 - space - s.rect.y1);
            }
        }
    }
    offset
}

fn round_up(value: Coord, step: Coord) -> Coord {
    (value + step - 1).div_euclid(step) * step
}

pub fn build(top: &Topology, profile: &Profile, option: &[Choice]) -> Result<Candidate, String> {
    let frame = Frame::new(profile);
    let row = profile.row_height;
    let nw_c = rules::nm("NW.c");
    let nw_d = rules::nm("NW.d");
    let nw_e = rules::nm("NW.e");
    let nw_f = rules::nm("NW.f");
    let gap = rules::nm("NW.b1");
    let rail_clear = rules::nm("M1.e");

    // devices drawn in their own frame, gate bar above
    let mut blocks = Vec::new();
    for (d, c) in top.devices.iter().zip(option) {
        if d.w % c.fingers as Coord != 0 || (d.w / c.fingers as Coord) % rules::nm("grid") != 0 {
            return Err(format!("{}: w does not split into {} fingers on the grid", d.name, c.fingers));
        }
        let (left, right) = if c.flip { (&d.d, &d.s) } else { (&d.s, &d.d) };
        let nets = MosNets { source: left, drain: right, gate: &d.g };
        let mut block = device::mos(c.fingers, d.w / c.fingers as Coord, d.l, d.is_pmos(), &nets)
            .map_err(|e| format!("{}: {e}", d.name))?;
        // gate bar toward the VDD rail: top in the lower tier, bottom in the upper
        let gate_up = (d.tier == Tier::Lower) == (c.gate == GateSide::In);
        if !gate_up {
            let active = block.active.unwrap();
            block = block.mirror_y((active.y0 + active.y1) / 2);
        }
        blocks.push(block);
    }

    // columns in x
    let lengths: Vec<Coord> = blocks.iter().map(|b| b.active.unwrap().width()).collect();
    let length = |k: usize| lengths[k];
    let widest = |column: Column| {
        top.devices
            .iter()
            .enumerate()
            .filter(|(_, d)| d.column == column)
            .map(|(k, _)| length(k))
            .max()
            .unwrap_or(0)
    };
    let island_width = widest(Column::Island)
        .max(device::active_length(1, rules::nm("Gat.a")))
        + 2 * nw_c;
    let left_gap = gap.max(widest(Column::Left) + 2 * nw_d);
    let right_gap = gap.max(widest(Column::Right) + 2 * nw_d);
    let island_x0 = frame.stub_depth + left_gap;
    let island_x1 = island_x0 + island_width;
    let width = round_up(island_x1 + right_gap + frame.stub_depth, profile.site_width);
    let pin_half = rules::nm("Mn.a") / 2;
    if VBIAS_X - pin_half < island_x0 || VBIAS_X + pin_half > island_x1 {
        return Err(format!(
            "VBIAS pin at x = {:.2} um is not over the island ({:.3} to {:.3} um)",
            VBIAS_X as f64 / 1000.0,
            island_x0 as f64 / 1000.0,
            island_x1 as f64 / 1000.0
        ));
    }
    for (k, d) in top.devices.iter().enumerate() {
        let x = match d.column {
            Column::Island => island_x0 + nw_c,
            Column::Left => island_x0 - nw_d - length(k),
            Column::Right => island_x1 + nw_d,
        };
        let active = blocks[k].active.unwrap();
        blocks[k] = blocks[k].translate(x - active.x0, 0);
    }

    // stack each column and tier outward from the VDD rail
    let mut placed: Vec<Shape> = Vec::new();
    let mut island_shapes: Vec<Shape> = Vec::new();
    for column in [Column::Left, Column::Island, Column::Right] {
        let mut stack_shapes: Vec<Shape> = Vec::new();
        for tier in [Tier::Lower, Tier::Upper] {
            let upward = tier == Tier::Upper;
            let mut tier_shapes: Vec<Shape> = Vec::new();
            for (k, d) in top.devices.iter().enumerate() {
                if d.column != column || d.tier != tier {
                    continue;
                }
                let block = &blocks[k];
                let m1 = block.extent(sg13g2::METAL1).unwrap();
                let start = if upward {
                    frame.vdd_rail.y1 + rail_clear - m1.y0
                } else {
                    frame.vdd_rail.y0 - rail_clear - m1.y1
                };
                let offset = stack_offset(&tier_shapes, block, upward, start);
                blocks[k] = block.translate(0, offset);
                tier_shapes.extend(blocks[k].shapes.iter().cloned());
            }
            stack_shapes.extend(tier_shapes);
        }
        if column == Column::Island {
            island_shapes = stack_shapes.clone();
        }
        placed.extend(stack_shapes);
    }

    // well tie at the top of the island stack
    let tap_length = island_width - 2 * nw_e;
    let mut tap = device::ntap(tap_length, "VBIAS").translate(island_x0 + nw_e, 0);
    let mut tap_keepout: Vec<Shape> = island_shapes.clone();
    if let Some(psd) = island_shapes
        .iter()
        .filter(|s| s.layer == sg13g2::PSD)
        .map(|s| s.rect)
        .reduce(|a, b| a.union(&b))
    {
        tap_keepout.push(Shape { layer: sg13g2::PSD, rect: psd, net: None });
    }
    let tap_m1 = tap.extent(sg13g2::METAL1).unwrap();
    let tap_start = frame.vdd_rail.y1 + rail_clear - tap_m1.y0;
    let tap_offset = stack_offset(&tap_keepout, &tap, true, tap_start);
    tap = tap.translate(0, tap_offset);
    placed.extend(tap.shapes.iter().cloned());

    // vertical limits
    let tie_activ_top = profile.tie_activ_y.1;
    let tie_psd_top = profile.tie_psd_y.1;
    let m1_floor = frame.rail_half + rail_clear;
    for (k, d) in top.devices.iter().enumerate() {
        let block = &blocks[k];
        let active = block.active.unwrap();
        let m1 = block.extent(sg13g2::METAL1).unwrap();
        let poly = block.extent(sg13g2::GATPOLY).unwrap();
        let floor = if d.is_pmos() {
            tie_activ_top + nw_f + nw_c
        } else {
            tie_psd_top + rules::nm("pSD.j")
        };
        let fits = active.y0 >= floor
            && active.y1 <= frame.height - floor
            && m1.y0 >= m1_floor
            && m1.y1 <= frame.height - m1_floor
            && poly.y0 >= tie_activ_top + rules::nm("Gat.d")
            && poly.y1 <= frame.height - tie_activ_top - rules::nm("Gat.d");
        if !fits {
            return Err(format!("{}: stack does not fit in the cell height", d.name));
        }
    }

    // island NWell and pSD
    let tap_active = tap.active.unwrap();
    let mut island = Rect::new(island_x0, tap_active.y0 - nw_e, island_x1, tap_active.y1 + nw_e);
    for (k, d) in top.devices.iter().enumerate() {
        if d.column == Column::Island {
            island = island.union(&blocks[k].active.unwrap().expand_xy(0, nw_c));
        }
    }
    island.x0 = island_x0;
    island.x1 = island_x1;
    if island.y0 < tie_activ_top + nw_f || island.y1 > frame.height - tie_activ_top - nw_f {
        return Err("island does not fit in the cell height".into());
    }

    let mut cell = Cell::new(top.cell.clone());
    let mut shapes: Vec<Shape> = Vec::new();
    for block in &blocks {
        for s in &block.shapes {
            if s.layer != sg13g2::PSD {
                shapes.push(s.clone());
            }
        }
    }
    shapes.extend(tap.shapes.iter().cloned());
    if let Some(psd) = blocks
        .iter()
        .zip(&top.devices)
        .filter(|(_, d)| d.is_pmos())
        .filter_map(|(b, _)| b.extent(sg13g2::PSD))
        .reduce(|a, b| a.union(&b))
    {
        if psd.gap(&tap_active) < rules::nm("pSD.d1") || psd.overlaps(&tap_active) {
            return Err("island pSD reaches the well tie".into());
        }
        shapes.push(Shape { layer: sg13g2::PSD, rect: psd, net: None });
    }
    cell.add(sg13g2::NWELL, island);

    // kit profile at both side edges, both rows
    let stub = Rect::new(-profile.nwell_overhang, profile.nwell_y.0, frame.stub_depth, profile.nwell_y.1);
    let stub = stub.union(&stub.mirror_y(row));
    let band = Rect::new(-profile.psd_overhang, profile.psd_y.0, frame.stub_depth, profile.psd_y.1);
    for r in [stub, stub.mirror_x(width / 2)] {
        cell.add(sg13g2::NWELL, r);
    }
    for r in [band, band.mirror_y(row)] {
        cell.add(sg13g2::PSD, r);
        cell.add(sg13g2::PSD, r.mirror_x(width / 2));
    }
    if island.x0 - stub.x1 < gap || (width - stub.x1) - island.x1 < gap {
        return Err("island closer than NW.b1 to the VDD NWell".into());
    }

    // substrate ties and rails
    let mut vss = Vec::new();
    let tie_at = |cell: &mut Cell, y: Coord, flip: bool| {
        let f = |r: Rect| if flip { r.mirror_y(y / 2) } else { r };
        cell.add(sg13g2::ACTIV, f(Rect::new(0, profile.tie_activ_y.0, width, profile.tie_activ_y.1)));
        cell.add(
            sg13g2::PSD,
            f(Rect::new(-profile.tie_psd_overhang, profile.tie_psd_y.0, width + profile.tie_psd_overhang, profile.tie_psd_y.1)),
        );
        let mut x = profile.tie_cont_x0;
        let size = profile.tie_cont_y.1 - profile.tie_cont_y.0;
        while x + size <= width - profile.tie_cont_x0 {
            cell.add(sg13g2::CONT, f(Rect::new(x, profile.tie_cont_y.0, x + size, profile.tie_cont_y.1)));
            x += profile.tie_cont_pitch;
        }
    };
    tie_at(&mut cell, 0, false);
    tie_at(&mut cell, frame.height, true);
    for y in [0, frame.height] {
        vss.push(Rect::new(0, y - frame.rail_half, width, y + frame.rail_half));
    }
    let vdd = vec![Rect::new(0, row - frame.rail_half, width, row + frame.rail_half)];
    let vbias = Rect::new(VBIAS_X - pin_half, 0, VBIAS_X + pin_half, frame.height);

    // routing
    let router = Router::new(width, frame.height);
    let mut fixed: Vec<Shape> = shapes.clone();
    for r in &vss {
        fixed.push(Shape { layer: sg13g2::METAL1, rect: *r, net: Some("VSS".into()) });
    }
    for r in &vdd {
        fixed.push(Shape { layer: sg13g2::METAL1, rect: *r, net: Some("VDD".into()) });
    }
    fixed.push(Shape { layer: sg13g2::METAL2, rect: vbias, net: Some("VBIAS".into()) });
    let rails = ["VDD", "VSS"];
    let mut nets: Vec<String> = Vec::new();
    for s in &shapes {
        if let Some(n) = &s.net {
            if !nets.contains(n) {
                nets.push(n.clone());
            }
        }
    }
    nets.sort_by_key(|n| {
        (
            if rails.contains(&n.as_str()) {
                2
            } else if n == "VBIAS" {
                1
            } else {
                0
            },
            n.clone(),
        )
    });
    let mut wires: Vec<Shape> = Vec::new();
    let mut cost = 0;
    for net in &nets {
        let is_tree = |s: &Shape| {
            s.net.as_deref() == Some(net.as_str())
                && ((rails.contains(&net.as_str()) && s.layer == sg13g2::METAL1 && s.rect.width() == width)
                    || (net == "VBIAS" && s.layer == sg13g2::METAL2))
        };
        let tree: Vec<Shape> = fixed.iter().filter(|s| is_tree(s)).cloned().collect();
        let terminals: Vec<Shape> = fixed
            .iter()
            .filter(|s| {
                s.net.as_deref() == Some(net.as_str()) && s.layer == sg13g2::METAL1 && !is_tree(s)
            })
            .cloned()
            .collect();
        let others: Vec<Shape> = fixed
            .iter()
            .chain(wires.iter())
            .filter(|s| s.net.as_deref() != Some(net.as_str()) && s.net.is_some())
            .cloned()
            .collect();
        let routed = router.route_net(net, &tree, &terminals, &others)?;
        cost += routed.cost;
        wires.extend(routed.shapes);
    }

    // close same-net gaps narrower than the spacing rule
    let mut all: Vec<Shape> = fixed.iter().chain(wires.iter()).cloned().collect();
    for (layer, space) in [(sg13g2::METAL1, rules::nm("M1.b")), (sg13g2::METAL2, rules::nm("Mn.b"))] {
        let fillers = notch_fillers(&all, layer, space);
        wires.extend(fillers.iter().cloned());
        all.extend(fillers);
    }

    // assembly
    for s in shapes.iter().chain(wires.iter()) {
        let layer = if s.layer == NTAP { sg13g2::ACTIV } else { s.layer };
        cell.add(layer, s.rect);
    }
    for r in vss.iter().chain(vdd.iter()) {
        cell.add(sg13g2::METAL1, *r);
        cell.add(sg13g2::METAL1_PIN, *r);
    }
    cell.add(sg13g2::METAL2, vbias);
    cell.add(sg13g2::METAL2_PIN, vbias);
    cell.label(sg13g2::METAL1_TEXT, "VDD", width / 2, row);
    for r in &vss {
        cell.label(sg13g2::METAL1_TEXT, "VSS", width / 2, (r.y0 + r.y1) / 2);
    }
    cell.label(sg13g2::METAL2_TEXT, "VBIAS", VBIAS_X, row);
    cell.add(sg13g2::PR_BOUNDARY, Rect::new(0, 0, width, frame.height));

    Ok(Candidate {
        option: option.to_vec(),
        width,
        height: frame.height,
        cell,
        pins: Pins { vdd, vss, vbias, signals: BTreeMap::new() },
        wire_cost: cost,
    })
}

/// Rectangles that bridge gaps below `space` between shapes of one net, where the bridge
/// keeps its spacing to every other net.
fn notch_fillers(shapes: &[Shape], layer: Layer, space: Coord) -> Vec<Shape> {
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
            let bridge = if x0 < x1 {
                Rect::new(x0, r.y1.min(s.y1), x1, r.y0.max(s.y0))
            } else if y0 < y1 {
                Rect::new(r.x1.min(s.x1), y0, r.x0.max(s.x0), y1)
            } else {
                Rect::new(r.x1.min(s.x1), r.y1.min(s.y1), r.x0.max(s.x0), r.y0.max(s.y0))
            };
            let clear = on
                .iter()
                .filter(|o| o.net != a.net)
                .all(|o| o.rect.gap(&bridge) >= space && !o.rect.overlaps(&bridge));
            if clear {
                fillers.push(Shape { layer, rect: bridge, net: a.net.clone() });
            }
        }
    }
    fillers
}
