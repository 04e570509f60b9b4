"""The dc, idle and start-up benches at the crossings of the specification's ranges that the locked
corners leave out, run once on the extracted layout before the corners are closed (make crossings)."""
import argparse
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benches, spice
from .rst import grid
from .extraction import ExtractionError, margin

ROOT = spice.ROOT
DECKS = ROOT / "build" / "benches"
OUT = ROOT / "build" / "crossings"
LAYOUT_NETLIST = ROOT / "build" / "extraction" / "layout" / "netlists" / "potentiostat.spice"
PAGE = ROOT / "doc" / "crossings.rst"
COMMAND = "make crossings"
BENCHES = ("dc", "idle", "startup")
NO_FIGURE = re.compile(r"(?m)^.*\bno figure is written\b.*$")
CELL_LINE = re.compile(r"(?m)^xcell\s.*$")

# counter branch raised until R_CE + R_S1 drop 0.3 V at the full-scale 60 uA
COUNTER_DROP = 0.3
FULL_SCALE = 60e-6
R_S1 = 200
R_CE = round(COUNTER_DROP / FULL_SCALE - R_S1)


class CrossingsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    corner: spice.Corner
    about: str
    benches: tuple = BENCHES
    cell: tuple = ()

    @property
    def name(self):
        return self.corner.name


@dataclass(frozen=True)
class Reading:
    condition: str
    figure: str
    value: float | None
    note: str = ""


CONDITIONS = [
    Condition(spice.Corner("ff_hot_low", "ff", 2.7, 85, "low", "low"), "fast and hot at low supply"),
    Condition(spice.Corner("ss_cold_high", "ss", 3.6, -40, "high", "high"), "slow and cold at high supply"),
    Condition(spice.Corner("ss_res_low", "ss", 3.3, 27, "low", "low"), "the idle current's worst case"),
    Condition(spice.Corner("sf_cold", "sf", 3.3, -40), "n-channel fast, p-channel slow, cold"),
    Condition(spice.Corner("sf_hot", "sf", 3.3, 85), "n-channel fast, p-channel slow, hot"),
    Condition(spice.Corner("fs_cold", "fs", 3.3, -40), "n-channel slow, p-channel fast, cold"),
    Condition(spice.Corner("fs_hot", "fs", 3.3, 85), "n-channel slow, p-channel fast, hot"),
    Condition(spice.Corner("tt_res_high_cap_low", "tt", 3.3, 27, "high", "low"), "high R against low C"),
    Condition(spice.Corner("tt_res_low_cap_high", "tt", 3.3, 27, "low", "high"), "low R against high C"),
    Condition(spice.Corner("ss_cold_low_drop", "ss", 2.7, -40, "high", "high"),
              f"ss_cold_low with {COUNTER_DROP:g} V across R_CE + R_S1 at {FULL_SCALE * 1e6:g} uA",
              ("dc",), (("r_ce", str(R_CE)),)),
]


def limit_rows(path=spice.LIMITS, names=BENCHES):
    """{"bench.figure": row} of the locked rows of these benches, stretch rows too, in the benches' order."""
    try:
        rows = spice.spec_rows(path)
    except spice.SpiceError as error:
        raise CrossingsError(str(error)) from None
    found = {row["figure"]: row for bench in names for row in rows if row.get("figure", "").split(".")[0] == bench}
    if missing := [bench for bench in names if not any(figure.startswith(bench + ".") for figure in found)]:
        raise CrossingsError(f"{path} has no row of bench {', '.join(missing)}")
    return found


def cell_deck(deck, cell, path):
    """A copy of the deck with the cell instance's values changed; each one must be on the xcell line already."""
    text = Path(deck).read_text()
    lines = CELL_LINE.findall(text)
    if len(lines) != 1:
        raise CrossingsError(f"{deck} has {len(lines)} xcell lines, not one")
    line = lines[0]
    for key, value in cell:
        line, count = re.subn(rf"(?<=\s){re.escape(key)}=\S+", f"{key}={value}", line)
        if count != 1:
            raise CrossingsError(f"the xcell line of {deck} sets {key} {count} times, not once")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(lines[0], line, 1))
    return path


