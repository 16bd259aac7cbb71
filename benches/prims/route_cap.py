import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
UNITS = {"f": 1.0, "a": 1e-3, "p": 1e3}

EXTRACT = """crashbackups stop
gds read {gds}
load {cell}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {cell}.ext.spice
quit -noprompt
"""


def femtofarads(value):
    match = re.fullmatch(r"([0-9.eE+-]+)([afp])", value)
    if not match:
        raise ValueError(f"capacitance '{value}' is not a number in aF, fF or pF")
    return float(match.group(1)) * UNITS[match.group(2)]


def net_capacitance(text, net):
    """Capacitance from `net` to every other net, and to each of them, in fF."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ValueError(f"capacitor line '{line}' is not read")
        first, second, value = match.groups()
        if net in (first, second) and first != second:
            other = second if first == net else first
            found[other] = found.get(other, 0.0) + femtofarads(value)
    if not found:
        raise ValueError(f"no capacitor on net {net}")
    return sum(found.values()), found


def extract(gds, cell, folder):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "extract.tcl"
    script.write_text(EXTRACT.format(gds=gds.resolve(), cell=cell))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    netlist = folder / f"{cell}.ext.spice"
    if run.returncode != 0 or not netlist.exists():
        raise RuntimeError(f"Magic wrote no netlist for {cell}: {run.stdout[-400:]}{run.stderr[-400:]}")
    return netlist.read_text()


def main():
    parser = argparse.ArgumentParser(description="Capacitance of one net of a cell, from Magic's extraction")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--net", default="n")
    parser.add_argument("--folder", type=Path, help="folder for Magic's files [default: a temporary one]")
    args = parser.parse_args()
    if not args.gds.is_file():
        print(f"Error: no GDS at {args.gds}", file=sys.stderr)
        return 1
    try:
        if args.folder:
            text = extract(args.gds, args.cell, args.folder)
        else:
            with tempfile.TemporaryDirectory() as folder:
                text = extract(args.gds, args.cell, Path(folder))
        total, parts = net_capacitance(text, args.net)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as err:
        print(f"Error: {err}", file=sys.stderr)
        return 1
    for other, value in sorted(parts.items()):
        print(f"{args.net}_to_{other}_ff = {value:.4f}")
    print(f"{args.net}_total_ff = {total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
