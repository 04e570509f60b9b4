import argparse
import functools
import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import devicefit
from .devicefit import interpolate

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# specification and budgets of the plan
POTENTIAL_WINDOW = (0.5, 0.8)
SENSOR_MIN = 6e-6
SENSOR_MAX = 60e-6
REFERENCE_CURRENT = 1e-6
INPUT_CURRENT = 1e-6
NOISE_BAND = (1.0, 1e3)
NOISE_BUDGET = 1.5e-9
# the device-by-device prediction read 15% under a trial noise simulation of the schematic
NOISE_MODEL_ERROR = 0.15
MISMATCH_BUDGET = 0.02
VOUT_TARGET = 0.95
VOUT_LIMIT = 1.0
IDLE_BUDGET = 8e-6
PULL_UP_LIMIT = 0.2e-6
# M4's drain sits at VDD - Vsg3, and the cascode window down to 0.6 uA leaves M3 less Vsd at 60 uA,
# which raises Vsg3 at ss_cold_low; units wider than the 26 um that this limit gives break the
# latch-up rule LU.3 in the middle of a row
MIRROR_VSG_LIMIT = 1.495
M1_OVERDRIVE_LIMIT = 0.25
M4_OVERDRIVE_LIMIT = 0.08
OUTPUT_PATH_MIN_L = 3.0
M2_MIN_L = 2.0
UNIT_STEP = 5

# the nominal cell of the plan and the pins of the loop row
CELL = {"r_ce": 2e3, "r_s1": 200.0, "r_s2": 200.0, "r_re": 5e3, "cdl_we": 200e-9, "c_pin": 10e-12}

# choices that the sizing does not search
MIRROR_UNITS = 10
M2_UNITS = 18
M2_L = 5.0
# a unit wider than 28 um leaves the middle of its diffusion more than 15 um from the tap strips beside
# the row, past the kit's latch-up rule
M2_UNIT_WIDTHS = tuple(float(width) for width in range(10, 29))
MIRROR_LENGTHS = (4.0, 6.0, 10.0)
CASCODE_L = 3.0
# W and L of the vcas replica and of the vcp diode, chosen by the schematic study of the psrr levers
# the tear channel reuses the mirror, so its cascodes must hold from a tenth of the blood range
CASCODE_RANGE = (0.6e-6, 60e-6)
CASCODE_POINTS = 11
DIODE_L = 20.0
DIODE_WIDTHS = tuple(round(1.0 + 0.25 * step, 2) for step in range(17))
CORE_L = 4.0
INPUT_BRANCH_L = 20.0
# W and L of M1's cascode, as the schematic study of the supply rejection chose them
INPUT_CASCODE = (20.0, 5.0)
M4_L = 1.0
M4_UNITS = 8
PULL_UP_UNITS = 12
PULL_UP_W = 0.42
PULL_UP_L = 20.0
KICK = (1.0, 1.0)
CAP_L = 10.0
FILTER_R = 2e6
FILTER_C = 5e-12
FILTER_CAP_UNITS = 2
REFERENCE_WIDTH = 0.69
FILTER_WIDTH = 0.35
LOAD_WIDTH = 1.41
# straight segments of each poly resistor in the layout; a length is rounded so that every
# segment is a whole number of 10 nm, because the kit's generator centres the body and Magic
# would round both ends of a length on the odd 5 nm grid outwards
REFERENCE_SEGMENTS = 10
FILTER_SEGMENTS = 12
LOAD_SEGMENTS = 2
SEGMENT_GRID = 0.01
# the margin of the loop: the RE pole is placed this many times above the crossover
RE_POLE_RATIO = 3.5


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One fitted unit length of a kit transistor at one corner."""

    vt: float
    kp: float
    n: float
    lam: float
    k_flicker: tuple
    cgg: float
    cox: float
    temp: float
    gate: tuple
    per_square: tuple
    # junction and gate-drain overlap of a drain, per um of width
    cdrain: float = 0.0
    # (source-body voltage, threshold rise) from no body bias up
    body: tuple = ((0.0, 0.0),)
    # the kit's saturation voltage of a unit of width unit_w at one drain current
    saturation: tuple = (1e-6, 0.1, 10.0)

    @property
    def thermal(self):
        return BOLTZMANN * (self.temp + 273.15) / CHARGE

    def specific_current(self, w, l):
        """I_spec = 2 n kp Ut^2 W/L, the current at an inversion coefficient of 1."""
        return 2 * self.n * self.kp * self.thermal ** 2 * w / l

    def threshold_rise(self, vsb):
        biases = [bias for bias, _ in self.body]
        if not 0.0 <= vsb <= biases[-1]:
            raise SizingError(f"a source-body voltage of {vsb:.3g} V is outside the fitted 0 to {biases[-1]:g} V")
        if vsb == 0.0:
            return 0.0
        return interpolate(biases, [rise for _, rise in self.body], vsb)


def device(fit, corner, name, length):
    try:
        values = fit["corners"][corner][name][f"{length:g}"]
    except KeyError:
        raise SizingError(f"the fit has no {name} of L={length:g} at {corner}") from None
    try:
        cdrain = values["cdrain_per_um"]
        body = tuple(map(tuple, values["body"]))
        saturation = (values["saturation"]["id"], values["saturation"]["vdsat"], fit["unit_w"])
    except KeyError as missing:
        raise SizingError(f"the fit gives no {missing} of {name} L={length:g} at {corner}") from None
    return Device(values["vt"], values["kp"], values["n"], values["lambda"], tuple(map(tuple, values["k_flicker"])),
                  values["cgg_per_um2"], values["cox_per_um2"], fit["corners"][corner]["temp"],
                  tuple(v for v, _ in values["curve"]), tuple(i for _, i in values["curve"]), cdrain, body, saturation)


def inversion(unit, current, w, l):
    return current / unit.specific_current(w, l)


def square_law_holds(unit, current, w, l):
    """The square law is used in strong inversion only, at an inversion coefficient of 10 or more."""
    return inversion(unit, current, w, l) >= 10.0


def overdrive(unit, current, w, l):
    """Vgs - Vt from equation 3.3."""
    return math.sqrt(2 * current / (unit.kp * w / l))


def vgs(unit, current, w, l, vsb=0.0):
    """Gate voltage at a drain current: equation 3.3 in strong inversion, else the fitted curve, raised
    by the body effect at a source-body voltage vsb."""
    if square_law_holds(unit, current, w, l):
        return unit.vt + overdrive(unit, current, w, l) + unit.threshold_rise(vsb)
    return vgs_from_curve(unit, current, w, l) + unit.threshold_rise(vsb)


def saturation_voltage(unit, current, w, l):
    """Vdsat: the square-law overdrive joined to 2 Ut in weak inversion, scaled to the kit's own
    figure at the fit's point (the plain form reads 10 to 25% above the kit)."""
    def plain(i, width):
        return math.sqrt((2 * unit.thermal) ** 2 + 2 * i / (unit.kp * width / l))
    point, vdsat, width = unit.saturation
    return vdsat / plain(point, width) * plain(current, w)


