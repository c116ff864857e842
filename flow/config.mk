# gw_cal on sky130hd, stock flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gw_cal
export DESIGN_NICKNAME = gw_cal
export PLATFORM = sky130hd

# read the SystemVerilog through Yosys' built-in slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/logic/gw_cal.sv
export SDC_FILE = $(FLOW_DIR)/gw_cal.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# repair against both ends, not the platform's typical library alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# Skip the stock repair after the tree and repair in the hook instead, once the port delays count from the
# registers' mean clock arrival. The stock step would count them from the clock at the port.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export GW_CAL_SDC = $(SDC_FILE)

# Long-channel hvt delay cells fail the model's parameter check at ss -40 C in a plain ngspice run,
# and this netlist is simulated at transistor level.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1 \
	sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 sky130_fd_sc_hd__clkdlybuf4s18_1 \
	sky130_fd_sc_hd__clkdlybuf4s18_2 sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
	sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2 sky130_fd_sc_hd__clkinvlp_2 \
	sky130_fd_sc_hd__clkinvlp_4

# Build the tree from small buffers. With clkbuf_16 alone a 28-register tree took 11 of them, each with
# 40 transistors in the macro's netlist and its own share of the standby current.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

export NUM_CORES = 2
