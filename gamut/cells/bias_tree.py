import argparse
import json
import math
from dataclasses import replace
from pathlib import Path

from gamut.layout import (Block, LayoutError, Unit, common_centroid, device, device_array, device_chain, guard_ring,
                          mos_capacitor, poly_resistor, spines)
from gamut.layout.block import Track, rect, via1, via2, via3
from gamut.layout.kit import snap
from gamut.layout.ring import TAP_WIDTH, tap_strip
from gamut.layout.route import SPINE_PITCH, SPINE_WIDTH, TRACK_CLEARANCE, check_tracks, crowded, pin_tracks
from gamut.layout.script import build_cell

SIZES = Path("build/sizing/sizes.json")

PORTS = ["vdd", "vss", "pbias", "vcas", "spare", "vcp"]
# The n-well's tracks end on the first column of spines, which carries the ports, and the tracks of
# the p+ ring on a second column at the right edge, because the two regions stand side by side and
# their tracks would cross. Metal 4 links join the nets that both columns hold.
SPINES = ["vdd", "vss", "pd", "na", "x", "vcp", "vcas", "pbias", "spare"]
SUBSTRATE_SPINES = ["vss", "pd", "na", "nr", "x", "vcp", "vcas", "pbias"]
START_UP = [f"MS{index}" for index in range(1, 13)]

# each PMOS of the core's mirror is drawn as two units, so the three share one centroid
CORE_SPLIT = 2
# MCF is split into units no wider than this, so that its two rows stand no taller than the stack
WIDEST_CAP_UNIT = 9.0
CAP_ROWS = 2
GROUP_GAP = 2.4
RING_MARGIN = 1.3
COLUMN_GAP = 1.0
RESISTOR_GAP = 1.0
TRACK_STEP = 0.9
STRIP_REACH = 0.8
LINK_PITCH = 1.2
SEARCH_STEP = 0.05


def sizes(path=SIZES):
    try:
        return json.loads(Path(path).read_text())["sizes"]["bias_tree"]
    except (OSError, ValueError, KeyError) as error:
        raise LayoutError(f"no bias tree sizes in {path}: {error}") from None


def entry(table, name):
    try:
        item = table[name]
        return float(item["W"]), float(item["L"]), int(item["mult"])
    except (KeyError, TypeError, ValueError):
        raise LayoutError(f"the sizing gives no W, L and mult for {name}") from None


def split(width, parts):
    unit_w = snap(width / parts)
    if abs(unit_w * parts - width) > 1e-6:
        raise LayoutError(f"W={width:g} does not split into {parts} units on the grid")
    return unit_w


def placed(build, left, top):
    """A block built so that its bounding box has its top left corner at (left, top)."""
    trial = build((0.0, 0.0))
    x0, _, _, y1 = trial.bbox
    return build((snap(left - x0), snap(top - y1)))


def lowered(build, left, top, tracks, floor=None, what="a group"):
    """A block built at the highest place under top where its tracks keep clear of tracks."""
    trial = build((0.0, 0.0))
    x0, y0, _, y1 = trial.bbox
    if crowded(trial.tracks):
        raise LayoutError(f"{what} crowds its own tracks")
    # once every track of the block is below the lowest of tracks, nothing is crowded
    lowest = min([track.y for track in tracks] + [top])
    highest = max([track.y - y1 for track in trial.tracks] + [0.0])
    for steps in range(int((top - lowest + highest + TRACK_CLEARANCE) / SEARCH_STEP) + 2):
        shift = snap(top - y1 - steps * SEARCH_STEP)
        if floor is not None and y0 + shift < floor - 1e-6:
            break
        moved = [replace(track, y=snap(track.y + shift)) for track in trial.tracks]
        if not crowded(tracks + moved):
            return build((snap(left - x0), shift))
    raise LayoutError(f"{what} finds no height under {top:g} um clear of the tracks there")


def clear_height(tracks, net, low, high):
    """The height nearest the middle of low and high where a track of net crowds no other."""
    middle = snap((low + high) / 2)
    for steps in range(int((high - low) / SEARCH_STEP) + 1):
        for y in (snap(middle - steps * SEARCH_STEP), snap(middle + steps * SEARCH_STEP)):
            if low <= y <= high and not crowded(tracks + [Track(net, y, 0.0, 0.0)]):
                return y
    raise LayoutError(f"no height between {low:g} and {high:g} um is clear for a tie of {net}")


def bounds(blocks):
    return (min(b.bbox[0] for b in blocks), min(b.bbox[1] for b in blocks),
            max(b.bbox[2] for b in blocks), max(b.bbox[3] for b in blocks))


