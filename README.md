# gamut-mirror-cells

An amperometric front end for enzyme-electrode glucose tests on SKY130, after the op-amp-free
potentiostat of "A Low-Noise, Low-Power CMOS Amperometric Circuit for Glucose Sensing"
(chapter 3). The sensor current flows through M4 and the cascode Mc3 into the diode M3, and M5 with its
cascode Mc5 mirrors it to the output. `gamut.layout` is a library of layout primitives (device arrays,
common-centroid mirrors, series chains, MOS capacitors, poly resistors, guard rings and metal 3
spines) that writes Magic Tcl, and `gamut/cells` lays out the output mirror, the bias tree and the
potentiostat's top cell, which holds the other two as subcells. doc/layout.rst describes the
floorplans. Every binding row is met on the extracted layout at the three locked corners.

| pin | direction | function |
|---|---|---|
| vdd | supply | 2.7 to 3.6 V, 3.3 V nominal |
| vss | ground | block ground and working electrode |
| re | input | reference electrode (M2 gate) |
| ce | output | counter electrode (M4 source) |
| iout | output | mirrored sensor current |
| vout | input | top of RL; tie to iout for a voltage output |

The block is delivered as these views:

| view | file | made by |
|---|---|---|
| schematic | `xschem/potentiostat.sch` with `bias_tree.sch` and `output_mirror.sch` | `make size` writes the sizes |
| symbol | `xschem/potentiostat.sym`, its pins and functions as in the table above | drawn |
| layout | `build/layout/potentiostat/potentiostat.gds` | `make` |
| LEF | `lef/potentiostat.lef`, CLASS BLOCK, each port a pin on metal 3 | `make size` copies it |
| Verilog-A model | `models/potentiostat.va`, compiled by OpenVAF into `build/models/potentiostat.osdi` | `make size` copies it |
| datasheet | `doc/potentiostat.rst` with its plots in `doc/plots/` | `make datasheet` |

The cells are `output_mirror` (M3, M5 and their cascodes Mc3 and Mc5, pins vdd, vss, in, vcas and
out), `bias_tree` (the threshold-referenced core with its start-up branch, the filter on M1's gate, the
replica diode that sets vcas, the diode that biases M1's cascode Mc1 and the spare branch, pins vdd,
vss, pbias, vcas, spare and vcp) and `potentiostat` (the pins above). The model of
the three-electrode cell is `models/three_electrode_cell.spice`.

## Sizing

`gamut.devicefit` fits the kit's unit devices and resistors at every locked corner with short ngspice
runs, and `gamut.sizing` sizes the potentiostat from the thesis equations and that fit. Both write
into `build/`. `make size` writes the sizes into the schematics and regenerates doc/sizing.rst, which
must be committed with them. The sign-off holds both equal to what the build makes. The report
also sets each row's worst figure on the schematic beside the extracted one and traces the
capacitance on the loop node g4, from `signoff sim` runs of every bench on both netlists (`make
extraction`, part of `make`) and from `gamut.loopstudy`.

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
| startup | `settle_ms`, the larger of a 1 us and a 10 ms supply ramp | no sensor current, judged against the operating point, gmin at 1e-15 |
| compliance | `drop_v` | 60 uA, R_CE raised until V(RE) moves by 20 mV from its value with R_CE at 2 Ohm |
| psrr | `psrr_db` | 100 Hz on the supply, 60 uA |
| mismatch | `gain_pct`, signed, and `potential_mv` | one mismatch sample a run, `isense` of 6, 30 or 60 uA, 2.7 V |

Three more parameters are reported and judge nothing, and the sign-off does not run them. Each spec
entry has only a typical target of `any`, which CACE shows as Pass once the figure has a value and
which `gamut.benches cace` reads as Reported.

| bench | figures | conditions |
|---|---|---|
| tempco | `tc_uv_per_c` (least-squares slope), `potential_mv` at 27 C, `vre_m40_mv` to `vre_85_mv` | 30 uA, temperature set inside the deck at -40, -15, 10, 27, 60 and 85 C |
| margin_rre | `pm_1k_deg` to `pm_50k_deg`, `largest_r_re_kohm` | the loop bench's double injection, R_RE of 1 to 50 kOhm in 7 points, `cdl_we` of 20 nF |
| dummy_cell | `vre_`, `expected_`, `iout_` and `ratio_` at `10k` and `100k`, `iout_1g_na`, `offset_na` | resistors alone: CE to RE 10 kOhm, RE to WE through R_WE of 10 kOhm, 100 kOhm and 1 GOhm |

`largest_r_re_kohm` is the largest R_RE at which the smaller margin of 6 and 60 uA is still 45
degrees or more, interpolated across the first fall under 45, or 50 where it never falls. `make
sweeps` runs tempco at tt, ss and ff (3.3 V, 27 C, typical passives), margin_rre at every locked
corner and dummy_cell at tt, on the extracted layout, into build/sweeps/sweeps.json.

