use std::path::PathBuf;
use std::process::Command;

use wiggen::check::net::touch;
use wiggen::check::ring::encloses;
use wiggen::geometry::Rect;
use wiggen::prim::route::{parse_path, STACKS};
use wiggen::prim::{ShieldedRoute, Stack};
use wiggen::Cell;

fn stack(name: &str) -> &'static Stack {
    Stack::parse(name).unwrap()
}

fn um(points: &[(f64, f64)]) -> Vec<(i64, i64)> {
    points.iter().map(|&(x, y)| ((x * 1000.0).round() as i64, (y * 1000.0).round() as i64)).collect()
}

fn straight(length: i64) -> Vec<(i64, i64)> {
    vec![(0, 0), (length, 0)]
}

/// Paths with left and right turns, a jog and a wide U.
fn paths() -> Vec<Vec<(i64, i64)>> {
    vec![
        straight(40_000),
        um(&[(0.0, 0.0), (20.0, 0.0), (20.0, 10.0), (5.0, 10.0), (5.0, 30.0)]),
        um(&[(0.0, 0.0), (20.0, 0.0), (20.0, -10.0), (30.0, -10.0), (30.0, 10.0)]),
        um(&[(0.0, 0.0), (0.0, -12.0), (-15.0, -12.0), (-15.0, 6.0), (-4.0, 6.0)]),
        um(&[(0.0, 0.0), (10.0, 0.0), (10.0, 8.0), (0.0, 8.0)]),
    ]
}

/// Every layer, with and without a plane, on every path.
fn routes() -> Vec<(String, ShieldedRoute)> {
    let mut routes = Vec::new();
    for stack in &STACKS {
        for plane in [false, true] {
            for (index, path) in paths().iter().enumerate() {
                let tag = format!("{} plane {plane} path {index}", stack.layer.name);
                routes.push((tag, ShieldedRoute::new(stack, path).plane(plane)));
            }
        }
    }
    routes.push(("met2 odd width".into(), ShieldedRoute::new(stack("met2"), &paths()[1]).width(145).plane(true)));
    routes
        .push(("met4 wide".into(), ShieldedRoute::new(stack("met4"), &paths()[2]).width(3_500).space(400).plane(true)));
    routes
}

/// Shapes of the route's metal, the layer below and the cut.
fn layers(cell: &Cell, stack: &Stack) -> (Vec<Rect>, Vec<Rect>, Vec<Rect>) {
    let on = |layer| cell.shapes_on(layer).copied().collect::<Vec<Rect>>();
    (on(stack.layer), on(stack.below), on(stack.cut))
}

fn gap(a: &Rect, b: &Rect) -> i64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
    dx.max(dy)
}

// SIZES
#[test]
fn least_width_of_each_layer() {
    for (name, least, rule) in
        [("met1", 140, "m1.1"), ("met2", 140, "m2.1"), ("met3", 300, "m3.1"), ("met4", 300, "m4.1")]
    {
        let route = ShieldedRoute::new(stack(name), &straight(20_000));
        let err = route.clone().width(least - 5).build().unwrap_err();
        assert!(err.contains(&format!("is under {rule}")), "{name}: {err}");
        let cell = route.width(least).build().unwrap();
        let conductor = cell.shapes_on(stack(name).layer).find(|rect| rect.y0 < 0 && rect.y1 > 0).unwrap();
        assert_eq!(conductor.height(), least, "{name}");
        let default = ShieldedRoute::new(stack(name), &straight(20_000)).build().unwrap();
        assert_eq!(default.shapes_on(stack(name).layer).count(), 3, "{name}");
    }
}

#[test]
fn least_space_to_the_shields() {
    let route = ShieldedRoute::new(stack("met2"), &straight(20_000));
    let err = route.clone().space(135).build().unwrap_err();
    assert!(err.contains("under m2.2 (0.14 um)"), "{err}");
    assert!(route.clone().space(140).build().is_ok());
    let wide = route.clone().width(3_005);
    let err = wide.clone().space(275).build().unwrap_err();
    assert!(err.contains("under m2.3ab (0.28 um)"), "{err}");
    assert!(wide.clone().space(280).build().is_ok());
    assert!(route.width(3_000).space(140).build().is_ok(), "3 um is not yet wide metal");
    let err = ShieldedRoute::new(stack("met3"), &straight(20_000)).width(3_005).space(395).build().unwrap_err();
    assert!(err.contains("m3.3cd"), "{err}");
}

