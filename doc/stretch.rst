Stretch rows
============

The stretch rows of the specification gate nothing, but each one that the extracted layout misses
is kept as a pending row of the sign-off (``stretch:NAME``) with its worst figure and corner. At
commit 8e8b936 four rows were missed: the area, the supply rejection, the potential and the
compliance. Attempt 1 of step 7a (below) meets the potential and the compliance, attempt 2 the
supply rejection, and attempt 3 keeps them while the output mirror's cascodes hold from 0.6 to 60
uA; the floorplan of step 7b meets the area row, so every stretch row is met now. The figures of this table are those of
``make extraction`` and ``signoff run`` at commit 00c6995 (the floorplan of step 7b), which run
every bench through ``signoff sim`` on the extracted layout at the three locked corners.

+------------+--------------------+------------+------------+----------------------+
| row        | limit              | at 8e8b936 | now        | worst corner         |
+============+====================+============+============+======================+
| area       | 42,500 um2 or less | 61,451 um2 | 38,211 um2 | bounding box, met    |
+------------+--------------------+------------+------------+----------------------+
| psrr       | 60 dB or more      | 36.97 dB   | 63.60 dB   | ff_hot_high, met     |
+------------+--------------------+------------+------------+----------------------+
| potential  | 500 to 800 mV      | 820.3 mV   | 511.8 mV   | ff_hot_high, met     |
+------------+--------------------+------------+------------+----------------------+
| compliance | 0.4 V or more      | 0.320 V    | 0.418 V    | ss_cold_low, met     |
+------------+--------------------+------------+------------+----------------------+

The sections on each row below describe the block as it was at 8e8b936, before the attempts.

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

Each attempt of step 7a at these rows is recorded here with the change, the extracted figures of
every binding and stretch row at the three corners, and why a missed row missed. An attempt counts
when every binding row keeps the margins of the plan's section "Stretch rows": drift 5 mV or less,
gain error 1.0% or less, idle current 6 uA or less, noise 1.6 nA or less, phase margin 55 degrees or
more at 5 kOhm with the largest R_RE that keeps 45 degrees at no less than 27.6 kOhm (80% of 34.5
kOhm), mean plus 3 sigma at 6 uA 2.5% or less and start-up 2 ms or less.

Attempt 1: M2, M3 and M4 sized for the potential and the compliance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every change goes through ``gamut.sizing`` from the fit.

- M2 is 18 units of 26/5 (W/L of 94) in place of 10 units of 25/6 (W/L of 42). The sizing now takes,
  among the widths whose predicted noise meets the budget, the one whose predicted V(RE) lies
  farthest inside the window of 500 to 800 mV at every corner. At L = 6 um that width makes Cgs2
  2.2 times larger and lowers M2's pole under the crossover (43 degrees at ss_cold_low on the
  schematic), so L is 5 um, where the widest quiet width gives 11.5 mV of predicted margin at 1.5
  times the gate area. Units wider than 28 um fail the kit's latch-up rule LU.2 in the middle of
  the row, so the width is split into 18 units.
- M3 and M5 are sized so that Vsg3 at 60 uA at the slow corner is at most 1.52 V instead of 1.55 V
  (units of 23/10 in place of 20/10), and the cascode-bias diodes MPB1 and MPB2 follow them.
- M4's overdrive at 60 uA at the slow corner is held to 0.08 V instead of 0.15 V, with 8 units of
  18/1 in place of 4 units of 10/1. On the schematic, M4 alone at 0.06 V raised the compliance from
  0.320 to 0.385 V, and no further, so the rest comes from Vsg3 and from the lower potential.
- The crossover is placed 3.5 times under the RE pole instead of 3 times, which enlarges MCC from
  8/9 to 9/9. With 3 times, the largest R_RE that keeps 45 degrees fell to 26.99 kOhm at
  ss_cold_low (``make sweeps`` at commit 5ad32a9), under the 27.6 kOhm that an attempt must keep.
- MCC is placed beside M4 rather than under it, which keeps the growth of the block to 6.2%.

