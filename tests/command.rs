use std::path::PathBuf;
use std::process::Command;

fn wiggen(args: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_wiggen")).args(args).output().unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

fn scratch(tag: &str) -> PathBuf {
    std::env::temp_dir().join(format!("wiggen-{tag}-{}", std::process::id()))
}

#[test]
fn diffpair_as_typed() {
    let out = scratch("typed");
    let out_text = out.to_str().unwrap();
    let (ok, stdout, stderr) = wiggen(&[
        "prim",
        "diffpair",
        "--dev",
        "pfet_01v8_lvt",
        "--w",
        "4",
        "--l",
        "0.5",
        "--fingers",
        "8",
        "--pattern",
        "abba",
        "--dummies",
        "2",
        "--out",
        out_text,
    ]);
    assert!(ok, "{stderr}");
    assert_eq!(stdout.lines().count(), 3);
    for view in ["spice", "gds", "lef"] {
        let path = out.join(format!("diffpair.{view}"));
        let bytes = std::fs::metadata(&path).unwrap().len();
        assert!(bytes > 0 && bytes < 50 * 1024, "{} is {bytes} bytes", path.display());
    }
    std::fs::remove_dir_all(&out).unwrap();
}

/// Each refusal is one line on stderr, a non-zero exit, and no file.
fn refused(args: &[&str], says: &str) {
    let out = scratch("refused");
    let mut full: Vec<&str> = vec!["prim", "diffpair"];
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
fn bad_device() {
    refused(&["--dev", "nokit_pfet", "--w", "4", "--l", "0.5"], "unknown device 'nokit_pfet'");
}

#[test]
fn bad_size() {
    refused(&["--dev", "pfet_01v8_lvt", "--w", "4", "--l", "0.345"], "below the drawn minimum of 0.35 um");
    refused(&["--dev", "pfet_01v8_lvt", "--w", "4.002", "--l", "0.5"], "off the 5 nm grid");
}

#[test]
fn bad_pattern() {
    refused(&["--dev", "pfet_01v8_lvt", "--w", "4", "--l", "0.5", "--pattern", "aabb"], "unknown pattern 'aabb'");
}

#[test]
fn garbled_command_line() {
    let (ok, _, stderr) =
        wiggen(&["prim", "diffpair", "--dev", "pfet_01v8_lvt", "--w", "four", "--l", "0.5", "--out", "x"]);
    assert!(!ok);
    assert!(stderr.contains("invalid value 'four'"), "{stderr}");
    let (ok, _, _) = wiggen(&["prim", "diffpiar"]);
    assert!(!ok);
    let (ok, _, _) = wiggen(&[]);
    assert!(!ok);
}

// EDGE SIZES OF EACH KIND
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

/// The sampler's pair: 2 fingers, abab, 1 dummy.
fn sampler<'a>(device: &'a str, w: &'a str, l: &'a str) -> [&'a str; 12] {
    ["--dev", device, "--w", w, "--l", l, "--fingers", "2", "--pattern", "abab", "--dummies", "1"]
}

fn builds(device: &str, w: &str, l: &str) {
    let out = scratch(&format!("edge-{device}-{w}-{l}"));
    let mut full = vec!["prim", "diffpair"];
    full.extend_from_slice(&sampler(device, w, l));
    let out_text = out.to_str().unwrap().to_string();
    full.extend_from_slice(&["--name", "edge", "--out", &out_text]);
    let (ok, _, stderr) = wiggen(&full);
    assert!(ok, "{device} W {w} L {l}: {stderr}");
    let netlist = std::fs::read_to_string(out.join("edge.spice")).unwrap();
    std::fs::remove_dir_all(&out).unwrap();
    let size = format!("sky130_fd_pr__{device} w={w} l={l} ");
    assert_eq!(netlist.matches(&size).count(), 6, "{device} W {w} L {l}:\n{netlist}");
}

#[test]
fn width_minimum_of_each_kind() {
    for (device, w_min, w_under, l_min, ..) in KINDS {
        refused(&sampler(device, w_under, l_min), &format!("{device}: W of {w_under} um is below the drawn minimum"));
        builds(device, w_min, l_min);
    }
}

#[test]
fn length_minimum_of_each_kind() {
    for (device, _, _, l_min, l_under, ..) in KINDS {
        refused(&sampler(device, "1", l_under), &format!("{device}: L of {l_under} um is below the drawn minimum"));
        builds(device, "1", l_min);
    }
}

#[test]
fn length_maximum_of_each_kind() {
    for (device, .., l_max, l_over) in KINDS {
        builds(device, "1", l_max);
        refused(&sampler(device, "1", l_over), &format!("{device}: W 1 um, L {l_over} um is in no model bin"));
    }
}

// MIRROR AND GUARD RING
/// Runs a prim command into a scratch folder: whether it passed, its stderr, and the files written.
fn prim(tag: &str, args: &[&str]) -> (bool, String, Vec<String>) {
    let out = scratch(tag);
    let out_text = out.to_str().unwrap().to_string();
    let mut full: Vec<&str> = vec!["prim"];
    full.extend_from_slice(args);
    full.extend_from_slice(&["--out", &out_text]);
    let (ok, _, stderr) = wiggen(&full);
    let mut files: Vec<String> = match std::fs::read_dir(&out) {
        Ok(entries) => entries.map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect(),
        Err(_) => Vec::new(),
    };
    files.sort();
    if out.exists() {
        std::fs::remove_dir_all(&out).unwrap();
    }
    (ok, stderr, files)
}

#[test]
fn mirror_as_typed() {
    let (ok, stderr, files) =
        prim("mirror", &["mirror", "--dev", "nfet_01v8_lvt", "--ratio", "1:4", "--guard", "pwell"]);
    assert!(ok, "{stderr}");
    assert_eq!(files, ["mirror.gds", "mirror.lef", "mirror.spice"]);
    let single = ["mirror", "--dev", "pfet_01v8_lvt", "--w", "5", "--l", "4", "--ratio", "4", "--dummies", "2"];
    let (ok, stderr, files) = prim("single", &[&single[..], &["--guard", "nwell"]].concat());
    assert!(ok, "{stderr}");
    assert_eq!(files, ["mirror.gds", "mirror.lef", "mirror.spice"]);
}

#[test]
fn guardring_as_typed() {
    let args = ["guardring", "--tap", "ptap", "--width", "10", "--height", "8", "--rail", "vss"];
    let (ok, stderr, files) = prim("ring", &args);
    assert!(ok, "{stderr}");
    assert_eq!(files, ["guardring.gds", "guardring.lef", "guardring.spice"]);
}

#[test]
fn refused_mirrors_and_rings() {
    let cases: [(&[&str], &str); 9] = [
        (&["mirror", "--dev", "nfet_01v8_lvt", "--ratio", "1:x"], "ratio '1:x' must be unit counts"),
        (&["mirror", "--dev", "nfet_01v8_lvt", "--ratio", "0"], "ratio '0' needs one or more devices"),
        (&["mirror", "--dev", "nfet_01v8_lvt", "--ratio", ""], "ratio '' must be unit counts"),
        (&["mirror", "--dev", "nfet_01v8_lvt", "--ratio", "1-4"], "ratio '1-4' must be unit counts"),
        (&["mirror", "--dev", "nfet_01v8_lvt", "--ratio", "1:3:5"], "3 devices with an odd unit count"),
        (&["mirror", "--dev", "pfet_01v8_lvt", "--ratio", "1:4", "--guard", "pwell"], "ring of ntap, not of ptap"),
        (&["mirror", "--dev", "nfet_01v8_lvt", "--guard", "deepwell"], "unknown ring 'deepwell'"),
        (&["guardring", "--tap", "ptap", "--width", "0.265", "--height", "8"], "closer than difftap.3"),
        (&["guardring", "--tap", "ptap", "--width", "1", "--height", "8", "--rail", "v-ss"], "rail name 'v-ss'"),
    ];
    for (args, says) in cases {
        let (ok, stderr, files) = prim("refused-prim", args);
        assert!(!ok, "{args:?} was accepted");
        assert!(stderr.contains(says), "{args:?}: {stderr}");
        assert_eq!(stderr.trim().lines().count(), 1, "{stderr}");
        assert!(files.is_empty(), "{args:?} wrote {files:?}");
    }
    let (ok, stderr, _) = prim("rail-alone", &["mirror", "--dev", "nfet_01v8_lvt", "--rail", "vss"]);
    assert!(!ok && stderr.contains("--guard"), "{stderr}");
}
