use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

use crate::geometry::Rect;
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
}

#[derive(Debug)]
pub enum ViewError {
    TooLarge { file: String, bytes: usize },
    Io(String),
}

impl fmt::Display for ViewError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            ViewError::TooLarge { file, bytes } => {
                write!(f, "{file} would be {bytes} bytes, over the {MAX_VIEW_BYTES}-byte bound of a cell view")
            }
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

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |shape| shape.layer == layer).map(|shape| &shape.rect)
    }

    /// SPICE, GDS and LEF views, rendered in memory.
    pub fn views(&self) -> Result<Vec<(String, Vec<u8>)>, ViewError> {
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
