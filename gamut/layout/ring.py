from .block import Block, rect
from .errors import LayoutError
from .kit import coordinate, point, snap

TAP_WIDTH = 0.6
CONTACT_WIDTH = 0.3
WELL_ENCLOSURE = 0.4
RING_GAP = 0.5

LAYERS = {
    # tap, tap contact
    "n": ("mvnsd", "mvnsc"),
    "p": ("mvpsd", "mvpsc"),
}


def _rectangle(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]


def outline(box=None, vertices=None):
    """A closed rectilinear outline, from a box or from its corner points."""
    if box is not None:
        try:
            x0, y0, x1, y1 = box
        except (TypeError, ValueError):
            raise LayoutError(f"guard ring box {box!r} is not (x0, y0, x1, y1)") from None
        for value, corner in zip((x0, y0, x1, y1), ("x0", "y0", "x1", "y1")):
            coordinate(value, f"guard ring box {corner}")
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"guard ring box {box} has no inside")
        return _rectangle(x0, y0, x1, y1)
    corners = [point(vertex, "guard ring corner") for vertex in vertices or []]
    points = [(snap(x), snap(y)) for x, y in corners]
    if len(points) < 5:
        raise LayoutError("a guard ring outline needs at least four corners and its closing point")
    if points[0] != points[-1]:
        raise LayoutError(f"guard ring outline does not close: it starts at {points[0]} and ends at {points[-1]}")
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if (xa != xb) == (ya != yb):
            raise LayoutError(f"guard ring edge {(xa, ya)} to {(xb, yb)} is not horizontal or vertical")
    return points


def _strap(points, layer, width):
    tcl = []
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        tcl.append(rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))
    return tcl


def _tap(points, kind):
    tap, contact = LAYERS[kind]
    tcl = _strap(points, tap, TAP_WIDTH)
    # the contact strips stop short of each corner, so that no two cross
    half = CONTACT_WIDTH / 2
    inset = TAP_WIDTH / 2 + 0.12
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if ya == yb:
            lo, hi = sorted((xa, xb))
            tcl.append(rect(contact, lo + inset, ya - half, hi - inset, ya + half))
        else:
            lo, hi = sorted((ya, yb))
            tcl.append(rect(contact, xa - half, lo + inset, xa + half, hi - inset))
    tcl += _strap(points, "locali", TAP_WIDTH)
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if ya == yb:
            lo, hi = sorted((xa, xb))
            tcl.append(rect("viali", lo + inset, ya - half, hi - inset, ya + half))
        else:
            lo, hi = sorted((ya, yb))
            tcl.append(rect("viali", xa - half, lo + inset, xa + half, hi - inset))
    tcl += _strap(points, "metal1", TAP_WIDTH)
    return tcl


def tap_strip(kind, x0, x1, y):
    """A tap strip of kind 'n' or 'p' from x0 to x1 at height y, strapped in metal 1; drawn
    against a ring's side, it is tied by the ring."""
    if kind not in LAYERS:
        raise LayoutError(f"a tap strip is 'n' or 'p', not {kind!r}")
    for value, what in ((x0, "x0"), (x1, "x1"), (y, "y")):
        coordinate(value, f"tap strip {what}")
    if x1 - x0 < 2 * TAP_WIDTH:
        raise LayoutError(f"a tap strip from {x0:g} to {x1:g} is too short")
    return _tap([(snap(x0), snap(y)), (snap(x1), snap(y))], kind)


def _bounds(points, distance):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return (min(xs) - distance, min(ys) - distance, max(xs) + distance, max(ys) + distance)


def _bar_height(value, points):
    try:
        y = snap(float(value))
    except (TypeError, ValueError, OverflowError):
        raise LayoutError(f"tap bar height {value!r} is not a number") from None
    _, bottom, _, top = _bounds(points, 0.0)
    # a bar must clear both ring edges by a whole tap width
    if not bottom + TAP_WIDTH <= y <= top - TAP_WIDTH:
        raise LayoutError(f"tap bar at y = {y:g} is not inside the ring, which spans {bottom:g} to {top:g}")
    return y


def guard_ring(name, well_net, substrate_net, box=None, vertices=None, well=True, bars=(), substrate_bars=()):
    """An n+ ring in an n-well and a p+ substrate ring outside it, strapped in metal 1.

    The n+ ring follows the outline. The n-well and the p+ ring are drawn on the
    outline's bounding box, so an outline that is not a rectangle gets a rectangular
    well. bars are heights of n+ strips across the ring's inside, which keep every
    p-diffusion within the latch-up distance of a tap. With well=False only the p+
    ring is drawn, on the outline itself, and substrate_bars are heights of p+ strips
    across it, which keep every n-diffusion within the latch-up distance of a
    substrate tap.
    """
    points = outline(box, vertices)
    if bars and len(points) != 5:
        raise LayoutError("tap bars are drawn only across a rectangular ring")
    if bars and not well:
        raise LayoutError("tap bars are n+ strips and need the n-well")
    if substrate_bars and (well or len(points) != 5):
        raise LayoutError("substrate bars are drawn only across a rectangular ring without the n-well")
    bars = [_bar_height(y, points) for y in bars]
    substrate_bars = [_bar_height(y, points) for y in substrate_bars]
    block = Block(name, [well_net, substrate_net] if well else [substrate_net])
    if well:
        reach = TAP_WIDTH / 2 + WELL_ENCLOSURE
        block.tcl.append(rect("nwell", *_bounds(points, reach)))
        block.tcl += _tap(points, "n")
        left, _, right, _ = _bounds(points, 0.0)
        for y in bars:
            block.tcl += _tap([(left, y), (right, y)], "n")
        outer = _rectangle(*_bounds(points, reach + RING_GAP + TAP_WIDTH / 2))
    else:
        outer = points
        left, _, right, _ = _bounds(points, 0.0)
        for y in substrate_bars:
            block.tcl += _tap([(left, y), (right, y)], "p")
    block.tcl += _tap(outer, "p")
    block.bbox = _bounds(outer, TAP_WIDTH / 2)
    block.inner = points
    block.outer = outer
    return block
