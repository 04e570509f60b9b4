import re
import textwrap

from .. import crossings, extraction, vamodel
from ..report import si
from ..rst import grid
from . import DatasheetError, number, shown
from .inputs import STRETCH_SHOWN, at_corners, worst_of
from .runs import (SAME_CROSSOVER, SAME_DEG, SAME_NOISE, capacitance_noise, loop_crossings,
                   running_noise, signoff_crossover, typical_noise)

VA_WORDS = {"potential_mv": ("potential", "mV"), "gain_error_pct": ("gain error", "percentage points"),
            "idd_ua": ("idle current", ""), "crossover_khz": ("crossover", ""), "pm_deg": ("phase margin", "degrees"),
            "in_rms_na": ("input noise", "")}
BENCH_WORDS = {"dc": "the dc bench", "idle": "the idle bench", "loop": "the loop bench", "noise": "the noise bench"}


def smallest_r_re(largest_by_corner):
    """(corner, kOhm) of the corner that tolerates the least R_RE."""
    if not largest_by_corner:
        raise DatasheetError("the R_RE sweep names no corner")
    return min(largest_by_corner.items(), key=lambda item: item[1])


def prose(text):
    return textwrap.fill(text, 100).splitlines() + [""]


def escaped(text):
    return re.sub(r"([|*`])", r"\\\1", text)


def heading(title, rule):
    return [title, rule * len(title), ""]


def figure_block(name, caption):
    return [f".. figure:: plots/{name}", ""] + textwrap.indent(textwrap.fill(caption, 97), "   ").splitlines() + [""]


def shown_number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def judged(rows, worst):
    """Table rows of each row's worst figure, where, margin and status."""
    body = []
    for name, row in rows.items():
        value, where = worst[name]
        room = extraction.margin(value, row)
        unit = row.get("unit", "")
        body.append([name, crossings.limit_text(row), f"{shown_number(value)} {unit}".rstrip(), where,
                     f"{shown_number(room)} {unit}".rstrip(), "met" if room >= 0 else "missed"])
    return body


def abouts(rows):
    out = []
    for name, row in rows.items():
        out += [name, *textwrap.wrap(escaped(row.get("about", "")), 100, initial_indent="    ",
                                     subsequent_indent="    ")]
    return out + [""]


def specification(values, rows):
    """The section of the binding rows, from a values.csv."""
    binding = {name: row for name, row in rows.items() if not row.get("stretch")}
    worst = worst_of(values, binding)
    out = heading("Specification", "-")
    out += prose("The table gives each binding row of signoff/potentiostat.limits.toml with its worst figure on "
                 "the extracted layout over the locked corners, where it was found, and its margin in the row's "
                 f"unit, negative past the limit. The figures are those of ``make extraction`` ({shown(values)}), which "
                 "runs the sign-off's benches on the extracted netlist at the locked corners.")
    out += [*grid(["row", "limit", "worst", "where", "margin", "status"], judged(binding, worst)), ""]
    return out + abouts(binding)


def stretch(values, rows, figures, report):
    """The section of the stretch rows that the page shows."""
    shown_rows = {name: rows[name] for name in STRETCH_SHOWN}
    by_figure = {name: row for name, row in shown_rows.items() if not row["figure"].endswith(".area_um2")}
    worst = worst_of(values, by_figure)
    area = next(name for name in shown_rows if name not in by_figure)
    worst[area] = (figures[shown_rows[area]["figure"]], "bounding box")
    out = heading("Stretch rows", "-")
    out += prose("The stretch rows gate nothing. Their worst figures come from the same run, and the area from "
                 f"the bounding box of the layout that ``signoff run`` measures ({shown(report)}). The causes of "
                 "each missed row are given on the page \"Stretch rows\", which also records the attempts to "
                 "meet them.")
    out += [*grid(["row", "limit", "worst", "where", "margin", "status"], judged(shown_rows, worst)), ""]
    out += abouts(shown_rows)
    return out + prose("The stretch rows are judged at the locked corners. The psrr row is missed with slow "
                       "transistors at 2.7 V and 85 C.")