The figures are those of ``make extraction``, ``make sweeps`` and ``signoff run`` at commit 6640c0f,
and the mismatch that of ``make mc SAMPLES=300``.

+-------------------------------------------+---------+-------------+-------------+--------+
| row                                       | tt      | ss_cold_low | ff_hot_high | before |
+===========================================+=========+=============+=============+========+
| potential_drift (mV)                      | 0.49    | 0.43        | 0.57        | 0.57   |
+-------------------------------------------+---------+-------------+-------------+--------+
| gain_error (%)                            | 0.55    | 0.75        | 0.60        | 0.76   |
+-------------------------------------------+---------+-------------+-------------+--------+
| idle_current (uA)                         | 4.13    | 3.13        | 4.37        | 4.37   |
+-------------------------------------------+---------+-------------+-------------+--------+
| input_noise (nA rms)                      | 1.110   | 0.900       | 1.294       | 1.365  |
+-------------------------------------------+---------+-------------+-------------+--------+
| phase_margin, least of C_WE (deg)         | 61.6    | 67.8        | 56.8        | 67.7   |
+-------------------------------------------+---------+-------------+-------------+--------+
| largest R_RE for 45 degrees (kOhm)        | 37.74   | 29.46       | 43.98       | 34.52  |
+-------------------------------------------+---------+-------------+-------------+--------+
| startup (ms)                              | 0.15    | 0.47        | 0.08        | 0.61   |
+-------------------------------------------+---------+-------------+-------------+--------+
| potential (mV)                            | 641.1   | 786.4       | 514.1       | 820.3  |
+-------------------------------------------+---------+-------------+-------------+--------+
| compliance (V)                            | 1.191   | 0.404       | 1.612       | 0.320  |
+-------------------------------------------+---------+-------------+-------------+--------+
| psrr (dB)                                 | 50.84   | 37.05       | 50.74       | 36.97  |
+-------------------------------------------+---------+-------------+-------------+--------+
| gain_mismatch, mean + 3 sigma at 6 uA (%) | 1.91    |             |             | 1.86   |
+-------------------------------------------+---------+-------------+-------------+--------+
| area of the block (um2)                   | 65,250  |             |             | 61,451 |
+-------------------------------------------+---------+-------------+-------------+--------+

The before column gives each row's worst figure at commit 8e8b936. The mismatch row is at tt and
2.7 V over 300 samples of ``make mc`` (the page "Gain mismatch"), and the area is the whole block's.

The potential is met with 13.6 mV of margin at ss_cold_low and 14.1 mV at ff_hot_high, and the
compliance with 4 mV. The phase margin's worst case stays at ff_hot_high with 20 nF and falls from
67.7 to 56.8 degrees, which is the cost of the larger M2 and MCC. The area grew by 3,799 um2 (6.2%).
The mirror's rows are 15 um taller, and MCC beside M4 gives back part of that. The supply rejection
did not move, because no change of this attempt touches its causes (section Supply rejection). Over
the crossings of ``make crossings`` no binding row is missed, and the potential is missed at sf_hot
and fs_cold, which lie outside the locked corners.

Attempt 2: cascodes on M1 and on the mirror's input side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A schematic study (``tests/cases/psrr/levers.py``, which holds one device's voltages still at a time
in a copy of the netlist for the measurement only) split V(RE)'s movement of 1.23 mV/V at tt into
M1's source-drain voltage (about 93%), the core's PMOS mirror (the rest, through Iref) and the
start-up branch (nothing measurable). M1's drain, g4, sits at V(CE) + Vgs4, which does not follow
the supply, so M1's Vsd takes the whole supply swing and its channel-length modulation moves Iin. At
ss_cold_low, on the schematic, the output mirror adds 755 of the 876 nA/V, because vcas sits near
ground. The study edits the schematic netlist of commit 6640c0f, before this attempt, and was run
there as ``.venv/bin/python tests/cases/psrr/levers.py -j 3`` after ``make``. The attempt takes the
smallest set of changes that the study found to meet 60 dB at the three corners:

