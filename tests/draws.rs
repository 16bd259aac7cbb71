use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsElement, GdsLibrary};
use wiggen::check::layout::flatten;
use wiggen::check::net::Netlist;
use wiggen::geometry::GRID;

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/draws");

/// Command lines of one case file, as typed, without the leading `wiggen`.
fn draws(file: &str) -> Vec<Vec<String>> {
    let text = fs::read_to_string(Path::new(CASES).join(file)).unwrap();
    let lines: Vec<Vec<String>> = text
        .lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with('#'))
        .map(|line| line.split_whitespace().map(String::from).collect())
        .collect();
    assert!(!lines.is_empty(), "{file} holds no command");
    for words in &lines {
        assert_eq!(words[0], "wiggen", "{file}: {}", words.join(" "));
    }
    lines.into_iter().map(|words| words[1..].to_vec()).collect()
}

/// Runs one draw into its own folder, as cell `name`; Err holds the refusal.
fn draw(words: &[String], name: &str) -> Result<PathBuf, String> {
    let out = std::env::temp_dir().join(format!("wiggen-draws-{}-{name}", std::process::id()));
    let mut args: Vec<String> = Vec::new();
    let mut rest = words.iter();
    while let Some(word) = rest.next() {
        if word == "--out" {
            rest.next();
            continue;
        }
        args.push(word.clone());
    }
    args.extend(["--name".into(), name.into(), "--out".into(), out.to_str().unwrap().into()]);
    let done = Command::new(env!("CARGO_BIN_EXE_wiggen")).args(&args).output().unwrap();
    if !done.status.success() {
        return Err(String::from_utf8_lossy(&done.stderr).into_owned());
    }
    Ok(out.join(format!("{name}.gds")))
}

/// Every boundary vertex off the 5 nm grid, as layer and point in nm.
fn off_grid(gds: &Path) -> Vec<(i16, i32, i32)> {
    let library = GdsLibrary::load(gds).unwrap();
    let mut points = Vec::new();
    for structure in &library.structs {
        for element in &structure.elems {
            if let GdsElement::GdsBoundary(boundary) = element {
                for point in &boundary.xy {
                    if point.x as i64 % GRID != 0 || point.y as i64 % GRID != 0 {
                        points.push((boundary.layer, point.x, point.y));
                    }
                }
            }
        }
    }
    points
}

#[test]
fn mim_draws_on_the_grid() {
    for (index, words) in draws("mimcap.txt").iter().enumerate() {
        let gds = draw(words, &format!("mim{index}")).unwrap_or_else(|err| panic!("{}: {err}", words.join(" ")));
        let points = off_grid(&gds);
        assert!(points.is_empty(), "{}: {:?}", words.join(" "), &points[..points.len().min(3)]);
    }
}

// The section's ports in, sub, vss and bot are four nets. The check's tracer joins the resistor's
// two heads through its poly, so out, which has its pin on met4, travels with in.
#[test]
fn rc_draws_on_the_grid_and_apart() {
    for (index, words) in draws("rcsection.txt").iter().enumerate() {
        let line = words.join(" ");
        let gds = draw(words, &format!("rc{index}")).unwrap_or_else(|err| panic!("{line}: {err}"));
        let points = off_grid(&gds);
        assert!(points.is_empty(), "{line}: {:?}", &points[..points.len().min(3)]);

        let library = GdsLibrary::load(&gds).unwrap();
        let layout = flatten(&library, &format!("rc{index}")).unwrap();
        let netlist = Netlist::build(&layout).unwrap_or_else(|problems| panic!("{line}: {problems:?}"));
        for names in &netlist.names {
            let ports: Vec<&str> =
                ["in", "sub", "vss", "bot"].into_iter().filter(|port| names.contains(*port)).collect();
            assert!(ports.len() <= 1, "{line}: {ports:?} shorted");
        }
        for port in ["in", "sub", "vss", "bot"] {
            assert!(netlist.names.iter().any(|names| names.contains(port)), "{line}: no net named {port}");
        }
    }
}
