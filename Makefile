# BAMPS: build the leaf netlists, run the typical pulse, the tests and the sign-off.
#   make                         netlist the leaves, then the typical pulse (func at tt)
#   make test                    the project's tests, then `signoff run` on each configuration
#   make sim BENCH=enc CORNER=tt one bench at one corner
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bamps_bias bamps_prebias bamps_preamp bamps_shaper bamps_outbuf bamps_calcap
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
BENCH ?= func
CORNER ?= tt

.PHONY: all netlist pulse test unit signoff sim clean
all: netlist pulse

netlist: $(NETLISTS)

# xschem needs a ~/.xschem; several runs in one second need the undo stack in memory.
build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/spice "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/spice -N $*.spice $< > build/spice/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; cat build/spice/$*.log; exit 1; }

pulse: netlist
	signoff sim signoff/bamps.toml func --corner tt

sim: netlist
	signoff sim signoff/bamps.toml $(BENCH) --corner $(CORNER)

unit: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: unit signoff

clean:
	rm -rf build spec
