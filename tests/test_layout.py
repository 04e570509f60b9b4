from collections import Counter

import pytest

from gamut.layout import (DEVICES, Block, LayoutError, Unit, common_centroid, current_mirror, device, device_array,
                          device_chain, guard_ring, mos_capacitor, poly_resistor, spines)
from gamut.layout import pattern
from gamut.layout.kit import FARTHEST, GRID, LARGEST, LARGEST_COUNT, Device
from gamut.layout.ring import TAP_WIDTH, tap_strip
from gamut.layout.route import drop_to_metal1, pin_tracks, tie_rings
from gamut.layout.script import DONE, FAILED, magic_script, run_magic


@pytest.mark.parametrize("units, rows", [({"A": 2, "B": 2}, 1), ({"A": 1, "B": 2}, 1),
                                         ({"A": 5, "B": 6}, 1), ({"A": 2, "B": 3, "C": 4}, 3),
                                         ({"A": 10, "B": 12}, 2)])
def test_centroids_coincide(units, rows):
    grid = common_centroid(units, rows)
    centres = {pattern.centroid(grid, letter) for letter in units}
    assert len(centres) == 1


def test_dummies_at_every_row_and_column_end():
    grid = common_centroid({"A": 10, "B": 10}, 2)
    assert all(row[0] == "D" and row[-1] == "D" for row in grid)
    assert set(grid[0]) == {"D"} and set(grid[-1]) == {"D"}


@pytest.mark.parametrize("units, rows", [({"A": 10, "B": 10}, 2), ({"A": 2, "B": 3, "C": 4}, 3),
                                         ({"A": 1, "B": 2}, 1)])
def test_end_dummies_close_every_row_and_keep_the_centroid(units, rows):
    grid = common_centroid(units, rows, dummies="ends")
    assert len(grid) == rows
    assert all(row[0] == "D" and row[-1] == "D" and "D" not in row[1:-1] for row in grid)
    assert len({pattern.centroid(grid, letter) for letter in units}) == 1
    assert pattern.counts(grid) == units


def test_ring_and_no_dummies_by_name_match_the_flags():
    units = {"A": 4, "B": 4}
    assert common_centroid(units, 2, dummies="ring") == common_centroid(units, 2, dummies=True)
    assert common_centroid(units, 2, dummies="none") == common_centroid(units, 2, dummies=False)


@pytest.mark.parametrize("dummies", ["end", "", None, 2])
def test_unknown_dummy_style_fails(dummies):
    with pytest.raises(LayoutError, match="ring, ends or none"):
        common_centroid({"A": 2, "B": 2}, 1, dummies=dummies)


def test_mirror_with_end_dummies_has_two_a_row():
    block = current_mirror("m", Unit(PFET, 8, 4), 4, 1, nets=MIRROR_NETS, rows=2, dummies="ends")
    assert sum(1 for device in block.devices if device.letter == "D") == 4


def test_unplaceable_pattern_with_end_dummies_fails():
    with pytest.raises(LayoutError, match="cannot share a centroid"):
        common_centroid({"A": 5, "B": 5}, 2, dummies="ends")


@pytest.mark.parametrize("bad", ["", "AB/A", "AB/a?", "DD/DD"])
def test_bad_pattern_fails(bad):
    with pytest.raises(LayoutError):
        pattern.parse(bad)


def test_unplaceable_ratio_fails():
    unit = Unit(device("pfet_g5v0d10v5"), 8, 4)
    with pytest.raises(LayoutError):
        current_mirror("m", unit, 4, 1.2, nets={"input": "a", "output": "b", "source": "s", "body": "s"})
    with pytest.raises(LayoutError):
        common_centroid({"A": 5, "B": 5}, 2)


def test_nokit_fails():
    with pytest.raises(LayoutError):
        device("nokit")


def test_open_guard_ring_fails():
    with pytest.raises(LayoutError):
        guard_ring("g", "vdd", "vss", vertices=[(0, 0), (10, 0), (10, 10), (0, 10), (0, 1)])


