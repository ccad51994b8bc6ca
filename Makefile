# Kitwell build, simulation and sign-off

LEAVES := cs_stage cg_stage sf_buffer bias
LEAVES_HBT := ce_stage bias_hbt
CELLS := $(LEAVES) lna_core $(LEAVES_HBT) lna_core_hbt
CORES := lna_core lna_core_hbt
VARIANTS := signoff/kitwell.toml signoff/kitwell_hbt.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
comma := ,
space := $(empty) $(empty)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: setup netlist layout layout-png nwell-check tm2-check sim test signoff check crossings crossings-hbt margins margins-hbt results plots tones model-cards clean

setup:
	@for tool in ngspice xschem magic openvaf signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@$(PYTHON) -c 'import numpy, scipy, skrf, pytest' 2>/dev/null || \
	  $(PYTHON) -m pip install --no-cache-dir -q numpy scipy scikit-rf pytest
	@mkdir -p "$$HOME/.xschem"

netlist: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist's own end line is checked
build/netlist/%.spice: cells/%.sch cells/%.sym | setup
	@mkdir -p build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set bus_replacement_char {__}; set netlist_dir $(CURDIR)/build/netlist; append XSCHEM_LIBRARY_PATH :$(CURDIR)' \
	  -o $(CURDIR)/build/netlist $<
	@grep -q '^\.ends' $@ || { echo "no subcircuit in $@" >&2; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@" >&2; rm -f $@; exit 1; }

build/netlist/lna_core.spice: $(foreach cell,$(LEAVES),cells/$(cell).sch cells/$(cell).sym)
build/netlist/lna_core_hbt.spice: $(foreach cell,cg_stage sf_buffer bias $(LEAVES_HBT),cells/$(cell).sch cells/$(cell).sym)
build/netlist/bias_hbt.spice: cells/bias.sch cells/bias.sym

# every bench of both variants runs even after a miss; the exit status is that of the worst bench
sim: netlist layout
	@status=0; \
	for config in $(VARIANTS); do \
	  name=$$(basename $$config .toml); \
	  for bench in $$($(PYTHON) tools/glance.py $$config --benches); do \
	    signoff sim $$config $$bench --corner tt || status=1; \
	    test -f build/signoff/$$name.sim.$$bench/spec/values.csv || status=1; \
	  done; \
	  echo; $(PYTHON) tools/glance.py $$config || status=1; \
	done; \
	exit $$status

test: setup
	$(PYTHON) -m pytest -q tests

# Magic gives no exit status for a failed script, so the closing line of the log is checked
layout: $(CORES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py
	@command -v magic >/dev/null || { echo "missing tool: magic" >&2; exit 1; }
	@mkdir -p build/layout && rm -f $@ build/layout/$*.mag build/layout/$*.log
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1
	@grep -q '^$*: ' build/layout/$*.log || { tail -20 build/layout/$*.log >&2; rm -f $@; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# the kit's deck joins every well of the core into one net, so NW.b1 has its own check
nwell-check: $(CORES:%=build/layout/%.gds)
	@for gds in $^; do $(KLAYOUT_PYTHON) layout/nwell_spacing.py $$gds || exit 1; done

# the kit's deck never compares two wide TopMetal2 lines, so TM2.bR has its own check
tm2-check: $(CORES:%=build/layout/%.gds)
	@for gds in $^; do $(KLAYOUT_PYTHON) layout/tm2_spacing.py $$gds || exit 1; done

layout-png: $(CORES:%=build/layout/%.gds)
	$(KLAYOUT_PYTHON) layout/png.py build/layout/lna_core.gds doc/layout.png 1600
	$(KLAYOUT_PYTHON) layout/png.py build/layout/lna_core_hbt.gds doc/layout_hbt.png 1600

# The configurations run side by side, because their long wake-up runs would otherwise
# queue one configuration behind the other. Their cores add up to about the machine's
# eight, so that each ngspice run has nearly a core of its own: a wake run at tt takes
# about 15 minutes alone on one core, and three runs to a core pass signoff's 30-minute
# time-out for one run. Each log is printed whole once all are done.
signoff: netlist layout
	@mkdir -p build/signoff-logs; status=0; pids=; \
	for config in $(CONFIGS); do \
	  case $$config in signoff/kitwell*) cores=4;; *) cores=1;; esac; \
	  ( start=$$(date +%s); signoff run -j $$cores $$config; rc=$$?; \
	    echo "$$config: signoff run took $$(( $$(date +%s) - start )) s"; exit $$rc ) \
	    > build/signoff-logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo; cat build/signoff-logs/$$(basename $$config .toml).log; done; \
	exit $$status

check: test nwell-check tm2-check signoff

# outside CI: every bench at the crossings of the specified ranges, into doc/crossings.md
crossings: netlist layout
	$(PYTHON) tools/crossings.py --jobs 2

# outside CI: the same for the npn13G2 input variant, on its extracted core, into doc/crossings_hbt.md
crossings-hbt: netlist layout
	$(PYTHON) tools/crossings.py --config signoff/kitwell_hbt.toml --jobs 2

# outside CI: device margins and noise shares, which only the schematic can probe
margins: netlist
	$(PYTHON) tools/margins.py

# outside CI: Vce of the variant's npn13G2 devices and the margins of its bias copies, into doc/margins_hbt.md
margins-hbt: netlist
	$(PYTHON) tools/margins.py --config signoff/kitwell_hbt.toml

# after signoff run and make tones: every row at every corner, schematic and extracted, into doc/results.md
results: netlist layout
	$(PYTHON) tools/results.py

# outside CI: datasheet plots from the extracted core into doc/plots, with the layout picture
plots: netlist layout layout-png | setup
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || \
	  $(PYTHON) -m pip install --no-cache-dir -q matplotlib
	$(PYTHON) tools/plots.py --jobs 2

# outside CI: IIP3 on the extracted transistors at tt into doc/tones.csv, two 130 ns two-tone runs of about 30 minutes
tones: netlist layout
	@# signoff sim exits 1 while the iip3 stretch row is missed, so tones.py checks the run files
	-signoff sim signoff/kitwell.toml model --corner tt --samples 0 -j 1 --out build/tones/model
	$(PYTHON) tools/tones.py build/tones/model --corner tt

# outside CI: the fitted model card of each corner, for receiver simulations, into model/cards
model-cards: netlist layout
	-signoff sim signoff/kitwell.toml model --corner $(subst $(space),$(comma),$(CORNERS)) \
	  --samples 0 -j 3 --out build/model_cards
	@mkdir -p model/cards
	@for corner in $(CORNERS); do \
	  card=build/model_cards/spec/model/$$corner/model_card.spice; \
	  grep -q '^\.model ' $$card || { echo "no model card at $$corner" >&2; exit 1; }; \
	  { echo "* Kitwell model card of the sg13_lv macro at $$corner, generated by make model-cards"; \
	    echo "* from signoff sim signoff/kitwell.toml model on the extracted core lna_core; do not edit"; \
	    grep '^\.model ' $$card; } > model/cards/kitwell_$$corner.spice; \
	done

clean:
	rm -rf build
