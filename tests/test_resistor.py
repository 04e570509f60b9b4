import re

import pytest

from gamut.layout import LayoutError, magic_script, run_magic
from gamut.layout.resistor import poly_resistor


def _devices(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def test_segments_add_up_to_the_length():
    block = poly_resistor("r", "res_xhigh_po", 0.69, 260.5, 10, ("a", "b"), "vss", dummies=True)
    lines = _devices(block.spice())
    segments = [words for words in lines if "dummy" not in words[0]]
    assert len(segments) == 10 and len(lines) == 12
    assert sum(float(words[-1][2:]) for words in segments) == pytest.approx(260.5, abs=1e-9)
    assert segments[0][1] == "a" and segments[-1][2] == "b"
    assert all(left[2] == right[1] for left, right in zip(segments, segments[1:]))


@pytest.mark.parametrize("width, length, segments", [
    (0.5, 20, 4), (0.69, 20, 0), (0.69, 20, -2), (0.69, 20, 2.5),
    (0.69, 20.005, 4), (0.69, 260.55, 10), (0.69, 1, 4)])
def test_undrawable_resistor_fails(width, length, segments):
    with pytest.raises(LayoutError):
        poly_resistor("r", "res_xhigh_po", width, length, segments, ("a", "b"), "vss")


def test_nokit_fails():
    with pytest.raises(LayoutError):
        poly_resistor("r", "nokit", 0.69, 20, 4, ("a", "b"), "vss")


def test_magic_builds_the_segments(tmp_path):
    # the sign-off judges the cells that use the primitive; this only shows that Magic draws it
    block = poly_resistor("rtest", "res_xhigh_po", 0.69, 20, 4, ("a", "b"), "vss", dummies=True)
    ports = [(net, layer, box, "inout", "signal") for net, layer, box in block.pins[:3]]
    script = tmp_path / "rtest.tcl"
    script.write_text(magic_script("rtest", block, ports))
    cell = tmp_path / "rtest"
    run_magic(script, cell, tmp_path / "rtest.magic.txt")
    uses = re.findall(r"^use (\S+)\s+(\S+)", (cell / "rtest.mag").read_text(), re.M)
    assert sorted(name for _, name in uses) == sorted(device.name for device in block.devices)
    assert all(kind.startswith("sky130_fd_pr__res_xhigh_po_0p69") for kind, _ in uses)
    assert (cell / "rtest.gds").stat().st_size > 0
