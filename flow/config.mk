export DESIGN_NAME = jalcar_ctrl
export PLATFORM    = sky130hd

export JALCAR_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export JALCAR_ROOT := $(abspath $(JALCAR_FLOW)/..)

export VERILOG_FILES = $(JALCAR_ROOT)/rtl/jalcar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(JALCAR_FLOW)/constraint.sdc
export JALCAR_SDC = $(SDC_FILE)

# the stock Makefile takes a literal -period from the SDC, not $period
export ABC_CLOCK_PERIOD_IN_PS = 200000

# liberty corners
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(JALCAR_FLOW)/post_cts.tcl

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6
