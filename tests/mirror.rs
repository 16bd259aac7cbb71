use wiggen::prim::mirror::Mirror;
use wiggen::prim::mos::tap_reach;
use wiggen::prim::{RingTap, TIE_REACH};
use wiggen::tech::device::{by_name, AnyMos};
use wiggen::tech::{NWELL, TAP};
use wiggen::{Nfet01v8Lvt, Nfet03v3Nvt, Pfet01v8Lvt};

fn load_mirror() -> Mirror<Nfet01v8Lvt> {
    Mirror::new(Nfet01v8Lvt, 3_000, 2_000).ratio(&[4, 4]).dummies(2).guard(RingTap::Ptap, "vss").name("load_mirror")
}

fn order_text(order: &[usize]) -> String {
    order.iter().map(|&device| char::from(b'a' + device as u8)).collect()
}

/// Fingers of each device, and twice their summed positions, which equal the count times the row's
/// length minus one when every device is centred on the row.
fn centred(order: &[usize], devices: usize) -> bool {
    let middle = order.len() - 1;
    (0..devices).all(|device| {
        let positions: Vec<usize> = (0..order.len()).filter(|&index| order[index] == device).collect();
        2 * positions.iter().sum::<usize>() == positions.len() * middle
    })
}

#[test]
fn every_device_shares_the_centroid() {
    for ratio in [&[1, 4][..], &[4, 4], &[2, 2], &[1, 1], &[1, 4, 2], &[1, 2, 3], &[3, 8], &[5, 5], &[1, 2, 2, 2]] {
        let mirror = Mirror::new(Nfet01v8Lvt, 2_000, 1_000).ratio(ratio);
        let order = mirror.finger_order().unwrap();
        assert!(centred(&order, ratio.len()), "{ratio:?}: {}", order_text(&order));
        for (device, &units) in ratio.iter().enumerate() {
            assert_eq!(order.iter().filter(|&&d| d == device).count(), 2 * units, "{ratio:?}");
        }
        mirror.build().unwrap_or_else(|err| panic!("{ratio:?}: {err}"));
    }
}

#[test]
fn orders_as_drawn() {
    let order =
        |ratio: &[usize]| order_text(&Mirror::new(Nfet01v8Lvt, 2_000, 1_000).ratio(ratio).finger_order().unwrap());
    assert_eq!(order(&[1, 4]), "bbbbaabbbb");
    assert_eq!(order(&[4, 4]), "aabbbbaabbaaaabb");
    assert_eq!(order(&[8, 8]), "aabbbbaabbaaaabbaabbbbaabbaaaabb");
    assert_eq!(order(&[2, 2]), "aabbbbaa");
    assert_eq!(order(&[1, 1]), "baab");
    assert_eq!(order(&[1, 2, 3]), "cbbccaaccbbc");
}

/// Inside the row a run of one device's fingers lies between two source diffusions, so it must be
/// even; only the runs at the row ends may be odd.
#[test]
fn inner_runs_are_even() {
    for ratio in [&[1, 1][..], &[3, 5], &[1, 2, 3], &[7, 2]] {
        let order = Mirror::new(Nfet01v8Lvt, 2_000, 1_000).ratio(ratio).finger_order().unwrap();
        let mut runs = Vec::new();
        for &device in &order {
            match runs.last_mut() {
                Some((last, count)) if *last == device => *count += 1,
                _ => runs.push((device, 1)),
            }
        }
        for (_, count) in &runs[1..runs.len() - 1] {
            assert_eq!(count % 2, 0, "{ratio:?}: {}", order_text(&order));
        }
    }
}

#[test]
fn schematic_matches_hand_count() {
    let cell = load_mirror().build().unwrap();
    assert_eq!(cell.ports, ["d1", "d2", "g", "s", "vss"]);
    assert_eq!(cell.devices.len(), 16 + 4);
    for device in &cell.devices {
        if device.name.starts_with('D') {
            assert_eq!(device.nets, ["s", "vss", "s", "vss"], "{device:?}");
        } else {
            assert_eq!(device.nets[1..], ["g", "s", "vss"], "{device:?}");
            let drain = format!("d{}", &device.name[1..2]);
            assert_eq!(device.nets[0], drain, "{device:?}");
        }
    }
    let sums = |prefix: &str| {
        let devices = cell.devices.iter().filter(|device| device.name.starts_with(prefix));
        devices.fold((0, 0), |(sa, sb), device| (sa + device.sa, sb + device.sb))
    };
    let (one, two) = (sums("M1_"), sums("M2_"));
    assert_eq!(one.0 + one.1, two.0 + two.1);
}

/// The stress of the kit's length-of-diffusion terms goes as 1/(sa + L/2) + 1/(sb + L/2) per finger.
fn stress(cell: &wiggen::Cell, prefix: &str) -> f64 {
    let devices = cell.devices.iter().filter(|device| device.name.starts_with(prefix));
    devices.map(|device| 1.0 / (device.sa as f64 + 1_000.0) + 1.0 / (device.sb as f64 + 1_000.0)).sum()
}