- Mc1, a PMOS cascode of 20/5 between M1's drain (the new net d1) and g4. Its gate is the new
  bias-tree port vcp, one PMOS diode MPC of 1.5/20 fed 0.5 uA by MCN, a core NMOS unit of half
  MCB's width. At L = 2 um the study found Mc1's impact ionisation at ss, -40 C and 3.6 V adding
  22 nA/V into g4, so L is 5 um. The kit's PMOS is now fitted at L = 5 um too.
- Mc3, a copy of Mc5 on the mirror's input side, between M3's drain (the new net m3d) and the
  input node, so that M3 and M5 see the same source-drain voltage at every supply and current.
  Mc3 and Mc5 share one cascode row.
- vcas from one replica PMOS diode MPB1 of 1/16 fed by MCB's 1 uA, in place of the two diodes
  MPB1 and MPB2 in series. MPB2 is removed. The NMOS core row is drawn in units of 7.5/4, so that
  MCN is one unit beside MCB's two.
- Mc1 stands beside M1 in M1's n-well ring, 1.5 um below M1's top, so that the metal 2 tracks of
  the two stay apart.

The sizes of MPB1, MPC and Mc1 are constants of ``gamut.sizing`` that the study chose, and MCN,
Mc3 and the fitted lengths follow from the sizing. The figures are those of ``make extraction``,
``make sweeps`` and ``signoff run`` at commit 8d963ec, and the mismatch that of ``make mc
SAMPLES=300``.

+-------------------------------------------+--------+-------------+-------------+-----------+
| row                                       | tt     | ss_cold_low | ff_hot_high | attempt 1 |
+===========================================+========+=============+=============+===========+
| potential_drift (mV)                      | 0.18   | 0.15        | 0.23        | 0.57      |
+-------------------------------------------+--------+-------------+-------------+-----------+
| gain_error (%)                            | 0.04   | 0.02        | 0.08        | 0.75      |
+-------------------------------------------+--------+-------------+-------------+-----------+
| idle_current (uA)                         | 4.60   | 4.39        | 4.85        | 4.37      |
+-------------------------------------------+--------+-------------+-------------+-----------+
| input_noise (nA rms)                      | 1.128  | 0.908       | 1.321       | 1.294     |
+-------------------------------------------+--------+-------------+-------------+-----------+
| phase_margin, least of C_WE (deg)         | 61.4   | 68.9        | 56.0        | 56.8      |
+-------------------------------------------+--------+-------------+-------------+-----------+
| largest R_RE for 45 degrees (kOhm)        | 45.53  | 36.67       | 46.77       | 29.46     |
+-------------------------------------------+--------+-------------+-------------+-----------+
| startup (ms)                              | 0.31   | 0.60        | 0.21        | 0.47      |
+-------------------------------------------+--------+-------------+-------------+-----------+
| potential (mV)                            | 639.6  | 785.9       | 511.9       | 786.4     |
+-------------------------------------------+--------+-------------+-------------+-----------+
| compliance (V)                            | 1.188  | 0.401       | 1.612       | 0.404     |
+-------------------------------------------+--------+-------------+-------------+-----------+
| psrr (dB)                                 | 69.99  | 68.86       | 67.74       | 37.05     |
+-------------------------------------------+--------+-------------+-------------+-----------+
| gain_mismatch, mean + 3 sigma at 6 uA (%) | 1.42   |             |             | 1.91      |
+-------------------------------------------+--------+-------------+-------------+-----------+
| area of the block (um2)                   | 67,524 |             |             | 65,250    |
+-------------------------------------------+--------+-------------+-------------+-----------+

Every binding row keeps the margins of an attempt, and the supply rejection is met at the three
corners, least at ff_hot_high (67.74 dB). The gain error falls to 0.08%, because M3 and M5 now see
the same source-drain voltage. The compliance keeps 1 mV of margin at ss_cold_low and the phase
margin 1 degree at ff_hot_high with 20 nF, so both are close to the limits of an attempt. The idle
current rises by 0.48 uA at ff_hot_high with the new branch of MCN and MPC. The area grew by 2,274
um2 over attempt 1, to 9.9% over the block at 8e8b936, while the bias tree shrank from 25,939 to
22,214 um2 with its thinner diode bands. Over the crossings of ``make crossings`` no binding row is
missed, and the potential is missed at sf_hot (471.0 mV) and fs_cold (819.6 mV), which the locked
corners leave out.

