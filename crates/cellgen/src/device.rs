//! MOS device geometry: fingers side by side, gates vertical, one gate contact bar.

use layout::{sg13g2, Coord, Layer, Rect};

/// Spacing-only layer for the n+ Activ of a well tie (drawn as Activ).
pub const NTAP: Layer = Layer::new(-1, 0);

#[derive(Clone, Debug)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A placed or unplaced group of shapes; terminals are the M1 shapes the router joins.
#[derive(Clone, Debug, Default)]
pub struct Block {
    pub shapes: Vec<Shape>,
    pub active: Option<Rect>,
}

impl Block {
    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: net.map(str::to_string),
        });
    }

    pub fn translate(&self, dx: Coord, dy: Coord) -> Block {
        Block {
            shapes: self
                .shapes
                .iter()
                .map(|s| Shape {
                    rect: s.rect.translate(dx, dy),
                    ..s.clone()
                })
                .collect(),
            active: self.active.map(|r| r.translate(dx, dy)),
        }
    }

    pub fn mirror_y(&self, axis: Coord) -> Block {
        Block {
            shapes: self
                .shapes
                .iter()
                .map(|s| Shape {
                    rect: s.rect.mirror_y(axis),
                    ..s.clone()
                })
                .collect(),
            active: self.active.map(|r| r.mirror_y(axis)),
        }
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    pub fn extent(&self, layer: Layer) -> Option<Rect> {
        self.shapes
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
    }
}

/// Contact centres along a span, centred, at the contact pitch.
fn contact_positions(from: Coord, to: Coord) -> Vec<Coord> {
    let size = rules::nm("Cnt.a");
    let pitch = size + rules::nm("Cnt.b");
    let span = to - from;
    if span < size {
        return Vec::new();
    }
    let count = (span - size) / pitch + 1;
    let used = size + (count - 1) * pitch;
    let start = from + (span - used) / 2 / 5 * 5;
    (0..count).map(|k| start + size / 2 + k * pitch).collect()
}

/// Active length in x of a device with nf fingers of gate length l.
pub fn active_length(nf: u32, l: Coord) -> Coord {
    let c = rules::nm("Cnt.a");
    let enclosure = rules::nm("Cnt.c");
    let to_gate = rules::nm("Cnt.f");
    let nf = nf as Coord;
    2 * (enclosure + c + to_gate) + nf * l + (nf - 1) * (2 * to_gate + c)
}

pub struct MosNets<'a> {
    pub source: &'a str,
    pub drain: &'a str,
    pub gate: &'a str,
}

