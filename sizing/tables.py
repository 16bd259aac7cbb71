"""Sizing tables of the kit's devices, simulated with ngspice: python3 -m sizing.tables --out sizing/tables."""

import argparse
import fnmatch
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from sizing import limits
from sizing.table import GENERATED, tag

ROOT = Path(__file__).resolve().parent.parent
WIGGEN = ROOT / "target" / "release" / "wiggen"
WORK = ROOT / "build" / "tables"
MAX_JOBS = 4
RUN_TIMEOUT_S = 1800


@dataclass(frozen=True)
class Condition:
    process: str
    vdd: float
    temp: float


CONDITIONS = {
    "tt": Condition("tt", 1.2, 27),
    "ss": Condition("ss", 1.1, 125),
    "ff": Condition("ff", 1.3, -40),
    "ss_cold": Condition("ss", 1.1, -40),
    "ff_hot": Condition("ff", 1.1, 125),
    "tt_hot": Condition("tt", 1.1, 125),
    "tt_hot_high": Condition("tt", 1.3, 125),
    "ff_hot_high": Condition("ff", 1.3, 125),
}

# MOS TABLES
MOS_LENGTHS = {
    "pfet_01v8_lvt": (0.5, 1, 1.25, 2, 4, 8),
    "nfet_01v8_lvt": (0.5, 1, 2, 4),
    "pfet_01v8": (0.5, 1, 2, 4),
    "nfet_03v3_nvt": (0.5, 0.8),
}
MOS_VDS = (0.2, 0.3, 0.6)
# The input pair's well sits on vdd, so its tables are swept again with the bulk this far beyond the source.
MOS_BODY = {("pfet_01v8_lvt", 1.25): (0.2, 0.4, 0.6, 0.8, 1.0)}
MOS_W = 4
GATE_STEP_MV = 10
GATE_SWEEP_MV = {"nfet_03v3_nvt": (-600, 1200)}  # native device, threshold near -0.2 V
DEFAULT_GATE_SWEEP_MV = (0, 1200)
NOISE_HZ = 10e3
MOS_GMIN = "1e-15"
DIFFUSION = ("ad", "as", "pd", "ps")
MOS_COLUMNS = ("vgs_v", "id_a", "gm_s", "gds_s", "cgg_f", "vth_v", "gm_id", "gm_gds", "ft_hz", "id_w",
               "en_thermal", "en_flicker")

# PSEUDO-RESISTOR TABLES
UNIT_KIND = "pfet_01v8_lvt"
UNIT_W = 0.42
UNIT_LENGTHS = (4, 8, 16)
LEAK_L = 4
UNIT_GMIN = "1e-18"
LEVELS_MV = range(300, 801, 50)
HEADROOM_MV = 200  # a level sits at least this far below vdd
LIFT_MV = 200  # the lifted well sits this far above the level
UNIT_GATE_LOW_MV = -300
UNIT_GATE_ABOVE_MV = 400  # the gate runs this far above the level, up to vdd
UNIT_GATE_STEP_MV = 5
# Drain offsets from the level, in mV. The pairs at 10 and 5 mV give the slope at VSD = 0.
DRAINS_MV = {"up10": 10, "down10": -10, "up5": 5, "down5": -5, "level": 0, "saturated": -300}
REVERSE_MV = range(50, 1001, 50)
# Above this the channel's currents near ngspice's resolution of about 1e-19 A, so a level's rows end.
UNIT_R_MAX_OHM = 1e14

# MOS CAPACITOR TABLES
MOSCAP_KIND = "pfet_01v8_lvt"
MOSCAP_W = 4
MOSCAP_L = 4

# PASSIVE CORNERS
PASSIVE_CORNERS = ("nom", "high", "low")
RESISTORS = ("res_high_po_0p35", "res_xhigh_po_0p69")
SQUARES = 20
RES_TEST_V = 0.1
MIM_SIDE_UM = 10
MIM_HZ = 1e6


class RunError(Exception):
    pass


# NGSPICE AND WIGGEN

ERROR_LINE = re.compile(
    r"(?i)\berror\b|not available|no such|cannot|could not|not found|singular|iteration limit|"
    r"timestep too small|failed"
)
PRINTED = re.compile(r"(?m)^(\S+) = (\S+)$")
runs_lock = threading.Lock()
runs_done = 0


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise RunError(f"no kit library at {library}")
    return library


