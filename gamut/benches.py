import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import yaml

from . import spice

ROOT = spice.ROOT
DATASHEET = ROOT / "cace" / "potentiostat.yaml"
TEMPLATES = ROOT / "cace" / "templates"
SYMBOLS = ROOT / "xschem"
NETLIST = ROOT / "build" / "netlist" / "potentiostat.spice"
OUT = ROOT / "build" / "benches"

PLACEHOLDER = re.compile(r"CACE\{([^{}]*)\}")
DATA_LINE = re.compile(r"(?i)^(\s*)echo\s+((?:\$&\w+\s+)+)>\s*CACE\{simpath\}/CACE\{filename\}_CACE\{N\}\.data\s*$")
# loaded by the sign-off at each corner and sample
SUPPLIED = {"DUT_path": ".include", "include_DUT": ".include", "PDK_ROOT": ".lib", "PDK": ".lib",
            "corner": ".lib", "temperature": ".temp", "iterations": ".option"}
# CACE's own run names
RUN_NAMES = {"simpath", "filename", "N", "random", "jobs", "templates", "DUT_name", "netlist_source"}
# CACE's tools that measure the layout
LAYOUT_TOOLS = ("magic_area",)
# CACE's name of a layout figure, and the figure of its row in the locked limits
LAYOUT_FIGURES = {"area.area": "potentiostat.area_um2"}


class BenchError(RuntimeError):
    pass


def _sheet(path):
    try:
        sheet = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise BenchError(f"cannot read the datasheet {path}: {error}") from None
    if not isinstance(sheet, dict) or not isinstance(sheet.get("parameters"), dict):
        raise BenchError(f"{path} has no parameters")
    return sheet


def datasheet(path=DATASHEET):
    """{name: {"template", "variables", "defaults", "collate"}} of each ngspice bench."""
    sheet = _sheet(path)
    common = _typicals(sheet.get("default_conditions") or {}, path)
    found = {}
    for name, parameter in sheet["parameters"].items():
        tool = (parameter or {}).get("tool") or {}
        settings = tool.get("ngspice") if isinstance(tool, dict) else None
        if not settings:
            continue
        if not settings.get("template") or not settings.get("variables"):
            raise BenchError(f"{path}: bench {name} needs a template and its variables")
        defaults = common | _typicals(parameter.get("conditions") or {}, path)
        found[name] = {"template": settings["template"], "variables": [str(v) for v in settings["variables"]],
                       "defaults": defaults, "collate": settings.get("collate")}
    if not found:
        raise BenchError(f"{path} has no ngspice bench")
    return found


def _typicals(conditions, path):
    values = {}
    for name, spec in conditions.items():
        spec = spec or {}
        if "typical" in spec:
            values[name] = spec["typical"]
        elif spec.get("enumerate"):
            values[name] = spec["enumerate"][0]
        elif "minimum" in spec:
            values[name] = spec["minimum"]
        else:
            raise BenchError(f"{path}: condition {name} has no typical value")
    return values


def layout_parameters(path=DATASHEET):
    """The parameters that CACE measures on the layout, which it runs only with --source layout."""
    found = []
    for name, parameter in _sheet(path)["parameters"].items():
        tool = (parameter or {}).get("tool")
        tool = next(iter(tool), None) if isinstance(tool, dict) else tool
        if tool == "ngspice":
            continue
        if tool not in LAYOUT_TOOLS:
            raise BenchError(f"{path}: parameter {name} uses the tool {tool!r}, which gamut.benches does not run")
        found.append(name)
    return found


def layout_file(path=DATASHEET):
    """The GDS that CACE's layout parameters read, as CACE finds it from the datasheet's paths."""
    sheet = _sheet(path)
    paths = sheet.get("paths") or {}
    if "layout" not in paths or not sheet.get("name"):
        raise BenchError(f"{path} gives no layout path or no name")
    return (Path(path).parent / paths.get("root", ".") / paths["layout"] / f"{sheet['name']}.gds").resolve()


