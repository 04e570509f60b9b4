import json
import math
from pathlib import Path

import pytest

from gamut import datasheet, spice
from gamut.datasheet import inputs, page, plots, runs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
VALUES = CASES / "values.csv"
SWEEPS = CASES / "sweeps.json"
ROWS = inputs.limit_rows()
CORNERS = spice.corners()
WORST = {"potential_drift": ("0.61 mV", "tt"), "gain_error": ("0.76 %", "ff_hot_high"),
         "idle_current": ("4.37 uA", "tt"), "input_noise": ("1.36 nA rms", "ff_hot_high cdl_we=200n"),
         "phase_margin": ("67.7 deg", "tt c_pin=10p cdl_we=20n r_re=5k"),
         "gain_mismatch": ("-2.5 %", "tt isense=30u vdd=2.7, 3sigma of 40 samples"),
         "startup": ("0.61 ms", "ss_cold_low")}
PNG = b"\x89PNG\r\n\x1a\n"


def table_line(text, row):
    lines = [line for line in text.splitlines() if line.startswith(f"| {row} ")]
    assert len(lines) == 1, f"{len(lines)} lines of {row}"
    return [cell.strip() for cell in lines[0].strip().strip("|").split("|")]


def reordered(tmp_path, order, change=None):
    head, *records = VALUES.read_text().splitlines()
    if change:
        records = [change(record) for record in records]
    path = tmp_path / "values.csv"
    path.write_text("\n".join([head, *records[::order]]) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_specification_carries_the_worst_values_in_either_order(tmp_path, order):
    text = "\n".join(page.specification(reordered(tmp_path, order), ROWS))
    assert [table_line(text, row)[2:4] for row in WORST] == [list(found) for found in WORST.values()]
    assert table_line(text, "gain_mismatch")[4:] == ["0.5 %", "met"]


def test_value_just_past_its_limit_reads_missed(tmp_path):
    path = reordered(tmp_path, 1, lambda record: record.replace("potential_drift,tt,0.61", "potential_drift,tt,20.01"))
    cells = table_line("\n".join(page.specification(path, ROWS)), "potential_drift")
    assert cells[2] == "20.01 mV" and cells[4].startswith("-") and float(cells[4].split()[0]) < 0
    assert cells[5] == "missed"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        page.specification(tmp_path / "absent.csv", ROWS)
    garbled = reordered(tmp_path, 1, lambda record: record.replace("startup,tt,0.19", "startup,tt,x"))
    with pytest.raises(datasheet.DatasheetError):
        page.specification(garbled, ROWS)
    without = reordered(tmp_path, 1, lambda record: record.replace("idle_current", "idle"))
    with pytest.raises(datasheet.DatasheetError):
        page.specification(without, ROWS)


def spoiled(data, spoil):
    spoil(data)
    return data


@pytest.mark.parametrize("spoil", [
    lambda data: data.pop("dummy_cell"),
    lambda data: data["tempco"].pop("ff"),
    lambda data: data["tempco"]["tt"].update(tc_uv_per_c="fast"),
    lambda data: data["tempco"]["ss"]["potential_mv"].pop(),
    lambda data: data["margin_rre"]["pm_deg"].__setitem__(0, None),
    lambda data: data["dummy_cell"]["points"][0].pop("ratio"),
    lambda data: data["dummy_cell"].pop("iout_1g_na"),
    lambda data: data["dummy_cell"].update(iout_1g_na="0.8 nA"),
    lambda data: data["dummy_cell"].pop("offset_na"),
    lambda data: data["dummy_cell"].update(offset_na=None)])
def test_garbled_sweeps_fail(tmp_path, spoil):
    path = tmp_path / "sweeps.json"
    path.write_text(json.dumps(spoiled(json.loads(SWEEPS.read_text()), spoil)))
    with pytest.raises(datasheet.DatasheetError):
        inputs.sweeps(path)


def test_dummy_cell_gives_the_output_current_and_the_block_offset():
    dummy = inputs.sweeps(SWEEPS)["dummy_cell"]
    assert (dummy["iout_1g_na"], dummy["offset_na"]) == (12.7, 12.0)
    text = " ".join(page.dummy_cell(dummy))
    assert "With R_WE of 1 GOhm the output current is 12.7 nA." in text
    assert "0.7 nA is V(RE) / R_WE, which really flows through R_WE," in text
    assert "the rest, 12 nA, is the block's own offset (I(iout) - V(RE) / R_WE)." in text


def test_missing_or_unreadable_sweeps_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make sweeps"):
        inputs.sweeps(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text(SWEEPS.read_text()[:200])
    with pytest.raises(datasheet.DatasheetError):
        inputs.sweeps(tmp_path / "cut.json")


def test_pages_without_their_tables_fail(tmp_path):
    (tmp_path / "page.rst").write_text("Crossings\n=========\n\nNothing was run.\n")
    with pytest.raises(datasheet.DatasheetError):
        inputs.crossing_misses(tmp_path / "page.rst", ROWS)
    with pytest.raises(datasheet.DatasheetError):
        inputs.mismatch_page(tmp_path / "page.rst", "6u")
    with pytest.raises(datasheet.DatasheetError):
        inputs.pin_rows(tmp_path / "page.rst")


def made_up_noise(cdl_we, scale=1.0):
    frequency = [10 ** (point / 20) for point in range(0, 61)]
    return {"frequency": frequency, "density": [scale * (1e-10 / math.sqrt(f) + 2e-11) for f in frequency],
            "current": 60e-6, "gain": 0.996, "cdl_we": cdl_we}


def made_up_runs():
    currents = [6e-6, 10e-6, 20e-6, 30e-6, 40e-6, 50e-6, 60e-6]
    frequency = [10 ** (point / 20) for point in range(-20, 181)]
    runs = {}
    for offset, corner in enumerate(CORNERS):
        runs["dc", corner.name] = {"current": currents, "potential": [0.6 + 0.1 * offset - 10 * i for i in currents],
                                   "gain_error": [0.004 - 100 * i + 0.002 * offset for i in currents]}
        runs["startup", corner.name] = {"time": [point * 1e-5 for point in range(200)], "ramp": 1e-6,
                                        "vre": [0.6 * (1 - math.exp(-point / 20)) for point in range(200)],
                                        "vre_op": 0.6}
    runs["noise", "tt", "200n"] = made_up_noise("200n")
    for scale, capacitance in zip((0.8, 1.0, 1.3), ("20n", "200n", "2u")):
        runs["noise", "ff_hot_high", capacitance] = made_up_noise(capacitance, scale)
    poles = [(400, 1e3, 2e6), (300, 1e4, 3e6)]
    # the second current's run is refined, so the two runs have frequencies of their own
    refined = sorted(frequency + [10 ** (point / 200) for point in range(1001, 1099, 2)])
    grids = [frequency, refined]
    runs["loop", "tt"] = {"frequency": grids, "currents": [6e-6, 60e-6],
                          "gain": [[a / math.hypot(1, f / p1) / math.hypot(1, f / p2) for f in grid]
                                   for (a, p1, p2), grid in zip(poles, grids)],
                          "phase": [[-math.degrees(math.atan(f / p1) + math.atan(f / p2)) for f in grid]
                                    for (_, p1, p2), grid in zip(poles, grids)]}
    return runs


def made_up_inputs():
    return {"rows": ROWS, "corners": CORNERS, "values": VALUES, "sweeps": inputs.sweeps(SWEEPS),
            "noise_params": {"cdl_we": "200n"}, "noise_corner": next(c for c in CORNERS if c.name == "ff_hot_high"),
            "mismatch": {"samples": [0.1 * (point % 9) - 0.3 for point in range(40)], "bounds": (-1.2, 1.6),
                         "limits": (-3, 3)}}


def test_plots_are_written_as_pngs(tmp_path):
    written = plots.draw(made_up_inputs(), made_up_runs(), tmp_path / "plots")
    assert len(written) == 9 and len({path.name for path in written}) == 9
    for path in written:
        assert path.read_bytes()[:8] == PNG and 0 < path.stat().st_size < plots.PLOT_BYTES, path.name


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_r_re_of_the_corners_in_either_order(order):
    largest = dict(list({"tt": 34.7, "ss_cold_low": 34.5, "ff_hot_high": 42.16}.items())[::order])
    assert page.smallest_r_re(largest) == ("ss_cold_low", 34.5)
    with pytest.raises(datasheet.DatasheetError):
        page.smallest_r_re({})


def test_committed_datasheet_carries_the_extraction_of_this_build():
    # the page is regenerated by hand; its specification table must still be that of the run it cites
    built = ROOT / "build" / "extraction" / "layout" / "spec" / "values.csv"
    assert built.is_file(), "no extraction; run make extraction"
    table = "\n".join(page.specification(built, ROWS))
    assert table in (ROOT / "doc" / "potentiostat.rst").read_text()


# the page's runs against make extraction

LOOP_PARAMS = {"c_pin": "10p", "cdl_we": "200n", "r_re": "5k"}
LOOP_WHERE = "tt c_pin=10p cdl_we=200n r_re=5k"


def signoff_of(runs_done, tmp_path, shift=None):
    """(found, spec folder) of a made-up make extraction that agrees with the runs, one figure shifted."""
    shift = dict(shift or {})
    found = []
    for corner in CORNERS:
        dc = runs_done["dc", corner.name]
        drift = 1e3 * (max(dc["potential"]) - min(dc["potential"]))
        error = 100 * max(map(abs, dc["gain_error"]))
        found += [("potential_drift", corner.name, drift + shift.get("drift", 0)),
                  ("gain_error", corner.name, error + shift.get("gain", 0))]
    frequency, margin = min(runs.loop_crossings(runs_done["loop", "tt"]), key=lambda pair: pair[1])
    found.append(("phase_margin", LOOP_WHERE, margin + shift.get("margin", 0)))
    folder = tmp_path / "spec" / "loop" / LOOP_WHERE.replace(" ", "_").replace("=", "_")
    folder.mkdir(parents=True)
    crossover = frequency * (1 + shift.get("crossover", 0))
    (folder / "run.log").write_text(f"crossover_khz = {crossover * 1e-3:.10e}\n")
    for corner in ("tt", "ff_hot_high"):
        where = f"{corner} cdl_we=200n"
        noise = runs_done["noise", corner, "200n"]
        total = runs.running_noise(noise["frequency"], noise["density"])[-1] * 1e9
        found.append(("input_noise", where, total))
        folder = tmp_path / "spec" / "noise" / where.replace(" ", "_").replace("=", "_")
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"in_60u_na = {total * (1 + shift.get('noise', 0)):.10e}\n")
    return found, tmp_path / "spec"


def test_page_runs_that_agree_with_the_extraction_pass(tmp_path):
    done = made_up_runs()
    found, spec = signoff_of(done, tmp_path)
    runs.check(done, found, CORNERS, LOOP_PARAMS, spec)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure, tolerance", [("drift", runs.SAME_MV), ("gain", runs.SAME_PCT),
                                               ("margin", runs.SAME_DEG), ("crossover", runs.SAME_CROSSOVER),
                                               ("noise", runs.SAME_NOISE)])
