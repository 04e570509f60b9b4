import json
import math
from pathlib import Path

import pytest

from gamut import sizing
from gamut.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
UT = sizing.BOLTZMANN * 300.15 / sizing.CHARGE


def unit(n=1.5, kp=100e-6, vt=0.7):
    gate = tuple(k * 0.01 for k in range(331))
    per_square = tuple(kp / 2 * max(v - vt, 0.0) ** 2 + 1e-9 * math.exp((v - vt) / (n * UT)) for v in gate)
    return sizing.Device(vt, kp, n, 0.01, ((-0.1, 4e-10), (0.5, 8e-10)), 2e-15, 3e-15, 27.0, gate, per_square)


def built_fit():
    path = ROOT / "build" / "devicefit" / "fit.json"
    assert path.is_file(), "no device fit; run make fit"
    return json.loads(path.read_text())


def test_equation_3_1():
    assert sizing.reference_resistor(0.8, 1e-6) == pytest.approx(800e3)


def test_equation_3_3_at_the_square_law_limit():
    # I_spec = 2 n kp Ut^2 W/L = 2 x 1.5 x 100u x Ut^2 x 10; 10 I_spec is the least current of the square law
    device = unit()
    limit = 10 * 2 * 1.5 * 100e-6 * UT ** 2 * 10
    assert sizing.square_law_holds(device, limit * 1.0001, 10, 1)
    assert sizing.vgs(device, limit * 1.0001, 10, 1) == pytest.approx(0.7 + math.sqrt(2 * limit * 1.0001 / 1e-3))


def test_square_law_is_refused_just_under_its_limit():
    device = unit()
    limit = 10 * 2 * 1.5 * 100e-6 * UT ** 2 * 10
    assert not sizing.square_law_holds(device, limit * 0.9999, 10, 1)
    assert sizing.vgs(device, limit * 0.9999, 10, 1) == sizing.vgs_from_curve(device, limit * 0.9999, 10, 1)


def test_equation_3_5():
    assert sizing.current_approximation(0.75, 750e3) == pytest.approx(1e-6)


def test_equation_3_6_by_hand():
    # 1 Mohm x (2 + 100 uS x (1 Mohm || 1 Mohm)) = 52 Mohm
    assert sizing.output_resistance(1e6, 100e-6, 1e6, 1e6) == pytest.approx(52e6)


def test_equations_3_7_and_3_8():
    assert sizing.output_voltage(60e-6, 15e3) == pytest.approx(0.9)
    assert sizing.output_voltage_from_cell(0.6, 10e3, 15e3) == pytest.approx(0.9)
    assert sizing.load_resistor(0.95, 60e-6, 1.1) == pytest.approx(0.95 / 66e-6)


def test_cell_admittance_by_hand():
    assert sizing.cell_admittance(1e-6, 10e3) == pytest.approx(1e-4, rel=1e-6)
    assert sizing.cell_admittance(1e3, 10e3) == pytest.approx(math.hypot(1e-4, 2 * math.pi * 1e3 * 200e-9))


def test_flicker_hand_check():
    # K = 4e-10 V2 um2 on 1000 um2, 200 nF, 1 kHz
    expected = math.sqrt(4e-10 / 1000 / 2) * 2 * math.pi * 200e-9 * 1e3
    assert sizing.flicker_hand_check(4e-10, 1000, 200e-9, 1e3) == pytest.approx(expected)


def test_flicker_is_read_at_the_device_overdrive():
    device = unit()
    strong = 10 * 2 * 1.5 * 100e-6 * UT ** 2 * 10 * 4
    drive = sizing.vgs(device, strong, 10, 1) - 0.7
    assert sizing.flicker(device, strong, 10, 1) == pytest.approx(4e-10 + (drive + 0.1) / 0.6 * 4e-10)


def test_gm_over_id_in_weak_inversion():
    device = unit()
    assert sizing.gm_over_id(device, 1e-10, 10, 1) == pytest.approx(1 / (1.5 * UT), rel=0.02)


