"""The mismatch deck against the dc deck and a stand-in, and the statistics of make mc."""
import math
from pathlib import Path

import pytest
import yaml

from gamut import benches, mc
from gamut.spice import corners

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "build" / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
TYPICAL = next(corner for corner in corners() if corner.name == "tt")
FIGURES = ["gain_pct", "potential_mv"]


# the deck

def test_gain_at_30_ua_against_the_dc_deck(tmp_path):
    # a second simulation: with no mismatch the signed deviation is the dc deck's at 30 uA, sign and all
    values = benches.figures(benches.plain_run(DECKS / "mismatch.spice", TYPICAL, tmp_path / "mismatch",
                                               params={"isense": "30u"}), FIGURES)
    dc = benches.sim("tt", out=DECKS, only=["dc"])["dc"]
    by_hand = 100 * (dc["iout_30u_ua"] / dc["isense_30u_ua"] - 1)
    assert values["gain_pct"] == pytest.approx(by_hand, abs=0.01)
    assert values["gain_pct"] < 0
    assert values["potential_mv"] == pytest.approx(dc["potential_mv"], abs=0.05)


def test_current_that_cannot_reach_its_target_prints_no_figure(tmp_path):
    # a 10 mV counter drive cannot push 6 uA through the cell's 2.4 kOhm and R_WE
    log = benches.plain_run(DECKS / "mismatch.spice", TYPICAL, tmp_path, CASES / "clamped_counter.spice",
                            params={"clamp": 0.01})
    assert "missed its target" in log
    with pytest.raises(benches.BenchError, match="gain_pct"):
        benches.figures(log, FIGURES)


def test_typical_sheet_keeps_a_few_iterations(tmp_path):
    sheet = yaml.safe_load(benches.typical_sheet(out=tmp_path).read_text())
    iterations = sheet["parameters"]["mismatch"]["conditions"]["iterations"]
    assert iterations["maximum"] - iterations["minimum"] + 1 == benches.TYPICAL_ITERATIONS
    assert sheet["parameters"]["mismatch"]["conditions"]["isense"]["typical"] == "6u"
    assert "enumerate" not in sheet["parameters"]["mismatch"]["conditions"]["isense"]


def test_cace_samples_must_all_be_there(tmp_path):
    for index in range(3):
        data = tmp_path / "RUN_1" / "parameters" / "mismatch" / "run_0" / f"run_{index}"
        data.mkdir(parents=True)
        (data / "mismatch_0.data").write_text(f"{0.1 * index} 685.0\n")
    assert [sample["gain_pct"] for sample in benches.cace_samples(tmp_path, "mismatch", 3)] == [0.0, 0.1, 0.2]
    with pytest.raises(benches.BenchError, match="3 CACE data files"):
        benches.cace_samples(tmp_path, "mismatch", 4)
    (data / "mismatch_0.data").write_text("0.2\n")
    with pytest.raises(benches.BenchError, match="not one number"):
        benches.cace_samples(tmp_path, "mismatch", 3)


# the statistics

@pytest.mark.parametrize("probability, dof, table", [(0.05, 39, 25.695), (0.025, 39, 23.654), (0.975, 39, 58.120),
                                                     (0.95, 1, 3.841), (0.05, 4, 0.711), (0.05, 299, 259.95)])
def test_chi_square_quantiles_against_the_table(probability, dof, table):
    assert mc.chi2_quantile(probability, dof) == pytest.approx(table, abs=0.005)


def test_forty_samples_give_sigma_within_0_78_to_1_22():
    low, high = (math.sqrt(mc.chi2_quantile(p, 39) / 39) for p in (0.025, 0.975))
    assert (round(low, 2), round(high, 2)) == (0.78, 1.22)