def test_page_run_just_past_each_tolerance_fails(tmp_path, figure, tolerance, sign):
    done = made_up_runs()
    found, spec = signoff_of(done, tmp_path / "inside", {figure: sign * 0.98 * tolerance})
    runs.check(done, found, CORNERS, LOOP_PARAMS, spec)
    found, spec = signoff_of(done, tmp_path / "past", {figure: sign * 1.02 * tolerance})
    with pytest.raises(datasheet.DatasheetError):
        runs.check(done, found, CORNERS, LOOP_PARAMS, spec)


def test_page_runs_without_an_extraction_to_compare_fail(tmp_path):
    done = made_up_runs()
    found, spec = signoff_of(done, tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="phase margins"):
        runs.check(done, [record for record in found if record[0] != "phase_margin"], CORNERS, LOOP_PARAMS, spec)
    with pytest.raises(datasheet.DatasheetError, match="no noise run"):
        runs.check(done, [record for record in found if record[0] != "input_noise"], CORNERS, LOOP_PARAMS, spec)
    (spec / "loop" / LOOP_WHERE.replace(" ", "_").replace("=", "_") / "run.log").write_text("crossover_khz = fast\n")
    with pytest.raises(datasheet.DatasheetError):
        runs.check(done, found, CORNERS, LOOP_PARAMS, spec)


