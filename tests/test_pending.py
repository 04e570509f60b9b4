import json

import pytest

from gamut import pending, spice

STRETCH = ["area", "psrr", "potential", "compliance"]
NOTES = ["stretch row area, missed: 61450.58 um2 (at most 42500) at the bounding box of potentiostat",
         "stretch row psrr, missed: 36.96688 dB (at least 60) at ss_cold_low; 3 values from 36.967 to 51.198, 3 outside",
         "stretch row potential, met: 780.1 mV (at least 500, at most 800) at ss_cold_low; 3 values from 566.74 to 780.1",
         "stretch row compliance, missed: 0.320172 V (at least 0.4) at ss_cold_low; 3 values from 0.32017 to 1.3977, 1 outside",
         "stretch row tear_area, not measured: tear_channel has no layout yet"]
ROWS = {"area": "61,451 um2 of 42,500 at the bounding box of potentiostat",
        "psrr": "36.97 dB of 60 at ss_cold_low",
        "compliance": "0.320 V of 0.4 at ss_cold_low"}


def report(tmp_path, notes=NOTES, text=None):
    path = tmp_path / "report.json"
    path.write_text(text if text is not None else json.dumps({"checks": {"spec": {"notes": notes}}}))
    return path


def pending_file(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("tear_channel:*              not built\n"
                    + "".join(f"stretch:{name:<18} {reason}\n" for name, reason in rows.items()))
    return path


def check(tmp_path, notes=NOTES, rows=ROWS):
    return pending.disagreements(pending.stretch_notes(report(tmp_path, notes)),
                                 pending.pending_rows(pending_file(tmp_path, rows)), STRETCH)


def test_rows_that_match_the_report_agree(tmp_path):
    assert check(tmp_path) == []


def test_missed_row_without_its_pending_row_fails(tmp_path):
    rows = {name: reason for name, reason in ROWS.items() if name != "psrr"}
    assert [line for line in check(tmp_path, rows=rows) if "psrr" in line and "no stretch:psrr" in line]


def test_pending_row_of_a_met_row_fails(tmp_path):
    rows = {**ROWS, "potential": "780.1 mV at ss_cold_low"}
    assert [line for line in check(tmp_path, rows=rows) if "row is met" in line]


@pytest.mark.parametrize("value, agrees", [("36.929", False), ("36.931", True), ("37.003", True), ("37.005", False)])
def test_figure_either_side_of_the_rounding(tmp_path, value, agrees):
    rows = {**ROWS, "psrr": f"{value} dB of 60 at ss_cold_low"}
    assert (check(tmp_path, rows=rows) == []) == agrees


def test_figure_with_thousands_separators_reads_whole(tmp_path):
    assert pending.first_number("61,451 um2 of 42,500") == 61451


def test_pending_row_without_the_corner_fails(tmp_path):
    rows = {**ROWS, "compliance": "0.320 V of 0.4 at ff_hot_high"}
    assert [line for line in check(tmp_path, rows=rows) if "corner ss_cold_low" in line]


def test_pending_row_of_a_row_not_built_fails(tmp_path):
    rows = {**ROWS, "tear_area": "not measured"}
    assert [line for line in check(tmp_path, rows=rows) if "stretch:tear_area names no stretch row" in line]


def test_report_without_a_stretch_row_fails(tmp_path):
    notes = [note for note in NOTES if not note.startswith("stretch row area,")]
    assert [line for line in check(tmp_path, notes=notes) if "no note of stretch row area" in line]


@pytest.mark.parametrize("text", ["", "{", json.dumps({"checks": {}}), json.dumps({"checks": {"spec": {}}}),
                                  json.dumps({"checks": {"spec": {"notes": "stretch row area, missed: 1"}}}),
                                  json.dumps({"checks": {"spec": {"notes": ["stretch row area missed 61450"]}}}),
                                  json.dumps({"checks": {"spec": {"notes": NOTES + NOTES[:1]}}})])
def test_garbled_report_fails(tmp_path, text):
    with pytest.raises(pending.PendingError):
        pending.stretch_notes(report(tmp_path, text=text))


def test_missing_report_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.stretch_notes(tmp_path / "report.json")


@pytest.mark.parametrize("line", ["stretch:*    every stretch row", "stretch:area", "stretch:area  one\nstretch:area  two"])
def test_garbled_pending_row_fails(tmp_path, line):
    path = tmp_path / "pending"
    path.write_text(line + "\n")
    with pytest.raises(pending.PendingError):
        pending.pending_rows(path)


def test_committed_stretch_rows_name_stretch_rows_of_built_cells():
    stretch_rows = {row["name"] for row in spice.spec_rows() if row.get("stretch")}
    assert set(pending.pending_rows()) <= stretch_rows
