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


def sizes():
    """(prim, device, w, l, arrangement), each once, in a fixed order. The arrangement is the rest of
    the command line: fingers, pattern and dummies of a pair, or ratio and dummies of a mirror, and
    the guard ring where one is asked."""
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
    return list(dict.fromkeys(cases))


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
    cells, refused = [], []
    for index, (prim, device, w, l, arrangement) in enumerate(sizes()):
        name = f"s{index}_{device}"
        command = [args.wiggen, "prim", prim, "--dev", device, "--w", str(w), "--l", str(l), *arrangement,
                   "--name", name, "--out", str(out)]
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
        if done.returncode == 0:
            cells.append(name)
        else:
            refused.append(f"{prim} {device} W {w} L {l} {' '.join(arrangement)}: {done.stderr.strip()}")

    config = CONFIG.format(cells=json.dumps(cells), out=args.out)
    (ROOT / f"{args.out}.toml").write_text(config)
    per_kind = {device: sum(1 for case in sizes() if case[1] == device) for device in KINDS}
    for device, count in per_kind.items():
        print(f"{device}: {count} sizes")
    print(f"{len(cells)} built, {len(refused)} refused; configuration {args.out}.toml")
    for line in refused:
        print(f"refused: {line}")
    sys.exit(1 if refused else 0)


if __name__ == "__main__":
    main()
