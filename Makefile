# atrial-front build: xschem leaf cells to SPICE netlists under build/

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := af_bias af_vref af_settle af_ota af_cmfb af_fbnet
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists clean
.SECONDARY:

all: netlists

netlists: $(NETLISTS)

# each schematic is typed out from its device list
cells/%.sch: cells/%.cell cells/schgen.py
	python3 cells/schgen.py $< $@

# xschem needs a writable ~/.xschem, which an empty HOME lacks.
build/%.spice: cells/%.sch
	@mkdir -p build "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build -N $*.spice $< > build/$*.xschem.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat build/$*.xschem.log; echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }
	@! grep -i 'not found\|error' build/$*.xschem.log || { rm -f $@; exit 1; }

clean:
	rm -rf build spec
