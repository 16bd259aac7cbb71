use lef21::{
    LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint,
    LefPort, LefShape,
};
use rust_decimal::Decimal;

use crate::cell::Cell;
use crate::geometry::Rect;
use crate::tech::{lef_name, LI, MET1, MET2, MET3, MET4};

fn um(nm: i64) -> Decimal {
    Decimal::new(nm, 3).normalize()
}

fn rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(rect.x0), um(rect.y0)), LefPoint::new(um(rect.x1), um(rect.y1))))
}

/// Abstract of one cell: its pins, and every other routing shape as an obstruction.
pub fn render(cell: &Cell) -> Result<String, String> {
    let bbox = cell.bbox().ok_or_else(|| format!("{} has no shapes", cell.name))?;
    let mut lef_macro = LefMacro::new(cell.name.clone());
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.origin = Some(LefPoint::new(um(-bbox.x0), um(-bbox.y0)));
    lef_macro.size = Some((um(bbox.width()), um(bbox.height())));

    for port in &cell.ports {
        let shapes: Vec<_> = cell.pins.iter().filter(|pin| &pin.net == port).collect();
        if shapes.is_empty() {
            return Err(format!("port {port} of {} has no pin shape", cell.name));
        }
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for pin in shapes {
            let name = lef_name(pin.layer).ok_or_else(|| format!("pin {port} is not on a routing layer"))?;
            match layers.iter_mut().find(|entry| entry.layer_name == name) {
                Some(entry) => entry.geometries.push(rect(&pin.rect)),
                None => layers.push(LefLayerGeometries {
                    layer_name: name.to_string(),
                    geometries: vec![rect(&pin.rect)],
                    ..Default::default()
                }),
            }
        }
        lef_macro.pins.push(LefPin {
            name: port.clone(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(LefPinUse::Analog),
            ports: vec![LefPort { class: None, layers }],
            ..Default::default()
        });
    }

    for layer in [LI, MET1, MET2, MET3, MET4] {
        let geometries: Vec<LefGeometry> = cell
            .shapes_on(layer)
            .filter(|shape| !cell.pins.iter().any(|pin| pin.layer == layer && pin.rect == **shape))
            .map(rect)
            .collect();
        if !geometries.is_empty() {
            lef_macro.obs.push(LefLayerGeometries {
                layer_name: lef_name(layer).unwrap_or_default().to_string(),
                geometries,
                ..Default::default()
            });
        }
    }

    let mut library = LefLibrary::new();
    library.version = Some(Decimal::new(58, 1));
    library.macros.push(lef_macro);
    let text = library.to_string().map_err(|err| format!("LEF of {}: {err:?}", cell.name))?;
    Ok(format!("# {}\n{text}", cell.comment))
}
