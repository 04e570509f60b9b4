Start-up of the extracted tree without its branch
=================================================

On the extracted layout the bias tree starts without its start-up branch. As the supply rises pd
follows vdd through MP1, and the wiring capacitance lifts na, the gate of MB, which only the off
devices MA and MP2 hold down. At the end of the 1 us ramp at tt, na is at 0.936 V (pd 3.067 V, nr
0.154 V, 146 nA in MB), charged by 56.6 nA through the 27.3 fF from pd and 27.4 nA through the
11.3 fF from vdd. Either capacitor alone starts the tree at every locked corner, the one from vdd at
ss_cold_low only after 9.53 ms. Without wiring capacitance the tree behaves as the schematic. The
start-up row (5 ms) therefore cannot show on the extracted layout that the branch is needed, and
the fault startup_removed is not caught at any locked corner.

========================= ======= ======= =========== =========== =========== ===========
netlist                   tt      tt      ss_cold_low ss_cold_low ff_hot_high ff_hot_high
                          1 us    10 ms   1 us        10 ms       1 us        10 ms
========================= ======= ======= =========== =========== =========== ===========
schematic                 2.96 ms 1.57 ms dead        dead        settles     dead
extracted                 0.20 ms 0.00 ms 1.64 ms     0.89 ms     0.11 ms     0.00 ms
extracted, no wiring C    2.90 ms 1.51 ms dead        dead        0.32 ms     dead
extracted, pd-na C alone  0.21 ms 0.00 ms 1.74 ms     0.99 ms     0.11 ms     0.00 ms
extracted, vdd-na C alone 0.29 ms 0.00 ms 9.53 ms     8.57 ms     0.13 ms     0.00 ms
========================= ======= ======= =========== =========== =========== ===========

The unfaulted extraction (``make extraction``) has 29.9 fF from pd to na, of which 14.5 fF lies
between the pd and na spines (neighbouring metal 3 lines 0.6 um apart over the height of the cell),
11.1 fF between MP2's drains and MP1's drains and pd gates in the PMOS core and 4.0 fF between
MB's drain and MA's drain and MB's gate. Of its 11.3 fF from vdd to na, 10.8 fF is MP2's two drains
to the vdd net. This split is from one Magic extraction of that layout with via 2 erased along the
pd and na spines, so that each became a net of its own. Its script is not kept.

Until the layout generator was fixed in adbd11d, the fault's p+ strip under the NMOS core lay across
the top metal 1 joints of RF and shorted its segments to vss. The fault's earlier catch at
ss_cold_low (7.18 ms) came from that short and not from the missing branch. The study script
refuses a netlist whose RF segments end on vss.

The faulted extraction is from ``patch -p1 < tests/faults/startup_removed.patch``, ``make netlist
layout`` and ``signoff sim signoff/potentiostat.toml startup -j 4 --out build/fault_startup``, which
gives 0.206, 1.632 and 0.111 ms at the three corners. The extracted rows are from ``.venv/bin/python
tests/cases/startup/study.py -j 3``, whose 0 V probes shift them by up to 0.011 ms, the schematic
rows from that ``signoff sim`` with ``--schematic`` (not rerun). Dead is over 10 mV off at the end.
