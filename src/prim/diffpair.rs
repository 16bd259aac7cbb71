use std::fmt;

use super::guardring::RingTap;
use super::mos::{
    draw_body, draw_gate_bus, draw_straps, plan_straps, with_dummies, with_reach, Body, Gate, Row, Side, Taps,
};
use crate::cell::{check_name, Cell};
use crate::geometry::nm_to_um;
use crate::tech::device::Mos;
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

    /// Units of one repeat, 0 for A and 1 for B.
    fn repeat(&self) -> &'static [usize] {
        match self {
            Centroid::Abba => &[0, 1, 1, 0],
            Centroid::Abab => &[0, 1],
            Centroid::Abbabaab => &[0, 1, 1, 0, 1, 0, 0, 1],
        }
    }

    /// Device of every finger along the row, 0 for A and 1 for B, with `fingers` fingers per device.
    /// A unit is two fingers, so that is also the count of units of both devices together.
    pub fn devices(&self, fingers: usize) -> Vec<usize> {
        let repeat = self.repeat();
        (0..fingers).map(|unit| repeat[unit % repeat.len()]).flat_map(|device| [device, device]).collect()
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

/// Ports of the pair in subcircuit order, ahead of the bulk, which the ring's rail names when guarded.
pub const PORTS: [&str; 5] = ["da", "db", "ga", "gb", "s"];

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
    body: Body,
    name: String,
    error: Option<String>,
}

impl<K: MosKind> DiffPair<K> {
    /// `w` is the width of one finger and `l` the gate length, both in nm.
    pub fn new(kind: K, w: i64, l: i64) -> DiffPair<K> {
        let error = Mos::new(kind, w, l).err().map(|err| err.to_string());
        DiffPair {
            kind,
            w,
            l,
            fingers: 4,
            centroid: Centroid::Abba,
            dummies: 2,
            body: Body::default(),
            name: "diffpair".into(),
            error,
        }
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

    /// Puts the pair inside a closed guard ring of `tap`, tied to the bulk port, which takes the
    /// name `rail`.
    pub fn guard(mut self, tap: RingTap, rail: &str) -> Self {
        self.body = Body::guarded(tap, rail);
        self
    }

    pub fn name(mut self, name: &str) -> Self {
        self.name = name.to_string();
        self
    }

    /// Finger order along the row, A and B only.
    pub fn finger_order(&self) -> Vec<char> {
        self.centroid.devices(self.fingers).iter().map(|&device| ['A', 'B'][device]).collect()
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
        check_name(&self.name, "cell")?;
        let ports: Vec<String> = PORTS.iter().map(|port| port.to_string()).collect();
        self.body.check(self.kind.kind(), "pair", &ports)
    }

    /// Draws the pair with end ties, or inside a ring of tap where the ends do not reach the
    /// middle of the row or a guard ring is asked for.
    pub fn build(&self) -> Result<Cell, String> {
        self.check()?;
        with_reach(self.kind.kind(), self.w, self.body.guard.is_some(), |taps| self.draw(taps))
    }

    fn draw(&self, taps: Taps) -> Result<Cell, String> {
        let kind = self.kind.kind();
        let (w, l) = (self.w, self.l);
        let mut cell = Cell::new(&self.name);
        cell.ports = PORTS.iter().map(|port| port.to_string()).collect();
        cell.ports.push(self.body.bulk.clone());
        cell.comment = format!(
            "{}: generated by wiggen prim diffpair, {} w={} l={} fingers={} pattern={} dummies={}{}",
            self.name,
            kind.name,
            nm_to_um(w),
            nm_to_um(l),
            self.fingers,
            self.centroid,
            self.dummies,
            self.body.note(taps)
        );

        // DEVICES, THEN DUMMIES AT BOTH ENDS
        let mut gates = Vec::new();
        let mut diffusions = vec!["s".to_string()];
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
                bulk: self.body.bulk.clone(),
            });
            diffusions.push(if index % 2 == 0 { drain.into() } else { "s".into() });
        }
        let (gates, diffusions) = with_dummies(gates, diffusions, self.dummies, &self.body.bulk, "s");

        // ROW, STRAPS, GATE BUSES AND BODY
        let (straps, levels) = plan_straps(w, &["da", "db"], "s")?;
        let row = Row { kind, w, l, gates, diffusions };
        let place = row.draw(&mut cell, 0, levels)?;
        draw_straps(&mut cell, &place, &straps)?;
        draw_gate_bus(&mut cell, &place, "ga", Side::Top)?;
        draw_gate_bus(&mut cell, &place, "gb", Side::Bottom)?;
        draw_body(&mut cell, kind, &place, levels, taps, &self.body.bulk)?;

        cell.normalize();
        Ok(cell)
    }
}
