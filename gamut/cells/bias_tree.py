import argparse
import json
import math
from pathlib import Path

from gamut.layout import (Block, LayoutError, Unit, common_centroid, device, device_array, device_chain, guard_ring,
                          mos_capacitor, poly_resistor, spines)
from gamut.layout.block import rect
from gamut.layout.kit import snap
from gamut.layout.ring import TAP_WIDTH
from gamut.layout.route import SPINE_PITCH, SPINE_WIDTH, check_tracks, pin_tracks, tie_rings
from gamut.layout.script import build_cell

SIZES = Path("build/sizing/sizes.json")

PORTS = ["vdd", "vss", "pbias", "vcas", "spare", "vcp"]
SPINES = ["vdd", "vss", "pd", "na", "nr", "x", "vcp", "vcas", "pbias", "spare"]
START_UP = [f"MS{index}" for index in range(1, 13)]

# units wider than this lie out of the latch-up reach of the tap strips above and below them
WIDEST_UNIT = 24.0
# each PMOS of the core's mirror is drawn as two units, so the three share one centroid
CORE_SPLIT = 2
TAP_GAP = 1.6
GROUP_GAP = 2.4
RING_MARGIN = 1.3
TRACK_STEP = 0.9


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


def pmos_groups(table, left, top):
    pfet = device("pfet_g5v0d10v5")
    groups = []

    # core mirror and spare, common centroid in two rows
    w, l, _ = entry(table, "MP1")
    if entry(table, "MP2")[:2] != (w, l) or entry(table, "MSP")[:2] != (w, l):
        raise LayoutError("MP1, MP2 and MSP must share one unit")
    core_unit = Unit(pfet, split(w, CORE_SPLIT), l)
    pattern = common_centroid({"A": CORE_SPLIT, "B": CORE_SPLIT, "C": CORE_SPLIT}, rows=2)
    core = placed(lambda origin: device_array(
        "core_p", core_unit, pattern,
        nets={"A": ("pd", "pd", "vdd"), "B": ("na", "pd", "vdd"), "C": ("spare", "vdd", "vdd")},
        names={"A": "MP1", "B": "MP2", "C": "MSP"}, dummy="vdd", body="vdd", origin=origin,
        net_order=SPINES, row_gaps={row: TAP_GAP for row in range(len(pattern) - 1)}), left, top)
    groups.append(core)

    # cascode bias diodes
    for name, net in (("MPB1", "vcas"), ("MPC", "vcp")):
        w, l, _ = entry(table, name)
        unit = Unit(pfet, w, l)
        top = snap(groups[-1].bbox[1] - GROUP_GAP)
        groups.append(placed(lambda origin, unit=unit, name=name, net=net: device_chain(
            name.lower(), unit, 1, ("vdd", net), net, "vdd", [name], [], origin=origin), left, top))

    # start-up pull-up stack
    w, l, _ = entry(table, "MS1")
    if any(entry(table, name)[:2] != (w, l) for name in START_UP):
        raise LayoutError("the start-up stack must be one unit")
    stack_unit = Unit(pfet, w, l)
    top = snap(groups[-1].bbox[1] - GROUP_GAP)
    groups.append(placed(lambda origin: device_chain(
        "stack", stack_unit, len(START_UP), ("vdd", "x"), "vss", "vdd", START_UP,
        [f"s{index}" for index in range(1, len(START_UP))], origin=origin), left, top))

    # filter capacitor, in units narrow enough for the tap strips
    w, l, mult = entry(table, "MCF")
    parts = math.ceil(w / WIDEST_UNIT)
    cap_unit = Unit(pfet, split(w, parts), l)
    top = snap(groups[-1].bbox[1] - GROUP_GAP)
    groups.append(placed(lambda origin: mos_capacitor(
        "mcf", cap_unit, mult * parts, "pbias", "vdd", "vdd", instance="MCF", origin=origin,
        net_order=SPINES), left, top))
    return groups, core


def nmos_groups(table, left, top):
    nfet = device("nfet_g5v0d10v5")
    groups = []

    # core: MA with MCB, MS13 and MCN, which share its gate, and MB beside MA. The row is drawn in
    # units of MCN, half of the others, so that MCN is one unit beside the two of MCB.
    w, l, _ = entry(table, "MA")
    if any(entry(table, name)[:2] != (w, l) for name in ("MB", "MCB", "MS13")):
        raise LayoutError("MA, MB, MCB and MS13 must share one unit")
    half_w, half_l, _ = entry(table, "MCN")
    if half_l != l or abs(2 * half_w - w) > 1e-6:
        raise LayoutError(f"MCN must be half a core unit, W={w / 2:g} L={l:g}, not W={half_w:g} L={half_l:g}")
    core_unit = Unit(nfet, half_w, l)
    groups.append(placed(lambda origin: device_array(
        "core_n", core_unit, "DNCCAABBSSD",
        nets={"A": ("na", "nr", "vss"), "B": ("pd", "na", "nr"), "C": ("vcas", "nr", "vss"), "S": ("x", "nr", "vss"),
              "N": ("vcp", "nr", "vss")},
        names={"A": "MA", "B": "MB", "C": "MCB", "S": "MS13", "N": "MCN"}, dummy="vss", body="vss", origin=origin,
        net_order=SPINES), left, top))

    # start-up kick
    w, l, _ = entry(table, "MS14")
    kick_unit = Unit(nfet, w, l)
    top = snap(groups[-1].bbox[1] - GROUP_GAP)
    groups.append(placed(lambda origin: device_chain(
        "kick", kick_unit, 1, ("nr", "pd"), "x", "vss", ["MS14"], [], origin=origin), left, top))

    # the filter resistor, and the reference resistor with dummies left of it, lowered so that
    # the reference's three tracks pass under the filter's end contacts
    top = snap(groups[-1].bbox[1] - GROUP_GAP)
    w, l, _ = entry(table, "RREF")

    def reference_at(origin):
        return poly_resistor("rref", "res_xhigh_po", w, l, table["RREF"]["segments"], ("vss", "nr"), "vss",
                             dummies=True, origin=origin, instance="RREF")

    trial = reference_at((0.0, 0.0))
    rf_w, rf_l, _ = entry(table, "RF")
    filter_block = placed(lambda origin: poly_resistor(
        "rf", "res_xhigh_po", rf_w, rf_l, table["RF"]["segments"], ("pbias", "pd"), "vss",
        origin=origin, instance="RF"), snap(left + trial.bbox[2] - trial.bbox[0] + 1.0), top)
    drop = filter_block.pins[0][2][1] - 3 * TRACK_STEP - 0.3 - trial.pins[0][2][1]
    reference = reference_at((snap(left - trial.bbox[0]), snap(drop)))
    groups += [reference, filter_block]
    return groups


