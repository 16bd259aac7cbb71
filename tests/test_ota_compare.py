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
MIDBAND_DB = 0.2
QUIET_LOOP = 0.01
A2CM_TOLERANCE = 0.10
T0_FACTOR = 1.5
VOD_TOLERANCE = 0.01
VOD_FLOOR_MV = 1e-3
OFFSET_GAIN_DB = 0.1
PAIR_LEVEL_TOLERANCE = 0.10


# INPUTS

def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what}: {value!r} is not a positive number")
    return float(value)


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what}: {value!r} is not a finite number")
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


def midband_agrees(bench_gain, closed_gain, loop_gain):
    """Both gains as magnitudes, the closed one read where the offset loop's gain is `loop_gain`."""
    if positive(loop_gain, "|T|") >= QUIET_LOOP:
        raise ValueError(f"|T| = {loop_gain:g} is not below {QUIET_LOOP:g}")
    return within_factor(bench_gain, closed_gain, 10 ** (MIDBAND_DB / 20))


def a2cm_agrees(probe_gain, impedance_gain):
    return within(probe_gain, impedance_gain, A2CM_TOLERANCE)


def t0_agrees(os_t0, sizing_t0):
    return within_factor(os_t0, sizing_t0, T0_FACTOR)


def pair_level_agrees(spice_v, sizing_v):
    return within(spice_v, sizing_v, PAIR_LEVEL_TOLERANCE)


def vod_agrees(offset_mv, op_mv):
    """True when two DC differential outputs differ by no more than 1% of the larger or 1 uV, whichever is wider."""
    offset_mv = finite(offset_mv, "offset deck vod")
    op_mv = finite(op_mv, "op bench vod")
    bound = max(VOD_TOLERANCE * max(abs(offset_mv), abs(op_mv)), VOD_FLOOR_MV)
    return abs(offset_mv - op_mv) <= bound


def offset_gain_db(offset_uv, vod_mv):
    """The opened midband gain that the offset deck divided its DC output by."""
    offset_uv = finite(offset_uv, "offset_uv")
    vod_mv = finite(vod_mv, "vod_mv")
    if offset_uv == 0:
        raise ValueError("offset_uv is zero and gives no gain")
    return 20 * math.log10(positive(vod_mv * 1e3 / offset_uv, "vod_mv * 1e3 / offset_uv"))


def offset_gain_agrees(offset_db, ac_db):
    return abs(finite(offset_db, "offset deck gain") - finite(ac_db, "ac bench gain")) <= OFFSET_GAIN_DB


def input_referred(onoise, inoise, contributions):
    """Output noise densities of some generators, summed in power and referred to the input."""
    if not contributions:
        raise ValueError("no noise contribution was given")
    gain = positive(onoise, "onoise") / positive(inoise, "inoise")
    power = sum(positive(value, "contribution") ** 2 for value in contributions)
    return math.sqrt(power) / gain


def inserted(deck, anchor, lines):
    """The deck with `lines` placed after its one line `anchor`."""
    found = deck.split("\n")
    if found.count(anchor) != 1:
        raise ValueError(f"the deck has {found.count(anchor)} lines '{anchor.strip()}'")
    place = found.index(anchor) + 1
    return "\n".join(found[:place] + lines + found[place:])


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


def test_pair_level_bound():
    for scale, agrees in [(1.099, True), (1.101, False), (0.901, True), (0.899, False)]:
        assert pair_level_agrees(0.35 * scale, 0.35) is agrees, scale


def test_midband_bound_in_both_orders():
    closed = 891.0
    for excess_db, agrees in [(0.0, True), (0.199, True), (0.201, False)]:
        bench = closed * 10 ** (excess_db / 20)
        assert midband_agrees(bench, closed, 0.005) is agrees, excess_db
        assert midband_agrees(closed, bench, 0.005) is agrees, excess_db


def test_midband_needs_a_quiet_offset_loop():
    assert midband_agrees(891.0, 891.0, 0.0099)
    with pytest.raises(ValueError):
        midband_agrees(891.0, 891.0, 0.01)


def test_a2cm_bound():
    for scale, agrees in [(1.0, True), (1.099, True), (1.101, False), (0.901, True), (0.899, False)]:
        assert a2cm_agrees(10.4 * scale, 10.4) is agrees, scale


