//! Cell frame: rails, substrate ties, the kit's edge profile and the VDD tie of the edge well.

use layout::{sg13g2, Cell, Coord, Rect};

use crate::device::{Shape, NTAP};
use crate::profile::Profile;

/// Rows of the double-height site.
pub const ROWS: Coord = 2;
/// Half width of the Metal1 rails, as in the kit.
pub const RAIL_HALF: Coord = 220;
/// Signal pin track pitch in y and Metal2 pitch in x.
pub const Y_PITCH: Coord = 420;
pub const X_PITCH: Coord = 480;

pub struct Frame<'a> {
    pub profile: &'a Profile,
    pub height: Coord,
    /// VDD rail centre.
    pub row: Coord,
    pub vdd_rail: Rect,
    /// Edge NWell inside the cell (NW.a less the kit's overhang).
    pub stub_depth: Coord,
}

impl<'a> Frame<'a> {
    pub fn new(profile: &'a Profile) -> Frame<'a> {
        let row = profile.row_height;
        Frame {
            profile,
            height: ROWS * row,
            row,
            vdd_rail: Rect::new(0, row - RAIL_HALF, 0, row + RAIL_HALF),
            stub_depth: rules::nm("NW.a") - profile.nwell_overhang,
        }
    }

    /// The kit's NWell band of both rows, in y.
    pub fn nwell_band(&self) -> (Coord, Coord) {
        (self.profile.nwell_y.0, 2 * self.row - self.profile.nwell_y.0)
    }

    pub fn vss_rails(&self, width: Coord) -> Vec<Rect> {
        [0, self.height]
            .iter()
            .map(|y| Rect::new(0, y - RAIL_HALF, width, y + RAIL_HALF))
            .collect()
    }

    pub fn vdd_rails(&self, width: Coord) -> Vec<Rect> {
        vec![Rect::new(0, self.row - RAIL_HALF, width, self.row + RAIL_HALF)]
    }

    /// Edge NWell and pSD at both sides. With an edge well its NWell and pSD reach from
    /// `edge_well` to the right edge.
    pub fn draw_edges(&self, cell: &mut Cell, width: Coord, edge_well: Option<Coord>) {
        let p = self.profile;
        let band = self.nwell_band();
        let stub = Rect::new(-p.nwell_overhang, band.0, self.stub_depth, band.1);
        let right = match edge_well {
            Some(x) => Rect::new(x, band.0, width + p.nwell_overhang, band.1),
            None => stub.mirror_x(width / 2),
        };
        cell.add(sg13g2::NWELL, stub);
        cell.add(sg13g2::NWELL, right);
        let psd = Rect::new(-p.psd_overhang, p.psd_y.0, self.stub_depth, p.psd_y.1);
        let psd_right = match edge_well {
            Some(x) => Rect::new(x, p.psd_y.0, width + p.psd_overhang, p.psd_y.1),
            None => psd.mirror_x(width / 2),
        };
        for r in [psd, psd_right] {
            cell.add(sg13g2::PSD, r);
            cell.add(sg13g2::PSD, r.mirror_y(self.row));
        }
    }

    /// Substrate ties under both VSS rails, on the kit's contact pitch.
    pub fn draw_ties(&self, cell: &mut Cell, width: Coord) {
        let p = self.profile;
        for flip in [false, true] {
            let f = |r: Rect| if flip { r.mirror_y(self.row) } else { r };
            cell.add(sg13g2::ACTIV, f(Rect::new(0, p.tie_activ_y.0, width, p.tie_activ_y.1)));
            cell.add(
                sg13g2::PSD,
                f(Rect::new(-p.tie_psd_overhang, p.tie_psd_y.0, width + p.tie_psd_overhang, p.tie_psd_y.1)),
            );
            for x in self.tie_contacts(0, width) {
                cell.add(sg13g2::CONT, f(Rect::new(x, p.tie_cont_y.0, x + self.contact(), p.tie_cont_y.1)));
            }
        }
    }

    fn contact(&self) -> Coord {
        self.profile.tie_cont_y.1 - self.profile.tie_cont_y.0
    }

    /// Left edges of the tie contacts on the kit's pitch between x0 and x1.
    fn tie_contacts(&self, x0: Coord, x1: Coord) -> Vec<Coord> {
        let p = self.profile;
        let mut xs = Vec::new();
        let mut x = p.tie_cont_x0;
        while x + self.contact() <= x1 - p.tie_cont_x0 {
            if x >= x0 + rules::nm("Cnt.c") {
                xs.push(x);
            }
            x += p.tie_cont_pitch;
        }
        xs
    }

    /// VDD tie of the edge well, under the VDD rail, at the kit's tie position, from NW.e
    /// inside the well to the right edge, where it meets a neighbour's tie.
    pub fn vdd_tie(&self, well_x0: Coord, width: Coord) -> Vec<Shape> {
        let p = self.profile;
        let x0 = well_x0 + rules::nm("NW.e");
        let y = |v: Coord| self.row + v;
        let mut shapes = vec![Shape {
            layer: NTAP,
            rect: Rect::new(x0, y(p.tie_activ_y.0), width, y(p.tie_activ_y.1)),
            net: None,
        }];
        for x in self.tie_contacts(x0, width) {
            shapes.push(Shape {
                layer: sg13g2::CONT,
                rect: Rect::new(x, y(p.tie_cont_y.0), x + self.contact(), y(p.tie_cont_y.1)),
                net: None,
            });
        }
        shapes
    }
}