Attempt 3: the cascode window from 0.6 to 60 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tear channel reuses the output mirror with M3 carrying 0.6 to 60 uA, so Mc3 and Mc5 must stay
in saturation over that range at every corner. With attempt 2's replica diode of 1/16 an operating
point of the schematic put Mc3 in triode at 0.6 uA at ff_hot_high, 104 mV under its saturation
voltage, and M5's source-drain voltage then stood 134 mV above M3's. The attempt derives the two
cascode diodes from the fit and widens M3 and M5 to pay for the compliance that the window costs:

- The fit now gives each unit length's threshold rise with source-body voltage (0.5, 1.0 and 1.5
  V) and the kit's own saturation voltage at its fitting point. Mc3's body sits at the supply, and
  at tt its threshold rises by about 0.24 V at M3's source-drain voltage.
- ``gamut.sizing`` predicts the voltages of M3 under Mc3 from 0.6 to 60 uA at each corner and takes
  MPB1 as the width at L = 20 um that keeps the most margin above saturation (2.5/20 in place of
  1/16). MPC is chosen the same way for M1 and Mc1 at 60 uA with the nominal cell (1.75/20 in place
  of 1.5/20). The sizing report sets each predicted voltage and window beside an operating point at
  0.6, 6 and 60 uA at the three corners, and every one agrees within 20% (section Cascode bias).
- A replica that leaves Mc3 room at 0.6 uA at ff_hot_high leaves M3 less source-drain voltage at 60
  uA at ss_cold_low, and Vsg3 rises as M3 nears the edge of saturation. With M3 and M5 as before
  (units of 23/10) the compliance fell to 0.3915 V on the schematic. Vsg3 at 60 uA at the slow
  corner is therefore held to 1.495 V instead of 1.52 V, which makes the units 26/10 (and Mc3 and
  Mc5 26/3). Units of 27/10 broke Magic's latch-up rule LU.3 in the middle of the mirror's rows.

The costs of each lever on the schematic, from ``.venv/bin/python tests/cases/window/variants.py``
after ``make`` at this attempt (copies of the sized netlist, the compliance and psrr decks of ``make
benches``, and the operating points of ``gamut.opcheck``). The margins are the least over 0.6, 6 and
60 uA of the source-drain voltage above the kit's saturation voltage, for M3 at ss_cold_low and for
Mc3 at ff_hot_high, where each is least.

+------------------+----------+--------+--------------------+--------------+--------------+--------------+
| M3 units, MPB1,  | M3 (mV)  | Mc3    | compliance at      | psrr at      | psrr at      | note         |
| MPC              |          | (mV)   | ss_cold_low (V)    | ss_cold_low  | ff_hot_high  |              |
|                  |          |        |                    | (dB)         | (dB)         |              |
+==================+==========+========+====================+==============+==============+==============+
| 23/10, 1.5, 1.75 | 170      | -66    | 0.4002             | 68.26        | 66.94        | Mc3 in       |
|                  |          |        |                    |              |              | triode       |
+------------------+----------+--------+--------------------+--------------+--------------+--------------+
| 23/10, 2.5, 1.75 | 34       | 77     | 0.3915             | 61.67        | 62.85        | compliance   |
|                  |          |        |                    |              |              | missed       |
+------------------+----------+--------+--------------------+--------------+--------------+--------------+
| 26/10, 1.5, 1.75 | 196      | -70    | 0.4190             | 68.55        | 66.96        | Mc3 in       |
|                  |          |        |                    |              |              | triode       |
+------------------+----------+--------+--------------------+--------------+--------------+--------------+
| 26/10, 2.0, 1.75 | 116      | -8     | 0.4184             | 67.25        | 65.21        | Mc3 in       |
|                  |          |        |                    |              |              | triode       |
+------------------+----------+--------+--------------------+--------------+--------------+--------------+
| 26/10, 2.5, 1.75 | 60       | 65     | 0.4174             | 64.19        | 63.31        | chosen       |
+------------------+----------+--------+--------------------+--------------+--------------+--------------+
| 26/10, 3.0, 1.75 | 19       | 123    | 0.4157             | 59.59        | 61.09        | psrr missed  |
+------------------+----------+--------+--------------------+--------------+--------------+--------------+
| 26/10, 2.5, 1.25 | 60       | 65     | 0.4173             | 64.37        | 63.55        |              |
+------------------+----------+--------+--------------------+--------------+--------------+--------------+
| 26/10, 2.5, 2.25 | 60       | 65     | 0.4176             | 63.03        | 62.72        |              |
+------------------+----------+--------+--------------------+--------------+--------------+--------------+