def overview(netlist, corners):
    typical = next(corner for corner in corners if corner.name == "tt")
    out = heading("Potentiostat", "=")
    out += prose("The potentiostat is an amperometric front end for an enzyme electrode, after the op-amp-free "
                 "potentiostat of chapter 3 of \"A Low-Noise, Low-Power CMOS Amperometric Circuit for Glucose "
                 "Sensing\". M2 has its gate on the reference electrode and its source on the working electrode, "
                 "and the loop through its drain node g4 and the follower M4 drives the counter electrode until "
                 "V(RE) - V(WE) equals M2's gate-source voltage at its bias current. The bias tree, a "
                 "threshold-referenced core with a start-up branch, sets that current through M1 and biases the "
                 "output cascode. The sensor current flows from the supply through the diode M3 and M4 into the "
                 "cell, and the output mirror, M5 with its cascode Mc5, copies it to the current output iout, which "
                 "may feed the on-chip RL at vout for a voltage output. The block is built on SKY130 for a "
                 f"{typical.vdd:g} V supply from the kit's g5v0d10v5 transistors and poly resistors.")
    out += prose("This page is generated by ``gamut.datasheet`` (``make datasheet``). Its tables come from ``make "
                 "extraction``, which runs every bench through ``signoff sim`` on the extracted layout at the locked "
                 "corners, from ``signoff run`` for the area, from ``make sweeps``, and from the pages that "
                 "``make mc`` and ``make crossings`` write. Its plots of the dc, noise, loop and start-up benches "
                 "come from ngspice runs of the same bench decks on the extracted netlist "
                 f"({shown(netlist)}) that ``make datasheet`` makes itself, and the generator checks that they give "
                 "the figures of ``make extraction``. Each table and plot names its run.")
    return out


def pins(rows):
    out = heading("Pins", "-")
    out += prose("The working electrode is the block's ground, so the cell's WE is tied to vss.")
    return out + [*grid(["pin", "direction", "function"], rows), ""]


def passives(corner):
    words = {"typ": "typical"}
    if corner.res == corner.cap:
        return words.get(corner.res, corner.res)
    return f"res {words.get(corner.res, corner.res)}, cap {words.get(corner.cap, corner.cap)}"


def operating_range(corners, found, rows, currents):
    idle, compliance = at_corners(found, "idle_current", corners), at_corners(found, "compliance", corners)
    supplies, temperatures = [corner.vdd for corner in corners], [corner.temp for corner in corners]
    lowest = min(compliance, key=compliance.get)
    out = heading("Operating range", "-")
    out += prose(f"The block is specified for a supply of {min(supplies):g} to {max(supplies):g} V, a temperature of "
                 f"{min(temperatures):g} to {max(temperatures):g} C and a sensor current of {min(currents) * 1e6:g} to "
                 f"{max(currents) * 1e6:g} uA, with the nominal three-electrode cell of "
                 "models/three_electrode_cell.spice. The sign-off's locked corners span that range. At each of them "
                 f"the table gives the idle current, the {rows['idle_current']['about']}, and the compliance, the "
                 f"{rows['compliance']['about']}, both from ``make extraction``.")
    body = [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", passives(corner),
             f"{idle[corner.name]:.2f}", f"{compliance[corner.name]:.2f}"] for corner in corners]
    out += [*grid(["corner", "process", "supply (V)", "temperature (C)", "passives", "idle current (uA)",
                   "compliance (V)"], body), ""]
    out += prose(f"Below {min(currents) * 1e6:g} uA the output mirror's mismatch grows as the current falls, and the "
                 f"specification is not held there. Above {max(currents) * 1e6:g} uA, or with a large drop across the "
                 "counter branch, the counter electrode runs out of headroom under the diode M3 and M4, and V(RE) - "
                 f"V(WE) moves away from its value. The compliance is lowest at {lowest}, "
                 f"{compliance[lowest]:.2f} V. With no sensor current the block draws only its idle current.")
    return out


def potential_and_current(corners, found, rows):
    potential = at_corners(found, "potential", corners)
    about = rows["potential"]["about"].split(";")[0]
    low, high = min(potential, key=potential.get), max(potential, key=potential.get)
    out = heading("Potential and current", "-")
    out += prose("M2's gate is RE and its source is WE, so RE sits Vgs2 above WE, and the working electrode is held "
                 "that far below the reference electrode. Vgs2 follows process, supply and temperature, and the dc "
                 f"bench of ``make extraction`` reads {about} from "
                 f"{potential[low]:.0f} mV at {low} to {potential[high]:.0f} mV at {high}.")
    out += prose("M4 only sources current into CE, so the block carries a cathodic working-electrode current, which "
                 "flows from CE through the cell into WE and on into vss, and nothing of the other sign. A cell that "
                 "needs a current of the other sign turns M4 off, and the potential is then not held. iout sources "
                 "the mirrored sensor current.")
    return out