def test_t0_factor_in_both_orders():
    for scale, agrees in [(1.0, True), (1.49, True), (1.51, False)]:
        assert t0_agrees(93.7 * scale, 93.7) is agrees, scale
        assert t0_agrees(93.7, 93.7 * scale) is agrees, scale


@pytest.mark.parametrize("bad", [0, -1.0, math.nan, math.inf, "16e6", None, True])
def test_comparisons_refuse_garbled_numbers(bad):
    for compare, good in [
        (gbw_agrees, (16e6, 150e-6, 1.5e-12)),
        (xi1_agrees, (300.0, 300.0)),
        (r2_noise_agrees, (9.0, 9.0)),
        (supply_agrees, (80e-6, 80e-6)),
        (midband_agrees, (891.0, 891.0, 0.005)),
        (a2cm_agrees, (10.4, 10.4)),
        (t0_agrees, (75.0, 93.7)),
        (pair_level_agrees, (0.37, 0.35)),
    ]:
        refuses_each_place(compare, good, bad)


def refuses_each_place(compare, good, bad):
    """`compare` must refuse `bad` in place of each of its good arguments."""
    for place in range(len(good)):
        args = list(good)
        args[place] = bad
        with pytest.raises(ValueError):
            compare(*args)


def test_vod_bound_in_both_orders():
    for scale, agrees in [(1.0, True), (1.0100, True), (1.0102, False), (0.9901, True), (0.9899, False)]:
        assert vod_agrees(-5.0 * scale, -5.0) is agrees, scale
        assert vod_agrees(-5.0, -5.0 * scale) is agrees, scale


def test_vod_floor_in_both_orders():
    for offset_mv, op_mv, agrees in [
        (0.02099, 0.02, True), (0.02101, 0.02, False), (0.0004, -0.0005, True), (0.0006, -0.0005, False),
    ]:
        assert vod_agrees(offset_mv, op_mv) is agrees, (offset_mv, op_mv)
        assert vod_agrees(op_mv, offset_mv) is agrees, (offset_mv, op_mv)


def test_vod_of_opposite_signs_fails():
    assert not vod_agrees(5.0, -5.0)


def test_offset_gain_reads_vod_over_offset():
    assert offset_gain_db(9.90197, 9.90197) == pytest.approx(60.0)
    assert offset_gain_db(-1.234, -1.234e-3) == pytest.approx(0.0)


@pytest.mark.parametrize("offset_uv, vod_mv", [(0.0, 1.0), (0.0, 0.0), (1.0, 0.0), (-1.0, 1.0), (1.0, -1.0)])
def test_offset_gain_needs_one_sign(offset_uv, vod_mv):
    with pytest.raises(ValueError):
        offset_gain_db(offset_uv, vod_mv)


def test_offset_gain_bound_in_both_orders():
    for excess_db, agrees in [(0.0, True), (0.099, True), (0.101, False), (-0.099, True), (-0.101, False)]:
        assert offset_gain_agrees(58.97 + excess_db, 58.97) is agrees, excess_db
        assert offset_gain_agrees(58.97, 58.97 + excess_db) is agrees, excess_db


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "5.0", None, True])
def test_offset_comparisons_refuse_garbled_numbers(bad):
    for compare, good in [
        (vod_agrees, (-5.0, -5.0)),
        (offset_gain_db, (9.9, 9.9)),
        (offset_gain_agrees, (58.97, 58.97)),
    ]:
        refuses_each_place(compare, good, bad)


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


@pytest.mark.parametrize("deck", ["a\nb\n", "a\n  meas ac x\nb\n  meas ac x\n", "a\n  meas ac x \nb\n"])
def test_insertion_without_its_one_anchor_fails(deck):
    with pytest.raises(ValueError):
        inserted(deck, "  meas ac x", ["print x"])


def test_insertion_follows_its_anchor():
    deck = inserted("a\n  meas ac x\nb", "  meas ac x", ["print x", "print y"])
    assert deck == "a\n  meas ac x\nprint x\nprint y\nb"


