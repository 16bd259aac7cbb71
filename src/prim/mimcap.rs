use super::contact::{cut, cut_positions};
use crate::cell::{check_name, Cell, Passive};
use crate::geometry::{middle, nm_to_um, Rect};
use crate::tech::passive::MIM_M3;
use crate::tech::rule::*;
use crate::tech::*;

/// What one place of the array holds: a unit of capacitor i (0 is the first), or a dummy.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Unit {
    Cap(usize),
    Dummy,
}

// ARRAY GEOMETRY
/// Met4 top plate inside the capm edge, as far as the via3 enclosures allow.
const PLATE_INSET: i64 = CAPM_4 - M4_3;
/// Channel wires on met4 keep the wide-metal spacing from every top plate.
const WIRE_CLEAR: i64 = M4_5AB - PLATE_INSET;
const WIRE: i64 = 600;
const STUB: i64 = 1_000;
/// Via2 and via3 beside a capm start this far from its edge (capm.5, capm.8).
const TAB_VIA: i64 = 200;
/// Met3 tab of a bottom plate, beyond the capm edge, holding a column of via2.
const TAB: i64 = TAB_VIA + VIA2_1A + 70;
/// Met2 wire under the tabs of one capacitor along a column.
const DOWN_WIRE: (i64, i64) = (TAB_VIA - 50, TAB_VIA + VIA2_1A + 50);
/// Met3 tab of a dummy that ties its top plate down through via3.
const TIE_TAB: i64 = TAB_VIA + VIA3_1 + VIA3_5;
const TIE_M4: i64 = TAB_VIA + VIA3_1 + M4_3;
/// Capm to capm across a column channel: a tab on one side, capm.11 to the other capm.
pub const GAP_X: i64 = TIE_TAB + CAPM_11;
/// Capm to capm across a row channel: two met4 wires, each at the wide spacing.
pub const GAP_Y: i64 = 2 * WIRE_CLEAR + 2 * WIRE + M4_5AB;
/// Met3 buses and rails outside the array keep capm.11 from every capm.
const OUTER: i64 = CAPM_11 + 60;
const BUS: i64 = 1_000;
const BUS_GAP: i64 = 1_000;
const RAIL: i64 = 1_000;
const RAIL_SPACE: i64 = 500;

/// An array of square MIM units (sky130_fd_pr__cap_mim_m3_1) split between one or two capacitors
/// about the common centroid of the array.
#[derive(Clone, Debug)]
pub struct MimArray {
    unit: i64,
    columns: usize,
    rows: usize,
    split: Vec<usize>,
    rail: String,
    name: String,
}

impl MimArray {
    /// `unit` is the side of one capm square in nm.
    pub fn new(unit: i64, columns: usize, rows: usize) -> MimArray {
        MimArray { unit, columns, rows, split: vec![1, 1], rail: "vss".into(), name: "mimcap".into() }
    }

    /// Share of the units for each capacitor, for example [1, 1] or [1, 3].
    pub fn split(mut self, shares: &[usize]) -> Self {
        self.split = shares.to_vec();
        self
    }

    /// Net of the dummies' plates, a port only when the array has dummies.
    pub fn rail(mut self, rail: &str) -> Self {
        self.rail = rail.to_string();
        self
    }

    pub fn name(mut self, name: &str) -> Self {
        self.name = name.to_string();
        self
    }

    fn split_text(&self) -> String {
        self.split.iter().map(|share| share.to_string()).collect::<Vec<_>>().join(":")
    }

    /// Ports in order: top and bottom of each capacitor, then the rail if there are dummies.
    fn ports(&self, dummies: bool) -> Vec<String> {
        let mut ports: Vec<String> =
            (1..=self.split.len()).flat_map(|cap| [format!("top{cap}"), format!("bot{cap}")]).collect();
        if dummies {
            ports.push(self.rail.clone());
        }
        ports
    }

    fn check(&self) -> Result<(), String> {
        MIM_M3.check_size(self.unit, self.unit)?;
        check_name(&self.name, "cell")?;
        check_name(&self.rail, "rail")?;
        if self.columns == 0 || self.rows == 0 {
            return Err(format!("array {}x{} has no units", self.columns, self.rows));
        }
        if self.split.is_empty() || self.split.contains(&0) {
            return Err(format!("split '{}' needs one or two capacitors of one share or more", self.split_text()));
        }
        if self.split.len() > 2 {
            return Err(format!(
                "split {} has {} capacitors; the array routes one or two",
                self.split_text(),
                self.split.len()
            ));
        }
        if self.ports(false).contains(&self.rail) {
            return Err(format!("rail '{}' is already a port of the array", self.rail));
        }
        Ok(())
    }

