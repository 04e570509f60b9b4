import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from gamut import benches, spice  # noqa: E402

DECK = ROOT / "build" / "benches" / "psrr.spice"
EXTRACTED = ROOT / "build" / "extraction" / "layout" / "netlists" / "potentiostat.spice"
WORK = ROOT / "build" / "psrr_study"
CORNERS = "tt,ss_cold_low"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
# the sensor current must sit within this fraction of the bench's target, as in every bench
ON_TARGET = 0.01
OPERATING = ("isense", "rwe", "vcas")
PHASORS = ("supply", "out", "cell", "re", "vsd5")


class StudyError(RuntimeError):
    pass


def number(word):
    try:
        return spice.number(word)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None


def pfets(text):
    """(drain, gate, source) of every p-channel kit device of the netlist."""
    found = []
    for index, line in enumerate(text.splitlines()):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        models = [position for position, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise StudyError(f"line {index + 1} names no single kit model: {line}")
        if fields[models[0]] == PFET:
            if models[0] != 5:
                raise StudyError(f"line {index + 1} is a p-channel device without four nets: {line}")
            found.append(tuple(fields[1:4]))
    if not found:
        raise StudyError(f"the netlist holds no {PFET}")
    return found


def mirror_nodes(text):
    """The output mirror's nets, found from its devices: M3's diode (in), the node between M5 and
    Mc5 (mid) and Mc5's gate (vcas)."""
    devices = pfets(text)
    cascode = {(gate, source) for drain, gate, source in devices if drain == "iout"}
    if len(cascode) != 1:
        raise StudyError(f"{len(cascode)} gate and source pairs among the p-channel devices that drain into "
                         "iout, not one (Mc5)")
    vcas, mid = cascode.pop()
    if mid == "vdd":
        raise StudyError("the device that drains into iout has its source on vdd, so no cascode sits on M5")

    gates = {gate for drain, gate, source in devices if drain == mid and source == "vdd"}
    if len(gates) != 1:
        raise StudyError(f"{len(gates)} gates among the p-channel devices from vdd into {mid}, not one (M5)")
    diode = gates.pop()
    if (diode, diode, "vdd") not in devices:
        raise StudyError(f"no diode-connected p-channel device from vdd sits on M5's gate ({diode})")

    named = {"in": diode, "mid": mid, "vcas": vcas}
    if len(set(named.values()) | {"vdd", "vss", "iout"}) != len(named) + 3:
        raise StudyError(f"the mirror's nodes are not distinct: {named}")
    return named


def bench(text):
    """The sensor current, the analysis frequency and C_WE of the psrr deck."""
    targets = re.findall(r"(?m)^\s*let\s+target\s*=\s*(\S+)\s*$", text)
    if len(targets) != 1:
        raise StudyError(f"the psrr deck sets target {len(targets)} times, not once")
    analyses = [line.split() for line in text.splitlines() if line.split()[:1] == ["ac"]]
    if len(analyses) != 1:
        raise StudyError(f"the psrr deck holds {len(analyses)} ac analyses, not one")
    words = analyses[0]
    if len(words) != 5 or words[1] != "lin" or words[2] != "1" or number(words[3]) != number(words[4]):
        raise StudyError(f"the psrr deck's ac analysis '{' '.join(words)}' is not one point at one frequency")
    cells = re.findall(r"(?m)^\s*xcell\s.*\bthree_electrode_cell\b.*$", text)
    if len(cells) != 1:
        raise StudyError(f"the psrr deck holds {len(cells)} three_electrode_cell instances named xcell, not one")
    capacitance = re.findall(r"\bcdl_we=(\S+)", cells[0])
    if len(capacitance) != 1:
        raise StudyError(f"the cell line gives no single cdl_we: {cells[0]}")
    return {"target": number(targets[0]), "frequency": number(words[3]), "cdl_we": number(capacitance[0])}


def deck(text, named):
    """The psrr deck with the operating point printed before its ac analysis and the phasors after it."""
    expressions = {"supply": "v(vdd)", "out": "i(viout)", "cell": "i(vwe)", "re": "v(re) - v(we)",
                   "vsd5": f"v(vdd) - v(xdut.{named['mid']})"}
    operating = ["let study_isense = i(vwe)", "let study_rwe = @r.xcell.rwe[resistance]",
                 f"let study_vcas = v(xdut.{named['vcas']})",
                 "print " + " ".join(f"study_{name}" for name in OPERATING)]
    phasors = []
    for name, expression in expressions.items():
        phasors += [f"let study_{name}_re = real({expression})", f"let study_{name}_im = imag({expression})"]
    phasors.append("print " + " ".join(line.split()[1] for line in phasors))

    lines = text.splitlines()
    analyses = [index for index, line in enumerate(lines) if line.split()[:1] == ["ac"]]
    if len(analyses) != 1:
        raise StudyError(f"the psrr deck holds {len(analyses)} ac analyses, not one")
    at = analyses[0]
    return "\n".join(lines[:at] + operating + [lines[at]] + phasors + lines[at + 1:]) + "\n"


def figure_names():
    return ([f"study_{name}" for name in OPERATING]
            + [f"study_{name}_{part}" for name in PHASORS for part in ("re", "im")] + ["psrr_db"])


def analysis(values, conditions):
    """The figures of one run, each per volt of supply where it is a sensitivity."""
    missing = [name for name in figure_names() if name not in values]
    if missing:
        raise StudyError(f"the run gave no {', '.join(missing)}")
    isense, target = values["study_isense"], conditions["target"]
    if abs(isense / target - 1) > ON_TARGET:
        raise StudyError(f"the sensor current is {isense:.4g} A, not within {ON_TARGET:.0%} of {target:g} A")
    if values["study_rwe"] <= 0:
        raise StudyError(f"R_WE is {values['study_rwe']:g} Ohm")
    supply = complex(values["study_supply_re"], values["study_supply_im"])
    if supply == 0:
        raise StudyError("the supply carries no ac signal")
    per_volt = {name: complex(values[f"study_{name}_re"], values[f"study_{name}_im"]) / supply
                for name in PHASORS[1:]}
    admittance = math.hypot(1 / values["study_rwe"], 2 * math.pi * conditions["frequency"] * conditions["cdl_we"])
    return {"psrr_db": values["psrr_db"], "isense_ua": 1e6 * isense,
            "out_na": 1e9 * abs(per_volt["out"]), "cell_na": 1e9 * abs(per_volt["cell"]),
            "mirror_na": 1e9 * abs(per_volt["out"] - per_volt["cell"]),
            "re_mv": 1e3 * abs(per_volt["re"]), "rwe_kohm": 1e-3 * values["study_rwe"],
            "admittance_us": 1e6 * admittance, "product_na": 1e9 * admittance * abs(per_volt["re"]),
            "vcas_mv": 1e3 * values["study_vcas"], "vsd5_share": abs(per_volt["vsd5"])}


def run(netlist, corner, deck_path, work):
    folder = Path(work) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(deck_path).read_text()
    (folder / "psrr.spice").write_text(deck(text, mirror_nodes(Path(netlist).read_text())))
    log = benches.plain_run(folder / "psrr.spice", corner, folder / "run", cell_netlist=netlist)
    return analysis(benches.figures(log, figure_names()), bench(text))


def report(corner, conditions, found):
    return "\n".join([
        f"{corner}, {conditions['target'] * 1e6:g} uA at {conditions['frequency']:g} Hz: "
        f"psrr {found['psrr_db']:.2f} dB, sensor current {found['isense_ua']:.2f} uA",
        f"    output {found['out_na']:.1f} nA/V = cell current {found['cell_na']:.1f} nA/V "
        f"+ mirror {found['mirror_na']:.1f} nA/V (phasor difference)",
        f"    V(RE) - V(WE) {found['re_mv']:.3f} mV/V; R_WE {found['rwe_kohm']:.3f} kOhm parallel to "
        f"{conditions['cdl_we'] * 1e9:g} nF admits {found['admittance_us']:.1f} uS; "
        f"product {found['product_na']:.1f} nA/V",
        f"    vcas {found['vcas_mv']:.1f} mV dc; M5's Vsd takes {found['vsd5_share']:.3f} of the supply swing"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="the psrr bench's supply paths on the extracted netlist")
    parser.add_argument("netlist", nargs="?", default=EXTRACTED)
    parser.add_argument("--corner", default=CORNERS)
    parser.add_argument("--deck", default=DECK)
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--work", default=WORK)
    args = parser.parse_args(argv)

    try:
        chosen = spice.chosen_corners(args.corner)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    for path in (Path(args.netlist), Path(args.deck)):
        if not path.is_file():
            raise StudyError(f"no file {path}")
    # the netlist and deck are read before any run, so a bad one fails at once
    conditions = bench(Path(args.deck).read_text())
    deck(Path(args.deck).read_text(), mirror_nodes(Path(args.netlist).read_text()))

    jobs = chosen
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda corner: run(args.netlist, corner, args.deck, args.work), jobs))
    for corner, found in zip(jobs, results):
        print(report(corner.name, conditions, found))


if __name__ == "__main__":
    try:
        main()
    except (StudyError, benches.BenchError, spice.SpiceError) as error:
        sys.exit(f"study: {error}")
