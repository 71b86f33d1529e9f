# glorz build and sign-off

CELLS := clock_buffer rz_latch current_array bias_gen trim_array offset_sensor
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlists
netlists: $(NETLISTS)

# xschem needs a writable HOME with a .xschem folder, and many parallel runs need undo in memory
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@echo "netlist $*"
	@HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

# search logic as a d_cosim library, compiled by ngspice's vlnggen script with Verilator
# vlnggen names its library after a .v source, so with .sv sources it writes a bare .so
LOGIC := logic/trim_search.sv logic/trim_search_cosim.sv

build/logic/trim_search.so: $(LOGIC)
	@mkdir -p build/logic/vlnggen
	@echo "verilate trim_search"
	@rm -rf build/logic/vlnggen/*
	@cd build/logic/vlnggen && ngspice -b -q vlnggen -- --top-module trim_search_cosim $(addprefix $(CURDIR)/,$(LOGIC)) > ../vlnggen.log 2>&1 || { cat ../vlnggen.log; exit 1; }
	@mv build/logic/vlnggen/.so $@

# data vectors of the pattern bench
build/stim/pattern.vec: scripts/stimulus.tcl scripts/dac.tcl
	@mkdir -p $(@D)
	@tclsh scripts/stimulus.tcl $@ 160