def test_loopgain_bench_holds_its_anchors():
    lines = (BENCHES / "loopgain.sp").read_text().split("\n")
    for anchor in [OFFSET_ANCHOR, A2CM_ANCHOR]:
        assert lines.count(anchor) == 1, anchor


def test_op_bench_holds_its_anchor():
    assert (BENCHES / "op.sp").read_text().split("\n").count(OP_ANCHOR) == 1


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


GM1_CONTROL = """
.control
set num_threads=1
op
let gm1 = {gm1}
print gm1
.endc

.end
"""

# The second sweep repeats the ac bench's break of the offset loop to give the forward gain at the
# same frequency.
CLOSED_CONTROL = """
.control
set num_threads=1
ac lin 1 {hz} {hz}
let closed_gain = mag(v(outp) - v(outn))
print closed_gain

alter @lbreakp[inductance] = 1e15
alter @lbreakn[inductance] = 1e15
alter @cbreakp[capacitance] = 1
alter @cbreakn[capacitance] = 1
ac lin 1 {hz} {hz}
let opened_gain = mag(v(outp) - v(outn))
print opened_gain
.endc

.end
"""

# The loopgain bench's own loop vectors are read where each anchor line has found its crossing, so a
# loop without one prints none of these figures.
OFFSET_ANCHOR = "  meas ac os_crossing_hz when loop_mag=1 fall=1"
OFFSET_LINES = [
    f"  let quiet = (loop_mag lt {QUIET_LOOP}) * (real(frequency) gt os_crossing_hz)",
    "  let os_quiet_hz = vecmin(real(frequency) + 1e30 * (1 - quiet))",
    "  set quiet_hz = \"$&os_quiet_hz\"",
    "  meas ac os_quiet_t find loop_mag at=$quiet_hz",
    "  print os_crossing_hz os_quiet_hz os_quiet_t",
]
A2CM_ANCHOR = "  meas ac a2cm_crossing_hz when loop_mag=1 fall=1"
A2CM_LINES = [
    "  meas ac a2cm_10hz_t find loop_mag at=10",
    "  meas ac a2cm_100hz_t find loop_mag at=100",
    "  print a2cm_10hz_t a2cm_100hz_t",
    "  let a2cm_tenth_hz = a2cm_crossing_hz / 10",
    "  let a2cm_hundredth_hz = a2cm_crossing_hz / 100",
    "  set tenth_hz = \"$&a2cm_tenth_hz\"",
    "  set hundredth_hz = \"$&a2cm_hundredth_hz\"",
    "  meas ac a2cm_tenth_t find loop_mag at=$tenth_hz",
    "  meas ac a2cm_hundredth_t find loop_mag at=$hundredth_hz",
    "  print a2cm_crossing_hz a2cm_tenth_hz a2cm_hundredth_hz a2cm_tenth_t a2cm_hundredth_t",
]

OP_ANCHOR = "print idd_ua vocm_err_mv level_err_mv"
OP_LINES = ["let vod_mv = (v(outp) - v(outn)) * 1e3", "let pair_vds_v = v(xdut.ps) - v(xdut.xa)",
            "let pair_vsb_v = v(vdd) - v(xdut.ps)", "print vod_mv pair_vds_v pair_vsb_v"]

JOINED_A2CM = " a2cm a2cm fdsfi_ota"
BROKEN_A2CM = " a2co a2ci fdsfi_ota"

# The first sweep has A2's CM loop joined and the second opens it at AC, as the ac bench opens the
# offset loop. Equal currents into a2p and a2n drive only the common mode, and the loop gain is
# Z_open / Z_closed - 1. Both sweeps take one point a decade, because under ngbehavior=hsa an
# ac lin 2 sweep gives a single point.
IMPEDANCE_PART = """
* A2 CM LOOP BREAK
Lbreak a2co a2ci 1e-12
Cbreak a2ci vss 1e-18
Iinjectp 0 a2p dc 0 ac 1
Iinjectn 0 a2n dc 0 ac 1
"""

