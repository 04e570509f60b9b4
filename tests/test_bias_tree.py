import json
import re
from collections import defaultdict
from pathlib import Path

import pytest

from drawn_sizes import drawn_sizes
from gamut.cells import bias_tree
from gamut.layout import Block, LayoutError, Unit, device, device_array, device_chain, poly_resistor
from gamut.layout.block import Track
from gamut.layout.route import crowded
from gamut.layout import pattern

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "build" / "sizing" / "sizes.json"
PFET = device("pfet_g5v0d10v5")


def table():
    assert SIZES.is_file(), "no sizes; run make sizing"
    return json.loads(SIZES.read_text())["sizes"]["bias_tree"]


def chain(count=3, links=("s1", "s2"), ends=("vdd", "x")):
    names = [f"MS{index}" for index in range(1, count + 1)]
    return device_chain("stack", Unit(PFET, 0.42, 20), count, ends, "vss", "vdd", names, list(links))


# the series chain

def test_chain_runs_drain_to_source_from_end_to_end():
    lines = [line.split() for line in chain().spice().splitlines() if line.startswith("X")]
    assert [words[1:5] for words in lines] == [["s1", "vss", "vdd", "vdd"], ["s2", "vss", "s1", "vdd"],
                                              ["x", "vss", "s2", "vdd"]]


def test_chain_ends_and_gate_leave_on_tracks_a_via_pad_apart():
    tracks = sorted(chain(12, [f"s{k}" for k in range(1, 12)]).tracks, key=lambda track: track.y)
    assert [track.net for track in tracks] == ["vdd", "x", "vss"]
    assert min(b.y - a.y for a, b in zip(tracks, tracks[1:])) >= 0.74


def test_lone_unit_takes_its_ends_on_separate_tracks():
    block = device_chain("kick", Unit(device("nfet_g5v0d10v5"), 1, 1), 1, ("nr", "pd"), "x", "vss", ["MS14"], [])
    heights = sorted(track.y for track in block.tracks)
    assert len(heights) == 3 and min(b - a for a, b in zip(heights, heights[1:])) >= 0.74


@pytest.mark.parametrize("count, links", [(0, []), (3, ["s1"]), (2.5, ["s1"]), (3, ["s1", "s1"]), (3, ["s1", "x"])])
def test_bad_chain_fails(count, links):
    with pytest.raises(LayoutError):
        device_chain("stack", Unit(PFET, 0.42, 20), count, ("vdd", "x"), "vss", "vdd",
                     [f"MS{k}" for k in range(3)], links)


def test_nokit_chain_fails():
    with pytest.raises(LayoutError):
        device("nokit")


# the bias tree

def drawn():
    """{instance: (total W, L)} of the laid-out tree."""
    top, _ = bias_tree.layout(table())
    return {name: tuple(value) for name, value in drawn_sizes(top.spice()).items()}


def test_every_device_of_the_sizing_is_drawn_at_its_size():
    sizes = table()
    layout = drawn()
    assert set(layout) == set(sizes)
    for name, entry in sizes.items():
        total_w = entry["W"] * (1 if name.startswith("R") else entry["mult"])
        assert layout[name] == pytest.approx((total_w, entry["L"])), name


def test_resistors_split_into_the_sizing_s_segments():
    sizes = table()
    for name, ends in (("RREF", ("vss", "nr")), ("RF", ("pbias", "pd"))):
        entry = sizes[name]
        block = poly_resistor(name.lower(), "res_xhigh_po", entry["W"], entry["L"], entry["segments"], ends, "vss")
        assert len(block.devices) == entry["segments"]
        assert sum(segment.l for segment in block.devices) == pytest.approx(entry["L"])


def units_of(top, *names):
    """{instance: [(x, y) of each unit]} of the laid-out tree."""
    places = defaultdict(list)
    for placed in top.devices:
        name = placed.name.split("_")[0]
        if name in names:
            places[name].append((placed.x, placed.y))
    return places


def centre(points):
    return tuple(round(sum(axis) / len(points), 3) for axis in zip(*points))


