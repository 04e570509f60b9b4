"""gamut.benches and the figures that the dc and idle decks compute.

The figure lines are taken from the generated deck itself (between '* figures begin' and
'* figures end') and run by ngspice on vectors made up here, so what is tested is what the
sign-off runs."""
import json
from pathlib import Path

import pytest
import yaml

from deck_lines import block, ngspice
from gamut import benches
from gamut.spice import corners, spec_rows

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "build" / "benches"
LIMITS = {row["name"]: row for row in spec_rows()}


def figure_lines(bench):
    return block(DECKS / f"{bench}.spice")


def run_figures(tmp_path, bench, vectors, names):
    """The deck's figure lines on made-up vectors; {name: value} as gamut.benches reads them."""
    lines = ["* figure lines of the " + bench + " deck on made-up vectors", ".control"]
    lines += [f"compose {name} values " + " ".join(f"{v:.12g}" for v in values) for name, values in vectors.items()]
    lines += figure_lines(bench) + [f"print {name}" for name in names] + [".endc", ".end"]
    return benches.figures(ngspice(tmp_path, "\n".join(lines) + "\n", "figures.sp"), names)


def sweep(vre, gains=None, currents=(6e-6, 10e-6, 20e-6, 30e-6, 40e-6, 50e-6, 60e-6)):
    gains = gains or [1.0] * len(currents)
    return {"targets": list(currents), "vre_pts": list(vre), "isense_pts": list(currents),
            "iout_pts": [i * g for i, g in zip(currents, gains)]}


DC = ["drift_mv", "gain_error_pct", "potential_mv"]


def test_drift_from_rising_and_falling_sweeps_is_the_same_positive_figure(tmp_path):
    rising = [0.680, 0.681, 0.683, 0.684, 0.686, 0.688, 0.690]
    up = run_figures(tmp_path, "dc", sweep(rising), DC)
    down = run_figures(tmp_path, "dc", sweep(rising[::-1]), DC)
    assert up["drift_mv"] == pytest.approx(10.0, rel=1e-6)
    assert down["drift_mv"] == pytest.approx(10.0, rel=1e-6)


def test_drift_just_past_its_limit_reads_past_it(tmp_path):
    limit = LIMITS["potential_drift"]["max"]
    vre = [0.7, 0.7 - (limit + 0.01) * 1e-3, 0.695, 0.69, 0.69, 0.69, 0.69]
    values = run_figures(tmp_path, "dc", sweep(vre), DC)
    assert values["drift_mv"] == pytest.approx(limit + 0.01, rel=1e-6)
    assert values["drift_mv"] > limit


def test_gain_error_just_past_its_limit_reads_past_it(tmp_path):
    limit = LIMITS["gain_error"]["max"]
    gains = [1.0, 1.0, 1.0, 1 + (limit + 0.01) / 100, 1.0, 1.0, 1.0]
    values = run_figures(tmp_path, "dc", sweep([0.68] * 7, gains), DC)
    assert values["gain_error_pct"] == pytest.approx(limit + 0.01, rel=1e-6)
    assert values["gain_error_pct"] > limit


@pytest.mark.parametrize("order", [(1.015, 0.979), (0.979, 1.015)])
def test_unequal_gain_errors_in_either_order_give_the_larger(tmp_path, order):
    gains = [order[0], 1.0, 1.0, 1.0, 1.0, 1.0, order[1]]
    values = run_figures(tmp_path, "dc", sweep([0.68] * 7, gains), DC)
    assert values["gain_error_pct"] == pytest.approx(2.1, rel=1e-6)


def test_potential_is_read_at_30_ua(tmp_path):
    vre = [0.60, 0.61, 0.62, 0.63, 0.64, 0.65, 0.66]
    values = run_figures(tmp_path, "dc", sweep(vre), DC)
    assert values["potential_mv"] == pytest.approx(630.0, rel=1e-9)


