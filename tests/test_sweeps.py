"""The reported benches of make sweeps. The figure lines of the tempco, margin_rre and dummy_cell decks
are taken from the generated decks, between '* figures begin' and '* figures end', and run on made-up
vectors, and the dummy_cell deck runs whole on a stand-in potentiostat from tests/cases/benches."""
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

from deck_lines import block, ngspice
from gamut import benches, spice, sweeps

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "build" / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
CORNERS = {corner.name: corner for corner in spice.corners()}
RESISTANCES = [1e3 * kohm for kohm in sweeps.R_RE_KOHM]


def compose(name, values):
    # compose reads "-40 -15" as one expression, so each value stands in parentheses
    return f"compose {name} values " + " ".join(f"({value:.12g})" for value in values)


def run_figures(tmp_path, bench, vectors, names):
    lines = [f"* figure lines of the {bench} deck on made-up vectors", ".control"]
    lines += [compose(name, values) for name, values in vectors.items()]
    lines += block(DECKS / f"{bench}.spice") + [f"print {name}" for name in names] + [".endc", ".end"]
    return ngspice(tmp_path, "\n".join(lines) + "\n", "figures.sp")


# the tempco deck's figure lines

def test_slope_is_the_least_squares_line_through_every_point(tmp_path):
    wiggle = [-2e-3, 0.5e-3, -0.3e-3, 0.0, 0.4e-3, 2e-3]
    vre = [0.700 - 1.8e-3 * (celsius - 27) + error for celsius, error in zip(sweeps.TEMPERATURES, wiggle)]
    log = run_figures(tmp_path, "tempco", {"temperatures": sweeps.TEMPERATURES, "vre_pts": vre}, sweeps.TEMPCO)
    values = benches.figures(log, sweeps.TEMPCO)
    by_hand = 1e6 * statistics.linear_regression(sweeps.TEMPERATURES, vre).slope
    ends = 1e6 * (vre[-1] - vre[0]) / (sweeps.TEMPERATURES[-1] - sweeps.TEMPERATURES[0])
    assert values["tc_uv_per_c"] == pytest.approx(by_hand, rel=1e-5)
    assert abs(by_hand - ends) > 5
    assert values["potential_mv"] == values["vre_27_mv"] == pytest.approx(700.0, rel=1e-9)
    assert [values[sweeps.temperature_name(celsius)] for celsius in sweeps.TEMPERATURES] == pytest.approx(
        [1e3 * v for v in vre], rel=1e-9)


# the margin_rre deck's figure lines

def margins(tmp_path, low, high):
    return run_figures(tmp_path, "margin_rre", {"resistances": RESISTANCES, "pm_6u_pts": low, "pm_60u_pts": high},
                       sweeps.MARGIN)


FALLING = [70.0, 68.0, 60.0, 50.0, 40.0, 35.0, 30.0]


def test_largest_r_re_is_interpolated_between_the_points_around_45(tmp_path):
    values = benches.figures(margins(tmp_path, FALLING, [m + 5 for m in FALLING]), sweeps.MARGIN)
    # 50 degrees at 10 kOhm and 40 at 20 kOhm cross 45 halfway
    assert values["largest_r_re_kohm"] == pytest.approx(15.0, rel=1e-9)
    assert [values[f"pm_{kohm}k_deg"] for kohm in sweeps.R_RE_KOHM] == pytest.approx(FALLING)


@pytest.mark.parametrize("swap", [False, True])
def test_smaller_margin_of_the_two_currents_in_either_order(tmp_path, swap):
    low = [70.0, 66.0, 62.0, 46.0, 40.0, 36.0, 30.0]
    high = [72.0, 68.0, 60.0, 48.0, 42.0, 35.0, 31.0]
    if swap:
        low, high = high, low
    values = benches.figures(margins(tmp_path, low, high), sweeps.MARGIN)
    assert [values[f"pm_{kohm}k_deg"] for kohm in sweeps.R_RE_KOHM] == pytest.approx([70, 66, 60, 46, 40, 35, 30])
    # 46 degrees at 10 kOhm and 40 at 20 kOhm cross 45 a sixth of the way
    assert values["largest_r_re_kohm"] == pytest.approx(10 + 10 / 6, rel=1e-6)


