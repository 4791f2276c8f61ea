//! Maze router on a 20 nm grid over Metal1 and Metal2.

use std::collections::BTreeMap;

use layout::{sg13g2, Coord, Layer, Rect};

use crate::device::Shape;

const STEP: Coord = 20;
const M1_STEP_COST: u32 = 1;
const M2_STEP_COST: u32 = 1;
const BEND_COST: u32 = 20;
const VIA_COST: u32 = 80;
/// Extra cost of a step near a terminal of a net still to be routed, and the room kept.
const ACCESS_COST: u32 = 4;
const ACCESS_HALO: Coord = 200;
/// Searches again of one net after a path put two vias too close.
const VIA_REPAIRS: usize = 30;
/// Margin of the first search window around the pieces of a net.
const SEARCH_MARGIN: Coord = 1500;

pub struct Router {
    pub width: Coord,
    pub height: Coord,
    /// Least distance of inner wires from the side edges, so abutted cells keep their spacing.
    pub side_margin_m1: Coord,
    pub side_margin_m2: Coord,
    /// Least distance of inner Metal2 from the top and bottom edges.
    pub end_margin_m2: Coord,
    nx: usize,
    ny: usize,
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Plane {
    M1 = 0,
    M2 = 1,
}

fn m1_half() -> Coord {
    rules::nm("M1.a") / 2
}

fn m2_half() -> Coord {
    rules::nm("Mn.a") / 2
}

fn via_half() -> Coord {
    rules::nm("V1.a") / 2
}

/// Half sizes of the Metal1 pad of a via: the least enclosure across, the endcap along y.
pub fn m1_pad() -> (Coord, Coord) {
    (via_half() + rules::nm("V1.c"), via_half() + rules::nm("V1.c1"))
}

/// Half sizes of the Metal2 pad of a via, upright like the Metal1 pad, so that vias on
/// neighbouring gates keep their spacing. The kit's rule file has no Mn.c1, so the endcap
/// is V1.c1, the same 0.05 um.
pub fn m2_pad() -> (Coord, Coord) {
    (via_half() + rules::nm("Mn.c"), via_half() + rules::nm("V1.c1"))
}

/// Metal1 spacing to `rect`: M1.e to wide metal such as the rails, else M1.b.
pub fn m1_space(rect: &Rect) -> Coord {
    if rect.width().min(rect.height()) > rules::nm("M1.e_w") {
        rules::nm("M1.e")
    } else {
        rules::nm("M1.b")
    }
}

/// Costs added to a search, per grid node of either plane.
pub struct Extra {
    pub step: Vec<u32>,
    /// Per Metal1 node, for a via there.
    pub via: Vec<u32>,
}

#[derive(Debug)]
pub struct Routed {
    pub shapes: Vec<Shape>,
    pub cost: u64,
}

impl Router {
    pub fn new(width: Coord, height: Coord) -> Router {
        Router {
            width,
            height,
            side_margin_m1: rules::nm("M1.b"),
            side_margin_m2: rules::nm("Mn.b"),
            end_margin_m2: rules::nm("Mn.b"),
            nx: (width / STEP) as usize + 1,
            ny: (height / STEP) as usize + 1,
        }
    }

    fn index(&self, plane: Plane, i: usize, j: usize) -> usize {
        (plane as usize * self.ny + j) * self.nx + i
    }

    /// Grid nodes of one plane inside a rectangle; none for an inverted one.
    fn nodes(&self, plane: Plane, r: &Rect) -> Vec<usize> {
        let i0 = (r.x0 + STEP - 1).div_euclid(STEP).max(0);
        let j0 = (r.y0 + STEP - 1).div_euclid(STEP).max(0);
        let i1 = r.x1.div_euclid(STEP).min(self.nx as Coord - 1);
        let j1 = r.y1.div_euclid(STEP).min(self.ny as Coord - 1);
        let mut nodes = Vec::new();
        for j in j0..=j1 {
            for i in i0..=i1 {
                nodes.push(self.index(plane, i as usize, j as usize));
            }
        }
        nodes
    }

