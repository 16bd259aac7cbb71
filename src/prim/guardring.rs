use std::fmt;

use super::contact::{cut, cut_positions, COLUMN_M1, TIE_WIDTH};
use crate::cell::{check_name, Cell};
use crate::geometry::{half_up, nm_to_um, Rect};
use crate::tech::rule::*;
use crate::tech::*;

/// Tap of a ring: p-tap in the substrate, or n-tap in an n-well.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingTap {
    Ptap,
    Ntap,
}

impl RingTap {
    /// Takes the tap's name or the well that it ties (pwell or nwell).
    pub fn parse(text: &str) -> Result<RingTap, String> {
        match text.to_ascii_lowercase().as_str() {
            "ptap" | "pwell" => Ok(RingTap::Ptap),
            "ntap" | "nwell" => Ok(RingTap::Ntap),
            _ => Err(format!("unknown ring '{text}' (known: ptap or pwell, ntap or nwell)")),
        }
    }

    /// The ring that ties the body of a device of this polarity.
    pub fn for_body(polarity: Polarity) -> RingTap {
        match polarity {
            Polarity::N => RingTap::Ptap,
            Polarity::P => RingTap::Ntap,
        }
    }

    /// The rail that a ring of this tap ties unless another is named.
    pub fn default_rail(&self) -> &'static str {
        match self {
            RingTap::Ptap => "vss",
            RingTap::Ntap => "vdd",
        }
    }

    pub fn implant(&self) -> Layer {
        match self {
            RingTap::Ptap => PSDM,
            RingTap::Ntap => NSDM,
        }
    }
}

impl fmt::Display for RingTap {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let name = match self {
            RingTap::Ptap => "ptap",
            RingTap::Ntap => "ntap",
        };
        write!(f, "{name}")
    }
}

/// Where a drawn ring can be reached: its four sides of tap and of met1, bottom, top, left, right.
#[derive(Clone, Debug)]
pub struct RingPlace {
    pub taps: Vec<Rect>,
    pub metal: Vec<Rect>,
}

/// Mcons keep this far from the ring's corners, where the li1 of two sides meets.
const CORNER_MCON: i64 = TIE_WIDTH;

/// Draws a closed ring of tap, licon, li1, mcon and met1 whose tap starts at the edge of `inner`.
/// Every side carries its own licons and a licon sits in each corner, so no two neighbouring
/// contacts of the ring are more than two licon spaces apart.
pub fn draw_ring(cell: &mut Cell, inner: Rect) -> Result<RingPlace, String> {
    let outer = inner.grow(TIE_WIDTH);
    let center = inner.grow(TIE_WIDTH / 2);
    let half = LICON_1 / 2;
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
    ];
    for tap in &sides {
        cell.add(TAP, *tap);
    }

    // LICONS, ONE IN EACH CORNER
    let along_x = cut_positions(center.x0 + half + LICON_2, center.x1 - half - LICON_2, LICON_1, LICON_2);
    let along_y = cut_positions(center.y0 + half + LICON_2, center.y1 - half - LICON_2, LICON_1, LICON_2);
    if along_x.is_empty() || along_y.is_empty() {
        return Err(format!(
            "a ring around {} by {} um has no room for its contacts",
            nm_to_um(inner.width()),
            nm_to_um(inner.height())
        ));
    }
    for y in [center.y0, center.y1] {
        for x in [center.x0].into_iter().chain(along_x.iter().copied()).chain([center.x1]) {
            cell.add(LICON, cut(x, y, LICON_1));
        }
    }
    for x in [center.x0, center.x1] {
        for &y in &along_y {
            cell.add(LICON, cut(x, y, LICON_1));
        }
    }

    // LI1, LONG ENOUGH TO ENCLOSE THE CORNER LICONS ALONG ITS SIDE
    let li_end = half + LI_5;
    for y in [center.y0, center.y1] {
        cell.add(LI, Rect::new(center.x0 - li_end, y - half, center.x1 + li_end, y + half));
    }
    for x in [center.x0, center.x1] {
        cell.add(LI, Rect::new(x - half, center.y0 - li_end, x + half, center.y1 + li_end));
    }

    // MCONS AND MET1
    let metal_half = COLUMN_M1 / 2;
    for y in [center.y0, center.y1] {
        for x in cut_positions(center.x0 + CORNER_MCON, center.x1 - CORNER_MCON, CT_1, CT_2) {
            cell.add(MCON, cut(x, y, CT_1));
        }
    }
    for x in [center.x0, center.x1] {
        for y in cut_positions(center.y0 + CORNER_MCON, center.y1 - CORNER_MCON, CT_1, CT_2) {
            cell.add(MCON, cut(x, y, CT_1));
        }
    }
    let metal = vec![
        Rect::new(center.x0 - metal_half, center.y0 - metal_half, center.x1 + metal_half, center.y0 + metal_half),
        Rect::new(center.x0 - metal_half, center.y1 - metal_half, center.x1 + metal_half, center.y1 + metal_half),
        Rect::new(center.x0 - metal_half, center.y0 - metal_half, center.x0 + metal_half, center.y1 + metal_half),
        Rect::new(center.x1 - metal_half, center.y0 - metal_half, center.x1 + metal_half, center.y1 + metal_half),
    ];
    for strip in &metal {
        cell.add(MET1, *strip);
    }
    Ok(RingPlace { taps: sides.to_vec(), metal })
}

