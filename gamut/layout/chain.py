from .array import TRACK_WIDTH
from .block import Block, Placed, Track, rect, via1
from .errors import LayoutError
from .kit import drawn_unit, net_tuple, point, snap, whole

JOG_WIDTH = 0.3
JOG_CLEARANCE = 0.3
# two via 2 pads of 0.6 um and their spacing
TRACK_CLEARANCE = 0.8


def device_chain(name, unit, count, ends, gate, body, names, links, origin=(0.0, 0.0)):
    """Units stacked in a column and joined in series, drain to source, from ends[0] to ends[1].

    The unit at the bottom takes ends[0] on its left stripe. Each link between two units is a
    metal 1 jog on alternating sides, outside the gate contact bars, so no strap crosses a
    channel. Every gate is tied by a metal 1 line down the middle of the column and leaves on a
    metal 2 track above the top unit; the two ends leave on metal 2 tracks at their units.
    names gives the instance name of each unit, bottom first, and links the count - 1 nets
    between them. The gate may be on either end, which makes the chain a diode-connected device
    of about count times the unit's L.
    """
    drawn_unit(unit, f"chain {name}")
    whole(count, f"the unit count of chain {name}")
    ends = net_tuple(ends, 2, f"the ends of chain {name}")
    if len(names) != count or len(links) != count - 1:
        raise LayoutError(f"a chain of {count} units needs {count} names and {count - 1} links, "
                          f"not {len(names)} and {len(links)}")
    if len(set(links) | set(ends)) != count + 1:
        raise LayoutError(f"the links {links} and ends {ends} of chain {name} repeat a net")

    nets = [ends[0], *links, ends[1]]
    # the gate or body may share a net with an end, and a port listed twice is miswired by ngspice
    block = Block(name, list(dict.fromkeys([ends[0], ends[1], gate, body, *links])))
    x0, y0 = point(origin, f"origin of chain {name}")
    # the source of each unit is on the side where the link from the unit below arrives
    sides = [-1 if index % 2 == 0 else 1 for index in range(count)]
    for index in range(count):
        y = snap(y0 + index * unit.pitch_y)
        block.devices.append(Placed(names[index], "S", unit, x0, y, nets[index + 1], gate, nets[index], body))
        block.tcl.append(f"gamut_unit {names[index]} {unit.device.generator} {unit.w:g} {unit.l:g} {x0:g} {y:g}")

    # series links
    stripe_edge = unit.l / 2 + unit.device.stripe_gap + unit.device.stripe_width
    jog_inner = stripe_edge + JOG_CLEARANCE
    jog_outer = jog_inner + JOG_WIDTH
    half = min(0.13, unit.w / 2)
    for index in range(count - 1):
        lower, upper = block.devices[index], block.devices[index + 1]
        side = sides[index + 1]
        inner, outer = x0 + side * (unit.l / 2 + unit.device.stripe_gap), x0 + side * jog_outer
        for y in (lower.y, upper.y):
            block.tcl.append(rect("metal1", inner, y - half, outer, y + half))
        block.tcl.append(rect("metal1", x0 + side * jog_inner, lower.y - half, outer, upper.y + half))

    # gates, leaving far enough above the top end track for the via 2 pads where both meet a spine
    top = block.devices[-1]
    gate_y = snap(top.y + max(unit.bar_y, TRACK_CLEARANCE))
    block.tcl.append(rect("metal1", x0 - 0.15, y0 + unit.bar_y - 0.1, x0 + 0.15, gate_y + 0.1))
    right = snap(x0 + jog_outer + 0.5)
    block.tcl += via1(x0, gate_y)
    block.tcl.append(rect("metal2", x0 - 0.3, gate_y - TRACK_WIDTH / 2, right, gate_y + TRACK_WIDTH / 2))
    block.tracks.append(Track(gate, gate_y, x0, right))

    # ends; a lone unit takes its second end out sideways and down, clear of the gate contact that
    # the generator draws below a short channel, so that the two end tracks do not cross
    first, last = block.devices[0], block.devices[-1]
    bottom = snap(y0 - unit.w / 2 - 0.6)
    for device, net, side in ((first, ends[0], sides[0]), (last, ends[1], -sides[-1])):
        x = snap(x0 + side * unit.stripe_x(1))
        y = device.y
        if count == 1 and net == ends[1]:
            inner = x0 + side * (unit.l / 2 + unit.device.stripe_gap)
            x = snap(x0 + side * (jog_inner + JOG_WIDTH / 2))
            y = snap(device.y - TRACK_CLEARANCE - unit.w / 2)
            block.tcl.append(rect("metal1", inner, device.y - half, x0 + side * jog_outer, device.y + half))
            block.tcl.append(rect("metal1", x0 + side * jog_inner, y, x0 + side * jog_outer, device.y + half))
            bottom = snap(y - 0.6)
        block.tcl += via1(x, y)
        block.tcl.append(rect("metal2", x - 0.3, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2))
        block.tracks.append(Track(net, y, x, right))

    well = unit.diffusion_half_x + unit.device.well_enclosure + 0.1
    block.bbox = (snap(x0 - max(well, jog_outer + 0.1)), bottom, right, snap(gate_y + 0.6))
    if unit.device.polarity == "p":
        block.tcl.insert(0, rect("nwell", *block.bbox))
    return block