def fresh(folder):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def ngspice(folder, deck):
    """Runs one deck in batch mode in `folder` on one thread; its log is run.log."""
    global runs_done
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice did not finish within {RUN_TIMEOUT_S} s") from None
    with runs_lock:
        runs_done += 1
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise RunError(f"ngspice: {line.strip()}")
    if done.returncode:
        raise RunError(f"ngspice exited with code {done.returncode}")
    return text


def printed(text, names, count, finite=True):
    """Every value that a run printed as `name = value` for each of names, exactly count of each."""
    found = {name: [] for name in names}
    for name, value in PRINTED.findall(text):
        if name in found:
            try:
                number = float(value)
            except ValueError:
                raise RunError(f"ngspice printed {name} = {value}") from None
            if not math.isfinite(number) and (finite or not math.isnan(number)):
                raise RunError(f"ngspice printed {name} = {value}")
            found[name].append(number)
    for name, values in found.items():
        if len(values) != count:
            raise RunError(f"ngspice printed {len(values)} values of {name} for {count} points")
    return found


def written(path, names, count):
    """Columns of a wrdata file with one scale: the scale, then one list per name."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise RunError(f"ngspice wrote no {path.name}") from None
    if len(lines) != count + 1:
        raise RunError(f"ngspice wrote {len(lines) - 1} rows into {path.name} for {count} points")
    heading = lines[0].split()
    if len(heading) != len(names) + 1:
        raise RunError(f"{path.name} has {len(heading) - 1} vectors for {len(names)}")
    try:
        rows = [[float(field) for field in line.split()] for line in lines[1:]]
    except ValueError:
        raise RunError(f"{path.name} holds a value that does not parse") from None
    if any(len(row) != len(names) + 1 for row in rows):
        raise RunError(f"{path.name} has a short row")
    return [row[0] for row in rows], {name: [row[index + 1] for row in rows] for index, name in enumerate(names)}


def wiggen(folder, arguments, cell):
    if not WIGGEN.is_file():
        raise RunError(f"{WIGGEN.relative_to(ROOT)} is not built")
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([WIGGEN, "prim", *arguments, "--name", cell, "--out", folder], capture_output=True,
                          text=True, timeout=120)
    if done.returncode:
        reason = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise RunError(f"wiggen prim {' '.join(arguments)}: {reason}")
    return (folder / f"{cell}.spice").read_text()


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict

    def line(self, name, nodes):
        values = " ".join(f"{key}={value}" for key, value in self.parameters.items())
        return f"{name} {' '.join(nodes)} {self.model} {values}"


def instances(netlist, model):
    """The instances of `model` in a wiggen netlist, with the ports of its one subcircuit."""
    found, ports = [], None
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields and fields[0].startswith("X") and model in fields:
            at = fields.index(model)
            parameters = dict(field.split("=", 1) for field in fields[at + 1:])
            found.append(Instance(fields[0], fields[1:at], model, parameters))
    if not found or ports is None:
        raise RunError(f"the wiggen netlist holds no {model}")
    return found, ports


def number(value):
    return f"{value:g}"


def volts(millivolts):
    return f"{millivolts / 1000:.3f}"


def table_text(header, columns, rows):
    lines = [GENERATED, *(f"# {key} = {value}" for key, value in header), " ".join(columns), *rows]
    return "\n".join(lines) + "\n"


def condition_header(condition):
    corner = CONDITIONS[condition]
    return [("condition", condition), ("process", corner.process), ("temp_c", number(corner.temp)),
            ("vdd_v", number(corner.vdd))]


def deck_head(title, library, section, gmin, condition):
    return [f"* {title}", f".lib {library} {section}", f".options gmin={gmin}",
            f".temp {number(CONDITIONS[condition].temp)}"]


# MOS TABLES

def shared_finger(netlist, model):
    """ad, as, pd and ps of the mirror's active fingers, which wiggen draws with both diffusions shared."""
    fingers, _ = instances(netlist, model)
    drawn = {tuple(finger.parameters[key] for key in DIFFUSION) for finger in fingers if finger.name.startswith("XM")}
    if len(drawn) != 1:
        raise RunError(f"the mirror's fingers do not share one diffusion size ({len(drawn)} found)")
    return dict(zip(DIFFUSION, drawn.pop()))


