import argparse
import bisect
import hashlib
import json
import math
import os
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice
from .spice import SpiceError

UNIT_W = 10.0
LENGTHS = {
    "nfet_g5v0d10v5": (1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 10.0, 20.0),
    "pfet_g5v0d10v5": (2.0, 3.0, 4.0, 5.0, 6.0, 10.0, 20.0),
}
# drain voltage of the sweeps, where review finding 8 saw the PMOS body current
DRAIN_V = 2.2
SWEEP_STEP = 0.01
# overdrive of the small-signal point: moderate inversion, where the core devices run
OVERDRIVE = 0.2
# the flicker coefficient moves with bias, so it is fitted from weak to strong inversion
FLICKER_OVERDRIVES = (-0.1, 0.1, 0.3, 0.5, 0.7)
WEAK_WINDOW = (2e-10, 2e-9)
BODY_LIMIT = 0.01
# currents are judged only well above the junction leakage of a unit device
CURRENT_FLOOR = 1e-8
# source-body reverse bias of the threshold points, for cascodes whose body sits at the supply
BODY_BIAS = (0.5, 1.0, 1.5)
MISMATCH_L = 6.0
MISMATCH_SAMPLES = 40
RESISTORS = {"res_xhigh_po": (0.69, (10.0, 100.0)), "res_high_po": (1.41, (10.0, 100.0))}
THERMAL = 0.02585


class FitError(SpiceError):
    pass


def check_device(name):
    if name not in spice.KIT_DEVICES:
        raise FitError(f"unknown device {name!r}; the kit's devices here are {', '.join(spice.KIT_DEVICES)}")
    return name


def _sign(device):
    return -1.0 if device.startswith("pfet") else 1.0


def _instance(device, name, drain, gate, source, body, w, l):
    return f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} W={w:g} L={l:g} nf=1 mult=1 m=1"


def _points(corner):
    return int(round(corner.vdd / SWEEP_STEP)) + 1


def sweep_deck(device, corner):
    """Gate sweep of every unit length at the operating drain voltage, and the resistors."""
    sign = _sign(device)
    lines = ["vg g 0 0"]
    for index, length in enumerate(LENGTHS[device]):
        lines.append(f"vd{index} d{index} 0 {sign * DRAIN_V:g}")
        lines.append(f"vb{index} b{index} 0 0")
        lines.append(_instance(device, f"m{index}", f"d{index}", "g", "0", f"b{index}", UNIT_W, length))
    for kind, (width, lengths) in RESISTORS.items():
        for length in lengths:
            name = f"{kind}_{length:g}"
            lines.append(f"v{name} r{name} 0 1")
            lines.append(f"x{name} r{name} 0 0 sky130_fd_pr__{kind} w={width:g} l={length:g} mult=1 m=1")
    control = [".control", "op"]
    for kind, (_, lengths) in RESISTORS.items():
        for length in lengths:
            name = f"{kind}_{length:g}"
            control.append(f"let r_{name} = -1/i(v{name})")
            control.append(f"echo r_{name} = $&r_{name}")
    stop = sign * corner.vdd
    control.append(f"dc vg 0 {stop:g} {sign * SWEEP_STEP:g}")
    vectors = " ".join(f"i(vd{index}) i(vb{index})" for index in range(len(LENGTHS[device])))
    control += ["set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata sweep.txt {vectors}", ".endc"]
    return "\n".join(lines + control)


def resistor_names():
    return [f"r_{kind}_{length:g}" for kind, (_, lengths) in RESISTORS.items() for length in lengths]


def read_sweep(text, device, corner):
    """Gate voltage, drain and body current (magnitudes) of each unit length."""
    count = len(LENGTHS[device])
    columns = ["v-sweep"] + [f"i(vd{i})" for i in range(count)] + [f"i(vb{i})" for i in range(count)]
    values = spice.table(text, columns, _points(corner))
    sign = _sign(device)
    gate = [sign * v for v in values["v-sweep"]]
    if abs(gate[0]) > 1e-9 or abs(gate[-1] - corner.vdd) > SWEEP_STEP / 2:
        raise FitError(f"the sweep runs from {gate[0]:g} to {gate[-1]:g} V, not 0 to {corner.vdd:g} V")
    curves = {}
    for index, length in enumerate(LENGTHS[device]):
        drain = [-sign * v for v in values[f"i(vd{index})"]]
        if drain[-1] <= 0 or drain[-1] <= drain[0]:
            raise FitError(f"{device} L={length:g}: the drain current does not rise with the gate voltage")
        body = [abs(v) for v in values[f"i(vb{index})"]]
        curves[length] = (gate, drain, body)
    return curves


