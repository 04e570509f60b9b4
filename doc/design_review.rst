Design review
=============

Each finding of the design review of the potentiostat plan has a row here: the failing case, its
severity, the fix, and the test or run that covers it in this project. Findings 10 and 11 come from
the second review and were also filed as the cases of a later issue, findings 12 to 16 from the
third review, which ran the sized schematic, and findings 17 to 29 from the fourth review, which ran
the signed-off block, and its reading of the stretch and tear channel plans. A finding whose part is
not built yet names the step that builds it and keeps its open item in signoff/pending.

+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| #  | failing case                     | severity | fix                                    | test or run                                                              |
+====+==================================+==========+========================================+==========================================================================+
| 1  | noise through C_WE, 3.4-3.9 nA   | serious  | M2 and the Iin branch sized for        | noise bench at the three corners in signoff run on the extracted layout  |
|    |                                  |          | flicker, with the noise on V(RE)       | (1.36 nA worst, ff_hot_high, 60 uA);                                     |
|    |                                  |          | referred through 1/R_WE + j w C_WE     | test_noise_at_60_ua_against_the_sizing (1 pF and 200 nF, within 20%) and |
|    |                                  |          |                                        | test_m2_flicker_against_the_hand_check in tests/test_noise.py; the bench |
|    |                                  |          |                                        | beside the prediction in doc/sizing.rst                                  |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 2  | single injection misreads margin | serious  | double injection                       | test_known_loop_reads_its_margin_by_hand and                             |
|    |                                  |          |                                        | test_known_loop_by_voltage_injection_alone_misreads in                   |
|    |                                  |          |                                        | tests/test_loop.py (tests/cases/loop/known_loop.spice)                   |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 3  | pole at RE, margin under 45 deg  | serious  | capacitor at g4 computed from the RE   | loop bench at three corners and three C_WE in signoff run on the         |
|    |                                  |          | pole and the 60 uA crossover, counting | extracted layout (67.7 deg worst, ff_hot_high, 20 nF; 60.0 deg on the    |
|    |                                  |          | M4's gate and the drains of M2 and M1  | schematic at tt, 20 nF); test_pole_at_re_against_the_hand_calculation in |
|    |                                  |          |                                        | tests/test_loop.py; test_study_crossover_against_the_loop_bench in       |
|    |                                  |          |                                        | tests/test_extraction.py; the capacitance at g4 device by device in      |
|    |                                  |          |                                        | doc/sizing.rst                                                           |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 4  | dead bias tree passes every row  | serious  | start-up branch drawn in the bias      | start-up bench at three corners in signoff run on the extracted layout   |
|    |                                  |          | tree, schematic and layout             | (0.61 ms worst, ss_cold_low); the fault startup_removed in signoff run,  |
|    |                                  |          |                                        | built with the layout, which after extraction is not caught at any       |
|    |                                  |          |                                        | locked corner and stays pending (finding 21 and the study below);        |
|    |                                  |          |                                        | test_startup_removed_lays_out_no_start_up_device,                        |
|    |                                  |          |                                        | test_startup_removed_builds_without_start_up_devices and                 |
|    |                                  |          |                                        | test_deck_at_tt_against_a_second_simulation in tests/test_startup.py     |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 5  | compliance about 0.3 V at 2.7 V  | moderate | Vsg3 held near 1.495 V at the slow     | compliance bench at three corners in signoff run (stretch row, 0.418 V   |
|    |                                  |          | corner, M4 at 0.08 V of overdrive and  | at ss_cold_low, met since attempt 1 of step 7a, which the page "Stretch  |
|    |                                  |          | V(RE) centred in its window            | rows" records); tests/test_compliance_psrr.py; the dc bench at           |
|    |                                  |          |                                        | ss_cold_low with the counter drop raised to 0.3 V in doc/crossings.rst   |
|    |                                  |          |                                        | (drift 0.91 mV against 20 mV, met)                                       |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 6  | +20% fault cannot be placed      | moderate | M3 and M5 of 10 units each, a multiple | test_mirror_units_off_the_fault_step_fail in tests/test_sizing.py; the   |
|    |                                  |          | of 5 that the sizing enforces; the     | 10:12 centroid case in tests/test_layout.py;                             |
|    |                                  |          | fault gives M5 12 units                | test_output_mirror_wide_builds_with_m5_twenty_percent_wider in           |
|    |                                  |          |                                        | tests/test_faults.py; the fault output_mirror_wide in signoff run        |
|    |                                  |          |                                        | (caught by the gain error row on the schematic)                          |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 7  | signed drift fails its max row   | moderate | drift as largest minus smallest        | test_drift_from_rising_and_falling_sweeps_is_the_same_positive_figure    |
|    |                                  |          |                                        | and test_drift_just_past_its_limit_reads_past_it in                      |
|    |                                  |          |                                        | tests/test_benches.py; the dc bench at the three corners in signoff run  |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 8  | body current near L = 2 um       | moderate | every PMOS of the output path at L >=  | test_body_current_is_reported_at_l_2_and_not_at_l_4 in                   |
|    |                                  |          | 3 um; devicefit reports any unit whose | tests/test_devicefit.py (pfet at 2.2 V, slow corner: 5.7% at L = 2 um);  |
|    |                                  |          | body current passes 1% and the sizing  | test_short_output_cascode_fails and test_reported_device_is_refused in   |
|    |                                  |          | refuses it; RL keeps vout under 0.95 V | tests/test_sizing.py; the dc bench at ff_hot_high and ss_cold_low in     |
|    |                                  |          | at 60 uA, high-R corner                | signoff run                                                              |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 9  | wider mirror, same mismatch      | moderate | the mirror's length is chosen for      | tests/test_mirror_mismatch.py (40 samples at 2.7 V); the mismatch bench  |
|    |                                  |          | mismatch, its width for headroom       | in signoff run (40 samples at each current, 1.47% worst at 6 uA); make   |
|    |                                  |          |                                        | mc with 300 samples in doc/mismatch.rst                                  |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 10 | mismatch sampled at 30 uA only   | serious  | the mirror is sized at 6 uA, and the   | the mismatch bench of the whole potentiostat in signoff run, 40 samples  |
|    | while 6 uA is worst              |          | row bounds the signed gain at 6, 30    | at each of 6, 30 and 60 uA (mean plus 3 sigma 1.47% at 6 uA, the worst); |
|    |                                  |          | and 60 uA                              | doc/mismatch.rst (300 samples, make mc); tests/test_mismatch.py;         |
|    |                                  |          |                                        | tests/test_mirror_mismatch.py runs the output mirror alone and checks    |
|    |                                  |          |                                        | that 6 uA is worst                                                       |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 11 | start-up row passes when V(RE)   | serious  | the settled value is V(RE) from an     | test_waveform_that_settles_60_mv_high_fails and                          |
|    | settles at a wrong potential     |          | operating point at the same corner,    | test_waveforms_60_mv_high_would_pass_against_their_last_point in         |
|    |                                  |          | supply and cell                        | tests/test_startup.py; the start-up bench judges V(RE) against an        |
|    |                                  |          |                                        | operating point at the same corner                                       |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 12 | start-up bench rescued by the    | serious  | the start-up bench runs with gmin at   | on the schematic the fault startup_removed gives no settled value at     |
|    | simulator's gmin                 |          | 1e-15                                  | ss_cold_low (V(RE) 822 mV off after both ramps) and ff_hot_high (569 mV  |
|    |                                  |          |                                        | off after the 10 ms ramp), and at tt settles in 2.96 ms through leakage, |
|    |                                  |          |                                        | which meets the row; on the extracted layout it settles at every corner  |
|    |                                  |          |                                        | and meets the row (finding 21);                                          |
|    |                                  |          |                                        | test_startup_removed_builds_without_start_up_devices (schematic,         |
|    |                                  |          |                                        | ss_cold_low and ff_hot_high) and the faulted tree against a second       |
|    |                                  |          |                                        | simulation at tt and ss_cold_low in tests/test_startup.py                |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 13 | CACE stops without tkinter       | moderate | `.ci/run` installs python3-tk where    | `.ci/run` on a clean clone with an empty HOME and a PATH without pyenv's |
|    |                                  |          | `python3 -c 'import tkinter'` fails    | shims                                                                    |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 14 | compliance reference taken at    | minor    | the reference V(RE) is taken with R_CE | test_off_at_the_nominal_branch_prints_no_figure (21 mV off, no figure)   |
|    | the nominal counter branch       |          | at 2 Ohm; a block already 20 mV off at | and test_just_inside_at_the_nominal_branch_reads_by_hand (19 mV off, the |
|    |                                  |          | 2 kOhm prints no figure                | drop by hand) in tests/test_compliance_psrr.py                           |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 15 | `make test` fails on a fresh     | moderate | the Makefile makes `.venv` and         | `make`, then `make test`, on a clean clone with an empty HOME and the    |
|    | machine                          |          | installs `.[test,cace]` where it is    | usual PATH                                                               |
|    |                                  |          | missing; `.ci/run` installs system     |                                                                          |
|    |                                  |          | packages only                          |                                                                          |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 16 | CACE shows a missed stretch row  | minor    | CACE judges every row; `gamut.benches  | test_missed_stretch_row_is_named_and_does_not_gate,                      |
|    | as Pass                          |          | cace` gates the binding rows and names | test_failed_binding_row_gates_beside_a_stretch_miss_in_either_order and  |
|    |                                  |          | each missed stretch row                | the other summary cases in tests/test_benches.py; `make cace-typical` in |
|    |                                  |          |                                        | CI names the psrr row (51.3 dB at tt)                                    |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 17 | loop bench phase can gain a turn | serious  | the low-frequency phase must lie       | test_known_loop_with_a_dip_reads_its_margin_by_hand,                     |
|    |                                  |          | within 90 deg of zero; both injections | test_known_loop_with_a_dip_and_no_refinement_writes_no_figure,           |
|    |                                  |          | are run again with 21 points across    | test_refined_and_plain_runs_give_the_smaller_margin,                     |
|    |                                  |          | every interval in which the phase      | test_step_of_phase_between_two_points and                                |
|    |                                  |          | steps by more than 90 deg (3 rounds, 8 | test_margin_at_a_crossing_is_lowered_into_one_turn_and_never_raised in   |
|    |                                  |          | intervals a round at most), and a run  | tests/test_loop.py, and two listed misses,                               |
|    |                                  |          | in which such a step remains writes no | test_crossing_inside_a_sharp_notch_reads_by_hand at q of 2e4 and 4e4 (a  |
|    |                                  |          | figure; a crossing's margin above 180  | crossing inside a refined notch reads 1.4 to 2.7 deg high); the loop     |
|    |                                  |          | deg is lowered by whole turns and      | bench at three corners and three C_WE in signoff run (figures unchanged, |
|    |                                  |          | never raised                           | no run refined); the RC extraction is step 7a's run and was not run here |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 18 | datasheet names the wrong cause  | moderate | the cause is written by hand from the  | not built here: the datasheet repair issue moves the stretch causes into |
|    | of the supply rejection          |          | project's own psrr run, not printed by | doc/stretch.rst, and step 7a adds V(RE)'s supply sensitivity to the psrr |
|    |                                  |          | the generator                          | bench                                                                    |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 19 | M2's source and RL share the vss | moderate | M2's source gets its own path to the   | the top cell's own spine m2s for M2's sources, joined to vss only in the |
|    | return                           |          | vss pin, apart from RL's and the       | vss port (step 7b, the page Layout, section Top cell); make rc           |
|    |                                  |          | mirror's returns                       | (gamut.rcstudy, tests/test_rcstudy.py) prints M2's source and RL's vss   |
|    |                                  |          |                                        | end at 6 and 60 uA on an extraction with wire resistance, with every     |
|    |                                  |          |                                        | bench at tt and ss_cold_low (the page "Stretch rows", section Floorplan  |
|    |                                  |          |                                        | of step 7b)                                                              |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 20 | missed stretch rows are not in   | moderate | each missed stretch row is a           | gamut.pending, run by make signoff after signoff run (so in CI), fails   |
|    | the one list of unmet figures    |          | stretch:NAME row of signoff/pending    | when those rows differ from the stretch rows that the run missed;        |
|    |                                  |          | with its worst figure and corner       | tests/test_pending.py                                                    |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 21 | start-up fault caught at one     | moderate | the README says so; what starts the    | the fault startup_removed in signoff run, now not caught at any locked   |
|    | corner only after extraction     |          | extracted tree is traced below; the    | corner and pending; the study below (tests/cases/startup/study.py,       |
|    |                                  |          | fault's layout, which had shorted RF,  | tests/test_startup_study.py)                                             |
|    |                                  |          | is mended in the generator; the design |                                                                          |
|    |                                  |          | is unchanged                           |                                                                          |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 22 | dummy-cell offset includes V(RE) | minor    | offset_na is I(iout) - V(RE) / R_WE    | the stand-in cases of tests/cases/benches/offset_mirror.spice in         |
|    | / 1 GOhm                         |          | with R_WE read back from the run;      | tests/test_sweeps.py, by hand to 1e-4 nA; make sweeps at tt: 0.828 nA    |
|    |                                  |          | iout_1g_na is the raw current          | raw, 0.142 nA the block's own                                            |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 23 | the project re-checks the        | moderate | removed from gamut.mc and              | none needed                                                              |
|    | sign-off's own results           |          | gamut.datasheet; each page names the   |                                                                          |
|    |                                  |          | run that its figures come from         |                                                                          |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 24 | RE runs beside CE and g4, and    | minor    | vss shields beside RE, the pins apart, | gamut.coupling in make extraction (tests/test_coupling.py) prints the    |
|    | the RE and CE pins are 0.6 um    |          | the front end's spines beside the      | couplings into doc/sizing.rst: ce to re 0.01 fF; g4 to re 47.7 fF, still |
|    | apart                            |          | front end                              | above the review's 33.0 fF; M2's array alone extracts 47.6 fF of it      |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 25 | area row missed by floorplan,    | moderate | end dummies only, bands side by side,  | potentiostat.area_um2 in signoff run: met by the floorplan of step 7b    |
|    | not by device area               |          | resistors beside the NMOS core, the    | (the page "Stretch rows", section Floorplan of step 7b); the end-dummy   |
|    |                                  |          | channel over the cells                 | cases in tests/test_layout.py                                            |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 26 | tear setting misses the mismatch | serious  | the cascode scheme of step 7a holds    | not built here: tear_gain_mismatch is locked and pending                 |
|    | row with today's mirror          |          | M3, M5 and M6 at equal source-drain    | (potentiostat:spec:tear_*) until step 8a builds the tear channel         |
|    |                                  |          | voltages from 0.6 to 60 uA; the units  |                                                                          |
|    |                                  |          | are sized by gate area from the 0.6 uA |                                                                          |
|    |                                  |          | point                                  |                                                                          |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 27 | the stretch study's acceptance   | serious  | an attempt counts when every binding   | not built here: step 7a records each attempt with every row in           |
|    | test fails on the signed-off     |          | row keeps the plan's stated margins    | doc/stretch.rst                                                          |
|    | block                            |          |                                        |                                                                          |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 28 | the tear channel's G = 1 setting | serious  | a second row tear_gain_mismatch_unity  | the row is in the locked limits and pending (potentiostat:spec:tear_*)   |
|    | has no mismatch check            |          | at 6, 30 and 60 uA                     | until step 8a builds its bench                                           |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+
| 29 | switching the gain blanks the    | moderate | Mc6 gets its own bias leg from the     | the row is in the locked limits and pending (potentiostat:spec:tear_*)   |
|    | output                           |          | spare branch; break-before-make        | until step 8a builds its bench                                           |
|    |                                  |          | switches; the row tear_switch          |                                                                          |
+----+----------------------------------+----------+----------------------------------------+--------------------------------------------------------------------------+

Finding 10 holds for the mirror as first drawn, and tests/test_mirror_mismatch.py keeps that case
(tests/cases/netlists/output_mirror_8_4.spice, 40 samples at 2.7 V, typical models, cascode gate at
0.3 V, output at 0.5 V). Ten units of 8/4 per side gave -0.63% mean and 3.90% at 3 sigma at 6 uA,
which misses the row, and -0.75% and 2.08% at 30 uA, which meets it. The sized mirror (ten units of
20/10 per side) gives -0.39% mean and 1.53% at 3 sigma at 6 uA in the same test, beside 1.64%
predicted by the sizing.

Finding 11 was worked by reasoning only. The start-up bench judges V(RE) against an operating point
at the same corner, supply and cell, and prints no time for a run that ends outside the 10 mV band.

Finding 4 holds only in part for the tree as drawn. With the start-up branch removed (the fault
startup_removed), the core still leaves its zero-current state. The third review found that at
ngspice's default gmin the faulted schematic settled in 2.2 ms at tt and 0.3 ms at ff_hot_high after
a 1 us ramp (finding 12). With gmin at 1e-15 in the bench, the faulted schematic gives no settled
value at ss_cold_low and ff_hot_high, and the row fails there. At tt the tree without its branch
still starts, in 2.96 ms after the 1 us ramp, which meets the 5 ms row. The typical corner alone
therefore cannot show that the branch works.

Start-up of the extracted tree without its branch
-------------------------------------------------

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

The unfaulted extraction (``make extraction``) has 29.9 fF from pd to na and 11.3 fF from vdd to
na. The pd and na spines are neighbouring metal 3 lines over the height of the cell (the spine order
of gamut/cells/bias_tree.py).

Until the layout generator was fixed in adbd11d, the fault's p+ strip under the NMOS core lay across
the top metal 1 joints of RF and shorted its segments to vss. The fault's earlier catch at
ss_cold_low (7.18 ms) came from that short and not from the missing branch. The study script
refuses a netlist whose RF segments end on vss.

The faulted extraction is from ``patch -p1 < tests/faults/startup_removed.patch``, ``make netlist
layout`` and ``signoff sim signoff/potentiostat.toml startup -j 4 --out build/fault_startup``, which
gives 0.206, 1.632 and 0.111 ms at the three corners. The extracted rows are from ``.venv/bin/python
tests/cases/startup/study.py -j 3``, whose 0 V probes shift them by up to 0.011 ms, the schematic
rows from that ``signoff sim`` with ``--schematic``. Dead is over 10 mV off at the end.