def temperature(tempco, current, path):
    """The potential's temperature coefficient at each process corner."""
    slopes = [sweep["tc_uv_per_c"] for sweep in tempco.values()]
    sense = "falls" if max(slopes) < 0 else "rises" if min(slopes) > 0 else "moves"
    out = prose(f"V(RE) - V(WE), which is M2's gate-source voltage, {sense} as the temperature rises. ``make sweeps`` "
                f"runs the temperature bench at {current * 1e6:g} uA at the tt, ss and ff process corners "
                f"({shown(path)}), and the table gives the potential at the ends of the range and the slope of a "
                "least-squares line through every point, which the page checks against the points themselves.")
    ends = sorted({celsius for sweep in tempco.values() for celsius in (min(sweep["temperature_c"]),
                                                                          max(sweep["temperature_c"]))})
    body = []
    for process, sweep in tempco.items():
        at = dict(zip(sweep["temperature_c"], sweep["potential_mv"]))
        body.append([process, *(f"{at[celsius]:.1f}" if celsius in at else "" for celsius in ends),
                     f"{sweep['tc_uv_per_c'] / 1e3:.3f}"])
    head = ["process", *(f"V(RE) - V(WE) at {celsius:g} C (mV)" for celsius in ends), "coefficient (mV/C)"]
    return out + [*grid(head, body), ""]


def characteristics(inputs, runs, derived):
    rows, measured = inputs["rows"], inputs["sweeps"]
    noise, loop, conditions = typical_noise(inputs, runs), runs["loop", "tt"], inputs["loop_params"]
    c_we = si(number(conditions["cdl_we"]), "F")
    own = "run by ``make datasheet`` on the extracted netlist"
    out = heading("Characteristics", "-")
    out += prose("The first six plots come from the page's own runs of the bench decks in build/benches, the "
                 "mismatch histogram from ``make extraction`` and the last two from ``make sweeps``.")

    out += figure_block("potential.png", (
        "V(RE) - V(WE) against the sensor current at the locked corners, from the dc bench's operating points "
        f"(build/benches/dc.spice, R_WE set from the working node's potential in passes), {own}. Its spread over "
        "the current is the potential_drift row."))
    out += figure_block("gain_error.png", (
        "The signed gain error 100 (I(iout) / I(sensor) - 1) from the same runs, with the gain_error row's bounds "
        f"of plus and minus {rows['gain_error']['max']:g} %."))

    low, high = (si(value, "Hz") for value in derived["noise_band"])
    out += figure_block("noise.png", (
        f"Input-referred noise density and its running integral from {low} to {high} at tt and "
        f"{noise['current'] * 1e6:g} uA with C_WE of {c_we}, from the noise bench's circuit and analysis "
        f"(build/benches/noise.spice, the cell's resistors noiseless), {own}. The noise of the output current is "
        f"divided by the mirror's gain I(iout) / I(sensor) at the same point ({noise['gain']:.4f}), which refers it "
        f"to the sensor current. The integral reaches {derived['noise_total'] * 1e9:.3g} nA rms, the noise bench's "
        "figure at this corner and current."))
    out += noise_capacitance(inputs, runs, own)

    crossover, margin_at, where = derived["crossover"]
    margins = ", and ".join(f"{si(frequency, 'Hz')} with {margin:.1f} degrees of margin at {current * 1e6:g} uA"
                            for current, (frequency, margin) in zip(loop["currents"], derived["crossings"]))
    out += figure_block("loop.png", (
        f"Loop gain T, magnitude and phase, at tt with C_WE of {c_we}, {si(number(conditions['c_pin']), 'F')} on "
        f"each pin and R_RE of {si(number(conditions['r_re']), 'Ohm')}, by the loop bench's double injection at the "
        f"RE pin (build/benches/loop.spice), {own}. It crosses unity at {margins}. The dashed line is the "
        "phase_margin row's bound. The loop bench of ``make extraction`` reads its crossover at the current of "
        f"least margin, and gives {si(crossover, 'Hz', 4)} with {margin_at:.1f} degrees at {where}. The page's "
        f"run must agree with it within {100 * SAME_CROSSOVER:g} % in frequency and {SAME_DEG:g} degrees in margin, "
        "or the page is not written."))

    settle, where = derived["startup"]
    out += figure_block("startup.png", (
        f"V(RE) after the start-up bench's {si(derived['ramp'], 's')} supply ramp at the locked corners with no "
        f"sensor current, from its transient (build/benches/startup.spice), {own}. The dotted lines are each "
        f"corner's operating point, and the start-up row's worst figure, {settle:.3g} ms at {where}, is in the "
        "specification."))

    mismatch, page = inputs["mismatch"], inputs["mismatch_page"]
    out += figure_block("mismatch.png", (
        f"The signed gain deviation of the {len(mismatch['samples'])} mismatch samples at {mismatch['where']} on "
        "the extracted layout, from the mismatch bench in ``make extraction``, with the sign-off's mean minus and "
        "plus 3 sigma (dashed) and the gain_mismatch row's bounds. On the same netlist, the "
        f"{page['samples']:.0f} samples of ``{page['command']}`` (the page \"Gain mismatch\") give a mean of "
        f"{page['mean (%)']:g} % and a sigma of {page['sigma (%)']:g} % at the same current."))

    out += figure_block("tempco.png", (
        "V(RE) - V(WE) against temperature at the tt, ss and ff process corners, from ``make sweeps`` "
        f"({shown(inputs['sweeps_path'])}). The slopes are given in the table of temperature coefficients."))
    margin = measured["margin_rre"]
    out += figure_block("margin_rre.png", (
        f"The loop's phase margin against R_RE at {margin['corner']} with C_WE of "
        f"{si(number(margin['cdl_we']), 'F')}, from ``make sweeps``, with the phase_margin row's bound. The largest "
        f"R_RE that keeps it is {margin['largest_r_re_kohm']:.4g} kOhm there. The same sweep at every corner gives "
        + ", ".join(f"{value:.4g} kOhm at {corner}" for corner, value in margin["largest_by_corner"].items())
        + ". These figures hold at the locked corners alone. With fast transistors at 3.6 V and -40 C the margin "
        "falls under 45 degrees at an R_RE well below {1:.4g} kOhm, so the page gives no R_RE budget over the "
        "whole operating range.".format(*smallest_r_re(margin["largest_by_corner"]))))

    out += dummy_cell(measured["dummy_cell"])
    return out


