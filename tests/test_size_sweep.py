import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "prims" / "size_sweep.py"


def fake_wiggen(folder, refuse):
    """A stand-in for wiggen that accepts every size, or refuses nfet_03v3_nvt at L 0.905."""
    path = folder / "wiggen"
    test = '[ "$4" = nfet_03v3_nvt ] && [ "$8" = 0.905 ]' if refuse else "false"
    path.write_text(f"#!/bin/sh\nif {test}; then echo 'L of 0.905 um is refused' >&2; exit 1; fi\n")
    path.chmod(0o755)
    return path


def sweep(tmp_path, wiggen):
    out = tmp_path / "sweep"
    done = subprocess.run([sys.executable, SCRIPT, "--wiggen", wiggen, "--out", out],
                          capture_output=True, text=True, timeout=120)
    return done, Path(f"{out}.toml")


def test_every_size_listed(tmp_path):
    done, config = sweep(tmp_path, fake_wiggen(tmp_path, refuse=False))
    assert done.returncode == 0, done.stderr
    assert "226 built, 0 refused" in done.stdout
    cells = tomllib.loads(config.read_text())["library"]["cells"]
    assert len(cells) == len(set(cells)) == 226


def test_refused_size_fails(tmp_path):
    done, config = sweep(tmp_path, fake_wiggen(tmp_path, refuse=True))
    assert done.returncode != 0
    refusal = "refused: diffpair nfet_03v3_nvt W 0.42 L 0.905 --fingers 2 --pattern abab --dummies 1: L of 0.905 um"
    assert refusal in done.stdout


def test_missing_wiggen_fails(tmp_path):
    done, config = sweep(tmp_path, tmp_path / "no_wiggen")
    assert done.returncode != 0 and "is not built" in done.stderr
    assert not config.exists()
