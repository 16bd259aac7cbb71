use super::contact::{cut, cut_positions, draw_tie, ends, fill_vias, COLUMN_M1, COLUMN_MCON_MARGIN, TIE_WIDTH};
use super::guardring::{draw_ring, RingTap};
use crate::cell::{check_name, Cell, Device, Junction};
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
/// Narrowest poly that holds a licon; a shorter gate gets a pad this wide at its head.
pub const HEAD_POLY: i64 = LICON_1 + 2 * LICON_8;
/// Gate buses are tall enough for a via with its wide enclosure across them.
pub const HEAD_M1: i64 = VIA_1A + 2 * VIA_5A;
/// Diffusion contacts stay this far inside the diffusion edge, so that a column's li keeps li.3
/// from a gate head's li that crosses above or below it.
pub const COLUMN_LICON_EDGE: i64 = LI_3 + LI_5 - (HEAD_LICON - LICON_8A);

pub fn pitch(l: i64) -> i64 {
    l + GATE_GAP
}

pub fn row_width(gates: usize, l: i64) -> i64 {
    2 * END_DIFF + gates as i64 * l + (gates as i64 - 1) * GATE_GAP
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
        // A finger owns an end diffusion whole and half of one that it shares with the next gate,
        // as Magic's extraction shares them out.
        let junction = |diffusion: usize| {
            if diffusion == 0 || diffusion == gates {
                Junction { area: END_DIFF * self.w, perimeter: 2 * END_DIFF + 2 * self.w }
            } else {
                Junction { area: GATE_GAP / 2 * self.w, perimeter: GATE_GAP + self.w }
            }
        };
        for (index, gate) in self.gates.iter().enumerate() {
            let (left, right) = ((index, &self.diffusions[index]), (index + 1, &self.diffusions[index + 1]));
            let ((drain_side, drain), (source_side, source)) =
                if *left.1 == gate.source { (right, left) } else { (left, right) };
            cell.devices.push(Device {
                name: gate.device.clone(),
                nets: [drain.clone(), gate.net.clone(), source.clone(), gate.bulk.clone()],
                model: self.kind.model(),
                w: self.w,
                l: self.l,
                sa: gate_x[index].0 - diff.x0,
                sb: diff.x1 - gate_x[index].1,
                drain: junction(drain_side),
                source: junction(source_side),
            });
        }

        Ok(RowPlace { diff, columns, heads })
    }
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

// ROW CELLS
/// Straps over the diffusion stay under the 3 um width at which met2 needs its wide spacing.
pub const STRAP_MAX: i64 = 2990;
/// Narrowest strap that holds a via.
pub const STRAP_MIN: i64 = VIA_1A + 2 * M2_4;
/// Farthest that diffusion may lie from a tap contact. The reach is measured to the box around a
/// tie's licons, which can be up to half a licon space nearer than the licon itself, so one whole
/// space comes off LU.2 and LU.3.
pub const TIE_REACH: i64 = LU_REACH - LICON_2;

/// How a row reaches its well or substrate.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Taps {
    /// A tie beside each end of the row.
    Ends,
    /// A closed ring of tap around the row.
    Ring,
}

/// The body of a row cell: the guard ring asked for, if any, and the name of the bulk port, which is
/// the ring's rail.
#[derive(Clone, Debug)]
pub struct Body {
    pub guard: Option<RingTap>,
    pub bulk: String,
}

impl Default for Body {
    fn default() -> Body {
        Body { guard: None, bulk: "bulk".into() }
    }
}

impl Body {
    pub fn guarded(tap: RingTap, rail: &str) -> Body {
        Body { guard: Some(tap), bulk: rail.to_string() }
    }

    /// The rail must be a new port, and the ring must be the tap that ties the device's body.
    pub fn check(&self, kind: &DeviceKind, cell: &str, ports: &[String]) -> Result<(), String> {
        check_name(&self.bulk, "rail")?;
        if ports.contains(&self.bulk) {
            return Err(format!("rail '{}' is already a port of the {cell}", self.bulk));
        }
        let body = RingTap::for_body(kind.polarity);
        match self.guard {
            Some(tap) if tap != body => {
                Err(format!("a {} {cell} ties its body with a ring of {body}, not of {tap}", kind.name))
            }
            _ => Ok(()),
        }
    }