def mos_table(kind, l_um, vds, condition, folder, vsb=0):
    device = limits.mos(kind)
    device.check(MOS_W, l_um)
    corner = CONDITIONS[condition]
    arguments = ["mirror", "--dev", kind, "--w", number(MOS_W), "--l", number(l_um), "--ratio", "1:1", "--dummies", "1"]
    diffusion = shared_finger(wiggen(folder / "wiggen", arguments, "finger"), device.model)

    # A PMOS is swept with negative voltages and its table holds magnitudes.
    sign = -1 if kind.startswith("p") else 1
    low, high = GATE_SWEEP_MV.get(kind, DEFAULT_GATE_SWEEP_MV)
    gates = range(low, high + 1, GATE_STEP_MV)
    probe = f"m.xm1.m{device.model}"
    geometry = " ".join(f"{key}={diffusion[key]}" for key in DIFFUSION)
    title = f"{kind} L = {number(l_um)} um W = {number(MOS_W)} um at |VDS| = {number(vds)} V, {condition}"
    if vsb:
        title += f", |VSB| = {number(vsb)} V"
    deck = deck_head(title, kit_library(), corner.process, MOS_GMIN, condition) + [
        "Vg g 0 dc 0 ac 1",
        f"Vd d 0 {number(sign * vds)}",
        *([f"Vb b 0 {number(-sign * vsb)}"] if vsb else []),
        f"Xm1 d g 0 {'b' if vsb else '0'} {device.model} w={number(MOS_W)} l={number(l_um)} nf=1 {geometry}",
        "* 1 V per A of drain current, the output of the noise analysis",
        "Hsense sense 0 Vd 1",
        ".control",
        "set numdgt=12",
        f"foreach vgs {' '.join(volts(sign * gate) for gate in gates)}",
        "alter vg dc = $vgs",
        "op",
        *(f"let op_{name} = @{probe}[{name}]" for name in ("id", "gm", "gds", "cgg", "cgso", "cgdo", "vth")),
        "print op_id op_gm op_gds op_cgg op_cgso op_cgdo op_vth",
        f"noise v(sense) vg lin 1 {number(NOISE_HZ)} {number(NOISE_HZ)} 1",
        "print all",
        "destroy all",
        "end",
        ".endc",
        ".end",
    ]
    text = ngspice(folder, "\n".join(deck) + "\n")
    operating = printed(text, [f"op_{name}" for name in ("id", "gm", "gds", "cgg", "cgso", "cgdo", "vth")], len(gates))
    noise = printed(text, [f"onoise.{probe}.id", f"onoise.{probe}.1overf"], len(gates), finite=False)

    # The kit's native device, deep in triode, gets a thermal noise of nan from ngspice, so its rows end there.
    valid = [not (math.isnan(thermal) or math.isnan(flicker)) for thermal, flicker in zip(*noise.values())]
    last = valid.index(False) if False in valid else len(gates)
    if last < 2:
        raise RunError(f"ngspice's noise is nan at |VGS| = {volts(gates[last])} V")
    ending = [("rows", f"end at |VGS| = {volts(gates[last - 1])} V, since ngspice's noise of the device is nan from "
                       f"{volts(gates[last])} V, deep in triode, and its thermal part falls toward zero before "
                       "that")] if last < len(gates) else []

    rows = []
    for index, gate in enumerate(gates[:last]):
        drain = abs(operating["op_id"][index])
        gm = operating["op_gm"][index]
        gds = operating["op_gds"][index]
        cgg = operating["op_cgg"][index] + operating["op_cgso"][index] + operating["op_cgdo"][index]
        vth = operating["op_vth"][index]
        vth = abs(vth) if sign < 0 else vth
        for name, value in (("id", drain), ("gm", gm), ("gds", gds), ("cgg", cgg)):
            if not value > 0:
                raise RunError(f"{name} is {value:g} at |VGS| = {volts(gate)} V")
        thermal = noise[f"onoise.{probe}.id"][index] / gm
        flicker = noise[f"onoise.{probe}.1overf"][index] / gm
        values = (drain, gm, gds, cgg, vth, gm / drain, gm / gds, gm / (2 * math.pi * cgg),
                  drain / MOS_W, thermal, flicker)
        rows.append(" ".join([volts(gate), *(f"{value:.6e}" for value in values)]))

    header = [
        ("kind", kind), ("model", device.model), ("l_um", number(l_um)), ("w_um", number(MOS_W)), ("nf", "1"),
        ("vds_v", number(vds)), *condition_header(condition),
        *((key, diffusion[key]) for key in DIFFUSION),
        ("diffusion", "ad, as (um2), pd and ps (um) of a finger whose both diffusions are shared, as wiggen draws it"),
        ("gmin", MOS_GMIN),
        *([("vsb_v", number(vsb))] if vsb else []),
        ("bias", (f"bulk {number(vsb)} V from the source, which reverse-biases the source junction" if vsb
                  else "source on the bulk")
         + "; vgs_v, id_a and vth_v of a PMOS are magnitudes"),
        ("operating_point", "id, gm, gds and vth are the model's; cgg_f adds the overlaps cgso and cgdo to its cgg"),
        ("noise", f"en_thermal and en_flicker are sqrt(S) / gm_s at {number(NOISE_HZ)} Hz, where S is ngspice's BSIM4 "
                  "contribution id (channel thermal) or 1overf (flicker) to the drain current noise; the noise of "
                  "the series and body resistances is left out"),
        *ending,
    ]
    return table_text(header, MOS_COLUMNS, rows)


