import argparse
import json
import math
import re
from pathlib import Path

from gamut.cells import bias_tree, output_mirror
from gamut.cells.bias_tree import bounds, clear_height, entry, grown, lowered, placed
from gamut.layout import Block, LayoutError, Unit, device, device_array, guard_ring, mos_capacitor, poly_resistor
from gamut.layout.block import Subcell, Track, rect, via1, via2, via3
from gamut.layout.kit import snap
from gamut.layout.ring import TAP_WIDTH, tap_strip
from gamut.layout.route import SPINE_PITCH, SPINE_WIDTH, TRACK_CLEARANCE, check_tracks, crowded, pin_tracks
from gamut.layout.script import build_cell, write_lef

SIZES = Path("build/sizing/sizes.json")

PORTS = ["vdd", "vss", "re", "ce", "iout", "vout"]
DIRECTIONS = {"vdd": ("inout", "power"), "vss": ("inout", "ground"), "re": ("input", "signal"),
              "ce": ("output", "signal"), "iout": ("output", "signal"), "vout": ("input", "signal")}
# The column between the front end's p+ ring (left) and M1's n-well ring (right). g4 stands
# next to the front end, re between two vss spines, and ce at the far end from re. m2s is M2's
# source, which meets the rest of vss only in the vss port at the top edge; shield is vss too.
SPINES = ["g4", "shield", "re", "m2s", "vss", "vout", "in", "vcas", "pbias", "vcp", "d1", "vdd", "ce"]
EDGE_SPINES = ["shield", "re", "m2s", "vss", "vout", "vdd", "ce"]
# metal 4 tracks from the column to the bias tree's pins, over the tree, and to the output mirror's
TREE_NETS = ["vdd", "vcas", "pbias", "vcp"]
MIRROR_NETS = ["vdd", "in", "vcas"]
ROW_CHOICES = (1, 2, 3)

GROUP_GAP = 2.4
RING_MARGIN = 1.3
STRIP_GAP = 1.6
STRIP_REACH = 0.8
RESISTOR_GAP = 2.0
COLUMN_GAP = 1.0
CELL_GAP = 1.2
# between the bias tree and the row above it, which holds the vss track
ROW_GAP = 1.4
TRACK_STEP = 0.9
CHANNEL_PITCH = 1.2
METAL_SPACING = 0.3
PORT_HEIGHT = 1.0
RISE = 0.7
IMPLANT = 0.185
SEARCH_STEP = 0.05

SHAPE = re.compile(r"box values (\S+) (\S+) (\S+) (\S+); paint (\w+)$")


def sizes(path=SIZES):
    try:
        return json.loads(Path(path).read_text())["sizes"]
    except (OSError, ValueError, KeyError) as error:
        raise LayoutError(f"no sizes in {path}: {error}") from None


