from pathlib import Path

import pytest

from gamut.netlist import NetlistError, kit_instances, mult_problems

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlists"


def test_every_built_schematic_netlist_carries_mult():
    netlists = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    assert netlists, "no schematic netlist is built; run make netlist"
    for path in netlists:
        assert mult_problems(path.read_text()) == [], path.name


def test_mult_beside_m_passes():
    assert mult_problems((CASES / "both.spice").read_text()) == []
    devices = list(kit_instances((CASES / "both.spice").read_text()))
    assert [d[1] for d in devices] == ["XM1", "XM2"]
    assert devices[0][4]["mult"] == "10" and devices[0][4]["ad"] == "int((nf+1)/2) * W/nf * 0.29"


@pytest.mark.parametrize("case, words", [("no_mult", "XM1 (sky130_fd_pr__pfet_g5v0d10v5) has no mult"),
                                         ("mult_differs", "XM2 (sky130_fd_pr__pfet_g5v0d10v5) has mult=1 but m=10"),
                                         ("no_m", "has mult=10 and no m")])
def test_missing_or_unequal_mult_fails(case, words):
    problems = mult_problems((CASES / f"{case}.spice").read_text())
    assert len(problems) == 1 and words in problems[0]


@pytest.mark.parametrize("case", ["garbled", "no_device"])
def test_garbled_or_empty_netlist_fails(case):
    with pytest.raises(NetlistError):
        mult_problems((CASES / f"{case}.spice").read_text())


def test_mult_that_is_no_number_fails():
    with pytest.raises(NetlistError, match="not a number"):
        mult_problems("XM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 mult=ten m=10\n")
