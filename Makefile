# JONRA build and test

CELLS := jonra_bias jonra_stage1 jonra_stage2 jonra_buffer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
BENCHES := sp noise op tran loop p1db stage range_open
PYTHON ?= python3
PYTEST_ARGS ?=

.PHONY: all netlist layout sim corners crossings plots headroom switch-loss test test-measure signoff clean

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: netlist layout

netlist: $(NETLISTS) $(LVS_NETLISTS) build/lvs/jonra_core.spice

# the core for LVS: the leaves without wire loads, then the core that wires them
build/lvs/jonra_core.spice: $(LVS_NETLISTS) netlist/jonra_core.spice
	cat $^ > $@

# the drawn core, from its Magic script
layout: build/gds/jonra_core.gds

build/gds/jonra_core.gds: layout/jonra_core.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "no GDS from layout/jonra_core.tcl"; tail -20 $(@D)/magic.log; exit 1; }
	$${PYTHON_EXE:-python3} -c "$$EXTBLOCK" $@

# Magic writes rppd without EXTBlock (111/0): cover each pSD area that holds a SalBlock
define EXTBLOCK
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).merged()
salblock = db.Region(top.begin_shapes_rec(layout.layer(28, 0)))
top.shapes(layout.layer(111, 0)).insert(psd.interacting(salblock))
layout.write(sys.argv[1])
endef
export EXTBLOCK

# simulation netlists of the leaves, for runs on the schematic
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# LVS netlists, with anything marked lvs_ignore left out
build/lvs/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' -o $(@D) -N $(@F) $<
	@grep -q '^.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# every bench at the typical corner
sim: netlist
	@for bench in $(BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim signoff/jonra.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# every bench at every corner, each into a folder of its own
CORNERS := tt ss_hot ss_cold ff_cold
corners: netlist
	@for bench in $(BENCHES); do for corner in $(CORNERS); do \
	  echo "== $$bench $$corner"; \
	  signoff sim signoff/jonra.toml $$bench --corner $$corner --samples 0 \
	    --out build/signoff/$${bench}_$$corner || exit 1; \
	done; done

# the corner crossings, outside CI: sp, noise and op at each, figures in build/crossings/summary.txt
CROSSINGS := ss_hot_wcs ff_cold_bcs ff_hot_low
crossings: netlist
	@mkdir -p build/crossings
	@rm -f build/crossings/summary.txt
	@# a missed row still prints its figures; a run that prints none stops here
	@for corner in $(CROSSINGS); do for bench in sp noise op; do \
	  echo "== $$bench $$corner"; \
	  log=build/crossings/$${bench}_$$corner.log; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$${bench}_$$corner > $$log 2>&1; \
	  grep -q "^$$bench $$corner:" $$log || { cat $$log; exit 1; }; \
	  grep -E "^($$bench $$corner:|row )" $$log >> build/crossings/summary.txt; \
	done; done
	@cat build/crossings/summary.txt

# datasheet curves (needs matplotlib)
# signoff sim exits 1 when a row misses at the corner asked, so each run is kept and its data checked
plots: netlist layout
	@for bench in sp noise; do for corner in $(CORNERS); do \
	  signoff sim signoff/jonra.toml $$bench --corner $$corner --samples 0 \
	    --out build/signoff/$${bench}_$$corner > /dev/null; \
	  ls build/signoff/$${bench}_$$corner/spec/$$bench/$$corner/*.dat > /dev/null || exit 1; \
	done; done
	$(PYTHON) scripts/plots.py
	$${PYTHON_EXE:-python3} scripts/layout_plot.py build/gds/jonra_core.gds doc/layout.png

# Vds over saturation of every MOS at the slow corners, from the schematic's operating point
headroom: netlist
	@for corner in ss_hot ss_cold; do \
	  echo "== headroom at $$corner"; \
	  signoff sim signoff/jonra.toml sp --corner $$corner --schematic --samples 0 \
	    --out build/headroom/$$corner > /dev/null; \
	  $(PYTHON) scripts/headroom.py build/headroom/$$corner/spec/sp/$$corner || exit 1; \
	done

# high-gain loss to the low-gain switch's off capacitance (design review R4)
switch-loss: netlist
	scripts/switch_loss.sh

test-measure:
	@mkdir -p build
	$(PYTHON) -m pytest -v $(PYTEST_ARGS) tests

# every configuration in signoff/, each to the end, failing if any fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlist layout
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: netlist layout test-measure signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
