use std::collections::BTreeMap;

use wiggen::cell::{Cell, Device, Junction};
use wiggen::prim::mirror::Mirror;
use wiggen::prim::{MosCap, PseudoRes, WellTie};
use wiggen::tech::{DIFF, POLY};
use wiggen::{Centroid, DiffPair, Nfet01v8Lvt, Pfet01v8, Pfet01v8Lvt};

fn pair() -> Cell {
    DiffPair::new(Pfet01v8Lvt, 4_000, 500).fingers(4).centroid(Centroid::Abba).dummies(1).build().unwrap()
}

fn device<'a>(cell: &'a Cell, name: &str) -> &'a Device {
    cell.devices.iter().find(|device| device.name == name).unwrap()
}

/// Gate stems over the diffusion, left to right, as x spans.
fn gates(cell: &Cell) -> Vec<(i64, i64)> {
    let diff = *cell.shapes_on(DIFF).next().unwrap();
    let mut spans: Vec<(i64, i64)> = cell
        .shapes_on(POLY)
        .filter(|poly| poly.y0 < diff.y0 && poly.y1 > diff.y1)
        .map(|poly| (poly.x0, poly.x1))
        .collect();
    spans.sort();
    spans.dedup();
    spans
}

// HAND FIGURES
// W 4 um. The end diffusion is 0.265 um long (licon to gate, licon, diffusion enclosure), so the
// dummy at the left end owns 4 x 0.265 = 1.06 um2 with a perimeter of 2 x 0.265 + 2 x 4 = 8.53 um.
// A diffusion between gates is 0.28 um long, and each finger takes half of it: 0.56 um2 and
// 0.28 + 4 = 4.28 um, the gate edge counted as the models ask (permod = 1).
#[test]
fn one_finger_against_the_hand_figure() {
    let cell = pair();
    let dummy = device(&cell, "D1");
    assert_eq!(dummy.source, Junction { area: 1_060_000, perimeter: 8_530 });
    assert_eq!(dummy.drain, Junction { area: 560_000, perimeter: 4_280 });

    let diff = *cell.shapes_on(DIFF).next().unwrap();
    let spans = gates(&cell);
    let end = spans[0].0 - diff.x0;
    let inner = spans[1].0 - spans[0].1;
    assert_eq!((end, inner, diff.height()), (265, 280, 4_000));
    assert_eq!(dummy.source.area, end * diff.height());
    assert_eq!(dummy.drain.perimeter, inner + diff.height());

    let spice = wiggen::write::spice::render(&cell);
    let line = spice.lines().find(|line| line.starts_with("XD1 ")).unwrap();
    assert!(line.contains(" ad=0.56 as=1.06 pd=4.28 ps=8.53 "), "{line}");
}

/// Every junction of a row adds up to its diffusion less the channels.
fn drawn_and_written(cell: &Cell) -> (i64, i64) {
    let diffusion: i64 = cell.shapes_on(DIFF).map(|diff| diff.width() * diff.height()).sum();
    let channels: i64 = cell.devices.iter().map(|device| device.w * device.l).sum();
    let written: i64 = cell.devices.iter().map(|device| device.drain.area + device.source.area).sum();
    (diffusion - channels, written)
}

#[test]
fn areas_add_up_to_the_drawn_diffusion() {
    let cells = [
        pair(),
        Mirror::new(Nfet01v8Lvt, 3_000, 2_000).ratio(&[4, 4]).dummies(2).build().unwrap(),
        PseudoRes::new(Pfet01v8, 420, 10_000).series(4).well(WellTie::Port("vbody".into())).build().unwrap(),
        PseudoRes::new(Pfet01v8, 420, 10_000).series(3).build().unwrap(),
        MosCap::new(Pfet01v8Lvt, 10_000, 10_000).fingers(16).dummies(1).build().unwrap(),
        MosCap::new(Nfet01v8Lvt, 420, 150).fingers(1).dummies(0).build().unwrap(),
    ];
    for cell in &cells {
        let (drawn, written) = drawn_and_written(cell);
        assert_eq!(drawn, written, "{}", cell.name);
    }
}

// Each node carries the sum of its fingers' shares. A junction that changes sides with the device
// (drain and source swapped) must follow it.
#[test]
fn each_node_takes_its_own_diffusion() {
    let cell = PseudoRes::new(Pfet01v8, 420, 10_000).series(2).well(WellTie::Port("vbody".into())).build().unwrap();
    let mut nodes: BTreeMap<&str, i64> = BTreeMap::new();
    for device in &cell.devices {
        *nodes.entry(device.nets[0].as_str()).or_default() += device.drain.area;
        *nodes.entry(device.nets[2].as_str()).or_default() += device.source.area;
    }
    let end = 265 * 420;
    assert_eq!(nodes, BTreeMap::from([("a", end), ("b", end), ("m1", 280 * 420)]));
    let first = device(&cell, "M1");
    let second = device(&cell, "M2");
    assert_eq!((first.source.area, first.drain.area), (end, 140 * 420));
    assert_eq!((second.source.area, second.drain.area), (140 * 420, end));
}
