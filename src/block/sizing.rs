use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use toml::{Table, Value};

/// One transistor group of the sizing file: `count` devices of `fingers` fingers each.
#[derive(Clone, Debug, PartialEq)]
pub struct DeviceSize {
    pub kind: String,
    pub w: f64,
    pub l: f64,
    pub fingers: usize,
    pub count: usize,
    pub current: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ResistorSize {
    pub kind: String,
    pub squares: f64,
    pub count: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CapacitorSize {
    pub kind: String,
    pub farads: f64,
    pub area_um2: f64,
    pub count: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PseudoSize {
    pub kind: String,
    pub w: f64,
    pub l: f64,
    pub series: usize,
    pub well: String,
    pub replica_units: usize,
}

/// What the block generator reads of sizing/ota_1v2.toml.
#[derive(Clone, Debug, Default)]
pub struct Sizing {
    pub devices: BTreeMap<String, DeviceSize>,
    pub resistors: BTreeMap<String, ResistorSize>,
    pub capacitors: BTreeMap<String, CapacitorSize>,
    pub pseudores: BTreeMap<String, PseudoSize>,
    pub divider: BTreeMap<String, Vec<usize>>,
}

pub const DEVICES: &[&str] = &[
    "input_pair",
    "tail",
    "gm2",
    "gm2_tail",
    "load",
    "driver",
    "source",
    "cmfb_pair",
    "cmfb_tail",
    "cmfb_source",
    "cmfb_cascode",
    "cmfb_mirror",
    "a2_pair",
    "a2_tail",
    "a2_source",
    "a2_cascode",
    "a2_sink",
    "bias_core",
    "bias_core_k",
    "bias_mirror",
    "cmfb_cascode_bias",
    "cmfb_cascode_sink",
    "a2_cascode_bias",
    "a2_cascode_sink",
    "source_bias",
    "source_sink",
    "level_source",
    "level_pair",
    "level_tail",
    "level_cascode",
    "level",
    "well_source",
    "well_diode",
    "divider_source",
    "divider_n1",
    "divider_p",
    "divider_n2",
];
pub const RESISTORS: &[&str] =
    &["nulling", "bias", "a2_degeneration", "a2_output", "a2_input", "cmfb_cascode", "a2_cascode", "well"];
pub const CAPACITORS: &[&str] = &["miller", "c1", "c2", "a2_input", "cmfb_bridge", "a2_bridge"];
pub const PSEUDORES: &[&str] = &["r1", "r2", "cmfb_sense", "a2_sense"];
pub const DIVIDER: &[&str] = &["divider_n1", "divider_p", "divider_n2"];

impl Sizing {
    pub fn read(path: &Path) -> Result<Sizing, String> {
        let text = fs::read_to_string(path).map_err(|err| format!("sizing: cannot read {}: {err}", path.display()))?;
        Sizing::parse(&text)
    }

    pub fn parse(text: &str) -> Result<Sizing, String> {
        let table: Table = text.parse().map_err(|err: toml::de::Error| {
            format!("sizing: {}", err.message().lines().next().unwrap_or("does not parse"))
        })?;
        let mut sizing = Sizing::default();
        for &name in DEVICES {
            let entry = Entry::of(&table, "devices", name)?;
            sizing.devices.insert(
                name.into(),
                DeviceSize {
                    kind: entry.text("kind")?,
                    w: entry.positive("w")?,
                    l: entry.positive("l")?,
                    fingers: entry.count("fingers")?,
                    count: entry.count("count")?,
                    current: entry.number("current")?,
                },
            );
        }
        for &name in RESISTORS {
            let entry = Entry::of(&table, "resistors", name)?;
            sizing.resistors.insert(
                name.into(),
                ResistorSize {
                    kind: entry.text("kind")?,
                    squares: entry.positive("squares")?,
                    count: entry.count("count")?,
                },
            );
        }
        for &name in CAPACITORS {
            let entry = Entry::of(&table, "capacitors", name)?;
            sizing.capacitors.insert(
                name.into(),
                CapacitorSize {
                    kind: entry.text("kind")?,
                    farads: entry.positive("farads")?,
                    area_um2: entry.positive("area_um2")?,
                    count: entry.count("count")?,
                },
            );
        }
        for &name in PSEUDORES {
            let entry = Entry::of(&table, "pseudores", name)?;
            sizing.pseudores.insert(
                name.into(),
                PseudoSize {
                    kind: entry.text("kind")?,
                    w: entry.positive("w")?,
                    l: entry.positive("l")?,
                    series: entry.count("series")?,
                    well: entry.text("well")?,
                    replica_units: entry.count("replica_units")?,
                },
            );
        }
        let divider = section(&table, "divider")?;
        for &name in DIVIDER {
            let text = match divider.get(name) {
                Some(Value::String(text)) => text.clone(),
                Some(value) => return Err(format!("sizing: divider.{name}: {value} is not a ratio such as \"8:1\"")),
                None => return Err(format!("sizing: divider.{name} is missing")),
            };
            let ratio: Result<Vec<usize>, _> = text.split(':').map(|units| units.trim().parse::<usize>()).collect();
            match ratio {
                Ok(ratio) if ratio.len() >= 2 && !ratio.contains(&0) => sizing.divider.insert(name.into(), ratio),
                _ => return Err(format!("sizing: divider.{name}: '{text}' is not a ratio such as \"8:1\"")),
            };
        }
        Ok(sizing)
    }

    pub fn device(&self, name: &str) -> &DeviceSize {
        &self.devices[name]
    }
}

fn section<'a>(table: &'a Table, name: &str) -> Result<&'a Table, String> {
    match table.get(name) {
        Some(Value::Table(section)) => Ok(section),
        Some(_) => Err(format!("sizing: {name} is not a section")),
        None => Err(format!("sizing: section [{name}] is missing")),
    }
}

struct Entry<'a> {
    table: &'a Table,
    place: String,
}

impl<'a> Entry<'a> {
    fn of(table: &'a Table, group: &str, name: &str) -> Result<Entry<'a>, String> {
        let place = format!("{group}.{name}");
        match section(table, group)?.get(name) {
            Some(Value::Table(entry)) => Ok(Entry { table: entry, place }),
            Some(_) => Err(format!("sizing: {place} is not a section")),
            None => Err(format!("sizing: [{place}] is missing")),
        }
    }

    fn value(&self, key: &str) -> Result<&Value, String> {
        self.table.get(key).ok_or_else(|| format!("sizing: {}.{key} is missing", self.place))
    }

    fn text(&self, key: &str) -> Result<String, String> {
        match self.value(key)? {
            Value::String(text) if !text.is_empty() => Ok(text.clone()),
            value => Err(format!("sizing: {}.{key}: {value} is not a name", self.place)),
        }
    }

    fn number(&self, key: &str) -> Result<f64, String> {
        match self.value(key)? {
            Value::Float(number) if number.is_finite() => Ok(*number),
            Value::Integer(number) => Ok(*number as f64),
            value => Err(format!("sizing: {}.{key}: {value} is not a number", self.place)),
        }
    }

    fn positive(&self, key: &str) -> Result<f64, String> {
        let number = self.number(key)?;
        if number <= 0.0 {
            return Err(format!("sizing: {}.{key}: {number} must be positive", self.place));
        }
        Ok(number)
    }

    fn count(&self, key: &str) -> Result<usize, String> {
        match self.value(key)? {
            Value::Integer(number) if *number >= 1 => Ok(*number as usize),
            value => Err(format!("sizing: {}.{key}: {value} is not a count of one or more", self.place)),
        }
    }
}