def test_mismatch_sigma_scales_with_area():
    fit = {"w": 10, "l": 6, "curve": [[0.9, 1e-8, 0.03], [1.2, 1e-6, 0.01]]}
    one = sizing.mismatch_sigma(fit, 1e-6 * 10 / 6 * 10, 10, 6, 10)
    assert one == pytest.approx(0.01 * math.sqrt(2) / math.sqrt(10))


def test_check_just_past_its_limit_fails():
    design = sizing.Sizing(built_fit())
    design.check("at the limit", 1.0, 1.0)
    with pytest.raises(SizingError, match="over its limit"):
        design.check("just over", 1.0 + 1e-9, 1.0)
    with pytest.raises(SizingError, match="under its limit"):
        design.check("just under", 1.0 - 1e-9, 1.0, below=False)


@pytest.mark.parametrize("constant, check", [
    ("VOUT_LIMIT", "vout at 60 uA, high-R corner"),
    ("PULL_UP_LIMIT", "start-up pull-up current, worst corner"),
    ("IDLE_BUDGET", "idle supply current, worst corner"),
])
def test_each_limit_of_the_sizing_just_under_the_design_fails(monkeypatch, constant, check):
    result = sizing.size(built_fit())
    value = next(c["value"] for c in result["checks"] if c["name"] == check)
    monkeypatch.setattr(sizing, constant, value * 0.999)
    with pytest.raises(SizingError, match=check.split(",")[0]):
        sizing.size(built_fit())


def test_noise_budget_just_under_the_chosen_width_fails(monkeypatch):
    result = sizing.size(built_fit())
    value = next(c["value"] for c in result["checks"] if c["name"].startswith("input noise"))
    monkeypatch.setattr(sizing, "M2_UNIT_WIDTHS", (result["sizes"]["potentiostat"]["M2"]["W"],))
    monkeypatch.setattr(sizing, "NOISE_BUDGET", value * 0.999)
    with pytest.raises(SizingError, match="input noise"):
        sizing.size(built_fit())


@pytest.mark.parametrize("order", [1, -1])
def test_m2_width_centres_the_potential_in_either_order(monkeypatch, order):
    monkeypatch.setattr(sizing, "M2_UNIT_WIDTHS", sizing.M2_UNIT_WIDTHS[::order])
    chosen = sizing.Sizing(built_fit())
    chosen.run()
    margins = {width: chosen.window_margin(width) for width in sizing.M2_UNIT_WIDTHS
               if max(chosen.noise(c, s, width) for c in chosen.corners for s in (sizing.SENSOR_MIN, sizing.SENSOR_MAX))
               * (1 + sizing.NOISE_MODEL_ERROR) <= sizing.NOISE_BUDGET}
    assert chosen.m2_w == max(margins, key=margins.get)
    assert chosen.m2_w == sizing.Sizing(built_fit()).run()["sizes"]["potentiostat"]["M2"]["W"]


def test_potential_window_just_past_the_chosen_width_fails(monkeypatch):
    result = sizing.size(built_fit())
    margin = next(c["value"] for c in result["checks"] if c["name"].startswith("V(RE) inside"))
    low, high = sizing.POTENTIAL_WINDOW
    monkeypatch.setattr(sizing, "POTENTIAL_WINDOW", (low + margin + 1e-4, high - margin - 1e-4))
    with pytest.raises(SizingError, match="potential's window"):
        sizing.size(built_fit())


def test_overdrive_limits_widen_their_devices(monkeypatch):
    before = sizing.size(built_fit())["sizes"]["potentiostat"]
    monkeypatch.setattr(sizing, "M4_OVERDRIVE_LIMIT", sizing.M4_OVERDRIVE_LIMIT * 0.8)
    monkeypatch.setattr(sizing, "M1_OVERDRIVE_LIMIT", sizing.M1_OVERDRIVE_LIMIT * 0.8)
    after = sizing.size(built_fit())["sizes"]["potentiostat"]
    assert after["M4"]["W"] > before["M4"]["W"] and after["M1"]["W"] > before["M1"]["W"]


