import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("levers", ROOT / "tests" / "cases" / "psrr" / "levers.py")
levers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(levers)

NETLIST = """.subckt potentiostat vdd vss re ce iout vout
XM1 g4 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=18 nf=1
+ mult=1 m=1
XM2 g4 re vss vss sky130_fd_pr__nfet_g5v0d10v5 L=5 W=26 nf=1 mult=18 m=18
.ends
"""


def test_continuation_lines_are_joined_onto_the_device():
    lines = NETLIST.splitlines()
    at = levers.device_line(lines, "XM1")
    assert lines[at].split()[:6] == ["XM1", "g4", "pbias", "vdd", "vdd", "sky130_fd_pr__pfet_g5v0d10v5"]
    assert "mult=1" in lines[at] and not any(line.startswith("+") for line in lines)


@pytest.mark.parametrize("name", ["XM9", ".ends"])
def test_missing_or_wrong_device_fails(name):
    with pytest.raises(levers.StudyError):
        levers.device_line(NETLIST.splitlines(), name)


def test_repeated_device_fails():
    with pytest.raises(levers.StudyError, match="2 instances"):
        levers.device_line((NETLIST + NETLIST).splitlines(), "XM2")


def test_held_drain_copies_the_current_into_the_old_drain():
    text = levers.hold_drain(NETLIST, "XM1", 0.5, "h1")
    lines = text.splitlines()
    assert lines[1].split()[:2] == ["XM1", "h1_n"]
    # the drain sits 0.5 V below the source, and a CCCS of gain -1 from source to g4 copies its current
    assert "eh1 h1_x 0 vdd 0 1" in lines and "vh1 h1_x h1_n 0.5" in lines and "fh1 vdd g4 vh1 -1" in lines


def test_device_as_current_carries_its_dc_current_only():
    text = levers.as_current(NETLIST, "XM2", 1e-6, "c2")
    assert "ic2 g4 vss 1e-06" in text.splitlines() and "XM2" not in text


def test_resize_changes_width_and_length_once():
    fields = NETLIST.splitlines()[3].split()
    assert "L=4 W=13" in levers.resized(fields, 13, 4)
    with pytest.raises(levers.StudyError, match="W 0 times"):
        levers.resized(["XM9", "a", "b", "c", "d", "model", "L=1"], 1, 1)