def shifted(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def centre(box):
    return snap((box[0] + box[2]) / 2)


def input_stage(table, rows, left, top):
    """M2 in rows over M4 and MCC, RL at the right, all in one p+ ring; strips between the rows."""
    nfet = device("nfet_g5v0d10v5")
    w, l, mult = entry(table, "M2")
    if mult % rows:
        raise LayoutError(f"{mult} units of M2 do not fill {rows} rows")
    line = "D" + "A" * (mult // rows) + "D"
    m2 = placed(lambda origin: device_array(
        "m2", Unit(nfet, w, l), "/".join([line] * rows), nets={"A": ("g4", "re", "vss")}, names={"A": "M2"},
        dummy="vss", body="vss", origin=origin, net_order=SPINES,
        row_gaps={row: STRIP_GAP for row in range(rows - 1)}), left, top)
    w, l, mult = entry(table, "M4")
    m4 = placed(lambda origin: device_array(
        "m4", Unit(nfet, w, l), "D" + "A" * mult + "D", nets={"A": ("in", "g4", "ce")}, names={"A": "M4"},
        dummy="vss", body="vss", origin=origin, net_order=SPINES), left, snap(m2.bbox[1] - GROUP_GAP))
    w, l, mult = entry(table, "MCC")
    mcc = placed(lambda origin: mos_capacitor(
        "mcc", Unit(nfet, w, l), mult, "g4", "vss", "vss", instance="MCC", origin=origin, net_order=SPINES),
        snap(m4.bbox[2] + GROUP_GAP), m4.bbox[3])

    # M2's source straps go to its own spine, the dummies and MCC's plate to the shield
    for block, net in ((m2, "m2s"), (m4, "shield"), (mcc, "shield")):
        for track in block.tracks:
            if track.net == "vss":
                track.net = net
    tracks = m2.tracks + m4.tracks + mcc.tracks
    check_tracks(tracks)

    w, l, _ = entry(table, "RL")
    segments = table["RL"]["segments"]

    def load(origin):
        block = poly_resistor("rl", "res_high_po", w, l, segments, ("vss", "vout"), "vss", origin=origin,
                              instance="RL")
        lowest = block.pins[0][2][1] + 0.3
        pin_tracks(block, block.pins[:2], block.bbox[2], [lowest, lowest + TRACK_STEP])
        return block

    right = max(m2.bbox[2], m4.bbox[2], mcc.bbox[2])
    rl = lowered(load, snap(right + RESISTOR_GAP), top, tracks, what="RL")

    groups = [m2, m4, mcc, rl]
    box = grown(bounds(groups), RING_MARGIN)
    ring = guard_ring("substrate", "vdd", "vss", box=box, well=False)
    region = Block("input", SPINES)
    for group in groups:
        region.merge(group)
    region.tcl += ring.tcl
    # p+ strips between the rows of M2 and under its last row, stopping short of RL
    for y in m2.gaps + [snap((m2.bbox[1] + m4.bbox[3]) / 2)]:
        region.tcl += tap_strip("p", box[0], snap(right + STRIP_REACH), y)
    region.bbox = ring.bbox
    region.outline = ring.outer
    return region


def ring_ties(block, outline, net, spine, tracks):
    """Vias on all four sides of a ring under a metal 2 strap that runs along its far side and
    along its top and bottom to the spine; the near side, which the tracks cross, is tied at its
    corners and by a stub at a height clear of them."""
    (x0, y0), _, (x1, y1), *_ = outline
    if x0 - SPINE_PITCH < spine < x1 + SPINE_PITCH:
        raise LayoutError(f"the spine of {net} at x = {spine:g} stands on its ring ({x0:g} to {x1:g})")
    near, far = (x1, x0) if spine > x1 else (x0, x1)
    middle = snap((x0 + x1) / 2)
    for x, y in ((x0, y0), (middle, y0), (x1, y0), (far, snap((y0 + y1) / 2)), (x0, y1), (middle, y1), (x1, y1)):
        block.tcl += via1(x, y)
    block.tcl.append(rect("metal2", far - 0.3, y0 - 0.3, far + 0.3, y1 + 0.3))
    for y in (y0, y1):
        block.tcl.append(rect("metal2", far, y - 0.3, spine, y + 0.3))
    stub = clear_height(tracks, net, snap(y0 + 2 * TRACK_CLEARANCE), snap(y1 - 2 * TRACK_CLEARANCE))
    block.tcl += via1(near, stub)
    block.tcl.append(rect("metal2", near, stub - 0.16, spine, stub + 0.16))
    for y in (y0, y1, stub):
        block.tcl += via2(spine, y)
    low, high = sorted((far, spine))
    return [Track(net, y, low, high) for y in (y0, y1)] + [Track(net, stub, *sorted((near, spine)))]


def bias_stage(table, left, top, places, tracks):
    """M1 over its cascode Mc1 in an n-well ring whose left edge is at left, as high under top
    as the tracks allow; their tracks and the ring's ties run left to the column."""
    pfet = device("pfet_g5v0d10v5")
    m1_w, m1_l, _ = entry(table, "M1")
    mc1_w, mc1_l, _ = entry(table, "Mc1")

    def build(x, y, others):
        m1 = placed(lambda origin: device_array(
            "m1", Unit(pfet, m1_w, m1_l), "A", nets={"A": ("d1", "pbias", "vdd")}, names={"A": "M1"},
            dummy="vdd", body="vdd", origin=origin, net_order=SPINES), x, y)
        mc1 = placed(lambda origin: device_array(
            "mc1", Unit(pfet, mc1_w, mc1_l), "A", nets={"A": ("g4", "vcp", "d1")}, names={"A": "Mc1"},
            dummy="vdd", body="vdd", origin=origin, net_order=SPINES), x, snap(m1.bbox[1] - GROUP_GAP))
        ring = guard_ring("well", "vdd", "vss", box=grown(bounds([m1, mc1]), RING_MARGIN))
        block = Block("bias", SPINES)
        block.merge(m1)
        block.merge(mc1)
        block.tcl += ring.tcl
        block.ties = ring_ties(block, ring.inner, "vdd", places["vdd"], others + block.tracks)
        block.ties += ring_ties(block, ring.outer, "vss", places["vss"], others + block.tracks + block.ties)
        block.bbox = ring.bbox
        return block

    trial = build(0.0, 0.0, [])
    x, y = snap(left - trial.bbox[0]), snap(top - trial.bbox[3])
    height = trial.bbox[3] - trial.bbox[1]
    for step in range(int(height / SEARCH_STEP) + 1):
        try:
            block = build(x, snap(y - step * SEARCH_STEP), tracks)
        except LayoutError:
            continue
        if not crowded(tracks + block.tracks + block.ties):
            return block
    raise LayoutError(f"M1's ring finds no height within {height:.1f} um under the top clear of the front end's tracks")


def join(block, tracks, places):
    """Each strap extended in metal 2 to its spine, on whichever side the spine stands."""
    for track in tracks:
        if track.net not in places:
            raise LayoutError(f"net {track.net} has straps but no spine")
        x = places[track.net]
        if x >= track.x_end:
            block.tcl.append(rect("metal2", track.x_end, track.y - 0.16, x, track.y + 0.16))
        elif x <= track.x_start:
            block.tcl.append(rect("metal2", x, track.y - 0.16, track.x_start, track.y + 0.16))
        else:
            raise LayoutError(f"the spine of {track.net} stands inside its strap")
        block.tcl += via2(x, track.y)


def drawn(block, layers, dx=0.0, dy=0.0):
    """(layer, box) of every rectangle that a cell's Tcl paints on layers, moved by (dx, dy)."""
    found = []
    for line in block.tcl:
        if not line.startswith("box values"):
            continue
        match = SHAPE.match(line)
        try:
            box = tuple(float(value) for value in match.groups()[:4])
        except (AttributeError, ValueError):
            raise LayoutError(f"cell {block.name} paints {line!r}, which is no rectangle") from None
        if match[5] in layers:
            found.append((match[5], shifted(box, dx, dy)))
    return found


def distance(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return math.hypot(dx, dy)


def netted(shapes, pins):
    """(net, layer, box) of shapes, each on the net of a pin that it touches through shapes
    of its layer, or on None."""
    nets = [None] * len(shapes)
    for net, layer, pin in pins:
        reach = [index for index, (kind, box) in enumerate(shapes) if kind == layer and distance(box, pin) == 0.0]
        while reach:
            index = reach.pop()
            if nets[index] is not None:
                continue
            nets[index] = net
            reach += [other for other, (kind, box) in enumerate(shapes)
                      if nets[other] is None and kind == layer and distance(box, shapes[index][1]) == 0.0]
    return [(net, layer, box) for net, (layer, box) in zip(nets, shapes)]


def clashes(mine, theirs, same):
    """Pairs of shapes on one layer closer than the metal spacing whose nets same() holds apart."""
    found = []
    for index, (net, layer, box) in enumerate(mine):
        for other, other_layer, other_box in (theirs if theirs is not None else mine[index + 1:]):
            if layer == other_layer and distance(box, other_box) < METAL_SPACING - 1e-9 and not same(net, other):
                found.append(((net, layer, box), (other, other_layer, other_box)))
    return found


def electrical(net):
    return "vss" if net in ("m2s", "shield") else net


def floorplan(table, tree, tree_ports, mirror, mirror_ports, rows):
    top = Block("potentiostat", PORTS)
    wiring = []

    def paint(net, layer, box):
        top.tcl.append(rect(layer, *box))
        wiring.append((net, layer, tuple(snap(value) for value in box)))

    def via(net, x, y):
        top.tcl += via3(x, y)
        for layer in ("metal3", "metal4"):
            wiring.append((net, layer, (snap(x - 0.3), snap(y - 0.3), snap(x + 0.3), snap(y + 0.3))))

    # front end ring at the top left, the column right of it
    inset = RING_MARGIN + TAP_WIDTH / 2
    front = input_stage(table, rows, inset, -inset)
    x_first = snap(front.bbox[2] + COLUMN_GAP + SPINE_WIDTH / 2)
    places = {net: snap(x_first + index * SPINE_PITCH) for index, net in enumerate(SPINES)}
    ties = ring_ties(front, front.outline, "shield", places["shield"], front.tracks)
    bias = bias_stage(table, snap(places[SPINES[-1]] + SPINE_WIDTH / 2 + COLUMN_GAP), 0.0, places,
                      front.tracks + ties)
    straps = front.tracks + bias.tracks
    check_tracks(straps + ties + bias.ties)
    for region in (front, bias):
        top.tcl += region.tcl
        top.devices += region.devices
    join(top, straps, places)
    stops = {net: [] for net in SPINES}
    for track in straps + ties + bias.ties:
        stops[track.net].append(track.y)

    # output mirror right of M1's ring, the bias tree under the row, all placed by their boxes
    mirror_at = (snap(bias.bbox[2] + CELL_GAP - mirror.bbox[0]), snap(-mirror.bbox[3]))
    row_bottom = min(front.bbox[1], bias.bbox[1], mirror.bbox[1] + mirror_at[1])
    tree_top = snap(row_bottom - ROW_GAP)
    tree_at = (snap(-tree.bbox[0]), snap(tree_top - tree.bbox[3]))
    for cell, at in (("bias_tree", tree_at), ("output_mirror", mirror_at)):
        top.subcells.append(Subcell(cell, cell, f"../{cell}", *at))
    tree_pins = {name: (layer, shifted(box, *tree_at)) for name, layer, box, _, _ in tree_ports}
    mirror_pins = {name: (layer, shifted(box, *mirror_at)) for name, layer, box, _, _ in mirror_ports}
    for name, (layer, box) in tree_pins.items():
        if layer != "metal3" or abs(box[3] - tree_top) > 1e-6:
            raise LayoutError(f"the bias tree's pin {name} is not on metal 3 at its top edge")
    for name in ("vdd", "in", "vcas", "out"):
        if mirror_pins.get(name, ("",))[0] != "metal3":
            raise LayoutError(f"the output mirror's pin {name} is not on metal 3")
    layer, box = mirror_pins.get("vss", ("", None))
    if layer != "metal1" or box[1] > mirror.bbox[1] + mirror_at[1] + 1.0:
        raise LayoutError("the output mirror's vss pin is not on metal 1 at its bottom edge")

    # channel over the bias tree, under its own metal 4; each pin's stub runs down its spine
    theirs = drawn(tree, ("metal3", "metal4"), *tree_at)
    links = [box[1] for layer, box in theirs if layer == "metal4"]
    first = snap(min(links + [tree_top]) - METAL_SPACING - 0.3)
    lowest = first
    for index, net in enumerate(TREE_NETS):
        y = snap(first - index * CHANNEL_PITCH)
        box = tree_pins[net][1]
        x = centre(box)
        paint(net, "metal3", (x - 0.3, y - 0.3, x + 0.3, box[3]))
        via(net, x, y)
        paint(net, "metal4", (places[net] - 0.3, y - 0.3, x + 0.3, y + 0.3))
        via(net, places[net], y)
        stops[net].append(y)
        lowest = y

    # vss track in the gap over the tree: the tree's vss and spare, the mirror's ring, the column
    y = snap(tree_top + ROW_GAP / 2)
    reach = [places["shield"], places["vss"]]
    for net in ("vss", "spare"):
        box = tree_pins[net][1]
        x = centre(box)
        paint("vss", "metal3", (x - 0.3, box[1], x + 0.3, y + 0.3))
        via("vss", x, y)
        reach.append(x)
    box = mirror_pins["vss"][1]
    x, pin_y = centre(box), snap((box[1] + box[3]) / 2)
    top.tcl += via1(x, pin_y) + [rect("metal2", x - 0.3, pin_y - RISE - 0.3, x + 0.3, pin_y + 0.3)]
    top.tcl += via2(x, pin_y - RISE)
    paint("vss", "metal3", (x - 0.3, y - 0.3, x + 0.3, pin_y - RISE + 0.3))
    via("vss", x, y)
    reach.append(x)
    paint("vss", "metal4", (min(reach) - 0.3, y - 0.3, max(reach) + 0.3, y + 0.3))
    for net in ("shield", "vss"):
        via(net, places[net], y)
        stops[net].append(y)

    # channel over the top of the row to the output mirror's pins
    base = snap(max(mirror_pins[name][1][3] for name in ("vdd", "in", "vcas", "out")) + 0.3)
    for index, net in enumerate(MIRROR_NETS):
        y = snap(base + index * CHANNEL_PITCH)
        box = mirror_pins[net][1]
        x = centre(box)
        paint(net, "metal3", (x - 0.3, box[1], x + 0.3, y + 0.3))
        via(net, x, y)
        paint(net, "metal4", (places[net] - 0.3, y - 0.3, x + 0.3, y + 0.3))
        via(net, places[net], y)
        stops[net].append(y)
    edge = snap(max(0.0, base + (len(MIRROR_NETS) - 1) * CHANNEL_PITCH + 0.3) + METAL_SPACING + PORT_HEIGHT)

    # spines, from their lowest to their highest join; the port spines and re's shields reach the edge
    for net in EDGE_SPINES:
        stops[net].append(edge)
    for net in ("shield", "m2s"):
        stops[net].append(min(stops["re"]))
    for net in SPINES:
        if not stops[net]:
            raise LayoutError(f"the spine of {net} joins nothing")
        x = places[net]
        paint(net, "metal3", (x - SPINE_WIDTH / 2, min(stops[net]) - 0.3, x + SPINE_WIDTH / 2,
                              min(max(stops[net]) + 0.3, edge)))
    box = mirror_pins["out"][1]
    output = centre(box)
    paint("iout", "metal3", (output - 0.3, box[1], output + 0.3, edge))

    # g4 is labelled in the top cell, so that a bench may probe it on the extracted netlist
    x = places["g4"]
    top.tcl.append(rect("metal3", x - 0.3, min(stops["g4"]) - 0.3, x + 0.3, max(stops["g4"]) + 0.3))
    top.tcl.append("label g4 c metal3")

    def port(low, high):
        return (snap(low - SPINE_WIDTH / 2), snap(edge - PORT_HEIGHT), snap(high + SPINE_WIDTH / 2), edge)

    ports = {net: port(places[net], places[net]) for net in ("vdd", "re", "ce", "vout")}
    ports["vss"] = port(places["m2s"], places["vss"])
    ports["iout"] = port(output, output)

    # the wiring keeps the metal spacing from itself, where m2s and vss meet only in the port,
    # and from the subcells' metal 3 and 4 other than their pins' own
    if clash := clashes(wiring, None, lambda a, b: a == b or {a, b} == {"shield", "vss"}):
        raise LayoutError(f"the top cell's {clash[0][0][0]} and {clash[0][1][0]} wiring on {clash[0][0][1]} "
                          f"are too close at {clash[0][0][2]}")
    # the tree's spare is tied to vss here, as the schematic ties it
    for cell, pins, at, nets in ((tree, tree_pins, tree_at, {"spare": "vss"}),
                                 (mirror, mirror_pins, mirror_at, {"out": "iout"})):
        shapes = netted(drawn(cell, ("metal3", "metal4"), *at),
                        [(nets.get(name, name), layer, box) for name, (layer, box) in pins.items()])
        if clash := clashes(wiring, shapes, lambda a, b: electrical(a) == b):
            raise LayoutError(f"the top cell's {clash[0][0][0]} wiring on {clash[0][0][1]} at {clash[0][0][2]} "
                              f"is too close to {cell.name}'s {clash[0][1][0] or 'metal'} at {clash[0][1][2]}")

    top.tracks = straps + ties + bias.ties
    top.rows = rows
    top.places = places
    top.wiring = wiring
    # the p+ implant of the rings at the left and right edges reaches past their boxes
    top.bbox = (snap(min(front.bbox[0], tree_at[0] + tree.bbox[0]) - IMPLANT),
                min(tree_at[1] + tree.bbox[1], lowest - 0.3),
                snap(max(bias.bbox[2], mirror_at[0] + mirror.bbox[2], tree_at[0] + tree.bbox[2]) + IMPLANT), edge)
    return top, [(name, "metal3", ports[name], *DIRECTIONS[name]) for name in PORTS]


def layout(table=None):
    """The top cell with M2 in the number of rows that gives the smallest bounding box."""
    table = table or sizes()
    tree, tree_ports = bias_tree.layout(table["bias_tree"])
    mirror, mirror_ports = output_mirror.layout(
        {name: entry(table["output_mirror"], name) for name in ("M3", "M5", "Mc3", "Mc5")})
    units = entry(table["potentiostat"], "M2")[2]
    plans = [floorplan(table["potentiostat"], tree, tree_ports, mirror, mirror_ports, rows)
             for rows in ROW_CHOICES if units % rows == 0]
    if not plans:
        raise LayoutError(f"{units} units of M2 fill none of {ROW_CHOICES} rows")
    return min(plans, key=lambda plan: area(plan[0]))


def area(top):
    x0, y0, x1, y1 = top.bbox
    return (x1 - x0) * (y1 - y0)


def build(folder, sizes_path=SIZES):
    folder = Path(folder)
    for cell in ("bias_tree", "output_mirror"):
        if not (folder / cell / f"{cell}.mag").is_file():
            raise LayoutError(f"build {cell} into {folder} first")
    top, ports = layout(sizes(sizes_path))
    return build_cell("potentiostat", top, ports, folder)


def main():
    parser = argparse.ArgumentParser(description="generate the potentiostat's top cell with Magic")
    parser.add_argument("folder", nargs="?", default="build/layout")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--lef", help="write the LEF abstract of the built cell here, and build nothing")
    args = parser.parse_args()
    if args.lef:
        write_lef("potentiostat", args.folder, args.lef, subcells=("bias_tree", "output_mirror"))
        return
    top = build(args.folder, args.sizes)
    x0, y0, x1, y1 = top.bbox
    print(f"potentiostat: {x1 - x0:.2f} x {y1 - y0:.2f} um, {area(top):.0f} um2, M2 in {top.rows} rows")


if __name__ == "__main__":
    main()
