from collections.abc import Mapping

from . import pattern as patterns
from .block import Block, Placed, Track, rect, via1
from .errors import LayoutError
from .kit import coordinate, drawn_unit, net_tuple, point, snap

TRACK_WIDTH = 0.32
TRACK_PITCH_MIN = 0.72


def device_array(name, unit, pattern, nets, names, dummy, body, origin=(0.0, 0.0), net_order=None,
                 row_gaps=None):
    """Unit devices placed from a pattern, with metal 2 straps along every row.

    nets maps each letter to its (drain, gate, source) nets and names maps it to the
    instance name stem. Rows are read top to bottom, and the bottom row is centred on
    origin. Dummies have drain, gate and source shorted in metal 1 and tied to the
    dummy net. row_gaps maps a row index r to extra space between rows r and r + 1,
    for a tap strip; the middle of each gap is listed in the block's gaps.
    """
    drawn_unit(unit, f"array {name}")
    rows = patterns.parse(pattern) if isinstance(pattern, str) else patterns.parse("/".join(pattern))
    letters = set(patterns.counts(rows))
    missing = sorted(letters - set(nets)) + sorted(letters - set(names))
    if missing:
        raise LayoutError(f"pattern letters {', '.join(sorted(set(missing)))} have no nets or names")
    nets = {letter: net_tuple(nets[letter], 3, f"the drain, gate and source of {letter} in array {name}")
            for letter in letters}
    order = list(net_order or [])
    every = [dummy, body] + [net for letter in sorted(letters) for net in nets[letter]]
    for net in every:
        if net not in order:
            order.append(net)

    block = Block(name, order)
    x0, y0 = point(origin, f"origin of array {name}")
    if row_gaps is not None and not isinstance(row_gaps, Mapping):
        raise LayoutError(f"row gaps of array {name} map a row to its gap, not {row_gaps!r}")
    row_gaps = dict(row_gaps or {})
    for r, gap in row_gaps.items():
        if isinstance(r, bool) or not isinstance(r, int) or not 0 <= r < len(rows) - 1:
            raise LayoutError(f"row gap after row {r!r} is not between two rows of {len(rows)}")
        if coordinate(gap, f"row gap after row {r}") < 0:
            raise LayoutError(f"row gap after row {r} = {gap:g} um is negative, and a gap can only add space")
    row_y = [0.0] * len(rows)
    for r in range(len(rows) - 2, -1, -1):
        row_y[r] = snap(row_y[r + 1] + unit.pitch_y + row_gaps.get(r, 0.0))
    row_y = [snap(y0 + y) for y in row_y]
    block.gaps = [snap((row_y[r] + row_y[r + 1]) / 2) for r in sorted(row_gaps)]
    count = {letter: 0 for letter in letters}
    dummies = 0
    row_count = len(rows)
    columns = len(rows[0])
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            x = snap(x0 + c * unit.pitch_x)
            y = row_y[r]
            if letter == patterns.DUMMY:
                dummies += 1
                block.devices.append(Placed(f"{name}_dummy_{dummies}", letter, unit, x, y,
                                            dummy, dummy, dummy, body))
            else:
                count[letter] += 1
                drain, gate, source = nets[letter]
                block.devices.append(Placed(f"{names[letter]}_{count[letter]}", letter, unit, x, y,
                                            drain, gate, source, body))

    for device in block.devices:
        block.tcl.append(f"gamut_unit {device.name} {unit.device.generator} {unit.w:g} {unit.l:g} "
                         f"{device.x:g} {device.y:g}")

    left = snap(x0 - unit.pitch_x / 2)
    right = snap(x0 + (columns - 0.5) * unit.pitch_x)
    for r in range(row_count):
        y_row = row_y[r]
        in_row = [d for d in block.devices if abs(d.y - y_row) < 1e-6]
        block.tcl += _row_straps(block, unit, in_row, y_row, left, right, order)

    for device in block.devices:
        if device.letter == patterns.DUMMY:
            reach = unit.l / 2 + unit.device.stripe_gap + unit.device.stripe_width
            top = unit.w / 2 + unit.device.bar_gap + unit.device.bar_height
            block.tcl.append(rect("metal1", device.x - reach, device.y + unit.w / 2 - 0.3,
                                  device.x + reach, device.y + top))

    well = unit.diffusion_half_x + unit.device.well_enclosure + 0.1
    y_top = snap(row_y[0] + unit.w / 2 + 0.6)
    y_bottom = snap(y0 - unit.w / 2 - 0.6)
    block.bbox = (snap(x0 - well), y_bottom, snap(x0 + (columns - 1) * unit.pitch_x + well), y_top)
    if unit.device.polarity == "p":
        block.tcl.insert(0, rect("nwell", *block.bbox))
    return block


def _row_straps(block, unit, devices, y_row, left, right, order):
    tcl = []
    stripes = []
    gates = []
    for device in devices:
        if device.letter == patterns.DUMMY:
            stripes.append((device.drain, device.x + unit.stripe_x(+1)))
        else:
            stripes.append((device.source, device.x + unit.stripe_x(-1)))
            stripes.append((device.drain, device.x + unit.stripe_x(+1)))
            gates.append((device.gate, device.x))

    nets = sorted({net for net, _ in stripes}, key=order.index)
    room = unit.w / len(nets)
    if room < TRACK_PITCH_MIN:
        raise LayoutError(f"a row of W={unit.w:g} um has no room for straps of {len(nets)} nets")
    for index, net in enumerate(nets):
        y = snap(y_row - unit.w / 2 + (index + 0.5) * room)
        tcl.append(rect("metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2))
        block.tracks.append(Track(net, y, left, right))
        for stripe_net, x in stripes:
            if stripe_net == net:
                tcl += via1(x, y)

    gate_nets = sorted({net for net, _ in gates}, key=order.index)
    if len(gate_nets) > 2:
        raise LayoutError(f"a row can strap two gate nets, not {len(gate_nets)} ({', '.join(gate_nets)})")
    for net, side in zip(gate_nets, (+1, -1)):
        y = snap(y_row + side * unit.bar_y)
        tcl.append(rect("metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2))
        block.tracks.append(Track(net, y, left, right))
        for gate_net, x in gates:
            if gate_net == net:
                tcl += via1(x, y)
    return tcl
