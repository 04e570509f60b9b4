import json
import statistics
from pathlib import Path

import pytest

from gamut import spice

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 40
CURRENTS = (6e-6, 30e-6, 60e-6)
LIMIT = 3.0


def deck(netlist):
    lines = [netlist, "vsupply vdd 0 2.7", "vgate vcas 0 0.3"]
    for index, current in enumerate(CURRENTS):
        for sample in range(SAMPLES):
            name = f"{index}_{sample}"
            lines += [f"xm{name} vdd 0 in{name} vcas out{name} output_mirror",
                      f"i{name} in{name} 0 {current:g}", f"v{name} out{name} 0 0.5"]
    control = [".control", "op"]
    for index, current in enumerate(CURRENTS):
        for sample in range(SAMPLES):
            name = f"{index}_{sample}"
            control += [f"let g{name} = 100 * (i(v{name}) / {current:g} - 1)", f"echo g{name} = $&g{name}"]
    return "\n".join(lines + control + [".endc"])


def simulate(folder, netlist):
    typical = next(c for c in spice.corners() if c.name == "tt")
    log = spice.run(folder, "output mirror mismatch", typical, deck(netlist), mismatch=True, seed=1)
    names = [f"g{i}_{s}" for i in range(len(CURRENTS)) for s in range(SAMPLES)]
    values = spice.printed(log, names)
    return {current: [values[f"g{i}_{s}"] for s in range(SAMPLES)] for i, current in enumerate(CURRENTS)}


def within(values):
    mean = statistics.fmean(values)
    spread = 3 * statistics.stdev(values)
    return -LIMIT <= mean - spread and mean + spread <= LIMIT


@pytest.fixture(scope="module")
def gains(tmp_path_factory):
    netlist = (ROOT / "build" / "netlist" / "output_mirror.spice").read_text()
    return simulate(tmp_path_factory.mktemp("mirror"), netlist)


@pytest.mark.parametrize("current", CURRENTS)
def test_mirror_gain_mean_and_three_sigma_within_the_row(gains, current):
    assert within(gains[current])


def test_first_mirror_misses_at_six_microamps_and_passes_at_thirty(tmp_path):
    # review finding 10: a bench at 30 uA alone would have passed this mirror
    first = simulate(tmp_path, (ROOT / "tests" / "cases" / "netlists" / "output_mirror_8_4.spice").read_text())
    assert not within(first[6e-6]) and within(first[30e-6])


def test_six_microamps_is_the_worst_current(gains):
    spreads = {current: statistics.stdev(gains[current]) for current in CURRENTS}
    assert max(spreads, key=spreads.get) == 6e-6


def test_sigma_at_six_microamps_beside_the_sizing(gains):
    predicted = json.loads((ROOT / "build" / "sizing" / "sizes.json").read_text())["predictions"]["mirror"]["sigma_6u"]
    simulated = statistics.stdev(gains[6e-6]) / 100
    assert 0.65 <= simulated / predicted <= 1.35, (simulated, predicted)
