pub mod intent;
pub mod layout;
pub mod net;
pub mod ring;

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

use gds21::GdsLibrary;

use crate::geometry::{nm_to_um, Rect};
use crate::prim::RingTap;
use crate::tech::{Layer, LI, LICON, MET1, NSDM, NWELL, PSDM, TAP};
pub use intent::{Device, Group, Intent, Ring};
use layout::Layout;
use net::{touching_groups, Finger, Index, Netlist};

/// One licon space: licons of a ring, grown by this on every side, must close a loop.
pub const LICON_REACH: i64 = 170;

/// What the check found in one group; no finding means clean.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Outcome {
    pub group: String,
    pub findings: Vec<String>,
}

impl Outcome {
    pub fn is_clean(&self) -> bool {
        self.findings.is_empty()
    }

    /// One line per finding, or one line that says the group is clean.
    pub fn lines(&self) -> Vec<String> {
        if self.findings.is_empty() {
            return vec![format!("{}: clean", self.group)];
        }
        self.findings.iter().map(|finding| format!("{}: {finding}", self.group)).collect()
    }
}

/// Reads a GDS file, or says why it cannot.
pub fn load_gds(path: &Path) -> Result<GdsLibrary, String> {
    let bytes = fs::read(path).map_err(|err| format!("{}: {err}", path.display()))?;
    if bytes.is_empty() {
        return Err(format!("{}: empty file, not a GDS library", path.display()));
    }
    GdsLibrary::from_bytes(&bytes).map_err(|err| {
        let mut reason = err.to_string().split_whitespace().collect::<Vec<_>>().join(" ");
        if reason.len() > 160 {
            reason.truncate(reason.char_indices().nth(160).map_or(reason.len(), |(at, _)| at));
            reason.push_str(" ...");
        }
        format!("{}: not a readable GDS library: {reason}", path.display())
    })
}

/// Holds the GDS at `gds` to the layout intent in `sizing`.
pub fn check(gds: &Path, sizing: &Path) -> Result<Vec<Outcome>, String> {
    check_files(&[gds.to_path_buf()], sizing)
}

/// Holds the structures of several GDS files to the layout intent in `sizing`, as if they were one
/// library.
pub fn check_files(files: &[PathBuf], sizing: &Path) -> Result<Vec<Outcome>, String> {
    let intent = intent::load(sizing)?;
    let libraries = files
        .iter()
        .map(|file| Ok((file.display().to_string(), load_gds(file)?)))
        .collect::<Result<Vec<_>, String>>()?;
    let names: Vec<&str> = libraries.iter().map(|(name, _)| name.as_str()).collect();
    let joined = names.join(", ");
    Ok(check_library(&merge(libraries)?, &joined, &intent))
}

/// One library of the structures of several, each named by its source. A structure that two of them
/// hold must be the same in both, as the cut cells that every wiggen cell writes are.
pub fn merge(libraries: Vec<(String, GdsLibrary)>) -> Result<GdsLibrary, String> {
    let mut sources = libraries.into_iter();
    let (first, mut library) = sources.next().ok_or("no GDS file given")?;
    let mut origin: BTreeMap<String, String> =
        library.structs.iter().map(|structure| (structure.name.clone(), first.clone())).collect();
    for (source, other) in sources {
        if other.units != library.units {
            return Err(format!("{first} and {source} have different units"));
        }
        for structure in other.structs {
            match library.structs.iter().find(|held| held.name == structure.name) {
                Some(held) if held.elems == structure.elems => {}
                Some(_) => {
                    return Err(format!(
                        "structure {} differs between {} and {source}",
                        structure.name, origin[&structure.name]
                    ))
                }
                None => {
                    origin.insert(structure.name.clone(), source.clone());
                    library.structs.push(structure);
                }
            }
        }
    }
    Ok(library)
}

/// Prints one line per finding, or one clean line per group, on stdout; Err when anything was found.
pub fn run(files: &[PathBuf], sizing: &Path) -> Result<(), String> {
    let outcomes = check_files(files, sizing)?;
    for line in outcomes.iter().flat_map(Outcome::lines) {
        println!("{line}");
    }
    let checked = if files.len() == 1 { files[0].display().to_string() } else { format!("{} files", files.len()) };
    match outcomes.iter().map(|outcome| outcome.findings.len()).sum::<usize>() {
        0 => Ok(()),
        1 => Err(format!("1 finding in {checked}")),
        count => Err(format!("{count} findings in {checked}")),
    }
}

