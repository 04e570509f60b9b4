Stretch rows
============

The stretch rows of the specification gate nothing, but each one that the extracted layout misses
is kept as a pending row of the sign-off (``stretch:area``, ``stretch:psrr``, ``stretch:potential``
and ``stretch:compliance``) with its worst figure and corner. Four rows are missed. The
electrical figures below are those of ``make extraction`` at commit 8e8b936, which runs every bench
through ``signoff sim`` on the extracted layout at the three locked corners, and the area is that of
the last ``signoff run``.

+------------+------------------+-------------+-------------+------------------+
| row        | limit            | worst       | where       | run              |
+============+==================+=============+=============+==================+
| area       | 42,500 um2 or    | 61,451 um2  | bounding    | ``signoff run``  |
|            | less             |             | box         |                  |
+------------+------------------+-------------+-------------+------------------+
| psrr       | 60 dB or more    | 36.97 dB    | ss_cold_low | ``make           |
|            |                  |             |             | extraction``     |
+------------+------------------+-------------+-------------+------------------+
| potential  | 500 to 800 mV    | 820.3 mV    | ss_cold_low | ``make           |
|            |                  |             |             | extraction``     |
+------------+------------------+-------------+-------------+------------------+
| compliance | 0.4 V or more    | 0.320 V     | ss_cold_low | ``make           |
|            |                  |             |             | extraction``     |
+------------+------------------+-------------+-------------+------------------+

Area
----

The top cell is 288.18 um by 213.1 um (61,451 um2). The LEF that ``make`` wrote at 8e8b936 has the
same size, and ``signoff run`` was not repeated for this page. The output mirror and the bias tree
alone take 42,910 um2 by the bounding boxes of the same run (17,488 and 25,422 um2, as the Layout
page gives in its section Top cell), so the row cannot be met by placing the present cells more
closely.

A review measured where the area goes (the issue "Step 7b: the area row met by floorplan"). These
figures were not measured again here.

+-------------------------------+------------+-------------------------------------------------------+
| part                          | area (um2) | where                                                 |
+===============================+============+=======================================================+
| active gate                   | 9,917      | every device                                          |
+-------------------------------+------------+-------------------------------------------------------+
| dummy gate                    | 9,269      | mostly the output mirror, whose ring of dummy rows    |
|                               |            | holds 28 dummy units of 20/10 against 20 active ones  |
+-------------------------------+------------+-------------------------------------------------------+
| empty well and routing        | about      | the Mc5 band, the bias tree's bands of MPB1, MPB2 and |
|                               | 17,000     | the start-up stack, the region right of its NMOS      |
|                               |            | ring, the region below the mirror and the top channel |
+-------------------------------+------------+-------------------------------------------------------+

On paper the same review placed every device as it is in about 40,900 um2, with a dummy at each row
end and no dummy rows, the bias tree's bands side by side, RREF and RF beside the NMOS core and M1's
ring beside the front end's. The channel in metal 4 over the cells brings that to about 38,200 um2,
and one shared n-well and one p+ region for the whole block to about 30,000 um2.

Supply rejection
----------------

The psrr bench puts 1 V of ac on the supply at 100 Hz with 60 uA of sensor current and iout tied to
vout, and reads 51.13 dB at tt and 36.97 dB at ss_cold_low. The study script of the bench splits the
output's supply sensitivity into the sensor current, taken through the working electrode's source,
and the part that the output mirror adds, which is the output less the sensor current with both
taken as phasors. The figures below were printed by ``.venv/bin/python tests/cases/psrr/study.py``
at commit 3fc47c4, after ``make``, on ``build/extraction/layout/netlists/potentiostat.spice`` with
the deck ``build/benches/psrr.spice``, one plain ngspice run at each corner. Every sensitivity is
per volt of supply, and V(RE) is taken against V(WE).

