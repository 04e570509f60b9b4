"""The loop bench's figure lines are taken from the generated deck, between '* figures begin' and
'* figures end', and so are its refinement lines, between '* refinement begins' and '* refinement
ends', so that what is tested is what the sign-off runs. The figure lines read the raw results of each
run on its own frequency vector: freqN, vcellN and vblockN, the two sides of vinj in the voltage run,
and icellN, i(vinj) in the current run."""
import json
import re
from pathlib import Path

import numpy as np
import pytest

from deck_lines import block, ngspice
from gamut import benches, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "benches" / "loop.spice"
CASES = ROOT / "tests" / "cases" / "loop"
LIMIT = next(row for row in spice.spec_rows() if row["figure"] == "loop.pm_deg")["min"]
FIGURES = ["pm_deg", "phase_min_deg"]
COMBINE = "  let t = (tv * ti - 1) / (tv + ti + 2)"
NOTHING = "so no figure is written"
STEEP = "steps by more than 90 degrees"


def figure_lines():
    return block(DECK)


def refinement_lines():
    return block(DECK, "* refinement begins", "* refinement ends")


def replaced(lines, old, new):
    assert [line.strip() for line in lines].count(old) == 1, old
    return [(new if line.strip() == old else line) for line in lines]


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
COARSE = np.logspace(-1, 9, 201)
# the dip of the case, its pole pair at FP and its zero pair at FZ
FP, FZ, Q = 930.0, 1080.0, 2000.0


def known_gain(a, voltage=False, dip=False, freq=FINE, q=Q, f1=1e3, f2=20e6, r_out=5e3, c_pin=10e-12, r_in=20e3, c_in=3e-12):
    s = 2j * np.pi * freq
    amplifier = a / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))
    if dip:
        # the case passes the ratio and its square to alter with six digits, as $& prints them
        ratio = float(f"{FP / FZ:g}")
        squared = float(f"{ratio * ratio:g}")
        wp = 2 * np.pi * FP
        amplifier = amplifier * (1 + ratio * s / (q * wp) + squared * (s / wp) ** 2) / (1 + s / (q * wp) + (s / wp) ** 2)
    y_in = 1 / r_in + s * c_in
    if not voltage:
        return amplifier / (1 + r_out * (s * c_pin + y_in))
    # Tv = (open-circuit drive) + Zo / Zi
    return (amplifier + r_out * y_in) / (1 + s * r_out * c_pin)


def sharp_grid(q):
    """FINE with dense points across the pole pair and the zero pair, for a q past what FINE resolves."""
    spans = [np.linspace(f * (1 - 50 / q), f * (1 + 50 / q), 200001) for f in (FP, FZ)]
    return np.union1d(FINE, np.concatenate(spans))


def hand_margins(loop):
    gain = np.abs(loop)
    margin = 180 + np.degrees(np.unwrap(np.angle(loop)))
    found = []
    for point in np.flatnonzero(np.diff(gain >= 1)):
        fraction = np.log(gain[point]) / np.log(gain[point] / gain[point + 1])
        found.append(margin[point] + fraction * (margin[point + 1] - margin[point]))
    return found


def hand_least_above_unity(loop):
    margin = 180 + np.degrees(np.unwrap(np.angle(loop)))
    return margin[np.abs(loop) >= 1].min()


def known_run(tmp_path, params="", lines=None, refinement=None):
    case = (CASES / "known_loop.spice").read_text()
    markers = ["* refinement lines of the loop bench\n", "* figure lines of the loop bench\n"]
    assert all(case.count(marker) == 1 for marker in markers)
    text = case.replace(markers[0], "\n".join(refinement_lines() if refinement is None else refinement) + "\n")
    text = text.replace(markers[1], "\n".join(lines or figure_lines()) + "\n")
    return ngspice(tmp_path / "known", text.replace(".control\n", params + ".control\n", 1))


def test_known_loop_shares_the_break_and_the_sweep_of_the_bench():
    bench = {line.strip() for line in DECK.read_text().splitlines()}
    case = [line.strip() for line in (CASES / "known_loop.spice").read_text().splitlines()]
    shared = [line for line in case if line.startswith(("vinj", "iinj", "ac "))
              or (line.startswith(("let", "alter")) and re.search(r"\b(vinj|iinj|freq|vcell|vblock|icell)", line))]
    assert len(shared) >= 20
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


# the known loop with its sharp dip, a pole pair at 930 Hz and a zero pair at 1080 Hz, q = 2000

DIP_BOTH = ".param dip0=1 dip1=1 a1=2500\n"


def test_dip_takes_a_turn_on_the_coarse_sweep():
    # across the dip the phase falls by more than half a turn between 891 Hz and 1 kHz, so an unwrap of
    # the 20 points a decade, as cph does it, adds a turn there
    for gain in (3000, 2500):
        true = hand_margins(known_gain(gain, dip=True))
        coarse = hand_margins(known_gain(gain, dip=True, freq=COARSE))
        assert len(true) == len(coarse) == 1
        assert coarse[0] - true[0] == pytest.approx(360, abs=0.5)
        assert hand_least_above_unity(known_gain(gain, dip=True)) < -45
        assert hand_least_above_unity(known_gain(gain, dip=True, freq=COARSE)) > 135


