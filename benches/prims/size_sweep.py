import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

# KINDS: shortest gate, longest gate, lengths swept at the narrowest finger
KINDS = {
    "pfet_01v8_lvt": (0.35, 20.195, [0.35, 0.5, 0.8, 1, 1.5, 2, 4, 8, 20.195]),
    "nfet_01v8_lvt": (0.15, 20.195, [0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 20.195]),
    "pfet_01v8": (0.15, 20.195, [0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 20.195]),
    "nfet_01v8": (0.15, 20.195, [0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 20.195]),
    "nfet_03v3_nvt": (0.5, 0.905, [0.5, 0.6, 0.7, 0.8, 0.905]),
}
WIDTHS = [0.42, 0.5, 0.55, 0.75, 1, 1.3, 1.5, 1.81, 2, 3, 5, 7, 10, 15, 20, 25, 28]
ROWS = [(2, "abab", 1), (4, "abba", 2), (8, "abba", 2), (16, "abba", 2), (32, "abba", 2), (64, "abba", 2)]
# MIRRORS: W, length, ratio, dummies, guarded. Three drains in bands at the narrowest finger, the
# reference between the halves of an output, and a long wide row in its ring.
MIRRORS = [
    (0.42, "shortest", "1:2:3", 1, True),
    (0.42, "shortest", "1:1", 1, False),
    (1.81, "shortest", "1:4", 2, True),
    (2, "middle", "1:4:2", 2, True),
    (5, "middle", "4:4", 2, True),
    (28, "longest", "1:8", 2, True),
]
# SINGLE DEVICES AND MOS CAPACITORS: W, length, units or fingers, dummies. The single devices take one
# odd unit bare and four units in a ring. The capacitors go from one finger without dummies to a long
# row and the widest fingers that the ring reaches, across the change from banded to inner straps.
SINGLES = [(0.42, "shortest", 1, 1, False), (5, "middle", 4, 2, True)]
MOSCAPS = [
    (0.42, "shortest", 1, 0),
    (0.42, "longest", 2, 1),
    (0.75, "shortest", 4, 1),
    (1, "middle", 4, 2),
    (10, "middle", 16, 2),
    (5, "shortest", 64, 2),
    (28, "longest", 4, 1),
]

# MIM ARRAYS
# Units from the kit's least to its largest side, odd and even multiples of 5 nm between them.
MIM = "cap_mim_m3_1"
UNITS = [2, 2.005, 3.205, 4.51, 6.755, 7.505, 10, 14.365, 20.165, 25.37, 29.995, 30]
SPLITS = ["1", "1:1", "1:2", "1:3"]
# A row, a column and a square that each split can centre, and a large array. The GDS of a 10x10
# array is at most 46.2 KB, under the 50 KB view bound with room to spare, and is the same at every unit.
SHAPES = [
    {"1": "7x1", "1:1": "6x1", "1:2": "5x1", "1:3": "8x1"},
    {"1": "1x6", "1:1": "1x4", "1:2": "1x3", "1:3": "1x8"},
    {"1": "5x5", "1:1": "2x2", "1:2": "3x3", "1:3": "4x4"},
    {split: "10x10" for split in SPLITS},
]

# POLY RESISTORS
RESISTORS = [f"res_{sheet}_po_{width}" for sheet in ("high", "xhigh")
             for width in ("0p35", "0p69", "1p41", "2p85", "5p73")]
# Segments of a folded resistor, about nine tenths of what the 50 KB view bound takes at each width
FOLDS = {"0p35": 100, "0p69": 78, "1p41": 63, "2p85": 47, "5p73": 30}
LEAST = 0.51  # least body that Magic's P+ poly.1a passes
# Body length of each segment in um, in one segment and folded
UNFOLDED = [LEAST, 3.005, 80]
FOLDED = [LEAST, 40.005]

# PSEUDO-RESISTORS: shortest and longest gate of each PMOS kind
PSEUDO_KINDS = {"pfet_01v8": (0.15, 20.195), "pfet_01v8_lvt": (0.35, 20.195), "pfet_01v8_hvt": (0.15, 20.195)}
SERIES = [1, 2, 4, 8]
WELLS = ["source", "vbody"]

