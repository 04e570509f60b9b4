import pytest

from gamut.report import si


@pytest.mark.parametrize("value, text", [(983e-9, "983 nA"), (999.97e-9, "1 uA"), (999.4e-9, "999 nA"),
                                         (1e-6, "1 uA"), (-2.5e-3, "-2.5 mA"), (0.5e-15, "0.5 fA")])
def test_si_prefix_after_rounding(value, text):
    assert si(value, "A") == text

