import argparse
import json
import math
from pathlib import Path

from gamut.layout import Block, LayoutError, Unit, device, device_array, guard_ring
from gamut.layout.block import rect, via1, via2
from gamut.layout.kit import coordinate, snap
from gamut.layout.pattern import common_centroid
from gamut.layout.route import SPINE_WIDTH
from gamut.layout.script import build_cell

SIZES = Path("build/sizing/sizes.json")
ROWS = 2

# room for an n+ tap strip between the two rows, because rows this wide would otherwise
# lie farther than the latch-up distance from any well tap. The strip and the ring keep
# exactly the 0.14 um metal 1 spacing from the gate via pads; 5 nm less fails m1.2.
TAP_GAP = 0.56
RING_MARGIN = 0.38
METAL2_SPACING = 0.14
TRACK_HALF = 0.16
PAD_HALF = 0.3
# height from a via 1 on a ring or tap strip to the via 2 of its stack
RISE = 0.7

PORTS = ["vdd", "vss", "in", "vcas", "out"]
SPINE_PORTS = ["vdd", "in", "vcas", "out"]
# strap order within each row
NETS = ["vdd", "in", "mid", "vcas", "out", "m3d"]
# spines over the cascode array, left to right, the nets that the mirror shares first
CASCODE_SPINES = ["vdd", "mid", "m3d", "vcas", "out"]


def sizes(path=SIZES):
    """(W, L, units) of M3, M5, Mc3 and Mc5, from the sizing that also sizes the schematic."""
    try:
        table = json.loads(Path(path).read_text())["sizes"]["output_mirror"]
    except (OSError, ValueError, KeyError) as error:
        raise LayoutError(f"no output mirror sizes in {path}: {error}") from None
    found = {}
    for name in ("M3", "M5", "Mc3", "Mc5"):
        try:
            entry = table[name]
            found[name] = (float(entry["W"]), float(entry["L"]), int(entry["mult"]))
        except (KeyError, TypeError, ValueError):
            raise LayoutError(f"{path} gives no W, L and mult for {name}") from None
    if found["M3"][:2] != found["M5"][:2]:
        raise LayoutError(f"M3 {found['M3'][:2]} and M5 {found['M5'][:2]} must share one unit")
    return found


def clashes(shapes, spacing=METAL2_SPACING):
    """Pairs of metal 2 shapes (net, (x0, y0, x1, y1)) of different nets closer than spacing."""
    boxes = []
    for net, box in shapes:
        try:
            x0, y0, x1, y1 = box
        except (TypeError, ValueError):
            raise LayoutError(f"metal 2 of {net} is {box!r}, not (x0, y0, x1, y1)") from None
        x0, y0, x1, y1 = (coordinate(value, f"metal 2 of {net}") for value in (x0, y0, x1, y1))
        if x1 < x0 or y1 < y0:
            raise LayoutError(f"metal 2 of {net} at {box} is turned inside out")
        boxes.append((net, (x0, y0, x1, y1)))
    found = []
    for index, (net, (ax0, ay0, ax1, ay1)) in enumerate(boxes):
        for other, (bx0, by0, bx1, by1) in boxes[index + 1:]:
            if other == net:
                continue
            dx = max(bx0 - ax1, ax0 - bx1, 0.0)
            dy = max(by0 - ay1, ay0 - by1, 0.0)
            if math.hypot(dx, dy) < spacing - 1e-9:
                found.append((net, other))
    return found


def _stack(x, y, up):
    """A via 1 on metal 1 at (x, y) and a via 2 at (x, y + up), joined in metal 2."""
    if up > 0:
        shape = (x - PAD_HALF, y - TRACK_HALF, x + PAD_HALF, y + up + PAD_HALF)
    else:
        shape = (x - PAD_HALF, y + up - PAD_HALF, x + PAD_HALF, y + TRACK_HALF)
    return via1(x, y) + [rect("metal2", *shape)] + via2(x, y + up), shape


