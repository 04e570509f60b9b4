from .array import device_array
from .errors import LayoutError
from .kit import drawn_unit, whole

PLATE = "C"
DUMMY = "D"


def mos_capacitor(name, unit, count, gate, plate, body, rows=1, dummies=True, origin=(0.0, 0.0),
                  instance="MC", net_order=None, row_gaps=None, dummy=None):
    """count units in parallel, each with its gate on gate and its source and drain on plate.

    The units fill rows of equal length. With dummies, every row ends in a dummy, and
    more than one row also gets a dummy row above and below. Dummies are tied to
    dummy (default: plate). row_gaps counts rows from the top, dummy rows included,
    and the block's gaps give the heights of the tap strips that go in them.

    No tap is drawn here. Every diffusion must lie within 15 um of a tap (LU.2 and
    LU.3 in Magic's full deck), and tap strips just above and below a row reach a unit
    of W up to about 26 um, so a wider capacitor is split into more, narrower units.
    """
    drawn_unit(unit, f"capacitor {name}")
    whole(count, f"the unit count of capacitor {name}")
    if gate == plate:
        raise LayoutError(f"the gate and the plate of capacitor {name} are both on {gate}, which shorts it")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1 or count % rows:
        raise LayoutError(f"{count} units of capacitor {name} do not fill {rows!r} rows")

    columns = count // rows
    lines = [PLATE * columns] * rows
    if dummies:
        lines = [DUMMY + line + DUMMY for line in lines]
        if rows > 1:
            lines = [DUMMY * (columns + 2)] + lines + [DUMMY * (columns + 2)]

    order = list(dict.fromkeys(net_order or [gate, plate, body]))
    return device_array(name, unit, lines, nets={PLATE: (plate, gate, plate)}, names={PLATE: instance},
                        dummy=plate if dummy is None else dummy, body=body, origin=origin,
                        net_order=order, row_gaps=row_gaps)