def test_tcl_and_spice_name_the_same_devices():
    unit = Unit(device("pfet_g5v0d10v5"), 8, 4)
    block = current_mirror("m", unit, 5, 1.2, nets={"input": "a", "output": "b", "source": "s", "body": "s"})
    tcl = {tuple(line.split()[1:5]) for line in block.tcl if line.startswith("gamut_unit")}
    spice = set()
    for line in block.spice().splitlines():
        if line.startswith("X"):
            words = line.split()
            spice.add((words[0][1:], "sky130::" + words[5], words[7][2:], words[6][2:]))
    assert tcl == spice and len(tcl) == 3 * 13


def _painted(tcl, layer):
    boxes = []
    for line in tcl:
        words = line.replace(";", " ").split()
        if words[:2] == ["box", "values"] and words[-2:] == ["paint", layer]:
            boxes.append(tuple(float(v) for v in words[2:6]))
    return boxes


def test_tap_bars_cross_the_ring_at_their_heights():
    ring = guard_ring("g", "vdd", "vss", box=(0, 0, 20, 30), bars=[10, 17.5])
    strips = [b for b in _painted(ring.tcl, "mvnsd")
              if (b[0], b[2]) == (-0.3, 20.3) and abs(b[3] - b[1] - 0.6) < 1e-9]
    assert sorted(round((b[1] + b[3]) / 2, 3) for b in strips) == [0.0, 10.0, 17.5, 30.0]


@pytest.mark.parametrize("height", [-1, 0, 0.5, 29.5, 30, 45])
def test_tap_bar_outside_the_ring_fails(height):
    with pytest.raises(LayoutError, match="not inside the ring"):
        guard_ring("g", "vdd", "vss", box=(0, 0, 20, 30), bars=[height])


def test_tap_bar_at_the_inner_limit_is_drawn():
    ring = guard_ring("g", "vdd", "vss", box=(0, 0, 20, 30), bars=[0.6, 29.4])
    assert len(_painted(ring.tcl, "mvnsd")) == 6


@pytest.mark.parametrize("height", ["ten", None, float("nan"), float("inf"), [5]])
def test_garbled_tap_bar_fails(height):
    with pytest.raises(LayoutError, match="not a number"):
        guard_ring("g", "vdd", "vss", box=(0, 0, 20, 30), bars=[height])


L_SHAPE = [(0, 0), (30, 0), (30, 10), (10, 10), (10, 25), (0, 25), (0, 0)]


def test_tap_bar_on_a_non_rectangular_ring_fails():
    with pytest.raises(LayoutError, match="rectangular"):
        guard_ring("g", "vdd", "vss", vertices=L_SHAPE, bars=[5])


def test_tap_bar_without_the_well_fails():
    with pytest.raises(LayoutError, match="n-well"):
        guard_ring("g", "vdd", "vss", box=(0, 0, 20, 30), well=False, bars=[10])


def test_l_shaped_ring_gets_a_well_over_its_bounding_box():
    ring = guard_ring("g", "vdd", "vss", vertices=L_SHAPE)
    wells = _painted(ring.tcl, "nwell")
    reach = 0.3 + 0.4
    assert wells == [(-reach, -reach, 30 + reach, 25 + reach)]
    taps = _painted(ring.tcl, "mvnsd")
    assert len(taps) == 6
    assert (9.7, 9.7, 10.3, 25.3) in taps
    outer = ring.outer
    assert outer[0] == (-reach - 0.5 - 0.3, -reach - 0.5 - 0.3)
    assert outer[2] == (30 + reach + 0.5 + 0.3, 25 + reach + 0.5 + 0.3)