def test_core_mirror_and_spare_share_one_centroid():
    grid = pattern.common_centroid({"A": bias_tree.CORE_SPLIT, "B": bias_tree.CORE_SPLIT, "C": bias_tree.CORE_SPLIT},
                                   dummies="ends")
    assert len({pattern.centroid(grid, letter) for letter in "ABC"}) == 1
    top, _ = bias_tree.layout(table())
    places = units_of(top, "MP1", "MP2", "MSP")
    assert sorted(places) == ["MP1", "MP2", "MSP"]
    assert len({centre(points) for points in places.values()}) == 1


def test_mp2_stands_off_the_centre_column():
    top, _ = bias_tree.layout(table())
    places = units_of(top, "MP1", "MP2", "MSP")
    middle = centre([point for points in places.values() for point in points])[0]
    pitch = top.devices[0].unit.pitch_x
    assert all(abs(x - middle) >= pitch - 1e-6 for x, _ in places["MP2"])
    # the spare's units are the middle pair, so that MP1 and MP2 interleave about them
    assert all(abs(x - middle) < pitch for x, _ in places["MSP"])


def test_nmos_core_shares_one_centroid_with_ma_and_mcb_on_its_diagonals():
    top, _ = bias_tree.layout(table())
    places = units_of(top, "MA", "MB", "MCB", "MS13", "MCN")
    assert len({centre(points) for points in places.values()}) == 1
    for name in ("MA", "MCB"):
        (xa, ya), (xb, yb) = places[name]
        assert xa != xb and ya != yb, name


@pytest.mark.parametrize("array", ["core_p", "core_n"])
def test_matched_arrays_have_a_dummy_at_each_row_end_and_no_dummy_row(array):
    top, _ = bias_tree.layout(table())
    members = {"core_p": ("MP1", "MP2", "MSP"), "core_n": ("MA", "MB", "MCB", "MS13", "MCN")}[array]
    rows = defaultdict(list)
    for placed in top.devices:
        if placed.name.startswith(f"{array}_dummy") or placed.name.split("_")[0] in members:
            rows[placed.y].append((placed.x, placed.letter))
    for row in rows.values():
        letters = [letter for _, letter in sorted(row)]
        assert letters[0] == letters[-1] == pattern.DUMMY
        assert letters.count(pattern.DUMMY) == 2


def box_of(top, *names):
    """The extent of the units of the named instances, from their centres."""
    xs = [placed.x for placed in top.devices if placed.name.split("_")[0] in names]
    ys = [placed.y for placed in top.devices if placed.name.split("_")[0] in names]
    return min(xs), min(ys), max(xs), max(ys)


def test_diodes_stand_beside_the_stack_in_one_band():
    top, _ = bias_tree.layout(table())
    stack = box_of(top, *bias_tree.START_UP)
    capacitor = box_of(top, "MCF")
    for name in ("MPB1", "MPC"):
        x, y, _, _ = box_of(top, name)
        assert x > stack[2] and stack[1] <= y <= stack[3], name
    assert capacitor[2] < stack[0] and stack[1] <= capacitor[1] <= capacitor[3] <= stack[3]
    # the core mirror stands in its own band above
    assert box_of(top, "MP1")[1] > stack[3]


def test_resistors_stand_beside_the_nmos_core():
    top, _ = bias_tree.layout(table())
    core = box_of(top, "MA", "MB", "MCB", "MS13", "MCN")
    for name in ("RREF", "RF"):
        x0, y0, _, y1 = box_of(top, name)
        assert x0 > core[2], name
        assert y0 <= core[3] and y1 >= core[1], name


def test_no_two_tracks_of_different_nets_crowd_their_via_pads():
    top, _ = bias_tree.layout(table())
    assert len(top.regions) == 2
    for region in top.regions:
        assert crowded(region.tracks) == [], region.name


def vias(top):
    found = []
    for line in top.tcl:
        match = re.fullmatch(r"box values (\S+) (\S+) (\S+) (\S+); paint via1", line)
        if match:
            x0, y0, x1, y1 = map(float, match.groups())
            found.append(((x0 + x1) / 2, (y0 + y1) / 2))
    return found


