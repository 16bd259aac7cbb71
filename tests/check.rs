use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef};
use wiggen::cell::{Cell, Shape};
use wiggen::check::{self, Outcome};
use wiggen::geometry::Rect;
use wiggen::prim::mirror::Mirror;
use wiggen::prim::{Centroid, RingTap};
use wiggen::tech::{Layer, DIFF, LI, LICON, MET1, NWELL, POLY, TAP};
use wiggen::write::gds::render;
use wiggen::{DiffPair, Nfet01v8, Pfet01v8Lvt};

// CELLS
fn input_pair() -> Cell {
    DiffPair::new(Pfet01v8Lvt, 25_000, 1_000)
        .fingers(8)
        .centroid(Centroid::Abbabaab)
        .dummies(2)
        .guard(RingTap::Ntap, "bulk")
        .name("input_pair")
        .build()
        .unwrap()
}

fn pair_nfet_long() -> Cell {
    DiffPair::new(Nfet01v8, 2_000, 1_000)
        .fingers(16)
        .centroid(Centroid::Abba)
        .dummies(2)
        .guard(RingTap::Ptap, "bulk")
        .name("pair_nfet_long")
        .build()
        .unwrap()
}

fn mirror() -> Cell {
    Mirror::new(Nfet01v8, 2_000, 1_000)
        .ratio(&[1, 4])
        .dummies(2)
        .guard(RingTap::Ptap, "vss")
        .name("mirror")
        .build()
        .unwrap()
}

// FILES
fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/check")
}

fn prims() -> PathBuf {
    cases().join("prims.toml")
}

fn scratch(tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("wiggen-check-{tag}-{}", std::process::id()));
    fs::create_dir_all(&dir).unwrap();
    dir
}

/// One library that holds every cell, with the cut structures that they share written once.
fn library(cells: &[&Cell]) -> GdsLibrary {
    let libraries =
        cells.iter().map(|cell| (cell.name.clone(), GdsLibrary::from_bytes(&render(cell).unwrap()).unwrap())).collect();
    check::merge(libraries).unwrap()
}

fn write_library(library: &GdsLibrary, dir: &Path) -> PathBuf {
    let path = dir.join("cells.gds");
    let mut bytes = Vec::new();
    library.write(&mut bytes).unwrap();
    fs::write(&path, bytes).unwrap();
    path
}

/// The three cells, with `change` applied to the one named, checked against prims.toml.
fn check_changed(tag: &str, name: &str, change: impl FnOnce(&mut Cell)) -> Vec<Outcome> {
    let mut cells = [input_pair(), pair_nfet_long(), mirror()];
    let cell = cells.iter_mut().find(|cell| cell.name == name).unwrap();
    change(cell);
    let dir = scratch(tag);
    let gds = write_library(&library(&cells.iter().collect::<Vec<_>>()), &dir);
    let outcomes = check::check(&gds, &prims()).unwrap();
    fs::remove_dir_all(&dir).unwrap();
    outcomes
}

fn findings<'a>(outcomes: &'a [Outcome], group: &str) -> &'a [String] {
    &outcomes.iter().find(|outcome| outcome.group == group).unwrap().findings
}

/// The one group changed has exactly the findings that contain `says`, one each; the rest are clean.
fn only(outcomes: &[Outcome], group: &str, says: &[&str]) {
    for outcome in outcomes {
        if outcome.group != group {
            assert!(outcome.is_clean(), "{outcome:?}");
        }
    }
    let found = findings(outcomes, group);
    assert_eq!(found.len(), says.len(), "{found:#?}");
    for (finding, says) in found.iter().zip(says) {
        assert!(finding.contains(says), "{finding} does not say {says}");
    }
}

