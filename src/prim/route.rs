use super::contact::cut_positions;
use crate::cell::{check_name, Cell};
use crate::geometry::{nm_to_um, snap_down, Rect, GRID};
use crate::tech::rule::*;
use crate::tech::*;

/// A routing layer with the layer below it and the cut between the two. Enclosures are given
/// across a strip and along it, where the kit asks for more on one of two adjacent edges.
#[derive(Debug)]
pub struct Stack {
    pub layer: Layer,
    pub width: (i64, &'static str),
    pub space: (i64, &'static str),
    pub wide_space: (i64, &'static str),
    pub below: Layer,
    pub below_width: i64,
    pub below_space: i64,
    pub below_wide_space: i64,
    pub cut: Layer,
    pub cut_size: i64,
    pub cut_space: i64,
    pub below_enclosure: (i64, i64),
    pub enclosure: (i64, i64),
}

/// Metal wider than this takes the wide spacing rule.
pub const WIDE_METAL: i64 = 3_000;

/// Pitch of the vias that tie the shields to the plane. Far tighter than the shield needs; the
/// via arrays stay small in GDS.
pub const STITCH_PITCH: i64 = 1_000;

// ROUTING LAYERS
pub const STACKS: [Stack; 4] = [
    Stack {
        layer: MET1,
        width: (M1_1, "m1.1"),
        space: (M1_2, "m1.2"),
        wide_space: (M1_3AB, "m1.3ab"),
        below: LI,
        below_width: LI_1,
        below_space: LI_3,
        below_wide_space: LI_3,
        cut: MCON,
        cut_size: CT_1,
        cut_space: CT_2,
        below_enclosure: (CT_4, CT_4),
        enclosure: (M1_4, M1_5),
    },
    Stack {
        layer: MET2,
        width: (M2_1, "m2.1"),
        space: (M2_2, "m2.2"),
        wide_space: (M2_3AB, "m2.3ab"),
        below: MET1,
        below_width: M1_1,
        below_space: M1_2,
        below_wide_space: M1_3AB,
        cut: VIA1,
        cut_size: VIA_1A,
        cut_space: VIA_2,
        below_enclosure: (VIA_4A, VIA_5A),
        enclosure: (M2_4, M2_5),
    },
    Stack {
        layer: MET3,
        width: (M3_1, "m3.1"),
        space: (M3_2, "m3.2"),
        wide_space: (M3_3CD, "m3.3cd"),
        below: MET2,
        below_width: M2_1,
        below_space: M2_2,
        below_wide_space: M2_3AB,
        cut: VIA2,
        cut_size: VIA2_1A,
        cut_space: VIA2_2,
        below_enclosure: (VIA2_4, VIA2_5),
        enclosure: (M3_4, M3_4),
    },
    Stack {
        layer: MET4,
        width: (M4_1, "m4.1"),
        space: (M4_2, "m4.2"),
        wide_space: (M4_5AB, "m4.5ab"),
        below: MET3,
        below_width: M3_1,
        below_space: M3_2,
        below_wide_space: M3_3CD,
        cut: VIA3,
        cut_size: VIA3_1,
        cut_space: VIA3_2,
        below_enclosure: (VIA3_4, VIA3_5),
        enclosure: (M4_3, M4_3),
    },
];

impl Stack {
    pub fn parse(text: &str) -> Result<&'static Stack, String> {
        let name = text.to_ascii_lowercase();
        STACKS
            .iter()
            .find(|stack| stack.layer.name == name)
            .ok_or_else(|| format!("unknown routing layer '{text}' (known: met1, met2, met3, met4)"))
    }

    /// Narrowest shield that holds a cut with both metals' enclosures across it.
    pub fn shield_width(&self) -> i64 {
        let enclosure = self.enclosure.0.max(self.below_enclosure.0);
        let width = self.width.0.max(self.cut_size + 2 * enclosure);
        width + width % (2 * GRID)
    }

    /// Enclosure of a cut at the end of a strip on either metal.
    fn along(&self) -> i64 {
        self.enclosure.1.max(self.below_enclosure.1)
    }

    /// Length of a strip of the layer below that holds one cut.
    pub fn pad(&self) -> i64 {
        (self.cut_size + 2 * self.below_enclosure.1).max(self.below_width)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Segment {
    start: (i64, i64),
    end: (i64, i64),
}

impl Segment {
    fn horizontal(&self) -> bool {
        self.start.1 == self.end.1
    }

    /// +1 when the segment runs towards larger coordinates.
    fn sign(&self) -> i64 {
        let (from, to) = self.axis();
        if to > from {
            1
        } else {
            -1
        }
    }

    fn axis(&self) -> (i64, i64) {
        if self.horizontal() {
            (self.start.0, self.end.0)
        } else {
            (self.start.1, self.end.1)
        }
    }

    fn length(&self) -> i64 {
        (self.axis().1 - self.axis().0).abs()
    }

    /// A rectangle from `u0` to `u1` along the segment, measured from its start in its direction,
    /// and from `v0` to `v1` across it, measured from the centre line towards larger coordinates.
    fn rect(&self, u0: i64, u1: i64, v0: i64, v1: i64) -> Rect {
        let start = self.axis().0;
        let (a0, a1) = (start + self.sign() * u0, start + self.sign() * u1);
        if self.horizontal() {
            Rect::new(a0, self.start.1 + v0, a1, self.start.1 + v1)
        } else {
            Rect::new(self.start.0 + v0, a0, self.start.0 + v1, a1)
        }
    }
}

fn point_text((x, y): (i64, i64)) -> String {
    format!("({}, {}) um", nm_to_um(x), nm_to_um(y))
}

/// Splits a path into segments, joining straight runs, or says why it cannot be routed.
fn segments(path: &[(i64, i64)]) -> Result<Vec<Segment>, String> {
    if path.len() < 2 {
        return Err("a route's path needs two points at least".into());
    }
    if let Some(&point) = path.iter().find(|(x, y)| x % GRID != 0 || y % GRID != 0) {
        return Err(format!("path point {} is off the {GRID} nm grid", point_text(point)));
    }
    let mut segments: Vec<Segment> = Vec::new();
    for pair in path.windows(2) {
        let segment = Segment { start: pair[0], end: pair[1] };
        if pair[0] == pair[1] {
            return Err(format!("path repeats the point {}", point_text(pair[0])));
        }
        if pair[0].0 != pair[1].0 && pair[0].1 != pair[1].1 {
            return Err(format!("path from {} to {} is not Manhattan", point_text(pair[0]), point_text(pair[1])));
        }
        match segments.last_mut() {
            Some(last) if last.horizontal() == segment.horizontal() => {
                if last.sign() != segment.sign() {
                    return Err(format!("path turns back on itself at {}", point_text(pair[0])));
                }
                last.end = segment.end;
            }
            _ => segments.push(segment),
        }
    }
    Ok(segments)
}

/// Where a drawn route can be reached. `ends` are the conductor's last `end_clear` at each end,
/// with nothing of the route below them, so that a device can join there from the layer below or
/// by continuing the conductor past the end.
#[derive(Clone, Debug)]
pub struct RoutePlace {
    pub ends: [Rect; 2],
    pub conductor: Vec<Rect>,
    pub shields: Vec<Rect>,
    pub plane: Vec<Rect>,
    pub layer: Layer,
    pub below: Layer,
    pub end_clear: i64,
}

/// A conductor on one metal between two shields on the same metal, along a Manhattan path of
/// points on its centre line. The shields are tied to each other, and to a plane on the layer
/// below where one is asked, by vias along their length. Without a plane, a bridge on the layer
/// below ties them once in each straight run that has room.
#[derive(Clone, Debug)]
pub struct ShieldedRoute {
    stack: &'static Stack,
    path: Vec<(i64, i64)>,
    width: Option<i64>,
    space: Option<i64>,
    plane: bool,
    net: String,
    shield: String,
    name: String,
}

impl ShieldedRoute {
    pub fn new(stack: &'static Stack, path: &[(i64, i64)]) -> ShieldedRoute {
        ShieldedRoute {
            stack,
            path: path.to_vec(),
            width: None,
            space: None,
            plane: false,
            net: "n".into(),
            shield: "vss".into(),
            name: "route".into(),
        }
    }

    /// Conductor width [default: the layer's minimum].
    pub fn width(mut self, width: i64) -> Self {
        self.width = Some(width);
        self
    }

    /// Space from the conductor to each shield [default: the layer's minimum].
    pub fn space(mut self, space: i64) -> Self {
        self.space = Some(space);
        self
    }

    pub fn plane(mut self, plane: bool) -> Self {
        self.plane = plane;
        self
    }

    pub fn net(mut self, net: &str) -> Self {
        self.net = net.to_string();
        self
    }

    pub fn shield(mut self, shield: &str) -> Self {
        self.shield = shield.to_string();
        self
    }

    pub fn name(mut self, name: &str) -> Self {
        self.name = name.to_string();
        self
    }

    /// The conductor's width and its space to the shields, held to the layer's rules.
    pub fn sizes(&self) -> Result<(i64, i64), String> {
        let stack = self.stack;
        let width = self.width.unwrap_or(stack.width.0);
        if width < stack.width.0 {
            return Err(format!(
                "W of {} um is under {} ({} um)",
                nm_to_um(width),
                stack.width.1,
                nm_to_um(stack.width.0)
            ));
        }
        let least = if width > WIDE_METAL { stack.wide_space } else { stack.space };
        let space = self.space.unwrap_or(least.0);
        if space < least.0 {
            return Err(format!(
                "space of {} um to the shields is under {} ({} um)",
                nm_to_um(space),
                least.1,
                nm_to_um(least.0)
            ));
        }
        Ok((width, space))
    }

    /// Draws the route into `cell` and tells where it can be reached. Pins and ports are the caller's.
    pub fn draw(&self, cell: &mut Cell) -> Result<RoutePlace, String> {
        let stack = self.stack;
        let (width, space) = self.sizes()?;
        let segments = segments(&self.path)?;
        let shield = stack.shield_width();
        let low = snap_down(width / 2);
        let high = width - low;
        let inner = (low + space, high + space);
        let outer = (inner.0 + shield, inner.1 + shield);
        let corridor = outer.0 + outer.1;
        let below_space = if corridor > WIDE_METAL { stack.below_wide_space } else { stack.below_space };
        let end_clear = stack.pad() + below_space;
        let along = stack.along();
        let corner_margin = stack.cut_space.max(stack.below_enclosure.1 + below_space);

        // STRAIGHT STRETCH AT EACH END
        let last = segments.len() - 1;
        if segments.len() == 1 {
            let least = 2 * (end_clear + along) + stack.cut_size;
            if segments[0].length() < least {
                return Err(format!(
                    "a route of {} um is shorter than the {} um that its two end clearances and one shield via need",
                    nm_to_um(segments[0].length()),
                    nm_to_um(least)
                ));
            }
        } else {
            let least = end_clear + low.max(high) + space + shield;
            for (which, segment) in [("first", &segments[0]), ("last", &segments[last])] {
                if segment.length() < least {
                    return Err(format!(
                        "the {which} stretch of the path, {} um, is shorter than the {} um that the end clearance and the shield corner need",
                        nm_to_um(segment.length()),
                        nm_to_um(least)
                    ));
                }
            }
        }

        // SHAPES OF EACH SEGMENT
        let mut place = RoutePlace {
            ends: [Rect::new(0, 0, 0, 0); 2],
            conductor: Vec::new(),
            shields: Vec::new(),
            plane: Vec::new(),
            layer: stack.layer,
            below: stack.below,
            end_clear,
        };
        let mut cuts: Vec<Rect> = Vec::new();
        let mut reach: Vec<(Rect, Rect)> = Vec::new();
        for (index, segment) in segments.iter().enumerate() {
            let length = segment.length();
            let sign = segment.sign();
            let (ahead, behind) = if sign > 0 { (high, low) } else { (low, high) };

            // Side of the inner shield at each bend: false for the low side, true for the high.
            let inner_start = (index > 0).then(|| segments[index - 1].sign() < 0);
            let inner_end = (index < last).then(|| segments[index + 1].sign() > 0);

            let conductor_start = if index == 0 { 0 } else { -behind };
            let conductor_end = if index == last { length } else { length + ahead };
            let conductor = segment.rect(conductor_start, conductor_end, -low, high);
            place.conductor.push(conductor);

            let mut bounds = Vec::new();
            for high_side in [false, true] {
                let start = match inner_start {
                    None => 0,
                    Some(side) if side == high_side => ahead + space,
                    Some(_) => -(behind + space + shield),
                };
                let end = match inner_end {
                    None => length,
                    Some(side) if side == high_side => length - behind - space,
                    Some(_) => length + ahead + space + shield,
                };
                let (v0, v1) = if high_side { (inner.1, outer.1) } else { (-outer.0, -inner.0) };
                let rect = segment.rect(start, end, v0, v1);
                place.shields.push(rect);
                bounds.push(rect);
            }

            // Cut extents along the segment, clear of the corners and of the end clearances.
            let lo = if index == 0 { end_clear + along } else { ahead + space + shield + corner_margin };
            let hi = if index == last {
                length - end_clear - along
            } else {
                length - behind - space - shield - corner_margin
            };
            let shield_centres = [-outer.0 + shield / 2, inner.1 + shield / 2];
            let mut below: Vec<Rect> = Vec::new();
            if self.plane {
                let start = if index == 0 { end_clear } else { -(behind + space + shield) };
                let end = if index == last { length - end_clear } else { length + ahead + space + shield };
                below.push(segment.rect(start, end, -outer.0, outer.1));
                let pitch_space = stack.cut_space.max(STITCH_PITCH - stack.cut_size);
                for centre in cut_positions(lo, hi, stack.cut_size, pitch_space) {
                    for across in shield_centres {
                        cuts.push(self.cut_at(segment, centre, across));
                    }
                }
            } else if hi - lo >= stack.cut_size {
                let centre = lo + snap_down((hi - lo - stack.cut_size) / 2) + stack.cut_size / 2;
                let half = stack.pad() / 2;
                below.push(segment.rect(centre - half, centre + stack.pad() - half, -outer.0, outer.1));
                for across in shield_centres {
                    cuts.push(self.cut_at(segment, centre, across));
                }
            }
            for rect in &below {
                place.plane.push(*rect);
            }
            let upper = bounds.iter().fold(conductor, |a, b| a.union(b));
            let lower = below.iter().copied().reduce(|a, b| a.union(&b)).unwrap_or(Rect::new(0, 0, 0, 0));
            reach.push((upper, lower));
        }
        if cuts.is_empty() {
            return Err("no straight stretch of the path has room for a via between the shields".into());
        }

        // NO STRETCH NEAR ANOTHER THAT IS NOT ITS NEIGHBOUR
        let layer_space = if width > WIDE_METAL { stack.wide_space.0 } else { stack.space.0 };
        let keep = layer_space.max(below_space);
        for i in 0..segments.len() {
            for j in i + 2..segments.len() {
                let upper = reach[i].0.grow(keep).intersection(&reach[j].0).is_some();
                let lower = reach[i].1.width() > 0
                    && reach[j].1.width() > 0
                    && reach[i].1.grow(keep).intersection(&reach[j].1).is_some();
                if upper || lower {
                    return Err(format!(
                        "path turns back on itself: the stretches from {} and from {} come within {} um of each other",
                        point_text(segments[i].start),
                        point_text(segments[j].start),
                        nm_to_um(keep)
                    ));
                }
            }
        }

        place.ends = [
            segments[0].rect(0, end_clear, -low, high),
            segments[last].rect(segments[last].length() - end_clear, segments[last].length(), -low, high),
        ];
        for rect in &place.conductor {
            cell.add(stack.layer, *rect);
        }
        for rect in &place.shields {
            cell.add(stack.layer, *rect);
        }
        for rect in &place.plane {
            cell.add(stack.below, *rect);
        }
        for rect in cuts {
            cell.add(stack.cut, rect);
        }
        Ok(place)
    }

    fn cut_at(&self, segment: &Segment, along: i64, across: i64) -> Rect {
        let half = self.stack.cut_size / 2;
        segment.rect(along - half, along + half, across - half, across + half)
    }

    /// The route alone, with the conductor's ends and the shields as pins.
    pub fn build(&self) -> Result<Cell, String> {
        check_name(&self.name, "cell")?;
        check_name(&self.net, "net")?;
        check_name(&self.shield, "shield")?;
        if self.net == self.shield {
            return Err(format!("the shield cannot be the route's own net '{}'", self.net));
        }
        let mut cell = Cell::new(&self.name);
        let place = self.draw(&mut cell)?;
        let (width, space) = self.sizes()?;
        cell.ports = vec![self.net.clone(), self.shield.clone()];
        let plane = if self.plane { format!(", plane on {}", place.below.name) } else { String::new() };
        cell.comment = format!(
            "{}: generated by wiggen prim route, {} from {} to {}, W {} um, space {} um, shield {}{plane}",
            self.name,
            place.layer.name,
            point_text(self.path[0]),
            point_text(self.path[self.path.len() - 1]),
            nm_to_um(width),
            nm_to_um(space),
            self.shield
        );
        for end in place.ends {
            cell.add_pin(&self.net, place.layer, end);
        }
        for rect in &place.shields {
            cell.add_pin(&self.shield, place.layer, *rect);
        }
        Ok(cell)
    }
}

/// Total length of a path's centre line.
pub fn path_length(path: &[(i64, i64)]) -> i64 {
    path.windows(2).map(|pair| (pair[1].0 - pair[0].0).abs() + (pair[1].1 - pair[0].1).abs()).sum()
}

/// Reads points written as x,y in um, separated by spaces.
pub fn parse_path(text: &str) -> Result<Vec<(i64, i64)>, String> {
    let coordinate = |value: &str| -> Result<i64, String> {
        let um: f64 = value.trim().parse().map_err(|_| format!("path coordinate '{value}' is not a number"))?;
        let nm = um * 1000.0;
        if !nm.is_finite() || (nm - nm.round()).abs() > 1e-6 || nm.round() as i64 % GRID != 0 {
            return Err(format!("path coordinate {value} um is off the {GRID} nm grid"));
        }
        Ok(nm.round() as i64)
    };
    let points = text
        .split_whitespace()
        .map(|point| match point.split(',').collect::<Vec<_>>().as_slice() {
            [x, y] => Ok((coordinate(x)?, coordinate(y)?)),
            _ => Err(format!("path point '{point}' must be x,y in um")),
        })
        .collect::<Result<Vec<_>, String>>()?;
    if points.is_empty() {
        return Err("the path is empty".into());
    }
    Ok(points)
}
