import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benchdeck import run_deck

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "tests" / "ota_faults"
# The patched generator builds into a target folder of its own, so the project's wiggen is never replaced by it.
TARGET = ROOT / "build" / "tests" / "fault_target"


def patched_netlist(patch, folder):
    """fdsfi_ota's merged netlist from a copy of the generator with `patch` applied."""
    copy = folder / "copy"
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    for name in ("Cargo.toml", "Cargo.lock", "rustfmt.toml"):
        shutil.copy(ROOT / name, copy / name)
    shutil.copytree(ROOT / "src", copy / "src")
    done = subprocess.run(["patch", "-p1", "-i", ROOT / "tests" / "faults" / patch], cwd=copy, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    environment = dict(os.environ, CARGO_TARGET_DIR=str(TARGET))
    done = subprocess.run(["cargo", "build", "--release", "--locked"], cwd=copy, env=environment, capture_output=True,
                          text=True, timeout=900)
    assert done.returncode == 0, done.stderr[-2000:]
    out = folder / "ota"
    subprocess.run([TARGET / "release" / "wiggen", "block", "fdsfi-ota", "--sizing", ROOT / "sizing" / "ota_1v2.toml",
                    "--out", out], check=True, capture_output=True, timeout=120)
    return (out / "fdsfi_ota.spice").read_text()


def margin(text, name):
    assert not re.search(r"(?m)^Error", text), text[-2000:]
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    assert len(found) == 1, text[-2000:]
    return float(found[0])


@pytest.fixture
def folder():
    path = RUNS / os.environ.get("PYTEST_XDIST_WORKER", "main")
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    yield path
    shutil.rmtree(path, ignore_errors=True)


# The filter outputs swapped at the gm2 gates make the offset loop positive. The loopgain bench must then
# read its margin as -180 degrees, where the netlist as built reads a passing margin.
def test_offset_loop_sign_reads_failing_margin(folder):
    deck = ROOT / "benches" / "loopgain.sp"
    built = folder / "built"
    built.mkdir()
    good = margin(run_deck(deck, built, (ROOT / "netlist" / "fdsfi_ota.spice").read_text() + "\n.options gmin=1e-15"),
                  "os_pm_deg")
    assert good >= 55, good

    faulty = folder / "faulty"
    faulty.mkdir()
    netlist = patched_netlist("offset_loop_sign.patch", faulty)
    gm2 = re.compile(r"(?m)^Xgm2 .*$")
    assert gm2.search(netlist)[0] != gm2.search((ROOT / "netlist" / "fdsfi_ota.spice").read_text())[0]
    assert margin(run_deck(deck, faulty, netlist + "\n.options gmin=1e-15"), "os_pm_deg") == -180