MPB1's width trades Mc3's room at 0.6 uA against M5's room at 60 uA, which the supply rejection
needs, and MPC barely moves either row.

The sizing also predicts Iin's and V(RE)'s change per volt of supply, from MP2's source-drain
voltage through the loop of MA and RREF. It agrees within 20% at tt and ff_hot_high and reads 1.74
times low at ss_cold_low. ``.venv/bin/python tests/cases/window/parts.py`` holds one device's
source-drain voltage at its dc value at a time, at 60 uA on the schematic of this attempt. Holding
MP2's takes Iin's 2.110 nA/V at tt to 0.254 nA/V, and its 2.594 nA/V at ss_cold_low to 0.637 nA/V.
Holding Mc1's, MCN's or MB's takes off 0.1 to 0.7 nA/V each, and MA's nothing. At ss_cold_low MP2
sits 0.62 V from its source, under the 1.2 to 2.2 V over which the fit takes lambda, so the
prediction's lambda is too small there. The miss is listed (tests/test_opcheck.py). The window is narrowest at ff_hot_high, where the
prediction gives 0.162 V and the operating points 0.182 V of replica drop.

The figures are those of ``make extraction``, ``make sweeps`` and ``signoff run`` at commit
7bda771, and the mismatch that of ``make mc SAMPLES=300``.

+-------------------------------------------+--------+-------------+-------------+-----------+
| row                                       | tt     | ss_cold_low | ff_hot_high | attempt 2 |
+===========================================+========+=============+=============+===========+
| potential_drift (mV)                      | 0.18   | 0.15        | 0.23        | 0.23      |
+-------------------------------------------+--------+-------------+-------------+-----------+
| gain_error (%)                            | 0.08   | 0.02        | 0.18        | 0.08      |
+-------------------------------------------+--------+-------------+-------------+-----------+
| idle_current (uA)                         | 4.60   | 4.39        | 4.85        | 4.85      |
+-------------------------------------------+--------+-------------+-------------+-----------+
| input_noise (nA rms)                      | 1.127  | 0.906       | 1.320       | 1.321     |
+-------------------------------------------+--------+-------------+-------------+-----------+
| phase_margin, least of C_WE (deg)         | 61.8   | 69.2        | 56.3        | 56.0      |
+-------------------------------------------+--------+-------------+-------------+-----------+
| largest R_RE for 45 degrees (kOhm)        | 45.80  | 35.39       | 47.95       | 36.67     |
+-------------------------------------------+--------+-------------+-------------+-----------+
| startup (ms)                              | 0.42   | 0.73        | 0.29        | 0.60      |
+-------------------------------------------+--------+-------------+-------------+-----------+
| potential (mV)                            | 639.5  | 785.8       | 511.8       | 511.9     |
+-------------------------------------------+--------+-------------+-------------+-----------+
| compliance (V)                            | 1.192  | 0.418       | 1.612       | 0.401     |
+-------------------------------------------+--------+-------------+-------------+-----------+
| psrr (dB)                                 | 67.44  | 64.67       | 63.75       | 67.74     |
+-------------------------------------------+--------+-------------+-------------+-----------+
| gain_mismatch, mean + 3 sigma at 6 uA (%) | 1.45   |             |             | 1.42      |
+-------------------------------------------+--------+-------------+-------------+-----------+
| area of the block (um2)                   | 71,904 |             |             | 67,524    |
+-------------------------------------------+--------+-------------+-------------+-----------+

