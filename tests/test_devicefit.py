import json
import math
from pathlib import Path

import pytest

from gamut import devicefit, spice
from gamut.devicefit import FitError
from gamut.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "devicefit"
SLOW = spice.Corner("ss_cold_low", "ss", 2.7, -40.0, "high", "high")
PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"


def sweep_text():
    return (CASES / "ss_cold_low_pfet_sweep.txt").read_text()


def test_square_law_fit_recovers_a_hand_worked_device():
    # Id = kp/2 W/L (Vgs - Vt)^2 with kp = 100 uA/V2, W/L = 10/2 and Vt = 0.7 V
    gate = [k * 0.01 for k in range(0, 331)]
    drain = [50e-6 * 5 * max(v - 0.7, 0.0) ** 2 + 1e-12 for v in gate]
    threshold, kp = devicefit.fit_square_law(gate, drain, 10.0, 2.0)
    assert threshold == pytest.approx(0.7, abs=1e-3)
    assert kp == pytest.approx(100e-6, rel=1e-3)


def test_slope_factor_of_an_exponential():
    # Id = I0 exp(Vgs / (n Ut)) with n = 1.5 at 27 C
    thermal = devicefit.THERMAL * 300.15 / 300.15
    gate = [k * 0.01 for k in range(0, 331)]
    drain = [1e-12 * math.exp(v / (1.5 * thermal)) for v in gate]
    assert devicefit.fit_slope_factor(gate, drain, 10.0, 27.0) == pytest.approx(1.5, rel=1e-3)


def test_fixture_sweep_fits_the_slow_pfet():
    curves = devicefit.read_sweep(sweep_text(), PFET, SLOW)
    assert sorted(curves) == sorted(devicefit.LENGTHS[PFET])
    gate, drain, _ = curves[20.0]
    threshold, kp = devicefit.fit_square_law(gate, drain, devicefit.UNIT_W, 20.0)
    assert threshold == pytest.approx(1.153, abs=0.005)
    assert 30e-6 < kp < 50e-6


def test_body_current_is_reported_at_l_2_and_not_at_l_4():
    curves = devicefit.read_sweep(sweep_text(), PFET, SLOW)
    assert devicefit.body_ratio(*curves[2.0][1:]) > devicefit.BODY_LIMIT
    assert devicefit.body_ratio(*curves[4.0][1:]) < devicefit.BODY_LIMIT


def test_body_current_report_names_each_device_past_the_limit():
    result = {"devices": [PFET], "corners": {
        "a": {PFET: {"2": {"body_ratio": 0.0101}, "4": {"body_ratio": 0.0099}}},
        "b": {PFET: {"2": {"body_ratio": 0.002}, "4": {"body_ratio": 0.05}}}}}
    lines = devicefit.body_current_report(result)
    assert len(lines) == 2
    assert lines[0].startswith(f"{PFET} L=2 at a:") and lines[1].startswith(f"{PFET} L=4 at b:")


def test_body_ratio_ignores_leakage_under_the_floor():
    assert devicefit.body_ratio([1e-12, 1e-7], [1e-12, 1e-10]) == pytest.approx(1e-3)
    with pytest.raises(FitError):
        devicefit.body_ratio([1e-12, 2e-12], [1e-12, 1e-12])


def test_garbled_sweep_fails():
    lines = sweep_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    with pytest.raises(SpiceError, match="not a number"):
        devicefit.read_sweep("\n".join(lines), PFET, SLOW)


def test_truncated_sweep_fails():
    lines = sweep_text().splitlines()[:-12]
    with pytest.raises(SpiceError, match="rows"):
        devicefit.read_sweep("\n".join(lines), PFET, SLOW)


def test_sweep_without_a_column_fails():
    text = sweep_text().replace("i(vd3)", "i(vq3)", 1)
    with pytest.raises(SpiceError, match="no column"):
        devicefit.read_sweep(text, PFET, SLOW)