def noise_capacitance(inputs, runs, own):
    """The noise against C_WE at the noise row's worst corner, as a table and a plot."""
    corner = inputs["noise_corner"].name
    noises = capacitance_noise(inputs, runs)
    totals = [running_noise(noise["frequency"], noise["density"])[-1] * 1e9 for noise in noises]
    labels = [si(number(noise["cdl_we"]), "F") for noise in noises]
    low, high = noises[0]["frequency"][0], noises[0]["frequency"][-1]
    specified = si(number(inputs["noise_params"]["cdl_we"]), "F")
    out = prose(f"The input noise depends on the working electrode's capacitance C_WE. The input_noise row is "
                f"worst at {corner}, and there the noise bench's circuit and analysis, {own}, give the noise "
                f"from {si(low, 'Hz')} to {si(high, 'Hz')} at each C_WE below. From {labels[0]} to {labels[-1]} it "
                f"{'rises' if totals[-1] > totals[0] else 'falls'} from {totals[0]:.3g} to {totals[-1]:.3g} nA rms. "
                f"The point at {specified} is the sign-off's own condition, and it agrees with ``make extraction`` "
                f"within {100 * SAME_NOISE:g} %.")
    bound = inputs["rows"]["input_noise"]["max"]
    if over := [label for label, total in zip(labels, totals) if total > bound]:
        text = (f"At {and_list(over)} the noise is above the input_noise row's bound of {bound:g} nA rms, which "
                f"is specified at {specified} only.")
        largest = noises[-1]["density"]
        if largest[-1] > min(largest):
            text += (f" The density at {labels[-1]} rises with frequency at the top of the band, as the block's "
                     "voltage noise between RE and WE drives a current through C_WE, whose admittance grows with "
                     "frequency and capacitance.")
        out += prose(text)
    body = [[label, f"{noise['current'] * 1e6:g}", f"{total:.3f}"] for label, noise, total in zip(labels, noises, totals)]
    out += [*grid(["C_WE", "sensor current (uA)", "input noise (nA rms)"], body), ""]
    return out + figure_block("noise_capacitance.png", (
        f"Input-referred noise density (solid) and its running integral (dotted) at {corner} for C_WE of "
        f"{and_list(labels)}, from the same runs, with the input_noise row's bound."))


def dummy_cell(dummy):
    out = prose(f"``make sweeps`` also runs the block at {dummy['corner']} on a dummy cell. Each point gives R_WE, "
                "the potential that the block held, the current expected from the two, the output current and "
                f"their ratio. With R_WE of 1 GOhm the output current is {dummy['iout_1g_na']:.3g} nA. Of this, "
                f"{dummy['iout_1g_na'] - dummy['offset_na']:.3g} nA is V(RE) / R_WE, which really flows through R_WE, "
                f"and the rest, {dummy['offset_na']:.3g} nA, is the block's own offset (I(iout) - V(RE) / R_WE).")
    body = [[f"{point['r_we_kohm']:.4g}", f"{point['vre_mv']:.4g}", f"{point['expected_ua']:.4g}",
             f"{point['iout_ua']:.4g}", f"{point['ratio']:.4f}"] for point in dummy["points"]]
    return out + [*grid(["R_WE (kOhm)", "V(RE) (mV)", "expected (uA)", "I(iout) (uA)", "ratio"], body), ""]


