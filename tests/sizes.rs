use std::path::PathBuf;
use std::process::Command;

/// Edge sizes of each kind, as typed on the command line: the narrowest finger and one 5 nm step under
/// it, the shortest gate and one step under it, the longest gate and one step over it.
/// (device, W min, W under, L min, L under, L max, L over)
type Edges = (&'static str, &'static str, &'static str, &'static str, &'static str, &'static str, &'static str);

#[rustfmt::skip]
const KINDS: [Edges; 6] = [
    ("pfet_01v8_lvt", "0.42", "0.415", "0.35", "0.345", "20.195", "20.2"),
    ("nfet_01v8_lvt", "0.42", "0.415", "0.15", "0.145", "20.195", "20.2"),
    ("pfet_01v8", "0.42", "0.415", "0.15", "0.145", "20.195", "20.2"),
    ("nfet_01v8", "0.42", "0.415", "0.15", "0.145", "20.195", "20.2"),
    ("pfet_01v8_hvt", "0.42", "0.415", "0.15", "0.145", "20.195", "20.2"),
    ("nfet_03v3_nvt", "0.42", "0.415", "0.5", "0.495", "0.905", "0.91"),
];

fn scratch(tag: &str) -> PathBuf {
    std::env::temp_dir().join(format!("wiggen-sizes-{tag}-{}", std::process::id()))
}

/// Runs the sampler's pair (2 fingers, abab, 1 dummy) and returns the exit status, stderr and
/// the netlist if one was written.
fn pair(device: &str, w: &str, l: &str) -> (bool, String, Option<String>) {
    let out = scratch(&format!("{device}-{w}-{l}"));
    let output = Command::new(env!("CARGO_BIN_EXE_wiggen"))
        .args(["prim", "diffpair", "--dev", device, "--w", w, "--l", l])
        .args(["--fingers", "2", "--pattern", "abab", "--dummies", "1", "--name", "edge", "--out"])
        .arg(&out)
        .output()
        .unwrap();
    let netlist = std::fs::read_to_string(out.join("edge.spice")).ok();
    let _ = std::fs::remove_dir_all(&out);
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned(), netlist)
}

fn builds(device: &str, w: &str, l: &str) {
    let (ok, stderr, netlist) = pair(device, w, l);
    assert!(ok, "{device} W {w} L {l}: {stderr}");
    let netlist = netlist.expect("no netlist written");
    let size = format!("sky130_fd_pr__{device} w={w} l={l} ");
    assert_eq!(netlist.matches(&size).count(), 6, "{device} W {w} L {l}:\n{netlist}");
}

/// A refusal is a non-zero exit with one line that names the limit, and leaves no folder.
fn refused(device: &str, w: &str, l: &str, says: &str) {
    let out = scratch(&format!("{device}-{w}-{l}"));
    let (ok, stderr, netlist) = pair(device, w, l);
    assert!(!ok, "{device} W {w} L {l} was accepted");
    assert!(stderr.contains(device) && stderr.contains(says), "{device} W {w} L {l}: {stderr}");
    assert_eq!(stderr.trim().lines().count(), 1, "{stderr}");
    assert!(netlist.is_none() && !out.exists());
}

#[test]
fn width_minimum_of_each_kind() {
    for (device, w_min, w_under, l_min, ..) in KINDS {
        refused(device, w_under, l_min, &format!("W of {w_under} um is below the drawn minimum"));
        builds(device, w_min, l_min);
    }
}

#[test]
fn length_minimum_of_each_kind() {
    for (device, _, _, l_min, l_under, ..) in KINDS {
        refused(device, "1", l_under, &format!("L of {l_under} um is below the drawn minimum"));
        builds(device, "1", l_min);
    }
}

#[test]
fn length_maximum_of_each_kind() {
    for (device, .., l_max, l_over) in KINDS {
        builds(device, "1", l_max);
        refused(device, "1", l_over, "in no model bin");
    }
}