def test_margin_that_never_falls_under_45_gives_the_end_of_the_sweep(tmp_path):
    steady = [80.0, 75.0, 70.0, 60.0, 52.0, 48.0, 45.0]
    values = benches.figures(margins(tmp_path, steady, steady), sweeps.MARGIN)
    assert values["largest_r_re_kohm"] == 50


STEADY = [80.0, 75.0, 70.0, 60.0, 52.0, 48.0]


# last point at 45 and just under

@pytest.mark.parametrize("last, largest", [(45.0, 50.0), (44.99, 30 + 20 * 3 / 3.01)])
@pytest.mark.parametrize("swap", [False, True])
def test_last_point_just_under_45_moves_the_largest_r_re(tmp_path, last, largest, swap):
    low, high = STEADY + [last], STEADY + [45.5]
    if swap:
        low, high = high, low
    values = benches.figures(margins(tmp_path, low, high), sweeps.MARGIN)
    assert values["pm_50k_deg"] == pytest.approx(last, abs=1e-9)
    assert values["largest_r_re_kohm"] == pytest.approx(largest, rel=1e-6)


def test_first_fall_under_45_counts_when_the_margin_recovers(tmp_path):
    dip = [70.0, 40.0, 50.0, 60.0, 60.0, 60.0, 60.0]
    values = benches.figures(margins(tmp_path, dip, dip), sweeps.MARGIN)
    assert values["largest_r_re_kohm"] == pytest.approx(1 + 25 / 30, rel=1e-6)


def test_margin_under_45_at_the_smallest_r_re_gives_no_figure(tmp_path):
    log = margins(tmp_path, [44.0] + FALLING[1:], FALLING)
    with pytest.raises(benches.BenchError, match="largest_r_re_kohm"):
        benches.figures(log, sweeps.MARGIN)


# the dummy_cell deck

CELL_OHMS = 10e3
HELD_GAIN = 1e4


def held(r_we):
    # the stand-in drives CE to 0.7 V + 1e4 x (0.7 V - V(RE)), and CE carries V(RE) / R_WE through
    # the 10 kOhm to RE, so V(RE) x (1 + 10 kOhm / R_WE + 1e4) = 0.7 V x (1 + 1e4)
    return 0.7 * (1 + HELD_GAIN) / (1 + CELL_OHMS / r_we + HELD_GAIN)


@pytest.mark.parametrize("gain, extra", [(1.0, 0.0), (1.0, 0.5e-9), (1.1, -0.3e-9)])
def test_dummy_cell_offset_by_hand(tmp_path, gain, extra):
    log = benches.plain_run(DECKS / "dummy_cell.spice", CORNERS["tt"], tmp_path, CASES / "offset_mirror.spice",
                            params={"gain": gain, "extra": extra})
    values = benches.figures(log, sweeps.DUMMY)
    # an ideal mirror reads 0.7 nA at 1 GOhm and no offset; 0.5 nA more reads 1.2 and 0.5 nA;
    # a gain of 1.1 less 0.3 nA reads 0.47 and -0.23 nA
    assert values["iout_1g_na"] == pytest.approx(1e9 * (gain * held(1e9) / 1e9 + extra), abs=1e-4)
    assert values["offset_na"] == pytest.approx(1e9 * ((gain - 1) * held(1e9) / 1e9 + extra), abs=1e-4)
    for kohm in sweeps.R_WE_KOHM:
        vre, current = held(1e3 * kohm), held(1e3 * kohm) / (1e3 * kohm)
        assert values[f"vre_{kohm}k_mv"] == pytest.approx(1e3 * vre, rel=1e-6)
        assert values[f"expected_{kohm}k_ua"] == pytest.approx(1e6 * current, rel=1e-6)
        assert values[f"iout_{kohm}k_ua"] == pytest.approx(1e6 * (gain * current + extra), rel=1e-6)
        assert values[f"ratio_{kohm}k"] == pytest.approx(gain + extra / current, rel=1e-6)