Every binding and stretch row is met. The attempt 2 column gives each row's worst figure there.
The compliance gains 17 mV of margin at ss_cold_low and the supply rejection gives up 4 dB at
ff_hot_high, where M5 now sits closer to saturation. The area grows by 4,380 um2, because the
mirror's rows are taller, to 17.0% over the block at 8e8b936, more than the 10% that step 7a
allows; the floorplan of step 7b is to take it back. The mismatch at 6 uA falls to 1.45% with the
larger units. Over the crossings of ``make crossings`` no binding row is missed, and the potential
is missed at sf_hot (470.8 mV) and fs_cold (819.5 mV), as before.

Floorplan of step 7b
~~~~~~~~~~~~~~~~~~~~

The three cells were redrawn on the design of attempt 3 (the page Layout). Every row of the output
mirror and of the bias tree carries a dummy at each end and no dummy rows; the output mirror holds
M3 and M5 and beside them Mc3 and Mc5 in the same two rows; the bias tree puts MCF, the start-up stack
and the two cascode diodes side by side in one band, and RREF and RF beside the NMOS core; the top
cell gives M2's source its own spine to the vss port, runs re between vss spines and ties every
ring on its four sides. The figures are those of ``signoff run`` at commit 00c6995.

+----------------+-----------------------+-------------+
| cell           | area (um2)            | attempt 3   |
+================+=======================+=============+
| output_mirror  | 11,098                | 22,048      |
+----------------+-----------------------+-------------+
| bias_tree      | 10,584                | 22,448      |
+----------------+-----------------------+-------------+
| potentiostat   | 38,211 (361.09 um by  | 71,904      |
|                | 105.82 um)            |             |
+----------------+-----------------------+-------------+

The area row (42,500 um2) is met with the first floorplan drawn, so no further attempts were drawn,
and the moonshot of 30,000 um2 was not tried. Every binding and stretch row is met after extraction:
drift 0.23 mV, gain error 0.18%, idle 4.85 uA, noise 1.319 nA, phase margin 52.5 degrees
(ff_hot_high, 20 nF), mean + 3 sigma at 6 uA 1.35% (40 samples of the sign-off) and 1.43% (300
samples of ``make mc``), start-up 0.73 ms, psrr 63.60 dB,
potential 511.8 mV and compliance 0.418 V. The phase margin falls from attempt 3's 56.3 degrees,
under the 55 degrees that step 7a asks of an attempt but above the row's 45, because g4's wiring
runs the length of the spine column. The bounding box leaves an empty strip right of the bias tree
under the output mirror.

Wire resistance on the floorplan of step 7b
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench was run once on an extraction of commit 00c6995 with wire resistance, at tt and
ss_cold_low (``.venv/bin/python -m gamut.rcstudy --folder build/rc -j 3``, the command of ``make rc``,
34 minutes on three cores beside other runs), and set beside the C-only figures of ``make
extraction``. The mismatch row gives the same pairs at both corners, because it runs at tt only.

+-----------------------------+-------------+-------------+--------+
| row                         | where       | C-only      | RC     |
+=============================+=============+=============+========+
| potential_drift (mV)        | tt          | 0.183       | 0.249  |
+-----------------------------+-------------+-------------+--------+
| potential_drift (mV)        | ss_cold_low | 0.147       | 0.208  |
+-----------------------------+-------------+-------------+--------+
| gain_error (%)              | ss_cold_low | 0.021       | 0.022  |
+-----------------------------+-------------+-------------+--------+
| phase_margin, 20 nF (deg)   | tt          | 56.99       | 57.10  |
+-----------------------------+-------------+-------------+--------+
| phase_margin, 20 nF (deg)   | ss_cold_low | 62.53       | 63.92  |
+-----------------------------+-------------+-------------+--------+
| gain_mismatch at 6 uA (%)   | tt          | -1.35, 1.29 | -1.35, |
|                             |             |             | 1.29   |
+-----------------------------+-------------+-------------+--------+
| startup (ms)                | ss_cold_low | 0.729       | 0.798  |
+-----------------------------+-------------+-------------+--------+
| psrr (dB)                   | ss_cold_low | 64.40       | 63.79  |
+-----------------------------+-------------+-------------+--------+
| compliance (V)              | ss_cold_low | 0.418       | 0.405  |
+-----------------------------+-------------+-------------+--------+

