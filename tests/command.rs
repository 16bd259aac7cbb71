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
