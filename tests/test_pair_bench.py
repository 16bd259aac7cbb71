from pathlib import Path

import pytest

import benchdeck
from benchdeck import build_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pair"
DECK = ROOT / "benches" / "prims" / "pair_offset.sp"
COMMAND = "prim diffpair --dev pfet_01v8_lvt --w 25 --l 1 --fingers 8 --pattern abbabaab --dummies 2 --name input_pair".split()


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    return build_netlist(tmp_path_factory.mktemp("pair"), COMMAND, "input_pair")


def run_deck(folder, cells):
    return benchdeck.run_deck(DECK, folder, cells)


def wrapped(netlist, inside):
    return benchdeck.wrapped(netlist, "input_pair", "da db ga gb s bulk", inside)


def offset(text):
    return benchdeck.figure("offset_uv", text)


def refused(text):
    return benchdeck.refused("offset_uv", text)


# KNOWN OFFSET

@pytest.mark.parametrize("source_uv", [500, -500])
def test_known_offset_reads_back_with_opposite_sign(pair, tmp_path, source_uv):
    cells = wrapped(pair, f"Vknown gate_a ga dc {source_uv}u\nXcore da db gate_a gb s bulk input_pair_core")
    assert offset(run_deck(tmp_path, cells)) == pytest.approx(-source_uv, rel=0.02)


# DIFFUSION LENGTH

# The first step's row put the outer A fingers at the diffusion edge. The bench must see the stress
# that this gives on the schematic, and no offset on the row whose mirror image swaps A and B.
def test_first_step_row_reads_stress_offset(tmp_path):
    first = offset(run_deck(tmp_path, (CASES / "input_pair_first_step.spice").read_text()))
    assert first == pytest.approx(5140, rel=0.02)


def test_abba_row_reads_smaller_stress_offset(tmp_path):
    abba = [word if word != "abbabaab" else "abba" for word in COMMAND]
    netlist = build_netlist(tmp_path, abba, "input_pair")
    assert offset(run_deck(tmp_path, netlist)) == pytest.approx(671, rel=0.02)


def test_balanced_row_reads_no_stress_offset(pair, tmp_path):
    assert abs(offset(run_deck(tmp_path, pair))) < 1


# TAIL WINDOW

# Each drain must carry half the tail within 2%, so a leak of 0.4 uA from the 20 uA tail is the limit.
@pytest.mark.parametrize("leak, passes", [("0.38u", True), ("0.42u", False)])
def test_tail_leak_limit(pair, tmp_path, leak, passes):
    text = run_deck(tmp_path, wrapped(pair, f"Ileak s 0 {leak}\nXcore da db ga gb s bulk input_pair_core"))
    if passes:
        assert abs(offset(text)) < 1
    else:
        assert refused(text), text[-2000:]


# BROKEN INPUTS

def test_pair_without_b_side_is_refused(tmp_path):
    text = run_deck(tmp_path, (CASES / "input_pair_no_b.spice").read_text())
    assert refused(text), text[-2000:]


def test_missing_pair_is_refused(tmp_path):
    assert refused(run_deck(tmp_path, "* no input_pair here"))
