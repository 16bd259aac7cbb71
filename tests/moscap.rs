use std::path::PathBuf;
use std::process::Command;

use gds21::GdsLibrary;
use wiggen::cell::{Cell, MAX_VIEW_BYTES};
use wiggen::check::layout::flatten;
use wiggen::check::net::Netlist;
use wiggen::prim::mos::tap_reach;
use wiggen::prim::{MosCap, TIE_REACH};
use wiggen::tech::device::{by_name, AnyMos};
use wiggen::tech::{NWELL, TAP};
use wiggen::{Nfet01v8Lvt, Pfet01v8Lvt};

fn plvt() -> AnyMos {
    AnyMos(by_name("pfet_01v8_lvt").unwrap())
}

fn c1() -> Cell {
    MosCap::new(plvt(), 10_000, 10_000).fingers(16).dummies(1).name("moscap_c1").build().unwrap()
}

// NETLIST
#[test]
fn netlist_ports_and_devices() {
    let cell = c1();
    assert_eq!(cell.ports, ["g", "b"]);
    let spice = wiggen::write::spice::render(&cell);
    assert!(spice.lines().any(|line| line == ".subckt moscap_c1 g b"), "{spice}");
    let devices: Vec<&str> = spice.lines().filter(|line| line.starts_with('X')).collect();
    assert_eq!(devices.len(), 16 + 2);
    let fingers: Vec<&&str> = devices.iter().filter(|line| line.starts_with("XM")).collect();
    assert_eq!(fingers.len(), 16);
    for line in fingers {
        assert!(line.contains(" b g b b sky130_fd_pr__pfet_01v8_lvt w=10 l=10 "), "{line}");
        assert!(line.contains(" ad=1.4 as=1.4 pd=10.28 ps=10.28 "), "{line}");
    }
    assert!(!spice.contains(" m="), "{spice}");

    let a2 = MosCap::new(Pfet01v8Lvt, 10_000, 10_000).fingers(4).dummies(2).build().unwrap();
    assert_eq!(a2.devices.len(), 4 + 4);
    assert_eq!(MosCap::new(Pfet01v8Lvt, 10_000, 10_000).fingers(16).gate_area(), 1_600_000_000);
}

#[test]
fn every_terminal_but_the_gates_on_b() {
    let cell = c1();
    for device in &cell.devices {
        let gate = if device.name.starts_with('M') { "g" } else { "b" };
        assert_eq!(device.nets, ["b", gate, "b", "b"], "{device:?}");
    }
}

/// Reads the drawn GDS back: every diffusion beside a gate, and every tap, must be one net labelled b.
#[test]
fn every_drawn_diffusion_on_b() {
    let cells = [
        c1(),
        MosCap::new(Pfet01v8Lvt, 420, 350).fingers(2).dummies(1).name("narrow").build().unwrap(),
        MosCap::new(Nfet01v8Lvt, 420, 150).fingers(1).dummies(0).name("single").build().unwrap(),
    ];
    for cell in &cells {
        let views = cell.views().unwrap();
        let bytes = &views.iter().find(|(file, _)| file.ends_with(".gds")).unwrap().1;
        let library = GdsLibrary::from_bytes(bytes).unwrap();
        let layout = flatten(&library, &cell.name).unwrap();
        let netlist = Netlist::build(&layout).unwrap_or_else(|problems| panic!("{}: {problems:?}", cell.name));
        assert_eq!(netlist.fingers.len(), cell.devices.len(), "{}", cell.name);
        let mut gates = 0;
        for finger in &netlist.fingers {
            for side in finger.sides {
                let side = side.unwrap_or_else(|| panic!("{}: a diffusion without a net", cell.name));
                assert!(netlist.named(side, "b") && netlist.names[side].len() == 1, "{}", cell.name);
            }
            gates += usize::from(netlist.named(finger.gate_net, "g"));
        }
        let capacitor = cell.devices.iter().filter(|device| device.name.starts_with('M')).count();
        assert_eq!(gates, capacitor, "{}", cell.name);
        for id in 0..layout.on(TAP).len() {
            assert!(netlist.named(netlist.net(TAP, id), "b"), "{}: a tap off b", cell.name);
        }
    }
}

// BODY
#[test]
fn pmos_well_and_nmos_substrate() {
    let cell = c1();
    assert_eq!(cell.shapes_on(NWELL).count(), 1);
    assert!(cell.comment.ends_with("fingers=16 dummies=1, in a tap ring"), "{}", cell.comment);
    assert!(tap_reach(&cell).unwrap() <= TIE_REACH);
    let nmos = MosCap::new(Nfet01v8Lvt, 2_000, 1_000).fingers(4).build().unwrap();
    assert_eq!(nmos.ports, ["g", "b"]);
    assert_eq!(nmos.shapes_on(NWELL).count(), 0);
    assert_eq!(nmos.shapes_on(TAP).count(), 2);
}

