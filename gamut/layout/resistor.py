from dataclasses import dataclass

from .block import Block, Generated, rect
from .errors import LayoutError
from .kit import GRID, LARGEST, dimension, net_tuple, point, snap, whole

# Segment lengths are held to twice the grid. The generator centres the body on the
# cell origin, and Magic rounds both ends of an odd-grid length outwards, so 26.055
# would be drawn and extracted as 26.06.
LENGTH_GRID = 2 * GRID

# generator geometry, measured from the body end: the end contact, the li-to-metal 1
# via field inside it, and the rpm/urpm implant around the body
CONTACT_LENGTH = 2.16
VIA_START = 0.085
VIA_END = 2.07
VIA_INSET = 0.08
IMPLANT_MARGIN = 0.5

# the generator draws the body 0.08 um short at each end and extraction adds it back
END_SHORTENING = 0.08

SPACING = 0.48
TIE_WIDTH = 0.3
TIE_GAP = 0.4
OPTIONS = "m 1 nx 1 guard 0 vias 1"


@dataclass(frozen=True)
class Resistor:
    name: str
    widths: tuple
    min_l: float = 0.5

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    def sized_model(self, w):
        """The kit's model of one fixed width, as the schematic symbol and Magic's extraction name it."""
        return f"{self.model}_{w:.2f}".replace(".", "p")

    def generator(self, w):
        return f"sky130::{self.sized_model(w)}"


WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

RESISTORS = {
    "res_high_po": Resistor("res_high_po", WIDTHS),
    "res_xhigh_po": Resistor("res_xhigh_po", WIDTHS),
}


def resistor(name):
    try:
        return RESISTORS[name.removeprefix("sky130_fd_pr__")]
    except (KeyError, AttributeError):
        known = ", ".join(sorted(RESISTORS))
        raise LayoutError(f"unknown resistor {name!r}; the kit's poly resistors here are {known}") from None


def _width(device, width):
    dimension(width, f"{device.name} width")
    for offered in device.widths:
        if abs(width - offered) < 1e-9:
            return offered
    offered = ", ".join(f"{w:g}" for w in device.widths)
    raise LayoutError(f"{device.name} is drawn only in widths {offered} um, not {width!r}")


def _segment_length(device, length, segments):
    whole(segments, "the segment count of a resistor")
    dimension(length, f"L of a {segments}-segment resistor", largest=segments * LARGEST)
    segment = length / segments
    steps = round(segment / LENGTH_GRID)
    if abs(steps * LENGTH_GRID - segment) > 1e-9:
        raise LayoutError(f"L={length:g} um does not divide into {segments} segments on the "
                          f"{LENGTH_GRID:g} um grid ({segment:.6g} um each)")
    segment = snap(steps * LENGTH_GRID)
    if segment < device.min_l:
        raise LayoutError(f"L={length:g} um in {segments} segments gives {segment:g} um each, "
                          f"under the {device.name} minimum of {device.min_l:g} um")
    return segment


def _vias(segment, end):
    """The via field at the top (end +1) or bottom (end -1) of a placed segment."""
    half = segment.w / 2 - VIA_INSET
    body = segment.l / 2 - END_SHORTENING
    near, far = segment.y + end * (body + VIA_START), segment.y + end * (body + VIA_END)
    return (snap(segment.x - half), snap(min(near, far)), snap(segment.x + half), snap(max(near, far)))


def poly_resistor(name, device_name, width, length, segments, ends, body, dummies=False, origin=(0.0, 0.0),
                  instance="R"):
    """A meander of equal parallel segments, joined in series by metal 1 at alternate ends.

    Each segment is one generator cell with its guard ring off. The segment at the
    origin is the first, unless dummies puts a dummy segment there and one past the
    last; each dummy has both ends tied to body by a metal 1 line on its outer side.
    pins lists (net, layer, box) of the metal 1 the parent connects to.
    """
    device = resistor(device_name)
    ends = net_tuple(ends, 2, f"the ends of resistor {name}")
    if ends[0] == ends[1]:
        raise LayoutError(f"both ends of resistor {name} are on {ends[0]}, which shorts it")
    w = _width(device, width)
    l = _segment_length(device, length, segments)
    generator = device.generator(w)
    x0, y0 = point(origin, f"origin of resistor {name}")
    x0, y0 = snap(x0), snap(y0)
    pitch = snap(w + SPACING)
    nodes = [ends[0]] + [f"{name}_{k}" for k in range(1, segments)] + [ends[1]]

    # segments, with a dummy at each end
    block = Block(name, list(dict.fromkeys([ends[0], ends[1], body])))
    columns = segments + (2 if dummies else 0)
    first = 1 if dummies else 0
    for column in range(columns):
        x = snap(x0 + column * pitch)
        k = column - first
        if 0 <= k < segments:
            label, terminals = f"{instance}_{k + 1}", (nodes[k], nodes[k + 1], body)
        else:
            label, terminals = f"{instance}_dummy_{1 if k < 0 else 2}", (body, body, body)
        block.devices.append(Generated(label, generator, w, l, OPTIONS, device.sized_model(w), f"L={l:g}",
                                       terminals, x, y0))
        block.tcl.append(f"gamut_unit {label} {generator} {w:g} {l:g} {x:g} {y0:g}")

    # series straps, the first at the top
    active = block.devices[first:first + segments]
    for k, (left, right) in enumerate(zip(active, active[1:])):
        end = 1 if k % 2 == 0 else -1
        x_left, bottom, _, top = _vias(left, end)
        block.tcl.append(rect("metal1", x_left, bottom, _vias(right, end)[2], top))

    block.pins = [(ends[0], "metal1", _vias(active[0], -1)),
                  (ends[1], "metal1", _vias(active[-1], 1 if segments % 2 else -1))]

    # dummy ties
    reach = 0.0
    if dummies:
        reach = w / 2 + TIE_GAP + TIE_WIDTH
        for dummy, side in ((block.devices[0], -1), (block.devices[-1], 1)):
            inner, outer = dummy.x + side * (w / 2 + TIE_GAP), dummy.x + side * reach
            bottom, top = _vias(dummy, -1), _vias(dummy, 1)
            for field in (bottom, top):
                block.tcl.append(rect("metal1", dummy.x, field[1], outer, field[3]))
            line = (snap(min(inner, outer)), bottom[1], snap(max(inner, outer)), top[3])
            block.tcl.append(rect("metal1", *line))
            block.pins.append((body, "metal1", line))

    half_height = l / 2 - END_SHORTENING + CONTACT_LENGTH + IMPLANT_MARGIN
    side = max(w / 2 + IMPLANT_MARGIN, reach)
    block.bbox = (snap(x0 - side), snap(y0 - half_height),
                  snap(x0 + (columns - 1) * pitch + side), snap(y0 + half_height))
    return block
