# gamut-mirror-cells

An amperometric front end for enzyme-electrode glucose tests on SKY130, after the op-amp-free
potentiostat of "A Low-Noise, Low-Power CMOS Amperometric Circuit for Glucose Sensing"
(chapter 3). The sensor current flows through M4 into the diode M3, and M5 with its cascode Mc5
mirrors it to the output. The first cell built is the output mirror, in pfet_g5v0d10v5 with
common-centroid placement, dummies and an n-well guard ring. `gamut.layout` writes its layout
as Magic Tcl.

| pin | direction | function |
|---|---|---|
| vdd | supply | 2.7 to 3.6 V, 3.3 V nominal |
| vss | ground | block ground and working electrode |
| re | input | reference electrode (M2 gate) |
| ce | output | counter electrode (M4 source) |
| iout | output | mirrored sensor current |
| vout | input | top of RL; tie to iout for a voltage output |

The output mirror cell has the pins vdd, vss, in (M3's diode node), vcas (Mc5's gate) and out.

## Tools

The project needs Magic, xschem, ngspice, the sky130A PDK under `PDK_ROOT`, Python 3.11 and
`signoff`, the sign-off command. Only the last line of `signoff run` reading SIGNOFF PASS is
signed off. Items not met yet are listed in signoff/pending.

## Commands

    make          # every view: xschem netlists, generated layouts
    make test     # the build, pytest and the whole sign-off

`make lock` copies the locked limits and is run by hand.
