import json
from pathlib import Path

import pytest

from gamut import opcheck, spice
from gamut.opcheck import CheckError

ROOT = Path(__file__).resolve().parent.parent


def test_agreement_within_twenty_percent_either_way():
    rows = opcheck.compare({"a": 1.0, "b": 1.0}, {"a": 1.2, "b": 0.8})
    assert [row[4] for row in rows] == [True, True]


def test_just_past_twenty_percent_either_way_misses():
    rows = opcheck.compare({"a": 1.0, "b": 1.0}, {"a": 1.2001, "b": 0.7999})
    assert [row[4] for row in rows] == [False, False]


def test_missing_or_signless_figure_fails():
    with pytest.raises(CheckError, match="no simulated"):
        opcheck.compare({"a": 1.0}, {"b": 1.0})
    with pytest.raises(CheckError, match="positive"):
        opcheck.compare({"a": 1.0}, {"a": -1.0})


def test_sensor_current_off_its_target_fails():
    log = "vre = 0.68\nvout = 0.86\niout = 6e-5\nsensor = 6.1e-5\n"
    with pytest.raises(CheckError, match="within 1%"):
        opcheck.read(log, 60e-6)
    assert opcheck.read(log.replace("6.1e-5", "6.05e-5"), 60e-6)["vre"] == 0.68


def test_log_without_a_figure_fails():
    with pytest.raises(spice.SpiceError, match="vout"):
        opcheck.read("vre = 0.68\niout = 6e-5\nsensor = 6e-5\n", 60e-6)


def test_built_operating_point_agrees_with_the_sizing():
    path = ROOT / "build" / "sizing" / "opcheck.json"
    assert path.is_file(), "no operating point check; run make report"
    rows = json.loads(path.read_text())["rows"]
    assert {row["name"] for row in rows} == {"vre_6u", "vre_60u", "vout_6u", "vout_60u"}
    assert all(row["agrees"] for row in rows)


def test_cell_model_divides_as_drawn(tmp_path):
    # 1 V at CE with R_WE = 10 kohm: V(RE) = (200 + 10k) / (2k + 200 + 200 + 10k)
    deck = f""".include {opcheck.CELL_MODEL}
vce ce 0 dc 1 ac 1
xquiet ce re 0 three_electrode_cell r_we=10k noisy=0
xloud ce re2 0 three_electrode_cell r_we=10k
.control
op
echo vre = $&v(re)
echo current = $&i(vce)
noise v(re) vce dec 1 1k 10k
echo quiet = $&onoise_total
destroy all
noise v(re2) vce dec 1 1k 10k
echo loud = $&onoise_total
.endc"""
    typical = next(c for c in spice.corners() if c.name == "tt")
    values = spice.printed(spice.run(tmp_path, "cell", typical, deck), ["vre", "current", "quiet", "loud"])
    assert values["vre"] == pytest.approx(10200 / 12400, rel=1e-5)
    assert -values["current"] == pytest.approx(2 / 12400, rel=1e-5)
    assert values["quiet"] == 0 and values["loud"] > 0