def fit_square_law(gate, drain, w, l, rounds=4):
    """Threshold and un*Cox from sqrt(Id) over an overdrive window of 0.2 to 0.6 V."""
    roots = [math.sqrt(max(i, 0.0)) for i in drain]
    slopes = [(roots[k + 1] - roots[k]) / (gate[k + 1] - gate[k]) for k in range(len(gate) - 1)]
    steepest = max(range(len(slopes)), key=slopes.__getitem__)
    threshold = gate[steepest] - roots[steepest] / slopes[steepest]
    for _ in range(rounds):
        window = [k for k, v in enumerate(gate) if threshold + 0.2 <= v <= threshold + 0.6]
        if len(window) < 5:
            raise FitError(f"W={w:g} L={l:g}: too few points above threshold {threshold:.3f} V for a square-law fit")
        slope, intercept = _line([gate[k] for k in window], [roots[k] for k in window])
        if slope <= 0:
            raise FitError(f"W={w:g} L={l:g}: sqrt(Id) does not rise in the fit window")
        threshold = -intercept / slope
    kp = 2 * slope ** 2 * l / w
    return threshold, kp


def fit_slope_factor(gate, drain, l, temp):
    """Subthreshold slope factor n from the slope of log(Id) in weak inversion.

    The window is set by current per square, 0.2 to 2 nA, which lies well below
    moderate inversion and well above the junction leakage at every corner.
    """
    window = [k for k, i in enumerate(drain) if WEAK_WINDOW[0] <= i * l / UNIT_W <= WEAK_WINDOW[1]]
    if len(window) < 5:
        raise FitError("too few points in weak inversion for the slope factor")
    slope, _ = _line([gate[k] for k in window], [math.log(drain[k]) for k in window])
    thermal = THERMAL * (temp + 273.15) / 300.15
    return 1.0 / (slope * thermal)


def body_ratio(drain, body):
    ratios = [b / d for d, b in zip(drain, body) if d >= CURRENT_FLOOR]
    if not ratios:
        raise FitError(f"the drain current never reaches {CURRENT_FLOOR:g} A")
    return max(ratios)


def _line(xs, ys):
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def small_signal_deck(device, corner, thresholds):
    """Each length at the fitting overdrive (lambda, gm, Cgg) and at every flicker overdrive."""
    sign = _sign(device)
    lines = []
    for index, length in enumerate(LENGTHS[device]):
        gate = sign * (thresholds[length] + OVERDRIVE)
        lines.append(f"vg{index} g{index} 0 {gate:.6g}")
        lines.append(f"vs{index} e{index} 0 {sign * DRAIN_V:g}")
        lines.append(f"vl{index} f{index} 0 {sign * (DRAIN_V - 1.0):g}")
        lines.append(_instance(device, f"a{index}", f"e{index}", f"g{index}", "0", "0", UNIT_W, length))
        lines.append(_instance(device, f"b{index}", f"f{index}", f"g{index}", "0", "0", UNIT_W, length))
        lines.append(f"vc{index} h{index} 0 {sign * corner.vdd:g}")
        lines.append(_instance(device, f"c{index}", "0", f"h{index}", "0", "0", UNIT_W, length))
        for point, drive in enumerate(FLICKER_OVERDRIVES):
            bias = sign * (thresholds[length] + drive)
            # the drain current is read across a noiseless 1 ohm, and the noise referred to the gate
            lines.append(f"vn{index}_{point} n{index}_{point} 0 dc {bias:.6g} ac 1")
            lines.append(f"rn{index}_{point} d{index}_{point} e{index} 1 noisy=0")
            lines.append(_instance(device, f"n{index}_{point}", f"d{index}_{point}", f"n{index}_{point}", "0", "0",
                                   UNIT_W, length))
    model = f"msky130_fd_pr__{device}"
    control = [".control", "op"]
    for index, _ in enumerate(LENGTHS[device]):
        control += [f"echo id_{index} = $&@m.xa{index}.{model}[id]",
                    f"echo idl_{index} = $&@m.xb{index}.{model}[id]",
                    f"echo gm_{index} = $&@m.xa{index}.{model}[gm]",
                    f"echo cgg_{index} = $&@m.xa{index}.{model}[cgg]",
                    f"echo con_{index} = $&@m.xc{index}.{model}[cgg]"]
    for index, _ in enumerate(LENGTHS[device]):
        for point, _ in enumerate(FLICKER_OVERDRIVES):
            control += [f"noise v(d{index}_{point},e{index}) vn{index}_{point} dec 10 1 10",
                        f"echo noise_{index}_{point} = $&inoise_total", "destroy all"]
    control.append(".endc")
    return "\n".join(lines + control)


