import re
from collections import Counter

import pytest

from gamut.layout import LayoutError, Unit, device
from gamut.layout.capacitor import mos_capacitor
from gamut.layout.script import magic_script, run_magic

PFET = device("pfet_g5v0d10v5")
NFET = device("nfet_g5v0d10v5")


def devices(spice):
    """(drain, gate, source, body, W, L) of every device line."""
    found = []
    for line in spice.splitlines():
        if line.startswith("X"):
            words = line.split()
            sizes = dict(re.findall(r"\b([wlWL])=([0-9.eE+-]+)", line))
            sizes = {key.lower(): float(value) for key, value in sizes.items()}
            found.append((*words[1:5], sizes["w"], sizes["l"]))
    return Counter(found)


def mcf(unit=Unit(PFET, 89, 10), count=2, **options):
    return mos_capacitor("mcf", unit, count, "pbias", "vdd", "vdd", instance="MCF", **options)


def mcc(**options):
    return mos_capacitor("mcc", Unit(NFET, 12, 10), 1, "g4", "vss", "vss", instance="MCC", **options)


# spice

def test_pmos_capacitor_has_two_units_and_end_dummies():
    assert devices(mcf().spice()) == Counter({("vdd", "pbias", "vdd", "vdd", 89, 10): 2,
                                              ("vdd", "vdd", "vdd", "vdd", 89, 10): 2})
    assert mcf().ports == ["pbias", "vdd"]


def test_nmos_capacitor_has_one_unit_and_end_dummies():
    assert devices(mcc().spice()) == Counter({("vss", "g4", "vss", "vss", 12, 10): 1,
                                              ("vss", "vss", "vss", "vss", 12, 10): 2})


def test_rows_get_dummy_rows_above_and_below():
    block = mcf(Unit(PFET, 22.25, 10), 8, rows=2, dummy="vdd_dummy")
    assert devices(block.spice()) == Counter({("vdd", "pbias", "vdd", "vdd", 22.25, 10): 8,
                                              ("vdd_dummy", "vdd_dummy", "vdd_dummy", "vdd", 22.25, 10): 16})


def test_no_dummies():
    assert sum(devices(mcf(dummies=False).spice()).values()) == 2


@pytest.mark.parametrize("count", [0, -2, 1.5, "2", None, True])
def test_bad_count_fails(count):
    with pytest.raises(LayoutError):
        mcf(count=count)


@pytest.mark.parametrize("count, rows", [(2, 3), (8, 3), (2, 0), (2, -1), (2, 1.0)])
def test_bad_rows_fail(count, rows):
    with pytest.raises(LayoutError):
        mcf(Unit(PFET, 22.25, 10), count, rows=rows)


def test_unit_under_the_minimum_fails():
    with pytest.raises(LayoutError):
        Unit(NFET, 0.3, 10)


def test_nokit_fails():
    with pytest.raises(LayoutError):
        device("nokit")
    with pytest.raises(LayoutError):
        mos_capacitor("c", "nokit", 1, "g", "p", "p")


# magic

@pytest.mark.parametrize("block", [mcc(), mcf(Unit(PFET, 22.25, 10), 8)], ids=["mcc", "mcf_split"])
def test_magic_builds_the_capacitor(tmp_path, block):
    # the sign-off judges the cells that use the primitive; this only shows that Magic draws it
    script = tmp_path / "capacitor.tcl"
    script.write_text(magic_script("capacitor", block, []))
    cell = tmp_path / "capacitor"
    run_magic(script, cell, tmp_path / "capacitor.magic.txt")
    uses = re.findall(r"^use \S+\s+(\S+)", (cell / "capacitor.mag").read_text(), re.M)
    assert sorted(uses) == sorted(device.name for device in block.devices)
    assert (cell / "capacitor.gds").stat().st_size > 0