# PSEUDO-RESISTOR TABLES

def unit_netlist(folder, series, l_um):
    device = limits.mos(UNIT_KIND)
    device.check(UNIT_W, l_um)
    arguments = ["pseudores", "--dev", UNIT_KIND, "--series", str(series), "--w", number(UNIT_W), "--l",
                 number(l_um), "--well", "vbody"]
    return instances(wiggen(folder / "wiggen", arguments, f"series{series}"), device.model)


def unit_header(l_um, condition):
    return [("kind", UNIT_KIND), ("model", limits.mos(UNIT_KIND).model), ("w_um", number(UNIT_W)),
            ("l_um", number(l_um)), *condition_header(condition), ("gmin", UNIT_GMIN)]


def gate_top_mv(level, vdd_mv):
    return min(vdd_mv, level + UNIT_GATE_ABOVE_MV)


def unit_table(well, l_um, condition, folder):
    corner = CONDITIONS[condition]
    (unit,), _ = unit_netlist(folder, 1, l_um)
    vdd_mv = round(corner.vdd * 1000)
    levels = [level for level in LEVELS_MV if level <= vdd_mv - HEADROOM_MV]
    gates = range(UNIT_GATE_LOW_MV, max(gate_top_mv(level, vdd_mv) for level in levels) + 1, UNIT_GATE_STEP_MV)

    # Each drain offset has a device of its own, its source current sensed by a 0 V source.
    title = (f"pseudo-resistor unit of L = {number(l_um)} um at source levels {volts(levels[0])} to {volts(levels[-1])} V, "
             f"well on {well}, {condition}")
    deck = deck_head(title, kit_library(), corner.process, UNIT_GMIN, condition)
    deck += ["Vg g 0 0", f"Vdd vdd 0 {number(corner.vdd)}"]
    sensed = []
    for level in levels:
        deck.append(f"Vlevel{level} s{level} 0 {volts(level)}")
        body = "vdd"
        if well == "lifted":
            body = f"w{level}"
            deck.append(f"Vwell{level} {body} 0 {volts(level + LIFT_MV)}")
        for drain, offset in DRAINS_MV.items():
            node = f"{level}{drain}"
            deck += [f"Vsense{node} s{node} s{level} 0", f"Vdrain{node} d{node} 0 {volts(level + offset)}",
                     unit.line(f"XM{node}", [f"d{node}", "g", f"s{node}", body])]
            sensed.append(f"i(vsense{node})")
        # A replica's unit: its drain on its gate.
        node = f"{level}diode"
        deck += [f"Vsense{node} s{node} s{level} 0", unit.line(f"XM{node}", ["g", "g", f"s{node}", body])]
        sensed.append(f"i(vsense{node})")
    deck += [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
             f"dc vg {volts(gates[0])} {volts(gates[-1])} {volts(UNIT_GATE_STEP_MV)}",
             f"wrdata currents.txt {' '.join(sensed)}", ".endc", ".end"]
    ngspice(folder, "\n".join(deck) + "\n")
    sweep, currents = written(folder / "currents.txt", sensed, len(gates))
    if any(abs(value * 1000 - gate) > 1e-6 for value, gate in zip(sweep, gates)):
        raise RunError("the gate sweep does not fall on the expected steps")

    rows = []
    for level in levels:
        def current(drain, index):
            return currents[f"i(vsense{level}{drain})"][index]

        resistances, saturation, diode = [], [], []
        for index, gate in enumerate(gates):
            if gate > gate_top_mv(level, vdd_mv):
                break
            # Halved differences at 10 and 5 mV, extrapolated to VSD = 0.
            slope10 = (current("up10", index) - current("down10", index)) / 0.020
            slope5 = (current("up5", index) - current("down5", index)) / 0.010
            slope = (4 * slope5 - slope10) / 3
            saturated = current("level", index) - current("saturated", index)
            if slope > 0 and 1 / slope > UNIT_R_MAX_OHM:
                break
            if not (slope > 0 and saturated > 0):
                raise RunError(f"the channel does not conduct at level {volts(level)} V, gate {volts(gate)} V")
            resistances.append(1 / slope)
            saturation.append(saturated)
            diode.append(current("level", index) - current("diode", index))
            rows.append(f"{volts(level)} {volts(gate)} {1 / slope:.6e} {saturated:.6e} {diode[-1]:.6e}")
        rising = all(later > earlier for earlier, later in zip(resistances, resistances[1:]))
        falling = all(later < earlier for earlier, later in zip(saturation, saturation[1:]))
        if len(resistances) < 2 or not (rising and falling):
            raise RunError(f"r_ohm does not rise and isat_a fall with the gate at level {volts(level)} V")
        check_diode(level, gates, diode)

    well_v = f"{number(corner.vdd)} (vdd)" if well == "vdd" else f"level + {volts(LIFT_MV)}"
    header = unit_header(l_um, condition) + [
        ("well", well), ("well_v", well_v), ("instance", unit.line(unit.name, unit.nodes)),
        *((key, unit.parameters[key]) for key in DIFFUSION),
        ("source", "wiggen prim pseudores --series 1, the instance line whole, so sa and sb are the unit's own"),
        ("gate", f"vg_v is against vss, from {volts(UNIT_GATE_LOW_MV)} V to the lesser of vdd and the level plus "
                 f"{volts(UNIT_GATE_ABOVE_MV)} V in {UNIT_GATE_STEP_MV} mV steps; a level's rows end before r_ohm "
                 f"passes {UNIT_R_MAX_OHM:g} ohm, where the channel's currents near ngspice's resolution"),
        ("r_ohm", "1 / G, G being the slope of the source current against the drain voltage at VSD = 0; the "
                  "drain runs 10 and 5 mV above and below the level, each pair's halved difference gives a "
                  "slope, and (4 G5 - G10) / 3 takes out the cubic term"),
        ("isat_a", "source current with the drain 0.3 V below the level less that with the drain on the level"),
        ("idiode_a", "source current with the drain on the gate, as in a replica, less that with the drain on the "
                     "level; below about 4 U_T of source-gate voltage it falls short of isat_a, and with the gate "
                     "at or above the level it is zero or negative"),
        ("junctions", "the source junction's leakage is the same in every run of a level, so it cancels in each "
                      "difference, and the drain junction's leakage never reaches the source"),
    ]
    return table_text(header, ("level_v", "vg_v", "r_ohm", "isat_a", "idiode_a"), rows)