def test_every_ring_is_tied_on_each_of_its_sides():
    top, _ = bias_tree.layout(table())
    found = vias(top)
    assert len(top.rings) == 3
    for outline, net in top.rings:
        (x0, y0), _, (x1, y1), *_ = outline
        sides = {"left": [y for x, y in found if abs(x - x0) < 1e-3 and y0 < y < y1],
                 "right": [y for x, y in found if abs(x - x1) < 1e-3 and y0 < y < y1],
                 "bottom": [x for x, y in found if abs(y - y0) < 1e-3 and x0 < x < x1],
                 "top": [x for x, y in found if abs(y - y1) < 1e-3 and x0 < x < x1]}
        assert all(sides.values()), (net, sides)


def test_ring_tied_to_a_net_without_a_spine_fails():
    with pytest.raises(LayoutError, match="no spine"):
        bias_tree.column(Block("region", ["vss"]), ["vss"], 10.0, -5.0, 5.0,
                         [([(0, 0), (5, 0), (5, 4), (0, 4), (0, 0)], "vdd")])


def test_tree_follows_a_resized_replica_diode():
    # the sizing is about to set MPB1 near W = 2.5 um, L = 20 um
    sizes = table()
    sizes["MPB1"] = dict(sizes["MPB1"], W=2.5, L=20.0)
    top, _ = bias_tree.layout(sizes)
    layout = {name: tuple(value) for name, value in drawn_sizes(top.spice()).items()}
    assert layout["MPB1"] == pytest.approx((2.5, 20.0))
    for region in top.regions:
        assert crowded(region.tracks) == [], region.name


# placing a group clear of the tracks that cross it

NFET = device("nfet_g5v0d10v5")


def lone_unit(origin):
    return device_array("row", Unit(NFET, 2, 1), "A", nets={"A": ("a", "b", "c")}, names={"A": "M"}, dummy="c",
                        body="c", origin=origin)


def test_group_is_lowered_just_below_a_crossing_track():
    trial = lone_unit((0.0, 0.0))
    highest = max(track.y for track in trial.tracks) - trial.bbox[3]
    # a track of another net 0.1 um below where the top track of the row would stand
    block = bias_tree.lowered(lone_unit, 0.0, 0.0, [Track("z", highest - 0.1, 0.0, 1.0)])
    assert max(track.y for track in block.tracks) == pytest.approx(highest - 0.1 - 0.75)


@pytest.mark.parametrize("above, lowered", [(0.74, False), (0.7, True)])
def test_group_stays_up_where_a_track_above_it_is_clear(above, lowered):
    trial = lone_unit((0.0, 0.0))
    highest = max(track.y for track in trial.tracks) - trial.bbox[3]
    block = bias_tree.lowered(lone_unit, 0.0, 0.0, [Track("z", round(highest + above, 3), 0.0, 1.0)])
    assert (block.bbox[3] < 0.0) == lowered


@pytest.mark.parametrize("room, fits", [(0.0, True), (-0.05, False)])
def test_group_lowered_past_its_floor_fails(room, fits):
    trial = lone_unit((0.0, 0.0))
    highest = max(track.y for track in trial.tracks) - trial.bbox[3]
    tracks = [Track("z", highest - 0.1, 0.0, 1.0)]
    # the row clears the track once lowered by 0.85 um
    floor = round(-0.85 - (trial.bbox[3] - trial.bbox[1]) - room, 3)
    if fits:
        assert bias_tree.lowered(lone_unit, 0.0, 0.0, tracks, floor=floor).bbox[1] == pytest.approx(floor)
    else:
        with pytest.raises(LayoutError, match="no height"):
            bias_tree.lowered(lone_unit, 0.0, 0.0, tracks, floor=floor)


def test_group_that_crowds_its_own_tracks_fails():
    def crowding(origin):
        block = lone_unit(origin)
        block.tracks.append(Track("z", block.tracks[0].y + 0.1, 0.0, 1.0))
        return block

    with pytest.raises(LayoutError, match="its own tracks"):
        bias_tree.lowered(crowding, 0.0, 0.0, [])


