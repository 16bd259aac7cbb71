use std::fmt;

use super::mos::{
    column_cuts, draw_tie, fill_vias, tap_reach, Gate, HeadLevels, Row, Side, COLUMN_M1, END_DIFF, HEAD_LICON, HEAD_M1,
    TIE_WIDTH,
};
use crate::cell::Cell;
use crate::geometry::{half_up, nm_to_um, snap_down, Rect};
use crate::tech::device::Mos;
use crate::tech::rule::*;
use crate::tech::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Centroid {
    /// Common centroid: units A B B A, repeated.
    Abba,
    /// Interdigitated: units A B, repeated. The centroids differ by one unit.
    Abab,
    /// Common centroid whose mirror image swaps A and B: units A B B A B A A B, repeated. Every
    /// A finger has a B finger at the same distances from the two diffusion ends, so the kit's
    /// length-of-diffusion stress shifts both devices alike.
    Abbabaab,
}

impl Centroid {
    pub fn parse(text: &str) -> Result<Centroid, String> {
        match text.to_ascii_lowercase().as_str() {
            "abba" => Ok(Centroid::Abba),
            "abab" => Ok(Centroid::Abab),
            "abbabaab" => Ok(Centroid::Abbabaab),
            _ => Err(format!("unknown pattern '{text}' (known: abba, abab, abbabaab)")),
        }
    }

    /// Fingers of each device that one repeat of the pattern holds: half its units, two fingers each.
    pub fn fingers_per_repeat(&self) -> usize {
        self.repeat().len()
    }

    fn repeat(&self) -> &'static [char] {
        match self {
            Centroid::Abba => &['A', 'B', 'B', 'A'],
            Centroid::Abab => &['A', 'B'],
            Centroid::Abbabaab => &['A', 'B', 'B', 'A', 'B', 'A', 'A', 'B'],
        }
    }
}

impl fmt::Display for Centroid {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let name = match self {
            Centroid::Abba => "abba",
            Centroid::Abab => "abab",
            Centroid::Abbabaab => "abbabaab",
        };
        write!(f, "{name}")
    }
}

/// Ports of the pair, in subcircuit order.
pub const PORTS: [&str; 6] = ["da", "db", "ga", "gb", "s", "bulk"];

/// Farthest that diffusion may lie from a tap contact. The reach is measured to the box around a
/// tie's licons, which can be up to half a licon space nearer than the licon itself, so one whole
/// space comes off LU.2 and LU.3.
pub const TIE_REACH: i64 = LU_REACH - LICON_2;
/// Straps over the diffusion stay under the 3 um width at which met2 needs its wide spacing.
pub const STRAP_MAX: i64 = 2990;
/// Narrowest strap that holds a via.
pub const STRAP_MIN: i64 = VIA_1A + 2 * M2_4;

/// How the row reaches its well or substrate ties.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Taps {
    /// A tie beside each end of the row.
    Ends,
    /// A closed ring of tap around the row.
    Ring,
}

