from dataclasses import dataclass, field

from .kit import snap


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    return f"box values {x0:g} {y0:g} {x1:g} {y1:g}; paint {layer}"


def square(layer, x, y, size):
    return rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    """A via 1 with the metal 1 pad that the enclosure rule wants on every side."""
    return [square("metal1", x, y, 0.44), square("via1", x, y, 0.32)]


def via2(x, y):
    return [square("metal2", x, y, 0.6), square("via2", x, y, 0.4)]


def via3(x, y):
    return [square("metal3", x, y, 0.6), square("via3", x, y, 0.4), square("metal4", x, y, 0.6)]


@dataclass
class Placed:
    name: str
    letter: str
    unit: object
    x: float
    y: float
    drain: str
    gate: str
    source: str
    body: str

    def spice(self):
        return self.unit.spice(self.name, self.drain, self.gate, self.source, self.body)


@dataclass
class Generated:
    """A device cell that its kit generator draws from its own parameters, centred on (x, y)."""

    name: str
    generator: str
    w: float
    l: float
    options: str
    model: str
    parameters: str
    terminals: tuple
    x: float
    y: float

    def spice(self):
        return f"X{self.name} {' '.join(self.terminals)} {self.model} {self.parameters}"


@dataclass
class Track:
    """A metal 2 strap that ends at x_end, where a spine can pick it up."""

    net: str
    y: float
    x_start: float
    x_end: float


@dataclass
class Subcell:
    """A cell drawn and written earlier, placed with its origin at (x, y); folder holds its .mag."""

    cell: str
    name: str
    folder: str
    x: float
    y: float


@dataclass
class Block:
    name: str
    ports: list
    tcl: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    tracks: list = field(default_factory=list)
    bbox: tuple = (0.0, 0.0, 0.0, 0.0)
    subcells: list = field(default_factory=list)

    @property
    def units(self):
        return sorted({(d.unit.device.generator, d.unit.w, d.unit.l) for d in self.devices
                       if isinstance(d, Placed)})

    @property
    def cells(self):
        return sorted({(d.generator, d.w, d.l, d.options) for d in self.devices if isinstance(d, Generated)})

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.spice() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def merge(self, other):
        self.tcl += other.tcl
        self.devices += other.devices
        self.tracks += other.tracks
        self.bbox = (min(self.bbox[0], other.bbox[0]), min(self.bbox[1], other.bbox[1]),
                     max(self.bbox[2], other.bbox[2]), max(self.bbox[3], other.bbox[3]))