# RC SECTIONS: resistor, squares, unit, array, route length, plane
SECTIONS = [
    ("res_high_po_0p35", 20, 2, "1x1", 2.005, True),
    ("res_high_po_0p35", 1.4571, 2.005, "1x1", 150.01, False),
    ("res_xhigh_po_0p35", 300.5, 8, "2x1", 40.005, True),
    ("res_xhigh_po_0p35", 11.3, 29.995, "1x1", 10, False),
    ("res_high_po_0p69", 3.925, 15.825, "4x2", 17.765, False),
    ("res_xhigh_po_0p69", 50.01, 12.34, "1x2", 6.005, True),
    ("res_high_po_1p41", 88.09, 6.545, "3x1", 40.03, True),
    ("res_high_po_1p41", 14.2, 10, "4x4", 33.335, False),
    ("res_xhigh_po_1p41", 7.5, 2, "3x3", 25.005, True),
    ("res_high_po_2p85", 12, 30, "1x1", 60.015, True),
    ("res_xhigh_po_2p85", 2.775, 9.045, "2x2", 23.27, True),
    ("res_xhigh_po_2p85", 0.179, 4.005, "2x2", 12.5, False),
    ("res_high_po_5p73", 0.089, 2.005, "3x3", 80.02, False),
    ("res_high_po_5p73", 25.003, 20.165, "2x1", 5.005, True),
    ("res_xhigh_po_5p73", 10.5, 30, "2x2", 200.01, False),
    ("res_xhigh_po_5p73", 1.33, 7.505, "1x3", 3.005, True),
]


def mos_sizes():
    """(prim, device, w, l, arrangement), each once, in a fixed order. The arrangement is the rest of
    the command line: fingers, pattern and dummies of a pair, ratio and dummies of a mirror, or
    fingers and dummies of a MOS capacitor, and the guard ring where one is asked."""
    cases = []
    for device, (shortest, longest, lengths) in KINDS.items():
        pair = lambda w, l, fingers, pattern, dummies: (
            "diffpair", device, w, l, ("--fingers", str(fingers), "--pattern", pattern, "--dummies", str(dummies)))
        cases += [pair(w, shortest, 2, "abab", 1) for w in WIDTHS]
        cases += [pair(0.42, l, 2, "abab", 1) for l in lengths]
        for fingers, pattern, dummies in ROWS:
            cases.append(pair(0.42, shortest, fingers, pattern, dummies))
            cases.append(pair(5, longest if device == "nfet_03v3_nvt" else 1, fingers, pattern, dummies))
        cases.append(pair(28, longest, 16, "abba", 2))
        cases.append(pair(10, longest, 32, "abba", 2))

        # GUARDED PAIRS AND MIRRORS
        guard = ("--guard", "nwell" if device.startswith("pfet") else "pwell")
        middle = 0.5 if device == "nfet_03v3_nvt" else 1
        cases.append(("diffpair", device, 0.42, shortest, ("--fingers", "2", "--pattern", "abab", "--dummies", "1")
                      + guard))
        cases.append(("diffpair", device, 25, middle, ("--fingers", "8", "--pattern", "abbabaab", "--dummies", "2")
                      + guard))
        for w, l, ratio, dummies, guarded in MIRRORS:
            l = {"shortest": shortest, "middle": middle, "longest": longest}[l]
            cases.append(("mirror", device, w, l, ("--ratio", ratio, "--dummies", str(dummies))
                          + (guard if guarded else ())))

    # These come after the pairs and mirrors above, so that the earlier cells keep their numbers.
    for device, (shortest, longest, lengths) in KINDS.items():
        guard = ("--guard", "nwell" if device.startswith("pfet") else "pwell")
        lengths = {"shortest": shortest, "middle": 0.5 if device == "nfet_03v3_nvt" else 1, "longest": longest}
        for w, l, units, dummies, guarded in SINGLES:
            cases.append(("mirror", device, w, lengths[l], ("--ratio", str(units), "--dummies", str(dummies))
                          + (guard if guarded else ())))
        for w, l, fingers, dummies in MOSCAPS:
            cases.append(("moscap", device, w, lengths[l], ("--fingers", str(fingers), "--dummies", str(dummies))))
    return list(dict.fromkeys(cases))


def squares(resistor, segments, length):
    """Squares whose segments each round to a body of `length` um."""
    width = float(resistor[-4:].replace("p", "."))
    return f"{length * segments / width:.4f}".rstrip("0").rstrip(".")


