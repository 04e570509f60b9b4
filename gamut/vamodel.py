"""The potentiostat's Verilog-A model: its coefficients fitted from ngspice runs of the extracted
block at each locked corner, and the model written from them (make model).

The model holds V(RE) - V(WE) at a reference that falls with the sensor current and moves with
supply and temperature, through an error amplifier (gm2) into the loop node g4 (its capacitance,
its conductance at the crossover and a large dc resistance), a follower M4 that only sources
current from the diode M3 into the counter electrode, the mirror with its gain error, RL, the
idle supply current, the input capacitance at RE, and a flicker plus white noise referred to RE.
"""
import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

from . import benches, loopstudy, spice

ROOT = spice.ROOT
CELL_MODEL = ROOT / "models" / "three_electrode_cell.spice"
EXTRACTED = ROOT / "build" / "extraction" / "layout" / "netlists" / "potentiostat.spice"
CURRENTS = (6e-6, 30e-6, 60e-6)
# the cell at the loop's crossover: C_CE and C_WE short, so the follower drives R_S1 + R_S2
FOLLOWER_LOAD = 400.0
DC_RESISTANCE = 1e9
SMOOTH = 0.02
PARAMETERS = ["v0", "drift", "tc", "ks", "t0", "vdd0", "gm2", "cg4", "gloss", "vmid", "k4", "vt4", "k3", "vt3",
              "e0", "e1", "rl", "idle", "kidle", "cin", "kf", "white", "fpole"]
# a pole far above the crossover, before the second step of the fit places it
NO_POLE = 1e12


class ModelError(RuntimeError):
    pass


def operating_deck(netlist_text, currents=CURRENTS):
    """The block with the nominal cell at no sensor current and at each current, R_WE set from the
    working node's potential; prints V(RE) - V(WE), the currents, V(in), V(vout) and the supply current."""
    lines = [netlist_text, f".include {CELL_MODEL}", "xdut vdd 0 re ce iout vout potentiostat",
             "vsupply vdd 0 {vdd}", "viout iout vout 0",
             "xcell ce re we three_electrode_cell cdl_we=200n r_we=1G r_ce=2k r_s1=200 r_s2=200 r_re=5k noisy=1",
             "vwe we 0 0", "cre re 0 10p", "cce ce 0 10p", ".control", "set num_threads=1", "let pass = 0",
             "let rnew = 0", "op", "let idle_a = -i(vsupply)", "print idle_a"]
    for index, current in enumerate(currents):
        lines += ["let pass = 0", "while pass < 4", f"  let rnew = v(xcell.working) / {current:g}",
                  "  alter r.xcell.rwe = $&rnew", "  op", "  let pass = pass + 1", "end"]
        for name, expression in (("vre", "v(re) - v(we)"), ("isense", "i(vwe)"), ("iout", "i(viout)"),
                                 ("vin", "v(vdd) - v(xdut.in)"), ("vout", "v(vout)"), ("idd", "-i(vsupply)")):
            lines += [f"let {name}_{index} = {expression}", f"print {name}_{index}"]
    return "\n".join(lines + [".endc"])


def operating_names(currents=CURRENTS):
    return ["idle_a"] + [f"{name}_{index}" for index in range(len(currents))
                         for name in ("vre", "isense", "iout", "vin", "vout", "idd")]


def noise_deck(netlist_text, current=60e-6):
    """The noise density of V(RE) at 1 Hz and 1 kHz with the cell's resistors noiseless."""
    lines = [netlist_text, f".include {CELL_MODEL}", "xdut vdd 0 re ce iout vout potentiostat",
             "vsupply vdd 0 dc {vdd} ac 0", "viout iout vout 0",
             "xcell ce re we three_electrode_cell cdl_we=200n r_we=100k r_ce=2k r_s1=200 r_s2=200 r_re=5k noisy=0",
             "vwe we 0 0", "cre re 0 10p", "cce ce 0 10p", ".control", "set num_threads=1", "let pass = 0",
             "let rnew = 0", "op", "while pass < 4",
             f"  let rnew = v(xcell.working) / {current:g}", "  alter r.xcell.rwe = $&rnew", "  op",
             "  let pass = pass + 1", "end", "noise v(re, we) vsupply dec 10 1 1k",
             # the spectrum is the plot before the integrated noise that the analysis leaves current
             "setplot previous", "let low = onoise_spectrum[0]", "let high = onoise_spectrum[30]",
             "print low", "print high", ".endc"]
    return "\n".join(lines)


