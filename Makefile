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

.PHONY: all netlist layout layout-plot plots results test test-tcl test-skrf signoff clean $(BENCHES:%=sim-%)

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

# one bench at tt while designing
$(BENCHES:%=sim-%): sim-%: netlist
	signoff sim $(CONFIG) $* --corner tt

results: $(BENCHES:%=sim-%)
	@echo
	@echo "Results at tt (schematic)"
	@tclsh tcl/results.tcl sugarmatch $(BENCHES)

# tests
test: test-tcl test-skrf signoff

test-tcl:
	tclsh tests/stability.test

test-skrf:
	$(PYTHON) tests/skrf_check.py

signoff: netlist
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# main curves at tt for the documents
plots: sim-sp sim-startup
	gnuplot -e "sp='build/signoff/sugarmatch.sim.sp/spec/sp/tt/sparams.txt'; startup='build/signoff/sugarmatch.sim.startup/spec/startup/tt/startup_current.txt'" doc/plots/plots.gp
