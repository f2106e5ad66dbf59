# kaoda build and test

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(wildcard cells/*.spice)

.PHONY: all build netlist extracted model pytest signoff test tt tolerance crossings plots clean

all: build

build: netlist layout extracted model

# every cell parses and elaborates with the kit's models
netlist: build/netlist/ok

build/netlist/ok: $(CELLS) benches/netlist_check.sp
	mkdir -p build/netlist
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/netlist/.spiceinit
	cd build/netlist && PDK=ihp-sg13g2 ngspice -b ../../benches/netlist_check.sp > check.log 2>&1
	@if grep -Eiq '^ *(error|fatal)|unknown subckt|could not find|too (few|many) parameters' build/netlist/check.log; then \
		grep -Ei 'error|fatal|unknown subckt|could not find|too (few|many)' build/netlist/check.log; exit 1; fi
	grep -q 'netlist elaborated' build/netlist/check.log
	touch $@

# The real-number model in its Verilator testbench. Leave out -march flags:
# fused multiply-adds would break the bit-for-bit check against kaoda.model.
MODEL_SOURCES := model/kaoda_model_pkg.sv model/kaoda_model.sv tb/kaoda_model_tb.sv

model: build/model/kaoda_model_tb

build/model/kaoda_model_tb: $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary -j 2 -Wall --top-module kaoda_model_tb --Mdir build/model -o kaoda_model_tb $(MODEL_SOURCES)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config -j $$(nproc) || status=1; done; exit $$status

test: build pytest signoff

# the main job at the typical corner: the whole modulator on transistors
tt:
	signoff sim signoff/kaoda.toml mean400 --corner tt --at stimulus=plus,minus,test

# once: the whole-modulator rows and int1's coefficients (four mismatch
# samples) at tt again at the configuration's own reltol, with half the
# breakpoint spacing and a smaller step. The figures are read from the logs;
# signoff sim exits 1 for mean400 while model_agreement has no model figure,
# so each command runs whatever the one before it returned.
tolerance:
	mkdir -p build
	-KAODA_TOLERANCE=tight signoff sim signoff/kaoda.toml mean400 --corner tt \
		--at stimulus=plus,minus,test --out build/signoff/tight_mean400 > build/tight_mean400.log 2>&1 & \
	KAODA_TOLERANCE=tight signoff sim signoff/kaoda.toml sine supply --corner tt \
		--out build/signoff/tight > build/tight.log 2>&1 & \
	KAODA_TOLERANCE=tight signoff sim signoff/kaoda.toml int1_coefficients --corner tt --samples 4 \
		--out build/signoff/tight_int1 > build/tight_int1.log 2>&1 & wait
	cat build/tight_mean400.log build/tight.log build/tight_int1.log

# once: each block's shortest bench at the crossings beyond the sign-off
# corners, tabled in doc/crossings.rst
CROSSINGS := ss_1v08_125,ff_1v08_125,ff_1v32_m40,tt_passives_bcs,tt_passives_wcs
crossings:
	mkdir -p build
	signoff sim benches/crossings.toml int1_gain int1_loop int2_loop comp clkgen --corner $(CROSSINGS) \
		--out build/signoff/crossings > build/crossings_blocks.log 2>&1; status=$$?; cat build/crossings_blocks.log; exit $$status
	signoff sim benches/crossings.toml bias_startup --corner $(CROSSINGS) --at ramp=1u,1m \
		--out build/signoff/crossings_bias > build/crossings_bias.log 2>&1; status=$$?; cat build/crossings_bias.log; exit $$status
	$(PYTHON) doc/crossings.py build/crossings_blocks.log build/crossings_bias.log > doc/crossings.rst

clean:
	rm -rf build

# datasheet plots (generated files, committed with this generator)
plots:
	signoff sim signoff/kaoda.toml waveform int1_loop --corner tt
	$(PYTHON) doc/plots.py

# the drawn int1, for signoff/kaoda_int1.toml, and the schematics it is compared
# with: kaoda_int1 and kaoda_ota without the estimated wire loads that the drawn
# wires replace
.PHONY: layout
layout: build/gds/kaoda_int1.gds build/gds/kaoda_ota_drawn.spice build/gds/kaoda_int1_drawn.spice

build/gds/kaoda_int1.gds: layout/kaoda_int1.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/kaoda_int1.py $@

build/gds/%_drawn.spice: cells/%.spice
	mkdir -p build/gds
	grep -v '^cw_' $< > $@

# the drawn int1 as signoff/kaoda.toml simulates it: signoff's own Magic
# extraction, with the fingers that it splits merged again (kaoda/reduce.py)
extracted: build/extracted/kaoda_int1_reduced.spice

build/extracted/kaoda_int1_reduced.spice: build/gds/kaoda_int1.gds build/gds/kaoda_int1_drawn.spice \
		build/gds/kaoda_ota_drawn.spice kaoda/reduce.py signoff/kaoda_int1.toml
	signoff extract signoff/kaoda_int1.toml kaoda_int1
	$(PYTHON) -m kaoda.reduce build/extracted/kaoda_int1.spice > $@.part
	mv $@.part $@
