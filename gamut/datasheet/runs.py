import math
import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import benches, spice
from . import DECKS, RUNS, SPEC, DatasheetError, read_text
from .inputs import at_corners, deck_let, deck_values

FIGURES_BEGIN = "* figures begin"
WRITE = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
CAPACITANCES = ("20n", "200n", "2u")

# agreement of the page's runs with make extraction
SAME_MV = 0.05
SAME_PCT = 0.01
SAME_DEG = 0.5
SAME_NOISE = 0.01
SAME_CROSSOVER = 0.005


def bench_head(bench, decks):
    """The bench's deck up to its figure lines: its circuit and analyses as the sign-off runs them."""
    text = read_text(Path(decks) / f"{bench}.spice", "make benches")
    if text.count(FIGURES_BEGIN) != 1:
        raise DatasheetError(f"{bench}.spice has {text.count(FIGURES_BEGIN)} figure blocks, not one")
    return text[:text.index(FIGURES_BEGIN)]


def run_deck(name, text, corner, folder, netlist, params=None):
    """The deck run with plain ngspice; its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    deck.write_text(text.rstrip("\n") + "\n.endc\n.end\n")
    try:
        return benches.plain_run(deck, corner, folder / "run", netlist, params=params)
    except benches.BenchError as error:
        raise DatasheetError(str(error)) from None


def wrdata(path, names):
    text = read_text(path, "a table that ngspice wrote")
    lines = [line for line in text.splitlines() if line.strip()]
    try:
        return spice.table(text, names, len(lines) - 1)
    except spice.SpiceError as error:
        raise DatasheetError(f"{path}: {error}") from None


def printed(log, names, what):
    try:
        return spice.printed(log, names)
    except spice.SpiceError as error:
        raise DatasheetError(f"{what}: {error}") from None


def on_target(measured, targets, what):
    for value, target in zip(measured, targets):
        if abs(value / target - 1) > 0.01:
            raise DatasheetError(f"{what}: the sensor current is {value:.4g} A, not {target:g} A")


def dc_run(corner, folder, netlist, decks):
    """V(RE) - V(WE) and both currents at each of the dc bench's sensor currents."""
    head = bench_head("dc", decks)
    tail = ["setscale targets", *WRITE, "wrdata dc.txt vre_pts isense_pts iout_pts"]
    run_deck("dc", head + "\n".join(tail), corner, folder, netlist)
    written = wrdata(Path(folder) / "run" / "dc.txt", ["targets", "vre_pts", "isense_pts", "iout_pts"])
    on_target(written["isense_pts"], written["targets"], f"dc at {corner.name}")
    return {"current": written["targets"], "potential": written["vre_pts"],
            "gain_error": [iout / isense - 1 for iout, isense in zip(written["iout_pts"], written["isense_pts"])]}


def noise_run(corner, folder, netlist, decks, params):
    """The input-referred noise density at the noise bench's largest current, from its circuit and analysis."""
    text = read_text(Path(decks) / "noise.spice", "make benches")
    if text.count("\n.control\n") != 1:
        raise DatasheetError("noise.spice has no single control block")
    circuit, control = text.split("\n.control\n")
    analysis = re.findall(r"(?m)^\s*(noise\s+v\(iout_probe\)\s+vwe\s+dec\s+\S+\s+\S+\s+\S+)", control)
    if len(analysis) != 1:
        raise DatasheetError("noise.spice holds no single noise analysis of v(iout_probe)")
    current = max(deck_values(control, "targets"))
    lines = [circuit, ".control", "let pass = 0", "let rnew = 0", "op", "while pass < 3",
             f"  let rnew = v(xcell.working) / {current:g}", "  alter r.xcell.rwe = $&rnew", "  op",
             "  let pass = pass + 1", "end", "let isense = i(vwe)", "let iout = i(viout)", "print isense",
             "print iout", analysis[0],
             # the spectrum is the plot before the integrated noise that the analysis leaves current
             "setplot previous", *WRITE, "wrdata noise.txt onoise_spectrum"]
    log = run_deck("noise", "\n".join(lines), corner, folder, netlist, params=params)
    found = printed(log, ["isense", "iout"], f"noise at {corner.name}")
    on_target([found["isense"]], [current], f"noise at {corner.name}")
    written = wrdata(Path(folder) / "run" / "noise.txt", ["frequency", "onoise_spectrum"])
    gain = found["iout"] / found["isense"]
    return {"frequency": written["frequency"], "density": [value / gain for value in written["onoise_spectrum"]],
            "current": current, "gain": gain, "cdl_we": params["cdl_we"]}


