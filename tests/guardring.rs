use wiggen::geometry::Rect;
use wiggen::prim::{Centroid, GuardRing, RingTap};
use wiggen::tech::{LI, LICON, MET1, NSDM, NWELL, PSDM, TAP};
use wiggen::{DiffPair, Pfet01v8Lvt};

/// Largest empty stretch between neighbouring licons along each side of a ring.
fn widest_licon_gap(licons: &[Rect]) -> i64 {
    let mut widest = 0;
    for (index, licon) in licons.iter().enumerate() {
        let nearest = licons
            .iter()
            .enumerate()
            .filter(|(other, _)| *other != index)
            .map(|(_, other)| {
                let dx = (other.x0 - licon.x1).max(licon.x0 - other.x1).max(0);
                let dy = (other.y0 - licon.y1).max(licon.y0 - other.y1).max(0);
                dx.max(dy)
            })
            .min()
            .unwrap();
        widest = widest.max(nearest);
    }
    widest
}

#[test]
fn ring_is_closed_on_every_layer() {
    let cell = GuardRing::new(RingTap::Ptap, 10_000, 8_000).build().unwrap();
    assert_eq!(cell.ports, ["vss"]);
    for layer in [TAP, LI, MET1] {
        let sides: Vec<&Rect> = cell.shapes_on(layer).collect();
        assert_eq!(sides.len(), 4, "{}", layer.name);
        let bbox = sides.iter().fold(*sides[0], |a, b| a.union(b));
        for (index, side) in sides.iter().enumerate() {
            let touching = sides.iter().enumerate().filter(|(other, rect)| {
                *other != index && rect.x0 <= side.x1 && side.x0 <= rect.x1 && rect.y0 <= side.y1 && side.y0 <= rect.y1
            });
            assert_eq!(touching.count(), 2, "{} side {index} meets two others", layer.name);
            let on_edge = side.x0 == bbox.x0 || side.x1 == bbox.x1 || side.y0 == bbox.y0 || side.y1 == bbox.y1;
            assert!(on_edge, "{} side {index}", layer.name);
        }
    }
    let licons: Vec<Rect> = cell.shapes_on(LICON).copied().collect();
    assert!(widest_licon_gap(&licons) <= 2 * 170, "{}", widest_licon_gap(&licons));
    assert_eq!(cell.shapes_on(PSDM).count(), 4);
    assert_eq!(cell.shapes_on(NSDM).count(), 0);
    assert!(cell.devices.is_empty());
}

#[test]
fn ntap_ring_has_its_well() {
    let open = GuardRing::new(RingTap::Ntap, 10_000, 8_000).build().unwrap();
    assert_eq!(open.ports, ["vdd"]);
    assert_eq!(open.shapes_on(NWELL).count(), 4, "a well ring around a large space");
    assert_eq!(open.shapes_on(NSDM).count(), 4);
    for well in open.shapes_on(NWELL) {
        assert!(well.width().min(well.height()) >= 840, "{well:?}");
    }
    let small = GuardRing::new(RingTap::Ntap, 1_000, 1_000).build().unwrap();
    assert_eq!(small.shapes_on(NWELL).count(), 1, "a hole under nwell.2a is filled");
}

#[test]
fn ring_size_limits() {
    assert!(GuardRing::new(RingTap::Ptap, 270, 270).build().is_ok());
    let err = GuardRing::new(RingTap::Ptap, 265, 1_000).build().unwrap_err();
    assert!(err.contains("difftap.3"), "{err}");
    let err = GuardRing::new(RingTap::Ptap, 1_000, 265).build().unwrap_err();
    assert!(err.contains("inner height"), "{err}");
    let err = GuardRing::new(RingTap::Ptap, 1_000, 1_000).rail("v ss").build().unwrap_err();
    assert!(err.contains("rail name"), "{err}");
}

#[test]
fn ring_names_parse() {
    assert_eq!(RingTap::parse("pwell").unwrap(), RingTap::Ptap);
    assert_eq!(RingTap::parse("NTAP").unwrap(), RingTap::Ntap);
    assert!(RingTap::parse("deepnwell").unwrap_err().contains("unknown ring"));
}

#[test]
fn guarded_pair_ties_its_ring_to_the_rail() {
    let pair = DiffPair::new(Pfet01v8Lvt, 25_000, 1_000).fingers(8).centroid(Centroid::Abbabaab).dummies(2);
    let cell = pair.clone().guard(RingTap::Ntap, "bulk").name("input_pair").build().unwrap();
    assert_eq!(cell.shapes_on(TAP).count(), 4);
    assert!(cell.comment.ends_with("in a guard ring of ntap on bulk"), "{}", cell.comment);
    let cell = pair.clone().guard(RingTap::Ntap, "vdd").build().unwrap();
    assert_eq!(cell.ports, ["da", "db", "ga", "gb", "s", "vdd"]);
    assert!(cell.pins.iter().any(|pin| pin.net == "vdd"));
    assert!(cell.devices.iter().all(|device| device.nets[3] == "vdd"));
    let err = pair.clone().guard(RingTap::Ptap, "vss").build().unwrap_err();
    assert!(err.contains("ties its body with a ring of ntap, not of ptap"), "{err}");
    let err = pair.guard(RingTap::Ntap, "s").build().unwrap_err();
    assert!(err.contains("already a port"), "{err}");
}
