import pytest

from gamut import spice

CONFIG = """[library]
cells = ["output_mirror", "potentiostat"]
"""
LIMITS = """kind = "analog"
kit = "sky130"

[[spec]]
name = "gain_error"
figure = "dc.gain_error_pct"
max = 2

[[spec]]
name = "area"
figure = "potentiostat.area_um2"
max = 42500
stretch = true

[[spec]]
name = "tear_gain_error"
figure = "tear_dc.gain_error_pct"
cell = "tear_channel"
max = 2

[[spec]]
name = "tear_area"
figure = "tear_channel.area_um2"
max = 63916
stretch = true
"""


def files(tmp_path, limits=LIMITS, config=CONFIG):
    (tmp_path / "limits.toml").write_text(limits)
    (tmp_path / "config.toml").write_text(config)
    return tmp_path / "limits.toml", tmp_path / "config.toml"


def test_rows_of_a_cell_not_built_are_left_out(tmp_path):
    rows = spice.spec_rows(*files(tmp_path))
    assert [row["name"] for row in rows] == ["gain_error", "area"]


def test_rows_of_a_cell_once_built_are_kept(tmp_path):
    config = CONFIG.replace('"potentiostat"]', '"potentiostat", "tear_channel"]')
    rows = spice.spec_rows(*files(tmp_path, config=config))
    assert [row["name"] for row in rows] == ["gain_error", "area", "tear_gain_error", "tear_area"]


def test_locked_rows_of_the_tear_channel_are_not_built_yet():
    names = [row["name"] for row in spice.spec_rows()]
    assert "gain_error" in names and "area" in names
    assert not [name for name in names if name.startswith("tear_")]


@pytest.mark.parametrize("limits, config", [(LIMITS, "[library]\n"), (LIMITS + "[[spec\n", CONFIG),
                                            (LIMITS + '[[spec]]\nname = "noise"\n', CONFIG),
                                            (LIMITS, "library = 1\n"), (LIMITS, "[library]\ncells = []\n"),
                                            (LIMITS, "[library]\ncells = [1]\n"), ("spec = 3\n", CONFIG),
                                            (LIMITS + '[[spec]]\nname = "noise"\nfigure = 3\n', CONFIG),
                                            (LIMITS + '[[spec]]\nname = "noise"\nfigure = "n.x"\ncell = 2\n', CONFIG)])
def test_garbled_limits_or_configuration_fail(tmp_path, limits, config):
    with pytest.raises(spice.SpiceError):
        spice.spec_rows(*files(tmp_path, limits, config))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.spec_rows(tmp_path / "absent.toml", files(tmp_path)[1])


@pytest.mark.parametrize("word, value", [("6u", 6e-6), ("200n", 2e-7), ("1k", 1e3), ("2.2meg", 2.2e6),
                                         ("1e-3", 1e-3), ("-5m", -5e-3), (" 10p ", 1e-11)])
def test_spice_numbers_by_hand(word, value):
    assert spice.number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["", "u", "6x", "6 u", "1e", "fast"])
def test_garbled_spice_numbers_fail(word):
    with pytest.raises(spice.SpiceError):
        spice.number(word)


@pytest.mark.parametrize("names, chosen", [("tt,ss_cold_low", ["tt", "ss_cold_low"]),
                                           ("ss_cold_low,tt", ["ss_cold_low", "tt"])])
def test_corners_are_chosen_by_name_in_the_list_order(names, chosen):
    assert [corner.name for corner in spice.chosen_corners(names)] == chosen


@pytest.mark.parametrize("names", ["tt,nokit_corner", "", "tt,,ss_cold_low"])
def test_unknown_or_empty_corner_name_fails(names):
    with pytest.raises(spice.SpiceError, match="no corner"):
        spice.chosen_corners(names)
