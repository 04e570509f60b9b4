Start-up of the extracted tree without its branch
=================================================

The layout of the fault startup_removed shorts the filter resistor RF. The p+ strip of the NMOS
ring is drawn midway between the first two NMOS groups, which without MS14 are the core and the
lowered reference resistor, so the strip (y -127.22 to -126.62 um) overlaps the six metal 1 joints
at the top of RF (y -128.825 to -126.84 um). Each segment of RF then runs from vss to a node of its
chain. The one at pd is a resistive start-up. The one at pbias holds M1's gate at 0 V, so M1
carries 59.9 uA at tt and 69.5 uA at ff_hot_high whatever the tree does, and V(RE) rests at 945.0
and 886.5 mV in place of 686.2 and 568.2 mV. The sign-off's times are the loop's approach to that
point, and without wiring capacitance they move by 0.02 ms or less.

With RF's joints on their own nodes again (rejoined), the tree still starts. As the supply rises pd
follows vdd through MP1, and the wiring capacitance lifts na, the gate of MB, which only the off
devices MA and MP2 hold down. At the end of the 1 us ramp na is at 0.937 V at tt (pd 3.071 V, nr
0.155 V, 148 nA in MB) and 1.027 V at ff_hot_high (pd 3.274 V, nr 0.251 V, 455 nA in MB). Either
the 27.3 fF from pd to na or the 11.3 fF from vdd to na alone starts the tree at all three corners.
Without wiring capacitance the rejoined netlist behaves as the schematic, so device geometry,
junctions and body ties add no path. The unfaulted extraction (``make extraction``) has 29.9 fF
from pd to na, so on the extracted layout the start-up row cannot show that the branch is needed.

The figures come from ``.venv/bin/python tests/cases/startup/study.py`` after ``patch -p1 <
tests/faults/startup_removed.patch``, ``make netlist layout`` (whose bias_tree.tcl gives the
coordinates) and ``signoff sim signoff/potentiostat.toml startup -j 2 --out build/fault_startup``,
the schematic rows from the same with ``--schematic``. An extracted row gives the current at the
operating point, a rejoined row at the end of the 1 us ramp and 2 ms into the 10 ms ramp.

=========== ============== ========== ========== ========================================
corner      netlist        1 us ramp  10 ms ramp current that starts the loop
=========== ============== ========== ========== ========================================
tt          schematic      2.96 ms    1.57 ms    not traced
tt          extracted      1.75 ms    0.12 ms    7.58 uA in the RF segment from pd to vss
tt          rejoined       0.21 ms    0.00 ms    56.6 nA and 5.95 pA from pd to na
tt          rejoined, no C 2.90 ms    1.51 ms    not traced
ss_cold_low rejoined       1.63 ms    0.89 ms    51.8 nA and 4.88 pA from pd to na
ff_hot_high schematic      settles    stays dead not traced
ff_hot_high extracted      0.77 ms    0.00 ms    10.2 uA in the RF segment from pd to vss
ff_hot_high rejoined       0.11 ms    0.00 ms    49.6 nA and 6.07 pA from pd to na
ff_hot_high rejoined, no C 0.32 ms    stays dead not traced
=========== ============== ========== ========== ========================================
