# the study of attempt 2 on the supply rejection; it edits the schematic netlist of the design
# before that attempt (commit 6640c0f), where M1 drives g4 and vcas comes from two diodes
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from gamut import benches, spice  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "potentiostat.spice"
DECK = ROOT / "build" / "benches" / "psrr.spice"
WORK = ROOT / "build" / "psrr_levers"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
# the sensor current must sit within this fraction of the bench's target, as in every bench
ON_TARGET = 0.01

OPERATING = {"isense": "i(vwe)", "vdd": "v(vdd)", "g4": "v(xdut.g4)", "pbias": "v(xdut.pbias)",
             "na": "v(xdut.x1.na)", "vcas": "v(xdut.vcas)", "iin": "i(v.xdut.vprobe_m1)",
             "ims14": "i(v.xdut.x1.vprobe_ms14)"}
PHASORS = {"out": "i(viout)", "cell": "i(vwe)", "re": "v(re) - v(we)", "m1": "i(v.xdut.vprobe_m1)"}


class StudyError(RuntimeError):
    pass


def device_line(lines, name):
    """The index of the one instance line `name`; its continuation lines are joined onto it."""
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise StudyError(f"the netlist holds {len(found)} instances {name}, not one")
    at = found[0]
    end = at + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    lines[at:end] = [" ".join([lines[at]] + [line[1:] for line in lines[at + 1:end]])]
    if len(lines[at].split()) < 6 or not lines[at].split()[5].startswith("sky130_fd_pr__"):
        raise StudyError(f"{name} is not a four-terminal kit device: {lines[at]}")
    return at


def edit(text, name, change):
    """The netlist with the line of `name` replaced by change(fields), a list of lines."""
    lines = text.splitlines()
    at = device_line(lines, name)
    lines[at:at + 1] = change(lines[at].split())
    return "\n".join(lines) + "\n"


def probed(text):
    """Zero-volt sources in series with the drains of M1 and of the start-up device MS14."""
    for name, probe in (("XM1", "vprobe_m1"), ("XMS14", "vprobe_ms14")):
        def change(fields, probe=probe):
            drain = fields[1]
            return [" ".join([fields[0], f"{probe}_n"] + fields[2:]), f"{probe} {probe}_n {drain} 0"]
        text = edit(text, name, change)
    return text


def hold_drain(text, name, vsd, tag):
    """The device's drain held at a fixed voltage below its source, and its current copied into the old drain."""
    def change(fields):
        drain, source = fields[1], fields[3]
        return [" ".join([fields[0], f"{tag}_n"] + fields[2:]), f"e{tag} {tag}_x 0 {source} 0 1",
                f"v{tag} {tag}_x {tag}_n {vsd:.9g}", f"f{tag} {source} {drain} v{tag} -1"]
    return edit(text, name, change)


def hold_gate(text, name, vsg, tag):
    """The device's gate held at a fixed voltage below vdd."""
    def change(fields):
        return [" ".join(fields[:2] + [f"{tag}_g"] + fields[3:]), f"e{tag} {tag}_x 0 vdd 0 1",
                f"v{tag} {tag}_x {tag}_g {vsg:.9g}"]
    return edit(text, name, change)


def as_current(text, name, current, tag):
    """The device replaced by its dc drain current, so it carries no signal."""
    return edit(text, name, lambda fields: [f"i{tag} {fields[1]} {fields[3]} {current:.9g}"])


def device(name, nets, model, width, length, units=1):
    return f"{name} {nets} {model} L={length} W={width} nf=1 mult={units} m={units}"


def resized(fields, width, length):
    line = " ".join(fields)
    for key, value in (("W", width), ("L", length)):
        line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
        if count != 1:
            raise StudyError(f"{fields[0]} gives {key} {count} times, not once")
    return line


def lever(text):
    """Mc1 on M1's drain, biased from its own diode, and the wide-swing output mirror: Mc3 under M3 and
    vcas from one replica diode in place of MPB1 and MPB2."""
    text = edit(text, "XM1", lambda f: [" ".join(f[:1] + ["d1"] + f[2:]),
                                         device("XMC1", f"{f[1]} vcp d1 vdd", PFET, 20, 5)])
    text = edit(text, "XMCB", lambda f: [" ".join(f), device("XMPC", "vcp vcp vdd vdd", PFET, 1.5, 20),
                                          device("XMCN", "vcp nr vss vss", NFET, 7.5, 4)])
    text = edit(text, "XMPB2", lambda f: [])
    text = edit(text, "XMPB1", lambda f: [resized(f[:1] + ["vcas", "vcas"] + f[3:], 1, 16)])
    text = edit(text, "XM3", lambda f: [" ".join(f[:1] + ["m3d"] + f[2:]),
                                        device("XMc3", "in vcas m3d vdd", PFET, 23, 3, units=10)])
    ports = [(r"(?m)^(\.subckt bias_tree .*)$", r"\1 vcp"), (r"(?m)^(x1 .*) bias_tree$", r"\1 vcp bias_tree")]
    for pattern, replacement in ports:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise StudyError(f"the netlist holds {count} lines that match {pattern}, not one")
    return text