    fn mark(&self, map: &mut [bool], plane: Plane, r: &Rect) {
        for k in self.nodes(plane, r) {
            map[k] = true;
        }
    }

    /// Extra costs that add nothing.
    pub fn no_extra(&self) -> Extra {
        let planes = 2 * self.nx * self.ny;
        Extra { step: vec![0; planes], via: vec![0; planes] }
    }

    /// Adds `cost` where a wire or a via of another net would come too close to `shape`,
    /// widened by `room`.
    pub fn add_cost(&self, extra: &mut Extra, shape: &Shape, room: Coord, cost: u32) {
        let r = shape.rect.expand(room);
        let (plane, wire, pad) = if shape.layer == sg13g2::METAL1 {
            let s = m1_space(&shape.rect);
            (Plane::M1, s + m1_half() - 1, (s + m1_pad().0 - 1, s + m1_pad().1 - 1))
        } else if shape.layer == sg13g2::METAL2 {
            let s = rules::nm("Mn.b");
            (Plane::M2, s + m2_half() - 1, (s + m2_pad().0 - 1, s + m2_pad().1 - 1))
        } else {
            return;
        };
        for k in self.nodes(plane, &r.expand(wire)) {
            extra.step[k] += cost;
        }
        for k in self.nodes(Plane::M1, &r.expand_xy(pad.0, pad.1)) {
            extra.via[k] += cost;
        }
    }