`iout_1g_na` is the output current with R_WE of 1 GOhm, which includes the V(RE) / R_WE that flows
through R_WE. `offset_na` is the block's own offset, I(iout) - V(RE) / R_WE, with V(RE) and R_WE
read from the same run.

The compliance bench prints no figure for a block whose V(RE) has already moved by 20 mV with the
nominal 2 kOhm counter branch. The start-up bench lowers ngspice's gmin to 1e-15, because at the
default the junction conductances alone pulled a bias tree without its start-up branch out of its
dead state at tt and ff_hot_high. On the schematic, even at 1e-15, such a tree starts at tt through
the devices' own leakage (2.96 ms) and gives no settled value at the other two corners. The
sign-off's fault run uses the extracted layout, where the wiring capacitance onto the core's node na
starts the tree without its branch at every locked corner (0.21 ms at tt, 1.63 ms at ss_cold_low and
0.11 ms at ff_hot_high). The start-up row therefore cannot see the missing branch, and the fault
`startup_removed` stays in signoff/pending. doc/design_review.rst traces what starts the extracted
tree.

The sign-off runs the mismatch bench 40 times at each current with the kit's mismatch models and
fixed seeds, and holds the mean plus and minus 3 sigma of `gain_pct` within 3%. `make mc` runs more
samples through `signoff sim` on the extracted layout and writes build/mc/mismatch.rst, which gives
for each current the mean, sigma, mean plus and minus 3 sigma, and the same with the upper 95%
confidence bound of sigma. The page also names the netlist and the commit that the run used (`make
mc` records the tree's state before the run), quotes the kit's threshold-mismatch coefficients, and
sets a Pelgrom estimate of the 6 uA sigma from the simulated gm/I of M5 beside the simulated one.
`MC_JOBS=N` limits the run to N cores. doc/mismatch.rst is the page of one 300-sample run, committed
with the command that made it and regenerated by hand when the design changes; a test fails once a
file that the run depends on has changed since the commit that the page names.

    make sim CORNER=ss_cold_low   # every deck at one locked corner with plain ngspice
    make mc SAMPLES=300           # the mismatch bench with more samples, and its statistics
    make cace                     # CACE over every combination of the datasheet's conditions
    make cace-typical             # CACE at the typical condition alone, held equal to the decks

CACE judges every row, stretch rows too, so a missed stretch row shows as Fail in its summary. Its
mismatch parameter runs 40 iterations at each current, each seeded by its number, on the kit's
`tt_mm` models. CACE has no sigma among its calculations, so it holds every sample within 3%, and
the sign-off's 3 sigma statistic is the binding one. `make cace-typical` runs four iterations at
6 uA. `gamut.benches cace` fails only on a binding row, or on a row that CACE could not judge, and
prints each missed stretch row by name. CACE's corner moves the transistors only; the sign-off's
corners move the passives too. `make cace` runs 556 simulations: one for each bench and combination
of corner, supply and temperature (and C_WE for the loop bench), and 120 mismatch samples, one
ngspice job per core. It took 7 minutes 12 seconds on an 8-core machine with the extraction rebuilt
first, and every binding row passed. That run came before the area was added to the datasheet.
`CACE_JOBS=N` limits CACE to N jobs.

The datasheet's `area` parameter is CACE's own layout measurement, its `magic_area` tool: Magic
reads the GDS and reports the area of the potentiostat cell's bounding box. CACE looks for
`potentiostat.gds`, after the datasheet's name, in the datasheet's `layout` path, which is
build/layout/potentiostat, where `make` writes the layout. `magic_area` skips itself when CACE runs
on the schematic, so `gamut.benches cace` runs CACE twice: every other parameter with `--source
schematic`, and the area alone with `--source layout`, which also makes CACE extract a layout
netlist into build/cace/netlist/layout before it measures. The printed summary, also written as
summary.md in the run folder, is the schematic run's with the area row of the layout run in
place of the skipped one. The entry carries the unit µm² with the micro sign, because
`magic_area` gives square metres and CACE scales the limit by that unit. The area is the stretch
row `area` (at most 42,500 µm²), so CACE shows it as Fail and `gamut.benches cace` names it as a
missed stretch row. The command also fails when CACE's area limit is not the row's, or when
CACE's verdict disagrees with its own figure and limit. `make cace-typical` gave 67,511.484 µm²
on the layout of attempt 2 of step 7a (CI at 487cb3d), where `signoff run` gives 67,524 um2 for its
own bounding box.

## Verilog-A model

`gamut.vamodel` fits the model's coefficients from ngspice runs of the extracted block at each
locked corner and writes `models/potentiostat.va`, which says that it was generated. The model
holds V(RE) - V(WE) at a reference that falls with the sensor current and moves with supply and
temperature, an error amplifier into the loop node g4 with its capacitance, a second pole placed
so that the loop margin at 200 nF is the block's, a follower that only sources current into the
counter electrode from the diode M3 (so the compliance limit follows), the mirror with its gain
error, RL, the idle supply current, the input capacitance at RE, and a flicker plus white noise
referred to RE. Its parameter `process` selects the corner (0 tt, 1 ss_cold_low, 2 ff_hot_high).
In ngspice it is loaded with `osdi build/models/potentiostat.osdi` in `.spiceinit` and used as

    .model potentiostat_model potentiostat_va process=0
    nblock vdd vss re ce iout vout potentiostat_model

tests/test_vamodel.py runs the dc, idle, loop and noise benches on the model and on the extracted
block at tt, the loop and noise benches at C_WE of 200 nF, and the dc bench at the other two
corners, and holds them together: potential within 2 mV, gain error within 0.2 percentage points,
idle current within 10%, crossover within 20%, phase margin within 5 degrees and input noise
within 20%. At 20 nF the model gives more phase margin and less noise than the block, so the
block's own figures govern there. `python -m gamut.vamodel --compare
build/models/potentiostat.osdi` prints the figures.

## Crossings

`make crossings` runs the dc, idle and start-up benches on the extracted layout at the crossings
that the locked corners leave out: ff hot at 2.7 V, ss cold at 3.6 V, ss with low passives, sf and
fs at -40 and 85 C, tt with high R against low C and the reverse, and ss_cold_low with 0.3 V across
R_CE + R_S1 at 60 uA. `gamut.crossings` writes doc/crossings.rst, which is committed and
regenerated by hand when the design changes; it fails only when a run fails in ngspice, and prints
each missed row. The kit's sf section is fast n-channel and slow p-channel.

## Datasheet

`make datasheet` writes doc/potentiostat.rst, the block's reference manual for a lab that wires it to
an enzyme electrode, with its plots in doc/plots. The generator `gamut.datasheet` is four modules:
`inputs` reads every file first (each row's worst figure from `make extraction`, the area from the
last `signoff run`, the sweeps from `make sweeps`, and the tables of doc/mismatch.rst and
doc/crossings.rst), `runs` runs the dc, noise, loop and start-up decks on the extracted netlist and
checks them against `make extraction`, `plots` draws the plots and `page` writes the text. The noise
deck also runs at the input_noise row's worst corner with C_WE of 20 nF, 200 nF and 2 uF. The
generator fails when its runs do not give the figures of `make extraction` (the loop's margin and
crossover, the noise at the sign-off's own C_WE, the dc drift and gain error), or when an input is
missing or garbled. Each figure on the page names the run that made it. The page and plots are
committed and regenerated by hand, after `make signoff`, when the design changes.

The causes of the missed stretch rows are written by hand in doc/stretch.rst. Its supply-rejection
figures come from `tests/cases/psrr/study.py`, which runs the psrr deck on the extracted netlist at tt
and ss_cold_low and splits the output's supply sensitivity into cell current and the mirror's part.

## Tools

The project needs Magic, xschem, ngspice, OpenVAF (which compiles the Verilog-A model), the sky130A
PDK under `PDK_ROOT`, and `signoff`, the sign-off command. Only the last line of `signoff run` reading
SIGNOFF PASS is signed off.

Every figure of the specification that is not met yet, and every part that is not built yet, is a
row of signoff/pending. A stretch row that the last `signoff run` missed is listed there as
`stretch:NAME` with its worst figure and corner, because the sign-off refuses a pending row of its
own under which nothing fails. `make signoff` runs `gamut.pending` after the sign-off, which fails
when those rows are not exactly the stretch rows that the run missed or do not carry the run's figure
and corner.

The Python packages (PyYAML, matplotlib, pytest and CACE 2.13.0) live in `.venv`, which `make` creates on first
use with `python3 -m venv` and fills with `pip install -e '.[test,cace]'`. The venv is made from the
`python3` found on PATH, which must be 3.11 or newer: with pyenv's shims on PATH that is 3.11, and
without them Debian's own 3.13. `make PYTHON3=python3.11` picks another. CACE imports matplotlib's
Tk backend, so that Python needs tkinter (Debian's `python3-tk`, which `.ci/run` installs where it is
missing). They are installed again when pyproject.toml changes.

`xschem/xschemrc` sources the kit's xschemrc and adds the project's symbols and the bench templates.
xschem reads it when started in that folder, so a schematic is opened with

    cd xschem && xschem potentiostat.sch

The Makefile netlists the cells with it. The bench templates are netlisted with the kit's xschemrc,
as CACE does, so that the potentiostat's symbol stays a primitive there.

## Commands

    make          # every view and the runs that the generated files need, listed below
    make test     # the build, pytest, the whole sign-off and a CACE pass at the typical condition

`make` fits the kit's devices, sizes the block, writes the sized schematics and their xschem netlists,
generates the layouts and the LEF, writes the bench decks, runs every bench through `signoff sim` on
the extracted layout and on the schematic (`make extraction`), fits the Verilog-A model from the
extracted block and compiles it, and writes the sizing report. Both commands set themselves up on a
fresh machine, and `.ci/run` installs only the system packages and calls
`make test`. `make size` writes the sizes into the committed schematics and `make lock` copies the
locked limits. Both are run by hand.
