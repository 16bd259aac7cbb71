import math
import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

import pytest

from benchdeck import build_netlist, figures

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing" / "ota_1v2.toml"
REPORT = ROOT / "doc" / "sizing.md"
BENCHES = ROOT / "benches"
RUNS = ROOT / "build" / "tests" / "ota_compare"
VDD = 1.2
NOISE_HZ = 10e3

GBW_TOLERANCE = 0.15
XI1_FACTOR = 1.5
R2_NOISE_TOLERANCE = 0.30
SUPPLY_TOLERANCE = 0.10


# INPUTS

def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what}: {value!r} is not a positive number")
    return float(value)


def sizing_value(sizing, key):
    """The number at a dotted key of the sizing file, such as capacitors.miller.farads."""
    entry = sizing
    for part in key.split("."):
        if not isinstance(entry, dict) or part not in entry:
            raise ValueError(f"the sizing file has no {key}")
        entry = entry[part]
    return positive(entry, key)


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def report_value(text, section, row, column):
    """One entry of a table under the heading `## section` of the sizing report."""
    body = re.search(rf"(?ms)^## {re.escape(section)}\n(.*?)(?=^## |\Z)", text)
    if body is None:
        raise ValueError(f"the report has no section '{section}'")
    tables = re.findall(r"(?m)(?:^\|.*\n?)+", body[1])
    for table in tables:
        header, _, *rows = table.strip().split("\n")
        names = cells(header)
        if column not in names:
            continue
        for line in rows:
            entries = cells(line)
            if entries[0] == row:
                if len(entries) != len(names):
                    raise ValueError(f"{section}: row {row} has {len(entries)} entries for {len(names)} columns")
                entry = entries[names.index(column)]
                try:
                    number = float(entry)
                except ValueError:
                    raise ValueError(f"{section}: row {row}, column {column} holds '{entry}'") from None
                return positive(number, f"{section}: row {row}, column {column}")
        raise ValueError(f"{section}: the table of column {column} has no row {row}")
    raise ValueError(f"{section}: no table has a column {column}")


# COMPARISONS

def within(measured, predicted, tolerance):
    """True when `measured` lies within `tolerance` of `predicted`, as a fraction of `predicted`."""
    measured = positive(measured, "measured")
    predicted = positive(predicted, "predicted")
    return abs(measured - predicted) <= tolerance * predicted


def within_factor(first, second, factor):
    first = positive(first, "first")
    second = positive(second, "second")
    return max(first / second, second / first) <= factor


def gbw_agrees(unity_hz, gm1, cc):
    predicted = positive(gm1, "gm1") / (2 * math.pi * positive(cc, "Cc"))
    return within(unity_hz, predicted, GBW_TOLERANCE)


def xi1_agrees(corner_hz, ladder_hz):
    return within_factor(corner_hz, ladder_hz, XI1_FACTOR)


def r2_noise_agrees(spice_nv, sizing_nv):
    return within(spice_nv, sizing_nv, R2_NOISE_TOLERANCE)


def supply_agrees(idd, branches):
    return within(idd, branches, SUPPLY_TOLERANCE)


def input_referred(onoise, inoise, contributions):
    """Output noise densities of some generators, summed in power and referred to the input."""
    if not contributions:
        raise ValueError("no noise contribution was given")
    gain = positive(onoise, "onoise") / positive(inoise, "inoise")
    power = sum(positive(value, "contribution") ** 2 for value in contributions)
    return math.sqrt(power) / gain


# UNIT TESTS OF THE COMPARISONS

def test_gbw_bound():
    cc = 1.5e-12
    gm1 = 2 * math.pi * cc * 16e6
    for scale, agrees in [(1.0, True), (1.149, True), (1.151, False), (0.851, True), (0.849, False)]:
        assert gbw_agrees(16e6 * scale, gm1, cc) is agrees, scale


def test_xi1_factor_in_both_orders():
    for scale, agrees in [(1.0, True), (1.49, True), (1.51, False)]:
        assert xi1_agrees(300 * scale, 300) is agrees, scale
        assert xi1_agrees(300, 300 * scale) is agrees, scale