    /// Units of each capacitor and the dummy count, for the largest multiple of the split that
    /// has a common-centroid placement with its dummies on the first and last rows.
    fn counts(&self) -> Result<(Vec<usize>, usize), String> {
        let places = self.columns * self.rows;
        let edge = if self.rows == 1 { self.columns } else { 2 * self.columns };
        let total: usize = self.split.iter().sum();
        for multiple in (1..=places / total).rev() {
            let counts: Vec<usize> = self.split.iter().map(|share| share * multiple).collect();
            let odd = counts.iter().filter(|&&count| count % 2 == 1).count();
            let dummies = places - multiple * total;
            if odd == places % 2 && dummies <= edge {
                return Ok((counts, dummies));
            }
        }
        Err(format!(
            "split {} has no common-centroid placement on a {}x{} array with dummies on its first and last rows",
            self.split_text(),
            self.columns,
            self.rows
        ))
    }

    /// What each place holds, row by row from the bottom left (index row * columns + column).
    ///
    /// Every place pairs with its image under a half turn about the middle of the array, and both
    /// take the same unit, so each capacitor has its centroid in the middle. An odd count takes the
    /// middle place itself, which exists when the array has an odd number of places. Dummies take
    /// pairs on the first and last rows, from the corners inwards. The other pairs go to the
    /// capacitors spread evenly along a path that snakes through the lower half, which gives a
    /// checkerboard for 1:1.
    pub fn placement(&self) -> Result<Vec<Unit>, String> {
        self.check()?;
        let (counts, dummies) = self.counts()?;
        let (columns, places) = (self.columns, self.columns * self.rows);
        let mut units: Vec<Option<Unit>> = vec![None; places];
        let image = |index: usize| places - 1 - index;

        // DUMMIES FROM THE CORNERS INWARDS
        let mut left = dummies;
        for step in 0..columns {
            if left == 0 {
                break;
            }
            let column = if step % 2 == 0 { step / 2 } else { columns - 1 - step / 2 };
            if units[column].is_some() || image(column) == column {
                continue;
            }
            units[column] = Some(Unit::Dummy);
            units[image(column)] = Some(Unit::Dummy);
            left -= 2;
        }
        if left != 0 {
            return Err(format!("{dummies} dummies do not fit on the first and last rows"));
        }

        // MIDDLE PLACE
        if places % 2 == 1 {
            let odd = counts.iter().position(|count| count % 2 == 1);
            units[places / 2] = odd.map(Unit::Cap);
        }

        // PAIRS ALONG THE SNAKE
        let mut half: Vec<usize> =
            (0..places).filter(|&index| index < image(index) && units[index].is_none()).collect();
        half.sort_by_key(|&index| {
            let (row, column) = (index / columns, index % columns);
            (row, if row % 2 == 0 { column } else { columns - 1 - column })
        });
        let pairs: Vec<usize> = counts.iter().map(|count| count / 2).collect();
        let mut slots: Vec<(usize, usize)> =
            (0..pairs.len()).flat_map(|cap| (0..pairs[cap]).map(move |k| (cap, k))).collect();
        slots.sort_by(|&(a, k), &(b, m)| ((2 * k + 1) * pairs[b]).cmp(&((2 * m + 1) * pairs[a])).then(a.cmp(&b)));
        if slots.len() != half.len() {
            return Err(format!("{} pairs for {} places", slots.len(), half.len()));
        }
        for (&index, &(cap, _)) in half.iter().zip(&slots) {
            units[index] = Some(Unit::Cap(cap));
            units[image(index)] = Some(Unit::Cap(cap));
        }
        units
            .into_iter()
            .enumerate()
            .map(|(index, unit)| unit.ok_or_else(|| format!("place {index} of the array is left empty")))
            .collect()
    }

    fn capm(&self, column: usize, row: usize) -> Rect {
        let x0 = column as i64 * (self.unit + GAP_X);
        let y0 = row as i64 * (self.unit + GAP_Y);
        Rect::new(x0, y0, x0 + self.unit, y0 + self.unit)
    }

    /// Hand figure of every capacitor in aF, from Magic's area and perimeter terms.
    pub fn hand_af(&self) -> Result<Vec<f64>, String> {
        let (counts, _) = self.counts()?;
        Ok(counts.iter().map(|&count| count as f64 * MIM_M3.hand_af(self.unit, self.unit)).collect())
    }