def check_diode(level_mv, gates_mv, diode):
    """Refuses a diode column that does not fall as the gate rises toward the level.

    At and above the level the channel carries nothing forward, so only the rows below it are held.
    """
    forward = [value for gate, value in zip(gates_mv, diode) if gate < level_mv]
    if not forward or not all(later < earlier for earlier, later in zip(forward, forward[1:])):
        raise RunError(f"idiode_a does not fall with the gate below level {volts(level_mv)} V")


def leak_table(condition, folder):
    corner = CONDITIONS[condition]
    (end,), end_ports = unit_netlist(folder, 1, LEAK_L)
    pair, ports = unit_netlist(folder, 2, LEAK_L)
    inner = set.intersection(*(set(device.nodes) for device in pair)) - set(ports)
    if len(pair) != 2 or len(inner) != 1:
        raise RunError("the series-2 unit has no single inner node")
    inner = inner.pop()

    # Every diffusion on 0 V and the gate on the well, so no channel current flows.
    title = f"junction leakage of the pseudo-resistor unit against reverse bias, {condition}"
    deck = deck_head(title, kit_library(), corner.process, UNIT_GMIN, condition)
    deck += ["Vwell w 0 0", "Vend end 0 0", "Vfar far 0 0", "Vinner inner 0 0", "Vleft left 0 0", "Vright right 0 0"]
    single_nodes = dict(zip(end_ports, ["end", "far", "w", "w"]))
    deck.append(end.line("XMend", [single_nodes[node] for node in end.nodes]))
    pair_nodes = dict(zip(ports, ["left", "right", "w", "w"]), **{inner: "inner"})
    for index, device in enumerate(pair):
        deck.append(device.line(f"XMpair{index + 1}", [pair_nodes[node] for node in device.nodes]))
    reverse = list(REVERSE_MV)
    deck += [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
             f"dc vwell {volts(reverse[0])} {volts(reverse[-1])} {volts(REVERSE_MV.step)}",
             "wrdata currents.txt i(vend) i(vinner)", ".endc", ".end"]
    ngspice(folder, "\n".join(deck) + "\n")
    sweep, currents = written(folder / "currents.txt", ["i(vend)", "i(vinner)"], len(reverse))

    rows = []
    for index, bias in enumerate(reverse):
        if abs(sweep[index] * 1000 - bias) > 1e-6:
            raise RunError("the well sweep does not fall on the expected steps")
        end_a, inner_a = currents["i(vend)"][index], currents["i(vinner)"][index]
        if not (end_a > 0 and inner_a > 0):
            raise RunError(f"a junction does not leak from the well at {volts(bias)} V reverse")
        rows.append(f"{volts(bias)} {end_a:.6e} {inner_a:.6e}")

    inner_sides = []
    for device in pair:
        area, perimeter = ("ad", "pd") if device.nodes[0] == inner else ("as", "ps")
        inner_sides.append(f"{device.name} {area}={device.parameters[area]} {perimeter}={device.parameters[perimeter]}")
    header = unit_header(LEAK_L, condition) + [
        ("lengths", f"taken from the unit of L = {number(LEAK_L)} um, which stands for every L of the unit tables "
                    f"({', '.join(number(l_um) for l_um in UNIT_LENGTHS)} um) because the junctions do not depend on L "
                    "and wiggen draws the same ad, as, pd and ps at each"),
        ("end_instance", end.line(end.name, end.nodes)),
        *((f"end_{key}", end.parameters[key]) for key in DIFFUSION),
        ("end_node", f"{end_ports[0]} of wiggen prim pseudores --series 1"),
        *((f"pair_instance{index + 1}", device.line(device.name, device.nodes)) for index, device in enumerate(pair)),
        ("inner_node", f"{inner} of wiggen prim pseudores --series 2, with {', '.join(inner_sides)}"),
        ("reverse_v", "well minus node; the gate is on the well and every diffusion of a unit on 0 V"),
        ("separation", "the channels carry no current with source and drain on one voltage, so the current of "
                       "the node's 0 V source is the junctions' alone; ngspice's gmin of 1e-18 S across each "
                       "junction is in it, and where the junctions leak less (at -40 C) the figures are gmin's"),
    ]
    return table_text(header, ("reverse_v", "end_a", "inner_a"), rows)


