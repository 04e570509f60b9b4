import json
from collections import defaultdict
from pathlib import Path

import pytest

from drawn_sizes import drawn_sizes
from gamut.cells import bias_tree
from gamut.layout import LayoutError, Unit, device, device_chain, poly_resistor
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


def test_core_mirror_and_spare_share_one_centroid():
    grid = pattern.common_centroid({"A": bias_tree.CORE_SPLIT, "B": bias_tree.CORE_SPLIT, "C": bias_tree.CORE_SPLIT},
                                   rows=2)
    assert len({pattern.centroid(grid, letter) for letter in "ABC"}) == 1
    top, _ = bias_tree.layout(table())
    places = defaultdict(list)
    for placed in top.devices:
        name = placed.name.split("_")[0]
        if name in ("MP1", "MP2", "MSP"):
            places[name].append((placed.x, placed.y))
    centres = {tuple(round(sum(axis) / len(points), 3) for axis in zip(*points)) for points in places.values()}
    assert len(centres) == 1


def test_no_two_tracks_of_different_nets_crowd_their_via_pads():
    top, _ = bias_tree.layout(table())
    assert crowded(top.tracks) == []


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


def test_mcn_is_one_unit_of_the_core_row_beside_mcb():
    top, _ = bias_tree.layout(table())
    row = {placed.name: placed for placed in top.devices if placed.name.startswith(("MCN", "MCB"))}
    assert sorted(row) == ["MCB_1", "MCB_2", "MCN_1"]
    assert len({(placed.y, placed.unit.w, placed.unit.l) for placed in row.values()}) == 1
    pitch = row["MCN_1"].unit.pitch_x
    assert row["MCB_1"].x - row["MCN_1"].x == pytest.approx(pitch)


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