def test_offset_takes_r_we_as_the_run_used_it(tmp_path):
    # the run is made to have used 500 MOhm for the nominal 1 GOhm: 2 nA less 0.69 V / 500 MOhm is
    # 0.62 nA, where the nominal load would give 1.31 nA
    vectors = {"loads": [1e4, 1e5, 1e9], "rwe_pts": [1e4, 1e5, 5e8], "vre_pts": [0.68, 0.685, 0.69],
               "iout_pts": [68e-6, 6.9e-6, 2e-9]}
    values = benches.figures(run_figures(tmp_path, "dummy_cell", vectors, sweeps.DUMMY), sweeps.DUMMY)
    assert values["iout_1g_na"] == pytest.approx(2.0, rel=1e-6)
    assert values["offset_na"] == pytest.approx(0.62, rel=1e-6)
    assert values["ratio_100k"] == pytest.approx(6.9e-6 / (0.685 / 1e5), rel=1e-6)


def test_margin_rre_reads_the_phase_as_the_loop_bench_does():
    refinement = ("* refinement begins", "* refinement ends")
    own = [line.strip() for line in block(DECKS / "margin_rre.spice", *refinement)]
    assert own == [line.strip() for line in block(DECKS / "loop.spice", *refinement)]
    text = (DECKS / "margin_rre.spice").read_text()
    lines = {line.strip() for line in text.splitlines()}
    loop = {line.strip() for line in block(DECKS / "loop.spice")}
    for line in ["let margin = 180 + 180 / pi * cph(t)", "if vecmax(abs(margin[1, npts - 1] - margin[0, npts - 2])) > 90",
                 "if crossing > 180", "let crossing = crossing - 360 * ceil((crossing - 180) / 360)"]:
        assert line in lines and line in loop, line
    assert "between two points in $&steep_runs runs, so no figure is written" in text


# gamut.sweeps itself

UNDER_45 = "the margin is under 45 degrees already at the smallest R_RE, so no figure is written"


def fake_logs(drop=None, garble=None, echo=""):
    logs = {}
    for bench, corner, _ in sweeps.jobs():
        lines = [f"{name} = {'1.2.3' if (bench, name) == garble else f'{index + 0.5:.6e}'}"
                 for index, name in enumerate(sweeps.FIGURES[bench]) if (bench, name) != drop]
        logs[bench, corner.name] = echo + "\n".join(lines) + "\n"
    return logs


def test_figures_are_the_datasheet_variables():
    sheet = benches.datasheet()
    for bench, names in sweeps.FIGURES.items():
        assert sorted(names) == sorted(sheet[bench]["variables"]), bench


def test_runs_and_their_corners():
    found = [(bench, corner, params) for bench, corner, params in sweeps.jobs()]
    assert [(bench, corner.process, corner.vdd, corner.temp, corner.res, corner.cap) for bench, corner, _ in found[:3]] == [
        ("tempco", process, 3.3, 27, "typ", "typ") for process in ("tt", "ss", "ff")]
    assert found[3:6] == [("margin_rre", CORNERS[name], {"cdl_we": "20n"}) for name in ("tt", "ss_cold_low", "ff_hot_high")]
    assert found[6] == ("dummy_cell", CORNERS["tt"], {})


def test_json_of_the_sweeps():
    result = sweeps.collect(fake_logs(), "build/extraction/layout/netlists/potentiostat.spice")
    assert list(result) == ["command", "netlist", "tempco", "margin_rre", "dummy_cell"]
    assert result["command"] == "make sweeps"
    assert result["netlist"] == "build/extraction/layout/netlists/potentiostat.spice"
    assert list(result["tempco"]) == ["tt", "ss", "ff"]
    assert result["tempco"]["ss"] == {"temperature_c": [-40, -15, 10, 27, 60, 85],
                                      "potential_mv": [2.5, 3.5, 4.5, 5.5, 6.5, 7.5], "tc_uv_per_c": 0.5}
    assert result["margin_rre"] == {"corner": "ff_hot_high", "cdl_we": "20n", "r_re_kohm": [1, 2, 5, 10, 20, 30, 50],
                                    "pm_deg": [1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5], "largest_r_re_kohm": 0.5,
                                    "largest_by_corner": {"tt": 0.5, "ss_cold_low": 0.5, "ff_hot_high": 0.5}}
    dummy = result["dummy_cell"]
    assert dummy["corner"] == "tt" and dummy["iout_1g_na"] == 0.5 and dummy["offset_na"] == 1.5
    assert dummy["points"] == [{"r_we_kohm": 10, "vre_mv": 2.5, "expected_ua": 3.5, "iout_ua": 4.5, "ratio": 5.5},
                               {"r_we_kohm": 100, "vre_mv": 6.5, "expected_ua": 7.5, "iout_ua": 8.5, "ratio": 9.5}]