// REFUSALS
#[test]
fn sizes_outside_the_kit() {
    let err = MosCap::new(plvt(), 10_000, 20_200).fingers(4).build().unwrap_err();
    assert!(err.contains("is in no model bin of sky130_fd_pr__pfet_01v8_lvt"), "{err}");
    let err = MosCap::new(plvt(), 10_000, 345).build().unwrap_err();
    assert!(err.contains("below the drawn minimum of 0.35 um"), "{err}");
    let err = MosCap::new(plvt(), 415, 1_000).build().unwrap_err();
    assert!(err.contains("W of 0.415 um is below the drawn minimum of 0.42 um"), "{err}");
    let err = MosCap::new(plvt(), 10_002, 10_000).build().unwrap_err();
    assert!(err.contains("off the 5 nm grid"), "{err}");
}

#[test]
fn zero_fingers_and_bad_names() {
    let err = MosCap::new(plvt(), 10_000, 10_000).fingers(0).build().unwrap_err();
    assert!(err.contains("fingers of 0"), "{err}");
    let err = MosCap::new(plvt(), 10_000, 10_000).name("moscap c1").build().unwrap_err();
    assert!(err.contains("cell name 'moscap c1'"), "{err}");
    let err = by_name("pfet_01v8_lvtx").unwrap_err();
    assert!(err.contains("unknown device 'pfet_01v8_lvtx'"), "{err}");
}

#[test]
fn wide_fingers_are_refused_by_reach() {
    let capacitor = |w| MosCap::new(plvt(), w, 10_000).fingers(16);
    assert!(tap_reach(&capacitor(28_095).build().unwrap()).unwrap() <= TIE_REACH);
    let err = capacitor(28_100).build().unwrap_err();
    assert!(err.starts_with("LU.3:") && err.contains("wiggen draws no taps inside a row"), "{err}");
}

#[test]
fn views_stay_small() {
    for (file, bytes) in c1().views().unwrap() {
        assert!(bytes.len() < MAX_VIEW_BYTES, "{file} is {} bytes", bytes.len());
    }
    let longest = MosCap::new(plvt(), 10_000, 10_000).fingers(229).build().unwrap();
    assert!(longest.views().is_ok());
    let over = MosCap::new(plvt(), 10_000, 10_000).fingers(230).build().unwrap();
    let err = over.views().unwrap_err().to_string();
    assert!(err.contains("over the 51200-byte bound of a cell view"), "{err}");
}

// COMMAND
fn wiggen(args: &[&str], out: &PathBuf) -> (bool, String) {
    let mut full: Vec<&str> = vec!["prim", "moscap"];
    full.extend_from_slice(args);
    full.extend_from_slice(&["--out", out.to_str().unwrap()]);
    let output = Command::new(env!("CARGO_BIN_EXE_wiggen")).args(&full).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

fn scratch(tag: &str) -> PathBuf {
    std::env::temp_dir().join(format!("wiggen-moscap-{tag}-{}", std::process::id()))
}

#[test]
fn command_as_typed() {
    let out = scratch("typed");
    let (ok, stderr) =
        wiggen(&["--dev", "pfet_01v8_lvt", "--w", "10", "--l", "10", "--fingers", "4", "--name", "moscap_a2"], &out);
    assert!(ok, "{stderr}");
    let spice = std::fs::read_to_string(out.join("moscap_a2.spice")).unwrap();
    assert!(spice.starts_with("* moscap_a2: generated by wiggen prim moscap"), "{spice}");
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn command_refusals() {
    let cases: [(&[&str], &str); 4] = [
        (&["--dev", "nokit_pfet", "--w", "10", "--l", "10"], "unknown device 'nokit_pfet'"),
        (&["--dev", "pfet 01v8", "--w", "10", "--l", "10"], "unknown device 'pfet 01v8'"),
        (&["--dev", "pfet_01v8_lvt", "--w", "10", "--l", "10", "--fingers", "0"], "fingers of 0"),
        (&["--dev", "pfet_01v8_lvt", "--w", "10", "--l", "0.3"], "below the drawn minimum of 0.35 um"),
    ];
    for (args, says) in cases {
        let out = scratch("refused");
        let (ok, stderr) = wiggen(args, &out);
        assert!(!ok, "{args:?} was accepted");
        assert!(stderr.contains(says), "{args:?}: {stderr}");
        assert_eq!(stderr.trim().lines().count(), 1, "{stderr}");
        assert!(!out.exists());
    }
}
