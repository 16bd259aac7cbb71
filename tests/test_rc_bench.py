import math
from pathlib import Path

import pytest

import benchdeck
from benchdeck import build_netlist

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "prims" / "rc_pole.sp"
COMMAND = (
    "prim rcsection --res res_high_po_0p35 --squares 20 --unit 8 --array 2x2 --layer met2 --length 30 "
    "--plane met1 --shield vss --name rc_section"
).split()
# 1 / (2 pi R C) with the model's resistor at tt (7.928 kOhm) and four units of 2 fF/um2 over
# (8 + 0.15) um squared, the kit's model of the capacitor.
SCHEMATIC_MHZ = 1e-6 / (2 * math.pi * 7928 * 4 * 2e-15 * 8.15**2)


def run_deck(folder, cells):
    return benchdeck.run_deck(DECK, folder, cells)


def pole(text):
    return benchdeck.figure("pole_mhz", text)


def refused(text):
    return benchdeck.refused("pole_mhz", text)


def cell(*lines):
    return "\n".join([".subckt rc_section in out bot sub vss", *lines, ".ends rc_section"])


# SIGN AND SCALE

@pytest.mark.parametrize("r, c, mhz", [("10k", "1p", 15.9155), ("1k", "10p", 15.9155), ("10k", "0.5p", 31.831)])
def test_ideal_section_reads_its_pole(tmp_path, r, c, mhz):
    assert pole(run_deck(tmp_path, cell(f"R1 in out {r}", f"C1 out bot {c}"))) == pytest.approx(mhz, rel=0.005)


# A capacitor that returns to the shield in place of bot still loads the node, since every return is
# at ground.
def test_capacitor_to_shield_reads_the_same(tmp_path):
    assert pole(run_deck(tmp_path, cell("R1 in out 10k", "C1 out vss 1p"))) == pytest.approx(15.9155, rel=0.005)


def test_generated_section_reads_its_hand_pole(tmp_path):
    section = build_netlist(tmp_path, COMMAND, "rc_section")
    assert pole(run_deck(tmp_path, section)) == pytest.approx(SCHEMATIC_MHZ, rel=0.01)


# FAILURES

def test_open_resistor_is_refused(tmp_path):
    assert refused(run_deck(tmp_path, cell("R1 in x 10k", "C1 out bot 1p", "R2 out bot 1meg")))


def test_missing_capacitor_is_refused(tmp_path):
    assert refused(run_deck(tmp_path, cell("R1 in out 10k", "C1 out bot 1e-21")))


def test_missing_cell_fails(tmp_path):
    text = run_deck(tmp_path, "")
    assert "pole_mhz = " not in text
