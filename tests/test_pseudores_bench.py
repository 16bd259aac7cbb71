import re
from pathlib import Path

import pytest

import benchdeck
from benchdeck import build_netlist

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "prims" / "pseudores_r.sp"
R1_COMMAND = "prim pseudores --dev pfet_01v8 --series 2 --w 0.42 --l 10 --well vbody --name filter_r1".split()
R2_COMMAND = "prim pseudores --dev pfet_01v8 --series 2 --w 0.42 --l 1 --well vbody --name filter_r2".split()
# 2 x U_T x 2000 / 1 nA at 27 C, U_T = k (300.15 K) / q = 25.865 mV.
HAND_GOHM = 103.4597
# Schematic figures at tt from the same deck (signoff sim -j 1 build/mine.toml pseudores_r --schematic, on
# the six pseudo-resistor cells of signoff/prims.toml).
R1_SCHEMATIC_GOHM = 106.50
R2_SCHEMATIC_GOHM = 1.9095
GATE_V = -0.11477


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pseudores")
    return build_netlist(folder, R1_COMMAND, "filter_r1") + build_netlist(folder, R2_COMMAND, "filter_r2")


def ideal(r1, r2):
    """Both cells as the ideal resistors given, in ohms, the gate and well left open inside."""
    return "\n".join([
        ".subckt filter_r1 a b g vbody", f"R1 a b {r1}", ".ends filter_r1",
        ".subckt filter_r2 a b g vbody", f"R1 a b {r2}", ".ends filter_r2",
    ])


def well_sensing(cell):
    """CELL as a conductance of v(vbody) / 1.2 nS between a and b, so that it reads 1 GOhm only on a 1.2 V well."""
    return "\n".join([f".subckt {cell} a b g vbody", "B1 a b I=v(a,b)*v(vbody)/1.2e9", f".ends {cell}"])


def run(folder, cells):
    return benchdeck.run_deck(DECK, folder, cells)


def figure(name, text):
    return benchdeck.figure(name, text)


def refused(name, text):
    return benchdeck.refused(name, text)


# SIGN AND SCALE

def test_one_gohm_reads_one(tmp_path):
    text = run(tmp_path, ideal("1e9", "1e9"))
    assert figure("r1_gohm", text) == pytest.approx(1.0, abs=0.001)
    assert figure("r2_gohm", text) == pytest.approx(1.0, abs=0.001)
    assert figure("r1_over_r2", text) == pytest.approx(1.0, abs=0.001)


# The ratio in both orders, so that R1 and R2 cannot be swapped.
@pytest.mark.parametrize("r1, r2, ratio", [("2e9", "1e9", 2.0), ("1e9", "2e9", 0.5)])
def test_ratio_follows_r1_over_r2(tmp_path, r1, r2, ratio):
    assert figure("r1_over_r2", run(tmp_path, ideal(r1, r2))) == pytest.approx(ratio, rel=1e-3)


def test_hand_figure_at_27_c(tmp_path):
    text = run(tmp_path, ideal("1e11", "1e10"))
    assert figure("r1_hand_gohm", text) == pytest.approx(HAND_GOHM, rel=1e-4)
    assert figure("r1_over_hand", text) == pytest.approx(100 / HAND_GOHM, rel=1e-3)


# WELLS

# benchdeck runs at 1.2 V, and a well left on the 0.5 V level would read 2.4 GOhm.
def test_both_wells_on_vdd(tmp_path):
    text = run(tmp_path, well_sensing("filter_r1") + "\n" + well_sensing("filter_r2"))
    assert figure("r1_gohm", text) == pytest.approx(1.0, rel=1e-3)
    assert figure("r2_gohm", text) == pytest.approx(1.0, rel=1e-3)


# The gate also holds the replica's well to vdd: with that well on the 0.5 V level it sat 0.16 V higher.
def test_generated_cells_read_their_schematic_figures(cells, tmp_path):
    text = run(tmp_path, cells)
    assert figure("gate_v", text) == pytest.approx(GATE_V, abs=0.002)
    assert figure("r1_gohm", text) == pytest.approx(R1_SCHEMATIC_GOHM, rel=0.01)
    assert figure("r2_gohm", text) == pytest.approx(R2_SCHEMATIC_GOHM, rel=0.01)
    assert figure("r1_over_hand", text) == pytest.approx(R1_SCHEMATIC_GOHM / HAND_GOHM, rel=0.01)


# OPEN CELLS

# A cell reads open above 1e3 GOhm.
@pytest.mark.parametrize("r1, reads", [("0.9e12", 900.0), ("1.1e12", None)])
def test_open_limit(tmp_path, r1, reads):
    text = run(tmp_path, ideal(r1, "1e9"))
    if reads is None:
        assert refused("r1_gohm", text), text[-2000:]
        assert not re.search(r"(?m)^r1_over_r2 = ", text)
        assert re.findall(r"(?m)^r2_gohm = (\S+)$", text) == ["1.000000e+00"]
    else:
        assert figure("r1_gohm", text) == pytest.approx(reads, rel=1e-3)


# Gate on the level instead of the replica: both devices are off.
def test_cell_that_does_not_conduct_is_refused(cells, tmp_path):
    wrapped = benchdeck.wrapped(cells, "filter_r1", "a b g vbody", "Vhigh high 0 1.8\nXcore a b high vbody filter_r1_core")
    text = run(tmp_path, wrapped)
    assert refused("r1_gohm", text), text[-2000:]


def test_capacitor_alone_is_refused(tmp_path):
    cells = ideal("1e9", "1e9").replace("R1 a b 1e9\n.ends filter_r1", "C1 a b 1p\n.ends filter_r1")
    assert refused("r1_gohm", run(tmp_path, cells))


def test_negative_resistance_is_refused(tmp_path):
    assert refused("r1_gohm", run(tmp_path, ideal("-1e9", "1e9")))


# BROKEN INPUTS

def test_missing_cell_fails(tmp_path):
    text = run(tmp_path, ideal("1e9", "1e9").split(".subckt filter_r2")[0])
    assert not re.search(r"(?m)^r2_gohm = ", text)
    assert re.search(r"(?mi)^error", text), text[-2000:]


def test_garbled_netlist_fails(tmp_path):
    text = run(tmp_path, ideal("1e9", "1e9").replace("R1 a b 1e9\n.ends filter_r1", "R1 a b\n.ends filter_r1"))
    assert not re.search(r"(?m)^r1_gohm = ", text)
    assert re.search(r"(?mi)^error", text), text[-2000:]
