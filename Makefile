# kaoda build and test

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_HOME ?= /opt/orfs/flow
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(wildcard cells/*.spice)

.PHONY: all build netlist extracted model trim logic logic_bench logic_reset logic_synth flow flow_plot pytest signoff test tt tolerance crossings plots clean

all: build

build: netlist layout extracted model trim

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

# one mismatch sample's trim: the calibration logic around the model, for the
# trim bench (kaoda/trim.py)
TRIM_SOURCES := model/kaoda_model_pkg.sv model/kaoda_model.sv rtl/kaoda_sinc3.sv rtl/kaoda_reciprocal.sv \
	rtl/kaoda_digital.sv tb/kaoda_trim_tb.sv

trim: build/trim/kaoda_trim_tb

build/trim/kaoda_trim_tb: $(TRIM_SOURCES)
	mkdir -p build/trim
	verilator --binary -j 2 -Wall --timing --top-module kaoda_trim_tb --Mdir build/trim -o kaoda_trim_tb $(TRIM_SOURCES)

# Calibration logic. The bench runs the RTL around the model in one Verilator
# binary; the reset test runs in Icarus, which keeps unknown values and cannot
# compile the model. LOGIC_RTL and LOGIC_BUILD let a test build a patched copy.
LOGIC_RTL ?= rtl
LOGIC_BUILD ?= build/logic
LOGIC_SOURCES = $(LOGIC_RTL)/kaoda_sinc3.sv $(LOGIC_RTL)/kaoda_reciprocal.sv $(LOGIC_RTL)/kaoda_digital.sv
LOGIC_PLUSARGS = +model_parameters=tests/cases/logic_model.txt +verilator+seed+1 +verilator+rand+reset+2

logic: logic_bench logic_reset logic_synth

$(LOGIC_BUILD)/kaoda_digital_tb: model/kaoda_model_pkg.sv model/kaoda_model.sv $(LOGIC_SOURCES) tb/kaoda_digital_tb.sv
	mkdir -p $(LOGIC_BUILD)
	verilator --binary -j 2 -Wall --timing --x-assign unique --x-initial unique --top-module kaoda_digital_tb \
		--Mdir $(LOGIC_BUILD) -o kaoda_digital_tb $^

$(LOGIC_BUILD)/kaoda_digital_reset_tb.vvp: $(LOGIC_SOURCES) tb/kaoda_digital_reset_tb.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s kaoda_digital_reset_tb -o $@ $^

# each prints its figures and fails unless the bench ran and found no fault
logic_bench: $(LOGIC_BUILD)/kaoda_digital_tb
	rm -f $(LOGIC_BUILD)/logic.log
	$(LOGIC_BUILD)/kaoda_digital_tb $(LOGIC_PLUSARGS) > $(LOGIC_BUILD)/logic.log 2>&1; status=$$?; \
		grep -v '^kaoda_model: ' $(LOGIC_BUILD)/logic.log; \
		test $$status -eq 0 && grep -q '^failures = 0$$' $(LOGIC_BUILD)/logic.log

logic_reset: $(LOGIC_BUILD)/kaoda_digital_reset_tb.vvp
	rm -f $(LOGIC_BUILD)/reset.log
	vvp -n $(LOGIC_BUILD)/kaoda_digital_reset_tb.vvp > $(LOGIC_BUILD)/reset.log 2>&1; status=$$?; \
		cat $(LOGIC_BUILD)/reset.log; \
		test $$status -eq 0 && grep -q '^failures = 0$$' $(LOGIC_BUILD)/reset.log \
		&& grep -q '^unknown_outputs = 0$$' $(LOGIC_BUILD)/reset.log

# Yosys reads the RTL with slang and maps it to its own gates (ABC is left out,
# because only the kinds of flip-flop matter here). Every flip-flop must have an
# asynchronous reset, nothing may be a latch and check must find no problem.
NO_RESET_CELLS = t:\$$_DFF_P_ t:\$$_DFF_N_ t:\$$_DFFE_PP_ t:\$$_DFFE_PN_ t:\$$_DFFE_NP_ t:\$$_DFFE_NN_ \
	t:\$$_SDFF_* t:\$$_SDFFE_* t:\$$_SDFFCE_* t:\$$_DLATCH_*

logic_synth: $(LOGIC_SOURCES)
	mkdir -p $(LOGIC_BUILD)
	yosys -p "read_slang $(LOGIC_SOURCES); synth -top kaoda_digital -noabc; check -assert; \
		select -assert-none $(NO_RESET_CELLS); stat" \
		> $(LOGIC_BUILD)/synth.log 2>&1 || { tail -20 $(LOGIC_BUILD)/synth.log; exit 1; }
	sed -n '/Printing statistics/,$$p' $(LOGIC_BUILD)/synth.log | grep -E 'cells|\$$_' | sort -k2 -u

# kaoda_digital from RTL to a routed layout on the stock ihp-sg13g2 flow in
# build/flow, timed at the kit's slow and fast corners (doc/notes/flow.rst)
flow:
	$(PYTHON) -m kaoda.flow --out build/flow

# the routed layout of make flow (a generated file, committed with this generator)
flow_plot:
	$(PYTHON_EXE) flow/layout_png.py build/flow/results/ihp-sg13g2/kaoda_digital/base/6_final.gds \
		$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp doc/plots/flow_layout.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config -j $$(nproc) || status=1; done; exit $$status

test: build pytest signoff

# the main job at the typical corner: the whole modulator on transistors, with
# the drawn int1 and the model that it is compared with built first
tt: build
	signoff sim signoff/kaoda.toml mean400 --corner tt --at stimulus=plus,minus,test

# once: the whole-modulator rows and int1's coefficients (four mismatch
# samples) at tt again at the configuration's own reltol, with half the
# breakpoint spacing and a smaller step. The three runs go in parallel and
# their figures are read from the logs, because signoff sim exits 1 for
# mean400 while model_agreement has no model figure.
tolerance: build
	mkdir -p build
	KAODA_TOLERANCE=tight signoff sim signoff/kaoda.toml mean400 --corner tt \
		--at stimulus=plus,minus,test --out build/signoff/tight_mean400 > build/tight_mean400.log 2>&1 & \
	KAODA_TOLERANCE=tight signoff sim signoff/kaoda.toml sine supply --corner tt \
		--out build/signoff/tight > build/tight.log 2>&1 & \
	KAODA_TOLERANCE=tight signoff sim signoff/kaoda.toml trim --corner tt --samples 4 \
		--out build/signoff/tight_trim > build/tight_trim.log 2>&1 & wait
	cat build/tight_mean400.log build/tight.log build/tight_trim.log

# once: each block's shortest bench at the crossings beyond the sign-off
# corners, tabled in doc/crossings.rst
CROSSINGS := ss_1v08_125,ff_1v08_125,ff_1v32_m40,tt_passives_bcs,tt_passives_wcs
crossings: build
	mkdir -p build
	signoff sim benches/crossings.toml int1_gain int1_loop int2_loop comp clkgen --corner $(CROSSINGS) \
		--out build/signoff/crossings > build/crossings_blocks.log 2>&1; status=$$?; cat build/crossings_blocks.log; exit $$status
	signoff sim benches/crossings.toml bias_startup --corner $(CROSSINGS) --at ramp=1u,1m \
		--out build/signoff/crossings_bias > build/crossings_bias.log 2>&1; status=$$?; cat build/crossings_bias.log; exit $$status
	$(PYTHON) doc/crossings.py build/crossings_blocks.log build/crossings_bias.log > doc/crossings.rst

clean:
	rm -rf build

# Datasheet plots (generated files, committed with this generator): the
# waveform and int1 loop from runs made here, the model and trim plots from
# the sndr and trim benches of the last `make signoff`, or of RUNS, the
# build/signoff folder of another clone
RUNS ?= build/signoff
plots: model
	signoff sim signoff/kaoda.toml waveform int1_loop --corner tt
	$(PYTHON) doc/plots.py build/signoff $(RUNS)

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