def test_idle_current_is_the_current_drawn_from_the_supply(tmp_path):
    # a source that delivers 4 uA reads i(vsupply) = -4 uA
    log = ngspice(tmp_path, "* idle figure on a 4 uA load\nvsupply vdd 0 3.3\nrload vdd 0 825k\n.control\nop\n"
                    + "\n".join(figure_lines("idle")) + "\nprint idd_ua\n.endc\n.end\n", "idle.sp")
    assert benches.figures(log, ["idd_ua"])["idd_ua"] == pytest.approx(4.0, rel=1e-6)


# gamut.benches itself

NETLIST = """** sch_path: /x/dc.sch
**.subckt dc
vsupply vdd 0 CACE{vdd}
xcell ce re we three_electrode_cell cdl_we=CACE{cdl_we=200n}
.include CACE{root}/models/three_electrode_cell.spice
.include CACE{DUT_path}
.lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}
.temp CACE{temperature}
.control
op
let a = 1
echo $&a > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc
**.ends
.end
"""


def test_conversion_of_a_testbench():
    deck = benches.convert(NETLIST, "dc", ["a"], {"vdd": 3.3}, "dc.sch")
    assert deck.splitlines()[0].startswith("* dc bench: written by gamut.benches")
    assert ".param vdd=3.3" in deck and ".param cdl_we=200n" in deck
    assert "vsupply vdd 0 {vdd}" in deck and "cdl_we={cdl_we}" in deck
    assert ".include $ROOT/models/three_electrode_cell.spice" in deck
    assert "print a" in deck and "CACE" not in deck
    assert ".lib" not in deck and ".temp" not in deck and "DUT_path" not in deck


def test_unknown_placeholder_fails():
    with pytest.raises(benches.BenchError, match="nosuch.* is no condition"):
        benches.convert(NETLIST.replace("CACE{vdd}", "CACE{nosuch}"), "dc", ["a"], {"vdd": 3.3}, "dc.sch")


def test_supplied_name_outside_its_line_fails():
    with pytest.raises(benches.BenchError, match="may stand only"):
        benches.convert(NETLIST.replace("let a = 1", "let a = CACE{temperature}"), "dc", ["a"], {"vdd": 3.3}, "dc.sch")


def test_data_line_that_writes_other_figures_fails():
    with pytest.raises(benches.BenchError, match="the datasheet reads"):
        benches.convert(NETLIST, "dc", ["a", "b"], {"vdd": 3.3}, "dc.sch")


def test_template_without_data_line_fails():
    text = NETLIST.replace("echo $&a > CACE{simpath}/CACE{filename}_CACE{N}.data", "print a")
    with pytest.raises(benches.BenchError, match="0 lines write the figures"):
        benches.convert(text, "dc", ["a"], {"vdd": 3.3}, "dc.sch")


def test_template_with_unknown_placeholder_fails_through_xschem(tmp_path):
    templates = tmp_path / "templates"
    templates.mkdir()
    for path in (ROOT / "cace" / "templates").iterdir():
        (templates / path.name).write_text(path.read_text())
    (templates / "idle.sch").write_text((templates / "idle.sch").read_text().replace("value=CACE\\{vdd\\}", "value=CACE\\{nosuch\\}"))
    text = benches.netlist("idle.sch", tmp_path / "out", templates)
    bench = benches.datasheet()["idle"]
    with pytest.raises(benches.BenchError, match="nosuch"):
        benches.convert(text, "idle", bench["variables"], bench["defaults"], "idle.sch")


