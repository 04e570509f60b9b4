"""The netlist search, deck edits and arithmetic of the psrr study script, on a made-up netlist and
a shortened deck. The simulations need the extraction and are not run here."""
import importlib.util
import math
import re
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "psrr"
NETLIST = (CASES / "mirror.spice").read_text()
DECK = (CASES / "deck.spice").read_text()
NODES = {"in": "in", "mid": "x2_mid", "vcas": "vcas"}
CONDITIONS = {"target": 60e-6, "frequency": 100.0, "cdl_we": 200e-9}

loader = importlib.util.spec_from_file_location("psrr_study", CASES / "study.py")
study = importlib.util.module_from_spec(loader)
loader.loader.exec_module(study)


@pytest.mark.parametrize("word, value", [("60u", 60e-6), ("200n", 200e-9), ("100", 100.0), ("2.7", 2.7),
                                         ("1meg", 1e6), ("10k", 1e4), ("1e-3", 1e-3), ("-5m", -5e-3)])
def test_number(word, value):
    assert study.number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["", "60x", "u60", "1..2", "nan"])
def test_garbled_number_fails(word):
    with pytest.raises(study.StudyError, match="not a number"):
        study.number(word)


def test_mirror_nodes_found_from_the_devices():
    assert study.mirror_nodes(NETLIST) == NODES


def test_mirror_nodes_follow_renamed_nets():
    text = re.sub(r"\bin\b", "x2_in", NETLIST.replace("x2_mid", "net_7_1").replace("vcas", "x1_cas"))
    assert study.mirror_nodes(text) == {"in": "x2_in", "mid": "net_7_1", "vcas": "x1_cas"}


@pytest.mark.parametrize("old, new, message", [
    ("X6 iout vcas x2_mid", "X6 iout vdd x2_mid", "2 gate and source pairs"),
    ("X6 iout vcas x2_mid", "X6 iout vcas x2_mod", "2 gate and source pairs"),
    ("X3 iout vcas x2_mid", "X3 iout vcas vdd", "2 gate and source pairs"),
    ("X4 x2_mid in vdd", "X4 x2_mid re vdd", "2 gates among the p-channel devices from vdd into x2_mid"),
    ("X3 iout vcas x2_mid vdd sky130_fd_pr__pfet_g5v0d10v5", "X3 iout vcas x2_mid vdd pfet", "no single kit model"),
    ("X3 iout vcas x2_mid vdd sky130", "X3 iout vcas x2_mid sky130", "without four nets"),
])
def test_garbled_netlist_fails(old, new, message):
    assert old in NETLIST
    with pytest.raises(study.StudyError, match=message):
        study.mirror_nodes(NETLIST.replace(old, new))


def test_mirror_without_its_diode_fails():
    text = NETLIST.replace("X2 in in vdd", "X2 in g4 vdd").replace("X5 in in vdd", "X5 in g4 vdd")
    with pytest.raises(study.StudyError, match="no diode-connected p-channel device from vdd sits on M5's gate"):
        study.mirror_nodes(text)


@pytest.mark.parametrize("dropped, message", [(("X3 ", "X6 "), "0 gate and source pairs"),
                                              (("X1 ", "X4 "), "0 gates among"),
                                              (("X",), "holds no sky130_fd_pr__pfet")])
def test_netlist_without_a_device_fails(dropped, message):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(dropped))
    with pytest.raises(study.StudyError, match=message):
        study.mirror_nodes(text)


def test_cascode_on_vdd_fails():
    text = NETLIST.replace("iout vcas x2_mid", "iout vcas vdd")
    with pytest.raises(study.StudyError, match="no cascode"):
        study.mirror_nodes(text)


def test_nodes_that_coincide_fail():
    text = NETLIST.replace("vcas", "x2_mid")
    with pytest.raises(study.StudyError, match="not distinct"):
        study.mirror_nodes(text)


def test_empty_netlist_fails():
    with pytest.raises(study.StudyError, match="holds no"):
        study.mirror_nodes("")


def test_bench_conditions():
    assert study.bench(DECK) == pytest.approx(CONDITIONS)