def run(job):
    """One bench at one condition in its own folder: (log, None), or (None, reason) where it failed to run."""
    condition, bench, netlist, out, decks = job
    folder = Path(out) / condition.name / bench
    deck = Path(decks) / f"{bench}.spice"
    try:
        if condition.cell:
            deck = cell_deck(deck, condition.cell, folder / deck.name)
        return benches.plain_run(deck, condition.corner, folder, cell_netlist=netlist), None
    except benches.BenchError as error:
        return None, str(error)
    except CrossingsError as error:
        return None, f"{bench} at {condition.name}: {error}"


def run_all(conditions, netlist, out=OUT, decks=DECKS, workers=None):
    """{(condition, bench): log} of every run, and the reasons of those that failed to run."""
    # the start-up runs take longest, so they are handed out first
    jobs = [(condition, bench, str(netlist), str(out), str(decks))
            for bench in sorted(BENCHES, key=lambda name: name != "startup")
            for condition in conditions if bench in condition.benches]
    with ProcessPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        done = list(pool.map(run, jobs))
    logs, failures = {}, []
    for (condition, bench, *_), (log, reason) in zip(jobs, done):
        if reason:
            failures.append(reason)
        else:
            logs[condition.name, bench] = log
    return logs, failures


def read(log, names):
    """{name: (value, note)}; a missing, repeated or garbled figure has no value, and its note gives
    the deck's own echo line where there is one."""
    echo = NO_FIGURE.search(log)
    found = {}
    for name in names:
        try:
            found[name] = (spice.printed(log, [name])[name], "")
        except spice.SpiceError as error:
            found[name] = (None, f"no figure: {echo[0].strip() if echo else error}")
    return found


def readings(conditions, logs, rows):
    found = []
    for condition in conditions:
        for bench in condition.benches:
            figures = [figure for figure in rows if figure.split(".")[0] == bench]
            values = read(logs[condition.name, bench], [figure.split(".")[1] for figure in figures])
            for figure in figures:
                value, note = values[figure.split(".")[1]]
                found.append(Reading(condition.name, figure, value, note))
    return found


def judge(reading, row):
    """(margin, status) of a reading against its row; no figure is a miss without a margin."""
    stretch = " (stretch)" if row.get("stretch") else ""
    if reading.value is None:
        return None, "missed" + stretch
    room = margin(reading.value, row)
    return room, ("met" if room >= 0 else "missed") + stretch


def worst(found, rows):
    """{row name: reading} of the least margin of each binding row; a run without its figure is the worst."""
    least = {}
    for reading in found:
        row = rows[reading.figure]
        if row.get("stretch"):
            continue
        room = judge(reading, row)[0]
        room = -math.inf if room is None else room
        if row["name"] not in least or room < least[row["name"]][1]:
            least[row["name"]] = (reading, room)
    return {name: reading for name, (reading, _) in least.items()}


def limit_text(row):
    bounds = [f"{word} {row[key]:g}" for word, key in (("at least", "min"), ("at most", "max")) if key in row]
    return ", ".join(bounds) + f" {row.get('unit', '')}".rstrip()


