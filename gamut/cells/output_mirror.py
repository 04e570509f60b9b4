import argparse
import json
from pathlib import Path

from gamut.layout import Block, LayoutError, Unit, device, device_array, guard_ring, spines
from gamut.layout.pattern import common_centroid
from gamut.layout.route import SPINE_WIDTH, drop_to_metal1
from gamut.layout.script import build_cell
from gamut.layout.kit import snap

SIZES = Path("build/sizing/sizes.json")
MIRROR_ROWS = 2

# room for an n+ tap strip between every two rows of the mirror, because wide rows
# would otherwise lie farther than the latch-up distance from any well tap
TAP_GAP = 1.6

PORTS = ["vdd", "vss", "in", "vcas", "out"]
SPINES = ["vdd", "in", "mid", "vcas", "out", "m3d"]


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

    # M3 drains into Mc3, not into its own gate, so the mirror is drawn from its pattern
    mirror = device_array(
        "mirror", mirror_unit, common_centroid({"A": m3_units, "B": m5_units}, MIRROR_ROWS),
        nets={"A": ("m3d", "in", "vdd"), "B": ("mid", "in", "vdd")}, names={"A": "M3", "B": "M5"},
        dummy="vdd", body="vdd", net_order=SPINES,
        row_gaps={row: TAP_GAP for row in range(MIRROR_ROWS + 1)})
    mirror_columns = (m3_units + m5_units) // MIRROR_ROWS + 2
    mirror_width = (mirror_columns - 1) * mirror_unit.pitch_x
    mirror_height = (MIRROR_ROWS + 1) * (mirror_unit.pitch_y + TAP_GAP)

    # the cascode row stands over the mirror's top dummy row, centred, with a tap strip between
    cascode_row = common_centroid({"A": mc3_units, "B": mc5_units}, 1)[1]
    cascode_width = (len(cascode_row) - 1) * cascode_unit.pitch_x
    cascode = device_array(
        "cascode", cascode_unit, cascode_row,
        nets={"A": ("in", "vcas", "m3d"), "B": ("out", "vcas", "mid")}, names={"A": "Mc3", "B": "Mc5"},
        dummy="vdd", body="vdd",
        origin=(snap((mirror_width - cascode_width) / 2),
                snap(mirror_height + mirror_unit.pitch_y + TAP_GAP)),
        net_order=SPINES)

    top = Block("output_mirror", PORTS)
    top.bbox = mirror.bbox
    top.merge(mirror)
    top.merge(cascode)

    x0, y0, x1, y1 = top.bbox
    ring_box = (snap(x0 - 1.3), snap(y0 - 1.3),
                snap(x1 + 1.0 + len(SPINES) * 1.2 + 1.3), snap(y1 + 1.3))
    spine_x = snap(x1 + 1.0 + SPINE_WIDTH / 2)
    places = spines(top, SPINES, spine_x, snap(ring_box[1] + 0.4), snap(y1))

    # the n-well's only tie: the n+ ring, strapped to the vdd spine
    bars = mirror.gaps + [snap(mirror_height + (mirror_unit.pitch_y + TAP_GAP) / 2)]
    ring = guard_ring("guard", "vdd", "vss", box=ring_box, bars=bars)
    top.tcl += ring.tcl
    top.tcl += drop_to_metal1(places["vdd"], ring_box[1])
    top.bbox = ring.bbox

    ports = []
    for name in ("vdd", "in", "vcas", "out"):
        x = places[name]
        ports.append((name, "metal3", (x - SPINE_WIDTH / 2, y1 - 1.0, x + SPINE_WIDTH / 2, y1),
                      "inout" if name == "vdd" else ("output" if name == "out" else "input"),
                      "power" if name == "vdd" else "signal"))
    px0, py0, px1, _ = ring.outer[0] + ring.outer[2]
    ports.insert(1, ("vss", "metal1", (px0 + 2.0, py0 - 0.3, px0 + 4.0, py0 + 0.3), "inout", "ground"))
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
