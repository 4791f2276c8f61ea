//! Edge and tie profile of the kit's row cells, read from the kit's GDS.

use std::path::{Path, PathBuf};

use layout::{read_gds, sg13g2, Cell, Coord, Rect};

/// Kit cell whose edges and ties every ipso cell copies.
pub const PROFILE_CELL: &str = "sg13g2_fill_1";

pub fn kit_gds(pdk_root: &Path) -> PathBuf {
    pdk_root.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
}

/// Profile of one kit row in R0, in the kit cell's own coordinates.
#[derive(Clone, Debug, PartialEq)]
pub struct Profile {
    /// NWell overhang beyond the cell's side edges.
    pub nwell_overhang: Coord,
    /// NWell extent in y.
    pub nwell_y: (Coord, Coord),
    /// pSD of the PMOS band: overhang beyond the side edge and extent in y.
    pub psd_overhang: Coord,
    pub psd_y: (Coord, Coord),
    /// Substrate tie under the VSS rail: Activ, pSD and Cont extents in y, pSD overhang.
    pub tie_activ_y: (Coord, Coord),
    pub tie_psd_y: (Coord, Coord),
    pub tie_psd_overhang: Coord,
    pub tie_cont_y: (Coord, Coord),
    /// First contact's left edge and the contact pitch along the tie.
    pub tie_cont_x0: Coord,
    pub tie_cont_pitch: Coord,
    pub row_height: Coord,
    pub site_width: Coord,
}

pub fn read_profile(gds: &Path) -> Result<Profile, String> {
    let cells = read_gds(gds).map_err(|e| e.0)?;
    let cell = cells
        .iter()
        .find(|c| c.name == PROFILE_CELL)
        .ok_or_else(|| format!("{}: no cell {PROFILE_CELL}", gds.display()))?;
    profile_of(cell)
}

fn one(cell: &Cell, layer: layout::Layer, keep: impl Fn(&Rect) -> bool, what: &str) -> Result<Rect, String> {
    let found: Vec<&Rect> = cell.on(layer).filter(|r| keep(r)).collect();
    match found.as_slice() {
        [r] => Ok(**r),
        _ => Err(format!(
            "{}: expected one {what}, found {}",
            cell.name,
            found.len()
        )),
    }
}

pub fn profile_of(cell: &Cell) -> Result<Profile, String> {
    let boundary = one(cell, sg13g2::PR_BOUNDARY, |_| true, "prBoundary")?;
    let width = boundary.width();
    let nwell = one(cell, sg13g2::NWELL, |_| true, "NWell")?;
    let psd_band = one(cell, sg13g2::PSD, |r| r.y0 > 0, "pSD in the PMOS band")?;
    let tie_psd = one(cell, sg13g2::PSD, |r| r.contains(r.x0, 0) && r.y0 < 0, "pSD at the VSS rail")?;
    let tie_activ = one(cell, sg13g2::ACTIV, |r| r.y0 < 0 && r.y1 > 0, "Activ under the VSS rail")?;
    let conts: Vec<&Rect> = cell.on(sg13g2::CONT).filter(|r| r.y0 < 0 && r.y1 > 0).collect();
    let first = conts
        .iter()
        .min_by_key(|r| r.x0)
        .ok_or_else(|| format!("{}: no contact on the VSS tie", cell.name))?;
    let overhang_left = -nwell.x0;
    let overhang_right = nwell.x1 - width;
    if overhang_left != overhang_right || overhang_left < 0 {
        return Err(format!("{}: NWell overhang is not symmetric", cell.name));
    }
    Ok(Profile {
        nwell_overhang: overhang_left,
        nwell_y: (nwell.y0, nwell.y1),
        psd_overhang: -psd_band.x0,
        psd_y: (psd_band.y0, psd_band.y1),
        tie_activ_y: (tie_activ.y0, tie_activ.y1),
        tie_psd_y: (tie_psd.y0, tie_psd.y1),
        tie_psd_overhang: -tie_psd.x0,
        tie_cont_y: (first.y0, first.y1),
        tie_cont_x0: first.x0,
        tie_cont_pitch: width,
        row_height: boundary.height(),
        site_width: width,
    })
}
