import csv
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .layout.kit import DEVICES

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "potentiostat.limits.toml"
CONFIG = ROOT / "signoff" / "potentiostat.toml"
CELL_FIGURES = ("area_um2", "width_um", "height_um")
VALUE_COLUMNS = ("row", "where", "value")
KIT = "sky130"
KIT_DEVICES = tuple(DEVICES)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|could not find a valid modelname|undefined parameter", re.I | re.M)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def number(word):
    """A SPICE number such as 6u, 1k or 200n."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", str(word).strip().lower())
    if not match:
        raise SpiceError(f"{word!r} is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def corners(path=LIMITS):
    """The corners of the locked limits, in their order."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners in {path}: {error}") from None
    if table.get("kit") != KIT:
        raise SpiceError(f"{path} names kit {table.get('kit')!r}; the models here are {KIT}'s")
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"corner {entry} in {path} is incomplete: {error}") from None
    if not found:
        raise SpiceError(f"{path} lists no corner")
    return found


def chosen_corners(names, path=LIMITS):
    """The locked corners named in a comma-separated list, in the list's order."""
    locked = {corner.name: corner for corner in corners(path)}
    wanted = names.split(",")
    if unknown := [name for name in wanted if name not in locked]:
        raise SpiceError(f"no corner {', '.join(unknown)}; the corners are {', '.join(locked)}")
    return [locked[name] for name in wanted]


def spec_rows(path=LIMITS, config=CONFIG):
    """The spec rows of the locked limits whose cell the configuration builds, in their order. A row
    names its cell by `cell`, or by the figure of a cell's size; any other row is the top cell's."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
        cells = tomllib.loads(Path(config).read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SpiceError(f"cannot read the rows of {path} and the cells of {config}: {error!r}") from None
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise SpiceError(f"{config} lists no cells by name: {cells!r}")
    if not isinstance(rows, list):
        raise SpiceError(f"{path} holds no list of spec rows")
    built = []
    for row in rows:
        if not isinstance(row, dict) or not {"name", "figure"} <= set(row):
            raise SpiceError(f"a spec row of {path} has no name or figure: {row}")
        if not isinstance(row["figure"], str) or not isinstance(row.get("cell", ""), str):
            raise SpiceError(f"spec row {row['name']} of {path} names its figure or cell by {row['figure']!r}, "
                             "not by a string")
        prefix, _, figure = row["figure"].partition(".")
        cell = row.get("cell") or (prefix if figure in CELL_FIGURES else cells[-1])
        if cell in cells:
            built.append(row)
    return built


def readings(path):
    """The records of a values.csv that signoff sim writes, each value a finite float."""
    try:
        with Path(path).open(newline="") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames or []
            records = list(reader)
    except (OSError, csv.Error) as error:
        raise SpiceError(f"cannot read {path}: {error}") from None
    if missing := [name for name in VALUE_COLUMNS if name not in header]:
        raise SpiceError(f"{path} has no column {', '.join(missing)} (its header is {','.join(header) or 'empty'})")
    if not records:
        raise SpiceError(f"{path} holds no value")
    for record in records:
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise SpiceError(f"{path}: {record['row']} at {record['where']} has the value {record['value']!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{path}: {record['row']} at {record['where']} is not finite")
        record["value"] = value
    return records


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"no model library at {path}")
    return path


def _section(path, name):
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise SpiceError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(corner, mismatch=False):
    """The kit's models at a corner, with the passives of the corner swapped in.

    The kit pairs its passive corners with typical transistors only, so the resistor
    and capacitor parameter files are replaced in the transistor corner's section.
    """
    section = corner.process + ("_mm" if mismatch else "")
    text = "\n".join(_section(kit_library(), section))
    if corner.res != "typ" or corner.cap != "typ":
        if "res_nom" not in text:
            raise SpiceError(f"section {section} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text.split("\n")


def header(corner, mismatch=False, seed=1):
    lines = model_lines(corner, mismatch)
    lines += [f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def run(folder, title, corner, body, mismatch=False, seed=1, timeout=900, init=()):
    """Run one ngspice deck in its own folder with one thread; returns the log text. init holds more
    lines of the .spiceinit, such as the osdi command that loads a compiled Verilog-A model."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                       + "".join(f"{line}\n" for line in init))
    deck = folder / "deck.sp"
    deck.write_text(f"* {title}\n{header(corner, mismatch, seed)}{body}\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s on {deck}") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.txt").write_text(log)
    problems = ERROR.findall(log)
    if done.returncode != 0 or problems:
        lines = [line for line in log.splitlines() if ERROR.search(line)][:5]
        raise SpiceError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(lines)}")
    return log


def printed(text, names):
    """{name: value} of lines 'name = number'; every name must appear exactly once."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        key = name.lower()
        if key not in names:
            continue
        if key in found:
            raise SpiceError(f"{name} is printed twice")
        if not re.fullmatch(NUMBER, value):
            raise SpiceError(f"{name} = {value} is not a number")
        found[key] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"the output has no {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise SpiceError(f"{', '.join(bad)} is not finite")
    return found


def table(text, columns, rows):
    """A wrdata table with a header of vector names: {name: [values]} for the columns asked."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SpiceError("the table is empty")
    head = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name not in head]
    if missing:
        raise SpiceError(f"the table has no column {', '.join(missing)}")
    body = lines[1:]
    if len(body) != rows:
        raise SpiceError(f"the table has {len(body)} rows, not {rows}")
    values = {name: [] for name in columns}
    for number, words in enumerate(body, 2):
        if len(words) != len(head):
            raise SpiceError(f"table line {number} has {len(words)} fields, not {len(head)}")
        for name in columns:
            word = words[head.index(name)]
            if not re.fullmatch(NUMBER, word):
                raise SpiceError(f"table line {number}: {word!r} is not a number")
            values[name].append(float(word))
    return values
