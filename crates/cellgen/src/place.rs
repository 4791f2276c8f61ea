//! Placement: one strip per column and tier, the island, the edge well and the well ties.

use std::collections::BTreeMap;

use layout::{sg13g2, Coord, Layer, Rect};

use crate::device::{self, Block, Shape, StripDevice, NTAP};
use crate::frame::Frame;
use crate::topology::{Column, Tier, Topology};

/// VBIAS pin centre, from the cell's left edge.
pub const VBIAS_X: Coord = 2400;
/// Groups up to this size are placed in every order; larger ones as a greedy chain.
pub const ORDER_LIMIT: usize = 6;
/// Arrangements of one group kept for the wiring estimate.
const KEPT_ARRANGEMENTS: usize = 64;
/// Activ of the edge well to the right cell edge: half of Act.b, rounded up to the 10 nm
/// routing grid, so two cells abut. The kit's row cells keep at least 0.11 um.
pub const EDGE_CLEAR: Coord = 110;
/// Inset of the VBIAS tie from the island edge. A horizontal gate bar of a PWell column
/// reaches 0.20 um over the island, and the tie's Metal1 keeps M1.b from it.
const TAP_INSET: Coord = 360;
/// Island NWell from the cell's top and bottom edges: half of NW.b1, so the islands of two
/// ipso cells stacked on other VBIAS nets keep NW.b1 in either flip.
pub const ISLAND_MARGIN: Coord = 900;
/// The kit's deck draws an implied nBuLay under NWell wider than 2.99 um both ways (NWell
/// sized by -1.495 um and back), which brings NBL.c and NBL.d between islands.
pub const NBULAY_WIDTH: Coord = 2990;
/// Wiring estimate of a terminal that cannot take a via at the cell edge.
const EDGE_TERMINAL_COST: Coord = 10_000;

#[derive(Clone, Debug)]
pub struct Placement {
    pub width: Coord,
    pub island: (Coord, Coord),
    /// Left edge of the widened right edge well, if any PMOS has bulk VDD.
    pub edge_well: Option<Coord>,
    /// Device, tie and contact shapes; Metal1 carries its net.
    pub shapes: Vec<Shape>,
    pub island_well: Rect,
    /// Activ of each device, in topology order.
    pub actives: Vec<Rect>,
    /// ThickGateOx region around every thick-oxide device, if any.
    pub thick_oxide: Option<Rect>,
    /// Wiring estimate: half perimeters, and distances to rails and the VBIAS pin.
    pub estimate: u64,
}

struct Group {
    column: Column,
    tier: Tier,
    outer: bool,
    pmos: bool,
    thick: bool,
    horizontal: bool,
    /// Device index and its two diffusion orders.
    devices: Vec<(usize, [StripDevice; 2])>,
    /// Orders and flips with the most shared diffusions and the shortest strip.
    arrangements: Vec<Vec<(usize, bool)>>,
    /// Active extent across the column.
    extent: Coord,
}

impl Group {
    fn strip_devices(&self, arrangement: &[(usize, bool)]) -> Vec<StripDevice> {
        arrangement
            .iter()
            .map(|&(k, flip)| self.devices[k].1[flip as usize].clone())
            .collect()
    }

    /// Gate bar sides the placer tries. Vertical gates take either side. A horizontal stack
    /// turns its bars away from the island, which leaves the Metal1 beside the island
    /// strips free for their own wiring.
    fn sides(&self) -> Vec<bool> {
        if self.horizontal {
            vec![false]
        } else {
            vec![true, false]
        }
    }

    fn name(&self) -> String {
        let name = place_name(self.column, self.tier);
        if self.outer {
            name + ".outer"
        } else {
            name
        }
    }
}

fn shared_count(devices: &[StripDevice]) -> usize {
    devices.windows(2).filter(|p| device::shares(&p[0], &p[1])).count()
}

fn permutations(n: usize) -> Vec<Vec<usize>> {
    if n == 0 {
        return vec![Vec::new()];
    }
    let mut all = Vec::new();
    for rest in permutations(n - 1) {
        for at in 0..=rest.len() {
            let mut p = rest.clone();
            p.insert(at, n - 1);
            all.push(p);
        }
    }
    all
}

