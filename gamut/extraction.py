"""Each binding row's worst figure on the schematic beside the extracted one, from the spec/values.csv
that `signoff sim` leaves for the two netlists (make extraction)."""
import argparse
import json
import sys
from pathlib import Path

from . import spice


class ExtractionError(RuntimeError):
    pass


def binding_rows(path=spice.LIMITS):
    try:
        rows = spice.spec_rows(path)
    except spice.SpiceError as error:
        raise ExtractionError(str(error)) from None
    return {row["name"]: row for row in rows if not row.get("stretch")}


def margin(value, row):
    """How far a value lies inside its row's bounds, in the row's unit; negative outside."""
    room = []
    if "max" in row:
        room.append(row["max"] - value)
    if "min" in row:
        room.append(value - row["min"])
    if not room:
        raise ExtractionError(f"row {row['name']} has no bound")
    return min(room)


def worst(path, rows):
    """{row: (value, where)} of the value with the least margin of each binding row in a values.csv."""
    try:
        records = spice.readings(path)
    except spice.SpiceError as error:
        raise ExtractionError(str(error)) from None
    found = {}
    for record in records:
        name, value = record["row"], record["value"]
        if name in rows and (name not in found or margin(value, rows[name]) < margin(found[name][0], rows[name])):
            found[name] = (value, record["where"])
    if missing := sorted(set(rows) - set(found)):
        raise ExtractionError(f"{path} has no value of {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description="worst figures on the schematic and after extraction")
    parser.add_argument("--schematic", default="build/extraction/schematic/spec/values.csv")
    parser.add_argument("--layout", default="build/extraction/layout/spec/values.csv")
    parser.add_argument("--out", default="build/extraction/rows.json")
    args = parser.parse_args()
    try:
        rows = binding_rows()
        schematic, layout = worst(args.schematic, rows), worst(args.layout, rows)
        found = {name: {"unit": rows[name].get("unit", ""), "schematic": schematic[name], "layout": layout[name]}
                 for name in rows}
    except ExtractionError as error:
        sys.exit(f"gamut.extraction: {error}")
    Path(args.out).write_text(json.dumps(found, indent=1) + "\n")


if __name__ == "__main__":
    main()