    pub fn build(&self) -> Result<Cell, String> {
        let units = self.placement()?;
        let dummies = units.iter().filter(|&&unit| unit == Unit::Dummy).count();
        let (columns, rows) = (self.columns, self.rows);
        let mut cell = Cell::new(&self.name);
        cell.ports = self.ports(dummies > 0);
        cell.comment = format!(
            "{}: generated by wiggen prim mimcap, unit={} array={}x{} split={} dummies={}",
            self.name,
            nm_to_um(self.unit),
            columns,
            rows,
            self.split_text(),
            dummies
        );

        let first = self.capm(0, 0);
        let last = self.capm(columns - 1, rows - 1);
        let mut channels = [vec![false; rows], vec![false; rows]];
        let mut down_wires = [vec![None::<(i64, i64)>; columns], vec![None; columns]];
        let (mut south_rail, mut north_rail) = (false, false);
        let mut count = vec![0usize; self.split.len()];
        let mut dummy_count = 0;

        // UNITS
        for (index, &unit) in units.iter().enumerate() {
            let (column, row) = (index % columns, index / columns);
            let capm = self.capm(column, row);
            cell.add(CAPM, capm);
            cell.add(MET3, capm.grow(CAPM_3));
            cell.add(MET4, capm.grow(-PLATE_INSET));
            let xs = cut_positions(capm.x0 + CAPM_4, capm.x1 - CAPM_4, VIA3_1, VIA3_2);
            let ys = cut_positions(capm.y0 + CAPM_4, capm.y1 - CAPM_4, VIA3_1, VIA3_2);
            for &x in &xs {
                for &y in &ys {
                    cell.add(VIA3, cut(x, y, VIA3_1));
                }
            }
            let middle = middle(capm.x0, capm.x1);
            let plate = capm.grow(CAPM_3);

            match unit {
                Unit::Cap(cap) => {
                    count[cap] += 1;
                    let top = format!("top{}", cap + 1);
                    let bottom = format!("bot{}", cap + 1);
                    cell.passives.push(Passive {
                        name: format!("C{}_{}", cap + 1, count[cap]),
                        nets: vec![top, bottom],
                        model: MIM_M3.model,
                        params: vec![("w", self.unit), ("l", self.unit)],
                    });

                    // The first capacitor reaches down and left, the second up and right.
                    channels[cap][row] = true;
                    let stub = if cap == 0 {
                        Rect::new(
                            middle - STUB / 2,
                            capm.y0 - WIRE_CLEAR - WIRE,
                            middle + STUB / 2,
                            capm.y0 + PLATE_INSET,
                        )
                    } else {
                        Rect::new(
                            middle - STUB / 2,
                            capm.y1 - PLATE_INSET,
                            middle + STUB / 2,
                            capm.y1 + WIRE_CLEAR + WIRE,
                        )
                    };
                    cell.add(MET4, stub);
                    let (tab, via_x) = if cap == 0 {
                        (Rect::new(capm.x0 - TAB, plate.y0, plate.x0, plate.y1), capm.x0 - TAB_VIA - VIA2_1A / 2)
                    } else {
                        (Rect::new(plate.x1, plate.y0, capm.x1 + TAB, plate.y1), capm.x1 + TAB_VIA + VIA2_1A / 2)
                    };
                    cell.add(MET3, tab);
                    for y in cut_positions(capm.y0, capm.y1, VIA2_1A, VIA2_2) {
                        cell.add(VIA2, cut(via_x, y, VIA2_1A));
                    }
                    let span = down_wires[cap][column].get_or_insert((plate.y0, plate.y1));
                    *span = (span.0.min(plate.y0), span.1.max(plate.y1));
                }
                Unit::Dummy => {
                    dummy_count += 1;
                    cell.passives.push(Passive {
                        name: format!("D{dummy_count}"),
                        nets: vec![self.rail.clone(), self.rail.clone()],
                        model: MIM_M3.model,
                        params: vec![("w", self.unit), ("l", self.unit)],
                    });

                    // Top plate down to the bottom plate through via3 on a side tab
                    let leftward = 2 * column < columns;
                    let (tab, tie, via_x) = if leftward {
                        (
                            Rect::new(capm.x0 - TIE_TAB, plate.y0, plate.x0, plate.y1),
                            (capm.x0 - TIE_M4, capm.x0 + PLATE_INSET),
                            capm.x0 - TAB_VIA - VIA3_1 / 2,
                        )
                    } else {
                        (
                            Rect::new(plate.x1, plate.y0, capm.x1 + TIE_TAB, plate.y1),
                            (capm.x1 - PLATE_INSET, capm.x1 + TIE_M4),
                            capm.x1 + TAB_VIA + VIA3_1 / 2,
                        )
                    };
                    cell.add(MET3, tab);
                    for &y in &ys {
                        cell.add(VIA3, cut(via_x, y, VIA3_1));
                    }
                    let (low, high) = (ys[0] - VIA3_1 / 2 - M4_3, ys[ys.len() - 1] + VIA3_1 / 2 + M4_3);
                    cell.add(MET4, Rect::new(tie.0, low, tie.1, high));

                    // Bottom plate out to the rail beyond the first or last row
                    if row == 0 {
                        south_rail = true;
                        cell.add(MET3, Rect::new(plate.x0, first.y0 - OUTER, plate.x1, plate.y0));
                    } else {
                        north_rail = true;
                        cell.add(MET3, Rect::new(plate.x0, plate.y1, plate.x1, last.y1 + OUTER));
                    }
                }
            }
        }

        // TOP PLATES: MET4 CHANNELS AND BUSES
        let a_bus = (first.x0 - BUS_GAP - BUS, first.x0 - BUS_GAP);
        let b_bus = (last.x1 + BUS_GAP, last.x1 + BUS_GAP + BUS);
        for cap in 0..self.split.len() {
            let mut span: Option<(i64, i64)> = None;
            for row in (0..rows).filter(|&row| channels[cap][row]) {
                let capm = self.capm(0, row);
                let wire = if cap == 0 {
                    Rect::new(a_bus.0, capm.y0 - WIRE_CLEAR - WIRE, last.x1 - PLATE_INSET, capm.y0 - WIRE_CLEAR)
                } else {
                    Rect::new(first.x0 + PLATE_INSET, capm.y1 + WIRE_CLEAR, b_bus.1, capm.y1 + WIRE_CLEAR + WIRE)
                };
                cell.add(MET4, wire);
                let s = span.get_or_insert((wire.y0, wire.y1));
                *s = (s.0.min(wire.y0), s.1.max(wire.y1));
            }
            let (low, high) = span.ok_or_else(|| format!("capacitor {} has no units", cap + 1))?;
            let (x0, x1) = if cap == 0 { a_bus } else { b_bus };
            let bus = Rect::new(x0, low, x1, high);
            cell.add(MET4, bus);
            cell.add_pin(&format!("top{}", cap + 1), MET4, bus);
        }

        // RAILS OF THE DUMMIES
        let mut south_edge = first.y0 - OUTER;
        let mut north_edge = last.y1 + OUTER;
        let link = (a_bus.0 - RAIL_SPACE - RAIL, a_bus.0 - RAIL_SPACE);
        let rail_x0 = if south_rail && north_rail { link.0 } else { first.x0 - TAB };
        let mut rail_pins = Vec::new();
        if south_rail {
            rail_pins.push(Rect::new(rail_x0, south_edge - RAIL, last.x1 + TAB, south_edge));
            south_edge -= RAIL + RAIL_SPACE;
        }
        if north_rail {
            rail_pins.push(Rect::new(rail_x0, north_edge, last.x1 + TAB, north_edge + RAIL));
            north_edge += RAIL + RAIL_SPACE;
        }
        if south_rail && north_rail {
            rail_pins.push(Rect::new(link.0, first.y0 - OUTER - RAIL, link.1, last.y1 + OUTER + RAIL));
        }
        for rect in rail_pins {
            cell.add(MET3, rect);
            cell.add_pin(&self.rail, MET3, rect);
        }

        // BOTTOM PLATES: MET2 DOWN THE COLUMNS TO A MET3 BUS
        for cap in 0..self.split.len() {
            let bus = if cap == 0 {
                Rect::new(first.x0 - TAB, south_edge - BUS, last.x1 + TAB, south_edge)
            } else {
                Rect::new(first.x0 - TAB, north_edge, last.x1 + TAB, north_edge + BUS)
            };
            cell.add(MET3, bus);
            cell.add_pin(&format!("bot{}", cap + 1), MET3, bus);
            let via_ys = cut_positions(bus.y0 + M3_4 + 20, bus.y1 - M3_4 - 20, VIA2_1A, VIA2_2);
            for column in 0..columns {
                let Some((low, high)) = down_wires[cap][column] else { continue };
                let capm = self.capm(column, 0);
                let (x0, x1, low, high) = if cap == 0 {
                    (capm.x0 - DOWN_WIRE.1, capm.x0 - DOWN_WIRE.0, bus.y0, high)
                } else {
                    (capm.x1 + DOWN_WIRE.0, capm.x1 + DOWN_WIRE.1, low, bus.y1)
                };
                cell.add(MET2, Rect::new(x0, low, x1, high));
                for &y in &via_ys {
                    cell.add(VIA2, cut((x0 + x1) / 2, y, VIA2_1A));
                }
            }
        }

        cell.passives.sort_by_key(|passive| {
            let (kind, number) = passive.name.split_at(1);
            let numbers: Vec<usize> = number.split('_').filter_map(|part| part.parse().ok()).collect();
            (kind.to_string(), numbers)
        });
        cell.normalize();
        Ok(cell)
    }
}
