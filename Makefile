# glorz build and sign-off

CELLS := clock_buffer rz_latch current_array bias_gen trim_array offset_sensor
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LOGIC := logic/trim_search.sv logic/trim_search_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt
JOBS ?= 2

.PHONY: all build netlists logic stimulus check-scripts logic-bench test signoff clean \
	crossings mismatch-30 calibration-zero recalibration calibration-noise power-up load-mismatch datasheet-figures \
	model-runs fs-floor model-samples

# main job: the pattern bench at one corner
all: build
	signoff sim signoff/glorz.toml pattern --corner $(CORNER)

build: netlists logic stimulus

netlists: $(NETLISTS)

logic: build/logic/trim_search.so

stimulus: build/stim/pattern.vec

# xschem needs a writable HOME with a .xschem folder, and many parallel runs need undo in memory
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@echo "netlist $*"
	@HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

# vlnggen names its library after a .v source, so with .sv sources it writes a bare .so
build/logic/trim_search.so: $(LOGIC)
	@mkdir -p build/logic/vlnggen
	@echo "verilate trim_search"
	@rm -rf build/logic/vlnggen/_obj_dir build/logic/vlnggen/.so
	@cd build/logic/vlnggen && ngspice -b -q vlnggen -- --top-module trim_search_cosim $(addprefix $(CURDIR)/,$(LOGIC)) > ../vlnggen.log 2>&1 || { cat ../vlnggen.log; exit 1; }
	@test -s build/logic/vlnggen/.so || { cat build/logic/vlnggen.log; exit 1; }
	@mv build/logic/vlnggen/.so $@

build/stim/pattern.vec: scripts/stimulus.tcl scripts/dac.tcl Makefile
	@mkdir -p $(@D)
	@tclsh scripts/stimulus.tcl $@ 185

# self-checking search bench and reset test in Icarus, which shows unknown outputs
logic-bench: $(LOGIC) model/offset_comparator.sv logic/tb_trim_search.sv
	@mkdir -p build/logic-bench
	@echo "logic bench"
	@iverilog -g2012 -o build/logic-bench/tb_trim_search logic/trim_search.sv model/offset_comparator.sv logic/tb_trim_search.sv
	@vvp -n build/logic-bench/tb_trim_search | tee build/logic-bench/run.log | grep -v '^VCD'
	@grep -q '^failures = ' build/logic-bench/run.log && grep -q '^unknown_outputs = ' build/logic-bench/run.log

check-scripts:
	@echo "measurement script tests"
	@tclsh tests/measure.test
	@tclsh tests/spectrum.test
	@tclsh tests/model.test
	@tclsh tests/flow.test
	@tclsh tests/datasheet.test
	@tclsh tests/model_runs.test
	@tclsh tests/latch_capture.test

# every configuration, whole
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: build check-scripts
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# runs outside CI; their results are recorded in doc/design_review.rst
crossings: build
	@tclsh scripts/crossings.tcl -j $(JOBS)

mismatch-30: build
	signoff sim signoff/extra/mismatch30.toml linearity zero_offset --samples 30 --corner tt,ss_cold,ff_hot --out build/mismatch-30 -j $(JOBS)

recalibration: build
	@tclsh scripts/recalibration.tcl $(JOBS)

calibration-noise: build
	@tclsh scripts/calibration_noise.tcl $(JOBS)

power-up: build
	signoff sim signoff/extra/powerup.toml calibration_powerup --corner ss_cold,ss_hot_low --samples 5 --out build/power-up -j $(JOBS)

calibration-zero: build
	signoff sim signoff/extra/calibration_zero.toml calibration_zero --corner tt,ss_cold,ff_hot --samples 5 --out build/calibration-zero -j $(JOBS)

# datasheet plots from a sign-off run's spec folder; gnuplot-nox draws them without a display
SPEC ?= build/signoff/glorz/spec
datasheet-figures:
	tclsh scripts/datasheet_figures.tcl $(SPEC) doc build/datasheet

load-mismatch: build
	signoff sim signoff/extra/load_mismatch.toml model_load_mismatch --corner tt,ss_cold,ff_hot --out build/load-mismatch -j $(JOBS)

# The model at every corner and sample, run once into build/model-runs and read by fs-floor and
# model-samples. MODEL_RUNS may name the spec folder of another run, which is then only read.
MODEL_RUNS ?= build/model-runs/spec
model-runs: build
	@if [ ! -d $(MODEL_RUNS)/model ]; then \
	  if [ "$(MODEL_RUNS)" != build/model-runs/spec ]; then echo "no model runs under $(MODEL_RUNS)"; exit 1; fi; \
	  signoff sim signoff/glorz.toml model --corner tt,ss_cold,ff_hot --samples 5 --out build/model-runs -j $(JOBS); \
	fi

fs-floor: model-runs
	@tclsh scripts/fs_floor.tcl $(MODEL_RUNS)

# the calibration figures come from the sign-off run in SPEC
model-samples: model-runs
	@tclsh scripts/model_samples.tcl $(MODEL_RUNS) $(SPEC)

clean:
	rm -rf build

# layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-picture

build: layout

layout: build/layout/current_array.gds

# The script works in the output folder, so Magic's side files stay out of the source tree
build/layout/current_array.gds: layout/current_array.tcl
	@mkdir -p $(@D)
	@echo "layout current_array"
	@LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@test -s $@ || { cat build/layout/magic.log; exit 1; }

layout-picture: doc/current_array_layout.png

doc/current_array_layout.png: build/layout/current_array.gds layout/render.py
	@echo "picture $@"
	@GDS=$< PNG=$@ klayout -zz -r layout/render.py

# search logic through the stock flow
FLOW_GDS := build/flow/results/sky130hd/trim_search/base/6_final.gds

.PHONY: flow-bench flow-picture

flow-bench:
	@openroad -no_init -no_splash -threads 1 -exit flow/flow.tcl

$(FLOW_GDS): flow/config.mk flow/constraint.sdc flow/flow.tcl flow/reports.tcl logic/trim_search.sv
	@$(MAKE) --no-print-directory flow-bench

flow-picture: doc/search_logic_layout.png

# the routing's stipples compress poorly, so this picture is kept smaller than the array's
doc/search_logic_layout.png: $(FLOW_GDS) layout/render.py
	@echo "picture $@"
	@GDS=$< PNG=$@ SIZE=640x640 NOTE="KLayout with layout/render.py, make flow-picture" klayout -zz -r layout/render.py
