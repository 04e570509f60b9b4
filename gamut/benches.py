"""Plain ngspice decks from the CACE testbench templates, and a plain ngspice run of them.

Each bench is one xschem testbench in cace/templates with CACE{name} placeholders, and one
parameter of the CACE datasheet cace/potentiostat.yaml. `write` netlists each testbench with
xschem, as CACE does (the potentiostat's symbol made primitive, so its netlist comes from
elsewhere), and turns the netlist into a plain deck in build/benches/:

- CACE{name} of a condition becomes the ngspice parameter {name}, with the datasheet's typical
  value as a default that the sign-off's corner overrides (the last .param wins);
- the lines that load the potentiostat's netlist, the kit's models and the temperature go, since
  the sign-off (or `sim` here) supplies them for each corner;
- CACE{root} becomes $ROOT, the project's root;
- the line that writes the figures into CACE's data file becomes one `print NAME` for each,
  which ngspice prints as `NAME = value`.

`sim` runs the decks at one corner with plain ngspice, where CACE is not installed; `cace`
runs CACE on the datasheet, whole or at its typical condition alone.
"""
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
# lines that load what the sign-off supplies for each corner and sample: the cell's netlist, the
# models, the temperature and the mismatch seed
SUPPLIED = {"DUT_path": ".include", "include_DUT": ".include", "PDK_ROOT": ".lib", "PDK": ".lib",
            "corner": ".lib", "temperature": ".temp", "iterations": ".option"}
# CACE's names for its own run; a plain deck has no use for them
RUN_NAMES = {"simpath", "filename", "N", "random", "jobs", "templates", "DUT_name", "netlist_source"}


class BenchError(RuntimeError):
    pass


def datasheet(path=DATASHEET):
    """The datasheet's ngspice benches: {name: {"template", "variables", "defaults"}}."""
    try:
        sheet = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise BenchError(f"cannot read the datasheet {path}: {error}") from None
    if not isinstance(sheet, dict) or not isinstance(sheet.get("parameters"), dict):
        raise BenchError(f"{path} has no parameters")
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


def netlist(template, folder, templates=TEMPLATES, symbols=SYMBOLS):
    """The xschem netlist of one testbench, with the potentiostat as a primitive, as CACE makes it."""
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
    """The plain deck of bench `name` from the xschem netlist of its template."""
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
    head = [f"* {name} bench: written by gamut.benches from cace/templates/{template}; do not edit",
            "* defaults of the conditions; the sign-off sets its own after these"]
    head += [f".param {key}={value}" for key, value in used.items()]
    return "\n".join(head + body + [".end"]) + "\n"


def write(out=OUT, sheet=DATASHEET, templates=TEMPLATES, symbols=SYMBOLS, only=None):
    """Write build/benches/NAME.spice for every bench (or those in `only`); returns their paths."""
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
    """The deck run with plain ngspice at one corner; the deck's own defaults of vdd and of
    `params` give way, as they do to the sign-off's."""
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
    """{name: value} of the figures that a run printed; a missing or garbled one fails."""
    try:
        return spice.printed(log, [v.lower() for v in variables])
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def sim(corner_name, out=OUT, sheet=DATASHEET, only=None, cell_netlist=NETLIST, params=None):
    """Every bench's figures at one corner of the locked limits: {bench: {figure: value}}."""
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


# figures that a deck prints beside its data line, for the sizing report
EXTRA = {"loop": ["re_pole_khz", "cin_pf", "crossover_khz"]}
AGAINST = {"noise": {}, "loop": {"cdl_we": "200n"}, "dc": {}, "compliance": {}, "psrr": {}}


def against(out=OUT, sheet=DATASHEET, cell_netlist=NETLIST):
    """The noise and loop figures at every locked corner for the report beside the sizing's predictions,
    and those of the stretch rows."""
    sheet_benches = datasheet(sheet)
    found = {}
    for corner in spice.corners():
        for name, params in AGAINST.items():
            log = plain_run(Path(out) / f"{name}.spice", corner, Path(out) / "against" / corner.name / name,
                            cell_netlist, params=params)
            found.setdefault(corner.name, {})[name] = figures(log, sheet_benches[name]["variables"] + EXTRA.get(name, []))
    return found


# CI's short CACE pass runs this many mismatch samples
TYPICAL_ITERATIONS = 4


def typical_sheet(sheet=DATASHEET, out=ROOT / "build" / "cace"):
    """A copy of the datasheet with every condition at its typical value, for CI's short CACE pass;
    a collated Monte Carlo bench keeps its first few iterations."""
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
    """{bench: {figure: value}} from the data files of a CACE run at one condition; the
    collated Monte Carlo benches are left to cace_samples."""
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
    """[{figure: value}] of each iteration of a collated bench in a CACE run at one condition;
    exactly `count` data files must be there."""
    bench = datasheet(sheet)[name]
    files = sorted(Path(run_folder).glob(f"*/parameters/{name}/run_*/run_*/{Path(bench['template']).stem}_*.data"))
    if len(files) != count:
        raise BenchError(f"{len(files)} CACE data files of bench {name} under {run_folder}, not {count}")
    return [_data_values(path, bench["variables"]) for path in files]


