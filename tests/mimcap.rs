use std::path::PathBuf;
use std::process::Command;

use wiggen::prim::mimcap::{GAP_X, GAP_Y};
use wiggen::prim::{MimArray, Unit};
use wiggen::tech::rule::*;
use wiggen::tech::{CAPM, VIA2, VIA3};

/// The cells of signoff/prims.toml, as the Makefile builds them: (name, unit in nm, columns, rows, split).
const CELLS: [(&str, i64, usize, usize, &[usize]); 7] = [
    ("miller_cap", 10_000, 4, 4, &[1, 1]),
    ("filter_c1", 10_000, 4, 2, &[1, 1]),
    ("filter_c2", 8_000, 4, 2, &[1, 1]),
    ("mim_unit_min", 2_000, 2, 2, &[1, 1]),
    ("mim_unit_max", 30_000, 2, 2, &[1, 1]),
    ("mim_dummies", 4_000, 4, 4, &[1, 2]),
    ("mim_single", 5_000, 3, 3, &[1]),
];

fn cell(index: usize) -> MimArray {
    let (name, unit, columns, rows, split) = CELLS[index];
    MimArray::new(unit, columns, rows).split(split).name(name)
}

fn pattern(units: &[Unit], columns: usize) -> Vec<String> {
    let text: Vec<char> = units
        .iter()
        .map(|unit| match unit {
            Unit::Cap(cap) => char::from(b'a' + *cap as u8),
            Unit::Dummy => '.',
        })
        .collect();
    text.chunks(columns).rev().map(|row| row.iter().collect()).collect()
}

// KIT LIMITS
#[test]
fn unit_limits_of_the_kit() {
    let err = MimArray::new(1_995, 2, 2).build().unwrap_err();
    assert!(err.contains("W of 1.995 um is outside the kit's 2 to 30 um"), "{err}");
    MimArray::new(2_000, 2, 2).build().unwrap();
    MimArray::new(30_000, 2, 2).build().unwrap();
    let err = MimArray::new(30_005, 2, 2).build().unwrap_err();
    assert!(err.contains("W of 30.005 um is outside the kit's 2 to 30 um"), "{err}");
    let err = MimArray::new(10_002, 2, 2).build().unwrap_err();
    assert!(err.contains("off the 5 nm grid"), "{err}");
}

#[test]
fn channels_hold_the_rules() {
    assert!(GAP_X - 2 * CAPM_3 >= CAPM_2B);
    assert!(GAP_Y - 2 * CAPM_3 >= CAPM_2B);
    assert!(GAP_X >= CAPM_11 + TAB_REACH);
}

/// Farthest reach of a met3 tab beyond its capm, as drawn on the dummies' side ties.
const TAB_REACH: i64 = 490;

// PLACEMENT
/// Twice the summed column and row of a capacitor's units equal its count times the last column
/// and row when its centroid is the middle of the array.
fn centred(units: &[Unit], columns: usize, rows: usize, cap: usize) -> bool {
    let places: Vec<usize> = (0..units.len()).filter(|&index| units[index] == Unit::Cap(cap)).collect();
    let count = places.len();
    let sum_x: usize = places.iter().map(|index| index % columns).sum();
    let sum_y: usize = places.iter().map(|index| index / columns).sum();
    count > 0 && 2 * sum_x == count * (columns - 1) && 2 * sum_y == count * (rows - 1)
}

#[test]
fn every_split_shares_the_centroid() {
    let cases: [(usize, usize, &[usize], [usize; 2], usize); 12] = [
        (4, 4, &[1, 1], [8, 8], 0),
        (4, 2, &[1, 1], [4, 4], 0),
        (2, 2, &[1, 1], [2, 2], 0),
        (6, 6, &[1, 1], [18, 18], 0),
        (4, 4, &[1, 3], [4, 12], 0),
        (4, 2, &[1, 3], [2, 6], 0),
        (4, 4, &[1, 2], [4, 8], 4),
        (4, 4, &[3, 1], [12, 4], 0),
        (5, 3, &[1, 2], [5, 10], 0),
        (3, 3, &[1], [9, 0], 0),
        (6, 1, &[1, 1], [2, 2], 2),
        (3, 4, &[1, 1], [6, 6], 0),
    ];
    for (columns, rows, split, counts, dummies) in cases {
        let array = MimArray::new(10_000, columns, rows).split(split);
        let units = array.placement().unwrap_or_else(|err| panic!("{columns}x{rows} {split:?}: {err}"));
        let shown = pattern(&units, columns).join("/");
        for cap in 0..split.len() {
            assert!(centred(&units, columns, rows, cap), "{columns}x{rows} {split:?} cap {cap}: {shown}");
            assert_eq!(units.iter().filter(|&&unit| unit == Unit::Cap(cap)).count(), counts[cap], "{shown}");
        }
        let found: Vec<usize> = (0..units.len()).filter(|&index| units[index] == Unit::Dummy).collect();
        assert_eq!(found.len(), dummies, "{shown}");
        for index in found {
            let row = index / columns;
            assert!(row == 0 || row == rows - 1, "dummy off the first and last rows: {shown}");
        }
        array.build().unwrap_or_else(|err| panic!("{columns}x{rows} {split:?}: {err}"));
    }
}

