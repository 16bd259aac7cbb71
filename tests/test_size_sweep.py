import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "prims" / "size_sweep.py"


def fake_wiggen(folder, refuse=False, crash=False):
    """A stand-in for wiggen that accepts every size, or refuses nfet_03v3_nvt at L 0.905 and the
    10x10 MIM array of 29.995 um units, or dies on the last pseudo-resistor."""
    path = folder / "wiggen"
    tests = ["false"]
    if refuse:
        tests.append('[ "$4" = nfet_03v3_nvt ] && [ "$8" = 0.905 ] && echo "L of 0.905 um is refused" >&2')
        tests.append('[ "$2" = mimcap ] && [ "$4" = 29.995 ] && [ "$6" = 10x10 ]'
                     ' && echo "cap.gds would be 51300 bytes" >&2')
    if crash:
        tests.append('[ "$4" = pfet_01v8_hvt ] && [ "$6" = 8 ] && [ "${12}" = vbody ] && kill -9 $$')
    path.write_text(f"#!/bin/sh\nif {' || '.join(f'( {test} )' for test in tests)}; then exit 1; fi\n")
    path.chmod(0o755)
    return path


def sweep(tmp_path, wiggen):
    out = tmp_path / "sweep"
    done = subprocess.run([sys.executable, SCRIPT, "--wiggen", wiggen, "--out", out],
                          capture_output=True, text=True, timeout=120)
    return done, Path(f"{out}.toml")


def test_every_size_listed(tmp_path):
    done, config = sweep(tmp_path, fake_wiggen(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "423 built, 0 refused" in done.stdout
    cells = tomllib.loads(config.read_text())["library"]["cells"]
    assert len(cells) == len(set(cells)) == 423
    assert cells[0] == "s0_pfet_01v8_lvt" and cells[225] == "s225_nfet_03v3_nvt"
    assert cells[226] == "s226_pfet_01v8_lvt" and cells[270] == "s270_nfet_03v3_nvt"


def test_counts_printed(tmp_path):
    done, config = sweep(tmp_path, fake_wiggen(tmp_path))
    counts = {"diffpair": 196, "mirror": 40, "moscap": 35, "mimcap": 62, "polyres": 50, "pseudores": 24,
              "rcsection": 16, "pfet_01v8": 63, "pfet_01v8_hvt": 8, "cap_mim_m3_1": 62, "res_xhigh_po_5p73": 7}
    lines = done.stdout.splitlines()
    for label, count in counts.items():
        assert f"{label}: {count} sizes" in lines


def test_refused_size_fails(tmp_path):
    done, config = sweep(tmp_path, fake_wiggen(tmp_path, refuse=True))
    assert done.returncode != 0
    refusals = [
        "refused: diffpair --dev nfet_03v3_nvt --w 0.42 --l 0.905 --fingers 2 --pattern abab --dummies 1: "
        "L of 0.905 um",
        "refused: mimcap --unit 29.995 --array 10x10 --split 1:1 --rail dummies: cap.gds would be 51300 bytes",
    ]
    for refusal in refusals:
        assert refusal in done.stdout


def test_crash_fails(tmp_path):
    done, config = sweep(tmp_path, fake_wiggen(tmp_path, crash=True))
    assert done.returncode != 0
    assert "422 built, 1 refused" in done.stdout
    assert "refused: pseudores --dev pfet_01v8_hvt --series 8 --w 2 --l 20.195 --well vbody: exit status -9" \
        in done.stdout


def test_missing_wiggen_fails(tmp_path):
    done, config = sweep(tmp_path, tmp_path / "no_wiggen")
    assert done.returncode != 0 and "is not built" in done.stderr
    assert not config.exists()