pub fn check_library(library: &GdsLibrary, file: &str, intent: &Intent) -> Vec<Outcome> {
    let mut read: BTreeMap<&str, Result<(Layout, Netlist), Vec<String>>> = BTreeMap::new();
    let mut outcomes = Vec::new();
    for group in &intent.groups {
        let cell = group.cell.as_str();
        if !layout::has_structure(library, cell) {
            let findings = vec![format!("cell {cell} not found in {file}")];
            outcomes.push(Outcome { group: group.name().to_string(), findings });
            continue;
        }
        let flat = read.entry(cell).or_insert_with(|| {
            let layout = layout::flatten(library, cell).map_err(|err| vec![err])?;
            let netlist = Netlist::build(&layout)?;
            Ok((layout, netlist))
        });
        let findings = match flat {
            Ok((layout, netlist)) => check_group(group, layout, netlist),
            Err(problems) => problems.iter().map(|problem| format!("cannot read {cell}: {problem}")).collect(),
        };
        outcomes.push(Outcome { group: group.name().to_string(), findings });
    }
    outcomes
}

fn um_point(x: i64, y: i64) -> String {
    format!("({} {}) um", nm_to_um(x), nm_to_um(y))
}

fn describe_row(row: &Rect) -> String {
    format!(
        "the row at x {} to {} um, y {} to {} um",
        nm_to_um(row.x0),
        nm_to_um(row.x1),
        nm_to_um(row.y0),
        nm_to_um(row.y1)
    )
}

/// `numerator / denominator` nm in um, rounded to a tenth of a nm; the denominator is positive.
/// A difference below that still prints as one, so that no finding reads as zero.
fn ratio_um(numerator: i128, denominator: i128) -> String {
    let tenths = (20 * numerator + denominator).div_euclid(2 * denominator);
    if tenths == 0 && numerator != 0 {
        return if numerator > 0 { "under 0.0001".into() } else { "under -0.0001".into() };
    }
    let sign = if tenths < 0 { "-" } else { "" };
    let magnitude = tenths.unsigned_abs();
    let (whole, fraction) = (magnitude / 10_000, magnitude % 10_000);
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        format!("{sign}{whole}.{}", format!("{fraction:04}").trim_end_matches('0'))
    }
}

fn join_names<'a>(names: impl IntoIterator<Item = &'a String>) -> String {
    let names: Vec<&str> = names.into_iter().map(String::as_str).collect();
    match names.split_last() {
        Some((last, rest)) if !rest.is_empty() => format!("{} and {last}", rest.join(", ")),
        _ => names.join(""),
    }
}

