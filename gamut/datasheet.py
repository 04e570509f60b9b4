"""The potentiostat's datasheet and its plots (make datasheet)."""
import argparse
import csv
import json
import math
import os
import re
import sys
import textwrap
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot, ticker  # noqa: E402

from . import benches, crossings, extraction, mc, spice, vamodel  # noqa: E402
from .report import si  # noqa: E402
from .rst import grid  # noqa: E402

ROOT = spice.ROOT
SPEC = ROOT / "build" / "extraction" / "layout" / "spec"
VALUES = SPEC / "values.csv"
NETLIST = ROOT / "build" / "extraction" / "layout" / "netlists" / "potentiostat.spice"
SWEEPS = ROOT / "build" / "sweeps" / "sweeps.json"
SIGNOFF_REPORT = ROOT / "build" / "signoff" / "potentiostat" / "report.json"
README = ROOT / "README.md"
MISMATCH_PAGE = ROOT / "doc" / "mismatch.rst"
CROSSINGS_PAGE = ROOT / "doc" / "crossings.rst"
DECKS = benches.OUT
RUNS = ROOT / "build" / "datasheet"
PAGE = ROOT / "doc" / "potentiostat.rst"
FIGURES_BEGIN = "* figures begin"
STRETCH_SHOWN = ("area", "psrr", "potential", "compliance")
AREA_FIGURE = "potentiostat.area_um2"
SUBCELL_AREAS = ("output_mirror.area_um2", "bias_tree.area_um2")
PLOT_SIZE = (6, 4)
PLOT_DPI = 100
PLOT_BYTES = 100_000
# agreement of the page's own dc runs with the sign-off's figures
SAME_MV = 0.05
SAME_PCT = 0.01
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VA_WORDS = {"potential_mv": ("potential", "mV"), "gain_error_pct": ("gain error", "percentage points"),
            "idd_ua": ("idle current", ""), "crossover_khz": ("crossover", ""), "pm_deg": ("phase margin", "degrees"),
            "in_rms_na": ("input noise", "")}
BENCH_WORDS = {"dc": "the dc bench", "idle": "the idle bench", "loop": "the loop bench", "noise": "the noise bench"}


class DatasheetError(RuntimeError):
    pass


def number(word):
    """A SPICE number such as 6u, 1k or 200n."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", word.strip().lower())
    if not match:
        raise DatasheetError(f"{word!r} is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def read_text(path, hint):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({hint}): {error}") from None


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


# inputs

def readings(path):
    """[(row, where, value)] of a values.csv of signoff sim, every value finite."""
    try:
        with Path(path).open() as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path} (make extraction): {error}") from None
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise DatasheetError(f"{path} has no row, where and value columns")
    found = []
    for record in records:
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: {record['row']} at {record['where']} has the value "
                                 f"{record['value']!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {record['row']} at {record['where']} is not finite")
        found.append((record["row"], record["where"], value))
    return found


def at_corners(found, row, corners):
    """{corner: value} of a row measured once at each corner."""
    values = {}
    for name, where, value in found:
        if name == row:
            if where in values:
                raise DatasheetError(f"{row} has two values at {where}")
            values[where] = value
    if sorted(values) != sorted(corner.name for corner in corners):
        raise DatasheetError(f"{row} is given at {', '.join(values) or 'no corner'}, not at each locked corner")
    return {corner.name: values[corner.name] for corner in corners}


def limit_rows(path=spice.LIMITS):
    try:
        rows = spice.spec_rows(path)
    except spice.SpiceError as error:
        raise DatasheetError(str(error)) from None
    return {row["name"]: row for row in rows}


def worst_of(path, rows):
    try:
        return extraction.worst(path, rows)
    except extraction.ExtractionError as error:
        raise DatasheetError(str(error)) from None


def pin_rows(path=README):
    """The README's pin table as rows of cells."""
    lines = read_text(path, "the pin table").splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(r"^\|\s*pin\s*\|", line)), None)
    if start is None or not re.match(r"^\|[-|\s]+\|$", lines[start + 1]):
        raise DatasheetError(f"{path} has no pin table")
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip().replace("`", "") for cell in line.strip().strip("|").split("|")])
    if not rows or any(len(row) != 3 for row in rows):
        raise DatasheetError(f"the pin table of {path} is not of three columns")
    return rows


