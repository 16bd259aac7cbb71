use super::diffpair::Centroid;
use super::guardring::RingTap;
use super::mos::{
    draw_body, draw_gate_bus, draw_straps, plan_straps, with_dummies, with_reach, Body, Gate, Row, Side, Taps,
};
use crate::cell::{check_name, Cell};
use crate::geometry::nm_to_um;
use crate::tech::device::Mos;
use crate::tech::*;

/// Current mirror array on one diffusion. Every device shares the gate `g` and the source `s`, and
/// device i has its own drain `d<i>`, the reference being d1. A unit is two fingers of W, so a
/// ratio of 1:4 gives the reference two fingers and the output eight. The fingers are placed about
/// the middle of the row, so every device has its centroid there. Dummies continue the diffusion at
/// both ends with their gates on the bulk. A ratio of one count draws a single device of that many
/// units, the OTA's tails, cascodes and diodes.
#[derive(Clone, Debug)]
pub struct Mirror<K: MosKind> {
    kind: K,
    w: i64,
    l: i64,
    ratio: Vec<usize>,
    dummies: usize,
    body: Body,
    name: String,
    error: Option<String>,
}

impl<K: MosKind> Mirror<K> {
    /// `w` is the width of one finger and `l` the gate length, both in nm.
    pub fn new(kind: K, w: i64, l: i64) -> Mirror<K> {
        let error = Mos::new(kind, w, l).err().map(|err| err.to_string());
        Mirror { kind, w, l, ratio: vec![1, 1], dummies: 2, body: Body::default(), name: "mirror".into(), error }
    }

    /// Units of each device, the reference first.
    pub fn ratio(mut self, units: &[usize]) -> Self {
        self.ratio = units.to_vec();
        self
    }

    /// Dummy fingers at each end.
    pub fn dummies(mut self, dummies: usize) -> Self {
        self.dummies = dummies;
        self
    }

    /// Puts the mirror inside a closed guard ring of `tap`, tied to the bulk port, which takes the
    /// name `rail`.
    pub fn guard(mut self, tap: RingTap, rail: &str) -> Self {
        self.body = Body::guarded(tap, rail);
        self
    }

    pub fn name(mut self, name: &str) -> Self {
        self.name = name.to_string();
        self
    }

    fn drains(&self) -> Vec<String> {
        (1..=self.ratio.len()).map(|device| format!("d{device}")).collect()
    }

    /// Device index of every finger along the row, dummies left out.
    ///
    /// One half of the row runs from its end to its middle and the other half is its mirror image.
    /// A half takes as many fingers of each device as that device has units. Inside the row a run
    /// of one device's fingers must be even, because both of its outer diffusions are the common
    /// source. So a device with an odd unit count sits in the middle, where its run doubles, and a
    /// second one at the row ends, where the outer diffusion is its drain. The rest go in twos,
    /// spread evenly along the half.
    ///
    /// Two devices of equal size in multiples of four units take the pair's ABBA BAAB units instead,
    /// whose mirror image swaps them. Both then see the same set of distances to the diffusion ends,
    /// where in a palindrome one of them would hold both ends and carry more of the kit's
    /// length-of-diffusion stress.
    pub fn finger_order(&self) -> Result<Vec<usize>, String> {
        if let [first, second] = self.ratio[..] {
            if first == second && first % 4 == 0 {
                return Ok(Centroid::Abbabaab.devices(2 * first));
            }
        }
        let odd: Vec<usize> = (0..self.ratio.len()).filter(|&device| self.ratio[device] % 2 == 1).collect();
        if odd.len() > 2 {
            return Err(format!(
                "ratio {} has {} devices with an odd unit count; one can take the middle of the row and one its \
                 ends, so wiggen cannot place the rest about a common centroid",
                self.ratio_text(),
                odd.len()
            ));
        }
        let middle = odd.first().copied();
        let end = odd.get(1).copied();
        let pairs: Vec<usize> = (0..self.ratio.len())
            .map(|device| {
                let single = usize::from(Some(device) == middle || Some(device) == end);
                (self.ratio[device] - single) / 2
            })
            .collect();

        // Pair k of a device with p pairs sits at (2k + 1) / 2p of the half.
        let mut slots: Vec<(usize, usize)> =
            (0..pairs.len()).flat_map(|device| (0..pairs[device]).map(move |k| (device, k))).collect();
        slots.sort_by(|&(a, k), &(b, m)| {
            let left = (2 * k + 1) * pairs[b];
            let right = (2 * m + 1) * pairs[a];
            left.cmp(&right).then(a.cmp(&b))
        });

        let mut half: Vec<usize> = end.into_iter().collect();
        half.extend(slots.iter().flat_map(|&(device, _)| [device, device]));
        half.extend(middle);
        let mut order = half.clone();
        order.extend(half.iter().rev());
        Ok(order)
    }

