import re
from pathlib import Path

import pytest

import benchdeck
from benchdeck import build_netlist

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "prims" / "mirror_ratio.sp"
COMMAND = "prim mirror --dev nfet_01v8_lvt --w 3 --l 2 --ratio 4:4 --dummies 2 --guard pwell --rail vss --name load_mirror".split()
PALINDROME = ROOT / "tests" / "cases" / "mirror" / "load_mirror_palindrome.spice"
# Hand calculation from the palindrome's sa and sb (kvth0 of the model's bin): the d1 fingers sit
# 0.231 mV higher in threshold on average, times gm/Id = 17.66 /V.
STRESS_PCT = 0.4076


@pytest.fixture(scope="module")
def mirror(tmp_path_factory):
    return build_netlist(tmp_path_factory.mktemp("mirror"), COMMAND, "load_mirror")


def run_deck(folder, cells):
    return benchdeck.run_deck(DECK, folder, cells)


def without_lengths(mirror):
    """The generated mirror as Magic extracts it, with no diffusion lengths on the fingers."""
    return re.sub(r" sa=\S+ sb=\S+", "", mirror)


def wrapped(netlist, inside):
    return benchdeck.wrapped(netlist, "load_mirror", "d1 d2 g s vss", inside)


def ratio_error(text):
    return benchdeck.figure("ratio_error_pct", text)


def refused(text):
    return benchdeck.refused("ratio_error_pct", text)


# SIGN AND SCALE

# A source inside the cell that draws 0.1 uA more into d2 is 1% of the reference. The fingers carry
# no diffusion lengths here, so the mirror itself reads zero and the figure is the source alone.
def test_extra_output_current_reads_plus_one_percent(mirror, tmp_path):
    cells = wrapped(without_lengths(mirror), "Iextra d2 s 0.1u\nXcore d1 d2 g s vss load_mirror_core")
    assert ratio_error(run_deck(tmp_path, cells)) == pytest.approx(1.0, abs=0.001)


# DIFFUSION LENGTH

def test_palindrome_reads_stress_ratio_error(tmp_path):
    assert ratio_error(run_deck(tmp_path, PALINDROME.read_text())) == pytest.approx(STRESS_PCT, rel=0.02)


# ABBA BAAB gives both devices the same set of distances to the diffusion ends.
def test_balanced_schematic_reads_zero(mirror, tmp_path):
    assert ratio_error(run_deck(tmp_path, mirror)) == pytest.approx(0.0, abs=0.002)


# REFERENCE WINDOW

# The reference must come back out of s within 2%, so a leak of 0.2 uA from d1 to vss is the limit.
@pytest.mark.parametrize("leak, passes", [("0.18u", True), ("0.22u", False)])
def test_reference_leak_limit(mirror, tmp_path, leak, passes):
    cells = wrapped(without_lengths(mirror), f"Ileak d1 vss {leak}\nXcore d1 d2 g s vss load_mirror_core")
    text = run_deck(tmp_path, cells)
    if passes:
        assert ratio_error(text) == pytest.approx(-1.8, abs=0.05)
    else:
        assert refused(text), text[-2000:]


# BROKEN INPUTS

def test_mirror_without_reference_device_is_refused(mirror, tmp_path):
    cells = "\n".join(line for line in mirror.split("\n") if not line.startswith("XM1_"))
    text = run_deck(tmp_path, cells)
    assert refused(text), text[-2000:]


# Two iterations and no stepping leave ngspice on its transient fallback, whose last point does not
# balance the currents. The figure it would give is a plausible 0.42%.
def test_unconverged_run_is_refused(mirror, tmp_path):
    text = run_deck(tmp_path, mirror + "\n.options itl1=2 gminsteps=0 srcsteps=0 noopiter")
    assert refused(text), text[-2000:]


def test_missing_mirror_is_refused(tmp_path):
    assert refused(run_deck(tmp_path, "* no load_mirror here"))