def grown(box, margin):
    return (snap(box[0] - margin), snap(box[1] - margin), snap(box[2] + margin), snap(box[3] + margin))


def well_groups(table, left, top):
    pfet = device("pfet_g5v0d10v5")

    # core mirror and spare in one row; the middle pair is the spare, so that MP1 and MP2 interleave
    w, l, _ = entry(table, "MP1")
    if entry(table, "MP2")[:2] != (w, l) or entry(table, "MSP")[:2] != (w, l):
        raise LayoutError("MP1, MP2 and MSP must share one unit")
    core_unit = Unit(pfet, split(w, CORE_SPLIT), l)
    pattern = common_centroid({"A": CORE_SPLIT, "B": CORE_SPLIT, "C": CORE_SPLIT}, dummies="ends")
    core = placed(lambda origin: device_array(
        "core_p", core_unit, pattern,
        nets={"A": ("pd", "pd", "vdd"), "B": ("na", "pd", "vdd"), "C": ("spare", "vdd", "vdd")},
        names={"A": "MP1", "B": "MP2", "C": "MSP"}, dummy="vdd", body="vdd", origin=origin, net_order=SPINES),
        left, top)
    band = snap(core.bbox[1] - GROUP_GAP)
    bar = snap((core.bbox[1] + band) / 2)

    # band below: filter capacitor, start-up pull-up stack, cascode bias diodes. The tracks of each
    # group pass over the groups right of it, so the stack stands at the top of the band and the
    # others are lowered until their tracks clear those already placed.
    w, l, mult = entry(table, "MCF")
    parts = math.ceil(w / WIDEST_CAP_UNIT)
    cap_unit = Unit(pfet, split(w, parts), l)

    def capacitor(origin):
        return mos_capacitor("mcf", cap_unit, mult * parts, "pbias", "vdd", "vdd", rows=CAP_ROWS, dummies=False,
                             instance="MCF", origin=origin, net_order=SPINES)

    cap_trial = capacitor((0.0, 0.0))
    w, l, _ = entry(table, "MS1")
    if any(entry(table, name)[:2] != (w, l) for name in START_UP):
        raise LayoutError("the start-up stack must be one unit")
    stack_unit = Unit(pfet, w, l)
    stack = placed(lambda origin: device_chain(
        "stack", stack_unit, len(START_UP), ("vdd", "x"), "vss", "vdd", START_UP,
        [f"s{index}" for index in range(1, len(START_UP))], origin=origin),
        snap(left + cap_trial.bbox[2] - cap_trial.bbox[0] + GROUP_GAP), band)
    groups = [core, stack]
    tracks = core.tracks + stack.tracks

    cap = lowered(capacitor, left, band, tracks, what="MCF")
    groups.append(cap)
    tracks = tracks + cap.tracks
    floor = min(stack.bbox[1], cap.bbox[1])

    # the diodes one above the other
    diode_left = snap(stack.bbox[2] + GROUP_GAP)
    ceiling = band
    for name, net in (("MPB1", "vcas"), ("MPC", "vcp")):
        w, l, _ = entry(table, name)
        unit = Unit(pfet, w, l)
        diode = lowered(lambda origin, unit=unit, name=name, net=net: device_chain(
            name.lower(), unit, 1, ("vdd", net), net, "vdd", [name], [], origin=origin),
            diode_left, ceiling, tracks, floor, name)
        groups.append(diode)
        tracks = tracks + diode.tracks
        ceiling = snap(diode.bbox[1] - GROUP_GAP)
    return groups, [bar]


