import subprocess
import sys
from pathlib import Path

import pytest

from benchdeck import WIGGEN

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "prims"))
import route_cap  # noqa: E402

SCRIPT = ROOT / "benches" / "prims" / "route_cap.py"


def test_both_orders_are_summed():
    text = "* cell\n.subckt r n vss\nC0 n vss 8.25f\nC1 VSUBS n 15a\nC2 vss VSUBS 3.5f\n.ends\n"
    total, parts = route_cap.net_capacitance(text, "n")
    assert parts == pytest.approx({"vss": 8.25, "VSUBS": 0.015})
    assert total == pytest.approx(8.265)
    total, parts = route_cap.net_capacitance(text, "vss")
    assert parts == pytest.approx({"n": 8.25, "VSUBS": 3.5})


def test_units():
    assert route_cap.femtofarads("1.5p") == pytest.approx(1500)
    assert route_cap.femtofarads("250a") == pytest.approx(0.25)
    with pytest.raises(ValueError, match="not a number"):
        route_cap.femtofarads("8x")


def test_net_without_capacitor_fails():
    with pytest.raises(ValueError, match="no capacitor on net n"):
        route_cap.net_capacitance("C0 a vss 1f\n", "n")


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="is not read"):
        route_cap.net_capacitance("C0 n vss\n", "n")
    with pytest.raises(ValueError, match="not a number"):
        route_cap.net_capacitance("C0 n vss eightf\n", "n")


def test_missing_gds_fails(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.gds", "none"], capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr.startswith("Error: no GDS")
    assert "_ff = " not in run.stdout


def test_wrong_cell_fails(tmp_path):
    subprocess.run([WIGGEN, *"prim route --layer met2 --shield vss --length 30 --name r".split(), "--out", tmp_path], check=True)
    run = subprocess.run([sys.executable, SCRIPT, tmp_path / "r.gds", "nokit_cell", "--folder", tmp_path / "magic"], capture_output=True, text=True)
    assert run.returncode == 1, run.stdout
    assert run.stderr.startswith("Error:")


def total(tmp_path, length, plane):
    """Magic's folder is given relative to the working folder, as typed on a command line."""
    name = f"r{length}"
    command = f"prim route --layer met2 --shield vss --length {length} {plane} --name {name}".split()
    subprocess.run([WIGGEN, *command, "--out", tmp_path], check=True, timeout=60)
    args = [sys.executable, SCRIPT, f"{name}.gds", name, "--folder", f"magic_{name}"]
    run = subprocess.run(args, cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    return float(run.stdout.split("n_total_ff = ")[1])


def test_shielded_met2_route(tmp_path):
    """Figures of the shielded route's section of the primitives document, and their scale with length."""
    short = total(tmp_path, 30, "--plane met1")
    long = total(tmp_path, 40, "--plane met1")
    assert short == pytest.approx(8.276, rel=0.01)
    assert (long - short) / 10 == pytest.approx(0.2766, rel=0.01)
