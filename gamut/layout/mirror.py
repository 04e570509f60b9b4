import math
from fractions import Fraction
from numbers import Real

from . import pattern as patterns
from .array import device_array
from .errors import LayoutError
from .kit import whole


def current_mirror(name, unit, input_units, ratio, nets, names=("MIN", "MOUT"), rows=1,
                   pattern=None, origin=(0.0, 0.0), net_order=None, row_gaps=None, dummies="ring"):
    """A matched mirror: input device A (diode), output device B = ratio x A, common centroid.

    nets holds 'input', 'output', 'source', 'body' and optionally 'dummy' (default: source).
    A pattern string may stand in for the generated placement; it must hold the same counts.
    """
    whole(input_units, f"the input units of mirror {name}")
    if isinstance(ratio, bool) or not isinstance(ratio, Real) or not math.isfinite(ratio):
        raise LayoutError(f"ratio {ratio!r} of mirror {name} is not a finite number")
    output_units = Fraction(str(ratio)) * input_units
    if output_units.denominator != 1 or output_units < 1:
        raise LayoutError(f"ratio {ratio} of {input_units} input units is {float(output_units):g} "
                          f"output units, which cannot be placed")
    counts = {"A": input_units, "B": whole(int(output_units), f"the output units of mirror {name}")}
    if pattern is None:
        rows_text = patterns.common_centroid(counts, rows, dummies)
    else:
        rows_text = patterns.parse(pattern)
        if dict(patterns.counts(rows_text)) != counts:
            raise LayoutError(f"pattern {pattern!r} does not hold {counts}")
    source = nets["source"]
    body = nets["body"]
    return device_array(
        name, unit, rows_text,
        nets={"A": (nets["input"], nets["input"], source), "B": (nets["output"], nets["input"], source)},
        names={"A": names[0], "B": names[1]},
        dummy=nets.get("dummy", source), body=body, origin=origin, net_order=net_order, row_gaps=row_gaps)
