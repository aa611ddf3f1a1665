# JONRA build and test

CELLS := jonra_bias jonra_stage1 jonra_stage2 jonra_buffer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
BENCHES := sp noise op tran loop p1db range_open settle model
CORE_BENCHES := stage
PYTHON ?= python3
PYTEST_ARGS ?=

.PHONY: all netlist layout sim corners crossings plots headroom p1db-nodes switch-loss test test-measure signoff clean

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

# the extracted core on the kit's RF MOS card: Magic's fingers in instances of three, rfmode=1
.PHONY: rf-netlist
rf-netlist: netlist layout
	signoff extract signoff/jonra.toml jonra_core
	$(PYTHON) scripts/rf_netlist.py build/extracted/jonra_core.spice build/rf/jonra_core.spice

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

# every bench at the typical corner, and at every corner, each into a folder of its own; the stage
# bench is the drawn core's (signoff/jonra_core.toml). signoff sim exits 1 when a row misses at the
# corner asked, so each run is kept, and a run that prints no figure line stops here.
RUNS := $(BENCHES:%=jonra:%) $(CORE_BENCHES:%=jonra_core:%)
CORNERS := tt ss_hot ss_cold ff_cold ff_cold_bcs
define RUN_BENCHES
for run in $(RUNS); do for corner in $(1); do \
  config=$${run%%:*}; bench=$${run#*:}; \
  echo "== $$bench $$corner"; \
  log=build/signoff/$${bench}_$$corner.log; mkdir -p build/signoff; \
  signoff sim signoff/$$config.toml $$bench --corner $$corner --samples 0 \
    --out build/signoff/$${bench}_$$corner > $$log 2>&1; \
  cat $$log; \
  grep -Eq "^$$bench $$corner: [a-z0-9_]+=" $$log || exit 1; \
done; done
endef

sim: netlist layout
	@$(call RUN_BENCHES,tt)

corners: netlist layout
	@$(call RUN_BENCHES,$(CORNERS))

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
	  grep -Eq "^$$bench $$corner: [a-z0-9_]+=" $$log || { cat $$log; exit 1; }; \
	  grep -E "^($$bench $$corner:|row )" $$log >> build/crossings/summary.txt; \
	done; done
	@cat build/crossings/summary.txt

# datasheet curves (needs matplotlib); the compression curve is the model's
# signoff sim exits 1 when a row misses at the corner asked, so each run is kept and its data checked
plots: netlist layout model-compression
	@for bench in sp noise; do for corner in $(CORNERS); do \
	  signoff sim signoff/jonra.toml $$bench --corner $$corner --samples 0 \
	    --out build/signoff/$${bench}_$$corner > /dev/null; \
	  ls build/signoff/$${bench}_$$corner/spec/$$bench/$$corner/*.dat > /dev/null || exit 1; \
	done; done
	@signoff sim signoff/jonra.toml settle --corner tt --samples 0 --out build/signoff/settle_tt > /dev/null; \
	  test -s build/signoff/settle_tt/spec/settle/tt/settle.dat || exit 1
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

# which block compresses first: every node's swing under the p1db bench's tone, extracted core, tt
p1db-nodes: netlist layout
	@rm -rf build/p1db_nodes
	signoff sim benches/analysis.toml p1db_nodes --corner tt --samples 0 --out build/p1db_nodes
	$(PYTHON) scripts/p1db_nodes.py build/p1db_nodes/spec/p1db_nodes/tt 1.2

# high-gain loss to the low-gain switch's off capacitance (design review R4)
switch-loss: netlist
	scripts/switch_loss.sh

# the extracted core under five netlistings of the kit's MOS cards (baseband or RF card; one instance
# a finger, groups of three fingers, one instance a device) at each corner: the sign-off's sp and
# noise runs rerun per netlisting, tables in build/netlistings/table.md
.PHONY: netlistings
netlistings: netlist layout
	scripts/netlistings.sh

# the drawn core's wiring loss: the extracted sp run at ss_hot against the same run with its
# wiring capacitors deleted, and each RF net's share
.PHONY: wiring-loss
wiring-loss: netlist layout
	scripts/wiring_loss.sh

# the model's parameters from sp, noise and p1db at each corner, outside CI (design review C2), on
# each MOS card: jonra_params_CORNER.svh from signoff/jonra.toml, jonra_params_rf_CORNER.svh from
# signoff/jonra_rf.toml
.PHONY: model-params
model-params: netlist layout rf-netlist
	$(PYTHON) scripts/model_params.py
	$(PYTHON) scripts/model_params.py --card rf

test-measure:
	@mkdir -p build
	$(PYTHON) -m pytest -v $(PYTEST_ARGS) tests

# the real-number model, in Icarus: one parameter file per corner, committed
MODEL_PARAMS ?= $(wildcard model/jonra_params_*.svh)
MODEL_KNOWN := tests/cases/model_params_known.svh
MODEL_COMPILE := iverilog -g2012
.PHONY: model-test model-compression model-two-tone

# the model's self-checking bench on the known-answer file and on every corner's file
model-test:
	@mkdir -p build/model
	@ran=0; status=0; \
	for params in $(MODEL_KNOWN) $(MODEL_PARAMS); do \
	  name=$$(basename $$params .svh); \
	  echo "== model test: $$params"; \
	  if $(MODEL_COMPILE) -o build/model/test_$$name.vvp $$params model/jonra_rnm.sv model/jonra_rnm_tb.sv \
	    && vvp -n build/model/test_$$name.vvp; then ran=$$((ran + 1)); else status=1; fi; \
	done; \
	test $$ran -gt 0 || { echo "model test: no parameter file ran"; exit 1; }; \
	exit $$status

# fundamental output power against input power, both ranges, build/model/compression_CORNER.csv
model-compression:
	@mkdir -p build/model
	@test -n "$(MODEL_PARAMS)" || { echo "model compression: no model/jonra_params_*.svh"; exit 1; }
	@for params in $(MODEL_PARAMS); do \
	  name=$$(basename $$params .svh); corner=$${name#jonra_params_}; \
	  echo "== model compression: $$corner"; \
	  $(MODEL_COMPILE) -o build/model/compression_$$corner.vvp $$params model/jonra_rnm.sv \
	    model/jonra_rnm_compression.sv || exit 1; \
	  vvp -n build/model/compression_$$corner.vvp +csv=build/model/compression_$$corner.csv || exit 1; \
	done

# IIP3 from two tones 20 dB under each 1 dB point, build/model/two_tone_CORNER.txt
model-two-tone:
	@mkdir -p build/model
	@test -n "$(MODEL_PARAMS)" || { echo "model two-tone: no model/jonra_params_*.svh"; exit 1; }
	@for params in $(MODEL_PARAMS); do \
	  name=$$(basename $$params .svh); corner=$${name#jonra_params_}; \
	  echo "== model two-tone: $$corner"; \
	  $(MODEL_COMPILE) -o build/model/two_tone_$$corner.vvp $$params model/jonra_rnm.sv \
	    model/jonra_rnm_two_tone.sv || exit 1; \
	  vvp -n build/model/two_tone_$$corner.vvp +text=build/model/two_tone_$$corner.txt || exit 1; \
	  cat build/model/two_tone_$$corner.txt; \
	done

# every configuration in signoff/, each to the end, failing if any fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlist layout rf-netlist
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: netlist layout rf-netlist test-measure model-test signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
