use std::collections::BTreeSet;

use gds21::{GdsElement, GdsLibrary};
use wiggen::cell::{Cell, MAX_VIEW_BYTES};
use wiggen::geometry::Rect;
use wiggen::prim::mos::tap_reach;
use wiggen::prim::Centroid;
use wiggen::prim::TIE_REACH;
use wiggen::tech::{DIFF, HVI, HVNTM, LICON, LVID, LVTN, MCON, NWELL, TAP, VIA1};
use wiggen::{DiffPair, Nfet01v8, Nfet01v8Lvt, Nfet03v3Nvt, Pfet01v8, Pfet01v8Lvt};

fn input_pair() -> DiffPair<Pfet01v8Lvt> {
    DiffPair::new(Pfet01v8Lvt, 25_000, 1_000).fingers(8).centroid(Centroid::Abba).dummies(2).name("input_pair")
}

/// Mean finger index of each device, times two to stay in integers.
fn centroids(order: &[char]) -> (usize, usize) {
    let sum = |device: char| order.iter().enumerate().filter(|(_, &c)| c == device).map(|(i, _)| 2 * i).sum::<usize>();
    let count = |device: char| order.iter().filter(|&&c| c == device).count();
    (sum('A') / count('A'), sum('B') / count('B'))
}

#[test]
fn abba_shares_its_centroid() {
    let order = input_pair().finger_order();
    assert_eq!(order.iter().collect::<String>(), "AABBBBAAAABBBBAA");
    let (a, b) = centroids(&order);
    assert_eq!(a, b);
}

#[test]
fn abab_centroids_differ_by_one_unit() {
    let order = input_pair().centroid(Centroid::Abab).finger_order();
    assert_eq!(order.iter().collect::<String>(), "AABBAABBAABBAABB");
    let (a, b) = centroids(&order);
    assert_eq!(b - a, 4, "two fingers apart, in doubled index");
}

#[test]
fn abbabaab_shares_its_centroid_and_balances_diffusion_length() {
    let pair = input_pair().centroid(Centroid::Abbabaab);
    let order = pair.finger_order();
    assert_eq!(order.iter().collect::<String>(), "AABBBBAABBAAAABB");
    let (a, b) = centroids(&order);
    assert_eq!(a, b);
    let cell = pair.build().unwrap();
    let stress = |cell: &Cell, prefix: char| -> f64 {
        let devices = cell.devices.iter().filter(|device| device.name.starts_with(prefix));
        devices.map(|device| 1.0 / (device.sa as f64 + 500.0) + 1.0 / (device.sb as f64 + 500.0)).sum()
    };
    let (a, b) = (stress(&cell, 'A'), stress(&cell, 'B'));
    assert!((a - b).abs() < 1e-12, "{a} against {b}");
    let abba = input_pair().build().unwrap();
    assert!(stress(&abba, 'A') > stress(&abba, 'B') * 1.01, "abba puts A at the row ends");
    let err = input_pair().centroid(Centroid::Abbabaab).fingers(4).build().unwrap_err();
    assert!(err.contains("multiples of 8"), "{err}");
}

#[test]
fn schematic_matches_hand_count() {
    let cell = input_pair().build().unwrap();
    let width = |prefix: char| -> i64 {
        cell.devices.iter().filter(|device| device.name.starts_with(prefix)).map(|device| device.w).sum()
    };
    assert_eq!(cell.devices.len(), 16 + 4);
    assert_eq!(width('A'), 200_000);
    assert_eq!(width('B'), 200_000);
    assert_eq!(width('D'), 100_000);
    for device in &cell.devices {
        assert_eq!(device.l, 1_000);
        assert_eq!(device.model, "sky130_fd_pr__pfet_01v8_lvt");
        if device.name.starts_with('D') {
            assert_eq!(device.nets, ["s", "bulk", "s", "bulk"], "{device:?}");
        }
    }
}

#[test]
fn no_shape_is_drawn_twice() {
    for pair in [input_pair(), input_pair().centroid(Centroid::Abab).dummies(0)] {
        let cell = pair.build().unwrap();
        let unique: BTreeSet<_> = cell
            .shapes
            .iter()
            .map(|shape| (shape.layer, shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1))
            .collect();
        assert_eq!(unique.len(), cell.shapes.len());
    }
}

