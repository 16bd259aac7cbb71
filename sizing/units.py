"""Quantities with units, as the targets file writes them ("16 MHz", "20 pF", "5e8 ohm")."""

import math
import re

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
UNITS = {"Hz": "Hz", "F": "F", "A": "A", "V": "V", "ohm": "ohm", "s": "s", "m": "m", "m2": "m2", "V/V": "V/V", "deg": "deg"}
QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Z/0-9]*)\s*$")


class UnitError(ValueError):
    pass


def parse(text, unit):
    """The value of `text` in SI units, which must be written in `unit` with an optional prefix."""
    if not isinstance(text, str):
        if isinstance(text, (int, float)) and not isinstance(text, bool) and unit == "":
            return float(text)
        raise UnitError(f"{text!r} is not a quantity in {unit or 'no unit'}")
    match = QUANTITY.match(text)
    if not match:
        raise UnitError(f"{text!r} cannot be read as a quantity")
    number, written = float(match.group(1)), match.group(2)
    if not math.isfinite(number):
        raise UnitError(f"{text!r} is not finite")
    if unit == "":
        if written:
            raise UnitError(f"{text!r} carries a unit where none is expected")
        return number
    if unit == "um" or unit == "um2":
        if written != unit:
            raise UnitError(f"{text!r} is not in {unit}")
        return number
    for prefix, scale in PREFIXES.items():
        if written == prefix + unit:
            return number * scale
    raise UnitError(f"{text!r} is not in {unit}")
