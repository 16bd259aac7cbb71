"""Operating points and constants of the kit's devices, from the committed tables."""

import math
import os
import re
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import table
from .tables import CONDITIONS as TABLE_CONDITIONS, MOS_BODY, MOS_VDS
from .physics import thermal_voltage


class KitError(ValueError):
    pass


# CONDITIONS
# name: (process, vdd, temperature, passives). The device tables' five conditions come first, then each
# signed-off corner with its resistors and capacitors high and low, which leave the devices alone.
SIGNED_OFF = ("tt", "ss", "ff")
CONDITIONS = {name: (corner.process, corner.vdd, corner.temp, "nom") for name, corner in TABLE_CONDITIONS.items()}
CONDITIONS.update({f"{name}_rc_{passives}": (*CONDITIONS[name][:3], passives)
                   for name in SIGNED_OFF for passives in ("high", "low")})


def device_condition(name):
    """The condition whose MOS tables serve `name`."""
    if name not in CONDITIONS:
        raise KitError(f"unknown condition {name}")
    return name.split("_rc_")[0]


class Kit:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.cache = {}

    def mos(self, kind, l_um, condition, vds, vsb=0):
        key = ("mos", kind, l_um, condition, vds, vsb)
        if key not in self.cache:
            self.cache[key] = table.mos(self.folder, kind, l_um, device_condition(condition), vds, vsb)
        return self.cache[key]

    def slope_factor(self, kind, l_um, condition, vds):
        """Subthreshold slope factor n from the highest gm/ID of the sweep, 1 / (n U_T)."""
        ut = thermal_voltage(CONDITIONS[condition][2])
        return 1 / (ut * float(np.max(self.mos(kind, l_um, condition, vds).column("gm_id"))))

    def point(self, kind, l_um, condition, vds, w_um, current, vsb=0):
        """Operating point of a device of total width w_um carrying `current`, by current density."""
        data = self.mos(kind, l_um, condition, vds, vsb)
        density = current / w_um
        id_w = data.column("id_w")
        if not id_w[0] <= density <= id_w[-1] and not id_w[-1] <= density <= id_w[0]:
            raise KitError(
                f"{kind} L {l_um} um at {condition}: {density * 1e9:.4g} nA/um is outside the swept densities"
            )
        w_table = float(data.header["w_um"])

        def at(column):
            return float(np.interp(math.log(density), np.log(id_w), data.column(column)))

        gm_id = at("gm_id")
        ut = thermal_voltage(CONDITIONS[condition][2])
        return {
            "vgs": at("vgs_v"),
            "vth": at("vth_v"),
            "gm_id": gm_id,
            "gm": gm_id * current,
            "gds": gm_id * current / at("gm_gds"),
            "cgg": at("cgg_f") * w_um / w_table,
            "ft": at("ft_hz"),
            "vdsat": max(2 / gm_id, 4 * ut),
            "en_thermal": at("en_thermal") * math.sqrt(w_table / w_um),
            "en_flicker": at("en_flicker") * math.sqrt(w_table / w_um),
        }

    def point_above(self, kind, l_um, condition, vds, w_um, current):
        """`point` at the lowest swept |VDS| at or above `vds`. gds climbs steeply between the sweeps just
        above saturation, and the sweep above the device's own voltage is the nearer one there."""
        above = [swept for swept in MOS_VDS if swept >= vds - 1e-9]
        return self.point(kind, l_um, condition, above[0] if above else MOS_VDS[-1], w_um, current)

    def point_body(self, kind, l_um, condition, vds, w_um, current, vsb):
        """`point` with the bulk `vsb` beyond the source, between the nearest swept body biases and drain voltages.

        gds is interpolated on a log scale, since it falls by an order of magnitude between the drain sweeps.
        """
        swept = (0, *MOS_BODY.get((kind, l_um), ()))
        if not 0 <= vsb <= swept[-1]:
            raise KitError(f"{kind} L {l_um} um at {condition}: a body bias of {vsb:.3f} V is outside 0 to {swept[-1]} V")

        def between(steps, value):
            value = min(max(value, steps[0]), steps[-1])
            upper = next(index for index, step in enumerate(steps) if step >= value - 1e-9)
            lower = max(upper - 1, 0)
            share = 0.0 if upper == lower else (value - steps[lower]) / (steps[upper] - steps[lower])
            return steps[lower], steps[upper], share

        def at_drain(drain):
            low_vsb, high_vsb, share = between(swept, vsb)
            low = self.point(kind, l_um, condition, drain, w_um, current, low_vsb)
            high = self.point(kind, l_um, condition, drain, w_um, current, high_vsb)
            return {name: low[name] + share * (high[name] - low[name]) for name in low}

        low_vds, high_vds, share = between(MOS_VDS, vds)
        low, high = at_drain(low_vds), at_drain(high_vds)
        point = {name: low[name] + share * (high[name] - low[name]) for name in low}
        point["gds"] = math.exp(math.log(low["gds"]) + share * math.log(high["gds"] / low["gds"]))
        return point

    def density(self, kind, l_um, condition, vds, gm_id):
        """Current density (A/um) at which the device reaches `gm_id`, on the side of strong inversion."""
        data = self.mos(kind, l_um, condition, vds)
        ratio, id_w = data.column("gm_id"), data.column("id_w")
        peak = int(np.argmax(ratio))
        falling, densities = ratio[peak:], id_w[peak:]
        if not falling[-1] <= gm_id <= falling[0]:
            raise KitError(
                f"{kind} L {l_um} um at {condition}: gm/ID of {gm_id:g} S/A is outside {falling[-1]:.3g} to "
                f"{falling[0]:.3g}"
            )
        return float(np.exp(np.interp(-gm_id, -falling, np.log(densities))))

    def unit_table(self, well, condition, l_um):
        key = ("pseudores", well, condition, l_um)
        if key not in self.cache:
            self.cache[key] = table.pseudores(self.folder, well, device_condition(condition), l_um)
        return self.cache[key]

    def replica(self, well, condition, level, current, l_um):
        """Gate voltage and small-signal resistance of a unit set by a replica unit that carries `current`.

        The replica is a unit with its drain on its gate, so the gate sits below the level by the diode's
        drop. Where the channel with its gate on its source already carries about the current, that drop
        falls under 4 U_T, and the units' resistance falls well below U_T / current.
        """
        if not current > 0:
            raise KitError(f"a replica unit current of {current:.3g} A at {condition} is not positive")
        drop, log_r = 0.0, 0.0
        for rows, weight in self.levels_about(well, condition, level, l_um):
            diode = rows["idiode_a"]
            if current > diode[0]:
                raise KitError(f"a replica unit current of {current:.3g} A at {condition} and {rows['level']} V "
                               f"is above the table's {diode[0]:.3g} A")
            # the diode's current falls as its drop shrinks, so the rows run from the largest drop down
            below = next((index for index, value in enumerate(diode) if value < current), None)
            if below is None:
                raise KitError(f"a replica unit current of {current:.3g} A at {condition} and {rows['level']} V "
                               f"is below the table's least {diode[-1]:.3g} A")
            low, high = diode[below - 1], diode[below]
            share = math.log(current / low) / math.log(high / low) if high > 0 else (current - low) / (high - low)
            at = rows["drop"][below - 1] + share * (rows["drop"][below] - rows["drop"][below - 1])
            drop += weight * at
            log_r += weight * float(np.interp(-at, -rows["drop"], np.log(rows["r_ohm"])))
        return level - drop, math.exp(log_r)

    def reach(self, well, condition, level, resistance, l_um):
        """Gate voltage and replica current of a unit of `resistance` at `level`.

        The replica's gate cannot rise to its source, so a resistance that needs the gate at or above
        the level is refused.
        """
        parts = list(self.levels_about(well, condition, level, l_um))
        drop = 0.0
        for rows, weight in parts:
            r = rows["r_ohm"]
            if not r[0] <= resistance <= r[-1]:
                raise KitError(f"a unit resistance of {resistance:.3g} ohm at {condition} is outside {r[0]:.3g} to "
                               f"{r[-1]:.3g} ohm at {rows['level']} V")
            drop += weight * float(np.interp(math.log(resistance), np.log(r), rows["drop"]))
        current = sum(weight * float(np.interp(-drop, -rows["drop"], rows["idiode_a"])) for rows, weight in parts)
        if current <= 0:
            raise KitError(f"a pseudo-resistor unit of L = {l_um:g} um at {condition} reaches {resistance:.3g} ohm "
                           f"only with its gate at {level - drop:.3f} V, not below its level of {level:.3f} V, "
                           "which its replica cannot set")
        return level - drop, current

    def levels_about(self, well, condition, level, l_um):
        """The rows of the two table levels about `level`, each with its weight, the gate as its drop below
        the level (falling down the rows)."""
        data = self.unit_table(well, condition, l_um)
        levels = data.column("level_v")
        steps = sorted(set(np.round(levels, 6)))
        if not steps[0] <= level <= steps[-1]:
            raise KitError(f"pseudo-resistor level {level:.3f} V at {condition} is outside {steps[0]} to {steps[-1]} V")
        upper = next(index for index, value in enumerate(steps) if value >= level)
        lower = max(upper - 1, 0)
        share = 0.0 if upper == lower else (level - steps[lower]) / (steps[upper] - steps[lower])
        for step, weight in ((steps[lower], 1 - share), (steps[upper], share)):
            rows = np.abs(levels - step) < 1e-6
            yield {"level": step, "drop": step - data.column("vg_v")[rows], "r_ohm": data.column("r_ohm")[rows],
                   "idiode_a": data.column("idiode_a")[rows]}, weight

    def well_voltage(self, well, condition, level):
        """The well of a pseudo-resistor group at `level`, as the unit tables hold it."""
        text = self.unit_table(well, condition, 4).key("well_v")
        lifted = re.fullmatch(r"level \+ ([\d.]+)", text)
        if lifted:
            return level + float(lifted.group(1))
        supply = re.fullmatch(r"([\d.]+) \(vdd\)", text)
        if supply:
            return float(supply.group(1))
        raise KitError(f"the unit table's well_v cannot be read: {text}")

    def squares(self):
        """Squares of each poly resistor in the passive table."""
        return table.read(self.folder / "passives.txt", labels=table.PASSIVE_LABELS).number("squares")

    def unit_geometry(self, l_um):
        """Kind and W (um) of the pseudo-resistor unit that the tables were swept with at length l_um."""
        data = table.pseudores(self.folder, "lifted", "tt", l_um)
        return {"kind": data.key("kind"), "w": data.number("w_um"), "l": data.number("l_um")}

    def leakage(self, condition, reverse):
        """Leakage (A) of one end junction and of one shared inner junction at a reverse bias (V)."""
        key = ("leak", condition)
        if key not in self.cache:
            self.cache[key] = table.leakage(self.folder, device_condition(condition))
        data = self.cache[key]
        bias = data.column("reverse_v")
        if not bias[0] <= reverse <= bias[-1]:
            raise KitError(f"a junction reverse bias of {reverse:.3f} V at {condition} is outside the table")
        return float(np.interp(reverse, bias, data.column("end_a"))), float(np.interp(reverse, bias, data.column("inner_a")))

    def moscap(self, condition, gate):
        key = ("moscap", condition)
        if key not in self.cache:
            self.cache[key] = table.moscap(self.folder, device_condition(condition))
        data = self.cache[key]
        return float(np.interp(gate, data.column("vg_v"), data.column("c_f_per_um2")))

    def passives(self, condition):
        if "passives" not in self.cache:
            self.cache["passives"] = table.passives(self.folder)
        values = self.cache["passives"]
        process, vdd, temp, passives = CONDITIONS[condition]
        key = (device_condition(condition), passives)
        if key not in values:
            raise KitError(f"the passive table has no row for {key[0]} {key[1]}")
        return values[key]