# MOS CAPACITOR TABLES

def moscap_table(condition, folder):
    device = limits.mos(MOSCAP_KIND)
    device.check(MOSCAP_W, MOSCAP_L)
    corner = CONDITIONS[condition]
    gates = range(0, round(corner.vdd * 1000) + 1, GATE_STEP_MV)
    probe = f"m.xm1.m{device.model}"
    title = f"{MOSCAP_KIND} gate capacitor, W = L = {MOSCAP_W} um, source, drain and well on vdd, {condition}"
    deck = deck_head(title, kit_library(), corner.process, MOS_GMIN, condition) + [
        f"Vdd vdd 0 {number(corner.vdd)}",
        "Vg g 0 0",
        f"Xm1 vdd g vdd vdd {device.model} w={number(MOSCAP_W)} l={number(MOSCAP_L)} nf=1",
        ".control",
        "set numdgt=12",
        f"foreach vg {' '.join(volts(gate) for gate in gates)}",
        "alter vg dc = $vg",
        "op",
        *(f"let op_{name} = @{probe}[{name}]" for name in ("cgg", "cgso", "cgdo")),
        "print op_cgg op_cgso op_cgdo",
        "destroy all",
        "end",
        ".endc",
        ".end",
    ]
    text = ngspice(folder, "\n".join(deck) + "\n")
    operating = printed(text, ["op_cgg", "op_cgso", "op_cgdo"], len(gates))
    area = MOSCAP_W * MOSCAP_L
    rows = []
    for index, gate in enumerate(gates):
        total = sum(operating[name][index] for name in ("op_cgg", "op_cgso", "op_cgdo"))
        if not total > 0:
            raise RunError(f"the gate capacitance is {total:g} at {volts(gate)} V")
        rows.append(f"{volts(gate)} {total / area:.6e}")
    header = [("kind", MOSCAP_KIND), ("model", device.model), ("w_um", number(MOSCAP_W)), ("l_um", number(MOSCAP_L)),
              ("nf", "1"), *condition_header(condition), ("gmin", MOS_GMIN),
              ("bias", "source, drain and well on vdd, the gate on vg_v against vss"),
              ("capacitance", "the model's cgg plus the overlaps cgso and cgdo, over W L")]
    return table_text(header, ("vg_v", "c_f_per_um2"), rows)