def test_substrate_bar_crosses_a_ring_without_the_well():
    ring = guard_ring("g", "vdd", "vss", box=(0, 0, 20, 30), well=False, substrate_bars=[12])
    strips = [b for b in _painted(ring.tcl, "mvpsd") if (b[0], b[2]) == (-0.3, 20.3) and abs(b[3] - b[1] - 0.6) < 1e-9]
    assert sorted(round((b[1] + b[3]) / 2, 3) for b in strips) == [0.0, 12.0, 30.0]
    assert _painted(ring.tcl, "mvnsd") == []


@pytest.mark.parametrize("options", [{"well": True}, {"well": False, "vertices": L_SHAPE, "box": None}])
def test_substrate_bar_in_a_well_or_an_odd_ring_fails(options):
    arguments = {"box": (0, 0, 20, 30), **options}
    with pytest.raises(LayoutError, match="substrate bars"):
        guard_ring("g", "vdd", "vss", substrate_bars=[12], **arguments)


@pytest.mark.parametrize("height", [0.5, 29.5])
def test_substrate_bar_outside_the_ring_fails(height):
    with pytest.raises(LayoutError, match="not inside the ring"):
        guard_ring("g", "vdd", "vss", box=(0, 0, 20, 30), well=False, substrate_bars=[height])


def test_tap_strip_of_either_kind_and_a_bad_one():
    assert any("mvpsd" in line for line in tap_strip("p", 0, 10, 5))
    assert any("mvnsd" in line for line in tap_strip("n", 0, 10, 5))
    with pytest.raises(LayoutError, match="'n' or 'p'"):
        tap_strip("x", 0, 10, 5)
    with pytest.raises(LayoutError, match="too short"):
        tap_strip("p", 0, 1.1, 5)


@pytest.mark.parametrize("gap, expected", [(0.73, 1), (0.74, 0)])
def test_tracks_of_two_nets_just_inside_and_outside_the_via_clearance(gap, expected):
    from gamut.layout.block import Track
    from gamut.layout.route import crowded
    tracks = [Track("a", 10.0, 0, 5), Track("b", 10.0 + gap, 0, 5), Track("a", 9.7, 0, 5)]
    assert len(crowded(tracks)) == expected
    assert len(crowded(list(reversed(tracks)))) == expected


# bad sizes and nets

PFET = device("pfet_g5v0d10v5")


def test_resistor_of_infinite_length_fails():
    with pytest.raises(LayoutError, match="not finite"):
        poly_resistor("r", "res_xhigh_po", 0.69, float("inf"), 4, ("a", "b"), "vss")


def test_resistor_length_as_text_fails():
    with pytest.raises(LayoutError, match="not a number"):
        poly_resistor("r", "res_xhigh_po", 0.69, "10", 4, ("a", "b"), "vss")


def test_unit_of_nan_width_fails():
    with pytest.raises(LayoutError, match="not finite"):
        Unit(PFET, float("nan"), 10)


def test_resistor_with_both_ends_on_one_net_fails():
    with pytest.raises(LayoutError, match="both ends"):
        poly_resistor("r", "res_xhigh_po", 0.69, 20, 4, ("a", "a"), "vss")


def test_capacitor_with_its_gate_on_its_plate_fails():
    with pytest.raises(LayoutError, match="plate"):
        mos_capacitor("c", Unit(PFET, 8, 9), 1, "vdd", "vdd", "vdd")


def test_unit_a_billion_um_wide_fails():
    with pytest.raises(LayoutError, match="largest"):
        Unit(PFET, 1e9, 10)


@pytest.mark.parametrize("w, l", [(LARGEST + 0.005, 10), (10, LARGEST + 0.005)])
def test_unit_just_past_the_largest_fails(w, l):
    with pytest.raises(LayoutError, match="largest"):
        Unit(PFET, w, l)


def test_unit_of_the_largest_size_is_drawn():
    block = device_array("a", Unit(PFET, LARGEST, LARGEST), "A", nets={"A": ("d", "g", "s")}, names={"A": "M"},
                         dummy="s", body="s")
    assert f"W={LARGEST:g}" in block.spice() and f"L={LARGEST:g}" in block.spice()


