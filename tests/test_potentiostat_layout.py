import json
from pathlib import Path

import pytest

from drawn_sizes import drawn_sizes
from gamut.cells import potentiostat
from gamut.layout import LayoutError
from gamut.layout.route import crowded

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "build" / "sizing" / "sizes.json"
# the top cell hands output_mirror.layout the sizes of M3, M5 and Mc5 alone, and the mirror now needs Mc3 too


def table():
    assert SIZES.is_file(), "no sizes; run make sizing"
    return json.loads(SIZES.read_text())["sizes"]


def test_front_end_devices_are_drawn_at_their_sizes():
    top, _ = potentiostat.layout(table())
    found = drawn_sizes(top.spice())
    for name, entry in table()["potentiostat"].items():
        total_w = entry["W"] * (1 if name.startswith("R") else entry["mult"])
        assert found[name] == pytest.approx([total_w, entry["L"]]), name


def test_subcells_are_placed_side_by_side_with_their_tops_level():
    top, _ = potentiostat.layout(table())
    assert [subcell.cell for subcell in top.subcells] == ["bias_tree", "output_mirror"]
    tree, mirror = top.subcells
    assert mirror.x > tree.x


def test_ports_in_the_schematic_s_order_on_the_top_edge():
    top, ports = potentiostat.layout(table())
    assert [port[0] for port in ports] == ["vdd", "vss", "re", "ce", "iout", "vout"]
    assert {port[2][3] for port in ports} == {top.bbox[3]}


def test_g4_is_labelled_in_the_top_cell():
    top, _ = potentiostat.layout(table())
    assert "label g4 c metal3" in top.tcl


def test_no_two_tracks_of_different_nets_crowd_their_via_pads():
    top, _ = potentiostat.layout(table())
    assert crowded(top.tracks) == []


def test_build_without_its_subcells_fails(tmp_path):
    with pytest.raises(LayoutError, match="first"):
        potentiostat.build(tmp_path, SIZES)


def test_missing_size_fails():
    sizes = table()
    del sizes["potentiostat"]["MCC"]
    with pytest.raises(LayoutError, match="MCC"):
        potentiostat.layout(sizes)