@pytest.mark.parametrize("phase, least", [([-100, -100, -150, -150], (10 ** 2.5, 30)),
                                          ([-150, -150, -100, -100], (10 ** 0.5, 30))])
def test_crossing_takes_the_least_margin_in_either_order(phase, least):
    # three crossings of unity, each half way in log gain: margins of 80, 55 and 30 degrees, or reversed
    found = runs.crossing([1, 10, 100, 1e3], [2, 0.5, 2, 0.5], phase)
    assert found == pytest.approx(least)
    with pytest.raises(datasheet.DatasheetError):
        runs.crossing([1, 10, 100, 1e3], [0.5] * 4, phase)


def test_crossing_frequency_is_interpolated_in_log_gain():
    # a single pole of gain 100 at 1 kHz crosses at 100 kHz, 90 degrees from the pole
    frequency = [10 ** (point / 10) for point in range(20, 71)]
    gain = [100 / math.hypot(1, f / 1e3) for f in frequency]
    phase = [-math.degrees(math.atan(f / 1e3)) for f in frequency]
    where, margin = runs.crossing(frequency, gain, phase)
    assert where == pytest.approx(1e3 * math.sqrt(100 ** 2 - 1), rel=2e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), abs=0.05)


# the new figures of the page

def test_temperature_coefficients_are_a_table_at_each_process():
    text = "\n".join(page.temperature(inputs.sweeps(SWEEPS)["tempco"], 30e-6, SWEEPS))
    assert table_line(text, "tt")[1:] == ["808.1", "582.3", "-1.802"]
    assert table_line(text, "ff")[1:] == ["695.3", "467.0", "-1.826"]
    assert "at 30 uA" in text and "falls as the temperature rises" in " ".join(text.split())