IMPEDANCE_CONTROL = """
.control
set num_threads=1
ac dec 1 {low} {high}
let closed = (v(a2p) + v(a2n)) / 2
set closed_plot = $curplot

alter @lbreak[inductance] = 1e15
alter @cbreak[capacitance] = 1
ac dec 1 {low} {high}
let opened = (v(a2p) + v(a2n)) / 2
let loop_mag = mag(opened / {{$closed_plot}}.closed - 1)
let closed_ohms = mag({{$closed_plot}}.closed)
let opened_ohms = mag(opened)
let z_low_hz = real(frequency[0])
let z_high_hz = real(frequency[1])
let z_low_t = loop_mag[0]
let z_high_t = loop_mag[1]
let z_low_closed = closed_ohms[0]
let z_high_closed = closed_ohms[1]
let z_low_opened = opened_ohms[0]
let z_high_opened = opened_ohms[1]
print z_low_hz z_low_t z_low_closed z_low_opened
print z_high_hz z_high_t z_high_closed z_high_opened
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


def module_run(deck, prefix, netlist):
    RUNS.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=prefix, dir=RUNS) as name:
        return run(deck, Path(name), netlist)


@pytest.fixture(scope="module")
def ac_run(netlist):
    return figures(module_run((BENCHES / "ac.sp").read_text(), "ac-", netlist), "gain_db", "ugf_mhz", "xi1_hz")


@pytest.fixture(scope="module")
def gm1(netlist):
    title = "* fdsfi_ota gm of the input pair at the operating point of the ac bench\n"
    deck = title + drive("ac") + GM1_CONTROL.format(gm1=" + ".join(pair_side_a(netlist)))
    return figures(module_run(deck, "gm1-", netlist), "gm1")["gm1"]


@pytest.fixture(scope="module")
def loopgain_run(netlist):
    deck = (BENCHES / "loopgain.sp").read_text()
    deck = inserted(deck, OFFSET_ANCHOR, OFFSET_LINES)
    deck = inserted(deck, A2CM_ANCHOR, A2CM_LINES)
    return module_run(deck, "loopgain-", netlist)


# SIMULATION AGAINST THE SIZING

def test_gbw_against_gm1_over_cc(ac_run, gm1, sizing):
    cc = sizing_value(sizing, "capacitors.miller.farads")
    unity_hz = ac_run["ugf_mhz"] * 1e6
    predicted = gm1 / (2 * math.pi * cc)
    print(f"unity-gain frequency {unity_hz / 1e6:.4g} MHz, gm1/(2 pi Cc) {predicted / 1e6:.4g} MHz "
          f"(gm1 {gm1 * 1e6:.4g} uS, Cc {cc * 1e12:.4g} pF)")
    assert gbw_agrees(unity_hz, gm1, cc), (ac_run, gm1, cc)


def test_xi1_against_ladder(ac_run):
    ladder = report_value(REPORT.read_text(), "Offset loop", "tt", "ξ1 (Hz)")
    print(f"lower corner {ac_run['xi1_hz']:.4g} Hz, ladder estimate {ladder:.4g} Hz")
    assert xi1_agrees(ac_run["xi1_hz"], ladder), (ac_run, ladder)


def test_t0_against_sizing(loopgain_run):
    os_t0 = figures(loopgain_run, "os_t0")["os_t0"]
    sizing_t0 = report_value(REPORT.read_text(), "Offset loop", "tt", "T0")
    print(f"offset loop gain at 10 mHz {os_t0:.4g}, sizing T0 {sizing_t0:.4g}")
    assert t0_agrees(os_t0, sizing_t0), (os_t0, sizing_t0)


# SIMULATION AGAINST SIMULATION

@pytest.fixture(scope="module")
def quiet_run(loopgain_run, netlist):
    """The differential gain joined and opened where the offset loop's |T| first falls below 0.01."""
    probe = figures(loopgain_run, "os_crossing_hz", "os_quiet_hz", "os_quiet_t")
    title = "* fdsfi_ota differential gain with the offset loop joined and opened at one frequency\n"
    deck = title + drive("ac") + CLOSED_CONTROL.format(hz=f"{probe['os_quiet_hz']:.7g}")
    return probe, figures(module_run(deck, "quiet-", netlist), "closed_gain", "opened_gain")


