use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

use crate::geometry::{Rect, GRID};
use crate::tech::Layer;
use crate::write;

/// Largest file that a cell may write, in bytes.
pub const MAX_VIEW_BYTES: usize = 50 * 1024;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port, drawn and labelled on a routing layer.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// One kit device instance of the schematic.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub nets: [String; 4],
    pub model: &'static str,
    pub w: i64,
    pub l: i64,
    /// Diffusion beyond the gate on each side, for the models' length-of-diffusion terms.
    pub sa: i64,
    pub sb: i64,
    /// Junctions as drawn: the finger's share of each diffusion in nm2, and its perimeter in nm
    /// with the gate edge, which the models take off again (permod = 1).
    pub drain: Junction,
    pub source: Junction,
}

/// Area and perimeter of one diffusion terminal, in nm2 and nm.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Junction {
    pub area: i64,
    pub perimeter: i64,
}

/// One kit resistor or capacitor of the schematic, its parameters in nm.
#[derive(Clone, Debug, PartialEq)]
pub struct Passive {
    pub name: String,
    pub nets: Vec<String>,
    pub model: &'static str,
    pub params: Vec<(&'static str, i64)>,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub devices: Vec<Device>,
    pub passives: Vec<Passive>,
    pub comment: String,
    /// What the generator moved to fit the grid, for the command to report.
    pub notes: Vec<String>,
}

#[derive(Debug)]
pub enum ViewError {
    TooLarge { file: String, bytes: usize },
    OffGrid { cell: String, layer: &'static str, rect: Rect },
    Io(String),
}

impl fmt::Display for ViewError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            ViewError::TooLarge { file, bytes } => {
                write!(f, "{file} would be {bytes} bytes, over the {MAX_VIEW_BYTES}-byte bound of a cell view")
            }
            ViewError::OffGrid { cell, layer, rect } => write!(
                f,
                "{cell}: {layer} shape {rect} is off the {GRID} nm grid (x.1b), a fault of the generator; no file is written"
            ),
            ViewError::Io(message) => write!(f, "{message}"),
        }
    }
}