def drain_deck(device, corner, thresholds):
    """Each length at the fitting point with the drain area that xschem gives a unit of nf = 1, for
    the capacitance that a drain adds to its node: the junction and the gate-drain overlap. Beside
    it, copies with the body reverse biased give the threshold's rise with source-body voltage."""
    sign = _sign(device)
    lines = []
    for index, length in enumerate(LENGTHS[device]):
        lines.append(f"vg{index} g{index} 0 {sign * (thresholds[length] + OVERDRIVE):.6g}")
        lines.append(f"vd{index} d{index} 0 {sign * DRAIN_V:g}")
        lines.append(f"xj{index} d{index} g{index} 0 0 sky130_fd_pr__{device} W={UNIT_W:g} L={length:g} nf=1 "
                     f"ad={UNIT_W * 0.29:g} pd={2 * (UNIT_W + 0.29):g} mult=1 m=1")
        for point, bias in enumerate(BODY_BIAS):
            lines.append(f"vk{index}_{point} k{index}_{point} 0 {-sign * bias:g}")
            lines.append(_instance(device, f"k{index}_{point}", f"d{index}", f"g{index}", "0", f"k{index}_{point}",
                                   UNIT_W, length))
    model = f"msky130_fd_pr__{device}"
    control = [".control", "op"]
    for index, _ in enumerate(LENGTHS[device]):
        control += [f"echo junction_{index} = $&@m.xj{index}.{model}[capbd]",
                    f"echo overlap_{index} = $&@m.xj{index}.{model}[cgdo]",
                    f"echo vth_{index} = $&@m.xj{index}.{model}[vth]",
                    f"echo idsat_{index} = $&@m.xj{index}.{model}[id]",
                    f"echo vdsat_{index} = $&@m.xj{index}.{model}[vdsat]"]
        control += [f"echo vth_{index}_{point} = $&@m.xk{index}_{point}.{model}[vth]" for point, _ in enumerate(BODY_BIAS)]
    control.append(".endc")
    return "\n".join(lines + control)


def drain_names(device):
    names = []
    for index in range(len(LENGTHS[device])):
        names += [f"junction_{index}", f"overlap_{index}", f"vth_{index}", f"idsat_{index}", f"vdsat_{index}"]
        names += [f"vth_{index}_{point}" for point, _ in enumerate(BODY_BIAS)]
    return names


def read_drain(text, device):
    """{length: capacitance of a drain per um of width, and the threshold's rise at each body bias}."""
    values = spice.printed(text, drain_names(device))
    found = {}
    for index, length in enumerate(LENGTHS[device]):
        junction, overlap = abs(values[f"junction_{index}"]), abs(values[f"overlap_{index}"])
        if junction <= 0 or overlap <= 0:
            raise FitError(f"{device} L={length:g}: no drain capacitance at the fitting point")
        rise = [abs(values[f"vth_{index}_{point}"]) - abs(values[f"vth_{index}"]) for point, _ in enumerate(BODY_BIAS)]
        if any(later <= earlier for earlier, later in zip([0.0] + rise, rise)):
            raise FitError(f"{device} L={length:g}: the threshold does not rise with the body bias ({rise})")
        current, saturation = abs(values[f"idsat_{index}"]), abs(values[f"vdsat_{index}"])
        if current <= 0 or saturation <= 0:
            raise FitError(f"{device} L={length:g}: no saturation voltage at the fitting point")
        found[length] = {"cdrain_per_um": (junction + overlap) / UNIT_W,
                         "body": [[0.0, 0.0]] + [[bias, value] for bias, value in zip(BODY_BIAS, rise)],
                         # the kit's own saturation voltage at one point, which the sizing scales by
                         "saturation": {"id": current, "vdsat": saturation}}
    return found


def small_signal_names(device):
    names = []
    for index in range(len(LENGTHS[device])):
        names += [f"{kind}_{index}" for kind in ("id", "idl", "gm", "cgg", "con")]
        names += [f"noise_{index}_{point}" for point in range(len(FLICKER_OVERDRIVES))]
    return names


