from pathlib import Path

import pytest

import benchdeck
from benchdeck import build_netlist

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "prims" / "moscap_value.sp"
COMMAND = "prim moscap --dev pfet_01v8_lvt --w 10 --l 10 --fingers 16 --dummies 1 --name moscap_c1".split()
# 3.9 e0 / toxe over 16 gates of 10 x 10 um, toxe = 4.23 nm
HAND_PF = 3.9 * 8.8541878e-12 / 4.23e-9 * 16 * 100e-12 * 1e12


@pytest.fixture(scope="module")
def capacitor(tmp_path_factory):
    return build_netlist(tmp_path_factory.mktemp("moscap"), COMMAND, "moscap_c1")


def run_deck(folder, cells):
    return benchdeck.run_deck(DECK, folder, cells)


def ideal(inside):
    return "\n".join([".subckt moscap_c1 g b", inside, ".ends moscap_c1"])


# SIGN AND SCALE

def test_ideal_picofarad_reads_one(tmp_path):
    text = run_deck(tmp_path, ideal("C1 g b 1p"))
    assert benchdeck.figure("c_pf", text) == pytest.approx(1.0, abs=0.0005)


# Only the capacitance from g to b is read; a capacitance to ground reaches no figure.
def test_gate_to_ground_is_left_out(tmp_path):
    text = run_deck(tmp_path, ideal("C1 g b 1p\nC2 g 0 0.5p"))
    assert benchdeck.figure("c_pf", text) == pytest.approx(1.0, abs=0.0005)


# PHASE LIMIT

# A resistor in series turns the current by omega R C: 0.01 rad at 1591.5 ohm for 1 pF at 1 MHz.
@pytest.mark.parametrize("resistance, passes", [("1500", True), ("1700", False)])
def test_series_resistance_limit(tmp_path, resistance, passes):
    text = run_deck(tmp_path, ideal(f"C1 g mid 1p\nR1 mid b {resistance}"))
    if passes:
        assert benchdeck.figure("c_pf", text) == pytest.approx(1.0, abs=0.0005)
    else:
        assert benchdeck.refused("c_pf", text), text[-2000:]


# THE GENERATED CELL

# At 0.6 V below b the gate is in moderate inversion and reads about 0.54 of Cox A at tt.
def test_schematic_reads_moderate_inversion(capacitor, tmp_path):
    text = run_deck(tmp_path, capacitor)
    assert 0.45 * HAND_PF < benchdeck.figure("c_pf", text) < 0.65 * HAND_PF


def test_lost_fingers_read_half(capacitor, tmp_path):
    lost = tuple(f"XM{index} " for index in range(9, 17))
    cells = "\n".join(line for line in capacitor.split("\n") if not line.startswith(lost))
    (tmp_path / "whole").mkdir()
    (tmp_path / "half").mkdir()
    whole = benchdeck.figure("c_pf", run_deck(tmp_path / "whole", capacitor))
    half = benchdeck.figure("c_pf", run_deck(tmp_path / "half", cells))
    assert half == pytest.approx(whole / 2, rel=0.01)


# BROKEN INPUTS

def test_missing_cell_is_refused(tmp_path):
    assert benchdeck.refused("c_pf", run_deck(tmp_path, "* no moscap_c1 here"))


def test_shorted_gate_is_refused(tmp_path):
    assert benchdeck.refused("c_pf", run_deck(tmp_path, ideal("C1 g b 1p\nR1 g b 1k")))


def test_garbled_cell_is_refused(tmp_path):
    text = run_deck(tmp_path, ideal("XC1 g b nokit_cap w=10 l=10"))
    assert benchdeck.refused("c_pf", text), text[-2000:]