    /// Joins every terminal of `net` to its tree. `tree` holds the shapes the net starts
    /// from (rails, a pin); with no tree the first terminal starts it. `others` block, and
    /// `extra` adds to the cost of each step and via.
    pub fn route_net(
        &self,
        net: &str,
        tree: &[Shape],
        terminals: &[Shape],
        others: &[Shape],
        extra: &Extra,
    ) -> Result<Routed, String> {
        let planes = 2 * self.nx * self.ny;
        let mut wire_blocked = vec![false; planes];
        let mut via_blocked = vec![false; planes];
        for shape in others {
            let r = shape.rect;
            if shape.layer == sg13g2::METAL1 {
                let s = m1_space(&r);
                self.mark(&mut wire_blocked, Plane::M1, &r.expand(s + m1_half() - 1));
                self.mark(&mut via_blocked, Plane::M1, &r.expand_xy(s + m1_pad().0 - 1, s + m1_pad().1 - 1));
            } else if shape.layer == sg13g2::METAL2 {
                let s = rules::nm("Mn.b");
                self.mark(&mut wire_blocked, Plane::M2, &r.expand(s + m2_half() - 1));
                self.mark(&mut via_blocked, Plane::M1, &r.expand_xy(s + m2_pad().0 - 1, s + m2_pad().1 - 1));
            }
        }

        // keep inner wiring off the side edges and Metal2 off the top and bottom edges
        let m1_edge = self.side_margin_m1 + m1_half();
        let m2_edge = self.side_margin_m2 + m2_half();
        let m2_end = self.end_margin_m2 + m2_half();
        let pad_edge = (self.side_margin_m1 + m1_pad().0).max(self.side_margin_m2 + m2_pad().0);
        let pad_end = self.end_margin_m2 + m2_pad().1;
        for j in 0..self.ny {
            for i in 0..self.nx {
                let x = i as Coord * STEP;
                let y = j as Coord * STEP;
                if x < m1_edge || x > self.width - m1_edge {
                    wire_blocked[self.index(Plane::M1, i, j)] = true;
                }
                if x < m2_edge || x > self.width - m2_edge || y < m2_end || y > self.height - m2_end {
                    wire_blocked[self.index(Plane::M2, i, j)] = true;
                }
                if x < pad_edge || x > self.width - pad_edge || y < pad_end || y > self.height - pad_end {
                    via_blocked[self.index(Plane::M1, i, j)] = true;
                }
            }
        }

        let mut connected: Vec<Shape> = tree.to_vec();
        let mut pending: Vec<Shape> = terminals.to_vec();
        if connected.is_empty() {
            if pending.is_empty() {
                return Ok(Routed { shapes: Vec::new(), cost: 0 });
            }
            connected.push(pending.remove(0));
        }
        let mut added = Vec::new();
        let mut total = 0u64;
        let mut repairs = 0;
        loop {
            // terminals that already touch the tree
            let mut moved = true;
            while moved {
                moved = false;
                if let Some(k) = pending.iter().position(|t| {
                    connected
                        .iter()
                        .any(|c| c.layer == t.layer && c.rect.touches(&t.rect))
                }) {
                    connected.push(pending.remove(k));
                    moved = true;
                }
            }
            if pending.is_empty() {
                break;
            }
            // first within a window around the pieces, then over the whole cell
            let reach = connected.iter().chain(&pending).map(|s| s.rect).reduce(|a, b| a.union(&b)).unwrap();
            let (path, cost) = self
                .search(&connected, &pending, &wire_blocked, &via_blocked, extra, Some(reach.expand(SEARCH_MARGIN)))
                .or_else(|| self.search(&connected, &pending, &wire_blocked, &via_blocked, extra, None))
                .ok_or_else(|| {
                    format!(
                        "net {net}: no route to {} terminal(s), first at ({:.3}, {:.3}) um",
                        pending.len(),
                        pending[0].rect.x0 as f64 / 1000.0,
                        pending[0].rect.y0 as f64 / 1000.0
                    )
                })?;
            let shapes = self.path_shapes(&path, net);

            // two vias of one path closer than V1.b: keep vias off the second and search again
            let vias: Vec<&Rect> = shapes.iter().filter(|s| s.layer == sg13g2::VIA1).map(|s| &s.rect).collect();
            let close = vias.iter().enumerate().find_map(|(i, a)| {
                vias[i + 1..].iter().find(|b| a != *b && a.gap(b) < rules::nm("V1.b")).map(|b| (**a, **b))
            });
            if let Some((first, second)) = close {
                repairs += 1;
                if repairs <= VIA_REPAIRS {
                    for k in self.nodes(Plane::M1, &first.expand(rules::nm("V1.b") + via_half() - 1)) {
                        via_blocked[k] = true;
                    }
                    for k in self.nodes(Plane::M1, &second.expand(via_half() - 1)) {
                        via_blocked[k] = true;
                    }
                    continue;
                }
            }
            total += cost as u64;

            // a later via of this net lands on this one or keeps V1.b from it
            for via in shapes.iter().filter(|s| s.layer == sg13g2::VIA1) {
                let centre = Rect::new(0, 0, 0, 0).translate((via.rect.x0 + via.rect.x1) / 2, (via.rect.y0 + via.rect.y1) / 2);
                for k in self.nodes(Plane::M1, &via.rect.expand(rules::nm("V1.b") + via_half() - 1)) {
                    via_blocked[k] = true;
                }
                for k in self.nodes(Plane::M1, &centre) {
                    via_blocked[k] = false;
                }
            }
            connected.extend(shapes.iter().cloned());
            added.extend(shapes);
        }

        // a via taken twice is drawn once
        let mut seen = Vec::new();
        added.retain(|s| s.layer != sg13g2::VIA1 || {
            let fresh = !seen.contains(&s.rect);
            seen.push(s.rect);
            fresh
        });
        Ok(Routed { shapes: added, cost: total })
    }

    fn plane_of(layer: Layer) -> Option<Plane> {
        if layer == sg13g2::METAL1 {
            Some(Plane::M1)
        } else if layer == sg13g2::METAL2 {
            Some(Plane::M2)
        } else {
            None
        }
    }

    fn nodes_in(&self, shape: &Shape) -> Vec<usize> {
        let Some(plane) = Self::plane_of(shape.layer) else {
            return Vec::new();
        };
        // The wire square may stand out of the shape by half a grid step, so that a shape
        // whose centre falls between grid lines is reached; the joint never narrows below
        // the wire.
        let half = if plane == Plane::M1 { m1_half() } else { m2_half() } - STEP / 2;
        let s = shape.rect;
        let r = Rect { x0: s.x0 + half, y0: s.y0 + half, x1: s.x1 - half, y1: s.y1 - half };
        self.nodes(plane, &r)
    }

