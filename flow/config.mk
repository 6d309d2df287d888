# Control logic of the pilot-ring stage in the stock sky130hd flow
export DESIGN_NAME     = pilot_ring_control
export DESIGN_NICKNAME = pilot_ring_control
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/pilot_ring_control.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis
# The kit's full-adder cells take about 1 ns each at the slow corner, so the count of
# ones is left to abc as plain gates.
export ADDER_MAP_FILE         :=
export SYNTH_CANONICALIZE_TCL = $(PROJECT_ROOT)/flow/clock_gating.tcl

# Timing corners
# The kit has no views at the specification's 1.71 and 1.89 V, so the logic is timed at
# the nearest views beyond them.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The die is a little larger than the cells need, so the met4 and met5 straps of
# the stock power grid fit at least twice across it.
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 8 8 72 72
export PLACE_DENSITY = 0.50

# Port buffers
# buffer_ports picks the kit's delay cell clkdlybuf4s15_1 by default, which draws more
# than buf_1 on every port that switches, and the hold repair adds delay where it is due.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1

# Clock tree
# Thirteen flops and two clock gates need no tree, so one clkbuf_2 drives them all.
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/clock_root.tcl
export CTS_ARGS    = -clk_nets clk -buf_list sky130_fd_sc_hd__clkbuf_2

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
