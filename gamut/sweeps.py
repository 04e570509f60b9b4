import argparse
import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import benches, spice

ROOT = spice.ROOT
DECKS = ROOT / "build" / "benches"
OUT = ROOT / "build" / "sweeps" / "sweeps.json"
COMMAND = "make sweeps"
NO_FIGURE = re.compile(r"(?m)^.*\bno figure is written\b.*$")

TEMPERATURES = (-40, -15, 10, 27, 60, 85)
PROCESSES = ("tt", "ss", "ff")
R_RE_KOHM = (1, 2, 5, 10, 20, 30, 50)
R_WE_KOHM = (10, 100)
MARGIN_CORNER = "ff_hot_high"
MARGIN_CDL_WE = "20n"
DUMMY_CORNER = "tt"


class SweepsError(RuntimeError):
    pass


def temperature_name(celsius):
    return f"vre_{'m' if celsius < 0 else ''}{abs(celsius)}_mv"


TEMPCO = ["tc_uv_per_c", "potential_mv", *map(temperature_name, TEMPERATURES)]
MARGIN = ["largest_r_re_kohm", *(f"pm_{kohm}k_deg" for kohm in R_RE_KOHM)]
DUMMY = ["iout_1g_na", "offset_na", *(f"{quantity}_{kohm}k{unit}" for kohm in R_WE_KOHM
                        for quantity, unit in (("vre", "_mv"), ("expected", "_ua"), ("iout", "_ua"), ("ratio", "")))]
FIGURES = {"tempco": TEMPCO, "margin_rre": MARGIN, "dummy_cell": DUMMY}


def jobs():
    """(bench, corner, params) of every run."""
    locked = {corner.name: corner for corner in spice.corners()}
    for name in (MARGIN_CORNER, DUMMY_CORNER):
        if name not in locked:
            raise SweepsError(f"no locked corner {name}")
    found = [("tempco", spice.Corner(process, process, 3.3, 27), {}) for process in PROCESSES]
    # the worst corner of the margin row is not the one that tolerates the least R_RE, so every corner runs
    found += [("margin_rre", corner, {"cdl_we": MARGIN_CDL_WE}) for corner in locked.values()]
    found.append(("dummy_cell", locked[DUMMY_CORNER], {}))
    return found


def run(job):
    """One deck at one corner in its own folder: (log, None), or (None, reason) where it failed to run."""
    bench, corner, params, netlist, out, decks = job
    try:
        return benches.plain_run(Path(decks) / f"{bench}.spice", corner, Path(out) / bench / corner.name,
                                 cell_netlist=netlist, params=params), None
    except benches.BenchError as error:
        return None, str(error)


def read(bench, corner, log):
    """{figure: value} of one run; a missing or garbled figure fails, with the deck's own reason where it gave one."""
    try:
        return benches.figures(log, FIGURES[bench])
    except benches.BenchError as error:
        echo = NO_FIGURE.search(log)
        raise SweepsError(f"{bench} at {corner}: {echo[0].strip() if echo else error}") from None


def tempco_entry(values):
    return {"temperature_c": list(TEMPERATURES),
            "potential_mv": [values[temperature_name(celsius)] for celsius in TEMPERATURES],
            "tc_uv_per_c": values["tc_uv_per_c"]}


def margin_entry(values):
    return {"corner": MARGIN_CORNER, "cdl_we": MARGIN_CDL_WE, "r_re_kohm": list(R_RE_KOHM),
            "pm_deg": [values[f"pm_{kohm}k_deg"] for kohm in R_RE_KOHM],
            "largest_r_re_kohm": values["largest_r_re_kohm"]}


def dummy_entry(values):
    points = [{"r_we_kohm": kohm, "vre_mv": values[f"vre_{kohm}k_mv"], "expected_ua": values[f"expected_{kohm}k_ua"],
               "iout_ua": values[f"iout_{kohm}k_ua"], "ratio": values[f"ratio_{kohm}k"]} for kohm in R_WE_KOHM]
    return {"corner": DUMMY_CORNER, "points": points, "iout_1g_na": values["iout_1g_na"], "offset_na": values["offset_na"]}


def collect(logs, netlist):
    """The JSON of the sweeps from {(bench, corner name): log} of every run."""
    values = {key: read(*key, log) for key, log in logs.items()}
    return {"command": COMMAND, "netlist": str(netlist),
            "tempco": {process: tempco_entry(values["tempco", process]) for process in PROCESSES},
            "margin_rre": margin_entry(values["margin_rre", MARGIN_CORNER])
            | {"largest_by_corner": {corner: found["largest_r_re_kohm"]
                                     for (bench, corner), found in values.items() if bench == "margin_rre"}},
            "dummy_cell": dummy_entry(values["dummy_cell", DUMMY_CORNER])}


def sweep(netlist, runs, decks=DECKS, workers=None):
    if not Path(netlist).is_file():
        raise SweepsError(f"no netlist {netlist}; make extraction writes the layout's")
    found = jobs()
    work = [(bench, corner, params, str(Path(netlist).resolve()), str(runs), str(decks)) for bench, corner, params in found]
    with ProcessPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        done = list(pool.map(run, work))
    if failures := [reason for _, reason in done if reason]:
        raise SweepsError(f"{len(failures)} runs failed to run:\n" + "\n".join(failures))
    return collect({(bench, corner.name): log for (bench, corner, _), (log, _) in zip(found, done)}, netlist)


def main():
    parser = argparse.ArgumentParser(description="the reported benches: tempco, margin against R_RE, dummy cell")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args()
    out = Path(args.out)
    try:
        result = sweep(args.netlist, out.parent / "runs")
    except SweepsError as error:
        sys.exit(f"gamut.sweeps: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    for process, entry in result["tempco"].items():
        print(f"tempco {process}: {entry['tc_uv_per_c']:.4g} uV/C, " + ", ".join(
            f"{celsius} C {value:.4g} mV" for celsius, value in zip(entry["temperature_c"], entry["potential_mv"])))
    margin = result["margin_rre"]
    print(f"margin_rre {margin['corner']} C_WE {margin['cdl_we']}: " + ", ".join(
        f"{kohm}k {value:.4g} deg" for kohm, value in zip(margin["r_re_kohm"], margin["pm_deg"]))
        + f"; largest R_RE {margin['largest_r_re_kohm']:.4g} kOhm")
    for point in result["dummy_cell"]["points"]:
        print(f"dummy_cell {point['r_we_kohm']}k: V(RE) {point['vre_mv']:.4g} mV, expected {point['expected_ua']:.4g} uA, "
              f"iout {point['iout_ua']:.4g} uA, ratio {point['ratio']:.5g}")
    dummy = result["dummy_cell"]
    print(f"dummy_cell 1 GOhm: iout {dummy['iout_1g_na']:.4g} nA, the block's own offset (iout - V(RE) / R_WE) "
          f"{dummy['offset_na']:.4g} nA; wrote {out}")


if __name__ == "__main__":
    main()
