use std::fmt;

use super::mos::{draw_tie, fill_vias, row_width, Gate, Row, Side, HEAD_MIN};
use crate::cell::Cell;
use crate::geometry::{nm_to_um, Rect};
use crate::tech::device::Mos;
use crate::tech::rule::*;
use crate::tech::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Centroid {
    /// Common centroid: units A B B A, repeated.
    Abba,
    /// Interdigitated: units A B, repeated. The centroids differ by one unit.
    Abab,
}

impl Centroid {
    pub fn parse(text: &str) -> Result<Centroid, String> {
        match text.to_ascii_lowercase().as_str() {
            "abba" => Ok(Centroid::Abba),
            "abab" => Ok(Centroid::Abab),
            _ => Err(format!("unknown pattern '{text}' (known: abba, abab)")),
        }
    }

    /// Fingers of each device that one repeat of the pattern holds.
    pub fn fingers_per_repeat(&self) -> usize {
        match self {
            Centroid::Abba => 4,
            Centroid::Abab => 2,
        }
    }

    fn repeat(&self) -> &'static [char] {
        match self {
            Centroid::Abba => &['A', 'B', 'B', 'A'],
            Centroid::Abab => &['A', 'B'],
        }
    }
}

impl fmt::Display for Centroid {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", if *self == Centroid::Abba { "abba" } else { "abab" })
    }
}

/// Ports of the pair, in subcircuit order.
pub const PORTS: [&str; 6] = ["da", "db", "ga", "gb", "s", "bulk"];

/// Differential pair on one diffusion. A unit is two fingers around a shared drain, so the
/// outer diffusions and every A-B boundary are the common source. Dummies sit on their own
/// diffusion at both ends with every terminal on the bulk rail, then a well tie.
#[derive(Clone, Debug)]
pub struct DiffPair<K: MosKind> {
    kind: K,
    w: i64,
    l: i64,
    fingers: usize,
    centroid: Centroid,
    dummies: usize,
    name: String,
    error: Option<String>,
}

impl<K: MosKind> DiffPair<K> {
    /// `w` is the width of one finger and `l` the gate length, both in nm.
    pub fn new(kind: K, w: i64, l: i64) -> DiffPair<K> {
        let error = Mos::new(kind, w, l).err().map(|err| err.to_string());
        DiffPair { kind, w, l, fingers: 4, centroid: Centroid::Abba, dummies: 2, name: "diffpair".into(), error }
    }

    /// Fingers of each device.
    pub fn fingers(mut self, fingers: usize) -> Self {
        self.fingers = fingers;
        self
    }

    pub fn centroid(mut self, centroid: Centroid) -> Self {
        self.centroid = centroid;
        self
    }

    /// Dummy fingers at each end.
    pub fn dummies(mut self, dummies: usize) -> Self {
        self.dummies = dummies;
        self
    }

    pub fn name(mut self, name: &str) -> Self {
        self.name = name.to_string();
        self
    }

    /// Finger order along the row, A and B only.
    pub fn finger_order(&self) -> Vec<char> {
        let repeat = self.centroid.repeat();
        (0..self.fingers).map(|unit| repeat[unit % repeat.len()]).flat_map(|device| [device, device]).collect()
    }

    /// Width from the inner edge of one end tie to the other.
    fn span_between_ties(&self) -> i64 {
        let active = row_width(2 * self.fingers, self.l);
        let dummy = if self.dummies > 0 { row_width(self.dummies, self.l) + DIFFTAP_3 } else { 0 };
        active + 2 * dummy + 2 * DIFFTAP_3
    }

