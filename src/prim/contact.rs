use crate::cell::Cell;
use crate::geometry::{middle, snap_down, Rect};
use crate::tech::rule::*;
use crate::tech::*;

// STRIP WIDTHS
pub const COLUMN_M1: i64 = VIA_1A + 2 * VIA_4A; // met1 of a contact column, one via wide
pub const COLUMN_MCON_MARGIN: i64 = 100;
pub const TIE_WIDTH: i64 = LICON_1 + 2 * LICON_7;

/// Centres of `count` cuts of `size` at `space`, spread over [lo, hi].
pub fn cut_positions(lo: i64, hi: i64, size: i64, space: i64) -> Vec<i64> {
    let span = hi - lo;
    if span < size {
        return Vec::new();
    }
    let count = (span + space) / (size + space);
    let used = count * size + (count - 1) * space;
    let offset = (span - used) / 2;
    let start = lo + snap_down(offset);
    (0..count).map(|index| start + index * (size + space) + size / 2).collect()
}

/// First and last of a list of cut centres, or why none fits.
pub fn ends(cuts: &[i64], what: &str) -> Result<(i64, i64), String> {
    match (cuts.first(), cuts.last()) {
        (Some(&first), Some(&last)) => Ok((first, last)),
        _ => Err(format!("no {what} fits")),
    }
}

pub fn cut(center_x: i64, center_y: i64, size: i64) -> Rect {
    Rect::new(center_x - size / 2, center_y - size / 2, center_x + size / 2, center_y + size / 2)
}

/// A tie of tap along the long side of `tap`: licons, li and mcons down its middle, kept `inset`
/// from both ends, and the met1 strip over them, which is returned.
pub fn draw_tie(cell: &mut Cell, tap: Rect, inset: i64) -> Result<Rect, String> {
    cell.add(TAP, tap);
    let vertical = tap.height() >= tap.width();
    let (lo, hi, center) =
        if vertical { (tap.y0, tap.y1, middle(tap.x0, tap.x1)) } else { (tap.x0, tap.x1, middle(tap.y0, tap.y1)) };
    let square = |along: i64, size: i64| if vertical { cut(center, along, size) } else { cut(along, center, size) };
    let strip = |from: i64, to: i64, half: i64| {
        if vertical {
            Rect::new(center - half, from, center + half, to)
        } else {
            Rect::new(from, center - half, to, center + half)
        }
    };

    let licons = cut_positions(lo + inset, hi - inset, LICON_1, LICON_2);
    for &along in &licons {
        cell.add(LICON, square(along, LICON_1));
    }
    let (first, last) = ends(&licons, "tap contact")?;
    let li = (first - LICON_1 / 2 - LI_5, last + LICON_1 / 2 + LI_5);
    cell.add(LI, strip(li.0, li.1, LICON_1 / 2));
    let mcons = cut_positions(li.0.max(lo + COLUMN_MCON_MARGIN), li.1.min(hi - COLUMN_MCON_MARGIN), CT_1, CT_2);
    for &along in &mcons {
        cell.add(MCON, square(along, CT_1));
    }
    let (first, last) = ends(&mcons, "tap mcon")?;
    Ok(strip(first - CT_1 / 2 - M1_5, last + CT_1 / 2 + M1_5, COLUMN_M1 / 2))
}

/// Fills the overlap of a met1 and a met2 shape with vias. Each metal keeps the wide enclosure
/// along its own length, where it continues, and the narrow one across it.
pub fn fill_vias(cell: &mut Cell, met1: &Rect, met2: &Rect) -> usize {
    let shrink = |rect: &Rect, wide: i64, narrow: i64| {
        if rect.height() > rect.width() {
            Rect { x0: rect.x0 + narrow, y0: rect.y0 + wide, x1: rect.x1 - narrow, y1: rect.y1 - wide }
        } else {
            Rect { x0: rect.x0 + wide, y0: rect.y0 + narrow, x1: rect.x1 - wide, y1: rect.y1 - narrow }
        }
    };
    let lower = shrink(met1, VIA_5A, VIA_4A);
    let upper = shrink(met2, M2_5, M2_4);
    let (x0, x1) = (lower.x0.max(upper.x0), lower.x1.min(upper.x1));
    let (y0, y1) = (lower.y0.max(upper.y0), lower.y1.min(upper.y1));
    let mut count = 0;
    for x in cut_positions(x0, x1, VIA_1A, VIA_2) {
        for y in cut_positions(y0, y1, VIA_1A, VIA_2) {
            cell.add(VIA1, cut(x, y, VIA_1A));
            count += 1;
        }
    }
    count
}
