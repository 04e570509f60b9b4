"""The loop bench's figure lines are taken from the generated deck, between '* figures begin' and
'* figures end', so that what is tested is what the sign-off runs. They read the raw results of each
run: vcellN and vblockN, the two sides of vinj in the voltage run, and icellN, i(vinj) in the current
run."""
import json
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from deck_lines import block, ngspice
from gamut import benches, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "benches" / "loop.spice"
CASES = ROOT / "tests" / "cases" / "loop"
LIMIT = next(row for row in tomllib.loads((ROOT / "signoff" / "potentiostat.limits.toml").read_text())["spec"]
             if row["figure"] == "loop.pm_deg")["min"]
FIGURES = ["pm_deg", "phase_min_deg"]
COMBINE = "  let t = (tv * ti - 1) / (tv + ti + 2)"
NOTHING = "so no figure is written"


def figure_lines():
    return block(DECK)


def voltage_alone(lines):
    assert lines.count(COMBINE) == 1
    return [("  let t = tv" if line == COMBINE else line) for line in lines]


def errors(log):
    return [line for line in log.splitlines() if spice.ERROR.search(line)]


def read(log):
    assert not errors(log), errors(log)
    return benches.figures(log, FIGURES)


def refused(log, reason):
    with pytest.raises(benches.BenchError, match="has no pm_deg"):
        benches.figures(log, FIGURES)
    assert any(reason in line and NOTHING in line for line in log.splitlines()), log[-2000:]


# the loop of tests/cases/loop/known_loop.spice by hand

FINE = np.logspace(-1, 9, 400001)


def known_gain(a, voltage=False, f1=1e3, f2=20e6, r_out=5e3, c_pin=10e-12, r_in=20e3, c_in=3e-12):
    s = 2j * np.pi * FINE
    amplifier = a / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))
    y_in = 1 / r_in + s * c_in
    if not voltage:
        return amplifier / (1 + r_out * (s * c_pin + y_in))
    # Tv = (open-circuit drive) + Zo / Zi
    return (amplifier + r_out * y_in) / (1 + s * r_out * c_pin)


def hand_margins(loop):
    gain = np.abs(loop)
    margin = 180 + np.degrees(np.unwrap(np.angle(loop)))
    found = []
    for point in np.flatnonzero(np.diff(gain >= 1)):
        fraction = np.log(gain[point]) / np.log(gain[point] / gain[point + 1])
        found.append(margin[point] + fraction * (margin[point + 1] - margin[point]))
    return found


def known_run(tmp_path, params="", lines=None):
    case = (CASES / "known_loop.spice").read_text()
    marker = "* figure lines of the loop bench\n"
    assert marker in case
    text = case.replace(marker, "\n".join(lines or figure_lines()) + "\n")
    return ngspice(tmp_path / "known", text.replace(".control\n", params + ".control\n", 1))


def test_known_loop_shares_the_break_and_the_sweep_of_the_bench():
    bench = {line.strip() for line in DECK.read_text().splitlines()}
    case = [line.strip() for line in (CASES / "known_loop.spice").read_text().splitlines()]
    shared = [line for line in case if line.startswith(("vinj", "iinj", "ac "))
              or (line.startswith(("let", "alter")) and re.search(r"\b(vinj|iinj|vcell|vblock|icell)", line))]
    assert len(shared) >= 11
    assert [line for line in shared if line not in bench] == []


def test_known_loop_reads_its_margin_by_hand(tmp_path):
    by_hand = min(hand_margins(known_gain(3000)) + hand_margins(known_gain(1000)))
    log = known_run(tmp_path)
    values = read(log)
    assert 50 < by_hand < 52
    assert values["pm_deg"] == pytest.approx(by_hand, abs=1.0)
    assert values["phase_min_deg"] == pytest.approx(by_hand, abs=1.0)
    # positive at low frequency, and loaded by the 20 kOhm input: 1000 x 20k / 25k
    assert float(re.search(r"(?m)^t_low = (\S+)$", log)[1]) == pytest.approx(800, rel=1e-3)


def test_known_loop_by_voltage_injection_alone_misreads(tmp_path):
    true = min(hand_margins(known_gain(3000)) + hand_margins(known_gain(1000)))
    by_hand = min(hand_margins(known_gain(3000, voltage=True)) + hand_margins(known_gain(1000, voltage=True)))
    alone = read(known_run(tmp_path, lines=voltage_alone(figure_lines())))["pm_deg"]
    assert alone == pytest.approx(by_hand, abs=1.0)
    # the 20 kOhm and 3 pF at the break make the voltage injection read 10 degrees high
    assert alone - true > 8


