use crate::cell::{Cell, Device};
use crate::geometry::Rect;
use crate::tech::rule::*;
use crate::tech::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
}

/// One gate of a row: its net and the side where its poly is contacted.
#[derive(Clone, Debug)]
pub struct Gate {
    pub net: String,
    pub side: Side,
    pub device: String,
    pub source: String,
    pub bulk: String,
}

/// A finger row on one continuous diffusion: gate i sits between diffusions i and i + 1.
#[derive(Clone, Debug)]
pub struct Row {
    pub kind: &'static DeviceKind,
    pub w: i64,
    pub l: i64,
    pub gates: Vec<Gate>,
    pub diffusions: Vec<String>,
}

/// Where a drawn row can be reached.
#[derive(Clone, Debug)]
pub struct RowPlace {
    pub diff: Rect,
    pub columns: Vec<(Rect, String)>,
    pub heads: Vec<(Rect, String, Side)>,
}

// ROW GEOMETRY
pub const GATE_GAP: i64 = LICON_11 + LICON_1 + LICON_11;
pub const END_DIFF: i64 = LICON_11 + LICON_1 + LICON_5A;
/// Poly licon above the diffusion edge, clear of the psdm that encloses the diffusion.
pub const HEAD_LICON: i64 = LICON_9 + NSD_PSD_5;
pub const HEAD_REACH: i64 = HEAD_LICON + LICON_1 + LICON_8A;
pub const COLUMN_M1: i64 = VIA_1A + 2 * VIA_4A;
pub const COLUMN_MCON_MARGIN: i64 = 100;
/// Shortest gate that holds its own poly contact without widening.
pub const HEAD_MIN: i64 = LICON_1 + 2 * LICON_8;
/// Gate buses are tall enough for a via with its wide enclosure across them.
pub const HEAD_M1: i64 = VIA_1A + 2 * VIA_5A;

pub fn pitch(l: i64) -> i64 {
    l + GATE_GAP
}

pub fn row_width(gates: usize, l: i64) -> i64 {
    2 * END_DIFF + gates as i64 * l + (gates as i64 - 1) * GATE_GAP
}

/// Centres of `count` cuts of `size` at `space`, spread over [lo, hi].
pub fn cut_positions(lo: i64, hi: i64, size: i64, space: i64) -> Vec<i64> {
    let span = hi - lo;
    if span < size {
        return Vec::new();
    }
    let count = (span + space) / (size + space);
    let used = count * size + (count - 1) * space;
    let offset = (span - used) / 2;
    let start = lo + offset - offset.rem_euclid(5);
    (0..count).map(|index| start + index * (size + space) + size / 2).collect()
}

/// First and last of a list of cut centres, or why none fits.
fn ends(cuts: &[i64], what: &str) -> Result<(i64, i64), String> {
    match (cuts.first(), cuts.last()) {
        (Some(&first), Some(&last)) => Ok((first, last)),
        _ => Err(format!("no {what} fits")),
    }
}

fn cut(center_x: i64, center_y: i64, size: i64) -> Rect {
    Rect::new(center_x - size / 2, center_y - size / 2, center_x + size / 2, center_y + size / 2)
}