@pytest.mark.parametrize("segments", [1, 3])
def test_resistor_segment_just_past_the_largest_fails(segments):
    with pytest.raises(LayoutError, match="largest"):
        poly_resistor("r", "res_xhigh_po", 0.69, segments * (LARGEST + 0.01), segments, ("a", "b"), "vss")


@pytest.mark.parametrize("segments", [1, 3])
def test_resistor_segment_of_the_largest_length_is_drawn(segments):
    block = poly_resistor("r", "res_xhigh_po", 0.69, segments * LARGEST, segments, ("a", "b"), "vss")
    assert block.spice().count(f"L={LARGEST:g}") == segments


@pytest.mark.parametrize("w, word", [("10", "not a number"), (None, "not a number"), (True, "not a number"),
                                     (float("inf"), "not finite"), (0, "not positive"), (-8, "not positive")])
def test_garbled_unit_width_fails(w, word):
    with pytest.raises(LayoutError, match=word):
        Unit(PFET, w, 10)


@pytest.mark.parametrize("width, length, word", [
    ("0.69", 20, "not a number"), (float("nan"), 20, "not finite"), (0.69, float("nan"), "not finite"),
    (0.69, None, "not a number"), (0.69, False, "not a number"), (0.69, -20, "not positive")])
def test_garbled_resistor_size_fails(width, length, word):
    with pytest.raises(LayoutError, match=word):
        poly_resistor("r", "res_xhigh_po", width, length, 4, ("a", "b"), "vss")


# bad coordinates, counts, nets and units

NFET = device("nfet_g5v0d10v5")
NOT_FINITE = [float("nan"), float("inf"), float("-inf")]


def _array(unit=Unit(PFET, 8, 4), pattern="DAD", **options):
    arguments = {"nets": {"A": ("d", "g", "s")}, "names": {"A": "M"}, "dummy": "s", "body": "s", **options}
    return device_array("a", unit, pattern, **arguments)


def _chain(count=3, gate="g", ends=("a", "b"), **options):
    return device_chain("c", Unit(NFET, 1, 1), count, ends, gate, "vss", [f"M{k}" for k in range(1, count + 1)],
                        [f"s{k}" for k in range(1, count)], **options)


def _resistor(segments=4, length=20, ends=("a", "b"), **options):
    return poly_resistor("r", "res_xhigh_po", 0.69, length, segments, ends, "vss", **options)


BUILDERS = {
    "array": _array,
    "chain": _chain,
    "resistor": _resistor,
    "capacitor": lambda **options: mos_capacitor("c", Unit(PFET, 8, 9), 2, "g", "p", "p", **options),
    "mirror": lambda **options: current_mirror("m", Unit(PFET, 8, 4), 2, 1, **options,
                                               nets={"input": "a", "output": "b", "source": "s", "body": "s"}),
}


@pytest.mark.parametrize("builder", BUILDERS)
@pytest.mark.parametrize("value", NOT_FINITE)
@pytest.mark.parametrize("axis", [0, 1])
def test_origin_not_finite_fails(builder, value, axis):
    origin = [0.0, 0.0]
    origin[axis] = value
    with pytest.raises(LayoutError, match="not finite"):
        BUILDERS[builder](origin=tuple(origin))


@pytest.mark.parametrize("builder", BUILDERS)
@pytest.mark.parametrize("origin, word", [((0.0,), "pair"), ((0.0, 0.0, 0.0), "pair"), (None, "pair"),
                                          (("0", 0.0), "not a number"), ((0.0, True), "not a number")])
def test_garbled_origin_fails(builder, origin, word):
    with pytest.raises(LayoutError, match=word):
        BUILDERS[builder](origin=origin)


@pytest.mark.parametrize("builder", BUILDERS)
def test_origin_just_past_the_farthest_fails(builder):
    with pytest.raises(LayoutError, match="farthest"):
        BUILDERS[builder](origin=(0.0, -(FARTHEST + GRID)))


