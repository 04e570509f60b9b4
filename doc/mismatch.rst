Gain mismatch
=============

Written by gamut.mc from ``make mc SAMPLES=300``; regenerate it by hand when the design changes. Every
figure in the statistics table is taken from the run folder build/mc/runs of that command, and the hand
estimate names the run of each of its inputs.

Run
---

The mismatch bench was run by ``signoff sim`` on the extracted layout, at 2.7 V and the tt corner, 300
samples at each current, each with its own seed. The table below is read from the run folder, and the
tree state was recorded by ``make mc`` before the run started.

+------------------------+---------------------------------------------------------------------+
| item                   | value                                                               |
+========================+=====================================================================+
| netlist                | the extracted layout, netlists/potentiostat.spice of the run folder |
+------------------------+---------------------------------------------------------------------+
| netlist SHA-256        | eaacab1abf4f13fb7703447e0d0c8854f1b967e8762b0a0d07665dcaecc0d9e8    |
+------------------------+---------------------------------------------------------------------+
| commit                 | 00c69951b3b51d44c65b75d22ec22e8e42dab640                            |
+------------------------+---------------------------------------------------------------------+
| uncommitted changes    | none                                                                |
+------------------------+---------------------------------------------------------------------+
| corner and supply      | tt, 2.7 V                                                           |
+------------------------+---------------------------------------------------------------------+
| mismatch switches      | MC_MM_SWITCH=1, mismatch_factor=1                                   |
+------------------------+---------------------------------------------------------------------+
| threshold coefficients | sky130A/libs.tech/combined/continuous/models_global.spice           |
+------------------------+---------------------------------------------------------------------+

Statistics
----------

The figure is the signed gain deviation 100 (I(iout) / I(sensor) - 1) in percent, and the row holds the
mean plus and minus 3 sigma within -3 and 3. The upper sigma is the one-sided upper 95% confidence bound
of sigma from the chi-square distribution. With 40 samples, as in CI, the sample sigma lies within 0.78
to 1.22 times the true one only 95% of the time. The last column reads yes where the bounds of the upper
sigma lie within the row, and names the case where only those of the sample sigma do.

+---------+---------+----------+-----------+----------------+----------------+-----------------+----------------------+----------------------+----------------+
| current | samples | mean (%) | sigma (%) | mean - 3 sigma | mean + 3 sigma | upper sigma (%) | mean - 3 upper sigma | mean + 3 upper sigma | within the row |
+=========+=========+==========+===========+================+================+=================+======================+======================+================+
| 6 uA    | 300     | -0.001   | 0.477     | -1.430         | 1.429          | 0.511           | -1.534               | 1.533                | yes            |
+---------+---------+----------+-----------+----------------+----------------+-----------------+----------------------+----------------------+----------------+
| 30 uA   | 300     | -0.002   | 0.263     | -0.790         | 0.786          | 0.282           | -0.847               | 0.843                | yes            |
+---------+---------+----------+-----------+----------------+----------------+-----------------+----------------------+----------------------+----------------+
| 60 uA   | 300     | 0.007    | 0.180     | -0.533         | 0.546          | 0.193           | -0.572               | 0.585                | yes            |
+---------+---------+----------+-----------+----------------+----------------+-----------------+----------------------+----------------------+----------------+

Threshold mismatch in the kit
-----------------------------

The sign-off loads the kit's combined model library. Each device draws its threshold shift with a sigma
of the coefficient over sqrt(W L mult), W and L in um, so a pair of equal devices differs by sqrt(2)
times that. The coefficients below are set in sky130A/libs.tech/combined/continuous/models_global.spice,
and the subcircuits of both devices in sky130A/libs.tech/combined/continuous/models_fet.spice draw no
other mismatch, neither of the current factor nor of the oxide. The kit marks the
sky130_fd_pr__pfet_g5v0d10v5 coefficient as estimated, while the sky130_fd_pr__nfet_g5v0d10v5 coefficient
comes from data. The gain of the output mirror therefore rests on an estimated coefficient, which this
page does not check against measured PMOS mismatch.

+------------------------------+-----------------------------------------+---------------------+---------------------------------+
| device                       | parameter                               | coefficient (mV um) | comment in the kit              |
+==============================+=========================================+=====================+=================================+
| sky130_fd_pr__pfet_g5v0d10v5 | sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 | 12                  | 5V Pmos VT, estimated, was zero |
+------------------------------+-----------------------------------------+---------------------+---------------------------------+
| sky130_fd_pr__nfet_g5v0d10v5 | sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 | 8.2                 | 5V Nmos VT, data 11.6/sqrt(2)   |
+------------------------------+-----------------------------------------+---------------------+---------------------------------+

Hand estimate
-------------

At 6 uA the threshold mismatch of M3 and M5, each 10 units of 26/10, gives one sigma of the gain of
sqrt(2) (gm/I) A_VT / sqrt(W L N), with gm/I of M5 because M5 turns the difference of thresholds into
current. The operating point was run by gamut.mc with plain ngspice on the mismatch bench
(build/benches/mismatch.spice) and the schematic netlist (build/netlist/potentiostat.spice) at tt, 2.7 V
and 6 uA without mismatch, in build/mc/op/run. The sizes are those of build/sizing/sizes.json, and the
simulated sigma is that of the statistics table.

+---------------------+--------------------+-----------------------------------------------------------+
| quantity            | value              | from                                                      |
+=====================+====================+===========================================================+
| gm/I of M5          | 13.963 1/V         | the operating point                                       |
+---------------------+--------------------+-----------------------------------------------------------+
| gm/I of M3          | 13.964 1/V         | the operating point                                       |
+---------------------+--------------------+-----------------------------------------------------------+
| A_VT                | 12 mV um           | sky130A/libs.tech/combined/continuous/models_global.spice |
+---------------------+--------------------+-----------------------------------------------------------+
| W L N               | 26 um x 10 um x 10 | build/sizing/sizes.json                                   |
+---------------------+--------------------+-----------------------------------------------------------+
| hand sigma (%)      | 0.465              | sqrt(2) (gm/I) A_VT / sqrt(W L N)                         |
+---------------------+--------------------+-----------------------------------------------------------+
| simulated sigma (%) | 0.477              | 300 samples at 6 uA                                       |
+---------------------+--------------------+-----------------------------------------------------------+
| hand over simulated | 0.98               |                                                           |
+---------------------+--------------------+-----------------------------------------------------------+