    fn search(
        &self,
        sources: &[Shape],
        targets: &[Shape],
        wire_blocked: &[bool],
        via_blocked: &[bool],
        extra: &Extra,
        window: Option<Rect>,
    ) -> Option<(Vec<usize>, u32)> {
        let inside = |i: isize, j: isize| {
            window.is_none_or(|w| w.contains(i as Coord * STEP, j as Coord * STEP))
        };
        // state = node * 3 + axis: 0 horizontal, 1 vertical, 2 start or after a via
        const NONE: u32 = u32::MAX;
        let planes = 2 * self.nx * self.ny;
        let plane_size = self.nx * self.ny;
        let mut dist = vec![NONE; planes * 3];
        let mut from = vec![NONE; planes * 3];
        let mut is_target = vec![false; planes];
        for t in targets {
            for n in self.nodes_in(t) {
                if !wire_blocked[n] {
                    is_target[n] = true;
                }
            }
        }

        // A* on a bucket queue; the Manhattan distance to the nearest target at the
        // Metal1 step cost is a consistent estimate
        let goals: Vec<Rect> = targets.iter().map(|t| t.rect).collect();
        let estimate = |node: usize| -> u32 {
            let rest = node % plane_size;
            let x = (rest % self.nx) as Coord * STEP;
            let y = (rest / self.nx) as Coord * STEP;
            goals
                .iter()
                .map(|g| {
                    let dx = (g.x0 - x).max(x - g.x1).max(0);
                    let dy = (g.y0 - y).max(y - g.y1).max(0);
                    ((dx + dy) / STEP) as u32 * M1_STEP_COST
                })
                .min()
                .unwrap_or(0)
        };
        let mut buckets: Vec<Vec<u32>> = Vec::new();
        let push = |buckets: &mut Vec<Vec<u32>>, f: u32, state: usize| {
            let f = f as usize;
            if buckets.len() <= f {
                buckets.resize_with(f + 1, Vec::new);
            }
            buckets[f].push(state as u32);
        };
        for s in sources {
            for n in self.nodes_in(s) {
                if !wire_blocked[n] && dist[n * 3 + 2] != 0 {
                    dist[n * 3 + 2] = 0;
                    push(&mut buckets, estimate(n), n * 3 + 2);
                }
            }
        }
        let mut f = 0;
        while f < buckets.len() {
            let Some(state) = buckets[f].pop() else {
                f += 1;
                continue;
            };
            let state = state as usize;
            let node = state / 3;
            let d = dist[state];
            if d + estimate(node) != f as u32 {
                continue;
            }
            let axis = state % 3;
            if is_target[node] {
                let mut path = vec![node];
                let mut s = state;
                while from[s] != NONE {
                    s = from[s] as usize;
                    if *path.last().unwrap() != s / 3 {
                        path.push(s / 3);
                    }
                }
                path.reverse();
                return Some((path, d));
            }
            let plane = node / plane_size;
            let rest = node % plane_size;
            let j = rest / self.nx;
            let i = rest % self.nx;
            let step = if plane == 0 { M1_STEP_COST } else { M2_STEP_COST };
            let moves: [(isize, isize, usize); 4] = [(1, 0, 0), (-1, 0, 0), (0, 1, 1), (0, -1, 1)];
            for (di, dj, move_axis) in moves {
                let ni = i as isize + di;
                let nj = j as isize + dj;
                if ni < 0 || nj < 0 || ni >= self.nx as isize || nj >= self.ny as isize || !inside(ni, nj) {
                    continue;
                }
                let next = plane * plane_size + nj as usize * self.nx + ni as usize;
                if wire_blocked[next] {
                    continue;
                }
                let bend = if axis != 2 && axis != move_axis { BEND_COST } else { 0 };
                let nd = d + step + bend + extra.step[next];
                let ns = next * 3 + move_axis;
                if nd < dist[ns] {
                    dist[ns] = nd;
                    from[ns] = state as u32;
                    push(&mut buckets, nd + estimate(next), ns);
                }
            }
            // via to the other plane
            if !via_blocked[rest] {
                let other = if plane == 0 { plane_size + rest } else { rest };
                if !wire_blocked[other] {
                    let nd = d + VIA_COST + extra.via[rest] + extra.step[other];
                    let ns = other * 3 + 2;
                    if nd < dist[ns] {
                        dist[ns] = nd;
                        from[ns] = state as u32;
                        push(&mut buckets, nd + estimate(other), ns);
                    }
                }
            }
        }
        None
    }

