export DESIGN_NAME = fantail_clkgen
export PLATFORM = sky130hd

# the kit-cell netlist of rtl/synth.ys, the same one the benches simulate
export SYNTH_NETLIST_FILES = $(FANTAIL_ROOT)/build/clkgen/fantail_clkgen.v
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# phase generator
export POST_SYNTH_TCL = $(DESIGN_DIR)/keep.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/release_clock_inverter.tcl
export POST_CTS_TCL = $(DESIGN_DIR)/restore_clock_inverter.tcl

# clock tree
# Five flops need no strong tree, and each transistor here costs time in every
# whole-circuit transient.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
