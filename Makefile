PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# xschem runs that start together must not share an undo folder
# the simulation format keeps mult beside m, which the kit's mismatch needs; the LVS format drops it
XSCHEM = xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS = output_mirror

.PHONY: all netlist layout test pytest signoff lock clean

all: netlist layout

netlist: $(CELLS:%=build/netlist/%.spice)

# xschem exits 1 and writes nothing where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym Makefile
	mkdir -p "$(HOME)/.xschem" build/netlist
	rm -f $@
	cd xschem && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch
	test -s $@

layout:
	$(PYTHON) -m gamut.cells.output_mirror build/layout

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/potentiostat.toml

test: pytest signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