def read_small_signal(text, device):
    values = spice.printed(text, small_signal_names(device))
    found = {}
    for index, length in enumerate(LENGTHS[device]):
        current = abs(values[f"id_{index}"])
        lower = abs(values[f"idl_{index}"])
        if current <= 0 or lower <= 0:
            raise FitError(f"{device} L={length:g}: no drain current at the fitting point")
        # Id = I0 (1 + lambda Vds) at DRAIN_V and DRAIN_V - 1
        lam = (current - lower) / (lower * DRAIN_V - current * (DRAIN_V - 1.0))
        found[length] = {
            "id": current,
            "lambda": lam,
            "gm_id": abs(values[f"gm_{index}"]) / current,
            "cgg_per_um2": abs(values[f"cgg_{index}"]) / (UNIT_W * length),
            # a MOS capacitor biased fully on, drain and source at the body
            "cox_per_um2": abs(values[f"con_{index}"]) / (UNIT_W * length),
            # gate-referred flicker density is k / (W L f), integrated here from 1 to 10 Hz
            "k_flicker": [[drive, values[f"noise_{index}_{point}"] ** 2 * UNIT_W * length / math.log(10.0)]
                          for point, drive in enumerate(FLICKER_OVERDRIVES)],
        }
    return found


def mismatch_deck(device, corner):
    """Unit devices on one gate sweep, each with its own mismatch draw."""
    sign = _sign(device)
    lines = ["vg g 0 0", f"vd d 0 {sign * DRAIN_V:g}"]
    for index in range(MISMATCH_SAMPLES):
        lines.append(f"vm{index} d m{index} 0")
        lines.append(_instance(device, f"u{index}", f"m{index}", "g", "0", "0", UNIT_W, MISMATCH_L))
    vectors = " ".join(f"i(vm{index})" for index in range(MISMATCH_SAMPLES))
    control = [".control", f"dc vg 0 {sign * corner.vdd:g} {sign * SWEEP_STEP:g}", "set wr_singlescale",
               "set wr_vecnames", "option numdgt=7", f"wrdata mismatch.txt {vectors}", ".endc"]
    return "\n".join(lines + control)


def read_mismatch(text, device, corner):
    """Relative sigma of the drain current of a unit at a common gate voltage, against current per square."""
    columns = ["v-sweep"] + [f"i(vm{index})" for index in range(MISMATCH_SAMPLES)]
    values = spice.table(text, columns, _points(corner))
    curve = []
    for row, gate in enumerate(values["v-sweep"]):
        currents = [abs(values[f"i(vm{index})"][row]) for index in range(MISMATCH_SAMPLES)]
        mean = statistics.fmean(currents)
        per_square = mean * MISMATCH_L / UNIT_W
        if per_square < CURRENT_FLOOR:
            continue
        curve.append([round(abs(gate), 4), per_square, statistics.stdev(currents) / mean])
    if len(curve) < 10:
        raise FitError(f"{device}: the mismatch sweep never reaches {CURRENT_FLOOR:g} A")
    return {"w": UNIT_W, "l": MISMATCH_L, "samples": MISMATCH_SAMPLES, "curve": curve}


def fit_resistors(values):
    found = {}
    for kind, (width, (short, long)) in RESISTORS.items():
        low = values[f"r_{kind}_{short:g}"]
        high = values[f"r_{kind}_{long:g}"]
        per_um = (high - low) / (long - short)
        if per_um <= 0:
            raise FitError(f"{kind}: resistance does not grow with length")
        found[kind] = {"w": width, "ohm_per_um": per_um, "head": low - per_um * short,
                       "sheet": per_um * width}
    return found


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise FitError(f"{x:g} is outside the fitted range {xs[0]:g} to {xs[-1]:g}")
    k = min(bisect.bisect_right(xs, x), len(xs) - 1)
    span = xs[k] - xs[k - 1]
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / span


def fit_key(corners):
    # the fitting code is part of the key, so that a changed fit is never read from the cache
    text = Path(__file__).read_text() + Path(spice.__file__).read_text()
    for corner in corners:
        for device in LENGTHS:
            text += spice.header(corner) + sweep_deck(device, corner)
    return hashlib.sha256(text.encode()).hexdigest()


def _stage_one(folder, device, corner):
    run = Path(folder) / f"{corner.name}_{device}_sweep"
    log = spice.run(run, f"{device} sweep at {corner.name}", corner, sweep_deck(device, corner))
    curves = read_sweep((run / "sweep.txt").read_text(), device, corner)
    resistors = fit_resistors(spice.printed(log, resistor_names()))
    return curves, resistors