// GROUP
fn check_group(group: &Group, layout: &Layout, netlist: &Netlist) -> Vec<String> {
    let mut findings = Vec::new();

    // DEVICE FINGERS
    let mut owned: Vec<Vec<usize>> = vec![Vec::new(); group.devices.len()];
    for (id, finger) in netlist.fingers.iter().enumerate() {
        let owners: Vec<usize> = group
            .devices
            .iter()
            .enumerate()
            .filter(|(_, device)| {
                netlist.named(finger.gate_net, &device.gate)
                    && finger.sides.iter().flatten().any(|&side| netlist.named(side, &device.drain))
            })
            .map(|(index, _)| index)
            .collect();
        match owners.as_slice() {
            [] => {}
            [owner] => owned[*owner].push(id),
            _ => findings.push(format!(
                "finger at {} belongs to devices {} at once",
                um_point(finger.gate.x0, finger.gate.y0),
                join_names(owners.iter().map(|&owner| &group.devices[owner].name))
            )),
        }
    }
    for (device, fingers) in group.devices.iter().zip(&owned) {
        if fingers.is_empty() {
            let labelled = netlist.names.iter().any(|names| names.contains(&device.gate));
            let reason = if labelled { String::new() } else { format!("; no shape carries the label {}", device.gate) };
            findings.push(format!(
                "device {} (gate {}, drain {}) has no finger{reason}",
                device.name, device.gate, device.drain
            ));
        }
    }
    let rows: BTreeSet<usize> = owned.iter().flatten().map(|&id| netlist.fingers[id].row).collect();
    if rows.is_empty() {
        return findings;
    }

    // DUMMIES
    let device_gate = |finger: &Finger| group.devices.iter().any(|device| netlist.named(finger.gate_net, &device.gate));
    for &row in &rows {
        let mut fingers: Vec<&Finger> = netlist.fingers.iter().filter(|finger| finger.row == row).collect();
        fingers.sort_by_key(|finger| finger.along());
        let turned = fingers.first().is_some_and(|finger| finger.turned);
        let ends = if turned { ["bottom", "top"] } else { ["left", "right"] };
        let found = [
            fingers.iter().take_while(|finger| !device_gate(finger)).count(),
            fingers.iter().rev().take_while(|finger| !device_gate(finger)).count(),
        ];
        for (end, found) in ends.iter().zip(found) {
            if found < group.dummies {
                findings.push(format!(
                    "dummy missing at the {end} end of {}: {found} found, {} asked",
                    describe_row(&netlist.rows[row]),
                    group.dummies
                ));
            }
        }
        let floating: Vec<String> = fingers
            .iter()
            .filter(|finger| !device_gate(finger) && netlist.names[finger.gate_net].is_empty())
            .map(|finger| um_point(finger.gate.x0, finger.gate.y0))
            .collect();
        if !floating.is_empty() {
            findings.push(format!(
                "dummy gate floating: {} dummy finger(s) in {} have a gate net with no label, at {}",
                floating.len(),
                describe_row(&netlist.rows[row]),
                floating.join(", ")
            ));
        }
    }

    // CENTROID
    if group.centroid {
        let moments: Vec<(&Device, [i128; 3])> = group
            .devices
            .iter()
            .zip(&owned)
            .filter(|(_, fingers)| !fingers.is_empty())
            .map(|(device, fingers)| {
                let mut sums = [0i128; 3];
                for &id in fingers {
                    let gate = &netlist.fingers[id].gate;
                    let area = (gate.width() * gate.height()) as i128;
                    let (x2, y2) = gate.center_x2();
                    sums[0] += area;
                    sums[1] += area * x2 as i128;
                    sums[2] += area * y2 as i128;
                }
                (device, sums)
            })
            .collect();
        if let Some(((first, reference), others)) = moments.split_first() {
            for (device, sums) in others {
                let off = |axis: usize| sums[axis] * reference[0] - reference[axis] * sums[0];
                if off(1) != 0 || off(2) != 0 {
                    let denominator = 2 * sums[0] * reference[0];
                    findings.push(format!(
                        "centroid of {} is off that of {} by dx {} um, dy {} um",
                        device.name,
                        first.name,
                        ratio_um(off(1), denominator),
                        ratio_um(off(2), denominator)
                    ));
                }
            }
        }
    }

    // RING
    if let Some(ring) = &group.ring {
        let inner = rows.iter().map(|&row| netlist.rows[row]).reduce(|a, b| a.union(&b)).expect("rows");
        check_ring(ring, &inner, layout, netlist, &mut findings);
    }
    findings
}

