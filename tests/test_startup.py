"""The startup deck's figure lines are taken from the generated deck, between '* figures begin' and
'* figures end', and run on made-up waveforms: fast_time and fast_vre after the 1 us ramp,
slow_time and slow_vre after the 10 ms ramp, vre_op from the operating point."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from deck_lines import block, ngspice
from gamut import benches, spice
from test_faults import patched_copy, tracked_copy

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "benches" / "startup.spice"
FAULTS = ROOT / "tests" / "faults"
LIMIT = next(row for row in spice.spec_rows() if row["figure"] == "startup.settle_ms")["max"]
FIGURES = ["settle_ms", "settle_1us_ms", "settle_10ms_ms", "vre_mv"]
NOTHING = "so no figure is written"
VRE = 0.7
ENDS = {"fast": 1e-6, "slow": 10e-3}
CORNERS = {corner.name: corner for corner in spice.corners()}
START_UP = re.compile(r"(?im)^xms\d+\s")


def figure_lines():
    return block(DECK)


def waveform(ramp_end, settle, final=VRE, stop=20e-3):
    """V(RE) held at 0 V through the ramp, then a straight line that enters the 10 mV band exactly
    at ramp_end + settle and ends at `final`."""
    enter = ramp_end + settle
    times = [0.0, min(ramp_end, enter - 0.1e-3), enter - 80e-6, enter + 20e-6, enter + 1e-3, ramp_end + stop]
    # from 30 mV under to 5 mV under in 100 us crosses 10 mV under after 80 us
    values = [0.0, 0.0, VRE - 0.030, VRE - 0.005, final, final]
    return times, values


def run_block(tmp_path, fast, slow, vre_op=VRE, skip=()):
    lines = ["* figure lines of the startup deck on made-up waveforms", ".control",
             f"let vre_op = {vre_op:.12g}", f"let fast_end = {ENDS['fast']:.12g}", f"let slow_end = {ENDS['slow']:.12g}"]
    for name, (times, values) in (("fast", fast), ("slow", slow)):
        if name not in skip:
            lines.append(f"compose {name}_time values " + " ".join(f"{t:.12g}" for t in times))
            lines.append(f"compose {name}_vre values " + " ".join(f"{v:.12g}" for v in values))
    lines += figure_lines() + [".endc", ".end"]
    return ngspice(tmp_path, "\n".join(lines) + "\n", "figures.sp")


def read(log):
    return benches.figures(log, FIGURES)


def refused(log):
    with pytest.raises(benches.BenchError, match="settle_ms"):
        read(log)


# the figure lines on made-up waveforms

@pytest.mark.parametrize("fast_ms, slow_ms", [(2.0, 3.0), (3.0, 2.0)])
def test_larger_of_the_two_ramps_in_either_order(tmp_path, fast_ms, slow_ms):
    values = read(run_block(tmp_path, waveform(ENDS["fast"], fast_ms * 1e-3), waveform(ENDS["slow"], slow_ms * 1e-3)))
    assert values["settle_ms"] == pytest.approx(3.0, abs=1e-6)
    assert values["settle_1us_ms"] == pytest.approx(fast_ms, abs=1e-6)
    assert values["settle_10ms_ms"] == pytest.approx(slow_ms, abs=1e-6)
    assert values["vre_mv"] == pytest.approx(1e3 * VRE, rel=1e-9)


def test_settling_just_past_the_limit_reads_past_it(tmp_path):
    late = (LIMIT + 0.01) * 1e-3
    values = read(run_block(tmp_path, waveform(ENDS["fast"], late), waveform(ENDS["slow"], 1e-3)))
    assert values["settle_ms"] == pytest.approx(LIMIT + 0.01, abs=1e-6)
    assert values["settle_ms"] > LIMIT


def test_overshoot_counts_from_its_last_entry_into_the_band(tmp_path):
    # in the band at 1 ms, 25 mV over from 1.5 to 2.5 ms, back in for good at 3 ms
    end = ENDS["fast"]
    times = [0.0, end, end + 0.9e-3, end + 1.1e-3, end + 1.5e-3, end + 2.5e-3, end + 2.9e-3, end + 3.1e-3, end + 20e-3]
    values = [0.0, 0.0, VRE - 0.020, VRE, VRE + 0.025, VRE + 0.025, VRE + 0.015, VRE + 0.005, VRE]
    values = read(run_block(tmp_path, (times, values), waveform(ENDS["slow"], 1e-3)))
    assert values["settle_1us_ms"] == pytest.approx(3.0, abs=1e-6)


def test_band_entered_before_the_end_of_the_ramp_reads_zero(tmp_path):
    values = read(run_block(tmp_path, waveform(ENDS["fast"], 0.5e-3), waveform(ENDS["slow"], -1.5e-3)))
    assert values["settle_10ms_ms"] == 0
    assert values["settle_ms"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("high", ["fast", "slow"])
def test_waveform_that_settles_60_mv_high_fails(tmp_path, high):
    runs = {name: waveform(ENDS[name], 2e-3) for name in ENDS}
    runs[high] = waveform(ENDS[high], 2e-3, final=VRE + 0.060)
    log = run_block(tmp_path, runs["fast"], runs["slow"])
    refused(log)
    assert any("60 mV" in line and NOTHING in line for line in log.splitlines()), log[-2000:]


def test_waveforms_60_mv_high_would_pass_against_their_last_point(tmp_path):
    # the same waveforms, judged against where they end rather than the operating point
    fast, slow = (waveform(ENDS[name], 2e-3, final=VRE + 0.060) for name in ("fast", "slow"))
    refused(run_block(tmp_path / "op", fast, slow))
    assert read(run_block(tmp_path / "last", fast, slow, vre_op=VRE + 0.060))["settle_ms"] < LIMIT


@pytest.mark.parametrize("dead", ["fast", "slow"])
def test_waveform_that_never_enters_the_band_fails(tmp_path, dead):
    runs = {name: waveform(ENDS[name], 2e-3) for name in ENDS}
    times = runs[dead][0]
    runs[dead] = (times, [0.0] * len(times))
    log = run_block(tmp_path, runs["fast"], runs["slow"])
    refused(log)
    assert any("700 mV" in line and NOTHING in line for line in log.splitlines()), log[-2000:]


def test_missing_waveform_fails(tmp_path):
    refused(run_block(tmp_path, waveform(ENDS["fast"], 2e-3), waveform(ENDS["slow"], 2e-3), skip=("slow",)))


@pytest.mark.parametrize("log", ["nothing printed\n", "settle_ms = 1.2.3\n", "settle_ms = nan\n",
                                 "settle_ms = 1\nsettle_ms = 2\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(benches.BenchError):
        benches.figures(log, ["settle_ms"])


# the planted fault

def make_netlist(folder):
    done = subprocess.run(["make", "netlist"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "build" / "netlist" / "potentiostat.spice"


def build_bias_tree(folder):
    # the layout takes its sizes from the sizing that this checkout has just run
    sizes = ROOT / "build" / "sizing" / "sizes.json"
    assert sizes.is_file(), "no sizes; run make sizing first"
    environment = dict(os.environ, PYTHONPATH=str(folder))
    done = subprocess.run([sys.executable, "-m", "gamut.cells.bias_tree", "build/layout", "--sizes", str(sizes)],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "build" / "layout"


@pytest.fixture(scope="module")
def faulted_copy(tmp_path_factory):
    return patched_copy(tmp_path_factory.mktemp("startup_removed"), FAULTS / "startup_removed.patch")


@pytest.fixture(scope="module")
def faulted(faulted_copy):
    return make_netlist(faulted_copy)


def test_clean_copy_netlists_with_its_start_up_devices(tmp_path):
    netlist = make_netlist(tracked_copy(tmp_path)).read_text()
    assert len(START_UP.findall(netlist)) == 14


def start_up_cells(layout):
    spice = (layout / "bias_tree.layout.spice").read_text()
    cells = re.findall(r"(?m)^use \S+\s+(MS\d+)", (layout / "bias_tree" / "bias_tree.mag").read_text())
    return re.findall(r"(?m)^XMS\d+", spice), cells


def test_clean_copy_lays_out_its_start_up_devices(tmp_path):
    devices, cells = start_up_cells(build_bias_tree(tracked_copy(tmp_path)))
    # MS13 is drawn as two units of the NMOS core row
    assert len(devices) == len(cells) == 15
    assert sorted(set(devices)) == sorted(f"XMS{index}" for index in range(1, 15))
    assert sorted(set(cells)) == sorted(f"MS{index}" for index in range(1, 15))


def test_startup_removed_lays_out_no_start_up_device(faulted_copy):
    assert start_up_cells(build_bias_tree(faulted_copy)) == ([], [])


@pytest.mark.parametrize("corner", ["ss_cold_low", "ff_hot_high"])
def test_startup_removed_builds_without_start_up_devices(tmp_path, faulted, corner):
    assert START_UP.findall(faulted.read_text()) == []
    # at gmin 1e-15 the tree without its start-up stays dead after one ramp or both at these corners
    log = benches.plain_run(DECK, CORNERS[corner], tmp_path, cell_netlist=faulted)
    assert NOTHING in log
    refused(log)


# the deck against a second simulation

CELL = "xcell ce re we three_electrode_cell cdl_we=200n r_we=1G r_ce=2k r_s1=200 r_s2=200 r_re=5k noisy=1"


def second_run(folder, analysis, ramp=None, corner="tt", netlist=benches.NETLIST):
    supply = f"vsupply vdd 0 dc {{vdd}} pwl(0 0 {ramp:g} {{vdd}})" if ramp else "vsupply vdd 0 {vdd}"
    body = [Path(netlist).read_text(), f".include {ROOT / 'models' / 'three_electrode_cell.spice'}",
            "xdut vdd 0 re ce iout vout potentiostat", supply, "viout iout vout 0", CELL, "vwe we 0 0",
            "cre re 0 10p", "cce ce 0 10p", ".option gmin=1e-15", ".control", analysis, ".endc"]
    return spice.run(folder, "startup check", CORNERS[corner], "\n".join(body))


def settle_by_hand(path, level, ramp_end, band=0.01):
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    times, errors = [row[0] for row in rows], [abs(row[1] - level) for row in rows]
    outside = [index for index, error in enumerate(errors) if error > band]
    assert outside and outside[-1] < len(rows) - 1, f"{path.name} never settles"
    index = outside[-1]
    cross = times[index] + (times[index + 1] - times[index]) * (errors[index] - band) / (errors[index] - errors[index + 1])
    return cross, max(0.0, cross - ramp_end)


def compare(tmp_path, corner, netlist=benches.NETLIST):
    """The deck's figures at a corner against an operating point and two transients of separate
    decks, each with its own ramp, timed here."""
    values = read(benches.plain_run(DECK, CORNERS[corner], tmp_path / "deck", cell_netlist=netlist))
    level = benches.figures(second_run(tmp_path / "op", "op\nlet vre = v(re)\nprint vre", corner=corner, netlist=netlist),
                            ["vre"])["vre"]
    assert values["vre_mv"] == pytest.approx(1e3 * level, abs=0.05)
    crossings = {}
    for name, ramp, stop in (("fast", 1e-6, "20.001m"), ("slow", 10e-3, "30m")):
        second_run(tmp_path / name, f"tran 10u {stop}\nwrdata wave.txt v(re)", ramp, corner, netlist)
        crossings[name] = settle_by_hand(tmp_path / name / "wave.txt", level, ramp)
    assert values["settle_ms"] == max(values["settle_1us_ms"], values["settle_10ms_ms"])
    return values, crossings


def test_deck_at_tt_against_a_second_simulation(tmp_path):
    values, crossings = compare(tmp_path, "tt")
    assert values["settle_1us_ms"] == pytest.approx(1e3 * crossings["fast"][1], rel=0.02)
    # the 10 ms ramp settles well before its end, and a time taken from the start of the ramp would read about 7 ms
    assert crossings["slow"][0] < 9.5e-3
    assert values["settle_10ms_ms"] == pytest.approx(1e3 * crossings["slow"][1], abs=0.01)


def test_faulted_tree_at_tt_against_a_second_simulation(tmp_path, faulted):
    # without its start-up the tree starts through leakage after the end of either ramp here, so
    # both ramps' ends count; it meets the row, which tt alone therefore cannot fail
    values, crossings = compare(tmp_path, "tt", faulted)
    assert crossings["slow"][0] > 10e-3
    assert values["settle_1us_ms"] == pytest.approx(1e3 * crossings["fast"][1], rel=0.02)
    assert values["settle_10ms_ms"] == pytest.approx(1e3 * crossings["slow"][1], rel=0.02)
    assert values["settle_ms"] < LIMIT


def test_faulted_tree_at_ss_cold_low_against_a_second_simulation(tmp_path, faulted):
    # the deck prints no time, and separate transients show V(RE) still far outside the band at their ends
    log = benches.plain_run(DECK, CORNERS["ss_cold_low"], tmp_path / "deck", cell_netlist=faulted)
    refused(log)
    level = benches.figures(second_run(tmp_path / "op", "op\nlet vre = v(re)\nprint vre", corner="ss_cold_low",
                                       netlist=faulted), ["vre"])["vre"]
    for name, ramp, stop in (("fast", 1e-6, "20.001m"), ("slow", 10e-3, "30m")):
        second_run(tmp_path / name, f"tran 10u {stop}\nwrdata wave.txt v(re)", ramp, "ss_cold_low", faulted)
        last = (tmp_path / name / "wave.txt").read_text().split()[-1]
        assert abs(float(last) - level) > 0.1, name
