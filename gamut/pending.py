"""The stretch: rows of signoff/pending against the stretch rows of the last signoff run (make signoff)."""
import argparse
import json
import re
import sys
from pathlib import Path

from . import spice

ROOT = spice.ROOT
REPORT = ROOT / "build" / "signoff" / "potentiostat" / "report.json"
PENDING = ROOT / "signoff" / "pending"
NOTE = re.compile(r"^stretch row (\S+), (met|missed|measured|not measured)( on the schematic)?: (.+)$")
PREFIX = "stretch:"
# the pending reason rounds the figure, the report gives seven digits
ROUNDING = 1e-3


class PendingError(RuntimeError):
    pass


def stretch_notes(path=REPORT):
    """{row: (status, text)} of the stretch rows in the spec check of a signoff report."""
    try:
        notes = json.loads(Path(path).read_text())["checks"]["spec"]["notes"]
    except OSError as error:
        raise PendingError(f"cannot read {path} (make signoff): {error}") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise PendingError(f"{path} has no notes of a spec check: {error!r}") from None
    if not isinstance(notes, list):
        raise PendingError(f"the spec notes of {path} are not a list")
    found = {}
    for note in notes:
        if not isinstance(note, str) or not note.startswith("stretch row "):
            continue
        match = NOTE.match(note)
        if not match:
            raise PendingError(f"{path}: cannot read the note {note!r}")
        name, status, schematic, text = match.groups()
        if name in found:
            raise PendingError(f"{path} notes stretch row {name} twice")
        found[name] = (status + (schematic or ""), text)
    return found


def pending_rows(path=PENDING):
    """{row: reason} of the stretch: rows of a pending list."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PendingError(f"cannot read {path}: {error}") from None
    found = {}
    for line in lines:
        if not line.startswith(PREFIX):
            continue
        key, _, reason = line.partition(" ")
        name = key[len(PREFIX):]
        if not re.fullmatch(r"\w+", name):
            raise PendingError(f"{path}: {key} does not name one stretch row")
        if name in found:
            raise PendingError(f"{path} lists {key} twice")
        if not reason.strip():
            raise PendingError(f"{path}: {key} gives no figure")
        found[name] = reason.strip()
    return found


def first_number(text):
    match = re.search(r"[-+]?\d[\d,]*(?:\.\d+)?", text)
    return float(match[0].replace(",", "")) if match else None


def disagreements(notes, rows, stretch_rows):
    """What is wrong with the pending rows, given the report's notes and the built cells' stretch rows."""
    out = []
    for name in stretch_rows:
        if name not in notes:
            out.append(f"the report has no note of stretch row {name}")
            continue
        status, text = notes[name]
        if status == "met":
            if name in rows:
                out.append(f"{PREFIX}{name} is listed, but the row is met: {text}")
            continue
        if name not in rows:
            out.append(f"stretch row {name} is {status} and has no {PREFIX}{name} row: {text}")
            continue
        figure, ours = first_number(text), first_number(rows[name])
        if figure is None or ours is None or abs(ours - figure) > ROUNDING * abs(figure):
            out.append(f"{PREFIX}{name} gives {ours}, the report {text}")
        where = re.search(r" at (\w+)", text)
        if where and where[1] in {corner.name for corner in spice.corners()} and where[1] not in rows[name]:
            out.append(f"{PREFIX}{name} does not name the corner {where[1]}")
    out += [f"{PREFIX}{name} names no stretch row of a built cell" for name in rows if name not in stretch_rows]
    return out


def main():
    parser = argparse.ArgumentParser(description="the stretch: rows of the pending list against the last signoff run")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args()
    try:
        stretch_rows = [row["name"] for row in spice.spec_rows() if row.get("stretch")]
        wrong = disagreements(stretch_notes(args.report), pending_rows(args.pending), stretch_rows)
    except (PendingError, spice.SpiceError) as error:
        sys.exit(f"gamut.pending: {error}")
    if wrong:
        sys.exit("gamut.pending: " + "\n  ".join(["the stretch rows of the pending list are not the report's:", *wrong]))
    print(f"gamut.pending: the {PREFIX} rows are the stretch rows that {args.report} missed")


if __name__ == "__main__":
    main()