// PATHS
#[test]
fn path_must_be_manhattan() {
    let err = ShieldedRoute::new(stack("met2"), &[(0, 0), (10_000, 5_000)]).build().unwrap_err();
    assert!(err.contains("from (0, 0) um to (10, 5) um is not Manhattan"), "{err}");
    let err = ShieldedRoute::new(stack("met2"), &[(0, 0)]).build().unwrap_err();
    assert!(err.contains("two points"), "{err}");
    let err = ShieldedRoute::new(stack("met2"), &[(0, 0), (10_000, 0), (10_000, 0)]).build().unwrap_err();
    assert!(err.contains("repeats the point (10, 0) um"), "{err}");
    let err = ShieldedRoute::new(stack("met2"), &[(0, 0), (10_002, 0)]).build().unwrap_err();
    assert!(err.contains("off the 5 nm grid"), "{err}");
}

#[test]
fn path_that_turns_back_is_refused() {
    let back = um(&[(0.0, 0.0), (20.0, 0.0), (10.0, 0.0)]);
    let err = ShieldedRoute::new(stack("met2"), &back).build().unwrap_err();
    assert!(err.contains("turns back on itself at (20, 0) um"), "{err}");

    // A U whose legs are one corridor apart is refused; with room between them it is drawn.
    let narrow = um(&[(0.0, 0.0), (20.0, 0.0), (20.0, 1.0), (0.0, 1.0)]);
    let err = ShieldedRoute::new(stack("met2"), &narrow).build().unwrap_err();
    assert!(err.contains("turns back on itself: the stretches from (0, 0) um and from (20, 1) um"), "{err}");
    let wide = um(&[(0.0, 0.0), (20.0, 0.0), (20.0, 3.0), (0.0, 3.0)]);
    assert!(ShieldedRoute::new(stack("met2"), &wide).plane(true).build().is_ok());

    // A jog counts as turning back while its two runs are closer than one spacing (generator's own limit).
    let jog = |height: f64| um(&[(0.0, 0.0), (10.0, 0.0), (10.0, height), (20.0, height)]);
    let err = ShieldedRoute::new(stack("met2"), &jog(1.075)).build().unwrap_err();
    assert!(err.contains("come within 0.14 um"), "{err}");
    assert!(ShieldedRoute::new(stack("met2"), &jog(1.08)).build().is_ok());

    let crossing = um(&[(0.0, 0.0), (20.0, 0.0), (20.0, 10.0), (10.0, 10.0), (10.0, -10.0)]);
    let err = ShieldedRoute::new(stack("met3"), &crossing).build().unwrap_err();
    assert!(err.contains("turns back on itself"), "{err}");
}

#[test]
fn straight_runs_are_joined() {
    let split = um(&[(0.0, 0.0), (10.0, 0.0), (20.0, 0.0)]);
    let whole = ShieldedRoute::new(stack("met2"), &straight(20_000)).plane(true).build().unwrap();
    let joined = ShieldedRoute::new(stack("met2"), &split).plane(true).build().unwrap();
    assert_eq!(whole.shapes, joined.shapes);
}

/// Too short for its end clearances is the generator's own refusal, not a kit limit.
#[test]
fn short_route_is_refused() {
    let err = ShieldedRoute::new(stack("met2"), &straight(1_235)).build().unwrap_err();
    assert!(err.contains("a route of 1.235 um is shorter than the 1.24 um that its two end clearances"), "{err}");
    assert!(ShieldedRoute::new(stack("met2"), &straight(1_240)).plane(true).build().is_ok());
    assert!(ShieldedRoute::new(stack("met2"), &straight(1_240)).build().is_ok());
    let hook = um(&[(0.0, 0.0), (0.5, 0.0), (0.5, 10.0)]);
    let err = ShieldedRoute::new(stack("met2"), &hook).build().unwrap_err();
    assert!(err.contains("the first stretch of the path, 0.5 um, is shorter"), "{err}");
}

#[test]
fn nets_are_checked() {
    let route = ShieldedRoute::new(stack("met2"), &straight(20_000));
    let err = route.clone().net("vss").build().unwrap_err();
    assert!(err.contains("the shield cannot be the route's own net 'vss'"), "{err}");
    assert!(route.clone().shield("v ss").build().unwrap_err().contains("shield name"));
    assert!(route.name("route-1").build().unwrap_err().contains("cell name"));
}