# PASSIVE CORNERS

def corner_library(folder, process, passive):
    """The kit's section for `process` with the resistor and capacitor parameters of a passive corner."""
    library = kit_library()
    section = re.search(rf"(?ms)^\.lib {process}\s*$(.*?)^\.endl {process}\s*$", library.read_text())
    if not section:
        raise RunError(f"the kit library has no section {process}")
    body = section.group(1)
    for part in ("res", "cap"):
        nominal = f"continuous/parameters_{part}_nom.spice"
        if body.count(nominal) != 1:
            raise RunError(f"section {process} does not include {nominal} once")
        swapped = library.parent / "continuous" / f"parameters_{part}_{passive}.spice"
        if not swapped.is_file():
            raise RunError(f"the kit has no {swapped.name}")
        body = body.replace(nominal, f"continuous/{swapped.name}")
    body = re.sub(r'(?m)^(\.include\s+)"?([^"\s]+)"?', lambda found: f'{found.group(1)}"{library.parent / found.group(2)}"',
                  body)
    wrapper = folder / "corner.lib.spice"
    name = f"{process}_{passive}"
    wrapper.write_text(f"* {process} with {passive} resistors and capacitors\n.lib {name}{body}.endl {name}\n")
    return wrapper, name


def passive_row(condition, passive, folder):
    corner = CONDITIONS[condition]
    resistors = {}
    for kind in RESISTORS:
        found, _ = instances(wiggen(folder / "wiggen", ["polyres", "--dev", kind, "--squares", str(SQUARES)], kind),
                             f"sky130_fd_pr__{kind}")
        if len(found) != 1:
            raise RunError(f"{kind} of {SQUARES} squares is drawn in {len(found)} segments")
        resistors[kind] = found[0]
    library, section = (kit_library(), corner.process) if passive == "nom" else corner_library(folder, corner.process, passive)

    title = f"{SQUARES} squares of each poly resistor and a {MIM_SIDE_UM} um MIM square, {condition}, {passive}"
    deck = deck_head(title, library, section, MOS_GMIN, condition)
    for index, kind in enumerate(RESISTORS):
        deck += [f"Vres{index} r{index} 0 {number(RES_TEST_V)}", resistors[kind].line(f"XR{index}", [f"r{index}", "0", "0"])]
    deck += ["Vmim c 0 dc 0 ac 1", f"XC1 c 0 sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDE_UM} l={MIM_SIDE_UM}",
             ".control", "set numdgt=12", "op",
             *(f"let res{index} = -{number(RES_TEST_V)} / i(vres{index})" for index in range(len(RESISTORS))),
             f"print {' '.join(f'res{index}' for index in range(len(RESISTORS)))}",
             f"ac lin 1 {number(MIM_HZ)} {number(MIM_HZ)}",
             f"let mim = -imag(i(vmim)) / (2 * pi * {number(MIM_HZ)})",
             "print mim", ".endc", ".end"]
    text = ngspice(folder, "\n".join(deck) + "\n")
    values = printed(text, [f"res{index}" for index in range(len(RESISTORS))] + ["mim"], 1)
    row = [values[f"res{index}"][0] for index in range(len(RESISTORS))] + values["mim"]
    if not all(value > 0 for value in row):
        raise RunError(f"a passive reads {row}")
    return row, resistors


def passives_text(results):
    resistors = next(iter(results.values()))[1]
    rows = [f"{condition} {passive} " + " ".join(f"{value:.6e}" for value in results[f"{condition}_{passive}"][0])
            for condition in CONDITIONS for passive in PASSIVE_CORNERS]
    header = [
        *((kind, resistors[kind].line(resistors[kind].name, resistors[kind].nodes)) for kind in RESISTORS),
        ("squares", str(SQUARES)),
        ("resistors", f"wiggen prim polyres --squares {SQUARES}, read as {number(RES_TEST_V)} V over the current, "
                      "the substrate on the low end"),
        ("mim", f"sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDE_UM} l={MIM_SIDE_UM}, from its current at {number(MIM_HZ)} Hz"),
        ("corners", "nom is the kit's section of the condition's process; high and low swap its "
                    "parameters_res_nom and parameters_cap_nom for those of the corner"),
        *((name, f"{corner.process}, {number(corner.temp)} C") for name, corner in CONDITIONS.items()),
        ("gmin", MOS_GMIN),
    ]
    columns = ("condition", "passive", *(f"{kind}_ohm" for kind in RESISTORS), f"mim_{MIM_SIDE_UM}x{MIM_SIDE_UM}_f")
    return table_text(header, columns, rows)