@pytest.mark.parametrize("log", ["nothing printed\n", "drift_mv = 1.2.3\n", "drift_mv = nan\n",
                                 "drift_mv = 1\ndrift_mv = 2\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(benches.BenchError):
        benches.figures(log, ["drift_mv"])


def test_failed_ngspice_run_fails(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text((DECKS / "idle.spice").read_text().replace("potentiostat\n", "nosuchcell\n", 1))
    typical = next(c for c in corners() if c.name == "tt")
    with pytest.raises(benches.BenchError, match="idle|broken"):
        benches.plain_run(deck, typical, tmp_path / "run")


def test_missing_deck_fails(tmp_path):
    typical = next(c for c in corners() if c.name == "tt")
    with pytest.raises(benches.BenchError, match="no file"):
        benches.plain_run(tmp_path / "absent.spice", typical, tmp_path / "run")


def test_garbled_datasheet_fails(tmp_path):
    sheet = tmp_path / "sheet.yaml"
    sheet.write_text("parameters: [\n")
    with pytest.raises(benches.BenchError):
        benches.datasheet(sheet)


def test_datasheet_limits_are_the_specification():
    sheet = yaml.safe_load((ROOT / "cace" / "potentiostat.yaml").read_text())
    rows = {row["figure"]: row for row in LIMITS.values()}
    checked, reported = 0, set()
    for name, parameter in sheet["parameters"].items():
        for figure, spec in parameter["spec"].items():
            limit_figure = benches.LAYOUT_FIGURES.get(f"{name}.{figure}", f"{name}.{figure}")
            row = rows.get(limit_figure)
            if row is None:
                assert spec["typical"] == {"value": "any"} and not {"minimum", "maximum"} & set(spec), f"{name}.{figure}"
                reported.add(name)
                continue
            for key, bound in (("minimum", "min"), ("maximum", "max")):
                if bound in row:
                    assert spec[key]["value"] == row[bound], f"{name}.{figure} {key}"
                    # CACE judges the stretch rows too; only gamut.benches tells them apart
                    assert "fail" not in spec[key], f"{name}.{figure} {key}"
                    checked += 1
                else:
                    assert key not in spec, f"{name}.{figure} {key}"
            # the area's unit is held in tests/test_cace_area.py
            if limit_figure not in benches.LAYOUT_FIGURES.values():
                assert "unit" not in spec, f"{name}.{figure}: CACE would scale its limit"
    assert checked >= 5
    assert reported == {"tempco", "margin_rre", "dummy_cell"}


def test_disagreement_between_two_runs_is_found():
    a = {"dc": {"drift_mv": 0.5, "gain_error_pct": 0.56}}
    assert benches.disagreements(a, a) == []
    b = {"dc": {"drift_mv": 0.5, "gain_error_pct": 1.12}}
    assert benches.disagreements(a, b) == ["dc.gain_error_pct: 0.56 against 1.12"]
    assert benches.disagreements(b, a) == ["dc.gain_error_pct: 1.12 against 0.56"]
    assert benches.disagreements(a, {"dc": {"drift_mv": 0.5}}) == ["dc.gain_error_pct is in one run only"]


# either side of 1e-3 relative and of the 1e-9 floor

@pytest.mark.parametrize("one, other, reported", [
    (1000.0, 1000.9, False), (1000.0, 1001.1, True),
    (0.0, 0.9e-9, False), (0.0, 1.1e-9, True)])
@pytest.mark.parametrize("swap", [False, True])
def test_disagreement_just_inside_and_just_past_the_tolerance(one, other, reported, swap):
    first, second = (other, one) if swap else (one, other)
    found = benches.disagreements({"dc": {"drift_mv": first}}, {"dc": {"drift_mv": second}})
    assert found == ([f"dc.drift_mv: {first:.6g} against {second:.6g}"] if reported else [])


# one point by hand: the dc deck at 30 uA at the typical corner

def test_gain_error_and_vout_at_30_ua_by_hand(tmp_path):
    values = benches.sim("tt", out=DECKS, only=["dc"])["dc"]
    isense, iout = values["isense_30u_ua"] * 1e-6, values["iout_30u_ua"] * 1e-6
    assert isense == pytest.approx(30e-6, rel=0.01)
    by_hand = 100 * abs(iout / isense - 1)
    # the mirror copies the current one to one within the row, in the right sense, and the
    # figure is the largest error over the sweep
    assert iout == pytest.approx(isense, rel=0.02)
    assert by_hand <= values["gain_error_pct"] + 1e-9
    sizes = json.loads((ROOT / "build" / "sizing" / "sizes.json").read_text())
    rl = sizes["predictions"]["load"]["rl_ohm"]
    assert values["vout_30u_mv"] * 1e-3 == pytest.approx(iout * rl, rel=0.20)
    assert values["vout_30u_mv"] * 1e-3 == pytest.approx(sizes["predictions"]["vout"]["tt"]["60u"] / 2, rel=0.20)


def test_drift_against_two_operating_points(tmp_path):
    # a second simulation: gamut.opcheck's V(RE) at 6 and 60 uA bounds the drift from below
    values = benches.sim("tt", out=DECKS, only=["dc"])["dc"]
    check = json.loads((ROOT / "build" / "sizing" / "opcheck.json").read_text())
    simulated = {row["name"]: row["simulated"] for row in check["rows"]}
    ends = 1e3 * abs(simulated["vre_6u"] - simulated["vre_60u"])
    # the operating points set the current within 1%, so they may read a little more
    assert values["drift_mv"] == pytest.approx(ends, rel=0.05)


def test_idle_current_against_the_sizing(tmp_path):
    values = benches.sim("tt", out=DECKS, only=["idle"])["idle"]
    sizes = json.loads((ROOT / "build" / "sizing" / "sizes.json").read_text())
    assert values["idd_ua"] * 1e-6 == pytest.approx(sizes["predictions"]["idle"]["tt"], rel=0.10)


def cace_run(folder, text):
    data = folder / "RUN_1" / "parameters" / "idle" / "run_0"
    data.mkdir(parents=True)
    (data / "idle_0.data").write_text(text)
    sheet = folder / "sheet.yaml"
    sheet.write_text(yaml.safe_dump({"parameters": {"idle": {"tool": {"ngspice": {"template": "idle.sch", "variables": ["idd_ua"]}}}}}))
    return benches.cace_figures(folder, sheet)


def test_cace_data_file_is_read(tmp_path):
    assert cace_run(tmp_path, "4.13602\n") == {"idle": {"idd_ua": 4.13602}}


@pytest.mark.parametrize("text", ["", "4.1 4.2\n", "four\n"])
def test_garbled_cace_data_file_fails(tmp_path, text):
    with pytest.raises(benches.BenchError):
        cace_run(tmp_path, text)


def test_missing_cace_data_file_fails(tmp_path):
    sheet = tmp_path / "sheet.yaml"
    sheet.write_text(yaml.safe_dump({"parameters": {"idle": {"tool": {"ngspice": {"template": "idle.sch", "variables": ["idd_ua"]}}}}}))
    with pytest.raises(benches.BenchError, match="0 CACE data files"):
        benches.cace_figures(tmp_path, sheet)


def test_typical_sheet_keeps_one_value_of_each_condition(tmp_path):
    path = benches.typical_sheet(out=tmp_path)
    sheet = yaml.safe_load(path.read_text())
    conditions = [sheet["default_conditions"]] + [p.get("conditions") or {} for p in sheet["parameters"].values()]
    for group in conditions:
        for name, spec in group.items():
            # a Monte Carlo bench keeps a few iterations (tests/test_mismatch.py)
            if name == "iterations":
                continue
            assert set(spec) & {"minimum", "maximum", "enumerate"} == set(), name
            assert "typical" in spec, name
    assert sheet["default_conditions"]["corner"]["typical"] == "tt"
    assert sheet["parameters"]["loop"]["conditions"]["cdl_we"]["typical"] == "200n"


# CACE's summary: every row judged, only the binding rows gate

SHEET = ROOT / "cace" / "potentiostat.yaml"
REPORTED = ("tempco", "margin_rre", "dummy_cell")
HEAD = ["| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |",
        "| :--- | :--- | :--- | ---: | ---: | ---: | ---: | ---: | ---: | :---: |"]


def summary(tmp_path, status=None, drop=(), extra=()):
    """A summary.md in CACE's form with a row for each spec entry of the datasheet, every row
    passing but those named in `status`."""
    status = status or {}
    sheet = yaml.safe_load(SHEET.read_text())
    rows = []
    for bench, parameter in sheet["parameters"].items():
        for figure, spec in parameter["spec"].items():
            key = f"{bench}.{figure}"
            if key in drop:
                continue
            shown = spec.get("display") or parameter["display"]
            rows.append(f"| {shown} | ngspice | {figure} | | | | | | 1.0 | {status.get(key, 'Pass ✅')} |")
    path = tmp_path / "summary.md"
    path.write_text("\n# CACE Summary for potentiostat\n\n" + "\n".join(HEAD + rows + list(extra)) + "\n")
    return path


def test_cace_summary_where_all_pass(tmp_path):
    statuses = benches.cace_statuses(summary(tmp_path), SHEET)
    assert {status for key, (status, _) in statuses.items() if key.split(".")[0] not in REPORTED} == {"Pass"}
    assert benches.judge(statuses, benches.stretch_figures()) == ([], [])


# CACE 2.13 writes a row whose only target is `any` in this form
TEMPCO_ROW = ("| potential tempco (uV/C) | ngspice              | tc_uv_per_c          |               \u200b |"
              "          \u200b |          any |   -1833.45 |            \u200b |          \u200b |   Pass ✅    |")


def test_row_without_a_limit_is_reported_and_gates_nothing(tmp_path):
    path = summary(tmp_path, drop={"tempco.tc_uv_per_c"}, extra=[TEMPCO_ROW])
    statuses = benches.cace_statuses(path, SHEET)
    assert statuses["tempco.tc_uv_per_c"][0] == "Reported"
    assert {status for key, (status, _) in statuses.items() if key.split(".")[0] in REPORTED} == {"Reported"}
    assert benches.judge(statuses, benches.stretch_figures()) == ([], [])


@pytest.mark.parametrize("status", ["Fail ❌", "Error ❗", "Skip 🟧"])
def test_row_without_a_limit_that_cace_did_not_pass_fails(tmp_path, status):
    with pytest.raises(benches.BenchError, match="dummy_cell.offset_na"):
        benches.cace_statuses(summary(tmp_path, {"dummy_cell.offset_na": status}), SHEET)


def test_missed_stretch_row_is_named_and_does_not_gate(tmp_path):
    statuses = benches.cace_statuses(summary(tmp_path, {"psrr.psrr_db": "Fail ❌"}), SHEET)
    assert benches.judge(statuses, benches.stretch_figures()) == ([], ["psrr.psrr_db"])
    assert benches.stretch_figures()["psrr.psrr_db"] == "psrr"


@pytest.mark.parametrize("first, second", [("dc.gain_error_pct", "psrr.psrr_db"), ("psrr.psrr_db", "dc.gain_error_pct")])
def test_failed_binding_row_gates_beside_a_stretch_miss_in_either_order(tmp_path, first, second):
    statuses = benches.cace_statuses(summary(tmp_path, {first: "Fail ❌", second: "Fail ❌"}), SHEET)
    assert benches.judge(statuses, benches.stretch_figures()) == (["dc.gain_error_pct"], ["psrr.psrr_db"])


@pytest.mark.parametrize("status", ["Error ❗", "Skip 🟧", "", "Unknown"])
def test_row_neither_passed_nor_failed_fails(tmp_path, status):
    with pytest.raises(benches.BenchError, match="neither Pass nor Fail"):
        benches.cace_statuses(summary(tmp_path, {"idle.idd_ua": status}), SHEET)


def test_summary_missing_a_row_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="no row for dc.potential_mv"):
        benches.cace_statuses(summary(tmp_path, drop={"dc.potential_mv"}), SHEET)


@pytest.mark.parametrize("extra", ["| phase margin (deg) | ngspice | pm_deg | | | | | | | Pass ✅ |",
                                   "| something else | ngspice | x | | | | | | | Pass ✅ |",
                                   "| phase margin (deg) | ngspice | pm_deg | Pass ✅ |"])
def test_garbled_or_repeated_summary_row_fails(tmp_path, extra):
    with pytest.raises(benches.BenchError):
        benches.cace_statuses(summary(tmp_path, extra=[extra]), SHEET)


def test_missing_summary_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="summary"):
        benches.cace_statuses(tmp_path / "summary.md", SHEET)
