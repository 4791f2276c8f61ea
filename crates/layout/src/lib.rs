//! Rectangles on SG13G2 layers, cells, and GDS reading and writing through gds21.

use std::collections::BTreeMap;
use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits,
};

/// Coordinates are integer nm (the kit's 1 nm database unit).
pub type Coord = i64;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub layer: i16,
    pub datatype: i16,
}

impl Layer {
    pub const fn new(layer: i16, datatype: i16) -> Self {
        Layer { layer, datatype }
    }
}

/// The kit's layer and datatype numbers.
pub mod sg13g2 {
    use super::Layer;
    pub const ACTIV: Layer = Layer::new(1, 0);
    pub const GATPOLY: Layer = Layer::new(5, 0);
    pub const CONT: Layer = Layer::new(6, 0);
    pub const METAL1: Layer = Layer::new(8, 0);
    pub const METAL1_PIN: Layer = Layer::new(8, 2);
    pub const METAL1_TEXT: Layer = Layer::new(8, 25);
    pub const METAL2: Layer = Layer::new(10, 0);
    pub const METAL2_PIN: Layer = Layer::new(10, 2);
    pub const METAL2_TEXT: Layer = Layer::new(10, 25);
    pub const PSD: Layer = Layer::new(14, 0);
    pub const VIA1: Layer = Layer::new(19, 0);
    pub const NWELL: Layer = Layer::new(31, 0);
    pub const THICKGATEOX: Layer = Layer::new(44, 0);
    pub const PR_BOUNDARY: Layer = Layer::new(189, 4);

    /// Name as in the kit's layer table, for reports and LEF.
    pub fn name(layer: Layer) -> String {
        match (layer.layer, layer.datatype) {
            (1, 0) => "Activ".into(),
            (5, 0) => "GatPoly".into(),
            (6, 0) => "Cont".into(),
            (8, 0) => "Metal1".into(),
            (8, 2) => "Metal1.pin".into(),
            (8, 25) => "Metal1.text".into(),
            (10, 0) => "Metal2".into(),
            (10, 2) => "Metal2.pin".into(),
            (10, 25) => "Metal2.text".into(),
            (14, 0) => "pSD".into(),
            (19, 0) => "Via1".into(),
            (31, 0) => "NWell".into(),
            (44, 0) => "ThickGateOx".into(),
            (189, 4) => "prBoundary".into(),
            (l, d) => format!("{l}/{d}"),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Coord,
    pub y0: Coord,
    pub x1: Coord,
    pub y1: Coord,
}

impl Rect {
    pub fn new(x0: Coord, y0: Coord, x1: Coord, y1: Coord) -> Self {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn width(&self) -> Coord {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Coord {
        self.y1 - self.y0
    }

    pub fn area(&self) -> Coord {
        self.width() * self.height()
    }

    pub fn expand(&self, d: Coord) -> Rect {
        self.expand_xy(d, d)
    }

    pub fn expand_xy(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn translate(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Mirror about the horizontal line y = axis.
    pub fn mirror_y(&self, axis: Coord) -> Rect {
        Rect::new(self.x0, 2 * axis - self.y1, self.x1, 2 * axis - self.y0)
    }

    /// Mirror about the vertical line x = axis.
    pub fn mirror_x(&self, axis: Coord) -> Rect {
        Rect::new(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)
    }

    /// Overlap with positive area.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// Overlap or shared edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn contains(&self, x: Coord, y: Coord) -> bool {
        x >= self.x0 && x <= self.x1 && y >= self.y0 && y <= self.y1
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    /// Chebyshev gap between two rectangles (0 when they touch or overlap).
    pub fn gap(&self, other: &Rect) -> Coord {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        dx.max(dy)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: Coord,
    pub y: Coord,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub rects: Vec<(Layer, Rect)>,
    /// Non-rectangular boundaries, read from other layouts only.
    pub polygons: Vec<(Layer, Vec<(Coord, Coord)>)>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell {
            name: name.into(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.rects.push((layer, rect));
    }

    pub fn label(&mut self, layer: Layer, text: impl Into<String>, x: Coord, y: Coord) {
        self.labels.push(Label {
            layer,
            text: text.into(),
            x,
            y,
        });
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.rects
            .iter()
            .filter(move |(l, _)| *l == layer)
            .map(|(_, r)| r)
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.rects.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b))
    }

    /// Copy of every shape and label moved by (dx, dy).
    pub fn translated(&self, dx: Coord, dy: Coord) -> Cell {
        Cell {
            name: self.name.clone(),
            rects: self
                .rects
                .iter()
                .map(|(l, r)| (*l, r.translate(dx, dy)))
                .collect(),
            polygons: self
                .polygons
                .iter()
                .map(|(l, p)| (*l, p.iter().map(|(x, y)| (x + dx, y + dy)).collect()))
                .collect(),
            labels: self
                .labels
                .iter()
                .map(|t| Label {
                    x: t.x + dx,
                    y: t.y + dy,
                    ..t.clone()
                })
                .collect(),
        }
    }

    /// Rectangles and labels sorted per layer, for comparisons.
    pub fn canonical(&self) -> BTreeMap<Layer, Vec<Rect>> {
        let mut map: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
        for (l, r) in &self.rects {
            map.entry(*l).or_default().push(*r);
        }
        for rects in map.values_mut() {
            rects.sort();
        }
        map
    }
}

#[derive(Debug)]
pub struct GdsError(pub String);

impl std::fmt::Display for GdsError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for GdsError {}

fn fixed_dates() -> GdsDateTimes {
    // A fixed stamp keeps rebuilt files byte-identical.
    let stamp = chrono::NaiveDate::from_ymd_opt(2000, 1, 1)
        .unwrap()
        .and_hms_opt(0, 0, 0)
        .unwrap();
    GdsDateTimes {
        modified: stamp,
        accessed: stamp,
    }
}

fn point(x: Coord, y: Coord) -> Result<GdsPoint, GdsError> {
    let cx = i32::try_from(x).map_err(|_| GdsError(format!("x = {x} nm overflows GDS")))?;
    let cy = i32::try_from(y).map_err(|_| GdsError(format!("y = {y} nm overflows GDS")))?;
    Ok(GdsPoint::new(cx, cy))
}

/// Writes the cells as top-level structures of one library (1 nm database unit).
pub fn write_gds(cells: &[Cell], path: &Path) -> Result<(), GdsError> {
    let mut library = GdsLibrary::new("ipso_rail");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = fixed_dates();
    for cell in cells {
        let mut structure = GdsStruct::new(cell.name.clone());
        structure.dates = fixed_dates();
        for (layer, r) in &cell.rects {
            structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: layer.layer,
                datatype: layer.datatype,
                xy: vec![
                    point(r.x0, r.y0)?,
                    point(r.x1, r.y0)?,
                    point(r.x1, r.y1)?,
                    point(r.x0, r.y1)?,
                    point(r.x0, r.y0)?,
                ],
                ..Default::default()
            }));
        }
        for (layer, pts) in &cell.polygons {
            let mut xy = pts
                .iter()
                .map(|(x, y)| point(*x, *y))
                .collect::<Result<Vec<_>, _>>()?;
            xy.push(xy[0].clone());
            structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: layer.layer,
                datatype: layer.datatype,
                xy,
                ..Default::default()
            }));
        }
        for text in &cell.labels {
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: text.text.clone(),
                layer: text.layer.layer,
                texttype: text.layer.datatype,
                xy: point(text.x, text.y)?,
                ..Default::default()
            }));
        }
        library.structs.push(structure);
    }
    library
        .save(path)
        .map_err(|e| GdsError(format!("{}: cannot write: {e:?}", path.display())))
}