@pytest.mark.parametrize("builder", BUILDERS)
def test_origin_at_the_farthest_is_drawn(builder):
    block = BUILDERS[builder](origin=(FARTHEST, -FARTHEST))
    assert min(device.x for device in block.devices) == FARTHEST
    assert min(device.y for device in block.devices) == -FARTHEST


@pytest.mark.parametrize("corner", range(4))
@pytest.mark.parametrize("value", NOT_FINITE)
def test_guard_ring_box_corner_not_finite_fails(corner, value):
    box = [0, 0, 20, 30]
    box[corner] = value
    with pytest.raises(LayoutError, match="not finite"):
        guard_ring("g", "vdd", "vss", box=tuple(box))


@pytest.mark.parametrize("box", [(0, 0, 20), (0, 0, 20, 30, 40), 20, None])
def test_guard_ring_box_of_the_wrong_size_fails(box):
    with pytest.raises(LayoutError, match="x0, y0, x1, y1|four corners"):
        guard_ring("g", "vdd", "vss", box=box)


def test_guard_ring_corner_not_finite_fails():
    corners = list(L_SHAPE)
    corners[2] = (30, float("nan"))
    with pytest.raises(LayoutError, match="not finite"):
        guard_ring("g", "vdd", "vss", vertices=corners)


def test_guard_ring_box_at_the_farthest_is_drawn_and_past_it_fails():
    ring = guard_ring("g", "vdd", "vss", box=(-FARTHEST, -FARTHEST, FARTHEST, FARTHEST))
    assert ring.inner[2] == (FARTHEST, FARTHEST)
    with pytest.raises(LayoutError, match="farthest"):
        guard_ring("g", "vdd", "vss", box=(-FARTHEST, -FARTHEST, FARTHEST + GRID, FARTHEST))


@pytest.mark.parametrize("place", ["x0", "x1", "y"])
@pytest.mark.parametrize("value", NOT_FINITE + ["5"])
def test_tap_strip_at_a_bad_coordinate_fails(place, value):
    places = {"x0": 0, "x1": 10, "y": 5, place: value}
    with pytest.raises(LayoutError, match="not finite|not a number"):
        tap_strip("p", places["x0"], places["x1"], places["y"])


def test_tap_strip_just_long_enough_is_drawn():
    assert any("mvpsd" in line for line in tap_strip("p", 0, 2 * TAP_WIDTH, 5))
    with pytest.raises(LayoutError, match="too short"):
        tap_strip("p", 0, 2 * TAP_WIDTH - GRID, 5)


# row gaps

@pytest.mark.parametrize("gap", [-GRID, -1.6, -50])
def test_negative_row_gap_fails(gap):
    with pytest.raises(LayoutError, match="negative"):
        _array(pattern="DAD/DAD", row_gaps={0: gap})


def test_row_gap_of_zero_keeps_the_row_pitch():
    unit = Unit(PFET, 8, 4)
    block = _array(pattern="DAD/DAD", row_gaps={0: 0.0})
    heights = sorted({device.y for device in block.devices})
    assert heights[1] - heights[0] == pytest.approx(unit.pitch_y)
    assert block.gaps == [pytest.approx(unit.pitch_y / 2)]


@pytest.mark.parametrize("gap, word", [(float("nan"), "not finite"), (float("inf"), "not finite"),
                                       ("1.6", "not a number"), (None, "not a number"),
                                       (FARTHEST + GRID, "farthest")])
def test_garbled_row_gap_fails(gap, word):
    with pytest.raises(LayoutError, match=word):
        _array(pattern="DAD/DAD", row_gaps={0: gap})


@pytest.mark.parametrize("row_gaps, word", [({0.5: 1.6}, "not between"), ({True: 1.6}, "not between"),
                                            ({"0": 1.6}, "not between"), ({1: 1.6}, "not between"),
                                            ({-1: 1.6}, "not between"), ([1.6], "map a row")])
