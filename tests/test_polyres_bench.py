from pathlib import Path

import pytest

import benchdeck
from benchdeck import build_netlist

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "prims" / "polyres_value.sp"
COMMAND = "prim polyres --dev res_high_po_0p35 --squares 20 --name nulling_res".split()
# Worked from the model at tt and 27 C: a body of 325 ohm/sq over (7 + 0.247) um by the effective width
# of 0.326152 um, less 0.15% for tc1 and tc2 at 3 C under their 30 C, and one head of
# 345.83 / (0.326152 + 0.1558) ohm.
HAND_KOHM = 7.9279


@pytest.fixture(scope="module")
def nulling_res(tmp_path_factory):
    return build_netlist(tmp_path_factory.mktemp("polyres"), COMMAND, "nulling_res")


def run_deck(folder, cells):
    return benchdeck.run_deck(DECK, folder, cells)


def resistance(text):
    return benchdeck.figure("resistance_kohm", text)


def refused(text):
    return benchdeck.refused("resistance_kohm", text)


def cell(*lines):
    return "\n".join([".subckt nulling_res r0 r1 vss", *lines, ".ends nulling_res"])


# SIGN AND SCALE

@pytest.mark.parametrize("value, kohm", [("10k", 10.0), ("250k", 250.0), ("1.5k", 1.5)])
def test_ideal_resistor_reads_its_value(tmp_path, value, kohm):
    assert resistance(run_deck(tmp_path, cell(f"R1 r0 r1 {value}"))) == pytest.approx(kohm, rel=1e-6)


def test_generated_cell_reads_hand_figure(nulling_res, tmp_path):
    assert resistance(run_deck(tmp_path, nulling_res)) == pytest.approx(HAND_KOHM, rel=1e-3)


# A cell that drives r0 below r1 gives no figure, since a resistor cannot.
def test_negative_drop_is_refused(tmp_path):
    assert refused(run_deck(tmp_path, cell("V1 r0 r1 -10m")))


def test_shorted_cell_is_refused(tmp_path):
    assert refused(run_deck(tmp_path, cell("V1 r0 r1 0")))


# RETURN WINDOW

# The current must come back through r1 within 0.1%, so a leak of 1 nA from r0 to the substrate
# is the limit.
@pytest.mark.parametrize("leak, passes", [("0.9n", True), ("1.1n", False)])
def test_substrate_leak_limit(tmp_path, leak, passes):
    text = run_deck(tmp_path, cell("R1 r0 r1 10k", f"Ileak r0 vss {leak}"))
    if passes:
        assert resistance(text) == pytest.approx(10.0, rel=1e-6)
    else:
        assert refused(text), text[-2000:]


# BROKEN INPUTS

def test_current_into_substrate_is_refused(tmp_path):
    assert refused(run_deck(tmp_path, cell("R1 r0 vss 10k")))


def test_open_r0_is_refused(tmp_path):
    assert refused(run_deck(tmp_path, cell("R1 r1 vss 10k")))


def test_failed_run_is_refused(tmp_path):
    assert refused(run_deck(tmp_path, cell("XR1 r0 r1 vss sky130_fd_pr__res_nokit l=7")))


def test_missing_cell_is_refused(tmp_path):
    assert refused(run_deck(tmp_path, "* no nulling_res here"))


def test_cell_without_devices_is_refused(nulling_res, tmp_path):
    cells = "\n".join(line for line in nulling_res.split("\n") if not line.startswith("XR"))
    assert refused(run_deck(tmp_path, cells))