def netlist(template, folder, templates=TEMPLATES, symbols=SYMBOLS):
    """The xschem netlist of a testbench with the potentiostat made primitive, as CACE netlists it."""
    folder = Path(folder)
    source = Path(templates) / template
    if not source.is_file():
        raise BenchError(f"no testbench {source}")
    symbol = Path(symbols) / "potentiostat.sym"
    if not symbol.is_file():
        raise BenchError(f"no symbol {symbol}")
    primitive = folder / "primitive"
    primitive.mkdir(parents=True, exist_ok=True)
    (primitive / symbol.name).write_text(symbol.read_text().replace("type=subcircuit", "type=primitive"))
    home = Path.home() / ".xschem"
    home.mkdir(parents=True, exist_ok=True)
    rcfile = spice.kit_library().parents[1] / "xschem" / "xschemrc"
    name = Path(template).stem + ".xschem.spice"
    tcl = f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{primitive.resolve()} :{Path(templates).resolve()}"
    (folder / name).unlink(missing_ok=True)
    try:
        done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", tcl,
                               "-o", str(folder.resolve()), "-N", name, str(source.resolve())],
                              capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise BenchError("xschem is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"xschem ran past 120 s on {source}") from None
    out = folder / name
    if done.returncode != 0 or not out.is_file():
        raise BenchError(f"xschem wrote no netlist of {source} (exit {done.returncode}): {done.stderr.strip()[:300]}")
    text = out.read_text()
    if "IS MISSING" in text:
        raise BenchError(f"the netlist of {source} misses a symbol: "
                         + "; ".join(line for line in text.splitlines() if "IS MISSING" in line))
    return text


def convert(text, name, variables, defaults, template="?"):
    """The plain deck of a bench from the xschem netlist of its template. A condition becomes an
    ngspice parameter with the datasheet's typical value, the lines that the sign-off supplies go,
    and CACE's data line becomes one print for each figure."""
    used, lines, data_lines = {}, [], 0
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{template}, netlist line {number}"
        if "CACE[" in line:
            raise BenchError(f"{where}: a CACE[expression] has no plain-deck form; write it in ngspice")
        data = DATA_LINE.match(line)
        if data:
            names = [word[2:] for word in data[2].split()]
            if names != list(variables):
                raise BenchError(f"{where}: the data line writes {' '.join(names)}, "
                                 f"but the datasheet reads {' '.join(variables)}")
            lines += [f"{data[1]}print {figure}" for figure in names]
            data_lines += 1
            continue
        names = [match.split("=")[0] for match in PLACEHOLDER.findall(line)]
        supplied = [n for n in names if n in SUPPLIED]
        if supplied:
            keyword = line.split()[0].lower() if line.split() else ""
            if any(SUPPLIED[n] != keyword for n in supplied):
                raise BenchError(f"{where}: {', '.join(supplied)} may stand only in the line that loads it: {line.strip()}")
            continue
        if bad := [n for n in names if n in RUN_NAMES]:
            raise BenchError(f"{where}: CACE{{{bad[0]}}} belongs to CACE's own runs and has no plain-deck form")

        def parameter(match):
            key, _, default = match[1].partition("=")
            if key == "root":
                return "$ROOT"
            if key in defaults:
                used[key] = defaults[key]
            elif default:
                used[key] = default
            else:
                raise BenchError(f"{where}: CACE{{{key}}} is no condition of the datasheet")
            return "{" + key + "}"

        lines.append(PLACEHOLDER.sub(parameter, line))
    if data_lines != 1:
        raise BenchError(f"{template}: {data_lines} lines write the figures into CACE's data file, not one")
    body = [line for line in lines if not line.startswith("** sch_path") and line.strip() != ".end"]
    # the sign-off's own .param lines come after these, and the last one wins
    head = [f"* {name} bench: written by gamut.benches from cace/templates/{template}; do not edit",
            "* defaults of the conditions; the sign-off sets its own after these"]
    head += [f".param {key}={value}" for key, value in used.items()]
    return "\n".join(head + body + [".end"]) + "\n"


def write(out=OUT, sheet=DATASHEET, templates=TEMPLATES, symbols=SYMBOLS, only=None):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, bench in datasheet(sheet).items():
        if only and name not in only:
            continue
        text = netlist(bench["template"], out / "xschem", templates, symbols)
        deck = convert(text, name, bench["variables"], bench["defaults"], bench["template"])
        path = out / f"{name}.spice"
        path.write_text(deck)
        written.append(path)
    return written


def plain_run(deck, corner, folder, cell_netlist=NETLIST, root=ROOT, params=None, init=()):
    """The deck at one corner with plain ngspice. Its own .param lines for vdd and for `params`
    are dropped, as the sign-off's override them."""
    deck, cell_netlist = Path(deck), Path(cell_netlist)
    for path in (deck, cell_netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    params = dict(params or {})
    replaced = ["vdd", *params]
    lines = deck.read_text().splitlines()
    body = [line.replace("$ROOT", str(root)) for line in lines[1:]
            if not re.match(rf"(?i)^\s*\.param\s+({'|'.join(map(re.escape, replaced))})\s*=", line)
            and line.strip().lower() != ".end"]
    body += [f".param {name}={value}" for name, value in params.items()]
    text = cell_netlist.read_text() + "\n" + "\n".join(body)
    try:
        return spice.run(folder, f"{deck.stem} at {corner.name}", corner, text, init=init)
    except spice.SpiceError as error:
        raise BenchError(f"{deck.stem} at {corner.name}: {error}") from None


def figures(log, variables):
    """{name: value} of the printed figures; a missing or garbled one fails."""
    try:
        return spice.printed(log, [v.lower() for v in variables])
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def sim(corner_name, out=OUT, sheet=DATASHEET, only=None, cell_netlist=NETLIST, params=None):
    """{bench: {figure: value}} at one corner of the locked limits."""
    named = {corner.name: corner for corner in spice.corners()}
    if corner_name not in named:
        raise BenchError(f"no corner {corner_name}; the corners are {', '.join(named)}")
    results = {}
    for name, bench in datasheet(sheet).items():
        if only and name not in only:
            continue
        log = plain_run(Path(out) / f"{name}.spice", named[corner_name], Path(out) / "sim" / corner_name / name,
                        cell_netlist, params=params)
        results[name] = figures(log, bench["variables"])
    return results


# printed beside the data line, for the sizing report
EXTRA = {"loop": ["re_pole_khz", "cin_pf", "crossover_khz"]}
AGAINST = {"noise": {}, "loop": {"cdl_we": "200n"}, "dc": {}, "compliance": {}, "psrr": {}}


def against(out=OUT, sheet=DATASHEET, cell_netlist=NETLIST):
    """The figures at every locked corner for the sizing report."""
    sheet_benches = datasheet(sheet)
    found = {}
    for corner in spice.corners():
        for name, params in AGAINST.items():
            log = plain_run(Path(out) / f"{name}.spice", corner, Path(out) / "against" / corner.name / name,
                            cell_netlist, params=params)
            found.setdefault(corner.name, {})[name] = figures(log, sheet_benches[name]["variables"] + EXTRA.get(name, []))
    return found


# mismatch samples of the short CACE pass
TYPICAL_ITERATIONS = 4


def typical_sheet(sheet=DATASHEET, out=ROOT / "build" / "cace"):
    """The datasheet at its typical condition alone. A collated Monte Carlo bench keeps its first
    few iterations."""
    data = yaml.safe_load(Path(sheet).read_text())
    for conditions in [data.get("default_conditions") or {}] + [
            (p or {}).get("conditions") or {} for p in (data.get("parameters") or {}).values()]:
        for name, spec in list(conditions.items()):
            conditions[name] = {key: value for key, value in spec.items() if key not in ("minimum", "maximum", "enumerate", "step", "stepsize")}
            if name == "iterations":
                first = int(spec.get("minimum", 1))
                conditions[name] |= {"minimum": first, "maximum": first + TYPICAL_ITERATIONS - 1,
                                     "step": "linear", "stepsize": 1}
            else:
                conditions[name]["typical"] = _typicals({name: spec}, sheet)[name]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    data["paths"]["root"] = "../.."
    data["paths"]["templates"] = "cace/templates"
    path = out / "potentiostat.yaml"
    path.write_text("# written by gamut.benches from cace/potentiostat.yaml: every condition at its typical value,\n"
                    f"# and {TYPICAL_ITERATIONS} iterations of each Monte Carlo bench\n"
                    + yaml.safe_dump(data, sort_keys=False, allow_unicode=True))
    return path


def _data_values(path, variables):
    words = path.read_text().split()
    if len(words) != len(variables) or not all(re.fullmatch(spice.NUMBER, word) for word in words):
        raise BenchError(f"{path} holds {' '.join(words)!r}, not one number for each of {', '.join(variables)}")
    return dict(zip([v.lower() for v in variables], map(float, words)))


def cace_figures(run_folder, sheet=DATASHEET):
    """{bench: {figure: value}} from the data files of a CACE run at one condition, the
    collated benches left out."""
    found = {}
    for name, bench in datasheet(sheet).items():
        if bench["collate"]:
            continue
        files = sorted(Path(run_folder).glob(f"*/parameters/{name}/run_*/{Path(bench['template']).stem}_*.data"))
        if len(files) != 1:
            raise BenchError(f"{len(files)} CACE data files of bench {name} under {run_folder}, not one")
        found[name] = _data_values(files[0], bench["variables"])
    return found


def cace_samples(run_folder, name, count, sheet=DATASHEET):
    """[{figure: value}] of each iteration of a collated bench; there must be `count` of them."""
    bench = datasheet(sheet)[name]
    files = sorted(Path(run_folder).glob(f"*/parameters/{name}/run_*/run_*/{Path(bench['template']).stem}_*.data"))
    if len(files) != count:
        raise BenchError(f"{len(files)} CACE data files of bench {name} under {run_folder}, not {count}")
    return [_data_values(path, bench["variables"]) for path in files]


def disagreements(first, second, relative=1e-3, absolute=1e-9):
    out = []
    for bench in sorted(set(first) | set(second)):
        a, b = first.get(bench, {}), second.get(bench, {})
        for figure in sorted(set(a) | set(b)):
            if figure not in a or figure not in b:
                out.append(f"{bench}.{figure} is in one run only")
            elif abs(a[figure] - b[figure]) > max(absolute, relative * max(abs(a[figure]), abs(b[figure]))):
                out.append(f"{bench}.{figure}: {a[figure]:.6g} against {b[figure]:.6g}")
    return out


def stretch_figures(limits=spice.LIMITS):
    """{figure: row name} of the stretch rows of the locked limits."""
    try:
        rows = spice.spec_rows(limits)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return {row["figure"]: row["name"] for row in rows if row.get("stretch")}


SUMMARY_ROW = re.compile(r"^\|(.*)\|\s*$")
AREA_CELL = re.compile(rf"({spice.NUMBER}) µm²")


def _summary_rows(summary):
    """(cells, line) of each table row of CACE's summary.md, the heading and rule left out."""
    try:
        lines = Path(summary).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read CACE's summary: {error}") from None
    for line in lines:
        row = SUMMARY_ROW.match(line.strip())
        if not row:
            continue
        # CACE fills an empty cell with a zero-width space
        cells = [cell.replace("\u200b", "").strip() for cell in row[1].split("|")]
        if len(cells) != 10:
            raise BenchError(f"{summary}: a table row of {len(cells)} columns, not 10: {line.strip()}")
        if cells[0] == "Parameter" or set(cells[0]) <= set(":- "):
            continue
        yield cells, line


def _shown(sheet):
    """{(display, result): (parameter, "bench.figure")} of every spec entry, and the entries
    without a minimum or a maximum."""
    shown, reported = {}, set()
    for bench, parameter in _sheet(sheet)["parameters"].items():
        for figure, spec in ((parameter or {}).get("spec") or {}).items():
            key = f"{bench}.{figure}"
            shown[((spec or {}).get("display") or parameter.get("display") or bench, figure)] = (bench, key)
            if not {"minimum", "maximum"} & set(spec or {}):
                reported.add(key)
    return shown, reported


def cace_statuses(summary, sheet=DATASHEET, ran=None):
    """{figure: (status, row)} of every spec entry of the parameters in `ran` (all by default),
    read from CACE's summary.md; a missing, repeated or unreadable row fails. The other
    parameters must show Skip. A row without a minimum or a maximum is only reported, and its
    status is Reported where CACE shows it passed. A layout figure is keyed by its row's figure."""
    shown, reported = _shown(sheet)
    ran = set(ran) if ran is not None else {bench for bench, _ in shown.values()}
    found = {}
    for cells, line in _summary_rows(summary):
        if (cells[0], cells[2]) not in shown:
            raise BenchError(f"{summary}: a row that no spec entry of the datasheet names: {line.strip()}")
        bench, key = shown[(cells[0], cells[2])]
        status = cells[9].split()[0] if cells[9] else ""
        if bench not in ran:
            if status != "Skip":
                raise BenchError(f"{summary}: {key} was not run here, but CACE shows it {cells[9]!r}")
            continue
        if key in found:
            raise BenchError(f"{summary}: two rows for {key}")
        if status not in ("Pass", "Fail"):
            raise BenchError(f"{summary}: {key} has status {cells[9]!r}, neither Pass nor Fail")
        # a row whose only target is `any` passes once it has a value
        if key in reported:
            if status != "Pass":
                raise BenchError(f"{summary}: {key} has no limit, but CACE shows it {cells[9]!r}")
            status = "Reported"
        found[key] = (status, " | ".join(cells))
    if missing := sorted({key for bench, key in shown.values() if bench in ran} - set(found)):
        raise BenchError(f"{summary} has no row for {', '.join(missing)}")
    return {LAYOUT_FIGURES.get(key, key): value for key, value in found.items()}


def area_figure(row):
    """(value, limit) in um2 of the area row of CACE's summary, as gamut.benches joins its cells."""
    cells = row.split(" | ")
    if len(cells) != 10:
        raise BenchError(f"the area row has {len(cells)} columns, not 10: {row}")
    value, limit = AREA_CELL.fullmatch(cells[8]), AREA_CELL.fullmatch(cells[7])
    if not value or not limit:
        raise BenchError(f"the area row gives no value and maximum in µm²: {row}")
    return float(value[1]), float(limit[1])


def area_note(statuses, key, rows):
    """CACE's area, held to the limit of its row in the locked limits and to CACE's own verdict,
    because CACE scales the limit by the entry's unit before it judges."""
    if key not in statuses:
        raise BenchError(f"CACE gave no status for {key}")
    status, line = statuses[key]
    value, limit = area_figure(line)
    row = rows.get(key)
    if row is None or row.get("max") != limit:
        raise BenchError(f"CACE's area limit is {limit:g} µm², not that of the row of {key}")
    # CACE judges the unrounded area, so a value within the last printed digit may go either way
    if abs(value - limit) > 5e-4 and (value > limit) != (status == "Fail"):
        raise BenchError(f"CACE shows the area {status} at {value:g} µm² against {limit:g} µm²")
    return f"CACE area: {value:.3f} µm², row {row['name']} at most {limit:g} µm², {status}"


def merged_summary(schematic, layout, sheet=DATASHEET):
    """The schematic pass's summary with the rows of the layout parameters taken from the layout pass."""
    shown, _ = _shown(sheet)
    on_layout = layout_parameters(sheet)
    rows = {(cells[0], cells[2]): line for cells, line in _summary_rows(layout)
            if shown.get((cells[0], cells[2]), ("",))[0] in on_layout}
    out = []
    for line in Path(schematic).read_text().splitlines():
        row = SUMMARY_ROW.match(line.strip())
        cells = [cell.replace("\u200b", "").strip() for cell in row[1].split("|")] if row else []
        if len(cells) == 10 and (cells[0], cells[2]) in rows:
            line = rows[(cells[0], cells[2])]
        elif line.startswith("**netlist source**"):
            line += f", and layout for {', '.join(on_layout)}"
        out.append(line)
    return "\n".join(out) + "\n"


def judge(statuses, stretch):
    """The binding rows that CACE failed, and the stretch rows that it failed, each as a list of keys."""
    failed = sorted(key for key, (status, _) in statuses.items() if status == "Fail")
    return [key for key in failed if key not in stretch], [key for key in failed if key in stretch]


def _cace_pass(program, sheet, source, selection, folder, jobs, logs):
    # each job is one ngspice run of one thread, as in the sign-off
    command = [program, str(sheet), "--source", source, *selection, "-j", str(jobs), "--no-progress-bar",
               "--no-plot", "--run-path", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs.append(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    (ROOT / "build" / "cace" / "cace.log").write_text("\n".join(logs))
    # CACE exits 2 where a row misses its limits, and otherwise 0 only when all went well
    if done.returncode not in (0, 2):
        raise BenchError(f"cace --source {source} exited {done.returncode}; its log is build/cace/cace.log:\n"
                         f"{logs[-1][-3000:]}")
    summaries = sorted(Path(folder).glob("*/summary.md"))
    if len(summaries) != 1:
        raise BenchError(f"{len(summaries)} CACE summaries under {folder}, not one")
    return done.returncode, summaries[0]


def cace(typical=False, jobs=None):
    """Run CACE on the schematic, and its layout parameters on the layout that make built. CACE
    judges every row, stretch rows too; a binding row that fails, or a CACE error, fails here,
    and each stretch row that misses is named.

    At the typical condition, CACE's figures must also equal those of the plain decks at the
    locked typical corner, so that the datasheet cannot drift from the decks that the sign-off runs."""
    # the venv's own cace first, so that make needs no activated venv
    program = Path(sys.executable).parent / "cace"
    program = str(program) if program.is_file() else shutil.which("cace")
    if not program:
        raise BenchError("cace is not installed (pip install '.[cace]')")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    runs = ROOT / "build" / "cace" / ("typical" if typical else "runs")
    shutil.rmtree(runs, ignore_errors=True)
    sheet = typical_sheet() if typical else DATASHEET
    jobs = jobs or os.cpu_count() or 1
    on_layout = layout_parameters(sheet)
    if on_layout and not layout_file(sheet).is_file():
        raise BenchError(f"no layout {layout_file(sheet)} for CACE's {', '.join(on_layout)}; make builds it")

    # magic_area skips itself on the schematic, so the layout parameters get a pass of their own
    logs, statuses, summaries = [], {}, {}
    passes = [("schematic", ["--skip-parameter", *on_layout] if on_layout else [])]
    passes += [("layout", ["--parameter", *on_layout])] if on_layout else []
    everything = list(_sheet(sheet)["parameters"])
    for source, selection in passes:
        ran = on_layout if source == "layout" else [name for name in everything if name not in on_layout]
        code, summary = _cace_pass(program, sheet, source, selection, runs / source, jobs, logs)
        found = cace_statuses(summary, sheet, ran)
        failing = [key for key, (status, _) in found.items() if status == "Fail"]
        if code == 2 and not failing:
            raise BenchError(f"cace --source {source} exited 2, but its summary shows no row that fails")
        if code == 0 and failing:
            raise BenchError(f"cace --source {source} exited 0, but its summary fails {', '.join(failing)}")
        statuses |= found
        summaries[source] = summary
    if on_layout:
        text = merged_summary(summaries["schematic"], summaries["layout"], sheet)
    else:
        text = summaries["schematic"].read_text()
    (runs / "summary.md").write_text(text)

    stretch = stretch_figures()
    binding, missed = judge(statuses, stretch)
    if binding:
        raise BenchError("CACE fails binding rows:\n" + "\n".join(statuses[key][1] for key in binding))
    notes = [f"stretch row {stretch[key]} missed in CACE: {statuses[key][1]}" for key in missed]

    rows = {row["figure"]: row for row in spice.spec_rows()}
    notes += [area_note(statuses, key, rows) for shown, key in LAYOUT_FIGURES.items()
              if shown.partition(".")[0] in on_layout]
    if not typical:
        return text, {}, notes

    measured = cace_figures(runs / "schematic", sheet)
    plain = [name for name, bench in datasheet().items() if not bench["collate"]]
    if differ := disagreements(measured, sim("tt", only=plain)):
        raise BenchError("CACE and the plain decks disagree at the typical condition: " + "; ".join(differ))
    # a Monte Carlo bench draws its samples by CACE's seeds, which the plain decks do not share
    for name, bench in datasheet().items():
        if bench["collate"]:
            samples = cace_samples(runs / "schematic", name, TYPICAL_ITERATIONS, sheet)
            for figure in samples[0]:
                values = [sample[figure] for sample in samples]
                notes.append(f"CACE typical {name}.{figure}: {len(values)} samples from {min(values):.6g} to {max(values):.6g}")
    return text, measured, notes


def main():
    parser = argparse.ArgumentParser(description="plain ngspice decks from the CACE testbenches")
    commands = parser.add_subparsers(dest="command", required=True)
    put = commands.add_parser("write", help="write build/benches/NAME.spice")
    put.add_argument("--out", default=str(OUT))
    run = commands.add_parser("sim", help="run the decks with plain ngspice at one corner")
    run.add_argument("--corner", default="tt")
    run.add_argument("--bench", action="append")
    run.add_argument("--out", default=str(OUT))
    compare = commands.add_parser("against", help="figures at every corner for the sizing report")
    compare.add_argument("--out", default=str(OUT / "against.json"))
    characterise = commands.add_parser("cace", help="run CACE on the datasheet")
    characterise.add_argument("--typical", action="store_true")
    characterise.add_argument("--jobs", type=int, default=os.environ.get("CACE_JOBS"),
                              help="CACE's jobs (CACE_JOBS, or one for each core)")
    args = parser.parse_args()
    try:
        if args.command == "write":
            for path in write(args.out):
                print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
        elif args.command == "against":
            Path(args.out).write_text(json.dumps(against(), indent=1) + "\n")
        elif args.command == "sim":
            for bench, values in sim(args.corner, args.out, only=args.bench).items():
                for figure, value in values.items():
                    print(f"{args.corner} {bench}.{figure} = {value:.6g}")
        else:
            summary, measured, notes = cace(args.typical, args.jobs)
            print(summary)
            for line in notes:
                print(line)
            for bench, values in measured.items():
                for figure, value in values.items():
                    print(f"CACE typical {bench}.{figure} = {value:.6g}, as the plain deck at tt")
    except (BenchError, spice.SpiceError) as error:
        sys.exit(f"gamut.benches: {error}")


if __name__ == "__main__":
    main()