def substrate_groups(table, left, top):
    nfet = device("nfet_g5v0d10v5")

    # core: MA and MCB on the diagonals, MB in the middle column, MS13 beside MCN in the middle row.
    # The array is drawn in units of MCN, half of the others, so that MCN is the one unit at its centre.
    w, l, _ = entry(table, "MA")
    if any(entry(table, name)[:2] != (w, l) for name in ("MB", "MCB", "MS13")):
        raise LayoutError("MA, MB, MCB and MS13 must share one unit")
    half_w, half_l, _ = entry(table, "MCN")
    if half_l != l or abs(2 * half_w - w) > 1e-6:
        raise LayoutError(f"MCN must be half a core unit, W={w / 2:g} L={l:g}, not W={half_w:g} L={half_l:g}")
    core_unit = Unit(nfet, half_w, l)
    pattern = common_centroid({"A": 2, "B": 2, "C": 2, "S": 2, "N": 1}, rows=3, dummies="ends")
    core = placed(lambda origin: device_array(
        "core_n", core_unit, pattern,
        nets={"A": ("na", "nr", "vss"), "B": ("pd", "na", "nr"), "C": ("vcas", "nr", "vss"), "S": ("x", "nr", "vss"),
              "N": ("vcp", "nr", "vss")},
        names={"A": "MA", "B": "MB", "C": "MCB", "S": "MS13", "N": "MCN"}, dummy="vss", body="vss", origin=origin,
        net_order=SUBSTRATE_SPINES), left, top)

    # start-up kick under the p+ strip
    w, l, _ = entry(table, "MS14")
    kick_unit = Unit(nfet, w, l)
    kick = placed(lambda origin: device_chain(
        "kick", kick_unit, 1, ("nr", "pd"), "x", "vss", ["MS14"], [], origin=origin), left,
        snap(core.bbox[1] - GROUP_GAP))
    groups = [core, kick]
    tracks = core.tracks + kick.tracks

    # the reference resistor, with a dummy at each end, and the filter resistor beside the core.
    # Both end low, and each is lowered until its end tracks clear the tracks that cross it.
    w, l, _ = entry(table, "RREF")

    def reference(origin):
        block = poly_resistor("rref", "res_xhigh_po", w, l, table["RREF"]["segments"], ("vss", "nr"), "vss",
                              dummies=True, origin=origin, instance="RREF")
        lowest = block.pins[0][2][1] + 0.3
        pin_tracks(block, block.pins[:2], block.bbox[2], [lowest, lowest + TRACK_STEP])
        # the left dummy joins the vss end; the right one leaves on its own track
        block.tcl.append(rect("metal1", block.pins[2][2][0], block.pins[0][2][1], block.pins[0][2][2],
                              block.pins[0][2][1] + 0.3))
        pin_tracks(block, [block.pins[3]], block.bbox[2], [lowest + 2 * TRACK_STEP])
        return block

    rf_w, rf_l, _ = entry(table, "RF")

    def filter_resistor(origin):
        block = poly_resistor("rf", "res_xhigh_po", rf_w, rf_l, table["RF"]["segments"], ("pbias", "pd"), "vss",
                              origin=origin, instance="RF")
        lowest = block.pins[0][2][1] + 0.3
        pin_tracks(block, block.pins[:2], block.bbox[2], [lowest, lowest + TRACK_STEP])
        return block

    rref = lowered(reference, snap(core.bbox[2] + GROUP_GAP), top, tracks, what="RREF")
    tracks = tracks + rref.tracks
    rf = lowered(filter_resistor, snap(rref.bbox[2] + RESISTOR_GAP), top, tracks, what="RF")
    groups += [rref, rf]
    return groups


def ring_ties(block, outline, net, spine, tracks):
    """Vias on all four sides of a ring, under a metal 2 strap that runs along its left side and
    along its top and bottom sides to the spine; the right side is tied at its corners and by a
    stub at its middle, where the strap cannot pass the tracks that leave the ring."""
    (x0, y0), _, (x1, y1), *_ = outline
    middle = snap((x0 + x1) / 2)
    for x, y in ((x0, y0), (middle, y0), (x1, y0), (x0, snap((y0 + y1) / 2)), (x0, y1), (middle, y1), (x1, y1)):
        block.tcl += via1(x, y)
    block.tcl.append(rect("metal2", x0 - 0.3, y0 - 0.3, x0 + 0.3, y1 + 0.3))
    for y in (y0, y1):
        block.tcl.append(rect("metal2", x0 - 0.3, y - 0.3, spine, y + 0.3))
    stub = clear_height(tracks, net, snap(y0 + 2 * TRACK_CLEARANCE), snap(y1 - 2 * TRACK_CLEARANCE))
    block.tcl += via1(x1, stub)
    block.tcl.append(rect("metal2", x1 - 0.3, stub - 0.16, spine, stub + 0.16))
    for y in (y0, y1, stub):
        block.tcl += via2(spine, y)
    return [Track(net, y, x0, spine) for y in (y0, y1)] + [Track(net, stub, x1, spine)]


def column(region, order, x_first, y_bottom, y_top, ties):
    """Spines right of a region, which pick up its tracks and the ties of its rings."""
    places = {net: snap(x_first + index * SPINE_PITCH) for index, net in enumerate(order)}
    tied = []
    for outline, net in ties:
        if net not in places:
            raise LayoutError(f"a ring is tied to {net}, which has no spine")
        tied += ring_ties(region, outline, net, places[net], region.tracks + tied)
    check_tracks(region.tracks + tied)
    spines(region, order, x_first, y_bottom, y_top)
    region.tracks += tied
    return places


