"""Coupling capacitance between pairs of nets in an extracted netlist (make extraction)."""
import argparse
import json
from pathlib import Path

from . import spice

PAIRS = [("ce", "re"), ("g4", "re"), ("re", "vss"), ("g4", "ce")]


class CouplingError(RuntimeError):
    pass


def couplings(text, pairs=PAIRS):
    """{"a-b": farads} of every capacitor between the two nets of each pair, in either order."""
    found = {f"{a}-{b}": 0.0 for a, b in pairs}
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc" or len(words) < 4:
            continue
        try:
            value = spice.number(words[3])
        except spice.SpiceError:
            raise CouplingError(f"unreadable capacitor: {line}") from None
        nets.update(words[1:3])
        for a, b in pairs:
            if {words[1], words[2]} == {a, b}:
                found[f"{a}-{b}"] += value
    if missing := sorted({net for pair in pairs for net in pair} - nets):
        raise CouplingError(f"no capacitor touches {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description="coupling between the nets of the front end")
    parser.add_argument("--netlist", default="build/extraction/layout/netlists/potentiostat.spice")
    parser.add_argument("--out", default="build/extraction/coupling.json")
    args = parser.parse_args()
    found = couplings(Path(args.netlist).read_text())
    Path(args.out).write_text(json.dumps(found, indent=1) + "\n")
    for pair, value in found.items():
        print(f"{pair}: {value * 1e15:.2f} fF")


if __name__ == "__main__":
    main()
