# Haskew build and test entry points
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CONFIG := signoff/haskew.toml

.PHONY: all deps netlists lane test unit signoff plots clean

all: netlists

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

netlists: $(NETLISTS)

# xschem needs its user folder, even with an empty HOME
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

lane: deps netlists
	signoff sim $(CONFIG) lane --corner tt

unit: deps netlists
	$(PYTHON) -m pytest -q tests

signoff: deps netlists
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