def loop_run(corner, folder, netlist, decks, params):
    """The loop gain at the loop bench's two currents, by its own double injection and its own formula,
    each run on its own frequencies, which the bench refines where the phase steps."""
    head = bench_head("loop", decks)
    text = read_text(Path(decks) / "loop.spice", "make benches")
    block = text[text.index(FIGURES_BEGIN):]
    formula = [re.search(rf"(?m)^\s*(let {name} = (?!0\s*$).*)$", block) for name in ("tv", "ti", "t")]
    if not all(formula):
        raise DatasheetError("loop.spice has no loop gain formula of tv, ti and t")
    formula = [match[1] for match in formula]
    targets, measured = deck_values(text, "targets"), deck_values(text, "measured")
    currents = [target for target, chosen in zip(targets, measured) if chosen]
    tail = [*WRITE]
    for run in range(len(currents)):
        tail += ["let tv = 0", "let ti = 0", "let t = 0"]
        tail += [line.replace("$&run", str(run)) for line in formula]
        tail += [f"let gain{run} = mag(t)", f"let phase{run} = 180 / pi * cph(t)",
                 f"let isense{run} = isense_pts[{run}]", f"print isense{run}",
                 f"setscale freq{run}", f"wrdata loop{run}.txt gain{run} phase{run}"]
    log = run_deck("loop", head + "\n".join(tail), corner, folder, netlist, params=params)
    found = printed(log, [f"isense{run}" for run in range(len(currents))], f"loop at {corner.name}")
    on_target(list(found.values()), currents, f"loop at {corner.name}")
    written = [wrdata(Path(folder) / "run" / f"loop{run}.txt", [f"freq{run}", f"gain{run}", f"phase{run}"])
               for run in range(len(currents))]
    return {"currents": currents, "frequency": [table[f"freq{run}"] for run, table in enumerate(written)],
            "gain": [table[f"gain{run}"] for run, table in enumerate(written)],
            "phase": [table[f"phase{run}"] for run, table in enumerate(written)]}


def startup_run(corner, folder, netlist, decks):
    """V(RE) after the start-up bench's fast supply ramp, and its operating-point value."""
    head = bench_head("startup", decks)
    tail = ["print vre_op", "setscale fast_time", *WRITE, "wrdata startup.txt fast_vre"]
    log = run_deck("startup", head + "\n".join(tail), corner, folder, netlist)
    found = printed(log, ["vre_op"], f"startup at {corner.name}")
    written = wrdata(Path(folder) / "run" / "startup.txt", ["fast_time", "fast_vre"])
    return {"time": written["fast_time"], "vre": written["fast_vre"], "vre_op": found["vre_op"],
            "ramp": deck_let(head, "fast_end")}


def _job(job):
    kind, corner, folder, netlist, decks, extra = job
    runner = {"dc": dc_run, "noise": noise_run, "loop": loop_run, "startup": startup_run}[kind]
    return runner(corner, folder, netlist, decks, *extra)


def run_all(corners, netlist, noise_params, loop_params, noise_corner, runs=RUNS, decks=DECKS, workers=None):
    """{key: result} of every run of the page: ("dc", corner) and ("startup", corner) at each corner,
    ("loop", "tt"), and ("noise", corner, C_WE) at tt with the noise row's C_WE and at the noise row's
    worst corner with each of CAPACITANCES."""
    if not Path(netlist).is_file():
        raise DatasheetError(f"no extracted netlist {netlist} (make extraction)")
    typical = next((corner for corner in corners if corner.name == "tt"), None)
    if typical is None:
        raise DatasheetError("the locked corners hold no tt")
    runs = Path(runs)
    jobs = {("startup", corner.name): ("startup", corner, runs / corner.name / "startup", netlist, decks, ())
            for corner in corners}
    jobs["loop", "tt"] = ("loop", typical, runs / "tt" / "loop", netlist, decks, (loop_params,))
    for corner, capacitance in [(typical, noise_params["cdl_we"])] + [(noise_corner, c) for c in CAPACITANCES]:
        jobs["noise", corner.name, capacitance] = ("noise", corner, runs / corner.name / f"noise_{capacitance}",
                                                   netlist, decks, ({**noise_params, "cdl_we": capacitance},))
    jobs |= {("dc", corner.name): ("dc", corner, runs / corner.name / "dc", netlist, decks, ()) for corner in corners}
    with ProcessPoolExecutor(max_workers=workers or min(len(jobs), os.cpu_count() or 1)) as pool:
        done = list(pool.map(_job, jobs.values()))
    return dict(zip(jobs, done))


def typical_noise(inputs, runs):
    return runs["noise", "tt", inputs["noise_params"]["cdl_we"]]


def capacitance_noise(inputs, runs):
    """The noise runs at the noise row's worst corner, in rising C_WE."""
    return [runs["noise", inputs["noise_corner"].name, capacitance] for capacitance in CAPACITANCES]