    fn path_shapes(&self, path: &[usize], net: &str) -> Vec<Shape> {
        let plane_size = self.nx * self.ny;
        let point = |n: usize| {
            let rest = n % plane_size;
            (
                n / plane_size,
                (rest % self.nx) as Coord * STEP,
                (rest / self.nx) as Coord * STEP,
            )
        };
        let mut shapes = Vec::new();
        let mut push = |layer: Layer, rect: Rect| {
            shapes.push(Shape {
                layer,
                rect,
                net: Some(net.to_string()),
            })
        };
        let mut k = 0;
        while k < path.len() {
            let (plane, x, y) = point(path[k]);
            // straight run on one plane
            let mut end = k;
            while end + 1 < path.len() {
                let (p2, x2, y2) = point(path[end + 1]);
                let (_, x1, y1) = point(path[end]);
                let (_, x0, y0) = point(path[k]);
                let straight = p2 == plane && ((x2 == x1 && x1 == x0) || (y2 == y1 && y1 == y0));
                if !straight {
                    break;
                }
                end += 1;
            }
            let (_, xe, ye) = point(path[end]);
            let (layer, half, pad, least) = if plane == 0 {
                (sg13g2::METAL1, m1_half(), m1_pad(), rules::nm2("M1.d"))
            } else {
                (sg13g2::METAL2, m2_half(), m2_pad(), rules::nm2("Mn.d"))
            };
            let mut run = Rect::new(x, y, xe, ye).expand(half);

            // a straight hop between two vias meets the area rule by itself
            let via_before = k > 0 && point(path[k - 1]).0 != plane;
            let via_after = end + 1 < path.len() && point(path[end + 1]).0 != plane;
            if via_before && via_after {
                let outline = run.union(&Rect::new(x, y, x, y).expand_xy(pad.0, pad.1)).union(&Rect::new(xe, ye, xe, ye).expand_xy(pad.0, pad.1));
                if outline.area() < least {
                    if run.width() >= run.height() {
                        let grow = ((least + outline.height() - 1) / outline.height() - outline.width() + 19) / 20 * 10;
                        run = run.expand_xy(grow, 0);
                    } else {
                        let grow = ((least + outline.width() - 1) / outline.width() - outline.height() + 19) / 20 * 10;
                        run = run.expand_xy(0, grow);
                    }
                }
            }
            push(layer, run);
            if end + 1 < path.len() {
                let (p2, _, _) = point(path[end + 1]);
                if p2 != plane {
                    let via = Rect::new(xe, ye, xe, ye);
                    push(sg13g2::VIA1, via.expand(via_half()));
                    push(sg13g2::METAL1, via.expand_xy(m1_pad().0, m1_pad().1));
                    push(sg13g2::METAL2, via.expand_xy(m2_pad().0, m2_pad().1));
                    k = end + 1;
                    continue;
                }
            }
            if end == k {
                k += 1;
            } else {
                k = end;
                if k + 1 >= path.len() {
                    break;
                }
            }
        }
        shapes
    }
}

/// Rounds of negotiation before the routing of a cell gives up.
const ROUNDS: usize = 40;
/// Cost of a node that another net's wiring uses, in the first round; it doubles each
/// round up to the limit.
const SHARED_COST: u32 = 8;
const SHARED_LIMIT: u32 = 3000;
/// Cost added to each node of a conflict after every round.
const HISTORY_COST: u32 = 60;

/// Routes every net of a cell by negotiation: each round routes every net with the other
/// nets' wiring as a cost, not a wall, and the nodes where two nets still clash grow
/// dearer, until no clash is left. Fixed shapes of other nets always block. The rails and
/// the VBIAS pin are the trees their nets start from.
pub fn route_cell(width: Coord, height: Coord, fixed: &[Shape]) -> Result<Routed, String> {
    let router = Router::new(width, height);
    let rails = ["VDD", "VSS"];
    let mut nets: Vec<String> = Vec::new();
    for s in fixed {
        if let Some(n) = &s.net {
            if !nets.contains(n) {
                nets.push(n.clone());
            }
        }
    }
    nets.sort_by_key(|n| {
        let rank = if rails.contains(&n.as_str()) {
            2
        } else if n == "VBIAS" {
            1
        } else {
            0
        };
        (rank, n.clone())
    });
    let is_tree = |net: &str, s: &Shape| {
        s.net.as_deref() == Some(net)
            && ((rails.contains(&net) && s.layer == sg13g2::METAL1 && s.rect.width() == width)
                || (net == "VBIAS" && s.layer == sg13g2::METAL2))
    };

    let mut wires: BTreeMap<String, Routed> = BTreeMap::new();
    let mut history = router.no_extra();
    let mut clashes = Vec::new();
    for round in 0..ROUNDS {
        let shared = (SHARED_COST << round.min(16)).min(SHARED_LIMIT);
        for (k, net) in nets.iter().enumerate() {
            wires.remove(net);
            let tree: Vec<Shape> = fixed.iter().filter(|s| is_tree(net, s)).cloned().collect();
            let terminals: Vec<Shape> = fixed
                .iter()
                .filter(|s| s.net.as_deref() == Some(net.as_str()) && s.layer == sg13g2::METAL1 && !is_tree(net, s))
                .cloned()
                .collect();
            let others: Vec<Shape> = fixed
                .iter()
                .filter(|s| s.net.as_deref() != Some(net.as_str()) && s.net.is_some())
                .cloned()
                .collect();

            // other nets' wiring, history, and room at the terminals of nets still to come
            let mut extra = Extra { step: history.step.clone(), via: history.via.clone() };
            for routed in wires.values() {
                for shape in &routed.shapes {
                    router.add_cost(&mut extra, shape, 0, shared);
                }
            }
            if round == 0 {
                for shape in fixed.iter().filter(|s| {
                    s.layer == sg13g2::METAL1 && s.net.as_ref().is_some_and(|n| nets[k + 1..].contains(n))
                }) {
                    router.add_cost(&mut extra, shape, ACCESS_HALO, ACCESS_COST);
                }
            }
            wires.insert(net.clone(), router.route_net(net, &tree, &terminals, &others, &extra)?);
        }

        clashes = clashes_between(&wires);
        if clashes.is_empty() {
            let cost = wires.values().map(|r| r.cost).sum();
            let shapes = wires.into_values().flat_map(|r| r.shapes).collect();
            return Ok(Routed { shapes, cost });
        }
        for (a, b) in &clashes {
            for shape in [a, b] {
                router.add_cost(&mut history, shape, 0, HISTORY_COST);
            }
        }
    }
    let (a, b) = &clashes[0];
    Err(format!(
        "{} clashes left after {ROUNDS} rounds of routing, first between {} and {} at ({:.3}, {:.3}) um",
        clashes.len(),
        a.net.as_deref().unwrap_or("?"),
        b.net.as_deref().unwrap_or("?"),
        a.rect.x0 as f64 / 1000.0,
        a.rect.y0 as f64 / 1000.0
    ))
}

/// Pairs of wires of two nets on one metal closer than their spacing.
fn clashes_between(wires: &BTreeMap<String, Routed>) -> Vec<(Shape, Shape)> {
    let all: Vec<&Shape> = wires.values().flat_map(|r| &r.shapes).collect();
    let mut clashes = Vec::new();
    for (i, a) in all.iter().enumerate() {
        for b in &all[i + 1..] {
            if a.layer != b.layer || a.net == b.net {
                continue;
            }
            let space = if a.layer == sg13g2::METAL1 {
                m1_space(&a.rect).max(m1_space(&b.rect))
            } else if a.layer == sg13g2::METAL2 {
                rules::nm("Mn.b")
            } else {
                rules::nm("V1.b")
            };
            if a.rect.overlaps(&b.rect) || a.rect.gap(&b.rect) < space {
                clashes.push(((*a).clone(), (*b).clone()));
            }
        }
    }
    clashes
}

#[cfg(test)]
mod tests {
    use super::*;

