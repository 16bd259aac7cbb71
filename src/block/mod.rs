pub mod fdsfi_ota;
pub mod sizing;

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

use crate::cell::{check_name, Cell};
use crate::write::spice;

pub use sizing::Sizing;

/// One subcircuit instance, its nets in the order of the cell's ports.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub nets: Vec<String>,
}

/// A schematic of instances only: a block of primitive cells and other blocks.
#[derive(Clone, Debug, Default)]
pub struct Schematic {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
    pub comment: String,
}

/// The primitive cells and the blocks of one generator run, each by its name.
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub cells: BTreeMap<String, Cell>,
    pub blocks: BTreeMap<String, Schematic>,
}

impl Library {
    fn ports(&self, cell: &str) -> Result<&[String], String> {
        if let Some(cell) = self.cells.get(cell) {
            return Ok(&cell.ports);
        }
        self.blocks.get(cell).map(|block| block.ports.as_slice()).ok_or_else(|| format!("no cell named {cell}"))
    }

    /// Adds a primitive cell; a second cell of one name must be the same cell.
    pub fn add_cell(&mut self, cell: Cell) -> Result<String, String> {
        let name = cell.name.clone();
        if let Some(known) = self.cells.get(&name) {
            if spice::render(known) != spice::render(&cell) {
                return Err(format!("two different cells are named {name}"));
            }
        } else {
            self.cells.insert(name.clone(), cell);
        }
        Ok(name)
    }

    /// An instance of `cell` with each of its ports on a net, every port named exactly once.
    pub fn instance(&self, name: &str, cell: &str, nets: &[(&str, &str)]) -> Result<Instance, String> {
        check_name(name, "instance")?;
        let ports = self.ports(cell)?;
        let mut given = BTreeMap::new();
        for &(port, net) in nets {
            check_name(net, "net")?;
            if !ports.iter().any(|known| known == port) {
                return Err(format!("{name}: cell {cell} has no port {port} (ports: {})", ports.join(" ")));
            }
            if given.insert(port, net).is_some() {
                return Err(format!("{name}: port {port} of {cell} is joined twice"));
            }
        }
        let nets = ports
            .iter()
            .map(|port| {
                given
                    .get(port.as_str())
                    .map(|net| net.to_string())
                    .ok_or_else(|| format!("{name}: port {port} of {cell} is left open"))
            })
            .collect::<Result<Vec<_>, _>>()?;
        Ok(Instance { name: name.to_string(), cell: cell.to_string(), nets })
    }

    /// Every cell that `top` reaches, primitives first, then blocks below the ones that use them.
    fn reached(&self, top: &str) -> Result<(Vec<String>, Vec<String>), String> {
        let mut cells = BTreeSet::new();
        let mut blocks = Vec::new();
        self.visit(top, &mut cells, &mut blocks)?;
        Ok((cells.into_iter().collect(), blocks))
    }

    fn visit(&self, name: &str, cells: &mut BTreeSet<String>, blocks: &mut Vec<String>) -> Result<(), String> {
        if self.cells.contains_key(name) {
            cells.insert(name.to_string());
            return Ok(());
        }
        let block = self.blocks.get(name).ok_or_else(|| format!("no cell named {name}"))?;
        for instance in &block.instances {
            self.visit(&instance.cell, cells, blocks)?;
        }
        if !blocks.iter().any(|known| known == name) {
            blocks.push(name.to_string());
        }
        Ok(())
    }

    /// One netlist of `top` with every subcircuit that it reaches.
    pub fn merged(&self, top: &str, header: &str) -> Result<String, String> {
        let (cells, blocks) = self.reached(top)?;
        let mut text = format!("* {top}: {header}\n");
        for name in &cells {
            text.push('\n');
            text.push_str(&spice::render(&self.cells[name]));
        }
        for name in &blocks {
            text.push('\n');
            text.push_str(&render(&self.blocks[name]));
        }
        Ok(text)
    }

    /// Writes each cell's own netlist under `out`/cells and the merged netlist of each of `tops` in `out`.
    pub fn write(&self, out: &Path, tops: &[&str], header: &str) -> Result<Vec<PathBuf>, String> {
        let merged: Vec<(String, String)> = tops
            .iter()
            .map(|top| self.merged(top, header).map(|text| (top.to_string(), text)))
            .collect::<Result<_, _>>()?;
        let folder = out.join("cells");
        fs::create_dir_all(&folder).map_err(|err| format!("cannot create {}: {err}", folder.display()))?;
        let mut files = Vec::new();
        let own: Vec<(String, String)> = self
            .cells
            .values()
            .map(|cell| (cell.name.clone(), spice::render(cell)))
            .chain(self.blocks.values().map(|block| (block.name.clone(), render(block))))
            .collect();
        for (name, text) in own {
            let path = folder.join(format!("{name}.spice"));
            fs::write(&path, text).map_err(|err| format!("cannot write {}: {err}", path.display()))?;
        }
        for (top, text) in merged {
            let path = out.join(format!("{top}.spice"));
            fs::write(&path, text).map_err(|err| format!("cannot write {}: {err}", path.display()))?;
            files.push(path);
        }
        Ok(files)
    }
}

/// Subcircuit of a block.
pub fn render(block: &Schematic) -> String {
    let mut text = format!("* {}\n.subckt {} {}\n", block.comment, block.name, block.ports.join(" "));
    for instance in &block.instances {
        text.push_str(&format!("X{} {} {}\n", instance.name, instance.nets.join(" "), instance.cell));
    }
    text.push_str(&format!(".ends {}\n", block.name));
    text
}
