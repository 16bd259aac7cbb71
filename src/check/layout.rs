use std::collections::{BTreeMap, HashMap};

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsUnits};

use crate::geometry::Rect;
use crate::tech::{
    label_purpose, Layer, DIFF, LI, LICON, MCON, MET1, MET2, MET3, NSDM, NWELL, POLY, PSDM, TAP, VIA1, VIA2,
};

/// Layers that the check reads.
pub const READ: [Layer; 14] = [NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, NSDM, PSDM];

fn read_layer(gds: (i16, i16)) -> Option<Layer> {
    READ.into_iter().find(|layer| layer.gds == gds)
}

/// The metal whose net a text on `gds` names.
fn labelled(gds: (i16, i16)) -> Option<Layer> {
    READ.into_iter().find(|&layer| label_purpose(layer).is_some_and(|(label, _)| label == gds))
}

/// A text that names the net of the `metal` shape under its point.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub metal: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// One structure flattened with its subcells, in nm.
#[derive(Clone, Debug, Default)]
pub struct Layout {
    shapes: BTreeMap<Layer, Vec<Rect>>,
    pub labels: Vec<Label>,
}

impl Layout {
    pub fn on(&self, layer: Layer) -> &[Rect] {
        self.shapes.get(&layer).map(Vec::as_slice).unwrap_or(&[])
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.entry(layer).or_default().push(rect);
    }

    pub fn count(&self) -> usize {
        self.shapes.values().map(Vec::len).sum()
    }
}

/// Flattening stops past this many shapes, so that a runaway array cannot exhaust memory.
pub const MAX_SHAPES: usize = 5_000_000;

pub fn has_structure(library: &GdsLibrary, name: &str) -> bool {
    library.structs.iter().any(|structure| structure.name == name)
}

/// Flattens structure `top`, or says why it cannot be read.
pub fn flatten(library: &GdsLibrary, top: &str) -> Result<Layout, String> {
    let scale = Scale::of(&library.units)?;
    let mut structures: HashMap<&str, Vec<&GdsStruct>> = HashMap::new();
    for structure in &library.structs {
        structures.entry(structure.name.as_str()).or_default().push(structure);
    }
    let mut reader = Reader { structures, scale, layout: Layout::default(), stack: Vec::new() };
    reader.walk(top, &Transform::IDENTITY)?;
    Ok(reader.layout)
}

// UNITS
/// Database units to nm: multiply by a whole factor, or divide by one where every coordinate allows.
#[derive(Clone, Copy, Debug)]
enum Scale {
    Up(i64),
    Down(i64),
}

impl Scale {
    fn of(units: &GdsUnits) -> Result<Scale, String> {
        let unit = units.db_unit();
        let ratio = unit / 1e-9;
        let whole = |value: f64| value.is_finite() && value >= 1.0 && (value - value.round()).abs() <= 1e-6 * value;
        if whole(ratio) {
            Ok(Scale::Up(ratio.round() as i64))
        } else if whole(1.0 / ratio) {
            Ok(Scale::Down((1.0 / ratio).round() as i64))
        } else {
            Err(format!("database unit of {unit:e} m is neither a whole number of nm nor a whole fraction of one"))
        }
    }

    fn value(self, raw: i64) -> Result<i64, String> {
        match self {
            Scale::Up(factor) => Ok(raw * factor),
            Scale::Down(factor) if raw % factor == 0 => Ok(raw / factor),
            Scale::Down(factor) => Err(format!("coordinate {raw} in units of 1/{factor} nm is off the 1 nm grid")),
        }
    }

    fn point(self, point: &GdsPoint) -> Result<(i64, i64), String> {
        Ok((self.value(point.x as i64)?, self.value(point.y as i64)?))
    }
}

// PLACEMENT
/// A Manhattan placement: p' = M p + d, with M a rotation by a quarter turn, maybe after a reflection.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Transform {
    m: [i64; 4],
    d: (i64, i64),
}

impl Transform {
    const IDENTITY: Transform = Transform { m: [1, 0, 0, 1], d: (0, 0) };

    fn apply(&self, (x, y): (i64, i64)) -> (i64, i64) {
        (self.m[0] * x + self.m[1] * y + self.d.0, self.m[2] * x + self.m[3] * y + self.d.1)
    }

    fn rect(&self, rect: &Rect) -> Rect {
        let (x0, y0) = self.apply((rect.x0, rect.y0));
        let (x1, y1) = self.apply((rect.x1, rect.y1));
        Rect::new(x0, y0, x1, y1)
    }

    /// This placement applied after `inner`.
    fn after(&self, inner: &Transform) -> Transform {
        let [a, b, c, d] = self.m;
        let [e, f, g, h] = inner.m;
        Transform { m: [a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h], d: self.apply(inner.d) }
    }

