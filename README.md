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

The cells are `output_mirror` (M3, M5 and Mc5, pins vdd, vss, in, vcas and out), `bias_tree` (the
threshold-referenced core with its start-up branch, the filter on M1's gate, the cascode bias and the
spare branch, pins vdd, vss, pbias, vcas and spare) and `potentiostat` (the pins above). The model of
the three-electrode cell is `models/three_electrode_cell.spice`.

## Sizing

`gamut.devicefit` fits the kit's unit devices and resistors at every locked corner with short ngspice
runs, and `gamut.sizing` sizes the potentiostat from the thesis equations and that fit. Both write
into `build/`. `make size` writes the sizes into the schematics and regenerates doc/sizing.rst, which
must be committed with them. The sign-off holds both equal to what the build makes.

## Benches

Each bench is an xschem testbench in `cace/templates/` with `CACE{name}` placeholders, and a
parameter of the CACE datasheet `cace/potentiostat.yaml` (CACE 2.13.0 from PyPI). `gamut.benches`
netlists each testbench with xschem and writes a plain ngspice deck into `build/benches/`, which the
sign-off runs at its corners. Every bench that needs a sensor current sets R_WE from the potential
of the working node, so the current is within 1% of its target at every corner.

| bench | figures | conditions |
|---|---|---|
| dc | `drift_mv`, `gain_error_pct`, `potential_mv` | 6 to 60 uA in 7 points, iout joined to vout through 0 V |
| idle | `idd_ua` | no sensor current (R_WE of 1 GOhm) |
| noise | `in_rms_na`, the larger of 6 and 60 uA | 1 Hz to 1 kHz, the cell's resistors noiseless, `cdl_we` |
| loop | `pm_deg`, `phase_min_deg` | double injection at the RE pin, 6 and 60 uA, `cdl_we`, `c_pin`, `r_re` |
| startup | `settle_ms`, the larger of a 1 us and a 10 ms supply ramp | no sensor current, judged against the operating point |
| compliance | `drop_v` | 60 uA, R_CE raised until V(RE) moves by 20 mV |
| psrr | `psrr_db` | 100 Hz on the supply, 60 uA |

    make sim CORNER=ss_cold_low   # every deck at one locked corner with plain ngspice
    make cace                     # CACE over every combination of the datasheet's conditions
    make cace-typical             # CACE at the typical condition alone, held equal to the decks

CACE's corner moves the transistors only; the sign-off's corners move the passives too. `make cace`
runs 360 simulations, one for each bench and combination of corner, supply and temperature (and
C_WE for the loop bench), one ngspice job per core; it took 236 s on an 8-core machine.

## Tools

The project needs Magic, xschem, ngspice, the sky130A PDK under `PDK_ROOT`, Python 3.11 with
PyYAML and CACE (`pip install -e '.[test,cace]'`), and `signoff`, the sign-off command. Only the
last line of `signoff run` reading SIGNOFF PASS is signed off. Items not met yet are listed in signoff/pending.

## Commands

    make          # every view: device fit, sizing, xschem netlists, generated layouts, sizing report
    make test     # the build, pytest, the whole sign-off and a CACE pass at the typical condition

`make size` writes the sizes into the committed schematics and `make lock` copies the locked limits.
Both are run by hand.