@pytest.mark.parametrize("old, new, message", [
    ("let target = 60u\n", "", "sets target 0 times"),
    ("let target = 60u\n", "let target = 60u\nlet target = 6u\n", "sets target 2 times"),
    ("let target = 60u", "let target = 60x", "not a number"),
    ("ac lin 1 100 100", "", "0 ac analyses"),
    ("ac lin 1 100 100", "ac lin 1 100 100\nac lin 1 1k 1k", "2 ac analyses"),
    ("ac lin 1 100 100", "ac lin 3 10 1k", "not one point"),
    ("ac lin 1 100 100", "ac lin 1 100 101", "not one point"),
    ("ac lin 1 100 100", "ac dec 1 100 100", "not one point"),
    ("ac lin 1 100 100", "ac lin 1 100", "not one point"),
    ("cdl_we=200n ", "", "no single cdl_we"),
    ("cdl_we=200n", "cdl_we=2o0n", "not a number"),
    ("xcell ce re we three_electrode_cell", "xcell ce re we dummy_cell", "0 three_electrode_cell"),
])
def test_garbled_deck_fails(old, new, message):
    assert old in DECK
    with pytest.raises(study.StudyError, match=message):
        study.bench(DECK.replace(old, new))


def test_deck_prints_the_operating_point_before_the_ac_and_the_phasors_after():
    lines = study.deck(DECK, NODES).splitlines()
    ac = lines.index("ac lin 1 100 100")
    assert lines[ac - 4:ac] == ["let study_isense = i(vwe)", "let study_rwe = @r.xcell.rwe[resistance]",
                                "let study_vcas = v(xdut.vcas)", "print study_isense study_rwe study_vcas"]
    assert lines[ac + 1] == "let study_supply_re = real(v(vdd))"
    assert "let study_vsd5_im = imag(v(vdd) - v(xdut.x2_mid))" in lines
    assert "let study_re_re = real(v(re) - v(we))" in lines
    printed = lines[ac + 11]
    assert printed.startswith("print study_supply_re study_supply_im study_out_re")
    assert sorted(printed.split()[1:]) == sorted(set(study.figure_names()) - {"psrr_db", *[
        f"study_{name}" for name in study.OPERATING]})
    assert lines[ac + 12] == "let gain_db = db(v(vout) / v(vdd))"
    assert lines[-3:] == ["print psrr_db", ".endc", ".end"]


def values(supply=(1.0, 0.0), out=(30e-9, 40e-9), cell=(0.0, 40e-9), re=(1e-3, 0.0), vsd5=(0.77, 0.0),
           isense=60e-6, rwe=10e3, vcas=6e-3):
    numbers = {"psrr_db": 51.2, "study_isense": isense, "study_rwe": rwe, "study_vcas": vcas}
    for name, (real, imaginary) in zip(study.PHASORS, (supply, out, cell, re, vsd5)):
        numbers |= {f"study_{name}_re": real, f"study_{name}_im": imaginary}
    return numbers


def test_arithmetic_against_a_hand_calculation():
    # 1 / 10 kOhm = 100 uS and 2 pi 100 Hz 200 nF = 125.66 uS give 160.60 uS; 1 mV/V through it is 160.60 nA/V
    found = study.analysis(values(), CONDITIONS)
    assert found["out_na"] == pytest.approx(50.0)
    assert found["cell_na"] == pytest.approx(40.0)
    assert found["mirror_na"] == pytest.approx(30.0)
    assert found["re_mv"] == pytest.approx(1.0)
    assert found["admittance_us"] == pytest.approx(160.60, abs=0.01)
    assert found["product_na"] == pytest.approx(160.60, abs=0.01)
    assert found["rwe_kohm"] == pytest.approx(10.0)
    assert found["vcas_mv"] == pytest.approx(6.0)
    assert found["vsd5_share"] == pytest.approx(0.77)
    assert found["isense_ua"] == pytest.approx(60.0)
    assert found["psrr_db"] == 51.2


def test_every_sensitivity_is_per_volt_of_the_supply():
    # a supply phasor of 2j halves every magnitude
    doubled = {name: (2 * value[0], 2 * value[1]) for name, value in
               {"out": (30e-9, 40e-9), "cell": (0.0, 40e-9), "re": (1e-3, 0.0), "vsd5": (0.77, 0.0)}.items()}
    rotated = {name: (-imaginary, real) for name, (real, imaginary) in doubled.items()}
    found = study.analysis(values(supply=(0.0, 2.0), **rotated), CONDITIONS)
    assert found["out_na"] == pytest.approx(50.0)
    assert found["mirror_na"] == pytest.approx(30.0)
    assert found["re_mv"] == pytest.approx(1.0)
    assert found["vsd5_share"] == pytest.approx(0.77)


def test_mirror_part_is_the_phasor_difference():
    # equal magnitudes at different phases: the mirror's part is not zero
    found = study.analysis(values(out=(40e-9, 0.0), cell=(0.0, 40e-9)), CONDITIONS)
    assert found["out_na"] == pytest.approx(found["cell_na"])
    assert found["mirror_na"] == pytest.approx(40.0 * math.sqrt(2))


