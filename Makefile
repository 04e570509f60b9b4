# the project's venv, made from PYTHON3 on first use; VENV is exported so that the sign-off's
# fault builds, which run make in a copy of the tree, use this venv and do not make their own
export VENV ?= $(CURDIR)/.venv
PYTHON3 ?= python3
PYTHON = $(VENV)/bin/python
SETUP = $(VENV)/installed
XSCHEMRC = xschemrc
# xschem runs that start together must not share an undo folder
# the simulation format keeps mult beside m, which the kit's mismatch needs; the LVS format drops it
XSCHEM = xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS = output_mirror bias_tree potentiostat
FIT = build/devicefit/fit.json
SIZES = build/sizing/sizes.json
SIZED = $(CELLS:%=build/sizing/xschem/%.sch)

REPORT = build/sizing/sizing.rst
LAYOUT = build/layout/potentiostat/potentiostat.gds
LEF = build/lef/potentiostat.lef
MODEL = build/models/potentiostat.va
OSDI = build/models/potentiostat.osdi
EXTRACTED = build/extraction/layout/spec/values.csv build/extraction/schematic/spec/values.csv
BENCHES = dc idle noise loop startup compliance psrr mismatch
BENCH_DECKS = $(BENCHES:%=build/benches/%.spice)
# benches that are reported and judge nothing; the sign-off does not run them
REPORTED = tempco margin_rre dummy_cell
REPORTED_DECKS = $(REPORTED:%=build/benches/%.spice)
SWEEPS = build/sweeps/sweeps.json

.PHONY: all venv fit sizing sized size netlist layout extraction model crossings rc sweeps datasheet report benches sim mc cace cace-typical test pytest signoff lock clean

all: sizing netlist layout report benches $(LEF) model

venv: $(SETUP)

# the venv installs its own project, which is the copy's origin during a fault build
$(SETUP): $(abspath $(VENV)/..)/pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	cd $(abspath $(VENV)/..) && $(PYTHON) -m pip install -q -e '.[test,cace]'
	touch $@

fit: $(FIT)

# the fit keeps its own cache, so the target is touched when the cache served
$(FIT): gamut/devicefit.py gamut/spice.py signoff/potentiostat.limits.toml | $(SETUP)
	$(PYTHON) -m gamut.devicefit build/devicefit
	touch $@

$(SIZES): $(FIT) gamut/sizing.py | $(SETUP)
	$(PYTHON) -m gamut.sizing --fit build/devicefit --out $@

sizing: $(SIZED)

$(SIZED) &: $(SIZES) gamut/schematic.py $(CELLS:%=xschem/%.sch) | $(SETUP)
	$(PYTHON) -m gamut.schematic $(SIZES) xschem build/sizing/xschem

# writes the sizes into the committed schematics; a planted fault in the sizing builds through it.
# make keeps the times of the schematics that it read before the copy, so build the netlists in a
# second make call (make sized && make netlist)
sized: $(SIZED)
	cp $(SIZED) xschem/

# writes the sizes into the committed schematics and the report into doc; run by hand and commit both
size: sized
	$(MAKE) report $(LEF)
	cp $(REPORT) doc/sizing.rst
	mkdir -p lef && cp $(LEF) lef/potentiostat.lef
	$(MAKE) $(MODEL)
	cp $(MODEL) models/potentiostat.va

report: $(REPORT)

build/sizing/opcheck.json: build/netlist/potentiostat.spice $(SIZES) gamut/opcheck.py models/three_electrode_cell.spice | $(SETUP)
	$(PYTHON) -m gamut.opcheck --out $@

build/benches/against.json: $(BENCH_DECKS) build/netlist/potentiostat.spice models/three_electrode_cell.spice | $(SETUP)
	$(PYTHON) -m gamut.benches against --out $@

$(REPORT): $(FIT) $(SIZES) build/sizing/opcheck.json build/benches/against.json build/sizing/g4.json build/extraction/rows.json build/extraction/coupling.json gamut/report.py | $(SETUP)
	$(PYTHON) -m gamut.report --out $@

netlist: $(CELLS:%=build/netlist/%.spice)

# xschem exits 1 and writes nothing where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc Makefile
	mkdir -p "$(HOME)/.xschem" build/netlist
	rm -f $@
	cd xschem && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch
	test -s $@

build/netlist/potentiostat.spice: xschem/bias_tree.sch xschem/bias_tree.sym xschem/output_mirror.sch xschem/output_mirror.sym

layout: $(LAYOUT)

