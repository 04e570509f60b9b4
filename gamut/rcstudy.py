"""Every bench once on an extraction with wire resistance, outside CI (make rc): the rows at two
corners beside the C-only figures of make extraction, and M2's source and RL's vss end at 6 and
60 uA at tt. It writes doc/rc.json, which the sizing report reads."""
import argparse
import json
import re
import subprocess
from pathlib import Path

from . import opcheck, spice

BENCHES = ["dc", "idle", "noise", "loop", "startup", "compliance", "psrr", "mismatch"]
CORNERS = "tt,ss_cold_low"
SENSORS = {"6u": 6e-6, "60u": 60e-6}
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
LOAD = "sky130_fd_pr__res_high_po_1p41"


class StudyError(RuntimeError):
    pass


def config(text):
    """The sign-off's configuration with wire resistance extracted."""
    if "parasitics" in text:
        raise StudyError("the configuration already sets parasitics")
    found, count = re.subn(r"(?m)^\[library\]$", '[library]\nparasitics = "rc"', text)
    if count != 1:
        raise StudyError("the configuration has no [library] table")
    return found


def net(node):
    """The net of an extracted node: vss__label2xt108 and vss belong to vss."""
    return node.split("__")[0]


def terminals(netlist):
    """M2's source nodes (the NMOS whose gate is re and drain g4) and RL's node on vss."""
    sources, ends = [], []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] == NFET:
            drain, gate, source = words[1:4]
            if net(gate) == "re" and net(drain) == "g4":
                sources.append(source)
        if len(words) > 4 and words[0][0] in "Xx" and words[4] == LOAD:
            ends += [node for node in words[1:3] if net(node) == "vss"]
    if not sources:
        raise StudyError("the netlist has no M2 (an NMOS from g4 with its gate on re)")
    if len(ends) != 1:
        raise StudyError(f"RL should meet vss at one node, not {len(ends)}")
    if any(net(node) != "vss" for node in sources):
        raise StudyError("an M2 source is not on vss")
    return sources, ends[0]


def probe(name, node):
    # a node that is the vss port itself is the bench's ground
    return f"echo {name} = 0" if node == "vss" else f"echo {name} = $&v(xdut.{node})"


def source_deck(netlist, sensor, sources, end):
    lines = [probe(f"m2_{index}", node) for index, node in enumerate(sources)]
    lines.append(probe("rl_end", end))
    return opcheck.op_deck(netlist, sensor).replace(".endc", "\n".join(lines) + "\n.endc")


def read_sources(log, sensor, count):
    values = opcheck.read(log, sensor) | spice.printed(log, [f"m2_{index}" for index in range(count)] + ["rl_end"])
    rises = [values[f"m2_{index}"] for index in range(count)]
    return {"m2_mean_mv": 1e3 * sum(rises) / count, "m2_max_mv": 1e3 * max(rises), "rl_end_mv": 1e3 * values["rl_end"]}


def unmeasured(text):
    """{row: reason} of the rows that the sign-off's sim printed as not measured."""
    return dict(re.findall(r"(?m)^row (\w+), not measured: (.*)$", text))


def pairs(c_only, rc, corners, missing=None):
    """[(row, where, C-only value, RC value)] of every reading at the corners, matched by row and place;
    the RC value is None for a row that the RC run named as not measured."""
    missing = missing or {}
    # a row may give two readings at one place (mean - 3 sigma and mean + 3 sigma), kept in their order
    rc_values = {}
    for record in rc:
        rc_values.setdefault((record["row"], record["where"]), []).append(record["value"])
    found = []
    for record in c_only:
        if not any(record["where"].split()[0] == corner for corner in corners):
            continue
        key = (record["row"], record["where"])
        if key not in rc_values and key[0] not in missing:
            raise StudyError(f"the RC run has no {key[0]} at {key[1]}")
        readings = rc_values.get(key, [])
        if key in rc_values and not readings:
            raise StudyError(f"the RC run has fewer readings of {key[0]} at {key[1]} than the C-only one")
        found.append([record["row"], record["where"], record["value"], readings.pop(0) if readings else None])
    if not found:
        raise StudyError(f"no reading at {', '.join(corners)}")
    return found


def run(folder, jobs):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    configuration = folder / "potentiostat.toml"
    configuration.write_text(config(spice.CONFIG.read_text()))
    command = ["signoff", "sim", str(configuration), *BENCHES, "--corner", CORNERS, "-j", str(jobs),
               "--out", str(folder / "run")]
    done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    (folder / "sim.txt").write_text(done.stdout + done.stderr)
    missing = unmeasured(done.stdout)
    # a row that the RC netlist leaves without a value is recorded as such; any other failure stops
    if done.returncode != 0 and not missing:
        raise StudyError(f"signoff sim failed (exit {done.returncode}); see {folder / 'sim.txt'}")
    netlist = (folder / "run" / "netlists" / "potentiostat.spice").read_text()
    sources, end = terminals(netlist)
    typical = spice.chosen_corners("tt")[0]
    found = {}
    for label, sensor in SENSORS.items():
        log = spice.run(folder / f"source_{label}", f"M2's source at {label}", typical,
                        source_deck(netlist, sensor, sources, end))
        found[label] = read_sources(log, sensor, len(sources))
    c_only = spice.readings(spice.ROOT / "build/extraction/layout/spec/values.csv")
    rc = spice.readings(folder / "run" / "spec" / "values.csv")
    return {"corners": CORNERS.split(","), "benches": BENCHES, "resistors": netlist.count("\nR"),
            "rows": pairs(c_only, rc, CORNERS.split(","), missing), "unmeasured": missing, "sources": found}


def main():
    parser = argparse.ArgumentParser(description="every bench once with wire resistance")
    parser.add_argument("--folder", default="build/rc")
    parser.add_argument("--out", default="doc/rc.json")
    parser.add_argument("-j", type=int, default=4)
    args = parser.parse_args()
    result = run(args.folder, args.j)
    Path(args.out).write_text(json.dumps(result, indent=1) + "\n")
    for row, where, c_value, rc_value in result["rows"]:
        print(f"{row} {where}: C-only {c_value:.5g}, RC {'no value' if rc_value is None else f'{rc_value:.5g}'}")
    for row, reason in result["unmeasured"].items():
        print(f"{row} not measured with wire resistance: {reason}")
    for key, values in result["sources"].items():
        print(f"{key}: " + ", ".join(f"{name} {value:.3f}" for name, value in values.items()))


if __name__ == "__main__":
    main()
