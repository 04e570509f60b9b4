"""The compliance and psrr decks on stand-in potentiostats whose answers are known by hand."""
from pathlib import Path

import pytest

from gamut import benches
from gamut.spice import corners, spec_rows

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "build" / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
LIMITS = {row["name"]: row for row in spec_rows()}
TYPICAL = next(corner for corner in corners() if corner.name == "tt")


def run(bench, stand_in, tmp_path, **params):
    log = benches.plain_run(DECKS / f"{bench}.spice", TYPICAL, tmp_path / bench, CASES / stand_in, params=params)
    return benches.figures(log, ["drop_v" if bench == "compliance" else "psrr_db"])


SMALLEST_BRANCH = 2 + 200
NOMINAL_BRANCH = 2e3 + 200


def hand_drop(clamp):
    # V(RE) falls 20 mV from its 0.7 V less the regulator's error with the counter branch at its
    # smallest (R_CE of 2 Ohm and R_S1), where the bench takes its reference
    reference = 0.7 - (0.7 + 60e-6 * SMALLEST_BRANCH - 0.7) / 1e4
    return clamp - (reference - 0.020)


def clamp_off_at_nominal(drift):
    # the clamp at which V(RE) sits `drift` under its reference with the nominal branch: the cell
    # then carries 60 uA from V(CE) = clamp to a V(RE) of clamp - 60 uA x 2.2 kOhm
    reference = 0.7 - (60e-6 * SMALLEST_BRANCH) / 1e4
    return reference - drift + 60e-6 * NOMINAL_BRANCH


def test_compliance_by_hand(tmp_path):
    assert run("compliance", "clamped_counter.spice", tmp_path, clamp=1.5)["drop_v"] == pytest.approx(hand_drop(1.5), abs=1e-3)


def test_compliance_just_under_its_bound_reads_under_it(tmp_path):
    bound = LIMITS["compliance"]["min"]
    clamp = 0.68 + bound - 0.001
    value = run("compliance", "clamped_counter.spice", tmp_path, clamp=clamp)["drop_v"]
    assert value == pytest.approx(hand_drop(clamp), abs=1e-3)
    assert value < bound


def test_compliance_that_never_drifts_fails(tmp_path):
    # 200 kOhm at 60 uA drops 12 V, under a 20 V clamp, so the search never finds 20 mV
    with pytest.raises(benches.BenchError, match="drop_v"):
        run("compliance", "clamped_counter.spice", tmp_path, clamp=20)


def test_off_at_the_nominal_branch_prints_no_figure(tmp_path):
    # 21 mV off at 2 kOhm: the bench prints no figure (not a drop of zero), and says why
    log = benches.plain_run(DECKS / "compliance.spice", TYPICAL, tmp_path / "off", CASES / "clamped_counter.spice",
                            params={"clamp": clamp_off_at_nominal(0.021)})
    assert "already at the nominal counter branch" in log
    with pytest.raises(benches.BenchError, match="drop_v"):
        benches.figures(log, ["drop_v"])


def test_just_inside_at_the_nominal_branch_reads_by_hand(tmp_path):
    clamp = clamp_off_at_nominal(0.019)
    value = run("compliance", "clamped_counter.spice", tmp_path, clamp=clamp)["drop_v"]
    assert value == pytest.approx(hand_drop(clamp), abs=1e-3)
    assert value == pytest.approx(60e-6 * NOMINAL_BRANCH, abs=2e-3)


def test_psrr_by_hand(tmp_path):
    assert run("psrr", "supply_coupled.spice", tmp_path, coupling=1e-3)["psrr_db"] == pytest.approx(60.0, abs=1e-3)


def test_psrr_just_under_its_bound_reads_under_it(tmp_path):
    bound = LIMITS["psrr"]["min"]
    value = run("psrr", "supply_coupled.spice", tmp_path, coupling=1.01e-3)["psrr_db"]
    assert value == pytest.approx(-20 * __import__("math").log10(1.01e-3), abs=1e-3)
    assert value < bound


def test_psrr_of_a_supply_that_reaches_vout_whole_is_zero(tmp_path):
    # the sense: a vout that follows the supply one to one rejects nothing
    assert run("psrr", "supply_coupled.spice", tmp_path, coupling=1.0)["psrr_db"] == pytest.approx(0.0, abs=1e-6)