    /// End of the cell's comment line for the taps drawn.
    pub fn note(&self, taps: Taps) -> String {
        match (taps, self.guard) {
            (Taps::Ring, Some(tap)) => format!(", in a guard ring of {tap} on {}", self.bulk),
            (Taps::Ring, None) => ", in a tap ring".to_string(),
            (Taps::Ends, _) => String::new(),
        }
    }
}

/// Puts `dummies` gates on the bulk at each end of a row's device gates, with the source on their
/// outer diffusions. `diffusions` are those of the devices, one more than their gates.
pub fn with_dummies(
    gates: Vec<Gate>,
    diffusions: Vec<String>,
    dummies: usize,
    bulk: &str,
    source: &str,
) -> (Vec<Gate>, Vec<String>) {
    let dummy = |index: usize| Gate {
        net: bulk.to_string(),
        side: Side::Top,
        device: format!("D{index}"),
        source: source.to_string(),
        bulk: bulk.to_string(),
    };
    let mut row_gates: Vec<Gate> = (1..=dummies).map(dummy).collect();
    row_gates.extend(gates);
    row_gates.extend((dummies + 1..=2 * dummies).map(dummy));
    let mut row_diffusions = vec![source.to_string(); dummies];
    row_diffusions.extend(diffusions);
    row_diffusions.extend(vec![source.to_string(); dummies]);
    (row_gates, row_diffusions)
}

/// A met2 strap of one net, from y0 to y1.
pub type Strap = (String, i64, i64);

/// Straps of the drains and the source, over the diffusion when all fit there, else in bands beyond
/// the channel's width: the first half of the drains above, the rest below, each band with a source
/// strap nearest the diffusion. Also gives the heights of the gate contacts that clear the straps.
pub fn plan_straps(w: i64, drains: &[&str], source: &str) -> Result<(Vec<Strap>, HeadLevels), String> {
    let cuts = column_cuts(w)?;
    let (lo, hi) = (cuts.metal.0 + VIA_5A - M2_4, cuts.metal.1 - VIA_5A + M2_4);
    let count = drains.len() as i64 + 1;
    let inside = snap_down(((hi - lo - (count - 1) * M2_3AB) / count).min(STRAP_MAX));
    if inside >= STRAP_MIN {
        let gap = if count > 1 { snap_down((hi - lo - count * inside) / (count - 1)) } else { 0 };
        let middle = drains.len().div_ceil(2);
        let mut nets: Vec<&str> = drains[..middle].to_vec();
        nets.push(source);
        nets.extend_from_slice(&drains[middle..]);
        let straps = nets
            .iter()
            .enumerate()
            .map(|(index, net)| {
                let y0 = if index as i64 == count - 1 { hi - inside } else { lo + index as i64 * (inside + gap) };
                (net.to_string(), y0, y0 + inside)
            })
            .collect();
        return Ok((straps, HeadLevels::close(w)));
    }

    let (above, below) = drains.split_at(drains.len().div_ceil(2));
    let band = |straps: usize| straps as i64 * STRAP_MIN + (straps as i64 - 1) * M2_2;
    let head = |straps: usize| band(straps) + (VIA_5A - M2_4) + M1_2 + HEAD_M1 / 2;
    let mut straps = Vec::new();
    for (index, net) in [source].iter().chain(above).enumerate() {
        let y0 = w + index as i64 * (STRAP_MIN + M2_2);
        straps.push((net.to_string(), y0, y0 + STRAP_MIN));
    }
    for (index, net) in [source].iter().chain(below).enumerate() {
        let y1 = -(index as i64) * (STRAP_MIN + M2_2);
        straps.push((net.to_string(), y1 - STRAP_MIN, y1));
    }
    Ok((straps, HeadLevels { top: w + head(above.len() + 1), bottom: -head(below.len() + 1) }))
}