    /// Reflection about x first, then rotation, as GDS orders them; then the move to `origin`.
    fn of(strans: &Option<GdsStrans>, origin: (i64, i64)) -> Result<Transform, String> {
        let Some(strans) = strans else {
            return Ok(Transform { m: Transform::IDENTITY.m, d: origin });
        };
        if strans.abs_mag || strans.abs_angle {
            return Err("a reference with absolute magnification or angle".into());
        }
        if let Some(mag) = strans.mag {
            if mag != 1.0 {
                return Err(format!("a reference magnified by {mag}"));
            }
        }
        let angle = strans.angle.unwrap_or(0.0);
        let quarters = angle / 90.0;
        if !quarters.is_finite() || (quarters - quarters.round()).abs() > 1e-9 {
            return Err(format!("a reference rotated by {angle} degrees"));
        }
        let (cos, sin) = match (quarters.round() as i64).rem_euclid(4) {
            0 => (1, 0),
            1 => (0, 1),
            2 => (-1, 0),
            _ => (0, -1),
        };
        let flip = if strans.reflected { -1 } else { 1 };
        Ok(Transform { m: [cos, -sin * flip, sin, cos * flip], d: origin })
    }
}

// FLATTENING
struct Reader<'a> {
    structures: HashMap<&'a str, Vec<&'a GdsStruct>>,
    scale: Scale,
    layout: Layout,
    stack: Vec<&'a str>,
}

impl<'a> Reader<'a> {
    fn structure(&self, name: &str) -> Result<&'a GdsStruct, String> {
        match self.structures.get(name).map(Vec::as_slice) {
            Some([structure]) => Ok(structure),
            Some(_) => Err(format!("structure {name} is defined more than once")),
            None => Err(format!("structure {name} is referenced but not defined")),
        }
    }

    fn add(&mut self, layer: Layer, rect: Rect) -> Result<(), String> {
        if self.layout.count() >= MAX_SHAPES {
            return Err(format!("more than {MAX_SHAPES} shapes"));
        }
        self.layout.add(layer, rect);
        Ok(())
    }

    fn walk(&mut self, name: &str, place: &Transform) -> Result<(), String> {
        let structure = self.structure(name)?;
        if self.stack.contains(&structure.name.as_str()) {
            return Err(format!("structure {name} references itself"));
        }
        self.stack.push(&structure.name);
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(boundary) => {
                    let Some(layer) = read_layer((boundary.layer, boundary.datatype)) else { continue };
                    let points =
                        boundary.xy.iter().map(|point| self.scale.point(point)).collect::<Result<Vec<_>, _>>()?;
                    let rects =
                        rectangles(&points).map_err(|err| format!("a {} boundary in {name}: {err}", layer.name))?;
                    for rect in rects {
                        self.add(layer, place.rect(&rect))?;
                    }
                }
                GdsElement::GdsPath(path) => {
                    if let Some(layer) = read_layer((path.layer, path.datatype)) {
                        return Err(format!("a {} path in {name}; only boundaries are read", layer.name));
                    }
                }
                GdsElement::GdsStructRef(reference) => {
                    let local = Transform::of(&reference.strans, self.scale.point(&reference.xy)?)
                        .map_err(|err| format!("{err} in {name}"))?;
                    self.walk(&reference.name, &place.after(&local))?;
                }
                GdsElement::GdsArrayRef(array) => {
                    let (cols, rows) = (array.cols as i64, array.rows as i64);
                    if cols < 1 || rows < 1 {
                        return Err(format!("an array of {cols} by {rows} in {name}"));
                    }
                    let raw = |point: &GdsPoint| (point.x as i64, point.y as i64);
                    let (origin, col_end, row_end) = (raw(&array.xy[0]), raw(&array.xy[1]), raw(&array.xy[2]));
                    let steps = [(col_end.0 - origin.0, cols), (col_end.1 - origin.1, cols)]
                        .into_iter()
                        .chain([(row_end.0 - origin.0, rows), (row_end.1 - origin.1, rows)]);
                    if steps.clone().any(|(span, count)| span % count != 0) {
                        return Err(format!("an array of {} in {name} whose pitch is not whole", array.name));
                    }
                    let col_step = ((col_end.0 - origin.0) / cols, (col_end.1 - origin.1) / cols);
                    let row_step = ((row_end.0 - origin.0) / rows, (row_end.1 - origin.1) / rows);
                    for col in 0..cols {
                        for row in 0..rows {
                            let x = self.scale.value(origin.0 + col * col_step.0 + row * row_step.0)?;
                            let y = self.scale.value(origin.1 + col * col_step.1 + row * row_step.1)?;
                            let local =
                                Transform::of(&array.strans, (x, y)).map_err(|err| format!("{err} in {name}"))?;
                            self.walk(&array.name, &place.after(&local))?;
                        }
                    }
                }
                GdsElement::GdsTextElem(text) => {
                    if let Some(metal) = labelled((text.layer, text.texttype)) {
                        let (x, y) = place.apply(self.scale.point(&text.xy)?);
                        self.layout.labels.push(Label { metal, text: text.string.clone(), x, y });
                    }
                }
                GdsElement::GdsNode(_) | GdsElement::GdsBox(_) => {}
            }
        }
        self.stack.pop();
        Ok(())
    }
}

