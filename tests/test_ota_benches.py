import math
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from benchdeck import figures

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STANDIN = ROOT / "tests" / "cases" / "benches" / "fdsfi_ota.spice"
RUNS = ROOT / "build" / "tests" / "ota_benches"
VDD = 1.2
LOAD = 1e-12
KELVIN = 300.15
BOLTZMANN = 1.380649e-23
REJECTION_CAP_DB = 200
INSTANCE = "Xdut vdd vss inp inn outp outn vcm cmo cmi a2p a2n fip fin a2co a2ci fdsfi_ota"
JOINED = "Xdut vdd vss inp inn outp outn vcm cmo cmo a2p a2n a2p a2n a2cm a2cm fdsfi_ota"
OPENED = "Xdut vdd vss inp inn outp outn vcm cmo cmo a2p a2n fip fin a2cm a2cm fdsfi_ota"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


# STAND-IN

def spice_number(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    assert found, f"not a SPICE number: {text}"
    return float(found[1]) * SUFFIXES.get(found[2], 1)


def standin_text(**changes):
    """The stand-in with the defaults given in `changes` replaced."""
    text = STANDIN.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, f"the stand-in has no parameter {name}"
    return text


def parameters(text):
    """The default of every parameter on the stand-in's .subckt line."""
    header = re.search(r"(?ms)^\.subckt fdsfi_ota .*?(?=^[^+])", text)[0]
    return {name: spice_number(value) for name, value in re.findall(r"(\w+)=(\S+)", header)}


# HAND MODEL

# Every stage of the stand-in is a transconductance into a resistor and a capacitor, so each path is
# a product of single poles. The voltage probe at fip and fin reads the offset loop to about 1e-4,
# the ratio of the output resistance of A2 to the filter resistor.
FREQUENCY = np.logspace(-2, 9, 11 * 2000 + 1)
CLOSED = FREQUENCY <= 1e5
OFFSET_SWEEP = np.logspace(0, 5, 5 * 10 + 1)
CORNER = 1 / math.sqrt(2)


def responses(p, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    gate = 1 / (1 + s * p["rn"] * p["cin"])
    load = p["r1"] + s * p["l1"]
    first = load / (1 + s * p["c1"] * load)
    second = p["r6"] / (1 + s * p["r6"] * (LOAD + p["cx"]))
    forward = gate * p["gm1"] * first * p["gm6"] * second
    a2_output = p["ra2"] / (1 + s * p["ra2"] * p["ca2"])
    sense = p["rs"] / (1 + s * p["rs"] * p["cbr"])
    a2 = p["ga2"] * a2_output * sense / (a2_output + sense)
    filtered = 1 / (1 + s * p["rf"] * p["cf"])
    offset_loop = p["os_sign"] * a2 * filtered * p["gm2"] / p["gm1"] * forward
    error = p["gme"] * p["re"] / (1 + s * p["re"] * (p["ce"] + p["ccmi"]))
    cmfb_loop = p["cm_sign"] * error * p["gml"] * first * p["gm6"] * second

    # A2 COMMON MODE
    # Broken at a2co, the sinks drive cg through half of A2's output and sense impedances in series. A
    # voltage probe alone would read the loop gain plus the ratio of that impedance to cg's.
    loading = s * p["cg"] * (sense + a2_output) / 2
    a2cm_loop = p["a2cm_sign"] * p["gs"] * a2_output / (1 + loading)
    a2cm_voltage = p["a2cm_sign"] * p["gs"] * a2_output + loading
    return dict(forward=forward, closed=forward / (1 + offset_loop), cmfb=cmfb_loop, offset=offset_loop,
                a2cm=a2cm_loop, a2cm_voltage=a2cm_voltage)


def crossing(magnitude, level, start=0, falling=True):
    """Interpolated frequency where `magnitude` first passes `level` after start, falling or rising."""
    above = magnitude[start:] > level
    passes = np.flatnonzero(above[:-1] & ~above[1:]) if falling else np.flatnonzero(~above[:-1] & above[1:])
    if len(passes) == 0:
        return None
    index = start + passes[0]
    span = np.log(magnitude[index + 1] / magnitude[index])
    fraction = np.log(level / magnitude[index]) / span
    return float(FREQUENCY[index] * (FREQUENCY[index + 1] / FREQUENCY[index]) ** fraction)


def phase_at(response, frequency):
    phase = np.degrees(np.unwrap(np.angle(response)))
    return float(np.interp(np.log(frequency), np.log(FREQUENCY), phase))


def margin(loop):
    """The margin as the loopgain bench reads it, -180 for a loop not positive at 10 mHz or never falling through 1."""
    magnitude = np.abs(loop)
    if loop[0].real <= 0 or magnitude.max() <= 1 or magnitude[-1] >= 1:
        return -180.0
    unity = crossing(magnitude, 1)
    return 180 + phase_at(loop, unity)


def lower_corner(closed, midband):
    """The first rise of the closed response through 3 dB below the midband gain, or the failing end of its sweep."""
    relative = np.abs(closed[CLOSED]) / midband
    if relative[0] >= CORNER:
        return 0.01
    if relative.max() <= CORNER:
        return 1e5
    return crossing(relative, CORNER, falling=False)


def hand_figures(p):
    loops = responses(p)
    magnitude = np.abs(loops["forward"])
    top = int(np.argmax(magnitude))
    unity = crossing(magnitude, 1, start=top) if magnitude[top] > 1 and magnitude[-1] < 1 else None
    dm_margin = margin(loops["closed"])
    dm_unity = None if dm_margin == -180 else crossing(np.abs(loops["closed"]), 1)
    dc_cmfb = p["cm_sign"] * p["gme"] * p["re"] * p["gml"] * p["r1"] * p["gm6"] * p["r6"]
    cmrr = REJECTION_CAP_DB if p["gcm"] == 0 else 20 * math.log10(p["gm1"] / p["gcm"])
    psrr = REJECTION_CAP_DB if p["gps"] == 0 else 20 * math.log10(p["gm1"] / p["gps"])

    # INPUT OFFSET
    # The offset loop is closed at DC and opened for the sweep, whose peak is read on the deck's own
    # points.
    vod = float(responses(p, np.zeros(1))["closed"][0].real) * p["vos"]
    midband = float(np.abs(responses(p, OFFSET_SWEEP)["forward"]).max())
    return {
        "idd_ua": p["idd"] * 1e6,
        "vocm_err_mv": (p["natural"] - VDD / 2) / (1 + dc_cmfb) * 1e3,
        "level_err_mv": p["level_offset"] * 1e3,
        "gain_db": 20 * math.log10(magnitude[top]),
        "ugf_mhz": 0.0 if unity is None else unity / 1e6,
        "pm_deg": -180.0 if unity is None else 180 + phase_at(loops["forward"], unity),
        "xi1_hz": lower_corner(loops["closed"], magnitude[top]),
        "cmrr_db": cmrr,
        "psrr_db": psrr,
        "dm_ugf_mhz": 0.0 if dm_unity is None else dm_unity / 1e6,
        "dm_pm_deg": dm_margin,
        "cm_pm_deg": margin(loops["cmfb"]),
        "os_pm_deg": margin(loops["offset"]),
        "os_t0": float(loops["offset"][0].real),
        "a2cm_pm_deg": margin(loops["a2cm"]),
        "en_10k_nv": math.sqrt(4 * BOLTZMANN * KELVIN * 2 * p["rn"]) * 1e9,
        "offset_uv": vod / midband * 1e6,
        "vod_mv": vod * 1e3,
    }


def closed_peak_db(p):
    """The gain as the bench read it before, the peak of the closed-loop sweep from 10 mHz to 1 GHz."""
    return 20 * math.log10(np.abs(responses(p)["closed"]).max())


# RUNS

@pytest.fixture
def folder(request):
    RUNS.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"{request.node.name[:40]}-", dir=RUNS) as name:
        yield Path(name)


def run(bench, folder, cells):
    """Everything that ngspice prints for one bench on the netlist text `cells`, at 1.2 V and 27 C, one thread."""
    title, *rest = (BENCHES / f"{bench}.sp").read_text().split("\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "bench.sp").write_text("\n".join([title, f".param vdd={VDD}", ".options gmin=1e-15", cells, *rest]))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr


TOLERANCE = {
    "idd_ua": dict(rel=1e-3),
    "vocm_err_mv": dict(rel=0.01),
    "level_err_mv": dict(abs=1e-3),
    "gain_db": dict(abs=0.05),
    "ugf_mhz": dict(rel=0.01),
    "pm_deg": dict(abs=0.5),
    "xi1_hz": dict(rel=0.01),
    "cmrr_db": dict(abs=0.05),
    "psrr_db": dict(abs=0.05),
    "dm_ugf_mhz": dict(rel=0.01),
    "dm_pm_deg": dict(abs=0.5),
    "cm_pm_deg": dict(abs=0.5),
    "os_pm_deg": dict(abs=0.5),
    "os_t0": dict(rel=1e-3, abs=1e-6),
    "a2cm_pm_deg": dict(abs=0.5),
    "en_10k_nv": dict(rel=0.01),
    "offset_uv": dict(rel=1e-4, abs=1e-6),
    "vod_mv": dict(rel=1e-4, abs=1e-6),
}


def measured(bench, folder, names, **changes):
    """Runs a bench on the stand-in with `changes`, holds each figure named to its hand figure, and returns them."""
    cells = standin_text(**changes)
    hand = hand_figures(parameters(cells))
    text = run(bench, folder, cells)
    values = figures(text, *names)
    for name in names:
        assert values[name] == pytest.approx(hand[name], **TOLERANCE[name]), (name, hand[name], text[-2000:])
    return values


# DECK RULES

@pytest.mark.parametrize("bench, instance", [
    ("op", JOINED), ("ac", OPENED), ("loopgain", INSTANCE), ("noise", JOINED), ("offset", OPENED),
])
def test_deck_follows_the_bench_rules(bench, instance):
    lines = (BENCHES / f"{bench}.sp").read_text().split("\n")
    assert lines[0].startswith("* fdsfi_ota ")
    assert lines.count(instance) == 1
    assert "set num_threads=1" in lines
    for line in lines:
        assert not re.match(r"(?i)\s*\.(lib|include|options?|temp|subckt)\b", line), line
        assert not re.match(r"(?i)\s*\.param\s+vdd\b", line), line
        assert "seed" not in line.lower(), line


# OPERATING POINT

# The second stage returns to its own level, 0.1 V off vcm either way, and the CMFB loop divides that
# by 1 + T0 = 101.
@pytest.mark.parametrize("natural", ["0.7", "0.5"])
def test_op_reads_supply_current_and_output_common_mode(folder, natural):
    measured("op", folder, ["idd_ua", "vocm_err_mv", "level_err_mv"], natural=natural)


# The level replica sits off A2's output common mode by exactly level_offset, inside the level_replica
# row (1 mV) and outside it.
@pytest.mark.parametrize("offset, millivolts", [("0.8m", 0.8), ("-1.2m", -1.2)])
def test_op_reads_level_error(folder, offset, millivolts):
    value = measured("op", folder, ["level_err_mv"], level_offset=offset)["level_err_mv"]
    assert value == pytest.approx(millivolts, abs=1e-3)


# OPEN-LOOP GAIN

AC = ["gain_db", "ugf_mhz", "pm_deg", "xi1_hz", "cmrr_db", "psrr_db"]


def test_ac_reads_hand_figures(folder):
    values = measured("ac", folder, AC)
    assert values["cmrr_db"] == REJECTION_CAP_DB and values["psrr_db"] == REJECTION_CAP_DB


# The common mode and the supply each leak into one first-stage drain, where the input's current also
# enters, so each ratio is gm1 over the leak at every frequency (53.98 dB and 66.02 dB).
def test_ac_reads_mismatch_rejection(folder):
    measured("ac", folder, AC, gcm="0.2u", gps="0.05u")


# An A2 pole at 3.8 nF leaves the offset loop a margin near 56 degrees, which peaks the closed response
# 3 dB above the flat gain. The peak of the closed sweep reads that high, and the opened sweep does not.
def test_ac_reads_flat_gain_under_peaking_offset_loop(folder):
    changes = dict(ca2="3.8n")
    p = parameters(standin_text(**changes))
    flat_db = 20 * math.log10(p["gm1"] * p["r1"] * p["gm6"] * p["r6"])
    assert closed_peak_db(p) > flat_db + 2.5
    value = measured("ac", folder, AC, **changes)["gain_db"]
    assert value == pytest.approx(flat_db, abs=0.1)


# With A2's pole at 1.6 MHz the offset loop does not peak, and both readings of the gain agree.
def test_ac_gain_without_peaking_matches_closed_peak(folder):
    changes = dict(ca2="1p")
    value = measured("ac", folder, AC, **changes)["gain_db"]
    assert value == pytest.approx(closed_peak_db(parameters(standin_text(**changes))), abs=0.01)


# The lower corner is the filter pole times the offset loop's gain, so ten times the filter capacitance
# moves it down from 242 Hz to 31 Hz.
@pytest.mark.parametrize("capacitance", ["50p", "500p"])
def test_ac_lower_corner_follows_filter(folder, capacitance):
    measured("ac", folder, ["gain_db", "xi1_hz"], cf=capacitance)


# Without gm2 the closed response is flat from 10 mHz, so xi1 reads the sweep's start and every other
# figure still prints.
def test_ac_without_offset_loop_reads_sweep_start(folder):
    values = measured("ac", folder, AC, gm2="0")
    assert values["xi1_hz"] == 0.01


# Without its filter pole and with A2's pole at 1.6 MHz, the offset loop holds the gain 40 dB down up to
# 100 kHz, so xi1 reads the sweep's end.
def test_ac_without_approach_to_midband_reads_sweep_end(folder):
    values = measured("ac", folder, AC, cf="0", ca2="1p")
    assert values["xi1_hz"] == 1e5


# A forward gain of 0.5 never reaches 0 dB, so the unity figures read the failing ends of their rows.
def test_ac_without_unity_crossing_reads_failing_figures(folder):
    values = measured("ac", folder, AC, gm6="1u")
    assert values["ugf_mhz"] == 0 and values["pm_deg"] == -180


# LOOP GAINS

LOOPS = ["dm_ugf_mhz", "dm_pm_deg", "cm_pm_deg", "os_pm_deg", "os_t0", "a2cm_pm_deg"]


def test_loopgain_reads_hand_margins(folder):
    measured("loopgain", folder, LOOPS)


# With the offset loop reversed the open-loop gain is negative at DC too, so the differential loop
# fails its sign check as well.
@pytest.mark.parametrize("sign, failing, passing", [
    ("os_sign", ["os_pm_deg", "dm_pm_deg"], ["cm_pm_deg", "a2cm_pm_deg"]),
    ("cm_sign", ["cm_pm_deg"], ["dm_ugf_mhz", "dm_pm_deg", "os_pm_deg", "a2cm_pm_deg"]),
    ("a2cm_sign", ["a2cm_pm_deg"], ["dm_ugf_mhz", "dm_pm_deg", "cm_pm_deg", "os_pm_deg"]),
])
def test_positive_loop_prints_failing_margin(folder, sign, failing, passing):
    values = measured("loopgain", folder, failing + passing, **{sign: "-1"})
    assert all(values[name] == -180 for name in failing), values
    assert all(values[name] > 0 for name in passing), values


# Each loop below crosses unity past -180 degrees, through a third pole: an input pole at 1.6 MHz
# with 5 pF more on each output, or the CMFB loop at ten times its gain with the error amplifier's
# pole at 199 kHz. Its margin must read negative, not as a phase wrapped into one turn.
@pytest.mark.parametrize("bench, name, changes", [
    ("ac", "pm_deg", dict(cin="10p", cx="5p")),
    ("loopgain", "dm_pm_deg", dict(cin="10p", cx="5p")),
    ("loopgain", "cm_pm_deg", dict(gme="300u", ce="8p", cx="5p")),
])
def test_unstable_loop_reads_negative_margin(folder, bench, name, changes):
    assert measured(bench, folder, [name], **changes)[name] < 0


# A capacitance on cmi as large as the error amplifier's own loads its output once the loop is joined.
# A voltage probe alone would miss it, since cmi then draws its current from the probe.
def test_cmfb_loop_with_loaded_cmi(folder):
    plain = measured("loopgain", folder, ["cm_pm_deg"])["cm_pm_deg"]
    loaded = measured("loopgain", folder, ["cm_pm_deg"], ccmi="4p")["cm_pm_deg"]
    assert loaded < plain - 5, (loaded, plain)


# A loop that never reaches unity gain reads the failing margin, and leaves the other loops' figures
# standing, so that a fault which kills one loop still reaches the row that it aims at.
def test_offset_loop_without_gain_reads_failing_margin(folder):
    found = measured("loopgain", folder, LOOPS, **dict(gm2="0"))
    assert found["os_pm_deg"] == -180
    assert found["dm_pm_deg"] > 0 and found["cm_pm_deg"] > 0 and found["a2cm_pm_deg"] > 0


# The offset loop's gain at 10 mHz is ga2 ra2 gm2 / gm1 times the forward gain (100, or 30 with
# gm2 = 3u), and a reversed loop reads it negative.
@pytest.mark.parametrize("changes", [dict(), dict(gm2="3u"), dict(os_sign="-1")])
def test_offset_loop_gain_at_10_mhz(folder, changes):
    value = measured("loopgain", folder, ["os_t0"], **changes)["os_t0"]
    assert (value < 0) == ("os_sign" in changes), value


# The sense pseudo-resistors and cg put a pole near 32 kHz into A2's common-mode loop, and the bridge
# capacitors take it out, so the margin passes the a2_cm_phase_margin row (55 degrees) only with them.
@pytest.mark.parametrize("bridge, passes", [("50f", True), ("0", False)])
def test_a2cm_loop_margin_needs_the_bridge(folder, bridge, passes):
    value = measured("loopgain", folder, ["a2cm_pm_deg"], cbr=bridge)["a2cm_pm_deg"]
    assert (value >= 55) == passes, value


# With 50 fF on a2ci against the bridges' 100 fF, a voltage probe alone would read a margin 30 degrees
# high.
def test_a2cm_loop_with_loaded_sink_gates(folder):
    changes = dict(cg="50f")
    value = measured("loopgain", folder, ["a2cm_pm_deg"], **changes)["a2cm_pm_deg"]
    voltage_only = margin(responses(parameters(standin_text(**changes)))["a2cm_voltage"])
    assert abs(voltage_only - value) > 20, (voltage_only, value)


# SECOND POLE

# Extra capacitance on each output moves the second pole from 31.8 MHz to 10.6 MHz.
def test_lower_second_pole_gives_smaller_margins(folder):
    margins = {}
    for extra in ["0", "2p"]:
        margins[extra] = {}
        for bench, names in [("ac", AC), ("loopgain", LOOPS)]:
            (folder / f"{bench}_{extra}").mkdir()
            margins[extra] |= measured(bench, folder / f"{bench}_{extra}", names, cx=extra)
    for name in ["pm_deg", "dm_pm_deg", "cm_pm_deg"]:
        assert margins["0"][name] > margins["2p"][name] + 1, (name, margins)


# INPUT OFFSET

OFFSET = ["offset_uv", "vod_mv"]


# Without vos the stand-in is balanced and both figures read zero.
def test_offset_of_balanced_standin_reads_zero(folder):
    values = measured("offset", folder, OFFSET)
    assert abs(values["offset_uv"]) < 1e-6 and abs(values["vod_mv"]) < 1e-6, values


# The forward gain of 1000 over 1 + T0 = 100.99 puts 9.902 mV on the output for each millivolt of vos,
# and the opened gain refers that to 9.902 uV. Both figures keep the sign of vos.
@pytest.mark.parametrize("vos", ["1m", "-1m"])
def test_offset_reads_vos_over_offset_loop_gain(folder, vos):
    values = measured("offset", folder, OFFSET, vos=vos)
    sign = math.copysign(1, spice_number(vos))
    assert values["offset_uv"] * sign > 0 and values["vod_mv"] * sign > 0, values


# Without gm2 nothing pulls the output back, so it carries the whole forward gain times vos and the
# figure reads vos itself.
def test_offset_without_offset_loop_reads_vos(folder):
    values = measured("offset", folder, OFFSET, vos="1m", gm2="0")
    assert values["offset_uv"] == pytest.approx(1000, rel=1e-4)


# Three times gm2 raises the offset loop's DC gain from 99.99 to 299.97, so the figure falls by
# 100.99 / 300.97.
def test_offset_falls_with_offset_loop_gain(folder):
    plain = measured("offset", folder, OFFSET, vos="1m")["offset_uv"]
    strong = measured("offset", folder, OFFSET, vos="1m", gm2="30u")["offset_uv"]
    assert strong / plain == pytest.approx(100.99 / 300.97, rel=1e-4)


# With l1 at 16 H the first stage's load rises through a zero near 10 kHz. At 16 pF the opened response
# peaks 3.3 dB above its flat gain near 8 kHz and falls after it. At 0.01 pF it still rises at 100 kHz,
# the sweep's last point. In both the figure divides by the peak and not by the gain at 1 Hz.
@pytest.mark.parametrize("changes, place", [(dict(l1="16"), "inside"), (dict(l1="16", c1="0.01p"), "last")])
def test_offset_divides_by_peak_of_opened_response(folder, changes, place):
    values = measured("offset", folder, OFFSET, vos="1m", **changes)
    gains = np.abs(responses(parameters(standin_text(**changes)), OFFSET_SWEEP)["forward"])
    top = int(np.argmax(gains))
    assert (top == len(gains) - 1) == (place == "last") and top > 0, top
    assert values["offset_uv"] < 0.8 * values["vod_mv"] * 1e3 / gains[0], values


# NOISE

# Only the two input resistors of the stand-in are noisy, so the density is sqrt(8 k T rn) at every
# frequency (18.21 nV/rtHz at 10 kOhm).
@pytest.mark.parametrize("resistance", ["10k", "40k"])
def test_noise_reads_input_resistors(folder, resistance):
    measured("noise", folder, ["en_10k_nv"], rn=resistance)


# PARSER

GOOD = "gain_db = 6.171504e+01\nugf_mhz = 9.529498e+00\n"


@pytest.mark.parametrize("text", [
    "ugf_mhz = 9.529498e+00\n",
    "gain_db = 6.1715.04e+01\nugf_mhz = 9.529498e+00\n",
    "gain_db = \nugf_mhz = 9.529498e+00\n",
    "gain_db = nan\nugf_mhz = 9.529498e+00\n",
    "gain_db = inf\nugf_mhz = 9.529498e+00\n",
    GOOD + "gain_db = 6.171504e+01\n",
    GOOD + "Error: measure  unity_hz  when(WHEN) : out of interval\n",
])
def test_parser_refuses_missing_or_garbled_figure(text):
    with pytest.raises(ValueError):
        figures(text, "gain_db", "ugf_mhz")


def test_parser_reads_good_figures():
    assert figures(GOOD, "gain_db", "ugf_mhz") == {"gain_db": 61.71504, "ugf_mhz": 9.529498}


@pytest.mark.parametrize("bench, names, dropped, garbled, changes", [
    ("loopgain", LOOPS, "os_pm_deg", "cm_pm_deg", dict()),
    ("offset", OFFSET, "offset_uv", "vod_mv", dict(vos="1m")),
    ("offset", OFFSET, "vod_mv", "offset_uv", dict(vos="1m")),
])
def test_parser_refuses_edited_run(folder, bench, names, dropped, garbled, changes):
    text = run(bench, folder, standin_text(**changes))
    assert figures(text, *names)
    with pytest.raises(ValueError):
        figures(re.sub(rf"(?m)^{dropped} = .*\n", "", text), *names)
    with pytest.raises(ValueError):
        figures(re.sub(rf"(?m)^({garbled} = \S+)$", r"\1x", text), *names)


# Without forward gain the offset deck divides by a midband gain of zero. ngspice prints an error in
# place of both figures, and the parser must refuse the run.
def test_parser_refuses_offset_run_without_gain(folder):
    text = run("offset", folder, standin_text(vos="1m", gm6="0"))
    with pytest.raises(ValueError):
        figures(text, *OFFSET)