    fn m1(net: &str, rect: Rect) -> Shape {
        Shape { layer: sg13g2::METAL1, rect, net: Some(net.into()) }
    }

    #[test]
    fn joins_two_straps_around_an_obstacle() {
        let router = Router::new(4800, 4000);
        let a = m1("N", Rect::new(1000, 500, 1160, 1500));
        let b = m1("N", Rect::new(3000, 500, 3160, 1500));
        let wall = m1("X", Rect::new(2000, 0, 2160, 2500));
        let routed = router.route_net("N", &[], &[a.clone(), b.clone()], &[wall.clone()], &router.no_extra()).unwrap();
        assert!(!routed.shapes.is_empty());
        for s in routed.shapes.iter().filter(|s| s.layer == sg13g2::METAL1) {
            assert!(s.rect.gap(&wall.rect) >= rules::nm("M1.b"), "{:?}", s.rect);
            assert!(s.rect.width().min(s.rect.height()) >= rules::nm("M1.a"));
        }
    }

    #[test]
    fn enclosed_terminal_fails() {
        let router = Router::new(4800, 4000);
        let a = m1("N", Rect::new(1000, 500, 1160, 1500));
        let b = m1("N", Rect::new(3000, 1800, 3160, 2200));
        let ring = vec![
            m1("X", Rect::new(2500, 1300, 3700, 1460)),
            m1("X", Rect::new(2500, 2540, 3700, 2700)),
            m1("X", Rect::new(2500, 1300, 2660, 2700)),
            m1("X", Rect::new(3540, 1300, 3700, 2700)),
            Shape { layer: sg13g2::METAL2, rect: Rect::new(0, 0, 4800, 4000), net: Some("Y".into()) },
        ];
        let error = router.route_net("N", &[], &[a, b], &ring, &router.no_extra()).unwrap_err();
        assert!(error.starts_with("net N: no route"), "{error}");
    }