impl Row {
    /// Draws the row with its diffusion from x0 and from y = 0 to y = w.
    pub fn draw(&self, cell: &mut Cell, x0: i64) -> Result<RowPlace, String> {
        let gates = self.gates.len();
        let width = row_width(gates, self.l);
        let diff = Rect::new(x0, 0, x0 + width, self.w);
        cell.add(DIFF, diff);

        let gate_x: Vec<(i64, i64)> = (0..gates)
            .map(|index| {
                let left = x0 + END_DIFF + index as i64 * pitch(self.l);
                (left, left + self.l)
            })
            .collect();

        // DIFFUSION COLUMNS
        let mut columns = Vec::new();
        for (index, net) in self.diffusions.iter().enumerate() {
            let center = if index < gates {
                gate_x[index].0 - LICON_11 - LICON_1 / 2
            } else {
                gate_x[gates - 1].1 + LICON_11 + LICON_1 / 2
            };
            let licons = cut_positions(LICON_5C, self.w - LICON_5C, LICON_1, LICON_2);
            for &y in &licons {
                cell.add(LICON, cut(center, y, LICON_1));
            }
            let (first, last) = ends(&licons, "diffusion contact")?;
            let li = Rect::new(
                center - LICON_1 / 2,
                first - LICON_1 / 2 - LI_5,
                center + LICON_1 / 2,
                last + LICON_1 / 2 + LI_5,
            );
            cell.add(LI, li);
            let mcons =
                cut_positions(li.y0.max(COLUMN_MCON_MARGIN), li.y1.min(self.w - COLUMN_MCON_MARGIN), CT_1, CT_2);
            for &y in &mcons {
                cell.add(MCON, cut(center, y, CT_1));
            }
            let (first, last) = ends(&mcons, "column mcon")?;
            let metal = Rect::new(
                center - COLUMN_M1 / 2,
                first - CT_1 / 2 - M1_5,
                center + COLUMN_M1 / 2,
                last + CT_1 / 2 + M1_5,
            );
            columns.push((metal, net.clone()));
        }

        // GATES AND HEADS
        let mut heads = Vec::new();
        for (index, gate) in self.gates.iter().enumerate() {
            let (left, right) = gate_x[index];
            let (poly, licon_y) = match gate.side {
                Side::Top => (Rect::new(left, -POLY_8, right, self.w + HEAD_REACH), self.w + HEAD_LICON + LICON_1 / 2),
                Side::Bottom => (Rect::new(left, -HEAD_REACH, right, self.w + POLY_8), -HEAD_LICON - LICON_1 / 2),
            };
            cell.add(POLY, poly);
            let licons = cut_positions(left + LICON_8, right - LICON_8, LICON_1, LICON_2);
            for &x in &licons {
                cell.add(LICON, cut(x, licon_y, LICON_1));
            }
            let (first, last) = ends(&licons, "poly contact")?;
            let li = Rect::new(
                first - LICON_1 / 2 - LI_5,
                licon_y - LICON_1 / 2,
                last + LICON_1 / 2 + LI_5,
                licon_y + LICON_1 / 2,
            );
            cell.add(LI, li);
            let mcons = cut_positions(li.x0, li.x1, CT_1, CT_2);
            for &x in &mcons {
                cell.add(MCON, cut(x, licon_y, CT_1));
            }
            let (first, last) = ends(&mcons, "gate mcon")?;
            let metal = Rect::new(
                first - CT_1 / 2 - M1_5,
                licon_y - HEAD_M1 / 2,
                last + CT_1 / 2 + M1_5,
                licon_y + HEAD_M1 / 2,
            );
            heads.push((metal, gate.net.clone(), gate.side));
        }

        // DEVICES
        for (index, gate) in self.gates.iter().enumerate() {
            let (left, right) = (&self.diffusions[index], &self.diffusions[index + 1]);
            let (drain, source) = if *left == gate.source { (right, left) } else { (left, right) };
            cell.devices.push(Device {
                name: gate.device.clone(),
                nets: [drain.clone(), gate.net.clone(), source.clone(), gate.bulk.clone()],
                model: self.kind.model(),
                w: self.w,
                l: self.l,
            });
        }

        Ok(RowPlace { diff, columns, heads })
    }
}

/// A vertical well tie beside a row: tap, licons, li and a met1 column.
pub fn draw_tie(cell: &mut Cell, x0: i64, y0: i64, y1: i64) -> Result<Rect, String> {
    let width = LICON_1 + 2 * LICON_7;
    cell.add(TAP, Rect::new(x0, y0, x0 + width, y1));
    let center = x0 + width / 2;
    let licons = cut_positions(y0 + LICON_7, y1 - LICON_7, LICON_1, LICON_2);
    for &y in &licons {
        cell.add(LICON, cut(center, y, LICON_1));
    }
    let (first, last) = ends(&licons, "tap contact")?;
    let li_span = (first - LICON_1 / 2 - LI_5, last + LICON_1 / 2 + LI_5);
    cell.add(LI, Rect::new(center - LICON_1 / 2, li_span.0, center + LICON_1 / 2, li_span.1));
    let mcons =
        cut_positions(li_span.0.max(y0 + COLUMN_MCON_MARGIN), li_span.1.min(y1 - COLUMN_MCON_MARGIN), CT_1, CT_2);
    for &y in &mcons {
        cell.add(MCON, cut(center, y, CT_1));
    }
    let (first, last) = ends(&mcons, "tap mcon")?;
    Ok(Rect::new(center - COLUMN_M1 / 2, first - CT_1 / 2 - M1_5, center + COLUMN_M1 / 2, last + CT_1 / 2 + M1_5))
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
