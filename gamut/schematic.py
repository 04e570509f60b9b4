import argparse
import json
import re
from pathlib import Path

ATTRIBUTES = ("W", "L", "mult")
KIT_SYMBOL = re.compile(r"^C \{sky130_fd_pr/\S+\.sym\}")
FIXED_WIDTH = re.compile(r"^C \{sky130_fd_pr/res_\w+_(\dp\d+)\.sym\}")


class SchematicError(ValueError):
    pass


def instances(text):
    """(name, first line, last line) of every multi-line kit instance block."""
    lines = text.split("\n")
    found = []
    index = 0
    while index < len(lines):
        line = lines[index]
        if KIT_SYMBOL.match(line) and not line.rstrip().endswith("}"):
            start = index
            while index < len(lines) and lines[index] != "}":
                index += 1
            if index == len(lines):
                raise SchematicError(f"instance at line {start + 1} has no closing brace")
            block = "\n".join(lines[start:index])
            match = re.search(r"\{name=(\S+)", block)
            if not match:
                raise SchematicError(f"instance at line {start + 1} has no name")
            found.append((match[1], start, index))
        elif KIT_SYMBOL.match(line):
            raise SchematicError(f"kit instance on one line at line {index + 1}; its sizes cannot be written")
        index += 1
    return found


def apply_sizes(text, sizes, cell):
    """The schematic with W, L and mult of every kit instance set from the sizing."""
    lines = text.split("\n")
    seen = set()
    for name, start, end in instances(text):
        if name not in sizes:
            raise SchematicError(f"{cell}: {name} is drawn but the sizing gives it no size")
        if name in seen:
            raise SchematicError(f"{cell}: {name} is drawn twice")
        seen.add(name)
        fixed = FIXED_WIDTH.search(lines[start])
        for attribute in ATTRIBUTES:
            value = sizes[name].get(attribute)
            if value is None:
                raise SchematicError(f"{cell}: the sizing gives {name} no {attribute}")
            rows = [k for k in range(start + 1, end) if lines[k].startswith(f"{attribute}=")]
            # a resistor symbol of one fixed width carries it in its name and has no W
            if fixed and attribute == "W" and not rows:
                width = float(fixed[1].replace("p", "."))
                if abs(width - value) > 1e-9:
                    raise SchematicError(f"{cell}: {name} is drawn {width:g} um wide, but the sizing gives W={value:g}")
                continue
            if len(rows) != 1:
                raise SchematicError(f"{cell}: {name} has {len(rows)} lines of {attribute}, not one")
            lines[rows[0]] = f"{attribute}={value:g}"
    missing = sorted(set(sizes) - seen)
    if missing:
        raise SchematicError(f"{cell}: the sizing sizes {', '.join(missing)}, which the schematic does not draw")
    return "\n".join(lines)


def write(sizes_path, source, target):
    sizes = json.loads(Path(sizes_path).read_text())["sizes"]
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, values in sorted(sizes.items()):
        schematic = Path(source) / f"{cell}.sch"
        if not schematic.is_file():
            raise SchematicError(f"no schematic {schematic} for the sized cell {cell}")
        (target / schematic.name).write_text(apply_sizes(schematic.read_text(), values, cell))
        written.append(target / schematic.name)
    return written


def main():
    parser = argparse.ArgumentParser(description="write the sizing's W, L and mult into the schematics")
    parser.add_argument("sizes")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()
    for path in write(args.sizes, args.source, args.target):
        print(path)


if __name__ == "__main__":
    main()
