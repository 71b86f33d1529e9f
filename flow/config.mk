# Search logic on sky130hd

export DESIGN_NAME = trim_search
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../logic/trim_search.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# DVDD corners of the DAC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ABC maps at tt, where it cannot see that four pfets in series take over 1.4 ns at the slow corner
export DONT_USE_CELLS += sky130_fd_sc_hd__or4* sky130_fd_sc_hd__nor4*

# Leave the counter's adders to ABC, because chains of half-adder cells are too slow at the slow corner
export ADDER_MAP_FILE :=

# The top cell has a kit buffer at every port
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 40

# Repair past the 5% derates of the final timing
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN  = 0.1