def test_r2_noise_bound():
    for scale, agrees in [(1.299, True), (1.301, False), (0.701, True), (0.699, False)]:
        assert r2_noise_agrees(9.65 * scale, 9.65) is agrees, scale


def test_supply_bound():
    for scale, agrees in [(1.099, True), (1.101, False), (0.901, True), (0.899, False)]:
        assert supply_agrees(80e-6 * scale, 80e-6) is agrees, scale


@pytest.mark.parametrize("bad", [0, -1.0, math.nan, math.inf, "16e6", None, True])
def test_comparisons_refuse_garbled_numbers(bad):
    for compare, good in [
        (gbw_agrees, (16e6, 150e-6, 1.5e-12)),
        (xi1_agrees, (300.0, 300.0)),
        (r2_noise_agrees, (9.0, 9.0)),
        (supply_agrees, (80e-6, 80e-6)),
    ]:
        for place in range(len(good)):
            args = list(good)
            args[place] = bad
            with pytest.raises(ValueError):
                compare(*args)


def test_input_referred_sums_power():
    assert input_referred(2e-5, 2e-8, [3e-6, 4e-6]) == pytest.approx(5e-9)
    with pytest.raises(ValueError):
        input_referred(2e-5, 2e-8, [])
    with pytest.raises(ValueError):
        input_referred(2e-5, 0, [3e-6])


# UNIT TESTS OF THE READERS

def edited_section(text, section, pattern, replacement):
    head, heading, rest = text.partition(f"## {section}\n")
    body, mark, tail = rest.partition("\n## ")
    edited, count = re.subn(pattern, replacement, body, count=1)
    assert heading and count == 1, (section, pattern)
    return head + heading + edited + mark + tail


READINGS = [("Offset loop", "tt", "ξ1 (Hz)"), ("Noise at 10 kHz", "r2", "tt")]


@pytest.mark.parametrize("section, row, column", READINGS)
def test_report_reads_its_tables(section, row, column):
    assert report_value(REPORT.read_text(), section, row, column) > 0


@pytest.mark.parametrize("section, row, column", READINGS)
def test_report_without_row_fails(section, row, column):
    text = edited_section(REPORT.read_text(), section, rf"(?m)^\| {row} \|.*\n", "")
    with pytest.raises(ValueError):
        report_value(text, section, row, column)


@pytest.mark.parametrize("section, row, column", READINGS)
def test_report_with_garbled_entry_fails(section, row, column):
    def garbled(found):
        return "| " + " | ".join([row] + ["n/a"] * (len(cells(found[0])) - 1)) + " |"

    text = edited_section(REPORT.read_text(), section, rf"(?m)^\| {row} \|.*$", garbled)
    with pytest.raises(ValueError):
        report_value(text, section, row, column)


def test_report_without_section_or_column_fails():
    text = REPORT.read_text()
    with pytest.raises(ValueError):
        report_value(text.replace("## Offset loop\n", "## Loop\n"), "Offset loop", "tt", "ξ1 (Hz)")
    with pytest.raises(ValueError):
        report_value(text, "Offset loop", "tt", "ξ0 (Hz)")


KEYS = ["capacitors.miller.farads", "currents.total"]


@pytest.mark.parametrize("key", KEYS)
def test_sizing_reads_its_keys(key):
    assert sizing_value(tomllib.loads(SIZING.read_text()), key) > 0


def edited_sizing(key, value):
    """The sizing file with the entry at `key` replaced by `value`, or deleted for None."""
    sizing = tomllib.loads(SIZING.read_text())
    *path, last = key.split(".")
    entry = sizing
    for part in path:
        entry = entry[part]
    assert last in entry, key
    if value is None:
        del entry[last]
    else:
        entry[last] = value
    return sizing


@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("value", [None, "abc", 0, -1.0])
def test_sizing_with_missing_or_garbled_key_fails(key, value):
    with pytest.raises(ValueError):
        sizing_value(edited_sizing(key, value), key)


GOOD_RUN = "gm1 = 1.608e-04\nunity_hz = 1.394621e+07\n"


