import argparse
import json
from pathlib import Path

from gamut.cells import bias_tree, output_mirror
from gamut.layout import (Block, LayoutError, Unit, device, device_array, guard_ring, mos_capacitor, poly_resistor,
                          spines)
from gamut.layout.block import Subcell, rect, via3
from gamut.layout.kit import snap
from gamut.layout.ring import tap_strip
from gamut.layout.route import SPINE_PITCH, SPINE_WIDTH, check_tracks, pin_tracks, tie_rings
from gamut.layout.script import build_cell, write_lef

SIZES = Path("build/sizing/sizes.json")

PORTS = ["vdd", "vss", "re", "ce", "iout", "vout"]
DIRECTIONS = {"vdd": ("inout", "power"), "vss": ("inout", "ground"), "re": ("input", "signal"),
              "ce": ("output", "signal"), "iout": ("output", "signal"), "vout": ("input", "signal")}
# g4 stands first, beside re, away from the supplies and the output
SPINES = ["g4", "re", "ce", "in", "d1", "vcp", "pbias", "vout", "vss", "vdd"]
# metal 4 tracks of the channel above the two subcells, bottom first
CHANNEL = ["vdd", "vss", "vcas", "pbias", "vcp", "in"]
CHANNEL_START = 2.0
CHANNEL_PITCH = 1.5
GROUP_GAP = 2.4
RING_MARGIN = 1.3
CELL_GAP = 3.0
TRACK_STEP = 0.9
# Mc1 stands this far below M1's top, so that the metal 2 tracks of the two stay apart
CASCODE_DROP = 1.5


def sizes(path=SIZES):
    try:
        return json.loads(Path(path).read_text())["sizes"]
    except (OSError, ValueError, KeyError) as error:
        raise LayoutError(f"no sizes in {path}: {error}") from None


def placed(build, left, top):
    trial = build((0.0, 0.0))
    x0, _, _, y1 = trial.bbox
    return build((snap(left - x0), snap(top - y1)))


