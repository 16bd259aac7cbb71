"""python3 -m sizing: the OTA's sizing file and doc/sizing.md from the targets and the tables."""

import argparse
import os
import sys
from pathlib import Path

from . import design, report, schematic
from .kit import CONDITIONS, SIGNED_OFF, Kit, KitError
from .limits import LimitError
from .table import TableError

ROOT = Path(__file__).resolve().parent.parent


def shortfalls(results, least_gain):
    """Every stack without headroom and every filter below its least DC gain, by condition.

    A shortfall at a signed-off corner stops the run; at a crossing it is returned to be reported.
    """
    found = []
    for name in CONDITIONS:
        margins = dict(results[name]["headroom"])
        margins["filter gain"] = results[name]["filter_gain"] - least_gain
        for what, margin in margins.items():
            if margin >= 0:
                continue
            if name in SIGNED_OFF:
                if what == "filter gain":
                    raise design.SizingError(f"the filter's DC gain at {name} is "
                                             f"{results[name]['filter_gain']:.3f}, below {least_gain:g}")
                raise design.SizingError(f"no headroom in the {what} stack at {name} ({margin * 1e3:.0f} mV)")
            found.append((name, what, margin))
    return found


def run(targets_path, tables, sizing_path, report_path, figures_path=ROOT / "sizing" / "schematic.toml"):
    targets = design.read_targets(targets_path)
    kit = Kit(tables)
    block = design.size(targets, kit, hold_t0=False)
    results = {name: design.figures(block, kit, name) for name in CONDITIONS}

    # a stack without headroom is the deeper fault, so it is named before a T0 off its target
    crossings = shortfalls(results, targets["loop"]["filter_gain"])
    design.check_t0(results["tt"]["t0"], targets["loop"]["t0"])
    # The sizing file must still be written when the schematic's figures are stale, since the netlists that
    # renew them are built from it. The run then fails after writing both files.
    try:
        simulated, stale = schematic.read(figures_path), None
    except schematic.SchematicError as error:
        simulated, stale = None, error
    files = {sizing_path: report.sizing_toml(block, kit, results) + "\n",
             report_path: report.report(block, kit, results, crossings, targets["loop"]["filter_gain"], simulated)}
    for path, text in files.items():
        temporary = Path(f"{path}.partial")
        temporary.write_text(text)
    for path in files:
        os.replace(f"{path}.partial", path)
    for name, what, margin in crossings:
        print(f"crossing short: {report.shortfall(what, name, margin, targets['loop']['filter_gain'])}")
    if stale:
        raise stale
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing")
    parser.add_argument("--targets", default=ROOT / "sizing" / "targets.toml")
    parser.add_argument("--tables", default=ROOT / "sizing" / "tables")
    parser.add_argument("--out", default=ROOT / "sizing" / "ota_1v2.toml")
    parser.add_argument("--report", default=ROOT / "doc" / "sizing.md")
    parser.add_argument("--schematic", default=ROOT / "sizing" / "schematic.toml")
    args = parser.parse_args(argv)
    try:
        run(args.targets, args.tables, args.out, args.report, args.schematic)
    except (design.SizingError, KitError, TableError, LimitError, schematic.SchematicError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
