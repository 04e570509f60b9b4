import json
from pathlib import Path

import pytest

from drawn_sizes import drawn_sizes
from gamut.cells import bias_tree, output_mirror, potentiostat
from gamut.layout import Block, LayoutError
from gamut.layout.block import Track
from gamut.layout.route import crowded

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "build" / "sizing" / "sizes.json"


def table():
    assert SIZES.is_file(), "no sizes; run make sizing"
    return json.loads(SIZES.read_text())["sizes"]


@pytest.fixture(scope="module")
def built():
    return potentiostat.layout(table())


def subcells(sizes):
    tree, tree_ports = bias_tree.layout(sizes["bias_tree"])
    mirror, mirror_ports = output_mirror.layout(
        {name: bias_tree.entry(sizes["output_mirror"], name) for name in ("M3", "M5", "Mc3", "Mc5")})
    return tree, tree_ports, mirror, mirror_ports


def test_front_end_devices_are_drawn_at_their_sizes(built):
    top, _ = built
    found = drawn_sizes(top.spice())
    for name, entry in table()["potentiostat"].items():
        total_w = entry["W"] * (1 if name.startswith("R") else entry["mult"])
        assert found[name] == pytest.approx([total_w, entry["L"]]), name


def test_tree_under_the_row_and_mirror_right_of_m1_by_their_boxes(built):
    top, _ = built
    tree, _, mirror, _ = subcells(table())
    placed_tree, placed_mirror = top.subcells
    assert (placed_tree.cell, placed_mirror.cell) == ("bias_tree", "output_mirror")
    tree_top = placed_tree.y + tree.bbox[3]
    mirror_box = potentiostat.shifted(mirror.bbox, placed_mirror.x, placed_mirror.y)
    assert mirror_box[3] == pytest.approx(0.0)
    assert tree_top <= mirror_box[1] - potentiostat.ROW_GAP + 1e-6
    assert mirror_box[0] > top.places["ce"]


def test_a_smaller_mirror_moves_with_its_box():
    sizes = table()
    tree, tree_ports, mirror, mirror_ports = subcells(sizes)
    small, small_ports = output_mirror.layout({"M3": (26.0, 10.0, 6), "M5": (26.0, 10.0, 6),
                                               "Mc3": (26.0, 3.0, 6), "Mc5": (26.0, 3.0, 6)})
    assert small.bbox[2] - small.bbox[0] < mirror.bbox[2] - mirror.bbox[0]
    wide, _ = potentiostat.floorplan(sizes["potentiostat"], tree, tree_ports, mirror, mirror_ports, 3)
    narrow, _ = potentiostat.floorplan(sizes["potentiostat"], tree, tree_ports, small, small_ports, 3)
    assert narrow.subcells[1].x + small.bbox[0] == pytest.approx(wide.subcells[1].x + mirror.bbox[0])
    assert narrow.subcells[1].y + small.bbox[3] == pytest.approx(0.0)
    assert narrow.bbox[2] < wide.bbox[2]


def test_ports_in_the_schematic_s_order_on_the_top_edge(built):
    top, ports = built
    assert [port[0] for port in ports] == ["vdd", "vss", "re", "ce", "iout", "vout"]
    assert {port[1] for port in ports} == {"metal3"}
    assert {port[2][3] for port in ports} == {top.bbox[3]}


def test_g4_is_labelled_in_the_top_cell(built):
    top, _ = built
    assert "label g4 c metal3" in top.tcl


def test_re_runs_between_vss_spines_and_its_pin_stands_away_from_ce(built):
    top, ports = built
    order = sorted(top.places, key=top.places.get)
    index = order.index("re")
    assert {potentiostat.electrical(order[index - 1]), potentiostat.electrical(order[index + 1])} == {"vss"}
    box = {name: box for name, _, box, _, _ in ports}
    assert box["ce"][0] - box["re"][2] > 10.0