/// A guard ring alone, around an empty space of `width` by `height` that another cell will fill.
#[derive(Clone, Debug)]
pub struct GuardRing {
    tap: RingTap,
    width: i64,
    height: i64,
    rail: String,
    name: String,
}

impl GuardRing {
    pub fn new(tap: RingTap, width: i64, height: i64) -> GuardRing {
        GuardRing { tap, width, height, rail: tap.default_rail().into(), name: "guardring".into() }
    }

    /// Net of the ring, and its one port.
    pub fn rail(mut self, rail: &str) -> Self {
        self.rail = rail.to_string();
        self
    }

    pub fn name(mut self, name: &str) -> Self {
        self.name = name.to_string();
        self
    }

    pub fn build(&self) -> Result<Cell, String> {
        check_name(&self.name, "cell")?;
        check_name(&self.rail, "rail")?;
        for (what, size) in [("width", self.width), ("height", self.height)] {
            if size < DIFFTAP_3 {
                return Err(format!(
                    "inner {what} of {} um puts the ring's sides closer than difftap.3 ({} um)",
                    nm_to_um(size),
                    nm_to_um(DIFFTAP_3)
                ));
            }
        }

        let mut cell = Cell::new(&self.name);
        cell.ports = vec![self.rail.clone()];
        cell.comment = format!(
            "{}: generated by wiggen prim guardring, {} ring around {} by {} um",
            self.name,
            self.tap,
            nm_to_um(self.width),
            nm_to_um(self.height)
        );
        let inner = Rect::new(0, 0, self.width, self.height);
        let ring = draw_ring(&mut cell, inner)?;
        for strip in &ring.metal {
            cell.add_pin(&self.rail, MET1, *strip);
        }
        for tap in &ring.taps {
            cell.add(self.tap.implant(), tap.grow(NSD_PSD_5));
        }

        // N-WELL, AS A RING UNLESS ITS HOLE WOULD BREAK NWELL.2A
        if self.tap == RingTap::Ntap {
            let enclosure = DIFFTAP_10 + half_up((NWELL_1 - TIE_WIDTH - 2 * DIFFTAP_10).max(0));
            let hole = inner.grow(-enclosure);
            let outer = inner.grow(TIE_WIDTH + enclosure);
            if hole.width() < NWELL_2A || hole.height() < NWELL_2A {
                cell.add(NWELL, outer);
            } else {
                cell.add(NWELL, Rect::new(outer.x0, outer.y0, outer.x1, hole.y0));
                cell.add(NWELL, Rect::new(outer.x0, hole.y1, outer.x1, outer.y1));
                cell.add(NWELL, Rect::new(outer.x0, hole.y0, hole.x0, hole.y1));
                cell.add(NWELL, Rect::new(hole.x1, hole.y0, outer.x1, hole.y1));
            }
        }

        cell.normalize();
        Ok(cell)
    }
}
