use std::process::Command;

use wiggen::cell::MAX_VIEW_BYTES;
use wiggen::prim::{MimArray, PolyRes, RcSection, Stack};
use wiggen::tech::{MET1, MET2, MET3, MET4};

fn section(layer: &str, length: i64) -> RcSection {
    let resistor = PolyRes::by_name("res_high_po_0p35", 20.0).unwrap();
    RcSection::new(resistor, MimArray::new(8_000, 2, 2), Stack::parse(layer).unwrap(), length).plane(true)
}

fn wiggen(args: &[&str]) -> (bool, String) {
    let done = Command::new(env!("CARGO_BIN_EXE_wiggen")).args(args).output().unwrap();
    (done.status.success(), String::from_utf8_lossy(&done.stderr).into_owned())
}

#[test]
fn ports_and_schematic() {
    let cell = section("met2", 30_000).build().unwrap();
    assert_eq!(cell.ports, ["in", "out", "bot", "sub", "vss"]);
    let spice = wiggen::write::spice::render(&cell);
    assert!(spice.contains("\nXr_R1 in out sub sky130_fd_pr__res_high_po_0p35 l=7\n"), "{spice}");
    let caps = spice.lines().filter(|line| line.ends_with("out bot sky130_fd_pr__cap_mim_m3_1 w=8 l=8")).count();
    assert_eq!(caps, 4, "{spice}");
    assert!(!spice.contains(" m="), "{spice}");
}

#[test]
fn pins_on_their_metals() {
    let cell = section("met2", 30_000).build().unwrap();
    let layers = |net: &str| cell.pins.iter().filter(|pin| pin.net == net).map(|pin| pin.layer).collect::<Vec<_>>();
    assert_eq!(layers("in"), [MET1]);
    assert_eq!(layers("sub"), [MET1]);
    assert_eq!(layers("out"), [MET4]);
    assert_eq!(layers("bot"), [MET3]);
    assert!(!layers("vss").is_empty() && layers("vss").iter().all(|&layer| layer == MET2));
}

// The route's length sets the distance from the resistor's head to the via stack.
#[test]
fn longer_route_widens_the_cell() {
    let short = section("met2", 20_000).build().unwrap().bbox().unwrap();
    let long = section("met2", 30_000).build().unwrap().bbox().unwrap();
    assert_eq!(long.width() - short.width(), 10_000);
}

#[test]
fn on_grid_and_under_the_view_bound() {
    let cell = section("met2", 60_000).build().unwrap();
    assert!(cell
        .shapes
        .iter()
        .all(|shape| [shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1].iter().all(|value| value % 5 == 0)));
    for (file, bytes) in cell.views().unwrap() {
        assert!(bytes.len() < MAX_VIEW_BYTES, "{file}: {} bytes", bytes.len());
    }
}

#[test]
fn refusals() {
    let err = section("met3", 30_000).build().unwrap_err();
    assert!(err.contains("routes on met2"), "{err}");
    let err = section("met2", 30_000).shield("out").build().unwrap_err();
    assert!(err.contains("would join a port"), "{err}");
    let err = section("met2", 1_000).build().unwrap_err();
    assert!(err.contains("shorter than"), "{err}");
}

#[test]
fn garbled_command_line() {
    let base = ["prim", "rcsection", "--res", "res_high_po_0p35", "--squares", "20", "--unit", "8", "--out", "x"];
    for extra in [["--length", "thirty"], ["--array", "2by2"]] {
        let mut args: Vec<&str> = base.to_vec();
        args.extend(extra);
        if extra[0] == "--array" {
            args.extend(["--length", "30"]);
        }
        let (ok, stderr) = wiggen(&args);
        assert!(!ok);
        assert_eq!(stderr.trim().lines().count(), 1, "{stderr}");
    }
    let (ok, stderr) = wiggen(&[&base[..], &["--length", "30", "--plane", "li1"]].concat());
    assert!(!ok && stderr.contains("must be on met1"), "{stderr}");
}
