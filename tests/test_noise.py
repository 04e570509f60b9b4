import json
import math
from pathlib import Path

import pytest

from deck_lines import block, ngspice
from gamut import benches, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "benches" / "noise.spice"
SIZES = ROOT / "build" / "sizing" / "sizes.json"
FIT = ROOT / "build" / "devicefit" / "fit.json"
LIMIT = next(row["max"] for row in spice.spec_rows() if row["figure"] == "noise.in_rms_na")
FIGURES = ["in_rms_na", "in_6u_na", "in_60u_na"]
M2 = "onoise_total.m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5"
# ef of every bin of the kit's nfet_g5v0d10v5 (nhv_model)
FLICKER_EXPONENT = 0.89


def deck_text():
    assert DECK.is_file(), "no noise deck; run make benches"
    return DECK.read_text()


def lines_between(start, stop):
    return block(DECK, start, stop)


def with_m2_part(text):
    """The deck with M2's part at 60 uA read from ngspice's noise of each device and printed."""
    edits = [
        ("let onoise_pts = vector(npts)\n",
         "let onoise_pts = vector(npts)\nlet m2_pts = vector(npts)\nlet m2_flicker_pts = vector(npts)\n"),
        ("  let onoise_pts[k] = onoise_total\n",
         f"  let onoise_pts[k] = onoise_total\n  let m2_pts[k] = {M2}\n  let m2_flicker_pts[k] = {M2}.1overf\n"),
        (".endc\n",
         "let m2_60u_na = 1e9 * m2_pts[1] / gain_pts[1]\nlet m2_flicker_60u_na = 1e9 * m2_flicker_pts[1] / gain_pts[1]\n"
         "print m2_60u_na\nprint m2_flicker_60u_na\n.endc\n"),
    ]
    for old, new in edits:
        assert text.count(old) == 1, f"the noise deck no longer has exactly one {old.strip()!r}"
        text = text.replace(old, new)
    return text


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Figures of the noise deck at a corner and C_WE, each run once; with M2's part on request."""
    named = {corner.name: corner for corner in spice.corners()}
    folder = tmp_path_factory.mktemp("noise")
    done = {}

    def run(corner, cdl_we, m2=False):
        key = (corner, cdl_we, m2)
        if key not in done:
            deck = DECK
            names = list(FIGURES)
            if m2:
                deck = folder / "noise_m2.spice"
                deck.write_text(with_m2_part(deck_text()))
                names += ["m2_60u_na", "m2_flicker_60u_na"]
            log = benches.plain_run(deck, named[corner], folder / f"{corner}_{cdl_we}_{m2}", params={"cdl_we": cdl_we})
            done[key] = benches.figures(log, names)
        return done[key]

    return run


@pytest.fixture(scope="module")
def design():
    assert FIT.is_file(), "no device fit; run make fit"
    sized = sizing.Sizing(json.loads(FIT.read_text()))
    sized.run()
    return sized


# the sizing at another C_WE

def test_cell_admittance_at_another_c_we_by_hand():
    assert sizing.cell_admittance(1e3, 10e3, 1e-12) == pytest.approx(math.hypot(1e-4, 2 * math.pi * 1e3 * 1e-12))
    assert sizing.sensor_share(1e3, 10e3, 1e-12) == pytest.approx(10e3 / 10.2e3, rel=1e-6)


def test_default_c_we_gives_the_sized_prediction(design):
    sized = json.loads(SIZES.read_text())["predictions"]["noise"]["tt/60u"]["total"]
    assert design.noise("tt", sizing.SENSOR_MAX, design.m2_w) == pytest.approx(sized, rel=1e-12)
    assert design.noise("tt", sizing.SENSOR_MAX, design.m2_w, cdl_we=1e-12) < sized / 2


# the bench against the sizing's device-by-device prediction

@pytest.mark.parametrize("cdl_we, farads", [("1p", 1e-12), ("200n", 200e-9)])
def test_noise_at_60_ua_against_the_sizing(simulated, design, cdl_we, farads):
    measured = simulated("tt", cdl_we)["in_60u_na"] * 1e-9
    predicted = design.noise("tt", sizing.SENSOR_MAX, design.m2_w, cdl_we=farads)
    assert measured == pytest.approx(predicted, rel=0.20)


def test_m2_flicker_against_the_hand_check(simulated):
    values = simulated("tt", "200n", m2=True)
    hand = json.loads(SIZES.read_text())["predictions"]["noise_hand_check"]
    # the fit reads K from 1 to 10 Hz as a 1/f density, but the kit's falls as 1/f^ef, so the
    # C_WE path, which weighs the band's top, carries about 1.33 times the 1/f hand figure
    ef = FLICKER_EXPONENT
    fitted = (1 - ef) * math.log(10) / (10 ** (1 - ef) - 1)
    top = 2 * sizing.NOISE_BAND[1] ** (1 - ef) / (3 - ef)
    assert values["m2_flicker_60u_na"] * 1e-9 == pytest.approx(hand * math.sqrt(fitted * top), rel=0.25)
    assert values["m2_flicker_60u_na"] < values["m2_60u_na"] < values["in_60u_na"]


