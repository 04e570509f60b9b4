"""Study of Iin's supply sensitivity: the operating points of gamut.opcheck at 60 uA with one device's
source-drain voltage held at its dc value at a time (hold_drain of the psrr levers study), at tt and
ss_cold_low. Run after make: .venv/bin/python tests/cases/window/parts.py"""
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from gamut import opcheck, spice  # noqa: E402

SPEC = importlib.util.spec_from_file_location("levers", ROOT / "tests" / "cases" / "psrr" / "levers.py")
levers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(levers)

FOLDER = ROOT / "build" / "study" / "parts"
PFET = "msky130_fd_pr__pfet_g5v0d10v5"
NFET = "msky130_fd_pr__nfet_g5v0d10v5"
# instance, its path in the bench, and its model
DEVICES = {"XMP2": ("xdut.x1.xmp2", PFET), "XMA": ("xdut.x1.xma", NFET), "XMB": ("xdut.x1.xmb", NFET),
           "XMc1": ("xdut.xmc1", PFET), "XMCN": ("xdut.x1.xmcn", NFET)}


def main():
    netlist = (ROOT / "build" / "netlist" / "potentiostat.spice").read_text()
    for corner in spice.chosen_corners("tt,ss_cold_low"):
        probes = [f"echo vds_{name.lower()} = $&@m.{path}.{model}[vds]" for name, (path, model) in DEVICES.items()]
        deck = opcheck.stack_deck(netlist, 60e-6).replace(".endc", "\n".join(probes) + "\n.endc")
        log = spice.run(FOLDER / f"{corner.name}_built", "as built", corner, deck)
        drops = spice.printed(log, [f"vds_{name.lower()}" for name in DEVICES])
        point = opcheck.read_stack(log, 60e-6)
        print(f"{corner.name} as built: Iin {point['iin_per_v'] * 1e9:.3f} nA/V, V(RE) {point['vre_per_v'] * 1e3:.4f} mV/V")
        for name, (_, model) in DEVICES.items():
            drop = abs(drops[f"vds_{name.lower()}"])
            held = levers.hold_drain(netlist, name, drop if model == PFET else -drop, "hold")
            log = spice.run(FOLDER / f"{corner.name}_{name}", f"{name} held", corner, opcheck.stack_deck(held, 60e-6))
            point = opcheck.read_stack(log, 60e-6)
            print(f"{corner.name} {name} held at {drop:.3f} V: Iin {point['iin_per_v'] * 1e9:.3f} nA/V, "
                  f"V(RE) {point['vre_per_v'] * 1e3:.4f} mV/V")


if __name__ == "__main__":
    main()
