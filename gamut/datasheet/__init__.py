"""The potentiostat's datasheet, doc/potentiostat.rst, and its plots (make datasheet)."""
import re
from pathlib import Path

from .. import benches, spice

ROOT = spice.ROOT
SPEC = ROOT / "build" / "extraction" / "layout" / "spec"
VALUES = SPEC / "values.csv"
NETLIST = ROOT / "build" / "extraction" / "layout" / "netlists" / "potentiostat.spice"
SWEEPS = ROOT / "build" / "sweeps" / "sweeps.json"
SIGNOFF_REPORT = ROOT / "build" / "signoff" / "potentiostat" / "report.json"
README = ROOT / "README.md"
MISMATCH_PAGE = ROOT / "doc" / "mismatch.rst"
CROSSINGS_PAGE = ROOT / "doc" / "crossings.rst"
DECKS = benches.OUT
RUNS = ROOT / "build" / "datasheet"
PAGE = ROOT / "doc" / "potentiostat.rst"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class DatasheetError(RuntimeError):
    pass


def number(word):
    """A SPICE number such as 6u, 1k or 200n."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", word.strip().lower())
    if not match:
        raise DatasheetError(f"{word!r} is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def read_text(path, hint):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({hint}): {error}") from None


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name
