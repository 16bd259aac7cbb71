"""The offset loop's filter: two RC sections of subthreshold pseudo-resistor units.

A unit between nodes a and b, with its gate and well held, carries
i = Iu (exp((Va - V0) / U_T) - exp((Vb - V0) / U_T)) in weak inversion, where Iu = U_T / R at the
level V0 that its replica sets. Junction leakage into the nodes past the first unit flows back through
the units to A2's output and lifts every node.
"""

import math
from dataclasses import dataclass

import numpy as np

from .physics import four_kt


@dataclass
class Filter:
    level: float            # A2's output level, V
    ut: float               # thermal voltage, V
    r1_units: list          # small-signal resistance of each unit of R1 at the level, ohm
    r2_units: list
    c1: float               # F
    c2: float               # F, the gm2 gate's own capacitance included
    leak: list              # current into each node after each unit, A, same length as both unit lists


def node_levels(flt):
    """DC level of each node after each unit, from A2's output through R1 and R2."""
    resistances = flt.r1_units + flt.r2_units
    if len(flt.leak) != len(resistances):
        raise ValueError("one leakage current per node is needed")
    levels, previous = [], flt.level
    for index, resistance in enumerate(resistances):
        current = sum(flt.leak[index:])
        unit = flt.ut / resistance
        argument = math.exp((previous - flt.level) / flt.ut) + current / unit
        if argument <= 0:
            raise ValueError("the leakage drives a node below the unit's range")
        previous = flt.level + flt.ut * math.log(argument)
        levels.append(previous)
    return levels


def dc_gain(flt):
    """Small-signal DC gain from A2's output to the gm2 gate with the leakage flowing."""
    return math.exp((flt.level - node_levels(flt)[-1]) / flt.ut)


def admittances(flt):
    """Forward and backward conductance of each unit at its operating point (di = g_a dVa - g_b dVb)."""
    levels = [flt.level] + node_levels(flt)
    pairs = []
    for index, resistance in enumerate(flt.r1_units + flt.r2_units):
        unit = flt.ut / resistance
        pairs.append((
            unit / flt.ut * math.exp((levels[index] - flt.level) / flt.ut),
            unit / flt.ut * math.exp((levels[index + 1] - flt.level) / flt.ut),
        ))
    return pairs


def transfer(flt, frequencies):
    """Gate voltage per volt at A2's output, complex, at each frequency (Hz)."""
    pairs = admittances(flt)
    count = len(pairs)
    node1 = len(flt.r1_units) - 1
    s = 2j * math.pi * np.atleast_1d(np.asarray(frequencies, float))
    matrix = np.zeros((len(s), count, count), complex)
    drive = np.zeros((len(s), count), complex)
    for index, (forward, backward) in enumerate(pairs):
        # current from node index - 1 (or the source) into node index
        if index == 0:
            drive[:, 0] += forward
        else:
            matrix[:, index, index - 1] -= forward
            matrix[:, index - 1, index - 1] += forward
            matrix[:, index - 1, index] -= backward
        matrix[:, index, index] += backward
    matrix[:, node1, node1] += s * flt.c1
    matrix[:, count - 1, count - 1] += s * flt.c2
    return np.linalg.solve(matrix, drive[..., None])[:, -1, 0]


def poles(r1, c1, r2, c2):
    """The two real poles (Hz) of the unloaded-source ladder R1, C1, R2, C2."""
    a = r1 * c1 * r2 * c2
    b = r1 * c1 + r1 * c2 + r2 * c2
    root = math.sqrt(b * b - 4 * a)
    return sorted([(b - root) / (2 * a) / (2 * math.pi), (b + root) / (2 * a) / (2 * math.pi)])


def rectified_rise(amplitude, ut):
    """Rise of the node behind a unit whose far end swings by `amplitude` (V peak) while the node holds.

    The mean current of i = Iu (exp(a sin / U_T) - exp(v / U_T)) is zero when exp(v / U_T) = I0(a / U_T).
    """
    return ut * math.log(bessel_i0(amplitude / ut))


def bessel_i0(x):
    total, term, k = 1.0, 1.0, 0
    while term > 1e-15 * total:
        k += 1
        term *= (x / (2 * k)) ** 2
        total += term
    return total


def r2_noise(temp_c, r2, c2, frequency, gm_ratio):
    """Input-referred density (V/rtHz) of both filters' R2 at `frequency`, well above the second pole."""
    return math.sqrt(2 * four_kt(temp_c) / r2) / (2 * math.pi * frequency * c2) * gm_ratio


def charge_time(resistance, capacitance, settle=0.01):
    """Time for a node to reach within `settle` of its level through `resistance`."""
    return resistance * capacitance * math.log(1 / settle)