def shifted(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def front_end(table, left, top):
    """M2, M4 and MCC in a p+ ring with RL beside them, and M1 in an n-well ring below."""
    nfet, pfet = device("nfet_g5v0d10v5"), device("pfet_g5v0d10v5")
    w, l, mult = bias_tree.entry(table, "M2")
    m2 = placed(lambda origin: device_array(
        "m2", Unit(nfet, w, l), "D" + "A" * mult + "D", nets={"A": ("g4", "re", "vss")}, names={"A": "M2"},
        dummy="vss", body="vss", origin=origin, net_order=SPINES), left, top)
    w, l, mult = bias_tree.entry(table, "M4")
    m4 = placed(lambda origin: device_array(
        "m4", Unit(nfet, w, l), "D" + "A" * mult + "D", nets={"A": ("in", "g4", "ce")}, names={"A": "M4"},
        dummy="vss", body="vss", origin=origin, net_order=SPINES), left, snap(m2.bbox[1] - GROUP_GAP))
    # MCC beside M4, which is the wider and taller of the two
    w, l, mult = bias_tree.entry(table, "MCC")
    mcc = placed(lambda origin: mos_capacitor(
        "mcc", Unit(nfet, w, l), mult, "g4", "vss", "vss", instance="MCC", origin=origin, net_order=SPINES),
        snap(m4.bbox[2] + GROUP_GAP), m4.bbox[3])
    stack = [m2, m4]

    # RL beside the stack, its end contacts below the lowest track that crosses it
    w, l, _ = bias_tree.entry(table, "RL")
    segments = table["RL"]["segments"]

    def load(origin):
        return poly_resistor("rl", "res_high_po", w, l, segments, ("vss", "vout"), "vss", origin=origin,
                             instance="RL")

    lowest = min(track.y for block in stack + [mcc] for track in block.tracks)
    trial = load((0.0, 0.0))
    right = max(block.bbox[2] for block in stack + [mcc])
    rl = load((snap(right + 2.0 - trial.bbox[0]), snap(lowest - 2 * TRACK_STEP - trial.pins[0][2][3])))

    groups = stack + [mcc, rl]
    box = bias_tree.bounds(groups)
    ring_box = (snap(box[0] - RING_MARGIN), snap(box[1] - RING_MARGIN), snap(box[2] + RING_MARGIN),
                snap(box[3] + RING_MARGIN))
    substrate = guard_ring("substrate", "vdd", "vss", box=ring_box, well=False)
    # p+ strips between the stacked groups, from the ring's left side to just past the stack
    strips = []
    for upper, lower in zip(stack, stack[1:]):
        strips += tap_strip("p", ring_box[0], snap(right + 0.8), snap((upper.bbox[1] + lower.bbox[3]) / 2))

    # M1 and its cascode Mc1, side by side in an n-well ring of their own below
    w, l, _ = bias_tree.entry(table, "M1")
    m1_top = snap(substrate.bbox[1] - 2.0 - RING_MARGIN - 1.0)
    m1 = placed(lambda origin: device_array(
        "m1", Unit(pfet, w, l), "A", nets={"A": ("d1", "pbias", "vdd")}, names={"A": "M1"}, dummy="vdd",
        body="vdd", origin=origin, net_order=SPINES), left, m1_top)
    w, l, _ = bias_tree.entry(table, "Mc1")
    mc1 = placed(lambda origin: device_array(
        "mc1", Unit(pfet, w, l), "A", nets={"A": ("g4", "vcp", "d1")}, names={"A": "Mc1"}, dummy="vdd",
        body="vdd", origin=origin, net_order=SPINES), snap(m1.bbox[2] + GROUP_GAP), snap(m1_top - CASCODE_DROP))
    box = bias_tree.bounds([m1, mc1])
    well_box = (snap(box[0] - RING_MARGIN), snap(box[1] - RING_MARGIN), snap(box[2] + RING_MARGIN),
                snap(box[3] + RING_MARGIN))
    well = guard_ring("well", "vdd", "vss", box=well_box)
    return groups + [m1, mc1], rl, substrate, well, strips


def layout(table=None, folder="build/layout"):
    table = table or sizes()
    top = Block("potentiostat", PORTS)

    # subcells, top edges at y = 0
    tree, tree_ports = bias_tree.layout(table["bias_tree"])
    mirror, mirror_ports = output_mirror.layout(
        {name: bias_tree.entry(table["output_mirror"], name) for name in ("M3", "M5", "Mc3", "Mc5")})
    tree_at = (snap(-tree.bbox[0]), snap(-tree.bbox[3]))
    mirror_at = (snap(tree.bbox[2] - tree.bbox[0] + CELL_GAP - mirror.bbox[0]), snap(-mirror.bbox[3]))
    for cell, at in (("bias_tree", tree_at), ("output_mirror", mirror_at)):
        top.subcells.append(Subcell(cell, cell, f"../{cell}", *at))
    pins = {("tree", name): shifted(box, *tree_at) for name, _, box, _, _ in tree_ports}
    pins |= {("mirror", name): shifted(box, *mirror_at) for name, _, box, _, _ in mirror_ports}
    mirror_box = shifted(mirror.bbox, *mirror_at)

    # front end under the output mirror
    groups, rl, substrate, well, strips = front_end(table["potentiostat"], snap(mirror_box[0] + 1.3),
                                                    snap(mirror_box[1] - 3.0 - RING_MARGIN))
    for group in groups:
        top.merge(group)
    top.tcl += substrate.tcl + strips + well.tcl
    right = max(group.bbox[2] for group in groups)
    pin_tracks(top, rl.pins[:2], right, [rl.pins[0][2][1] + 0.3, rl.pins[0][2][1] + 0.3 + TRACK_STEP])

    # the mirror's vss, on its outer ring, joins the front end's ring straight below it
    vss_box = pins[("mirror", "vss")]
    top.tcl.append(rect("metal1", vss_box[0], substrate.bbox[3] - 0.6, vss_box[2], vss_box[3]))

    # spines of the front end, right of the mirror
    x_first = snap(max(mirror_box[2], substrate.bbox[2], well.bbox[2]) + 1.0 + SPINE_WIDTH / 2)
    y_bottom = snap(well.outer[0][1] - 0.6)
    y_top = snap(substrate.bbox[3])
    places = spines(top, SPINES, x_first, y_bottom, y_top)
    tie_rings(top, [(substrate.outer[1], "vss"), (well.inner[1], "vdd"), (well.outer[1], "vss")], places)
    check_tracks(top.tracks)

    # channel: metal 3 stubs rise from each port to a metal 4 track or to the top edge
    heights = {net: snap(CHANNEL_START + index * CHANNEL_PITCH) for index, net in enumerate(CHANNEL)}
    edge = snap(CHANNEL_START + len(CHANNEL) * CHANNEL_PITCH)
    stubs = [(pins[("tree", "vdd")], "vdd", True), (pins[("tree", "vss")], "vss", True),
             (pins[("tree", "pbias")], "pbias", False), (pins[("tree", "vcas")], "vcas", False),
             (pins[("tree", "vcp")], "vcp", False),
             (pins[("tree", "spare")], "vss", False),
             (pins[("mirror", "vdd")], "vdd", False), (pins[("mirror", "vcas")], "vcas", False),
             (pins[("mirror", "in")], "in", False), (pins[("mirror", "out")], "iout", True)]
    for net in ("vdd", "vss", "pbias", "vcp", "in", "re", "ce", "vout"):
        x = places[net]
        stubs.append(((x - SPINE_WIDTH / 2, y_top - 1.0, x + SPINE_WIDTH / 2, y_top), net, net in ("re", "ce", "vout")))
    reach = {}
    ports = {}
    for box, net, to_edge in stubs:
        x = snap((box[0] + box[2]) / 2)
        height = edge if to_edge else heights[net] + 0.3
        top.tcl.append(rect("metal3", x - SPINE_WIDTH / 2, box[1], x + SPINE_WIDTH / 2, height))
        if net in heights:
            top.tcl += via3(x, heights[net])
            reach.setdefault(net, []).append(x)
        if to_edge:
            ports[net] = (snap(x - SPINE_WIDTH / 2), snap(edge - 1.0), snap(x + SPINE_WIDTH / 2), edge)
    for net, xs in reach.items():
        y = heights[net]
        top.tcl.append(rect("metal4", min(xs) - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3))

    # g4 is labelled in the top cell, so that a bench may probe it on the extracted netlist
    top.tcl.append(rect("metal3", places["g4"] - 0.3, y_bottom, places["g4"] + 0.3, y_top))
    top.tcl.append("label g4 c metal3")

    missing = [name for name in PORTS if name not in ports]
    if missing:
        raise LayoutError(f"no port drawn for {', '.join(missing)}")
    top.bbox = (min(tree_at[0] + tree.bbox[0], 0.0), min(y_bottom, tree_at[1] + tree.bbox[1]),
                snap(x_first + (len(SPINES) - 1) * SPINE_PITCH + SPINE_WIDTH / 2 + 0.5), edge)
    return top, [(name, "metal3", ports[name], *DIRECTIONS[name]) for name in PORTS]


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
    print(f"potentiostat: {x1 - x0:.2f} x {y1 - y0:.2f} um, {area(top):.0f} um2")


if __name__ == "__main__":
    main()