/// Cell and net names go into SPICE, GDS and LEF alike.
pub fn check_name(name: &str, what: &str) -> Result<(), String> {
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(format!("{what} name '{name}' must be letters, digits and underscores"));
    }
    Ok(())
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn add_pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin { net: net.to_string(), layer, rect });
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b))
    }

    /// Moves every shape so that the bounding box starts at the origin.
    pub fn normalize(&mut self) {
        if let Some(bbox) = self.bbox() {
            let (dx, dy) = (-bbox.x0, -bbox.y0);
            for shape in &mut self.shapes {
                shape.rect = shape.rect.translate(dx, dy);
            }
            for pin in &mut self.pins {
                pin.rect = pin.rect.translate(dx, dy);
            }
        }
    }

    /// Copies the shapes, devices and passives of `other` into this cell, moved by (`dx`, `dy`).
    /// Device names take `prefix` in front. Every port of `other` is renamed as `nets` maps it, and
    /// its inner nets take `prefix` too, so that two copies stay apart. Pins are not copied.
    pub fn place(&mut self, other: &Cell, dx: i64, dy: i64, prefix: &str, nets: &[(&str, &str)]) -> Result<(), String> {
        if let Some((port, _)) = nets.iter().find(|(port, _)| !other.ports.iter().any(|own| own == port)) {
            return Err(format!("{} has no port {port}", other.name));
        }
        let rename = |net: &String| -> Result<String, String> {
            match nets.iter().find(|(port, _)| port == net) {
                Some((_, outer)) => Ok(outer.to_string()),
                None if other.ports.contains(net) => {
                    Err(format!("port {net} of {} is not joined to a net", other.name))
                }
                None => Ok(format!("{prefix}{net}")),
            }
        };
        let mut devices = Vec::new();
        for device in &other.devices {
            let mut nets = device.nets.clone();
            for net in &mut nets {
                *net = rename(net)?;
            }
            devices.push(Device { name: format!("{prefix}{}", device.name), nets, ..device.clone() });
        }
        let mut passives = Vec::new();
        for passive in &other.passives {
            let nets = passive.nets.iter().map(rename).collect::<Result<Vec<_>, _>>()?;
            passives.push(Passive { name: format!("{prefix}{}", passive.name), nets, ..passive.clone() });
        }
        self.devices.extend(devices);
        self.passives.extend(passives);
        for shape in &other.shapes {
            self.add(shape.layer, shape.rect.translate(dx, dy));
        }
        Ok(())
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |shape| shape.layer == layer).map(|shape| &shape.rect)
    }

    /// The first shape or pin with a corner off the manufacturing grid.
    fn off_grid(&self) -> Option<(&'static str, Rect)> {
        let shapes = self.shapes.iter().map(|shape| (shape.layer.name, shape.rect));
        let pins = self.pins.iter().map(|pin| (pin.layer.name, pin.rect));
        shapes.chain(pins).find(|(_, rect)| !rect.on_grid())
    }

    /// SPICE, GDS and LEF views, rendered in memory. A cell with a shape off the grid is refused.
    pub fn views(&self) -> Result<Vec<(String, Vec<u8>)>, ViewError> {
        if let Some((layer, rect)) = self.off_grid() {
            return Err(ViewError::OffGrid { cell: self.name.clone(), layer, rect });
        }
        let views = vec![
            (format!("{}.spice", self.name), write::spice::render(self).into_bytes()),
            (format!("{}.gds", self.name), write::gds::render(self).map_err(ViewError::Io)?),
            (format!("{}.lef", self.name), write::lef::render(self).map_err(ViewError::Io)?.into_bytes()),
        ];
        for (file, bytes) in &views {
            if bytes.len() >= MAX_VIEW_BYTES {
                return Err(ViewError::TooLarge { file: file.clone(), bytes: bytes.len() });
            }
        }
        Ok(views)
    }

    /// Writes the three views into `dir`; nothing is written unless all three fit.
    pub fn write(&self, dir: &Path) -> Result<Vec<PathBuf>, ViewError> {
        let views = self.views()?;
        fs::create_dir_all(dir).map_err(|err| ViewError::Io(format!("{}: {err}", dir.display())))?;
        let mut written = Vec::new();
        for (file, bytes) in views {
            let path = dir.join(file);
            fs::write(&path, bytes).map_err(|err| ViewError::Io(format!("{}: {err}", path.display())))?;
            written.push(path);
        }
        Ok(written)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{MET1, MET2};

    fn inner() -> Cell {
        let mut cell = Cell::new("unit");
        cell.ports = vec!["a".into(), "b".into()];
        cell.add(MET1, Rect::new(0, 0, 100, 200));
        cell.add_pin("a", MET1, Rect::new(0, 0, 100, 200));
        let device = |name: &str, nets: [&str; 4]| Device {
            name: name.into(),
            nets: nets.map(String::from),
            model: "sky130_fd_pr__nfet_01v8",
            w: 1_000,
            l: 150,
            sa: 265,
            sb: 265,
            drain: Junction { area: 265_000, perimeter: 2_530 },
            source: Junction { area: 265_000, perimeter: 2_530 },
        };
        cell.devices.push(device("m1", ["a", "mid", "b", "b"]));
        cell.devices.push(device("m2", ["mid", "a", "b", "b"]));
        cell.passives.push(Passive {
            name: "r1".into(),
            nets: vec!["mid".into(), "b".into()],
            model: "sky130_fd_pr__res_high_po_0p35",
            params: vec![("l", 2_000)],
        });
        cell
    }

    #[test]
    fn placed_copies_are_renamed_and_moved() {
        let unit = inner();
        let mut top = Cell::new("top");
        top.add(MET2, Rect::new(0, 0, 10, 10));
        top.place(&unit, 1_000, -500, "x1_", &[("a", "in"), ("b", "vss")]).unwrap();
        top.place(&unit, 3_000, 0, "x2_", &[("a", "out"), ("b", "vss")]).unwrap();
        assert_eq!(top.shapes.len(), 3);
        assert_eq!(top.shapes[1].rect, Rect::new(1_000, -500, 1_100, -300));
        assert_eq!(top.shapes[2].rect, Rect::new(3_000, 0, 3_100, 200));
        assert!(top.pins.is_empty());
        let names: Vec<&str> = top.devices.iter().map(|device| device.name.as_str()).collect();
        assert_eq!(names, ["x1_m1", "x1_m2", "x2_m1", "x2_m2"]);
        assert_eq!(top.devices[0].nets, ["in", "x1_mid", "vss", "vss"]);
        assert_eq!(top.devices[3].nets, ["x2_mid", "out", "vss", "vss"]);
        assert_eq!(top.passives[1].name, "x2_r1");
        assert_eq!(top.passives[1].nets, ["x2_mid", "vss"]);
        assert_eq!(top.devices[2].w, 1_000);
    }

    #[test]
    fn off_grid_shape_is_refused() {
        let mut cell = inner();
        cell.add_pin("b", MET1, Rect::new(0, 300, 100, 500));
        cell.add(MET1, Rect::new(0, 300, 100, 500));
        cell.add(MET2, Rect::new(5, 0, 505, 200));
        if let Err(err) = cell.views() {
            panic!("{err}");
        }
        cell.add(MET2, Rect::new(0, 0, 502, 200));
        let err = cell.views().unwrap_err().to_string();
        assert!(err.contains("unit: met2 shape (0 0) (502 200) nm is off the 5 nm grid"), "{err}");

        let mut cell = inner();
        cell.add_pin("b", MET1, Rect::new(0, -3, 100, 200));
        let err = cell.views().unwrap_err().to_string();
        assert!(err.contains("met1 shape (0 -3) (100 200) nm"), "{err}");
    }

    #[test]
    fn every_port_must_be_joined() {
        let unit = inner();
        let mut top = Cell::new("top");
        let err = top.place(&unit, 0, 0, "x1_", &[("a", "in")]).unwrap_err();
        assert!(err.contains("port b of unit is not joined"), "{err}");
        let err = top.place(&unit, 0, 0, "x1_", &[("a", "in"), ("b", "vss"), ("c", "x")]).unwrap_err();
        assert!(err.contains("unit has no port c"), "{err}");
        assert!(top.shapes.is_empty() && top.devices.is_empty());
    }
}
