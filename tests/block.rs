use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use toml::{Table, Value};
use wiggen::tech::device::by_name;

const SIZING: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/sizing/ota_1v2.toml");
const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/block");
const OTA_PORTS: &[&str] =
    &["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "cmo", "cmi", "a2p", "a2n", "fip", "fin", "a2co", "a2ci"];

fn scratch(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("wiggen-block-{tag}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

/// Runs the generator on `sizing`: its exit status, stdout and stderr.
fn generate(sizing: &Path, out: &Path) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_wiggen"))
        .args(["block", "fdsfi-ota", "--sizing"])
        .arg(sizing)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

fn spice_files(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    if let Ok(entries) = fs::read_dir(folder) {
        for entry in entries.flatten() {
            let path = entry.path();
            if path.is_dir() {
                found.extend(spice_files(&path));
            } else if path.extension().is_some_and(|ext| ext == "spice") {
                found.push(path);
            }
        }
    }
    found
}

// EDITS OF THE COMMITTED SIZING

fn sizing() -> Table {
    fs::read_to_string(SIZING).unwrap().parse().unwrap()
}

/// The table at a dotted path of the sizing, and the last part of the path.
fn place<'a>(table: &'a mut Table, key: &'a str) -> (&'a mut Table, &'a str) {
    let (path, last) = key.rsplit_once('.').unwrap_or(("", key));
    let mut entry = table;
    for part in path.split('.').filter(|part| !part.is_empty()) {
        entry = match entry.get_mut(part) {
            Some(Value::Table(inner)) => inner,
            _ => panic!("the committed sizing has no section {path}"),
        };
    }
    assert!(entry.contains_key(last), "the committed sizing has no {key}");
    (entry, last)
}

fn without(key: &str) -> String {
    let mut table = sizing();
    let (entry, last) = place(&mut table, key);
    entry.remove(last);
    table.to_string()
}

fn with(key: &str, value: Value) -> String {
    let mut table = sizing();
    let (entry, last) = place(&mut table, key);
    entry.insert(last.to_string(), value);
    table.to_string()
}

fn text(key: &str) -> String {
    let mut table = sizing();
    let (entry, last) = place(&mut table, key);
    match entry.get(last) {
        Some(Value::String(text)) => text.clone(),
        other => panic!("{key} is {other:?}"),
    }
}

/// The first device of the sizing whose kind is `kind`.
fn device_of_kind(kind: &str) -> String {
    let table = sizing();
    let devices = table["devices"].as_table().unwrap();
    let found = devices.iter().find(|(_, entry)| entry.get("kind").and_then(Value::as_str) == Some(kind));
    found.map(|(name, _)| format!("devices.{name}")).unwrap_or_else(|| panic!("the sizing has no {kind} device"))
}

fn um(nm: i64) -> Value {
    Value::Float(nm as f64 / 1000.0)
}

// REFUSALS

/// The generator refuses `contents` in one line that names `says`, with a non-zero exit and no netlist.
fn refused(tag: &str, contents: &str, says: &str) {
    let folder = scratch(tag);
    let path = folder.join("sizing.toml");
    fs::write(&path, contents).unwrap();
    let out = folder.join("out");
    let (ok, _, stderr) = generate(&path, &out);
    let written = spice_files(&out);
    fs::remove_dir_all(&folder).unwrap();
    assert!(!ok, "{tag}: accepted");
    assert_eq!(stderr.lines().count(), 1, "{tag}: {stderr}");
    assert!(stderr.starts_with("wiggen: "), "{tag}: {stderr}");
    assert!(stderr.contains(says), "{tag}: {stderr}");
    assert!(written.is_empty(), "{tag}: wrote {written:?}");
}

#[test]
fn missing_key() {
    refused("no-tail-w", &without("devices.tail.w"), "devices.tail.w is missing");
    refused("no-r2-series", &without("pseudores.r2.series"), "pseudores.r2.series is missing");
    refused("no-miller-kind", &without("capacitors.miller.kind"), "capacitors.miller.kind is missing");
}

#[test]
fn garbled_value() {
    refused("text-w", &with("devices.tail.w", Value::String("abc".into())), "devices.tail.w");
    refused("half-fingers", &with("devices.input_pair.fingers", Value::Float(2.5)), "devices.input_pair.fingers");
    refused("no-fingers", &with("devices.input_pair.fingers", Value::Integer(0)), "devices.input_pair.fingers");
    refused("negative-l", &with("devices.load.l", Value::Float(-4.0)), "devices.load.l");
    refused(
        "text-squares",
        &with("resistors.nulling.squares", Value::String("ten".into())),
        "resistors.nulling.squares",
    );
}

#[test]
fn garbled_ratio() {
    let ratio = text("divider.divider_n1");
    let (feed, _) = ratio.split_once(':').unwrap();
    refused("ratio-x", &with("divider.divider_n1", Value::String(format!("{feed}:x"))), "divider.divider_n1");
    refused("ratio-one", &with("divider.divider_n1", Value::String(feed.into())), "divider.divider_n1");
    refused("ratio-number", &with("divider.divider_n1", Value::Integer(8)), "divider.divider_n1");
}

#[test]
fn missing_section() {
    refused("no-divider", &without("divider"), "[divider]");
    refused("no-tail", &without("devices.tail"), "[devices.tail]");
    refused("no-capacitors", &without("capacitors"), "[capacitors]");
    refused("no-r1", &without("pseudores.r1"), "[pseudores.r1]");
}

#[test]
fn length_below_least() {
    let key = "devices.tail";
    let kind = by_name(&text(&format!("{key}.kind"))).unwrap();
    let l = format!("{key}.l");
    refused("short-tail", &with(&l, um(kind.limits.l_min - 5)), "below the drawn minimum");
}

#[test]
fn width_below_least() {
    let key = "devices.tail";
    let kind = by_name(&text(&format!("{key}.kind"))).unwrap();
    let w = format!("{key}.w");
    refused("narrow-tail", &with(&w, um(kind.limits.w_min - 5)), "below the drawn minimum");
}

#[test]
fn native_length_outside_bins() {
    let key = device_of_kind("nfet_03v3_nvt");
    let kind = by_name("nfet_03v3_nvt").unwrap();
    let longest = kind.limits.bins.iter().map(|bin| bin.l_max).max().unwrap();
    let l = format!("{key}.l");
    // the bin's edge is off the grid, so take the first grid point past it
    refused("long-native", &with(&l, um((longest + 4) / 5 * 5)), "in no model bin");
    refused("short-native", &with(&l, um(kind.limits.l_min - 5)), "below the drawn minimum");
}

#[test]
fn pseudoresistor_length_outside_bins() {
    let kind = by_name(&text("pseudores.r2.kind")).unwrap();
    let longest = kind.limits.bins.iter().map(|bin| bin.l_max).max().unwrap();
    refused("long-r2", &with("pseudores.r2.l", um(longest)), "in no model bin");
}

#[test]
fn unknown_kind() {
    refused("nokit", &with("devices.driver.kind", Value::String("nokit_nfet".into())), "unknown device 'nokit_nfet'");
}

#[test]
fn not_toml() {
    let contents = fs::read_to_string(Path::new(CASES).join("not_toml.txt")).unwrap();
    assert!(contents.parse::<Table>().is_err());
    refused("not-toml", &contents, "sizing: ");
}

// THE COMMITTED SIZING

/// Instance lines with continuations joined, of one netlist.
fn lines(netlist: &str) -> Vec<String> {
    let mut joined: Vec<String> = Vec::new();
    for line in netlist.lines() {
        match (line.strip_prefix('+'), joined.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => joined.push(line.to_string()),
        }
    }
    joined
}

#[test]
fn committed_sizing_builds() {
    let folder = scratch("good");
    let (ok, stdout, stderr) = generate(Path::new(SIZING), &folder);
    assert!(ok, "{stderr}");
    let listed: Vec<PathBuf> = stdout.lines().map(PathBuf::from).collect();
    let names: BTreeSet<String> =
        listed.iter().map(|path| path.file_name().unwrap().to_string_lossy().into_owned()).collect();
    let expected: BTreeSet<String> =
        ["fdsfi_ota.spice", "beta_bias.spice", "fdsfi_ota_twin.spice"].iter().map(|name| name.to_string()).collect();
    assert_eq!(names, expected, "{stdout}");
    for path in &listed {
        assert!(fs::metadata(path).unwrap().len() > 0, "{} is empty", path.display());
    }

    let netlist = lines(&fs::read_to_string(folder.join("fdsfi_ota.spice")).unwrap());
    let headers: Vec<Vec<&str>> = netlist
        .iter()
        .filter(|line| line.to_lowercase().starts_with(".subckt "))
        .map(|line| line.split_whitespace().skip(1).collect())
        .collect();
    let own: BTreeSet<String> = headers.iter().map(|words| words[0].to_lowercase()).collect();
    assert!(own.contains("fdsfi_ota") && own.contains("beta_bias"), "{own:?}");
    let top: Vec<&Vec<&str>> = headers.iter().filter(|words| words[0] == "fdsfi_ota").collect();
    assert_eq!(top.len(), 1);
    assert_eq!(&top[0][1..], OTA_PORTS);

    // Only the kit's devices may carry a multiplier, because the layout draws each instance of a cell of ours once.
    for line in netlist.iter().filter(|line| line.to_lowercase().starts_with('x')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let cell = words.iter().rev().find(|word| !word.contains('=')).unwrap().to_lowercase();
        if own.contains(&cell) {
            assert!(!words.iter().any(|word| word.to_lowercase().starts_with("m=")), "{line}");
        }
    }
    fs::remove_dir_all(&folder).unwrap();
}

// The block's topology fixes how many of each device it draws, so a count that disagrees with it
// must be refused rather than drawn at the topology's count.
#[test]
fn count_against_topology() {
    refused("three-inputs", &with("devices.input_pair.count", Value::Integer(3)), "devices.input_pair.count");
    refused("two-a2-bridges", &with("capacitors.a2_bridge.count", Value::Integer(2)), "capacitors.a2_bridge.count");
}

#[test]
fn width_off_grid() {
    let mut table = sizing();
    let w = place(&mut table, "devices.tail.w").0["w"].as_float().unwrap();
    refused("off-grid-tail", &with("devices.tail.w", Value::Float(w - 0.002)), "off the 5 nm grid");
}

#[test]
fn kind_against_topology() {
    refused("nmos-tail", &with("devices.tail.kind", Value::String("nfet_01v8_lvt".into())), "devices.tail.kind");
    refused("lvt-a2-pair", &with("devices.a2_pair.kind", Value::String("nfet_01v8_lvt".into())), "not a native kind");
    refused(
        "lvt-level-pair",
        &with("devices.level_pair.kind", Value::String("nfet_01v8_lvt".into())),
        "not a native kind",
    );
}