@pytest.mark.parametrize("isense", [60e-6 * 1.0099, 60e-6 * 0.9901])
def test_sensor_current_within_one_percent_passes(isense):
    assert study.analysis(values(isense=isense), CONDITIONS)["isense_ua"] == pytest.approx(isense * 1e6)


@pytest.mark.parametrize("isense", [60e-6 * 1.0101, 60e-6 * 0.9899])
def test_sensor_current_just_past_one_percent_fails(isense):
    with pytest.raises(study.StudyError, match="sensor current"):
        study.analysis(values(isense=isense), CONDITIONS)


def test_silent_supply_fails():
    with pytest.raises(study.StudyError, match="no ac signal"):
        study.analysis(values(supply=(0.0, 0.0)), CONDITIONS)


@pytest.mark.parametrize("rwe", [0.0, -1e3])
def test_bad_r_we_fails(rwe):
    with pytest.raises(study.StudyError, match="R_WE"):
        study.analysis(values(rwe=rwe), CONDITIONS)


@pytest.mark.parametrize("name", ["study_vsd5_im", "study_vcas", "psrr_db"])
def test_missing_figure_fails(name):
    numbers = values()
    del numbers[name]
    with pytest.raises(study.StudyError, match=f"the run gave no {name}"):
        study.analysis(numbers, CONDITIONS)


def log(numbers):
    return "\n".join(f"{name} = {value:e}" for name, value in numbers.items())


def test_log_is_read_by_name():
    numbers = values()
    assert study.benches.figures(log(numbers), study.figure_names()) == pytest.approx(numbers)


@pytest.mark.parametrize("change", ["missing", "garbled", "twice"])
def test_bad_log_fails(change):
    text = log(values())
    if change == "missing":
        text = text.replace("study_cell_re", "study_cell_x")
    elif change == "garbled":
        text = text.replace("study_rwe = ", "study_rwe = 1.0e+04,")
    else:
        text += "\nstudy_out_im = 1e-9"
    with pytest.raises(study.benches.BenchError):
        study.benches.figures(text, study.figure_names())


def test_report_names_each_figure():
    text = study.report("tt", CONDITIONS, study.analysis(values(), CONDITIONS))
    assert text.splitlines()[0] == "tt, 60 uA at 100 Hz: psrr 51.20 dB, sensor current 60.00 uA"
    assert "output 50.0 nA/V = cell current 40.0 nA/V + mirror 30.0 nA/V" in text
    assert "V(RE) - V(WE) 1.000 mV/V; R_WE 10.000 kOhm parallel to 200 nF admits 160.6 uS; product 160.6 nA/V" in text
    assert text.splitlines()[-1] == "    vcas 6.0 mV dc; M5's Vsd takes 0.770 of the supply swing"


@pytest.mark.parametrize("arguments, message", [
    (["no_such_netlist.spice", "--corner", "tt"], "no file"),
    ([str(CASES / "mirror.spice"), "--corner", "tt,typical"], "no corner typical"),
])
def test_bad_input_fails_before_any_run(arguments, message, monkeypatch):
    monkeypatch.setattr(study, "run", no_run)
    with pytest.raises(study.StudyError, match=message):
        study.main(arguments + ["--deck", str(CASES / "deck.spice")])


def test_garbled_netlist_fails_before_any_run(monkeypatch, tmp_path):
    netlist = tmp_path / "potentiostat.spice"
    netlist.write_text(NETLIST.replace("X3 iout vcas x2_mid", "X3 iout vdd x2_mid"))
    monkeypatch.setattr(study, "run", no_run)
    with pytest.raises(study.StudyError, match="gate and source pairs"):
        study.main([str(netlist), "--deck", str(CASES / "deck.spice")])


def test_garbled_deck_fails_before_any_run(monkeypatch, tmp_path):
    deck = tmp_path / "psrr.spice"
    deck.write_text(DECK.replace("ac lin 1 100 100", "ac lin 5 10 1k"))
    monkeypatch.setattr(study, "run", no_run)
    with pytest.raises(study.StudyError, match="not one point"):
        study.main([str(CASES / "mirror.spice"), "--deck", str(deck)])


def test_missing_deck_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "run", no_run)
    with pytest.raises(study.StudyError, match="no file .*psrr.spice"):
        study.main([str(CASES / "mirror.spice"), "--deck", str(tmp_path / "psrr.spice")])


def no_run(*arguments):
    raise AssertionError("a simulation was started")
