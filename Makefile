# BAMPS: build the leaf netlists, run the typical pulse, the tests and the sign-off.
#   make                         netlist the leaves, then the typical pulse (func at tt)
#   make test                    the project's tests, then `signoff run` on each configuration
#   make sim BENCH=enc CORNER=tt one bench at one corner
#   make crossings               each block's shortest bench at the crossings, into doc/crossings.md
#   make layout                  the drawn preamplifier, build/gds/bamps_preamp.gds
#   make layout-png              its plot, doc/bamps_preamp_layout.png
#   make schematic-png           the leaf schematics as plots, doc/schematics/CELL.png
#   make records                 the model bench at each corner, then the long records and the
#                                datasheet's curves (doc/records.md, doc/plots/)
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bamps_bias bamps_prebias bamps_preamp bamps_shaper bamps_outbuf bamps_calcap
NETLISTS := $(CELLS:%=build/spice/%.spice)
SUBCKTS := $(CELLS:%=build/spice/subckt/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/gds/bamps_preamp.gds
SIMNET := build/extracted/bamps_preamp.selft0.spice
BENCH ?= func
CORNER ?= tt

.PHONY: all netlist layout layout-png schematic-png pulse test unit rules signoff sim crossings records clean
all: netlist pulse

netlist: $(NETLISTS) $(SUBCKTS)

# xschem needs a ~/.xschem; several runs in one second need the undo stack in memory.
build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/spice "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/spice -N $*.spice $< > build/spice/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; cat build/spice/$*.log; exit 1; }

# The same netlists as plain subcircuits, for decks that include a cell which a configuration
# does not list (signoff/preamp.toml holds only the drawn preamplifier).
build/spice/subckt/%.spice: build/spice/%.spice
	@mkdir -p build/spice/subckt
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

layout: $(LAYOUT) $(SIMNET)

build/gds/bamps_npn.gds: layout/bamps_klayout.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/bamps_klayout.py -rd mode=cells -rd out=$@

# Magic runs in an empty folder: a stale .mag there would be loaded in place of a new cell.
$(LAYOUT): layout/bamps_preamp.tcl layout/bamps_klayout.py build/gds/bamps_npn.gds
	rm -rf build/layout $@ && mkdir -p build/layout
	cd build/layout && NPN_GDS=../gds/bamps_npn.gds OUT_GDS=../gds/bamps_preamp.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bamps_preamp.tcl < /dev/null > magic.log 2>&1; \
	  grep '^bamps_preamp:' magic.log || true
	@test -s $@ || { echo "Magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }
	$(KLAYOUT) -r layout/bamps_klayout.py -rd mode=extblock -rd gds=$@

# Magic's extraction with the npn13G2's self-heating off, as in the schematics (selft=0; the
# extraction cannot carry an instance parameter, and with self-heating on the operating point
# ends in NaN at ss_cold)
$(SIMNET): $(LAYOUT) build/spice/bamps_preamp.spice
	signoff extract layout/extract.toml bamps_preamp > build/extracted.log 2>&1 || { tail -20 build/extracted.log; exit 1; }
	sed -E '/^X[^ ]* .* npn13g2 /I s/$$/ selft=0/' build/extracted/bamps_preamp.spice > $@
	@test $$(grep -ci 'npn13g2 .*selft=0' $@) -eq 3 || { echo "$@: expected three npn13G2 with selft=0"; exit 1; }

# The layout plot in doc/ (a generated file, committed)
layout-png: $(LAYOUT)
	$(KLAYOUT) -r layout/bamps_klayout.py -rd mode=png -rd gds=$(LAYOUT) -rd out=doc/bamps_preamp_layout.png

# Generated files, committed: doc/records.md and doc/plots/*.png
records: netlist layout
	@set -e; for c in tt ss_cold ff_hot; do signoff sim signoff/bamps.toml model --corner $$c --out build/records/$$c; done
	$(PYTHON) bench/records.py build/records

# The schematic plots in doc/schematics, from xschem's own PNG export (generated files,
# committed; not part of CI). xschem needs an X display for it: apt-get install -y xvfb.
schematic-png:
	@mkdir -p doc/schematics "$${HOME:-/tmp}/.xschem"
	@set -e; for c in $(CELLS); do \
	  echo "schematic-png: doc/schematics/$$c.png"; \
	  PNG_OUT=$(CURDIR)/doc/schematics/$$c.png PNG_SCALE=1.2 PNG_WIDTH=2800 \
	    xvfb-run -a xschem --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set dark_colorscheme 0; set draw_grid 0' \
	    --command 'source $(CURDIR)/tools/schematic_png.tcl' xschem/$$c.sch < /dev/null > /dev/null 2>&1; \
	  test -s doc/schematics/$$c.png || { echo "xschem wrote no doc/schematics/$$c.png"; exit 1; }; \
	done

pulse: netlist layout
	signoff sim signoff/bamps.toml func --corner tt

sim: netlist layout
	signoff sim signoff/bamps.toml $(BENCH) --corner $(CORNER)

unit: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# The project's own measure of LU.b and the wide-line spacing on the drawn preamplifier
rules: layout
	$(PYTHON) tools/rule_check.py $(LAYOUT) --cell bamps_preamp

test: unit rules signoff

# Crossings of process, supply, temperature and passives, outside CI
CROSSINGS := ss_hot_low ff_hot_low ff_cold_high ss_cold_high ss_bcs ff_wcs
CROSS_BENCHES := start stab func tpeak lin enc wake vce vce_up
JOBS ?= 6
crossings: netlist layout
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do \
	  echo "== crossing $$c"; \
	  signoff sim bench/crossings.toml $(CROSS_BENCHES) --corner $$c --samples 0 -j 1 \
	    --out build/crossings/$$c > build/crossings/$$c.log 2>&1 & \
	  while [ $$(jobs -r | wc -l) -ge $(JOBS) ]; do sleep 5; done; \
	done; wait
	@{ sed -n '1,/^<!-- tables -->/p' doc/crossings.head.md; \
	  echo "Made by \`make crossings\` on $$(date -u +%Y-%m-%d) with the drawn preamplifier extracted and the other leaves from their schematics (\`signoff sim bench/crossings.toml\`; signoff's tables say \"on the schematic\" for the leaves that have no layout)."; \
	  for c in $(CROSSINGS); do \
	    echo; echo "## $$c"; echo; \
	    grep -A8 "^name = \"$$c\"" bench/crossings.toml | sed -n 's/^\(process\|vdd\|temp\|res\) = \(.*\)/\1 \2/p' | tr '\n' ' ' | sed 's/^/Corner: /'; echo; echo; \
	    if [ -f build/crossings/$$c/spec/table.md ]; then cat build/crossings/$$c/spec/table.md; \
	    else echo "No table: the run failed, see its log."; grep -v '^$$' build/crossings/$$c.log | tail -5 | sed 's/^/    /'; fi; \
	  done; } > doc/crossings.md
	@echo "doc/crossings.md written"

clean:
	rm -rf build spec
