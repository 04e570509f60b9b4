import pytest

from gamut.layout import (LayoutError, Unit, common_centroid, current_mirror, device, device_array, guard_ring,
                          mos_capacitor, poly_resistor)
from gamut.layout import pattern
from gamut.layout.kit import LARGEST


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
    from gamut.layout.ring import tap_strip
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