    #[test]
    fn crossing_nets_keep_their_spacing() {
        // A runs left to right and B bottom to top through the same point
        let fixed = vec![
            m1("A", Rect::new(600, 1800, 760, 2400)),
            m1("A", Rect::new(4200, 1800, 4360, 2400)),
            m1("B", Rect::new(2400, 400, 2960, 560)),
            m1("B", Rect::new(2400, 3600, 2960, 3760)),
        ];
        let routed = route_cell(4800, 4200, &fixed).unwrap();
        let all: Vec<&Shape> = fixed.iter().chain(&routed.shapes).collect();
        for (i, a) in all.iter().enumerate() {
            for b in &all[i + 1..] {
                if a.net != b.net && a.layer == b.layer && a.layer != sg13g2::VIA1 {
                    let space = if a.layer == sg13g2::METAL1 { rules::nm("M1.b") } else { rules::nm("Mn.b") };
                    assert!(a.rect.gap(&b.rect) >= space && !a.rect.overlaps(&b.rect), "{a:?} {b:?}");
                }
            }
        }
        assert!(routed.shapes.iter().any(|s| s.layer == sg13g2::VIA1));
    }

    #[test]
    fn vias_on_neighbouring_gates_keep_their_spacing() {
        // gate bars 0.51 um apart, as across a shared diffusion
        let m2 = Rect::new(0, 0, 0, 0).expand_xy(m2_pad().0, m2_pad().1);
        let m1 = Rect::new(0, 0, 0, 0).expand_xy(m1_pad().0, m1_pad().1);
        assert!(m2.gap(&m2.translate(510, 0)) >= rules::nm("Mn.b") + STEP);
        assert!(m1.gap(&m1.translate(510, 0)) >= rules::nm("M1.b") + STEP);
    }
}
