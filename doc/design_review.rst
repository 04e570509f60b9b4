Design review
=============

One row for each finding of the design review of the potentiostat plan.

+---+----------------------------------+----------+-----------------------------------------------+----------------------------------------------+
| # | failing case                     | severity | fix                                           | test or run                                  |
+===+==================================+==========+===============================================+==============================================+
| 1 | noise through C_WE, 3.4-3.9 nA   | serious  | M2 and Iin branch sized for flicker           | not covered yet (noise bench)                |
+---+----------------------------------+----------+-----------------------------------------------+----------------------------------------------+
| 2 | single injection misreads margin | serious  | double injection                              | not covered yet (loop bench)                 |
+---+----------------------------------+----------+-----------------------------------------------+----------------------------------------------+
| 3 | pole at RE, margin under 45 deg  | serious  | compensation at g4                            | not covered yet (loop bench)                 |
+---+----------------------------------+----------+-----------------------------------------------+----------------------------------------------+
| 4 | dead bias tree passes every row  | serious  | start-up branch and bench                     | not covered yet (start-up bench)             |
+---+----------------------------------+----------+-----------------------------------------------+----------------------------------------------+
| 5 | compliance about 0.3 V at 2.7 V  | moderate | M3 at L = 4 um, compliance bench              | not covered yet (compliance bench)           |
+---+----------------------------------+----------+-----------------------------------------------+----------------------------------------------+
| 6 | +20% fault cannot be placed      | moderate | M3 and M5 of 10 units each                    | layout side only: test_unplaceable_ratio_fails|
|   |                                  |          |                                               | and the 10:12 centroid case in               |
|   |                                  |          |                                               | tests/test_layout.py; the fault is not built |
+---+----------------------------------+----------+-----------------------------------------------+----------------------------------------------+
| 7 | signed drift fails its max row   | moderate | drift as largest minus smallest               | not covered yet (dc bench)                   |
+---+----------------------------------+----------+-----------------------------------------------+----------------------------------------------+
| 8 | body current near L = 2 um       | moderate | M3, M5 at L = 4 um and Mc5 at L = 3 um        | layout side only: the sizes in               |
|   |                                  |          |                                               | gamut/cells/output_mirror.py, held by LVS;   |
|   |                                  |          |                                               | the devicefit test is not written yet        |
+---+----------------------------------+----------+-----------------------------------------------+----------------------------------------------+
| 9 | wider mirror, same mismatch      | moderate | L >= 4 um                                     | not covered yet (mismatch row)               |
+---+----------------------------------+----------+-----------------------------------------------+----------------------------------------------+