def passive_sizes():
    """(prim, device, options) of the MIM arrays, poly resistors, pseudo-resistors and RC sections."""
    cases = []

    # MIM ARRAYS
    # Each unit is drawn alone, and takes every split once across the four shapes.
    for index, unit in enumerate(UNITS):
        cases.append(("mimcap", MIM, ("--unit", str(unit), "--array", "1x1", "--split", "1")))
        for shape, arrays in enumerate(SHAPES):
            split = SPLITS[(index + shape) % len(SPLITS)]
            rail = ("--rail", "dummies") if arrays[split] == "10x10" else ()
            cases.append(("mimcap", MIM, ("--unit", str(unit), "--array", arrays[split], "--split", split) + rail))

    # Taller arrays of odd units
    cases.append(("mimcap", MIM, ("--unit", "14.365", "--array", "6x7", "--split", "1:2")))
    cases.append(("mimcap", MIM, ("--unit", "6.755", "--array", "4x8", "--split", "1")))

    # POLY RESISTORS
    # The long folded ones tie their tap to a rail of another name.
    for resistor in RESISTORS:
        folds = FOLDS[resistor[-4:]]
        for segments, length in [(1, length) for length in UNFOLDED] + [(folds, length) for length in FOLDED]:
            options = ("--dev", resistor, "--squares", squares(resistor, segments, length),
                       "--segments", str(segments))
            rail = ("--rail", "sub") if segments > 1 and length > LEAST else ()
            cases.append(("polyres", resistor, options + rail))

    # PSEUDO-RESISTORS
    # Every width, gate length and well tie once per kind, turned a step between kinds.
    for turn, (device, (shortest, longest)) in enumerate(PSEUDO_KINDS.items()):
        dimensions = [(0.42, shortest), (0.42, longest), (2, shortest), (2, longest)]
        for step, series in enumerate(SERIES):
            for tie, well in enumerate(WELLS):
                w, l = dimensions[(step + 2 * tie + turn) % len(dimensions)]
                cases.append(("pseudores", device, ("--dev", device, "--series", str(series), "--w", str(w),
                                                    "--l", str(l), "--well", well)))

    # RC SECTIONS
    for resistor, count, unit, array, length, plane in SECTIONS:
        options = ("--res", resistor, "--squares", str(count), "--unit", str(unit), "--array", array,
                   "--length", str(length))
        cases.append(("rcsection", resistor, options + (("--plane", "met1") if plane else ())))
    return list(dict.fromkeys(cases))


def sizes():
    """(prim, device, options), the pairs and mirrors first, in a fixed order."""
    cases = [(prim, device, ("--dev", device, "--w", str(w), "--l", str(l), *arrangement))
             for prim, device, w, l, arrangement in mos_sizes()]
    return cases + passive_sizes()


CONFIG = """kind = "analog"
kit = "sky130"
name = "sweep"

[library]
cells = {cells}
layout = "{out}/{{cell}}.gds"
schematic = "{out}/{{cell}}.spice"
lef = ["{out}/{{cell}}.lef"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wiggen", default=str(ROOT / "target" / "release" / "wiggen"))
    parser.add_argument("--out", default="build/sweep")
    args = parser.parse_args()
    if not Path(args.wiggen).is_file():
        sys.exit(f"size_sweep: {args.wiggen} is not built")

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    cases = sizes()
    cells, refused = [], []
    for index, (prim, device, options) in enumerate(cases):
        name = f"s{index}_{device}" if prim in ("diffpair", "mirror", "moscap") else f"s{index}_{prim}"
        command = [args.wiggen, "prim", prim, *options, "--name", name, "--out", str(out)]
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
        if done.returncode == 0:
            cells.append(name)
        else:
            message = done.stderr.strip() or f"exit status {done.returncode}"
            refused.append(f"{prim} {' '.join(options)}: {message}")

    config = CONFIG.format(cells=json.dumps(cells), out=args.out)
    (ROOT / f"{args.out}.toml").write_text(config)

    # COUNTS
    for prim in dict.fromkeys(case[0] for case in cases):
        print(f"{prim}: {sum(1 for case in cases if case[0] == prim)} sizes")
    for device in dict.fromkeys(case[1] for case in cases):
        print(f"{device}: {sum(1 for case in cases if case[1] == device)} sizes")
    print(f"{len(cells)} built, {len(refused)} refused; configuration {args.out}.toml")
    for line in refused:
        print(f"refused: {line}")
    sys.exit(1 if refused else 0)


if __name__ == "__main__":
    main()
