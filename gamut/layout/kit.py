import math
from collections.abc import Sequence
from dataclasses import dataclass
from numbers import Real

from .errors import LayoutError

GRID = 0.005
# largest drawn size of one device (a unit's W or L, a resistor segment), where the
# kit's model bins of both g5v0d10v5 devices end
LARGEST = 100.0
# most units in a chain or capacitor, of one device in a mirror, or segments in a resistor. The
# largest such count in this block is 12, so a count far past it is taken for a mistake.
LARGEST_COUNT = 100
# farthest that a primitive is placed from its cell's origin, 10 mm; a coordinate past it is
# taken for a mistake, and it keeps snap() clear of float overflow
FARTHEST = 10000.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def dimension(value, what, largest=LARGEST):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise LayoutError(f"{what} {value!r} is not a number")
    if not math.isfinite(value):
        raise LayoutError(f"{what} {value!r} is not finite")
    if value <= 0:
        raise LayoutError(f"{what} {value:g} um is not positive")
    if value > largest:
        raise LayoutError(f"{what} {value:g} um is over the largest, {largest:g} um")
    return value


def coordinate(value, what):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise LayoutError(f"{what} = {value!r} is not a number")
    if not math.isfinite(value):
        raise LayoutError(f"{what} = {value!r} is not finite")
    if abs(value) > FARTHEST:
        raise LayoutError(f"{what} = {value:g} um is past the farthest, {FARTHEST:g} um from the origin")
    return value


def point(value, what):
    try:
        x, y = value
    except (TypeError, ValueError):
        raise LayoutError(f"{what} {value!r} is not an (x, y) pair") from None
    return coordinate(x, f"x of the {what}"), coordinate(y, f"y of the {what}")


def whole(value, what, least=1, largest=LARGEST_COUNT):
    if isinstance(value, bool) or not isinstance(value, int):
        raise LayoutError(f"{what} = {value!r} is not a whole number")
    if value < least:
        raise LayoutError(f"{what} = {value} is under the least, {least}")
    if value > largest:
        raise LayoutError(f"{what} = {value} is over the largest, {largest}")
    return value


def net_tuple(value, count, what):
    if (isinstance(value, str) or not isinstance(value, Sequence) or len(value) != count
            or not all(isinstance(net, str) and net for net in value)):
        raise LayoutError(f"{what} are {value!r}, not {count} nets")
    return tuple(value)


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    min_w: float
    min_l: float
    # gate contact bar above the channel, measured from the channel edge
    bar_gap: float
    bar_height: float = 0.23
    # source and drain metal1 stripes, measured from the gate edge
    stripe_gap: float = 0.03
    stripe_width: float = 0.23
    # diffusion beyond the gate edge and the n-well enclosure it needs
    diff_extension: float = 0.29
    well_enclosure: float = 0.33

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def generator(self):
        return f"sky130::sky130_fd_pr__{self.name}"


DEVICES = {
    "pfet_g5v0d10v5": Device("pfet_g5v0d10v5", "p", min_w=0.42, min_l=0.5, bar_gap=0.205),
    "nfet_g5v0d10v5": Device("nfet_g5v0d10v5", "n", min_w=0.42, min_l=0.5, bar_gap=0.16),
}


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        known = ", ".join(sorted(DEVICES))
        raise LayoutError(f"unknown device {name!r}; the kit's devices here are {known}") from None


def _kit_device(value):
    if not isinstance(value, Device) or value not in DEVICES.values():
        known = ", ".join(sorted(DEVICES))
        raise LayoutError(f"a unit is drawn from one of the kit's devices ({known}), not {value!r}")
    return value


@dataclass(frozen=True)
class Unit:
    """One transistor of an array, drawn by the kit's generator with nf = 1."""

    device: Device
    w: float
    l: float

    def __post_init__(self):
        _kit_device(self.device)
        dimension(self.w, f"{self.device.name} W")
        dimension(self.l, f"{self.device.name} L")
        if self.w < self.device.min_w or self.l < self.device.min_l:
            raise LayoutError(
                f"{self.device.name} W={self.w} L={self.l} is under the minimum "
                f"W={self.device.min_w} L={self.device.min_l}")
        if abs(snap(self.w) - self.w) > 1e-9 or abs(snap(self.l) - self.l) > 1e-9:
            raise LayoutError(f"W={self.w} L={self.l} is off the {GRID} um grid")

    @property
    def pitch_x(self):
        return snap(self.l + 1.0)

    @property
    def pitch_y(self):
        return snap(self.w + 1.4)

    def stripe_x(self, side):
        """Centre of the source (side -1) or drain (side +1) stripe."""
        d = self.device
        return snap(side * (self.l / 2 + d.stripe_gap + d.stripe_width / 2))

    @property
    def bar_y(self):
        d = self.device
        return snap(self.w / 2 + d.bar_gap + d.bar_height / 2)

    @property
    def diffusion_half_x(self):
        return snap(self.l / 2 + self.device.diff_extension)

    def spice(self, name, drain, gate, source, body):
        return (f"X{name} {drain} {gate} {source} {body} {self.device.model} "
                f"L={self.l:g} W={self.w:g} nf=1")


def drawn_unit(value, what):
    if not isinstance(value, Unit):
        raise LayoutError(f"{what} is drawn from a kit unit, not {value!r}")
    _kit_device(value.device)
    return value
