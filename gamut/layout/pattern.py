import re
from collections import Counter

from .errors import LayoutError
from .kit import whole

DUMMY = "D"


def parse(text):
    """Rows of device letters, split by '/' or by white space; 'D' is a dummy."""
    if text is None or not str(text).strip():
        raise LayoutError("empty pattern")
    rows = [row for row in re.split(r"[/\s]+", str(text).strip()) if row]
    for row in rows:
        bad = sorted(set(re.sub(r"[A-Z]", "", row)))
        if bad:
            raise LayoutError(f"pattern {text!r} holds {''.join(bad)!r}; only letters A to Z are devices")
    if len({len(row) for row in rows}) != 1:
        raise LayoutError(f"pattern {text!r} has rows of unequal length")
    if all(letter == DUMMY for row in rows for letter in row):
        raise LayoutError(f"pattern {text!r} holds no device")
    return rows


def text(rows):
    return "/".join(rows)


def counts(rows):
    return Counter(letter for row in rows for letter in row if letter != DUMMY)


def centroid(rows, letter):
    places = [(c, r) for r, row in enumerate(rows) for c, cell in enumerate(row) if cell == letter]
    if not places:
        raise LayoutError(f"letter {letter!r} is not in the pattern")
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


def _spread(weights):
    """Interleave letters in proportion to their weights (largest remainder)."""
    total = sum(weights.values())
    placed = Counter()
    order = []
    for step in range(1, total + 1):
        letter = max(sorted(weights), key=lambda k: weights[k] * step / total - placed[k])
        placed[letter] += 1
        order.append(letter)
    return order


def common_centroid(units, rows=1, dummies=True):
    """Point-symmetric placement of units such as {'A': 10, 'B': 10}.

    Every letter is placed in pairs about the centre of the grid, so all centroids
    coincide there. A grid with an odd number of places puts the one letter of odd
    count at its centre. dummies is "ring" (or True) for a ring of 'D' around the
    array, "ends" for one 'D' at each end of every row, and "none" (or False).
    """
    style = _dummy_style(dummies)
    if not units:
        raise LayoutError("no devices to place")
    for letter, count in units.items():
        if not re.fullmatch(r"[A-Z]", letter) or letter == DUMMY:
            raise LayoutError(f"device letter {letter!r} must be one of A to Z other than {DUMMY}")
        whole(count, f"the unit count of device {letter}")
    total = sum(units.values())
    whole(rows, "the row count of a common-centroid placement")
    if total % rows:
        raise LayoutError(f"{total} units do not fill {rows} rows")
    columns = total // rows
    odd = sorted(letter for letter, count in units.items() if count % 2)
    if total % 2 == 0 and odd:
        raise LayoutError(
            f"units {dict(units)} cannot share a centroid: {', '.join(odd)} "
            f"{'has' if len(odd) == 1 else 'have'} an odd count on a grid with no centre place")
    if total % 2 and len(odd) != 1:
        raise LayoutError(f"units {dict(units)} cannot share a centroid: a grid with one centre place "
                          f"takes exactly one device of odd count")

    pairs = {letter: count // 2 for letter, count in units.items() if count // 2}
    half = _spread(pairs) if pairs else []
    places = total
    grid = [None] * places
    for index, letter in enumerate(half):
        grid[index] = letter
        grid[places - 1 - index] = letter
    if total % 2:
        grid[places // 2] = odd[0]
    lines = ["".join(grid[r * columns:(r + 1) * columns]) for r in range(rows)]
    if style != "none":
        lines = [DUMMY + line + DUMMY for line in lines]
    if style == "ring":
        lines = [DUMMY * (columns + 2)] + lines + [DUMMY * (columns + 2)]
    return lines


def _dummy_style(dummies):
    styles = {True: "ring", False: "none", "ring": "ring", "ends": "ends", "none": "none"}
    try:
        return styles[dummies]
    except (KeyError, TypeError):
        raise LayoutError(f"dummies is {dummies!r}; it must be ring, ends or none") from None
