"""Schematic study of the cascode window: copies of the sized netlist with the mirror's unit width and
the widths of the diodes MPB1 and MPC changed, each run through the compliance and psrr decks of
make benches and the operating points of gamut.opcheck at the three locked corners.

    .venv/bin/python tests/cases/window/variants.py '{"name": [mirror_w, mpb1_w, mpc_w], ...}' [-j N]

Run after make; the runs go to build/study/window/."""
import argparse
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from gamut import opcheck, spice  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "potentiostat.spice"
FOLDER = ROOT / "build" / "study" / "window"
FIGURES = r"(?m)^\s*(drop_v|psrr_db)\s*=\s*(\S+)"


def variant(text, mirror_w, mpb1_w, mpc_w):
    for name in ("XM3", "XM5", "XMc3", "XMc5"):
        text, count = re.subn(rf"(?m)^({name} .* W=)[0-9.]+ ", rf"\g<1>{mirror_w:g} ", text)
        if count != 1:
            raise SystemExit(f"{name} is not in the netlist once")
    for name, net, width in (("XMPB1", "vcas", mpb1_w), ("XMPC", "vcp", mpc_w)):
        text, count = re.subn(rf"({name} {net} {net} vdd vdd \S+ L=[0-9.]+ W=)[0-9.]+", rf"\g<1>{width:g}", text)
        if count != 1:
            raise SystemExit(f"{name} is not in the netlist once")
    return text


def bench(name):
    deck = (ROOT / "build" / "benches" / f"{name}.spice").read_text()
    return deck.replace("$ROOT", str(ROOT)).replace(".param vdd=3.3\n", "")


def job(args):
    key, widths, kind, corner_name = args
    netlist = variant(NETLIST.read_text(), *widths)
    corner = spice.chosen_corners(corner_name)[0]
    folder = FOLDER / f"{key}_{kind}_{corner_name}"
    if kind == "stack":
        found = {}
        for label, sensor in opcheck.STACK_CURRENTS.items():
            point = opcheck.read_stack(spice.run(folder / label, "stack", corner, opcheck.stack_deck(netlist, sensor)),
                                       sensor)
            found[label] = {"M3": point["margins"]["m3"], "Mc3": point["margins"]["mc3"]}
        least = {device: min(found.values(), key=lambda p: p[device])[device] for device in ("M3", "Mc3")}
        return key, kind, corner_name, {device: round(value * 1e3) for device, value in least.items()}
    values = re.findall(FIGURES, spice.run(folder, kind, corner, netlist + "\n" + bench(kind)))
    if len(values) != 1:
        raise SystemExit(f"{key} {kind} {corner_name}: no figure")
    return key, kind, corner_name, float(values[0][1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("variants")
    parser.add_argument("-j", type=int, default=4)
    args = parser.parse_args()
    variants = json.loads(args.variants)
    jobs = []
    for key, widths in variants.items():
        jobs += [(key, widths, "compliance", "ss_cold_low"), (key, widths, "psrr", "ss_cold_low"),
                 (key, widths, "psrr", "ff_hot_high")]
        jobs += [(key, widths, "stack", corner) for corner in ("tt", "ss_cold_low", "ff_hot_high")]
    with ProcessPoolExecutor(args.j) as pool:
        for key, kind, corner, value in pool.map(job, jobs):
            print(f"{key} {kind} {corner}: {value}")


if __name__ == "__main__":
    main()