# Listed miss. At tt the offset loop's |T| first falls below 0.01 near 3.9 kHz, where the main
# amplifier's pole near 11 kHz already takes about 0.6 dB off the forward gain (61.56 dB with the
# offset loop opened, against the ac bench's 62.20 dB). The closed gain there is 61.59 dB, so this
# comparison fails by that roll-off and not by the offset loop.
@pytest.mark.xfail(strict=True, reason="listed miss: the forward gain has rolled off 0.6 dB where |T| < 0.01")
def test_midband_gain_against_closed_loop(ac_run, quiet_run):
    probe, gains = quiet_run
    bench_gain = 10 ** (ac_run["gain_db"] / 20)
    closed_db = 20 * math.log10(gains["closed_gain"])
    print(f"offset loop |T| {probe['os_quiet_t']:.3g} at {probe['os_quiet_hz']:.4g} Hz "
          f"(crossing {probe['os_crossing_hz']:.4g} Hz), ac bench midband gain {ac_run['gain_db']:.4f} dB, "
          f"closed loop {closed_db:.4f} dB, opened loop there {20 * math.log10(gains['opened_gain']):.4f} dB")
    assert midband_agrees(bench_gain, gains["closed_gain"], probe["os_quiet_t"]), (ac_run, probe, gains)


# Where the offset loop no longer acts, the ac bench's opened sweep must give the joined gain.
def test_opened_gain_against_closed_loop(quiet_run):
    probe, gains = quiet_run
    print(f"at {probe['os_quiet_hz']:.4g} Hz (|T| {probe['os_quiet_t']:.3g}): joined "
          f"{20 * math.log10(gains['closed_gain']):.4f} dB, opened {20 * math.log10(gains['opened_gain']):.4f} dB")
    assert midband_agrees(gains["opened_gain"], gains["closed_gain"], probe["os_quiet_t"]), (probe, gains)


@pytest.fixture(scope="module")
def offset_run(netlist):
    return figures(module_run((BENCHES / "offset.sp").read_text(), "offset-", netlist), "offset_uv", "vod_mv")


# The offset deck takes its DC output from the operating point of its sweep, where the loop breaks
# are shorts and opens, so it must read the op bench's output.
@pytest.fixture(scope="module")
def op_run(netlist):
    deck = inserted((BENCHES / "op.sp").read_text(), OP_ANCHOR, OP_LINES)
    return figures(module_run(deck, "op-", netlist), "vod_mv", "pair_vds_v", "pair_vsb_v")


def test_offset_vod_against_op(offset_run, op_run):
    op_mv = op_run["vod_mv"]
    print(f"DC differential output: offset deck {offset_run['vod_mv']:.7g} mV, op bench {op_mv:.7g} mV "
          f"(offset {offset_run['offset_uv']:.7g} uV)")
    assert vod_agrees(offset_run["vod_mv"], op_mv), (offset_run, op_mv)


# The offset deck finds the opened gain's peak on ten points a decade from 1 Hz to 100 kHz, and the ac
# bench on fifty from 10 mHz to 1 GHz.
def test_offset_gain_against_ac(offset_run, ac_run):
    gain_db = offset_gain_db(offset_run["offset_uv"], offset_run["vod_mv"])
    print(f"opened midband gain: offset deck {gain_db:.4f} dB, ac bench {ac_run['gain_db']:.4f} dB")
    assert offset_gain_agrees(gain_db, ac_run["gain_db"]), (offset_run, ac_run)


def impedance_run(folder, netlist, low_hz, high_hz):
    """A2's common-mode loop gain as Z_open / Z_closed - 1 at two frequencies a decade or more apart."""
    head = drive("op")
    assert head.count(JOINED_A2CM) == 1, "the op bench does not join a2co to a2ci on its instance line"
    title = "* fdsfi_ota common-mode impedance of A2's outputs with its CM loop joined and opened\n"
    control = IMPEDANCE_CONTROL.format(high=f"{high_hz:.7g}", low=f"{low_hz:.7g}")
    deck = title + head.replace(JOINED_A2CM, BROKEN_A2CM) + IMPEDANCE_PART + control
    names = [f"z_{step}_{figure}" for step in ["high", "low"] for figure in ["hz", "t", "closed", "opened"]]
    return figures(run(deck, folder, netlist), *names)


