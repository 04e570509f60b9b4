import argparse
import json
from pathlib import Path

from . import spice
from .sizing import CELL, SENSOR_MAX, SENSOR_MIN

CELL_MODEL = spice.ROOT / "models" / "three_electrode_cell.spice"
TOLERANCE = 0.20
CURRENTS = {"6u": SENSOR_MIN, "60u": SENSOR_MAX}


class CheckError(spice.SpiceError):
    pass


def op_deck(netlist, sensor, cell_model=CELL_MODEL):
    """The schematic with the nominal cell; R_WE is set from the V(RE) of a first operating point."""
    return f"""{netlist}
.include {cell_model}
.param r_we=100k
vsupply vdd 0 {{vdd}}
xdut vdd 0 re ce iout vout potentiostat
vout iout vout 0
xcell ce re 0 three_electrode_cell cdl_we={CELL['cdl_we']:g} r_we={{r_we}}
cre re 0 {CELL['c_pin']:g}
cce ce 0 {CELL['c_pin']:g}
.control
op
let first = v(re) / {sensor:g} - {CELL['r_s2']:g}
set resistance = $&first
alterparam r_we = $resistance
reset
op
echo vre = $&v(re)
echo vout = $&v(vout)
echo iout = $&i(vout)
let sensor = v(xcell.working) / $resistance
echo sensor = $&sensor
.endc"""


def read(log, sensor):
    values = spice.printed(log, ["vre", "vout", "iout", "sensor"])
    if abs(values["sensor"] / sensor - 1) > 0.01:
        raise CheckError(f"the sensor current is {values['sensor']:g} A, not within 1% of {sensor:g} A")
    return values


def compare(predicted, simulated, tolerance=TOLERANCE):
    """Rows of (name, predicted, simulated, ratio, agrees); agreement is within the tolerance either way."""
    rows = []
    for name, value in predicted.items():
        if name not in simulated:
            raise CheckError(f"no simulated {name} to set beside the prediction")
        if value <= 0 or simulated[name] <= 0:
            raise CheckError(f"{name}: {value:g} and {simulated[name]:g} must both be positive")
        ratio = simulated[name] / value
        rows.append((name, value, simulated[name], ratio, abs(ratio - 1) <= tolerance))
    return rows


def run(netlist_path, sizes_path, folder):
    netlist = Path(netlist_path).read_text()
    if ".subckt potentiostat " not in netlist:
        raise CheckError(f"{netlist_path} holds no potentiostat subcircuit")
    sizes = json.loads(Path(sizes_path).read_text())
    predictions = sizes["predictions"]
    typical = next(c for c in spice.corners() if c.name == "tt")
    simulated = {}
    for label, sensor in CURRENTS.items():
        log = spice.run(Path(folder) / f"op_{label}", f"operating point at {label}", typical,
                        op_deck(netlist, sensor))
        values = read(log, sensor)
        simulated[f"vre_{label}"] = values["vre"]
        simulated[f"vout_{label}"] = values["vout"]
    predicted = {f"vre_{label}": predictions["vre"]["tt"] for label in CURRENTS}
    predicted.update({f"vout_{label}": predictions["vout"]["tt"][label] for label in CURRENTS})
    rows = compare(predicted, simulated)
    result = {"corner": "tt", "tolerance": TOLERANCE,
              "rows": [{"name": n, "predicted": p, "simulated": s, "ratio": r, "agrees": a} for n, p, s, r, a in rows]}
    return result


def main():
    parser = argparse.ArgumentParser(description="set the sizing's predictions beside an operating point")
    parser.add_argument("--netlist", default="build/netlist/potentiostat.spice")
    parser.add_argument("--sizes", default="build/sizing/sizes.json")
    parser.add_argument("--out", default="build/sizing/opcheck.json")
    args = parser.parse_args()
    result = run(args.netlist, args.sizes, Path(args.out).parent / "opcheck")
    Path(args.out).write_text(json.dumps(result, indent=1) + "\n")
    failed = [row for row in result["rows"] if not row["agrees"]]
    for row in result["rows"]:
        print(f"{row['name']}: predicted {row['predicted']:.4g}, simulated {row['simulated']:.4g}, "
              f"ratio {row['ratio']:.3f}{'' if row['agrees'] else '  MISSES'}")
    if failed:
        raise SystemExit(f"{len(failed)} predictions miss the operating point by more than {TOLERANCE:.0%}")


if __name__ == "__main__":
    main()
