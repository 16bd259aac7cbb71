import os
import re
import subprocess
from pathlib import Path

import pytest
from benchdeck import build_netlist

from sizing import design
from sizing.kit import Kit

ROOT = Path(__file__).resolve().parent.parent

DECK = """* filter F1 alone at ss 125 C, gates from the sizing's replicas
.lib {library} ss
{r1}
{r2}
.options temp=125 gmin=1e-18
vlevel a2 0 dc {level} ac 1
vwell well 0 {well}
vg1 g1 0 {gate1}
vg2 g2 0 {gate2}
xr1 a2 node1 g1 well r1
c1 node1 0 {c1}
xr2 node1 gate g2 well r2
c2 gate 0 {c2}
.control
set num_threads=1
op
print v(node1) v(gate)
ac lin 1 1u 1u
let gain = abs(v(gate))
print gain
.endc
.end
"""


def netlist(folder, name, series, length):
    return build_netlist(folder, ["prim", "pseudores", "--dev", "pfet_01v8_lvt", "--series", str(series), "--w", "0.42",
                                  "--l", length, "--well", "vbody", "--name", name], name)


def test_filter_gain_at_ss_against_an_ac_run(tmp_path):
    kit = Kit(ROOT / "sizing" / "tables")
    targets = design.read_targets(ROOT / "sizing" / "targets.toml")
    block = design.size(targets, kit)
    figures = design.figures(block, kit, "ss")
    pseudo = targets["pseudores"]
    assert (pseudo["r1_units"], pseudo["r2_units"], pseudo["well"]) == (2, 1, "lifted")

    gates = [design.replica_unit(block, kit, name, "ss", figures["level"])[0] for name in ("r1", "r2")]

    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = DECK.format(library=library, r1=netlist(tmp_path, "r1", 2, f"{pseudo['r1_l']:g}"),
                       r2=netlist(tmp_path, "r2", 1, f"{pseudo['r2_l']:g}"), level=figures["level"],
                       well=figures["level"] + 0.2, gate1=gates[0], gate2=gates[1], c1=figures["c1"], c2=figures["c2"])
    (tmp_path / "filter.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "filter.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?mi)^error", text), text[-2000:]
    gain = float(re.findall(r"(?m)^gain = (\S+)$", text)[-1])
    gate_level = float(re.findall(r"(?m)^v\(gate\) = (\S+)$", text)[-1])

    # the leakage lifts the gate, and the filter passes less than all of A2's output at ss 125 C
    assert gain < 0.99
    assert gain == pytest.approx(figures["filter_gain"], rel=0.05)
    assert gate_level - figures["level"] == pytest.approx(figures["gate"] - figures["level"], rel=0.25, abs=0.5e-3)