@functools.lru_cache(maxsize=256)
def _log_curve(unit):
    logs = [math.log(max(i, 1e-30)) for i in unit.per_square]
    start = next((k for k, v in enumerate(logs) if v > math.log(1e-12)), None)
    return (None, None) if start is None else (logs[start:], list(unit.gate[start:]))


def vgs_from_curve(unit, current, w, l):
    target = math.log(current * l / w)
    logs, gates = _log_curve(unit)
    if logs is None or not logs[0] <= target <= logs[-1]:
        raise SizingError(f"{current:g} A in W/L={w:g}/{l:g} is outside the fitted curve")
    return interpolate(logs, gates, target)


def gm_over_id(unit, current, w, l):
    """d ln(Id) / dVgs of the fitted curve at the drain current, from weak to strong inversion."""
    gate = vgs_from_curve(unit, current, w, l)
    step = 0.01
    above = _curve_current(unit, gate + step)
    below = _curve_current(unit, gate - step)
    return math.log(above / below) / (2 * step)


def _curve_current(unit, gate):
    return interpolate(list(unit.gate), list(unit.per_square), gate)


def gamma(unit, current, w, l):
    return unit.n / 2 if inversion(unit, current, w, l) < 1.0 else 2.0 / 3.0


def flicker(unit, current, w, l):
    """The gate-referred flicker coefficient at the device's own overdrive, held at the fitted ends."""
    drives = [drive for drive, _ in unit.k_flicker]
    drive = min(max(vgs(unit, current, w, l) - unit.vt, drives[0]), drives[-1])
    return interpolate(drives, [k for _, k in unit.k_flicker], drive)


def width_for_inversion(unit, current, l, coefficient):
    return current / (coefficient * unit.specific_current(1.0, l))


def round_up(value, step=1.0):
    return math.ceil(value / step - 1e-9) * step


def segmented_length(length, segments):
    """The length nearest to `length` that splits into `segments` equal lengths on the segment grid."""
    if not isinstance(segments, int) or segments < 1:
        raise SizingError(f"{segments!r} segments")
    steps = round(length / (segments * SEGMENT_GRID))
    if steps < 1:
        raise SizingError(f"a length of {length} um cannot be cut into {segments} segments")
    return round(steps * segments * SEGMENT_GRID, 3)


# thesis equations


def reference_resistor(vgs_core, current):
    """Equation 3.1: the core current is V_GS / R."""
    return vgs_core / current


def core_current(unit, w, l, resistance):
    """The running state of the core: I = V_GS(I) / R, found by bisection."""
    low, high = 1e-9, 1e-4
    for _ in range(200):
        middle = math.sqrt(low * high)
        if vgs(unit, middle, w, l) / resistance > middle:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def current_approximation(vt, resistance):
    """Equation 3.5: I = Vt / R while the overdrive term of 3.4 is small."""
    return vt / resistance


def output_resistance(ro4, gm4, ro3, r1):
    """Equation 3.6: R_out = r_o4 (2 + g_m4 (r_o3 || R1))."""
    parallel = ro3 * r1 / (ro3 + r1)
    return ro4 * (2.0 + gm4 * parallel)


def output_voltage(current, load):
    """Equation 3.7."""
    return current * load


def output_voltage_from_cell(vt, r_we, load):
    """Equation 3.8."""
    return vt / r_we * load


