import json
import math
from pathlib import Path

import pytest

from gamut import datasheet, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
VALUES = CASES / "values.csv"
SWEEPS = CASES / "sweeps.json"
ROWS = datasheet.limit_rows()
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
    text = "\n".join(datasheet.specification(reordered(tmp_path, order), ROWS))
    assert [table_line(text, row)[2:4] for row in WORST] == [list(found) for found in WORST.values()]
    assert table_line(text, "gain_mismatch")[4:] == ["0.5 %", "met"]


def test_value_just_past_its_limit_reads_missed(tmp_path):
    path = reordered(tmp_path, 1, lambda record: record.replace("potential_drift,tt,0.61", "potential_drift,tt,20.01"))
    cells = table_line("\n".join(datasheet.specification(path, ROWS)), "potential_drift")
    assert cells[2] == "20.01 mV" and cells[4].startswith("-") and float(cells[4].split()[0]) < 0
    assert cells[5] == "missed"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.specification(tmp_path / "absent.csv", ROWS)
    garbled = reordered(tmp_path, 1, lambda record: record.replace("startup,tt,0.19", "startup,tt,x"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.specification(garbled, ROWS)
    without = reordered(tmp_path, 1, lambda record: record.replace("idle_current", "idle"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.specification(without, ROWS)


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
        datasheet.sweeps(path)


def test_dummy_cell_gives_the_output_current_and_the_block_offset():
    dummy = datasheet.sweeps(SWEEPS)["dummy_cell"]
    assert (dummy["iout_1g_na"], dummy["offset_na"]) == (12.7, 12.0)
    text = " ".join(datasheet.dummy_cell(dummy))
    assert "With R_WE of 1 GOhm the output current is 12.7 nA." in text
    assert "0.7 nA is V(RE) / R_WE, which really flows through R_WE," in text
    assert "the rest, 12 nA, is the block's own offset (I(iout) - V(RE) / R_WE)." in text


def test_missing_or_unreadable_sweeps_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make sweeps"):
        datasheet.sweeps(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text(SWEEPS.read_text()[:200])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sweeps(tmp_path / "cut.json")


def test_pages_without_their_tables_fail(tmp_path):
    (tmp_path / "page.rst").write_text("Crossings\n=========\n\nNothing was run.\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.crossing_misses(tmp_path / "page.rst", ROWS)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mismatch_page(tmp_path / "page.rst", "6u")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pin_rows(tmp_path / "page.rst")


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
    runs["noise", "tt"] = {"frequency": frequency[20:81], "density": [1e-10 / math.sqrt(f) + 2e-11 for f in frequency[20:81]],
                           "current": 60e-6, "gain": 0.996}
    poles = [(400, 1e3, 2e6), (300, 1e4, 3e6)]
    runs["loop", "tt"] = {"frequency": frequency, "currents": [6e-6, 60e-6],
                          "gain": [[a / math.hypot(1, f / p1) / math.hypot(1, f / p2) for f in frequency] for a, p1, p2 in poles],
                          "phase": [[-math.degrees(math.atan(f / p1) + math.atan(f / p2)) for f in frequency]
                                    for _, p1, p2 in poles]}
    return runs


def test_plots_are_written_as_pngs(tmp_path):
    inputs = {"rows": ROWS, "corners": CORNERS, "values": VALUES, "sweeps": datasheet.sweeps(SWEEPS),
              "mismatch": {"samples": [0.1 * (point % 9) - 0.3 for point in range(40)], "bounds": (-1.2, 1.6),
                           "limits": (-3, 3)}}
    written = datasheet.draw(inputs, made_up_runs(), tmp_path / "plots")
    assert len(written) == 8 and len({path.name for path in written}) == 8
    for path in written:
        assert path.read_bytes()[:8] == PNG and 0 < path.stat().st_size < datasheet.PLOT_BYTES, path.name


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_r_re_of_the_corners_in_either_order(order):
    largest = dict(list({"tt": 34.7, "ss_cold_low": 34.5, "ff_hot_high": 42.16}.items())[::order])
    assert datasheet.smallest_r_re(largest) == ("ss_cold_low", 34.5)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.smallest_r_re({})


def test_committed_datasheet_carries_the_extraction_of_this_build():
    # the page is regenerated by hand; its specification table must still be that of the run it cites
    built = ROOT / "build" / "extraction" / "layout" / "spec" / "values.csv"
    assert built.is_file(), "no extraction; run make extraction"
    table = "\n".join(datasheet.specification(built, ROWS))
    assert table in (ROOT / "doc" / "potentiostat.rst").read_text()
