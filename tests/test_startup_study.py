"""The netlist and deck edits of the start-up study script, on made-up netlists in the form of the
faulted extraction. The simulations themselves need the fault's extraction and are not run here."""
import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "startup"
NETLIST = (CASES / "chain.spice").read_text()
SHORTED = (CASES / "shorted_chain.spice").read_text()

loader = importlib.util.spec_from_file_location("startup_study", CASES / "study.py")
study = importlib.util.module_from_spec(loader)
loader.loader.exec_module(study)

DECK = "\n".join(["op", "let vre_op = v(re)", study.RUNS["fast"], study.RUNS["slow"], "* figures begin",
                  "* figures end"])
NODES = {"pd": "x1_pd", "na": "x1_na", "nr": "x1_nr", "pbias": "pbias", "vdd": "vdd", "vss": "vss"}
FILTER_LINES = [line for line in NETLIST.splitlines() if study.FILTER in line]


def capacitors(text):
    return {fields[0]: fields[1:] for fields in map(str.split, text.splitlines()) if fields and fields[0][0] == "C"}


def nets_of(text, name):
    return next(line.split()[1:] for line in text.splitlines() if line.split()[:1] == [name])


def test_nodes_found_from_the_devices():
    _, named, currents = study.variant(NETLIST, "extracted")
    assert named == NODES
    assert currents == ["m1", "mb", "pdna", "vddna"]


@pytest.mark.parametrize("flip", [False, True])
def test_nodes_found_with_the_filter_lines_reordered_and_their_ends_swapped(flip):
    lines = NETLIST.splitlines()
    positions = [index for index, line in enumerate(lines) if study.FILTER in line]
    for index, line in zip(positions, reversed(FILTER_LINES)):
        fields = line.split()
        if flip:
            fields[1], fields[2] = fields[2], fields[1]
        lines[index] = " ".join(fields)
    assert lines != NETLIST.splitlines()
    assert study.variant("\n".join(lines), "extracted")[1] == NODES


@pytest.mark.parametrize("spec, kept, currents", [
    ("extracted", ["Cw95", "Cw108", "Cw114", "Cw121"], ["m1", "mb", "pdna", "vddna"]),
    ("none", [], ["m1", "mb"]),
    ("pd-na", ["Cw121"], ["m1", "mb", "pdna"]),
    ("vdd-na", ["Cw108"], ["m1", "mb", "vddna"]),
])
def test_variant_keeps_its_capacitors(spec, kept, currents):
    text, _, probes = study.variant(NETLIST, spec)
    assert sorted(capacitors(text)) == sorted(kept)
    assert probes == currents


def test_probes_sit_on_m1_mb_and_the_end_away_from_na():
    text, _, _ = study.variant(NETLIST, "extracted")
    assert nets_of(text, "X0")[:3] == ["g4", "pbias", "study_m1"]
    assert nets_of(text, "X4")[:3] == ["study_mb", "x1_na", "x1_nr"]
    assert capacitors(text)["Cw121"] == ["x1_na", "study_pdna", "2.73241e-14"]
    assert capacitors(text)["Cw108"] == ["study_vddna", "x1_na", "1.13392e-14"]
    assert capacitors(text)["Cw95"] == ["pbias", "x1_pd", "5.46007e-15"]
    probes = text.splitlines()[-5:-1]
    assert probes == ["vstudy_m1 vdd study_m1 0", "vstudy_mb x1_pd study_mb 0", "vstudy_pdna x1_pd study_pdna 0",
                      "vstudy_vddna vdd study_vddna 0"]
    assert text.splitlines()[-1] == ".ends potentiostat"


@pytest.mark.parametrize("dropped, specs", [("Cw121", ["extracted", "pd-na"]), ("Cw108", ["extracted", "vdd-na"])])
def test_missing_capacitor_pair_fails(dropped, specs):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(dropped + " "))
    for spec in specs:
        with pytest.raises(study.StudyError, match="no wiring capacitor"):
            study.variant(text, spec)
    assert study.variant(text, "none")


@pytest.mark.parametrize("spec", ["rejoined", "extracted:none", "pd-vss"])
def test_unknown_variant_fails(spec):
    with pytest.raises(study.StudyError, match="no variant"):
        study.variant(NETLIST, spec)


@pytest.mark.parametrize("spec", study.VARIANTS)
def test_shorted_netlist_is_refused(spec):
    with pytest.raises(study.StudyError, match="X3, X4, X5, X6, X7, X8 end on vss.*short"):
        study.variant(SHORTED, spec)


def test_one_segment_on_vss_is_refused():
    text = NETLIST.replace("X113 net_27_86_n132_01 net_27_03_n160_81", "X113 net_27_86_n132_01 vss")
    with pytest.raises(study.StudyError, match="segments X113 end on vss"):
        study.variant(text, "none")


