use crate::cell::{Cell, Device};
use crate::geometry::{half_up, nm_to_um, snap_down, Rect};
use crate::tech::rule::*;
use crate::tech::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
}

/// One gate of a row: its net, the side where its poly is contacted, and its device.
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

/// Centre heights of the poly contacts above and below the diffusion, which spans y = 0 to w.
#[derive(Clone, Copy, Debug)]
pub struct HeadLevels {
    pub top: i64,
    pub bottom: i64,
}

impl HeadLevels {
    /// Heads as close to the diffusion as the poly contact rules allow.
    pub fn close(w: i64) -> HeadLevels {
        HeadLevels { top: w + HEAD_LICON + LICON_1 / 2, bottom: -HEAD_LICON - LICON_1 / 2 }
    }
}

/// The contacted poly of a run of neighbouring gates on one net and one side.
#[derive(Clone, Debug)]
pub struct Head {
    pub poly: Rect,
    pub licons: Rect,
    pub metal: Rect,
    pub net: String,
    pub side: Side,
}

/// Where a drawn row can be reached.
#[derive(Clone, Debug)]
pub struct RowPlace {
    pub diff: Rect,
    pub columns: Vec<(Rect, String)>,
    pub heads: Vec<Head>,
}

// ROW GEOMETRY
pub const GATE_GAP: i64 = LICON_11 + LICON_1 + LICON_11;
pub const END_DIFF: i64 = LICON_11 + LICON_1 + LICON_5A;
/// Poly licon above the diffusion edge, clear of the psdm that encloses the diffusion.
pub const HEAD_LICON: i64 = LICON_9 + NSD_PSD_5;
pub const COLUMN_M1: i64 = VIA_1A + 2 * VIA_4A;
pub const COLUMN_MCON_MARGIN: i64 = 100;
/// Narrowest poly that holds a licon; a shorter gate gets a pad this wide at its head.
pub const HEAD_POLY: i64 = LICON_1 + 2 * LICON_8;
/// Gate buses are tall enough for a via with its wide enclosure across them.
pub const HEAD_M1: i64 = VIA_1A + 2 * VIA_5A;
pub const TIE_WIDTH: i64 = LICON_1 + 2 * LICON_7;
/// Diffusion contacts stay this far inside the diffusion edge, so that a column's li keeps li.3
/// from a gate head's li that crosses above or below it.
pub const COLUMN_LICON_EDGE: i64 = LI_3 + LI_5 - (HEAD_LICON - LICON_8A);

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
    let start = lo + snap_down(offset);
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

/// Licon and mcon centres of a diffusion column of width `w`, and the height of its met1.
pub struct ColumnCuts {
    pub licons: Vec<i64>,
    pub li: (i64, i64),
    pub mcons: Vec<i64>,
    pub metal: (i64, i64),
}

pub fn column_cuts(w: i64) -> Result<ColumnCuts, String> {
    let licons = cut_positions(COLUMN_LICON_EDGE, w - COLUMN_LICON_EDGE, LICON_1, LICON_2);
    let (first, last) = ends(&licons, "diffusion contact")?;
    let li = (first - LICON_1 / 2 - LI_5, last + LICON_1 / 2 + LI_5);
    let mcons = cut_positions(li.0.max(COLUMN_MCON_MARGIN), li.1.min(w - COLUMN_MCON_MARGIN), CT_1, CT_2);
    let (first, last) = ends(&mcons, "column mcon")?;
    let metal = (first - CT_1 / 2 - M1_5, last + CT_1 / 2 + M1_5);
    Ok(ColumnCuts { licons, li, mcons, metal })
}