def signoff_figures(path):
    try:
        figures = json.loads(Path(path).read_text())["figures"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read the figures of signoff run in {path} (make signoff): {error}") from None
    for name in (AREA_FIGURE, *SUBCELL_AREAS):
        if not isinstance(figures.get(name), (int, float)):
            raise DatasheetError(f"{path} has no figure {name}")
    return figures


def _numbers(values, what):
    if not isinstance(values, list) or len(values) < 2:
        raise DatasheetError(f"{what} is not a list of two or more numbers")
    return [_number(value, what) for value in values]


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{what} holds {value!r}, not a number")
    return float(value)


def sweeps(path):
    """The three sweeps of make sweeps, checked against their schema."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read the sweeps {path} (make sweeps): {error}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    try:
        tempco = {}
        if sorted(data["tempco"]) != ["ff", "ss", "tt"]:
            raise DatasheetError(f"{path}: tempco holds {', '.join(data['tempco'])}, not tt, ss and ff")
        for process in ("tt", "ss", "ff"):
            entry = data["tempco"][process]
            temperatures = _numbers(entry["temperature_c"], f"{path}: tempco {process} temperature_c")
            potentials = _numbers(entry["potential_mv"], f"{path}: tempco {process} potential_mv")
            if len(temperatures) != len(potentials):
                raise DatasheetError(f"{path}: tempco {process} has {len(temperatures)} temperatures and "
                                     f"{len(potentials)} potentials")
            tempco[process] = {"temperature_c": temperatures, "potential_mv": potentials,
                               "tc_uv_per_c": _number(entry["tc_uv_per_c"], f"{path}: tempco {process} tc_uv_per_c")}
        entry = data["margin_rre"]
        resistances = _numbers(entry["r_re_kohm"], f"{path}: margin_rre r_re_kohm")
        margins = _numbers(entry["pm_deg"], f"{path}: margin_rre pm_deg")
        if len(resistances) != len(margins):
            raise DatasheetError(f"{path}: margin_rre has {len(resistances)} resistances and {len(margins)} margins")
        margin_rre = {"corner": str(entry["corner"]), "cdl_we": str(entry["cdl_we"]), "r_re_kohm": resistances,
                      "pm_deg": margins,
                      "largest_r_re_kohm": _number(entry["largest_r_re_kohm"], f"{path}: margin_rre largest_r_re_kohm"),
                      "largest_by_corner": {str(corner): _number(value, f"{path}: margin_rre largest_by_corner")
                                            for corner, value in dict(entry["largest_by_corner"]).items()}}
        entry = data["dummy_cell"]
        keys = ("r_we_kohm", "vre_mv", "expected_ua", "iout_ua", "ratio")
        points = [{key: _number(point[key], f"{path}: dummy_cell {key}") for key in keys} for point in entry["points"]]
        if not points:
            raise DatasheetError(f"{path}: dummy_cell has no point")
        dummy = {"corner": str(entry["corner"]), "points": points,
                 **{key: _number(entry[key], f"{path}: dummy_cell {key}") for key in ("iout_1g_na", "offset_na")}}
    except (KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path} does not follow the sweeps' schema: {error!r}") from None
    return {"tempco": tempco, "margin_rre": margin_rre, "dummy_cell": dummy}


def grid_rows(text, cells):
    """The rows of the reStructuredText grid tables in a text that have `cells` cells."""
    rows = []
    for line in text.splitlines():
        if line.startswith("| "):
            row = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(row) == cells:
                rows.append(row)
    return rows


def mismatch_page(path, current):
    """The command and the statistics at one current of the mismatch page that make mc writes."""
    text = read_text(path, "make mc")
    command = re.search(r"``(make mc[^`]*)``", text)
    head = next((line for line in text.splitlines() if re.match(r"^\|\s*current\s*\|", line)), None)
    if not command or not head:
        raise DatasheetError(f"{path} names no make mc run or has no table of currents")
    names = [cell.strip() for cell in head.strip().strip("|").split("|")]
    label = f"{number(current) * 1e6:g} uA"
    rows = [row for row in grid_rows(text, len(names)) if row[0] == label]
    if len(rows) != 1:
        raise DatasheetError(f"{path} has {len(rows)} rows at {label}, not one")
    found = dict(zip(names, rows[0]))
    try:
        return {"command": command[1], **{key: float(found[key]) for key in ("samples", "mean (%)", "sigma (%)")}}
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"the {label} row of {path} is garbled: {error}") from None


def crossing_misses(path, rows):
    """[(row, condition, value, stretch)] of every missed reading on the crossings page."""
    text = read_text(path, "make crossings")
    figures = {row["figure"]: row for row in rows.values()}
    results = [row for row in grid_rows(text, 6) if row[1] in figures]
    if not results:
        raise DatasheetError(f"{path} has no results")
    missed = []
    for condition, figure, value, _, _, status in results:
        if status.startswith("missed"):
            row = figures[figure]
            missed.append((row["name"], condition, value, bool(row.get("stretch"))))
        elif not status.startswith("met"):
            raise DatasheetError(f"{path}: {condition} {figure} has the status {status!r}")
    return missed


def deck_values(text, name):
    """The values of a `compose NAME values ...` line of a deck."""
    match = re.search(rf"(?m)^\s*compose\s+{name}\s+values\s+(.+)$", text)
    if not match:
        raise DatasheetError(f"the deck composes no {name}")
    return [number(word) for word in match[1].split()]


def deck_let(text, name):
    match = re.search(rf"(?m)^\s*let\s+{name}\s*=\s*(\S+)\s*$", text)
    if not match:
        raise DatasheetError(f"the deck sets no {name}")
    return number(match[1])


# runs of the bench decks on the extracted netlist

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


WRITE = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]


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
            "current": current, "gain": gain}


def loop_run(corner, folder, netlist, decks, params):
    """The loop gain at the loop bench's two currents, by its own double injection and its own formula."""
    head = bench_head("loop", decks)
    text = read_text(Path(decks) / "loop.spice", "make benches")
    block = text[text.index(FIGURES_BEGIN):]
    formula = [re.search(rf"(?m)^\s*(let {name} = (?!0\s*$).*)$", block) for name in ("tv", "ti", "t")]
    if not all(formula):
        raise DatasheetError("loop.spice has no loop gain formula of tv, ti and t")
    formula = [match[1] for match in formula]
    targets, measured = deck_values(text, "targets"), deck_values(text, "measured")
    currents = [target for target, chosen in zip(targets, measured) if chosen]
    tail = []
    for run in range(len(currents)):
        tail += [line.replace("$&run", str(run)) for line in formula]
        tail += [f"let gain{run} = mag(t)", f"let phase{run} = 180 / pi * cph(t)",
                 f"let isense{run} = isense_pts[{run}]", f"print isense{run}"]
    columns = [f"{name}{run}" for run in range(len(currents)) for name in ("gain", "phase")]
    tail += ["setscale freq", *WRITE, f"wrdata loop.txt {' '.join(columns)}"]
    log = run_deck("loop", head + "\n".join(tail), corner, folder, netlist, params=params)
    found = printed(log, [f"isense{run}" for run in range(len(currents))], f"loop at {corner.name}")
    on_target(list(found.values()), currents, f"loop at {corner.name}")
    written = wrdata(Path(folder) / "run" / "loop.txt", ["freq", *columns])
    return {"frequency": written["freq"], "currents": currents,
            "gain": [written[f"gain{run}"] for run in range(len(currents))],
            "phase": [written[f"phase{run}"] for run in range(len(currents))]}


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


def run_all(corners, netlist, noise_params, loop_params, runs=RUNS, decks=DECKS, workers=None):
    """{(kind, corner): result} of every run of the page: dc and start-up at each corner, noise and
    loop at tt."""
    if not Path(netlist).is_file():
        raise DatasheetError(f"no extracted netlist {netlist} (make extraction)")
    typical = next((corner for corner in corners if corner.name == "tt"), None)
    if typical is None:
        raise DatasheetError("the locked corners hold no tt")
    jobs = [("startup", corner, Path(runs) / corner.name / "startup", netlist, decks, ()) for corner in corners]
    jobs += [("loop", typical, Path(runs) / "tt" / "loop", netlist, decks, (loop_params,)),
             ("noise", typical, Path(runs) / "tt" / "noise", netlist, decks, (noise_params,))]
    jobs += [("dc", corner, Path(runs) / corner.name / "dc", netlist, decks, ()) for corner in corners]
    with ProcessPoolExecutor(max_workers=workers or min(len(jobs), os.cpu_count() or 1)) as pool:
        done = list(pool.map(_job, jobs))
    return {(kind, corner.name): result for (kind, corner, *_), result in zip(jobs, done)}


# figures of the runs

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


def signoff_log(bench, where, names, spec=SPEC):
    """Figures that a run of make extraction printed, from its run.log."""
    path = Path(spec) / bench / re.sub(r"[ =]", "_", where) / "run.log"
    return printed(read_text(path, "make extraction"), names, str(path))


def check(runs, found, corners, loop_params, spec=SPEC):
    """The page's own runs against the sign-off's figures of the same benches; a difference fails."""
    drift, gain_error = at_corners(found, "potential_drift", corners), at_corners(found, "gain_error", corners)
    for corner in corners:
        dc = runs["dc", corner.name]
        ours = (1e3 * (max(dc["potential"]) - min(dc["potential"])), 100 * max(map(abs, dc["gain_error"])))
        theirs = (drift[corner.name], gain_error[corner.name])
        if abs(ours[0] - theirs[0]) > SAME_MV or abs(ours[1] - theirs[1]) > SAME_PCT:
            raise DatasheetError(f"the dc run at {corner.name} gives {ours[0]:.4g} mV and {ours[1]:.4g} %, and make "
                                 f"extraction {theirs[0]:.4g} mV and {theirs[1]:.4g} %; run make extraction again")

    loop = runs["loop", "tt"]
    ours = min(crossing(loop["frequency"], gain, phase)[1] for gain, phase in zip(loop["gain"], loop["phase"]))
    conditions = {f"{key}={value}" for key, value in loop_params.items()}
    theirs = [value for name, where, value in found
              if name == "phase_margin" and where.split()[0] == "tt" and set(where.split()[1:]) == conditions]
    if len(theirs) != 1 or abs(ours - theirs[0]) > 0.5:
        raise DatasheetError(f"the loop run gives {ours:.4g} deg, and make extraction {theirs} at tt with "
                             f"{', '.join(sorted(conditions))}")

    noise = runs["noise", "tt"]
    where = next((where for name, where, _ in found if name == "input_noise" and where.split()[0] == "tt"), None)
    if where is None:
        raise DatasheetError("make extraction gives no input_noise at tt")
    figure = f"in_{noise['current'] * 1e6:g}u_na"
    theirs = signoff_log("noise", where, [figure], spec)[figure]
    ours = running_noise(noise["frequency"], noise["density"])[-1] * 1e9
    if abs(ours / theirs - 1) > 0.01:
        raise DatasheetError(f"the noise run gives {ours:.4g} nA, and make extraction {theirs:.4g} nA")


# plots

def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    pyplot.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PLOT_BYTES}")
    return Path(path)