def deck(text):
    """The psrr deck with the operating point printed before its ac analysis and the phasors after it."""
    lines = text.splitlines()
    analyses = [index for index, line in enumerate(lines) if line.split()[:1] == ["ac"]]
    if len(analyses) != 1:
        raise StudyError(f"the psrr deck holds {len(analyses)} ac analyses, not one")
    targets = re.findall(r"(?m)^\s*let\s+target\s*=\s*(\S+)\s*$", text)
    if len(targets) != 1:
        raise StudyError(f"the psrr deck sets target {len(targets)} times, not once")
    operating = [f"let op_{name} = {expression}" for name, expression in OPERATING.items()]
    operating.append("print " + " ".join(f"op_{name}" for name in OPERATING))
    phasors = []
    for name, expression in PHASORS.items():
        phasors += [f"let ac_{name}_re = real(({expression}) / v(vdd))", f"let ac_{name}_im = imag(({expression}) / v(vdd))"]
    phasors.append("print " + " ".join(line.split()[1] for line in phasors))
    at = analyses[0]
    return "\n".join(lines[:at] + operating + [lines[at]] + phasors + lines[at + 1:]) + "\n", spice.number(targets[0])


def run(netlist, corner, deck_text, target, folder):
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "psrr.spice").write_text(deck_text)
    (folder / "cells.spice").write_text(netlist)
    log = benches.plain_run(folder / "psrr.spice", corner, folder / "run", cell_netlist=folder / "cells.spice")
    names = ["psrr_db"] + [f"op_{name}" for name in OPERATING] + [f"ac_{name}_{part}" for name in PHASORS
                                                                  for part in ("re", "im")]
    values = benches.figures(log, names)
    found = {name: values[f"op_{name}"] for name in OPERATING}
    if abs(found["isense"] / target - 1) > ON_TARGET:
        raise StudyError(f"{corner.name}: the sensor current is {found['isense']:.4g} A, not within "
                         f"{ON_TARGET:.0%} of {target:g} A")
    if found["iin"] <= 0:
        raise StudyError(f"{corner.name}: M1 carries {found['iin']:.4g} A")
    found.update({name: complex(values[f"ac_{name}_re"], values[f"ac_{name}_im"]) for name in PHASORS})
    found["psrr_db"] = values["psrr_db"]
    return found


def variants():
    """{name: function of the netlist and the schematic's operating point at the corner}."""
    return {
        "schematic": lambda text, op: text,
        "M1's Vsd held": lambda text, op: hold_drain(text, "XM1", op["vdd"] - op["g4"], "hold_m1"),
        "M1's Vsg held": lambda text, op: hold_gate(text, "XM1", op["vdd"] - op["pbias"], "gate_m1"),
        "MP2's Vsd held": lambda text, op: hold_drain(text, "XMP2", op["vdd"] - op["na"], "hold_mp2"),
        "MS14 as its dc current": lambda text, op: as_current(text, "XMS14", op["ims14"], "ms14"),
        "lever": lambda text, op: lever(text),
    }


def report(name, corner, found):
    mirror = found["out"] - found["cell"]
    return (f"{name:24s} {corner:12s} psrr {found['psrr_db']:6.2f} dB  output {1e9 * abs(found['out']):6.1f}  "
            f"cell {1e9 * abs(found['cell']):6.1f}  mirror {1e9 * abs(mirror):6.1f} nA/V  "
            f"V(RE) {1e3 * abs(found['re']):.3f} mV/V  M1 {100 * abs(found['m1']) / found['iin']:.3f} %/V  "
            f"vcas {1e3 * found['vcas']:.1f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the psrr bench's supply paths on the schematic, and the lever")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--deck", default=DECK)
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--work", default=WORK)
    args = parser.parse_args(argv)
    for path in (Path(args.netlist), Path(args.deck)):
        if not path.is_file():
            raise StudyError(f"no file {path}")
    base = probed(Path(args.netlist).read_text())
    deck_text, target = deck(Path(args.deck).read_text())
    corners = spice.corners()
    edits = variants()
    # every edit is tried once before any run, so a netlist that lacks a device fails at once
    for make in edits.values():
        make(base, dict.fromkeys(OPERATING, 0.0))

    def one(job):
        name, corner, op = job
        folder = Path(args.work) / re.sub(r"\W+", "_", name).strip("_")
        return run(edits[name](base, op), corner, deck_text, target, folder)

    with ThreadPoolExecutor(max_workers=args.j) as pool:
        schematic = list(pool.map(lambda corner: run(base, corner, deck_text, target, Path(args.work) / "operating"),
                                  corners))
        points = {corner.name: found for corner, found in zip(corners, schematic)}
        jobs = [(name, corner, points[corner.name]) for name in edits for corner in corners]
        results = list(pool.map(one, jobs))
    for (name, corner, _), found in zip(jobs, results):
        print(report(name, corner.name, found))


if __name__ == "__main__":
    try:
        main()
    except (StudyError, benches.BenchError, spice.SpiceError) as error:
        sys.exit(f"levers: {error}")