def result_cells(reading, row):
    room, status = judge(reading, row)
    value = reading.note if reading.value is None else f"{reading.value:.4g}"
    return [reading.condition, reading.figure, value, limit_text(row), "" if room is None else f"{room:.4g}", status]


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def page(conditions, found, rows, netlist, command=COMMAND):
    """The reStructuredText page of the study."""
    condition_rows = []
    for condition in conditions:
        corner = condition.corner
        cell = ", ".join(f"{key} = {value}" for key, value in condition.cell) or "nominal"
        condition_rows.append([condition.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.res,
                               corner.cap, cell, ", ".join(condition.benches), condition.about])
    least = worst(found, rows)
    worst_rows = [[name, *result_cells(reading, rows[reading.figure])] for name, reading in least.items()]
    missed = [name for name, reading in least.items() if judge(reading, rows[reading.figure])[1] == "missed"]
    verdict = (f"Binding rows missed at one crossing or more: {', '.join(missed)}." if missed
               else "Every binding row is met at every crossing.")
    out = ["Crossings", "=========", "",
           "The locked corners pair the slow process with the cold end, the low supply and high passives, and",
           "the fast process with the hot end, the high supply and low passives. The crossings below take the",
           "other combinations that the specification's ranges allow (supply 2.7 to 3.6 V, temperature -40 to",
           "85 C, passives low or high). The dc, idle and start-up benches were run once at each, one ngspice",
           f"run for each bench and condition, on the netlist ``{shown_path(netlist)}``.", "",
           f"This page is generated by gamut.crossings from ``{command}``. The study is run by hand outside CI,",
           "and the page is regenerated when the design changes.", "",
           "Conditions", "----------", "",
           "The crossings of supply and temperature keep the passives of the locked corner that they cross, and",
           "those of the mixed processes keep typical passives. Note that the kit's sf section makes the",
           "n-channel devices fast and the p-channel devices slow, and fs the reverse.",
           f"At ss_cold_low_drop the cell's R_CE is raised from 2 kOhm to {R_CE} Ohm, so that R_CE + R_S1 drop",
           f"{COUNTER_DROP:g} V at {FULL_SCALE * 1e6:g} uA, and only the dc bench is run.", "",
           *grid(["condition", "process", "supply (V)", "temperature (C)", "res", "cap", "cell", "benches", "about"],
                 condition_rows), "",
           "Results", "-------", "",
           "The limits are those of signoff/potentiostat.limits.toml. The margin is in the row's unit and is",
           "negative past the limit. Stretch rows are shown as stretch and gate nothing. A run that prints no",
           "figure misses every row of its bench, with the deck's own reason in place of the value.", "",
           *grid(["condition", "figure", "value", "limit", "margin", "status"],
                 [result_cells(reading, rows[reading.figure]) for reading in found]), "",
           "Worst crossing of each binding row", "----------------------------------", "",
           "A run without its figure counts as the worst. " + verdict, "",
           *grid(["row", "condition", "figure", "value", "limit", "margin", "status"], worst_rows)]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="the dc, idle and start-up benches at the crossings")
    parser.add_argument("--netlist", default=str(LAYOUT_NETLIST))
    parser.add_argument("--out", default=str(PAGE))
    parser.add_argument("--runs", default=str(OUT))
    args = parser.parse_args()
    netlist = Path(args.netlist).resolve()
    try:
        if not netlist.is_file():
            raise CrossingsError(f"no netlist {netlist}; make extraction writes the layout's")
        rows = limit_rows()
        logs, failures = run_all(CONDITIONS, netlist, args.runs)
        if failures:
            raise CrossingsError(f"{len(failures)} runs failed to run:\n" + "\n".join(failures))
        found = readings(CONDITIONS, logs, rows)
        text = page(CONDITIONS, found, rows, netlist)
    except (CrossingsError, ExtractionError) as error:
        sys.exit(f"gamut.crossings: {error}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    missed = [result_cells(reading, rows[reading.figure]) for reading in found
              if judge(reading, rows[reading.figure])[1].startswith("missed")]
    for cells in missed:
        print("missed: " + " | ".join(cell for cell in cells if cell))
    binding = sum(not cells[-1].endswith("(stretch)") for cells in missed)
    print(f"{len(logs)} runs, {binding} binding and {len(missed) - binding} stretch rows missed; wrote {args.out}")


if __name__ == "__main__":
    main()