def test_row_gap_at_no_row_fails(row_gaps, word):
    with pytest.raises(LayoutError, match=word):
        _array(pattern="DAD/DAD", row_gaps=row_gaps)


# nets

@pytest.mark.parametrize("ends", [("a",), ("a", "b", "c"), "ab", None, ("a", None), ("a", "")])
def test_resistor_without_exactly_two_ends_fails(ends):
    with pytest.raises(LayoutError, match="not 2 nets"):
        _resistor(ends=ends)


@pytest.mark.parametrize("ends", [("a",), ("a", "b", "c"), "ab"])
def test_chain_without_exactly_two_ends_fails(ends):
    with pytest.raises(LayoutError, match="not 2 nets"):
        _chain(ends=ends)


@pytest.mark.parametrize("nets", [("d", "g"), ("d", "g", "s", "b"), "dgs"])
def test_array_letter_without_three_nets_fails(nets):
    with pytest.raises(LayoutError, match="not 3 nets"):
        _array(nets={"A": nets})


def test_resistor_with_its_body_on_an_end_lists_the_net_once():
    assert _resistor(ends=("vss", "b")).ports == ["vss", "b"]


# units

class Lookalike:
    name = "pfet_g5v0d10v5"
    min_w = 0.42
    min_l = 0.5


UNIT_BUILDERS = {
    "array": lambda unit: _array(unit=unit),
    "chain": lambda unit: device_chain("c", unit, 1, ("a", "b"), "g", "vss", ["M1"], []),
    "capacitor": lambda unit: mos_capacitor("c", unit, 1, "g", "p", "p"),
}


@pytest.mark.parametrize("builder", UNIT_BUILDERS)
@pytest.mark.parametrize("unit", ["pfet_g5v0d10v5", None, PFET])
def test_primitive_given_no_unit_fails(builder, unit):
    with pytest.raises(LayoutError, match="kit unit"):
        UNIT_BUILDERS[builder](unit)


@pytest.mark.parametrize("kit_device", [Lookalike(), "pfet_g5v0d10v5", None,
                                        Device("pfet_g5v0d10v5", "p", min_w=0.42, min_l=0.5, bar_gap=0.3)])
def test_unit_of_no_kit_device_fails(kit_device):
    with pytest.raises(LayoutError, match="kit's devices"):
        Unit(kit_device, 8, 4)


@pytest.mark.parametrize("builder", UNIT_BUILDERS)
def test_unit_whose_device_was_swapped_fails(builder):
    unit = Unit(PFET, 8, 9)
    object.__setattr__(unit, "device", Lookalike())
    with pytest.raises(LayoutError, match="kit's devices"):
        UNIT_BUILDERS[builder](unit)


def test_unit_of_each_kit_device_is_drawn():
    for kit_device in DEVICES.values():
        assert _array(unit=Unit(kit_device, 8, 4)).units == [(kit_device.generator, 8, 4)]


# counts

@pytest.mark.parametrize("segments, word", [(LARGEST_COUNT + 1, "largest"), (0, "least"), (-3, "least"),
                                            (2.5, "whole number"), (4.0, "whole number"), (True, "whole number"),
                                            ("4", "whole number"), (None, "whole number")])
def test_bad_segment_count_fails(segments, word):
    with pytest.raises(LayoutError, match=word):
        _resistor(segments=segments, length=404)


def test_largest_segment_count_is_drawn():
    block = _resistor(segments=LARGEST_COUNT, length=LARGEST_COUNT * 1.0)
    lines = [line.split() for line in block.spice().splitlines() if line.startswith("X")]
    assert len(lines) == LARGEST_COUNT and {words[-1] for words in lines} == {"L=1"}
    assert lines[0][1] == "a" and lines[-1][2] == "b"


@pytest.mark.parametrize("count, word", [(LARGEST_COUNT + 1, "largest"), (0, "least"), (True, "whole number"),
                                         (3.0, "whole number")])