Idle current, noise and potential agree within 0.1%. M2's source now sits 0.031 mV above the vss
pin at both 6 and 60 uA (mean of its units, tt), against 0.197 and 1.294 mV on attempt 3's layout,
where it shared RL's return, so the drift on the RC netlist now reads above the C-only figure rather
than under it. RL's vss end rises from 0.162 to 1.542 mV. The loop bench gives a margin at every
case with wire resistance. On the interim layout of commit 7453d81 (the old top cell around the
redrawn subcells) it had refused every loop case, the loop gain being negative at its lowest
frequency. The compliance keeps 5 mV of margin with wire resistance.

Loop gain with wire resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A review run on an extraction with wire resistance had shown the loop's phase at 3.16 kHz and 60 uA
within 0.9 degrees of -180 with abs(T) = 63. The dc and loop benches were run once outside CI on the
layout of attempt 1 (commit d453d28), with a copy of the sign-off's configuration that adds
``parasitics = "rc"`` (``signoff sim build/rc/potentiostat.toml dc loop --corner tt,ss_cold_low --at
cdl_we=200n -j 4``), and the loop gain at 60 uA was written from 100 Hz to 1 MHz with the bench's
own circuit and formula. The RC decks took 14 to 35 minutes each.

+----------------------------+-----------+--------+--------------------+-----------------+
| figure                     | tt C-only | tt RC  | ss_cold_low C-only | ss_cold_low RC  |
+============================+===========+========+====================+=================+
| potential (mV)             | 641.13    | 641.44 | 786.43             | 786.77          |
+----------------------------+-----------+--------+--------------------+-----------------+
| drift (mV)                 | 0.488     | 0.110  | 0.426              | 0.054           |
+----------------------------+-----------+--------+--------------------+-----------------+
| gain error (%)             | 0.554     | 0.553  | 0.749              | 0.760           |
+----------------------------+-----------+--------+--------------------+-----------------+
| phase margin (deg)         | 74.86     | 73.78  | 71.84              | 71.43           |
+----------------------------+-----------+--------+--------------------+-----------------+
| smallest phase (deg)       | 74.86     | 73.78  | 71.84              | 62.91           |
+----------------------------+-----------+--------+--------------------+-----------------+
| crossover (kHz)            | 340.7     | 313.5  | 423.5              | 375.8           |
+----------------------------+-----------+--------+--------------------+-----------------+

The dip is real, and the vss wiring sets it. On the RC netlist at tt the phase of T rises from
+12.7 degrees at 100 Hz and passes 180 degrees at 2.84 kHz with abs(T) = 65.3, a whole turn of
phase lead, and it is back within 3 degrees of the C-only phase at the crossover. The C-only loop
has no such excursion. Removing the 7,742 wire resistors of vss removes it, and removing those of
vdd instead makes it larger. The output current returns through RL and the vss wiring that M2's
source shares, so a rise of I(M4) lifts M2's source, a second feedback path that does not pass the
injection point at RE. The reading that the measured T then has right-half-plane poles is inferred
from the phase path and was not shown by a pole-zero analysis. The operating points of the two
netlists agree (V(g4) 1.8807 against 1.8747 V, V(RE) 641.43 against 640.91 mV, I(M4) 60.00 uA),
and both take gmin stepping, so the dip is not an artefact of the operating point. A 1 mV step at
RE settles on both netlists without ringing (20.2 uV of overshoot on RC against 5.8 uV). The
loop bench reads a dip that passes 180 degrees upward as a margin near 360 degrees, so its smallest
phase does not show it. The shared return is step 7b's to mend (M2's own path to the vss pin), and
the ss_cold_low runs, the 6 uA loop and the shorting of single resistors were not run.