# the figure lines on made-up vectors

def run_lines(tmp_path, lines, vectors, names):
    """Deck lines on made-up vectors; a nan in a vector is made as inf - inf, as ngspice makes it."""
    text = ["* noise deck lines on made-up vectors", ".control", "let huge = 1e300"]
    for name, values in vectors.items():
        text.append(f"compose {name} values " + " ".join("0" if math.isnan(v) else f"{v:.12g}" for v in values))
        text += [f"let {name}[{k}] = huge * huge - huge * huge" for k, v in enumerate(values) if math.isnan(v)]
    text += lines + [".endc", ".end"]
    return benches.figures(ngspice(tmp_path, "\n".join(text) + "\n", "lines.sp"), names)


def made_up(onoise, gains=(1.0, 1.0)):
    """The vectors of the two runs: output noise in A rms and the mirror gain at 6 and 60 uA."""
    currents = [6e-6, 60e-6]
    return {"isense_pts": currents, "iout_pts": [i * g for i, g in zip(currents, gains)], "onoise_pts": list(onoise)}


def figures_of(tmp_path, vectors, names=FIGURES):
    lines = lines_between("* figures begin", "* figures end") + [f"print {name}" for name in FIGURES]
    return run_lines(tmp_path, lines, vectors, names)


@pytest.mark.parametrize("onoise", [(1.2e-9, 1.5e-9), (1.5e-9, 1.2e-9)])
def test_larger_of_the_two_currents_in_either_order(tmp_path, onoise):
    values = figures_of(tmp_path, made_up(onoise))
    assert values["in_rms_na"] == pytest.approx(1.5, rel=1e-9)
    assert values["in_6u_na"] == pytest.approx(onoise[0] * 1e9, rel=1e-9)
    assert values["in_60u_na"] == pytest.approx(onoise[1] * 1e9, rel=1e-9)


def test_output_noise_is_divided_by_the_mirror_gain(tmp_path):
    values = figures_of(tmp_path, made_up((0.9e-9, 1.0e-9), gains=(0.9, 0.8)))
    assert values["in_6u_na"] == pytest.approx(1.0, rel=1e-9)
    assert values["in_60u_na"] == pytest.approx(1.25, rel=1e-9)
    assert values["in_rms_na"] == pytest.approx(1.25, rel=1e-9)


def test_noise_just_past_its_limit_reads_past_it(tmp_path):
    values = figures_of(tmp_path, made_up((1.0e-9, (LIMIT + 0.01) * 1e-9)))
    assert values["in_rms_na"] == pytest.approx(LIMIT + 0.01, rel=1e-9)
    assert values["in_rms_na"] > LIMIT


@pytest.mark.parametrize("index", [0, 1])
def test_nan_in_either_current_fails(tmp_path, index):
    onoise = [1.0e-9, 1.5e-9]
    onoise[index] = math.nan
    with pytest.raises(benches.BenchError, match="in_rms_na = -?nan is not a number"):
        figures_of(tmp_path, made_up(onoise), ["in_rms_na"])


def test_missing_input_fails(tmp_path):
    vectors = made_up((1.0e-9, 1.5e-9))
    del vectors["onoise_pts"]
    with pytest.raises(benches.BenchError, match="has no in_rms_na"):
        figures_of(tmp_path, vectors)


@pytest.mark.parametrize("log", ["nothing printed\n", "in_rms_na = 1.2.3\n", "in_rms_na = -nan\n",
                                 "in_rms_na = 1\nin_rms_na = 2\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(benches.BenchError):
        benches.figures(log, ["in_rms_na"])


# the deck's own guard before it writes its figures

def guarded(tmp_path, vectors, miss_pct=0.0):
    lines = [f"let target_miss_pct = {miss_pct:g}"] + lines_between("* figures begin", ".endc")
    return run_lines(tmp_path, lines, vectors, FIGURES)


def test_guard_writes_the_figures_of_a_good_run(tmp_path):
    values = guarded(tmp_path, made_up((1.0e-9, 1.5e-9)))
    assert values["in_rms_na"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("onoise", [(math.nan, 1.5e-9), (1.0e-9, math.nan), (0.0, 0.0)])
def test_guard_writes_no_figure_for_nan_or_zero_noise(tmp_path, onoise):
    with pytest.raises(benches.BenchError, match="has no in_rms_na"):
        guarded(tmp_path, made_up(onoise))


def test_guard_writes_no_figure_when_the_current_misses_its_target(tmp_path):
    with pytest.raises(benches.BenchError, match="has no in_rms_na"):
        guarded(tmp_path, made_up((1.0e-9, 1.5e-9)), miss_pct=1.5)


def test_failed_run_fails(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text(deck_text().replace(" three_electrode_cell cdl_we=", " nosuchcell cdl_we=", 1))
    typical = next(corner for corner in spice.corners() if corner.name == "tt")
    with pytest.raises(benches.BenchError, match="broken"):
        benches.plain_run(deck, typical, tmp_path / "run")
