import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("variants", ROOT / "tests" / "cases" / "window" / "variants.py")
variants = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(variants)

NETLIST = """XMPB1 vcas vcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2.5 nf=1
XMPC vcp vcp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1.75 nf=1
XM3 m3d in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=26 nf=1 mult=10 m=10
XM5 mid in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=26 nf=1 mult=10 m=10
XMc3 in vcas m3d vdd sky130_fd_pr__pfet_g5v0d10v5 L=3 W=26 nf=1 mult=10 m=10
XMc5 out vcas mid vdd sky130_fd_pr__pfet_g5v0d10v5 L=3 W=26 nf=1 mult=10 m=10
"""


def test_each_width_is_replaced_once_and_the_lengths_kept():
    text = variants.variant(NETLIST, 23, 1.5, 2)
    assert text.count("W=23 ") == 4 and "W=26" not in text
    assert "L=20 W=1.5 " in text and "L=20 W=2 " in text
    assert text.count("L=10 ") == 2 and text.count("L=3 ") == 2


@pytest.mark.parametrize("missing", ["XMc5", "XMPC"])
def test_missing_device_fails(missing):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(missing + " "))
    with pytest.raises(SystemExit, match=missing):
        variants.variant(text, 23, 1.5, 2)