/// Draws the straps across the row's columns, runs each column out to the straps of its net and
/// joins them with vias. Each strap is a pin of its net.
pub fn draw_straps(cell: &mut Cell, place: &RowPlace, straps: &[Strap]) -> Result<(), String> {
    let first = place.columns.first().map(|(rect, _)| *rect).ok_or("row has no columns")?;
    let last = place.columns.last().map(|(rect, _)| *rect).ok_or("row has no columns")?;
    let strap_x = (first.x0 - (M2_5 - VIA_4A), last.x1 + (M2_5 - VIA_4A));
    let straps: Vec<(&str, Rect)> =
        straps.iter().map(|(net, y0, y1)| (net.as_str(), Rect::new(strap_x.0, *y0, strap_x.1, *y1))).collect();
    for (net, strap) in &straps {
        cell.add(MET2, *strap);
        cell.add_pin(net, MET2, *strap);
    }
    let column_reach = VIA_5A - M2_4;
    for (metal, net) in &place.columns {
        let own: Vec<&Rect> = straps.iter().filter(|(strap_net, _)| strap_net == net).map(|(_, r)| r).collect();
        let y0 = own.iter().map(|strap| strap.y0 - column_reach).fold(metal.y0, i64::min);
        let y1 = own.iter().map(|strap| strap.y1 + column_reach).fold(metal.y1, i64::max);
        let column = Rect::new(metal.x0, y0, metal.x1, y1);
        cell.add(MET1, column);
        for strap in own {
            if fill_vias(cell, &column, strap) == 0 {
                return Err(format!("no via fits between a {net} column and its strap"));
            }
        }
    }
    Ok(())
}

/// Joins the gate contacts of one net on one side with a met1 bus, which is the net's pin.
pub fn draw_gate_bus(cell: &mut Cell, place: &RowPlace, net: &str, side: Side) -> Result<(), String> {
    let bus = place
        .heads
        .iter()
        .filter(|head| head.net == net && head.side == side)
        .map(|head| head.metal)
        .reduce(|a, b| a.union(&b))
        .ok_or_else(|| format!("row has no {net} gate"))?;
    cell.add(MET1, bus);
    cell.add_pin(net, MET1, bus);
    Ok(())
}