impl Row {
    /// Draws the row with its diffusion from x0 and from y = 0 to y = w, and its poly contacts at
    /// `levels`. Neighbouring gates on one net and one side share one contacted poly bar.
    pub fn draw(&self, cell: &mut Cell, x0: i64, levels: HeadLevels) -> Result<RowPlace, String> {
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
        let cuts = column_cuts(self.w)?;
        let mut columns = Vec::new();
        for (index, net) in self.diffusions.iter().enumerate() {
            let center = if index < gates {
                gate_x[index].0 - LICON_11 - LICON_1 / 2
            } else {
                gate_x[gates - 1].1 + LICON_11 + LICON_1 / 2
            };
            for &y in &cuts.licons {
                cell.add(LICON, cut(center, y, LICON_1));
            }
            cell.add(LI, Rect::new(center - LICON_1 / 2, cuts.li.0, center + LICON_1 / 2, cuts.li.1));
            for &y in &cuts.mcons {
                cell.add(MCON, cut(center, y, CT_1));
            }
            let metal = Rect::new(center - COLUMN_M1 / 2, cuts.metal.0, center + COLUMN_M1 / 2, cuts.metal.1);
            columns.push((metal, net.clone()));
        }

        // HEADS
        let mut heads: Vec<Head> = Vec::new();
        let mut start = 0;
        while start < gates {
            let gate = &self.gates[start];
            let mut end = start + 1;
            while end < gates && self.gates[end].net == gate.net && self.gates[end].side == gate.side {
                end += 1;
            }
            let (left, right) = (gate_x[start].0, gate_x[end - 1].1);
            let widen = half_up((HEAD_POLY - (right - left)).max(0));
            let licon_y = if gate.side == Side::Top { levels.top } else { levels.bottom };
            let reach = LICON_1 / 2 + LICON_8A;
            let poly = Rect::new(left - widen, licon_y - reach, right + widen, licon_y + reach);
            cell.add(POLY, poly);
            for &(gate_left, gate_right) in &gate_x[start..end] {
                let stem = match gate.side {
                    Side::Top => Rect::new(gate_left, -POLY_8, gate_right, poly.y1),
                    Side::Bottom => Rect::new(gate_left, poly.y0, gate_right, self.w + POLY_8),
                };
                cell.add(POLY, stem);
            }
            let licons = cut_positions(poly.x0 + LICON_8, poly.x1 - LICON_8, LICON_1, LICON_2);
            for &x in &licons {
                cell.add(LICON, cut(x, licon_y, LICON_1));
            }
            let (first_licon, last_licon) = ends(&licons, "poly contact")?;
            let li = Rect::new(first_licon - LICON_1 / 2, licon_y - reach, last_licon + LICON_1 / 2, licon_y + reach);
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
            let contacts = Rect::new(
                first_licon - LICON_1 / 2,
                licon_y - LICON_1 / 2,
                last_licon + LICON_1 / 2,
                licon_y + LICON_1 / 2,
            );
            heads.push(Head { poly, licons: contacts, metal, net: gate.net.clone(), side: gate.side });
            start = end;
        }

        // HEAD SPACING
        for side in [Side::Top, Side::Bottom] {
            let row: Vec<&Head> = heads.iter().filter(|head| head.side == side).collect();
            for pair in row.windows(2) {
                let (poly_gap, metal_gap) = (pair[1].poly.x0 - pair[0].poly.x1, pair[1].metal.x0 - pair[0].metal.x1);
                if poly_gap < POLY_2 || metal_gap < M1_2 {
                    return Err(format!(
                        "gate contacts of {} and {} are {} um apart (poly.2 asks {} um, m1.2 {} um)",
                        pair[0].net,
                        pair[1].net,
                        nm_to_um(poly_gap.min(metal_gap)),
                        nm_to_um(POLY_2),
                        nm_to_um(M1_2)
                    ));
                }
            }
            if let Some(span) = row.iter().map(|head| head.licons).reduce(|a, b| a.union(&b)) {
                cell.add(NPC, span.grow(LICON_15));
            }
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
                sa: gate_x[index].0 - diff.x0,
                sb: diff.x1 - gate_x[index].1,
            });
        }

        Ok(RowPlace { diff, columns, heads })
    }
}

/// A tie of tap along the long side of `tap`: licons, li and mcons down its middle, kept `inset`
/// from both ends, and the met1 strip over them, which is returned.
pub fn draw_tie(cell: &mut Cell, tap: Rect, inset: i64) -> Result<Rect, String> {
    cell.add(TAP, tap);
    let vertical = tap.height() >= tap.width();
    let (lo, hi, center) =
        if vertical { (tap.y0, tap.y1, (tap.x0 + tap.x1) / 2) } else { (tap.x0, tap.x1, (tap.y0 + tap.y1) / 2) };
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

// TAP REACH
/// Most sample points that a reach judgement takes over one diffusion.
const REACH_SAMPLES: i64 = 4_000_000;

/// Farthest distance from any point of the cell's diffusion to a licon on tap, measured as the
/// kit's latch-up check grows the tap contacts (square, so the larger of the two offsets). The
/// diffusion is sampled on a grid, and half the grid step is added, so the figure never reads
/// low. None when the cell has diffusion but no contacted tap.
pub fn tap_reach(cell: &Cell) -> Option<i64> {
    let contacts: Vec<Rect> = cell
        .shapes_on(TAP)
        .filter_map(|tap| {
            cell.shapes_on(LICON)
                .filter(|licon| {
                    let (x2, y2) = licon.center_x2();
                    tap.x0 * 2 <= x2 && x2 <= tap.x1 * 2 && tap.y0 * 2 <= y2 && y2 <= tap.y1 * 2
                })
                .copied()
                .reduce(|a, b| a.union(&b))
        })
        .collect();
    if contacts.is_empty() && cell.shapes_on(DIFF).next().is_some() {
        return None;
    }
    let mut farthest = 0;
    for diff in cell.shapes_on(DIFF) {
        let area = diff.width().max(1) * diff.height().max(1);
        let mut step = 50;
        while area / (step * step) > REACH_SAMPLES {
            step *= 2;
        }
        let along = |lo: i64, hi: i64| {
            let mut points: Vec<i64> = (0..).map(|index| lo + index * step).take_while(|&v| v < hi).collect();
            points.push(hi);
            points
        };
        let ys = along(diff.y0, diff.y1);
        for x in along(diff.x0, diff.x1) {
            for &y in &ys {
                let nearest = contacts
                    .iter()
                    .map(|box_| {
                        let dx = (box_.x0 - x).max(x - box_.x1).max(0);
                        let dy = (box_.y0 - y).max(y - box_.y1).max(0);
                        dx.max(dy)
                    })
                    .min()
                    .unwrap_or(i64::MAX);
                farthest = farthest.max(nearest + step / 2);
            }
        }
    }
    Some(farthest)
}