def layout(table=None):
    table = table or sizes()
    top = Block("bias_tree", PORTS)

    # the n-well: core mirror above, the stack, MCF and the cascode bias diodes in a band below
    well_region = Block("well_region", SPINES)
    groups, bars = well_groups(table, 0.0, 0.0)
    for group in groups:
        well_region.merge(group)
    well = guard_ring("well", "vdd", "vss", box=grown(bounds(groups), RING_MARGIN), bars=bars)
    well_region.tcl += well.tcl
    y_top = snap(well.bbox[3])
    y_bottom = snap(well.outer[0][1] - 0.6)
    x_first = snap(well.bbox[2] + COLUMN_GAP + SPINE_WIDTH / 2)
    places = column(well_region, SPINES, x_first, y_bottom, y_top,
                    [(well.inner, "vdd"), (well.outer, "vss")])

    # the NMOS groups and resistors in a p+ ring as tall as the well's, right of its spines
    ring_left = snap(places[SPINES[-1]] + SPINE_WIDTH / 2 + COLUMN_GAP + TAP_WIDTH / 2)
    ring_top, ring_bottom = well.outer[2][1], well.outer[0][1]
    substrate_region = Block("substrate_region", SUBSTRATE_SPINES)
    nmos = substrate_groups(table, snap(ring_left + RING_MARGIN), snap(ring_top - RING_MARGIN))
    for group in nmos:
        substrate_region.merge(group)
    core, kick = nmos[:2]
    box = grown(bounds(nmos), RING_MARGIN)
    box = (ring_left, min(box[1], ring_bottom), box[2], max(box[3], ring_top))
    substrate = guard_ring("substrate", "vdd", "vss", box=box, well=False)
    # a p+ strip from the ring's left side under the NMOS core, which is wider than the latch-up reach
    strip = snap((core.bbox[1] + kick.bbox[3]) / 2)
    if not kick.bbox[3] + TAP_WIDTH / 2 <= strip <= core.bbox[1] - TAP_WIDTH / 2:
        raise LayoutError(f"no room for the p+ strip between the NMOS core and the kick at y = {strip:g}")
    substrate_region.tcl += substrate.tcl + tap_strip("p", box[0], snap(core.bbox[2] + STRIP_REACH), strip)
    sub_first = snap(substrate.bbox[2] + COLUMN_GAP + SPINE_WIDTH / 2)
    sub_bottom = snap(min(substrate.outer[0][1] - 0.6, y_bottom))
    sub_places = column(substrate_region, SUBSTRATE_SPINES, sub_first, sub_bottom, y_top,
                        [(substrate.outer, "vss")])

    for region in (well_region, substrate_region):
        top.merge(region)
    top.regions = [well_region, substrate_region]
    top.rings = [(well.inner, "vdd"), (well.outer, "vss"), (substrate.outer, "vss")]

    # metal 4 links between the two columns, under the port labels
    shared = [net for net in SPINES if net in sub_places]
    for index, net in enumerate(shared):
        y = snap(y_top - 2.0 - index * LINK_PITCH)
        top.tcl += via3(places[net], y) + via3(sub_places[net], y)
        top.tcl.append(rect("metal4", places[net] - 0.3, y - 0.3, sub_places[net] + 0.3, y + 0.3))

    top.bbox = (snap(well.outer[0][0] - 0.3), min(y_bottom, sub_bottom),
                snap(sub_first + (len(SUBSTRATE_SPINES) - 1) * SPINE_PITCH + SPINE_WIDTH / 2 + 0.5), y_top)
    ports = []
    for name in PORTS:
        x = places[name]
        ports.append((name, "metal3", (x - SPINE_WIDTH / 2, y_top - 1.0, x + SPINE_WIDTH / 2, y_top),
                      "inout" if name in ("vdd", "vss") else "output",
                      {"vdd": "power", "vss": "ground"}.get(name, "signal")))
    return top, ports


def area(top):
    x0, y0, x1, y1 = top.bbox
    return (x1 - x0) * (y1 - y0)


def build(folder, sizes_path=SIZES):
    top, ports = layout(sizes(sizes_path))
    return build_cell("bias_tree", top, ports, folder)


def main():
    parser = argparse.ArgumentParser(description="generate the bias tree layout with Magic")
    parser.add_argument("folder", nargs="?", default="build/layout")
    parser.add_argument("--sizes", default=str(SIZES))
    args = parser.parse_args()
    top = build(args.folder, args.sizes)
    x0, y0, x1, y1 = top.bbox
    print(f"bias_tree: {x1 - x0:.2f} x {y1 - y0:.2f} um, {area(top):.0f} um2")


if __name__ == "__main__":
    main()