def disagreements(first, second, relative=1e-3, absolute=1e-9):
    """The figures that two runs of the same benches give differently."""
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
    """{"bench.figure": row name} of the stretch rows of the locked limits."""
    try:
        rows = spice.spec_rows(limits)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return {row["figure"]: row["name"] for row in rows if row.get("stretch")}


SUMMARY_ROW = re.compile(r"^\|(.*)\|\s*$")


def cace_statuses(summary, sheet=DATASHEET):
    """{"bench.figure": (status, line)} of every spec entry of the datasheet, read from CACE's
    summary.md; a missing, repeated or unreadable row fails. A row without a minimum or a maximum
    is only reported, and its status is Reported where CACE shows it passed."""
    data = yaml.safe_load(Path(sheet).read_text())
    shown, reported = {}, set()
    for bench, parameter in data["parameters"].items():
        for figure, spec in (parameter.get("spec") or {}).items():
            shown[((spec or {}).get("display") or parameter.get("display") or bench, figure)] = f"{bench}.{figure}"
            if not {"minimum", "maximum"} & set(spec or {}):
                reported.add(f"{bench}.{figure}")
    try:
        lines = Path(summary).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read CACE's summary: {error}") from None
    found = {}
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
        key = shown.get((cells[0], cells[2]))
        if key is None:
            raise BenchError(f"{summary}: a row that no spec entry of the datasheet names: {line.strip()}")
        if key in found:
            raise BenchError(f"{summary}: two rows for {key}")
        status = cells[9].split()[0] if cells[9] else ""
        if status not in ("Pass", "Fail"):
            raise BenchError(f"{summary}: {key} has status {cells[9]!r}, neither Pass nor Fail")
        # CACE shows a row whose only target is `any` as passed once it has a value
        if key in reported:
            if status != "Pass":
                raise BenchError(f"{summary}: {key} has no limit, but CACE shows it {cells[9]!r}")
            status = "Reported"
        found[key] = (status, " | ".join(cells))
    if missing := sorted(set(shown.values()) - set(found)):
        raise BenchError(f"{summary} has no row for {', '.join(missing)}")
    return found


def judge(statuses, stretch):
    """The binding rows that CACE failed, and the stretch rows that it failed, each as a list of keys."""
    failed = sorted(key for key, (status, _) in statuses.items() if status == "Fail")
    return [key for key in failed if key not in stretch], [key for key in failed if key in stretch]


def cace(typical=False, jobs=None):
    """Run CACE on the schematic. CACE judges every row, stretch rows too; a binding row that
    fails, or a CACE error, fails here, and each stretch row that misses is named.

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
    # each job is one ngspice run of one thread, as in the sign-off
    jobs = jobs or os.cpu_count() or 1
    command = [program, str(sheet), "--source", "schematic", "-j", str(jobs), "--no-progress-bar",
               "--no-plot", "--run-path", str(runs)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (ROOT / "build" / "cace" / "cace.log").write_text(log)
    # CACE exits 2 where a row misses its limits, and otherwise 0 only when all went well
    if done.returncode not in (0, 2):
        raise BenchError(f"cace exited {done.returncode}; its log is build/cace/cace.log:\n{log[-3000:]}")
    summaries = sorted(runs.glob("*/summary.md"))
    if len(summaries) != 1:
        raise BenchError(f"{len(summaries)} CACE summaries under {runs}, not one")
    statuses = cace_statuses(summaries[0])
    binding, stretch = judge(statuses, stretch_figures())
    if done.returncode == 2 and not binding and not stretch:
        raise BenchError("cace exited 2, but its summary shows no row that fails")
    if done.returncode == 0 and (binding or stretch):
        raise BenchError(f"cace exited 0, but its summary fails {', '.join(binding + stretch)}")
    if binding:
        raise BenchError("CACE fails binding rows:\n" + "\n".join(statuses[key][1] for key in binding))
    notes = [f"stretch row {stretch_figures()[key]} missed in CACE: {statuses[key][1]}" for key in stretch]
    if not typical:
        return log, {}, notes
    measured = cace_figures(runs)
    plain = [name for name, bench in datasheet().items() if not bench["collate"]]
    if differ := disagreements(measured, sim("tt", only=plain)):
        raise BenchError("CACE and the plain decks disagree at the typical condition: " + "; ".join(differ))
    # a Monte Carlo bench draws its samples by CACE's seeds, which the plain decks do not share
    for name, bench in datasheet().items():
        if bench["collate"]:
            samples = cace_samples(runs, name, TYPICAL_ITERATIONS)
            for figure in samples[0]:
                values = [sample[figure] for sample in samples]
                notes.append(f"CACE typical {name}.{figure}: {len(values)} samples from {min(values):.6g} to {max(values):.6g}")
    return log, measured, notes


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
            log, measured, notes = cace(args.typical)
            print(log[-4000:])
            for line in notes:
                print(line)
            for bench, values in measured.items():
                for figure, value in values.items():
                    print(f"CACE typical {bench}.{figure} = {value:.6g}, as the plain deck at tt")
    except (BenchError, spice.SpiceError) as error:
        sys.exit(f"gamut.benches: {error}")


if __name__ == "__main__":
    main()
