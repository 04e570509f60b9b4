"""The netlist and deck edits of the start-up study script, on a made-up netlist in the form of the
faulted extraction. The simulations themselves need the fault's extraction and are not run here."""
import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "startup"
NETLIST = (CASES / "faulted_chain.spice").read_text()

loader = importlib.util.spec_from_file_location("startup_study", CASES / "study.py")
study = importlib.util.module_from_spec(loader)
loader.loader.exec_module(study)

DECK = "\n".join(["op", "let vre_op = v(re)", study.RUNS["fast"], study.RUNS["slow"], "* figures begin",
                  "* figures end"])


def segment_ends(text):
    """{segment: set of its two ends} of the filter segments."""
    return {fields[0]: set(fields[1:3]) for fields in map(str.split, text.splitlines())
            if study.FILTER in fields}


def joints(text):
    """{joint: set of the chain nodes that it joins}."""
    found = {}
    for ends in segment_ends(text).values():
        joint = next(net for net in ends if net.startswith("study_joint"))
        found.setdefault(joint, set()).update(ends - {joint})
    return found


CHAIN = {"study_joint1": {"pd", "net_25_0_n1_0"}, "study_joint2": {"net_25_0_n1_0", "net_20_5_n1_0"},
         "study_joint3": {"net_20_5_n1_0", "pb"}}


def test_rejoined_joints_follow_the_chain_from_pd():
    text, named, currents = study.variant(NETLIST, "rejoined")
    assert joints(text) == CHAIN
    assert all("vss" not in ends for ends in segment_ends(text).values())
    assert (named["pd"], named["na"], named["nr"], named["pbias"]) == ("pd", "na", "nr", "pb")
    assert currents == ["m1", "mb", "cap"]


def test_rejoined_chain_in_either_order_of_the_lines():
    lines = NETLIST.splitlines()
    segments = [index for index, line in enumerate(lines) if study.FILTER in line]
    reordered = list(lines)
    for index, line in zip(segments, reversed([lines[index] for index in segments])):
        reordered[index] = line
    assert reordered != lines
    assert joints(study.variant("\n".join(reordered), "rejoined")[0]) == CHAIN


def test_extracted_keeps_the_joints_on_vss_and_probes_the_pd_segment():
    text, _, currents = study.variant(NETLIST, "extracted:none")
    ends = segment_ends(text)
    assert ends["X3"] == {"study_leg", "pd"}
    assert all("vss" in value for name, value in ends.items() if name != "X3")
    assert currents == ["m1", "mb", "leg"]
    assert not [line for line in text.splitlines() if line.startswith("Cw")]


def test_kept_capacitor_pair_alone():
    text, _, currents = study.variant(NETLIST, "rejoined:na-vdd")
    assert [line.split()[0] for line in text.splitlines() if line.startswith("Cw")] == ["Cw1"]
    assert "cap" not in currents


def test_missing_capacitor_pair_fails():
    with pytest.raises(study.StudyError, match="no wiring capacitor"):
        study.variant(NETLIST, "rejoined:nr-vdd")


@pytest.mark.parametrize("spec", ["joined", "rejoined:pd-x"])
def test_unknown_variant_fails(spec):
    with pytest.raises(study.StudyError):
        study.variant(NETLIST, spec)


@pytest.mark.parametrize("old, new, message", [
    ("X3 vss pd vss", "X3 pd net_25_0_n1_0 vss", "does not run from vss"),
    ("X8 vss pb vss", "X8 vss vss vss", "does not run from vss"),
    ("X1 pd na nr vss sky130_fd_pr__nfet_g5v0d10v5", "X1 pd na nr vss nfet", "no single kit model"),
    ("net_20_5_n1_0", "mid", "no position"),
    (".ends potentiostat", "", ".ends"),
    ("X0 g4 pb", "X0 g5 pb", "drive g4"),
])
def test_garbled_netlist_fails(old, new, message):
    assert old in NETLIST
    with pytest.raises(study.StudyError, match=message):
        study.variant(NETLIST.replace(old, new), "rejoined")


def test_healthy_filter_fails():
    healthy = "\n".join(line for line in NETLIST.splitlines() if study.FILTER not in line)
    with pytest.raises(study.StudyError, match="not the faulted extraction"):
        study.variant(healthy, "extracted")


def test_deck_prints_the_probes_after_each_run():
    _, named, currents = study.variant(NETLIST, "extracted")
    lines = study.deck(DECK, named, currents).splitlines()
    fast = lines.index(study.RUNS["fast"])
    assert lines[fast + 1] == "meas tran study_fast_pd_v find v(xdut.pd) at=1e-06"
    assert "meas tran study_slow_leg_i find i(v.xdut.vstudy_leg) at=0.002" in lines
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


@pytest.mark.parametrize("arguments, message", [
    (["no_such_netlist.spice", "--corner", "tt"], "no file"),
    ([str(CASES / "faulted_chain.spice"), "--corner", "tt,typical"], "no corner typical"),
])
def test_missing_input_fails_before_any_run(arguments, message):
    with pytest.raises(study.StudyError, match=message):
        study.main(arguments)