// SHIELDING
/// A thin blocking shape across each open end, so that a closed shield leaves the conductor no way out.
fn end_caps(path: &[(i64, i64)]) -> [Rect; 2] {
    let cap = |end: (i64, i64), next: (i64, i64)| {
        let (dx, dy) = ((next.0 - end.0).signum(), (next.1 - end.1).signum());
        let behind = (end.0 - 10 * dx, end.1 - 10 * dy);
        let inside = (end.0 + 5 * dx, end.1 + 5 * dy);
        let along = Rect::new(behind.0, behind.1, inside.0, inside.1);
        if dx != 0 {
            Rect::new(along.x0, end.1 - 5_000, along.x1, end.1 + 5_000)
        } else {
            Rect::new(end.0 - 5_000, along.y0, end.0 + 5_000, along.y1)
        }
    };
    let last = path.len() - 1;
    [cap(path[0], path[1]), cap(path[last], path[last - 1])]
}

#[test]
fn shields_close_around_every_bend() {
    for (tag, route) in routes() {
        let cell = route.build().unwrap_or_else(|err| panic!("{tag}: {err}"));
        let stack = Stack::parse(cell.pins[0].layer.name).unwrap();
        let shields: Vec<Rect> = cell.pins.iter().filter(|pin| pin.net == "vss").map(|pin| pin.rect).collect();
        let conductor: Vec<Rect> =
            cell.shapes_on(stack.layer).filter(|rect| !shields.contains(rect)).copied().collect();
        let path = route_path(&tag);
        let mut closed = shields.clone();
        closed.extend(end_caps(&path));
        for rect in &conductor {
            assert!(encloses(&closed, rect).unwrap(), "{tag}: conductor {rect} is not enclosed");
            assert!(!encloses(&shields, rect).unwrap(), "{tag}: the ends must stay open");
            let nearest = shields.iter().map(|shield| gap(rect, shield)).min().unwrap();
            assert!(nearest >= route.sizes().unwrap().1, "{tag}: a shield {nearest} nm from the conductor");
        }
    }
}

fn route_path(tag: &str) -> Vec<(i64, i64)> {
    match tag {
        "met2 odd width" => paths()[1].clone(),
        "met4 wide" => paths()[2].clone(),
        _ => paths()[tag.rsplit(' ').next().unwrap().parse::<usize>().unwrap()].clone(),
    }
}

/// Groups of shapes joined on each metal and through the cuts.
fn groups(upper: &[Rect], lower: &[Rect], cuts: &[Rect]) -> Vec<usize> {
    let shapes: Vec<Rect> = upper.iter().chain(lower).copied().collect();
    let mut parent: Vec<usize> = (0..shapes.len()).collect();
    fn root(parent: &mut [usize], mut id: usize) -> usize {
        while parent[id] != id {
            parent[id] = parent[parent[id]];
            id = parent[id];
        }
        id
    }
    let mut join = |a: usize, b: usize| {
        let (ra, rb) = (root(&mut parent, a), root(&mut parent, b));
        parent[ra] = rb;
    };
    let split = upper.len();
    for a in 0..shapes.len() {
        for b in a + 1..shapes.len() {
            if (a < split) == (b < split) && touch(&shapes[a], &shapes[b]) {
                join(a, b);
            }
        }
    }
    for cut in cuts {
        let above = upper.iter().position(|rect| rect.intersection(cut) == Some(*cut));
        let below = lower.iter().position(|rect| rect.intersection(cut) == Some(*cut));
        if let (Some(a), Some(b)) = (above, below) {
            join(a, split + b);
        }
    }
    (0..shapes.len()).map(|id| root(&mut parent, id)).collect()
}

