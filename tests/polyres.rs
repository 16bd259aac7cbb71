use std::path::PathBuf;
use std::process::Command;

use wiggen::cell::MAX_VIEW_BYTES;
use wiggen::geometry::Rect;
use wiggen::prim::polyres::{least_length, PolyRes, HEAD};
use wiggen::tech::passive::{resistor, RESISTORS};
use wiggen::tech::{LICON, MET1, NPC, POLY, POLY_RES, PSDM, RPM, TAP, URPM};
use wiggen::Cell;

fn build(device: &str, squares: f64, segments: usize) -> Result<Cell, String> {
    PolyRes::by_name(device, squares)?.segments(segments).build()
}

fn wiggen(args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_wiggen")).args(args).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

fn scratch(tag: &str) -> PathBuf {
    std::env::temp_dir().join(format!("wiggen-polyres-{tag}-{}", std::process::id()))
}

fn sorted(cell: &Cell, layer: wiggen::tech::Layer) -> Vec<Rect> {
    let mut shapes: Vec<Rect> = cell.shapes_on(layer).copied().collect();
    shapes.sort_by_key(|rect| (rect.x0, rect.y0));
    shapes
}

// LENGTHS
#[test]
fn least_length_of_each_width() {
    for res in RESISTORS {
        let least = least_length(res);
        assert_eq!(least, 510, "{}", res.model);
        let at = |nm: i64| build(res.model, nm as f64 / res.w as f64, 1);

        let cell = at(least).unwrap_or_else(|err| panic!("{}: {err}", res.model));
        assert_eq!(sorted(&cell, POLY_RES)[0].height(), least);

        let err = at(least - 5).unwrap_err();
        assert!(err.contains("L of 0.505 um is below 0.51 um") && err.contains("P+ poly.1a"), "{err}");
        let err = at(res.l_min - 5).unwrap_err();
        assert!(err.contains("below the kit's least length of 0.5 um"), "{err}");
    }
}

#[test]
fn each_fixed_width_is_drawn() {
    for res in RESISTORS {
        let cell = build(res.model, 10.0, 1).unwrap_or_else(|err| panic!("{}: {err}", res.model));
        let poly = sorted(&cell, POLY);
        let marker = sorted(&cell, POLY_RES);
        assert_eq!(poly.len(), 1);
        assert_eq!(poly[0].width(), res.w, "{}", res.model);
        assert_eq!(marker[0].width(), res.w);
        assert_eq!(marker[0].height(), 10 * res.w);
        assert_eq!(poly[0].height(), marker[0].height() + 2 * HEAD);

        let (implant, other) = if res.model.contains("xhigh") { (URPM, RPM) } else { (RPM, URPM) };
        assert_eq!(cell.shapes_on(other).count(), 0, "{}", res.model);
        let resist = sorted(&cell, implant)[0];
        assert!(resist.width() >= 1270 && resist.x0 <= poly[0].x0 - 200 && resist.y0 <= poly[0].y0 - 200);
        let psdm = sorted(&cell, PSDM)[0];
        assert!(psdm.x0 <= poly[0].x0 - 110 && psdm.y1 >= poly[0].y1 + 110);
        let npc = sorted(&cell, NPC)[0];
        assert!(npc.x0 <= poly[0].x0 - 95 && npc.y1 >= poly[0].y1 + 95);

        // Resistor licons are 0.19 by 2 um, inside the poly's heads.
        let licons: Vec<Rect> =
            cell.shapes_on(LICON).filter(|licon| licon.width() != licon.height()).copied().collect();
        assert!(!licons.is_empty());
        for licon in &licons {
            assert_eq!((licon.width(), licon.height()), (190, 2000));
            assert!(licon.x0 >= poly[0].x0 + 80 && licon.x1 <= poly[0].x1 - 80, "{}", res.model);
            assert!(licon.y1 <= marker[0].y0 || licon.y0 >= marker[0].y1);
        }
        let line = format!("XR1 r0 r1 vss {} l={}\n", res.model, wiggen::geometry::nm_to_um(10 * res.w));
        assert!(wiggen::write::spice::render(&cell).contains(&line), "{line}");
    }
}

#[test]
fn squares_round_to_the_nearest_grid_point() {
    let length = |squares: f64, segments: usize| {
        PolyRes::by_name("res_high_po_0p35", squares).unwrap().segments(segments).segment_length().unwrap()
    };
    assert_eq!(length(20.0, 1), 7000);
    assert_eq!(length(20.007, 1), 7000, "7002.45 nm");
    assert_eq!(length(20.008, 1), 7005, "7002.8 nm");
    assert_eq!(length(46.0, 4), 4025);
    assert_eq!(length(1.457, 1), 510, "509.95 nm");
}

#[test]
fn unknown_width_is_refused() {
    let err = build("res_high_po_1p00", 10.0, 1).unwrap_err();
    assert!(err.contains("unknown resistor 'res_high_po_1p00'"), "{err}");
    assert!(err.contains("res_high_po_0p35") && err.contains("res_xhigh_po_5p73"), "{err}");
    assert!(build("sky130_fd_pr__res_xhigh_po_0p69", 10.0, 1).is_ok());
    assert!(resistor("nokit_res_0p35").is_err());
}

#[test]
fn rail_may_not_be_a_terminal() {
    let res = PolyRes::by_name("res_high_po_0p35", 10.0).unwrap();
    assert!(res.clone().rail("r1").build().unwrap_err().contains("rail 'r1'"));
    assert!(res.rail("v-ss").build().unwrap_err().contains("rail name 'v-ss'"));
}

// COMMAND LINE
fn refused(args: &[&str], says: &str) {
    let out = scratch("refused");
    let out_text = out.to_str().unwrap().to_string();
    let mut full = vec!["prim", "polyres"];
    full.extend_from_slice(args);
    full.extend_from_slice(&["--out", &out_text]);
    let (ok, stderr) = wiggen(&full);
    assert!(!ok, "{args:?} was accepted");
    assert!(stderr.contains(says), "{args:?}: {stderr}");
    assert_eq!(stderr.trim().lines().count(), 1, "{stderr}");
    assert!(!out.exists());
}

#[test]
fn as_typed() {
    let out = scratch("typed");
    let out_text = out.to_str().unwrap();
    let args = ["prim", "polyres", "--dev", "res_high_po_0p35", "--squares", "20", "--name", "rz", "--out", out_text];
    let (ok, stderr) = wiggen(&args);
    assert!(ok, "{stderr}");
    let netlist = std::fs::read_to_string(out.join("rz.spice")).unwrap();
    std::fs::remove_dir_all(&out).unwrap();
    assert!(netlist.contains(".subckt rz r0 r1 vss\nXR1 r0 r1 vss sky130_fd_pr__res_high_po_0p35 l=7\n"), "{netlist}");
    assert!(stderr.is_empty(), "a length on the grid needs no note: {stderr}");
}

// 88.09 squares of 1.41 um ask for 124.2069 um; the body is drawn 1.9 nm short, and the command says so.
#[test]
fn moved_length_is_reported() {
    let out = scratch("moved");
    let out_text = out.to_str().unwrap();
    let args =
        ["prim", "polyres", "--dev", "res_high_po_1p41", "--squares", "88.09", "--name", "rm", "--out", out_text];
    let (ok, stderr) = wiggen(&args);
    std::fs::remove_dir_all(&out).unwrap();
    assert!(ok, "{stderr}");
    let note = "wiggen: note: res_high_po_1p41: 88.09 squares ask for a body of 124.2069 um, drawn as 124.205 um on the 5 nm grid (88.0887 squares)";
    assert_eq!(stderr.trim(), note);

    let cell = build("res_high_po_0p69", 8.35, 3).unwrap();
    assert_eq!(cell.notes.len(), 1);
    assert!(cell.notes[0].contains("3 segments of 1.9205 um, drawn as 1.92 um"), "{}", cell.notes[0]);
    assert!(build("res_high_po_0p35", 20.0, 4).unwrap().notes.is_empty());
}

#[test]
fn garbled_command_line() {
    let base = ["--dev", "res_high_po_0p35"];
    let cases: [(&[&str], &str); 8] = [
        (&["--squares", "x"], "invalid value 'x' for '--squares"),
        (&["--squares", "-3"], "squares must be a positive number, got -3"),
        (&["--squares", "0"], "squares must be a positive number, got 0"),
        (&["--squares", "nan"], "squares must be a positive number"),
        (&["--squares", "1e12"], "runs past the GDS coordinate range"),
        (&["--squares", "10", "--segments", "0"], "segments must be 1 or more"),
        (&["--squares", "10", "--segments", "-3"], "invalid value '-3' for '--segments"),
        (&["--squares", "10", "--segments", "two"], "invalid value 'two' for '--segments"),
    ];
    for (args, says) in cases {
        let mut full = base.to_vec();
        full.extend_from_slice(args);
        refused(&full, says);
    }
    refused(&["--squares", "10"], "required arguments were not provided: --dev <DEV>");
    refused(&["--dev", "nokit_res", "--squares", "10"], "unknown resistor 'nokit_res' (known: res_high_po_0p35");
    refused(&["--dev", "res_xhigh_po_2p85", "--squares", "0.178"], "L of 0.505 um is below 0.51 um");
}

// DRAWING
#[test]
fn every_shape_is_on_the_grid() {
    for (device, squares, segments) in [
        ("res_high_po_0p35", 20.0, 1),
        ("res_xhigh_po_0p69", 46.0, 4),
        ("res_high_po_1p41", 7.3, 3),
        ("res_xhigh_po_2p85", 3.33, 2),
        ("res_high_po_5p73", 1.457, 5),
    ] {
        let cell = build(device, squares, segments).unwrap();
        for shape in &cell.shapes {
            assert!(shape.rect.on_grid(), "{device}: {} {}", shape.layer.name, shape.rect);
        }
        for pin in &cell.pins {
            assert!(pin.rect.on_grid(), "{device}: pin {}", pin.net);
        }
    }
}

/// The Makefile's cells, by their parameters.
const CELLS: [(&str, &str, f64, usize, &str); 5] = [
    ("nulling_res", "res_high_po_0p35", 20.0, 1, "vss"),
    ("bias_res", "res_xhigh_po_0p69", 46.0, 4, "vss"),
    ("res_high_lmin", "res_high_po_0p35", 1.457, 1, "vss"),
    ("res_high_5p73", "res_high_po_5p73", 4.0, 2, "vss"),
    ("res_xhigh_0p35", "res_xhigh_po_0p35", 30.0, 3, "sub"),
];

#[test]
fn every_view_of_every_cell_fits() {
    for (name, device, squares, segments, rail) in CELLS {
        let cell = PolyRes::by_name(device, squares).unwrap().segments(segments).rail(rail).name(name).build().unwrap();
        for (file, bytes) in cell.views().unwrap() {
            assert!(bytes.len() < MAX_VIEW_BYTES, "{file} is {} bytes", bytes.len());
        }
    }
}

// Each segment's contacts make a GDS of about 0.5 KB for the narrowest width and 1.5 KB for the
// widest, so the bound is met at 111 and 33 segments.
#[test]
fn view_bound_limits_the_segments() {
    for (device, most) in [("res_high_po_0p35", 111), ("res_high_po_5p73", 33)] {
        assert!(build(device, 10.0 * most as f64, most).unwrap().views().is_ok(), "{device} {most}");
        let err = build(device, 10.0 * (most + 1) as f64, most + 1).unwrap().views().unwrap_err();
        assert!(err.to_string().contains("over the 51200-byte bound"), "{err}");
    }
}

#[test]
fn ports_and_spice_lines() {
    let cell = PolyRes::by_name("res_xhigh_po_0p69", 46.0).unwrap().segments(4).name("bias_res").build().unwrap();
    assert_eq!(cell.ports, ["r0", "r1", "vss"]);
    let text = wiggen::write::spice::render(&cell);
    let body: Vec<&str> = text.lines().skip(1).collect();
    assert_eq!(
        body,
        [
            ".subckt bias_res r0 r1 vss",
            "XR1 r0 n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=7.935",
            "XR2 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p69 l=7.935",
            "XR3 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p69 l=7.935",
            "XR4 n3 r1 vss sky130_fd_pr__res_xhigh_po_0p69 l=7.935",
            ".ends bias_res",
        ]
    );
    assert!(text.starts_with("* bias_res: generated by wiggen prim polyres"));

    let other = PolyRes::by_name("res_high_po_0p35", 5.0).unwrap().rail("sub").build().unwrap();
    assert_eq!(other.ports, ["r0", "r1", "sub"]);
}

type Head = fn(&Rect) -> Rect;

fn bottom(rect: &Rect) -> Rect {
    Rect::new(rect.x0, rect.y0, rect.x1, rect.y0 + HEAD)
}

fn top(rect: &Rect) -> Rect {
    Rect::new(rect.x0, rect.y1 - HEAD, rect.x1, rect.y1)
}

/// Heads whose met1 covers them, by their centre.
fn joined(cell: &Cell, a: &Rect, b: &Rect) -> bool {
    cell.shapes_on(MET1).any(|metal| {
        let holds = |rect: &Rect| {
            let (x2, y2) = rect.center_x2();
            metal.holds(x2 / 2, y2 / 2)
        };
        holds(a) && holds(b)
    })
}

#[test]
fn segments_join_at_alternate_ends() {
    for segments in 1..=5 {
        let cell = build("res_high_po_0p69", 20.0, segments).unwrap();
        let poly = sorted(&cell, POLY);
        assert_eq!(poly.len(), segments);
        for pair in poly.windows(2) {
            assert_eq!(pair[1].x0 - pair[0].x1, 480, "poly.9 between segments");
        }
        for index in 0..segments - 1 {
            let (here, next) = (&poly[index], &poly[index + 1]);
            let (at, off): (Head, Head) = if index % 2 == 0 { (top, bottom) } else { (bottom, top) };
            assert!(joined(&cell, &at(here), &at(next)), "{segments} segments: join {index}");
            assert!(!joined(&cell, &off(here), &off(next)), "{segments} segments: short {index}");
        }

        // r0 on the first segment's bottom, r1 on the last one's free end.
        let pin = |net: &str| cell.pins.iter().find(|pin| pin.net == net).unwrap().rect;
        let last = poly[segments - 1];
        let free = if segments % 2 == 1 { top(&last) } else { bottom(&last) };
        assert!(bottom(&poly[0]).intersection(&pin("r0")).is_some());
        assert!(free.intersection(&pin("r1")).is_some(), "{segments} segments");
        assert_eq!(cell.passives.len(), segments);
    }
}

#[test]
fn tap_keeps_poly_9_from_the_resistor() {
    let cell = build("res_high_po_0p35", 20.0, 2).unwrap();
    let tap = sorted(&cell, TAP);
    let poly = sorted(&cell, POLY);
    assert_eq!(tap.len(), 1);
    assert_eq!(poly[0].x0 - tap[0].x1, 480);
    assert_eq!((tap[0].y0, tap[0].y1), (poly[0].y0, poly[0].y1));
    assert!(cell.pins.iter().any(|pin| pin.net == "vss" && pin.layer == MET1));
}
