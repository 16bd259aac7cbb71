use std::collections::BTreeMap;

use gds21::{
    GdsArrayRef, GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem,
    GdsUnits,
};

use crate::cell::Cell;
use crate::geometry::Rect;
use crate::tech::{label_purpose, Layer, LICON, MCON, VIA1};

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

/// A run of equal square cuts at a constant pitch, along x or along y.
struct CutRun {
    layer: Layer,
    size: i64,
    origin: (i64, i64),
    pitch: i64,
    count: i64,
    vertical: bool,
}

fn cut_structure(layer: Layer, size: i64) -> String {
    format!("wiggen_{}_{}", layer.name, size)
}

/// Folds columns and rows of cuts into arrays, so that a large device stays a small file.
fn fold_cuts(cuts: Vec<(Layer, Rect)>) -> (Vec<CutRun>, Vec<(Layer, Rect)>) {
    let mut runs = Vec::new();
    let mut remaining = cuts;
    for vertical in [true, false] {
        let mut lines: BTreeMap<(Layer, i64, i64), Vec<i64>> = BTreeMap::new();
        for (layer, rect) in remaining.drain(..) {
            let (across, along) = if vertical { (rect.x0, rect.y0) } else { (rect.y0, rect.x0) };
            lines.entry((layer, rect.width(), across)).or_default().push(along);
        }
        for ((layer, size, across), mut positions) in lines {
            positions.sort_unstable();
            positions.dedup();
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
                if end - start >= 2 {
                    let pitch = positions[start + 1] - positions[start];
                    let origin = if vertical { (across, positions[start]) } else { (positions[start], across) };
                    runs.push(CutRun { layer, size, origin, pitch, count: (end - start) as i64, vertical });
                } else {
                    let along = positions[start];
                    let (x0, y0) = if vertical { (across, along) } else { (along, across) };
                    remaining.push((layer, Rect::new(x0, y0, x0 + size, y0 + size)));
                }
                start = end;
            }
        }
    }
    (runs, remaining)
}

/// The cell's structure plus one structure for each cut size, nanometre units and fixed dates
/// so that builds repeat.
pub fn render(cell: &Cell) -> Result<Vec<u8>, String> {
    let mut structure = GdsStruct::new(cell.name.clone());
    let mut cuts = Vec::new();
    for shape in &cell.shapes {
        let is_cut = [LICON, MCON, VIA1].contains(&shape.layer) && shape.rect.width() == shape.rect.height();
        if is_cut {
            cuts.push((shape.layer, shape.rect));
        } else {
            structure.elems.push(boundary(shape.layer.gds, &shape.rect));
        }
    }
    let (runs, singles) = fold_cuts(cuts);
    for (layer, rect) in &singles {
        structure.elems.push(boundary(layer.gds, rect));
    }
    let mut cut_kinds: BTreeMap<String, (Layer, i64)> = BTreeMap::new();
    for run in &runs {
        let name = cut_structure(run.layer, run.size);
        cut_kinds.insert(name.clone(), (run.layer, run.size));
        let (x, y) = run.origin;
        let span = run.pitch * run.count;
        let (cols, rows, xy) = if run.vertical {
            (1, run.count, [point(x, y), point(x + run.pitch, y), point(x, y + span)])
        } else {
            (run.count, 1, [point(x, y), point(x + span, y), point(x, y + run.pitch)])
        };
        structure.elems.push(GdsElement::GdsArrayRef(GdsArrayRef {
            name,
            xy,
            cols: cols as i16,
            rows: rows as i16,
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
