# atrial-front build: xschem leaf cells to SPICE netlists under build/

SHELL := /bin/bash
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := af_pdin af_bias af_vref af_settle af_ota af_cmfb af_fbnet
NETLISTS := $(CELLS:%=build/%.spice)
# worker count for make crossings
JOBS ?= 5

.PHONY: all netlists tt test clean layout crossings datasheet records
.SECONDARY:

all: netlists layout build/af_preamp.osdi

netlists: $(NETLISTS)

# each schematic is typed out from its device list
cells/%.sch: cells/%.cell cells/schgen.py
	python3 cells/schgen.py $< $@

# xschem writes ~/.xschem, so it gets a home inside build/ rather than the caller's
build/%.spice: cells/%.sch
	@mkdir -p build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build -N $*.spice $< > build/$*.xschem.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat build/$*.xschem.log; echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }
	@! grep -i 'not found\|error' build/$*.xschem.log | grep -v '^Fontconfig' || { rm -f $@; exit 1; }

# the symbol's picture: one instance on an empty sheet, exported as SVG
doc/af_preamp_symbol.png: cells/af_preamp.sym
	@mkdir -p build/home/.xschem build/symbol
	printf 'v {xschem version=3.4.5 file_version=1.2}\nC {af_preamp.sym} 0 0 0 0 {name=x1}\n' > build/symbol/af_preamp.sch
	HOME=$(CURDIR)/build/home xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' --svg --plotfile $(CURDIR)/build/symbol/af_preamp.svg build/symbol/af_preamp.sch > build/symbol/xschem.log 2>&1
	@grep -q '>af_preamp<' build/symbol/af_preamp.svg || { cat build/symbol/xschem.log; echo "xschem drew no af_preamp instance"; exit 1; }
	convert -font DejaVu-Sans build/symbol/af_preamp.svg -resize 500x -depth 8 -strip $@

# the Verilog-A model; the model bench compiles its own copy in its run folder
build/af_preamp.osdi: model/af_preamp.va
	@mkdir -p build
	openvaf $< -o $@ > build/af_preamp.openvaf.log 2>&1 || { cat build/af_preamp.openvaf.log; exit 1; }

# the OTA's layout from its Magic script, and a small picture of it
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
layout:
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/af_ota.tcl < /dev/null > build/af_ota.magic.log 2>&1
	@grep -q '^af_ota size' build/af_ota.magic.log || { cat build/af_ota.magic.log; echo "Magic wrote no af_ota layout"; exit 1; }
	$(PYTHON_EXE) tools/layout_png.py build/af_ota.gds doc/af_ota_layout.png

# every bench that a typical-corner row reads, then the table
TT_BENCHES := ac noise cmrr stb_dm stb_cm stb_miller stb_vref pr_iv headroom startup powerup powerdown recover tran ecg overload overload_ecg no_false_restore model model_midband
tt: all
	@set -o pipefail; status=0; \
	signoff sim signoff/atrial_front.toml $(TT_BENCHES) --corner tt | tee build/tt.log || status=$$?; \
	folder=$$(sed -n 's/.*runs in \(.*\)$$/\1/p' build/tt.log | tail -n 1); \
	test -f "$$folder/table.md" || { echo "no table from signoff sim"; exit 1; }; \
	echo; cat "$$folder/table.md"; exit $$status

test:
	python3 -m unittest discover -s tests

# the short benches at the crossings of the supply, temperature, process and passive ranges
# (outside CI; its table goes into the design review)
crossings: all
	python3 tools/crossings.py -j$(JOBS)

clean:
	rm -rf build spec

# datasheet benches at the three corners, then supply rejection under mismatch at typical
# (no row reads them, so neither CI nor the tt target runs them)
DATASHEET_BENCHES := psrr zin offset thd pd_ecg gate_drift pdin
datasheet: all
	signoff sim signoff/atrial_front.toml $(DATASHEET_BENCHES) --corner tt,ss_cold,ff_hot -j3 --out build/signoff/datasheet
	signoff sim signoff/atrial_front.toml psrr --corner tt --samples 30 -j3 --out build/signoff/datasheet_psrr_mismatch

# records too long for CI, on the model fitted at each corner: THD against amplitude, recovery
# against electrode step, noise at the ADC's samples (build/records/CORNER)
RECORD_CORNERS := tt ss_cold ff_hot
records: all
	@set -o pipefail; for corner in $(RECORD_CORNERS); do \
	  signoff sim signoff/atrial_front.toml model --corner $$corner --out build/signoff/records_$$corner | tee build/records_$$corner.log || exit 1; \
	  spec=$$(sed -n 's/.*runs in \(.*\)$$/\1/p' build/records_$$corner.log | tail -n 1); \
	  python3 tools/model_records.py $$spec/model/$$corner build/records/$$corner || exit 1; \
	done; \
	python3 tools/model_records.py plot build/records build/records/model_thd.png