#[test]
fn shields_and_plane_are_one_net() {
    for (tag, route) in routes() {
        let cell = route.build().unwrap();
        let stack = Stack::parse(cell.pins[0].layer.name).unwrap();
        let (upper, lower, cuts) = layers(&cell, stack);
        assert!(!cuts.is_empty() && !lower.is_empty(), "{tag}");
        let shields: Vec<Rect> = cell.pins.iter().filter(|pin| pin.net == "vss").map(|pin| pin.rect).collect();
        let group = groups(&upper, &lower, &cuts);
        let shield_group = group[upper.iter().position(|rect| *rect == shields[0]).unwrap()];
        for (id, rect) in upper.iter().enumerate() {
            assert_eq!(group[id] == shield_group, shields.contains(rect), "{tag}: {rect}");
        }
        assert!(group[upper.len()..].iter().all(|&id| id == shield_group), "{tag}: plane apart from the shields");

        // every cut sits in a shield and in the plane, with the kit's enclosures
        for cut in &cuts {
            assert_eq!(cut.width(), stack.cut_size, "{tag}");
            let shield = shields.iter().find(|rect| rect.intersection(cut) == Some(*cut));
            let plane = lower.iter().find(|rect| rect.intersection(cut) == Some(*cut));
            let (Some(shield), Some(plane)) = (shield, plane) else { panic!("{tag}: cut {cut} not held") };
            for (metal, (across, along)) in [(shield, stack.enclosure), (plane, stack.below_enclosure)] {
                let margins = [cut.x0 - metal.x0, metal.x1 - cut.x1, cut.y0 - metal.y0, metal.y1 - cut.y1];
                assert!(margins.iter().all(|&margin| margin >= across), "{tag}: {cut} in {metal}");
                let wide = (margins[0].min(margins[1]) >= along) || (margins[2].min(margins[3]) >= along);
                assert!(wide, "{tag}: {cut} in {metal}, adjacent edges");
            }
            for other in &cuts {
                if other != cut {
                    assert!(gap(cut, other) >= stack.cut_space, "{tag}: {cut} and {other}");
                }
            }
        }
    }
}

#[test]
fn shapes_are_on_the_grid() {
    for (tag, route) in routes() {
        let cell = route.build().unwrap();
        for shape in &cell.shapes {
            assert!(shape.rect.on_grid(), "{tag}: {} {}", shape.layer.name, shape.rect);
        }
        for pin in &cell.pins {
            assert!(pin.rect.on_grid(), "{tag}: pin {}", pin.rect);
        }
    }
}

#[test]
fn ends_are_clear_of_the_plane() {
    for (tag, route) in routes() {
        let mut cell = Cell::new("top");
        let place = route.draw(&mut cell).unwrap();
        for end in place.ends {
            assert!(place.conductor.iter().any(|rect| rect.intersection(&end) == Some(end)), "{tag}");
            assert!(place.plane.iter().all(|plane| plane.intersection(&end).is_none()), "{tag}");
            assert!(end.width() == place.end_clear || end.height() == place.end_clear, "{tag}: {end}");
        }
    }
}

// VIEWS
#[test]
fn every_view_stays_under_the_bound() {
    let staircase: Vec<(i64, i64)> = (0..40).map(|step| ((step + 1) / 2 * 6_000, step / 2 * 6_000)).collect();
    for stack in &STACKS {
        for path in [straight(2_000_000), staircase.clone()] {
            let cell = ShieldedRoute::new(stack, &path).plane(true).name("long").build().unwrap();
            for (file, bytes) in cell.views().unwrap() {
                assert!(bytes.len() < 50 * 1024, "{} {file}: {} bytes", stack.layer.name, bytes.len());
            }
        }
    }
}

#[test]
fn ports_in_order() {
    let cell = ShieldedRoute::new(stack("met3"), &straight(20_000)).build().unwrap();
    assert_eq!(cell.ports, ["n", "vss"]);
    let cell = ShieldedRoute::new(stack("met3"), &straight(20_000))
        .net("filt")
        .shield("gnd")
        .name("shielded")
        .build()
        .unwrap();
    assert_eq!(cell.ports, ["filt", "gnd"]);
    let views = cell.views().unwrap();
    let spice = String::from_utf8(views[0].1.clone()).unwrap();
    assert!(spice.contains(".subckt shielded filt gnd\n"), "{spice}");
    let lef = String::from_utf8(views[2].1.clone()).unwrap();
    assert!(lef.find("PIN filt").unwrap() < lef.find("PIN gnd").unwrap(), "{lef}");
    assert_eq!(cell.pins.iter().filter(|pin| pin.net == "filt").count(), 2);
    assert!(cell.devices.is_empty() && cell.passives.is_empty());
}