def test_known_loop_with_a_dip_reads_its_margin_by_hand(tmp_path):
    by_hand = min(hand_margins(known_gain(3000, dip=True)) + hand_margins(known_gain(2500, dip=True)))
    least = min(hand_least_above_unity(known_gain(gain, dip=True)) for gain in (3000, 2500))
    values = read(known_run(tmp_path, DIP_BOTH))
    assert 58 < by_hand < 59 and -46 < least < -45
    assert values["pm_deg"] == pytest.approx(by_hand, abs=0.2)
    # the least phase lies inside the dip, which only the dense sweeps see
    assert values["phase_min_deg"] == pytest.approx(least, abs=0.2)


def test_known_loop_with_a_dip_and_no_refinement_writes_no_figure(tmp_path):
    refused(known_run(tmp_path, DIP_BOTH, refinement=[]), STEEP)


@pytest.mark.parametrize("params, refined, plain", [
    (".param dip0=1 a0=3000 a1=1000\n", 3000, 1000),
    (".param dip1=1 a0=1000 a1=3000\n", 3000, 1000),
    (".param dip0=1 a0=2500 a1=3000\n", 2500, 3000)])
def test_refined_and_plain_runs_give_the_smaller_margin(tmp_path, params, refined, plain):
    dipped = min(hand_margins(known_gain(refined, dip=True)))
    clean = min(hand_margins(known_gain(plain)))
    assert abs(dipped - clean) > 5
    values = read(known_run(tmp_path, params))
    assert values["pm_deg"] == pytest.approx(min(dipped, clean), abs=0.2)
    assert values["phase_min_deg"] == pytest.approx(hand_least_above_unity(known_gain(refined, dip=True)), abs=0.2)


# the dip needs two rounds of dense sweeps, each over two intervals
@pytest.mark.parametrize("line, value, passes", [
    ("let rounds = 3", "let rounds = 1", False), ("let rounds = 3", "let rounds = 2", True),
    ("let most = 8", "let most = 1", False), ("let most = 8", "let most = 2", True)])
def test_refinement_limits_either_side_of_the_dip(tmp_path, line, value, passes):
    log = known_run(tmp_path, DIP_BOTH, refinement=replaced(refinement_lines(), line, value))
    if passes:
        assert read(log)["pm_deg"] == pytest.approx(min(hand_margins(known_gain(3000, dip=True))), abs=0.2)
    else:
        refused(log, STEEP)


# q = 4e4 needs all three rounds and 1e5 needs more; the notch then takes the gain under unity
@pytest.mark.parametrize("q, passes", [(4e4, True), (1e5, False)])
def test_sharper_dips_either_side_of_three_rounds(tmp_path, q, passes):
    log = known_run(tmp_path, DIP_BOTH + f".param q={q:g}\n")
    if not passes:
        refused(log, STEEP)
        return
    grid = sharp_grid(q)
    least = min(hand_least_above_unity(known_gain(gain, dip=True, freq=grid, q=q)) for gain in (3000, 2500))
    assert read(log)["phase_min_deg"] == pytest.approx(least, abs=0.2)


@pytest.mark.xfail(strict=False, reason="a unity crossing in the notch lies between refined points whose phase "
                   "still differs by up to 90 degrees, and the bench interpolates the margin there linearly: it "
                   "reads -33.3 degrees against -36.0 by hand at q = 2e4, and -40.2 against -41.6 at q = 4e4")
@pytest.mark.parametrize("q", [2e4, 4e4])
def test_crossing_inside_a_sharp_notch_reads_by_hand(tmp_path, q):
    grid = sharp_grid(q)
    by_hand = min(min(hand_margins(known_gain(gain, dip=True, freq=grid, q=q))) for gain in (3000, 2500))
    values = read(known_run(tmp_path, DIP_BOTH + f".param q={q:g}\n"))
    assert values["pm_deg"] == pytest.approx(by_hand, abs=0.5)


# made-up loop gains, combined back into the raw results of the two injections

FREQ = np.logspace(-1, 9, 201)


def shape(*corners, freq=FREQ):
    """A loop gain from (point, gain in dB, margin in degrees) corners, linear between them; a point is a
    twentieth of a decade from 0.1 Hz, so the points of FREQ are 0 to 200."""
    index = 20 * (np.log10(freq) + 1)
    at, db, margin = (np.array(column, dtype=float) for column in zip(*corners))
    return 10 ** (np.interp(index, at, db) / 20) * np.exp(1j * np.radians(np.interp(index, at, margin) - 180))


def injections(loop, ratio=0.2 + 0.1j):
    tv = loop + (loop + 1) * ratio
    ti = loop + (loop + 1) / ratio
    return {"vcell": -tv, "vblock": np.ones_like(loop), "icell": -ti / (1 + ti)}