def test_known_loop_just_under_45_reads_under_45(tmp_path):
    by_hand = min(hand_margins(known_gain(3900)) + hand_margins(known_gain(1000)))
    assert LIMIT - 1 < by_hand < LIMIT
    values = read(known_run(tmp_path, ".param a0=3900\n"))
    assert values["pm_deg"] == pytest.approx(by_hand, abs=0.2)
    assert values["pm_deg"] < LIMIT


def test_known_loop_with_positive_feedback_fails(tmp_path):
    refused(known_run(tmp_path, ".param a0=-3000 a1=-1000\n"), "not positive at the lowest frequency")


def test_known_loop_that_never_reaches_unity_fails(tmp_path):
    refused(known_run(tmp_path, ".param a0=0.5 a1=0.5\n"), "never crosses unity")


# made-up loop gains, combined back into the raw results of the two injections

FREQ = np.logspace(-1, 9, 201)


def shape(*corners):
    """A loop gain from (point, gain in dB, margin in degrees) corners, linear between them."""
    index = np.arange(len(FREQ))
    at, db, margin = (np.array(column, dtype=float) for column in zip(*corners))
    return 10 ** (np.interp(index, at, db) / 20) * np.exp(1j * np.radians(np.interp(index, at, margin) - 180))


def injections(loop, ratio=0.2 + 0.1j):
    tv = loop + (loop + 1) * ratio
    ti = loop + (loop + 1) / ratio
    return {"vcell": -tv, "vblock": np.ones_like(loop), "icell": -ti / (1 + ti)}


def compose(name, values):
    # parenthesized, since ngspice reads "1 -2" as 1 - 2
    return f"compose {name} values " + " ".join(f"({value:.15g})" for value in values)


def made_up(tmp_path, runs, target_miss=0.0, drop=(), zero=()):
    lines = ["* loop figure lines on made-up loop gains", "rdummy n0 0 1", ".control", "op", "setplot const",
             f"let nruns = {len(runs)}", f"let target_miss_pct = {target_miss}", compose("freq", FREQ)]
    for run, loop in enumerate(runs):
        for name, values in injections(loop).items():
            name = f"{name}{run}"
            if name in drop:
                continue
            if name in zero:
                values = values.copy()
                values[100] = 0
            lines += [compose(f"{name}_re", values.real), compose(f"{name}_im", values.imag),
                      f"let {name} = {name}_re + j({name}_im)"]
    lines += figure_lines() + [".endc", ".end"]
    return ngspice(tmp_path / "made_up", "\n".join(lines) + "\n")


def crossing(margin, at=100):
    """One crossing down at `at`, the margin flat around it."""
    return shape((0, 40, 180), (at - 60, 30, 170), (at - 10, 10, margin), (at + 10, -10, margin), (200, -60, 0))


BENIGN = crossing(80)


@pytest.mark.parametrize("margin", [LIMIT - 0.1, LIMIT + 0.1])
def test_margin_either_side_of_the_limit_reads_as_it_is(tmp_path, margin):
    values = read(made_up(tmp_path, [crossing(margin), BENIGN]))
    assert values["pm_deg"] == pytest.approx(margin, abs=1e-6)
    assert (values["pm_deg"] < LIMIT) == (margin < LIMIT)


@pytest.mark.parametrize("first, second", [(50, 40), (40, 50)])
def test_two_crossings_in_either_order_give_the_smaller(tmp_path, first, second):
    # up through unity at point 50 and down at point 150
    loop = shape((0, -20, 180), (40, -4, first), (60, 4, first), (100, 20, 120), (140, 4, second),
                 (160, -4, second), (200, -20, 60))
    values = read(made_up(tmp_path, [loop, BENIGN]))
    assert values["pm_deg"] == pytest.approx(40, abs=1e-6)


@pytest.mark.parametrize("first, second", [(50, 60), (60, 50)])
def test_two_currents_in_either_order_give_the_smaller(tmp_path, first, second):
    values = read(made_up(tmp_path, [crossing(first, 90), crossing(second, 110)]))
    assert values["pm_deg"] == pytest.approx(50, abs=1e-6)


@pytest.mark.parametrize("first, second", [(30, 35), (35, 30)])
def test_least_phase_above_unity_in_either_order_gives_the_smaller(tmp_path, first, second):
    # two dips above unity, one deeper dip after the crossing that must not count
    loop = shape((0, 40, 180), (40, 35, first), (70, 30, 120), (100, 25, second), (130, 10, 60),
                 (140, 6, 60), (160, -6, 60), (180, -20, 10), (200, -40, 20))
    values = read(made_up(tmp_path, [loop, BENIGN]))
    assert values["pm_deg"] == pytest.approx(60, abs=1e-6)
    assert values["phase_min_deg"] == pytest.approx(30, abs=1e-6)