def test_m2_source_has_its_own_spine_that_meets_vss_only_in_the_port(built):
    top, ports = built
    # one source strap a row of M2, and nothing else on its spine
    assert len([track for track in top.tracks if track.net == "m2s"]) == top.rows
    m2s = [shape for shape in top.wiring if shape[0] == "m2s"]
    assert len(m2s) == 1 and m2s[0][1] == "metal3"
    vss = {name: box for name, _, box, _, _ in ports}["vss"]
    assert vss[0] <= m2s[0][2][0] and vss[2] >= top.places["vss"] + 0.3
    assert vss[1] >= m2s[0][2][3] - potentiostat.PORT_HEIGHT - 1e-6


def test_no_two_tracks_of_different_nets_crowd_their_via_pads(built):
    top, _ = built
    assert crowded(top.tracks) == []


def test_the_smallest_of_the_row_choices_is_kept(monkeypatch):
    def plan(area):
        block = Block("potentiostat", [])
        block.bbox = (0.0, 0.0, area, 1.0)
        return block, []

    for areas in ({1: 300.0, 2: 200.0, 3: 250.0}, {1: 200.0, 2: 300.0, 3: 250.0}):
        monkeypatch.setattr(potentiostat, "floorplan", lambda *args, areas=areas: plan(areas[args[-1]]))
        top, _ = potentiostat.layout(table())
        assert potentiostat.area(top) == min(areas.values())


def test_ring_ties_reach_all_four_sides_with_the_spine_on_either_side():
    outline = [(0.0, 0.0), (20.0, 0.0), (20.0, 10.0), (0.0, 10.0), (0.0, 0.0)]
    for spine in (25.0, -5.0):
        block = Block("ring", [])
        ties = potentiostat.ring_ties(block, outline, "vss", spine, [])
        boxes = [box for _, box in potentiostat.drawn(block, ("via1",))]
        centres = [(round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)) for x0, y0, x1, y1 in boxes]
        assert any(x == 0.0 and 0.0 < y < 10.0 for x, y in centres)
        assert any(x == 20.0 and 0.0 < y < 10.0 for x, y in centres)
        assert any(y == 0.0 and 0.0 < x < 20.0 for x, y in centres)
        assert any(y == 10.0 and 0.0 < x < 20.0 for x, y in centres)
        assert len(ties) == 3


def test_a_spine_on_its_ring_is_refused():
    outline = [(0.0, 0.0), (20.0, 0.0), (20.0, 10.0), (0.0, 10.0), (0.0, 0.0)]
    for spine in (10.0, 21.0, -1.0):
        with pytest.raises(LayoutError, match="stands on its ring"):
            potentiostat.ring_ties(Block("ring", []), outline, "vss", spine, [])


def test_join_reaches_a_spine_on_either_side_and_refuses_one_inside_the_strap():
    block = Block("join", [])
    potentiostat.join(block, [Track("a", 0.0, 0.0, 5.0), Track("b", 2.0, 10.0, 20.0)], {"a": 8.0, "b": 6.0})
    assert "box values 5 -0.16 8 0.16; paint metal2" in block.tcl
    assert "box values 6 1.84 10 2.16; paint metal2" in block.tcl
    with pytest.raises(LayoutError, match="inside its strap"):
        potentiostat.join(block, [Track("a", 0.0, 0.0, 5.0)], {"a": 3.0})
    with pytest.raises(LayoutError, match="no spine"):
        potentiostat.join(block, [Track("c", 0.0, 0.0, 5.0)], {"a": 8.0})


