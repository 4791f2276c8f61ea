//! MOS strips: devices side by side with shared diffusion, gates vertical, gate bars on one side.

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
    /// Extent of the Activ.
    pub active: Option<Rect>,
    /// Activ of each device of a strip, in strip order.
    pub parts: Vec<Rect>,
    /// Caller's index of each device of a strip, in strip order.
    pub order: Vec<usize>,
}

impl Block {
    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: net.map(str::to_string),
        });
    }

    fn map(&self, f: impl Fn(&Rect) -> Rect) -> Block {
        Block {
            shapes: self
                .shapes
                .iter()
                .map(|s| Shape { rect: f(&s.rect), ..s.clone() })
                .collect(),
            active: self.active.as_ref().map(&f),
            parts: self.parts.iter().map(&f).collect(),
            order: self.order.clone(),
        }
    }

    pub fn translate(&self, dx: Coord, dy: Coord) -> Block {
        self.map(|r| r.translate(dx, dy))
    }

    pub fn mirror_y(&self, axis: Coord) -> Block {
        self.map(|r| r.mirror_y(axis))
    }

    pub fn mirror_x(&self, axis: Coord) -> Block {
        self.map(|r| r.mirror_x(axis))
    }

    /// Exchanges x and y, which turns vertical gates horizontal.
    pub fn transpose(&self) -> Block {
        self.map(|r| Rect::new(r.y0, r.x0, r.y1, r.x1))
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

/// One device of a strip. Its diffusions alternate `first`, `second`, `first` from the left.
#[derive(Clone, Debug)]
pub struct StripDevice {
    pub nf: u32,
    pub finger_w: Coord,
    pub l: Coord,
    pub gate: String,
    pub first: String,
    pub second: String,
}

impl StripDevice {
    pub fn last(&self) -> &str {
        if self.nf % 2 == 1 {
            &self.second
        } else {
            &self.first
        }
    }
}

/// Whether neighbours share their facing diffusion.
pub fn shares(a: &StripDevice, b: &StripDevice) -> bool {
    a.last() == b.first
}

/// Gate edge to contact edge on the side of a shared diffusion. A finger next to a taller
/// neighbour keeps its gate Gat.d from the neighbour's Activ below its own.
fn gate_to_contact(own: &StripDevice, neighbour: Option<&StripDevice>) -> Coord {
    match neighbour {
        Some(n) if n.finger_w > own.finger_w => rules::nm("Cnt.f").max(rules::nm("Gat.d") + rules::nm("Cnt.c")),
        _ => rules::nm("Cnt.f"),
    }
}

/// Length in x of a strip.
pub fn strip_length(devices: &[StripDevice]) -> Coord {
    strip_layout(devices).1
}

/// Left Activ edge of every device and the strip length.
fn strip_layout(devices: &[StripDevice]) -> (Vec<Coord>, Coord) {
    let c = rules::nm("Cnt.a");
    let enclosure = rules::nm("Cnt.c");
    let mut starts = Vec::new();
    let mut x = 0;
    let mut end = 0;
    for (k, d) in devices.iter().enumerate() {
        let previous = k.checked_sub(1).map(|p| &devices[p]);
        let shared_left = previous.is_some_and(|p| shares(p, d));
        if k > 0 {
            x = if shared_left { end - 2 * enclosure - c } else { end + rules::nm("Act.b") };
        }
        starts.push(x);
        end = x + device_length(devices, k);
    }
    (starts, end)
}

fn side_gaps(devices: &[StripDevice], k: usize) -> (Coord, Coord) {
    let d = &devices[k];
    let left = k.checked_sub(1).map(|p| &devices[p]).filter(|p| shares(p, d));
    let right = devices.get(k + 1).filter(|n| shares(d, n));
    (gate_to_contact(d, left), gate_to_contact(d, right))
}

fn device_length(devices: &[StripDevice], k: usize) -> Coord {
    let d = &devices[k];
    let (left, right) = side_gaps(devices, k);
    let c = rules::nm("Cnt.a");
    let enclosure = rules::nm("Cnt.c");
    let to_gate = rules::nm("Cnt.f");
    let nf = d.nf as Coord;
    (enclosure + c + left) + (enclosure + c + right) + nf * d.l + (nf - 1) * (2 * to_gate + c)
}

/// Draws a strip with its Activ tops at y = 0 and one gate bar per device above them.
/// Neighbours that share a diffusion net share that diffusion; others are Act.b apart.
pub fn strip(devices: &[StripDevice], pmos: bool) -> Result<Block, String> {
    let c = rules::nm("Cnt.a");
    let enclosure = rules::nm("Cnt.c");
    let to_gate = rules::nm("Cnt.f");
    let endcap = rules::nm("Gat.c");
    let poly_enclosure = rules::nm("Cnt.d");
    let m1_endcap = rules::nm("M1.c1");
    let m1_space = rules::nm("M1.b");
    let m1_area = rules::nm2("M1.d");
    // contacts reach Cnt.c below the Activ top, and their straps stay M1.b below the gate bar
    let bar_y0 = (m1_endcap - enclosure + m1_space).max(rules::nm("Cnt.e"));
    let (starts, _) = strip_layout(devices);
    let mut block = Block::default();

    // diffusion columns: centre x, net, lowest Activ edge at that column
    let mut columns: Vec<(Coord, String, Coord)> = Vec::new();
    for (k, d) in devices.iter().enumerate() {
        if d.finger_w < 2 * enclosure + c {
            return Err(format!(
                "finger width {} nm leaves no room for a diffusion contact (least {} nm)",
                d.finger_w,
                2 * enclosure + c
            ));
        }
        let (left, right) = side_gaps(devices, k);
        let x0 = starts[k];
        let length = device_length(devices, k);
        let active = Rect::new(x0, -d.finger_w, x0 + length, 0);
        block.add(sg13g2::ACTIV, active, None);
        block.parts.push(active);

        // gates and their bar
        let gate_x = |f: Coord| x0 + enclosure + c + left + f * (d.l + 2 * to_gate + c);
        let nf = d.nf as Coord;
        let first_centre = gate_x(0) + d.l / 2;
        let last_centre = gate_x(nf - 1) + d.l / 2;
        // the bar covers a long gate's full length, so that the gate keeps its Gat.c endcap
        let poly_half = c / 2 + poly_enclosure;
        let poly_bar = Rect::new(
            (first_centre - poly_half).min(gate_x(0)),
            bar_y0 - poly_enclosure,
            (last_centre + poly_half).max(gate_x(nf - 1) + d.l),
            bar_y0 + c + poly_enclosure,
        );
        block.add(sg13g2::GATPOLY, poly_bar, None);
        let mut m1_bar = Rect::new(
            first_centre - c / 2 - m1_endcap,
            bar_y0,
            last_centre + c / 2 + m1_endcap,
            bar_y0 + c + m1_endcap,
        );
        if m1_bar.area() < m1_area {
            let height = (m1_area + m1_bar.width() - 1) / m1_bar.width();
            m1_bar.y1 = m1_bar.y0 + (height + 4) / 5 * 5;
        }
        block.add(sg13g2::METAL1, m1_bar, Some(&d.gate));
        for f in 0..nf {
            let gx = gate_x(f);
            block.add(sg13g2::GATPOLY, Rect::new(gx, -d.finger_w - endcap, gx + d.l, poly_bar.y0), None);
            let centre = gx + d.l / 2;
            block.add(sg13g2::CONT, Rect::new(centre - c / 2, bar_y0, centre + c / 2, bar_y0 + c), None);
        }

        // diffusion columns, the shared one once
        for f in 0..=nf {
            let centre = if f == 0 {
                x0 + enclosure + c / 2
            } else {
                gate_x(f - 1) + d.l + if f == nf { right } else { to_gate } + c / 2
            };
            let net = if f % 2 == 0 { &d.first } else { &d.second };
            match columns.iter_mut().find(|(x, _, _)| *x == centre) {
                Some(column) => column.2 = column.2.min(-d.finger_w),
                None => columns.push((centre, net.clone(), -d.finger_w)),
            }
        }
    }

    // diffusion contacts and straps
    for (centre, net, bottom) in &columns {
        let rows = contact_positions(bottom + enclosure, -enclosure);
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
    block.active = block.extent(sg13g2::ACTIV);
    if pmos {
        let active = block.active.unwrap();
        block.add(sg13g2::PSD, active.expand_xy(rules::nm("pSD.c"), rules::nm("pSD.i")), None);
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

    fn device(nf: u32, finger_w: Coord, gate: &str, first: &str, second: &str) -> StripDevice {
        StripDevice { nf, finger_w, l: 130, gate: gate.into(), first: first.into(), second: second.into() }
    }

    fn contacts_in_activ(block: &Block) -> Vec<Rect> {
        let active = block.extent(sg13g2::ACTIV).unwrap();
        block
            .shapes
            .iter()
            .filter(|s| s.layer == sg13g2::CONT && s.rect.y1 <= active.y1)
            .map(|s| s.rect)
            .collect()
    }

    #[test]
    fn one_finger_is_a_contacted_finger() {
        assert_eq!(active_length(1, 130), 810);
        assert_eq!(active_length(2, 130), 1320);
    }

    #[test]
    fn straps_clear_the_gate_bar() {
        let block = strip(&[device(1, 500, "G", "S", "D")], true).unwrap();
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
    fn narrowest_contacted_finger_is_drawn() {
        // Cnt.a plus Cnt.c on both sides: 0.16 + 2 x 0.07 = 0.30 um
        let block = strip(&[device(1, 300, "G", "S", "D")], false).unwrap();
        let active = block.extent(sg13g2::ACTIV).unwrap();
        let contacts = contacts_in_activ(&block);
        assert_eq!(contacts.len(), 2);
        for contact in contacts {
            assert_eq!(contact.y0 - active.y0, rules::nm("Cnt.c"));
            assert_eq!(active.y1 - contact.y1, rules::nm("Cnt.c"));
        }
    }

    #[test]
    fn finger_below_a_contact_is_refused() {
        let message = strip(&[device(1, 290, "G", "S", "D")], false).unwrap_err();
        assert!(message.contains("290 nm leaves no room for a diffusion contact"), "{message}");
    }

    #[test]
    fn series_pair_shares_one_diffusion() {
        // NAND pull-down: ND, NS and VSS diffusions, the middle one shared
        let pair = [device(1, 740, "A", "ND", "NS"), device(1, 740, "EN", "NS", "VSS")];
        let block = strip(&pair, false).unwrap();
        let active = block.extent(sg13g2::ACTIV).unwrap();
        // hand sum: 2 x (Cnt.c + Cnt.a + Cnt.f) + 2 x Gat.a + (2 x Cnt.f + Cnt.a)
        //         = 2 x 0.34 + 0.26 + 0.38 = 1.32 um
        assert_eq!(active.width(), 1320);
        assert_eq!(strip_length(&pair), 1320);
        let straps = block.shapes.iter().filter(|s| s.layer == sg13g2::METAL1 && s.net.as_deref() == Some("NS"));
        assert_eq!(straps.count(), 1);
        let diffusion_columns: std::collections::BTreeSet<Coord> =
            contacts_in_activ(&block).iter().map(|r| r.x0).collect();
        assert_eq!(diffusion_columns.len(), 3);
    }

    #[test]
    fn unshared_neighbours_are_act_b_apart() {
        let pair = [device(1, 740, "A", "ND", "NS"), device(1, 740, "EN", "X", "VSS")];
        assert_eq!(strip_length(&pair), 2 * 810 + rules::nm("Act.b"));
    }

    #[test]
    fn shorter_neighbour_keeps_its_gate_off_the_taller_activ() {
        let pair = [device(1, 2200, "GP", "VDD", "Z"), device(1, 300, "VDD", "Z", "K")];
        assert_eq!(strip_length(&pair), 1320 + 30);
        let block = strip(&pair, true).unwrap();
        let short_gate = block
            .shapes
            .iter()
            .filter(|s| s.layer == sg13g2::GATPOLY && s.rect.width() == 130)
            .map(|s| s.rect)
            .max_by_key(|r| r.x0)
            .unwrap();
        let tall = block.shapes.iter().find(|s| s.layer == sg13g2::ACTIV && s.rect.height() == 2200).unwrap();
        let below = Rect::new(tall.rect.x0, tall.rect.y0, tall.rect.x1, -300);
        assert!(short_gate.gap(&below) >= rules::nm("Gat.d"), "{short_gate:?} {below:?}");
    }
}
