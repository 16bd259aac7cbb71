use std::collections::BTreeSet;

use gds21::{GdsElement, GdsLibrary};
use wiggen::cell::MAX_VIEW_BYTES;
use wiggen::prim::Centroid;
use wiggen::tech::{LICON, MCON, VIA1};
use wiggen::{DiffPair, Nfet03v3Nvt, Pfet01v8Lvt};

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
            assert!(device.nets.iter().all(|net| net == "bulk"), "{device:?}");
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
    let err = DiffPair::new(Pfet01v8Lvt, 1_805, 1_000).build().unwrap_err();
    assert!(err.contains("three straps"), "{err}");
    DiffPair::new(Pfet01v8Lvt, 1_810, 1_000).build().unwrap();
    let err = DiffPair::new(Nfet03v3Nvt, 4_000, 500).build().unwrap_err();
    assert!(err.contains("thin-oxide"), "{err}");
    assert!(input_pair().name("bad name").build().is_err());
}

#[test]
fn tie_reach_edge() {
    let pair = |l| DiffPair::new(Pfet01v8Lvt, 4_000, l).fingers(2).centroid(Centroid::Abab).dummies(0);
    pair(6_770).build().unwrap();
    let err = pair(6_775).build().unwrap_err();
    assert!(err.contains("14.505 um from a tap") && err.contains("guard ring"), "{err}");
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
