import json
from pathlib import Path

import pytest

from gamut import extraction, loopstudy

ROOT = Path(__file__).resolve().parent.parent
ROWS = {"drift": {"name": "drift", "max": 20}, "margin": {"name": "margin", "min": 45},
        "mismatch": {"name": "mismatch", "min": -3, "max": 3}}


def values(tmp_path, records):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},x,layout\n" for r, w, v in records))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_sense_in_either_order(tmp_path, order):
    records = [("drift", "tt", 0.4), ("drift", "ff", 0.6), ("margin", "tt", 70), ("margin", "ff", 64),
               ("mismatch", "6u", -1.0), ("mismatch", "6u", 1.8)][::order]
    found = extraction.worst(values(tmp_path, records), ROWS)
    assert found == {"drift": (0.6, "ff"), "margin": (64.0, "ff"), "mismatch": (1.8, "6u")}


def test_value_just_past_a_bound_has_a_negative_margin():
    assert extraction.margin(20.01, ROWS["drift"]) < 0 < extraction.margin(19.99, ROWS["drift"])
    assert extraction.margin(44.99, ROWS["margin"]) < 0
    assert extraction.margin(-3.01, ROWS["mismatch"]) < 0


@pytest.mark.parametrize("records", [[("drift", "tt", 0.4), ("margin", "tt", 70)],
                                     [("drift", "tt", "x"), ("margin", "tt", 70), ("mismatch", "6u", 1)],
                                     [("drift", "tt", "nan"), ("margin", "tt", 70), ("mismatch", "6u", 1)]])
def test_missing_or_garbled_value_fails(tmp_path, records):
    with pytest.raises(extraction.ExtractionError):
        extraction.worst(values(tmp_path, records), ROWS)


@pytest.mark.parametrize("header", ["row,where,val,unit", "row,value", "name,where,value", ""])
def test_header_without_row_where_and_value_fails(tmp_path, header):
    path = tmp_path / "values.csv"
    path.write_text(f"{header}\ndrift,tt,0.4,x\nmargin,tt,70,x\nmismatch,6u,1,x\n")
    with pytest.raises(extraction.ExtractionError, match="column"):
        extraction.worst(path, ROWS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError):
        extraction.worst(tmp_path / "absent.csv", ROWS)


# the capacitance on g4

NETLIST = """.subckt potentiostat vdd vss re ce iout vout
XM2 g4 re vss vss sky130_fd_pr__nfet_g5v0d10v5 L=6 W=25 nf=1
X9 in g4 ce vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
XMCC vss g4 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10 W=12 nf=1
X3 d1 vcp g4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5
C1 g4 in 2.5e-15
C2 re g4 1.5f
C3 vss ce 9e-15
.ends
"""


def test_devices_on_g4_are_placed_by_their_terminals():
    _, devices = loopstudy.flatten(NETLIST)
    assert {role: [name for name, _, _ in found] for role, found in devices.items()} == {
        "M2": ["xm2"], "M4": ["x9"], "MCC": ["xmcc"], "Mc1": ["x3"]}
    # a drain on g4 is read on its drain side, and one that extraction drew the other way on its source side
    assert devices["M2"][0][2] == "d" and devices["Mc1"][0][2] == "s"


def test_wiring_on_g4_by_hand():
    assert loopstudy.wiring_capacitance(NETLIST) == pytest.approx(4.0e-15)


@pytest.mark.parametrize("text", [NETLIST.replace("XMCC vss g4", "XMCC vss g5"), NETLIST.replace("vss re ce", "vss ce re"),
                                  "* nothing\n"])
def test_missing_device_or_port_fails(text):
    with pytest.raises(loopstudy.StudyError):
        loopstudy.flatten(text)


def test_study_crossover_against_the_loop_bench():
    # a second simulation: the sizing's crossover formula with the study's simulated gm2, follower gain
    # and capacitance at g4 against the crossover that the loop bench reads at tt on the schematic
    study = json.loads((ROOT / "build" / "sizing" / "g4.json").read_text())["schematic"]
    bench = json.loads((ROOT / "build" / "benches" / "against.json").read_text())["tt"]["loop"]
    assert study["crossover_hz"] == pytest.approx(bench["crossover_khz"] * 1e3, rel=0.05)