/// Every order and flip for a small group, a greedy chain from every start for a large one.
fn arrangements(devices: &[(usize, [StripDevice; 2])]) -> Vec<Vec<(usize, bool)>> {
    let n = devices.len();
    let mut all: Vec<Vec<(usize, bool)>> = Vec::new();
    if n <= ORDER_LIMIT {
        for order in permutations(n) {
            for flips in 0..(1u32 << n) {
                all.push(order.iter().map(|&k| (k, flips >> k & 1 == 1)).collect());
            }
        }
    } else {
        for start in 0..n {
            for flip in [false, true] {
                let mut chain = vec![(start, flip)];
                while chain.len() < n {
                    let (last, last_flip) = *chain.last().unwrap();
                    let tail = &devices[last].1[last_flip as usize];
                    let unused = (0..n).filter(|k| !chain.iter().any(|(c, _)| c == k));
                    let next = unused
                        .clone()
                        .flat_map(|k| [(k, false), (k, true)])
                        .find(|&(k, f)| device::shares(tail, &devices[k].1[f as usize]))
                        .or_else(|| unused.map(|k| (k, false)).next())
                        .unwrap();
                    chain.push(next);
                }
                all.push(chain);
            }
        }
    }
    let strip = |a: &Vec<(usize, bool)>| -> Vec<StripDevice> {
        a.iter().map(|&(k, f)| devices[k].1[f as usize].clone()).collect()
    };
    let score = |a: &Vec<(usize, bool)>| {
        let s = strip(a);
        (std::cmp::Reverse(shared_count(&s)), device::strip_length(&s))
    };
    let best = all.iter().map(score).min().unwrap();
    all.into_iter().filter(|a| score(a) == best).take(KEPT_ARRANGEMENTS).collect()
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

/// Whether two sets of shapes come closer than their spacing anywhere.
fn clashes(a: &[Shape], b: &[Shape]) -> bool {
    a.iter().any(|s| {
        b.iter().any(|p| spacing(s.layer, p.layer).is_some_and(|space| s.rect.overlaps(&p.rect) || s.rect.gap(&p.rect) < space))
    })
}

/// Spacing between shapes of two stacked blocks.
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

fn round_up(value: Coord, step: Coord) -> Coord {
    (value + step - 1).div_euclid(step) * step
}

/// Column geometry in x.
struct Columns {
    width: Coord,
    island: (Coord, Coord),
    edge_well: Option<Coord>,
    /// The kit's NWell overhang beyond the side edge.
    stub_overhang: Coord,
    /// NMOS Activ to NWell in each PWell column.
    left_margin: Coord,
    right_margin: Coord,
}

/// NMOS Activ to NWell in a PWell column: NW.d1 where the column holds thick oxide.
fn well_margin(groups: &[Group], column: Column) -> Coord {
    if groups.iter().any(|g| g.column == column && g.thick) {
        rules::nm("NW.d1")
    } else {
        rules::nm("NW.d")
    }
}

impl Columns {
    fn new(groups: &[Group], frame: &Frame, spare: Coord) -> Result<Columns, String> {
        let gap = rules::nm("NW.b1");
        let nw_c = rules::nm("NW.c");
        let site = frame.profile.site_width;
        let widest = |column: Column| groups.iter().filter(|g| g.column == column).map(|g| g.extent).max();
        let left_margin = well_margin(groups, Column::Left);
        let right_margin = well_margin(groups, Column::Right);

        let island_x0 = frame.stub_depth + gap.max(widest(Column::Left).unwrap_or(0) + 2 * left_margin);
        let island_strip = widest(Column::Island).unwrap_or(0).max(device::active_length(1, rules::nm("Gat.a")));
        let island_x1 = island_x0 + island_strip + 2 * nw_c;
        if island_x1 - island_x0 >= NBULAY_WIDTH {
            return Err(format!(
                "island {:.3} um wide would draw an implied nBuLay (NWell of {:.2} um or more)",
                (island_x1 - island_x0) as f64 / 1000.0,
                NBULAY_WIDTH as f64 / 1000.0
            ));
        }
        let pin_half = rules::nm("Mn.a") / 2;
        if VBIAS_X - pin_half < island_x0 || VBIAS_X + pin_half > island_x1 {
            return Err(format!(
                "VBIAS pin at x = {:.2} um is not over the island ({:.3} to {:.3} um)",
                VBIAS_X as f64 / 1000.0,
                island_x0 as f64 / 1000.0,
                island_x1 as f64 / 1000.0
            ));
        }
        let right_end = island_x1 + gap.max(widest(Column::Right).unwrap_or(0) + 2 * right_margin) + spare * site;
        let (width, edge_well) = match widest(Column::Edge) {
            Some(edge) => {
                // rounding up to whole sites widens the right gap, where the wiring runs
                let width = round_up(right_end + nw_c + edge + EDGE_CLEAR, site);
                (width, Some(width - EDGE_CLEAR - edge - nw_c))
            }
            None => (round_up(right_end + frame.stub_depth, site), None),
        };
        Ok(Columns {
            width,
            island: (island_x0, island_x1),
            edge_well,
            stub_overhang: frame.profile.nwell_overhang,
            left_margin,
            right_margin,
        })
    }

    /// Where the Activ of a strip goes in x: its left edge, or its right edge for the left
    /// column and the edge well. A right strip is centred in its gap, so that wiring runs on
    /// both sides of it.
    fn anchor(&self, column: Column, extent: Coord) -> (Coord, bool) {
        let nw_c = rules::nm("NW.c");
        match column {
            Column::Left => (self.island.0 - self.left_margin, false),
            Column::Island => (self.island.0 + nw_c, true),
            Column::Right => {
                let margin = self.right_margin;
                let gap_end = self.edge_well.unwrap_or(self.width - rules::nm("NW.a") + self.stub_overhang);
                let spare = (gap_end - self.island.1 - 2 * margin - extent).max(0);
                (self.island.1 + margin + spare / 2 / 10 * 10, true)
            }
            Column::Edge => (self.width - EDGE_CLEAR, false),
        }
    }
}

/// Places every device for one set of finger counts, with the right gap `spare` sites
/// wider than it needs to be.
pub fn place(top: &Topology, frame: &Frame, fingers: &[u32], spare: u32) -> Result<Placement, String> {
    let groups = groups(top, fingers)?;
    let columns = Columns::new(&groups, frame, spare as Coord)?;

    // ties that strips keep clear of
    let mut keepouts: BTreeMap<Column, Vec<Shape>> = BTreeMap::new();
    if let Some(x) = columns.edge_well {
        keepouts.insert(Column::Edge, frame.vdd_tie(x, columns.width));
    }

    // first arrangement that fits, the strips under the rail first, because the strips of
    // their column stack against them; then two passes of the wiring estimate
    // an outer strip stacks against the inner strip of its tier
    let mut stacked_on = keepouts.clone();
    let mut chosen: Vec<Option<Block>> = vec![None; groups.len()];
    let inner_of = |g: usize| {
        let group = &groups[g];
        (0..groups.len()).find(|&k| {
            group.outer && !groups[k].outer && groups[k].column == group.column && groups[k].tier == group.tier
        })
    };
    let base = |g: usize, stacked_on: &BTreeMap<Column, Vec<Shape>>, chosen: &[Option<Block>]| {
        let mut shapes = stacked_on.get(&groups[g].column).cloned().unwrap_or_default();
        if let Some(inner) = inner_of(g).and_then(|k| chosen[k].as_ref()) {
            shapes.extend(inner.shapes.iter().cloned());
        }
        BTreeMap::from([(groups[g].column, shapes)])
    };
    let order: Vec<usize> = (0..groups.len())
        .filter(|&g| groups[g].tier == Tier::Rail)
        .chain((0..groups.len()).filter(|&g| groups[g].tier != Tier::Rail && !groups[g].outer))
        .chain((0..groups.len()).filter(|&g| groups[g].outer))
        .collect();
    let options = |g: usize| {
        let group = &groups[g];
        group.arrangements.iter().flat_map(move |a| group.sides().into_iter().map(move |toward| (a, toward)))
    };
    for g in order {
        let group = &groups[g];
        let against = base(g, &stacked_on, &chosen);
        let mut first = options(g).find_map(|(a, toward)| draw(group, a, toward, &columns, frame, &against).ok());

        // an outer strip that does not fit tries the inner strip's other arrangements
        if let (None, Some(inner)) = (&first, inner_of(g)) {
            for (a, toward) in options(inner) {
                let Ok(inner_block) = draw(&groups[inner], a, toward, &columns, frame, &base(inner, &stacked_on, &chosen)) else {
                    continue;
                };
                let mut trial = chosen.clone();
                trial[inner] = Some(inner_block);
                let against = base(g, &stacked_on, &trial);
                first = options(g).find_map(|(a, toward)| draw(group, a, toward, &columns, frame, &against).ok());
                if first.is_some() {
                    chosen = trial;
                    break;
                }
            }
        }
        match first {
            Some(block) => {
                if group.tier == Tier::Rail {
                    stacked_on.entry(group.column).or_default().extend(block.shapes.iter().cloned());
                }
                chosen[g] = Some(block);
            }
            None => {
                let a = &group.arrangements[0];
                return Err(draw(group, a, true, &columns, frame, &against).unwrap_err());
            }
        }
    }
    let outline = |b: &Block| {
        let mut rects: Vec<(Layer, Rect)> = b.shapes.iter().map(|s| (s.layer, s.rect)).collect();
        rects.sort();
        rects
    };
    for _ in 0..2 {
        for (g, group) in groups.iter().enumerate() {
            // a strip under the rail keeps its outline, which its column is stacked against
            let fixed = (group.tier == Tier::Rail).then(|| outline(chosen[g].as_ref().unwrap()));
            let against = base(g, &stacked_on, &chosen);
            let neighbours: Vec<Shape> = (0..groups.len())
                .filter(|&k| k != g && groups[k].column == group.column && groups[k].tier == group.tier)
                .flat_map(|k| chosen[k].iter().flat_map(|b| b.shapes.iter().cloned()))
                .collect();
            let mut best: Option<(u64, Block)> = chosen[g].clone().map(|b| (u64::MAX, b));
            for a in &group.arrangements {
                for toward in group.sides() {
                    let Ok(block) = draw(group, a, toward, &columns, frame, &against) else {
                        continue;
                    };
                    if fixed.as_ref().is_some_and(|f| *f != outline(&block)) || clashes(&block.shapes, &neighbours) {
                        continue;
                    }
                    let others = chosen.iter().enumerate().filter(|(k, _)| *k != g).flat_map(|(_, b)| b.as_ref());
                    let shapes: Vec<&Shape> = others.flat_map(|b| &b.shapes).chain(&block.shapes).collect();
                    let cost = estimate(&shapes, frame, columns.width);
                    if best.as_ref().is_none_or(|(c, _)| cost < *c) {
                        best = Some((cost, block));
                    }
                }
            }
            chosen[g] = best.map(|(_, b)| b);
        }
    }
    let blocks: Vec<Block> = chosen.into_iter().map(Option::unwrap).collect();

    // device Activ in topology order
    let mut actives = vec![Rect::new(0, 0, 0, 0); top.devices.len()];
    let mut shapes: Vec<Shape> = Vec::new();
    for (group, block) in groups.iter().zip(&blocks) {
        for (k, part) in block.parts.iter().enumerate() {
            actives[group.devices[block.order[k]].0] = *part;
        }
        shapes.extend(block.shapes.iter().cloned());
    }
    for ties in keepouts.values() {
        shapes.extend(ties.iter().cloned());
    }

    // island tie at the top of the island, clear of the upper strip
    let (island_x0, island_x1) = columns.island;
    let island_top = frame.height - ISLAND_MARGIN;
    let mut tap = device::ntap(island_x1 - island_x0 - 2 * TAP_INSET, "VBIAS").translate(island_x0 + TAP_INSET, 0);
    let island_shapes: Vec<Shape> = groups
        .iter()
        .zip(&blocks)
        .filter(|(g, _)| g.column == Column::Island)
        .flat_map(|(_, b)| b.shapes.iter().cloned())
        .collect();
    let tap_start = island_top - rules::nm("NW.e") - tap.active.unwrap().y1;
    tap = tap.translate(0, stack_offset(&island_shapes, &tap, true, tap_start));
    if tap.active.unwrap().y1 + rules::nm("NW.e") > island_top {
        tap = tap_beside(&tap, &island_shapes, tap_start)?;
    }
    shapes.extend(tap.shapes.iter().cloned());

    // island NWell
    let tap_active = tap.active.unwrap();
    let nw_c = rules::nm("NW.c");
    let mut island = tap_active.expand(rules::nm("NW.e"));
    for (group, block) in groups.iter().zip(&blocks) {
        if group.column == Column::Island {
            island = island.union(&block.active.unwrap().expand_xy(0, nw_c));
        }
    }
    island.x0 = island_x0;
    island.x1 = island_x1;
    if island.y0 < frame.height - island_top || island.y1 > island_top {
        return Err("island does not fit in the cell height".into());
    }

    let thick_oxide = thick_oxide(top, &groups, &blocks, &actives, frame)?;
    let all: Vec<&Shape> = shapes.iter().collect();
    Ok(Placement {
        width: columns.width,
        island: columns.island,
        edge_well: columns.edge_well,
        estimate: estimate(&all, frame, columns.width),
        shapes,
        island_well: island,
        actives,
        thick_oxide,
    })
}

/// The island tie at the top of the island, shortened to the longest stretch that the
/// island's strips leave free there, for an outer strip that reaches the top. It keeps at
/// least two contacts, so that its Metal1 meets M1.d.
fn tap_beside(full: &Block, island: &[Shape], y: Coord) -> Result<Block, String> {
    let net = full.shapes.iter().find(|s| s.layer == sg13g2::METAL1).and_then(|s| s.net.clone()).unwrap();
    let band = full.active.unwrap();
    let band = Rect::new(band.x0, y, band.x1, y + band.height());
    let mut blocked: Vec<(Coord, Coord)> = Vec::new();
    for s in island {
        let space = [NTAP, sg13g2::CONT, sg13g2::METAL1].iter().filter_map(|&l| spacing(s.layer, l)).max();
        let Some(space) = space else { continue };
        let y_gap = (s.rect.y0 - band.y1).max(band.y0 - s.rect.y1);
        if y_gap < space {
            blocked.push((s.rect.x0 - space, s.rect.x1 + space));
        }
    }
    blocked.sort();
    let mut best = (0, 0);
    let mut x = band.x0;
    for (b0, b1) in blocked.iter().chain([&(band.x1, band.x1)]) {
        let end = (*b0).min(band.x1);
        if end - x > best.1 - best.0 {
            best = (x, end);
        }
        x = x.max(*b1);
    }
    let least = 2 * rules::nm("Cnt.c") + 2 * rules::nm("Cnt.a") + rules::nm("Cnt.b");
    let x0 = (best.0 + 9).div_euclid(10) * 10;
    let length = (best.1 - x0).div_euclid(10) * 10;
    if length < least {
        return Err(format!("no room for the island tie beside the outer strip ({:.2} um free, {:.2} um needed)", length as f64 / 1000.0, least as f64 / 1000.0));
    }
    Ok(device::ntap(length, &net).translate(x0, y))
}

/// One ThickGateOx rectangle around the thick-oxide devices: TGO.a beyond their Activ and
/// TGO.c beyond their gates, at least TGO.f wide. Every thin-oxide Activ, tie included,
/// keeps TGO.b from it and every thin-oxide gate TGO.d.
fn thick_oxide(
    top: &Topology,
    groups: &[Group],
    blocks: &[Block],
    actives: &[Rect],
    frame: &Frame,
) -> Result<Option<Rect>, String> {
    let gates = |block: &Block| -> Vec<Rect> {
        let poly: Vec<Rect> = block.shapes.iter().filter(|s| s.layer == sg13g2::GATPOLY).map(|s| s.rect).collect();
        block.parts.iter().flat_map(|a| poly.iter().filter_map(move |p| p.intersection(a))).collect()
    };
    let mut region: Option<Rect> = None;
    for (_, block) in groups.iter().zip(blocks).filter(|(g, _)| g.thick) {
        let mut around: Vec<Rect> = block.parts.iter().map(|a| a.expand(rules::nm("TGO.a"))).collect();
        around.extend(gates(block).iter().map(|g| g.expand(rules::nm("TGO.c"))));
        for r in around {
            region = Some(region.map_or(r, |u| u.union(&r)));
        }
    }
    let Some(mut region) = region else {
        return Ok(None);
    };
    let least = rules::nm("TGO.f");
    let grow = |lo: Coord, hi: Coord| {
        let short = (least - (hi - lo)).max(0);
        (lo - (short + 9) / 10 * 5, hi + (short + 9) / 10 * 5)
    };
    (region.x0, region.x1) = grow(region.x0, region.x1);
    (region.y0, region.y1) = grow(region.y0, region.y1);

    let thin: Vec<(String, Rect)> = top
        .devices
        .iter()
        .zip(actives)
        .filter(|(d, _)| !d.is_thick())
        .map(|(d, a)| (d.name.clone(), *a))
        .collect();
    let thin_gates: Vec<Rect> =
        groups.iter().zip(blocks).filter(|(g, _)| !g.thick).flat_map(|(_, b)| gates(b)).collect();
    let tie = frame.profile.tie_activ_y.1;
    thin_oxide_clearance(&region, &thin, &thin_gates, (tie, frame.height - tie))?;
    Ok(Some(region))
}

/// Every thin-oxide Activ keeps TGO.b from the ThickGateOx region and every thin-oxide gate
/// TGO.d. `ties` are the top of the lower substrate tie and the bottom of the upper one.
pub fn thin_oxide_clearance(region: &Rect, actives: &[(String, Rect)], gates: &[Rect], ties: (Coord, Coord)) -> Result<(), String> {
    let gap = |r: &Rect| if r.overlaps(region) { 0 } else { r.gap(region) };
    let too_near = |what: &str, rule: &str, gap: Coord| {
        format!(
            "{what} is {:.3} um from the ThickGateOx region, less than {rule} ({:.2} um)",
            gap as f64 / 1000.0,
            rules::um(rule)
        )
    };
    for (name, active) in actives {
        if gap(active) < rules::nm("TGO.b") {
            return Err(too_near(&format!("device {name}: thin-oxide Activ"), "TGO.b", gap(active)));
        }
    }
    if let Some(gate) = gates.iter().find(|g| gap(g) < rules::nm("TGO.d")) {
        return Err(too_near("a thin-oxide gate", "TGO.d", gap(gate)));
    }
    let tie_gap = (region.y0 - ties.0).min(ties.1 - region.y1);
    if tie_gap < rules::nm("TGO.b") {
        return Err(too_near("the substrate tie", "TGO.b", tie_gap));
    }
    Ok(())
}

fn groups(top: &Topology, fingers: &[u32]) -> Result<Vec<Group>, String> {
    let mut by_place: BTreeMap<(Column, Tier, bool), Vec<usize>> = BTreeMap::new();
    for (k, d) in top.devices.iter().enumerate() {
        by_place.entry((d.column, d.tier, d.outer)).or_default().push(k);
    }
    if let Some((column, tier, _)) = by_place.keys().find(|(c, t, outer)| *outer && !by_place.contains_key(&(*c, *t, false))) {
        return Err(format!("{}.outer: an outer strip needs an inner one in its tier", place_name(*column, *tier)));
    }
    let mut groups = Vec::new();
    for ((column, tier, outer), members) in by_place {
        let mut devices = Vec::new();
        for &k in &members {
            let d = &top.devices[k];
            let nf = fingers[k] as Coord;
            if d.w % nf != 0 || (d.w / nf) % rules::nm("grid") != 0 {
                return Err(format!("{}: w does not split into {nf} fingers on the grid", d.name));
            }
            let make = |first: &str, second: &str| StripDevice {
                nf: fingers[k],
                finger_w: d.w / nf,
                l: d.l,
                gate: d.g.clone(),
                first: first.into(),
                second: second.into(),
            };
            devices.push((k, [make(&d.s, &d.d), make(&d.d, &d.s)]));
        }
        let thick = top.devices[members[0]].is_thick();
        if let Some(&other) = members.iter().find(|&&k| top.devices[k].is_thick() != thick) {
            return Err(format!(
                "{}: {} and {} mix thin and thick oxide in one strip",
                place_name(column, tier),
                top.devices[members[0]].name,
                top.devices[other].name
            ));
        }
        let arrangements = arrangements(&devices);
        let first: Vec<StripDevice> =
            arrangements[0].iter().map(|&(k, f)| devices[k].1[f as usize].clone()).collect();
        let length = device::strip_length(&first);
        let tallest = first.iter().map(|d| d.finger_w).max().unwrap();

        // The left column holds one vertical finger or a horizontal stack, and a strip longer
        // than the Activ room of a minimal gap turns horizontal in either gap. A strip under
        // the rail is always horizontal.
        let thick_column = by_place_thick(top, column);
        let margin = if thick_column { rules::nm("NW.d1") } else { rules::nm("NW.d") };
        let gap_active = rules::nm("NW.b1") - 2 * margin;
        let horizontal = match column {
            _ if tier == Tier::Rail => true,
            Column::Left => !(devices.len() == 1 && devices[0].1[0].nf == 1 && length <= gap_active),
            Column::Right => length > gap_active && tallest < length,
            Column::Island | Column::Edge => false,
        };
        let extent = if horizontal { tallest } else { length };
        let pmos = top.devices[members[0]].is_pmos();
        groups.push(Group { column, tier, outer, pmos, thick, horizontal, devices, arrangements, extent });
    }
    Ok(groups)
}

fn by_place_thick(top: &Topology, column: Column) -> bool {
    top.devices.iter().any(|d| d.column == column && d.is_thick())
}

fn place_name(column: Column, tier: Tier) -> String {
    let column = match column {
        Column::Left => "left",
        Column::Island => "island",
        Column::Right => "right",
        Column::Edge => "edge",
    };
    let tier = match tier {
        Tier::Lower => "lower",
        Tier::Upper => "upper",
        Tier::Rail => "rail",
    };
    format!("{column}.{tier}")
}

/// Draws a group in one arrangement, with its gate bars toward the VDD rail (vertical gates)
/// or toward the island (horizontal gates) if `toward`, and stacks it against the VDD rail.
fn draw(
    group: &Group,
    arrangement: &[(usize, bool)],
    toward: bool,
    columns: &Columns,
    frame: &Frame,
    keepouts: &BTreeMap<Column, Vec<Shape>>,
) -> Result<Block, String> {
    let devices = group.strip_devices(arrangement);
    let mut block = device::strip(&devices, group.pmos).map_err(|e| format!("{}: {e}", group.name()))?;
    block.order = arrangement.iter().map(|&(k, _)| k).collect();
    let upper = group.tier == Tier::Upper;
    if group.horizontal {
        block = block.transpose();
        let bars_right = (group.column == Column::Left) == toward;
        if !bars_right {
            block = block.mirror_x(0);
        }
    } else if upper == toward {
        block = block.mirror_y(0);
    }

    // x from the column anchor
    let active = block.active.unwrap();
    let (anchor, left_edge) = columns.anchor(group.column, group.extent);
    let dx = if left_edge { anchor - active.x0 } else { anchor - active.x1 };
    block = block.translate(dx, 0);

    // y against the VDD rail, or centred under it
    if group.tier == Tier::Rail {
        let active = block.active.unwrap();
        block = block.translate(0, frame.row - (active.y0 + active.y1) / 2 / 5 * 5);
        fits(group, &block, frame)?;
        return Ok(block);
    }
    let m1 = block.extent(sg13g2::METAL1).unwrap();
    let clear = rules::nm("M1.e");
    let start = if upper { frame.vdd_rail.y1 + clear - m1.y0 } else { frame.vdd_rail.y0 - clear - m1.y1 };
    let none = Vec::new();
    let placed = keepouts.get(&group.column).unwrap_or(&none);

    // An outer island strip slides along the island to the x where it stacks nearest the
    // rail, so that its gates can pass between the gate ends of the inner strip.
    let slide = if group.outer && group.column == Column::Island {
        (columns.island.1 - columns.island.0 - 2 * rules::nm("NW.c") - group.extent).max(0)
    } else {
        0
    };
    let mut best: Option<(Coord, Coord)> = None;
    for shift in (0..=slide).step_by(10) {
        let offset = stack_offset(placed, &block.translate(shift, 0), upper, start);
        let nearer = best.is_none_or(|(o, _)| if upper { offset < o } else { offset > o });
        if nearer {
            best = Some((offset, shift));
        }
    }
    let (offset, shift) = best.unwrap();
    block = block.translate(shift, offset);
    fits(group, &block, frame)?;
    Ok(block)
}

/// Vertical limits of a placed strip: wells, ties and rails.
fn fits(group: &Group, block: &Block, frame: &Frame) -> Result<(), String> {
    let p = frame.profile;
    let height = frame.height;
    let nw_c = rules::nm("NW.c");
    let active = block.active.unwrap();
    let m1 = block.extent(sg13g2::METAL1).unwrap();
    let poly = block.extent(sg13g2::GATPOLY).unwrap();
    let (floor, ceiling) = match group.column {
        Column::Island => (ISLAND_MARGIN + nw_c, height - ISLAND_MARGIN - nw_c),
        Column::Edge => {
            let band = frame.nwell_band();
            (band.0 + nw_c, band.1 - nw_c)
        }
        Column::Left | Column::Right if group.thick => {
            let floor = (p.tie_psd_y.1 + rules::nm("pSD.j1"))
                .max(p.tie_activ_y.1 + rules::nm("TGO.b") + rules::nm("TGO.a"));
            (floor, height - floor)
        }
        Column::Left | Column::Right => {
            let floor = p.tie_psd_y.1 + rules::nm("pSD.j");
            (floor, height - floor)
        }
    };
    // only VDD may reach the rail, as a gate bar under it
    let rail = frame.vdd_rail;
    let clear_of_rail = block.shapes.iter().filter(|s| s.layer == sg13g2::METAL1 && s.net.as_deref() != Some("VDD")).all(|s| {
        s.rect.y1 <= rail.y0 - rules::nm("M1.e") || s.rect.y0 >= rail.y1 + rules::nm("M1.e")
    });
    let m1_floor = crate::frame::RAIL_HALF + rules::nm("M1.e");
    let poly_floor = p.tie_activ_y.1 + rules::nm("Gat.d");
    let fits = active.y0 >= floor
        && active.y1 <= ceiling
        && m1.y0 >= m1_floor
        && m1.y1 <= height - m1_floor
        && poly.y0 >= poly_floor
        && poly.y1 <= height - poly_floor
        && clear_of_rail;
    if fits {
        Ok(())
    } else {
        Err(format!("{}: strip does not fit in the cell height", group.name()))
    }
}

/// Half perimeter of each inner net, and for VDD, VSS and VBIAS the distance of each
/// terminal to its rail or pin. An inner terminal too near a side edge or the VBIAS pin
/// for a Via1 pad can leave only on Metal1, so it costs as much as a long wire.
pub fn estimate(shapes: &[&Shape], frame: &Frame, width: Coord) -> u64 {
    let via_edge = rules::nm("Mn.b") + crate::route::m2_pad().0;
    let mut nets: BTreeMap<&str, Vec<(Coord, Coord)>> = BTreeMap::new();
    let mut total: Coord = 0;
    for s in shapes.iter().filter(|s| s.layer == sg13g2::METAL1) {
        if let Some(net) = &s.net {
            let centre = ((s.rect.x0 + s.rect.x1) / 2, (s.rect.y0 + s.rect.y1) / 2);
            let near_pin = (centre.0 - VBIAS_X).abs() < via_edge + rules::nm("Mn.a") / 2;
            if !matches!(net.as_str(), "VDD" | "VSS" | "VBIAS")
                && (centre.0 < via_edge || centre.0 > width - via_edge || near_pin)
            {
                total += EDGE_TERMINAL_COST;
            }
            nets.entry(net).or_default().push(centre);
        }
    }
    for (net, points) in &nets {
        total += match *net {
            "VDD" => points.iter().map(|p| (p.1 - frame.row).abs()).sum(),
            "VSS" => points.iter().map(|p| p.1.min(frame.height - p.1)).sum(),
            "VBIAS" => points.iter().map(|p| (p.0 - VBIAS_X).abs()).sum(),
            _ => {
                let xs = points.iter().map(|p| p.0);
                let ys = points.iter().map(|p| p.1);
                xs.clone().max().unwrap() - xs.min().unwrap() + ys.clone().max().unwrap() - ys.min().unwrap()
            }
        };
    }
    total as u64
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pair(first: (&str, &str), second: (&str, &str)) -> Vec<(usize, [StripDevice; 2])> {
        let make = |k: usize, (s, d): (&str, &str)| {
            let device = |a: &str, b: &str| StripDevice {
                nf: 1,
                finger_w: 740,
                l: 130,
                gate: format!("G{k}"),
                first: a.into(),
                second: b.into(),
            };
            (k, [device(s, d), device(d, s)])
        };
        vec![make(0, first), make(1, second)]
    }

    #[test]
    fn shared_diffusion_wins_in_either_order() {
        // NAND pull-down given top first and bottom first
        for devices in [pair(("NS", "ND"), ("VSS", "NS")), pair(("VSS", "NS"), ("NS", "ND"))] {
            let kept = arrangements(&devices);
            assert!(!kept.is_empty());
            for a in kept {
                let strip: Vec<StripDevice> = a.iter().map(|&(k, f)| devices[k].1[f as usize].clone()).collect();
                assert_eq!(shared_count(&strip), 1);
                assert_eq!(device::strip_length(&strip), 1320);
            }
        }
    }

    // a thick-oxide region of 1 by 2 um with its lower edge 1 um above the lower tie
    fn region() -> Rect {
        Rect::new(5000, 1150, 6000, 3150)
    }

    const TIES: (Coord, Coord) = (150, 7410);

    #[test]
    fn thin_activ_at_tgo_b_is_kept_and_nearer_is_refused() {
        let b = rules::nm("TGO.b");
        let at = Rect::new(6000 + b, 2000, 6500 + b, 2300);
        assert!(thin_oxide_clearance(&region(), &[("MX".into(), at)], &[], TIES).is_ok());
        let near = at.translate(-5, 0);
        let message = thin_oxide_clearance(&region(), &[("MX".into(), near)], &[], TIES).unwrap_err();
        assert!(message.contains("device MX: thin-oxide Activ is 0.265 um") && message.contains("TGO.b (0.27 um)"), "{message}");
    }

    #[test]
    fn thin_gate_needs_tgo_d() {
        let d = rules::nm("TGO.d");
        let gate = Rect::new(4870 - d, 2000, 5000 - d, 2300);
        assert!(thin_oxide_clearance(&region(), &[], &[gate], TIES).is_ok());
        let message = thin_oxide_clearance(&region(), &[], &[gate.translate(5, 0)], TIES).unwrap_err();
        assert!(message.contains("thin-oxide gate is 0.335 um") && message.contains("TGO.d"), "{message}");
    }

    #[test]
    fn nearer_tie_decides_in_either_row() {
        let b = rules::nm("TGO.b");
        let low = Rect::new(5000, 150 + b - 5, 6000, 3150);
        let high = Rect::new(5000, 4000, 6000, 7410 - b + 5);
        for r in [low, high] {
            let message = thin_oxide_clearance(&r, &[], &[], TIES).unwrap_err();
            assert!(message.contains("substrate tie is 0.265 um"), "{message}");
        }
        assert!(thin_oxide_clearance(&Rect::new(5000, 150 + b, 6000, 7410 - b), &[], &[], TIES).is_ok());
    }

    #[test]
    fn no_shared_net_keeps_every_order() {
        let devices = pair(("A", "B"), ("C", "D"));
        let kept = arrangements(&devices);
        assert_eq!(kept.len(), 8);
        assert!(kept.iter().all(|a| {
            let strip: Vec<StripDevice> = a.iter().map(|&(k, f)| devices[k].1[f as usize].clone()).collect();
            shared_count(&strip) == 0
        }));
    }
}