#[test]
fn every_shape_on_grid() {
    for pair in [input_pair(), DiffPair::new(Pfet01v8Lvt, 4_005, 355).fingers(2).centroid(Centroid::Abab)] {
        let cell = pair.build().unwrap();
        assert!(cell.shapes.iter().all(|shape| shape.rect.on_grid()));
        assert!(cell.pins.iter().all(|pin| pin.rect.on_grid()));
    }
}

#[test]
fn views_stay_small() {
    for (file, bytes) in input_pair().build().unwrap().views().unwrap() {
        assert!(bytes.len() < MAX_VIEW_BYTES, "{file} is {} bytes", bytes.len());
    }
}

#[test]
fn oversized_cell_writes_nothing() {
    let folder = std::env::temp_dir().join(format!("wiggen-oversize-{}", std::process::id()));
    let cell = DiffPair::new(Pfet01v8Lvt, 4_000, 500).fingers(8).name("huge_pair").build().unwrap();
    let mut cell = cell;
    let seed = cell.devices[0].clone();
    for index in 0..2_000 {
        let mut device = seed.clone();
        device.name = format!("E{index}");
        cell.devices.push(device);
    }
    let err = cell.write(&folder).unwrap_err().to_string();
    assert!(err.contains("huge_pair.spice") && err.contains("over the 51200-byte bound"), "{err}");
    assert!(!folder.exists());
}

#[test]
fn refused_builds() {
    let err = input_pair().fingers(6).build().unwrap_err();
    assert!(err.contains("multiples of 4"), "{err}");
    assert!(input_pair().centroid(Centroid::Abab).fingers(6).build().is_ok());
    let err = DiffPair::new(Pfet01v8Lvt, 25_000, 345).build().unwrap_err();
    assert!(err.contains("drawn minimum of 0.35 um"), "{err}");
    assert!(input_pair().name("bad name").build().is_err());
}

#[test]
fn narrow_short_and_native_rows_build() {
    let cell = DiffPair::new(Nfet01v8Lvt, 420, 150).fingers(2).centroid(Centroid::Abab).dummies(1).build().unwrap();
    assert!(cell.devices.iter().all(|device| (device.w, device.l) == (420, 150)));
    let cell = DiffPair::new(Nfet03v3Nvt, 420, 500).fingers(4).build().unwrap();
    for layer in [HVI, HVNTM, LVID, LVTN] {
        assert!(cell.shapes_on(layer).count() > 0, "native row has no {}", layer.name);
    }
    DiffPair::new(Nfet03v3Nvt, 420, 905).fingers(4).build().unwrap();
}

/// Dummies continue the one diffusion, so no active finger sits at its edge and the A and B
/// fingers of a common-centroid row see the same summed distances to both edges.
#[test]
fn dummies_continue_the_diffusion() {
    let cell = input_pair().build().unwrap();
    assert_eq!(cell.shapes_on(DIFF).count(), 1);
    let sums = |prefix: char| {
        let devices = cell.devices.iter().filter(|device| device.name.starts_with(prefix));
        devices.fold((0, 0), |(sa, sb), device| (sa + device.sa, sb + device.sb))
    };
    assert_eq!(sums('A'), sums('B'));
    let nearest =
        cell.devices.iter().filter(|device| !device.name.starts_with('D')).map(|device| device.sa.min(device.sb));
    assert!(nearest.min().unwrap() > 2 * 1_000, "an active finger lies within two dummies of the edge");
}

#[test]
fn narrow_pmos_row_keeps_nwell_width() {
    for w in [420, 475, 480, 485] {
        let cell = DiffPair::new(Pfet01v8, w, 150).fingers(2).centroid(Centroid::Abab).dummies(1).build().unwrap();
        let well = cell.shapes_on(NWELL).next().unwrap();
        assert!(well.height() >= 840 && well.width() >= 840, "W {w}: {well:?}");
        assert!(well.on_grid(), "W {w}: {well:?}");
    }
}

#[test]
fn long_row_gets_a_ring() {
    let pair = |l| DiffPair::new(Pfet01v8Lvt, 4_000, l).fingers(2).centroid(Centroid::Abab).dummies(0);
    let ends = pair(6_870).build().unwrap();
    assert_eq!(ends.shapes_on(TAP).count(), 2);
    assert!(tap_reach(&ends).unwrap() <= TIE_REACH);
    let ring = pair(6_875).build().unwrap();
    assert_eq!(ring.shapes_on(TAP).count(), 4);
    assert!(ring.comment.ends_with("in a tap ring"), "{}", ring.comment);
    let long = DiffPair::new(Nfet01v8, 2_000, 1_000).fingers(16).dummies(2).build().unwrap();
    assert!(tap_reach(&long).unwrap() <= TIE_REACH);
}

