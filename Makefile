PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# xschem runs that start together must not share an undo folder
# the simulation format keeps mult beside m, which the kit's mismatch needs; the LVS format drops it
XSCHEM = xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS = output_mirror bias_tree potentiostat
FIT = build/devicefit/fit.json
SIZES = build/sizing/sizes.json
SIZED = $(CELLS:%=build/sizing/xschem/%.sch)

.PHONY: all fit sizing size netlist layout test pytest signoff lock clean

all: sizing netlist layout

fit: $(FIT)

$(FIT): gamut/devicefit.py gamut/spice.py signoff/potentiostat.limits.toml
	$(PYTHON) -m gamut.devicefit build/devicefit

$(SIZES): $(FIT) gamut/sizing.py
	$(PYTHON) -m gamut.sizing --fit build/devicefit --out $@

sizing: $(SIZED)

$(SIZED) &: $(SIZES) gamut/schematic.py $(CELLS:%=xschem/%.sch)
	$(PYTHON) -m gamut.schematic $(SIZES) xschem build/sizing/xschem

# writes the sizes into the committed schematics; run by hand and commit the result
size: $(SIZED)
	cp $(SIZED) xschem/

netlist: $(CELLS:%=build/netlist/%.spice)

# xschem exits 1 and writes nothing where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym Makefile
	mkdir -p "$(HOME)/.xschem" build/netlist
	rm -f $@
	cd xschem && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch
	test -s $@

build/netlist/potentiostat.spice: xschem/bias_tree.sch xschem/bias_tree.sym xschem/output_mirror.sch xschem/output_mirror.sym

layout: $(SIZES)
	$(PYTHON) -m gamut.cells.output_mirror build/layout --sizes $(SIZES)

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/potentiostat.toml

test: pytest signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