def test_clashes_just_past_the_spacing_and_on_it():
    mine = [("re", "metal3", (0.0, 0.0, 0.6, 10.0))]
    near = [("vss", "metal3", (0.895, 0.0, 1.495, 10.0))]
    apart = [("vss", "metal3", (0.9, 0.0, 1.5, 10.0))]
    same = potentiostat.electrical
    assert potentiostat.clashes(mine, near, lambda a, b: same(a) == b) != []
    assert potentiostat.clashes(mine, apart, lambda a, b: same(a) == b) == []
    assert potentiostat.clashes(mine, [("vss", "metal4", near[0][2])], lambda a, b: same(a) == b) == []
    assert potentiostat.clashes(mine, [("re", "metal3", near[0][2])], lambda a, b: same(a) == b) == []
    assert potentiostat.clashes([("m2s", "metal3", (0.0, 0.0, 1.0, 1.0)), ("vss", "metal3", (1.0, 0.0, 2.0, 1.0))],
                                None, lambda a, b: a == b) != []


def test_subcell_metal_takes_the_net_of_the_pin_it_touches():
    shapes = [("metal3", (0.0, 0.0, 0.6, 10.0)), ("metal3", (0.0, 5.0, 0.6, 5.6)), ("metal3", (2.0, 0.0, 2.6, 10.0)),
              ("metal4", (0.0, 9.0, 0.6, 10.0))]
    found = potentiostat.netted(shapes, [("vcas", "metal3", (0.0, 9.0, 0.6, 10.0))])
    assert [net for net, _, _ in found] == ["vcas", "vcas", None, None]


def test_a_garbled_rectangle_in_a_subcell_fails():
    block = Block("cell", [], tcl=["box values 0 0 1; paint metal3"])
    with pytest.raises(LayoutError, match="no rectangle"):
        potentiostat.drawn(block, ("metal3",))


def test_subcell_pins_off_their_layer_or_edge_fail():
    sizes = table()
    tree, tree_ports, mirror, mirror_ports = subcells(sizes)
    moved = [(name, "metal1" if name == "vss" else layer, box, *rest) for name, layer, box, *rest in tree_ports]
    with pytest.raises(LayoutError, match="bias tree's pin vss"):
        potentiostat.floorplan(sizes["potentiostat"], tree, moved, mirror, mirror_ports, 3)
    moved = [(name, "metal3" if name == "vss" else layer, box, *rest) for name, layer, box, *rest in mirror_ports]
    with pytest.raises(LayoutError, match="mirror's vss pin"):
        potentiostat.floorplan(sizes["potentiostat"], tree, tree_ports, mirror, moved, 3)
    moved = [(name, "metal2" if name == "out" else layer, box, *rest) for name, layer, box, *rest in mirror_ports]
    with pytest.raises(LayoutError, match="pin out"):
        potentiostat.floorplan(sizes["potentiostat"], tree, tree_ports, mirror, moved, 3)


def test_wiring_over_foreign_subcell_metal_fails():
    sizes = table()
    tree, tree_ports, mirror, mirror_ports = subcells(sizes)
    top, _ = potentiostat.floorplan(sizes["potentiostat"], tree, tree_ports, mirror, mirror_ports, 3)
    at = top.subcells[0]
    x = top.places["vdd"] - at.x
    # a stray metal 3 bar in the tree, under the column's vdd spine
    tree.tcl.append(f"box values {x - 0.3:g} -8 {x + 0.3:g} -5; paint metal3")
    with pytest.raises(LayoutError, match="too close to bias_tree"):
        potentiostat.floorplan(sizes["potentiostat"], tree, tree_ports, mirror, mirror_ports, 3)


def test_m2_rows_that_do_not_divide_its_units_are_refused():
    with pytest.raises(LayoutError, match="do not fill 4 rows"):
        potentiostat.input_stage(table()["potentiostat"], 4, 0.0, 0.0)


def test_build_without_its_subcells_fails(tmp_path):
    with pytest.raises(LayoutError, match="first"):
        potentiostat.build(tmp_path, SIZES)


def test_missing_size_fails():
    sizes = table()
    del sizes["potentiostat"]["MCC"]
    with pytest.raises(LayoutError, match="MCC"):
        potentiostat.layout(sizes)