def test_mirror_mismatch_budget_out_of_reach_fails(monkeypatch):
    monkeypatch.setattr(sizing, "MISMATCH_BUDGET", 0.001)
    with pytest.raises(SizingError, match="mirror length"):
        sizing.size(built_fit())


def test_short_output_cascode_fails(monkeypatch):
    monkeypatch.setattr(sizing, "CASCODE_L", 2.0)
    with pytest.raises(SizingError, match="Mc5"):
        sizing.size(built_fit())


def test_short_m2_fails(monkeypatch):
    monkeypatch.setattr(sizing, "M2_L", 1.9)
    with pytest.raises(SizingError, match="M2"):
        sizing.size(built_fit())


def test_mirror_units_off_the_fault_step_fail(monkeypatch):
    monkeypatch.setattr(sizing, "MIRROR_UNITS", 8)
    with pytest.raises(SizingError, match="multiple of 5"):
        sizing.size(built_fit())


def test_cascode_biases_are_the_widest_margin_diodes_and_half_a_core_unit():
    result = sizing.size(built_fit())
    sizes = result["sizes"]["bias_tree"]
    assert "MPB2" not in sizes
    assert sizes["MPB1"]["L"] == sizes["MPC"]["L"] == sizing.DIODE_L
    assert sizes["MPB1"]["W"] in sizing.DIODE_WIDTHS and sizes["MPC"]["W"] in sizing.DIODE_WIDTHS
    assert sizes["MCN"] == {"W": sizes["MCB"]["W"] / 2, "L": sizes["MCB"]["L"], "mult": 1}


def test_replica_width_keeps_more_margin_than_its_neighbours():
    run = sizing.Sizing(built_fit())
    run.run()
    chosen = run.sizes["bias_tree"]["MPB1"]["W"]

    def least(width):
        return min(run.cascode_window(corner, width)["least"] for corner in run.corners)

    step = sizing.DIODE_WIDTHS[1] - sizing.DIODE_WIDTHS[0]
    assert least(chosen) > least(chosen - step) and least(chosen) > least(chosen + step)
    assert least(chosen) > 0


def test_mirror_stack_by_hand():
    # the diode's drop splits into M3's Vsd and Mc3's Vsg, which carries the body effect at M3's Vsd
    run = sizing.Sizing(built_fit())
    run.run()
    point = run.mirror_stack("tt", 6e-6, 1.75)
    cascode = run.unit("tt", sizing.PFET, sizing.CASCODE_L)
    width = run.mirror_w * sizing.MIRROR_UNITS
    vsg_cascode = sizing.vgs(cascode, 6e-6, width, sizing.CASCODE_L) + cascode.threshold_rise(point["vsd3"])
    assert point["vsd3"] + vsg_cascode == pytest.approx(1.75, abs=1e-6)
    assert point["vsd_c3"] == pytest.approx(point["vsg3"] - point["vsd3"])
    assert cascode.threshold_rise(point["vsd3"]) > 0.1


def test_cascode_range_past_the_mirror_fails(monkeypatch):
    monkeypatch.setattr(sizing, "CASCODE_RANGE", (0.6e-6, 240e-6))
    with pytest.raises(SizingError, match="saturation"):
        sizing.size(built_fit())


def test_saturation_voltage_at_the_fit_point_is_the_kit_s():
    unit = sizing.device(built_fit(), "tt", sizing.PFET, 10.0)
    point, vdsat, width = unit.saturation
    assert sizing.saturation_voltage(unit, point, width, 10.0) == pytest.approx(vdsat)
    # far into strong inversion the voltage goes as the root of the current
    high = sizing.saturation_voltage(unit, 400 * point, width, 10.0)
    assert high / vdsat == pytest.approx(20 * sizing.saturation_voltage(unit, point, width, 10.0) / vdsat, rel=0.15)