/// Draws a device with its active at (0, 0) and its gate contact above the active.
/// Diffusions alternate source, drain, source from the left.
pub fn mos(nf: u32, finger_w: Coord, l: Coord, pmos: bool, nets: &MosNets) -> Result<Block, String> {
    let c = rules::nm("Cnt.a");
    let enclosure = rules::nm("Cnt.c");
    let to_gate = rules::nm("Cnt.f");
    let endcap = rules::nm("Gat.c");
    let poly_to_active = rules::nm("Gat.d");
    let poly_cont_to_active = rules::nm("Cnt.e");
    let poly_enclosure = rules::nm("Cnt.d");
    let m1_endcap = rules::nm("M1.c1");
    let m1_space = rules::nm("M1.b");
    let m1_area = rules::nm2("M1.d");

    let pitch = l + 2 * to_gate + c;
    let length = active_length(nf, l);
    let mut block = Block::default();
    let active = Rect::new(0, 0, length, finger_w);
    block.active = Some(active);
    block.add(sg13g2::ACTIV, active, None);
    if pmos {
        block.add(
            sg13g2::PSD,
            active.expand_xy(rules::nm("pSD.c"), rules::nm("pSD.i")),
            None,
        );
    }

    // gate contact bar above the active
    let cont_y0 = finger_w + poly_cont_to_active;
    let bar = Rect::new(
        0,
        cont_y0,
        0,
        cont_y0 + c,
    );
    let gate_x = |k: Coord| enclosure + c + to_gate + k * pitch;
    let first_centre = gate_x(0) + l / 2;
    let last_centre = gate_x(nf as Coord - 1) + l / 2;
    let poly_half = c / 2 + poly_enclosure;
    let poly_bar = Rect::new(
        first_centre - poly_half,
        bar.y0 - poly_enclosure,
        last_centre + poly_half,
        bar.y1 + poly_enclosure,
    );
    if poly_bar.y0 - finger_w < poly_to_active {
        return Err("gate contact too close to the active".into());
    }
    block.add(sg13g2::GATPOLY, poly_bar, None);
    let mut m1_bar = Rect::new(
        first_centre - c / 2 - m1_endcap,
        bar.y0,
        last_centre + c / 2 + m1_endcap,
        bar.y1 + m1_endcap,
    );
    if m1_bar.area() < m1_area {
        let height = (m1_area + m1_bar.width() - 1) / m1_bar.width();
        m1_bar.y1 = m1_bar.y0 + (height + 4) / 5 * 5;
    }
    block.add(sg13g2::METAL1, m1_bar, Some(nets.gate));
    for k in 0..nf as Coord {
        let x0 = gate_x(k);
        block.add(
            sg13g2::GATPOLY,
            Rect::new(x0, -endcap, x0 + l, poly_bar.y0),
            None,
        );
        let centre = x0 + l / 2;
        block.add(
            sg13g2::CONT,
            Rect::new(centre - c / 2, bar.y0, centre + c / 2, bar.y1),
            None,
        );
    }

    // diffusion contacts and straps; the strap stays one space below the gate bar
    let strap_top = m1_bar.y0 - m1_space;
    let cont_top = (strap_top - m1_endcap).min(finger_w - enclosure);
    let cont_bottom = enclosure;
    let rows = contact_positions(cont_bottom, cont_top);
    if rows.is_empty() {
        return Err(format!(
            "finger width {} nm leaves no room for a diffusion contact",
            finger_w
        ));
    }
    for k in 0..=nf as Coord {
        let centre = enclosure + c / 2 + k * pitch;
        let net = if k % 2 == 0 { nets.source } else { nets.drain };
        for y in &rows {
            block.add(
                sg13g2::CONT,
                Rect::new(centre - c / 2, y - c / 2, centre + c / 2, y + c / 2),
                None,
            );
        }
        let mut strap = Rect::new(
            centre - c / 2,
            rows[0] - c / 2 - m1_endcap,
            centre + c / 2,
            rows[rows.len() - 1] + c / 2 + m1_endcap,
        );
        if strap.area() < m1_area {
            let height = (m1_area + strap.width() - 1) / strap.width();
            strap.y0 = strap.y1 - (height + 4) / 5 * 5;
        }
        block.add(sg13g2::METAL1, strap, Some(net));
    }
    Ok(block)
}

/// Well tie: n+ Activ with a row of contacts and a Metal1 strap.
pub fn ntap(length: Coord, net: &str) -> Block {
    let c = rules::nm("Cnt.a");
    let enclosure = rules::nm("Cnt.c");
    let m1_endcap = rules::nm("M1.c1");
    let height = c + 2 * enclosure;
    let mut block = Block::default();
    let active = Rect::new(0, 0, length, height);
    block.active = Some(active);
    block.add(NTAP, active, None);
    let columns = contact_positions(enclosure, length - enclosure);
    for x in &columns {
        block.add(
            sg13g2::CONT,
            Rect::new(x - c / 2, enclosure, x + c / 2, enclosure + c),
            None,
        );
    }
    let first = columns[0];
    let last = columns[columns.len() - 1];
    block.add(
        sg13g2::METAL1,
        Rect::new(first - c / 2 - m1_endcap, enclosure, last + c / 2 + m1_endcap, enclosure + c),
        Some(net),
    );
    block
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn one_finger_is_a_contacted_finger() {
        assert_eq!(active_length(1, 130), 810);
        assert_eq!(active_length(2, 130), 1320);
    }

    #[test]
    fn straps_clear_the_gate_bar() {
        let nets = MosNets { source: "S", drain: "D", gate: "G" };
        let block = mos(1, 500, 130, true, &nets).unwrap();
        let gate = block
            .shapes
            .iter()
            .find(|s| s.layer == sg13g2::METAL1 && s.net.as_deref() == Some("G"))
            .unwrap();
        for strap in block
            .shapes
            .iter()
            .filter(|s| s.layer == sg13g2::METAL1 && s.net.as_deref() != Some("G"))
        {
            assert!(strap.rect.gap(&gate.rect) >= rules::nm("M1.b"));
            assert!(strap.rect.area() >= rules::nm2("M1.d"));
        }
    }

    #[test]
    fn narrow_finger_is_refused() {
        let nets = MosNets { source: "S", drain: "D", gate: "G" };
        assert!(mos(1, 200, 130, false, &nets).is_err());
    }
}