# Listed miss. Opened this way, a2co floats, so A2's outputs lose the load of the bridges in series
# with the sink gates (about 32 fF) and Z_open reads high. At tt the comparison fails by that at
# 3.5 MHz (16.7 against the probe's 9.55). Two decades lower the two differ by the sinks' Cgd (about
# 0.2 fF a side): joined, the drains swing about 90 times as far as the gates and the Miller
# capacitance loads a2co, which the opened sweep does not see (70.6 against 50.1). On the netlist of
# commit 89a5575, 32 fF added on a2co in the opened sweep brought the first point to the probe's
# figure and left the second apart.
@pytest.mark.xfail(strict=True, reason="listed miss: the opened sweep takes the sinks' gate and Miller load off a2co")
def test_a2cm_loop_against_impedance(loopgain_run, folder, netlist):
    names = ["a2cm_crossing_hz", "a2cm_tenth_hz", "a2cm_hundredth_hz", "a2cm_tenth_t", "a2cm_hundredth_t"]
    probe = figures(loopgain_run, *names)
    impedance = impedance_run(folder, netlist, probe["a2cm_hundredth_hz"], probe["a2cm_tenth_hz"])
    steps = [("tenth", "high"), ("hundredth", "low")]
    for step, side in steps:
        assert impedance[f"z_{side}_hz"] == pytest.approx(probe[f"a2cm_{step}_hz"], rel=1e-6), (probe, impedance)

    print(f"A2 CM loop crossing {probe['a2cm_crossing_hz'] / 1e6:.4g} MHz")
    for step, side in steps:
        print(f"at {probe[f'a2cm_{step}_hz'] / 1e6:.4g} MHz: probe |T| {probe[f'a2cm_{step}_t']:.4g}, "
              f"|Z_open / Z_closed - 1| {impedance[f'z_{side}_t']:.4g} "
              f"(Z_closed {impedance[f'z_{side}_closed'] / 1e3:.4g} kohm, "
              f"Z_open {impedance[f'z_{side}_opened'] / 1e3:.4g} kohm)")
    agreements = [a2cm_agrees(probe[f"a2cm_{step}_t"], impedance[f"z_{side}_t"]) for step, side in steps]
    assert all(agreements), (probe, impedance)


# At 10 Hz and 100 Hz the load on a2co is below 1% of the sense resistance, so the opening changes
# nothing but the loop, and the two methods must agree on the loop's gain.
def test_a2cm_loop_against_impedance_below_its_poles(loopgain_run, folder, netlist):
    probe = figures(loopgain_run, "a2cm_10hz_t", "a2cm_100hz_t")
    impedance = impedance_run(folder, netlist, 10, 100)
    assert impedance["z_low_hz"] == pytest.approx(10) and impedance["z_high_hz"] == pytest.approx(100)
    for step, hz in [("low", 10), ("high", 100)]:
        print(f"at {hz} Hz: probe |T| {probe[f'a2cm_{hz}hz_t']:.4g}, |Z_open / Z_closed - 1| {impedance[f'z_{step}_t']:.4g}")
    assert a2cm_agrees(probe["a2cm_10hz_t"], impedance["z_low_t"]), (probe, impedance)
    assert a2cm_agrees(probe["a2cm_100hz_t"], impedance["z_high_t"]), (probe, impedance)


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


# The sizing solves the input pair's source with the body effect of its well on vdd. Without that effect
# it puts the pair's drain-source voltage at 0.265 V at tt, outside the bound.
def test_pair_levels_against_sizing(op_run):
    from sizing import design
    from sizing.kit import Kit

    kit = Kit(ROOT / "sizing" / "tables")
    block = design.size(design.read_targets(ROOT / "sizing" / "targets.toml"), kit, hold_t0=False)
    predicted = design.figures(block, kit, "tt", quick=True)
    print(f"input pair at tt: VDS {op_run['pair_vds_v']:.4f} V against the sizing's {predicted['pair_vds']:.4f} V, "
          f"VSB {op_run['pair_vsb_v']:.4f} V against {predicted['pair_vsb']:.4f} V")
    assert pair_level_agrees(op_run["pair_vds_v"], predicted["pair_vds"]), (op_run, predicted["pair_vds"])
    assert pair_level_agrees(op_run["pair_vsb_v"], predicted["pair_vsb"]), (op_run, predicted["pair_vsb"])