fn wiggen(gds: &Path, sizing: &Path) -> (bool, String, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_wiggen"));
    command.arg("check").arg(gds).arg("--sizing").arg(sizing);
    let output = command.output().unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

// SHAPES
fn on(cell: &Cell, layer: Layer) -> Vec<Rect> {
    cell.shapes_on(layer).copied().collect()
}

fn replace(cell: &mut Cell, layer: Layer, old: Rect, new: Option<Rect>) {
    let at = cell.shapes.iter().position(|shape| shape.layer == layer && shape.rect == old).unwrap();
    match new {
        Some(rect) => cell.shapes[at] = Shape { layer, rect },
        None => {
            cell.shapes.remove(at);
        }
    }
}

/// The ring's four sides on `layer`, as bottom, top, left and right: the shapes that lie along
/// each tap side and run most of its length.
fn ring_sides(cell: &Cell, layer: Layer) -> [Rect; 4] {
    let taps = on(cell, TAP);
    assert_eq!(taps.len(), 4, "{taps:?}");
    let pick = |key: fn(&Rect) -> i64| *taps.iter().min_by_key(|tap| key(tap)).unwrap();
    let sides = [pick(|tap| tap.y1), pick(|tap| -tap.y0), pick(|tap| tap.x1), pick(|tap| -tap.x0)];
    sides.map(|side| {
        let along = |rect: &Rect| {
            let inside = side.x0 <= rect.x0 && rect.x1 <= side.x1 && side.y0 <= rect.y0 && rect.y1 <= side.y1;
            let grown = side.grow(200);
            let near = grown.x0 <= rect.x0 && rect.x1 <= grown.x1 && grown.y0 <= rect.y0 && rect.y1 <= grown.y1;
            (inside || near) && rect.width().max(rect.height()) * 2 > side.width().max(side.height())
        };
        let found: Vec<Rect> = on(cell, layer).into_iter().filter(along).collect();
        assert_eq!(found.len(), 1, "{} along {side}: {found:?}", layer.name);
        found[0]
    })
}

/// Ends the bottom side on `layer` `gap` short of the right side.
fn open_bottom_right(cell: &mut Cell, layer: Layer, gap: i64) {
    let [bottom, _, _, right] = ring_sides(cell, layer);
    assert!(bottom.x1 > right.x0);
    replace(cell, layer, bottom, Some(Rect { x1: right.x0 - gap, ..bottom }));
}

/// Poly stems that cross the row, left to right.
fn stems(cell: &Cell) -> Vec<Rect> {
    let diff = on(cell, DIFF)[0];
    let mut stems: Vec<Rect> =
        on(cell, POLY).into_iter().filter(|poly| poly.y0 < diff.y0 && poly.y1 > diff.y1).collect();
    stems.sort_by_key(|stem| stem.x0);
    stems
}

// CLEAN
#[test]
fn clean_cells_pass() {
    let dir = scratch("clean");
    let gds = write_library(&library(&[&input_pair(), &pair_nfet_long(), &mirror()]), &dir);
    let outcomes = check::check(&gds, &prims()).unwrap();
    assert_eq!(
        outcomes.iter().map(|outcome| outcome.group.as_str()).collect::<Vec<_>>(),
        ["input_pair", "pair_nfet_long", "mirror"]
    );
    for outcome in &outcomes {
        assert!(outcome.is_clean(), "{outcome:?}");
    }
    let (ok, stdout, stderr) = wiggen(&gds, &prims());
    assert!(ok, "{stdout}{stderr}");
    assert_eq!(stdout, "input_pair: clean\npair_nfet_long: clean\nmirror: clean\n");
    assert_eq!(stderr, "");
    fs::remove_dir_all(&dir).unwrap();
}

// RING
#[test]
fn ring_with_a_side_missing() {
    for name in ["input_pair", "pair_nfet_long", "mirror"] {
        let outcomes = check_changed("side", name, |cell| {
            let [_, _, left, _] = ring_sides(cell, TAP);
            replace(cell, TAP, left, None);
        });
        only(&outcomes, name, &["guard ring missing"]);
    }
}

/// Sides that abut still close the ring; one grid step apart they open it.
fn one_grid_step_short(name: &str, layer: Layer, says: &str) {
    let outcomes = check_changed(&format!("{}_abut", layer.name), name, |cell| open_bottom_right(cell, layer, 0));
    only(&outcomes, name, &[]);
    let outcomes = check_changed(layer.name, name, |cell| open_bottom_right(cell, layer, 5));
    only(&outcomes, name, &[says]);
}

#[test]
fn ring_one_grid_step_short_on_tap() {
    one_grid_step_short("pair_nfet_long", TAP, "guard ring missing");
}

#[test]
fn ring_one_grid_step_short_on_met1() {
    one_grid_step_short("input_pair", MET1, "guard ring open on met1");
}

#[test]
fn ring_one_grid_step_short_on_li1() {
    one_grid_step_short("mirror", LI, "guard ring open on li1");
}

#[test]
fn ring_short_of_one_licon() {
    let outcomes = check_changed("licon", "pair_nfet_long", |cell| {
        let [bottom, ..] = ring_sides(cell, TAP);
        let mut licons: Vec<Rect> = on(cell, LICON)
            .into_iter()
            .filter(|licon| {
                bottom.x0 <= licon.x0 && licon.x1 <= bottom.x1 && bottom.y0 <= licon.y0 && licon.y1 <= bottom.y1
            })
            .collect();
        licons.sort_by_key(|licon| licon.x0);
        assert!(licons.len() > 4, "{licons:?}");
        replace(cell, LICON, licons[licons.len() / 2], None);
    });
    only(&outcomes, "pair_nfet_long", &["guard ring open on licon"]);
}

#[test]
fn ring_tied_to_the_wrong_rail() {
    let outcomes = check_changed("rail", "pair_nfet_long", |cell| {
        for pin in cell.pins.iter_mut().filter(|pin| pin.net == "bulk") {
            pin.net = "vss".into();
        }
    });
    only(&outcomes, "pair_nfet_long", &["guard ring tied to vss, not bulk"]);
}

#[test]
fn ring_tied_to_two_labels() {
    let outcomes = check_changed("two", "input_pair", |cell| {
        let [bottom, ..] = ring_sides(cell, MET1);
        cell.add_pin("vdd", MET1, bottom);
    });
    only(&outcomes, "input_pair", &["guard ring tied to bulk and vdd, which are one net, not to bulk alone"]);
}

/// Without its label the rail leaves the ring and the dummy gates on no named net.
#[test]
fn ring_and_dummies_on_no_label() {
    let outcomes = check_changed("nolabel", "mirror", |cell| cell.pins.retain(|pin| pin.net != "vss"));
    only(&outcomes, "mirror", &["dummy gate floating: 4 dummy finger(s)", "guard ring tied to no labelled net"]);
}

#[test]
fn ring_of_the_wrong_tap() {
    let text = fs::read_to_string(prims()).unwrap().replacen("ring = \"ptap\"", "ring = \"ntap\"", 1);
    let dir = scratch("kind");
    let sizing = dir.join("sizing.toml");
    fs::write(&sizing, text).unwrap();
    let gds = write_library(&library(&[&input_pair(), &pair_nfet_long(), &mirror()]), &dir);
    let outcomes = check::check(&gds, &sizing).unwrap();
    only(&outcomes, "pair_nfet_long", &["guard ring is ptap, not ntap"]);
    fs::remove_dir_all(&dir).unwrap();

    let outcomes = check_changed("well", "input_pair", |cell| cell.shapes.retain(|shape| shape.layer != NWELL));
    only(&outcomes, "input_pair", &["guard ring is not ntap: not all of its tap is inside nwell"]);
}

// DUMMIES
#[test]
fn dummy_missing_at_the_left_end() {
    let outcomes = check_changed("left", "input_pair", |cell| {
        let first = stems(cell)[0];
        replace(cell, POLY, first, None);
    });
    only(&outcomes, "input_pair", &["dummy missing at the left end of the row at x"]);
    assert!(findings(&outcomes, "input_pair")[0].ends_with(": 1 found, 2 asked"));
}

#[test]
fn dummy_missing_at_the_right_end() {
    let outcomes = check_changed("right", "pair_nfet_long", |cell| {
        let last = *stems(cell).last().unwrap();
        replace(cell, POLY, last, None);
    });
    only(&outcomes, "pair_nfet_long", &["dummy missing at the right end of the row at x"]);
    assert!(findings(&outcomes, "pair_nfet_long")[0].ends_with(": 1 found, 2 asked"));
}

#[test]
fn dummies_missing_at_both_ends() {
    let outcomes = check_changed("both", "mirror", |cell| {
        let stems = stems(cell);
        for stem in [stems[0], stems[1], stems[stems.len() - 1]] {
            replace(cell, POLY, stem, None);
        }
    });
    only(&outcomes, "mirror", &["dummy missing at the left end", "dummy missing at the right end"]);
    assert!(findings(&outcomes, "mirror")[0].ends_with(": 0 found, 2 asked"));
    assert!(findings(&outcomes, "mirror")[1].ends_with(": 1 found, 2 asked"));
}

#[test]
fn dummies_asked_at_the_limit() {
    let dir = scratch("limit");
    let gds = write_library(&library(&[&input_pair(), &pair_nfet_long(), &mirror()]), &dir);
    let text = fs::read_to_string(prims()).unwrap();
    for (asked, says) in [(2, Vec::new()), (3, vec!["dummy missing at the left end", "dummy missing at the right end"])]
    {
        let sizing = dir.join(format!("dummies_{asked}.toml"));
        fs::write(&sizing, text.replace("dummies = 2", &format!("dummies = {asked}"))).unwrap();
        let outcomes = check::check(&gds, &sizing).unwrap();
        for outcome in &outcomes {
            assert_eq!(outcome.findings.len(), says.len(), "{outcome:?}");
            for (finding, says) in outcome.findings.iter().zip(&says) {
                assert!(finding.contains(says) && finding.ends_with(": 2 found, 3 asked"), "{finding}");
            }
        }
    }
    fs::remove_dir_all(&dir).unwrap();
}

// CENTROID
/// Every gate of A moves right by one grid step, so A's centroid does too.
#[test]
fn centroids_one_grid_step_apart() {
    let outcomes = check_changed("centroid", "input_pair", |cell| {
        let diff = on(cell, DIFF)[0];
        let devices = cell.devices.clone();
        for device in devices.iter().filter(|device| device.name.starts_with('A')) {
            let stem = *stems(cell).iter().find(|stem| stem.x0 == diff.x0 + device.sa).unwrap();
            replace(cell, POLY, stem, Some(stem.translate(5, 0)));
        }
    });
    only(&outcomes, "input_pair", &["centroid of B is off that of A by dx -0.005 um, dy 0 um"]);
}

#[test]
fn mirror_centroids_one_grid_step_apart() {
    let outcomes = check_changed("mirror_centroid", "mirror", |cell| {
        let first = stems(cell)[2];
        replace(cell, POLY, first, Some(first.translate(-5, 0)));
    });
    let found = findings(&outcomes, "mirror");
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].starts_with("centroid of output is off that of reference by dx"), "{found:?}");
    assert!(!found[0].contains("dx 0 um"), "{found:?}");
}

