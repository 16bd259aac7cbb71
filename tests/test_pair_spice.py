import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
WIGGEN = ROOT / "target" / "release" / "wiggen"
COMMAND = "prim diffpair --dev pfet_01v8_lvt --w 25 --l 1 --fingers 8 --pattern abbabaab --dummies 2 --name input_pair".split()
HAND = {"a": (8, 200), "b": (8, 200), "dummy": (4, 100)}  # devices and um of width that COMMAND asks for
MODEL = "sky130_fd_pr__pfet_01v8_lvt"
SIDES = {("da", "ga", "s", "bulk"): "a", ("db", "gb", "s", "bulk"): "b", ("s", "bulk", "s", "bulk"): "dummy"}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    assert WIGGEN.is_file(), f"{WIGGEN.relative_to(ROOT)} is not built"
    out = tmp_path_factory.mktemp("pair")
    subprocess.run([WIGGEN, *COMMAND, "--out", out], check=True, timeout=120)
    return out


def devices(netlist):
    lines = netlist.replace("\n+", " ").split("\n")
    start = next(n for n, line in enumerate(lines) if line.lower().startswith(".subckt input_pair "))
    assert lines[start].split()[2:] == ["da", "db", "ga", "gb", "s", "bulk"]
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return
        if line[:1].lower() in ("x", "m"):
            words = line.split()
            yield tuple(words[1:5]), words[5], dict(word.lower().split("=") for word in words[6:])


# DEVICES AND WIDTHS

def test_devices_match_hand_count(written):
    count, width = {}, {}
    for nodes, model, size in devices((written / "input_pair.spice").read_text()):
        side = SIDES.get(nodes)
        assert side and model == MODEL and float(size["l"]) == 1, (nodes, model, size)
        count[side] = count.get(side, 0) + 1
        width[side] = width.get(side, 0) + float(size["w"]) * float(size.get("m", 1))
    assert {side: (count[side], pytest.approx(width[side])) for side in count} == HAND


# OPERATING POINT

def test_operating_point_splits_tail(written, tmp_path):
    deck = "\n".join([
        "* input_pair operating point at a 20 uA tail",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        (written / "input_pair.spice").read_text(),
        "Vsupply vdd 0 1.2", "Itail vdd s 20u", "Vda da 0 0.4", "Vdb db 0 0.4", "Vga ga 0 0.3", "Vgb gb 0 0.3",
        "Xdut da db ga gb s s input_pair",
        ".control", "op", "print i(vda) i(vdb)", ".endc", ".end"])
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (tmp_path / "op.sp").write_text(deck)
    text = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300).stdout
    assert not re.search(r"(?im)^(error|.*aborted)", text), text[-2000:]
    for side in ("vda", "vdb"):
        found = re.findall(rf"(?m)^i\({side}\) = (\S+)$", text)
        assert len(found) == 1 and float(found[0]) == pytest.approx(10e-6, rel=0.02), text[-2000:]


# FILE SIZES

def test_written_files_are_small(written):
    assert sorted(path.name for path in written.iterdir()) == ["input_pair.gds", "input_pair.lef", "input_pair.spice"]
    for path in written.iterdir():
        assert path.stat().st_size < 50_000, path.name