/// Differential pair on one diffusion. A unit is two fingers around a shared drain, so every A-B
/// boundary is the common source. Dummies continue the diffusion at both ends, with their gates on
/// the bulk rail and their diffusions on the common source, so that every active finger has
/// diffusion on both sides. Ties stand beside the row ends, or a ring of tap surrounds the row
/// when the ends alone are too far from its middle.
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

    fn check(&self) -> Result<(), String> {
        if let Some(error) = &self.error {
            return Err(error.clone());
        }
        let per_repeat = self.centroid.fingers_per_repeat();
        if self.fingers == 0 || !self.fingers.is_multiple_of(per_repeat) {
            return Err(format!(
                "pattern {} needs fingers per device in multiples of {per_repeat}, got {}",
                self.centroid, self.fingers
            ));
        }
        if self.name.is_empty() || !self.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(format!("cell name '{}' must be letters, digits and underscores", self.name));
        }
        Ok(())
    }

    /// Draws the pair with end ties, or inside a ring of tap where the ends do not reach the
    /// middle of the row.
    pub fn build(&self) -> Result<Cell, String> {
        self.check()?;
        let kind = self.kind.kind();
        let mut reach = 0;
        for taps in [Taps::Ends, Taps::Ring] {
            let cell = self.draw(taps)?;
            reach = tap_reach(&cell).ok_or("pair has diffusion but no tap contact")?;
            if reach <= TIE_REACH {
                return Ok(cell);
            }
        }
        let rule = kind.latchup_rule();
        Err(format!(
            "{rule}: W of {} um per finger leaves a diffusion point {} um from the nearest tap contact even \
             inside a ring, over the {} um that wiggen allows ({rule} is {} um); wiggen draws no taps \
             inside a row, so narrower fingers are needed",
            nm_to_um(self.w),
            nm_to_um(reach),
            nm_to_um(TIE_REACH),
            nm_to_um(LU_REACH)
        ))
    }

    fn draw(&self, taps: Taps) -> Result<Cell, String> {
        let kind = self.kind.kind();
        let (w, l) = (self.w, self.l);
        let mut cell = Cell::new(&self.name);
        cell.ports = PORTS.iter().map(|port| port.to_string()).collect();
        cell.comment = format!(
            "{}: generated by wiggen prim diffpair, {} w={} l={} fingers={} pattern={} dummies={}{}",
            self.name,
            kind.name,
            nm_to_um(w),
            nm_to_um(l),
            self.fingers,
            self.centroid,
            self.dummies,
            if taps == Taps::Ring { ", in a tap ring" } else { "" }
        );

        // ROW, DUMMIES AT BOTH ENDS
        let dummy = |index: usize| Gate {
            net: "bulk".into(),
            side: Side::Top,
            device: format!("D{index}"),
            source: "s".into(),
            bulk: "bulk".into(),
        };
        let mut gates: Vec<Gate> = (1..=self.dummies).map(dummy).collect();
        let mut diffusions = vec!["s".to_string(); self.dummies + 1];
        let mut count = [0usize; 2];
        for (index, &device) in self.finger_order().iter().enumerate() {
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
        gates.extend((self.dummies + 1..=2 * self.dummies).map(dummy));
        diffusions.extend(vec!["s".to_string(); self.dummies]);

        // STRAPS, OVER THE DIFFUSION WHERE THREE FIT, ELSE IN BANDS ABOVE AND BELOW IT
        let cuts = column_cuts(w)?;
        let (lo, hi) = (cuts.metal.0 + VIA_5A - M2_4, cuts.metal.1 - VIA_5A + M2_4);
        let inside = snap_down(((hi - lo - 2 * M2_3AB) / 3).min(STRAP_MAX));
        let column_reach = VIA_5A - M2_4;
        let (straps, levels): (Vec<(&str, i64, i64)>, HeadLevels) = if inside >= STRAP_MIN {
            let middle = lo + inside + snap_down((hi - lo - 3 * inside) / 2);
            (
                vec![("da", lo, lo + inside), ("s", middle, middle + inside), ("db", hi - inside, hi)],
                HeadLevels::close(w),
            )
        } else {
            let outer = STRAP_MIN + M2_2;
            let band = outer + STRAP_MIN;
            let head = band + column_reach + M1_2 + HEAD_M1 / 2;
            (
                vec![("s", w, w + STRAP_MIN), ("da", w + outer, w + band), ("s", -STRAP_MIN, 0), ("db", -band, -outer)],
                HeadLevels { top: w + head, bottom: -head },
            )
        };
        let row = Row { kind, w, l, gates, diffusions };
        let place = row.draw(&mut cell, 0, levels)?;
        let diff = place.diff;

        // COLUMNS AND STRAPS
        let first = place.columns.first().map(|(rect, _)| *rect).ok_or("pair has no columns")?;
        let last = place.columns.last().map(|(rect, _)| *rect).ok_or("pair has no columns")?;
        let strap_x = (first.x0 - (M2_5 - VIA_4A), last.x1 + (M2_5 - VIA_4A));
        let straps: Vec<(&str, Rect)> =
            straps.iter().map(|&(net, y0, y1)| (net, Rect::new(strap_x.0, y0, strap_x.1, y1))).collect();
        for (net, strap) in &straps {
            cell.add(MET2, *strap);
            cell.add_pin(net, MET2, *strap);
        }
        for (metal, net) in &place.columns {
            let own: Vec<&Rect> = straps.iter().filter(|(strap_net, _)| strap_net == net).map(|(_, r)| r).collect();
            let y0 = own.iter().map(|strap| strap.y0 - column_reach).fold(metal.y0, i64::min);
            let y1 = own.iter().map(|strap| strap.y1 + column_reach).fold(metal.y1, i64::max);
            let column = Rect::new(metal.x0, y0, metal.x1, y1);
            cell.add(MET1, column);
            for strap in own {
                if fill_vias(&mut cell, &column, strap) == 0 {
                    return Err(format!("no via fits between a {net} column and its strap"));
                }
            }
        }

        // GATE BUSES
        for (net, side) in [("ga", Side::Top), ("gb", Side::Bottom)] {
            let bus = place
                .heads
                .iter()
                .filter(|head| head.net == net && head.side == side)
                .map(|head| head.metal)
                .reduce(|a, b| a.union(&b))
                .ok_or_else(|| format!("pair has no {net} gate"))?;
            cell.add(MET1, bus);
            cell.add_pin(net, MET1, bus);
        }

        // TIES
        let spacing = kind.tap_spacing();
        let bar_y = (levels.top - HEAD_M1 / 2, levels.top + HEAD_M1 / 2);
        let mut tap_rects = Vec::new();
        let mut tie_metal = Vec::new();
        match taps {
            Taps::Ends => {
                for x0 in [diff.x0 - spacing - TIE_WIDTH, diff.x1 + spacing] {
                    let tap = Rect::new(x0, 0, x0 + TIE_WIDTH, w);
                    let metal = draw_tie(&mut cell, tap, LICON_7)?;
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
                let outer = inner.grow(TIE_WIDTH);
                for tap in [
                    Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
                    Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
                ] {
                    let metal = draw_tie(&mut cell, tap, LICON_7)?;
                    cell.add(MET1, metal);
                    tap_rects.push(tap);
                }
                for x0 in [outer.x0, inner.x1] {
                    let tap = Rect::new(x0, outer.y0, x0 + TIE_WIDTH, outer.y1);
                    draw_tie(&mut cell, tap, TIE_WIDTH + CT_2)?;
                    let margin = (TIE_WIDTH - COLUMN_M1) / 2;
                    let strip = Rect::new(x0 + margin, outer.y0 + margin, x0 + TIE_WIDTH - margin, outer.y1 - margin);
                    cell.add(MET1, strip);
                    tap_rects.push(tap);
                    tie_metal.push(strip);
                }
            }
        }

        // BULK BARS AND STRAP
        let mut bars = Vec::new();
        for (index, tie) in tie_metal.iter().enumerate() {
            let left = index == 0;
            let reach = place
                .heads
                .iter()
                .filter(|head| head.net == "bulk" && (head.metal.x1 < diff.x0 + diff.width() / 2) == left)
                .map(|head| head.metal)
                .fold(*tie, |a, b| a.union(&b));
            let bar = Rect::new(reach.x0, bar_y.0, reach.x1, bar_y.1);
            cell.add(MET1, bar);
            bars.push(bar);
        }
        let bulk_strap = Rect::new(bars[0].x0 - (M2_5 - VIA_4A), bar_y.0, bars[1].x1 + (M2_5 - VIA_4A), bar_y.1);
        cell.add(MET2, bulk_strap);
        cell.add_pin("bulk", MET2, bulk_strap);
        for bar in &bars {
            if fill_vias(&mut cell, bar, &bulk_strap) == 0 {
                return Err("no via fits between a bulk bar and the bulk strap".into());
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
            let everything = cell.bbox().ok_or("pair has no shapes")?;
            cell.add(HVI, everything.grow(HVDIFFTAP_22));
            if kind.polarity == Polarity::N {
                cell.add(HVNTM, diff.grow(HVNTM_3));
            }
        }

        cell.normalize();
        Ok(cell)
    }
}
