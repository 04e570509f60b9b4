import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from gamut import benches, spice  # noqa: E402

DECK = ROOT / "build" / "benches" / "startup.spice"
EXTRACTED = ROOT / "build" / "fault_startup" / "netlists" / "potentiostat.spice"
WORK = ROOT / "build" / "startup_study"
FILTER = "sky130_fd_pr__res_xhigh_po_0p35"
VARIANTS = ["extracted", "extracted:none", "rejoined", "rejoined:pd-na", "rejoined:na-vdd", "rejoined:none"]
BAND_MV = 10.0
NODES = ("pd", "na", "nr", "pbias")
RUNS = {"fast": "tran 10u $&fast_stop", "slow": "tran 10u $&slow_stop"}
RAMPS = {"fast": "1 us", "slow": "10 ms"}
MOMENTS = {"fast": 1e-6, "slow": 2e-3}


class StudyError(RuntimeError):
    pass


def devices(lines):
    """{name: (line index, nets, model)} of the kit devices."""
    found = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        models = [position for position, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise StudyError(f"line {index + 1} names no single kit model: {line}")
        found[fields[0]] = (index, fields[1:models[0]], fields[models[0]])
    if not found:
        raise StudyError("the netlist holds no kit device")
    return found


def x_of(net):
    # magic names an unlabelled net after a corner of it, net_<x>_<y>
    match = re.fullmatch(r"net_(\d+)_(\d+)_n?\d+_\d+", net)
    if not match:
        raise StudyError(f"net {net} carries no position in its name")
    return float(f"{match[1]}.{match[2]}")


def chain(found):
    """The filter segments by their node other than vss, the chain's nodes from pd to pbias, and
    the names of the tree's nodes and of M1 and MB."""
    ends = {}
    for name, (_, nets, model) in found.items():
        if model != FILTER:
            continue
        if len(nets) != 3 or nets[:2].count("vss") != 1:
            raise StudyError(f"{name} does not run from vss to another node: {' '.join(nets)}")
        ends.setdefault(next(net for net in nets[:2] if net != "vss"), []).append(name)
    if not ends:
        raise StudyError(f"no {FILTER} segment ends on vss; this is not the faulted extraction")

    m1 = [name for name, (_, nets, model) in found.items()
          if model.endswith("pfet_g5v0d10v5") and nets[0] == "g4" and nets[2] == "vdd"]
    if len(m1) != 1:
        raise StudyError(f"{len(m1)} p-channel devices drive g4 from vdd, not one")
    pbias = found[m1[0]][1][1]
    outer = [net for net, names in ends.items() if len(names) == 1]
    if len(outer) != 2 or pbias not in outer or any(len(names) > 2 for names in ends.values()):
        raise StudyError("the filter segments do not form one chain from pbias")
    pd = next(net for net in outer if net != pbias)
    # pd lies at the right end of the filter, so the chain follows falling x
    middle = sorted((net for net in ends if net not in outer), key=x_of, reverse=True)

    mb = [name for name, (_, nets, model) in found.items() if model.endswith("nfet_g5v0d10v5") and nets[0] == pd]
    if len(mb) != 1:
        raise StudyError(f"{len(mb)} n-channel devices drain into pd, not one")
    named = {"pd": pd, "na": found[mb[0]][1][1], "nr": found[mb[0]][1][2], "pbias": pbias, "vdd": "vdd", "vss": "vss"}
    return ends, [pd, *middle, pbias], named, m1[0], mb[0]


def rewire(lines, index, position, node):
    fields = lines[index].split()
    fields[position] = node
    lines[index] = " ".join(fields)


def variant(text, spec):
    """A variant 'base' or 'base:caps' of the extracted netlist. The base is extracted, or rejoined
    with each filter joint on its own node in place of vss. caps is none, or the wiring
    capacitors kept, by node pair (pd-na+na-vdd); all are kept without it. 0 V probes are placed
    on M1's source, MB's drain, the pd segment's vss end and the pd-na capacitor, where these
    are left. Returns the netlist, the node names and the probe names."""
    base, _, caps = spec.partition(":")
    if base not in ("extracted", "rejoined"):
        raise StudyError(f"no variant {spec}; the bases are extracted and rejoined")
    lines = text.splitlines()
    found = devices(lines)
    ends, nodes, named, m1, mb = chain(found)
    probes = ["vstudy_m1 vdd study_m1 0", f"vstudy_mb {named['pd']} study_mb 0"]
    rewire(lines, found[m1][0], 3, "study_m1")
    rewire(lines, found[mb][0], 1, "study_mb")

    for position, net in enumerate(nodes):
        for order, segment in enumerate(ends[net]):
            index, nets, _ = found[segment]
            if base == "rejoined":
                # the chain's segments k and k + 1 share joint k
                rewire(lines, index, 1 + nets.index("vss"), f"study_joint{max(position + order, 1)}")
            elif position == 0:
                rewire(lines, index, 1 + nets.index("vss"), "study_leg")
                probes.append("vstudy_leg study_leg vss 0")

    pairs = []
    for pair in caps.split("+") if caps not in ("", "none") else []:
        first, _, second = pair.partition("-")
        if first not in named or second not in named:
            raise StudyError(f"no node pair {pair}; the nodes are {', '.join(NODES)}, vdd and vss")
        pairs.append({named[first], named[second]})
    kept, seen = [], []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "cC":
            if len(fields) < 4:
                raise StudyError(f"a capacitor line without two nodes and a value: {line}")
            if caps and set(fields[1:3]) not in pairs:
                continue
            seen.append(set(fields[1:3]))
            if set(fields[1:3]) == {named["pd"], named["na"]}:
                line = " ".join([fields[0], *("study_cap" if net == named["pd"] else net for net in fields[1:3]),
                                 *fields[3:]])
                probes.append(f"vstudy_cap {named['pd']} study_cap 0")
        kept.append(line)
    missing = [pair for pair in pairs if pair not in seen]
    if missing:
        raise StudyError(f"no wiring capacitor between {' and '.join(sorted(missing[0]))}")

    closing = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if len(closing) != 1:
        raise StudyError(f"the netlist has {len(closing)} .ends lines, not one")
    kept[closing[0]:closing[0]] = probes
    names = [probe.split()[0][len("vstudy_"):] for probe in probes]
    if len(set(names)) != len(names):
        raise StudyError("a probe is placed twice; the netlist has two pd segments or pd-na capacitors")
    return "\n".join(kept) + "\n", named, names


def deck(text, named, currents):
    """The start-up deck with the tree's nodes and the probe currents printed at the operating
    point and at one moment of each ramp, and each ramp's settling time and final error printed
    whether it settles or not."""
    lines = text.splitlines()
    for needle in ["op", *RUNS.values(), "* figures end"]:
        if sum(line.strip() == needle for line in lines) != 1:
            raise StudyError(f"the start-up deck does not hold exactly one line '{needle}'")

    def measured(run):
        at = f"at={MOMENTS[run]:g}"
        return ([f"meas tran study_{run}_{node}_v find v(xdut.{named[node]}) {at}" for node in NODES]
                + [f"meas tran study_{run}_{name}_i find i(v.xdut.vstudy_{name}) {at}" for name in currents])

    point = ([f"let study_op_{node}_v = v(xdut.{named[node]})" for node in NODES]
             + [f"let study_op_{name}_i = i(v.xdut.vstudy_{name})" for name in currents])
    point.append("print " + " ".join(line.split()[1] for line in point))
    ramps = ["let study_fast_ms = 1e3 * settle_pts[0]", "let study_slow_ms = 1e3 * settle_pts[1]",
             "let study_fast_off_mv = 1e3 * left_pts[0]", "let study_slow_off_mv = 1e3 * left_pts[1]",
             "let study_vre_mv = 1e3 * vre_op",
             "print study_fast_ms study_slow_ms study_fast_off_mv study_slow_off_mv study_vre_mv"]
    out = []
    for line in lines:
        out.append(line)
        if line.strip() == "op":
            out += point
        for run, command in RUNS.items():
            if line.strip() == command:
                out += measured(run)
        if line.strip() == "* figures end":
            out += ramps
    return "\n".join(out) + "\n"


def figure_names(currents):
    return ([f"study_{moment}_{node}_v" for moment in ("op", *RUNS) for node in NODES]
            + [f"study_{moment}_{name}_i" for moment in ("op", *RUNS) for name in currents]
            + [f"study_{run}_{figure}" for run in RUNS for figure in ("ms", "off_mv")] + ["study_vre_mv"])


def run(netlist, corner, spec, work):
    folder = Path(work) / corner.name / spec.replace(":", "_").replace("+", "_")
    folder.mkdir(parents=True, exist_ok=True)
    text, named, currents = variant(Path(netlist).read_text(), spec)
    (folder / "cells.spice").write_text(text)
    (folder / "startup.spice").write_text(deck(DECK.read_text(), named, currents))
    log = benches.plain_run(folder / "startup.spice", corner, folder / "run", cell_netlist=folder / "cells.spice")
    return benches.figures(log, figure_names(currents)), currents


def report(corner, spec, values, currents):
    ramps = []
    for run, ramp in RAMPS.items():
        off = values[f"study_{run}_off_mv"]
        settled = f"{values[f'study_{run}_ms']:.2f} ms" if off <= BAND_MV else f"stays {off:.1f} mV off"
        ramps.append(f"{ramp} {settled}")
    lines = [f"{corner} {spec}: {', '.join(ramps)}, V(RE) op {values['study_vre_mv']:.1f} mV"]
    for moment in ("op", *RUNS):
        label = "op" if moment == "op" else f"{MOMENTS[moment]:g} s into the {RAMPS[moment]} ramp"
        voltages = " ".join(f"{node} {values[f'study_{moment}_{node}_v']:.3f} V" for node in NODES)
        amps = " ".join(f"{name} {values[f'study_{moment}_{name}_i']:.3g} A" for name in currents)
        lines.append(f"    {label}: {voltages}; {amps}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the start-up bench on variants of the faulted extraction")
    parser.add_argument("netlist", nargs="?", default=EXTRACTED)
    parser.add_argument("--corner", default="tt,ss_cold_low,ff_hot_high")
    parser.add_argument("--variant", nargs="+", default=VARIANTS)
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--work", default=WORK)
    args = parser.parse_args(argv)

    corners = {corner.name: corner for corner in spice.corners()}
    unknown = [name for name in args.corner.split(",") if name not in corners]
    if unknown:
        raise StudyError(f"no corner {', '.join(unknown)}; the corners are {', '.join(corners)}")
    for path in (Path(args.netlist), DECK):
        if not path.is_file():
            raise StudyError(f"no file {path}")
    jobs = [(corners[name], spec) for name in args.corner.split(",") for spec in args.variant]
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda job: run(args.netlist, *job, args.work), jobs))
    for (corner, spec), (values, currents) in zip(jobs, results):
        print(report(corner.name, spec, values, currents))


if __name__ == "__main__":
    try:
        main()
    except (StudyError, benches.BenchError, spice.SpiceError) as error:
        sys.exit(f"study: {error}")