#[test]
fn poly_ending_on_the_diffusion_cannot_be_read() {
    let outcomes = check_changed("stub", "pair_nfet_long", |cell| {
        let diff = on(cell, DIFF)[0];
        let stem = stems(cell)[4];
        replace(cell, POLY, stem, Some(Rect { y1: diff.y1 - 5, ..stem }));
    });
    only(&outcomes, "pair_nfet_long", &["cannot read pair_nfet_long: poly stops inside the diffusion near"]);
}

// FINDING THE GROUP
#[test]
fn device_with_no_finger() {
    let outcomes = check_changed("nofinger", "input_pair", |cell| cell.pins.retain(|pin| pin.net != "da"));
    only(&outcomes, "input_pair", &["device A (gate ga, drain da) has no finger"]);
}

#[test]
fn group_cell_not_in_gds() {
    let dir = scratch("nocell");
    let gds = write_library(&library(&[&input_pair(), &pair_nfet_long()]), &dir);
    let outcomes = check::check(&gds, &prims()).unwrap();
    only(&outcomes, "mirror", &[&format!("cell mirror not found in {}", gds.display())]);
    let (ok, stdout, stderr) = wiggen(&gds, &prims());
    assert!(!ok);
    assert_eq!(
        stdout,
        format!("input_pair: clean\npair_nfet_long: clean\nmirror: cell mirror not found in {}\n", gds.display())
    );
    assert_eq!(stderr, format!("wiggen: 1 finding in {}\n", gds.display()));
    fs::remove_dir_all(&dir).unwrap();
}

