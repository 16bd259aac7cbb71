import re
from pathlib import Path

import pytest

import benchdeck
from benchdeck import build_netlist

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "prims" / "mim_value.sp"
COMMAND = "prim mimcap --unit 10 --array 4x4 --split 1:1 --name miller_cap".split()
FIGURES = ("c1_pf", "c2_pf", "mismatch_pct")
# The kit's model: 8 units of sw_cap_mim_ca (W + dw)(L + dw) = 2 fF/um2 x 10.15 um x 10.15 um.
MODEL_PF = 8 * 2e-3 * 10.15 * 10.15


@pytest.fixture(scope="module")
def miller(tmp_path_factory):
    return build_netlist(tmp_path_factory.mktemp("miller"), COMMAND, "miller_cap")


def run_deck(folder, cells):
    return benchdeck.run_deck(DECK, folder, cells)


def ideal(inside):
    return "\n".join([".subckt miller_cap top1 bot1 top2 bot2", inside, ".ends miller_cap"])


def printed(text):
    """Every figure that the run printed, by name."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text) if name in FIGURES}


def errors(text):
    return re.findall(r"(?m)^Error.*$", text)


# SIGN AND SCALE

def test_ideal_picofarads_read_one(tmp_path):
    text = run_deck(tmp_path, ideal("C1 top1 bot1 1p\nC2 top2 bot2 1p"))
    assert benchdeck.figure("c1_pf", text) == pytest.approx(1.0, abs=0.0005)
    assert benchdeck.figure("c2_pf", text) == pytest.approx(1.0, abs=0.0005)
    assert benchdeck.figure("mismatch_pct", text) == pytest.approx(0.0, abs=1e-6)


# Each capacitor is read alone: a cross capacitance between top1 and bot2 reaches neither figure.
def test_each_capacitor_alone(tmp_path):
    text = run_deck(tmp_path, ideal("C1 top1 bot1 1p\nC2 top2 bot2 2p\nCx top1 bot2 0.5p"))
    assert benchdeck.figure("c1_pf", text) == pytest.approx(1.0, abs=0.0005)
    assert benchdeck.figure("c2_pf", text) == pytest.approx(2.0, abs=0.001)


# MISMATCH IN BOTH ORDERS

@pytest.mark.parametrize("first, second, mismatch", [("1.01p", "1p", 0.995), ("1p", "1.01p", -0.995)])
def test_mismatch_sign(tmp_path, first, second, mismatch):
    text = run_deck(tmp_path, ideal(f"C1 top1 bot1 {first}\nC2 top2 bot2 {second}"))
    assert benchdeck.figure("mismatch_pct", text) == pytest.approx(mismatch, abs=0.001)


# PHASE LIMIT

# A resistor in series turns the current by omega R C: 0.01 rad at 1591.5 ohm for 1 pF at 1 MHz.
@pytest.mark.parametrize("resistance, passes", [("1500", True), ("1700", False)])
def test_series_resistance_limit(tmp_path, resistance, passes):
    text = run_deck(tmp_path, ideal(f"C1 top1 mid 1p\nR1 mid bot1 {resistance}\nC2 top2 bot2 1p"))
    figures = printed(text)
    if passes:
        assert not errors(text), text[-2000:]
        assert figures["c1_pf"] == pytest.approx(1.0, abs=0.0005)
    else:
        assert "c1_pf" not in figures and "mismatch_pct" not in figures, text[-2000:]
        assert any("c1_pf is void" in line for line in errors(text)), text[-2000:]
        assert figures["c2_pf"] == pytest.approx(1.0, abs=0.0005)


# THE GENERATED CELL

def test_schematic_reads_the_model(miller, tmp_path):
    text = run_deck(tmp_path, miller)
    assert benchdeck.figure("c1_pf", text) == pytest.approx(MODEL_PF, rel=1e-4)
    assert benchdeck.figure("c2_pf", text) == pytest.approx(MODEL_PF, rel=1e-4)
    assert benchdeck.figure("mismatch_pct", text) == pytest.approx(0.0, abs=1e-6)


def test_lost_unit_reads_an_eighth_low(miller, tmp_path):
    cells = "\n".join(line for line in miller.split("\n") if not line.startswith("XC2_8 "))
    text = run_deck(tmp_path, cells)
    assert benchdeck.figure("c2_pf", text) == pytest.approx(MODEL_PF * 7 / 8, rel=1e-4)
    assert benchdeck.figure("mismatch_pct", text) == pytest.approx(100 * (1 / 7.5), rel=1e-3)


# BROKEN INPUTS

def test_missing_cell_is_refused(tmp_path):
    text = run_deck(tmp_path, "* no miller_cap here")
    assert not printed(text) and errors(text), text[-2000:]


def test_missing_capacitor_is_refused(tmp_path):
    text = run_deck(tmp_path, ideal("C1 top1 bot1 1p"))
    figures = printed(text)
    assert "c2_pf" not in figures and "mismatch_pct" not in figures, text[-2000:]
    assert any("c2_pf is void" in line for line in errors(text)), text[-2000:]


def test_shorted_plates_are_refused(tmp_path):
    text = run_deck(tmp_path, ideal("C1 top1 bot1 1p\nR1 top1 bot1 1k\nC2 top2 bot2 1p"))
    assert "c1_pf" not in printed(text) and errors(text), text[-2000:]


def test_garbled_cell_is_refused(tmp_path):
    text = run_deck(tmp_path, ideal("C1 top1 bot1 1p\nXC2 top2 bot2 nokit_cap w=10 l=10"))
    assert not printed(text) and errors(text), text[-2000:]
