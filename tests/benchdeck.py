import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WIGGEN = ROOT / "target" / "release" / "wiggen"


def build_netlist(folder, command, cell):
    """The netlist that wiggen writes for `command` into `folder`."""
    assert WIGGEN.is_file(), f"{WIGGEN.relative_to(ROOT)} is not built"
    subprocess.run([WIGGEN, *command, "--out", folder], check=True, timeout=120)
    return (folder / f"{cell}.spice").read_text()


def run_deck(deck, folder, cells):
    """Runs a bench deck at tt and 1.2 V on the netlist text `cells`, one thread, in `folder`."""
    models = f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt"
    title, *rest = deck.read_text().split("\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "bench.sp").write_text("\n".join([title, models, ".param vdd=1.2", cells, *rest]))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def wrapped(netlist, cell, ports, inside):
    """The netlist's cell renamed to CELL_core, under a cell of the old name that adds the lines given."""
    core = netlist.replace(cell, f"{cell}_core")
    return "\n".join([core, f".subckt {cell} {ports}", inside, f".ends {cell}"])


def figure(name, text):
    """The one value that a run printed for `name`; an error line or any other count fails."""
    assert not re.search(r"(?m)^Error", text), text[-2000:]
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    assert len(found) == 1, text[-2000:]
    return float(found[0])


def refused(name, text):
    """True when the run printed an error line and no value for `name`."""
    return not re.search(rf"(?m)^{name} = ", text) and bool(re.search(r"(?m)^Error", text))


def make_figures(target, **variables):
    """Runs a make target with the variables given: its exit code and every `name = value` it printed."""
    args = ["make", "-s", target, *(f"{name}={value}" for name, value in variables.items())]
    done = subprocess.run(args, cwd=ROOT, capture_output=True, text=True, timeout=600)
    return done.returncode, {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def figures(text, *names):
    """The value printed for each name by a run that printed no error; anything else raises ValueError."""
    errors = re.findall(r"(?m)^Error.*$", text)
    if errors:
        raise ValueError(f"the run failed: {errors[0]}")
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {found[0]} is not finite")
        values[name] = value
    return values