@pytest.mark.parametrize("text", [
    "unity_hz = 1.394621e+07\n",
    "gm1 = 1.608e-04x\nunity_hz = 1.394621e+07\n",
    "gm1 = \nunity_hz = 1.394621e+07\n",
    "gm1 = nan\nunity_hz = 1.394621e+07\n",
    GOOD_RUN + "gm1 = 1.608e-04\n",
    GOOD_RUN + "Error: measure  unity_hz  when(WHEN) : out of interval\n",
    "",
])
def test_run_without_figure_fails(text):
    with pytest.raises(ValueError):
        figures(text, "gm1", "unity_hz")


def test_run_figures_read():
    assert figures(GOOD_RUN, "gm1", "unity_hz") == {"gm1": 1.608e-4, "unity_hz": 1.394621e7}


# NETLIST

def subcircuits(text):
    """The instance lines of every subcircuit of a netlist, by name."""
    found = {}
    for name, body in re.findall(r"(?ms)^\.subckt (\S+)[^\n]*\n(.*?)^\.ends\b", text):
        found[name] = [line for line in body.split("\n") if line.startswith("X")]
    return found


def kit_devices(lines, prefix):
    """Name and ngspice model of each kit device among `lines` whose instance name starts with `prefix`."""
    devices = []
    for line in lines:
        words = line.split()
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if words[0].startswith(prefix) and model:
            devices.append((words[0].lower(), f"m{model.lower()}"))
    return devices


def instances_of(lines, cell):
    return [line.split()[0].lower() for line in lines if line.split()[-1] == cell]


def cell_of(lines, instance):
    found = [line.split()[-1] for line in lines if line.split()[0] == instance]
    assert len(found) == 1, f"fdsfi_ota has {len(found)} instances {instance}"
    return found[0]


def pair_side_a(netlist):
    """The @-vectors of gm for the input pair's fingers on side A."""
    cells_by_name = subcircuits(netlist)
    pair = cells_by_name[cell_of(cells_by_name["fdsfi_ota"], "Xpair")]
    fingers = kit_devices(pair, "XA")
    assert fingers, "the input pair has no fingers XA"
    return [f"@m.xdut.xpair.{finger}.{model}[gm]" for finger, model in fingers]


def r2_noise_vectors(netlist, length):
    """The noise vector of every device of the R2 pseudo-resistors of both filters."""
    cells_by_name = subcircuits(netlist)
    top = cells_by_name["fdsfi_ota"]
    cell = cell_of(top, "Xr2p")
    units = cells_by_name[cell]
    assert sorted(instances_of(top, cell)) == ["xr2n", "xr2p"], instances_of(top, cell)
    for line in units:
        assert float(re.search(r"\bl=(\S+)", line)[1]) == pytest.approx(length), line
    return [
        f"onoise.m.xdut.{instance}.{device}.{model}"
        for instance in instances_of(top, cell)
        for device, model in kit_devices(units, "X")
    ]


# RUNS

@pytest.fixture(scope="module")
def sizing():
    return tomllib.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def netlist():
    RUNS.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="netlist-", dir=RUNS) as name:
        yield build_netlist(Path(name), ["block", "fdsfi-ota", "--sizing", SIZING], "fdsfi_ota")


@pytest.fixture
def folder(request):
    RUNS.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"{request.node.name[:40]}-", dir=RUNS) as name:
        yield Path(name)


def drive(bench):
    """The sources, OTA and loads of a bench deck, everything between its title and its control block."""
    text = (BENCHES / f"{bench}.sp").read_text()
    head, found, _ = text.partition("\n.control\n")
    assert found, f"{bench}.sp has no control block"
    return head.split("\n", 1)[1]


def run(deck, folder, netlist):
    """Everything that ngspice prints for a deck on the OTA at tt, 1.2 V and 27 C, one thread."""
    title, *rest = deck.split("\n")
    models = f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt"
    prelude = [title, models, f".param vdd={VDD}", ".temp 27", ".options gmin=1e-15", netlist]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "deck.sp").write_text("\n".join(prelude + rest))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr


