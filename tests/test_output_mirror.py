import json
import math
from pathlib import Path

import pytest

from drawn_sizes import drawn_sizes
from gamut.cells import output_mirror
from gamut.layout import LayoutError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "build" / "sizing" / "sizes.json"
NETLIST = ROOT / "build" / "netlist" / "output_mirror.spice"
LATCH_UP_REACH = 15.0
TERMINALS = {"M3": ("m3d", "in", "vdd"), "M5": ("mid", "in", "vdd"),
             "Mc3": ("in", "vcas", "m3d"), "Mc5": ("out", "vcas", "mid")}


def sized():
    assert SIZES.is_file(), "no sizes; run make sizing"
    return json.loads(SIZES.read_text())


def table():
    return output_mirror.sizes(SIZES)


def stem(device):
    return device.name.rsplit("_", 1)[0]


def devices(top):
    found = {}
    for device in top.devices:
        if device.letter != "D":
            found.setdefault(stem(device), []).append(device)
    return found


def written(tmp_path, change):
    sizes = sized()
    change(sizes["sizes"]["output_mirror"])
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    return path


def test_m3_drains_into_mc3_and_m5_into_mc5():
    top, _ = output_mirror.layout(table())
    found = devices(top)
    assert sorted(found) == sorted(TERMINALS)
    for name, units in found.items():
        assert {(unit.drain, unit.gate, unit.source, unit.body) for unit in units} == {(*TERMINALS[name], "vdd")}, name


def test_schematic_wires_the_cascodes_as_the_layout_does():
    assert NETLIST.is_file(), "no netlist; run make netlist"
    lines = " ".join(NETLIST.read_text().split("\n+")).splitlines()
    found = {line.split()[0][1:]: tuple(line.split()[1:5]) for line in lines if line.startswith("XM")}
    assert found == {name: (*nets, "vdd") for name, nets in TERMINALS.items()}


def test_devices_are_drawn_at_their_sizes():
    top, _ = output_mirror.layout(table())
    found = drawn_sizes(top.spice())
    for name, entry in sized()["sizes"]["output_mirror"].items():
        assert found[name] == pytest.approx([entry["W"] * entry["mult"], entry["L"]]), name


def test_cascodes_share_one_row_about_one_centroid():
    top, _ = output_mirror.layout(table())
    found = devices(top)
    cascodes = found["Mc3"] + found["Mc5"]
    assert len({unit.y for unit in cascodes}) == 1
    assert min(unit.y for unit in cascodes) > max(unit.y for unit in found["M3"] + found["M5"])
    centre = [sum(unit.x for unit in found[name]) / len(found[name]) for name in ("Mc3", "Mc5")]
    assert centre[0] == pytest.approx(centre[1], abs=1e-6)


def test_ports_are_the_symbol_s():
    _, ports = output_mirror.layout(table())
    assert [port[0] for port in ports] == output_mirror.PORTS == ["vdd", "vss", "in", "vcas", "out"]


def tap_boxes(tcl):
    boxes = []
    for line in tcl:
        words = line.split()
        if line.startswith("box values") and words[-1] == "mvnsd":
            boxes.append(tuple(float(word.rstrip(";")) for word in words[2:6]))
    return boxes


def reach(x, y, boxes):
    return min(math.hypot(max(x0 - x, 0.0, x - x1), max(y0 - y, 0.0, y - y1)) for x0, y0, x1, y1 in boxes)


def test_every_diffusion_lies_within_the_latch_up_reach_of_a_well_tap():
    top, _ = output_mirror.layout(table())
    boxes = tap_boxes(top.tcl)
    assert boxes, "the cell draws no well tap"
    worst = 0.0
    for device in top.devices:
        half_x, half_y = device.unit.diffusion_half_x, device.unit.w / 2
        for i in range(11):
            for j in range(41):
                x = device.x - half_x + 2 * half_x * i / 10
                y = device.y - half_y + 2 * half_y * j / 40
                worst = max(worst, reach(x, y, boxes))
    assert 0.0 < worst <= LATCH_UP_REACH


def test_reach_just_past_a_tap_is_measured():
    assert reach(0.0, 15.01, [(-1.0, -0.3, 1.0, 0.0)]) == pytest.approx(15.01)
    assert reach(3.0, 4.0, [(-1.0, -1.0, 0.0, 0.0)]) == pytest.approx(5.0)


def test_table_without_mc3_fails():
    sizes = table()
    del sizes["Mc3"]
    with pytest.raises(LayoutError, match="Mc3"):
        output_mirror.layout(sizes)


@pytest.mark.parametrize("mc3, mc5", [(9, 10), (10, 9), (11, 10), (10, 11)])
def test_cascodes_of_unequal_counts_fail(mc3, mc5):
    sizes = table()
    w, l, _ = sizes["Mc5"]
    sizes["Mc3"], sizes["Mc5"] = (w, l, mc3), (w, l, mc5)
    with pytest.raises(LayoutError, match="Mc3.*Mc5"):
        output_mirror.layout(sizes)


@pytest.mark.parametrize("which", ["Mc3", "Mc5"])
def test_cascodes_of_unequal_lengths_fail(which):
    sizes = table()
    w, l, units = sizes[which]
    sizes[which] = (w, l + 0.005, units)
    with pytest.raises(LayoutError, match="same unit"):
        output_mirror.layout(sizes)


def test_sizing_without_mc3_fails(tmp_path):
    path = written(tmp_path, lambda sizes: sizes.pop("Mc3"))
    with pytest.raises(LayoutError, match="Mc3"):
        output_mirror.sizes(path)


def test_garbled_mc3_count_fails(tmp_path):
    path = written(tmp_path, lambda sizes: sizes["Mc3"].update(mult="ten"))
    with pytest.raises(LayoutError, match="Mc3"):
        output_mirror.sizes(path)