def load_resistor(vout, current, spread):
    """RL for a largest output voltage at the largest current and the highest resistor corner."""
    return vout / (current * spread)


def cell_admittance(frequency, r_we, cdl_we=CELL["cdl_we"]):
    """|1/R_WE + j w C_WE|: noise on V(RE) referred to the sensor current.

    V(RE) drives R_S2 in series with the working electrode, and a sensor current (a
    source across R_WE) reaches the output through the divider Z_WE / (Z_WE + R_S2), so
    the input-referred admittance is that of the working electrode alone.
    """
    omega = 2 * math.pi * frequency
    return abs(complex(1.0 / r_we, omega * cdl_we))


def sensor_share(frequency, r_we, cdl_we=CELL["cdl_we"]):
    """The part of a sensor current that reaches the output: Z_WE / (Z_WE + R_S2)."""
    omega = 2 * math.pi * frequency
    z_we = r_we / complex(1.0, omega * r_we * cdl_we)
    return abs(z_we / (z_we + CELL["r_s2"]))


def flicker_hand_check(k_flicker, area, cdl_we, f_max):
    """sqrt(K/2) 2 pi C_WE f: the C_WE path alone for a gate-referred density K/(W L f)."""
    return math.sqrt(k_flicker / area / 2.0) * 2 * math.pi * cdl_we * f_max


def integrate_parts(function, low, high, points=400):
    """Root of the integral of each part of a dict-valued density, on a log grid."""
    step = math.log(high / low) / points
    sums = {}
    previous = None
    for k in range(points + 1):
        frequency = low * math.exp(step * k)
        values = {name: value * frequency for name, value in function(frequency).items()}
        if previous is not None:
            for name, value in values.items():
                sums[name] = sums.get(name, 0.0) + (previous[name] + value) / 2 * step
        previous = values
    return {name: math.sqrt(value) for name, value in sums.items()}


def mismatch_sigma(fit_mismatch, current, w, l, units):
    """One sigma of a mirror's gain from the fitted unit at the same current per square.

    Two sides differ by sqrt(2) unit sigmas, and the sigma scales with the root of the
    gate area (Pelgrom), from the fitted unit to all units of one side.
    """
    curve = fit_mismatch["curve"]
    per_square = current * l / (w * units)
    logs = [math.log(point[1]) for point in curve]
    unit_sigma = interpolate(logs, [point[2] for point in curve], math.log(per_square))
    return unit_sigma * math.sqrt(2) * math.sqrt(fit_mismatch["w"] * fit_mismatch["l"] / (w * l * units))


def settled(step, start=0.0, rounds=60):
    """The fixed point of a contracting step, such as a source voltage that sets its own body effect."""
    value = start
    for _ in range(rounds):
        value, last = step(value), value
        if abs(value - last) < 1e-7:
            return value
    raise SizingError(f"no fixed point after {rounds} rounds (last two {last:.6g} and {value:.6g})")


def capacitor_unit(capacitance, cox):
    """W and L of a MOS capacitor: square up to the fitted capacitor length, then wider."""
    area = capacitance / cox
    length = min(CAP_L, round_up(math.sqrt(area), 1.0))
    return round_up(area / length, 1.0), length


