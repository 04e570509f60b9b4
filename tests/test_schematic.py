import json
from pathlib import Path

import pytest

from gamut import schematic
from gamut.schematic import SchematicError

ROOT = Path(__file__).resolve().parent.parent
PAIR = ROOT / "tests" / "cases" / "schematic" / "pair.sch"
SIZES = {"M3": {"W": 18, "L": 10, "mult": 10}, "M5": {"W": 18, "L": 10, "mult": 12}}


def block(text, name):
    for found, start, end in schematic.instances(text):
        if found == name:
            return text.split("\n")[start:end]
    raise AssertionError(name)


def test_sizes_are_written_into_each_instance():
    text = schematic.apply_sizes(PAIR.read_text(), SIZES, "pair")
    assert {"W=18", "L=10", "mult=12"} <= set(block(text, "M5"))
    assert {"W=18", "L=10", "mult=10"} <= set(block(text, "M3"))


def test_writing_twice_changes_nothing():
    once = schematic.apply_sizes(PAIR.read_text(), SIZES, "pair")
    assert schematic.apply_sizes(once, SIZES, "pair") == once


def test_instance_without_a_size_fails():
    with pytest.raises(SchematicError, match="M5 is drawn"):
        schematic.apply_sizes(PAIR.read_text(), {"M3": SIZES["M3"]}, "pair")


def test_size_of_an_instance_not_drawn_fails():
    with pytest.raises(SchematicError, match="Mc5"):
        schematic.apply_sizes(PAIR.read_text(), {**SIZES, "Mc5": SIZES["M3"]}, "pair")


def test_size_without_mult_fails():
    with pytest.raises(SchematicError, match="no mult"):
        schematic.apply_sizes(PAIR.read_text(), {**SIZES, "M5": {"W": 1, "L": 1}}, "pair")


def test_instance_without_a_width_line_fails():
    text = PAIR.read_text().replace("\nW=", "\nWW=", 1)
    with pytest.raises(SchematicError, match="lines of W"):
        schematic.apply_sizes(text, SIZES, "pair")


def test_unclosed_instance_fails():
    broken = "\n".join(line for line in PAIR.read_text().split("\n") if line != "}")
    with pytest.raises(SchematicError, match="closing brace"):
        schematic.apply_sizes(broken, SIZES, "pair")


def test_make_size_twice_gives_the_same_schematics(tmp_path):
    sizes = ROOT / "build" / "sizing" / "sizes.json"
    assert sizes.is_file(), "no sizes; run make sizing"
    first = schematic.write(sizes, ROOT / "xschem", tmp_path / "first")
    second = schematic.write(sizes, tmp_path / "first", tmp_path / "second")
    assert [p.read_text() for p in first] == [p.read_text() for p in second]


def test_committed_schematics_carry_the_sizing():
    sizes = json.loads((ROOT / "build" / "sizing" / "sizes.json").read_text())["sizes"]
    for cell, values in sizes.items():
        text = (ROOT / "xschem" / f"{cell}.sch").read_text()
        assert schematic.apply_sizes(text, values, cell) == text, cell


FIXED = """C {sky130_fd_pr/res_xhigh_po_0p69.sym} 160 -20 0 0 {name=RREF
L=100
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}"""


def test_fixed_width_resistor_takes_its_length_and_no_width_line():
    text = schematic.apply_sizes(FIXED, {"RREF": {"W": 0.69, "L": 260.6, "mult": 1}}, "tree")
    assert "L=260.6" in text and "W=" not in text


@pytest.mark.parametrize("width", [0.35, 0.7])
def test_fixed_width_resistor_of_another_width_fails(width):
    with pytest.raises(SchematicError, match="0.69 um wide"):
        schematic.apply_sizes(FIXED, {"RREF": {"W": width, "L": 260.6, "mult": 1}}, "tree")