# MISMATCH
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"


@lru_cache(maxsize=None)
def vth_mismatch(kind, models=MODELS):
    """The kit's threshold mismatch constant (V um) for one device of `kind`, with its delvto scale."""
    try:
        constants = (models / "models_global.spice").read_text()
        devices = (models / "models_fet.spice").read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's models: {error}") from error
    body = re.search(rf"\.subckt\s+sky130_fd_pr__{kind}\s.*?\.ends", devices, re.S)
    if not body:
        raise KitError(f"the kit's models have no subcircuit for {kind}")
    name = re.search(r"sw_mm_vth0_(\w+?)\*mismatch_factor", body.group(0))
    if not name:
        raise KitError(f"{kind} has no threshold mismatch term in the kit's models")
    value = re.search(rf"sw_mm_vth0_{name.group(1)}\s*=\s*([-+\d.eE]+)", constants)
    if not value:
        raise KitError(f"the kit defines no sw_mm_vth0_{name.group(1)}")
    scale = re.search(r"delvto\s*=\s*\{[^}]*?([\d.]+)\*swx_vth", body.group(0))
    uses_swx = re.search(r"swx_vth\s*=\s*\{[^}]*sw_mm_vth0", body.group(0))
    factor = float(scale.group(1)) if scale and uses_swx else 1.0
    return float(value.group(1)) * factor