$(LAYOUT): $(SIZES) $(wildcard gamut/layout/*.py gamut/cells/*.py) | $(SETUP)
	$(PYTHON) -m gamut.cells.output_mirror build/layout --sizes $(SIZES)
	$(PYTHON) -m gamut.cells.bias_tree build/layout --sizes $(SIZES)
	$(PYTHON) -m gamut.cells.potentiostat build/layout --sizes $(SIZES)

# the LEF abstract of the built block; make size copies it into lef/
$(LEF): $(LAYOUT) gamut/layout/script.py | $(SETUP)
	$(PYTHON) -m gamut.cells.potentiostat build/layout --lef $@

# every bench through the sign-off's own simulation, on the extracted layout and on the schematic,
# for the report's comparison of the two
$(EXTRACTED) &: $(LAYOUT) $(BENCH_DECKS) $(CELLS:%=build/netlist/%.spice) signoff/potentiostat.toml
	signoff sim signoff/potentiostat.toml $(BENCHES) --out build/extraction/layout > build/extraction.layout.txt
	signoff sim signoff/potentiostat.toml $(BENCHES) --schematic --out build/extraction/schematic > build/extraction.schematic.txt

extraction: build/extraction/rows.json build/sizing/g4.json build/extraction/coupling.json

build/extraction/coupling.json: $(EXTRACTED) gamut/coupling.py | $(SETUP)
	$(PYTHON) -m gamut.coupling --out $@

build/extraction/rows.json: $(EXTRACTED) gamut/extraction.py signoff/potentiostat.limits.toml | $(SETUP)
	$(PYTHON) -m gamut.extraction --out $@

build/sizing/g4.json: $(EXTRACTED) gamut/loopstudy.py build/netlist/potentiostat.spice | $(SETUP)
	$(PYTHON) -m gamut.loopstudy --out $@

# the Verilog-A model, fitted from the extracted block; make size copies it into models/, and the
# committed model is the one compiled
model: $(MODEL) $(OSDI)

$(MODEL): $(EXTRACTED) $(BENCH_DECKS) gamut/vamodel.py gamut/loopstudy.py | $(SETUP)
	$(PYTHON) -m gamut.vamodel --out $@

$(OSDI): models/potentiostat.va
	mkdir -p build/models
	openvaf models/potentiostat.va -o $@

# the plain decks of the CACE testbenches, which the sign-off runs
benches: $(BENCH_DECKS) $(REPORTED_DECKS)

$(BENCH_DECKS) $(REPORTED_DECKS) &: cace/potentiostat.yaml $(BENCHES:%=cace/templates/%.sch) $(REPORTED:%=cace/templates/%.sch) cace/templates/three_electrode_cell.sym xschem/potentiostat.sym gamut/benches.py | $(SETUP)
	mkdir -p "$(HOME)/.xschem"
	$(PYTHON) -m gamut.benches write

# every bench at one locked corner with plain ngspice, where CACE is not installed
CORNER ?= tt
sim: all | $(SETUP)
	$(PYTHON) -m gamut.benches sim --corner $(CORNER)

# the mismatch bench through the sign-off's own sampling at 2.7 V and the row's currents, with the
# statistics of each current; commit a 300-sample page as doc/mismatch.rst. The tree's commit is
# recorded before the run and moved into the run folder after it, because signoff sim empties that folder
SAMPLES ?= 300
MC_JOBS ?=
mc: all | $(SETUP)
	$(PYTHON) -m gamut.mc record build/mc/tree.json
	signoff sim signoff/potentiostat.toml mismatch --samples $(SAMPLES) --out build/mc/runs $(if $(MC_JOBS),-j $(MC_JOBS))
	mv build/mc/tree.json build/mc/runs/tree.json
	$(PYTHON) -m gamut.mc page build/mc/runs --samples $(SAMPLES) --out build/mc/mismatch.rst \
		--command 'make mc SAMPLES=$(SAMPLES)'

# the dc, idle and start-up benches on the extracted layout at the crossings of the specification's
# ranges that the locked corners leave out; run by hand and commit doc/crossings.rst
crossings: extraction | $(SETUP)
	$(PYTHON) -m gamut.crossings --netlist build/extraction/layout/netlists/potentiostat.spice --out doc/crossings.rst

# every bench once on an extraction with wire resistance at tt and ss_cold_low, beside the C-only
# figures, with M2's source at 6 and 60 uA; an hour on four cores, run by hand and commit doc/rc.json
RC_JOBS ?= 4
rc: extraction | $(SETUP)
	$(PYTHON) -m gamut.rcstudy -j $(RC_JOBS) --out doc/rc.json

# the reported benches on the extracted layout: the potential over temperature at tt, ss and ff, the
# loop margin against R_RE at every corner with C_WE of 20 nF, and the dummy cell at tt
sweeps: $(SWEEPS)

$(SWEEPS): $(EXTRACTED) $(REPORTED_DECKS) gamut/sweeps.py | $(SETUP)
	$(PYTHON) -m gamut.sweeps --netlist build/extraction/layout/netlists/potentiostat.spice --out $@

# the datasheet and its plots, from make extraction, make sweeps, the area of the last signoff run and the
# committed mismatch and crossings pages; run by hand after make signoff, and commit doc/potentiostat.rst
# and doc/plots
datasheet: extraction sweeps build/signoff/potentiostat/report.json doc/mismatch.rst doc/crossings.rst | $(SETUP)
	$(PYTHON) -m gamut.datasheet --out doc/potentiostat.rst

# CACE over every combination of the datasheet's conditions, or at the typical condition alone
cace: all | $(SETUP)
	$(PYTHON) -m gamut.benches cace

cace-typical: all | $(SETUP)
	$(PYTHON) -m gamut.benches cace --typical

pytest: all | $(SETUP)
	$(PYTHON) -m pytest -q tests

# the pending list's stretch: rows must be the stretch rows that this run missed, with their figures
signoff: all
	signoff run signoff/potentiostat.toml -v
	$(PYTHON) -m gamut.pending

test: pytest signoff cace-typical

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
