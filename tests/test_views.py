import re
from pathlib import Path

import yaml

from gamut.cells import potentiostat

ROOT = Path(__file__).resolve().parent.parent
SYMBOL_DIRECTIONS = {"in": "input", "out": "output", "inout": "inout"}
TABLE_DIRECTIONS = {"supply": "inout", "ground": "inout", "input": "input", "output": "output"}


def symbol_pins():
    text = (ROOT / "xschem" / "potentiostat.sym").read_text()
    return [(name, SYMBOL_DIRECTIONS[direction], function)
            for name, direction, function in re.findall(r'^B 5 [^{]*\{name=(\w+) dir=(\w+) function="([^"]+)"\}', text, re.M)]


def readme_pins():
    text = (ROOT / "README.md").read_text()
    return [(name, TABLE_DIRECTIONS[direction], function)
            for name, direction, function in re.findall(r"^\| (\w+) \| (supply|ground|input|output) \| (.+?) \|$", text, re.M)]


def test_symbol_pins_are_the_pin_table_in_order():
    pins = symbol_pins()
    assert [pin[:2] for pin in pins] == [pin[:2] for pin in readme_pins()]
    assert len(pins) == 6


def test_symbol_pins_are_the_layout_ports():
    assert [(name, direction) for name, direction, _ in symbol_pins()] == [
        (name, potentiostat.DIRECTIONS[name][0]) for name in potentiostat.PORTS]


def test_cace_pins_are_the_symbol_pins():
    sheet = yaml.safe_load((ROOT / "cace" / "potentiostat.yaml").read_text())
    assert [(name, pin["direction"]) for name, pin in sheet["pins"].items()] == [pin[:2] for pin in symbol_pins()]


def test_symbol_pin_functions_are_the_pin_table_s():
    assert [(name, function) for name, _, function in symbol_pins()] == [
        (name, function) for name, _, function in readme_pins()]
