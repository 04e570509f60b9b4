import argparse
import json
from pathlib import Path

from . import spice
from .sizing import CASCODE_RANGE, CELL, SENSOR_MAX, SENSOR_MIN

CELL_MODEL = spice.ROOT / "models" / "three_electrode_cell.spice"
TOLERANCE = 0.20
CURRENTS = {"6u": SENSOR_MIN, "60u": SENSOR_MAX}
STACK_CURRENTS = {"0.6u": CASCODE_RANGE[0], "6u": SENSOR_MIN, "60u": CASCODE_RANGE[1]}
STACK_CORNERS = "tt,ss_cold_low,ff_hot_high"
# M3 and M5 must see the same source-drain voltage to within this
VSD_MATCH = 0.015
SUPPLY_STEP = 0.1
PFET_MODEL = "msky130_fd_pr__pfet_g5v0d10v5"
DEVICES = {"m3": "xdut.x2.xm3", "mc3": "xdut.x2.xmc3", "m5": "xdut.x2.xm5", "mc5": "xdut.x2.xmc5",
           "m1": "xdut.xm1", "mc1": "xdut.xmc1"}
NODES = {"vcas": "xdut.vcas", "vcp": "xdut.vcp", "in": "xdut.in", "m3d": "xdut.x2.m3d", "mid": "xdut.x2.mid",
         "d1": "xdut.d1", "g4": "xdut.g4", "supply": "vdd"}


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


def stack_deck(netlist, sensor):
    """The operating point of op_deck, with the voltages and saturation voltages of the two stacks,
    and a second point with the supply raised by SUPPLY_STEP for its sensitivity."""
    lines = [f"echo {name} = $&v({node})" for name, node in NODES.items()]
    lines += [f"echo vdsat_{name} = $&@m.{path}.{PFET_MODEL}[vdsat]" for name, path in DEVICES.items()]
    # the changes are taken inside ngspice, because echo prints six digits
    lines += [f"let iin = @m.xdut.xm1.{PFET_MODEL}[id]", "echo iin = $&iin", "let vre_base = v(re)",
              "let supply_base = v(vdd)", "set base = $curplot",
              f"let raised = v(vdd) + {SUPPLY_STEP:g}", "set raised = $&raised", "alterparam vdd = $raised", "reset",
              "op",
              "let vre_change = v(re) - {$base}.vre_base", "echo vre_change = $&vre_change",
              f"let iin_change = @m.xdut.xm1.{PFET_MODEL}[id] - {{$base}}.iin", "echo iin_change = $&iin_change",
              "let step = v(vdd) - {$base}.supply_base", "echo step = $&step"]
    return op_deck(netlist, sensor).replace(".endc", "\n".join(lines) + "\n.endc")


def stack_names():
    return (["vre", "vout", "iout", "sensor", "iin", "vre_change", "iin_change", "step"]
            + list(NODES) + [f"vdsat_{name}" for name in DEVICES])


def read_stack(log, sensor):
    """Source-drain voltages and saturation margins of M3, Mc3, M5, Mc5, M1 and Mc1, and the
    supply sensitivity of Iin and V(RE)."""
    values = read(log, sensor) | spice.printed(log, stack_names())
    step = values["step"]
    if abs(step / SUPPLY_STEP - 1) > 1e-3:
        raise CheckError(f"the supply moved {step:g} V, not {SUPPLY_STEP:g} V")
    vdd = values["supply"]
    vsd = {"m3": vdd - values["m3d"], "mc3": values["m3d"] - values["in"], "m5": vdd - values["mid"],
           "mc5": values["mid"] - values["vout"], "m1": vdd - values["d1"], "mc1": values["d1"] - values["g4"]}
    margins = {name: vsd[name] - abs(values[f"vdsat_{name}"]) for name in DEVICES}
    return {"vsg_vcas": vdd - values["vcas"], "vsg_vcp": vdd - values["vcp"], "vsg3": vdd - values["in"],
            "vsd": vsd, "margins": margins, "vsd_mismatch": vsd["m5"] - vsd["m3"],
            "iin_per_v": abs(values["iin_change"]) / step, "vre_per_v": values["vre_change"] / step}


def window(points):
    """The range of vcas drops below the supply that keeps M3 and Mc3 in saturation at every current
    of the points; each point as read_stack gives it."""
    if not points:
        raise CheckError("no operating points for the cascode window")
    drops = {round(point["vsg_vcas"], 6) for point in points}
    if len(drops) != 1:
        raise CheckError(f"vcas moves with the sensor current ({sorted(drops)})")
    drop = points[0]["vsg_vcas"]
    return {"vsg_diode": drop, "low": drop - min(point["margins"]["m3"] for point in points),
            "high": drop + min(point["margins"]["mc3"] for point in points)}