#[test]
fn patterns_as_drawn() {
    let shown = |columns, rows, split: &[usize]| {
        pattern(&MimArray::new(10_000, columns, rows).split(split).placement().unwrap(), columns).join("/")
    };
    assert_eq!(shown(4, 4, &[1, 1]), "baba/abab/baba/abab");
    assert_eq!(shown(4, 2, &[1, 1]), "baba/abab");
    assert_eq!(shown(4, 4, &[1, 2]), ".ab./bbab/babb/.ba.");
    assert_eq!(shown(4, 4, &[1, 3]), "bbab/babb/bbab/babb");
    assert_eq!(shown(3, 3, &[1]), "aaa/aaa/aaa");
}

#[test]
fn refused_splits() {
    let refused = |columns, rows, split: &[usize], says: &str| {
        let err = MimArray::new(10_000, columns, rows).split(split).build().unwrap_err();
        assert!(err.contains(says), "{columns}x{rows} {split:?}: {err}");
    };
    refused(3, 3, &[1, 1], "no common-centroid placement on a 3x3 array");
    refused(2, 1, &[1, 1], "no common-centroid placement on a 2x1 array");
    refused(4, 4, &[1, 2, 3], "split 1:2:3 has 3 capacitors; the array routes one or two");
    refused(4, 4, &[0, 1], "split '0:1' needs one or two capacitors");
    refused(4, 4, &[], "split '' needs one or two capacitors");
    refused(0, 4, &[1, 1], "array 0x4 has no units");
    let err = MimArray::new(10_000, 4, 4).split(&[1, 2]).rail("top1").build().unwrap_err();
    assert!(err.contains("rail 'top1' is already a port"), "{err}");
}

// VIEWS OF EVERY CELL
#[test]
fn every_shape_on_the_grid() {
    for index in 0..CELLS.len() {
        let built = cell(index).build().unwrap();
        for shape in &built.shapes {
            assert!(shape.rect.on_grid(), "{}: {} {}", CELLS[index].0, shape.layer.name, shape.rect);
        }
        for pin in &built.pins {
            assert!(pin.rect.on_grid(), "{}: pin {}", CELLS[index].0, pin.net);
        }
    }
}

#[test]
fn views_stay_small() {
    for index in 0..CELLS.len() {
        for (file, bytes) in cell(index).build().unwrap().views().unwrap() {
            assert!(bytes.len() < 50 * 1024, "{file} is {} bytes", bytes.len());
        }
    }
}

/// The GDS grows by about 450 bytes a unit, so 110 units are the most that the view bound holds.
#[test]
fn largest_array_under_the_view_bound() {
    MimArray::new(10_000, 10, 11).build().unwrap().views().unwrap();
    let err = MimArray::new(10_000, 12, 10).build().unwrap().views().unwrap_err().to_string();
    assert!(err.contains(".gds would be") && err.contains("over the 51200-byte bound"), "{err}");
}

#[test]
fn unit_cuts_stay_inside_their_capm() {
    let built = cell(0).build().unwrap();
    let capms: Vec<_> = built.shapes_on(CAPM).copied().collect();
    assert_eq!(capms.len(), 16);
    for via in built.shapes_on(VIA3) {
        let inside = capms.iter().filter(|capm| capm.intersection(via).is_some()).count();
        assert_eq!(inside, 1, "via3 {via} overlaps {inside} capm");
        let capm = capms.iter().find(|capm| capm.intersection(via).is_some()).unwrap();
        assert!(via.x0 - capm.x0 >= CAPM_4 && capm.x1 - via.x1 >= CAPM_4, "{via}");
        assert!(via.y0 - capm.y0 >= CAPM_4 && capm.y1 - via.y1 >= CAPM_4, "{via}");
    }
    for via in built.shapes_on(VIA2) {
        for capm in &capms {
            let dx = (capm.x0 - via.x1).max(via.x0 - capm.x1);
            let dy = (capm.y0 - via.y1).max(via.y0 - capm.y1);
            assert!(dx.max(dy) >= CAPM_8, "via2 {via} is {} nm from capm {capm}", dx.max(dy));
        }
    }
}

