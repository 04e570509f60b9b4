from .block import Track, rect, via1, via2
from .errors import LayoutError
from .kit import coordinate, snap

SPINE_WIDTH = 0.6
SPINE_PITCH = 1.2
# two via 2 pads of 0.6 um where two tracks meet the spines, and the metal 2 spacing between them
TRACK_CLEARANCE = 0.74


def spines(block, order, x_first, y_bottom, y_top):
    """Vertical metal 3 spines, one per net, that pick up every metal 2 strap of that net."""
    for value, what in ((x_first, "x of the first spine"), (y_bottom, "spine bottom"), (y_top, "spine top")):
        coordinate(value, what)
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
    for value, what in ((x, "x"), (y, "y"), (up, "rise")):
        coordinate(value, f"via stack {what}")
    return via1(x, y) + [rect("metal2", x - 0.3, y - 0.3, x + 0.3, y + up + 0.3)] + via2(x, y + up)


def crowded(tracks):
    """Pairs of tracks of different nets closer than their via pads allow."""
    found = []
    ordered = sorted(tracks, key=lambda track: track.y)
    for index, track in enumerate(ordered):
        for other in ordered[index + 1:]:
            if other.y - track.y >= TRACK_CLEARANCE:
                break
            if other.net != track.net:
                found.append((track, other))
    return found


def check_tracks(tracks):
    """Fail where two tracks of different nets crowd each other's via pads."""
    if clash := crowded(tracks):
        raise LayoutError(f"tracks of {clash[0][0].net} and {clash[0][1].net} are too close for their via pads")


def pin_tracks(block, pins, right, heights):
    """Metal 2 tracks from the metal 1 contacts of pins (net, layer, box) to x = right, one height each."""
    pins, heights = list(pins), list(heights)
    if len(pins) != len(heights):
        raise LayoutError(f"{len(pins)} pins need as many track heights, not {len(heights)}")
    coordinate(right, "track end")
    for (net, _, box), y in zip(pins, heights):
        x = snap((box[0] + box[2]) / 2)
        y = snap(coordinate(y, f"track height of {net}"))
        if not box[1] + 0.22 <= y <= box[3] - 0.22:
            raise LayoutError(f"a track at y = {y:g} misses the contact of {net}")
        block.tcl += via1(x, y)
        block.tcl.append(rect("metal2", x - 0.3, y - 0.16, right, y + 0.16))
        block.tracks.append(Track(net, y, x, right))


def tie_rings(block, ties, places):
    """Each (corner point of a ring, net) tied to its spine by a via 1, a metal 2 stub and a via 2."""
    for (x, y), net in ties:
        if net not in places:
            raise LayoutError(f"a ring is tied to {net}, which has no spine")
        block.tcl += via1(x, y)
        block.tcl.append(rect("metal2", x - 0.3, y - 0.3, places[net], y + 0.3))
        block.tcl += via2(places[net], y)
