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
