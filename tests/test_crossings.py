import re
import subprocess
import sys
from pathlib import Path

import pytest

from gamut import benches, crossings, spice

ROOT = Path(__file__).resolve().parent.parent
ROWS = crossings.limit_rows()
LIMITS = {row["name"]: row for row in ROWS.values()}
NAMED = {condition.name: condition for condition in crossings.CONDITIONS}
TARGET_MISSED = "the sensor current missed its target by 3.2 percent, so no figure is written"
NEVER_SETTLED = ("V(RE) ends 512.3 mV from its operating point after the 1 us ramp and 498.1 mV after the "
                 "10 ms ramp against a 10 mV band so no figure is written")


def place(corner):
    return corner.process, corner.vdd, corner.temp, corner.res, corner.cap


def result_line(text, condition, figure):
    lines = [line for line in text.splitlines() if re.match(rf"\| {re.escape(condition)} +\| {re.escape(figure)} ", line)]
    assert len(lines) == 1, f"{len(lines)} lines of {condition} {figure}"
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


# the condition table

def test_conditions_hold_every_crossing():
    nominal = {place(condition.corner) for condition in crossings.CONDITIONS if not condition.cell}
    assert nominal == {("ff", 2.7, 85, "low", "low"), ("ss", 3.6, -40, "high", "high"), ("ss", 3.3, 27, "low", "low"),
                       ("sf", 3.3, -40, "typ", "typ"), ("sf", 3.3, 85, "typ", "typ"),
                       ("fs", 3.3, -40, "typ", "typ"), ("fs", 3.3, 85, "typ", "typ"),
                       ("tt", 3.3, 27, "high", "low"), ("tt", 3.3, 27, "low", "high")}
    assert all(condition.benches == ("dc", "idle", "startup") for condition in crossings.CONDITIONS if not condition.cell)
    drop = [condition for condition in crossings.CONDITIONS if condition.cell]
    assert [(place(c.corner), c.benches, c.cell) for c in drop] == [(("ss", 2.7, -40, "high", "high"), ("dc",), (("r_ce", "4800"),))]


def test_nothing_at_a_locked_corner():
    locked = spice.corners()
    names = [condition.name for condition in crossings.CONDITIONS]
    assert len(set(names)) == len(names) and not set(names) & {corner.name for corner in locked}
    at_locked = [c.name for c in crossings.CONDITIONS if place(c.corner) in {place(corner) for corner in locked}]
    assert at_locked == ["ss_cold_low_drop"] and NAMED["ss_cold_low_drop"].cell


def test_counter_drop_is_0v3_at_60_ua(tmp_path):
    deck = crossings.DECKS / "dc.spice"
    line = crossings.CELL_LINE.findall(deck.read_text())
    assert len(line) == 1 and re.search(r"\sr_s1=200\s", line[0]) and re.search(r"\sr_ce=2k\s", line[0])
    assert (crossings.R_CE + 200) * 60e-6 == pytest.approx(0.3, rel=1e-12)
    copy = crossings.cell_deck(deck, NAMED["ss_cold_low_drop"].cell, tmp_path / "dc.spice")
    assert copy.read_text() == deck.read_text().replace(line[0], line[0].replace("r_ce=2k", "r_ce=4800"))


def test_cell_value_not_on_the_cell_line_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="r_nothing"):
        crossings.cell_deck(crossings.DECKS / "dc.spice", (("r_nothing", "1"),), tmp_path / "dc.spice")


# reading and judging the figures

@pytest.mark.parametrize("log, reason", [("nothing printed\n", "has no idd_ua"), ("idd_ua = 1.2.3\n", "not a number"),
                                         ("idd_ua = nan\n", "not a number"), ("idd_ua = 1\nidd_ua = 2\n", "twice"),
                                         (NEVER_SETTLED + "\n", NEVER_SETTLED)])
def test_missing_or_garbled_figure_is_a_miss(log, reason):
    value, note = crossings.read(log, ["idd_ua"])["idd_ua"]
    assert value is None and note.startswith("no figure: ") and reason in note
    room, status = crossings.judge(crossings.Reading("ss_res_low", "idle.idd_ua", value, note), LIMITS["idle_current"])
    assert room is None and status == "missed"


