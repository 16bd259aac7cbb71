"""Sizing of the FDSFI OTA at tt, and its figures at every condition."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ladder, limits, loop
from .kit import CONDITIONS, vth_mismatch
from .physics import thermal_voltage
from .units import UnitError, parse

GRID_UM = 0.005
MAX_FINGER_UM = 10.0
VDS_SATURATED = 0.6
PAIR_STEPS = 8  # fixed-point steps of the input pair's source with its body effect
GATE_LINE_LOW = 0.0          # the start-up path holds the pseudo-resistor gates at vss
SETTLE = 0.01
C2_LEAST = 0.25e-12
REFERENCE_FINGERS = 4           # fingers of the core unit and of the bias mirror, two units each
REPLICA_SINK = 0.1           # V that a replica's current sink needs on its drain, the replica's gate
A2_BRIDGE_SHARE = 0.5        # least share of A2's output CM that its bridges carry to the sink gates
WELL_LIFT = 0.2              # V of the pseudo-resistor well over the A2 level, across the well lift's resistor
# The replicas' current divider: the branch current through three mirrors (NMOS, PMOS, NMOS) of these unit
# ratios, four outputs of two units each at the last.
DIVIDER = {"divider_n1": "8:1", "divider_p": "5:1", "divider_n2": "10:2:2:2:2"}
DIVIDER_UNIT = {"divider_n1": ("nfet_01v8_lvt", 1.0), "divider_p": ("pfet_01v8_lvt", 1.0),
                "divider_n2": ("nfet_01v8_lvt", 0.5)}
DIVIDER_L = 4.0


class SizingError(ValueError):
    """A refusal with one line that names its cause."""


# TARGETS
SCHEMA = {
    "amplifier": {"gbw": "Hz", "load": "F", "input_cm": "V", "second_pole_over_gbw": "", "sine_input": "V",
                  "sine_frequency": "Hz", "noise_frequency": "Hz"},
    "loop": {"t0": "", "xi1": "Hz", "p2_over_xi1": "", "a2_gain": "", "a2_pole": "Hz", "gm2_over_gm1": "",
             "c2_wiring": "%", "r2_noise": "V", "filter_gain": ""},
    "currents": {"tail": "A", "cmfb": "A", "cmfb_fold": "A", "a2": "A", "a2_fold": "A",
                 "bias_core": "A", "replica": "A", "branch": "A", "source_unit": "A"},
    "passives": {"miller": "name", "nulling": "name", "bias": "name", "a2_degeneration": "name", "a2_input": "name",
                 "c1": "name", "c2": "name", "a2_input_cap": "name", "a2_cap": "F", "a2_linear": "V",
                 "cmfb_bridge": "F", "a2_bridge": "F", "cascode_margin": "V"},
    "pseudores": {"r1_unit": "ohm", "r1_units": "count", "r1_l": "um", "r2_units": "count", "r2_l": "um",
                  "cmfb_sense": "ohm", "cmfb_units": "count", "a2_sense": "ohm", "a2_units": "count",
                  "sense_l": "um", "well": "name"},
}
DEVICES = {
    "input_pair": {"kind": "name", "l": "um", "finger": "um", "fingers": "count", "sigma_measured": "V"},
    "tail": None, "load": None, "gm2": None, "gm2_tail": None, "source": None, "driver": None,
    "cmfb_pair": None, "cmfb_tail": None, "cmfb_source": None, "cmfb_cascode": None, "cmfb_mirror": None,
    "a2_pair": None, "a2_tail": None, "a2_source": None, "a2_cascode": None, "a2_sink": None,
    "bias_core": {"kind": "name", "l": "um", "gm_id": "", "ratio": ""},
    "bias_mirror": None,
}
BY_GM_ID = {"kind": "name", "l": "um", "gm_id": ""}
CAPACITORS = {"mim", "moscap"}
RESISTORS = {"res_high_po_0p35": "res_high_po_0p35_ohm", "res_xhigh_po_0p69": "res_xhigh_po_0p69_ohm"}


def read_value(section, key, value, unit):
    where = f"{section}.{key}"
    try:
        if unit == "name":
            if not isinstance(value, str) or not value:
                raise UnitError(f"{value!r} is not a name")
            return value
        if unit == "count":
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise UnitError(f"{value!r} is not a positive count")
            return value
        if unit == "%":
            if not isinstance(value, str) or not value.rstrip().endswith("%"):
                raise UnitError(f"{value!r} is not a percentage")
            return parse(value.rstrip()[:-1], "") / 100
        number = parse(value, unit)
    except UnitError as error:
        raise SizingError(f"targets: {where}: {error}") from None
    if number <= 0 and key != "input_cm":
        raise SizingError(f"targets: {where}: {value!r} must be positive")
    return number


def read_targets(path):
    try:
        raw = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SizingError(f"targets: cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"targets: {path}: {error}") from None
    targets = {}
    for section, keys in SCHEMA.items():
        values = raw.get(section)
        if not isinstance(values, dict):
            raise SizingError(f"targets: section [{section}] is missing")
        targets[section] = {}
        for key, unit in keys.items():
            if key not in values:
                raise SizingError(f"targets: {section}.{key} is missing")
            targets[section][key] = read_value(section, key, values[key], unit)
        for key in values:
            if key not in keys:
                raise SizingError(f"targets: {section}.{key} is not a known key")
    devices = raw.get("devices")
    if not isinstance(devices, dict):
        raise SizingError("targets: section [devices] is missing")
    targets["devices"] = {}
    for name, schema in DEVICES.items():
        schema = schema or BY_GM_ID
        values = devices.get(name)
        if not isinstance(values, dict):
            raise SizingError(f"targets: devices.{name} is missing")
        entry = {}
        for key, unit in schema.items():
            if key not in values:
                raise SizingError(f"targets: devices.{name}.{key} is missing")
            entry[key] = read_value(f"devices.{name}", key, values[key], unit)
        for key in values:
            if key not in schema:
                raise SizingError(f"targets: devices.{name}.{key} is not a known key")
        # a finger of 4 um lies inside every kind's width bins, so this holds the length alone
        try:
            limits.mos(entry["kind"]).check(entry.get("finger", 4.0), entry["l"])
        except limits.LimitError as error:
            raise SizingError(f"targets: devices.{name}: {error}") from None
        targets["devices"][name] = entry
    for name in devices:
        if name not in DEVICES:
            raise SizingError(f"targets: devices.{name} is not a device of the block")
    for key in ("miller", "c2", "c1", "a2_input_cap"):
        if targets["passives"][key] not in CAPACITORS:
            raise SizingError(f"targets: passives.{key} must be one of {', '.join(sorted(CAPACITORS))}")
    for key in ("nulling", "bias", "a2_degeneration", "a2_input"):
        if targets["passives"][key] not in RESISTORS:
            raise SizingError(f"targets: passives.{key} must be one of {', '.join(sorted(RESISTORS))}")
    if targets["passives"]["miller"] != "mim":
        raise SizingError("targets: passives.miller must be mim, since the Miller capacitors stay MIM")
    if targets["pseudores"]["well"] not in ("lifted", "vdd"):
        raise SizingError("targets: pseudores.well must be lifted or vdd")
    return targets


# DEVICES
@dataclass
class Device:
    name: str
    kind: str
    l: float           # um
    finger: float      # um
    fingers: int
    current: float     # A at tt
    count: int = 1     # instances in the block (2 for each side of a pair)
    role: str = ""

    @property
    def w(self):
        return self.finger * self.fingers


def snap_up(value):
    return math.ceil(round(value / GRID_UM, 6)) * GRID_UM


def finger_of(kind, width, fingers):
    """Width of one of `fingers` fingers for a total width (um), on the grid and at least the kind's least."""
    return round(max(snap_up(width / fingers), limits.mos(kind).w_min / 1000), 3)


