"""What loads the loop node g4: each device's capacitance there at 60 uA, and the node's whole
capacitance from an AC run with RE held at AC ground, on the schematic or an extracted netlist.

The potentiostat's subcircuit is flattened one level into the deck, so that g4 is a node of the
deck and the devices on it can be read by their operating-point parameters. A device is placed by
its terminals: M2 (drain g4, gate re), M4 (gate g4, source ce), MCC (gate g4, drain and source on
vss) and Mc1, M1's cascode (drain g4, gate vcp). The sizing's model of the crossover at 60 uA,
gm2 x follower x divider / (2 pi C_g4), is evaluated with the simulated gm2, follower gain and
C_g4 beside it.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

from . import spice

ROOT = spice.ROOT
CELL_MODEL = ROOT / "models" / "three_electrode_cell.spice"
SENSOR = 60e-6
FREQUENCY = 500e3
ROLES = {"M2": lambda d, g, s: g == "re" and "g4" in (d, s), "M4": lambda d, g, s: g == "g4" and {d, s} == {"in", "ce"},
         "MCC": lambda d, g, s: g == "g4" and d == s == "vss", "Mc1": lambda d, g, s: g == "vcp" and "g4" in (d, s)}
PORTS = ["vdd", "vss", "re", "ce", "iout", "vout"]
SOURCE_SIDE = {"cdd": "css", "capbd": "capbs", "cgdo": "cgso"}


class StudyError(RuntimeError):
    pass


def flatten(text, top="potentiostat"):
    """The netlist with the top subcircuit's body lifted to the deck's level, ports as node names,
    and the devices on g4 as {role: [(instance, model)]}."""
    match = re.search(rf"(?ims)^\.subckt\s+{top}\s+([^\n]*)\n(.*?)^\.ends[^\n]*", text)
    if not match:
        raise StudyError(f"the netlist has no subcircuit {top}")
    ports = match[1].split()
    if ports[:len(PORTS)] != PORTS:
        raise StudyError(f"{top} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    body = re.sub(r"\n\+", " ", match[2])
    rest = text[:match.start()] + text[match.end():]
    devices = {role: [] for role in ROLES}
    kept = []
    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kept.append(line)
        if words[0][0] in "xX" and len(words) > 5 and "fet" in words[5]:
            drain, gate, source = words[1:4]
            for role, test in ROLES.items():
                if test(drain, gate, source):
                    # the g4 side of a channel is its drain or its source, as extraction drew it
                    side = "d" if drain == "g4" else "s"
                    devices[role].append((words[0].lower(), words[5], side))
    missing = [role for role, found in devices.items() if not found]
    if missing:
        raise StudyError(f"no device of {', '.join(missing)} on g4")
    return rest + "\n" + "\n".join(kept), devices


def deck(text, devices, sensor=SENSOR, frequency=FREQUENCY):
    """The deck at one sensor current; g4 is injected with 1 A of AC while RE is held at AC ground."""
    lines = [text, f".include {CELL_MODEL}", "vvss vss 0 0", "vsupply vdd 0 {vdd}", "viout iout vout 0",
             "xcell ce re we three_electrode_cell cdl_we=200n r_we=100k r_ce=2k r_s1=200 r_s2=200 r_re=5k noisy=1",
             "vwe we 0 0", "cre re 0 10p", "cce ce 0 10p",
             # 1 F holds RE still at every frequency of the AC run and does nothing at dc
             "chold re 0 1", "iinject 0 g4 dc 0 ac 1",
             ".control", "set num_threads=1", "let pass = 0", "let rnew = 0", "op",
             "while pass < 4", f"  let rnew = v(xcell.working) / {sensor:g}", "  alter r.xcell.rwe = $&rnew",
             "  op", "  let pass = pass + 1", "end",
             "let sensor_ua = 1e6 * i(vwe)", "print sensor_ua", "let vgs4 = v(g4) - v(ce)", "print vgs4",
             "let vg4 = v(g4)", "print vg4"]
    for role, found in devices.items():
        terms = {"M2": ("cdd", "capbd", "cgdo", "gm"), "M4": ("cgg", "cgs", "gm"), "MCC": ("cgg",),
                 "Mc1": ("cdd", "capbd", "cgdo")}[role]
        for term in terms:
            parts = [f"@m.{name}.m{model}[{SOURCE_SIDE.get(term, term) if side == 's' else term}]"
                     for name, model, side in found]
            lines.append(f"let {role.lower()}_{term} = " + " + ".join(parts))
            lines.append(f"print {role.lower()}_{term}")
    lines += [f"ac lin 1 {frequency:g} {frequency:g}", "let y = 1 / v(g4)",
              "let c_ac = real(imag(y) / (2 * pi * real(frequency)))", "print c_ac",
              "let g_ac = real(y)", "print g_ac",
              "let follower = real(v(ce) / v(g4))", "print follower", ".endc"]
    return "\n".join(lines)


NAMES = ["sensor_ua", "m2_cdd", "m2_capbd", "m2_cgdo", "m2_gm", "m4_cgg", "m4_cgs", "m4_gm", "mcc_cgg", "mc1_cdd",
         "mc1_capbd", "mc1_cgdo", "c_ac", "g_ac", "follower", "vgs4", "vg4"]


def study(netlist, folder, corner_name="tt"):
    corners = {corner.name: corner for corner in spice.corners()}
    text, devices = flatten(Path(netlist).read_text())
    try:
        log = spice.run(folder, f"g4 study at {corner_name}", corners[corner_name], deck(text, devices))
        values = spice.printed(log, NAMES)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    if abs(values["sensor_ua"] * 1e-6 / SENSOR - 1) > 0.01:
        raise StudyError(f"the sensor current is {values['sensor_ua']:.3g} uA, not {SENSOR * 1e6:g} uA")
    follower = values["follower"]
    parts = {"MCC": values["mcc_cgg"],
             # the follower's source moves with its gate, so its gate-source part is partly bootstrapped
             "M4": values["m4_cgg"] + values["m4_cgs"] * follower,
             # the drain's intrinsic part, its junction and its gate-drain overlap
             "M2": values["m2_cdd"] + values["m2_capbd"] + values["m2_cgdo"],
             "Mc1": values["mc1_cdd"] + values["mc1_capbd"] + values["mc1_cgdo"]}
    wiring = wiring_capacitance(Path(netlist).read_text())
    divider = 0.5
    crossover = values["m2_gm"] * follower * divider / (2 * math.pi * values["c_ac"])
    return {"devices": parts, "wiring": wiring, "sum": sum(parts.values()) + wiring, "c_ac": values["c_ac"],
            "g_ac": values["g_ac"], "gm2": values["m2_gm"], "follower": follower, "crossover_hz": crossover,
            "vgs4": values["vgs4"], "vg4": values["vg4"]}


def wiring_capacitance(text):
    """The sum of the capacitors of an extracted netlist that touch g4; a schematic has none."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and "g4" in words[1:3]:
            total += spice_number(words[3])
    return total


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)\w*", word)
    if not match:
        raise StudyError(f"{word!r} is not a capacitance")
    return float(match[1]) * scale.get(match[2].lower(), 1.0)


def main():
    parser = argparse.ArgumentParser(description="the capacitance on the loop node g4")
    parser.add_argument("--schematic", default=str(ROOT / "build" / "netlist" / "potentiostat.spice"))
    parser.add_argument("--layout", default=str(ROOT / "build" / "extraction" / "layout" / "netlists" / "potentiostat.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "sizing" / "g4.json"))
    args = parser.parse_args()
    found = {}
    try:
        for name in ("schematic", "layout"):
            path = getattr(args, name)
            found[name] = study(path, Path(args.out).parent / "g4" / name)
    except (StudyError, OSError) as error:
        sys.exit(f"gamut.loopstudy: {error}")
    Path(args.out).write_text(json.dumps(found, indent=1) + "\n")
    print(json.dumps(found, indent=1))


if __name__ == "__main__":
    main()