// COMMAND LINE
fn wiggen(args: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_wiggen")).args(args).output().unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

fn scratch(tag: &str) -> PathBuf {
    std::env::temp_dir().join(format!("wiggen-route-{tag}-{}", std::process::id()))
}

#[test]
fn route_as_typed() {
    let out = scratch("typed");
    let out_text = out.to_str().unwrap();
    let (ok, stdout, stderr) = wiggen(&[
        "prim",
        "route",
        "--layer",
        "met2",
        "--shield",
        "vss",
        "--length",
        "40",
        "--plane",
        "met1",
        "--name",
        "shielded_m2",
        "--out",
        out_text,
    ]);
    assert!(ok, "{stderr}");
    assert_eq!(stdout.lines().count(), 3);
    for view in ["spice", "gds", "lef"] {
        let bytes = std::fs::metadata(out.join(format!("shielded_m2.{view}"))).unwrap().len();
        assert!(bytes > 0 && bytes < 50 * 1024, "{view}: {bytes} bytes");
    }
    let spice = std::fs::read_to_string(out.join("shielded_m2.spice")).unwrap();
    assert!(spice.contains(".subckt shielded_m2 n vss\n"), "{spice}");
    let (ok, _, stderr) = wiggen(&[
        "prim",
        "route",
        "--layer",
        "met3",
        "--shield",
        "vss",
        "--length",
        "30",
        "--path",
        "0,0 20,0 20,-10",
        "--width",
        "0.4",
        "--space",
        "0.35",
        "--name",
        "bent",
        "--out",
        out_text,
    ]);
    assert!(ok, "{stderr}");
    std::fs::remove_dir_all(&out).unwrap();
}

/// Each refusal is one line on stderr, a non-zero exit, and no file.
fn refused(args: &[&str], says: &str) {
    let out = scratch("refused");
    let mut full: Vec<&str> = vec!["prim", "route"];
    full.extend_from_slice(args);
    let out_text = out.to_str().unwrap().to_string();
    full.extend_from_slice(&["--out", &out_text]);
    let (ok, _, stderr) = wiggen(&full);
    assert!(!ok, "{args:?} was accepted");
    assert!(stderr.contains(says), "{args:?}: {stderr}");
    assert_eq!(stderr.trim().lines().count(), 1, "{stderr}");
    assert!(!out.exists());
}

#[test]
fn garbled_command_line() {
    refused(&["--layer", "met9", "--shield", "vss", "--length", "40"], "unknown routing layer 'met9'");
    refused(&["--layer", "met2", "--shield", "vss", "--path", "1,2 x"], "path point 'x' must be x,y in um");
    refused(&["--layer", "met2", "--shield", "vss", "--path", "0,0 a,4"], "path coordinate 'a' is not a number");
    refused(&["--layer", "met2", "--shield", "vss", "--path", "0,0 10.002,0"], "off the 5 nm grid");
    refused(&["--layer", "met2", "--shield", "vss", "--path", " "], "the path is empty");
    refused(&["--layer", "met2", "--shield", "vss", "--path", "0,0 10,5"], "is not Manhattan");
    refused(
        &["--layer", "met2", "--shield", "vss", "--length", "40", "--plane", "met3"],
        "must be on met1, not on met3",
    );
    refused(
        &["--layer", "met2", "--shield", "vss", "--length", "40", "--path", "0,0 30,0"],
        "not the 40 um of --length",
    );
    refused(&["--layer", "met2", "--shield", "vss"], "needs --length or --path");
    refused(&["--layer", "met2", "--shield", "vss", "--length", "40", "--width", "0.135"], "is under m2.1 (0.14 um)");
    refused(&["--layer", "met1", "--shield", "vss", "--length=-4"], "length must be a positive length");
    let (ok, _, stderr) = wiggen(&["prim", "route", "--layer", "met2", "--shield", "vss", "--length", "forty"]);
    assert!(!ok);
    assert!(stderr.contains("invalid value 'forty'"), "{stderr}");
}

#[test]
fn path_text_reads_back() {
    assert_eq!(parse_path("0,0 20,0 20,-10.5").unwrap(), [(0, 0), (20_000, 0), (20_000, -10_500)]);
    assert_eq!(parse_path("  1.25,3\t4,3 ").unwrap(), [(1_250, 3_000), (4_000, 3_000)]);
    assert!(parse_path("1,2,3").unwrap_err().contains("'1,2,3' must be x,y"));
    assert!(parse_path("1,nan").unwrap_err().contains("off the 5 nm grid"));
}