def test_summary_by_hand():
    stats = mc.summarize([1.0, 2.0, 3.0, 4.0, 5.0])
    sigma = math.sqrt(2.5)
    assert stats["mean"] == 3.0 and stats["sigma"] == pytest.approx(sigma)
    assert (stats["low"], stats["high"]) == pytest.approx((3 - 3 * sigma, 3 + 3 * sigma))
    # chi2(0.05, 4) = 0.7107, so the upper bound is sigma sqrt(4 / 0.7107)
    assert stats["sigma_upper"] == pytest.approx(sigma * math.sqrt(4 / 0.7107), rel=1e-3)
    assert stats["high_upper"] == pytest.approx(3 + 3 * stats["sigma_upper"])


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_too_few_or_garbled_samples_fail(values):
    with pytest.raises(mc.MonteCarloError):
        mc.summarize(values)


def verdict(stats):
    text = mc.table({"6u": stats}, -3, 3, "make mc")
    return text.strip().splitlines()[-2].split("|")[-2].strip()


def stats_with(low, high, low_upper, high_upper):
    return {"samples": 40, "mean": (low + high) / 2, "sigma": (high - low) / 6, "low": low, "high": high,
            "sigma_upper": (high_upper - low_upper) / 6, "low_upper": low_upper, "high_upper": high_upper}


@pytest.mark.parametrize("low_upper, high_upper", [(-2.0, 3.001), (-3.001, 2.0)])
def test_upper_sigma_just_past_either_bound_is_not_within(low_upper, high_upper):
    assert verdict(stats_with(-1.5, 1.5, low_upper, high_upper)) == "at the sample sigma only"
    assert verdict(stats_with(-1.5, 1.5, max(low_upper, -2.999), min(high_upper, 2.999))) == "yes"


@pytest.mark.parametrize("low, high", [(-1.0, 3.001), (-3.001, 1.0)])
def test_sample_sigma_just_past_either_bound_is_not_within(low, high):
    assert verdict(stats_with(low, high, low - 0.5, high + 0.5)) == "no"


def fake_run(folder, counts, text="gain_pct = 0.5\n"):
    for current, count in counts.items():
        for sample in range(1, count + 1):
            run = folder / "spec" / "mismatch" / f"tt_isense_{current}_vdd_2.7_sample_{sample}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(text if sample > 1 else text.replace("0.5", "0.7"))
    return folder


def test_samples_of_each_current_are_read(tmp_path):
    found = mc.samples(fake_run(tmp_path, {"6u": 3, "60u": 3}), ["6u", "60u"], 3)
    assert found == {"6u": [0.7, 0.5, 0.5], "60u": [0.7, 0.5, 0.5]}


def test_missing_sample_fails(tmp_path):
    with pytest.raises(mc.MonteCarloError, match="2 samples at 60u"):
        mc.samples(fake_run(tmp_path, {"6u": 3, "60u": 2}), ["6u", "60u"], 3)


@pytest.mark.parametrize("text", ["nothing\n", "gain_pct = 0.5.1\n", "gain_pct = 0.5\ngain_pct = 0.5\n"])
def test_garbled_sample_fails(tmp_path, text):
    with pytest.raises(mc.MonteCarloError):
        mc.samples(fake_run(tmp_path, {"6u": 3}, text), ["6u"], 3)


def test_sign_off_bounds_are_read_and_a_missing_one_fails(tmp_path):
    values = tmp_path / "spec" / "values.csv"
    values.parent.mkdir(parents=True)
    values.write_text("row,where,value,unit,netlist\n"
                      'gain_mismatch,"tt isense=6u vdd=2.7, 3sigma of 4 samples",1.0,%,schematic\n'
                      'gain_mismatch,"tt isense=6u vdd=2.7, 3sigma of 4 samples",-0.4,%,schematic\n'
                      'gain_mismatch,"tt isense=60u vdd=2.7, 3sigma of 4 samples",-0.7,%,schematic\n')
    assert mc.signoff_bounds(tmp_path, "6u") == [-0.4, 1.0]
    with pytest.raises(mc.MonteCarloError, match="1 values"):
        mc.signoff_bounds(tmp_path, "60u")


def test_row_limits_are_the_locked_row():
    assert mc.row_limits() == (-3, 3, ["6u", "30u", "60u"])