@pytest.mark.parametrize("factor", [2, 0.5, 1.006])
def test_sweeps_whose_slope_disagrees_with_their_points_fail(tmp_path, factor):
    data = json.loads(SWEEPS.read_text())
    data["tempco"]["ss"]["tc_uv_per_c"] = inputs.least_squares_slope(
        data["tempco"]["ss"]["temperature_c"], data["tempco"]["ss"]["potential_mv"]) * 1e3 * factor
    (tmp_path / "sweeps.json").write_text(json.dumps(data))
    with pytest.raises(datasheet.DatasheetError, match="least squares"):
        inputs.sweeps(tmp_path / "sweeps.json")
    data["tempco"]["ss"]["tc_uv_per_c"] /= factor / 1.004 if factor > 1 else factor
    (tmp_path / "sweeps.json").write_text(json.dumps(data))
    inputs.sweeps(tmp_path / "sweeps.json")


def test_least_squares_slope_by_hand():
    # (0, 0), (1, 1), (2, 4): x mean 1, y mean 5/3, slope (-1 * -5/3 + 1 * 7/3) / 2 = 2
    assert inputs.least_squares_slope([0, 1, 2], [0, 1, 4]) == pytest.approx(2)
    with pytest.raises(datasheet.DatasheetError):
        inputs.least_squares_slope([27, 27], [600, 610])


def test_noise_against_capacitance_is_a_table_in_rising_capacitance():
    done = made_up_runs()
    text = "\n".join(page.noise_capacitance(made_up_inputs(), done, "run here"))
    totals = [runs.running_noise(done["noise", "ff_hot_high", c]["frequency"],
                                 done["noise", "ff_hot_high", c]["density"])[-1] * 1e9 for c in ("20n", "200n", "2u")]
    assert [table_line(text, label)[2] for label in ("20 nF", "200 nF", "2 uF")] == [f"{t:.3f}" for t in totals]
    assert totals[0] < totals[1] < totals[2]
    words = " ".join(text.split())
    assert "worst at ff_hot_high" in words and f"rises from {totals[0]:.3g} to {totals[2]:.3g} nA rms" in words


def test_noise_above_its_bound_at_another_capacitance_is_named():
    done = made_up_runs()
    noise = done["noise", "ff_hot_high", "2u"]
    total = runs.running_noise(noise["frequency"], noise["density"])[-1] * 1e9
    rows = {**ROWS, "input_noise": {**ROWS["input_noise"], "max": 1.001 * total}}
    words = " ".join(" ".join(page.noise_capacitance({**made_up_inputs(), "rows": rows}, done, "run here")).split())
    assert "above the input_noise row's bound" not in words
    rows["input_noise"]["max"] = 0.999 * total
    words = " ".join(" ".join(page.noise_capacitance({**made_up_inputs(), "rows": rows}, done, "run here")).split())
    assert "At 2 uF the noise is above the input_noise row's bound" in words


@pytest.mark.parametrize("sign", [1, -1])
def test_sensor_current_just_past_one_percent_of_its_target_fails(sign):
    runs.on_target([6e-6 * (1 + sign * 0.0099), 60e-6], [6e-6, 60e-6], "made up")
    with pytest.raises(datasheet.DatasheetError, match="sensor current"):
        runs.on_target([6e-6, 60e-6 * (1 + sign * 0.0101)], [6e-6, 60e-6], "made up")
