# sugarmatch

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= build/venv/bin/python
PYTHON_EXE ?= python3
CONFIG := signoff/sugarmatch.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PLAIN := coil lna_pair cgm_bias startup enable fixed_bias
WITH_COIL := input_match tank
NETLISTS := $(PLAIN:%=build/netlist/%.spice) $(WITH_COIL:%=build/netlist/%.spice)
BENCHES := sp noise startup func fixed

.PHONY: all netlist layout layout-plot plots results sim-op test test-tcl test-skrf signoff clean \
	$(BENCHES:%=sim-%) crossings crossings-locked crossings-table crossings-runs

all: results

# netlists from the xschem leaves, run from the top folder so that
# xschem/coil.sym is found
define xschem_netlist
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlist: $*"
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ has no .subckt $*"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist: $@ has a missing symbol"; exit 1; }
endef

netlist: $(NETLISTS)

$(PLAIN:%=build/netlist/%.spice): build/netlist/%.spice: xschem/%.sch
	$(xschem_netlist)

# The coil is placed as a primitive, so these two netlists include its
# subcircuit to stand whole on their own.
$(WITH_COIL:%=build/netlist/%.spice): build/netlist/%.spice: xschem/%.sch xschem/coil.sym build/netlist/coil.spice
	$(xschem_netlist)
	@echo '.include coil.spice' >> $@

# drawn core from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/lna_core.log 2>&1
	@grep '^lna_core:' build/layout/lna_core.log
	@test -s $@

# plot of the drawn core for the documents
layout-plot: build/layout/lna_core.gds
	$(PYTHON_EXE) doc/plots/lna_core_layout.py $< doc/plots/lna_core_layout.png

# main curves at tt for the documents
plots: sim-sp sim-startup
	gnuplot -e "sp='build/signoff/sugarmatch.sim.sp/spec/sp/tt/sparams.txt'; startup='build/signoff/sugarmatch.sim.startup/spec/startup/tt/startup_current.txt'" doc/plots/plots.gp

# one bench at tt while designing
$(BENCHES:%=sim-%): sim-%: netlist layout
	signoff sim $(CONFIG) $* --corner tt

# operating point by device name, on the schematic only
sim-op: netlist
	signoff sim $(CONFIG) op --corner tt --schematic

results: sim-op $(BENCHES:%=sim-%)
	@echo
	@echo "Results at tt (core extracted, the rest schematic)"
	@tclsh tcl/results.tcl sugarmatch $(BENCHES)

# tests
test: test-tcl test-skrf signoff

test-tcl:
	tclsh tests/stability.test
	tclsh tests/crossings.test

test-skrf:
	$(PYTHON) tests/skrf_check.py

signoff: netlist layout
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# crossings outside CI, at most two simulations at once
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS := $(shell awk '/^\[/ { corner = ($$0 == "[[corner]]") } corner && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' $(CROSSINGS_CONFIG))
LOCKED_CORNERS := tt ss_cold ss_hot ff_cold

crossings: netlist layout
	rm -rf $(CROSSINGS:%=build/crossings/%)
	$(MAKE) -j2 crossings-runs CROSSINGS_RUN="$(CROSSINGS)"
	$(MAKE) crossings-table

crossings-locked: netlist layout
	rm -rf $(LOCKED_CORNERS:%=build/crossings/%)
	$(MAKE) -j2 crossings-runs CROSSINGS_RUN="$(LOCKED_CORNERS)"

crossings-table:
	@echo "crossings: runs made on commit $$(cat build/crossings/*/*/commit | sort -u | tr '\n' ' ')"
	tclsh tcl/crossings.tcl $(CROSSINGS_CONFIG) build/crossings $(BENCHES) > build/crossings/table.txt
	@cat build/crossings/table.txt

crossings-runs: $(foreach corner,$(CROSSINGS_RUN),$(BENCHES:%=build/crossings/$(corner)/%/status))

# Each run gets its own --out folder, so that two runs of one bench can go
# at once. A run that misses a row, or fails, still ends here with its exit
# status kept; the table then judges its figures or stops on their absence.
build/crossings/%/status:
	@rm -rf build/signoff/crossings/$* $(@D)
	@mkdir -p $(@D)
	@echo "crossings: $(subst /, ,$*)"
	@git describe --always --dirty > $(@D)/commit
	@signoff sim $(CROSSINGS_CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
	    --samples 0 -j 1 --out build/signoff/crossings/$* > $(@D)/sim.log 2>&1; \
	    status=$$?; echo $$status > $@; \
	    [ $$status = 0 ] || echo "crossings: $(subst /, ,$*) exited $$status, see $(@D)/sim.log"
	@for file in table.md values.csv; do \
	    [ ! -f build/signoff/crossings/$*/spec/$$file ] || cp build/signoff/crossings/$*/spec/$$file $(@D)/; \
	done