def layout(table=None):
    table = table or sizes()
    missing = [name for name in ("M3", "M5", "Mc3", "Mc5") if name not in table]
    if missing:
        raise LayoutError(f"the output mirror needs sizes of {', '.join(missing)}")
    unit_w, mirror_l, m3_units = table["M3"]
    m5_units = table["M5"][2]
    cascode_w, cascode_l, mc5_units = table["Mc5"]
    mc3_units = table["Mc3"][2]
    # M3 and M5 see the same Vsd only behind equal cascodes
    if tuple(table["Mc3"]) != tuple(table["Mc5"]):
        raise LayoutError(f"Mc3 {tuple(table['Mc3'])} and Mc5 {tuple(table['Mc5'])} must have the same unit and count")
    pfet = device("pfet_g5v0d10v5")
    mirror_unit = Unit(pfet, unit_w, mirror_l)
    cascode_unit = Unit(pfet, cascode_w, cascode_l)

    # mirror and cascodes side by side with their rows on common centres, so that one tap
    # strip crosses both and no well is left empty
    row_pitch = snap(max(mirror_unit.pitch_y, cascode_unit.pitch_y) + TAP_GAP)

    def array(name, unit, counts, nets, names, x):
        gaps = {row: snap(row_pitch - unit.pitch_y) for row in range(ROWS - 1)}
        return device_array(name, unit, common_centroid(counts, ROWS, dummies="ends"), nets=nets, names=names,
                            dummy="vdd", body="vdd", origin=(x, 0.0), net_order=NETS, row_gaps=gaps)

    # M3 drains into Mc3, not into its own gate, so the mirror is drawn from its pattern
    mirror = array("mirror", mirror_unit, {"A": m3_units, "B": m5_units},
                   {"A": ("m3d", "in", "vdd"), "B": ("mid", "in", "vdd")}, {"A": "M3", "B": "M5"}, 0.0)

    def cascodes(x):
        return array("cascode", cascode_unit, {"A": mc3_units, "B": mc5_units},
                     {"A": ("in", "vcas", "m3d"), "B": ("out", "vcas", "mid")}, {"A": "Mc3", "B": "Mc5"}, x)

    # the two arrays stand as close as the metal 2 spacing between their straps allows
    trial = cascodes(0.0)
    cascode = cascodes(snap(max(track.x_end for track in mirror.tracks) + METAL2_SPACING
                            - min(track.x_start for track in trial.tracks)))

    top = Block("output_mirror", PORTS)
    top.bbox = mirror.bbox
    top.merge(mirror)
    top.merge(cascode)
    x0, y0, x1, y1 = top.bbox
    ring_box = (snap(x0 - RING_MARGIN), snap(y0 - RING_MARGIN), snap(x1 + RING_MARGIN), snap(y1 + RING_MARGIN))
    ring = guard_ring("guard", "vdd", "vss", box=ring_box, bars=mirror.gaps)
    top.tcl += ring.tcl
    outer = ring.outer[0] + ring.outer[2]
    bars = sorted(set(mirror.gaps))

    # spines over the arrays. The in and vcas gate straps share a height, so the in spine
    # stands over the mirror's end dummies and the cascodes' in straps run out to it.
    mirror_columns = sorted({unit.x for unit in mirror.devices})
    cascode_columns = sorted({unit.x for unit in cascode.devices})
    if len(cascode_columns) < len(CASCODE_SPINES) + 1:
        raise LayoutError(f"{len(cascode_columns)} cascode columns have no room for {len(CASCODE_SPINES)} spines")
    places = {"in": snap(mirror_columns[-1] + mirror_unit.stripe_x(+1) / 2),
              "vss": mirror_columns[0]}
    for column, net in enumerate(CASCODE_SPINES, 1):
        places[net] = snap(cascode_columns[column] + cascode_unit.stripe_x(+1) / 2)

    metal2 = [(track.net, (track.x_start, track.y - TRACK_HALF, track.x_end, track.y + TRACK_HALF))
              for track in top.tracks]
    stops = {net: [] for net in places}

    def strap(net, x_from, x_to, y):
        shape = (min(x_from, x_to), y - TRACK_HALF, max(x_from, x_to), y + TRACK_HALF)
        top.tcl.append(rect("metal2", *shape))
        metal2.append((net, shape))

    def stack(net, x, y, up):
        tcl, shape = _stack(x, y, up)
        top.tcl.extend(tcl)
        metal2.append((net, shape))
        stops[net].append(y + up)

    # straps to spines, with a via 2 where a spine crosses its own strap
    for track in top.tracks:
        x = places[track.net]
        if x + PAD_HALF > track.x_end:
            strap(track.net, track.x_end, x, track.y)
        elif x - PAD_HALF < track.x_start:
            strap(track.net, x, track.x_start, track.y)
        top.tcl += via2(x, track.y)
        metal2.append((track.net, (x - PAD_HALF, track.y - PAD_HALF, x + PAD_HALF, track.y + PAD_HALF)))
        stops[track.net].append(track.y)

    # n+ ring to vdd on every side, by the spine at the top, bottom and tap strip and by
    # the outermost vdd straps at the left and right
    stack("vdd", places["vdd"], ring_box[1], -RISE)
    stack("vdd", places["vdd"], ring_box[3], RISE)
    for y in bars:
        stack("vdd", places["vdd"], y, RISE)
    supply = [track for track in top.tracks if track.net == "vdd"]
    left = min(track.x_start for track in supply)
    right = max(track.x_end for track in supply)
    for track in supply:
        if track.x_start == left:
            strap("vdd", ring_box[0] - PAD_HALF, track.x_start, track.y)
            top.tcl += via1(ring_box[0], track.y)
        if track.x_end == right:
            strap("vdd", track.x_end, ring_box[2] + PAD_HALF, track.y)
            top.tcl += via1(ring_box[2], track.y)

    # p+ ring to vss on every side, by a spine from bottom to top and a strap from left to
    # right above the tap strip
    stack("vss", places["vss"], outer[1], RISE)
    stack("vss", places["vss"], outer[3], -RISE)
    below = bars[0] + RISE + PAD_HALF
    above = min((track.y - TRACK_HALF for track in top.tracks if track.y > bars[0]), default=outer[3])
    line = snap((below + above) / 2)
    strap("vss", outer[0] - PAD_HALF, outer[2] + PAD_HALF, line)
    top.tcl += via1(outer[0], line) + via1(outer[2], line) + via2(places["vss"], line)
    metal2.append(("vss", (places["vss"] - PAD_HALF, line - PAD_HALF, places["vss"] + PAD_HALF, line + PAD_HALF)))
    stops["vss"].append(line)

    if clash := clashes(metal2):
        raise LayoutError(f"metal 2 of {clash[0][0]} and {clash[0][1]} are closer than {METAL2_SPACING} um")

    ends = {}
    for net, x in places.items():
        bottom = snap(min(stops[net]) - PAD_HALF)
        end = snap(max(stops[net]) + PAD_HALF)
        if net in SPINE_PORTS:
            end = max(end, y1)
        top.tcl.append(rect("metal3", x - SPINE_WIDTH / 2, bottom, x + SPINE_WIDTH / 2, end))
        ends[net] = end
    top.bbox = tuple(snap(value) for value in ring.bbox)

    ports = []
    for name in SPINE_PORTS:
        x = places[name]
        ports.append((name, "metal3", (x - SPINE_WIDTH / 2, ends[name] - 1.0, x + SPINE_WIDTH / 2, ends[name]),
                      "inout" if name == "vdd" else ("output" if name == "out" else "input"),
                      "power" if name == "vdd" else "signal"))
    x = places["vss"]
    ports.insert(1, ("vss", "metal1", (x - 1.0, outer[1] - 0.3, x + 1.0, outer[1] + 0.3), "inout", "ground"))
    return top, ports


def area(top):
    x0, y0, x1, y1 = top.bbox
    return (x1 - x0) * (y1 - y0)


def build(folder, sizes_path=SIZES):
    top, ports = layout(sizes(sizes_path))
    return build_cell("output_mirror", top, ports, folder)


def main():
    parser = argparse.ArgumentParser(description="generate the output mirror layout with Magic")
    parser.add_argument("folder", nargs="?", default="build/layout")
    parser.add_argument("--sizes", default=str(SIZES))
    args = parser.parse_args()
    top = build(args.folder, args.sizes)
    x0, y0, x1, y1 = top.bbox
    print(f"output_mirror: {x1 - x0:.2f} x {y1 - y0:.2f} um, {area(top):.0f} um2")


if __name__ == "__main__":
    main()