def stacks(netlist, predictions, folder, corners=STACK_CORNERS):
    """The two cascode stacks at the locked corners beside the sizing's predictions."""
    found = {}
    for corner in spice.chosen_corners(corners):
        points = {}
        for label, sensor in STACK_CURRENTS.items():
            log = spice.run(Path(folder) / f"stack_{corner.name}_{label}", f"stacks at {label}", corner,
                            stack_deck(netlist, sensor))
            points[label] = read_stack(log, sensor)
        found[corner.name] = points
    rows = []
    for corner, points in found.items():
        simulated = window(list(points.values()))
        predicted = predictions["cascode"][corner]
        pairs = {"vcas drop": (predicted["vsg_diode"], simulated["vsg_diode"]),
                 "window width": (predicted["high"] - predicted["low"], simulated["high"] - simulated["low"])}
        stack = dict(predicted["points"])
        for label, sensor in STACK_CURRENTS.items():
            near = min(stack, key=lambda current: abs(current / sensor - 1))
            if abs(near / sensor - 1) > 1e-6:
                raise CheckError(f"the sizing has no stack point at {label}")
            pairs[f"M3 Vsd, {label}"] = (stack[near]["vsd3"], points[label]["vsd"]["m3"])
            pairs[f"Mc3 Vsd, {label}"] = (stack[near]["vsd_c3"], points[label]["vsd"]["mc3"])
        pairs["vcp drop"] = (predictions["input_cascode"][corner]["vsg_diode"], points["60u"]["vsg_vcp"])
        pairs["M1 Vsd, 60u"] = (predictions["input_cascode"][corner]["vsd1"], points["60u"]["vsd"]["m1"])
        pairs["Iin per volt of supply"] = (predictions["supply"][corner]["iin_per_v"], points["60u"]["iin_per_v"])
        pairs["V(RE) per volt of supply"] = (predictions["supply"][corner]["vre_per_v"], points["60u"]["vre_per_v"])
        for name, _, simulated_value, ratio, agrees in compare({k: v[0] for k, v in pairs.items()},
                                                              {k: v[1] for k, v in pairs.items()}):
            rows.append({"corner": corner, "name": name, "predicted": pairs[name][0], "simulated": simulated_value,
                         "ratio": ratio, "agrees": agrees})
    return {"points": found, "rows": rows, **judged(found)}


def judged(found):
    """The largest Vsd of M5 less M3 against VSD_MATCH, and the least saturation margin, over
    {corner: {current: point}}."""
    mismatch = max(((corner, label, point["vsd_mismatch"]) for corner, points in found.items()
                    for label, point in points.items()), key=lambda item: abs(item[2]))
    least = min(((corner, label, name, margin) for corner, points in found.items() for label, point in points.items()
                 for name, margin in point["margins"].items()), key=lambda item: item[3])
    return {"vsd_mismatch": {"corner": mismatch[0], "current": mismatch[1], "value": mismatch[2],
                             "limit": VSD_MATCH, "met": abs(mismatch[2]) <= VSD_MATCH},
            "least_margin": {"corner": least[0], "current": least[1], "device": least[2], "value": least[3],
                             "met": least[3] >= 0}}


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
              "rows": [{"name": n, "predicted": p, "simulated": s, "ratio": r, "agrees": a} for n, p, s, r, a in rows],
              "stacks": stacks(netlist, predictions, folder)}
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
    for row in result["stacks"]["rows"]:
        print(f"{row['corner']} {row['name']}: predicted {row['predicted']:.4g}, simulated {row['simulated']:.4g}, "
              f"ratio {row['ratio']:.3f}{'' if row['agrees'] else '  MISSES'}")
    stack = result["stacks"]
    print(f"largest Vsd of M5 less M3: {stack['vsd_mismatch']['value'] * 1e3:.1f} mV at "
          f"{stack['vsd_mismatch']['corner']}, {stack['vsd_mismatch']['current']}")
    print(f"least saturation margin: {stack['least_margin']['value'] * 1e3:.0f} mV, {stack['least_margin']['device']} "
          f"at {stack['least_margin']['corner']}, {stack['least_margin']['current']}")
    if failed:
        raise SystemExit(f"{len(failed)} predictions miss the operating point by more than {TOLERANCE:.0%}")


if __name__ == "__main__":
    main()