/// Reads every structure; rectangles become Rect, other boundaries stay polygons.
/// Instances are not expanded.
pub fn read_gds(path: &Path) -> Result<Vec<Cell>, GdsError> {
    let library = GdsLibrary::load(path)
        .map_err(|e| GdsError(format!("{}: cannot read: {e:?}", path.display())))?;
    let scale = library.units.db_unit() / 1e-9;
    if (scale - 1.0).abs() > 1e-6 {
        return Err(GdsError(format!(
            "{}: database unit is {} m, not 1 nm",
            path.display(),
            library.units.db_unit()
        )));
    }
    let mut cells = Vec::new();
    for structure in &library.structs {
        let mut cell = Cell::new(structure.name.clone());
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    let layer = Layer::new(b.layer, b.datatype);
                    let mut pts: Vec<(Coord, Coord)> =
                        b.xy.iter().map(|p| (p.x as Coord, p.y as Coord)).collect();
                    if pts.len() > 1 && pts.first() == pts.last() {
                        pts.pop();
                    }
                    match as_rect(&pts) {
                        Some(r) => cell.add(layer, r),
                        None => cell.polygons.push((layer, pts)),
                    }
                }
                GdsElement::GdsTextElem(t) => cell.label(
                    Layer::new(t.layer, t.texttype),
                    t.string.clone(),
                    t.xy.x as Coord,
                    t.xy.y as Coord,
                ),
                _ => {}
            }
        }
        cells.push(cell);
    }
    Ok(cells)
}

fn as_rect(pts: &[(Coord, Coord)]) -> Option<Rect> {
    if pts.len() != 4 {
        return None;
    }
    let xs: Vec<Coord> = pts.iter().map(|p| p.0).collect();
    let ys: Vec<Coord> = pts.iter().map(|p| p.1).collect();
    let r = Rect::new(
        *xs.iter().min()?,
        *ys.iter().min()?,
        *xs.iter().max()?,
        *ys.iter().max()?,
    );
    let corners = pts
        .iter()
        .all(|&(x, y)| (x == r.x0 || x == r.x1) && (y == r.y0 || y == r.y1));
    let axis_parallel = (0..4).all(|i| {
        let a = pts[i];
        let b = pts[(i + 1) % 4];
        a.0 == b.0 || a.1 == b.1
    });
    (corners && axis_parallel && r.area() > 0).then_some(r)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gds_round_trip() {
        let mut cell = Cell::new("round_trip");
        cell.add(sg13g2::NWELL, Rect::new(-240, 1750, 380, 5810));
        cell.add(sg13g2::METAL1, Rect::new(0, -220, 6240, 220));
        cell.add(sg13g2::METAL2, Rect::new(2300, 0, 2500, 7560));
        cell.label(sg13g2::METAL1_TEXT, "VSS", 100, 0);
        let path = std::env::temp_dir().join(format!("layout_round_trip_{}.gds", std::process::id()));
        write_gds(&[cell.clone()], &path).unwrap();
        let back = read_gds(&path).unwrap();
        std::fs::remove_file(&path).ok();
        assert_eq!(back.len(), 1);
        assert_eq!(back[0].canonical(), cell.canonical());
        assert_eq!(back[0].labels, cell.labels);
    }

    #[test]
    fn missing_gds_fails() {
        assert!(read_gds(Path::new("/nonexistent/none.gds")).is_err());
    }

    #[test]
    fn gap_and_mirror() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(280, 50, 400, 60);
        assert_eq!(a.gap(&b), 180);
        assert_eq!(b.gap(&a), 180);
        assert_eq!(a.mirror_y(3780), Rect::new(0, 7460, 100, 7560));
        assert_eq!(a.mirror_x(240), Rect::new(380, 0, 480, 100));
    }
}
