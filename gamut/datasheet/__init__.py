"""The potentiostat's datasheet, doc/potentiostat.rst, and its plots (make datasheet)."""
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


class DatasheetError(RuntimeError):
    pass


def number(word):
    try:
        return spice.number(word)
    except spice.SpiceError as error:
        raise DatasheetError(str(error)) from None


def read_text(path, hint):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({hint}): {error}") from None


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name