def line_fit(xs, ys):
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ModelError("a fit over a single point")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def operating_point(netlist_text, corner, folder):
    try:
        log = spice.run(folder, f"model fit at {corner.name}", corner, operating_deck(netlist_text))
        values = spice.printed(log, operating_names())
    except spice.SpiceError as error:
        raise ModelError(f"{corner.name}: {error}") from None
    for index, current in enumerate(CURRENTS):
        if abs(values[f"isense_{index}"] / current - 1) > 0.01:
            raise ModelError(f"{corner.name}: the sensor current is {values[f'isense_{index}']:.3g} A, not {current:g} A")
    return values


def fit_corner(netlist, corner, folder):
    """The model's coefficients at one corner, from runs of the netlist there."""
    text = Path(netlist).read_text()
    values = operating_point(text, corner, folder / "op")
    potentials = [values[f"vre_{index}"] for index in range(3)]
    errors = [values[f"iout_{index}"] / values[f"isense_{index}"] - 1 for index in range(3)]
    found = {"t0": corner.temp, "vdd0": corner.vdd, "idle": values["idle_a"],
             "rl": values["vout_1"] / values["iout_1"]}

    # V(RE) against the sensor current, fitted through its two ends and placed at 30 uA
    found["drift"] = (potentials[0] - potentials[2]) / (CURRENTS[2] - CURRENTS[0])
    found["v0"] = potentials[1] + found["drift"] * CURRENTS[1]
    found["e0"] = errors[1]
    found["e1"] = (errors[2] - errors[0]) / math.log(CURRENTS[2] / CURRENTS[0])

    # the diode M3 from V(vdd) - V(in) at 6 and 60 uA, square law
    low, high = values["vin_0"], values["vin_2"]
    found["k3"] = ((math.sqrt(CURRENTS[2]) - math.sqrt(CURRENTS[0])) / (high - low)) ** 2
    found["vt3"] = low - math.sqrt(CURRENTS[0] / found["k3"])

    # the loop at 60 uA: gm2, the capacitance and the loss at g4, and the follower
    try:
        study = loopstudy.study(netlist, folder / "g4", corner.name)
    except loopstudy.StudyError as error:
        raise ModelError(f"{corner.name}: {error}") from None
    follower = study["follower"]
    gm4 = follower / (FOLLOWER_LOAD * (1 - follower))
    found.update(gm2=study["gm2"], cg4=study["c_ac"], gloss=study["g_ac"], vmid=study["vg4"],
                 k4=gm4 ** 2 / (4 * CURRENTS[2]))
    found["vt4"] = study["vgs4"] - math.sqrt(CURRENTS[2] / found["k4"])

    # the input capacitance at RE, as the loop bench reads it
    try:
        log = benches.plain_run(benches.OUT / "loop.spice", corner, folder / "loop", netlist,
                                params={"cdl_we": "200n"})
        found["cin"] = benches.figures(log, ["cin_pf"])["cin_pf"] * 1e-12
        noise = spice.printed(spice.run(folder / "noise", f"model noise at {corner.name}", corner, noise_deck(text)),
                              ["low", "high"])
    except (benches.BenchError, spice.SpiceError) as error:
        raise ModelError(f"{corner.name}: {error}") from None

    # S(f) = kf / f + white, in V^2/Hz, from the densities at 1 Hz and 1 kHz
    low, high = noise["low"] ** 2, noise["high"] ** 2
    found["kf"] = (low - high) / (1 - 1e-3)
    found["white"] = max(high - found["kf"] * 1e-3, 0.0)
    return found


def fit(netlist=EXTRACTED, folder=ROOT / "build" / "models" / "fit"):
    """{corner: coefficients}; the supply and temperature slopes come from tt runs and are shared."""
    folder = Path(folder)
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise ModelError(f"no netlist {netlist}; run make extraction")
    corners = spice.corners()
    found = {corner.name: fit_corner(netlist, corner, folder / corner.name) for corner in corners}
    typical = next(corner for corner in corners if corner.name == "tt")

    # supply and temperature, at 30 uA
    supplies, potentials, idles = [], [], []
    for vdd in (2.7, 3.3, 3.6):
        values = operating_point(text, spice.Corner("tt", "tt", vdd, typical.temp), folder / f"tt_{vdd:g}V")
        supplies.append(vdd)
        potentials.append(values["vre_1"])
        idles.append(values["idle_a"])
    ks, _ = line_fit(supplies, potentials)
    kidle, base = line_fit(supplies, idles)
    temperatures, potentials = [], []
    for temp in (-40.0, 27.0, 85.0):
        values = operating_point(text, spice.Corner("tt", "tt", typical.vdd, temp), folder / f"tt_{temp:g}C")
        temperatures.append(temp)
        potentials.append(values["vre_1"])
    tc, _ = line_fit(temperatures, potentials)
    for coefficients in found.values():
        coefficients.update(ks=ks, tc=tc, kidle=kidle / (base + kidle * typical.vdd))
    return found