@pytest.mark.parametrize("logs, reason", [
    (fake_logs(drop=("margin_rre", "largest_r_re_kohm")), "margin_rre at tt: .*largest_r_re_kohm"),
    (fake_logs(garble=("tempco", "vre_m15_mv")), "tempco at tt: .*vre_m15_mv"),
    (fake_logs(drop=("dummy_cell", "offset_na")), "dummy_cell at tt: .*offset_na"),
    (fake_logs(garble=("dummy_cell", "offset_na")), "dummy_cell at tt: .*offset_na"),
    (fake_logs(drop=("dummy_cell", "iout_1g_na")), "dummy_cell at tt: .*iout_1g_na"),
    (fake_logs(garble=("dummy_cell", "iout_1g_na")), "dummy_cell at tt: .*iout_1g_na"),
    (fake_logs(drop=("margin_rre", "largest_r_re_kohm"), echo=UNDER_45 + "\n"), f"margin_rre at tt: {UNDER_45}")])
def test_missing_or_garbled_figure_fails_naming_the_deck(logs, reason):
    with pytest.raises(sweeps.SweepsError, match=reason):
        sweeps.collect(logs, "x.spice")


def test_missing_netlist_fails_the_command(tmp_path):
    done = subprocess.run([sys.executable, "-m", "gamut.sweeps", "--netlist", str(tmp_path / "absent.spice"),
                           "--out", str(tmp_path / "sweeps.json")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "no netlist" in done.stderr
    assert not (tmp_path / "sweeps.json").exists()


# the decks on the schematic at tt

def test_dummy_cell_by_hand(tmp_path):
    values = benches.figures(benches.plain_run(DECKS / "dummy_cell.spice", CORNERS["tt"], tmp_path), sweeps.DUMMY)
    for kohm in sweeps.R_WE_KOHM:
        vre, expected, iout = values[f"vre_{kohm}k_mv"], values[f"expected_{kohm}k_ua"], values[f"iout_{kohm}k_ua"]
        assert expected == pytest.approx(vre / kohm, rel=1e-6)
        assert values[f"ratio_{kohm}k"] == pytest.approx(iout / expected, rel=1e-6)
        assert 0.95 < values[f"ratio_{kohm}k"] < 1.05
    assert 0 < values["iout_1g_na"] < 0.01 * 1e3 * values["expected_10k_ua"]
    # V(RE) at 1 GOhm sits within a few mV of its value at 100 kOhm, and V / 1 GOhm in nA is V
    assert values["iout_1g_na"] - values["offset_na"] == pytest.approx(1e-3 * values["vre_100k_mv"], rel=0.01)


def test_temperature_set_inside_the_deck_against_runs_at_that_temperature(tmp_path):
    values = benches.figures(benches.plain_run(DECKS / "tempco.spice", CORNERS["tt"], tmp_path / "tempco"), sweeps.TEMPCO)
    # a second simulation: the mismatch deck at 30 uA without mismatch, its temperature set by .temp
    for celsius in (-40, 85):
        corner = spice.Corner(f"tt_{celsius}", "tt", 3.3, celsius)
        log = benches.plain_run(DECKS / "mismatch.spice", corner, tmp_path / corner.name, params={"isense": "30u"})
        at_temperature = benches.figures(log, ["potential_mv"])["potential_mv"]
        assert values[sweeps.temperature_name(celsius)] == pytest.approx(at_temperature, abs=0.01)


def test_margin_at_5_kohm_is_the_loop_bench_margin(tmp_path):
    values = benches.figures(benches.plain_run(DECKS / "margin_rre.spice", CORNERS["tt"], tmp_path / "margin"), sweeps.MARGIN)
    loop = benches.figures(benches.plain_run(DECKS / "loop.spice", CORNERS["tt"], tmp_path / "loop",
                                             params={"cdl_we": "20n", "r_re": "5k"}), ["pm_deg"])
    assert values["pm_5k_deg"] == pytest.approx(loop["pm_deg"], abs=0.01)