#[test]
fn equal_devices_see_equal_stress() {
    let cell = load_mirror().build().unwrap();
    let (one, two) = (stress(&cell, "M1_"), stress(&cell, "M2_"));
    assert!((one - two).abs() < 1e-12, "{one} against {two}");
    let palindrome = load_mirror().ratio(&[2, 2]).build().unwrap();
    assert!(stress(&palindrome, "M1_") > 1.01 * stress(&palindrome, "M2_"), "2:2 puts d1 at the row ends");
}

#[test]
fn guarded_mirror_sits_in_its_ring() {
    let cell = load_mirror().build().unwrap();
    assert_eq!(cell.shapes_on(TAP).count(), 4);
    assert!(cell.comment.ends_with("in a guard ring of ptap on vss"), "{}", cell.comment);
    assert!(tap_reach(&cell).unwrap() <= TIE_REACH);
    assert_eq!(cell.shapes_on(NWELL).count(), 0);
    let pmos = Mirror::new(Pfet01v8Lvt, 4_000, 2_000).ratio(&[1, 4, 2]).guard(RingTap::Ntap, "vdd").build().unwrap();
    assert_eq!(pmos.shapes_on(NWELL).count(), 1);
    let unguarded = Mirror::new(Nfet03v3Nvt, 1_000, 500).ratio(&[1, 1]).dummies(1).build().unwrap();
    assert_eq!(unguarded.shapes_on(TAP).count(), 2);
}

#[test]
fn refused_mirrors() {
    let mirror = || Mirror::new(Nfet01v8Lvt, 2_000, 1_000);
    let err = mirror().ratio(&[1, 3, 5]).build().unwrap_err();
    assert!(err.contains("ratio 1:3:5 has 3 devices with an odd unit count"), "{err}");
    assert!(mirror().ratio(&[1, 3, 4]).build().is_ok());
    let err = mirror().ratio(&[0, 4]).build().unwrap_err();
    assert!(err.contains("ratio '0:4' needs one or more devices of one unit or more"), "{err}");
    let err = mirror().ratio(&[0]).build().unwrap_err();
    assert!(err.contains("needs one or more devices"), "{err}");
    let err = mirror().ratio(&[]).build().unwrap_err();
    assert!(err.contains("needs one or more devices"), "{err}");
    let err = mirror().guard(RingTap::Ntap, "vdd").build().unwrap_err();
    assert!(err.contains("ties its body with a ring of ptap, not of ntap"), "{err}");
    let err = mirror().guard(RingTap::Ptap, "d2").build().unwrap_err();
    assert!(err.contains("already a port"), "{err}");
    let err = Mirror::new(Nfet01v8Lvt, 2_000, 145).build().unwrap_err();
    assert!(err.contains("drawn minimum of 0.15 um"), "{err}");
}

// SINGLE DEVICE
#[test]
fn one_device_takes_two_fingers_a_unit() {
    for units in [1, 2, 3, 4, 7] {
        let cell = Mirror::new(Nfet01v8Lvt, 2_000, 1_000).ratio(&[units]).dummies(2).build().unwrap();
        let fingers = cell.devices.iter().filter(|device| device.name.starts_with("M1_")).count();
        assert_eq!(fingers, 2 * units, "ratio {units}");
        assert_eq!(cell.devices.len(), 2 * units + 4, "ratio {units}");
    }
}

#[test]
fn one_device_as_the_block_takes_it() {
    let cell = Mirror::new(AnyMos(by_name("pfet_01v8_lvt").unwrap()), 5_000, 4_000)
        .ratio(&[4])
        .dummies(2)
        .guard(RingTap::Ntap, "vdd")
        .name("tail")
        .build()
        .unwrap();
    assert_eq!(cell.ports, ["d1", "g", "s", "vdd"]);
    assert!(cell.comment.contains("ratio=4 dummies=2, in a guard ring of ntap on vdd"), "{}", cell.comment);
    for device in &cell.devices {
        if device.name.starts_with('D') {
            assert_eq!(device.nets, ["s", "vdd", "s", "vdd"], "{device:?}");
        } else {
            assert_eq!(device.nets, ["d1", "g", "s", "vdd"], "{device:?}");
        }
    }
    let order = Mirror::new(Nfet01v8Lvt, 2_000, 1_000).ratio(&[3]).finger_order().unwrap();
    assert_eq!(order_text(&order), "aaaaaa");

    let bare = Mirror::new(Nfet01v8Lvt, 420, 150).ratio(&[1]).dummies(1).build().unwrap();
    assert_eq!(bare.ports, ["d1", "g", "s", "bulk"]);
    assert_eq!(bare.devices.len(), 2 + 2);
}

#[test]
fn views_stay_small() {
    let large = Mirror::new(Nfet01v8Lvt, 2_000, 1_000).ratio(&[8, 8]).guard(RingTap::Ptap, "vss");
    for mirror in [load_mirror(), large] {
        for (file, bytes) in mirror.build().unwrap().views().unwrap() {
            assert!(bytes.len() < 50 * 1024, "{file} is {} bytes", bytes.len());
        }
    }
}