def test_bad_chain_count_fails(count, word):
    with pytest.raises(LayoutError, match=word):
        device_chain("c", Unit(NFET, 1, 1), count, ("a", "b"), "g", "vss", ["M1", "M2", "M3"], ["s1", "s2"])


def test_largest_chain_is_drawn():
    assert _chain(LARGEST_COUNT).spice().count("\nXM") == LARGEST_COUNT


@pytest.mark.parametrize("count", [LARGEST_COUNT + 1, 10 ** 9])
def test_capacitor_past_the_largest_count_fails(count):
    with pytest.raises(LayoutError, match="largest"):
        mos_capacitor("c", Unit(PFET, 8, 9), count, "g", "p", "p")


def test_capacitor_of_the_largest_count_is_drawn():
    block = mos_capacitor("c", Unit(PFET, 8, 9), LARGEST_COUNT, "g", "p", "p", rows=4)
    assert block.spice().count(" g p p ") == LARGEST_COUNT


MIRROR_NETS = {"input": "a", "output": "b", "source": "s", "body": "s"}


@pytest.mark.parametrize("input_units, ratio, word", [
    (LARGEST_COUNT + 1, 1, "largest"), (2.0, 1, "whole number"), (True, 1, "whole number"), (0, 1, "least"),
    (2, LARGEST_COUNT / 2 + 0.5, "largest"), (2, float("nan"), "finite"), (2, float("inf"), "finite"),
    (2, "1", "finite"), (2, True, "finite")])
def test_bad_mirror_count_or_ratio_fails(input_units, ratio, word):
    with pytest.raises(LayoutError, match=word):
        current_mirror("m", Unit(PFET, 8, 4), input_units, ratio, nets=MIRROR_NETS)


def test_mirror_of_the_largest_counts_is_drawn():
    block = current_mirror("m", Unit(PFET, 8, 4), LARGEST_COUNT, 1, nets=MIRROR_NETS, rows=10)
    assert sum(1 for device in block.devices if device.letter in "AB") == 2 * LARGEST_COUNT


@pytest.mark.parametrize("units, rows, word", [({"A": LARGEST_COUNT + 1, "B": 1}, 1, "largest"),
                                               ({"A": True, "B": 2}, 1, "whole number"),
                                               ({"A": 2, "B": 2}, 2.0, "whole number"),
                                               ({"A": 2, "B": 2}, True, "whole number"),
                                               ({"A": 2, "B": 2}, 0, "least")])
def test_bad_centroid_count_fails(units, rows, word):
    with pytest.raises(LayoutError, match=word):
        common_centroid(units, rows)


# routing

def _pins():
    return _resistor().pins[:2]


def test_pin_tracks_need_one_height_a_pin():
    pins = _pins()
    heights = [pin[2][1] + 0.3 for pin in pins]
    block = Block("t", ["a", "b"])
    pin_tracks(block, pins, 10.0, heights)
    assert [track.net for track in block.tracks] == ["a", "b"]
    for short in (heights[:1], heights + [heights[0]]):
        with pytest.raises(LayoutError, match="track heights"):
            pin_tracks(Block("t", ["a", "b"]), pins, 10.0, short)


@pytest.mark.parametrize("value", NOT_FINITE)
def test_route_at_a_coordinate_not_finite_fails(value):
    pins = _pins()
    with pytest.raises(LayoutError, match="not finite"):
        pin_tracks(Block("t", ["a", "b"]), pins, 10.0, [pins[0][2][1] + 0.3, value])
    with pytest.raises(LayoutError, match="not finite"):
        pin_tracks(Block("t", ["a", "b"]), pins, value, [pin[2][1] + 0.3 for pin in pins])
    for place in range(3):
        coordinates = [0.0, -5.0, 5.0]
        coordinates[place] = value
        with pytest.raises(LayoutError, match="not finite"):
            spines(Block("t", ["a"]), ["a"], *coordinates)
        with pytest.raises(LayoutError, match="not finite"):
            drop_to_metal1(*coordinates)


