import json
import math
import re
from pathlib import Path

from .. import extraction, mc, spice
from . import (CROSSINGS_PAGE, DECKS, MISMATCH_PAGE, README, SIGNOFF_REPORT, SWEEPS, VALUES, NETLIST,
               DatasheetError, number, read_text)

STRETCH_SHOWN = ("area", "psrr", "potential", "compliance")
AREA_FIGURE = "potentiostat.area_um2"
# the sweeps' own slope against a least-squares fit of their points
SLOPE_AGREEMENT = 0.005


def readings(path):
    """[(row, where, value)] of a values.csv of signoff sim."""
    try:
        return [(record["row"], record["where"], record["value"]) for record in spice.readings(path)]
    except spice.SpiceError as error:
        raise DatasheetError(f"{error} (make extraction)") from None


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
    for name in (AREA_FIGURE,):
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


def least_squares_slope(xs, ys):
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise DatasheetError("a slope over a single temperature")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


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
            slope = _number(entry["tc_uv_per_c"], f"{path}: tempco {process} tc_uv_per_c")
            fitted = least_squares_slope(temperatures, potentials) * 1e3
            if abs(slope - fitted) > SLOPE_AGREEMENT * abs(fitted):
                raise DatasheetError(f"{path}: tempco {process} gives {slope:.5g} uV/C, and its points "
                                     f"{fitted:.5g} uV/C by least squares")
            tempco[process] = {"temperature_c": temperatures, "potential_mv": potentials, "tc_uv_per_c": slope}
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
    worst = worst_of(values, {"input_noise": rows["input_noise"]})["input_noise"][1].split()[0]
    inputs["noise_corner"] = next((corner for corner in corners if corner.name == worst), None)
    if inputs["noise_corner"] is None:
        raise DatasheetError(f"the input_noise row is worst at {worst}, which is not a locked corner")
    inputs["tempco_current"] = deck_let(read_text(Path(decks) / "tempco.spice", "make benches"), "target")
    inputs["loop_params"] = {"c_pin": loop_at["c_pin"], "cdl_we": noise_at["cdl_we"], "r_re": loop_at["r_re"]}
    return inputs
