import argparse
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
PAIRS = {"pd-na": ("pd", "na"), "vdd-na": ("vdd", "na")}
PROBES = {"pd-na": "pdna", "vdd-na": "vddna"}
VARIANTS = ["extracted", "none", *PAIRS]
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


def filter_end(found, pbias):
    """The far end of the filter RF, walked segment by segment from pbias."""
    segments = {name: nets[:2] for name, (_, nets, model) in found.items() if model == FILTER}
    if not segments:
        raise StudyError(f"the netlist holds no {FILTER} segment of RF")
    shorted = sorted(name for name, ends in segments.items() if "vss" in ends)
    if shorted:
        raise StudyError(f"RF segments {', '.join(shorted)} end on vss; this netlist still carries the "
                         "short of the fault's earlier layout")

    touching = {}
    for name, ends in segments.items():
        if ends[0] == ends[1]:
            raise StudyError(f"RF segment {name} has both ends on {ends[0]}")
        for net in ends:
            touching.setdefault(net, []).append(name)
    if len(touching.get(pbias, [])) != 1:
        raise StudyError(f"{len(touching.get(pbias, []))} RF segments end on pbias ({pbias}), not one")

    net, walked = pbias, set()
    while True:
        onward = [name for name in touching[net] if name not in walked]
        if not onward:
            break
        if len(onward) > 1:
            raise StudyError(f"RF branches at {net} into {', '.join(sorted(onward))}")
        walked.add(onward[0])
        first, second = segments[onward[0]]
        net = second if first == net else first
    if walked != set(segments):
        raise StudyError(f"RF segments {', '.join(sorted(set(segments) - walked))} lie off the chain from pbias")
    return net


def tree(found):
    """The tree's node names, found from M1, the filter RF and MB, with the names of M1 and MB."""
    def matching(kind, test):
        return [name for name, (_, nets, model) in found.items()
                if model == f"sky130_fd_pr__{kind}_g5v0d10v5" and len(nets) == 4 and test(*nets)]

    m1 = matching("pfet", lambda drain, gate, source, body: drain == "g4" and source == "vdd")
    if len(m1) != 1:
        raise StudyError(f"{len(m1)} p-channel devices drive g4 from vdd, not one")
    pbias = found[m1[0]][1][1]
    pd = filter_end(found, pbias)

    mb = matching("nfet", lambda drain, gate, source, body: drain == pd)
    if len(mb) != 1:
        raise StudyError(f"{len(mb)} n-channel devices drain into the end of RF ({pd}), not one")
    if not matching("pfet", lambda drain, gate, source, body: drain == gate == pd and source == "vdd"):
        raise StudyError(f"no diode-connected p-channel device sits on the end of RF ({pd})")
    named = {"pd": pd, "na": found[mb[0]][1][1], "nr": found[mb[0]][1][2], "pbias": pbias, "vdd": "vdd", "vss": "vss"}
    if len(set(named.values())) != len(named):
        raise StudyError(f"the tree's nodes are not distinct: {named}")
    return named, m1[0], mb[0]


def rewire(lines, index, position, node):
    fields = lines[index].split()
    fields[position] = node
    lines[index] = " ".join(fields)


def variant(text, spec):
    """The extracted netlist with all its wiring capacitors (extracted), none of them (none), or
    only those between one node pair (pd-na, vdd-na). 0 V probes are placed on M1's source, MB's
    drain and the kept pd-na and vdd-na capacitors. Returns the netlist, the node names and the
    probe names."""
    if spec not in VARIANTS:
        raise StudyError(f"no variant {spec}; the variants are {', '.join(VARIANTS)}")
    lines = text.splitlines()
    found = devices(lines)
    named, m1, mb = tree(found)
    probes = ["vstudy_m1 vdd study_m1 0", f"vstudy_mb {named['pd']} study_mb 0"]
    rewire(lines, found[m1][0], 3, "study_m1")
    rewire(lines, found[mb][0], 1, "study_mb")

    nets = {pair: {named[first], named[second]} for pair, (first, second) in PAIRS.items()}
    kept, seen = [], set()
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "cC":
            if len(fields) < 4:
                raise StudyError(f"a capacitor line without two nodes and a value: {line}")
            pair = next((pair for pair, ends in nets.items() if set(fields[1:3]) == ends), None)
            if spec == "none" or (spec in PAIRS and pair != spec):
                continue
            if pair:
                # the probe goes on the end away from na
                far = named[PAIRS[pair][0]]
                line = " ".join([fields[0], *(f"study_{PROBES[pair]}" if net == far else net for net in fields[1:3]),
                                 *fields[3:]])
                seen.add(pair)
        kept.append(line)
    probes += [f"vstudy_{PROBES[pair]} {named[PAIRS[pair][0]]} study_{PROBES[pair]} 0"
               for pair in PAIRS if pair in seen]
    wanted = {"extracted": set(PAIRS), "none": set()}.get(spec, {spec})
    for pair in sorted(wanted - seen):
        first, second = PAIRS[pair]
        raise StudyError(f"no wiring capacitor between {first} ({named[first]}) and {second} ({named[second]})")

    closing = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if len(closing) != 1:
        raise StudyError(f"the netlist has {len(closing)} .ends lines, not one")
    kept[closing[0]:closing[0]] = probes
    return "\n".join(kept) + "\n", named, [probe.split()[0][len("vstudy_"):] for probe in probes]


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
    folder = Path(work) / corner.name / spec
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
    parser.add_argument("-j", type=int, default=3)
    parser.add_argument("--work", default=WORK)
    args = parser.parse_args(argv)

    try:
        chosen = spice.chosen_corners(args.corner)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    for path in (Path(args.netlist), DECK):
        if not path.is_file():
            raise StudyError(f"no file {path}")
    # every variant is built before any run, so a bad netlist fails at once
    text = Path(args.netlist).read_text()
    for spec in args.variant:
        variant(text, spec)

    jobs = [(corner, spec) for corner in chosen for spec in args.variant]
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda job: run(args.netlist, *job, args.work), jobs))
    for (corner, spec), (values, currents) in zip(jobs, results):
        print(report(corner.name, spec, values, currents))


if __name__ == "__main__":
    try:
        main()
    except (StudyError, benches.BenchError, spice.SpiceError) as error:
        sys.exit(f"study: {error}")