    fn ratio_text(&self) -> String {
        self.ratio.iter().map(|units| units.to_string()).collect::<Vec<_>>().join(":")
    }

    fn check(&self) -> Result<(), String> {
        if let Some(error) = &self.error {
            return Err(error.clone());
        }
        if self.ratio.is_empty() || self.ratio.contains(&0) {
            return Err(format!("ratio '{}' needs one or more devices of one unit or more", self.ratio_text()));
        }
        check_name(&self.name, "cell")?;
        let mut ports = self.drains();
        ports.extend(["g".to_string(), "s".to_string()]);
        self.body.check(self.kind.kind(), "mirror", &ports)
    }

    /// Draws the mirror with end ties, or inside a ring of tap where the ends do not reach the
    /// middle of the row or a guard ring is asked for.
    pub fn build(&self) -> Result<Cell, String> {
        self.check()?;
        let order = self.finger_order()?;
        with_reach(self.kind.kind(), self.w, self.body.guard.is_some(), |taps| self.draw(&order, taps))
    }

    fn draw(&self, order: &[usize], taps: Taps) -> Result<Cell, String> {
        let kind = self.kind.kind();
        let (w, l) = (self.w, self.l);
        let drains = self.drains();
        let mut cell = Cell::new(&self.name);
        cell.ports = drains.clone();
        cell.ports.extend(["g".to_string(), "s".to_string(), self.body.bulk.clone()]);
        cell.comment = format!(
            "{}: generated by wiggen prim mirror, {} w={} l={} ratio={} dummies={}{}",
            self.name,
            kind.name,
            nm_to_um(w),
            nm_to_um(l),
            self.ratio_text(),
            self.dummies,
            self.body.note(taps)
        );

        // DIFFUSIONS OF THE DEVICES
        let first_run = order.iter().take_while(|&&device| device == order[0]).count();
        let mut diffusions = vec![if first_run % 2 == 1 { drains[order[0]].clone() } else { "s".to_string() }];
        for &device in order {
            let left = diffusions.last().cloned().unwrap_or_default();
            let right = if left == "s" {
                drains[device].clone()
            } else if left == drains[device] {
                "s".to_string()
            } else {
                return Err(format!("finger of d{} would sit beside {left}", device + 1));
            };
            diffusions.push(right);
        }

        // DEVICE GATES, THEN DUMMIES AT BOTH ENDS
        let mut count = vec![0usize; self.ratio.len()];
        let mut gates = Vec::new();
        for &device in order {
            count[device] += 1;
            gates.push(Gate {
                net: "g".into(),
                side: Side::Bottom,
                device: format!("M{}_{}", device + 1, count[device]),
                source: "s".into(),
                bulk: self.body.bulk.clone(),
            });
        }
        let (gates, diffusions) = with_dummies(gates, diffusions, self.dummies, &self.body.bulk, "s");

        // ROW, STRAPS, GATE BUS AND BODY
        let drain_names: Vec<&str> = drains.iter().map(String::as_str).collect();
        let (straps, levels) = plan_straps(w, &drain_names, "s")?;
        let row = Row { kind, w, l, gates, diffusions };
        let place = row.draw(&mut cell, 0, levels)?;
        draw_straps(&mut cell, &place, &straps)?;
        draw_gate_bus(&mut cell, &place, "g", Side::Bottom)?;
        draw_body(&mut cell, kind, &place, levels, taps, &self.body.bulk)?;

        cell.normalize();
        Ok(cell)
    }
}
