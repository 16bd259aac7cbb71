use std::collections::BTreeSet;
use std::fs;
use std::path::Path;

use toml::{Table, Value};

use crate::prim::RingTap;

/// One device of a group: its fingers are those with the gate on `gate` and a diffusion on `drain`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub gate: String,
    pub drain: String,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Ring {
    pub tap: RingTap,
    pub rail: String,
}

/// Devices that are matched to each other, and the layout that the match asks of them.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Group {
    pub cell: String,
    pub dummies: usize,
    pub centroid: bool,
    pub ring: Option<Ring>,
    pub devices: Vec<Device>,
}

impl Group {
    pub fn name(&self) -> &str {
        &self.cell
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Intent {
    pub groups: Vec<Group>,
}

const TOP_KEYS: [&str; 1] = ["group"];
const GROUP_KEYS: [&str; 6] = ["cell", "dummies", "centroid", "ring", "rail", "device"];
const DEVICE_KEYS: [&str; 3] = ["name", "gate", "drain"];

pub fn load(path: &Path) -> Result<Intent, String> {
    let text = fs::read_to_string(path).map_err(|err| format!("{}: {err}", path.display()))?;
    parse(&text).map_err(|err| format!("{}: {err}", path.display()))
}

pub fn parse(text: &str) -> Result<Intent, String> {
    let table: Table = text.parse().map_err(|err: toml::de::Error| {
        let line = err.span().map(|span| text[..span.start].lines().count().max(1));
        let message = err.message().trim().replace('\n', " ");
        match line {
            Some(line) => format!("line {line}: {message}"),
            None => message,
        }
    })?;
    only_known(&table, &TOP_KEYS, "the file")?;
    let groups = tables(&table, "group", "the file")?;
    if groups.is_empty() {
        return Err("the file has no [[group]]".into());
    }

    let mut parsed = Vec::new();
    for (index, group) in groups.iter().enumerate() {
        let place = format!("group {}", index + 1);
        let cell = string(group, "cell", &place)?;
        let place = format!("group {} ({cell})", index + 1);
        only_known(group, &GROUP_KEYS, &place)?;
        let dummies = count(group, "dummies", &place)?;
        let centroid = boolean(group, "centroid", &place)?;
        let ring = match (group.contains_key("ring"), group.contains_key("rail")) {
            (true, _) => {
                let tap = match string(group, "ring", &place)?.as_str() {
                    "ntap" => RingTap::Ntap,
                    "ptap" => RingTap::Ptap,
                    other => return Err(format!("{place}: ring '{other}' is neither \"ntap\" nor \"ptap\"")),
                };
                Some(Ring { tap, rail: string(group, "rail", &place)? })
            }
            (false, true) => return Err(format!("{place}: key 'rail' given without a ring")),
            (false, false) => None,
        };

        let mut devices = Vec::new();
        let mut names = BTreeSet::new();
        let device_tables = tables(group, "device", &place)?;
        if device_tables.is_empty() {
            return Err(format!("{place}: no [[group.device]]"));
        }
        for (number, device) in device_tables.iter().enumerate() {
            let at = format!("{place}, device {}", number + 1);
            let name = string(device, "name", &at)?;
            let at = format!("{place}, device {name}");
            only_known(device, &DEVICE_KEYS, &at)?;
            if !names.insert(name.clone()) {
                return Err(format!("{place}: device {name} is named twice"));
            }
            devices.push(Device { name, gate: string(device, "gate", &at)?, drain: string(device, "drain", &at)? });
        }
        parsed.push(Group { cell, dummies, centroid, ring, devices });
    }
    Ok(Intent { groups: parsed })
}

// KEYS AND TYPES
fn only_known(table: &Table, known: &[&str], place: &str) -> Result<(), String> {
    match table.keys().find(|key| !known.contains(&key.as_str())) {
        Some(key) => Err(format!("{place}: unknown key '{key}' (known: {})", known.join(", "))),
        None => Ok(()),
    }
}

fn value<'a>(table: &'a Table, key: &str, place: &str) -> Result<&'a Value, String> {
    table.get(key).ok_or_else(|| format!("{place}: missing key '{key}'"))
}