def test_small_signal_fixture_reads_every_length():
    found = devicefit.read_small_signal((CASES / "ss_cold_low_pfet_small.txt").read_text(), PFET)
    assert sorted(found) == sorted(devicefit.LENGTHS[PFET])
    for values in found.values():
        assert 0 < values["lambda"] < 0.2
        assert 1e-15 < values["cox_per_um2"] < 5e-15
        assert all(k > 0 for _, k in values["k_flicker"])


def test_lambda_by_hand(monkeypatch):
    # Id = 1 uA (1 + 0.05 Vds): 1.11 uA at 2.2 V and 1.06 uA at 1.2 V
    text = "\n".join(f"{name}_0 = {value}" for name, value in (
        ("id", 1.11e-6), ("idl", 1.06e-6), ("gm", 1e-5), ("cgg", 1e-13), ("con", 2e-13)))
    text += "\n" + "\n".join(f"noise_0_{p} = 1e-6" for p in range(len(devicefit.FLICKER_OVERDRIVES)))
    monkeypatch.setitem(devicefit.LENGTHS, PFET, (6.0,))
    found = devicefit.read_small_signal(text, PFET)
    assert found[6.0]["lambda"] == pytest.approx(0.05, rel=1e-6)


def test_small_signal_with_a_missing_line_fails():
    text = (CASES / "ss_cold_low_pfet_small.txt").read_text().replace("gm_3 =", "gm_x =")
    with pytest.raises(SpiceError, match="gm_3"):
        devicefit.read_small_signal(text, PFET)


def test_resistors_from_the_fixture_log():
    values = spice.printed((CASES / "ss_cold_low_pfet_sweep_log.txt").read_text(), devicefit.resistor_names())
    found = devicefit.fit_resistors(values)
    # by hand: (362758 - 36236.4) / 90 um at 0.69 um wide
    assert found["res_xhigh_po"]["ohm_per_um"] == pytest.approx((362758 - 36236.4) / 90)
    assert found["res_xhigh_po"]["sheet"] == pytest.approx((362758 - 36236.4) / 90 * 0.69)


def test_printed_values_twice_or_not_finite_fail():
    with pytest.raises(SpiceError, match="twice"):
        spice.printed("a = 1\na = 2\n", ["a"])
    with pytest.raises(SpiceError, match="not a number"):
        spice.printed("a = nan\n", ["a"])
    with pytest.raises(SpiceError, match="not finite"):
        spice.printed("a = 1e999\n", ["a"])
    with pytest.raises(SpiceError, match="not a number"):
        spice.printed("a = 1.0.0\n", ["a"])


def test_nokit_device_fails():
    with pytest.raises(FitError, match="nokit"):
        devicefit.fit(devices=["nokit_nfet"])


def test_limits_of_nokit_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\nkit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(SpiceError, match="nokit"):
        spice.corners(limits)


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\nkit = "sky130"\n')
    with pytest.raises(SpiceError, match="no corner"):
        spice.corners(limits)


def test_built_fit_covers_every_locked_corner():
    path = spice.ROOT / "build" / "devicefit" / "fit.json"
    assert path.is_file(), "no device fit; run make fit"
    fit = json.loads(path.read_text())
    assert sorted(fit["corners"]) == sorted(c.name for c in spice.corners())
    assert any(line.startswith(f"{PFET} L=2 ") for line in fit["reported"])


BODY_LINES = "idsat_0 = -2e-6\nvdsat_0 = -0.2\nvth_0 = -1.0\nvth_0_0 = -1.1\nvth_0_1 = -1.18\nvth_0_2 = -1.25\n"


def test_drain_capacitance_by_hand(monkeypatch):
    # 65 fF of junction and 72 fF of overlap on a unit of 10 um: 13.7 fF per um
    monkeypatch.setitem(devicefit.LENGTHS, PFET, (6.0,))
    found = devicefit.read_drain("junction_0 = 6.5e-14\noverlap_0 = -7.2e-14\n" + BODY_LINES, PFET)
    assert found[6.0]["cdrain_per_um"] == pytest.approx(13.7e-15)