+-----------------------------------------------------+---------+-------------+
| figure                                              | tt      | ss_cold_low |
+=====================================================+=========+=============+
| psrr (dB)                                           | 51.13   | 36.97       |
+-----------------------------------------------------+---------+-------------+
| output current (nA/V)                               | 188.8   | 878.1       |
+-----------------------------------------------------+---------+-------------+
| sensor current (nA/V)                               | 184.6   | 261.6       |
+-----------------------------------------------------+---------+-------------+
| added by the output mirror (nA/V)                   | 8.5     | 719.8       |
+-----------------------------------------------------+---------+-------------+
| V(RE) (mV/V)                                        | 1.220   | 1.819       |
+-----------------------------------------------------+---------+-------------+
| R_WE set by the bench (kOhm)                        | 11.215  | 13.468      |
+-----------------------------------------------------+---------+-------------+
| R_WE parallel to C_WE of 200 nF, at 100 Hz (uS)     | 154.1   | 146.0       |
+-----------------------------------------------------+---------+-------------+
| V(RE) sensitivity times that admittance (nA/V)      | 188.0   | 265.5       |
+-----------------------------------------------------+---------+-------------+
| vcas, dc (mV)                                       | 612.8   | 5.6         |
+-----------------------------------------------------+---------+-------------+
| M5's source-drain voltage per volt of supply        | 0.011   | 0.765       |
+-----------------------------------------------------+---------+-------------+

At tt the row is set by the cell current, not by the mirror. V(RE) moves 1.220 mV/V with the
supply, and the cell admits 154.1 uS at 100 Hz, mostly through C_WE, which accounts for the 184.6
nA/V of sensor current within 2%. The mirror adds 8.5 nA/V. With RL at 14.7 kOhm (the run's output
voltage over its output current), 60 dB allows about 68 nA/V at the output, so V(RE) must move less
than about 0.44 mV/V through the same admittance.

At ss_cold_low the mirror sets the row. vcas is biased by two PMOS diodes in series below vdd, and
at 2.7 V they leave it at 5.6 mV, so Mc5 no longer holds the drain of M5. The source-drain voltage
of M5 then takes 0.765 of the supply swing, and the mirror adds 719.8 of the 878.1 nA/V at the
output. The cell current is also larger there, because V(RE) moves 1.819 mV/V.

Potential
---------

V(RE) - V(WE) at 30 uA is 820.3 mV at ss_cold_low and 566.7 mV at ff_hot_high. It equals M2's
gate-source voltage at its bias current, which spans 253 mV over the corners against the row's
window of 300 mV, so the window can only be met by moving both ends at once.

A review ran M2 wider on the extracted block at commit 76c15df (the issue "Step 7a: the stretch rows
potential, compliance and supply rejection", section Measured causes). These runs were not repeated
here.

+-------------------+-------+-------+-------+-------+-------+
| M2 width          | x1    | x1.5  | x2    | x2.5  | x3    |
+===================+=======+=======+=======+=======+=======+
| ss_cold_low (mV)  | 820.3 | 802.6 | 789.9 | 780.0 | 771.9 |
+-------------------+-------+-------+-------+-------+-------+
| ff_hot_high (mV)  | 566.7 | 539.9 | 520.8 | 505.9 | 493.8 |
+-------------------+-------+-------+-------+-------+-------+

The x1 column is the figure of ``make extraction``. The window holds from about x1.6 to x2.7, with
14 mV of margin at best. At x2 the phase margin at ss_cold_low with R_RE of 5 kOhm, C_WE of 20 nF
and 60 uA fell from 70.0 to 61.4 degrees.

Compliance
----------

The counter branch can drop 0.320 V at 60 uA at ss_cold_low before V(RE) moves by 20 mV, against
the row's 0.4 V. M4's drain sits at vdd less Vsg3, and Vsg3 at 60 uA is largest at the slow, cold
corner with the 2.7 V supply. By the same review at 76c15df, which was not repeated here, M3 and M5
at twice the width and the same length give about 0.16 V less Vsg3 at a cost in area. A wider M4
(more capacitance on g4) and a lower potential each buy some of the rest. A shorter M3 would raise
its gm/I and the mismatch.

Attempts
--------

Each attempt of step 7 at these rows is recorded here as a section of its own, with the change, the
extracted figures of every binding and stretch row at the three corners, and why a missed row
missed.