def render(coefficients):
    """The Verilog-A text of the model; process 0, 1, 2 select the locked corners in their order."""
    names = list(coefficients)
    cases = []
    for index, name in enumerate(names):
        values = coefficients[name]
        missing = [key for key in PARAMETERS if key not in values]
        if missing:
            raise ModelError(f"{name} has no {', '.join(missing)}")
        body = " ".join(f"{key} = {values[key]:.9g};" for key in PARAMETERS)
        cases.append(f"      {index}: begin // {name}\n        {body}\n      end")
    source = "\n".join(cases)
    return f"""// generated by gamut.vamodel from ngspice runs of the extracted potentiostat at the corners
// {', '.join(f'{index} {name}' for index, name in enumerate(names))}; do not edit; make size writes it
`include "disciplines.vams"
`include "constants.vams"

module potentiostat_va(vdd, vss, re, ce, iout, vout);
  inout vdd, vss, re, ce, iout, vout;
  electrical vdd, vss, re, ce, iout, vout, g4, drain, loss, sense;
  parameter integer process = 0 from [0:{len(names) - 1}];
  real {', '.join(PARAMETERS)};
  real supply, celsius, overdrive, isense, vref, error;

  // a smooth max(x, 0), written so that neither branch overflows
  analog function real soft;
    input x;
    real x;
    if (x > 0)
      soft = x + {SMOOTH:g} * ln(1 + exp(-x / {SMOOTH:g}));
    else
      soft = {SMOOTH:g} * ln(1 + exp(x / {SMOOTH:g}));
  endfunction

  analog begin
    case (process)
{source}
    endcase
    supply = V(vdd, vss);
    celsius = $temperature - 273.15;

    // the follower M4 sources current from the diode M3 into the counter electrode
    overdrive = soft(V(g4, ce) - vt4);
    isense = k4 * (overdrive * overdrive - pow(soft(overdrive - soft(V(drain, ce))), 2));
    I(drain, ce) <+ isense;
    I(vdd, drain) <+ k3 * pow(soft(V(vdd, drain) - vt3), 2);

    // the error amplifier into g4, whose loss at the crossover is a branch open at dc
    // the error, through the block's second pole, drives the amplifier
    vref = v0 + tc * (celsius - t0) + ks * (supply - vdd0) - drift * isense;
    I(sense, vss) <+ 1e-3 * (V(sense, vss) - (V(re, vss) - vref));
    I(sense, vss) <+ ddt(1e-3 / (2 * `M_PI * fpole) * V(sense, vss));
    I(g4, vss) <+ gm2 * V(sense, vss) + (V(g4, vss) - vmid) / {DC_RESISTANCE:g} + ddt(cg4 * V(g4, vss));
    I(g4, loss) <+ gloss * V(g4, loss);
    I(loss, vss) <+ ddt(1e-9 * V(loss, vss));
    I(g4, vss) <+ white_noise(gm2 * gm2 * white, "white") + flicker_noise(gm2 * gm2 * kf, 1.0, "flicker");
    I(g4, vdd) <+ 1e-3 * soft(V(g4, vdd));
    I(vss, g4) <+ 1e-3 * soft(V(vss, g4));
    I(re, vss) <+ ddt(cin * V(re, vss));

    // the mirror, its gain error against the sensor current, RL and the idle current
    error = e0 + e1 * ln(max(isense, 1e-9) / 30e-6);
    I(vdd, iout) <+ (1 + error) * isense * tanh(soft(V(vdd, iout)) / 0.3);
    I(vout, vss) <+ V(vout, vss) / rl;
    I(vdd, vss) <+ idle * (1 + kidle * (supply - vdd0));
  end
endmodule
"""


def compile_model(text, folder):
    """The OSDI file of a model text, compiled by OpenVAF."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source, target = folder / "potentiostat.va", folder / "potentiostat.osdi"
    source.write_text(text)
    target.unlink(missing_ok=True)
    try:
        done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise ModelError("openvaf is not installed") from None
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf does not compile {source}: {(done.stdout + done.stderr)[-500:]}")
    return target


def run_model(osdi, deck, corner, process, folder, params=None, names=()):
    """A plain deck on the compiled model at one corner; its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "potentiostat_model.spice"
    cell.write_text(wrapper(process))
    log = benches.plain_run(deck, corner, folder / "run", cell, params=params, init=[f"osdi {Path(osdi).resolve()}"])
    return benches.figures(log, names)