def test_phase_past_minus_180_is_unwrapped(tmp_path):
    # conditionally stable: the phase passes -180 degrees above unity and comes back
    loop = shape((0, 40, 180), (40, 35, 90), (60, 30, -20), (80, 25, 90), (90, 10, 50), (110, -10, 50),
                 (200, -40, 0))
    values = read(made_up(tmp_path, [loop, BENIGN]))
    assert values["pm_deg"] == pytest.approx(50, abs=1e-6)
    assert values["phase_min_deg"] == pytest.approx(-20, abs=1e-6)
    values = read(made_up(tmp_path, [crossing(-10), BENIGN]))
    assert values["pm_deg"] == pytest.approx(-10, abs=1e-6)


@pytest.mark.parametrize("db", [20, -20])
def test_loop_gain_that_never_crosses_unity_fails(tmp_path, db):
    flat = shape((0, db, 180), (200, db, 90))
    refused(made_up(tmp_path, [BENIGN, flat]), "never crosses unity")


def test_loop_gain_negative_at_low_frequency_fails(tmp_path):
    refused(made_up(tmp_path, [BENIGN, shape((0, 40, 0), (200, -40, -90))]), "not positive")


def test_missing_injection_result_fails(tmp_path):
    log = made_up(tmp_path, [BENIGN, BENIGN], drop=("icell1",))
    assert errors(log)
    refused(log, "no complete loop gain")


def test_garbled_injection_result_fails(tmp_path):
    log = made_up(tmp_path, [BENIGN, BENIGN], zero=("vblock1",))
    assert errors(log)
    refused(log, "no complete loop gain")


def test_sensor_current_just_off_its_target_fails(tmp_path):
    refused(made_up(tmp_path, [BENIGN, BENIGN], target_miss=1.01), "missed its target")


@pytest.mark.parametrize("log", ["nothing printed\n", "pm_deg = 6.8e+01\n", "pm_deg = 6.8x1\nphase_min_deg = 60\n",
                                 "pm_deg = nan\nphase_min_deg = 60\n", "pm_deg = 60\npm_deg = 61\nphase_min_deg = 60\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(benches.BenchError):
        benches.figures(log, FIGURES)


# the potentiostat at the typical corner, nominal cell

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    corner = next(c for c in spice.corners() if c.name == "tt")
    return benches.plain_run(DECK, corner, tmp_path_factory.mktemp("loop_tt"))


def test_pole_at_re_against_the_hand_calculation(typical):
    # 5 kOhm into the pin capacitor and M2's gate, read at 60 uA
    read(typical)
    bench = benches.figures(typical, ["re_pole_khz", "cin_pf"])
    loop = json.loads((ROOT / "build" / "sizing" / "sizes.json").read_text())["predictions"]["loop"]
    by_hand = 1 / (2 * np.pi * 5e3 * (10e-12 + loop["cgs2_f"]))
    assert bench["cin_pf"] * 1e-12 == pytest.approx(loop["cgs2_f"], rel=0.10)
    assert bench["re_pole_khz"] * 1e3 == pytest.approx(by_hand, rel=0.05)
    assert bench["re_pole_khz"] * 1e3 == pytest.approx(loop["re_pole_hz"], rel=0.05)


def test_voltage_injection_alone_reads_a_little_high_on_the_potentiostat(typical, tmp_path):
    # the gate's 3 pF against 5 kOhm is a light load, so the two readings differ by a few degrees
    text = DECK.read_text()
    block = "\n".join(figure_lines())
    deck = tmp_path / "loop_voltage.spice"
    deck.write_text(text.replace(block, "\n".join(voltage_alone(figure_lines()))))
    corner = next(c for c in spice.corners() if c.name == "tt")
    alone = read(benches.plain_run(deck, corner, tmp_path / "run"))["pm_deg"]
    both = read(typical)["pm_deg"]
    assert 0.5 < alone - both < 6


def test_operating_points_after_the_ac_runs_hold_at_ff_27c_3v3(tmp_path):
    # after the ac runs v() reads the ac plot, and a missing op there once set R_WE negative at
    # this crossing, so the current missed its target by 717%
    crossing = spice.Corner("ff_27c_3v3", "ff", 3.3, 27.0)
    log = benches.plain_run(DECK, crossing, tmp_path / "run", params={"cdl_we": "200n"})
    assert "Transient op" not in log
    assert 45 < benches.figures(log, ["pm_deg"])["pm_deg"] < 90
