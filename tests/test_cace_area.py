import tomllib
from pathlib import Path

import pytest
import yaml
from cace.common.spiceunits import spice_unit_convert, spice_unit_unconvert

from gamut import benches

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "cace" / "potentiostat.yaml"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "potentiostat.limits.toml").read_text())["spec"]}
ROWS = {row["figure"]: row for row in LIMITS.values()}
AREA = "potentiostat.area_um2"
HEAD = ["| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |",
        "| :--- | :--- | :--- | ---: | ---: | ---: | ---: | ---: | ---: | :---: |"]


def area_row(value="61438.859 µm²", status="Fail ❌", limit="42500 µm²"):
    # the form of CACE 2.13's row, zero-width spaces in the empty cells
    return (f"| layout area (µm²)    | magic_area           | area                 |               \u200b |"
            f"          \u200b |            \u200b |          \u200b |    {limit} | {value} |   {status}    |")


def summary(tmp_path, ran, area=None, skipped="Skip 🟧", name="summary.md", source="layout"):
    """A summary.md in CACE's form where the parameters in `ran` pass and the others show `skipped`;
    `area` replaces the area row, and None drops it."""
    sheet = yaml.safe_load(SHEET.read_text())
    rows = []
    for bench, parameter in sheet["parameters"].items():
        for figure, spec in parameter["spec"].items():
            if bench == "area":
                if area is not None:
                    rows.append(area)
                continue
            status = "Pass ✅" if bench in ran else skipped
            rows.append(f"| {spec.get('display') or parameter['display']} | ngspice | {figure} | | | | | | 1.0 | {status} |")
    path = tmp_path / name
    title = ["", "# CACE Summary for potentiostat", "", f"**netlist source**: {source}", ""]
    path.write_text("\n".join(title + HEAD + rows) + "\n")
    return path


def test_area_entry_is_wired_to_the_area_row():
    sheet = yaml.safe_load(SHEET.read_text())
    parameter = sheet["parameters"]["area"]
    assert parameter["tool"] == "magic_area"
    assert benches.LAYOUT_FIGURES == {"area.area": AREA}
    row = ROWS[AREA]
    assert row["name"] == "area" and row["stretch"] is True
    spec = parameter["spec"]["area"]
    assert set(spec) == {"display", "description", "unit", "maximum"}
    assert spec["maximum"] == {"value": row["max"]}
    assert benches.stretch_figures()[AREA] == "area"


def test_area_unit_scales_the_limit_as_magic_area_scales_its_figure():
    # magic_area divides the microns that magic prints by 1e12, so the limit must be scaled alike
    unit = yaml.safe_load(SHEET.read_text())["parameters"]["area"]["spec"]["area"]["unit"]
    assert unit == "\u00b5m\u00b2"
    assert float(spice_unit_convert((unit, str(ROWS[AREA]["max"])))) == pytest.approx(ROWS[AREA]["max"] * 1e-12)
    assert spice_unit_unconvert((unit, 61438.859e-12)) == pytest.approx(61438.859)


def test_greek_mu_would_leave_the_limit_unscaled():
    # the hazard that the datasheet's comment names
    assert float(spice_unit_convert(("\u03bcm\u00b2", "42500"))) == 42500


def test_area_is_measured_on_the_gds_that_make_builds(tmp_path):
    gds = ROOT / "build" / "layout" / "potentiostat" / "potentiostat.gds"
    assert benches.layout_file(SHEET) == gds
    assert benches.layout_file(benches.typical_sheet(out=tmp_path / "build" / "cace")) == tmp_path / gds.relative_to(ROOT)
    assert benches.layout_parameters(SHEET) == ["area"]


def test_missing_gds_fails_before_cace_runs(tmp_path, monkeypatch):
    # CACE 2.13 would stop at its layout extraction without naming the file it looked for
    monkeypatch.setattr(benches, "ROOT", tmp_path)
    monkeypatch.setattr(benches, "layout_file", lambda sheet=None: tmp_path / "potentiostat.gds")
    with pytest.raises(benches.BenchError, match="no layout .*potentiostat.gds"):
        benches.cace()
    assert not (tmp_path / "build" / "cace" / "cace.log").exists()


def test_parameter_of_an_unknown_tool_fails(tmp_path):
    sheet = yaml.safe_load(SHEET.read_text())
    sheet["parameters"]["drc"] = {"display": "drc", "spec": {"drc_errors": {"maximum": {"value": 0}}}, "tool": "magic_drc"}
    path = tmp_path / "sheet.yaml"
    path.write_text(yaml.safe_dump(sheet, allow_unicode=True))
    with pytest.raises(benches.BenchError, match="magic_drc"):
        benches.layout_parameters(path)


def test_datasheet_without_a_layout_path_fails(tmp_path):
    sheet = yaml.safe_load(SHEET.read_text())
    del sheet["paths"]["layout"]
    path = tmp_path / "sheet.yaml"
    path.write_text(yaml.safe_dump(sheet, allow_unicode=True))
    with pytest.raises(benches.BenchError, match="no layout path"):
        benches.layout_file(path)


# the layout pass and its summary