# The peak search and both crossings follow the ac bench. A crossing that is not found leaves its
# vector at -1, which the comparison refuses.
GAIN_CONTROL = """
.control
set num_threads=1
op
let gm1 = {gm1}
print gm1

ac dec 100 10m 1g
let gain = db(v(outp) - v(outn))
let count = length(gain)
let index = 1
let top = 0
while index < count
  if gain[index] > gain[top]
    let top = index
  end
  let index = index + 1
end
let from_peak = gain - gain[top]
let peak_hz = real(frequency[top])
set peak_hz = "$&peak_hz"

let corner_hz = -1
let unity_hz = -1
meas ac corner_hz when from_peak=-3.0103 rise=last to=$peak_hz
meas ac unity_hz when gain=0 fall=1 from=$peak_hz
print corner_hz unity_hz
.endc

.end
"""

NOISE_CONTROL = """
.control
set num_threads=1
noise v(outp, outn) vdiff lin 1 {hz} {hz} 1
setplot noise1
print onoise_spectrum inoise_spectrum
{prints}
.endc

.end
"""


@pytest.fixture(scope="module")
def gain_run(netlist):
    RUNS.mkdir(parents=True, exist_ok=True)
    title = "* fdsfi_ota gm of the input pair at the operating point and open-loop differential gain\n"
    deck = title + drive("ac") + GAIN_CONTROL.format(gm1=" + ".join(pair_side_a(netlist)))
    with tempfile.TemporaryDirectory(prefix="gain-", dir=RUNS) as name:
        return figures(run(deck, Path(name), netlist), "gm1", "corner_hz", "unity_hz")


# SIMULATION AGAINST THE SIZING

def test_gbw_against_gm1_over_cc(gain_run, sizing):
    cc = sizing_value(sizing, "capacitors.miller.farads")
    predicted = gain_run["gm1"] / (2 * math.pi * cc)
    print(f"unity-gain frequency {gain_run['unity_hz'] / 1e6:.4g} MHz, gm1/(2 pi Cc) {predicted / 1e6:.4g} MHz "
          f"(gm1 {gain_run['gm1'] * 1e6:.4g} uS, Cc {cc * 1e12:.4g} pF)")
    assert gbw_agrees(gain_run["unity_hz"], gain_run["gm1"], cc), (gain_run, cc)


def test_xi1_against_ladder(gain_run):
    ladder = report_value(REPORT.read_text(), "Offset loop", "tt", "ξ1 (Hz)")
    print(f"lower corner {gain_run['corner_hz']:.4g} Hz, ladder estimate {ladder:.4g} Hz")
    assert xi1_agrees(gain_run["corner_hz"], ladder), (gain_run, ladder)


def test_r2_noise_against_sizing(folder, netlist, sizing):
    vectors = r2_noise_vectors(netlist, sizing_value(sizing, "pseudores.r2.l"))
    prints = "\n".join(f"print {vector}" for vector in vectors)
    title = "* fdsfi_ota output noise of each R2 pseudo-resistor at 10 kHz\n"
    deck = title + drive("noise") + NOISE_CONTROL.format(hz=f"{NOISE_HZ:g}", prints=prints)
    values = figures(run(deck, folder, netlist), "onoise_spectrum", "inoise_spectrum", *vectors)
    measured = input_referred(values["onoise_spectrum"], values["inoise_spectrum"], [values[v] for v in vectors]) * 1e9
    predicted = report_value(REPORT.read_text(), "Noise at 10 kHz", "r2", "tt")
    print(f"R2 term from .noise {measured:.4g} nV/rtHz, sizing {predicted:.4g} nV/rtHz, "
          f"total {values['inoise_spectrum'] * 1e9:.4g} nV/rtHz")
    assert r2_noise_agrees(measured, predicted), (measured, predicted)


def test_supply_current_against_branches(folder, netlist, sizing):
    deck = (BENCHES / "op.sp").read_text()
    idd = figures(run(deck, folder, netlist), "idd_ua")["idd_ua"] * 1e-6
    total = sizing_value(sizing, "currents.total")
    print(f"supply current {idd * 1e6:.4g} uA, sum of the branches {total * 1e6:.4g} uA")
    assert supply_agrees(idd, total), (idd, total)