def layout(table=None):
    table = table or sizes()
    top = Block("bias_tree", PORTS)

    pmos, core = pmos_groups(table, 0.0, 0.0)
    p_box = bounds(pmos)
    well_box = (snap(p_box[0] - RING_MARGIN), snap(p_box[1] - RING_MARGIN),
                snap(p_box[2] + RING_MARGIN), snap(p_box[3] + RING_MARGIN))
    bars = list(core.gaps) + [snap((upper.bbox[1] + lower.bbox[3]) / 2) for upper, lower in zip(pmos, pmos[1:])]
    well = guard_ring("well", "vdd", "vss", box=well_box, bars=bars)

    nmos = nmos_groups(table, 0.0, snap(well.bbox[1] - 2.0 - RING_MARGIN))
    reference, filter_block = nmos[-2:]
    n_box = bounds(nmos)
    sub_box = (snap(n_box[0] - RING_MARGIN), snap(n_box[1] - RING_MARGIN),
               snap(n_box[2] + RING_MARGIN), snap(n_box[3] + RING_MARGIN))
    # a p+ strip under the NMOS core, whose middle lies farther than the latch-up distance from the ring
    below = max(group.bbox[3] for group in nmos[1:])
    bar = snap((nmos[0].bbox[1] + below) / 2)
    if not below + TAP_WIDTH / 2 <= bar <= nmos[0].bbox[1] - TAP_WIDTH / 2:
        raise LayoutError(f"no room for the p+ strip between the NMOS core and the groups below it at y = {bar:g}")
    substrate = guard_ring("substrate", "vdd", "vss", box=sub_box, well=False, substrate_bars=[bar])

    for group in pmos + nmos:
        top.merge(group)

    # resistor ends: the first end low in its contact, the second a track step above
    right = snap(max(n_box[2], p_box[2]))
    lowest = reference.pins[0][2][1] + 0.3
    pin_tracks(top, reference.pins[:2], right, [lowest, lowest + TRACK_STEP])
    pin_tracks(top, filter_block.pins[:2], right,
                    [filter_block.pins[0][2][1] + 0.3, filter_block.pins[0][2][1] + 0.3 + TRACK_STEP])
    # the left dummy of the reference joins its vss end; the right one leaves on its own track
    left_tie, right_tie = reference.pins[2], reference.pins[3]
    top.tcl.append(rect("metal1", left_tie[2][0], reference.pins[0][2][1], reference.pins[0][2][2],
                        reference.pins[0][2][1] + 0.3))
    pin_tracks(top, [right_tie], right, [lowest + 2 * TRACK_STEP])

    top.tcl += well.tcl + substrate.tcl
    x_first = snap(max(well.bbox[2], substrate.bbox[2]) + 1.0 + SPINE_WIDTH / 2)
    y_bottom = snap(substrate.outer[0][1] - 0.6)
    y_top = snap(well.bbox[3])
    places = spines(top, SPINES, x_first, y_bottom, y_top)

    # the n+ ring to vdd, and the p+ rings to vss
    tie_rings(top, [(well.inner[1], "vdd"), (well.outer[1], "vss"), (substrate.outer[1], "vss")], places)
    check_tracks(top.tracks)

    top.bbox = (min(well.bbox[0], substrate.bbox[0]), substrate.bbox[1],
                snap(x_first + (len(SPINES) - 1) * SPINE_PITCH + SPINE_WIDTH / 2 + 0.5), well.bbox[3])
    ports = []
    for name in PORTS:
        x = places[name]
        ports.append((name, "metal3", (x - SPINE_WIDTH / 2, y_top - 1.0, x + SPINE_WIDTH / 2, y_top),
                      "inout" if name in ("vdd", "vss") else "output",
                      {"vdd": "power", "vss": "ground"}.get(name, "signal")))
    return top, ports


def bounds(blocks):
    return (min(b.bbox[0] for b in blocks), min(b.bbox[1] for b in blocks),
            max(b.bbox[2] for b in blocks), max(b.bbox[3] for b in blocks))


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
