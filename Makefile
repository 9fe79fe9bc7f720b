# rustle build and checks

PDK_ROOT ?= /opt/pdk
# The kit is fixed here, whatever PDK the shell names
override PDK := ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELLS := osc det core inj bb bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/rustle.toml
SETTLE_CORNERS := tt ss_cold ff_hot
SLOW_SETTLE_CORNERS := ss_cold ff_hot
LOGIC_RTL := rtl/wake_ctrl.sv rtl/wake_corr.sv rtl/wake_top.sv
LOGIC_BENCHES := wake_bench wake_enable wake_reset

.PHONY: all netlist layout extracted model model-params model-check logic picture pytest signoff test ook datasheet flow settle settle-still crossings clean

all: netlist layout extracted model logic

# Netlist each schematic
netlist: $(NETLISTS)

build/netlist/core.spice: xschem/osc.sch xschem/osc.sym xschem/det.sch xschem/det.sym

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlist $*"
	@$(XSCHEM) -o build/netlist $< > build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "no subcircuit $* in $@"; cat build/netlist/$*.log; exit 1)

# Draw the core
# Magic runs in an empty folder, because it reads any cell of the same name
# that it finds where it starts.
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/rhigh_layers.py
	@rm -rf build/layout && mkdir -p build/layout
	@echo "layout core"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 \
		|| (cat magic.log; exit 1)
	@! grep -i "^error\|error parsing\|invalid command" build/layout/magic.log || (rm -f $@; exit 1)
	@test -s $@ || (cat build/layout/magic.log; echo "magic wrote no $@"; exit 1)
	@$(PYTHON) layout/rhigh_layers.py $@

# Extract the core and merge its fingers
# The receiver simulates the merged netlist, because one instance for each
# finger made every run about five times slower. Extraction runs with no
# merged netlist named, since signoff wants that file to exist beforehand.
extracted: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds build/netlist/core.spice layout/merge_fingers.py
	@echo "extract core"
	@mkdir -p build/extracted && rm -f build/extracted/core.spice $@
	@signoff extract signoff/core.toml core -D merged= > build/extracted/extract.log 2>&1 \
		|| (cat build/extracted/extract.log; exit 1)
	@tail -n 1 build/extracted/extract.log
	@test -s build/extracted/core.spice || (echo "signoff wrote no build/extracted/core.spice"; exit 1)
	@$(PYTHON) layout/merge_fingers.py build/extracted/core.spice $@

# Compile the envelope model
model: build/model/mood.osdi

build/model/mood.osdi: model/mood.va
	@mkdir -p build/model
	@echo "openvaf mood"
	@openvaf $< -o $@ > build/model/openvaf.log 2>&1 || (cat build/model/openvaf.log; exit 1)
	@test -s $@ || (cat build/model/openvaf.log; echo "openvaf wrote no $@"; exit 1)

# Fit the model at tt and write its receiver subcircuit
model-params: netlist layout extracted model
	signoff sim $(CONFIG) model --corner tt --out build/model/run
	$(PYTHON) model/write_params.py build/model/run/spec/model/tt model/receiver_tt.spice

# Transistor OOK of one chip at the sensitivity beside the model, outside CI
# SENSITIVITY_DBM sets the power; without it the record of make model-params
# gives it.
SENSITIVITY_DBM ?=
model-check: netlist layout extracted model
	signoff sim runs/model_check.toml model_check --corner tt --out build/model/check \
		$(if $(SENSITIVITY_DBM),--at sensitivity_dbm=$(SENSITIVITY_DBM))
	$(PYTHON) datasheet/record.py build/model/check --out doc/datasheet/model_check.txt \
		--about "make model-check, the transistor OOK at the sensitivity beside the model"

# Compile the logic for its benches
# The logic bench and the start-up bench load these into d_cosim, and the
# reset test runs alone in vvp.
logic: $(LOGIC_BENCHES:%=build/logic/%.vvp)

build/logic/%.vvp: benches/%.sv $(LOGIC_RTL)
	@mkdir -p build/logic
	@echo "compile $*"
	@iverilog -g2012 -Wall -o $@ $^

# Picture of the core layout for the layout document
picture: build/layout/core.gds
	$(PYTHON) layout/plot.py build/layout/core.gds doc/core_layout.png

# Measurement tests
pytest:
	$(PYTHON) -m pytest -q tests

# Sign-off of every configuration
signoff: netlist layout extracted model logic
	@echo "open items in signoff/pending:"; cat signoff/pending
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: netlist pytest signoff

# OOK bench at the typical corner, with a plot in build/
ook: netlist layout extracted
	@echo "ook: one OOK run at tt, which takes about five CPU-minutes and prints its figures at the end"
	signoff sim $(CONFIG) ook --corner tt --samples 0
	$(PYTHON) benches/ook_plot.py build/signoff/rustle.sim.ook/spec/ook/tt build/ook_tt.png

# Datasheet tables and plots from a signoff run
# SKIP_MODEL=1 leaves out the plots of the model bench's records.
RUN ?= build/signoff/rustle
SKIP_MODEL ?=
datasheet:
	$(PYTHON) datasheet/build.py $(RUN) --out doc/datasheet $(if $(SKIP_MODEL),--skip-model)

# Wake-up logic through the stock flow, outside signoff, with its picture
flow:
	@echo "flow: wake_top on ihp-sg13g2, about 5 minutes on two threads"
	$(PYTHON) flow/run.py --out build/flow
	$(PYTHON) layout/plot.py build/flow/results/ihp-sg13g2/wake_top/base/6_final.gds doc/logic_layout.png --size 600 600

# Settling from enable on the real supply, at three corners and with a 100 ns en edge at two
# Each corner runs the shortest settle, and the longer ones only where it
# does not hold. A run takes about 35 CPU-minutes, so run the corners side by
# side with -j5.
settle: $(SETTLE_CORNERS:%=settle-%) $(SLOW_SETTLE_CORNERS:%=settle-slow-%)
	$(PYTHON) benches/settle_plot.py build/runs/settle-tt-1.25/spec/settle/tt_settle_us_1.25 doc/settle_tt.png
	$(PYTHON) datasheet/record.py build/runs/settle-*-[0-9]* --out doc/datasheet/settle.txt \
		--about "make settle, the settling from enable on the real supply outside CI"

settle-slow-%: netlist layout extracted
	$(PYTHON) runs/settle.py $*_slow_en --first-only

settle-%: netlist layout extracted
	$(PYTHON) runs/settle.py $*

# Baseband start with the tank held still, 1.25, 2.5 and 3.125 us settle at three corners
# Each run takes about a minute.
STILL_RUNS := $(foreach corner,$(SETTLE_CORNERS),$(foreach settle,1.25 2.5 3.125,still-$(corner)-$(settle)))
settle-still: $(STILL_RUNS)
	$(PYTHON) datasheet/record.py build/runs/still-* --out doc/datasheet/settle_still.txt \
		--about "make settle-still, the baseband's start with the tank held still outside CI"

still-%: netlist layout extracted
	@corner=$$(echo $* | cut -d- -f1); settle=$$(echo $* | cut -d- -f2); \
	rm -rf build/runs/still-$*; \
	signoff sim runs/outside.toml settle_still --corner $$corner --samples 0 \
		--at settle_us=$$settle --out build/runs/still-$*

# Every receiver bench at the crossings of the corners, outside CI
CROSSINGS_JOBS ?= 4
crossings: netlist layout extracted logic
	$(PYTHON) runs/crossings.py run --jobs $(CROSSINGS_JOBS)
	$(PYTHON) runs/crossings.py report

clean:
	rm -rf build