def running_noise(frequency, density):
    """The rms integral of a density from the first frequency up to each point, each interval taken
    as a power law, as ngspice integrates its noise."""
    total, found = 0.0, [0.0]
    for point in range(len(frequency) - 1):
        (f1, f2), (s1, s2) = frequency[point:point + 2], (density[point] ** 2, density[point + 1] ** 2)
        if s1 <= 0 or s2 <= 0 or f1 <= 0 or f2 <= f1:
            raise DatasheetError(f"the noise spectrum is not positive and rising in frequency at {f1:g} Hz")
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
        found.append(math.sqrt(total))
    return found


def crossing(frequency, gain, phase):
    """(frequency, margin) of the unity crossing with the least margin, interpolated in log gain as
    the loop bench reads it."""
    found = None
    for point in range(len(frequency) - 1):
        if (gain[point] >= 1) != (gain[point + 1] >= 1):
            fraction = math.log(gain[point]) / (math.log(gain[point]) - math.log(gain[point + 1]))
            margin = 180 + phase[point] + fraction * (phase[point + 1] - phase[point])
            where = frequency[point] * (frequency[point + 1] / frequency[point]) ** fraction
            if found is None or margin < found[1]:
                found = (where, margin)
    if found is None:
        raise DatasheetError("the loop gain never crosses unity")
    return found


def loop_crossings(loop):
    """[(frequency, margin)] of each current of a loop run."""
    return [crossing(*curves) for curves in zip(loop["frequency"], loop["gain"], loop["phase"])]


def signoff_log(bench, where, names, spec=SPEC):
    """Figures that a run of make extraction printed, from its run.log."""
    path = Path(spec) / bench / re.sub(r"[ =]", "_", where) / "run.log"
    return printed(read_text(path, "make extraction"), names, str(path))


def signoff_crossover(found, loop_params, spec=SPEC):
    """(crossover in Hz, margin, where) of the loop bench of make extraction at tt with the page's
    loop conditions."""
    conditions = {f"{key}={value}" for key, value in loop_params.items()}
    theirs = [(value, where) for name, where, value in found
              if name == "phase_margin" and where.split()[0] == "tt" and set(where.split()[1:]) == conditions]
    if len(theirs) != 1:
        raise DatasheetError(f"make extraction gives {len(theirs)} phase margins at tt with "
                             f"{', '.join(sorted(conditions))}, not one")
    (margin, where), = theirs
    return signoff_log("loop", where, ["crossover_khz"], spec)["crossover_khz"] * 1e3, margin, where


def check(runs, found, corners, loop_params, spec=SPEC):
    """The page's own runs against the figures of make extraction on the same benches; a difference
    fails. The noise at a C_WE that the sign-off does not run, and the loop at 6 uA, have no
    counterpart there and are not checked."""
    drift, gain_error = at_corners(found, "potential_drift", corners), at_corners(found, "gain_error", corners)
    for corner in corners:
        dc = runs["dc", corner.name]
        ours = (1e3 * (max(dc["potential"]) - min(dc["potential"])), 100 * max(map(abs, dc["gain_error"])))
        theirs = (drift[corner.name], gain_error[corner.name])
        if abs(ours[0] - theirs[0]) > SAME_MV or abs(ours[1] - theirs[1]) > SAME_PCT:
            raise DatasheetError(f"the dc run at {corner.name} gives {ours[0]:.4g} mV and {ours[1]:.4g} %, and make "
                                 f"extraction {theirs[0]:.4g} mV and {theirs[1]:.4g} %; run make extraction again")

    crossover, margin, where = signoff_crossover(found, loop_params, spec)
    ours_hz, ours = min(loop_crossings(runs["loop", "tt"]), key=lambda pair: pair[1])
    if abs(ours - margin) > SAME_DEG:
        raise DatasheetError(f"the loop run gives {ours:.4g} deg, and make extraction {margin:.4g} deg at {where}")
    if abs(ours_hz / crossover - 1) > SAME_CROSSOVER:
        raise DatasheetError(f"the loop run crosses over at {ours_hz:.5g} Hz, and make extraction at "
                             f"{crossover:.5g} Hz at {where}")

    compared = 0
    for key, noise in runs.items():
        if key[0] != "noise":
            continue
        where = f"{key[1]} cdl_we={key[2]}"
        if not any(name == "input_noise" and place == where for name, place, _ in found):
            continue
        figure = f"in_{noise['current'] * 1e6:g}u_na"
        theirs = signoff_log("noise", where, [figure], spec)[figure]
        ours = running_noise(noise["frequency"], noise["density"])[-1] * 1e9
        if abs(ours / theirs - 1) > SAME_NOISE:
            raise DatasheetError(f"the noise run at {where} gives {ours:.4g} nA, and make extraction {theirs:.4g} nA")
        compared += 1
    if not compared:
        raise DatasheetError("no noise run of the page has a figure of make extraction to compare with")
