import pytest

from gamut import coupling

NETLIST = """.subckt potentiostat vdd vss re ce iout vout
Cw4 ce re 1.2e-14
Cw5 re ce 0.3f
Cw20 g4 re 5.4e-14
Cw21 g4 vss 1e-15
Cw22 re vss 2e-15
Cw23 ce g4 4e-15
X1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
"""


def test_pairs_add_up_in_either_order():
    found = coupling.couplings(NETLIST)
    assert found["ce-re"] == pytest.approx(12.3e-15)
    assert found["g4-re"] == pytest.approx(54e-15)
    assert found["re-vss"] == pytest.approx(2e-15) and found["g4-ce"] == pytest.approx(4e-15)


def test_missing_net_or_garbled_value_fails():
    with pytest.raises(coupling.CouplingError, match="g4"):
        coupling.couplings("\n".join(line for line in NETLIST.splitlines() if " g4 " not in line))
    with pytest.raises(coupling.CouplingError, match="unreadable"):
        coupling.couplings(NETLIST.replace("5.4e-14", "5.4x"))


def test_built_extraction_reads_every_pair():
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "build/extraction/layout/netlists/potentiostat.spice"
    assert path.is_file(), "no extraction; run make"
    assert all(value > 0 for value in coupling.couplings(path.read_text()).values())