// POLYGONS
/// Splits a Manhattan polygon into rectangles, slab by slab between its distinct y values, with
/// the even-odd rule; slabs of equal extent in x are merged again.
pub fn rectangles(points: &[(i64, i64)]) -> Result<Vec<Rect>, String> {
    let mut corners = points.to_vec();
    if corners.len() > 1 && corners.first() == corners.last() {
        corners.pop();
    }
    if corners.len() < 3 {
        return Err(format!("{} points", corners.len()));
    }
    let mut edges = Vec::new();
    for (index, &(x0, y0)) in corners.iter().enumerate() {
        let (x1, y1) = corners[(index + 1) % corners.len()];
        if x0 != x1 && y0 != y1 {
            return Err(format!("not Manhattan: edge from ({x0} {y0}) to ({x1} {y1}) nm"));
        }
        if x0 == x1 && y0 != y1 {
            edges.push((x0, y0.min(y1), y0.max(y1)));
        }
    }

    let mut ys: Vec<i64> = corners.iter().map(|&(_, y)| y).collect();
    ys.sort_unstable();
    ys.dedup();
    let mut rects: Vec<Rect> = Vec::new();
    let mut open: HashMap<(i64, i64), usize> = HashMap::new();
    for slab in ys.windows(2) {
        let (lo, hi) = (slab[0], slab[1]);
        let mut xs: Vec<i64> = edges.iter().filter(|edge| edge.1 <= lo && hi <= edge.2).map(|edge| edge.0).collect();
        xs.sort_unstable();
        for pair in xs.chunks_exact(2) {
            if pair[0] == pair[1] {
                continue;
            }
            match open.get(&(pair[0], pair[1])) {
                Some(&index) if rects[index].y1 == lo => rects[index].y1 = hi,
                _ => {
                    open.insert((pair[0], pair[1]), rects.len());
                    rects.push(Rect::new(pair[0], lo, pair[1], hi));
                }
            }
        }
    }
    Ok(rects)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn l_shape_splits_into_two() {
        let points = [(0, 0), (30, 0), (30, 10), (10, 10), (10, 40), (0, 40), (0, 0)];
        assert_eq!(rectangles(&points).unwrap(), [Rect::new(0, 0, 30, 10), Rect::new(0, 10, 10, 40)]);
    }

    #[test]
    fn redundant_points_keep_one_rectangle() {
        let points = [(0, 0), (10, 0), (20, 0), (20, 5), (20, 10), (0, 10), (0, 5)];
        assert_eq!(rectangles(&points).unwrap(), [Rect::new(0, 0, 20, 10)]);
    }

    #[test]
    fn frame_has_a_hole() {
        let points = [(0, 0), (30, 0), (30, 30), (0, 30), (0, 10), (10, 10), (10, 20), (20, 20), (20, 10), (0, 10)];
        let rects = rectangles(&points).unwrap();
        let area: i64 = rects.iter().map(|rect| rect.width() * rect.height()).sum();
        assert_eq!(area, 900 - 100);
    }

    #[test]
    fn slanted_edge_is_refused() {
        let err = rectangles(&[(0, 0), (10, 0), (5, 10)]).unwrap_err();
        assert!(err.contains("not Manhattan"), "{err}");
    }

    #[test]
    fn units_scale_to_nm_or_are_refused() {
        let scale = |unit: f64| Scale::of(&GdsUnits::new(1e-3, unit));
        assert_eq!(scale(1e-9).unwrap().value(7), Ok(7));
        assert_eq!(scale(1e-8).unwrap().value(7), Ok(70));
        assert_eq!(scale(1e-10).unwrap().value(70), Ok(7));
        assert!(scale(1e-10).unwrap().value(75).unwrap_err().contains("off the 1 nm grid"));
        assert!(scale(2.5e-9).unwrap_err().contains("neither a whole number of nm"));
    }

    #[test]
    fn turns_compose() {
        let quarter = Transform::of(&Some(GdsStrans { angle: Some(90.0), ..Default::default() }), (100, 0)).unwrap();
        assert_eq!(quarter.apply((10, 0)), (100, 10));
        let mirrored = Transform::of(&Some(GdsStrans { reflected: true, ..Default::default() }), (0, 0)).unwrap();
        assert_eq!(mirrored.apply((10, 5)), (10, -5));
        let both = quarter.after(&mirrored);
        assert_eq!(both.apply((10, 5)), (105, 10));
        let err = Transform::of(&Some(GdsStrans { mag: Some(2.0), ..Default::default() }), (0, 0)).unwrap_err();
        assert!(err.contains("magnified by 2"), "{err}");
    }
}