def test_figure_just_past_its_limit_is_missed():
    for figure, row in ROWS.items():
        for key, step in (("max", 0.01), ("min", -0.01)):
            if key in row:
                stretch = " (stretch)" if row.get("stretch") else ""
                past = crossings.judge(crossings.Reading("x", figure, row[key] + step), row)
                at = crossings.judge(crossings.Reading("x", figure, row[key]), row)
                assert past[1] == "missed" + stretch and past[0] == pytest.approx(-0.01)
                assert at[1] == "met" + stretch, figure


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_binding_row_in_either_order(order):
    found = [crossings.Reading("sf_hot", "dc.drift_mv", 0.62), crossings.Reading("ss_cold_low_drop", "dc.drift_mv", 8.5),
             crossings.Reading("ss_res_low", "idle.idd_ua", 5.0), crossings.Reading("fs_hot", "idle.idd_ua", 4.0),
             crossings.Reading("fs_cold", "dc.potential_mv", 853.6), crossings.Reading("sf_hot", "dc.potential_mv", 526.6)]
    least = crossings.worst(found[::order], ROWS)
    assert {name: reading.condition for name, reading in least.items()} == {"potential_drift": "ss_cold_low_drop",
                                                                           "idle_current": "ss_res_low"}


def test_run_without_its_figure_is_the_worst():
    found = [crossings.Reading("ff_hot_low", "startup.settle_ms", 5.5),
             crossings.Reading("ss_cold_high", "startup.settle_ms", None, "no figure: " + NEVER_SETTLED)]
    for order in (1, -1):
        assert crossings.worst(found[::order], ROWS)["startup"].condition == "ss_cold_high"


def test_made_up_results_render_with_met_missed_and_no_figure():
    logs = {("ff_hot_low", "dc"): TARGET_MISSED + "\n",
            ("ff_hot_low", "idle"): f"idd_ua = {LIMITS['idle_current']['max'] + 0.01}\n",
            ("ff_hot_low", "startup"): "settle_ms = 0.27\nsettle_1us_ms = 0.27\n"}
    condition = NAMED["ff_hot_low"]
    found = crossings.readings([condition], logs, ROWS)
    text = crossings.page([condition], found, ROWS, ROOT / "build" / "extraction" / "layout" / "netlists" / "potentiostat.spice")
    assert text.startswith("Crossings\n=========\n")
    assert "generated by gamut.crossings" in text and "``make crossings``" in text
    assert "``build/extraction/layout/netlists/potentiostat.spice``" in text and str(ROOT) not in text
    for figure in ("dc.drift_mv", "dc.gain_error_pct"):
        assert result_line(text, "ff_hot_low", figure)[2:] == ["no figure: " + TARGET_MISSED,
                                                               crossings.limit_text(ROWS[figure]), "", "missed"]
    assert result_line(text, "ff_hot_low", "dc.potential_mv")[-1] == "missed (stretch)"
    assert result_line(text, "ff_hot_low", "idle.idd_ua")[2:] == ["10.01", "at most 10 uA", "-0.01", "missed"]
    assert result_line(text, "ff_hot_low", "startup.settle_ms")[2:] == ["0.27", "at most 5 ms", "4.73", "met"]


# runs

def test_ngspice_error_fails_the_study_and_writes_no_page(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt nosuchcell vdd vss re ce iout vout\n.ends\n")
    page = tmp_path / "crossings.rst"
    done = subprocess.run([sys.executable, "-m", "gamut.crossings", "--netlist", str(broken), "--out", str(page),
                           "--runs", str(tmp_path / "runs")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode != 0 and "failed to run" in done.stderr and "idle at ss_res_low" in done.stderr
    assert not page.exists()


def hand_idle(folder, corner):
    body = [benches.NETLIST.read_text(), f".include {ROOT / 'models' / 'three_electrode_cell.spice'}",
            "xdut vdd 0 re ce iout vout potentiostat", "vsupply vdd 0 {vdd}", "viout iout vout 0",
            "xcell ce re we three_electrode_cell r_we=1G", "vwe we 0 0", ".control", "op",
            "let supply_ua = -1e6 * i(vsupply)", "print supply_ua", ".endc"]
    return spice.printed(spice.run(folder, "idle by hand", corner, "\n".join(body)), ["supply_ua"])["supply_ua"]


def test_idle_at_a_crossing_on_the_schematic(tmp_path):
    condition = NAMED["ss_res_low"]
    log, reason = crossings.run((condition, "idle", str(benches.NETLIST), str(tmp_path), str(crossings.DECKS)))
    assert reason is None
    value, note = crossings.read(log, ["idd_ua"])["idd_ua"]
    assert value is not None, note
    assert value == pytest.approx(hand_idle(tmp_path / "hand", condition.corner), rel=1e-3)
    typical = next(corner for corner in spice.corners() if corner.name == "tt")
    tt = benches.figures(benches.plain_run(crossings.DECKS / "idle.spice", typical, tmp_path / "tt"), ["idd_ua"])["idd_ua"]
    # low R raises the core's current, set by a gate-source voltage across R_REF, and ss raises that voltage
    assert 1.05 < value / tt < 1.6