def layout(name, kind, l_um, width, current, count, role):
    """Fingers of at most MAX_FINGER_UM, in pairs, for a total width (um); refused outside the kit's limits."""
    fingers = max(2, 2 * math.ceil(width / MAX_FINGER_UM / 2))
    finger = finger_of(kind, width, fingers)
    try:
        limits.mos(kind).check(finger, l_um)
    except limits.LimitError as error:
        raise SizingError(f"{name}: {error}") from None
    return Device(name, kind, l_um, finger, fingers, current, count, role)


@dataclass
class Design:
    targets: dict
    devices: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)      # passives and derived numbers at tt
    bias: dict = field(default_factory=dict)        # core current by condition, once the bias is sized


def size(targets, kit, hold_t0=True):
    """Every device, resistor, capacitor and current at tt."""
    design = Design(targets)
    devices, values = design.devices, design.values
    spec = targets["devices"]
    amp, loop_t, currents, passives, pseudo = (targets[key] for key in ("amplifier", "loop", "currents", "passives", "pseudores"))

    def by_gm_id(name, current, count, role):
        entry = spec[name]
        density = kit.density(entry["kind"], entry["l"], "tt", VDS_SATURATED, entry["gm_id"])
        devices[name] = layout(name, entry["kind"], entry["l"], current / density, current, count, role)
        return devices[name]

    def reference(name, current, role, count=1):
        """A device of REFERENCE_FINGERS fingers sized by its gm/ID, whose two-finger unit others repeat."""
        entry = spec[name]
        width = current / kit.density(entry["kind"], entry["l"], "tt", VDS_SATURATED, entry["gm_id"])
        finger = finger_of(entry["kind"], width, REFERENCE_FINGERS)
        devices[name] = Device(name, entry["kind"], entry["l"], finger, REFERENCE_FINGERS, current, count, role)
        return devices[name]

    def mirrored(name, current, count, role, source):
        """Whole two-finger units of `source`'s finger for about `current`, at least one."""
        unit = source.current * 2 / source.fingers
        units = max(1, round(current / unit))
        devices[name] = Device(name, source.kind, source.l, source.finger, 2 * units, units * unit, count, role)
        return devices[name]

    def cascode(name, current, role, what):
        """A cascode of whole units, with the diode of its gate bias one unit of the same finger, fed by a core unit."""
        entry = spec[name]
        bias_current = devices["bias_core"].current * 2 / devices["bias_core"].fingers
        units = max(1, round(current / bias_current))
        width = current / kit.density(entry["kind"], entry["l"], "tt", VDS_SATURATED, entry["gm_id"])
        finger = finger_of(entry["kind"], width, 2 * units)
        devices[name] = Device(name, entry["kind"], entry["l"], finger, 2 * units, current, 2, role)
        devices[f"{name}_bias"] = Device(f"{name}_bias", entry["kind"], entry["l"], finger, 2, current / units, 1,
                                         f"{what} cascode gate bias, diode")
        mirrored(f"{name}_sink", current / units, 1, f"sink of the {what} cascode bias", devices["bias_core"])
        source = devices[{"cmfb_cascode": "cmfb_source", "a2_cascode": "a2_source"}[name]]
        vdsat = kit.point(source.kind, source.l, "tt", VDS_SATURATED, source.w, source.current)["vdsat"]
        values[f"r_{name}"] = (vdsat + passives["cascode_margin"]) / (current / units)
        return devices[name]

    # bias: weak-inversion beta multiplier. Its unit device and its mirror are the references of every tail and
    # current source, which share their finger, so that each mirrors by its count of two-finger units.
    core = spec["bias_core"]
    i_core = currents["bias_core"]
    unit_core = reference("bias_core", i_core, "beta multiplier unit device")
    ratio = round(core["ratio"])
    devices["bias_core_k"] = Device("bias_core_k", unit_core.kind, unit_core.l, unit_core.finger,
                                    unit_core.fingers * ratio, i_core, 1, f"beta multiplier, {ratio} units")
    vgs_unit = kit.point(unit_core.kind, unit_core.l, "tt", VDS_SATURATED, unit_core.w, i_core)["vgs"]
    vgs_wide = kit.point(unit_core.kind, unit_core.l, "tt", VDS_SATURATED, devices["bias_core_k"].w, i_core)["vgs"]
    r_bias = (vgs_unit - vgs_wide) / i_core
    mirror = reference("bias_mirror", i_core, "beta multiplier mirror", count=2)
    values.update(r_bias=r_bias, bias_ratio=ratio)

    # first stage
    pair = spec["input_pair"]
    try:
        limits.mos(pair["kind"]).check(pair["finger"], pair["l"])
    except limits.LimitError as error:
        raise SizingError(f"input_pair: {error}") from None
    i1 = currents["tail"] / 2
    devices["input_pair"] = Device("input_pair", pair["kind"], pair["l"], pair["finger"], pair["fingers"], i1, 2,
                                   "first-stage input pair")
    gm1 = kit.point(pair["kind"], pair["l"], "tt", VDS_SATURATED, devices["input_pair"].w, i1)["gm"]
    mirrored("tail", currents["tail"], 1, "first-stage tail", mirror)

    i2 = mirrored("gm2_tail", 2 * loop_t["gm2_over_gm1"] * gm1 / spec["gm2"]["gm_id"], 1, "gm2 tail", mirror).current / 2
    by_gm_id("gm2", i2, 2, "offset transconductor gm2")
    by_gm_id("load", i1 + i2, 2, "first-stage load, gate on cmi")

    # second stage and compensation. The sources have a diode of their own, fed by core units, and the driver's
    # current is rounded up to whole units of it.
    cc = gm1 / (2 * math.pi * amp["gbw"])
    bridge = passives["cmfb_bridge"]
    load = amp["load"] + bridge
    driver = spec["driver"]
    density = kit.density(driver["kind"], driver["l"], "tt", VDS_SATURATED, driver["gm_id"])
    gm6, c_inner, i6 = 0.0, 0.0, 0.0
    for _ in range(30):
        pole = amp["second_pole_over_gbw"] * amp["gbw"]
        gm6 = 2 * math.pi * pole * (c_inner * cc + c_inner * load + cc * load) / cc
        i6 = gm6 / driver["gm_id"]
        devices["driver"] = layout("driver", driver["kind"], driver["l"], i6 / density, i6, 2, "second-stage driver")
        c_inner = kit.point(driver["kind"], driver["l"], "tt", VDS_SATURATED, devices["driver"].w, i6)["cgg"]
        if gm6 > 1.0:
            raise SizingError("the second stage cannot place its pole: the driver's gate loads the first stage too much")
    source_unit = currents["source_unit"]
    units = math.ceil(i6 / source_unit - 1e-9)
    i6 = units * source_unit
    devices["driver"] = layout("driver", driver["kind"], driver["l"], i6 / density, i6, 2, "second-stage driver")
    c_inner = kit.point(driver["kind"], driver["l"], "tt", VDS_SATURATED, devices["driver"].w, i6)["cgg"]
    gm6 = kit.point(driver["kind"], driver["l"], "tt", VDS_SATURATED, devices["driver"].w, i6)["gm"]
    source = spec["source"]
    unit_width = source_unit / kit.density(source["kind"], source["l"], "tt", VDS_SATURATED, source["gm_id"])
    finger = finger_of(source["kind"], unit_width, 2)
    devices["source"] = Device("source", source["kind"], source["l"], finger, 2 * units, i6, 2,
                               "second-stage current source")
    devices["source_bias"] = Device("source_bias", source["kind"], source["l"], finger, 2, source_unit, 1,
                                    "second-stage source gate bias, diode")
    mirrored("source_sink", source_unit, 1, "sink of the second stage's diode", unit_core)
    rz = (1 + load / cc) / gm6
    values.update(gm1=gm1, gm2=loop_t["gm2_over_gm1"] * gm1, gm6=gm6, cc=cc, rz=rz, c_inner=c_inner, c_load=load)

    # output CMFB amplifier: native pair folded into PMOS cascodes, whose drains are diodes at the loads' density,
    # one of them cmo
    i8, fold = currents["cmfb"], currents["cmfb_fold"]
    by_gm_id("cmfb_pair", i8, 2, "CMFB error amplifier pair")
    mirrored("cmfb_tail", 2 * i8, 1, "CMFB tail", unit_core)
    mirrored("cmfb_source", i8 + fold, 2, "CMFB fold current source", mirror)
    cascode("cmfb_cascode", fold, "CMFB folded cascode", "CMFB")
    by_gm_id("cmfb_mirror", fold, 2, "CMFB diode load, one of them cmo")

    # A2: degenerated native pair folded into the outputs, an RC low-pass before it sets its pole
    i_a2 = mirrored("a2_tail", currents["a2"], 2, "A2 tail, one each side", unit_core).current
    a2_fold = mirrored("a2_source", i_a2 + currents["a2_fold"], 2, "A2 fold current source", mirror).current - i_a2
    span = passives["a2_linear"] / i_a2
    pair_a2 = by_gm_id("a2_pair", i_a2, 2, "A2 input pair")
    gm9 = kit.point(pair_a2.kind, pair_a2.l, "tt", VDS_SATURATED, pair_a2.w, i_a2)["gm"]
    # The pair's source carries the signal across the degeneration, and its body is vss, so the resistor
    # counts n times.
    n9 = kit.slope_factor(pair_a2.kind, pair_a2.l, "tt", VDS_SATURATED)
    degeneration = (span - 2 / gm9) / n9
    if degeneration <= 0:
        raise SizingError("A2: its pair alone gives more than the degeneration asked; lower a2_pair gm_id")
    r_out = loop_t["a2_gain"] * span
    r_in = 1 / (2 * math.pi * loop_t["a2_pole"] * passives["a2_cap"])
    cascode("a2_cascode", a2_fold, "A2 folded cascode", "A2")
    by_gm_id("a2_sink", a2_fold, 2, "A2 output sink, gate on A2's CM sense")
    values.update(a2_current=i_a2, a2_fold=a2_fold, a2_degeneration=degeneration, a2_output_resistor=r_out,
                  a2_input_resistor=r_in, gm9=gm9)

    # The A2 level is one side of A2 copied device for device: the fold with its pair on vcm, so that the tail
    # sits at A2's tail drain, and the cascode into a copy of the sink whose gate sits behind a copy of one side
    # of A2's sense and its bridge. The replicas then sit at A2's own output level, which matters because a
    # pseudo-resistor's value moves by about 3% a millivolt of its source. The well lift has a branch of its own,
    # a copy of the sink as a diode under a resistor, so that the level's cascode keeps A2's drain level.
    copies = (("level_source", "a2_source", "source, a copy of A2's"),
              ("level_pair", "a2_pair", "pair, a copy of A2's, its gate on vcm"),
              ("level_tail", "a2_tail", "tail, a copy of A2's"), ("level_cascode", "a2_cascode", "cascode, a copy of A2's"),
              ("level", "a2_sink", "sink, a copy of A2's behind a copy of one side of its sense, the replicas' source"))
    for copy, name, role in copies:
        device = devices[name]
        devices[copy] = Device(copy, device.kind, device.l, device.finger, device.fingers, device.current, 1,
                               f"A2 level branch {role}")
    well = mirrored("well_source", a2_fold, 1, "well lift source", mirror)
    sink = devices["a2_sink"]
    devices["well_diode"] = Device("well_diode", sink.kind, sink.l, sink.finger, sink.fingers, well.current, 1,
                                   "well lift diode, a copy of A2's sink")
    level_current = devices["level_source"].current + well.current
    values["r_well"] = WELL_LIFT / well.current
    branch = mirrored("divider_source", currents["branch"], 1, "feed of the replicas' divider", mirror).current
    steps = [int(stage.split(":")[0]) // int(stage.split(":")[1]) for stage in DIVIDER.values()]
    if abs(branch / math.prod(steps) / currents["replica"] - 1) > 1e-6:
        raise SizingError(f"the replicas' divider gives {branch / math.prod(steps):.3g} A from the branch current, "
                          f"not the replica current {currents['replica']:.3g} A")
    for name, (kind, finger) in DIVIDER_UNIT.items():
        devices[name] = Device(name, kind, DIVIDER_L, finger, 2, 0.0, 1, f"replica divider, ratio {DIVIDER[name]}")
    values["distribution"] = (sum(devices[name].current * devices[name].count
                                  for name in ("source_sink", "cmfb_cascode_sink", "a2_cascode_sink"))
                              + level_current + branch * (1 + 1 / steps[0] + 1 / (steps[0] * steps[1])))

    # pseudo-resistor groups, each with its own replica
    level_a2 = kit.point(devices["a2_sink"].kind, devices["a2_sink"].l, "tt", VDS_SATURATED,
                         devices["a2_sink"].w, a2_fold)["vgs"]
    values["replicas"] = replicas = {}
    vcm_tt = CONDITIONS["tt"][1] / 2

    def replica(name, resistance, condition, level, l_um):
        gate, current = kit.reach(pseudo["well"], condition, level, resistance, l_um)
        end = replica_leak(kit, pseudo["well"], condition, level, gate)
        units = max(1, round(currents["replica"] * scale_at(design, kit, condition) / (current + end)))
        replicas[name] = {"units": units, "current": currents["replica"], "l": l_um}

    level_ss = kit.point(devices["a2_sink"].kind, devices["a2_sink"].l, "ss", VDS_SATURATED,
                         devices["a2_sink"].w, a2_fold * scale_at(design, kit, "ss"))["vgs"]
    values.update(level_a2=level_a2)
    replica("r1", pseudo["r1_unit"], "ss", level_ss, pseudo["r1_l"])
    replica("cmfb_sense", pseudo["cmfb_sense"] / pseudo["cmfb_units"], "tt", vcm_tt, pseudo["sense_l"])
    replica("a2_sense", pseudo["a2_sense"] / pseudo["a2_units"], "tt", level_a2, pseudo["sense_l"])

    # filter: C1 for xi1 at tt, R2 for the ladder's second pole, and C2 for the R2 noise at ss. The gm2 gates
    # count in C2, and the drawn part keeps at least C2_LEAST so that routing stays a small share of it.
    gm2_device = devices["gm2"]
    gate = kit.point(gm2_device.kind, gm2_device.l, "tt", VDS_SATURATED, gm2_device.w, gm2_device.current)["cgg"]
    p2 = loop_t["p2_over_xi1"] * loop_t["xi1"]
    c2 = 5e-12
    r2 = 1 / (2 * math.pi * p2 * (c2 + gate))
    c1 = 20e-12
    for _ in range(12):
        values.update(c1=c1, c2=c2, r2=r2)
        replica("r2", r2 / pseudo["r2_units"], "tt", level_a2, pseudo["r2_l"])
        c1 = solve_c1(design, kit)
        values["c1"] = c1
        r1 = unit_resistances(design, kit, "tt")[0] * pseudo["r1_units"]
        r2 = solve_r2(r1, c1, c2 + gate, p2)
        values["r2"] = r2
        replica("r2", r2 / pseudo["r2_units"], "tt", level_a2, pseudo["r2_l"])
        noise = figures(design, kit, "ss")["noise"]["r2"]
        c2 = max((c2 + gate) * (noise / loop_t["r2_noise"]) ** 2 - gate, C2_LEAST)
        r2 = solve_r2(r1, c1, c2 + gate, p2)
    values.update(c1=c1, c2=c2, r2=r2, gm2_gate=gate)
    replica("r2", r2 / pseudo["r2_units"], "tt", level_a2, pseudo["r2_l"])
    values["c1_area"] = capacitor_area(design, kit, "c1", c1, level_a2)
    values["a2_cap_area"] = capacitor_area(design, kit, "a2_input_cap", passives["a2_cap"], vcm_tt)
    values["c2_area"] = capacitor_area(design, kit, "c2", c2, level_a2)

    share = figures(design, kit, "tt", quick=True)["a2_cm"]["share"]
    if share < A2_BRIDGE_SHARE:
        raise SizingError(f"A2's CM bridges carry {share:.2f} of its output common mode to the sink gates at tt, "
                          f"below {A2_BRIDGE_SHARE:g}; raise passives.a2_bridge")
    if hold_t0:
        check_t0(figures(design, kit, "tt")["t0"], loop_t["t0"])
    return design


def check_t0(t0, target, tolerance=0.25):
    """Refuses a T0 at tt more than `tolerance` away from its target."""
    if abs(t0 / target - 1) > tolerance:
        raise SizingError(f"T0 at tt is {t0:.1f} against the target {target:g}; change gm2_over_gm1, a2_gain "
                          "or the first stage")


def mim_density(kit, condition):
    return kit.passives(condition)["mim_10x10_f"] / 100.0


def bisect(low, high, below, steps=80):
    """The point between low and high (both positive) where `below(x)` turns false, halving in log."""
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if below(middle):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def solve_r2(r1, c1, c2, p2):
    return bisect(1.0, 1e13, lambda r2: ladder.poles(r1, c1, r2, c2)[1] > p2)


def solve_c1(design, kit):
    target = design.targets["loop"]["xi1"]

    def below(c1):
        design.values["c1"] = c1
        xi1 = figures(design, kit, "tt", quick=True)["xi1"]
        return xi1 is None or xi1 > target

    return bisect(1e-13, 1e-9, below, steps=60)


# CONDITIONS
def scale_at(design, kit, condition):
    """Bias current at `condition` over its value at tt, from the beta multiplier's own equation."""
    return core_current(design, kit, condition) / core_current(design, kit, "tt")


def core_current(design, kit, condition):
    if condition not in design.bias:
        design.bias[condition] = solve_core(design, kit, condition)
    return design.bias[condition]


def solve_core(design, kit, condition):
    unit, wide = design.devices["bias_core"], design.devices["bias_core_k"]
    resistor = design.values["r_bias"] * resistance_factor(design, kit, "bias", condition)

    def excess(current):
        first = kit.point(unit.kind, unit.l, condition, VDS_SATURATED, unit.w, current)["vgs"]
        second = kit.point(wide.kind, wide.l, condition, VDS_SATURATED, wide.w, current)["vgs"]
        return first - second - current * resistor

    low, high = unit.current / 20, unit.current * 20
    if excess(low) <= 0 or excess(high) >= 0:
        raise SizingError(f"the beta multiplier has no live state between {low:.3g} and {high:.3g} A at {condition}")
    return bisect(low, high, lambda current: excess(current) > 0)


def resistance_factor(design, kit, role, condition):
    column = RESISTORS[design.targets["passives"][role]]
    return kit.passives(condition)[column] / kit.passives("tt")[column]


def capacitance_factor(kit, condition):
    return kit.passives(condition)["mim_10x10_f"] / kit.passives("tt")["mim_10x10_f"]


def capacitor_at(design, kit, role, value, condition, node, node_tt):
    """A capacitor drawn for `value` at tt: a MOS gate follows its table at its node, a MIM its corner."""
    if design.targets["passives"][role] == "moscap":
        return value * kit.moscap(condition, node) / kit.moscap("tt", node_tt)
    return value * capacitance_factor(kit, condition)


def capacitor_area(design, kit, role, value, node_tt):
    """Plate or gate area (um2) of a capacitor of `value` at tt."""
    if design.targets["passives"][role] == "moscap":
        return value / kit.moscap("tt", node_tt)
    return value / mim_density(kit, "tt")


def replica_unit(design, kit, name, condition, level):
    """Gate, unit resistance and unit current of a group at `condition`, from its replica.

    Each replica unit's drain junction sits on the gate node and leaks into it, so the sink's current less
    that leakage is what the channels carry.
    """
    pseudo = design.targets["pseudores"]
    replica = design.values["replicas"][name]
    current = replica["current"] * scale_at(design, kit, condition)
    unit = current / replica["units"]
    for _ in range(3):
        gate, _ = kit.replica(pseudo["well"], condition, level, unit, replica["l"])
        unit = current / replica["units"] - replica_leak(kit, pseudo["well"], condition, level, gate)
        if unit <= 0:
            raise SizingError(f"the {name} replica's own junctions take all of its current at {condition}")
    gate, resistance = kit.replica(pseudo["well"], condition, level, unit, replica["l"])
    return gate, resistance, unit


def replica_leak(kit, well, condition, level, gate):
    """Leakage of one replica unit's drain junction, which sits on the replica's gate node."""
    reverse = kit.well_voltage(well, condition, level) - gate
    return kit.leakage(condition, min(max(reverse, 0.05), 1.0))[0]


def unit_resistances(design, kit, condition):
    """Small-signal resistance of one unit of R1 and of R2 at `condition`, set by their replicas."""
    level = a2_level(design, kit, condition)
    return [replica_unit(design, kit, name, condition, level)[1] for name in ("r1", "r2")]


def a2_level(design, kit, condition):
    sink = design.devices["a2_sink"]
    return kit.point(sink.kind, sink.l, condition, VDS_SATURATED, sink.w,
                     sink.current * scale_at(design, kit, condition))["vgs"]


def points(design, kit, condition):
    scale = scale_at(design, kit, condition)
    return {name: dict(kit.point(device.kind, device.l, condition, VDS_SATURATED, device.w, device.current * scale),
                       current=device.current * scale)
            for name, device in design.devices.items() if device.current > 0}


def figures(design, kit, condition, quick=False):
    """Every figure of the block at one condition."""
    targets, values, devices = design.targets, design.values, design.devices
    amp, loop_t, passives, pseudo = (targets[key] for key in ("amplifier", "loop", "passives", "pseudores"))
    process, vdd, temp, _ = CONDITIONS[condition]
    ut = thermal_voltage(temp)
    op = points(design, kit, condition)
    scale = scale_at(design, kit, condition)
    cap = capacitance_factor(kit, condition)
    out = {"condition": condition, "vdd": vdd, "temp": temp, "scale": scale}

    level = a2_level(design, kit, condition)

    # input pair
    # The pair's well is on vdd, so its bulk sits vdd less its source beyond the source. At a low VDS the pair
    # also needs more gate voltage for its current, which raises its source.
    first_drain = op["driver"]["vgs"]
    pair = devices["input_pair"]
    pair_current = op["input_pair"]["current"]
    pair_vds, pair_vsb = VDS_SATURATED, 0.0
    for _ in range(PAIR_STEPS):
        vgs = kit.point_body(pair.kind, pair.l, condition, pair_vds, pair.w, pair_current, pair_vsb)["vgs"]
        # a source above vdd has no headroom, which the stack's margin reports, so the body bias stops at zero
        pair_vds, pair_vsb = amp["input_cm"] + vgs - first_drain, max(vdd - amp["input_cm"] - vgs, 0.0)
    op["input_pair"] = dict(kit.point_body(pair.kind, pair.l, condition, pair_vds, pair.w, pair_current, pair_vsb),
                            current=pair_current)
    out["pair_vds"], out["pair_vsb"] = pair_vds, pair_vsb

    # amplifier
    gm1, gm6 = op["input_pair"]["gm"], op["driver"]["gm"]
    drain_source = {
        "load": first_drain,
        "gm2": level + op["gm2"]["vgs"] - first_drain,
        "driver": vdd / 2,
        "source": vdd / 2,
    }
    gds = {name: output_conductance(design, kit, condition, name, op, vds) for name, vds in drain_source.items()}
    gds["input_pair"] = op["input_pair"]["gds"]
    r_inner = 1 / (gds["input_pair"] + gds["load"] + gds["gm2"])
    r_out = 1 / (gds["driver"] + gds["source"])
    cc = values["cc"] * cap
    rz = values["rz"] * resistance_factor(design, kit, "nulling", condition)
    c_load = amp["load"] + passives["cmfb_bridge"] * cap
    c_inner = op["driver"]["cgg"]
    miller = loop.Miller(gm1, gm6, r_inner, r_out, cc, rz, c_inner, c_load)
    a1 = gm1 * r_inner * gm6 * r_out
    frequencies = loop.grid(1e-3, 1e9, 40 if quick else 100)
    open_loop = loop.amplifier(miller, frequencies)
    out["a1"] = a1
    out["gm1"], out["gm6"] = gm1, gm6

    # filter with its leakage
    group_levels = {"r1": level, "r2": level, "cmfb_sense": vdd / 2, "a2_sense": level}
    units = {name: replica_unit(design, kit, name, condition, group_level)
             for name, group_level in group_levels.items()}
    r1_unit, r2_unit = units["r1"][1], units["r2"][1]
    end, inner = kit.leakage(condition, max(kit.well_voltage(pseudo["well"], condition, level) - level, 0.05))
    n1, n2 = pseudo["r1_units"], pseudo["r2_units"]
    leak = [inner] * (n1 - 1) + [2 * end] + [inner] * (n2 - 1) + [end]
    c1 = capacitor_at(design, kit, "c1", values["c1"], condition, level, values["level_a2"])
    c2_drawn = capacitor_at(design, kit, "c2", values["c2"], condition, level, values["level_a2"])
    c2 = c2_drawn + op["gm2"]["cgg"]
    flt = ladder.Filter(level, ut, [r1_unit] * n1, [r2_unit] * n2, c1, c2, leak)
    gain_f = ladder.dc_gain(flt)
    levels = ladder.node_levels(flt)
    out.update(level=level, r1=r1_unit * n1, r2=r2_unit * n2, c1=c1, c2=c2, filter_gain=gain_f,
               node1=levels[n1 - 1], gate=levels[-1], leak_end=end, leak_inner=inner,
               leak_past_first=sum(leak), r1_first_limit=ut / r1_unit)

    # every group's unit and the leakage that its first unit carries back
    groups = {}
    series_of = {"r1": n1, "r2": n2, "cmfb_sense": pseudo["cmfb_units"], "a2_sense": pseudo["a2_units"]}
    for name, group_level in group_levels.items():
        replica, series = values["replicas"][name], series_of[name]
        gate_v, r_unit, _ = units[name]
        group_well = kit.well_voltage(pseudo["well"], condition, group_level)
        group_end, group_inner = kit.leakage(condition, max(group_well - group_level, 0.05))
        past = sum(leak) if name == "r1" else group_inner * (series - 1) + group_end
        groups[name] = {"level": group_level, "gate": gate_v, "r_unit": r_unit, "leak": past,
                        "limit": ut / r_unit, "replica_current": replica["current"] * scale}
    out["groups"] = groups

    # A2 and the offset loop
    pair_a2 = devices["a2_pair"]
    n9 = kit.slope_factor(pair_a2.kind, pair_a2.l, condition, VDS_SATURATED)
    a2_span = n9 * values["a2_degeneration"] * resistance_factor(design, kit, "a2_degeneration", condition) \
        + 2 / op["a2_pair"]["gm"]
    a2_gain = values["a2_output_resistor"] * resistance_factor(design, kit, "a2_degeneration", condition) / a2_span
    a2_cap = capacitor_at(design, kit, "a2_input_cap", passives["a2_cap"], condition, vdd / 2,
                          CONDITIONS["tt"][1] / 2)
    a2_pole = 1 / (2 * math.pi * values["a2_input_resistor"] * resistance_factor(design, kit, "a2_input", condition)
                   * a2_cap)
    gm2 = op["gm2"]["gm"]
    t0 = a1 * gm2 / gm1 * a2_gain * gain_f
    bridge = passives["a2_bridge"] * cap
    # the bridges load each output to the sense midpoint, which the differential signal holds still
    a2_output_pole = 1 / (2 * math.pi * values["a2_output_resistor"] / 2
                          * resistance_factor(design, kit, "a2_degeneration", condition) * bridge)
    out.update(a2_gain=a2_gain, a2_pole=a2_pole, a2_output_pole=a2_output_pole, t0=t0, gm2=gm2)
    out["a2_cm"] = a2_cm_loop(design, kit, condition, op, units["a2_sense"][1], bridge)

    def offset_loop(c2_node):
        shaped = ladder.Filter(level, ut, [r1_unit] * n1, [r2_unit] * n2, c1, c2_node, leak)
        a2 = a2_gain / ((1 + 1j * frequencies / a2_pole) * (1 + 1j * frequencies / a2_output_pole))
        return open_loop * (gm2 / gm1) * a2 * ladder.transfer(shaped, frequencies)

    through = offset_loop(c2)
    closed = open_loop / (1 + through)
    xi1, xi2, peak = loop.corners(frequencies, closed)
    out.update(xi1=xi1, xi2=xi2, peak_gain=peak)
    if quick:
        return out
    out["os_margin"], out["os_crossover"] = loop.margin(frequencies, through)
    out["os_margin_wired"], _ = loop.margin(frequencies, offset_loop(c2 + loop_t["c2_wiring"] * c2_drawn))
    single = 1 / (2 * math.pi * (flt.r1_units[0] * n1 * (c1 + c2) + r2_unit * n2 * c2))
    pole_a1 = gbw_of(gm1, cc) / a1
    out["xi_paper"] = loop.paper_corners(t0, pole_a1, single)
    out["ladder_poles"] = ladder.poles(r1_unit * n1, c1, r2_unit * n2, c2)

    # amplifier figures
    out["gbw"] = gbw_of(gm1, cc)
    out["dm_margin"], out["ugf"] = loop.margin(frequencies, open_loop)
    out["second_pole"] = gm6 * cc / (2 * math.pi * (c_inner * cc + c_inner * c_load + cc * c_load))
    out["zero"] = 1 / (2 * math.pi * cc * (rz - 1 / gm6)) if rz > 1 / gm6 else -1 / (2 * math.pi * cc * (1 / gm6 - rz))
    out["third_pole"] = 1 / (2 * math.pi * rz * c_inner)

    # sine test
    f_sine = amp["sine_frequency"]
    at_sine = float(np.interp(math.log(f_sine), np.log(frequencies), np.abs(closed)))
    vo = amp["sine_input"] * at_sine
    a2_input = vo / math.hypot(1, f_sine / a2_pole)
    a2_ac = a2_gain * a2_input
    out.update(sine_output=vo, a2_input=a2_input, a2_ac=a2_ac)

    # noise at the noise frequency, input-referred, both halves
    f_noise = amp["noise_frequency"]
    scale_noise = math.sqrt(1e4 / f_noise)

    def density(name):
        return math.hypot(op[name]["en_thermal"], op[name]["en_flicker"] * scale_noise)

    stage1 = abs(gm1 / (1 / r_inner + 2j * math.pi * f_noise * cc))
    noise = {
        "pair_thermal": math.sqrt(2) * op["input_pair"]["en_thermal"],
        "pair_flicker": math.sqrt(2) * op["input_pair"]["en_flicker"] * scale_noise,
        "loads": math.sqrt(2) * op["load"]["gm"] / gm1 * density("load"),
        "gm2": math.sqrt(2) * gm2 / gm1 * density("gm2"),
        "second_stage": math.sqrt(2) * math.hypot(density("driver"), op["source"]["gm"] / gm6 * density("source"))
        / stage1,
        "r2": ladder.r2_noise(temp, r2_unit * n2, c2, f_noise, gm2 / gm1),
    }
    noise["total"] = math.sqrt(sum(value ** 2 for value in noise.values()))
    out["noise"] = noise

    # offset by equation (14)
    spec = design.targets["devices"]
    sigma_pair = spec["input_pair"]["sigma_measured"]

    def sigma_vt(name):
        device = devices[name]
        return math.sqrt(2) * vth_mismatch(device.kind) / math.sqrt(device.w * device.l)

    sigma1 = math.hypot(sigma_pair, op["load"]["gm"] / gm1 * sigma_vt("load"))
    sigma_gm2 = sigma_vt("gm2")
    span = a2_span
    sigma2 = math.sqrt(sigma_vt("a2_pair") ** 2 + (op["a2_source"]["gm"] * span * sigma_vt("a2_source")) ** 2
                       + (op["a2_sink"]["gm"] * span * sigma_vt("a2_sink")) ** 2)
    residual = math.sqrt((sigma1 / (1 + t0)) ** 2 + (gm2 / gm1 * sigma_gm2 / (1 + t0)) ** 2
                         + (t0 / (1 + t0) * sigma2 / a1) ** 2)
    paper = math.hypot(gm1 / gm2 / (a1 * a2_gain) * sigma1, sigma2 / a1)
    out["offset"] = {"sigma1": sigma1, "sigma_gm2": sigma_gm2, "sigma2": sigma2, "residual": residual,
                     "equation14": paper, "compensation": 100 * (1 - sigma2 / (a1 * sigma1)),
                     "twin": sigma1, "startup_offset": 3 * sigma1,
                     "startup_output": a1 * 3 * sigma1 / (1 + t0)}
    drive = gm1 / gm2 * 3 * sigma1 / (a2_gain * gain_f)
    out["a2_drive"] = drive

    # rectified rise behind R1 under the sine, and the start-up charge
    per_unit = a2_ac / 2 / n1
    out["rise"] = n1 * ladder.rectified_rise(per_unit, ut)
    out["headroom"] = headroom(design, kit, condition, op, level, out)
    out["ceiling"] = vdd - op["gm2"]["vgs"] - op["gm2_tail"]["vdsat"]
    r1_on = on_resistance(kit, pseudo["well"], condition, level, pseudo["r1_l"])
    r2_on = on_resistance(kit, pseudo["well"], condition, level, pseudo["r2_l"])
    out["charge_time"] = ladder.charge_time(r1_on * n1 * (c1 + c2) + r2_on * n2 * c2, 1.0, SETTLE)

    # supply current by branch
    current = {
        "bias": 2 * op["bias_core"]["current"] + sum(r["current"] for r in values["replicas"].values()) * scale,
        "distribution": scale * values["distribution"],
        "first_stage": op["tail"]["current"],
        "second_stage": 2 * op["driver"]["current"],
        "cmfb": 2 * op["cmfb_source"]["current"],
        "a2": 2 * op["a2_source"]["current"],
        "gm2": op["gm2_tail"]["current"],
    }
    current["total"] = sum(current.values())
    out["current"] = current
    return out


def a2_cm_loop(design, kit, condition, op, sense_unit, bridge):
    """A2's common-mode loop: both sinks into the outputs' conductance, back through the two bridged senses.

    The outputs' own capacitance is not counted, so the loop's margin is left to the loopgain bench.
    """
    sink, cascode, source = op["a2_sink"], op["a2_cascode"], op["a2_source"]
    conductance = sink["gds"] + cascode["gds"] * source["gds"] / cascode["gm"]
    sense = sense_unit * design.targets["pseudores"]["a2_units"] / 2
    gates = 2 * sink["cgg"]
    return {"t0": sink["gm"] / conductance,
            "sense_pole": 1 / (2 * math.pi * sense * gates),
            "bridge_zero": 1 / (2 * math.pi * sense * 2 * bridge),
            "bridged_pole": 1 / (2 * math.pi * sense * (2 * bridge + gates)),
            "share": 2 * bridge / (2 * bridge + gates)}


def output_conductance(design, kit, condition, name, op, vds):
    """gds of a device at its own |VDS|, which the first stage holds well below the tables' 0.6 V."""
    device = design.devices[name]
    return kit.point_above(device.kind, device.l, condition, vds, device.w, op[name]["current"])["gds"]


def gbw_of(gm1, cc):
    return gm1 / (2 * math.pi * cc)


def on_resistance(kit, well, condition, level, l_um):
    """Resistance of one unit with its gate held at vss, at the table's level nearest to `level`."""
    data = kit.unit_table(well, condition, l_um)
    levels = data.column("level_v")
    steps = sorted(set(np.round(levels, 6)))
    nearest = min(steps, key=lambda step: abs(step - level))
    rows = np.abs(levels - nearest) < 1e-6
    gate, resistance = data.column("vg_v")[rows], data.column("r_ohm")[rows]
    return float(np.exp(np.interp(GATE_LINE_LOW, gate, np.log(resistance))))


# HEADROOM
def headroom(design, kit, condition, op, level, out):
    """Margin (V) of every stack; a negative margin is a stack without headroom."""
    amp = design.targets["amplifier"]
    vdd = CONDITIONS[condition][1]
    vcm = vdd / 2
    vicm = amp["input_cm"]
    swing = out["sine_output"] / 2
    pair_source = vicm + op["input_pair"]["vgs"]
    first_drain = op["driver"]["vgs"]
    stacks = {}
    stacks["first stage"] = min(
        vdd - pair_source - op["tail"]["vdsat"],
        pair_source - first_drain - op["input_pair"]["vdsat"],
        first_drain - op["load"]["vdsat"],
    )
    stacks["second stage"] = min(vdd - vcm - swing - op["source"]["vdsat"], vcm - swing - op["driver"]["vdsat"])
    native_source = vcm - op["cmfb_pair"]["vgs"]
    cmo = op["load"]["vgs"]
    scale = scale_at(design, kit, condition)
    r_factor = resistance_factor(design, kit, "bias", condition)

    def drop(name):
        return design.values[f"r_{name}"] * r_factor * design.devices[f"{name}_bias"].current * scale

    fold_top = vdd - drop("cmfb_cascode")
    stacks["CMFB amplifier"] = min(
        vdd - fold_top - op["cmfb_source"]["vdsat"],
        native_source - op["cmfb_tail"]["vdsat"],
        fold_top - native_source - op["cmfb_pair"]["vdsat"],
        fold_top - op["cmfb_cascode"]["vdsat"] - cmo,
        cmo - op["cmfb_mirror"]["vdsat"],
    )
    a2_swing = out["a2_input"] / 2
    a2_source = vcm + a2_swing - op["a2_pair"]["vgs"]
    a2_out = out["a2_ac"] / 2 + out["a2_drive"] / 2
    fold_top = vdd - drop("a2_cascode")
    stacks["A2"] = min(
        vdd - fold_top - op["a2_source"]["vdsat"],
        vcm - a2_swing - op["a2_pair"]["vgs"] - op["a2_tail"]["vdsat"],
        fold_top - a2_source - op["a2_pair"]["vdsat"],
        fold_top - op["a2_cascode"]["vdsat"] - level - a2_out,
        level - a2_out - op["a2_sink"]["vdsat"],
    )
    gate = out["gate"] + out["rise"]
    gm2_source = gate + op["gm2"]["vgs"]
    stacks["A2 to gm2"] = min(vdd - gm2_source - op["gm2_tail"]["vdsat"],
                              gm2_source - first_drain - op["gm2"]["vdsat"])
    core, wide, mirror = op["bias_core"], op["bias_core_k"], op["bias_mirror"]
    drop = core["current"] * design.values["r_bias"] * resistance_factor(design, kit, "bias", condition)
    stacks["beta multiplier"] = min(vdd - core["vgs"] - mirror["vdsat"],
                                    vdd - mirror["vgs"] - drop - wide["vdsat"])
    # the start-up injector (gate pulled to vdd while the core is off) must conduct and pull the mirror's gates down
    stacks["start-up"] = vdd - core["vth"] - mirror["vgs"]
    for name, group in out["groups"].items():
        stacks[f"replica {name}"] = group["gate"] - REPLICA_SINK
    return stacks
