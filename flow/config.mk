# Trim register on sky130hd, for the stock flow (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=...)
MUSTEP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MUSTEP_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mustep_trim
export DESIGN_NICKNAME = mustep_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(MUSTEP_FLOW)/../rtl/mustep_trim.sv
export SDC_FILE = $(MUSTEP_FLOW)/mustep_trim.sdc
export MUSTEP_TRIM_SDC = $(SDC_FILE)

# synthesis
export SYNTH_ARGS = -noabc

# floorplan
# The core is just large enough for one pair of the stock grid's met4 and met5 stripes. It meets
# the die at the sides, so the met5 and met1 supply pins reach the edge, and sits one row in from
# the top and bottom, because the outer rails straddle the core's edge and its corner snaps to
# the row height.
export DIE_AREA = 0 0 30.36 35.36
export CORE_AREA = 0 2.72 30.36 32.64

# corners
# The hottest slow library is 100 C and 1.60 V, against the regulator's 105 C and 1.75 V at the
# least, so the slow corner is 5 C cooler but 150 mV lower in supply than the worst part. The
# fast library is the regulator's fast extreme itself.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(MUSTEP_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(MUSTEP_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# hold buffers
# The kit's transistor netlist of dlygate4sd3_1 has a pfet_01v8_hvt of 0.42/0.5 whose ss model
# conducts 80 to 350 nA while off, which would show in the regulator's quiescent current.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd3_1

# timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MUSTEP_FLOW)/post_cts.tcl

# finish
export POST_FINAL_REPORT_TCL = $(MUSTEP_FLOW)/final.tcl

export OR_SEED = 7
export NUM_CORES = 2
