import pytest

from gamut.layout import LayoutError, Unit, common_centroid, current_mirror, device, guard_ring
from gamut.layout import pattern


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