def caveats(inputs):
    rows, missed = inputs["rows"], inputs["crossing_misses"]
    out = heading("Caveats", "-")
    out += prose("The gain mismatch rests on the kit's statistical models as shipped. The sizing's mismatch of a "
                 "unit, the sign-off's samples and those of ``make mc`` all draw on the kit's mismatch sections, and "
                 "nothing here checks them against measured mismatch. The kit marks the threshold mismatch coefficient "
                 "of the PMOS, which sets the output mirror's gain, as estimated (see the page \"Gain mismatch\").")
    out += prose("CACE's corners move the transistors only, while the sign-off's locked corners move the resistors "
                 "and capacitors too, so CACE's figures at its slow and fast corners are not those of this page.")

    benches_run = [name.replace("startup", "start-up") for name in crossings.BENCHES]
    text = (f"``make crossings`` runs the {', '.join(benches_run[:-1])} and {benches_run[-1]} benches on the "
            "extracted layout at the crossings of the specification's ranges that the locked corners leave out "
            "(see the page \"Crossings\"). ")
    binding = [f"{name} at {condition} ({value})" for name, condition, value, stretched in missed if not stretched]
    text += f"Binding rows are missed there, {and_list(binding)}. " if binding else \
        "Every binding row is met at every crossing. "
    places = {}
    for name, condition, value, stretched in missed:
        if stretched:
            places.setdefault(name, []).append(f"{condition} ({value} {rows[name].get('unit', '')})")
    text += "".join(f"The stretch row {name} is missed at {and_list(found)}. " for name, found in places.items())
    out += prose(text.strip())

    bounds = []
    for name, (kind, bound) in vamodel.BOUNDS.items():
        if name not in VA_WORDS:
            raise DatasheetError(f"gamut.vamodel bounds {name}, which the page does not name")
        words, unit = VA_WORDS[name]
        bounds.append(f"the {words} within {bound * 100:g}%" if kind == "relative" else
                      f"the {words} within {bound:g} {unit}")
    others = [BENCH_WORDS[bench] for bench in vamodel.COMPARED if bench != "dc"]
    out += prose("The Verilog-A model models/potentiostat.va is fitted by ``gamut.vamodel`` from the extracted block "
                 "at the locked corners, which its parameter process selects, and carries no mismatch. "
                 "tests/test_vamodel.py holds it to the extracted block on the dc bench at every locked corner and "
                 f"on {and_list(others)} at tt, the loop and noise benches at C_WE of 200 nF, with "
                 f"{and_list(bounds)}. At 20 nF the model gives more phase margin and less noise than the block, so "
                 "the block's own figures govern there.")
    return out


def and_list(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def text(inputs, runs):
    """The page, from its inputs and its runs."""
    derived = derive(inputs, runs)
    out = overview(inputs["netlist"], inputs["corners"])
    out += pins(inputs["pins"])
    out += operating_range(inputs["corners"], inputs["found"], inputs["rows"], inputs["currents"])
    out += potential_and_current(inputs["corners"], inputs["found"], inputs["rows"])
    out += temperature(inputs["sweeps"]["tempco"], inputs["tempco_current"], inputs["sweeps_path"])
    out += specification(inputs["values"], inputs["rows"])
    out += stretch(inputs["values"], inputs["rows"], inputs["signoff"], inputs["report"])
    out += characteristics(inputs, runs, derived)
    out += caveats(inputs)
    return "\n".join(out).rstrip("\n") + "\n"


def derive(inputs, runs):
    noise, startup = typical_noise(inputs, runs), runs["startup", "tt"]
    return {"noise_band": (noise["frequency"][0], noise["frequency"][-1]),
            "noise_total": running_noise(noise["frequency"], noise["density"])[-1],
            "crossings": loop_crossings(runs["loop", "tt"]),
            "crossover": signoff_crossover(inputs["found"], inputs["loop_params"], inputs["values"].parent),
            "ramp": startup["ramp"],
            "startup": worst_of(inputs["values"], {"startup": inputs["rows"]["startup"]})["startup"]}
