"""Open-loop amplifier, offset loop and closed-loop corners."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Miller:
    gm1: float      # S, one input device
    gm6: float      # S, one second-stage device
    r_inner: float  # ohm, first-stage output node
    r_out: float    # ohm, output node
    cc: float       # F
    rz: float       # ohm
    c_inner: float  # F, first-stage output node
    c_load: float   # F, output node


def amplifier(amp, frequencies):
    """Differential gain of the two-stage Miller amplifier (small-signal, two nodes), complex."""
    r1, r2 = amp.r_inner, amp.r_out
    s = 2j * math.pi * np.atleast_1d(np.asarray(frequencies, float))
    yc = 1 / (amp.rz + 1 / (s * amp.cc))
    a, b = 1 / r1 + s * amp.c_inner + yc, -yc
    c, d = amp.gm6 - yc, 1 / r2 + s * amp.c_load + yc
    # second node of the 2 x 2 solve with the drive -gm1 on the first node
    return -c * -amp.gm1 / (a * d - b * c)


def crossing(frequencies, response):
    """First frequency where |response| falls through 1, by log interpolation; None if it never does."""
    magnitude = np.abs(response)
    for index in range(1, len(frequencies)):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
            share = low / (low - high)
            return math.exp(math.log(frequencies[index - 1]) + share * math.log(frequencies[index] / frequencies[index - 1]))
    return None


def unwrapped_phase(response):
    """Phase in degrees, unwrapped from the lowest frequency."""
    return np.degrees(np.unwrap(np.angle(response)))


def margin(frequencies, loop_gain):
    """Phase margin (deg) and crossover (Hz) of a negative loop whose gain is `loop_gain`.

    A loop whose gain at the lowest frequency is not positive is a positive-feedback loop and gets -180.
    """
    if loop_gain[0].real <= 0:
        return -180.0, None
    crossover = crossing(frequencies, loop_gain)
    if crossover is None:
        return None, None
    phase = np.interp(math.log(crossover), np.log(frequencies), unwrapped_phase(loop_gain))
    return 180.0 + phase, crossover


def corners(frequencies, response):
    """Lower and upper -3 dB corners (Hz) about the largest |response|, and that largest value."""
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / math.sqrt(2)
    below = above = None
    for index in range(peak, 0, -1):
        if magnitude[index - 1] < level <= magnitude[index]:
            below = log_interpolate(frequencies, magnitude, index - 1, level)
            break
    for index in range(peak, len(frequencies) - 1):
        if magnitude[index] >= level > magnitude[index + 1]:
            above = log_interpolate(frequencies, magnitude, index, level)
            break
    return below, above, float(magnitude[peak])


def log_interpolate(frequencies, magnitude, index, level):
    x0, x1 = math.log(frequencies[index]), math.log(frequencies[index + 1])
    y0, y1 = math.log(magnitude[index]), math.log(magnitude[index + 1])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


def paper_corners(t0, amplifier_pole, filter_pole):
    """Equation (3) of the paper: xi1 and xi2 (Hz) for loop gain t0, amplifier pole a and filter pole a m."""
    m = filter_pole / amplifier_pole
    discriminant = 1 - 4 * t0 * m
    if discriminant < 0:
        return None, None
    root = math.sqrt(discriminant)
    return amplifier_pole / 2 * (1 - root), amplifier_pole / 2 * (1 + root)


def grid(low, high, per_decade=200):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)
