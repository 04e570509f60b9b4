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