def test_ring_tied_to_a_net_without_a_spine_fails():
    block = Block("t", ["vdd", "vss"])
    tie_rings(block, [((0.0, 0.0), "vss")], {"vss": 5.0})
    with pytest.raises(LayoutError, match="no spine"):
        tie_rings(block, [((0.0, 0.0), "vdd")], {"vss": 5.0})


# a chain with its gate on one of its ends

@pytest.mark.parametrize("end", [0, 1])
def test_chain_with_its_gate_on_an_end_has_each_unit_gated_there(end):
    ends = ("a", "b")
    block = _chain(3, gate=ends[end], ends=ends)
    lines = [line.split() for line in block.spice().splitlines() if line.startswith("X")]
    assert [words[1:4] for words in lines] == [["s1", ends[end], "a"], ["s2", ends[end], "s1"], ["b", ends[end], "s2"]]
    assert block.ports == ["a", "b", "vss", "s1", "s2"]
    assert sorted(track.net for track in block.tracks) == sorted(["a", "b", ends[end]])


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def _connections(devices):
    """For each net, how often it meets the gate or a diffusion of each device; source and drain are alike."""
    nets = {}
    for name, gate, diffusions in devices:
        nets.setdefault(gate, Counter())[(name, "gate")] += 1
        for net in diffusions:
            nets.setdefault(net, Counter())[(name, "diffusion")] += 1
    return nets


def _extracted(text):
    lines = _joined(text)
    child = next(words for words in lines if words[:1] == [".subckt"] and words[1] != "chain")
    transistor = next(words for words in lines if words[:1] == ["X0"])
    ports = child[2:]
    gate = ports.index(transistor[2])
    diffusions = [ports.index(transistor[1]), ports.index(transistor[3])]
    return [(words[0][1:], words[1 + gate], [words[1 + index] for index in diffusions])
            for words in lines if words[:1] != ["X0"] and words[:1] and words[0].startswith("X")]


@pytest.mark.parametrize("count, end", [(3, 1), (3, 0), (1, 1), (1, 0)])
def test_chain_with_its_gate_on_an_end_extracts_as_its_netlist(tmp_path, count, end):
    # Magic draws and extracts the chain with a spine for each net, as a cell joins its tracks
    ends = ("a", "b")
    block = _chain(count, gate=ends[end], ends=ends)
    nets = list(dict.fromkeys(track.net for track in block.tracks))
    places = spines(block, nets, block.bbox[2] + 1.3, block.bbox[1], block.bbox[3])
    ports = [(net, "metal3", (x - 0.3, block.bbox[3] - 0.6, x + 0.3, block.bbox[3]), "inout", "signal")
             for net, x in places.items()]
    script = tmp_path / "chain.tcl"
    script.write_text(magic_script("chain", block, ports))
    run_magic(script, tmp_path / "chain", tmp_path / "chain.magic.txt")
    extraction = tmp_path / "extract.tcl"
    extraction.write_text("\n".join([
        "if {[catch {", f"gds read {tmp_path / 'chain' / 'chain.gds'}", "load chain", "extract all",
        "ext2spice lvs", "ext2spice -o chain.spice", "} message]} {", f'    puts "{FAILED}: $message"',
        "} else {", f'    puts "{DONE}"', "}", "quit -noprompt"]) + "\n")
    run_magic(extraction, tmp_path / "extracted", tmp_path / "extract.magic.txt")

    drawn = _extracted((tmp_path / "extracted" / "chain.spice").read_text())
    netlist = [(words[0][1:], words[2], [words[1], words[3]]) for words in _joined(block.spice())
               if words[0].startswith("X")]
    assert sorted(name for name, _, _ in drawn) == sorted(name for name, _, _ in netlist)
    expected, found = _connections(netlist), _connections(drawn)
    assert all(found.get(net) == expected[net] for net in ends)
    assert sorted(sorted(uses.items()) for uses in found.values()) == \
        sorted(sorted(uses.items()) for uses in expected.values())