    fn check(&self) -> Result<(), String> {
        if let Some(error) = &self.error {
            return Err(error.clone());
        }
        let kind = self.kind.kind();
        if kind.thick_oxide {
            return Err(format!("{}: wiggen draws thin-oxide rows only so far", kind.name));
        }
        let per_repeat = self.centroid.fingers_per_repeat();
        if self.fingers == 0 || !self.fingers.is_multiple_of(per_repeat) {
            return Err(format!(
                "pattern {} needs fingers per device in multiples of {per_repeat}, got {}",
                self.centroid, self.fingers
            ));
        }
        if self.fingers > 64 || self.dummies > 8 {
            return Err(format!("at most 64 fingers and 8 dummies, got {} and {}", self.fingers, self.dummies));
        }
        if self.l < HEAD_MIN {
            return Err(format!(
                "L of {} um is too short for the pair's gate contacts; {} um at least",
                nm_to_um(self.l),
                nm_to_um(HEAD_MIN)
            ));
        }
        let reach = (self.span_between_ties() + 1) / 2;
        if reach > TIE_REACH {
            return Err(format!(
                "the row is {} um between its end ties, so its middle is {} um from a tap, over the {} um that \
                 latch-up allows; a guard ring is needed",
                nm_to_um(self.span_between_ties()),
                nm_to_um(reach),
                nm_to_um(TIE_REACH)
            ));
        }
        if self.w < MIN_PAIR_W {
            return Err(format!(
                "W of {} um per finger leaves no room for the pair's three straps; {} um at least",
                nm_to_um(self.w),
                nm_to_um(MIN_PAIR_W)
            ));
        }
        if self.name.is_empty() || !self.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(format!("cell name '{}' must be letters, digits and underscores", self.name));
        }
        Ok(())
    }

    pub fn build(&self) -> Result<Cell, String> {
        self.check()?;
        let kind = self.kind.kind();
        let (w, l) = (self.w, self.l);
        let mut cell = Cell::new(&self.name);
        cell.ports = PORTS.iter().map(|port| port.to_string()).collect();
        cell.comment = format!(
            "{}: generated by wiggen prim diffpair, {} w={} l={} fingers={} pattern={} dummies={}",
            self.name,
            kind.name,
            nm_to_um(w),
            nm_to_um(l),
            self.fingers,
            self.centroid,
            self.dummies
        );

        // ACTIVE ROW
        let order = self.finger_order();
        let mut diffusions = vec!["s".to_string()];
        let mut gates = Vec::new();
        let mut count = [0usize; 2];
        for (index, &device) in order.iter().enumerate() {
            let side = usize::from(device == 'B');
            count[side] += 1;
            let (gate, drain, head) = if side == 0 { ("ga", "da", Side::Top) } else { ("gb", "db", Side::Bottom) };
            gates.push(Gate {
                net: gate.into(),
                side: head,
                device: format!("{device}{}", count[side]),
                source: "s".into(),
                bulk: "bulk".into(),
            });
            diffusions.push(if index % 2 == 0 { drain.into() } else { "s".into() });
        }
        let active = Row { kind, w, l, gates, diffusions };

        let dummy_row = |first: usize| Row {
            kind,
            w,
            l,
            gates: (0..self.dummies)
                .map(|index| Gate {
                    net: "bulk".into(),
                    side: Side::Top,
                    device: format!("D{}", first + index),
                    source: "bulk".into(),
                    bulk: "bulk".into(),
                })
                .collect(),
            diffusions: vec!["bulk".to_string(); self.dummies + 1],
        };

        // PLACEMENT, LEFT TO RIGHT
        let tie_width = LICON_1 + 2 * LICON_7;
        let mut x = 0;
        let left_tie = draw_tie(&mut cell, x, 0, w)?;
        let left_tap = Rect::new(x, 0, x + tie_width, w);
        x += tie_width + DIFFTAP_3;
        let mut islands = Vec::new();
        let mut bulk_columns = vec![left_tie];
        let mut bulk_heads = Vec::new();
        if self.dummies > 0 {
            let place = dummy_row(1).draw(&mut cell, x)?;
            x = place.diff.x1 + DIFFTAP_3;
            bulk_columns.extend(place.columns.iter().map(|(rect, _)| *rect));
            bulk_heads.extend(place.heads.iter().map(|(rect, _, _)| *rect));
            islands.push(place.diff);
        }
        let main = active.draw(&mut cell, x)?;
        x = main.diff.x1 + DIFFTAP_3;
        islands.push(main.diff);
        if self.dummies > 0 {
            let place = dummy_row(self.dummies + 1).draw(&mut cell, x)?;
            x = place.diff.x1 + DIFFTAP_3;
            bulk_columns.extend(place.columns.iter().map(|(rect, _)| *rect));
            bulk_heads.extend(place.heads.iter().map(|(rect, _, _)| *rect));
            islands.push(place.diff);
        }
        let right_tie = draw_tie(&mut cell, x, 0, w)?;
        let right_tap = Rect::new(x, 0, x + tie_width, w);
        bulk_columns.push(right_tie);

        // GATE BUSES
        let bus = |side: Side| {
            main.heads.iter().filter(|(_, _, head)| *head == side).map(|(rect, _, _)| *rect).reduce(|a, b| a.union(&b))
        };
        let top_bus = bus(Side::Top).ok_or("pair has no A gate")?;
        let bottom_bus = bus(Side::Bottom).ok_or("pair has no B gate")?;
        cell.add(MET1, top_bus);
        cell.add(MET1, bottom_bus);
        cell.add_pin("ga", MET1, top_bus);
        cell.add_pin("gb", MET1, bottom_bus);

        // BULK BARS AND STRAP
        let bar_y = (top_bus.y0, top_bus.y1);
        let mut bars = Vec::new();
        let split = main.diff.x0;
        for left_side in [true, false] {
            let members: Vec<Rect> = bulk_columns
                .iter()
                .chain(bulk_heads.iter())
                .filter(|rect| (rect.x1 < split) == left_side)
                .copied()
                .collect();
            let span = members.iter().copied().reduce(|a, b| a.union(&b)).ok_or("bulk bar has no member")?;
            let bar = Rect::new(span.x0, bar_y.0, span.x1, bar_y.1);
            cell.add(MET1, bar);
            bars.push(bar);
        }
        for column in &bulk_columns {
            cell.add(MET1, Rect::new(column.x0, column.y0, column.x1, bar_y.1));
        }
        let bulk_strap = Rect::new(bars[0].x0 - (M2_5 - VIA_4A), bar_y.0, bars[1].x1 + (M2_5 - VIA_4A), bar_y.1);
        cell.add(MET2, bulk_strap);
        cell.add_pin("bulk", MET2, bulk_strap);
        for bar in &bars {
            if fill_vias(&mut cell, bar, &bulk_strap) == 0 {
                return Err("no via fits between a bulk bar and the bulk strap".into());
            }
        }

        // SOURCE AND DRAIN STRAPS
        let first = main.columns.first().map(|(rect, _)| *rect).ok_or("pair has no columns")?;
        let last = main.columns.last().map(|(rect, _)| *rect).ok_or("pair has no columns")?;
        let (lo, hi) = (first.y0 + VIA_5A - M2_4, first.y1 - VIA_5A + M2_4);
        let strap_height = ((hi - lo - 2 * M2_3AB) / 3).min(STRAP_MAX);
        let strap_height = strap_height - strap_height % 5;
        if strap_height < VIA_1A + 2 * M2_4 {
            return Err(format!(
                "W of {} um per finger leaves no room for the pair's three straps; {} um at least",
                nm_to_um(w),
                nm_to_um(MIN_PAIR_W)
            ));
        }
        let gap = (hi - lo - 3 * strap_height) / 2;
        let gap = gap - gap % 5;
        let strap_x = (first.x0 - (M2_5 - VIA_4A), last.x1 + (M2_5 - VIA_4A));
        for (column, _) in &main.columns {
            cell.add(MET1, *column);
        }
        for (index, net) in ["da", "s", "db"].iter().enumerate() {
            let y0 = if index == 2 { hi - strap_height } else { lo + index as i64 * (strap_height + gap) };
            let strap = Rect::new(strap_x.0, y0, strap_x.1, y0 + strap_height);
            cell.add(MET2, strap);
            cell.add_pin(net, MET2, strap);
            for (column, column_net) in &main.columns {
                if column_net == net && fill_vias(&mut cell, column, &strap) == 0 {
                    return Err(format!("no via fits between a {net} column and its strap"));
                }
            }
        }

        // WELL AND IMPLANTS
        let diffusion = islands.iter().copied().reduce(|a, b| a.union(&b)).ok_or("pair has no diffusion")?;
        let boundary = (DIFFTAP_3 + 1) / 2 / 5 * 5;
        let diff_cover = Rect::new(diffusion.x0 - boundary, -NSD_PSD_5, diffusion.x1 + boundary, w + NSD_PSD_5);
        cell.add(kind.diff_implant(), diff_cover);
        cell.add(kind.tap_implant(), Rect::new(left_tap.x0 - NSD_PSD_5, -NSD_PSD_5, diff_cover.x0, w + NSD_PSD_5));
        cell.add(kind.tap_implant(), Rect::new(diff_cover.x1, -NSD_PSD_5, right_tap.x1 + NSD_PSD_5, w + NSD_PSD_5));
        if let Some(layer) = kind.threshold_layer() {
            cell.add(layer, diffusion.grow(LVTN_4B.max(HVTP_4)));
        }
        if let Some(well) = kind.well() {
            cell.add(well, left_tap.union(&right_tap).union(&diffusion).grow(DIFFTAP_8.max(DIFFTAP_10)));
        }

        // NITRIDE OVER POLY CONTACTS
        for top in [true, false] {
            let licons: Vec<Rect> =
                cell.shapes_on(LICON).filter(|rect| if top { rect.y0 > w } else { rect.y1 < 0 }).copied().collect();
            if let Some(span) = licons.into_iter().reduce(|a, b| a.union(&b)) {
                cell.add(NPC, span.grow(LICON_15));
            }
        }

        cell.normalize();
        Ok(cell)
    }
}

/// Farthest that diffusion may lie from a well tie (LU.3 is 15 um), with a margin.
pub const TIE_REACH: i64 = 14_500;
/// Narrowest finger that holds the pair's three straps over its columns.
pub const MIN_PAIR_W: i64 = 1810;
/// Straps stay under the 3 um width at which met2 needs its wide spacing.
pub const STRAP_MAX: i64 = 2990;