fn check_ring(ring: &Ring, inner: &Rect, layout: &Layout, netlist: &Netlist, findings: &mut Vec<String>) {
    let around =
        format!("around the diffusion at {} to {}", um_point(inner.x0, inner.y0), um_point(inner.x1, inner.y1));
    let taps = layout.on(TAP);
    match ring::encloses(taps, inner) {
        Err(err) => return findings.push(format!("guard ring undecided on tap: {err}")),
        Ok(false) => return findings.push(format!("guard ring missing: no closed loop of tap {around}")),
        Ok(true) => {}
    }

    // INNERMOST LOOP OF TAP
    let groups = touching_groups(taps);
    let mut pieces: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for (id, number) in groups.iter().enumerate() {
        pieces.entry(*number).or_default().push(id);
    }
    let mut innermost: Option<(i128, Vec<usize>)> = None;
    for ids in pieces.into_values() {
        let shapes: Vec<Rect> = ids.iter().map(|&id| taps[id]).collect();
        if ring::encloses(&shapes, inner) == Ok(true) {
            let bbox = shapes.iter().copied().reduce(|a, b| a.union(&b)).expect("piece");
            let area = bbox.width() as i128 * bbox.height() as i128;
            if innermost.as_ref().is_none_or(|(best, _)| area < *best) {
                innermost = Some((area, ids));
            }
        }
    }
    let Some((_, ring_ids)) = innermost else {
        return findings.push(format!("guard ring missing: no one piece of tap closes a loop {around}"));
    };
    let ring_taps: Vec<Rect> = ring_ids.iter().map(|&id| taps[id]).collect();
    let ring_net = netlist.net(TAP, ring_ids[0]);

    // LOOPS ON THE RING'S NET
    for layer in [LI, MET1] {
        let shapes: Vec<Rect> = layout
            .on(layer)
            .iter()
            .enumerate()
            .filter(|(id, _)| netlist.net(layer, *id) == ring_net)
            .map(|(_, rect)| *rect)
            .collect();
        match ring::encloses(&shapes, inner) {
            Ok(true) => {}
            Ok(false) => findings.push(format!("guard ring open on {}", layer.name)),
            Err(err) => findings.push(format!("guard ring undecided on {}: {err}", layer.name)),
        }
    }
    let tap_index = Index::new(&ring_taps);
    let licons: Vec<Rect> = layout
        .on(LICON)
        .iter()
        .filter(|licon| ring::overlaps_any(licon, &ring_taps, &tap_index))
        .map(|licon| licon.grow(LICON_REACH))
        .collect();
    match ring::encloses(&licons, inner) {
        Ok(true) => {}
        Ok(false) => findings
            .push(format!("guard ring open on licon: its licons, grown by {} um, leave a gap", nm_to_um(LICON_REACH))),
        Err(err) => findings.push(format!("guard ring undecided on licon: {err}")),
    }

    // TAP TYPE
    let all_under = |layer: Layer| {
        let cover = layout.on(layer);
        let index = Index::new(cover);
        ring_taps.iter().all(|tap| ring::covered(tap, cover, &index))
    };
    let nwell = layout.on(NWELL);
    let nwell_index = Index::new(nwell);
    let outside_nwell = !ring_taps.iter().any(|tap| ring::overlaps_any(tap, nwell, &nwell_index));
    let (nsdm, psdm, inside_nwell) = (all_under(NSDM), all_under(PSDM), all_under(NWELL));
    let drawn = if nsdm && inside_nwell && !psdm {
        Some(RingTap::Ntap)
    } else if psdm && outside_nwell && !nsdm {
        Some(RingTap::Ptap)
    } else {
        None
    };
    if drawn != Some(ring.tap) {
        let wanted = ring.tap;
        match drawn {
            Some(drawn) => findings.push(format!("guard ring is {drawn}, not {wanted}")),
            None => {
                let (implant, in_well) = match ring.tap {
                    RingTap::Ntap => ((nsdm && !psdm, "nsdm"), (inside_nwell, "inside nwell")),
                    RingTap::Ptap => ((psdm && !nsdm, "psdm"), (outside_nwell, "outside nwell")),
                };
                let mut faults = Vec::new();
                if !implant.0 {
                    faults.push(format!("not all of its tap is under {} alone", implant.1));
                }
                if !in_well.0 {
                    faults.push(format!("not all of its tap is {}", in_well.1));
                }
                findings.push(format!("guard ring is not {wanted}: {}", faults.join("; ")));
            }
        }
    }

    // RAIL
    let names = &netlist.names[ring_net];
    match names.len() {
        0 => findings.push("guard ring tied to no labelled net".into()),
        1 if names.contains(&ring.rail) => {}
        1 => findings.push(format!("guard ring tied to {}, not {}", join_names(names), ring.rail)),
        _ => findings.push(format!(
            "guard ring tied to {}, which are one net, not to {} alone",
            join_names(names),
            ring.rail
        )),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ratios_print_in_um() {
        assert_eq!(ratio_um(5, 1), "0.005");
        assert_eq!(ratio_um(-5, 1), "-0.005");
        assert_eq!(ratio_um(10, 4), "0.0025");
        assert_eq!(ratio_um(0, 7), "0");
        assert_eq!(ratio_um(1, 30), "under 0.0001");
        assert_eq!(ratio_um(-1, 30), "under -0.0001");
        assert_eq!(ratio_um(12_345, 1), "12.345");
    }

    #[test]
    fn names_join() {
        let names = ["bulk".to_string(), "vss".to_string(), "s".to_string()];
        assert_eq!(join_names(&names[..1]), "bulk");
        assert_eq!(join_names(&names[..2]), "bulk and vss");
        assert_eq!(join_names(&names), "bulk, vss and s");
    }
}