def place_poles(coefficients, netlist, folder):
    """Each corner's second pole, so that the model's loop margin at 200 nF is the block's."""
    folder = Path(folder)
    for coefficients_of in coefficients.values():
        coefficients_of["fpole"] = NO_POLE
    osdi = compile_model(render(coefficients), folder / "trial")
    deck = benches.OUT / "loop.spice"
    for process, corner in enumerate(spice.corners()):
        try:
            block = benches.figures(benches.plain_run(deck, corner, folder / corner.name / "block", netlist,
                                                      params={"cdl_we": "200n"}), ["pm_deg"])
            trial = run_model(osdi, deck, corner, process, folder / corner.name / "trial", {"cdl_we": "200n"},
                              ["pm_deg", "crossover_khz"])
        except benches.BenchError as error:
            raise ModelError(f"{corner.name}: {error}") from None
        excess = math.radians(trial["pm_deg"] - block["pm_deg"])
        if excess > 0:
            coefficients[corner.name]["fpole"] = trial["crossover_khz"] * 1e3 / math.tan(excess)
    return coefficients


# how closely the model must follow the extracted block: (absolute or relative, bound)
BOUNDS = {"potential_mv": ("absolute", 2.0), "gain_error_pct": ("absolute", 0.2), "idd_ua": ("relative", 0.10),
          "crossover_khz": ("relative", 0.20), "pm_deg": ("absolute", 5.0), "in_rms_na": ("relative", 0.20)}
# the benches and corners of the comparison: every bench at tt, and the dc bench at every corner
COMPARED = {"dc": ["potential_mv", "gain_error_pct"], "idle": ["idd_ua"], "loop": ["crossover_khz", "pm_deg"],
            "noise": ["in_rms_na"]}


def disagreement(figure, model, block):
    """How far past its bound the model lies from the block; zero or less agrees."""
    kind, bound = BOUNDS[figure]
    if kind == "absolute":
        return abs(model - block) - bound
    return abs(model - block) - bound * abs(block)


def compare(osdi, netlist=EXTRACTED, folder=ROOT / "build" / "models" / "against"):
    """Rows (bench, corner, figure, model, block, within) of the model against the extracted block."""
    rows = []
    for process, corner in enumerate(spice.corners()):
        for bench, figures in COMPARED.items():
            if bench != "dc" and corner.name != "tt":
                continue
            deck = benches.OUT / f"{bench}.spice"
            params = {"cdl_we": "200n"} if bench == "loop" else None
            where = Path(folder) / corner.name / bench
            try:
                model = run_model(osdi, deck, corner, process, where / "model", params, figures)
                block = benches.figures(benches.plain_run(deck, corner, where / "block", netlist, params=params), figures)
            except benches.BenchError as error:
                raise ModelError(f"{bench} at {corner.name}: {error}") from None
            rows += [(bench, corner.name, figure, model[figure], block[figure],
                      disagreement(figure, model[figure], block[figure]) <= 0) for figure in figures]
    return rows


def wrapper(process):
    """A potentiostat subcircuit on the compiled model, for the plain decks."""
    return "\n".join([f".model potentiostat_model potentiostat_va process={process}",
                      ".subckt potentiostat vdd vss re ce iout vout",
                      "nmodel vdd vss re ce iout vout potentiostat_model", ".ends potentiostat", ""])


def main():
    parser = argparse.ArgumentParser(description="fit and write the potentiostat's Verilog-A model")
    parser.add_argument("--netlist", default=str(EXTRACTED))
    parser.add_argument("--out", default=str(ROOT / "build" / "models" / "potentiostat.va"))
    parser.add_argument("--compare", help="compare this compiled model with the block, and fit nothing")
    args = parser.parse_args()
    if args.compare:
        try:
            rows = compare(args.compare, args.netlist)
        except ModelError as error:
            sys.exit(f"gamut.vamodel: {error}")
        for bench, corner, figure, model, block, within in rows:
            print(f"{bench} {corner} {figure}: model {model:.5g}, block {block:.5g}, {'within' if within else 'PAST'} its bound")
        sys.exit(0 if all(row[-1] for row in rows) else 1)
    try:
        coefficients = place_poles(fit(args.netlist), args.netlist, Path(args.out).parent / "poles")
        text = render(coefficients)
    except ModelError as error:
        sys.exit(f"gamut.vamodel: {error}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.with_suffix(".json").write_text(json.dumps(coefficients, indent=1) + "\n")
    out.write_text(text)


if __name__ == "__main__":
    main()