#[test]
fn wide_long_row_is_refused_by_reach() {
    let pair = |w| DiffPair::new(Pfet01v8Lvt, w, 1_000).fingers(16).dummies(2);
    assert!(tap_reach(&pair(28_090).build().unwrap()).unwrap() <= TIE_REACH);
    let err = pair(28_100).build().unwrap_err();
    assert!(err.starts_with("LU.3:") && err.contains("14.835 um from the nearest tap"), "{err}");
    let err = DiffPair::new(Nfet01v8, 28_100, 1_000).fingers(16).dummies(2).build().unwrap_err();
    assert!(err.starts_with("LU.2:"), "{err}");
}

#[test]
fn reach_reads_the_farther_point() {
    let mut cell = Cell::new("reach");
    assert_eq!(tap_reach(&cell), Some(0));
    cell.add(DIFF, Rect::new(0, 0, 1_000, 1_000));
    assert_eq!(tap_reach(&cell), None, "diffusion without a tap");
    cell.add(TAP, Rect::new(-500, 0, -200, 1_000));
    cell.add(LICON, Rect::new(-435, 400, -265, 570));
    let near = tap_reach(&cell).unwrap();
    assert_eq!(near, 1_000 + 265 + 25);
    cell.add(DIFF, Rect::new(0, 3_000, 1_000, 4_000));
    let far = tap_reach(&cell).unwrap();
    assert_eq!(far, 4_000 - 570 + 25);
    let mut swapped = Cell::new("reach");
    swapped.add(DIFF, Rect::new(0, 3_000, 1_000, 4_000));
    swapped.add(DIFF, Rect::new(0, 0, 1_000, 1_000));
    swapped.add(TAP, Rect::new(-500, 0, -200, 1_000));
    swapped.add(LICON, Rect::new(-435, 400, -265, 570));
    assert_eq!(tap_reach(&swapped), Some(far));
}

#[test]
fn gds_reads_back_with_every_cut() {
    let cell = input_pair().build().unwrap();
    let views = cell.views().unwrap();
    let bytes = &views.iter().find(|(file, _)| file.ends_with(".gds")).unwrap().1;
    let library = GdsLibrary::from_bytes(bytes).unwrap();

    let mut read = BTreeSet::new();
    let top = library.structs.iter().find(|s| s.name == "input_pair").unwrap();
    for element in &top.elems {
        if let GdsElement::GdsArrayRef(array) = element {
            let unit = library.structs.iter().find(|s| s.name == array.name).unwrap();
            let GdsElement::GdsBoundary(square) = &unit.elems[0] else { panic!("cut cell holds no boundary") };
            let size = (square.xy[2].x - square.xy[0].x) as i64;
            let origin = &array.xy[0];
            let step_x = (array.xy[1].x - origin.x) as i64 / array.cols as i64;
            let step_y = (array.xy[2].y - origin.y) as i64 / array.rows as i64;
            for col in 0..array.cols as i64 {
                for row in 0..array.rows as i64 {
                    let x = origin.x as i64 + col * step_x;
                    let y = origin.y as i64 + row * step_y;
                    read.insert((square.layer, x, y, size));
                }
            }
        } else if let GdsElement::GdsBoundary(boundary) = element {
            if [LICON, MCON, VIA1].iter().any(|layer| layer.gds == (boundary.layer, boundary.datatype)) {
                let size = (boundary.xy[2].x - boundary.xy[0].x) as i64;
                read.insert((boundary.layer, boundary.xy[0].x as i64, boundary.xy[0].y as i64, size));
            }
        }
    }
    let drawn: BTreeSet<_> = cell
        .shapes
        .iter()
        .filter(|shape| [LICON, MCON, VIA1].contains(&shape.layer))
        .map(|shape| (shape.layer.gds.0, shape.rect.x0, shape.rect.y0, shape.rect.width()))
        .collect();
    assert!(drawn.len() > 1_000);
    assert_eq!(read, drawn);
}

#[test]
fn garbled_gds_is_refused() {
    assert!(GdsLibrary::from_bytes(b"not a gds stream").is_err());
    assert!(GdsLibrary::from_bytes(&[]).is_err());
}