// READING
/// input_pair placed in a structure of its own by `strans`, checked against input_pair's intent.
fn turned(tag: &str, strans: GdsStrans, change: impl FnOnce(&mut Cell)) -> Vec<Outcome> {
    let mut cell = input_pair();
    change(&mut cell);
    let mut library = library(&[&cell]);
    let mut top = GdsStruct::new("turned");
    top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
        name: "input_pair".into(),
        xy: GdsPoint::new(1_000, -2_000),
        strans: Some(strans),
        ..Default::default()
    }));
    library.structs.push(top);
    let dir = scratch(tag);
    let gds = write_library(&library, &dir);
    let sizing = dir.join("turned.toml");
    let text = fs::read_to_string(prims()).unwrap();
    let first = text.split("\n\n").next().unwrap().replace("cell = \"input_pair\"", "cell = \"turned\"");
    fs::write(&sizing, first).unwrap();
    let outcomes = check::check(&gds, &sizing).unwrap();
    fs::remove_dir_all(&dir).unwrap();
    outcomes
}

/// Reflected about x and then turned a quarter, which swaps x and y: the row stands upright and
/// its left end is at the bottom.
fn transpose() -> GdsStrans {
    GdsStrans { reflected: true, angle: Some(90.0), ..Default::default() }
}

#[test]
fn turned_cell_reads_alike() {
    let outcomes = turned("transposed", transpose(), |_| {});
    only(&outcomes, "turned", &[]);
    let outcomes = turned("quarter", GdsStrans { angle: Some(270.0), ..Default::default() }, |_| {});
    only(&outcomes, "turned", &[]);
    let outcomes = turned("transposed_short", transpose(), |cell| {
        let first = stems(cell)[0];
        replace(cell, POLY, first, None);
    });
    only(&outcomes, "turned", &["dummy missing at the bottom end of the row"]);
}

