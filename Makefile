# wimquad build and benches
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(notdir $(wildcard cells/*))
NETLISTS := $(foreach c,$(CELLS),$(if $(wildcard cells/$(c)/$(c).sch),build/cells/$(c).spice))

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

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

# block benches at the typical corner: make bench-pfd
# a cell that fails to netlist leaves no netlist, so only benches that include it stop
bench-%:
	-@$(MAKE) -k --no-print-directory netlists
	@mkdir -p build/bench/$*
	python3 scripts/header.py tt > build/bench/$*/header.spice
	cp scripts/spiceinit build/bench/$*/.spiceinit
	cd build/bench/$* && ngspice -b $(abspath benches/$*_tb.sp) > $*.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ += ' $*.log; exit $$status

clean:
	rm -rf build
