use std::collections::BTreeMap;

use gds21::{
    GdsArrayRef, GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem,
    GdsUnits,
};

use crate::cell::Cell;
use crate::geometry::Rect;
use crate::tech::{label_purpose, Layer, LICON, MCON, VIA1, VIA2, VIA3};

fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    let corners = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: corners.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
        ..Default::default()
    })
}

fn point(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

/// An array of equal square cuts, `cols` by `rows` at steps of `step`.
struct CutArray {
    layer: Layer,
    size: i64,
    origin: (i64, i64),
    cols: i64,
    rows: i64,
    step: (i64, i64),
}

fn cut_structure(layer: Layer, size: i64) -> String {
    format!("wiggen_{}_{}", layer.name, size)
}

/// Splits sorted positions into runs of constant pitch: (first, pitch, count). A lone position is
/// a run of one with a pitch of zero.
fn pitch_runs(positions: &[i64]) -> Vec<(i64, i64, i64)> {
    let mut runs = Vec::new();
    let mut start = 0;
    while start < positions.len() {
        let mut end = start + 1;
        if end < positions.len() {
            let pitch = positions[end] - positions[start];
            while end + 1 < positions.len() && positions[end + 1] - positions[end] == pitch {
                end += 1;
            }
            end += 1;
        }
        let pitch = if end - start >= 2 { positions[start + 1] - positions[start] } else { 0 };
        runs.push((positions[start], pitch, (end - start) as i64));
        start = end;
    }
    runs
}

/// Folds the cuts into lines along one direction, then stacks equal lines side by side.
fn fold_along(cuts: &[(Layer, Rect)], vertical: bool) -> (Vec<CutArray>, Vec<(Layer, Rect)>) {
    let mut lines: BTreeMap<(Layer, i64, i64), Vec<i64>> = BTreeMap::new();
    for (layer, rect) in cuts {
        let (across, along) = if vertical { (rect.x0, rect.y0) } else { (rect.y0, rect.x0) };
        lines.entry((*layer, rect.width(), across)).or_default().push(along);
    }
    let mut stacks: BTreeMap<(Layer, i64, i64, i64, i64), Vec<i64>> = BTreeMap::new();
    let mut singles = Vec::new();
    for ((layer, size, across), mut positions) in lines {
        positions.sort_unstable();
        positions.dedup();
        for (first, pitch, count) in pitch_runs(&positions) {
            if count == 1 {
                let (x0, y0) = if vertical { (across, first) } else { (first, across) };
                singles.push((layer, Rect::new(x0, y0, x0 + size, y0 + size)));
            } else {
                stacks.entry((layer, size, first, pitch, count)).or_default().push(across);
            }
        }
    }
    let mut arrays = Vec::new();
    for ((layer, size, first, pitch, count), mut acrosses) in stacks {
        acrosses.sort_unstable();
        for (across, spacing, lines) in pitch_runs(&acrosses) {
            let spacing = if lines == 1 { size } else { spacing };
            let array = if vertical {
                CutArray { layer, size, origin: (across, first), cols: lines, rows: count, step: (spacing, pitch) }
            } else {
                CutArray { layer, size, origin: (first, across), cols: count, rows: lines, step: (pitch, spacing) }
            };
            arrays.push(array);
        }
    }
    (arrays, singles)
}

/// Folds the cuts into arrays along whichever direction gives fewer elements, so that a large
/// device stays a small file.
fn fold_cuts(cuts: Vec<(Layer, Rect)>) -> (Vec<CutArray>, Vec<(Layer, Rect)>) {
    let columns = fold_along(&cuts, true);
    let rows = fold_along(&cuts, false);
    if rows.0.len() + rows.1.len() < columns.0.len() + columns.1.len() {
        rows
    } else {
        columns
    }
}

/// The cell's structure plus one structure for each cut size, nanometre units and fixed dates
/// so that builds repeat.
pub fn render(cell: &Cell) -> Result<Vec<u8>, String> {
    let mut structure = GdsStruct::new(cell.name.clone());
    let mut cuts = Vec::new();
    for shape in &cell.shapes {
        let is_cut =
            [LICON, MCON, VIA1, VIA2, VIA3].contains(&shape.layer) && shape.rect.width() == shape.rect.height();
        if is_cut {
            cuts.push((shape.layer, shape.rect));
        } else {
            structure.elems.push(boundary(shape.layer.gds, &shape.rect));
        }
    }
    let (arrays, singles) = fold_cuts(cuts);
    for (layer, rect) in &singles {
        structure.elems.push(boundary(layer.gds, rect));
    }
    let mut cut_kinds: BTreeMap<String, (Layer, i64)> = BTreeMap::new();
    for array in &arrays {
        let name = cut_structure(array.layer, array.size);
        cut_kinds.insert(name.clone(), (array.layer, array.size));
        let (x, y) = array.origin;
        let (step_x, step_y) = array.step;
        structure.elems.push(GdsElement::GdsArrayRef(GdsArrayRef {
            name,
            xy: [point(x, y), point(x + step_x * array.cols, y), point(x, y + step_y * array.rows)],
            cols: array.cols as i16,
            rows: array.rows as i16,
            ..Default::default()
        }));
    }
    for pin in &cell.pins {
        let (label, pin_purpose) = label_purpose(pin.layer)
            .ok_or_else(|| format!("pin {} is on {}, which takes no label", pin.net, pin.layer.name))?;
        structure.elems.push(boundary(pin_purpose, &pin.rect));
        let (x2, y2) = pin.rect.center_x2();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.net.clone(),
            layer: label.0,
            texttype: label.1,
            xy: point(x2 / 2, y2 / 2),
            ..Default::default()
        }));
    }

    let epoch = GdsDateTime { year: 126, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    let dates = GdsDateTimes { modified: epoch.clone(), accessed: epoch };
    let mut library = GdsLibrary::new("wiggen");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = dates.clone();
    for (name, (layer, size)) in cut_kinds {
        let mut cut = GdsStruct::new(name);
        cut.dates = dates.clone();
        cut.elems.push(boundary(layer.gds, &Rect::new(0, 0, size, size)));
        library.structs.push(cut);
    }
    structure.dates = dates;
    library.structs.push(structure);

    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|err| format!("GDS of {}: {err:?}", cell.name))?;
    Ok(bytes)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cuts(points: &[(i64, i64)]) -> Vec<(Layer, Rect)> {
        points.iter().map(|&(x, y)| (LICON, Rect::new(x, y, x + 170, y + 170))).collect()
    }

    fn shape(folded: &(Vec<CutArray>, Vec<(Layer, Rect)>)) -> Vec<(i64, i64, usize)> {
        let mut arrays: Vec<_> = folded.0.iter().map(|array| (array.cols, array.rows, 0)).collect();
        arrays.extend(folded.1.iter().map(|_| (1, 1, 1)));
        arrays
    }

    #[test]
    fn column_folds_along_y() {
        let column: Vec<_> = (0..5).map(|index| (0, index * 340)).collect();
        assert_eq!(shape(&fold_cuts(cuts(&column))), [(1, 5, 0)]);
    }

    #[test]
    fn row_folds_along_x() {
        let row: Vec<_> = (0..5).map(|index| (index * 340, 0)).collect();
        assert_eq!(shape(&fold_cuts(cuts(&row))), [(5, 1, 0)]);
    }

    #[test]
    fn grid_folds_into_one_array() {
        let grid: Vec<_> = (0..3).flat_map(|col| (0..4).map(move |row| (col * 500, row * 340))).collect();
        let folded = fold_cuts(cuts(&grid));
        assert_eq!(shape(&folded), [(3, 4, 0)]);
        assert_eq!(folded.0[0].step, (500, 340));
    }

    /// Two rows of six cuts at pitches of 340 and 400: along x they fold into two arrays, along y
    /// only their first cuts line up, so x must win. Turned by 90 degrees, y must win.
    #[test]
    fn fewer_elements_win() {
        let rows: Vec<_> =
            (0..6).map(|index| (index * 340, 0)).chain((0..6).map(|index| (index * 400, 9_000))).collect();
        assert_eq!(shape(&fold_cuts(cuts(&rows))), [(6, 1, 0), (6, 1, 0)]);
        let columns: Vec<_> = rows.iter().map(|&(x, y)| (y, x)).collect();
        assert_eq!(shape(&fold_cuts(cuts(&columns))), [(1, 6, 0), (1, 6, 0)]);
    }

    #[test]
    fn lone_cut_stays_a_boundary() {
        assert_eq!(shape(&fold_cuts(cuts(&[(0, 0)]))), [(1, 1, 1)]);
    }
}