def _stage_two(folder, device, corner, thresholds):
    run = Path(folder) / f"{corner.name}_{device}_small"
    log = spice.run(run, f"{device} small signal at {corner.name}", corner,
                    small_signal_deck(device, corner, thresholds))
    found = read_small_signal(log, device)
    drain = spice.run(Path(folder) / f"{corner.name}_{device}_drain", f"{device} drain at {corner.name}", corner,
                      drain_deck(device, corner, thresholds))
    for length, values in read_drain(drain, device).items():
        found[length] |= values
    return found


def _stage_three(folder, device, corner):
    run = Path(folder) / f"{corner.name}_{device}_mismatch"
    spice.run(run, f"{device} mismatch at {corner.name}", corner, mismatch_deck(device, corner), mismatch=True, seed=1)
    return read_mismatch((run / "mismatch.txt").read_text(), device, corner)


def device_fit(device, corner, curves, small):
    found = {}
    for length in LENGTHS[device]:
        gate, drain, body = curves[length]
        threshold, kp = fit_square_law(gate, drain, UNIT_W, length)
        found[f"{length:g}"] = {
            "vt": threshold,
            "kp": kp,
            "n": fit_slope_factor(gate, drain, length, corner.temp),
            "body_ratio": body_ratio(drain, body),
            **small[length],
            # drain current per square against gate voltage, for the fitted curve
            "curve": [[round(v, 4), i * length / UNIT_W] for v, i in zip(gate, drain)],
        }
    return found


def fit(folder="build/devicefit", devices=spice.KIT_DEVICES, limits=spice.LIMITS, workers=None):
    """Fit every unit device at every locked corner, or reuse the cached fit."""
    for device in devices:
        check_device(device)
    every = spice.corners(limits)
    folder = Path(folder)
    cache = folder / "fit.json"
    key = fit_key(every)
    if cache.is_file():
        try:
            cached = json.loads(cache.read_text())
        except json.JSONDecodeError:
            cached = {}
        if cached.get("key") == key and sorted(cached.get("devices", [])) == sorted(devices):
            return cached
    workers = workers or os.cpu_count() or 1
    jobs = [(device, corner) for corner in every for device in devices]
    with ThreadPoolExecutor(workers) as pool:
        first = dict(zip(jobs, pool.map(lambda job: _stage_one(folder, *job), jobs)))
        thresholds = {job: {length: fit_square_law(*first[job][0][length][:2], UNIT_W, length)[0]
                            for length in LENGTHS[job[0]]} for job in jobs}
        second = dict(zip(jobs, pool.map(lambda job: _stage_two(folder, *job, thresholds[job]), jobs)))
        typical = next((c for c in every if c.name == "tt"), None)
        if typical is None:
            raise FitError("the locked corners have no tt, where mismatch is fitted")
        third = dict(zip(devices, pool.map(lambda device: _stage_three(folder, device, typical), devices)))
    result = {"key": key, "devices": list(devices), "kit": spice.KIT, "unit_w": UNIT_W,
              "drain_v": DRAIN_V, "overdrive": OVERDRIVE, "corners": {}, "mismatch": third}
    for corner in every:
        entry = {"vdd": corner.vdd, "temp": corner.temp, "res": corner.res, "cap": corner.cap}
        for device in devices:
            curves, resistors = first[(device, corner)]
            entry[device] = device_fit(device, corner, curves, second[(device, corner)])
            entry["resistors"] = resistors
        result["corners"][corner.name] = entry
    result["reported"] = body_current_report(result)
    folder.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(result, indent=1) + "\n")
    return result


def body_current_report(result, limit=BODY_LIMIT):
    """Devices whose body current exceeds the limit's share of the drain current."""
    lines = []
    for corner, entry in result["corners"].items():
        for device in result["devices"]:
            for length, values in entry[device].items():
                if values["body_ratio"] > limit:
                    lines.append(f"{device} L={length} at {corner}: body current "
                                 f"{100 * values['body_ratio']:.1f}% of the drain current at {DRAIN_V:g} V")
    return lines


def main():
    parser = argparse.ArgumentParser(description="fit the kit's unit devices at the locked corners")
    parser.add_argument("folder", nargs="?", default="build/devicefit")
    args = parser.parse_args()
    result = fit(args.folder)
    for line in result["reported"]:
        print(f"reported: {line}")
    for corner, entry in result["corners"].items():
        for device in result["devices"]:
            values = entry[device]["6"]
            print(f"{corner} {device} L=6: vt {values['vt']:.3f} V, kp {values['kp'] * 1e6:.1f} uA/V2, "
                  f"n {values['n']:.2f}, lambda {values['lambda']:.4f} 1/V")


if __name__ == "__main__":
    main()
