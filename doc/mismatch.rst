Gain mismatch
=============

Written by gamut.mc from ``make mc SAMPLES=300``; regenerate it by hand when the design changes.

The mismatch bench was run on the schematic at 2.7 V and the typical corner, 300 samples at each
current, each with its own seed. The figure is the signed gain deviation 100 (I(iout) / I(sensor) - 1)
in percent, and the row holds the mean plus and minus 3 sigma within -3 and 3.
The upper sigma is the one-sided upper 95% confidence bound of sigma from the chi-square
distribution. With 40 samples, as in CI, the sample sigma lies within 0.78 to 1.22 times the true
one only 95% of the time. The last column reads yes where the bounds of the upper sigma lie
within the row, and names the case where only those of the sample sigma do.

+---------+---------+----------+-----------+----------------+----------------+-----------------+----------------------+----------------------+----------------+
| current | samples | mean (%) | sigma (%) | mean - 3 sigma | mean + 3 sigma | upper sigma (%) | mean - 3 upper sigma | mean + 3 upper sigma | within the row |
+=========+=========+==========+===========+================+================+=================+======================+======================+================+
| 6 uA    | 300     | 0.342    | 0.464     | -1.049         | 1.734          | 0.497           | -1.150               | 1.834                | yes            |
+---------+---------+----------+-----------+----------------+----------------+-----------------+----------------------+----------------------+----------------+
| 30 uA   | 300     | -0.297   | 0.241     | -1.022         | 0.427          | 0.259           | -1.074               | 0.480                | yes            |
+---------+---------+----------+-----------+----------------+----------------+-----------------+----------------------+----------------------+----------------+
| 60 uA   | 300     | -0.465   | 0.167     | -0.967         | 0.037          | 0.179           | -1.003               | 0.074                | yes            |
+---------+---------+----------+-----------+----------------+----------------+-----------------+----------------------+----------------------+----------------+
