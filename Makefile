# wimquad build and benches
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(notdir $(wildcard cells/*))
NETLISTS := $(foreach c,$(CELLS),$(if $(wildcard cells/$(c)/$(c).sch),build/cells/$(c).spice))

.PHONY: all setup netlists layouts annotated test loop osc model model-sweeps plots clean
all: netlists layouts annotated

# python packages the benches and tests import
setup:
	python3 -m pip install --quiet -r requirements.txt
	@for tool in ngspice xschem; do command -v $$tool >/dev/null || { echo "$$tool is missing"; exit 1; }; done

test: setup
	python3 -m pytest -q tests logic

# the oscillator and the transistor loop at one corner with their figures, then the plots
# (make loop CORNER=slow RATE=3.2)
CORNER ?= tt
RATE ?= 2.4
loop: setup netlists annotated
	python3 -m wimquad.osc --corner $(CORNER)
	python3 -m wimquad.loop loop --corner $(CORNER) --rate $(RATE)
	python3 -m wimquad.plots --corner $(CORNER) --only lock

osc: setup netlists annotated
	python3 -m wimquad.osc --corner $(CORNER)

# block fits and the loop model at one corner
model: setup netlists annotated
	python3 -m wimquad.loop model --corner $(CORNER)
	python3 -m wimquad.plots --corner $(CORNER) --only tuning
	python3 -m wimquad.plots --corner $(CORNER) --only noise

# trim sweeps of the model over mismatch seeds and step tables, and over every sclk ratio up to q = 64
# with the datasheet's spread
model-sweeps: setup
	python3 -m model.sweep seeds
	python3 -m model.sweep sclk

netlists: $(NETLISTS)

# layouts: each drawn block's Magic script writes build/layout/BLOCK.gds from kit devices
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst cells/%/layout.tcl,build/layout/%.gds,$(wildcard cells/*/layout.tcl))
# and each is held to the kit's latch-up rule LU.b on every part of its N+ active: a substrate
# tie within 20 um (scripts/substrate_ties.py; the kit's deck flags only an N+ active with no tie
# within 20 um at all)
TIES := $(LAYOUTS:.gds=.ties)
layouts: $(LAYOUTS) $(TIES)

build/layout/%.ties: build/layout/%.gds scripts/substrate_ties.py
	rm -f $@; python3 scripts/substrate_ties.py $< > $@.log; status=$$?; cat $@.log; \
	  [ $$status -eq 0 ] && mv $@.log $@

# each drawn block's schematic devices with the wiring capacitance of its extraction, which
# the loop's benches simulate (signoff/wimquad.toml), and runs by hand too
ANNOTATED := $(patsubst cells/%/layout.tcl,build/annotated/%.spice,$(wildcard cells/*/layout.tcl))
annotated: $(ANNOTATED)

build/annotated/%.spice: build/cells/%.spice build/layout/%.gds scripts/annotate.py
	signoff extract signoff/$*.toml $*
	python3 scripts/annotate.py $* build/cells/$*.spice build/extracted/$*.spice $@

build/layout/%.gds: cells/%/layout.tcl
	@mkdir -p $(@D)/$*
	rm -f $@
	cd $(@D)/$* && LAYOUT_OUT=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath $<) < /dev/null > $(abspath $(@D))/$*.log 2>&1; \
	  [ -s $(abspath $@) ] || { tail -30 $(abspath $(@D))/$*.log; echo "no layout from $<"; exit 1; }

# xschem needs a user folder, and undo in memory when several run at once
.SECONDEXPANSION:
build/cells/%.spice: cells/$$*/$$*.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells/$* && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $*.spice.$$$$ $*.sch; \
	  tmp=$(abspath $(@D))/$*.spice.$$$$; \
	  if grep -q '^\.subckt $* ' $$tmp; then mv $$tmp $(abspath $@); \
	  else echo "no subckt $* in $$tmp"; rm -f $$tmp $(abspath $@); exit 1; fi

# block benches: make bench-pfd, or make bench-pfd CORNER=fast_hot for a crossing
# (slow_cold, fast_hot at the low supplies, ss_bcs, ff_wcs), TEMP=T for another temperature
# a cell that fails to netlist leaves no netlist, so only benches that include it stop
TEMP ?=
bench-%:
	-@$(MAKE) -k --no-print-directory netlists
	@mkdir -p build/bench/$*/$(CORNER)$(TEMP)
	python3 scripts/header.py $(CORNER) $(TEMP) > build/bench/$*/$(CORNER)$(TEMP)/header.spice
	cp scripts/spiceinit build/bench/$*/$(CORNER)$(TEMP)/.spiceinit
	cd build/bench/$*/$(CORNER)$(TEMP) && ngspice -b $(abspath benches/$*_tb.sp) > $*.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ += ' $*.log; exit $$status

clean:
	rm -rf build

# ctrl: lint in verilator, yosys and icarus, then its cocotb bench around the model
CTRL_RTL := rtl/ctrl_sync.sv rtl/ctrl_reset_sync.sv rtl/ctrl_fbcount.sv rtl/ctrl_hist.sv rtl/ctrl.sv
.PHONY: lint logic sw
lint:
	verilator --lint-only -Wall -Irtl --top-module ctrl $(CTRL_RTL)
	yosys -q -p "read_slang -Irtl $(CTRL_RTL); synth -top ctrl"
	@mkdir -p build/logic
	iverilog -g2012 -Irtl -o build/logic/lint.vvp $(CTRL_RTL)

logic: setup lint
	python3 -m pytest -q logic
	python3 -m logic.run

# bring-up code, called through ctypes by its unit tests and the bringup bench
SW := sw/bringup.c sw/bringup.h sw/wimquad_regs.h
sw: build/sw/libwimquad.so

build/sw/libwimquad.so: $(SW)
	@mkdir -p $(@D)
	gcc -O2 -fPIC -shared -Wall -Wextra -Werror -o $@.$$$$ sw/bringup.c && mv $@.$$$$ $@

# ctrl through the stock OpenROAD flow (/opt/orfs) into build/flow with its figures,
# FLOW_THREADS=4 by default; then the picture of the routed layout
.PHONY: flow flow-png
flow:
	python3 -m flow.run

flow-png:
	$(PYTHON_EXE) scripts/layout_png.py ctrl build/flow/results/ihp-sg13g2/ctrl/base/6_final.gds 400
