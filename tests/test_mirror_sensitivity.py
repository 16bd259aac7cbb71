import subprocess
from pathlib import Path

import pytest

from benchdeck import make_figures

ROOT = Path(__file__).resolve().parent.parent


def run(tmp_path, netlist=None):
    variables = {"MIRROR_CHAR": tmp_path / "char"}
    if netlist is not None:
        variables["MIRROR_NETLIST"] = netlist
    return make_figures("mirror-sensitivity", **variables)


# With the mobility term of this bin near zero (doc/primitives.md, Ratio of the load mirror), 1 mV of
# threshold on a side moves the ratio by gm/Id times 1 mV (17.7 /V gives 1.77%), and a higher output
# threshold lowers it.
def test_sides_match_gm_over_id(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0, figures
    hand = figures["gm_over_id"] * 1e-3 * 100
    assert figures["output_pct_per_mv"] == pytest.approx(-hand, rel=0.01)
    assert figures["reference_pct_per_mv"] == pytest.approx(hand, rel=0.01)
    assert figures["finger_pct_per_mv"] * 8 == pytest.approx(figures["output_pct_per_mv"], rel=0.05)


def test_mirror_without_reference_is_refused(tmp_path):
    subprocess.run(["make", "-s", "prims"], cwd=ROOT, check=True, capture_output=True, timeout=600)
    built = (ROOT / "build" / "prims" / "load_mirror.spice").read_text()
    cut = tmp_path / "no_reference.spice"
    cut.write_text("\n".join(line for line in built.split("\n") if not line.startswith("XM1_")))
    code, figures = run(tmp_path, cut)
    assert code != 0 and "reference_pct_per_mv" not in figures