def test_body_rise_by_hand(monkeypatch):
    # |vth| of 1.0 V at no body bias, 1.1, 1.18 and 1.25 V at 0.5, 1.0 and 1.5 V
    monkeypatch.setitem(devicefit.LENGTHS, PFET, (6.0,))
    found = devicefit.read_drain("junction_0 = 6.5e-14\noverlap_0 = 7.2e-14\n" + BODY_LINES, PFET)
    body = found[6.0]["body"]
    assert [bias for bias, _ in body] == [0.0, 0.5, 1.0, 1.5]
    assert [rise for _, rise in body] == pytest.approx([0.0, 0.1, 0.18, 0.25])
    assert found[6.0]["saturation"] == pytest.approx({"id": 2e-6, "vdsat": 0.2})


@pytest.mark.parametrize("text", ["junction_0 = 6.5e-14\n" + BODY_LINES,
                                  "junction_0 = 0\noverlap_0 = 1e-14\n" + BODY_LINES,
                                  "junction_0 = x\noverlap_0 = 1e-14\n" + BODY_LINES,
                                  "junction_0 = 6.5e-14\noverlap_0 = 1e-14\n" + BODY_LINES.replace("vth_0_2 = -1.25\n", ""),
                                  "junction_0 = 6.5e-14\noverlap_0 = 1e-14\n" + BODY_LINES.replace("-1.25", "-1.15"),
                                  "junction_0 = 6.5e-14\noverlap_0 = 1e-14\n" + BODY_LINES.replace("-1.1\n", "-0.9\n"),
                                  "junction_0 = 6.5e-14\noverlap_0 = 1e-14\n" + BODY_LINES.replace("-0.2\n", "0\n")])
def test_missing_or_garbled_drain_capacitance_fails(monkeypatch, text):
    monkeypatch.setitem(devicefit.LENGTHS, PFET, (6.0,))
    with pytest.raises((SpiceError, devicefit.FitError)):
        devicefit.read_drain(text, PFET)


def test_body_rise_against_a_second_simulation(tmp_path):
    # a cascode unit of 23/3 at 6 uA, its gate voltage with the body 0.75 V above the source and without
    fit = json.loads((ROOT / "build" / "devicefit" / "fit.json").read_text())
    points = fit["corners"]["tt"][PFET]["3"]["body"]
    predicted = devicefit.interpolate([v for v, _ in points], [r for _, r in points], 0.75)
    typical = next(corner for corner in spice.corners() if corner.name == "tt")
    deck = "\n".join([
        "i0 g0 0 6u", "i1 g1 0 6u", "vb b 0 0.75",
        f"x0 g0 g0 0 0 sky130_fd_pr__{PFET} W=23 L=3 nf=1 mult=1 m=1",
        f"x1 g1 g1 0 b sky130_fd_pr__{PFET} W=23 L=3 nf=1 mult=1 m=1",
        ".control", "op", "let rise = v(g0) - v(g1)", "print rise", ".endc"])
    rise = spice.printed(spice.run(tmp_path, "body", typical, deck), ["rise"])["rise"]
    assert rise == pytest.approx(predicted, rel=0.15)


def test_drain_capacitance_against_a_second_simulation(tmp_path):
    # the fit's figure for M2's unit against an operating point of a drain of 25 um with its own area
    fit = json.loads((ROOT / "build" / "devicefit" / "fit.json").read_text())
    per_um = fit["corners"]["tt"][NFET]["6"]["cdrain_per_um"]
    typical = next(corner for corner in spice.corners() if corner.name == "tt")
    deck = "\n".join([
        "vg g 0 1.0", "vd d 0 2.2",
        f"xm d g 0 0 sky130_fd_pr__{NFET} W=25 L=6 nf=1 ad={25 * 0.29:g} pd={2 * 25.29:g} mult=1 m=1",
        ".control", "op",
        f"let drain = @m.xm.msky130_fd_pr__{NFET}[capbd] + @m.xm.msky130_fd_pr__{NFET}[cgdo]", "print drain",
        ".endc"])
    drain = spice.printed(spice.run(tmp_path, "drain", typical, deck), ["drain"])["drain"]
    assert per_um * 25 == pytest.approx(drain, rel=0.05)