/// Ties or ring, the bars that join them to the dummy gates on `bulk` above the row, the met2 bulk
/// strap, implants, threshold markers, well and thick oxide: everything of a row cell beyond its
/// row, straps and gate buses.
pub fn draw_body(
    cell: &mut Cell,
    kind: &DeviceKind,
    place: &RowPlace,
    levels: HeadLevels,
    taps: Taps,
    bulk: &str,
) -> Result<(), String> {
    let diff = place.diff;
    let w = diff.height();

    // TIES
    let spacing = kind.tap_spacing();
    let bar_y = (levels.top - HEAD_M1 / 2, levels.top + HEAD_M1 / 2);
    let mut tap_rects = Vec::new();
    let mut tie_metal = Vec::new();
    match taps {
        Taps::Ends => {
            for x0 in [diff.x0 - spacing - TIE_WIDTH, diff.x1 + spacing] {
                let tap = Rect::new(x0, diff.y0, x0 + TIE_WIDTH, diff.y1);
                let metal = draw_tie(cell, tap, LICON_7)?;
                let column = Rect::new(metal.x0, metal.y0, metal.x1, bar_y.1);
                cell.add(MET1, column);
                tap_rects.push(tap);
                tie_metal.push(column);
            }
        }
        Taps::Ring => {
            let inner = Rect::new(
                diff.x0 - spacing,
                levels.bottom - LICON_1 / 2 - HEAD_LICON,
                diff.x1 + spacing,
                levels.top + LICON_1 / 2 + HEAD_LICON,
            );
            let ring = draw_ring(cell, inner)?;
            tap_rects.extend(ring.taps);
            tie_metal.extend_from_slice(&ring.metal[2..]);
        }
    }

    // BULK BARS AND STRAP
    let mut bars = Vec::new();
    for (index, tie) in tie_metal.iter().enumerate() {
        let left = index == 0;
        let reach = place
            .heads
            .iter()
            .filter(|head| head.net == bulk && (head.metal.x1 < diff.x0 + diff.width() / 2) == left)
            .map(|head| head.metal)
            .fold(*tie, |a, b| a.union(&b));
        let bar = Rect::new(reach.x0, bar_y.0, reach.x1, bar_y.1);
        cell.add(MET1, bar);
        bars.push(bar);
    }
    let bulk_strap = Rect::new(bars[0].x0 - (M2_5 - VIA_4A), bar_y.0, bars[1].x1 + (M2_5 - VIA_4A), bar_y.1);
    cell.add(MET2, bulk_strap);
    cell.add_pin(bulk, MET2, bulk_strap);
    for bar in &bars {
        if fill_vias(cell, bar, &bulk_strap) == 0 {
            return Err(format!("no via fits between a {bulk} bar and the {bulk} strap"));
        }
    }

    // IMPLANTS
    let boundary = snap_down(spacing / 2);
    let diff_cover = Rect::new(diff.x0 - boundary, -NSD_PSD_5, diff.x1 + boundary, w + NSD_PSD_5);
    cell.add(kind.diff_implant(), diff_cover);
    for tap in &tap_rects {
        let mut cover = tap.grow(NSD_PSD_5);
        if tap.height() > tap.width() {
            if tap.x1 <= diff.x0 {
                cover.x1 = cover.x1.max(diff_cover.x0);
            } else {
                cover.x0 = cover.x0.min(diff_cover.x1);
            }
        }
        cell.add(kind.tap_implant(), cover);
    }

    // GATE MARKERS
    let gate_span = Rect::new(diff.x0 + END_DIFF, 0, diff.x1 - END_DIFF, w);
    for (layer, enclosure) in kind.gate_layers() {
        cell.add(layer, gate_span.grow(enclosure));
    }

    // WELL AND THICK OXIDE
    let active = tap_rects.iter().fold(diff, |a, b| a.union(b));
    if let Some(well) = kind.well() {
        let mut cover = active.grow(DIFFTAP_8.max(DIFFTAP_10));
        let short = half_up((NWELL_1 - cover.height()).max(0));
        cover.y0 -= short;
        cover.y1 += short;
        cell.add(well, cover);
    }
    if kind.thick_oxide {
        let everything = cell.bbox().ok_or("row cell has no shapes")?;
        cell.add(HVI, everything.grow(HVDIFFTAP_22));
        if kind.polarity == Polarity::N {
            cell.add(HVNTM, diff.grow(HVNTM_3));
        }
    }
    Ok(())
}

/// Tries end ties, then a ring, and keeps the first whose tap contacts reach every point of the
/// diffusion. A guarded cell always takes the ring.
pub fn with_reach<F>(kind: &DeviceKind, w: i64, guarded: bool, draw: F) -> Result<Cell, String>
where
    F: Fn(Taps) -> Result<Cell, String>,
{
    let choices: &[Taps] = if guarded { &[Taps::Ring] } else { &[Taps::Ends, Taps::Ring] };
    let mut reach = 0;
    for &taps in choices {
        let cell = draw(taps)?;
        reach = tap_reach(&cell).ok_or("row has diffusion but no tap contact")?;
        if reach <= TIE_REACH {
            return Ok(cell);
        }
    }
    let rule = kind.latchup_rule();
    Err(format!(
        "{rule}: W of {} um per finger leaves a diffusion point {} um from the nearest tap contact even \
         inside a ring, over the {} um that wiggen allows ({rule} is {} um); wiggen draws no taps \
         inside a row, so narrower fingers are needed",
        nm_to_um(w),
        nm_to_um(reach),
        nm_to_um(TIE_REACH),
        nm_to_um(LU_REACH)
    ))
}
