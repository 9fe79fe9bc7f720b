# rustle build and checks

PDK_ROOT ?= /opt/pdk
# The kit is fixed here, whatever PDK the shell names
override PDK := ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'

CELLS := osc det core inj bb bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/rustle.toml

.PHONY: all netlist pytest signoff test ook settle crossings clean

all: netlist

# Netlist each schematic
netlist: $(NETLISTS)

build/netlist/core.spice: xschem/osc.sch xschem/osc.sym xschem/det.sch xschem/det.sym

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlist $*"
	@$(XSCHEM) -o build/netlist $< > build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "no subcircuit $* in $@"; cat build/netlist/$*.log; exit 1)

# Measurement tests
pytest:
	$(PYTHON) -m pytest -q tests

# Sign-off of every configuration
signoff: netlist
	@echo "open items in signoff/pending:"; cat signoff/pending
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: netlist pytest signoff

# OOK bench at the typical corner, with a plot
ook: netlist
	signoff sim $(CONFIG) ook --corner tt --samples 0
	$(PYTHON) benches/ook_plot.py build/signoff/rustle.sim.ook/spec/ook/tt doc/ook_tt.png

# Settling from enable, outside CI
settle: netlist
	$(PYTHON) benches/settle.py
	$(PYTHON) benches/settle_plot.py build/settle doc/settle_tt.png

# Every receiver bench at the crossings of the corners, outside CI
CROSSINGS_JOBS ?= 4
crossings: netlist
	$(PYTHON) runs/crossings.py run --jobs $(CROSSINGS_JOBS)
	$(PYTHON) runs/crossings.py report

clean:
	rm -rf build
