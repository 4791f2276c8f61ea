//! Maze router on a 10 nm grid over Metal1 and Metal2, one net at a time.

use layout::{sg13g2, Coord, Layer, Rect};

use crate::device::Shape;

const STEP: Coord = 10;
const M1_STEP_COST: u32 = 1;
const M2_STEP_COST: u32 = 3;
const BEND_COST: u32 = 20;
const VIA_COST: u32 = 150;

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

fn m1_pad_half() -> Coord {
    via_half() + rules::nm("V1.c1")
}

/// Metal2 pads are sized by the Metal2 area rule, which also gives every side the endcap enclosure.
fn m2_pad_half() -> Coord {
    let side = (rules::nm2("Mn.d") as f64).sqrt().ceil() as Coord;
    (side + 9) / 10 * 5
}

fn m1_space(rect: &Rect) -> Coord {
    if rect.width().min(rect.height()) > rules::nm("M1.e_w") {
        rules::nm("M1.e")
    } else {
        rules::nm("M1.b")
    }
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

    /// Joins every terminal of `net` to its tree. `tree` holds the shapes the net starts
    /// from (rails, a pin); with no tree the first terminal starts it.
    pub fn route_net(
        &self,
        net: &str,
        tree: &[Shape],
        terminals: &[Shape],
        others: &[Shape],
    ) -> Result<Routed, String> {
        let planes = 2 * self.nx * self.ny;
        let mut wire_blocked = vec![false; planes];
        let mut via_blocked = vec![false; planes];
        for shape in others {
            let r = shape.rect;
            if shape.layer == sg13g2::METAL1 {
                let s = m1_space(&r);
                self.mark(&mut wire_blocked, Plane::M1, &r.expand(s + m1_half() - 1));
                self.mark(&mut via_blocked, Plane::M1, &r.expand(s + m1_pad_half() - 1));
            } else if shape.layer == sg13g2::METAL2 {
                let s = rules::nm("Mn.b");
                self.mark(&mut wire_blocked, Plane::M2, &r.expand(s + m2_half() - 1));
                self.mark(&mut via_blocked, Plane::M1, &r.expand(s + m2_pad_half() - 1));
            }
        }

        // keep inner wiring off the side edges and Metal2 off the top and bottom edges
        let m1_edge = self.side_margin_m1 + m1_half();
        let m2_edge = self.side_margin_m2 + m2_half();
        let m2_end = self.end_margin_m2 + m2_half();
        let pad_edge = (self.side_margin_m1 + m1_pad_half()).max(self.side_margin_m2 + m2_pad_half());
        let pad_end = self.end_margin_m2 + m2_pad_half();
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
            let (path, cost) = self
                .search(&connected, &pending, &wire_blocked, &via_blocked)
                .ok_or_else(|| {
                    format!(
                        "net {net}: no route to {} terminal(s), first at ({:.3}, {:.3}) um",
                        pending.len(),
                        pending[0].rect.x0 as f64 / 1000.0,
                        pending[0].rect.y0 as f64 / 1000.0
                    )
                })?;
            total += cost as u64;
            let shapes = self.path_shapes(&path, net);
            connected.extend(shapes.iter().cloned());
            added.extend(shapes);
        }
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
        // the wire square must lie inside the shape, so a joint never narrows below the wire
        let half = if plane == Plane::M1 { m1_half() } else { m2_half() };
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
    ) -> Option<(Vec<usize>, u32)> {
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
                if ni < 0 || nj < 0 || ni >= self.nx as isize || nj >= self.ny as isize {
                    continue;
                }
                let next = plane * plane_size + nj as usize * self.nx + ni as usize;
                if wire_blocked[next] {
                    continue;
                }
                let bend = if axis != 2 && axis != move_axis { BEND_COST } else { 0 };
                let nd = d + step + bend;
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
                    let nd = d + VIA_COST;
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
            let (layer, half) = if plane == 0 {
                (sg13g2::METAL1, m1_half())
            } else {
                (sg13g2::METAL2, m2_half())
            };
            push(layer, Rect::new(x, y, xe, ye).expand(half));
            if end + 1 < path.len() {
                let (p2, _, _) = point(path[end + 1]);
                if p2 != plane {
                    let via = Rect::new(xe, ye, xe, ye);
                    push(sg13g2::VIA1, via.expand(via_half()));
                    push(sg13g2::METAL1, via.expand(m1_pad_half()));
                    push(sg13g2::METAL2, via.expand(m2_pad_half()));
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
        let routed = router.route_net("N", &[], &[a.clone(), b.clone()], &[wall.clone()]).unwrap();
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
        let error = router.route_net("N", &[], &[a, b], &ring).unwrap_err();
        assert!(error.starts_with("net N: no route"), "{error}");
    }
}