def test_layout_pass_gives_the_area_under_its_row_s_figure(tmp_path):
    statuses = benches.cace_statuses(summary(tmp_path, [], area_row()), SHEET, ["area"])
    assert set(statuses) == {AREA}
    assert statuses[AREA][0] == "Fail"
    assert benches.area_figure(statuses[AREA][1]) == (61438.859, 42500)
    assert benches.judge(statuses, benches.stretch_figures()) == ([], [AREA])


def test_schematic_pass_leaves_the_area_out(tmp_path):
    ran = [name for name in yaml.safe_load(SHEET.read_text())["parameters"] if name != "area"]
    statuses = benches.cace_statuses(summary(tmp_path, ran, area_row(value="\u200b", status="Skip 🟧")), SHEET, ran)
    assert AREA not in statuses and "dc.drift_mv" in statuses


def test_missing_area_row_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="no row for area.area"):
        benches.cace_statuses(summary(tmp_path, [], None), SHEET, ["area"])


@pytest.mark.parametrize("status", ["Skip 🟧", "Error ❗", ""])
def test_area_neither_passed_nor_failed_fails(tmp_path, status):
    with pytest.raises(benches.BenchError, match="neither Pass nor Fail"):
        benches.cace_statuses(summary(tmp_path, [], area_row(status=status)), SHEET, ["area"])


def test_parameter_that_ran_where_it_should_not_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="was not run here"):
        benches.cace_statuses(summary(tmp_path, [], area_row(), skipped="Pass ✅"), SHEET, ["area"])


@pytest.mark.parametrize("value, limit", [("\u200b", "42500 µm²"), ("61,438.859 µm²", "42500 µm²"),
                                          ("61438.859", "42500 µm²"), ("61438.859 μm²", "42500 μm²"),
                                          ("61438.859 µm²", "any"), ("nan µm²", "42500 µm²")])
def test_garbled_area_cell_fails(tmp_path, value, limit):
    statuses = benches.cace_statuses(summary(tmp_path, [], area_row(value=value, limit=limit)), SHEET, ["area"])
    with pytest.raises(benches.BenchError, match="no value and maximum"):
        benches.area_figure(statuses[AREA][1])


def test_area_row_of_other_columns_fails():
    with pytest.raises(benches.BenchError, match="columns"):
        benches.area_figure("layout area (µm²) | magic_area | area | 61438.859 µm² | Fail ❌")


# the area against its row

@pytest.mark.parametrize("value, status", [("42500.001 µm²", "Fail ❌"), ("42500.000 µm²", "Pass ✅"),
                                           ("42500.000 µm²", "Fail ❌"), ("42499.999 µm²", "Pass ✅")])
def test_area_just_past_or_within_its_limit_agrees_with_cace(tmp_path, value, status):
    statuses = benches.cace_statuses(summary(tmp_path, [], area_row(value=value, status=status)), SHEET, ["area"])
    note = benches.area_note(statuses, AREA, ROWS)
    assert note.startswith(f"CACE area: {value}, row area at most 42500 µm², {status.split()[0]}")


@pytest.mark.parametrize("value, status", [("42500.001 µm²", "Pass ✅"), ("42499.999 µm²", "Fail ❌")])
def test_area_verdict_that_disagrees_with_the_limit_fails(tmp_path, value, status):
    statuses = benches.cace_statuses(summary(tmp_path, [], area_row(value=value, status=status)), SHEET, ["area"])
    with pytest.raises(benches.BenchError, match="shows the area"):
        benches.area_note(statuses, AREA, ROWS)


def test_area_limit_other_than_the_row_s_fails(tmp_path):
    statuses = benches.cace_statuses(summary(tmp_path, [], area_row(limit="63916 µm²")), SHEET, ["area"])
    with pytest.raises(benches.BenchError, match="not that of the row"):
        benches.area_note(statuses, AREA, ROWS)


def test_area_without_a_status_fails():
    with pytest.raises(benches.BenchError, match="no status"):
        benches.area_note({}, AREA, ROWS)


# the stretch area beside the binding rows

@pytest.mark.parametrize("first, second", [("dc.gain_error_pct", AREA), (AREA, "dc.gain_error_pct")])
def test_binding_failure_gates_beside_a_missed_area_in_either_order(first, second):
    statuses = {first: ("Fail", first), second: ("Fail", second), "idle.idd_ua": ("Pass", "idle")}
    assert benches.judge(statuses, benches.stretch_figures()) == (["dc.gain_error_pct"], [AREA])


def test_merged_summary_sets_the_area_row_beside_the_electrical_rows(tmp_path):
    ran = [name for name in yaml.safe_load(SHEET.read_text())["parameters"] if name != "area"]
    schematic = summary(tmp_path, ran, area_row(value="\u200b", status="Skip 🟧"), name="schematic.md",
                        source="schematic")
    layout = summary(tmp_path, [], area_row(), name="layout.md")
    text = benches.merged_summary(schematic, layout, SHEET)
    assert area_row() in text.splitlines() and "Skip" not in text
    assert "**netlist source**: schematic, and layout for area" in text
    path = tmp_path / "merged.md"
    path.write_text(text)
    statuses = benches.cace_statuses(path, SHEET)
    assert statuses[AREA][0] == "Fail" and statuses["dc.drift_mv"][0] == "Pass"
