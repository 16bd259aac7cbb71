"""Device limits read from wiggen's generated table, src/tech/limits.rs."""

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS_RS = ROOT / "src" / "tech" / "limits.rs"
GRID_NM = 5


class LimitError(ValueError):
    pass


@dataclass(frozen=True)
class Bin:
    l_min: int
    l_max: int
    w_min: int
    w_max: int

    def holds(self, l_nm, w_nm):
        return self.l_min <= l_nm < self.l_max and self.w_min <= w_nm < self.w_max


@dataclass(frozen=True)
class MosLimits:
    kind: str
    model: str
    l_min: int
    w_min: int
    bins: tuple

    def check(self, w_um, l_um):
        """Refuses one finger of W by L (um) that wiggen would refuse, with wiggen's reason."""
        w, l = to_nm(w_um, "W", self.kind), to_nm(l_um, "L", self.kind)
        if l < self.l_min:
            raise LimitError(f"{self.kind}: L of {l_um} um is below the drawn minimum of {self.l_min / 1000} um")
        if w < self.w_min:
            raise LimitError(f"{self.kind}: W of {w_um} um is below the drawn minimum of {self.w_min / 1000} um")
        if not any(bin.holds(l, w) for bin in self.bins):
            low = min(bin.l_min for bin in self.bins) / 1000
            high = max(bin.l_max for bin in self.bins) / 1000
            raise LimitError(
                f"{self.kind}: W {w_um} um, L {l_um} um is in no model bin of {self.model} "
                f"(bins take L from {low} um to below {high} um)"
            )


def to_nm(value_um, what, kind):
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % GRID_NM:
        raise LimitError(f"{kind}: {what} of {value_um} um is off the {GRID_NM} nm grid")
    return nm


BLOCK = re.compile(r"pub const (\w+): Limits = Limits \{(.*?)\n\};", re.S)
FIELD = re.compile(r"^\s*(\w+): (\"[^\"]*\"|-?\d+),$", re.M)
BIN = re.compile(r"Bin \{ l_min: (\d+), l_max: (\d+), w_min: (\d+), w_max: (\d+) \}")


def mos_table(path=LIMITS_RS):
    """Every MOS kind of the generated table, by kind name (pfet_01v8_lvt)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LimitError(f"cannot read the device limits: {error}") from error
    kinds = {}
    for _, body in BLOCK.findall(text):
        fields = dict(FIELD.findall(body))
        try:
            model = fields["model"].strip('"')
            bins = tuple(Bin(*map(int, match)) for match in BIN.findall(body))
            limits = MosLimits(model.removeprefix("sky130_fd_pr__"), model, int(fields["l_min"]), int(fields["w_min"]), bins)
        except KeyError as error:
            raise LimitError(f"{path}: a Limits entry has no {error.args[0]}") from None
        if not bins:
            raise LimitError(f"{path}: {model} has no model bins")
        kinds[limits.kind] = limits
    if not kinds:
        raise LimitError(f"{path}: no MOS limits found")
    return kinds


RESISTOR = re.compile(r'pub const \w+: ResLimits = ResLimits \{\s*model: "sky130_fd_pr__(\w+)",\s*w: (\d+),')


def resistor_width(kind, path=LIMITS_RS):
    """The fixed width (um) of a poly resistor kind, from the generated table."""
    try:
        widths = dict(RESISTOR.findall(Path(path).read_text()))
    except OSError as error:
        raise LimitError(f"cannot read the device limits: {error}") from error
    if kind not in widths:
        raise LimitError(f"unknown poly resistor {kind}")
    return int(widths[kind]) / 1000


def mos(kind, path=LIMITS_RS):
    kinds = mos_table(path)
    if kind not in kinds:
        raise LimitError(f"unknown device kind {kind} (the limits hold {', '.join(sorted(kinds))})")
    return kinds[kind]