class Sizing:
    def __init__(self, fit):
        self.fit = fit
        self.corners = list(fit["corners"])
        if "tt" not in self.corners:
            raise SizingError("the fit has no tt corner")
        self.slow = max(self.corners, key=lambda c: (fit["corners"][c][NFET][f"{CORE_L:g}"]["vt"]))
        self.fast = min(self.corners, key=lambda c: (fit["corners"][c][NFET][f"{CORE_L:g}"]["vt"]))
        self.high_r = max(self.corners, key=lambda c: fit["corners"][c]["resistors"]["res_high_po"]["sheet"])
        self.sizes = {}
        self.predictions = {}
        self.checks = []

    def unit(self, corner, name, length):
        return device(self.fit, corner, name, length)

    def resistor(self, corner, kind):
        return self.fit["corners"][corner]["resistors"][kind]

    def check(self, name, value, limit, below=True, unit=""):
        met = value <= limit if below else value >= limit
        self.checks.append({"name": name, "value": value, "limit": limit, "below": below, "unit": unit, "met": met})
        if not met:
            sense = "over" if below else "under"
            raise SizingError(f"{name}: {value:.4g} {unit} is {sense} its limit {limit:.4g} {unit}")

    def reported(self, name, length):
        return [line for line in self.fit.get("reported", []) if line.startswith(f"{name} L={length:g} ")]

    def place(self, cell, instance, w, l, mult=1, name=None):
        if name and self.reported(name, l):
            raise SizingError(f"{cell}/{instance}: {self.reported(name, l)[0]}")
        self.sizes.setdefault(cell, {})[instance] = {"W": round(w, 3), "L": round(l, 3), "mult": int(mult)}

    # bias core

    def size_core(self):
        unit = self.unit("tt", NFET, CORE_L)
        w = round_up(width_for_inversion(unit, REFERENCE_CURRENT, CORE_L, 1.0))
        core_vgs = vgs(unit, REFERENCE_CURRENT, w, CORE_L)
        resistance = reference_resistor(core_vgs, REFERENCE_CURRENT)
        resistor = self.resistor("tt", "res_xhigh_po")
        length = segmented_length((resistance - resistor["head"]) / resistor["ohm_per_um"], REFERENCE_SEGMENTS)
        self.core_w = w
        for name in ("MA", "MB", "MCB", "MS13"):
            self.place("bias_tree", name, w, CORE_L, name=NFET)
        self.sizes["bias_tree"]["RREF"] = {"W": REFERENCE_WIDTH, "L": length, "mult": 1, "segments": REFERENCE_SEGMENTS}
        self.predictions["core"] = {"w_over_l": w / CORE_L, "vgs_tt": core_vgs, "r_ohm": resistance,
                                    "square_law": square_law_holds(unit, REFERENCE_CURRENT, w, CORE_L)}
        currents = {}
        for corner in self.corners:
            sheet = self.resistor(corner, "res_xhigh_po")
            r_corner = sheet["head"] + sheet["ohm_per_um"] * length
            currents[corner] = core_current(self.unit(corner, NFET, CORE_L), w, CORE_L, r_corner)
        self.core_currents = currents
        self.predictions["core"]["current"] = currents
        self.predictions["core"]["current_eq_3_5_tt"] = current_approximation(unit.vt, resistance)

    # input branch and the PMOS mirror of the core

    def size_input_branch(self):
        slow = self.unit(self.slow, PFET, INPUT_BRANCH_L)
        w_over_l = 2 * INPUT_CURRENT / (slow.kp * M1_OVERDRIVE_LIMIT ** 2)
        w = round_up(w_over_l * INPUT_BRANCH_L, 2.0)
        self.check("M1 overdrive at the slow corner", overdrive(slow, INPUT_CURRENT, w, INPUT_BRANCH_L),
                   M1_OVERDRIVE_LIMIT, unit="V")
        self.input_w = w
        for cell, name in (("potentiostat", "M1"), ("bias_tree", "MP1"), ("bias_tree", "MP2"), ("bias_tree", "MSP")):
            self.place(cell, name, w, INPUT_BRANCH_L, name=PFET)
        # M1's cascode holds M1's Vsd as the supply moves g4 away from vdd
        self.place("potentiostat", "Mc1", *INPUT_CASCODE, name=PFET)

    # M2: flicker through the cell admittance (review finding 1)

    def noise(self, corner, sensor, m2_w, detail=False, cdl_we=CELL["cdl_we"]):
        """Input-referred current noise, device by device, over the noise band."""
        vre = self.vre(corner, m2_w)
        r_we = vre / sensor - CELL["r_s2"]
        iin = self.core_currents[corner]
        m2 = self.unit(corner, NFET, M2_L)
        w2, l2 = m2_w * M2_UNITS, M2_L
        gm2 = gm_over_id(m2, iin, w2, l2) * iin
        p = self.unit(corner, PFET, INPUT_BRANCH_L)
        gm1 = gm_over_id(p, iin, self.input_w, INPUT_BRANCH_L) * iin
        core = self.unit(corner, NFET, CORE_L)
        gma = gm_over_id(core, iin, self.core_w, CORE_L) * iin
        sheet = self.resistor(corner, "res_xhigh_po")
        r_core = sheet["head"] + sheet["ohm_per_um"] * self.sizes["bias_tree"]["RREF"]["L"]
        mirror = self.unit(corner, PFET, self.mirror_l)
        w3 = self.mirror_w * MIRROR_UNITS
        gm3 = gm_over_id(mirror, sensor, w3, self.mirror_l) * sensor
        kt4 = 4 * BOLTZMANN * (m2.temp + 273.15)
        filter_pole = 1 / (2 * math.pi * FILTER_R * FILTER_C)

        def gate(unit, gm, w, l, current):
            """Flicker and white parts of the gate-referred density: a / f + b."""
            return flicker(unit, current, w, l) / (w * l), kt4 * gamma(unit, current, w, l) / gm

        m2_gate = gate(m2, gm2, w2, l2, iin)
        m1_gate = gate(p, gm1, self.input_w, INPUT_BRANCH_L, iin)
        core_gate = gate(core, gma, self.core_w, CORE_L, iin)
        mirror_gate = gate(mirror, gm3, w3, self.mirror_l, sensor)
        # the core device moves I_ref by v / (R - 1 / gm), which the PMOS mirror copies into M1
        core_scale = 1 / ((r_core - 1 / gma) * gm2) ** 2

        def parts(frequency):
            y = cell_admittance(frequency, r_we, cdl_we) ** 2
            shaped = 1 / (1 + (frequency / filter_pole) ** 2)
            density = {name: a / frequency + b for name, (a, b) in
                       (("M2", m2_gate), ("M1", m1_gate), ("MA", core_gate), ("M3 and M5", mirror_gate))}
            return {
                "M2": density["M2"] * y,
                "M1": density["M1"] * (gm1 / gm2) ** 2 * y,
                "MP1": density["M1"] * (gm1 / gm2) ** 2 * y * shaped,
                "MA": density["MA"] * core_scale * y * shaped,
                "M3 and M5": 2 * density["M3 and M5"] * gm3 ** 2 / sensor_share(frequency, r_we, cdl_we) ** 2,
            }

        totals = integrate_parts(parts, *NOISE_BAND)
        total = math.sqrt(sum(v ** 2 for v in totals.values()))
        return (total, totals) if detail else total

    def vre(self, corner, m2_w):
        unit = self.unit(corner, NFET, M2_L)
        return vgs(unit, self.core_currents[corner], m2_w * M2_UNITS, M2_L)

    def window_margin(self, m2_w):
        """The least distance of V(RE) at any corner from the ends of the potential's window."""
        low, high = POTENTIAL_WINDOW
        return min(min(self.vre(c, m2_w) - low, high - self.vre(c, m2_w)) for c in self.corners)

    def size_m2(self):
        """The M2 width that centres V(RE) in the potential's window over the corners, among the
        widths whose noise meets the budget."""
        if M2_L < M2_MIN_L:
            raise SizingError(f"M2 at L={M2_L:g} is under its {M2_MIN_L:g} um")
        quiet = [width for width in M2_UNIT_WIDTHS
                 if max(self.noise(c, s, width) for c in self.corners for s in (SENSOR_MIN, SENSOR_MAX))
                 * (1 + NOISE_MODEL_ERROR) <= NOISE_BUDGET]
        if not quiet:
            raise SizingError(f"no M2 width of {M2_UNIT_WIDTHS} keeps the input noise under its budget")
        width = max(quiet, key=self.window_margin)
        worst = max(self.noise(c, s, width) for c in self.corners for s in (SENSOR_MIN, SENSOR_MAX))
        self.check("input noise with the model error, worst corner and current", worst * (1 + NOISE_MODEL_ERROR),
                   NOISE_BUDGET, unit="A")
        self.check("V(RE) inside the potential's window, least margin over the corners",
                   self.window_margin(width), 0.0, below=False, unit="V")
        self.m2_w = width
        self.place("potentiostat", "M2", width, M2_L, M2_UNITS, name=NFET)
        unit = self.unit("tt", NFET, M2_L)
        self.predictions["m2"] = {
            "square_law": square_law_holds(unit, INPUT_CURRENT, width * M2_UNITS, M2_L),
            "inversion": inversion(unit, INPUT_CURRENT, width * M2_UNITS, M2_L),
            "vgs_eq_3_3": unit.vt + overdrive(unit, INPUT_CURRENT, width * M2_UNITS, M2_L),
            "vgs_curve": vgs_from_curve(unit, INPUT_CURRENT, width * M2_UNITS, M2_L),
        }

    # output mirror: gain mismatch at 6 uA and headroom at 60 uA

    def size_mirror(self):
        chosen = None
        for length in MIRROR_LENGTHS:
            if length < OUTPUT_PATH_MIN_L:
                continue
            slow = self.unit(self.slow, PFET, length)
            w_over_l = 2 * SENSOR_MAX / (slow.kp * (MIRROR_VSG_LIMIT - slow.vt) ** 2)
            w = round_up(w_over_l * length / MIRROR_UNITS)
            # the square law reads the gate voltage low near its limit, so the fitted curve has the last word
            while vgs(slow, SENSOR_MAX, w * MIRROR_UNITS, length) > MIRROR_VSG_LIMIT:
                w += 1.0
            sigma = mismatch_sigma(self.fit["mismatch"][PFET], SENSOR_MIN, w, length, MIRROR_UNITS)
            if 3 * sigma <= MISMATCH_BUDGET:
                chosen = (length, w, sigma)
                break
        if chosen is None:
            raise SizingError(f"no mirror length of {MIRROR_LENGTHS} meets {MISMATCH_BUDGET:.1%} at 3 sigma")
        length, w, sigma = chosen
        self.check("mirror gain mismatch at 6 uA, 3 sigma", 3 * sigma, MISMATCH_BUDGET)
        self.mirror_l, self.mirror_w = length, w
        vsg3 = vgs(self.unit(self.slow, PFET, length), SENSOR_MAX, w * MIRROR_UNITS, length)
        self.check("Vsg of M3 at 60 uA, slow corner", vsg3, MIRROR_VSG_LIMIT, unit="V")
        if MIRROR_UNITS % UNIT_STEP:
            raise SizingError(f"{MIRROR_UNITS} mirror units are no multiple of {UNIT_STEP}")
        self.place("output_mirror", "M3", w, length, MIRROR_UNITS, name=PFET)
        self.place("output_mirror", "M5", w, length, MIRROR_UNITS, name=PFET)
        if CASCODE_L < OUTPUT_PATH_MIN_L:
            raise SizingError(f"Mc3 and Mc5 at L={CASCODE_L:g} are under {OUTPUT_PATH_MIN_L:g} um")
        # Mc3 copies Mc5, so M3 and M5 see the same Vsd
        self.place("output_mirror", "Mc3", w, CASCODE_L, MIRROR_UNITS, name=PFET)
        self.place("output_mirror", "Mc5", w, CASCODE_L, MIRROR_UNITS, name=PFET)
        self.predictions["mirror"] = {"sigma_6u": sigma, "vsg_60u_slow": vsg3}

    def mirror_stack(self, corner, current, vsg_diode):
        """M3 under Mc3, whose gate vcas sits one diode drop under the supply: voltages and the margins
        of M3, Mc3 and of Mc5 at the highest output voltage, each above its saturation voltage."""
        mirror = self.unit(corner, PFET, self.mirror_l)
        cascode = self.unit(corner, PFET, CASCODE_L)
        width = self.mirror_w * MIRROR_UNITS
        vsg3 = vgs(mirror, current, width, self.mirror_l)
        vsd3 = settled(lambda vsd: vsg_diode - vgs(cascode, current, width, CASCODE_L, max(vsd, 0.0)))
        if vsd3 <= 0:
            raise SizingError(f"at {corner} and {current:g} A the cascode takes the whole diode drop")
        vsd_cascode = vsg3 - vsd3
        vdsat3 = saturation_voltage(mirror, current, width, self.mirror_l)
        vdsat_cascode = saturation_voltage(cascode, current, width, CASCODE_L)
        vdd = self.fit["corners"][corner]["vdd"]
        return {"vsg3": vsg3, "vsd3": vsd3, "vsd_c3": vsd_cascode, "vdsat3": vdsat3, "vdsat_c3": vdsat_cascode,
                "M3": vsd3 - vdsat3, "Mc3": vsd_cascode - vdsat_cascode,
                "Mc5": vdd - vsd3 - VOUT_LIMIT - vdsat_cascode}

    def cascode_currents(self):
        low, high = CASCODE_RANGE
        return [low * (high / low) ** (step / (CASCODE_POINTS - 1)) for step in range(CASCODE_POINTS)]

    def cascode_window(self, corner, width):
        """The replica diode's drop at a corner and the range of drops that keeps M3, Mc3 and Mc5 in
        saturation over the cascode range."""
        vsg_diode = vgs(self.unit(corner, PFET, DIODE_L), self.core_currents[corner], width, DIODE_L)
        points = [(current, self.mirror_stack(corner, current, vsg_diode)) for current in self.cascode_currents()]
        return {"vsg_diode": vsg_diode,
                "low": vsg_diode - min(point["M3"] for _, point in points),
                "high": vsg_diode + min(point["Mc3"] for _, point in points),
                "least": min(min(point[name] for name in ("M3", "Mc3", "Mc5")) for _, point in points),
                "points": points}

    def input_stack(self, corner, width):
        """M1 under Mc1, whose gate vcp sits one diode drop under the supply, with g4 where the nominal
        cell puts it at 60 uA: voltages and the margins of M1 and Mc1. At the compliance's drop Mc1 may
        leave saturation, which costs the supply rejection only there."""
        iin = self.core_currents[corner]
        source = self.unit(corner, PFET, INPUT_BRANCH_L)
        cascode = self.unit(corner, PFET, INPUT_CASCODE[1])
        vsg_diode = vgs(self.unit(corner, PFET, DIODE_L), iin * self.vcp_share, width, DIODE_L)
        vsd1 = settled(lambda vsd: vsg_diode - vgs(cascode, iin, INPUT_CASCODE[0], INPUT_CASCODE[1], max(vsd, 0.0)))
        vce = self.vre(corner, self.m2_w) + SENSOR_MAX * (CELL["r_s1"] + CELL["r_ce"])
        g4 = vce + vgs(self.unit(corner, NFET, M4_L), SENSOR_MAX, self.m4_w, M4_L, vce)
        vdd = self.fit["corners"][corner]["vdd"]
        vsd_cascode = vdd - vsd1 - g4
        return {"vsg_diode": vsg_diode, "vsd1": vsd1, "vsd_c1": vsd_cascode, "g4": g4,
                "M1": vsd1 - saturation_voltage(source, iin, self.input_w, INPUT_BRANCH_L),
                "Mc1": vsd_cascode - saturation_voltage(cascode, iin, *INPUT_CASCODE)}

    def size_cascode_bias(self):
        """The replica diode MPB1 of vcas and the diode MPC of vcp, each the width at DIODE_L that keeps
        the most margin over the corners; MCN feeds MPC half the core current."""
        def least_mirror(width):
            return min(self.cascode_window(corner, width)["least"] for corner in self.corners)

        def least_input(width):
            return min(min(self.input_stack(corner, width)[name] for name in ("M1", "Mc1")) for corner in self.corners)

        mirror_width = max(DIODE_WIDTHS, key=least_mirror)
        self.check("M3, Mc3 and Mc5 above saturation from 0.6 to 60 uA, least margin over the corners",
                   least_mirror(mirror_width), 0.0, below=False, unit="V")
        self.vcp_share = 0.5
        input_width = max(DIODE_WIDTHS, key=least_input)
        self.check("M1 and Mc1 above saturation at 60 uA with the nominal cell, least margin over the corners",
                   least_input(input_width), 0.0, below=False, unit="V")
        self.place("bias_tree", "MPB1", mirror_width, DIODE_L, name=PFET)
        self.place("bias_tree", "MPC", input_width, DIODE_L, name=PFET)
        self.place("bias_tree", "MCN", self.core_w * self.vcp_share, CORE_L, name=NFET)
        self.predictions["cascode"] = {corner: self.cascode_window(corner, mirror_width) for corner in self.corners}
        self.predictions["input_cascode"] = {corner: self.input_stack(corner, input_width) for corner in self.corners}

    def size_follower(self):
        slow = self.unit(self.slow, NFET, M4_L)
        w_over_l = 2 * SENSOR_MAX / (slow.kp * M4_OVERDRIVE_LIMIT ** 2)
        w = round_up(w_over_l * M4_L / M4_UNITS, 2.0)
        self.m4_w = w * M4_UNITS
        self.check("M4 overdrive at 60 uA, slow corner", overdrive(slow, SENSOR_MAX, self.m4_w, M4_L),
                   M4_OVERDRIVE_LIMIT, unit="V")
        self.place("potentiostat", "M4", w, M4_L, M4_UNITS, name=NFET)

    def size_start_up(self):
        """A stack of long PMOS pulls the start-up node up; its current is spent once the core runs."""
        currents = {}
        for corner in self.corners:
            unit = self.unit(corner, PFET, PULL_UP_L)
            vdd = self.fit["corners"][corner]["vdd"]
            one = interpolate(list(unit.gate), list(unit.per_square), vdd) * PULL_UP_W / PULL_UP_L
            # a stack of N equal devices conducts about as one device N times as long
            currents[corner] = one / PULL_UP_UNITS
        worst = max(currents.values())
        self.check("start-up pull-up current, worst corner", worst, PULL_UP_LIMIT, unit="A")
        for index in range(1, PULL_UP_UNITS + 1):
            self.place("bias_tree", f"MS{index}", PULL_UP_W, PULL_UP_L, name=PFET)
        self.place("bias_tree", "MS14", *KICK, name=NFET)
        self.pull_up = currents
        self.predictions["start_up"] = {"pull_up": currents}

    def size_filter(self):
        resistor = self.resistor("tt", "res_xhigh_po")
        per_um = resistor["ohm_per_um"] * REFERENCE_WIDTH / FILTER_WIDTH
        length = segmented_length((FILTER_R - resistor["head"]) / per_um, FILTER_SEGMENTS)
        self.sizes["bias_tree"]["RF"] = {"W": FILTER_WIDTH, "L": length, "mult": 1, "segments": FILTER_SEGMENTS}
        cox = self.unit("tt", PFET, CAP_L).cox
        self.place("bias_tree", "MCF", *capacitor_unit(FILTER_C / FILTER_CAP_UNITS, cox), FILTER_CAP_UNITS)
        self.predictions["filter"] = {"pole_hz": 1 / (2 * math.pi * FILTER_R * FILTER_C)}

    def size_load(self):
        """Equations 3.7 and 3.8: RL keeps vout under its target at 60 uA at the high-R corner."""
        typical = self.resistor("tt", "res_high_po")
        high = self.resistor(self.high_r, "res_high_po")
        spread = high["ohm_per_um"] / typical["ohm_per_um"]
        load = load_resistor(VOUT_TARGET, SENSOR_MAX, spread)
        length = segmented_length((load - typical["head"]) / typical["ohm_per_um"], LOAD_SEGMENTS)
        self.sizes["potentiostat"]["RL"] = {"W": LOAD_WIDTH, "L": length, "mult": 1, "segments": LOAD_SEGMENTS}
        worst = output_voltage(SENSOR_MAX, high["head"] + high["ohm_per_um"] * length)
        self.check("vout at 60 uA, high-R corner", worst, VOUT_LIMIT, unit="V")
        self.load = load
        self.predictions["load"] = {"rl_ohm": load, "vout_high_r_60u": worst}

    def size_compensation(self):
        """The capacitor at g4 from the RE pole and the loop's crossover at 60 uA (review finding 3)."""
        corner = "tt"
        m2 = self.unit(corner, NFET, M2_L)
        iin = self.core_currents[corner]
        gm2 = gm_over_id(m2, iin, self.m2_w * M2_UNITS, M2_L) * iin
        cgs2 = m2.cgg * self.m2_w * M2_UNITS * M2_L
        r_pin = CELL["r_re"] + CELL["r_s1"] * CELL["r_s2"] / (CELL["r_s1"] + CELL["r_s2"])
        re_pole = 1 / (2 * math.pi * r_pin * (CELL["c_pin"] + cgs2))
        m4 = self.unit(corner, NFET, M4_L)
        gm4 = gm_over_id(m4, SENSOR_MAX, self.m4_w, M4_L) * SENSOR_MAX
        r_hf = CELL["r_s1"] + CELL["r_s2"]
        follower = gm4 * r_hf / (1 + gm4 * r_hf)
        divider = CELL["r_s2"] / (CELL["r_s1"] + CELL["r_s2"])
        crossover = re_pole / RE_POLE_RATIO
        node = gm2 * follower * divider / (2 * math.pi * crossover)
        follower_gate = (2.0 / 3.0) * m4.cox * self.m4_w * M4_L * (1 - follower)
        # the drains of M2 and Mc1 load g4 with their junctions and gate-drain overlaps
        cascode = self.unit(corner, PFET, INPUT_CASCODE[1])
        drains = m2.cdrain * self.m2_w * M2_UNITS + cascode.cdrain * INPUT_CASCODE[0]
        parasitic = follower_gate + drains
        capacitance = node - parasitic
        if capacitance <= 0:
            raise SizingError("g4 needs no capacitor for the crossover; the estimate is suspect")
        cox = self.unit(corner, NFET, CAP_L).cox
        self.place("potentiostat", "MCC", *capacitor_unit(capacitance, cox))
        self.predictions["loop"] = {"gm2": gm2, "cgs2_f": cgs2, "re_pole_hz": re_pole, "gm4_60u": gm4,
                                    "follower_60u": follower, "crossover_hz": crossover,
                                    "c_g4_f": node, "cc_f": capacitance, "c_follower_f": follower_gate,
                                    "c_drains_f": drains,
                                    "m2_pole_hz": gm2 / (2 * math.pi * cgs2)}

    def supply_sensitivity(self, corner):
        """Iin and V(RE) per volt of supply. M1 and MP1 keep their Vsd, so Iin follows the core's own
        current, which moves with MP2's Vsd through the loop of MA and RREF."""
        iin = self.core_currents[corner]
        core = self.unit(corner, NFET, CORE_L)
        gma = gm_over_id(core, iin, self.core_w, CORE_L) * iin
        sheet = self.resistor(corner, "res_xhigh_po")
        r_core = sheet["head"] + sheet["ohm_per_um"] * self.sizes["bias_tree"]["RREF"]["L"]
        mirror = self.unit(corner, PFET, INPUT_BRANCH_L)
        iin_per_v = mirror.lam * iin / (gma * r_core - 1)
        m2 = self.unit(corner, NFET, M2_L)
        gm2 = gm_over_id(m2, iin, self.m2_w * M2_UNITS, M2_L) * iin
        return {"iin_per_v": iin_per_v, "vre_per_v": iin_per_v / gm2, "gma_r": gma * r_core}

    def predict(self):
        vre = {c: self.vre(c, self.m2_w) for c in self.corners}
        self.predictions["supply"] = {c: self.supply_sensitivity(c) for c in self.corners}
        self.predictions["vre"] = vre
        self.predictions["vout"] = {c: {"6u": output_voltage(SENSOR_MIN, self.load),
                                        "60u": output_voltage(SENSOR_MAX, self.load)} for c in ("tt",)}
        self.predictions["vout_eq_3_8"] = output_voltage_from_cell(
            vre["tt"], vre["tt"] / SENSOR_MAX, self.load)
        # four branches of the core current, and MCN's share of it for the diode of vcp
        branches = 4 + self.sizes["bias_tree"]["MCN"]["W"] / self.core_w
        idle = {c: branches * self.core_currents[c] + self.pull_up[c] for c in self.corners}
        self.predictions["idle"] = idle
        self.check("idle supply current, worst corner", max(idle.values()), IDLE_BUDGET, unit="A")
        noise = {}
        for corner in self.corners:
            for sensor in (SENSOR_MIN, SENSOR_MAX):
                total, parts = self.noise(corner, sensor, self.m2_w, detail=True)
                noise[f"{corner}/{sensor * 1e6:g}u"] = {"total": total, **parts}
        self.predictions["noise"] = noise
        m2 = self.unit("tt", NFET, M2_L)
        self.predictions["noise_hand_check"] = flicker_hand_check(
            flicker(m2, self.core_currents["tt"], self.m2_w * M2_UNITS, M2_L), self.m2_w * M2_UNITS * M2_L,
            CELL["cdl_we"], NOISE_BAND[1])
        routs = {}
        for sensor in (SENSOR_MIN, SENSOR_MAX):
            m4 = self.unit("tt", NFET, M4_L)
            gm4 = gm_over_id(m4, sensor, self.m4_w, M4_L) * sensor
            ro4 = 1 / (m4.lam * sensor)
            iin = self.core_currents["tt"]
            p = self.unit("tt", PFET, INPUT_BRANCH_L)
            ro_g4 = 1 / (m2.lam * iin + p.lam * iin)
            r1 = vre["tt"] / sensor
            routs[f"{sensor * 1e6:g}u"] = output_resistance(ro4, gm4, ro_g4, r1)
        self.predictions["output_resistance"] = routs

    def run(self):
        self.size_core()
        self.size_input_branch()
        self.size_mirror()
        self.size_m2()
        self.size_follower()
        self.size_cascode_bias()
        self.size_start_up()
        self.size_filter()
        self.size_load()
        self.size_compensation()
        self.predict()
        return {"sizes": self.sizes, "predictions": self.predictions, "checks": self.checks,
                "corners": {"slow": self.slow, "fast": self.fast, "high_r": self.high_r},
                "reported": self.fit.get("reported", [])}


def size(fit):
    return Sizing(fit).run()


def main():
    parser = argparse.ArgumentParser(description="size the potentiostat from the device fit")
    parser.add_argument("--fit", default="build/devicefit")
    parser.add_argument("--out", default="build/sizing/sizes.json")
    args = parser.parse_args()
    result = size(devicefit.fit(args.fit))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    for cell, instances in sorted(result["sizes"].items()):
        for name, values in sorted(instances.items()):
            print(f"{cell}/{name}: W={values['W']:g} L={values['L']:g} mult={values['mult']}")


if __name__ == "__main__":
    main()
