"""The sizes that a generated cell draws, from the SPICE of its block."""
import re
from collections import defaultdict


def drawn_sizes(spice):
    """{instance: [total W, L]}: the units of one instance have their widths summed, and the segments
    of a resistor their lengths, its width read from the model's name. Dummies are left out."""
    found = defaultdict(lambda: [0.0, 0.0])
    for line in spice.splitlines():
        if not line.startswith("X") or "dummy" in line:
            continue
        name = re.match(r"X(\w+?)(_\d+)?\s", line)[1]
        sizes = dict(re.findall(r"\b([WL])=([0-9.]+)", line))
        if "W" in sizes:
            found[name] = [found[name][0] + float(sizes["W"]), float(sizes["L"])]
        else:
            width = re.search(r"_(\d)p(\d+)\s", line)
            found[name] = [float(f"{width[1]}.{width[2]}"), found[name][1] + float(sizes["L"])]
    return dict(found)
