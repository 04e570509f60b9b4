import pytest

from gamut import rcstudy

NETLIST = """.subckt potentiostat vdd vss re ce iout vout
X4 g4__a1 re__b2 vss__label2xt69 vss__label2xt67 sky130_fd_pr__nfet_g5v0d10v5 w=26 l=5
X5 g4__a3 re__b4 vss__label2xt70 vss__label2xt67 sky130_fd_pr__nfet_g5v0d10v5 w=26 l=5
X6 in__a1 g4__a2 ce__a1 vss__label2xt67 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=1
X7 vout__a1 net_1 vss__x sky130_fd_pr__res_high_po_1p41 l=30.72
X8 net_1 vss__label2xt90 vss__x sky130_fd_pr__res_high_po_1p41 l=30.72
R1 vss__label2xt69 vss 0.5
.ends
"""


def test_config_sets_rc_once():
    text = rcstudy.config('include = "x"\n\n[library]\ncells = ["a"]\n')
    assert text.count('parasitics = "rc"') == 1 and text.index("[library]") < text.index("parasitics")
    with pytest.raises(rcstudy.StudyError, match="already"):
        rcstudy.config(text)
    with pytest.raises(rcstudy.StudyError, match="library"):
        rcstudy.config('include = "x"\n')


def test_terminals_find_m2_sources_and_rl_vss_end():
    sources, end = rcstudy.terminals(NETLIST)
    assert sources == ["vss__label2xt69", "vss__label2xt70"] and end == "vss__label2xt90"


@pytest.mark.parametrize("edit, word", [(("re__b2", "in__b2"), None), (("vss__label2xt90", "net_2"), "RL"),
                                        (("vss__label2xt70 vss__label2xt67", "ce__a vss__label2xt67"), "not on vss")])
def test_missing_or_misplaced_terminal_fails(edit, word):
    text = NETLIST.replace(*edit)
    if word is None:
        text = text.replace("re__b4", "in__b4")
        word = "no M2"
    with pytest.raises(rcstudy.StudyError, match=word):
        rcstudy.terminals(text)


def test_sources_by_hand_and_a_missing_probe_fails():
    log = "vre = 0.64\nvout = 0.87\niout = 6e-5\nsensor = 6e-5\nm2_0 = 0.001\nm2_1 = 0.0013\nrl_end = 0.0033\n"
    found = rcstudy.read_sources(log, 60e-6, 2)
    assert found == pytest.approx({"m2_mean_mv": 1.15, "m2_max_mv": 1.3, "rl_end_mv": 3.3})
    with pytest.raises(Exception, match="m2_1"):
        rcstudy.read_sources(log.replace("m2_1 = 0.0013\n", ""), 60e-6, 2)


def test_pairs_match_by_row_and_place_at_the_corners_only():
    c_only = [{"row": "psrr", "where": "tt", "value": 67.4}, {"row": "psrr", "where": "ff_hot_high", "value": 63.8},
              {"row": "loop", "where": "ss_cold_low cdl_we=20n", "value": 69.2}]
    rc = [{"row": "loop", "where": "ss_cold_low cdl_we=20n", "value": 68.0}, {"row": "psrr", "where": "tt", "value": 67.0}]
    assert rcstudy.pairs(c_only, rc, ["tt", "ss_cold_low"]) == [["psrr", "tt", 67.4, 67.0],
                                                               ["loop", "ss_cold_low cdl_we=20n", 69.2, 68.0]]
    with pytest.raises(rcstudy.StudyError, match="no psrr"):
        rcstudy.pairs(c_only, rc[:1], ["tt"])
    with pytest.raises(rcstudy.StudyError, match="no reading"):
        rcstudy.pairs(c_only, rc, ["ff_cold_low"])


def test_unmeasured_rows_are_read_and_kept_as_no_value():
    text = ("row gain_error, met: 0.08 % (at most 2) at tt\n"
            "row phase_margin, not measured: 6 of 6 runs gave no value: at tt, no line 'pm_deg = number'\n")
    missing = rcstudy.unmeasured(text)
    assert list(missing) == ["phase_margin"] and "6 of 6" in missing["phase_margin"]
    c_only = [{"row": "phase_margin", "where": "tt cdl_we=20n", "value": 61.8},
              {"row": "psrr", "where": "tt", "value": 67.4}]
    rc = [{"row": "psrr", "where": "tt", "value": 67.1}]
    assert rcstudy.pairs(c_only, rc, ["tt"], missing) == [["phase_margin", "tt cdl_we=20n", 61.8, None],
                                                          ["psrr", "tt", 67.4, 67.1]]
    with pytest.raises(rcstudy.StudyError, match="no phase_margin"):
        rcstudy.pairs(c_only, rc, ["tt"])


def test_two_readings_at_one_place_pair_in_order():
    where = "tt isense=6u vdd=2.7, 3sigma of 40 samples"
    c_only = [{"row": "gain_mismatch", "where": where, "value": -1.35}, {"row": "gain_mismatch", "where": where, "value": 1.29}]
    rc = [{"row": "gain_mismatch", "where": where, "value": -1.33}, {"row": "gain_mismatch", "where": where, "value": 1.286}]
    assert [pair[3] for pair in rcstudy.pairs(c_only, rc, ["tt"])] == [-1.33, 1.286]
    with pytest.raises(rcstudy.StudyError, match="fewer readings"):
        rcstudy.pairs(c_only, rc[:1], ["tt"])