def test_body_bias_outside_the_fit_or_missing_fails():
    fit = built_fit()
    unit = sizing.device(fit, "tt", sizing.PFET, 3.0)
    assert unit.threshold_rise(0.0) == 0.0
    with pytest.raises(SizingError, match="outside"):
        unit.threshold_rise(1.51)
    with pytest.raises(SizingError, match="outside"):
        unit.threshold_rise(-0.01)
    del fit["corners"]["tt"][sizing.PFET]["3"]["body"]
    with pytest.raises(SizingError, match="body"):
        sizing.device(fit, "tt", sizing.PFET, 3.0)


def test_fixed_point_that_never_settles_fails():
    assert sizing.settled(lambda value: 0.5 - 0.3 * value) == pytest.approx(0.5 / 1.3)
    with pytest.raises(SizingError, match="fixed point"):
        sizing.settled(lambda value: 1.0 - value)


def test_unfitted_diode_length_is_refused(monkeypatch):
    monkeypatch.setattr(sizing, "DIODE_L", 16.0)
    with pytest.raises(SizingError, match="L=16"):
        sizing.size(built_fit())


def test_reported_device_is_refused():
    fit = built_fit()
    fit["reported"] = fit["reported"] + ["pfet_g5v0d10v5 L=20 at tt: body current 2.0% of the drain current"]
    with pytest.raises(SizingError, match="body current"):
        sizing.size(fit)


def test_corner_order_does_not_move_the_sizes():
    fit = built_fit()
    reversed_fit = dict(fit, corners=dict(reversed(list(fit["corners"].items()))))
    assert sizing.size(fit)["sizes"] == sizing.size(reversed_fit)["sizes"]


def test_worst_corners_are_picked_by_value():
    design = sizing.Sizing(built_fit())
    assert design.slow == "ss_cold_low" and design.fast == "ff_hot_high" and design.high_r == "ss_cold_low"


def test_m2_runs_where_the_square_law_is_refused():
    result = sizing.size(built_fit())
    assert result["predictions"]["m2"]["square_law"] is False
    assert result["predictions"]["m2"]["inversion"] < 1


def test_segmented_length_by_hand():
    # 260.57 um in ten segments of whole 10 nm: 26.06 um each, not 26.055
    assert sizing.segmented_length(260.57, 10) == 260.6
    assert sizing.segmented_length(260.54, 10) == 260.5
    assert sizing.segmented_length(61.44, 2) == 61.44
    assert sizing.segmented_length(61.436, 2) == 61.44


@pytest.mark.parametrize("segments", [0, -2, 2.5, "10"])
def test_bad_segment_count_fails(segments):
    with pytest.raises(SizingError):
        sizing.segmented_length(260.57, segments)


def test_length_too_short_for_its_segments_fails():
    with pytest.raises(SizingError):
        sizing.segmented_length(0.01, 10)


def test_every_resistor_splits_onto_the_grid():
    sizes = json.loads((ROOT / "build" / "sizing" / "sizes.json").read_text())["sizes"]
    found = 0
    for cell in sizes.values():
        for name, entry in cell.items():
            if "segments" in entry:
                steps = entry["L"] / entry["segments"] / sizing.SEGMENT_GRID
                assert abs(steps - round(steps)) < 1e-6, name
                found += 1
    assert found == 3


def test_capacitor_at_g4_is_what_the_gates_and_drains_leave():
    sizes = json.loads((ROOT / "build" / "sizing" / "sizes.json").read_text())
    loop = sizes["predictions"]["loop"]
    assert loop["cc_f"] == pytest.approx(loop["c_g4_f"] - loop["c_follower_f"] - loop["c_drains_f"])
    # by hand: the fitted drain capacitance per um times ten units of M2 and one M1
    fit = built_fit()["corners"]["tt"]
    m2, m1 = sizes["sizes"]["potentiostat"]["M2"], sizes["sizes"]["potentiostat"]["M1"]
    by_hand = (fit[sizing.NFET][f"{m2['L']:g}"]["cdrain_per_um"] * m2["W"] * m2["mult"]
               + fit[sizing.PFET][f"{m1['L']:g}"]["cdrain_per_um"] * m1["W"])
    assert loop["c_drains_f"] == pytest.approx(by_hand)