def compose(name, values):
    # parenthesized, since ngspice reads "1 -2" as 1 - 2
    return f"compose {name} values " + " ".join(f"({value:.15g})" for value in values)


def made_up(tmp_path, runs, target_miss=0.0, drop=(), zero=(), short=()):
    """The figure lines on made-up runs, each a loop gain on FREQ or a (frequencies, loop gain) pair."""
    lines = ["* loop figure lines on made-up loop gains", "rdummy n0 0 1", ".control", "op", "setplot const",
             f"let nruns = {len(runs)}", f"let target_miss_pct = {target_miss}"]
    for run, loop in enumerate(runs):
        freq, loop = loop if isinstance(loop, tuple) else (FREQ, loop)
        if f"freq{run}" not in drop:
            lines.append(compose(f"freq{run}", freq))
        for name, values in injections(loop).items():
            name = f"{name}{run}"
            if name in drop:
                continue
            if name in zero:
                values = values.copy()
                values[100] = 0
            if name in short:
                values = values[:-1]
            lines += [compose(f"{name}_re", values.real), compose(f"{name}_im", values.imag),
                      f"let {name} = {name}_re + j({name}_im)"]
    lines += figure_lines() + [".endc", ".end"]
    return ngspice(tmp_path / "made_up", "\n".join(lines) + "\n")


def crossing(margin, at=100, freq=FREQ):
    """One crossing down at `at`, the margin flat around it."""
    return shape((0, 40, 180), (at - 60, 30, 170), (at - 10, 10, margin), (at + 10, -10, margin), (200, -60, 0),
                 freq=freq)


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


# a run that was refined keeps its own, longer frequency vector
REFINED = np.sort(np.concatenate([FREQ, np.logspace(0.55, 0.6, 21)[1:-1], np.logspace(3.5, 3.55, 21)[1:-1]]))


@pytest.mark.parametrize("first, second", [(40, 50), (50, 40)])
def test_refined_run_on_its_own_frequencies_in_either_order(tmp_path, first, second):
    # the refined run crosses unity at 3.16 kHz, between the points that the coarse run has there
    runs = [(REFINED, crossing(first, 90, REFINED)), crossing(second, 110)]
    values = read(made_up(tmp_path, runs))
    assert values["pm_deg"] == pytest.approx(min(first, second), abs=1e-6)
    values = read(made_up(tmp_path, runs[::-1]))
    assert values["pm_deg"] == pytest.approx(min(first, second), abs=1e-6)


def test_dip_between_refined_points_counts(tmp_path):
    # a dip to 20 degrees that only the refined points at 3.2 to 3.5 kHz see
    loop = shape((0, 40, 180), (40, 35, 120), (90, 30, 110), (90.25, 30, 20), (90.5, 30, 110), (100, 10, 70),
                 (110, -10, 70), (200, -40, 0), freq=REFINED)
    values = read(made_up(tmp_path, [(REFINED, loop), BENIGN]))
    assert values["pm_deg"] == pytest.approx(70, abs=1e-6)
    assert values["phase_min_deg"] == pytest.approx(20, abs=1e-6)


@pytest.mark.parametrize("step, passes", [(89.5, True), (90.5, False), (200, False)])
def test_step_of_phase_between_two_points(tmp_path, step, passes):
    # a step of 200 degrees reads as -160 to cph, and is refused as well
    loop = shape((0, 40, 180), (50, 30, 130), (51, 30, 130 - step), (90, 10, 60), (110, -10, 60), (200, -40, 0))
    log = made_up(tmp_path, [BENIGN, loop])
    if passes:
        values = read(log)
        assert values["pm_deg"] == pytest.approx(60, abs=1e-6)
        assert values["phase_min_deg"] == pytest.approx(130 - step, abs=1e-6)
    else:
        refused(log, STEEP)


@pytest.mark.parametrize("margin, wrapped", [(179.5, 179.5), (180.5, -179.5), (539.5, 179.5), (540.5, -179.5),
                                             (-179.5, -179.5), (-180.5, -180.5), (-220, -220)])
def test_margin_at_a_crossing_is_lowered_into_one_turn_and_never_raised(tmp_path, margin, wrapped):
    values = read(made_up(tmp_path, [crossing(margin), crossing(margin)]))
    assert values["pm_deg"] == pytest.approx(wrapped, abs=1e-6)
    assert values["phase_min_deg"] == pytest.approx(min(wrapped, 170), abs=1e-6)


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


@pytest.mark.parametrize("drop", ["freq1", "vcell0"])
def test_missing_frequency_or_cell_side_fails(tmp_path, drop):
    log = made_up(tmp_path, [BENIGN, BENIGN], drop=(drop,))
    assert errors(log)
    refused(log, "no complete loop gain")


@pytest.mark.parametrize("name", ["vblock0", "icell1"])
def test_injection_result_one_point_short_fails(tmp_path, name):
    # nutmeg pads the shorter vector of a sum with its last value, and raises no error
    log = made_up(tmp_path, [BENIGN, BENIGN], short=(name,))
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