@pytest.mark.parametrize("old, new, message", [
    ("X122 net_26_2_n132_01 pbias", "X122 net_26_2_n132_01 net_26_2_n132_01", "both ends"),
    ("X122 net_26_2_n132_01 pbias", "X122 net_26_2_n132_01 pbias2", "0 RF segments end on pbias"),
    (".ends", f"X200 net_27_86_n132_01 net_9_9_n1_1 vss {study.FILTER} l=26.8\n.ends", "branches at net_27_86"),
    (".ends", f"X201 net_1_1_n1_1 net_2_2_n2_2 vss {study.FILTER} l=26.8\n.ends", "X201 lie off the chain"),
    ("X4 x1_pd x1_na x1_nr vss sky130_fd_pr__nfet_g5v0d10v5", "X4 x1_pd x1_na x1_nr vss nfet", "no single kit model"),
    ("X0 g4 pbias", "X0 g5 pbias", "0 p-channel devices drive g4"),
    (".ends", "X300 x1_pd x1_nr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4\n.ends", "2 n-channel devices drain"),
    ("X4 x1_pd", "X4 x1_pe", "0 n-channel devices drain"),
    ("X6 x1_pd x1_pd", "X6 x1_pd x1_na", "diode-connected"),
    ("Cw95 pbias x1_pd 5.46007e-15", "Cw95 pbias x1_pd", "capacitor line without"),
    (".ends potentiostat", "", ".ends"),
])
def test_garbled_netlist_fails(old, new, message):
    assert old in NETLIST
    with pytest.raises(study.StudyError, match=message):
        study.variant(NETLIST.replace(old, new), "extracted")


def test_netlist_without_the_filter_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if study.FILTER not in line)
    with pytest.raises(study.StudyError, match="no sky130_fd_pr__res_xhigh_po_0p35 segment"):
        study.variant(text, "extracted")


def test_empty_netlist_fails():
    with pytest.raises(study.StudyError, match="no kit device"):
        study.variant("", "extracted")


def test_deck_prints_the_probes_after_each_run():
    _, named, currents = study.variant(NETLIST, "extracted")
    lines = study.deck(DECK, named, currents).splitlines()
    fast = lines.index(study.RUNS["fast"])
    assert lines[fast + 1] == "meas tran study_fast_pd_v find v(xdut.x1_pd) at=1e-06"
    assert "meas tran study_slow_pdna_i find i(v.xdut.vstudy_pdna) at=0.002" in lines
    assert "meas tran study_fast_vddna_i find i(v.xdut.vstudy_vddna) at=1e-06" in lines
    assert lines[-1].startswith("print study_fast_ms")


@pytest.mark.parametrize("line", ["op", study.RUNS["slow"], "* figures end"])
def test_deck_without_a_marker_line_fails(line):
    with pytest.raises(study.StudyError, match="exactly one line"):
        study.deck(DECK.replace(line, ""), {node: node for node in study.NODES}, [])


def test_deck_with_a_marker_line_twice_fails():
    with pytest.raises(study.StudyError, match="exactly one line"):
        study.deck(DECK + "\n" + study.RUNS["fast"], {node: node for node in study.NODES}, [])


def values(fast_off, slow_off):
    numbers = {name: 0.0 for name in study.figure_names(["m1"])}
    numbers.update(study_fast_ms=1.25, study_slow_ms=0.5, study_fast_off_mv=fast_off, study_slow_off_mv=slow_off)
    return numbers


@pytest.mark.parametrize("fast_off, slow_off, expected", [
    (10.0, 0.1, "1 us 1.25 ms, 10 ms 0.50 ms"),
    (10.1, 0.1, "1 us stays 10.1 mV off, 10 ms 0.50 ms"),
    (0.1, 10.1, "1 us 1.25 ms, 10 ms stays 10.1 mV off"),
])
def test_a_ramp_past_the_band_is_reported_off(fast_off, slow_off, expected):
    assert f": {expected}," in study.report("tt", "extracted", values(fast_off, slow_off), ["m1"])


def test_report_without_a_figure_fails():
    numbers = values(0.1, 0.1)
    del numbers["study_slow_m1_i"]
    with pytest.raises(KeyError):
        study.report("tt", "extracted", numbers, ["m1"])


@pytest.mark.parametrize("arguments, message", [
    (["no_such_netlist.spice", "--corner", "tt"], "no file"),
    ([str(CASES / "chain.spice"), "--corner", "tt,typical"], "no corner typical"),
    ([str(CASES / "shorted_chain.spice"), "--corner", "tt"], "short"),
    ([str(CASES / "chain.spice"), "--corner", "tt", "--variant", "none", "rejoined"], "no variant rejoined"),
])
def test_bad_input_fails_before_any_run(arguments, message, monkeypatch, tmp_path):
    deck = tmp_path / "startup.spice"
    deck.write_text(DECK)
    monkeypatch.setattr(study, "DECK", deck)

    def no_run(*arguments):
        raise AssertionError("a simulation was started")

    monkeypatch.setattr(study, "run", no_run)
    with pytest.raises(study.StudyError, match=message):
        study.main(arguments)


def test_missing_deck_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "DECK", tmp_path / "startup.spice")
    with pytest.raises(study.StudyError, match="no file .*startup.spice"):
        study.main([str(CASES / "chain.spice"), "--corner", "tt"])