fn wrong_type(key: &str, wanted: &str, value: &Value, place: &str) -> String {
    format!("{place}: key '{key}' must be {wanted}, not {} {value}", value.type_str())
}

fn string(table: &Table, key: &str, place: &str) -> Result<String, String> {
    match value(table, key, place)? {
        Value::String(text) if !text.is_empty() => Ok(text.clone()),
        other => Err(wrong_type(key, "a non-empty string", other, place)),
    }
}

fn count(table: &Table, key: &str, place: &str) -> Result<usize, String> {
    let value = value(table, key, place)?;
    match value {
        Value::Integer(number) if *number >= 0 => usize::try_from(*number).map_err(|err| format!("{place}: {err}")),
        other => Err(wrong_type(key, "a whole number of zero or more", other, place)),
    }
}

fn boolean(table: &Table, key: &str, place: &str) -> Result<bool, String> {
    match value(table, key, place)? {
        Value::Boolean(flag) => Ok(*flag),
        other => Err(wrong_type(key, "true or false", other, place)),
    }
}

fn tables<'a>(table: &'a Table, key: &str, place: &str) -> Result<Vec<&'a Table>, String> {
    let wanted = format!("an array of tables ([[{key}]])");
    match value(table, key, place)? {
        Value::Array(items) => {
            items.iter().map(|item| item.as_table().ok_or_else(|| wrong_type(key, &wanted, item, place))).collect()
        }
        other => Err(wrong_type(key, &wanted, other, place)),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const PAIR: &str = r#"
[[group]]
cell = "input_pair"
dummies = 2
centroid = true
ring = "ntap"
rail = "bulk"
[[group.device]]
name = "A"
gate = "ga"
drain = "da"
[[group.device]]
name = "B"
gate = "gb"
drain = "db"
"#;

    #[test]
    fn pair_reads() {
        let intent = parse(PAIR).unwrap();
        let group = &intent.groups[0];
        assert_eq!(group.cell, "input_pair");
        assert_eq!(group.dummies, 2);
        assert_eq!(group.ring, Some(Ring { tap: RingTap::Ntap, rail: "bulk".into() }));
        assert_eq!(group.devices[1], Device { name: "B".into(), gate: "gb".into(), drain: "db".into() });
    }

    #[test]
    fn ring_is_optional_but_rail_needs_it() {
        let without = PAIR.replace("ring = \"ntap\"\nrail = \"bulk\"\n", "");
        assert_eq!(parse(&without).unwrap().groups[0].ring, None);
        let rail_only = PAIR.replace("ring = \"ntap\"\n", "");
        assert!(parse(&rail_only).unwrap_err().contains("'rail' given without a ring"));
        let no_rail = PAIR.replace("rail = \"bulk\"\n", "");
        assert!(parse(&no_rail).unwrap_err().contains("missing key 'rail'"));
    }

    #[test]
    fn refusals_name_the_place() {
        let cases = [
            (PAIR.replace("dummies = 2", "dummies = -1"), "group 1 (input_pair): key 'dummies' must be a whole number"),
            (PAIR.replace("centroid = true", "centroid = 1"), "key 'centroid' must be true or false, not integer 1"),
            (PAIR.replace("ring = \"ntap\"", "ring = \"nwell\""), "ring 'nwell' is neither"),
            (PAIR.replace("name = \"B\"", "name = \"A\""), "device A is named twice"),
            (PAIR.replace("drain = \"db\"", "drain = \"db\"\nsource = \"s\""), "device B: unknown key 'source'"),
            (PAIR.replace("[[group]]", "[[groups]]"), "the file: unknown key 'groups'"),
            (PAIR.replace("cell = \"input_pair\"", "cell = \"\""), "group 1: key 'cell' must be a non-empty string"),
            (PAIR.replace("= 2", "== 2"), "line 4: "),
        ];
        for (text, says) in cases {
            let err = parse(&text).unwrap_err();
            assert!(err.contains(says), "{err}");
        }
    }
}
