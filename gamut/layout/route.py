from .block import rect, via1, via2
from .errors import LayoutError
from .kit import snap

SPINE_WIDTH = 0.6
SPINE_PITCH = 1.2


def spines(block, order, x_first, y_bottom, y_top):
    """Vertical metal 3 spines, one per net, that pick up every metal 2 strap of that net."""
    places = {}
    for index, net in enumerate(order):
        x = snap(x_first + index * SPINE_PITCH)
        places[net] = x
        block.tcl.append(rect("metal3", x - SPINE_WIDTH / 2, y_bottom, x + SPINE_WIDTH / 2, y_top))
    for track in block.tracks:
        if track.net not in places:
            raise LayoutError(f"net {track.net} has straps but no spine")
        x = places[track.net]
        if x < track.x_end:
            raise LayoutError(f"the spine of {track.net} stands inside its strap")
        block.tcl.append(rect("metal2", track.x_end, track.y - 0.16, x, track.y + 0.16))
        block.tcl += via2(x, track.y)
    return places


def drop_to_metal1(x, y, up=0.7):
    """A via stack from a metal 1 strap at (x, y) to a metal 3 spine above it."""
    return via1(x, y) + [rect("metal2", x - 0.3, y - 0.3, x + 0.3, y + up + 0.3)] + via2(x, y + up)
