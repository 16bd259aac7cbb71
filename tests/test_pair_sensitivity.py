import subprocess
from pathlib import Path

import pytest

from benchdeck import make_figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pair"
# Hand calculation of the side's figure (doc/primitives.md, Input pair of the OTA): 1 mV of threshold
# shift moves the offset by 1 - 1.430 / 17.02 of a mV, with the mobility term of the model's bin.
HAND_SIDE_UV_PER_MV = 916.0


def run(tmp_path, netlist=None):
    variables = {"CHAR": tmp_path / "char"}
    if netlist is not None:
        variables["PAIR_NETLIST"] = netlist
    return make_figures("pair-sensitivity", **variables)


def test_side_matches_hand_calculation(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0, figures
    assert figures["side_uv_per_mv"] == pytest.approx(HAND_SIDE_UV_PER_MV, rel=0.01)
    assert figures["finger_uv_per_mv"] * 8 == pytest.approx(figures["side_uv_per_mv"], rel=0.05)


def test_pair_without_b_side_is_refused(tmp_path):
    code, figures = run(tmp_path, CASES / "input_pair_no_b.spice")
    assert code != 0 and "side_uv_per_mv" not in figures


def test_pair_without_a_finger_is_refused(tmp_path):
    subprocess.run(["make", "-s", "prims"], cwd=ROOT, check=True, capture_output=True, timeout=600)
    built = (ROOT / "build" / "prims" / "input_pair.spice").read_text()
    seven = tmp_path / "seven.spice"
    seven.write_text("\n".join(line for line in built.split("\n") if not line.startswith("XA8 ")))
    code, figures = run(tmp_path, seven)
    assert code != 0 and "side_uv_per_mv" not in figures