#[test]
fn magnified_reference_cannot_be_read() {
    let outcomes = turned("magnified", GdsStrans { mag: Some(2.0), ..Default::default() }, |_| {});
    only(&outcomes, "turned", &["cannot read turned: a reference magnified by 2 in turned"]);
    let outcomes = turned("slanted", GdsStrans { angle: Some(45.0), ..Default::default() }, |_| {});
    only(&outcomes, "turned", &["cannot read turned: a reference rotated by 45 degrees"]);
}

#[test]
fn unreadable_gds_is_refused() {
    let dir = scratch("unreadable");
    let empty = dir.join("empty.gds");
    fs::write(&empty, b"").unwrap();
    let garbled = dir.join("garbled.gds");
    let mut state: u32 = 12_345;
    let bytes: Vec<u8> = (0..4096)
        .map(|_| {
            state = state.wrapping_mul(1_103_515_245).wrapping_add(12_345);
            (state >> 16) as u8
        })
        .collect();
    fs::write(&garbled, bytes).unwrap();
    let missing = dir.join("missing.gds");
    for (gds, says) in [(&empty, "empty file"), (&garbled, "not a readable GDS library"), (&missing, "missing.gds: ")] {
        let err = check::check(gds, &prims()).unwrap_err();
        assert!(err.contains(says), "{err}");
        let (ok, stdout, stderr) = wiggen(gds, &prims());
        assert!(!ok);
        assert_eq!(stdout, "");
        assert!(stderr.starts_with("wiggen: ") && stderr.contains(says), "{stderr}");
        assert_eq!(stderr.lines().count(), 1, "{stderr}");
    }
    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn garbled_intent_is_refused() {
    let dir = scratch("intent");
    let gds = write_library(&library(&[&input_pair(), &pair_nfet_long(), &mirror()]), &dir);
    for (file, says) in [
        ("prims_missing_key.toml", "group 2 (pair_nfet_long): missing key 'dummies'"),
        ("prims_unknown_key.toml", "group 1 (input_pair): unknown key 'dumies'"),
        ("prims_wrong_type.toml", "group 3 (mirror): key 'centroid' must be true or false, not string \"yes\""),
        ("prims_missing_rail.toml", "group 1 (input_pair): missing key 'rail'"),
        ("missing.toml", "missing.toml: "),
    ] {
        let sizing = cases().join(file);
        let err = check::check(&gds, &sizing).unwrap_err();
        assert!(err.contains(says), "{file}: {err}");
        let (ok, stdout, stderr) = wiggen(&gds, &sizing);
        assert!(!ok, "{file}");
        assert_eq!(stdout, "", "{file}");
        assert!(stderr.contains(says), "{file}: {stderr}");
    }
    fs::remove_dir_all(&dir).unwrap();
}

// SEVERAL FILES
/// Each cell in a file of its own, as make check-layout reads them; a structure held twice must
/// agree.
#[test]
fn cells_in_several_files_read_as_one() {
    let dir = scratch("files");
    let files: Vec<PathBuf> = [input_pair(), pair_nfet_long(), mirror()]
        .iter()
        .map(|cell| {
            let path = dir.join(format!("{}.gds", cell.name));
            fs::write(&path, render(cell).unwrap()).unwrap();
            path
        })
        .collect();
    let outcomes = check::check_files(&files, &prims()).unwrap();
    assert!(outcomes.iter().all(Outcome::is_clean), "{outcomes:?}");

    let outcomes = check::check_files(&files[..2], &prims()).unwrap();
    let missing: Vec<String> =
        outcomes.iter().flat_map(Outcome::lines).filter(|line| !line.ends_with("clean")).collect();
    assert_eq!(missing.len(), 1, "{missing:?}");
    assert!(missing[0].starts_with("mirror: cell mirror not found in"), "{missing:?}");

    let mut other = input_pair();
    other.shapes.retain(|shape| shape.layer != TAP);
    let path = dir.join("other").join("input_pair.gds");
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    fs::write(&path, render(&other).unwrap()).unwrap();
    let err = check::check_files(&[files[0].clone(), path], &prims()).unwrap_err();
    assert!(err.starts_with("structure input_pair differs between"), "{err}");
    assert!(check::check_files(&[], &prims()).unwrap_err().contains("no GDS file"));
    fs::remove_dir_all(&dir).unwrap();
}
