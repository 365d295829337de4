# Haskew build and test entry points
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CONFIG := signoff/haskew.toml
DRAWN := signoff/rx_clkbuf.toml

.PHONY: all deps netlists layout tb picture lane test unit signoff plots clean crossed crossed-runs flow steps rxclk-steps module-cells

all: netlists layout tb

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

netlists: $(NETLISTS)

# xschem needs its user folder, even with an empty HOME
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# The logic's Verilator testbench, which the lane, model and logic benches run. Every delay in it
# is positive, which spares the scheduler its zero-delay checks, and -O1 on the model code runs
# faster than Verilator's -Os and builds no slower.
RTL := rtl/hs_pkg.sv $(filter-out rtl/hs_pkg.sv,$(sort $(wildcard rtl/*.sv)))
TB_OPTIONS := --binary --timing --no-sched-zero-delay -j 2 -Wno-fatal -Wno-lint -Wno-style \
  -MAKEFLAGS "OPT_SLOW=-O0 OPT_GLOBAL=-O1 OPT_FAST=-O1" -Irtl --top-module hs_tb

tb: build/tb/hs_tb

build/tb/hs_tb: $(RTL) tb/hs_tb.sv
	@mkdir -p build
	rm -rf build/tb
	verilator $(TB_OPTIONS) -Mdir build/tb $(RTL) tb/hs_tb.sv -o hs_tb > build/tb.log 2>&1 || { cat build/tb.log; exit 1; }

# the drawn clock buffer, written by Magic from its script
layout: build/layout/rx_clkbuf.mag

build/layout/%.mag: layout/%.py
	$(PYTHON) $< build/layout

# the committed picture of the drawn buffer in doc/
picture: layout
	$(PYTHON) layout/clkbuf_png.py build/layout/rx_clkbuf.gds doc/clkbuf_layout.png

lane: deps netlists layout tb
	signoff sim $(CONFIG) lane --corner tt

unit: deps netlists tb
	$(PYTHON) -m pytest -q tests

# The drawn buffer's run is short and runs beside the slice's, its output kept and printed after.
signoff: deps netlists layout tb
	@mkdir -p build
	signoff run $(DRAWN) > build/signoff-drawn.log 2>&1 & drawn=$$!; \
	signoff run $(CONFIG); slice=$$?; \
	wait $$drawn; drawn_status=$$?; \
	echo; echo "signoff run $(DRAWN), run beside it:"; cat build/signoff-drawn.log; \
	test $$slice -eq 0 && test $$drawn_status -eq 0

# The unit tests run beside sign-off, and their output is printed after it.
test: deps netlists layout tb
	@mkdir -p build
	$(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory signoff; signed=$$?; \
	wait $$unit; unit_status=$$?; \
	echo; echo "Unit tests ($(PYTHON) -m pytest -q tests), run beside sign-off:"; cat build/unit.log; \
	test $$signed -eq 0 && test $$unit_status -eq 0

# The logic through the stock OpenROAD flow, by hand only, in build/flow
flow:
	$(PYTHON) -m haskew.flow

# One logic module alone, flattened and mapped onto sky130hd at tt, for its cell count, by hand only
# (make module-cells MODULE=hs_train); the flow's own synthesis reads the whole of hs_ctrl.
MODULE ?= hs_train
LIBERTY_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
module-cells:
	@mkdir -p build
	yosys -q -m slang -l build/module-cells-$(MODULE).log -p "read_slang $(RTL) --top $(MODULE); \
	  synth -top $(MODULE) -flatten; dfflibmap -liberty $(LIBERTY_TT); abc -liberty $(LIBERTY_TT); stat" > /dev/null
	@grep -E 'cells$$' build/module-cells-$(MODULE).log | tail -1

# Block benches at the four crossings outside the locked corners, by hand only.
# One log a bench and crossing in build/crossed; make -k -j2 crossed runs two at once.
CROSSED := signoff/crossed.toml
CROSSED_CORNERS := ss_cold ff_hot_1v71 ff_passives_high ss_passives_low
CROSSED_BENCHES := txdrv tx_mux tx_seq tx_energy channel_pad rxclk_threshold rx_ladder slicer rx_deser_order rx_capture rxclk deskew lane
CROSSED_LOGS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench)@$(corner).log))

crossed: netlists layout tb
	rm -rf build/crossed
	$(MAKE) crossed-runs

crossed-runs: $(CROSSED_LOGS)

build/crossed/%.log:
	@mkdir -p $(@D)
	/usr/bin/time -f 'cpu_s = %U user, %S system' \
	  signoff sim $(CROSSED) $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) -j 1 \
	  --out build/crossed/$* > $@.part 2>&1; \
	  status=$$?; cat $@.part; mv $@.part $@; exit $$status

# The lane's time step against a fine reference, by hand only (make steps STEP_CORNER=ss)
STEP_CORNER ?= tt
steps: deps netlists layout tb
	signoff sim signoff/steps.toml lane_step --corner $(STEP_CORNER) --out build/steps/lane_$(STEP_CORNER)
	signoff sim signoff/steps.toml clock_step --corner $(STEP_CORNER) --out build/steps/clock_$(STEP_CORNER)

# The rxclk bench against the whole path in one transient at a finer step, at ss and sf, by hand
# only, the two corners side by side (each runs the bench, then the reference)
rxclk-steps: deps netlists layout
	signoff sim signoff/steps.toml rxclk_step --corner ss --samples 0 --out build/steps/rxclk_ss > build/steps-rxclk-ss.log 2>&1 & ss=$$!; \
	signoff sim signoff/steps.toml rxclk_step --corner sf --samples 0 --out build/steps/rxclk_sf; sf=$$?; \
	wait $$ss; status=$$?; cat build/steps-rxclk-ss.log; [ $$sf -eq 0 ] && [ $$status -eq 0 ]

clean:
	rm -rf build