@pytest.mark.parametrize("blocked, expected", [((5.0, 5.7), 4.25), ((4.3, 5.0), 5.75)])
def test_tie_takes_the_clear_height_nearest_the_middle(blocked, expected):
    tracks = [Track("z", y, 0.0, 1.0) for y in blocked]
    assert bias_tree.clear_height(tracks, "vdd", 0.0, 10.0) == pytest.approx(expected)


def test_tie_with_no_clear_height_fails():
    tracks = [Track("z", y / 2, 0.0, 1.0) for y in range(0, 21)]
    with pytest.raises(LayoutError, match="no height"):
        bias_tree.clear_height(tracks, "vdd", 0.0, 10.0)


def test_ports_are_on_metal_in_the_top_cell():
    _, ports = bias_tree.layout(table())
    assert [port[0] for port in ports] == bias_tree.PORTS == ["vdd", "vss", "pbias", "vcas", "spare", "vcp"]
    assert {port[1] for port in ports} == {"metal3"}


def test_unit_split_off_the_grid_fails():
    with pytest.raises(LayoutError, match="does not split"):
        bias_tree.split(89.001, 4)


def test_missing_size_fails():
    sizes = table()
    del sizes["MS14"]
    with pytest.raises(LayoutError, match="MS14"):
        bias_tree.layout(sizes)


@pytest.mark.parametrize("gap, room", [(0.5, False), (0.7, True)])
def test_substrate_strip_needs_room_below_the_core(monkeypatch, gap, room):
    # the strip is placed between the core row and the highest group below it, never across one
    monkeypatch.setattr(bias_tree, "GROUP_GAP", gap)
    if room:
        bias_tree.layout(table())
    else:
        with pytest.raises(LayoutError, match="no room for the p\\+ strip"):
            bias_tree.layout(table())


# the cascode biases

def test_cascode_bias_diodes_and_sink_are_wired_as_drawn():
    top, _ = bias_tree.layout(table())
    wiring = {line.split()[0]: line.split()[1:5] for line in top.spice().splitlines() if line.startswith("X")}
    assert wiring["XMPB1"] == ["vcas", "vcas", "vdd", "vdd"]
    assert wiring["XMPC"] == ["vcp", "vcp", "vdd", "vdd"]
    assert wiring["XMCN_1"] == ["vcp", "nr", "vss", "vss"]
    assert not any(name.startswith("XMPB2") for name in wiring)


def test_mcn_is_one_unit_of_the_core_at_the_centroid_of_mcb():
    top, _ = bias_tree.layout(table())
    units = {placed.name: placed for placed in top.devices if placed.name.startswith(("MCN", "MCB"))}
    assert sorted(units) == ["MCB_1", "MCB_2", "MCN_1"]
    assert len({(placed.unit.w, placed.unit.l) for placed in units.values()}) == 1
    middle = centre([(units[name].x, units[name].y) for name in ("MCB_1", "MCB_2")])
    assert (units["MCN_1"].x, units["MCN_1"].y) == pytest.approx(middle)


@pytest.mark.parametrize("name, change", [("MCN", {"W": 7.505}), ("MCN", {"W": 7.495}), ("MCN", {"L": 4.005}),
                                          ("MCB", {"W": 15.01})])
def test_mcn_off_half_a_core_unit_fails(name, change):
    sizes = table()
    sizes[name] = dict(sizes[name], **change)
    with pytest.raises(LayoutError, match="MCN|share one unit"):
        bias_tree.layout(sizes)


@pytest.mark.parametrize("name", ["MCN", "MPC", "MPB1"])
def test_missing_cascode_bias_size_fails(name):
    sizes = table()
    del sizes[name]
    with pytest.raises(LayoutError, match=name):
        bias_tree.layout(sizes)


def test_garbled_mcn_size_fails():
    sizes = table()
    sizes["MCN"] = dict(sizes["MCN"], W="wide")
    with pytest.raises(LayoutError, match="MCN"):
        bias_tree.layout(sizes)