# TABLE LIST

@dataclass
class Spec:
    name: str
    steps: dict  # step name: action(folder) -> result
    assemble: object  # results by step name -> table text


def single(name, action):
    return Spec(name, {"": action}, lambda results: results[""])


def specs():
    found = []
    for kind, lengths in MOS_LENGTHS.items():
        for l_um in lengths:
            for vds in MOS_VDS:
                for condition in CONDITIONS:
                    name = f"mos/{kind}_l{tag(l_um)}_vds{tag(vds)}_{condition}"
                    found.append(single(name, lambda folder, k=kind, l=l_um, v=vds, c=condition: mos_table(k, l, v, c, folder)))
                    for vsb in MOS_BODY.get((kind, l_um), ()):
                        found.append(single(f"mos/{kind}_l{tag(l_um)}_vds{tag(vds)}_vsb{tag(vsb)}_{condition}",
                                            lambda folder, k=kind, l=l_um, v=vds, c=condition, b=vsb:
                                            mos_table(k, l, v, c, folder, b)))
    for condition in CONDITIONS:
        for well in ("vdd", "lifted"):
            for l_um in UNIT_LENGTHS:
                found.append(single(f"pseudores/unit_{well}_l{tag(l_um)}_{condition}",
                                    lambda folder, w=well, l=l_um, c=condition: unit_table(w, l, c, folder)))
        found.append(single(f"pseudores/leak_{condition}", lambda folder, c=condition: leak_table(c, folder)))
        found.append(single(f"moscap/{MOSCAP_KIND}_{condition}", lambda folder, c=condition: moscap_table(c, folder)))
    steps = {f"{condition}_{passive}": (lambda folder, c=condition, p=passive: passive_row(c, p, folder))
             for condition in CONDITIONS for passive in PASSIVE_CORNERS}
    found.append(Spec("passives", steps, passives_text))
    return found


# GENERATION

class TableFailure(Exception):
    def __init__(self, name, reason):
        super().__init__(f"{name}: {reason}")


def write(path, text):
    """Writes through a temporary file, so that a table is either whole or absent."""
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def generate(chosen, out, work, jobs):
    results = {spec.name: {} for spec in chosen}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for spec in chosen:
            for step, action in spec.steps.items():
                folder = work / spec.name / step if step else work / spec.name
                futures[pool.submit(lambda action=action, folder=folder: action(fresh(folder)))] = (spec, step)
        try:
            for future in as_completed(futures):
                spec, step = futures[future]
                try:
                    results[spec.name][step] = future.result()
                    if len(results[spec.name]) == len(spec.steps):
                        write(out / f"{spec.name}.txt", spec.assemble(results[spec.name]))
                except (RunError, limits.LimitError, OSError, subprocess.SubprocessError) as error:
                    raise TableFailure(spec.name, str(error).splitlines()[0] if str(error) else type(error).__name__)
        except TableFailure:
            for future in futures:
                future.cancel()
            raise


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.tables", description=__doc__)
    parser.add_argument("--out", type=Path, required=True, help="folder of the tables (sizing/tables)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, 1 to {MAX_JOBS}")
    parser.add_argument("--only", nargs="+", metavar="NAME",
                        help="tables to make, by name below --out without .txt (mos/pfet_01v8_lvt_l1_vds0p6_tt); "
                             "shell patterns match several")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the ngspice runs")
    options = parser.parse_args(arguments)
    if not 1 <= options.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")

    chosen = specs()
    if options.only:
        for pattern in options.only:
            if not any(fnmatch.fnmatchcase(spec.name, pattern) for spec in chosen):
                print(f"tables: no table is named {pattern}", file=sys.stderr)
                return 1
        chosen = [spec for spec in chosen if any(fnmatch.fnmatchcase(spec.name, pattern) for pattern in options.only)]

    started = time.monotonic()
    try:
        kit_library()
        generate(chosen, options.out, options.work, options.jobs)
    except RunError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    except TableFailure as failure:
        print(f"tables: {failure}", file=sys.stderr)
        return 1
    print(f"tables: {len(chosen)} tables from {runs_done} ngspice runs in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