// PORTS AND SCHEMATIC
#[test]
fn ports_in_order() {
    assert_eq!(cell(0).build().unwrap().ports, ["top1", "bot1", "top2", "bot2"]);
    assert_eq!(cell(5).build().unwrap().ports, ["top1", "bot1", "top2", "bot2", "vss"]);
    assert_eq!(cell(5).rail("gnd").build().unwrap().ports, ["top1", "bot1", "top2", "bot2", "gnd"]);
    assert_eq!(cell(6).build().unwrap().ports, ["top1", "bot1"]);
    let single = cell(6).rail("vss").build().unwrap();
    assert!(!single.pins.iter().any(|pin| pin.net == "vss"), "a rail with no dummies");
}

#[test]
fn spice_lines_as_written() {
    let text = wiggen::write::spice::render(&cell(0).build().unwrap());
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines[1], ".subckt miller_cap top1 bot1 top2 bot2");
    assert_eq!(lines[2], "XC1_1 top1 bot1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10");
    assert_eq!(lines[10], "XC2_1 top2 bot2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10");
    assert_eq!(lines.iter().filter(|line| line.starts_with("XC1_")).count(), 8);
    assert_eq!(lines.iter().filter(|line| line.starts_with("XC2_")).count(), 8);
    assert!(!text.contains("m="), "{text}");

    let text = wiggen::write::spice::render(&cell(5).build().unwrap());
    assert!(text.contains("\nXD1 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n"), "{text}");
    assert_eq!(text.lines().filter(|line| line.starts_with("XD")).count(), 4);
    assert_eq!(text.lines().filter(|line| line.starts_with("XC1_")).count(), 4);
    assert_eq!(text.lines().filter(|line| line.starts_with("XC2_")).count(), 8);
}

#[test]
fn hand_figure_of_the_miller_cap() {
    let hand = cell(0).hand_af().unwrap();
    assert_eq!(hand.len(), 2);
    for value in hand {
        assert!((value - 1_660_800.0).abs() < 1e-6, "{value} aF");
    }
}

// COMMAND LINE
fn scratch(tag: &str) -> PathBuf {
    std::env::temp_dir().join(format!("wiggen-mimcap-{tag}-{}", std::process::id()))
}

/// Runs `wiggen prim mimcap` into a scratch folder: whether it passed, its stderr, and the files written.
fn mimcap(tag: &str, args: &[&str]) -> (bool, String, Vec<String>) {
    let out = scratch(tag);
    let mut full = vec!["prim", "mimcap"];
    full.extend_from_slice(args);
    let out_text = out.to_str().unwrap().to_string();
    full.extend_from_slice(&["--out", &out_text]);
    let output = Command::new(env!("CARGO_BIN_EXE_wiggen")).args(&full).output().unwrap();
    let mut files: Vec<String> = match std::fs::read_dir(&out) {
        Ok(entries) => entries.map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect(),
        Err(_) => Vec::new(),
    };
    files.sort();
    if out.exists() {
        std::fs::remove_dir_all(&out).unwrap();
    }
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned(), files)
}

#[test]
fn mimcap_as_typed() {
    let args = ["--unit", "10", "--array", "4x4", "--split", "1:1", "--rail", "vss", "--name", "miller_cap"];
    let (ok, stderr, files) = mimcap("typed", &args);
    assert!(ok, "{stderr}");
    assert_eq!(files, ["miller_cap.gds", "miller_cap.lef", "miller_cap.spice"]);
}

#[test]
fn edge_units_as_typed() {
    for unit in ["2", "30"] {
        let (ok, stderr, files) = mimcap(&format!("edge-{unit}"), &["--unit", unit, "--array", "2x2"]);
        assert!(ok, "{unit}: {stderr}");
        assert_eq!(files.len(), 3);
    }
}

#[test]
fn refused_command_lines() {
    let cases: [(&[&str], &str); 7] = [
        (&["--unit", "1.995"], "W of 1.995 um is outside the kit's 2 to 30 um"),
        (&["--unit", "30.005"], "W of 30.005 um is outside the kit's 2 to 30 um"),
        (&["--unit", "10", "--array", "4by4"], "array '4by4' must be columns x rows such as 4x4"),
        (&["--unit", "10", "--array", "4x"], "array '4x' must be columns x rows"),
        (&["--unit", "10", "--split", "1:x"], "split '1:x' must be unit shares such as 1:1"),
        (&["--unit", "10", "--array", "3x3", "--split", "1:1"], "no common-centroid placement"),
        (&["--unit", "10", "--split", "1:1", "--rail", "bot2"], "rail 'bot2' is already a port"),
    ];
    for (args, says) in cases {
        let (ok, stderr, files) = mimcap("refused", args);
        assert!(!ok, "{args:?} was accepted");
        assert!(stderr.contains(says), "{args:?}: {stderr}");
        assert_eq!(stderr.trim().lines().count(), 1, "{stderr}");
        assert!(files.is_empty(), "{args:?} wrote {files:?}");
    }
}