def plot_potential(dc, path):
    figure, panels = pyplot.subplots(len(dc), 1, sharex=True, figsize=PLOT_SIZE, dpi=PLOT_DPI)
    for (corner, run), axes, colour in zip(dc.items(), panels, pyplot.rcParams["axes.prop_cycle"].by_key()["color"]):
        axes.plot([i * 1e6 for i in run["current"]], [v * 1e3 for v in run["potential"]], "o-", color=colour,
                  label=corner)
        axes.ticklabel_format(axis="y", useOffset=False)
        axes.legend(loc="upper right", fontsize="small")
        axes.grid(True, alpha=0.3)
    panels[len(panels) // 2].set_ylabel("V(RE) - V(WE) (mV)")
    panels[-1].set_xlabel("sensor current (uA)")
    return _save(figure, path)


def plot_gain_error(dc, bound, path):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    for corner, run in dc.items():
        axes.plot([i * 1e6 for i in run["current"]], [100 * e for e in run["gain_error"]], "o-", label=corner)
    for sign in (1, -1):
        axes.axhline(sign * bound, color="black", linestyle="--", linewidth=1,
                     label="gain_error bound" if sign > 0 else None)
    axes.set_xlabel("sensor current (uA)")
    axes.set_ylabel("100 (I(iout) / I(sensor) - 1) (%)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    return _save(figure, path)


def _plain_log_labels(axis):
    """Log-axis labels as plain numbers, the minor ones at 2 and 5 of each decade."""
    def label(value, _):
        leading = round(value / 10 ** math.floor(math.log10(value) + 1e-9)) if value > 0 else 0
        return f"{value:g}" if leading in (1, 2, 5) else ""
    axis.set_major_formatter(ticker.FuncFormatter(label))
    axis.set_minor_formatter(ticker.FuncFormatter(label))


def plot_noise(noise, bound, path):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    frequency, density = noise["frequency"], [d * 1e12 for d in noise["density"]]
    lines = axes.loglog(frequency, density, color="tab:blue", label="density (left)")
    axes.set_ylim(0.8 * min(density), 5 * max(density))
    _plain_log_labels(axes.yaxis)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (pA/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    integral = axes.twinx()
    lines += integral.plot(frequency, [n * 1e9 for n in running_noise(frequency, noise["density"])],
                           color="tab:red", label="running integral (right)")
    lines.append(integral.axhline(bound, color="tab:red", linestyle="--", linewidth=1,
                                  label="input_noise bound (right)"))
    integral.set_ylabel("input-referred noise (nA rms)")
    integral.set_ylim(0, 1.5 * bound)
    axes.legend(handles=lines, loc="upper right", fontsize="small")
    return _save(figure, path)


def plot_loop(loop, minimum, path):
    figure, (magnitude, phase) = pyplot.subplots(2, 1, sharex=True, figsize=PLOT_SIZE, dpi=PLOT_DPI)
    frequency = loop["frequency"]
    for current, gain, angle in zip(loop["currents"], loop["gain"], loop["phase"]):
        where, margin = crossing(frequency, gain, angle)
        label = f"{current * 1e6:g} uA, {margin:.1f} deg at {si(where, 'Hz')}"
        line = magnitude.semilogx(frequency, [20 * math.log10(g) for g in gain], label=label)[0]
        phase.semilogx(frequency, angle, color=line.get_color())
        phase.plot([where], [margin - 180], "o", color=line.get_color())
    magnitude.axhline(0, color="black", linewidth=1)
    phase.yaxis.set_major_locator(ticker.MultipleLocator(90))
    phase.axhline(minimum - 180, color="black", linestyle="--", linewidth=1,
                  label=f"phase_margin bound, {minimum:g} deg margin")
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize="small", loc="lower left")
    phase.legend(fontsize="small", loc="lower left")
    return _save(figure, path)


def plot_startup(startup, window, path):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    for corner, run in startup.items():
        line = axes.plot([t * 1e3 for t in run["time"]], [v * 1e3 for v in run["vre"]], label=corner)[0]
        axes.axhline(run["vre_op"] * 1e3, color=line.get_color(), linestyle=":", linewidth=1)
    axes.set_xlim(0, window * 1e3)
    axes.set_xlabel("time from the start of the supply ramp (ms)")
    axes.set_ylabel("V(RE) (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", loc="lower right")
    return _save(figure, path)


def plot_mismatch(samples, bounds, limits, path):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    axes.hist(samples, bins=12, color="tab:blue", edgecolor="white", label=f"{len(samples)} samples")
    for index, value in enumerate(bounds):
        axes.axvline(value, color="tab:red", linestyle="--", linewidth=1,
                     label="mean minus and plus 3 sigma" if index == 0 else None)
    for index, value in enumerate(limits):
        axes.axvline(value, color="black", linewidth=1, label="gain_mismatch bounds" if index == 0 else None)
    axes.set_xlabel("100 (I(iout) / I(sensor) - 1) (%)")
    axes.set_ylabel("samples")
    axes.legend(fontsize="small")
    return _save(figure, path)


def plot_tempco(tempco, path):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    for process, sweep in tempco.items():
        axes.plot(sweep["temperature_c"], sweep["potential_mv"], "o-",
                  label=f"{process}, {sweep['tc_uv_per_c']:.4g} uV/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("V(RE) - V(WE) (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    return _save(figure, path)


def smallest_r_re(largest_by_corner):
    """(corner, kOhm) of the corner that tolerates the least R_RE."""
    if not largest_by_corner:
        raise DatasheetError("the R_RE sweep names no corner")
    return min(largest_by_corner.items(), key=lambda item: item[1])


def plot_margin(sweep, minimum, path):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    axes.plot(sweep["r_re_kohm"], sweep["pm_deg"], "o-",
              label=f"{sweep['corner']}, C_WE of {si(number(sweep['cdl_we']), 'F')}")
    axes.axhline(minimum, color="black", linestyle="--", linewidth=1, label=f"phase_margin bound, {minimum:g} deg")
    axes.axvline(sweep["largest_r_re_kohm"], color="tab:red", linestyle=":", linewidth=1,
                 label=f"largest R_RE, {sweep['largest_r_re_kohm']:.4g} kOhm")
    if min(sweep["r_re_kohm"]) > 0 and max(sweep["r_re_kohm"]) > 20 * min(sweep["r_re_kohm"]):
        axes.set_xscale("log")
        _plain_log_labels(axes.xaxis)
    axes.set_xlabel("R_RE (kOhm)")
    axes.set_ylabel("phase margin (deg)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    return _save(figure, path)


# the page

def prose(text):
    return textwrap.fill(text, 100).splitlines() + [""]


def escaped(text):
    return re.sub(r"([|*`])", r"\\\1", text)


def heading(title, rule):
    return [title, rule * len(title), ""]


def figure_block(name, caption):
    return [f".. figure:: plots/{name}", ""] + textwrap.indent(textwrap.fill(caption, 97), "   ").splitlines() + [""]


def shown_number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def judged(rows, worst):
    """Table rows of each row's worst figure, where, margin and status."""
    body = []
    for name, row in rows.items():
        value, where = worst[name]
        room = extraction.margin(value, row)
        unit = row.get("unit", "")
        body.append([name, crossings.limit_text(row), f"{shown_number(value)} {unit}".rstrip(), where,
                     f"{shown_number(room)} {unit}".rstrip(), "met" if room >= 0 else "missed"])
    return body


def abouts(rows):
    out = []
    for name, row in rows.items():
        out += [name, *textwrap.wrap(escaped(row.get("about", "")), 100, initial_indent="    ",
                                     subsequent_indent="    ")]
    return out + [""]


def specification(values, rows):
    """The section of the binding rows, from a values.csv."""
    binding = {name: row for name, row in rows.items() if not row.get("stretch")}
    worst = worst_of(values, binding)
    out = heading("Specification", "-")
    out += prose("The table gives each binding row of signoff/potentiostat.limits.toml with its worst figure on "
                 "the extracted layout over the locked corners, where it was found, and its margin in the row's "
                 f"unit, negative past the limit. The figures are those of ``make extraction`` ({shown(values)}), which "
                 "runs the sign-off's benches on the extracted netlist at the locked corners.")
    out += [*grid(["row", "limit", "worst", "where", "margin", "status"], judged(binding, worst)), ""]
    return out + abouts(binding)


def stretch(values, rows, figures, report):
    """The section of the stretch rows that the page shows, each with the reason of a miss."""
    shown_rows = {name: rows[name] for name in STRETCH_SHOWN}
    by_figure = {name: row for name, row in shown_rows.items() if not row["figure"].endswith(".area_um2")}
    worst = worst_of(values, by_figure)
    area = next(name for name in shown_rows if name not in by_figure)
    worst[area] = (figures[shown_rows[area]["figure"]], "bounding box")
    subcells = sum(figures[name] for name in SUBCELL_AREAS)
    out = heading("Stretch rows", "-")
    out += prose("The stretch rows gate nothing. Their worst figures come from the same run, and the area from "
                 f"the bounding box of the layout that ``signoff run`` measures ({shown(report)}).")
    body = judged(shown_rows, worst)
    out += [*grid(["row", "limit", "worst", "where", "margin", "status"], body), ""]
    out += abouts(shown_rows)
    reasons = {
        "area": f"The output mirror and the bias tree alone take {subcells:,.0f} um2 by the bounding boxes that "
                "``signoff run`` measures, so the row cannot be met without a smaller mirror unit or a denser bias "
                "tree (doc/layout.rst).",
        "psrr": "The supply rejection is set by the output mirror. The cascode's own output resistance limits it at "
                "tt and ff_hot_high, and at ss_cold_low the two PMOS diodes that bias the cascode gate take the whole "
                "supply, so M5's channel-length modulation reaches the output (doc/sizing.rst).",
        "potential": "At ss_cold_low M2 runs near weak inversion with a high threshold, so V(RE) - V(WE) lies above "
                     "the row's upper bound, as the plan expected (doc/sizing.rst).",
        "compliance": "At ss_cold_low the diode M3 takes most of the low supply at full scale and leaves too "
                      "little for the counter branch, as review finding 5 predicted (doc/sizing.rst, "
                      "doc/design_review.rst)."}
    for name, *_, status in body:
        if status == "missed":
            out += prose(f"The {name} row is missed. {reasons[name]}")
    return out


def overview(netlist, corners):
    typical = next(corner for corner in corners if corner.name == "tt")
    out = heading("Potentiostat", "=")
    out += prose("The potentiostat is an amperometric front end for an enzyme electrode, after the op-amp-free "
                 "potentiostat of chapter 3 of \"A Low-Noise, Low-Power CMOS Amperometric Circuit for Glucose "
                 "Sensing\". M2 has its gate on the reference electrode and its source on the working electrode, "
                 "and the loop through its drain node g4 and the follower M4 drives the counter electrode until "
                 "V(RE) - V(WE) equals M2's gate-source voltage at its bias current. The bias tree, a "
                 "threshold-referenced core with a start-up branch, sets that current through M1 and biases the "
                 "output cascode. The sensor current flows from the supply through the diode M3 and M4 into the "
                 "cell, and the output mirror, M5 with its cascode Mc5, copies it to the current output iout, which "
                 "may feed the on-chip RL at vout for a voltage output. The block is built on SKY130 for a "
                 f"{typical.vdd:g} V supply from the kit's g5v0d10v5 transistors and poly resistors.")
    out += prose("This page is generated by ``gamut.datasheet`` (``make datasheet``). Its tables come from ``make "
                 "extraction``, which runs every bench through ``signoff sim`` on the extracted layout at the locked "
                 "corners, from ``signoff run`` for the area, from ``make sweeps``, and from the pages that "
                 "``make mc`` and ``make crossings`` write. Its plots of the dc, noise, loop and start-up benches "
                 "come from ngspice runs of the same bench decks on the extracted netlist "
                 f"({shown(netlist)}) that ``make datasheet`` makes itself, and the generator checks that they give "
                 "the figures of ``make extraction``. Each table and plot names its run.")
    return out


def pins(rows):
    out = heading("Pins", "-")
    out += prose("The working electrode is the block's ground, so the cell's WE is tied to vss.")
    return out + [*grid(["pin", "direction", "function"], rows), ""]


def passives(corner):
    words = {"typ": "typical"}
    if corner.res == corner.cap:
        return words.get(corner.res, corner.res)
    return f"res {words.get(corner.res, corner.res)}, cap {words.get(corner.cap, corner.cap)}"


def operating_range(corners, found, rows, currents):
    idle, compliance = at_corners(found, "idle_current", corners), at_corners(found, "compliance", corners)
    supplies, temperatures = [corner.vdd for corner in corners], [corner.temp for corner in corners]
    lowest = min(compliance, key=compliance.get)
    out = heading("Operating range", "-")
    out += prose(f"The block is specified for a supply of {min(supplies):g} to {max(supplies):g} V, a temperature of "
                 f"{min(temperatures):g} to {max(temperatures):g} C and a sensor current of {min(currents) * 1e6:g} to "
                 f"{max(currents) * 1e6:g} uA, with the nominal three-electrode cell of "
                 "models/three_electrode_cell.spice. The sign-off's locked corners span that range. At each of them "
                 f"the table gives the idle current, the {rows['idle_current']['about']}, and the compliance, the "
                 f"{rows['compliance']['about']}, both from ``make extraction``.")
    body = [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", passives(corner),
             f"{idle[corner.name]:.2f}", f"{compliance[corner.name]:.2f}"] for corner in corners]
    out += [*grid(["corner", "process", "supply (V)", "temperature (C)", "passives", "idle current (uA)",
                   "compliance (V)"], body), ""]
    out += prose(f"Below {min(currents) * 1e6:g} uA the output mirror's mismatch grows as the current falls, and the "
                 f"specification is not held there. Above {max(currents) * 1e6:g} uA, or with a large drop across the "
                 "counter branch, the counter electrode runs out of headroom under the diode M3 and M4, and V(RE) - "
                 f"V(WE) moves away from its value. The compliance is lowest at {lowest}, "
                 f"{compliance[lowest]:.2f} V. With no sensor current the block draws only its idle current.")
    return out


def potential_and_current(corners, found, rows):
    potential = at_corners(found, "potential", corners)
    about = rows["potential"]["about"].split(";")[0]
    low, high = min(potential, key=potential.get), max(potential, key=potential.get)
    out = heading("Potential and current", "-")
    out += prose("M2's gate is RE and its source is WE, so RE sits Vgs2 above WE, and the working electrode is held "
                 "that far below the reference electrode. Vgs2 follows process, supply and temperature, and the dc "
                 f"bench of ``make extraction`` reads {about} from "
                 f"{potential[low]:.0f} mV at {low} to {potential[high]:.0f} mV at {high}.")
    out += prose("M4 only sources current into CE, so the block carries a cathodic working-electrode current, which "
                 "flows from CE through the cell into WE and on into vss, and nothing of the other sign. A cell that "
                 "needs a current of the other sign turns M4 off, and the potential is then not held. iout sources "
                 "the mirrored sensor current.")
    return out


def characteristics(inputs, runs, derived):
    rows, measured = inputs["rows"], inputs["sweeps"]
    noise, loop, conditions = runs["noise", "tt"], runs["loop", "tt"], inputs["loop_params"]
    c_we = si(number(conditions["cdl_we"]), "F")
    own = "run by ``make datasheet`` on the extracted netlist"
    out = heading("Characteristics", "-")
    out += prose("The first five plots come from the page's own runs of the bench decks in build/benches, the "
                 "mismatch histogram from ``make extraction`` and the last two from ``make sweeps``.")

    out += figure_block("potential.png", (
        "V(RE) - V(WE) against the sensor current at the locked corners, from the dc bench's operating points "
        f"(build/benches/dc.spice, R_WE set from the working node's potential in passes), {own}. Its spread over "
        "the current is the potential_drift row."))
    out += figure_block("gain_error.png", (
        "The signed gain error 100 (I(iout) / I(sensor) - 1) from the same runs, with the gain_error row's bounds "
        f"of plus and minus {rows['gain_error']['max']:g} %."))

    low, high = (si(value, "Hz") for value in derived["noise_band"])
    out += figure_block("noise.png", (
        f"Input-referred noise density and its running integral from {low} to {high} at tt and "
        f"{noise['current'] * 1e6:g} uA with C_WE of {c_we}, from the noise bench's circuit and analysis "
        f"(build/benches/noise.spice, the cell's resistors noiseless), {own}. The noise of the output current is "
        f"divided by the mirror's gain I(iout) / I(sensor) at the same point ({noise['gain']:.4f}), which refers it "
        f"to the sensor current. The integral reaches {derived['noise_total'] * 1e9:.3g} nA rms, the noise bench's "
        "figure at this corner and current."))

    margins = ", and ".join(f"{si(where, 'Hz')} with {margin:.1f} degrees of margin at {current * 1e6:g} uA"
                            for current, (where, margin) in zip(loop["currents"], derived["crossings"]))
    out += figure_block("loop.png", (
        f"Loop gain T, magnitude and phase, at tt with C_WE of {c_we}, {si(number(conditions['c_pin']), 'F')} on "
        f"each pin and R_RE of {si(number(conditions['r_re']), 'Ohm')}, by the loop bench's double injection at the "
        f"RE pin (build/benches/loop.spice), {own}. It crosses unity at {margins}. The dashed line is the "
        "phase_margin row's bound."))

    settle, where = derived["startup"]
    out += figure_block("startup.png", (
        f"V(RE) after the start-up bench's {si(derived['ramp'], 's')} supply ramp at the locked corners with no "
        f"sensor current, from its transient (build/benches/startup.spice), {own}. The dotted lines are each "
        f"corner's operating point, and the start-up row's worst figure, {settle:.3g} ms at {where}, is in the "
        "specification."))

    mismatch, page = inputs["mismatch"], inputs["mismatch_page"]
    out += figure_block("mismatch.png", (
        f"The signed gain deviation of the {len(mismatch['samples'])} mismatch samples at {mismatch['where']} on "
        "the extracted layout, from the mismatch bench in ``make extraction``, with the sign-off's mean minus and "
        "plus 3 sigma (dashed) and the gain_mismatch row's bounds. On the same netlist, the "
        f"{page['samples']:.0f} samples of ``{page['command']}`` (doc/mismatch.rst) give a mean of "
        f"{page['mean (%)']:g} % and a sigma of {page['sigma (%)']:g} % at the same current."))

    out += figure_block("tempco.png", (
        "V(RE) - V(WE) against temperature at the tt, ss and ff process corners, from ``make sweeps`` "
        f"({shown(inputs['sweeps_path'])}), with each slope in the legend."))
    margin = measured["margin_rre"]
    out += figure_block("margin_rre.png", (
        f"The loop's phase margin against R_RE at {margin['corner']} with C_WE of "
        f"{si(number(margin['cdl_we']), 'F')}, from ``make sweeps``, with the phase_margin row's bound. The largest "
        f"R_RE that keeps it is {margin['largest_r_re_kohm']:.4g} kOhm there. The same sweep at every corner gives "
        + ", ".join(f"{value:.4g} kOhm at {corner}" for corner, value in margin["largest_by_corner"].items())
        + "; the smallest, {1:.4g} kOhm at {0}, is the most that the reference electrode, its wiring and the pad "
        "may add up to.".format(*smallest_r_re(margin["largest_by_corner"]))))

    out += dummy_cell(measured["dummy_cell"])
    return out


def dummy_cell(dummy):
    out = prose(f"``make sweeps`` also runs the block at {dummy['corner']} on a dummy cell. Each point gives R_WE, "
                "the potential that the block held, the current expected from the two, the output current and "
                f"their ratio. With R_WE of 1 GOhm the output current is {dummy['iout_1g_na']:.3g} nA. Of this, "
                f"{dummy['iout_1g_na'] - dummy['offset_na']:.3g} nA is V(RE) / R_WE, which really flows through R_WE, "
                f"and the rest, {dummy['offset_na']:.3g} nA, is the block's own offset (I(iout) - V(RE) / R_WE).")
    body = [[f"{point['r_we_kohm']:.4g}", f"{point['vre_mv']:.4g}", f"{point['expected_ua']:.4g}",
             f"{point['iout_ua']:.4g}", f"{point['ratio']:.4f}"] for point in dummy["points"]]
    return out + [*grid(["R_WE (kOhm)", "V(RE) (mV)", "expected (uA)", "I(iout) (uA)", "ratio"], body), ""]


def caveats(inputs):
    rows, missed = inputs["rows"], inputs["crossing_misses"]
    out = heading("Caveats", "-")
    out += prose("The gain mismatch rests on the kit's statistical models as shipped. The sizing's mismatch of a "
                 "unit, the sign-off's samples and those of ``make mc`` all draw on the kit's mismatch sections, and "
                 "nothing here checks them against measured mismatch. The kit marks the threshold mismatch coefficient "
                 "of the PMOS, which sets the output mirror's gain, as estimated (doc/mismatch.rst).")
    out += prose("CACE's corners move the transistors only, while the sign-off's locked corners move the resistors "
                 "and capacitors too, so CACE's figures at its slow and fast corners are not those of this page.")

    benches_run = [name.replace("startup", "start-up") for name in crossings.BENCHES]
    text = (f"``make crossings`` runs the {', '.join(benches_run[:-1])} and {benches_run[-1]} benches on the "
            "extracted layout at the crossings of the specification's ranges that the locked corners leave out "
            "(doc/crossings.rst). ")
    binding = [f"{name} at {condition} ({value})" for name, condition, value, stretched in missed if not stretched]
    text += f"Binding rows are missed there, {and_list(binding)}. " if binding else \
        "Every binding row is met at every crossing. "
    places = {}
    for name, condition, value, stretched in missed:
        if stretched:
            places.setdefault(name, []).append(f"{condition} ({value} {rows[name].get('unit', '')})")
    text += "".join(f"The stretch row {name} is missed at {and_list(found)}. " for name, found in places.items())
    out += prose(text.strip())

    bounds = []
    for name, (kind, bound) in vamodel.BOUNDS.items():
        if name not in VA_WORDS:
            raise DatasheetError(f"gamut.vamodel bounds {name}, which the page does not name")
        words, unit = VA_WORDS[name]
        bounds.append(f"the {words} within {bound * 100:g}%" if kind == "relative" else
                      f"the {words} within {bound:g} {unit}")
    others = [BENCH_WORDS[bench] for bench in vamodel.COMPARED if bench != "dc"]
    out += prose("The Verilog-A model models/potentiostat.va is fitted by ``gamut.vamodel`` from the extracted block "
                 "at the locked corners, which its parameter process selects, and carries no mismatch. "
                 "tests/test_vamodel.py holds it to the extracted block on the dc bench at every locked corner and "
                 f"on {and_list(others)} at tt, with {and_list(bounds)}.")
    return out


def and_list(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def page(inputs, runs):
    derived = derive(inputs, runs)
    out = overview(inputs["netlist"], inputs["corners"])
    out += pins(inputs["pins"])
    out += operating_range(inputs["corners"], inputs["found"], inputs["rows"], inputs["currents"])
    out += potential_and_current(inputs["corners"], inputs["found"], inputs["rows"])
    out += specification(inputs["values"], inputs["rows"])
    out += stretch(inputs["values"], inputs["rows"], inputs["signoff"], inputs["report"])
    out += characteristics(inputs, runs, derived)
    out += caveats(inputs)
    return "\n".join(out).rstrip("\n") + "\n"


def derive(inputs, runs):
    noise, loop, startup = runs["noise", "tt"], runs["loop", "tt"], runs["startup", "tt"]
    return {"noise_band": (noise["frequency"][0], noise["frequency"][-1]),
            "noise_total": running_noise(noise["frequency"], noise["density"])[-1],
            "crossings": [crossing(loop["frequency"], gain, phase) for gain, phase in zip(loop["gain"], loop["phase"])],
            "ramp": startup["ramp"],
            "startup": worst_of(inputs["values"], {"startup": inputs["rows"]["startup"]})["startup"]}


def gather(values=VALUES, netlist=NETLIST, sweeps_path=SWEEPS, report=SIGNOFF_REPORT, decks=DECKS,
           readme=README, mismatch=MISMATCH_PAGE, crossings_page=CROSSINGS_PAGE, limits=spice.LIMITS):
    """Every input of the page that a file holds, read before anything is simulated."""
    try:
        corners = spice.corners(limits)
    except spice.SpiceError as error:
        raise DatasheetError(str(error)) from None
    rows = limit_rows(limits)
    needed = (*STRETCH_SHOWN, "gain_mismatch", "phase_margin", "input_noise", "gain_error", "startup")
    if missing := [name for name in needed if name not in rows]:
        raise DatasheetError(f"{limits} has no row {', '.join(missing)}")
    inputs = {"corners": corners, "rows": rows, "values": Path(values), "found": readings(values),
              "netlist": Path(netlist), "report": Path(report), "sweeps_path": Path(sweeps_path),
              "currents": deck_values(read_text(Path(decks) / "dc.spice", "make benches"), "targets"),
              "pins": pin_rows(readme), "signoff": signoff_figures(report), "sweeps": sweeps(sweeps_path),
              "crossing_misses": crossing_misses(crossings_page, rows)}

    row = rows["gain_mismatch"]
    try:
        smallest = min(row["at"]["isense"], key=number)
        run = Path(values).parent.parent
        samples = mc.samples(run, [smallest], row["samples"])[smallest]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"the gain_mismatch row has no currents, supply or samples: {error!r}") from None
    except mc.MonteCarloError as error:
        raise DatasheetError(f"{error} (make extraction)") from None
    judged = [(where.split()[0], value) for name, where, value in inputs["found"]
              if name == "gain_mismatch" and f"isense={smallest}" in where.split()]
    if len(judged) != 2:
        raise DatasheetError(f"{values} has {len(judged)} values of gain_mismatch at {smallest}, not its mean "
                             "minus and plus 3 sigma")
    corner, bounds = judged[0][0], sorted(value for _, value in judged)
    inputs["mismatch"] = {"samples": samples, "bounds": bounds, "limits": (row["min"], row["max"]),
                          "where": f"{number(smallest) * 1e6:g} uA and {row['at']['vdd']:g} V at {corner}"}
    inputs["mismatch_page"] = mismatch_page(mismatch, smallest)

    noise_at, loop_at = rows["input_noise"].get("at", {}), rows["phase_margin"].get("at", {})
    if "cdl_we" not in noise_at or not {"c_pin", "r_re"} <= set(loop_at):
        raise DatasheetError("the input_noise row names no cdl_we, or the phase_margin row no c_pin and r_re")
    inputs["noise_params"] = {"cdl_we": noise_at["cdl_we"]}
    inputs["loop_params"] = {"c_pin": loop_at["c_pin"], "cdl_we": noise_at["cdl_we"], "r_re": loop_at["r_re"]}
    return inputs


def nice(value):
    """The least of 1, 2 and 5 times a power of ten that is at least the value."""
    power = 10 ** math.floor(math.log10(value))
    return next(step * power for step in (1, 2, 5, 10) if step * power >= value)


def draw(inputs, runs, folder):
    """Every plot of the page, written into the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows, corners = inputs["rows"], inputs["corners"]
    dc = {corner.name: runs["dc", corner.name] for corner in corners}
    startup = {corner.name: runs["startup", corner.name] for corner in corners}
    settle_ms = worst_of(inputs["values"], {"startup": rows["startup"]})["startup"][0]
    mismatch, measured = inputs["mismatch"], inputs["sweeps"]
    return [plot_potential(dc, folder / "potential.png"),
            plot_gain_error(dc, rows["gain_error"]["max"], folder / "gain_error.png"),
            plot_noise(runs["noise", "tt"], rows["input_noise"]["max"], folder / "noise.png"),
            plot_loop(runs["loop", "tt"], rows["phase_margin"]["min"], folder / "loop.png"),
            plot_startup(startup, nice(3 * settle_ms * 1e-3), folder / "startup.png"),
            plot_mismatch(mismatch["samples"], mismatch["bounds"], mismatch["limits"], folder / "mismatch.png"),
            plot_tempco(measured["tempco"], folder / "tempco.png"),
            plot_margin(measured["margin_rre"], rows["phase_margin"]["min"], folder / "margin_rre.png")]


def main():
    parser = argparse.ArgumentParser(description="write the potentiostat's datasheet and its plots")
    parser.add_argument("--out", default=str(PAGE))
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--sweeps", default=str(SWEEPS))
    parser.add_argument("--report", default=str(SIGNOFF_REPORT), help="report.json of signoff run, for the area")
    parser.add_argument("--runs", default=str(RUNS))
    args = parser.parse_args()
    out = Path(args.out)
    try:
        inputs = gather(args.values, args.netlist, args.sweeps, args.report)
        runs = run_all(inputs["corners"], inputs["netlist"], inputs["noise_params"], inputs["loop_params"], args.runs)
        check(runs, inputs["found"], inputs["corners"], inputs["loop_params"], Path(args.values).parent)
        draw(inputs, runs, out.parent / "plots")
        text = page(inputs, runs)
    except DatasheetError as error:
        sys.exit(f"gamut.datasheet: {error}")
    out.write_text(text)


if __name__ == "__main__":
    main()
